Layout of ldd_core
==================

The output stage is drawn by one Magic Tcl script, ``layout/ldd_core.tcl``, from the kit's own
device generators. ``make layout`` writes ``build/layout/ldd_core.gds`` and the merged extraction
``build/layout/ldd_core.spice``, and ``make layout-plot`` redraws the figure below from the GDS.
The cell measures 108.9 um by 49.3 um (5369 um\ :sup:`2`, ``signoff run signoff/ldd_core.toml``).

.. figure:: figures/ldd_core_layout.png

   ldd_core as drawn, from ``build/layout/ldd_core.gds`` (``make layout-plot``).

Floorplan
---------

The devices stand in four rows of vertical fingers, each row closed by a dummy at both ends.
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
   * - tail
     - 4 x 40 fingers of 6/0.3 um
     - tail_mid
     - VSS
     - VBN above the row

Above the T2 row, the N halves of T2 drain into a metal 3 bus that leaves the cell at the top as
OUTN, and the P halves rise past it to a metal 4 bus, OUTP. Each T2 half sits directly above its
T1 half, so its MID strap is a straight metal 3 run. Metal 4 lines join the two halves of MIDP and
of MIDN and take each mid node out to its bleed branch, which is placed at the side of the T rows:
the nfet_g5v0d10v5 cascode in its own guard ring (Magic writes the thick-oxide marker around
its medium-voltage layers), then the bleed device, whose gate is taken down
to the VBN line on a metal 3 riser. The keep-alive device sits left of the T1 row on an extension
of the TAIL strip. VDD18 reaches both cascode gates on one metal 4 line.

Every port and every net that a bench or the stress measurement reads (MIDP, MIDN, TAIL,
tail_mid, bleed_p, bleed_n) is labelled on metal in the top cell. The guard rings of the two
bleed cascodes have no metal tie of their own and reach VSS through the substrate.

Matching
--------

T1 and T2 are each split into four units of 20 fingers in the order P N N P, so both pairs share
one centroid on the cell's centre line, and the T2 and T1 rows use the same unit grid. The tail
and its cascode are each split into four units placed symmetric about the same centre line, and
the TAIL strip runs the whole length of the T1 row, so both halves of T1 see the same tail path.
The extracted couplings show the balance: MIDP to TAIL 39.85 fF against MIDN to TAIL 39.98 fF,
and OUTP to MIDP 39.80 fF against OUTN to MIDN 39.86 fF (``build/layout/ldd_core.spice``,
extracted layout).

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

The output and tail wires carry up to 16 mA. The kit's technology LEF for sky130_fd_sc_hd
(nominal corner, layers met1 to met4, ``DCCURRENTDENSITY AVERAGE``, Iavg_max at Tj = 90 C)
allows 2.8 mA per um of metal 1 and metal 2, 6.8 mA per um of metal 3 and metal 4, and
0.29 mA, 0.48 mA and 0.48 mA per cut of via, via2 and via3. Every wire below is sized for the
16 mA peak as if it were a steady current.

.. list-table::
   :header-rows: 1

   * - Wire
     - Current
     - Drawn
     - Allowed
   * - OUTP bus, metal 4
     - 16 mA
     - 3.0 um
     - 20.4 mA
   * - OUTN bus and exit, metal 3
     - 16 mA
     - 3.0 um
     - 20.4 mA
   * - T2 drain straps of one half, metal 3
     - 8 mA
     - 2 x 1.2 um
     - 16.3 mA
   * - via3 from one P half to the OUTP bus
     - 8 mA
     - 28 cuts
     - 13.4 mA
   * - via2 on the drain strip of one half
     - 8 mA
     - 30 cuts
     - 14.4 mA
   * - via on the drain columns of one half
     - 8 mA
     - 60 cuts
     - 17.4 mA
   * - MID straps of one half, metal 3
     - 8 mA
     - 2 x 1.2 um
     - 16.3 mA
   * - TAIL straps, metal 3
     - 16 mA
     - 8 x 1.2 um
     - 65 mA
   * - via2 of the TAIL straps on the T1 source strip
     - 16 mA
     - 120 cuts
     - 57.6 mA
   * - VSS bus, metal 3
     - 16 mA
     - 3.0 um
     - 20.4 mA
   * - via2 of the VSS straps on the tail source strip
     - 16 mA
     - 360 cuts
     - 173 mA

The metal 2 strips are 2.0 um (T rows) and 2.5 um (tail rows) wide and carry only the current of
the columns between two straps. The largest is the cascode's drain strip, which carries the 4 mA
of each outer cascode unit to the nearest TAIL strap, within its 7.0 mA. Cut counts are taken
from the GDS.

Extraction
----------

signoff's own extraction of this layout is flat and unmerged, with 501 transistors, one a finger.
``layout/extract.tcl`` runs the same Magic extraction with ``ext2spice merge conservative``, which
joins parallel fingers of equal size into one device with M, and gives 14 devices: the 11 of the
schematic and three groups of dummies. It keeps all 84 coupling and ground capacitors, 953.5 fF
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
``--schematic``. The three devices more in the extracted run are the merged dummies, which carry
no voltage.

One eye run at tt on the extracted core (``signoff sim signoff/ldd.toml eye --corner tt
--samples 0 -j 2``, 152 s of CPU time) gives no bit errors, an eye opening of 1.535 V, rise and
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
VBN and VBC from the tail and cascode units of ldd_bias fed with 100 uA, and each output into
the package load and its 50 ohm termination.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - differential DC swing, extracted layout
     - at least 1.44 V
     - 1.592 V
     - 1.582 V
     - 1.604 V
   * - differential DC swing, schematic
     -
     - 1.570 V
     - 1.578 V
     - 1.567 V

The limit is 10 percent below the first-cut target of 1.6 V at tt. It allows for the mirror's
spread over the corners, which stays within 2.5 percent of the target, and still fails when a
quarter of the tail is lost. Figures come from ``signoff sim signoff/ldd_core.toml core`` at
each corner, with and without ``--schematic``.

A whole ``signoff run signoff/ldd_core.toml`` ends in SIGNOFF PASS and takes 32 s, 50 s of CPU
time. It includes the planted layout fault, ``tests/faults/mid_join_sign.patch``, in which the
second via of the MIDP join lands on the first half again. The lvs check catches it, with 11
nfet_01v8 in the layout against 9 in the schematic.
