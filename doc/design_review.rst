Design review
=============

This table follows each finding of the plan's design review (the design review of
the architecture, by its finding number) and each case of the second review of the
plan to the test or run that shows it handled. A part that is not built yet names
its row in signoff/pending.

Runs named below:

=========== ===================================================================
Run         What it is
=========== ===================================================================
signoff     ``signoff run signoff/iface.toml`` (``make test`` runs it)
pytest      ``make pytest``, the tests in tests/
frame       ``make audit``, the frame check of every built cell
domains     ``make audit``, the domains deck (doc/domains.rst) on every built
            cell and on iface_bus8, and ``make routed``, the same deck on the
            routed block
faults      signoff's faults check: each planted patch in tests/faults/ must
            fail ``make domains`` or ``make bus``, or the check that its entry
            names after its build
char        ``make char`` (doc/datasheet.rst): the simulate step, the block
            step, the write step and the datasheet bench
routed      ``make routed`` and signoff's routed check: the routed block's GDS in
            the kit's DRC deck with its extra rules (LU.a included) and in LVS,
            every transistor's body on its supply
=========== ===================================================================

Findings of the design review
-----------------------------

======= ================================================ ==================================== ==========
Finding Handled by                                       Shown by                             State
======= ================================================ ==================================== ==========
O1      supply nets as sources, never conduits           domains: iface_lsup_1, iface_bus8    handled
                                                         and the routed block clean; pytest,
                                                         test_domains (every built cell
                                                         clean)
O2      a ThickGateOx band with fixed y edges that       signoff, abutment of every slice     handled
        every slice draws alike; islands elsewhere       pair in every flip; pytest,
        0.43 um inside the outline                       test_frame (a band edge 0.005 um
                                                         off fails, an island 0.005 um short
                                                         of its margin fails)
O3      end slices tie all three, taps in every row      routed: no LU.a marker, every hv     handled
        at most 28 um apart by the flow's own loop       PMOS body on VDDH in LVS; domains:
                                                         the well tie check clean on the
                                                         routed block and iface_bus8; pytest,
                                                         test_routed (every row of the block
                                                         keeps the pitch, a row 0.48 um past
                                                         it gets a tap) and test_assemble (a
                                                         bus row 0.01 um past the pitch gets
                                                         a tap)
O4      a well with no P+ is tied to its band's supply   pytest, test_domains (an empty       handled
                                                         VDDH band tied to VDDH passes, one
                                                         tied to VDDL is flagged); faults,
                                                         vddh_well_on_vddl
O5      the cross corner, with its own Liberty and       signoff, spec rows lsup_1_tplh and   handled
        the lowest-VDDL search run there. It is not the  lsup_1_tphl, liberty and arcs at
        worst contest, and the datasheet's At each       all four corners, the cross corner
        corner says what the four corners do not bound   included; the stretch row
                                                         lsup_1_lowest_vddl at all four;
                                                         char, the datasheet's lowest VDDL
                                                         at the typical and cross corners
L1      fill slices in Release 1, in every gap of the    routed: drc and lvs with VDDH one    handled
        routed block and of the bus block                net; signoff drc and abutment of
                                                         iface_fill_1, _2 and _4, and drc and
                                                         lvs of iface_bus8, whose bits 6 and
                                                         7 have fill above them; pytest,
                                                         test_routed (an empty site is found)
L2      the deck fails on a missing seed                 pytest, test_domains: a supply       handled
                                                         label written VDD_H, a label on no
                                                         metal, an input with no domain, a
                                                         function cell with no MOS, a garbled
                                                         GDS, the kit nokit, a missing kit
                                                         file and an ntap1 net with no supply
                                                         each end the run with code 2
