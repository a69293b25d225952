.subckt dhalo_ladder vss ilad t1 t2 t3 t4 t5 t6 t7

* TAP SEGMENTS
xr8 ilad t7 vss rppd w=8u l=8.02u $ 269 Ohm, 32.1 mV at the 119 uA that xmo3 gives at tt, so FS_q is +-0.225 V; low enough that kickback from six comparators far from balance leaves the taps before the next decision; L trimmed for the width bias of rppd
xr7 t7 t6 vss rppd w=8u l=8.02u $ same segment
xr6 t6 t5 vss rppd w=8u l=8.02u $ same segment
xr5 t5 t4 vss rppd w=8u l=8.02u $ same segment
xr4 t4 t3 vss rppd w=8u l=8.02u $ same segment
xr3 t3 t2 vss rppd w=8u l=8.02u $ same segment
xr2 t2 t1 vss rppd w=8u l=8.02u $ same segment
xr1 t1 t0 vss rppd w=8u l=8.02u $ same segment
xr0 t0 vss vss rppd w=8u l=156.16u $ 5.08 kOhm puts t4 at 1.5 vref

* KICKBACK DECOUPLING
xc1 t1 vss cap_cmim w=6u l=6u $ about 55 fF, settles kickback within 0.1 ns
xc2 t2 vss cap_cmim w=6u l=6u $ same as t1
xc3 t3 vss cap_cmim w=6u l=6u $ same as t1
xc4 t4 vss cap_cmim w=6u l=6u $ same as t1
xc5 t5 vss cap_cmim w=6u l=6u $ same as t1
xc6 t6 vss cap_cmim w=6u l=6u $ same as t1
xc7 t7 vss cap_cmim w=6u l=6u $ same as t1

* WIRE LOADS
xcw0 t0 vss cparasitic c=1f $ foot node, short
xcw8 ilad vss cparasitic c=2f $ feed from the bias
.ends dhalo_ladder
