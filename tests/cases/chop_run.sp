xint1 is the title line of a SPICE deck and names nothing
.include chop_cells.spice
vsupply vdd 0 1.2
xint1 ip in x1p x1n vdd 0 vdd 0 int1
xota ainp ainn aoutp aoutn vdd 0 vdd 0 ota1
.end
