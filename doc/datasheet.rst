Datasheet
=========

The library has three shifters and an isolation cell, each a slice of the bit pitch P
(doc/frame.rst).

============= ============ ==== ==== ===============================================
Cell          Function     A    X    Circuit
============= ============ ==== ==== ===============================================
iface_lsup_1  X = A        VDDL VDDH DCVSL up-shifter
iface_lsup_2  X = A        VDDL VDDH the same, with an output inverter twice as wide
iface_lsdn_1  X = A        VDDH VDDL two-inverter down-shifter
iface_isolo_1 X = A & !ISO VDDH VDDH clamp-low isolation on VDDH
============= ============ ==== ==== ===============================================

The up-shifters are the conventional cross-coupled shifter of "High Performance
Energy Efficient CMOS Voltage Level Shifters", section 1.5. An lv inverter on VDDL
drives the gates of two hv NMOS pull-downs, whose drains are held up by a
cross-coupled pair of hv PMOS on VDDH, and an hv inverter on VDDH drives the output.
iface_lsup_2 at 20 fF is up to 14% slower than iface_lsup_1 at 10 fF, because the
latch sets most of the delay. The figure compares each corner's Liberty at a 30 ps
input slew (``make char`` at commit 5f98a43).

The down-shifter is the conventional down-shifter of the same thesis, section 1.6.
An hv inverter on VDDL takes A, which swings to VDDH, and an lv inverter on VDDL
drives X. The first inverter's hv PMOS runs from VDDL, so it sits in the VDDL well
(design review L3).

The isolation cell holds the VDDH side of a crossing at 0 while ISO is high, so that
a core whose VDDL is off drives nothing undefined into the I/O. Place it behind an
up-shifter's X, with ISO from a domain that stays up. Every device is hv and runs from
VDDH. An inverter makes ISOB from ISO, a NAND of A and ISOB drives an output
inverter, and ISOB gates the NAND's pull-down stack. With ISO high, A therefore
drives no path from VDDH to VSS at any level, and a floating A draws only leakage.
The cell uses no VDDL, though it carries the VDDL rail and well as every slice does.
Its Liberty marks it as an isolation cell (is_isolation_cell, isolation_cell_data_pin
on A, isolation_cell_enable_pin on ISO) and dont_use, so that only power-aware
insertion places it.

===== ========= =========== ==================================================
Port  Direction Supply      Use
===== ========= =========== ==================================================
A     input     see above   data in, 0 to its supply
ISO   input     VDDH        iface_isolo_1 only: high holds X at 0
X     output    see above   data out, 0 to its supply
VDDL  supply                core supply, 1.08 to 1.32 V
VDDH  supply                I/O supply, 3.00 to 3.60 V
VSS   ground
VNWL  well      VDDL        NWell of the VDDL band, tied by the row's tap slices
VNWH  well      VDDH        NWell of the VDDH band, tied by the row's tap slices
VSUB  well      VSS         substrate, tied by the row's tap slices
===== ========= =========== ==================================================

Beside the kit's cells
----------------------

The tables set each cell of the library beside kit cells that do the same work.
sg13g2_LevelUp is the up-shifter inside the kit's I/O cells, sg13g2_buf_1 is the
kit's core buffer and sg13g2_and2_1 its core AND gate. The kit has no isolation cell
and no logic on VDDH, so iface_isolo_1 stands beside the AND gate of the core.

============================ ===========================================
Library cell                 Kit cells beside it
============================ ===========================================
iface_lsup_1, iface_lsup_2   ``sg13g2_LevelUp``, ``sg13g2_buf_1``
iface_lsdn_1                 ``sg13g2_LevelDown_core``, ``sg13g2_buf_1``
iface_isolo_1                ``sg13g2_and2_1``
============================ ===========================================

