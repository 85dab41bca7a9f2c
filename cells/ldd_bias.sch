v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldd_bias} 0 -700 0 0 0.6 0.6 {}
T {IREF sinks into the reference diode in every mode, so KEEP is live in power-down.} 0 -640 0 0 0.25 0.25 {}
T {EN low: pgate and pgate_fast pulled to VDD18, VBN and VBC clamped to VSS.} 0 -610 0 0 0.25 0.25 {}
T {FC high: a 9x copy of every branch charges the bias lines at ten times the strength to the same voltages.} 0 -580 0 0 0.25 0.25 {}
T {VBC_CORE is fed by a replica of a VBN-biased tail unit, so the core tail cannot turn on before the ldd_gdrv currents flow.} 0 -550 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=FC}
C {opin.sym} -300 -500 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -470 0 0 {name=p5 lab=VBC}
C {opin.sym} -200 -470 0 0 {name=p9 lab=VBC_CORE}
C {opin.sym} -300 -440 0 0 {name=p6 lab=KEEP}
C {iopin.sym} -300 -410 0 0 {name=p7 lab=VDD18}
C {iopin.sym} -300 -380 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mreference W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, long L for the copies} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rkeep L=10.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 0 -170 0 1 {name=l6 lab=KEEP}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=VSS}
T {10 kohm, isolates IREF from the keep-alive line} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcopy W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=copy_drain}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=VSS}
T {1:1 copy, 100 uA} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Menable W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l12 lab=pgate}
C {lab_pin.sym} 280 -150 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 320 -120 0 1 {name=l14 lab=copy_drain}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=VSS}
T {switch, 20 mV drop} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mload W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l16 lab=pgate}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 320 -330 0 1 {name=l18 lab=VDD18}
C {lab_pin.sym} 320 -300 0 1 {name=l19 lab=VDD18}
T {pmos diode, 0.3 V overdrive} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=Mpullup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -420 0 1 {name=l20 lab=pgate}
C {lab_pin.sym} 280 -450 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 320 -480 0 1 {name=l22 lab=VDD18}
C {lab_pin.sym} 320 -450 0 1 {name=l23 lab=VDD18}
T {holds the mirror off} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mvbn_source W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l24 lab=VBN}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 620 -330 0 1 {name=l26 lab=VDD18}
C {lab_pin.sym} 620 -300 0 1 {name=l27 lab=VDD18}
T {matches Mload} 640 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=Mcascode_reference W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l28 lab=VBN}
C {lab_pin.sym} 580 -150 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} 620 -120 0 1 {name=l30 lab=reference_mid}
C {lab_pin.sym} 620 -150 0 1 {name=l31 lab=VSS}
T {cascode unit, sets the unit Vds} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mtail_reference W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l32 lab=reference_mid}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l35 lab=VSS}
T {tail unit, 100 uA} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mvbc_source W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l36 lab=VBC}
C {lab_pin.sym} 880 -300 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} 920 -330 0 1 {name=l38 lab=VDD18}
C {lab_pin.sym} 920 -300 0 1 {name=l39 lab=VDD18}
T {matches Mload} 940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=Mvbc_diode W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l40 lab=VBC}
C {lab_pin.sym} 880 -150 0 0 {name=l41 lab=VBC}
C {lab_pin.sym} 920 -120 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l43 lab=VSS}
T {quarter tail unit, VBC near VBN + 0.25 V} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=Mclamp_vbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l44 lab=VBN}
C {lab_pin.sym} 1180 -150 0 0 {name=l45 lab=en_n}
C {lab_pin.sym} 1220 -120 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l47 lab=VSS}
T {power-down clamp} 1240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mclamp_vbc W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l48 lab=VBC}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=en_n}
C {lab_pin.sym} 1220 30 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l51 lab=VSS}
T {power-down clamp} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=Minverter_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 1 {name=l52 lab=en_n}
C {lab_pin.sym} 1180 -450 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 1220 -480 0 1 {name=l54 lab=VDD18}
C {lab_pin.sym} 1220 -450 0 1 {name=l55 lab=VDD18}
T {enable inverter} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Minverter_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l56 lab=en_n}
C {lab_pin.sym} 1180 -300 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1220 -270 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l59 lab=VSS}
T {enable inverter} 1240 -290 0 0 0.2 0.2 {}
T {fast charge} 0 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Mfast_copy W=180 L=0.5 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l60 lab=fast_copy_drain}
C {lab_pin.sym} 280 500 0 0 {name=l61 lab=IREF}
C {lab_pin.sym} 320 530 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l63 lab=VSS}
T {9x Mcopy} 340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=Mfast_enable W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l64 lab=pgate_fast}
C {lab_pin.sym} 280 350 0 0 {name=l65 lab=FC}
C {lab_pin.sym} 320 380 0 1 {name=l66 lab=fast_copy_drain}
C {lab_pin.sym} 320 350 0 1 {name=l67 lab=VSS}
T {5x Menable, same drop} 340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mfast_load W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l68 lab=pgate_fast}
C {lab_pin.sym} 280 200 0 0 {name=l69 lab=pgate_fast}
C {lab_pin.sym} 320 170 0 1 {name=l70 lab=VDD18}
C {lab_pin.sym} 320 200 0 1 {name=l71 lab=VDD18}
T {9x Mload} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mfast_pullup W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l72 lab=pgate_fast}
C {lab_pin.sym} -20 500 0 0 {name=l73 lab=FC}
C {lab_pin.sym} 20 470 0 1 {name=l74 lab=VDD18}
C {lab_pin.sym} 20 500 0 1 {name=l75 lab=VDD18}
T {cuts the 9x sources within 0.3 ns} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mfast_vbn_source W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l76 lab=VBN}
C {lab_pin.sym} 580 200 0 0 {name=l77 lab=pgate_fast}
C {lab_pin.sym} 620 170 0 1 {name=l78 lab=VDD18}
C {lab_pin.sym} 620 200 0 1 {name=l79 lab=VDD18}
T {9x Mvbn_source} 640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=Mfast_switch_vbn W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l80 lab=VBN}
C {lab_pin.sym} 580 350 0 0 {name=l81 lab=FC}
C {lab_pin.sym} 620 380 0 1 {name=l82 lab=fast_reference_top}
C {lab_pin.sym} 620 350 0 1 {name=l83 lab=VSS}
T {switch} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mfast_cascode W=54 L=0.15 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l84 lab=fast_reference_top}
C {lab_pin.sym} 580 500 0 0 {name=l85 lab=VBC}
C {lab_pin.sym} 620 530 0 1 {name=l86 lab=fast_reference_mid}
C {lab_pin.sym} 620 500 0 1 {name=l87 lab=VSS}
T {9x Mcascode_reference} 640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=Mfast_tail W=54 L=0.3 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l88 lab=fast_reference_mid}
C {lab_pin.sym} 580 650 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 620 680 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 620 650 0 1 {name=l91 lab=VSS}
T {9x Mtail_reference} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=Mfast_vbc_source W=144 L=0.5 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l92 lab=VBC}
C {lab_pin.sym} 880 200 0 0 {name=l93 lab=pgate_fast}
C {lab_pin.sym} 920 170 0 1 {name=l94 lab=VDD18}
C {lab_pin.sym} 920 200 0 1 {name=l95 lab=VDD18}
T {9x Mvbc_source} 940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=Mfast_switch_vbc W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l96 lab=VBC}
C {lab_pin.sym} 880 350 0 0 {name=l97 lab=FC}
C {lab_pin.sym} 920 380 0 1 {name=l98 lab=fast_diode_top}
C {lab_pin.sym} 920 350 0 1 {name=l99 lab=VSS}
T {switch} 940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mfast_vbc_diode W=13.5 L=0.3 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l100 lab=fast_diode_top}
C {lab_pin.sym} 880 500 0 0 {name=l101 lab=VBC}
C {lab_pin.sym} 920 530 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l103 lab=VSS}
T {9x Mvbc_diode} 940 510 0 0 0.2 0.2 {}
T {core cascode bias} 1500 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=Mcore_pullup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l104 lab=pgate_core}
C {lab_pin.sym} 1480 -600 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 1520 -630 0 1 {name=l106 lab=VDD18}
C {lab_pin.sym} 1520 -600 0 1 {name=l107 lab=VDD18}
T {holds the mirror off} 1540 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=Mcore_load W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l108 lab=pgate_core}
C {lab_pin.sym} 1780 -600 0 0 {name=l109 lab=pgate_core}
C {lab_pin.sym} 1820 -630 0 1 {name=l110 lab=VDD18}
C {lab_pin.sym} 1820 -600 0 1 {name=l111 lab=VDD18}
T {matches Mload} 1840 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mcore_replica W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l116 lab=pgate_core}
C {lab_pin.sym} 1780 -300 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 1820 -270 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l119 lab=VSS}
T {tail unit on VBN, as the ldd_gdrv standing sinks. No cascode,
because its mid node floated to -0.17 V in power-down and put
1.98 V across the cascode. Reads about 10% high.} 1840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=Mvbc_core_source W=128 L=0.5 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l120 lab=VBC_CORE}
C {lab_pin.sym} 2080 -600 0 0 {name=l121 lab=pgate_core}
C {lab_pin.sym} 2120 -630 0 1 {name=l122 lab=VDD18}
C {lab_pin.sym} 2120 -600 0 1 {name=l123 lab=VDD18}
T {8x Mcore_load, so VBC_CORE charges its
load in about 8 ns} 2140 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -450 0 0 {name=Mvbc_core_diode W=12 L=0.3 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -480 0 1 {name=l124 lab=VBC_CORE}
C {lab_pin.sym} 2080 -450 0 0 {name=l125 lab=VBC_CORE}
C {lab_pin.sym} 2120 -420 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2120 -450 0 1 {name=l127 lab=VSS}
T {8x Mvbc_diode, so VBC_CORE settles at VBC} 2140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=Mclamp_vbc_core W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l128 lab=VBC_CORE}
C {lab_pin.sym} 2080 -300 0 0 {name=l129 lab=en_n}
C {lab_pin.sym} 2120 -270 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2120 -300 0 1 {name=l131 lab=VSS}
T {power-down clamp} 2140 -290 0 0 0.2 0.2 {}
T {decoupling} 1500 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -50 0 0 {name=Cvbn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -80 0 1 {name=l132 lab=VBN}
C {lab_pin.sym} 1500 -20 0 1 {name=l133 lab=VSS}
T {1.8 pF} 1530 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -50 0 0 {name=Cvbc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -80 0 1 {name=l134 lab=VBC}
C {lab_pin.sym} 1800 -20 0 1 {name=l135 lab=VSS}
T {1.8 pF} 1830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -50 0 0 {name=Cvbc_core model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 -80 0 1 {name=l136 lab=VBC_CORE}
C {lab_pin.sym} 2100 -20 0 1 {name=l137 lab=VSS}
T {3.6 pF, for the coupling of the
960 um core cascode} 2130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -50 0 0 {name=Cfc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -80 0 1 {name=l140 lab=FC}
C {lab_pin.sym} 2400 -20 0 1 {name=l141 lab=VSS}
T {0.2 pF on FC. The fast-charge switch channels push FC above
VDD18 while VBN and VBC charge, and its driver's own input
edge adds to that at ss, 85 C.} 2430 -50 0 0 0.2 0.2 {}
