.subckt trim_logic vdd vss rst_n clk d1 d2 d3 d4 d5 d6 d7 done hold cal
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0

* INPUT BUFFERS
xin_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
xin_clk clk_buf clk vdd vss sg13g2_buf_1
xin_d7 d7_buf d7 vdd vss sg13g2_buf_1
xin_d6 d6_buf d6 vdd vss sg13g2_buf_1
xin_d5 d5_buf d5 vdd vss sg13g2_buf_1
xin_d4 d4_buf d4 vdd vss sg13g2_buf_1
xin_d3 d3_buf d3 vdd vss sg13g2_buf_1
xin_d2 d2_buf d2 vdd vss sg13g2_buf_1
xin_d1 d1_buf d1 vdd vss sg13g2_buf_1

* BRIDGES AND SEARCH
* The first node of each vector list is the most significant bit of the wrapper's vector.
aadc [rst_n_buf clk_buf d7_buf d6_buf d5_buf d4_buf d3_buf d2_buf d1_buf]
+ [rst_n_in clk_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in] trim_logic_adc
acosim [rst_n_in clk_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in]
+ [done_out hold_n_out cal_n_out trim7_3_out trim7_2_out trim7_1_out trim7_0_out trim6_3_out
+ trim6_2_out trim6_1_out trim6_0_out trim5_3_out trim5_2_out trim5_1_out trim5_0_out trim4_3_out
+ trim4_2_out trim4_1_out trim4_0_out trim3_3_out trim3_2_out trim3_1_out trim3_0_out trim2_3_out
+ trim2_2_out trim2_1_out trim2_0_out trim1_3_out trim1_2_out trim1_1_out trim1_0_out]
+ trim_logic_cosim
adac
+ [done_out hold_n_out cal_n_out trim7_3_out trim7_2_out trim7_1_out trim7_0_out trim6_3_out
+ trim6_2_out trim6_1_out trim6_0_out trim5_3_out trim5_2_out trim5_1_out trim5_0_out trim4_3_out
+ trim4_2_out trim4_1_out trim4_0_out trim3_3_out trim3_2_out trim3_1_out trim3_0_out trim2_3_out
+ trim2_2_out trim2_1_out trim2_0_out trim1_3_out trim1_2_out trim1_1_out trim1_0_out]
+ [done_dac hold_n_dac cal_n_dac trim7_3_dac trim7_2_dac trim7_1_dac trim7_0_dac trim6_3_dac
+ trim6_2_dac trim6_1_dac trim6_0_dac trim5_3_dac trim5_2_dac trim5_1_dac trim5_0_dac trim4_3_dac
+ trim4_2_dac trim4_1_dac trim4_0_dac trim3_3_dac trim3_2_dac trim3_1_dac trim3_0_dac trim2_3_dac
+ trim2_2_dac trim2_1_dac trim2_0_dac trim1_3_dac trim1_2_dac trim1_1_dac trim1_0_dac]
+ trim_logic_dac

