rppd thermal noise against 4kTR
.param rw=2u rl=60u
idc 0 a dc 10u ac 1
xr1 a 0 0 rppd w={rw} l={rl}
.noise v(a) idc dec 1 1meg 1meg
.control
op
let resistance = v(a) / 10u
print resistance
run
setplot noise1
print onoise_spectrum
.endc
.end
