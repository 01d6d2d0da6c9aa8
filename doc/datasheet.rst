Datasheet
=========

The library has three shifters, each a slice of the bit pitch P (doc/frame.rst).

============ ======== ==== ==== ===============================================
Cell         Function A    X    Circuit
============ ======== ==== ==== ===============================================
iface_lsup_1 X = A    VDDL VDDH DCVSL up-shifter
iface_lsup_2 X = A    VDDL VDDH the same, with an output inverter twice as wide
iface_lsdn_1 X = A    VDDH VDDL two-inverter down-shifter
============ ======== ==== ==== ===============================================

The up-shifters are the conventional cross-coupled shifter of "High Performance
Energy Efficient CMOS Voltage Level Shifters", section 1.5. An lv inverter on VDDL
drives the gates of two hv NMOS pull-downs, whose drains are held up by a
cross-coupled pair of hv PMOS on VDDH, and an hv inverter on VDDH drives the output.
iface_lsup_2 drives 20 fF as fast as iface_lsup_1 drives 10 fF.

The down-shifter is the conventional down-shifter of the same thesis, section 1.6.
An hv inverter on VDDL takes A, which swings to VDDH, and an lv inverter on VDDL
drives X. The first inverter's hv PMOS runs from VDDL, so it sits in the VDDL well
(design review L3).

===== ========= =========== ==================================================
Port  Direction Supply      Use
===== ========= =========== ==================================================
A     input     see above   data in, 0 to its supply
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

The tables set each shifter of the library beside kit cells that do the same work.
sg13g2_LevelUp is the up-shifter inside the kit's I/O cells, and sg13g2_buf_1 is the
kit's core buffer.

============================ =======================================
Library cell                 Kit cells beside it
============================ =======================================
iface_lsup_1, iface_lsup_2   ``sg13g2_LevelUp``, ``sg13g2_buf_1``
iface_lsdn_1                 ``sg13g2_LevelDown_core``, ``sg13g2_buf_1``
============================ =======================================

The kit's down-shifter ``sg13g2_LevelDown`` sits in its input pads. Its pad first
meets a secondary ESD protection, a series resistor and two diodes to the I/O
supplies, and then two inverters. The protection is pad-side and no part of a core
library cell, so the tables take the two inverters alone and name them
sg13g2_LevelDown_core. An hv inverter on VDDL takes ``padres``, the node where the
protection met the inverters, and an lv inverter drives ``core``. ``make extract``
cuts the part from the kit's I/O layout and netlist on each run, and labels padres on
its Metal2 where the protection met it. Nothing of the kit is committed.

For the kit's cells, A and X stand for their input and output. sg13g2_buf_1 and
sg13g2_LevelDown_core run from VDDL alone, and padres swings to VDDH.

===================== ====== ==== =========== ===========
Kit cell              A      X    VDDL port   VDDH port
===================== ====== ==== =========== ===========
sg13g2_buf_1          A      X    VDD
sg13g2_LevelUp        i      o    vdd         iovdd
sg13g2_LevelDown_core padres core vdd
===================== ====== ==== =========== ===========

Each cell is extracted by ``signoff extract`` and run through the same bench at the
reference point: the typical corner (tt, VDDL 1.20 V, VDDH 3.30 V, 25 C), a 50 ps
rail-to-rail input edge and 10 fF on the output. Delays run from 50% of the input's
swing to 50% of the output's. Energy is what each supply delivers over one output
edge, less its standing current, with the load's charge included. Leakage is each
supply's power at the operating point.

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
iface_lsup_2          272  398  54.43  0.89     0.95
iface_lsdn_1          87   371  54.43  0.61     0.65
sg13g2_buf_1          78   78   7.26
sg13g2_LevelUp        526  612  95.19  0.92     0.99
sg13g2_LevelDown_core 46   307  152.39 0.61     0.65
===================== ==== ==== ====== ======== ==========

===================== ====== ====== ====== ====== ===== ===== ====== ======
Cell                  X rise X rise X fall X fall A low A low A high A high
                      VDDL   VDDH   VDDL   VDDH   VDDL  VDDH  VDDL   VDDH
                      (fJ)   (fJ)   (fJ)   (fJ)   (pW)  (pW)  (pW)   (pW)
===================== ====== ====== ====== ====== ===== ===== ====== ======
iface_lsup_1          -0.6   236.8  14.3   94.3   30.8  1.7   49.4   1.5
iface_lsup_2          -0.6   265.7  14.3   119.2  30.8  1.9   49.4   1.7
iface_lsdn_1          12.4   -0.5   15.5   0.5    68.0  0.0   30.8   0.0
sg13g2_buf_1          18.4          7.7           104.9       80.4
sg13g2_LevelUp        -3.9   449.0  24.4   309.2  190.0 2.3   184.9  1.8
sg13g2_LevelDown_core 13.5          44.3          296.8       190.1
===================== ====== ====== ====== ====== ===== ===== ====== ======

