Behavioural model
=================

``model/ldd_model.va`` is a Verilog-A model of the five analog blocks of the macro (ldd_inbuf,
ldd_predrv, ldd_gdrv, ldd_core and ldd_bias), compiled by OpenVAF into
``build/model/ldd_model.osdi`` (``make model``, part of ``make all``). It covers the output swing,
the edge rate and the wake-up, and the supply currents. It is continuous in time: it uses no
event, no ``transition`` and no delay, and every logic level is a ``tanh`` of a node voltage.

``model/ldd_top.spice`` defines ``ldd_top`` with the same ports as ``spice/ldd_top.spice``. It
holds the co-simulated sequencer ``ldd_seq``, one instance of the model and the wire loads of
the three sequencer lines, so a deck that includes it in place of the transistor top level runs
with the same fixture, package loads and sequencer.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - DINP, DINN
     - data input, high impedance
   * - IREF
     - reference current, sunk to VSS through ``r_reference``
   * - BIAS_EN, FAST_CHARGE, MUTE
     - sequencer lines, read as voltages against VDD18/2
   * - OUTP, OUTN
     - open-drain outputs; OUTP sinks the modulation current when DINP is high
   * - VDD18, VDD33
     - supplies, each drawing its own current to VSS
   * - VSS
     - ground

Equations
---------

The sequencer lines are read as smooth levels between 0 and 1:

.. math::

   e = \tfrac{1}{2}\left(1 + \tanh\frac{V_{BIAS\_EN} - V_{DD18}/2}{v_{logic}}\right)

and likewise :math:`f` from FAST_CHARGE and :math:`m` from MUTE.

The reference input is a resistor, and the current that it takes sets every tail:

.. math::

   i_{ref} = V_{IREF} / r_{reference}

The bias lines are one state :math:`\ell`, the share of their settled voltage. They charge at a
constant rate, as a current source into the line capacitance does, and settle within
:math:`k` (``line_knee``) of their level:

.. math::

   \sqrt{(e - \ell)^2 + k^2}\;\frac{d\ell}{dt} = r\,(e - \ell), \qquad
   r = e\left(\frac{f}{t_{fast}} + \frac{1 - f}{t_{normal}}\right) + \frac{1 - e}{t_{off}}

The tails conduct in square law above the share :math:`\theta` (``line_threshold``) of the line:

.. math::

   b = \left(\frac{s}{1 - \theta}\right)^2, \qquad
   s = \tfrac{1}{2}\left(\ell - \theta + \sqrt{(\ell - \theta)^2 + k^2}\right)

Mute is released through a first-order lag, and the limiting input steers the modulation current:

.. math::

   \tau_{mute}\frac{du}{dt} = (1 - m) - u, \qquad
   d = \tfrac{1}{2} + \tfrac{1}{2}\,u\,\tanh\frac{V_{DINP} - V_{DINN}}{v_{limit}}

The switching current passes a second-order low-pass of two equal poles:

.. math::

   \tau_{edge}\frac{dx_1}{dt} = d - x_1, \qquad \tau_{edge}\frac{dx_2}{dt} = x_1 - x_2

Each output sinks its share of the modulation current and the standing current, falls to zero
below ``v_compliance``, and carries the output capacitance:

.. math::

   I_{OUTP} = i_{ref}\,b\,(\rho_{standing} + \rho_{modulation}\,x_2)\tanh\frac{V_{OUTP}}{v_{compliance}}
   + c_{out}\frac{dV_{OUTP}}{dt}

and :math:`I_{OUTN}` likewise with :math:`1 - x_2`. The supplies draw

.. math::

   I_{VDD18} = i_{18,down} + (i_{18,active} - i_{18,down})\,b

and VDD33 likewise. The states :math:`\ell, u, x_1, x_2` are internal nodes. The slope of
:math:`\ell` is a node of its own, so that the operating point of the line is linear. With the
``tanh`` of the slew written directly, the first iteration of an operating point found no slope
and the matrix was singular.

Parameters
----------

