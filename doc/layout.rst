Source layout
=============

Vetrace's sources sit in floors. A folder of ``src/`` may include headers of its own floor and of the floors
below it, never of a floor above. Each folder builds as one CMake library that links only the folders it includes,
so a new pad or arc type goes in on its floor without a back arrow. The unit test ``Layout`` reads every
``#include "folder/..."`` of ``src/`` and every ``vetrace_links`` line of CMakeLists.txt against the table below.
It fails on an include or a link that runs up a floor, on a folder that the table does not list, and on two
folders that include each other.

.. list-table::
   :header-rows: 1

   * - floor
     - folders
     - contents
   * - 0
     - files spice netlist verilog liberty
     - whole-file reading and writing, the ngspice session, the netlist, the two readers and the Liberty writer
   * - 1
     - pad characterise sdf
     - pad descriptions, port maps and conditions, the measurements, the SDF writer
   * - 2
     - report check findings playback sta synth
     - the gates and the report, each above what it judges
   * - 3
     - commands main.cpp
     - the command bodies and the command line

A helper that two floors need goes down to the lower one. ``src/main.cpp`` sits on the top floor.

The other folders of the repository hold data, not code.

.. list-table::
   :header-rows: 1

   * - folder
     - contents
   * - decks/
     - SPICE deck templates
   * - pads/
     - one description a pad, with its ports, supplies, modes, arcs and grids
   * - sta/, synth/, playback/
     - Tcl for OpenSTA, Yosys scripts, Icarus testbench templates
   * - signoff/
     - vetrace.toml, vetrace.limits.toml and pending
   * - tests/
     - GoogleTest sources with cases/, fixtures/ and faults/
   * - lib/
     - committed Liberty and SDF samples
   * - doc/
     - this guide, with design_review.rst and the generated pads.rst
   * - reports/
     - short committed reports
