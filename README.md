# uttile

uttile generates upset-tolerant trim-register cells and macros for IHP SG13G2. A detector read-out team uses them for the bias DACs that sit beside its charge amplifiers, where a register must keep its value under ion strikes and put small clock spikes on its own supply. The design is set out in the project's architecture and its design review. doc/design_review.rst keeps the project's table of the review findings.

This release holds two cells, the isolated-DICE latch uttile_idice_lat and the baseline latch uttile_tg_lat. Both are drawn, checked and characterised at the three 1.2 V corners, with Liberty and Verilog in views/1v20/. A small block places and routes them beside the kit's cells in OpenROAD. The other cells and the macros are on the pending list (signoff/pending).

## Quick start

In a fresh clone:

| command | what it does |
| --- | --- |
| `make` | sets up the Python environment in build/venv and builds the layouts, schematics and LEF of all row cells under build/ |
| `make characterise` | extracts the cells with `signoff extract` and writes their Liberty and Verilog at the 1.2 V corners to build/views/1v20/ |
| `make views` | the same, then copies the views over the committed ones in views/1v20/ |
| `make block` | places and routes the block of flow/block with the row cells as just built |
| `make test` | runs everything that CI runs: the unit tests, the block, the characterisation and `signoff run signoff/uttile.toml` on what was just built |

`python -m uttile route NAME` routes a cell afresh and rewrites cells/NAME/NAME.wires. A build stops with one line that names the bad file, and its line where there is one, when a cell, a stick, a wires file or the kit is missing or unreadable. It writes the views of a cell aside and moves them in only when all of them are whole, so a failed build leaves the previous views of that cell as they were.

PDK_ROOT names the folder that holds the kit, /opt/pdk when it is not set, so the kit itself is $PDK_ROOT/ihp-sg13g2.

`make test` runs the unit tests in one process, apart from the clock-strike test, which starts its six ngspice runs side by side, one thread each, and the block test, which starts one OpenROAD run on one thread. `make block` then runs OpenROAD on two threads, the characterisation runs one ngspice process a core, each on one thread, and `signoff run` starts its tools side by side. In a .ci/run of 2026-12-20 on 8 cores, before the block was added, a count of the ngspice, KLayout, Magic and Netgen processes once a second saw six at once for about 20 s of the unit tests and at most four during `signoff run`. The reports of `signoff run` land in build/signoff/uttile/.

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

The figures are from `signoff run signoff/uttile.toml` in the .ci/run of 2026-12-20 (3.240 and 2.944 um). The zones cost area. The latch is over the goal of 55 um2, which stands on the pending list.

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

## Timing and power views

`make characterise` runs `signoff extract`, then uttile/characterise.py on build/extracted/NAME.spice, the netlist that `signoff` itself simulates. It takes each corner of signoff/uttile.limits.toml in turn, with the kit's PSP models of that corner, and writes build/views/1v20/uttile_CORNER.lib with both latches and a Verilog model of each latch. `make views` copies them into views/1v20/, which signoff/uttile.toml names, and `signoff`'s rebuilt check compares the committed views with the ones CI has just built.

Every corner uses the one nominal extraction that `signoff extract` writes, so interconnect corners are not covered (design review R8). Each Liberty file says so in its header.

### Jobs

Each job is one ngspice deck that sweeps every point of one table in a `.control` loop with `alterparam` and `reset`. It runs in its own folder under build/characterise/CORNER/CELL/JOB/ as one ngspice process on one thread, and a pool runs as many jobs at once as the machine has cores. A job counts its transients and stops at its budget, and the characteriser then stops with the job's name and log (design review R5). The budget is a number of transients per table point by size class. A leaf cell of up to 60 devices gets 1 transient a point for a sweep and 14 for a search, and a slice 1 and 10.

| job | table | points | what a point runs |
| --- | --- | --- | --- |
| data | D to Q with the latch open | 5 slews by 5 loads | D rises, then falls, each followed by Q |
| enable | CLK to Q | 5 slews by 5 loads | CLK rises after D has changed, once for each edge of Q |
| setup_rise, setup_fall | setup of D to the falling CLK | 4 by 4 slews of D and CLK | a search for the least time at which the new D is stored |
| hold_rise, hold_fall | hold of D after the falling CLK | 4 by 4 slews | a search for the least time at which a later D leaves the bit alone |
| pulse_rise, pulse_fall | least high pulse of CLK | 4 slews of CLK | a search for the least pulse that writes a 1, and one that writes a 0 |
| passive | energy of edges that leave Q alone, and input charge | 5 slews | CLK falls and rises with D and Q low, then D rises and falls with the latch closed and open |
| leakage | power in six states | 1 | each state of CLK, D and Q held for 1 ms, so that the subthreshold tails of floating stack nodes die out |

A search brackets the result of the table point before it, half as wide as that point's change from its own neighbour and at least 16 ps, and bisects to 2 ps. It keeps the passing end. The points run in an order in which each follows a neighbour. A search that reaches the end of its range undecided stops the characteriser.

### Conventions

