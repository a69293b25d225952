DHALO DAC unit steps and reference current at the corner
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUIT@/dhalo_dac.spice"
.csparam vdd_value = {vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k

* BIAS AND ITS NEXT STAGES
xbias vdd 0 vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ any diode load keeps the unused OTA1 bias output in saturation
xota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ as xota1, for OTA2
xladder 0 ilad t1 t2 t3 t4 t5 t6 t7 dhalo_ladder

* CELL INPUTS, ALL LOW AT FIRST
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vdb1 db1 0 {vdd}
vdb2 db2 0 {vdd}
vdb3 db3 0 {vdd}
vdb4 db4 0 {vdd}
vdb5 db5 0 {vdd}
vdb6 db6 0 {vdd}
vdb7 db7 0 {vdd}

* DEVICE UNDER TEST, SUMMING NODES HELD AT VCM
xdac vdd 0 d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 sump sumn vbp vbpc vbn vbnc dhalo_dac
vsump sump holdp 0
vsumn sumn holdn 0
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1

* R_REF ALONE, AT VREF
vrref rref_a 0 {vref}
xrref1 rref_a rref_b 0 rppd @xrref1@ $ size of xrref1 in its circuit file
xrref2 rref_b rref_c 0 rppd @xrref2@ $ size of xrref2 in its circuit file
xrref3 rref_c 0 0 rppd @xrref3@ $ size of xrref3 in its circuit file

.control
op
* I_ref is read from xmr by its schematic name, which an extracted bias would not keep.
let i_ref_ua = 1e6 * abs(@n.xbias.xmr.nsg13_lv_pmos[ids])
let vref_over_r_ref_ua = -1e6 * i(vrref)
let vcm_v = v(vcm)
print i_ref_ua vref_over_r_ref_ua vcm_v
let dac_sum_ua_0 = 1e6 * (i(vsump) - i(vsumn)) / 2
print dac_sum_ua_0

* One cell high at a time, the others low
foreach k 1 2 3 4 5 6 7
  alter vd$k dc = $&vdd_value
  alter vdb$k dc = 0
  op
  let dac_sum_ua_$k = 1e6 * (i(vsump) - i(vsumn)) / 2
  print dac_sum_ua_$k
  alter vd$k dc = 0
  alter vdb$k dc = $&vdd_value
end
quit
.endc
.end
