* an element line that starts with a digit
.include cells.spice
xdut in out vdd18 0 top_cell
5 in out 1k
.end
