DHALO reference current loop, closed-loop response to vref
.include ../circuit/dhalo_dac.spice

.param vref=0.5 vdd=1.2

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 dc {vref} ac 1
rrefs vrefsrc vref 1k

* DEVICE UNDER TEST
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias

* NEXT STAGES
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=1u ng=2
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=1u ng=2
xladder 0 ilad t1 t2 t3 t4 t5 t6 t7 dhalo_ladder
vhigh high 0 {vdd}
vlow low 0 0
xdac vdd 0 high high high high low low low low low low low high high high sump sumn vbp vbpc vbn vbnc dhalo_dac
vsump sump 0 0.6
vsumn sumn 0 0.6

.ac dec 40 1e3 1e10

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(xbias.rref)
let vin = v(vref)
wrdata bias_loop.txt vout vin
.endc
