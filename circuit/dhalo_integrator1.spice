.subckt dhalo_integrator1 vdd vss inp inn sump sumn outp outn v2p v2n vcm hold ibias

* INPUT RESISTORS AND INTEGRATING CAPACITORS
xrinp inp sump vss rppd w=1u l=30.9u $ 8.0 kOhm, R_in C1 = T
xrinn inn sumn vss rppd w=1u l=30.9u $ matched to xrinp
xc1p sump outn cap_cmim w=18u l=18u $ 0.49 pF
xc1n sumn outp cap_cmim w=18u l=18u $ matched to xc1p

* RESONATOR
* R_g crosses over (v2p to sumn), so a positive v2 acts on integrator 1 with the sign of a high DAC
* code and the feedback is negative. It also carries about 0.8 uA of common-mode current from vcmq
* into each sum node, which lifts OTA1's input by about 5 mV.
xrgp v2p sumn vss rppd w=0.5u l=355u $ 180 kOhm, g = (R_in / R_g)(FS_q / FS) = 0.02; width 0.5u for area, since g needs no tracking
xrgn v2n sump vss rppd w=0.5u l=355u $ matched to xrgp

* AMPLIFIER
xota vdd vss sump sumn outp outn vcm ibias dhalo_ota1

* RESET
* Each C1 is shorted on its own, because OTA1 outruns a switch between outp and outn. Only PMOS
* switches are used, since an NMOS half would pass the state in which the outputs and sum nodes sit
* near vss with the input pair off, and that state is stable.
* During hold the input and DAC currents (up to 47 uA per side) still flow through these switches and
* set the held output, which integrator 2 passes on to the quantizer. The switches are made wide for
* that reason, not for reset speed.
xinvp holdb hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives about 0.25 pF of switch gates
xinvn holdb hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ pull-down of the hold inverter
xs1 sump holdb outn vdd sg13_lv_pmos w=112u l=0.13u ng=14 $ about 0.3 kOhm at ss_cold, where it works with little overdrive; holds v1 near 33 mV at 47 uA, and wider costs OTA1 bandwidth through the drain on the sum node
xs2 sumn holdb outp vdd sg13_lv_pmos w=112u l=0.13u ng=14 $ matched to xs1

* WIRE LOADS
xcp1 sump vss cparasitic c=10f $ sum node, R_in to the OTA and C1
xcp2 sumn vss cparasitic c=10f $ sum node, R_in to the OTA and C1
xcp3 outp vss cparasitic c=10f $ output route to C1 and integrator 2
xcp4 outn vss cparasitic c=10f $ output route to C1 and integrator 2
xcp5 hold vss cparasitic c=3f $ hold route from the buffer
xcp6 holdb vss cparasitic c=3f $ switch gate bus
xcp7 v2p vss cparasitic c=5f $ resonator route back from integrator 2
xcp8 v2n vss cparasitic c=5f $ resonator route back from integrator 2
.ends dhalo_integrator1
