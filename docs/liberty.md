# Liberty views (NLDM)

`views/lib/` holds one Liberty file per corner, written by
`creeptune/views/liberty.py` from our own ngspice benches:

| file | corner | models | VDD | T | bias (VBN / VBP) |
|---|---|---|---|---|---|
| `creeptune_typ_1p20V_25C.lib`  | typ  | `mos_tt` | 1.20 V | 25 C  | 0.70 V / 0.50 V |
| `creeptune_slow_1p08V_125C.lib`| slow | `mos_ss` | 1.08 V | 125 C | 0.70 V / 0.38 V |
| `creeptune_fast_1p32V_m40C.lib`| fast | `mos_ff` | 1.32 V | -40 C | 0.70 V / 0.62 V |

```
make liberty          # characterise into build/views/lib/
make liberty-update   # ... and copy the .lib files to views/lib/ (commit them)
make liberty-check    # regenerate, compare, re-simulate, OpenSTA (part of make test)
```

## Why our own benches (not lctime / CharLib)

The numbers come from `creeptune.sim` - the same decks, kit PSP models
(`cornerMOSlv.lib`, PSP103 OSDI) and extracted netlists as sign-off - and
every arc needs the cells' bias pins held at the corner's stated operating bias
(`sim.BIAS`: both starve devices at |Vgs| = 0.70 V).  lctime and CharLib
characterise plain digital cells with supply pins only; they have no notion of
a per-arc bias voltage on extra input pins, and would need their own model
and netlist set-up besides ours.  One bench, one set of numbers.

## What is in each file

* Units: 1 ns, 1 fF (`capacitive_load_unit (1, ff)`), 1 V, 1 uA, 1 pW,
  1 kohm; so internal energy tables are in fJ.  Thresholds: delay 50 %/50 %,
  slew 20-80 %.
* Tables: `index_1` input transition 0.02, 0.06, 0.16, 0.4, 1.0 ns;
  `index_2` output load 1, 3, 9, 22, 50 fF (5 x 5, steps of ~x2.5).  These are slow,
  weakly driven delay cells: their own output slews run from ~0.1 ns (1 fF) to
  ~2.5 ns (50 fF, slow), so a 20 ps - 1 ns input range covers a chain of them
  driven by a kit cell; 50 fF is `max_capacitance` and 1 ns `max_transition`.
* Logic cells: one `timing ()` per arc input -> output where the output's
  Verilog function depends on that input (`ct_csinv_x1`: AN -> Z and A -> ZN,
  both `negative_unate`; no A -> Z arc although A is AN's partner).  Each
  point is one `sim.delay` run: an ideal ramp 0-100 % in S/0.6 (20-80 % slew
  S) on the input, its differential partner (A <-> AN) driven with the
  complement, other inputs at sensitising values, a capacitor on the output.
  Rise then fall edge in one run, each window long enough for the output to
  settle within 0.2 % of VDD before the next edge (sim.delay grows it
  otherwise).  cell_rise/cell_fall, rise/fall_transition.
* `internal_power` (`rise_power`/`fall_power`, per output edge, in fJ):
  **E_int = VDD x (Q_VDD + Q_VSS) / 2 - C_load x VDD x dV_out / 2**, the
  charge drawn from VDD and the charge returned into VSS over the edge's
  window averaged, minus the load's share (dV_out is the output swing over
  the window, = VDD when settled).  This is the usual "energy minus load
  C V^2 / 2" convention (STA adds C V^2 / 2 per transition as switching power)
  with both rails averaged so that both edges are positive: booking only the
  VDD energy gives rise = C V^2 + E_sc and fall ~ E_sc - C V^2 / 2 < 0 with an
  ideal source.  Over a full cycle rise + fall + C V^2 equals the energy drawn
  from VDD.
* Input pins: `rise_capacitance`/`fall_capacitance` = charge into the pin
  during a 100 ps ideal ramp (partner driven with the complement, 7 fF on each
  output, 5 ns windows) / VDD; `capacitance` their mean.
