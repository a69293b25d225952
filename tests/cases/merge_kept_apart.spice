* a finger of another width on the same nets, and two shorted dummies whose junctions the kit works out
.subckt cell vdd vss a g s
X0 a g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 a g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.612p pd=4.28u as=0 ps=0 w=1.8u l=8u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.612p pd=4.28u as=0 ps=0 w=1.8u l=8u pre_layout=0
.ends cell
