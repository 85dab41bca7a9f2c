eye: PRBS7 at 1.25 Gb/s after 1 us holds of each level, whole macro

.include ../spice/ldd_top.spice
.include ../spice/ldd_seq_cosim.spice
.include board.spice
.include fixture.spice
.include ../build/stimulus/prbs7_data.spice

* saved nodes
* Only these are written: every terminal of each 1.8 V device, which stress_v reads, and the nodes
* and currents of the other figures. Device-internal nodes would otherwise fill most of the raw file.
.include ../build/saves/nodes.spice

.param vdd=1.8 vdd33=3.3
.param tbit=800p tclk=8n
.param en_rise=8.5n hold_zero=1.05u prbs_start=2.05u prbs_count=254
* settled swing, the last 100 ns of each hold
.param settled_span=100n
.param tstop={prbs_start + prbs_count*tbit + 5n}

* enable, launched 0.5 ns after a rising clock edge
venable enable_source 0 pwl(0 0 {en_rise} 0 {en_rise+100p} {vdd})

* data, 100 ohm per side; the offset source turns the leading hold of ones into zeros
xdata data_p_source data_n_source prbs7_data start={prbs_start} tbit={tbit} edge=60p high={vdd} low={vdd-0.2}
vhold_p data_p_shifted data_p_source pwl(0 0 {hold_zero} 0 {hold_zero+60p} -0.2 {prbs_start-30p} -0.2 {prbs_start+30p} 0)
vhold_n data_n_shifted data_n_source pwl(0 0 {hold_zero} 0 {hold_zero+60p} 0.2 {prbs_start-30p} 0.2 {prbs_start+30p} 0)
rdata_p data_p_shifted dinp 100
rdata_n data_n_shifted dinn 100

.tran 20p {tstop}

.control
set num_threads=1
set filetype=binary
run
write eye.raw
.endc
.end
