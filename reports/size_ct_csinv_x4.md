# Sizing ct_csinv_x4

Target delay **170 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between kit cells, template v2) and kit LVS (the cell alone, its own ties).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 160.2 | 194.2 | 38.63 | 102.9 | 96.4 | 36.29 |
| after | 170.1 | 205.5 | 36.62 | 90.3 | 92.9 | 36.29 |
| kit sg13g2_inv_1 (extracted) | 47.0 | 74.7 | 18.62 | 208.7 | 233.7 | 5.44 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.16 | 0.16 | 0.13 .. 0.3 |
| ls | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.56 | 0.52 | 0.4 .. 0.56 |
| wp | 0.98 | 0.85 | 0.4 .. 0.98 |
| wns | 0.56 | 0.52 | = wn |
| wps | 0.98 | 0.85 | = wp |

Objective 15929 (before) -> 100.95 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 20 x |d/T - 1| / 0.05 + 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, scipy's polish off, each generation evaluated in parallel, then a grid pattern search (21 evaluations, 4 rounds); 53 evaluations (53 run, 0 from the cache), wall time 1635 s (1.9 evaluations/min).  Delay at typ over the box: fastest corner 154.1 ps, slowest corner 334.7 ps.

Kit cell sg13g2_inv_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.
