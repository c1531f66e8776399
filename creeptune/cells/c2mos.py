"""Differential C2MOS stage (clocked inverters) ``ct_c2mos_x<d>``.

Each half is a clocked inverter: pMOS gated by CLKB (at VDD) over pMOS gated
by the input, nMOS gated by the input over nMOS gated by CLK (at VSS):
A -> ZN and AN -> Z.  Transparent while CLK = 1 (CLKB = 0): ZN = ~A,
Z = ~AN; while CLK = 0 both halves float and hold (dynamic, no keeper).
Verilog model (CLKB = ~CLK assumed)::

    always @* if (CLK) begin ZN = ~A; Z = ~AN; end

The bias pins VBN/VBP are not used by any device: the bias tracks pass over.

Stick (nMOS row / pMOS row); the clock gates are split, CLK on the nMOS and
CLKB on the pMOS half, each with one contacted pad on LI (a pin) and a poly
bridge on BN (CLK) / BP (CLKB) to the other clock column:

    ZN | A | n1 p1 | CLK/CLKB | VSS VDD | CLK/CLKB | n2 p2 | AN | Z

x2 is the x1 stick with twice the widths (a finger fold would put an output
strap between the clock gates, which only Metal2 could cross).
"""
from __future__ import annotations

from .. import template as T
from ..sticks import Bridge, Diff, Gate, Stick

SIZE_PARAMS = ("wn", "wp", "wnc", "wpc", "l", "lc")

# Free parameters of the sizing loop (creeptune.size), um, on a 0.01 um grid.
# Widths: up to what one finger of the template rows holds (x2 has no finger
# fold, see above, so both drives share the box); from 0.30: at 0.20 the output
# column (ZN/Z) has no room for a contact, 0.30 is drawn clean (DRC, LVS) for
# all four widths.  The clock devices have their own widths: unlike csinv's
# starve devices, unequal widths at the uncontacted n1/p1 diffusion were drawn
# clean (0.30 against 1.26/1.34 both ways).  Lengths: up to 0.30; 0.35 and
# 0.40 break Gat.b at the stick compiler's fixed gate pitch.  The default box
# corners (widths max / lengths min and back) are the fastest and slowest
# points, so there is no EXTREMES; nothing is tied.
BOUNDS = {
    "wn": (0.30, T.WN_MAX), "wp": (0.30, T.WP_MAX),
    "wnc": (0.30, T.WN_MAX), "wpc": (0.30, T.WP_MAX),
    "l": (0.13, 0.30), "lc": (0.13, 0.30),
}


def stick(cell) -> Stick:
    p = cell.params
    ia = Gate("A", "A", wn=p["wn"], wp=p["wp"], l=p["l"])
    ib = Gate("AN", "AN", wn=p["wn"], wp=p["wp"], l=p["l"])
    ck_l = Gate("CLK", "CLKB", wn=p["wnc"], wp=p["wpc"], l=p["lc"],
                n_pad="LI", p_pad="BP", p_cont=False)
    ck_r = Gate("CLK", "CLKB", wn=p["wnc"], wp=p["wpc"], l=p["lc"],
                n_pad="BN", n_cont=False, p_pad="LI")
    cols = [
        Diff("ZN", "ZN"), ia, Diff("n1", "p1", cn=False, cp=False), ck_l,
        Diff("VSS", "VDD"), ck_r, Diff("n2", "p2", cn=False, cp=False), ib,
        Diff("Z", "Z"),
    ]
    bridges = [Bridge("BN", "CLK", 3, 5), Bridge("BP", "CLKB", 3, 5)]
    return Stick(cell.name, cols, [], pins=["A", "AN", "CLK", "CLKB", "Z", "ZN"],
                 bridges=bridges)
