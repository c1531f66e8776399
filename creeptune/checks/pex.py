"""Parasitic extraction with klayout-pex (kpex) 2.5D engine."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as kdb

from .common import PDK, CheckError, run

# kpex sits beside the Python that runs us (the tools venv)
KPEX = Path(sys.executable).with_name("kpex")


def lvsdb_match(lvsdb: str | Path) -> bool:
    """True when every circuit pair in a KLayout LVS database matches."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    pairs = list(xref.each_circuit_pair()) if xref else []
    return bool(pairs) and all(p.status() in ok for p in pairs)


def run_pex(gds: str | Path, cdl: str | Path, top: str, out_dir: str | Path,
            threads: int = 1, mode: str = "CC", timeout: float = 900) -> Path:
    """Extract top (2.5D, mode 'CC' or 'RC'); return the SPICE netlist path.

    kpex runs its own LVS against cdl but exits 0 and writes a netlist even
    when the netlists differ; we read its LVS database and raise CheckError
    unless it matches.
    """
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    out_dir = Path(out_dir).resolve()
    if mode not in ("CC", "RC"):
        raise ValueError(f"mode must be 'CC' or 'RC', not {mode!r}")
    for p in (gds, cdl):
        if not p.is_file():
            raise CheckError(top, "pex", f"no input file {p}")
    out_dir.mkdir(parents=True, exist_ok=True)
    cell_dir = out_dir / f"{gds.stem}__{top}"
    shutil.rmtree(cell_dir, ignore_errors=True)  # no stale results

    cmd = [KPEX, "extract", "--pdk", PDK, "--gds", gds, "--cell", top,
           "--schematic", cdl, "--2.5D", "--mode", mode, "--out-dir", out_dir,
           "--threads", str(threads), "--cache-lvs", "false"]
    log = out_dir / f"{top}_kpex.log"
    run(cmd, top, "pex", timeout, out_dir, log)

    lvsdb = cell_dir / f"{top}.lvsdb.gz"
    if not lvsdb.is_file():
        raise CheckError(top, "pex", f"kpex wrote no LVS database {lvsdb} (log {log})")
    lvs_log = cell_dir / f"{top}_lvs.log"
    says_mismatch = lvs_log.is_file() and "Netlists don't match" in lvs_log.read_text(
        encoding="utf-8", errors="replace")
    if says_mismatch or not lvsdb_match(lvsdb):
        raise CheckError(top, "pex", f"kpex LVS: netlists don't match (see {lvs_log})")
    netlist = cell_dir / f"{top}_k25d_pex_netlist.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise CheckError(top, "pex", f"no extracted netlist {netlist} (log {log})")
    return netlist
