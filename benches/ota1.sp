OTA1 loop gain loaded as integrator 1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k
xbias vdd vss vref vcmb ibias ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xload2 ibota2 ibota2 vss vss sg13_lv_nmos w=4u l=1u ng=2
xladder vss ilad t1 t2 t3 t4 t5 t6 t7 dhalo_ladder

* COMMON-MODE REFERENCE, IN SERIES FOR THE REFERENCE RUN
vcm vcmb vcm dc 0 ac 0

* INPUT THROUGH 50 OHM AND R_IN
ecm cm 0 vcmb 0 1
vip sip svp dc 0 ac 0
vin sin svn dc 0 ac 0
rsp sip ip 50
rsn sin in 50
xrip ip sump vss rppd w=1u l=30.9u
xrin in sumn vss rppd w=1u l=30.9u

* OTA AND LOOP PROBE
* Middlebrook's double injection at the outputs: vx carries the voltage run and ix the current run.
xdut vdd vss sump sumn ap an vcm ibias dhalo_ota1
vxp bp ap dc 0 ac 0
vxn bn an dc 0 ac 0
ixp 0 bp dc 0 ac 0
ixn 0 bn dc 0 ac 0

* INTEGRATING CAPACITORS
xc1p sump bn cap_cmim w=18u l=18u
xc1n sumn bp cap_cmim w=18u l=18u

* RESONATOR FROM INTEGRATOR 2, OUTPUTS AT VCMQ FROM THE LADDER
eq2 q2 0 t4 0 1
xrgp q2 sumn vss rppd w=0.5u l=355u
xrgn q2 sump vss rppd w=0.5u l=355u

* RESET SWITCHES, OFF
xsw1 sump vdd bn vdd sg13_lv_pmos w=112u l=0.13u ng=14
xsw2 sumn vdd bp vdd sg13_lv_pmos w=112u l=0.13u ng=14

* DAC CELL OUTPUTS AND WIRES
* Seven cells put an estimated 30 fF of switch drains and bus on each sum node.
xcdp sump vss cparasitic c=40f
xcdn sumn vss cparasitic c=40f
xcwp bp vss cparasitic c=10f
xcwn bn vss cparasitic c=10f

* INTEGRATOR 2 INPUT, R2 INTO ITS VIRTUAL GROUND AT VCM
evg vg 0 vcmb 0 1
xr2p bp vg vss rppd w=1u l=14.32u
xr2n bn vg vss rppd w=1u l=14.32u

* DC SERVO
* C1 and R_g give OTA1 no differential path at DC, so without the servo a mismatch sample runs open
* loop on its own offset. The servo holds bp - bn to about a tenth of the input offset through the
* input sources. Its loop crosses near 1 to 2 mHz and sits at least 80 dB below the loop through C1
* at 1 kHz. The correction is bounded at +-100 mV, because an unbounded one let the ota2 operating
* point at ss_hot settle with both outputs near vdd. The sense gain is kept at 10, because at 30 or
* 100 dynamic gmin stepping failed on some ota2 samples and source stepping took four times as long.
esense sd 0 bp bn 10
rservo sd sf 1meg
cservo sf 0 1
bservp svp cm v = -0.05 * tanh(10 * v(sf))
bservn svn cm v = 0.05 * tanh(10 * v(sf))

.control
set wr_singlescale
set wr_vecnames
option keepopinfo

* differential voltage injection
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter vxn acphase = 180
ac dec 40 1e3 1e11
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
wrdata loop_dm_v.txt va vb

* output balance at the operating point
setplot op1
let out_diff = 1000 * (v(ap) - v(an))
let out_low = (v(ap) + v(an) - abs(v(ap) - v(an))) / 2
echo "out_diff_mv = $&out_diff"
echo "out_low_v = $&out_low"

* differential current injection
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 180
ac dec 40 1e3 1e11
let ia = i(vxn) - i(vxp)
let ib = ia + 1
wrdata loop_dm_i.txt ia ib

* loaded gain from the integrator input
alter ixp acmag = 0
alter ixn acmag = 0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter vin acphase = 180
ac dec 40 1e3 1e11
let vout = v(ap) - v(an)
let vsum = v(sump) - v(sumn)
wrdata loop_gain.txt vout vsum

* common-mode loop, cut at the CMFB-driven gates (xdut.ncm): from the reference, then from a current
* into both outputs
alter vip acmag = 0
alter vin acmag = 0
alter vcm acmag = 1
ac dec 40 1e3 1e11
let vocm = (v(ap) + v(an)) / 2
let vctl = v(xdut.ncm)
wrdata loop_cm_ref.txt vocm vctl
alter vcm acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 0
ac dec 40 1e3 1e11
let vocm = (v(ap) + v(an)) / 2
let vctl = v(xdut.ncm)
wrdata loop_cm_inj.txt vocm vctl
.endc

.end
