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
       at every corner with the extracted core.
   * - R2
     - ff with VDD33 at 3.465 V and VDD18 at 1.71 V. Off-side T1 stress grows one for one with
       VDD33 - VDD18, which the first corners never stretched.
     - high
     - The ff corners run VDD18 low with VDD33 high, ss at 85 C runs them the other way, and the
       power-down rows raise VDD18 to 1.89 V.
     - Locked corners of ``signoff/ldd.limits.toml``, every stress row at ff_cold and ff_hot and
       eye_opening at ss_hot, met with the extracted core. The crossings x1 to x6 beyond the
       locked corners, recorded in ``doc/crossings.rst`` (``make crossings``).
   * - R3
     - A full burst ends with the count at 4 and EN falls. A count cleared only on a clock edge
       is never cleared while the clock is gated, so the next burst skips fast charge and wakes in
       about 70 ns.
     - medium
     - The count is cleared asynchronously while EN is low.
     - ``wake`` bench (second burst after a full one, and an EN that falls in mid-count and rises
       one period later), met at every corner, and the co-simulation test of the sequencer.
       ``seq_bench`` lets EN fall at every count and rise one period later, and is met (failures
       = 0, RTL in Icarus, ``signoff sim``). The planted fault that clears the count only on a
       clock edge fails it.
   * - R4
     - ff, 85 C, 1.89 V. The clock gate alone takes 2 uA at 125 MHz, and a clock buffer placed
       ahead of it adds 3 to 15 uA.
     - medium
     - Budget re-split (analog 3 uA, logic 3 uA, margin 4 uA), the gate is the only cell on CLK,
       the bench clock has its own supply and idd is averaged over whole CLK periods.
     - ``pdown`` bench, on the routed sequencer at transistor level from the kit's extracted cells,
       averages over whole periods (pd_current, ``signoff run``). The routed-netlist check is in
       the flow script (``seq_flow`` bench).
   * - R5
     - Power-down at tt and cold. The ldd_gdrv nodes were held only by picoampere leakage and
       would need 10^5 to 10^6 clock cycles to settle.
     - medium
     - Keep-alives from IREF (1 uA for ldd_core, 0.5 uA for ldd_gdrv) hold every VDD33-referred
       node. The settled state comes from an operating point with EN low.
     - ``pdown`` bench (stress_pdown at every corner, pd_current at ff_hot), met with the extracted
       core.
   * - R6
     - tt. A 150 to 200 um T1 loads each pre-driver output with about 0.5 pF, so 150 ohm gives a
       105 to 120 ps edge, not 80 ps.
     - medium
     - Pre-driver edge budget of 120 ps, T1 and T2 of 200 um at L = 0.15 um.
     - ``eye`` bench (rise_time, fall_time), met at every corner with the extracted core.
   * - R7
     - tt. The CML and bias line of the power budget was below the CML currents alone.
     - medium
     - Budget restated at 85 mW, 13 mW of it CML and bias.
     - ``eye`` bench (power), met at tt with the extracted core.
   * - R8
     - An extracted core with one device per finger multiplies the CPU time per step, and one
       literal PRBS31 period lasts 1.7 s of simulated time.
     - medium
     - The drawn core stays under 64 devices, and the ISI jitter runs on a 2^15-bit window of
       PRBS31 on the model.
     - CI time of each landing, in the README. The merged extraction of the drawn core has 14
       devices (the 11 of the schematic and three dummy groups), against 501 in signoff's own
       unmerged extraction. The ``prbs31`` bench runs the model on the 2^15-bit window at every
       corner (isi_jitter, ``signoff run``).
   * - R9
     - VDD33 present with VDD18 at 0 V. The T1 gates fall to VSS and T1 stands off about 3 V.
     - low
     - VDD18 before VDD33 is an absolute requirement of the datasheet. No row is added, because the
       operating conditions have VDD18 on.
     - ``doc/datasheet.rst``, absolute maximum ratings (VDD33 with VDD18 below 1.71 V is not
       permitted) and operating conditions (VDD18 before VDD33, held while VDD33 is present).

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
     - T1 and T2 are drawn as 5 um fingers, each contacted at both ends of its gate. One finger
       then has 210 ohm (1607 ohm of poly end to end, divided by 12, plus 76 ohm of contacts) and
       5.1 to 12.5 fF, a time constant of 1.1 to 2.6 ps, which delays the finger's centre by at
       most 1.8 ps. The 40 fingers of a device in parallel give 5.3 ohm.
     - Calculation in the layout document, from the kit's sheet and contact resistances and an
       operating point at tt. The resistance is not in the simulated netlist, because signoff's
       match of the extracted netlist refuses elements that the schematic does not hold. At
       1.8 ps against the 30 ps skew budget it is left out.
   * - S2
     - Clock tree synthesis places a buffer between the CLK pin and the clock gate. It toggles
       through power-down and adds over 10 uA, while the pdown bench, run on the synthesised
       netlist, still reads about 6 uA.
     - medium
     - The pdown bench must use the routed netlist with its wire loads, and the flow script must
       fail when CLK drives anything but the clock gate.
     - ``flow/run.sh`` fails when CLK drives anything but the clock gate after routing
       (``seq_flow`` bench), and the ``pdown`` bench runs the routed netlist with its extracted
       wire capacitance (pd_current, ``signoff run``).

