Domains deck
============

The domains deck checks that a dual-supply layout keeps its voltages where they
belong. It extracts the layout's transistors, diodes, resistors and wells with its
own KLayout netlist extraction, carries each supply's level over the channels of
the extracted netlist, and then checks thin-oxide devices, supply shorts, boundary
rails, well ties and well spacing. The kit's DRC and LVS decks see no supply
domains, so this deck runs beside them on every cell, block and chip.

Run it on one cell of a GDS file:

.. code-block:: sh

   python -m iface_audit.decks.domains build/gds/iface_lsup_1.gds iface_lsup_1 --domains cells/domains.toml

The deck writes two files into ``build/domains`` (``--out`` moves them):

============== ===============================================================
File           What it holds
============== ===============================================================
TOP.lyrdb      a KLayout marker database with one category per check. Open it
               over the layout in KLayout's marker browser.
TOP.txt        the report: what the deck read, what each substrate ties, the
               text it ignored, each check with its state, and every finding.
               A run that cannot go on writes only the report, with the reason.
============== ===============================================================

It prints the verdict and each finding, and exits with one of these codes:

==== ======================================================================
Code Meaning
==== ======================================================================
0    every check that applies to the cell ran and found nothing
1    every check that applies ran, and at least one found something
2    the deck could not run. The report and the message say why. No check
     counts as passed.
3    the deck failed inside, a bug of the deck. The report holds the
     traceback. No check counts as passed, and nothing was found.
==== ======================================================================

Every finding names its place in um, in the printed line, in the report and in
its marker, which also carries the shapes involved. A net with no label is named by
a point in its lowest shape on the first layer that it has shapes on, taken in the
order GatPoly, NWell, an isolated PWell, Metal1 to TopMetal2, then the diffusions.
The report's ``steps`` line gives the time of each step of the run.

``make audit`` and ``make domains`` run the deck on every built cell with
cells/domains.toml, and ``make cell CELL=NAME`` on one. ``make bus`` runs it on the
bus block iface_bus8 with the entry that the assembler writes (doc/bus.rst), and
``make routed`` on the routed block (doc/routed.rst).

The domains file
----------------

The deck knows nothing of your label names. A TOML file tells it the supplies and
pins of each cell, so that the deck runs on layouts that this project did not draw.
The project's own file is cells/domains.toml.

.. code-block:: toml

   kit = "ihp-sg13g2"

   [supplies]
   vss = {supply = "VSS", volts = 0.0}
   vdd = {supply = "VDDL", volts = 1.32}
   iovdd = {supply = "VDDH", volts = 3.60}

   [cells.my_shifter]
   kind = "function"
   supplies = ["vss", "vdd", "iovdd"]
   rails = {bottom = "vss", top = "vdd"}
   pins.in = {direction = "input", domain = "vdd"}
   pins.out = {direction = "output", domain = "iovdd"}

==================== ==========================================================
Key                  Meaning
==================== ==========================================================
kit                  the kit the layout is drawn in. The deck reads ihp-sg13g2
                     layouts only, whatever the environment's PDK says.
supplies.LABEL       each supply label: ``supply`` is VSS, VDDL or VDDH, and
                     ``volts`` its highest voltage over your corners
cells.NAME.kind      ``function``, ``tie``, ``fill`` or ``block``
cells.NAME.row       whether the cell is a row cell. Function, tie and fill cells
                     are row cells unless you set ``row = false`` (a pad or a
                     macro). A block never is one.
cells.NAME.supplies  the supply labels that the cell uses. A library file may give
                     each cell only some of its supplies.
cells.NAME.rails     on row cells only, and there required: the supply label of
                     the ``bottom`` and the ``top`` boundary rail
cells.NAME.pins      every pin with its ``direction`` (``input``, ``output``,
                     ``inout`` or ``well``) and the supply label of its ``domain``
cells.NAME.ignore    label names or patterns (``*`` and ``?``, case sensitive) of
                     top-cell text that the deck lists as ignored
==================== ==========================================================

The deck reads a rail's label as the rail's supply even where the cell lists no
such supply, so that a slice which uses only VSS and VDDH may still carry VDDL on
its shared top rail. The project's slices give VSS at the bottom and VDDL at the
top. A cell for rows of thick-oxide cells gives VSS and its VDDH supply.

