# creeptune — quiet delay cells for IHP SG13G2

creeptune is a Python sizing-and-layout loop that makes **quiet delay cells** for
the IHP SG13G2 130 nm BiCMOS kit: differential current-starved and clocked stages,
hold-fix delays, programmable delay lines and the tie/tap/fill/buffer cells a real
OpenROAD block needs.  Every cell is generated from source (a hand-written hdl21
schematic and a stick diagram), signed off with the kit's own DRC and LVS decks,
extracted with klayout-pex and simulated in ngspice at typ and slow.

## The two commands

```sh
make        # creates the venvs if missing, builds every cell, runs sign-off, writes build/reports/
make test   # the test suite: unit tests, then every sign-off check (CI runs this via .ci/run)
```

`make bench-ci` compares this commit's CI time with the previous commit's
(see [CI](#ci)).

Needs the tools on PATH (klayout, ngspice, openroad, sta), the kit at
`$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT=/opt/pdk`), `/opt/eda/bin/python` (for the
kit's `run_drc.py`/`run_lvs.py`) and Python 3.11 and 3.12.  The Makefile sets
`PDK=ihp-sg13g2` itself (the machine default `sky130A` is wrong for us) and makes
two venvs from pinned requirements:

* `.venv-netlist` (Python 3.11): `hdl21`, `ihp-hdl21` (`requirements-netlist.txt`;
  hdl21 pins `pydantic<2.7`, so it lives alone);
* `.venv-tools` (Python 3.12): `klayout`, `klayout-pex`, `scipy`, `numpy`,
  `matplotlib`, `pytest`, `pytest-xdist` (`requirements-tools.txt`).

Everything generated goes to the ignored `build/` folder:
`build/gds/<cell>.gds`, `build/cdl/<cell>.cdl`, `build/spice/<cell>.spice`,
`build/pex/<cell>.spice`, `build/reports/`.  One step at a time:
`.venv-tools/bin/python -m creeptune.flow {netlist,gds,drc,lvs,pex,sim,mono,xor,report} [--cells a,b]`.

## The templates

All numbers live in `creeptune/template.py`; the kit's layers and rules (read from
the kit's `sg13g2_tech_mod.json`, under the kit's rule names) in `creeptune/kit.py`.
A cell names its template (`Cell.template` in `creeptune/cells/__init__.py`).
Two exist while the library moves (issues "Template v2", 1 to 3 of 3):

* **v2** (`ct_site2`, the kit's row height): the tie cells and the
  current-starved stages `ct_csinv_x*`; our cells sit in the kit's rows,
  interleaved with kit cells.
* **v1** (`ct_site`, 5.04 um): every other family, until it moves; v1 cells
  cannot share rows with kit cells (OpenROAD refuses a 5.04 um site beside the
  kit's 3.78 um CoreSite, IFP-0054).

### Template v2

![template v2](docs/template_v2.png)

| quantity | value | why |
|---|---|---|
| SITE | `ct_site2`, 0.48 x 3.78 um, SYMMETRY Y; macros SYMMETRY X Y | the kit's CoreSite size: `initialize_floorplan` makes rows of both sites at the same y and the placer interleaves our cells and the kit's; 3.78 = 9 tracks of 0.42, so flipped rows keep the Metal1/Metal3 tracks |
| Metal1 rails | VSS at y=0, VDD at y=3.78, 0.44 wide, centred on the edge | the kit's rails (its LEF), so ours and the kit's join by abutment |
| ties | every cell: a substrate tie under VSS (Activ y -0.15..0.15, full width, pSD -0.18..0.18 reaching 0.07 past the sides) and an NWell tie under VDD (N+ Activ 3.63..3.93); one Cont per site on the site's centre line, under the rail | the kit's cells carry theirs the same way: no tap cell in a mixed row, and every device is well inside LU.a / LU.b of a tie |
| NWell | y 1.75 .. 4.17, 0.24 past the left and right edges | the kit's edges at the boundary, so the wells of neighbours merge without a notch (the kit's flip-flop sits at 1.74: the kit-abutment arrays check it) |
| pSD over the pMOS row | y 1.76 .. 3.60, 0.07 past the sides | the kit's; 0.03 short of the NWell tie's N+ Activ |
| levels LN / LI / LP | y 1.26 / 1.68 / 2.10 (Metal1/Metal3 tracks 3, 4, 5) | the v1 middle (bias pads on LN and LP, input pads on LI, poly-only levels BN 1.175 / BP 2.185) moved down as far as the nMOS row allows: above LN it stays clear of the NWell (NW.c), the pMOS row starts inside NWell and pSD |
| bias tracks | Metal3, 0.20 wide, VBN at y=1.26, VBP at y=2.10 (on the 0.42 grid, never on a rail); drawn only in cells whose devices use bias, where the whole track across the cell is the pin | kit cells have no Metal3, so a track cannot run through a mixed row by abutment: the router joins the pins (bias nets as dont_touch signal nets); a cell without bias leaves Metal3 to the router |
| input pins | Metal1 pads 0.21 wide on LI (y=1.68) | as in v1 |
| nMOS Activ | y 0.48 .. 1.04: width up to 0.56 | bottom: pSD.j (0.30) from the substrate tie's pSD, and a strap's Metal1 M1.e (0.22) from the rail; top: Cnt.e from the LN pads |
| pMOS Activ | y 2.32 .. 3.30: width up to 0.98 | top: pSD.i (0.30) inside the pSD edge at 3.60; bottom: Cnt.e from the LP pads |

The frame (rails, ties, NWell and pSD edges) is the kit's interface, read from
its LEF and GDS; `tests/test_template.py` reads them again and compares.  No kit
cell is copied or traced: everything inside the frame comes from the stick
compiler.  **Fills and taps on v2:** `ct_fill2_1/2/4` fill rows of our site
(a block of our cells alone: the kit's CoreSite fills there fail
`check_placement`, "Placed in rows check failed"); like the kit's fills they
carry the frame's ties, so they are also the tap of such a row.  A mixed row
takes the kit's fills (`sg13g2_fill_*`, `sg13g2_decap_*`), which have the same
frame.  No cell needs a tap cell: every v2 cell carries its own ties.

### Template v1

![template](docs/template.png)

| quantity | value | why |
|---|---|---|
| SITE | `ct_site`, 0.48 x 5.04 um | width = Metal2 pitch; height = 12 Metal1/Metal3 tracks (0.42), so flipped rows keep tracks aligned |
| Metal1 rails | VSS at y=0, VDD at y=5.04, 0.48 wide, centred on the edge | shared by N and FS rows; wide enough for the tap cell's ties |
| bias tracks | Metal3, 0.20 wide: VBN at y=2.10, VBP at y=2.94 (pitch 0.84 = two M3 tracks) | on their own tracks, never on the rails; they join by abutment like rails; Metal3 runs horizontally anyway, so the router loses 2 of 12 Metal3 tracks per row and keeps every Metal2 track; vertical Metal1 straps pass under them. A cell reaches its track with Via1, a 0.74 x 0.20 Metal2 pad and Via2 |
| bias pins | the stretch of the Metal3 track over the cell's bias contact (the rest is LEF OBS) | only cells whose devices use bias have VBN/VBP pins; ties, taps, fills, buffers and C2MOS carry the tracks unpinned |
| input pins | Metal1 pads 0.21 wide at level LI y=2.52, between the bias tracks | as wide as the router's Via1 Metal1 pad (Via1_YX), so a via lands inside the pin |
| select buses (tap multiplexers, PDLs) | Metal3, 0.20 wide, on the router's Metal3 tracks: four below VBN (y=0.42, 0.84, 1.26, 1.68) for the nMOS halves of the TG gates, four above VBP (y=3.36, 3.78, 4.20, 4.62) for the pMOS halves; a Metal2 riser in the cell's lead-in (left end) joins a net's two buses; the upper bus is the select pin | eight tracks hold two select bits; a gate half reaches its bus with a Metal1 stub over its own gate, Via1, a Metal2 pad and Via2 ([docs/tap_mux.md](docs/tap_mux.md)) |
| output bus (PDLs) | Metal3 on LI (y=2.52), between the bias tracks | joins the TG stacks' outputs (Metal2 risers) to the output buffer |
| NWell / pSD edge | y=2.52 | NW.c/NW.d and pSD.i/pSD.j both met with margin |
| nMOS Activ | top at 1.88, width up to 1.265 | the starve-gate pads on LN keep Cnt.e / Gat.d |
| pMOS Activ | bottom at 3.16, width up to 1.34 | |
| tap pitch | taps at most 30 um apart in a row | LU.a / LU.b allow 20 um to a tie |

Why this height: a differential stage needs one nMOS row, one pMOS row, two bias
tracks and an input-pin level between them, and output straps that run straight
from nMOS to pMOS drain.  Twelve tracks give 1.27 um / 1.34 um of device width per
finger and room for the three middle levels (LN, LI, LP) at the 0.42 track pitch.

Cells are **tapless**; `ct_tap` carries the substrate tie under VSS and the NWell
tie under VDD.  Every cell, tap and fill included, carries the rails and both bias
tracks across its full width.

## Cells

| cell | what | status |
|---|---|---|
| `ct_csinv_x1` | differential current-starved inverter stage: A->ZN, AN->Z, bias VBN/VBP; **template v2** | all checks pass, in the kit's rows (kit-abutment arrays, mixed block); sized on v2 for 400 ps at 10 fF (v1's 300 ps is out of reach in the 3.78 um row: fastest drawable 373 ps) |
| `ct_csinv_x2`, `ct_csinv_x4` | the same stage with 2 / 4 starved fingers per device; **template v2** | all checks pass, in the kit's rows; sized on v2 for 250 / 170 ps (fastest drawable 225 / 154 ps; v1 had 200 / 145) |
| `ct_c2mos_x1`, `ct_c2mos_x2` | differential C2MOS latch stage: transparent while CLK = 1, holds while CLK = 0 (bias unused) | all checks pass |
| `ct_dly200_x1`, `ct_dly400_x1` | quiet hold-fix delays A->Z ([docs/quiet_holdfix.md](docs/quiet_holdfix.md)): a small input stage (dly200: plain; dly400: starved, bias VBN/VBP) and a weak long-channel output inverter, no bias on the output | all checks pass; every quiet target met at typ and slow: 201.8 / 402.1 ps at 10 fF, peak 0.24x / 0.20x the kit dlygate4sd2 / sd3, energy 0.41x / 0.32x, area 1.00x / 1.19x |
| `ct_dly{100,800}_x1`, `ct_dly{100,200,400,800}_x2` | hold-fix delays A->Z: starved differential chains, output inverter, bias VBN/VBP | all checks pass; quiet targets not met (rows of the not-met list; issue "Quiet hold-fix cells (2 of 2)"); sized for delay by the loop (`reports/size_<cell>.md`) at 10 fF: dly100_x2 101 ps, dly200_x2 204 ps, dly400_x2 401 ps, dly800 824 / 815 ps; dly100_x1 cannot reach 100 ps (fastest drawable point 110.7 ps), kept at 123 ps |
| `ct_se2diff_x{1,2,4}`, `ct_diff2se_x{1,2,4}` | slew-limited buffers A->Z,ZN and A,AN->Z (bias unused) | all checks pass |
| `ct_tgmux2_x1`, `ct_tgmux4_x1` | transmission-gate tap multiplexers, differential data: Z = D<code>, ZN = D<code>N; selects S0/S0B (S1/S1B) as complementary pins, static (no Liberty arcs from them); not break-before-make (model 'x' while S<i> = S<i>B) | all checks pass |
| `ct_tgmux8_x1` | 8:1 of the same kind, 36.96 um: two 4:1 groups (S0, S1) and a 2:1 section (S2) in one cell; code = 4*S2 + 2*S1 + S0 | all checks pass |
| `ct_pdl2_x1` | 2-bit programmable delay line A->Z: starved chain tapped every 2 stages, one TG stack per tap onto a Metal3 bus, two-inverter output buffer; bias VBN/VBP; selects S0/S0B, S1/S1B | all checks pass; monotonic at typ and slow (`mono`) |
| `ct_pdl3_x1` | 3-bit programmable delay line A->Z, 48.48 um: the 2-bit line (S0, S1), a tie, a 1-bit coarse line (S2, taps 10 stages apart) in one cell; code = 4*S2 + 2*S1 + S0 | all checks pass; monotonic at typ and slow, max abs DNL 0.40 LSB at typ (`mono`) |
| `ct_tieh`, `ct_tiel` | tie-high / tie-low (no gate on a rail); **template v2** | all checks pass, in the kit's rows |
| `ct_tap` | v1 only: substrate + NWell tie, 2 sites; also the row endcap (v2 cells carry their own ties) | all checks pass |
| `ct_fill_1`, `ct_fill_2`, `ct_fill_4` | v1 only: fill, 1/2/4 sites | all checks pass |
| `ct_fill2_1`, `ct_fill2_2`, `ct_fill2_4` | **template v2** fill, 1/2/4 sites, with the frame's ties (the fill and tap of rows of our site alone; mixed rows take the kit's fills) | all checks pass |