* Bias pins (VBN, VBP): `direction : input`, no timing arcs; operating bias in
  the file header comment, in the pin attribute `ct_bias_voltage` and the cell
  attribute `ct_operating_bias` (both declared with `define (...)`, which
  OpenSTA reads without warnings); `capacitance` = charge for a 50 mV ramp up
  and back around the operating point / 50 mV.  The timing is valid only at
  that bias.
* `cell_leakage_power` = mean over the valid input states (differential
  pairs complementary) of VDD x I(VDD) at DC; one `leakage_power ()` per state
  with its `when`.
* Tie cells: `function : "1"` / `"0"`, no arcs, `dont_touch`.
* Tap / fill: area, pg pins, `dont_touch`, `dont_use`, and `is_tap_cell` /
  `is_filler_cell` (the Liberty attributes; the kit's own Liberty marks its
  fillers with `is_filler_cell`).  OpenROAD places them from the LEF classes
  (CORE WELLTAP / CORE SPACER) given to `tapcell` / `filler_placement`;
  `dont_use` keeps the resizer off them.  Leakage 0 (no devices).
* All cells: `area` from the compiled prBoundary, `pg_pin (VDD)`
  `primary_power`, `pg_pin (VSS)` `primary_ground`, `voltage_map`,
  `related_power_pin`/`related_ground_pin` on every signal and bias pin.
* Latches (kind `latch`: `ct_c2mos_x1`, `ct_c2mos_x2`; an `enable` pin
  CLK with its complement CLKB among the inputs) - see "Latches" below.
  Other cells with state (family `c2mos` without that shape, an `enable` on a
  non-latch, a Verilog body) are refused with an error naming the cell
  (`check_supported`).

## Latches (C2MOS stages)

The C2MOS stage is two independent clocked inverters sharing the clock
pair: Z = ~AN and ZN = ~A while CLK = 1, both hold (dynamic) while CLK = 0.

* **Model: two `latch ()` groups**, one per output, so ZN is modelled from A
  honestly (no assumption that A and AN are complementary):

  ```
  latch ("IQ_Z", "IQN_Z")   { enable : "CLK"; data_in : "!AN"; }
  latch ("IQ_ZN", "IQN_ZN") { enable : "CLK"; data_in : "!A"; }
  pin (Z)  { function : "IQ_Z"; ... }
  pin (ZN) { function : "IQ_ZN"; ... }
  ```

  OpenSTA 3.1 reads this without warnings and times the cell as a positive
  level-sensitive latch (`tests/test_liberty.py` checks both).
* **CLKB**: `direction : input`, capacitance, **no arcs**; a comment in the
  pin says it is the complement of CLK and must be driven as !CLK.  All
  benches drive it as the exact complement of CLK (same edge times).
  `CLK` carries `clock : true`.
* **Data arcs** AN -> Z and A -> ZN (`combinational`, `negative_unate`,
  5 x 5, same axes): `sim.delay` with CLK held at 1, CLKB at 0 (the partner
  driven with the complement, as for csinv).  No A -> Z arc.
* **Enable arcs** CLK -> Z and CLK -> ZN (`timing_type : rising_edge`, 5 x 5:
  index_1 = CLK slew, index_2 = load, on both outputs): transparent on
  A=0/AN=1, CLK falls (60 ps slew), 200 ps later the data flips (held), CLK
  rises 600 ps after its fall with slew S -> Z rises, ZN falls (delay CLK 50 %
  -> output 50 %, transition 20-80 %); then the same back (Z falls, ZN rises).
  Window W from the data-arc pilots, x4 until both outputs have settled within
  0.2 %.  One run gives both outputs and both edges.  `internal_power`
  related to CLK: the rail-averaged energy of the CLK-rise window minus both
  loads' C V dV / 2, split equally between Z and ZN (both switch on that
  edge).  The CLK-fall edge (no output change) books no internal power.
