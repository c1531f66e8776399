"""The one "not met" list: build/reports/unmet.md and unmet.json.

    python -m creeptune.unmet        print build/reports/unmet.md (make test's last step)

One row per target not met (``spec.unmet``): the quiet targets first (hold-fix
cells, then buffers, in the order the kit comparison gives them), then the CI
budget row from ``creeptune.spec.CI``; after them, in a second table, every
row of ``creeptune.spec.NOT_BUILT``: the parts of the brief not built yet and
the known faults (part, status, reason, issue).  The list is empty only when
every target is met and the whole brief is built.  Written by the kit
comparison (``python -m creeptune.kitcompare [--test]``); a listed row does not
fail the run (exit 0).  When a target had no verdict the comparison fails and
the file says so ("NO LIST", exit 1).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import spec

COLUMNS = ("cell", "target", "corner", "measured", "limit", "arithmetic")


def _v(x: float, unit: str) -> str:
    return spec._fmt(x, unit)


def _cell(text: str) -> str:
    """A markdown table cell: a pipe in the text (|dV|) escaped."""
    return text.replace("|", "\\|")


def markdown(rows: list[spec.Verdict], ntargets: int, source: str,
             not_built=spec.NOT_BUILT) -> str:
    """``rows``: the target rows not met (``spec.unmet``), ``not_built``: the
    NotBuilt rows; the header line counts them all."""
    nq = sum(r.cell != "CI" for r in rows)
    nci = len(rows) - nq
    nnb = sum(r.status == spec.NOT_BUILT_STATUS for r in not_built)
    nkf = len(not_built) - nnb
    total = len(rows) + len(not_built)
    L = ["# Not met", "",
         f"{total} row(s): {nq} of {ntargets} quiet targets not met, "
         f"{'the CI budget not met' if nci else 'the CI budget met'}, {nnb} part(s) of the "
         f"brief not built, {nkf} known fault(s).  Targets and rows: `creeptune/spec.py`; "
         f"source: {source}.",
         "The list is empty only when every target is met and the whole brief is built; "
         "a row leaves it when its work lands and its check passes.",
         "",
         "## Targets not met", "",
         "A row is met when measured <= limit (delay: inside both limits).", "",
         "| cell | target | corner | measured | limit | arithmetic of the limit |",
         "|---|---|---|---:|---:|---|"]
    for r in rows:
        L.append(f"| {r.cell} | {r.target} | {r.corner} | {_v(r.measured, r.unit)} | "
                 f"{_v(r.limit, r.unit)} | {r.arithmetic} |")
    if not rows:
        L.append("| (none) | | | | | |")
    L += ["", "## Not built, known faults", "",
          "| part | status | reason | issue |", "|---|---|---|---|"]
    for b in not_built:
        L.append("| " + " | ".join(_cell(x) for x in b) + " |")
    if not not_built:
        L.append("| (none) | | | |")
    if not total:
        L += ["", "The list is empty: every target is met and the whole brief is built."]
    return "\n".join(L) + "\n"


def write(rows: list[spec.Verdict], ntargets: int, rep: Path, source: str,
          not_built=spec.NOT_BUILT) -> list[spec.Verdict]:
    """Write unmet.md/.json in rep from all verdict rows and the NotBuilt rows;
    return the target rows not met (the NotBuilt rows are all listed)."""
    bad = spec.unmet(rows)
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "unmet.md").write_text(markdown(bad, ntargets, source, not_built))
    (rep / "unmet.json").write_text(json.dumps(
        {"source": source, "quiet_targets": ntargets,
         "rows": [r._asdict() for r in bad],
         "not_built": [b._asdict() for b in not_built]}, indent=1))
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