The kit's down-shifter ``sg13g2_LevelDown`` sits in its input pads. Its pad first
meets a secondary ESD protection, a series resistor and two diodes to the I/O
supplies, and then two inverters. The protection is pad-side and no part of a core
library cell, so the tables take the two inverters alone and name them
sg13g2_LevelDown_core. An hv inverter on VDDL takes ``padres``, the node where the
protection met the inverters, and an lv inverter drives ``core``. ``make extract``
cuts the part from the kit's I/O layout and netlist on each run, and labels padres on
its Metal2 where the protection met it. Nothing of the kit is committed.

For the kit's cells, A and X stand for their input and output. sg13g2_buf_1,
sg13g2_and2_1 and sg13g2_LevelDown_core run from VDDL alone, and padres swings to VDDH.

===================== ====== ==== =========== ===========
Kit cell              A      X    VDDL port   VDDH port
===================== ====== ==== =========== ===========
sg13g2_buf_1          A      X    VDD
sg13g2_and2_1         A      X    VDD
sg13g2_LevelUp        i      o    vdd         iovdd
sg13g2_LevelDown_core padres core vdd
===================== ====== ==== =========== ===========

Each cell is extracted by ``signoff extract`` and run through the same bench at the
reference point: the typical corner (tt, VDDL 1.20 V, VDDH 3.30 V, 25 C), a 50 ps
rail-to-rail input edge and 10 fF on the output. Delays run from 50% of the input's
swing to 50% of the output's. A cell of two inputs is timed from A with the other
input passing it, ISO low on iface_isolo_1 and B high on sg13g2_and2_1. Energy is
what each supply delivers over one output edge, less its standing current, with the
load's charge included. Leakage is each supply's power at the operating point with A
low and with A high, the other input again passing A.

The area of the library's cells and sg13g2_buf_1 is their LEF size. The kit's I/O
cells have no outline in the kit's layout, so their area is the box over every layer.
sg13g2_LevelUp's box is set by its NWell. The kit places two of them 3.51 um apart and
18.5 um tall, 64.94 um2 each. The box of sg13g2_LevelDown_core runs down to where the
protection met padres, so it holds the 8 um of Metal2 that brought padres up from the
protection.

The lowest VDDL is the lowest supply at which the cell still converts: X comes within
10% of its rails within 20 ns of each input edge, at the reference edge and load. A
down-shifter's A swings to the corner's VDDH, while X's rails follow the VDDL on
trial. It is found by bisection to 10 mV between 0.4 V and the corner's VDDL, and is a
figure only, never a limit.

.. The tables below are printed by python -m char.datasheet --tables.

===================== ==== ==== ====== ======== ==========
Cell                  tplh tphl Area   Lowest   Lowest
                      (ps) (ps) (um2)  VDDL typ VDDL cross
                                       (V)      (V)
===================== ==== ==== ====== ======== ==========
iface_lsup_1          294  407  54.43  0.88     0.95
iface_lsup_2          272  397  54.43  0.89     0.95
iface_lsdn_1          87   371  54.43  0.61     0.65
iface_isolo_1         146  146  54.43
sg13g2_buf_1          77   77   7.26
sg13g2_and2_1         93   79   9.07
sg13g2_LevelUp        526  612  95.19  0.92     0.99
sg13g2_LevelDown_core 46   307  152.39 0.61     0.65
===================== ==== ==== ====== ======== ==========

===================== ====== ====== ====== ====== ===== ===== ====== ======
Cell                  X rise X rise X fall X fall A low A low A high A high
                      VDDL   VDDH   VDDL   VDDH   VDDL  VDDH  VDDL   VDDH
                      (fJ)   (fJ)   (fJ)   (fJ)   (pW)  (pW)  (pW)   (pW)
