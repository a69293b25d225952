.subckt dhalo_clock vdd vss clk clkq

* BUFFER CHAIN
xi1p clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ about 10 fF on the 50 Ohm bench clock
xi1n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ about 10 fF on the 50 Ohm bench clock
xi2p clkq clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ fanout near 4 into seven latch clocks and wiring
xi2n clkq clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ fanout near 4 into seven latch clocks and wiring

* WIRE LOADS
xcw1 clkb vss cparasitic c=2f $ between the two inverters
.ends dhalo_clock
