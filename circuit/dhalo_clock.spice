.subckt dhalo_clock vdd vss clk clkq

* BUFFER CHAIN
xi1p clkb clk vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ about 40 fF, so the first edge is sharp
xi1n clkb clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ about 40 fF, so the first edge is sharp
xi2p clkq clkb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32 $ twice the first size, for the drawn clock wiring inside each comparator
xi2n clkq clkb vss vss sg13_lv_nmos w=32u l=0.13u ng=16 $ twice the first size, for the drawn clock wiring inside each comparator

* WIRE LOADS
xcw1 clkb vss cparasitic c=2f $ between the two inverters
.ends dhalo_clock
