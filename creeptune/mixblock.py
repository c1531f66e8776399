"""The mixed block: the kit's cells and our v2 cells in the same rows.

    python -m creeptune.mixblock            (or: make mixblock)

OpenROAD runs openroad/mixed_block.tcl (one thread) on tests/cases/mixed_block.v
with the kit's LEF and Liberty beside ours: ``initialize_floorplan`` with the
kit's CoreSite and our ct_site2 (no hand-made floorplan), Metal1/3/5 tracks on
0.42 (openroad/tracks.tcl), the bias nets routed as dont_touch signal nets.
Then, from the routed DEF:

* the rows' sequences of masters; the placement check passes only when some
  row holds our cells (``ct_*``) and kit cells (``sg13g2_*``) interleaved, fill
  and decap cells not counted (:func:`mixed_rows`);
* router violations (0 required);
* our GDS and the kit's merged into the DEF: kit DRC ``--no_density`` clean;
* kit LVS (``run_lvs.py``, verdict from its log) against OpenROAD's
  ``write_cdl`` with our CDL and the kit's.

The constraints are tests/cases/mixed_block.sdc with the numbers of
``spec.MIXED_BLOCK``.  Results: build/mixblock/report.json.  The helpers
(OpenROAD runner, GDS merge, LVS layout, STA) are creeptune.block's.
"""
from __future__ import annotations

import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import block as B
from . import spec
from . import template as T
from .checks.common import STDCELL_CDL, CheckError
from .kit import KIT, STDCELL_GDS, TECH_LEF

TOP = "ct_mixed_block"
VERILOG = B.ROOT / "tests/cases/mixed_block.v"
SDC = B.ROOT / "tests/cases/mixed_block.sdc"
TCL = B.ROOT / "openroad/mixed_block.tcl"
KIT_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIB = KIT / "libs.ref/sg13g2_stdcell/lib"
KIT_SITE = "CoreSite"
KIT_FILLS = ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")
# physical-only cells the placement check does not count (an ORFS flow fills
# with the decaps too)
NOT_COUNTED = frozenset(KIT_FILLS) | {"sg13g2_decap_4", "sg13g2_decap_8"}
BIAS_NETS = ("VBN", "VBP")
OURS, KITS = "ct_", "sg13g2_"
CORNER_FILES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}


# ----------------------------------------------------------------- the DEF
@dataclass
class Row:
    y: float                    # um
    sites: list[str]            # the DEF rows at this y (one per site)
    masters: list[str]          # left to right, every placed cell


def parse_rows(def_text: str) -> list[Row]:
    """Physical rows of a placed DEF, bottom up: the DEF's rows grouped by y
    (OpenROAD writes one row per site at each y), each with its components'
    masters ordered by x.  A component not placed, or not on a row, raises."""
    dbu = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", def_text, re.M).group(1))
    rows: dict[int, list[str]] = {}
    for m in re.finditer(r"^ROW \S+ (\S+) -?\d+ (-?\d+) ", def_text, re.M):
        rows.setdefault(int(m.group(2)), []).append(m.group(1))
    if not rows:
        raise ValueError("no ROW in the DEF")
    comp = def_text[def_text.index("\nCOMPONENTS"):def_text.index("END COMPONENTS")]
    cells: dict[int, list[tuple[int, str]]] = {y: [] for y in rows}
    for stmt in comp.split(";")[1:]:
        m = re.match(r"\s*-\s+(\S+)\s+(\S+)", stmt)
        if not m:
            continue
        p = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", stmt)
        if not p:
            raise ValueError(f"component {m.group(1)} ({m.group(2)}) is not placed")
        x, y = int(p.group(1)), int(p.group(2))
        if y not in cells:
            raise ValueError(f"component {m.group(1)} at y={y / dbu} um is on no row")
        cells[y].append((x, m.group(2)))
    return [Row(y / dbu, sorted(rows[y]), [n for _, n in sorted(cells[y])])
            for y in sorted(rows)]


def kinds(masters: list[str], ignore: frozenset[str] = frozenset()) -> list[str]:
    """'ours' / 'kit' per master, those in ``ignore`` (fillers) left out."""
    out = []
    for n in masters:
        if n in ignore:
            continue
        if n.startswith(OURS):
            out.append("ours")
        elif n.startswith(KITS):
            out.append("kit")
        else:
            raise ValueError(f"{n}: neither ours ({OURS}*) nor the kit's ({KITS}*)")
    return out


def interleaved(masters: list[str], ignore: frozenset[str] = frozenset()) -> bool:
    """A kit cell between two of ours, or one of ours between two kit cells:
    three or more runs of one kind, fillers ignored."""
    k = kinds(masters, ignore)
    runs = sum(1 for i, v in enumerate(k) if i == 0 or v != k[i - 1])
    return runs >= 3


