DHALO latency, clock edge to DAC current step through comparator 7
.include ../circuit/dhalo_quantizer.spice
.include ../circuit/dhalo_integrator1.spice
.include ../circuit/dhalo_integrator2.spice

.param tclk=3.90625n
.param balance={(2*6.35-7)/14}
.param decisions=10
.param window=32m
.param centre=0
.param search=1
.csparam tclk = {tclk}
.csparam decisions = {decisions}
.csparam window = {window}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* CLOCK THROUGH 50 OHM, RISING AT (K + 0.5) TCLK
vclk clksrc 0 pulse(0 {vdd} {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50

* INPUT ABOUT THE TRIP POINT OF COMPARATOR 7
* Each level is held for one period from the falling clock edge, half a period before the edge
* that decides it. Steps cross the trip point at 1, 10 and 43 mV of overdrive, up and down. The
* control section sets vtrip and then centre, and switches the steps on with search = 0.
vstep step 0 pwl(0 -1m {3*tclk-25p} -1m {3*tclk+25p} 1m {4*tclk-25p} 1m {4*tclk+25p} -1m
+ {5*tclk-25p} -1m {5*tclk+25p} -10m {6*tclk-25p} -10m {6*tclk+25p} 10m {7*tclk-25p} 10m
+ {7*tclk+25p} -10m {8*tclk-25p} -10m {8*tclk+25p} -43m {9*tclk-25p} -43m {9*tclk+25p} 43m
+ {10*tclk-25p} 43m {10*tclk+25p} -43m)
vsteps steps 0 dc {1-search}
vtrip trip 0 dc {centre}

ecm cmsrc 0 vcmq 0 1
einp inpsrc cmsrc vol='(v(xquant.t7)-v(xquant.t1)+v(step)*v(steps)+v(trip))/2'
einn innsrc cmsrc vol='-(v(xquant.t7)-v(xquant.t1)+v(step)*v(steps)+v(trip))/2'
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
* The input balances about the mean code after hold (comparators 1 to 6 high, comparator 7 high in
* three of the ten periods), so integrator 1 drifts little with no loop around it. Hold is released
* after the operating point, which has no DC path through C1. During the search vsearch keeps it
* on, because the decisions there differ from sample to sample.
ecm1 cm1 0 vcm 0 1
vbalp balp cm1 {balance/2}
vbaln baln cm1 {-balance/2}
rbalp balp in1p 50
rbaln baln in1n 50
vhold holdramp 0 pwl(0 {vdd} {1.5*tclk-25p} {vdd} {1.5*tclk+25p} 0)
vsearch holdsearch 0 dc {search*vdd}
ehold holdsrc 0 vol='max(v(holdramp),v(holdsearch))'
rhold holdsrc hold 50
xint1 vdd 0 in1p in1n sump sumn v1p v1n v2p v2n vcm hold ibota1 dhalo_integrator1
xint2 vdd 0 v1p v1n v2p v2n vcmq hold ibota2 dhalo_integrator2
xcw1p v1p 0 cparasitic c=10f
xcw1n v1n 0 cparasitic c=10f
xcw2p v2p 0 cparasitic c=20f
xcw2n v2n 0 cparasitic c=20f

.control
* TRIP POINT SEARCH
* Bisection on the decision of comparator 7, so that the latch offset (3 to 4 mV sigma at the input)
* is included, from +-window down to 2 window / 2^decisions. The input for the next edge is set
* 0.45 period after the edge, while the preamplifier is in reset.
* The search runs in a transient of its own with steps of up to 40 ps, to save time. It found the
* same trip point as a search at 10 ps (schematic at tt and ss_cold, extracted comparator at tt).
* The first edge after the operating point is skipped. On the extracted comparator at tt it decided
* high at 0 mV, while the later edges decided low at every level up to +0.97 mV.
let t_search = (decisions + 2) * tclk
let t_read = 0.95 * tclk
stop when time gt $&t_read
tran 40p $&t_search

let lower = -window
let upper = window
let level = 0
let levels = vector(decisions) * 0
let outputs = vector(decisions) * 0
let k = 0
while k lt decisions
  let t_sample = (k + 1.5) * tclk - 30p
  let t_read = (k + 1.95) * tclk
  delete all
  stop when time gt $&t_sample
  resume
  let n = length(time) - 1
  let levels[k] = level
  let outputs[k] = v(xquant.xcmp7.amp_p)[n] - v(xquant.xcmp7.amp_n)[n]

  delete all
  stop when time gt $&t_read
  resume
  let n = length(time) - 1
  if v(d7)[n] gt v(db7)[n]
    let upper = level
  else
    let lower = level
  end
  let level = (lower + upper) / 2
  alter vtrip dc = $&level
  let k = k + 1
end

* TRIP POINT
* A search that never changed one of its bounds ran into the window, so no steps are run and no
* data is written.
if upper ge window or lower le -window
  let window_mv = window * 1e3
  echo "the trip point of comparator 7 lies outside +-$&window_mv mV"
  quit
end
let trip_mv = level * 1e3
echo "trip_mv = $&trip_mv"

* PREAMPLIFIER ZERO
* The output is read 30 ps before each search edge, and a line through the samples within 8 mV of
* the trip point is extrapolated to zero, since the latch offset can put the zero outside the
* levels that the search visits.
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let k = 0
while k lt decisions
  if abs(levels[k] - level) le 8m
    let count = count + 1
    let sum_x = sum_x + levels[k]
    let sum_y = sum_y + outputs[k]
    let sum_xx = sum_xx + levels[k] * levels[k]
    let sum_xy = sum_xy + levels[k] * outputs[k]
  end
  let k = k + 1
end
let gain = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x)
let preamp_mv = 1e3 * (sum_x - sum_y / gain) / count
echo "preamp_mv = $&preamp_mv"

* STEPS
* The circuit is read again with the trip point as a parameter, so that the operating point starts
* afresh. A second transient on the altered circuit found no operating point for samples 2 and 4
* at ss_cold.
alterparam centre = $&level
alterparam search = 0
reset
delete all
tran 10p 45n
let idac = i(vprobep) - i(vproben)
wrdata latency.txt v(clk) idac v(step)
quit
.endc

.end
