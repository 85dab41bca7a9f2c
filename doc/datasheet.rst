ldd_top burst-mode laser-driver output macro
============================================

ldd_top is the output stage of a GE-PON ONU burst-mode laser driver on sky130. It takes a
1.25 Gb/s CML data stream in the 1.8 V domain and sinks a switched modulation current, set by
the static pins IMOD[3:0] from 8 mA to 20 mA in steps of 0.8 mA, from two open-drain outputs, each returned through the package to a 50 ohm termination on
the 3.3 V supply. Between bursts it powers down to a few microamperes, and it wakes within 40 ns
of its enable under the control of its own wake-up sequencer.

Each output is a stack of two nfet_01v8 devices. The gate of the upper device is driven by a
direct-coupled current switch of its own, so the mid node of the stack follows the output and
the 3.3 V stand-off is shared by both devices. No 1.8 V device of the analog blocks sees more
than its 1.98 V rating, while switching, through wake-up, or in power-down with both outputs
pulled to 3.3 V.

- 1.25 Gb/s NRZ into 100 ohm differential, terminated to 3.3 V
- power-down between bursts with wake-up inside 40 ns
- 1.8 V and 3.3 V supplies, -40 to 85 C, no trim
- Verilog-A model for long patterns

Block diagram
-------------

::

               +-----------+    +------------+  gate_p/n   +-----------------+  OUTP/OUTN
   DINP/DINN ->| ldd_inbuf |--->| ldd_predrv |------+----->|    ldd_core     |----> pad, bond wire,
               +-----------+    +------------+      |      | T1/T2 stacks,   |      50 ohm to VDD33
                  ^ mute                            v      | bleeds, tail    |
                  |                           +----------+ +-----------------+
                  |                           | ldd_gdrv |--- g2p/g2n ---^
                  |                           +----------+
   CLK, EN,  +---------+ bias_en, fast_charge +----------+ vbn, vbc, keep
   RST_N --->| ldd_seq |--------------------->| ldd_bias |---------------> every tail
             +---------+                      +----------+ vbn_core, vbc_core
                                                ^      ^  ---------------> core tail
                                             IREF   IMOD[3:0]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - DINP, DINN
     - in
     - CML, 1.8 V domain
     - data, 1.25 Gb/s NRZ, 400 mV peak-to-peak differential, common mode VDD18 - 0.1 V
   * - CLK
     - in
     - 1.8 V CMOS
     - 125 MHz sequencer clock
   * - EN
     - in
     - 1.8 V CMOS
     - burst enable, active high
   * - RST_N
     - in
     - 1.8 V CMOS
     - asynchronous reset of the sequencer, active low
   * - IMOD3 to IMOD0
     - in
     - 1.8 V CMOS, static
     - modulation current code, IMOD3 the most significant bit: 8 mA + 0.8 mA x code at 100 uA of
       IREF, 16 mA at code 10. Change the code while EN is low.
   * - IREF
     - in
     - analog
     - 100 uA reference current sunk while EN is high, at most 1 uA in power-down
   * - OUTP, OUTN
     - out
     - open drain, 3.3 V
     - modulation outputs, OUTP sinks the current when DINP is high
   * - VDD18
     - supply
     - 1.8 V
     - CML, bias and logic, stays on in power-down
   * - VDD33
     - supply
     - 3.3 V
     - returns of the terminations and the loads of the upper-gate driver
   * - VSS
     - ground
     -
     -

Absolute maximum ratings
------------------------

The ratings are the limits of the conditions under which the macro has been simulated. No
simulation goes beyond them, so no margin above them is claimed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
     - Note
   * - VDD18
     - 0
     - 1.98
     - V
     - the rating of the kit's 1.8 V devices, which sit across VDD18
   * - VDD33
     - 0
     - 3.465
     - V
     - with VDD18 at 1.71 V or more
   * - VDD33 with VDD18 below 1.71 V
     -
     - 0
     - V
     - the T1 gates fall to VSS and T1 stands off the whole of VDD33
   * - DINP, DINN, CLK, EN, RST_N, IMOD3 to IMOD0
     - 0
     - VDD18
     - V
     -
   * - Temperature
     - -40
     - 85
     - C
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD18
     - 1.71
     - 1.8
     - 1.89
     - V
   * - VDD33
     - 3.135
     - 3.3
     - 3.465
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - IREF
     - 100
     - 100
     - 110
     - uA
   * - IMOD code
     - 0
     - 10
     - 15
     -
   * - CLK frequency
     -
     - 125
     -
     - MHz
   * - Data rate
     -
     - 1.25
     -
     - Gb/s
   * - EN low after both supplies are up
     - 10
     -
     -
     - us

