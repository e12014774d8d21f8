Design review
=============

The plan of uttile went through seven design reviews. The first, before any design work, gave findings R1 to R10. R11 came after the first landing, R12 after the first characterisation, R13 and R14 with the plan of the flop, and R15 from the baseline latch's views, whose change the seventh review worked through ngspice. The second, a reading of the plan and the specification, gave cases C1 to C4. The third, by a reviewer who had no part in the design, worked the changes made for C1 and C4 through ngspice and gave findings P1 to P4. The fourth, by another such reviewer, worked the wiring plan for R11 through the router and OpenROAD and gave findings W1 to W4. The fifth, by another such reviewer, worked the plan of the flop through ngspice and OpenROAD and gave findings F1 to F3. The sixth, by another such reviewer, worked the clock drivers' rating through ngspice after the drivers were first drawn and gave findings D1 to D4. Each finding below names the run or test that covers it, or the later work that will.

First review of the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - One clock driver rated for 8 slices drove up to 64, with a far-end slew of 1.47 ns at ss 0.72 V.
     - serious
     - Three driver strengths rated for 8, 16 and 32 slices, picked from the bit count.
     - The bench of uttile/clock_driver.py loads each strength with its rated number of slices of spine, coupled between the phases, with the flop's gates and clock wiring (see D1 and D2), and `signoff` runs it on the extracted drivers as the benches clkdrv_1, clkdrv_2 and clkdrv_4. The rows clkdrv_N_far_slew hold the far-end slew to 0.3294 ns at the slow corner and clkdrv_N_overlap the overlap to 50 ps at the fast corner. tests/test_clock_driver.py checks that 8, 16 and 32 bits pick _1, _2 and _4, that 9 and 17 pick the next strength up, that 1 and 33 are refused, and that the bench's overlap agrees with its own edges within 0.5 ps. The shift chain's hold and `signoff`'s logic check on uttile_sipo32 wait for the slices and macros.
   * - R2
     - A strike on the one link node between latches was written into both halves of the next latch at 40 fC.
     - serious
     - Each written node has its own input, DA and DB, fed from two different ring nodes upstream.
     - The latch has separate writers for q1 and q3. In uttile_idice_dff the slave's writer of q1 takes m_w4 and its writer of q3 takes m_w3, which tests/test_circuits.py checks on the circuit and LVS of the flop checks on the layout. The link-node rows of the critical-charge study are not built yet.
   * - R3
     - Row cells with separate CLK and CLKB pins had an unrecorded skew limit of about 200 ps.
     - serious
     - Row cells take one CLK pin and make their inverted clocks inside.
     - LVS of uttile_idice_lat and uttile_idice_dff against ports D, CLK, Q, and `signoff`'s logic check at the typical and slow corners. tests/test_circuits.py checks that the flop's four clock inverters all take the CLK pin.
   * - R4
     - With only the ports labelled, a strike on an inner node under the TP9 fault landed on nothing.
     - serious
     - Every ring node and inner node is labelled on Metal1 in the top cell.
     - The latch labels w4, q1, w3, q3, u1, d1, u3, d3, clkb1 and clkb3, and the clock-strike bench probes clkb1 and clkb3 by name. The TP9 fault is caught by lvs. Its catch by the critical-charge row waits for that study.
   * - R5
     - Characterisation came to about 70 core-minutes against 15 planned.
     - serious
     - Only leaf cells and slices are simulated, constraints use the kit's 4 by 4 grid, and each job has a transient budget.
     - uttile/characterise.py gives each job a budget of transients per table point by size class, and stops when a job passes it. tests/test_characterise.py runs a job over its budget and requires the stop, and checks a log at the budget and one past it. The budget of the whole characterisation is R12.
   * - R6
     - `signoff run` came to 87 core-minutes against 25 planned.
     - serious
     - The budget uses the measured figures, CI prints each step's wall time, and the plan names the order of cuts.
     - .ci/run prints each step. Its run of 2026-12-19 took 70 s for `signoff run` with three faults and 110 s in all, entered in the README.
   * - R7
     - A one-row macro put half of each rail outside its outline, on the rails of the rows beside it.
     - serious
     - Macros are two rows tall with the rails and Metal3 straps inside.
     - The end cap uttile_endcap keeps its rails and Metal3 straps inside its 7.56 um outline and joins each strap to its rail through a stack of Via1 and Via2, which tests/test_endcap.py checks. `signoff run signoff/uttile.toml` holds it to drc, lvs, pex and lef, and its bench to the rows endcap_leakage and endcap_capacitance. `signoff`'s lef check on each macro and the routed block with rows above and below a macro wait for the macros.
   * - R8
     - The kit's res and cap corners select resistor and MIM models, not wiring, so parasitic corners cannot be made.
     - minor
     - Every corner uses the nominal extraction, and the Liberty header says so.
     - The header of every Liberty file that uttile/liberty.py writes says so, and the README's section on timing views repeats it.
   * - R9
     - TP9 and TN9 drove the wrong nodes, so the TP9 cut left the paper's feedback in place.
     - minor
     - The ring is w4, q1, w3, q3, and TP9 and TN9, gated by q1, drive w3 and w4.
     - tests/test_circuits.py holds the devices to these roles, LVS of the latch passes, and the TP9 fault is caught by lvs.
   * - R10
     - One views folder held the Verilog of both supplies, so one supply's delays fell outside the other's tables.
     - minor
     - views/1v20 and views/0v80, each named in its own configuration.
     - The 1.2 V views are in views/1v20, which signoff/uttile.toml names for Liberty and Verilog. The `rebuilt` check compares them with a fresh build. views/0v80 comes with the 0.8 V characterisation.
   * - R11
     - The first uttile_idice_lat ran horizontal Metal2 bars over every pin, and its LEF listed the pins' own Metal2 as obstructions. In a block of 8 latches on the kit's platform, OpenROAD found no access point on D, CLK or Q (DRT-0073), while the same block with sg13g2_dlhq_1 routed clean.
     - serious
     - A pin's PORT holds every shape of its net on Metal1 to Metal3. Row cells run Metal2 only vertically and never over another net's pin, and carry long nets on horizontal Metal3. A build checks that each signal pin takes a Via1 and a Metal2 way out. A block of 8 latches with kit logic is placed and routed in CI.
     - `make block` routed the block with no violation and no DRT-0073 in the .ci/run of 2026-12-20, and `signoff`'s routed check passed DRC and LVS on it. tests/test_block.py runs the first abstract (tests/cases/block/) and requires DRT-0073. The fault pin_metal_obstruction, which writes a pin's own Metal2 and Metal3 as obstructions, makes `make block` fail with DRT-0073.
   * - R12
     - The two latches at the three 1.2 V corners took 19.7 core-minutes, and the planned library at both supplies would have taken about 600, against 60. Searches took 89 % of the time at 9.2 transients a table point.
     - serious
     - Arc plans for every kind of cell, `alter` in place of a circuit reload, a stated resolution of 10 % or 2 ps that suits `signoff`'s function test, one search for both the setup and the hold of a latch, constraint grids that end at the slews a pin may take, and guesses from the neighbours and from the first corner. The characteriser prints its transients and CPU seconds for every cell and corner on every run.
     - Met for the two latches, which took 3.1 and 2.4 core-minutes at the three corners in the fresh-clone runs of .ci/run at c9f4aec and 4c6cbcc on 2026-12-20. The projection of the planned library by `python -m uttile.cost` stays over 60 core-minutes and is the listed miss miss:characterisation_budget. tests/test_characterise.py checks the searches on a circuit of known thresholds (no trial repeats or falls outside what its point knew, and guesses above and below converge), the tables of each kind of plan and the default worker count. tests/test_cost.py holds the projection to a figure worked out step by step in its comments. `signoff`'s reference check holds the method to the kit's tables for sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_dfrbpq_1.

   * - R13
     - A two-row DICE cell (VSS, VDD, VSS) fills the two-row macro, and a forward pair across the shared VDD rail is only about 2.8 um apart vertically.
     - serious
     - A two-row flop or slice makes the macro four rows tall and still needs about 4.2 um of horizontal offset. The flop's own review weighs it against one row.
     - The flop's review chose one row (F3 below). uttile_idice_dff is one row tall, and `signoff`'s abutment check passes it against itself and the kit's cells.
   * - R14
     - The slave's writers take DA from the master's w4 and DB from its w3, so one ion on the master's w3 and the slave's q1 (or the master's w4 and the slave's q3) makes both written nodes of the closing slave wrong.
     - serious
     - These pairs join the forward pairs under the 5 um rule, in the spacing bench and in the critical-charge pair rows of the write phase.
     - The row dff_master_slave_spacing of signoff/uttile.toml, which holds every master-slave pair of the flop (these two, the four of w nodes and the four of F1) to 5 um. tests/test_spacing.py checks the least pair in both orders and readings just under and over 5 um. The critical-charge rows are not built yet.
   * - R15
     - Setups and pulse widths of uttile_tg_lat, searched with Q at 1 fF, failed once Q drove a kit gate.
     - serious
     - A Q-load axis, each figure one resolution past its passing trial.
     - Rows tg_lat_setup_in_block and tg_lat_constraint_loads, fault tg_lat_light_load_views.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - In hold with D unlike the stored bit, a strike pulling the one inverted clock low opened both writers and flipped the latch.
     - serious
     - Two clock inverters, one for each half, at opposite ends of the cell. A strike on CLK itself lands in the clock driver, which must hold its level against the same 10x limit.
     - The row clock_strike_hold_ratio runs benches/clock_strike.sp on the extracted latch. It measured 44.6x at typ_1p20V_25C and 60.1x at slow_1p08V_125C on 2026-12-19. The variant with one inverter gave 2.8x to 3.0x in a schematic run. The driver's part waits on the pending list with uttile_clkdrv.
   * - C2
     - Upset tolerance was never measured at the 0.8 V supply, where device strengths shift by different factors.
     - serious
     - The hold and write critical-charge rows run at tt 0.80 V and ss 0.72 V too, in the 0.8 V configuration.
     - Not built yet, on the pending list under uttile_0v80. The third review's single-node strikes on q1 and w4 at ss 0.72 V, 125 C and -40 C, held to 500 fC on the schematic.
   * - C3
     - The only slow corner at 0.8 V is hot, while the stacked gates are slowest cold.
     - serious
     - The 0.8 V Liberty, the driver rating and the sign-off corners gain ss 0.72 V -40 C and ff 0.88 V 125 C.
     - Not built yet, on the pending list under uttile_0v80. The third review measured D to Q of 1520 ps rising and 1601 ps falling at ss 0.72 V -40 C, against 835 ps and 901 ps at 125 C, which confirms the case.
   * - C4
     - The spacing row left out neighbouring ring nodes that flip the latch when one strike reaches both.
     - serious
     - The layout keeps the PMOS drain of each ring node 2.5 um from the NMOS drain of the node whose pull-up it gates (w4 to q1, q1 to w3, w3 to q3, q3 to w4).
     - The row dice_cross_pair_spacing of signoff/uttile.toml, measured by the spacing bench on the GDS at 2.94 um on 2026-12-19.

