"""Kit KLayout DRC (main deck + extra 'maximal' rules, no density)."""
from __future__ import annotations

import re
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


# --------------------------------------------------------------------------- sheets
# Many small layouts in one DRC run: the kit deck's fixed cost (~7 s of its
# ~8 s on a small cell) is paid once.  Each layout's top cell is placed on one
# row, SHEET_GAP apart: more than twice the deck's longest reach (latch-up,
# LU.a / LU.b: 20 um to a tie), so no layout's ties or shapes count for
# another's (tests/test_checks.py: a tieless layout between two tied ones
# still fails LU).  The run is flat, and each marker goes to the layout whose
# box, grown by SHEET_MARGIN, holds it; a marker in no box fails the sheet.
SHEET_GAP = 50.0
SHEET_MARGIN = 5.0
_POINT = re.compile(r"\(?(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def build_sheet(layouts: list[tuple[str, Path, str]], out: Path, top: str) -> dict:
    """One GDS ``out`` with cell ``top`` holding each (name, gds, top cell)
    of ``layouts`` in a row, SHEET_GAP apart; returns {name: (x0, y0, x1, y1)}
    in um, each layout's box on the sheet."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    sheet = ly.create_cell(top)
    boxes, x = {}, 0.0
    for name, gds, ctop in layouts:
        src = kdb.Layout()
        src.read(str(gds))
        sc = src.cell(ctop)
        if sc is None:
            raise CheckError(name, "drc", f"no cell {ctop} in {gds}")
        dst = ly.create_cell(f"{name}__sheet")
        dst.copy_tree(sc)
        bb = dst.dbbox()
        t = kdb.DTrans(x - bb.left, -bb.bottom)
        sheet.insert(kdb.DCellInstArray(dst.cell_index(), t))
        boxes[name] = (x, 0.0, x + bb.width(), bb.height())
        x += bb.width() + SHEET_GAP
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return boxes


def read_markers(path: str | Path) -> list[tuple[str, tuple[float, float, float, float], int]]:
    """(rule, marker box in um, multiplicity) of every item of a flat run's .lyrdb."""
    out = []
    root = ET.parse(path).getroot()
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "").strip().strip("'\"")
        pts = [(float(a), float(b)) for v in item.iter("value") for a, b in _POINT.findall(v.text or "")]
        if not pts:
            raise ValueError(f"{path}: a '{cat}' marker without coordinates")
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        mult = item.findtext("multiplicity")
        out.append((cat, (min(xs), min(ys), max(xs), max(ys)),
                    int(mult) if mult and mult.strip().isdigit() else 1))
    return out


def run_drc_sheet(layouts: list[tuple[str, Path, str]], run_dir: str | Path, top: str,
                  timeout: float = 900) -> dict[str, DrcResult]:
    """The kit DRC (as :func:`run_drc`, flat) on a sheet of ``layouts``
    (:func:`build_sheet`); a DrcResult per layout from the markers in its
    box.  CheckError when the run gives no verdict or a marker lies in no
    layout's box."""
    run_dir = Path(run_dir).resolve()
    boxes = build_sheet(layouts, run_dir / f"{top}.gds", top)
    r = run_drc(run_dir / f"{top}.gds", top, run_dir, timeout, run_mode="flat")
    per: dict[str, Counter] = {name: Counter() for name in boxes}
    stray = []
    for rule, (x0, y0, x1, y1), mult in read_markers(r.lyrdb):
        m = SHEET_MARGIN
        owner = [n for n, (a, b, c, d) in boxes.items()
                 if a - m <= x0 and x1 <= c + m and b - m <= y0 and y1 <= d + m]
        if len(owner) != 1:
            stray.append(f"{rule} at ({x0:.2f}, {y0:.2f})")
            continue
        per[owner[0]][rule] += mult
    if stray:
        raise CheckError(top, "drc", f"markers outside every layout of the sheet: "
                                     f"{'; '.join(stray[:5])} ({r.lyrdb})")
    got = sum(sum(c.values()) for c in per.values())
    if got != r.total:
        raise CheckError(top, "drc", f"{r.total} violations, {got} attributed ({r.lyrdb})")
    return {n: DrcResult(cell=n, clean=not c, counts=dict(sorted(c.items())), lyrdb=r.lyrdb)
            for n, c in per.items()}
