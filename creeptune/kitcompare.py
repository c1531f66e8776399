"""Quietness bench: our cells against the nearest kit cells, same bench.

    python -m creeptune.kitcompare --test [--jobs N]   (make test)
    python -m creeptune.kitcompare [--jobs N]          (make kit-compare)

Targets, loads and the kit cells that answer each of our cells:
``creeptune.spec`` (nothing is restated here).

Our cells: the extracted netlists build/pex/<cell>.spice (run the pex step
first) and build/gds/<cell>.gds (area).  Kit cells: extracted here from the kit GDS
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds) with
klayout-pex 2.5D (``checks.pex.run_pex``, the function the sizing loop's
kit_reference uses), the schematic being the cell's slice of the kit CDL (multi-finger devices
written per finger, see split_fingers);
everything goes to build/kit/<cell>/.  A failing extraction (or kpex LVS
mismatch) is an error: no schematic-level fallback.

Bench: ``sim.delay`` on the report arc (flow.REPORT_ARC; kit cells A->X/Y),
driven by a kit inv_1 (driver='inv'), stated bias (sim.BIAS); where the flow's
sim step already ran that bench (our cells at its 10 fF load,
``flow.report_delay``) its numbers are taken, not simulated again.  Per cell: area
(prBoundary), delay (mean of the rise and fall 50 % delays), output transition
(mean 20-80 %), energy per transition (mean of the rise and fall VDD energies),
peak |I| on VDD and on VSS, peak |dI/dt| (max of both rails).  ``flow.jobs_default()``
workers, one ngspice thread each.

Runs (``--test``): hold-fix cells at the spec corners, at their own load and
the spec's report loads; the hold-fix kit cells at every one of those loads;
buffers and kit buffers at the buffer load.  Without ``--test`` (make
kit-compare) also the fast corner, buffers at 2 fF and the csinv stages beside
the kit inverters (information, no target).

Outputs: build/reports/kit_compare.md (+ .json, + png/peak_vs_kit.png) and the
not-met list build/reports/unmet.md (+ .json, ``creeptune.unmet``: the targets
not met, the CI row, then every ``spec.NOT_BUILT`` row).  Only
without ``--test``: the committed summary reports/kit_compare.md.  A target
without a verdict (extraction or bench failed, netlist or GDS missing, NaN)
fails the step with the cell and the step named; a target not met does not.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from . import flow, spec, unmet
from .cells import SUPPLY, Cell, Pin, all_cells

BUILD = flow.BUILD
KIT_DIR = BUILD / "kit"
STEP = spec.STEP
FULL_EXTRA_CORNERS = ("fast",)  # make kit-compare only, information
INFO_LOAD = 2.0  # make kit-compare only: buffers and stages also at 2 fF
# make kit-compare only, information: the csinv stages beside the kit inverters at 10 fF
STAGE_KITS = ("sg13g2_inv_1", "sg13g2_inv_2")
STAGE_LOAD = 10.0

_lock = threading.Lock()


def log(msg: str) -> None:
    with _lock:
        print(msg, flush=True)


# ------------------------------------------------------------------ kit cells
def kit_cdl_slice(kit_cell: str, dst: Path) -> Path:
    """The kit CDL's ``.SUBCKT kit_cell`` ... ``.ENDS`` block, alone, in dst."""
    from .checks.common import STDCELL_CDL
    text = STDCELL_CDL.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(kit_cell)}\s.*?^\.ENDS\b.*?$", text,
                  re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise RuntimeError(f"{kit_cell}: not in the kit CDL {STDCELL_CDL}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(split_fingers(m.group(0)) + "\n")
    return dst


def split_fingers(cdl: str) -> str:
    """Write each ``ng=N`` (N > 1) device as N parallel ng=1 devices of w/N.

    The same circuit: kpex's LVS runs with combine_devices skipped, so the kit
    layout extracts one device per finger and a multi-finger schematic line
    would not match it."""
    out = []
    for line in cdl.splitlines():
        m = re.match(r"^(M\S+)(\s.*?\bw=)([0-9.]+)(u|n)(\s.*?\bng=)(\d+)(.*)$", line, re.I)
        if not m or int(m.group(6)) <= 1:
            out.append(line)
            continue
        ng = int(m.group(6))
        w = float(m.group(3)) * (1e3 if m.group(4).lower() == "u" else 1.0) / ng  # nm
        for f in range(ng):
            out.append(f"{m.group(1)}_f{f}{m.group(2)}{w:.2f}n{m.group(5)}1{m.group(7)}")
    return "\n".join(out)


def kit_cell_obj(kit_cell: str) -> tuple[Cell, str, str]:
    from . import sim
    pins = sim.subckt_pins(sim.KIT_STDCELL_SPICE, kit_cell)
    outs = [p for p in pins if p in ("X", "Y", "Q", "Z")]
    ins = [p for p in pins if p not in ("VDD", "VSS") and p not in outs]
    inverting = kit_cell.startswith(("sg13g2_inv", "sg13g2_nand", "sg13g2_nor", "sg13g2_einvn"))
    cell = Cell(kit_cell, "kit", "logic", [Pin(i, "input") for i in ins]
                + [Pin(o, "output") for o in outs] + SUPPLY,
                function={outs[0]: ("~" if inverting else "") + ins[0]})
    return cell, ins[0], outs[0]


def extract_kit(kit_cell: str) -> Path:
    """kpex 2.5D of the kit cell from the kit GDS into build/kit/<cell>/."""
    from .checks.common import STDCELL_GDS
    from .checks.pex import run_pex
    out = KIT_DIR / kit_cell
    cdl = kit_cdl_slice(kit_cell, out / f"{kit_cell}.cdl")
    t0 = time.time()
    net = run_pex(STDCELL_GDS, cdl, kit_cell, out / "pex", threads=1)
    log(f"[kit-compare] extracted {kit_cell} ({time.time() - t0:.0f} s): {net}")
    return net


def gds_area(gds: Path, cell: str) -> float:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(189, 4)
    bb = c.dbbox_per_layer(li) if li is not None else c.dbbox()
    if bb.empty():
        bb = c.dbbox()
    return round(bb.width() * bb.height(), 4)


# ------------------------------------------------------------------ bench
def metrics(d) -> dict:
    """The comparison's numbers of a sim.delay result (or of the dict of its
    fields that the flow's sim step saves)."""
    if isinstance(d, dict):
        from types import SimpleNamespace
        d = SimpleNamespace(**{"runtime_s": 0.0, **d})
    return {"delay_ps": 0.5 * (d.tpd_rise_ps + d.tpd_fall_ps),
            "tpd_rise_ps": d.tpd_rise_ps, "tpd_fall_ps": d.tpd_fall_ps,
            "trans_ps": 0.5 * (d.trans_rise_ps + d.trans_fall_ps),
            "energy_fJ": 0.5 * (d.energy_rise_fJ + d.energy_fall_fJ),
            "ipeak_vdd_uA": d.ipeak_vdd_uA, "ipeak_vss_uA": d.ipeak_vss_uA,
            "ipeak_uA": max(d.ipeak_vdd_uA, d.ipeak_vss_uA),
            "didt_mA_per_ns": max(d.didt_vdd_mA_per_ns, d.didt_vss_mA_per_ns),
            "runtime_s": d.runtime_s}


def run_one(name, cell, net, inp, out, corner, load):
    from . import sim
    work = KIT_DIR / "sim" / name / f"{corner}_{load:g}fF"
    d = sim.delay(net, cell, corner, work, inp=inp, out=out, driver="inv", load_fF=load)
    return metrics(d)


def _ordered(*groups) -> tuple[str, ...]:
    out: list[str] = []
    for g in groups:
        out += [x for x in g if x not in out]
    return tuple(out)


def plan(test: bool, lib: dict) -> dict:
    """What runs: {'holdfix', 'buffer', 'stage': our cell names, 'corners',
    'runs': {cell: [(corner, load)]}, 'kit': kit cell names}."""
    corners = _ordered(spec.HOLDFIX.corners, spec.BUFFER.corners,
                       () if test else FULL_EXTRA_CORNERS)
    hold = sorted((n for n in lib if spec.is_holdfix(n)), key=spec.holdfix_target)
    bufs = sorted((n for n in lib if spec.is_buffer(n)),
                  key=lambda n: (not n.startswith("ct_se2diff"), n))
    stages = [] if test else [n for n, c in lib.items() if c.family == "csinv"]
    runs: dict[str, list] = {}
    hold_loads = sorted({spec.holdfix_target(n)[1] for n in hold})
    for n in hold:
        loads = _ordered((spec.holdfix_target(n)[1],), spec.HOLDFIX.report_loads_fF)
        runs[n] = [(c, l) for c in corners for l in loads]
    info = () if test else (INFO_LOAD,)
    for n in bufs:
        runs[n] = [(c, l) for c in corners for l in _ordered((spec.BUFFER.load_fF,), info)]
    for n in stages:
        runs[n] = [(c, l) for c in corners for l in _ordered((STAGE_LOAD,), info)]
    kit_loads = sorted(set(hold_loads) | set(spec.HOLDFIX.report_loads_fF))
    for k in spec.HOLDFIX.kit_cells:
        runs[k] = [(c, l) for c in corners for l in kit_loads]
    for k in spec.BUFFER.kit_cells:
        runs[k] = [(c, l) for c in corners for l in _ordered((spec.BUFFER.load_fF,), info)]
    for k in ([] if test else STAGE_KITS):
        runs[k] = [(c, l) for c in corners for l in _ordered((STAGE_LOAD,), info)]
    kit = list(spec.HOLDFIX.kit_cells) + list(spec.BUFFER.kit_cells) \
        + ([] if test else list(STAGE_KITS))
    return {"holdfix": hold, "buffer": bufs, "stage": stages, "corners": corners,
            "runs": runs, "kit": kit}


def _cost(name: str, corner: str, load: float) -> float:
    """Rough relative run time, to start the long benches first."""
    n = spec.holdfix_target(name)[0] if spec.is_holdfix(name) else 100.0
    return n * (1.5 if corner == "slow" else 1.0) * (1.0 + load / 50.0)


def measure(p: dict, lib: dict, jobs: int, t0: float) -> tuple[dict, dict, list[str]]:
    """Extract the kit cells, run every bench.  Returns (data, entries, errors):
    data {cell: {"area_um2", key(corner, load): metrics}}."""
    from .checks.common import STDCELL_GDS
    errors: list[str] = []
    entries: dict[str, dict] = {}
    for n in p["holdfix"] + p["buffer"] + p["stage"]:
        c = lib[n]
        net, g = flow.pex_netlist(c), flow.gds(n)
        if not net.exists():
            errors.append(f"{n}: {STEP}: no extracted netlist {net} (run the pex step)")
            continue
        if not g.exists():
            errors.append(f"{n}: {STEP}: no layout {g} (run the gds step)")
            continue
        try:
            i, o = flow.REPORT_ARC[c.family]
            entries[n] = {"cell": c, "net": net, "inp": i, "out": o, "kit": False,
                          "area": gds_area(g, n)}
        except Exception as ex_:
            errors.append(f"{n}: {STEP}: cannot set up the bench: {ex_!r}")
    data: dict[str, dict] = {}
    for n, e in entries.items():
        data[n] = {"area_um2": e["area"]}
    njobs = sum(len(p["runs"][n]) for n in list(entries) + p["kit"])
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fut: dict = {}
        for k in p["kit"]:
            fut[ex.submit(extract_kit, k)] = ("extract", k, None, None)

        def submit_sims(n):
            e = entries[n]
            for c, l in sorted(p["runs"][n], key=lambda r: -_cost(n, *r)):
                # the sim step ran this very bench (report arc, inv driver): take it
                saved = None if e["kit"] or l != flow.REPORT_LOAD_FF else \
                    flow.report_delay(e["cell"], c)
                fut[ex.submit(metrics, saved) if saved else
                    ex.submit(run_one, n, e["cell"], e["net"], e["inp"], e["out"], c, l)] = \
                    ("sim", n, c, l)

        for n in sorted((n for n in entries), key=lambda n: -_cost(n, "slow", 50.0)):
            submit_sims(n)
        while fut:
            ready, _ = wait(list(fut), return_when=FIRST_COMPLETED)
            for f in ready:
                what, n, c, l = fut.pop(f)
                if what == "extract":
                    try:
                        net = f.result()
                    except Exception as ex_:
                        errors.append(f"{n}: {STEP}: kit extraction failed: {ex_}")
                        done += len(p["runs"][n])
                        continue
                    try:
                        cell, i, o = kit_cell_obj(n)
                        entries[n] = {"cell": cell, "net": net, "inp": i, "out": o,
                                      "kit": True, "area": gds_area(STDCELL_GDS, n)}
                    except Exception as ex_:
                        errors.append(f"{n}: {STEP}: cannot set up the bench: {ex_!r}")
                        done += len(p["runs"][n])
                        continue
                    data[n] = {"area_um2": entries[n]["area"]}
                    submit_sims(n)
                    continue
                done += 1
                try:
                    m = f.result()
                except Exception as ex_:
                    errors.append(f"{n}: {STEP}: bench {c} {l:g} fF failed: {ex_}")
                    log(f"[{STEP}] {done}/{njobs} {n} {c} {l:g} fF: FAILED ({ex_})")
                    continue
                data[n][spec.key(c, l)] = m
                log(f"[{STEP}] {done}/{njobs} {n} {c} {l:g} fF: {m['delay_ps']:.1f} ps, "
                    f"peak VDD {m['ipeak_vdd_uA']:.0f} / VSS {m['ipeak_vss_uA']:.0f} uA, "
                    f"{m['energy_fJ']:.1f} fJ ({m['runtime_s']:.0f} s, "
                    f"{time.time() - t0:.0f} s total)")
    return data, entries, errors


def judge(p: dict, data: dict) -> tuple[list, dict, list[str]]:
    """(verdict rows, kit answers per cell, errors)."""
    kits = {k: data[k] for k in p["kit"] if k in data}
    rows, answers, errors = [], {}, []
    for n in p["holdfix"] + p["buffer"]:
        if n not in data:
            continue  # its error is already listed
        try:
            if spec.is_holdfix(n):
                a = spec.holdfix_answers(n, kits)
                rows += spec.quiet_verdicts(n, data[n], a)
                answers[n] = {c: {x: a[c][x] for x in ("kit_cell", "k", "name", "why")}
                              for c in a}
            else:
                rows += spec.buffer_verdicts(n, data[n], kits)
                answers[n] = {"kit_cell": spec.buffer_answer(n, data[n], kits)}
        except spec.NoVerdict as e:
            errors.append(str(e))
    return rows, answers, errors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m creeptune.kitcompare")
    ap.add_argument("--test", action="store_true",
                    help="make test: the targets' corners and loads only; committed "
                         "reports/kit_compare.md left alone")
    ap.add_argument("--jobs", type=int, default=flow.jobs_default())
    a = ap.parse_args(argv)
    t0 = time.time()
    mode = "test" if a.test else "full"
    rep = BUILD / "reports"
    for f in ("kit_compare.md", "kit_compare.json", "png/peak_vs_kit.png"):
        (rep / f).unlink(missing_ok=True)
    unmet.clear(rep)
    lib = all_cells()
    p = plan(a.test, lib)
    log(f"[{STEP}] mode {mode}: {len(p['holdfix'])} hold-fix, {len(p['buffer'])} buffer, "
        f"{len(p['stage'])} stage cells, {len(p['kit'])} kit cells, corners "
        f"{'/'.join(p['corners'])}; {a.jobs} workers")
    data, entries, errors = measure(p, lib, a.jobs, t0)
    rows, answers, errs = judge(p, data)
    errors += errs
    seconds = time.time() - t0
    source = (f"`python -m creeptune.kitcompare{' --test' if a.test else ''}`, "
              f"{time.strftime('%Y-%m-%d %H:%M')}, {seconds:.0f} s")
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "kit_compare.json").write_text(json.dumps(
        {"mode": mode, "seconds": round(seconds, 1), "errors": errors, "metrics": data,
         "answers": answers, "verdicts": [r._asdict() for r in rows]},
        indent=1, sort_keys=True, default=str))
    if errors:
        unmet.write_error(errors, rep, source)
        for e in errors:
            print(f"error: {e}", file=sys.stderr)
        print(f"[{STEP}] FAILED: {len(errors)} error(s), targets without a verdict "
              f"(build/reports/unmet.md)", file=sys.stderr, flush=True)
        return 1
    nt = len(rows)
    bad = unmet.write(rows, nt, rep, source)
    write_outputs(p, data, answers, rows, seconds, mode)
    log(f"[{STEP}] done in {seconds:.0f} s: {nt - sum(not r.met for r in rows)}/{nt} quiet "
        f"targets met; {len(bad) + len(spec.NOT_BUILT)} row(s) in build/reports/unmet.md "
        f"({len(bad)} target(s) incl. CI, {len(spec.NOT_BUILT)} not built or known faults)")
    if not a.test:
        print((rep / "unmet.md").read_text(), end="", flush=True)
    return 0


