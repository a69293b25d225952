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

Every figure below comes from the sign-off inside the clean-clone CI run of commit 8c99880
(`.ci/run`, which runs `signoff run signoff/dhalo.toml`), from the schematic with estimated wire
loads. The logic row is an RTL simulation in Icarus and the flow row is the kit's OpenROAD flow on
the trim logic, both run by the same sign-off on the same RTL. Nothing is drawn or extracted yet, and the Python model is not built, so the SNDR
row has no figure. The design notes give each run's details and the runs at the crossed corners.

| Row | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
|---|---|---|---|---|---|---|---|---|
| DC error of the 128-code mean | -250 / 0 / +250 mV | 0.22 / 0.00 / 0.22 | 0.89 / 0.00 / 0.89 | 0.00 / 0.00 / 0.00 | 0.45 / 0.00 / 0.00 | 2 max | % of FS | modulator |
| Peak quantizer input | over the 128 codes, -250 / 0 / +250 mV | 0.77 / 0.32 / 0.78 | 0.78 / 0.20 / 0.77 | 0.70 / 0.07 / 0.80 | 1.04 / 0.29 / 1.09 | 1.5 max | FS_q | modulator |
| Supply power | over the 128 codes, zero input | 7.21 | 4.92 | 5.37 | 9.96 | 10 max at tt | mW | modulator |
| Clock edge to 50 % of the DAC step | comparator 7, 10 mV, worse direction | 0.367 | 0.583 | 0.581 | 0.248 | 1.2 max; 0.62 max at ss | ns | latency |
| Delay slope against ln(overdrive) | 1, 10 and 43 mV, worse direction | 11.6 | 25.0 | 21.2 | 10.4 | 40 max | ps | latency |
| Rise-fall delay difference | worst of 1, 10 and 43 mV | 1.5 | 7.8 | 3.4 | 4.3 | 30 max | ps | latency |
| Preamplifier lag | input step to half the output step | 0.131 | 0.152 | 0.150 | 0.114 | 0.16 max | ns | preamp_step |
| Preamplifier gain | 40 mV step | 3.14 | 3.62 | 2.79 | 3.42 |  |  | preamp_step |
| Comparator offset after trim | worst of 20 samples | 3.25 | 3.75 | 3.25 | 2.25 | 8 max | mV | offset |
| Comparator offset before trim | worst of 20 samples | 17.3 | 17.7 | 18.8 | 16.2 | reported | mV | offset |
| Trim residual, seven comparators | worst of 2 samples | 3.52 | 4.51 | 3.51 | 3.52 | 8 max | mV | trim |
| OTA1 DC gain | in integrator 1 | 56.7 | 56.0 | 52.4 | 61.0 | 50 min | dB | ota1 |
| OTA1 loop UGF | in integrator 1 | 930 | 996 | 635 | 1232 | 350 min | MHz | ota1 |
| OTA1 phase margin | in integrator 1 | 71.0 | 64.2 | 82.9 | 61.6 | 55 min | deg | ota1 |
| OTA1 CM phase margin | in integrator 1 | 61.2 | 64.6 | 62.0 | 59.7 | 45 min | deg | ota1 |
| OTA2 loop UGF | in integrator 2 with the quantizer | 619 | 564 | 461 | 802 |  | MHz | ota2 |
| OTA2 phase margin | in integrator 2 with the quantizer | 61.5 | 63.0 | 68.7 | 54.4 | 45 min | deg | ota2 |
| OTA2 CM phase margin | in integrator 2 with the quantizer | 67.1 | 71.2 | 69.3 | 63.8 | 45 min | deg | ota2 |
| Input noise density | 1 MHz, idle code, .noise estimate | 31.7 | 31.2 | 35.3 | 28.5 | 40 max | nV/rtHz | noise |
| Bias loop phase margin |  | 86.0 | 86.2 | 87.3 | 84.8 | 45 min | deg | bias |
| Start-up settling | supply ramp to 1 % of I_ref and both common modes | 1.54 | 2.19 | 1.95 | 1.22 | 10 max | us | startup |
| Trim logic bench failures, unknown outputs | RTL | 0, 0 | | | | 0 | | logic |
| Flow violations, slack slow and fast | 5 % derate | 0, 0.185, 0.102 | | | | 0, 0 min | ns | flow |
| SNDR for a -3 dBFS tone | | model not built | | | | 56 min | dB | model |

The trim residual of the seven comparators together is at most 4.51 mV. It missed its row (up to
12.6 mV on commit 10e2901, schematic, trim bench) until the ladder went to four times I_ref: with
the ladder at I_ref / 2, the charge that comparators far from balance put on the taps had not
settled by the decision. With k2 at 1.8, a modulator run at ff_cold and +250 mV with the tolerance
tightened to reltol 3e-4 settled into a cycle of four codes and read a quantizer peak of 1.57 FS_q.
With k2 at 1.4 the same comparison at every corner (schematic, `signoff sim`, outside CI) reads
the same means as this CI run and a peak of at most 0.92 FS_q. In this CI run each modulator run
took 652 to 1006 s of wall time (the first eight while three runs outside CI shared the eight
cores for about ten minutes), and the whole of .ci/run 2536 s and 233 CPU minutes. The noise figure is an estimate from .noise, because ngspice has no periodic noise
analysis. Rows not yet met, and the parts not yet built, are listed in signoff/pending.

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
OpenROAD and `signoff`, with the IHP SG13G2 PDK under PDK_ROOT.