* **setup_falling / hold_falling** of A and AN with respect to CLK, scalar
  `rise_constraint` / `fall_constraint` (`scalar` template).  Bench:
  transparent on the old data (settled), CLK 50 % fall at 4 ns, the data pair
  flips (A and AN together, complementary) with its 50 % point at an offset
  from the CLK fall; data and clock slews 0.06 ns, 3 fF on each output.
  Judged 2 ns after the CLK fall on both outputs, with the one-sided
  10 %-of-VDD criterion of `sim.seq_check` (a held 1 at or above 0.9 VDD, a
  held 0 at or below 0.1 VDD; a floating output kicked past its rail keeps
  its value):
  * setup = -(latest offset at which both outputs hold the **new** value);
  * hold = earliest offset at which both outputs still hold the **old** value.

  Bisection on the offset in [-3.5, +1.5] ns to 2 ps (both ends checked
  first, an error if they do not bracket), 14 runs each.  The window
  between the two points (setup + hold > 0) is where an output ends up
  neither at the old nor at the new value.  A rising = AN falling, so the
  rise_constraint of A is the fall_constraint of AN.  The constraints hold
  for a differential data pair switching together (as the csinv stages that
  drive it do); they are not tables over slew.
* Pin capacitances as for logic cells (data pins with CLK = 1; CLK and CLKB
  ramped as a complementary pair), leakage over the four states with CLKB =
  !CLK and A = !AN (the CLK = 0 states are the DC solution of the floating
  outputs, with the 1 Tohm rshunt).

Measured (`ct_c2mos_x1` and `_x2`, ns):

| cell | corner | setup | hold | CLK->Z rise/fall | AN->Z rise/fall |
|---|---|---|---|---|---|
| `ct_c2mos_x1` | typ  | 0.132 | -0.026 | 0.147 / 0.128 | 0.137 / 0.117 |
| `ct_c2mos_x1` | slow | 0.191 | -0.038 | 0.220 / 0.200 | 0.205 / 0.183 |
| `ct_c2mos_x1` | fast | 0.094 | -0.015 | 0.098 / 0.092 | 0.092 / 0.085 |
| `ct_c2mos_x2` | typ  | 0.098 | -0.013 | 0.101 / 0.086 | 0.090 / 0.076 |
| `ct_c2mos_x2` | slow | 0.136 | -0.021 | 0.147 / 0.128 | 0.131 / 0.112 |
| `ct_c2mos_x2` | fast | 0.072 | -0.004 | 0.070 / 0.065 | 0.063 / 0.058 |

(delays at slew 0.06 ns, 9 fF.)  Rise and fall constraints came out equal
(both outputs are judged and the two halves are mirror images).  The enable
delay can be negative: `ct_c2mos_x2` fast, 1 ns CLK ramp, 1 fF, -0.021 ns
(the output crosses 50 % before CLK does).  Two independent runs gave the
latch cells within the 1 % of `liberty-check`; resim of AN -> Z passes within
5 % at every corner.

## Run time

All points of all cells and corners (arc points, pin and bias capacitance,
leakage) go to one thread pool of ngspice processes sized by
`os.sched_getaffinity` (`OMP_NUM_THREADS=1`, `set num_threads=1`), progress
printed every 20 tasks, the big cells' tasks first (ordered by the size of the
extracted netlist, so they do not trail at the end), and at the end the
simulation seconds per cell and bench (pilots, arcs, clk, constraint, pincap,
biascap, leak).  An arc is two tasks: its four pilots, then its 21 other
points, each a batch of transients in one ngspice process (below).

**Pilots, windows and the step rule.**  Each arc first runs its four pilot
points: smallest and largest slew x smallest and largest load.  A pilot finds
its own window with coarse runs (step = window / 400, the window x4 until the
output settles within 0.2 % of VDD), then runs at the window and step fitted
to what it measured.  Every other point takes its window and step from the
four pilots, interpolated bilinearly in (slew, load):

* window (half period) = ramp + 0.3 ns + 1.5 x (delay + 3 transitions), at
  least 0.4 ns; `sim.delay` grows it x4 if the output has not settled, so a
  short guess costs a re-run, never a wrong number;
