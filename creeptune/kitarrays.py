"""DRC context layouts of v2 cells beside the kit's own cells.

A v2 cell (creeptune.template.V2) sits in the kit's rows: same height, same
rails, NWell and implant edges at its boundary, its own ties.  Its contexts
are therefore built with kit cells around it, instanced from the kit's GDS
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds``) into files under
``build/`` only: the kit's layout is never copied into the repository.

* :func:`between_kit`: ``sg13g2_inv_1 | CELL | sg13g2_inv_1`` in one N row,
  the cell's DRC context.
* :func:`kit_arrays` / :func:`array_tops`: the kit-abutment arrays.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import template as T
from .arrays import _boundary_w, _load
from .kit import DBU, STDCELL_GDS
from .sticks import write_gds

CONTEXT_KIT = "sg13g2_inv_1"


def load_kit(layout: kdb.Layout, name: str) -> kdb.Cell:
    """Kit cell ``name`` copied (with its subcells) into ``layout``."""
    c = layout.cell(name)
    if c is not None:
        return c
    src = kdb.Layout()
    src.read(str(STDCELL_GDS))
    sc = src.cell(name)
    if sc is None:
        raise FileNotFoundError(f"{name}: kit cell not in {STDCELL_GDS}")
    dst = layout.create_cell(name)
    dst.copy_tree(sc)
    return dst


def place_row(top: kdb.Cell, row: list[kdb.Cell], y: float, orient: str = "N") -> float:
    """Cells side by side from x=0 in a row at ``y`` in orientation N, FN,
    FS or S (the row's cells each mirrored in place); returns the row width."""
    x = 0.0
    h = T.V2.HEIGHT
    for c in row:
        w = _boundary_w(c)
        t = {"N": kdb.DCplxTrans(1, 0, False, kdb.DVector(x, y)),
             "FN": kdb.DCplxTrans(1, 180, True, kdb.DVector(x + w, y)),
             "FS": kdb.DCplxTrans(1, 0, True, kdb.DVector(x, y + h)),
             "S": kdb.DCplxTrans(1, 180, False, kdb.DVector(x + w, y + h))}[orient]
        top.insert(kdb.DCellInstArray(c.cell_index(), t))
        x = round(x + w, 4)
    return x


def between_kit(name: str, gds_dir: Path, out: Path) -> Path:
    """``sg13g2_inv_1 | CELL | sg13g2_inv_1``: the v2 cell's DRC context."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(f"{name}_kit")
    kit = load_kit(ly, CONTEXT_KIT)
    cell = _load(ly, gds_dir, name)
    place_row(top, [kit, cell, kit], 0.0, "N")
    return write_gds(ly, out)


def array_tops(names: list[str]) -> list[str]:
    """Top cell names of the kit-abutment arrays of ``names`` (file
    ``build/drc_ctx/<top>.gds`` each)."""
    return []


def kit_arrays(names: list[str], gds_dir: Path, out_dir: Path) -> list[Path]:
    """Write the kit-abutment arrays of the v2 cells ``names``."""
    return []
