DHALO comparator 7 preamplifier step response, clock low
.param vref=0.5 vdd=1.2

* SUPPLY, LADDER AND BIAS
vdd vdd 0 {vdd}
ilad vdd ilad 15.625u
xlad 0 ilad t1 t2 t3 vq t5 t6 t7 dhalo_ladder
ibn vdd vbn 31.25u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2

* CLOCK LOW, CAL LOW, CODE 7
vclk clk 0 0
vcal cal 0 0
vt1 th 0 {vdd}
vt0 tl 0 0

* 40 MV STEP ABOUT THE THRESHOLD
vstep st 0 pwl(0 -0.02 1n -0.02 1.02n 0.02)
einp inp vq vol='(v(t7)-v(t1)+v(st))/2'
einn inn vq vol='-(v(t7)-v(t1)+v(st))/2'

* DEVICE UNDER TEST
xc vdd 0 inp inn t7 t1 vq cal clk vbn tl th th th d db dhalo_comparator
.tran 5p 6n

.control
run
let a = v(xc.amp_p)-v(xc.amp_n)
meas tran a0 find a at=0.99n
meas tran a1 find a at=5.9n
let h = a0 + 0.5*(a1-a0)
let h10 = a0 + 0.1*(a1-a0)
let h90 = a0 + 0.9*(a1-a0)
meas tran t50 when a=h cross=1
meas tran t10 when a=h10 cross=1
meas tran t90 when a=h90 cross=1
let gain = (a1 - a0) / 0.04
let delay_ns = (t50 - 1.01n) * 1e9
let rise_ns = (t90 - t10) * 1e9
print gain delay_ns rise_ns
.endc
.end
