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

The resistor stays in place in power-down, where ldd_bias opens the reference's path and takes
only its trickle, so the model sinks the whole reference current in both modes. No power-down
figure is taken from the model.

The bias has two lines. The shared line :math:`\ell` stands for VBN and VBC, the core line
:math:`c` for VBC_CORE, each as a share of its settled voltage. The reference overshoots when
BIAS_EN rises, which the excess :math:`r` carries, and the shared line follows
:math:`\ell^* = e\,(1 + r)`:

.. math::

   \frac{dr}{dt} = \kappa_{ref}\frac{de}{dt} - \frac{r}{\tau_{reference}}

The shared line slews at the rate :math:`\rho` of its strength and settles with the time
constant of that strength. It is pushed up by :math:`\kappa_{fast}` (``fast_kick``) when fast
charge ends:

.. math::

   \sqrt{(\ell^* - \ell)^2 + k^2}\left(\frac{d\ell}{dt} + \kappa_{fast}\,e\,\frac{df}{dt}\right)
   = \rho\,(\ell^* - \ell)

.. math::

   \rho = e\left(\frac{f}{t_{fast}} + \frac{1 - f}{t_{normal}}\right) + \frac{1 - e}{t_{off}},
   \qquad k = \rho\left(e\,(f\,\tau_{fast} + (1 - f)\,\tau_{normal}) + (1 - e)\,\sigma\,t_{off}\right)

Far from its target the line moves at :math:`\rho`, and within about :math:`k` of it the line
settles exponentially with :math:`\tau_{fast}` or :math:`\tau_{normal}`. Every threshold below
uses the smooth overdrive :math:`s(x) = \tfrac{1}{2}(x + \sqrt{x^2 + \sigma^2})`, with
:math:`\sigma` (``smooth``) 0.01. The tails, and the replica that feeds the core mirror, conduct
in square law above the share :math:`\theta_t` (``theta_tail``) of the shared line:

.. math::

   b_t = \left(\frac{s(\ell - \theta_t)}{1 - \theta_t}\right)^2

The core mirror starts once the replica has pulled its gate down. The state :math:`p` slews
towards :math:`e` at :math:`\rho_p = e\,(b_t + \phi)/t_{mirror} + (1 - e)/t_{off}`, and the core
line, charged by the mirror, slews at :math:`\rho_c = e\,(b_t w + \phi)/t_{core} + (1 - e)/t_{off}`,
where :math:`w = (s(p - p_{on})/(1 - p_{on}))^2` turns on over the last tenth of :math:`p`
(``mirror_onset`` 0.9) and :math:`\phi` (``rate_floor``, 0.001) keeps both rates from zero in an
operating point:

.. math::

   \sqrt{(e - p)^2 + \sigma^2}\,\frac{dp}{dt} = \rho_p\,(e - p), \qquad
   \sqrt{(e - c)^2 + k_c^2}\,\frac{dc}{dt} = \rho_c\,(e - c), \qquad
   k_c = \rho_c\left(e\,\tau_{core} + (1 - e)\,\sigma\,t_{off}\right)

The core cascode conducts above the share :math:`\theta_c` (``theta_core``) of the core line, and
the tail current reaches the outputs as

.. math::

   y = \frac{s(c - \theta_c)}{1 - \theta_c}, \qquad y' = y - s(y - 1), \qquad
   b = y'\,(2 - y')\;b_t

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

