Pad descriptions
================

Each pad that Vetrace characterises has a description, ``pads/CELL.toml``, read with toml11. It holds what the
runs need to know about the pad and nothing that the kit already says. The ports, supplies, modes, arcs and grids
come from the description. The conditions of every arc come from the kit's Verilog, and the names of every port
in the three views come from the port map that ``vetrace kit`` builds from the kit (doc/pads.rst).

Contents
--------

.. list-table::
   :header-rows: 1

   * - table
     - keys
     - what it gives
   * - top
     - ``cell``, ``title``
     - the subcircuit and module name, which must equal the file's name
   * - ``[[supply]]``
     - ``name``, ``level``, ``signoff``
     - each supply pin in the Liberty's order, the corner supply that drives it (vccd, vcchib, vddio, vdda, vswitch
       or 0) and its bias in signoff/vetrace.toml
   * - ``[[port]]``
     - ``name``, ``direction``, ``power``, ``ground``, ``signoff``
     - each signal port in the subcircuit's order by its Verilog name, its domain, and a bias that holds in every
       mode (open, or free for the pins signoff's logic check drives)
   * - ``[[substitution]]``
     - ``subckt``, ``instance``, ``from``, ``to``, ``reason``
     - a device model swapped in the prepared netlist (doc/netlist.rst)
   * - ``[[enable]]``
     - ``pin``, ``level``
     - the static enables of every mode, in the order that the ``when`` text lists them
   * - ``[[mode]]``
     - ``name``, ``extra_window_ns``
     - one characterised mode, with time added to every edge window
   * - ``[[mode.pin]]``
     - ``pin``, ``level``
     - the pins that set the mode, such as DM and SLOW
   * - ``[[mode.arc]]``
     - ``kind``, ``related_pin``, ``pin``, ``held``, ``timing_type``, ``timing_sense``, ``deck``
     - one arc of the mode (data, enable or disable), the deck template that measures it, and the pins its deck
       holds besides the mode's, such as OE_N low for the data arc
   * - ``[grid.NAME]``
     - ``transitions``, ``loads``
     - index_1 in ns and index_2 in pF above the lightest point, for ``--grid NAME``

A level names a supply, and it must be the power or the ground of the pin's own domain. OUT on VCCHIB can be held
at VCCHIB or VSSD, never at VDDIO.

Conditions
----------

The description names no condition. For each arc of each mode, Vetrace takes the state that the arc runs in,
which is the arc's held pins, the mode's pins and the enables, and finds the one specify path of the kit's module
from the related pin to the arc's pin whose ``if`` condition holds in that state.

.. list-table::
   :header-rows: 1

   * - written
     - from
   * - ``sdf_cond`` and COND
     - the path's condition as the kit's source writes it, with blanks run together
   * - ``when``
     - the same condition in Liberty names through the port map, X==1'b1 as X and X==1'b0 as !X, then every pin of
       the state that the condition does not read, in the state's order

For gpiov2's data arc with SLOW = 0 this gives ``sdf_cond`` ``OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0
& SLOW==1'b0`` from the kit's Verilog, and a ``when`` that starts ``!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`` and goes
on with the thirteen enables. The SDF writer derives COND again from the written ``when`` and refuses a library
whose ``sdf_cond`` is not the kit's text.

A path whose condition reads a pin that the state leaves open, or two paths that both hold, stop the run. A state
that no path covers is characterised with the description's own state, its ``when`` is the state alone and it has
no ``sdf_cond``, and the run reports it as having no Verilog path.

Errors
------

Every error names the file and the line. A syntax error, a missing key, an unknown key at any level, a value of
the wrong type, a port that the kit's subcircuit lacks, a level outside the port's domain, a port or pin given
twice, a mode pin that is also an enable, an unknown arc kind, and a grid whose points do not rise each stop the
read. tests/description_test.cpp holds one case file of tests/cases/pads/ for each.

The hand-off to signoff
-----------------------

signoff reads signoff/vetrace.toml, not the description. The test ``DescriptionSignoff`` builds the ``bias``
table and the ``legal`` expression of the CI mode from the description and requires signoff/vetrace.toml to hold
exactly these. A supply gives its ``signoff`` name, a port its fixed bias, and an enable the bias of its level's
supply. The mode's pins make ``legal``, such as ``DM[2] & DM[1] & !DM[0] & !SLOW``.
