DHALO input-referred noise of integrator 1 at the corner, DAC at the idle code
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUIT@/dhalo_integrator1.spice"
.include "@CIRCUIT@/dhalo_integrator2.spice"
.include "@CIRCUIT@/dhalo_dac.spice"

* Four ones of seven is a DAC level of +1/7 of full scale, so the input sits there.
.param vin={vref/7}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* DIFFERENTIAL INPUT THROUGH 50 OHM
vsig sig 0 dc {vin} ac 1
ecm cm 0 vcm 0 1
einp inpsrc cm sig 0 0.5
einn innsrc cm sig 0 -0.5
rinp inpsrc inp 50
rinn innsrc inn 50

* IDLE CODE
vhigh high 0 {vdd}
vlow low 0 0

* DEVICE UNDER TEST
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xint1 vdd 0 inp inn sump sumn v1p v1n v2p v2n vcm low ibota1 dhalo_integrator1
xint2 vdd 0 v1p v1n v2p v2n vcmq low ibota2 dhalo_integrator2
xdac vdd 0 high high high high low low low low low low low high high high sump sumn vbp vbpc vbn vbnc dhalo_dac
xladder 0 ilad t1 t2 t3 vcmq t5 t6 t7 dhalo_ladder

* DC PATH FOR THE OPERATING POINT
* The integrator has no DC feedback of its own, so noiseless 4 MOhm resistors across C1 hold its
* output near zero. At 1 MHz they change the gain and every noise term alike by under 5 %.
rdcp v1n sump 4meg noisy=0
rdcn v1p sumn 4meg noisy=0

.control
noise v(v1p,v1n) vsig lin 1 1meg 1meg
setplot noise1
let noise_nv = inoise_spectrum * 1e9
print noise_nv
quit
.endc
.end