Third review, of the changes for C1 and C4
------------------------------------------

The reviewer ran the schematic netlist at ss 1.08 V, tt 1.20 V and ss 0.72 V. The least hold-mode critical charge of sg13g2_dlhq_1 was 8.3 fC at the slow corner and 11.3 fC at the typical one, so the latch needs 83 fC and 113 fC.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The zones left out the NMOS drains of the clock inverters. A strike on the drain of TN14 and on the NMOS drain of w3 together flipped the bit at 19.3 fC at ss 1.08 V.
     - serious
     - The NMOS drain of each clock inverter counts as the q node that it writes. The inverters sit at the two ends of the cell, far from the ring zones of the other half.
     - The spacing bench counts them in the row dice_cross_pair_spacing, which passes.
   * - P2
     - The zones left out the stack nodes. In hold u1 and d1 act as q1, and a pair strike through d1 flipped the bit at 7.3 fC, as through q1.
     - serious
     - u1 and d1 count as q1, and u3 and d3 as q3, in every zone and spacing row.
     - The spacing bench counts them in the rows dice_pair_spacing and dice_cross_pair_spacing.
   * - P3
     - Of the cross-type pairs, only the PMOS drain of a node with the NMOS drain of the node whose pull-up it gates is fatal. The reverse order held to 500 fC.
     - minor
     - The cross-pair row holds only the fatal order, the four pairs of C4.
     - The row dice_cross_pair_spacing. In the layout the reverse order comes to 2.31 um at the closest, by the spacing bench's extraction on 2026-12-19.
   * - P4
     - A strike on the CLK net opens both halves at once. Driven by sg13g2_buf_1 it flipped the bit at 38.8 fC, and by sg13g2_buf_4 at 141.6 fC.
     - minor
     - A row cell cannot harden its clock pin. The clock driver of the macros must hold its output against the 10x limit.
     - The pending row of uttile_clkdrv carries the rule until the driver is built.

