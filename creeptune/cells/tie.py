"""Tie-high and tie-low cells.

ct_tieh: a diode-connected nMOS holds node x low, the pMOS gated by x drives
Z to VDD.  ct_tiel: a diode-connected pMOS holds y high, the nMOS gated by y
drives Z to VSS.  No gate is tied to a rail directly.
"""
from __future__ import annotations

from ..sticks import Diff, Gate, Stick, Wire

SIZE_PARAMS = ("wn", "wp", "l")


def stick(cell) -> Stick:
    p = cell.params
    high = cell.function["Z"] == "1'b1"
    if high:  # nMOS drain x to its gate; pMOS drain is Z
        cols = [Diff("VSS", "VDD"), Gate("x", "x", wn=p["wn"], wp=p["wp"], l=p["l"]),
                Diff("x", "Z", n_to="LI")]
    else:
        cols = [Diff("VSS", "VDD"), Gate("y", "y", wn=p["wn"], wp=p["wp"], l=p["l"]),
                Diff("Z", "y", p_to="LI")]
    net = "x" if high else "y"
    return Stick(cell.name, cols, [Wire("LI", net, 1, 2)], pins=["Z"])
