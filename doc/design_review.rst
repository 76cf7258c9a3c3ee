Design review
=============

This table keeps the findings of the design review of the plan (R1 to R16) and of the second reading of the plan
(R17 to R19). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row whose part is not built yet names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - Enable slew measured with the pull held through the OE_N edge is 10 to 11 percent slower than with the pull released.
     - high
     - The enable deck holds PAD at the other rail with a switch that opens 0.44 ns before OE_N moves, where its control passes vt less vh.
     - SwitchStimuli.EnableReleasesTheHoldBeforeOeNMoves and SwitchStimuli.HoldOpensWhereTheDeckSwitchTurnsOff; signoff's arcs items of the enable arc
   * - R2
     - A disable arc without a transition makes OpenSTA print Warning 1210.
     - high
     - The disable transition is measured under the 1 kOhm pull and written as a table.
     - LibertyWriter OpenSTA tests; sample_library_opensta on the committed sample; signoff's liberty check; the hand RC comparison of ``vetrace check-disable``
   * - R3
     - signoff does not simulate three_state_disable tables.
     - high
     - ``vetrace check-disable`` simulates every disable table at a grid point, between points and in the last interval, and fails CI beyond 5 percent or 2 ps.
     - DirectBound, DirectHand and DirectPull tests; ``vetrace check-disable`` in CI
   * - R4
     - PAD_A_NOESD_H and the PAD_A_ESD pins are tied to PAD, so a source on them would hold PAD.
     - high
     - These pins and AMUXBUS_A, AMUXBUS_B are ``bias = "open"`` in signoff/vetrace.toml.
     - signoff run of CI, whose logic note lists the bias
   * - R5
     - Without bias or ``legal`` signoff's logic walk leaves the characterised mode.
     - high
     - Static enables held by ``bias``, DM and SLOW limited by ``legal``, every ``when`` carries all mode terms.
     - signoff run of CI; the logic walk drives only OUT and OE_N with DM = 110, SLOW = 0
   * - R6
     - signoff's logic walk over all 19 signal inputs of gpiov2 cannot finish, and its weak pull for a floating output moves PAD only partly toward a rail.
     - high
     - R5 leaves OUT and OE_N as the only signal inputs, so the walk has 10 steps. signoff's pull still leaves PAD short of a rail with the driver off, so its two PAD items are 'tool:' rows, and the float check of ``vetrace characterise`` stands in. That check pulls PAD to each rail through the kit header's 1 kOhm with OE_N high and bounds the settling time by the measured PAD capacitance.
     - signoff run of CI (logic time in reports/ci_sample.rst); float check in ``vetrace characterise``; PinsRelease tests
   * - R7
     - An external-load index counts the PAD capacitance twice in OpenSTA.
     - medium
     - index_2 is total PAD-net capacitance, simulated with index_2 less the PAD capacitance. signoff attaches index_2 as an external capacitor, so its arcs items that fail are 'tool:' rows.
     - vetrace characterise (stimulus list); the CI stage "enable arc at signoff's points", which runs ``vetrace direct`` at signoff's enable points with the load in all; StaLoadRun.TotalIsLoadPlusPadCapacitance, where OpenSTA's report_dcalc prints total_output_net_capacitance as ``set_load`` plus the written PAD capacitance at 0.01, 1.85 and 5 pF
   * - R8
     - signoff's reference check does not judge sky130_fd_io cells.
     - high
     - The kit-median gate holds the median over all points and over each timing_type to 25 percent. The whole failing fails CI. A type failing is left out of the released library and named in signoff/pending.
     - KitMedian and KitMedianArcType tests, Release tests; ``vetrace characterise`` and ``vetrace report`` in CI
   * - R9
     - The kit median is at risk on the plain netlist.
     - high
     - Measured on the CI sample and reported.
     - reports/ci_sample.rst
   * - R10
     - Too few load points cannot hold 5 percent between points.
     - high
     - Load points placed from the measured curves, dense below 2.5 pF; the between-point runs gate the library.
     - vetrace characterise between-point runs, reports/ci_sample.rst
   * - R11
     - The session's gain was overstated, and ``alterparam`` with ``reset`` reloads the circuit.
     - medium
     - Stimuli change with ``alter``. ``vetrace bench`` times the same stimuli in one session and in a fresh process each, and refuses a slice in which any stimulus failed.
     - SpiceSession test (alter in one session); BenchSlice tests; the benchmark figure in reports/ci_sample.rst
   * - R12
     - signoff's arcs check and a fault that reruns it do not fit the budget.
     - high
     - Exact ``when`` and bias leave one side state; faults use own direct runs.
     - signoff time and the fault's time in reports/ci_sample.rst; the output_pmos_length_doubled [[fault]]; FaultScript tests
   * - R13
     - Turn-off and order rules fire on correct kit code.
     - medium
     - Turn-off required only where a path can reach Z, by a measured three-state arc or a three_state that turns
       with the source in a state the path's condition allows. Order judged against the Liberty's constraint arcs,
       and a check the module states both ways in the same kind of check is no swap.
     - FindingsKit.GpioBlockKeepsTurnOffAndOrderRulesSilent, on the kit's 32 paths and 53 setup and hold checks;
       the cases turn_off_excluded and setup_both_directions; ``vetrace report`` in CI
   * - R14
     - OpenSTA does not pair an sdf_cond that ends in a blank.
     - medium
     - sdf_cond and the SDF's COND are both the kit condition's source text with runs of blanks made one and none at
       either end. The SDF writer stops when the two differ.
     - SdfWriter.SdfCondOtherThanKitConditionFails; StaReadRun.SdfCondWithTrailingBlankDoesNotPair, where OpenSTA
       prints Warning 191 and leaves the OUT arc unannotated; ``vetrace read-sta`` in CI
   * - R15
     - Icarus drops COND and rejects a COND with a bit select; sio_macro does not elaborate.
     - medium
     - The playback slice writes each entry whose COND holds in the mode without COND and drops the others. A mode
       whose cut Icarus cannot elaborate, with errors in the cut alone, passes the playback only with a
       ``miss:playback:PAD`` row in signoff/pending that holds each of Icarus's messages (C36).
     - PlaybackSlice tests; PlaybackIcarus tests, which play a cut that does not elaborate with and without its row;
       ``vetrace playback`` in CI
   * - R16
     - ``#slow_delay`` cannot be evaluated; gpio_ovtv2 ships no Liberty.
     - low
     - Non-constant delays reported as such; gpiov2's header serves gpio_ovtv2.
     - The mixed_delays rule reports each of the six ``bufif1 #slow_delay`` gates on PAD as not constant, and the
       Verilog view notes them (case mixed_variable; ``vetrace report`` in CI). gpio_ovtv2 is not characterised, so
       its thresholds are not taken yet (review:R16).
   * - R17
     - Disable delays checked only against the deck that made them cannot catch a swapped 0Z and 1Z or a wrong OE_N threshold.
     - high
     - At one point per disable edge, the written Liberty and SDF slots are compared with a separate hand-written deck that shares no template or measurement code, with explicit initial PAD level, pull and crossings.
     - HandDisable tests, among them SdfSlotsJudgedLikeTables; the hand-written deck in ``vetrace check-disable`` in
       CI, for the Liberty tables and for the 0Z and 1Z slots of the measured SDF
   * - R18
     - The turn-off rule would report ``(OE_N => PAD) = (2, 3, 5)`` as missing its turn-off, though three values give 0Z and 1Z the third value.
     - medium
     - Each delay list is expanded to its six transitions by the Verilog rules first; turn-off is missing only for one or two values. A correct three-value tri-state path is a test case on which the rule stays silent.
     - The case turn_off_three_value, on which turn_off_missing and turn_off_slot stay silent;
       VerilogPerState.ExpandsOneToTwelveValues
   * - R19
     - A swapped rise and fall in a model uniformly slower than the simulation matches neither measured edge, so no swap is reported.
     - medium
     - One common scale factor is fitted between the Verilog pairs and the measured pairs, and a swap is reported when the exchanged assignment fits clearly better. A swapped pair uniformly slower than the measurement is a test case.
     - The cases rise_fall_swapped and rise_fall_straight; FindingsRiseFall tests, among them a case 1 percent past
       and 1 percent short of the 10 percent margin and unequal values in both orders