Cases from the first cut's runs
-------------------------------

The landed netlists and the waveforms of the eye, wake and pdown runs of the first cut were read at
tt, ss_hot, ff_cold and ff_hot. Figures below are from ``signoff sim`` runs on the schematic,
unless a run on the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - pdown at ff, 85 C, VDD18 1.89 V, VDD33 3.465 V. In power-down ``src_mute`` of ldd_inbuf
       is held by leakage alone, and the edge of ``steer_mute`` at reset kicks it through a gate
       capacitance, so the bleed ``xdut.xinbuf.xm10`` sees 1.997 V of \|Vgd\|. The crossings x4
       and x6 show the same 1.997 V in all three benches.
     - high
     - ``src_data``, ``src_mute`` and ``casc`` of ldd_inbuf each carry a keep-alive of about
       0.2 uA from KEEP, a new port of the block. The peak at that point is now 1.910 V. The
       power-down current rises by about 1 uA. Other nodes that are left to leakage in
       power-down (the tail sources of ldd_predrv and ldd_gdrv, ``tail_mid`` of ldd_core and
       three inner nodes of ldd_bias) settled 0.1 to 0.2 V below VSS and stressed no device, so
       they were left then. Each is now held (E4 below).
     - Row ``stress_pdown_high_supply`` of ``signoff/ldd.toml`` (ff_hot at VDD18 1.89 V, sharing
       the pd_current run), and the crossings x4 and x6.
   * - C2
     - ss_hot. The sequencer's fast_charge kit buffer is kicked 62 mV above VDD18 by the
       fast-charge switch gates that it drives, and its inner node reaches 1.9525 V, the smallest
       margin of any row.
     - medium
     - The sequencer's outputs are driven by kit inverters (inv_2 for bias_en and mute, inv_8
       for fast_charge) from the complement, because a buffer's inner node alone reached 1.935 V
       at ss, 85 C and 1.89 V. FC has 0.2 pF of its own, and the steering gates of ldd_inbuf
       have stronger pull-ups with MIM loads. No VDD18-domain device exceeded 1.914 V in any
       run of the changed circuits.
     - stress_data, stress_wake and stress_pdown at every corner, and the crossings.
   * - C3
     - wake at tt, ff_cold and ff_hot. TAIL falls to 0.55 V within 1 ns of bias_en, before
       ldd_gdrv has pulled G2 and MID down from their power-down levels, so T1's Vds steps to
       1.60 V at tt and 1.864 V at ff_hot.
     - medium
     - The core's tail cascode takes its own line, VBC_CORE, from a mirror of a tail unit that
       is biased by VBN, like the standing sinks of ldd_gdrv. The core tail therefore cannot
       conduct before those sinks pull G2 down. T1's wake-up peak is now its power-down level:
       1.385 V at tt, 1.648 V at ff_cold and 1.603 V at ff_hot, and 1.648 V with 0.3 pF added on
       each MID.
     - stress_wake at every corner. In the wake runs of ``signoff run`` on the extracted core, no
       device of ldd_core exceeds 1.730 V at ff_cold or 1.769 V at ff_hot, at least 0.21 V under
       the rating.
   * - C4
     - Every run writes every node, about 370 MB an eye run, so a whole run leaves 13 GB in
       ``build/`` and a planted fault's copy of a project over 3 GB loses its large built files.
     - medium
     - The decks include a ``.save`` list that ``make saves`` builds from the netlists: every
       terminal of every 1.8 V device and the nodes and currents of the other figures. A
       terminal left out of it makes the stress measurement fail. The raw files at tt shrink from
       367, 236 and 410 MB to 62, 40 and 69 MB (eye, wake, pdown), with the same figures.
     - ``tests/test_saves.py`` and ``tests/test_benches.py``, and the disk that a whole run
       leaves, in the README.
   * - C5
     - wake at tt. VBC dips by about 50 mV at every data edge, coupled through the 960 um tail
       cascode.
     - low
     - MIM decoupling of 1.8 pF on VBN and on VBC and 3.6 pF on VBC_CORE, in ldd_bias. The dips
       are now 1.4 mV on VBN, 5.3 mV on VBC and 13 mV on VBC_CORE. The bias lines carry about
       14 pF in all, above the plan's 8 pF, and still settle within 0.5% by mute release.
     - wake_time at every corner (32.93 ns at tt with the extracted core, ``signoff run``).
   * - C6
     - wake at tt. While mute is asserted the output shows spikes of about 0.1 V at each data
       edge.
     - low
     - A 14 fF MIM from each input of ldd_inbuf to its opposite output cancels the coupling
       through the switched pair. The largest differential output while muted is now 65 mV,
       mostly a steady level of about 48 mV from the bleed of the input pair, which the
       datasheet states.
     - The datasheet's electrical characteristics, read by ``make datasheet`` from the wake runs
       of ``signoff run`` at every corner. No row judges it.
   * - C7
     - pdown on the routed sequencer at tt. Inner nodes of the kit's own cells (dfrtp_1 at the
       count's asynchronous clear) reach 2.2 V, over the 1.98 V rating, while the analog blocks
       stay within it.
     - medium
     - None found in three attempts (the kit's extracted cells, a slowed clear edge), recorded in
       the design notes. The locked stress rows of the pdown bench stand in ``signoff/pending``
       as unmet.
     - ``stress_pdown_blocks`` rows of the pdown bench, met at every corner and sample
       (``signoff run``); the unmet rows are printed by every run.

Review of the landed specification
----------------------------------

Once the whole specification was built, the netlists, benches, raw waveforms and figures of a
clean clone's run were read again, with a few operating points and single-cell runs. Figures
below are from the run named in the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Power-down at any corner. ldd_bias sank IREF into its reference diode in every mode, and the
       bench's reference drew its 100 uA from a supply of its own, so about 100 uA at the macro's
       pins was in no figure.
     - high
     - The bench's reference is a kit pfet fed from VDD18, which cannot lift IREF above VDD18.
       With EN low ldd_bias opens the diode's path (``Mpath``), IREF rises to VDD18, and only a
       trickle through a 1.6 Mohm poly resistor flows, into the diode from which the keep-alives
       are mirrored. The path is back within the wake-up time.
     - ``pd_current`` and ``pd_current_mismatch``, the own rows ``pd_current_corners`` (every
       corner), ``iref_power_down`` and ``iref_power_down_high_supply`` (at most 1 uA), and the
       pdown bench's ``iref_burst_ua`` and ``iref_down_ua``, which show the reference's current
       fall from 100 uA to the trickle.
   * - D2
     - Every tt mismatch sample on the extracted core. The merged netlist gave T1 and T2 as
       ``w=5 M=40`` and the tail as ``w=6 M=160``, and the kit draws one finger's mismatch for
       such a device, sqrt(40) and sqrt(160) too large.
     - medium
     - ``layout/extract.tcl`` writes the kit's ``mult`` equal to M on every merged device.
     - The mismatch rows of ``signoff run``, ``make mismatch-worst``, and
       ``tests/test_merged_extraction.py``, which extracts a small case both as merged and as
       separate fingers and compares their spread.
   * - D3
     - ss_cold. The mirror drains of ldd_bias sat at unequal Vds (0.33 V against 0.79 V), so
       every tail was 11% low and the core tail gave 14.3 mA.
     - medium
     - Every mirror of ldd_bias is cascoded, on lines of its own (``vcn``, ``vcp``), so each copy
       sits at the Vds of its reference. VBC is raised to VBN + 0.3 V to keep the tail units
       saturated, and the VBC_CORE diode is made of the same unit as the VBC diode.
     - The own row ``swing_settled``, the eye bench's settled swing within 5% of 1.6 V at every
       corner.
   * - D4
     - A slip that halves the modulation current. The locked swing comparison uses a current
       that the model's own characterisation reads from the same netlist, so it cannot fail.
     - medium
     - Own rows on the model bench compare the model's eye (scaled to the transistors' swing, so
       that only the closure counts), its wake-up with CLK at 4 ns, so that mute is released while
       the bias lines still settle, and its crossing jitter with the transistors on the same
       PRBS7 bits. The model gained a core bias line and the reference's overshoot after BIAS_EN.
     - ``model_eye_agreement`` (5%), ``model_wake_agreement`` (1 ns) and
       ``model_jitter_agreement`` (2 ps) at every corner. The wake row is missed at ss_cold and
       stands in ``signoff/pending`` with three attempts.
   * - D5
     - ss at 85 C with VDD18 at 1.89 V. pdown read 7.29 uA against 6.18 uA at ff_hot, with about
       2.4 uA flowing statically in the routed sequencer.
     - medium
     - The two hold cells of the count's clear (dlygate4sd3_1) each leaked 1.24 uA. Their inner
       pfet_01v8_hvt of 0.42 um by 0.5 um leaks 1.28 uA at ss, 85 C in the kit's binned model, and
       no other device size of the kit's hd cells leaks more than 70 pA. The flow keeps that cell
       out.
     - ``pd_current_corners`` at every corner, and ``tests/test_kit_leakage.py``, which holds
       every device size of the routed cells to 1 nA of off current at tt, ss and ff.
   * - D6
     - pdown at every corner, through the burst's wake-up and data as well as power-down. Inner
       nodes of the routed sequencer's kit cells reach 2.03 to 2.34 V at the clocked edges of the
       count and of the clock gate and at the count's clear, and single kit cells show that no
       flip-flop, latch, clock gate or two-input gate of the kit's libraries stays under 1.98 V on
       VDD18.
     - high, out of reach
     - None within the architecture. The locked rows ``stress_pdown`` and
       ``stress_pdown_mismatch``, and the own row ``stress_pdown_high_supply``, carry three
       recorded attempts as ``out_of_reach`` and stay printed as unmet.
     - ``stress_pdown_blocks`` and its mismatch and high-supply rows, which hold every device of
       the analog blocks to 1.98 V on the same runs, and ``stress_data`` and ``stress_wake``, whose
       benches co-simulate the sequencer and so hold the analog blocks alone.
   * - D7
     - A deck of an integrator's own that includes the macro without signoff. The co-simulated
       sequencer's compiled model was found through ``$ROOT``, and when it was unset ngspice
       still exited 0 while the outputs never switched.
     - medium
     - ``make export`` writes one netlist of the macro that names the compiled model by an
       absolute path, or from the project's root where that path has capitals, and checks it. The
       README shows a short wake-up deck in plain ngspice, which exits 1 when the outputs do not
       switch.
     - ``tests/test_export.py``, which runs that deck at tt with and without the compiled model.
   * - D8
     - A first EN soon after supply-up. The reference's gate line settles for up to 9.5 us, and EN
       160 ns after supply-up woke in 67 ns (the runs named in the datasheet).
     - medium
     - The datasheet keeps EN low for 10 us after supply-up.
     - ``make startup`` at ss_hot, outside CI.

