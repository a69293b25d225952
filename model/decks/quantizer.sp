DHALO quantizer trip points, trim step and comparator 7 latency at the corner
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUIT@/dhalo_quantizer.spice"
.param tclk=3.90625n

* TRIP POINT SEARCH, THEN THE STEPS FROM PERIOD FIRST ON
.param decisions=12
.param window=32m
.param first={decisions+1}
.csparam vdd_value = {vdd}
.csparam tclk = {tclk}
.csparam decisions = {decisions}
.csparam window = {window}
.csparam t_end = {(first+12.5)*tclk}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* BIAS AND ITS NEXT STAGES
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ any diode load keeps the unused OTA1 bias output in saturation
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ as xota1, for OTA2

* CLOCK THROUGH 50 OHM, LOW AT DC, RISING AT (K + 0.5) TCLK
vclk clksrc 0 pulse(0 {vdd} {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50

* DIFFERENTIAL INPUT ABOUT VCMQ THROUGH 50 OHM
* The DC sweeps move vtrip with the steps at zero. The transient sets vtrip to each level of the
* search and then to the trip point of comparator 7, after which the steps cross it by 0.3, 1, 10
* and 43 mV in both directions. Each level is held for one period from a falling clock edge, half a
* period before the edge that decides it.
vtrip trip 0 dc 0
vstep x trip pwl(0 0 {first*tclk-25p} 0 {first*tclk+25p} -0.3m
+ {(first+1)*tclk-25p} -0.3m {(first+1)*tclk+25p} 0.3m {(first+2)*tclk-25p} 0.3m {(first+2)*tclk+25p} -0.3m
+ {(first+3)*tclk-25p} -0.3m {(first+3)*tclk+25p} -1m {(first+4)*tclk-25p} -1m {(first+4)*tclk+25p} 1m
+ {(first+5)*tclk-25p} 1m {(first+5)*tclk+25p} -1m {(first+6)*tclk-25p} -1m {(first+6)*tclk+25p} -10m
+ {(first+7)*tclk-25p} -10m {(first+7)*tclk+25p} 10m {(first+8)*tclk-25p} 10m {(first+8)*tclk+25p} -10m
+ {(first+9)*tclk-25p} -10m {(first+9)*tclk+25p} -43m {(first+10)*tclk-25p} -43m {(first+10)*tclk+25p} 43m
+ {(first+11)*tclk-25p} 43m {(first+11)*tclk+25p} -43m)
ecm cmsrc 0 vcmq 0 1
einp inpsrc cmsrc x 0 0.5
einn innsrc cmsrc x 0 -0.5
rinp inpsrc inp 50
rinn innsrc inn 50

* CAL AND ONE TRIM CODE FOR ALL SEVEN COMPARATORS
* Settings 0 to 5 select code 0, 15 and 8 at cal low, 7 and 8 at cal high, and 7 at cal low, which
* the transient keeps.
vsetting setting 0 dc 5
bcal cal 0 v='abs(v(setting) - 3) < 0.5 || abs(v(setting) - 4) < 0.5 ? {vdd} : 0'
bb3 b3 0 v='abs(v(setting) - 1) < 0.5 || abs(v(setting) - 2) < 0.5 || abs(v(setting) - 4) < 0.5 ? {vdd} : 0'
bb2 b2 0 v='abs(v(setting) - 1) < 0.5 || abs(v(setting) - 3) < 0.5 || abs(v(setting) - 5) < 0.5 ? {vdd} : 0'
vb1 b1 b2 0
vb0 b0 b2 0

* DEVICE UNDER TEST
xquant vdd 0 inp inn clk cal ilad vbcmp vcmq
+ b3 b2 b1 b0 b3 b2 b1 b0 b3 b2 b1 b0 b3 b2 b1 b0 b3 b2 b1 b0 b3 b2 b1 b0 b3 b2 b1 b0
+ d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 dhalo_quantizer

* ONE DAC CELL ON COMPARATOR 7, SUMMING NODES HELD AT VCM
xcell7 vdd 0 d7 db7 sump sumn vbp vbpc vbn vbnc dhalo_dac_cell
xcwd7 d7 0 cparasitic c=8f $ d wire of dhalo_modulator
xcwb7 db7 0 cparasitic c=8f $ db wire of dhalo_modulator
vsump sump holdp 0
vsumn sumn holdn 0
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1

* DECISIONS AT THE START
* The operating point leaves the SR latches metastable with both DAC switches half on, and at
* ss_cold the cell's source nodes then take several clocks to settle. Every latch starts in a
* definite state, comparator 7 low and the others high as their first edge gives them.
.ic v(d1)={vdd} v(db1)=0 v(d2)={vdd} v(db2)=0 v(d3)={vdd} v(db3)=0 v(d4)={vdd} v(db4)=0
.ic v(d5)={vdd} v(db5)=0 v(d6)={vdd} v(db6)=0 v(d7)=0 v(db7)={vdd}

.save v(inp) v(inn) v(clk) v(x) v(trip) v(setting) v(d7) v(db7) i(vsump) i(vsumn)
.save v(xquant.t1) v(xquant.t2) v(xquant.t3) v(vcmq) v(xquant.t5) v(xquant.t6) v(xquant.t7)
.save v(xquant.xcmp1.amp_p) v(xquant.xcmp1.amp_n) v(xquant.xcmp2.amp_p) v(xquant.xcmp2.amp_n)
.save v(xquant.xcmp3.amp_p) v(xquant.xcmp3.amp_n) v(xquant.xcmp4.amp_p) v(xquant.xcmp4.amp_n)
.save v(xquant.xcmp5.amp_p) v(xquant.xcmp5.amp_n) v(xquant.xcmp6.amp_p) v(xquant.xcmp6.amp_n)
.save v(xquant.xcmp7.amp_p) v(xquant.xcmp7.amp_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIP POINTS, CLOCK LOW
* With the clock low the preamplifiers amplify, and the input at which a preamplifier's outputs
* balance is its comparator's trip point less the latch offset, which the trim removes with the
* rest. One nested sweep takes every setting from a single operating point.
dc vtrip -0.3 0.3 0.01 vsetting 0 5 1
let input = v(inp) - v(inn)
let tap1 = v(xquant.t1) - v(xquant.t7)
let tap2 = v(xquant.t2) - v(xquant.t6)
let tap3 = v(xquant.t3) - v(xquant.t5)
let tap4 = v(vcmq) - v(vcmq)
let tap5 = v(xquant.t5) - v(xquant.t3)
let tap6 = v(xquant.t6) - v(xquant.t2)
let tap7 = v(xquant.t7) - v(xquant.t1)
let amp1 = v(xquant.xcmp1.amp_p) - v(xquant.xcmp1.amp_n)
let amp2 = v(xquant.xcmp2.amp_p) - v(xquant.xcmp2.amp_n)
let amp3 = v(xquant.xcmp3.amp_p) - v(xquant.xcmp3.amp_n)
let amp4 = v(xquant.xcmp4.amp_p) - v(xquant.xcmp4.amp_n)
let amp5 = v(xquant.xcmp5.amp_p) - v(xquant.xcmp5.amp_n)
let amp6 = v(xquant.xcmp6.amp_p) - v(xquant.xcmp6.amp_n)
let amp7 = v(xquant.xcmp7.amp_p) - v(xquant.xcmp7.amp_n)
wrdata trips.txt v(setting) input amp1 amp2 amp3 amp4 amp5 amp6 amp7 tap1 tap2 tap3 tap4 tap5 tap6 tap7

* LATENCY
* The latch offset puts the trip point a few mV from the preamplifier's balance, so a step of 1 mV
* or less about the balance need not toggle the decision. The trip point is found from the decision
* of comparator 7 itself, by a bisection over +-window about the balance at setting 5 (the last
* crossing), down to 2 window / 2^decisions. The first edge after the operating point is skipped,
* and the level for the next edge is set 0.45 period after each edge, while the preamplifier is in
* reset. The steps follow in the same transient.
* The circuit is reset after the sweep, because ngspice otherwise takes the last sweep value for the
* time and warns that each stop is in the past. Steps of up to 100 ps save about a sixth of the run
* against 40 ps. They moved no delay by more than 0.6 ps at 1 to 43 mV, and by 1.5 ps at 0.3 mV with
* the trip point found 16 uV apart (nominal sample at ss_cold).
meas dc balance when amp7=0 cross=last
set balance = $&balance
reset
alter vtrip dc = $balance
let t_read = 0.95 * tclk
stop when time gt $&t_read
tran 100p $&t_end

let balance = $balance
let bottom = balance - window
let top = balance + window
let lower = bottom
let upper = top
let level = balance
let k = 0
while k lt decisions
  let t_read = (k + 1.95) * tclk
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

* A bound that never moved means the trip point lies outside the window
if upper ge top or lower le bottom
  let window_mv = window * 1e3
  echo "error: the trip point of comparator 7 lies more than $&window_mv mV from the preamplifier balance"
  quit
end
let latch_offset_mv = (level - balance) * 1e3
echo "latch_offset_mv = $&latch_offset_mv"

* STEPS ABOUT THE TRIP POINT
delete all
resume
let idac = i(vsumn) - i(vsump)
let step = v(x) - v(trip)
wrdata latency.txt v(clk) idac step
quit
.endc
.end
