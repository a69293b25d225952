* COMPARATOR 7 WITH A KNOWN TRIP POINT, PREAMPLIFIER ZERO AND DELAY
* The test sets trip7, zero7 and delay7. The decision is taken at the rising clock edge and
* reaches d after exactly delay7, with the edge's own ramp.
.subckt dhalo_comparator vdd vss inp inn refp refn refc cal clk vbn trim3 trim2 trim1 trim0 d db

* PREAMPLIFIER
bamp_p amp_p vss v = 0.6 + 1.4 * (v(inp, inn) - v(refp, refn) - {zero7})
bamp_n amp_n vss v = 0.6 - 1.4 * (v(inp, inn) - v(refp, refn) - {zero7})

* MASTER, HELD FROM THE RISING EDGE
bsense sense vss v = v(inp, inn) - v(refp, refn) - {trip7}
strack sense held vss clk track
chold held vss 1p
bnew new vss v = v(held) > 0 ? {vdd} : 0

* SLAVE, LOADED ONCE THE EDGE IS OVER
sload new old clk vss load
cold old vss 1p

* OUTPUT
* The output moves from the old to the new decision as the clock passes 0.3 to 0.9 V, so its
* midpoint falls on the midpoint of the clock edge at any time step.
bq q vss v = v(old) + (v(new) - v(old)) * min(max((v(clk) - 0.3) / 0.6, 0), 1)
tdelay q vss d vss z0=50 td={delay7}
rd d vss 50
bdb db vss v = {vdd} - v(d)
.ends dhalo_comparator

.model track sw vt=-0.1 vh=0 ron=1 roff=1e12
.model load sw vt=1.1 vh=0 ron=1 roff=1e12