The third review also found that the schematic has no drain areas while the kit's cells do. The clock-strike row therefore runs on the extracted netlist in `signoff run`. Start-up at ss 0.72 V -40 C settles to the rails within 2 us, so a start-up bench at that corner must wait that long or load the register first.

Fourth review, of the wiring for R11
------------------------------------

The plan put the latch's long nets on horizontal Metal3 lanes at y = 0.73, 1.20, 1.71, 2.22, 2.73 and 3.24 um, with vertical Metal2 only as jumpers and as the pads of Via1 and Via2 stacks. The reviewer built the candidate wiring, ran it through the kit's DRC, LVS and abutment, and routed two OpenROAD blocks with it, one with the latches placed freely and one with all eight in one row. Both routed with no violation and no DRT-0073. The reviewer counted the block's tracks that stay free over the cell at seven offsets of the cell to the track grid, because the rows sit at any offset to it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The candidate put Metal2 in 21 columns, which left 3 to 5 of the 37 vertical Metal2 tracks over the latch free, and the Metal2 of w4, w3, clkb1 and q1 crossed the Metal1 of pin D in six places.
     - serious
     - No net's Metal2 may cover the Metal1 of another net's pin, in the router and in a check of every build. CLK and D cross the cell on Metal3 with their stacks on their own gate contacts. The router adds a cost for each new Metal2 column. The project's budget is that a row cell leaves half of the block's tracks over it free at every offset.
     - tests/test_sticks.py refuses Metal2 over a pin, and the latch builds under that check. tests/test_tracks.py measures the latch at 7 of 36 free Metal2 tracks at its worst offset, under the budget. That test is kept as the listed miss miss:latch_metal2_tracks.
   * - W2
     - The six Metal3 lanes left 2 of the 8 horizontal Metal3 tracks over the latch free.
     - minor
     - Only the lanes that the cuts need. With three or four lanes the router found no wiring, so the latch keeps five of the six.
     - tests/test_tracks.py measures 2 of 8 free Metal3 tracks, under the budget of half. That test is kept as the listed miss miss:latch_metal3_tracks.
   * - W3
     - The plan's count of the channel put the gate contacts on the wrong lanes. Seven contacts sit on track m3 (1.71 um) and close x = 6.0 to 6.8 um to Metal1 altogether. The conclusion holds. At slot 22 the straps of Q leave four lanes, and six nets cross there.
     - minor
     - The count is corrected here. The contacts stay where they are, since the reviewer's runs of the router with the contact of slot 19 on m0, m2 or m4 found no wiring either.
     - The reviewer's router runs only. No test covers the count.
   * - W4
     - Cell Metal2 spans y = 0.37 to 3.09 um, so a slice's horizontal Metal2 clock spine fits only over the rails.
     - minor
     - The slices reserve two spine heights that the flop's Metal2 keeps clear.
     - Not built yet. The pending rows of the three slices carry the rule.

