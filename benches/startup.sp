startup: supplies ramped from zero with EN low, then one burst after the wait

.include ../spice/ldd_top.spice
.include ../spice/ldd_seq_cosim.spice
.include board.spice
.include ../build/stimulus/pattern1100_data.spice

* saved nodes
.include ../build/saves/nodes.spice

.param vdd=1.8 vdd33=3.3
.param tbit=800p tclk=8n ramp=20n wait=10u
* Both supplies come up at a whole number of clock periods, and the wait is one as well, so that EN
* is launched 0.5 ns after a rising clock edge.
.param vdd18_up={ramp} supplies_up={2*ramp}
.param clock_start={supplies_up+tclk} reset_release={clock_start+tclk+0.5n}
.param en_rise1={supplies_up+wait+0.5n} pattern_start={en_rise1-4.5n} tstop={en_rise1+200n}
.csparam supplies_up={supplies_up}
.csparam wait={wait}
.csparam en_rise1={en_rise1}

* supplies, VDD18 first, from zero with no initial condition
v18 vdd18 0 pwl(0 0 {vdd18_up} {vdd})
v33 vdd33 0 pwl(0 0 {vdd18_up} 0 {supplies_up} {vdd33})

* clock and reset start once both supplies are up
vclock clock_source 0 pulse(0 {vdd} {clock_start} 100p 100p {tclk/2-100p} {tclk})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release+100p} {vdd})
rreset reset_source rst_n 50

* enable, launched 0.5 ns after a rising clock edge
venable enable_source 0 pwl(0 0 {en_rise1} 0 {en_rise1+100p} {vdd})
renable enable_source en 50

* reference, its current read by vreference
* A 20 ns VDD18 ramp kicks the bench reference's gate through its own large pfets, which cuts the
* output device off and pulls IREF a few hundred mV below VSS before it recovers. stress_v then
* counts that output device at up to 2.2 V, so stress_blocks_v is the figure of the macro.
xreference reference vdd18 0 reference_source
vreference reference iref 0

* modulation code 10; data and code sit at their levels from the start, ahead of VDD18
vimod3 imod3_source 0 {vdd}
vimod2 imod2_source 0 0
vimod1 imod1_source 0 {vdd}
vimod0 imod0_source 0 0
rimod3 imod3_source imod3 50
rimod2 imod2_source imod2 50
rimod1 imod1_source imod1 50
rimod0 imod0_source imod0 50

* data, 100 ohm per side, held until just before EN
xdata data_p_source data_n_source pattern1100_data start={pattern_start} tbit={tbit} edge=60p high={vdd} low={vdd-0.2}
rdata_p data_p_source dinp 100
rdata_n data_n_source dinn 100

xdut dinp dinn clk en rst_n imod3 imod2 imod1 imod0 iref outp outn vdd18 vdd33 0 ldd_top

xload_p outp termp vdd33 0 package_load
xload_n outn termn vdd33 0 package_load

* Steps of up to 1 ns while EN is low, where the sequencer's outputs never change. Breakpoints
* every 10 ps from 2 ns before EN hold the steps of the burst within the 25 ps output delay of
* the co-simulated sequencer, which longer steps can send back in time.
vstep_guard step_guard 0 pulse(0 1m {en_rise1-2n} 10p 10p 0 20p)
rstep_guard step_guard 0 1meg

.tran 20p {tstop} 0 1n

.control
set num_threads=1
set filetype=binary
run
write startup.raw

* settling of the reference's gate line, 20 mV about its level just before EN
* The level at EN stands for the settled one, so ref_settle_us is the settling time only when the
* wait is well beyond it.
meas tran ref_parked find v(xdut.xbias.ref_top) at=$&en_rise1
let ref_error = abs(v(xdut.xbias.ref_top) - ref_parked)
meas tran ref_settled when ref_error=20m cross=last to=$&en_rise1
let ref_settle_us = (ref_settled - supplies_up) * 1e6
let wait_us = wait * 1e6
print ref_settle_us wait_us
.endc
.end
