* code 10 is the specification's operating point
.param imod=10 iref_scale=1

* supplies
v18 vdd18 0 {vdd}
v33 vdd33 0 {vdd33}

* clock and reset, 50 ohm sources with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source rst_n 50

* enable, 50 ohm, from the bench's enable_source
renable enable_source en 50

* reference, its current read by vreference
xreference reference vdd18 0 reference_source scale={iref_scale}
vreference reference iref 0

* modulation code, 50 ohm sources at the VDD18 level
vimod3 imod3_source 0 {vdd*(floor(imod/8) - 2*floor(imod/16))}
vimod2 imod2_source 0 {vdd*(floor(imod/4) - 2*floor(imod/8))}
vimod1 imod1_source 0 {vdd*(floor(imod/2) - 2*floor(imod/4))}
vimod0 imod0_source 0 {vdd*(imod - 2*floor(imod/2))}
rimod3 imod3_source imod3 50
rimod2 imod2_source imod2 50
rimod1 imod1_source imod1 50
rimod0 imod0_source imod0 50

xdut dinp dinn clk en rst_n imod3 imod2 imod1 imod0 iref outp outn vdd18 vdd33 0 ldd_top

xload_p outp termp vdd33 0 package_load
xload_n outn termn vdd33 0 package_load