and VDD33 likewise. The states :math:`r, \ell, p, c, u, x_1, x_2` are internal nodes. The slopes
of :math:`\ell`, :math:`p` and :math:`c` are nodes of their own, so that the operating point of
each line is linear. With the ``tanh`` of a slew written directly, the first iteration of an
operating point found no slope and the matrix was singular.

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
   * - ``t_fast``, ``tau_fast``
     - slew time and settling time constant of the shared line at the fast strength
     - fast wake deck, VBN, the knee-limited charge through its 50%, 80% and 95% points
   * - ``t_normal``
     - slew time of the shared line at the normal strength
     - normal wake deck, VBN, its 10% and 50% points, with ``tau_normal``
   * - ``reference_kick``, ``tau_reference``
     - overshoot of the reference after BIAS_EN and its time constant
     - fast wake deck, VBN's excess over its settled level 3 ns and 13 ns after the output swing
       first reaches 90%, extrapolated to the edge of BIAS_EN. Where that excess is under 1% at
       the first sample, as at some corners of the matched bias, or the output reaches 90% too
       late for both samples to fall before fast charge ends, ``reference_kick`` is 0,
       ``tau_reference`` takes the fast charge's time constant (at least 0.5 ns) and
       ``theta_tail`` keeps the model's default of 0.75
   * - ``fast_kick``, ``tau_normal``
     - rise of the shared line when fast charge ends, and its settling time constant at the
       normal strength
     - fast wake deck, VBN's excess over what is left of the overshoot, 4 ns and 12 ns after fast
       charge ends, extrapolated to its edge. When that excess is under 2% 4 ns after the edge, as
       it is since ldd_bias cuts its fast sources ahead of its fast diodes, or below zero (2.7%
       below at ss_hot), no kick is fitted, because the model's kick only raises the line:
       ``fast_kick`` is 0 and ``tau_normal`` is five times the fast charge's time constant, the
       ratio of VBN's strengths with and without its 4x fast path, because the settling at normal
       strength is then not seen in the decks.
   * - ``theta_tail``
     - share of the shared line at which the tails conduct
     - same samples, :math:`1 - 2\,\delta_\ell/\delta_{out}` from the relative excess of VBN and of
       the output swing
   * - ``t_mirror``
     - time for the core mirror to start at full tail current
     - integral of :math:`b_t` along the model's own fast charge until the core line starts, over
       0.95
   * - ``t_core``, ``tau_core``
     - slew time and settling time constant of the core line
     - fast wake deck, VBC_CORE, the knee-limited charge through its 10%, 50% and 80% points, and
       its start
   * - ``theta_core``
     - share of the core line at which the core cascode conducts
     - fast wake deck, VBC_CORE's share when the output swing is halfway
   * - ``i18_active``, ``i33_active``
     - supply currents of the macro, active
     - operating point, EN high, data high
   * - ``i18_down``, ``i33_down``
     - supply currents of the macro, powered down
     - operating point, EN low
   * - ``t_off``
     - time to discharge the lines when BIAS_EN falls
     - fixed, 1 ns; no figure depends on it
   * - ``smooth``, ``mirror_onset``, ``rate_floor``
     - smoothing of every threshold, start of the core line's onset, least rate of the core mirror
       and line
     - fixed, 0.01, 0.9 and 0.001
   * - ``v_logic``, ``v_compliance``
     - smoothing of the logic levels and of the output compliance
     - fixed, 50 mV and 0.3 V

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
   * - ``wake_fast.sp``
     - 80 ns transient from power-down, data high, mute low, fast_charge high from BIAS_EN until
       32 ns, once both lines have settled; VBN and VBC_CORE are saved with the output
   * - ``wake_normal.sp``
     - 200 ns transient from power-down, fast_charge low, otherwise as ``wake_fast.sp``
   * - ``edge_fit.sp``
     - 6 ns transient of twelve model copies with ``tau_edge`` from 2 ps to 192 ps

Nothing is kept between benches or runs. The card that results, ``model_card.spice`` in the run
folder, is what the model runs include.

