Count's clear net slowed
========================

Change
   The count's clear net was loaded with 200 fF to slow its falling edge, on a copy of the
   sources of commit 1205523.

Run
   ``signoff sim signoff/ldd.toml pdown --corner tt`` on that copy.

Figure
   Peak device voltage 2.197 V at tt, against 1.98 V.

What it showed
   The kick is the reset device's own channel and overlap charge on a floating node, whatever
   the edge rate. Single extracted kit cells clocked at 125 MHz put every flip-flop, latch, clock
   gate and two-input gate of sky130_fd_sc_hd and sky130_fd_sc_hs at 2.10 to 2.29 V at ff, 85 C
   with VDD18 at 1.89 V, and only inverters and buffers of drive 2 or more stay under 1.98 V.
   No sequencer of kit cells on VDD18 meets the row, so it stands as out of reach.