A pin of direction ``well`` ties the well or substrate under its label to its
domain. The project's function slices bring out VNWL, VNWH and VSUB this way. A
block's input may leave out its domain: it then takes the domains of the slice
input pins that it feeds. The deck finds those pins by the labels of the cells
placed directly in the block's top cell, and their domains in the entries of those
cells in the same file.

A pad cell
~~~~~~~~~~

Chips drawn elsewhere often keep their supply and pad labels in pad cells. Name
such a label as ``CELL/LABEL``. The deck then reads the text LABEL only in CELL's
own shapes, at every placement of CELL, and gives it to the net it lies on in the
top cell. The same text in any other cell stays ignored.

.. code-block:: toml

   [cells.pad_ring]
   kind = "function"
   row = false
   supplies = ["vss", "vdd", "iopad/iovdd"]
   pins."inpad/in" = {direction = "input", domain = "vdd"}
   pins.out = {direction = "output", domain = "iovdd"}

A pin's domain names the supply label itself (``iovdd`` here), wherever that label
is read.

A flattened block
~~~~~~~~~~~~~~~~~

A block whose standard cells are flattened brings their pin text into its top cell.
List that text under ``ignore`` and give the block's own labels as usual:

.. code-block:: toml

   [cells.std_block]
   kind = "block"
   supplies = ["vss", "vdd", "iovdd"]
   pins.in = {direction = "input", domain = "vdd"}
   ignore = ["A", "B", "Y", "VDD", "VSS"]

A label that the entry names is always read, even where a pattern matches it.

What the deck reads
-------------------

The deck extracts the layout with its hierarchy, so that a cell placed many times,
an array or a fill cell is extracted once, and then flattens the netlist. It reads
every layer by its name from the kit's KLayout layer file. As the kit's LVS does,
it joins each metal's filler shapes to the metal and cuts the metals by their slits.
Filler on Activ and GatPoly carries no net, because the kit's fill rules keep it off
drawn Activ, GatPoly and Cont. A gate drawn only of filler, GatPoly filler over Activ
filler, is a fill gate: the report counts them and extracts none. It reads NW.b1 from
the kit's rule-value file by its key, with no default.

=============== ===============================================================
It extracts     from
=============== ===============================================================
sg13_lv_nmos,   gate poly over N+ or P+ Activ, outside ThickGateOx
sg13_lv_pmos
sg13_hv_nmos,   the same, inside ThickGateOx
sg13_hv_pmos
dantenna,       N+ Activ in the substrate or P+ Activ in an NWell, outside every
dpantenna       gate, under Recog.diode
diodevss,       the same under Recog.esd: the kit's ESD diodes diodevss and
diodevdd        diodevdd in all their variants. Their ties are read as ties.
isolbox         the kit's isolation box, named by its ``isolbox`` text, as the
                kit's LVS derives it: its PWell, its nBuLay with the NWell ring,
                and the substrate outside. The ring's N+ ties the ring, though
                it lies under Recog.diode.
schottky_nbl1   the kit's Schottky diode, as the kit's LVS derives it. Its
                cathode is the NWell ring's N+ port.
pnpMPA,         the kit's bipolar transistors, as the kit's LVS derives them
npn13G2,
npn13G2l,
npn13G2v
rsil, rppd,     gate poly under PolyRes and EXTBlock, as two-terminal devices.
rhigh           Metal resistor marks read as plain metal, so two names on one
                metal net are one net.
wells           NWell, joined to metal through N+ ties (ntap1) and to other
                NWells through drawn nBuLay. The kit's DRC deck also joins
                the nBuLay that the process generates under wide NWells, but
                that lies inside its own NWell and joins nothing more.
substrate       one net outside NWell, under NWell rings too. A PWell inside an
                NWell ring over drawn nBuLay is a net of its own. Each P+ tie
                (ptap1) is a one-way link to the substrate below it, and two
                grounds that both tap it stay two nets.
=============== ===============================================================

A substrate, the global one or an isolated PWell, with a tie on a supply net is held
at that supply. It passes no other level on, and every other net that it ties is held
at the same level, because a ground that meets VSS only through the substrate is still
a ground. A substrate with no tie on a supply net takes the levels of its ties. The
report's ``substrate ties`` section gives each substrate's hold and lists each pair of
nets that meet only through it, as KLayout reports nets that meet only through a soft
connection:

.. code-block:: text

   substrate ties:
     the substrate is held at vss (VSS, 0 V)
     vss and net at (1.2, 0.15) um meet only through the substrate