L3      each P+ region against its well's tie, and on    pytest, test_domains (an hv PMOS     handled
        row cells against its band's supply; hv PMOS     from VDDL in the VDDH band is
        from VDDL in a band of the VDDL well             flagged by the band rule alone);
                                                         domains and frame: iface_lsdn_1,
                                                         whose hv PMOS from VDDL sits in
                                                         that band, clean; pytest,
                                                         test_frame (that band's edges)
L4      the kit deck may not see the well gap; the       pytest, test_well_gap: the kit deck  handled
        domains deck's well spacing check holds it       flags tied bands 1.0 um apart and
                                                         says nothing once channels join
                                                         them; test_domains: the domains deck
                                                         flags the joined bands, and bands
                                                         0.005 um under NW.b1, and passes
                                                         them at NW.b1
B1      5 by 5 tables, one ngspice process a table,      char, the run count and wall time    handled
        the kit's cells at one point only, and a         that the simulate step and the
        budget of 20 minutes on 2 cores                  datasheet bench print, in CI's log
                                                         and on 2 cores (doc/datasheet.rst)
B2      bisection of the lowest VDDL to 10 mV in a       pytest, test_char_second (the        handled
        20 ns window                                     bisection agrees with a linear sweep
                                                         of 10 mV steps 50 mV either side);
                                                         test_char_lowest (an output 1 ps
                                                         past the window or 1 mV short of
                                                         the band does not convert)
B3      separate simulate and write steps                faults, liberty_edges_swapped: a     handled
                                                         writer fault rebuilt by ``make lib``
                                                         alone and caught by signoff's arcs
                                                         check; the faults check ran all
                                                         four faults in 3.6 s in CI at
                                                         commit be54f95
B4      ``make cell``, ``make char CELL=NAME`` and       the README's working section, run    handled
        ``signoff run --only``                           from a fresh clone: ``make audit``,
                                                         ``make cell CELL=iface_lsup_1``,
                                                         then drc, lvs and lef in about ten
                                                         seconds; ``make char
                                                         CELL=iface_lsup_1``
======= ================================================ ==================================== ==========

Findings of the domains file review
-----------------------------------

======= ================================================ ==================================== ==========
Finding Handled by                                       Shown by                             State
======= ================================================ ==================================== ==========
D1      a kind for each cell, MOS asked of function and  domains: every built cell clean, the handled
        block cells only, well ports that tie wells      tap with no MOS and iface_lsup_1
                                                         with no ntap1; faults,
                                                         vddh_well_on_vddl says well tie;
                                                         pytest, test_domains (a function
                                                         cell with no MOS fails)
D2      every pin in the file, labels from the top       pytest, test_kit_parts (a shifter    handled
        cell's conductor layers only, other text         of kit PCells labelled vdd, iovdd
        reported as ignored                              and vss passes, with the PCells'
                                                         text listed as ignored);
                                                         test_domains (iface_lsup_1 with its
                                                         output X passes, VDD_H fails)
D3      ptap1 ties join the substrate softly; a short    pytest, test_domains (two grounds    handled
        only across supplies or voltages                 tapping the substrate pass and keep
                                                         two nets; VDDL and VDDH on one metal
                                                         net are flagged)
D4      a P+ region, MOS or diode, above its well's tie  pytest, test_kit_parts (a dpantenna  handled
                                                         on VSS in a VDDH well passes, one
                                                         reaching VDDH in a VDDL well is
                                                         flagged); test_domains (the L3 case
                                                         is still flagged)
D5      the supplies of each cell in the file            pytest, test_domains (a two-cell     handled
                                                         library file, one cell without
                                                         VDDH, passes on both)
======= ================================================ ==================================== ==========

Findings on layouts drawn elsewhere
-----------------------------------

The probe's findings (H) and the reviewer's (R) on the deck's behaviour with layouts
that this project did not draw. Each case is drawn by the project in tests/cases/.

======= ================================================ ==================================== ==========
Finding Handled by                                       Shown by                             State
======= ================================================ ==================================== ==========
H1      a well whose ntap1 carries no supply is a well   pytest, test_foreign (two floating   handled
        tie finding, all of them in one run              guard rings give two findings at two
                                                         places, exit 1); test_domains (an
                                                         ntap1 on an unlabelled track is a
                                                         finding, VDD_H still ends the run)
H2      a child's label named as CELL/LABEL              pytest, test_foreign (a VDDH label   handled
                                                         and an input label only in pad
                                                         cells: exit 2 without the names,
                                                         clean with them)
H3      rails from the entry                             pytest, test_domains (an hv row cell handled
                                                         with VDDH on its top rail is clean
                                                         with rails VSS and VDDH)
H4      a function or block cell stops only with no MOS  pytest, test_foreign (the kit's      handled
        and no diode                                     antenna cell runs clean);
                                                         test_domains (a fill slice entered
                                                         as a function cell ends the run)
H5      a place in um on every finding                   pytest, test_domains (every printed  handled
                                                         finding and every marker of every
                                                         flagged case, all six checks)
H6      linear steps and kept hierarchy at chip scale:   pytest, test_chip (the quarter chip  handled
        extraction keeps the hierarchy and flattens the  gives its planted findings, and its
        netlist after, places come from shapes gathered  extraction matches a flattened
        once a layer, the substrate's ties are one-way   copy's devices, used nets and
        link devices, and lv exposure walks the nets     labels); make bench-deck (both
        that reach VDDH                                  chips timed beside the kit's DRC,
                                                         doc/domains.rst)