===================== ====== ====== ====== ====== ===== ===== ====== ======
iface_lsup_1          -0.6   236.8  14.3   94.4   30.8  1.7   49.4   1.5
iface_lsup_2          -0.6   265.8  14.3   119.3  30.8  1.9   49.4   1.7
iface_lsdn_1          12.4   -0.5   15.5   0.5    68.0  0.0   30.8   0.0
iface_isolo_1         -0.2   149.1  0.2    84.0   0.0   1.3   0.0    1.6
sg13g2_buf_1          18.5          7.7           104.9       80.4
sg13g2_and2_1         18.3          7.9           107.7       123.4
sg13g2_LevelUp        -3.9   449.0  24.4   309.4  190.0 2.3   184.9  1.8
sg13g2_LevelDown_core 13.5          44.3          296.8       190.1
===================== ====== ====== ====== ====== ===== ===== ====== ======

Run: ``make char`` at commit 5f98a43. A negative energy means that the supply takes
charge back over that edge. iface_lsdn_1 and sg13g2_LevelDown_core draw nothing from
VDDH, and iface_isolo_1 nothing from VDDL but its well's junction.

At each corner
--------------

The table gives each library cell at the reference point at each corner, read
from that corner's Liberty in lib/. The locked spec rows hold the up-shifters to
1100 ps (iface_lsup_2 at 20 fF), the down-shifter to 800 ps and the isolation cell to
600 ps from A and from ISO, and signoff measures them again on its own benches. The
isolation cell's worst row, 341 ps from ISO falling to X rising at the slow corner,
comes from the bench isolo_1 in ``signoff run signoff/iface.toml --only spec`` at
commit 7539e37. The spec rows and each corner's Liberty hold at the four corners
alone, which do not bound every crossing of the supply ranges with -40 to 125 C. At
mos_ss, VDDL 1.08 V and -40 C, iface_lsdn_1 falls more slowly than at the slow corner
and fails its row, because its first inverter's hv PMOS runs from VDDL near its
threshold. At VDDH 3.60 V and 125 C the up-shifters rise more slowly than at any of
the four corners.

.. The table below is printed by python -m char.datasheet --tables.

============= ====================== ========= ========= ====== ============
Cell          Corner                 tplh (ps) tphl (ps) A (fF) Leakage (pW)
============= ====================== ========= ========= ====== ============
iface_lsup_1  typ_1p20V_3p30V_25C    294       407       10.05  41.7
iface_lsup_1  slow_1p08V_3p00V_125C  682       720       9.57   387.4
iface_lsup_1  fast_1p32V_3p60V_m40C  172       268       10.69  43.6
iface_lsup_1  cross_1p08V_3p60V_m40C 611       493       9.81   8.4
iface_lsup_2  typ_1p20V_3p30V_25C    272       397       10.06  41.9
iface_lsup_2  slow_1p08V_3p00V_125C  674       707       9.58   407.3
iface_lsup_2  fast_1p32V_3p60V_m40C  147       262       10.70  44.2
iface_lsup_2  cross_1p08V_3p60V_m40C 653       485       9.82   8.5
iface_lsdn_1  typ_1p20V_3p30V_25C    87        371       4.73   49.4
iface_lsdn_1  slow_1p08V_3p00V_125C  132       629       4.59   265.5
iface_lsdn_1  fast_1p32V_3p60V_m40C  60        216       4.92   88.4
iface_lsdn_1  cross_1p08V_3p60V_m40C 83        488       4.75   9.7
iface_isolo_1 typ_1p20V_3p30V_25C    146       146       4.74   1.3
iface_isolo_1 slow_1p08V_3p00V_125C  222       221       4.56   152.9
iface_isolo_1 fast_1p32V_3p60V_m40C  105       107       4.96   4.2
iface_isolo_1 cross_1p08V_3p60V_m40C 116       119       4.76   0.9
============= ====================== ========= ========= ====== ============

