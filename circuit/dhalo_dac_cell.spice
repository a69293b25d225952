.subckt dhalo_dac_cell vdd vss d db outp outn vbp vbpc vbn vbnc

* SWITCH DRIVERS
xmdi1 dsw db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter into one NMOS switch gate
xmdi2 dsw db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS width for equal edges
xmdi3 dbsw d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to the other driver
xmdi4 dbsw d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matched to the other driver

* NMOS SINK
xmn1 nsrc vbn vss vss sg13_lv_nmos w=15u l=30u ng=2 $ 450 um2 for 0.15 % unit sigma, 4.46 uA at VGS 0.39 V
xmn2 ncas vbnc nsrc vss sg13_lv_nmos w=4u l=0.5u ng=1 $ cascode, gm/ID near 20 keeps nsrc at 0.2 V
xmn3 outp dsw ncas vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch to outp while d is 1, minimum L for speed
xmn4 outn dbsw ncas vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch to outn while d is 0

* PMOS SOURCE
xmp1 psrc vbp vdd vdd sg13_lv_pmos w=40u l=20u ng=4 $ 800 um2 for matching, 4.46 uA at VSG 0.58 V
xmp2 pcas vbpc psrc vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ cascode, leaves about 0.2 V on the source
xmp3 outn db pcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch to outn while d is 1, gated by db itself
xmp4 outp d pcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch to outp while d is 0, gated by d itself

* WIRE LOADS
xcp1 dsw vss cparasitic c=1f $ driver to one switch gate
xcp2 dbsw vss cparasitic c=1f $ driver to one switch gate
xcp3 ncas vss cparasitic c=1f $ local node under the switches
xcp4 pcas vss cparasitic c=1f $ local node under the switches
.ends dhalo_dac_cell
