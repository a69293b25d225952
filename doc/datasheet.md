# DHALO datasheet

DHALO is a second-order continuous-time delta-sigma ADC modulator with a 3-bit flash quantizer,
for the receive path of a wireline PHY on IHP SG13G2. It samples at 256 MHz and converts an 8 MHz
band (oversampling ratio 16). The loop filter is two active-RC integrators on two-stage Miller
OTAs, with a resistor in series with the second capacitor for excess-delay compensation. Each of
the seven comparators has a 4-bit offset-trim current DAC in its preamplifier, set at start-up by
a successive-approximation search in the trim logic. The feedback DAC is current steering, with
cascoded unit cells whose current is vref across an rppd resistor matched to the input resistors.
A resistor from the second integrator's outputs back to the first integrator's inputs forms a
resonator that moves the noise-transfer zeros near the band edge.

Figures are simulated in ngspice 45 with the kit's PSP models. The comparator is drawn, and its
figures, and those of every deck that holds a comparator, come from its extracted netlist. The
other blocks are schematics. The Python model is not built, so there is no model figure.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | 256 | | MHz |
| Reference vref (from outside, through up to 1 kOhm) | | 0.5 | | V |
| Input common mode (vcm, made inside from vref) | | 0.6 | | V |
| Differential full scale | | +-0.5 | | V |
| Source resistance per input | | 50 | | Ohm |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| inp, inn | input | differential input, full scale +-500 mV about vcm |
| vref | input | reference voltage, 0.5 V |
| vcm | output | input common mode, 1.2 vref |
| clk | input | 256 MHz clock, comparators decide on the rising edge |
| rst_n | input | trim logic reset, active low, released only with a valid supply |
| d[7:1] | output | thermometer code, comparator outputs after the SR latches |
| done | output | trim finished, codes valid |

hold, cal and the 28 trim bits run between the trim logic and the analog core and are not pins
of the macro.

## Start-up and trim

After rst_n is released the trim logic waits 2560 clocks (10 us) for the bias and the mirror
filters to settle. It then holds both integrators in reset, moves every comparator's reference
pair to the centre tap (cal), and searches the seven 4-bit trim codes in parallel, one bit every
11 clocks. done rises when the search ends, and hold and cal fall. The codes are kept until the
next reset. The input need not be zero during trim, because the held quantizer input stays below
1 mV for any input and DAC state at every corner (hold bench, schematic, `signoff sim` on the
circuits of 8c99880: at most 0.69 mV, at ss_cold).

## Characteristics

