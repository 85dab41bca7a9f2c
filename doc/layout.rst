Layout of ldd_core
==================

The output stage is drawn by one Magic Tcl script, ``layout/ldd_core.tcl``, from the kit's own
device generators. ``make layout`` writes ``build/layout/ldd_core.gds`` and the merged extraction
``build/layout/ldd_core.spice``, and ``make layout-plot`` redraws the figure below from the GDS.
The cell measures 108.9 um by 59.1 um (6436 um\ :sup:`2`, ``signoff run signoff/ldd_core.toml``).

.. figure:: figures/ldd_core_layout.png

   ldd_core as drawn, from ``build/layout/ldd_core.gds`` (``make layout-plot``).

Floorplan
---------

The devices stand in five rows of vertical fingers, each row closed by a dummy at both ends.
Every row has its drains on a metal 2 strip above its centre line and its sources on a strip
below, and metal 3 straps join the strips of neighbouring rows. Between the rows run channels
with the gate lines on metal 2 and a substrate tap, and a guard ring of substrate taps surrounds
the whole cell.

.. list-table::
   :header-rows: 1

   * - Row, top to bottom
     - Units
     - Drain strip
     - Source strip
     - Gate line
   * - T2
     - 4 x 20 fingers of 5/0.15 um, P N N P
     - OUTP, OUTN
     - MIDP, MIDN
     - G2P, G2N below the row
   * - T1
     - 4 x 20 fingers of 5/0.15 um, P N N P
     - MIDP, MIDN
     - TAIL
     - INP, INN above the row
   * - tail cascode
     - 4 x 40 fingers of 6/0.15 um
     - TAIL
     - tail_mid
     - VBC above the row
   * - tail, upper
     - 2 x 40 fingers of 6/0.6 um
     - tail_mid
     - VSS
     - VBN_CORE below the row
   * - tail, lower
     - 2 x 40 fingers of 6/0.6 um
     - tail_mid
     - VSS
     - VBN_CORE above the row

The modulation tail takes its gates from VBN_CORE, a port of its own that the IMOD DAC of ldd_bias
drives (8 mA + 0.8 mA x code, 16 mA at code 10, 20 mA at code 15). At the 0.89 um finger pitch of
L = 0.6 um, one row of its four units would be 147 um long, so they stand in two rows of two
within the width that the bleed branches set. The VBN_CORE line runs on metal 2 in the channel
between the two tail rows, and the gate tabs of both rows meet on it. The VBN line runs in the
channel above the tail rows and carries only the bleeds' gates, so the tail never crosses it. Both
lines span the cell and are labelled as ports at its left edge. Metal 3 straps for tail_mid and
for VSS alternate every 2.5 um across the tail rows, the tail_mid straps from the cascode's source
strip down to the drain strip of the lower row, the VSS straps from the source strip of the upper
row down to the VSS bus.

Above the T2 row, the N halves of T2 drain into a 5.0 um metal 3 bus that leaves the cell at the
top through a 5.0 um exit as OUTN, and the P halves rise past it to a 5.0 um metal 4 bus, OUTP.
Each T2 half sits directly above its T1 half, so its MID strap is a straight metal 3 run. Metal 4
lines join the two halves of MIDP and of MIDN and take each mid node out to its bleed branch, which
is placed at the side of the T rows: the nfet_g5v0d10v5 cascode in its own guard ring (Magic writes
the thick-oxide marker around its medium-voltage layers), then the bleed device, whose gate is
taken down to the VBN line on a metal 3 riser. The keep-alive device sits left of the T1 row on an
extension of the TAIL strip, and the tail_mid hold (0.84/1.05 um) stands beside it on the same
KEEP gate line and VSS path. Its drain is taken down on a metal 3 riser to the cascode's source
strip, which is tail_mid, beyond the outermost tail_mid strap. VDD18 reaches both cascode gates on
one metal 4 line.

Every port, VBN_CORE among them, and every net that a bench or the stress measurement reads (MIDP,
MIDN, TAIL, tail_mid, bleed_p, bleed_n) is labelled on metal in the top cell. The ports are
numbered in the schematic's order, ``INP INN G2P G2N OUTP OUTN VBN VBN_CORE VBC KEEP VDD18 VSS``,
and the merged extraction keeps it. The guard rings of the two bleed cascodes have no metal tie of
their own and reach VSS through the substrate.

