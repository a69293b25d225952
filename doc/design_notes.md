# DHALO design notes

These notes keep the reasons behind each block of the second transistor cut, its headroom at the
worst corner for headroom (ss_cold, 1.08 V, -20 C), and every design failure met on the way with
its cause and fix. All figures come from the schematic with estimated wire loads, run by
`signoff sim signoff/dhalo.toml BENCH --corner CORNER`, unless a line names another deck. The
comparator is drawn, and the figures marked extracted come from its extracted netlist, which
signoff/dhalo.toml now gives every deck that holds a comparator. Figures marked model come from
the Python model (section Model), whose block decks run the same circuits at its corner and sample.

Devices are sized from the device tables that `make tables` writes to build/sizing (gm/ID, ft, gm/gds and
VGS of sg13_lv_nmos and sg13_lv_pmos over L from 0.13 to 10 um at the four corners, and a latch
and driver delay table). The comment beside each device gives the reason for its size.

## Loop

The loop filter is L(s) = k1/(sT)^2 + k2/(sT) with a resonator. R_g, from each output of
integrator 2 to the opposite summing node of integrator 1, adds g = (R_in / R_g)(FS_q / FS) and
moves the noise-transfer zeros from DC to near the band edge. The first cut had k1 = 0.57,
k2 = 1.2 and no resonator, which the behavioural loop put near 54 dB of SQNR at the slow corners.

| Element | Device | Value at tt | Reason |
|---|---|---|---|
| R_in | rppd 1u x 30.9u | 8.01 kOhm per side | noise and DAC current |
| C1 | cap_cmim 18u x 18u | 0.489 pF per side | R_in C1 = 1.002 T |
| R_g | rppd 0.5u x 355u | 180.4 kOhm per side | g = 0.020 |
| R2 | rppd 1u x 14.32u | 3.75 kOhm | R2 C2 = 3.41 T for k1 = 0.65 |
| C2 | cap_cmim 48.6u x 48.6u | 3.553 pF | as R2 |
| Rz | rppd 1u x 8.92u | 2.36 kOhm | Rz / R2 = 0.630 for k2 = 1.4 |
| R_ref | two R_in units in series plus 25 in parallel | 16.34 kOhm = 2.04 R_in | DC gain 1 with the resonator |
| Ladder segment | rppd 8u x 8.02u | 269 Ohm | 32.1 mV at the 4 I_ref xmo3 gives; stiff against kickback |
| Ladder foot | rppd 8u x 156.16u | 5.08 kOhm | centre tap near 1.5 vref |
| R_cm | rppd 2u x 303.2u | 39.2 kOhm = 2.4 R_ref | vcm = 1.2 vref |

From the element values at tt and the nominal FS_q of 0.225 V, k1 = (FS / FS_q) T^2 /
(R_in C1 R2 C2) = 0.650, k2 = (FS / FS_q) Rz / R2 = 1.400 and g = 0.0200. With the FS_q that the
ladder gives at tt (0.2246 V, dac_gain) they read 0.651, 1.402 and 0.0199.

- R_g is a 0.5 um strip, because g needs no tracking. A 5 % error in R_g moves the DC gain by 0.1 %.
  Its noise current is 4.4 % of that of R_in in power.
- R_ref = 2 (1 + g) R_in. The ratio 2.04 = 51/25 is built from the R_in strip alone, two units in
  series and one instance of 25 units in parallel, so the end resistance and width bias of rppd
  cancel as in the first cut's two-unit R_ref. The exact ratio for a unit DC gain is 2 / (1 - g) =
  2.0408, and the 0.04 % difference is about 0.1 mV at 250 mV.
- R2, Rz and C2 started at the plan's 5 kOhm, 4.05 kOhm and 2.67 pF. R2 and C2 are now 0.75 and
  1.33 times those values, which keeps k1 and raises the pole of the OTA2 summing node (see the
  design failures). OTA1 then drives 3.75 kOhm and loses 1.4 dB of gain. Rz went to 0.75 times
  with them and then to 2.36 kOhm for k2 = 1.4 (below), so R2 || Rz is 1.45 kOhm.
- R_g carries about 0.8 uA of common-mode current from vcmq into each summing node, which sits
  5 mV above vcm at ss_cold (headroom_core).

The DAC takes current out of sump while d is high, so a positive v2 must do the same to
integrator 1, and R_g runs from v2p to sumn and from v2n to sump. The sign was checked with a short
AC deck outside the repository (integrators 1 and 2 from their netlists, the real bias and ladder,
the input through 50 Ohm, hold low, tt). From the differential input to v2 the netlist's wiring
gives 27.0 dB at DC (R_g / R_in) and a peak of 37.7 dB at 4.37 MHz, near the optimum for an 8 MHz
band (f_B / sqrt(3) = 4.6 MHz) and the plan's sqrt(g k1) / (2 pi T) = 4.64 MHz. The reversed wiring
gives the same DC gain with no peak, a real pole pair with one pole in the right half-plane.

### Proportional gain

The CI run of 37bc24a held the quantizer peak at ff_cold and +250 mV to 1.22 FS_q, but the same
deck at reltol 3e-4 fell into a cycle of four codes, 7 3 4 7, which it kept for all 128 measured
codes. The mean stayed at 5.25 ones and the peak rose to 1.57 FS_q. ff_cold has the lowest RC
product (0.81), which raises both coefficients (k1 to 0.99, k2 to 2.22), and the codes of the run
at 1e-3 show the same ringing near fs/4 in shorter bursts (7 3 5 and 7 5 4 among them). The loop
there had two stable patterns, and the tolerance chose between them.

sizing/loop.py (`make loop`) is a behavioural loop for the coefficient search. It holds the two
integrators with the resonator, a first-order lag at each integrator's closed-loop bandwidth, the
NRZ DAC after the pure delay (the latency at 10 mV plus the preamplifier lag) and the 3-bit
quantizer, with each corner's figures from the block benches. It gives the mean SQNR of four
-3 dBFS tones near 2 MHz over 8 MHz, the peak at -1 dBFS, and the worst peak at DC inputs from
random starts and from forced four-code cycles at the rails. Because this model only falls into
the transistors' cycle with more delay than the benches measure, the ff_cold peak is also taken
with the delay stretched to 0.15 and 0.2 T. With k1 = 0.65:

| k2 | SQNR tt / ss_cold / ss_hot / ff_cold (dB) | Peak at -1 dBFS, ff_cold / ss_rclow (FS_q) | DC peak at ff_cold, 0.093 / 0.15 / 0.2 T (FS_q) | DC peak at ss_rclow (FS_q) |
|---|---|---|---|---|
| 1.3 | 62.6 / 58.9 / 59.1 / 64.9 | 1.33 / 1.71 | 0.89 / 0.93 / 1.09 | 1.34 |
| 1.4 | 62.5 / 58.8 / 58.9 / 64.8 | 1.37 / 1.81 | 1.00 / 1.03 / 1.25 | 1.34 |
| 1.5 | 62.4 / 58.8 / 58.8 / 64.8 | 1.44 / 1.94 | 1.03 / 1.04 / 1.30 | 1.42 |
| 1.6 | 62.7 / 59.0 / 59.2 / 65.0 | 1.53 / 2.13 | 1.07 / 1.07 / 1.17 | 1.40 |
| 1.8 | 62.9 / 58.8 / 59.1 / 64.7 | 1.69 / 1.86 | 1.14 / 1.14 / 1.48 | 1.46 |

Once both integrator lags are in, k2 buys no SQNR at ss (58.8 to 59.0 dB at ss_cold from 1.3 to
1.8, within the scatter of the four tones), but it sets the peak at the low-RC corners. 1.3 and 1.4
read within that scatter of each other, and the transistor runs took 1.4, so Rz is now 2.36 kOhm.

On transistors (CI run of 8c99880, schematic) the largest peak over the twelve locked runs fell
from 1.25 to 1.09 FS_q, at ff_cold, and the ff_cold runs at reltol 3e-4 read 0.92 and 0.99 FS_q
with the same means as at 1e-3 (section Defined start). At ss_rclow, the crossed corner with the
least margin, the peak fell from 1.71 to 1.17 FS_q (section Crossed corners). The codes at ff_cold
still show short bursts near fs/4 (7 5 3 6 once in 128 codes at +250 mV). Whether the lower k2
costs SNDR at ss is for the model to show.

## Bias (dhalo_bias)

An amplifier forces vref across R_ref, so I_ref = vref / R_ref = 30.6 uA at vref = 0.5 V. PMOS
copies of the loop device feed both OTAs, the ladder, the common-mode resistor (vcm = 1.2 vref),
the comparators and the NMOS and PMOS DAC references. The PMOS reference diode is sunk by a long-L
copy of the NMOS DAC diode under a cascode biased like the DAC cells, so both halves of the DAC
copy I_ref at the same VDS. The DAC gates are filtered by 10 kOhm and 2.4 pF on top of about 50 pF
of unit-source gates, a corner near 300 kHz, so reference-loop noise is cut before it reaches the
DAC. The amplifier tail takes about 4 uA from a long rhigh resistor, so the loop has no
zero-current state and needs no start-up circuit. The loop is compensated by 1.35 pF on the mirror
gate.

The comparator reference diode (xmcd) and the preamplifier tails are three times wider than in
the first cut at the same current. Their VDSAT falls from 0.179 to 0.131 V at ss_cold, which keeps
tail B of comparator 7 in saturation with its gates on the lowest tap.

| Corner | Loop phase margin (deg) | Start-up to 1 % (us) |
|---|---|---|
| tt | 84.2 | 1.31 |
| ss_cold | 84.4 | 1.83 |
| ss_hot | 85.8 | 1.61 |
| ff_cold | 82.4 | 1.06 |

Runs: bias and startup benches on commit 10e2901. The start-up figure is the time from the supply ramp until I_ref
and both OTA output common modes are within 1 % of their final values.

## DAC cell (dhalo_dac_cell)

Each of the seven cells holds a cascoded NMOS sink and a cascoded PMOS source of I_ref / 7,
steered to the two summing nodes. The unit sources are sized by area for 0.15 % current sigma
(450 um2 NMOS, 800 um2 PMOS), with long L and gates far above threshold so the filtered gate lines
are the only noise path. The switches are minimum length for speed.

The PMOS switches are gated by d and db directly, and two local inverters drive only the NMOS
switches. The NMOS and PMOS halves of a cell then both make before they break in either direction,
so neither cascode node is left without a path while d and db cross. With both switch gates on
the inverters, as in the first cut, one half of each cell broke before it made in every
transition. The drivers still swing rail to rail, which the plan review accepted as long as the
delay slope and the DC error stay met (both are, below).

The DAC part of the full scale is vref / (1 + g), 490 mV, by design. dac_gain prints it with the
resonator's share (R_in + 50) FS_q / R_g and their sum, the input that gives seven ones:

| dac_gain | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| DAC part (mV) | 488.8 | 481.3 | 489.1 | 488.5 |
| Resonator part (mV) | 10.0 | 9.9 | 9.8 | 10.2 |
| Full scale (mV) | 498.8 | 491.2 | 498.9 | 498.7 |
| FS_q from the ladder (V) | 0.2246 | 0.2211 | 0.2198 | 0.2268 |

At ss_cold the full scale is 1.8 % low, because the DAC units run 1.4 % (NMOS) and 2.2 % (PMOS)
below I_ref / 7, as in the first cut (491.0 mV). This costs about 0.9 % of FS at +-250 mV there.

## OTA1 and integrator 1 (dhalo_ota1, dhalo_integrator1)

OTA1 is a two-stage Miller amplifier with an NMOS input pair (L = 0.5 um, gm/ID 16), a PMOS
second stage, cascoded NMOS output sinks and a resistor-zero compensation (0.8 kOhm, 0.43 pF).
Common-mode feedback uses two NMOS pairs that compare each output with vcm and steer part of the
first-stage load. A small cross-coupled PMOS pair cancels about 60 % of the first-stage
conductance, which keeps 50 dB of gain at ss_hot. OTA1 runs at 1.2 times its first-cut share of
I_ref (bias diode xmb0 10 um instead of 12 um) and draws 2.37 mW at tt, because the real bias gives
less current than the fixed 31.25 uA of the old bench at the wcs corners.

Integrator 1 is reset during trim by one PMOS switch across each C1 (112 um / 0.13 um). During
hold the input and DAC currents still flow through these switches, so their resistance sets the
held v1. Their gates sit at vss and their channels near 0.6 V, so at ss_cold they work with about
0.1 V of overdrive and their resistance moves strongly with the common mode.

The ota1 bench takes its current from dhalo_bias (vref = 0.5 V through 1 kOhm) and loads OTA1 with
R_in, C1, R_g (from the ladder's centre tap, standing for integrator 2's outputs), the reset
switches, the DAC cells' drains and R2 into integrator 2's virtual ground.

| ota1 | Gain (dB) | Loop UGF (MHz) | PM (deg) | CM PM (deg) |
|---|---|---|---|---|
| tt | 56.7 | 930 | 71.0 | 61.1 |
| ss_cold | 56.0 | 996 | 64.2 | 64.6 |
| ss_hot | 52.4 | 635 | 82.9 | 62.0 |
| ff_cold | 61.0 | 1233 | 61.6 | 59.7 |

The design target of an OTA1 loop near 750 MHz at ss is met at ss_cold and missed at ss_hot
(635 MHz, against the locked floor of 350 MHz). Reaching it would take about 15 % more gm at
ss_hot, more current than the 1.2 times already spent. The model takes the measured loop, and its
SNDR at ss_hot is 58.05 dB at worst over four samples (CI run of 5fcae1d).

### OTA benches at balance

C1 and C2 are open at DC and R_g carries only common mode, so the ota1 and ota2 benches gave OTA1
and OTA2 no differential path at DC. A mismatch sample then ran open loop on its own offset, and
its gain and common-mode margin were read at a railed operating point: over 20 samples at ff_cold
ota1 read 35.0 dB of gain and 2.0 deg of common-mode margin at worst, with 0.70 V across the
outputs. Each bench now has a DC servo of its own: a VCVS of gain 10 senses the output difference,
passes through a 1 MOhm, 1 F low-pass and moves the input sources through a tanh bound of
+-100 mV. Its loop crosses near 1 to 2 mHz, at least 80 dB below the integrator loop at the
sweep's 1 kHz start. An unbounded servo let the ota2 operating point at ss_hot settle with both
outputs near vdd, and a sense gain of 30 or 100 made dynamic gmin stepping fail on some ota2
samples. At a gain of 10 every run converged by dynamic gmin stepping.

The nominal figures did not move in any printed digit (ota1 and ota2 at tt and ss_hot, before and
after). Four samples at every corner (`signoff sim signoff/dhalo.toml ota1|ota2 --corner C
--samples 4` on the benches of commit 1ba1223, outside CI), worst of the four:

| Worst of 4 samples | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA1 gain (dB) | 56.31 | 55.54 | 51.99 | 60.44 |
| OTA1 loop UGF (MHz) | 901.7 | 955.2 | 617.8 | 1195 |
| OTA1 PM (deg) | 69.19 | 62.00 | 81.76 | 59.75 |
| OTA1 CM PM (deg) | 61.06 | 64.55 | 61.96 | 59.58 |
| OTA2 loop UGF (MHz) | 603.0 | 545.8 | 448.5 | 782.7 |
| OTA2 PM (deg) | 60.69 | 62.17 | 68.08 | 53.36 |
| OTA2 CM PM (deg) | 66.87 | 70.99 | 69.27 | 63.50 |
| Output imbalance, OTA1 / OTA2 (mV) | 0.12 / 0.40 | 0.13 / 0.45 | 0.12 / 0.42 | 0.12 / 0.38 |

The OTA1 rows over four samples are in the sign-off. OTA2 is shown here and not gated over
samples, because its bench costs 25 to 45 CPU seconds a run and the model does not take its
phase margin. The closest margin is OTA1's gain at ss_hot, 2.0 dB over 50 dB.

## OTA2 and integrator 2 (dhalo_ota2, dhalo_integrator2)

OTA2 has the topology of OTA1 with a shorter input pair (L = 0.35 um) and a shorter second stage
(L = 0.13 um), because its input capacitance loads R2 || Rz and sets a feedback pole. During hold
each OTA2 summing node is tied straight to the opposite output by a 104 um / 0.13 um PMOS switch,
and a second switch shorts each Rz. The quantizer input is then held at -(R_sw / R2) v1.

