Wake-up sequencer
=================

``ldd_seq`` (``rtl/ldd_seq.sv``) turns the burst enable into the three controls of the analog
blocks. It counts rising edges of the 125 MHz CLK once EN is high, holds fast charge of the bias
lines for the first ``FC_CYCLES`` = 2 of them and keeps the output muted for the first
``MUTE_CYCLES`` = 4. The macro's sequencer is the routed netlist of kit cells (*Sequencer flow*),
which the pdown bench simulates. The eye, wake and imod benches, the model benches and the export
co-simulate the RTL in Icarus through d_cosim instead, wrapped by ``spice/ldd_seq_cosim.spice``,
whose outputs reach ldd_bias and ldd_inbuf through kit inverters.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 125 MHz clock (CLK of the macro), running in power-down too
   * - ``rst_n``
     - in
     - asynchronous reset, active low (RST_N)
   * - ``en``
     - in
     - burst enable (EN), launched on a rising edge of CLK and changing only while CLK is high
   * - ``bias_en``
     - out
     - enables the bias of ldd_bias (its EN)
   * - ``fast_charge``
     - out
     - switches in the fast-charge path of ldd_bias (its FC)
   * - ``mute``
     - out
     - mutes ldd_inbuf, asserted high

Sequence
--------

The times below are from the rising edge of EN, which the interface places 0.5 ns after a rising
edge of CLK, so the first edge that is counted comes 7.5 ns later.

.. list-table::
   :header-rows: 1

   * - Time after EN
     - Count
     - bias_en
     - fast_charge
     - mute
   * - 0
     - 0
     - 1
     - 1
     - 1
   * - 7.5 ns
     - 1
     - 1
     - 1
     - 1
   * - 15.5 ns
     - 2
     - 1
     - 0
     - 1
   * - 31.5 ns
     - 4
     - 1
     - 0
     - 0

The count stops at 4. The clock gate is a latch that is transparent while CLK is low and passes
EN while the count is below 4, so once the count is reached, and all through power-down, no
edge reaches the count register. Gating on the high phase of CLK is safe because EN changes only
while CLK is high. The latch must stay the only load of CLK, because a clock buffer ahead of it
would draw more than the logic's share of the power-down current.

When EN falls, bias_en and fast_charge fall and mute is asserted at once, without waiting for a
clock edge. While EN or RST_N is low the count is cleared asynchronously, because the gated
clock delivers no edge that could clear it. Every burst therefore starts from a count of 0,
whether the one before ran to the end of the count, stopped in mid-count or never started. RST_N
forces the same power-down state, and every output is known while it is asserted, even with CLK
and EN unknown.

Counts
------

