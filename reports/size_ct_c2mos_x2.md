# Sizing ct_c2mos_x2

Target delay **80 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 77.5 | 124.0 | 24.09 | 145.2 | 161.2 | 14.52 |
| after | 78.1 | 125.0 | 23.97 | 143.3 | 159.5 | 14.52 |
| kit sg13g2_einvn_2 (schematic) | 52.6 | 83.8 | 20.37 | 197.3 | 246.2 | 16.33 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.13 | 0.13 | 0.13 .. 0.3 |
| lc | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.8 | 0.79 | 0.3 .. 1.26 |
| wnc | 0.8 | 0.79 | 0.3 .. 1.26 |
| wp | 1.3 | 1.28 | 0.3 .. 1.34 |
| wpc | 1.3 | 1.28 | 0.3 .. 1.34 |

Objective 111 (before) -> 109.88 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 32 evaluations (32 run, 0 from the cache), wall time 354 s (5.4 evaluations/min).  Delay at typ over the box: fastest corner 70.2 ps, slowest corner 354.1 ps.

Kit cell sg13g2_einvn_2: schematic (kit SPICE, no parasitics), same bench and corners.

Target (added by hand): 80 ps at typ, 10 fF.  An x2 should drive 20 fF as fast
as the sized ct_c2mos_x1 drives 10 fF; at the bench's 10 fF that is one x1 at
5 fF: the sized x1 (extracted, same bench) gives 78.1 / 123.0 / 211.4 ps at
5 / 10 / 20 fF, so 80 ps.  The loop stalled after 32 evaluations, one grid step
below the committed widths (x2 stays about the x1 widths doubled).
