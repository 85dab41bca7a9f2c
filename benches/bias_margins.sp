bias_margins: saturation margin of every mirror and cascode device of ldd_bias, and each line's capacitance over gm, at code 15

.include board.spice

* code 15 puts every DAC branch on and VBN_CORE at its highest
.param vdd=1.8 vdd33=3.3 imod=15 iref_scale=1

v18 vdd18 0 {vdd}
v33_gdrv vdd33_gdrv 0 {vdd33}
v33 vdd33 0 {vdd33}

* reference, its current read by vreference
xreference reference vdd18 0 reference_source
vreference reference iref 0

* enable high, fast charge over
venable en 0 {vdd}
vfast fc 0 0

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


.control
set num_threads=1
op
let least = 1
let margin = abs(@m.xbias.xmreference_cascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmreference_cascode.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_reference_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmreference.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmreference.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_reference = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcopy_cascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmcopy_cascode.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_copy_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_copy = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmload.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmload.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_load = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmload_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmload_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_load_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_base.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_base.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_base = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_base_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_base_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_base_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit0.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit0 = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit0_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit0_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit0_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit1.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit1 = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit1_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit1_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit1_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit2.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit2 = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit2_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit2_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit2_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit3.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit3 = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmdac_bit3_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmdac_bit3_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_dac_bit3_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcascode_core_reference.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmcascode_core_reference.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_cascode_core_reference = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_tail_core_reference = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvbn_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvbn_source.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vbn_source = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvbn_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvbn_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vbn_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcascode_reference.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmcascode_reference.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_cascode_reference = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmtail_reference.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtail_reference.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_tail_reference = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvbc_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvbc_source.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vbc_source = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvbc_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvbc_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vbc_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcore_replica.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmcore_replica.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_core_replica = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcore_load.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmcore_load.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_core_load = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmcore_load_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmcore_load_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_core_load_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvbc_core_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvbc_core_source.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vbc_core_source = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvbc_core_cascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvbc_core_cascode.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vbc_core_cascode = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvcn_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvcn_source.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vcn_source = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvcn_core_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmvcn_core_source.msky130_fd_pr__pfet_01v8[vdsat])
echo margin_vcn_core_source = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xbias.xmvcp_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmvcp_sink.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_vcp_sink = $&margin
if margin < least
let least = margin
end
* the core tail and its cascode, biased by VBN_CORE and VBC_CORE
let margin = abs(@m.xcore.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_core_tail = $&margin
if margin < least
let least = margin
end
let margin = abs(@m.xcore.xmtail_cascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmtail_cascode.msky130_fd_pr__nfet_01v8[vdsat])
echo margin_core_tail_cascode = $&margin
if margin < least
let least = margin
end
echo margin_least_v = $&least
* gm/Id of the devices that set the core current's mismatch
let ratio = abs(@m.xbias.xmreference.msky130_fd_pr__nfet_01v8[gm]) / abs(@m.xbias.xmreference.msky130_fd_pr__nfet_01v8[id])
echo gm_over_id_reference = $&ratio
let ratio = abs(@m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[gm]) / abs(@m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[id])
echo gm_over_id_copy = $&ratio
let ratio = abs(@m.xbias.xmload.msky130_fd_pr__pfet_01v8[gm]) / abs(@m.xbias.xmload.msky130_fd_pr__pfet_01v8[id])
echo gm_over_id_load = $&ratio
let ratio = abs(@m.xbias.xmdac_base.msky130_fd_pr__pfet_01v8[gm]) / abs(@m.xbias.xmdac_base.msky130_fd_pr__pfet_01v8[id])
echo gm_over_id_dac_base = $&ratio
let ratio = abs(@m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[gm]) / abs(@m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[id])
echo gm_over_id_tail_core_reference = $&ratio
let ratio = abs(@m.xcore.xmtail.msky130_fd_pr__nfet_01v8[gm]) / abs(@m.xcore.xmtail.msky130_fd_pr__nfet_01v8[id])
echo gm_over_id_core_tail = $&ratio
let supply = v(vdd18)
set vdd_level = "$&supply"
* each line's gate capacitance over the gm of its diodes
* normal strength
let capacitance = abs(@m.xbias.xmreference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmvcp_sink.msky130_fd_pr__nfet_01v8[cgg]) + 0
let gm = @m.xbias.xmreference.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_ref_top_normal_pf = $&picofarad
echo line_ref_top_normal_ms = $&millisiemens
echo line_ref_top_normal_ns = $&tau
let capacitance = abs(@m.xbias.xmload.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_base.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit0.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit1.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit2.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit3.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvbn_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvbc_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvcn_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvcn_core_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmfast_vbn_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmfast_vbc_source.msky130_fd_pr__pfet_01v8[cgg]) + 0
let gm = @m.xbias.xmload.msky130_fd_pr__pfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_pgate_normal_pf = $&picofarad
echo line_pgate_normal_ms = $&millisiemens
echo line_pgate_normal_ns = $&tau
let capacitance = abs(@m.xbias.xmcore_load.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvbc_core_source.msky130_fd_pr__pfet_01v8[cgg]) + 0
let gm = @m.xbias.xmcore_load.msky130_fd_pr__pfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_pgate_core_normal_pf = $&picofarad
echo line_pgate_core_normal_ms = $&millisiemens
echo line_pgate_core_normal_ns = $&tau
let capacitance = abs(@m.xbias.xmtail_reference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmcore_replica.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm9.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm10.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm8.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xpredrv.xm4.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmtail.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmstanding_p.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmstanding_n.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmbleed_p.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmbleed_n.msky130_fd_pr__nfet_01v8[cgg]) + 1.92e-12
let gm = @m.xbias.xmtail_reference.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbn_normal_pf = $&picofarad
echo line_vbn_normal_ms = $&millisiemens
echo line_vbn_normal_ns = $&tau
let capacitance = abs(@m.xbias.xmcascode_reference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmvbc_diode.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm7.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xpredrv.xm3.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmtail_cascode.msky130_fd_pr__nfet_01v8[cgg]) + 1.92e-12
let gm = @m.xbias.xmvbc_diode.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbc_normal_pf = $&picofarad
echo line_vbc_normal_ms = $&millisiemens
echo line_vbc_normal_ns = $&tau
let capacitance = abs(@m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmtail.msky130_fd_pr__nfet_01v8[cgg]) + 1.2e-13
let gm = @m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbn_core_normal_pf = $&picofarad
echo line_vbn_core_normal_ms = $&millisiemens
echo line_vbn_core_normal_ns = $&tau
let capacitance = abs(@m.xbias.xmvbc_core_diode.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmtail_cascode.msky130_fd_pr__nfet_01v8[cgg]) + 3.72e-12
let gm = @m.xbias.xmvbc_core_diode.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbc_core_normal_pf = $&picofarad
echo line_vbc_core_normal_ms = $&millisiemens
echo line_vbc_core_normal_ns = $&tau
* fast-charge strength
alter vfast dc = $vdd_level
op
let capacitance = abs(@m.xbias.xmreference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmcopy.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmvcp_sink.msky130_fd_pr__nfet_01v8[cgg]) + 0
let gm = @m.xbias.xmreference.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_ref_top_fast_pf = $&picofarad
echo line_ref_top_fast_ms = $&millisiemens
echo line_ref_top_fast_ns = $&tau
let capacitance = abs(@m.xbias.xmload.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_base.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit0.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit1.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit2.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmdac_bit3.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvbn_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvbc_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvcn_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvcn_core_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmfast_vbn_source.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmfast_vbc_source.msky130_fd_pr__pfet_01v8[cgg]) + 0
let gm = @m.xbias.xmload.msky130_fd_pr__pfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_pgate_fast_pf = $&picofarad
echo line_pgate_fast_ms = $&millisiemens
echo line_pgate_fast_ns = $&tau
let capacitance = abs(@m.xbias.xmcore_load.msky130_fd_pr__pfet_01v8[cgg]) + abs(@m.xbias.xmvbc_core_source.msky130_fd_pr__pfet_01v8[cgg]) + 0
let gm = @m.xbias.xmcore_load.msky130_fd_pr__pfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_pgate_core_fast_pf = $&picofarad
echo line_pgate_core_fast_ms = $&millisiemens
echo line_pgate_core_fast_ns = $&tau
let capacitance = abs(@m.xbias.xmtail_reference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmcore_replica.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm9.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm10.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm8.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xpredrv.xm4.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmtail.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmstanding_p.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmstanding_n.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmbleed_p.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmbleed_n.msky130_fd_pr__nfet_01v8[cgg]) + 1.92e-12
let gm = @m.xbias.xmtail_reference.msky130_fd_pr__nfet_01v8[gm]
let gm = gm + @m.xbias.xmfast_tail.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbn_fast_pf = $&picofarad
echo line_vbn_fast_ms = $&millisiemens
echo line_vbn_fast_ns = $&tau
let capacitance = abs(@m.xbias.xmcascode_reference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xbias.xmvbc_diode.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xinbuf.xm7.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xpredrv.xm3.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xgdrv.xmtail_cascode.msky130_fd_pr__nfet_01v8[cgg]) + 1.92e-12
let gm = @m.xbias.xmvbc_diode.msky130_fd_pr__nfet_01v8[gm]
let gm = gm + @m.xbias.xmfast_vbc_diode.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbc_fast_pf = $&picofarad
echo line_vbc_fast_ms = $&millisiemens
echo line_vbc_fast_ns = $&tau
let capacitance = abs(@m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmtail.msky130_fd_pr__nfet_01v8[cgg]) + 1.2e-13
let gm = @m.xbias.xmtail_core_reference.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbn_core_fast_pf = $&picofarad
echo line_vbn_core_fast_ms = $&millisiemens
echo line_vbn_core_fast_ns = $&tau
let capacitance = abs(@m.xbias.xmvbc_core_diode.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xcore.xmtail_cascode.msky130_fd_pr__nfet_01v8[cgg]) + 3.72e-12
let gm = @m.xbias.xmvbc_core_diode.msky130_fd_pr__nfet_01v8[gm]
let picofarad = capacitance * 1e12
let millisiemens = gm * 1e3
let tau = capacitance / gm * 1e9
echo line_vbc_core_fast_pf = $&picofarad
echo line_vbc_core_fast_ms = $&millisiemens
echo line_vbc_core_fast_ns = $&tau
.endc
.end