Review of the matched bias and the programmable modulation current
------------------------------------------------------------------

A review of the run that closed the power-down reference read its netlists and waveforms and ran
operating points, wake and pdown runs of its own. A second reader worked the changed plan for the
matched bias, IMOD and the fast wake-up by hand and by a few operating points. The cases below are
those that the matched bias and IMOD answer. The reference's recovery, the fast wake-up, the export
in plain SPICE and the model's agreement are answered with the fast wake-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E2
     - The six tt samples' eyes spread from 1.545 to 1.713 V. By the kit's mismatch parameters the
       core tail's sigma was 3.8%, half of it from the VBN unit reference of 1.8 um2.
     - medium
     - The core tail has a line of its own, VBN_CORE, from a chain sized by area: a 64 um2 IREF
       diode with a 16x copy, a pfet pair of 1080 um2 a side, and 16 core tail units of W 6 um,
       L 0.6 um against the core's 160. The core tail moved to L = 0.6 um with it.
     - ``swing_settled_mismatch`` (six tt samples within 5% of 1.6 V), and the 30-sample table of
       ``make mismatch-sigma`` (``doc/mismatch_sigma.rst``).
   * - E3
     - ss_cold. The VBC_CORE pfet copy ran at four times the density of the 100 uA pfets under the
       shared vcp and sat 13 mV into triode.
     - medium
     - Every pfet copy runs at the density of the pfet diode, vcp is set from a diode that leaves
       0.2 to 0.3 V across the sources, and the core's cascode lines sit 0.1 V above VBC for the
       longer core tail.
     - ``make bias-margins`` (``doc/bias_margins.rst``): every mirror and cascode device of ldd_bias
       and the core tail at least 50 mV into saturation at the five corners, code 15.
   * - E4
     - pdown at ss_cold, VDD18 1.89 V. Cascode mid-nodes of ldd_bias, ldd_predrv and ldd_gdrv sat
       at -0.13 to -0.28 V through power-down.
     - medium
     - Keep-alives from KEEP on the mid-nodes of ldd_predrv, ldd_gdrv and ldd_core's tail_mid,
       switches to VSS or to their clamped line in ldd_bias, and pfet holds to VDD18 on the pfet
       mid-nodes.
     - ``lowest_node_pdown`` and its mismatch and high-supply rows, at least -0.1 V.
   * - E5
     - pdown at ff_cold, VDD18 1.89 V: IREF took 0.818 uA in power-down, against 0.811 uA at ff_hot,
       where the row ran.
     - low
     - The row runs at both.
     - ``iref_power_down_high_supply`` at ff_cold and ff_hot.
   * - E10
     - IREF at twice its value at tt: 31.2 mA a side and 1.965 V across T2 at wake-up. No range of
       IREF was stated.
     - medium
     - The datasheet gives the modulation current per code and per microampere of IREF, and IREF's
       tolerance; the code-15 rows run with IREF 10% high.
     - ``imod_eye_code15``, ``imod_rise_code15``, ``imod_fall_code15`` and ``imod_stress_code15``
       with ``iref_scale = 1.1``.
   * - E12
     - The lock's out-of-reach records were text, and signoff reads each as the path of a record.
     - low
     - One record file an attempt under ``doc/attempts/``, named by the lock.
     - ``stress_pdown``, ``stress_pdown_mismatch`` and ``stress_pdown_high_supply``, reported as
       unmet and out of reach.
   * - N1
     - A pfet pair sized by area on the 100 uA diode holds about 40 pF on 0.9 mS and would not wake
       in 40 ns.
     - high
     - The gain is in the nfet stage. ref_top holds 6.6 pF on 0.75 mS and is parked on a tap of the
       trickle resistor near its on level; the pfet line holds 15.9 pF on 17.7 mS (tt).
     - The line table of ``make bias-margins``, ``wake_time`` and its mismatch row, and the
       ``bias`` bench's rows ``bias_lines_normal`` and ``bias_lines_fast`` (pending).
   * - N3
     - The active-power line for CML and bias was 13 mW, against 18 to 19 mW.
     - low
     - The budget is restated. The matched bias draws about 3.8 mA more than the former one.
     - ``power`` at tt.
   * - M1
     - A FAST burst at tt and ss_cold. VBC_CORE charged its 5.1 pF at the normal rate, and no core
       current flowed for 8 ns.
     - high
     - VBN_CORE's reference has an early cascode line of its own with fast charge, VBN and VBC
       have 4x fast paths, and VBC_CORE still follows a VBN replica, so the core current starts
       after the ldd_gdrv currents.
     - ``bias_core_lag`` (at least 2 ns); ``bias_lines_fast`` (pending); the FAST wake rows are
       not built yet.
   * - M2
     - Code 15 at ss_cold: half a step is 2% of 20 mA, and the untrimmed chain's absolute error
       is several times that.
     - high
     - Linearity and gain are held apart: steps, integral error after endpoint correction and the
       full-scale current, from operating points of all 16 codes, with cascoded DAC branches.
     - ``imod_step_min``, ``imod_step_max`` and ``imod_integral_error`` at every corner and on the
       samples, ``imod_full_scale`` at every corner; the planted DAC fault is caught by
       ``imod_step_min``.
   * - M3
     - ff, 85 C, VDD18 1.89 V: the keep-alives are 2.1 uA, not 1.5 uA.
     - low
     - The budget is restated. Keep-alives were added on three mid-nodes (E4).
     - ``pd_current`` and ``pd_current_corners``.