Two kinds of link are extracted as devices, so that they join no nets:
``substrate_tie`` for each ptap1 and ``p_junction`` for each P+ region in an
NWell that no MOS or diode owns. The report counts them apart from the devices.

Labels are read on GatPoly, NWell, Substrate and Metal1 to TopMetal2, in their
drawing, pin, label and text purposes:

* in the top cell, every label. A label that the entry names is read. A label that
  an ``ignore`` pattern matches is listed as ignored. Any other label stops the run.
* in a child cell, only the labels that the entry names as ``CELL/LABEL``.
  Every other child label is listed as ignored.
* on NWell and Substrate, only well ports. Such text ties a well only as a well
  port that the entry declares. The deck lists every other text there as ignored,
  a supply label included, and the kit tap PCells' ``well`` and ``sub!`` among
  them.
* text on any other layer is listed as ignored.

An NWell is otherwise tied only through ntap1, and the substrate only through
ptap1.

A cell that holds no device anywhere below it, such as a fill or via cell, keeps
only the nets that connect to its parent, so that flattening the netlist does not
copy each fill shape once for every placement. A cell whose label the entry names
keeps all its nets, and so does a cell with NWell or nBuLay in or below it, so that
a guard ring drawn in a cell of its own is judged.

Checks
------

The deck seeds each supply label at its own level, each well port at its domain and
each input at its domain. A level then reaches every net that a chain of MOS
channels (source to drain) or resistors leads to, through nets that carry no supply
label. A supply net is a source at its own level and never passes another level on,
and so is a net that a held substrate ties. Gates, diodes and bipolar transistors pass
nothing.

============== ==============================================================
Check          Flags
============== ==============================================================
lv exposure    an sg13_lv device whose gate, source, drain or bulk is on a net
               that can reach a VDDH supply
supply short   a net that carries labels of different supplies or voltages, and
               a substrate whose ptap1 ties or labels hold it at different
               levels
rail use       on row cells, a Metal1 rail on the outline's bottom or top edge
               that carries another supply than the entry gives that edge, or
               no supply at all
well tie       an NWell net tied to no supply, whether it has no ntap1 or its
               ntap1 carries no supply, or tied to more than one. Any P+ region
               inside an NWell and outside every gate (a PMOS source or drain,
               a dpantenna or diodevdd anode, or plain P+) and any isolbox
               PWell that reaches a level above its well's tie. On row cells,
               a P+ region whose highest level lies below its band's supply,
               and a well with no P+ tied to another supply than its band's.
well spacing   NWells on different supplies closer than NW.b1
input domain   on blocks, an input whose slice pins have different domains
============== ==============================================================

A row cell's bands follow the slice frame (doc/frame.rst). An NWell that crosses
the outline's top or bottom edge lies in that rail's band and takes the supply
that the entry gives the rail. An NWell inside the outline lies in the VDDH band. A
fill cell's wells carry no tie of their own. The report lists them as left to the
row, whose ties the deck checks on the block.

The band rule flags every P+ region below its band's supply, a diode anode on VSS
in the VDDH band of a row cell included. Give such a cell ``row = false``.

A bipolar transistor's emitter is forward-biased by design, so the well tie check
never judges it as a P+ region. An NWell that is the base of a pnpMPA or the cathode
of a schottky_nbl1 is that device's terminal. It needs no supply tie, and the
report's note says so.

When the deck cannot run
------------------------

The deck stops with code 2, and says why, on any of these:

* a GDS file it cannot read, or no such top cell
* a domains file it cannot read, with an unknown key, a wrong value or another kit
* a kit layer or rule-value file that is missing
* a supply or pin that the file gives the cell and the layout lacks
* a top-cell label that is not a supply, rail or pin of the cell nor matched by
  its ignore list. The message names the first such label and counts the rest.
* a label that lies on no shape of its layer
* an input with no domain
* a Recog.diode or Recog.esd region that yields no device, or an isolbox or
  schottky_nbl1 region that the kit's derivation finds but that yields no device.
  The message names the cell and the device kind.
* Activ or GatPoly filler over a drawn gate layer, at its place, since such a gate
  is neither fill nor a device
* a function or block cell with no MOS device, no diode and no bipolar transistor

A stop about a shape names its place in um, and a stop about something absent names
the cell and the label or device kind that it expected. Any other failure inside the
deck ends the run with code 3 and writes the traceback into the report.

Results on the library
----------------------

