* an instance of a cell that no file defines
xdut in out vdd18 0 lost_cell
.end
