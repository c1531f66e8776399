"""The sizing loop: choose a cell's free sizes for a target delay.

    python -m creeptune.size CELL --target-delay 300p [--corner typ]
                             [--maxevals N] [--polish N] [--jobs N] [--seed S] [--no-write]
    make size CELL=ct_csinv_x1 TARGET=300p

Sizable cell: its family module (``creeptune/cells/<family>.py``) has
``BOUNDS = {param: (lo, hi)}`` and ``flow.REPORT_ARC`` names the family's
arc.  Float bounds are um on a 0.01 um grid (``BOUNDS_GRID`` in the family
module overrides the grid); int bounds (both ends ``int``) are counts
(fingers, stages).  Parameters not in BOUNDS keep their sizes.json value,
except those the family ties to a free one (``TIED = {param: source}``).

One evaluation (its own folder ``build/size/<cell>/<hash>/``, hash of the
snapped parameters) runs the whole sign-off chain on the candidate:
netlist (hdl21 in .venv-netlist, ``--params``) -> layout (stick compiler,
DRC and LVS contexts) -> kit DRC in context (v1 between taps, v2 between kit
cells) -> kit LVS (v1 in context, v2 the cell alone) ->
klayout-pex 2.5D -> ngspice ``sim.delay`` on the extracted netlist (the
report arc, driven by a kit inv_1, 10 fF, stated bias) at typ and slow (and
the chosen corner).  Metrics: delay = mean of the rise and fall 50 %
delays; energy = energy from VDD of one rise plus one fall; peak current =
max(peak |I(VDD)|, peak |I(VSS)|); area = prBoundary width x height.
DRC, LVS, pex or simulation failure makes the candidate infeasible.
Results go to ``build/size/<cell>/cache.json`` so a re-run is free.

Objective (minimised; lexicographic through a weighted sum with separated
scales, metrics at the chosen corner, ``r_*`` = metric / starting point's):

    infeasible                     1e7
    delay outside target +-5 %     1e4 + 1e5 * min(|ln(d/T)|, 50)
    inside the window              100 r_I + 10 r_E + 1 r_A

so any candidate in the window beats any outside it, then 1 % less peak
current is worth 10 % less energy or 100 % less area.

Method: ``scipy.optimize.differential_evolution``.  The objective is a
black box (a tool chain), noisy at the ps level, stepwise on the layout grid,
with infeasible islands; it has no gradient and costs ~10-30 s.  DE needs
no gradient, handles the grid directly (parameters are integer grid indices,
``integrality``), and evaluates a whole generation at once, so
``workers=`` maps the generation onto all cores.  A small population
(<= 2 x the parameter count, at least 5) keeps the budget near 50
evaluations; the initial population holds the starting sizes, the two
extreme corners of the box (which also show whether the target is reachable
at all) and an interpolated guess between them, the rest Latin hypercube.
scipy's ``polish`` is off (L-BFGS-B on a gridded, noisy objective only burns
evaluations); ``--polish N`` instead spends up to N evaluations on a grid
pattern search around DE's best point (DE finds the delay window but tunes
poorly inside it).  Seeded: same inputs, same run.

Errors (unknown cell / corner, no BOUNDS, bad or unreachable target) print
``<cell>: size: ...`` and exit 2; nothing outside build/size is touched
until a successful run writes sizes.json and the report.
"""
from __future__ import annotations

import argparse
import hashlib
import importlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import flow
from . import spec
from . import template as T
from .cells import SIZES_FILE, Cell, all_cells

STEP = "size"
EVAL_VERSION = 1  # bump when an evaluation would give other numbers
GRID = 0.01
# delay window: target +- 5 % (the hold-fix cells' spec; every family is sized
# to the same window)
TOL = spec.HOLDFIX.delay_tol
LOAD_FF = 10.0  # load of every cell without a stated one (hold-fix: spec.holdfix_target)
W_I, W_E, W_A = 100.0, 10.0, 1.0
# a cell with quiet targets (spec.quiet_verdicts): W_T per target missed plus
# W_T per unit of its relative excess over the limit, summed over the targets
# and capped at EXCESS_CAP (a miss by a hair costs more than anything inside)
W_T, EXCESS_CAP = 1000.0, 8.0
# inside the window, W_D per window half-width off the target: of two cells
# equal otherwise, the one nearer the centre (its delay moves least out of
# the window with the next extraction or model change)
W_D = 20.0
# a quiet target met by less than MARGIN of its limit costs up to W_M (at the
# limit): of two cells inside the targets, the one with room to spare (the
# spec's limits are unchanged; this is the loop's preference only)
W_M, MARGIN = 50.0, 0.03
MISS_BASE, MISS_SLOPE, MISS_CAP, INFEASIBLE = 1e4, 1e5, 50.0, 1e7
# first transient window of the delay bench (fixed, so cached results do not
# depend on the target): cells up to ~600 ps settle in one run; the bench grows
# it x4 for slower ones
WINDOW_PS = 2500.0
STALL = 0.005  # relative gain of the best objective over 2 generations to go on
NOT_RUN = 1e12  # a population member left out by the --maxevals budget

# nearest kit cell per family, for the report (kit cells carry their own ties)
# (the one whose delay is nearest the target is shown)
KIT_NEAREST = {"csinv": ("sg13g2_inv_1",),
               # a clocked inverter: nearest is the kit's tri-state inverter
               # (TE_B held low: driving), the kit has no einvn_1
               "c2mos": ("sg13g2_einvn_2", "sg13g2_einvn_4"),
               # hold-fix cells: the spec's kit cells (their targets come from there)
               "holdfix": spec.HOLDFIX.kit_cells, "quietdly": spec.HOLDFIX.kit_cells}


class SizeError(Exception):
    """A sizing run that cannot start or finish; names the cell and the step."""

    def __init__(self, cell: str, msg: str):
        self.cell = cell
        super().__init__(f"{cell}: {STEP}: {msg}")


