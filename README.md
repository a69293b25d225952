# DHALO

DHALO is the receive-path ADC modulator of a wireline PHY on IHP SG13G2: a second-order
continuous-time delta-sigma modulator with a 3-bit flash quantizer, clocked at 256 MHz and
converting an 8 MHz band. Each of the seven comparators carries a 4-bit offset-trim current DAC
in its preamplifier, set at start-up by a successive-approximation search in the trim logic. It
runs on sg13_lv devices from 1.08 to 1.32 V over -20 to 85 C, with a full scale of +-500 mV
differential. Clock and reference (vref = 0.5 V) come from outside.

```
 inp,inn --R_in--+-[ OTA1 | C1 ]--R2--[ OTA2 | Rz+C2 ]--+--> 7 x comparator --> d[7:1]
                 |                                       |    (trim DAC, SR)      |
                 +------<-- DAC: 7 cascoded unit cells <-+------------------------+
 vref --> bias: I_ref = vref/2R_in   --> DAC, ladder, OTAs, comparators, vcm    ladder (rppd)
 clk --> clock buffer --> latches      dhalo_trim: SAR trim search <-- d --> trim, cal, hold
```

## Results

Every figure below comes from `signoff sim signoff/dhalo.toml BENCH` on this version of the
project. The analog figures are from the schematic with estimated wire loads; the logic row is
an RTL simulation in Icarus and the flow row is the kit's OpenROAD flow on the trim logic. Nothing is drawn or
extracted yet, and the Python model is not built, so the SNDR row has no figure.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| DC error of the 128-code mean at -250 / 0 / +250 mV (% of FS) | 2 max | 0.45 / 0.22 / 0.22 | 5.58 / 0.22 / 5.58 | 0.00 / 0.22 / 0.45 | 0.22 / 0.00 / 0.45 | modulator |
| Power (mW) | 10 max | 5.10 | | | | modulator |
| Clock edge to 50 % of the DAC step (ns) | 1.2 max | 0.52 | 0.92 | 0.87 | 0.34 | latency |
| Comparator offset after trim, worst of 20 samples (mV) | 8 max | 3.50 | | | | offset |
| OTA1 DC gain (dB) | 50 min | 59.1 | 58.3 | 54.7 | 63.5 | ota1 |
| OTA1 loop UGF (MHz) | 350 min | 841 | 945 | 680 | 997 | ota1 |
| OTA1 phase margin (deg) | 55 min | 66.0 | 60.6 | 72.3 | 60.8 | ota1 |
| OTA1 CM phase margin (deg) | 45 min | 53.4 | 56.8 | 54.5 | 51.7 | ota1 |
| OTA2 phase margin (deg) | 45 min | 54.7 | 56.4 | 60.4 | 49.0 | ota2 |
| OTA2 CM phase margin (deg) | 45 min | 65.8 | 70.6 | 68.5 | 61.9 | ota2 |
| Input noise at 1 MHz, .noise estimate (nV/rtHz) | 40 max | 30.6 | 30.5 | 34.3 | 27.2 | noise |
| Bias loop phase margin (deg) | 45 min | 84.2 | 84.4 | 85.8 | 82.5 | bias |
| Start-up settling (us) | 10 max | 1.32 | 2.90 | 1.62 | 1.06 | startup |
| Trim logic bench failures and unknown outputs | 0 | 0 and 0 | | | | logic |
| Flow violations, slack at slow and fast corners (ns) | 0, 0 min | 0, 0.185, 0.102 | | | | flow |
| SNDR for a -3 dBFS tone (dB) | 56 min | model not built | | | | model |

The DC error at ss_cold misses the 2 % limit at +-250 mV with a stable loop, and is on the
pending list while its cause is found. The offset row was run at tt only here; CI runs it at all four corners. The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis. Rows not yet met, and the
parts not yet built, are listed in signoff/pending.

## Using it

`signoff` is a tool this project needs: it is installed on the design machines, runs every bench
at every corner, and judges each figure against the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending
list (signoff/pending), which CI prints.

Run the whole modulator at the typical corner for a DC input of 250 mV (trim, 64 settling codes,
128 measured codes); it prints the mean number of ones, the DC error and the power:

    make modulator CORNER=tt VIN=0.25

Build everything from source, run the unit tests and sign off every configuration:

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches and the scripts that read their results |
| rtl/ | trim logic (SystemVerilog), its co-simulation wrapper and testbench |
| sizing/ | gm/ID and delay tables built from ngspice sweeps (written to build/sizing) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes and the plan review |
| tests/ | unit tests of the project's own measurements |

doc/plots.py redraws the datasheet plots from `signoff sim` runs of the ota1 and startup
benches; it needs matplotlib, which .ci/run does not install.

The tools come with the design machine image: ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD and `signoff`, with the IHP SG13G2 PDK under PDK_ROOT. Python packages are listed in
requirements.txt and installed by .ci/run into build/venv.
