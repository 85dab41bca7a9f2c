* fixture of the save-list case
v18 vdd18 0 1.8
v33 vdd33 0 3.3
xdut in outp vdd18 0 top_cell
rterm outp termp 1
