# DHALO design notes

These notes keep the reasons behind each block of the first transistor cut, its headroom at the
worst corner for headroom (ss_cold, 1.08 V, -20 C), and every design failure met on the way with
its cause and fix. All figures come from the schematic with estimated wire loads, run by
`signoff sim signoff/dhalo.toml BENCH --corner CORNER`. Nothing here is drawn or extracted yet.

We size from the device tables that `make tables` writes to build/sizing (gm/ID, ft, gm/gds and
VGS of sg13_lv_nmos and sg13_lv_pmos over L from 0.13 to 10 um at the four corners, and a latch
and driver delay table). The comment beside each device gives the table reading that set it.

## Bias (dhalo_bias)

An amplifier forces vref across R_ref, so I_ref = vref / R_ref = 31.25 uA at vref = 0.5 V. R_ref is
two units of the input resistor R_in in series, so the full scale 2 R_in I_ref equals vref whatever
the rppd sheet and end resistance. PMOS copies of the loop device feed both OTAs, the ladder, the
common-mode resistor (vcm = 1.2 vref = 0.6 V), the comparators and the NMOS and PMOS DAC
references. The PMOS reference diode is sunk by a long-L copy of the NMOS DAC diode under a cascode
biased like the DAC cells, so both halves of the DAC copy I_ref at the same VDS. The DAC gates are
filtered by 10 kOhm and 2.4 pF on top of about 50 pF of unit-source gates, a corner near 300 kHz,
so reference-loop noise is cut before it reaches the DAC.

The amplifier tail takes about 4 uA from a long rhigh resistor, so the loop has no zero-current
state and needs no start-up circuit. The loop is compensated by 1.35 pF on the mirror gate.

| Device | Role | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|---|
| xmt2 | amplifier tail | 0.165 | 0.126 | 0.039 |
| xma1 | pair, R_ref side | 0.420 | 0.109 | 0.311 |
| xma2 | pair, vref side | 0.315 | 0.110 | 0.205 |
| xma3 | mirror load diode | 0.496 | 0.122 | 0.374 |
| xma4 | mirror load | 0.600 | 0.122 | 0.478 |
| xmr | loop device into R_ref | 0.583 | 0.181 | 0.402 |
| xmo1 | OTA1 bias copy | 0.571 | 0.181 | 0.390 |
| xmo3 | ladder copy | 0.239 | 0.181 | 0.058 |
| xmo4 | vcm copy | 0.498 | 0.181 | 0.317 |
| xmo5 | DAC NMOS reference | 0.677 | 0.181 | 0.496 |
| xmo6 | comparator bias | 0.571 | 0.181 | 0.390 |
| xmo7 | NMOS cascode bias | 0.376 | 0.181 | 0.195 |
| xmpn | PMOS DAC reference sink | 0.289 | 0.187 | 0.102 |
| xmpnc | its cascode | 0.176 | 0.106 | 0.070 |
| xmpn2 | PMOS cascode bias sink | 0.292 | 0.179 | 0.113 |

Run: `signoff sim signoff/dhalo.toml headroom_bias --corner ss_cold`. The ladder copy (xmo3) is
the tightest, because the ladder top sits at 1.5 vref plus four 32 mV segments.

Measured on the schematic: bias loop phase margin 84.2 deg at tt, 84.4 at ss_cold, 85.8 at ss_hot
and 82.5 at ff_cold (bias bench), and start-up settling of I_ref and both common modes to 1 % in
1.32 us at tt, 2.90 at ss_cold, 1.62 at ss_hot and 1.06 at ff_cold (startup bench).

## DAC cell (dhalo_dac_cell)

Each of the seven cells holds a cascoded NMOS sink and a cascoded PMOS source of I_ref / 7 =
4.46 uA, steered to the two summing nodes by switches driven rail to rail from local inverters.
The unit sources are sized by area for 0.15 % current sigma (450 um2 NMOS, 800 um2 PMOS), with
long L and gates far above threshold so the filtered gate lines are the only noise path. The
switches are minimum length for speed.

