"""Quietness bench: our cells against the nearest kit cells, same bench.

    python -m creeptune.kitcompare [--jobs N]
    make kit-compare

Our cells: the extracted netlists build/pex/<cell>.spice (run the pex step
first).  Kit cells: extracted here from the kit GDS
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds) with
klayout-pex 2.5D (``checks.pex.run_pex``, the function the sizing loop's
kit_reference uses), the schematic being the cell's slice of the kit CDL (multi-finger devices
written per finger, see split_fingers);
everything goes to build/kit/<cell>/.  A failing extraction (or kpex LVS
mismatch) is an error: no schematic-level fallback.

Bench: ``sim.delay`` on the report arc (flow.REPORT_ARC; kit cells A->X/Y),
driven by a kit inv_1 (driver='inv'), loads 2 and 10 fF, corners typ, slow,
fast, stated bias (sim.BIAS).  Per cell: area (prBoundary), delay (mean of
the rise and fall 50 % delays), output transition (mean 20-80 %), energy per
transition (mean of the rise and fall VDD energies), peak |I| on VDD and on
VSS, peak |dI/dt| (max of both rails).

Pairs: each of our cells gets the kit cell of its group whose typ 10 fF delay
is nearest its own.  Targets (never relaxed):
  hold-fix: peak supply current <= 1/4 of the kit dlygate's (typ and slow),
            energy <= kit, area <= 1.5 x kit;
  buffers:  peak supply current <= 1/2 of the kit buffer's at 10 fF (typ and slow).
"Peak supply current" = max(peak |I(VDD)|, peak |I(VSS)|).

Outputs: build/reports/kit_compare.md (every corner and load),
build/reports/kit_compare.json, build/reports/png/peak_vs_kit.png,
reports/kit_compare.md (the committed summary).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import flow
from .cells import SUPPLY, Cell, Pin, all_cells

BUILD = flow.BUILD
KIT_DIR = BUILD / "kit"
CORNERS = ("typ", "slow", "fast")
LOADS = (2.0, 10.0)
REF_LOAD = 10.0

GROUPS = {
    "holdfix": ([f"ct_dly{n}_x{x}" for n in (100, 200, 400, 800) for x in (1, 2)],
                ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]),
    "buffer": ([f"ct_se2diff_x{x}" for x in (1, 2, 4)] + [f"ct_diff2se_x{x}" for x in (1, 2, 4)],
               ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8"]),
    "stage": ([f"ct_csinv_x{x}" for x in (1, 2, 4)], ["sg13g2_inv_1", "sg13g2_inv_2"]),
}
# (peak ratio limit, energy ratio limit, area ratio limit, corners) per group
TARGETS = {"holdfix": (0.25, 1.0, 1.5, ("typ", "slow")),
           "buffer": (0.5, None, None, ("typ", "slow"))}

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
    inverting = kit_cell.startswith(("sg13g2_inv", "sg13g2_nand", "sg13g2_nor"))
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


def pick_nearest(ours: dict, kit: dict, kits: list[str]) -> str:
    key = (0, "typ", REF_LOAD)
    return min(kits, key=lambda k: abs(kit[k]["m"][key]["delay_ps"] - ours["m"][key]["delay_ps"]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m creeptune.kitcompare")
    ap.add_argument("--jobs", type=int, default=flow.jobs_default())
    a = ap.parse_args(argv)
    t0 = time.time()
    lib = all_cells()
    log(f"[kit-compare] {a.jobs} workers")

    entries: dict[str, dict] = {}
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        kit_names = [k for _, ks in GROUPS.values() for k in ks]
        fut = {ex.submit(extract_kit, k): k for k in kit_names}
        for f in as_completed(fut):
            k = fut[f]
            cell, i, o = kit_cell_obj(k)
            from .checks.common import STDCELL_GDS
            entries[k] = {"cell": cell, "net": f.result(), "inp": i, "out": o,
                          "area": gds_area(STDCELL_GDS, k), "kit": True, "m": {}}
        for grp, (ours, _) in GROUPS.items():
            for n in ours:
                c = lib[n]
                net = flow.pex_netlist(c)
                if not net.exists():
                    raise SystemExit(f"{n}: kit-compare: no extracted netlist {net}; run the pex step")
                i, o = flow.REPORT_ARC[c.family]
                entries[n] = {"cell": c, "net": net, "inp": i, "out": o, "group": grp,
                              "area": gds_area(BUILD / "gds" / f"{n}.gds", n), "kit": False,
                              "m": {}}
        jobs = {}
        for n, e in entries.items():
            for corner in CORNERS:
                for load in LOADS:
                    jobs[ex.submit(run_one, n, e["cell"], e["net"], e["inp"], e["out"],
                                   corner, load)] = (n, corner, load)
        done = 0
        for f in as_completed(jobs):
            n, corner, load = jobs[f]
            m = f.result()
            entries[n]["m"][(0, corner, load)] = m
            done += 1
            log(f"[kit-compare] {done}/{len(jobs)} {n} {corner} {load:g} fF: "
                f"{m['delay_ps']:.0f} ps, peak {m['ipeak_uA']:.0f} uA "
                f"({m['runtime_s']:.0f} s, {time.time() - t0:.0f} s total)")

    pairs = []
    for grp, (ours, kits) in GROUPS.items():
        for n in ours:
            pairs.append((grp, n, pick_nearest(entries[n], entries, kits)))
    write_outputs(entries, pairs, time.time() - t0)
    log(f"[kit-compare] done in {time.time() - t0:.0f} s")
    return 0


# ------------------------------------------------------------------ outputs
def _f(v, nd=0):
    return f"{v:.{nd}f}"


def verdicts(entries, grp, n, k):
    """[(text, met)] for the group's targets at the target corners."""
    if grp not in TARGETS:
        return []
    lim_i, lim_e, lim_a, corners = TARGETS[grp]
    out = []
    for c in corners:
        mo, mk = entries[n]["m"][(0, c, REF_LOAD)], entries[k]["m"][(0, c, REF_LOAD)]
        r = mo["ipeak_uA"] / mk["ipeak_uA"]
        out.append((f"peak {c} {r:.2f}x (limit {lim_i:g}x, gap "
                    f"{'none' if r <= lim_i else f'{mo['ipeak_uA'] - lim_i * mk['ipeak_uA']:.0f} uA over'})",
                    r <= lim_i))
        if lim_e is not None:
            re_ = mo["energy_fJ"] / mk["energy_fJ"]
            out.append((f"energy {c} {re_:.2f}x (limit {lim_e:g}x"
                        f"{'' if re_ <= lim_e else f', {mo['energy_fJ'] - lim_e * mk['energy_fJ']:.1f} fJ over'})",
                        re_ <= lim_e))
    if lim_a is not None:
        ra = entries[n]["area"] / entries[k]["area"]
        out.append((f"area {ra:.2f}x (limit {lim_a:g}x"
                    f"{'' if ra <= lim_a else f', {entries[n]['area'] - lim_a * entries[k]['area']:.1f} um2 over'})",
                    ra <= lim_a))
    return out


