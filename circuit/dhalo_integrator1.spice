.subckt dhalo_integrator1 vdd vss inp inn sump sumn outp outn vcm hold ibias

* INPUT RESISTORS AND INTEGRATING CAPACITORS
xrinp inp sump vss rppd w=1u l=30.9u $ 8.0 kOhm, R_in C1 = T
xrinn inn sumn vss rppd w=1u l=30.9u $ matched to xrinp
xc1p sump outn cap_cmim w=18u l=18u $ 0.49 pF
xc1n sumn outp cap_cmim w=18u l=18u $ matched to xc1p

* AMPLIFIER
xota vdd vss sump sumn outp outn vcm ibias dhalo_ota1

* RESET
* Each C1 is shorted on its own, because OTA1 outruns a switch between outp and outn. Only PMOS
* switches are used, since an NMOS half would pass the state in which the outputs and sum nodes sit
* near vss with the input pair off, and that state is stable.
* During hold the input and DAC currents (up to 47 uA per side) still flow through these switches and
* set the held output, which integrator 2 passes on to the quantizer. The switches are made wide for
* that reason, not for reset speed.
xinvp holdb hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives about 0.2 pF of switch gates
xinvn holdb hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ pull-down of the hold inverter
xs1 sump holdb outn vdd sg13_lv_pmos w=64u l=0.13u ng=8 $ about 0.5 kOhm at 0.6 V and ss_cold, holds v1 near 45 mV at 47 uA; wider costs OTA1 bandwidth through the drain on the sum node
xs2 sumn holdb outp vdd sg13_lv_pmos w=64u l=0.13u ng=8 $ matched to xs1

* WIRE LOADS
xcp1 sump vss cparasitic c=10f $ sum node, R_in to the OTA and C1
xcp2 sumn vss cparasitic c=10f $ sum node, R_in to the OTA and C1
xcp3 outp vss cparasitic c=10f $ output route to C1 and integrator 2
xcp4 outn vss cparasitic c=10f $ output route to C1 and integrator 2
xcp5 hold vss cparasitic c=3f $ hold route from the buffer
xcp6 holdb vss cparasitic c=3f $ switch gate bus
.ends dhalo_integrator1
