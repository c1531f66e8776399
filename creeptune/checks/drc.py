"""Kit KLayout DRC (main deck + extra 'maximal' rules, no density)."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .common import KIT_PYTHON, KLAYOUT_TECH, CheckError, run

RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"


@dataclass
class DrcResult:
    cell: str
    clean: bool
    counts: dict[str, int] = field(default_factory=dict)  # rule -> violations (nonzero only)
    lyrdb: Path | None = None

    @property
    def total(self) -> int:
        return sum(self.counts.values())


def read_lyrdb(path: str | Path) -> dict[str, int]:
    """Violation count per rule in one .lyrdb (item multiplicity included)."""
    counts: Counter[str] = Counter()
    root = ET.parse(path).getroot()
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "").strip().strip("'\"")
        mult = item.findtext("multiplicity")
        counts[cat] += int(mult) if mult and mult.strip().isdigit() else 1
    return dict(counts)


def _tail(log: Path, n: int = 6) -> str:
    """The last n non-empty lines of a log, on one line (a crash's signal and deck)."""
    try:
        lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
    except OSError:
        return "(no log)"
    return " | ".join(lines[-n:])


def run_drc(gds: str | Path, top: str, run_dir: str | Path, timeout: float = 900,
            run_mode: str = "deep") -> DrcResult:
    """Run the kit DRC with all rules (extra rules on, density off) on top in gds."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if run_mode not in ("deep", "flat"):
        raise ValueError(f"run_mode must be 'deep' or 'flat', not {run_mode!r}")
    if not gds.is_file():
        raise CheckError(top, "drc", f"no layout file {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):  # never read a report of an earlier run
        old.unlink()

    cmd = [KIT_PYTHON, RUN_DRC, f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--run_mode={run_mode}",
           # one KLayout thread per deck: the same wall time on cells and on the
           # block (measured 15.8 s / 37.5 s at 1 and 2 threads), and none of the
           # thread races that crashed KLayout on the block (KLayout issue 1907)
           "--density_thr=1"]
    log = run_dir / "drc.log"
    # run_drc.py exits 1 when violations are found: only 0 and 1 are verdicts
    rc = run(cmd, top, "drc", timeout, run_dir, log, ok_rc=(0, 1))

    # both decks must have run (main + sg13g2_maximal extra rules)
    for deck in ("main", "sg13g2_maximal"):
        if not list(run_dir.glob(f"*_{top}_{deck}.log")):
            raise CheckError(top, "drc", f"deck '{deck}' did not run (log {log})")

    reports = sorted(run_dir.glob(f"*_{top}_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise CheckError(top, "drc", f"no .lyrdb written (exit {rc}, log {log})")
    counts: Counter[str] = Counter()
    for rep in reports:
        try:
            counts.update(read_lyrdb(rep))
        except ET.ParseError as e:
            raise CheckError(top, "drc", f"unreadable report {rep}: {e}") from e
    counts = Counter({k: v for k, v in counts.items() if v})
    clean = sum(counts.values()) == 0
    if clean != (rc == 0):  # report and exit code disagree: no verdict
        raise CheckError(top, "drc", f"exit code {rc} but {sum(counts.values())} "
                                     f"violations in {reports[0]} (log {log}); "
                                     f"last lines: {_tail(log)}")
    return DrcResult(cell=top, clean=clean, counts=dict(sorted(counts.items())),
                     lyrdb=reports[0])
