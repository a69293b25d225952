.subckt dhalo_integrator2 vdd vss inp inn outp outn vcmq hold ibias

* INPUT RESISTORS AND RZ-C2 FEEDBACK
xr2p inp sump vss rppd w=1u l=25.64u $ 6.67 kOhm; R2 and Rz at a third and C2 at three times the loop values move the pole of (R2 || Rz) and OTA2's input capacitance from 220 to 600 MHz
xr2n inn sumn vss rppd w=1u l=25.64u $ matched to xr2p
xc2p sump kp cap_cmim w=39.2u l=39.2u $ 2.31 pF, R2 C2 = 3.9 T
xc2n sumn kn cap_cmim w=39.2u l=39.2u $ matched to xc2p
xrzp kp outn vss rppd w=1u l=10.61u $ 2.8 kOhm, Rz/R2 = 0.42
xrzn kn outp vss rppd w=1u l=10.61u $ matched to xrzp

* AMPLIFIER
xota vdd vss sump sumn outp outn vcmq ibias dhalo_ota2

* RESET
* Each C2 is shorted on its own and Rz stays in the loop, so OTA2 holds its outputs at -Rz/R2 times
* its input during hold. Differential switches leave OTA2 without feedback, and any residual input
* drives its outputs apart. C2 loses its common-mode charge, so the sum nodes sit near 0.7 V during
* hold and return to vcm with (R2 + Rz) C2, about 22 ns. PMOS switches alone, because an NMOS half
* would hold the outputs and sum nodes near vss.
xinvp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the two switch gates
xinvn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down of the hold inverter
xs1 sump holdb kp vdd sg13_lv_pmos w=16u l=0.25u ng=4 $ about 1 kOhm at 0.7 V and ss_cold, in series with Rz during hold
xs2 sumn holdb kn vdd sg13_lv_pmos w=16u l=0.25u ng=4 $ matched to xs1

* WIRE LOADS
xcp1 sump vss cparasitic c=10f $ sum node, R2 to the OTA and C2
xcp2 sumn vss cparasitic c=10f $ sum node, R2 to the OTA and C2
xcp3 kp vss cparasitic c=5f $ Rz-C2 joint
xcp4 kn vss cparasitic c=5f $ Rz-C2 joint
xcp5 outp vss cparasitic c=10f $ output route to Rz and the quantizer
xcp6 outn vss cparasitic c=10f $ output route to Rz and the quantizer
xcp7 hold vss cparasitic c=3f $ hold route from the buffer
xcp8 holdb vss cparasitic c=3f $ switch gate bus
.ends dhalo_integrator2
