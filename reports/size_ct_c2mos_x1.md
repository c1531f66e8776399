# Sizing ct_c2mos_x1

Target delay **120 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 123.0 | 198.2 | 19.95 | 78.0 | 86.4 | 14.52 |
| after | 123.0 | 198.2 | 19.95 | 78.0 | 86.4 | 14.52 |
| kit sg13g2_einvn_2 (schematic) | 52.6 | 83.8 | 20.37 | 197.3 | 246.2 | 16.33 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.13 | 0.13 | 0.13 .. 0.3 |
| lc | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.4 | 0.4 | 0.3 .. 1.26 |
| wnc | 0.4 | 0.4 | 0.3 .. 1.26 |
| wp | 0.65 | 0.65 | 0.3 .. 1.34 |
| wpc | 0.65 | 0.65 | 0.3 .. 1.34 |

Objective 111 (before) -> 111 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 32 evaluations (32 run, 0 from the cache), wall time 317 s (6.1 evaluations/min).  Delay at typ over the box: fastest corner 70.2 ps, slowest corner 354.1 ps.

Kit cell sg13g2_einvn_2: schematic (kit SPICE, no parasitics), same bench and corners.

Target (added by hand): 120 ps at typ, 10 fF, the speed at which the stage was
characterized and placed (Liberty, block STA: 123 ps), so the loop's job is the
least peak current at the timing the library already has.  The loop kept the
committed sizes: of the 13 points it drew within +-15 % of the target, every one
with wider devices (or longer channels and wider devices) had more peak current
(94 .. 181 uA against 86.4 uA).
