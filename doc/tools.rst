Timed paths, Yosys mapping and an independent reader
====================================================

A pad-ring engineer takes the written libraries into tools that Vetrace does not control. Three gates show that
they serve there. The timed path times a core buffer and the pad in OpenSTA and holds the result to one ngspice run
of the same transistors. The Yosys mapping synthesises a design that instantiates every written pad. The
independent reader parses every written Liberty with a parser that shares no code with Vetrace. Each runs in CI
after the characterisation and fails CI when it misses.

.. list-table::
   :header-rows: 1

   * - gate
     - command
     - passes when
     - files
   * - timed path
     - ``vetrace timed-path``
     - OpenSTA within 10 percent of ngspice at each load and edge, and within 0.5 percent of the hand sum
     - sta/timed_path.tcl, sta/timed_path.v, decks/timed_path.sp
   * - Yosys mapping
     - ``vetrace synth``
     - every written library reads and maps with no warning, and ``stat`` lists each of its cells once
     - synth/pads.ys
   * - independent reader
     - ``build/venv/bin/python tests/liberty_reader.py``
     - every written library parses and holds the rows of the contents file written beside it
     - tests/liberty_reader.py

Timed path
----------

The path is a sky130_fd_sc_hd__buf_2 from the kit driving OUT of sky130_fd_io__top_gpiov2, with PAD driving a
capacitor on the board.

.. list-table::
   :header-rows: 1

   * - node
     - OpenSTA (sta/timed_path.v)
     - ngspice (decks/timed_path.sp)
   * - buffer input
     - port ``core_in``, ``set_input_transition 0.1``
     - a ramp of 0.1 ns between the buffer library's slew levels, 0 to VCCD
   * - buffer
     - sky130_fd_sc_hd__buf_2 from the kit's Liberty at the pad's corner
     - the same cell from the kit's SPICE, on VCCD and VSSD
   * - OUT
     - the written OUT capacitance as the buffer's load
     - the pad's own gate
   * - PAD
     - ``set_load`` of the board load on net ``pad``
     - the board load as a capacitor on PAD

The pad is the prepared netlist of the characterisation, in the characterised mode. The buffer's corner follows
the pad's, so tt_tt_025C_1v80_3v30 takes sky130_fd_sc_hd__tt_025C_1v80.lib. The gate runs at the lightest board
load of the grid, 0.01 pF, and at a heavy one, 30 pF, for both edges of ``core_in``. OpenSTA adds the written PAD
capacitance to the board load (finding R7), so the pad's tables are read at 0.6447 and 30.6347 pF in all.

OpenSTA's figure is the data arrival time at ``pad`` of ``report_checks`` from ``core_in`` with input and output
delays of 0 on a virtual clock. ngspice's figure comes from one session with both loads, measured from the buffer
library's input threshold on ``core_in`` to the pad library's output threshold on PAD. The gate fails when the two
differ by more than 10 percent of the ngspice figure.

Each OpenSTA figure is also held to a hand sum of the two arcs. The buffer's table is read at 0.1 ns into the
written OUT capacitance, and the pad's data arc at the buffer's output slew into the total load. The sum must lie
within 0.5 percent of OpenSTA. Both read the same tables, so they agree to rounding, while a swapped edge moves the
light-load figure by about 3 percent and a doubled stage by far more.

The gate refuses a library with more than one arc from OUT, because OpenSTA would time the worst of the modes.
It therefore runs on the released library of the CI sample. A missing file, a missing ``sta``, a report without
one of its four sections or its done marker, a line that holds Warning or Error, and a failed transient fail it.
The rows go to build/timed_path/PAD/CORNER/timed_path.tsv.

.. list-table:: Timed path of the CI sample
   :header-rows: 1

   * - edge
     - board load (pF)
     - OpenSTA (ns)
     - ngspice (ns)
     - error
     - hand sum (ns)
   * - rise
     - 0.01
     - 1.9474
     - 1.9397
     - +0.40 %
     - 1.9474
   * - fall
     - 0.01
     - 2.0038
     - 2.0162
     - -0.61 %
     - 2.0038
   * - rise
     - 30
     - 4.7102
     - 4.6952
     - +0.32 %
     - 4.7102
   * - fall
     - 30
     - 5.4112
     - 5.4199
     - -0.16 %
     - 5.4112

The clean-clone CI run on 3afd703 gave these figures, and its timed path stage took 23 s. The hand sum is
rounded to OpenSTA's four digits, and the two agreed within 0.002 percent at every point.

Yosys mapping
-------------

``vetrace synth`` maps every written Liberty in Yosys: every ``*.lib`` under build/lib, build/measured and
build/library, or the one that ``--library`` names. For each library it writes pads.v, a module ``pads`` that
instantiates every cell once with each signal pin on a top-level port and each bus on one vector port, so that DM
connects as ``.DM(dm)`` with ``input [2:0] dm``. It copies the library to library.lib and runs synth/pads.ys in
build/synth/RUN, where RUN is the library's path below build with its slashes made underscores.

The script reads the library with ``read_liberty -lib``, checks the hierarchy, synthesises ``pads`` and prints
``stat -liberty``. A library passes when the log holds every section marker, no line with Warning or Error, and
final statistics of ``pads`` that list each cell of the library once and nothing else. A missing yosys, a nonzero
exit or a crash fails. A library that writes DM as three plain pins fails, because ``.DM(dm)`` does not link.
The written libraries have no ``area``, so ``stat`` gives no chip area and the gate asks for none.

Independent reader
------------------

Beside each library, the characterisation writes PAD.contents.tsv from the same cell description that the Liberty
is written from. It holds one row an item.

.. list-table::
   :header-rows: 1

   * - row
     - fields
   * - library
     - library name
   * - cell
     - cell name
   * - pg_pin
     - cell, pin, pg_type
   * - pin
     - cell, pin, direction
   * - bus
     - cell, bus, direction, number of bits
   * - bus_bit
     - cell, bus, bit, direction
   * - arc
     - cell, pin, related_pin, timing_type, timing_sense, ``when``
   * - table
     - cell, pin, related_pin, timing_type, ``when``, table name, length of index_1, length of index_2 (0 when absent)

tests/liberty_reader.py parses each library with the liberty-parser package from PyPI, version 0.0.29, which
scripts/setup.sh installs into the virtual environment build/venv. It builds the same rows from what it parsed
and compares the two lists row by row. It fails on a library that does not parse, a contents file that is
missing or garbled, a table whose values do not fill its indexes, and any row on one side only. With no argument
it reads every library under build/lib, build/measured and build/library, and it fails when it finds none.
tests/liberty_reader_test.py runs it on the committed sample and on copies that are garbled or differ in one
``when``, one table row, one index, one bus bit, one direction or one contents row. Every copy must fail.
