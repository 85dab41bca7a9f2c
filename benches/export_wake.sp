export_wake: wake-up of the exported macro in plain ngspice at tt, data 1100 at 1.25 Gb/s

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/export/ldd_macro.spice
.include board.spice

.param vdd=1.8 vdd33=3.3
.param tclk=8n tbit=800p en_rise=8.5n data_start=4n tstop=72n

* supplies
v18 vdd18 0 {vdd}
v33 vdd33 0 {vdd33}

* reference, 100 uA from a kit pfet on VDD18
xreference iref vdd18 0 reference_source

* clock, reset and enable, 50 ohm sources with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 {en_rise} 0 {en_rise+100p} {vdd})
renable enable_source en 50

* modulation code 10, 50 ohm sources
vimod3 imod3_source 0 {vdd}
vimod2 imod2_source 0 0
vimod1 imod1_source 0 {vdd}
vimod0 imod0_source 0 0
rimod3 imod3_source imod3 50
rimod2 imod2_source imod2 50
rimod1 imod1_source imod1 50
rimod0 imod0_source imod0 50

* data, 100 ohm per side
vdata_p data_p_source 0 pulse({vdd-0.2} {vdd} {data_start} 60p 60p {2*tbit-60p} {4*tbit})
vdata_n data_n_source 0 pulse({vdd} {vdd-0.2} {data_start} 60p 60p {2*tbit-60p} {4*tbit})
rdata_p data_p_source dinp 100
rdata_n data_n_source dinn 100

xdut dinp dinn clk en rst_n imod3 imod2 imod1 imod0 iref outp outn vdd18 vdd33 0 ldd_top

xload_p outp termp vdd33 0 package_load
xload_n outn termn vdd33 0 package_load

.tran 20p {tstop}

.control
set num_threads=1
save v(termp) v(termn)
run
let difference = v(termn) - v(termp)

* muted, then the second bit of a one and of a zero after wake-up
meas tran quiet_high max difference from=20n to=36n
meas tran quiet_low min difference from=20n to=36n
meas tran one_v min difference from=68.8n to=69.6n
meas tran zero_v max difference from=70.4n to=71.2n
let quiet_v = quiet_high - quiet_low
let swing_v = one_v - zero_v
print quiet_v swing_v

* ngspice exits 0 even when d_cosim can't load the sequencer, whose outputs then never switch
if swing_v < 1.0
  echo "export_wake: the outputs did not switch after wake-up, check the sequencer's messages above"
  quit 1
end
.endc
.end
