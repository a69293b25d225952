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
 vref --> bias: I_ref = vref/16 kOhm --> DAC, ladder, OTAs, comparators, vcm    ladder (rppd)
 clk --> clock buffer --> latches      dhalo_trim: SAR trim search <-- d --> trim, cal, hold
```

## Results

RESULTS_TABLE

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

The tools come with the design machine image: ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD and `signoff`, with the IHP SG13G2 PDK under PDK_ROOT. Python packages are listed in
requirements.txt and installed by .ci/run into build/venv.
