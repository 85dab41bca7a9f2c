Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix.

T2-gate loads came out at twice their value
-------------------------------------------

The first ldd_gdrv loads were sized from the sheet resistance of ``res_high_po`` alone, as a
1.41 um wide body 1.1 um long. In ngspice each came out at 530 ohm, because the two end
resistances of the kit's model dominate so short a body. G2 then sat 0.97 V below VDD33 on the
off side and the on-side MID fell to 0.71 V. The loads were redrawn as 5.73 um wide bodies
3.15 um long, whose value was read back from ngspice (250 ohm), so the G2 levels are
VDD33 - 0.46 V and VDD33 - 0.81 V at tt.

Tail copies read 12 percent low
-------------------------------

A diode-connected tail unit (W = 6 um, L = 0.3 um) at 100 uA mirrored into a cascoded tail
delivered only 88 percent of its current, because at L = 0.3 um the drain voltage still moves
the current (the reference sat at 0.84 V of Vds, the copies at 0.27 V). The reference in
ldd_bias was given the same cascode unit as every tail, with VBN taken at the cascode's drain, so
the reference and its copies see the same Vds.

Fast-charge release disturbed the bias lines
--------------------------------------------

In the first ldd_bias the 9x fast-charge sources shared the gate node of the 1x mirror and were
cut by series switches. At the release of fast charge the switch charge lifted that gate by
0.15 V, and the 1x branch, with only 100 uA, took about 15 ns to pull it back, so the swing
sagged by 15 percent for that time. The 9x branches now have a gate node of their own, with
their own diode and a pull-up that cuts them within 0.3 ns, and the 1x mirror is never switched.

Mute delay stage pulled its output below VSS
--------------------------------------------

The mute steering of ldd_inbuf delays the turn-off of each switch pair with two inverters. In
its first form these were long-channel devices (L = 1.5 um) with no load of their own. When
their input fell, the channel charge of the turning-off device dragged ``mute_dly`` 0.41 V below
VSS, and the pfet that it drives saw 2.21 V of Vgs (eye bench at tt, schematic). The inverters
are now minimum devices loaded by 43 fF MIM capacitors, which set the same delay while the
coupling stays in the millivolts.

NAND stack node left floating below VSS
---------------------------------------

Each switch-pair gate of ldd_inbuf comes from a two-input NAND. The input that falls first
drove the upper nfet, so after both inputs fell the stack node was isolated at -0.18 V and the
upper device held 1.99 V of Vds for the rest of the burst (eye and wake benches at tt,
schematic). The inputs were swapped, so the late input drives the upper device and the stack
node is charged from the output before it is isolated.

Sequencer buffers overshot VDD18
--------------------------------

The co-simulation bridges first drove the kit buffers with ideal 0.1 ns ramps, and the inner node
of each sky130_fd_sc_hd__buf_2 was kicked to 1.866 V at tt, which at 1.89 V of VDD18 would come within
about 25 mV of the rating. The bridge ramps are now 0.3 ns, as a kit register output slews into its
own load, and the kick is 35 mV in a run of the buffer alone at tt. Inside the macro the
fast_charge buffer still reaches 1.859 V at tt and 1.953 V at ss_hot, kicked back through the
gates of the fast-charge switches that it drives (``signoff run``, schematic), which is the
smallest margin to the rating of any row.

Kit generator left one end of each short finger open
----------------------------------------------------

The kit's nfet_01v8 generator contacts the gates of a multi-finger device at alternate ends
once the gate is shorter than 0.26 um, because full rows of pads at the 0.48 um finger pitch
break the poly, li and metal 1 spacing rules. Every 0.15 um finger of T1 and T2 would then have
been contacted at one end only, with about three times the gate resistance. The layout script passes
``min_allc 0`` to the generator, which draws the pads at both ends, and merges the pads of each
end into one bar of poly, li and metal 1, which clears the spacing rules (Magic and KLayout DRC
clean in ``signoff run signoff/ldd_core.toml``).

Halves of the mid nodes left apart
----------------------------------

In the first drawn core each half of T1 and T2 had its mid node on its own metal 3 straps, and
nothing joined the two halves of MIDP or of MIDN. ``signoff extract signoff/ldd_core.toml``
reported 13 nfet_01v8 in the layout against 9 in the schematic and two nets too many. Metal 4
lines now join the halves and carry each mid node on to its bleed branch.

Merged extraction multiplied junction areas
-------------------------------------------

Extracted with its hierarchy, the layout gave one finger of T2N the junction area of a whole net
(68.9 um\ :sup:`2`) and other fingers none, and ``ext2spice merge`` keeps the values of one finger
with M = 40, so the merged T2N would have carried 40 times its drain area. The extraction script
flattens the layout first, after which every finger has its own share (0.825 um\ :sup:`2` for a
T1 or T2 finger) and the merged devices carry the drawn areas.

Label of tail_mid on empty metal
--------------------------------

The label of tail_mid was first placed between two straps, on no metal. signoff's match still
passed, since it takes net names from the schematic, but the merged netlist called the net
``a_n9771_n6240#`` and a probe of ``xcore.tail_mid`` would have found nothing. The label now sits
on a strap.

Gate resistance kept out of the extracted netlist
-------------------------------------------------

The calculated gate resistance of T1 and T2 (5.3 ohm a device, see the layout document) was to be
added to the extracted netlist as a kit poly resistor, ``res_generic_po``, in series with each
gate. signoff refuses such a netlist as an extraction of the cell (res_generic_po: 4 in the
layout, 0 in the schematic), because the schematic has no such element. The figure stays a
calculation. At 1.8 ps a finger it is far inside the 30 ps skew budget, so it is left out of the
simulated netlist, as the review table's S1 row states.

Substrate taps counted as a dummy's source junction
---------------------------------------------------

Magic's extraction, signoff's own and the merged one alike, gives one dummy of the T rows a source
junction of 190.6 um\ :sup:`2` and 1362 um of perimeter, which is the area of the VSS taps and the
guard ring. Every terminal of that dummy is on VSS, so no voltage appears across the junction and
the figures do not move. The value is left as extracted.

Input-buffer nodes floated in power-down
----------------------------------------