Figures come from the sign-off inside the clean-clone CI run of commit 1ff4014 (`signoff run`
on signoff/dhalo.toml and signoff/comparator.toml), except the held input and the full scale,
which come from `signoff sim signoff/dhalo.toml BENCH --corner CORNER` on the schematic circuits of
8c99880, because no row runs those benches. The comparator rows, the modulator, OTA2 and trim
rows hold the extracted comparator (fingers joined). The loop runs with k1 = 0.65, k2 = 1.4 and a
resonator g = 0.02, and a quantizer full scale of +-0.225 V (ladder step 32.1 mV). Every modulator
run starts from a defined state, in hold with every latch set.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| DC error of the 128-code mean | -250 / 0 / +250 mV | 0.22 / 0.00 / 0.22 | 0.89 / 0.00 / 0.89 | 0.45 / 0.22 / 0.22 | 0.22 / 0.00 / 0.00 | 2 max | % of FS | modulator |
| Peak quantizer input | over the 128 codes, -250 / 0 / +250 mV | 0.75 / 0.10 / 0.77 | 0.79 / 0.20 / 0.79 | 0.81 / 0.28 / 0.81 | 1.12 / 0.29 / 1.03 | 1.5 max | FS_q | modulator |
| Supply power | over the 128 codes, zero input | 7.57 | 5.10 | 5.54 | 10.87 | 10 max at tt | mW | modulator |
| Clock edge to 50 % of the DAC step | comparator 7, 10 mV, worse direction | 0.415 | 0.653 | 0.651 | 0.305 | 1.2 max; 0.62 max at ss | ns | latency |
| Delay slope against ln(overdrive) | 1, 10 and 43 mV, worse direction | 33.8 | 37.3 | 36.3 | 20.8 | 40 max | ps | latency |
| Rise-fall delay difference | worst of 1, 10 and 43 mV | 10.4 | 6.2 | 12.6 | 19.4 | 30 max | ps | latency |
| Preamplifier lag | input step to half the output step | 0.121 | 0.137 | 0.137 | 0.107 | 0.16 max | ns | preamp_step |
| Preamplifier lag, comparator alone | Magic's netlist, one device a finger | 0.131 | 0.149 | 0.148 | 0.115 | 0.16 max | ns | comparator.toml |
| Comparator offset after trim | worst of 20 samples | 2.76 | 3.24 | 3.25 | 10.25 | 8 max | mV | offset |
| Comparator offset before trim | worst of 20 samples | 22.8 | 21.2 | 23.7 | 25.3 | reported | mV | offset |
| Trim residual, seven comparators | worst of 2 samples | 5.52 | 3.51 | 3.50 | 5.51 | 8 max | mV | trim |
| OTA1 DC gain | in integrator 1 | 56.7 | 56.0 | 52.4 | 61.0 | 50 min | dB | ota1 |
| OTA1 loop UGF | in integrator 1 | 930 | 996 | 635 | 1232 | 350 min | MHz | ota1 |
| OTA1 phase margin | in integrator 1 | 71.0 | 64.2 | 82.9 | 61.6 | 55 min | deg | ota1 |
| OTA1 CM phase margin | in integrator 1 | 61.2 | 64.6 | 62.0 | 59.7 | 45 min | deg | ota1 |
| OTA2 loop UGF | in integrator 2 with the quantizer | 626 | 571 | 464 | 813 |  | MHz | ota2 |
| OTA2 phase margin | in integrator 2 with the quantizer | 60.8 | 62.2 | 68.2 | 53.4 | 45 min | deg | ota2 |
| OTA2 CM phase margin | in integrator 2 with the quantizer | 67.2 | 71.2 | 69.3 | 63.9 | 45 min | deg | ota2 |
| Input noise density | 1 MHz, idle code, .noise estimate | 31.7 | 31.2 | 35.3 | 28.5 | 40 max | nV/rtHz | noise |
| Bias loop phase margin |  | 86.0 | 86.2 | 87.3 | 84.8 | 45 min | deg | bias |
| Start-up settling | supply ramp to 1 % of I_ref and both common modes | 1.54 | 2.19 | 1.95 | 1.22 | 10 max | us | startup |
| Comparator area | drawn cell | 10194 | | | | | um2 | comparator.toml |
| Trim logic bench failures, unknown outputs | RTL | 0, 0 | | | | 0 | | logic |
| Flow violations, slack slow and fast | 5 % derate | 0, 0.185, 0.102 | | | | 0, 0 min | ns | flow |
| Held quantizer input during trim | worst of four input and DAC cases, schematic, 8c99880 | 0.23 | 0.69 | 0.36 | 0.15 | | mV | hold |
| Full scale through 50 Ohm | DAC and resonator parts at DC, schematic, 8c99880 | 498.8 | 491.2 | 498.9 | 498.6 | | mV | dac_gain |

The delay at 10 mV misses the loop's 0.62 ns budget at ss (the specification's 1.2 ns holds at
every corner), and one of the 80 offset samples (ff_cold, sample 15) reads 10.25 mV after trim.
Both are listed in signoff/pending.

The noise figure is an estimate from .noise on integrator 1 with its input resistors, R_g and DAC
cells at the idle code (four ones), because ngspice has no periodic noise analysis.

## Plots

Drawn by doc/plots.py from `signoff sim signoff/dhalo.toml` ota1 and startup runs on the circuits
of commit 37bc24a, schematic.

![OTA1 loop gain](ota1_loop.png)

![Start-up](startup.png)

## Not yet characterized

- SNDR, which needs the Python model.
- The held input and the full scale on the extracted comparator.

## Layout

The comparator slice is 10194 um2 (extracted wiring 552 fF), clean in the kit's KLayout DRC and
matched in LVS (`signoff run signoff/comparator.toml`). The design notes describe its floorplan.

![Comparator layout](comparator_layout.png)