The tap multiplexers and the PDL (issue 4): design, select wiring and stick
compiler additions in [docs/tap_mux.md](docs/tap_mux.md).

The delay-stage family (issue 3): design, stick-compiler additions, sizes and
measured delays in [docs/delay_stages.md](docs/delay_stages.md).

The quiet hold-fix cells (issue 13): why a weak output, the two topologies,
the delay at 2 / 10 / 50 fF beside the kit's, the stick compiler's narrow and
long devices, in [docs/quiet_holdfix.md](docs/quiet_holdfix.md).

## Using the library in an ORFS design

The lines a user adds to a design's `config.mk` (platform `ihp-sg13g2`; the v2
cells sit in the kit's rows; checked through ORFS `finish` with route, kit DRC
and kit LVS clean, [docs/mixed_block.md](docs/mixed_block.md)):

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

with `bias.tcl` holding `set_dont_touch [get_nets {VBN VBP}]` (the design's
bias nets).  `ADDITIONAL_GDS` needs `make gds` (GDS is built, never committed).
The platform reads no `ADDITIONAL_LIBS`: give the three corner variables.

## How a cell is made

1. `creeptune/cells/__init__.py` lists the cells (pins, kind, Verilog function);
   sizes (um) are in `creeptune/cells/sizes.json`.
