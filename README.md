# uttile

uttile generates upset-tolerant trim-register cells and macros for IHP SG13G2. A detector read-out team uses them for the bias DACs that sit beside its charge amplifiers, where a register must keep its value under ion strikes and put small clock spikes on its own supply. The design is set out in the project's architecture and its design review. doc/design_review.rst keeps the project's table of the review findings.

This release holds the five cells of the first release. They are the isolated-DICE latch uttile_idice_lat, the baseline latch uttile_tg_lat, the isolated-DICE flop uttile_idice_dff, the clock driver in three strengths (uttile_clkdrv_1, uttile_clkdrv_2 and uttile_clkdrv_4) and the end cap uttile_endcap. All are drawn, checked and characterised at the three 1.2 V corners, with Liberty and Verilog in views/1v20/. The same characteriser runs on three of the kit's cells, which `signoff` holds to the kit's own tables. A small block places and routes the cells beside the kit's cells in OpenROAD. The other cells and the macros are on the pending list (signoff/pending).

## Quick start

In a fresh clone:

| command | what it does |
| --- | --- |
| `make` | sets up the Python environments in build/venv and build/hdl21 and builds the layouts, schematics and LEF of all leaf cells under build/ |
| `make characterise` | extracts the cells with `signoff extract` and writes their Liberty and Verilog at the 1.2 V corners to build/views/1v20/ |
| `make views` | the same, then copies the views over the committed ones in views/1v20/ |
| `make kit_reference` | characterises sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_dfrbpq_1 at typ_1p20V_25C into build/views/kit_reference/ |
| `make cost` | the two above, then projects the characterisation cost of the planned library |
| `make block` | places and routes the block of flow/block with the row cells as just built |
| `make test` | runs everything that CI runs: the unit tests, the block, the characterisation, the cost projection and `signoff run` of signoff/uttile.toml and signoff/kit_reference.toml on what was just built |

`python -m uttile route NAME` routes a cell afresh and rewrites cells/NAME/NAME.wires. A build stops with one line that names the bad file, and its line where there is one, when a cell, a stick, a wires file or the kit is missing or unreadable. It writes the views of a cell aside and moves them in only when all of them are whole, so a failed build leaves the previous views of that cell as they were.

PDK_ROOT names the folder that holds the kit, /opt/pdk when it is not set, so the kit itself is $PDK_ROOT/ihp-sg13g2.

`make test` runs the unit tests in one process, apart from the clock-strike test, which starts its six ngspice runs side by side, one thread each, and the block test, which starts one OpenROAD run on one thread. `make block` then runs OpenROAD on two threads, the characterisation runs one ngspice process a core, each on one thread, and `signoff run` starts its tools side by side. In a .ci/run of 2026-12-20 on 8 cores, before the block was added, a count of the ngspice, KLayout, Magic and Netgen processes once a second saw six at once for about 20 s of the unit tests and at most four during `signoff run`. The reports of `signoff run` land in build/signoff/uttile/ and build/signoff/kit_reference/.

| report | holds |
| --- | --- |
| build/signoff/uttile/report.json | the verdict, the figures and every check with its items |
| build/signoff/uttile/spec/table.md | the specification table, each row with its worst value, corner and status |
| build/signoff/uttile/spec/values.csv | every figure of the specification rows at every corner |
| build/signoff/uttile/drc/, abutment/, spec/ and the other folders | each tool's script, command line and log |

## Tools

The project needs these on the machine, where they are installed:

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty and the specification rows |
| KLayout, Magic, Netgen | run by `signoff` |
| ngspice | run by `signoff` and by the characteriser |
| OpenROAD, with the ihp-sg13g2 platform of OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow when it is not set) | the routed block and its tests |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, layer numbers, the row template, device models |
| Python 3.11 with `klayout` and `pytest` from PyPI | the generator and its tests, installed into build/venv by `make` |
| hdl21, ihp-hdl21, vlsir and vlsirtools 7.0.0 from PyPI | the schematic writer, installed into build/hdl21 by `make hdl21` |

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, and nothing on that list is signed off.

## The isolated-DICE latch

uttile_idice_lat is a row cell with pins D, CLK and Q, transparent while CLK is high. Its four-node ring w4, q1, w3, q3 and its isolation pairs follow the architecture's device table. It makes its inverted clock inside, in two inverters: TP14/TN14 drive clkb1 for the q1 half and TP15/TN15 drive clkb3 for the q3 half. With one inverted clock, a strike on it in hold opened both writers and flipped the bit at 23 to 48 fC in a schematic run of the clock-strike bench on a variant netlist that is not kept, under a third of the 10x limit. tests/test_clock_strike.py builds two such variants and checks that the bench catches them. With two, one struck clock node writes one half, and the ring restores it. The row clock_strike_hold_ratio of signoff/uttile.toml holds the extracted latch to the 10x limit at the typical and slow corners.

| pin | direction | function |
| --- | --- | --- |
| D | input | data, written into q1 and q3 while CLK is high |
| CLK | input | clock |
| Q | output | guard gate of q1 and q3 |
| VDD, VSS | supply | rails of the kit's row template |

All NMOS are 0.50 um wide and all PMOS 0.75 um, at L = 0.13 um. The layout is 32 sites wide (15.36 um, 58.06 um2). It is wired in Metal1, with vertical Metal2 jumpers and horizontal Metal3 for the nets that the channel between the rows cannot hold. Six nets cross the middle of the cell (CLK, D and the four ring nodes), and the channel holds four Metal1 lanes. CLK and D cross the cell on Metal3 with Via1 and Via2 stacks on their own gate contacts, so no other net's Metal2 covers a pin. From left to right it holds the first clock inverter, the q1 half, a filler, the w4 zone (TP8 and TN9), the guard gate, the w3 zone (TP9 and TN8), a filler, the q3 half and the second clock inverter. Each ring node has a zone of its own, with its PMOS and NMOS drains in one column, and the fillers and the guard gate keep the zones apart.

The spacing bench (`python -m uttile.spacing GDS CELL`, bench spacing of signoff/uttile.toml) extracts the drain diffusion of each labelled net from the GDS and measures two figures. The stack nodes u1, d1, u3 and d3 count with their q node, and the NMOS drains of the two clock inverters with the q node that they write. The bench stops with an error when any node that a figure counts has no labelled drain diffusion in the GDS. Two labelled nodes shorted into one net measure 0 um apart.

| figure | pairs | limit | measured |
| --- | --- | --- | --- |
| idice_pair_min_um | w3 with w4 and q1 with q3, any type of diffusion | at least 2.5 um | 3.24 um |
| idice_cross_pair_min_um | PMOS drain of w4, q1, w3, q3 with the NMOS drain of q1, w3, q3, w4 | at least 2.5 um | 2.94 um |

The figures are from `signoff run signoff/uttile.toml` in the fresh-clone .ci/run at 38385ca on 2026-12-20 (3.240 and 2.943 um). The bench prints a figure rounded down, so the 2943.6 nm of the closest forward pair reads 2.943, where the release before printed 2.944. The zones cost area. The latch is over the goal of 55 um2, which stands on the pending list. Both figures are under the 5 um that every DICE cell keeps by the architecture's node placement, since the latch was drawn to 2.5 um before that rule. tests/test_spacing.py keeps the case as the listed miss miss:latch_pair_spacing.

The ring nodes w4, q1, w3, q3, the stack nodes u1, d1, u3, d3 and the inverted clocks clkb1, clkb3 are labelled on Metal1 in the top cell.

The Metal2 and Metal3 of the latch take routing tracks from the block above it. `python -m uttile.tracks GDS CELL` counts the platform's tracks that stay free over the cell, at seven offsets of the cell to the track grid, since a row sits at any offset to it. The project's budget is half of the tracks at the worst offset. The latch misses it on both layers, and tests/test_tracks.py keeps the two cases as listed misses.

| layer | platform tracks over the latch | free at the worst offset | sg13g2_dlhq_1 |
| --- | --- | --- | --- |
| Metal2, vertical, 0.42 um pitch | 36 | 7 | 20 of 20 |
| Metal3, horizontal, 0.48 um pitch | 8 | 2 | 8 of 8 |

These counts are from `python -m uttile.tracks` on the build of 2026-12-20.

## The baseline latch

uttile_tg_lat is the conventional latch of the Isolated-DICE paper's Fig. 1, the baseline of every comparison of critical charge, delay and power. It is a row cell with pins D, CLK and Q, transparent while CLK is high, like uttile_idice_lat, and its devices have the same sizes (NMOS 0.50 um, PMOS 0.75 um, L = 0.13 um).

