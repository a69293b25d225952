DHALO modulator, trim then a DC input
.include ../circuit/dhalo_integrator1.spice
.include ../circuit/dhalo_integrator2.spice
.include ../circuit/dhalo_quantizer.spice
.include ../circuit/dhalo_dac.spice
.include ../circuit/dhalo_modulator.spice
.include trim_logic.inc

.param vin=0 vref=0.5 vdd=1.2
.param tclk=3.90625n
.param clocks=184
.param start_ones=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* INPUT AROUND VCM THROUGH 50 OHM
ecm cmsrc 0 vcm 0 1
vinp inpsrc cmsrc {vin/2}
vinn inn_src cmsrc {-vin/2}
rinp inpsrc inp 50
rinn inn_src inn 50

* CLOCK AND RESET
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 {2*tclk} 0 {2*tclk+50p} {vdd})
rrst rstsrc rst_n 50

* DEVICE UNDER TEST
xdut vdd 0 inp inn vref vcm clk cal hold trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2 trim7_1 trim7_0 d1 d2 d3 d4 d5 d6 d7 dhalo_modulator
xlogic vdd 0 rst_n clk d1 d2 d3 d4 d5 d6 d7 done hold cal trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2 trim7_1 trim7_0 trim_logic

* DEFINED START
* The logic holds hold and cal high from the operating point, so both integrators are reset. The SR
* latches would otherwise be free to sit metastable at the operating point, so the lowest start_ones
* of them start high. With three of seven high, the operating point at zero input failed every
* stepping method, so every latch starts low.
.ic v(d1)={start_ones >= 1 ? vdd : 0} v(d2)={start_ones >= 2 ? vdd : 0} v(d3)={start_ones >= 3 ? vdd : 0}
+ v(d4)={start_ones >= 4 ? vdd : 0} v(d5)={start_ones >= 5 ? vdd : 0} v(d6)={start_ones >= 6 ? vdd : 0}
+ v(d7)={start_ones >= 7 ? vdd : 0}
.ic v(xdut.db1)={start_ones < 1 ? vdd : 0} v(xdut.db2)={start_ones < 2 ? vdd : 0} v(xdut.db3)={start_ones < 3 ? vdd : 0}
+ v(xdut.db4)={start_ones < 4 ? vdd : 0} v(xdut.db5)={start_ones < 5 ? vdd : 0} v(xdut.db6)={start_ones < 6 ? vdd : 0}
+ v(xdut.db7)={start_ones < 7 ? vdd : 0}

* While clk is low the tails of both latch stages are off, and their nodes float on subthreshold
* currents. The operating point holds them near their balance, read from solutions that
* converged, and gmin falls by 3 at each step instead of 10. With neither, gmin stepping failed at
* ss_hot with zero input and at ss_rclow at -250 mV; with only one of the two, on four of the
* eighteen corner and input cases, different ones for each (design notes, design failures). Where
* a factor of 3 still fails, benches/modulator.py finds another with a short probe of this deck.
.ic v(xdut.xquant.xcmp1.regen_tail)=0.2 v(xdut.xquant.xcmp1.latch_tail)={vdd-0.4}
+ v(xdut.xquant.xcmp2.regen_tail)=0.2 v(xdut.xquant.xcmp2.latch_tail)={vdd-0.4}
+ v(xdut.xquant.xcmp3.regen_tail)=0.2 v(xdut.xquant.xcmp3.latch_tail)={vdd-0.4}
+ v(xdut.xquant.xcmp4.regen_tail)=0.2 v(xdut.xquant.xcmp4.latch_tail)={vdd-0.4}
+ v(xdut.xquant.xcmp5.regen_tail)=0.2 v(xdut.xquant.xcmp5.latch_tail)={vdd-0.4}
+ v(xdut.xquant.xcmp6.regen_tail)=0.2 v(xdut.xquant.xcmp6.latch_tail)={vdd-0.4}
+ v(xdut.xquant.xcmp7.regen_tail)=0.2 v(xdut.xquant.xcmp7.latch_tail)={vdd-0.4}

* XSPICE lowers trtol to 1 by default, which doubles the time points for no gain here. Without a
* maximum step the run stopped with a time step too small while all seven latches resolved the
* same sub-millivolt input during trim, so the step is held to T/64. T/32 saved 15 % of the CPU
* time but stopped once with a time step too small at ss_cold and +250 mV (design notes).
* KLU takes the same time points as Sparse in about 13 % less CPU time.
.option reltol=1e-3 xtrtol=7 method=gear gminfactor=3 klu
.tran {tclk/16} {clocks*tclk} 0 {tclk/64}
.meas tran idd avg i(vdd) from={(clocks-128)*tclk} to={clocks*tclk}
.meas tran tdone when v(done)={vdd/2} rise=1

* With .meas lines, batch mode runs the transient again after this block unless it quits.
.control
run
let vq = v(xdut.v2p) - v(xdut.v2n)
linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done) vq
+ v(xdut.db1) v(xdut.db2) v(xdut.db3) v(xdut.db4) v(xdut.db5) v(xdut.db6) v(xdut.db7) v(hold) v(cal)
+ v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0)
+ v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0)
+ v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0)
+ v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done) vq
wrdata start.txt v(xdut.db1) v(xdut.db2) v(xdut.db3) v(xdut.db4) v(xdut.db5) v(xdut.db6) v(xdut.db7) v(hold) v(cal)
wrdata trims.txt v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0)
+ v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0)
+ v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0)
+ v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)
quit
.endc
