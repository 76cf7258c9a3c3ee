Verilog front end
=================

``vetrace specify`` reads a pad's Verilog model and tells you, for every input state, which delay a simulator
applies from each input to each output. It needs no simulation. You use it to see what the kit's specify blocks
say before they are compared with the measured arcs.

Design
------

The front end runs in four stages, each in ``src/verilog/``.

.. list-table::
   :header-rows: 1

   * - stage
     - source
     - what it does
   * - preprocessor
     - preprocess.cpp
     - resolves ```define``, ```undef``, ```ifdef``, ```ifndef``, ```elsif``, ```else``, ```endif`` and ```include``,
       expands macros and blanks comments, and keeps the file and line of every line
   * - lexer and grammar
     - lexer.l, parser.y, build.cpp
     - reads module headers, port declarations with widths, gate, assignment and net delays, parameters and the
       specify block, and skips the rest of a module body by balanced tokens
   * - path model
     - path_model.cpp
     - expands every path to bit-level arcs and every delay list to its six transitions
   * - per-state delay and rules
     - per_state.cpp
     - builds the state table of each arc and applies the structural rules

The lexer also takes ```timescale``, ```celldefine``, ```endcelldefine`` and ```default_nettype``, so each module
keeps the time unit and cell flag in force where it starts. Delays and limits are printed in that unit.

Running it
----------