| stage | devices | from, to |
| --- | --- | --- |
| input inverter | TP1, TN1 | D to db |
| input transmission gate, on while CLK is high | TN2 (CLK), TP2 (clkb) | db to in1 |
| output inverter | TP3, TN3 | in1 to Q |
| feedback inverter | TP4, TN4 | Q to fb |
| feedback transmission gate, on while CLK is low | TN5 (clkb), TP5 (CLK) | fb to in1 |
| clock inverter | TP6, TN6 | CLK to clkb |

The layout is 10 sites wide (4.80 um, 18.14 um2). The clock inverter sits between the two transmission gates with its drains on either side of its gate, so clkb crosses the CLK poly and neither clock crosses the other. CLK and clkb then fill the channel between the rows, so in1 joins its drains on two Metal3 lanes over the diffusion rows. db, fb, Q and clkb use short vertical Metal2 jumpers, none over a pin. The storage nodes in1 and fb and the inner nodes db and clkb are labelled on Metal1 in the top cell.

Q is a node of the storage loop. When CLK falls, the feedback gate keeps the new bit only if Q has already moved, and a load on Q slows it. So the setup and the least clock pulse grow with Q's load, and its Liberty states them, with the hold, at each load of Q. At typ_1p20V_25C with 0.0186 ns on D and CLK, the Liberty of views/1v20 states a setup of 0.093 ns for D rising with 1 fF on Q and 1.36 ns with 0.3 pF.

## The isolated-DICE flop

uttile_idice_dff is a rising-edge flop and a row cell with pins D, CLK and Q. A master isolated-DICE latch, open while CLK is low, feeds a slave open while CLK is high. Each latch has the ring, isolation pairs and writers of uttile_idice_lat, with its devices named as there and prefixed m or s, and its nets prefixed m_ or s_. The master writes both its q nodes from D. The slave writes s_q1 from m_w4 and s_q3 from m_w3, so one struck master node reaches only one of the slave's written nodes (design review R2). Only the slave has a guard gate, which drives Q. Each latch has two clock inverters, one for each half, all fed from CLK, so a clock tree never skews one phase against the other (R3) and one struck inverter opens one writer (C1).

| pin | direction | function |
| --- | --- | --- |
| D | input | data, taken on the rising edge of CLK |
| CLK | input | clock |
| Q | output | guard gate of s_q1 and s_q3 |
| VDD, VSS | supply | rails of the kit's row template |

All NMOS are 0.50 um wide and all PMOS 0.75 um, at L = 0.13 um, 52 devices in all. The ring nodes, stack nodes and inverted clocks of both latches are labelled on Metal1 in the top cell, m_w4 to m_clkb3 and s_w4 to s_clkb3.

### Layout

The layout is 92 sites wide (44.16 um, 166.92 um2). From left to right it holds the master's zones q1, w4, w3 and q3 and then the slave's zones q3, w3, the guard gate, w4 and q1. Empty diffusion slots between the zones keep every pair that one strike must not reach 5 um apart. The clock inverter of the slave's half 3 sits in the master's gap between w3 and q3, and the master's in the slave's gap between q3 and w3, where the review allows each beside the other latch's nodes. An order that alternates the master's and the slave's zones would keep the same distances in about 56 to 60 sites, but ten nets cross its middle, and the router found no wiring for it at 60, 64 or 70 sites (design review F2). With one latch after the other, at most six nets cross any zone. Three of the ring nets that run farthest, m_w4, m_w3 and s_w4, have Metal3 lanes of their own in the stick, since the router found no wiring when it chose all their lanes itself. CLK crosses the cell on Metal3 as in the latch, and D crosses the master.

Narrower versions of this order were tried on 2026-12-20 and not kept. At 91 and 90 sites, 27 variants of lanes, route order and inverter placement found no wiring. At 78 to 83 sites, with each latch's q3 zone folded into the other latch's gap, 13 variants found none, since eight nets then cross a q zone, which only its six Metal3 lanes can carry.

The spacing bench measures the flop with the latch (bench spacing of signoff/uttile.toml). In the master, whose writers open while CLK is low, the PMOS drain of a clock inverter, pulled high, opens its writer's NMOS, so it counts with the NMOS drains of its q node. The master-slave pairs are ten. Two are those of design review R14, m_w3 with s_q1 and m_w4 with s_q3. Four join a master w node with a slave w node, and four a master q node with the slave node that its glitch does not reach (F1). Each counts every type of diffusion.

| figure | pairs | limit | measured |
| --- | --- | --- | --- |
| dff_pair_min_um | w3 with w4 and q1 with q3 of each latch | at least 5 um | 5.31 um |
| dff_cross_pair_min_um | the four forward cross pairs of each latch | at least 5 um | 5.24 um |
| dff_master_slave_min_um | the ten master-slave pairs | at least 5 um | 8.61 um |

The figures are from `signoff run signoff/uttile.toml` in the fresh-clone .ci/run at 38385ca on 2026-12-20. tests/test_spacing.py works out the closest forward pair, the NMOS drain of m_q1 and the PMOS drain of m_w4, from the stick's slots (5.00 um across and 1.57 um between the rows, 5.24 um) and holds the bench to it.

The flop is over its area goal of 110 um2, and a slice built on this layout would be over the bit pitch of 64 sites. Both stand on the pending list. It leaves 39 of 105 vertical Metal2 tracks and 1 of 8 horizontal Metal3 tracks free at its worst offset, by `python -m uttile.tracks` on the build of the 92-site layout on 2026-12-20, against the budget of half. tests/test_tracks.py keeps both as listed misses.

### Beside the kit's flops

Each figure is from the Liberty of its corner. Clock to Q is the mean of the rising and falling delays from CLK at 0.0966 ns and 0.0234 pF. Setup and hold are the means of the rising and falling D constraints at 0.0186 ns on both pins, the first point of both grids. The edge writing Q is the mean internal energy on Q of the clock edges that change it. The kit's Liberty gives the whole energy of such an edge on each output that it changes, with the same figures on Q and Q_N of sg13g2_dfrbp_1, so only Q's is read. The clock edge alone is the mean energy of the clock pin's edges with D and Q low. The tables come from `python -m uttile.compare --flops` on views/1v20 as characterised for the 92-site layout on 2026-12-20 and on the kit's Liberty of the same corner. The outline is 92 sites of 1.8144 um2, 166.925 um2, which the table rounds up and `signoff` down.

