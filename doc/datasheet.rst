Datasheet
=========

iface_lsup_1 is a DCVSL up-shifter. An lv inverter on VDDL drives the gates of two
hv NMOS pull-downs, whose drains are held up by a cross-coupled pair of hv PMOS on
VDDH, and an hv inverter on VDDH drives the output. X follows A.

===== ========= ======== ==================================================
Port  Direction Supply   Use
===== ========= ======== ==================================================
A     input     VDDL     data in, 0 to VDDL
X     output    VDDH     data out, 0 to VDDH
VDDL  supply             core supply, 1.08 to 1.32 V
VDDH  supply             I/O supply, 3.00 to 3.60 V
VSS   ground
VNWL  well      VDDL     NWell of the lv PMOS, tied by the row's tap slices
VNWH  well      VDDH     NWell of the hv PMOS, tied by the row's tap slices
VSUB  well      VSS      substrate, tied by the row's tap slices
===== ========= ======== ==================================================

Beside the kit's cells
----------------------

The table sets iface_lsup_1 beside the kit's buffer ``sg13g2_buf_1`` and the kit's own
up-shifter ``sg13g2_LevelUp``, which the kit uses inside its I/O cells. Each cell is
extracted by ``signoff extract`` and run through the same bench at the reference
point: the typical corner (tt, VDDL 1.20 V, VDDH 3.30 V, 25 C), a 50 ps rail-to-rail
input edge and 10 fF on the output. Delays run from 50% of the input's swing to 50%
of the output's. Energy is what each supply delivers over one output edge, less its
standing current, with the load's charge included. Leakage is each supply's power at
the operating point. For the kit's cells, X and A stand for their output and input
(``o`` and ``i`` on sg13g2_LevelUp). sg13g2_buf_1 runs from VDDL alone.

The area of iface_lsup_1 and sg13g2_buf_1 is their LEF size. sg13g2_LevelUp has no
outline in the kit's layout, so its area is the box over every layer, set by its
NWell. The kit places two of them 3.51 um apart and 18.5 um tall, 64.94 um2 each.

The lowest VDDL is the lowest supply at which the cell still converts: X comes within
10% of its rails within 20 ns of each input edge, at the reference edge and load. It is
found by bisection to 10 mV between 0.4 V and the corner's VDDL, and is a figure only,
never a limit.

.. The table below is printed by python -m char.datasheet --tables.

======================================= ============ ============ ==============
Figure                                  iface_lsup_1 sg13g2_buf_1 sg13g2_LevelUp
======================================= ============ ============ ==============
tplh (ps)                               294          78           526
tphl (ps)                               406          78           612
X rise, energy from VDDL (fJ)           -0.6         18.4         -3.9
X rise, energy from VDDH (fJ)           236.9                     449.0
X fall, energy from VDDL (fJ)           14.1         7.7          24.4
X fall, energy from VDDH (fJ)           94.3                      309.2
A low, leakage from VDDL (pW)           30.8         104.9        190.0
A low, leakage from VDDH (pW)           1.7                       2.3
A high, leakage from VDDL (pW)          49.4         80.4         184.9
A high, leakage from VDDH (pW)          1.5                       1.8
Area (um2)                              54.43        7.26         95.19
Lowest VDDL, typ_1p20V_3p30V_25C (V)    0.88                      0.92
Lowest VDDL, cross_1p08V_3p60V_m40C (V) 0.95                      0.99
======================================= ============ ============ ==============

Run: ``make char`` at commit be54f95. A negative energy means that the supply takes
charge back over that edge.

At each corner
--------------

The table gives iface_lsup_1 at the reference point at each corner, read from that
corner's Liberty in lib/. The locked spec rows hold tplh and tphl to 1100 ps, and
signoff measures them again on its own bench.

.. The table below is printed by python -m char.datasheet --tables.

====================== ========= ========= ====== ============
Corner                 tplh (ps) tphl (ps) A (fF) Leakage (pW)
====================== ========= ========= ====== ============
typ_1p20V_3p30V_25C    294       406       10.06  41.7
slow_1p08V_3p00V_125C  682       719       9.57   387.4
fast_1p32V_3p60V_m40C  172       268       10.69  43.6
cross_1p08V_3p60V_m40C 612       493       9.81   8.4
====================== ========= ========= ====== ============

Run: ``make char`` at commit be54f95. The cross corner (mos_sf, VDDL 1.08 V, VDDH
3.60 V, -40 C) pits the weakest pull-down from VDDL against the strongest hv PMOS, and
gives the slowest rise after the slow corner. signoff's stretch row
``lsup_1_lowest_vddl`` bisects the lowest VDDL again at all four corners on its own
netlist.

Characterisation
----------------

You characterise from the project's root, after ``make audit``:

============================== ============================================================
Command                        What it does
============================== ============================================================
``make char``                  extracts the cells, simulates every logic cell at every
                               corner, writes Liberty and the Verilog models, and runs the
                               datasheet bench
``make char CELL=NAME``        the same for one cell, without the datasheet
``make lib``                   the write step alone: Liberty from the last simulation, in
                               seconds
``make datasheet``             the reference bench and the lowest VDDL of the three cells
============================== ============================================================

The simulate step (``python -m char.simulate``) runs the benches on the netlist that
``signoff extract`` writes, with the kit's mos models of each corner. Each run has its
own folder under build/char/runs/ and one ngspice thread, and a pool runs one run a
core. One ngspice process sweeps a whole table. Each run's folder is deleted once it is
parsed, and kept when a run fails. The step writes build/char/CORNER.json and prints its
run count and wall time.

The characterisation must stay within 20 minutes on 2 cores. On 2 cores
(``taskset -c 0,1 make char`` at commit be54f95) it took 39.7 s in all:

================= ===== ================ ==========
Step              Runs  Transient points Wall time
================= ===== ================ ==========
simulate          8     100              25.3 s
datasheet bench   10                     12.0 s
================= ===== ================ ==========

Four of the datasheet's runs are bisections, which start ngspice once a trial.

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
group. The output's own supply gives its energy less the load's C times VDDH squared
on X's rise. Tap, end and fill slices have area, pg_pin entries and dont_use only.

After a change, copy ``build/lib/*.lib`` to lib/ and commit them: signoff compares the
committed Liberty with the rebuilt one within 1%. ``python -m char.verilog`` then
writes each logic cell's Verilog model, with specify delays read from the committed
typical Liberty at the reference point.
