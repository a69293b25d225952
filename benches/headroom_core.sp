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

* REPLICAS OF COMPARATOR 7
* The extracted comparator is flat and its devices are renumbered, so no device inside it can be
* probed by name. Each device that must stay saturated is copied here with its schematic size, its
* drain and source driven by ideal sources at the original's node voltages, so the copy reports
* the VDSAT of the original. tests/test_headroom_replicas.py holds their sizes to the schematic.
erd_amp_p rd_amp_p 0 vol='v(xquant.xcmp7.amp_p)'
erd_amp_n rd_amp_n 0 vol='v(xquant.xcmp7.amp_n)'
ers_tail_a rs_tail_a 0 vol='v(xquant.xcmp7.tail_a)'
ers_tail_b rs_tail_b 0 vol='v(xquant.xcmp7.tail_b)'
erd_pbias rd_pbias 0 vol='v(xquant.xcmp7.pbias)'
erd_unit3 rd_unit3 0 vol='v(xquant.xcmp7.unit3)'
erd_unit2 rd_unit2 0 vol='v(xquant.xcmp7.unit2)'
erd_unit1 rd_unit1 0 vol='v(xquant.xcmp7.unit1)'
erd_unit0 rd_unit0 0 vol='v(xquant.xcmp7.unit0)'
erd_unith rd_unith 0 vol='v(xquant.xcmp7.unith)'
erg_gate_p rg_gate_p 0 vol='v(xquant.xcmp7.gate_p)'
erg_gate_n rg_gate_n 0 vol='v(xquant.xcmp7.gate_n)'

xrxta rs_tail_a vbcmp vss vss sg13_lv_nmos w=24u l=1u ng=12
xrxtb rs_tail_b vbcmp vss vss sg13_lv_nmos w=24u l=1u ng=12
xrxa1 rd_amp_n inp rs_tail_a vss sg13_lv_nmos w=6u l=0.35u ng=2
xrxa2 rd_amp_p rg_gate_p rs_tail_a vss sg13_lv_nmos w=6u l=0.35u ng=2
xrxb1 rd_amp_p inn rs_tail_b vss sg13_lv_nmos w=6u l=0.35u ng=2
xrxb2 rd_amp_n rg_gate_n rs_tail_b vss sg13_lv_nmos w=6u l=0.35u ng=2
xrxpr rd_pbias vbcmp vss vss sg13_lv_nmos w=12u l=1u ng=6
xrxpp rd_amp_p rd_pbias vdd vdd sg13_lv_pmos w=3.9u l=0.5u ng=2
xrxpn rd_amp_n rd_pbias vdd vdd sg13_lv_pmos w=3.9u l=0.5u ng=2
xrxu3 rd_unit3 vbcmp vss vss sg13_lv_nmos w=14.4u l=8u ng=8
xrxu2 rd_unit2 vbcmp vss vss sg13_lv_nmos w=7.2u l=8u ng=4
xrxu1 rd_unit1 vbcmp vss vss sg13_lv_nmos w=3.6u l=8u ng=2
xrxu0 rd_unit0 vbcmp vss vss sg13_lv_nmos w=1.8u l=8u ng=1
xrxuh rd_unith vbcmp vss vss sg13_lv_nmos w=1.8u l=16u ng=1

* steering switches that are on at code 7 with cal low, as cascodes of the trim units
xrxw3n rd_amp_n thigh rd_unit3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrxw2p rd_amp_p thigh rd_unit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrxw1p rd_amp_p thigh rd_unit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrxw0p rd_amp_p thigh rd_unit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrxwhp rd_amp_p thigh rd_unith vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.control
op
shell rm -f headroom.txt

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
    echo "{$int}_{$dev}_vds = $&vds" >> headroom.txt
    echo "{$int}_{$dev}_vdsat = $&vdsat" >> headroom.txt
  end
  foreach dev xmb2 xmb3 xm3 xm4 xm3c xm4c xmx1 xmx2 xm5 xm6 xme xmf
    set inner = n.{$int}.xota.{$dev}.nsg13_lv_pmos
    let vds = abs(@{$inner}[vds])
    let vdsat = abs(@{$inner}[vdss])
    echo "{$int}_{$dev}_vds = $&vds" >> headroom.txt
    echo "{$int}_{$dev}_vdsat = $&vdsat" >> headroom.txt
  end
end

* COMPARATOR 7
* VDS and VDSAT of each replica, which sits at its original's node voltages
foreach dev xta xtb xa1 xa2 xb1 xb2 xpr xu3 xu2 xu1 xu0 xuh xw3n xw2p xw1p xw0p xwhp
  set inner = n.xr{$dev}.nsg13_lv_nmos
  let vds = abs(@{$inner}[vds])
  let vdsat = abs(@{$inner}[vdss])
  echo "xcmp7_{$dev}_vds = $&vds" >> headroom.txt
  echo "xcmp7_{$dev}_vdsat = $&vdsat" >> headroom.txt
end
foreach dev xpp xpn
  set inner = n.xr{$dev}.nsg13_lv_pmos
  let vds = abs(@{$inner}[vds])
  let vdsat = abs(@{$inner}[vdss])
  echo "xcmp7_{$dev}_vds = $&vds" >> headroom.txt
  echo "xcmp7_{$dev}_vdsat = $&vdsat" >> headroom.txt
end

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
let vds = abs(@n.xbias.xmo3.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xbias.xmo3.nsg13_lv_pmos[vdss])
echo "xbias_xmo3_vds = $&vds" >> headroom.txt
echo "xbias_xmo3_vdsat = $&vdsat" >> headroom.txt
.endc

.end
