Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix.

T2-gate loads came out at twice their value
-------------------------------------------

The first ldd_gdrv loads were sized from the sheet resistance of ``res_high_po`` alone, as a
1.41 um wide body 1.1 um long. In ngspice each came out at 530 ohm, because the two end
resistances of the kit's model dominate so short a body. G2 then sat 0.97 V below VDD33 on the
off side and the on-side MID fell to 0.71 V. The loads were redrawn as 5.73 um wide bodies
3.15 um long, whose value was read back from ngspice (250 ohm), so the G2 levels are
VDD33 - 0.46 V and VDD33 - 0.81 V at tt.

Tail copies read 12 percent low
-------------------------------

A diode-connected tail unit (W = 6 um, L = 0.3 um) at 100 uA mirrored into a cascoded tail
delivered only 88 percent of its current, because at L = 0.3 um the drain voltage still moves
the current (the reference sat at 0.84 V of Vds, the copies at 0.27 V). The reference in
ldd_bias was given the same cascode unit as every tail, with VBN taken at the cascode's drain, so
the reference and its copies see the same Vds.

Fast-charge release disturbed the bias lines
--------------------------------------------

In the first ldd_bias the 9x fast-charge sources shared the gate node of the 1x mirror and were
cut by series switches. At the release of fast charge the switch charge lifted that gate by
0.15 V, and the 1x branch, with only 100 uA, took about 15 ns to pull it back, so the swing
sagged by 15 percent for that time. The 9x branches now have a gate node of their own, with
their own diode and a pull-up that cuts them within 0.3 ns, and the 1x mirror is never switched.
