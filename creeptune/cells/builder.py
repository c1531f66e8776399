"""Stick builder: chains of (starved) inverter fingers in one row of columns.

The stick compiler has one Metal1 layer for local routing: an output strap
(a pass-through from nMOS to pMOS drain) is a wall for Metal1 across the
middle levels, a same-net gate line is a wall for poly.  A chain of stages
that flows left to right needs neither to be crossed:

* a stage is a run of fingers ``S VB n G O`` (starved) or ``S G O`` (plain),
  the next finger mirrored so that fingers share their output (``O``) or their
  supply (``S``) diffusion: ``S VB n G O G n VB S VB n G O ...``;
* a stage's input arrives from the left on level LI at its first gate: as a
  thin Metal1 bar from the previous output strap (over supply columns, split
  starve gates and poly-only gates, never over another output) or as a poly
  bridge from a gate of the same net;
* its gates are joined by a poly bridge on LI (under its own output straps),
  its outputs by a thin Metal1 bar on LI (over its own poly-only gates);
* every starve gate has its pads on LN / LP in a bar with the next supply
  column, which drops a Via1 onto the bias track;
* the next stage shares the last supply column or starts after a diffusion
  break.

``mirrored()`` turns a chain built left to right into one that flows right to
left.  Net names of fingers' inner nodes (between input and starve device)
are ``<stage>n<f>`` / ``<stage>p<f>``; the hand-written schematics use the same
structure (one series stack per finger).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..sticks import Bridge, Diff, Gate, Stick, Wire

SUPPLY = ("VSS", "VDD")


@dataclass
class Builder:
    cols: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    bridges: list = field(default_factory=list)
    # where the next stage's input comes from: (column, "m1" | "poly" | "pin", net)
    src: tuple | None = None

    # ------------------------------------------------------------ primitives
    def add(self, col) -> int:
        self.cols.append(col)
        return len(self.cols) - 1

    def supply(self) -> int:
        """The supply column to start a stage on (shared when the last is one)."""
        if self.cols and isinstance(self.cols[-1], Diff) and \
                (self.cols[-1].n, self.cols[-1].p) == SUPPLY:
            return len(self.cols) - 1
        return self.add(Diff(*SUPPLY))

    def _entry(self, g: int, net: str):
        """Connect the stage input (self.src) to gate column g; returns cont flag."""
        c, kind, snet = self.src
        if snet != net:
            raise ValueError(f"builder: stage input {net} but source carries {snet}")
        if kind == "m1":
            self.wires.append(Wire("LI", net, c, g, thin=True))
            return True
        if kind == "poly":
            self.bridges.append(Bridge("LI", net, c, g))
            return False
        return True  # "pin": a lone contacted pad

    # ------------------------------------------------------------ stages
    def stage(self, inp: str, out: str, k: int, *, wn: float, wp: float, l: float,
              wns: float | None = None, wps: float | None = None, ls: float | None = None,
              name: str = "s", lp: float | None = None) -> None:
        """Append a stage of k fingers, inp -> out; starved when wns is given;
        ``lp``: the pMOS input device's length when it differs from ``l``."""
        if k < 1:
            raise ValueError(f"builder: stage {name} needs at least one finger")
        starved = wns is not None
        gates, outs = [], []
        for f in range(k):
            # even fingers run S [VB n] G O, odd ones O G [n VB] S (sharing O, S)
            seq = (["vb", "int", "g"] if starved else ["g"])
            if f % 2 == 0:
                self.supply()
            else:
                seq = list(reversed(seq))
            for item in seq:
                if item == "vb":
                    self._bias_at.append(self.add(Gate("VBN", "VBP", wn=wns, wp=wps, l=ls)))
                elif item == "int":
                    self.add(Diff(f"{name}n{f}", f"{name}p{f}", cn=False, cp=False))
                else:
                    gates.append(self.add(Gate(inp, inp, wn=wn, wp=wp, l=l, lp=lp)))
            if f % 2 == 0:
                outs.append(self.add(Diff(out, out)))
            else:
                self.add(Diff(*SUPPLY))
        # the input reaches the first gate; the others are poly only, bridged
        cont = self._entry(gates[0], inp)
        for j, g in enumerate(gates):
            self.cols[g] = replace(self.cols[g], cont=cont if j == 0 else False)
        if len(gates) > 1:
            self.bridges.append(Bridge("LI", inp, gates[0], gates[-1]))
        if len(outs) > 1:
            self.wires.append(Wire("LI", out, outs[0], outs[-1], thin=True))
        self.src = (outs[0], "m1", out)

    def __post_init__(self):
        self._bias_at: list[int] = []

    # ------------------------------------------------------------ finish
    def bias_wires(self) -> list[Wire]:
        """One LN and one LP bar per starve gate with its supply neighbour(s),
        merged where they share a supply column."""
        spans = []
        for g in self._bias_at:
            lo = g - 1 if _is_supply(self.cols[g - 1]) else g
            hi = g + 1 if g + 1 < len(self.cols) and _is_supply(self.cols[g + 1]) else g
            if lo == hi:
                raise ValueError(f"builder: starve gate {g} has no supply column beside it")
            spans.append((lo, hi))
        spans.sort()
        merged = []
        for lo, hi in spans:
            if merged and lo <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(hi, merged[-1][1]))
            else:
                merged.append((lo, hi))
        out = []
        for lo, hi in merged:
            out += [Wire("LN", "VBN", lo, hi), Wire("LP", "VBP", lo, hi)]
        return out

    def mirrored(self) -> "Builder":
        n = len(self.cols)
        b = Builder(list(reversed(self.cols)),
                    [Wire(w.level, w.net, n - 1 - w.c1, n - 1 - w.c0, w.thin) for w in self.wires],
                    [Bridge(x.level, x.net, n - 1 - x.c1, n - 1 - x.c0) for x in self.bridges])
        b._bias_at = [n - 1 - g for g in self._bias_at]
        return b

    def join(self, other: "Builder", shared: int = 1) -> "Builder":
        """self's columns, then other's; the last ``shared`` columns of self are
        other's first ones (the same nets)."""
        off = len(self.cols) - shared
        for a, b in zip(self.cols[off:], other.cols[:shared]):
            if a != b:
                raise ValueError(f"builder: join over different columns {a} / {b}")
        j = Builder(self.cols + other.cols[shared:],
                    self.wires + [Wire(w.level, w.net, w.c0 + off, w.c1 + off, w.thin)
                                  for w in other.wires],
                    self.bridges + [Bridge(x.level, x.net, x.c0 + off, x.c1 + off)
                                    for x in other.bridges])
        j._bias_at = self._bias_at + [g + off for g in other._bias_at]
        return j

    def stick(self, name: str, pins: list[str]) -> Stick:
        return Stick(name, list(self.cols), self.wires + self.bias_wires(), pins=pins,
                     bridges=list(self.bridges))


def _is_supply(col) -> bool:
    return isinstance(col, Diff) and (col.n, col.p) == SUPPLY