VDD18 must be applied before VDD33 and must stay up for as long as VDD33 is present. The two
supplies may otherwise vary independently within their ranges.

The reference source must be able to drive IREF up to VDD18 and must never drive it above VDD18.
While EN is high the macro sinks its 100 uA at 0.78 to 0.85 V (IREF at the end of the first burst
of the wake runs at the five corners, in the run at 5bff988, whose circuits are those of the
table's run). With EN low the macro opens the reference diode's path, IREF rises to the source's
compliance, and only a trickle flows (the IREF row of the table below), through a 1.7 Mohm poly
resistor, tapped to park the reference's gate line near its level, into the diode of the keep-alive
currents that hold the stacks' inner nodes. The path closes again when EN rises, and the reference
is back within the wake-up time.

After both supplies are up, EN must stay low for the time that the table gives while the
reference's gate line settles through the trickle resistor. With 20 ns ramps from zero the line
comes within 20 mV of its power-down level 7.16 us (ff_cold) to 9.49 us (ss_hot) after supply-up,
and with EN at the end of the wait at ss_hot the first wake-up takes 32.97 ns, as from a settled
power-down. A first EN before the end of the wait can fail the 40 ns wake-up and can take a device
of ldd_core over its rating. With EN 160 ns after supply-up at tt the wake-up took 67.3 ns and an
upper output device (T2) reached 2.02 V. These figures come from ``make startup`` and from
``signoff sim sweeps/startup.toml startup`` at the five corners with ``--at wait=16e-6`` and at tt
with ``--at wait=160e-9``, all at aab44f2, with ldd_core extracted, the other blocks as schematics and the sequencer co-simulated.

The figures below assume the load of the characterisation benches on each output: a 0.4 pF pad,
a 1 nH bond wire with a Q of 20 at 1 GHz, and 50 ohm to VDD33. The data inputs are driven through
100 ohm per side with 60 ps edges, and CLK, EN and RST_N through 50 ohm with 100 ps edges.

Timing of EN against CLK
------------------------

EN must be launched from a rising edge of CLK and change only while CLK is high. The sequencer's
clock gate is the kit's latch-based gate, transparent while CLK is low, so an EN that changes in
the low phase can cut a gated clock pulse short. The benches launch EN and RST_N 0.5 ns after the
rising edge, and the sequencer is timed with them arriving 0.5 to 0.6 ns after it, at the slow
and fast Liberty corners with a 5% derate. RST_N is asynchronous on assertion. Its release takes
effect at the next gated clock edge when EN is high. CLK may keep running in power-down, where
only the clock gate toggles.

Electrical characteristics
--------------------------

Min and max are over the five locked corners (tt; ss at -40 C and 85 C; ff at -40 C and 85 C,
with the supplies of the operating conditions skewed as each corner sets) and the fixed-seed
mismatch samples. Typ is the tt corner at 27 C with both supplies nominal. Points counts the
corners and samples behind each row.

.. include:: characteristics.rst

The power-down row over every 1.8 V device is out of reach and is printed as unmet. The devices
that exceed the 1.98 V rating are inner devices of the sequencer's kit cells, and they exceed it
through wake-up and data as well, at the clocked edges of the count and of the clock gate, so the
peak device voltage over every 1.8 V device fails in all three modes. In the burst of the pdown
bench at tt (``signoff sim signoff/ldd.toml pdown --corner tt`` at 5de78f2, read from its
waveforms, ldd_core extracted, the other blocks as schematics, the kit cells from the kit's
extracted layout), the count's flip-flops (sky130_fd_sc_hd__dfrtp_1) reach 2.155 V between EN and
the release of mute. Through data the stack mid-node of the count's half adder (ha_1) holds its
upper nfet at 2.04 V, and the clock gate (dlclkp_1) reaches 2.03 V at every CLK edge. At power-down
entry the master latch of dfrtp_1 peaks at the count's asynchronous clear. No kit cell with a latch
node or a stacked mid-node can meet the rating on VDD18. Such a node is left floating by the cell's
own switching and is lifted 0.25 to 0.4 V beyond its rail through gate capacitance, so at VDD18 =
1.89 V every flip-flop, latch, clock gate and two-input gate of the hd and hs libraries peaks at
2.1 to 2.3 V, and only inverters and buffers of drive 2 or more stay under 1.98 V. The kit's own
model cards are valid to 1.95 V of Vds and Vgs, and its Liberty characterises these cells at a 1.95
V supply. The data and wake-up rows of the table come from the eye and wake benches, which
co-simulate the sequencer, so they count the analog blocks and the sequencer's three kit output
inverters alone. Every device of the five analog blocks stays within the rating in all three modes.
The three power-down rows stand in ``signoff/pending`` as out of reach, with their three recorded
attempts.


Modulation current
------------------

The modulation current is set by IMOD[3:0] and scales with IREF. At 100 uA of IREF it is
8 mA + 0.8 mA x code, from 8 mA at code 0 to 20 mA at code 15, and the specification's figures
hold at code 10 (16 mA). A DAC of cascoded, binary-weighted pfet branches in ldd_bias sets the
current of the core tail's own bias line, so the pre-driver, the gate driver and the off-side
levels do not move with the code. The code is static and should be changed while EN is low. A
code changed during a burst settles within a few nanoseconds, but passes through other codes on
the way: in the imod bench at ss_cold on the bias of commit 480f443 the current was within 0.02 mA
of its new level 4 ns after a change, after a transient of up to 5.1 mA at the 7 to 8 carry.

The table gives the current of every code over the five corners, each read from the imod bench
with IREF at 100 uA and the data held at one level. The gain from IREF and the power at codes 0,
10 and 15 are in the electrical characteristics above. IREF must be within 100 uA +10%: the
code-15 rows of the eye, the edges and the peak device voltage hold with IREF 10% high, and the
current of every code is in proportion to IREF. No run has been made with IREF below 100 uA, where
the eye at code 0, the least of the codes, falls with the current.

.. include:: modulation_current.rst

.. figure:: figures/datasheet_modulation.png

   Modulation current against code, least and greatest over the corners and tt, from the same run
   as the table.

Wake-up
-------

::

   EN          ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   CLK         ‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾‾
   bias_en     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   fast_charge ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
   mute        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
   OUTP-OUTN   -----------------------------------X=X=X=X=X=X=X=X=X=X=X
                   |<- about 15 ns ->|             |
                   |<------------ about 31 ns ---->|

bias_en and fast_charge follow EN at once, and the bias lines charge at the fast strength.
fast_charge is released after two gated clock cycles and mute after four, and the data reach the
outputs when mute is released. When EN falls, mute asserts and bias_en falls at once, and the
count is cleared while EN is low, so every burst starts from the same state whether the previous
one ended after a full count, in mid-count, or not at all.

While mute is asserted, the differential output is not zero. A steady level of about 48 mV from
the bleed of the input pair, and the edges of the data coupled through it, remain. The table above
gives the largest value over the five corners, and device mismatch raises it.

.. figure:: figures/datasheet_wake_tt.png

   Wake-up at tt, the first burst of the wake bench, with data running, from the same run as
   the table. The red line is the wake-up time, the first instant after which the swing stays
   within 10% of its final value.

Typical curves
--------------

.. figure:: figures/datasheet_eye_tt.png

   Differential eye at the termination at tt, second PRBS7 period at 1.25 Gb/s, extracted
   ldd_core with the other cells as schematics, from the same run as the table.

.. figure:: figures/datasheet_eye_worst.png

   The same at the corner with the least opening of the run, named above the plot.

.. figure:: figures/datasheet_stress.png

   Peak \|Vds\|, \|Vgs\| or \|Vgd\| of the 1.8 V devices of each block over the eye, wake and pdown
   runs at the five corners, against the 1.98 V rating.

.. figure:: figures/datasheet_power_down.png

   Power-down current from both supplies at each corner, and at ff, 85 C with VDD18 at 1.89 V
   (the condition of the limit), with the routed sequencer at transistor level.

.. figure:: figures/ldd_core_layout.png

   Layout of ldd_core, the output stacks and the modulation tail in common centroid with
   dummies.

Verilog-A model
---------------

``model/ldd_model.va`` models the five analog blocks for system simulation and long patterns. It
covers the swing, the edge rate and the wake-up at the fast and normal charging strengths, and
the supply currents, with continuous filters and no events. It is compiled by OpenVAF (``make
model``) and used through ``model/ldd_top.spice``, which has the ports of the macro and keeps the
co-simulated sequencer:

.. code-block:: spice

   .include model_card.spice
   .include ../model/ldd_top.spice
   .include ../spice/ldd_seq_cosim.spice

The OSDI library must be loaded before the netlist is read, for example by ``pre_osdi
build/model/ldd_model.osdi`` in ``.spiceinit``. The card ``ldd_model_card`` holds the parameters of
one corner, which the model and prbs31 benches characterise from block simulations at that
corner. The equations, the parameters and the agreement with the transistors are in the document
*Behavioural model*. The model leaves out the output while muted and the input capacitance of the
sequencer lines.

The curves and the table are made by ``make datasheet`` from the last ``signoff run
signoff/ldd.toml`` in ``build/signoff/ldd``, so they always describe one run.