* max step = min(smallest output transition / 14, smallest |delay| / 8),
  within [1, 10] ps ([1, 20] ps for the pass networks, the TG multiplexers,
  which have no restoring stage inside); a run whose own edges ask for a finer
  step (step > transition / 10 or > |delay| / 6) is redone at the finer step.

Why: ngspice's own error control takes larger steps than the max step
everywhere in these benches (the number of time points equals window / max
step), so the max step sets both the run time and the accuracy, and what it
has to resolve is the output edge and, for a short delay behind a slow edge,
the delay.  The old rule (window / 1000 within [1, 5] ps) spent 2000-2600 steps
on every point whatever its edges, and was the coarse one for the short
delays of the multiplexers (tgmux2 at fast, slew 0.02 ns, 1 fF: 10.75 ps
against 10.96 ps at a 0.1 ps step; the new rule gives 10.94 ps).  Measured:

* step vs a fine step, one point: pdl3 code 7 (70 ps output edge) transition
  +0.26 % at 5 ps, +1.1 % at 10 ps; tgmux2 41 ps delay -0.19 % at 5 ps,
  -0.36 % at 10 ps, -2.6 % at 20 ps; tgmux8 at slow (1 ns edges) within
  0.05 % at 20 ps; dly100_x1 (fast inner edges) energy +0.35 % at 20 ps,
  +1.9 % at 40 ps (hence the 10 ps cap for cells with inner stages);
* the whole rule against a 0.5 ps step at the window it chose, 18 table points
  of 10 cells over the three corners (the smallest and largest slew and load
  among them): delays and transitions within 0.31 %, internal energies within
  0.18 % (0.008 fJ);
* pin and bias capacitance at a 5 ps step (was 1 ps): within 0.03 % on
  tgmux8 D0 and S0, pdl3 A and VBP, csinv_x1 A and VBN, c2mos_x1 CLK,
  se2diff_x4 A (slow corner), a quarter of the CPU;
* the regenerated library against the previous tables (window / 1000): 93
  numbers moved by more than 1 % (at most 2.0 %): 55 short delays of tgmux2 and
  tgmux4 (11-70 ps) and 38 of the PDLs' fastest output transitions (22-29 ps
  at fast, 1 fF), both where the old 4-5 ps step was the coarse one;
* resim of the regenerated tables: 72/72 within 10 % (worst tgmux2 D0->Z
  -5.6 % at typ, as before); OpenSTA reads all three files without warnings.

Cost, whole library (30 cells, 5604 tasks), 6 workers on a machine shared
with a 2-core CI run: **1404 s wall, 8361 s of simulation**.  The old rule
took 1969 s wall on 8 workers for the same library (previous session); on a
4-cell sample (csinv_x1, tgmux2_x1, c2mos_x1, dly800_x1, 825 tasks, 6
workers) 636 s of CPU against 429 s with transition-only steps.  By cell: ct_pdl3_x1 3870 s (46 %: 600 arc points of 5-12 ns
windows with a 45-70 ps output edge), ct_tgmux8_x1 2010 s (24 %),
ct_pdl2_x1 618 s, ct_tgmux4_x1 421 s, the two c2mos 344 s (half of it the
setup/hold bisections), every other cell under 110 s.  Building the task
list took 60 s of Python (the Verilog evaluator re-tokenised each expression
half a million times); with the tokens cached and arcs computed once per cell,
7 s.

**Fine spans and batches (issue 24).**  Two changes cut the cost without
touching a table point, a corner, an arc, ngspice's tolerances or the step
rule above:

