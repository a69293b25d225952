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
 clk --> clock buffer --> latches      dhalo_trim: SAR trim search <-- d --> trim, cal, hold
```

The loop filter is k1/(sT)^2 + k2/(sT) with k1 = 0.65, k2 = 1.4 and a resonator g = 0.02, which
puts the noise-transfer zeros near the band edge. The quantizer full scale is +-0.225 V.

## Results

Every figure below comes from the sign-off inside one clean-clone CI run of commit 1ff4014
(`.ci/run`, which runs `signoff run` on signoff/comparator.toml and signoff/dhalo.toml). The
comparator is drawn: its rows, and every deck that holds a comparator, simulate its extracted
netlist (capacitance only, parallel fingers joined). The other blocks are schematics, and the
logic rows are an RTL simulation in Icarus and the kit's OpenROAD flow on the trim logic. The
Python model is not built, so the SNDR row has no figure. The design notes give each run's
details, the schematic figures before the cell was drawn and the runs at the crossed corners.

| Row | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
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
| SNDR for a -3 dBFS tone | | model not built | | | | 56 min | dB | model |

That CI run ended in SIGNOFF FAIL for signoff/dhalo.toml, because the offset row below was not
yet on the pending list. It is listed now, and nothing else failed outside the list. The run
took 3458 s and 364 CPU minutes, over the 300 CPU minutes budgeted.

Two rows miss on the extracted comparator and stand in signoff/pending. The delay at 10 mV
misses the loop's 0.62 ns budget at ss by about 32 ps (the specification's 1.2 ns holds at every
corner). One offset sample of 80 (ff_cold, sample 15) reads 10.25 mV after trim, because its trim
search ended on the starting code, and the other 79 read at most 3.25 mV. The joined extraction
of that run also read the lag 12 ps lower at ss than Magic's own netlist of the comparator
alone, because the join wrote ng and the kit's models give a device with ng fingers the gate
fringe of one finger. The join now writes m copies of one finger and gives Magic's lag, so the
delays of that run read low (design notes, section Layout). signoff labels the rows of
signoff/dhalo.toml "schematic" in its values.csv, although their decks hold the extracted
comparator (the header of each run's cells.spice names it). The noise figure is an estimate
from .noise, because ngspice has no periodic noise analysis. Rows not yet met, and the parts not
yet built, are listed in signoff/pending.

## Using it

`signoff` is a tool this project needs: it is installed on the design machines, runs every bench
at every corner, and judges each figure against the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending
list (signoff/pending), which CI prints.

Set up a fresh design machine with two commands, the system packages and then the Python
environment (build/venv, from requirements.txt), which every later make target puts first on PATH:

    apt-get install -y make python3-venv rsync
    make setup

Run the whole modulator at the typical corner for a DC input of 250 mV (trim, 32 settling codes,
128 measured codes). It prints the seven trim codes, the mean number of ones, the DC error, the
peak quantizer input and the power:

    make modulator CORNER=tt VIN=0.25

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

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches and the scripts that read their results |
| rtl/ | trim logic (SystemVerilog), its co-simulation wrapper and testbench |
| layout/ | the comparator's layout script, its picture and the finger merge of its extraction |
| sizing/ | gm/ID and delay tables built from ngspice sweeps, and the behavioural scan of the loop coefficients (`make loop`), all written to build/sizing |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossed/ | configuration of the crossed corners, run by `make crossed` |
| doc/ | datasheet, design notes and the plan review |
| tests/ | unit tests of the project's own measurements, and planted faults |

doc/plots.py redraws the datasheet plots from `signoff sim` runs of the ota1 and startup
benches. It needs matplotlib, which .ci/run does not install.

The tools come with the design machine image: ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD, KLayout's Python module (PYTHON_EXE, for the layout script), Magic and Netgen (which
`signoff` runs for extraction and LVS) and `signoff`, with the IHP SG13G2 PDK under PDK_ROOT.
