"""build/reports/: the sign-off summary of every cell, from build/results/."""
from __future__ import annotations

import json
from pathlib import Path

from . import template as T
from .cells import all_cells

STEPS = ("netlist", "drc", "lvs", "pex", "sim", "xor")


def _load(build: Path, step: str, name: str):
    p = build / "results" / step / f"{name}.json"
    return json.loads(p.read_text()) if p.exists() else None


def _verdict(r) -> str:
    if r is None:
        return "not run"
    return "pass" if r.get("ok") else "FAIL"


def collect(build: Path) -> dict:
    out = {"template": {t.NAME: T.describe(t) for t in T.TEMPLATES.values()}, "cells": {}}
    names = sorted(all_cells()) + ["ct_abut"]
    for n in names:
        out["cells"][n] = {s: _load(build, s, n) for s in STEPS}
    return out


def write_report(build: Path) -> Path:
    build = Path(build)
    rep = build / "reports"
    rep.mkdir(parents=True, exist_ok=True)
    data = collect(build)
    (rep / "results.json").write_text(json.dumps(data, indent=1, sort_keys=True, default=str))
    lines = ["# creeptune sign-off summary", "",
             "Each step's verdict per cell (pass / FAIL / not run / n/a).  DRC: kit run_drc.py "
             "--no_density, extra rules on, in the context named.  LVS: kit run_lvs.py in "
             "context.  sim: ngspice on the klayout-pex 2.5D netlist at typ and slow.", "",
             "| cell | DRC (context: errors) | LVS | pex | sim typ/slow | XOR vs kit |",
             "|---|---|---|---|---|---|"]
    for n, r in data["cells"].items():
        d = r["drc"]
        drc = "not run" if d is None else (
            f"{_verdict(d)} ({d.get('context')}: {sum(d.get('counts', {}).values())}"
            + (f" {d['counts']}" if d.get("counts") else "") + ")")
        lv = r["lvs"]
        lvs = "not run" if lv is None else ("n/a (in context)" if lv.get("match") is None and lv.get("ok")
                                            else _verdict(lv))
        sm = r["sim"]
        simv = "not run" if sm is None else "/".join(
            ("pass" if (sm.get(c) or {}).get("passed") else "FAIL") for c in ("typ", "slow"))
        x = r["xor"]
        xor = "not run" if x is None else ("distinct" if x.get("ok") else f"EQUAL {x.get('equal_to')}")
        if n == "ct_abut":
            lvs = simv = xor = "-"
        lines.append(f"| {n} | {drc} | {lvs} | {_verdict(r['pex']) if n != 'ct_abut' else '-'} "
                     f"| {simv} | {xor} |")
    lines += ["", "## Stage delays (extracted, driven by a kit inv_1, 10 fF load, stated bias)", "",
              "| cell | corner | VBN/VBP (V) | arc | tpd rise/fall (ps) | trans rise/fall (ps) "
              "| E rise/fall (fJ) | Ipk VDD/VSS (uA) | dI/dt VDD/VSS (mA/ns, 2 ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for n, r in data["cells"].items():
        sm = r["sim"] or {}
        for corner in ("typ", "slow"):
            dl = (sm.get(corner) or {}).get("delay")
            if not dl:
                continue
            b = sm.get("bias", {}).get(corner, {})
            lines.append(
                f"| {n} | {corner} | {b.get('VBN')}/{b.get('VBP')} | {dl['inp']}->{dl['out']} "
                f"| {dl['tpd_rise_ps']:.1f}/{dl['tpd_fall_ps']:.1f} "
                f"| {dl['trans_rise_ps']:.1f}/{dl['trans_fall_ps']:.1f} "
                f"| {dl['energy_rise_fJ']:.2f}/{dl['energy_fall_fJ']:.2f} "
                f"| {dl['ipeak_vdd_uA']:.1f}/{dl['ipeak_vss_uA']:.1f} "
                f"| {dl['didt_vdd_mA_per_ns']:.2f}/{dl['didt_vss_mA_per_ns']:.2f} |")
    mono = {n: _load(build, "mono", n) for n in data["cells"]}
    mono = {n: m for n, m in mono.items() if m}
    if mono:
        lines += ["", "## Programmable delay lines: A->Z delay per tap code (extracted, kit inv_1 "
                  "driver, 10 fF, stated bias)", "",
                  "| cell | corner | edge | delay per code (ps) | LSB (ps) | monotonic |",
                  "|---|---|---|---|---|---|"]
        for n, m in mono.items():
            for corner, ed in m["delays_ps"].items():
                for edge, d in ed.items():
                    lsb = (d[-1] - d[0]) / (len(d) - 1)
                    mo = all(b > a for a, b in zip(d, d[1:]))
                    lines.append(f"| {n} | {corner} | {edge} | {' / '.join(f'{x:.0f}' for x in d)} "
                                 f"| {lsb:.1f} | {'yes' if mo else 'NO'} |")
        lines += ["", "Per code step, DNL and INL: `mono_<cell>.md`; plot: `png/mono_<cell>.png`."]
        for n, m in mono.items():
            _mono_png(n, m["delays_ps"], rep / "png" / f"mono_{n}.png")
    lines += ["", "Pictures: `png/<cell>.png` (layout, kit colours), `png/template.png` "
              "(template v1, dimensioned), `png/template_v2.png` (template v2)."]
    _pngs(build, rep / "png")
    out = rep / "summary.md"
    out.write_text("\n".join(lines) + "\n")
    print(f"[report] wrote {out}")
    return out


def _mono_png(name: str, delays: dict, out: Path) -> Path:
    """Delay vs tap code, one line per corner and edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=120)
    for corner, ed in delays.items():
        for edge, d in ed.items():
            ax.plot(range(len(d)), d, marker="o", ls="-" if edge == "rise" else "--",
                    label=f"{corner}, Z {edge}")
    ax.set_xlabel("tap code")
    ax.set_ylabel("A->Z delay (ps)")
    ax.set_xticks(range(len(next(iter(next(iter(delays.values())).values())))))
    ax.set_title(f"{name}: delay vs tap code (extracted)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out


def _pngs(build: Path, out: Path):
    from .render import render_cell_png, render_template_png
    out.mkdir(parents=True, exist_ok=True)
    for g in sorted((build / "gds").glob("*.gds")):
        render_cell_png(g, g.stem, out / f"{g.stem}.png")
    render_template_png(out / "template.png")
    render_template_png(out / "template_v2.png", t=T.V2)
