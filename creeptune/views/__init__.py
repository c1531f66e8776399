"""Library views written from the built cells: LEF, Verilog, CDL.

Every writer takes the whole library (``all_cells()``) and the build folder
(``build/gds``, ``build/cdl``) and returns text; :func:`write_views` writes them
under one folder with the same relative paths as the committed ``views/``:

    lef/creeptune.lef          SITE + one MACRO per cell (pins from the GDS)
    verilog/creeptune.v        functional models, signal pins only
    verilog/creeptune_pwr.v    the same with VDD VSS VBN VBP ports
    cdl/creeptune.cdl          the cells' CDL (hdl21), concatenated
"""
from __future__ import annotations

from pathlib import Path

from ..cells import Cell

LIBRARY = "creeptune"
FILES = ("lef/creeptune.lef", "verilog/creeptune.v", "verilog/creeptune_pwr.v",
         "cdl/creeptune.cdl")


def write_views(cells: dict[str, Cell], build: Path, out: Path) -> list[Path]:
    from .cdl import cdl_text
    from .lef import lef_text
    from .verilog import verilog_text
    texts = {
        "lef/creeptune.lef": lef_text(cells, Path(build) / "gds"),
        "verilog/creeptune.v": verilog_text(cells, power=False),
        "verilog/creeptune_pwr.v": verilog_text(cells, power=True),
        "cdl/creeptune.cdl": cdl_text(cells, Path(build) / "cdl"),
    }
    written = []
    for rel in FILES:
        p = Path(out) / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(texts[rel], encoding="utf-8", newline="\n")
        written.append(p)
    return written