| ota2 | Gain (dB) | Loop UGF (MHz) | PM (deg) | CM PM (deg) |
|---|---|---|---|---|
| tt | 56.5 | 619 | 61.5 | 67.1 |
| ss_cold | 55.9 | 564 | 63.0 | 71.2 |
| ss_hot | 51.7 | 461 | 68.7 | 69.3 |
| ff_cold | 60.7 | 802 | 54.4 | 63.8 |

These are from the CI run of 8c99880, with Rz at 2.36 kOhm. With Rz at 3.04 kOhm the loop
crossed at 523, 474, 390 and 679 MHz with 63.2, 64.9, 69.5 and 56.6 deg, because the lower Rz
feeds more of the output back.

The ota2 bench loads OTA2 with R2, Rz, C2, its reset switches, R_g into integrator 1's summing
nodes and the seven comparators with the ladder, all biased by dhalo_bias. The closed-loop
bandwidth of integrator 2 came from a short AC deck outside the repository (integrator 2 driven
through 50 Ohm with its loads and the real bias, its response divided by the ideal
(Rz + 1 / (s C2)) / R2 with the elements simulated in the same run), with Rz at 3.04 kOhm. It was
not repeated for 2.36 kOhm. A fit outside the repository to the ota2 bench's loaded-gain run at
ff_cold (response over a + b / s fitted from 3 to 30 MHz) read 1679 MHz and 1.19 dB of peaking
with the new Rz, against 1413 MHz and 0.73 dB with the old one by the same fit.

| Integrator 2 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Closed-loop bandwidth (MHz) | 1022 | 948 | 746 | 1298 |
| Peaking before the roll-off (dB) | 0.08 | none | none | 1.18 |

| hold | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Held v1, worst case (mV) | 15.2 | 33.2 | 20.6 | 12.0 |
| Held quantizer input, worst case (mV) | 0.226 | 0.691 | 0.359 | 0.153 |
| Reset time (clocks) | 0.76 | 1.05 | 0.97 | 0.68 |

The hold bench takes the OTA currents, vcm and vcmq from dhalo_bias and its DAC current from an
rppd R_ref, because the switch resistance follows the common mode.

Two project rows hold these figures in the sign-off, with the seven extracted comparators as the
load: hold_residual keeps the held quantizer input within 1 mV, a quarter of a trim step, because
every comparator is trimmed on it, and hold_reset keeps the reset within the 2 clocks of the
overload hold pulse. At tt on the extracted comparator they read 0.226 mV and 0.73 clocks. The
table above is from the schematic.

Supply power at tt, from an operating point of both integrators on supplies of their own, is
2.37 mW for OTA1 (plan 2.2 mW) and 1.89 mW for OTA2 (plan 1.6 mW).

## Noise

The noise bench runs .noise on integrator 1 with R_in, R_g, the DAC cells at the idle code (four
ones) and the bias. ngspice has no periodic noise analysis, so this is an estimate.

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Input noise at 1 MHz (nV/rtHz) | 31.7 | 31.2 | 35.3 | 28.5 |

R_g adds about 4 % to the first cut's figures (30.6, 30.5, 34.3 and 27.2 nV/rtHz).

## Headroom at ss_cold

From headroom_core and headroom_bias at ss_cold, 1.08 V (comparator rows on commit 10e2901, the rest
from the loop's runs before the comparator merge). headroom_core takes the OTA currents,
vcm and vcmq from dhalo_bias, so the summing nodes sit where the bias puts them. The tightest
devices:

| Device | Role | VDS (V) | VDSAT (V) | Margin (mV) |
|---|---|---|---|---|
| xcmp7 xtb | comparator tail B, gates on t1 | 0.162 | 0.131 | 31 |
| xbias xmt2 | bias amplifier tail | 0.165 | 0.126 | 38 |
| xint2 xmt | OTA2 input tail | 0.155 | 0.115 | 39 |
| xint1 xmb1 | OTA1 sink into the load diode | 0.163 | 0.121 | 43 |
| xint2 xmb1 | OTA2 sink into the load diode | 0.161 | 0.115 | 45 |
| xint1 xm7, xm8 | OTA1 output sinks | 0.171 | 0.121 | 50 |
| xint1 xmt | OTA1 input tail | 0.171 | 0.121 | 50 |
| xbias xmo3 | ladder copy | 0.230 | 0.179 | 51 |
| xint2 xm7, xm8 | OTA2 output sinks | 0.168 | 0.115 | 53 |

The comparator's PMOS loads keep 79 mV (VDS 0.330 V), and the DAC cell's PMOS switch (xmp3) works
in triode, accepted in the first cut because the cascode under it keeps the output resistance. The DAC cell's NMOS switch and
cascode keep 37 and 44 mV. The OTA1 output common mode is 0.604 V against vcm = 0.594 V, and
OTA2's is 0.706 V against vcmq = 0.723 V. At ss_hot the ladder copy xmo3 keeps only 8 mV (VDS
0.233 V, VDSAT 0.225 V, headroom_bias ss_hot), because its VDSAT grows when hot.

The headroom row holds the smallest VDS - VDSAT over the 78 devices that headroom_core lists
(both OTAs, the ladder copy xmo3 and comparator 7) to zero or more at every corner. The extracted
comparator is flat and its devices are renumbered, so the deck copies each comparator device that
must saturate (tails, pairs, load mirror, trim units and the steering switches that are on) as a
replica outside the cell, with its drain and source driven by ideal sources at the original's
node voltages, and reads VDSAT from the replica. At ss_cold the replicas give the schematic's
figures (tail B 32.5 mV against 31 mV above). On the extracted comparator (commit 91489c1):

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Smallest margin (mV) | 6.1 | 32.5 | 2.0 | 3.9 |
| Device | xcmp7 xpp | xcmp7 xtb | xcmp7 xpp | xcmp7 xpp |

The comparator's PMOS load mirror (xpp, xpn) sits at the edge of saturation everywhere except
ss_cold: VDS 0.30 to 0.31 V against a VDSAT of 0.29 to 0.31 V. It carries 55 % of the preamplifier
current beside the 10 kOhm load, and in triode it would lower the preamplifier gain, which the
lag, latency and offset rows already measure. A mismatch sample can put it in triode.

## Ladder (dhalo_ladder)

Eight rppd segments of 269 Ohm (8 um wide, 8.02 um long) carry the ladder current, four times
I_ref from xmo3 (119 uA at tt), so each step is 32.1 mV and the outermost comparator trips at
193 mV differential (FS_q = +-0.225 V). The segments are sized for the current that xmo3 delivers,
2.4 % below its nominal ratio at tt, because it copies xmr at 0.34 V of VDS instead of 0.70 V. A
5.08 kOhm foot puts the centre tap near 1.5 vref. Each tap carries 55 fF of MIM capacitance.

The ladder ran at I_ref / 2 with 2.15 kOhm segments until the trim bench showed every comparator
tripping about 5 % inside its threshold. A comparator far from balance swings its preamplifier
outputs by up to about 0.6 V when the preamplifier reset releases, about 1.45 ns before the
decision, and the gate-drain capacitance of its reference devices puts that charge on two taps.
With six comparators far from balance the charges add along the ladder, in a pattern close to the
ladder's slowest mode, which took about 3 ns to settle at the old resistance. A deck of the bias,
the quantizer and fixed trim codes at tt (outside the repository), with the input set to
comparator 1's threshold as read from the taps, showed t1 - t7 moving by about 12 mV between the
reset and amplification phases, and the threshold at the decision instant 8.4 mV away from the
input. With comparator 1 alone in the same deck the difference was 1.3 mV.

| Ladder current and segment (same deck, tt) | Error at the decision (mV) |
|---|---|
| I_ref / 2, 2.15 kOhm (seven comparators) | 8.4 |
| 2 I_ref, 538 Ohm | 2.4 |
| 4 I_ref, 269 Ohm | 1.2 |
| I_ref / 2, one comparator alone | 1.3 |

The ladder now draws 4 I_ref, 105 uA more, about 0.13 mW at 1.2 V. The wider xmo3 adds 112 um x
2 um of gate on agate, and the start-up settling rose from 1.31 to 1.54 us at tt and from 1.83
to 2.19 us at ss_cold (startup bench, 10e2901 against the CI run of 37bc24a), against 10 us; the
bias loop margin stays above 84 deg. The segments are single 8 um
strips. Eight 1 um strips in parallel (m = 8) gave the same resistance, but with them the
modulator's operating point at ff_cold and +250 mV failed gmin and source stepping, and it
converged with one wide strip. The length is 8.02 um instead of 8.1 um for the width bias of rppd
(269.0 Ohm against 268.9 Ohm for the eight narrow strips, tt).

## Comparator (dhalo_comparator)

The comparator keeps the first cut's ports, its two-pair preamplifier and its trim scheme. One
pair compares inp with refp and the other inn with refn, so both pairs are balanced at the trip
point as they are during trim. The latch is now a double-tail latch, and the SR latch has a driven
pull-up and pull-down on each output. The comparator and the DAC set the loop's pure delay, whose
budget at ss is 0.2 T: about 0.62 ns from the clock edge at 10 mV of overdrive and 0.16 ns of
preamplifier lag.

### Preamplifier

Each pair is 6 um / 0.35 um and carries 2 I_ref from a copy of the comparator reference diode. A
PMOS current source supplies about 55 % of the current of each output, trim units included, so
the 10 kOhm rppd load drops only 0.3 V and the output common mode sits near 0.78 V at 1.08 V.
The load was 15 kOhm (gain 3.6 at ss_cold) until the drawn wiring was estimated (section Wire
loads), and is now sized for the lag behind the drawn cell.

- The first cut had 8 um / 1 um pairs at I_ref with 6 kOhm loads, a gain of 0.92 at tt and 0.24 ns
  of lag. Drain and gate capacitance set the lag, so L is now 0.35 um.
- A sweep of L (0.25 to 0.5 um), pair current, PMOS share and load drop on a reduced deck at
  ss_cold (comparator 7, the clock buffer and one DAC cell into a fixed 0.6 V summing node, outside
  the repository) gave a gain over lag close to 27 per ns at every point. The gain was set near 3.6
  at ss_cold.
- The pairs started at 4.2 um. Twenty offset samples at tt gave an untrimmed sigma of 8.6 mV, so
  they grew to 6 um (2.1 um2), which costs about 14 ps of lag at ss.
- The PMOS loads also carry the trim current. Without it the output common mode fell by about
  30 mV and the latch slowed.
- The drop across the load is I_ref times a ratio of rppd values, so it stays near 0.3 V at every
  corner.

The cal transmission gates are three times the first-cut width, and each reference gate carries
25 fF of MIM capacitance. Behind the first-cut switches the reference gate of comparator 7 sat at
about 0.63 V, where both halves of the gate are nearly off at ss_cold. Kickback moved that node,
and since the signal gates sit behind 50 Ohm, the two pairs saw different kicks and the comparator
tripped away from its preamplifier zero. With the capacitor the kick is common to both pairs.

### Latch and SR latch

The integrating stage of the double-tail latch (input pair 3.5 um / 0.13 um, 10 um NMOS tail,
0.5 um PMOS precharge) discharges fall_p and fall_n while clk is high. A 4 um cross-coupled PMOS
pair lifts the slower node back towards the rail, so its reset device keeps that output low. The
regenerating stage has a PMOS tail on a locally inverted clock, a 4 um PMOS pair, a 1 um NMOS pair
and two 1 um reset devices. Its outputs (set, reset) rest low and rise on a decision.

The decision time at small overdrive is set by the integrating stage. The regenerating stage
starts about 0.4 ns after the clock edge at ss_cold, once the fall nodes have dropped far enough
to release xlr1 and xlr2. If the fall nodes have split by then, the second stage resolves at once
and the delay hardly depends on the overdrive. If they have not, the second stage regenerates
from a small difference and every e-fold of overdrive costs a regeneration time constant. The
fall nodes therefore carry as little capacitance as the layout allows, and the stage is sized
for gain over the fall-node load rather than for the latch's own offset, which the trim removes.

- A StrongARM stacks tail, input, NMOS and PMOS devices between the rails, and at 1.08 V and
  ss_cold its cross-coupled pairs regenerate close to threshold. It gave 116 ps per e-fold of slope
  on the reduced deck.
- The local clock inverter of the PMOS tail is weak, so the regenerating stage starts about 40 ps
  after the integrating stage. Its outputs then rise once the first stage has split, instead of
  rising together and waiting at mid-rail. Starting it later still (a longer inverter NMOS) slows
  the large-overdrive decisions and leaves the 0.3 mV decision where it was.
- The cross-coupled pair on fall_p and fall_n was 2 um. At ff_cold both fall nodes then fell to
  0.3 to 0.4 V within 100 ps of the edge, before the regenerating stage started, so the first
  stage handed on only about 0.1 V and the second stage's own mismatch and the kickback into the
  preamplifier set the decision (section Offset bench). At 4 um the pair regenerates the first
  stage while its tail is still on. Once the fall-node wiring was short, a wider pair added more
  capacitance than gain (6 um was slower than 4 um at ss_cold).
- With the short fall-node wiring of the fourth layout (section Layout), the devices on the
  fall nodes were swept on the extracted netlist at ss_cold, clock to d at 0.3 and 10 mV. Widening the
  input pair from 2.5 to 3.5 um took the spread between the two from 118 to 91 ps, the tail from
  6 to 10 um to 105 ps, the precharge from 1 to 0.5 um and the reset devices from 2 to 1 um to
  110 and 109 ps. Together they give 62 ps. The wider pair adds 5 ps of preamplifier lag at
  ss_cold (0.153 ns against the 0.16 ns row) and each comparator about 25 uW at ss_cold.

Each of d and db has a 4.5 um pull-up PMOS driven by the inverted latch output and a 3 um pull-down
NMOS driven by the latch output, with a weak keeper that holds the state while both latch outputs
rest low. A decision either way passes the same gates in the same order, which is what keeps the
rise-fall difference small. The first cut needed two inverters and a NAND pair with series NMOS
devices there, which alone took 180 to 300 ps at ss_cold.

The preamplifier reset still follows clk through three inverters. At ss_cold it turns on 0.48 ns
after the rising edge, after the integrating stage has split at 1 mV, and off 0.51 ns after the
falling edge.

### Trim

A 4-bit binary trim DAC steers (2c - 15) units between the preamplifier outputs, and a half unit,
on only while cal is low, centres the residual of the search. The trim fingers are 0.6 um wide,
scaled with the pair gm. With the first-cut fingers on the new pairs the LSB was 2.4 mV at tt.

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Trim LSB at the input (mV) | 3.9 | 3.6 | 4.2 | 3.7 |
| Trim range (mV) | +-31.9 | +-30.4 | +-34.6 | +-30.1 |

These come from the reduced deck with codes 0, 7 and 8 side by side, before the tails were widened.

### Delay

The latency bench runs comparator 7 of the quantizer with the seven DAC cells into integrator 1.
It first finds the comparator's trip point from its own decision, by a bisection of ten decisions
over +-32 mV (62.5 uV at the end) in a transient of 40 ps steps with the integrators held, so the
latch offset is included. It then reads the circuit again with the input centred there and steps
it to -1, +1, -1, -10, +10, -10, -43, +43 and -43 mV, each level held from a falling edge so it has
settled half a period before the edge that decides it. The post script fits delay against
ln(overdrive) for each direction. The deck also prints the preamplifier's zero, fitted from its
output 30 ps before each search edge, next to the trip point.

The bench centred its steps on the preamplifier's zero until the latch offset was counted in.
On four mismatch samples at ss_cold (schematic, `signoff sim signoff/dhalo.toml latency --corner
ss_cold --schematic --samples 4`) the trip point and the preamplifier's zero lie 5.4, 2.6, 0.0 and
1.4 mV apart, and every sample gives all six delays. The old deck failed on three of the same four
samples, because a 1 mV step about the preamplifier's zero did not toggle the decision. On the
nominal schematic the two decks agree within 0.3 ps at 10 and 43 mV at tt and ss_cold. The search
costs about half of the run again, 1.57 times the old deck's CPU time on the same netlist.

Delays in ns from the clock edge to 50 % of the DAC current step, from the sign-off run on commit
c616934 (latency and preamp_step benches, schematic; the CI runs of 37bc24a and 8c99880 gave
the same delay_ns, slope_ps, skew_ps and lag_ns):

