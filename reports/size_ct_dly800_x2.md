# Sizing ct_dly800_x2

Target delay **800 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 841.2 | 1065.2 | 75.19 | 102.9 | 97.0 | 79.83 |
| after | 814.8 | 1034.0 | 74.74 | 103.1 | 98.7 | 79.83 |
| kit sg13g2_dlygate4sd3_1 (extracted) | 423.0 | 674.6 | 61.33 | 160.0 | 151.1 | 16.33 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| fingers | 1 | 1 | 1 .. 6 |
| l | 0.13 | 0.13 | 0.13 .. 0.3 |
| ls | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.4 | 0.4 | 0.3 .. 1.26 |
| wns | 0.5 | 0.52 | 0.4 .. 1.26 |
| wp | 0.6 | 0.59 | 0.3 .. 1.34 |
| wps | 0.8 | 0.82 | 0.4 .. 1.34 |

Objective 15021 (before) -> 111.16 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 32 evaluations (32 run, 0 from the cache), wall time 438 s (4.4 evaluations/min).  Delay at typ over the box: fastest corner 541.0 ps, slowest corner 3759.2 ps (an extreme was not drawable; nearest drawable point).

Kit cell sg13g2_dlygate4sd3_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.
