core: differential DC swing of ldd_core into the package loads, one copy in each data state

.include board.spice

.param vdd=1.8 vdd33=3.3
.param in_high={vdd} in_low={vdd-0.75}
.param g2_on={vdd33-0.9} g2_off={vdd33-0.5}

v18 vdd18 0 {vdd}
v33 vdd33 0 {vdd33}

* bias: 100 uA into the same tail and cascode units as ldd_bias, VBN at the cascode's drain
ivbn vdd18 vbn 100u
rvbn vdd18 vbn 10meg
xreference_cascode vbn vbc reference_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreference_tail reference_mid vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* VBN feeds the bleeds only. The modulation tail takes VBN_CORE, from a reference of its own built from
* one core tail unit (6/0.6 um) and 100 uA, so the tail still copies 160 x 100 uA (16 mA, IMOD code 10).
ivbn_core vdd18 vbn_core 100u
rvbn_core vdd18 vbn_core 10meg
xcore_reference_cascode vbn_core vbc core_reference_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcore_reference_tail core_reference_mid vbn_core 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ivbc vdd18 vbc 100u
rvbc vdd18 vbc 10meg
xvbc_diode vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* keep-alive gate from the IREF diode through 10 kohm, as in ldd_bias
ikeep vdd18 iref 100u
riref vdd18 iref 10meg
xreference iref iref 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
rkeep iref keep 10k

* copy a: P side on; copy b: N side on
* pre-driver outputs through 150 ohm, T2 gates through the 250 ohm ldd_gdrv loads
vinp_a inp_a_source 0 {in_high}
vinn_a inn_a_source 0 {in_low}
vg2p_a g2p_a_source 0 {g2_on}
vg2n_a g2n_a_source 0 {g2_off}
rinp_a inp_a_source inp_a 150
rinn_a inn_a_source inn_a 150
rg2p_a g2p_a_source g2p_a 250
rg2n_a g2n_a_source g2n_a 250
xdut_a inp_a inn_a g2p_a g2n_a outp_a outn_a vbn vbn_core vbc keep vdd18 0 ldd_core
xload_pa outp_a termp_a vdd33 0 package_load
xload_na outn_a termn_a vdd33 0 package_load

vinp_b inp_b_source 0 {in_low}
vinn_b inn_b_source 0 {in_high}
vg2p_b g2p_b_source 0 {g2_off}
vg2n_b g2n_b_source 0 {g2_on}
rinp_b inp_b_source inp_b 150
rinn_b inn_b_source inn_b 150
rg2p_b g2p_b_source g2p_b 250
rg2n_b g2n_b_source g2n_b 250
xdut_b inp_b inn_b g2p_b g2n_b outp_b outn_b vbn vbn_core vbc keep vdd18 0 ldd_core
xload_pb outp_b termp_b vdd33 0 package_load
xload_nb outn_b termn_b vdd33 0 package_load

.control
set num_threads=1
op
let swing_v = (v(termn_a) - v(termp_a)) - (v(termn_b) - v(termp_b))
let tail_ma = 1000 * (v(vdd33) - v(termp_a)) / 50 + 1000 * (v(vdd33) - v(termn_a)) / 50
print swing_v tail_ma
.endc
.end
