"""Kit KLayout LVS (strict top ports)."""
from __future__ import annotations

from dataclasses import dataclass
import shutil
from pathlib import Path

from .common import KIT_PYTHON, KLAYOUT_TECH, CheckError, run

RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"


@dataclass
class LvsResult:
    cell: str
    match: bool
    log: Path


def run_lvs(gds: str | Path, cdl: str | Path, top: str, run_dir: str | Path,
            timeout: float = 900, run_mode: str | None = None) -> LvsResult:
    """Compare top in gds with its subckt in cdl using the kit deck.

    run_mode None keeps the kit default (flat); use 'deep' for big blocks.
    The kit script exits 0 even on a mismatch, so the verdict is read from
    the log.
    """
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = Path(run_dir).resolve()
    if run_mode not in (None, "deep", "flat"):
        raise ValueError(f"run_mode must be None, 'deep' or 'flat', not {run_mode!r}")
    for p in (gds, cdl):
        if not p.is_file():
            raise CheckError(top, "lvs", f"no input file {p}")
    # a fresh run folder: the kit script's summary scans every *.log in it, so
    # an old run's verdict would otherwise leak into this one
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    cmd = [KIT_PYTHON, RUN_LVS, f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}"]
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    log = run_dir / "lvs.log"
    run(cmd, top, "lvs", timeout, run_dir, log)

    text = log.read_text(encoding="utf-8", errors="replace")
    if NO_MATCH in text:
        return LvsResult(top, False, log)
    if MATCH in text:
        return LvsResult(top, True, log)
    raise CheckError(top, "lvs", f"no LVS verdict in {log}")
