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
xreference reference vdd18 0 reference_source
vreference reference iref 0

xdut dinp dinn clk en rst_n iref outp outn vdd18 vdd33 0 ldd_top

xload_p outp termp vdd33 0 package_load
xload_n outn termn vdd33 0 package_load
