* pair finger and a flipped finger of the same device, a lone switch, a capacitor
.subckt cell vdd vss a b g s
X0 a g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X2 b g s vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X3 a g s vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.35u pre_layout=0
C0 a b 1.5e-15
.ends cell
