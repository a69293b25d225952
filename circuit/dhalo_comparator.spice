.subckt dhalo_comparator vdd vss inp inn refp refn refc cal clk vbn trim3 trim2 trim1 trim0 d db

* CALIBRATION REFERENCE SELECT
xical calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static control, minimum
xicaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static control, minimum
xsp1 refp cal gate_p vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ three times the first width, so kickback leaves the gate within a period at 0.63 V
xsn1 refp calb gate_p vss sg13_lv_nmos w=3u l=0.13u ng=2 $ carries the low taps, where the PMOS is nearly off
xsp2 refc calb gate_p vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ same as refp switch
xsn2 refc cal gate_p vss sg13_lv_nmos w=3u l=0.13u ng=2 $ same as refp switch
xsp3 refn cal gate_n vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ same as refp switch
xsn3 refn calb gate_n vss sg13_lv_nmos w=3u l=0.13u ng=2 $ same as refp switch
xsp4 refc calb gate_n vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ same as refp switch
xsn4 refc cal gate_n vss sg13_lv_nmos w=3u l=0.13u ng=2 $ same as refp switch
xcg1 gate_p vss cap_cmim w=4u l=4u $ about 25 fF holds the reference gate against kickback, as stiff as the signal gate
xcg2 gate_n vss cap_cmim w=4u l=4u $ matches xcg1

* PREAMPLIFIER
xa1 amp_n inp tail_a vss sg13_lv_nmos w=6u l=0.35u ng=2 $ short L for a small drain, 2.1 um2 for offset
xa2 amp_p gate_p tail_a vss sg13_lv_nmos w=6u l=0.35u ng=2 $ matches xa1
xb1 amp_p inn tail_b vss sg13_lv_nmos w=6u l=0.35u ng=2 $ matches xa1
xb2 amp_n gate_n tail_b vss sg13_lv_nmos w=6u l=0.35u ng=2 $ matches xa1
xta tail_a vbn vss vss sg13_lv_nmos w=24u l=1u ng=12 $ copy of the bias diode, 2 I_ref per pair; VDSAT near 0.13 V keeps tail B saturated with its gates on the lowest tap at ss_cold
xtb tail_b vbn vss vss sg13_lv_nmos w=24u l=1u ng=12 $ matches xta
xpr pbias vbn vss vss sg13_lv_nmos w=12u l=1u ng=6 $ I_ref for the load mirror
xpd pbias pbias vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=2 $ load mirror diode
xpp amp_p pbias vdd vdd sg13_lv_pmos w=3.9u l=0.5u ng=2 $ 55 % of the output and trim current, so the resistor drops 0.3 V
xpn amp_n pbias vdd vdd sg13_lv_pmos w=3.9u l=0.5u ng=2 $ matches xpp
xrp amp_p vdd vss rppd w=0.5u l=18.5u $ about 10 kOhm, gain near 2.8 with 0.15 ns of lag at ss_cold behind the drawn wiring
xrn amp_n vdd vss rppd w=0.5u l=18.5u $ matches xrp
xrst amp_p reset_gate amp_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ well below 2R, so the reset leaves little of the last input

* RESET TIMING
* The reset follows clk through three inverters, so it starts after the latch has decided and
* ends after the latch precharge has kicked the preamplifier outputs.
xdl1p late1 clk vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long L sets the reset delay
xdl1n late1 clk vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long L sets the reset delay
xdl2p late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long L sets the reset delay
xdl2n late2 late1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long L sets the reset delay
xdl3p reset_gate late2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drives the reset gate
xdl3n reset_gate late2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the reset gate

* TRIM DAC
xit3p trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum
xit3n trim3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
xit2p trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum
xit2n trim2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
xit1p trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum
xit1n trim1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
xit0p trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum
xit0n trim0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
xu3 unit3 vbn vss vss sg13_lv_nmos w=14.4u l=8u ng=8 $ eight LSB fingers
xu2 unit2 vbn vss vss sg13_lv_nmos w=7.2u l=8u ng=4 $ four LSB fingers
xu1 unit1 vbn vss vss sg13_lv_nmos w=3.6u l=8u ng=2 $ two LSB fingers
xu0 unit0 vbn vss vss sg13_lv_nmos w=1.8u l=8u ng=1 $ finger scaled with the pair gm and with the reference diode, so the LSB stays near 4 mV
xuh unith vbn vss vss sg13_lv_nmos w=1.8u l=16u ng=1 $ half of the LSB finger
xw3p amp_p trim3 unit3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw3n amp_n trim3b unit3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw2p amp_p trim2 unit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw2n amp_n trim2b unit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw1p amp_p trim1 unit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw1n amp_n trim1b unit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw0p amp_p trim0 unit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xw0n amp_n trim0b unit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ steering switch, saturated
xwhp amp_p calb unith vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half LSB up while cal is low
xwhn amp_n cal unith vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half LSB down while cal is high

* LATCH, INTEGRATING STAGE
xlt latch_tail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ three times the pair width, so the fall nodes reach the cross pair's threshold early
xl1 fall_p amp_p latch_tail vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ gain of the integrating stage at small overdrive, within the preamplifier's lag
xl2 fall_n amp_n latch_tail vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ matches xl1
xlp1 fall_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge within the low phase, small to keep the fall node light
xlp2 fall_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches xlp1
xlc1 fall_p fall_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ lifts the slower node near the rail against the latch inputs even at ff_cold, so one reset device stays on
xlc2 fall_n fall_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ matches xlc1

* LATCH, REGENERATING STAGE
* The PMOS tail follows clk through a weak local inverter, so this stage starts after the
* integrating stage has split. Its outputs then rise one at a time instead of meeting at mid-rail,
* where both pairs sit close to threshold at 1.08 V.
xci1p clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ fast release of the PMOS tail at the end of the decision
xci1n clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, so the regenerating stage starts after the first has split
xlt2 regen_tail clk_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 $ wide, so the tail drops little
xl5 set reset regen_tail vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ PMOS pair sets the regeneration time constant
xl6 reset set regen_tail vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches xl5
xl3 set reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ completes the swing, small to keep the outputs light
xl4 reset set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xl3
xlr1 set fall_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds set low until fall_p drops, one finger to keep fall_p light
xlr2 reset fall_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xlr1

* SR LATCH
* Each output has a driven pull-up and pull-down, and a weak keeper holds the state while both
* latch outputs rest low. The first edge of either decision is a pull-down, so up and down match.
xis1p set_b set vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ active-low copy for the pull-up
xis1n set_b set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ active-low copy for the pull-up
xir1p reset_b reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ matches xis1p
xir1n reset_b reset vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ matches xis1n
xq1p d set_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 $ pull-up of d on a decision for 1, sized for the drawn d wiring
xq1n d reset vss vss sg13_lv_nmos w=3u l=0.13u ng=3 $ pull-down of d on a decision for 0, the first edge
xqb1p db reset_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 $ matches xq1p
xqb1n db set vss vss sg13_lv_nmos w=3u l=0.13u ng=3 $ matches xq1n
xk1p d db vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ keeper, weak against the drivers
xk1n d db vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 $ keeper, weak against the drivers
xk2p db d vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ matches xk1p
xk2n db d vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 $ matches xk1n
.ends dhalo_comparator