Run: ``make char`` at commit 5f98a43. The cross corner (mos_sf, VDDL 1.08 V, VDDH
3.60 V, -40 C) pits a slow pull-down from VDDL against a fast hv PMOS, and gives the
slowest rise after the slow corner. signoff's stretch rows bisect the lowest
VDDL again on their own netlists, ``lsup_1_lowest_vddl`` at all four corners and
``lsup_2_lowest_vddl`` and ``lsdn_1_lowest_vddl`` at the typical and cross corners.

iface_lsdn_1's first inverter switches near the hv NMOS threshold, long before A
reaches half of VDDH. On a slow input edge X therefore crosses half of VDDL before A
crosses half of VDDH, and the Liberty tables hold a negative delay there: at the
slowest slew, 1 ns, and loads up to 30 fF, the table's rise delays are below zero.

Power-up and power-down
-----------------------

You may bring VDDL and VDDH up and down in either order. This section gives the
output and the current of each shifter while one supply is at 0 V and the other is up.
Each cell is simulated on its extracted netlist at the typical corner and the cross
corner, with the supply that is off held at 0 V and A in each of the three cases below.

========== ====================================================================
Input      How A is held
========== ====================================================================
low        at 0 V by a source
high       at the corner's voltage of A's supply, by a source that stays up when
           that supply is off
off driver by an inverter of A's own domain, whose rail goes down with the supply
           that is off and whose input is then at 0 V, so that only its off
           devices and leakage hold A. Its rail sits at A's level while it is up.
           For VDDL it has the kit's sg13g2_inv_1 lv devices, for VDDH an hv NMOS
           of 0.6/0.45 um and an hv PMOS of 1.4/0.45 um
========== ====================================================================

A latch can keep the state it had before a supply went off, so each case is run from
the three histories below. Each case and history is a copy of the cell on its own
sources, and one transient runs the copies of a cell with one supply off.

======================= ===============================================================
History                 What comes before the hold
======================= ===============================================================
the live supply's ramp  the live supply ramps up from 0 V with the other at 0 V and A
                        already in its case
X set high              both supplies ramp up with A at the level that sets X high, the
                        supply that is off ramps down to 0 V, then A takes its case
X set low               the same with X set low
======================= ===============================================================

Supplies ramp in 10 us, and each state is held 20 us before the next step. A then
holds its case for 100 s, because leakage alone takes seconds to settle a latch's
inner nodes at -40 C. X, A and the live supply's current are averaged over
the last 10 s. The transient integrates by Gear, because trapezoidal steps of a tenth
of a second make the latch's nodes ring.

X's state is known when every history ends at the same rail, within 10% of X's supply
voltage, and X moves by less than 1% of that voltage over the last 10 s. When X's own
supply is the one that is off, only 0 V counts. Any other end is floating. The table
gives X's level, or its lowest and highest where the histories differ, and the current
drawn from the live supply and its wells, the greatest in size over the histories. A
current above 1 uA is marked as a crowbar.

.. The table below is printed by python -m char.powerstates --tables.

