"""Hold-fix delay cells ``ct_dly<N>_x<d>``: A -> Z, about N ps at typ, 10 fF.

Structure (one row, one stick): an input inverter makes AN from A; two
chains of ``stages`` current-starved inverters (the differential stages of
ct_csinv, one half per chain) run from A (chain P, to the right) and from AN
(chain Q, mirrored to the left), so every stage switches one rising and one
falling node at once; a plain output inverter (``fo`` fingers, the x1/x2
drive) hangs on the chain whose path to Z has an even number of inversions:
P when ``stages`` is odd, Q when it is even.  The other chain's last node
only balances the pair.  The delay is set by the starved stages (bias
VBN/VBP), not by the load: the output inverter isolates them from it.

    Q chain (mirrored)      input inverter        P chain
    .. O G n VB S | AN  A  S VB n G O | S VB n G O ..
"""
from __future__ import annotations

from .. import template as T
from ..kit import rule
from ..sticks import Diff, Gate
from .builder import Builder

SIZE_PARAMS = ("stages", "fingers", "wn", "wp", "wns", "wps", "l", "ls",
               "wni", "wpi", "wno", "wpo", "lo", "fo")

# Free parameters of the sizing loop (creeptune.size), um, 0.01 um grid: the
# starved stages set the delay, so their devices are sized; the stage count, the
# input/output inverters and the drive (fo) stay as each cell sets them.  Starve
# widths from 0.40 (below, the supply column between the starve gates has no
# room for a contact); lengths as in csinv (the gate pitch).
# fingers (a count, int bounds): parallel starved fingers per stage.  One
# starved stage at the stated bias is the floor of dly100 (123 ps with 3
# fingers); more fingers are the only drawable way towards 100 ps.  Up to 6:
# beyond, a finger buys < 2 % delay (dly100_x1 fastest corner 119 / 113 / 111 /
# 111 ps at 3 / 4 / 6 / 8 fingers) for ~11 um2 of area each.
BOUNDS = {
    "wn": (0.30, T.WN_MAX), "wp": (0.30, T.WP_MAX),
    "wns": (0.40, T.WN_MAX), "wps": (0.40, T.WP_MAX),
    "l": (0.13, 0.30), "ls": (0.13, 0.30),
    "fingers": (1, 6),
}

_FASTER_HIGH = ("wns", "wps", "fingers")


def EXTREMES(names, lo, hi):
    """(fastest, slowest) corner of BOUNDS for the sizing loop's reach check: a
    stage is fastest with many fingers of wide starve devices driving small
    gates of the next stage and short channels, slowest the other way round."""
    fast = [hi[i] if n in _FASTER_HIGH else lo[i] for i, n in enumerate(names)]
    slow = [lo[i] if n in _FASTER_HIGH else hi[i] for i, n in enumerate(names)]
    return fast, slow


def z_chain(stages: int) -> str:
    """The chain feeding the output inverter: 'p' (from A) or 'q' (from AN)."""
    return "p" if stages % 2 == 1 else "q"


def stick(cell):
    p = cell.params
    m, k, fo = int(p["stages"]), int(p["fingers"]), int(p["fo"])
    st = dict(wn=p["wn"], wp=p["wp"], l=p["l"], wns=p["wns"], wps=p["wps"], ls=p["ls"])
    out = dict(wn=p["wno"], wp=p["wpo"], l=p["lo"])
    zc = z_chain(m)

    P = Builder()
    P.add(Diff("AN", "AN"))
    a = P.add(Gate("A", "A", wn=p["wni"], wp=p["wpi"], l=rule("Gat.a")))
    P.src = (a, "poly", "A")
    Q = Builder()
    Q.add(Diff("AN", "AN"))
    Q.src = (0, "m1", "AN")
    for chain, b, first in (("p", P, "A"), ("q", Q, "AN")):
        prev = first
        for j in range(1, m + 1):
            b.stage(prev, f"{chain}{j}", k, name=f"{chain}{j}", **st)
            prev = f"{chain}{j}"
        if chain == zc:
            b.stage(prev, "Z", fo, name="o", **out)
    return Q.mirrored().join(P, shared=1).stick(cell.name, pins=["A", "Z"])
