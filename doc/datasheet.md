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

Every figure below is from the schematic with estimated wire loads, simulated in ngspice 45 with
the kit's PSP models, unless it says otherwise. No part is drawn yet, so there is no extracted
figure, and the Python model is not built, so there is no model figure.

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
1 mV for any input and DAC state at every corner (hold bench).

## Characteristics

Figures are from the schematic, by `signoff sim signoff/dhalo.toml BENCH --corner CORNER` on commit
10e2901 of the circuits. The loop runs with k1 = 0.65, k2 = 1.8 and a resonator g = 0.02, and a
quantizer full scale of +-0.225 V (ladder step 32.1 mV). Every modulator run starts from a defined
state, in hold with every latch set.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| DC error of the 128-code mean | -250 / 0 / +250 mV | 0.22 / 0.00 / 0.22 | 0.67 / 0.00 / 0.89 | 0.22 / 0.22 / 0.22 | 0.00 / 0.22 / 0.22 | 2 max | % of FS | modulator |
| Peak quantizer input | over the 128 codes, -250 / 0 / +250 mV | 0.92 / 0.32 / 0.91 | 0.95 / 0.24 / 0.93 | 0.84 / 0.30 / 0.72 | 1.19 / 0.71 / 1.22 | 1.5 max | FS_q | modulator |
| Supply power | over the 128 codes, zero input | 7.08 | 4.82 | 5.26 | 9.81 | 10 max at tt | mW | modulator |
| Clock edge to 50 % of the DAC step | comparator 7, 10 mV, worse direction | 0.367 | 0.583 | 0.580 | 0.248 | 1.2 max; 0.62 max at ss | ns | latency |
| Delay slope against ln(overdrive) | 1, 10 and 43 mV, worse direction | 12.0 | 24.3 | 21.2 | 10.5 | 40 max | ps | latency |
| Rise-fall delay difference | worst of 1, 10 and 43 mV | 4.2 | 1.4 | 1.3 | 5.7 | 30 max | ps | latency |
| Preamplifier lag | input step to half the output step | 0.130 | 0.150 | 0.148 | 0.112 | 0.16 max | ns | preamp_step |
| Preamplifier gain | 40 mV step | 3.14 | 3.62 | 2.79 | 3.42 |  |  | preamp_step |
| Comparator offset after trim | worst of 20 samples | 3.23 | 3.72 | 3.22 | 2.26 | 8 max | mV | offset |
| Comparator offset before trim | worst of 20 samples | 17.2 | 17.7 | 18.7 | 16.2 | reported | mV | offset |
| Trim residual, seven comparators | worst of 2 samples | 11.59 | 9.53 | 7.47 | 12.56 | 8 max | mV | trim |
| OTA1 DC gain | in integrator 1 | 56.7 | 56.0 | 52.4 | 61.0 | 50 min | dB | ota1 |
| OTA1 loop UGF | in integrator 1 | 930 | 996 | 635 | 1233 | 350 min | MHz | ota1 |
| OTA1 phase margin | in integrator 1 | 71.0 | 64.2 | 82.9 | 61.6 | 55 min | deg | ota1 |
| OTA1 CM phase margin | in integrator 1 | 61.1 | 64.6 | 62.0 | 59.7 | 45 min | deg | ota1 |
| OTA2 loop UGF | in integrator 2 with the quantizer | 523 | 474 | 390 | 679 |  | MHz | ota2 |
| OTA2 phase margin | in integrator 2 with the quantizer | 63.2 | 64.9 | 69.5 | 56.6 | 45 min | deg | ota2 |
| OTA2 CM phase margin | in integrator 2 with the quantizer | 68.0 | 72.0 | 70.5 | 64.6 | 45 min | deg | ota2 |
| Input noise density | 1 MHz, idle code, .noise estimate | 31.7 | 31.2 | 35.3 | 28.5 | 40 max | nV/rtHz | noise |
| Bias loop phase margin |  | 84.2 | 84.4 | 85.8 | 82.4 | 45 min | deg | bias |
| Start-up settling | supply ramp to 1 % of I_ref and both common modes | 1.31 | 1.83 | 1.61 | 1.06 | 10 max | us | startup |
tt hold {'v1_held': '0.0051392', 'v2_held': '7.6184e-05', 'v1_peak': '0.2258', 'v2_peak': '0.19346', 't1_settled': '1.5718e-08', 't2_settled': '1.6929e-08', 'v2_plus_plus': '0.0002259', 'v2_plus_minus': '-7.4128e-05', 'v2_minus_plus': '7.4131e-05', 'v2_minus_minus': '-0.00022593', 'v1_plus_plus': '0.015234', 'v1_plus_minus': '-0.0049982', 'v1_minus_plus': '0.004998', 'v1_minus_minus': '-0.015232', 'reset_clocks': '0.737', 'v2_hold_mv': '0.22593'}
| Held quantizer input during trim | worst of four input and DAC cases | 0.23 | 0.69 | 0.36 | 0.15 | | mV | hold |
| Full scale through 50 Ohm | DAC and resonator parts at DC | 498.8 | 491.2 | 498.9 | 498.7 | | mV | dac_gain |

The noise figure is an estimate from .noise on integrator 1 with its input resistors, R_g and DAC
cells at the idle code (four ones), because ngspice has no periodic noise analysis.

## Plots

![OTA1 loop gain](ota1_loop.png)

![Start-up](startup.png)

## Not yet characterized

- SNDR, which needs the Python model.
- The trim residual of the seven comparators together misses its 8 mV row at tt, ss_cold and
  ff_cold (trim bench), while comparator 7 alone meets the offset row. The cause is not found yet.
- The drawn and extracted comparator slice, so dac_latency and the offset rows run on the
  schematic.
