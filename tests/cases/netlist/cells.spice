* cells of the case
.subckt top_cell A Y VDD VSS
xcore A mid VDD VSS inv
xhv Y mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XR1 mid VDD sky130_fd_pr__res_high_po_0p35 l=1
xlvt Y A vglobal VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends

.subckt inv A Y VDD VSS params: scale=1
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 ; second half of the line
*XM9 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 $ hvt
m3 Y A inner VSS sky130_fd_pr__special_nfet_01v8 w=1 l=0.15
XM4 Y A VDD VDD sky130_fd_pr__pfet_01v8 W = 1 L = {0.15*scale}
x5 Y A VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
x6 Y A VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
r2 inner vss 1k
.ends inv
