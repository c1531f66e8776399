# The mixed block: our v2 cells in the kit's rows

Template v2 gives our cells the kit's row frame: SITE `ct_site2`, 0.48 x 3.78 um
(the kit's `CoreSite`), Metal1 rails 0.44 wide on the cell edges, each cell with
its own substrate and NWell ties.  `make mixblock` (`python -m creeptune.mixblock`,
also a step of `make test`) shows that such cells sit in the same rows as kit
cells, interleaved, and that the routed block signs off with the kit's DRC and LVS.

## The design

`tests/cases/mixed_block.v` (hand-written), module `ct_mixed_block`:

* path 1: kit flip-flop `ff0` (`sg13g2_dfrbpq_1`) -> kit `sg13g2_inv_1` makes the
  differential pair -> `ct_csinv_x1` -> `ct_csinv_x2` -> `ct_csinv_x4` -> two kit
  flip-flops (Q, QN);
* path 2: kit flip-flop -> `sg13g2_inv_2` and `sg13g2_inv_1` drive the pair of a
  second `ct_csinv_x1`;
* `ct_tieh` / `ct_tiel` drive the ports HI / LO and one input each of a kit
  `sg13g2_nand2_1` / `sg13g2_nor2_1`; a kit `sg13g2_xor2_1` merges both paths
  into a fifth flip-flop (Y);
* the bias VBN / VBP of the four starved stages comes from top-level ports.

Every v2 cell (`creeptune.flow.v2_cells`) is used; `tests/test_mixblock.py`
checks that against the list, so a new v2 cell must be added to the design.

Constraints: `tests/cases/mixed_block.sdc`.  Its numbers live in
`creeptune/spec.py` (`MIXED_BLOCK`: clock `CLK` 5 ns, input and output delay
1 ns, input transition 0.1 ns, load 0.010 pF; VBN and VBP false paths);
`creeptune.mixblock` hands them to the SDC as `CT_MB_*` environment variables.
The kit's Liberty is read before ours, so ns and pF are the SDC's units.

## How it is built

`creeptune/mixblock.py` drives `openroad/mixed_block.tcl` (plain OpenROAD, one
thread) and reuses the OpenROAD runner, GDS merge, LVS layout and STA of
`creeptune/block.py`:

1. Our LEF (both SITEs) is written from `build/gds` into `build/mixblock/views`;
   the Liberty is `build/views/lib` when there, else the committed `views/lib`
   (the flow reads cells and pins from it, not its numbers).
2. OpenROAD reads the kit's tech LEF, the kit's cell LEF and ours, the kit's
   typ Liberty then ours, the Verilog and the SDC, and runs
   `initialize_floorplan -site CoreSite -additional_sites ct_site2` (30 %
   utilisation): no hand-made floorplan.  The DEF then has two rows at every
   y, one per site.
3. Tracks from `openroad/tracks.tcl`: Metal1/3/5 horizontal on 0.42 (our bias
   tracks and pins sit on that grid), Metal2/4 vertical on 0.48.  The ORFS
   platform's own `make_tracks.tcl` puts Metal3 on 0.48, which does not fit.
4. Power: Metal1 followpin rails 0.44 wide, a Metal4/Metal5 core ring; no tap
   cells (both kinds of cell carry their ties).
5. VBN, VBP: ordinary signal nets with `set_dont_touch`; the router joins
   every cell's bias pins (see below).
6. Global placement, detailed placement, kit fill cells
   (`sg13g2_fill_8/4/2/1`), global and detailed route (end iteration 64);
   the DEF is written before any parasitic extraction.

Then, from `build/mixblock/block.def`:

* **Placement check**: the DEF's rows grouped by y; each row's masters ordered
  by x.  It passes only when at least one row holds our cells (`ct_*`) and kit
  cells (`sg13g2_*`) interleaved: a kit cell between two of ours, or one of
  ours between two kit cells (three or more runs of one kind), kit fill and
  decap cells not counted.  Planted placements (`tests/test_mixblock.py`, written as DEF into a
  temporary folder): kit cells and ours in separate rows, and ours then kit
  cells in one row with a kit fill between two of ours, are rejected; one row
  of kit, ours, kit passes.
* **Router**: 0 violations (`detailed_route_num_drvs`).
* **DRC**: our GDS (`build/gds`) and the kit's (`sg13g2_stdcell.gds`) merged into
  the routed DEF (KLayout's DEF reader, the kit's layer map); the kit's
  `run_drc.py --no_density`, extra rules on (`creeptune.checks.drc.run_drc`).
* **LVS**: OpenROAD's `write_cdl` of the block with our CDL and the kit's, the
  kit's `run_lvs.py` (flat), verdict read from the log.
* **STA** (information): OpenSTA with the SDC at typ and slow; the slack is
  printed, the check only needs the run to give a path.

Results: `build/mixblock/report.json` (rows, router violations, DRC counts, LVS
verdict and logs, STA), a short summary on stdout.

## Bias pins: a stretch of the track, off the cell edges

A v2 cell's bias pin is the stretch of its Metal3 track over the cell's bias
bar, half a Metal3 space inside the cell edges; nothing else of the track is
drawn (kit cells break any track through a mixed row).  A first version drew
the whole track across the cell as the pin: two such cells side by side
touched pin to pin, the detailed router treated the contact as a connection
and left VBN reaching three cells only through the abutment with a fourth, and
its own connectivity check failed (`DRT-0206 checkConnectivity error`,
`VBN 3 pin not visited`).  With pins off the edges, bias cells may abut: the
router reaches every pin itself.

## Using our library in an ORFS design (config.mk)

The lines a user adds to a design's `config.mk` (platform `ihp-sg13g2`;
`CREEPTUNE` is this repository, `build/gds` from `make gds`):

