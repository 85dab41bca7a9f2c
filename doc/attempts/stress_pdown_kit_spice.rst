Kit cells from the kit's SPICE netlists
=======================================

Change
   The routed sequencer of the pdown bench was simulated as the kit's own SPICE netlists of its
   sky130_fd_sc_hd cells, with the routed wire capacitance from the flow's SPEF.

Run
   ``signoff sim signoff/ldd.toml pdown`` at tt and ss_hot, with extracted ldd_core and the other
   leaves as schematics, on the sources recorded by commit 5750c6d.

Figure
   Peak device voltage 2.253 V at tt and 2.337 V at ss_hot, against 1.98 V.

What it showed
   The peaks are on a pfet in the latch of dlclkp_1 at a falling CLK edge and on the hold buffer
   on RST_N at reset. The kit's netlists carry no junction areas, so the cells' latch and stack
   nodes are held by little more than gate capacitance, and the next attempt took the cells from
   the kit's extracted layout.
