# Tap multiplexers and programmable delay lines (issue 4)

Cells: `ct_tgmux2_x1`, `ct_tgmux4_x1` (differential transmission-gate
multiplexers) and `ct_pdl2_x1` (2-bit programmable delay line).  Sources:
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

## Not built yet

* **8:1 multiplexer.**  Three bits need six select nets, twelve buses with
  this wiring; a row holds eight Metal3 select tracks.  Sections help (two 4:1
  groups, then a final 1-bit section with its own buses), but the four group
  outputs (two per data polarity) must then cross the groups to reach the
  final section, and inside a group only the Metal3 track on LI is free
  (Metal2 between the innermost select buses is taken by the stubs' pads).
