imod: modulation current of all 16 codes with data held high, then a PRBS7 burst at burst_code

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

* codes
* Code c is held from boundary(c) to boundary(c+1), and its current is averaged over the last
* code_span of its hold, one whole CLK period so that the clock's ripple cancels. Code 0 is also
* applied through the wake-up, and is held until the tails have settled from it.
.param code_start=96n code_hold=16n code_span=8n code_edge=100p
.func boundary(code) {code_start + code*code_hold}
.param sweep_stop={code_start + 16*code_hold}

* burst
* With burst_code below 0 the run ends after code 15. Otherwise EN falls, IMOD is set to
* burst_code while EN is low, and PRBS7 starts at the next EN rise.
.param burst_code=-1
.param en_rise1=8.5n en_fall1={sweep_stop+0.5n} code_set={en_fall1+8n} en_rise2={en_fall1+192n}
.param prbs_start={en_rise2} prbs_count=254
.param tstop={burst_code < 0 ? sweep_stop + 1n : prbs_start + prbs_count*tbit + 5n}

* enable, launched 0.5 ns after a rising clock edge
venable enable_source 0 pwl(0 0 {en_rise1} 0 {en_rise1+100p} {vdd} {en_fall1} {vdd} {en_fall1+100p} 0
+ {en_rise2} 0 {en_rise2+100p} {vdd})

* IMOD, 0 to 15, then burst_code
* The fixture's sources are held at code 0, and a current into each pin's 50 ohm sets the code, so
* every pin still sees a 50 ohm source at the VDD18 level.
.param imod=0 code_current={vdd/50}
.func level(code, weight) {code_current*(floor(code/weight) - 2*floor(code/(2*weight)))}
iimod3 0 imod3 pwl(0 0
+ {boundary(8)} 0 {boundary(8)+code_edge} {code_current}
+ {code_set} {code_current} {code_set+code_edge} {level(burst_code, 8)})
iimod2 0 imod2 pwl(0 0
+ {boundary(4)} 0 {boundary(4)+code_edge} {code_current}
+ {boundary(8)} {code_current} {boundary(8)+code_edge} 0
+ {boundary(12)} 0 {boundary(12)+code_edge} {code_current}
+ {code_set} {code_current} {code_set+code_edge} {level(burst_code, 4)})
iimod1 0 imod1 pwl(0 0
+ {boundary(2)} 0 {boundary(2)+code_edge} {code_current}
+ {boundary(4)} {code_current} {boundary(4)+code_edge} 0
+ {boundary(6)} 0 {boundary(6)+code_edge} {code_current}
+ {boundary(8)} {code_current} {boundary(8)+code_edge} 0
+ {boundary(10)} 0 {boundary(10)+code_edge} {code_current}
+ {boundary(12)} {code_current} {boundary(12)+code_edge} 0
+ {boundary(14)} 0 {boundary(14)+code_edge} {code_current}
+ {code_set} {code_current} {code_set+code_edge} {level(burst_code, 2)})
iimod0 0 imod0 pwl(0 0
+ {boundary(1)} 0 {boundary(1)+code_edge} {code_current}
+ {boundary(2)} {code_current} {boundary(2)+code_edge} 0
+ {boundary(3)} 0 {boundary(3)+code_edge} {code_current}
+ {boundary(4)} {code_current} {boundary(4)+code_edge} 0
+ {boundary(5)} 0 {boundary(5)+code_edge} {code_current}
+ {boundary(6)} {code_current} {boundary(6)+code_edge} 0
+ {boundary(7)} 0 {boundary(7)+code_edge} {code_current}
+ {boundary(8)} {code_current} {boundary(8)+code_edge} 0
+ {boundary(9)} 0 {boundary(9)+code_edge} {code_current}
+ {boundary(10)} {code_current} {boundary(10)+code_edge} 0
+ {boundary(11)} 0 {boundary(11)+code_edge} {code_current}
+ {boundary(12)} {code_current} {boundary(12)+code_edge} 0
+ {boundary(13)} 0 {boundary(13)+code_edge} {code_current}
+ {boundary(14)} {code_current} {boundary(14)+code_edge} 0
+ {boundary(15)} 0 {boundary(15)+code_edge} {code_current}
+ {code_set} {code_current} {code_set+code_edge} {level(burst_code, 1)})

* data, 100 ohm per side, held high until prbs_start
xdata data_p_source data_n_source prbs7_data start={prbs_start} tbit={tbit} edge=60p high={vdd} low={vdd-0.2}
rdata_p data_p_source dinp 100
rdata_n data_n_source dinn 100

* Steps of up to 100 ps in the sweep alone, whose inputs other than CLK stay still for 16 ns at a
* time; at tt they gave the currents of 20 ps steps within 1 nA in a third of the CPU time. The
* burst keeps the eye bench's 20 ps.
.param tstep={burst_code < 0 ? 100p : 20p}
.tran {tstep} {tstop}

.control
set num_threads=1
set filetype=binary
run
write imod.raw
.endc
.end