Every built cell, iface_bus8 and the routed block are clean. The table gives the
whole-process run time on the cells and the routed block beside the kit's DRC deck
on the same GDS (main rules, default options, one thread), and doc/datasheet.rst
gives it on iface_bus8. Each time is the median of five runs, the deck and
the kit deck taken in turn on one machine of 8 cores.

============== =========== ============= ==========
Cell           Deck, s     Kit DRC, s    Ratio
============== =========== ============= ==========
iface_lsup_1   0.216       6.13          0.036
iface_tap      0.236       6.10          0.040
iface_end      0.214       6.08          0.036
iface_fill_1   0.210       5.83          0.036
iface_fill_2   0.206       5.68          0.038
iface_fill_4   0.206       5.56          0.037
iface_routed   0.268       6.86          0.041
============== =========== ============= ==========

Each ratio is the median of the five ratios of one deck run to the kit deck run
beside it. Both times include starting the process and reading the GDS. The deck
ran as ``python -m iface_audit.decks.domains GDS TOP --domains FILE`` and the kit
deck as ``klayout -b -r ihp-sg13g2.drc -rd input=GDS -rd topcell=TOP -rd threads=1
-rd run_dir=DIR``, on the deck of commit 3f94231, after ``make audit`` and
``make routed``.

At chip scale
-------------

The deck runs beside the kit's DRC on whole chips, so its time must stay a small
part of the kit deck's and grow with the layout, no faster. tests/cases/chip.py
writes a chip-sized layout at run time, and ``make bench-deck`` times the deck
beside the kit's DRC on it and on a quarter of it.

==================== ==========================================================
Part of iface_chip   What it holds
==================== ==========================================================
core                 56 rows of the kit's standard cells, read from the kit's GDS
                     at run time: 15,458 inverters, gates, multiplexers and flip
                     flops. Each output is wired to the next cell's input on
                     Metal2 and Metal3 where the power straps leave room (10,364
                     wires), and VDD and VSS straps on Metal2 reach every rail.
slice rows           a 2 by 16 array of rows, each of 40 iface_lsup_1 with their
                     ends and taps
routed blocks        a 2 by 4 array of iface_routed, as many columns as fit
                     480 um
pads                 48 pads on the edges, each the kit's diodevdd_2kv in an N+
                     guard ring tied to the pad's iovdd
isolation boxes      12 hv power NMOS of 20 fingers, each in the kit's isolbox
                     with its ring on iovdd and its PWell tied to vss
iovdd well           an NWell block tied to iovdd, filled with fill gates only
fill                 filler shapes of Activ, GatPoly and Metal1 to TopMetal2 in
                     20 um tiles over the free area, placed as arrays, and Metal4
                     to TopMetal2 fill over the core and the blocks. On two tile
                     rows in three each Activ filler square carries a GatPoly
                     filler strip, one fill gate a square: 28,336 fill gates,
                     1,936 of them in the iovdd well
planted findings     a lone sg13g2_inv_1 on iovdd, which gives two lv exposure
                     findings, and one pad whose guard ring is left open, which
                     gives one well tie finding
==================== ==========================================================

iface_chip is 1.4 mm on a side and holds 20,714 cells: the kit's standard cells,
1,472 level shifters, the routed blocks' isolation slices, and the ends, taps and
fillers of the slices. iface_chip_quarter is the same chip on a quarter of the area,
with 5,166 cells, a 1 by 2 array of iface_routed, 3 isolation boxes and 3,744 fill
gates. Both give exactly the three planted findings. The deck extracts 65,241 lv
NMOS, 65,241 lv PMOS, 7,600 hv NMOS, 4,608 hv PMOS, 48 diodevdd and 12 isolbox from
iface_chip, and no fill gate.

The tables give whole-process figures: the median of five runs of each command
after one warm-up, the deck and the kit's DRC taken in turn on a machine of 8 cores,
one thread each. The deck is that of commit 7cfd575 and the chip that of commit
d40069a, and the commands are the ones that ``make bench-deck`` runs.

==================== ========== ============ ============ ==============
Layout               Deck, s    Kit DRC, s   Deck peak,   Kit DRC peak,
                                             MB           MB
==================== ========== ============ ============ ==============
iface_chip           8.13       85.4         528          870
iface_chip_quarter   2.76       26.9         201          515
==================== ========== ============ ============ ==============