In power-down VBN and VBC are clamped to VSS, so the bleeds and the tail of ldd_inbuf are off and
``src_mute``, ``src_data`` and ``casc`` were held by leakage alone. At ff, 85 C and VDD18 1.89 V,
``src_mute`` sat at 1.70 V, and the rising edge of ``steer_mute`` at reset lifted it through the
gate capacitance of M6 to 2.00 V, which put 1.997 V across the gate and drain of the bleed M10
(pdown bench, ``signoff sim signoff/ldd.toml pdown --corner ff_hot --at vdd=1.89``, schematic).
Each of these nodes now has a keep-alive from KEEP (W = 0.42 um, L = 6 um, about 0.2 uA), as the
tails of ldd_core and ldd_gdrv have, and KEEP became a port of ldd_inbuf. In the same run
``src_mute`` now rests at 1.40 V and peaks at 1.66 V, and the power-down current rose from
3.11 uA to 4.12 uA. The row ``stress_pdown_high_supply`` holds that run to the 1.98 V rating.

Steering gates kicked above VDD18
---------------------------------

When mute asserts at power-down entry, the input-buffer tail rises by about 0.26 V as VBN
collapses, and the channel of the steering switch M5 carries that rise into ``steer_data``. With
2 um pull-ups it reached 1.94 V at VDD18 1.89 V, and ``steer_mute`` reached 1.925 V the same way
at mute release. The delay node ``mute_dly_b`` was kicked to 1.93 V by the edge of
``steer_mute`` through the gates that it drives (pdown bench at ff, 85 C, 1.89 V, schematic).
The steering pull-ups are now 6 um (``steer_data``) and 4 um (``steer_mute``), each steering
gate has 53 fF to VSS, and the delay inverters are three times wider with 133 fF loads, which
keeps their delay. The largest device voltage of ldd_inbuf in that run is now 1.911 V. At
ff, -40 C and 1.89 V, with VDD33 at 3.135 V, the step of the tail at mute release still lifted
``steer_mute`` to 1.921 V through its 4 um holding pfet M22 (wake bench, schematic), so M22 is
now 8 um.

Sequencer drivers overshot VDD18
--------------------------------

With buffers as the sequencer's output drivers, the fast_charge buffer reached 1.953 V at
ss_hot (``signoff run``, schematic). Its output was pushed up while VBN and VBC charged, through
the channels of the fast-charge switches that it drives in ldd_bias, and its 2 um output pfet
could not hold it. Each buffer's inner node was also kicked by its own input edge, to 1.935 V at
ss, 85 C and 1.89 V from the 0.3 ns bridge ramp (a buffer alone with 100 fF, ngspice). The
bridges now carry the complement of each output into a kit inverter (inv_2 for bias_en and
mute, inv_8 for fast_charge), which has no inner node and whose output is held by its line, and
FC has 0.2 pF of its own in ldd_bias. In the wake bench at ss_hot every sequencer driver then
stays below 1.909 V, and the largest voltage in the VDD18 domain is 1.912 V, on the mute
inverter of ldd_inbuf (schematic).

Output stack peaked at wake-up
------------------------------

All tails took VBN and VBC from the same lines, so at wake-up the core tail pulled TAIL down to
0.55 V while G2 was still at VDD33 and held MID up through T2. T1 saw 1.62 V at tt within 1 ns
of bias_en, and the first cut's wake runs at ff_cold and ff_hot put 1.82 V and 1.864 V across it
(wake bench, schematic). The core cascode
now has a line of its own, VBC_CORE, charged by a mirror of a tail unit biased from VBN, the
same bias as the standing sinks of ldd_gdrv. VBC_CORE cannot rise until VBN has turned those
sinks on and G2 is down, and it then charges in about 8 ns, so the core tail current builds up
while T2 already carries MID down. The largest T1 voltage during wake-up is now 1.38 V at tt,
1.65 V at ff_cold and 1.60 V at ff_hot, which are its power-down levels, and the wake time stays
at 32.9 ns. With 0.3 pF added on each MID, in place of the capacitance of the drawn core, the
same runs give 1.65 V at ff_cold and 1.60 V at ff_hot.

A first form of the replica had a cascode, whose mid node floated to -0.17 V in power-down and
put 1.98 V across the cascode at the next wake-up (wake bench at tt). The replica has no cascode,
so it reads about 10 percent high, which raises VBC_CORE by about 20 mV and does not move the
tail current.

VBC moved with the data
-----------------------

The 960 um core cascode coupled each swing of TAIL into VBC, which dipped by 47 mV at every data
edge and carried the disturbance into the tails of every other block (wake bench at tt,
schematic). With the core cascode on VBC_CORE and kit MIM decoupling on each line (1.8 pF on
VBN and VBC, 3.6 pF on VBC_CORE), the dips in the same run are 1.4 mV on VBN, 5.3 mV on VBC and
13 mV on VBC_CORE.

Mute let the data through
-------------------------

While mute was asserted, each data edge appeared at the output as a spike of 0.15 V, because
the gate-drain capacitance of the input pair carried the 0.2 V input step into the loads of
ldd_inbuf with the wrong sign (wake bench at tt, 13 ns to 40 ns, schematic). A 14 fF MIM
capacitor from each input to the opposite output cancels it. What remains is a level of about
48 mV, from the bleed M9 steered by the input pair, and the largest differential output in mute
is 65 mV.

Co-simulation stopped with a time reversal
------------------------------------------

After the changes above, the wake bench stopped at ff_cold at 1016.57 ns, where EN falls in the
middle of a count, with the error ``time reversal in Icarus Shim VPI``. d_cosim runs Icarus to
the end of each accepted step. When Icarus reports an output change earlier in that step by more
than the model's ``delay`` (2 ps then), d_cosim cuts the step back to the event, and ngspice can
then accept a time before it, which Icarus cannot return to. The same happened with a time
precision of 1 fs in Icarus. The ``delay`` of d_cosim is now 25 ps, longer than the 20 ps
largest step of the benches, so an output is always scheduled from where it is found and no step
is cut back. The sequencer's edges move by 23 ps.

Model wake-up as a first-order lag
----------------------------------