2. `creeptune/schematics.py`: the hand-written hdl21 schematic of each family;
   `creeptune/netlist_export.py` writes the CDL (`M` devices, for the kit LVS) and
   the SPICE (`X` devices, for ngspice).
3. `creeptune/cells/<family>.py`: the stick diagram (plain data: columns of the
   nMOS and pMOS rows, gate nets, diffusion nets, wires on named levels);
   `creeptune/sticks.py` compiles any stick diagram into `klayout.db` geometry
   with Metal1/Metal2 pin shapes (datatype 2) and labels (datatype 25).  Same
   input, same bytes.  A cell wider than the latch-up distance is several
   sticks side by side (`sticks.Sections`, e.g. `ct_pdl3_x1`: section | tie |
   section), still one cell and one LEF macro; a part may be mirrored
   (`ct_tgmux8_x1`: group | final section | the group mirrored) and its buses
   and Metal2 bars may run to its edge to join the next part's.

## Sign-off checks (`make test`)

* **DRC**: the kit's `run_drc.py --no_density` with the extra rules on; zero errors
  required.  v1: `ct_tap` alone; every other v1 cell between two taps 30 um apart
  (filled with fill cells; a cell wider than that, with its own tie, between
  two abutting taps); an abutment array in which every ordered pair of v1
  cells sits side by side, in N and FS rows sharing rails.  v2: each cell
  between two kit `sg13g2_inv_1` (`creeptune/kitarrays.py`), and the
  **kit-abutment arrays**: every v2 cell beside `sg13g2_fill_1`,
  `sg13g2_decap_4`, `sg13g2_inv_1`, `sg13g2_dfrbpq_1` and `sg13g2_tiehi` on
  both sides, in N, FN, FS and S, under and over kit rows sharing the rails
  (the kit's GDS is instanced into `build/` only).  The cells' contexts run
  together, flat, on one **DRC sheet** (each context 50 um from the next,
  more than twice the latch-up rules' 20 um; every marker goes to the
  context that holds it, one marker outside all of them fails the step):
  the deck's fixed cost (~7 s of a small cell's ~8 s) is paid once, 14 s
  for the 33 contexts instead of ~500 s.  The arrays run one by one.
