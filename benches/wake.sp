wake: three wake-ups with data running, one after a full burst and one after an abort in mid-count

.include ../spice/ldd_top.spice
.include ../spice/ldd_seq_cosim.spice
.include board.spice
.include fixture.spice
.include ../build/stimulus/pattern1100_data.spice

* saved nodes
* Only these are written: every terminal of each 1.8 V device, which stress_v reads, and the nodes
* and currents of the other figures. Device-internal nodes would otherwise fill most of the raw file.
.include ../build/saves/nodes.spice

.param vdd=1.8 vdd33=3.3
.param tbit=800p tclk=8n pattern_start=4n
.param en_rise1=8.5n en_fall1=408.5n
.param en_rise2=600.5n en_fall2=800.5n
.param en_rise3=1000.5n en_fall3=1016.5n
.param en_rise4=1024.5n tstop=1224.5n

* enable, launched 0.5 ns after a rising clock edge
venable enable_source 0 pwl(0 0 {en_rise1} 0 {en_rise1+100p} {vdd} {en_fall1} {vdd} {en_fall1+100p} 0
+ {en_rise2} 0 {en_rise2+100p} {vdd} {en_fall2} {vdd} {en_fall2+100p} 0
+ {en_rise3} 0 {en_rise3+100p} {vdd} {en_fall3} {vdd} {en_fall3+100p} 0
+ {en_rise4} 0 {en_rise4+100p} {vdd})

* data, 100 ohm per side
xdata data_p_source data_n_source pattern1100_data start={pattern_start} tbit={tbit} edge=60p high={vdd} low={vdd-0.2}
rdata_p data_p_source dinp 100
rdata_n data_n_source dinn 100

.tran 20p {tstop}

.control
set num_threads=1
set filetype=binary
run
write wake.raw
.endc
.end
