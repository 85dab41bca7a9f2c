v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldd_bias} 0 -760 0 0 0.6 0.6 {}
T {EN high: IREF enters the cascoded diode through Mpath, and every copy is cascoded, so each mirror drain sits at the Vds of its reference.} 0 -700 0 0 0.25 0.25 {}
T {EN low: Mpath opens, IREF rises towards VDD18, and only the trickle through Rtrickle (at most 1 uA) flows, into the keep-alive diode.} 0 -670 0 0 0.25 0.25 {}
T {EN low: ref_top is parked on KEEP, vcn and the bias lines clamped to VSS, pgate, pgate_core and vcp pulled to VDD18.} 0 -640 0 0 0.25 0.25 {}
T {FC high: a 9x copy of every branch charges the bias lines at ten times the strength, and vcn and vcp are forced to their on levels.} 0 -610 0 0 0.25 0.25 {}
T {VBC_CORE is fed by a replica of a VBN-biased tail unit, so the core tail cannot turn on before the ldd_gdrv currents flow.} 0 -580 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=FC}
C {opin.sym} -300 -500 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -470 0 0 {name=p5 lab=VBC}
C {opin.sym} -200 -470 0 0 {name=p6 lab=VBC_CORE}
C {opin.sym} -300 -440 0 0 {name=p7 lab=KEEP}
C {iopin.sym} -300 -410 0 0 {name=p8 lab=VDD18}
C {iopin.sym} -300 -380 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=Mpath W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ref_top}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {input switch, low Vt for its 0.9 V of Vgs at ss_cold} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mreference_cascode W=20 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=ref_top}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=diode_mid}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {cascode, diode Vds as the copies'} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mreference W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=diode_mid}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ref_top}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {IREF diode, long L for the copies} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mpark W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=ref_top}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=KEEP}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {parks ref_top near its on level} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 0 0 0 {name=Rtrickle L=1700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -30 0 1 {name=l17 lab=IREF}
C {lab_pin.sym} -300 30 0 1 {name=l18 lab=KEEP}
C {lab_pin.sym} -320 0 0 0 {name=l19 lab=VSS}
T {1.6 Mohm, trickle of 0.5-0.8 uA from IREF at VDD18} -260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=Mtrickle W=0.5 L=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l20 lab=KEEP}
C {lab_pin.sym} -320 150 0 0 {name=l21 lab=KEEP}
C {lab_pin.sym} -280 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -280 150 0 1 {name=l23 lab=VSS}
T {keep-alive diode, 1.2x the core's keep device} -260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=Mdump W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l24 lab=IREF}
C {lab_pin.sym} -320 -300 0 0 {name=l25 lab=IREF}
C {lab_pin.sym} -280 -270 0 1 {name=l26 lab=dump_mid}
C {lab_pin.sym} -280 -300 0 1 {name=l27 lab=VSS}
T {drains the IREF line into VBN at wake-up} -260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -450 0 0 {name=Mdump_switch W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l28 lab=dump_mid}
C {lab_pin.sym} -320 -450 0 0 {name=l29 lab=FC}
C {lab_pin.sym} -280 -420 0 1 {name=l30 lab=VBN}
C {lab_pin.sym} -280 -450 0 1 {name=l31 lab=VSS}
T {switch} -260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mcopy_cascode W=20 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l32 lab=pgate}
C {lab_pin.sym} 280 -150 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 320 -120 0 1 {name=l34 lab=copy_mid}
C {lab_pin.sym} 320 -150 0 1 {name=l35 lab=VSS}
T {same Vds as Mreference} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcopy W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l36 lab=copy_mid}
C {lab_pin.sym} 280 0 0 0 {name=l37 lab=ref_top}
C {lab_pin.sym} 320 30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l39 lab=VSS}
T {1:1 copy, 100 uA} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=Mload W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -420 0 1 {name=l40 lab=load_mid}
C {lab_pin.sym} 280 -450 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 320 -480 0 1 {name=l42 lab=VDD18}
C {lab_pin.sym} 320 -450 0 1 {name=l43 lab=VDD18}
T {pmos diode, wide for the copy's headroom at ss_cold} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mload_cascode W=32 L=0.18 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l44 lab=pgate}
C {lab_pin.sym} 280 -300 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 320 -330 0 1 {name=l46 lab=load_mid}
C {lab_pin.sym} 320 -300 0 1 {name=l47 lab=VDD18}
T {cascode, L = 0.18 um, because at 0.15 um it leaks 21 nA per um at ff, 85 C with no Vgs in power-down} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Mpullup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l48 lab=pgate}
C {lab_pin.sym} 280 -600 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 320 -630 0 1 {name=l50 lab=VDD18}
C {lab_pin.sym} 320 -600 0 1 {name=l51 lab=VDD18}
T {holds the mirror off} 340 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=Mvbn_source W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -420 0 1 {name=l52 lab=vbn_source_mid}
C {lab_pin.sym} 580 -450 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 620 -480 0 1 {name=l54 lab=VDD18}
C {lab_pin.sym} 620 -450 0 1 {name=l55 lab=VDD18}
T {matches Mload} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mvbn_cascode W=32 L=0.18 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l56 lab=VBN}
C {lab_pin.sym} 580 -300 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} 620 -330 0 1 {name=l58 lab=vbn_source_mid}
C {lab_pin.sym} 620 -300 0 1 {name=l59 lab=VDD18}
T {matches Mload_cascode} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=Mcascode_reference W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l60 lab=VBN}
C {lab_pin.sym} 580 -150 0 0 {name=l61 lab=VBC}
C {lab_pin.sym} 620 -120 0 1 {name=l62 lab=reference_mid}
C {lab_pin.sym} 620 -150 0 1 {name=l63 lab=VSS}
T {cascode unit, sets the unit Vds} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mtail_reference W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l64 lab=reference_mid}
C {lab_pin.sym} 580 0 0 0 {name=l65 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l67 lab=VSS}
T {tail unit, 100 uA} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=Mvbc_source W=64 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -420 0 1 {name=l68 lab=vbc_source_mid}
C {lab_pin.sym} 880 -450 0 0 {name=l69 lab=pgate}
C {lab_pin.sym} 920 -480 0 1 {name=l70 lab=VDD18}
C {lab_pin.sym} 920 -450 0 1 {name=l71 lab=VDD18}
T {matches Mload} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mvbc_cascode W=32 L=0.18 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l72 lab=VBC}
C {lab_pin.sym} 880 -300 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 920 -330 0 1 {name=l74 lab=vbc_source_mid}
C {lab_pin.sym} 920 -300 0 1 {name=l75 lab=VDD18}
T {matches Mload_cascode} 940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=Mvbc_diode W=1.2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l76 lab=VBC}
C {lab_pin.sym} 880 -150 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} 920 -120 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l79 lab=VSS}
T {VBC near VBN + 0.3 V, tail units saturated} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=Mclamp_vbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l80 lab=VBN}
C {lab_pin.sym} 1180 -150 0 0 {name=l81 lab=en_n}
C {lab_pin.sym} 1220 -120 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l83 lab=VSS}
T {power-down clamp} 1240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mclamp_vbc W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l84 lab=VBC}
C {lab_pin.sym} 1180 0 0 0 {name=l85 lab=en_n}
C {lab_pin.sym} 1220 30 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l87 lab=VSS}
T {power-down clamp} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=Minverter_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 1 {name=l88 lab=en_n}
C {lab_pin.sym} 1180 -450 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 1220 -480 0 1 {name=l90 lab=VDD18}
C {lab_pin.sym} 1220 -450 0 1 {name=l91 lab=VDD18}
T {enable inverter} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Minverter_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l92 lab=en_n}
C {lab_pin.sym} 1180 -300 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 1220 -270 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l95 lab=VSS}
T {enable inverter} 1240 -290 0 0 0.2 0.2 {}
T {mid-node holds} 3300 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -600 0 0 {name=Mhold_load_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -570 0 1 {name=l96 lab=load_mid}
C {lab_pin.sym} 3280 -600 0 0 {name=l97 lab=EN}
C {lab_pin.sym} 3320 -630 0 1 {name=l98 lab=VDD18}
C {lab_pin.sym} 3320 -600 0 1 {name=l99 lab=VDD18}
T {holds the pfet cascodes' mid nodes at VDD18 in power-down, where both pfets are off and their gates' rise kicked the node 0.08 V above VDD18} 3340 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -450 0 0 {name=Mhold_vbn_source_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -420 0 1 {name=l100 lab=vbn_source_mid}
C {lab_pin.sym} 3280 -450 0 0 {name=l101 lab=EN}
C {lab_pin.sym} 3320 -480 0 1 {name=l102 lab=VDD18}
C {lab_pin.sym} 3320 -450 0 1 {name=l103 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=Mhold_vbc_source_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -270 0 1 {name=l104 lab=vbc_source_mid}
C {lab_pin.sym} 3280 -300 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 3320 -330 0 1 {name=l106 lab=VDD18}
C {lab_pin.sym} 3320 -300 0 1 {name=l107 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -150 0 0 {name=Mhold_core_load_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -120 0 1 {name=l108 lab=core_load_mid}
C {lab_pin.sym} 3280 -150 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 3320 -180 0 1 {name=l110 lab=VDD18}
C {lab_pin.sym} 3320 -150 0 1 {name=l111 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=Mhold_vbc_core_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l112 lab=vbc_core_mid}
C {lab_pin.sym} 3280 0 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 3320 -30 0 1 {name=l114 lab=VDD18}
C {lab_pin.sym} 3320 0 0 1 {name=l115 lab=VDD18}
T {cascode gates} 2700 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=Mvcn_source W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -570 0 1 {name=l116 lab=vcn}
C {lab_pin.sym} 2680 -600 0 0 {name=l117 lab=en_n}
C {lab_pin.sym} 2720 -630 0 1 {name=l118 lab=VDD18}
C {lab_pin.sym} 2720 -600 0 1 {name=l119 lab=VDD18}
T {about 2 uA} 2740 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -450 0 0 {name=Mvcn_diode W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -480 0 1 {name=l120 lab=vcn}
C {lab_pin.sym} 2680 -450 0 0 {name=l121 lab=vcn}
C {lab_pin.sym} 2720 -420 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2720 -450 0 1 {name=l123 lab=VSS}
T {vcn near 1.05 V, 0.25 V across Mreference} 2740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -300 0 0 {name=Mvcn_follower W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l124 lab=VDD18}
C {lab_pin.sym} 2680 -300 0 0 {name=l125 lab=FC}
C {lab_pin.sym} 2720 -270 0 1 {name=l126 lab=vcn}
C {lab_pin.sym} 2720 -300 0 1 {name=l127 lab=VSS}
T {lifts vcn above its on level in 1 ns while FC is high} 2740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -150 0 0 {name=Mclamp_vcn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 1 {name=l128 lab=vcn}
C {lab_pin.sym} 2680 -150 0 0 {name=l129 lab=en_n}
C {lab_pin.sym} 2720 -120 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2720 -150 0 1 {name=l131 lab=VSS}
T {power-down clamp} 2740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -450 0 0 {name=Mvcp_sink W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 1 {name=l132 lab=vcp}
C {lab_pin.sym} 2980 -450 0 0 {name=l133 lab=EN}
C {lab_pin.sym} 3020 -420 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 3020 -450 0 1 {name=l135 lab=VSS}
T {about 3 uA} 3040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=Mvcp_diode W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l136 lab=vcp}
C {lab_pin.sym} 2980 -600 0 0 {name=l137 lab=vcp}
C {lab_pin.sym} 3020 -630 0 1 {name=l138 lab=VDD18}
C {lab_pin.sym} 3020 -600 0 1 {name=l139 lab=VDD18}
T {vcp about 0.45 V below Mload's gate} 3040 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=Mvcp_pulldown W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l140 lab=vcp}
C {lab_pin.sym} 2980 -300 0 0 {name=l141 lab=FC}
C {lab_pin.sym} 3020 -270 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l143 lab=VSS}
T {drops vcp in 1 ns while FC is high} 3040 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=Mclamp_vcp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -120 0 1 {name=l144 lab=vcp}
C {lab_pin.sym} 2980 -150 0 0 {name=l145 lab=EN}
C {lab_pin.sym} 3020 -180 0 1 {name=l146 lab=VDD18}
C {lab_pin.sym} 3020 -150 0 1 {name=l147 lab=VDD18}
T {power-down clamp} 3040 -140 0 0 0.2 0.2 {}
T {fast charge} 0 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=Mfast_copy W=180 L=0.5 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l148 lab=fast_copy_drain}
C {lab_pin.sym} 280 650 0 0 {name=l149 lab=ref_top}
C {lab_pin.sym} 320 680 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l151 lab=VSS}
T {9x Mcopy, no cascode} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Mfast_enable W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l152 lab=pgate_fast}
C {lab_pin.sym} 280 500 0 0 {name=l153 lab=FC}
C {lab_pin.sym} 320 530 0 1 {name=l154 lab=fast_copy_drain}
C {lab_pin.sym} 320 500 0 1 {name=l155 lab=VSS}
T {switch} 340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=Mfast_load W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l156 lab=pgate_fast}
C {lab_pin.sym} 280 350 0 0 {name=l157 lab=pgate_fast}
C {lab_pin.sym} 320 320 0 1 {name=l158 lab=VDD18}
C {lab_pin.sym} 320 350 0 1 {name=l159 lab=VDD18}
T {9x diode, no cascode} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=Mfast_pullup W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l160 lab=pgate_fast}
C {lab_pin.sym} -20 350 0 0 {name=l161 lab=FC}
C {lab_pin.sym} 20 320 0 1 {name=l162 lab=VDD18}
C {lab_pin.sym} 20 350 0 1 {name=l163 lab=VDD18}
T {cuts the 9x sources within 0.3 ns} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=Mfast_vbn_source W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 380 0 1 {name=l164 lab=VBN}
C {lab_pin.sym} 580 350 0 0 {name=l165 lab=pgate_fast}
C {lab_pin.sym} 620 320 0 1 {name=l166 lab=VDD18}
C {lab_pin.sym} 620 350 0 1 {name=l167 lab=VDD18}
T {9x source} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mfast_switch_vbn W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l168 lab=VBN}
C {lab_pin.sym} 580 500 0 0 {name=l169 lab=FC}
C {lab_pin.sym} 620 530 0 1 {name=l170 lab=fast_reference_top}
C {lab_pin.sym} 620 500 0 1 {name=l171 lab=VSS}
T {switch} 640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=Mfast_cascode W=54 L=0.15 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l172 lab=fast_reference_top}
C {lab_pin.sym} 580 650 0 0 {name=l173 lab=VBC}
C {lab_pin.sym} 620 680 0 1 {name=l174 lab=fast_reference_mid}
C {lab_pin.sym} 620 650 0 1 {name=l175 lab=VSS}
T {9x Mcascode_reference} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mfast_tail W=54 L=0.3 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l176 lab=fast_reference_mid}
C {lab_pin.sym} 580 800 0 0 {name=l177 lab=VBN}
C {lab_pin.sym} 620 830 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l179 lab=VSS}
T {9x Mtail_reference} 640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=Mfast_vbc_source W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 380 0 1 {name=l180 lab=VBC}
C {lab_pin.sym} 880 350 0 0 {name=l181 lab=pgate_fast}
C {lab_pin.sym} 920 320 0 1 {name=l182 lab=VDD18}
C {lab_pin.sym} 920 350 0 1 {name=l183 lab=VDD18}
T {9x source} 940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mfast_switch_vbc W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l184 lab=VBC}
C {lab_pin.sym} 880 500 0 0 {name=l185 lab=FC}
C {lab_pin.sym} 920 530 0 1 {name=l186 lab=fast_diode_top}
C {lab_pin.sym} 920 500 0 1 {name=l187 lab=VSS}
T {switch} 940 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=Mfast_vbc_diode W=1.2 L=0.3 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l188 lab=fast_diode_top}
C {lab_pin.sym} 880 650 0 0 {name=l189 lab=VBC}
C {lab_pin.sym} 920 680 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l191 lab=VSS}
T {9x Mvbc_diode} 940 660 0 0 0.2 0.2 {}
T {core cascode bias} 1500 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=Mcore_pullup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l192 lab=pgate_core}
C {lab_pin.sym} 1480 -600 0 0 {name=l193 lab=EN}
C {lab_pin.sym} 1520 -630 0 1 {name=l194 lab=VDD18}
C {lab_pin.sym} 1520 -600 0 1 {name=l195 lab=VDD18}
T {holds the mirror off} 1540 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Mcore_load W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l196 lab=core_load_mid}
C {lab_pin.sym} 1780 -600 0 0 {name=l197 lab=pgate_core}
C {lab_pin.sym} 1820 -630 0 1 {name=l198 lab=VDD18}
C {lab_pin.sym} 1820 -600 0 1 {name=l199 lab=VDD18}
T {pmos diode} 1840 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=Mcore_load_cascode W=16 L=0.18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 1 {name=l200 lab=pgate_core}
C {lab_pin.sym} 1780 -450 0 0 {name=l201 lab=vcp}
C {lab_pin.sym} 1820 -480 0 1 {name=l202 lab=core_load_mid}
C {lab_pin.sym} 1820 -450 0 1 {name=l203 lab=VDD18}
T {cascode} 1840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mcore_replica W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l204 lab=pgate_core}
C {lab_pin.sym} 1780 -300 0 0 {name=l205 lab=VBN}
C {lab_pin.sym} 1820 -270 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l207 lab=VSS}
T {tail unit on VBN, as the ldd_gdrv standing sinks. No cascode, because its mid node floated to -0.17 V in power-down and put 1.98 V across the cascode. Reads about 10% high.} 1840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=Mvbc_core_source W=128 L=0.5 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l208 lab=vbc_core_mid}
C {lab_pin.sym} 2080 -600 0 0 {name=l209 lab=pgate_core}
C {lab_pin.sym} 2120 -630 0 1 {name=l210 lab=VDD18}
C {lab_pin.sym} 2120 -600 0 1 {name=l211 lab=VDD18}
T {8x Mcore_load, VBC_CORE charges its load in about 8 ns} 2140 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -450 0 0 {name=Mvbc_core_cascode W=128 L=0.18 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -420 0 1 {name=l212 lab=VBC_CORE}
C {lab_pin.sym} 2080 -450 0 0 {name=l213 lab=vcp}
C {lab_pin.sym} 2120 -480 0 1 {name=l214 lab=vbc_core_mid}
C {lab_pin.sym} 2120 -450 0 1 {name=l215 lab=VDD18}
T {8x Mcore_load_cascode} 2140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=Mvbc_core_diode W=1.2 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l216 lab=VBC_CORE}
C {lab_pin.sym} 2080 -300 0 0 {name=l217 lab=VBC_CORE}
C {lab_pin.sym} 2120 -270 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 2120 -300 0 1 {name=l219 lab=VSS}
T {8x Mvbc_diode, VBC_CORE settles at VBC} 2140 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=Mclamp_vbc_core W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l220 lab=VBC_CORE}
C {lab_pin.sym} 2080 -150 0 0 {name=l221 lab=en_n}
C {lab_pin.sym} 2120 -120 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 2120 -150 0 1 {name=l223 lab=VSS}
T {power-down clamp} 2140 -140 0 0 0.2 0.2 {}
T {decoupling} 1500 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cvbn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l224 lab=VBN}
C {lab_pin.sym} 1500 30 0 1 {name=l225 lab=VSS}
T {1.8 pF} 1530 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cvbc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l226 lab=VBC}
C {lab_pin.sym} 1800 30 0 1 {name=l227 lab=VSS}
T {1.8 pF} 1830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cvbc_core model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l228 lab=VBC_CORE}
C {lab_pin.sym} 2100 30 0 1 {name=l229 lab=VSS}
T {3.6 pF, for the coupling of the 960 um core cascode} 2130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cfc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l230 lab=FC}
C {lab_pin.sym} 2400 30 0 1 {name=l231 lab=VSS}
T {0.2 pF on FC. The fast-charge switch channels push FC above VDD18 while VBN and VBC charge, and its driver's own input edge adds to that at ss, 85 C.} 2430 0 0 0 0.2 0.2 {}