Matching
--------

T1 and T2 are each split into four units of 20 fingers in the order P N N P, so both pairs share
one centroid on the cell's centre line, and the T2 and T1 rows use the same unit grid. The cascode
is split into four units placed symmetric about the same centre line, and the tail's four units
form a quad of two rows with one unit on each side of that line in each row. The TAIL strip runs
the whole length of the T1 row, so both halves of T1 see the same tail path. The extracted
couplings show the balance: MIDP to TAIL 44.00 fF against MIDN to TAIL 44.12 fF, and OUTP to MIDP
43.94 fF against OUTN to MIDN 44.00 fF (``build/layout/ldd_core.spice``, extracted layout).

Each dummy has two fingers on a diffusion of its own, 1.4 um from the last unit of its row, and
its drain, gate and source are all tied to VSS through the channel taps. No voltage appears
across a dummy, so the dummies stay out of the stress figures even though they are listed as
1.8 V devices.

Gate contacts
-------------

The kit's generator contacts fingers shorter than 0.26 um at alternate ends only. The script
asks for contacts at both ends of every finger and merges the pads of each end into one poly, li
and metal 1 bar, so every 5 um finger of T1 and T2 is contacted at both ends. The two bars of a
unit meet in a metal 1 riser beside it, and tabs take them down or up to the gate line.

The gate resistance of one T1 or T2 finger follows from the kit's figures in the Magic
technology's extraction section: 48.2 ohm per square of poly, 152 ohm per poly contact.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - poly resistance of one finger, end to end
     - 1607 ohm
     - 5 um / 0.15 um = 33.3 squares
   * - distributed resistance, contacted at both ends (R/12)
     - 134 ohm
     - calculation
   * - two end contacts in parallel
     - 76 ohm
     - one contact at each end
   * - effective gate resistance of one finger
     - 210 ohm
     - sum
   * - gate capacitance of one finger, Vgs = 1.8 V, Vds = 0
     - 5.1 fF
     - ngspice operating point of one 5/0.15 um nfet_01v8, tt
   * - gate capacitance of one finger with the Miller share of a switching edge
     - 12.5 fF
     - 2.5 fF per um of width, the design review's figure
   * - time constant of one finger
     - 1.1 ps to 2.6 ps
     - 210 ohm times 5.1 fF and 12.5 fF
   * - added delay at the middle of a finger (0.69 times the time constant)
     - at most 1.8 ps
     - calculation
   * - gate resistance of one 40-finger device
     - 5.3 ohm
     - 210 ohm / 40

The added delay is the same on every finger of both sides, so it adds no skew between them, and
1.8 ps is small against the 30 ps skew budget and the 120 ps pre-driver edge. The 5.3 ohm adds
3.5 percent to the 150 ohm pre-driver output that drives each T1 gate. The figure is not in the
extracted netlist, because signoff's match refuses any element that the schematic lacks (see
the design notes).

Current density
---------------

The modulation current is programmable, 8 mA + 0.8 mA x IMOD, so the wires of the output stack are
sized for code 15: 20 mA, 22 mA with IREF 10 percent high, and 23 mA with the gain's tolerance on
top (the core tail stays within 2.3 percent of its target at every corner, see the design notes).
Every wire in series with the modulation current is sized for 23 mA at 90 C as if it were a steady
current, though the outputs switch and each side carries it only while it is on. The kit's
technology LEF for sky130_fd_sc_hd (nominal corner, ``DCCURRENTDENSITY AVERAGE``, Iavg_max at Tj =
90 C) allows 2.8 mA per um of metal 1 and metal 2, 6.8 mA per um of metal 3 and metal 4, and 0.36
mA, 0.29 mA, 0.48 mA and 0.48 mA per cut of mcon, via, via2 and via3. It gives no figure for li1 or
licon.

Each side of T1 and T2 is two units, so one unit carries 11.5 mA, and each of the four units of
the tail and its cascode carries 5.75 mA. The margin is the allowed current over the current.