| Device | Role | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|---|
| xmn1 | NMOS unit sink | 0.287 | 0.187 | 0.100 |
| xmn2 | NMOS cascode | 0.147 | 0.106 | 0.041 |
| xmn3 | NMOS switch, on | 0.166 | 0.128 | 0.038 |
| xmp1 | PMOS unit source | 0.258 | 0.192 | 0.066 |
| xmp2 | PMOS cascode | 0.160 | 0.114 | 0.046 |
| xmp3 | PMOS switch, on | 0.061 | 0.137 | triode |

Run: `signoff sim signoff/dhalo.toml headroom_bias --corner ss_cold`, summing nodes held at
vcm = 0.6 V. The PMOS switch works in triode. This is accepted because the cascode under it keeps
the output resistance. The plan's low-swing switch drivers are not built in this cut.

## OTA1 and integrator 1 (dhalo_ota1, dhalo_integrator1)

OTA1 is a two-stage Miller amplifier with an NMOS input pair (L = 0.5 um, gm/ID 16), a PMOS
second stage, cascoded NMOS output sinks and a resistor-zero compensation (0.8 kOhm, 0.34 pF).
Common-mode feedback uses two NMOS pairs that compare each output with vcm and steer part of the
first-stage load. A small cross-coupled PMOS pair cancels about 60 % of the first-stage
conductance, which keeps 50 dB of gain at ss_hot. The integrator uses R_in = 8.0 kOhm and
C1 = 0.49 pF, so R_in C1 = T.

Integrator 1 is reset during trim by one PMOS switch across each C1 (64 um / 0.13 um, about
0.5 kOhm). During hold the input and DAC currents still flow through these switches, so their
resistance sets the held output. With 47 uA per side the held v1 stays near 21 mV (hold bench).

Measured in the integrator with its loads (`signoff sim signoff/dhalo.toml ota1`, schematic):

| Corner | Gain (dB) | Loop UGF (MHz) | PM (deg) | CM PM (deg) |
|---|---|---|---|---|
| tt | 59.1 | 841 | 66.0 | 53.4 |
| ss_cold | 58.3 | 945 | 60.6 | 56.8 |
| ss_hot | 54.7 | 680 | 72.3 | 54.5 |
| ff_cold | 63.5 | 997 | 60.8 | 51.7 |

Headroom at ss_cold in integrator 1 with its input at vcm, from
`signoff sim signoff/dhalo.toml headroom_core --corner ss_cold` (matched devices share a row):

| Device | Role | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|---|
| xmb0 | bias diode | 0.406 | 0.118 | 0.289 |
| xmb1 | sink into the load diode | 0.154 | 0.118 | 0.036 |
| xmb1c | cascode of xmb1 | 0.311 | 0.132 | 0.179 |
| xmb2 | PMOS load diode | 0.615 | 0.187 | 0.429 |
| xmb3 | cascode bias source | 0.392 | 0.187 | 0.205 |
| xmt | input tail | 0.179 | 0.118 | 0.062 |
| xm1, xm2 | input pair | 0.303 | 0.115 | 0.188 |
| xm3, xm4 | fixed loads | 0.598 | 0.187 | 0.411 |
| xm3c, xm4c | CMFB loads | 0.598 | 0.157 | 0.441 |
| xm5, xm6 | second stage | 0.465 | 0.162 | 0.303 |
| xm7, xm8 | output sinks | 0.161 | 0.118 | 0.043 |
| xm7c, xm8c | output cascodes | 0.454 | 0.128 | 0.326 |
| xmta, xmtb | CMFB tails | 0.198 | 0.118 | 0.080 |
| xma, xmc | CMFB pair, output side | 0.293 | 0.113 | 0.180 |
| xmb, xmd | CMFB pair, vcm side | 0.315 | 0.108 | 0.207 |

The tightest devices are xmb1 (36 mV) and the output sinks (43 mV). xmb1 sits 25 mV below the
tail's VDS, though its cascode was meant to match them. The output common mode is 15 mV above
vcm at ss_cold.

