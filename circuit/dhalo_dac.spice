.subckt dhalo_dac vdd vss d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7 outp outn vbp vbpc vbn vbnc

* UNIT CELLS
xcell1 vdd vss d1 db1 outp outn vbp vbpc vbn vbnc dhalo_dac_cell
xcell2 vdd vss d2 db2 outp outn vbp vbpc vbn vbnc dhalo_dac_cell
xcell3 vdd vss d3 db3 outp outn vbp vbpc vbn vbnc dhalo_dac_cell
xcell4 vdd vss d4 db4 outp outn vbp vbpc vbn vbnc dhalo_dac_cell
xcell5 vdd vss d5 db5 outp outn vbp vbpc vbn vbnc dhalo_dac_cell
xcell6 vdd vss d6 db6 outp outn vbp vbpc vbn vbnc dhalo_dac_cell
xcell7 vdd vss d7 db7 outp outn vbp vbpc vbn vbnc dhalo_dac_cell

* WIRE LOADS
xcp1 outp vss cparasitic c=10f $ summing-node bus along seven cells
xcp2 outn vss cparasitic c=10f $ matches xcp1
xcp3 vbn vss cparasitic c=10f $ gate line along seven cells
xcp4 vbp vss cparasitic c=10f $ gate line along seven cells
.ends dhalo_dac