The first cut of the model charged the bias lines as a first-order lag, fitted on the 10% and
90% points of the swing after BIAS_EN. The block simulation of ldd_bias with its loads shows no
output current for about 8 ns with fast_charge high (38 ns with it low), then a rise within
about 7 ns, because a current source charges the lines at a constant rate and the tails conduct
only above their threshold. The fit read only the final rise and gave 1.0 ns and 1.8 ns (model
bench at tt, extracted core). The lines of the model now charge at a constant rate and the
tails conduct in square law above a threshold, fitted on the 5% and 90% points of the same
simulations.

Operating point of the model was singular
-----------------------------------------

With the slew of the bias lines written as ``tanh`` of the distance to the settled level, every
operating point of a model deck reported a singular matrix at the line node, went through gmin
and source stepping and fell back to a transient operating point. At the first iteration the
line sits far from its level, where the ``tanh`` has no slope. The slope of the line is now a
node of its own, so the operating point equation of the line is linear and converges at once.

PRBS31 window from a PWL source
-------------------------------

A PWL source of the 2^15-bit window took 127 s of CPU on the model alone with no sequencer, and
each time point took longer than the last, because ngspice searches a PWL list from its start at
every evaluation. An XSPICE file source took 28 s, but it sets no breakpoints, so with the
analog truncation tolerance its edges were stepped over and the crossings spread by 76 ps
(first 4096 bits, tt). The bits now come from an XSPICE digital source through a DAC bridge with
60 ps edges, which marks every edge as a breakpoint.

PRBS31 run dominated by the sequencer
-------------------------------------

On the model deck each time point costs 0.3 ms to 0.4 ms of CPU, almost all of it in the kit
inverters that drive the sequencer lines and in the co-simulation of the sequencer, so at the
20 ps steps of the macro's benches the 2^15-bit window would take about 11 minutes (83 s for
the first 4096 bits at tt). With steps of up to 100 ps, the analog truncation tolerance
(``xtrtol=7``; XSPICE otherwise sets 1) and device bypass, the same 4096 bits take 15 s, the
jitter reads 4.1 ps instead of 1.6 ps and the eye changes by 0.01 mV. Breakpoints every 20 ps
until the window starts keep the steps of the wake-up within the 25 ps output delay of the
co-simulated sequencer.

Routed sequencer overstressed its own cells
-------------------------------------------

With the routed kit cells of ldd_seq in place of the co-simulation in the pdown bench, the
peak device voltage exceeded the 1.98 V rating on inner nodes of the kit cells. The five analog
blocks stayed within it. Three attempts were run (signoff sim, extracted ldd_core, other blocks
schematic):

#. The kit cells as the kit's own SPICE netlists: 2.253 V at tt and 2.337 V at ss_hot, on a pfet
   in the latch of dlclkp_1 at a falling CLK edge and on the hold buffer on RST_N at reset. These
   netlists carry no junction areas and no wiring capacitance, so the cells' stack and latch
   nodes are held by little more than gate capacitance.
#. Every kit cell from the kit's extracted layout (``parasitics = "c"``): 2.195 V at tt, now on
   an nfet in the master latch of dfrtp_1 when RESET_B falls at the count's asynchronous clear.
   The node between the reset device and the latch is kicked 0.55 V below VSS, where its
   junction clamps it.
#. The count's clear net loaded with 200 fF to slow its falling edge: 2.197 V at tt, because the
   kick is the reset device's own channel and overlap charge on a floating node, whatever the
   edge rate.

In the same runs dfrtp_1 and ha_1 reach 2.15 V at every clocked edge of the count, so a different
clear alone would not meet the row.

The locked stress rows of the pdown bench are therefore unmet and stand in ``signoff/pending``
with these attempts. The rating is met by every device of the five analog blocks, which the
project's own rows ``stress_pdown_blocks`` hold on the same runs. The eye and wake benches keep
the co-simulated sequencer with its kit output inverters, whose devices stay within the rating.

The same bench first took about 15 CPU-minutes a run, against about 2 for the co-simulated bench,
because the 296 transistors of the routed cells switch at every CLK edge and the steps were held
to 20 ps through the 2.4 us. Steps of up to 1 ns between source edges brought it to about
3 CPU-minutes, with the same peak device voltages within 2 mV and a power-down current 2% lower
than with steps of up to 200 ps (tt). The 21 runs of the pdown rows and their faults still made
CI take 42 minutes, so the entry window now starts 200 ns after EN falls instead of 1 us, and
the run ends at 812 ns instead of 2.4 us. At ff_hot and VDD18 1.89 V the power-down current of
the shorter run is 6.18 uA against 6.09 uA, and the peak device voltages are the same within
1 mV (signoff sim).

Reference path kept in power-down
---------------------------------

The first ldd_bias sank IREF into its reference diode in every mode, and the bench's reference
drew its 100 uA from a 3.3 V supply of its own, so the 100.3 uA that the macro took through IREF
in power-down was in no figure. With the reference fed from VDD18 the pdown bench would have read
about 106 uA at the pins. IREF now enters the diode through a switch (``Mpath``, gate EN), and
with EN low the only path from IREF is a 1.6 Mohm poly resistor into the keep-alive diode.
IREF then rises to VDD18 and the reference's current falls to the trickle, 0.66 uA at tt
(pdown bench, schematic). The keep-alive diode is 1.2 times the core's keep device, so the
keep-alives stay near their former currents (0.79 uA for the core and 0.56 uA for ldd_gdrv at tt,
operating point of ldd_bias with its keep-alive loads). They were not halved. The power-down
current meets its limit with them as they are, and a run with halved keep-alives was not made.

Switch on the reference starved at ss_cold
------------------------------------------

The switch sits between IREF and the diode, so its source is at the diode's 0.8 V and its body
effect is large. At ss_cold a first switch of W = 2 um, L = 0.3 um, and a second of W = 10 um,
L = 0.15 um, dropped 0.7 V and 0.38 V, and IREF rose until the bench's source left saturation,
with 27 and 72 uA in the diode (operating points of ldd_bias alone with its loads). A 40 um
nfet_01v8 passed the 100 uA in steady state, but with less than 0.1 V of overdrive it could not
drain the IREF line at wake-up (below). The switch is now a 40 um nfet_01v8_lvt. A switch at the
foot of each stack was tried as well, but it leaves IREF at VDD18 on every copy's gate in
power-down, so every copy would start from its full gate drive at the next wake-up.

Self-cascoded mirrors left the copies low
-----------------------------------------

