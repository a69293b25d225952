DHALO comparator 7 preamplifier step response, clock low

* The comparator's own configuration lists only the comparator, so the bias and the ladder come
* in here. Where a configuration lists them, its cells take their place.
.include ../circuit/dhalo_bias.spice
.include ../circuit/dhalo_ladder.spice

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xlad 0 ilad t1 t2 t3 vq t5 t6 t7 dhalo_ladder

* NEXT STAGES OF THE BIAS
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=1u ng=2

* CLOCK LOW THROUGH 50 OHM, CAL LOW, CODE 7
vclk clksrc 0 0
rclk clksrc clk 50
vcal cal 0 0
vt1 th 0 {vdd}
vt0 tl 0 0

* 40 MV STEP ABOUT THE THRESHOLD THROUGH 50 OHM
vstep st 0 pwl(0 -0.02 1n -0.02 1.02n 0.02)
einp inpsrc vq vol='(v(t7)-v(t1)+v(st))/2'
einn innsrc vq vol='-(v(t7)-v(t1)+v(st))/2'
rinp inpsrc inp 50
rinn innsrc inn 50

* DEVICE UNDER TEST
xc vdd 0 inp inn t7 t1 vq cal clk vbcmp tl th th th d db dhalo_comparator
.tran 5p 6n

.control
run
let a = v(xc.amp_p) - v(xc.amp_n)
meas tran a0 find a at=0.99n
meas tran a1 find a at=5.9n
let h = a0 + 0.5 * (a1 - a0)
let h10 = a0 + 0.1 * (a1 - a0)
let h90 = a0 + 0.9 * (a1 - a0)
meas tran t50 when a=h cross=1
meas tran t10 when a=h10 cross=1
meas tran t90 when a=h90 cross=1
let gain = (a1 - a0) / 0.04
let lag_ns = (t50 - 1.01n) * 1e9
let rise_ns = (t90 - t10) * 1e9
print gain lag_ns rise_ns
quit
.endc
.end
