* cells of the save-list case
.subckt top_cell A Y VDD VSS
xcore A mid VDD VSS inv
xbuffer mid VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_1
xhv Y drift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR1 mid VDD sky130_fd_pr__res_high_po_0p35 l=1
.ends

.subckt inv A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
r2 inner vss 1k
.ends inv