Run: ``make char`` at commit b39a6f3. A negative energy means that the supply takes
charge back over that edge. iface_lsdn_1 and sg13g2_LevelDown_core draw nothing from
VDDH.

At each corner
--------------

The table gives each library shifter at the reference point at each corner, read
from that corner's Liberty in lib/. The locked spec rows hold the up-shifters to
1100 ps (iface_lsup_2 at 20 fF) and the down-shifter to 800 ps, and signoff measures
them again on its own benches.

.. The table below is printed by python -m char.datasheet --tables.

============ ====================== ========= ========= ====== ============
Cell         Corner                 tplh (ps) tphl (ps) A (fF) Leakage (pW)
============ ====================== ========= ========= ====== ============
iface_lsup_1 typ_1p20V_3p30V_25C    294       407       10.05  41.7
iface_lsup_1 slow_1p08V_3p00V_125C  682       720       9.57   387.4
iface_lsup_1 fast_1p32V_3p60V_m40C  172       268       10.69  43.6
iface_lsup_1 cross_1p08V_3p60V_m40C 610       494       9.81   8.4
iface_lsup_2 typ_1p20V_3p30V_25C    272       398       10.06  41.9
iface_lsup_2 slow_1p08V_3p00V_125C  675       707       9.58   407.3
iface_lsup_2 fast_1p32V_3p60V_m40C  147       262       10.69  44.2
iface_lsup_2 cross_1p08V_3p60V_m40C 653       485       9.82   8.5
iface_lsdn_1 typ_1p20V_3p30V_25C    87        371       4.73   49.4
iface_lsdn_1 slow_1p08V_3p00V_125C  132       629       4.59   265.5
iface_lsdn_1 fast_1p32V_3p60V_m40C  60        216       4.92   88.4
iface_lsdn_1 cross_1p08V_3p60V_m40C 83        487       4.75   9.7
============ ====================== ========= ========= ====== ============

Run: ``make char`` at commit b39a6f3. The cross corner (mos_sf, VDDL 1.08 V, VDDH
3.60 V, -40 C) pits the weakest pull-down from VDDL against the strongest hv PMOS, and
gives the slowest rise after the slow corner. signoff's stretch rows bisect the lowest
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

Characterisation
----------------

You characterise from the project's root, after ``make audit``:

============================== ============================================================
Command                        What it does
============================== ============================================================
``make char``                  extracts the cells, simulates every logic cell at every
                               corner, writes Liberty and the Verilog models, and runs the
                               datasheet bench and the power states
``make char CELL=NAME``        the same for one cell, without the datasheet and the
                               power states
``make lib``                   the write step alone: Liberty from the last simulation, in
                               seconds
``make datasheet``             the reference bench and the lowest VDDL of the six cells
``make powerstates``           the power-up and power-down states of the three shifters
============================== ============================================================

The simulate step (``python -m char.simulate``) runs the benches on the netlist that
``signoff extract`` writes, with the kit's mos models of each corner. Each run has its
own folder under build/char/runs/ and one ngspice thread, and a pool runs one run a
core. One ngspice process sweeps a whole table. Each run's folder is deleted once it is
parsed, and kept when a run fails. The step writes build/char/CORNER.json and prints its
run count and wall time.

The characterisation must stay within 20 minutes on 2 cores. On 2 cores
(``taskset -c 0,1 make char`` at commit b39a6f3) it took 112 s in all:

================= ===== ================ ==========
Step              Runs  Transient points Wall time
================= ===== ================ ==========
simulate          24    300              69.9 s
datasheet bench   22                     30.4 s
power states      12                     7.9 s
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
Pin capacitance   the input source's charge over its swing, at 30 ps and 1 fF
Leakage           each supply's power at the operating point, in every input state
================= ==============================================================

The write step (``python -m char.liberty``) turns the JSON into build/lib/iface_CORNER.lib.
Each file has a voltage_map and pg_pin entries for VDDL, VDDH and VSS and for the wells
(VNWL and VNWH as nwell, VSUB as pwell, each supply naming its well as
related_bias_pin), related_power_pin and related_ground_pin on every signal pin, and
is_level_shifter, level_shifter_type, input_voltage_range, input_signal_level and
level_shifter_data_pin on shifters. Internal power comes from each supply as its own
group. The output's own supply gives its energy less the load's C times that supply's
voltage squared on X's rise. Tap, end and fill slices have area, pg_pin entries and dont_use only.

After a change, copy ``build/lib/*.lib`` to lib/ and commit them: signoff compares the
committed Liberty with the rebuilt one within 1%. ``python -m char.verilog`` then
writes each logic cell's Verilog model, with specify delays read from the committed
typical Liberty at the reference point.