def mixed_rows(rows: list[Row], ignore: frozenset[str] = NOT_COUNTED) -> list[float]:
    """The y of every row holding ours and kit cells interleaved."""
    return [r.y for r in rows if interleaved(r.masters, ignore)]


def placement_check(def_path: Path) -> dict:
    rows = parse_rows(def_path.read_text())
    mixed = mixed_rows(rows)
    return {"ok": bool(mixed), "mixed_rows_y": mixed,
            "rows": [{"y": r.y, "sites": r.sites, "masters": r.masters,
                      "mixed": r.y in mixed} for r in rows]}


def row_text(r: dict, ignore=NOT_COUNTED) -> str:
    seq = [n for n in r["masters"] if n not in ignore]
    fills = len(r["masters"]) - len(seq)
    return (f"y={r['y']:7.2f} {'MIXED ' if r['mixed'] else '      '}"
            f"{' '.join(seq) or '(empty)'}  [+{fills} fill/decap]")


# ----------------------------------------------------------------- inputs
def sdc_env() -> dict[str, str]:
    """spec.MIXED_BLOCK as the variables tests/cases/mixed_block.sdc reads."""
    S = spec.MIXED_BLOCK
    return {"CT_MB_CLOCK_PORT": S.clock_port, "CT_MB_CLOCK_PERIOD": f"{S.clock_period_ns:g}",
            "CT_MB_INPUT_DELAY": f"{S.input_delay_ns:g}",
            "CT_MB_OUTPUT_DELAY": f"{S.output_delay_ns:g}",
            "CT_MB_INPUT_TRANSITION": f"{S.input_transition_ns:g}",
            "CT_MB_LOAD": f"{S.load_pF:g}", "CT_MB_STATIC_PORTS": " ".join(S.static_ports)}


def libs(corner: str) -> list[Path]:
    """The kit's Liberty first (its pF and ns are the SDC's), then ours: the
    regenerated build/views/lib when there, else the committed views/lib."""
    kit = KIT_LIB / f"sg13g2_stdcell_{CORNER_FILES[corner]}.lib"
    ours = B.BUILD / "views/lib" / f"creeptune_{CORNER_FILES[corner]}.lib"
    if not ours.exists():
        ours = B.ROOT / "views/lib" / ours.name
    for p in (kit, ours):
        if not p.exists():
            raise CheckError(TOP, "inputs", f"no Liberty {p}")
    return [kit, ours]


def our_views(out: Path) -> Path:
    """Our LEF (both SITEs) from build/gds, written into ``out`` (not into the
    shared build/views)."""
    from .cells import all_cells
    from .views import write_views
    write_views(all_cells(), B.BUILD, out)
    return out / "lef/creeptune.lef"


def masters_cdl(out: Path) -> Path:
    """Our cells' CDL and the kit's, one file (write_cdl's masters, LVS reference)."""
    ours = sorted((B.BUILD / "cdl").glob("*.cdl"))
    if not ours:
        raise CheckError(TOP, "inputs", f"no CDL in {B.BUILD / 'cdl'}; run the netlist step")
    p = out / "cells.cdl"
    p.write_text("".join(q.read_text() for q in ours) + "\n" + STDCELL_CDL.read_text())
    return p


def v2_logic(lib=None) -> list[str]:
    """The v2 cells the design instantiates: all but the fills (filler
    placement fills a mixed row with the kit's fills; ours serve rows of our
    site alone, checked in the kit-abutment arrays)."""
    from .cells import all_cells
    from .flow import v2_cells
    lib = lib or all_cells()
    return [n for n in v2_cells(lib) if lib[n].kind != "fill"]


def v2_missing(def_path: Path) -> list[str]:
    """The v2 cells of :func:`v2_logic` the routed block does not use."""
    used = B.instance_count(def_path)
    return [n for n in v2_logic() if n not in used]


# ----------------------------------------------------------------- steps
def route(out: Path, lef: Path, cdl: Path) -> dict:
    env = {"CT_TECH_LEF": str(TECH_LEF), "CT_KIT_LEF": str(KIT_LEF), "CT_LEF": str(lef),
           "CT_LIBS": " ".join(str(p) for p in libs("typ")), "CT_VERILOG": str(VERILOG),
           "CT_TOP": TOP, "CT_SDC": str(SDC), "CT_OUT": str(out), "CT_SITE": KIT_SITE,
           "CT_ADDITIONAL_SITES": T.V2.SITE, "CT_FILLS": " ".join(KIT_FILLS),
           "CT_BIAS_NETS": " ".join(BIAS_NETS),
           "CT_TRACKS": str(B.TRACKS),
           "CT_CDL": str(cdl), **sdc_env()}
    return B.openroad(TCL, out, env, TOP)


