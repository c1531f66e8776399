"""The one "not met" list: build/reports/unmet.md and unmet.json.

    python -m creeptune.unmet        print build/reports/unmet.md (make test's last step)

One row per target not met (``spec.unmet``): the quiet targets first (hold-fix
cells, then buffers, in the order the kit comparison gives them), then the CI
budget row from ``creeptune.spec.CI``.  Written by the kit comparison
(``python -m creeptune.kitcompare [--test]``); a listed miss does not fail the
run.  When a target had no verdict the comparison fails and the file says so.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import spec

COLUMNS = ("cell", "target", "corner", "measured", "limit", "arithmetic")


def _v(x: float, unit: str) -> str:
    return spec._fmt(x, unit)


def markdown(rows: list[spec.Verdict], ntargets: int, source: str) -> str:
    L = ["# Not met", "",
         f"{len(rows)} row(s) not met: {sum(r.cell != 'CI' for r in rows)} of {ntargets} "
         f"quiet targets, then the CI budget.  Targets: `creeptune/spec.py`; source: {source}.",
         "A row is met when measured <= limit (delay: inside both limits).", "",
         "| cell | target | corner | measured | limit | arithmetic of the limit |",
         "|---|---|---|---:|---:|---|"]
    for r in rows:
        L.append(f"| {r.cell} | {r.target} | {r.corner} | {_v(r.measured, r.unit)} | "
                 f"{_v(r.limit, r.unit)} | {r.arithmetic} |")
    if not rows:
        L.append("| (none) | | | | | |")
    return "\n".join(L) + "\n"


def write(rows: list[spec.Verdict], ntargets: int, rep: Path, source: str) -> list[spec.Verdict]:
    """Write unmet.md/.json in rep from all verdict rows; return the not-met rows."""
    bad = spec.unmet(rows)
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "unmet.md").write_text(markdown(bad, ntargets, source))
    (rep / "unmet.json").write_text(json.dumps(
        {"source": source, "quiet_targets": ntargets,
         "rows": [r._asdict() for r in bad]}, indent=1))
    return bad


def write_error(errors: list[str], rep: Path, source: str) -> None:
    """No list: some target had no verdict (the step fails)."""
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "unmet.md").write_text(
        "# Not met: NO LIST\n\nThe kit comparison could not give every target a verdict "
        f"({source}):\n\n" + "\n".join(f"* {e}" for e in errors) + "\n")
    (rep / "unmet.json").write_text(json.dumps({"source": source, "error": errors}, indent=1))


def clear(rep: Path) -> None:
    for f in ("unmet.md", "unmet.json"):
        (rep / f).unlink(missing_ok=True)


def main(argv=None) -> int:
    from . import flow
    p = flow.BUILD / "reports" / "unmet.md"
    if not p.exists():
        print(f"error: no not-met list {p}: the kit-compare step did not run", file=sys.stderr)
        return 1
    print(p.read_text(), end="", flush=True)
    data = json.loads(p.with_suffix(".json").read_text())
    return 1 if "error" in data else 0


if __name__ == "__main__":
    sys.exit(main())