def build_root() -> Path:
    return flow.BUILD / "size"


# ------------------------------------------------------------------ parameters
def parse_time(text: str, cell: str = "?") -> float:
    """'300p', '1.5n', '300ps', '2e-10' -> picoseconds."""
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*", str(text))
    if not m:
        raise SizeError(cell, f"cannot read target delay {text!r} (e.g. 300p, 1.2n)")
    v = float(m.group(1)) * {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9, "": 1e12}[m.group(2)]
    if not math.isfinite(v) or v <= 0:
        raise SizeError(cell, f"target delay {text!r} must be positive")
    return v


@dataclass
class Space:
    """The free parameters of a cell as integer grid indices."""
    cell: Cell
    names: list[str]
    lo: list[int]
    hi: list[int]
    step: list[float | None]  # grid (um) of a float param, None for an int one
    tied: dict[str, str] = field(default_factory=dict)

    def params(self, idx) -> dict:
        p = dict(self.cell.params)
        for n, i, s in zip(self.names, idx, self.step):
            i = int(round(float(i)))
            p[n] = i if s is None else round(i * s, 4)
        for k, src in self.tied.items():
            p[k] = p[src]
        return p

    def index(self, params: dict) -> list[int]:
        out = []
        for n, lo, hi, s in zip(self.names, self.lo, self.hi, self.step):
            v = params[n]
            i = int(round(v)) if s is None else int(round(v / s))
            out.append(min(hi, max(lo, i)))
        return out


def extremes(cell: Cell, sp: "Space") -> tuple[dict, dict]:
    """(fast, slow) corners of the box: widths max / lengths min and back.

    A family may define ``EXTREMES(space_names, lo, hi) -> (fast_idx, slow_idx)``.
    """
    mod = family_module(cell)
    if hasattr(mod, "EXTREMES"):
        fast, slow = mod.EXTREMES(sp.names, sp.lo, sp.hi)
    else:
        fast, slow = [], []
        for n, lo, hi in zip(sp.names, sp.lo, sp.hi):
            faster_high = n.lower().startswith("w") or n.lower() in ("nf", "ng", "m")
            fast.append(hi if faster_high else lo)
            slow.append(lo if faster_high else hi)
    return sp.params(fast), sp.params(slow)


def family_module(cell: Cell):
    try:
        return importlib.import_module(f"creeptune.cells.{cell.family}")
    except ImportError as e:
        raise SizeError(cell.name, f"no family module creeptune.cells.{cell.family}") from e


def space_of(cell: Cell) -> Space:
    mod = family_module(cell)
    bounds = getattr(mod, "BOUNDS", None)
    if callable(bounds):  # a family whose free parameters depend on the cell
        bounds = bounds(cell)
    if not bounds:
        raise SizeError(cell.name, f"family '{cell.family}' has no BOUNDS "
                                   f"(creeptune/cells/{cell.family}.py): not sizable")
    if cell.family not in flow.REPORT_ARC:
        raise SizeError(cell.name, f"family '{cell.family}' has no report arc "
                                   f"(flow.REPORT_ARC): nothing to measure")
    grid = float(getattr(mod, "BOUNDS_GRID", GRID))
    names, lo, hi, step = [], [], [], []
    for n in sorted(bounds):
        a, b = bounds[n]
        if isinstance(a, int) and isinstance(b, int) and not isinstance(a, bool):
            ia, ib, s = a, b, None
        else:
            ia, ib, s = math.ceil(a / grid - 1e-9), math.floor(b / grid + 1e-9), grid
        if ia > ib:
            raise SizeError(cell.name, f"BOUNDS[{n!r}] = {bounds[n]} is empty on the grid")
        names.append(n)
        lo.append(ia)
        hi.append(ib)
        step.append(s)
    tied = dict(getattr(mod, "TIED", {}))
    bad = {k: v for k, v in tied.items() if v not in bounds or k in bounds}
    if bad:
        raise SizeError(cell.name, f"TIED {bad} must map non-free params to free ones")
    return Space(cell, names, lo, hi, step, tied)


# the source an evaluation's numbers depend on: a change anywhere here makes new
# hashes, so the cache never serves results of an older layout generator or bench
_CODE = ("template.py", "kit.py", "spec.py", "sticks.py", "layout.py", "arrays.py", "schematics.py",
         "netlist_export.py", "sim.py", "checks",
         "cells/__init__.py", "cells/tap.py", "cells/fill.py")  # + the family's module


def code_fingerprint(family: str) -> str:
    import inspect
    pkg = Path(__file__).resolve().parent
    h = hashlib.sha1()
    # of this module, only what makes the numbers of one evaluation
    h.update(inspect.getsource(evaluate).encode() + inspect.getsource(_metrics).encode())
    h.update(repr((LOAD_FF, WINDOW_PS, EVAL_VERSION)).encode())
    for name in _CODE + (f"cells/{family}.py",):
        p = pkg / name
        files = sorted(p.rglob("*.py")) if p.is_dir() else [p]
        for f in files:
            if f.exists():
                h.update(str(f.relative_to(pkg)).encode())
                h.update(f.read_bytes())
    return h.hexdigest()[:12]


_FP: dict[str, str] = {}


def _fp(family: str) -> str:
    """The code fingerprint, taken once per process (a run sees one code state)."""
    if family not in _FP:
        _FP[family] = code_fingerprint(family)
    return _FP[family]


def phash(cell: Cell, params: dict) -> str:
    """Hash of a candidate: cell, snapped params, code fingerprint (sizes.json is
    not part of it: params carry every size)."""
    key = json.dumps({"cell": cell.name, "params": params, "v": EVAL_VERSION,
                      "code": _fp(cell.family)}, sort_keys=True)
    return hashlib.sha1(key.encode()).hexdigest()[:12]


# ------------------------------------------------------------------ one evaluation
def load_of(cell: Cell) -> float:
    """The bench load of a cell (fF): a hold-fix cell's from the spec."""
    return spec.holdfix_target(cell.name)[1] if spec.is_holdfix(cell.name) else LOAD_FF


