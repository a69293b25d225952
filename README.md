# DHALO

DHALO is the receive-path ADC modulator of a wireline PHY on IHP SG13G2: a second-order
continuous-time delta-sigma modulator with a 3-bit flash quantizer, clocked at 256 MHz and
converting an 8 MHz band. Each of the seven comparators carries a 4-bit offset-trim current DAC
in its preamplifier, set at start-up by a successive-approximation search in the trim logic. It
runs on sg13_lv devices from 1.08 to 1.32 V over -20 to 85 C, with a full scale of +-500 mV
differential. Clock and reference (vref = 0.5 V) come from outside.

```
                 +------<-- R_g (resonator) <------------+
                 v                                       |
 inp,inn --R_in--+-[ OTA1 | C1 ]--R2--[ OTA2 | Rz+C2 ]--+--> 7 x comparator --> d[7:1]
                 |                                       |    (trim DAC, SR)      |
                 +------<-- DAC: 7 cascoded unit cells <-+------------------------+
 vref --> bias: I_ref = vref/R_ref, R_ref = 2(1+g)R_in --> DAC, ladder, OTAs, comparators, vcm
 clk --> clock buffer --> latches      dhalo_logic: trim search, overload, encoder <-- d --> trim, cal, hold, code
```

The loop filter is k1/(sT)^2 + k2/(sT) with k1 = 0.65, k2 = 1.4 and a resonator g = 0.02, which
puts the noise-transfer zeros near the band edge. The quantizer full scale is +-0.225 V.

## Results

Every figure below comes from the sign-off inside one clean-clone CI run of commit 5fcae1d
(`.ci/run`, which runs `signoff run` on signoff/comparator.toml and signoff/dhalo.toml). The
comparator is drawn: its rows, and every deck that holds a comparator, simulate its extracted
netlist (capacitance only, parallel fingers joined as m copies of one finger). The other blocks are
schematics. The SNDR rows come from the Python model, which takes its figures from short block
decks at the same corner and mismatch sample, and the agreement row compares the model's mean code
with the transistors' at the same corner and input. The logic rows are an RTL simulation in Icarus
and the kit's OpenROAD flow. The design notes give each run's details, the schematic figures
before the cell was drawn and the runs at the crossed corners.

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

signoff/comparator.toml ended in SIGNOFF PASS and signoff/dhalo.toml in SIGNOFF OPEN, with every
failure on the pending list. The four planted faults of signoff/dhalo.toml were caught. The run
took 2182 s and 236 CPU minutes, within the 60 minutes and 300 CPU minutes budgeted.

One row misses on the extracted comparator and stands in signoff/pending after three recorded
attempts: the delay at 10 mV misses the loop's 0.62 ns budget at ss by 48 ps (the
specification's 1.2 ns holds at every corner, and the model's SNDR at ss takes the measured delay).
The whole modulator on transistors (`make tone` at reltol 3e-4 on the circuits of 5fcae1d,
outside CI) reads a mean of 57.4 dB at ss_cold and 60.6 dB at ss_hot over three tones; one
512-code record moves by several dB with the tone's phase, and at the modulator bench's 1e-3 the
spectrum was not settled (design notes, Tone on transistors).
The stretch SNDR row (60 dB at tt) is met at 61.0 dB. signoff labels the rows of signoff/dhalo.toml
"schematic" in its values.csv, although their decks hold the extracted comparator (the header of
each run's cells.spice names it). The noise figure is an estimate from .noise, because ngspice has
no periodic noise analysis. Rows not yet met are listed in signoff/pending.

## Using it

`signoff` is a tool this project needs: it is installed on the design machines, runs every bench
at every corner, and judges each figure against the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending
list (signoff/pending), which CI prints.

Set up a fresh design machine with two commands, the system packages and then the Python
environment (build/venv, from requirements.txt), which every later make target puts first on PATH:

    apt-get install -y make python3-venv rsync
    make setup

Run the whole modulator at the typical corner for a DC input of 250 mV (trim, 16 settling codes,
128 measured codes, then the model at the same corner and input). It prints the seven trim codes,
the mean number of ones, the DC error, the peak quantizer input, the power and the model's mean
with its agreement:

    make modulator CORNER=tt VIN=0.25

Run the model at the typical corner and its four mismatch samples. Each run simulates its block
decks at the corner and sample (about two CPU minutes), then 2^16 clocks of the loop, and prints
the block figures, the residual offsets, the DAC full scale and sndr_db:

    make model CORNER=tt

Draw the comparator (build/layout/dhalo_comparator.gds) and extract it, which `make test` does
before the sign-off:

    make layout

Build everything from source, run the unit tests and sign off every configuration
(signoff/dhalo.toml for the modulator, signoff/comparator.toml for the drawn comparator alone):

    make test

Run each block's shortest bench and the modulator at -250 and +250 mV at the crossed corners
(slow transistors with low RC, fast transistors with high RC, slow at 1.32 V and 85 C, fast at
1.08 V and 85 C). These runs take about three CPU hours, stay outside CI and write their logs to
build/crossed:

    make crossed

Run the whole modulator on transistors with a -3 dBFS tone at 2.5, 3.5 and 4.5 MHz (5, 7 and 9
periods in 512 codes) at ss_cold and ss_hot. Each run trims, settles for 16 codes and measures 512,
takes about 25 minutes of one core and writes its folder and log to build/tone. These runs stay
outside CI. The summary gives each tone's SNDR over 8 MHz (Hann window, the tone in its three bins)
and the mean of the three tones at each corner:

    make tone JOBS=6

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches and the scripts that read their results |
| rtl/ | quantizer logic (SystemVerilog: trim search, overload detector, encoder), its co-simulation wrapper and testbenches |
| model/ | the error-and-noise model: the loop's state equations, its block decks and the model bench |
| layout/ | the comparator's layout script, its picture and the finger merge of its extraction |
| sizing/ | gm/ID and delay tables built from ngspice sweeps, and the scan of the loop coefficients on the model's equations (`make loop`), all written to build/sizing |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossed/ | configuration of the crossed corners, run by `make crossed` |
| tone/ | configuration of the tone runs and the script that sums them up, run by `make tone` |
| doc/ | datasheet, design notes and the plan review |
| tests/ | unit tests of the project's own measurements, and planted faults |

doc/plots.py redraws the datasheet plots from `signoff sim` runs of the ota1 and startup
benches, and doc/model_plots.py the spectrum, SNDR and DC transfer plots from a whole sign-off run
(build/signoff/dhalo). Both need matplotlib, which .ci/run does not install.

The tools come with the design machine image: ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD, KLayout's Python module (PYTHON_EXE, for the layout script), Magic and Netgen (which
`signoff` runs for extraction and LVS) and `signoff`, with the IHP SG13G2 PDK under PDK_ROOT.
