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

The loop filter is k1/(sT)^2 + k2/(sT) with k1 = 0.65, k2 = 1.8 and a resonator g = 0.02, which
puts the noise-transfer zeros near the band edge. The quantizer full scale is +-0.225 V.

## Results

Every figure below comes from `signoff sim signoff/dhalo.toml BENCH --corner CORNER` on commit
10e2901, from the schematic with estimated wire loads. The logic row is an RTL simulation in
Icarus and the flow row is the kit's OpenROAD flow on the trim logic, both run by `signoff sim`
on the same RTL. Nothing is drawn or extracted yet, and the Python model is not built, so the SNDR
row has no figure. The design notes give each run's details and the runs at the crossed corners.

| Row | Condition | tt | ss_cold | ss_hot | ff_cold | Limit | Unit | Bench |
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
| Trim logic bench failures, unknown outputs | RTL | 0, 0 | | | | 0 | | logic |
| Flow violations, slack slow and fast | 5 % derate | 0, 0.185, 0.102 | | | | 0, 0 min | ns | flow |
| SNDR for a -3 dBFS tone | | model not built | | | | 56 min | dB | model |

The trim residual misses its 8 mV row at tt, ss_cold and ff_cold. Every comparator of the
quantizer trips about 5 % inside its ladder threshold once the seven comparators of the second
cut share the input and the ladder, while comparator 7 alone stays within 3.7 mV after trim. The
cause is not found yet, and the row stands in the pending list. A modulator run takes 13 to 16 CPU
minutes, over its budget of 15 at ff_cold. The noise figure is an estimate from .noise, because
ngspice has no periodic noise analysis. Rows not yet met, and the parts not yet built, are listed
in signoff/pending.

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

Build everything from source, run the unit tests and sign off every configuration:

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
| sizing/ | gm/ID and delay tables built from ngspice sweeps (written to build/sizing) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossed/ | configuration of the crossed corners, run by `make crossed` |
| doc/ | datasheet, design notes and the plan review |
| tests/ | unit tests of the project's own measurements, and planted faults |

doc/plots.py redraws the datasheet plots from `signoff sim` runs of the ota1 and startup
benches. It needs matplotlib, which .ci/run does not install.

The tools come with the design machine image: ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD and `signoff`, with the IHP SG13G2 PDK under PDK_ROOT.