* OUTPUT BUFFERS
* hold and cal arrive inverted from the wrapper and leave through inverters.
xout_done done done_dac vdd vss sg13g2_buf_1
xout_hold hold hold_n_dac vdd vss sg13g2_inv_1
xout_cal cal cal_n_dac vdd vss sg13g2_inv_1
xout_trim7_3 trim7_3 trim7_3_dac vdd vss sg13g2_buf_1
xout_trim7_2 trim7_2 trim7_2_dac vdd vss sg13g2_buf_1
xout_trim7_1 trim7_1 trim7_1_dac vdd vss sg13g2_buf_1
xout_trim7_0 trim7_0 trim7_0_dac vdd vss sg13g2_buf_1
xout_trim6_3 trim6_3 trim6_3_dac vdd vss sg13g2_buf_1
xout_trim6_2 trim6_2 trim6_2_dac vdd vss sg13g2_buf_1
xout_trim6_1 trim6_1 trim6_1_dac vdd vss sg13g2_buf_1
xout_trim6_0 trim6_0 trim6_0_dac vdd vss sg13g2_buf_1
xout_trim5_3 trim5_3 trim5_3_dac vdd vss sg13g2_buf_1
xout_trim5_2 trim5_2 trim5_2_dac vdd vss sg13g2_buf_1
xout_trim5_1 trim5_1 trim5_1_dac vdd vss sg13g2_buf_1
xout_trim5_0 trim5_0 trim5_0_dac vdd vss sg13g2_buf_1
xout_trim4_3 trim4_3 trim4_3_dac vdd vss sg13g2_buf_1
xout_trim4_2 trim4_2 trim4_2_dac vdd vss sg13g2_buf_1
xout_trim4_1 trim4_1 trim4_1_dac vdd vss sg13g2_buf_1
xout_trim4_0 trim4_0 trim4_0_dac vdd vss sg13g2_buf_1
xout_trim3_3 trim3_3 trim3_3_dac vdd vss sg13g2_buf_1
xout_trim3_2 trim3_2 trim3_2_dac vdd vss sg13g2_buf_1
xout_trim3_1 trim3_1 trim3_1_dac vdd vss sg13g2_buf_1
xout_trim3_0 trim3_0 trim3_0_dac vdd vss sg13g2_buf_1
xout_trim2_3 trim2_3 trim2_3_dac vdd vss sg13g2_buf_1
xout_trim2_2 trim2_2 trim2_2_dac vdd vss sg13g2_buf_1
xout_trim2_1 trim2_1 trim2_1_dac vdd vss sg13g2_buf_1
xout_trim2_0 trim2_0 trim2_0_dac vdd vss sg13g2_buf_1
xout_trim1_3 trim1_3 trim1_3_dac vdd vss sg13g2_buf_1
xout_trim1_2 trim1_2 trim1_2_dac vdd vss sg13g2_buf_1
xout_trim1_1 trim1_1 trim1_1_dac vdd vss sg13g2_buf_1
xout_trim1_0 trim1_0 trim1_0_dac vdd vss sg13g2_buf_1
.ends trim_logic

.subckt trim_logic_slice vdd vss rst_n clk d7 done hold cal trim7_3 trim7_2 trim7_1 trim7_0

* INPUT BUFFERS
* Comparators 1 to 6 are absent, so their decisions are tied low at the bridge.
xin_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
xin_clk clk_buf clk vdd vss sg13g2_buf_1
xin_d7 d7_buf d7 vdd vss sg13g2_buf_1

* BRIDGES AND SEARCH
* Only the outputs of comparator 7 and the sequence are bridged back and buffered.
aadc [rst_n_buf clk_buf d7_buf vss vss vss vss vss vss]
+ [rst_n_in clk_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in] trim_logic_adc
acosim [rst_n_in clk_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in]
+ [done_out hold_n_out cal_n_out trim7_3_out trim7_2_out trim7_1_out trim7_0_out trim6_3_out
+ trim6_2_out trim6_1_out trim6_0_out trim5_3_out trim5_2_out trim5_1_out trim5_0_out trim4_3_out
+ trim4_2_out trim4_1_out trim4_0_out trim3_3_out trim3_2_out trim3_1_out trim3_0_out trim2_3_out
+ trim2_2_out trim2_1_out trim2_0_out trim1_3_out trim1_2_out trim1_1_out trim1_0_out]
+ trim_logic_cosim
adac [done_out hold_n_out cal_n_out trim7_3_out trim7_2_out trim7_1_out trim7_0_out]
+ [done_dac hold_n_dac cal_n_dac trim7_3_dac trim7_2_dac trim7_1_dac trim7_0_dac] trim_logic_dac

* OUTPUT BUFFERS
xout_done done done_dac vdd vss sg13g2_buf_1
xout_hold hold hold_n_dac vdd vss sg13g2_inv_1
xout_cal cal cal_n_dac vdd vss sg13g2_inv_1
xout_trim7_3 trim7_3 trim7_3_dac vdd vss sg13g2_buf_1
xout_trim7_2 trim7_2 trim7_2_dac vdd vss sg13g2_buf_1
xout_trim7_1 trim7_1 trim7_1_dac vdd vss sg13g2_buf_1
xout_trim7_0 trim7_0 trim7_0_dac vdd vss sg13g2_buf_1
.ends trim_logic_slice

* BRIDGE AND SEARCH MODELS, SHARED BY BOTH SUBCIRCUITS
.model trim_logic_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model trim_logic_cosim d_cosim(simulation="$ROOT/build/cosim/dhalo_trim_cosim.so" delay=20p)
.model trim_logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