.. list-table::
   :header-rows: 1

   * - Wire
     - Current
     - Drawn
     - Allowed
     - Margin
   * - OUTP bus, metal 4
     - 23 mA
     - 5.0 um
     - 34.0 mA
     - 1.48
   * - OUTN bus and exit, metal 3
     - 23 mA
     - 5.0 um
     - 34.0 mA
     - 1.48
   * - T2 drain straps of one unit, metal 3
     - 11.5 mA
     - 2 x 2.0 um
     - 27.2 mA
     - 2.37
   * - via3 from one P unit to the OUTP bus
     - 11.5 mA
     - 96 cuts
     - 46.1 mA
     - 4.0
   * - via2 on the drain strip of one T2 unit
     - 11.5 mA
     - 50 cuts
     - 24.0 mA
     - 2.09
   * - via on the drain columns of one T2 unit
     - 11.5 mA
     - 60 cuts
     - 17.4 mA
     - 1.51
   * - metal 1 of one T1 or T2 column, at the edge of its strip
     - 0.64 mA
     - 0.32 um
     - 0.90 mA
     - 1.40
   * - mcon of one T1 or T2 column
     - 1.15 mA
     - 14 cuts
     - 5.0 mA
     - 4.4
   * - metal 2 drain or source strip of a T1 or T2 unit
     - 2.3 mA
     - 2.0 um
     - 5.6 mA
     - 2.43
   * - MID straps of one unit, metal 3
     - 11.5 mA
     - 2 x 2.0 um
     - 27.2 mA
     - 2.37
   * - via2 of the MID straps on the T2 source or T1 drain strip of one unit
     - 11.5 mA
     - 50 cuts
     - 24.0 mA
     - 2.09
   * - TAIL straps of one T1 unit, metal 3
     - 11.5 mA
     - 2 x 2.0 um
     - 27.2 mA
     - 2.37
   * - via2 of the TAIL straps on the T1 source strip of one unit
     - 11.5 mA
     - 50 cuts
     - 24.0 mA
     - 2.09
   * - via2 of the TAIL straps on the cascode drain strip
     - 23 mA
     - 240 cuts
     - 115 mA
     - 5.0
   * - cascode drain strip of an outer unit, metal 2, out to the nearest TAIL strap
     - 5.75 mA
     - 3.85 um
     - 10.8 mA
     - 1.87
   * - cascode source strip of an outer unit beyond its last tail_mid strap, metal 2
     - 2.2 mA
     - 2.5 um
     - 7.0 mA
     - 3.2
   * - via2 of the tail_mid straps on the cascode source strip
     - 23 mA
     - 252 cuts
     - 121 mA
     - 5.3
   * - tail_mid straps over one half of the tail, metal 3
     - 11.5 mA
     - 7 x 1.2 um
     - 57.1 mA
     - 5.0
   * - via2 of the tail_mid straps on the drain strip of one tail row
     - 11.5 mA
     - 252 cuts
     - 121 mA
     - 10.5
   * - tail drain strip of a unit beyond its outer tail_mid strap, metal 2
     - 0.52 mA
     - 2.5 um
     - 7.0 mA
     - 13.5
   * - via2 of the VSS straps on the source strip of one tail row
     - 11.5 mA
     - 270 cuts
     - 130 mA
     - 11.3
   * - VSS straps, metal 3
     - 23 mA
     - 15 x 1.2 um
     - 122 mA
     - 5.3
   * - VSS bus, metal 3
     - 23 mA
     - 5.0 um
     - 34.0 mA
     - 1.48

Every wire allows at least 1.40 times its current at 23 mA, and the buses that carry the whole
current allow 34 mA, 1.48 times. The buses are sized for the whole current along their length,
although each side of a bus carries half of it into a centre exit, because the top level may
join them elsewhere. The VSS bus is the metal 3 from the bottom of the guard ring at -45.6 um to
-40.6 um, under the tail's source straps.

Within a T1 or T2 unit, a source or drain column carries 2/20 of the unit's current, 1.15 mA.
The strips cover 2.0 um of the 4.88 um column from 0.25 um past the unit's centre line, so
2.69/4.88 of the column's current, 0.64 mA, flows along the column's metal 1 to the edge of its
strip. The kit's 0.23 um column allows 0.64 mA, with no margin at 23 mA, so the script widens
every column of T1 and T2 to 0.32 um over the kit's length, which leaves 0.16 um between
columns. The outer units of the cascode row have no TAIL strap above them, so their drain strip
is widened to 3.85 um from the nearest strap outwards, 0.3 um from the VBC line. Cut counts are
taken from the GDS.

