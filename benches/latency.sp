DHALO latency, clock edge to DAC current step through comparator 7
.include ../circuit/dhalo_quantizer.spice
.include ../circuit/dhalo_integrator1.spice
.include ../circuit/dhalo_integrator2.spice

.param tclk=3.90625n
.param balance={(2*6.35-7)/14}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* CLOCK THROUGH 50 OHM, RISING AT (K + 0.5) TCLK
vclk clksrc 0 pulse(0 {vdd} {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50

* INPUT ABOUT THE THRESHOLD OF COMPARATOR 7
* Each level is held for one period from the falling clock edge, half a period before the edge
* that decides it. Steps cross the threshold at 1, 10 and 43 mV of overdrive, up and down.
vstep step 0 pwl(0 -1m {3*tclk-25p} -1m {3*tclk+25p} 1m {4*tclk-25p} 1m {4*tclk+25p} -1m
+ {5*tclk-25p} -1m {5*tclk+25p} -10m {6*tclk-25p} -10m {6*tclk+25p} 10m {7*tclk-25p} 10m
+ {7*tclk+25p} -10m {8*tclk-25p} -10m {8*tclk+25p} -43m {9*tclk-25p} -43m {9*tclk+25p} 43m
+ {10*tclk-25p} 43m {10*tclk+25p} -43m)

* TRIP POINT PROBE
* The trim leaves up to half an LSB (2 mV) of offset, more than the smallest overdrive, so the
* steps are centred on the trip point. The first three periods put +3 and -3 mV about the
* threshold, and the control block interpolates the preamplifier output to zero and sets vtrip.
vprobe probe 0 pwl(0 4m {tclk-25p} 4m {tclk+25p} -2m {3*tclk-25p} -2m {3*tclk+25p} 0)
vtrip trip 0 dc 0

ecm cmsrc 0 vcmq 0 1
einp inpsrc cmsrc vol='(v(xquant.t7)-v(xquant.t1)+v(step)+v(probe)+v(trip))/2'
einn innsrc cmsrc vol='-(v(xquant.t7)-v(xquant.t1)+v(step)+v(probe)+v(trip))/2'
rinp inpsrc inp 50
rinn innsrc inn 50

* TRIM AT CODE 7, CAL LOW
* Code 7 is what the search returns for a comparator without mismatch.
vcal cal 0 0
vlow tlow 0 0
vhigh thigh 0 {vdd}

* DEVICE UNDER TEST
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xquant vdd 0 inp inn clk cal ilad vbcmp vcmq
+ tlow thigh thigh thigh tlow thigh thigh thigh tlow thigh thigh thigh tlow thigh thigh thigh
+ tlow thigh thigh thigh tlow thigh thigh thigh tlow thigh thigh thigh
+ d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 dhalo_quantizer

* DAC CELLS, CELL 7 THROUGH CURRENT PROBES
xcell1 vdd 0 d1 db1 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcell2 vdd 0 d2 db2 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcell3 vdd 0 d3 db3 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcell4 vdd 0 d4 db4 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcell5 vdd 0 d5 db5 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcell6 vdd 0 d6 db6 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcell7 vdd 0 d7 db7 cellp celln vbp vbpc vbn vbnc dhalo_dac_cell
vprobep sump cellp 0
vproben sumn celln 0
xcwp sump 0 cparasitic c=15f
xcwn sumn 0 cparasitic c=15f

* INTEGRATOR 1 AS THE DAC LOAD, INTEGRATOR 2 AS ITS LOAD
* The input balances the mean code of the run (comparators 1 to 6 high, comparator 7 high in
* four of the eleven and a half periods), so integrator 1 drifts little with no loop around it.
* Hold is released after the operating point, which has no DC path through C1.
ecm1 cm1 0 vcm 0 1
vbalp balp cm1 {balance/2}
vbaln baln cm1 {-balance/2}
rbalp balp in1p 50
rbaln baln in1n 50
vhold holdsrc 0 pwl(0 {vdd} {1.5*tclk-25p} {vdd} {1.5*tclk+25p} 0)
rhold holdsrc hold 50
xint1 vdd 0 in1p in1n sump sumn v1p v1n v2p v2n vcm hold ibota1 dhalo_integrator1
xint2 vdd 0 v1p v1n v2p v2n vcmq hold ibota2 dhalo_integrator2
xcw1p v1p 0 cparasitic c=10f
xcw1n v1n 0 cparasitic c=10f
xcw2p v2p 0 cparasitic c=20f
xcw2n v2n 0 cparasitic c=20f

.control
* PROBE AT +3 MV FROM THE OPERATING POINT, THEN AT -3 MV IN ITS SECOND PERIOD
* Each sample is taken 30 ps before the edge that decides it.
let t_first = 0.5 * 3.90625n - 30p
let t_second = 2.5 * 3.90625n - 30p
stop when time gt $&t_first
tran 10p 45n
let n = length(time) - 1
let above = v(xquant.xcmp7.amp_p)[n] - v(xquant.xcmp7.amp_n)[n]
delete all
stop when time gt $&t_second
resume
let n = length(time) - 1
let below = v(xquant.xcmp7.amp_p)[n] - v(xquant.xcmp7.amp_n)[n]

* CENTRE THE STEPS
let centre = 3m - 6m * above / (above - below)
let centre_mv = centre * 1e3
let probe_gain = (above - below) / 6m
echo "centre_mv = $&centre_mv"
echo "probe_gain = $&probe_gain"
alter vtrip dc = $&centre
delete all
resume

let idac = i(vprobep) - i(vproben)
wrdata latency.txt v(clk) idac v(step)
quit
.endc

.end
