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
       until 0.5 ns before OE_N moves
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
OE_N moves, a switch (1 Ohm on, 1 TOhm off) holds PAD at the rail opposite the one it is driven to, and it opens
0.5 ns before the OE_N edge starts. The driver alone then charges the whole load, and the delay runs from OE_N's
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
check-disable`` compares each measured transition with that figure, with C the written PAD capacitance, and fails
when the two differ by more than a factor of 1.5 either way.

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

``vetrace check-disable`` is the disable-table gate of CI. It simulates every disable table at the first grid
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

Kit comparison
--------------

``vetrace report`` compares every written delay and slew with the kit's table of the same pad, corner, arc and
``when``. Two alignments of the load index are computed.

.. list-table::
   :header-rows: 1

   * - alignment
     - kit read at
     - use
   * - equal index
     - the written index_2, total capacitance as the kit's tables are indexed
     - the gate, which fails the run above 25 percent median absolute error
   * - equal board load
     - index_2 less the written PAD capacitance plus the kit's
     - reported beside the gate, since OpenSTA reads the kit's table this way for one ``set_load`` on PAD

A written disable table, which has no load index, is compared with the kit's disable table at the kit's lightest
index_2. The kit writes its disable transitions as a scalar 0, which is no measurement, so those tables are listed
and not compared.

The report in ``build/report/PAD_CORNER.md`` gives both medians, per table and per timing_type too, and both PAD
capacitances. Written
points outside the kit's index range are listed and not compared, since the kit has no value there.

Failures
--------

A run that ngspice stops, a controlled exit or a measurement that finds no crossing fails its table point with the
message, and the arc is left out of the library and listed. No value is filled in. ``vetrace characterise``
removes the library of an earlier run before it starts, so a failed run leaves none in ``build/lib``.

Workers
-------

The stimulus list is built in a fixed order. Worker k of N takes every stimulus whose index modulo N is k, in its
own process, its own libngspice session (num_threads = 1) and its own folder ``build/runs/PAD/CORNER/MODE/wK``.
Each session loads the models and netlist once and changes the OUT source and the load with ``alter`` before each
``tran``. Results are merged in stimulus order, so the written library does not depend on N.

``vetrace bench`` times the first stimuli of the list once in one session and once in a fresh process each. It
refuses the figure when any stimulus of either way failed.
