* netlist reader case, flattened by tests/test_netlist.py
.param MC_MM_SWITCH=0 corner_factor=1
.include kit/models_fet.spice
.lib kit/sky130.lib.spice tt
.param tbit=800p
.param prbs_start = 10n
.param span={prbs_start + 2*tbit}
.param settle='(span - 2n) / 4'
.include cells.spice
.lib sections.lib slow
.global vglobal
.include sources.spice
.param tbit=400p  $ the last definition wins
xdut in out vdd18 GND top_cell
r1 out vdd33 50
.control
set num_threads=1
xnot a b c
tran 10p 10n
.endc
.end