To match the mirror drains of D3 without a bias line, every mirror was first drawn as a
self-cascode, a lower and an upper device on one gate. The lower device then runs in deep
triode at 0.05 to 0.14 V, where a few millivolts of its Vds are a few percent of its current,
and the upper device's own drain moved that node by up to 9 mV. At ss_cold the copy gave
2.5 to 16 percent less than the reference, depending on the sizes (operating points of ldd_bias
alone). The mirrors now have true cascodes on lines of their own, ``vcn`` for the nfets and
``vcp`` for the pfets, set so that 0.2 to 0.27 V stand across each lower device, and the chain
from IREF to a unit tail loses 1 to 3 percent at every corner.

VBC_CORE drawn in eight fingers sat below VBC
---------------------------------------------

With the mirrors cascoded, VBC_CORE still settled 30 mV below VBC at ss_cold, so the core tail
was 4.7 percent low. Its diode was one device of eight 1.5 um fingers, against a single finger
for VBC, and the kit's model gives the two shapes different thresholds. Both diodes are now
made of the same single-finger unit (``mult`` 8 and 9 for the core and fast-charge copies), and
VBC was raised from VBN + 0.25 V to VBN + 0.3 V (unit diode W = 1.2 um), so that the tail units
of every block stay saturated. The core tail is then within 2.3 percent of 16 mA at every corner
(operating points of ldd_bias with a core tail at 0.6 V).

Parked reference gate kicked the fast-charge switch
----------------------------------------------------

With the reference gate ``ref_top`` pulled to VSS in power-down, its fall at the end of a
burst coupled through the 180 um fast-charge copy and drove that copy's floating drain below
VSS, so the fast-charge switch saw 2.12 V of Vds (wake bench at tt, schematic). ``ref_top`` is
now parked on KEEP, 0.07 V below its on level, so it hardly moves at either end of a burst.

Charge of the IREF line at wake-up
----------------------------------

In power-down the IREF line sits at VDD18. When the switch closes, its charge lifts ``ref_top``
and every copy runs high until the diode has drained it, so VBN overshoots during fast charge and
ldd_gdrv pulls G2 lower than its on level while the core tail is still off. With ``ref_top``
parked on KEEP, ``ref_top`` rose to 0.93 V against 0.76 V, VBN to 0.99 V against 0.85 V, and the
largest voltage across T2 at wake-up rose from 1.821 V to 1.865 V (wake bench at tt). A 1.8 pF
MIM capacitor on ``ref_top`` brought it to 1.855 V, and a weaker switch, which spreads the
charge over 5 ns, to 1.875 V.

At ss_cold the line stayed high for 80 ns, and the wake-up took 42.5 ns against the 40 ns limit,
because two devices were starved there. The switch had too little overdrive (above), and the
follower that lifts ``vcn`` while FC is high stopped at FC less a threshold, 0.86 V at ss_cold,
below the 1.02 V that the reference's cascode needs. Both are now nfet_01v8_lvt devices, and a
diode from IREF into VBN, switched by FC (``Mdump``), drains the line into VBN, which must be
charged in any case. It stops by itself once VBN is within a threshold of IREF. With these the
1.8 pF on ``ref_top`` was taken out again, since it slowed the recovery to 34.5 ns at ss_cold.
The wake-up is 32.9 to 33.0 ns at every corner, and the largest voltage across a device of the
analog blocks during wake-up is 1.846 V at ss_cold and 1.924 V at ss_hot (wake bench, schematic).

Mid nodes of the pfet cascodes above VDD18
------------------------------------------

In power-down both pfets of each cascoded pfet mirror are off, and the rise of their gates at the
end of a burst kicked the node between them above VDD18, where nothing discharges it at -40 C.
In the pdown bench at ss, -40 C with VDD18 at 1.89 V the node under the core cascode stayed at
1.967 V for the rest of the run, and the cascode held 1.967 V of Vds. A small pfet on each of the
five mid nodes, gated by EN, now holds it at VDD18 in power-down, and the same run peaks at
1.930 V, for a few nanoseconds at the end of the burst.

Hold pfets opened a leak through the cascodes
---------------------------------------------

The five hold pfets put each pfet cascode of ldd_bias at no Vgs with VDD18 across it, where
before its floating source had settled 0.46 V below its gate. At 0.15 um a pfet_01v8 leaks
21 nA per um there at ff, 85 C, against 0.1 nA per um at 0.18 um, so the three cascodes that
feed the clamped bias lines drew 3.1 uA, and the pdown bench read 7.5 uA at ff_hot against
4.4 uA (operating points and runs of the pdown deck at ff_hot, schematic). Every pfet cascode of
ldd_bias is now 0.18 um long. The bias levels in a burst move by less than 2 mV.

Merged devices drew one finger's mismatch
-----------------------------------------

``ext2spice merge`` writes a merged device's count only as M, and ngspice applies one mismatch
draw to all copies. The kit scales that draw by the area of one instance (1/sqrt(l w mult)), so
T1 and T2 had sqrt(40) and the tail sqrt(160) too much mismatch. Magic has no setting that
writes the kit's ``mult``, so ``layout/extract.tcl`` adds ``mult`` equal to M to every merged
device before it writes the netlist. On a case of 8 merged fingers the drain-current spread went
from 3.2 times that of 8 separately drawn fingers to 1.1 times (40 samples, tt,
``tests/test_merged_extraction.py``).

The macro never woke in a plain ngspice deck
--------------------------------------------

The sequencer wrapper found its compiled model through ``$ROOT``, which only signoff sets.
Without it Icarus prints "Unable to open input file", ngspice carries on and exits 0, and the
outputs stay at rest. ngspice also lowers the case of the arguments of d_cosim, so an absolute
path with capital letters fails the same way. ``make export`` names the model by its absolute
path and refuses a missing file, and the example deck exits 1 when the swing after wake-up stays
under 1.0 V.

The kit's binned ngspice library needs ngbehavior=hsa
-----------------------------------------------------

Without ``ngbehavior=hsa``, ngspice picks the model bin of a multi-finger device by its total
width and stops with "could not find a valid modelname" on ldd_bias's fast-charge copy
(W = 180 um, nf = 36). The export's example deck loads the kit's combined library, as signoff
does, and the README gives the setting for the other one.

Hold cells of the routed sequencer leaked at ss
-----------------------------------------------

