.subckt dhalo_bias vdd vss vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc

* AMPLIFIER BIAS
xrt vdd bt vss rhigh w=0.5u l=80u $ about 4 uA from the supply, so the loop needs no start-up circuit
xmt1 bt bt vss vss sg13_lv_nmos w=4u l=4u ng=1 $ diode, long L to match the tail
xmt2 tail bt vss vss sg13_lv_nmos w=4u l=4u ng=1 $ tail, copy of the diode

* REFERENCE LOOP
xma1 amir rref tail vss sg13_lv_nmos w=4u l=4u ng=1 $ long L lowers VT so the pair works at 0.5 V input at ss_cold
xma2 agate vref tail vss sg13_lv_nmos w=4u l=4u ng=1 $ matched to xma1
xma3 amir amir vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ mirror load
xma4 agate amir vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ mirror load
xcc agate vdd cap_cmim w=30u l=30u $ 1.35 pF dominant pole, keeps the rref pole outside the unity gain
xmr rref agate vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ 30.6 uA with VDSAT 0.18 V at ss_cold, drain at 0.5 V
* R_ref = 2 (1 + g) R_in lowers the DAC full scale by the resonator's gain, so the mean code still
* equals the input. It is made of input-resistor units alone, two in series and 25 in parallel, so
* the end resistance and width bias of rppd cancel. One 2 um wide strip read 2.2 % low against 2 R_in.
xrref1 rref rmid1 vss rppd w=1u l=30.9u $ unit of R_in
xrref2 rmid1 rmid2 vss rppd w=1u l=30.9u $ unit of R_in
xrref3 rmid2 vss vss rppd w=1u l=30.9u m=25 $ R_in / 25, brings R_ref to 16.3 kOhm

* PMOS COPIES OF I_REF
xmo1 ibota1 agate vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ OTA1 bias, copy of xmr
xmo2 ibota2 agate vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ OTA2 bias, copy of xmr
xmo3 ilad agate vdd vdd sg13_lv_pmos w=128u l=2u ng=32 $ ladder, four times xmr, so the taps are stiff against kickback
xmo4 vcm agate vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ half of xmr into R_cm
xmo5 nbd agate vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ DAC NMOS reference
xmo6 vbcmp agate vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ comparator bias
xmo7 vbnc agate vdd vdd sg13_lv_pmos w=32u l=2u ng=8 $ NMOS cascode bias

* COMMON MODE
xrcm vcm vss vss rppd w=2u l=303.2u $ R_cm 39.2 kOhm = 2.4 R_ref, so vcm = 1.2 vref
xccm vcm vss cap_cmim w=20u l=20u $ 0.6 pF decoupling against the CMFB gates

* NMOS REFERENCES
xmnd nbd nbd vss vss sg13_lv_nmos w=105u l=30u ng=14 $ seven DAC sink units, I_ref/7 each
xmcd vbcmp vbcmp vss vss sg13_lv_nmos w=12u l=1u ng=6 $ comparator reference diode, wide for a low VDSAT in the preamplifier tails on the lowest tap
xmcas vbnc vbnc vss vss sg13_lv_nmos w=1u l=1u ng=1 $ VGS about 0.6 V puts the sink source near 0.25 V

* PMOS REFERENCES
xmpn pbs nbd vss vss sg13_lv_nmos w=105u l=30u ng=14 $ sinks I_ref, copy of xmnd; at L 1u and 0.2 V more VDS the PMOS units ran 3.8 % strong
xmpnc pbd vbnc pbs vss sg13_lv_nmos w=28u l=0.5u ng=7 $ seven DAC cascodes, so xmpn sits at the VDS of the sink units
xmpd pbd pbd vdd vdd sg13_lv_pmos w=280u l=20u ng=28 $ seven DAC source units
xmpn2 vbpc vbcmp vss vss sg13_lv_nmos w=12u l=1u ng=6 $ sinks I_ref, copy of xmcd
xmpc vbpc vbpc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ VSG about 0.65 V leaves the source device 0.2 V

* DAC GATE FILTERS
xrfn nbd vbn vss rppd w=1u l=38u $ 10 kOhm with the sink gates, corner near 300 kHz
xcfn vbn vss cap_cmim w=40u l=40u $ 2.4 pF on top of about 50 pF of gates
xrfp pbd vbp vss rppd w=1u l=38u $ 10 kOhm with the source gates
xcfp vbp vdd cap_cmim w=40u l=40u $ 2.4 pF to vdd, so supply steps reach the gates too

* WIRE LOADS
xcp1 agate vss cparasitic c=5f $ gate bus to the eight PMOS copies
xcp2 rref vss cparasitic c=2f $ short node at R_ref
xcp3 vbn vss cparasitic c=5f $ filtered gate line out to the DAC
xcp4 vbp vss cparasitic c=5f $ filtered gate line out to the DAC
xcp5 vbnc vss cparasitic c=3f $ cascode gate line out to the DAC
xcp6 vbpc vss cparasitic c=3f $ cascode gate line out to the DAC
xcp7 vbcmp vss cparasitic c=5f $ comparator bias line out of the block
.ends dhalo_bias
