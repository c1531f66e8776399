# Sizing ct_dly400_x1

Target delay **400 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 431.1 | 671.0 | 19.64 | 28.8 | 28.9 | 19.35 |
| after | 402.4 | 626.0 | 19.62 | 29.6 | 30.6 | 19.35 |
| kit sg13g2_dlygate4sd3_1 (extracted) | 423.0 | 674.6 | 61.33 | 160.0 | 151.1 | 16.33 |

Units: ps, ps, fJ, uA, uA, um2.

Quiet targets (creeptune/spec.py, 10 fF; the kit's answer per corner: typ sg13g2_dlygate4sd3_1, slow sg13g2_dlygate4sd3_1):

| target | corner | before | after | limit | met (after) | limit from |
|---|---|---:|---:|---:|---|---|
| delay >= N - 5 % | typ | 431.1 | 402.4 | 380.00 ps | yes | at 10 fF: 0.95 x 400 ps = 380.0 ps |
| delay <= N + 5 % | typ | 431.1 | 402.4 | 420.00 ps | yes | at 10 fF: 1.05 x 400 ps = 420.0 ps |
| peak VDD | typ | 28.8 | 29.6 | 40.01 uA | yes | at 10 fF: 1.3 x 10 fF x 1.20 V / (2 x 402.4 ps) = 19.4 uA; 0.25 x 160.0 uA (sg13g2_dlygate4sd3_1 VDD) = 40.0 uA; limit 40.0 uA |
| peak VSS | typ | 28.9 | 30.6 | 37.77 uA | yes | at 10 fF: 1.3 x 10 fF x 1.20 V / (2 x 402.4 ps) = 19.4 uA; 0.25 x 151.1 uA (sg13g2_dlygate4sd3_1 VSS) = 37.8 uA; limit 37.8 uA |
| energy per transition | typ | 9.82 | 9.81 | 30.67 fJ | yes | at 10 fF: 1 x 30.67 fJ (sg13g2_dlygate4sd3_1) = 30.67 fJ |
| peak VDD | slow | 15.2 | 15.8 | 21.59 uA | yes | at 10 fF: 1.3 x 10 fF x 1.08 V / (2 x 626.0 ps) = 11.2 uA; 0.25 x 86.4 uA (sg13g2_dlygate4sd3_1 VDD) = 21.6 uA; limit 21.6 uA |
| peak VSS | slow | 15.9 | 16.8 | 21.10 uA | yes | at 10 fF: 1.3 x 10 fF x 1.08 V / (2 x 626.0 ps) = 11.2 uA; 0.25 x 84.4 uA (sg13g2_dlygate4sd3_1 VSS) = 21.1 uA; limit 21.1 uA |
| energy per transition | slow | 7.92 | 7.92 | 24.08 fJ | yes | at 10 fF: 1 x 24.08 fJ (sg13g2_dlygate4sd3_1) = 24.08 fJ |
| area | - | 19.4 | 19.4 | 24.49 um2 | yes | 1.5 x 16.33 um2 (sg13g2_dlygate4sd3_1) = 24.49 um2 |

| param | before | after | bounds |
|---|---:|---:|---|
| lo | 0.4 | 0.38 | 0.13 .. 1.0 |
| lpo | 0.17 | 0.17 | 0.13 .. 0.5 |
| ls | 0.8 | 0.74 | 0.13 .. 1.3 |
| wno | 0.16 | 0.16 | 0.15 .. 0.3 |
| wns | 0.54 | 0.63 | 0.15 .. 1.0 |
| wpo | 0.17 | 0.18 | 0.15 .. 0.3 |
| wps | 0.67 | 0.7 | 0.15 .. 1.0 |

Objective 17492 (before) -> 87.492 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 20 x |d/T - 1| / 0.05 + 50 x (r - 0.97) / 0.03 per target met with r = measured/limit > 0.97 + 1000 x min(sum over the quiet targets missed of 1 + relative excess, 8) + 100 x worst peak/limit + 10 x worst energy/limit + 1 x area/limit (peak on each rail and energy at typ and slow).

Search: scipy differential_evolution on the grid (integrality), population 12, scipy's polish off, each generation evaluated in parallel, then a grid pattern search (24 evaluations, 2 rounds); 72 evaluations (24 run, 48 from the cache), wall time 157 s (9.2 evaluations/min).  Delay at typ over the box: fastest corner 186.1 ps, slowest corner 2652.2 ps.

Kit cell sg13g2_dlygate4sd3_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.
