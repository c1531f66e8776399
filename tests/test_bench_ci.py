"""The CI benchmark's reading of two .ci/run logs (creeptune.bench_ci)."""
from __future__ import annotations

from creeptune import bench_ci

NEW = """== make venvs
== time venvs: 70 s
== time drc: 180 s
== time liberty-check: 1500 s
== step times (2 cores):
   venvs: 70 s
== CI total: 2400 s
"""
OLD = """== make venvs
== venvs: 67 s
== drc: 31/31 ok in 296.3 s
== liberty-check: 5/5 ok in 3230.0 s
== CI total: 4575 s
"""


def test_reads_both_kinds_of_log_and_writes_the_ratio():
    new = dict(zip(("total_s", "steps"), bench_ci.parse(NEW)), rc=0)
    old = dict(zip(("total_s", "steps"), bench_ci.parse(OLD)), rc=0)
    assert new["total_s"] == 2400 and new["steps"] == {"venvs": 70, "drc": 180,
                                                       "liberty-check": 1500}
    assert old["total_s"] == 4575 and old["steps"] == {"drc": 296.3, "liberty-check": 3230.0}
    assert bench_ci.parse("== time drc: 3 s\n") == (None, {"drc": 3.0})  # an unfinished run
    text = bench_ci.report("9937bdf", "abc1234", 2, True, {"base": old, "head": new})
    assert "**abc1234 / 9937bdf = 0.52** (2400 s / 4575 s)" in text
    assert "| liberty-check | 3230 | 1500 |" in text and "| venvs | - | 70 |" in text