============ ====================== ==== ========== ============ =================== =================
Cell         Corner                 Off  Input      X (V)        Live supply current State
============ ====================== ==== ========== ============ =================== =================
iface_lsup_1 typ_1p20V_3p30V_25C    VDDL low        0.00 to 3.30 266 nA              floating
iface_lsup_1 typ_1p20V_3p30V_25C    VDDL high       3.30         0.000466 nA         known
iface_lsup_1 typ_1p20V_3p30V_25C    VDDL off driver 0.00 to 3.30 265 nA              floating
iface_lsup_1 typ_1p20V_3p30V_25C    VDDH low        0.00         0.0257 nA           known
iface_lsup_1 typ_1p20V_3p30V_25C    VDDH high       0.00         0.0411 nA           known
iface_lsup_1 typ_1p20V_3p30V_25C    VDDH off driver 0.00         0.0321 nA           known
iface_lsup_1 cross_1p08V_3p60V_m40C VDDL low        0.00 to 3.21 44.7 uA             floating, crowbar
iface_lsup_1 cross_1p08V_3p60V_m40C VDDL high       3.60         0.0000538 nA        known
iface_lsup_1 cross_1p08V_3p60V_m40C VDDL off driver 0.00 to 3.20 44.7 uA             floating, crowbar
iface_lsup_1 cross_1p08V_3p60V_m40C VDDH low        0.00         0.0112 nA           known
iface_lsup_1 cross_1p08V_3p60V_m40C VDDH high       0.00         0.00380 nA          known
iface_lsup_1 cross_1p08V_3p60V_m40C VDDH off driver 0.00         0.00946 nA          known
iface_lsup_2 typ_1p20V_3p30V_25C    VDDL low        0.00 to 3.30 536 nA              floating
iface_lsup_2 typ_1p20V_3p30V_25C    VDDL high       3.30         0.000516 nA         known
iface_lsup_2 typ_1p20V_3p30V_25C    VDDL off driver 0.00 to 3.30 535 nA              floating
iface_lsup_2 typ_1p20V_3p30V_25C    VDDH low        0.00         0.0257 nA           known
iface_lsup_2 typ_1p20V_3p30V_25C    VDDH high       0.00         0.0411 nA           known
iface_lsup_2 typ_1p20V_3p30V_25C    VDDH off driver 0.00         0.0321 nA           known
iface_lsup_2 cross_1p08V_3p60V_m40C VDDL low        0.00 to 3.18 88.6 uA             floating, crowbar
iface_lsup_2 cross_1p08V_3p60V_m40C VDDL high       3.60         0.0000541 nA        known
iface_lsup_2 cross_1p08V_3p60V_m40C VDDL off driver 0.00 to 3.17 89.0 uA             floating, crowbar
iface_lsup_2 cross_1p08V_3p60V_m40C VDDH low        0.00         0.0112 nA           known
iface_lsup_2 cross_1p08V_3p60V_m40C VDDH high       0.00         0.00380 nA          known
iface_lsup_2 cross_1p08V_3p60V_m40C VDDH off driver 0.00         0.00946 nA          known
iface_lsdn_1 typ_1p20V_3p30V_25C    VDDL low        0.00         0 nA                known
iface_lsdn_1 typ_1p20V_3p30V_25C    VDDL high       0.00         0 nA                known
iface_lsdn_1 typ_1p20V_3p30V_25C    VDDL off driver 0.00         0 nA                known
iface_lsdn_1 typ_1p20V_3p30V_25C    VDDH low        0.00         0.0567 nA           known
iface_lsdn_1 typ_1p20V_3p30V_25C    VDDH high       1.20         0.0257 nA           known
iface_lsdn_1 typ_1p20V_3p30V_25C    VDDH off driver 0.00         0.0567 nA           known
iface_lsdn_1 cross_1p08V_3p60V_m40C VDDL low        0.00         0 nA                known
iface_lsdn_1 cross_1p08V_3p60V_m40C VDDL high       0.00         0 nA                known
iface_lsdn_1 cross_1p08V_3p60V_m40C VDDL off driver 0.00         0 nA                known
iface_lsdn_1 cross_1p08V_3p60V_m40C VDDH low        0.00         0.00673 nA          known
iface_lsdn_1 cross_1p08V_3p60V_m40C VDDH high       1.08         0.0113 nA           known
iface_lsdn_1 cross_1p08V_3p60V_m40C VDDH off driver 0.00         0.00673 nA          known
============ ====================== ==== ========== ============ =================== =================

Run: ``python -m char.powerstates`` at commit b39a6f3.

