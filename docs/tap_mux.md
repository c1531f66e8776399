# Tap multiplexers and programmable delay lines (issue 4)

Cells: `ct_tgmux2_x1`, `ct_tgmux4_x1`, `ct_tgmux8_x1` (differential
transmission-gate multiplexers), `ct_pdl2_x1` and `ct_pdl3_x1` (2-bit and 3-bit
programmable delay lines).  Sources:
`creeptune/cells/tgmux.py`, `creeptune/cells/pdl.py` (sticks),
`creeptune/schematics.py` (`tg_path`, `tgmux`, `pdl`, hand-written).

## Decisions

* **Complementary selects are pins** (`S<i>` and `S<i>B`, one pair per bit).
  Making them inside would cost an inverter per bit in every cell; the select
  registers that drive a delay line have both polarities anyway.
* **Not break-before-make.**  While `S<i>` and `S<i>B` are equal (an edge
  skew), the nMOS (both high) or the pMOS (both low) of both branches of that
  bit conduct, so the output briefly sees two data inputs.  The Verilog model
  gives `'x'` in those states (`Cell.care`: `assign Z = (S0^S0B) ? (...) :
  1'bx;`).  The selects are static configuration: the Liberty has no arcs from
  them (`Cell.static`), and the data arcs carry `when` conditions, one per
  select code.
* **TG stacks.**  A data input reaches the output through one transmission
  gate per select bit in series (nMOS on `S<i>` or `S<i>B`, pMOS on the
  complement).  The stack's nMOS chain and pMOS chain share only its two end
  nodes; between two gates each row has its own uncontacted diffusion, so the
  stack needs no contact column in its middle.  A 4:1 path is two gates, a 2:1
  one gate.  Stacks pair up mirrored on a shared output strap.
* **Differential data paths** in the multiplexers: `Z = D<code>`,
  `ZN = D<code>N`, two independent halves side by side.

## Select wiring (stick compiler additions)

Every TG gate is split: nMOS half on one select net with its pad on LN, pMOS
half on the complement with its pad on LP.  A half reaches a **Metal3 select
bus** through a **stub** (`sticks.Gate(n_bus=..., p_bus=...)`): Metal1 from the
pad straight over its own gate (the neighbouring diffusion columns widen to
keep M1.b), Via1, a Metal2 pad of Mn.d area running away from the middle, and
Via2 onto the bus.  nMOS halves use the four buses below the VBN track
(`template.SEL_BELOW`, y = 0.42 .. 1.68), pMOS halves the four above the VBP
track (`SEL_ABOVE`, 3.36 .. 4.62), all on the router's Metal3 tracks.  Each
select net therefore has a bus below and one above; a **Metal2 riser** in the
cell's **lead-in** (free sites at its left end, `Stick.lead`) joins them.  The
upper bus is the net's pin (Metal3, like the bias pins).  Eight tracks hold
two select bits.

Outputs: in the multiplexers the stacks' output straps run through the middle
(pins on Metal1) and a Metal2 bar on LI joins the straps of a half
(`sticks.M2Bar`).  In the PDL the stack's output straps stay in their rows
(`Diff(through=False)`), joined by a Metal2 riser that drops Via2 onto the
**Metal3 bus on LI** (the track between the bias tracks), which carries the
multiplexer node Y to the output buffer's input pad.

## The 2-bit PDL

A chain of single current-starved inverters (the csinv / hold-fix stage,
bias VBN/VBP), tapped every `step` = 2 stages so every tap has the polarity of
A; tap k follows (k+1)*2 stages, so every tap, the first too, is driven by a
starved stage and all taps present the same edge to the multiplexer.  Each tap's
stack sits right after its tap's output strap (the stack's data diffusion is
the stage's output diffusion); the chain continues over the stack on a thin
Metal1 bar on LI (the split gates and the in-row output straps leave LI free).
Y drives two plain inverters to Z.

Measured (extracted, kit inv_1 driver, 10 fF, stated bias), `make test` step
`mono` (`build/reports/mono_ct_pdl2_x1.md`, plot `png/mono_ct_pdl2_x1.png`),
A->Z delay per code 0..3 in ps:

