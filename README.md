# iface-audit

iface-audit holds extra KLayout QA decks for dual-supply cells on IHP SG13G2 (1.2 V VDDL core, 3.3 V VDDH I/O), and a small library of level-shifter and isolation slices that proves them. The slices are drawn by the project's own generators on its own PCells, and signed off with `signoff`.

| Folder | Holds |
|---|---|
| iface_audit/ | the Python package: kit access, PCells, slice frame, cell descriptions, cell builder, GDS writer, frame check, LEF writer with pin antenna areas, bus block assembler, crossing netlist and stream of the routed block |
| iface_audit/decks/ | the decks: the domains deck, its extraction and its domains file reader |
| iface_audit/slices/ | slice drawings that more than one cell shares, such as the DCVSL up-shifter of iface_lsup_1 and iface_lsup_2 |
| cells/NAME/ | each cell's schematic, layout generator and Verilog; for iface_bus8, its bus description and Verilog |
| cells/domains.toml | the supplies, kind and pin domains of every cell, for the domains deck |
| cells/cells.toml | the logic function, shifter kind and isolation pins of each library cell, and the kit cells that the datasheet simulates |
| char/ | the characterisation: the simulate step, the bus block step, the Liberty writer, the Verilog model writer, the lowest-VDDL search, the datasheet bench, and the power and isolation states (doc/datasheet.rst) |
| char/benches/ | ngspice benches of signoff's spec rows |
| lef/ | committed LEF abstracts and the site |
| lib/ | committed Liberty, one file a corner |
| flow/routed/ | the OpenROAD flow of the routed block and its crossing description |
| flow/bus/ | the hook-up that a chip sources to tie iface_bus8 into its power grid (doc/bus.rst) |
| signoff/ | configuration, locked specification and the pending list |
| tests/ | pytest tests, case generators in tests/cases/, planted faults in tests/faults/ |
| doc/ | frame, domains deck, bus block, routed block, datasheet and characterisation, design review |

## Tools you need

| Tool | Used for |
|---|---|
| signoff | the project's sign-off |
| KLayout with its Python module in $PYTHON_EXE | generators, abstracts, the kit's DRC deck |
| OpenROAD and tclsh | the routed block and its tests |
| OpenROAD-flow-scripts' ihp-sg13g2 platform in $FLOW_HOME | the chip case of the bus block, on the platform's tracks |
| Magic, netgen, ngspice | through signoff |
| the IHP SG13G2 kit under $PDK_ROOT | layers, rule values, models |

Every script sets `PDK=ihp-sg13g2` itself, whatever your environment says.

## Commands

| Command | What it does |
|---|---|
| `make audit` | builds every cell from source, writes its LEF abstract, checks it against the slice frame and runs the domains deck on it (doc/domains.rst), then `make bus` |
| `make bus` | assembles the bus block iface_bus8 from cells/iface_bus8/iface_bus8.toml, runs the domains deck on it and writes its LEF (doc/bus.rst) |
| `make routed` | places and routes a block of every row cell with OpenROAD, streams its GDS (doc/routed.rst) and runs the domains deck on it |
| `make char` | extracts the cells and iface_bus8, simulates the cells at every corner, times iface_bus8 from its slices and wiring, writes Liberty to build/lib/ and the Verilog models, and runs the datasheet bench and the power and isolation states (doc/datasheet.rst) |
| `make test` | `make audit`, `make routed`, `make char`, the pytest tests and `signoff run signoff/iface.toml` |
| `make bench-deck` | writes a chip-sized layout and times the domains deck beside the kit's DRC on it and on a quarter of it (doc/domains.rst). A benchmark of about ten minutes, not a test. |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds every figure not yet met and every cell, deck, row and fault of the plan not built yet.

## Working on one cell

Run `make audit` once, so that every cell's layout is there; signoff's checks read all of them.

| Command | What it does |
|---|---|
| `make cell CELL=NAME` | rebuilds one cell, its LEF, its frame check and its domains deck in seconds |
| `make char CELL=NAME` | simulates one cell at every corner and writes Liberty and the Verilog models, in under a minute |
| `make lib` | writes Liberty again from the last simulation, in seconds |
| `make pytest TESTS=tests/test_bus_chip.py` | one test file, or any pytest arguments |
| `signoff run signoff/iface.toml --only drc,lvs,lef` | the kit's DRC, LVS and the LEF check on every cell in about ten seconds |
| `signoff run signoff/iface.toml --only logic,liberty,arcs` | signoff's checks of Liberty and the Verilog models against fresh ngspice runs |
| `signoff sim signoff/iface.toml lsup_1 --corner typ_1p20V_3p30V_25C` | one bench at one corner, on the extracted netlist |

After a change of layout, copy build/lef/NAME.lef to lef/ and commit it, for iface_bus8 too: signoff compares the committed LEF with the rebuilt one. After `make char`, copy build/lib/*.lib to lib/, run `make verilog`, and commit both.