The pdown bench read 7.29 uA at ss_hot against 6.18 uA at ff_hot (VDD18 1.89 V), and between
clock edges VDD18 drew 3.06 uA at ss_hot, where the analog blocks draw 0.57 uA. A zero-volt
source in the supply of each kit cell, in a copy of the ss_hot run, put 1.24 uA in each of the
two hold cells of the count's clear and less than 1 nA in every other cell. Both were
dlygate4sd3_1, one on RST_N with its input high and one on the clear with its input low. The
inner inverters of that cell are pfet_01v8_hvt devices 0.42 um wide and 0.5 um long, and one of
them is off with the whole supply across it in either input state. At ss the kit's binned model
of that size has a negative Dsub and Pclm, which ngspice's parameter check rejects but the kit's
settings skip. The device then leaks 1.28 uA at 85 C and 0.27 uA at -40 C, against 5 fA at tt
and 9 fA at ff (85 C, 1.89 V), and no other device size of the kit's hd cells leaks more than
70 pA. The flow keeps dlygate4sd3_1 out, the hold repair takes clkdlybuf4s50_1, and the port
buffers become clkdlybuf4s25_1. ``tests/test_kit_leakage.py`` holds every device size of the
routed cells to 1 nA of off current at tt, ss and ff.

Model wake-up against the transistors
-------------------------------------

At the specified 8 ns CLK the model bench's wake-up agreed within 0.1 ns at every corner,
because the sequencer's count is common to both runs and ``tau_mute`` is fitted to the mute
release, so the figure could not fail. With CLK at 4 ns, fast charge ends 7.5 ns after EN and
mute is released at 15.5 ns. The model, whose single bias line charged at a constant rate, was
then 8.7 ns late at tt and 15.1 ns late at ss_cold. In the transistors the shared line VBN/VBC
settles within 7 ns at the fast strength, and the core line VBC_CORE then charges from its own
mirror. The model was given two lines, a kick at the end of fast charge, and a coupling from the
core cascode, all fitted from VBN and VBC_CORE in the wake decks, which left ss_hot 1.5 ns out.
On the cascoded ldd_bias the reference overshoots after BIAS_EN (VBN 8% high at tt, the swing up
to 56% high at ss_cold when mute is released), and the core line no longer pushes VBN. The model
gained the reference's overshoot and lost the coupling, and ss_cold stays 2.49 ns out after
three attempts (``signoff/pending``).

Output wiring short of the programmable modulation current
----------------------------------------------------------