| Corner | up 1 | up 10 | up 43 | down 1 | down 10 | down 43 | delay_ns | slope_ps | skew_ps | lag_ns | gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.404 | 0.367 | 0.364 | 0.406 | 0.367 | 0.364 | 0.367 | 11.6 | 1.5 | 0.131 | 3.14 |
| ss_cold | 0.667 | 0.583 | 0.578 | 0.659 | 0.582 | 0.577 | 0.583 | 25.0 | 7.8 | 0.152 | 3.62 |
| ss_hot | 0.652 | 0.581 | 0.576 | 0.649 | 0.580 | 0.575 | 0.581 | 21.2 | 3.4 | 0.150 | 2.79 |
| ff_cold | 0.278 | 0.248 | 0.245 | 0.282 | 0.248 | 0.245 | 0.248 | 10.4 | 4.3 | 0.114 | 3.42 |

On the extracted comparator of the fourth layout, from the sign-off in the clean-clone CI run of
commit 5fcae1d (fingers joined as m copies). The lag is the same there and in
`signoff run signoff/comparator.toml` on Magic's netlist with one device a finger:

| Corner | up 1 | up 10 | up 43 | down 1 | down 10 | down 43 | delay_ns | slope_ps | skew_ps | lag_ns | trip point (mV) | preamplifier zero (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.419 | 0.414 | 0.413 | 0.423 | 0.419 | 0.416 | 0.419 | 1.8 | 4.5 | 0.135 | -1.03 | -1.36 |
| ss_cold | 0.667 | 0.661 | 0.661 | 0.675 | 0.668 | 0.667 | 0.668 | 2.3 | 8.2 | 0.153 | -0.59 | -0.53 |
| ss_hot | 0.666 | 0.661 | 0.659 | 0.672 | 0.668 | 0.666 | 0.668 | 1.8 | 7.0 | 0.153 | -0.47 | -0.34 |
| ff_cold | 0.281 | 0.276 | 0.274 | 0.284 | 0.278 | 0.276 | 0.278 | 2.0 | 2.6 | 0.119 | -0.84 | -1.19 |

The delay at 10 mV meets the specification's 1.2 ns at every corner, but misses the loop's 0.62 ns
budget at ss by 48 ps, which signoff/pending lists. The loop keeps its SQNR to a pure delay
of about 0.3 T (1.17 ns), so the miss costs margin that the model must confirm, not the SNDR row.
Slope, skew and lag are met at every corner. Below 1 mV the delay grows by little more: the delay
deck of section Layout puts clock to d at ss_cold at 0.647 ns at 0.3 mV against 0.589 ns at 10 mV.

The third layout (cross-coupled fall-node pair at 4 um, CI run of 48cb9bd) read 0.423 / 0.688 /
0.682 / 0.280 ns at 10 mV, 6.8 / 29.0 / 21.0 / 3.5 ps per e-fold and 3.6 / 5.7 / 5.7 / 2.7 ps of
skew at tt / ss_cold / ss_hot / ff_cold, with 0.783 ns at 1 mV down at ss_cold.

The same bench on the earlier extractions, whose join wrote ng and so dropped most of the gate
fringe of every device with several fingers (section Layout), read low. On the third layout with
the 2 um fall-node pair it gave 0.415 / 0.653 / 0.651 / 0.305 ns at 10 mV, 33.8 / 37.3 / 36.3 /
20.8 ps per e-fold and 10.4 / 6.2 / 12.6 / 19.4 ps of skew at tt / ss_cold / ss_hot / ff_cold (CI
run of 1ff4014). With the m join and that pair, ss_cold read 0.695 ns and 40.8 ps per e-fold,
over the slope row. On the second layout, whose latch was not symmetric, the bench read 32 to 51
ps of skew and up to 44 ps per e-fold of slope (section Layout).

Four mismatch samples at ss_cold on the extracted comparator of the second layout (`--samples 4`)
all gave the six delays, with trip points from -6.1 to -2.0 mV, delays at 10 mV of 0.652 to
0.670 ns and skew of 17 to 68 ps.

The schematic figures below came before the drawn wiring, with the second cut's 2 fF estimates.
The steps are measured from the fourth clock on, after every latch has decided. The operating
point of the latency deck at ff_cold came from ngspice's transient fallback after gmin and source
stepping failed on the circuits of c616934 and 37bc24a, and holding the floating latch tails and
the SR latches, as the modulator bench does, did not help. On 8c99880, whose only change to this
deck is Rz, it converges by dynamic gmin stepping (CI run and a rerun with `signoff sim`), with the
same delays. Nothing was mended, and the deck still finds no operating point at ss_rclow (section
Crossed corners). With the extracted comparator, in the CI runs of 1ff4014 and 48cb9bd, the search
transient at ff_cold again took its operating point from the transient fallback after gmin and
source stepping failed, while the measuring transient after the reset converged by dynamic gmin
stepping. The hold deck at ff_cold also took the transient fallback in the run of 48cb9bd, and
signoff notes both.

Limits: 0.62 ns at ss_cold and ss_hot at 10 mV, 40 ps per e-fold and 30 ps at every corner, and
0.16 ns of lag.

The first cut read 0.92 ns (10 mV after -50 mV) and 0.73 ns (-50 mV after 10 mV) at ss_cold on
the old two-step bench. The latch itself (clock to set) takes about 270 ps at ss_cold on the
reduced deck, and is the next place to look for delay.

### Wire loads

Before the cell was drawn, the schematic carried loads estimated from the planned floorplan
(preamplifier over its tails, the trim array below, the latch and SR latch to one side), with
Metal1 at 35 aF/um2, 40 aF/um of fringe per edge and 29 aF/um beside a parallel wire. amp_p and
amp_n each run about 35 um beside the trim array to ten devices, which gave 4 fF each and 1 fF
between them, against the 2 fF the second cut had carried. The comparator's own clock net had no
estimate at all. Once the cell was drawn the estimates were removed, and every deck now takes the
extracted netlist (section Layout).

Wiring capacitance per node in fF. The extracted figures are each net's total from Magic
(`signoff extract`), coupling to every other net included, on the first, the third (with the 4 um
fall-node pair) and the fourth layout.

| Node | Second cut | Floorplan estimate | First layout | Third layout | Fourth layout |
|---|---|---|---|---|---|
| amp_p | 2 | 4, and 1 to amp_n | 12.3 | 7.6 | 7.3 |
| amp_n | 2 | 4, and 1 to amp_p | 16.6 | 7.4 | 7.2 |
| fall_p | 1 | 1.5, and 0.3 to fall_n | 10.2 | 9.0 | 4.3 |
| fall_n | 1 | 1.5, and 0.3 to fall_p | 12.7 | 9.0 | 4.3 |
| set | 1 | 1.5, and 0.3 to reset | 12.7 | 10.5 | 8.2 |
| reset | 1 | 1.5, and 0.3 to set | 14.8 | 10.2 | 8.3 |
| clk | none | 2.5 | 19.1 | 7.9 | 7.4 |
| clk_b | 1 | 1.5 | 13.8 | 8.0 | 7.1 |
| d | 2 | 2 | 18.6 | 15.9 | 12.4 |
| db | 2 | 2 | 16.3 | 15.4 | 12.3 |
| reset_gate | 1 | 1.5 | | 13.9 | 14.4 |
| latch_tail | 1 | 1 | | 13.1 | 4.5 |
| regen_tail | | | | 7.5 | 6.7 |

With the floorplan estimates the lag rose to 0.180 ns at ss_cold and 0.177 ns at ss_hot, and the
latency at 10 mV to 0.601 ns at ss_cold. The preamplifier load went from 15 to 11 kOhm (PMOS share
60 %) and the clock buffer to 1.5 times its size, which brought the schematic back inside its rows
with its old margins before the layout was started:

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Lag, ns | 0.126 | 0.147 | 0.145 | 0.108 |
| Preamplifier gain | 2.61 | 2.99 | 2.30 | 2.88 |
| Latency at 10 mV, ns | 0.370 | 0.585 | 0.587 | 0.250 |
| Slope, ps | 17.6 | 23.4 | 24.5 | 15.4 |
| Skew, ps | 2.0 | 5.7 | 2.1 | 6.2 |

These are schematic runs with the estimates (`signoff sim` on commit bcd3744, the latency bench of
that commit, which still centred its steps on the preamplifier). The drawn wiring came out well
above the estimates, and the final sizes were set on the extracted netlist (section Layout).

### Supply current

From a deck of the bias, ladder, clock buffer and seven comparators at tt (1.2 V, +20 mV input,
eight clocks, outside the repository), before the tails were widened at the same current:

| Block | First cut (mA) | Second cut (mA) |
|---|---|---|
| Seven comparators | 0.699 | 1.944 |
| Clock buffer | 0.054 | 0.078 |

Each preamplifier takes 156 uA (two pairs at 2 I_ref and the load mirror) and its trim units about
10 uA. The rest, about 110 uA per comparator, goes to the latch, the SR latch and the reset
chain. The cross-coupled PMOS pair of the integrating stage conducts against the input pair while
clk is high.

## Layout (dhalo_comparator)

layout/dhalo_comparator.py draws the comparator with the kit's PCells, one at a time, in eleven
rows of devices (`make layout` writes build/layout/dhalo_comparator.gds). From the bottom:

- three rows of trim units, the 8 um long fingers of xu3 to xu0 interleaved finger by finger
  around the half unit xuh, with a dummy at each end of every row;
- the static PMOS row (cal switches, trim inverters, load mirror diode) and the static NMOS row
  (cal switches, the pair tails xta and xtb, the mirror reference xpr);
- the preamplifier row, flipped so that drains face up, with the load resistors at its ends, the
  steering switches of each output beside them, the PMOS loads and the reset switch in NWell
  islands, and the four pair devices in common centroid with a dummy at each end (xa1 xb2 xb1 xa2
  xa2 xb1 xb2 xa1, one finger each). The two MIM capacitors of the reference gates sit at the same
  height beside the row;
- the integrating stage of the latch in two rows that face each other across one channel: the
  inputs xl1 and xl2 with the tail xlt between them, flipped so that their gates face the
  preamplifier, and the precharge and cross-coupled PMOS row (xlp1 xlc1 xlc2 xlp2);
- the reset devices xlr1 and xlr2 of the regenerating stage, flipped so that their gates face the
  cross pair's;
- the rest of the regenerating stage with the SR latch, the clock inverter and the reset delay
  chain in one NMOS and one PMOS row, both mirrored about the middle.

Every row is centred on its differential core, and the preamplifier row carries a dummy of the
reset switch beside xpn so that it mirrors about the axis. In these rows each gate contact sits on
the finger nearest the axis, so mirrored devices have mirrored gate pins. The differential nets of
the latch (fall_p and fall_n, set and reset, d and db) share one track wherever their pins lie on
opposite sides of the axis, with two empty tracks on either side, and their Metal4 columns are
mirrored. set and reset swap places between channels where they cross.

The channel between the two rows of the integrating stage carries only the latch nodes and the
rails. Each input's drain lies under a drain of the cross pair, so the two drops form one line to
the fall node's track beside the PMOS row. latch_tail runs in Metal3 along the source and drain
pads of the input row and vdd along those of the PMOS row, so their pins need no drop and the
drops of the fall nodes have no other net beside them. fall_p and fall_n cross the PMOS row in
Metal4 to two tracks of the channel above, where they change sides to the gates of the cross pair
and of the reset devices. The precharge clock runs along the PMOS row's gate pins, and a Metal4
column on the axis takes it down to the gate of xlt.

amp_p and amp_n are wired by hand on Metal3 over the preamplifier row and reach the latch inputs
by Metal4 columns across the channel above it. The other nets drop on Metal2 to a Metal3 track in
the channel beside their row and climb Metal4 columns between channels. The source and drain vias
sit on the lower edge of the active, and the nearest track lies 0.5 um beyond it. Every port and
the internal nets that the benches probe (amp_p, amp_n, tail_a, tail_b, gate_p, gate_n, pbias,
unit0 to unit3, unith, latch_tail, regen_tail) are labelled in the top cell. The cell is 9009 um2
(`dhalo_comparator.area_um2` in `signoff run signoff/comparator.toml`) with 500 fF of extracted
wiring, and it passes the kit's KLayout DRC with no error and LVS in signoff.
doc/comparator_layout.png is drawn from the GDS by layout/plot.py (`make layout-plot`).

signoff extracts the cell with Magic, capacitance only. Magic gives every finger its own device,
164 devices against the schematic's 82, so layout/merge_fingers.py joins parallel fingers with the
same nets, width and length into one finger with m copies and the mean junction areas, and
signoff/dhalo.toml names that netlist as the comparator's extraction. signoff matches it against
the schematic before any deck takes it. The unjoined netlist of the first layout failed the
modulator's operating point at tt and +250 mV at every gmin factor, where the joined one converged
at a factor of 2. With the join that writes m, the modulator bench found that operating point at
its first factor (3). signoff/comparator.toml judges DRC, LVS, the extraction and the
preamplifier lag on the comparator alone, and carries the planted layout fault (one finger of xb1
drained into amp_n), which its LVS catches.

The join must not write ng. The kit divides the outer fringe capacitance of sg13_lv_nmos and
sg13_lv_pmos (cfrw) by ng, so a device with ng fingers carries the gate fringe of one finger
only. The first join wrote ng, and its netlist read the preamplifier lag 12 ps low at ss_cold
(0.137 against 0.149 ns) and 10 ps low at tt (0.121 against 0.131 ns). With m the joined netlist
gives Magic's figures within 3 fs. A finger with as=0 (only the shorted dummies) is kept as Magic
wrote it, because the kit then works out all four junction sizes itself.

The pairs and the trim units are drawn as one-finger PCells, so one device a finger is also the
kit's own model of them. The other devices with several fingers are single PCells, for which the
kit intends ng. Joining only those with ng reads the lag 3.2 ps lower at ss_cold (0.146 ns) and
2.8 ps lower at tt (0.129 ns). The decks keep Magic's view of one device a finger everywhere, which
signoff/comparator.toml also judges and which errs on the slow side.

The first layout wired every net through the channels. Its wiring came out at about three times
the floorplan estimate on the fast nets, with amp_n 4 fF heavier than amp_p, and on the extracted
netlist the lag read 0.192 ns and the latency at 10 mV 0.837 ns at ss_cold. The second layout put
the PMOS loads and the latch inputs into the preamplifier row and wired amp_p and amp_n by hand,
which took those two nets to 7.5 and 7.2 fF and the clock net from 19.1 to 7.7 fF. Its latch was
not symmetric (fall_n 1.2 fF heavier than fall_p, reset 1.8 fF heavier than set), and on its
extracted netlist the nominal comparator decided 2.1 mV (tt) to 5.9 mV (ff_cold) away from its
preamplifier's zero, with 32 to 51 ps between the two directions at 1 mV. The third layout, with
the mirrored latch wiring above, brings both pairs within 3 % and the skew at 1 mV to 10 ps at tt
and 19 ps at ff_cold. The preamplifier's zero still sits 1.7 mV off the schematic's at tt, which
is put down to amp_p coupling 0.4 fF more than amp_n to tail_a.

Before the fourth layout was drawn, the third layout's extraction with the wiring of the fall
nodes and latch_tail scaled down set its targets: at most 3.5 fF on each fall node and 6 fF on
latch_tail, which at 30 and 40 % of the drawn wiring took the spread between 0.3 and 10 mV from
176 to 52 ps at ss_cold, with amp_p and amp_n no heavier than before.

The third layout kept xl1 and xl2 in the preamplifier row, far from the axis, with xlt two rows
up, so fall_p and fall_n each carried 9.0 fF of wiring (2.6 fF of it to latch_tail) and latch_tail
13.1 fF. The first stage must split before the regenerating stage starts, about 0.4 ns after the
clock at ss_cold, and with that load it split late at small overdrive. The fourth layout draws the
integrating stage as above. With the third layout's devices it took the fall nodes to 4.5 and
4.4 fF and latch_tail to 3.4 fF. About 2.9 fF of each fall node lies in the devices themselves (the
drain strips of xlc1 and xlp1 beside their vdd strips, the poly of the cross gate over its well,
the gate of xlr1 and the drain of xl1), which no placement removes. The stage was then resized for
that load (section Latch and SR latch), which gives 4.3 fF on each fall node and 4.5 fF on
latch_tail with the wider tail.

Clock to d in ns on the joined extraction, mean of both directions about the comparator's own
trip point, from a delay deck outside the repository (comparator 7 with the clock buffer, 80 fF
for the other clock pins, the DAC cell's driver gates and 8 fF of wire on d and db):

| Corner | Layout | 0.3 mV | 1 mV | 3 mV | 10 mV | 43 mV |
|---|---|---|---|---|---|---|
| ss_cold | third | 0.798 | 0.741 | 0.685 | 0.622 | 0.599 |
| ss_cold | fourth, third layout's devices | 0.698 | 0.648 | 0.604 | 0.581 | 0.578 |
| ss_cold | fourth, resized | 0.647 | 0.606 | 0.589 | 0.585 | 0.584 |
| ss_hot | third | 0.760 | 0.694 | 0.641 | 0.604 | 0.597 |
| ss_hot | fourth, third layout's devices | 0.655 | 0.611 | 0.584 | 0.577 | 0.576 |
| ss_hot | fourth, resized | 0.622 | 0.594 | 0.587 | 0.585 | 0.583 |
| tt | third | 0.427 | 0.397 | 0.377 | 0.369 | 0.368 |
| tt | fourth, resized | 0.381 | 0.367 | 0.364 | 0.363 | 0.361 |
| ff_cold | third | 0.277 | 0.260 | 0.249 | 0.246 | 0.245 |
| ff_cold | fourth, resized | 0.260 | 0.248 | 0.244 | 0.243 | 0.242 |

The step up by 0.3 mV did not decide at ss_hot on the third layout, so that entry is the step down
alone. The spread from 0.3 to 10 mV at ss_cold falls from 176 to 62 ps and at ss_hot from 156 to
37 ps, and the delay at 10 mV is shorter at every corner. The preamplifier lag reads 0.135, 0.153,
0.153 and 0.119 ns at tt, ss_cold, ss_hot and ff_cold (0.131, 0.149, 0.148 and 0.115 ns on the third layout).

## Clock (dhalo_clock)

Two inverters (16/8 um and 64/32 um) buffer the external clock into the seven latch clocks. They
were 8/4 and 32/16 um until the comparator's own clock net got its wiring, first as an estimate
(1.5 times, 14 ps at ss_cold on the latency bench) and then as drawn (twice, about 7 ps more on
the reduced deck of the section Design failures). The bench clock drives about 40 fF through 50 Ohm.

## Quantizer logic (rtl/dhalo_logic.sv)

dhalo_logic holds the trim search (dhalo_trim), the overload detector (dhalo_overload) and the
output encoder (dhalo_encoder) behind one reset synchronizer. hold is the search's hold OR the
overload pulse, and cal stays with the search alone. The pulse can only rise once the search's hold
has fallen, so the OR cannot glitch.

From reset, the logic holds both integrators in reset and moves every comparator's reference
pair to the centre tap (cal). It waits SETTLE_CLOCKS (2560, 10 us at 256 MHz) in that state, so
the bias and the DAC gate filters settle after hold and cal have risen, and then runs the seven
4-bit searches in parallel, one bit every WAIT_CLOCKS + 4 clocks (12), deciding each bit by a
majority of three samples. rst_n may only be
released once the supply is valid.

After done the detector registers two flags, all seven comparators high and all seven low. When
RUN_LENGTH equal extreme codes arrive in a row it pulses hold for exactly 2 clocks, from a single
flop, and the trim is kept. Codes sampled during a pulse are not counted, so a continuous overload
pulses every RUN_LENGTH + 2 clocks, and a code that is not extreme, or the opposite extreme,
restarts the run. RUN_LENGTH is 24. On the model's loop with the coefficient scan's corner
figures, a -1 dBFS tone from 0.25 to 7.5 MHz at three phases gave at most 15 equal extreme codes
in a row (13 to 15 at tt, ss_cold and ss_hot, 12 at ff_cold), in a scan by a short script outside
the repository. tests/test_model_loop.py holds the
detector quiet at -1 dBFS at tt and ss_cold and checks that the RTL carries the same value.

The encoder registers the ones count of d[6:0]. A clean thermometer code gives exactly its count
and a single bubble moves the code by one LSB. The code reads 0 until done, because d carries no
signal while hold is asserted for the search.

The co-simulation wrapper wraps dhalo_logic with SETTLE_CLOCKS = 4 and WAIT_CLOCKS = 2, because
ngspice starts from a settled operating point and the trim current settles within a period, so a
search ends about 30 clocks after reset is released. Its vectors are unchanged (9 in, 31 out) and
the code output is left unconnected, so no deck changed. In the modulator deck hold now also
carries the overload pulse. The offset and trim decks leave hold unconnected, and at tt on samples
1 and 2 both gave the same figures with the library before and after the detector (offset.txt
byte for byte); no hold pulse appeared after done in hand runs of either deck with v(hold) saved.
d_cosim holds every output low until its first event, so the wrapper sends hold and cal inverted
and kit inverters (sg13g2_inv_1) restore them. tests/cases/cosim_overload.sp holds all seven
comparators high and shows the pulse every 26 clocks with the trim kept.

The logic bench (Icarus, self-checking against a model of the search, the detector and the
encoder), the reset test and the OpenROAD flow run on every commit with the product's values.
Mutants run by hand (a 1-clock pulse, mixed extremes counted, an off-by-one run, a detector acting
before done, counting during a pulse, hold without the OR, a priority encoder, a search restarted
by the pulse, the encoder without reset) were all caught by the bench, and three of them stay in
tests/test_logic.py. The planted fault logic_run_not_cleared keeps the run count on a code that is
not extreme.

At 256 MHz the whole logic routes with no violation (`signoff sim signoff/dhalo.toml flow` on
the logic as committed, outside CI), with 0.169 ns of worst slack at the slow corner and 0.115 ns
at the fast one. With RUN_LENGTH at 8 the slack had read 0.31 and 0.13 ns, both hold, with 0.81 ns
of setup slack at the slow corner on the path from d to code.

## Trim bench

The trim bench (benches/trim.sp, post script benches/trim_post.py) holds the real dhalo_quantizer
(ladder, clock buffer and seven comparators), dhalo_bias fed from vref = 0.5 V through 1 kOhm,
and the co-simulated trim_logic with its 28 trim outputs wired straight to the quantizer's trim
pins and its cal output to the quantizer's cal pin. The quantizer input is driven through 50 Ohm
per side around vcmq, and the clock through 50 Ohm with 50 ps edges. It runs under signoff's
mismatch samples, so every comparator has its own offset and the seven searches end on unequal
codes. A trim bus routed to the wrong comparator then leaves large residuals, which no run without
mismatch can show.

The reset is released at the first clock, and the operating point is taken with hold and cal
asserted and every latch resolved. The transient stops when done rises (bounded by 48 clocks),
and a clock later the deck reads the seven codes at the trim pins. Each comparator in turn then
gets five servo decisions about its own ladder threshold (tap K against tap 8 - K, read from the
running transient), at 0, then 8, 4, 2 and 1 mV against each decision, set 0.45 T after an edge
while the preamplifiers are in reset. The post script takes the trip point as the midpoint of the
closest inputs either side, good to 0.5 mV inside +-15 mV. A servo that never crosses reports its
farthest input as a bound of at least 15 mV, so a badly trimmed comparator fails the row instead
of voiding the run.

signoff refuses a row with one sample, so the row quantizer_trim runs samples 1 and 2 at every
corner. A second row, quantizer_trim_tt, holds the same figure at tt alone, and the planted fault
names it, because a fault reruns its row at every corner and sample.

The search runs at signoff's reltol of 1e-4 and the servo at 1e-3. At 1e-3 throughout, the
search ended on other codes for one to six comparators, and worst_mv moved by up to 3 mV
(tt sample 1: 5.49 against 2.49 mV), because a search bit decided near balance follows
sub-millivolt errors. With the search at 1e-4 the split deck matched a run at 1e-4 throughout
on codes and residuals at every corner.

Results of the sign-off run on commit c616934 (`signoff run signoff/dhalo.toml`, ladder at
4 I_ref, schematic). The clean-clone CI runs of commits 37bc24a and 8c99880, with the same circuits and
trim deck, gave the same figures:

| Corner | Sample | Codes 1 to 7 | Residuals 1 to 7 (mV) | worst_mv |
|---|---|---|---|---|
| tt | 1 | 7 5 8 9 8 6 8 | +3.5 -0.5 +2.5 +1.5 -0.5 -1.5 +0.5 | 3.52 |
| tt | 2 | 8 7 8 7 6 7 8 | +2.5 +1.5 +0.5 -0.5 -2.5 +1.5 +0.5 | 2.52 |
| ss_cold | 1 | 7 6 8 9 8 6 8 | +4.5 +3.5 +2.5 +2.5 +0.5 -1.5 +0.5 | 4.51 |
| ss_cold | 2 | 8 7 8 7 7 7 8 | +3.5 +1.5 +2.5 +0.5 +1.5 +1.5 -0.5 | 3.51 |
| ss_hot | 1 | 7 5 8 9 8 6 8 | +3.5 -1.5 +3.5 +2.5 +0.5 -1.5 -0.5 | 3.51 |
| ss_hot | 2 | 8 7 8 7 7 6 8 | +2.5 +1.5 +0.5 -0.5 +1.5 -3.5 +0.5 | 3.50 |
| ff_cold | 1 | 7 5 8 9 8 6 8 | +3.5 +0.5 +1.5 +0.5 -1.5 -0.5 +0.5 | 3.52 |
| ff_cold | 2 | 8 7 8 7 6 7 8 | +2.5 +1.5 +0.5 -1.5 -0.5 +0.5 +1.5 | 2.52 |

The row is met at every corner, at most 4.51 mV (ss_cold sample 1). The codes are those of the
runs on commit 10e2901, because the search runs in cal mode, where every reference gate sits on the
centre tap and no comparator is far from balance. The residuals are now spread about zero. On
commit 10e2901, with the ladder at I_ref / 2, they ran from about +11 mV on comparator 1 to about
-7.5 mV on comparator 7 in proportion to each threshold (11.6 mV at tt, 9.5 at ss_cold, 7.5 at
ss_hot and 12.6 at ff_cold): section Ladder gives the cause and the design failures the attempts.

The planted fault (tests/faults/quantizer_trim_reversed.patch) makes comparator K take trim bus
8 - K. In the same sign-off run the fault check reran quantizer_trim_tt on a patched copy, which
read 15.006 mV (two servos never crossed, so their residual stands as a bound of 15 mV) against
3.52 mV for the clean tree, and the check passed: the row caught the fault.

## Offset bench

Comparator 7 stands alone with the ladder, the clock buffer and the logic slice (trim_logic_slice,
which bridges only d7). The reference current is vref across an rppd R_ref, copied into a
comparator reference diode and the ladder by the bench. The deck has a parameter logic and a
netlist .if on it. With logic = 0 the trim pins carry code 8 and cal low from bench sources
through 50 Ohm, and the untrimmed servo runs from t = 0. The control section then sets logic = 1
with alterparam and reset, which rebuilds the netlist with the logic slice's kit buffers wired
straight to the comparator's trim and cal pins, runs the search from a fresh operating point with
hold and cal asserted, and servoes again a clock after done rises. No behavioural element stands
between the logic and the comparator in either phase. The comparator keeps its mismatch across the
rebuild: the delvto of xa1 read 6.7087e-4 before and after it on tt sample 1, and the same held at
ss_cold sample 3.

Each phase is a bisection of eight decisions, from 0 through steps of 32 mV down to 0.5 mV, so
the trip point is good to 0.25 mV within +-63.5 mV.

Results of the sign-off run on commit c616934, 20 samples at each corner (`signoff run
signoff/dhalo.toml`, schematic; the CI runs of 37bc24a and 8c99880 gave the same worst cases):

| Corner | Untrimmed, worst (mV) | Untrimmed sigma (mV) | Trimmed, worst (mV) | Codes |
|---|---|---|---|---|
| tt | 17.3 | 7.2 | 3.25 | 5 to 11 |
| ss_cold | 17.7 | 7.3 | 3.75 | 5 to 11 |
| ss_hot | 18.8 | 7.7 | 3.25 | 5 to 11 |
| ff_cold | 16.2 | 6.9 | 2.25 | 5 to 11 |

On the extracted comparator (second layout, fingers joined, `signoff sim signoff/dhalo.toml offset
--corner C` on commit 9bc30d8, 20 samples, 28 to 30 CPU seconds a sample):

| Corner | Untrimmed, worst (mV) | Untrimmed sigma (mV) | Trimmed, worst (mV) | Codes |
|---|---|---|---|---|
| tt | 16.2 | 7.1 | 2.75 | 5 to 11 |
| ss_cold | 15.2 | 6.8 | 3.25 | 5 to 10 |
| ss_hot | 16.8 | 7.4 | 3.25 | 4 to 10 |
| ff_cold | 20.3 | 7.0 | 5.25 | 5 to 12 |

On the third layout, in the CI run of commit 1ff4014, the trimmed worst cases are 2.76, 3.24, 3.25
and 10.25 mV, and the untrimmed 22.8, 21.2, 23.7 and 25.3 mV. The 10.25 mV is sample 15 at
ff_cold, whose search ended on code 8 with its untrimmed offset left as it was. The other 19
samples at ff_cold read at most 3.25 mV.

On copies of that sample's deck with the trim code and cal forced, the servo ran alone. Trip point
against threshold, in mV:

| Code | 7 | 8 | 9 | 10 |
|---|---|---|---|---|
| Sample 15, operation | -1.2 | +10.1 | +16.5 | +18.5 |
| Sample 15, cal | +5.5 | -2.5 | +13.5 | +16.5 |
| Sample 1, operation | +4.5 | +8.5 | +13.5 | +17.5 |
| Sample 1, cal | +2.5 | +5.5 | +10.5 | +14.5 |

Sample 1 steps by about one trim step a code in both modes. Sample 15 does not, and code 8 moves
one way in operation and the other in cal. The latch resolved at every edge, and the result did not
change at reltol 1e-4 or with a smaller first servo step. At the trip point the preamplifier
difference at the edge was 0 mV (operation, code 7), +18 mV (operation, code 8), +25 mV (cal,
code 7) and -12.5 mV (cal, code 8), so the latch's own trip moved by some 37 mV at the
preamplifier output between cases. Both fall nodes fell to 0.3 and 0.4 V within 100 ps of the
edge, set and reset both rose to about 0.6 V and split only after 250 ps, and the preamplifier
outputs were kicked by 10 to 25 mV meanwhile. The first stage had handed the second only about
0.1 V, so the second stage's mismatch and the kickback set the decision, and they move with the
preamplifier's common mode and trim currents. With each input applied twice, once after a clock at
+60 mV and once after one at -60 mV, sample 15 decided irregularly from +1 to +10 mV and by the
last decision from +1 to +3 mV. The comparator without mismatch did the same from +1 to +5 mV at
ff_cold, and stepped cleanly at ss_cold. At every latch and preamplifier node the two histories
differed by 1 mV or less at the edge, and only d and db differed, so the memory is taken to come
through the SR latch's load on set and reset (not isolated by a run of its own). The servo and
the search land anywhere in such a band. The preamplifier's output common mode sits 0.3 V below
the rail, which gives the latch inputs about 0.6 V of overdrive at ff_cold, twice that at
ss_cold, and the 2 um pair could lift the slower fall node only to 0.65 V there (1.10 V at 4 um).
The cross-coupled fall-node pair went from 2 to 4 um
(section Latch and SR latch). On the old netlist with only those two devices rescaled, which keeps
the same draw, sample 15 decides monotonically with no memory and reads 1.25 mV after trim (5.25 mV
before). Over 20 samples at ff_cold on the redrawn, extracted comparator (fingers joined as m
copies) the worst trimmed offset is 2.25 mV (`signoff sim` on commit cc10611). In the CI run of
48cb9bd, on the third layout, the worst trimmed offsets over 20 samples were 2.25, 3.75, 3.24 and
2.25 mV at tt, ss_cold, ss_hot and ff_cold, and the worst untrimmed 18.2, 18.8, 20.3 and 16.8 mV.
In the CI run of 5fcae1d, on the fourth layout, they are 3.74, 2.75, 3.25 and 2.25 mV trimmed and
17.2, 16.3, 18.8 and 16.8 mV untrimmed, and the trim residual of the seven comparators is at most
5.51 mV over two samples (tt sample 1).

ngspice draws the mismatch in the order in which the devices appear, and Magic's device order
changes when the cell is redrawn, so sample N of one layout and sample N of the next are different
draws.

The sigma is the standard deviation of the 20 signed untrimmed offsets (divided by 20, not 19). On commit 10e2901, with the ladder at
I_ref / 2, the trimmed worst cases were 3.23, 3.72, 3.22 and 2.26 mV. The offset bench makes its
own ladder current from the bench's R_ref (flad, now 4 I_ref).

The deck runs at the kit's reltol of 1e-4. An earlier cut ran at 1e-3, which halves the run time;
on sample 1 at each corner the two tolerances compared as follows (decks that signoff wrote,
before the comparator tails were widened):

| Corner | Untrimmed 1e-3 / 1e-4 (mV) | Trimmed 1e-3 / 1e-4 (mV) | Code 1e-3 / 1e-4 | CPU 1e-3 / 1e-4 (s) |
|---|---|---|---|---|
| tt | 1.745 / 2.245 | 1.741 / 0.437 | 8 / 7 | 24 / 36 to 48 |
| ss_cold | 2.748 / 2.748 | 0.316 / 0.316 | 7 / 7 | 24 / 38 to 48 |
| ss_hot | 1.244 / 1.740 | 0.290 / 1.736 | 7 / 8 | 22 / 38 to 41 |
| ff_cold | 2.245 / 1.746 | -1.752 / 1.742 | 7 / 8 | 22 / 42 to 45 |

At tt, ss_hot and ff_cold one untrimmed decision flipped, which moves the figure by a whole servo
step (0.5 mV), and the search ended on the next code, which moved the trimmed figure by up to
3.5 mV. A twelve-decision servo at tt put the move of the untrimmed trip point itself at 0.19 mV.
The figures therefore move with the tolerance by one servo step and by one trim code, and every
trimmed figure stays under 4.3 mV either way. On the fourth layout the solver stalled at 1e-3 in
a regenerating decision on one sample of 20 (section Design failures), so the deck keeps 1e-4:
22 to 31 CPU seconds a sample (`signoff sim` of 20 samples per corner on eight cores, 436 to
622 s of CPU a corner), past the 30 s budget at ff_cold.

## Whole modulator

The modulator bench (benches/modulator.sp through benches/modulator.py) runs every block at
transistor level with the trim logic co-simulated. It releases rst_n after two clocks, trims
(about 32 clocks), lets 16 codes settle and averages the last 128, in 184 clocks. It prints the
gmin factor and the solver that its operating-point probe chose (section Defined start), the seven
trim codes, the mean number of ones, the DC error, the peak differential quantizer input over the
measured codes in units of FS_q (0.225 V) and the supply power over the measured codes. Results of
the clean-clone CI run of commit 5fcae1d (`.ci/run`, which runs `signoff run signoff/dhalo.toml`),
extracted comparator (fourth layout), k2 = 1.4:

| Corner | Mean ones at -250 / 0 / +250 mV | DC error (% of FS) | Peak (FS_q) | Power at 0 mV (mW) | Trim codes | gmin factor | Wall time (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.742 / 3.508 / 5.250 | 0.22 / 0.22 / 0.00 | 0.88 / 0.32 / 0.76 | 7.98 | 7 on all seven | 3 / 3 / 3 | 550 / 525 / 512 |
| ss_cold | 1.719 / 3.500 / 5.281 | 0.89 / 0.00 / 0.89 | 0.78 / 0.20 / 0.86 | 5.18 | 7 on all seven | 3 / 2 / 3 | 511 / 576 / 548 |
| ss_hot | 1.758 / 3.508 / 5.250 | 0.22 / 0.22 / 0.00 | 0.86 / 0.28 / 0.81 | 5.68 | 7 on all seven | 3 / 3 / 3 | 502 / 501 / 432 |
| ff_cold | 1.750 / 3.500 / 5.258 | 0.00 / 0.00 / 0.22 | 1.07 / 0.35 / 1.10 | 11.79 | 7 on all seven | 3 / 3 / 3 | 494 / 503 / 508 |

Every run found its operating point on KLU, at the first gmin factor except ss_cold at zero input,
which took the second. The wall times are from the run folders (first to last file written),
probe included, with up to eight single-threaded runs sharing the eight cores. The third layout
(CI run of 48cb9bd) gave means within two codes of these, peaks of 0.71 to 1.17 FS_q, 7.63 mW at
tt and 10.76 mW at ff_cold. The rise with the fourth layout, 0.35 mW at tt and 1.03 mW at ff_cold,
was not split among the blocks.
The schematic figures of the clean-clone CI run of 8c99880 (200 clocks, 32 settling codes) were
within two codes of these means, with peaks of 0.70 to 1.09 FS_q and 7.21 mW at tt. With k2 = 1.8
(CI run of 37bc24a) the peaks were 0.73 to 1.25 FS_q, the largest at ff_cold.

The ideal means are 1.75, 3.5 and 5.25 ones. The mean of 128 codes moves in steps of one code in
128, 0.22 % of FS. The DC error at ss_cold includes the DAC full scale there, 1.8 % low
(dac_gain), which accounts for about 0.9 % at +-250 mV.

### Defined start

The first cut read 5.58 % of FS at ss_cold at -250 and +250 mV. The committed deck of
that cut (2e0d8ee), rerun at ss_cold and +250 mV with the analog state saved, read 5.5804 % again.
Its log shows dynamic and true gmin stepping failing and source stepping completing. The
operating point came out with hold and cal low, because the co-simulated logic drives its outputs
only after its first event, so both integrators sat railed (v1p 1.06 V, v1n 0, v2p 1.06 V, v2n 0)
and every SR latch metastable.

The state that carried the error was the charge on the filtered DAC gate lines. The PMOS gate line
vbp stood at 0.465 V at that operating point, fell to 0.406 V by 78 ns while hold pulled the
railed integrators back through their reset switches, and was still recovering over the 128
measured codes (0.432 to 0.447 V), because the gate filters (10 kOhm on about 50 pF of unit gates)
settle with about 0.5 us and the run lasts 1 us. The PMOS units ran strong throughout, and the
loop balanced the input with too few ones. The codes were the same under every integration method
and tolerance because the error was a real transient of the circuit, started from a state that
the chip never passes through, since the real logic holds hold from reset and waits 10 us before
it trims. The OTA bias nodes, the common modes and the trim codes (8 on the comparators checked)
were normal. The coupling path from the summing nodes to vbp was not traced further.

Every modulator run now starts from a defined state:

- The co-simulation wrapper sends hold and cal inverted and kit inverters restore them, so the
  operating point is solved with both asserted, as the logic drives them in reset, and both
  integrators are in reset at the operating point.
- The seven SR latches start from .ic values, every latch low by default. The parameter
  start_ones sets how many start high, for comparison runs.
- benches/modulator.py refuses a run whose log shows source stepping, whose latches start with d
  and db less than 0.8 vdd apart, or whose hold or cal start low. Gmin stepping is allowed,
  because it ends on the true solution, which the start check then confirms.
- The tails of both latch stages of every comparator float on subthreshold currents while clk is
  low. The operating point holds them by .ic (regenerating tail 0.2 V, integrating tail vdd - 0.4 V,
  near the balance that converged solutions gave), and gmin falls by a factor of 3 a step. Both are
  released when the transient starts, and the first rising clock edge drives both tails. Without
  them gmin stepping failed on some corner and input cases once the ladder changed (design
  failures).
- Even so, gmin stepping by a factor of 3 failed on four of 25 corner and input cases after Rz
  changed, and every other factor or option tried failed on a different few (design failures).
  benches/modulator.py therefore first runs the same deck for 0.5 ns with gmin falling by 3, then
  2, then 1.5 at each step, takes the first factor whose operating point came from Newton or gmin
  stepping alone, and prints it as gmin_factor. On the four cases that failed at 3, factors 2 and
  1.5 both converged.

The first-cut blocks from this start, before the loop and comparator changed, read 1.12 % and
0.89 % at ss_cold at +250 and -250 mV (reltol 1e-3), and 0.89 % at +250 mV with reltol 3e-4.

The circuits of 8c99880 (k2 = 1.4) at reltol 3e-4 (`signoff sim signoff/dhalo.toml modulator
--corner C --at vin=V --at reltol=3e-4`, schematic, outside CI), against the CI run of 8c99880
at 1e-3:

| Corner, input | Mean ones 1e-3 / 3e-4 | Peak (FS_q) 1e-3 / 3e-4 | Trim codes |
|---|---|---|---|
| tt, +250 mV | 5.2422 / 5.2422 | 0.78 / 0.78 | 7 on all seven, both |
| ss_cold, +250 mV | 5.2812 / 5.2812 | 0.77 / 0.78 | 7 on all seven, both |
| ss_hot, +250 mV | 5.2500 / 5.2500 | 0.80 / 0.80 | 7 on all seven, both |
| ff_cold, +250 mV | 5.2500 / 5.2500 | 1.09 / 0.92 | 7 on all seven, both |
| ff_cold, -250 mV | 1.7344 / 1.7344 | 1.04 / 0.99 | 7 on all seven, both |

The means are the same at both tolerances, and every peak stays under 1.1 FS_q. The four +250 mV
runs at 3e-4 were made before the bench probed the gmin factor, and each converged at 3, the
factor the probe tries first. At ff_cold and -250 mV, gmin stepping by 3 failed at 3e-4, so that
run was made from a copy of the deck with gmin falling by 2, the factor that the probe finds there.
With k2 = 1.8 (deck of 37bc24a) the ff_cold run at +250 mV and 3e-4 had settled into the four-code
cycle of section Proportional gain (1.57 FS_q against 1.22 at 1e-3), while the means moved by at
most one code in 128.

The second-cut deck of commit 10e2901 at +250 mV with a tighter tolerance (reltol 3e-4) and every latch
starting high (start_ones = 7):

Mean ones over the 128 codes:

| Corner | reltol 1e-3, all latches low | reltol 3e-4 | all latches high | CPU at 1e-3 / 3e-4 / high (s) |
|---|---|---|---|---|
| tt | 5.2578 (0.22 %) | 5.2578 | 5.2578 | 842 / 1300 / 889 |
| ss_cold | 5.2812 (0.89 %) | 5.2812 | 5.2812 | 852 / 1317 / 876 |
| ss_hot | 5.2578 (0.22 %) | 5.2578 | 5.2578 | 785 / 1245 / 825 |
| ff_cold | 5.2578 (0.22 %) | 5.2578 | 5.2578 | 974 / 1387 / 936 |

The mean number of ones is the same in every case at every corner, and so are the trim codes (7 on
all seven comparators). The peak quantizer input moved by at most 0.14 FS_q (ff_cold, 1.22 against
1.36 FS_q at 3e-4). The result therefore no longer depends on the operating-point path or on the
tolerance, and the deck keeps reltol 1e-3.

### Tone on transistors

`make tone` runs the modulator deck with a -3 dBFS sine (354 mV peak differential) in place of the
DC input, through tone/dhalo_tone.toml and benches/tone.py, at ss_cold and ss_hot for 2.5, 3.5 and
4.5 MHz, at reltol 3e-4 (the modulator bench's 1e-3 settles its DC means but not a tone's
spectrum, below). Each run starts in hold with cal high from the operating point, trims, lets 16 codes
settle and keeps 512 codes (568 clocks), so the tones make exactly 5, 7 and 9 periods. SNDR is
taken over bins 2 to 16 (8 MHz) with a periodic Hann window, the tone in its three bins. A record
of 512 codes leaves 12 noise bins, so one record scatters by about 2 dB. On the model's loop at
ss_cold, 24 phases of each tone over 512 codes gave 58.4, 59.2 and 58.7 dB with a standard
deviation of 2.0 to 2.9 dB per tone and 1.2 dB for the mean of the three.

SNDR in dB, extracted comparator, the other blocks schematic, no device noise, no mismatch (runs
of `make tone` outside CI, one single-threaded run a core: about 25 minutes each at 1e-3 and 37
minutes at 3e-4, eight runs at a time on eight cores):

| Comparator | reltol | Corner | 2.5 MHz | 3.5 MHz | 4.5 MHz | Mean |
|---|---|---|---|---|---|---|
| third layout | 1e-3 | ss_cold | 53.40 | 57.16 | 60.72 | 57.09 |
| third layout | 1e-3 | ss_hot | 56.56 | 56.22 | 54.16 | 55.65 |
| fourth layout, resized | 1e-3 | ss_cold | 52.45 | 57.03 | 57.33 | 55.60 |
| fourth layout, resized | 1e-3 | ss_hot | 60.64 | 59.62 | 60.44 | 60.23 |
| fourth layout, resized | 3e-4 | ss_cold | 59.46 | 53.46 | 59.15 | 57.36 |
| fourth layout, resized | 3e-4 | ss_hot | 62.93 | 58.95 | 59.79 | 60.56 |

The runs at 1e-3 are on 9b22632; the runs at 3e-4 on the circuits of 5fcae1d, with the tolerance
given as `--at reltol=3e-4`, which the bench now takes by default. Every run trimmed all seven
comparators to code 7. At the bench's 3e-4 both slow corners meet 56 dB on the mean of three
tones, ss_cold with one record (3.5 MHz) at 53.46 dB. The records at 1e-3 below, which showed the
largest error in the 7.5 MHz bins, came first; copies of the bench outside the repository gave
more records of the 2.5 MHz tone on the resized comparator, at 1e-3:

| Run | SNDR (dB) | Bin of 7.5 MHz (dBc) |
|---|---|---|
| ss_cold, -9 dBFS | 51.96 | -58.8 (-64.8 against -3 dBFS) |
| ss_cold, input resistors ideal at the rppd's 8744 Ohm | 56.39 | -61.6 |
| tt | 61.54 | -67.8 |
| ff_cold | 65.81 | -71.8 |
| ss_hot | 60.64 | -65.4 |

With the summing nodes and both integrator outputs written out, the summing nodes at ss_cold carry
37 uV at 7.5 MHz against 130 uV at the tone, about -80 dB of the input, too little for OTA1's
input error to be the source. The rppd model is linear over +-0.3 V at ss_cold in a DC sweep; the
one record with ideal input resistors is a single phase, which the next table shows is not enough
to tell them apart.

The tone's phase then separates a third harmonic of the circuit from the pattern of the
quantization error. A memoryless distortion keeps the level of its harmonic whatever the phase of a
coherent tone; a noiseless modulator's quantization error is a fixed function of the input, and
over a short record it can gather at the harmonics by an amount that changes with the phase. More
runs at ss_cold and 2.5 MHz (`signoff sim tone/dhalo_tone.toml tone --corner ss_cold --at
tone_mhz=2.5 --at phase_deg=P`, circuits of 5fcae1d, eight single-threaded runs on eight cores;
made with a copy of benches/tone.py that set the phase and tolerance as the bench now does through
phase_deg and reltol), first at 1e-3 and then at 3e-4, against the model's loop with the block
figures of the CI run of 5fcae1d at ss_cold, noise off, at the same phase of the measured record
(mean of samples 1 to 4; a script outside the repository that calls model/loop.py on each run's
figures.json):

| Phase (deg) | 0 | 22.5 | 45 | 67.5 | 90 | 135 | 180 | 225 | 270 | 315 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors at 1e-3, SNDR (dB) | 52.45 | 59.13 | 57.34 | 62.37 | 52.97 | 52.93 | 56.26 | 58.08 | 51.90 | 57.00 |
| Transistors at 1e-3, 7.5 MHz bin (dBc) | -55.1 | -60.6 | -58.7 | -69.4 | -56.6 | -53.1 | -58.0 | -63.7 | -52.4 | -57.6 |
| Transistors at 3e-4, SNDR (dB) | 59.46 | 57.25 | 54.29 | 61.27 | | 60.75 | 61.37 | 56.93 | 53.79 | |
| Transistors at 3e-4, 7.5 MHz bin (dBc) | -61.0 | -58.4 | -54.9 | -64.9 | | -73.1 | -67.2 | -57.2 | -54.0 | |
| Model, SNDR (dB) | 59.38 | 59.78 | 59.56 | 60.80 | 58.60 | 59.89 | 56.96 | 59.92 | 59.94 | 60.46 |

On the transistors the 7.5 MHz bin moves over 17 to 19 dB with the phase, and in the model's
noiseless loop over 18 dB (-54.7 to -73.0 dBc over the 40 records), so the bin holds no fixed
harmonic at -55 dBc: it is mostly the pattern of the quantization error. Over the eight phases run
at both tolerances the transistors read a mean of 56.3 dB at 1e-3 and 58.1 dB at 3e-4 (standard
deviation 2.8 dB), against 59.5 dB in the model. At 1e-3 single records moved by up to 7 dB, so
most of an apparent 3.5 dB gap to the model at ss_cold was the simulator's tolerance, and the bench
now runs at 3e-4. Two of the phases at the kit's 1e-4 read 58.35 dB at 0 deg and 53.74 dB at
270 deg, against 59.46 and 53.79 dB at 3e-4 and 52.45 and 51.90 dB at 1e-3 (about 44 minutes a
run, beside the runs of `make tone`). Averaged in power the 7.5 MHz bin reads -58.3 dBc at 3e-4 against -60.7 dBc in
the model; the 1.4 dB left between the means is within what eight records of this spread resolve.

Four more phases of the same tone at tt and at ss_hot, at 1e-3 (the same runs of eight at a
time), against the model's noiseless loop at the same phases (samples 1 to 4, and the nominal
sample at tt):

| Phase (deg) | 45 | 135 | 225 | 315 | Mean |
|---|---|---|---|---|---|
| tt, transistors (dB) | 60.89 | 64.99 | 63.24 | 63.92 | 63.26 |
| tt, 7.5 MHz bin (dBc) | -63.0 | -66.4 | -64.7 | -65.6 | |
| tt, model (dB) | 62.40 | 61.23 | 60.93 | 62.56 | 61.78 |
| ss_hot, transistors (dB) | 55.44 | 60.48 | 52.99 | 53.20 | 55.53 |
| ss_hot, 7.5 MHz bin (dBc) | -56.8 | -62.4 | -55.2 | -53.9 | |
| ss_hot, model (dB) | 56.86 | 58.09 | 57.34 | 59.69 | 58.00 |

At 1e-3 the transistors read 1.5 dB over the model at tt and 2.5 dB under it at ss_hot; these
phases were not rerun at 3e-4. The same copy of the bench at ss_cold with the supply at 1.2 V
(`--at vdd=1.2`, ss devices, -20 C, passives wcs, 1e-3) read 55.38, 59.42, 65.42, 58.48, 59.30,
59.02 and 52.35 dB at 22.5, 45, 67.5, 135, 180, 225 and 270 deg, a mean of 58.5 dB against 56.9 dB
for the same phases at 1.08 V; the run at 315 deg stopped at 565 ns with a time step too small.
Those figures carry the same tolerance spread. The model takes its decision delay from its own
quantizer deck on the extracted comparator (at ss_cold 0.68 to 0.70 ns from 43 down to 0.3 mV on
sample 1, and up to 0.74 ns at 0.3 mV on sample 2).

## Crossed corners

The locked corners move process, supply, temperature and passives together. `make crossed` runs
each block's shortest bench and the modulator at -250 and +250 mV through crossed/dhalo_crossed.toml,
which adds four corners to signoff/dhalo.toml and stays outside CI: ss_rclow (ss, 1.08 V, -20 C,
rppd and MIM at bcs, RC 0.81), ff_rchigh (ff, 1.32 V, -20 C, wcs, RC 1.21), ss_highv_hot (ss,
1.32 V, 85 C, typical passives) and ff_lowv_hot (ff, 1.08 V, 85 C, typical passives). The runs below
are from the schematic, made by the same `signoff sim` calls that the target makes, on the
circuits of commit 8c99880 (k2 = 1.4). `make crossed` ran before the bench probed the gmin factor,
and two of its modulator runs (ff_lowv_hot at -250 mV and ss_highv_hot at +250 mV) then failed
gmin stepping and were refused. Both were rerun with the bench of 8c99880, which took a factor of 2
for each.

| Figure | ss_rclow | ff_rchigh | ss_highv_hot | ff_lowv_hot | Limit at the locked corners |
|---|---|---|---|---|---|
| DC error at -250 / +250 mV (% of FS) | 0.67 / 1.12 | 0.22 / 0.45 | 0.22 / 0.00 | 0.22 / 0.45 | 2 max |
| Peak quantizer input at -250 / +250 mV (FS_q) | 1.17 / 1.17 | 0.77 / 0.69 | 0.95 / 1.05 | 0.72 / 0.89 | 1.5 max; 3.5 here |
| Power at -250 mV (mW) | 5.92 | 8.57 | 8.24 | 6.65 | 10 max at tt |
| Trim codes at -250 / +250 mV | 7 / 8 | 7 / 7 | 7 / 8 | 7 / 7 |  |
| Latency at 10 mV (ns) | no operating point | 0.253 | 0.387 | 0.368 | 1.2 max, 0.62 at ss |
| Delay slope (ps) | - | 10.4 | 18.6 | 11.4 | 40 max |
| Rise-fall difference (ps) | - | 4.0 | 6.7 | 4.2 | 30 max |
| Preamplifier lag (ns) | 0.128 | 0.135 | 0.134 | 0.128 | 0.16 max |
| OTA1 gain (dB) | 55.3 | 61.8 | 58.0 | 52.1 | 50 min |
| OTA1 loop UGF (MHz) | 938 | 1272 | 693 | 742 | 350 min |
| OTA1 PM (deg) | 72.4 | 51.1 | 81.7 | 78.9 | 55 min |
| OTA1 CM PM (deg) | 58.1 | 66.2 | 58.1 | 61.5 | 45 min |
| OTA2 PM (deg) | 57.4 | 58.5 | 66.3 | 63.0 | 45 min |
| OTA2 CM PM (deg) | 62.1 | 73.0 | 64.5 | 68.0 | 45 min |
| Bias loop PM (deg) | 86.0 | 85.2 | 86.4 | 87.0 | 45 min |
| Held quantizer input (mV) | 1.36 | 0.09 | 1.21 | 0.05 | 1 max (hold bench target) |
| Full scale through 50 Ohm (mV) | 492.8 | 497.1 | 501.4 | 503.7 | |

With k2 at 1.8 the peak had reached 1.71 and 1.43 FS_q at ss_rclow. The lower Rz cost OTA2 1 to
4 deg of phase margin here. The ss_rclow DC error at +250 mV rose from 0.45 to 1.12 % of FS (5.2891 ones
against the ideal 5.25), within the 2 % of the locked corners.

What failed there:

- The latency deck at ss_rclow found no operating point ("Transient op failed, timestep too
  small"), so it gave no figures there. On commit 10e2901, with the ladder at I_ref / 2, it read
  0.569 ns, 23.7 ps per e-fold and 3.8 ps there. The preamplifier lag there is 0.128 ns. Listed as
  crossed_latency_operating_point.
- OTA1's phase margin is 51.1 deg at ff_rchigh against the 55 deg of the locked row (61.6 deg at
  ff_cold, where the passives are fast too). Its loop crosses at 1272 MHz there. It has not been traced
  further. Listed as crossed_ota1_margin.
- The held quantizer input reaches 1.36 mV at ss_rclow and 1.21 mV at ss_highv_hot, against the
  1 mV the hold bench aims for. The PMOS reset switches have the least overdrive there. Listed as
  crossed_hold.
- Two modulator runs needed the gmin probe (above). No crossed corner overloads the loop, every
  peak is within the 1.5 FS_q of the locked corners, and every DC error is within 1.12 % of FS.
  SNDR at the crossed corners needs the model and, below 56 dB, RC tuning.

The trim and offset benches were not run at the crossed corners.

## Model (model/)

The model is the loop's state equations in SI units (model/loop.py) with five states: integrator
1, integrator 1 through its closed-loop lag, the integral part of integrator 2, the quantizer input
v2 through integrator 2's lag, and v2 through the preamplifier pole. The one input is the
half-differential current into integrator 1's summing nodes, from the input through R_in and the
50 Ohm source, from the seven DAC cells and from R_g. Each integrator leaks through its OTA's
finite gain. The update over each of 32 steps a clock is exact for a held current (matrix
exponential). At each edge every comparator decides on the preamplifier's output against its
ladder threshold plus its residual offset. A cell whose comparator toggles switches after the
delay of that direction (decision rising or falling) at that overdrive, part way through a step
where it falls. The delay is linear in ln(overdrive) between the measured overdrives, keeps the
slope of the lowest segment below the smallest (regeneration sets it) down to 1 uV, and holds the
last value above the largest. Input-referred noise at the .noise density is a
seeded white sequence, held over each step. Integrator outputs clip at vdd - 0.3 V differential,
an estimate from the OTA output stages that only matters in overload. The coefficient scan
(sizing/loop.py) builds its corners on the same equations, so the project holds one loop
simulation.

Each run takes its figures from short decks of its own at the run's corner and sample
(model/blocks.py, model/ota.py):

| Deck | Figures |
|---|---|
| passives | R_in, C1, R_g, R2, C2, Rz, each the kit device at its circuit-file size |
| dac | the seven unit steps with the real bias, summing nodes held at vcm; I_ref and vref / R_ref |
| quantizer | ladder thresholds, and each comparator's trip point at codes 0, 7, 8, 15 with cal low and 7, 8 with cal high (preamplifier balance, clock low, one nested DC sweep); then comparator 7 into one DAC cell, its trip point found from its own decision, stepped about it by 0.3, 1, 10 and 43 mV both ways |
| preamp | the preamplifier pole, lag to half / ln 2 |
| noise | input-referred density at 1 MHz, .noise of integrator 1 |
| ota1 | OTA1's gain, loop UGF and phase margin, the ota1 bench's netlist at 20 points a decade |
| int2 | integrator 2 with its loads and bias against (Rz + 1/(s C2)) / R2, with copies of those elements in the same run; OTA2's gain |

- The residual offset of each comparator is the trip point nearest zero over the 16 trim codes,
  which is where the search leaves it once cal falls and the half-LSB unit is on. The preamplifier
  balance leaves out the latch offset, which the search removes with the rest.
- Integrator 2's response against its ideal peaks before it rolls off, so its -3 dB point (1288,
  1179, 961 and 1619 MHz at tt, ss_cold, ss_hot and ff_cold) overstates how fast it follows. The
  loop sees it as a delay, so the model takes the frequency where it lags its ideal by 45 deg
  (457, 417, 348 and 585 MHz), the pole of a single lag with that phase.
- The latency deck carries the modulator's 8 fF d and db wire loads, which the latency bench
  leaves out, and reads 10 to 20 ps later than the bench. The quantizer input sits within a few mV
  of a threshold on many decisions, so the deck steps down to 0.3 mV. The latch offset puts the
  trip point a few mV from the preamplifier's balance, so the deck first finds the trip point of
  comparator 7 by a bisection on its decision (12 decisions over +-32 mV about the balance, 16 uV
  at the end, the first edge after the operating point skipped, each level set while the
  preamplifier is in reset) and steps about that point in the same transient. Steps of up to
  100 ps moved no delay by more than 0.6 ps at 1 to 43 mV and 1.5 ps at 0.3 mV against 40 ps.
- A first latency transient at ss_cold read 0.622 ns up and 0.680 ns down, with a negative slope,
  because the operating point left every SR latch metastable with both DAC switches half on. An
  .ic now puts every latch in the state its first edge gives.
- The OTA1 deck is the ota1 bench's netlist, so each sample draws the same mismatch as the bench
  (gain and UGF within 0.2 % of the bench at ff_cold on samples 1 and 2). The integrator 2 deck is
  built from the cells, so OTA2 draws differently from the ota2 bench (60.67 against 59.76 dB at
  ff_cold sample 1).

The latency transient starts with every SR latch set by .ic and the summing nodes held. At tt on
the nominal sample (the quantizer deck of a `signoff sim signoff/dhalo.toml model --corner tt`
run on 77b0ad0, rerun by hand with reltol 1e-5 against the header's 1e-4) the delay at 10 mV moved
from 0.4311 to 0.4305 ns, and the raw offsets and trim step by under 0.01 %.

With the trip-point search and the 0.3 and 1 mV steps the quantizer deck runs about 25 clock
periods against 6.5 before, and takes 84 to 111 CPU seconds alone on a core (ss_cold to tt, nominal
sample). A whole model run, with the OTA decks and 2^16 clocks of the loop, took 98 to 128 CPU
seconds, against 39 to 58 s for the deck of 10 and 43 mV on the same machine.

The model bench prints sndr_db for a coherent -3 dBFS tone near 2 MHz (513 cycles in 2^16 clocks)
over 8 MHz with a Hann window. The agreement run inside the modulator bench takes the passives,
the DAC, the quantizer's DC sweep and the OTA decks at the modulator's corner, and the delay, the
preamplifier pole and no noise at typical values. The transistors' transient has no device noise,
and over the delay and pole spread of the corners the 2^14-code mean moves by less than 0.0035
ones, 0.1 % of FS (tests/test_model_loop.py). It took 31 CPU seconds per input at tt and ss_cold.

### Model results

The clean-clone CI run of 5fcae1d ran the model at every corner on four mismatch samples, and at
the typical corner on the nominal sample, with the delay table of the fourth comparator layout.
SNDR for -3 dBFS at 2 MHz over 8 MHz:

| Corner | Samples 1 to 4 (dB) | DAC full scale, samples 1 to 4 (mV) |
|---|---|---|
| tt | 61.26, 61.00, 61.28, 61.09 (nominal 61.79) | 487.5, 490.5, 488.7, 488.9 (nominal 488.5) |
| ss_cold | 58.40, 57.52, 58.34, 58.17 | 480.1, 483.1, 481.5, 481.3 |
| ss_hot | 58.37, 58.31, 58.05, 58.25 | 487.9, 491.1, 489.2, 489.6 |
| ff_cold | 63.01, 62.51, 62.73, 62.65 | 487.1, 490.0, 488.3, 488.2 |

The worst is 57.52 dB at ss_cold sample 2, 1.5 dB over the 56 dB row. On the loop of the
coefficient scan (quantization and ideal RC, delay and bandwidths from the corner table) the same
tone read 58.7 dB at ss_cold, so the measured offsets, DAC steps, gains, integrator 2's phase lag,
the delay table and the noise take about 1.2 dB there. The typical corner meets the 60 dB stretch
row on every sample.

The DAC full scale above is (R_in + 50 Ohm) times the sum of the seven unit steps. The modulator's
full scale through the resonator is higher by R_in / R_g times the quantizer's mean input, about
10 mV (498.8 mV at tt and 491.2 mV at ss_cold in the dac_gain bench).

Mean number of ones over the same runs, transistors over 128 codes and the model over 2^14:

| Corner | -250 mV | 0 | +250 mV | Worst agreement (% of FS) |
|---|---|---|---|---|
| tt | 1.7422 / 1.7457 | 3.5078 / 3.5 | 5.2500 / 5.2554 | 0.22 |
| ss_cold | 1.7188 / 1.7200 | 3.5 / 3.5 | 5.2812 / 5.2812 | 0.04 |
| ss_hot | 1.7578 / 1.7500 | 3.5078 / 3.5 | 5.2500 / 5.2548 | 0.22 |
| ff_cold | 1.7500 / 1.7438 | 3.5 / 3.5 | 5.2578 / 5.2558 | 0.18 |

At ss_cold, where the transistors' full scale is 491.2 mV, the model reads 5.2812 ones at +250 mV
against the transistors' 5.2812. A model with relative DAC weights would have read about 5.25
there. The transistors' mean moves in steps of one code in 128 (0.22 % of FS), the size of every
0.22 % difference in the table.

### Model tests

tests/test_model_loop.py holds the equations to known answers:

- An ideal loop (k1 = 1, k2 = 1.5, no delay, no resonator) gives the textbook SQNR of a
  second-order loop with 8 levels at OSR 16, 63.0 dB at -3 dBFS, within 1 dB.
- The coefficients from before the OTA lags were in the search (k1 = 0.95, k2 = 1.7), at RC 0.81,
  lose more than 5 dB when OTA1 falls from 1 GHz to 350 MHz. The present coefficients lose less
  than 1 dB there and more than 10 dB at 100 MHz.
- A DAC 2 % low moves the mean code at 250 mV by 2 %, and the full scale with it.
- 2 uV per root Hz of input noise gives 32.9 dB, the tone against the noise's in-band power.
- A 1.2 FS burst for 300 clocks followed by -6 dBFS is below 1.5 FS_q within 20 clocks and holds
  no pulse after that, at tt and ss_cold, once the detector has pulsed during the burst.
- A reversed DAC runs away, and a missing, non-finite or wrong-length figure fails.

In this model the loop also leaves a 300-clock burst of a 4 MHz tone at 1.1 to 1.3 FS within
9 clocks without the detector (18 bursts per corner, tt to ff_cold, in a short script outside the
repository on the loop of the coefficient scan), so the long clipped limit
cycle that the plan's behavioural model showed after overload does not appear with the clipping
estimate used here. The detector stays, because the clipping of the real OTAs is not simulated at
transistor level in overload.

## Run time

CPU seconds of each run on commit 10e2901, single-threaded ngspice with eight runs sharing eight
cores (`/usr/bin/time` around `signoff sim`):

| Bench | Runs | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| modulator | one input | 842 to 904 | 823 to 852 | 762 to 785 | 958 to 974 |
| modulator, reltol 3e-4 | one input | 1300 | 1317 | 1245 | 1387 |
| trim | two samples | 858 | 855 | 828 | 912 |
| offset | 20 samples | 389 | 413 | 405 | 414 |
| latency | one | 176 | 189 | 169 | 197 |
| ota2 | one | 70 | 30 | 32 | 35 |
| startup | one | 27 | 28 | 23 | 21 |
| hold | one | 214 | 227 | 211 | |
| preamp_step, ota1, noise, bias, dac_gain | one each | 3 to 18 | 3 to 18 | 3 to 6 | 2 to 5 |

The logic bench and the flow took 183 s together. An offset run takes 19 to 21 s per sample, under
the 30 s budget. The trim bench takes about 7 CPU minutes per sample, most of it in its search at
reltol 1e-4.

CPU seconds of the runs made on commit c616934 (ladder at 4 I_ref), from `time` around
`signoff sim`, with up to eleven single-threaded runs sharing eight cores:

- modulator at +250 mV, maximum step T/64: 2383 s for tt, ss_cold and ss_hot together (794 s
  each on average), 947 s at ff_cold;
- modulator at ff_cold and +250 mV, maximum step T/32: 806 s;
- trim, two samples: 671 s at tt; 2325 s for the six runs at ss_cold, ss_hot and ff_cold (775 s
  for two samples on average).

The clean-clone CI run of commit 8c99880 took 2536 s of wall time and 233 CPU minutes for all
of .ci/run (the `times` line it prints: 231.7 min user, 1.1 min system), against 60 minutes and
300 CPU minutes; the spec check took 1980 s and the fault check 346 s. Its twelve modulator runs
took 652 to 1006 s of wall time each, probe included, eight at a time on eight cores. For about
the first ten minutes three modulator runs and the hold and dac_gain runs outside CI shared the
same cores. The four runs over 900 s were among the first eight and were slowed by that load. Those
four cases were rerun after CI on the same commit, four at a time on eight cores with
`/usr/bin/time` around `signoff sim`, and took 692 s (ss_cold, -250 mV), 682 s (ss_cold, 0 mV),
766 s (ss_cold, +250 mV, two probes) and 708 s (tt, -250 mV) of CPU, user and system, probe
included, with the same codes as in CI.
The CI run of 37bc24a, alone on the machine, had taken 717 to 821 s per modulator run, 2613 s and
265 CPU minutes in all.

The 947 s at ff_cold above came from a run that shared the machine with ten other
single-threaded runs on eight cores. The modulator runs 200 clocks, against 264 in the first cut,
with the co-simulated search shortened to 4 settling clocks and 2 waiting clocks per trial and 32
settling codes. A maximum step of T/32 saved 15 % at ff_cold and gave 5.25 ones at +250 mV against
5.2578 at T/64 there, but in a later run at ss_cold and +250 mV the transient stopped at 701.5 ns
with a time step too small ("trouble with node vref"), so the deck keeps T/64. The search ends
about 31.5 clocks after the start (tdone 123 ns at ff_cold), so 192 clocks would do, 4 % less.

### Extracted comparator

The clean-clone CI run of commit 1ff4014, with the extracted comparator in every deck, took
3458 s of wall time and 364 CPU minutes (362.2 min user, 1.5 min system), against the budgets of
60 minutes and 300 CPU minutes. The spec check took 2687 s and the fault check of signoff/dhalo.toml
514 s. Single runs on the extracted comparator, measured with `/usr/bin/time` around
`signoff sim` while other runs shared the cores: a modulator run 1177 s at tt and +250 mV (first
layout, fingers joined; 796 s on the schematic of bcd3744), a trim run 674 to 701 s a sample, an
offset run 28 to 30 s a sample, a latency run 342 to 384 s. The extraction's coupling capacitors
and the latency bench's trip search account for the growth. That run missed the CPU budget.

The clean-clone CI run of commit 48cb9bd (KLU and 16 settling codes in the modulator, hold and
headroom rows added) took 3607 s of wall time and 364.7 CPU minutes (363.1 min user, 1.6 min
system). For its first 13 minutes or so up to two single-threaded runs outside CI shared the eight
cores. Summed wall time of the runs in each bench, from the run folders, in minutes:

| Bench | Runs | 1ff4014 | 48cb9bd |
|---|---|---|---|
| modulator | 12 | 214.8 | 186.1 |
| trim | 8 | 67.9 | 85.4 |
| offset | 80 | 32.1 | 35.1 |
| latency | 4 | 21.8 | 21.8 |
| hold | 4 | | 19.2 |
| flow, ota2, startup and the rest | 26 | 5.9 | 8.0 |

The clean-clone CI run of 77b0ad0 (model, agreement, OTA1 rows over samples, overload logic,
third layout) took 4208 s of wall time and 439 CPU minutes (436.8 min user, 2.2 min system), with
nothing else on the machine; the spec check took 3204 s and the fault check 561 s. The clean-clone
CI run of 5fcae1d (fourth layout, offset deck at reltol 1e-4) took 2182 s of wall time and 236
CPU minutes (234.6 min user, 1.4 min system), with no other simulation on the machine; the spec
check took 1692 s and the fault check 249 s. The run of 5fcae1d is within the budgets of 60
minutes and 300 CPU minutes, which the run of 77b0ad0 missed. Summed wall time of the runs in each bench, from the first to the last file written in
each run folder, in minutes:

| Bench | Runs | 77b0ad0 | 5fcae1d |
|---|---|---|---|
| modulator, with the agreement | 12 | 214.6 | 102.8 |
| trim | 8 | 83.1 | 34.1 |
| offset | 80 | 36.8 | 32.2 |
| latency | 4 | 26.8 | 10.1 |
| model | 17 | 24.5 | 30.4 |
| hold | 4 | 16.3 | 7.0 |
| flow, ota1, ota2, startup and the rest | 46 | 8.4 | 4.4 |

The modulator, trim, latency and hold decks are the same in both runs; what changed under them is
the extracted comparator, whose fourth layout has 464 wiring capacitors (500 fF in all). Those
benches took 38 to 48 % of their earlier time. The CI run of 9b22632, in an earlier session with
the same comparator, took 2086 s and 226 CPU minutes and failed on one offset
sample (section Design failures). The offset bench runs at reltol 1e-4 now, against 1e-3
in the run of 77b0ad0, and took about the same time on the lighter netlist. A model run took
1.8 minutes on average, under its 3 CPU minutes, with the delay table measured down to 0.3 mV
(1.4 minutes in the run of 77b0ad0); the agreement takes about 30 CPU seconds of a modulator run
(three inputs at tt and ss_cold in 93 s, outside CI). signoff starts runs in the order of the rows,
so the trim runs are the last to start.

Tolerance check on the extracted comparator (`signoff sim signoff/dhalo.toml modulator --corner C
--at vin=0.25 --at reltol=3e-4` on commit 8d01b1e, outside CI, 1242 to 1382 CPU seconds a run)
against the CI run of 1ff4014 at +250 mV:

| Corner | Mean ones, CI / 3e-4 | DC error, CI / 3e-4 (% of FS) | Peak, CI / 3e-4 (FS_q) | Trim codes at 3e-4 |
|---|---|---|---|---|
| tt | 5.2578 / 5.2500 | 0.22 / 0.00 | 0.765 / 0.769 | 7 |
| ss_cold | 5.2812 / 5.2812 | 0.89 / 0.89 | 0.790 / 0.805 | 7 |
| ss_hot | 5.2578 / 5.2500 | 0.22 / 0.00 | 0.808 / 0.678 | 7 |
| ff_cold | 5.2500 / 5.2656 | 0.00 / 0.45 | 1.027 / 0.976 | 8 (7 in CI) |

The mean moves by one code in 128 at tt and ss_hot and by two at ff_cold when the tolerance is tightened, so
the DC error figure carries about 0.45 % of FS of simulator spread, well inside the 2 % row.

### Solver and settling codes

The modulator deck now runs on KLU. On the same netlist (first join, tt, +250 mV, 184 clocks,
`signoff sim` with other runs on the cores) KLU took 844 CPU seconds against 973 s on Sparse 1.3,
with the same mean (5.25 ones), peak (0.8151 FS_q) and supply power (7.5068 mW). A 40-clock cut
of the same deck took the same 4721 time points and 16872 iterations on both solvers, with the
matrix factor time falling from 23 to 8 s. KLU found fewer operating points, though. Its gmin
probe failed at a factor of 3 where Sparse had converged, and the latency deck on KLU found no
operating point at ss_cold at all ("Transient op failed, timestep too small"). The modulator bench
therefore probes KLU at 3, 2 and 1.5 and then Sparse at the same factors, and prints which it
took (klu = 1 or 0). The other decks stay on Sparse. At tt on KLU they gave the same latency,
hold, OTA, bias and start-up figures and the same two offsets, and the trim run found the same
seven codes with one residual a servo step (1 mV) away. ngspice has no noise analysis on KLU.

The modulator lets 16 codes settle after trim instead of 32, so a run is 184 clocks. A
re-average of the codes of the CI run of 1ff4014 over windows ending 8, 16 and 24 clocks before
the end (24 to 8 settling codes). The means moved by at most 3 codes in 128 (ff_cold, -250 mV) and
by one or none elsewhere, the same spread as the tolerance check above.

Tolerance check of the deck as it stands (KLU, 184 clocks, extracted comparator with the m join
and the 4 um fall-node pair; `signoff sim signoff/dhalo.toml modulator --corner C --at vin=0.25
--at reltol=3e-4` on commit 06b35fb, outside CI, 1004 and 1070 CPU seconds) against the CI run of
48cb9bd at +250 mV:

| Corner | Mean ones, CI / 3e-4 | DC error, CI / 3e-4 (% of FS) | Peak, CI / 3e-4 (FS_q) | Trim codes at 3e-4 |
|---|---|---|---|---|
| tt | 5.2500 / 5.2500 | 0.00 / 0.00 | 0.759 / 0.839 | 7 |
| ff_cold | 5.2500 / 5.2500 | 0.00 / 0.00 | 1.068 / 1.066 | 7 |

The means do not move. The ss corners were not rerun at 3e-4 on this deck.

## Design failures

### Model and OTA benches

- The ota1 and ota2 benches read mismatch samples at a railed operating point, because C1 and C2
  left the OTAs no differential path at DC (35.0 dB of gain at ff_cold). A DC servo of the bench
  now holds the outputs at balance (section OTA benches at balance).
- The first servo was unbounded and let the ota2 operating point at ss_hot settle with both
  outputs near vdd. Its correction is now bounded at +-100 mV, and its sense gain is 10 because
  30 or 100 made gmin stepping fail on some ota2 samples.
- The model's first latency transient at ss_cold read a negative slope, because the operating
  point left the SR latches metastable with both DAC switches half on and the DAC current was
  still moving at the first step. An .ic now starts every latch in the state of its first edge.
- The model fitted its delay law a - slope ln(overdrive) to 10 and 43 mV and applied it down to
  1 uV. Between those two points the extracted comparator's delay hardly moved (5.5 ps per e-fold
  at ss_cold), while below 10 mV it grew by about 40 ps per e-fold, so the model hid a timing error
  of the toggling DAC cells. The quantizer deck now finds comparator 7's trip point from its
  decision and measures both directions at 0.3, 1, 10 and 43 mV, and the loop interpolates that
  table (section Model). On the third layout this took model_sndr at ss_cold from 57.62 to
  56.20 dB at worst.
- Integrator 2's -3 dB point against its ideal read 2.8 times the frequency of its 45 deg lag,
  because its response peaks before it rolls off. A single pole at the -3 dB point would have
  understated the loop's excess delay, so the model takes the 45 deg point.

### Drawn comparator

- The tone bench first ran at the modulator bench's reltol of 1e-3, whose DC means had held at
  3e-4. A tone's spectrum does not: over eight phases of 2.5 MHz at ss_cold one record moved by up
  to 7 dB and the mean by 1.8 dB at 3e-4, and most of an apparent 3.5 dB gap between transistors
  and model at ss_cold went with it. The bench now runs at 3e-4 (section Tone on transistors).
- A copy of the tone bench at ss_cold with the supply raised to 1.2 V stopped at 565 ns with a time
  step too small (2.5 MHz at 315 deg, reltol 1e-3), while seven other phases finished. The
  stall was not traced; the tone runs at the locked corners all finished.
- On the fourth comparator layout the offset deck's transient stalled at reltol 1e-3 ("timestep
  too small" on vbcmp at ss_cold, sample 14, 0.28 ns into a decision), and the CI run of 9b22632
  failed on that row. With the maximum step at 100 ps instead of the print step the stall moved to
  ss_hot, sample 2. The deck now runs at the kit's 1e-4, and all 80 samples of the four corners
  finish; the worst trimmed offset of each corner moved by at most 0.5 mV against the runs at 1e-3
  that finished.
- The first layout wired every net through channels of Metal3 tracks and Metal4 columns. On the
  fast nets its wiring came out at two to nine times the floorplan estimate (amp_n 16.6 fF, clk
  19.1 fF, d 18.6 fF), amp_n 4 fF heavier than amp_p. On its extracted netlist the lag read
  0.192 ns and the latency at 10 mV 0.837 ns at ss_cold, with 42 ps per e-fold of slope. The
  second layout placed the PMOS loads and the latch inputs inside the preamplifier row and wired
  amp_p and amp_n by hand (section Layout).
- On the third layout a decision at ss_cold took 0.80 ns at 0.3 mV and 0.74 ns at 1 mV against
  0.62 ns at 10 mV (clock to d, reduced deck), 42 to 52 ps per e-fold below 10 mV. fall_p and
  fall_n carried 9 fF of wiring each and latch_tail 13 fF, so the integrating stage had not split
  when the regenerating stage started. The latency bench's slope row fits 1, 10 and 43 mV together and read 29 ps per
  e-fold, under its 40 ps, and the model took only 10 and 43 mV, so no row showed it. The fourth
  layout draws the integrating stage in two facing rows (fall nodes 4.3 fF, latch_tail 4.5 fF),
  and the stage was resized for that load (section Latch and SR latch), which took the spread
  between 0.3 and 10 mV from 176 to 62 ps at ss_cold and from 156 to 37 ps at ss_hot on the
  reduced deck.
- Magic extracts every finger as a device of its own. With that netlist the modulator's operating
  point failed at tt and +250 mV at gmin factors 3, 2 and 1.5 (dynamic and true gmin stepping and
  source stepping all failed). With the fingers joined into devices of ng fingers it converged at
  factor 2, and on the final layout all twelve corner and input cases converge (eleven at 3, ss_cold
  at 0 mV at 1.5, in 0.5 ns probe decks outside the repository). The joined netlist still costs
  about 1.5 times the schematic's CPU time in a modulator run (1177 s against 796 s at tt and
  +250 mV), which is put down to its 470 to 590 coupling capacitors per comparator.