## OTA2 and integrator 2 (dhalo_ota2, dhalo_integrator2)

OTA2 has the topology of OTA1 with a shorter input pair (L = 0.35 um) and a shorter second stage
(L = 0.13 um), because its input capacitance loads Rz and sets a feedback pole. R2 = 6.67 kOhm and
C2 = 2.31 pF are a third and three times the plan's values, which keeps R2 C2 = 3.9 T and moves
the pole of (R2 || Rz) with the input capacitance from about 220 to 600 MHz. Rz = 3.6 kOhm
(Rz / R2 = 0.55) sets the proportional term of the loop.

The loop coefficients follow from these values and the quantizer full scale of +-0.225 V:
k1 = (FS / FS_q) T^2 / (R_in C1 R2 C2) = 0.57 and k2 = (FS / FS_q) Rz / R2 = 1.2.

During hold each OTA2 summing node is tied straight to the opposite output by a 48 um / 0.13 um
PMOS switch (180 Ohm), and a second switch shorts each Rz. The quantizer input is then held at
-(R_sw / R2) v1, below 1 mV at every corner (hold bench), instead of half of v1.

Measured in integrator 2 with the seven comparators and the ladder as its load (ota2 bench):

| Corner | Gain (dB) | Loop UGF (MHz) | PM (deg) | CM PM (deg) |
|---|---|---|---|---|
| tt | 56.3 | 548 | 54.7 | 65.8 |
| ss_cold | 55.2 | 525 | 56.4 | 70.6 |
| ss_hot | 50.7 | 443 | 60.4 | 68.5 |
| ff_cold | 60.8 | 657 | 49.0 | 61.9 |

Headroom at ss_cold in integrator 2 (same run):

| Device | Role | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|---|
| xmb1 | sink into the load diode | 0.168 | 0.118 | 0.050 |
| xmt | input tail | 0.159 | 0.118 | 0.041 |
| xm1, xm2 | input pair | 0.244 | 0.117 | 0.127 |
| xm3, xm4 | fixed loads | 0.678 | 0.153 | 0.525 |
| xm5, xm6 | second stage | 0.351 | 0.180 | 0.171 |
| xm7, xm8 | output sinks | 0.177 | 0.118 | 0.059 |
| xm7c, xm8c | output cascodes | 0.553 | 0.136 | 0.416 |
| xmta, xmtb | CMFB tails | 0.310 | 0.118 | 0.192 |
| xma, xmc | CMFB pair, output side | 0.244 | 0.110 | 0.134 |
| xmb, xmd | CMFB pair, vcmq side | 0.219 | 0.117 | 0.102 |

The bias branch devices not listed have more than 0.2 V of margin. The tightest device is the
tail (41 mV). The output common mode is 21 mV below vcmq at ss_cold (0.729 V against 0.75 V).

## Ladder (dhalo_ladder)

Eight rppd segments of about 2.06 kOhm carry I_ref / 2 from the bias, so each step is 32.1 mV
and the outermost comparator trips at 6 x 32.1 = 193 mV differential (FS_q = +-0.225 V). A foot
of about 39.8 kOhm puts the centre tap at 1.5 vref = 0.75 V (vcmq). Each tap carries 55 fF of
MIM capacitance so latch kickback settles within 0.1 ns.

The ladder has no transistor. Its only headroom is that of the bias copy that feeds it (xmo3,
0.239 V against a VDSAT of 0.181 V at ss_cold, headroom_bias run).

## Comparator (dhalo_comparator)

