Routed block
============

The routed block shows the slices working in a real block. It places eight bits of
every row cell that has signal pins in mirrored rows of ``iface_site``, holds each
up-shifter's output behind an isolation slice, ties every
row with its own end and tap slices, fills every gap, and routes the signals with
OpenROAD. signoff's routed check then runs the kit's maximal DRC deck and LVS on its
GDS, with every transistor's body compared to the supply that the block gives it.

Build it from the project's root:

.. code-block:: sh

   make routed

The flow reads the committed LEF in lef/, the kit's technology LEF and a crossing
netlist, prints its steps as it goes and stops at the first error.

Design
------

=================== ===========================================================
Item                How the flow builds it
=================== ===========================================================
Netlist             ``iface_audit.crossing`` writes ``iface_routed``: for each
                    row cell in signoff/iface.toml with signal pins, eight
                    instances and one 8-bit bus for each pin, named as the cell
                    less its ``iface_`` prefix (``lsup_1_A[7:0]``). A new cell
                    joins the block without a change to the flow.
Isolation           flow/routed/crossing.toml names the bits whose
                    ``iface_lsup_1`` output drives an ``iface_isolo_1``, every
                    bit in the committed block. The isolation slice's X takes
                    the bit of ``lsup_1_X``, and all of them share the block's
                    one ``ISO`` port. The isolation cell gets no bus of its own.
Rows                a fixed count of rows, mirrored every other one, so that
                    neighbouring rows share VSS and VDDL. Their length gives the
                    logic slices the share of each row set by ``utilisation``.
End slices          ``iface_end`` at both ends of every row, the right one
                    facing the other way
Tap slices          ``iface_tap`` in every row, so that no two consecutive tie
                    slices lie more than 28 um apart, centre to centre
Logic slices        block pins placed first, then global and detailed placement
                    with one site of padding beside each slice, and the pins
                    placed again by the slices. Most nets join one slice to one
                    pin, so the placer has no pull on a slice until its pin is
                    placed.
Fill                ``iface_fill_4``, ``iface_fill_2`` and ``iface_fill_1`` in
                    every gap. The flow fails on any stretch of a row left
                    empty, since a gap would cut the VDDH track and both wells.
Signals             global and detailed routing on Metal2 to Metal4, block pins
                    on Metal3 at the sides and Metal4 at top and bottom
=================== ===========================================================

Supplies
--------

======== ======================================================================
Supply   How it is joined and pinned
======== ======================================================================
VSS      pdngen follow-pin rails on Metal1, joined by a Metal2 stripe in the
         well-free margin of each end slice, 0.48 um from the row's outer edge.
         The stripes are the block pins.
VDDL     as VSS, with the stripes 1.44 um from the outer edge
VDDH     each row's VDDH track, joined between rows by the end slices' Metal2
         straps. The block pin lies on the strap of the first row's left end
         slice.
======== ======================================================================

Global connections tie each function slice's well and substrate ports to their
supplies: VNWH to VDDH, VNWL to VDDL and VSUB to VSS.

Tap placement
-------------

Every row gets the fewest taps that the site grid allows, such that consecutive
tie slices, end slices included, lie at most 28 um apart centre to centre. The
taps spread evenly along the row where the grid lets them. A P+ region then lies
at most 14 um from a slice centre, within the kit's latch-up distance LU.a. A row
shorter than its two end slices, or one where no tap fits within the pitch of the
last tie, stops the flow.

============================== ==================
Row length between end centres Tap slices
============================== ==================
up to 28.00 um                 none
28.48 um                       1
============================== ==================

Results
-------

Run ``make routed`` on the four-row block, here at commit 7539e37:

=========================== ===================================================
Figure                      Value
=========================== ===================================================
Block                       166.56 by 45.36 um, 4 rows of 347 sites
Instances                   342: 8 each of ``iface_lsup_1``, ``iface_lsup_2``,
                            ``iface_lsdn_1`` and ``iface_isolo_1``, 8
                            ``iface_end``, 20 ``iface_tap``, 218
                            ``iface_fill_4``, 24 ``iface_fill_2``, 40
                            ``iface_fill_1``
Detailed routing            no DRC marker and no unrouted net
Wall time                   4.4 s (median of 5 whole-process runs, ``make
                            routed`` after ``make audit``, 8 cores)
=========================== ===================================================

Run ``signoff run signoff/iface.toml --only routed``: the block's GDS passes the
kit's DRC deck with its extra rules (LU.a included) and LVS with 224 devices, each
body on its supply.

``make routed`` ends with the domains deck on the block's GDS (doc/domains.rst). It
finds nothing: the ``lsup_1_A`` and ``lsup_2_A`` inputs take VDDL and the
``lsdn_1_A`` inputs and ``ISO`` take VDDH from the slice pins that they feed, each
well is tied to one supply that no P+ region inside it exceeds, and the 48 lv devices
reach no VDDH.

Outputs
-------

=============================== ===============================================
File in build/routed/           What it holds
=============================== ===============================================
iface_routed.v                  the crossing netlist
domains.toml                    cells/domains.toml with the block's entry, for
                                the domains deck
1_floorplan.odb, .def           rows, end and tap slices, pins and supplies
2_place.odb                     placed logic slices and fill
final.odb, final.def            the routed block, read by signoff
final.gds                       the routed block with the slices' own layouts
route_drc.rpt                   the detailed router's markers, empty when clean
floorplan.log, place.log,       each step's whole OpenROAD log
route.log
=============================== ===============================================

Settings
--------

Every setting is in flow/routed/config.tcl.

=================== ========= =================================================
Setting             Value     Meaning
=================== ========= =================================================
``rows``            4         rows of the block
``utilisation``     0.25      share of each row between its ends that the
                              logic slices take, and the placer's density.
                              It keeps each row of the 8-bit crossing long
                              enough to need a tap slice.
``tap_pitch``       28.0      greatest distance between consecutive ties, um
``padding``         1         sites left beside each logic slice
``stripe_x``        0.48,     x of the VSS and VDDL stripes from each end
                    1.44      slice's outer edge, um
``signal_layers``   Metal2 to routing layers of the signals
                    Metal4
``seed``            1         the detailed router's seed
=================== ========= =================================================

OpenROAD runs on one thread, so every run gives the same block. A test may set
``ROUTED_BUILD`` to build elsewhere and ``ROUTED_ROWS`` to change the row count.