- A stronger local clock inverter (xci1n 1 um or 1.5 um instead of 0.3 um) took the latency at
  10 mV on the schematic with drawn-size loads from 0.678 to 0.586 ns at ss_cold, but the slope rose
  from 31 to 77 ps per e-fold, because the regenerating stage then starts before the integrating
  stage has split. It was not kept.
- On the second layout the latch tail and pair, the SR latch and the clock buffer were enlarged
  (latch tail 4 to 6 um, latch inputs 2 to 2.5 um, SR latch drivers 1.5 times, clock buffer twice
  the second cut's), which gained 34 ps up and 56 ps down at ss_cold on a reduced deck (the quantizer with the bias
  and one DAC cell into fixed 0.6 V nodes, outside the repository), and the
  preamplifier load went to 10 kOhm for lag margin. The latency at 10 mV came to 0.649 ns at
  ss_cold, still over 0.62.
- The second layout's latch was not symmetric (fall_n 1.2 fF heavier than fall_p, reset 1.8 fF
  heavier than set). On its extracted netlist the skew at 1 mV read 32 to 51 ps at every corner
  and the slope 43 and 44 ps per e-fold at ss, against 30 and 40, and the nominal comparator
  decided up to 5.9 mV away from its preamplifier's zero. The third layout mirrors the latch
  wiring and meets both rows at every corner.
