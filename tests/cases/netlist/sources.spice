* supplies
v18 vdd18 0 {vdd}
v33 vdd33 0 {vdd33}
vglob vglobal 0 0.9
