"""OpenSTA reads a Liberty file and times a small netlist of our cells.

Runs ``sta -no_init -exit tests/cases/liberty_sta.tcl`` with ``CT_LIB`` set to
the Liberty file (netlist: tests/cases/liberty_top.v: csinv stages and a
C2MOS latch, whose latch groups and setup/hold checks OpenSTA must read).
Passes iff sta exits 0, prints no warning or error, and reports a path with
a slack.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "cases" / "liberty_sta.tcl"
_BAD = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)


@dataclass
class StaResult:
    lib: str
    passed: bool
    problems: list[str]
    arrival_line: str  # the "data arrival time" line of the max path
    log: str


def run_sta(lib: Path | str, timeout: float = 120) -> StaResult:
    exe = shutil.which("sta")
    if exe is None:
        raise FileNotFoundError("OpenSTA 'sta' not found on PATH")
    env = dict(os.environ, CT_LIB=str(Path(lib).resolve()))
    p = subprocess.run([exe, "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    probs = [m.group(0).strip() for m in _BAD.finditer(log)]
    if p.returncode != 0:
        probs.append(f"sta exited {p.returncode}")
    arr = [ln.strip() for ln in log.splitlines() if "data arrival time" in ln]
    if "slack" not in log or not arr:
        probs.append("no path reported")
    return StaResult(str(lib), not probs, probs, arr[0] if arr else "", log)