The inputs of the characterisation are therefore the reference's operating point, the supply
currents active and powered down, the DC transfer of the input to the output currents, the
output capacitance at 1 GHz, one falling and one rising 20-80% edge after a long run of equal
bits, the delays to 90% of the swing after a data edge and after mute is released with the bias
settled, and the bias lines and the output swing in the two wake decks. No deck sends a
pattern, clocks the sequencer, or cuts fast charge short.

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
two PRBS7 periods at 1.25 Gb/s start at 4 ns. CLK runs at 4 ns, twice the specified rate, so
fast charge ends 7.5 ns after EN and mute is released 15.5 ns after it. The eye (second period)
and the edges are measured by ``ldd/eye.py`` and the wake-up by ``ldd/wake.py``, as in the
macro's own benches. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - ``swing_error_pct``
     - magnitude of the difference in swing (median of the ones minus median of the zeros), over
       the transistors' swing
     - ``model_agreement``, at most 10%
   * - ``eye_error_pct``
     - the model's eye opening, scaled by the transistors' swing over the model's, less the
       transistors' eye, over the transistors' eye
     - ``model_eye_agreement``, within 5%
   * - ``wake_error_ns``
     - the model's wake-up less the transistors', each from EN to the first bit after which
       every bit is within 10% of the final swing
     - ``model_wake_agreement``, within 1 ns
   * - ``jitter_error_ps``
     - the model's crossing jitter less the transistors'
     - ``model_jitter_agreement``, within 2 ps
   * - ``rise_error_pct``, ``fall_error_pct``, ``power_error_pct``
     - signed errors of the slowest rising and falling 20-80% edge and of the supply power
     - none
   * - ``cpu_ratio``
     - CPU time of the transistor run over that of the model run (ngspice's own process time,
       sequencer and kit inverters included in both)
     - none

The crossing jitter is the peak-to-peak spread of the zero crossings of the differential
voltage at the termination against the bit clock, in a window from the centre of the first
period's last bit to the centre of the second period's last bit. The window must hold exactly as
many crossings as the bits change, so a glitch or a missing edge stops the bench. Both runs print their own
figures (``eye_model_v``, ``wake_transistors_ns``, ``jitter_model_ps`` and so on).

Each of the three own rows holds a figure that the characterisation does not set:

* The swing is ``ratio_modulation`` times the termination, from the DC transfer of the same
  netlist, so the model's eye is scaled to the transistors' swing before it is compared. What
  remains is the closure of the eye below its swing, which comes from the bits before each
  sample. ``tau_edge`` is fitted to the 20-80% time of an edge after a long run and sets no
  level that a bit reaches after a short one.
* No deck measures a crossing time against a bit clock, and the crossing jitter is the spread of
  those times over the pattern.
* At the specified 8 ns CLK, the wake-up is the sequencer's count, which both runs share, and
  the mute release, whose delay to 90% of the swing ``tau_mute`` is fitted to. At 4 ns, mute is
  released before the bias has settled, and the wake-up is the time the reference's overshoot
  and the kick of a fast charge cut short take to decay under a released mute. The overshoot
  and the kick are characterised on VBN with fast charge held for 30 ns, but no deck cuts fast
  charge short, none releases mute while the bias settles, and none times the swing to within
  10% of its final level.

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

Each figure below comes from ``signoff sim signoff/ldd.toml model --corner CORNER`` and
``signoff sim signoff/ldd.toml prbs31 --corner CORNER``, run one corner at a time at c232bb5 and
read from the command logs. The model is characterised at the same corner on the extracted
ldd_core with the other four cells as schematics, and the transistor runs use the same netlists.
``signoff run`` was not run on these sources.

