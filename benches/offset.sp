DHALO comparator 7 offset before and after trim
.include sg13g2_stdcell.spice
.include trim_logic.inc

* The run keeps the kit's tolerance of 1e-4. At 1e-3, which halves the run time, the solver stalled
* in a regenerating decision on one of 20 samples at ss_cold or ss_hot, at 200 ps and at 100 ps of
* maximum step. XSPICE lowers trtol to 1 by default, which adds time points for no gain here.
.option xtrtol=7

.param tclk=3.90625n
.param release=1
.param logic=0
.csparam tclk = {tclk}
.csparam release = {release}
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
flad vdd ilad vsense 4
xdiode vbcmp vbcmp 0 0 sg13_lv_nmos w=12u l=1u ng=6
xcwb vbcmp 0 cparasitic c=5f

* CLOCK THROUGH 50 OHM, RISING AT (K + 0.5) TCLK
vclk clksrc 0 pulse(0 {vdd} {tclk/2-25p} 50p 50p {tclk/2-50p} {tclk})
rclk clksrc clk 50

* RESET OF THE LOGIC
vrst rstsrc 0 pwl(0 0 {release*tclk-25p} 0 {release*tclk+25p} {vdd})
rrst rstsrc rst_n 50

* SERVO INPUT AROUND VCMQ, SET BY THE CONTROL LOOP
vinp inpsrc vcmq dc 0
vinn innsrc vcmq dc 0
rinp inpsrc inp 50
rinn innsrc inn 50

* DEVICE UNDER TEST
xladder 0 ilad t1 t2 t3 vcmq t5 t6 t7 dhalo_ladder
xclock vdd 0 clk clkq dhalo_clock
xcmp7 vdd 0 inp inn t7 t1 vcmq ccal clkq vbcmp ctrim3 ctrim2 ctrim1 ctrim0 d7 db7 dhalo_comparator
xcwd d7 0 cparasitic c=8f
xcwdb db7 0 cparasitic c=8f

* TRIM PINS
* The untrimmed servo runs on a code set by the bench (code 8, cal low), which the logic never
* drives. The control section then sets logic = 1 and resets, so the logic drives the pins itself.
.if (logic == 0)
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcal calsrc 0 0
rcode3 code3 ctrim3 50
rcode2 code2 ctrim2 50
rcode1 code1 ctrim1 50
rcode0 code0 ctrim0 50
rcal calsrc ccal 50
xload d7_buf d7 vdd 0 sg13g2_buf_1
.else
xlogic vdd 0 rst_n clk d7 done hold ccal ctrim3 ctrim2 ctrim1 ctrim0 trim_logic_slice
.endif

.save v(d7) v(t7) v(t1) v(done) v(ctrim3) v(ctrim2) v(ctrim1) v(ctrim0)

.control
* SERVO
* Each clock the input moves against the decision of the last edge. The decision is read and the
* input changed 0.45 period after the edge, while the preamplifier is still in reset. The step
* halves from 32 mV to 0.5 mV over eight decisions. A stop time passes through $& with six digits,
* so a pause can come up to 1 ps before t_next.
let decisions = 8
let first_step = 0.032
let phase = 0
let running = 1
while phase le 1 and running
  if phase eq 0
    let start = 1
  else
    * search by the logic, at most 48 clocks after the reset
    alterparam logic = 1
    reset
    let search_end = (release + 48) * tclk
    delete all
    stop when v(done) gt $&half_vdd
    stop when time gt $&search_end
    tran 200p 1u
    let n = length(time) - 1
    if v(done)[n] lt half_vdd
      echo "the trim search did not end within 48 clocks"
      break
    end
    let start = floor(time[n] / tclk) + 2
  end

  let k = 0
  while k le decisions
    let t_next = (start + k - 1 + 0.95) * tclk
    delete all
    stop when time gt $&t_next
    if phase eq 0 and k eq 0
      tran 200p 1u
    else
      resume
    end
    let n = length(time) - 1
    if time[n] lt t_next - 0.01 * tclk
      echo "the transient stopped before the servo ended"
      let running = 0
      break
    end
    let threshold = v(t7)[n] - v(t1)[n]

    * code found, a clock after done because done can rise before the last trim bit settles
    if phase eq 1 and k eq 0
      let code = 8 * (v(ctrim3)[n] gt half_vdd) + 4 * (v(ctrim2)[n] gt half_vdd)
      let code = code + 2 * (v(ctrim1)[n] gt half_vdd) + (v(ctrim0)[n] gt half_vdd)
      echo "code = $&code"
    end

    * decision of the last edge
    if k eq 0
      let x = 0
      let stepsize = first_step
    else
      let decision = v(d7)[n] gt half_vdd
      echo "$&phase $&applied $&decision $&threshold" >> offset.txt
      if decision gt 0.5
        let x = x - stepsize
      else
        let x = x + stepsize
      end
      let stepsize = stepsize / 2
    end

    * input for the next edge
    if k lt decisions
      let applied = threshold + x
      let level = applied / 2
      alter vinp dc = $&level
      let level = -level
      alter vinn dc = $&level
    end
    let k = k + 1
  end
  let phase = phase + 1
end
.endc

.end
