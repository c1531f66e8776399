"""Pins, obstructions and boundary of one cell, read from its GDS.

A pin shape is a box on ``Metal1.pin`` (8/2) or ``Metal2.pin`` (10/2).  Its pin
name is the text label (8/25 or 10/25) of its net: the label lies on a pin
shape of its own layer, and every other pin shape of the net is joined to it
by drawn Metal1 (8/0), Via1 (19/0) and Metal2 (10/0).  (The stick compiler
writes one label per net, so e.g. a Metal1 bias pad gets its name from the
Metal2 bias track it is tied to.)  Two labels on one net, a label off every
pin shape, a pin shape off its drawn metal or on an unnamed net are errors.

Coordinates are integers in database units (the GDS dbu, 0.001 um).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..kit import LAYERS

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
Box = tuple[int, int, int, int]


class GdsPinError(ValueError):
    pass


@dataclass
class CellGeom:
    name: str
    dbu: float
    boundary: Box
    pins: dict[str, dict[str, list[Box]]] = field(default_factory=dict)  # net -> layer -> boxes
    obs: dict[str, list[Box]] = field(default_factory=dict)  # layer -> boxes


def _box(b: kdb.Box) -> Box:
    return (b.left, b.bottom, b.right, b.top)


def rects(region: kdb.Region) -> list[Box]:
    """A Manhattan region as sorted, non-overlapping rectangles (deterministic)."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise GdsPinError(f"non-Manhattan shape {t}")
            out.append(_box(t.bbox()))
    return sorted(out)


def _layer(ly: kdb.Layout, name: str) -> int:
    l, d = LAYERS[name]
    return ly.layer(l, d)


def read_layout(path: Path, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(path))
    cell = ly.cell(name)
    if cell is None:
        raise GdsPinError(f"{name}: no cell {name} in {path}")
    return ly, cell


def region(ly: kdb.Layout, cell: kdb.Cell, layer: str) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(_layer(ly, layer)))


def boundary(ly: kdb.Layout, cell: kdb.Cell) -> Box:
    pr = region(ly, cell, "prBoundary")
    if pr.is_empty():
        raise GdsPinError(f"{cell.name}: no prBoundary (189/4)")
    return _box(pr.bbox())


def labels(ly: kdb.Layout, cell: kdb.Cell, layer: str) -> list[tuple[str, kdb.Point]]:
    out = []
    it = cell.begin_shapes_rec(_layer(ly, layer))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return sorted(out, key=lambda a: (a[0], a[1].x, a[1].y))


def pin_boxes(ly: kdb.Layout, cell: kdb.Cell, metal: str) -> list[Box]:
    """Every pin shape of a layer, as drawn (polygons split into rectangles)."""
    out = set()
    it = cell.begin_shapes_rec(_layer(ly, metal + ".pin"))
    while not it.at_end():
        s = it.shape()
        if s.is_box() or s.is_polygon() or s.is_path():
            poly = s.polygon.transformed(it.trans())
            if poly.is_box():
                out.add(_box(poly.bbox()))
            else:
                out.update(rects(kdb.Region(poly)))
        it.next()
    return sorted(out)


class _Nets:
    """Connected components of drawn Metal1 / Via1 / Metal2 / Via2 / Metal3 (union-find)."""

    def __init__(self, ly: kdb.Layout, cell: kdb.Cell):
        self.polys: dict[str, list[kdb.Polygon]] = {
            m: list(region(ly, cell, m).merged().each()) for m in METALS}
        self.ids = {(m, i): n for n, (m, i) in enumerate(
            (m, i) for m in METALS for i in range(len(self.polys[m])))}
        self.parent = list(range(len(self.ids)))
        for vname, metals in VIAS.items():
            for via in region(ly, cell, vname).merged().each():
                vr = kdb.Region(via)
                hit = [self.ids[(m, i)] for m in metals for i, p in enumerate(self.polys[m])
                       if not (kdb.Region(p) & vr).is_empty()]
                for a in hit[1:]:
                    self._union(hit[0], a)

    def _find(self, a: int) -> int:
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def _union(self, a: int, b: int):
        a, b = self._find(a), self._find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def net_of_point(self, metal: str, p: kdb.Point) -> int | None:
        for i, poly in enumerate(self.polys[metal]):
            if poly.inside(p):
                return self._find(self.ids[(metal, i)])
        return None

    def net_of_box(self, metal: str, b: Box) -> int | None:
        box = kdb.Region(kdb.Box(*b))
        for i, poly in enumerate(self.polys[metal]):
            if (box - kdb.Region(poly)).is_empty():
                return self._find(self.ids[(metal, i)])
        return None


def read_cell(path: Path, name: str) -> CellGeom:
    ly, cell = read_layout(path, name)
    g = CellGeom(name, ly.dbu, boundary(ly, cell))
    nets = _Nets(ly, cell)
    names: dict[int, str] = {}
    pins = {m: pin_boxes(ly, cell, m) for m in METALS}
    for m in METALS:
        for text, p in labels(ly, cell, m + ".text"):
            if not any(kdb.Box(*b).contains(p) for b in pins[m]):
                raise GdsPinError(f"{name}: label {text} at ({p.x * ly.dbu:.3f}, {p.y * ly.dbu:.3f}) "
                                  f"lies on no {m} pin shape")
            n = nets.net_of_point(m, p)
            if n is None:
                raise GdsPinError(f"{name}: label {text} lies on no drawn {m}")
            if names.get(n, text) != text:
                raise GdsPinError(f"{name}: labels {names[n]} and {text} on one net (short)")
            names[n] = text
    for m in METALS:
        for b in pins[m]:
            n = nets.net_of_box(m, b)
            if n is None:
                raise GdsPinError(f"{name}: {m} pin shape {b} is not covered by drawn {m}")
            if n not in names:
                raise GdsPinError(f"{name}: {m} pin shape {b} is on a net without a label")
            g.pins.setdefault(names[n], {}).setdefault(m, []).append(b)
    for m in METALS:
        pin_reg = kdb.Region()
        for b in pins[m]:
            pin_reg.insert(kdb.Box(*b))
        obs = rects(region(ly, cell, m) - pin_reg)
        if obs:
            g.obs[m] = obs
    return g