With VDDL off and A low or driven by a dead inverter, X of both up-shifters floats. A
and the lv inverter's output are both at 0 V, so both hv pull-downs are off and the
cross-coupled hv PMOS keep the state they had. After the VDDH ramp X is low, and after
X was set high it stays high. In that high state only leakage holds the latch's low
node. The off hv PMOS leaks it up against the off hv NMOS until the output inverter's
NMOS conducts, which draws a crowbar current from VDDH and pulls X below its band at
the cross corner. iface_lsup_2, with its output inverter twice as wide, draws twice
the current of iface_lsup_1. Bring VDDL up before you rely on X, and budget that
current from VDDH for each up-shifter whose VDDL may go off while VDDH is up. With A
held high by a live source, the pull-down that A drives sets X high.

With VDDH off, X of both up-shifters is at 0 V in every case.

X of iface_lsdn_1 is known in every case. With VDDL off it is at 0 V and VDDH draws
nothing, because no device of the cell runs from VDDH. With VDDH off, A at 0 V turns
the hv PMOS on and X is low, and A held at VDDH by a live source makes X high.

Isolation
---------

This section gives X of iface_isolo_1 and its current from VDDH while ISO is high, in
the two states that isolation is for. Each is simulated on the extracted netlists at
every corner.

================= =============================================================
State             How the bench holds it
================= =============================================================
A floating        A connected to nothing may sit at any level, so a DC sweep
                  takes A from 0 V to VDDH in 50 mV steps with ISO at VDDH. The
                  table gives the highest X and the greatest VDDH current over
                  the sweep.
VDDL off          an iface_lsup_1 drives A, as in the routed block. Its input
                  comes from an inverter of the kit's sg13g2_inv_1 devices, whose
                  rail goes down with VDDL. Both supplies ramp up in 10 us with
                  that input setting the shifter's X high or low, ISO rises 10 us
                  later, and VDDL and the inverter's rail go down over 10 us after
                  another 10 us. The run then holds for 100 s, and X, A and each
                  current are averaged over the last 10 s.
================= =============================================================

The two cells of the VDDL-off bench have VDDH sources of their own, so their
currents are given apart. X is held when it sits within 10% of VDDH from 0 V and, in
the transient, moves by less than 1% of VDDH over the last 10 s. A current above
1 uA is marked as a crowbar.

.. The tables below are printed by python -m char.isolation --tables.

====================== ============ ============= ===================== =========
Corner                 A swept (V)  Highest X (V) Greatest VDDH current X
====================== ============ ============= ===================== =========
typ_1p20V_3p30V_25C    0.00 to 3.30 0.000         0.000382 nA           held at 0
slow_1p08V_3p00V_125C  0.00 to 3.00 0.000         0.0540 nA             held at 0
fast_1p32V_3p60V_m40C  0.00 to 3.60 0.000         0.00137 nA            held at 0
cross_1p08V_3p60V_m40C 0.00 to 3.60 0.000         0.000277 nA           held at 0
====================== ============ ============= ===================== =========

====================== =============== ===== ===== =========================== ========================== =========
Corner                 Before VDDL off A (V) X (V) VDDH current, iface_isolo_1 VDDH current, iface_lsup_1 X
====================== =============== ===== ===== =========================== ========================== =========
typ_1p20V_3p30V_25C    X set high      3.30  0.000 0.000382 nA                 266 nA                     held at 0
typ_1p20V_3p30V_25C    X set low       0.00  0.000 0.000313 nA                 0.000516 nA                held at 0
slow_1p08V_3p00V_125C  X set high      3.00  0.000 0.0540 nA                   129 nA                     held at 0
slow_1p08V_3p00V_125C  X set low       0.00  0.000 0.0492 nA                   0.0467 nA                  held at 0
fast_1p32V_3p60V_m40C  X set high      2.81  0.000 0.00137 nA                  69.0 uA, crowbar           held at 0
fast_1p32V_3p60V_m40C  X set low       0.00  0.000 0.00137 nA                  0.000363 nA                held at 0
cross_1p08V_3p60V_m40C X set high      3.21  0.000 0.000277 nA                 44.7 uA, crowbar           held at 0
cross_1p08V_3p60V_m40C X set low       0.00  0.000 0.000276 nA                 0.0000787 nA               held at 0
====================== =============== ===== ===== =========================== ========================== =========

