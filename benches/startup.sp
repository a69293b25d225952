DHALO start-up from a supply ramp, integrators held in reset
.include ../circuit/dhalo_integrator1.spice
.include ../circuit/dhalo_integrator2.spice
.include ../circuit/dhalo_dac.spice

.param vref=0.5 vdd=1.2
.param ramp=1u stop=20u

* SUPPLY RAMP AND REFERENCE
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* INPUT AT VCM THROUGH 50 OHM
ecm cm 0 vcm 0 1
rinp cm inp 50
rinn cm inn 50

* IDLE CODE AND RESET FROM THE SUPPLY
ehigh high 0 vdd 0 1
vlow low 0 0

* DEVICE UNDER TEST
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xint1 vdd 0 inp inn sump sumn v1p v1n v2p v2n vcm high ibota1 dhalo_integrator1
xint2 vdd 0 v1p v1n v2p v2n vcmq high ibota2 dhalo_integrator2
xdac vdd 0 high high high high low low low low low low low high high high sump sumn vbp vbpc vbn vbnc dhalo_dac
xladder 0 ilad t1 t2 t3 vcmq t5 t6 t7 dhalo_ladder

.tran 5n {stop} 0 5n uic

.control
run
let cm1 = (v(v1p) + v(v1n)) / 2
let cm2 = (v(v2p) + v(v2n)) / 2
linearize v(xbias.rref) cm1 cm2
wrdata startup.txt v(xbias.rref) cm1 cm2
.endc
