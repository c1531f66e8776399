"""Differential current-starved inverter stage.

Two independent starved inverters: A -> ZN and AN -> Z (so Z follows A
differentially).  Each half: pMOS starve (gate VBP) + pMOS, nMOS + nMOS starve
(gate VBN).  The two halves share the supply diffusion in the middle.

Stick (columns left to right, nMOS row / pMOS row):

    ZN | A | n1 p1 | VBN/VBP | VSS VDD | VBN/VBP | n2 p2 | AN | Z
"""
from __future__ import annotations

from .. import template as T
from ..sticks import Diff, Gate, Stick, Wire

SIZE_PARAMS = ("wn", "wp", "wns", "wps", "l", "ls")

# Free parameters of the sizing loop (creeptune.size), um, on a 0.01 um grid.
# Widths: up to what one finger of the template rows holds; from 0.40, below
# which the shared supply column between the starve gates has no room for a
# contact.  Lengths: up to 0.30, beyond which the stick compiler's fixed gate
# pitch breaks Gat.b (seen for l >= 0.40 or ls >= 0.50 and some pairs between).
BOUNDS = {
    "wn": (0.40, T.V2.WN_MAX), "wp": (0.40, T.V2.WP_MAX),
    "l": (0.13, 0.30), "ls": (0.13, 0.30),
}
# Each starve device shares an uncontacted diffusion (n1/p1) with its inverter
# device; the stick compiler draws unequal widths there as an Activ step that
# fails Act.c, so the sizing loop keeps the starve widths equal to the inverter's.
TIED = {"wns": "wn", "wps": "wp"}


def stick(cell) -> Stick:
    p = cell.params
    if int(p.get("fingers", 1)) > 1:
        return _fingered(cell)
    inv_a = Gate("A", "A", wn=p["wn"], wp=p["wp"], l=p["l"])
    inv_b = Gate("AN", "AN", wn=p["wn"], wp=p["wp"], l=p["l"])
    starve = Gate("VBN", "VBP", wn=p["wns"], wp=p["wps"], l=p["ls"])
    cols = [
        Diff("ZN", "ZN"), inv_a, Diff("n1", "p1", cn=False, cp=False), starve,
        Diff("VSS", "VDD"), starve, Diff("n2", "p2", cn=False, cp=False), inv_b,
        Diff("Z", "Z"),
    ]
    wires = [Wire("LN", "VBN", 3, 5), Wire("LP", "VBP", 3, 5)]
    return Stick(cell.name, cols, wires, pins=["A", "AN", "Z", "ZN"])


def _fingered(cell) -> Stick:
    """x2, x4: each half as ``fingers`` parallel starved fingers, folded so that
    fingers share their output or supply diffusion (creeptune.cells.builder):

        S VB h1n0 A ZN A h1n1 VB S VB h2n0 AN Z AN h2n1 VB S      (fingers = 2)

    Each finger is its own series stack (its own inner node); the halves share
    the middle supply column.  A and AN are lone pads on the first gate of
    their half, the other gates hang on a poly bridge on LI; a half's outputs
    are joined by a thin bar on LI."""
    from .builder import Builder

    p = cell.params
    k = int(p["fingers"])
    st = dict(wn=p["wn"], wp=p["wp"], l=p["l"], wns=p["wns"], wps=p["wps"], ls=p["ls"])
    b = Builder()
    for name, inp, out in (("h1", "A", "ZN"), ("h2", "AN", "Z")):
        b.src = (None, "pin", inp)
        b.stage(inp, out, k, name=name, **st)
    return b.stick(cell.name, pins=["A", "AN", "Z", "ZN"])
