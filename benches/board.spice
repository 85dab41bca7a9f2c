* pad, bond wire with Q = 20 at 1 GHz, 50 ohm termination
.subckt package_load OUT TERM VDD33 VSS
cpad OUT VSS 0.4p
lbond OUT bond 1n
rbond bond TERM 0.314
rterm TERM VDD33 50
.ends package_load

* reference generator output, 100 uA times scale from a kit pfet fed by VDD18
* The output device copies 100 uA from a matched diode, and its source is VDD18, so whatever the
* macro sinks through IREF counts in VDD18's current and IREF can never rise above VDD18. The diode
* and its 100 uA stand for the generator's own bias and run from a supply of their own, which no
* current of the macro reaches. L = 4 um at 0.3 V of overdrive keeps the copy within 0.5% of
* 100 uA for IREF from 0.7 to 1.1 V at every corner, and the copy leaves saturation only above
* about VDD18 - 0.3 V, where the macro's power-down trickle sets its current.
.subckt reference_source IREF VDD18 VSS scale=1
vgenerator generator VSS {vdd}
igenerator gate VSS {100u*scale}
xdiode gate gate generator generator sky130_fd_pr__pfet_01v8 W=200 L=4 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xoutput IREF gate VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=200 L=4 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
coutput IREF VSS 0.2p
.ends reference_source
