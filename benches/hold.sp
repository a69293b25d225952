DHALO integrators held in reset, quantizer input against input and DAC current
.include ../circuit/dhalo_integrator1.spice
.include ../circuit/dhalo_integrator2.spice

.param vref=0.5 vdd=1.2

* SUPPLY, REFERENCE AND BIAS
* The reset switches work with little overdrive at ss_cold, so the held output moves with the common
* mode. The OTA currents, vcm and vcmq come from the real bias for that reason.
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vrefsrc 0 {vref}
rrefs vrefsrc vref 1k
xbias vdd vss vref vcm ibota1 ibota2 ilad vbcmp vbp vbpc vbn vbnc dhalo_bias

* INPUT THROUGH 50 OHM AROUND VCM
* A 4 ns release at +250 mV charges both integrators before the reset, then the four cases follow.
ecm cm 0 vcm 0 1
vinp inpsrc cm pwl(0 0.125 140n 0.125 140.1n -0.125)
vinn innsrc cm pwl(0 -0.125 140n -0.125 140.1n 0.125)
rinp inpsrc inp 50
rinn innsrc inn 50

* DAC CURRENT, ALL SEVEN CELLS ONE WAY
* The full scale vref / R_ref follows the corner through an rppd R_ref built as in the bias.
vrr vrefsrc rr1 0
xrr1 rr1 rr2 vss rppd w=1u l=30.9u
xrr2 rr2 rr3 vss rppd w=1u l=30.9u
xrr3 rr3 vss vss rppd w=1u l=30.9u m=25
vsign sign 0 pwl(0 0 60n 0 60.1n 1 100n 1 100.1n -1 140n -1 140.1n 1 180n 1 180.1n -1)
bdacp 0 sump i = i(vrr) * v(sign)
bdacn sumn 0 i = i(vrr) * v(sign)

* HOLD
vhold holdsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 14n 0 14.05n {vdd})
rhold holdsrc hold 50

* DEVICE UNDER TEST
xint1 vdd vss inp inn sump sumn v1p v1n v2p v2n vcm hold ibota1 dhalo_integrator1
xint2 vdd vss v1p v1n v2p v2n vq hold ibota2 dhalo_integrator2

* WIRES
* The DAC cells and their bus put an estimated 40 fF on each sum node.
xcdp sump vss cparasitic c=40f
xcdn sumn vss cparasitic c=40f
xcv1p v1p vss cparasitic c=10f
xcv1n v1n vss cparasitic c=10f
xcv2p v2p vss cparasitic c=20f
xcv2n v2n vss cparasitic c=20f

* SEVEN COMPARATORS IN TRIM AS THE LOAD
xlad vss ilad t1 t2 t3 vq t5 t6 t7 dhalo_ladder
vclk clks 0 0
rclk clks clk 50
vcal cals 0 {vdd}
rcal cals cal 50
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xcmp1 vdd vss v2p v2n t1 t7 vq cal clk vbcmp trim1 trim0 trim0 trim0 d1 db1 dhalo_comparator
xcmp2 vdd vss v2p v2n t2 t6 vq cal clk vbcmp trim1 trim0 trim0 trim0 d2 db2 dhalo_comparator
xcmp3 vdd vss v2p v2n t3 t5 vq cal clk vbcmp trim1 trim0 trim0 trim0 d3 db3 dhalo_comparator
xcmp4 vdd vss v2p v2n vq vq vq cal clk vbcmp trim1 trim0 trim0 trim0 d4 db4 dhalo_comparator
xcmp5 vdd vss v2p v2n t5 t3 vq cal clk vbcmp trim1 trim0 trim0 trim0 d5 db5 dhalo_comparator
xcmp6 vdd vss v2p v2n t6 t2 vq cal clk vbcmp trim1 trim0 trim0 trim0 d6 db6 dhalo_comparator
xcmp7 vdd vss v2p v2n t7 t1 vq cal clk vbcmp trim1 trim0 trim0 trim0 d7 db7 dhalo_comparator

.tran 20p 220n
.save v(v1p) v(v1n) v(v2p) v(v2n)

.control
set num_threads=1
run
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)

* reset: the last time each output leaves a 2 mV band around its held value after hold rises
meas tran v1_held find v1 at=58n
meas tran v2_held find v2 at=58n
meas tran v1_peak max v1 from=10n to=14.05n
meas tran v2_peak max v2 from=10n to=14.05n
let e1 = abs(v1 - v1_held)
let e2 = abs(v2 - v2_held)
meas tran t1_settled when e1=2m fall=last from=14.05n to=58n
meas tran t2_settled when e2=2m fall=last from=14.05n to=58n
let reset_clocks = (max(t1_settled, t2_settled) - 14.05n) / 3.90625n

* held quantizer input, worst of the four cases
meas tran v2_plus_plus find v2 at=98n
meas tran v2_plus_minus find v2 at=138n
meas tran v2_minus_plus find v2 at=178n
meas tran v2_minus_minus find v2 at=218n
meas tran v1_plus_plus find v1 at=98n
meas tran v1_plus_minus find v1 at=138n
meas tran v1_minus_plus find v1 at=178n
meas tran v1_minus_minus find v1 at=218n
let plus = abs(v2_plus_plus) + abs(v2_plus_minus) + abs(abs(v2_plus_plus) - abs(v2_plus_minus))
let minus = abs(v2_minus_plus) + abs(v2_minus_minus) + abs(abs(v2_minus_plus) - abs(v2_minus_minus))
let v2_hold_mv = 1e3 * (plus + minus + abs(plus - minus)) / 4
print v1_plus_plus v1_plus_minus v1_minus_plus v1_minus_minus
print v2_plus_plus v2_plus_minus v2_minus_plus v2_minus_minus
print v1_peak v2_peak reset_clocks
print v2_hold_mv
.endc

.end
