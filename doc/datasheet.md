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
1 mV for any input and DAC state at every corner (hold bench with the extracted comparators, CI
run of 48cb9bd: at most 0.69 mV, at ss_cold).

## Characteristics

Figures come from the sign-off inside the clean-clone CI run of commit 48cb9bd (`signoff run` on
signoff/dhalo.toml and signoff/comparator.toml), except the full scale, which comes from
`signoff sim signoff/dhalo.toml dac_gain --corner CORNER` on the schematic circuits of 8c99880,
because no row runs that bench. Every deck that holds a comparator simulates its extracted
netlist (fingers joined as m copies of one finger). The loop runs with k1 = 0.65, k2 = 1.4 and a
resonator g = 0.02, and a quantizer full scale of +-0.225 V (ladder step 32.1 mV). Every modulator
run starts from a defined state, in hold with every latch set.

| Row | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| DC error of the 128-code mean | -250 / 0 / +250 mV | 0.22 / 0.00 / 0.00 | 0.67 / 0.00 / 0.89 | 0.22 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 2 max | % of FS | modulator |
| Peak quantizer input | over the 128 codes, -250 / 0 / +250 mV | 0.83 / 0.11 / 0.76 | 0.87 / 0.17 / 0.85 | 0.71 / 0.28 / 0.80 | 1.17 / 0.34 / 1.07 | 1.5 max | FS_q | modulator |
| Supply power | over the 128 codes, zero input | 7.63 | 5.13 | 5.58 | 10.76 | 10 max at tt | mW | modulator |
| Clock edge to 50 % of the DAC step | comparator 7, 10 mV, worse direction | 0.423 | 0.688 | 0.682 | 0.280 | 1.2 max; 0.62 max at ss | ns | latency |
| Delay slope against ln(overdrive) | 1, 10 and 43 mV, worse direction | 6.8 | 29.0 | 21.0 | 3.5 | 40 max | ps | latency |
| Rise-fall delay difference | worst of 1, 10 and 43 mV | 3.6 | 5.7 | 5.7 | 2.7 | 30 max | ps | latency |
| Preamplifier lag | input step to half the output step | 0.131 | 0.149 | 0.148 | 0.115 | 0.16 max | ns | preamp_step |
| Preamplifier lag, comparator alone | Magic's netlist, one device a finger | 0.131 | 0.149 | 0.148 | 0.115 | 0.16 max | ns | comparator.toml |
| Comparator offset after trim | worst of 20 samples | 2.25 | 3.75 | 3.24 | 2.25 | 8 max | mV | offset |
| Comparator offset before trim | worst of 20 samples | 18.2 | 18.8 | 20.3 | 16.8 | reported | mV | offset |
| Trim residual, seven comparators | worst of 2 samples | 5.50 | 3.50 | 2.50 | 3.51 | 8 max | mV | trim |
| Held quantizer input | worst of four input and DAC cases | 0.23 | 0.69 | 0.36 | 0.15 | 1 max | mV | hold |
| Reset of both integrators | hold to within 2 mV | 0.73 | 1.02 | 0.96 | 0.67 | 2 max | clocks | hold |
| Saturation margin, smallest | OTAs, ladder copy, comparator 7 | 6.1 | 32.5 | 2.0 | 3.9 | 0 min | mV | headroom_core |
| OTA1 DC gain | in integrator 1 | 56.7 | 56.0 | 52.4 | 61.0 | 50 min | dB | ota1 |
| OTA1 loop UGF | in integrator 1 | 930 | 996 | 635 | 1232 | 350 min | MHz | ota1 |
| OTA1 phase margin | in integrator 1 | 71.0 | 64.2 | 82.9 | 61.6 | 55 min | deg | ota1 |
| OTA1 CM phase margin | in integrator 1 | 61.1 | 64.6 | 62.0 | 59.7 | 45 min | deg | ota1 |
| OTA2 loop UGF | in integrator 2 with the quantizer | 622 | 567 | 462 | 807 |  | MHz | ota2 |
| OTA2 phase margin | in integrator 2 with the quantizer | 60.4 | 61.9 | 67.9 | 53.1 | 45 min | deg | ota2 |
| OTA2 CM phase margin | in integrator 2 with the quantizer | 67.1 | 71.2 | 69.3 | 63.8 | 45 min | deg | ota2 |
| Input noise density | 1 MHz, idle code, .noise estimate | 31.7 | 31.2 | 35.3 | 28.5 | 40 max | nV/rtHz | noise |
| Bias loop phase margin |  | 86.0 | 86.2 | 87.3 | 84.8 | 45 min | deg | bias |
| Start-up settling | supply ramp to 1 % of I_ref and both common modes | 1.53 | 2.19 | 1.95 | 1.22 | 10 max | us | startup |
| Comparator area | drawn cell | 10194 | | | | | um2 | comparator.toml |
| Trim logic bench failures, unknown outputs | RTL | 0, 0 | | | | 0 | | logic |
| Flow violations, slack slow and fast | 5 % derate | 0, 0.185, 0.102 | | | | 0, 0 min | ns | flow |
| Full scale through 50 Ohm | DAC and resonator parts at DC, schematic, 8c99880 | 498.8 | 491.2 | 498.9 | 498.6 | | mV | dac_gain |

The delay at 10 mV misses the loop's 0.62 ns budget at ss (the specification's 1.2 ns holds at
every corner), and signoff/pending lists it.

The noise figure is an estimate from .noise on integrator 1 with its input resistors, R_g and DAC
cells at the idle code (four ones), because ngspice has no periodic noise analysis.

## Plots

Drawn by doc/plots.py from `signoff sim signoff/dhalo.toml` ota1 and startup runs on the circuits
of commit 37bc24a, schematic.

![OTA1 loop gain](ota1_loop.png)

![Start-up](startup.png)

## Not yet characterized

- SNDR, which needs the Python model.
- The full scale on the extracted comparator.

## Layout

The comparator slice is 10194 um2, clean in the kit's KLayout DRC and matched in LVS
(`signoff run signoff/comparator.toml` in the CI run of 48cb9bd). Its extracted wiring sums to
554 fF (capacitors of the extracted netlist of that commit). The design notes describe its
floorplan. The picture is drawn from the GDS of that commit by layout/plot.py.

![Comparator layout](comparator_layout.png)
