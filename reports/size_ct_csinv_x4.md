# Sizing ct_csinv_x4

Target delay **145 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 168.8 | 204.7 | 35.08 | 87.2 | 84.0 | 48.38 |
| after | 152.1 | 184.8 | 39.87 | 107.7 | 105.1 | 48.38 |
| kit sg13g2_inv_1 (extracted) | 47.0 | 74.7 | 18.62 | 208.7 | 233.7 | 5.44 |

Units: ps, ps, fJ, uA, uA, um2.

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.13 | 0.16 | 0.13 .. 0.3 |
| ls | 0.13 | 0.13 | 0.13 .. 0.3 |
| wn | 0.5 | 0.62 | 0.4 .. 1.26 |
| wp | 0.8 | 1.03 | 0.4 .. 1.34 |
| wns | 0.5 | 0.62 | = wn |
| wps | 0.8 | 1.03 | = wp |

Objective 25174 (before) -> 135.85 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 100 I/I0 + 10 E/E0 + 1 A/A0 (I = max of both rails' peak; 0 = the starting sizes).

Search: scipy differential_evolution on the grid (integrality), population 8, polish off, each generation evaluated in parallel; 72 evaluations (8 run, 64 from the cache), wall time 123 s (3.9 evaluations/min).  Delay at typ over the box: fastest corner 111.4 ps, slowest corner 334.5 ps.

Kit cell sg13g2_inv_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.

Target (added by hand): 145 ps at typ, 10 fF.  An x4 should drive 40 fF as fast
as the sized x1 drives 10 fF; at the bench's 10 fF that is one x1 at 2.5 fF: the
sized ct_csinv_x1 (extracted, same bench) gives 143.8 ps at 2.5 fF (198.9 / 301.4
ps at 5 / 10 fF), so 145 ps.  The finger count (4) stays.

Runs (cache shared): 32 evaluations met the target at 154.8 uA peak (not
stalled), 64 at 107.7 uA (not stalled), 96 stalled after 72 (no gain); 72
evaluations run in all, ~1130 s wall over the three runs.
