.subckt dhalo_clock vdd vss clk clkq

* BUFFER CHAIN
xi1p clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ about 20 fF, so the first edge is sharp
xi1n clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ about 20 fF, so the first edge is sharp
xi2p clkq clkb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 $ fanout near 2.5 into seven latch clocks and wiring
xi2n clkq clkb vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ fanout near 2.5 into seven latch clocks and wiring

* WIRE LOADS
xcw1 clkb vss cparasitic c=2f $ between the two inverters
.ends dhalo_clock
