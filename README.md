# Vetrace

Vetrace characterises the sky130_fd_io pads in ngspice and writes its own Liberty and SDF for them. It drives ngspice
through libngspice, so the device models and the pad netlist are loaded once per corner and every stimulus of
that corner runs in the same session. This release covers sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30 in
push-pull mode (DM = 110, SLOW = 0) on the CI grid. It simulates the kit's schematic netlist, which carries no
junction or wiring capacitance, so the written delays, slews and pin capacitances are lower than those of the pad
as laid out. It writes three PAD arcs and the pin capacitances.

| arc | related pin | timing_type | tables |
| --- | --- | --- | --- |
| data | OUT | combinational | delay and slew, 2-D in input transition and total PAD capacitance |
| enable | OE_N | three_state_enable | delay and slew, 2-D as for data |
| disable | OE_N | three_state_disable | delay and slew under a 1 kOhm pull, 1-D in input transition |

The pad is described as data in pads/sky130_fd_io__top_gpiov2.toml: its supplies, its ports with their domains,
the static pins of each mode, and each mode's arcs with their deck templates and grids. The `when` and `sdf_cond` of
every arc come from the kit's Verilog path that covers the mode, so the Liberty, the SDF and the kit cannot drift
apart. doc/descriptions.rst describes the file. `vetrace kit` reads the kit's sky130_fd_io views and writes the
qualification table doc/pads.rst, which names the pads that can take the same method and the four that the
release takes with gpiov2.

It also writes the capacitance of PAD with the driver off and of OUT and OE_N, and checks that PAD follows a
1 kOhm pull to each rail with OE_N high. doc/measurement.rst gives the method of each arc.

Beside each library it writes an SDF at a reference point, 0.01 ns input transition and 5 pF on the board. Every SDF
value is simulated again, OpenSTA reads every Liberty and SDF with no warning, and Icarus plays each mode's entries
of the measured SDF, without their COND, back on the kit's own gpiov2 model, since Icarus 13 fails to read the
written file. doc/sdf.rst describes the three.

Every measured arc goes into the measured library. Only the arc types whose median error against the kit's Liberty
is within the 25 percent limit go into the released library, which is the one OpenSTA, signoff and the functional
model take. A type left out is named in the run's `.missing` file and in signoff/pending. In the CI sample the
three_state_disable arc is measured and not released (reports/ci_sample.rst).

Vetrace also reads the kit's Verilog models with its own preprocessor and flex/bison parser. For every module with a
specify block, `vetrace specify` gives the bit-level paths, the timing checks with their limits and the delay a
simulator applies in each state of the condition inputs, and reports the structural faults that need no simulation.
doc/verilog.rst describes it.

Three more gates take the written libraries into other tools. OpenSTA times a sky130_fd_sc_hd buffer driving OUT
with PAD on a board load, against one ngspice run of the same transistors. Yosys maps a design that instantiates
every written pad with DM as a bus. The liberty-parser package from PyPI reads every written Liberty and must find
the cells, pins, buses, arcs, `when` strings and table sizes that Vetrace wrote. doc/tools.rst describes the three.

The findings report joins the three views of each measured arc at the SDF reference point: the measurement, the
delay the kit's Verilog applies in the arc's state, and the kit's Liberty table. It applies the rules that need a
measurement or a Liberty (rise and fall swapped, turn-off missing or in the wrong slot, setup and hold in the wrong
order, distributed and path delays mixed) and plots the errors with gnuplot. doc/findings.rst describes it, and
reports/findings_gpiov2_tt.md gives it for the CI sample.

## Commands

You need the machine's ngspice with libngspice, OpenSTA (`sta`), Yosys, Icarus Verilog, `signoff`, and the sky130A
kit under `$PDK_ROOT`. Both commands install the Debian packages they miss (among them bison and flex for the
Verilog parser, libtoml11-dev for the pad descriptions and gnuplot for the histogram), make the virtual environment build/venv with liberty-parser 0.0.29
for tests/liberty_reader.py, and build the tool first.

