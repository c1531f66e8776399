"""Differential to single-ended buffers ``ct_diff2se_x<d>``: A, AN -> Z = A.

A differential input pair of plain inverters (A -> XN, AN -> X) loads A and
AN equally, as a differential stage expects; Z = ~XN through an output
inverter of ``fo`` fingers (the drive) with channel length ``lo`` longer than
minimum, which limits the output slew without a bias pin.  X only balances
the pair (AN does not reach Z: Z = A for every input vector).  The bias
tracks pass over unused.

    X  AN  S  A  XN | S G O ..
"""
from __future__ import annotations

from ..kit import rule
from ..sticks import Diff, Gate
from .builder import Builder

SIZE_PARAMS = ("wni", "wpi", "wno", "wpo", "lo", "fo")


def stick(cell):
    p = cell.params
    fo = int(p["fo"])
    b = Builder()
    b.add(Diff("X", "X"))
    b.add(Gate("AN", "AN", wn=p["wni"], wp=p["wpi"], l=rule("Gat.a")))
    b.add(Diff("VSS", "VDD"))
    b.add(Gate("A", "A", wn=p["wni"], wp=p["wpi"], l=rule("Gat.a")))
    xn = b.add(Diff("XN", "XN"))
    b.src = (xn, "m1", "XN")
    b.stage("XN", "Z", fo, name="z", wn=p["wno"], wp=p["wpo"], l=p["lo"])
    return b.stick(cell.name, pins=["A", "AN", "Z"])
