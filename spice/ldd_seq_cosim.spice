.subckt ldd_seq CLK EN RST_N BIAS_EN FAST_CHARGE MUTE VDD18 VSS

* XSPICE bridges, gates and d_cosim default to 1 ns of delay, which would shift
* every edge of the sequence. Each delay below is set to a few ps, except that of
* d_cosim itself.

* input bridges
* An adc_bridge with in_low below in_high reports an unknown level inside the
* band, and Icarus takes 0-x and x-1 as two rising edges of clk. Each input is
* therefore bridged at 60% and at 40% of vdd, and a gate loop holds the last
* level in between, which gives the same thresholds as hysteresis.
.model seq_adc_high adc_bridge (in_low={0.6*vdd} in_high={0.6*vdd}
+ rise_delay=2p fall_delay=2p)
.model seq_adc_low adc_bridge (in_low={0.4*vdd} in_high={0.4*vdd}
+ rise_delay=2p fall_delay=2p)
.model seq_and d_and (rise_delay=1p fall_delay=1p input_load=0)
.model seq_or d_or (rise_delay=1p fall_delay=1p input_load=0)
ain_high [%vd(CLK VSS) %vd(EN VSS) %vd(RST_N VSS)] [clk_high en_high rst_n_high]
+ seq_adc_high
ain_low [%vd(CLK VSS) %vd(EN VSS) %vd(RST_N VSS)] [clk_low en_low rst_n_low]
+ seq_adc_low
aclk_hold [clk_low clk_d] clk_hold seq_and
aclk_set [clk_high clk_hold] clk_d seq_or
aen_hold [en_low en_d] en_hold seq_and
aen_set [en_high en_hold] en_d seq_or
arst_n_hold [rst_n_low rst_n_d] rst_n_hold seq_and
arst_n_set [rst_n_high rst_n_hold] rst_n_d seq_or

* sequencer
* d_in follows the module's input order (clk rst_n en), not the port order.
* The output delay is longer than the deck's largest time step. With a shorter one, an
* output found inside a long step makes d_cosim cut that step back, ngspice can then accept a
* time before the event, and Icarus, which cannot go back, stops with a time reversal.
.model ldd_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ldd_seq.vvp"]
+ delay=25p
aseq [clk_d rst_n_d en_d] [bias_en_d fast_charge_d mute_d] ldd_seq_model

* output bridges
* The ramps are 0.3 ns, as a kit register output slews into its own load. An ideal
* 0.1 ns ramp kicked the first buffer's inner node 70 mV above VDD18.
.model seq_not d_inverter (rise_delay=1p fall_delay=1p input_load=0)
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=0 t_rise=300p t_fall=300p)
abias_en_not bias_en_d bias_en_n_d seq_not
afast_charge_not fast_charge_d fast_charge_n_d seq_not
amute_not mute_d mute_n_d seq_not
aout [bias_en_n_d fast_charge_n_d mute_n_d]
+ [%vd(bias_en_n VSS) %vd(fast_charge_n VSS) %vd(mute_n VSS)] seq_dac

* output drivers
* Inverters, not buffers. A kit buffer's inner node is kicked by its own input edge, to
* 1.935 V at ss, 85 C and 1.89 V from a 0.3 ns ramp. An inverter's output has the line's
* load to hold it. fast_charge gets the strongest, because the switch channels in ldd_bias
* push on it while VBN and VBC charge.
xbias_en bias_en_n VSS VSS VDD18 VDD18 BIAS_EN sky130_fd_sc_hd__inv_2
xfast_charge fast_charge_n VSS VSS VDD18 VDD18 FAST_CHARGE sky130_fd_sc_hd__inv_8
xmute mute_n VSS VSS VDD18 VDD18 MUTE sky130_fd_sc_hd__inv_2

.ends ldd_seq
