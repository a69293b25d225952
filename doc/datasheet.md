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
other blocks are schematics. The SNDR comes from the project's error-and-noise model (model/),
which takes OTA gain and bandwidth, the RC products, the DAC's unit currents, the ladder
thresholds, the comparators' residual offsets, delay and preamplifier pole, and the input noise
density from short block simulations at the same corner and mismatch sample, and runs the loop's
state equations for 2^16 clocks. Its mean code for a DC input agrees with the transistors' to
0.22 % of full scale or better at every corner (CI run of 5fcae1d).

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

## Logic

dhalo_logic is synthesised with the kit's standard cells and sits beside the analog macro. It
holds the trim search, the overload detector and the output encoder.

| Port | Direction | Description |
|---|---|---|
| clk | input | 256 MHz clock |
| rst_n | input | asynchronous reset, active low, released through a synchronizer |
| d[6:0] | input | thermometer code from the comparators |
| done | output | trim finished |
| hold | output | integrator reset, during trim and for 2 clocks after an overload |
| cal | output | reference pairs on the centre tap, during trim |
| trim[27:0] | output | seven 4-bit trim codes |
| code[2:0] | output | registered binary code (ones count of d, so a single bubble moves it by one LSB), 0 until done |

## Start-up and trim

From reset, the logic holds both integrators in reset and moves every comparator's reference
pair to the centre tap (cal). It waits 2560 clocks (10 us) in that state, so the bias and the DAC
gate filters settle after hold and cal have risen, and then searches the seven 4-bit trim codes in
parallel, one bit every 12 clocks. done rises when the search ends, and hold and cal fall. The codes are kept until the
next reset. The input need not be zero during trim, because the held quantizer input stays below
1 mV for any input and DAC state at every corner (hold bench with the extracted comparators, CI
runs of 48cb9bd, 77b0ad0 and 5fcae1d: at most 0.69 mV, at ss_cold).

## Overload

After done, 24 equal extreme codes in a row (all seven comparators high, or all low) pulse hold for
2 clocks, which resets both integrators and keeps the trim. A continuous overload pulses hold every
26 clocks. In the model's unit tests (tests/test_model_loop.py, on the loop with the corner figures
of the coefficient scan) a -1 dBFS tone at 0.5, 2 and 7.5 MHz never trips the detector at tt and
ss_cold, and after a 300-clock burst at 1.2 FS the quantizer input is back under 1.5 FS_q within
20 clocks. Those tests run in every CI run.

## Characteristics

Figures come from the sign-off inside the clean-clone CI run of commit 5fcae1d (`signoff run` on
signoff/dhalo.toml and signoff/comparator.toml). The SNDR rows are the model's, with its block
figures simulated in that run. The full scale through 50 Ohm comes from
`signoff sim signoff/dhalo.toml dac_gain --corner CORNER` on the schematic circuits of 8c99880,
because no row runs that bench, and the DAC part of it from the model's block decks in the CI run.
Every deck that holds a comparator simulates its extracted netlist (fingers joined as m copies of
one finger). The loop runs with k1 = 0.65, k2 = 1.4 and a resonator g = 0.02, and a quantizer full
scale of +-0.225 V (ladder step 32.1 mV). Every modulator run starts from a defined state, in hold
with every latch set.

The Source column tags each figure: model, schematic, or extracted where the deck holds the
extracted comparator beside the other blocks' schematics.