| what | command |
| --- | --- |
| main job: gpiov2 at tt on the CI grid, then the kit-median gate and the findings report | `bash scripts/characterise.sh` |
| unit tests | `bash scripts/test.sh` |

The main job writes these files.

| file | contents |
| --- | --- |
| build/netlist/sky130_fd_io__top_gpiov2.sp | the pad's kit subcircuit and all below it, with the substitution of doc/netlist.rst |
| build/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib | the measured library, every arc that passed its between points |
| build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib | the released library, the arc types that pass the kit-median gate |
| build/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.contents.tsv and the same beside the released library | what each library holds, one row an item, for the independent reader |
| build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.missing | each arc or arc type left out, with its reason and measured error |
| build/sdf/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.sdf | the SDF of the measured library |
| build/sdf/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.sdf | the SDF of the released library |
| build/verilog/sky130_fd_io__top_gpiov2.v | a functional model of the characterised mode, for signoff's logic check |
| build/runs/PAD/CORNER/MODE/ | one folder a worker (wK/) with its session log and results, the merged results, the pin runs (pins.tsv) and the between-point runs |
| build/check/disable/disable.tsv, hand/hand_disable.tsv | rows of the disable-table gate |
| build/report/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.md | the kit-median gate at equal index (whole and per timing_type) and at equal board load (reported), the check of the release against signoff/pending, and the findings report |
| build/report/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30_points.csv | every measured delay and slew point against the kit's table of the same arc and `when` |
| build/report/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.csv, _findings.csv, _histogram.png | the three views of each arc and state, every judgement of the rules, and the error histogram |

These commands of `build/vetrace` serve special cases.

| command | what it does |
| --- | --- |
| `characterise --workers N --grid ci\|full --arcs data,enable,disable` | the main job with other workers, grid or arcs |
| `report [--library L] [--released R] [--pending P] [--transition NS] [--load PF]` | the kit-median gate and the findings report alone, on the measured library by default, at the reference point of its SDF; a given transition or board load must equal the SDF's |
| `rules [FOLDER] [--pending P]` | the rule cases of tests/cases/rules against their expected findings, exit 1 on a miss that signoff/pending does not list |
| `direct --arc A --table T --transition NS [--load PF]` | one table of the written library simulated again at one point, `FAILED: wrong value` and exit 1 beyond 5 percent or 2 ps |
| `check-disable` | the disable-table gate of CI on the measured library, every disable table on and off the grid, the hand RC figure and the hand-written deck |
| `disable-study [--transition NS]` | the turn-off delay to each share of the PAD swing, with the measured and with the kit's PAD capacitance, against the kit's disable table, in build/study/disable |
| `sdf [--transition NS] [--load PF]` | both SDF files again from the libraries in build, at another reference point if given |
| `check-sdf [--measured M] [--library L]` | every value of both SDF files against one session's runs at the reference point, each in the mode of its own COND, rows in build/check/sdf/sdf.tsv |
| `read-sta` | the measured and the released library with its SDF in OpenSTA, logs in build/sta/SET/read_all.log |
| `timed-path` | a sky130_fd_sc_hd buffer driving OUT and a board load of 0.01 and 30 pF on PAD, OpenSTA with the released library against one ngspice run, rows in build/timed_path/PAD/CORNER/timed_path.tsv |
| `synth [--library L]` | every written Liberty under build/lib, build/measured and build/library, or L alone, mapped in Yosys by synth/pads.ys, logs in build/synth/RUN/yosys.log |
| `cut` | the pad's module of the kit's Verilog into build/playback/PAD.v, for Icarus |
| `playback` | the measured SDF on that cut in Icarus, each mode's six PAD edges against the measured library, runs in build/playback/CORNER/ |
| `library --workers N` | every mode of the pad (SLOW = 0 and 1) on the full grid into build/library, outside CI |
| `bench` | one session timed against a fresh ngspice process per stimulus |
| `bench-solvers [--arc A] [--stimuli N]` | ngspice's default solver against KLU on the first stimuli of one arc (data unless named), two sessions each, every value and time in build/runs/bench/solvers.tsv with the verdict |
| `kit [--check]` | the qualification table doc/pads.rst from the kit under `$PDK_ROOT`; with `--check` nothing is written and a page that differs from a fresh reading fails |
| `specify [FILE...] [-D NAME[=BODY]] [-I DIR] [--output DIR] [--counts] [--repeat N]` | paths, timing checks, per-state delays and structural findings of each specify block, CSV in build/specify; with no FILE the kit's sky130_fd_io.v with USE_POWER_PINS defined; exit 2 and no file written when a file cannot be read in full |

