SDF, OpenSTA read and Icarus playback
=====================================

Vetrace writes one SDF for each pad and corner from the same tables as its Liberty. You read it in OpenSTA beside
the Liberty, or annotate it onto the kit's own Verilog model in a simulator that reads a COND with bit selects, which
Icarus 13 does not (see Icarus playback). Three gates check it. The SDF gate simulates every written value again, the
OpenSTA read takes every Liberty and SDF with no warning, and the Icarus playback shows each PAD edge of the kit's
model landing on the measured value.

Files
-----

``vetrace characterise`` writes an SDF beside each library it writes, and ``vetrace sdf`` writes them again from
the libraries in ``build/``. ``vetrace library`` writes the same pair under ``build/library/sdf``.

.. list-table::
   :header-rows: 1

   * - file
     - written from
     - arcs
   * - build/sdf/measured/CORNER/PAD.sdf
     - build/measured/CORNER/PAD.lib
     - every measured arc
   * - build/sdf/CORNER/PAD.sdf
     - build/lib/CORNER/PAD.lib
     - the released arc types, so the slots of a type left out stay empty

Each value is the Liberty table looked up at the reference point and rounded to 1 ps. The header comment states
the point as the input transition, the board load on PAD and the total PAD-net capacitance, which is index_2. The
default point is 0.01 ns and 5 pF on the board. You set another with ``vetrace sdf --transition NS --load PF``.
The first index_1 point is the default because the hand-written disable deck runs at 0.01 ns, so it can judge the
SDF's turn-off slots directly.

.. list-table::
   :header-rows: 1

   * - header entry
     - value
   * - DESIGN
     - ``pad_ring``
   * - VOLTAGE, TEMPERATURE
     - the library's operating conditions, as full triples
   * - PROCESS
     - the process corner, ``tt`` of tt_tt_025C_1v80_3v30
   * - TIMESCALE
     - 1ns, values with three decimals
   * - INSTANCE
     - the part of the cell name after ``__top_``, ``gpiov2``, as in sta/pad_ring.v and the playback testbench

Entries
-------

Every PAD arc of the library gives a slot. The enable and the disable arc of one pin and condition share one
six-value IOPATH in SDF order.

.. list-table::
   :header-rows: 1

   * - entry
     - slot
     - Liberty table
   * - ``(IOPATH OUT PAD (r) (f))``
     - r, f
     - combinational cell_rise, cell_fall
   * - ``(IOPATH OE_N PAD () () (0Z) (Z1) (1Z) (Z0))``
     - 01, 10
     - empty, since OE_N does not move PAD between 0 and 1
   * -
     - 0Z, 1Z
     - three_state_disable cell_rise, cell_fall
   * -
     - Z1, Z0
     - three_state_enable cell_rise, cell_fall

COND comes from the kit's Verilog. The writer reads the kit's sky130_fd_io.v with USE_POWER_PINS defined, finds the
one path between the pins whose condition holds in the arc's ``when``, and writes that condition's source text with
runs of blanks made one and none at either end. The arc's ``sdf_cond`` must equal it, or the writer stops, because
OpenSTA pairs COND with sdf_cond by their text (finding R14). A condition that reads a pin the ``when`` leaves
open, no holding path or two holding paths also stop the writer.

A TIMINGCHECK section is written only for checks that Vetrace measures. This release measures none, so the SDF
holds no timing check and OpenSTA's ``read_sdf`` reads no limit. ``vetrace specify`` parses the kit's own limits.

SDF against direct runs
-----------------------

``vetrace check-sdf`` reads both SDF files back and matches every filled slot with its arc and table in the library
it was written from. A filled slot without its arc, an arc without its filled slot and a filled 01 or 10 of a
six-value entry fail. Each value belongs to the one mode whose switch condition its COND holds, and the ``when``
of its arc must name the same mode. A value of no mode, of two modes, or whose COND and ``when`` disagree fails.
The command then runs each mode and arc kind that some value needs once at the reference point, in one ngspice
session, and holds every value within 5 percent or 2 ps of the run in its own mode. Rows go to
build/check/sdf/sdf.tsv with their mode. ``--measured`` and ``--library`` name other measured and released
libraries, so the two-mode full library in lib/full can be checked the same way.

``vetrace check-disable`` judges the measured SDF's 0Z and 1Z slots once more against the hand-written disable deck
at 0.01 ns, within the same bound (finding R17).

OpenSTA read
------------

