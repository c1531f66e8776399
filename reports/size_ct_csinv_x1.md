# Sizing ct_csinv_x1

Target delay **300 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 423.2 | 498.0 | 21.28 | 24.7 | 30.6 | 14.52 |
| after | 302.5 | 351.5 | 24.55 | 32.1 | 51.9 | 14.52 |
| kit sg13g2_inv_1 (extracted) | 47.0 | 74.7 | 18.62 | 208.7 | 233.7 | 5.44 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.13 | 0.15 | 0.13 .. 0.3 |
| ls | 0.13 | 0.14 | 0.13 .. 0.3 |
| wn | 0.5 | 0.94 | 0.4 .. 1.26 |
| wp | 0.8 | 1.04 | 0.4 .. 1.34 |
| wns | 0.5 | 0.94 | = wn |
| wps | 0.8 | 1.04 | = wp |

Objective 44414 (before) -> 182.2 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 32 evaluations (32 run, 0 from the cache), wall time 190 s (10.1 evaluations/min).  Delay at typ over the box: fastest corner 237.7 ps, slowest corner 864.8 ps.

Kit cell sg13g2_inv_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.
