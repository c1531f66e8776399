"""views/cdl/creeptune.cdl: the cells' CDL (hdl21, M devices) concatenated.

The per-cell files ``build/cdl/<cell>.cdl`` (written by the netlist step) are
joined in sorted cell order, each ending in one newline, behind a short header.
"""
from __future__ import annotations

from pathlib import Path

from ..cells import Cell
from . import LIBRARY


def cdl_text(cells: dict[str, Cell], cdl_dir: Path) -> str:
    parts = [f"* {LIBRARY}: CDL of every cell (sg13_lv_nmos/pmos M devices), for LVS\n"
             "* concatenated from build/cdl by creeptune.views.cdl; do not edit\n"]
    for name in sorted(cells):
        p = Path(cdl_dir) / f"{name}.cdl"
        if not p.is_file():
            raise FileNotFoundError(f"{name}: cdl: no netlist {p}; run the netlist step")
        parts.append("\n" + p.read_text().rstrip("\n") + "\n")
    return "".join(parts)
