pdown: settled power-down, a short burst, then 400 ns of power-down entry

.include ../spice/ldd_top.spice
.include ../build/flow/ldd_seq.spice
.include board.spice
.include fixture.spice
.include ../build/stimulus/pattern1100_data.spice

* saved nodes
* Only these are written: every terminal of each 1.8 V device, which stress_v reads, and the nodes
* and currents of the other figures. Device-internal nodes would otherwise fill most of the raw file.
.include ../build/saves/pdown/nodes.spice

.param vdd=1.8 vdd33=3.3
.param tbit=800p tclk=8n pattern_start=4n
.param settled_start=8n settled_stop=208n
.param en_rise=208.5n en_fall=408.5n
.param burst_start=304n burst_stop=408n
.param entry_start=608n entry_stop=808n tstop=812n

* enable, launched 0.5 ns after a rising clock edge
venable enable_source 0 pwl(0 0 {en_rise} 0 {en_rise+100p} {vdd} {en_fall} {vdd} {en_fall+100p} 0)

* data, 100 ohm per side
xdata data_p_source data_n_source pattern1100_data start={pattern_start} tbit={tbit} edge=60p high={vdd} low={vdd-0.2}
rdata_p data_p_source dinp 100
rdata_n data_n_source dinn 100

* Steps of up to 1 ns, because the routed sequencer's cells switch at every CLK edge, and steps of
* at most 20 ps made a run of 2.4 us take about 15 CPU-minutes. Every source edge is still a
* breakpoint, and the truncation error sets the steps around it. At tt, steps of up to 200 ps gave
* the same peak device voltages within 2 mV and a power-down current 2% higher.
.tran 20p {tstop} 0 1n

.control
set num_threads=1
set filetype=binary
run
write pdown.raw
.endc
.end
