# Sizing ct_dly200_x1

Target delay **200 ps +-5 % at typ**: met.

Bench: arc A->Z, driven by a kit sg13g2_inv_1, 10 fF load, stated bias (sim.BIAS), on the extracted netlist (kpex 2.5D CC) of a candidate that passed kit DRC (between taps) and kit LVS (in context).  Delay = mean of the rise and fall 50 % delays; energy = energy from VDD of one output rise plus one fall; energy and peak |I| at typ.

| | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|
| before (sizes.json) | 209.1 | 357.6 | 19.84 | 45.2 | 45.5 | 14.52 |
| after | 201.8 | 344.4 | 19.80 | 45.8 | 47.1 | 14.52 |
| kit sg13g2_dlygate4sd2_1 (extracted) | 229.1 | 360.6 | 48.48 | 194.0 | 195.5 | 14.52 |

Units: ps, ps, fJ, uA, uA, um2.

Quiet targets (creeptune/spec.py, 10 fF; the kit's answer per corner: typ sg13g2_dlygate4sd2_1, slow sg13g2_dlygate4sd2_1):

| target | corner | before | after | limit | met (after) | limit from |
|---|---|---:|---:|---:|---|---|
| delay >= N - 5 % | typ | 209.1 | 201.8 | 190.00 ps | yes | at 10 fF: 0.95 x 200 ps = 190.0 ps |
| delay <= N + 5 % | typ | 209.1 | 201.8 | 210.00 ps | yes | at 10 fF: 1.05 x 200 ps = 210.0 ps |
| peak VDD | typ | 45.2 | 45.8 | 48.49 uA | yes | at 10 fF: 1.3 x 10 fF x 1.20 V / (2 x 201.8 ps) = 38.7 uA; 0.25 x 194.0 uA (sg13g2_dlygate4sd2_1 VDD) = 48.5 uA; limit 48.5 uA |
| peak VSS | typ | 45.5 | 47.1 | 48.86 uA | yes | at 10 fF: 1.3 x 10 fF x 1.20 V / (2 x 201.8 ps) = 38.7 uA; 0.25 x 195.5 uA (sg13g2_dlygate4sd2_1 VSS) = 48.9 uA; limit 48.9 uA |
| energy per transition | typ | 9.92 | 9.90 | 24.24 fJ | yes | at 10 fF: 1 x 24.24 fJ (sg13g2_dlygate4sd2_1) = 24.24 fJ |
| peak VDD | slow | 25.0 | 25.1 | 27.04 uA | yes | at 10 fF: 1.3 x 10 fF x 1.08 V / (2 x 344.4 ps) = 20.4 uA; 0.25 x 108.1 uA (sg13g2_dlygate4sd2_1 VDD) = 27.0 uA; limit 27.0 uA |
| peak VSS | slow | 23.4 | 26.1 | 27.18 uA | yes | at 10 fF: 1.3 x 10 fF x 1.08 V / (2 x 344.4 ps) = 20.4 uA; 0.25 x 108.7 uA (sg13g2_dlygate4sd2_1 VSS) = 27.2 uA; limit 27.2 uA |
| energy per transition | slow | 8.03 | 8.01 | 19.35 fJ | yes | at 10 fF: 1 x 19.35 fJ (sg13g2_dlygate4sd2_1) = 19.35 fJ |
| area | - | 14.5 | 14.5 | 21.77 um2 | yes | 1.5 x 14.52 um2 (sg13g2_dlygate4sd2_1) = 21.77 um2 |

| param | before | after | bounds |
|---|---:|---:|---|
| l | 0.19 | 0.13 | 0.13 .. 0.45 |
| lo | 0.37 | 0.37 | 0.13 .. 0.8 |
| lp | 0.14 | 0.13 | 0.13 .. 0.45 |
| lpo | 0.13 | 0.13 | 0.13 .. 0.5 |
| wn | 0.15 | 0.15 | 0.15 .. 0.4 |
| wno | 0.17 | 0.17 | 0.15 .. 0.3 |
| wp | 0.25 | 0.25 | 0.15 .. 0.4 |
| wpo | 0.2 | 0.2 | 0.15 .. 0.3 |

Objective 116.3 (before) -> 104.69 (after): infeasible 1e+07; delay outside the window 10000 + 100000 x min(|ln(d/T)|, 50); inside 20 x |d/T - 1| / 0.05 + 50 x (r - 0.97) / 0.03 per target met with r = measured/limit > 0.97 + 1000 x min(sum over the quiet targets missed of 1 + relative excess, 8) + 100 x worst peak/limit + 10 x worst energy/limit + 1 x area/limit (peak on each rail and energy at typ and slow).

Search: scipy differential_evolution on the grid (integrality), population 16, scipy's polish off, each generation evaluated in parallel, then a grid pattern search (48 evaluations, 4 rounds); 112 evaluations (32 run, 80 from the cache), wall time 136 s (14.2 evaluations/min).  Delay at typ over the box: fastest corner 133.8 ps, slowest corner 715.8 ps.

Kit cell sg13g2_dlygate4sd2_1: extracted (kpex 2.5D CC from the kit GDS), same bench and corners.
