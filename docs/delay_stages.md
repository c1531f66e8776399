# The delay-stage family (issue 3)

Cells: `ct_csinv_x2/x4` (current-starved differential stages), `ct_c2mos_x1/x2`
(differential C2MOS latch stages), `ct_dly{100,200,400,800}_x{1,2}` (hold-fix
delays), `ct_se2diff_x{1,2,4}` and `ct_diff2se_x{1,2,4}` (slew-limited buffers).
Sizes (um) are in `creeptune/cells/sizes.json`; schematics are hand-written in
`creeptune/schematics.py`; sticks in `creeptune/cells/{csinv,c2mos,holdfix,se2diff,diff2se}.py`
with the shared chain builder `creeptune/cells/builder.py`.

## Stick compiler additions (`creeptune/sticks.py`, `creeptune/template.py`)

The stick compiler routes with one Metal1 layer: an output strap (nMOS drain to
pMOS drain, straight through the middle) is a wall for Metal1, a same-net gate
line is a wall for poly.  Fingers and chains need both walls crossed, so:

* **`Bridge(level, net, c0, c1)`**: a GatPoly bar, Gat.a high, joining the poly
  of gate columns c0..c1 under Metal1 straps.  On LI it also passes split gates
  (their halves stop at the LN / LP pads, 0.205 um = more than Gat.b away).  It
  may not cross poly of another net (a stick error, not a layout).
* **Poly-only levels BN / BP** (`template.POLY_LEVELS`): N_TOP + Gat.d + Gat.a/2
  and P_BOT - Gat.d - Gat.a/2 (2.015 / 3.025 um).  They join the nMOS or pMOS
  halves of split gates (the C2MOS clocks) without touching a Metal1 level.
* **`Gate(..., cont=False / n_cont / p_cont)`**: a gate (half) without pad and
  contact, its poly only reaching its level, joined by a bridge; split-gate
  pads may sit on LI (a clock pin) when the other half stays Gat.b away.
* **`Wire(..., thin=True)`**: a Metal1 bar M1.a high (M1.c = 0 along it); a
  contact on it gets a cap of full height (M1.c1 endcaps).  A thin bar on LI
  keeps M1.b from bars and caps on LN and LP, so it can run over a stage's
  starve gates and supply columns.  A bias bar (it holds a Via1) cannot be thin.
* **`Jump(net, level)`**: a contacted poly pad in a diffusion break (not used by
  the cells in the end; kept with its checks).
* **Diffusion breaks**: two diffusion columns side by side (Activ Act.b apart).
* **Width steps**: an uncontacted diffusion shared by devices of different width
  (a starve device wider than its input device) is drawn with the wider Activ
  ending Act.c past its own gate and the narrower one running to the wider gate;
  the gap is widened to Act.c + Gat.d when needed.  At a contacted diffusion the
  wider Activ stops Gat.d short of the narrower gate's poly.  (The sizing loop's
  `TIED` rule for csinv is no longer needed by the compiler.)
* **Strap clearance**: a diffusion strap that stays in its row moves its contacts
  away from middle Metal1 of other nets (bias bars on LN / LP, lone pins) to keep
  M1.b; a row too narrow for that is a stick error (devices beside a supply
  column that carries a bias bar need W >= 0.37 um).
* **Short checks**: a bar, cap or pin of one net over a strap or bar of another
  net is a stick error.
* **pMOS Activ edge** (`template.P_ACT_EDGE` = pSD.c): the cell's own pSD must
  enclose its pMOS Activ, since a neighbouring tap has no pSD over its NWell tie
  (found by the abutment array: pSD.c at tap | cell).

Existing cells (csinv_x1, ties, tap, fills) compile to the same bytes as before.
`arrays.abutment_array` now pads every row with fill to one length, as a placer
fills its rows: ragged row ends put the closing taps' pSD corners diagonally
against each other across the shared rail (pSD.a / pSD.b), which no tapcell
placement does.

## Current-starved stages x2, x4 (`ct_csinv_x2`, `ct_csinv_x4`)

Each half (A -> ZN, AN -> Z) is `fingers` parallel starved stacks, folded so
fingers share their output or supply diffusion:

    S VB h1n0 A ZN A h1n1 VB S VB h2n0 AN Z AN h2n1 VB S          (x2)

Every finger is its own series stack with its own inner node (the schematic says
so, one stack per finger).  Per finger: the committed x1 sizes (wn 0.5, wp 0.8,
wns 0.5, wps 0.8, L 0.13); x2 = 2, x4 = 4 fingers.  In x4 the two output straps
of a half are joined by a thin bar on LI over the poly-only gates, the gates by
one poly bridge on LI under the straps and through the starve gates.

## C2MOS stages (`ct_c2mos_x1`, `ct_c2mos_x2`)