- The joined extraction read the lag 12 ps lower than Magic's own netlist at ss_cold, with
  equal junction areas and capacitors. The join wrote one device with ng fingers, and the kit
  divides the outer gate fringe capacitance (cfrw) by ng, so each joined device kept the fringe of
  one finger. The join now writes m copies of one finger and reads Magic's lag (section Layout).
  Every delay figure of signoff/dhalo.toml before commit d40464c came from the old join and reads
  low. On the new join the slope at ss_cold read 40.8 ps per e-fold against 40.
- KLU found no operating point for the latency deck at ss_cold ("Transient op failed, timestep too
  small"), where Sparse did, and the modulator's KLU probe needed a factor of 2 where Sparse
  converged at 3. Only the modulator deck runs on KLU, with Sparse behind it in the probe.
- latency_slow carried an out_of_reach list of the three attempts as words. signoff reads that key
  as the files that record the attempts, and the CI run of 48cb9bd reported an error item for the
  row (covered by its pending entry). The key was taken out, and the attempts stay in these notes
  and in signoff/pending.
- With the floorplan estimates on the schematic the lag read 0.180 ns at ss_cold and 0.177 ns at
  ss_hot, over 0.16 ns. A 15 kOhm load behind about 5 fF of extra wiring per output was too slow.
  The load went to 11 kOhm (section Wire loads) and, after the drawn wiring, to 10 kOhm.
- The latency bench's first trip search continued the same transient after the search. On
  mismatch samples 2 and 4 at ss_cold the altered circuit then found no operating point. The deck
  now reads the circuit again with the trip point as a parameter before the steps.
- In the CI run of 1ff4014 sample 15 at ff_cold read 10.25 mV after trim against 8 mV, and
  signoff/dhalo.toml ended in SIGNOFF FAIL, because that row was not on the pending list. The
  search ended on its starting code (8) with the untrimmed 10.25 mV left as it was. The latch's
  first stage handed the second too little at ff_cold, so the latch's own trip moved with the trim
  code and with cal (section Offset bench). The wider cross-coupled fall-node pair fixed it.

### Second cut

- Every comparator tripped about 5 % inside its ladder threshold on the trim bench once the seven
  second-cut comparators shared the input and the ladder (11.6 mV worst residual at tt, 12.6 mV at
  ff_cold, commit 10e2901). The attempts:

  | Attempt | Deck | Result | Kept |
  |---|---|---|---|
  | Trace by the trim and offset benches: comparator 7 alone met 3.7 mV after trim | trim, offset | cause not found | |
  | Half-width twins of the four pair devices, off, drain and source on the other output, so their overlap cancels the Cgd charge | tap deck at tt; preamp_step and latency at ss_cold | 0.8 mV at the decision instead of 8.4; lag 0.204 ns against 0.16 (it was 0.150), skew 15.7 ps | no |
  | Ladder at 2 I_ref, 538 Ohm | tap deck at tt | 2.4 mV | no |
  | Ladder at 4 I_ref, 269 Ohm | tap deck at tt; trim at every corner | 1.2 mV; trim bench below | yes |

  The cause was the charge that the preamplifiers far from balance put on the taps when their
  reset released, and the slow ladder (section Ladder). The twins added about 4 fF to each
  preamplifier output, which the lag row cannot spare.
- After the ladder change the modulator's operating point failed gmin and source stepping at ss_hot
  with zero input in the sign-off run on c616934 and at ss_rclow and -250 mV in the crossed run, and
  the bench refused both runs. In 0.5 ns decks of the eighteen corner and input cases, gmin stepping
  failed on three to seven of them for each variant tried, different cases each time: nodesets on the
  latch tails (seven failed), the KLU solver (three), rshunt of 1e12 Ohm (four), gminfactor 3
  alone (four) and .ic on the latch tails alone (four). The latch tails float on subthreshold
  currents while clk is low, and were the only nodes that differed between a solution by KLU and one
  by the transient fallback. With .ic on the fourteen tail nodes and gminfactor 3 together, all
  eighteen converged by dynamic gmin stepping, and the deck now holds both. The latency deck at
  ff_cold took its operating point from the transient fallback until Rz changed, and neither
  change helped there (section Delay).
- `make crossed` flagged every modulator run as failed ("a run failed"), because its check for
  "not measured" also matched the model_agreement row, which no run can measure until the model
  exists. The check now leaves that row out, and still flags the latency run at ss_rclow that found
  no operating point.
- A maximum step of T/32 in the modulator deck stopped with a time step too small at ss_cold and
  +250 mV (701.5 ns, node vref) in the first set of runs after the operating-point change, while
  the eleven transients of the sign-off run on c616934 that had an operating point all finished at
  T/32. The deck keeps T/64.
- At ff_cold (RC 0.81) the loop with k2 = 1.8 had a second stable pattern, a cycle of four codes
  (7 3 4 7) reaching 1.57 FS_q, which the deck at reltol 3e-4 settled into at +250 mV while the
  deck at 1e-3 stayed in normal operation (1.22 FS_q). k2 is now 1.4 (section Proportional gain).
- With Rz at 2.36 kOhm, gmin stepping by 3 failed on four of the 25 corner and input cases of a
  0.5 ns deck (the twelve of the sign-off and eight crossed at reltol 1e-3, and five at 3e-4):
  ff_lowv_hot at -250 mV, ss_cold and ss_highv_hot at +250 mV, and ff_cold at -250 mV and 3e-4.
  The three at 1e-3 had converged before the change. Variants, each on all 25 cases:

  | Variant | Cases that failed |
  |---|---|
  | As committed, gmin by 3 | 4 |
  | A long-L bleeder on each latch tail (about 1 uA), .ic kept | 2 |
  | rshunt of 1e10 Ohm | 6 |
  | rshunt of 1e9 Ohm | 5 |
  | itl1 of 1000 | 4 |
  | Trim logic replaced by fixed sources (diagnosis only) | 2 |
  | Transient operating point alone (optran 0 0 0) | 21, each a NaN at the first step |
  | Gmin stepping, then the transient operating point with no source stepping | 4 |
  | Gmin by 2 and by 1.5, on the four that failed at 3 | none |

  Gmin by 2 on its own had failed ff_cold at 0 and +250 mV at 3e-4, which converge at 3. The cause
  was not found. Where both a transient operating point and gmin stepping reached a solution
  (ss_highv_hot, +250 mV, gmin stepping with rshunt of 1e10 Ohm), the two agreed within 23 uV on
  every node except the latch tails that the .ic holds. The bench now probes the factor before each run (section Defined start).
- The ladder at 4 I_ref first used eight 1 um rppd strips in parallel per segment (m = 8). The
  modulator's operating point at ff_cold and +250 mV then failed gmin and source stepping, and the
  bench refused the run. The same deck converged by gmin stepping with the old ladder, with single
  8 um strips, and with m = 8 under the KLU solver. The segments are now single 8 um strips.
- The modulator's operating point, once solved in hold with the latches set by .ic, was followed
  by a time step too small at 37 ns at tt (gear, reltol 1e-3). All seven comparators, equal
  without mismatch, were resolving the same 0.5 mV preamplifier difference on one edge during the
  search. Trapezoidal integration, reltol 3e-4, a tighter chgtol and a maximum step of T/64 each
  passed a 12-clock run, and the deck now holds the step to T/64, which cost no more than the
  others.
- With the latches of comparators 1 to 3 set high and 4 to 7 low, the operating point at zero
  input failed gmin and source stepping and fell back to the transient operating point (tt, new
  loop and comparator). All latches low or all high converged by gmin stepping. Every latch now
  starts low, and the comparison runs start with every latch high.
- The modulator bench's first peak window ended at the last simulated instant, which the
  linearized record can miss by a rounding step, and the bench stopped. The window now ends at
  the last sampling instant.
- The modulator bench first failed to load sg13g2_inv_1, because a command bench gets only the
  cells listed for it. It is now in the list.
- After the faster preamplifier went in, tail B of comparator 7 worked 17 mV into triode at
  ss_cold (headroom_core). Its pair's gates sit on the lowest tap (0.628 V), and the 6 um pairs need
  0.466 V of VGS there. The comparator reference diode and the tails are now three times wider at
  the same current, and tail B keeps 34 mV (VDSAT 0.131 V against 0.179 V), 31 mV once the trim
  units were widened too. The latency bench at
  ss_cold then read 0.581 ns, 12.3 ps per e-fold and 1.2 ps of skew, and preamp_step 0.140 ns.
- The wider reference diode lowered vbcmp, which the long-L trim units copy as well, so their
  current fell and the trim range shrank to about +-12 mV. Twenty offset samples at tt then read
  8.23 mV after trim on a sample that started at -19.7 mV and ended on code 15 (ss_cold: 8.77 mV).
  The trim units are now three times wider too, with the same fingers.
- The delay-table sweep (sizing/delay.py) still fed the comparator from a copy of the first-cut
  reference diode, so the wider tails and trim units ran at three times their current there and
  the SR latch never switched ("no crossing"), which stopped `make tables` in a clean build. The
  copy now matches xmcd, and the sweep gives 359 ps from clock to output at 1 mV at tt.
- The first double-tail latch decided wrongly at 10 mV at ss_cold (reduced deck). Both
  integrating nodes fell to ground within 100 ps, and the gate-drain charge of the reset devices
  pulled the output on the faster side down by more than the steering lifted it. A cross-coupled
  PMOS pair on the integrating nodes now holds the slower node up.
- With that pair at 1 um, both latch outputs still rose to about 0.5 V together at 1 mV, and the
  SR latch saw both inputs high. The reset devices and the PMOS pair were widened to 2 um.
- The first real run of the second-cut comparator gave 0.610 ns, 51.8 ps per e-fold and 27.3 ps of
  skew at ss_cold (latency bench) against 40 ps for the slope. The attempts that followed:

  | Change (reduced deck at ss_cold unless marked) | Delay 10 mV (ns) | Slope (ps) | Skew (ps) | Kept |
  |---|---|---|---|---|
  | StrongARM with 4 um NMOS and 2 um PMOS cross pairs | 0.629 | 116 | 146 | no |
  | Regenerating pairs at L = 0.3 um | 0.658 | 55 | 43 | no |
  | Regenerating PMOS pair at 4 um, its tail at 10 um | 0.597 | 58 | 48 | yes |
  | Integrating-stage PMOS pair at 4 um | 0.595 | 56 | 46 | no |
  | NMOS cross pair on the integrating nodes, 0.5 to 2 um | 0.614 to 0.665 | 60 to 97 | 41 to 146 | no |
  | Wider cal switches | 0.596 | 54 | 27.5 | yes |
  | Weaker clock inverter for the PMOS tail | 0.634 | 24 | 27 | yes |
  | Clock buffer doubled | 0.599 | 25 | 26 | yes |
  | 25 fF on each reference gate | 0.600 | 23 | 10 | yes |
  | All of the above, trim scaled (latency bench) | 0.609 | 28.4 | 1.5 | yes |
  | PMOS loads carry the trim current, 6 um pairs, SR drivers 2 and 3 um | 0.576 | 20.5 | 13.3 | yes |
  | The same on the latency bench | 0.580 | 17.0 | 0.8 | yes |

- Slow reference gates behind the cal switches turned kickback into an offset that the
  preamplifier zero did not show (reduced deck, ss_cold). The effective input at the pair gates
  was +0.55 mV for the 1 mV up step and -1.43 mV for the down step. Wider switches took the skew
  from 44 to 27.5 ps, and the 25 fF gate capacitors from 26 to 10 ps.
- The trim LSB fell to 2.4 mV at tt once the pair gm rose. The trim fingers were widened to bring
  it back near 4 mV. That moved about 2 uA more onto each preamplifier output and lowered its
  common mode, and the slope at ss_cold went from 20.0 to 28.4 ps (latency bench). The PMOS loads
  were widened from 4.4 to 5 um to carry the trim current.
- Twenty offset samples at tt gave an untrimmed sigma of 8.6 mV and a worst case of 21.2 mV with
  4.2 um pairs. The pairs were widened to 6 um.
- The old latency bench balanced five ones while its run held six, and integrator 1 ran into the
  rails within five clocks (v1p 0.013 V, v1n 1.057 V at ss_cold), so the DAC switched into
  summing nodes far from vcm. The balance now follows the mean code of the run.
- The first step sequence of the new latency bench ended its trip probe at +2 mV, so the
  comparator already read 1 when the 1 mV up step came, and the post script stopped with "the DAC
  current does not follow the input step". The probe now sits at +3 and then -3 mV and ends below
  the threshold. An earlier probe at +2 and -4 mV could not find the preamplifier zero from one
  side, because the preamplifier is not linear enough over that range.
- The held quantizer input passed 1 mV at ss_cold (1.28 mV) once the hold bench took its bias,
  vcm and vcmq from dhalo_bias. The PMOS reset switches work with about 0.1 V of overdrive there,
  so raising OTA1's current, which lowered its output common mode by 14 mV in hold, alone moved
  the held value from 0.71 to 0.93 mV. The switches of integrator 1 are now 112 um and those of
  integrator 2's summing nodes 104 um, and the bench reads 0.691 mV.
- The OTA1 loop lost bandwidth with the real bias, 769 MHz at tt and 549 MHz at ss_hot against
  841 and 680 MHz with the fixed 31.25 uA. The attempts, all with 80 um reset switches:

  | Change | UGF tt / ss_cold / ss_hot / ff_cold (MHz) | PM at ff_cold (deg) | Result |
  |---|---|---|---|
  | Cc 0.30 pF | 797 / 792 / 580 / 1046 | 56.6 | little bandwidth for the margin lost |
  | Cc 0.28 pF | 811 / 802 / 597 / 1058 | 54.3 | fails 55 deg |
  | Cc 0.27 pF | 826 / 813 / 613 / 1071 | 51.8 | fails 55 deg |
  | 1.2 times the current | 1005 / 1048 / 723 / 1301 | 54.2 | fails 55 deg |
  | 1.2 times, Rc 1.0 kOhm | 1184 at tt | 43.5 | fails |
  | 1.2 times, Rc 1.2 kOhm | 1288 at tt | 35.3 | fails |
  | 1.2 times, Cc 0.39 pF | 1000 / 1053 / 705 / 1304 | 56.7 | passes, thin |
  | 1.2 times, Cc 0.39 pF, Rc 0.65 kOhm | 833 / 875 / 582 / 1119 | 65.1 | bandwidth lost |
  | 1.2 times, Cc 0.43 pF | 999 / 1061 / 688 / 1310 | 58.6 | kept |

  Cutting Cc alone bought little, because the crossing sits near the output pole and the Miller
  zero rather than at gm1 / Cc. More current moves the output pole, and the larger Cc buys the
  margin back at almost no cost in bandwidth.
- Integrator 2 was short of its bandwidth with the plan's element values (OTA2 loop 473 MHz at tt,
  closed-loop bandwidth 879 MHz). 1.2 times the OTA2 current cut its tail's margin at ss_cold from
  39 to 22 mV, because its input common mode is OTA1's output, and Cc down to 0.24 pF failed
  45 deg at ff_cold. Scaling R2, Rz and C2 by 0.75, 0.75 and 1.33 moved the summing-node pole up
  and gave 1022 MHz at tt with the current unchanged.
