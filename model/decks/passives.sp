DHALO integrator resistors and capacitors at the corner
.include "@HEADER@"
.include "@NETLIST@"

* RESISTORS
* Each resistor carries 100 mV about the voltage that its ends see in the loop, with its body at
* vss as in the integrators.
vrin rin_a 0 0.65
vrin_b rin_b 0 0.55
xrin rin_a rin_b 0 rppd @xrinp@ $ size of xrinp in its circuit file
vrg rg_a 0 0.725
vrg_b rg_b 0 0.625
xrg rg_a rg_b 0 rppd @xrgp@ $ size of xrgp in its circuit file
vr2 r2_a 0 0.65
vr2_b r2_b 0 0.55
xr2 r2_a r2_b 0 rppd @xr2p@ $ size of xr2p in its circuit file
vrz rz_a 0 0.8
vrz_b rz_b 0 0.7
xrz rz_a rz_b 0 rppd @xrzp@ $ size of xrzp in its circuit file

* CAPACITORS
vc1 c1_a 0 dc 0.6 ac 1
xc1 c1_a 0 cap_cmim @xc1p@ $ size of xc1p in its circuit file
vc2 c2_a 0 dc 0.6 ac 1
xc2 c2_a 0 cap_cmim @xc2p@ $ size of xc2p in its circuit file

.control
op
let r_in_ohm = -0.1 / i(vrin)
let r_g_ohm = -0.1 / i(vrg)
let r2_ohm = -0.1 / i(vr2)
let r_z_ohm = -0.1 / i(vrz)
print r_in_ohm r_g_ohm r2_ohm r_z_ohm

* The imaginary part leaves out the plate resistance and any loss.
ac lin 1 10meg 10meg
let c1_f = -imag(i(vc1)) / (2 * pi * real(frequency))
let c2_f = -imag(i(vc2)) / (2 * pi * real(frequency))
print c1_f c2_f
quit
.endc
.end
