* COMPARATOR 7 THAT NEVER TOGGLES
* The preamplifier follows the input, and d rests at level7 whatever the decision.
.subckt dhalo_comparator vdd vss inp inn refp refn refc cal clk vbn trim3 trim2 trim1 trim0 d db
bamp_p amp_p vss v = 0.6 + 1.4 * (v(inp, inn) - v(refp, refn))
bamp_n amp_n vss v = 0.6 - 1.4 * (v(inp, inn) - v(refp, refn))
vd d vss {level7}
vdb db vss {vdd - level7}
.ends dhalo_comparator
