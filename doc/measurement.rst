Measurement
===========

Vetrace measures every arc in its own ngspice runs of the prepared netlist (see the netlist guide), with the
device models of ``libs.tech/combined/sky130.lib.spice`` at the corner's section. This release measures three
arcs of sky130_fd_io__top_gpiov2 in push-pull mode, the OUT to PAD data arc and the OE_N to PAD enable and disable
arcs, with the capacitance of PAD, OUT and OE_N and the release of PAD with the driver off.

Decks
-----

Each deck in ``decks/`` is a SPICE template with ``{name}`` fields. It sets the supplies and the static pins of the
mode, drives one pin and loads the PAD. A session loads a deck once and changes its sources with ``alter``.

.. list-table::
   :header-rows: 1

   * - deck
     - run
     - driven pin
     - PAD load or pull
     - measured
     - Liberty
   * - decks/data_to_pad.sp
     - one per grid point
     - OUT rises, then falls one edge window later
     - capacitor of index_2 less the PAD capacitance
     - delay and slew of both PAD edges
     - combinational cell_rise, rise_transition, cell_fall, fall_transition
   * - decks/enable.sp
     - one per grid point
     - OE_N falls once, into two pads, one with OUT high and one with OUT low
     - on each pad a capacitor of index_2 less the PAD capacitance, and a switch that holds PAD at the other rail
       until 0.44 ns before OE_N moves
     - delay and slew of both PAD edges, as for the data arc
     - three_state_enable cell_rise, rise_transition (Z to 1), cell_fall, fall_transition (Z to 0)
   * - decks/disable.sp
     - one per input transition
     - OE_N rises once, from two pads, one with OUT high and one with OUT low
     - the kit header's three_state_pulldn_res or three_state_pullup_res (1 kOhm) to the other rail, no capacitor
     - turn-off delay and slew under the pull
     - three_state_disable cell_rise, rise_transition (0 to Z), cell_fall, fall_transition (1 to Z)
   * - decks/pin_cap.sp
     - PAD ramp and seven AC points
     - PAD ramps from the lower to the upper slew level in 10 ns, OE_N high
     - the ramp source through 1 mOhm
     - charge over swing, and AC capacitance at seven bias points across the swing
     - capacitance on PAD
   * - decks/pin_cap.sp
     - PAD release
     - the far end of the pull steps between the VDDIO rails, OE_N high, OUT low then high
     - the kit header's three_state_pullup_res (1 kOhm)
     - time for PAD to come within 10 percent of the rail
     - none, this is the float check
   * - decks/pin_cap.sp
     - OUT ramps
     - OUT ramps up and down between the slew levels of VCCHIB in 10 ns, OE_N low
     - none, the PAD source is cut off by 1 GOhm
     - charge over swing of each ramp
     - capacitance on OUT, the mean of both ramps
   * - decks/pin_cap.sp
     - OE_N ramps
     - OE_N ramps up and down between the slew levels of VCCHIB in 10 ns, with OUT low and then high
     - none, as for OUT
     - charge over swing of each ramp
     - capacitance on OE_N, the mean of the four ramps

The static pins of the push-pull mode are held as follows.

.. list-table::
   :header-rows: 1

   * - pin
     - level
   * - DM[2], DM[1]
     - VCCD
   * - DM[0], SLOW
     - 0
   * - ENABLE_H, HLD_H_N, ENABLE_VDDA_H
     - VDDIO
   * - ENABLE_VDDIO
     - VCCD
   * - ENABLE_INP_H, ENABLE_VSWITCH_H, INP_DIS, HLD_OVR, IB_MODE_SEL, VTRIP_SEL, ANALOG_EN, ANALOG_POL, ANALOG_SEL
     - 0

Thresholds
----------

You never set a threshold by hand. Vetrace reads input_threshold_pct_*, output_threshold_pct_*,
slew_lower_threshold_pct_*, slew_upper_threshold_pct_* and slew_derate_from_library from the kit's Liberty header of
the same pad and corner, and no table of that file. It also reads three_state_pullup_res and three_state_pulldn_res
for the pull of the float check. The percentages apply to the rails of each pin's own domain, OUT and OE_N on VCCHIB
and PAD on VDDIO. Each input edge is a straight ramp whose lower-to-upper slew time under that edge's own thresholds,
divided by slew_derate_from_library, equals the index_1 value. The rise ramp takes the rise thresholds and the fall
ramp the fall thresholds.

