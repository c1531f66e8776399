# Quiet hold-fix cells (issue 13): ct_dly200_x1 and ct_dly400_x1

The kit's `sg13g2_dlygate4sd*` cells end in a strong inverter (0.74/0.13 nMOS,
1.12/0.13 pMOS): whatever the delay chain before it, the output edge is fast
and the rails see 150-200 uA peaks at typ.  Our first hold-fix cells had the
same flaw (starved differential chains, then a strong unstarved output
inverter: 0.57-1.57x the kit's peak).  The quiet cells take their delay
from a **weak output** instead: the load is charged slowly over most of the
delay, so the peak sits near the physical floor.

## Topology (family `quietdly`, `creeptune/cells/quietdly.py`)

Single-ended, two stages, on the differential template (rails, bias tracks,
wells and pin level unchanged; the cell simply does not use the second
chain the template allows):

    input stage                          output stage
    S [VB in0] G(A) N1  |  S G(N1) Z
    small, starved or plain              weak, long nMOS channel, no bias

| | ct_dly200_x1 | ct_dly400_x1 |
|---|---|---|
| input stage | plain inverter, nMOS 0.15/0.13, pMOS 0.25/0.13 | starved inverter: nMOS 0.15/0.13 over a VBN starve 0.63/0.74, pMOS 0.15/0.13 under a VBP starve 0.70/0.74 |
| output stage | nMOS 0.17/0.37, pMOS 0.20/0.13 | nMOS 0.16/0.38, pMOS 0.18/0.17 |
| pins | A, Z (no bias: no device uses it) | A, Z, VBN, VBP |
| width | 6 sites, 2.88 um | 8 sites, 3.84 um |

(W/L in um, from `sizes.json`, chosen by the sizing loop.)

Why this way:

* **The output stage sets the peak.**  Measured on the extracted ct_dly200_x1
  (kit inv_1 driver, 10 fF, typ): the VSS peak of the falling output comes
  183 ps after the input edge, with Z still at 0.99 V -- the output nMOS's
  saturation current at the start of the discharge.  For a given delay the
  lowest peak is a constant current over the whole delay (the floor
  C*VDD/(2*delay)); a device in saturation comes close, a ramped one (slow
  gate edge) does worse (a linear ramp to the same charge at the same time
  needs twice the peak).  So the output device must switch on early and be
  weak: Act.a-wide, long channel.
* **No bias on the output.**  At the slow corner the kit's currents fall by
  about 0.55x; an unbiased output falls the same way (our peak ratio is the
  same at typ and slow, 0.24x / 0.24x for dly200), where a starved output fed
  from the fixed bias falls less (the pre-layout study behind issue 13).
* **A small input stage.**  The driver's fast edge pushes the input's gate
  charge through the cell's own rails (0.5-1 fF at 20-30 ps edges is 20-40 uA),
  so the input devices stay narrow and short; for 200 ps a plain inverter is
  enough.  For 400 ps the input stage also makes delay, without a spike: it
  is starved (VBN/VBP), its current limited however fast the input edge, and
  its slow edge on N1 is absorbed by the weak output (whose short-circuit
  current is small).  A starved input stage cannot reach 200 ps with a quiet
  output: its fastest box corner with a 0.30/0.13 output gives 186 ps at
  85 uA.
* **Two stages are the least area.**  ct_dly200_x1 is exactly the kit sd2's
  area (14.52 um2), ct_dly400_x1 1.19x the sd3's.

The trade the user must know: a weak output makes the delay depend strongly on
the load (typ, kit inv_1 driver, `build/reports/kit_compare.md`):

| cell (kit answer) | 2 fF | 10 fF | 50 fF |
|---|---:|---:|---:|
| ct_dly200_x1 (sg13g2_dlygate4sd2_1) | 94 ps (204) | 202 ps (229) | 732 ps (331) |
| ct_dly400_x1 (sg13g2_dlygate4sd3_1) | 234 ps (390) | 402 ps (423) | 1082 ps (535) |

Use them where the load is known (a hold fix on a short net), as the names
say: N ps at 10 fF.  The Liberty carries the whole table (1-50 fF).

## Against the targets (`creeptune/spec.py`, `make test`)

Extracted netlists, driven by a kit `sg13g2_inv_1`, 10 fF, stated bias;
ratios ours / kit answer; peak per rail (VDD / VSS):

| cell | kit answer | corner | delay ps (kit) | peak ratio VDD / VSS | energy ratio | area ratio |
|---|---|---|---:|---:|---:|---:|
| ct_dly200_x1 | sg13g2_dlygate4sd2_1 | typ | 201.8 (229.1) | 0.24 / 0.24 | 0.41 | 1.00 |
| ct_dly200_x1 | sg13g2_dlygate4sd2_1 | slow | 343.5 (360.6) | 0.24 / 0.24 | 0.41 | 1.00 |
| ct_dly400_x1 | sg13g2_dlygate4sd3_1 | typ | 402.1 (423.0) | 0.19 / 0.20 | 0.32 | 1.19 |
| ct_dly400_x1 | sg13g2_dlygate4sd3_1 | slow | 626.0 (674.6) | 0.18 / 0.20 | 0.33 | 1.19 |

ct_dly200_x1 meets the 0.25x peak limit with 3-6 % to spare: 200 ps with a
10 fF load is close to what a two-stage quiet cell can do (the floor is
39 uA there, the limit 48.5 / 48.9 uA; measured 45.8 / 47.1 uA).

## Stick compiler additions (`creeptune/sticks.py`)

* **Narrow devices**: a contacted diffusion beside a device narrower than its
  contact needs (Cnt.a + 2 Cnt.c = 0.30 um, more under a bias bar: the
  contact keeps M1.b from the bar) gets a widened Activ ("dog-bone") around
  the contact, towards the rail; the column then keeps Gat.d from the field
  poly of a narrow neighbour gate.  Widths down to Act.a (0.15 um).
* **Per-row gate lengths**: `Gate.lp`, the pMOS length when it differs from
  the nMOS one; one poly line, each row at its own length, the step at the
  middle level (off Activ).  The column is as wide as the longer one.
* **Long gates**: an uncontacted diffusion between gates longer than the
  contact pad keeps Gat.b between their own poly edges.
* Existing cells keep their bytes (GDS of all 28 other cells compared).
  `tests/test_quiet_layout.py` draws the family at the corners of its sizing
  box (widths 0.15 um, lengths up to 1.30 um; plain and starved) and runs the
  kit DRC between taps and in an abutment array of the four: zero errors.

## The sizing loop

* The family's free parameters include the output stage (W and L of both
  devices) and, for a plain input stage, its widths and lengths; the box
  depends on the cell (`BOUNDS(cell)`).
* A hold-fix cell is sized against the spec's targets: inside the delay
  window, each target missed costs 1000 plus 1000 x its relative excess; then
  100 x the worst peak / limit, 10 x the worst energy / limit, 1 x area /
  limit; a target met with less than 3 % to spare costs up to 50 (room for
  the next model or extraction change), and 20 per half-window off the target
  delay.
* After differential evolution, a grid pattern search (`--polish N`,
  `make size` gives 24) tunes inside the window, which DE finds but does not
  tune.  `reports/size_ct_dly200_x1.md`, `reports/size_ct_dly400_x1.md`.
