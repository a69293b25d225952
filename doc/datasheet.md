# DHALO datasheet

DHALO is a second-order continuous-time delta-sigma ADC modulator with a 3-bit flash quantizer,
for the receive path of a wireline PHY on IHP SG13G2. It samples at 256 MHz and converts an 8 MHz
band (oversampling ratio 16). The loop filter is two active-RC integrators on two-stage Miller
OTAs, with a resistor in series with the second capacitor for excess-delay compensation. Each of
the seven comparators has a 4-bit offset-trim current DAC in its preamplifier, set at start-up by
a successive-approximation search in the trim logic. The feedback DAC is current steering, with
cascoded unit cells whose current is vref across an rppd resistor matched to the input resistors.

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

Figures are from the schematic, by `signoff sim signoff/dhalo.toml BENCH --corner CORNER` on this
version of the circuits. The loop runs with k1 = 0.57 and k2 = 1.2 and a quantizer full scale
of +-0.225 V (ladder step 32.1 mV).

| Parameter | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| DC error of the 128-code mean | -250 / 0 / +250 mV | 0.45 / 0.22 / 0.22 | 5.58 / 0.22 / 5.58 | 0.00 / 0.22 / 0.45 | 0.22 / 0.00 / 0.45 | 2 max | % of FS | modulator |
| Supply power | over the 128 codes, three inputs | 5.10 | 3.72 | 4.07 | 6.42 | 10 max at tt | mW | modulator |
| Clock edge to 50 % of the DAC step | comparator 7, 10 mV overdrive | 0.52 | 0.92 | 0.87 | 0.34 | 1.2 max | ns | latency |
| Comparator offset after trim | worst of 20 samples | 3.50 | | | | 8 max | mV | offset |
| Comparator offset before trim | worst of 20 samples | 36.5 | | | | reported | mV | offset |
| OTA1 DC gain | in integrator 1 | 59.1 | 58.3 | 54.7 | 63.5 | 50 min | dB | ota1 |
| OTA1 loop UGF | in integrator 1 | 841 | 945 | 680 | 997 | 350 min | MHz | ota1 |
| OTA1 phase margin | in integrator 1 | 66.0 | 60.6 | 72.3 | 60.8 | 55 min | deg | ota1 |
| OTA1 CM phase margin | in integrator 1 | 53.4 | 56.8 | 54.5 | 51.7 | 45 min | deg | ota1 |
| OTA2 loop UGF | in integrator 2 with the quantizer | 548 | 525 | 443 | 657 | | MHz | ota2 |
| OTA2 phase margin | in integrator 2 with the quantizer | 54.7 | 56.4 | 60.4 | 49.0 | 45 min | deg | ota2 |
| OTA2 CM phase margin | in integrator 2 with the quantizer | 65.8 | 70.6 | 68.5 | 61.9 | 45 min | deg | ota2 |
| Input noise density | 1 MHz, idle code, .noise estimate | 30.6 | 30.5 | 34.3 | 27.2 | 40 max | nV/rtHz | noise |
| Bias loop phase margin | | 84.2 | 84.4 | 85.8 | 82.5 | 45 min | deg | bias |
| Start-up settling | supply ramp to 1 % of I_ref and both common modes | 1.32 | 2.90 | 1.62 | 1.06 | 10 max | us | startup |
| Held quantizer input during trim | worst of four input and DAC cases | 0.38 | 0.96 | 0.58 | 0.25 | | mV | hold |
| Full scale through 50 Ohm | from the bias and one DAC cell at DC | 498.4 | 491.0 | 498.7 | 498.2 | | mV | dac_gain |

The noise figure is an estimate from .noise on integrator 1 with its input resistors and DAC cells
at the idle code (four ones), because ngspice has no periodic noise analysis. The offset rows were
run at tt only for this sheet.

## Plots

![OTA1 loop gain](ota1_loop.png)

![Start-up](startup.png)

## Not yet characterized

- SNDR, which needs the Python model.
- The drawn and extracted comparator slice, so dac_latency and the offset rows run on the
  schematic.
