DHALO comparator 7 offset before and after trim
.include sg13g2_stdcell.spice
.include trim_logic.inc

* A tolerance of 1e-3 halves the run time and moved no servo input by more than 1 uV against
* 1e-4 on a mismatch sample at tt.
.option reltol=1e-3

.param tclk=3.90625n
.param release=1 handover=16
.csparam tclk = {tclk}
.csparam half_vdd = {vdd/2}

* SUPPLY AND REFERENCE CURRENT
* I_ref = vref / 16 kOhm in rppd, as the bias makes it, copied into the comparator diode and the
* ladder by ideal sources to keep the run short.
vdd vdd 0 {vdd}
eref reftop 0 vrefsrc 0 1
vrefs vrefsrc 0 {vref}
vsense reftop refmid 0
xrref1 refmid refhalf 0 rppd w=1u l=30.9u
xrref2 refhalf 0 0 rppd w=1u l=30.9u
fcmp vdd vbcmp vsense 1
flad vdd ilad vsense 0.5
xdiode vbcmp vbcmp 0 0 sg13_lv_nmos w=4u l=1u ng=2
xcwb vbcmp 0 cparasitic c=5f

* CLOCK THROUGH 50 OHM, RISING AT (K + 0.5) TCLK
vclk clksrc 0 pulse(0 {vdd} {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50

* RESET OF THE LOGIC, RELEASED BEFORE ITS SETTLING COUNT
vrst rstsrc 0 pwl(0 0 {release*tclk-25p} 0 {release*tclk+25p} {vdd})
rrst rstsrc rst_n 50

* SERVO INPUT AROUND VCMQ, SET BY THE CONTROL LOOP
vinp inpsrc vcmq dc 0
vinn innsrc vcmq dc 0
rinp inpsrc inp 50
rinn innsrc inn 50

* BENCH CODE AHEAD OF THE SEARCH
* The logic has no state with code 8 and cal low, so the untrimmed servo runs on a bench code,
* selected behind the kit buffers that carry the logic's outputs. The handover falls inside the
* logic's settling count, before it sets its first trial bit.
vmanual manual 0 pwl(0 {vdd} {handover*tclk-25p} {vdd} {handover*tclk+25p} 0)
bselcal selcal 0 v = v(manual) > {vdd/2} ? 0 : v(cal)
bsel3 sel3 0 v = v(manual) > {vdd/2} ? {vdd} : v(trim7_3)
bsel2 sel2 0 v = v(manual) > {vdd/2} ? 0 : v(trim7_2)
bsel1 sel1 0 v = v(manual) > {vdd/2} ? 0 : v(trim7_1)
bsel0 sel0 0 v = v(manual) > {vdd/2} ? 0 : v(trim7_0)
rselcal selcal ccal 50
rsel3 sel3 ctrim3 50
rsel2 sel2 ctrim2 50
rsel1 sel1 ctrim1 50
rsel0 sel0 ctrim0 50

* DEVICE UNDER TEST
xladder 0 ilad t1 t2 t3 vcmq t5 t6 t7 dhalo_ladder
xclock vdd 0 clk clkq dhalo_clock
xcmp7 vdd 0 inp inn t7 t1 vcmq ccal clkq vbcmp ctrim3 ctrim2 ctrim1 ctrim0 d7 db7 dhalo_comparator
xcwd d7 0 cparasitic c=8f
xcwdb db7 0 cparasitic c=8f

* TRIM LOGIC
xlogic vdd 0 rst_n clk d7 done hold cal trim7_3 trim7_2 trim7_1 trim7_0 trim_logic_slice

.control
* SERVO
* Each clock the input moves against the decision of the last edge. The decision is read and the
* input changed 0.45 period after the edge, while the preamplifier is still in reset. Steps halve
* for the bisection and then stay at the last size while the servo tracks.
let bisect = 7
let track = 4
let first_step = 0.032
let clocks = bisect + track
let row = 0
let start = 2
while row lt 2 * clocks
  let phase = floor(row / clocks)
  let k = row - clocks * phase
  if k eq 0
    if row gt 0
      alter vinp dc = 0
      alter vinn dc = 0
      delete all
      stop when v(done) gt $&half_vdd
      resume
      let start = floor(time[length(time) - 1] / tclk) + 4
    end

    * start of a phase, input at the threshold
    let x = 0
    let stepsize = first_step
    let t_next = (start - 1 + 0.95) * tclk
    delete all
    stop when time gt $&t_next
    if row eq 0
      tran 200p 1u
    else
      resume
    end
    let n = length(time) - 1
    let applied = v(t7)[n] - v(t1)[n]
    let level = applied / 2
    alter vinp dc = $&level
    let level = -level
    alter vinn dc = $&level
  end

  * decision of the last edge
  let t_next = (start + k + 0.95) * tclk
  delete all
  stop when time gt $&t_next
  resume
  let n = length(time) - 1
  let decision = v(d7)[n] gt half_vdd
  let threshold = v(t7)[n] - v(t1)[n]
  if row eq 0
    echo "$&phase $&applied $&decision $&threshold" > offset.txt
  else
    echo "$&phase $&applied $&decision $&threshold" >> offset.txt
  end
  if decision gt 0.5
    let x = x - stepsize
  else
    let x = x + stepsize
  end
  if k lt bisect - 1
    let stepsize = stepsize / 2
  end
  let applied = threshold + x
  let level = applied / 2
  alter vinp dc = $&level
  let level = -level
  alter vinn dc = $&level
  let row = row + 1
end
.endc

.end