Every characterised parameter is checked to be finite and within the range given in
``ldd/characterise.py`` before the card is written, and a failed simulation or measure stops the
bench with an error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``r_reference``
     - resistance of the IREF input
     - V(IREF) over the current into IREF, operating point, active
   * - ``ratio_modulation``
     - modulation current over the reference current
     - DC sweep of the input, change of each output current between -0.4 V and +0.4 V
   * - ``ratio_standing``
     - current of the off side over the reference current (MID bleeds)
     - same sweep, output current of the off side
   * - ``v_limit``
     - limiting voltage of the differential input
     - same sweep, median of :math:`v_{in}/\mathrm{atanh}(\text{share})` between 10% and 95%
   * - ``c_out``
     - capacitance of each output, core and wire
     - AC at 1 GHz with the outputs held at VDD33 - 0.8 V and VDD33
   * - ``tau_edge``
     - time constant of each pole of the switching current
     - the model itself, twelve copies on one data step, interpolated to the mean 20-80% edge of
       the transistor step
   * - ``tau_mute``
     - lag of the mute release
     - step deck, extra delay to 90% of the swing after mute over that after a data edge, over ln 10
   * - ``line_threshold``
     - share of the settled line at which the tails conduct
     - wake deck with fast_charge high, from the 5% and 90% points of the swing after BIAS_EN
   * - ``t_fast``
     - time to charge the lines fully at the fast strength
     - same deck, 90% point
   * - ``t_normal``
     - time to charge the lines fully at the normal strength
     - wake deck with fast_charge low, 90% point
   * - ``i18_active``, ``i33_active``
     - supply currents of the macro, active
     - operating point, EN high, data high
   * - ``i18_down``, ``i33_down``
     - supply currents of the macro, powered down
     - operating point, EN low
   * - ``t_off``
     - time to discharge the lines when BIAS_EN falls
     - fixed, 1 ns; no figure depends on it
   * - ``line_knee``, ``v_logic``, ``v_compliance``
     - smoothing of the line, of the logic levels and of the output compliance
     - fixed, 0.01, 50 mV and 0.3 V

Characterisation
----------------

The model and prbs31 benches are command benches (``python3 -m ldd.model_bench``). Each first
simulates the blocks at the bench's own corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so ldd_core is its extracted netlist and the other four cells are their
schematics. The blocks are ``spice/ldd_top.spice`` without its sequencer (``ldd_analog``, read and
rewritten by the bench, wire loads included). Each sequencer line is driven by the kit inverter
that drives it in ``ldd_seq``, the data come through 100 ohm, and the outputs see the package
loads of ``benches/board.spice``. The decks are written into the run folder and simulated one at
a time with one thread:

.. list-table::
   :header-rows: 1

   * - Deck
     - Analysis
   * - ``dc.sp``
     - operating points active and powered down, and a DC sweep of the differential input
   * - ``output.sp``
     - AC at 1 GHz at the outputs
   * - ``step.sp``
     - 10 ns transient: mute release, then a falling and a rising data edge
   * - ``wake_fast.sp``, ``wake_normal.sp``
     - 40 ns and 200 ns transients from power-down, fast_charge high or low, data high, mute low
   * - ``edge_fit.sp``
     - 6 ns transient of twelve model copies with ``tau_edge`` from 2 ps to 192 ps

Nothing is kept between benches or runs. The card that results, ``model_card.spice`` in the run
folder, is what the model runs include.

Use in a deck
-------------

.. code-block:: spice

   * .model ldd_model_card ldd_model (r_reference=... tau_edge=...)
   .include model_card.spice
   .include ../model/ldd_top.spice
   .include ../spice/ldd_seq_cosim.spice
   .include board.spice
   .include fixture.spice

The OSDI library must be loaded before the netlist is read: signoff lists it in ``[spice] osdi``
of ``signoff/ldd.toml``, and a deck run by hand needs ``pre_osdi build/model/ldd_model.osdi`` in
its ``.spiceinit``. The instance inside ``ldd_top`` is

.. code-block:: spice

   nanalog DINP DINN IREF bias_en fast_charge mute OUTP OUTN VDD18 VDD33 VSS ldd_model_card

Benches
-------

The model bench runs the model and the transistors on the same pattern: EN rises at 8.5 ns, and
two PRBS7 periods at 1.25 Gb/s start at 4 ns. The eye (second period) and the edges are measured
by ``ldd/eye.py`` and the wake-up by ``ldd/wake.py``, as in the macro's own benches. It prints
``swing_error_pct``, the magnitude of the difference in swing (median of the ones minus median of
the zeros) over the transistors' swing, the signed errors of the slowest rising and falling edge,
of the wake-up and of the supply power, and ``cpu_ratio``, the CPU time of the transistor run
over that of the model run (ngspice's own process time, sequencer and kit inverters included in
both).

