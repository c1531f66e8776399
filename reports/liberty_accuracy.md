# Liberty benches against a fine-step reference (issue 24)

The arc benches of `creeptune.views.liberty` (fine spans: the step rule on
each edge's input side and around its output edge, the family's cap
elsewhere; ngspice's tolerances unchanged) against the same bench at a
uniform 0.25 ps step over the same window, measured 2026-12-17 on the
extracted netlists, smallest input slew (the sharpest edges), first arc of
each cell.  Relative difference, this commit's sampling minus the reference:

| cell | corner | slew ns | load fF | window ps | step ps | rise / fall internal energy | rise / fall delay | fall transition |
|---|---|---:|---:|---:|---:|---|---|---:|
| ct_se2diff_x2 | fast | 0.02 | 1 | 430 | 1.00 | +0.032 / -0.011 % | -0.010 / +0.002 % | +0.018 % |
| ct_diff2se_x4 | fast | 0.02 | 3 | 460 | 1.00 | +0.019 / +0.020 % | +0.003 / -0.002 % | +0.025 % |
| ct_dly100_x1 | fast | 0.02 | 1 | 503 | 1.11 | +0.016 / +0.003 % | -0.004 / -0.004 % | +0.025 % |
| ct_dly200_x1 | fast | 0.02 | 1 | 526 | 1.48 | +0.008 / +0.023 % | -0.015 / +0.012 % | +0.009 % |
| ct_dly400_x2 | fast | 0.02 | 3 | 972 | 3.64 | +0.026 / +0.023 % | -0.012 / -0.011 % | +0.026 % |
| ct_dly800_x1 | fast | 0.02 | 1 | 1382 | 2.89 | +0.037 / +0.029 % | +0.027 / +0.028 % | +0.038 % |
| ct_pdl3_x1 | typ | 0.02 | 3 | 3376 | 2.90 | +0.020 / +0.021 % | +0.005 / +0.008 % | +0.076 % |
| ct_pdl2_x1 | fast | 0.02 | 1 | 1655 | 1.73 | +0.022 / +0.028 % | -0.002 / +0.000 % | +0.068 % |

Worst: internal energy 0.037 %, delay 0.028 %, transition 0.076 %.  The
widest gap between time points inside the spans was 0.83-3.05 ps, each below
its step.  Without the input-side span (the output edge alone), the same
points were off by up to +1.25 % in internal energy (se2diff_x2 fall),
+0.51 % (dly200_x1 rise) and -0.43 % in delay (dly100_x1): fast first stages
sampled at the 10 ps cap.  With the committed tables' sampling (the step rule
everywhere) se2diff_x2 and dly100_x1 were within 0.02 %, dly200_x1 within
0.06 %.

The regenerated library of this commit against the committed tables (the
step rule everywhere, from 9937bdf): within the 1 % of `liberty-check`
(`make test`); where they differ most the new sampling is the nearer to the
reference, e.g. ct_se2diff_x2 A->ZN rise_power at fast, 0.06 ns, 50 fF:
reference 10.550 fJ, this commit 10.563 fJ (+0.13 %), committed 10.66 fJ
(+1.05 %), and ct_csinv_x1 AN->Z rise_power at typ, 0.02 ns, 3 fF: reference
4.821 fJ, this commit 4.818 fJ, committed 4.844 fJ.

`python -m creeptune.checks.libref` re-runs a fixed set of 20 table points
(ten cells, every corner) at a uniform 0.5 ps step against a run's raw
results and the committed tables and rewrites this kind of table; in this
session it ran on two of them only (ct_se2diff_x4 slow 0.02 ns / 1 fF,
ct_diff2se_x1 typ 0.06 ns / 22 fF: this run and the committed tables both
within 0.34 %, the latter a 10 ps-step point whose sampling did not change).