Delay and slew
--------------

The delay runs from the input's threshold crossing to the first crossing of PAD's output threshold in the edge's
direction. The slew runs from the last crossing of the lower level before that point to the crossing of the upper
level after it (upper to lower for a fall). Within the edge's window, which for the rise ends where the fall input
starts, both crossings must fall, and PAD must then stay on its side of the delay level and of the slew end level.
A glitch through the delay level ahead of the real edge, a droop back across the slew end level, or an edge that ends
after its window fails the point. Each edge window is 6 ns, plus 0.3 ns per pF of index_2, plus twice the input
ramp. With SLOW = 1 it is 40 ns longer, since PAD's edges there are limited by the driver's slew control.

Enable arc
----------

The enable arc is measured like the data arc, with OE_N as the input and the same total-capacitance grid. Before
OE_N moves, a switch (1 Ohm on, 1 TOhm off) holds PAD at the rail opposite the one it is driven to. Its control falls
from 1 V to 0 in 0.1 ns, starting 0.5 ns before the OE_N edge starts. The switch model (vt 0.5 V, vh 0.1 V) opens
when the control falls below vt less vh, 0.4 V, so PAD is let go 0.44 ns before the OE_N edge starts. The driver alone then charges the whole load, and the delay runs from OE_N's
input threshold to PAD's output threshold.

The enable and disable decks each hold two instances of the pad, one for each PAD edge, that share OE_N. Both
start from the operating point, and OE_N moves once. A pad that is disabled and enabled again within one run
carries an internal node that settles over tens of ns. In a probe run the 0 to Z delay at 0.01 ns came out
1.347 ns with 8 ns between the re-enable and the turn-off, 1.412 ns with 30 ns, and 1.487 ns from the operating
point in the hand-written deck.

Turn-off method
---------------

A driver that turns off does not move PAD by itself, so the disable arc is measured under a pull. The driver holds
PAD at one rail, and 1 kOhm, the kit header's three_state_pullup_res and three_state_pulldn_res, ties PAD to the
other rail. No load capacitor is added, so PAD moves with its own capacitance.

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
   * - delay
     - OE_N crossing its input threshold (50 percent of VCCHIB)
     - PAD having moved 10 percent of the VDDIO swing from its driven level
   * - transition
     - PAD crossing the slew lower level (20 percent) for 0 to Z, the upper level (80 percent) for 1 to Z
     - PAD crossing the other slew level, under the pull

Both figures are one-dimensional in input transition, so each disable table has index_1 alone. The transition is
always measured, never written as zero. PAD's driven level is read at the start of the window and must lie beyond
the slew start level. A PAD that has not settled there fails the point. Liberty's cell_rise of a disable arc is the
0 to Z delay, with the pull up, and cell_fall the 1 to Z delay, with the pull down.

A linear capacitance C pulled through R moves from 20 to 80 percent of the swing in ln(4) R C. ``vetrace
check-disable`` compares each measured transition with that figure, with C the written PAD capacitance and R the
pull of the edge, three_state_pullup_res for 0 to Z and three_state_pulldn_res for 1 to Z. It fails when the two
differ by more than a factor of 1.5 either way.

Disable against the kit
-----------------------

At 0.01 ns and its lightest index_2 (1.127 pF) the kit gives 2.301 ns for the 0 to Z delay (cell_rise) and
2.278 ns for 1 to Z (cell_fall), against 1.486 and 1.251 ns measured here. The kit does not state its turn-off
method. ``vetrace disable-study`` looks for the cause. It runs the disable deck at 0.01 ns twice in one session, once
as characterise does and once with 0.4825 pF added on each PAD, which brings the measured PAD capacitance of
0.6347 pF up to the kit's 1.117 pF. For each run it gives the delay from OE_N's input threshold to PAD having moved
a share P of the VDDIO swing, and the share at which each edge reaches the kit's value. It writes
``build/study/disable/disable_study.txt``. It is a study, not a gate, and CI does not run it.

The figures below come from one run of ``vetrace disable-study`` on the build of this release, which took 3 min
27 s in one session with one thread.