* *The step rule only where the cell switches* (`sim.FineSpans`).  The rule's
  step is what the cell's edges need; the rest of a window (most of a PDL's
  5-12 ns) is sampled at the family's cap (10 ps; 20 ps for the pass
  networks), which is the step the rule gives every point whose edges are
  slow.  Each input edge gets two spans: its input side (the ramp and three
  output transitions after it, at least 20 ps: a cell's first stages switch
  there) and its output edge (the 20-80 % crossings the pilots give,
  interpolated bilinearly, widened by one transition and by max(20 ps, 5 %
  of the edge's distance from its input ramp) each side).  In them a PWL
  source of its own (0 V into 1 kohm, driving nothing) puts a breakpoint
  every 1.6 steps: after a breakpoint ngspice steps 0.1, 0.2, 0.4 ... of the
  pitch, so no two time points there lie more than 0.84 steps apart
  (measured up to 0.52 x the pitch).  Every run reports the widest gap in its
  spans; a run whose spans were sampled coarser than asked (ngspice skipped a
  breakpoint: once in the library) is redone with the step everywhere, and a
  run whose own output edges, widened by their transition, are not inside
  their spans is redone with the spans on the edges it measured.  The input
  side matters: with the output span alone, fast inner stages sampled at the
  cap moved the internal energy of the buffers at fast by up to 1.25 % and
  the delay of dly400_x2 by 0.14 %; with both spans, eight points of the
  cells with the fastest inner stages and of the PDLs (se2diff_x2,
  diff2se_x4, dly100_x1, dly200_x1, dly400_x2 and dly800_x1 at fast, pdl3 at
  typ, pdl2 at fast; smallest slew) are within 0.04 % (energy), 0.03 % (delay)
  and 0.08 % (transition) of a 0.25 ps step.
* *Batches* (`sim.delay_batch`).  The 21 other points of an arc run in one
  ngspice process: the kit model library and the netlist are read once (0.25 s
  for csinv_x1, 0.6 s plus a 0.4 s operating point for ct_pdl3_x1), and
  `alter` sets the load, the input ramps and the spans between the
  transients.  Each point gives what `sim.delay` alone gives for it (same
  numbers to the last digit in the tests; a point that has not settled goes
  on with the window x4 in the next process of its batch).  The four pilots
  are a batch too (their search runs, then their fitted runs), and their
  search starts from the windows of the pilots of the cell's first arc at
  that corner (the first arc itself: the ramp + 0.8 ns, as before).

Measured (output spans only, before the input side was added) on five
cells (csinv_x1, tgmux4_x1, pdl2_x1, c2mos_x1, dly100_x1; 1467
simulations), both runs side by side on 2 cores each (`taskset`, `--jobs
2`): 1118 s before, 767 s after (simulation seconds 2224 -> 1521): pdl2
1077 -> 659 s, tgmux4 693 -> 520 s, c2mos 264 -> 232 s (the setup/hold
bisections, unchanged, are 138 s of it), dly100 88 -> 57 s, csinv 104 ->
55 s.  The whole library then matched the committed tables within 1 %
except four fast-corner internal energies of the buffers (up to 1.27 %,
the inner-stage error above), which the input-side span removed.  The CI
figures of this commit: README, "CI"; the accuracy against a 0.5 ps step:
reports/liberty_accuracy.md (`python -m creeptune.checks.libref`).

**Tried and taken out: two runs per bench.**  A first run with steps up to
50 ps (`trtol=0.2`) found the output's 20/50/80 % crossings; a second run put a
breakpoint every 1/8 of the edge's 20-80 % time from 60 ps before to 60 ps after
them, 50 ps steps elsewhere; a crossing outside its fine span sent the bench to
a third run with the fine step everywhere.  Measured:

* with `reltol=1e-4` (and `reltol=1e-5`, 20 ps steps, for the capacitances)
  the whole library matched the fine-step tables within 1 % (0 differences)
  and took 1084 s on 6 workers instead of ~1930 s on 8; on pdl2 delay within
  0.1 %, energy 0.2 %, transition 1.1 % (at fast-corner pilot points, where a
  0.5 ps reference run showed the old 5 ps step to be the coarse one);
* but a clean-clone CI run then failed liberty-check on ct_pdl3_x1 at slow:
  kpex had numbered the nodes of the same layout differently, and with the
  tight reltol one mode's internal energy came out 72.80 or 74.02 fJ and the
  VBP capacitance 48.0 or 43.2 fF depending on that order (the DC point of nodes
  held only by off devices at 125 C).  With ngspice's own reltol both netlists
  give the same numbers (74.03 fJ, 43.15 fF);
* with `trtol=0.2` alone, internal energy moved up to 3 % from the fine-step
  tables (194 / 116 / 260 numbers over 1 % at typ / slow / fast), and the PDL
  monotonicity delays up to 19 ps (0.5 %).

So the tables and the monotonicity check keep the fine step everywhere, and the
code is gone (it was a change to `sim.delay`).

**Previous step rule: window/1000 (was window/2000), within [1, 5] ps**
(replaced by the rule above).  Measured then against a 1 ps step on csinv_x1,
tgmux4, dly200_x1, se2diff_x2 and c2mos_x1 (typ; three slew/load points
each): delays within 0.02 %, transitions within 0.05 %, supply energies
within 0.1 %.  The whole library at window/1000: 1969 s on 8 workers (load
8).  The kit model library alone takes 0.17 s to parse per ngspice run (an
empty deck with the `.lib` vs without: 0.171 vs 0.010 s), about 950 s of CPU
over the 5604 tasks.

Measured for the library of this commit (`ct_csinv_x1`, two ties, tap, three
fills: 183 simulations, 150 of them arc points, ~125 s of CPU), on a machine
shared with other jobs (load average 9-16, so wall times are pessimistic):

| cores | wall time |
|---|---|
| 8 (`os.sched_getaffinity`) | 28 s (89 s at load 16) |
| 2 (`taskset -c 0,1`) | 113 s (ideal ~65 s) |

Tables were first 6 x 6 (216 arc runs, ~300 s CPU with the default windows
and 1 ps steps); pilot windows, the step rule and 5 x 5 brought this down.
Cost grows with arcs x corners x 25: the families in preparation (csinv x2/x4,
hold-fix delays, se2diff/diff2se: ~23 arcs) would need ~25 min of CPU; then
run `liberty-check` on more cores or characterise only changed cells.

Latches (`ct_c2mos_x1`, `_x2`, added with the latch model): per cell and
corner 50 data-arc points, 25 enable-arc points (one run gives both
outputs, both edges), 4 pin capacitances, leakage and 4 constraint
bisections of 14 short runs each: 504 tasks (~840 ngspice runs) for both
cells, **209 s wall on 2 cores** (`taskset -c 0,1`, `--jobs 2`, 6.7 min CPU,
machine at load ~16).  The whole library (25 cells, 2421 tasks) took 401 s
wall on 8 workers at load ~16 (36 min CPU; ~18 min ideal on 2 cores).

## Regenerate-and-compare (`make liberty-check`)

Regenerating on the same machine gives the same bytes (checked: two runs with
3 and 8 workers gave identical files; values are written with 4 significant
digits, cells and pins in fixed order, no dates).  ngspice/OSDI builds and
floating-point libraries can move a number in its 4th digit across machines,
so the check in `make test` does **not** demand bytes:

* the text with every number taken out must be identical (same cells, pins,
  arcs, attributes, table sizes; a structural change is never tolerated);
* every number pairs with the committed one within **1 %** relative (to the
  larger magnitude), with an absolute floor of 1e-6 in the file's units
  (ns, fF, fJ, pW) for exact zeros.

A real change of a cell moves many numbers by more than 1 % and fails the
check: then `make liberty-update` and commit views/lib.

The check then re-simulates (`creeptune/checks/resim.py`) one arc per logic
cell and latch (for the latches the data arc AN -> Z while transparent) at every corner at slew 0.253 ns / load 14.07 fF (geometric means of the
3rd and 4th index values, i.e. between table points) and compares ngspice with
the committed table interpolated bilinearly: within **10 %** on cell_rise and
cell_fall (transitions are printed, not judged).  `tests/test_liberty.py`
halves the checked cell_rise table of a copy of the committed typ file and
asserts that the re-simulation fails on it.

Finally each file is read by OpenSTA (`sta -no_init -exit
tests/cases/liberty_sta.tcl` with `CT_LIB`, netlist
`tests/cases/liberty_top.v`: two csinv stages, a `ct_c2mos_x1` latch after
them clocked by port `clk` (CLKB from port `clkb`), ties, a tap and a fill):
it must report the paths (including the latch's setup/hold checks) and print
no warning or error.
