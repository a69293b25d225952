* a transistor that lost its bulk node
.subckt cell vdd vss a g s
X0 a g s sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
.ends cell
