.subckt cell vdd vss a g s
X0 a g s vss sg13_lv_nmos ad=0.34p pd w=1u l=0.13u
.ends cell
