Pad netlist
===========

Design
------

Vetrace never simulates the kit's sky130_fd_io SPICE netlist as it stands.
``vetrace netlist --pad PAD`` reads that netlist from the kit named by ``PDK_ROOT``,
keeps the pad's top cell and every subcircuit it instantiates, all the way
down, and writes the result to ``build/netlist/PAD.sp``. Vetrace and signoff
simulate that file and no other. No transistor of the kit's netlist carries
source or drain areas or perimeters, and the netlist holds no wiring, so every
figure measured on it leaves out the junction and wiring capacitance of the pad
as laid out, in the pre-drivers as well as on PAD. If you point a deck at the
kit netlist directly, you skip the substitutions below and the pad will not
load.

Devices stay out of the file. Their models come from the sky130 device
library, which each deck includes at the corner it runs.

Normal operation
----------------

Run ``build/vetrace netlist --pad sky130_fd_io__top_gpiov2`` from the project's root once per kit
(``--pad`` defaults to gpiov2, and ``vetrace characterise`` runs this step first). It replaces the previous file only
when it succeeds: the new netlist goes into a temporary file beside the
target, which is then renamed. If a run fails, you keep the previous
netlist, or get no file at all, and never a partial one. The command creates
any missing folders.

The written file holds:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Content
   * - Header comment
     - The kit netlist's base name, the top cell, the number of subcircuits
       kept and every substitution with its reason
   * - Subcircuits
     - Each kept ``.SUBCKT`` through its ``.ENDS``, copied line for line
       with comments, continuation lines and parameters such as ``m=``,
       children before parents

Subcircuits that the pad does not use are left out. For
``sky130_fd_io__top_gpiov2``, 95 of the kit's 463 subcircuits are kept.

Checks
------

Vetrace stops without writing the netlist if any of these checks fail:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Message names
   * - The kit netlist cannot be read
     - The path
   * - The top cell is not a subcircuit of the kit netlist
     - The top cell
   * - An ``X`` instance in a kept subcircuit names neither a subcircuit of
       the kit netlist nor a ``sky130_fd_pr__`` device
     - The instance, its subcircuit and the line
   * - A substitution matches no instance line, or more than one, in its
       subcircuit
     - The substitution and the number of matches
   * - A substitution names a subcircuit that the top cell does not use
     - The subcircuit

The kit netlist is read case-insensitively: ``.SUBCKT`` and ``.ends`` match,
and so do instance and subcircuit names.

Substitutions
-------------

A substitution changes the device model on one instance line of one
subcircuit. Nodes, sizes and every other parameter stay as they are in the
kit. If the kit netlist has the same line in another subcircuit, that copy
is left alone. The substitution must match exactly one line, so if a kit
update moves or renames the instance, you get an error instead of silently
losing the substitution.

.. list-table::
   :header-rows: 1
   :widths: 14 6 13 13 8 20 26

   * - Subcircuit
     - Instance
     - Device from
     - Device to
     - Size
     - Reason
     - Measured effect
   * - ``sky130_fd_io__signal_5_sym_hv_local_5term``
     - ``XI1``
     - ``sky130_fd_pr__esd_nfet_g5v0d10v5``
     - ``sky130_fd_pr__nfet_g5v0d10v5``
     - W = 5.4 um, L = 0.6 um, m = 1
     - This clamp is a grounded-gate ESD device on IN_H in the input path.
       No bin of the ESD model covers this width, so ngspice cannot load
       the clamp.
     - You cannot run IN_H with the original device, because ngspice does
       not load it. It stops with "could not find a valid modelname". The
       clamp's gate is on VSSD, so the clamp is off in every characterised
       state (see below).

The gpiov2 input path uses this subcircuit twice, in
``sky130_fd_io__gpio_ovtv2_buf_localesd``, so the one substitution covers
both devices:

.. list-table::
   :header-rows: 1
   :widths: 20 25 15 40

   * - Instance
     - Drain and source
     - Gate and body
     - State
   * - ``Xggnfet1_q0``
     - IN_H and VSSD
     - VSSD
     - Gate tied to its source, so always off
   * - ``Xggnfet6_q0``
     - VDDIO_Q and IN_H
     - VSSD
     - Off while IN_H stays between VSSD and VDDIO_Q

Another subcircuit in the kit netlist,
``sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd``, has a lower-case
line with the same device and size. ``sky130_fd_io__top_gpiov2`` does not
use it, so it is not in the netlist. After the substitution, the gpiov2
netlist has no ``sky130_fd_pr__esd_nfet_g5v0d10v5`` left.
