"""Re-simulation check of the Liberty files against ngspice.

For one arc per logic cell and latch (the first of
:func:`creeptune.views.liberty.arcs`; for a latch the data arc AN->Z while
transparent)
and every corner file given, simulate the extracted netlist at a point
*between* table points (geometric mean of the 3rd and 4th index values of
both axes) with the characterisation bench at a 1 ps step where the output
switches (:func:`simulate`), and compare cell_rise/cell_fall
with the Liberty table interpolated bilinearly (as STA does).  Pass iff every
delay agrees within :data:`TOL` (10 %) of the simulated value.  Output
transitions are reported alongside, not judged.

    python -m creeptune.checks.resim views/lib/*.lib [--jobs N]
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import sim
from ..cells import Cell, all_cells
from ..views import liberty as L

TOL = 0.10


@dataclass
class ResimRow:
    cell: str
    corner: str
    arc: str
    slew_ns: float
    load_fF: float
    sim_ns: dict  # cell_rise, cell_fall, rise_transition, fall_transition
    lib_ns: dict
    errors: dict  # relative error of each quantity (lib vs sim)
    passed: bool

    def line(self) -> str:
        e = " ".join(f"{k} sim {self.sim_ns[k]:.4f} lib {self.lib_ns[k]:.4f} "
                     f"({self.errors[k] * 100:+.2f} %)" for k in ("cell_rise", "cell_fall"))
        t = " ".join(f"{k} {self.errors[k] * 100:+.2f} %"
                     for k in ("rise_transition", "fall_transition"))
        return (f"{'ok  ' if self.passed else 'FAIL'} {self.cell} {self.corner} {self.arc} "
                f"slew {self.slew_ns:.4g} ns load {self.load_fF:.4g} fF: {e}; [{t}]")


def corner_of(lib: dict) -> str:
    name = lib["args"][0]
    for corner, stem in L.LIB_NAMES.items():
        if stem == name:
            return corner
    raise ValueError(f"library '{name}' is not one of {list(L.LIB_NAMES.values())}")


def check_point(i1: list[float], i2: list[float]) -> tuple[float, float]:
    return math.sqrt(i1[2] * i1[3]), math.sqrt(i2[2] * i2[3])


def lib_arc(lib: dict, cell: str, inp: str, out: str, when: str | None = None) -> dict:
    cg = L.find(lib, "cell", cell)
    if not cg:
        raise ValueError(f"{cell}: not in library {lib['args'][0]}")
    pg = L.find(cg[0], "pin", out)
    tg = [t for t in (L.find(pg[0], "timing") if pg else [])
          if t["attrs"].get("related_pin") == inp and t["attrs"].get("when") == when]
    if not tg:
        raise ValueError(f"{cell}: no timing arc {inp}->{out} in {lib['args'][0]}")
    return {k: L.table(L.find(tg[0], k)[0])
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def first_arc(c: Cell) -> tuple[str, str, dict | None]:
    """The re-simulated arc of a cell: its first arc, in its first mode (a
    cell with select pins: the first select state, Liberty ``when``)."""
    inp, out, _ = L.arcs(c)[0]
    return inp, out, L.arc_modes(c, inp, out)[0]


def simulate(c: Cell, corner: str, net: Path, work: Path, inp: str, out: str,
             slew_ns: float, load_fF: float) -> sim.DelayResult:
    """The bench at a TSTEP_PS (1 ps) step wherever the output switches.

    A coarse run finds the window (the liberty pilots' search: step = window /
    400, the window x4 until the output settles) and the output edges; the
    run at that window then takes TSTEP_PS in a fine span around each edge
    and the family's cap elsewhere.  Where its own edges are not inside their
    spans, or ngspice sampled a span coarser than asked, it is redone at
    TSTEP_PS everywhere."""
    def run(w, dt, **kw):
        return sim.delay(net, c, corner, work, inp, out, load_fF=load_fF, slew_ps=slew_ns * 1e3,
                         driver="ideal", tstep_ps=dt, window_ps=w, settle_tol=L.SETTLE_TOL, **kw)
    w0, dt0 = L._search_start(slew_ns)
    found = run(w0, dt0, step_grows=True)
    edges = L._edges(found)
    fine = sim.FineSpans(L.TSTEP_PS, L._spans(edges, 0.0, L.SPAN_MIN_PS),
                         lead_ps=L._lead_ps(slew_ns, edges))
    d = run(found.window_ps, L._step_cap(c), fine=fine)
    if not (L._sampled(fine, d.fine_gap_ps) and L._spans_ok(fine, L._edges(d))):
        d = run(d.window_ps, L.TSTEP_PS)
    return d


def resim_one(c: Cell, corner: str, tables: dict, net: Path, work: Path) -> ResimRow:
    inp, out, mode = first_arc(c)
    c = L.mode_cell(c, out, mode)
    i1, i2, _ = tables["cell_rise"]
    slew, load = check_point(i1, i2)
    d = simulate(c, corner, net, work, inp, out, slew, load)
    s = {"cell_rise": d.tpd_rise_ps * 1e-3, "cell_fall": d.tpd_fall_ps * 1e-3,
         "rise_transition": d.trans_rise_ps * 1e-3, "fall_transition": d.trans_fall_ps * 1e-3}
    lv = {k: L.bilinear(*tables[k], slew, load) for k in s}
    err = {k: (lv[k] - s[k]) / s[k] for k in s}
    ok = all(abs(err[k]) <= TOL for k in ("cell_rise", "cell_fall"))
    return ResimRow(c.name, corner, f"{inp}->{out}", slew, load, s, lv, err, ok)


def run_resim(lib_files: list[Path], build: Path = L.BUILD, jobs: int | None = None,
              cells: list[Cell] | None = None, work: Path | None = None) -> list[ResimRow]:
    """Re-simulate one arc per cell of each Liberty file; the ngspice runs go
    to ``work/<lib stem>/<cell>`` (default ``build/runs/resim``), so callers
    that may run at the same time (the damage suite, the flow) pass their own."""
    # latches: their first arc is the data arc AN->Z, simulated while
    # transparent (sim.delay holds the enable at 1, its complement at 0)
    cells = [c for c in (cells or all_cells().values()) if c.kind in ("logic", "latch")]
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    todo = []
    for f in lib_files:
        lib = L.parse(Path(f).read_text())
        corner = corner_of(lib)
        for c in cells:
            inp, out, mode = first_arc(c)
            net = L.netlist_of(c, build)
            if not net.exists():
                raise FileNotFoundError(f"{c.name}: resim: no extracted netlist {net}")
            when = L.when_string(mode) if mode else None
            todo.append((c, corner, lib_arc(lib, c.name, inp, out, when), net,
                         Path(work or build / "runs" / "resim") / Path(f).stem / c.name))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda a: resim_one(*a), todo))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="creeptune.checks.resim", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("libs", nargs="+")
    ap.add_argument("--jobs", type=int, default=0)
    a = ap.parse_args(argv)
    rows = run_resim([Path(x) for x in a.libs], jobs=a.jobs or None)
    for r in rows:
        print(r.line())
    bad = [r for r in rows if not r.passed]
    print(f"resim: {len(rows) - len(bad)}/{len(rows)} within {TOL * 100:g} %")
    return 1 if bad or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