Model bench, the three own rows, model against transistors on the same wake-up and PRBS7 pattern
with CLK at 4 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye, model / transistors
     - eye_error_pct
     - Wake-up, model / transistors
     - wake_error_ns
     - Jitter, model / transistors
     - jitter_error_ps
   * - tt
     - 1.6187 / 1.6183 V
     - 0.088
     - 28.05 / 28.13 ns
     - -0.08
     - 0.65 / 0.25 ps
     - 0.40
   * - ss_cold
     - 1.5958 / 1.5953 V
     - 0.148
     - 26.45 / 28.94 ns
     - -2.49
     - 0.46 / 0.15 ps
     - 0.31
   * - ss_hot
     - 1.6275 / 1.6277 V
     - 0.074
     - 30.46 / 31.37 ns
     - -0.91
     - 0.62 / 0.18 ps
     - 0.43
   * - ff_cold
     - 1.6016 / 1.6004 V
     - 0.097
     - 24.84 / 24.91 ns
     - -0.06
     - 0.75 / 0.19 ps
     - 0.56
   * - ff_hot
     - 1.6064 / 1.6099 V
     - 0.064
     - 28.86 / 29.74 ns
     - -0.88
     - 0.54 / 0.25 ps
     - 0.29

``model_eye_agreement`` and ``model_jitter_agreement`` are met at every corner.
``model_wake_agreement`` is met at tt, ss_hot, ff_cold and ff_hot and missed at ss_cold, where
the model's swing comes within 10% of its final level three bits before the transistors'. After
mute is released, the transistors' swing starts 33% to 56% above its final level and decays; at
ss_cold the model's starts 29% above it, against 56%, so it passes the 10% point early. The attempts to close
the row are recorded in *Design notes*.

Model bench, the other figures of the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, model / transistors
     - swing_error_pct
     - Rise, model / transistors
     - Fall, model / transistors
     - Supply power, model / transistors
     - cpu_ratio
   * - tt
     - 1.6187 / 1.6197 V
     - 0.061
     - 57.2 / 57.8 ps
     - 57.0 / 57.5 ps
     - 87.67 / 87.38 mW
     - 5.0
   * - ss_cold
     - 1.5958 / 1.5977 V
     - 0.117
     - 55.1 / 55.4 ps
     - 54.7 / 55.2 ps
     - 81.98 / 81.65 mW
     - 5.3
   * - ss_hot
     - 1.6275 / 1.6289 V
     - 0.088
     - 60.4 / 61.0 ps
     - 60.3 / 60.8 ps
     - 85.04 / 84.76 mW
     - 5.5
   * - ff_cold
     - 1.6016 / 1.6020 V
     - 0.025
     - 47.8 / 48.3 ps
     - 47.4 / 48.2 ps
     - 89.45 / 89.14 mW
     - 6.0
   * - ff_hot
     - 1.6064 / 1.6109 V
     - 0.280
     - 64.5 / 65.3 ps
     - 64.2 / 65.3 ps
     - 89.84 / 89.51 mW
     - 7.3

Most of the model run is the kit inverters and the co-simulation of the sequencer, which both runs
contain, so ``cpu_ratio`` stays between 5 and 8.

Prbs31 bench, model alone:

.. list-table::
   :header-rows: 1

   * - Corner
     - isi_jitter_ps
     - eye_v
     - Bit errors
     - CPU of the model run
   * - tt
     - 4.80
     - 1.610 V
     - 0
     - 156 s
   * - ss_cold
     - 7.94
     - 1.590 V
     - 0
     - 182 s
   * - ss_hot
     - 5.40
     - 1.623 V
     - 0
     - 169 s
   * - ff_cold
     - 5.72
     - 1.596 V
     - 0
     - 168 s
   * - ff_hot
     - 2.08
     - 1.603 V
     - 0
     - 203 s

No bit error occurs in the window at any corner, and ss_cold still gives the least eye. The
planted fault ``tests/faults/bias_reference_doubled.patch`` (the IREF diode of ldd_bias with two
copies) was applied to a copy of the project at c232bb5, whose netlists were rebuilt, and the
prbs31 bench was run there at ss_cold (``signoff sim``). The model, characterised from the
faulted blocks (``ratio_modulation`` 81.9 against 159.8), gives an eye of 0.816 V, under the
1.0 V of ``prbs31_eye_slow``, the row of one run at ss_cold that the fault is aimed at. The model
bench was not run on the faulted copy.
