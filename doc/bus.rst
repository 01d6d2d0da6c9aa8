Bus block
=========

iface_bus8 is an 8-bit crossing built from the library's slices as one hard block.
Bits 0 to 5 are up-shifted, each held behind an ``iface_isolo_1`` on the block's one
``ISO`` port, and bits 6 and 7 are down-shifted. Every Release 1 function slice is
used. ``iface_audit/assemble.py`` builds the block from a short description,
``cells/iface_bus8/iface_bus8.toml``, and you can build other widths and mixes from
descriptions of your own.

============ ================ ================= ===========
Bits         Slice            Isolation         X domain
============ ================ ================= ===========
0, 1, 2      ``iface_lsup_1`` ``iface_isolo_1`` VDDH
3, 4, 5      ``iface_lsup_2`` ``iface_isolo_1`` VDDH
6, 7         ``iface_lsdn_1`` none              VDDL
============ ================ ================= ===========

Ports
-----

Every signal port is named by the slice pin and the bit, so that the schematic,
Verilog, LEF and the simulators all read one plain name.

========== ========= ====== ====================================================
Port       Direction Layer  Use
========== ========= ====== ====================================================
A0 to A7   input     Metal2 data in, on the slice's own A pin: 0 to VDDL on bits
                            0 to 5, 0 to VDDH on bits 6 and 7
ISO        input     Metal2 high holds X0 to X5 at 0; a riser in the left end
                            slice, driven from VDDH
X0 to X7   output    Metal2 data out, on the isolation slice's X pin where there
                            is one
VDDL       supply    Metal2 stripe in the right end slice, on every VDDL rail
VDDH       supply    Metal2 strap of each end slice, on every VDDH track
VSS        ground    Metal2 stripe in the right end slice, on every VSS rail
========== ========= ====== ====================================================

Floorplan
---------

The block is made of bands. A band holds its bits side by side on the bit pitch, in
one row of bit slices with a row of their isolation slices above. A bit without
isolation gets fill above it. Rows are mirrored in turn, so that neighbouring rows
share their VSS or VDDL rail, as in doc/frame.rst.

Every row starts and ends with an ``iface_end``, and gets an ``iface_tap`` wherever
the next tie would otherwise lie more than the tap pitch from the last one. Distances
run between slice centres, end slices included. The assembler places the fewest taps
the pitch allows and spreads them evenly where the bit boundaries let it. Both rows of
a band carry their taps in the same columns, so the bits stay lined up.

The block's own wires use Metal1 and Metal2 only, so Metal3 and above stay free for
routing over it.

================ =============================================================
Wire             Where
================ =============================================================
Jumper           Metal2 from a bit slice's X up across the shared VDDL rail to
                 its isolation slice's A, with a Metal1 jog at the centre of the
                 lv PMOS band where the two pins sit on different tracks
Enable line      Metal1 at the centre of the lv NMOS band of each isolation
                 row, fed by a Metal2 stub on every ISO pin
Enable riser     Metal2 on the second track of the left end slice, joining the
                 enable lines of every band
Supply stripes   Metal2, 0.44 um wide, on the first (VSS) and third (VDDL) track
                 of the right end slice, with a via where each crosses an end
                 slice's pin of its own supply
VDDH             the end slices' own straps, which join across every row
================ =============================================================

An isolation slice has hv devices only, so its lv bands carry no metal of its own,
and the jumpers and enable lines run there. Before a wire goes into the block, the
assembler checks that it keeps the wide-metal space (M1.e, Mn.e) from every slice
shape that it does not connect to, and stops with the wire's name and place if not.

Building
--------

``make bus`` builds the slices, assembles iface_bus8, runs the domains deck on it
and writes its LEF. ``make audit`` runs it too. Commit ``lef/iface_bus8.lef`` after
a change, as for the slices.

=============================== ==============================================
Output                          Written from
=============================== ==============================================
``build/gds/iface_bus8.gds``    the slices' GDS, placed as the description says
``build/bus/iface_bus8.spice``  the description and the slices' schematics
``build/bus/iface_bus8.v``      the description and the slices' functions in
                                ``char/cells.toml``; no timing
``build/bus/domains.toml``      ``cells/domains.toml`` with the block's entry
``build/lef/iface_bus8.lef``    the block's GDS, CLASS BLOCK, every port's metal
                                as its pin and all other metal as obstruction
=============================== ==============================================

To build a description of your own, run
``python -m iface_audit.assemble PATH.toml`` and then
``python -m iface_audit.assemble PATH.toml --abstract build/lef``. The block takes
the file's name.

Description
-----------

================ ==============================================================
Key              Meaning
================ ==============================================================
``bits``         number of bits
``slices``       the function slice of each bit, from bit 0: a slice with one
                 input and one output
``rows``         number of rows, a whole number of bands: two rows a band with
                 isolation, one without
``tap_pitch``    greatest distance between neighbouring ties in a row, in um
``[isolation]``  ``cell``, the isolation slice; ``bits``, the bits it holds;
                 ``enable``, the block port on its enable pin
================ ==============================================================

The bits split evenly over the bands, bit 0 at the left of the lowest band. The
isolation cell's data and enable pins come from its entry in ``char/cells.toml``.

A description that can't be built stops the assembler with an error, and nothing is
written. That covers a slice that is not a function slice of ``cells/domains.toml``,
slices of a bit that differ in width, too few rows for isolation, a row count that is
no whole number of bands, bits that do not split evenly over the bands, an isolation
with no enable, an isolation slice that takes its data on another supply than the bit
drives, a port name used twice, an unknown key and a file that is no TOML.

Sign-off
--------

signoff/iface.toml lists iface_bus8 as a cell with ``row = false``. signoff's drc,
lvs, pex, lef, original and logic checks judge it, and its drc proves the slices'
abutment as built. The logic check drives A6, A7 and ISO from VDDH and judges X0 to X5
against VDDH, by the cell's ``levels``. The block has no Liberty, so its Verilog
model has no timing, and signoff's liberty and arcs checks leave it out. The
``[[rebuilt]]`` entry for ``lef/*.lef`` compares its committed LEF with the one just
built.

The three planted faults of the domains deck are each caught on the block too, by
``make bus`` (faults ``lv_pmos_on_vddh_bus``, ``vddh_well_on_vddl_bus`` and
``vddh_on_shared_rail_bus``).

The block's area and the deck's run time on it are in doc/datasheet.rst.
