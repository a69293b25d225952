Trim logic co-simulation with known comparator trip codes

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
* Comparator K reads 1 exactly while its trim code is at or below its trip code.
bcomparator1 d1_source 0 v={vdd}*u(3.5 - (8*u(v(trim1_3)-0.5*{vdd}) + 4*u(v(trim1_2)-0.5*{vdd}) + 2*u(v(trim1_1)-0.5*{vdd}) + 1*u(v(trim1_0)-0.5*{vdd})))
rcomparator1 d1_source d1 1k
ccomparator1 d1 0 10f
bcomparator2 d2_source 0 v={vdd}*u(12.5 - (8*u(v(trim2_3)-0.5*{vdd}) + 4*u(v(trim2_2)-0.5*{vdd}) + 2*u(v(trim2_1)-0.5*{vdd}) + 1*u(v(trim2_0)-0.5*{vdd})))
rcomparator2 d2_source d2 1k
ccomparator2 d2 0 10f
bcomparator3 d3_source 0 v={vdd}*u(1.5 - (8*u(v(trim3_3)-0.5*{vdd}) + 4*u(v(trim3_2)-0.5*{vdd}) + 2*u(v(trim3_1)-0.5*{vdd}) + 1*u(v(trim3_0)-0.5*{vdd})))
rcomparator3 d3_source d3 1k
ccomparator3 d3 0 10f
bcomparator4 d4_source 0 v={vdd}*u(8.5 - (8*u(v(trim4_3)-0.5*{vdd}) + 4*u(v(trim4_2)-0.5*{vdd}) + 2*u(v(trim4_1)-0.5*{vdd}) + 1*u(v(trim4_0)-0.5*{vdd})))
rcomparator4 d4_source d4 1k
ccomparator4 d4 0 10f
* Comparator 5 alternates every period and switches 0.4 ns after the clock edge, as a
* latch would. With the reset released as above, every trial samples it high, low and
* high, and keeps its bit (code 15). Samples that caught the new decision would give 0.
vcomparator5 d5_source 0 pulse(0 {vdd} {0.5*period+0.4n} 50p 50p {period-50p} {2*period})
rcomparator5 d5_source d5 1k
ccomparator5 d5 0 10f
bcomparator6 d6_source 0 v={vdd}*u(13.5 - (8*u(v(trim6_3)-0.5*{vdd}) + 4*u(v(trim6_2)-0.5*{vdd}) + 2*u(v(trim6_1)-0.5*{vdd}) + 1*u(v(trim6_0)-0.5*{vdd})))
rcomparator6 d6_source d6 1k
ccomparator6 d6 0 10f
bcomparator7 d7_source 0 v={vdd}*u(10.5 - (8*u(v(trim7_3)-0.5*{vdd}) + 4*u(v(trim7_2)-0.5*{vdd}) + 2*u(v(trim7_1)-0.5*{vdd}) + 1*u(v(trim7_0)-0.5*{vdd})))
rcomparator7 d7_source d7 1k
ccomparator7 d7 0 10f

* LOGIC
xlogic vdd 0 rst_n clk d1 d2 d3 d4 d5 d6 d7 done hold cal
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0
+ trim_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 285n
wrdata cosim_trim.dat v(clk) v(rst_n) v(done) v(hold) v(cal)
+ v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0)
+ v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0)
+ v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0)
+ v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)
.endc

.end
