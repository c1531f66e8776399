"""The OpenROAD block: place and route tests/cases/block.v with our LEF, then
merge our GDS into the routed DEF and sign it off with the kit's DRC and LVS.

    python -m creeptune.block            (or: make block)

OpenROAD runs openroad/block.tcl with one thread (a small block routes faster
alone).  Bias nets VBN/VBP are ordinary signal nets with dont_touch: the router
joins each cell's bias pin (the stretch of the Metal3 bias track over its bias
contact); the rest of each track joins neighbours by abutment.  The DEF is
written before any parasitic extraction.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from .checks.common import CheckError, kit_env
from .kit import KIT, TECH_LEF
from .sticks import write_gds

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("CT_BUILD", ROOT / "build"))
TOP = "ct_block"
VERILOG = ROOT / "tests/cases/block.v"
TCL = ROOT / "openroad/block.tcl"
TRACKS = ROOT / "openroad/tracks.tcl"
KIT_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"


def run_openroad(out: Path, lef: Path, libs: list[Path], cdl: Path, timeout=1800) -> dict:
    env = {"CT_TECH_LEF": str(TECH_LEF), "CT_LEF": str(lef),
           "CT_LIBS": " ".join(str(l) for l in libs), "CT_VERILOG": str(VERILOG),
           "CT_TOP": TOP, "CT_OUT": str(out), "CT_TAP": "ct_tap",
           "CT_FILLS": "ct_fill_4 ct_fill_2 ct_fill_1", "CT_TAP_DIST": "30",
           "CT_TRACKS": str(TRACKS), "CT_CDL": str(cdl)}
    return openroad(TCL, out, env, TOP, timeout)


def openroad(tcl: Path, out: Path, env_vars: dict[str, str], top: str, timeout=1800) -> dict:
    """Run an OpenROAD script (inputs in ``env_vars``) in ``out``; it prints
    CT_ROUTE_DRVS and CT_DONE.  Router violations, area and warnings back."""
    out.mkdir(parents=True, exist_ok=True)
    env = {**kit_env(), **env_vars}
    log = out / "openroad.log"
    try:
        with open(log, "w") as f:
            r = subprocess.run(["openroad", "-exit", "-no_init", str(tcl)], cwd=out, env=env,
                               stdout=f, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as e:
        raise CheckError(top, "openroad", "openroad not found on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise CheckError(top, "openroad", f"timed out after {timeout} s") from e
    text = log.read_text()
    if r.returncode != 0 or "CT_DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise CheckError(top, "openroad", f"failed (rc {r.returncode}); log {log}:\n{tail}")
    m = re.search(r"CT_ROUTE_DRVS (\d+)", text)
    area = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text)
    warnings = [l for l in text.splitlines() if l.startswith("[WARNING")]
    return {"drvs": int(m.group(1)) if m else None,
            "area_um2": float(area.group(1)) if area else None,
            "utilization_pct": float(area.group(2)) if area else None,
            "warnings": warnings, "log": str(log)}


def merge_gds(def_path: Path, lef_files: list[Path], cell_gds: list[Path], out: Path,
              top_name: str = TOP, library_gds: list[Path] = ()) -> Path:
    """Read the routed DEF (vias and wires from the LEF), put our cells' GDS in
    (``cell_gds``: one file per cell, named after it) and the cells of the
    ``library_gds`` files (e.g. the kit's, many cells per file)."""
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(KIT_MAP)
    cfg.lef_files = [str(p) for p in lef_files]
    cfg.read_lef_with_def = False
    ly = kdb.Layout()
    ly.read(str(def_path), opt)
    top = ly.cell(top_name)
    if top is None:
        raise CheckError(top_name, "merge", f"no cell {top_name} in {def_path}")
    names = {p.stem for p in cell_gds}
    for p in library_gds:
        lib = kdb.Layout()
        lib.read(str(p))
        names |= {c.name for c in lib.each_cell()}
    placed = set()
    for c in ly.each_cell():
        if c.name in names:
            c.clear()
            placed.add(c.name)
    for p in [*cell_gds, *library_gds]:
        ly.read(str(p))
    for c in ly.each_cell():
        if c.name in placed and c.is_empty():
            raise CheckError(top_name, "merge", f"cell {c.name} has no GDS")
    out_ly = kdb.Layout()
    out_ly.dbu = ly.dbu
    t = out_ly.create_cell(top_name)
    t.copy_tree(top)
    return write_gds(out_ly, out)


def lvs_layout(merged: Path, def_path: Path, out: Path, top_name: str = TOP,
               row_height: float | None = None) -> Path:
    """The merged block for a flat LVS: our cells' own labels removed (flattened
    they would rename the block's nets, e.g. ``IN`` to ``A|IN``), VDD and VSS
    labelled on the first row's rails (the block's supply ports; rows
    ``row_height`` um high, default the v1 template's)."""
    from .kit import LAYERS
    ly = kdb.Layout()
    ly.read(str(merged))
    top = ly.cell(top_name)
    texts = [ly.find_layer(*LAYERS[n]) for n in ("Metal1.text", "Metal2.text", "Metal3.text")]
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in texts:
                if li is not None:
                    c.shapes(li).clear()
    m = re.search(r"^ROW \S+ \S+ (\d+) (\d+) (\S+)", def_path.read_text(), re.M)
    if not m:
        raise CheckError(top_name, "lvs", f"no ROW in {def_path}")
    x, y, orient = int(m.group(1)), int(m.group(2)), m.group(3)
    from . import template as T
    h = int(round((T.HEIGHT if row_height is None else row_height) / ly.dbu))
    vss_y, vdd_y = (y, y + h) if orient == "N" else (y + h, y)
    li = ly.layer(*LAYERS["Metal1.text"])
    top.shapes(li).insert(kdb.Text("VSS", kdb.Trans(kdb.Vector(x + 100, vss_y))))
    top.shapes(li).insert(kdb.Text("VDD", kdb.Trans(kdb.Vector(x + 100, vdd_y))))
    return write_gds(ly, out)


V1_CONSTRAINTS = ("set_load 0.010 [all_outputs]", "set_input_transition 0.1 [all_inputs]")


def run_sta(out: Path, libs: list[Path], tag: str, top_name: str = TOP,
            constraints: tuple[str, ...] = V1_CONSTRAINTS) -> dict:
    """OpenSTA on the routed netlist (``out/block.v``) with one Liberty corner
    and ``constraints`` (Tcl lines): the worst path."""
    tcl = out / f"sta_{tag}.tcl"
    lines = [f"read_liberty {l}" for l in libs]
    lines += [f"read_verilog {out / 'block.v'}", f"link_design {top_name}", *constraints,
              "report_checks -unconstrained -path_delay max -digits 4", "exit"]
    tcl.write_text("\n".join(lines) + "\n")
    log = out / f"sta_{tag}.log"
    with open(log, "w") as f:
        r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=out, stdout=f,
                           stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    if r.returncode != 0:
        raise CheckError(top_name, "sta", f"sta failed (rc {r.returncode}), log {log}")
    warn = [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
    m = re.search(r"^\s*([\d.]+)\s+data arrival time", text, re.M)
    path = [l.strip() for l in text.splitlines() if re.match(r"^\s*Startpoint|^\s*Endpoint", l)]
    sl = re.search(r"^\s*(-?[\d.]+)\s+slack", text, re.M)
    return {"arrival_ns": float(m.group(1)) if m else None, "path": path, "warnings": warn,
            "slack_ns": float(sl.group(1)) if sl else None, "log": str(log)}


def instance_count(def_path: Path) -> dict[str, int]:
    counts: dict[str, int] = {}
    text = def_path.read_text()
    comp = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", comp, re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return dict(sorted(counts.items()))


def main(argv=None) -> int:
    from .checks.drc import run_drc
    from .checks.lvs import run_lvs
    out = BUILD / "block"
    lef = Path(os.environ.get("CT_BLOCK_LEF", ROOT / "views/lef/creeptune.lef"))
    libs = sorted((ROOT / "views/lib").glob("*typ*.lib"))
    cells_cdl = out / "cells.cdl"
    out.mkdir(parents=True, exist_ok=True)
    cells_cdl.write_text("".join(p.read_text() for p in sorted((BUILD / "cdl").glob("*.cdl"))))
    res: dict = {}
    t0 = time.time()
    ok = True
    try:
        r = run_openroad(out, lef, libs, cells_cdl)
        res.update(r)
        res["cells"] = instance_count(out / "block.def")
        print(f"[block] routed: {sum(res['cells'].values())} instances, area {r['area_um2']} um2, "
              f"router violations {r['drvs']} ({time.time() - t0:.0f} s)", flush=True)
        ok &= r["drvs"] == 0
        for corner in ("typ", "slow"):
            lib = sorted((ROOT / "views/lib").glob(f"*_{corner}_*.lib"))
            st = run_sta(out, lib, corner)
            res[f"sta_{corner}"] = st
            print(f"[block] STA {corner}: worst path {' / '.join(st['path'])}: "
                  f"arrival {st['arrival_ns']} ns; warnings: {len(st['warnings'])}", flush=True)
            ok &= st["arrival_ns"] is not None and not st["warnings"]
        gds = merge_gds(out / "block.def", [TECH_LEF, lef], sorted((BUILD / "gds").glob("*.gds")),
                        out / f"{TOP}.gds")
        d = run_drc(gds, TOP, BUILD / "runs" / "drc" / TOP)
        res["drc"] = {"clean": d.clean, "counts": d.counts}
        print(f"[block] DRC: {'clean' if d.clean else d.counts} ({time.time() - t0:.0f} s)", flush=True)
        ok &= d.clean
        # LVS: the router's CDL of the block, with our cells' CDL, flat: our
        # cells are tapless, their bulks reach VDD/VSS only through the taps
        lvs_cdl = out / "block_lvs.cdl"
        # OpenROAD's write_cdl keeps VDD/VSS global: they are ports of the block
        # (the rails carry them to its edge), so the top .SUBCKT lists them
        top_cdl = re.sub(rf"^(\.SUBCKT {TOP}\b.*)$", r"\1 VDD VSS",
                         (out / "block.cdl").read_text(), count=1, flags=re.M)
        lvs_cdl.write_text(cells_cdl.read_text() + "\n" + top_cdl)
        lgds = lvs_layout(gds, out / "block.def", out / f"{TOP}_lvs.gds")
        v = run_lvs(lgds, lvs_cdl, TOP, BUILD / "runs" / "lvs" / TOP, run_mode="flat")
        res["lvs"] = {"match": v.match, "log": str(v.log)}
        print(f"[block] LVS: {'match' if v.match else 'NO MATCH'} ({time.time() - t0:.0f} s)", flush=True)
        ok &= v.match
    except CheckError as e:
        res["error"] = str(e)
        print(f"[block] FAIL: {e}", file=sys.stderr)
        ok = False
    res["ok"] = ok
    res["seconds"] = round(time.time() - t0, 1)
    (BUILD / "results").mkdir(parents=True, exist_ok=True)
    (BUILD / "results" / "block.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    print(f"== block: {'ok' if ok else 'FAIL'} in {res['seconds']} s", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
