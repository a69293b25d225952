.subckt dhalo_modulator vdd vss inp inn vref vcm clk cal hold trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2 trim7_1 trim7_0 d1 d2 d3 d4 d5 d6 d7

* BIAS
xbias vdd vss vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias

* LOOP FILTER
xint1 vdd vss inp inn sump sumn v1p v1n v2p v2n vcm hold ibota1 dhalo_integrator1
xint2 vdd vss v1p v1n v2p v2n vcmq hold ibota2 dhalo_integrator2

* QUANTIZER AND FEEDBACK DAC
xquant vdd vss v2p v2n clk cal ilad vbcmp vcmq trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2 trim7_1 trim7_0 d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 dhalo_quantizer
xdac vdd vss d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 sump sumn vbp vbpc vbn vbnc dhalo_dac

* WIRE LOADS
xcp1 sump vss cparasitic c=15f $ DAC bus to the OTA1 input
xcp2 sumn vss cparasitic c=15f $ matches xcp1
xcp3 v1p vss cparasitic c=10f $ integrator 1 to integrator 2
xcp4 v1n vss cparasitic c=10f $ integrator 1 to integrator 2
xcp5 v2p vss cparasitic c=20f $ runs past seven comparators
xcp6 v2n vss cparasitic c=20f $ matches xcp5
xcp7 vcm vss cparasitic c=10f $ common-mode line to OTA1 and the input pins
xcp8 vcmq vss cparasitic c=10f $ centre tap to OTA2
xcpd1 d1 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb1 db1 vss cparasitic c=8f $ matches the d line
xcpd2 d2 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb2 db2 vss cparasitic c=8f $ matches the d line
xcpd3 d3 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb3 db3 vss cparasitic c=8f $ matches the d line
xcpd4 d4 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb4 db4 vss cparasitic c=8f $ matches the d line
xcpd5 d5 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb5 db5 vss cparasitic c=8f $ matches the d line
xcpd6 d6 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb6 db6 vss cparasitic c=8f $ matches the d line
xcpd7 d7 vss cparasitic c=8f $ SR latch to DAC cell and logic
xcpb7 db7 vss cparasitic c=8f $ matches the d line
.ends dhalo_modulator
