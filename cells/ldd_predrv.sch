v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 80 -640 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 80 -600 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1700 -760 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 1700 -720 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 80 -300 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 80 -260 0 0 {name=p6 lab=VBC}
C {devices/ipin.sym} 80 -220 0 0 {name=p9 lab=KEEP}
C {devices/iopin.sym} 80 -1060 0 0 {name=p7 lab=VDD18}
C {devices/iopin.sym} 80 -180 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -940 0 0 {name=R1
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -970 0 1 {name=l1 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 300 -910 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 -940 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {four 498 ohm strips make 125 ohm,
0.75 V at 6 mA and 1.5 mA a strip} 270 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 440 -940 0 0 {name=R2
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -970 0 1 {name=l4 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 440 -910 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 420 -940 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {as R1} 410 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 580 -940 0 0 {name=R3
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 -970 0 1 {name=l7 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 580 -910 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 560 -940 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {as R1} 550 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 -940 0 0 {name=R4
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l10 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 720 -910 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 700 -940 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {as R1} 690 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -940 0 0 {name=R5
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -970 0 1 {name=l13 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1000 -910 0 1 {name=l14 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 980 -940 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {as R1} 970 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -940 0 0 {name=R6
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -970 0 1 {name=l16 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1140 -910 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1120 -940 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {as R1} 1110 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1280 -940 0 0 {name=R7
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -970 0 1 {name=l19 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1280 -910 0 1 {name=l20 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1260 -940 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {as R1} 1250 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -940 0 0 {name=R8
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l22 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1400 -940 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as R1} 1390 -892 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -720 0 0 {name=C1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -750 0 1 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 340 -690 0 1 {name=l26 sig_type=std_logic lab=OUTP}
T {64 fF, about twice the Cgd of M1. It
cancels the Miller charge at INP and
sharpens the edge, with 1.5 dB of
peaking at INP at ss, -40 C.} 310 -672 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -720 0 0 {name=M1
L=0.15
W=84
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -750 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 660 -690 0 1 {name=l28 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 620 -720 0 0 {name=l29 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 660 -720 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Vgs-Vth 0.13 V at 3 mA, 93-100% switched
by the 0.35-0.51 V from ldd_inbuf.
Wider slows ldd_inbuf.} 610 -672 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -720 0 0 {name=M2
L=0.15
W=84
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -750 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1100 -690 0 1 {name=l32 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1060 -720 0 0 {name=l33 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1100 -720 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {as M1} 1050 -672 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -720 0 0 {name=C2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -750 0 1 {name=l35 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1400 -690 0 1 {name=l36 sig_type=std_logic lab=OUTN}
T {as C1, for M2} 1370 -672 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -500 0 0 {name=M3
L=0.15
W=360
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -530 0 1 {name=l37 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 880 -470 0 1 {name=l38 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l39 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {CU x60 for 6 mA} 830 -452 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -360 0 0 {name=M4
L=0.3
W=360
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -390 0 1 {name=l41 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 880 -330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -360 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 -360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {TU x60 for 6 mA} 830 -312 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -360 0 0 {name=M5
L=6
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -390 0 1 {name=l45 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1180 -330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l47 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 1180 -360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {keep-alive, as in ldd_inbuf. Without it the
fall of VBN and VBC left casc 0.22 V below VSS
for the whole of power-down. In a burst it adds
about 45 nA to the 6 mA tail.} 1130 -312 0 0 0.18 0.18 {}
