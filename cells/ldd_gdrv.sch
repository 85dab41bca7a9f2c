v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldd_gdrv} 0 -700 0 0 0.6 0.6 {}
T {G2 sits at VDD33 - 0.5 V from the standing 2 mA and drops to VDD33 - 0.9 V when the switched 1.6 mA joins it.} 0 -640 0 0 0.25 0.25 {}
T {The level-shift diodes always carry the standing current, so the pair drains never float towards VDD33.} 0 -610 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -500 0 0 {name=p3 lab=G2P}
C {opin.sym} -300 -470 0 0 {name=p4 lab=G2N}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -410 0 0 {name=p6 lab=VBC}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=KEEP}
C {iopin.sym} -300 -440 0 0 {name=p8 lab=VDD33}
C {iopin.sym} -300 -410 0 0 {name=p9 lab=VDD18}
C {iopin.sym} -300 -380 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 20 -450 0 0 {name=Rload_p L=3.15 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=VDD33}
C {lab_pin.sym} 20 -420 0 1 {name=l2 lab=G2P}
C {lab_pin.sym} 0 -450 0 0 {name=l3 lab=VSS}
T {250 ohm with its end resistance} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mshift_p W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=G2P}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=G2P}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=shift_p}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=VSS}
T {level shift, 0.9 V at 2 to 3.6 mA} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mpair_p W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=shift_p}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=pair_tail}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=VSS}
T {switches fully on the 0.75 V pre-driver swing} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -450 0 0 {name=Rload_n L=3.15 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -480 0 1 {name=l12 lab=VDD33}
C {lab_pin.sym} 520 -420 0 1 {name=l13 lab=G2N}
C {lab_pin.sym} 500 -450 0 0 {name=l14 lab=VSS}
T {as Rload_p} 540 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=Mshift_n W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l15 lab=G2N}
C {lab_pin.sym} 480 -300 0 0 {name=l16 lab=G2N}
C {lab_pin.sym} 520 -270 0 1 {name=l17 lab=shift_n}
C {lab_pin.sym} 520 -300 0 1 {name=l18 lab=VSS}
T {as Mshift_p} 540 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=Mpair_n W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l19 lab=shift_n}
C {lab_pin.sym} 480 -150 0 0 {name=l20 lab=INN}
C {lab_pin.sym} 520 -120 0 1 {name=l21 lab=pair_tail}
C {lab_pin.sym} 520 -150 0 1 {name=l22 lab=VSS}
T {as Mpair_p} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mtail_cascode W=96 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l23 lab=pair_tail}
C {lab_pin.sym} 230 0 0 0 {name=l24 lab=VBC}
C {lab_pin.sym} 270 30 0 1 {name=l25 lab=tail_mid}
C {lab_pin.sym} 270 0 0 1 {name=l26 lab=VSS}
T {16 cascode units} 290 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=Mtail W=96 L=0.3 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l27 lab=tail_mid}
C {lab_pin.sym} 230 150 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 270 180 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 270 150 0 1 {name=l30 lab=VSS}
T {16 tail units, switched 1.6 mA} 290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=Mkeep W=0.42 L=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l31 lab=pair_tail}
C {lab_pin.sym} 230 300 0 0 {name=l32 lab=KEEP}
C {lab_pin.sym} 270 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 270 300 0 1 {name=l34 lab=VSS}
T {1/200 of the IREF diode, 0.5 uA keep-alive through both diodes} 290 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 450 0 0 {name=Mhold W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 420 0 1 {name=l51 lab=tail_mid}
C {lab_pin.sym} 230 450 0 0 {name=l52 lab=KEEP}
C {lab_pin.sym} 270 480 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 270 450 0 1 {name=l54 lab=VSS}
T {keep-alive for tail_mid, which the fall of VBN and VBC left 0.22 V below VSS through power-down. Adds about 45 nA to the tail in a burst.} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=Mstanding_cascode_p W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l35 lab=shift_p}
C {lab_pin.sym} 880 -300 0 0 {name=l36 lab=VDD18}
C {lab_pin.sym} 920 -270 0 1 {name=l37 lab=standing_p}
C {lab_pin.sym} 920 -300 0 1 {name=l38 lab=VSS}
T {stands off the shift node, gate at VDD18} 940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=Mstanding_p W=120 L=0.3 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l39 lab=standing_p}
C {lab_pin.sym} 880 -150 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 920 -120 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l42 lab=VSS}
T {20 tail units, standing 2 mA} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -300 0 0 {name=Mstanding_cascode_n W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l43 lab=shift_n}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=VDD18}
C {lab_pin.sym} 1320 -270 0 1 {name=l45 lab=standing_n}
C {lab_pin.sym} 1320 -300 0 1 {name=l46 lab=VSS}
T {as Mstanding_cascode_p} 1340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=Mstanding_n W=120 L=0.3 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l47 lab=standing_n}
C {lab_pin.sym} 1280 -150 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1320 -120 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1320 -150 0 1 {name=l50 lab=VSS}
T {as Mstanding_p} 1340 -140 0 0 0.2 0.2 {}
