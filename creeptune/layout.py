"""Cell -> stick diagram -> GDS."""
from __future__ import annotations

import importlib
from pathlib import Path

from . import template as T
from .cells import Cell
from .sticks import Sections, Stick, StickError, compile_stick, write_gds


def stick_of(cell: Cell) -> Stick:
    try:
        mod = importlib.import_module(f"creeptune.cells.{cell.family}")
    except ImportError as e:
        raise StickError(f"{cell.name}: layout: no family module '{cell.family}'") from e
    try:
        st = mod.stick(cell)
    except KeyError as e:
        raise StickError(f"{cell.name}: layout: missing size parameter {e}") from e
    tpl = T.of(cell)
    for part in (st.parts if isinstance(st, Sections) else [st]):
        part.template = tpl
    return st


def build_gds(cell: Cell, out: Path, omit: set | None = None) -> Path:
    st = stick_of(cell)
    if omit:
        st.omit = set(omit)
    return write_gds(compile_stick(st), out)