The tables follow the kit's conventions. Delays run from 50 % to 50 % of the supply, slews from 20 to 80 %, in ns and pF. An input is a straight ramp. The delay grid is 5 by 5, with input slews of 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns and loads of 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF, all of them points of the kit's own 7 by 7 grid. Setup, hold and pulse width use the kit's 4 by 4 constraint grid.

| figure | definition |
| --- | --- |
| setup | time from D at 50 % to CLK falling through 50 % at which Q ends within 10 % of the new level's rail |
| hold | time from CLK falling through 50 % to D at 50 % at which Q ends within 10 % of the stored level's rail |
| pulse width | the longer of the least high pulses that write a 1 and a 0, 50 % to 50 % |
| pin capacitance | charge from the input's source over the swing, the larger of the two latch states for D |
| energy of an edge | the supply's energy over the edge's window, less leakage over the window and less the load's CV2 on an edge that charges it, in pJ |
| leakage | the power of every source (VDD, CLK and D) in each state after 1 ms, in pW, and the cell's figure the mean of the six states |

The Verilog models take their delays from the typical Liberty at 0.0966 ns and 0.0234 pF, setup and hold at 0.0186 ns on both pins and the pulse width at 0.0186 ns. Their first lines name the generator and the table entries.

tests/test_characterise.py holds the characteriser's own tests. A job over its budget stops, a log at the budget passes and one past it fails, and a missing netlist or a failed ngspice run stops with its log's path. A setup search whose range is cut short of the result stops undecided. Points that come back out of order, a garbled figure, a missing point and a delay that falls as the load grows are refused. Two figures are held to a second simulation. The leakage of the open latch with CLK and D high agrees with an operating point within 2 %, and the energy of the D to Q edges at one point agrees within 3 % with a plain transient written by hand, rising and falling apart. `signoff`'s arcs check simulates every other kind of figure again.

### The latches beside the kit's latch

