"""Shared helpers: kit environment, subprocess runner, error type."""
from __future__ import annotations

import os
import signal
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
PDK_ROOT = Path("/opt/pdk")
KIT = PDK_ROOT / PDK
KIT_PYTHON = "/opt/eda/bin/python"  # the kit's run_drc.py / run_lvs.py need this one
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
STDCELL_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
STDCELL_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


class CheckError(RuntimeError):
    """A check could not give a verdict (crash, timeout, missing output)."""

    def __init__(self, cell: str, step: str, what: str):
        self.cell = cell
        self.step = step
        self.what = what
        super().__init__(f"{cell}: {step}: {what}")


def kit_env() -> dict[str, str]:
    """Environment for every tool call: the SG13G2 kit, one OpenMP thread."""
    env = dict(os.environ)
    env["PDK"] = PDK
    env["PDK_ROOT"] = str(PDK_ROOT)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(cmd: list[str], cell: str, step: str, timeout: float, cwd: str | Path,
        log: str | Path, ok_rc: tuple[int, ...] | None = (0,)) -> int:
    """Run cmd with the kit env, stdout+stderr to log; return the exit code.

    Raises CheckError on a missing tool, a timeout, or an exit code not in
    ok_rc (None: any exit code is accepted, for tools whose code means nothing).
    """
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = [str(c) for c in cmd]
    with open(log, "w", encoding="utf-8") as f:
        f.write("$ " + " ".join(cmd) + "\n")
        f.flush()
        try:
            # own session, so a timeout can end the tool's children too
            proc = subprocess.Popen(cmd, cwd=str(cwd), env=kit_env(), stdout=f,
                                    stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, start_new_session=True)
        except FileNotFoundError as e:
            raise CheckError(cell, step, f"tool not found: {e.filename or cmd[0]}") from e
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired as e:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            proc.wait()
            raise CheckError(cell, step, f"timeout after {timeout} s (log {log})") from e
    if ok_rc is not None and rc not in ok_rc:
        raise CheckError(cell, step, f"exit code {rc} (log {log})")
    return rc