The reviewer found no fault in these cases. DRT found Metal1 or Metal2 access for all 24 latch pins. The power stacks at the rails kept 0.225 um from a Via2 pad (Mn.b is 0.21 um). Via cuts stood at least 0.32 um apart, beyond the 0.311 um of Vn.b1, and the smallest Metal2 piece was exactly 0.144 um2. Flipped beside itself, the latch keeps 0.77 um on Metal3 and 0.86 um on Metal2. The extracted wiring of w3, w4 and q3 fell by 0.7 to 0.8 fF, of q1, clkb1 and clkb3 rose by 0.05 to 0.11 fF, and the clock-strike row stayed at 44.57x. These figures are the reviewer's, on the candidate wiring. The wiring that was built moved CLK and D onto their own Metal3 for W1, and its own figures are in the README.

Fifth review, of the flop's plan
--------------------------------

The plan put the eight ring zones of the master and the slave in one row, alternating, so that each latch's zones lay two zones apart, in about 56 to 60 sites. It kept the pairs of design review R14 and four more pairs of w nodes 5 um apart, found by reasoning, and let a master q node sit beside any slave node. The reviewer ran the flop's schematic in ngspice at tt 1.2 V 25 C, ss 1.08 V 125 C and ff 1.32 V -40 C with 10 fF and the input of sg13g2_buf_1 on Q, struck pairs of nodes with equal double-exponential charges across the closing windows of both latches, counted the nets that cross each zone boundary, and placed double-height cells in OpenROAD. The flop captured D on every rising edge of 30 at each corner and started up to valid levels. The four pairs of w nodes upset the closing slave at 29.8 to 51.0 fC at ss 1.08 V, which confirms them. All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A master q node beside a slave node is not harmless. m_q1 with s_q3 and m_q3 with s_q1, 0.9 um apart in the plan's order, upset the closing slave at 20.5 fC at ss 1.08 V 125 C and 23.2 fC at tt, struck 300 ps before CLK falls, below the 27.4 fC of the R14 pairs. A strike on m_q1 pulls m_w4 down through TN9, the open slave writes s_q1 from it, and a strike on s_q3 at once flips the slave. m_q1 with s_w3 and m_q3 with s_w4 fail in the same way at 23.2 fC.
     - serious
     - The four pairs join the master-slave pairs under the 5 um rule. m_q3 beside s_q3 and m_q1 beside s_q1 held to 87 fC at tt and 200 fC at ss, and may stay close.
     - The row dff_master_slave_spacing, whose list in uttile/spacing.py holds all ten pairs. The flop measures 8.61 um at its closest master-slave pair.
   * - F2
     - The plan's order cannot be wired in its width. Ten nets cross the middle of the cell (the eight ring nets, CLK and D), and through a zone the latch's wiring carries at most about seven. Routing the plan's order at 60, 64 and 70 sites, and the same with CLK and D left to the router, failed with no route found. Routing the master's four ring nets with CLK and D passed, and adding two slave nets failed.
     - serious
     - The flop puts the master's zones first and the slave's after them, each latch spread to 5 um, so that at most six nets cross any zone, and gives three long ring nets Metal3 lanes of their own. It is 92 sites wide (166.92 um2), over the area goal of 110 um2 and over the slice's bit pitch of 64 sites. Both stand on the pending list. Narrower versions at 78 to 91 sites found no wiring in 40 variants.
     - `signoff`'s drc, lvs, abutment and routed checks on uttile_idice_dff in `signoff run signoff/uttile.toml`. tests/test_route.py holds the committed wires to the router's output.
   * - F3
     - OpenROAD's detailed placement put three of four double-height test cells (VSS, VDD, VSS) on rows whose bottom rail is VDD, mirrored, so their VSS rails lay on the block's VDD rails, and check_placement reported nothing.
     - serious
     - The flop stays one row tall. A two-row slice, if the bit pitch needs one, is placed by the macro generator and never by OpenROAD.
     - The reviewer's placement run only. uttile_idice_dff is one row tall, and `signoff`'s routed check passes the block that places it.

