Findings on the kit's views
===========================

The findings report tells a pad designer where the kit's Verilog and Liberty disagree with the simulation. For each
pad and corner, ``vetrace report`` joins three views of every measured delay at the SDF reference point.

.. list-table::
   :header-rows: 1

   * - view
     - where it comes from
   * - measured
     - the measured library, build/measured/CORNER/PAD.lib, looked up at the reference point
   * - Verilog
     - the delay the kit's Verilog model of the pad applies in the arc's state, from ``vetrace specify``'s per-state
       table
   * - kit
     - the kit's Liberty table of the same pin, related pin, timing_type and ``when``, at the same point and with
       the same index meaning

The reference point is read from the SDF beside the measured library, build/sdf/measured/CORNER/PAD.sdf. It is
0.01 ns input transition and 5 pF on the board unless ``vetrace sdf`` was given others. The report refuses a
``--transition`` or ``--load`` that differs from the SDF's point, and an SDF whose total load is not its board load
plus the written PAD capacitance. index_2 is the total PAD-net capacitance, so the measured PAD capacitance is added
to the board load, as in the kit's tables. A disable table is
measured without a load and is one-dimensional, so the kit's disable table is read at its lightest index_2. Each
error is the view's delay less the measured delay, in percent of the measured delay.

The report then applies the rules that need a measurement or a Liberty, and writes a histogram of the errors.
Findings on the kit's views are not required to be zero. The report shows them and fails only when a part of it
cannot be made.

Running the report
------------------

The main job, ``bash scripts/characterise.sh``, ends with ``vetrace report``. You run it alone on the libraries
already in ``build/`` with ``build/vetrace report``. The kit-median gate comes first (doc/measurement.rst), then
the sections of this guide. The report writes these files.

.. list-table::
   :header-rows: 1

   * - file in build/report/
     - contents
   * - PAD_CORNER.md
     - the kit-median gate, the per-state comparison, the findings, the states not measured and the histogram as a
       text table
   * - PAD_CORNER.csv
     - one row an arc and state: measured, Verilog and kit delay, the Verilog line and choice, the kit's ``when``,
       line and index_2, both errors and the notes on the Verilog view
   * - PAD_CORNER_findings.csv
     - one row a judgement of a rule, the silent ones too, with its verdict, line, state and message
   * - PAD_CORNER_histogram.png
     - the histogram plotted by gnuplot, with its data (.dat), script (.gp) and gnuplot's log beside it
   * - PAD_CORNER_points.csv
     - every measured table point against the kit's, the points of the kit-median gate

The Verilog view
----------------

The Verilog view of an arc is the per-state delay of doc/verilog.rst. The measured ``when`` sets the condition
inputs, the least delay of the paths whose condition holds applies, else the ifnone path, else no path. The delay is
multiplied by the module's time unit from its ```timescale``. A module without one has no unit and the report fails.

.. list-table::
   :header-rows: 1

   * - Verilog choice
     - meaning
   * - path
     - a path whose condition holds gives the delay
   * - ifnone
     - only the ifnone path gives it
   * - gate
     - no path applies, and the constant gate, assignment or net delays along the nets give the delay
   * - none
     - no path applies, so the row has no Verilog error
   * - open
     - the ``when`` does not set an input that a condition reads, so the row has no Verilog error

A simulator applies the larger of a path's delay and the distributed delays along it, IEEE 1364-2005 section 14.4.
The view follows the gates and continuous assignments from the path's source to its destination and sums their
constant delays, and the net delays of the nets between, taking the largest chain. The edge follows each gate.
buf, and, or and the data input of bufif keep it. not, nand, nor and the data input of notif turn it. Any other
input, a three-state control among them, takes the larger of rise and fall. The view takes the larger of that sum
and the path. A delay on the chain that is not constant, as the kit's ``#slow_delay``, is not summed, and the row
carries a note that a larger delay may apply. Where no chain of gates joins the source to the destination, as when a
module instance lies between, a constant delay on the destination itself is taken as lying on the path. Instances
of modules and user primitives are not followed.

Rules
-----