Per half a clocked inverter: pMOS (CLKB) at VDD over pMOS (input) over the
output, nMOS (input) over nMOS (CLK) at VSS: A -> ZN, AN -> Z.  Pins A AN CLK
CLKB Z ZN VDD VSS.  **Transparent while CLK = 1 (CLKB = 0); holds while CLK = 0**
(dynamic: no keeper).  Verilog model (the `verilog` body of the cell, written by
the Verilog view):

    reg z_q, zn_q;
    always @* if (CLK) begin z_q = ~AN; zn_q = ~A; end  // holds while CLK = 0
    assign Z = z_q;
    assign ZN = zn_q;

The bias tracks pass over the cell and no device uses them: VBN/VBP are
pass-through pins for as long as every cell of the library carries bias pins,
and none under the rule that bias pins belong only to cells whose devices use
them (the buffers below alike).

    ZN | A | n1 p1 | CLK/CLKB | VSS VDD | CLK/CLKB | n2 p2 | AN | Z

The clock gates are split: the left clock column has its CLK pad on LI (the CLK
pin) and its CLKB half poly-only on BP; the right one the CLKB pad on LI (the
CLKB pin) and its CLK half poly-only on BN; bridges on BN (CLK) and BP (CLKB)
join them.  So CLK and CLKB are lone Metal1 pins on LI like A and AN, and no
clock pad sits on LN / LP under a bias track.  x1: wn 0.4, wp 0.65 (input and
clock devices); **x2 is the same stick at twice the widths** (0.8 / 1.3): a
finger fold puts an output strap between the clock gates of the two fingers,
which only Metal2 could cross.

**Sequential check** (`sim.seq_check`, run by the flow's sim step for kind
`latch`): one transient per corner; per data vector v (all four of A, AN):
CLK = 1 for 2 ns, then every output must be within 10 % of VDD of the model's
rail (transparency); CLK falls, 100 ps later every data input flips, and after
2 ns every output must still hold the model's value of v (a held 1 at or above
90 % of VDD, a held 0 at or below 10 %).  No load on the outputs (the least
charge, the hardest hold).  The test of the test (tests/test_sim.py): the kit
latch sg13g2_dlhq_1 passes; the same latch with an inverted model fails; an AND
gate declared as a latch passes the track checks and fails the hold checks.

Measured on the extracted netlists: both corners pass.  The floating outputs are
kicked past the rails by the clock and data edges: up to 0.56 V beyond the rail
(typ, unloaded, transient peak), 0.28 V settled at the hold checkpoints (0.10 V
with 10 fF); the value is kept and relaxes towards the rail (slow corner, 125 C:
still 1.18 V / -0.12 V after 100 ns of hold, both x1 and x2).  With a 10 fF load
x1 stays within the symmetric 10 % band; x2 (twice the input-device Miller
capacitance) does not (0.18 V past the rail).

## Hold-fix delays (`ct_dly<N>_x<d>`)

A -> Z, about N ps at typ with 10 fF, at the stated bias (sim.BIAS).  One row,
one stick:

    Q chain (mirrored)              input inverter     P chain
    .. O G n VB S | AN  A  S VB n G O | S VB n G O ..

An input inverter makes AN; two chains of `stages` current-starved stages run
from A (chain P) and from AN (chain Q), so every differential stage switches one
rising and one falling node at once; a plain output inverter (`fo` fingers: x1 =
1, x2 = 2 of wno 0.5 / wpo 0.8) hangs on the chain with an even number of
inversions to Z (P for odd `stages`, Q for even); the other chain's last node
only balances the pair.  The output inverter isolates the starved stages from
the load (the delay hardly moves with it) and is the only unstarved stage.

| cell | stages | fingers | wn / wp | wns / wps |
|---|---|---|---|---|
| dly100_x1, _x2 | 1 | 3 | 0.30 / 0.45 | 1.20 / 1.30 |
| dly200_x1 | 1 | 1 | 0.30 / 0.45 | 0.80 / 1.00 |
| dly200_x2 | 1 | 1 | 0.30 / 0.45 | 1.00 / 1.30 |
| dly400_x1 | 2 | 1 | 0.30 / 0.45 | 0.55 / 0.85 |
| dly400_x2 | 2 | 1 | 0.30 / 0.45 | 0.70 / 1.00 |
| dly800_x1 | 4 | 1 | 0.45 / 0.70 | 0.50 / 0.80 |
| dly800_x2 | 4 | 1 | 0.40 / 0.60 | 0.50 / 0.80 |

All L = 0.13; input inverter 0.4 / 0.6 (a device beside a supply column with a
bias bar needs >= 0.37).  **dly100 reaches 123 ps, not 100**: one starved stage
at |Vgs| = 0.70 V is the floor (3 fingers of the widest starve devices the row
holds; 4 fingers give 116 ps for +15 % peak current; dropping the output
inverter and driving 10 fF from the starved stage is slower).

## Buffers (`ct_se2diff_x<d>`, `ct_diff2se_x<d>`)