``vetrace read-sta`` reads the measured library with its SDF, and then the released library with its SDF, each in
its own OpenSTA run of sta/read_all.tcl with the pad ring sta/pad_ring.v. The log goes to
build/sta/SET/read_all.log and is parsed.

.. list-table::
   :header-rows: 1

   * - the run fails on
     - because
   * - any line with ``Warning`` or ``Error``
     - OpenSTA reports an unpaired COND as Warning 191 and still exits 0
   * - a missing marker of sta/read_all.tcl, an unparsed line of a report section, counts that do not add up
     - a log cut short or changed in form cannot pass
   * - an annotated arc other than those the SDF asks for, or listed another number of times
     - OpenSTA lists a six-value entry once for each Liberty arc it annotates, twice in the measured set and once in
       the released set
   * - no annotated arc
     - an SDF whose INSTANCE names no instance annotates nothing without a warning
   * - a missing ``sta``, a missing file, a crash or a nonzero exit
     - a check that cannot run is never a pass

Icarus playback
---------------

Icarus Verilog 13 with ``-gspecify`` plays the measured SDF back on the kit's own gpiov2 model. You run two
commands.

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``vetrace cut``
     - reads the kit's sky130_fd_io.v with USE_POWER_PINS defined through Vetrace's preprocessor and writes the pad's
       module alone, with its ``timescale``, to build/playback/PAD.v. The whole kit file does not elaborate in Icarus.
   * - ``vetrace playback``
     - plays every characterised mode on that cut and judges each PAD edge. It never cuts again, so a changed cut is
       played as it stands.

The modes are the ``when`` strings of the three_state_enable arcs in the measured library, DM = 110 and SLOW = 0 in
CI. For each mode the command writes these files to build/playback/CORNER/DMxxx_SLOWx/.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - slice.sdf
     - the measured SDF with each entry whose COND holds in the mode written without COND, and the others dropped.
       A COND that reads OE_N or OUT holds when some level of them makes it true.
   * - tb.v
     - playback/tb_PAD.v with the mode's DM and SLOW and the slice filled in. The static pins sit at their
       characterised levels.
   * - iverilog.log, vvp.log
     - the output of ``iverilog -gspecify`` on the cut and tb.v, in that order, and of ``vvp``

The testbench moves OE_N and OUT 100 ns apart through six edges, Z0, 01, 1Z, Z1, 10 and 0Z, and prints every input
change and every PAD change. An edge passes when its delay equals the measured library's value at the reference
point, rounded to the SDF's 1 ps. So it passes when the two differ by less than 0.5 ps.

The run fails on a missing edge, an extra PAD change, a PAD at x, a log line that it cannot read, an SDF error or
warning of vvp, or an iverilog line other than "Choosing typ expression" and "Timing checks are not supported". Icarus
runs no timing checks, so no timing limit is ever judged from its output.

Icarus 13 differs from OpenSTA in ways that shape the slice.

.. list-table::
   :header-rows: 1

   * - Icarus 13
     - so Vetrace
   * - drops an IOPATH that carries a COND, and says so only with ``-sdf-verbose``
     - writes the slice without COND
   * - rejects the whole SDF when a COND holds a bit select such as DM[2]
     - writes the slice without COND
   * - puts an IOPATH without COND on every conditional path between the same pins
     - keeps only the entries that hold in the mode, so the path that holds gets its own value
   * - took a value of 1 under ``(TIMESCALE 1ps)`` as 1 ns, in a model of ``timescale 1ns / 1ps``
     - writes every SDF in ns (finding C24)

Every mode is played or reported with its own error. A mode whose iverilog run fails counts as a failure of the
cut only when every error line names the cut and no other file. Such a mode passes only while signoff/pending holds
one row ``miss:playback:PAD`` whose reason holds each of Icarus's messages, the text after ``FILE:LINE:``. An error
in tb.v or any other file fails the mode whatever the row says. A row that no mode needs fails the playback, so the
row is dropped once the pad plays. The design review found sky130_fd_io__top_sio_macro to be a pad whose cut Icarus
cannot elaborate (finding R15). It is not characterised in this release, so no such row stands.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - planted in
     - caught by
   * - turn_off_swapped_with_rise
     - src/sdf/writer.cpp in a copy, rebuilt in build/fault by tests/faults/rebuild_vetrace.sh, which writes the SDF
       again
     - ``vetrace playback`` prints a wrong value for the Z1 and 0Z edges
   * - inverted_enable_condition
     - the OE_N condition of the characterised mode in the copy's cut build/playback/sky130_fd_io__top_gpiov2.v
     - ``vetrace playback`` prints a wrong value for the enable and disable edges