With no file, ``build/vetrace specify`` reads the kit's ``sky130_fd_io.v`` under ``$PDK_ROOT`` with USE_POWER_PINS
defined and FUNCTIONAL undefined, which selects the variant of each pad that carries its specify block. You can
also name files and defines yourself.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``FILE...``
     - Verilog files, read in order under one set of defines
   * - ``-D NAME`` or ``-D NAME=BODY``
     - a define in force from the first line
   * - ``-I DIR``
     - a folder searched for ```include`` after the including file's own folder
   * - ``--output DIR``
     - folder of the CSV files, build/specify by default
   * - ``--counts``
     - print the count table only
   * - ``--repeat N``
     - read the files N times and give the median, least and most reading time, a benchmark

For every module with a specify block the command prints its paths, its timing checks with their limits, the
per-state delay of each arc and the structural findings. It ends with one count line per module and a line with the
number of files, bytes, modules, paths, arcs, checks and findings and the time the reading took. It then writes
these files. Each is written under a temporary name first, and the six are renamed only when all are written, so a
run that fails leaves none of them behind.

.. list-table::
   :header-rows: 1

   * - file
     - one row per
   * - modules.csv
     - module with a specify block, with its counts
   * - paths.csv
     - path as written: kind, condition, edge, sources, connection, destinations, data source, values
   * - arcs.csv
     - bit-level arc, with its six transitions as min:typ:max
   * - checks.csv
     - timing check, with both events as written, reference and data by the check's argument order, limits,
       notifier, conditions and delayed signals
   * - states.csv
     - state of an arc's condition inputs, with the choice, the six transitions and the lines that give them
   * - findings.csv
     - structural finding, with its rule, file, line and column

Per-state delay
---------------

An arc is one source bit, one destination bit and one edge of the source (posedge, negedge or any). Its condition inputs are the bits that
its paths' conditions read, and a vector read whole counts all its bits. For each state of these inputs, over 0
and 1, the delay of the arc is chosen in this order.

.. list-table::
   :header-rows: 1

   * - the state has
     - the delay is
     - choice
   * - a path without condition, or one whose condition is true
     - for each transition and each of min, typ and max, the least value among those paths
     - path
   * - only an ifnone path
     - the ifnone path's values
     - ifnone
   * - neither
     - no delay
     - none

A condition holds when the least significant bit of its value is 1, which is how IEEE 1364-2005 section 14.2.4
judges a condition of several bits. The operands of ``!``, ``&&``, ``||`` and ``?:`` inside it hold when they are
nonzero. So ``if (s) (a => y) = 4;`` with a two-bit ``s`` applies 4 when ``s`` is 01 or 11 and the ifnone delay when
it is 00 or 10, as Icarus Verilog 13 does with ``-gspecify``. A condition such as ``s & 2'b10`` is never true and
gets the never_true finding.

A parameter or specparam in a condition takes its declared value and is no input of the table. With
``parameter P = 0``, ``if (P)`` and ``if (P & s)`` are never true, get the never_true finding and leave the ifnone
delay, as Icarus Verilog 13 applies it. A sized parameter keeps its width, so ``~P`` with ``P = 1'b1`` is 0. A
parameter whose value is not a whole number, or has no value, is an error where the condition names it. The value
is the one the module declares. An override from an instance or a defparam is not seen.

Each delay list becomes six transitions in SDF order by the Verilog rules.

.. list-table::
   :header-rows: 1

   * - values given
     - 01
     - 10
     - 0Z
     - Z1
     - 1Z
     - Z0
   * - 1 (d)
     - d
     - d
     - d
     - d
     - d
     - d
   * - 2 (r, f)
     - r
     - f
     - r
     - r
     - f
     - f
   * - 3 (r, f, z)
     - r
     - f
     - z
     - r
     - z
     - f
   * - 6
     - first
     - second
     - third
     - fourth
     - fifth
     - sixth
   * - 12
     - first
     - second
     - third
     - fourth
     - fifth
     - sixth

Structural rules
----------------

These rules need no simulation. A finding names the file, line and column of the path. The rules that need a
measurement or a Liberty are in doc/findings.rst.

.. list-table::
   :header-rows: 1

   * - rule
     - fires when
   * - parallel_width
     - a ``=>`` path joins a source and a destination of different widths; the path gives no arcs
   * - never_true
     - no state of a condition's inputs makes the condition true
   * - ifnone_unconditional
     - an ifnone path shares a source bit and a destination bit with a path that has no condition

Errors
------

A file that cannot be read in full stops the command with exit status 2, and no CSV file is written. Each error
is printed as ``file:line:column: error: message``. These are errors.

.. list-table::
   :header-rows: 1

   * - case
     - example
   * - a token out of place, or a file that ends inside a module
     - ``syntax error, unexpected end of file``
   * - a module defined twice under one set of defines
     - the message gives both places
   * - an ```ifdef`` without ```endif``, a stray ```else``, a missing include file, an undefined macro
     - the place of the directive
   * - a delay or limit whose name is not a specparam or parameter
     - the place of the value
   * - a path with a count of values other than 1, 2, 3, 6 or 12, or a ``=>`` path with a list
     - the place of the path
   * - a path or check on a name that is not a port, or a path out of an input or into an output
     - the place of the name
   * - a path condition on a name that is not a declared port, net, reg, parameter or specparam
     - the place of the name
   * - a bit or part select outside its name's declared range, or an index outside the range of a 32-bit integer
     - the place of the select
   * - an x or z constant in a condition
     - the place of the constant
   * - any bound of the table below passed
     - the place the table names
   * - files that hold no module with a specify block
     - ``1 module read, none with a specify block``
   * - a table that cannot be written, such as a folder in the place of ``states.csv``
     - the file that could not be written

Limits of this release
----------------------

