# Sizing ct_csinv_x2

Target delay **200 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 200.7 | 236.4 | 29.55 | 52.5 | 81.0 | 26.61 |
| after | 201.4 | 237.3 | 29.48 | 52.5 | 79.9 | 26.61 |
| kit sg13g2_inv_1 (extracted) | 47.0 | 74.7 | 18.62 | 208.7 | 233.7 | 5.44 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.16 | 0.16 | 0.13 .. 0.3 |
| ls | 0.16 | 0.16 | 0.13 .. 0.3 |
| wn | 0.76 | 0.75 | 0.4 .. 1.26 |
| wp | 1.08 | 1.08 | 0.4 .. 1.34 |
| wns | 0.76 | 0.75 | = wn |
| wps | 1.08 | 1.08 | = wp |

Objective 111 (before) -> 109.68 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 45 evaluations (38 run, 7 from the cache), wall time 484 s (4.7 evaluations/min).  Delay at typ over the box: fastest corner 151.4 ps, slowest corner 512.5 ps.

Kit cell sg13g2_inv_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.

Target (added by hand): 200 ps at typ, 10 fF.  An x2 should drive 20 fF as fast
as the sized x1 drives 10 fF; two x1 in parallel at 20 fF are one x1 at 10 fF,
and at the bench's 10 fF that is one x1 at 5 fF: the sized ct_csinv_x1
(extracted, same bench) gives 143.8 / 198.9 / 301.4 / 502.1 ps at 2.5 / 5 / 10 /
20 fF, so 200 ps.  The finger count (2) stays.

Runs: this is the second run, started from the first run's result (the "before"
row).  The first run started from the pre-sizing sizes (wn 0.50, wp 0.80, l = ls
= 0.13: 251.1 ps typ, 298.6 ps slow, 25.24 fJ, 45.9 / 52.9 uA, 26.61 um2, outside
the window) and met the target in 32 evaluations (not stalled; it was terminated
from outside after 28 and resumed from the cache; ~540 s wall); this run (up to
96) stalled after 45 evaluations, 38 run.  70 evaluations run in all, ~1020 s.
