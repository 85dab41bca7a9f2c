* a subcircuit with no end
.subckt open_cell A B
r1 A B 1k
.end