The prbs31 bench runs the model alone on a 2^15-bit window of PRBS31 (x^31 + x^28 + 1, from the
all-ones state) at 1.25 Gb/s, starting 48 ns after the start of the run, after the same wake-up.
The first 64 bits are left out. ``isi_jitter_ps`` is the peak-to-peak spread of the zero
crossings of the differential voltage at the termination against the bit clock, and ``eye_v``
the eye opening by ``ldd/eye.py`` over the rest of the window. The bits come from an XSPICE
digital source through a DAC bridge with 60 ps edges, because a PWL source of this length is
searched from its start at every time point. CLK stops after eight periods, once the wake-up
count is done, because the model has no path from CLK and the sequencer's clock events would
otherwise add to the cost of the whole window. The run allows steps of up to 100 ps with the
analog truncation tolerance and device bypass, because the kit inverters and the co-simulation
of the sequencer dominate the cost of every time point. On the first 4096 bits at tt this moved
the jitter from 1.6 ps (20 ps steps) to 4.1 ps, and the eye by 0.01 mV. Breakpoints every 20 ps
until the window starts keep the steps of the wake-up within the 25 ps output delay of the
co-simulated sequencer.

The model does not reproduce the 45 mV of differential output that ldd_inbuf lets through in
mute, nor the input capacitance of the sequencer lines, whose edges are therefore slightly faster
in the model runs.

Results
-------

Each figure below comes from the run of ``signoff run signoff/ldd.toml`` in ``.ci/run`` on a
clean clone at 8a5d057, read from the command logs of the model and prbs31 benches. The model is
characterised at the same corner on the extracted ldd_core with the other four cells as
schematics, and the transistor runs use the same netlists.

Model bench, model against transistors on the same wake-up and PRBS7 pattern:

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, model
     - Swing, transistors
     - swing_error_pct
     - Rise, model / transistors
     - Fall, model / transistors
     - Wake-up, model / transistors
     - Supply power, model / transistors
     - cpu_ratio
   * - tt
     - 1.5542 V
     - 1.5548 V
     - 0.040
     - 58.1 / 58.8 ps
     - 57.7 / 58.7 ps
     - 32.85 / 32.93 ns
     - 84.22 / 84.08 mW
     - 5.0
   * - ss_cold
     - 1.4537 V
     - 1.4551 V
     - 0.100
     - 55.7 / 56.2 ps
     - 55.4 / 56.0 ps
     - 32.85 / 32.94 ns
     - 75.08 / 74.93 mW
     - 5.1
   * - ss_hot
     - 1.6052 V
     - 1.6060 V
     - 0.054
     - 60.0 / 60.5 ps
     - 59.8 / 60.2 ps
     - 32.86 / 32.96 ns
     - 83.79 / 83.67 mW
     - 8.0
   * - ff_cold
     - 1.4773 V
     - 1.4771 V
     - 0.018
     - 48.9 / 49.3 ps
     - 48.4 / 49.1 ps
     - 32.85 / 32.91 ns
     - 82.58 / 82.40 mW
     - 5.2
   * - ff_hot
     - 1.5511 V
     - 1.5550 V
     - 0.250
     - 65.8 / 66.5 ps
     - 65.4 / 66.5 ps
     - 32.86 / 32.94 ns
     - 86.79 / 86.59 mW
     - 4.9

Most of the model run is the kit inverters and the co-simulation of the sequencer, which both runs
contain, so ``cpu_ratio`` stays between 5 and 8.

Prbs31 bench, model alone:

.. list-table::
   :header-rows: 1

   * - Corner
     - isi_jitter_ps
     - eye_v
     - CPU of the model run
   * - tt
     - 4.75
     - 1.554 V
     - 194 s
   * - ss_cold
     - 7.65
     - 1.454 V
     - 197 s
   * - ss_hot
     - 1.57
     - 1.605 V
     - 195 s
   * - ff_cold
     - 5.79
     - 1.477 V
     - 197 s
   * - ff_hot
     - 0.23
     - 1.551 V
     - 198 s

No bit error occurs in the window at any corner. The planted fault
``tests/faults/bias_reference_doubled.patch`` (the IREF diode of ldd_bias with two copies) was
applied to a copy of the project at 990d2c2, whose netlists were rebuilt, and the same bench was
run there (``signoff sim``). The model, characterised from the faulted blocks
(``ratio_modulation`` 79.9 against 154.9 at tt), gives an eye of 0.801 V at tt and 0.753 V at
ss_cold, under the 1.0 V of ``prbs31_eye`` and of ``prbs31_eye_slow``, the row of one run at
ss_cold that the fault is aimed at. The model bench on the same faulted copy at tt gives a swing
of 0.8011 V on the model and 0.7999 V on the transistors (``swing_error_pct`` 0.15), so
``model_agreement`` cannot see the fault. The wake-up of that run is 45.7 ns on the model and
40.2 ns on the transistors, so the model's wake-up is not to be trusted on a bias this far from
the design.
