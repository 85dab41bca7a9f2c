* an instance with one node too few
.include cells.spice
xdut in out vdd18 top_cell
.end