=========================================== ============ ========= ========
Figure                                      Limit        Result    State
=========================================== ============ ========= ========
deck over kit DRC on iface_chip             at most 0.07 0.0935    not met
deck over kit DRC on iface_chip_quarter     none         0.0974
deck on iface_chip over iface_chip_quarter  at most 4.5  2.95      met
=========================================== ============ ========= ========

Each ratio to the kit DRC is the median of the five ratios of one deck run to the
kit run beside it. On iface_chip the kit's DRC took from 82.0 s to 86.9 s, and the
five ratios ran from 0.090 to 0.106.

The plan holds the generated chip to 0.07, because a real shuttle chip ran slower
against the kit's DRC than this one does (design review E8). The chip now carries
the fill gates, isolation boxes and many-finger hv power devices of such a chip, and
the deck takes fill gates as fill, but the figure is not met. A profile of one run
on iface_chip puts 1.8 s in the netlist extraction, 2.2 s in the layer derivations,
0.8 s in flattening the netlist and about 2.5 s in the passes over the flat netlist
of 143,000 devices. The figure stays in signoff/pending as plan:finding:E8.

Before the deck
kept the hierarchy, it extracted a flat copy. On iface_chip that deck, of commit
6c1e02b, took 142 s and 1,024 MB beside a kit DRC of 99.5 s, a ratio of 1.42, each
the median of three runs taken the same way.

``make bench-deck`` writes both layouts into build/bench, runs each command three
times in turn under ``/usr/bin/time -v``, and prints the medians, the two ratios
and whether each meets its limit. It needs the routed block and builds it first.

Tests and faults
----------------

tests/test_domains.py, tests/test_kit_parts.py and tests/test_foreign.py run the
deck on the built cells and on cases that tests/cases/domain_cases.py,
tests/cases/kit_parts.py and tests/cases/foreign.py draw:

* one passing and one flagged layout for each check, and a failed run for each
  missing seed
* blocks with and without an input conflict
* layouts drawn with the kit's own PCells and label names
* layouts in the style of pad cells, macros and flattened blocks drawn elsewhere:
  floating guard rings, labels in pad cells, a block of the kit's standard cells
  read from the kit's GDS, ESD pads, a well named only by NWell text, wells joined
  by nBuLay and an isolation box
* filler that joins two rails, a slit that cuts a bridge between them, a named
  label on an island in a cell with no device, and child text counted once for
  every placement

tests/test_grounds.py and tests/test_kit_devices.py run it on the cases of
tests/cases/grounds.py and tests/cases/kit_devices.py, drawn with the kit's PCells:

* a block whose analog ground meets vss only through the substrate, with a
  resistor divider and a pass device from iovdd down to it and lv logic beside it,
  which is clean and lists the pair; the same block in an isolbox with its ground
  joined to vss under a Metal1.res mark; ptap1 ties on vdd and vss in one
  substrate, in both orders; a substrate with no tie on a supply
* an isolation ring in a cell of its own with no device
* an hv NMOS in an isolbox with its ring on iovdd, floating, and on vdd with the
  PWell on iovdd; a pnpMPA with its emitter on vdd and its base on vss; a
  schottky_nbl1 and an npn13G2 on signals. Their device counts equal those of the
  kit's own LVS extraction (its run_lvs.py with --net_only).
* a fill gate in an NWell on iovdd, and GatPoly filler over drawn Activ

Every test of an expected finding matches its check and its place.

tests/test_chip.py writes iface_chip_quarter, holds the deck to its three planted
findings, and compares its extraction with that of a flattened copy: the same
devices and links, the same number of nets that devices use, and the same labels
on each net.

The test of device counts holds the deck's extraction of every cell to the netlist
that ``signoff extract`` writes.

Four faults planted in a copy of the project must each fail ``make domains``
in signoff's faults check:

====================== ================================================ ============
Fault                  What the patch in tests/faults/ does             Caught by
====================== ================================================ ============
lv_pmos_on_vddh        draws iface_lsup_1's MP2 without ThickGateOx     lv exposure
vddh_well_on_vddl      ties iface_tap's VDDH well to the VDDL rail      well tie
vddh_on_shared_rail    puts VDDH on the shared top rail of every slice  rail use
check_raises           makes the well spacing check raise, as a bug of  exit 3, an
                       the deck would                                   internal error
====================== ================================================ ============

A test also applies vddh_on_shared_rail to a copy of the sources and draws an hv
slice that lists no VDDL supply: rail use catches it there too. tests/test_deck_errors.py
applies check_raises to a copy of the package and holds the run to exit 3, with the
traceback in the report and no marker database.
