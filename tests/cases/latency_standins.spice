* BIAS
.subckt dhalo_bias vdd vss vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc
vcm vcm vss {vdd/2}
rbota1 ibota1 vss 10k
rbota2 ibota2 vss 10k
rlad ilad vss 10k
rbcmp vbcmp vss 10k
rbp vbp vss 10k
rbpc vbpc vss 10k
rbn vbn vss 10k
rbnc vbnc vss 10k
.ends dhalo_bias

* QUANTIZER
* Only comparator 7 decides. Comparators 1 to 6 stay high, as they do about its trip point.
.subckt dhalo_quantizer vdd vss inp inn clk cal ilad vbn vcmq trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1
+ trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2
+ trim7_1 trim7_0 d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7
vcmq vcmq vss {1.5*vref}
vt7 t7 vcmq 96.3m
vt1 t1 vcmq -96.3m
xcmp7 vdd vss inp inn t7 t1 vcmq cal clk vbn trim7_3 trim7_2 trim7_1 trim7_0 d7 db7 dhalo_comparator
vd1 d1 vdd 0
vd2 d2 vdd 0
vd3 d3 vdd 0
vd4 d4 vdd 0
vd5 d5 vdd 0
vd6 d6 vdd 0
vdb1 db1 vss 0
vdb2 db2 vss 0
vdb3 db3 vss 0
vdb4 db4 vss 0
vdb5 db5 vss 0
vdb6 db6 vss 0
.ends dhalo_quantizer

* DAC CELL
* A high decision sinks the unit current from outp and sources it into outn.
.subckt dhalo_dac_cell vdd vss d db outp outn vbp vbpc vbn vbnc
bsink outp vss i = 4.46u * (v(d) - v(db)) / {vdd}
bsource outn vss i = -4.46u * (v(d) - v(db)) / {vdd}
.ends dhalo_dac_cell

* INTEGRATORS
* The sum nodes are held at vcm, so the DAC current flows whatever the decisions.
.subckt dhalo_integrator1 vdd vss inp inn sump sumn outp outn v2p v2n vcm hold ibias
rinp inp sump 8k
rinn inn sumn 8k
vsump sump vcm 0
vsumn sumn vcm 0
routp outp vcm 1k
routn outn vcm 1k
.ends dhalo_integrator1

.subckt dhalo_integrator2 vdd vss inp inn outp outn vcmq hold ibias
routp outp vcmq 1k
routn outn vcmq 1k
.ends dhalo_integrator2