H7      drawn nBuLay joins the NWells it touches, and    pytest, test_foreign (two wells      handled
        isolates the PWell inside a ring over it         joined only by nBuLay are one tied
                                                         net; an isolation box with no ntap1
                                                         gives one finding; the substrate is
                                                         one net under plain rings and two
                                                         with a box)
R1      the entry gives the rails; rail use never        pytest, test_domains (the planted    handled
        infers them                                      vddh_on_shared_rail applied to a
                                                         copy and drawn on an hv slice that
                                                         lists no VDDL is caught; the hv row
                                                         cell entered with VDDL rails is
                                                         flagged); faults,
                                                         vddh_on_shared_rail, caught on
                                                         every slice, iface_isolo_1, which
                                                         drives no device from VDDL, among
                                                         them
R2      a child's label read only in its named cell      pytest, test_foreign (the same text  handled
                                                         in two pad cells on two nets: the
                                                         named one is read and the other
                                                         listed as ignored; naming the other
                                                         cell gives a supply short)
R3      every P+ region in an NWell judged against its   pytest, test_foreign (the kit's      handled
        well's tie; the kit's ESD diodes extracted; a    diodevdd_2kv with its cathode on
        Recog region without a device stops the run      VDDL is flagged, on VDDH it is
                                                         clean; a stray Recog.esd or
                                                         Recog.diode region ends the run)
R4      a supply label ties a well only as a declared    pytest, test_foreign (a macro whose  handled
        well port                                        PMOS well carries NWell text VDDH
                                                         and no ntap1 gives a well tie
                                                         finding, with the text listed as
                                                         ignored)
R5      an ignore list of label names or patterns        pytest, test_foreign (a flattened    handled
                                                         block of the kit's standard cells
                                                         with an lv inverter on VDDH: flagged
                                                         with the list, exit 2 naming the
                                                         first unknown label without it)
======= ================================================ ==================================== ==========

Findings of the second run on layouts drawn elsewhere
------------------------------------------------------

The held-out probe of the chip-scale deck (E1 to E4) and its reviewer (E5 to E9)
found these. Each case is drawn by tests/cases/grounds.py or
tests/cases/kit_devices.py. E8's figure is not met and names its row in
signoff/pending.

======= ================================================ ==================================== ==========
Finding Handled by                                       Shown by                             State
======= ================================================ ==================================== ==========
E1      a substrate with a tie on a supply is held at    pytest, test_grounds (the block      handled
        that supply and passes no other level on, and    whose ground meets vss only through
        so is every other net it ties; ties on           the substrate is clean and lists the
        supplies of different levels are a supply        pair; ptap1 ties on vdd and vss are
        short; grounds that meet only through the        a supply short, in both orders; a
        substrate are listed                             substrate with no tie on a supply
                                                         takes iovdd to an lv bulk)
E2      isolbox and schottky_nbl1 derived as the kit's   pytest, test_kit_devices (an hv      handled
        LVS derives them, the isolated PWell judged as   NMOS in an isolbox with its ring on
        the isolbox's anode                              iovdd is clean, with the ring
                                                         floating gives one well-tie finding,
                                                         with the ring on vdd and the PWell
                                                         on iovdd is flagged; device counts
                                                         equal the kit's LVS extraction)
E3      a cell with no device below it keeps its well    pytest, test_grounds (a ring in a    handled
        nets; every stop is a deck error with its place  cell of its own gives one well-tie
        in um                                            finding); test_domains and
                                                         test_foreign (each stop about a
                                                         shape matched with its place)
E4      a gate drawn only of filler is fill, counted     pytest, test_kit_devices (a fill     handled
        and not extracted                                gate in a VDDH NWell gives no
                                                         finding and is counted; filler over
                                                         drawn Activ stops at its place);
                                                         test_chip (fill gates in the
                                                         generated chip)
E5      an internal error exits 3 with its traceback     pytest, test_deck_errors (a patched  handled
        in the report; a test of a finding matches the   copy that raises inside a check
        rule and the place                               exits 3); faults, check_raises;
                                                         test_domains, test_foreign and
                                                         test_kit_parts (each finding by
                                                         rule and place)