A resistively loaded preamplifier with two NMOS pairs feeds a StrongARM latch and an SR latch. One
pair compares inp with refp and the other inn with refn, so both pairs are balanced at the trip
point as they are during trim. Each output has a 6 kOhm rppd load beside a PMOS load biased for
half the pair current. The low load keeps the preamplifier fast, because its lag adds to the loop
delay. The preamp_step bench at tt gives a gain of 0.92, 0.24 ns to half of a 40 mV step and 0.51
ns from 10 to 90 %. With 16 kOhm the gain was 2.6 and the same figures 0.36 ns and 0.83 ns. During
trim (cal high) both reference gates move to the centre tap through small transmission gates, which
carry no signal in normal operation. A 4-bit binary trim DAC steers (2c - 15) units of about 4.1 mV
between the two preamplifier outputs, and a half unit, on only while cal is low, centres the
residual of the search. The preamplifier outputs are shorted by a small PMOS after each decision,
timed by three inverters from clk. Each latch output sees one inverter of fixed load first, because
the state-dependent load of the SR latch gave several mV of hysteresis.

Clock edge to 50 % of the DAC current step at 10 mV overdrive (latency bench, comparator 7):

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Rising step (ns) | 0.52 | 0.92 | 0.87 | 0.34 |
| Falling step (ns) | 0.47 | 0.73 | 0.74 | 0.31 |

The offset bench at tt gives at most 3.5 mV after trim and 36.5 mV before, over 20 mismatch
samples.

Runs of the latency bench at tt with overdrives from 1 to 43 mV (before the preamplifier load was
lowered) fit delay = a - tau ln(overdrive) with tau = 34 ps.

Headroom of comparator 7 at its trip point at ss_cold, clock low, code 7 (headroom_core run):

| Device | Role | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|---|
| xa1, xa2 | pair A, inp against t7 | 0.595 | 0.119 | 0.476 |
| xb1, xb2 | pair B, inn against t1 | 0.751 | 0.116 | 0.635 |
| xta | tail A | 0.371 | 0.179 | 0.192 |
| xtb | tail B | 0.215 | 0.179 | 0.036 |
| xpd | load mirror diode | 0.601 | 0.179 | 0.422 |
| xpp, xpn | PMOS loads | 0.113 | 0.179 | triode |
| xu3 | trim unit, 8 LSB | 0.381 | 0.213 | 0.168 |
| xu0 | trim unit, 1 LSB | 0.482 | 0.213 | 0.269 |
| xw3n | steering switch, on | 0.585 | 0.150 | 0.435 |

Tail B is the tightest (36 mV), because its pair's gates sit at t1 (0.628 V at ss_cold), the
lowest tap. With the 6 kOhm loads the PMOS loads work in triode and act as resistors beside them,
which the comparator tolerates because the load only sets gain and common mode.

## Clock (dhalo_clock)

Two inverters with a fan-out near 4 buffer the external clock into the seven latch clocks.
Both devices switch rail to rail, so no headroom table applies.

## Trim logic (rtl/dhalo_trim.sv)

After reset the logic waits SETTLE_CLOCKS (2560, 10 us at 256 MHz) for the bias and its mirror
filters, then runs the seven 4-bit searches in parallel, one bit every 11 clocks, with hold and
cal asserted. The co-simulation wrapper uses 16 settling clocks, because ngspice starts from a
settled operating point. rst_n may only be released once the supply is valid. The logic bench
(Icarus, self-checking against a model of the search) and the OpenROAD flow run on every commit.

## Whole modulator

The modulator bench (benches/modulator.sp through benches/modulator.py) runs every block at
transistor level with the trim logic co-simulated, releases rst_n after two clocks, trims, lets 64
codes settle and averages the last 128. It runs 264 clocks. Results of
`signoff sim signoff/dhalo.toml modulator --corner CORNER --at vin=VIN`, schematic:

| Corner | Mean ones at -250 / 0 / +250 mV | DC error (% of FS) | Power (mW) |
|---|---|---|---|
| tt | 1.734 / 3.508 / 5.258 | 0.45 / 0.22 / 0.22 | 5.10 |
| ss_cold | 1.945 / 3.508 / 5.055 | 5.58 / 0.22 / 5.58 | 3.72 |
| ss_hot | 1.750 / 3.492 / 5.234 | 0.00 / 0.22 / 0.45 | 4.07 |
| ff_cold | 1.742 / 3.500 / 5.266 | 0.22 / 0.00 / 0.45 | 6.42 |