The front end refuses input past these bounds, so that no input can exhaust the stack, the memory or the time of a
run. A bound that ends a file stops the reading of that file at the place given, and the other files are still
read. Every bound passed is an error, so the command exits 2 and writes no file. Each constant is in the header of
the stage it bounds.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - past it
   * - maximum_expression_depth
     - 1000 levels of one expression tree, so also 1000 unary operators in a row
     - the file ends at the operator that passes it
   * - maximum_parser_depth
     - 10000 symbols on the parser's stack, which grows with nested brackets and blocks and with chains of
       ``**`` or ``?:``
     - the file ends at the token that passes it
   * - maximum_expanded_characters
     - 1048576 characters of one macro expansion, or of one line with its macros expanded
     - the file ends at the macro use, or at column 1 of the line
   * - maximum_source_characters
     - 67108864 characters of one file's preprocessed text, its included files counted
     - the file ends at column 1 of the line that passes it
   * - maximum_operand_bits
     - 64 bits of one name or select in a path condition
     - error at the name
   * - maximum_path_arcs
     - 4096 arcs of one path, its source bits times its destination bits for ``*>``
     - error at the path
   * - maximum_read_arcs
     - 65536 arcs of all paths of the files read together
     - error at the path that passes it
   * - maximum_condition_inputs
     - 20 input bits of all the conditions of one module
     - error at the module
   * - maximum_state_rows
     - 1048576 rows of the state tables of one run, 2 to the inputs of each table summed over the tables
     - error at the module that passes it, before any table is built
   * - maximum_condition_steps
     - 67108864 steps of the truth tables of one run, the nodes of each condition times the states of its inputs
     - error at the module that passes it, before any table is built

These are the other limits of this release.

* A condition is evaluated over 0 and 1 only. The standard treats a condition that evaluates to x or z as true,
  which only an x or z constant can cause here, so such a constant is refused rather than guessed.
* The table of a posedge or negedge arc holds the paths of that edge and the paths without an edge between the same
  bits, since a simulator applies both on that edge. The table without an edge holds only the paths without one.
  The kit's modules have no edge-sensitive paths.
* Macros with arguments, ```include <file>`` and the timing checks other than $setup, $hold, $setuphold,
  $width, $period, $recovery, $removal and $recrem are refused with an error.
* Parameters declared in a module's ``#( ... )`` header are skipped, so a port range or select index that uses one
  is an error. Parameters declared in the body are read.
* Attributes, ``(* ... *)``, are skipped. A specparam given a string, as the standard cells' ``CDS_LIBNAME``, is
  kept without a value, and using it as a delay is an error.
* Gate and net delays are recorded with their values. A delay given by a run-time variable, such as the kit's
  ``#slow_delay``, is kept and marked not constant.
* Each gate and continuous assignment is recorded as a driver with the names it reads, delayed or not, so the
  findings can follow a path's nets. A gate's inputs are numbered by the commas between its terminals, so a
  concatenation inside a terminal counts its own commas. Instances of modules and user primitives are not drivers.

The kit's models
----------------

The unit test VerilogKit.EveryModuleWithSpecifyParses reads the kit's file and compares, for every module, the
counts of specify blocks, paths and timing checks with a plain text count of the same blocks.
VerilogKit.StandardCellModelsParse does the same over the whole sky130_fd_sc_hd Verilog with its primitives, a
wider test of the grammar than the pads give. CI runs
``vetrace specify --counts --repeat 5`` on the kit after the unit tests, which prints the count table and the
median reading time of five reads.

The table gives what ``vetrace specify --counts --repeat 5`` printed in a clean-clone CI run on 2 cores, which
passed all its stages in 1848 s. The kit's file has 593276 bytes and 21 modules under these defines, and 7 of them
have a specify block. Its reading took 29.0 ms, the median of five reads (least 23.2 ms, most 34.7 ms).

.. list-table::
   :header-rows: 1

   * - module
     - paths
     - bit-level arcs
     - timing checks
     - structural findings
   * - sky130_fd_io__top_amuxsplitv2
     - 0
     - 0
     - 15
     - 0
   * - sky130_fd_io__top_gpio_ovtv2
     - 42
     - 42
     - 77
     - 0
   * - sky130_fd_io__top_gpiov2
     - 32
     - 32
     - 57
     - 0
   * - sky130_fd_io__top_gpiovrefv2
     - 0
     - 0
     - 15
     - 0
   * - sky130_fd_io__top_pwrdetv2
     - 6
     - 6
     - 1
     - 0
   * - sky130_fd_io__top_sio_macro
     - 64
     - 64
     - 154
     - 0
   * - sky130_fd_io__top_xres4v2
     - 5
     - 5
     - 2
     - 0
