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
| typ | rise | 1163 | 1508 | 1672 | 1938 | 258 | 0.37 | 0.34 |
| typ | fall | 955 | 1265 | 1443 | 1693 | 246 | 0.28 | 0.26 |
| slow | rise | 1539 | 1992 | 2228 | 2583 | 348 | 0.32 | 0.30 |
| slow | fall | 1272 | 1679 | 1925 | 2259 | 329 | 0.25 | 0.24 |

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

## Not built yet

* **3-bit PDL and 8:1 multiplexer.**  Three bits need six select nets, twelve
  buses with this wiring; a row holds eight Metal3 select tracks.  The plan:
  a coarse/fine PDL3 (a 1-bit coarse section, taps 8 stages apart, whose
  select buses sit at the other end of the row from the fine 2-bit section's,
  with a lead-in at each end) and an 8:1 multiplexer of two 4:1 groups and a
  final 1-bit stage laid out the same way.  A PDL3 is wider than the 30 um tap
  pitch, so it also needs ties inside the cell (LU.a / LU.b), which the stick
  compiler does not draw yet.
