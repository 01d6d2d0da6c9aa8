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
                 of the right end slice, over the full height and the outer
                 rails' width, with a via where each crosses an end slice's pin
                 of its own supply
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

=================================== ==============================================
Output                              Written from
=================================== ==============================================
``build/gds/iface_bus8.gds``        the slices' GDS, placed as the description says
``build/bus/iface_bus8.spice``      the description and the slices' schematics
``build/bus/iface_bus8_netlist.v``  the description, as a Verilog netlist of the
                                    slices for the block's timing
``build/bus/domains.toml``          ``cells/domains.toml`` with the block's entry
``build/lef/iface_bus8.lef``        the block's GDS, CLASS BLOCK, as in `Placing
                                    the block in a chip`_
=================================== ==============================================

Every GDS that the build writes holds one top cell, named as the file. The writer
stops on a second one, and the assembler leaves out the slices that no gap needs.

To build a description of your own, run
``python -m iface_audit.assemble PATH.toml`` and then
``python -m iface_audit.assemble PATH.toml --abstract build/lef``. The block takes
the file's name.

Placing the block in a chip
---------------------------

A chip places iface_bus8 as a hard macro from ``lef/iface_bus8.lef`` and
``build/gds/iface_bus8.gds``, and ties its supplies with ``flow/bus/hookup.tcl``.

============== ===============================================================
Abstract       Value
============== ===============================================================
Outline        45.6 by 23.12 um, with every shape of the GDS inside it, the
               outer rails and ties included
Origin         ``ORIGIN 0 0.22`` and ``FOREIGN iface_bus8 0 -0.22``. The
               layout's origin, the centre of the lower VSS rail, lies 0.22 um
               above the outline's lower edge, and the upper VSS rail's centre
               0.22 um below its upper edge.
Pins           one shape a PORT: a signal pin is its Metal2 strip, VDDL and
               VSS each the Metal2 stripe of the right end slice, and VDDH the
               Metal2 strap of each end column. All other metal, the Metal1
               pads of the pins included, is obstruction, so that OpenROAD's
               router sees one polygon a pin.
Antenna        ANTENNAGATEAREA and ANTENNADIFFAREA on every signal pin, as on
               the slices (doc/frame.rst)
Metal3 and up  free, for routing over the block and for the hook-up's straps
============== ===============================================================

Keep to these rules when you place it.

=================== ===========================================================
Rule                Value
=================== ===========================================================
Command             ``place_macro -exact``, orientation R0 or MX, x on the 0.48
                    um CoreSite grid. OpenROAD-flow-scripts' ihp-sg13g2 tracks
                    put Metal2 on a 0.42 um pitch and the block's pins lie on its
                    own 0.48 um grid, so place_macro without -exact moves the
                    block off the row grid to align pins (design review C3). The
                    router reaches the pins from Metal3, whose tracks lie on
                    0.48 um.
Row boundary        y = B - 0.22 um, where B is a VSS row boundary. The block's
                    VSS rail centres then lie on B and B + 22.68 um, which is
                    again a VSS boundary, as VSS boundaries lie 7.56 um apart.
Rows under it       cut with ``cut_rows`` under the outline and the side halo.
                    The outline reaches 0.22 um into the kit row above and the
                    kit row below, so those rows lose their sites beside the
                    block too, and no kit follow-pin runs under it.
Side halo           0.96 um at the left and the right, two CoreSite widths
Port buffers        none on the VDDH-domain nets, A6, A7, ISO and X0 to X5,
                    because the kit's buffers are 1.2 V cells. In
                    OpenROAD-flow-scripts set ``DONT_BUFFER_PORTS = 1``, and keep
                    the resizer off those nets with ``set_dont_touch``.
Upper grid          a strap of each of VDD, VSS and VDDH across the block on the
                    hook-up's upper layer, for its straps to reach
=================== ===========================================================

The side halo follows from the wells. The block's VDDH well starts 1.80 um in
from each side, and a kit cell's NWell reaches 0.24 um past its outline. NW.b1
(1.8 um) between the kit's VDD well and the VDDH well needs a halo of 0.24 um, and
NW.b (0.62 um) between the kit's VDD well and the block's VDDL well, which the
chip's grid makes one net, needs 0.86 um. ``tests/test_bus_chip.py`` places
``sg13g2_decap_4`` columns beside the block in six mirrored kit rows, joins their
rails to the block's, and runs both decks (``tests/cases/bus_neighbours.py``).

========== ======================== =========================================
Side halo  Kit DRC                  Domains deck
========== ======================== =========================================
0          clean                    4 well spacing findings, NW.b1, 1.56 um
0.48 um    NW.b, 8 markers          clean
0.96 um    clean                    clean
========== ======================== =========================================

The kit's DRC is silent on the flush neighbour because its NW.b1 rule joins the
two wells through the devices' Activ (doc/frame.rst, Well gap in the kit's deck).

Hook-up
~~~~~~~

``flow/bus/hookup.tcl`` ties every placed iface_bus block to the chip's nets and
lays a macro grid over it: Metal3 straps 0.44 um wide, one of each net for every
11.34 um of height, with vias down to the block's Metal2 supply pins and up to the
chip's grid. VDDH stays a net and a pin of its own, never joined to VDD. The
script stops if the design holds no bus block, or if ``iface_io_net`` names the
core net.

===================== ============ ============================================
Variable              Default      Meaning
===================== ============ ============================================
``iface_core_net``    VDD          the chip's core net, which VDDL joins
``iface_io_net``      VDDH         the net of the block's VDDH pin
``iface_ground_net``  VSS          the ground net
``iface_upper_layer`` TopMetal1    the chip's grid layer that the straps reach
===================== ============ ============================================

Source it after your own grid is defined and before ``pdngen``. VDDH must exist
as a power net and belong to the voltage domain:

.. code-block:: tcl

   set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
   # define the core grid, with straps of VDD, VSS and VDDH on TopMetal1
   source flow/bus/hookup.tcl
   pdngen

``tests/cases/bus_chip.tcl`` does this on a 100 by 80 um die with the platform's
tracks, places the block by the rules above and routes its pins to the die's edge.
``tests/test_bus_chip.py`` runs it, streams the chip with the block's GDS, and runs
the kit's DRC and the domains deck on it.

=============================================== ===============================
Chip case                                       Result
=============================================== ===============================
rails on a VSS boundary                         no DRT-6000 warning, all shapes
                                                of VDD, VSS and VDDH connected,
                                                VDDL on VDD, VDDH on VDDH, a
                                                route with no violation, A0 in
                                                the GDS where OpenROAD puts it,
                                                both decks clean
rails on a VDD boundary                         both decks clean, as the cut
                                                rows keep follow-pins off the
                                                block
rails on a VDD boundary, outline on the rail    a supply short of VDD and VSS
centres                                         in the domains deck, none in
                                                the kit's DRC
=============================================== ===============================

The last case is the block's abstract as it was before its outline took in the
outer rails: the kit row beside the block keeps its sites, and its follow-pin runs
under the block's VSS rail.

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
isolation cell's data and enable pins come from its entry in ``cells/cells.toml``.

A description that can't be built stops the assembler with an error, and nothing is
written. That covers a slice that is not a function slice of ``cells/domains.toml``,
slices of a bit that differ in width, too few rows for isolation, a row count that is
no whole number of bands, bits that do not split evenly over the bands, an isolation
with no enable, an isolation slice that takes its data on another supply than the bit
drives, a port name used twice, an unknown key and a file that is no TOML.

Timing and power
----------------

iface_bus8 is a cell of each corner's Liberty in lib/, beside the slices, so your
flow times and powers a path through it as through a slice. ``make char`` writes it
in a block step (``python -m char.block``) between the simulate step and the write
step, and ``python -m char.verilog`` writes its Verilog model,
``cells/iface_bus8/iface_bus8.v``, with specify delays from the typical Liberty.

========== ========== ====================== ==================== ===================
Pin        Direction  related_power_pin and  power_down_function  Arcs
                      input_signal_level
========== ========== ====================== ==================== ===================
A0 to A5   input      VDDL                                        to its X
A6, A7     input      VDDH                                        to its X
ISO        input      VDDH                                        to X0 to X5
X0 to X5   output     VDDH                   ``!VDDH + VSS``
X6, X7     output     VDDL                   ``!VDDL + VSS``
========== ========== ====================== ==================== ===================

X0 to X5 name only VDDH and VSS, because ISO holds them at 0 whatever VDDL does: only
the isolation slice's stages lie on the clamp's path (doc/datasheet.rst,
Characterisation).

The block's tables come from the slices' own Liberty and the block's wiring, never
from a transient of the whole block:

==================== =====================================================================
Figure               How the block step makes it
==================== =====================================================================
Wiring               each net's capacitance in the block's extraction less that of the
                     slice pins on it: 1.1 to 1.4 fF between a shifter and its isolation
                     slice, 6.1 fF on the ISO line
Delay                OpenSTA's ``write_timing_model`` over the block's slices
                     (``build/bus/iface_bus8_netlist.v``, written by the assembler), the
                     slices' Liberty of the corner and the wiring on each net, one model
                     at each input slew of the tables
Transition           the last slice's table, read at the slew that reaches it and its
                     load, because OpenSTA's model gives one transition an output
                     whatever the arc
Pin capacitance      the slice pins' and the net's wiring
Energy of an arc     each slice's energy, read at the slew that reaches it and its load;
                     the wiring between two slices is charged inside the block
Energy of ISO        every isolation slice's enable stage moves on each edge of ISO, so
                     ISO carries that energy as a group of its own and each ISO arc the
                     rest of its isolation slice's
Energy of A0 to A5   the shifter switches while ISO holds X: a group with ``when : "ISO"``
Leakage              four operating points of the block's extraction in ngspice, every A
                     low and every A high with ISO low and high. Each bit leaks on its own,
                     so the mean of the two is the mean over every state of the A inputs,
                     given for ISO low and for ISO high
==================== =====================================================================

The step makes two runs a corner, one OpenSTA session and one ngspice run, and prints
their count and wall time. signoff's liberty and arcs checks judge the block against
fresh ngspice runs on its extraction as they judge a slice. Three of signoff's energy
items on the block stay open in signoff/pending: an output's energy from ISO, whose
side states move several outputs at once. ``tests/test_char_block.py`` runs ISO on the
extraction with none, one and six outputs moving, and each time the block's energy is
ISO's own group and one ISO arc for each moving output, within 3%.

Sign-off
--------

signoff/iface.toml lists iface_bus8 as a cell with ``row = false``. signoff's drc,
lvs, pex, lef, original, logic, liberty and arcs checks judge it, and its drc proves
the slices' abutment as built. The logic check drives A6, A7 and ISO from VDDH and
judges X0 to X5 against VDDH, by the cell's ``levels``. The ``[[rebuilt]]`` entries
compare its committed LEF and Liberty with the ones just built.

The three planted faults of the domains deck are each caught on the block too, by
``make bus`` (faults ``lv_pmos_on_vddh_bus``, ``vddh_well_on_vddl_bus`` and
``vddh_on_shared_rail_bus``).

Three more faults plant bugs in the block's views for a chip, each caught by its
test: ``block_pin_pieces`` puts a pin's Metal1 pads back into its LEF pin,
``antenna_areas_swapped`` swaps the gate and diffusion areas, and
``vddh_on_core_net`` ties the block's VDDH to the chip's core net in the hook-up.

The block's area and the deck's run time on it are in doc/datasheet.rst.