Sixth review, of the clock drivers' rating
------------------------------------------

The review came after the first drivers were drawn and rated, not before. The reviewer reproduced the bench's figures for uttile_clkdrv_4 with a deck of its own, then ran chains of two-phase flops, built from the schematic of uttile_idice_dff less its four clock inverters, on the extracted driver and the bench's spine, with the first bit at the far end. On 32 such flops at ff 1.32 V -40 C every flop took one bit a rising edge at 20.1 ps of overlap, and the chain failed only with CLKB delayed by 180 ps (191 ps of overlap), about 3.6 times the rating's limit of 50 ps. The first edges after a 20 ns supply ramp, with CK low and with CK high, and CK ramps of 0.3 to 0.83 ns kept the overlap and slew of later edges. These figures are from the reviewer's decks in /tmp, not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The bench left out the coupling of CLK to CLKB, which move against each other. With the kit's sidewall rule at 0.21 um (231.5 aF/um), uttile_clkdrv_4 on 32 slices gave 69.1 ps of overlap at ff and a far-end slew of 0.734 ns at ss, and at 0.76 um 36.4 ps and 0.408 ns, against 50 ps and 0.3294 ns. The two smaller drivers failed alike.
     - serious
     - The bench reads the sidewall rule with the other Metal2 rules and couples the phases, section by section, at the spine that the drivers are rated for, 0.4 um wide and 0.76 um apart. The slices must draw at least that. The drivers grew to output inverters of 4, 8 and 20 fingers, with middle inverters of 2, 4 and 10, and 16, 27 and 59 sites.
     - The rows clkdrv_N_far_slew and clkdrv_N_overlap on the bench as changed. tests/test_clock_driver.py holds the coupling to 231.53 aF/um at 0.21 um and 56.37 aF/um at 0.76 um, worked out in its comments, and the deck's coupling capacitor to its value.
   * - D2
     - The bench gave each slice 2.25 fF of spine and no wiring inside the slice, while the extraction gives the row flop's CLK net 13.4 fF. With half of it on each phase of each slice, uttile_clkdrv_4 on 32 slices reached 0.489 ns at ss.
     - serious
     - Each section of the bench takes half of the capacitance that the flop's extracted netlist gives its CLK net, 6.72 fF on the build of 2026-12-20, until the slices are drawn and extracted.
     - The same rows. tests/test_clock_driver.py holds the reader to a hand sum of a cut-down netlist and the deck's section capacitance to the sum of spine and wiring, and refuses a garbled, empty or missing netlist.
   * - D3
     - The bench's sections are 64 sites long, the architecture's budget, while the flop as drawn is 92 sites wide. At 92 sites the bench as changed gives uttile_clkdrv_4 on 32 slices a far-end slew of 0.346 ns at ss, over the limit. A spine over a Metal1 rail, where design review W4 puts it, has about 112 aF/um to ground where the bench takes 77.
     - minor
     - None yet. The bench keeps the budget's pitch, as the issue that rates the drivers asks, and the slices must meet it. The drivers' ratings take the drawn slice's pitch, spine and layers under it when the macros are built.
     - The pending rows of the slices and of the SIPO macros. The 92-site figure is from a one-off run of the bench on 2026-12-20, not kept.
   * - D4
     - The bench's peak current came from a VDD source that it shared with the PMOS loads of the slices, which return charge to it. The driver alone drew 2.85 mA at ff where the bench said 2.48 mA.
     - minor
     - The slices' gates sit on a supply of their own, so the peak current is the driver's. The macro's peak current is the supply-current study's.
     - tests/test_clock_driver.py checks that the deck's PMOS loads take the slices' supply.