Changes after the review
------------------------

Later changes to the method get the same review. Each row gives the case the change guards against. Rows C9 to C13
come from reading the Verilog front end as built against its grammar, its error paths and the kit's file. Rows C14
to C23 come from the repairs of the second review, which re-ran CI and hand-written decks and fed hand-written inputs
to the parser. Rows C24 to C28 come from the SDF writer, the OpenSTA read and the Icarus playback, each seen in a run
of the tool it names. Rows C29 to C32 come from building the findings report. C29 was seen in the first run of
``vetrace report``, C30 in a hand calculation of the case turn_off_measured, and C31 and C32 by reasoning over the
rules as written. Rows C33 to C41 come from the third review, which ran Icarus 13 and OpenSTA on hand-written
inputs and a random mutation draw of the readers under the address and undefined-behaviour sanitizers. Each now has
the case or test it names. The five new rule cases of C33 and C34 were run on a build of the commit before the fix
and gave none of their expected findings there. Rows C42 to C46 come from building the timed path, the Yosys
mapping and the independent reader, which add the folder src/synth beside src/sta on the floor of the gates and a
contents file beside each written library. C42 was seen in the first run of ``vetrace timed-path``, C45 in a Yosys
run on a library with DM as plain pins, and C43, C44 and C46 come from reasoning over the OpenSTA report, the full
library and the contents file. Rows C47 to C58 come from the pad descriptions, the qualification table and the
floors of doc/layout.rst. C48 was seen in an OpenSTA read of a sio_macro arc written in Verilog names, C49 in the
first derivation of gpiov2's data arc, C55 in the first reading of sio_macro's and pwrdetv2's kit Liberty, and C57
in runs of ``vetrace bench-solvers`` and a CI sample written with KLU. The others come from reasoning over the change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - C1
     - The stand-in for signoff's logic items showed PAD following OUT with OE_N low, the opposite state of the items that fail, so a driver left on with OE_N high would pass.
     - high
     - The float check pulls PAD to each rail through 1 kOhm with OE_N high and OUT low and high, and bounds the settling time within 1.5 times ln(10) R C either way. A run that fails it writes no library.
     - PinsRelease tests; float check in ``vetrace characterise``
   * - C2
     - OUT and OE_N had no capacitance, so OpenSTA timed a core driver on OUT with no load from the pad.
     - medium
     - Both are measured by charge over swing in the characterised mode and written.
     - PinsRamp tests; LibertyWriter test read back in OpenSTA; signoff's arcs items capacitance/OUT and capacitance/OE_N
   * - C3
     - A glitch through the delay level ahead of the real edge gave a delay of 0.49 ns that was accepted.
     - high
     - A point fails when PAD crosses back over the delay level or the slew end level inside the edge's window, or when the edge ends after it.
     - MeasureGlitch and MeasureWindow tests
   * - C4
     - The kit median at equal index hides the PAD capacitance difference that OpenSTA sees for one ``set_load``.
     - medium
     - The report states the alignment and gives the equal-board-load median and both PAD capacitances beside the gated median.
     - KitMedian board-load tests; ``vetrace report`` in CI
   * - C5
     - ``vetrace bench`` timed slices whose stimuli may have failed.
     - low
     - A slice with any failed, missing or garbled result is refused.
     - BenchSlice tests
   * - C6
     - A pad disabled and enabled again within one run shortened the next 0 to Z delay, 1.347 ns after 8 ns and 1.412 ns after 30 ns, against 1.487 ns from the operating point.
     - high
     - The enable and disable decks hold one pad per PAD edge, both from the operating point, and OE_N moves once.
     - SwitchStimuli tests; the hand-written deck in ``vetrace check-disable``
   * - C7
     - A turn-off output that dipped through the slew start before the real edge took its slew from the dip.
     - medium
     - The slew starts at the last start crossing before the slew end.
     - TurnOff.DipThroughSlewStartBeforeTheEdgeIsSkipped
   * - C8
     - With SLOW = 1 the full grid failed 26 of 68 data grid points from 10 to 90 pF, PAD short of 80 percent at the window's end.
     - medium
     - Every edge window of SLOW = 1 is 40 ns longer.
     - the full-library run in reports/ci_sample.rst
   * - C9
     - A module that the parser skips after a syntax error, or a block the grammar reads as something else, would drop its paths from the kit's counts without a word.
     - high
     - Every error keeps ``vetrace specify`` at exit status 2 with no file written. The kit test counts the specify blocks, paths and timing checks of each module by plain text search of the preprocessed file and compares them with the parsed model.
     - VerilogKit.EveryModuleWithSpecifyParses; ``vetrace specify`` on the kit in CI
   * - C10
     - A condition holding an x or z constant is true by the standard, so evaluating it as false would hide a path in every state.
     - medium
     - An x or z constant in a condition is an error at its place.
     - VerilogExpression.UnknownConstantThrows
   * - C11
     - The table of a posedge arc left out a path without an edge between the same bits, which a simulator also applies on that edge, so its least delay could be too large.
     - medium
     - The table of a posedge or negedge arc holds the paths without an edge as well.
     - VerilogPerState.EdgeTableHoldsThePathsWithoutEdge
   * - C12
     - A truncated or garbled file could leave a partial CSV beside earlier complete ones.
     - medium
     - The command writes nothing until every file has been read and every table built, and writes each file under a temporary name first.
     - SpecifyCommand tests of a garbled and a missing file; VerilogCommand tests
   * - C13
     - An error in an included file would be reported at the line of the preprocessed text, which no file has.
     - low
     - The preprocessor keeps the file and line of every line it writes, and the lexer's places are mapped back through it.
     - VerilogPreprocess.IncludeRelativeToIncludingFile; VerilogFrontEnd.ErrorInIncludedFileNamesThatFile
   * - C14
     - A condition of several bits was true when any bit was 1, so ``if (s)`` with s = 10 applied the path where a simulator applies ifnone, and ``if (s & 2'b10)`` got no never_true finding.
     - high
     - A condition holds when its least significant bit is 1, by IEEE 1364-2005 section 14.2.4. The operands of ``!``, ``&&``, ``||`` and ``?:`` keep their nonzero test.
     - VerilogExpression.VectorConditionTakesLeastSignificantBit; VerilogParser.VectorConditionTakesLeastSignificantBit and VectorNeverTrueFinding
   * - C15
     - The kit-median gate judged all 198 points together, of which the disable arc has 6, so a sample with every disable delay 10 times larger still passed at 23.36 percent.
     - high
     - The median of each timing_type is held to the same limit. A type past it is left out of the released library, named in the run's .missing file and needs its ``arc:`` row in signoff/pending, which ``vetrace report`` checks.
     - KitMedianArcType tests, among them DisableTimesTenFailsItsType; Release tests; ``vetrace characterise`` and ``vetrace report`` in CI
   * - C16
     - Deep or long input overflowed the parser's stack (20000 nested ``!``, a 20000-term ``|`` chain, a 100000-term sum) or hung it (a select past the largest integer or outside its declaration, a 200000-bit condition, 40 levels of doubling macros, a 100000-bit ``*>`` path).
     - high
     - Every stage is bounded by a count, with an error at the file, line and column, and nothing deep or large is built. doc/verilog.rst gives each bound.
     - VerilogBounds tests, each input refused in under a second
   * - C17
     - A condition on an undeclared net was accepted and tabulated as an input.
     - medium
     - A path condition may name only a declared port, net, reg, parameter or specparam.
     - VerilogBounds.UndeclaredNetInCondition
   * - C18
     - ``--output`` with a folder in the place of states.csv exited 2 but left four tables and a .partial file.
     - medium
     - The six tables are written under temporary names and renamed only when all are written. A failure removes every temporary and any folder the run made.
     - VerilogCommand.BlockedOutputLeavesNothing and NewOutputFolderRemovedOnFailure
   * - C19
     - The CI stage "kit specify blocks" passed when it read no module with a specify block.
     - medium
     - ``vetrace specify`` exits 2 when the files hold no module with a specify block.
     - VerilogCommand.NoSpecifyBlockFails; the CI stage
   * - C20
     - The hand slew of the 1 to Z disable edge took three_state_pullup_res, so a pull-down of another size went unseen.
     - medium
     - Each edge takes its own pull, three_state_pulldn_res for 1 to Z.
     - DirectPull.DisableEdgesTakeTheirOwnPull on a header whose pulls differ
   * - C21
     - A kit arc whose ``when`` is not a conjunction was dropped without a word, so a written arc could meet a less specific kit arc.
     - medium
     - Such kit arcs are listed in the report as not compared.
     - KitMedian.KitWhenNotConjunctionIsListed
   * - C22
     - With the disable arc left out, a functional model without the OE_N path failed signoff's liberty check, and a six-value path would carry turn-off delays that the released Liberty does not hold.
     - medium
     - The OE_N path holds the enable pair alone, and a simulator applies it to the turn-off by the two-value rule of IEEE 1364-2005 section 14.3.1. The model says so in a comment.
     - FunctionalModel.EnablePairAloneWithoutTurnOff; signoff's liberty check in CI
   * - C23
     - The guide said the enable deck's hold switch opens 0.5 ns before OE_N moves, but with vt 0.5 V and vh 0.1 V it opens at 0.4 V, 0.44 ns before.
     - low
     - The guide and the deck's comment give 0.44 ns, and a test reads vt and vh from the deck.
     - SwitchStimuli.HoldOpensWhereTheDeckSwitchTurnsOff
   * - C24
     - Icarus 13 took a value of 1 under ``(TIMESCALE 1ps)`` as 1 ns in the kit's model of ``timescale 1ns / 1ps``,
       so PAD moved 1000 times late.
     - high
     - The SDF is written with ``(TIMESCALE 1ns)`` and three decimals, so one value means the same in OpenSTA and
       Icarus.
     - SdfWriter.SlotOrderMatchesHandWrittenFile; ``vetrace playback`` in CI, where a file in ps would put each edge
       1000 times late
   * - C25
     - OpenSTA annotated nothing and warned of nothing for ``(INSTANCE)`` read with ``read_sdf -path``, and gave
       Warning 172 for ``(INSTANCE *)``. Icarus also ignores the wildcard.
     - high
     - The SDF names the instance gpiov2, as sta/pad_ring.v and the playback testbench do. The OpenSTA read fails when
       it annotates no arc or other arcs than the SDF asks for.
     - StaReadRun.WildcardInstanceFails; StaReadLog tests; ``vetrace read-sta`` in CI
   * - C26
     - The released SDF has empty turn-off slots while the disable arc is left out, so a gate or a playback of it alone
       would never judge a turn-off value.
     - high
     - An SDF is written beside the measured library too. ``vetrace check-sdf`` judges every value of both files and
       ``vetrace playback`` plays the measured one.
     - SdfWriter.ReleasedLibraryLeavesDisableSlotsEmpty; ``vetrace check-sdf`` and ``vetrace playback`` in CI
   * - C27
     - A fault in the sources built in the copied build folder would compile the original tree, which the copied
       CMake cache names.
     - medium
     - tests/faults/rebuild_vetrace.sh configures the copy afresh in build/fault, builds vetrace there and writes the
       SDF with it.
     - signoff's faults check, turn_off_swapped_with_rise
   * - C28
     - Icarus refused ``(VOLTAGE 1.8::1.8)`` with "Chosen value not defined", since it takes the typical value.
     - low
     - VOLTAGE and TEMPERATURE are written as full triples.
     - SdfReader.ReadsWhatTheWriterWrites; ``vetrace playback`` in CI
   * - C29
     - The kit-median points give the written delay against the kit's, while the findings give each view against the
       measurement, so one histogram would have put the kit's errors with the wrong sign.
     - medium
     - The histogram takes the kit's error against the measurement at every point.
     - FindingsReport.KitErrorsInTheHistogramAreAgainstTheMeasurement
   * - C30
     - A two-value enable path fired turn_off_slot beside turn_off_missing, since exchanging 0Z and Z0 fitted its
       expanded values 17 percent better.
     - low
     - turn_off_slot does not judge a path of one or two values, which turn_off_missing judges.
     - the case turn_off_measured, which expects turn_off_missing alone
   * - C31
     - A swapped ``$setup`` beside its own ``$hold`` counted as a check stated in both directions, since ``$hold``
       names its pins in the other order, so the planted fault passed.
     - high
     - A check stated both ways needs the same kind of check with the pins exchanged.
     - the case setup_swapped; FindingsSetupHold.OrderAgainstTheLibertyAndBothDirections; the
       setup_arguments_swapped [[fault]]
   * - C32
     - A three_state that names the source was taken as a path that can reach Z, also where the path's condition
       keeps the output driven.
     - medium
     - The three_state is evaluated with the source low and high in every state of its names and the condition's
       inputs, and counts only where the condition holds and the three_state turns.
     - the cases turn_off_excluded and turn_off_allowed; LibertyFunction tests
   * - C33
     - A parameter or specparam in a path condition was taken as a free input, so ``if (P)`` with P = 0 was
       tabulated as 0 and 1, gave no never_true finding, and the swapped ifnone pair went unreported. Icarus 13
       applies the ifnone delay.
     - high
     - A parameter or specparam in a condition takes its declared value, keeping a sized literal's width.
     - the cases parameter_condition, specparam_condition and parameter_and_input;
       FindingsConstants tests, one of which runs the three cases in Icarus 13
   * - C34
     - A gate delay ahead of the destination was not seen. With ``and #(2,3)`` feeding a ``buf`` onto z, Icarus 13
       applies 2 ns and 3 ns while the Verilog view stayed at the path's 1 ns and mixed_delays was silent.
     - high
     - Each gate and continuous assignment is recorded with the names it reads. The view sums the constant delays on
       the largest chain from source to destination, the edge following each gate, and takes the larger of that and
       the path (IEEE 1364-2005 section 14.4). mixed_delays fires on each delay on such a chain.
     - the cases gate_upstream and gate_upstream_path_larger; FindingsRoute tests, one of which holds the view
       against Icarus 13 on both cases and on an inverting chain
   * - C35
     - A swapped ``$hold`` cited the Liberty's setup_rising arc.
     - low
     - A check cites the constraint arc of its own kind, and says so when the Liberty has only the other kind.
     - FindingsSetupHold.EachCheckCitesTheArcOfItsOwnKind, with the Liberty's arcs in both orders
   * - C36
     - With one bad line in the testbench template and a ``miss:playback`` row, the playback passed as a listed
       miss, never compared the row with the error, and stopped at the first mode.
     - high
     - A failure is the cut's only when every error line names the cut, the row must hold each of Icarus's
       messages, every mode is played or listed, and a row no mode needs fails.
     - PlaybackIcarusOutput, PlaybackMissRow and PlaybackIcarus tests, among them ATestbenchErrorFailsWithTheRowPresent
       and TheSecondModePlaysAfterTheFirstFails
   * - C37
     - ``vetrace check-sdf`` held every value against runs in one mode, so the two-mode full library failed its
       correct SLOW = 1 values (3.814 ns against 2.826 ns, 35 percent) and would pass SLOW = 0 values under a
       ``SLOW==1'b1`` COND.
     - high
     - Each value takes the mode its COND holds, which its arc's ``when`` must name too, and is held against the run
       of that mode.
     - SdfGateModes tests on the committed full library, with the two modes' runs in both orders; a run of
       ``vetrace check-sdf`` of 92e8efd on lib/full outside CI, 20 of 20 values within 5 percent or 2 ps in 580 s on
       two cores, the SLOW = 1 rise at 3.814 ns written against 3.815 ns run
   * - C38
     - After ``vetrace sdf --transition 0.75 --load 10`` the report still joined the views at 0.01 ns and 5.63468 pF
       under the heading of the SDF's point.
     - medium
     - The report reads the point from the SDF beside the measured library and refuses options or a total that
       disagree with it.
     - ReportReference tests, among them CommandReadsThePointOfItsSdf
   * - C39
     - Deep Liberty groups, deep parentheses in a Liberty function and numbers of 100000 digits in an SDF overflowed
       the stack (exit 139), through ``vetrace report`` and ``vetrace read-sta`` too.
     - high
     - Groups and parentheses are bounded at 256 levels with an error naming file and line. SDF numbers and the
       reference comment are read without std::regex. OpenSTA report lines past 1000 characters are refused before
       any regex.
     - LibertyNesting, LibertyFunction, SdfNumbers and SdfReference tests, each at the bound and one past it;
       StaReadLog.LongArcLineFailsWithoutARegex
   * - C40
     - A Liberty function error named no file or line.
     - low
     - The function reader takes the place of its pin group and puts it in front of every error.
     - LibertyFunction.OpenParenthesisNamesFileAndLine
   * - C41
     - ``1e999`` in the reference comment, in VOLTAGE or as a 400-digit delay escaped as the bare message ``stod``.
     - medium
     - SDF numbers out of a double's range fail with file and line. Options read their numbers with a located message
       and refuse a negative transition or load.
     - SdfNumbers tests on the committed cases in tests/cases/readers
   * - C42
     - The 30 pF transient of the timed path, stopping at 32.0475 ns, ended in "Timestep too small" at its stop
       time.
     - medium
     - The timed path stops each transient on a whole ns.
     - the timed path stage of CI
   * - C43
     - OpenSTA's report repeats the data arrival time negated in the slack lines, so a report that lost the first
       one would be read at the negated value.
     - medium
     - The first arrival of a section must be positive and follow the gpiov2/PAD stage.
     - TimedPathReport.BrokenReportsFail
   * - C44
     - With SLOW = 0 and 1 in one library, OpenSTA times the slower of the two data arcs, so the timed path would
       compare the wrong mode with ngspice.
     - medium
     - The timed path refuses a library with other than one arc from OUT and runs on the released CI library.
     - TimedPathLibrary.LibraryOfTwoModesIsRefused on the committed full-library sample
   * - C45
     - A design generated from a library that writes DM as three plain pins would follow the library, and Yosys
       would map it with no complaint.
     - high
     - The generated design joins pins named as bus bits into one vector port, so ``.DM(dm)`` fails to link on such
       a library.
     - RunPadsSynthesis tests, where Yosys stops with "does not have a port named 'DM'"
   * - C46
     - The contents file and the Liberty come from one cell description, so an item that the description itself
       gets wrong, such as a pin direction, shows in neither.
     - low
     - None in the reader, which checks the text against what was meant. signoff's liberty check holds the pins
       against the netlist and the Verilog.
     - signoff's liberty check in CI
   * - C47
     - The ``when`` and ``sdf_cond`` typed into the C++ for each mode drift from the kit's Verilog when a second pad
       or mode is added.
     - high
     - The description names no condition. Each arc's ``sdf_cond`` is the source text of the one kit path that holds
       in the arc's state, and its ``when`` is the same condition in Liberty names followed by the rest of the state.
     - Conditions.Gpiov2DescriptionGivesTheConditionsOfTheCommittedSamples and the other Conditions tests
   * - C48
     - A ``when`` in sio_macro's Verilog names (``OE_N[0]``) names no pin of its Liberty (``oe_n[0]``), and OpenSTA
       3.1.0 drops it with Warning 1130.
     - high
     - ``when`` is written through the port map in Liberty names, ``sdf_cond`` and COND in Verilog names.
     - Conditions.SioMacroWhenThroughThePortMapReadsInOpenSta, which also shows the warning for Verilog names
   * - C49
     - The data arc runs with OE_N low, which the mode's pins do not say, so its kit path reads a pin that the state
       leaves open.
     - medium
     - Each arc lists the pins its deck holds (``held``), and a path that reads an open pin stops the run.
     - Conditions.OpenBitTwoPathsAndRepeatedPinFail
   * - C50
     - A mode that no kit path covers has no COND, and the SDF writer or the COND gate would stop on it.
     - medium
     - Such an arc is written with its ``when`` and no ``sdf_cond``, left out of the SDF and named, and the gate
       passes it only when the description's derivation found no path. A covered arc without ``sdf_cond`` fails.
     - Conditions.StateThatNoPathCoversIsReported, SdfWriter.ArcWithoutSdfCond tests,
       SdfGateModes.ArcWithoutSdfCondPassesOnlyWhereNoKitPathCovers
   * - C51
     - A folder includes a header of a higher floor, which a CMake link does not stop.
     - medium
     - The Layout test reads every include and every ``vetrace_links`` line against the floor table of
       doc/layout.rst.
     - Layout.BackIncludeFails, Layout.IncludeOneFloorUpFails, Layout.LinkUpAFloorAndUnlinkedIncludeFail
   * - C52
     - Two folders of one floor include each other, which static libraries link only by luck of order.
     - low
     - The Layout test refuses two folders that include each other.
     - Layout.MutualIncludeOnOneFloorFails
   * - C53
     - A description with a missing or misspelt key, a port that the subcircuit lacks or a level outside the pin's
       domain is read with a default or drives a pin at the wrong supply.
     - high
     - toml11 reads the description, every key is required or known, and each error names the file and line.
     - DescriptionCases tests, one case file in tests/cases/pads/ each
   * - C54
     - signoff/vetrace.toml keeps its own bias and legal, which drift from the description.
     - medium
     - A test builds both from the description and requires vetrace.toml to hold exactly these.
     - DescriptionSignoff.VetraceTomlMatchesPushPull and DescriptionSignoff.ChangedCopiesDiffer
   * - C55
     - sio_macro's and pwrdetv2's kit Liberty files hold stray comment lines and ``related_pin`` lines with no
       semicolon, so the reader refuses them and the port map has no Liberty names.
     - medium
     - Before the pins are read, a lone comment line after the licence is blanked and a missing semicolon added,
       each counted. Any other parse error refuses the pad.
     - PortMap tests of the repairs and of a missing brace
   * - C56
     - Drives PAD misses a pad whose module drives PAD by a continuous assignment or through an instance.
     - low
     - None in this release, since the Verilog reader keeps neither. doc/pads.rst says so. The column does not
       decide whether a pad qualifies.
     - Qualification.AssignmentToPadNotSeen, which shows none found for an assignment of z to PAD
   * - C57
     - KLU's time is lower in one run by less than repeated sessions of one solver differ, so a single comparison
       adopts it by chance. Four data-arc stimuli agree within 0.1 percent, while the enable arc and a heavy data
       point differ by up to 0.578 percent.
     - medium
     - ``vetrace bench-solvers`` runs two sessions of each solver, adopts KLU only when every KLU session is
       faster than every default session and every value agrees within 0.1 percent, and takes the arc to run. The
       enable arc failed the rule, so the default solver stays.
     - SolverVerdict.OverlappingSessionsKeepTheDefault; the bench runs of reports/ci_sample.rst
   * - C58
     - doc/pads.rst goes stale after a kit or code change.
     - medium
     - CI runs ``vetrace kit --check``, and a unit test compares the committed page with a fresh rendering.
     - the pad qualification stage of CI, Qualification tests
   * - C59
     - The documents present the libraries as the pad's timing, and say Icarus plays the written SDF, which Icarus 13
       rejects.
     - medium
     - They now say the schematic lacks junction and wiring capacitance, and that playback drops COND.
     - none