| corner | Z edge | code 0 | 1 | 2 | 3 | LSB | max abs DNL | max abs INL |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| typ | rise | 1163 | 1508 | 1672 | 1938 | 258 | 0.36 | 0.34 |
| typ | fall | 957 | 1267 | 1444 | 1695 | 246 | 0.28 | 0.26 |
| slow | rise | 1539 | 1992 | 2228 | 2583 | 348 | 0.32 | 0.30 |
| slow | fall | 1276 | 1684 | 1929 | 2264 | 329 | 0.25 | 0.24 |

Strictly monotonic at both corners and edges; the goal |DNL| <= 0.5 LSB at typ
is met.  The offset (code 0, about 1 ns at typ) is two stages plus the stack
and buffer: a starved stage drives the multiplexer node Y (four stack outputs
and the Metal3 bus) through two series gates, which is slow.  A first stage
that is not starved, or a smaller Y node, would cut it (not done yet).
The first version tapped A itself as code 0: the fast edge of the driver made
step 0->1 3.4x the others (DNL +0.88 LSB); every tap now follows starved stages.

Damaged copies (`tests/test_damage.py`): S0/S1 swapped in ct_pdl2_x1 is caught
by LVS and by the monotonicity check on the copy's own extraction (codes 1 and
2 trade places); the VBN bias Via1 removed is caught by LVS and by the
extracted simulation.

## The 3-bit PDL

`ct_pdl3_x1` is one cell of three parts side by side (`sticks.Sections`,
compiled as if abutted, one prBoundary, one LEF macro):

    fine section (2-bit line, S0/S1) | tie (3 sites) | coarse section (1-bit line, S2)

* The **fine section** is the 2-bit line above (A -> node F).
* The **coarse section** is the same structure with one select bit: a starved
  chain from F tapped after `step` = 2 and `step + coarse` = 12 stages, one
  1-gate TG stack per tap onto its own Y, a two-inverter buffer -> Z.  Both
  taps follow starved stages (equal edges into the multiplexer).
  Code = S2*4 + S1*2 + S0.
* **Select buses**: each section has its own lead-in (left end) and its own
  buses; they are x-disjoint, so the coarse section's S2/S2B reuse the tracks
  of S0/S0B (`tgmux.tracks(nbits, bit0)`).  Twelve buses never share an x.
* **Tie in the middle**: the cell is 48.48 um wide, wider than the 30 um tap
  pitch and than twice the latch-up distance (LU.a/LU.b 20 um).  The middle
  part is a tie (NWell tie under VDD as in the tap cell; substrate tie under
  VSS), so each section has a tie within reach on one side.  Between taps the
  cell sits as `tap | cell | tap` (no room for fills), checked by the kit DRC.
* **The inner substrate tie is raised**: the tap cell's tie pSD reaches the
  cell edge, which is safe only because tapcell keeps taps of neighbouring rows
  apart.  A tie inside a cell can land anywhere: in the first abutment array
  its pSD met taps and other ties of the next row corner to corner (pSD.a and
  pSD.b, 12 each).  Its pSD now stays pSD.b above the cell edge and pSD.d inside
  the part (`sticks._draw_ties(inner=True)`, 3 sites for pSD.k), so it never
  touches pSD of another row.
