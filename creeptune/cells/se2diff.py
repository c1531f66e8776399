"""Single-ended to differential buffers ``ct_se2diff_x<d>``: A -> Z, ZN.

ZN = ~A through one output inverter, Z = A through an input inverter (A -> X)
and an equal output inverter; both output inverters have ``fo`` fingers (the
drive) of width wno/wpo and channel length ``lo``, longer than minimum, which
limits the output slew (and with it the peak supply current) without a bias
pin: a plain logic buffer.  The bias tracks pass over unused.

    Z inverter (mirrored)   input inverter   ZN inverter
    .. O G S | X  A  S G O ..
"""
from __future__ import annotations

from ..kit import rule
from ..sticks import Diff, Gate
from .builder import Builder

SIZE_PARAMS = ("wni", "wpi", "wno", "wpo", "lo", "fo")


def stick(cell):
    p = cell.params
    fo = int(p["fo"])
    out = dict(wn=p["wno"], wp=p["wpo"], l=p["lo"])
    P = Builder()
    P.add(Diff("X", "X"))
    a = P.add(Gate("A", "A", wn=p["wni"], wp=p["wpi"], l=rule("Gat.a")))
    P.src = (a, "poly", "A")
    P.stage("A", "ZN", fo, name="zn", **out)
    Q = Builder()
    Q.add(Diff("X", "X"))
    Q.src = (0, "m1", "X")
    Q.stage("X", "Z", fo, name="z", **out)
    return Q.mirrored().join(P, shared=1).stick(cell.name, pins=["A", "Z", "ZN"])
