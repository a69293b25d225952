.subckt dhalo_integrator2 vdd vss inp inn outp outn vcmq hold ibias

* INPUT RESISTORS AND RZ-C2 FEEDBACK
xr2p inp sump vss rppd w=1u l=14.32u $ 3.75 kOhm; R2 and C2 at 0.75 and 1.33 times 5 kOhm and 2.67 pF raise the summing-node pole, for a closed-loop bandwidth near 1 GHz
xr2n inn sumn vss rppd w=1u l=14.32u $ matched to xr2p
xc2p sump kp cap_cmim w=48.6u l=48.6u $ 3.55 pF, R2 C2 = 3.41 T for k1 = 0.65 against FS_q of +-0.225 V
xc2n sumn kn cap_cmim w=48.6u l=48.6u $ matched to xc2p
xrzp kp outn vss rppd w=1u l=8.92u $ 2.36 kOhm, Rz/R2 = 0.63 for k2 = 1.4, which keeps the ff_cold loop (RC 0.81) out of a saturating fs/4 limit cycle
xrzn kn outp vss rppd w=1u l=8.92u $ matched to xrzp

* AMPLIFIER
xota vdd vss sump sumn outp outn vcmq ibias dhalo_ota2

* RESET
* During hold OTA2 is closed by xs3 and xs4 alone, from each sum node straight to the opposite output,
* so the quantizer input is held at -(R_sw/R2) v1 instead of -(Rz + R_sw)/R2 v1. Integrator 1 still
* carries the input and DAC currents during trim, and its held v1 would otherwise reach the
* comparators at about half its size. xs1 and xs2 short Rz, so C2 is cleared through both switches.
* Each side is switched on its own, because differential switches leave OTA2 without feedback. C2
* loses its common-mode charge, so the sum nodes sit near vcmq during hold and return to vcm with
* (R2 + Rz) C2, about 22 ns. PMOS switches alone, because an NMOS half would hold the outputs and sum
* nodes near vss.
xinvp holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives about 0.2 pF of switch gates
xinvn holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down of the hold inverter
xs1 kp holdb outn vdd sg13_lv_pmos w=16u l=0.25u ng=4 $ 0.8 kOhm at 0.75 V and ss_cold across Rz, sets the C2 reset time near 1.6 ns
xs2 kn holdb outp vdd sg13_lv_pmos w=16u l=0.25u ng=4 $ matched to xs1
xs3 sump holdb outn vdd sg13_lv_pmos w=104u l=0.13u ng=13 $ about 80 Ohm at ss_cold, R_sw/R2 near 0.021; its drain adds about 50 fF to the sum node and costs OTA2 phase margin
xs4 sumn holdb outp vdd sg13_lv_pmos w=104u l=0.13u ng=13 $ matched to xs3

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
