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

Mute delay stage pulled its output below VSS
--------------------------------------------

The mute steering of ldd_inbuf delays the turn-off of each switch pair with two inverters. In
its first form these were long-channel devices (L = 1.5 um) with no load of their own. When
their input fell, the channel charge of the turning-off device dragged ``mute_dly`` 0.41 V below
VSS, and the pfet that it drives saw 2.21 V of Vgs (eye bench at tt, schematic). The inverters
are now minimum devices loaded by 43 fF MIM capacitors, which set the same delay while the
coupling stays in the millivolts.

NAND stack node left floating below VSS
---------------------------------------

Each switch-pair gate of ldd_inbuf comes from a two-input NAND. The input that falls first
drove the upper nfet, so after both inputs fell the stack node was isolated at -0.18 V and the
upper device held 1.99 V of Vds for the rest of the burst (eye and wake benches at tt,
schematic). The inputs were swapped, so the late input drives the upper device and the stack
node is charged from the output before it is isolated.

Sequencer buffers overshot VDD18
--------------------------------

The co-simulation bridges first drove the kit buffers with ideal 0.1 ns ramps, and the inner node
of each sky130_fd_sc_hd__buf_2 was kicked to 1.866 V at tt, which at 1.89 V of VDD18 would come within
about 25 mV of the rating. The bridge ramps are now 0.3 ns, as a kit register output slews into its
own load, and the kick is 35 mV in a run of the buffer alone at tt. Inside the macro the
fast_charge buffer still reaches 1.859 V at tt and 1.953 V at ss_hot, kicked back through the
gates of the fast-charge switches that it drives (``signoff run``, schematic), which is the
smallest margin to the rating of any row.

Kit generator left one end of each short finger open
----------------------------------------------------

The kit's nfet_01v8 generator contacts the gates of a multi-finger device at alternate ends
once the gate is shorter than 0.26 um, because full rows of pads at the 0.48 um finger pitch
break the poly, li and metal 1 spacing rules. Every 0.15 um finger of T1 and T2 would then have
been contacted at one end only, with about three times the gate resistance. The layout script passes
``min_allc 0`` to the generator, which draws the pads at both ends, and merges the pads of each
end into one bar of poly, li and metal 1, which clears the spacing rules (Magic and KLayout DRC
clean in ``signoff run signoff/ldd_core.toml``).

Halves of the mid nodes left apart
----------------------------------

In the first drawn core each half of T1 and T2 had its mid node on its own metal 3 straps, and
nothing joined the two halves of MIDP or of MIDN. ``signoff extract signoff/ldd_core.toml``
reported 13 nfet_01v8 in the layout against 9 in the schematic and two nets too many. Metal 4
lines now join the halves and carry each mid node on to its bleed branch.

Merged extraction multiplied junction areas
-------------------------------------------

Extracted with its hierarchy, the layout gave one finger of T2N the junction area of a whole net
(68.9 um\ :sup:`2`) and other fingers none, and ``ext2spice merge`` keeps the values of one finger
with M = 40, so the merged T2N would have carried 40 times its drain area. The extraction script
flattens the layout first, after which every finger has its own share (0.825 um\ :sup:`2` for a
T1 or T2 finger) and the merged devices carry the drawn areas.

Label of tail_mid on empty metal
--------------------------------

The label of tail_mid was first placed between two straps, on no metal. signoff's match still
passed, since it takes net names from the schematic, but the merged netlist called the net
``a_n9771_n6240#`` and a probe of ``xcore.tail_mid`` would have found nothing. The label now sits
on a strap.

Gate resistance kept out of the extracted netlist
-------------------------------------------------

The calculated gate resistance of T1 and T2 (5.3 ohm a device, see the layout document) was to be
added to the extracted netlist as a kit poly resistor, ``res_generic_po``, in series with each
gate. signoff refuses such a netlist as an extraction of the cell (res_generic_po: 4 in the
layout, 0 in the schematic), because the schematic has no such element. The figure stays a
calculation, and the open item stands in ``signoff/pending``.

Substrate taps counted as a dummy's source junction
---------------------------------------------------

Magic's extraction, signoff's own and the merged one alike, gives one dummy of the T rows a source
junction of 190.6 um\ :sup:`2` and 1362 um of perimeter, which is the area of the VSS taps and the
guard ring. Every terminal of that dummy is on VSS, so no voltage appears across the junction and
the figures do not move. The value is left as extracted.