.. list-table::
   :header-rows: 1

   * - P (percent)
     - 0 to Z (ns)
     - 1 to Z (ns)
     - 0 to Z, 0.4825 pF added (ns)
     - 1 to Z, 0.4825 pF added (ns)
   * - 1
     - 1.395
     - 1.163
     - 1.408
     - 1.186
   * - 10, the written delay
     - 1.486
     - 1.251
     - 1.546
     - 1.317
   * - 30
     - 1.621
     - 1.418
     - 1.800
     - 1.609
   * - 50
     - 1.839
     - 1.644
     - 2.183
     - 2.002
   * - 70
     - 2.220
     - 2.003
     - 2.851
     - 2.630
   * - 90
     - 3.060
     - 2.921
     - 4.178
     - 4.144
   * - share that reaches the kit's value
     - 72.3
     - 77.8
     - 54.6
     - 60.3

Each kit value is reached at some share of the swing, but the two edges need shares 5.5 to 5.7 points apart, so no
one PAD threshold gives both. The kit's tables are flat in load. At 0.01 ns they change by at most 5.3e-5 percent
from 1.127 to 90.3 pF and rise by 2.86 percent (cell_rise) and 4.82 percent (cell_fall) at 551.117 pF. A 1 kOhm
pull moves 551.117 pF by 1 percent of the swing in R C ln(1 / 0.99), 5.54 ns, so a delay that a pull has to carry
through the load cannot stay within 0.11 ns of its unloaded value there. The kit's disable delay therefore does not
follow PAD under a pull and a load, and its threshold cannot be found from PAD alone. The method and the gate stay
as they are, and the disable arc is measured and not released (see Kit comparison and release).

Grid
----

index_1 is the input transition in ns. index_2 is the total capacitance on the PAD net in pF, the PAD's own
capacitance included, as in the kit's tables. Each point is simulated with an external capacitor of index_2 less
the PAD capacitance, so the lightest index is the PAD capacitance plus 0.01 pF.

.. list-table::
   :header-rows: 1

   * - grid
     - index_1 (ns)
     - index_2 above the lightest point (pF)
   * - ci
     - 0.01, 0.75, 1.5
     - 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45
   * - full
     - 0.01, 0.5, 1.0, 1.5
     - 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45, 65, 90, 130, 190, 270, 380, 551.117

The disable arc takes index_1 alone. The slew bends sharply below 2.5 pF, so the light end has the densest points. After the grid, each run also
simulates the point halfway between every pair of loads at the first transition, and one point between points in
both axes in the last interval. The library is written only when every one of these runs lies within 5 percent or
2 ps of the table's linear interpolation. Otherwise the arc is left out and named in
``build/lib/CORNER/PAD.missing``.

Direct runs and the disable-table gate
--------------------------------------

``vetrace direct`` simulates one table of a written library again at one point and compares. You give the arc, the
table, the input transition and, except for the disable arc, the total PAD capacitance. The run passes within
5 percent or 2 ps of the value the library interpolates, and prints ``FAILED: wrong value`` and exits 1 otherwise.

.. code-block:: text

   build/vetrace direct --arc data --table cell_rise --transition 0.01 --load 5

``vetrace check-disable`` is the disable-table gate of CI. It reads the measured library, so it holds the disable arc
to its direct runs whether the arc is released or not. It simulates every disable table at the first grid
point, between the first two points and in the middle of the last interval, within the same 5 percent or 2 ps,
and compares the transitions with the hand RC figure above. It also runs the hand-written deck
``decks/check/disable_by_hand.sp`` once with batch ngspice and ``.meas`` lines, and compares its four values with
the written tables at 0.01 ns within the same bound. It writes ``build/check/disable/disable.tsv`` and
``build/check/disable/hand/hand_disable.tsv``, and exits 1 on a miss. The hand-written deck needs the prepared
netlist in ``build/netlist`` and runs for about 2 minutes.

Pin capacitance
---------------

The capacitance of a pin is the charge its source delivers over a ramp between the slew levels, divided by the
swing. The window of each ramp keeps 4 ns after it to settle. PAD's figure is checked in the same session against
the mean of seven AC runs across the same swing, and the run fails when the two differ by more than 10 percent.
OUT and OE_N are written as the mean of their ramps, and every ramp's own figure is kept in ``pins.tsv`` of the run
folder.

Float check
-----------

