# Clock strikes in hold

## Design

uttile_idice_lat splits its inverted clock in two. The inverter TP14/TN14 drives clkb1, which gates TP2 and TN5 of the q1 half. The inverter TP15/TN15 drives clkb3, which gates TP4 and TN11 of the q3 half. In hold CLK is low and both inverted clocks are high. A strike that pulls one of them low opens the write path of one half and cuts its feedback, so D can reach only one storage node of the DICE ring, which then recovers. Were one inverter to drive both halves, the same strike would write D into q1 and q3 together and upset the latch.

The bench benches/clock_strike.sp measures the least charge that upsets the latch through its inverted clocks, and compares it with the least hold-mode critical charge of the storage nodes of the kit's sg13g2_dlhq_1.

| Cell | Struck node | Strike pulls the node | Stored bit |
|---|---|---|---|
| uttile_idice_lat | clkb1 | low | 1 and 0 |
| uttile_idice_lat | clkb3 | low | 1 and 0 |
| sg13g2_dlhq_1 | qint | away from its level | 1 and 0 |
| sg13g2_dlhq_1 | qint_b | away from its level | 1 and 0 |

## Operation

Each latch writes its bit while CLK is high. CLK falls at 200 ps, D turns to the complement of the stored bit at 400 ps, and the strike starts at 600 ps. The strike is a double-exponential current with a 10 ps rise and a 100 ps fall. A bit is lost when any storage node or Q ends the 2.6 ns run on the wrong side of vdd/2.

The eight cases run as separate instances in one transient, and a .control loop searches all of them at once. Each bracket runs from a floor of 0.1 fC to a bound of 500 fC. The first run tries the bound, and ten halvings of each bracket on a log scale follow, which narrow it to within 1 %. The figure is the geometric mean of the last bracket.

The deck injects the current at a hierarchical node such as xlatch_one_clkb1.clkb1. ngspice names the inner nets of a flattened instance that way, so the source reaches the net itself. This holds for the extracted netlists too, because clkb1, clkb3, w3, w4, q1 and q3 are labelled in the layout.

## Special cases

CLK is not struck. It has only gates in this cell, so a strike on it lands in the clock driver.

A search that keeps its bit at the bound reports the bound. clock_at_bound is then 1, and hold_ratio is a lower limit.

A search that loses the bit at every trial keeps the floor as the low end of its bracket. Its charge then measures nothing, since a latch that never holds its bit, such as one fed the wrong data, ends there too. Such a latch on the reference side once gave a hold_ratio of 4979 and passed the row. The deck then sets clock_at_floor or reference_at_floor to 1 for that side, leaves out its charges and hold_ratio, and says in their place which side ended at its floor, in a line with no "=" in it. signoff then finds no hold_ratio and fails the row. This was run once, on a scratch configuration that is not kept, with the reference latches fed the wrong data at typ_1p20V_25C. tests/test_clock_strike.py feeds each side the wrong data in turn and checks that its figures and hold_ratio are left out.

With D equal to 1 and the bit 0, TP1 is off and a low clkb opens no path to q1 or q3. Those cases reach the bound in every design, and are kept so that a change of topology is caught.

## Figures

| Figure | Meaning |
|---|---|
| clkb1_charge_fc | least charge on clkb1 that loses the bit |
| clkb3_charge_fc | least charge on clkb3 that loses the bit |
| clock_charge_fc | least of the two |
| clock_at_bound | 1 when clock_charge_fc is the bound |
| clock_at_floor | 1 when a search on clkb1 or clkb3 ended at the floor, which leaves out the three clock charges |
| reference_charge_fc | least charge on qint or qint_b of sg13g2_dlhq_1 that loses its bit |
| reference_at_floor | 1 when a search on qint or qint_b ended at the floor, which leaves out reference_charge_fc |
| hold_ratio | clock_charge_fc over reference_charge_fc, left out when either floor flag is 1 |

The deck prints the three flags always, and the other figures only when they are not left out.

## Results

`signoff run signoff/uttile.toml` measures the row on the extracted netlist of uttile_idice_lat. The run of 2026-12-19 gave a hold_ratio of 44.6 at typ_1p20V_25C and 60.1 at slow_1p08V_125C, with both clock charges at the bound. The run of 2026-12-20 with `--only spec`, after the floor flags were added, gave the same. Its reference_charge_fc was 11.22 fC at typ_1p20V_25C and 8.32 fC at slow_1p08V_125C, and both floor flags were 0 at both corners.

The table below was measured on the schematic with `signoff sim CONFIG clock_strike --schematic --corner NAME`, from a scratch configuration that is not kept. The single-clock variant removes TP15/TN15 and gates TP4 and TN11 from clkb1. Its netlist was written for this run only and is not in the repository.

| Corner | Design | clock_charge_fc | clock_at_bound | reference_charge_fc | hold_ratio |
|---|---|---|---|---|---|
| typ_1p20V_25C | split clock | 500 | 1 | 11.03 | 45.3 |
| slow_1p08V_125C | split clock | 500 | 1 | 8.18 | 61.1 |
| fast_1p32V_m40C | split clock | 500 | 1 | 15.65 | 32.0 |
| typ_1p20V_25C | single clock | 32.26 | 0 | 11.03 | 2.92 |
| slow_1p08V_125C | single clock | 22.56 | 0 | 8.18 | 2.76 |
| fast_1p32V_m40C | single clock | 47.70 | 0 | 15.65 | 3.05 |

Each run takes about 30 s on one thread.