```make
export CREEPTUNE ?= /path/to/creeptune
export ADDITIONAL_LEFS      = $(CREEPTUNE)/views/lef/creeptune.lef
export ADDITIONAL_TYP_LIBS  = $(CREEPTUNE)/views/lib/creeptune_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CREEPTUNE)/views/lib/creeptune_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(CREEPTUNE)/views/lib/creeptune_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(wildcard $(CREEPTUNE)/build/gds/ct_*.gds)
export ADDITIONAL_SITES     = ct_site2
# Metal1/3/5 on 0.42 (the platform's make_tracks.tcl puts Metal3 on 0.48)
export MAKE_TRACKS          = $(CREEPTUNE)/openroad/tracks.tcl
# the resizer never picks our cells (it took ct_dly200_x1 as a port buffer)
export DONT_USE_CELLS      += ct_*
export DONT_BUFFER_PORTS    = 1
# bias nets dont_touch
export PRE_GLOBAL_PLACE_TCL = $(DESIGN_HOME)/<your design>/bias.tcl
```

`bias.tcl` holds the design's bias nets:

```tcl
set_dont_touch [get_nets {VBN VBP}]
```

The platform does not read `ADDITIONAL_LIBS`, so give all three corner
variables.  A core narrower than ~100 um fails the platform's PDN (`PDN-0185`).

**How far these lines were checked (2026-12-17, ORFS at `/opt/orfs/flow`,
OpenROAD 26Q2, bias pins inside the cell edges, no placement padding).**  The
run used the lines above on `tests/cases/mixed_block.v`, with the platform
copied outside `$FLOW_HOME`: `PLATFORM_DIR` pointed at the copy and
`WORK_HOME` was under `build/`.  The design lines were `DIE_AREA 0 0 150 150`,
`CORE_AREA 25 25 125 125`, `PLACE_DENSITY 0.3` and `NUM_CORES 1`.  The SDC was
`mixed_block.sdc` with the spec's numbers written in.  The cells were those of
commit 42c2a7f (`build/gds`), and the LEF was the one regenerated from them
(`build/views/lef`).  Results:

* `make ... finish` ran through in 137 s (ORFS's stage log: 51 s);
* Metal1/3/5 tracks were on 0.42 in `6_final.def`;
* detailed routing ended with 0 violations (3 after the first iteration);
* one row mixed our cells and the kit's, interleaved
  (`sg13g2_inv_1 ct_csinv_x1 ct_csinv_x4 sg13g2_dfrbpq_1` at y = 86.94 um,
  fills and decaps left out);
* bias cells abutted once, in that row: `ct_csinv_x1` (`s5`) against
  `ct_csinv_x4` (`s4`), both N, at x = 92.64 um.  With full-width pins this
  pair had stopped routing at `DRT-0206`.  The other two bias cells sat
  against kit cells, fills or decaps;
* VBN and VBP reached all four starved stages unbuffered.  Apart from fills
  and decaps, the only cells the flow added were three `sg13g2_buf_4` in the
  clock tree;
* ORFS's `6_final.gds`: kit DRC `--no_density`, extra rules on: clean
  (0 items);
* kit LVS: OpenROAD `write_cdl -include_fillers` of `6_final.odb` plus our
  CDL and the kit's, and `run_lvs.py` (flat).  The layout was prepared as
  `creeptune.mixblock` does: the cells' own labels removed, VDD/VSS labelled
  on the first row.  Result: "Congratulations! Netlists match."

The same lines with the LEF of commit 814ce10 (bias pins across the whole
cell) failed: detailed routing (`5_2_route`) stopped at `[ERROR DRT-0206]
checkConnectivity error` (`VBN 3 pin not visited`).  The LEF must come from
the same cells as the GDS (`make views` rewrites `views/` from `build/`;
`make test` fails when the committed views differ from the regenerated ones).

ORFS's own `make lvs` fails as installed: use the kit's `run_lvs.py`, as
`creeptune.mixblock` does.