The output is within 10% of its final swing 32.93 ns after EN at tt and 32.96 ns at worst
(ss_hot), against the specification's 40 ns. These figures come from the run of
``signoff run signoff/ldd.toml`` recorded in *Burst-mode laser-driver output macro*, Results,
with ldd_core as its extracted layout and the other cells as schematics. Mute is released 31.5 ns after EN, plus the
25 ps of the co-simulation's output delay, so the output settles about 1.4 ns after that
release. A fifth cycle of mute would release it at 39.5 ns and, with the same settling time,
end the wake-up past 40 ns, so four is the largest count that fits. Fast charge ends at
15.5 ns, which leaves 16 ns for VBN, VBC and VBC_CORE to settle from the normal mirror before
mute is released. They settle within 0.5% in that time (*Design review*, Cases from the first
cut's runs, C5).

Verification
------------

The sequencer is verified at three levels:

* ``seq_bench``, a self-checking testbench in Icarus (``benches/seq/seq_bench.sv``). A reference
  model counts every rising CLK edge since RST_N and EN were both last high, with no clock gate
  and no limit on the count, and derives the expected outputs from that count. bias_en,
  fast_charge and mute are compared with it 0.1 ns after every edge of CLK and every change of
  EN or RST_N. A check fails on any difference, an unknown output included. The bench prints
  one line for each case and ``failures``, the number of failed checks.
* ``seq_reset``, a reset test in Icarus (``benches/seq/seq_reset.sv``). CLK, EN and RST_N start
  unknown, RST_N is asserted at 20 ns with CLK and EN left unknown, and the outputs are sampled
  1 ns and 101 ns later. It prints ``unknown_outputs``, the number of outputs that were not 0 or
  1 in either sample.
* The co-simulation test in ``tests/``, which runs the wrapper in ngspice with kit inverters at
  tt and measures the edges of a burst from reset, a burst after a full one, an aborted burst and
  a reset in mid-burst.

Both Icarus benches run as command benches of ``signoff/ldd.toml`` (``benches/seq/run.sh``),
which compile every source under ``rtl/`` into the run folder. A planted fault
(``tests/faults/seq_count_synchronous_clear.patch``) clears the count only on an edge of the
gated clock, as the design review's case R3 describes, and must make ``seq_bench`` fail.

EN is launched 0.5 ns after a rising CLK edge in every case, and RST_N moves at the offset from
a rising edge given below. A count of 0 is never held when EN falls, because EN cannot fall
before the first counted edge. The results are those of
``signoff sim signoff/ldd.toml seq_bench --corner tt`` on the RTL in Icarus 13.0, and of the same
bench on a copy of the project with the planted fault applied.

.. list-table::
   :header-rows: 1
   :widths: 24 46 10 10 10

   * - Case
     - Stimulus
     - Checks
     - Missed
     - Missed with the fault
   * - from_reset
     - RST_N low from time zero with EN low, released 2.7 ns after a rising edge
     - 30
     - 0
     - 0
   * - full_burst
     - EN high for 8 periods, then low for 5
     - 84
     - 0
     - 34
   * - en_low_at_count_1 to en_low_at_count_4
     - EN high for 1 to 4 periods, low for one period, then a full burst
     - 96, 102, 108, 114
     - 0
     - 40, 44, 48, 52
   * - en_low_after_count_held
     - EN high for 5 periods, so that the count has stood at 4 for one period, low for one
       period, then a full burst
     - 120
     - 0
     - 56
   * - en_high_one_period
     - EN high for one period, then low for 7
     - 54
     - 0
     - 6
   * - back_to_back
     - three full bursts, each 8 periods, with EN low for one period between them
     - 198
     - 0
     - 102
   * - reset_at_count_2_released_clk_low
     - RST_N asserted at count 2 (2.3 ns after an edge, CLK high) and released 5.6 ns after the
       next edge (CLK low), with EN high throughout
     - 102
     - 0
     - 10
   * - reset_at_count_4_released_clk_high
     - RST_N asserted after mute release (6.1 ns after an edge, CLK low) and released 1.8 ns
       after the second edge that follows (CLK high), with EN high throughout
     - 126
     - 0
     - 24
   * - reset_at_count_3_released_en_low
     - RST_N asserted at count 3, EN falls while it is asserted, RST_N released with EN low,
       then a full burst
     - 132
     - 0
     - 23
   * - total
     -
     - 1266
     - 0
     - 439

With the fault the count is unknown from time zero, because nothing clears it before the first
gated edge, so from full_burst to reset_at_count_2_released_clk_low the misses are unknown
outputs. A gated edge with RST_N low clears it in that case, and the misses of the two later
cases are a count carried from one burst into the next, which releases fast charge and mute
early.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Limit
   * - ``signoff sim signoff/ldd.toml seq_bench --corner tt``, RTL in Icarus 13.0
     - failures = 0 of 1266 checks
     - 0
   * - ``signoff sim signoff/ldd.toml seq_reset --corner tt``, RTL in Icarus 13.0
     - unknown_outputs = 0
     - 0
   * - ``seq_bench`` as above, on a copy with the planted fault
     - failures = 439
     - must fail

Between clock edges the kit cells of the routed netlist draw less than 1 nA in power-down at
ss_hot, because the flow keeps out the one kit cell whose ss model leaks (*Sequencer flow*,
Power-down with the routed sequencer).