Each figure is from the Liberty of its corner, at 0.0966 ns input slew and 0.0234 pF load. Clock to Q is the mean of the rising and falling delays from CLK (GATE for the kit's latch). The edge writing Q is the mean internal energy of the clock edges that change Q, and the clock edge alone is the mean energy of the clock pin's edges that leave Q alone, with D and Q low. The tables come from `python -m uttile.compare` on views/1v20 as built by `make views` on 2026-12-20 and on the kit's Liberty of the same corner.

| corner | cell | area (um2) | clock to Q (ns) | edge writing Q (fJ) | clock edge alone (fJ) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | uttile_idice_lat | 58.06 | 0.380 | 22.94 | 6.12 |
| typ_1p20V_25C | uttile_tg_lat | 18.14 | 0.231 | 10.23 | 2.84 |
| typ_1p20V_25C | sg13g2_dlhq_1 | 30.84 | 0.251 | 13.32 | 11.46 |
| slow_1p08V_125C | uttile_idice_lat | 58.06 | 0.596 | 19.01 | 5.02 |
| slow_1p08V_125C | uttile_tg_lat | 18.14 | 0.353 | 8.29 | 2.30 |
| slow_1p08V_125C | sg13g2_dlhq_1 | 30.84 | 0.381 | 10.07 | 9.52 |
| fast_1p32V_m40C | uttile_idice_lat | 58.06 | 0.255 | 28.05 | 7.79 |
| fast_1p32V_m40C | uttile_tg_lat | 18.14 | 0.159 | 12.84 | 3.66 |
| fast_1p32V_m40C | sg13g2_dlhq_1 | 30.84 | 0.172 | 17.07 | 14.23 |

At every corner the isolated-DICE latch is about 1.5 times slower from the clock than the kit's latch and takes 1.6 to 1.9 times its energy on a writing edge. Its clock edges alone cost about half of the kit's.

## The routed block

`make block` places and routes uttile_block (flow/block/) on the ihp-sg13g2 platform of OpenROAD-flow-scripts, with the platform's tracks and global-routing set-up and routing on Metal2 to Metal5. It holds nine latches chained through kit gates, uttile_tg_lat first and then eight uttile_idice_lat. Latch i+1 takes inv(nand(Q of latch i, enable)), and each latch has its own sg13g2_buf_1 on the clock. `signoff`'s routed check runs DRC and LVS on its GDS.

| port | direction | function |
| --- | --- | --- |
| clock | input | clock of every latch, each through its own buffer |
| enable | input | second input of every NAND gate |
| data_in | input | D of the first latch |
| data_out | output | the stage after the ninth latch |
| VDD, VSS | supply | TopMetal1 straps over the Metal1 rails |

The power grid is the block's own, Metal1 rails joined by TopMetal1 straps on a 20 um pitch, because the kit's grid needs a core of 100 um. The flow fills with sg13g2_fill_1 and sg13g2_fill_2 only, since the kit's decap cells break rule M1.b. It leaves out repair_design, repair_timing and clock tree synthesis, which the block does not need to prove that the cells route, and it does not read the Liberty of views/1v20. Global and detailed routing take seed 1, and placement draws no random number.

A run fails with one line on any OpenROAD error (DRT-0073, no access point, among them), on a net left unrouted, and on any violation in the detailed router's report. A missing or unreadable report fails too, and a missing input fails with its name before OpenROAD starts. The merged GDS is written only when the run passes.

| file | holds |
| --- | --- |
| build/block/block.log | OpenROAD's log |
| build/block/5_route_drc.rpt | the detailed router's violations, empty when there are none |
| build/block/6_final.odb, 6_final.def | the routed block |
| build/block/6_final.gds | the routed block with the kit's and our cells' GDS merged in |

The abstract of uttile_idice_lat as first drawn, with horizontal Metal2 bars over its pins, is kept in tests/cases/block/ beside an abstract of uttile_tg_lat. tests/test_block.py runs them through the flow, and it fails with DRT-0073. The LEF lists the cell's Via1 and Via2 cuts too, in the PORT of their pin or as obstructions. Without them the block router dropped a Via2 onto a Via2 of the latch, which the routed check's DRC refused (V2.a and M3.c1). Two planted faults keep these in place. pin_metal_obstruction writes a pin's own vias, Metal2 and Metal3 as obstructions, as the LEF writer once did, and `make block` then fails with DRT-0073. lef_without_cuts leaves the cuts out, and the routed check fails on a Via1 that the router drops onto a Via1 of a latch. That catch depends on where the router happens to drop its vias. In runs made while the block was changed, the routed check passed with the fault applied when uttile_tg_lat stood last in the chain or at three other places, so the block keeps it first.

## How a cell is drawn

Each leaf cell has a circuit description, cells/NAME/circuit.py, and a stick diagram, cells/NAME/NAME.stk. The stick places transistors as gate columns on one NMOS and one PMOS row and names the nets of the diffusions between them. The converter (uttile/sticks.py) turns it into polygons with klayout.db. It reads every spacing, width and enclosure from the kit's rule value table, so no rule number is typed into the project. A small maze router (uttile/route.py) joins the nets that the stick lists on `route`, keeping each space rule to the other nets. It runs Metal1 both ways, Metal2 only vertically and Metal3 only horizontally, the platform's directions, so the block router keeps its vertical Metal2 tracks over the cell. A build checks that each signal pin takes a Via1 and a Metal2 way out, as the block router needs. The LEF puts every shape of a pin's net, on Metal1 to Metal3 with its Via1 and Via2 cuts, in the pin's PORT, and only other nets' shapes in OBS. Its wires are committed in cells/NAME/NAME.wires, so a build draws the same wires every time and a planted fault can change one of them.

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

CI prints the wall time of each step. The times below are from the run of .ci/run in a fresh clone at the commit that added uttile_tg_lat and the characteriser, on 2026-12-20, on 8 cores. The budget is the architecture's, in core-minutes, for the whole library.

| step | measured | budget |
| --- | --- | --- |
| environment set-up (install) | 12 s | 8 core-minutes, with layouts, LEF, Verilog and extraction |
| layouts, schematics and LEF | under 1 s | in the line above |
| extraction (`signoff extract`) | 2 s | in the line above |
| unit tests | 40 s wall, about 2.6 core-minutes (2 min 36 s of user and system time, by `time` on pytest the same day) | 3 core-minutes |
| characterisation of both latches | 194 s wall on 8 workers, 19.7 core-minutes (19 min 41 s of user time, by `time make views` the same day) | 20 core-minutes, for every cell and slice at both supplies |
| `signoff run` with six faults | 99 s | 90 core-minutes, with both configurations |
| whole .ci/run | about 6 minutes (350 s for `make test`) | 60 minutes of wall time |
| routed block (`make block`) | 15 s wall on 2 threads | 10 core-minutes, with the reference register |
| reference register | not built yet | in the line above |

The characteriser counts its cost in transients. Each corner runs both latches in one pool.

| corner | transients | wall time |
| --- | --- | --- |
| typ_1p20V_25C | 1435 | 63 s |
| slow_1p08V_125C | 1501 | 69 s |
| fast_1p32V_m40C | 1391 | 61 s |

The two latches at three corners already take nearly the whole characterisation budget, which was set for every cell and slice at both supplies, so the flop, the driver, the slices and the 0.8 V corners cannot fit in it. The budget stands on the pending list as miss:characterisation_budget.

## Repository

| path | holds |
| --- | --- |
| uttile/ | the Python package: rules, template, sticks, route, circuits, lef, spacing, tracks, characterise, liberty, verilog, compare, cli |
| flow/block/ | the routed block: netlist, OpenROAD script, driver, verdict and GDS merge |
| cells/NAME/ | circuit description, stick diagram and routed wires of each leaf cell |
| views/1v20/ | committed Liberty of the three 1.2 V corners and Verilog models, rewritten by `make views` |
| signoff/ | the configuration, the locked limits and the pending list |
| benches/ | SPICE decks of the project's own studies |
| tests/ | unit tests, tests/cases/ for inputs the project writes, tests/faults/ for planted patches |
| doc/ | the design review table and the stick format |
| build/ | everything generated, never committed |