* **LVS**: the kit's `run_lvs.py` against the hand-written CDL, verdict read from
  the log.  v1 logic and tie cells are tapless, so their bulks connect only through a
  tap: LVS runs on the cell between its taps (the DRC context, flattened).  Tap
  and fill cells have no devices (the kit extractor writes an empty netlist for
  them); they are checked inside every other cell's context.  A v2 cell carries
  its own ties: LVS (and kpex) run on the cell alone.
* **Extraction + simulation**: klayout-pex 2.5D (CC) with the CDL; the step fails
  when kpex's own LVS does not match.  ngspice on the extracted netlist at typ
  (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C): every input vector's
  outputs within 10 % of the rail the Verilog function gives.  Ties: output within
  5 % of its rail.  Tap and fill: all pins at DC, |I(VDD)| < 1 nA.
* **Bias**: stated operating bias, both starve devices at |Vgs| = 0.70 V:
  VBN = 0.70 V, VBP = VDD - 0.70 V (typ 0.50 V, slow 0.38 V, fast 0.62 V).
* **Monotonicity** (`mono`, PDL cells): the A->Z delay of every tap code on the
  extracted netlist (kit inv_1 driver, 10 fF, stated bias) at typ and slow, output
  rising and falling, must increase strictly with the code; delay, step, DNL and
  INL per code in `build/reports/mono_<cell>.md`, plot in `png/mono_<cell>.png`.
