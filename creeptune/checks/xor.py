"""Find kit stdcells whose Activ, GatPoly and Metal1 equal our cell's."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from .common import STDCELL_GDS

LAYERS = ((1, 0), (5, 0), (8, 0))  # Activ, GatPoly, Metal1

# our cell as is, mirrored in x, mirrored in y, both
ORIENTATIONS = (kdb.Trans.R0, kdb.Trans.M0, kdb.Trans.M90, kdb.Trans.R180)


def _regions(layout: kdb.Layout, cell: kdb.Cell, dbu: float) -> list[kdb.Region]:
    """Merged flat regions of LAYERS, scaled to database unit dbu."""
    mag = layout.dbu / dbu
    out = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        reg = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if abs(mag - 1.0) > 1e-9:
            reg.transform(kdb.ICplxTrans(mag))
        out.append(reg.merged())
    return out


def _aligned(regs: list[kdb.Region], t: kdb.Trans = kdb.Trans()) -> tuple[list[kdb.Region], kdb.Box]:
    """Apply t, then move the union bbox lower-left to (0, 0)."""
    regs = [r.transformed(t) for r in regs]
    box = kdb.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs, box
    shift = kdb.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regs], box.transformed(shift)


@lru_cache(maxsize=2)
def _kit_cells(path: str) -> tuple[float, list[tuple[str, kdb.Box, list[kdb.Region]]]]:
    """Kit cells as (name, aligned bbox, aligned regions); loaded once."""
    ly = kdb.Layout()
    ly.read(path)
    cells = []
    for cell in ly.each_cell():
        regs, box = _aligned(_regions(ly, cell, ly.dbu))
        cells.append((cell.name, box, regs))
    return ly.dbu, cells


def kit_equal(gds: str | Path, top: str, kit_gds: str | Path = STDCELL_GDS) -> list[str]:
    """Names of kit cells whose Activ/GatPoly/Metal1 XOR with top is empty.

    Both are aligned at the lower-left of their bbox of these layers; top is
    also tried mirrored in x, in y, and both.
    """
    dbu, kit = _kit_cells(str(Path(kit_gds).resolve()))
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top!r} in {gds}")
    ours = _regions(ly, cell, dbu)
    variants = [_aligned(ours, kdb.Trans(o, 0, 0)) for o in ORIENTATIONS]

    found = []
    for name, kbox, kregs in kit:
        for regs, box in variants:
            if box.width() != kbox.width() or box.height() != kbox.height():
                continue  # bbox prefilter (same for all orientations)
            if any(r.count() != k.count() for r, k in zip(regs, kregs)):
                continue  # different polygon counts cannot be equal
            if all((r ^ k).is_empty() for r, k in zip(regs, kregs)):
                found.append(name)
                break
    return found