def write_outputs(entries, pairs, seconds):
    rep = BUILD / "reports"
    (rep / "png").mkdir(parents=True, exist_ok=True)
    hdr = ("| cell | corner | load fF | area um2 | delay ps | rise/fall ps | trans ps | "
           "energy fJ/tr | Ipk VDD uA | Ipk VSS uA | dI/dt mA/ns |")
    sep = "|" + "---|" * 11
    L = ["# kit compare: full table", "",
         "Bench: `sim.delay`, driven by a kit sg13g2_inv_1 (driver='inv'), stated bias "
         "(sim.BIAS), extracted netlists (ours: build/pex; kit: kpex 2.5D CC from the kit "
         "GDS into build/kit/ with the kit CDL slice as schematic).  Delay = mean of the "
         "rise and fall 50 % delays; trans = mean 20-80 %; energy = mean VDD energy of one "
         "output transition; Ipk = peak |I| per rail; dI/dt = max over both rails.",
         f"Run time {seconds:.0f} s.", ""]
    for grp, n, k in pairs:
        L += [f"## {n} vs {k} ({grp})", "", hdr, sep]
        for name in (n, k):
            e = entries[name]
            for c in CORNERS:
                for ld in LOADS:
                    m = e["m"][(0, c, ld)]
                    L.append(f"| {name} | {c} | {ld:g} | {e['area']:.2f} | {_f(m['delay_ps'], 1)} | "
                             f"{_f(m['tpd_rise_ps'])}/{_f(m['tpd_fall_ps'])} | {_f(m['trans_ps'])} | "
                             f"{_f(m['energy_fJ'], 2)} | {_f(m['ipeak_vdd_uA'])} | "
                             f"{_f(m['ipeak_vss_uA'])} | {_f(m['didt_mA_per_ns'], 2)} |")
        v = verdicts(entries, grp, n, k)
        if v:
            L += ["", "Targets: " + "; ".join(f"{t} **{'met' if ok else 'not met'}**" for t, ok in v)]
        L.append("")
    (rep / "kit_compare.md").write_text("\n".join(L))
    (rep / "kit_compare.json").write_text(json.dumps(
        {n: {"area_um2": e["area"], **{f"{c}_{ld:g}fF": e["m"][(0, c, ld)]
                                       for c in CORNERS for ld in LOADS}}
         for n, e in entries.items()}, indent=1, sort_keys=True))

    # committed summary
    S = ["# creeptune vs the nearest kit cells (quietness bench)", "",
         "Generated by `make kit-compare` (`python -m creeptune.kitcompare`); the full table "
         "(every corner, 2 and 10 fF, transition and dI/dt) is build/reports/kit_compare.md.",
         "",
         "Bench: extracted netlists on both sides (ours: build/pex; kit: kpex 2.5D from the kit "
         "GDS, kit CDL slice as schematic), driven by a kit sg13g2_inv_1, 10 fF load, stated "
         "bias (VBN 0.70 V, |VGS(VBP)| 0.70 V).  Delay = mean rise/fall 50 %; energy per "
         "output transition; Ipk = peak |I| on VDD / VSS; peak = max of both rails; ratio = "
         "ours / kit.  Kit cell = the one of its group with the nearest typ 10 fF delay.", "",
         "Targets (not relaxed): hold-fix peak <= 0.25x kit dlygate (typ and slow), energy "
         "<= 1x kit (typ and slow), area <= 1.5x; buffers peak <= 0.5x kit buffer (typ and "
         "slow); csinv stages: no target, shown for reference.", "",
         "| cell | kit cell | corner | delay ps (kit) | Ipk VDD uA (kit) | Ipk VSS uA (kit) | "
         "peak ratio | energy fJ (kit) | energy ratio | area um2 (kit) | area ratio |",
         "|" + "---|" * 11]
    for grp, n, k in pairs:
        for c in ("typ", "slow"):
            mo, mk = entries[n]["m"][(0, c, REF_LOAD)], entries[k]["m"][(0, c, REF_LOAD)]
            S.append(f"| {n} | {k} | {c} | {mo['delay_ps']:.0f} ({mk['delay_ps']:.0f}) | "
                     f"{mo['ipeak_vdd_uA']:.0f} ({mk['ipeak_vdd_uA']:.0f}) | "
                     f"{mo['ipeak_vss_uA']:.0f} ({mk['ipeak_vss_uA']:.0f}) | "
                     f"{mo['ipeak_uA'] / mk['ipeak_uA']:.2f} | "
                     f"{mo['energy_fJ']:.1f} ({mk['energy_fJ']:.1f}) | "
                     f"{mo['energy_fJ'] / mk['energy_fJ']:.2f} | "
                     f"{entries[n]['area']:.1f} ({entries[k]['area']:.1f}) | "
                     f"{entries[n]['area'] / entries[k]['area']:.2f} |")
    S += ["", "## Verdicts", ""]
    nmet = ntot = 0
    for grp, n, k in pairs:
        v = verdicts(entries, grp, n, k)
        if not v:
            continue
        ok = all(x for _, x in v)
        nmet += ok
        ntot += 1
        S.append(f"* {n} vs {k}: **{'met' if ok else 'not met'}** - "
                 + "; ".join(f"{t} {'met' if x else 'NOT met'}" for t, x in v))
    S += ["", f"{nmet} of {ntot} cells meet all their targets.", ""]
    far = []
    for grp, n, k in pairs:
        r = (entries[n]["m"][(0, "typ", REF_LOAD)]["delay_ps"]
             / entries[k]["m"][(0, "typ", REF_LOAD)]["delay_ps"])
        if not 0.8 <= r <= 1.25:
            far.append(f"{n} ({r:.2f}x {k})")
    if far:
        S += ["Pairs whose typ 10 fF delays differ by more than 25 % (no kit cell of the "
              "group is nearer): " + ", ".join(far) + ".", ""]
    (flow.ROOT / "reports").mkdir(exist_ok=True)
    (flow.ROOT / "reports" / "kit_compare.md").write_text("\n".join(S))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = [n for _, n, _ in pairs]
    ours = [entries[n]["m"][(0, "typ", REF_LOAD)]["ipeak_uA"] for n in names]
    kit = [entries[k]["m"][(0, "typ", REF_LOAD)]["ipeak_uA"] for _, _, k in pairs]
    fig, ax = plt.subplots(figsize=(12, 5))
    xs = range(len(names))
    ax.bar([x - 0.2 for x in xs], ours, 0.4, label="creeptune")
    ax.bar([x + 0.2 for x in xs], kit, 0.4, label="nearest kit cell")
    ax.set_xticks(list(xs))
    ax.set_xticklabels([f"{n}\nvs {k.replace('sg13g2_', '')}" for _, n, k in pairs],
                       rotation=60, ha="right", fontsize=7)
    ax.set_ylabel("peak supply current, max(VDD, VSS) [uA]")
    ax.set_title("Peak supply current vs nearest kit cell (typ, 10 fF, kit inv_1 driver)")
    ax.legend()
    fig.tight_layout()
    fig.savefig(rep / "png" / "peak_vs_kit.png", dpi=120)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
