"""Test run set-up shared by every test file.

`make unit` runs pytest with pytest-xdist, one worker per core of
``os.sched_getaffinity(0)`` (``-n auto --dist loadgroup``).  Here:

* each worker is pinned to its own core(s) and so is every tool it starts
  (DRC, LVS, kpex, ngspice): the pools sized from ``os.sched_getaffinity``
  (flow.jobs_default, resim, mono, the sizing loop) run one job at a time, and
  a test that starts a fixed number of tools at once (test_quiet_layout's two
  DRC runs) shares only its own core: workers never compete for a core;
* the tests sharing a costly module fixture (a build folder) stay on one
  worker (an ``xdist_group`` per file); every other test is scheduled alone;
* the workers take the tests that take longest first;
* the damage suite's table (build/reports/damage.md) is assembled from the
  verdicts the damage tests saved, once all of them have run, and printed.

Every test runs, in its own process's temporary folder (pytest gives each
worker its own ``basetemp``); nothing is skipped or reordered within a group.
Without xdist (plain ``pytest``) only the damage table is handled here.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = str(Path(__file__).resolve().parents[1])
if ROOT not in sys.path:  # creeptune, as the Makefile's PYTHONPATH gives it
    sys.path.insert(0, ROOT)

# test files whose tests share a module fixture worth keeping on one worker:
# test_views.py the views built from scratch (75 s).  Not test_size.py: its
# two long runs (test_unreachable_target, test_small_run_improves) go to two
# workers, each computing the three bracket evaluations it needs in its own
# build folder (~125 s of CPU twice; the wall time ~250 s less)
GROUPED = ("tests/test_views.py",)

# first the tests that take longest (node id prefixes), longest first; the
# rest follow in file order.  Seconds on one pinned core (make unit, 2 workers,
# taskset -c 4,5, 2026-12-17)
LONGEST_FIRST = (
    "tests/test_size.py::test_small_run_improves",  # 216 s
    "tests/test_size.py::test_unreachable_target",  # 214 s, then cached
    "tests/test_quiet_layout.py::test_long_narrow_devices_drc_clean",  # 23 s (a sheet + the array)
    "tests/test_size.py",
    "tests/test_views.py",  # 84 s (75 s of it the module fixture)
    "tests/test_damage.py::test_pdl_selects_swapped",  # 78 s
    "tests/test_damage.py::test_pdl_bias_contact_removed",  # 39 s
    "tests/test_damage.py",  # 2-30 s each
    "tests/test_checks.py::test_drc",  # 4-26 s each
    "tests/test_checks.py",
    "tests/test_liberty.py::test_committed_library_content",  # 3-15 s
    "tests/test_sim.py",
)


def _worker(config) -> tuple[int, int] | None:
    """(index, count) of this xdist worker, None in the controller or a plain run."""
    wi = getattr(config, "workerinput", None)
    if wi is None:
        return None
    return int(wi["workerid"].removeprefix("gw")), int(wi["workercount"])


def cores_of_worker(index: int, count: int, cpus: list[int]) -> set[int]:
    """The cores of worker ``index`` of ``count``: the affinity set split into
    ``count`` disjoint slices (one core each when count = number of cores)."""
    if count >= len(cpus):
        return {cpus[index % len(cpus)]}
    return set(cpus[index::count])


@pytest.hookimpl(optionalhook=True)  # an xdist hook: unknown without xdist
def pytest_xdist_auto_num_workers(config):
    """``-n auto``: one worker per core this process may run on."""
    return max(1, len(os.sched_getaffinity(0)))


def pytest_configure(config):
    w = _worker(config)
    if w is not None:
        os.sched_setaffinity(0, cores_of_worker(*w, sorted(os.sched_getaffinity(0))))
    else:
        # controller (or plain run): forget the damage verdicts of an earlier run
        from creeptune import damage
        from creeptune.flow import BUILD
        damage.clear_verdicts(damage.verdict_dir(BUILD))


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    if _worker(config) is None:
        return
    for it in items:
        f = it.nodeid.split("::", 1)[0]
        if f in GROUPED:
            it.add_marker(pytest.mark.xdist_group(f))

    def rank(it):
        return next((k for k, p in enumerate(LONGEST_FIRST) if it.nodeid.startswith(p)),
                    len(LONGEST_FIRST))
    items[:] = sorted(items, key=rank)  # stable: file order within a rank


def pytest_terminal_summary(terminalreporter, config):
    """After every test (on every worker) has run: the damage table, from the
    verdicts saved by tests/test_damage.py, written and printed."""
    if _worker(config) is not None:
        return
    from creeptune import damage
    from creeptune.flow import BUILD
    folder = damage.verdict_dir(BUILD)
    if not folder.is_dir():
        return
    out = BUILD / "reports" / "damage.md"
    text, verdicts = damage.table_from(folder, out)
    terminalreporter.write_sep("-", f"damaged copies ({len(verdicts)}; {out})")
    terminalreporter.write(text)
