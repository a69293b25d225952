DHALO bias and DAC cell headroom at the operating point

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

.op

.control
run
let xbias_xmt2_vds = abs(@n.xbias.xmt2.nsg13_lv_nmos[vds])
let xbias_xmt2_vdsat = abs(@n.xbias.xmt2.nsg13_lv_nmos[vdss])
print xbias_xmt2_vds xbias_xmt2_vdsat
let xbias_xma1_vds = abs(@n.xbias.xma1.nsg13_lv_nmos[vds])
let xbias_xma1_vdsat = abs(@n.xbias.xma1.nsg13_lv_nmos[vdss])
print xbias_xma1_vds xbias_xma1_vdsat
let xbias_xma2_vds = abs(@n.xbias.xma2.nsg13_lv_nmos[vds])
let xbias_xma2_vdsat = abs(@n.xbias.xma2.nsg13_lv_nmos[vdss])
print xbias_xma2_vds xbias_xma2_vdsat
let xbias_xma3_vds = abs(@n.xbias.xma3.nsg13_lv_pmos[vds])
let xbias_xma3_vdsat = abs(@n.xbias.xma3.nsg13_lv_pmos[vdss])
print xbias_xma3_vds xbias_xma3_vdsat
let xbias_xma4_vds = abs(@n.xbias.xma4.nsg13_lv_pmos[vds])
let xbias_xma4_vdsat = abs(@n.xbias.xma4.nsg13_lv_pmos[vdss])
print xbias_xma4_vds xbias_xma4_vdsat
let xbias_xmr_vds = abs(@n.xbias.xmr.nsg13_lv_pmos[vds])
let xbias_xmr_vdsat = abs(@n.xbias.xmr.nsg13_lv_pmos[vdss])
print xbias_xmr_vds xbias_xmr_vdsat
let xbias_xmo1_vds = abs(@n.xbias.xmo1.nsg13_lv_pmos[vds])
let xbias_xmo1_vdsat = abs(@n.xbias.xmo1.nsg13_lv_pmos[vdss])
print xbias_xmo1_vds xbias_xmo1_vdsat
let xbias_xmo3_vds = abs(@n.xbias.xmo3.nsg13_lv_pmos[vds])
let xbias_xmo3_vdsat = abs(@n.xbias.xmo3.nsg13_lv_pmos[vdss])
print xbias_xmo3_vds xbias_xmo3_vdsat
let xbias_xmo4_vds = abs(@n.xbias.xmo4.nsg13_lv_pmos[vds])
let xbias_xmo4_vdsat = abs(@n.xbias.xmo4.nsg13_lv_pmos[vdss])
print xbias_xmo4_vds xbias_xmo4_vdsat
let xbias_xmo5_vds = abs(@n.xbias.xmo5.nsg13_lv_pmos[vds])
let xbias_xmo5_vdsat = abs(@n.xbias.xmo5.nsg13_lv_pmos[vdss])
print xbias_xmo5_vds xbias_xmo5_vdsat
let xbias_xmo6_vds = abs(@n.xbias.xmo6.nsg13_lv_pmos[vds])
let xbias_xmo6_vdsat = abs(@n.xbias.xmo6.nsg13_lv_pmos[vdss])
print xbias_xmo6_vds xbias_xmo6_vdsat
let xbias_xmo7_vds = abs(@n.xbias.xmo7.nsg13_lv_pmos[vds])
let xbias_xmo7_vdsat = abs(@n.xbias.xmo7.nsg13_lv_pmos[vdss])
print xbias_xmo7_vds xbias_xmo7_vdsat
let xbias_xmpn_vds = abs(@n.xbias.xmpn.nsg13_lv_nmos[vds])
let xbias_xmpn_vdsat = abs(@n.xbias.xmpn.nsg13_lv_nmos[vdss])
print xbias_xmpn_vds xbias_xmpn_vdsat
let xbias_xmpnc_vds = abs(@n.xbias.xmpnc.nsg13_lv_nmos[vds])
let xbias_xmpnc_vdsat = abs(@n.xbias.xmpnc.nsg13_lv_nmos[vdss])
print xbias_xmpnc_vds xbias_xmpnc_vdsat
let xbias_xmpn2_vds = abs(@n.xbias.xmpn2.nsg13_lv_nmos[vds])
let xbias_xmpn2_vdsat = abs(@n.xbias.xmpn2.nsg13_lv_nmos[vdss])
print xbias_xmpn2_vds xbias_xmpn2_vdsat
let xcell_xmn1_vds = abs(@n.xcell.xmn1.nsg13_lv_nmos[vds])
let xcell_xmn1_vdsat = abs(@n.xcell.xmn1.nsg13_lv_nmos[vdss])
print xcell_xmn1_vds xcell_xmn1_vdsat
let xcell_xmn2_vds = abs(@n.xcell.xmn2.nsg13_lv_nmos[vds])
let xcell_xmn2_vdsat = abs(@n.xcell.xmn2.nsg13_lv_nmos[vdss])
print xcell_xmn2_vds xcell_xmn2_vdsat
let xcell_xmn3_vds = abs(@n.xcell.xmn3.nsg13_lv_nmos[vds])
let xcell_xmn3_vdsat = abs(@n.xcell.xmn3.nsg13_lv_nmos[vdss])
print xcell_xmn3_vds xcell_xmn3_vdsat
let xcell_xmp1_vds = abs(@n.xcell.xmp1.nsg13_lv_pmos[vds])
let xcell_xmp1_vdsat = abs(@n.xcell.xmp1.nsg13_lv_pmos[vdss])
print xcell_xmp1_vds xcell_xmp1_vdsat
let xcell_xmp2_vds = abs(@n.xcell.xmp2.nsg13_lv_pmos[vds])
let xcell_xmp2_vdsat = abs(@n.xcell.xmp2.nsg13_lv_pmos[vdss])
print xcell_xmp2_vds xcell_xmp2_vdsat
let xcell_xmp3_vds = abs(@n.xcell.xmp3.nsg13_lv_pmos[vds])
let xcell_xmp3_vdsat = abs(@n.xcell.xmp3.nsg13_lv_pmos[vdss])
print xcell_xmp3_vds xcell_xmp3_vdsat
.endc