Run: ``python -m char.isolation`` at commit 7539e37.

X of iface_isolo_1 stays at 0 V in every state at every corner, and the cell draws
leakage alone, 54 pA at most, at the slow corner's 125 C. With ISO high, ISOB holds
the NAND's pull-down stack off and its PMOS holds the NAND's output at VDDH, so A
drives no path between the supplies at any level.

The shifter in front of it is another matter. With VDDL off after the shifter's X was
set high, only leakage holds its latch, and at the fast and cross corners its output
inverter conducts. iface_lsup_1 then draws 69.0 uA from VDDH at the fast corner and
44.7 uA at the cross corner, as Power-up and power-down above explains. The isolation
cell holds X at 0 V through it. Set the shifters' inputs low before VDDL goes off,
or budget that current for each isolated bit.

Bus block
---------

iface_bus8 (doc/bus.rst) puts eight bits in one block: six up-shifted bits, each
behind an isolation slice, and two down-shifted bits, with the end, tap and fill
slices of its two rows. Its area is the size of its LEF, whose outline encloses the
outer rails, so a bit's share counts the isolation, the taps, the ends and half a
rail at the top and the bottom. A bit of the block sits beside sg13g2_LevelUp's box,
which holds the kit's up-shifter alone.

================ ============ ==============
Item             iface_bus8   sg13g2_LevelUp
================ ============ ==============
Size (um)        45.60 by     box, see above
                 23.12
Area (um2)       1054.27      95.19
Bits             8            1
Area a bit (um2) 131.78       95.19
================ ============ ==============

Run: ``make bus`` at commit 0f66f71, area from ``lef/iface_bus8.lef``.

The domains deck checks the block in a small share of the time that the kit's DRC
deck takes on it. The figures are whole-process times, the median of five runs of
each command after one warm-up, the two taken in turn, one thread each, on a
machine of 8 cores. The ratio is the median of the five pairs.

============ ============ ============ =======
Layout       Deck (s)     Kit DRC (s)  Ratio
============ ============ ============ =======
iface_bus8   0.39         9.27         0.047
============ ============ ============ =======

Run: ``make bus`` at commit 1a5de5e, then the deck
(``python -m iface_audit.decks.domains build/gds/iface_bus8.gds iface_bus8 --domains
build/bus/domains.toml``) and the kit's deck (``ihp-sg13g2.drc`` with
``run_mode=deep`` and ``threads=1``) on that GDS.

Characterisation
----------------

You characterise from the project's root, after ``make audit``:

============================== ============================================================
Command                        What it does
============================== ============================================================
``make char``                  extracts the cells and iface_bus8, simulates every logic cell
                               at every corner, makes the bus block's figures, writes
                               Liberty and the Verilog models, and runs the datasheet bench,
                               the power states and the isolation states
``make char CELL=NAME``        the same for one cell, without the datasheet, the power
                               states and the isolation states
``make lib``                   the write step alone: Liberty from the last simulation, in
                               seconds
``make datasheet``             the reference bench and the lowest VDDL of the eight cells
``make powerstates``           the power-up and power-down states of the three shifters
``make isolation``             the isolation states of iface_isolo_1
============================== ============================================================

The simulate step (``python -m char.simulate``) runs the benches on the netlist that
``signoff extract`` writes, with the kit's mos models of each corner. Each run has its
own folder under build/char/runs/ and one ngspice thread, and a pool runs one run a
core. One ngspice process sweeps a whole table. Each run's folder is deleted once it is
parsed, and kept when a run fails. The step writes build/char/CORNER.json and prints its
run count and wall time. The block step (``python -m char.block``) then adds
iface_bus8's figures from the slices' and the block's wiring (doc/bus.rst, Timing and
power), and prints its own.