| Row | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|---|---|
| SNDR, worst of 4 samples | -3 dBFS at 2 MHz, 8 MHz band, model | 61.0 | 57.5 | 58.0 | 62.5 | 56 min; 60 stretch at tt | dB | model | model |
| SNDR, nominal sample | -3 dBFS at 2 MHz, 8 MHz band, model | 61.8 | | | | 56 min | dB | model | model |
| SNDR on transistors, mean of 3 tones | -3 dBFS at 2.5, 3.5 and 4.5 MHz, 512 codes after trim, reltol 3e-4; `make tone` on the circuits of 5fcae1d, outside CI | | 57.4 | 60.6 | | 56 min on the model | dB | tone | extracted |
| Model against transistors, mean code | -250 / 0 / +250 mV | 0.10 / 0.22 / 0.16 | 0.04 / 0.00 / 0.00 | 0.22 / 0.22 / 0.14 | 0.18 / 0.00 / 0.06 | 1 max | % of FS | modulator | model and extracted |
| DC error of the 128-code mean | -250 / 0 / +250 mV | 0.22 / 0.22 / 0.00 | 0.89 / 0.00 / 0.89 | 0.22 / 0.22 / 0.00 | 0.00 / 0.00 / 0.22 | 2 max | % of FS | modulator | extracted |
| Peak quantizer input | over the 128 codes, -250 / 0 / +250 mV | 0.88 / 0.32 / 0.76 | 0.78 / 0.20 / 0.86 | 0.86 / 0.28 / 0.81 | 1.07 / 0.35 / 1.10 | 1.5 max | FS_q | modulator | extracted |
| Supply power | over the 128 codes, zero input | 7.98 | 5.18 | 5.68 | 11.79 | 10 max at tt | mW | modulator | extracted |
| Clock edge to 50 % of the DAC step | comparator 7, 10 mV, worse direction | 0.419 | 0.668 | 0.668 | 0.278 | 1.2 max; 0.62 max at ss | ns | latency | extracted |
| Delay slope against ln(overdrive) | 1, 10 and 43 mV, worse direction | 1.8 | 2.3 | 1.8 | 2.0 | 40 max | ps | latency | extracted |
| Rise-fall delay difference | worst of 1, 10 and 43 mV | 4.5 | 8.2 | 7.0 | 2.6 | 30 max | ps | latency | extracted |
| Preamplifier lag | input step to half the output step | 0.135 | 0.153 | 0.153 | 0.119 | 0.16 max | ns | preamp_step | extracted |
| Preamplifier lag, comparator alone | Magic's netlist, one device a finger | 0.135 | 0.153 | 0.153 | 0.119 | 0.16 max | ns | comparator.toml | extracted |
| Comparator offset after trim | worst of 20 samples | 3.74 | 2.75 | 3.25 | 2.25 | 8 max | mV | offset | extracted |
| Comparator offset before trim | worst of 20 samples | 17.2 | 16.3 | 18.8 | 16.8 | reported | mV | offset | extracted |
| Trim residual, seven comparators | worst of 2 samples | 5.51 | 2.50 | 3.49 | 3.50 | 8 max | mV | trim | extracted |
| Held quantizer input | worst of four input and DAC cases | 0.23 | 0.69 | 0.36 | 0.15 | 1 max | mV | hold | extracted |
| Reset of both integrators | hold to within 2 mV | 0.73 | 1.02 | 0.96 | 0.67 | 2 max | clocks | hold | extracted |
| Saturation margin, smallest | OTAs, ladder copy, comparator 7 | 6.1 | 32.5 | 2.0 | 3.9 | 0 min | mV | headroom_core | extracted |
| OTA1 DC gain | in integrator 1 | 56.7 | 56.0 | 52.4 | 61.0 | 50 min | dB | ota1 | schematic |
| OTA1 loop UGF | in integrator 1 | 930 | 996 | 635 | 1232 | 350 min | MHz | ota1 | schematic |
| OTA1 phase margin | in integrator 1 | 71.0 | 64.2 | 82.9 | 61.6 | 55 min | deg | ota1 | schematic |
| OTA1 CM phase margin | in integrator 1 | 61.1 | 64.6 | 62.0 | 59.7 | 45 min | deg | ota1 | schematic |
| OTA1 DC gain, worst of 4 samples | in integrator 1, outputs servoed to balance | 56.3 | 55.5 | 52.0 | 60.4 | 50 min | dB | ota1 | schematic |
| OTA1 loop UGF, worst of 4 samples | in integrator 1 | 902 | 955 | 618 | 1195 | 350 min | MHz | ota1 | schematic |
| OTA1 phase margin, worst of 4 samples | in integrator 1 | 69.2 | 62.0 | 81.8 | 59.8 | 55 min | deg | ota1 | schematic |
| OTA1 CM phase margin, worst of 4 samples | in integrator 1 | 61.1 | 64.5 | 62.0 | 59.6 | 45 min | deg | ota1 | schematic |
| OTA2 loop UGF | in integrator 2 with the quantizer | 622 | 567 | 462 | 807 |  | MHz | ota2 | schematic |
| OTA2 phase margin | in integrator 2 with the quantizer | 60.5 | 62.0 | 67.9 | 53.2 | 45 min | deg | ota2 | schematic |
| OTA2 CM phase margin | in integrator 2 with the quantizer | 67.1 | 71.2 | 69.3 | 63.8 | 45 min | deg | ota2 | schematic |
| Input noise density | 1 MHz, idle code, .noise estimate | 31.7 | 31.2 | 35.3 | 28.5 | 40 max | nV/rtHz | noise | schematic |
| Bias loop phase margin |  | 86.0 | 86.2 | 87.3 | 84.8 | 45 min | deg | bias | schematic |
| Start-up settling | supply ramp to 1 % of I_ref and both common modes | 1.53 | 2.19 | 1.95 | 1.22 | 10 max | us | startup | schematic |
| Comparator area | drawn cell | 9009 | | | | | um2 | comparator.toml | layout |
| Logic bench failures, unknown outputs | RTL | 0, 0 | | | | 0 | | logic | RTL |
| Flow violations, slack slow and fast | 5 % derate | 0, 0.169, 0.115 | | | | 0, 0 min | ns | flow | routed |
| Full scale through 50 Ohm | DAC and resonator parts at DC, schematic, 8c99880 | 498.8 | 491.2 | 498.9 | 498.6 | | mV | dac_gain | schematic |
| DAC full scale, (R_in + 50 Ohm) x sum of unit steps | model block deck, tt nominal and range of 4 samples | 488.5; 487.5 to 490.5 | 480.1 to 483.1 | 487.9 to 491.1 | 487.1 to 490.0 | | mV | model | schematic, model's block deck |

