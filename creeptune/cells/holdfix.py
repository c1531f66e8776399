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

from ..kit import rule
from ..sticks import Diff, Gate
from .builder import Builder

SIZE_PARAMS = ("stages", "fingers", "wn", "wp", "wns", "wps", "l", "ls",
               "wni", "wpi", "wno", "wpo", "lo", "fo")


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