The ideal means are 1.75, 3.5 and 5.25 ones. At ss_cold the codes stay within 4 to 6 at +250 mV
and alternate 3 and 4 at zero input, so the loop is stable there, yet the mean reads 7.8 % low
in gain at both signs. The DC full scale from the dac_gain bench at ss_cold is 491 mV, which
accounts for 1.8 % in the other direction. The cause of the rest is not found yet, and dc_code
stays on the pending list with these figures.

A modulator run takes about 17 CPU minutes at tt and 21 at ss_cold on this machine, against a
plan budget of 4.

## Design failures

- Integrator 2 could not reach its bandwidth. Rz = 8.4 kOhm in parallel with R2 = 20 kOhm and
  OTA2's input capacitance made a feedback pole near 200 MHz, and the loop crossed at 389 MHz with
  46 deg (42.7 deg at ff_cold). R2 and Rz were divided and C2 multiplied by 3 and the OTA2 input
  pair was shortened to 0.35 um, giving 750 MHz and 56 deg.
- OTA common-mode feedback was too slow (-84 deg of CM margin in the first sizing). The CMFB now
  steers only part of the first-stage load, through short (0.25 um) devices with little gate load.
- The first CMFB left the outputs +-45 mV from vcm. Its reference side now has a diode (xmf)
  matched to the sensing side (xme), and the two CMFB tails are equal.
- The OTA bias had a zero-current state, because the cascode bias and the load bias feed each
  other. A 0.5 uA leak (xmst, 0.15 um / 10 um PMOS) lifts the cascode gate at power-up.
- At ss_cold every bench with an integrator needed source stepping or the transient fallback for
  its operating point, and one latency run failed outright with a time step too small. The
  0.5 uA start-up leak left the zero-current state of the OTA bias almost a solution. The leak is
  now 3.5 uA (8.5 uA at ff_cold), and the cascode bias diode xmb4 was widened from 1 um to 1.2 um
  to keep nc within 7 mV of its old level. The operating point of integrator 1 now converges
  directly at ss_cold and ff_cold.
- The modulator stopped with a time step too small at 14 ns at ss_cold under trapezoidal
  integration. The modulator deck now uses gear, which costs about 20 % of run time.
- The OTA cascode bias sat too low and pushed the output sinks into triode. xmb4 became a
  long-L diode at gm/ID 4, which sets nc 0.15 to 0.22 V above the cascode's own VGS.
- OTA1 first had 52 deg of margin. The compensation resistor was swept at ss_cold and ff_cold and
  set to 0.8 kOhm.
- OTA1 gain was 48.5 dB at ss_hot. A cross-coupled PMOS pair on the first-stage outputs now
  cancels about 60 % of their conductance.
- The integrator reset switches did not reset, because one differential switch leaves the OTA
  without feedback and any residual input drives its outputs apart. Each capacitor now has its own
  PMOS switch (an NMOS half would pass a stable state with all nodes near vss).
- During trim the quantizer input was not zero. At vin = 250 mV the held v1 was 140 mV and v2
  65 mV, because the input and DAC currents flowed through 2 kOhm reset switches and integrator 2
  held -(Rz + R_sw) / R2 times v1. The integrator-1 switches were widened to 0.5 kOhm and OTA2 is
  now closed by 180 Ohm switches from each summing node to the opposite output. The hold bench
  shows v1 at 21 mV and v2 at 0.35 mV in the worst of four input and DAC cases at tt.
- The comparators load integrator 2 with 0.29 pF per side, which the first OTA2 sizing left out.
  The ota2 bench now loads OTA2 with the seven comparators and the ladder, and the margin was
  restored by the rescaling of integrator 2.
- The CM margin of the OTAs read high, because the loop was cut at a node that left part of the
  CMFB path closed. The ota benches now cut the loop at ncm.
- The ft tables first left out the overlap capacitance, which overstated ft at short L. The
  tables now use the full gate capacitance from the model.