# ------------------------------------------------------------------ outputs
def _f(v, nd=0):
    return f"{v:.{nd}f}"


def _verdict_table(rows) -> list[str]:
    L = ["| cell | target | corner | measured | limit | verdict | arithmetic of the limit |",
         "|---|---|---|---:|---:|---|---|"]
    for r in rows:
        L.append(f"| {r.cell} | {r.target} | {r.corner} | {spec._fmt(r.measured, r.unit)} | "
                 f"{spec._fmt(r.limit, r.unit)} | {'met' if r.met else '**not met**'} | "
                 f"{r.arithmetic} |")
    return L


def summary_lines(p, data, answers, rows, mode) -> list[str]:
    kits = {k: data[k] for k in p["kit"]}
    L = ["Bench: `sim.delay` on extracted netlists on both sides (ours: build/pex; kit: kpex "
         "2.5D CC from the kit GDS with the kit CDL slice as schematic, into build/kit/), "
         "driven by a kit sg13g2_inv_1, stated bias (VBN 0.70 V, |VGS(VBP)| 0.70 V).  "
         "Delay = mean of the rise and fall 50 % delays; energy = mean VDD energy per output "
         "transition; peak = peak |I| per rail.", "",
         "## Targets (creeptune/spec.py)", ""]
    L += [f"* {t}" for t in spec.describe()]
    L += ["", "## Hold-fix cells", "",
          "| cell | N ps | load fF | kit answer | chosen because |", "|---|---:|---:|---|---|"]
    for n in p["holdfix"]:
        N, load = spec.holdfix_target(n)
        a = answers[n][spec.HOLDFIX.corners[0]]
        L.append(f"| {n} | {N:g} | {load:g} | {a['name']} | {a['why']} |")
    L += [""] + _verdict_table([r for r in rows if spec.is_holdfix(r.cell)])
    allloads = sorted(set(spec.HOLDFIX.report_loads_fF) | {l for _, l in spec.HOLDFIX.load_fF})
    L += ["", "Delay at other loads beside the kit answer's (the same kit cell / chain; "
          "information, no target), ps, ours (kit):", "",
          "| cell | corner | " + " | ".join(f"{l:g} fF" for l in allloads) + " |",
          "|---|---|" + "---:|" * len(allloads)]
    for n in p["holdfix"]:
        N, load = spec.holdfix_target(n)
        for c in p["corners"]:
            cells = []
            for l in allloads:
                m = data[n].get(spec.key(c, l))
                if m is None:
                    cells.append("-")
                    continue
                ka = spec.kit_answer(N, kits, c, l, choose_at_fF=load)
                cells.append(f"{m['delay_ps']:.0f} ({ka['delay_ps']:.0f})")
            L.append(f"| {n} | {c} | " + " | ".join(cells) + " |")
    L += ["", "## Buffers", "", "| cell | kit buffer (nearest typ delay at "
          f"{spec.BUFFER.load_fF:g} fF) | delay ps typ (kit) |", "|---|---|---:|"]
    kk = spec.key("typ", spec.BUFFER.load_fF)
    for n in p["buffer"]:
        k = answers[n]["kit_cell"]
        L.append(f"| {n} | {k} | {data[n][kk]['delay_ps']:.0f} ({data[k][kk]['delay_ps']:.0f}) |")
    L += [""] + _verdict_table([r for r in rows if spec.is_buffer(r.cell)])
    if p["stage"]:
        sk = spec.key("typ", STAGE_LOAD)
        L += ["", f"## Stages (information, no target), {STAGE_LOAD:g} fF", "",
              "| cell | kit cell (nearest typ delay) | corner | delay ps (kit) | "
              "Ipk VDD uA (kit) | Ipk VSS uA (kit) | energy fJ (kit) | area um2 (kit) |",
              "|---|---|---|---:|---:|---:|---:|---:|"]
        for n in p["stage"]:
            k = min(STAGE_KITS, key=lambda x: abs(data[x][sk]["delay_ps"] - data[n][sk]["delay_ps"]))
            for c in p["corners"]:
                mo, mk = data[n][spec.key(c, STAGE_LOAD)], data[k][spec.key(c, STAGE_LOAD)]
                L.append(f"| {n} | {k} | {c} | {mo['delay_ps']:.0f} ({mk['delay_ps']:.0f}) | "
                         f"{mo['ipeak_vdd_uA']:.0f} ({mk['ipeak_vdd_uA']:.0f}) | "
                         f"{mo['ipeak_vss_uA']:.0f} ({mk['ipeak_vss_uA']:.0f}) | "
                         f"{mo['energy_fJ']:.1f} ({mk['energy_fJ']:.1f}) | "
                         f"{data[n]['area_um2']:.1f} ({data[k]['area_um2']:.1f}) |")
    nt = len(rows)
    cells_ok = [n for n in p["holdfix"] + p["buffer"]
                if all(r.met for r in rows if r.cell == n)]
    L += ["", f"{nt - sum(not r.met for r in rows)} of {nt} targets met; "
          f"{len(cells_ok)} of {len(p['holdfix']) + len(p['buffer'])} cells meet all theirs"
          + (f" ({', '.join(cells_ok)})" if cells_ok else "") + ".  The not-met list: "
          "build/reports/unmet.md.", ""]
    return L


