DHALO comparator 7 preamplifier step at the corner, clock low
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xladder 0 ilad t1 t2 t3 vcmq t5 t6 t7 dhalo_ladder
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ any diode load keeps the unused OTA1 bias output in saturation
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ as xota1, for OTA2

* CLOCK LOW THROUGH 50 OHM, CAL LOW, CODE 7
vclk clksrc 0 0
rclk clksrc clk 50
vcal cal 0 0
vhigh high 0 {vdd}
vlow low 0 0

* 40 MV STEP ABOUT THE THRESHOLD THROUGH 50 OHM
vstep step 0 pwl(0 -0.02 1n -0.02 1.02n 0.02)
einp inpsrc vcmq vol='(v(t7) - v(t1) + v(step)) / 2'
einn innsrc vcmq vol='-(v(t7) - v(t1) + v(step)) / 2'
rinp inpsrc inp 50
rinn innsrc inn 50

* DEVICE UNDER TEST
xcmp7 vdd 0 inp inn t7 t1 vcmq cal clk vbcmp low high high high d7 db7 dhalo_comparator

.save v(xcmp7.amp_p) v(xcmp7.amp_n)
.tran 5p 6n

.control
run
let output = v(xcmp7.amp_p) - v(xcmp7.amp_n)
meas tran output_before find output at=0.99n
meas tran output_after find output at=5.9n
let half = output_before + 0.5 * (output_after - output_before)
meas tran half_time when output=half cross=1
let preamp_lag_ns = (half_time - 1.01n) * 1e9
print output_before output_after preamp_lag_ns
quit
.endc
.end
