# Sizing ct_dly100_x2

Target delay **100 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 122.6 | 177.0 | 48.63 | 285.5 | 218.3 | 53.22 |
| after | 101.3 | 155.1 | 59.56 | 305.8 | 348.2 | 84.67 |
| kit sg13g2_dlygate4sd1_1 (extracted) | 168.7 | 270.2 | 43.76 | 196.9 | 231.9 | 14.52 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| fingers | 3 | 6 | 1 .. 6 |
| l | 0.13 | 0.13 | 0.13 .. 0.3 |
| ls | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.3 | 0.3 | 0.3 .. 1.26 |
| wns | 1.2 | 1.26 | 0.4 .. 1.26 |
| wp | 0.45 | 0.3 | 0.3 .. 1.34 |
| wps | 1.3 | 1.34 | 0.4 .. 1.34 |

Objective 30372 (before) -> 135.79 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 30 evaluations (30 run, 0 from the cache), wall time 359 s (5.0 evaluations/min).  Delay at typ over the box: fastest corner 101.3 ps, slowest corner 1002.4 ps.

Kit cell sg13g2_dlygate4sd1_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.
