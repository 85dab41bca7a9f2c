ldd_seq wake-up sequence through the co-simulation wrapper

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ldd_seq_cosim.spice

* supply and bench sources
vdd18 vdd18 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclk clk_source clk 50
vrst_n rst_n_source 0 pwl(0 0 10n 0 10.1n {vdd} 280n {vdd} 280.1n 0)
rrst_n rst_n_source rst_n 50

* bursts
* Every en edge is launched 1 ns after a rising clk edge, while clk is high.
ven en_source 0 pwl(0 0 26n 0 26.1n {vdd} 90n {vdd} 90.1n 0
+ 122n 0 122.1n {vdd} 170n {vdd} 170.1n 0
+ 202n 0 202.1n {vdd} 210n {vdd} 210.1n 0
+ 218n 0 218.1n {vdd} 258n {vdd} 258.1n 0
+ 266n 0 266.1n {vdd})
ren en_source en 50

xseq clk en rst_n bias_en fast_charge mute vdd18 0 ldd_seq

* loads
cbias_en bias_en 0 50f
cfast_charge fast_charge 0 50f
cmute mute 0 50f

.control
set num_threads=1
save v(en) v(bias_en) v(fast_charge) v(mute)
tran 20p 285n

* reset from time zero
meas tran reset_bias_en find v(bias_en) at=5n
meas tran reset_fast_charge find v(fast_charge) at=5n
meas tran reset_mute find v(mute) at=5n

* burst after reset
meas tran bias_on_first trig v(en) val=0.9 td=25n rise=1 targ v(bias_en) val=0.9 td=25n rise=1
meas tran charge_off_first trig v(en) val=0.9 td=25n rise=1 targ v(fast_charge) val=0.9 td=25n fall=1
meas tran mute_off_first trig v(en) val=0.9 td=25n rise=1 targ v(mute) val=0.9 td=25n fall=1
meas tran bias_off_first trig v(en) val=0.9 td=89n fall=1 targ v(bias_en) val=0.9 td=89n fall=1
meas tran mute_on_first trig v(en) val=0.9 td=89n fall=1 targ v(mute) val=0.9 td=89n rise=1
meas tran end_bias_en_first find v(bias_en) at=91.05n
meas tran end_fast_charge_first find v(fast_charge) at=91.05n
meas tran end_mute_first find v(mute) at=91.05n

* burst after a full burst
meas tran bias_on_second trig v(en) val=0.9 td=121n rise=1 targ v(bias_en) val=0.9 td=121n rise=1
meas tran charge_off_second trig v(en) val=0.9 td=121n rise=1 targ v(fast_charge) val=0.9 td=121n fall=1
meas tran mute_off_second trig v(en) val=0.9 td=121n rise=1 targ v(mute) val=0.9 td=121n fall=1
meas tran bias_off_second trig v(en) val=0.9 td=169n fall=1 targ v(bias_en) val=0.9 td=169n fall=1
meas tran mute_on_second trig v(en) val=0.9 td=169n fall=1 targ v(mute) val=0.9 td=169n rise=1
meas tran end_bias_en_second find v(bias_en) at=171.05n
meas tran end_fast_charge_second find v(fast_charge) at=171.05n
meas tran end_mute_second find v(mute) at=171.05n

* burst aborted in mid-count
meas tran bias_on_abort trig v(en) val=0.9 td=201n rise=1 targ v(bias_en) val=0.9 td=201n rise=1
meas tran bias_off_abort trig v(en) val=0.9 td=209n fall=1 targ v(bias_en) val=0.9 td=209n fall=1
meas tran charge_off_abort trig v(en) val=0.9 td=209n fall=1 targ v(fast_charge) val=0.9 td=209n fall=1
meas tran end_bias_en_abort find v(bias_en) at=211.05n
meas tran end_fast_charge_abort find v(fast_charge) at=211.05n
meas tran end_mute_abort find v(mute) at=211.05n

* burst one period after the abort
meas tran bias_on_resumed trig v(en) val=0.9 td=217n rise=1 targ v(bias_en) val=0.9 td=217n rise=1
meas tran charge_off_resumed trig v(en) val=0.9 td=217n rise=1 targ v(fast_charge) val=0.9 td=217n fall=1
meas tran mute_off_resumed trig v(en) val=0.9 td=217n rise=1 targ v(mute) val=0.9 td=217n fall=1
meas tran bias_off_resumed trig v(en) val=0.9 td=257n fall=1 targ v(bias_en) val=0.9 td=257n fall=1
meas tran mute_on_resumed trig v(en) val=0.9 td=257n fall=1 targ v(mute) val=0.9 td=257n rise=1
meas tran end_bias_en_resumed find v(bias_en) at=259.05n
meas tran end_fast_charge_resumed find v(fast_charge) at=259.05n
meas tran end_mute_resumed find v(mute) at=259.05n

* reset during a burst
meas tran burst_reset_bias_en find v(bias_en) at=284n
meas tran burst_reset_fast_charge find v(fast_charge) at=284n
meas tran burst_reset_mute find v(mute) at=284n
.endc

.end