* **XOR**: Activ, GatPoly and Metal1 of each cell against every kit cell (also
  mirrored): no cell may equal a kit cell.
* **Views**: LEF, Verilog and CDL regenerated and compared byte for byte with
  `views/` ([docs/views.md](docs/views.md)); every LEF pin lies on its GDS pin
  shape; Liberty regenerated and compared (structure exact, numbers within 1 %),
  one arc per cell re-simulated within 10 %, OpenSTA reads every Liberty
  ([docs/liberty.md](docs/liberty.md); each arc's points run as two batches of
  transients, the step rule applied only around the output edges).  `make views` / `make liberty-update`
  rewrite the committed views after a cell changes; `make liberty-cells
  CELLS=a,b` re-characterises only those cells and splices their groups into
  `views/lib` (a cell's groups come from its own simulations only, so the
  result equals a full run's, which `make test` checks).
* **Block** (`make block`): OpenROAD places and routes `tests/cases/block.v`
  (every v1 row cell; taps from `tapcell`, fills from `filler_placement`, Metal1
  rails plus Metal4 straps, bias nets routed as dont_touch signal nets, one
  thread); our GDS merged into the routed DEF passes the kit DRC, and a flat kit
  LVS against OpenROAD's `write_cdl` plus our CDL (flat, because tapless cells
  reach VDD/VSS bulk only through the taps).  Results in `build/results/block.json`.
