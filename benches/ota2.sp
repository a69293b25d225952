OTA2 loop gain loaded as integrator 2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k
xbias vdd vss vref vcm ibota1 ibias ilad vbcmp vbp vbpc vbn vbnc dhalo_bias
xload1 ibota1 ibota1 vss vss sg13_lv_nmos w=4u l=1u ng=2

* COMMON-MODE REFERENCE FROM THE LADDER, IN SERIES FOR THE REFERENCE RUN
vcmq vq vcmq dc 0 ac 0

* INTEGRATOR 1 OUTPUT THROUGH 50 OHM AND R2
ecm cm 0 vcm 0 1
vip sip svp dc 0 ac 0
vin sin svn dc 0 ac 0
rsp sip ip 50
rsn sin in 50
xr2p ip sump vss rppd w=1u l=14.32u
xr2n in sumn vss rppd w=1u l=14.32u

* OTA AND LOOP PROBE
* Middlebrook's double injection at the outputs: vx carries the voltage run and ix the current run.
xdut vdd vss sump sumn ap an vcmq ibias dhalo_ota2
vxp bp ap dc 0 ac 0
vxn bn an dc 0 ac 0
ixp 0 bp dc 0 ac 0
ixn 0 bn dc 0 ac 0

* RZ AND C2 IN FEEDBACK
xc2p sump kp cap_cmim w=48.6u l=48.6u
xc2n sumn kn cap_cmim w=48.6u l=48.6u
xrzp kp bn vss rppd w=1u l=8.92u
xrzn kn bp vss rppd w=1u l=8.92u

* RESET SWITCHES, OFF
xsw1 kp vdd bn vdd sg13_lv_pmos w=16u l=0.25u ng=4
xsw2 kn vdd bp vdd sg13_lv_pmos w=16u l=0.25u ng=4
xsw3 sump vdd bn vdd sg13_lv_pmos w=104u l=0.13u ng=13
xsw4 sumn vdd bp vdd sg13_lv_pmos w=104u l=0.13u ng=13

* RESONATOR INTO THE INTEGRATOR 1 SUM NODES AT VCM
xrgp bp cm vss rppd w=0.5u l=355u
xrgn bn cm vss rppd w=0.5u l=355u

* WIRES
xcsp sump vss cparasitic c=10f
xcsn sumn vss cparasitic c=10f
xckp kp vss cparasitic c=5f
xckn kn vss cparasitic c=5f
xcqp bp vss cparasitic c=25f
xcqn bn vss cparasitic c=25f

* SEVEN COMPARATORS AS THE LOAD
* The clock is held low, so every preamplifier amplifies and its input capacitance is at its largest.
xlad vss ilad t1 t2 t3 vq t5 t6 t7 dhalo_ladder
vclk clks 0 0
rclk clks clk 50
vcal cal 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xcmp1 vdd vss bp bn t1 t7 vq cal clk vbcmp trim1 trim0 trim0 trim0 d1 db1 dhalo_comparator
xcmp2 vdd vss bp bn t2 t6 vq cal clk vbcmp trim1 trim0 trim0 trim0 d2 db2 dhalo_comparator
xcmp3 vdd vss bp bn t3 t5 vq cal clk vbcmp trim1 trim0 trim0 trim0 d3 db3 dhalo_comparator
xcmp4 vdd vss bp bn vq vq vq cal clk vbcmp trim1 trim0 trim0 trim0 d4 db4 dhalo_comparator
xcmp5 vdd vss bp bn t5 t3 vq cal clk vbcmp trim1 trim0 trim0 trim0 d5 db5 dhalo_comparator
xcmp6 vdd vss bp bn t6 t2 vq cal clk vbcmp trim1 trim0 trim0 trim0 d6 db6 dhalo_comparator
xcmp7 vdd vss bp bn t7 t1 vq cal clk vbcmp trim1 trim0 trim0 trim0 d7 db7 dhalo_comparator

* DC SERVO
* C2 and R_g give OTA2 no differential path at DC, so without the servo a mismatch sample runs open
* loop on its own offset. The servo holds bp - bn to about a tenth of the input offset through the
* input sources. Its loop crosses near 1 to 2 mHz and sits at least 80 dB below the loop through Rz
* and C2 at 1 kHz. The correction is bounded at +-100 mV, because an unbounded one let the ota2
* operating point at ss_hot settle with both outputs near vdd. The sense gain is kept at 10, because
* at 30 or 100 dynamic gmin stepping failed on some ota2 samples and source stepping took four times
* as long.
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
alter vcmq acmag = 1
ac dec 40 1e3 1e11
let vocm = (v(ap) + v(an)) / 2
let vctl = v(xdut.ncm)
wrdata loop_cm_ref.txt vocm vctl
alter vcmq acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 0
ac dec 40 1e3 1e11
let vocm = (v(ap) + v(an)) / 2
let vctl = v(xdut.ncm)
wrdata loop_cm_inj.txt vocm vctl
.endc

.end