- The ladder gave FS_q = 0.219 V at tt with segments sized for I_ref / 2, because xmo3 copies xmr
  at 0.34 V of VDS instead of 0.70 V and delivers 2.4 % less. The segments are now sized for the
  current xmo3 gives (0.2246 V at tt).
- vcm was 0.588 V at tt in the first cut, because R_cm measured 37.6 kOhm against the 38.4 kOhm
  its comment gave. R_cm is now sized from simulation to 2.4 R_ref.
- The latency bench no longer loaded once integrator 1 gained its v2p and v2n ports. Its
  instance now carries them.
- The old offset deck read 27 mV after trim at tt sample 2. Its bench code was handed over to the
  logic at clock 16, but the co-simulation wrapper now waits 4 clocks, so the first trial bit was
  decided on the bench code. The two phases are now separate netlists.
- signoff refused a row with one sample. The trim rows run two.
- The first trim run lost its 48-clock bound on the search ('RHS "(release + 48) * tclk"
  invalid'), because release was no control vector. It is now a .csparam.
- The codes printed at the instant done rose were one search step stale (tt sample 1 read three
  codes wrong), because done can cross mid-supply before the last trim bit settles. Both decks now
  read the codes a clock later.
- The ladder threshold of comparator 1 moved by 3.3 mV during the first servo clock after cal fell
  (tt sample 1), as the fourteen reference gates left the centre tap. The servo starts a clock
  after done, and each row records the threshold at its own decision.
- A guard that ends a servo when the transient stalls fired on a healthy offset run, because the
  stop time passes with six digits and the pause came a fraction of a picosecond early. The guard
  now allows 0.01 T, and both post scripts fail when the phases or comparators hold different
  numbers of rows.
- A run of the offset deck at reltol 3e-4 stopped with a time step too small at vbcmp, and the
  servo went on writing rows from the stalled transient. The stall guard now ends the servo.
- The first trim run cost about 4.6 CPU minutes (81 clocks at about 3.4 s each, tt). Trapezoidal
  integration saved about 25 % but ended the search on other codes, a larger step saved nothing,
  and looser abstol and vntol saved 8 %. The servo was cut from seven to five decisions per
  comparator, and the search later went back to reltol 1e-4, so a run takes about 6 to 7 CPU
  minutes.

### First cut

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
