v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldd_core} 0 -700 0 0 0.6 0.6 {}
T {T2 gates come from ldd_gdrv and move with their own side, so MID follows OUT and the stand-off is shared.} 0 -640 0 0 0.25 0.25 {}
T {The g5v0d10v5 cascodes stand off MID, which rises towards VDD33 while VBN is off.} 0 -610 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=G2P}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=G2N}
C {iopin.sym} -300 -500 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -470 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -350 0 0 {name=p8 lab=VBN_CORE}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=VBC}
C {ipin.sym} -400 -290 0 0 {name=p10 lab=KEEP}
C {iopin.sym} -300 -440 0 0 {name=p11 lab=VDD18}
C {iopin.sym} -300 -410 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MT2P W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=G2P}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=MIDP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {upper switch, 16 mA at 1.2 V Vgs, 5 um fingers} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MT1P W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=MIDP}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {lower switch, sized for a 120 ps pre-driver edge} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MT2N W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=G2N}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=MIDN}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=VSS}
T {as MT2P} 540 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MT1N W=200 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l13 lab=MIDN}
C {lab_pin.sym} 480 -150 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 520 -120 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 520 -150 0 1 {name=l16 lab=VSS}
T {as MT1P} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mtail_cascode W=960 L=0.15 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 230 0 0 0 {name=l18 lab=VBC}
C {lab_pin.sym} 270 30 0 1 {name=l19 lab=tail_mid}
C {lab_pin.sym} 270 0 0 1 {name=l20 lab=VSS}
T {160 cascode units, 16 mA at code 10, 20 mA at code 15} 290 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=Mtail W=960 L=0.6 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l21 lab=tail_mid}
C {lab_pin.sym} 230 150 0 0 {name=l22 lab=VBN_CORE}
C {lab_pin.sym} 270 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 270 150 0 1 {name=l24 lab=VSS}
T {160 tail units, 16 mA modulation current at IMOD code 10 (8 mA + 0.8 mA x code, 20 mA at code 15),
gate on VBN_CORE from the IMOD DAC of ldd_bias,
L 0.6 as in its reference: twice the gate area of L 0.3 and a larger overdrive, for less mismatch} 290 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=Mkeep W=0.42 L=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 230 300 0 0 {name=l26 lab=KEEP}
C {lab_pin.sym} 270 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 270 300 0 1 {name=l28 lab=VSS}
T {1/100 of the IREF diode, 1 uA keep-alive through both stacks} 290 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=Mbleed_cascode_p W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=MIDP}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=VDD18}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=bleed_p}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=VSS}
T {stands off MID, gate at VDD18} 940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=Mbleed_p W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l33 lab=bleed_p}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 920 -120 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l36 lab=VSS}
T {one tail unit on VBN, not VBN_CORE, 0.1 mA bleed at every code} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -300 0 0 {name=Mbleed_cascode_n W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l37 lab=MIDN}
C {lab_pin.sym} 1280 -300 0 0 {name=l38 lab=VDD18}
C {lab_pin.sym} 1320 -270 0 1 {name=l39 lab=bleed_n}
C {lab_pin.sym} 1320 -300 0 1 {name=l40 lab=VSS}
T {as Mbleed_cascode_p} 1340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=Mbleed_n W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l41 lab=bleed_n}
C {lab_pin.sym} 1280 -150 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1320 -120 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 -150 0 1 {name=l44 lab=VSS}
T {as Mbleed_p} 1340 -140 0 0 0.2 0.2 {}