def sta(out: Path) -> dict:
    sets = tuple(f"set ::env({k}) {{{v}}}" for k, v in sdc_env().items())
    res = {}
    for corner in CORNER_FILES:
        st = B.run_sta(out, libs(corner), corner, top_name=TOP,
                       constraints=(*sets, f"read_sdc {SDC}"))
        res[corner] = st
    return res


def drc(out: Path, lef: Path) -> tuple[Path, dict]:
    from .checks.drc import run_drc
    gds = B.merge_gds(out / "block.def", [TECH_LEF, KIT_LEF, lef],
                      sorted((B.BUILD / "gds").glob("*.gds")), out / f"{TOP}.gds",
                      top_name=TOP, library_gds=[STDCELL_GDS])
    d = run_drc(gds, TOP, B.BUILD / "runs" / "drc" / TOP)
    return gds, {"clean": d.clean, "counts": d.counts, "lyrdb": str(d.lyrdb)}


def lvs(out: Path, gds: Path, cdl: Path) -> dict:
    """Flat kit LVS: OpenROAD's CDL of the block (VDD/VSS made its ports) after
    our cells' and the kit's CDL; the layout without the cells' own labels."""
    from .checks.lvs import run_lvs
    top_cdl = re.sub(rf"^(\.SUBCKT {TOP}\b.*)$", r"\1 VDD VSS",
                     (out / "block.cdl").read_text(), count=1, flags=re.M)
    ref = out / "block_lvs.cdl"
    ref.write_text(cdl.read_text() + "\n" + top_cdl)
    lgds = B.lvs_layout(gds, out / "block.def", out / f"{TOP}_lvs.gds", top_name=TOP,
                        row_height=T.V2.HEIGHT)
    v = run_lvs(lgds, ref, TOP, B.BUILD / "runs" / "lvs" / TOP, run_mode="flat")
    return {"match": v.match, "log": str(v.log)}


def summary(res: dict) -> list[str]:
    lines = []
    pl = res.get("placement")
    if pl:
        lines.append("[mixblock] rows of the routed DEF (bottom up; fill cells counted, not listed):")
        lines += [f"  {row_text(r)}" for r in pl["rows"]]
        lines.append(f"[mixblock] placement: {'ok' if pl['ok'] else 'FAIL'}: rows mixing ours "
                     f"and the kit's (interleaved) at y = {pl['mixed_rows_y']} um")
    if "drvs" in res:
        lines.append(f"[mixblock] router violations: {res['drvs']}")
    for c, st in res.get("sta", {}).items():
        lines.append(f"[mixblock] STA {c} (information): slack {st['slack_ns']} ns, "
                     f"warnings {len(st['warnings'])}")
    if "drc" in res:
        lines.append(f"[mixblock] DRC: {'clean' if res['drc']['clean'] else res['drc']['counts']}")
    if "lvs" in res:
        lines.append(f"[mixblock] LVS: {'match' if res['lvs']['match'] else 'NO MATCH'}")
    return lines


def signoff(out: Path, res: dict) -> bool:
    """Route, then every check; fills ``res``; True when all pass."""
    lef = our_views(out / "views")
    cdl = masters_cdl(out)
    res.update(route(out, lef, cdl))
    ok = res["drvs"] == 0
    res["cells"] = B.instance_count(out / "block.def")
    res["v2_missing"] = v2_missing(out / "block.def")
    ok &= not res["v2_missing"]
    res["placement"] = placement_check(out / "block.def")
    ok &= res["placement"]["ok"]
    res["sta"] = sta(out)
    ok &= all(st["arrival_ns"] is not None for st in res["sta"].values())
    gds, res["drc"] = drc(out, lef)
    ok &= res["drc"]["clean"]
    res["lvs"] = lvs(out, gds, cdl)
    return ok and res["lvs"]["match"]


def main(argv=None) -> int:
    out = B.BUILD / "mixblock"
    out.mkdir(parents=True, exist_ok=True)
    res: dict = {}
    t0 = time.time()
    try:
        ok = signoff(out, res)
    except (CheckError, ValueError) as e:
        res["error"] = str(e)
        print(f"[mixblock] FAIL: {e}", file=sys.stderr)
        ok = False
    res["ok"] = ok
    res["seconds"] = round(time.time() - t0, 1)
    (out / "report.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    print("\n".join(summary(res)), flush=True)
    if res.get("v2_missing"):
        print(f"[mixblock] v2 cells not in the block: {res['v2_missing']}", flush=True)
    print(f"== mixblock: {'ok' if ok else 'FAIL'} in {res['seconds']} s", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
