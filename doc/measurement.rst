Measurement
===========

Vetrace measures every arc in its own ngspice runs of the prepared netlist (see the netlist guide), with the
device models of ``libs.tech/combined/sky130.lib.spice`` at the corner's section. This release measures the OUT
to PAD data arc of sky130_fd_io__top_gpiov2 in push-pull mode and the PAD capacitance with the driver off.

Decks
-----

Each deck in ``decks/`` is a SPICE template with ``{name}`` fields. It sets the supplies and the static pins of the
mode, drives one pin and loads the PAD.

.. list-table::
   :header-rows: 1

   * - deck
     - driven pin
     - PAD load
     - measured on PAD
     - Liberty group
   * - decks/data_to_pad.sp
     - OUT rises, then falls one edge window later
     - capacitor of index_2 less the PAD capacitance
     - delay and slew of both edges
     - combinational, cell_rise, rise_transition, cell_fall, fall_transition
   * - decks/pin_cap.sp
     - PAD ramps from the lower to the upper slew level in 10 ns, OE_N high
     - the ramp source itself
     - charge over swing, and AC at seven bias points across the swing
     - capacitance on PAD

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
the same pad and corner, and no table of that file. The percentages apply to the rails of each pin's own domain,
OUT on VCCHIB and PAD on VDDIO. The input is a straight ramp whose lower-to-upper slew time, divided by
slew_derate_from_library, equals the index_1 value.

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

The slew bends sharply below 2.5 pF, so the light end has the densest points. After the grid, each run also
simulates the point halfway between every pair of loads at the first transition, and one point between points in
both axes in the last interval. The library is written only when every one of these runs lies within 5 percent or
2 ps of the table's linear interpolation. Otherwise the arc is left out and named in
``build/lib/CORNER/PAD.missing``.

Failures
--------

A run that ngspice stops, a controlled exit or a measurement that finds no crossing fails its table point with the
message, and the arc is left out of the library and listed. No value is filled in.

Workers
-------

The stimulus list is built in a fixed order. Worker k of N takes every stimulus whose index modulo N is k, in its
own process, its own libngspice session (num_threads = 1) and its own folder ``build/runs/PAD/CORNER/MODE/wK``.
Each session loads the models and netlist once and changes the OUT source and the load with ``alter`` before each
``tran``. Results are merged in stimulus order, so the written library does not depend on N.
