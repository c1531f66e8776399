"""The Liberty tables against a fine-step reference (evidence, not a gate).

    python -m creeptune.checks.libref [--raw RAW.json] [--step 0.5] [--jobs N]

For a fixed set of table points (:data:`POINTS`: ten cells, every corner,
the smallest and largest slew and load and a middle point, pilots and batched
points, with and without fine spans), re-run the characterisation bench
(``sim.delay``, same window, ideal ramp) with a uniform ``--step`` (0.5 ps)
everywhere, and compare with

* the numbers of a characterisation run (``--raw``, the raw results
  ``build/results/liberty/raw_lib.json`` that ``flow liberty`` writes), and
* the committed tables (views/lib, 4 significant digits),

quantity by quantity: cell_rise/cell_fall, rise/fall_transition (ns) and the
internal energies (fJ).  Writes reports/liberty_accuracy.md (the worst
relative difference of each quantity for both, and every point).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import sim
from ..cells import all_cells
from ..views import liberty as L

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "liberty_accuracy.md"
# (cell, corner, slew index, load index[, arc index, mode index]): the first
# arc's first mode unless given; the last four are arcs whose output-edge
# spans are planned from a reference arc (liberty._planned_ref)
POINTS = (
    ("ct_csinv_x1", "typ", 0, 0), ("ct_csinv_x1", "slow", 4, 4), ("ct_csinv_x1", "fast", 0, 1),
    ("ct_c2mos_x1", "typ", 0, 4), ("ct_c2mos_x1", "fast", 2, 2),
    ("ct_dly100_x1", "fast", 0, 0), ("ct_dly100_x1", "typ", 1, 2),
    ("ct_dly800_x1", "slow", 4, 0), ("ct_dly800_x1", "typ", 0, 1),
    ("ct_se2diff_x4", "slow", 0, 0), ("ct_diff2se_x1", "typ", 1, 3),
    ("ct_tgmux2_x1", "fast", 0, 0), ("ct_tgmux2_x1", "typ", 2, 1),
    ("ct_tgmux8_x1", "slow", 4, 4), ("ct_tgmux8_x1", "typ", 0, 1),
    ("ct_pdl2_x1", "fast", 0, 0), ("ct_pdl2_x1", "slow", 1, 1),
    ("ct_pdl3_x1", "typ", 0, 1), ("ct_pdl3_x1", "slow", 4, 4), ("ct_pdl3_x1", "fast", 1, 0),
    ("ct_pdl3_x1", "typ", 0, 1, 0, 7), ("ct_pdl3_x1", "fast", 2, 2, 0, 5),
    ("ct_pdl2_x1", "slow", 3, 1, 0, 3), ("ct_tgmux8_x1", "typ", 1, 2, 5, 0),
)


def _arc(pt: tuple) -> tuple:
    """(cell, input, output, mode, mode index) of a point of POINTS."""
    c = all_cells()[pt[0]]
    ai, mi = pt[4:6] if len(pt) > 4 else (0, 0)
    inp, out, _ = L.arcs(c)[ai]
    return c, inp, out, L.arc_modes(c, inp, out)[mi], mi


QUANTITIES = (("cell_rise", "tpd_rise_ns"), ("cell_fall", "tpd_fall_ns"),
              ("rise_transition", "tr_rise_ns"), ("fall_transition", "tr_fall_ns"),
              ("rise_power", "int_rise_fJ"), ("fall_power", "int_fall_fJ"))


def reference(pt: tuple, window_ps: float, step_ps: float, work: Path) -> dict:
    """The point at a uniform step over the given window (the bench of
    liberty._arc_point, without its step rule)."""
    _, corner, si, li = pt[:4]
    c, inp, out, mode, _ = _arc(pt)
    cm = L.mode_cell(c, out, mode)
    load = L.LOADS_FF[li]
    d = sim.delay(L.netlist_of(c, L.BUILD), cm, corner, work, inp, out, load_fF=load,
                  slew_ps=L.SLEWS_NS[si] * 1e3, driver="ideal", tstep_ps=step_ps,
                  window_ps=window_ps, settle_tol=L.SETTLE_TOL)
    r = {"tpd_rise_ns": d.tpd_rise_ps * 1e-3, "tpd_fall_ns": d.tpd_fall_ps * 1e-3,
         "tr_rise_ns": d.trans_rise_ps * 1e-3, "tr_fall_ns": d.trans_fall_ps * 1e-3}
    for e in d.edges:
        r[f"int_{e.output_edge}_fJ"] = (0.5 * (e.energy_vdd_fJ + e.energy_vss_fJ)
                                        - 0.5 * load * d.vdd * e.out_swing_V)
    return r


def committed(pt: tuple) -> dict:
    """The committed table values of the point (views/lib)."""
    cell, corner, si, li = pt[:4]
    c, inp, out, mode, _ = _arc(pt)
    lib = L.parse((L.COMMITTED / f"{L.LIB_NAMES[corner]}.lib").read_text())
    pin = L.find(L.find(lib, "cell", cell)[0], "pin", out)[0]
    when = L.when_string(mode) if mode else None
    r = {}
    for grp in ("timing", "internal_power"):
        gs = [t for t in L.find(pin, grp) if t["attrs"].get("related_pin") == inp
              and t["attrs"].get("when") == when]
        for name, q in QUANTITIES if gs else ():  # a pass network has no internal_power
            t = L.find(gs[0], name)
            if t:
                r[q] = float(L.table(t[0])[2][si, li])
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="creeptune.checks.libref", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--raw", default=str(L.BUILD / "results" / "liberty" / "raw_lib.json"))
    ap.add_argument("--step", type=float, default=0.5)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args(argv)
    raw = json.loads(Path(a.raw).read_text())

    def one(pt):
        cell, corner, si, li = pt[:4]
        _, inp, out, _, mi = _arc(pt)
        new = raw[" ".join(map(str, (cell, corner, "arc", inp, out, mi, si, li)))]
        ref = reference(pt, new["window_ps"], a.step, L.BUILD / "runs" / "libref"
                        / f"{cell}_{corner}_{si}_{li}_{inp}_{out}_{mi}")
        return pt, new, committed(pt), ref
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        rows = list(ex.map(one, POINTS))
    text = report(rows, a.step, a.raw)
    REPORT.write_text(text)
    print(text)
    return 0


def _rel(x: float, ref: float) -> float:
    return (x - ref) / abs(ref) * 100


def report(rows, step: float, raw: str) -> str:
    worst = {w: {q: (0.0, "") for _, q in QUANTITIES} for w in ("new", "lib")}
    L_ = ["| cell | corner | slew ns | load fF | step ps | spans | quantity | reference | "
          "this run | % | committed | % |", "|---|---|---:|---:|---:|---|---|---:|---:|---:|---:|---:|"]
    for pt, new, lib, ref in rows:
        corner, si, li = pt[1:4]
        _, inp, out, _, mi = _arc(pt)
        cell = f"{pt[0]} {inp}->{out}" + (f" m{mi}" if mi else "")
        for name, q in QUANTITIES:
            if q not in lib:
                continue  # a pass network has no internal_power
            en, el = _rel(new[q], ref[q]), _rel(lib[q], ref[q])
            where = f"{cell} {corner} ({L.SLEWS_NS[si]:g} ns, {L.LOADS_FF[li]:g} fF)"
            for w, e in (("new", en), ("lib", el)):
                if abs(e) > abs(worst[w][q][0]):
                    worst[w][q] = (e, where)
            L_.append(f"| {cell} | {corner} | {L.SLEWS_NS[si]:g} | {L.LOADS_FF[li]:g} | "
                      f"{new['step_ps']:.2f} | {'yes' if new.get('spans_ps') else 'no'} | {name} | "
                      f"{ref[q]:.5g} | {new[q]:.5g} | {en:+.3f} | {lib[q]:.4g} | {el:+.3f} |")
    head = ["# Liberty tables against a fine-step reference", "",
            f"`python -m creeptune.checks.libref`: {len(rows)} table points (the first arc of "
            f"each cell, and arcs planned from it; the point's own window) re-run at a uniform {step:g} ps step, against this "
            f"characterisation run ({Path(raw).name}) and the committed views/lib "
            "(4 significant digits).", "",
            "| quantity | worst, this run | where | worst, committed | where |",
            "|---|---:|---|---:|---|"]
    for name, q in QUANTITIES:
        (en, wn), (el, wl) = worst["new"][q], worst["lib"][q]
        head.append(f"| {name} | {en:+.3f} % | {wn} | {el:+.3f} % | {wl} |")
    return "\n".join(head + ["", "Every point:", ""] + L_) + "\n"


if __name__ == "__main__":
    sys.exit(main())