| corner | cell | area (um2) | clock to Q (ns) | setup (ns) | hold (ns) | edge writing Q (fJ) | clock edge alone (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | uttile_idice_dff | 166.93 | 0.435 | 0.139 | -0.115 | 35.39 | 15.42 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | 52.62 | 0.274 | 0.114 | -0.044 | 46.95 | 10.41 |
| slow_1p08V_125C | uttile_idice_dff | 166.93 | 0.689 | 0.220 | -0.152 | 33.82 | 12.32 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | 52.62 | 0.414 | 0.186 | -0.070 | 37.51 | 8.37 |
| fast_1p32V_m40C | uttile_idice_dff | 166.93 | 0.291 | 0.092 | -0.079 | 42.73 | 18.61 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | 52.62 | 0.189 | 0.071 | -0.031 | 58.21 | 12.86 |

At every corner the flop is 3.2 times the kit's flop in area and 1.5 to 1.7 times slower from the clock, with a setup 1.2 to 1.3 times as long and a hold that is further negative. A writing edge costs it 0.73 to 0.90 times the kit's flop's energy, and a clock edge alone about 1.5 times. Its clock input carries 27 fF at typ_1p20V_25C, against 2.8 fF for the kit's flop, since eight clocked gates and four clock inverters hang on it. That charge is the driver's energy and is not in the table.

The kit has no flop without a reset that our characteriser can hold to its tables, so the reference configuration characterises sg13g2_dfrbpq_1, the kit's flop with Q alone, with RESET_B held high. Read in the same way at typ_1p20V_25C, our characteriser and the kit's table give these figures for it.

| source | area (um2) | clock to Q (ns) | setup (ns) | hold (ns) | edge writing Q (fJ) | clock edge alone (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| our characteriser (make kit_reference) | 48.99 | 0.238 | 0.096 | -0.061 | 21.44 | 9.75 |
| the kit's Liberty | 48.99 | 0.253 | 0.112 | -0.046 | 25.62 | 10.40 |

Our characteriser reads that flop 6 % faster from the clock, with a setup 14 % shorter and 16 % less energy on a writing edge, than the kit's table. The comparison above carries that difference, since the kit's figures for sg13g2_dfrbp_1 come from the kit's own characterisation.

tests/test_compare.py reads a flop of round figures, written in tests/cases/liberty/flop.lib with every entry different, and holds each figure to the entries worked out in its comments. It checks that Q_N's energy is left out, that the clock pin's group with D and Q low is taken whichever group comes first, and that a flop without its hold arc, a latch and a slew off the grid are refused.

## The clock driver

uttile_clkdrv_1, uttile_clkdrv_2 and uttile_clkdrv_4 make CLK and CLKB from CK for the spine of a macro. An input inverter makes ckb from CK. One output inverter drives CLK from ckb, and a middle inverter makes ck2 from ckb for the other output inverter, which drives CLKB. CLK is thus two inversions from CK and CLKB three. All devices are sg13_lv_nmos 0.72 um and sg13_lv_pmos 1.08 um wide a finger, at L = 0.13 um. The middle inverter has half the fingers of an output inverter, so CLKB lags CLK by about one inverter delay at a fanout of two.

| pin | direction | function |
| --- | --- | --- |
| CK | input | clock from the block |
| CLK | output | CK, buffered, for the spine |
| CLKB | output | the complement of CK, for the spine |
| VDD, VSS | supply | rails of the kit's row template |

| cell | rated slices | fingers (input, middle, output) | sites | area (um2) |
| --- | --- | --- | --- | --- |
| uttile_clkdrv_1 | 8 | 2, 2, 4 | 16 | 29.03 |
| uttile_clkdrv_2 | 16 | 2, 4, 8 | 27 | 48.99 |
| uttile_clkdrv_4 | 32 | 2, 10, 20 | 59 | 107.05 |

`uttile.clock_driver.strength(bits)` picks the weakest driver rated for a macro of that many bits. It gives uttile_clkdrv_1 up to 8 bits, uttile_clkdrv_2 from 9 to 16 and uttile_clkdrv_4 from 17 to 32, and it refuses a count outside 2 to 32, or one that is no whole number, with a message that names it.

### Layout

The sticks are written by `python -m uttile.driver_sticks` from the circuit descriptions, and a test holds the committed sticks to its output. From left to right they hold the CLK inverter, the input inverter, the middle inverter and the CLKB inverter, so that each net keeps to one channel track. ckb and CLKB run on the lower track, ck2 and CLK on the upper one, and CK on the track above that. Every drain slot joins its NMOS and PMOS contacts with a Metal2 jumper and meets its track on Metal1. The input inverter's two drains lie outside its shared source, between two breaks, so that no jumper of ckb crosses the Metal1 of pin CK. The sticks need no router and have no Metal3. The jumpers cost the block router Metal2 tracks. `python -m uttile.tracks` on the builds of 2026-12-20 found 5 of 18, 7 of 31 and 16 of 67 vertical Metal2 tracks free over uttile_clkdrv_1, _2 and _4 at their worst offsets, against the budget of half, and all 8 horizontal Metal3 tracks free. tests/test_tracks.py keeps the Metal2 figures as the listed miss miss:clkdrv_metal2_tracks.

### Rating on the spine

Each strength is rated on a bench of its own, `python -m uttile.clock_driver CELL`, which `signoff` runs as the benches clkdrv_1, clkdrv_2 and clkdrv_4 on the extracted driver. Until the slices exist, the bench loads both outputs with the spine that they will drive.

| part of the bench | model |
| --- | --- |
| spine | one section a slice, 64 sites (30.72 um) of Metal2 0.4 um wide, 0.22 ohm/um and 76.9 aF/um to the substrate by the nominal style of Magic's extraction rules for the kit |
| coupling | a capacitor between CLK and CLKB in every section, 56.4 aF/um by the same rules' sidewall rule at 0.76 um, one empty track of 0.48 um pitch between the two wires |
| wiring of a slice | on each phase, half of the capacitance that the flop's extracted netlist (build/extracted/uttile_idice_dff.spice) gives its CLK net, 6.72 fF on the build of 2026-12-20 |
| gates of a slice | on each phase, the eight clocked gates of a two-phase flop, those of uttile_idice_dff less its clock inverters, four sg13_lv_nmos 0.50 um and four sg13_lv_pmos 0.75 um, with source and drain on their own rail and a supply of their own, so that the peak current is the driver's |
| slices | as many as the rating, with the driver at one end |
| CK | a straight ramp of 0.1 ns, rising at 1 ns and falling at 4 ns |

The bench prints these figures over both edges of CK.

| figure | definition |
| --- | --- |
| far_slew_ns | the largest 20 to 80 % slew of CLK and CLKB at the far end of the spine |
| overlap_ps | the longest time that CLK and CLKB stand on the same side of half the supply, at either end |
| crossing_low_pct, crossing_high_pct | the lowest and highest level at which CLK and CLKB cross, in % of the supply |
| peak_current_ma | the largest current drawn from VDD on an edge |
| delay_ns | the largest time from CK at 50 % to CLK or CLKB at 50 % at the far end |

A strength's rating holds when its far-end slew at the slow corner is at most 0.3294 ns, the largest clock slew of the slices' Liberty, and its overlap at the fast corner, where the shift chain's hold is least, is at most 50 ps, a quarter of the 200 ps skew that upset a chain of three flops in design review R3. The rows clkdrv_N_far_slew and clkdrv_N_overlap of signoff/uttile.toml hold them. The figures below are from `signoff run signoff/uttile.toml` at ba633c1 on 2026-12-20.

| cell | slices | corner | far-end slew (ns) | overlap (ps) | crossing (% of supply) | peak current on an edge (mA) | delay to the far end (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| uttile_clkdrv_1 | 8 | slow_1p08V_125C | 0.277 | 78.5 | 39.8 to 53.7 | 0.583 | 0.355 |
| uttile_clkdrv_1 | 8 | fast_1p32V_m40C | 0.123 | 33.0 | 40.3 to 53.1 | 1.727 | 0.163 |
| uttile_clkdrv_2 | 16 | slow_1p08V_125C | 0.289 | 61.8 | 42.3 to 52.6 | 1.020 | 0.413 |
| uttile_clkdrv_2 | 16 | fast_1p32V_m40C | 0.133 | 25.8 | 42.9 to 51.9 | 3.034 | 0.192 |
| uttile_clkdrv_4 | 32 | slow_1p08V_125C | 0.296 | 7.9 | 49.0 to 49.4 | 2.319 | 0.550 |
| uttile_clkdrv_4 | 32 | fast_1p32V_m40C | 0.163 | 6.8 | 48.5 to 50.4 | 6.446 | 0.271 |

In uttile_clkdrv_1 and uttile_clkdrv_2, CLK leads on both edges, by 6 to 33 ps at ff, so the overlap has both phases high on the rising edge of CK and both low on the falling edge. In uttile_clkdrv_4 the input inverter of two fingers drives thirty, and the phases cross within 8 ps of each other, either one first. The spine and its coupling are those that the drivers are rated for, and the slices must draw a spine at least 0.4 um wide with CLK and CLKB at least 0.76 um apart, at the budget's pitch of 64 sites. The first drivers, rated on a spine of the least width without coupling or slice wiring, failed on both once these were added (design review D1 and D2), and grew to the sizes above. The drawn slice's pitch, spine and wiring, and the hold of the shift chain, join the rating with the macros (D3). At the 92 sites of the flop as drawn, uttile_clkdrv_4 on 32 slices reached 0.346 ns at ss in a one-off run of the bench on 2026-12-20, over the limit. The driver's critical charge on CLK and CLKB, which must reach the 10x limit because a strike there clocks every bit, waits on the pending list with the critical-charge study.

tests/test_clock_driver.py holds the figures to straight edges whose values its comments work out (30 ps of overlap crossing at 65 % of the supply, 10 ps crossing at 45 %), in both orders of the edges. It runs the bench once on the schematic of uttile_clkdrv_1 at the fast corner and compares its overlap with the largest gap between the 50 % times of CLK and CLKB read from the same waveforms, within 0.5 ps. It also holds the spine's resistance, capacitance and coupling to a hand calculation from a cut-down rule file and from the kit's, holds the slice wiring to a hand sum of a cut-down extracted netlist, and checks that a garbled or missing rule file, netlist or waveform file fails.
## The end cap

uttile_endcap closes each end of a macro's row. A macro is two CoreSite rows tall (7.56 um) with its slice row in the middle, so the slice row's VSS rail is centred on y = 1.89 um and its VDD rail on y = 5.67 um. The margins below and above the row carry the macro's Metal3 supply straps. The end cap carries the kit's row template 1.89 um up and joins each strap to its rail. Its right edge is the inner one, where a row cell or a slice abuts it as it abuts another row cell, and the macro mirrors it for the right end of the row. It has no transistors. Its LEF has CLASS BLOCK and no site, since it is placed only inside a macro.

| pin | direction | function |
| --- | --- | --- |
| VDD | supply | rail centred on y = 5.67 um and Metal3 strap in the upper margin |
| VSS | supply | rail centred on y = 1.89 um and Metal3 strap in the lower margin |

### Layout

uttile/endcap.py draws the cell with klayout.db. Each width, space and enclosure comes from the kit's rule value table by its rule name, and the template from uttile.template.measure(). The cell takes the fewest sites in which its stacks and its taps fit. That is 2 sites, 0.96 um by 7.56 um (7.26 um2).

| item | value |
| --- | --- |
| Metal3 straps | 0.80 um wide across the whole width, centred on y = 0.80 um (VSS) and y = 6.76 um (VDD), so 0.40 um inside the outline and 0.47 um from the rail |
| stacks | a Metal1 tab from each rail over its strap, 2 by 2 Via1 cuts, a 0.70 um square Metal2 pad and 2 by 2 Via2 cuts over the Via1 cuts |
| inner edge | the rails, NWell, pSD and tap strips of the row template 1.89 um up, with NWell and pSD past the edge as a row cell draws them |
| outer edge | NWell, pSD, Activ and Metal1 end half their own space rule inside the outline (0.31, 0.155, 0.105 and 0.09 um), so nothing of the cell reaches past it |
| taps | an Activ strip under each rail from the outer edge's enclosures (0.185 um for VSS, 0.55 um for VDD) to the inner edge, with one contact on the site grid |

Every cut keeps its layer's end-cap enclosure on all four sides. A stack needs at least two cuts on each via layer, so that one bad cut does not open it, and it holds as many as fit. The Metal2 of the cell is only the pads of its stacks. In one site no column of cuts fits, and the build stops with a message that names the stack.

### Bench and sign-off

The end cap has no logic, so the bench benches/endcap.sp stands in for `signoff`'s logic and arcs checks (benches/endcap.md). It puts the extracted cell between its supplies at each corner and prints the DC current from VDD to VSS and the capacitance between them.

| corner | DC current (pA) | capacitance (fF) |
| --- | --- | --- |
| typ_1p20V_25C | -0 | 0.403 |
| slow_1p08V_125C | -0 | 0.403 |
| fast_1p32V_m40C | -0 | 0.403 |

The extraction holds only the wiring capacitance and no diode of the NWell over the substrate, so the current is zero. The rows that bind the bench allow at most 1 pA, under 1 % of the 149 pA that uttile_tg_lat leaks at typ_1p20V_25C, and need at least 0.1 fF, so that a bench that never reached the cell fails.

signoff/uttile.toml lists the end cap with row = false, so `signoff` judges it as a block and leaves it out of the abutment of row cells. In `signoff run signoff/uttile.toml` at ba633c1 on 2026-12-20 it passed drc, lvs, pex, lef, logic through its bench and liberty at the three 1.2 V corners. original does not apply to a cell without devices, and arcs does not apply where the bench stands in. Its area figure is 9.15 um2, the layout's extent with the 0.25 um of NWell past the inner edge, while the LEF and Liberty give the outline's 7.26 um2. A DRC of an end cap, uttile_tg_lat 1.89 um up and a mirrored end cap, assembled once in a scratch GDS, found no violation, and the same assembly with the latch 0.1 um apart failed on Act.b and M1.b. That assembly is not kept, and the end cap meets the slices first in the macros, whose DRC will judge it there.

tests/test_endcap.py checks that the straps lie inside the outline, that each strap reaches its own rail through the stack and does not with either cut layer taken out, that the inner edge matches a converted row cell's edge 1.89 um up, that the outer edge keeps every layer inside, and that one site fails. tests/test_endcap_bench.py runs the bench on netlists of known leakage and capacitance, on an empty one and on a missing and a garbled one.

## Timing and power views

`make characterise` runs `signoff extract`, then uttile/characterise.py on build/extracted/NAME.spice, the netlist that `signoff` itself simulates. It takes each corner of signoff/uttile.limits.toml in turn, with the kit's PSP models of that corner, and writes build/views/1v20/uttile_CORNER.lib with every characterised cell and a Verilog model of each cell. `make views` copies them into views/1v20/, which signoff/uttile.toml names, and `signoff`'s rebuilt check compares the committed views with the ones CI has just built. `make characterise JOBS=N` runs N ngspice processes at once. Without it the characteriser runs as many as the CPUs that it may use (its affinity).

Every corner uses the one nominal extraction that `signoff extract` writes, so interconnect corners are not covered (design review R8). Each Liberty file says so in its header.

### Arc plans

Each kind of cell has an arc plan, written as data in uttile/arcs.py, that lists its tables, their grids and its searches. The characteriser fills one timing model (uttile/timing.py) from the plan's jobs, and the Liberty and Verilog writers read only that model.

| kind | cells | tables |
| --- | --- | --- |
| combinational | uttile_clkdrv_1, uttile_clkdrv_2, uttile_clkdrv_4, sg13g2_buf_1 | delay, slew and energy from the input to each output, and leakage with the input low and high |
| latch | uttile_idice_lat, uttile_tg_lat, sg13g2_dlhq_1 | D to Q while open, CLK to Q, setup and hold of D to the closing edge, the least high pulse of CLK, passive energy and pin capacitance, and leakage in six states |
| rising-edge flop | uttile_idice_dff, sg13g2_dfrbpq_1 | CLK to Q, setup and hold of D to the rising edge, the least high and low pulse of CLK, passive energy and pin capacitance, and leakage in eight states |
| two-clock slice | the three slices (planned) | CLK to each output with CLKB its complement, setup and hold of the data pins to the capturing edge, the least high and low pulse, passive energy and pin capacitance, and leakage |
| no arcs | uttile_endcap, and the tie cells and the decap (planned) | leakage, and the level of each tie output |

Each job is one ngspice deck that runs every point of one table. The deck changes its sources and load between points with `alter` and never reloads the circuit. A job runs in its own folder under build/characterise/CORNER/CELL/JOB/ as one ngspice process on one thread. A job counts its transients and stops at its budget, and the characteriser then stops with the job's name and log (design review R5). A sweep gets one transient a table point and a search eight, for a leaf cell of up to 60 devices and for a slice alike.

| job | table | points | what a point runs |
| --- | --- | --- | --- |
| delay_OUTPUT | input to an output of a combinational cell | 5 slews by 5 loads | the input moves so that the output rises and then falls |
| data | D to Q with the latch open | 5 slews by 5 loads | D rises, then falls |
| enable, clock | CLK to Q | 5 slews by 5 loads | CLK opens the latch, or a flop's CLK rises, after D has changed, once for each edge of Q |
| constraint_rise, constraint_fall | setup and hold of a latch's D | 3 slews of D by 2 of CLK | one search for both, see below |
| constraint_EDGE_at_LOADpf, pulse_high_WRITE_at_LOADpf | the same of uttile_tg_lat, whose Q is on its storage loop, with Q at one load | as above | as above, once at each load of the delay grid |
| setup_rise, setup_fall, hold_rise, hold_fall | setup and hold of a flop's D | 3 slews of D by 2 of CLK | one search for each |
| pulse_high_*, pulse_low_* | least high and low pulse of CLK | 2 slews of CLK | a search for the least pulse that writes a 1, and one that writes a 0 |
| passive | energy of edges that leave the outputs alone, and input charge | 4 slews | each clock and data edge in turn, with the data pins' closed and open states |
| leakage | power in each state | 1 | each state held for 1 ms, so that the subthreshold tails of floating stack nodes die out |

### Grids

| table | axis | points | reason |
| --- | --- | --- | --- |
| delay, slew and energy | input slew | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns | points of the kit's 7 by 7 grid |
| delay, slew and energy | load | 0.001, 0.0234, 0.0648, 0.18, 0.3 pF | points of the kit's 7 by 7 grid |
| setup and hold of row cells | data slew | 0.0186, 0.51636, 1.263 ns | the data pins' max_transition is 1.263 ns |
| setup, hold and pulse width of row cells | clock slew | 0.0186, 0.51636 ns | the clock pin's max_transition is 0.51636 ns |
| passive energy | input slew | 0.0186, 0.0966, 0.3294, 2.5074 ns | the energy grows smoothly with slew, and 0.0966 ns is the point that the comparison below reads |
| setup, hold and pulse width of uttile_tg_lat | load of Q | 0.001, 0.0234, 0.0648, 0.18, 0.3 pF | the delay tables' loads, since Q is on the storage loop |
| slices | clock slew, data slew, load of a link output | 0.0966 and 0.3294 ns, 0.0966 ns, 0.0234 pF | set by the driver and spine and by the slice before. To be confirmed when the slices are drawn |

A row cell's Liberty limits its data pins to 1.263 ns and its clock pin to 0.51636 ns, so that a block's repair and clock tree keep every slew inside the tables. The constraint axes end at those limits. The kit's 2.5074 ns points were the longest transients of the searches and a third of the constraint points.

### Searches

A search finds the least value of a separation at which the cell passes, and states the passing trial. It stops when a passing and a failing trial lie within the resolution, 10 % of the passing value or 2 ps, whichever is larger. A stated setup, hold or pulse width is so at most 10 % (or 2 ps) longer than the least that works. `signoff`'s arcs check requires the cell to work at the stated value and to fail 30 % short of it, and the 10 % keeps the least working value well inside that.

A search at a load puts it on Q and judges Q after the delay sweeps' settling window, 0.6 ns and 60 ns a pF, or after 2 ns where that is longer. A table with a load axis states each figure one resolution later than its passing trial, so 10 to 21 % past the least (a hold later, toward the safe side). A timer reads such a table between its loads, where uttile_tg_lat's least setup bends above the straight line by up to 2.3 % at 12.2 fF, and a passing trial may lie within 0.2 ps of the least. In the block, the edges of sg13g2_buf_1 need 2 ps more than straight ramps of the same slew, and at the fast corner their slews lie below the grid's first point, where the timer extrapolates. The design review of this change measured these on the extracted latch on 2026-12-21, in decks that are not kept.

A latch's output follows D until the latch closes, so the transient that decides whether the new D was stored also decides whether the old one stayed. One search on the time from the D edge to the closing edge gives both. The setup is the least time at which the new data is stored, and the hold, as a time after the closing edge, follows from the greatest time at which the old data stays. A flop is different. Its hold must write the old data over an output that starts at the new level, and between the two boundaries its slave keeps whatever it held (sg13g2_dfrbpq_1 did so over 15 to 50 ps). So a flop has a setup search from an output at the old level and a hold search from an output that took the new level on a first clock edge.

Each point starts from a guess. The first trial lies half a resolution above it and the second half a resolution below, so a guess within half a resolution costs two transients. Past that the trials step out, doubling, until the outcome changes, and then bisect. No trial repeats an earlier one or lies where an earlier trial of its point already decided the outcome.

| corner | point | guess |
| --- | --- | --- |
| the first of the run | the first | 0.1 ns (0 for a hold), and 4 ns more a pF of Q's load in a search at a load |
| the first of the run | inside the grid | its neighbour plus the change seen one row earlier |
| the first of the run | first row and first column | its neighbour plus half the change along the line through the two points before it, or a prior slope (0.3 of the change in data slew for a setup, 0.8 of the change in clock slew for a pulse) where no change has been seen |
| every later corner | every point | the same table at the first corner, mapped onto this corner through this corner's first and latest points |

The guesses start from the middle of each final bracket. A search that reaches the end of its range (6 ns) undecided stops the characteriser.

### Conventions

The tables follow the kit's conventions. Delays run from 50 % to 50 % of the supply, slews from 20 to 80 %, in ns and pF. An input is a straight ramp. A cell with two outputs has the tables of each output taken with the other output at 0.001 pF, so on a spine, where both outputs of a clock driver are loaded, CLKB's delay differs from its tables. The delay sweeps take Gear integration with a truncation tolerance of 0.15, and a time step of at most 5 ps plus 0.25 ps a fF of load. With ngspice's defaults, the clock drivers' output slews at 300 fF and at input slews past 0.3 ns came out up to 17 % slow in `signoff`'s arcs check, since their outputs switch much faster than their inputs.

| figure | definition |
| --- | --- |
| setup | time from D at 50 % to the capturing clock edge at 50 % (CLK falling for a latch, rising for a flop) at which Q ends within 10 % of the new level's rail, from Q at the old level |
| hold | time from the capturing clock edge at 50 % to D at 50 % at which Q ends within 10 % of the old level's rail. A latch's Q shows the old level while it is open, and a flop's Q starts at the new level |
| pulse width | the longer of the least pulses, 50 % to 50 %, that write a 1 and a 0. High for a latch, high and low for a flop |
| pin capacitance | charge from the input's source over the swing, the largest over the passive job's slews. For D, also the largest of the closed and open latch, or of a flop's master. Rise and fall apart, and the Liberty's capacitance their mean |
| energy of an edge | the supply's energy over the edge's window, less leakage over the window and less the load's CV2 on an edge that charges it, in pJ |
| leakage | the power of every source (VDD and every input) in each state after 1 ms, in pW, and the cell's figure the mean of its states |

Setup, hold and pulse width hold only for some loads on Q. The rows tg_lat_constraint_loads, idice_lat_constraint_loads and idice_dff_constraint_loads try every entry at the loads below (see Checks under load).

| cell | searched with Q at | its entries hold with Q at |
| --- | --- | --- |
| uttile_tg_lat | each load of its tables, 0.001 to 0.3 pF | each load of its tables from 0.001 pF to its max_capacitance of 0.3 pF, and midway between them, read as a timer reads them |
| uttile_idice_lat | 0.001 pF | 0.001 pF. With 23.4 fF to 0.3 pF, 2 or 3 of its 12 holds fail at each corner (pending row uttile:spec:idice_lat_constraint_loads) |
| uttile_idice_dff | 0.001 pF | each load of the delay grid from 0.001 to 0.3 pF |
| sg13g2_buf_1, sg13g2_dlhq_1, sg13g2_dfrbpq_1 (the reference) | 0.001 pF | not tried |

The Verilog models take their delays from the typical Liberty at 0.0966 ns and 0.0234 pF, setup and hold at the first points of the constraint grid (0.0186 ns on both pins) and the pulse widths at 0.0186 ns, and uttile_tg_lat's with 0.0234 pF on Q. Their first lines name the generator and the table entries.

### Checks under load

Two benches of our own hold the setup, hold and pulse width tables to the load on Q. `signoff` runs each at the three 1.2 V corners, on the extracted netlist and the committed views, with its own header of models.

| bench | command | what it runs | row |
| --- | --- | --- | --- |
| setup_in_block | `python -m uttile.setup_in_block uttile_tg_lat` | D and CLK each through sg13g2_buf_1 from 0.1 ns ramps and Q into input A of sg13g2_nand2_1 with B high, as in the routed block. A first run measures the slews at the latch's pins. The setup is read from the corner's Liberty at those slews and at the gate pin's capacitance in the kit's Liberty, as OpenSTA reads it. Later runs put D that far before CLK at the latch's pins, rising and then falling, to within 0.5 ps | tg_lat_setup_in_block, Q at least 90 % of the way to the new bit |
| constraint_loads_CELL | `python -m uttile.constraint_loads CELL` | every setup, hold and pulse width entry at the value a timer reads, in the characteriser's own trial, at both ends of Q's range (0.001 pF and max_capacitance), at each load of the delay grid, and where a table has a load axis, at each of its loads and midway between them | CELL_constraint_loads, no failing entry |

The figures below are from the fresh-clone .ci/run at 6956fdc on 2026-12-21.

| corner | setup stated in the block, D rising and falling (ns) | Q toward the new bit | failing entries of uttile_tg_lat | of uttile_idice_lat | of uttile_idice_dff |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 0.0994, 0.0980 | 100 % | 0 of 252 | 12 of 140 | 0 of 160 |
| slow_1p08V_125C | 0.1719, 0.1653 | 100 % | 0 of 252 | 8 of 140 | 0 of 160 |
| fast_1p32V_m40C | 0.0658, 0.0604 | 100 % | 0 of 252 | 12 of 140 | 0 of 160 |

With the views before this change, which stated uttile_tg_lat's figures with Q at 0.001 pF, the block's setup left Q at 0 V with D rising at all three corners. The faults tg_lat_light_load_views and tg_lat_light_load_views_loads put those tables back into the typical Liberty, and the two rows of uttile_tg_lat must fail on them. The failing entries of uttile_idice_lat are all holds, with Q at 23.4 fF or more. The same block bench on the DICE latch leaves Q at 0 V with D rising at typ_1p20V_25C and fast_1p32V_m40C, which stands as miss:idice_lat_setup_in_block. The bench does not run on the flop, which has no falling-edge setup.

### The kit's cells as a reference

`make kit_reference` runs the same characteriser on sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_dfrbpq_1 at typ_1p20V_25C, on the kit's own netlist (libs.ref/sg13g2_stdcell/spice), which `signoff` simulates for a configuration of kind models. It writes build/views/kit_reference/kit_reference_typ_1p20V_25C.lib. signoff/kit_reference.toml is that configuration, and `make test` runs it whole, so `signoff`'s reference check holds the method against the kit's own tables for a combinational cell, a latch and a flop. RESET_B of the flop is held high. Its arcs to Q and its recovery and removal are not characterised, and the liberty check notes the missing RESET_B arc.

| figure | result |
| --- | --- |
| median error of delays and slews against the kit's tables | 1.14 % (the check allows 25 % for the kit's plain netlist) |
| median error of constraints against the kit's tables, not judged | 6.6 % |
| logic, liberty and arcs on the three cells | logic 3 of 3, liberty 13 of 13 and arcs 78 of 78 items passed |

These results are from `make kit_reference` and `signoff run signoff/kit_reference.toml` at ed40162 on 2026-12-20, which ended SIGNOFF PASS. Before the delay sweeps took Gear integration, the fresh-clone .ci/run at c9f4aec read a median error of 0.97 %.

The fault latch_hold_sign writes a latch's hold with the wrong sign, and the arcs check of this configuration must refuse it.

### Cost

The characteriser prints the transients and CPU seconds of every cell at every corner, and the total, on every run. It keeps each job's figures in build/characterise/cost.tsv. The CPU seconds are each ngspice process's own user and system time.

The table below is from the fresh-clone run of .ci/run at 6956fdc on 2026-12-21, on 8 cores with 8 workers. The CPU seconds of the same decks differed by up to 30 % between runs on 2026-12-20, and this run's ran about 50 % above that day's, so the transient counts are the steadier measure.

| cell | corner | sweep transients | search transients | CPU s |
| --- | --- | --- | --- | --- |
| uttile_idice_dff | typ_1p20V_25C | 30 | 144 (4.5 a point) | 161.3 |
| uttile_idice_dff | slow_1p08V_125C | 30 | 140 (4.4 a point) | 146.0 |
| uttile_idice_dff | fast_1p32V_m40C | 30 | 135 (4.2 a point) | 140.9 |
| uttile_idice_lat | typ_1p20V_25C | 55 | 68 (4.2 a point) | 56.1 |
| uttile_idice_lat | slow_1p08V_125C | 55 | 67 (4.2 a point) | 59.8 |
| uttile_idice_lat | fast_1p32V_m40C | 55 | 71 (4.4 a point) | 59.8 |
| uttile_tg_lat | typ_1p20V_25C | 55 | 334 (4.2 a point) | 87.1 |
| uttile_tg_lat | slow_1p08V_125C | 55 | 321 (4.0 a point) | 78.1 |
| uttile_tg_lat | fast_1p32V_m40C | 55 | 335 (4.2 a point) | 79.6 |
| uttile_clkdrv_1 | each corner | 51 | none | 23.1 to 25.3 |
| uttile_clkdrv_2 | each corner | 51 | none | 43.1 to 45.8 |
| uttile_clkdrv_4 | each corner | 51 | none | 98.4 to 105.1 |
| uttile_endcap | each corner | 1 | none | 0.2 to 0.3 |
| sg13g2_buf_1 | typ_1p20V_25C | 26 | none | 2.6 |
| sg13g2_dlhq_1 | typ_1p20V_25C | 55 | 80 (5.0 a point) | 41.5 |
| sg13g2_dfrbpq_1 | typ_1p20V_25C | 30 | 146 (4.6 a point) | 93.6 |

The seven cells at the three corners took 2497 transients and 1380.2 CPU s (23.0 core-minutes) by the characteriser's own total, of which the drivers took 8.5. uttile_tg_lat took 1155 transients and 244.8 CPU s, since it searches at five loads of Q, some of them with 18.6 ns transients. In the fresh-clone run at a32c8cb, before those loads and on the faster machine of 2026-12-20, the seven cells took 1719 transients and 812.2 CPU s, and uttile_tg_lat 377 transients and 54.9 CPU s. The flop takes 141 to 161 CPU s a corner in this run (90 to 111 at a32c8cb), against the plan's 45 for a sequential cell at typ 1.2 V, because its 52 devices make every transient about twice as long as the DICE latch's. The finer step and Gear integration of the delay sweeps, which the clock drivers' arcs need, cost more again. Run one after the other at typ_1p20V_25C on 2 workers, the DICE latch and the flop took 162.0 CPU s before that change and 197.0 s after it, 22 % more. With the old step and only the new options the latch took 11 % more, and with the new step and the old options 34 % more, so the step is most of it. In the fresh-clone run at 54ecd2f, before the drivers, the three cells took 1257 transients and 539.0 CPU s. With the method of the release before, the two latches took 4327 transients and 19.7 core-minutes, and the probe of design review R12 counted 9.2 transients a search point where this release takes 4.0 to 4.6. The first points of each search, whose guesses have nothing to follow, take most of them.

`reset` before every transient, which the characteriser used until this release, reloads the circuit. On the DICE latch at typ_1p20V_25C, the data sweep (25 transients) took 9.13 CPU s with a reset before each transient and 8.09 s without, and a constraint search of 25 trials 6.58 s and 3.72 s. Those are the means of three runs of each deck, one after another, on 2026-12-20, with identical figures.

`python -m uttile.cost` (`make cost`) projects the whole planned library at both supplies from the arc plans and the measured cost. Each job costs its points, times the measured transients a point of its kind, times the cell's devices, times the measured CPU seconds per transient and device of its kind at the 1.2 V corners. A search at a load is a kind of its own, since its transients wait up to 18.6 ns for Q. Drawn cells take their measured cost at the 1.2 V corners. A cell with no device, the end cap, adds its measured cost but stays out of the rates per device. Cells not drawn yet take their devices from the flop, each slice twice its 52, and the PISO slice has three groups of data pins to search. A 0.8 V corner costs 1.9 times a 1.2 V one. That factor is from a probe of both latches at typ_0p80V_25C with every settling window three times as long, which took 1.92 times the CPU of typ_1p20V_25C. The probe was not run at the slow 0.72 V corners, whose windows need more, and the characteriser does not yet run at 0.8 V at all.

| cell | projected CPU minutes at both supplies |
| --- | --- |
| uttile_idice_lat | 13.26 |
| uttile_tg_lat | 8.51 |
| uttile_idice_dff | 29.93 |
| uttile_slice_sipo | 35.39 |
| uttile_slice_piso | 50.05 |
| uttile_slice_pipo | 35.39 |
| uttile_clkdrv_1 | 5.01 |
| uttile_clkdrv_2 | 9.18 |
| uttile_clkdrv_4 | 21.58 |
| uttile_tiehi, uttile_tielo, uttile_decap, uttile_endcap | 0.01 each |
| uttile_slice_decap | 0.02 |
| sg13g2_buf_1, sg13g2_dlhq_1, sg13g2_dfrbpq_1 | 2.29 together, measured |
| all | 210.6 core-minutes, and 148.1 without the 0.8 V fast corners |

The projection is `python -m uttile.cost` on the cost tables of the fresh-clone run at 6956fdc, with the slices scaled from the flop and the drivers at their drawn device counts. CI prints it anew on every run. Most of its rise from the 137.9 core-minutes of the run at a32c8cb (96.4 without the 0.8 V fast corners) is the slower machine, since every cell's CPU seconds rose by about half. uttile_tg_lat's share, with its five loads, went from 3.90 to 8.51. The run at 0a623ad, with the first, smaller drivers and while a reviewer's runs shared the machine, projected 178.2. The run at 846a709, before the drivers and the finer delay step, projected 121.8 core-minutes with the drivers planned at 8 devices each. Before the slices were scaled from the flop, the runs at 54ecd2f, 38385ca and 846a709 projected 144.7, 149.0 and 128.2 core-minutes with each slice four times the DICE latch's 28 devices. The runs at d139a32, 4c6cbcc and c9f4aec, before the flop was drawn, projected 92.8 to 143.8 core-minutes.

The projection is over the 60 core-minutes of the architecture's budget, and so is it without the 0.8 V fast corners, the architecture's second cut. It stands on the pending list as miss:characterisation_budget. Most of it is the flop and the slices, with about two and four times the DICE latch's devices.

### Tests

tests/test_characterise.py holds the characteriser's own tests.

| what | how |
| --- | --- |
| the budget | a job over its budget stops, a log at the budget passes and one past it fails |
| failures | a missing netlist, a failed ngspice run, a garbled figure or trial, a point out of order or missing, a delay that falls as the load grows, an output left off its rail and a search that leaves its range all stop with the job's name |
| searches | on a circuit whose pass follows a rule of the test's own, each threshold is found within the resolution, a guess 0.48 ns over and one 0.52 ns under converge, a middle band is resolved from both sides, and no trial repeats or lies where an earlier trial of its point decided the outcome, counted trial by trial |
| plans | each kind of plan gives its tables, pins and leakage states on a fake job, the slice's link outputs have one load, and a clear input rests inactive while a complement clock rests opposite its clock |
| largest values | unequal rise and fall charges, the largest at the first slew and then at the last, reach the Liberty's rise, fall and mean capacitance. D's capacitance is the larger of the closed and open latch, and a pulse width the longer of the two writes, each tried in both orders |
| limits | an output at 10 % of its rail at the end of its window passes and one just past fails |
| workers | under taskset the default worker count is 1 and 2, and `make characterise JOBS=3` passes --jobs 3 |
| second simulations | the leakage of the open latch agrees with an operating point within 2 %, the energy of the D to Q edges at one point with a plain transient within 3 %, and D's charge with the latch closed with a plain transient within 3 % |
| cost | one job's CPU seconds agree with the children's total within 5 %, and the cost table sums each cell and corner |
| delay sweeps | a delay deck takes Gear integration and a truncation tolerance of 0.15, and the step ceiling is worked out at a slow input at 1 fF, at 300 fF and at a fast edge |
| searches at a load | a latch with its output on the loop searches at each load of the delay grid and the others at none, its deck loads Q and waits 18.6 ns at 0.3 pF, its first guess is 1.3 ns there, and every entry of its tables is one resolution past its trial at its own slews and load, with the resolution's 2 ps floor tried just under and over 20 ps, and the cost projection pools them under measures of their own |
| bench corner | a bench takes `signoff`'s header, supply and corner where `signoff` runs it, and refuses an unknown corner |

tests/test_cost.py holds the projection of a latch to the figure that its comments work out step by step, and refuses a garbled, empty or missing table and a count out of range. tests/test_liberty.py and tests/test_verilog.py check the writers on timing models written out in tests/timings.py, in which every table entry differs, and read a table of three axes back at every point. tests/test_circuits.py holds output_in_loop to the circuits, set exactly where the output drives a gate inside the cell. `signoff`'s arcs check simulates the delays, slews, constraints and pulse widths again, at one load of a table with a load axis.

tests/test_lookup.py holds the Liberty reader of the checks under load to values that its comments calculate, between points, beyond the last load and with a template that puts the clock's axis first, and refuses a short or garbled table, a falling index, a missing template and a missing cell, pin, group or axis. tests/test_setup_in_block.py holds the bench's closing times to a calculation in its comments, takes the lesser write with unequal levels in both orders, places D within 0.49 ps and fails at 0.51 ps after four runs, refuses a run that lacks a measure, and runs the schematic latch with setups of 1 ns, which store, and of 5 ps, which do not. The bench runs its decks through the characteriser's job runner, whose tests refuse a garbled or failed log. tests/test_constraint_loads.py checks the loads tried, the entries read from a written library against figures its comments calculate, a table tied to another output and a missing one, and one entry of the check against a plain transient of its own at 0.25 ns, which stores, and 0.1 ns, which does not, with Q's levels within 0.05 V.

### The latches beside the kit's latch

Each figure is from the Liberty of its corner, at 0.0966 ns input slew and 0.0234 pF load. Clock to Q is the mean of the rising and falling delays from CLK (GATE for the kit's latch). The edge writing Q is the mean internal energy of the clock edges that change Q, and the clock edge alone is the mean energy of the clock pin's edges that leave Q alone, with D and Q low. The tables come from `python -m uttile.compare` on views/1v20 as committed with the load axes of uttile_tg_lat, run on 2026-12-21, and on the kit's Liberty of the same corner. The passive energy is read between the grid's points where 0.0966 ns is not one of them.

| corner | cell | area (um2) | clock to Q (ns) | edge writing Q (fJ) | clock edge alone (fJ) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | uttile_idice_lat | 58.06 | 0.380 | 22.85 | 6.12 |
| typ_1p20V_25C | uttile_tg_lat | 18.14 | 0.231 | 10.20 | 2.84 |
| typ_1p20V_25C | sg13g2_dlhq_1 | 30.84 | 0.251 | 13.32 | 11.46 |
| slow_1p08V_125C | uttile_idice_lat | 58.06 | 0.596 | 18.90 | 5.03 |
| slow_1p08V_125C | uttile_tg_lat | 18.14 | 0.353 | 8.25 | 2.30 |
| slow_1p08V_125C | sg13g2_dlhq_1 | 30.84 | 0.381 | 10.07 | 9.52 |
| fast_1p32V_m40C | uttile_idice_lat | 58.06 | 0.255 | 27.77 | 7.80 |
| fast_1p32V_m40C | uttile_tg_lat | 18.14 | 0.159 | 12.77 | 3.66 |
| fast_1p32V_m40C | sg13g2_dlhq_1 | 30.84 | 0.172 | 17.07 | 14.23 |

At every corner the isolated-DICE latch is about 1.5 times slower from the clock than the kit's latch and takes 1.6 to 1.9 times its energy on a writing edge. Its clock edges alone cost about half of the kit's.

## The routed block

`make block` places and routes uttile_block (flow/block/) on the ihp-sg13g2 platform of OpenROAD-flow-scripts, with the platform's tracks and global-routing set-up and routing on Metal2 to Metal5. It holds nine latches chained through kit gates, uttile_tg_lat first and then eight uttile_idice_lat, and one uttile_idice_dff between the eighth and the ninth latch. Each latch or flop takes inv(nand(Q of the one before, enable)), the ninth latch takes Q of the flop, and each latch and the flop have their own sg13g2_buf_1 on the clock. The three clock drivers each take the clock. A kit NAND gate loads CLK and CLKB of uttile_clkdrv_1 and of uttile_clkdrv_2, and a kit inverter and the port clock_out load those of uttile_clkdrv_4, so that every pin of every row cell is routed. The end cap is not a row cell and is not placed. `signoff`'s routed check runs DRC and LVS on its GDS.

| port | direction | function |
| --- | --- | --- |
| clock | input | clock of every latch and of the flop, each through its own buffer, and CK of each clock driver |
| enable | input | second input of every NAND gate |
| data_in | input | D of the first latch |
| data_out | output | the stage after the ninth latch |
| clock_out | output | CLKB of uttile_clkdrv_4 |
| VDD, VSS | supply | TopMetal1 straps over the Metal1 rails |

The power grid is the block's own, Metal1 rails joined by TopMetal1 straps on a 20 um pitch, because the kit's grid needs a core of 100 um. The flow fills with sg13g2_fill_1 and sg13g2_fill_2 only, since the kit's decap cells break rule M1.b. It leaves out repair_design, repair_timing and clock tree synthesis, which the block does not need to prove that the cells route, and it does not read the Liberty of views/1v20. Global and detailed routing take seed 1, and placement draws no random number.

A run fails with one line on any OpenROAD error (DRT-0073, no access point, among them), on a net left unrouted, and on any violation in the detailed router's report. A missing or unreadable report fails too, and a missing input fails with its name before OpenROAD starts. The merged GDS is written only when the run passes.

| file | holds |
| --- | --- |
| build/block/block.log | OpenROAD's log |
| build/block/5_route_drc.rpt | the detailed router's violations, empty when there are none |
| build/block/6_final.odb, 6_final.def | the routed block |
| build/block/6_final.gds | the routed block with the kit's and our cells' GDS merged in |

The abstract of uttile_idice_lat as first drawn, with horizontal Metal2 bars over its pins, is kept in tests/cases/block/ beside an abstract of uttile_tg_lat. tests/test_block.py runs them through the flow, and it fails with DRT-0073. The LEF lists the cell's Via1 and Via2 cuts too, in the PORT of their pin or as obstructions. Without them the block router dropped a Via2 onto a Via2 of the latch, which the routed check's DRC refused (V2.a and M3.c1). Two planted faults keep these in place. pin_metal_obstruction writes a pin's own vias, Metal2 and Metal3 as obstructions, as the LEF writer once did, and `make block` then fails with DRT-0073. lef_without_cuts leaves the cuts out, and the routed check fails on a Via1 that the router drops onto a Via1 of a latch. That catch depends on where the router happens to drop its vias. In runs made while the block was changed, the routed check passed with the fault applied when uttile_tg_lat stood last in the chain or at three other places, so the block keeps it first. On 2026-12-20 the fault passed with the 98-site flop after the ninth latch, and with the 92-site flop between the third and the fourth or the fifth and the sixth latch, and it was caught with the flop between the eighth and the ninth latch. Adding the clock drivers moved the placement again. With the three drivers in a chain, each CLKB feeding the next driver's CK, the fault passed in all eleven places and hook-ups tried on 2026-12-20 (the chain at the end, at the start and before the third, fourth, fifth, sixth, eighth, ninth and tenth clock buffer, a driver in place of three latches' buffers, and uttile_clkdrv_4 in place of the flop's buffer). It was caught with the drivers fed from enable and with each driver fed from the clock, both on a Via1 or Via2 of a latch dropped onto by the router (V1.a and M2.c1, or V2.a and M3.c1), and without the fault both blocks passed. The block keeps the second, and it still caught the fault after the drivers grew for design review D1. Since the routed catch rests on placement, the fault also has a second entry, lef_without_cuts_writer_test, in which tests/test_lef.py fails because a pin's PORT no longer holds its cuts.

## How a cell is drawn

Each leaf cell has a circuit description, cells/NAME/circuit.py. The end cap, which has no transistors, is drawn by a generator of its own (uttile/endcap.py), and every other leaf cell from a stick diagram, cells/NAME/NAME.stk. The stick places transistors as gate columns on one NMOS and one PMOS row and names the nets of the diffusions between them. The converter (uttile/sticks.py) turns it into polygons with klayout.db. It reads every spacing, width and enclosure from the kit's rule value table, so no rule number is typed into the project. A small maze router (uttile/route.py) joins the nets that the stick lists on `route`, keeping each space rule to the other nets. It runs Metal1 both ways, Metal2 only vertically and Metal3 only horizontally, the platform's directions, so the block router keeps its vertical Metal2 tracks over the cell. A build checks that each signal pin takes a Via1 and a Metal2 way out, as the block router needs. The LEF puts every shape of a pin's net, on Metal1 to Metal3 with its Via1 and Via2 cuts, in the pin's PORT, and only other nets' shapes in OBS. Its wires are committed in cells/NAME/NAME.wires, so a build draws the same wires every time and a planted fault can change one of them.

## The schematic

A build writes the schematic of each cell, build/schematic/NAME.spice, from its circuit description. `signoff` compares it with the layout by LVS. The build writes it through Hdl21. `make hdl21` sets up a venv of its own in build/hdl21, and `make`, `make unit` and `make test` run it first. uttile/hdl21_writer.py, run by that venv's python, builds an Hdl21 module of each cell from ihp-hdl21's sg13_lv_nmos and sg13_lv_pmos devices and netlists it. The subcircuit keeps the cell's name and port order. Each device keeps its name, model, terminals, W and L, with ng=1 and m=1. The Makefile pins these packages, which PyPI serves at these versions.

| package | version |
| --- | --- |
| hdl21 | 7.0.0 |
| ihp-hdl21 | 7.0.0 |
| vlsir | 7.0.0 |
| vlsirtools | 7.0.0 |

pip chooses their own dependencies. On 2026-12-20 it chose pydantic 2.6.4, protobuf 4.25.9, numpy 2.4.6 and pandas 3.1.2. `make hdl21` then took 44 s of wall time on 8 cores with an empty pip cache, and the venv takes 201 MB.

ihp-hdl21 documents w and l in microns but writes a bare number as it stands, while the kit's subcircuits take metres. The writer therefore gives every size in nanometres with its prefix, as in w='750n'. Hdl21 takes about a second to import, so a build runs the writer once for all its cells, when the first of them is written. That adds about 1.5 s to each build that writes a schematic. tests/test_cli.py, with eight such builds, took 17 s and 22 s in two runs on 2026-12-20, against 8 s with the plain writer.

A build prints which writer it uses on its first line, and the first line of each schematic names its writer. Where build/hdl21 does not exist, the build falls back to the plain writer, write_spice of uttile/circuits.py, which gives the same devices one to a line. The fallback is only for a machine without that venv. When the venv exists but the Hdl21 writer fails or the venv is incomplete, the build stops with one line that says why and keeps the previous views. UTTILE_HDL21 names another venv in place of build/hdl21.

tests/test_hdl21.py holds the two writers' netlists of every cell under cells/ to the same subcircuit name, ports and devices (name, model, terminals, W, L, ng and m) after sorting. It also checks that a changed width or a swapped gate and drain in either writer's netlist is told apart, that a garbled or missing netlist fails, and that the build says which writer it used and stops when the Hdl21 writer fails. It fails, and skips nothing, when build/hdl21 is missing.

On 2026-12-20 ngspice read the Hdl21 and the plain netlists of uttile_tg_lat with the kit's typical models and gave the same D to Q delays with both. `signoff run signoff/uttile.toml --only lvs` passed on the Hdl21 netlists of both latches, and it failed when the width of one device in them was edited.

## Row template

The template is measured from the kit's GDS (sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dlhq_1) and the SITE of the kit's cell LEF, by `python -m uttile.template`. The three cells agree in every value of the table but the overhangs of NWell and pSD past the cell edge. NWell overhangs by 0.24, 0.24 and 0.25 um and pSD by 0.07, 0.065 and 0.07 um, and the template takes the largest of each. A cell height unlike the CoreSite height, or any other value on which the three differ, stops the measurement. The values below are from its run of 2026-12-20.

| item | value |
| --- | --- |
| site | CoreSite, 0.48 um by 3.78 um |
| Metal1 rails | 0.44 um wide, centred on y = 0 and y = 3.78 um |
| NWell | y = 1.75 to 4.17 um, 0.25 um past each side |
| pSD | PMOS band y = 1.76 to 3.60 um, p-tap strip y = -0.18 to 0.18 um, 0.07 um past each side |
| taps | Activ y = -0.15 to 0.15 um under VSS and y = 3.63 to 3.93 um under VDD, contacts 0.16 um into each site |

## Build steps and budget

CI prints the wall time of each step. The times below are from the fresh-clone .ci/run at 6956fdc on 2026-12-21, on 8 cores, with an empty HOME. That run took 77 min 27 s of user time in all. CPU times on this machine ran about 50 % above those of 2026-12-20 for the same decks (the kit's reference cells, which no change since touched, took 137.8 CPU s against 90.7). The budget is the architecture's, in core-minutes, for the whole library.

| step | measured | budget |
| --- | --- | --- |
| environment set-up (install), with the Hdl21 venv | 69 s | 8 core-minutes, with layouts, LEF, Verilog and extraction |
| layouts, schematics and LEF | 3 s | in the line above |
| extraction (`signoff extract`) | 3 s | in the line above |
| unit tests | 125 s wall. By `time` on pytest in a built tree at a32c8cb on an idle machine, 2 min 50 s and 3 min 0 s of user and system time in two runs, and 4 min 35 s at 0a623ad while other ngspice runs shared the machine (on the pending list as miss:unit_test_budget). The tests of the checks under load add about 10 s | 3 core-minutes |
| characterisation of the two latches, the flop, the three clock drivers and the end cap | 186 s wall on 8 workers, 23.0 core-minutes by the characteriser's total | 60 core-minutes, for every cell and slice at both supplies and the kit's reference cells |
| characterisation of the kit's reference cells | 35 s wall on 8 workers, 2.3 core-minutes | in the line above |
| `signoff run` of signoff/uttile.toml, with nine faults | 577 s, of which the spec rows took 250 s and the faults 323 s | 35 core-minutes, with all configurations |
| `signoff run` of signoff/kit_reference.toml, with one fault | 61 s | in the line above |
| routed block (`make block`) | 227 s wall on 2 threads. It took 181 s at a32c8cb | 10 core-minutes, with the reference register |
| reference register | not built yet | in the line above |
| whole .ci/run | about 21 min 26 s (1217 s for `make test`, 69 s to install) | 60 minutes of wall time |

The characterisation of the planned library is projected over its budget, as the section on cost says, and stands on the pending list as miss:characterisation_budget.

## Repository

| path | holds |
| --- | --- |
| uttile/ | the Python package: rules, template, sticks, route, driver_sticks, endcap, circuits, lef, spacing, tracks, arcs, characterise, timing, liberty, verilog, lookup, setup_in_block, constraint_loads, clock_driver, compare, cost, cli |
| flow/block/ | the routed block: netlist, OpenROAD script, driver, verdict and GDS merge |
| cells/NAME/ | circuit description, stick diagram and routed wires of each leaf cell (the end cap has its circuit description only, and uttile/endcap.py draws it) |
| views/1v20/ | committed Liberty of the three 1.2 V corners and Verilog models, rewritten by `make views` |
| signoff/ | the configurations, the locked limits and the pending list |
| benches/ | SPICE decks of the project's own studies |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/faults/ for planted patches |
| doc/ | the design review table and the stick format |
| build/ | everything generated, never committed |
