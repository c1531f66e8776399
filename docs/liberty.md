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
* Cells with state (family `c2mos`, kind `latch`, an `enable` pin or a
  Verilog body) are refused with an error naming the cell
  (`check_supported`), so `make liberty` fails naming them rather than write
  a file without them; TODO: a `latch ()` group, enable -> output arcs and
  setup/hold/min-pulse benches.

## Run time

All points of all cells and corners (arc points, pin and bias capacitance,
leakage) go to one thread pool of ngspice processes sized by
`os.sched_getaffinity` (`OMP_NUM_THREADS=1`, `set num_threads=1`), progress
printed every 20 runs.  Each arc first runs its two pilot points (largest
slew, smallest and largest load); the other points size their window from them (the output has settled before the
next edge; a short guess only costs a re-run, sim.delay checks it) and use a
max step of window/2000 within 1-5 ps (against 1 ps: delay within 0.05 %,
energy within 0.1 %).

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
cell at every corner at slew 0.253 ns / load 14.07 fF (geometric means of the
3rd and 4th index values, i.e. between table points) and compares ngspice with
the committed table interpolated bilinearly: within **10 %** on cell_rise and
cell_fall (transitions are printed, not judged).  `tests/test_liberty.py`
halves the checked cell_rise table of a copy of the committed typ file and
asserts that the re-simulation fails on it.

Finally each file is read by OpenSTA (`sta -no_init -exit
tests/cases/liberty_sta.tcl` with `CT_LIB`, netlist
`tests/cases/liberty_top.v`: two csinv stages, ties, a tap and a fill): it
must report the path and print no warning or error.
