"""The main job: build every cell and run sign-off, one step at a time.

    python -m creeptune.flow STEP [--cells a,b] [--jobs N]

Steps (each writes ``build/results/<step>/<cell>.json`` and exits non-zero when
any cell fails; a failing cell never stops the others, nothing already built
is removed):

    netlist  CDL (M devices, for LVS) and SPICE (X devices) from hdl21
    gds      layout of every cell through the stick compiler, plus the DRC and
             LVS context layouts and the abutment array
    drc      kit run_drc.py --no_density (extra rules on): tap alone, every
             other v1 cell between two taps TAP_PITCH apart, every v2 cell
             between kit cells, all of these in one run (a DRC sheet, each
             context 50 um from the next, a verdict per cell); the abutment
             arrays, a run each
    lvs      kit run_lvs.py, each cell against its hand-written CDL, in context
    pex      klayout-pex 2.5D (its own LVS must match)
    sim      ngspice on the extracted netlist at typ and slow: logic vs the
             Verilog function; tie DC level; tap/fill leakage; stage delays
    xor      Activ/GatPoly/Metal1 XOR against every kit cell
    mono     PDL cells (family "pdl") only: A->Z delay per tap code on the
             extracted netlist at typ and slow, both edges, must increase
             strictly with the code; build/reports/mono_<cell>.md
             (creeptune.checks.mono)
    report   build/reports/summary.md, results.json and PNGs
    views    library views (LEF, Verilog, CDL) of all cells into build/views/
             (reads build/gds and build/cdl; `make views` copies them to views/)
    views-check  views, then compare build/views with the committed views/
             byte-exact (unified diff on a difference) and check the LEF
             against the GDS (creeptune.checks.lefcheck)
    liberty  characterise every cell (creeptune.views.liberty) at typ, slow and
             fast into build/views/lib/*.lib (`make liberty-update` copies them
             to views/lib/)
    liberty-check  liberty, then compare build/views/lib with the committed
             views/lib (text without numbers identical, numbers within 1 %),
             re-simulate one arc per cell against the committed files
             (creeptune.checks.resim, 10 %) and read each in OpenSTA
             (tests/cases/liberty_sta.tcl, no warnings)
    all      every step above in order (views-check, liberty, liberty-check
             excepted)
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import template as T
from .cells import Cell, all_cells

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("CT_BUILD", ROOT / "build"))
NETLIST_PY = Path(os.environ.get("CT_NETLIST_PY", ROOT / ".venv-netlist/bin/python"))
CORNERS_SIGNOFF = ("typ", "slow")
ABUT = "ct_abut"
DRC_SHEET = "ct_drc_sheet"  # every cell's DRC context in one run (step_drc)

# the arc each logic cell is characterised on in the report
REPORT_ARC = {"csinv": ("A", "Z"), "c2mos": ("A", "Z"), "holdfix": ("A", "Z"),
              "quietdly": ("A", "Z"),
              "se2diff": ("A", "Z"), "diff2se": ("A", "Z")}


def jobs_default() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def gds(name: str) -> Path:
    return BUILD / "gds" / f"{name}.gds"


def cdl(name: str) -> Path:
    return BUILD / "cdl" / f"{name}.cdl"


def result_path(step: str, name: str) -> Path:
    return BUILD / "results" / step / f"{name}.json"


def save(step: str, name: str, data: dict):
    p = result_path(step, name)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(data, indent=1, sort_keys=True, default=str))


def load(step: str, name: str) -> dict | None:
    p = result_path(step, name)
    return json.loads(p.read_text()) if p.exists() else None


def drc_context(c: Cell) -> tuple[Path, str]:
    """(GDS, top) the cell's DRC runs on: v1, between two taps (the tap
    alone); v2, between kit cells (creeptune.kitarrays.between_kit)."""
    if c.kind == "tap":
        return gds(c.name), c.name
    if T.of(c) is T.V2:
        return BUILD / "drc_ctx" / f"{c.name}_kit.gds", f"{c.name}_kit"
    return BUILD / "drc_ctx" / f"{c.name}_taps.gds", f"{c.name}_taps"


def lvs_context(c: Cell) -> Path:
    """The layout LVS and kpex read: a v1 cell is tapless (its row between
    taps, flattened); a v2 cell carries its own ties (the cell itself)."""
    if T.of(c) is T.V2:
        return gds(c.name)
    return BUILD / "lvs_ctx" / f"{c.name}.gds"


def v1_cells(lib: dict[str, Cell]) -> list[str]:
    return sorted(n for n, c in lib.items() if T.of(c) is T.V1)


def v2_cells(lib: dict[str, Cell]) -> list[str]:
    return sorted(n for n, c in lib.items() if T.of(c) is T.V2)


# ----------------------------------------------------------------- steps
def step_netlist(cells: list[Cell], jobs: int) -> dict:
    """One netlist-venv process per cell (hdl21 lives in its own venv), cells
    in parallel."""
    if not NETLIST_PY.exists():
        raise RuntimeError(f"netlist: the netlist venv is missing ({NETLIST_PY}); run `make venvs`")

    def one(c: Cell) -> tuple[str, dict]:
        r = subprocess.run(
            [str(NETLIST_PY), "-m", "creeptune.netlist_export", "--cell", c.name,
             "--cdl", str(cdl(c.name)), "--spice", str(BUILD / "spice" / f"{c.name}.spice")],
            cwd=ROOT, capture_output=True, text=True,
            env={**os.environ, "PYTHONPATH": str(ROOT)})
        ok = r.returncode == 0
        msg = (r.stdout + r.stderr).strip()
        save("netlist", c.name, {"ok": ok, "msg": msg[-2000:]})
        return c.name, {"ok": ok, "msg": msg if not ok else ""}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, cells))


def step_gds(cells: list[Cell]) -> dict:
    from .arrays import abutment_array, between_taps, lvs_context as mk_lvs
    from .kitarrays import between_kit, kit_arrays
    from .layout import build_gds
    out = {}
    for c in cells:
        build_gds(c, gds(c.name))
        out[c.name] = {"ok": True}
    lib = all_cells()
    # contexts need the tap and fill cells built
    for need in ("ct_tap", "ct_fill_1", "ct_fill_2", "ct_fill_4"):
        if not gds(need).exists():
            build_gds(lib[need], gds(need))
    for c in cells:
        if T.of(c) is T.V2:
            between_kit(c.name, BUILD / "gds", drc_context(c)[0])
            continue
        if c.kind != "tap":
            between_taps(c.name, BUILD / "gds", drc_context(c)[0])
        if c.kind in ("logic", "tie", "latch"):
            mk_lvs(c.name, BUILD / "gds", lvs_context(c))
    for c in lib.values():
        if not gds(c.name).exists():
            build_gds(c, gds(c.name))
    # the v1 abutment array (v1 cells: one row height); the v2 cells beside
    # the kit's (creeptune.kitarrays)
    abutment_array(v1_cells(lib), BUILD / "gds", BUILD / "drc_ctx" / f"{ABUT}.gds", ABUT)
    kit_arrays(v2_cells(lib), BUILD / "gds", BUILD / "drc_ctx")
    return out


def step_drc(cells: list[Cell], jobs: int, arrays: bool) -> dict:
    """Every cell in its context (:func:`drc_context`), all of them in one
    run on a DRC sheet (checks.drc.run_drc_sheet: the deck's fixed cost
    once, not per cell), and with ``arrays`` the abutment arrays (a run
    each) beside it; a verdict per cell and per array."""
    from .checks.drc import run_drc_sheet

    def sheet(_=None) -> dict:
        res = run_drc_sheet([(c.name, *drc_context(c)) for c in cells],
                            BUILD / "runs" / "drc" / DRC_SHEET, DRC_SHEET)
        return {"ok": all(r.clean for r in res.values()), "context": DRC_SHEET,
                "cells": {n: {"ok": r.clean, "context": drc_context(lib[n])[1],
                              "counts": r.counts, "sheet": DRC_SHEET} for n, r in res.items()}}
    lib = {c.name: c for c in cells}
    extra = [(DRC_SHEET, sheet, None)]
    if arrays:
        extra += [(ABUT, _drc_array, None)] + _kit_array_items()
    res = run_parallel("drc", None, [], jobs, extra)
    done = res.pop(DRC_SHEET)
    for c in cells:  # the sheet's verdict, cell by cell (its error on each when it gave none)
        r = done["cells"][c.name] if "cells" in done else \
            {"ok": False, "context": drc_context(c)[1], "error": done.get("error")}
        save("drc", c.name, r)
        res[c.name] = r
        print(f"[drc] {c.name}: {'ok' if r['ok'] else 'FAIL'} (on {DRC_SHEET})", flush=True)
        if not r["ok"]:
            print("   ", r.get("error") or r.get("counts"), flush=True)
    return res


def _drc_array(_: Cell | None = None) -> dict:
    from .checks.drc import run_drc
    r = run_drc(BUILD / "drc_ctx" / f"{ABUT}.gds", ABUT, BUILD / "runs" / "drc" / ABUT)
    apart = (BUILD / "drc_ctx" / f"{ABUT}.apart.txt")
    pairs = apart.read_text().split("\n") if apart.exists() else []
    return {"ok": r.clean, "context": ABUT, "counts": r.counts,
            "pairs_wider_than_tap_span": [p for p in pairs if p]}


def _kit_array_items() -> list:
    """run_parallel extras: one DRC per kit-abutment array (creeptune.kitarrays)."""
    from .kitarrays import array_tops

    def drc_of(top):
        def run(_=None) -> dict:
            from .checks.drc import run_drc
            r = run_drc(BUILD / "drc_ctx" / f"{top}.gds", top, BUILD / "runs" / "drc" / top)
            return {"ok": r.clean, "context": top, "counts": r.counts}
        return run
    return [(top, drc_of(top), None) for top in array_tops(v2_cells(all_cells()))]


def _lvs_one(c: Cell) -> dict:
    from .checks.lvs import run_lvs
    if c.kind in ("tap", "fill"):
        # no devices: the kit extractor writes an empty netlist for such a cell,
        # so it is compared inside every logic cell's context (between taps,
        # with fills), where a short or a lost tie fails that cell's LVS.
        return {"ok": True, "match": None, "note": "no devices: checked inside every cell's LVS context"}
    r = run_lvs(lvs_context(c), cdl(c.name), c.name, BUILD / "runs" / "lvs" / c.name)
    return {"ok": r.match, "match": r.match, "log": str(r.log)}


def pex_netlist(c: Cell) -> Path:
    return BUILD / "pex" / f"{c.name}.spice"


def _pex_one(c: Cell) -> dict:
    from .checks.pex import run_pex
    if c.kind in ("tap", "fill"):
        return {"ok": True, "note": "no devices: nothing to extract"}
    p = run_pex(lvs_context(c), cdl(c.name), c.name, BUILD / "runs" / "pex" / c.name, threads=1)
    dst = pex_netlist(c)
    dst.parent.mkdir(parents=True, exist_ok=True)
    # drop kpex's date line so the file is the same for the same input
    dst.write_text("".join(l for l in p.read_text().splitlines(True) if "Date:" not in l))
    return {"ok": True, "netlist": str(dst)}


def _sim_one(c: Cell) -> dict:
    from . import sim
    work = BUILD / "runs" / "sim" / c.name
    res: dict = {"ok": True, "bias": {k: sim.BIAS[k] for k in CORNERS_SIGNOFF}}
    if c.kind in ("tap", "fill"):
        net = BUILD / "spice" / f"{c.name}.spice"
        for corner in CORNERS_SIGNOFF:
            r = sim.leakage_check(net, c, corner, work / corner)
            res[corner] = {"passed": r.passed, "i_vdd_A": r.i_vdd_A}
            res["ok"] &= r.passed
        res["test"] = "DC: all pins at DC, |I(VDD)| < 1 nA (no DC path)"
        return res
    net = pex_netlist(c)
    if not net.exists():
        raise RuntimeError(f"{c.name}: sim: no extracted netlist {net}; run the pex step")
    for corner in CORNERS_SIGNOFF:
        if c.kind == "tie":
            r = sim.dc_tie_check(net, c, corner, work / corner)
            res[corner] = {"passed": r.passed, "detail": str(r)}
            res["test"] = "DC: output within 5 % of its rail"
        else:
            if c.kind == "latch":
                # sequential: transparency while enabled, hold while not
                r = sim.seq_check(net, c, corner, work / corner)
                res["test"] = (f"transient, no load: per data vector, {c.enable}=1 -> outputs "
                               f"within 10 % of the function's rail; {c.enable}=0 and data "
                               f"flipped -> after {r.hold_ps:.0f} ps each output still holds "
                               f"(1 >= 90 %, 0 <= 10 % of VDD)")
            else:
                r = sim.logic_check(net, c, corner, work / corner)
            res[corner] = {"passed": r.passed, "table": r.table()}
            if c.kind == "latch":
                res[corner]["overshoot_V"] = r.overshoot_V
            arc = REPORT_ARC.get(c.family)
            if arc:
                d = sim.delay(net, c, corner, work / f"{corner}_dly", inp=arc[0], out=arc[1],
                              driver="inv", load_fF=REPORT_LOAD_FF)
                res[corner]["delay"] = {
                    k: getattr(d, k) for k in (
                        "inp", "out", "load_fF", "tpd_rise_ps", "tpd_fall_ps", "trans_rise_ps",
                        "trans_fall_ps", "energy_rise_fJ", "energy_fall_fJ", "ipeak_vdd_uA",
                        "ipeak_vss_uA", "didt_vdd_mA_per_ns", "didt_vss_mA_per_ns",
                        "runtime_s")}
        res["ok"] &= res[corner]["passed"]
    return res


REPORT_LOAD_FF = 10.0  # the report arc's load (kit inv_1 driver, stated bias)


def report_delay(c: Cell, corner: str) -> dict | None:
    """The sim step's report-arc measurement of ``c`` at ``corner`` (the bench
    ``sim.delay(net, c, corner, inp, out, driver="inv", load_fF=REPORT_LOAD_FF)``),
    or None when there is none newer than the extracted netlist.  The kit
    comparison takes it instead of running the same bench again."""
    p, net = result_path("sim", c.name), pex_netlist(c)
    if not (p.exists() and net.exists()) or p.stat().st_mtime < net.stat().st_mtime:
        return None
    d = (json.loads(p.read_text()).get(corner) or {}).get("delay")
    arc = REPORT_ARC.get(c.family)
    if not d or not arc or (d["inp"], d["out"], d["load_fF"]) != (*arc, REPORT_LOAD_FF):
        return None
    return d


def _xor_one(c: Cell) -> dict:
    from .checks.xor import kit_equal
    eq = kit_equal(gds(c.name), c.name)
    return {"ok": not eq, "equal_to": eq}


VIEWS = ROOT / "views"  # committed library views


def step_views() -> dict:
    """Write every library view of all cells into build/views/ (not per cell)."""
    from .views import write_views
    try:
        files = write_views(all_cells(), BUILD, BUILD / "views")
    except Exception as e:  # a missing GDS/CDL or a bad pin shape: named in e
        r = {"ok": False, "error": f"views: {e}"}
        print("   ", r["error"], flush=True)
    else:
        r = {"ok": True, "files": [str(f) for f in files]}
    save("views", "library", r)
    return {"library": r}


def step_views_check() -> dict:
    """Regenerate the views, compare with views/ byte-exact, check LEF vs GDS."""
    import difflib
    from .checks.lefcheck import check_lef
    from .views import FILES
    res = step_views()
    if not res["library"]["ok"]:
        return res
    out: dict[str, dict] = {}
    for rel in FILES:
        new, old = BUILD / "views" / rel, VIEWS / rel
        a = old.read_bytes() if old.exists() else b""
        b = new.read_bytes()
        same = old.exists() and a == b
        r = {"ok": same}
        if not same:
            diff = "".join(difflib.unified_diff(
                a.decode("utf-8", "replace").splitlines(True), b.decode("utf-8", "replace").splitlines(True),
                fromfile=f"views/{rel}" + ("" if old.exists() else " (missing)"),
                tofile=f"build/views/{rel}"))
            r["error"] = f"views/{rel} differs from the regenerated file; run `make views` to update"
            print(f"[views-check] {rel}: DIFFERS\n{diff}", flush=True)
        out[f"views/{rel}"] = r
    errs = check_lef(BUILD / "views" / "lef" / "creeptune.lef", all_cells(), BUILD / "gds")
    for e in errs:
        print(f"[views-check] {e}", flush=True)
    out["lefcheck"] = {"ok": not errs, "errors": errs}
    save("views-check", "library", out)
    return out


def step_liberty(jobs: int) -> dict:
    """Characterise every cell into build/views/lib (one pool over all points)."""
    from .views.liberty import characterise
    try:
        info = characterise(list(all_cells().values()), BUILD / "views" / "lib",
                            build=BUILD, jobs=jobs)
    except Exception as e:  # a failed simulation names its cell and point
        r = {"ok": False, "error": f"liberty: {e}"}
        print("   ", r["error"], flush=True)
    else:
        r = {"ok": True, **info}
    save("liberty", "library", r)
    return {"library": r}


def step_liberty_check(jobs: int) -> dict:
    """Regenerate, compare with views/lib (1 %), resim (10 %), OpenSTA."""
    from .checks.libsta import run_sta
    from .checks.resim import run_resim
    from .views.liberty import LIB_NAMES, REL_TOL, compare
    out = step_liberty(jobs)
    committed = [VIEWS / "lib" / f"{n}.lib" for n in LIB_NAMES.values()]
    if out["library"]["ok"]:
        for f in committed:
            new = BUILD / "views" / "lib" / f.name
            if not f.exists():
                out[f"views/lib/{f.name}"] = {"ok": False, "error": "missing; run `make liberty-update`"}
                continue
            probs = compare(f.read_text(), new.read_text(), REL_TOL)
            out[f"views/lib/{f.name}"] = {"ok": not probs, "differences": probs[:50]}
            for p in probs[:20]:
                print(f"[liberty-check] {f.name}: {p}", flush=True)
    present = [f for f in committed if f.exists()]
    try:
        rows = run_resim(present, build=BUILD, jobs=jobs)
        for row in rows:
            print(f"[liberty-check] resim {row.line()}", flush=True)
        out["resim"] = {"ok": bool(rows) and all(x.passed for x in rows),
                        "rows": [x.line() for x in rows]}
    except Exception as e:
        out["resim"] = {"ok": False, "error": f"resim: {e}"}
        print("   ", out["resim"]["error"], flush=True)
    for f in present:
        r = run_sta(f)
        print(f"[liberty-check] sta {f.name}: {'ok' if r.passed else 'FAIL'} "
              f"{r.arrival_line} {'; '.join(r.problems)}", flush=True)
        out[f"sta:{f.name}"] = {"ok": r.passed, "problems": r.problems,
                                "arrival": r.arrival_line}
    save("liberty-check", "library", out)
    return out


def _mono_one(c: Cell) -> dict:
    from .checks import mono
    net = pex_netlist(c)
    if not net.exists():
        raise RuntimeError(f"{c.name}: mono: no extracted netlist {net}; run the pex step")
    delays = mono.measure(c, net, BUILD / "runs" / "mono" / c.name)
    ok, res = mono.verdict(delays)
    rep = BUILD / "reports" / f"mono_{c.name}.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(mono.report_md(c.name, res))
    return {"ok": ok, "delays_ps": delays, "report": str(rep),
            "max_abs_dnl_typ": {e: res["typ"][e].max_abs_dnl for e in res["typ"]}}


STEPS = {"mono": _mono_one, "lvs": _lvs_one, "pex": _pex_one, "sim": _sim_one, "xor": _xor_one}


def run_parallel(step: str, fn, cells: list[Cell], jobs: int, extra=()) -> dict:
    """Run fn on every cell; failures are recorded, never raised.  The
    ``extra`` items (the abutment array: one long run) start first, so that
    they do not trail alone at the end."""
    out: dict[str, dict] = {}
    items = list(extra) + [(c.name, fn, c) for c in cells]
    t0 = time.time()
    done = 0

    def one(item):
        name, f, arg = item
        s = time.time()
        try:
            r = f(arg)
        except Exception as e:  # a crashed tool is a failure, named
            r = {"ok": False, "error": f"{name}: {step}: {e}",
                 "trace": traceback.format_exc(limit=3)}
        r["seconds"] = round(time.time() - s, 1)
        save(step, name, r)
        return name, r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for name, r in ex.map(one, items):
            done += 1
            out[name] = r
            status = "ok" if r["ok"] else "FAIL"
            print(f"[{step}] {done}/{len(items)} {name}: {status} ({r['seconds']} s, "
                  f"{time.time() - t0:.0f} s elapsed)", flush=True)
            if not r["ok"]:
                print("   ", r.get("error") or {k: v for k, v in r.items() if k != "trace"}, flush=True)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="creeptune.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=["netlist", "gds", "drc", "lvs", "pex", "sim", "xor",
                                     "mono", "report", "views", "views-check", "liberty",
                                     "liberty-check", "all"])
    ap.add_argument("--cells", default="", help="comma-separated cell names (default: all)")
    ap.add_argument("--jobs", type=int, default=jobs_default())
    a = ap.parse_args(argv)
    lib = all_cells()
    if a.cells:
        unknown = [n for n in a.cells.split(",") if n not in lib]
        if unknown:
            print(f"error: unknown cell(s) {unknown}", file=sys.stderr)
            return 2
        cells = [lib[n] for n in a.cells.split(",")]
    else:
        cells = list(lib.values())
    steps = (["netlist", "gds", "drc", "lvs", "pex", "sim", "mono", "xor", "views", "report"]
             if a.step == "all" else [a.step])
    failed = []
    for st in steps:
        t0 = time.time()
        if st == "netlist":
            res = step_netlist(cells, a.jobs)
            for n, r in res.items():
                if not r["ok"]:
                    print(f"[netlist] {n}: FAIL {r['msg']}")
        elif st == "gds":
            res = step_gds(cells)
        elif st == "views":
            res = step_views()
        elif st == "views-check":
            res = step_views_check()
        elif st == "liberty":
            res = step_liberty(a.jobs)
        elif st == "liberty-check":
            res = step_liberty_check(a.jobs)
        elif st == "report":
            from .report import write_report
            write_report(BUILD)
            res = {}
        elif st == "mono":
            pdl = [c for c in cells if c.family == "pdl"]
            if a.step == "mono" and a.cells and len(pdl) != len(cells):
                print("error: mono runs on PDL cells only", file=sys.stderr)
                return 2
            res = run_parallel(st, STEPS[st], pdl, a.jobs)
        elif st == "drc":
            res = step_drc(cells, a.jobs, arrays=not a.cells)
        else:
            res = run_parallel(st, STEPS[st], cells, a.jobs)
        bad = [n for n, r in res.items() if not r.get("ok")]
        print(f"== {st}: {len(res) - len(bad)}/{len(res)} ok in {time.time() - t0:.1f} s", flush=True)
        failed += [f"{st}:{n}" for n in bad]
    if failed:
        print("FAILED: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