signoff's logic check cannot take PAD to a rail with the driver off (see ``signoff/pending``), so Vetrace shows
the floating PAD itself. With OE_N high in the characterised mode, the pull's far end steps from one VDDIO rail to
the other four times, twice with OUT low and twice with OUT high. For each step, PAD must come within 10 percent of
the rail it is pulled to and stay there to the end of the step's 10 ns window.

A linear capacitance C pulled through R comes within 10 percent of the rail in ln(10) R C. The settling time must
lie within a factor of 1.5 of that figure either way, with C the PAD capacitance by charge over swing of the same
run. The factor admits PAD's capacitance, which varies over the swing, and rejects a settling time off by a factor
of 2, as a driver still on or a pull of the wrong size would give. A run that fails the float check writes no
library.

Kit comparison and release
--------------------------

``vetrace characterise`` first writes every arc that passed its between points into the measured library,
``build/measured/CORNER/PAD.lib``. It then compares every measured delay and slew with the kit's table of the same
pad, corner, arc and ``when``, and releases into ``build/lib/CORNER/PAD.lib`` only the arc types whose median
absolute error is within the limit. ``vetrace report`` repeats the comparison on the measured library and writes the
report. Two alignments of the load index are computed.

.. list-table::
   :header-rows: 1

   * - alignment
     - kit read at
     - use
   * - equal index
     - the written index_2, total capacitance as the kit's tables are indexed
     - the gate
   * - equal board load
     - index_2 less the written PAD capacitance plus the kit's
     - reported beside the gate, since OpenSTA reads the kit's table this way for one ``set_load`` on PAD

The gate holds the median absolute error at equal index to 25 percent, both over all points and for each
timing_type on its own.

.. list-table::
   :header-rows: 1

   * - median over
     - past 25 percent
   * - all points of the pad and corner
     - ``vetrace report`` exits 1 and CI fails
   * - the points of one timing_type
     - the type is left out of the released library, named with its median in ``build/lib/CORNER/PAD.missing``,
       and needs the row ``arc:PAD/CORNER/TIMING_TYPE`` in signoff/pending

``vetrace report`` also checks the release. It exits 1 when a type that passes is not released or has a pending
row, or when a type that misses is released or has no pending row. The per-type gate exists because the whole
median can hide one type. The disable arc has 6 of the CI sample's 198 points, and a copy of the sample with every
disable delay 10 times larger still passes the whole median at 23.36 percent (KitMedianArcType tests).

A written disable table, which has no load index, is compared with the kit's disable table at the kit's lightest
index_2. The kit writes its disable transitions as a scalar 0, which is no measurement, so those tables are listed
and not compared. A kit arc whose ``when`` is not a conjunction of literals cannot be matched with a written arc, so
it is listed in the report as not compared.

The report in ``build/report/PAD_CORNER.md`` gives both medians, per table and per timing_type too, and both PAD
capacitances, and ``build/report/PAD_CORNER_points.csv`` gives every compared point. Written points outside the
kit's index range are listed and not compared, since the kit has no value there. The same report goes on with the
per-state comparison and the rules of doc/findings.rst.

Failures
--------

A run that ngspice stops, a controlled exit or a measurement that finds no crossing fails its table point with the
message, and the arc is left out of the library and listed. No value is filled in. ``vetrace characterise``
removes the libraries of an earlier run before it starts, so a failed run leaves none in ``build/lib`` or
``build/measured``.

Workers
-------

The stimulus list is built in a fixed order. Worker k of N takes every stimulus whose index modulo N is k, in its
own process, its own libngspice session (num_threads = 1) and its own folder ``build/runs/PAD/CORNER/MODE/wK``.
Each session loads the models and netlist once and changes the OUT source and the load with ``alter`` before each
``tran``. Results are merged in stimulus order, so the written library does not depend on N.

``vetrace bench`` times the first stimuli of the list once in one session and once in a fresh process each. It
refuses the figure when any stimulus of either way failed.

Every session takes ngspice's default linear solver. ``vetrace bench-solvers [--arc A]`` compares it with KLU
(the deck line ``.options klu``) on the first stimuli of one arc. It runs four sessions, default, KLU, KLU,
default, and reads which solver each analysis used from the session log. It says to adopt KLU only when every
measured delay and slew is within 0.1 percent of the default's and every KLU session is faster than every default
session, since a single pair of sessions differs by more than the gain on a busy machine. The data arc passed and
the enable arc did not, so the default stays (reports/ci_sample.rst).
