Design review
=============

The plan was reviewed before any design work, by hand calculation from the kit's model cards and
Liberty, against the requirements alone. A second round of cases was raised later on the same plan.
Each finding below is kept with its failing case, its severity, the fix and the run that covers it.
A run marked pending is not built yet and stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff, 85 C, VDD33 3.465 V, data held at one level. The off-side T2 carries only T1 leakage,
       so MID creeps to 3.1 V within a microsecond and the off-side T1 sees 2.0 to 2.1 V.
     - high
     - G2 off level at VDD33 - 0.5 V from a standing 2 mA in the ldd_gdrv loads, a 0.1 mA bleed on
       each MID and a standing current in each level-shift diode, so every off-side level is set by
       a Vgs.
     - ``eye`` bench, which holds each data level for 1 us before the PRBS7 (stress_data), met
       at every corner on the schematic.
   * - R2
     - ff with VDD33 at 3.465 V and VDD18 at 1.71 V. Off-side T1 stress grows one for one with
       VDD33 - VDD18, which the first corners never stretched.
     - high
     - The ff corners run VDD18 low with VDD33 high, ss at 85 C runs them the other way, and the
       power-down rows raise VDD18 to 1.89 V.
     - Locked corners of ``signoff/ldd.limits.toml``, every stress row at ff_cold and ff_hot and
       eye_opening at ss_hot, met on the schematic. The crossings beyond the locked corners are
       pending.
   * - R3
     - A full burst ends with the count at 4 and EN falls. A count cleared only on a clock edge
       is never cleared while the clock is gated, so the next burst skips fast charge and wakes in
       about 70 ns.
     - medium
     - The count is cleared asynchronously while EN is low.
     - ``wake`` bench (second burst after a full one, and an EN that falls in mid-count and rises
       one period later), met at every corner, and the co-simulation test of the sequencer. The
       RTL bench is pending.
   * - R4
     - ff, 85 C, 1.89 V. The clock gate alone takes 2 uA at 125 MHz, and a clock buffer placed
       ahead of it adds 3 to 15 uA.
     - medium
     - Budget re-split (analog 3 uA, logic 3 uA, margin 4 uA), the gate is the only cell on CLK,
       the bench clock has its own supply and idd is averaged over whole CLK periods.
     - ``pdown`` bench averages over whole periods. The gate-level sequencer at transistor level
       in that bench and the routed-netlist check are pending.
   * - R5
     - Power-down at tt and cold. The ldd_gdrv nodes were held only by picoampere leakage and
       would need 10^5 to 10^6 clock cycles to settle.
     - medium
     - Keep-alives from IREF (1 uA for ldd_core, 0.5 uA for ldd_gdrv) hold every VDD33-referred
       node. The settled state comes from an operating point with EN low.
     - ``pdown`` bench (stress_pdown, pd_current), met on the schematic.
   * - R6
     - tt. A 150 to 200 um T1 loads each pre-driver output with about 0.5 pF, so 150 ohm gives a
       105 to 120 ps edge, not 80 ps.
     - medium
     - Pre-driver edge budget of 120 ps, T1 and T2 of 200 um at L = 0.15 um.
     - ``eye`` bench (rise_time, fall_time), met at every corner on the schematic.
   * - R7
     - tt. The CML and bias line of the power budget was below the CML currents alone.
     - medium
     - Budget restated at 85 mW, 13 mW of it CML and bias.
     - ``eye`` bench (power), met at tt on the schematic.
   * - R8
     - An extracted core with one device per finger multiplies the CPU time per step, and one
       literal PRBS31 period lasts 1.7 s of simulated time.
     - medium
     - The drawn core stays under 64 devices, and the ISI jitter runs on a 2^15-bit window of
       PRBS31 on the model.
     - CI time of each landing. The drawn core and the prbs31 bench are pending.
   * - R9
     - VDD33 present with VDD18 at 0 V. The T1 gates fall to VSS and T1 stands off about 3 V.
     - low
     - VDD18 before VDD33 is an absolute requirement of the datasheet. No row is added, because the
       operating conditions have VDD18 on.
     - The datasheet is pending.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - T1 and T2 drawn with fingers of about 20 um have a gate resistance of about 6 kohm each.
       With 50 fF a finger the far end lags by up to 160 ps, beyond the 30 ps skew budget, and no
       simulation sees it, because the kit's model has gate resistance switched off and Magic
       extracts each gate as one node.
     - medium
     - The schematic already splits T1 and T2 into 5 um fingers. The drawn core must contact each
       finger at both ends and add the calculated gate resistance to the extracted netlist.
     - Pending with the drawn core.
   * - S2
     - Clock tree synthesis places a buffer between the CLK pin and the clock gate. It toggles
       through power-down and adds over 10 uA, while the pdown bench, run on the synthesised
       netlist, still reads about 6 uA.
     - medium
     - The pdown bench must use the routed netlist with its wire loads, and the flow script must
       fail when CLK drives anything but the clock gate.
     - Pending with the flow script.