- The DAC NMOS unit sat at the edge of saturation (VDS 0.189 V against VDSAT 0.188 V at ss_cold).
  The cascode bias diode was narrowed from 2 um to 1 um, which raised the unit's VDS to 0.29 V.
- The PMOS copies of I_ref had a VDSAT of 0.235 V at ss_cold. Their widths were doubled.
- With the DC gain corrected, the loop still ran in a limit cycle. At zero input the codes swung
  from 0 to 7 with a period of about five clocks, v1 swung +-0.5 V differential, and the 128-code
  mean at +250 mV was 2.5 % of FS low. Waveforms showed about 0.7 ns from a clock edge to the
  change of slope of v1 (latch, SR latch, DAC and OTA1), 0.5 ns more for integrator 2 to follow,
  and a preamplifier lag near 0.38 ns, about 0.4 T in all, where a behavioural model of the loop
  goes unstable near 0.45 T. Short runs (110 clocks at tt) compared a larger Rz, a larger C2, a
  faster preamplifier and a larger quantizer full scale. Rz alone made it worse. The chosen fix
  lowers the preamplifier load from 16 to 6 kOhm (10 to 90 % in 0.51 ns instead of 0.83 ns), widens
  FS_q from +-0.15 V to +-0.225 V with 32.1 mV ladder steps, and raises Rz/R2 from 0.42 to 0.55, so
  the loop coefficients become k1 = 0.57 and k2 = 1.2. The zero-input codes then settle to
  alternating 3 and 4, and v1 stays within +-0.21 V.
- The first whole-modulator runs at tt read 2.7 % (+250 mV) and 4.0 % (-250 mV) of FS low, against
  a 2 % limit. A DC check of the bias and one DAC cell showed a full scale
  about 4 % high from two causes. R_ref was one 2 um wide rppd strip, 2.2 % below 2 R_in because of
  the width bias and end resistance. The PMOS DAC reference was sunk by an L = 1 um NMOS copy at
  0.2 V more VDS than its diode, which made the PMOS units 3.8 % strong. R_ref is now two R_in
  units in series, and the PMOS reference is sunk by a long-L copy of the NMOS DAC diode under a
  cascode biased like the DAC cells. The dac_gain bench now gives a full scale through the 50 Ohm
  source of 498.4 mV at tt, 491.0 at ss_cold, 498.7 at ss_hot and 498.2 at ff_cold, with every
  unit within 2.2 % of I_ref / 7 (`signoff sim signoff/dhalo.toml dac_gain`).
- The comparator had several mV of hysteresis from the SR latch's state-dependent load on the
  StrongARM outputs. One inverter of fixed load now sits between them.
- The modulator bench first failed to simulate the standard cells, because a command bench gets
  only the cells listed for it. sg13g2_buf_1 is now in its cell list.
- The start-up and noise benches left vcmq, the common-mode reference of integrator 2, floating,
  because their ladder's centre tap had another name. Integrator 2 settled near 0.31 V in the
  start-up run, and the settling time was read on that wrong level. Both benches now take vcmq from
  the ladder, as the quantizer does.
- The noise deck indexed a scalar vector and stopped. It now reads the value directly.
- ngspice does not expand $ROOT in a command bench, so d_cosim did not load and the logic stayed
  at 0. benches/modulator.py now writes the project root into the deck and fails on "failed to
  load".
- The modulator deck simulated its transient twice, because ngspice in batch mode runs the
  analysis again after the control block when the deck has .meas lines. The control block now
  ends with quit, which halved the run time.
- The first logic testbench used unsigned arithmetic in an expected value, which hid wrong
  codes. It was corrected before the logic bench was entered.
- The logic testbench raced the design on the clock edge and reused a stale random mode. It now
  checks on the falling edge.
- The SDC pattern d* matched the done port as well. The constraint now names d[*].
- rst_n had no input delay in the SDC and was left out of timing. It now has one, and a 2 ns
  maximum delay into the reset synchronizer.
- The co-simulation test sampled past the end of the simulation. It now refuses a run that ends
  less than half a period after an edge.
