"""Benchmark of the sizing loop (not a test): ``make bench-size``.

Sizes ct_csinv_x1 from its pre-sizing defaults to 300 ps at typ twice, each
with a cold cache in its own build folder (build/bench_size/<run>/): on all
cores of this process's affinity, then under ``taskset -c 0,1``.  Writes the
evaluations per minute and the wall times to reports/bench_size.md (and
build/reports/bench_size.md).  Nothing in build/size, sizes.json or the
committed size reports is touched (--no-write, own CT_BUILD).

    python -m creeptune.bench_size [--target 300p] [--maxevals 32] [--only all|2]
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import flow

CELL = "ct_csinv_x1"
# the sizes ct_csinv_x1 had before the sizing loop first ran (its defaults)
DEFAULTS = {"wn": 0.5, "wp": 0.8, "wns": 0.5, "wps": 0.8, "l": 0.13, "ls": 0.13}

_RUNNER = """
import json, sys
from creeptune import size
from creeptune.cells import get_cell
cell = get_cell(sys.argv[1])
cell.params = {**cell.params, **json.loads(sys.argv[2])}
s = size.Sizer(cell, size.parse_time(sys.argv[3]), "typ", int(sys.argv[4]), int(sys.argv[5]))
try:
    out = s.run()
finally:
    s.close()
m = out["best"]["corners"]["typ"] if out["best"].get("feasible") else {}
print("RESULT " + json.dumps({"evals": out["evals"], "fresh": out["fresh"], "met": out["met"],
      "seconds": out["seconds"], "f_start": out["f_start"], "f_best": out["f_best"],
      "delay_ps": m.get("delay_ps"), "params": out["best"]["params"]}))
"""


def cpu_model() -> str:
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "?"


def one(label: str, cpus: list[int] | None, target: str, maxevals: int) -> dict:
    build = flow.BUILD / "bench_size" / label
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    ncpu = len(cpus) if cpus else len(os.sched_getaffinity(0))
    cmd = [sys.executable, "-c", _RUNNER, CELL, json.dumps(DEFAULTS), target, str(maxevals),
           str(ncpu)]
    if cpus:
        cmd = ["taskset", "-c", ",".join(map(str, cpus))] + cmd
    env = {**os.environ, "CT_BUILD": str(build), "PYTHONPATH": str(flow.ROOT),
           "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    t0 = time.time()
    log = build / "bench.log"
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=flow.ROOT, env=env, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        f.write(p.stdout)
    wall = time.time() - t0
    res = [l for l in p.stdout.splitlines() if l.startswith("RESULT ")]
    if p.returncode != 0 or not res:
        raise RuntimeError(f"bench-size: {label}: run failed (log {log})")
    r = json.loads(res[-1][7:])
    r.update(label=label, cores=ncpu, wall_s=wall, evals_per_min=r["fresh"] / (wall / 60))
    print(f"[bench-size] {label}: {ncpu} cores, {r['fresh']} evaluations in {wall:.0f} s "
          f"({r['evals_per_min']:.2f}/min), target {'met' if r['met'] else 'NOT met'} "
          f"(d={r['delay_ps']})", flush=True)
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="creeptune.bench_size", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--target", default="300p")
    ap.add_argument("--maxevals", type=int, default=32)
    ap.add_argument("--only", choices=["all", "2"], default=None)
    a = ap.parse_args(argv)
    cpus = sorted(os.sched_getaffinity(0))
    runs = []
    if a.only in (None, "all"):
        runs.append(one("all_cores", None, a.target, a.maxevals))
    if a.only in (None, "2"):
        if len(cpus) < 2 or shutil.which("taskset") is None:
            print("[bench-size] taskset or a second core missing: 2-core run skipped")
        else:
            runs.append(one("taskset_0_1", cpus[:2], a.target, a.maxevals))
    load = os.getloadavg()
    lines = ["# Benchmark: sizing loop (`make bench-size`)", "",
             f"{CELL} from its defaults ({', '.join(f'{k}={v}' for k, v in DEFAULTS.items())}) "
             f"to {a.target} +-5 % at typ, --maxevals {a.maxevals}, cold cache; every evaluation "
             f"is the full chain (netlist, layout, kit DRC between taps, kit LVS in context, "
             f"kpex 2.5D, ngspice typ + slow).", "",
             f"Machine: {cpu_model()}, {len(cpus)} cores in the affinity mask; load average "
             f"at the end {load[0]:.1f} / {load[1]:.1f} / {load[2]:.1f} (other work on the "
             f"machine slows these numbers).", "",
             "| run | cores | evaluations | wall time | evaluations/min | target met | delay (ps) |",
             "|---|---:|---:|---:|---:|---|---:|"]
    for r in runs:
        lines.append(f"| {r['label']} | {r['cores']} | {r['fresh']} | {r['wall_s'] / 60:.1f} min "
                     f"| {r['evals_per_min']:.2f} | {'yes' if r['met'] else 'no'} | "
                     f"{r['delay_ps']:.1f} |" if r['delay_ps'] else
                     f"| {r['label']} | {r['cores']} | {r['fresh']} | {r['wall_s'] / 60:.1f} min "
                     f"| {r['evals_per_min']:.2f} | no | - |")
    two = next((r for r in runs if r["label"] == "taskset_0_1"), None)
    if two:
        lines += ["", f"Goal: <= 10 min on 2 cores: {'met' if two['wall_s'] <= 600 else 'NOT met'} "
                      f"({two['wall_s'] / 60:.1f} min)."]
    text = "\n".join(lines) + "\n"
    for d in (flow.BUILD / "reports", flow.ROOT / "reports"):
        d.mkdir(parents=True, exist_ok=True)
        (d / "bench_size.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