Each rule gives one judgement a path, check or state: it fires, stays silent, or is not judged. A finding names the
file, the line, the state and the values. The report lists the findings and the judgements that could not be made in
Markdown, and every judgement in the findings CSV.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - rule
     - fires when
   * - rise_fall_swapped
     - In a state with a measured 01 and 10, the exchanged pair fits the Verilog pair clearly better than the straight
       pair, once one common scale is fitted to each (finding R19).
   * - turn_off_missing
     - A path gives one or two values and can reach Z (findings R13 and R18). It can reach Z when a three-state arc
       from its source was measured in a state its condition allows, or when its destination's three_state in a
       Liberty turns with its source in such a state. A push-pull path needs only two values.
   * - turn_off_slot
     - In a state with two or more measured 0Z, Z1, 1Z and Z0 delays, exchanging two of them fits the Verilog's
       expanded six values clearly better, with one common scale. A path of one or two values is not judged here,
       since turn_off_missing judges it.
   * - setup_hold_order
     - A ``$setup``, ``$hold`` or ``$setuphold`` names as its reference the pin that the Liberty's constraint arc
       constrains, and as its data that arc's related pin, and no arc of the Liberty states it the other way (finding
       R13). A check that the module also states with the pins exchanged, in a check of the same kind, is not a
       swap. A check that no constraint arc relates is not judged. The finding cites the arc of the check's own
       kind, setup for ``$setup`` and hold for ``$hold``, and says so when the Liberty has only the other kind.
   * - mixed_delays
     - A gate, assignment or net delay drives the destination of a specify path, or lies on the gates between a
       path's source and destination. The finding says a simulator applies the larger of the path and the delays
       along it, and says when the delay is a run-time variable and so not constant (finding R16).

"Clearly better" is one margin for both fits. The misfit of an assignment is the root mean square of the log ratios
of the Verilog values to the measured ones, about the common scale that makes it least. An exchange fires when it
lowers the misfit by more than ln(1.10), 10 percent. For a rise and fall pair this means both the Verilog's and the
simulation's rise and fall differ by more than 10 percent, in opposite order. A zero delay fits no scale, so a rule
that meets one is not judged and says so.

Expansion to six values follows the Verilog rules: paths as in doc/verilog.rst, gates with two values taking the
smaller as turn-off and with Z1 from rise and Z0 from fall.

Rule cases
----------

tests/cases/rules/ holds one case a file set. NAME.v holds one module, NAME.expected lists the findings it should
give as ``RULE LINE`` lines, and NAME.lib and NAME.measured give a Liberty and measured delays when the case needs
them. A measured line is ``SOURCE DESTINATION SLOT VALUE_NS [NAME=0|1 ...]``, with the state after the value.

.. list-table::
   :header-rows: 1

   * - rule
     - fires on
     - silent on
   * - rise_fall_swapped
     - rise_fall_swapped, the finding R19 pair a third slower and swapped; parameter_condition, specparam_condition
       and parameter_and_input, where a constant at 0 leaves the ifnone pair; gate_upstream, where a gate ahead of
       the destination gives the larger pair; gate_upstream_path_larger, where the path's pair is the larger
     - rise_fall_straight, push_pull
   * - turn_off_missing
     - turn_off_missing (Liberty three_state), turn_off_measured (measured disable), turn_off_allowed
     - turn_off_three_value (finding R18), turn_off_excluded, push_pull
   * - turn_off_slot
     - turn_off_wrong_slot, 0Z and Z1 exchanged
     - turn_off_right_slot, turn_off_slow_model (twice as slow), turn_off_three_value
   * - setup_hold_order
     - setup_swapped
     - setup_order, setup_both_directions
   * - mixed_delays
     - mixed_constant, mixed_variable, gate_upstream, gate_upstream_path_larger
     - every other case

``build/vetrace rules`` runs every case of tests/cases/rules and exits 1 when a case gives other findings than it
expects. A case that misses passes only while signoff/pending lists it as ``miss:rules:NAME``, and a listed case
that matches fails, so the row is dropped. CI runs it as the stage "rule cases". The unit tests run the same cases,
and the kit's gpiov2 block as a case on which turn_off_missing and setup_hold_order stay silent.

The planted fault setup_arguments_swapped exchanges the arguments of the ``$setup`` in the case setup_order with
tests/faults/setup_arguments_swapped.patch. ``build/vetrace rules`` then prints
``unexpected setup_hold_order at line 8`` with the reference and data it read, and fails.

Limits of this release
----------------------

- The measured rules see the characterised states only. In the CI sample that is DM = 110 with SLOW = 0, and the
  report lists every Verilog state with a path that no measurement covers.
- A swap between two values whose measured delays differ by less than 10 percent cannot be told from a model that
  is slightly off, and is not reported. The measured OUT rise and fall of gpiov2 differ by about 2 percent.
- The order rule judges the pins of a check, not its edges.
- The kit's gpiov2 model gives 0 on every path, so its rise and fall and its slots are not judged, and each of its
  delays is 100 percent below the measurement.