No device uses the bias; the tracks pass over (VBN/VBP as for the C2MOS stage).  Output inverters of `fo` fingers
(x1/x2/x4 = 1/2/4 fingers of wn 0.30 / wp 0.55, L 0.13): the narrow fingers
limit the slew (x1 at 10 fF: ~90 ps 20-80 %; x2 at 20 fF and x4 at 40 fF alike).

* `se2diff`: ZN = ~A through one output inverter, Z = A through an input inverter
  (A -> X: 0.5/0.8, 0.9/1.3, 1.2/1.3 for x1/x2/x4) and an equal output inverter.
  The Z / ZN crossing skew is the input inverter's delay (extracted, 10 fF, A rise
  / A fall): x1 24 / 30 ps typ, 31 / 56 ps slow; x2 21 / 33 typ, 29 / 56 slow;
  x4 30 / 54 typ, 43 / 87 slow.
* `diff2se`: A -> XN and AN -> X (equal plain inverters: A and AN see equal
  loads), Z = ~XN = A through the output inverter.  X drives nothing; Z does
  not depend on AN (function Z = A for every input vector).

## Measured (extracted 2.5D, driven by a kit inv_1, 10 fF, stated bias)

Arc A -> Z (C2MOS: transparent, CLK = 1).  Rise / fall name the output edge;
transitions 20-80 %; peak current on the VDD / VSS supply.  All cells: DRC clean
(between taps, and in the abutment array), LVS match, kpex LVS match, logic (or
sequential) check pass at typ and slow, distinct from every kit cell.

| cell | W (um) | typ tpd r/f (ps) | typ trans r/f | typ Ipk VDD/VSS (uA) | slow tpd r/f | slow trans r/f | slow Ipk VDD/VSS |
|---|---|---|---|---|---|---|---|
| `ct_csinv_x2` (v2) | 5.28 | 287/212 | 313/213 | 39/54 | 327/260 | 348/255 | 31/40 |
| `ct_csinv_x4` (v2) | 9.60 | 156/184 | 163/168 | 90/93 | 189/222 | 188/192 | 69/67 |
| `ct_c2mos_x1` | 2.88 | 131/115 | 157/121 | 78/86 | 207/190 | 245/204 | 45/47 |
| `ct_c2mos_x2` | 2.88 | 81/74 | 89/65 | 145/161 | 129/119 | 139/107 | 85/91 |
| `ct_dly100_x1` | 10.08 | 116/131 | 68/61 | 202/199 | 175/193 | 104/98 | 121/122 |
| `ct_dly100_x2` | 10.56 | 111/135 | 44/46 | 286/218 | 163/191 | 65/69 | 176/149 |
| `ct_dly200_x1` | 5.28 | 190/219 | 82/82 | 111/108 | 256/297 | 119/122 | 69/65 |
| `ct_dly200_x2` | 6.24 | 195/231 | 69/75 | 143/128 | 260/311 | 93/105 | 93/82 |
| `ct_dly400_x1` | 8.64 | 398/399 | 97/89 | 102/102 | 529/532 | 133/128 | 62/62 |
| `ct_dly400_x2` | 9.12 | 394/408 | 87/88 | 114/112 | 520/539 | 112/118 | 79/74 |
| `ct_dly800_x1` | 15.36 | 825/823 | 106/95 | 103/99 | 1047/1047 | 141/133 | 60/62 |
| `ct_dly800_x2` | 15.84 | 842/841 | 112/102 | 103/97 | 1065/1065 | 140/132 | 64/67 |
| `ct_se2diff_x1` | 3.36 | 110/110 | 90/86 | 154/139 | 176/182 | 141/146 | 86/78 |
| `ct_se2diff_x2` | 4.32 | 87/89 | 49/47 | 209/194 | 138/146 | 76/80 | 116/109 |
| `ct_se2diff_x4` | 7.20 | 87/99 | 31/34 | 342/301 | 137/161 | 48/55 | 195/164 |
| `ct_diff2se_x1` | 3.36 | 106/107 | 90/86 | 121/125 | 168/177 | 141/146 | 71/71 |
| `ct_diff2se_x2` | 3.84 | 78/82 | 49/47 | 205/199 | 124/134 | 76/80 | 117/106 |
| `ct_diff2se_x4` | 5.28 | 67/84 | 30/33 | 366/307 | 107/135 | 47/55 | 208/167 |

Measured in the working tree of the time (Metal3 bias tracks, 0.21 um input
pins, in progress elsewhere); with the committed Metal2 tracks and 0.16 um pins
every delay and peak current is within 1 %, and dly100 / dly800 / se2diff_x4 /
diff2se_x4 are 0.48 um narrower.

The csinv rows are the template-v2 cells (3.78 um rows, re-sized by the loop
for 250 / 170 ps; `reports/size_ct_csinv_x*.md`), measured by `make` of the
commit that moved them.

The x2 / x4 buffers are measured at the same 10 fF as the rest, so their edges
are faster and their peaks higher than at their rated 20 / 40 fF.
