DHALO full scale from the bias and one DAC cell at DC
.param vref=0.5 vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* DEVICE UNDER TEST
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xcell vdd 0 high low sump sumn vbp vbpc vbn vbnc dhalo_dac_cell

* NEXT STAGES
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xladder 0 ilad t1 t2 t3 t4 t5 t6 t7 dhalo_ladder
vhigh high 0 {vdd}
vlow low 0 0
vsump sump 0 0.6
vsumn sumn 0 0.6

* ONE INPUT RESISTOR AND ONE RESONATOR RESISTOR
vrin rin 0 1
xrin rin 0 0 rppd w=1u l=30.9u
vrg rg 0 1
xrg rg 0 0 rppd w=0.5u l=355u

.control
op

* The loop balances vin / (2 (R_in + 50)) against 7 unit currents and the resonator current
* v2 / (2 R_g), with v2 = FS_q at seven ones. The DAC part alone is vref / (1 + g) by design, and
* full_scale_v, the input that gives seven ones through the 50 Ohm source, should be vref.
let iref = abs(@n.xbias.xmr.nsg13_lv_pmos[ids])
let unit_n_pct = 100 * (7 * abs(i(vsump)) / iref - 1)
let unit_p_pct = 100 * (7 * abs(i(vsumn)) / iref - 1)
let r_in = 1 / abs(i(vrin))
let r_g = 1 / abs(i(vrg))
let fs_q = 7 / 6 * (v(t7) - v(t1))
let g = (r_in / r_g) * (fs_q / v(vrefsrc))
let dac_full_scale_v = 2 * (r_in + 50) * 7 * (abs(i(vsump)) + abs(i(vsumn))) / 2
let resonator_v = (r_in + 50) * fs_q / r_g
let full_scale_v = dac_full_scale_v + resonator_v
print unit_n_pct unit_p_pct r_in r_g fs_q g dac_full_scale_v resonator_v full_scale_v
.endc

.end