The characterisation must stay within 20 minutes on 2 cores, and the bus block's step
within 5 of them. On 2 cores (``taskset -c 0,1 make char`` at commit 5f98a43) it took
148 s in all, extraction included:

================= ===== ================ ==========
Step              Runs  Transient points Wall time
================= ===== ================ ==========
simulate          44    540              107.3 s
bus block         8                      2.3 s
datasheet bench   26                     24.9 s
power states      12                     6.6 s
isolation states  8                      1.6 s
================= ===== ================ ==========

Ten of the datasheet's runs are bisections, which start ngspice once a trial.

================= ==============================================================
Figure            How it is measured
================= ==============================================================
Delay, slew       5 input slews (0.01 to 1 ns, 20% to 80%) by 5 loads (1 to
                  100 fF), each input edge a straight ramp; slew from 20% to 80%
                  of the output's swing
Energy            each supply's charge over an edge's window, less its standing
                  current at the window's end, times its voltage
Energy where no   the same, for an input's edges in each state where no output
output moves      moves, over the 5 slews at 1 fF
Pin capacitance   the input source's charge over its swing, at 30 ps and 1 fF
Leakage           each supply's power at the operating point, in every input state
================= ==============================================================

The table bench integrates by the trapezoidal rule with a little damping
(``.option xmu=0.45``). Undamped, the rule rings from point to point after the corners
of a 10 ps edge, and the standing current read at the window's end was then off by up
to 0.8 uA, which made iface_isolo_1's power rows at that slew erratic.

The write step (``python -m char.liberty``) turns the JSON into build/lib/iface_CORNER.lib.
Each file has a voltage_map and pg_pin entries for VDDL, VDDH and VSS and for the wells
(VNWL and VNWH as nwell, VSUB as pwell, each supply naming its well as
related_bias_pin), related_power_pin, related_ground_pin and input_signal_level on every
signal pin, power_down_function on every output, is_level_shifter, level_shifter_type,
input_voltage_range and level_shifter_data_pin on shifters, and is_isolation_cell,
isolation_cell_data_pin, isolation_cell_enable_pin and dont_use on isolation cells. Tap,
end and fill slices have area, pg_pin entries and dont_use only.

Leakage and internal power come from each supply as its own group, and only from a
supply that the cell draws, one that a transistor's channel in its schematic reaches:
iface_lsdn_1 has no VDDH group and iface_isolo_1 no VDDL group. OpenSTA adds a cell's
leakage once more for a supply whose groups are all zero. The output's own supply gives
its energy less the load's C times that supply's voltage squared on X's rise. An input's
energy where no output moves is an internal_power group of the input pin with that
state as its ``when``, as iface_isolo_1's ISO with A low.

An output's power_down_function names the supplies that its net reaches through
channels and those of every stage that drives a gate on the way from the inputs. An
output that an enable can clamp names only the stages on the clamp's path, because the
clamp holds while VDDL is off:

=============================== =========================
Output                          power_down_function
=============================== =========================
X of iface_lsup_1, iface_lsup_2 ``!VDDL + !VDDH + VSS``
X of iface_lsdn_1               ``!VDDL + VSS``
X of iface_isolo_1              ``!VDDH + VSS``
=============================== =========================

The write step stops on a power table that changes sign, or whose figures part by more
than 4 times, between neighbouring slews at one load. Crowbar current lets a real table
climb 3.5 times from 0.3 to 1 ns (iface_isolo_1's ISO at the fast corner). A pair is
judged only where its larger figure is at least 5% of the greatest energy of its arc,
so that a small figure near zero, such as a shifter's VDDL energy on A's rise, may
cross it.

After a change, copy ``build/lib/*.lib`` to lib/ and commit them: signoff compares the
committed Liberty with the rebuilt one within 1%. ``python -m char.verilog`` then
writes each logic cell's Verilog model, with specify delays read from the committed
typical Liberty at the reference point.
