Trim logic co-simulation with every comparator high, so the overload detector pulses hold

.param vdd=1.2
.param period=3.90625n
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/benches/trim_logic.inc

* SUPPLY, CLOCK AND RESET
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {0.5*period} 50p 50p {0.5*period-50p} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {3.3*period} 0 {3.3*period+50p} {vdd})
rreset reset_source rst_n 50

* COMPARATORS
vhigh high 0 {vdd}

* LOGIC
xlogic vdd 0 rst_n clk high high high high high high high done hold cal
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0
+ trim_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 400n
wrdata cosim_overload.dat v(clk) v(rst_n) v(done) v(hold) v(cal)
+ v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0)
+ v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0)
+ v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0)
+ v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)
.endc

.end
