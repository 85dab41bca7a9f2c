v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldd_bias} 0 -1000 0 0 0.6 0.6 {}
T {EN high: IREF enters the cascoded diode, a 16x copy takes 1.6 mA to the pfet diode, and every pfet copy is cascoded, so each mirror drain sits at the Vds of its reference.} 0 -940 0 0 0.25 0.25 {}
T {The DAC sources 80 uA x (10 + code) into 16 core tail units on VBN_CORE, so the core tail of 160 units carries 8 mA + 0.8 mA x code.} 0 -910 0 0 0.25 0.25 {}
T {EN low: the path opens, IREF rises towards VDD18, and only the trickle through Rtrickle flows. ref_top is parked on the tap, near its on level.} 0 -880 0 0 0.25 0.25 {}
T {FC high: vcn is lifted and vcp dropped, and 4x copies charge VBN and VBC. VBC_CORE follows a VBN replica, so the core tail starts after the ldd_gdrv sinks.} 0 -850 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=FC}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=IMOD3}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=IMOD2}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=IMOD1}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=IMOD0}
C {opin.sym} -250 -490 0 0 {name=p8 lab=VBN}
C {opin.sym} -250 -460 0 0 {name=p9 lab=VBC}
C {opin.sym} -250 -430 0 0 {name=p10 lab=VBN_CORE}
C {opin.sym} -250 -400 0 0 {name=p11 lab=VBC_CORE}
C {opin.sym} -250 -370 0 0 {name=p12 lab=KEEP}
C {iopin.sym} -250 -340 0 0 {name=p13 lab=VDD18}
C {iopin.sym} -250 -310 0 0 {name=p14 lab=VSS}
T {reference} 0 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=Mpath W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=ref_top}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
T {input switch, low Vt} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mreference_cascode W=28 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=ref_top}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=diode_mid}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {cascode, copy's Vds} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mreference W=28 L=2.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=diode_mid}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=ref_top}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {IREF diode, 64 um2 for 0.4% of the core's mismatch} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mpark W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=ref_top}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=tap}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {parks ref_top on the tap} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mtrickle W=0.5 L=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=KEEP}
C {lab_pin.sym} -20 450 0 0 {name=l18 lab=KEEP}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VSS}
T {keep-alive diode} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mdump W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=IREF}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=dump_mid}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}
T {drains the IREF line into VBN at wake-up} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=Mdump_switch W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l25 lab=dump_mid}
C {lab_pin.sym} -20 750 0 0 {name=l26 lab=FC}
C {lab_pin.sym} 20 780 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 20 750 0 1 {name=l28 lab=VSS}
T {switch} 40 760 0 0 0.2 0.2 {}
T {gain stage, 16x} 300 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mcopy_cascode W=448 L=0.5 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=copy_mid}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=VSS}
T {16x Mreference_cascode} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcopy W=448 L=2.3 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=copy_mid}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=ref_top}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=VSS}
T {16x Mreference, 1.6 mA} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=Mload W=720 L=0.75 nf=80 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l37 lab=VDD18}
C {lab_pin.sym} 280 150 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 320 180 0 1 {name=l39 lab=load_mid}
C {lab_pin.sym} 320 150 0 1 {name=l40 lab=VDD18}
T {pfet diode, 20 units of 80 uA, 1080 um2, two halves so that no instance is wider than the model bins} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=Mload_cascode W=720 L=0.18 nf=80 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l41 lab=load_mid}
C {lab_pin.sym} 280 300 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 320 330 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 320 300 0 1 {name=l44 lab=VDD18}
T {cascode, L 0.18 against leakage at ff, 85 C} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=Mpullup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l45 lab=VDD18}
C {lab_pin.sym} 280 450 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 320 480 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 320 450 0 1 {name=l48 lab=VDD18}
T {holds the mirror off} 340 460 0 0 0.2 0.2 {}
T {modulation DAC, 80 uA a unit} 600 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=Mdac_base W=720 L=0.75 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l49 lab=VDD18}
C {lab_pin.sym} 580 -150 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 620 -120 0 1 {name=l51 lab=dac_base_mid}
C {lab_pin.sym} 620 -150 0 1 {name=l52 lab=VDD18}
T {10 Mload units, 8 mA of the core at code 0} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mdac_base_cascode W=720 L=0.18 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l53 lab=dac_base_mid}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 620 30 0 1 {name=l55 lab=dac_base_drain}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=VDD18}
T {cascode} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=Mdac_base_switch W=240 L=0.15 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l57 lab=dac_base_drain}
C {lab_pin.sym} 580 150 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 620 180 0 1 {name=l59 lab=VBN_CORE}
C {lab_pin.sym} 620 150 0 1 {name=l60 lab=VDD18}
T {on while EN is high, matches the switched branches' drop} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mdac_bit0 W=72 L=0.75 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l61 lab=VDD18}
C {lab_pin.sym} 580 300 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 620 330 0 1 {name=l63 lab=dac_bit0_mid}
C {lab_pin.sym} 620 300 0 1 {name=l64 lab=VDD18}
T {1 Mload unit, 0.8 mA of the core} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=Mdac_bit0_cascode W=72 L=0.18 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l65 lab=dac_bit0_mid}
C {lab_pin.sym} 580 450 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 620 480 0 1 {name=l67 lab=dac_bit0_drain}
C {lab_pin.sym} 620 450 0 1 {name=l68 lab=VDD18}
T {cascode} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=Mdac_bit0_switch W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=dac_bit0_drain}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=imod0_n}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=VBN_CORE}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=VDD18}
T {switch, on while the bit and EN are high} 640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=Mnand_imod0_bit_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l73 lab=VDD18}
C {lab_pin.sym} 580 750 0 0 {name=l74 lab=IMOD0}
C {lab_pin.sym} 620 780 0 1 {name=l75 lab=imod0_n}
C {lab_pin.sym} 620 750 0 1 {name=l76 lab=VDD18}
T {NAND of the bit and EN, so every switch is open in power-down} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=Mnand_imod0_enable_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l77 lab=VDD18}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 620 930 0 1 {name=l79 lab=imod0_n}
C {lab_pin.sym} 620 900 0 1 {name=l80 lab=VDD18}
T {NAND} 640 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=Mnand_imod0_bit_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l81 lab=imod0_n}
C {lab_pin.sym} 580 1050 0 0 {name=l82 lab=IMOD0}
C {lab_pin.sym} 620 1080 0 1 {name=l83 lab=nand_imod0_mid}
C {lab_pin.sym} 620 1050 0 1 {name=l84 lab=VSS}
T {NAND} 640 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mnand_imod0_enable_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l85 lab=nand_imod0_mid}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 620 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l88 lab=VSS}
T {NAND} 640 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=Mdac_bit1 W=144 L=0.75 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l89 lab=VDD18}
C {lab_pin.sym} 580 1350 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 620 1380 0 1 {name=l91 lab=dac_bit1_mid}
C {lab_pin.sym} 620 1350 0 1 {name=l92 lab=VDD18}
T {2 Mload units, 1.6 mA of the core} 640 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=Mdac_bit1_cascode W=144 L=0.18 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l93 lab=dac_bit1_mid}
C {lab_pin.sym} 580 1500 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 620 1530 0 1 {name=l95 lab=dac_bit1_drain}
C {lab_pin.sym} 620 1500 0 1 {name=l96 lab=VDD18}
T {cascode} 640 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1650 0 0 {name=Mdac_bit1_switch W=48 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l97 lab=dac_bit1_drain}
C {lab_pin.sym} 580 1650 0 0 {name=l98 lab=imod1_n}
C {lab_pin.sym} 620 1680 0 1 {name=l99 lab=VBN_CORE}
C {lab_pin.sym} 620 1650 0 1 {name=l100 lab=VDD18}
T {switch, on while the bit and EN are high} 640 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=Mnand_imod1_bit_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l101 lab=VDD18}
C {lab_pin.sym} 580 1800 0 0 {name=l102 lab=IMOD1}
C {lab_pin.sym} 620 1830 0 1 {name=l103 lab=imod1_n}
C {lab_pin.sym} 620 1800 0 1 {name=l104 lab=VDD18}
T {NAND of the bit and EN, so every switch is open in power-down} 640 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1950 0 0 {name=Mnand_imod1_enable_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l105 lab=VDD18}
C {lab_pin.sym} 580 1950 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 620 1980 0 1 {name=l107 lab=imod1_n}
C {lab_pin.sym} 620 1950 0 1 {name=l108 lab=VDD18}
T {NAND} 640 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=Mnand_imod1_bit_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l109 lab=imod1_n}
C {lab_pin.sym} 580 2100 0 0 {name=l110 lab=IMOD1}
C {lab_pin.sym} 620 2130 0 1 {name=l111 lab=nand_imod1_mid}
C {lab_pin.sym} 620 2100 0 1 {name=l112 lab=VSS}
T {NAND} 640 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2250 0 0 {name=Mnand_imod1_enable_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2220 0 1 {name=l113 lab=nand_imod1_mid}
C {lab_pin.sym} 580 2250 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 620 2280 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 620 2250 0 1 {name=l116 lab=VSS}
T {NAND} 640 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=Mdac_bit2 W=288 L=0.75 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l117 lab=VDD18}
C {lab_pin.sym} 580 2400 0 0 {name=l118 lab=pgate}
C {lab_pin.sym} 620 2430 0 1 {name=l119 lab=dac_bit2_mid}
C {lab_pin.sym} 620 2400 0 1 {name=l120 lab=VDD18}
T {4 Mload units, 3.2 mA of the core} 640 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2550 0 0 {name=Mdac_bit2_cascode W=288 L=0.18 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l121 lab=dac_bit2_mid}
C {lab_pin.sym} 580 2550 0 0 {name=l122 lab=vcp}
C {lab_pin.sym} 620 2580 0 1 {name=l123 lab=dac_bit2_drain}
C {lab_pin.sym} 620 2550 0 1 {name=l124 lab=VDD18}
T {cascode} 640 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=Mdac_bit2_switch W=96 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=l125 lab=dac_bit2_drain}
C {lab_pin.sym} 580 2700 0 0 {name=l126 lab=imod2_n}
C {lab_pin.sym} 620 2730 0 1 {name=l127 lab=VBN_CORE}
C {lab_pin.sym} 620 2700 0 1 {name=l128 lab=VDD18}
T {switch, on while the bit and EN are high} 640 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2850 0 0 {name=Mnand_imod2_bit_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2820 0 1 {name=l129 lab=VDD18}
C {lab_pin.sym} 580 2850 0 0 {name=l130 lab=IMOD2}
C {lab_pin.sym} 620 2880 0 1 {name=l131 lab=imod2_n}
C {lab_pin.sym} 620 2850 0 1 {name=l132 lab=VDD18}
T {NAND of the bit and EN, so every switch is open in power-down} 640 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=Mnand_imod2_enable_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l133 lab=VDD18}
C {lab_pin.sym} 580 3000 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 620 3030 0 1 {name=l135 lab=imod2_n}
C {lab_pin.sym} 620 3000 0 1 {name=l136 lab=VDD18}
T {NAND} 640 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3150 0 0 {name=Mnand_imod2_bit_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3120 0 1 {name=l137 lab=imod2_n}
C {lab_pin.sym} 580 3150 0 0 {name=l138 lab=IMOD2}
C {lab_pin.sym} 620 3180 0 1 {name=l139 lab=nand_imod2_mid}
C {lab_pin.sym} 620 3150 0 1 {name=l140 lab=VSS}
T {NAND} 640 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=Mnand_imod2_enable_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3270 0 1 {name=l141 lab=nand_imod2_mid}
C {lab_pin.sym} 580 3300 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 620 3330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 620 3300 0 1 {name=l144 lab=VSS}
T {NAND} 640 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3450 0 0 {name=Mdac_bit3 W=576 L=0.75 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3420 0 1 {name=l145 lab=VDD18}
C {lab_pin.sym} 580 3450 0 0 {name=l146 lab=pgate}
C {lab_pin.sym} 620 3480 0 1 {name=l147 lab=dac_bit3_mid}
C {lab_pin.sym} 620 3450 0 1 {name=l148 lab=VDD18}
T {8 Mload units, 6.4 mA of the core} 640 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=Mdac_bit3_cascode W=576 L=0.18 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l149 lab=dac_bit3_mid}
C {lab_pin.sym} 580 3600 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 620 3630 0 1 {name=l151 lab=dac_bit3_drain}
C {lab_pin.sym} 620 3600 0 1 {name=l152 lab=VDD18}
T {cascode} 640 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3750 0 0 {name=Mdac_bit3_switch W=192 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3720 0 1 {name=l153 lab=dac_bit3_drain}
C {lab_pin.sym} 580 3750 0 0 {name=l154 lab=imod3_n}
C {lab_pin.sym} 620 3780 0 1 {name=l155 lab=VBN_CORE}
C {lab_pin.sym} 620 3750 0 1 {name=l156 lab=VDD18}
T {switch, on while the bit and EN are high} 640 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3900 0 0 {name=Mnand_imod3_bit_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3870 0 1 {name=l157 lab=VDD18}
C {lab_pin.sym} 580 3900 0 0 {name=l158 lab=IMOD3}
C {lab_pin.sym} 620 3930 0 1 {name=l159 lab=imod3_n}
C {lab_pin.sym} 620 3900 0 1 {name=l160 lab=VDD18}
T {NAND of the bit and EN, so every switch is open in power-down} 640 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4050 0 0 {name=Mnand_imod3_enable_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4020 0 1 {name=l161 lab=VDD18}
C {lab_pin.sym} 580 4050 0 0 {name=l162 lab=EN}
C {lab_pin.sym} 620 4080 0 1 {name=l163 lab=imod3_n}
C {lab_pin.sym} 620 4050 0 1 {name=l164 lab=VDD18}
T {NAND} 640 4060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4200 0 0 {name=Mnand_imod3_bit_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 1 {name=l165 lab=imod3_n}
C {lab_pin.sym} 580 4200 0 0 {name=l166 lab=IMOD3}
C {lab_pin.sym} 620 4230 0 1 {name=l167 lab=nand_imod3_mid}
C {lab_pin.sym} 620 4200 0 1 {name=l168 lab=VSS}
T {NAND} 640 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4350 0 0 {name=Mnand_imod3_enable_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4320 0 1 {name=l169 lab=nand_imod3_mid}
C {lab_pin.sym} 580 4350 0 0 {name=l170 lab=EN}
C {lab_pin.sym} 620 4380 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 620 4350 0 1 {name=l172 lab=VSS}
T {NAND} 640 4360 0 0 0.2 0.2 {}
T {VBN_CORE} 900 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=Mcascode_core_reference W=96 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l173 lab=VBN_CORE}
C {lab_pin.sym} 880 -150 0 0 {name=l174 lab=vcn_core}
C {lab_pin.sym} 920 -120 0 1 {name=l175 lab=core_reference_mid}
C {lab_pin.sym} 920 -150 0 1 {name=l176 lab=VSS}
T {16 cascode units, on a line of their own that is up within 1 ns of EN} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mtail_core_reference W=96 L=0.6 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l177 lab=core_reference_mid}
C {lab_pin.sym} 880 0 0 0 {name=l178 lab=VBN_CORE}
C {lab_pin.sym} 920 30 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l180 lab=VSS}
T {16 core tail units, 1/10 of the core tail} 940 10 0 0 0.2 0.2 {}
T {VBN} 1200 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=Mvbn_source W=360 L=0.75 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l181 lab=VDD18}
C {lab_pin.sym} 1180 -150 0 0 {name=l182 lab=pgate}
C {lab_pin.sym} 1220 -120 0 1 {name=l183 lab=vbn_source_mid}
C {lab_pin.sym} 1220 -150 0 1 {name=l184 lab=VDD18}
T {5 units, 400 uA} 1240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mvbn_cascode W=360 L=0.18 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l185 lab=vbn_source_mid}
C {lab_pin.sym} 1180 0 0 0 {name=l186 lab=vcp}
C {lab_pin.sym} 1220 30 0 1 {name=l187 lab=VBN}
C {lab_pin.sym} 1220 0 0 1 {name=l188 lab=VDD18}
T {cascode} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mcascode_reference W=24 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l189 lab=VBN}
C {lab_pin.sym} 1180 150 0 0 {name=l190 lab=VBC}
C {lab_pin.sym} 1220 180 0 1 {name=l191 lab=reference_mid}
C {lab_pin.sym} 1220 150 0 1 {name=l192 lab=VSS}
T {4 cascode units} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mtail_reference W=24 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l193 lab=reference_mid}
C {lab_pin.sym} 1180 300 0 0 {name=l194 lab=VBN}
C {lab_pin.sym} 1220 330 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l196 lab=VSS}
T {4 tail units, 100 uA each} 1240 310 0 0 0.2 0.2 {}
T {VBC} 1500 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=Mvbc_source W=144 L=0.75 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l197 lab=VDD18}
C {lab_pin.sym} 1480 -150 0 0 {name=l198 lab=pgate}
C {lab_pin.sym} 1520 -120 0 1 {name=l199 lab=vbc_source_mid}
C {lab_pin.sym} 1520 -150 0 1 {name=l200 lab=VDD18}
T {2 units, 160 uA} 1540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mvbc_cascode W=144 L=0.18 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l201 lab=vbc_source_mid}
C {lab_pin.sym} 1480 0 0 0 {name=l202 lab=vcp}
C {lab_pin.sym} 1520 30 0 1 {name=l203 lab=VBC}
C {lab_pin.sym} 1520 0 0 1 {name=l204 lab=VDD18}
T {cascode} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mvbc_diode W=1.6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l205 lab=VBC}
C {lab_pin.sym} 1480 150 0 0 {name=l206 lab=VBC}
C {lab_pin.sym} 1520 180 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l208 lab=VSS}
T {VBC near VBN + 0.35 V} 1540 160 0 0 0.2 0.2 {}
T {core cascode bias} 1800 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=Mcore_replica W=19.2 L=0.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l209 lab=pgate_core}
C {lab_pin.sym} 1780 -150 0 0 {name=l210 lab=VBN}
C {lab_pin.sym} 1820 -120 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1820 -150 0 1 {name=l212 lab=VSS}
T {3.2 tail units on VBN, so VBC_CORE follows the ldd_gdrv sinks} 1840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mcore_load W=184 L=0.3 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l213 lab=VDD18}
C {lab_pin.sym} 1780 0 0 0 {name=l214 lab=pgate_core}
C {lab_pin.sym} 1820 30 0 1 {name=l215 lab=core_load_mid}
C {lab_pin.sym} 1820 0 0 1 {name=l216 lab=VDD18}
T {pfet diode, 320 uA at 0.6 of the units' density, L 0.3, because a cascode bias needs no matching area and its line must be fast} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=Mcore_load_cascode W=230 L=0.18 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l217 lab=core_load_mid}
C {lab_pin.sym} 1780 150 0 0 {name=l218 lab=vcp}
C {lab_pin.sym} 1820 180 0 1 {name=l219 lab=pgate_core}
C {lab_pin.sym} 1820 150 0 1 {name=l220 lab=VDD18}
T {cascode} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=Mcore_pullup W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l221 lab=VDD18}
C {lab_pin.sym} 1780 300 0 0 {name=l222 lab=EN}
C {lab_pin.sym} 1820 330 0 1 {name=l223 lab=pgate_core}
C {lab_pin.sym} 1820 300 0 1 {name=l224 lab=VDD18}
T {holds the mirror off} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=Mvbc_core_source W=736 L=0.3 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l225 lab=VDD18}
C {lab_pin.sym} 1780 450 0 0 {name=l226 lab=pgate_core}
C {lab_pin.sym} 1820 480 0 1 {name=l227 lab=vbc_core_mid}
C {lab_pin.sym} 1820 450 0 1 {name=l228 lab=VDD18}
T {1.28 mA at 0.6 of the units' density, so VBC_CORE charges its 4.7 pF in about 5 ns} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=Mvbc_core_cascode W=920 L=0.18 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l229 lab=vbc_core_mid}
C {lab_pin.sym} 1780 600 0 0 {name=l230 lab=vcp}
C {lab_pin.sym} 1820 630 0 1 {name=l231 lab=VBC_CORE}
C {lab_pin.sym} 1820 600 0 1 {name=l232 lab=VDD18}
T {cascode} 1840 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=Mvbc_core_diode W=0.75 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l233 lab=VBC_CORE}
C {lab_pin.sym} 1780 750 0 0 {name=l234 lab=VBC_CORE}
C {lab_pin.sym} 1820 780 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l236 lab=VSS}
T {16x, VBC_CORE settles 0.1 V above VBC for the core tail at L 0.6} 1840 760 0 0 0.2 0.2 {}
T {cascode gates} 2100 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=Mvcn_source W=72 L=0.75 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l237 lab=VDD18}
C {lab_pin.sym} 2080 -150 0 0 {name=l238 lab=pgate}
C {lab_pin.sym} 2120 -120 0 1 {name=l239 lab=vcn}
C {lab_pin.sym} 2120 -150 0 1 {name=l240 lab=VDD18}
T {one unit} 2140 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mvcn_diode W=4.8 L=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l241 lab=vcn}
C {lab_pin.sym} 2080 0 0 0 {name=l242 lab=vcn}
C {lab_pin.sym} 2120 30 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l244 lab=VSS}
T {vcn leaves 0.3 V across Mcopy} 2140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=Mclamp_vcn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l245 lab=vcn}
C {lab_pin.sym} 2080 150 0 0 {name=l246 lab=en_n}
C {lab_pin.sym} 2120 180 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l248 lab=VSS}
T {power-down clamp} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mvcn_pullup W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l249 lab=VDD18}
C {lab_pin.sym} 2080 300 0 0 {name=l250 lab=fc_n}
C {lab_pin.sym} 2120 330 0 1 {name=l251 lab=vcn}
C {lab_pin.sym} 2120 300 0 1 {name=l252 lab=VDD18}
T {lifts vcn within 0.5 ns while FC is high} 2140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=Mvcn_fast_switch W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l253 lab=vcn}
C {lab_pin.sym} 2080 450 0 0 {name=l254 lab=fc_late}
C {lab_pin.sym} 2120 480 0 1 {name=l255 lab=vcn_fast_top}
C {lab_pin.sym} 2120 450 0 1 {name=l256 lab=VSS}
T {switch, opens after the pull-up} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=Mvcn_fast_diode W=43.2 L=2.3 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l257 lab=vcn_fast_top}
C {lab_pin.sym} 2080 600 0 0 {name=l258 lab=vcn_fast_top}
C {lab_pin.sym} 2120 630 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l260 lab=VSS}
T {9x Mvcn_diode, holds vcn near its level. A diode of its own, because with its gate on vcn its floating drain was lifted to 3.4 V as vcn rose} 2140 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=Mvcn_core_source W=72 L=0.75 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l261 lab=VDD18}
C {lab_pin.sym} 2080 750 0 0 {name=l262 lab=pgate}
C {lab_pin.sym} 2120 780 0 1 {name=l263 lab=vcn_core}
C {lab_pin.sym} 2120 750 0 1 {name=l264 lab=VDD18}
T {one unit} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=Mvcn_core_diode W=0.67 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l265 lab=vcn_core}
C {lab_pin.sym} 2080 900 0 0 {name=l266 lab=vcn_core}
C {lab_pin.sym} 2120 930 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2120 900 0 1 {name=l268 lab=VSS}
T {at the density of Mvbc_core_diode, so vcn_core sits near VBC_CORE} 2140 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1050 0 0 {name=Mclamp_vcn_core W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1020 0 1 {name=l269 lab=vcn_core}
C {lab_pin.sym} 2080 1050 0 0 {name=l270 lab=en_n}
C {lab_pin.sym} 2120 1080 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2120 1050 0 1 {name=l272 lab=VSS}
T {power-down clamp} 2140 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=Mvcn_core_pullup W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l273 lab=VDD18}
C {lab_pin.sym} 2080 1200 0 0 {name=l274 lab=fc_n}
C {lab_pin.sym} 2120 1230 0 1 {name=l275 lab=vcn_core}
C {lab_pin.sym} 2120 1200 0 1 {name=l276 lab=VDD18}
T {lifts vcn_core while FC is high} 2140 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1350 0 0 {name=Mvcn_core_fast_switch W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1320 0 1 {name=l277 lab=vcn_core}
C {lab_pin.sym} 2080 1350 0 0 {name=l278 lab=fc_late}
C {lab_pin.sym} 2120 1380 0 1 {name=l279 lab=vcn_core_fast_top}
C {lab_pin.sym} 2120 1350 0 1 {name=l280 lab=VSS}
T {switch, opens after the pull-up} 2140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=Mvcn_core_fast_diode W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l281 lab=vcn_core_fast_top}
C {lab_pin.sym} 2080 1500 0 0 {name=l282 lab=vcn_core_fast_top}
C {lab_pin.sym} 2120 1530 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l284 lab=VSS}
T {9x Mvcn_core_diode, holds vcn_core near its level} 2140 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1650 0 0 {name=Mvcp_switch W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1620 0 1 {name=l285 lab=vcp}
C {lab_pin.sym} 2080 1650 0 0 {name=l286 lab=EN}
C {lab_pin.sym} 2120 1680 0 1 {name=l287 lab=vcp_sink_mid}
C {lab_pin.sym} 2120 1650 0 1 {name=l288 lab=VSS}
T {cuts the sink in power-down} 2140 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=Mvcp_sink W=28 L=2.3 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l289 lab=vcp_sink_mid}
C {lab_pin.sym} 2080 1800 0 0 {name=l290 lab=ref_top}
C {lab_pin.sym} 2120 1830 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l292 lab=VSS}
T {copy of Mreference, 100 uA} 2140 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1950 0 0 {name=Mvcp_diode W=28 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1920 0 1 {name=l293 lab=VDD18}
C {lab_pin.sym} 2080 1950 0 0 {name=l294 lab=vcp}
C {lab_pin.sym} 2120 1980 0 1 {name=l295 lab=vcp}
C {lab_pin.sym} 2120 1950 0 1 {name=l296 lab=VDD18}
T {vcp leaves 0.2 to 0.3 V across the pfet sources} 2140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=Mclamp_vcp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l297 lab=VDD18}
C {lab_pin.sym} 2080 2100 0 0 {name=l298 lab=EN}
C {lab_pin.sym} 2120 2130 0 1 {name=l299 lab=vcp}
C {lab_pin.sym} 2120 2100 0 1 {name=l300 lab=VDD18}
T {power-down clamp} 2140 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=Mvcp_pulldown W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2220 0 1 {name=l301 lab=vcp}
C {lab_pin.sym} 2080 2250 0 0 {name=l302 lab=FC}
C {lab_pin.sym} 2120 2280 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 2120 2250 0 1 {name=l304 lab=VSS}
T {drops vcp while FC is high} 2140 2260 0 0 0.2 0.2 {}
T {fast charge} 2400 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=Mfast_vbn_source W=384 L=0.3 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l305 lab=VDD18}
C {lab_pin.sym} 2380 -150 0 0 {name=l306 lab=pgate}
C {lab_pin.sym} 2420 -120 0 1 {name=l307 lab=fast_vbn_drain}
C {lab_pin.sym} 2420 -150 0 1 {name=l308 lab=VDD18}
T {4x Mvbn_source in W/L, L 0.3 to keep the line small} 2440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mfast_vbn_switch W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l309 lab=fast_vbn_drain}
C {lab_pin.sym} 2380 0 0 0 {name=l310 lab=fc_n}
C {lab_pin.sym} 2420 30 0 1 {name=l311 lab=VBN}
C {lab_pin.sym} 2420 0 0 1 {name=l312 lab=VDD18}
T {switch} 2440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=Mfast_switch_vbn W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l313 lab=VBN}
C {lab_pin.sym} 2380 150 0 0 {name=l314 lab=fc_late}
C {lab_pin.sym} 2420 180 0 1 {name=l315 lab=fast_reference_top}
C {lab_pin.sym} 2420 150 0 1 {name=l316 lab=VSS}
T {switch, opens after the source's} 2440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=Mfast_tail W=96 L=0.3 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l317 lab=fast_reference_top}
C {lab_pin.sym} 2380 300 0 0 {name=l318 lab=VBN}
C {lab_pin.sym} 2420 330 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l320 lab=VSS}
T {16 tail units, no cascode, so VBN is held whether VBC is up or not} 2440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=Mfast_vbc_source W=100 L=0.3 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l321 lab=VDD18}
C {lab_pin.sym} 2380 450 0 0 {name=l322 lab=pgate}
C {lab_pin.sym} 2420 480 0 1 {name=l323 lab=fast_vbc_drain}
C {lab_pin.sym} 2420 450 0 1 {name=l324 lab=VDD18}
T {4x Mvbc_source at tt, L 0.3} 2440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Mfast_vbc_switch W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l325 lab=fast_vbc_drain}
C {lab_pin.sym} 2380 600 0 0 {name=l326 lab=fc_n}
C {lab_pin.sym} 2420 630 0 1 {name=l327 lab=VBC}
C {lab_pin.sym} 2420 600 0 1 {name=l328 lab=VDD18}
T {switch} 2440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=Mfast_switch_vbc W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l329 lab=VBC}
C {lab_pin.sym} 2380 750 0 0 {name=l330 lab=fc_late}
C {lab_pin.sym} 2420 780 0 1 {name=l331 lab=fast_diode_top}
C {lab_pin.sym} 2420 750 0 1 {name=l332 lab=VSS}
T {switch, opens after the source's} 2440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=Mfast_vbc_diode W=6.4 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l333 lab=fast_diode_top}
C {lab_pin.sym} 2380 900 0 0 {name=l334 lab=VBC}
C {lab_pin.sym} 2420 930 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l336 lab=VSS}
T {4x Mvbc_diode} 2440 910 0 0 0.2 0.2 {}
T {enable inverters} 2700 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -150 0 0 {name=Minverter_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 1 {name=l337 lab=VDD18}
C {lab_pin.sym} 2680 -150 0 0 {name=l338 lab=EN}
C {lab_pin.sym} 2720 -120 0 1 {name=l339 lab=en_n}
C {lab_pin.sym} 2720 -150 0 1 {name=l340 lab=VDD18}
T {enable inverter} 2740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Minverter_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l341 lab=en_n}
C {lab_pin.sym} 2680 0 0 0 {name=l342 lab=EN}
C {lab_pin.sym} 2720 30 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l344 lab=VSS}
T {enable inverter} 2740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 150 0 0 {name=Minverter_fc_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 120 0 1 {name=l345 lab=VDD18}
C {lab_pin.sym} 2680 150 0 0 {name=l346 lab=FC}
C {lab_pin.sym} 2720 180 0 1 {name=l347 lab=fc_n}
C {lab_pin.sym} 2720 150 0 1 {name=l348 lab=VDD18}
T {fast-charge inverter} 2740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=Minverter_fc_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l349 lab=fc_n}
C {lab_pin.sym} 2680 300 0 0 {name=l350 lab=FC}
C {lab_pin.sym} 2720 330 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l352 lab=VSS}
T {fast-charge inverter} 2740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 450 0 0 {name=Minverter_late_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 420 0 1 {name=l353 lab=VDD18}
C {lab_pin.sym} 2680 450 0 0 {name=l354 lab=fc_n}
C {lab_pin.sym} 2720 480 0 1 {name=l355 lab=fc_late}
C {lab_pin.sym} 2720 450 0 1 {name=l356 lab=VDD18}
T {second inverter, so the diodes' switches open after the sources'} 2740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=Minverter_late_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l357 lab=fc_late}
C {lab_pin.sym} 2680 600 0 0 {name=l358 lab=fc_n}
C {lab_pin.sym} 2720 630 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 2720 600 0 1 {name=l360 lab=VSS}
T {second inverter} 2740 610 0 0 0.2 0.2 {}
T {power-down clamps and holds} 3000 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=Mclamp_vbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l361 lab=VBN}
C {lab_pin.sym} 2980 -150 0 0 {name=l362 lab=en_n}
C {lab_pin.sym} 3020 -120 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 3020 -150 0 1 {name=l364 lab=VSS}
T {power-down clamp} 3040 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mclamp_vbc W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l365 lab=VBC}
C {lab_pin.sym} 2980 0 0 0 {name=l366 lab=en_n}
C {lab_pin.sym} 3020 30 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l368 lab=VSS}
T {power-down clamp} 3040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=Mclamp_vbn_core W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l369 lab=VBN_CORE}
C {lab_pin.sym} 2980 150 0 0 {name=l370 lab=en_n}
C {lab_pin.sym} 3020 180 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 3020 150 0 1 {name=l372 lab=VSS}
T {power-down clamp} 3040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=Mclamp_vbc_core W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l373 lab=VBC_CORE}
C {lab_pin.sym} 2980 300 0 0 {name=l374 lab=en_n}
C {lab_pin.sym} 3020 330 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l376 lab=VSS}
T {power-down clamp} 3040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 450 0 0 {name=Mhold_reference_mid W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l377 lab=reference_mid}
C {lab_pin.sym} 2980 450 0 0 {name=l378 lab=en_n}
C {lab_pin.sym} 3020 480 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 3020 450 0 1 {name=l380 lab=VSS}
T {holds the node at VSS in power-down} 3040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=Mhold_core_reference_mid W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l381 lab=core_reference_mid}
C {lab_pin.sym} 2980 600 0 0 {name=l382 lab=en_n}
C {lab_pin.sym} 3020 630 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=l384 lab=VSS}
T {holds the node at VSS in power-down} 3040 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=Mhold_fast_reference_top W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l385 lab=fast_reference_top}
C {lab_pin.sym} 2980 750 0 0 {name=l386 lab=en_n}
C {lab_pin.sym} 3020 780 0 1 {name=l387 lab=VBN}
C {lab_pin.sym} 3020 750 0 1 {name=l388 lab=VSS}
T {ties the node to its clamped line in power-down, so no hold device sees the line's fall at entry} 3040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=Mhold_fast_diode_top W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l389 lab=fast_diode_top}
C {lab_pin.sym} 2980 900 0 0 {name=l390 lab=en_n}
C {lab_pin.sym} 3020 930 0 1 {name=l391 lab=VBC}
C {lab_pin.sym} 3020 900 0 1 {name=l392 lab=VSS}
T {ties the node to its clamped line in power-down, so no hold device sees the line's fall at entry} 3040 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1050 0 0 {name=Mhold_vcn_fast_top W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1020 0 1 {name=l393 lab=vcn_fast_top}
C {lab_pin.sym} 2980 1050 0 0 {name=l394 lab=en_n}
C {lab_pin.sym} 3020 1080 0 1 {name=l395 lab=vcn}
C {lab_pin.sym} 3020 1050 0 1 {name=l396 lab=VSS}
T {ties the node to its clamped line in power-down, so no hold device sees the line's fall at entry} 3040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=Mhold_vcn_core_fast_top W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l397 lab=vcn_core_fast_top}
C {lab_pin.sym} 2980 1200 0 0 {name=l398 lab=en_n}
C {lab_pin.sym} 3020 1230 0 1 {name=l399 lab=vcn_core}
C {lab_pin.sym} 3020 1200 0 1 {name=l400 lab=VSS}
T {ties the node to its clamped line in power-down, so no hold device sees the line's fall at entry} 3040 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1350 0 0 {name=Mhold_load_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1320 0 1 {name=l401 lab=VDD18}
C {lab_pin.sym} 2980 1350 0 0 {name=l402 lab=EN}
C {lab_pin.sym} 3020 1380 0 1 {name=l403 lab=load_mid}
C {lab_pin.sym} 3020 1350 0 1 {name=l404 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=Mhold_vbn_source_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l405 lab=VDD18}
C {lab_pin.sym} 2980 1500 0 0 {name=l406 lab=EN}
C {lab_pin.sym} 3020 1530 0 1 {name=l407 lab=vbn_source_mid}
C {lab_pin.sym} 3020 1500 0 1 {name=l408 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1650 0 0 {name=Mhold_vbc_source_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1620 0 1 {name=l409 lab=VDD18}
C {lab_pin.sym} 2980 1650 0 0 {name=l410 lab=EN}
C {lab_pin.sym} 3020 1680 0 1 {name=l411 lab=vbc_source_mid}
C {lab_pin.sym} 3020 1650 0 1 {name=l412 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1800 0 0 {name=Mhold_core_load_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l413 lab=VDD18}
C {lab_pin.sym} 2980 1800 0 0 {name=l414 lab=EN}
C {lab_pin.sym} 3020 1830 0 1 {name=l415 lab=core_load_mid}
C {lab_pin.sym} 3020 1800 0 1 {name=l416 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1950 0 0 {name=Mhold_vbc_core_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1920 0 1 {name=l417 lab=VDD18}
C {lab_pin.sym} 2980 1950 0 0 {name=l418 lab=EN}
C {lab_pin.sym} 3020 1980 0 1 {name=l419 lab=vbc_core_mid}
C {lab_pin.sym} 3020 1950 0 1 {name=l420 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2100 0 0 {name=Mhold_fast_vbn_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 1 {name=l421 lab=VDD18}
C {lab_pin.sym} 2980 2100 0 0 {name=l422 lab=EN}
C {lab_pin.sym} 3020 2130 0 1 {name=l423 lab=fast_vbn_drain}
C {lab_pin.sym} 3020 2100 0 1 {name=l424 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2250 0 0 {name=Mhold_fast_vbc_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2220 0 1 {name=l425 lab=VDD18}
C {lab_pin.sym} 2980 2250 0 0 {name=l426 lab=EN}
C {lab_pin.sym} 3020 2280 0 1 {name=l427 lab=fast_vbc_drain}
C {lab_pin.sym} 3020 2250 0 1 {name=l428 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2400 0 0 {name=Mhold_dac_base_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l429 lab=VDD18}
C {lab_pin.sym} 2980 2400 0 0 {name=l430 lab=EN}
C {lab_pin.sym} 3020 2430 0 1 {name=l431 lab=dac_base_drain}
C {lab_pin.sym} 3020 2400 0 1 {name=l432 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2550 0 0 {name=Mhold_dac_bit0_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2520 0 1 {name=l433 lab=VDD18}
C {lab_pin.sym} 2980 2550 0 0 {name=l434 lab=EN}
C {lab_pin.sym} 3020 2580 0 1 {name=l435 lab=dac_bit0_drain}
C {lab_pin.sym} 3020 2550 0 1 {name=l436 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2700 0 0 {name=Mhold_dac_bit1_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2670 0 1 {name=l437 lab=VDD18}
C {lab_pin.sym} 2980 2700 0 0 {name=l438 lab=EN}
C {lab_pin.sym} 3020 2730 0 1 {name=l439 lab=dac_bit1_drain}
C {lab_pin.sym} 3020 2700 0 1 {name=l440 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2850 0 0 {name=Mhold_dac_bit2_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2820 0 1 {name=l441 lab=VDD18}
C {lab_pin.sym} 2980 2850 0 0 {name=l442 lab=EN}
C {lab_pin.sym} 3020 2880 0 1 {name=l443 lab=dac_bit2_drain}
C {lab_pin.sym} 3020 2850 0 1 {name=l444 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3000 0 0 {name=Mhold_dac_bit3_drain W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2970 0 1 {name=l445 lab=VDD18}
C {lab_pin.sym} 2980 3000 0 0 {name=l446 lab=EN}
C {lab_pin.sym} 3020 3030 0 1 {name=l447 lab=dac_bit3_drain}
C {lab_pin.sym} 3020 3000 0 1 {name=l448 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3150 0 0 {name=Mhold_dac_base_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3120 0 1 {name=l449 lab=VDD18}
C {lab_pin.sym} 2980 3150 0 0 {name=l450 lab=EN}
C {lab_pin.sym} 3020 3180 0 1 {name=l451 lab=dac_base_mid}
C {lab_pin.sym} 3020 3150 0 1 {name=l452 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3300 0 0 {name=Mhold_dac_bit0_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3270 0 1 {name=l453 lab=VDD18}
C {lab_pin.sym} 2980 3300 0 0 {name=l454 lab=EN}
C {lab_pin.sym} 3020 3330 0 1 {name=l455 lab=dac_bit0_mid}
C {lab_pin.sym} 3020 3300 0 1 {name=l456 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3450 0 0 {name=Mhold_dac_bit1_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3420 0 1 {name=l457 lab=VDD18}
C {lab_pin.sym} 2980 3450 0 0 {name=l458 lab=EN}
C {lab_pin.sym} 3020 3480 0 1 {name=l459 lab=dac_bit1_mid}
C {lab_pin.sym} 3020 3450 0 1 {name=l460 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3600 0 0 {name=Mhold_dac_bit2_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3570 0 1 {name=l461 lab=VDD18}
C {lab_pin.sym} 2980 3600 0 0 {name=l462 lab=EN}
C {lab_pin.sym} 3020 3630 0 1 {name=l463 lab=dac_bit2_mid}
C {lab_pin.sym} 3020 3600 0 1 {name=l464 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3750 0 0 {name=Mhold_dac_bit3_mid W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3720 0 1 {name=l465 lab=VDD18}
C {lab_pin.sym} 2980 3750 0 0 {name=l466 lab=EN}
C {lab_pin.sym} 3020 3780 0 1 {name=l467 lab=dac_bit3_mid}
C {lab_pin.sym} 3020 3750 0 1 {name=l468 lab=VDD18}
T {holds the node at VDD18 in power-down} 3040 3760 0 0 0.2 0.2 {}
T {trickle and decoupling} 3300 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -150 0 0 {name=Rtrickle_top L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -180 0 1 {name=l469 lab=IREF}
C {lab_pin.sym} 3300 -120 0 1 {name=l470 lab=tap}
C {lab_pin.sym} 3280 -150 0 0 {name=l471 lab=VSS}
T {1.4 Mohm, trickle of 0.5 to 0.8 uA from IREF at VDD18} 3340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 0 0 0 {name=Rtrickle_bottom L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -30 0 1 {name=l472 lab=tap}
C {lab_pin.sym} 3300 30 0 1 {name=l473 lab=KEEP}
C {lab_pin.sym} 3280 0 0 0 {name=l474 lab=VSS}
T {tap 12% of the way from KEEP to IREF, near ref_top's on level} 3340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 150 0 0 {name=Cvbn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 120 0 1 {name=l475 lab=VBN}
C {lab_pin.sym} 3300 180 0 1 {name=l476 lab=VSS}
T {1.8 pF} 3330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 300 0 0 {name=Cvbc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 1 {name=l477 lab=VBC}
C {lab_pin.sym} 3300 330 0 1 {name=l478 lab=VSS}
T {1.8 pF} 3330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 450 0 0 {name=Cvbc_core model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 3300 420 0 1 {name=l479 lab=VBC_CORE}
C {lab_pin.sym} 3300 480 0 1 {name=l480 lab=VSS}
T {3.6 pF, for the coupling of the 960 um core cascode} 3330 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 600 0 0 {name=Cfc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 570 0 1 {name=l481 lab=FC}
C {lab_pin.sym} 3300 630 0 1 {name=l482 lab=VSS}
T {0.2 pF on FC. The fast-charge switch channels push FC above VDD18 while the lines charge.} 3330 600 0 0 0.2 0.2 {}
