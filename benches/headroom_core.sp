DHALO OTA, comparator and ladder headroom at the operating point
.include ../circuit/dhalo_quantizer.spice
.include ../circuit/dhalo_integrator1.spice
.include ../circuit/dhalo_integrator2.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k
xbias vdd vss vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias

* LOOP FILTER, HOLD LOW, INPUT AT VCM THROUGH 50 OHM
* Integrator 2 takes its common mode from the ladder's centre tap (vq), as in the quantizer.
ecm cm 0 vcm 0 1
rinp cm in1p 50
rinn cm in1n 50
vhold hold 0 0
xint1 vdd vss in1p in1n sump sumn v1p v1n v2p v2n vcm hold ibota1 dhalo_integrator1
xint2 vdd vss v1p v1n v2p v2n vq hold ibota2 dhalo_integrator2

* QUANTIZER AT THE THRESHOLD OF COMPARATOR 7
* Clock and cal are low, so every preamplifier is on and every latch is precharged. Code 7 on all.
einp inp vq vol='(v(xquant.t7)-v(xquant.t1))/2'
einn inn vq vol='-(v(xquant.t7)-v(xquant.t1))/2'
vclk clk 0 0
vcal cal 0 0
vlow tlow 0 0
vhigh thigh 0 {vdd}
xquant vdd vss inp inn clk cal ilad vbcmp vq
+ tlow thigh thigh thigh tlow thigh thigh thigh tlow thigh thigh thigh tlow thigh thigh thigh
+ tlow thigh thigh thigh tlow thigh thigh thigh tlow thigh thigh thigh
+ d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 dhalo_quantizer

.control
op

* Switches, the latch and logic inverters are left out, since they carry no bias current here or
* only need to be on or off.

* OTA1 AND OTA2
let xint1_outp = v(v1p)
let xint1_outn = v(v1n)
let xint2_outp = v(v2p)
let xint2_outn = v(v2n)
let xint1_sump = v(sump)
let bias_vcm = v(vcm)
let bias_vcmq = v(vq)
print xint1_outp xint1_outn xint2_outp xint2_outn xint1_sump bias_vcm bias_vcmq
foreach int xint1 xint2
  foreach dev xmb0 xmb1 xmb1c xmb4 xmt xm1 xm2 xm7 xm8 xm7c xm8c xmta xmtb xma xmb xmc xmd
    set inner = n.{$int}.xota.{$dev}.nsg13_lv_nmos
    let vds = abs(@{$inner}[vds])
    let vdsat = abs(@{$inner}[vdss])
    echo "{$int}_{$dev}_vds = $&vds"
    echo "{$int}_{$dev}_vdsat = $&vdsat"
  end
  foreach dev xmb2 xmb3 xm3 xm4 xm3c xm4c xmx1 xmx2 xm5 xm6 xme xmf
    set inner = n.{$int}.xota.{$dev}.nsg13_lv_pmos
    let vds = abs(@{$inner}[vds])
    let vdsat = abs(@{$inner}[vdss])
    echo "{$int}_{$dev}_vds = $&vds"
    echo "{$int}_{$dev}_vdsat = $&vdsat"
  end
end

* COMPARATOR 7
* These figures are differences of node voltages, because the extracted comparator is flat and
* its devices are renumbered, while signoff keeps the schematic's net names. VDSAT of the
* comparator devices comes from the schematic, since no node voltage gives it.
* The steering switches that are on act as cascodes of the trim units, so they are kept.
let amp_p = v(xquant.xcmp7.amp_p)
let amp_n = v(xquant.xcmp7.amp_n)
let tail_a = v(xquant.xcmp7.tail_a)
let tail_b = v(xquant.xcmp7.tail_b)
let gate_p = v(xquant.xcmp7.gate_p)
let gate_n = v(xquant.xcmp7.gate_n)
let pbias = v(xquant.xcmp7.pbias)

let xcmp7_xa1_vgs = v(inp) - tail_a
let xcmp7_xa2_vgs = gate_p - tail_a
let xcmp7_xb1_vgs = v(inn) - tail_b
let xcmp7_xb2_vgs = gate_n - tail_b
print xcmp7_xa1_vgs xcmp7_xa2_vgs xcmp7_xb1_vgs xcmp7_xb2_vgs

let xcmp7_xa1_vds = amp_n - tail_a
let xcmp7_xa2_vds = amp_p - tail_a
let xcmp7_xb1_vds = amp_p - tail_b
let xcmp7_xb2_vds = amp_n - tail_b
let xcmp7_xta_vds = tail_a - v(vss)
let xcmp7_xtb_vds = tail_b - v(vss)
let xcmp7_xpr_vds = pbias - v(vss)
print xcmp7_xa1_vds xcmp7_xa2_vds xcmp7_xb1_vds xcmp7_xb2_vds xcmp7_xta_vds xcmp7_xtb_vds xcmp7_xpr_vds

let xcmp7_xu3_vds = v(xquant.xcmp7.unit3) - v(vss)
let xcmp7_xu2_vds = v(xquant.xcmp7.unit2) - v(vss)
let xcmp7_xu1_vds = v(xquant.xcmp7.unit1) - v(vss)
let xcmp7_xu0_vds = v(xquant.xcmp7.unit0) - v(vss)
let xcmp7_xuh_vds = v(xquant.xcmp7.unith) - v(vss)
let xcmp7_xw3n_vds = amp_n - v(xquant.xcmp7.unit3)
let xcmp7_xw2p_vds = amp_p - v(xquant.xcmp7.unit2)
let xcmp7_xw1p_vds = amp_p - v(xquant.xcmp7.unit1)
let xcmp7_xw0p_vds = amp_p - v(xquant.xcmp7.unit0)
let xcmp7_xwhp_vds = amp_p - v(xquant.xcmp7.unith)
print xcmp7_xu3_vds xcmp7_xu2_vds xcmp7_xu1_vds xcmp7_xu0_vds xcmp7_xuh_vds
print xcmp7_xw3n_vds xcmp7_xw2p_vds xcmp7_xw1p_vds xcmp7_xw0p_vds xcmp7_xwhp_vds

let xcmp7_xpd_vds = v(vdd) - pbias
let xcmp7_xpp_vds = v(vdd) - amp_p
let xcmp7_xpn_vds = v(vdd) - amp_n
print xcmp7_xpd_vds xcmp7_xpp_vds xcmp7_xpn_vds

* LADDER
* The ladder has no transistor of its own. Its current comes from xmo3 in the bias.
let ladder_ilad = v(ilad)
let ladder_t7 = v(xquant.t7)
let ladder_t6 = v(xquant.t6)
let ladder_t5 = v(xquant.t5)
let ladder_t4 = v(vq)
let ladder_t3 = v(xquant.t3)
let ladder_t2 = v(xquant.t2)
let ladder_t1 = v(xquant.t1)
let ladder_t0 = v(xquant.xladder.t0)
print ladder_ilad ladder_t7 ladder_t6 ladder_t5 ladder_t4 ladder_t3 ladder_t2 ladder_t1 ladder_t0
let xbias_xmo3_vds = abs(@n.xbias.xmo3.nsg13_lv_pmos[vds])
let xbias_xmo3_vdsat = abs(@n.xbias.xmo3.nsg13_lv_pmos[vdss])
print xbias_xmo3_vds xbias_xmo3_vdsat
.endc

.end
