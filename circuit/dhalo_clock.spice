.subckt dhalo_clock vdd vss clk clkq

* BUFFER CHAIN
xi1p clkb clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ about 30 fF, so the first edge is sharp
xi1n clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ about 30 fF, so the first edge is sharp
xi2p clkq clkb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 $ 1.5 times the first size, for the clock wiring inside each comparator
xi2n clkq clkb vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ 1.5 times the first size, for the clock wiring inside each comparator

* WIRE LOADS
xcw1 clkb vss cparasitic c=2f $ between the two inverters
.ends dhalo_clock
