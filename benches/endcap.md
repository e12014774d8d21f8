# The end cap between its supplies

## Design

uttile_endcap has no logic, so `signoff` judges it by this bench in place of its logic and arcs checks. benches/endcap.sp puts the extracted end cap between VDD and VSS, with VSS on ground, and prints what the cell does to the supply.

| figure | what it is | row | limit |
| --- | --- | --- | --- |
| leakage_pa | DC current from VDD to VSS at the corner's supply, in pA | endcap_leakage | at most 1 pA |
| capacitance_ff | capacitance between VDD and VSS, in fF | endcap_capacitance | at least 0.1 fF |

The current limit is under 1 % of the least leakage current of the smallest row cell, uttile_tg_lat, which draws 149 pA at typ_1p20V_25C (179 pW in its Liberty). The capacitance limit is a quarter of the 0.40 fF that the extraction gives the end cap's rails and stacks.

## Operation

One voltage source feeds VDD at the corner's supply and carries a unit AC signal. An operating point gives the DC current, and a single AC point at 1 MHz gives the capacitance as the imaginary part of the source's current over the angular frequency.

## Special cases

The extracted netlist holds the wiring capacitance alone. Magic extracts no diode for the NWell over the substrate, so the reverse leakage of that junction is not in the figure, which is zero at every corner.

A zero current also comes from a bench that never reached the cell. The capacitance row fails that case, since a subcircuit with nothing in it prints a capacitance of zero. tests/test_endcap_bench.py runs the deck on a netlist of known leakage and capacitance, on an empty subcircuit, and on a missing and a garbled one, for which the deck prints no figure.

## Results

`signoff run` on a throwaway configuration of the end cap alone, on 2026-12-20, printed these figures.

| corner | leakage_pa | capacitance_ff |
| --- | --- | --- |
| typ_1p20V_25C | -0 | 0.40335 |
| slow_1p08V_125C | -0 | 0.40335 |
| fast_1p32V_m40C | -0 | 0.40335 |