E6      the kit's BJTs derived as its LVS derives them;  pytest, test_kit_devices (a pnpMPA   handled
        an emitter is never a P+ junction; an NWell      with its base on vss and its emitter
        that is a terminal of another device needs no    on vdd, and a schottky_nbl1 on
        tie                                              signals, are clean; an npn13G2 is
                                                         extracted)
E7      the kit's metal resistor marks read as plain     pytest, test_grounds (the E1 block   handled
        metal                                            in an isolbox, its ground joined to
                                                         vss under a Metal1.res mark, is
                                                         clean)
E8      the generated chip carries what real chips       bench-deck (doc/domains.rst): 0.0935 open,
        carry and is held to 0.07 of the kit's DRC       of the kit's DRC on the chip with    plan:finding:E8
                                                         fill gates and isolation boxes, deck
                                                         of commit 7cfd575
E9      a stop about a shape names its place in um, a    pytest, test_domains (each stop      handled
        stop about something absent names the cell and   about a missing label, pin, domain
        the label or device kind                         or device names the cell and what
                                                         it expected)
======= ================================================ ==================================== ==========

Findings on the Release 2 circuits
----------------------------------

======= ================================================ ==================================== ==========
Finding Handled by                                       Shown by                             State
======= ================================================ ==================================== ==========
W1      A's complement starts the Wilson mirror and A    not built: signoff's logic check on  open,
        drives the discharge device, so X = A            the cell                             plan:cell:iface_lsupwm_1
W2      a keeper and a reset on the Wilson mirror, and   not built: the locked rows           open,
        rows on its current at rest and after each edge  lsupwm_1_static_vddh and             plan:cell:iface_lsupwm_1
                                                         lsupwm_1_rest_vddh
W3      the select-signal shifter makes a VDDH-swing     not built: the locked lssel_1 rows   open,
        select pair of its own                                                                plan:cell:iface_lssel_1
W4      one definition of power_down_function, in the    pytest, test_char_block (each        writer handled;
        Liberty writer and the views deck                slice's and the block's outputs from views deck
                                                         their schematics, and in the         open,
                                                         committed Liberty); the views deck   plan:deck:views
                                                         on a shifter and on the isolation
                                                         cells, not built
======= ================================================ ==================================== ==========

Findings on the bus block in a chip
-----------------------------------

iface_bus8 placed as a macro in a small OpenROAD-flow-scripts run (C1 to C8), the
review of the library's views (V1 to V4) and of the budgets (S2) found these. The real
routed block of the plan, not built yet, shows C2, C3, C5 and C7 again in a chip's
flow, and names its row in signoff/pending. The chip cases of C2 to C6 are drawn by
tests/cases/bus_chip.tcl and tests/cases/bus_neighbours.py.

======= ================================================ ==================================== ==========
Finding Handled by                                       Shown by                             State
======= ================================================ ==================================== ==========
C1      the block as a cell of each corner's Liberty,    signoff, liberty and arcs on         handled;
        its tables from the slices' Liberty and its      iface_bus8 at all four corners;      three energy
        wiring (doc/bus.rst, Timing and power)           pytest, test_bus_timing (OpenSTA     items open,
                                                         times a kit flop through A0 to X0 at iface:arcs
                                                         the kit's three corners, the block's
                                                         delay its table's within 1%),
                                                         test_char_block (the block's delays
                                                         the sum of its slices' tables within
                                                         0.5%, ISO's energy in ngspice with
                                                         none, one and six outputs moving
                                                         within 3%)
C2      flow/bus/hookup.tcl ties VDDL to the core net    pytest, test_bus_chip (VDD, VSS and  handled;
        and VDDH to a net and pin of its own, under      VDDH all connected, each block pin   real block open,
        Metal3 straps over the block                     on its own net; a design without the plan:block:routed
                                                         block, or VDDH named as the core
                                                         net, stops the script); faults,
                                                         vddh_on_core_net; the real block's
                                                         grid, not built
C3      doc/bus.rst gives place_macro -exact and the     pytest, test_bus_chip (the           handled;
        platform's tracks; the pins are reached from     platform's tracks, the block placed  real block open,
        Metal3                                           with -exact and routed with no       plan:block:routed
                                                         violation); the real block, not
                                                         built
C4      one shape a PORT and layer, the rest of the      pytest, test_bus_views (one          handled
        pin's net as obstruction                         rectangle a layer in every PORT of
                                                         the block), test_bus_chip (no
                                                         DRT-6000); faults, block_pin_pieces
C5      the LEF's SIZE encloses every shape and ORIGIN   pytest, test_bus_views (SIZE and     handled;
        keeps the rail centres 0.22 um inside;           ORIGIN against the GDS's extent),    real block open,
        doc/bus.rst gives the row boundary and the cut   test_bus_chip (the outline on the    plan:block:routed
        rows                                             rail centres and the rails on a VDD
                                                         boundary give a supply short that
                                                         the kit's DRC passes; the new
                                                         outline on a VDD or a VSS boundary
                                                         is clean in both decks)
C6      a side halo of 0.96 um in doc/bus.rst            pytest, test_bus_chip (kit cells     handled
                                                         flush give four NW.b1 findings, at
                                                         0.48 um the kit's NW.b, at 0.96 um
                                                         both decks are clean)
C7      no port buffers on the block's VDDH-domain nets, not built: the real block's case     open,
        in doc/bus.rst                                   with a kit buffer on a VDDH output   plan:block:routed
C8      one top cell in every GDS that the build writes: pytest, test_bus_views (a second top handled
        the writer stops on a second, and the assembler  cell and a missing one are refused;
        drops the slices no gap needs                    every GDS in build/ holds one)
V1      a leakage or internal power group only for a     pytest, test_char_power              handled
        supply that a channel of the cell's schematic    (report_power on one instance of
        reaches                                          every cell at every corner within 1%
                                                         of its Liberty leakage; OpenSTA
                                                         doubles the leakage of a cell with
                                                         all-zero groups of another supply,
                                                         and a report 1.01% off fails)
