# Sizing ct_dly100_x1

Target delay **100 ps +-5 % at typ**: **NOT REACHABLE** within the family's
bounds.  sizes.json keeps the committed sizes (3 fingers, 123.1 ps).

Written by hand from the sizing loop's own evaluations (build/size/ct_dly100_x1,
same bench and sign-off chain as every size report: kit DRC between taps, kit
LVS in context, kpex 2.5D CC, arc A->Z driven by a kit sg13g2_inv_1, 10 fF,
stated bias), because the loop stops before writing a report when the target is
out of reach:

    python -m creeptune.size ct_dly100_x1 --target-delay 100p --jobs 4
    error: ct_dly100_x1: size: target 100 ps at typ is out of reach: over BOUNDS the
    delay spans 110.7 .. 829.1 ps (start and the fastest corner of the box), and
    the target lies beyond +-5 % of that

| | fingers | delay typ | delay slow | energy (typ) | peak I VDD (typ) | peak I VSS (typ) | area |
|---|---:|---:|---:|---:|---:|---:|---:|
| committed sizes (start) | 3 | 123.1 | 184.0 | 42.60 | 201.5 | 198.6 | 50.80 |
| fastest box corner, 3 fingers (old box) | 3 | 119.3 | 182.0 | 40.03 | 198.5 | 182.9 | 50.80 |
| fastest box corner, 4 fingers | 4 | 112.8 | 173.8 | 43.80 | 210.8 | 225.4 | 58.06 |
| **fastest box corner, 6 fingers (the bound)** | 6 | **110.7** | 172.8 | 53.34 | 213.1 | 255.5 | 79.83 |
| same, 8 fingers (beyond the bound) | 8 | 111.5 | 175.6 | 62.87 | 199.2 | 258.8 | 104.03 |

Units: ps, ps, fJ, uA, uA, um2.  Fastest corner: wn 0.30, wp 0.30, wns 1.26,
wps 1.34, l = ls = 0.13; input and output inverters as committed (wni 0.40 /
wpi 0.60, one output finger wno 0.50 / wpo 0.80).  All points DRC clean and LVS
matched.

The fastest drawable point is 110.7 ps (6 fingers), 5.4 % beyond the window's
105 ps edge; more fingers stop helping (8 fingers: 111.5 ps) because each adds
its drain capacitance to the node it speeds up.  The finger count is the free
count that ct_dly100_x2 uses to reach 100 ps (101.3 ps, 6 fingers, its two
output fingers drive the 10 fF); with one output finger, x1 cannot.

Measured but not used: a wider x1 output inverter (wno 0.80 / wpo 1.30, one
finger) reaches 107.7 ps at 4 fingers and 101.7 ps at 6 fingers (323.8 uA peak,
+61 % over the committed cell).  That is a stronger drive than the x1 the name
promises (wno/wpo are not sizing parameters: fo and the output inverter set the
drive), so it is not taken.  Ways to reach 100 ps for x1 that would need a
decision: accept the wider output inverter (x1 then drives like ~x1.6), or
relabel the cell as what it measures (~110-123 ps).