def _corners(corner: str) -> list[str]:
    return list(dict.fromkeys(list(flow.CORNERS_SIGNOFF) + [corner]))


def _metrics(d) -> dict:
    return {"delay_ps": 0.5 * (d.tpd_rise_ps + d.tpd_fall_ps),
            "tpd_rise_ps": d.tpd_rise_ps, "tpd_fall_ps": d.tpd_fall_ps,
            "energy_fJ": d.energy_rise_fJ + d.energy_fall_fJ,
            "ipeak_vdd_uA": d.ipeak_vdd_uA, "ipeak_vss_uA": d.ipeak_vss_uA,
            "ipeak_uA": max(d.ipeak_vdd_uA, d.ipeak_vss_uA)}


def _contexts(cand: Cell, gdir: Path, work: Path) -> tuple[Path, str, Path]:
    """(DRC layout, its top, LVS/kpex layout) of a candidate whose GDS is in
    ``gdir``, as the flow makes them (flow.drc_context / lvs_context): a v1
    cell between taps (built here with the fills), a v2 cell between kit
    cells and, for LVS, alone (its own ties)."""
    from .arrays import between_taps, lvs_context
    from .layout import build_gds
    name = cand.name
    if T.of(cand) is T.V2:
        from .kitarrays import between_kit
        top = f"{name}_kit"
        return between_kit(name, gdir, work / "drc_ctx" / f"{top}.gds"), top, gdir / f"{name}.gds"
    lib = all_cells()
    for need in ("ct_tap", "ct_fill_1", "ct_fill_2", "ct_fill_4"):
        build_gds(lib[need], gdir / f"{need}.gds")
    return (between_taps(name, gdir, work / "drc_ctx" / f"{name}_taps.gds"), f"{name}_taps",
            lvs_context(name, gdir, work / "lvs_ctx" / f"{name}.gds"))


