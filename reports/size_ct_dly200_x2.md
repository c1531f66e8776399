# Sizing ct_dly200_x2

Target delay **200 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 204.4 | 276.8 | 36.78 | 150.9 | 130.2 | 31.45 |
| after | 204.4 | 276.8 | 36.78 | 150.9 | 130.2 | 31.45 |
| kit sg13g2_dlygate4sd2_1 (extracted) | 229.1 | 360.6 | 48.48 | 194.0 | 195.5 | 14.52 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| fingers | 1 | 1 | 1 .. 6 |
| l | 0.13 | 0.13 | 0.13 .. 0.3 |
| ls | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.3 | 0.3 | 0.3 .. 1.26 |
| wns | 1.1 | 1.1 | 0.4 .. 1.26 |
| wp | 0.45 | 0.45 | 0.3 .. 1.34 |
| wps | 1.34 | 1.34 | 0.4 .. 1.34 |

Objective 111 (before) -> 111 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 30 evaluations (23 run, 7 from the cache), wall time 242 s (5.7 evaluations/min).  Delay at typ over the box: fastest corner 101.3 ps, slowest corner 1002.4 ps.

Kit cell sg13g2_dlygate4sd2_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.

Note (added by hand): this run started from `--start '{"wns": 1.1, "wps": 1.34}'`,
so the "before" row above is that start, not the committed sizes.  The committed
sizes (wns 1.0, wps 1.3, 1 finger) measured 213.0 ps typ / 285.5 ps slow,
143.2 / 128.2 uA, 36.79 fJ, 31.45 um2: just outside the +-5 % window.  Runs from
them (32 and 64 evaluations, seed 1) met the target only with 2-finger points of
much higher peak current (213.6 uA at 32, 230.1 uA at 64 evaluations), while the
one-finger points next to the start were the quiet ones; so the loop was started
from a one-finger point inside the window, and kept it over 30 evaluations.
