* a 1.8 V device with three nodes
.subckt bad_cell A B
XM1 A B 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
xdut in out bad_cell
.end
