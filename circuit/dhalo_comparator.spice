.subckt dhalo_comparator vdd vss inp inn refp refn refc cal clk vbn trim3 trim2 trim1 trim0 d db

* CALIBRATION REFERENCE SELECT
xical calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static control, minimum
xicaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static control, minimum
xsp1 refp cal gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ 2.7 kOhm at 0.83 V and 6.8 kOhm at 0.70 V at ss_cold
xsn1 refp calb gate_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak at these levels, keeps the gate symmetric
xsp2 refc calb gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same as refp switch
xsn2 refc cal gate_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as refp switch
xsp3 refn cal gate_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same as refp switch
xsn3 refn calb gate_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as refp switch
xsp4 refc calb gate_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same as refp switch
xsn4 refc cal gate_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as refp switch

* PREAMPLIFIER
xa1 amp_n inp tail_a vss sg13_lv_nmos w=8u l=1u ng=4 $ 8 um2 per device for offset, long L for low VT at 0.69 V gates
xa2 amp_p gate_p tail_a vss sg13_lv_nmos w=8u l=1u ng=4 $ matches xa1
xb1 amp_p inn tail_b vss sg13_lv_nmos w=8u l=1u ng=4 $ matches xa1
xb2 amp_n gate_n tail_b vss sg13_lv_nmos w=8u l=1u ng=4 $ matches xa1
xta tail_a vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 $ copy of the bias diode, I_ref per pair
xtb tail_b vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 $ copy of the bias diode, I_ref per pair
xpr pbias vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 $ half of I_ref for the load mirror
xpd pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ load mirror diode
xpp amp_p pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ half the pair current, VDSAT 0.18 V against 0.28 V at ss_cold
xpn amp_n pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ matches xpp
xrp amp_p vdd vss rppd w=0.5u l=11.25u $ 6 kOhm sets the preamplifier time constant near 0.2 ns; at 16 kOhm its 0.38 ns lag helped push the loop into a limit cycle
xrn amp_n vdd vss rppd w=0.5u l=11.25u $ matches xrp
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
xu3 unit3 vbn vss vss sg13_lv_nmos w=2.4u l=8u ng=8 $ eight LSB fingers
xu2 unit2 vbn vss vss sg13_lv_nmos w=1.2u l=8u ng=4 $ four LSB fingers
xu1 unit1 vbn vss vss sg13_lv_nmos w=0.6u l=8u ng=2 $ two LSB fingers
xu0 unit0 vbn vss vss sg13_lv_nmos w=0.3u l=8u ng=1 $ trim LSB 4.1 mV at tt, 3.5 to 4.5 mV over the corners
xuh unith vbn vss vss sg13_lv_nmos w=0.3u l=16u ng=1 $ half of the LSB finger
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

* LATCH
xlt latch_tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ wider gains little at ss_cold
xl1 mid_p amp_p latch_tail vss sg13_lv_nmos w=4u l=0.13u ng=4 $ 4u of 1u to 8u swept at ss_cold, wider gains under 3 %
xl2 mid_n amp_n latch_tail vss sg13_lv_nmos w=4u l=0.13u ng=4 $ matches xl1
xl3 set_b reset_b mid_p vss sg13_lv_nmos w=1u l=0.13u ng=1 $ wider pairs load themselves and regenerate slower
xl4 reset_b set_b mid_n vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xl3
xl5 set_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ wider pairs load themselves and regenerate slower
xl6 reset_b set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xl5
xlp1 set_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge within the low phase
xlp2 reset_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches xlp1
xlp3 mid_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ clears the internal nodes
xlp4 mid_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches xlp3

* LATCH OUTPUT BUFFERS
* The SR latch loads set_b and reset_b by amounts that depend on its state, which gave several mV
* of hysteresis, so each latch output sees one inverter of fixed load first.
xb1p set set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small, symmetric load on the latch
xb1n set set_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, symmetric load on the latch
xb2p reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xb1p
xb2n reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xb1n
xb3p set_n set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ drives one NAND input
xb3n set_n set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one NAND input
xb4p reset_n reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ matches xb3p
xb4n reset_n reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xb3n

* SR LATCH
xq1p d set_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ rising edge into the DAC driver and a buffer
xq2p d db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ rising edge into the DAC driver and a buffer
xq1n d set_n q_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, the falling edge is the slower one
xq2n q_mid db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, the falling edge is the slower one
xqb1p db reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ matches d side
xqb2p db d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ matches d side
xqb1n db reset_n qb_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches d side
xqb2n qb_mid d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches d side

* WIRE LOADS
xcw1 amp_p vss cparasitic c=2f $ preamplifier output to the latch and trim switches
xcw2 amp_n vss cparasitic c=2f $ matches xcw1
xcw3 gate_p vss cparasitic c=2f $ reference gate behind the cal switches
xcw4 gate_n vss cparasitic c=2f $ matches xcw3
xcw5 set_b vss cparasitic c=1f $ latch node, short
xcw6 reset_b vss cparasitic c=1f $ matches xcw5
xcw13 set_n vss cparasitic c=1.5f $ buffer to one NAND input
xcw14 reset_n vss cparasitic c=1.5f $ matches xcw13
xcw7 d vss cparasitic c=2f $ SR latch output inside the cell
xcw8 db vss cparasitic c=2f $ matches xcw7
xcw9 reset_gate vss cparasitic c=1f $ delay chain to the reset switch
xcw10 calb vss cparasitic c=2f $ cal inverter to four switch gates
xcw11 latch_tail vss cparasitic c=1f $ local node
xcw12 pbias vss cparasitic c=2f $ load mirror gate line
.ends dhalo_comparator