## Sign-off

`signoff` is a tool that this project needs: it is the project's sign-off, and CI runs
`signoff run signoff/vetrace.toml` whole on what it has just built. Its last line is the verdict, and only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is a row of signoff/pending,
which CI prints. The limits in signoff/vetrace.limits.toml and the rows of signoff/pending are locked.

signoff/vetrace.toml plants four faults, each in a copy of the project and its build, and each must make its
command fail and print what it found wrong.

| fault | planted by | command |
| --- | --- | --- |
| output_pmos_length_doubled | tests/faults/output_pmos_length_doubled.sh doubles L of the output driver's pull-up PMOS in build/netlist | `build/vetrace direct` on the data arc's cell_rise at 0.01 ns and 5 pF |
| turn_off_swapped_with_rise | tests/faults/turn_off_swapped_with_rise.patch in the SDF writer, rebuilt and run by tests/faults/rebuild_vetrace.sh | `build/vetrace playback` |
| inverted_enable_condition | tests/faults/inverted_enable_condition.patch in the cut build/playback/sky130_fd_io__top_gpiov2.v | `build/vetrace playback` |
| setup_arguments_swapped | tests/faults/setup_arguments_swapped.patch in the rule case tests/cases/rules/setup_order.v | `build/vetrace rules` |

## Documents

| document | subject |
| --- | --- |
| doc/pads.rst | the kit's top-level cells, which qualify, the release order and the port maps, generated by `vetrace kit` |
| doc/descriptions.rst | the pad description and how each arc's conditions come from the kit's Verilog |
| doc/layout.rst | the floors of the source tree |
| doc/netlist.rst | netlist preparation and its substitution |
| doc/measurement.rst | how each arc is measured |
| doc/sdf.rst | the SDF, its gate against direct runs, the OpenSTA read and the Icarus playback |
| doc/verilog.rst | the Verilog front end, the per-state delay and the structural rules |
| doc/findings.rst | the per-state comparison with the measurement and the kit's Liberty, the measured rules and the histogram |
| doc/design_review.rst | the design review with the test or run that covers each finding |
| reports/ci_sample.rst | figures of the CI sample and of the full library, and where they come from |
| reports/findings_gpiov2_tt.md | the findings report of the CI sample, from a named CI run |

Written libraries are committed as samples, each a copy of a run's output with the run named in its first line.

| folder | sample |
| --- | --- |
| lib/tt_tt_025C_1v80_3v30/ | the CI sample, released |
| lib/measured/tt_tt_025C_1v80_3v30/ | the CI sample, measured |
| lib/full/tt_tt_025C_1v80_3v30/ | the full library, released |
| lib/measured/full/tt_tt_025C_1v80_3v30/ | the full library, measured |
| lib/sdf/tt_tt_025C_1v80_3v30/, lib/sdf/measured/tt_tt_025C_1v80_3v30/ | the SDF of the CI sample, released and measured |
| lib/full/sdf/tt_tt_025C_1v80_3v30/, lib/measured/full/sdf/tt_tt_025C_1v80_3v30/ | the SDF of the full library, released and measured, with both SLOW modes |

The unit tests read each of them in OpenSTA, each SDF onto sta/pad_ring.v with its library, and write each SDF
again from its library.
