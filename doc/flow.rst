Sequencer flow
==============

The wake-up sequencer ``ldd_seq`` is synthesised, placed and routed on sky130hd by the stock
OpenROAD flow (ORFS, installed under ``$FLOW_HOME``). ``flow/run.sh WORK_DIR`` runs the flow with
``flow/config.mk`` and ``flow/ldd_seq.sdc``, checks the routed design, times it with OpenSTA and
writes the routed netlist as CDL. ``make all`` runs it into ``build/flow/`` and turns the CDL and
the flow's SPEF into the SPICE subcircuit ``build/flow/ldd_seq.spice`` (``python3 -m
ldd.routed``). The command bench ``seq_flow`` of ``signoff/ldd.toml`` runs the same script in its
own folder.

Clock gate
----------

The count is clocked through the kit's integrated clock gate, ``sky130_fd_sc_hd__dlclkp_1``,
which must be the only load of CLK, because CLK runs through power-down and every cell on it adds
to the power-down current. ``rtl/ldd_seq_clock_gate.sv`` instantiates that cell when
``SYNTHESIS`` is defined (Yosys) and keeps the behavioural latch and AND for Icarus and the
co-simulation. After routing, ``flow/run.sh`` reads the final database and fails unless the net
of the CLK port reaches exactly one pin, the CLK pin of a dlclkp cell. The flow builds its clock
tree behind the gate, on the gated clock of the three count registers.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - repair at both Liberty corners
   * - ``SLOW_LIB_FILES``
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
     - below the 1.71 V and above the 85 C of the macro's slow corners
   * - ``FAST_LIB_FILES``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - above the 1.89 V of the macro's fast corners
   * - ``DONT_USE_CELLS``
     - ``sky130_fd_sc_hd__dlygate4sd3_1``
     - leaks at ss, see below
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair with some margin over the sign-off timing
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - timing is repaired after the tree is built and the SDC is read again, with
       ``::clock_tree_built`` set and the clock propagated
   * - ``DIE_AREA``, ``CORE_AREA``
     - 0 0 46 46, 6 6 40 40 (um)
     - room for one met4 and one met5 strap of the kit's power grid
   * - ``PLACE_DENSITY``
     - 0.5
     -
   * - ``NUM_CORES``
     - 2
     -

Yosys's abc is run with ``TMPDIR=/tmp``, because it hangs where TMPDIR is long.

The SDC sets a clock of 8 ns (125 MHz) on CLK and 100 ps input transitions, as the bench sources
have. EN and RST_N are launched between 0.5 ns and 0.6 ns after a rising edge of CLK at the pins
(``set_input_delay -min 0.5``, ``-max 0.6``). The outputs feed analog blocks and must settle
within one period (output delay 0). The output loads are 40 fF of wire (the estimate of
``spice/ldd_top.spice``) and the gates that each line drives:

.. list-table::
   :header-rows: 1

   * - Output
     - Load
     - Driven gates
   * - bias_en
     - 65 fF
     - 11 um of gate at L = 0.15 um in ldd_bias
   * - fast_charge
     - 400 fF
     - four 20 um switches in ldd_bias and its own 0.2 pF MIM capacitor
   * - mute
     - 45 fF
     - the mute inverter of ldd_inbuf

Floorplan and cells
-------------------

The die is 46 um by 46 um, with the core at (6.44, 8.16) to (40, 40) after snapping to the rows.
The routed design holds 288 um\ :sup:`2` of cells, 29% of the core, with 13 tap cells and 110
fill cells. The cells other than taps and fills are:

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Function
   * - dlclkp_1
     - 1
     - clock gate, the only load of CLK
   * - dfrtp_1
     - 3
     - count, cleared asynchronously while EN or RST_N is low
   * - xor2_1, ha_1, inv_1
     - 1, 2, 2
     - count increment
   * - a21boi_0
     - 1
     - gate enable (EN and not the last count)
   * - and2_1
     - 1
     - RST_N and EN, which is bias_en and the clear of the count
   * - and4bb_2, nand3_1
     - 1, 1
     - fast_charge and mute decode
   * - buf_12
     - 1
     - fast_charge driver, sized by the flow for its 0.4 pF
   * - clkdlybuf4s25_1
     - 4
     - port buffers of EN, RST_N, bias_en and mute
   * - clkdlybuf4s50_1
     - 2
     - hold repair of the clear (removal check of the count registers)
   * - clkbuf_4, clkbuf_1
     - 3, 1
     - clock tree on the gated clock, and its dummy load

