bias: ldd_bias waking into the leaves it biases, fast charge ending 4 ns after EN

.include board.spice

.param vdd=1.8 vdd33=3.3 imod=10 iref_scale=1
.param en_rise=20n fast_stop=4n tstop=220n
* lines read at the fast-charge release and at the mute release of the normal wake-up
.param check_fast={en_rise+fast_stop} check_normal={en_rise+28n}
.param settled_start={tstop-20n}

v18 vdd18 0 {vdd}
v33_gdrv vdd33_gdrv 0 {vdd33}
v33 vdd33 0 {vdd33}

* reference, its current read by vreference
xreference reference vdd18 0 reference_source
vreference reference iref 0

* enable and fast charge, 50 ohm, 100 ps edges
venable enable_source 0 pwl(0 0 {en_rise} 0 {en_rise+100p} {vdd})
vfast fast_source 0 pwl(0 0 {en_rise} 0 {en_rise+100p} {vdd} {check_fast} {vdd} {check_fast+100p} 0)
renable enable_source en 50
rfast fast_source fc 50

* IMOD, 50 ohm
vimod3 imod3_source 0 {vdd*(floor(imod/8) - 2*floor(imod/16))}
vimod2 imod2_source 0 {vdd*(floor(imod/4) - 2*floor(imod/8))}
vimod1 imod1_source 0 {vdd*(floor(imod/2) - 2*floor(imod/4))}
vimod0 imod0_source 0 {vdd*(imod - 2*floor(imod/2))}
rimod3 imod3_source imod3 50
rimod2 imod2_source imod2 50
rimod1 imod1_source imod1 50
rimod0 imod0_source imod0 50

xbias iref en fc imod3 imod2 imod1 imod0 vbn vbc vbn_core vbc_core keep vdd18 0 ldd_bias

* loads: every leaf that takes a bias line, data held high, mute released
vdata_p data_p 0 {vdd}
vdata_n data_n 0 {vdd-0.2}
vmute mute 0 0
xinbuf data_p data_n buffer_p buffer_n mute vbn vbc keep vdd18 0 ldd_inbuf
xpredrv buffer_p buffer_n gate_p gate_n vbn vbc keep vdd18 0 ldd_predrv
xgdrv gate_p gate_n g2p g2n vbn vbc keep vdd33_gdrv vdd18 0 ldd_gdrv
xcore gate_p gate_n g2p g2n outp outn vbn vbn_core vbc_core keep vdd18 0 ldd_core
xload_p outp termp vdd33 0 package_load
xload_n outn termn vdd33 0 package_load

* wire loads of the bias lines, as in ldd_top
cwire_vbn vbn 0 120f
cwire_vbc vbc 0 120f
cwire_vbn_core vbn_core 0 120f
cwire_vbc_core vbc_core 0 120f
cwire_keep keep 0 80f

.tran 20p {tstop}

.control
set num_threads=1
set filetype=binary
save v(vbn) v(vbc) v(vbn_core) v(vbc_core) v(en) v(fc) i(v33) i(v33_gdrv) i(vreference)
run
write bias.raw
.endc
.end