* **Mixed block** (`make mixblock`, [docs/mixed_block.md](docs/mixed_block.md)):
  kit flip-flops and inverters driving every v2 cell (`tests/cases/mixed_block.v`,
  bias from ports, SDC values from `spec.MIXED_BLOCK`), placed by OpenROAD on
  rows of both sites that `initialize_floorplan` makes itself (no hand-made
  floorplan, no tap cells; Metal1/3/5 tracks on 0.42, bias nets dont_touch,
  the kit's fills); the routed DEF must hold a row where our cells and the
  kit's interleave (read from the DEF), 0 router violations, the merged GDS
  (ours and the kit's) clean in kit DRC and matching in kit LVS.
* **Quietness beside the kit** (`python -m creeptune.kitcompare --test`): the
  hold-fix and buffer targets of `creeptune/spec.py` (see
  [below](#quietness-beside-the-kit)); a miss is listed in the not-met list,
  printed last; a target without a verdict fails the step.
* **Damaged copies** (`tests/test_damage.py`): built at run time from the real
  sources, each must be caught: a Metal1 spacing cut (DRC), the only contact of a
  gate removed (LVS, extraction+simulation), inputs A/AN swapped (LVS and
  simulation vs Verilog), an inner node cut (LVS), the bias contact removed (LVS,
  simulation); on the PDL, select bits S0/S1 swapped (LVS and the monotonicity
  check on the copy's own extraction) and the bias contact removed; a LEF pin
  moved 1 um off its shape (the LEF-vs-GDS check); a Liberty cell_rise table
  halved (the re-simulation check).  The copies run in parallel with the
  other unit tests (each saves its verdict); all nine rows in one table,
  `build/reports/damage.md`, printed at the end of the test run; the suite
  fails if any copy passes.
* **Unit tests** (`make unit`): pytest with pytest-xdist, one worker per core of
  the process's affinity, each pinned to its own core (the tools a test starts
  then run one at a time), the longest tests first (`tests/conftest.py`).

## Quietness beside the kit

The quiet targets live in one place, `creeptune/spec.py` (plain data and pure
functions that the kit comparison uses and the sizing loop can import):

* **Hold-fix cells** `ct_dly<N>_x<d>`, at typ and slow, x1 cells loaded with
  10 fF and x2 cells with 20 fF (the kit cell measured at the same load):
  * delay (mean of the rise and fall 50 % delays) within +-5 % of N ps at typ;
  * peak |I| on **each** of VDD and VSS <= max(0.25 x the kit answer's peak on
    the same rail, 1.3 x the physical floor C*VDD/(2*delay)), with C the load,
    VDD the corner's supply (typ 1.20 V, slow 1.08 V, `sim.CORNERS`) and delay
    the cell's own at that corner and load;
  * energy per output transition <= 1.0 x the kit answer;
  * area <= 1.5 x the kit answer.

  The **kit answer** for N: the one of `sg13g2_dlygate4sd1_1`, `sd2_1`, `sd3_1`
  whose typ delay at the cell's load is nearest N; when N is beyond 1.5 x the
  sd3 delay, a chain of k = round(N / d(sd3)) sd3 cells (peak of one; delay,
  energy and area k times).  Delays at 2 fF and 50 fF are reported beside the
  kit answer's (information, no target).
* **Buffers** `ct_se2diff_x*`, `ct_diff2se_x*`: peak max(|I(VDD)|, |I(VSS)|)
  <= 0.5 x that of the kit buffer (`sg13g2_buf_1/2/4/8`) of nearest typ delay
  at 10 fF, at typ and slow.

The bench (`creeptune/kitcompare.py`): extracted netlists on both sides (kit
cells extracted from the kit GDS with kpex into `build/kit/`; a failed
extraction is an error), driven by a kit inv_1, stated bias.  `make test` runs
it as `python -m creeptune.kitcompare --test` (typ and slow, the loads above)
and writes `build/reports/kit_compare.md` (every limit with its arithmetic,
every measurement), `kit_compare.json` and `png/peak_vs_kit.png`; it never
rewrites committed files.  `make kit-compare` runs the same plus the fast
corner and the csinv stages (information) and rewrites the committed summary
[reports/kit_compare.md](reports/kit_compare.md).

## The not-met list

`build/reports/unmet.md` (and `unmet.json`), written by the kit comparison and
printed at the very end of `make test`, lists everything of the brief not met
or not built, in two tables.  The first has one row per target **not met** --
cell (or `CI`), target, corner, measured value, limit, and the arithmetic of
the limit (e.g. `at 10 fF: 1.3 x 10 fF x 1.20 V / (2 x 200.0 ps) = 39.0 uA;
0.25 x 195.5 uA (sg13g2_dlygate4sd2_1 VSS) = 48.9 uA; limit 48.9 uA`: the
floor first, then the kit-bound value, the larger is the limit): the quiet
targets, then the CI budget row (the budget and its last measured value, with
the commit and machine it was measured on, are in `creeptune/spec.py`; update
that value after a new clean-clone run).  The second has every row of
`spec.NOT_BUILT`: the parts of the brief not built yet (release 2's BiCMOS
push-pull stage on npn13G2 and the Monte Carlo delay spread; cells in the
kit's rows, template v2) and the known faults of the Liberty views (issue 20:
multi-output power booked twice, the TG mux pin capacitance, leakage with the
shunt, the C2MOS CLK power, limits against the tables, fF units), each with
its reason and issue.  The list is empty only when every target is met and
the whole brief is built, and then says so.  A row leaves it when its work
lands and its check passes: `tests/test_unmet.py` ties each row it can to a
fact of the committed files (the kit's CoreSite against `template.py`, the
units, limits, TG mux pin capacitances and C2MOS clock power of `views/lib`,
the leakage deck's `rshunt`, npn13G2 in the cells, a mismatch model section
in a step) and fails both when a row outlives its fact and when a row is gone
while its fact is there.  A met target is not listed; the full list of
verdicts, met or not, is in `build/reports/kit_compare.md`.  A listed row does
not fail `make test`; a target that gets no verdict at all (a bench that did
not run, a missing cell, extracted netlist or layout, a NaN) fails the
kit-compare step with an error naming the cell and the step, and `unmet.md`
then says "NO LIST".

## CI

`.ci/run` = `make venvs` + `make test`; every step of `make test` prints
`== time <step>: <s> s`, and `.ci/run` prints them all again at the end with
the total.  `make bench-ci [BASE=rev]` runs this commit's `.ci/run` and a base
commit's on clean clones, 2 cores each (`taskset`), side by side when the
machine has 4 or more cores, and writes the ratio of the totals to
`reports/bench_ci.md` (a ratio, not a timed test).

The 60-minute budget on 2 cores was **met by 9256814** and is **not met by
the commits after it**.  `make bench-ci` on 2026-12-17 ran 9256814 and b1dc034
side by side (clean clones, empty HOME, 2 cores each): **3390 s** (56.5 min,
exit 0) against b1dc034's run, which stopped after 3640 s at its
`liberty-check` (a wrong operating point, fixed since: see below).
238721e then took every delay bench's operating point by gmin stepping (the
numbers no longer depend on kpex's node numbering): its clean-clone run on
2 cores spent 3059 s in `liberty-check` (2211 s on 9256814) and stopped there
on a leakage compare miss (the leakage bench now uses the same operating
point).  `creeptune/spec.py` keeps the budget and that measurement, 4085 s
(3506 s measured + 579 s for the later steps as measured on 9256814), so
the not-met list has its CI row again; `reports/bench_ci.md` has the ratio.

| step (2 cores) | b1dc034 | 9256814 | 238721e |
|---|---:|---:|---:|
| venvs | 79 s | 77 s | 52 s |
| netlist + gds | 30 s | 32 s | 18 s |
| drc | 359 s | 127 s | 82 s |
| lvs | 58 s | 65 s | 46 s |
| pex | 125 s | 130 s | 106 s |
| sim | 114 s | 115 s | 95 s |
| mono | 51 s | 54 s | 46 s |
| xor + views-check | 1 s | 1 s | 2 s |
| liberty-check (generation, compare, resim, OpenSTA) | 2823 s (failed) | 2211 s (generation 2113 s) | 3059 s (failed) |
| unit (345 tests, damage suite) | - | 309 s | - |
| block / mixblock / kit-compare / report | - | 58 / 35 / 169 / 7 s | - |
| **total** | (3640 s, stopped) | **3390 s** | (3506 s, stopped) |

The Liberty step is still two thirds of it.

What the Liberty characterisation costs (`make liberty`, 975 tasks, 6 cores,
the same extracted netlists, 2026-12-17; user CPU seconds of the whole step):

| commit | CPU | ct_pdl3_x1 | ct_tgmux8_x1 | ct_pdl2_x1 | ct_tgmux4_x1 |
|---|---:|---:|---:|---:|---:|
| b1dc034 | 6783 s | 2999 s | 1568 s | 529 s | 417 s |
| 9256814 | 5246 s (-23 %) | 2281 s | 1201 s | 414 s | 324 s |
| 238721e (8 cores) | 3875 s | 1638 s | 958 s | 318 s | 243 s |

(per-cell figures: the step's own summary, seconds of simulation.  The last
row ran on 8 cores of an otherwise idle machine, with the operating point by
gmin stepping: not comparable with the 6-core rows, whose machine had two
more cores busy.  One batch of `ct_pdl2_x1` at fast, alone on a core: 21 s
with the gmin-stepping operating point, 32 s without.)  What
changed, each measured before it went in:

- **A batch kept the previous point's breakpoints.**  ngspice's `alter`
  takes a vector of at most ~1000 numbers; a point with more fine-span
  corners got "alter: too many args", ran with the previous point's
  breakpoints, failed its sampling check and was redone alone at the fine
  step everywhere (188 batch processes; 116 of the 600 `ct_pdl3_x1` points).
  The corners now go to several breakpoint sources of at most 400 each, and
  an `alter` error fails the run (`sim.FineSpans`).
- **The input-side ("lead") span** is sampled at the point's step but with
  at most 150 gaps, and not at all once that gap reaches the cap: a 1 ns
  ramp took 6x the run's other points (`ct_pdl3_x1` at fast: 15.4 s against
  2.5 s, delays within 0.01 %).  Against a 0.5 ps step at 0.06-0.4 ns
  slews (se2diff_x2/x4, dly100_x1, diff2se_x1, c2mos_x1 at fast) within
  0.09 %; without the span 0.25 %.
- **A lead span overlapping its output span is merged with it** (two
  interleaved breakpoint grids doubled the points of a TG multiplexer's runs).
- **Edges planned from a reference arc**: a PDL's codes and a multiplexer's
  data inputs plan their output-edge spans from the first arc to the same
  output (its run at the same point, shifted by the pilots' differences):
  3 / 9 / 2 ps plan error on `ct_pdl3_x1` / `ct_pdl2_x1` / `ct_tgmux8_x1`
  against up to 40 / 47 / 119 ps from the pilots alone, so the spans are
  narrower.

- **The delay bench's operating point by gmin stepping** (`.option
  noopiter`): the default path left floating TG-stack nodes of `ct_pdl3_x1`
  at slow up to 2.0 V, where they landed with the extraction's node
  numbering, so one code's first-edge energy moved by up to 1.6 % between
  two extractions of the same layout (b1dc034's bench-ci run failed its
  compare on it); now within 0.01 %.  The leakage bench redoes a state whose
  VDD source takes current in the same way (`ct_pdl3_x1` at slow read
  -1.6e8 pW in that run).

Tried and not taken: a pass network's window from the output's settling
time (`ct_tgmux4_x1` fall delays moved 1.4 %: its TG stacks' inner nodes
settle for nanoseconds after the output); a 20 ps step cap on the PDLs
(delays +0.13 %, energies +0.2 % against the reference); PDL codes derived
from code 0 plus the pilots' offsets (transitions off by up to 1.1 %); a
source forcing steps through ngspice's truncation-error control (irregular
step sizes).  The regenerated tables are within 0.85 % of the previous
ones (`liberty-check`'s compare: 1 %).  `reports/liberty_accuracy.md` gives
24 points against a uniform 0.5 ps step (four of them on arcs planned from a
reference): delays within 0.16 %, transitions 0.12 %, internal energy 0.38 %
but for one point, `ct_c2mos_x1` AN->Z at typ, 0.02 ns, 50 fF, +0.81 %: a
point whose output is slow enough for the 10 ps cap everywhere, so no span
samples its fast first stage (the same value at b1dc034).

## Sizing loop


`make size CELL=ct_csinv_x1 TARGET=300p` re-sizes a cell with scipy's
differential evolution on a grid-snapped space; every candidate is regenerated
(hdl21 netlist, stick layout), passes kit DRC and LVS (else infeasible),
is extracted with klayout-pex and simulated at typ and slow.  It writes the sizes
back to `creeptune/cells/sizes.json` and a report to `reports/size_<cell>.md`;
`make bench-size` measures it (`reports/bench_size.md`).

A hold-fix cell (`ct_dly<N>_x<d>`) is sized at its spec load (10 fF x1, 20 fF
x2) against the quiet targets of `creeptune/spec.py`: inside the delay window
a target missed costs more than anything met, then the worst peak / limit,
energy, area; `--polish N` adds a grid pattern search after DE
([docs/quiet_holdfix.md](docs/quiet_holdfix.md)).  Other families are sized
against their starting point (peak, energy, area).

Every hold-fix and stage cell has been through the loop (`reports/size_<cell>.md`,
target and reasoning in each): csinv_x1 300 ps, csinv_x2 200 ps and csinv_x4
145 ps (the sized x1 at 10/N fF), c2mos_x1 120 ps, c2mos_x2 80 ps, dly<N> N ps
(ct_dly200_x1 and ct_dly400_x1 against the quiet targets, the other six before
them, for delay only).  The starved hold-fix finger count is a free integer
parameter (1..6); c2mos has BOUNDS.  ct_dly100_x1 cannot reach 100 ps (fastest
drawable point 110.7 ps; sizes kept): a row of the not-met list.

## Reading the reports

`build/reports/summary.md` has one row per cell with each check's verdict (DRC
with its context and error count by rule), then the stage delays measured on the
extracted netlist: driven by a kit `sg13g2_inv_1`, 10 fF load, stated bias:
propagation delay (50 %), output transition (20-80 %), energy from VDD per edge,
peak supply current on VDD and VSS, and peak dI/dt (over a 2 ps window).
`build/reports/results.json` holds every number; `build/reports/png/` a picture
of each cell's layout (kit colours) and the template.  Per-step, per-cell raw
results are in `build/results/<step>/<cell>.json`, tool logs under `build/runs/`.

## Layout of the repository

```
creeptune/        kit.py template.py sticks.py layout.py arrays.py
                  cells/ (families, sizes.json)  schematics.py netlist_export.py
                  checks/ (drc lvs pex xor lefcheck resim libsta mono libref)  sim.py  flow.py
                  report.py render.py damage.py block.py size.py views/
                  spec.py (targets, CI budget, what is not built) kitcompare.py unmet.py
                  bench_ci.py (make bench-ci)
openroad/         block.tcl tracks.tcl (the OpenROAD script of the test block)
tests/            unit tests (conftest.py: pytest-xdist workers); tests/cases/ our own inputs,
                  tests/fixtures/ taken from elsewhere
reports/          committed short reports (kit comparison, sizing runs, CI benchmark, Liberty accuracy)
views/            committed LEF, Liberty, Verilog, CDL
docs/references/  the reference documents the project came from (copied, with INDEX.md)
```
