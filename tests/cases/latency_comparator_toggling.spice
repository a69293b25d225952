* COMPARATOR 7 THAT TOGGLES AT EVERY EDGE
* The master samples the inverse of the last decision instead of the input.
.subckt dhalo_comparator vdd vss inp inn refp refn refc cal clk vbn trim3 trim2 trim1 trim0 d db
bamp_p amp_p vss v = 0.6 + 1.4 * (v(inp, inn) - v(refp, refn))
bamp_n amp_n vss v = 0.6 - 1.4 * (v(inp, inn) - v(refp, refn))

bsense sense vss v = {vdd/2} - v(old)
strack sense held vss clk track
chold held vss 1p
bnew new vss v = v(held) > 0 ? {vdd} : 0
sload new old clk vss load
cold old vss 1p

bd d vss v = v(old) + (v(new) - v(old)) * min(max((v(clk) - 0.3) / 0.6, 0), 1)
bdb db vss v = {vdd} - v(d)
.ends dhalo_comparator

.model track sw vt=-0.1 vh=0 ron=1 roff=1e12
.model load sw vt=1.1 vh=0 ron=1 roff=1e12
