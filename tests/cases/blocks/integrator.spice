.subckt test_integrator inp inn sump sumn outp outn vss
* xrold inp sump vss rppd w=9u l=9u
xrinp inp sump vss rppd w=1u l=30.9u $ 8.0 kOhm, w=7u in this comment is not a size
xc1p sump outn cap_cmim
+ w=18u l=18u $ sizes on a continuation line
xrgp outp sumn vss rppd w=0.5u l=355u
xrgp outn sump vss rppd w=0.5u l=355u
xrzp outp sumn vss rhigh w=1u l=8.92u
xr2p inp sump vss rppd m=2
.ends test_integrator
