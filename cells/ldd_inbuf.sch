v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 80 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 80 -660 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1760 -860 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 1760 -820 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 80 40 0 0 {name=p5 lab=MUTE}
C {devices/ipin.sym} 80 -300 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} 80 -260 0 0 {name=p7 lab=VBC}
C {devices/ipin.sym} 80 -220 0 0 {name=p10 lab=KEEP}
C {devices/iopin.sym} 80 -1100 0 0 {name=p8 lab=VDD18}
C {devices/iopin.sym} 80 460 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1000 0 0 {name=R1
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 440 -970 0 1 {name=l2 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {498 ohm at tt, 59 ohm of it in the
head, for 0.5 V at 1 mA} 410 -952 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 760 -1000 0 0 {name=R2
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -1030 0 1 {name=l4 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 760 -970 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 740 -1000 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {as R1} 730 -952 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -820 0 0 {name=M1
L=0.15
W=48
nf=8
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
C {devices/lab_pin.sym} 440 -850 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 440 -790 0 1 {name=l8 sig_type=std_logic lab=src_data}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 440 -820 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {near threshold at 0.5 mA (Vgs-Vth 0.02 V
at tt), so 200 mV switches 89-95% of the
tail. Wider loads the 500 ohm node.} 390 -772 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -820 0 0 {name=M2
L=0.15
W=48
nf=8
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
C {devices/lab_pin.sym} 760 -850 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 760 -790 0 1 {name=l12 sig_type=std_logic lab=src_data}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 760 -820 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {as M1} 710 -772 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -820 0 0 {name=M3
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1120 -790 0 1 {name=l16 sig_type=std_logic lab=src_mute}
C {devices/lab_pin.sym} 1080 -820 0 0 {name=l17 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1120 -820 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {mute pair, 0.5 mA each,
small to keep the outputs light} 1070 -772 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -820 0 0 {name=M4
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 1440 -850 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1440 -790 0 1 {name=l20 sig_type=std_logic lab=src_mute}
C {devices/lab_pin.sym} 1400 -820 0 0 {name=l21 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1440 -820 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {as M3} 1390 -772 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=M9
L=0.3
W=1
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
C {devices/lab_pin.sym} 320 -650 0 1 {name=l23 sig_type=std_logic lab=src_data}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {12-17 uA keeps the idle source low, so
steering draws little charge from the loads} 270 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -620 0 0 {name=M5
L=0.15
W=36
nf=6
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
C {devices/lab_pin.sym} 660 -650 0 1 {name=l27 sig_type=std_logic lab=src_data}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l29 sig_type=std_logic lab=steer_data}
C {devices/lab_pin.sym} 660 -620 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {3x M6, so the data pair takes most
of the tail while both gates are high} 610 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -620 0 0 {name=M6
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 1200 -650 0 1 {name=l31 sig_type=std_logic lab=src_mute}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 -620 0 0 {name=l33 sig_type=std_logic lab=steer_mute}
C {devices/lab_pin.sym} 1200 -620 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {keeps the tail above 0.47 V
in mute at ss, -40 C} 1150 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -620 0 0 {name=M10
L=0.3
W=1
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
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l35 sig_type=std_logic lab=src_mute}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {as M9} 1470 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=M7
L=0.15
W=60
nf=10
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
C {devices/lab_pin.sym} 920 -470 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l40 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l41 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {CU x10 for 1 mA} 870 -392 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M8
L=0.3
W=60
nf=10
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l43 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {TU x10 for 1 mA} 870 -252 0 0 0.18 0.18 {}
T {a switch gate starts to rise as soon as MUTE changes, but starts to fall only after the two
long-channel stages, when the other gate is already high. One switch is then always fully on,
so the tail never drops out of saturation.} 240 -140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 40 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 10 0 1 {name=l47 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 300 70 0 1 {name=l48 sig_type=std_logic lab=mute_b}
C {devices/lab_pin.sym} 260 40 0 0 {name=l49 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 300 40 0 1 {name=l50 sig_type=std_logic lab=VDD18}
T {small inverter} 250 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M12
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 300 130 0 1 {name=l51 sig_type=std_logic lab=mute_b}
C {devices/lab_pin.sym} 300 190 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 160 0 0 {name=l53 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 300 160 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {as M11} 250 208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 40 0 0 {name=M13
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 10 0 1 {name=l55 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 580 70 0 1 {name=l56 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 540 40 0 0 {name=l57 sig_type=std_logic lab=mute_b}
C {devices/lab_pin.sym} 580 40 0 1 {name=l58 sig_type=std_logic lab=VDD18}
T {weak, with C3 about 0.7 ns. Three times
the minimum, with C3, to stiffen mute_dly} 530 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=M14
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 580 130 0 1 {name=l59 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 580 190 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 160 0 0 {name=l61 sig_type=std_logic lab=mute_b}
C {devices/lab_pin.sym} 580 160 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {as M13} 530 208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 40 0 0 {name=M15
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 10 0 1 {name=l63 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 860 70 0 1 {name=l64 sig_type=std_logic lab=mute_dly_b}
C {devices/lab_pin.sym} 820 40 0 0 {name=l65 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 860 40 0 1 {name=l66 sig_type=std_logic lab=VDD18}
T {as M13, with C4} 810 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=M16
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 860 130 0 1 {name=l67 sig_type=std_logic lab=mute_dly_b}
C {devices/lab_pin.sym} 860 190 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 160 0 0 {name=l69 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 860 160 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as M15} 810 208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 40 0 0 {name=M17
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l71 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l72 sig_type=std_logic lab=steer_data}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l73 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l74 sig_type=std_logic lab=VDD18}
T {holds steer_data at VDD18 against the
kick through the Cgs of M5. At 2 um the
tail's rise at power-down entry put it
45 mV above VDD18.} 1050 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=M18
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l75 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l76 sig_type=std_logic lab=steer_data}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l77 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l78 sig_type=std_logic lab=VDD18}
T {as M17} 1290 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M19
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 150 0 1 {name=l79 sig_type=std_logic lab=steer_data}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l80 sig_type=std_logic lab=stack_data}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l81 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {holds steer_data at VSS} 1170 228 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M20
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=l83 sig_type=std_logic lab=stack_data}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l85 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {as M19} 1170 348 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 40 0 0 {name=M21
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 10 0 1 {name=l87 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l88 sig_type=std_logic lab=steer_mute}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l89 sig_type=std_logic lab=mute_b}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l90 sig_type=std_logic lab=VDD18}
T {as M17, for steer_mute and M6} 1530 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 40 0 0 {name=M22
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l91 sig_type=std_logic lab=VDD18}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l92 sig_type=std_logic lab=steer_mute}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l93 sig_type=std_logic lab=mute_dly_b}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l94 sig_type=std_logic lab=VDD18}
T {holds steer_mute alone at mute
release. At 4 um the tail's step put it
31 mV above VDD18 at ff, -40 C, 1.89 V.} 1770 88 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 180 0 0 {name=M23
L=0.15
W=1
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
C {devices/lab_pin.sym} 1700 150 0 1 {name=l95 sig_type=std_logic lab=steer_mute}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l96 sig_type=std_logic lab=stack_mute}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l97 sig_type=std_logic lab=mute_dly_b}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {as M19} 1650 228 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M24
L=0.15
W=1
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
C {devices/lab_pin.sym} 1700 270 0 1 {name=l99 sig_type=std_logic lab=stack_mute}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l101 sig_type=std_logic lab=mute_b}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {as M19} 1650 348 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 1 {name=l200 sig_type=std_logic lab=mute_dly}
C {devices/lab_pin.sym} 700 330 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {delay load, 133 fF. A long-channel stage in its place dragged
mute_dly 0.4 V below VSS through its own channel charge.} 730 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 300 0 0 {name=C4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l202 sig_type=std_logic lab=mute_dly_b}
C {devices/lab_pin.sym} 980 330 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {as C3} 1010 300 0 0 0.18 0.18 {}
T {In both NAND stacks the input that falls last drives the upper device. The other order left
the stack node floating 0.18 V below VSS and put 1.99 V across the upper device.} 1100 400 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -620 0 0 {name=M25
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
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l210 sig_type=std_logic lab=src_data}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -620 0 0 {name=l212 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {keep-alive, 0.2 uA. Holds src_data
in power-down, when M9 is off} 1770 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -620 0 0 {name=M26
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
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l214 sig_type=std_logic lab=src_mute}
C {devices/lab_pin.sym} 2020 -590 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -620 0 0 {name=l216 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {as M25, for src_mute and, through
M6, the tail} 1970 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -620 0 0 {name=M27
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
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l218 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -620 0 0 {name=l220 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 2220 -620 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {as M25, for casc} 2170 -572 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 500 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l222 sig_type=std_logic lab=steer_data}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {53 fF. Without it the tail, moving at
each mute edge, kicked steer_data 50 mV
above VDD18 through the Cgs of M5.} 1290 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 500 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 470 0 1 {name=l224 sig_type=std_logic lab=steer_mute}
C {devices/lab_pin.sym} 1740 530 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {as C5, for steer_mute and M6} 1770 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -900 0 0 {name=C7 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -930 0 1 {name=l226 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 560 -870 0 1 {name=l227 sig_type=std_logic lab=OUTP}
T {cancels the Cgd of M1, which let
each data edge through in mute} 590 -900 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -900 0 0 {name=C8 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -930 0 1 {name=l228 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 880 -870 0 1 {name=l229 sig_type=std_logic lab=OUTN}
T {as C7, for M2} 910 -900 0 0 0.18 0.18 {}