V2      the table bench damps the trapezoidal rule,      pytest, test_char_smooth (steps just handled
        whose ringing after a 10 ps edge threw the       under and past 4 times in both
        standing current at a window's end; the write    orders, a sign change over and under
        step stops on a power table that changes sign or the floor, the erratic tables of
        jumps past 4 times between neighbouring slews    commit e4711f3 fail, every committed
                                                         table passes), test_char_second (the
                                                         bench's energy beside a plain deck)
V3      ANTENNAGATEAREA and ANTENNADIFFAREA on every     pytest, test_bus_views               handled
        signal pin of every slice and of the block,      (iface_lsup_1's A and
        measured from the layout                         iface_isolo_1's X against a hand
                                                         count, the block's A0, X0 and ISO
                                                         against their slices, five kit cells
                                                         equal to the kit's LEF); faults,
                                                         antenna_areas_swapped
V4      the cell descriptions in iface_audit/cells.py    pytest, test_structure (no module of handled
        and their data in cells/cells.toml, which char/  iface_audit imports char)
        reads through the package
S2      the block step: OpenSTA over the slices'         char: the block step prints its      handled
        Liberty and the block's wiring, energy from the  runs and wall time, two a corner, in
        slices, leakage from four operating points; no   the CI log; signoff, arcs on
        transient of the whole block                     iface_bus8 against fresh ngspice
                                                         runs
======= ================================================ ==================================== ==========

Cases of the second review
--------------------------

======= ================================================ ==================================== ==========
Case    What held, and the fix                           Shown by                             State
======= ================================================ ==================================== ==========
1       a gap in a placed row cuts the VDDH track and    routed: lvs with VDDH one net and    fixed
        well; the flow fills every gap and fails on an   every well tied; pytest,
        empty stretch of a row                           test_routed (an empty site is found)
2       a slice without ties had floating wells. Each    signoff, stretch row                 fixed
        function slice now brings out VNWH, VNWL and     lsup_1_floating_well_sag: a
        VSUB; benches tie them, taps tie them in rows,   floating VDDH well sags 0.49 to
        and signoff's lvs matches every body to them     1.01 V below VDDH over the four
                                                         corners; pytest, test_frame
                                                         (a slice without well labels fails)
3       an input with no stated domain escapes the lv    pytest, test_domains (an input with  fixed
        exposure check; every input needs a domain, a    no domain fails the run, a block
        block takes it from the slice pins it feeds and  input feeding a VDDL and a VDDH
        flags a conflict                                 slice pin is flagged); domains: the
                                                         routed block's inputs take VDDL from
                                                         iface_lsup_1's A
4       the isolation cells need their Liberty           pytest, test_char_writer (the        written;
        attributes and dont_use. The Liberty writer      attributes on iface_isolo_1 alone,   views deck
        marks iface_isolo_1 as an isolation cell with    from the writer and in the           open,
        A as its data pin and ISO as its enable, and     committed Liberty of every corner);  plan:deck:views
        dont_use; the views deck's check of them is      signoff, liberty
        Release 2
======= ================================================ ==================================== ==========
