"""LEF-vs-layout check: our LEF against the built GDS of every cell.

For each MACRO (parsed from the LEF text here, independently of the writer):

* the MACRO exists for every cell of the library and names no other cell;
* ``SIZE`` equals the GDS prBoundary (189/4), which starts at the origin;
* the PINs are exactly the cell's pins;
* every PIN RECT on Metal1/Metal2/Metal3 lies inside that pin's pin shapes on the
  same layer (8/2, 10/2): the shapes whose net carries the pin's label;
* every GDS pin shape of the pin is covered by the pin's RECTs on that layer.

Coordinates are compared in GDS database units (integers).  Every problem is
reported as ``<cell>: lefcheck: pin <pin>: ...``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..cells import Cell
from ..views.gdspins import GdsPinError, read_cell


@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)


def parse_lef(text: str) -> dict[str, LefMacro]:
    """MACRO name -> SIZE, ORIGIN, PIN rects (only what the check needs)."""
    macros: dict[str, LefMacro] = {}
    m = pin = layer = None
    in_port = False
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ; ").split()
        key = tok[0]
        if m is None:
            if key == "MACRO":
                m = macros[tok[1]] = LefMacro(tok[1])
            continue
        if pin is None:
            if key == "SIZE":
                m.size = (float(tok[1]), float(tok[3]))
            elif key == "ORIGIN":
                m.origin = (float(tok[1]), float(tok[2]))
            elif key == "PIN":
                pin = tok[1]
                m.pins.setdefault(pin, [])
            elif key == "END" and len(tok) > 1 and tok[1] == m.name:
                m = None
            continue
        if key == "PORT":
            in_port, layer = True, None
        elif key == "END" and len(tok) > 1 and tok[1] == pin:
            pin, in_port = None, False
        elif key == "END":
            in_port = False
        elif in_port and key == "LAYER":
            layer = tok[1]
        elif in_port and key == "RECT":
            if layer is None:
                raise ValueError(f"{m.name}: pin {pin}: RECT before LAYER")
            vals = [float(v) for v in tok[1:5]]
            m.pins[pin].append((layer, tuple(vals)))
    return macros


def check_macro(c: Cell, m: LefMacro | None, gds: Path) -> list[str]:
    errs: list[str] = []
    pre = f"{c.name}: lefcheck:"
    if m is None:
        return [f"{pre} no MACRO {c.name} in the LEF"]
    if not Path(gds).is_file():
        return [f"{pre} no layout {gds}"]
    try:
        g = read_cell(gds, c.name)
    except GdsPinError as e:
        return [f"{pre} GDS: {e}"]
    dbu = g.dbu

    def d(v: float) -> int:
        return int(round(v / dbu))

    x0, y0, x1, y1 = g.boundary
    if (x0, y0) != (0, 0):
        errs.append(f"{pre} prBoundary starts at ({x0 * dbu:.3f}, {y0 * dbu:.3f}), not the origin")
    if m.origin != (0.0, 0.0):
        errs.append(f"{pre} ORIGIN {m.origin} is not 0 0")
    if m.size is None:
        errs.append(f"{pre} MACRO has no SIZE")
    elif (d(m.size[0]), d(m.size[1])) != (x1 - x0, y1 - y0):
        errs.append(f"{pre} SIZE {m.size[0]:.3f} BY {m.size[1]:.3f} != prBoundary "
                    f"{(x1 - x0) * dbu:.3f} BY {(y1 - y0) * dbu:.3f}")
    want = {p.name for p in c.pins}
    for p in sorted(set(m.pins) - want):
        errs.append(f"{pre} pin {p}: in the LEF but not a pin of the cell")
    for p in sorted(want - set(m.pins)):
        errs.append(f"{pre} pin {p}: missing from the LEF")
    for pin in sorted(want & set(m.pins)):
        rects = m.pins[pin]
        if not rects:
            errs.append(f"{pre} pin {pin}: no RECT")
        shapes = g.pins.get(pin, {})
        for layer, r in rects:
            box = kdb.Box(*(d(v) for v in r))
            on = kdb.Region()
            for b in shapes.get(layer, []):
                on.insert(kdb.Box(*b))
            if on.is_empty():
                errs.append(f"{pre} pin {pin}: RECT {' '.join(f'{v:.3f}' for v in r)} on {layer}, "
                            f"but the GDS has no {layer} pin shape labelled {pin}")
            elif not (kdb.Region(box) - on).is_empty():
                errs.append(f"{pre} pin {pin}: RECT {' '.join(f'{v:.3f}' for v in r)} on {layer} "
                            f"is not on the GDS {layer} pin shape labelled {pin}")
        for layer in sorted(shapes):
            cover = kdb.Region()
            for lay, r in rects:
                if lay == layer:
                    cover.insert(kdb.Box(*(d(v) for v in r)))
            for b in shapes[layer]:
                if not (kdb.Region(kdb.Box(*b)) - cover).is_empty():
                    errs.append(f"{pre} pin {pin}: GDS {layer} pin shape "
                                f"{' '.join(f'{v * dbu:.3f}' for v in b)} not covered by the LEF")
    return errs


def check_lef(lef: Path, cells: dict[str, Cell], gds_dir: Path) -> list[str]:
    """All problems of the LEF against build/gds (empty list: the check passes)."""
    macros = parse_lef(Path(lef).read_text())
    errs = [f"{n}: lefcheck: MACRO for a cell not in the library" for n in sorted(set(macros) - set(cells))]
    for name in sorted(cells):
        errs += check_macro(cells[name], macros.get(name), Path(gds_dir) / f"{name}.gds")
    return errs