def evaluate(cell: Cell, params: dict, work: Path, corners: list[str],
             window_ps: float | None = None) -> dict:
    """Sign-off chain + simulation of one candidate; never raises."""
    from .checks.drc import run_drc
    from .checks.lvs import run_lvs
    from .checks.pex import run_pex
    from .layout import build_gds
    from . import sim

    t0 = time.time()
    name = cell.name
    res: dict = {"params": params, "feasible": False, "steps": {}}
    step = "netlist"
    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        (work / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True))
        cdl, spice = work / "cdl" / f"{name}.cdl", work / "spice" / f"{name}.spice"
        r = subprocess.run(
            [str(flow.NETLIST_PY), "-m", "creeptune.netlist_export", "--cell", name,
             "--params", str(work / "params.json"), "--cdl", str(cdl), "--spice", str(spice)],
            cwd=flow.ROOT, capture_output=True, text=True,
            env={**os.environ, "PYTHONPATH": str(flow.ROOT)})
        if r.returncode != 0:
            raise RuntimeError((r.stdout + r.stderr).strip()[-600:])

        step = "gds"
        cand = Cell(**{**cell.__dict__, "params": params})
        gdir = work / "gds"
        build_gds(cand, gdir / f"{name}.gds")
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.read(str(gdir / f"{name}.gds"))
        top = ly.cell(name)
        bb = top.dbbox_per_layer(ly.find_layer(189, 4))
        res["width_um"] = round(bb.width(), 4)
        res["area_um2"] = round(bb.width() * bb.height(), 4)
        drc_gds, drc_top, lvs_gds = _contexts(cand, gdir, work)

        # DRC, LVS and pex are independent tool runs: run them side by side
        step = "drc/lvs/pex"
        with ThreadPoolExecutor(max_workers=3) as ex:
            fd = ex.submit(run_drc, drc_gds, drc_top, work / "drc")
            fl = ex.submit(run_lvs, lvs_gds, cdl, name, work / "lvs")
            fp = ex.submit(run_pex, lvs_gds, cdl, name, work / "pex", threads=1)
            for f in (fd, fl, fp):  # wait for all before judging any
                f.exception()
        step = "drc"
        d = fd.result()
        res["steps"]["drc"] = {"clean": d.clean, "counts": d.counts}
        if not d.clean:
            raise RuntimeError(f"DRC: {d.counts}")
        step = "lvs"
        lv = fl.result()
        res["steps"]["lvs"] = {"match": lv.match}
        if not lv.match:
            raise RuntimeError(f"LVS: netlists don't match ({lv.log})")
        step = "pex"
        pex = fp.result()
        step = "sim"
        inp, out = flow.REPORT_ARC[cell.family]
        with ThreadPoolExecutor(max_workers=len(corners)) as ex:
            fs = {c: ex.submit(sim.delay, pex, cand, c, work / "sim" / c, inp=inp, out=out,
                               driver="inv", load_fF=load_of(cell), window_ps=window_ps)
                  for c in corners}
            for f in fs.values():
                f.exception()
        res["corners"] = {c: _metrics(f.result()) for c, f in fs.items()}
        res["feasible"] = True
    except Exception as e:  # a failing candidate is infeasible, named and kept
        res["failed_step"] = step
        res["error"] = f"{name}: {STEP}: {step}: {e}"
        res["trace"] = traceback.format_exc(limit=2)[-1500:]
        # a tool that timed out or is missing gave no verdict: never cache that
        res["retry"] = "timeout after" in str(e) or "tool not found" in str(e)
    res["seconds"] = round(time.time() - t0, 1)
    (work / "result.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


# ------------------------------------------------------------------ objective
def spec_metrics(res: dict, load_fF: float) -> dict:
    """A feasible evaluation as the spec's metrics dict (energy per transition)."""
    out = {"area_um2": res["area_um2"]}
    for c, m in res["corners"].items():
        out[spec.key(c, load_fF)] = {
            "delay_ps": m["delay_ps"], "energy_fJ": m["energy_fJ"] / 2,
            "ipeak_vdd_uA": m["ipeak_vdd_uA"], "ipeak_vss_uA": m["ipeak_vss_uA"],
            "ipeak_uA": m["ipeak_uA"]}
    return out


def quiet_rows(res: dict, quiet: dict) -> list:
    """spec.quiet_verdicts of a feasible evaluation; ``quiet`` = {"cell", "load",
    "answers"} (the kit's answer per corner at the cell's load)."""
    return spec.quiet_verdicts(quiet["cell"], spec_metrics(res, quiet["load"]),
                               quiet["answers"])


def objective(res: dict, target_ps: float, corner: str, ref: dict | None,
              quiet: dict | None = None) -> float:
    """Lexicographic through separated scales: infeasible; delay outside the
    window; inside it, a cell with quiet targets pays W_T per target missed
    (peak per rail and energy at typ and slow, area) plus W_T per unit of its
    relative excess,
    then W_I x the worst peak / limit, W_E x the worst energy / limit, W_A x
    area / limit; a cell without targets W_I I/I0 + W_E E/E0 + W_A A/A0
    against its starting point."""
    if not res.get("feasible"):
        return INFEASIBLE
    m = res["corners"][corner]
    if abs(m["delay_ps"] / target_ps - 1.0) > TOL:
        return MISS_BASE + MISS_SLOPE * min(abs(math.log(m["delay_ps"] / target_ps)), MISS_CAP)
    off = W_D * abs(m["delay_ps"] / target_ps - 1.0) / TOL
    if quiet is not None:
        excess, worst = 0.0, {"peak": 0.0, "energy": 0.0, "area": 0.0}
        for v in quiet_rows(res, quiet):
            kind = spec.target_kind(v)
            if kind not in worst:
                continue  # the delay rows: the window above
            r = v.measured / v.limit
            if not v.met:
                excess += 1.0 + (r - 1.0)
            elif r > 1.0 - MARGIN:
                off += W_M * (r - (1.0 - MARGIN)) / MARGIN
            worst[kind] = max(worst[kind], r)
        return (W_T * min(excess, EXCESS_CAP) + W_I * worst["peak"] + W_E * worst["energy"]
                + W_A * worst["area"] + off)
    ref = ref or {"ipeak_uA": 100.0, "energy_fJ": 10.0, "area_um2": 10.0}
    return (W_I * m["ipeak_uA"] / ref["ipeak_uA"] + W_E * m["energy_fJ"] / ref["energy_fJ"]
            + W_A * res["area_um2"] / ref["area_um2"] + off)


def ref_of(res: dict, corner: str) -> dict | None:
    if not res.get("feasible"):
        return None
    m = res["corners"][corner]
    return {"ipeak_uA": m["ipeak_uA"], "energy_fJ": m["energy_fJ"], "area_um2": res["area_um2"]}


def _never(x):
    raise AssertionError("differential_evolution must evaluate through workers=")


# ------------------------------------------------------------------ the loop
class Sizer:
    def __init__(self, cell: Cell, target_ps: float, corner: str, maxevals: int, jobs: int,
                 log=print):
        self.cell, self.target, self.corner = cell, target_ps, corner
        self.maxevals, self.jobs, self.log = maxevals, jobs, log
        self.space = space_of(cell)
        self.corners = _corners(corner)
        self.root = build_root() / cell.name
        self.root.mkdir(parents=True, exist_ok=True)
        self.cache_file = self.root / "cache.json"
        self.cache: dict = json.loads(self.cache_file.read_text()) if self.cache_file.exists() else {}
        self.lock = threading.Lock()
        self.seen: dict[str, dict] = {}  # distinct points evaluated in this run (cached or not)
        self.fresh = 0
        self.t0 = time.time()
        self.ref: dict | None = None
        self.ref_set = False  # objective scales known (start point evaluated)
        self.best: tuple[float, str] | None = None
        self.pool = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.window_ps = WINDOW_PS
        self.gen_best: list[float] = []
        self.quiet: dict | None = None  # set_quiet: the spec's targets for this cell
        self.polish_evals = 0  # evaluations of the pattern search after DE (polish)

    # -- cache
    def _save_cache(self):
        tmp = self.cache_file.with_suffix(".tmp")
        tmp.write_text(json.dumps(self.cache, indent=1, sort_keys=True))
        tmp.replace(self.cache_file)

    def _one(self, params: dict) -> tuple[str, dict, bool]:
        h = phash(self.cell, params)
        with self.lock:
            hit = self.cache.get(h)
        if hit is not None and (not hit.get("feasible")
                                or all(c in hit["corners"] for c in self.corners)):
            return h, hit, True
        res = evaluate(self.cell, params, self.root / h, self.corners, self.window_ps)
        if not res.get("retry"):
            with self.lock:
                self.cache[h] = res
                self._save_cache()
        return h, res, False

    def set_quiet(self, kits: dict) -> None:
        """Size against the spec's quiet targets: ``kits`` {kit cell: spec metrics
        dict} of the hold-fix kit cells at this cell's load (kit_metrics)."""
        self.quiet = {"cell": self.cell.name, "load": load_of(self.cell),
                      "answers": spec.holdfix_answers(self.cell.name, kits)}

    def f(self, res: dict) -> float:
        return objective(res, self.target, self.corner, self.ref, self.quiet)

    def _progress(self, h: str, res: dict, cached: bool):
        self.seen[h] = res
        self.fresh += 0 if cached else 1
        f = self.f(res)
        if self.best is None or f < self.best[0]:
            self.best = (f, h)
        bres = self.seen[self.best[1]]
        if res.get("feasible"):
            m = res["corners"][self.corner]
            what = (f"d={m['delay_ps']:.1f}ps I={m['ipeak_uA']:.1f}uA E={m['energy_fJ']:.2f}fJ "
                    f"A={res['area_um2']:.2f}um2")
        else:
            what = f"INFEASIBLE ({res.get('failed_step')}: {str(res.get('error', ''))[-120:]})"
        bd = bres["corners"][self.corner]["delay_ps"] if bres.get("feasible") else float("nan")
        fs = f"f={f:.4g} | best f={self.best[0]:.4g} d={bd:.1f}ps" if self.ref_set else \
            "f=(scales from the start point, pending)"
        self.log(f"[size] {self.cell.name} eval {len(self.seen)}/{self.maxevals}"
                 f"{' (cache)' if cached else ''} {h}: {what} {fs} | "
                 f"{time.time() - self.t0:.0f} s", flush=True)

    def run_batch(self, plist: list[dict], budget: int | None = None) -> list[dict]:
        """Evaluate distinct new points in parallel, within the budget (default
        maxevals distinct points in all); None = not run."""
        budget = self.maxevals if budget is None else budget
        hashes = [phash(self.cell, p) for p in plist]
        todo, seen_now = [], set()
        for h, p in zip(hashes, plist):
            if h in self.seen or h in seen_now:
                continue
            if len(self.seen) + len(todo) >= budget:
                continue
            seen_now.add(h)
            todo.append(p)
        for h, res, cached in self.pool.map(self._one, todo):
            self._progress(h, res, cached)
        return [self.seen.get(h) for h in hashes]

    def fmap(self, func, iterable):
        """The ``workers=`` map for differential_evolution: one generation at once."""
        xs = list(iterable)
        rs = self.run_batch([self.space.params(x) for x in xs])
        return [NOT_RUN if r is None else self.f(r) for r in rs]

    def _stop(self, *a, **k) -> bool:
        """After each generation: stop when the budget is spent, or when the target
        is met and the best objective gained < STALL over the last 2 generations."""
        self.gen_best.append(min(self.f(r) for r in self.seen.values()))
        g = self.gen_best
        stalled = len(g) >= 3 and g[-1] < MISS_BASE and g[-3] - g[-1] < STALL * abs(g[-1])
        if stalled:
            self.log(f"[size] {self.cell.name}: best objective stalled for 2 generations; stop",
                     flush=True)
        return stalled or not self.budget_left()

    def budget_left(self) -> bool:
        return len(self.seen) < self.maxevals

    # -- the steps
    def extremes(self) -> tuple[dict, dict]:
        return extremes(self.cell, self.space)

    def _delay(self, r: dict | None) -> float | None:
        return r["corners"][self.corner]["delay_ps"] if r and r.get("feasible") else None

    def bracket(self, start: dict, fast: dict, slow: dict) -> dict:
        """Delays at the start and at both extreme corners of the box.

        An infeasible extreme is replaced by the point halfway back to the
        start (up to twice), so the bracket is of drawable cells; the
        reachability verdict then says the range is "at least" that."""
        r0, rf, rs = self.run_batch([start, fast, slow])
        out = {"start": r0, "fast": rf, "slow": rs, "fast_exact": True, "slow_exact": True}
        sp = self.space
        i0 = sp.index(start)
        for side, ext in (("fast", fast), ("slow", slow)):
            t, cur = 1.0, ext
            while self._delay(out[side]) is None and t > 0.3 and self.budget_left():
                t /= 2
                ie = sp.index(cur)
                cur = sp.params([round(x0 + 0.5 * (xe - x0)) for x0, xe in zip(i0, ie)])
                out[side] = self.run_batch([cur])[0]
                out[f"{side}_exact"] = False
                out[f"{side}_params"] = cur
            out.setdefault(f"{side}_params", ext)
        return out

    def run(self, seed: int = 1) -> dict:
        import numpy as np
        from scipy.optimize import differential_evolution
        from scipy.stats import qmc

        sp = self.space
        c = self.corner
        start = dict(self.cell.params)
        fast, slow = self.extremes()
        br = self.bracket(start, fast, slow)
        r0 = br["start"]
        self.ref = ref_of(r0, c)
        self.ref_set = True
        self.best = min(((self.f(r), h) for h, r in self.seen.items()), default=None)
        d0, df, ds = self._delay(r0), self._delay(br["fast"]), self._delay(br["slow"])
        span = {"fast_ps": df, "slow_ps": ds, "start_ps": d0,
                "exact": br["fast_exact"] and br["slow_exact"]}
        known = [d for d in (df, ds, d0) if d is not None]
        if known:
            lo_d, hi_d = min(known), max(known)
            # a measured extreme corner bounds the range to +-TOL; when an extreme
            # is not drawable, its nearest drawable point only to a factor 2
            mf = (1 - TOL) if br["fast_exact"] else 0.5
            ms = (1 + TOL) if br["slow_exact"] else 2.0
            too_fast = df is not None and self.target < lo_d * mf
            too_slow = ds is not None and self.target > hi_d * ms
            if too_fast or too_slow:
                exact = br["fast_exact"] if too_fast else br["slow_exact"]
                side = "fastest" if too_fast else "slowest"
                note = (f"the {side} corner of the box" if exact else
                        f"the {side} corner is not drawable: its nearest drawable point")
                margin = f"+-{TOL * 100:.0f} %" if exact else "a factor 2"
                raise SizeError(self.cell.name,
                                f"target {self.target:g} ps at {c} is out of reach: over BOUNDS "
                                f"the delay spans {lo_d:.1f} .. {hi_d:.1f} ps (start and {note}), "
                                f"and the target lies beyond {margin} of that")
        # initial population: start, both extremes, the guesses, Latin hypercube
        n = len(sp.names)
        npop = max(5, min(2 * n, max(5, self.maxevals // 4)))
        rows = [sp.index(start), sp.index(br["fast_params"]), sp.index(br["slow_params"])]
        if df is not None and ds is not None and ds > df:
            # log-delay linear along fast -> slow: the point that should hit the target
            t = min(1.0, max(0.0, math.log(self.target / df) / math.log(ds / df)))
            a, b = np.array(rows[1], float), np.array(rows[2], float)
            rows.append([int(round(v)) for v in a + t * (b - a)])
            if d0 is not None:  # and on the line start -> extreme on the target's side
                e, de = (a, df) if self.target < d0 else (b, ds)
                if de != d0:
                    u = min(1.0, max(0.0, math.log(self.target / d0) / math.log(de / d0)))
                    s0 = np.array(rows[0], float)
                    rows.append([int(round(v)) for v in s0 + u * (e - s0)])
        lhs = qmc.LatinHypercube(d=n, seed=seed).random(max(0, npop - len(rows)))
        for u in lhs:
            rows.append([int(round(lo + x * (hi - lo))) for x, lo, hi in zip(u, sp.lo, sp.hi)])
        init = np.array(rows[:npop], dtype=float)
        gens = max(0, math.ceil((self.maxevals - len(self.seen)) / npop) + 1)
        if self.budget_left() and gens > 0:
            differential_evolution(
                _never,  # never called: fmap evaluates whole generations
                bounds=list(zip(sp.lo, sp.hi)), integrality=[True] * n, init=init,
                maxiter=gens, seed=seed, polish=False, updating="deferred",
                workers=self.fmap, tol=0.0, atol=0.0,
                callback=self._stop)
        pol = self.polish()
        fbest, hbest = min((self.f(r), h) for h, r in self.seen.items())
        return {"start": r0, "start_hash": phash(self.cell, start), "best": self.seen[hbest],
                "best_hash": hbest, "f_best": fbest, "f_start": self.f(r0), "span": span,
                "evals": len(self.seen), "fresh": self.fresh, "polish": pol,
                "met": fbest < MISS_BASE, "seconds": time.time() - self.t0, "npop": npop}

    def polish(self) -> dict:
        """A grid pattern search around the best point after DE (which finds the
        window but tunes poorly inside a narrow one): each round evaluates every
        parameter one step up and down at once, moves to the best if it improves
        the objective, else halves the steps; it ends when the steps are one grid
        unit and nothing improves, or after ``self.polish_evals`` evaluations.
        Starts at 1/16 of each parameter's range.  Deterministic."""
        sp = self.space
        used, rounds = 0, 0
        steps = [max(1, (hi - lo) // 16) for lo, hi in zip(sp.lo, sp.hi)]
        while used < self.polish_evals:
            fbest, hbest = min((self.f(r), h) for h, r in self.seen.items())
            if fbest >= MISS_BASE:
                break  # nothing in the window to tune
            x0 = sp.index(self.seen[hbest]["params"])
            cands = []
            for i, st in enumerate(steps):
                for sgn in (-1, 1):
                    x = list(x0)
                    x[i] = min(sp.hi[i], max(sp.lo[i], x0[i] + sgn * st))
                    if x != x0:
                        cands.append(sp.params(x))
            cands = [c for c in cands if phash(self.cell, c) not in self.seen]
            cands = cands[:self.polish_evals - used]
            if cands:
                self.run_batch(cands, budget=len(self.seen) + len(cands))
                used += len(cands)
                rounds += 1
            fnew = min(self.f(r) for r in self.seen.values())
            if fnew < fbest:
                continue
            if all(st == 1 for st in steps):
                break
            steps = [max(1, st // 2) for st in steps]
        return {"evals": used, "rounds": rounds}

    def close(self):
        self.pool.shutdown(wait=True)


# ------------------------------------------------------------------ kit reference
def kit_reference(kit_cell: str, corners: list[str], log=print, load_fF: float = LOAD_FF) -> dict:
    """The nearest kit cell, extracted from the kit GDS with kpex (2.5D CC, its LVS
    against the kit CDL must match), same bench as ours at ``load_fF``; cached in
    build/size/kit/<cell>_<load>fF/.  The kit cell and its extraction are the kit
    comparison's (kitcompare.kit_cell_obj, kitcompare.extract_kit: build/kit/)."""
    from .checks.common import STDCELL_GDS
    from .kitcompare import extract_kit, gds_area, kit_cell_obj
    from . import sim
    out = build_root() / "kit" / f"{kit_cell}_{load_fF:g}fF"
    cf = out / "result.json"
    if cf.exists():
        r = json.loads(cf.read_text())
        if all(c in r.get("corners", {}) for c in corners) and r.get("v") == EVAL_VERSION:
            return r
    out.mkdir(parents=True, exist_ok=True)
    cell, inp, outp = kit_cell_obj(kit_cell)
    res = {"cell": kit_cell, "v": EVAL_VERSION, "corners": {}}
    try:
        net = extract_kit(kit_cell)
        res["netlist"] = "extracted (kpex 2.5D CC from the kit GDS)"
    except Exception as e:  # fall back to the schematic netlist, labelled
        log(f"[size] kit {kit_cell}: extraction failed ({e}); schematic-level numbers")
        net = out / f"{kit_cell}.spice"
        net.write_text(sim.slice_subckt(sim.KIT_STDCELL_SPICE, kit_cell))
        res["netlist"] = "schematic (kit SPICE, no parasitics)"
    for c in corners:
        d = sim.delay(net, cell, c, out / "sim" / c, inp=inp, out=outp,
                      driver="inv", load_fF=load_fF)
        res["corners"][c] = _metrics(d)
    res["load_fF"] = load_fF
    res["area_um2"] = gds_area(STDCELL_GDS, kit_cell)
    cf.write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


def kit_metrics(cell: Cell, corners: list[str], log=print) -> dict:
    """{kit cell: spec metrics dict} of the spec's hold-fix kit cells at this
    cell's load (kit_reference; an extraction that fails is an error here)."""
    load = load_of(cell)
    out = {}
    for k in spec.HOLDFIX.kit_cells:
        r = kit_reference(k, corners, log=log, load_fF=load)
        if not r.get("netlist", "").startswith("extracted"):
            raise SizeError(cell.name, f"kit cell {k} could not be extracted: no quiet targets "
                                       f"from a schematic-level kit cell")
        out[k] = spec_metrics({"area_um2": r["area_um2"], "corners": r["corners"]}, load)
    return out


# ------------------------------------------------------------------ outputs
def write_sizes(cell: str, params: dict, path: Path = SIZES_FILE) -> None:
    """Replace only ``cell``'s line in sizes.json (one cell per line, sorted keys,
    indent 2), keeping the order of its existing keys; re-read just before writing."""
    text = path.read_text()
    data = json.loads(text)
    old = data.get(cell, {})
    new = {k: params[k] for k in old if k in params}
    new.update({k: params[k] for k in sorted(params) if k not in new})
    line = f"  {json.dumps(cell)}: {json.dumps(new)}"
    lines = text.rstrip("\n").split("\n")
    body = [l for l in lines[1:-1]]
    idx = next((i for i, l in enumerate(body) if l.lstrip().startswith(json.dumps(cell) + ":")), None)
    if idx is not None:
        comma = body[idx].rstrip().endswith(",")
        body[idx] = line + ("," if comma else "")
    else:
        keys = [json.loads("{" + l.strip().rstrip(",") + "}") for l in body]
        names = [next(iter(k)) for k in keys]
        pos = sum(1 for nm in names if nm < cell)
        body = [l.rstrip().rstrip(",") for l in body]
        body.insert(pos, line)
        body = [l + ("," if i < len(body) - 1 else "") for i, l in enumerate(body)]
    out = "\n".join([lines[0]] + body + [lines[-1]]) + "\n"
    if json.loads(out)[cell] != new or {k: v for k, v in json.loads(out).items() if k != cell} != \
            {k: v for k, v in data.items() if k != cell}:
        raise SizeError(cell, f"could not rewrite {path} safely (unexpected format)")
    path.write_text(out)


def _row(label: str, r: dict, corner: str) -> str:
    if not r.get("feasible"):
        return f"| {label} | infeasible ({r.get('failed_step')}) |" + " |" * 5
    typ, slow = r["corners"].get("typ"), r["corners"].get("slow")
    m = r["corners"][corner]
    return (f"| {label} | {typ['delay_ps']:.1f} | {slow['delay_ps']:.1f} | {m['energy_fJ']:.2f} | "
            f"{m['ipeak_vdd_uA']:.1f} | {m['ipeak_vss_uA']:.1f} | {r['area_um2']:.2f} |")


def _ps(v) -> str:
    return "n/a" if v is None else f"{v:.1f} ps"


def _quiet_table(out: dict, quiet: dict) -> list[str]:
    """The spec's quiet targets of the start and the chosen sizes."""
    rows = {}
    for label, r in (("before", out["start"]), ("after", out["best"])):
        if r.get("feasible"):
            rows[label] = quiet_rows(r, quiet)
    if not rows:
        return []
    base = next(iter(rows.values()))
    L = ["", f"Quiet targets (creeptune/spec.py, {quiet['load']:g} fF; the kit's answer per "
             f"corner: " + ", ".join(f"{c} {a['name']}" for c, a in quiet["answers"].items())
         + "):", "",
         "| target | corner | before | after | limit | met (after) | limit from |",
         "|---|---|---:|---:|---:|---|---|"]
    for i, v in enumerate(base):
        b = rows.get("before")
        a = rows.get("after")
        fmt = (lambda x: f"{x.measured:.1f}") if v.unit != "fJ" else (lambda x: f"{x.measured:.2f}")
        L.append(f"| {v.target} | {v.corner} | {fmt(b[i]) if b else 'n/a'} | "
                 f"{fmt(a[i]) if a else 'n/a'} | {(a or b)[i].limit:.2f} {v.unit} | "
                 f"{'yes' if a and a[i].met else 'NO'} | {(a or b)[i].arithmetic} |")
    return L


def _contexts_said(cell: Cell) -> str:
    """Where a candidate's DRC and LVS ran (:func:`_contexts`), in words."""
    if T.of(cell) is T.V2:
        return f"between kit cells, template {T.V2.NAME}) and kit LVS (the cell alone, its own ties"
    return "between taps) and kit LVS (in context"


def write_report(cell: Cell, target: float, corner: str, out: dict, kit: dict | None,
                 space: Space, quiet: dict | None = None) -> str:
    c = corner
    s, b = out["start"], out["best"]
    sp = out["span"]
    rate = out["fresh"] / (out["seconds"] / 60) if out["seconds"] > 0 else 0.0
    lines = [f"# Sizing {cell.name}", "",
             f"Target delay **{target:g} ps +-{TOL * 100:.0f} % at {c}**: "
             f"{'met' if out['met'] else 'NOT MET'}.", "",
             f"Bench: arc {'->'.join(flow.REPORT_ARC[cell.family])}, driven by a kit "
             f"sg13g2_inv_1, {load_of(cell):g} fF load, stated bias (sim.BIAS), on the extracted "
             f"netlist (kpex 2.5D CC) of a candidate that passed kit DRC ({_contexts_said(cell)}).  "
             f"Delay = mean of the rise and fall 50 % delays; energy = "
             f"energy from VDD of one output rise plus one fall; energy and peak |I| at {c}.", "",
             f"| | delay typ | delay slow | energy ({c}) | peak I VDD ({c}) | "
             f"peak I VSS ({c}) | area |",
             "|---|---:|---:|---:|---:|---:|---:|",
             _row("before (sizes.json)", s, c),
             _row("after", b, c)]
    if kit:
        lines.append(_row(f"kit {kit['cell']} ({kit['netlist'].split(' ')[0]})",
                          {**kit, "feasible": True}, c))
    lines += ["", "Units: ps, ps, fJ, uA, uA, um2."]
    if quiet:
        lines += _quiet_table(out, quiet)
    lines += ["",
              "| param | before | after | bounds |", "|---|---:|---:|---|"]
    for n, lo, hi, st in zip(space.names, space.lo, space.hi, space.step):
        f = (lambda i: i) if st is None else (lambda i, st=st: round(i * st, 4))
        lines.append(f"| {n} | {s['params'][n]} | {b['params'][n]} | {f(lo)} .. {f(hi)} |")
    for k, src in space.tied.items():
        lines.append(f"| {k} | {s['params'].get(k)} | {b['params'].get(k)} | = {src} |")
    inside = (f"inside {W_D:g} x |d/T - 1| / {TOL:g} + {W_M:g} x (r - {1 - MARGIN:g}) / "
              f"{MARGIN:g} per target met with r = measured/limit > {1 - MARGIN:g} + "
              f"{W_T:g} x min(sum over the quiet targets missed of 1 + relative excess, "
              f"{EXCESS_CAP:g}) + {W_I:g} x worst peak/limit + {W_E:g} x worst energy/limit + "
              f"{W_A:g} x area/limit (peak on each rail and energy at typ and slow)"
              if quiet else
              f"inside {W_D:g} x |d/T - 1| / {TOL:g} + {W_I:g} I/I0 + {W_E:g} E/E0 + "
              f"{W_A:g} A/A0 (I = max of both rails' "
              f"peak; 0 = the starting sizes)")
    lines += ["",
              f"Objective {out['f_start']:.5g} (before) -> {out['f_best']:.5g} (after): "
              f"infeasible {INFEASIBLE:g}; delay outside the window {MISS_BASE:g} + "
              f"{MISS_SLOPE:g} x min(|ln(d/T)|, {MISS_CAP:g}); {inside}.", "",
              f"Search: scipy differential_evolution on the grid (integrality), population "
              f"{out['npop']}, scipy's polish off, each generation evaluated in parallel, then "
              f"a grid pattern search ({out['polish']['evals']} evaluations, "
              f"{out['polish']['rounds']} rounds); "
              f"{out['evals']} evaluations ({out['fresh']} run, {out['evals'] - out['fresh']} "
              f"from the cache), wall time {out['seconds']:.0f} s "
              f"({rate:.1f} evaluations/min).  Delay at {c} over the box: fastest corner "
              f"{_ps(sp['fast_ps'])}, slowest corner {_ps(sp['slow_ps'])}"
              f"{'' if sp['exact'] else ' (an extreme was not drawable; nearest drawable point)'}."]
    if kit:
        lines += ["", f"Kit cell {kit['cell']}: {kit['netlist']}, same bench and corners."]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m creeptune.size", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--target-delay", required=True, help="e.g. 300p, 1.2n")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--maxevals", type=int, default=32)
    ap.add_argument("--polish", type=int, default=0,
                    help="evaluations of the grid pattern search after DE (0: none; "
                         "`make size` gives 24)")
    ap.add_argument("--jobs", type=int, default=flow.jobs_default())
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--no-write", action="store_true",
                    help="do not write sizes.json / reports/ (build/ only)")
    ap.add_argument("--no-kit", action="store_true", help="skip the kit-cell comparison")
    ap.add_argument("--start", default=None,
                    help="JSON object of sizes to start from instead of sizes.json "
                         "(e.g. to re-size from a cell's defaults)")
    a = ap.parse_args(argv)
    from . import sim
    sizer = None
    try:
        lib = all_cells()
        if a.cell not in lib:
            raise SizeError(a.cell, f"unknown cell (known: {', '.join(sorted(lib))})")
        cell = lib[a.cell]
        if a.start:
            try:
                st = json.loads(a.start)
                assert isinstance(st, dict)
            except (ValueError, AssertionError):
                raise SizeError(a.cell, f"--start {a.start!r} is not a JSON object") from None
            cell.params = {**cell.params, **st}
        if a.corner not in sim.CORNERS:
            raise SizeError(a.cell, f"unknown corner '{a.corner}' (known: {', '.join(sim.CORNERS)})")
        target = parse_time(a.target_delay, a.cell)
        if a.maxevals < 3:
            raise SizeError(a.cell, "--maxevals must be at least 3 (start and the two box corners)")
        space_of(cell)
        sizer = Sizer(cell, target, a.corner, a.maxevals, max(1, a.jobs))
        sizer.polish_evals = max(0, a.polish)
        if spec.is_holdfix(cell.name):  # sized against the spec's quiet targets
            sizer.set_quiet(kit_metrics(cell, _corners(a.corner)))
        out = sizer.run(seed=a.seed)
    except SizeError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    finally:
        if sizer:
            sizer.close()
    kit = None
    if not a.no_kit and cell.family in KIT_NEAREST:
        try:
            refs = [kit_reference(k, _corners(a.corner), load_fF=load_of(cell))
                    for k in KIT_NEAREST[cell.family]]
            kit = min(refs, key=lambda r: abs(math.log(r["corners"][a.corner]["delay_ps"] / target)))
        except Exception as e:
            print(f"[size] kit reference failed: {e}", flush=True)
    rep = write_report(cell, target, a.corner, out, kit, sizer.space, sizer.quiet)
    rp = flow.BUILD / "reports" / f"size_{cell.name}.md"
    rp.parent.mkdir(parents=True, exist_ok=True)
    rp.write_text(rep)
    print(rep)
    summary = {k: out[k] for k in ("best_hash", "f_best", "f_start", "evals", "fresh", "met", "seconds")}
    (sizer.root / "last_run.json").write_text(json.dumps(summary, indent=1))
    if not out["met"]:
        print(f"error: {cell.name}: {STEP}: target {target:g} ps at {a.corner} not met within "
              f"{a.maxevals} evaluations; sizes.json unchanged (report {rp})", file=sys.stderr)
        return 1
    if not a.no_write:
        write_sizes(cell.name, {k: out["best"]["params"][k] for k in out["best"]["params"]})
        (flow.ROOT / "reports").mkdir(exist_ok=True)
        (flow.ROOT / "reports" / f"size_{cell.name}.md").write_text(rep)
        print(f"[size] wrote {SIZES_FILE} ({cell.name}) and reports/size_{cell.name}.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
