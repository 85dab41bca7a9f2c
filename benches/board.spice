* pad, bond wire with Q = 20 at 1 GHz, 50 ohm termination
.subckt package_load OUT TERM VDD33 VSS
cpad OUT VSS 0.4p
lbond OUT bond 1n
rbond bond TERM 0.314
rterm TERM VDD33 50
.ends package_load

* reference generator output, 100 uA from its own supply with 10 Mohm and 0.2 pF
.subckt reference_source IREF VSS
vsupply supply VSS 3.3
isource supply IREF 100u
routput supply IREF 10meg
coutput IREF VSS 0.2p
.ends reference_source