Timing and routing
------------------

OpenSTA reads the routed netlist, the SDC and the SPEF that OpenRCX extracts from the routed
layout, with one Liberty corner loaded at a time and derates of 0.95 (early) and 1.05 (late) on
cells and nets. The run fails if ``check_setup`` reports anything, such as an unconstrained
endpoint. Recovery and removal of the count's clear are timed with the setup and hold checks.
The figures below come from ``signoff sim signoff/ldd.toml seq_flow --corner tt``, extracted
layout; ``make all`` printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - setup slack, slow corner
     - 4.458 ns
     - at least 0
   * - hold slack, slow corner
     - 0.710 ns
     - at least 0
   * - setup slack, fast corner
     - 6.245 ns
     - at least 0
   * - hold slack, fast corner
     - 0.277 ns
     - at least 0
   * - DRC and antenna violations after detailed routing
     - 0
     - 0

The DRC count is the detailed router's final count, and the antenna count is that of
``check_antennas`` on the final database. The run took 2.6 minutes of wall time and 2.6
CPU-minutes.

Routed netlist
--------------

``python3 -m ldd.routed`` writes ``ldd_seq`` with the ports of the co-simulation wrapper
(CLK, EN, RST_N, BIAS_EN, FAST_CHARGE, MUTE, VDD18, VSS). Each cell is instantiated by its kit
name, so that signoff supplies its transistor netlist, and each routed net carries one capacitor
to VSS of the net's total extracted capacitance in the SPEF, coupling included (54 fF over 27
nets). Tap and fill cells, which hold no devices, are left out. Power and well pins are tied to
VDD18 and VSS.

Power-down with the routed sequencer
------------------------------------

The pdown bench of ``signoff/ldd.toml`` includes ``build/flow/ldd_seq.spice`` in place of the
co-simulation, so CLK, EN and RST_N reach the kit cells straight from the bench sources and the
cells drive ldd_bias and ldd_inbuf with no bridge. Its power-down current therefore counts the
leakage and the clock current of the logic. Every kit cell of the routed netlist is listed in
``signoff/ldd.toml`` with ``parasitics = "c"``, so signoff simulates it from the kit's extracted
layout, with the junctions and the wiring capacitance that the kit's own SPICE netlists leave out
(``tests/test_kit_cells.py`` keeps the list equal to the cells that the sequencers use). The
bench allows steps of up to 1 ns between the source edges, which brings a run from about 15 to
about 3 CPU-minutes.

The flow must not use ``sky130_fd_sc_hd__dlygate4sd3_1``. Its two inner pfet_01v8_hvt devices are
0.42 um wide and 0.5 um long, and at ss the kit's binned model of that size has a negative Dsub and
Pclm. ngspice's parameter check stops on these, but the kit's ngspice settings skip the check, and
the device leaks 1.28 uA when off at 85 C (0.27 uA at -40 C). Every other device size of the kit's
hd cells leaks at most 70 pA at 1.89 V at tt, ss and ff. One of the two pfets is always off, so
each hold cell drew 1.24 uA from VDD18 whatever its input. With the two of them the pdown bench
read 7.29 uA at ss_hot against 6.18 uA at ff_hot. The hold repair now takes clkdlybuf4s50_1, and
the port buffers become clkdlybuf4s25_1. The power-down current is then 4.80 uA at ss_hot and 6.19
uA at ff_hot (``signoff sim signoff/ldd.toml pdown``, VDD18 1.89 V, kit cells from their extracted
layout, ldd_core extracted, the other blocks as schematics). Between clock edges VDD18 then draws
0.57 uA at ss_hot, all of it in the analog blocks, and the clock gate adds 1.95 uA on average,
which is the charge of its own clock nodes at 125 MHz. ``tests/test_kit_leakage.py`` holds every
device size of the sequencers' kit cells to an off current of 1 nA at tt, ss and ff.

The power-down current and the peak device voltages of this bench, over the corners and the
mismatch samples, are in the datasheet's electrical characteristics. The kit cells' own inner
nodes exceed the 1.98 V rating at the count's asynchronous clear and at the clocked edges, so the
locked stress rows of the pdown bench stand in ``signoff/pending`` as unmet, and the project's own
rows ``stress_pdown_blocks`` hold the five analog blocks to the rating on the same runs. The
design notes give the cause and the three attempts.