def write_outputs(p, data, answers, rows, seconds, mode):
    rep = BUILD / "reports"
    (rep / "png").mkdir(parents=True, exist_ok=True)
    summ = summary_lines(p, data, answers, rows, mode)
    L = [f"# kit compare ({'make test' if mode == 'test' else 'make kit-compare'})", "",
         f"Run time {seconds:.0f} s; corners {'/'.join(p['corners'])}.", ""] + summ
    L += ["## Every measurement", "",
          "| cell | corner | load fF | area um2 | delay ps | rise/fall ps | trans ps | "
          "energy fJ/tr | Ipk VDD uA | Ipk VSS uA | dI/dt mA/ns |", "|" + "---|" * 11]
    for n in p["holdfix"] + p["buffer"] + p["stage"] + p["kit"]:
        for c, ld in sorted(p["runs"][n], key=lambda r: (p["corners"].index(r[0]), r[1])):
            m = data[n][spec.key(c, ld)]
            L.append(f"| {n} | {c} | {ld:g} | {data[n]['area_um2']:.2f} | {_f(m['delay_ps'], 1)} | "
                     f"{_f(m['tpd_rise_ps'])}/{_f(m['tpd_fall_ps'])} | {_f(m['trans_ps'])} | "
                     f"{_f(m['energy_fJ'], 2)} | {_f(m['ipeak_vdd_uA'])} | "
                     f"{_f(m['ipeak_vss_uA'])} | {_f(m['didt_mA_per_ns'], 2)} |")
    (rep / "kit_compare.md").write_text("\n".join(L) + "\n")

    if mode == "full":  # the committed summary: make kit-compare only
        S = ["# creeptune vs the nearest kit cells (quietness bench)", "",
             "Generated by `make kit-compare` (`python -m creeptune.kitcompare`); every "
             "measurement (all corners and loads, transition, dI/dt) is in "
             "build/reports/kit_compare.md, the not-met list in build/reports/unmet.md.", ""]
        (flow.ROOT / "reports").mkdir(parents=True, exist_ok=True)
        (flow.ROOT / "reports" / "kit_compare.md").write_text("\n".join(S + summ))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = p["holdfix"] + p["buffer"]
    vdd, vss, lim_vdd, lim_vss = [], [], [], []
    for n in names:
        load = spec.holdfix_target(n)[1] if spec.is_holdfix(n) else spec.BUFFER.load_fF
        m = data[n][spec.key("typ", load)]
        vdd.append(m["ipeak_vdd_uA"])
        vss.append(m["ipeak_vss_uA"])
        lim = {r.target: r.limit for r in rows if r.cell == n and r.corner == "typ"
               and r.target.startswith("peak")}
        lim_vdd.append(lim.get("peak VDD", lim.get("peak max(VDD, VSS)")))
        lim_vss.append(lim.get("peak VSS", lim.get("peak max(VDD, VSS)")))
    fig, ax = plt.subplots(figsize=(12, 5))
    xs = list(range(len(names)))
    ax.bar([x - 0.2 for x in xs], vdd, 0.4, label="peak |I(VDD)|")
    ax.bar([x + 0.2 for x in xs], vss, 0.4, label="peak |I(VSS)|")
    ax.scatter([x - 0.2 for x in xs], lim_vdd, marker="_", s=300, color="k", zorder=3,
               label="limit (spec)")
    ax.scatter([x + 0.2 for x in xs], lim_vss, marker="_", s=300, color="k", zorder=3)
    lab = []
    for n in names:
        a = answers[n][spec.HOLDFIX.corners[0]]["name"] if spec.is_holdfix(n) \
            else answers[n]["kit_cell"]
        lab.append(f"{n}\nvs {a.replace('sg13g2_', '')}")
    ax.set_xticks(xs)
    ax.set_xticklabels(lab, rotation=60, ha="right", fontsize=7)
    ax.set_ylabel("peak supply current [uA]")
    ax.set_title("Peak supply current per rail vs the spec limit (typ, each cell's load, "
                 "kit inv_1 driver)")
    ax.legend()
    fig.tight_layout()
    fig.savefig(rep / "png" / "peak_vs_kit.png", dpi=120)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
