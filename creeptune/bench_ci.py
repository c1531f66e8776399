"""CI benchmark: this commit's `.ci/run` against a base commit's, in one run.

    python -m creeptune.bench_ci [--base REV] [--head REV] [--cores 2]   (make bench-ci)

Clones the repository twice (``--base``, default the previous commit, and
``--head``, default HEAD; committed state only) into build/bench_ci/ and runs
each clone's ``.ci/run`` as CI does: a clean clone, an empty HOME, limited to
``--cores`` cores with taskset.  When the machine has twice that many cores
the two runs go side by side on disjoint cores (same machine, same time, so
the load of one is the load of the other); otherwise one after the other.

The figure is the ratio of the two totals (head / base), not a time: it is
written with both totals, each run's step times and exit codes to
reports/bench_ci.md.  A run that fails is reported as failed (its time is
then no CI time) and the command exits 1.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .flow import BUILD, ROOT

REPORT = ROOT / "reports" / "bench_ci.md"
_TOTAL = re.compile(r"^== CI total: (\d+) s", re.M)
# this repository's step lines ("== time drc: 180 s"), and the flow's own
# ("== drc: 31/31 ok in 180.2 s"), which older commits print too
_STEP = re.compile(r"^== time (\S+): (\d+) s", re.M)
_FLOW = re.compile(r"^== ([\w-]+): \d+/\d+ ok in ([\d.]+) s", re.M)


def rev(name: str) -> str:
    return subprocess.run(["git", "rev-parse", "--short", name], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()


def clone(commit: str, dst: Path) -> None:
    if dst.exists():
        subprocess.run(["rm", "-rf", str(dst)], check=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(dst)], check=True)
    subprocess.run(["git", "checkout", "-q", commit], cwd=dst, check=True)


def run_ci(src: Path, cores: list[int], log: Path) -> dict:
    """`.ci/run` in a clean clone on the given cores with an empty HOME."""
    home = tempfile.mkdtemp(prefix="ct_bench_home_")
    env = {k: v for k, v in os.environ.items() if k not in ("CT_BUILD", "PYTHONPATH")}
    env["HOME"] = home
    t0 = time.monotonic()
    with log.open("w") as f:
        rc = subprocess.run(["taskset", "-c", ",".join(map(str, cores)), "bash", ".ci/run"],
                            cwd=src, env=env, stdout=f, stderr=subprocess.STDOUT).returncode
    total, steps = parse(log.read_text(errors="replace"))
    return {"rc": rc, "total_s": total or time.monotonic() - t0, "steps": steps,
            "log": str(log)}


def parse(text: str) -> tuple[float | None, dict[str, float]]:
    """(CI total in s or None, {step: s}) of a `.ci/run` log: this repository's
    step lines, or the flow's own where an older commit has no others."""
    m = _TOTAL.search(text)
    steps = {k: float(v) for k, v in _STEP.findall(text)} or \
        {k: float(v) for k, v in _FLOW.findall(text)}
    return (float(m.group(1)) if m else None), steps


def report(base: str, head: str, cores: int, side_by_side: bool, res: dict) -> str:
    b, h = res["base"], res["head"]
    ratio = h["total_s"] / b["total_s"]
    cpu = next((l.split(":", 1)[1].strip() for l in Path("/proc/cpuinfo").read_text().splitlines()
                if l.startswith("model name")), "?")
    L = ["# CI benchmark", "",
         f"`.ci/run` on clean clones, empty HOME, {cores} cores each (taskset), "
         f"{'side by side on disjoint cores' if side_by_side else 'one after the other'}; "
         f"machine: {os.cpu_count()} x {cpu}.  Written by `make bench-ci`.", "",
         f"**{head} / {base} = {ratio:.2f}** ({h['total_s']:.0f} s / {b['total_s']:.0f} s)", "",
         "| run | commit | exit | total |", "|---|---|---:|---:|",
         f"| base | {base} | {b['rc']} | {b['total_s']:.0f} s |",
         f"| head | {head} | {h['rc']} | {h['total_s']:.0f} s |", "",
         "| step | base (s) | head (s) |", "|---|---:|---:|"]
    for k in list(dict.fromkeys(list(b["steps"]) + list(h["steps"]))):
        f = (lambda r: f"{r['steps'][k]:.0f}" if k in r["steps"] else "-")
        L.append(f"| {k} | {f(b)} | {f(h)} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="creeptune.bench_ci", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--base", default="HEAD~1")
    ap.add_argument("--head", default="HEAD")
    ap.add_argument("--cores", type=int, default=2)
    a = ap.parse_args(argv)
    base, head = rev(a.base), rev(a.head)
    avail = sorted(os.sched_getaffinity(0))
    if len(avail) < a.cores:
        print(f"error: bench-ci: {a.cores} cores asked, {len(avail)} available", file=sys.stderr)
        return 2
    side = len(avail) >= 2 * a.cores
    sets = {"base": avail[:a.cores], "head": avail[a.cores:2 * a.cores] if side else avail[:a.cores]}
    work = BUILD / "bench_ci"
    work.mkdir(parents=True, exist_ok=True)
    for name, commit in (("base", base), ("head", head)):
        clone(commit, work / name)
    print(f"[bench-ci] {base} (base) and {head} (head), {a.cores} cores each, "
          f"{'side by side' if side else 'in turn'}; logs in {work}", flush=True)

    def one(name):
        r = run_ci(work / name, sets[name], work / f"{name}.log")
        print(f"[bench-ci] {name}: exit {r['rc']}, {r['total_s']:.0f} s", flush=True)
        return name, r
    with ThreadPoolExecutor(max_workers=2 if side else 1) as ex:
        res = dict(ex.map(one, ("base", "head")))
    text = report(base, head, a.cores, side, res)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text, flush=True)
    return 0 if all(r["rc"] == 0 for r in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
