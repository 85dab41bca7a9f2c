Kit cells from the kit's extracted layout
=========================================

Change
   Every kit cell of the routed sequencer was simulated from the kit's layout, extracted by
   signoff with junctions and wire capacitance (``parasitics = "c"`` on each ``[[cell]]``).

Run
   ``signoff sim signoff/ldd.toml pdown --corner tt`` at commit 1205523.

Figure
   Peak device voltage 2.195 V at tt, against 1.98 V.

What it showed
   The peak moved to an nfet in the master latch of dfrtp_1 when RESET_B falls at the count's
   asynchronous clear. The node between the reset device and the latch is kicked 0.55 V below
   VSS, where its junction clamps it. A floating latch node of dfrtp_1 is lifted 0.27 to 0.4 V
   above VDD18 through gate capacitance, and dfrtp_1 and ha_1 reach 2.15 V at every clocked
   edge of the count.