With IMOD the modulation current reaches 20 mA at code 15, and 23 mA with IREF 10 percent high
and the gain's tolerance. The core had been drawn for 16 mA: the OUTP, OUTN and VSS buses, 3.0 um
of metal 3 or metal 4, allow 20.4 mA at 90 C (``DCCURRENTDENSITY`` of the kit's LEF), and each
0.23 um metal 1 column of the kit's T1 and T2 devices carries 0.64 mA past the edge of its strip,
which is all that the rule allows it. The buses and the OUTN exit are now 5.0 um (34 mA), the
straps of the T rows 2.0 um, every T1 and T2 column 0.32 um, and the cascode's drain strip
3.85 um over its outer units, which have no strap above them. The smallest margin is now 1.40,
on the columns (layout document). The extracted balance holds: MIDP to TAIL 44.00 fF against
MIDN to TAIL 44.12 fF.

Core bench without VBN_CORE
---------------------------

Once the modulation tail had its own port, VBN_CORE, the core bench's two instances still gave
eleven nodes, and ngspice stopped at every corner with ``Too few parameters for subcircuit type
"ldd_core"`` (``signoff run signoff/ldd_core.toml``). The bench now feeds VBN_CORE from a
reference of its own, the same cascode and tail units with 100 uA, and the swing is the same to
the millivolt as before, 1.592 V, 1.582 V and 1.604 V at tt, ss_cold and ff_hot (extracted
layout). The macro's line ``xcore`` in ``spice/ldd_top.spice`` gave eleven nodes as well, and
``make saves`` stopped with "ldd_core has 12 ports, 11 nodes are given" until the top level passed
VBN_CORE from ldd_bias.

Core tail at L = 0.6 um short of saturation
-------------------------------------------

The modulation tail was lengthened from L = 0.3 um to 0.6 um at the same 960 um, which doubles
its gate area and, with the larger overdrive, lowers the mismatch of the core current against its
reference in ldd_bias. Its Vdsat at 16 mA rose from 0.161 V to 0.232 V at tt (schematic), while
its Vds is still VBC_CORE less the Vgs of the cascode, so the tail lost about 70 mV of margin.
The margins below come from operating points of a copy of ``benches/core.sp`` on the extracted
layout, with VBC held at the VBC_CORE that ldd_bias gives at each corner (ldd_bias alone,
schematic) and 100 uA or 125 uA into the VBN_CORE reference, which gives 16 mA and 19.3 to
19.8 mA (code 15).

.. list-table::
   :header-rows: 1

   * - Corner
     - VBC_CORE
     - Vds - Vdsat, 16 mA
     - Vds - Vdsat, code 15
   * - tt
     - 1.143 V
     - 57 mV
     - 13 mV
   * - ss_cold
     - 1.157 V
     - 50 mV
     - 14 mV
   * - ss_hot
     - 1.206 V
     - 51 mV
     - -1 mV
   * - ff_cold
     - 1.085 V
     - 84 mV
     - 49 mV
   * - ff_hot
     - 1.111 V
     - 40 mV
     - -13 mV

The bias mirrors are held at least 50 mV into saturation, and at code 15 the tail keeps that
margin at no corner. On the schematic with the L = 0.3 um tail the same decks gave at least
78 mV at both currents. With VBC_CORE 80 mV higher the extracted decks give at least 54 mV at
code 15 at every corner, and the cascode stays at least 132 mV into saturation. VBC_CORE is set
in ldd_bias, and it was raised there by about 100 mV (``Mvbc_core_diode`` narrowed to W = 0.75 um).
At code 15 the core tail now keeps at least 68 mV and its cascode at least 53 mV over the five
corners (``make bias-margins`` at d9d61fc, schematic, table in ``doc/bias_margins.rst``).

Strong-inversion pfet mirror starved the gain stage at ss_cold
--------------------------------------------------------------

The first matched bias ran every mirror at a gm/Id near 5 per volt. The pfet_01v8 threshold is
1.12 V at ss and -40 C, so the pfet diode at 1.6 mA needed 1.30 V of Vsg and left only 0.41 V of
VDD18 at 1.71 V for the nfet copy and its cascode, which need about 0.53 V at that gm/Id. The
cascode of the copy sat 65 mV into triode and the copy read 13% low. The low-threshold pfet
(pfet_01v8_lvt, 0.66 V at ss_cold) gave the nfets room but has 0.20 V of threshold at ff, 85 C,
where its Vsg of 0.50 V cannot hold both the pfet and its cascode in saturation. The mirror keeps
the standard pfet in moderate inversion with a large area (units of W = 72 um, L = 0.75 um) and
runs the nfet pair at a gm/Id near 8 per volt, so that the nfet copy needs about 0.38 V.
Operating points of ldd_bias alone with lumped loads at the five corners, scratch decks.

Cascode gate of the gain stage waited for its own output
--------------------------------------------------------

vcn is fed by a pfet unit on pgate, and pgate falls only once the 16x copy conducts through its
cascode on vcn. At ss_cold the lvt follower that lifts vcn during fast charge reached only 0.76 V,
the copy stayed off for 35 ns, and the lines then overshot by up to 70%. A pfet pull-up on the
inverted FC lifts vcn within 0.5 ns and a 9x copy of its diode, switched in with FC, holds it near
its level.

VBN_CORE charged past its level before VBC
------------------------------------------

The reference diode of VBN_CORE was cascoded by VBC, which takes 5 to 10 ns to charge its 2.3 pF
with the cascode gates of every block. The DAC, on the fast pgate line, charged VBN_CORE to
1.53 V meanwhile, and when VBC_CORE rose the core tail drew 36 mA (bias bench, tt, schematic).
On vcn the diode came up early but with 0.21 V of Vds at ss_cold, 25 mV into saturation, and the
core current read 5% high. The diode's cascode now has a gate line of its own, ``vcn_core``, from
a unit on pgate into a diode at the density of the VBC_CORE diode, lifted and held during fast
charge like vcn. The core current is within 0.9% of 16 mA at the five corners (ldd_bias alone).

Fast VBN path overshot while VBC was low
----------------------------------------

The 4x fast diode of VBN was cascoded by VBC, like the main one. With VBC still low during fast
charge the fast diode did not conduct, VBN rose to 1.26 V (+48%) and the ldd_gdrv sinks pulled
the T2 gates to 2.06 V with the core still off, so a core device saw 2.01 V at wake-up (wake, tt).
The fast diodes of VBN and VBC are now diode-connected devices of their own behind their FC
switches, with no cascode, so they hold their line whether VBC is up or not.

Fast diodes pulled below VSS at power-down entry
------------------------------------------------

With the fast diodes' gates on their lines, the fall of the line at power-down entry coupled the
switched drain below VSS, and the hold device on ``vcn_fast_top`` saw 1.996 V across gate and
drain (pdown, ff_hot, VDD18 1.89 V). Made diodes of their own, the fast diodes of VBN and VBC
then held their lines only through their switches' resistance, VBN stood high during fast charge,
and a core device saw 2.26 V at wake-up (eye, ss_cold). Their gates are back on their lines, and
each switched drain is now tied to its own line, not to VSS, by a switch on the inverse of EN, so
the node follows the line's fall at entry and the tie sees no voltage.

Input switch leaked its reference trickle
-----------------------------------------

A pfet in parallel with the lvt input switch, added while ref_top sat near 0.96 V, leaked about
0.35 uA from IREF into ref_top at ff, 85 C with VDD18 at 1.89 V, and IREF in power-down rose to
1.15 uA against its limit of 1 uA (pdown, ff_hot). At the final sizing ref_top is 0.84 V at
ss_cold and the lvt switch alone drops 16 mV, so the pfet was removed.

Core current mismatch near 1%
-----------------------------

The first sizing gave 1.00% (one sigma) of core current over 30 fixed-seed samples of ldd_bias
alone at tt with lumped loads. Enlarging one pair at a time by 16 times its area split that
variance into 0.54% from the nfet pair, 0.69% from the pfet pair and 0.55% from the VBN_CORE
reference with the core tail. The nfet pair was doubled in area (W = 28 um, L = 2.3 um), the pfet
units grew from L = 0.5 um to 0.75 um, and the core tail and its reference went to L = 0.6 um.
The same 30-sample run gives 0.71%. With every block in place, 30 samples of the macro give 0.76%
of the modulation current at code 10 (``make mismatch-sigma`` at 83f4eaf, extracted ldd_core).

By the kit's threshold mismatch alone (Avt of 3.356 mV um for nfet_01v8 and 5.856 mV um for
pfet_01v8) and the gm/Id of each pair at tt (``make bias-margins``, code 15), the final sizing gives
the estimate below. The sampled figure is higher because the kit also draws a mismatch of the
current factor, and the cascodes and the split of the DAC into branches add their own.

.. list-table::
   :header-rows: 1

   * - Pair
     - Areas
     - sigma of Vt difference
     - gm/Id
     - sigma of current
   * - IREF diode, 16x copy
     - 64 um2, 1030 um2
     - 0.43 mV
     - 7.5 per V
     - 0.32%
   * - pfet diode, DAC at code 10
     - 1080 um2, 1080 um2
     - 0.25 mV
     - 11.1 per V
     - 0.28%
   * - VBN_CORE reference, core tail
     - 57.6 um2, 576 um2
     - 0.46 mV
     - 5.6 per V
     - 0.26%
   * - chain
     -
     -
     -
     - 0.50%

Bias lines follow the reference's own overshoot
-----------------------------------------------

The lines of the matched bias were judged by a block run of ldd_bias with its loads (``bias``
bench). At 28 ns after EN, where the normal wake-up releases mute, VBN and VBN_CORE are 1.3% and
1.9% high at tt and VBC 6% high, against 2%. The IREF current of the bench's reference source is
153 uA 1 ns after EN, 114 uA at 13 ns and 102 uA at 29 ns: its output device leaves triode when
the macro closes the reference path, and its gate line recovers over about 10 ns. The lines follow
it. VBC recovers slowest because its diode runs at 160 uA with 2.3 pF on it (4.8 ns at tt). With
fast charge ending 4 ns after EN, the pfet gate line of 16 pF has not fallen (1.6 mA of the copy
slews it in about 8 ns) and VBC_CORE has not started, so the lines are far from settled. Both rows
stand in ``signoff/pending``.