The delay at 10 mV misses the loop's 0.62 ns budget at ss (the specification's 1.2 ns holds at
every corner), and signoff/pending lists it.

The SNDR on transistors comes from `make tone` (section Tone on transistors of the design notes):
the whole modulator with the extracted comparators and the co-simulated trim, no device noise and
no mismatch, at reltol 3e-4, on the circuits of 5fcae1d. At ss_cold it reads 59.46, 53.46 and
59.15 dB at 2.5, 3.5 and 4.5 MHz, a mean of 57.4 dB; at ss_hot 62.93, 58.95 and 59.79 dB, a mean
of 60.6 dB. A record of 512 codes moves by several dB with the tone's phase: over eight phases of
the 2.5 MHz tone ss_cold reads 53.8 to 61.4 dB, a mean of 58.1 dB, against 59.5 dB in the model's
noiseless loop at the same phases (runs of the bench with its phase set, outside CI).

The noise figure is an estimate from .noise on integrator 1 with its input resistors, R_g and DAC
cells at the idle code (four ones), because ngspice has no periodic noise analysis. The model adds
the same density, simulated at its corner and sample, as white noise at the input, so its SNDR
holds the noise as that estimate.

## Plots

The first three plots are drawn by doc/model_plots.py from the CI run of 5fcae1d. The spectrum and
the SNDR sweep are the model's, at tt sample 1 and at the worst corner and sample of the run
(ss_cold sample 2), with the block figures that the run simulated. The DC transfer is the
transistors' mean over 128 codes after trim, with the extracted comparator, beside the model's
mean at the same corner and input.

![Output spectrum](spectrum.png)

![SNDR against input amplitude](sndr_amplitude.png)

![DC transfer](dc_transfer.png)

The OTA1 loop gain and the start-up are drawn by doc/plots.py from `signoff sim signoff/dhalo.toml`
ota1 and startup runs on the circuits of commit 37bc24a, schematic.

![OTA1 loop gain](ota1_loop.png)

![Start-up](startup.png)

## Layout

The comparator slice is 9009 um2, clean in the kit's KLayout DRC and matched in LVS
(`signoff run signoff/comparator.toml` in the CI run of 5fcae1d). Its extracted wiring sums to
500 fF (the 464 capacitors of the extracted netlist of 5fcae1d). The design notes describe its
floorplan. The picture is drawn from the GDS of 9b22632, whose layout 5fcae1d keeps, by
layout/plot.py.

![Comparator layout](comparator_layout.png)