* **Abutment array**: a pair sits side by side when the untied span across the
  junction (from the last tie of one to the first tie of the other, plus the
  ties' NW.e inset) is within 2 x LU; the first array, with the pSD extents
  only, had 4 LU.a errors at 39.84 um.  ct_pdl3_x1 beside dly100_x2,
  dly800_x1/x2, pdl2, pdl3 and tgmux4 is listed apart.
* F crosses the tie on a Metal1 bar on LI (`sticks.Link`: from the fine
  buffer's output strap to the coarse section's first gate pad); the compiler
  refuses a link that would pass Metal1 of another net.
* **`coarse` is chosen by measurement** (sizes.json, `coarse`: 10 stages, not
  4 x step = 8): a fine step is two stages *with a TG stack's load on the tap*,
  the coarse stages carry no tap load.  With 8 the step from code 3 to code 4 was
  -12 ps at typ (rise; not monotonic, DNL -1.05 LSB); with 10 it is +180 ps.

Measured (extracted, kit inv_1 driver, 10 fF, stated bias), `make test` step
`mono` (`build/reports/mono_ct_pdl3_x1.md`), A->Z delay per code 0..7 in ps:

| corner | Z edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | LSB | max abs DNL | max abs INL |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typ | rise | 1919 | 2264 | 2428 | 2694 | 2874 | 3219 | 3383 | 3649 | 247 | 0.40 | 0.40 |
| typ | fall | 1614 | 1925 | 2102 | 2353 | 2576 | 2887 | 3064 | 3315 | 243 | 0.28 | 0.28 |
| slow | rise | 2552 | 3005 | 3241 | 3596 | 3838 | 4291 | 4527 | 4883 | 333 | 0.36 | 0.36 |
| slow | fall | 2152 | 2560 | 2806 | 3140 | 3444 | 3852 | 4098 | 4432 | 326 | 0.25 | 0.25 |

Strictly monotonic at both corners and edges; |DNL| <= 0.5 LSB at typ is met.
The uneven fine steps (about 345, 164, 266 ps at typ, rise) repeat in both
halves: they come from the fine section (the same in ct_pdl2_x1), not from the
coarse join.

## The 8:1 multiplexer

`ct_tgmux8_x1` (36.96 um): Z = D<code>, ZN = D<code>N, code = 4*S2 + 2*S1 + S0.
Three select bits need six nets; with a bus below and above for each, twelve
buses, and a row holds eight select tracks.  The cell is three parts
(`sticks.Sections`), the first and last the same 4:1 group:

    lead | D0..D3 -> YA | D0N..D3N -> YAN || lead | YAN g ZN | YA g Z g YB | ZN g YBN || YBN <- D4N..D7N | YB <- D4..D7 | lead
           group A (S0, S1)                        final section (S2)                       group B = group A mirrored

* **Group outputs.**  Inside a group only two horizontal tracks are free on
  LI, Metal2 (the stubs' pads fill Metal2 elsewhere) and Metal3.  The half
  next to the final section keeps its output on the Metal2 bar on LI and runs
  it on to the part edge; the far half's output goes up to Metal3 on LI at its
  last strap and crosses the near half there.  Buses and bars that run on to a
  part edge (`Bus`/`M2Bar` `left_edge`/`right_edge`) join the next part's by
  abutment.
* **Group B is group A mirrored** (`Sections.flip`): its outputs and crossing
  buses meet the final section from the right, and its lead-in ends up at the
  cell's right end, where no output has to pass it.  Labels move with the part
  but are not mirrored.
* **Select tracks.**  Across the final section each of S0, S0B, S1, S1B runs on
  one bus only (S0/S0B above on SEL_ABOVE[3], [2]; S1/S1B below on SEL_BELOW[2],
  [3], `tgmux.CROSS8`); group B's lead-in joins them to its own second buses.
  S2 and S2B use the other four tracks (`TRACKS8_FINAL`).  The select pins are
  group A's upper buses and the final section's upper S2 buses.
* **Final section order.**  YAN (Metal2) must end before YA drops from Metal3
  (the drop needs a Metal2 pad on LI), YBN likewise on the right, and the two
  Metal3 runs may not overlap: the straps must come in the order YAN, YA, YB,
  YBN.  So the Z pair (YA g Z g YB) sits in the middle and ZN has two straps,
  one each side, joined by a Metal2 bar under the S1B bus (y 1.68, clear of the
  S2 stubs' pads and of the LI drops).  S2/S2B reach their upper buses through
  **Metal1 risers** (`sticks.M1Riser`, Via1, a Metal2 pad and Via2 at each end)
  because the YAN Metal2 bar passes the final section's lead-in on LI.
* **Checks.**  DRC (alone, between taps, abutment array) and LVS against the
  hand-written schematic (two 4:1 groups onto YA/YB, YAN/YBN, then a 2:1 on
  S2) passed at the first build.  With 22 inputs the logic test cannot drive
  all 2^22 states: it drives every select code (with complementary selects)
  times all-0, all-1, walking one and walking zero on the 16 data pins
  (`sim.input_states`, 272 DC points per corner); the Liberty's leakage
  states, unateness and `when` sensitisation use the same state set.