Cascode mid-nodes below VSS in power-down
-----------------------------------------

In power-down VBN and VBC are pulled to VSS, which turns off both the tail device and the cascode
of a tail, and the node between them is held by nothing. The fall of the two lines couples that
node below VSS through the gate capacitance of both devices. ``casc`` of ldd_predrv and
``tail_mid`` of ldd_gdrv were kicked to about -0.2 V at power-down entry, and 200 ns later they
were still at -0.18 V at tt, -0.22 V at ss_cold and -0.10 V at ff_hot with VDD18 at 1.89 V,
recovering by leakage alone over microseconds (pdown bench, ``signoff sim``, schematic). A node
left below VSS adds its depth to the voltage across its cascode at the next wake-up, which is how
a cascode once reached 1.98 V. Each of the two nodes now has a keep-alive from KEEP (W = 0.42 um,
L = 6 um), as the nodes of ldd_inbuf have, and ldd_predrv takes KEEP as a port. The kick at entry
is unchanged, but both nodes are back above -0.1 V within about 140 ns of the fall of EN, and
200 ns after it the lower of the two is ``casc`` at -0.074 V (ss_cold). In a burst each
keep-alive adds 40 to 48 nA to its tail (operating points of the device alone at the five
corners, with KEEP at its level in the burst).

in ldd_bias and has not been changed, so the tail's margin is open.

tail_mid of ldd_core below VSS in power-down
--------------------------------------------

In power-down VBN_CORE and VBC are pulled to VSS, and tail_mid, the node between the tail cascode
and the modulation tail, was left floating. The fall of the two gates couples it below VSS, and
the pdown bench read -0.105 V on it through power-down at ff_hot with VDD18 at 1.89 V, beyond the
-0.1 V that ``pdown.lowest_node_v`` allows. tail_mid now has a hold device on KEEP, as the nodes of
ldd_inbuf and ldd_gdrv have (``Mhold_tail_mid``, gate KEEP, drain tail_mid, source VSS). With
tail_mid below VSS it conducts from VSS and pulls the node back.

A hold of W = 0.42 um and L = 6 um was too weak for the size of tail_mid and took 0.9 us to bring
it back above -0.05 V at tt. The hold is now 0.84/1.05 um, twice the core's keep-alive device.
In a burst, with tail_mid near 0.4 V, it takes 0.26 uA from the tail at tt and 0.76 uA at ff_hot,
less than 0.005 percent of the 16 mA. The figures below come from a copy of ``benches/core.sp``
with one core, its P side on, in which VBN_CORE, VBC and VBN fall from 0.9 V, 1.25 V and 0.85 V to
0 in 1 ns and KEEP is held at 0.6 V. Times are counted from the start of the fall, and ff_hot is
ff at 85 C with both supplies 5 percent high.

.. list-table::
   :header-rows: 1

   * - Hold
     - Netlist
     - Corner
     - Lowest
     - 200 ns after the fall
     - Back above -0.05 V
   * - none
     - schematic
     - tt
     - -0.163 V
     - -0.147 V
     - not within 2 us
   * - none
     - schematic
     - ff_hot
     - -0.144 V
     - -0.092 V
     - 850 ns
   * - 0.42/6 um
     - schematic
     - tt
     - -0.161 V
     - -0.112 V
     - 916 ns
   * - 0.42/6 um
     - schematic
     - ff_hot
     - -0.143 V
     - -0.072 V
     - 356 ns
   * - 0.84/1.05 um
     - schematic
     - tt
     - -0.162 V
     - -0.032 V
     - 126 ns
   * - 0.84/1.05 um
     - schematic
     - ff_hot
     - -0.144 V
     - -0.012 V
     - 71 ns
   * - none
     - extracted layout
     - tt
     - -0.111 V
     - -0.084 V
     - not within 2 us
   * - none
     - extracted layout
     - ff_hot
     - -0.091 V
     - -0.054 V
     - 320 ns
   * - 0.84/1.05 um
     - extracted layout
     - tt
     - -0.110 V
     - -0.029 V
     - 89 ns
   * - 0.84/1.05 um
     - extracted layout
     - ff_hot
     - -0.090 V
     - -0.011 V
     - 28 ns

The lowest point is reached at the end of the edge and hardly depends on the hold, because it is
set by the charge that the falling gates couple into the node. Even a 100/0.15 um hold, which
takes 57 uA in a burst, leaves -0.112 V at tt (schematic). The pdown bench's window after
power-down entry begins 200 ns after EN falls, and there the hold keeps tail_mid above -0.05 V.
At ss_cold with KEEP at 0.745 V, the level of the keep-alive diode (0.5/1.05 um) at 0.66 uA and
-40 C, tail_mid is at -0.006 V 200 ns after the fall (schematic). The pdown bench itself has not
been rerun on the new core.

A conditional netlist voided the kit's parameters
-------------------------------------------------

The first fixture chose between its own IMOD sources and those of a deck with ``.if (imod >= 0)``.
With that block in the netlist, ngspice no longer found the kit's own parameters (``crdlp1``,
``cp1f`` and the rest of the capacitor and resistor models) and stopped before the operating point
(imod bench at tt). The fixture now always drives the pins at code ``imod``. The imod bench holds
those sources at code 0 and sets each code by a current into each pin's 50 ohm, so every pin still
sees a 50 ohm source at the VDD18 level.

The first code of the sweep read the wake-up's tail
---------------------------------------------------

With code 0 held from EN to 64 ns and averaged from 56 ns, it read 0.089 mA above its settled
value at tt (16.272 mA against 16.183 mA, before IMOD was wired into ldd_bias, when every code
gave the code-10 current). The tails were still settling from the wake-up, so the first step
would have read 0.08 mA short. The sweep now starts at 96 ns, where code 0 reads within 1 uA of
its settled value.

Fast-charge source's drain floated above VDD18
----------------------------------------------