Extraction
----------

signoff's own extraction of this layout is flat and unmerged, with 506 transistors, one a finger.
``layout/extract.tcl`` runs the same Magic extraction with ``ext2spice merge conservative``, which
joins parallel fingers of equal size into one device with M, and gives 15 devices: the 12 of the
schematic and three groups of dummies. It keeps all 90 coupling and ground capacitors, 1076.2 fF
in all, the same total as signoff's own extraction. The layout is flattened before it is
extracted (see the design notes). signoff/ldd.toml runs every bench of the macro on this netlist,
and signoff/ldd_core.toml signs it off. ngspice gives all copies of a merged device one mismatch
draw, which the kit scales by the area of one finger, so the script also writes the kit's
``mult`` with the value of M on every merged device. The mismatch of each device is then that of
its whole area.

.. list-table::
   :header-rows: 1

   * - Wake bench at tt, with mismatch samples
     - Schematic core
     - Extracted core
   * - CPU time of the seven runs, user and system
     - 870 s
     - 920 s
   * - CPU time of one run, mean
     - 124 s
     - 131 s
   * - wake_ns, tt
     - 32.809 ns
     - 32.916 ns
   * - stress_v, tt
     - 1.859 V
     - 1.857 V
   * - 1.8 V devices checked by the stress measurement
     - 89
     - 92

The figures come from ``signoff sim signoff/ldd.toml wake --corner tt -j 2``, with and without
``--schematic``, on the layout before VBN_CORE and the widened wires (d919512), and they have not
been repeated on the present layout. The macro's figures on the present layout, with the tail at
L = 0.6 um on VBN_CORE, are those of the README's run. The three devices more in the extracted run
are the merged dummies, which carry no voltage.

One eye run at tt on the extracted core before that change (``signoff sim signoff/ldd.toml eye
--corner tt --samples 0 -j 2``, 152 s of CPU time) gives no bit errors, an eye opening of 1.535 V, rise and
fall times of 62.2 ps and 61.9 ps, 81.8 mW and a peak device voltage of 1.857 V. The README's
schematic figures at tt are 1.514 V, 56.8 ps and 56.7 ps, so the extracted wiring slows each edge
by about 5 ps.

Verification
------------

``signoff run signoff/ldd_core.toml`` checks the layout in the kit's KLayout deck and in Magic's
full rules, matches it against the schematic, and runs the core's own bench, ``benches/core.sp``,
at tt, ss at -40 C with both supplies 5 percent low, and ff at 85 C with both supplies 5 percent
high. The bench holds one copy of the core in each data state, with INP and INN at VDD18 and
VDD18 - 0.75 V through 150 ohm, G2P and G2N at VDD33 - 0.9 V and VDD33 - 0.5 V through 250 ohm,
VBN and VBC from the tail and cascode units of ldd_bias fed with 100 uA, VBN_CORE from a
reference of its own, a cascode unit over one 6/0.6 um tail unit fed with the same 100 uA, so that
the tail carries the 16 mA of IMOD code 10, and each output into the package load and its 50 ohm
termination.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - differential DC swing, extracted layout
     - at least 1.44 V
     - 1.584 V
     - 1.573 V
     - 1.597 V
   * - differential DC swing, schematic
     -
     - 1.566 V
     - 1.565 V
     - 1.571 V

The limit is 10 percent below the first-cut target of 1.6 V at tt. It allows for the mirror's
spread over the corners, which stays within 2.5 percent of the target, and still fails when a
quarter of the tail is lost. Figures come from ``signoff sim signoff/ldd_core.toml core`` at
each corner, with and without ``--schematic``.

A whole ``signoff run signoff/ldd_core.toml`` ends in SIGNOFF PASS and takes 34 s, 49 s of CPU
time. It includes the planted layout fault, ``tests/faults/mid_join_sign.patch``, in which the
second via of the MIDP join lands on the first half again. The lvs check catches it, with 12
nfet_01v8 in the layout against 10 in the schematic.
