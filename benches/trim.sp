DHALO quantizer trim by the co-simulated logic, residual of each comparator after the search
.include sg13g2_stdcell.spice
.include ../circuit/dhalo_quantizer.spice
.include trim_logic.inc

* XSPICE lowers trtol to 1 by default, which adds time points for no gain here.
.option xtrtol=7

.param tclk=3.90625n
.param release=1
.csparam tclk = {tclk}
.csparam release = {release}
.csparam half_vdd = {vdd/2}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* CLOCK THROUGH 50 OHM, RISING AT (K + 0.5) TCLK
vclk clksrc 0 pulse(0 {vdd} {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50

* RESET OF THE LOGIC
vrst rstsrc 0 pwl(0 0 {release*tclk-25p} 0 {release*tclk+25p} {vdd})
rrst rstsrc rst_n 50

* SERVO INPUT AROUND VCMQ
vinp inpsrc vcmq dc 0
vinn innsrc vcmq dc 0
rinp inpsrc inp 50
rinn innsrc inn 50

* BIAS, QUANTIZER AND LOGIC
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xquant vdd 0 inp inn clk cal ilad vbcmp vcmq
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0 d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 dhalo_quantizer
xlogic vdd 0 rst_n clk d1 d2 d3 d4 d5 d6 d7 done hold cal
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0 trim_logic

* LOADS
* Each OTA takes its bias current into a 12 um / 0.5 um diode. The wires are those of
* dhalo_modulator, from the SR latches to the DAC and from integrator 2 to the quantizer.
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xcwd1 d1 0 cparasitic c=8f
xcwd2 d2 0 cparasitic c=8f
xcwd3 d3 0 cparasitic c=8f
xcwd4 d4 0 cparasitic c=8f
xcwd5 d5 0 cparasitic c=8f
xcwd6 d6 0 cparasitic c=8f
xcwd7 d7 0 cparasitic c=8f
xcwv2p inp 0 cparasitic c=20f
xcwv2n inn 0 cparasitic c=20f

.save v(done) v(cal) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xquant.t1) v(xquant.t2) v(xquant.t3) v(vcmq) v(xquant.t5) v(xquant.t6) v(xquant.t7)
.save v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0)
.save v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0)
.save v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0)
.save v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)

.control
* SEARCH
* The search ends about 30 clocks after the reset is released, so 48 clocks bound the wait.
let search_end = (release + 48) * tclk
stop when v(done) gt $&half_vdd
stop when time gt $&search_end
tran 200p 1u
let n = length(time) - 1
let searched = v(done)[n] gt half_vdd
if searched lt 0.5
  echo "the trim search did not end within 48 clocks"
end

* SERVO ON EACH COMPARATOR
* The search runs at signoff's reltol of 1e-4, because at 1e-3 it ended on other codes for up to
* six comparators and worst_mv moved by up to 3 mV. The servo runs at 1e-3, which read the same
* residuals at every corner on sample 1 and saves about a quarter of the run.
option reltol=1e-3

* Each clock the input moves against the decision of the last edge, read 0.45 period after the
* edge while the preamplifier is still in reset. Five decisions per comparator halve the step
* from 8 mV to 1 mV, and the last pause of one comparator sets up the next. A stop time passes
* through $& with six digits, so a pause can come up to 1 ps before t_next.
let decisions = 5
let first_step = 0.008
let rows = 7 * decisions
let edge = floor(time[n] / tclk) + 2
let row = 0
let running = searched
while row le rows and running
  let t_next = (edge + row - 1 + 0.95) * tclk
  delete all
  stop when time gt $&t_next
  resume
  let n = length(time) - 1
  if time[n] lt t_next - 0.01 * tclk
    echo "the transient stopped before the servo ended"
    let running = 0
    break
  end
  let taps = vector(7)
  let taps[0] = v(xquant.t1)[n]
  let taps[1] = v(xquant.t2)[n]
  let taps[2] = v(xquant.t3)[n]
  let taps[3] = v(vcmq)[n]
  let taps[4] = v(xquant.t5)[n]
  let taps[5] = v(xquant.t6)[n]
  let taps[6] = v(xquant.t7)[n]

  * codes found, a clock after done because done can rise before the last trim bit settles
  if row eq 0
    let codes = vector(7)
    let comparator = 1
    while comparator le 7
      let code = 0
      let bit = 3
      while bit ge 0
        let code = 2 * code + (v(trim{$&comparator}_{$&bit})[n] gt half_vdd)
        let bit = bit - 1
      end
      let codes[comparator - 1] = code
      let comparator = comparator + 1
    end
  end

  * decision of the last edge
  if row gt 0
    let comparator = floor((row - 1) / decisions) + 1
    let threshold = taps[comparator - 1] - taps[7 - comparator]
    let decision = v(d{$&comparator})[n] gt half_vdd
    let code = codes[comparator - 1]
    echo "$&comparator $&code $&applied $&decision $&threshold" >> trim.txt
    if decision gt 0.5
      let x = x - stepsize
    else
      let x = x + stepsize
    end
    let stepsize = stepsize / 2
  end

  * input for the next edge
  if row lt rows
    let comparator = floor(row / decisions) + 1
    if row eq decisions * (comparator - 1)
      let x = 0
      let stepsize = first_step
    end
    let applied = taps[comparator - 1] - taps[7 - comparator] + x
    let level = applied / 2
    alter vinp dc = $&level
    let level = -level
    alter vinn dc = $&level
  end
  let row = row + 1
end
.endc

.end