Between bursts the drain of the fast VBN source sat between its cut source (gate on pgate at
VDD18) and its open pfet switch, and rose to 2.008 V at ss_hot with VDD18 at 1.89 V, which put
2.008 V across the switch (wake and pdown, ss_hot). The drains of both fast sources are now held
at VDD18 by a pfet on EN in power-down. Holding them at their line instead left them at VSS, and
the fall of the switch's gate at wake-up kicked them below VSS, putting 2.22 V across the source
(pdown, ss_cold, VDD18 1.89 V).

Fast diode's drain lifted to 3.4 V at wake-up
---------------------------------------------

The 9x diode that holds vcn during fast charge had its gate on vcn and its drain behind a switch.
Between the fall of EN's inverse, which opens the drain's power-down hold, and the rise of the
switch's gate, the drain floated while vcn rose by 1.5 V in 0.5 ns through the strong pull-up,
and the large diode's overlap capacitance lifted it to 3.38 V (eye, tt). The diodes of vcn and
vcn_core are now diode-connected on their own drains, which clamps the node at a Vgs. The fast
diodes of VBN and VBC keep their gates on their lines, whose slower rise gives no such lift.

Release of fast charge kicked VBN up
------------------------------------

At the end of fast charge the 4x diodes of VBN and VBC were cut by FC and their sources by its
inverse, one gate delay later. For that delay the fast source of VBN, about 1.6 mA, charged the
3.2 pF line with nothing to sink it, and VBN rose by about 0.08 V at ss_cold. The ldd_gdrv sinks
then pulled the T2 gates down with the core tail still off, and T2 saw 1.96 V (eye, ss_cold). The
diodes' switches now take a second inverter, ``fc_late``, so the sources are cut first.

Core tail started 10 to 20 ns after the ldd_gdrv currents
---------------------------------------------------------

VBC_CORE follows a replica of a VBN tail unit through its own pfet mirror. Drawn with the matched
chain's units of L = 0.75 um, the mirror's gate line held about 5 pF against the replica's
160 uA and slewed for tens of nanoseconds, so the core tail started 9 to 18 ns after the
ldd_gdrv currents (bias bench, fast charge ending 12 ns after EN). For that time the ldd_gdrv
sinks hold the T2 gates down with no tail current, and the T2 drains stand off more than they do
in a burst. The VBC_CORE mirror needs no matching area, so its devices are now at L = 0.3 um, the
replica carries 320 uA and the VBC_CORE source 1.28 mA. The core tail starts 2.5 to 5.6 ns after
the ldd_gdrv currents.

Switches of the DAC's unset bits floated in power-down
------------------------------------------------------

With the cascode of a branch off in power-down and its switch open, the drain between them was
left to leakage and rose to 1.92 V at tt with VDD18 at 1.8 V (wake, tt), which would cross the
rating with VDD18 at 1.89 V. Every DAC switch is now opened in power-down by a NAND of its bit and
EN, and every drain is held at VDD18 by a pfet on EN. The first NAND put its bit's nfet at the
output and its stack node's hold then drew 130 uA from VDD18 for each set bit in power-down (the
model's power-down operating point, tt). EN's nfet is now at the output, so the hold only ties the
stack node that EN's nfet isolates.

Exported deck on the models of the wrong width
----------------------------------------------

The export's wake-up deck in plain ngspice stopped with "could not find a valid modelname" on
the 1440 um pfet diode of ldd_bias, because without ``ngbehavior=hsa`` ngspice bins a
multi-finger device by its total width and no bin reaches past 1010 um. With the pfet diode in
two halves the deck ran, but every other multi-finger device still took the bin of its total
width, and the muted output read 0.61 V against 0.15 V with per-finger binning. The export's test
and the README now run the deck with ``-D ngbehavior=hsa``, which the kit's own start-up file
sets.

Muted output during fast charge
-------------------------------

With the fast sources of VBN and VBC drawn at L = 0.3 um in the width ratio of the normal
branches, they delivered about 40% more than four times the normal current, and during fast
charge VBN and VBC stood 10% and 12% above their levels. The CML blocks then passed more of the
data through mute, and the muted differential output of the export's wake-up deck rose to
0.251 V against the test's bound of 0.25 V (tt, per-finger binning). The fast sources are now
drawn for four times the normal current at tt (W = 384 um and 100 um). With the final ldd_bias
the deck reads 0.164 V (``ngspice -D ngbehavior=hsa -b benches/export_wake.sp`` at 83f4eaf).

The export and the model benches failed in a checkout whose path has capitals
-----------------------------------------------------------------------------

``make export`` refused a path with capital letters, because ngspice lowers the case of the
arguments of d_cosim. A clean clone under ``mktemp -d`` (``/tmp/tmp.0zmLEDw4yB/clean``) has such a
path, so the three tests of ``tests/test_export.py`` errored at setup and ``.ci/run`` stopped at
``make test`` (317 passed, 3 errors). Earlier CI runs passed only because their clones sat under
lower-case paths. The export now names the model from the project's root where its absolute path
holds capitals, states in its first lines that ngspice must then run in that root, and still
refuses a model whose path from the root holds capitals.

With the export mended, a clean clone under ``/tmp/tmp.X3G6AjY5cZ`` passed ``make test`` and then
stopped in the model bench. Its wrapper named the model by the project's absolute path, Icarus
could not open the lowered path, and the transistor deck at tt waited without end on a futex with
no CPU time. The model benches now name the model through a lower-case link to the project in their
run folder, as signoff does for the other benches, and a deck whose log holds Icarus's "Unable to
open input file" fails.

The first burst after supply-up woke late
-----------------------------------------

The wake bench starts from the settled power-down, so no run had ramped the supplies from zero.
After supply-up the reference's gate line is parked through the 1.7 Mohm trickle resistor, and a
first EN 160 ns after supply-up woke in 67.3 ns at tt, with a T2 of ldd_core at 2.02 V
(``signoff sim sweeps/startup.toml startup --corner tt --at wait=160e-9`` at aab44f2, ldd_core
extracted, the other blocks as schematics). The circuit is kept, because the first burst is not a
wake-up between bursts. The datasheet keeps EN low for 10 us after supply-up, and ``make startup``
holds the wake-up at the end of that wait at ss_hot, where the line settles slowest. The deck's
first settling measure took the last 20 mV crossing of the whole run, which fell after EN. It now
stops at EN.
