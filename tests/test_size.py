"""The sizing loop (creeptune.size).

Pure-Python parts first (parsing, grid, objective order, sizes.json rewrite),
then the CLI's error exits, then one small real sizing run (full sign-off
chain per evaluation) that must improve the objective over the starting
sizes.  Every run uses its own build folder (CT_BUILD) and --no-write, so
neither build/ nor sizes.json nor reports/ is touched.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from creeptune import size
from creeptune.bench_size import DEFAULTS
from creeptune.cells import get_cell

ROOT = Path(__file__).resolve().parent.parent
CELL = "ct_csinv_x1"


# ---------------------------------------------------------------- pure Python
@pytest.mark.parametrize("text,ps", [("300p", 300), ("1.5n", 1500), ("300ps", 300),
                                     ("2e-10", 200), ("250", 250e12), ("0.3ns", 300)])
def test_parse_time(text, ps):
    assert size.parse_time(text) == pytest.approx(ps)


@pytest.mark.parametrize("text", ["abc", "-3p", "0p", "3x"])
def test_parse_time_bad(text):
    with pytest.raises(size.SizeError, match="size"):
        size.parse_time(text, CELL)


def test_space_grid_and_tied():
    sp = size.space_of(get_cell(CELL))
    assert sp.names == sorted(sp.names)
    p = sp.params([(lo + hi) // 2 for lo, hi in zip(sp.lo, sp.hi)])
    for n, st in zip(sp.names, sp.step):
        assert abs(p[n] / st - round(p[n] / st)) < 1e-9  # on the 0.01 um grid
    for k, src in sp.tied.items():
        assert p[k] == p[src]
    assert sp.index(p) == [(lo + hi) // 2 for lo, hi in zip(sp.lo, sp.hi)]
    # out-of-bounds values clip to the box
    assert sp.index({n: 1e3 for n in sp.names}) == sp.hi


def test_no_bounds_is_an_error():
    with pytest.raises(size.SizeError, match="ct_tieh: size: .*no BOUNDS"):
        size.space_of(get_cell("ct_tieh"))


def _res(d, i=50.0, e=20.0, a=14.0, ok=True):
    return {"feasible": ok, "area_um2": a,
            "corners": {"typ": {"delay_ps": d, "ipeak_uA": i, "energy_fJ": e}}}


def test_objective_is_lexicographic():
    ref = {"ipeak_uA": 50.0, "energy_fJ": 20.0, "area_um2": 14.0}
    f = lambda r: size.objective(r, 300.0, "typ", ref)  # noqa: E731
    inside_worst = f(_res(314, i=500, e=200, a=140))
    outside_best = f(_res(316, i=1, e=1, a=1))
    assert inside_worst < outside_best  # any point in the window beats any outside
    assert f(_res(300, i=50, e=19)) < f(_res(300, i=50, e=20))
    assert f(_res(300, i=45, e=30)) < f(_res(300, i=50, e=20))  # 10 % I beats 50 % E
    assert f(_res(350)) < f(_res(400))  # closer to the window is better
    assert f(_res(1e6)) < f(_res(300, ok=False))  # infeasible is worst


def _qres(d_typ, vdd=40.0, vss=40.0, e=40.0, a=20.0, slow_vdd=30.0):
    """A sizing result of ct_dly200_x1 at 10 fF (size's energy: rise + fall)."""
    c = lambda d, i, j, en: {"delay_ps": d, "ipeak_vdd_uA": i, "ipeak_vss_uA": j,  # noqa: E731
                             "ipeak_uA": max(i, j), "energy_fJ": en}
    return {"feasible": True, "area_um2": a,
            "corners": {"typ": c(d_typ, vdd, vss, e), "slow": c(180.0, slow_vdd, 30.0, 30.0)}}


def test_quiet_objective_targets_before_peak_before_energy():
    """A hold-fix cell is sized against the spec's targets (synthetic kit numbers
    of tests/cases/quiet_kit_metrics.json: typ peak limits 50 / 60 uA, slow VDD
    39 uA, energy 24 / 19 fJ per transition, area 21.77 um2)."""
    kits = {k: v for k, v in json.loads((ROOT / "tests/cases/quiet_kit_metrics.json")
                                        .read_text()).items() if not k.startswith("_")}
    from creeptune import spec
    q = {"cell": "ct_dly200_x1", "load": 10.0,
         "answers": spec.holdfix_answers("ct_dly200_x1", kits)}
    f = lambda r: size.objective(r, 200.0, "typ", None, q)  # noqa: E731
    ok = f(_qres(200.0))
    assert all(v.met for v in size.quiet_rows(_qres(200.0), q))
    # just past a target (typ VDD peak limit 50 uA; slow VDD 39 uA; area 21.77)
    # costs more than any peak or energy inside the targets
    assert f(_qres(200.0, vdd=50.01)) > f(_qres(200.0, vdd=49.99, e=47.9))
    assert f(_qres(200.0, slow_vdd=39.01)) > f(_qres(200.0, slow_vdd=38.99, e=47.9))
    assert f(_qres(200.0, a=21.78)) > f(_qres(200.0, a=21.77, e=47.9))
    assert f(_qres(200.0, vdd=45.0)) > ok  # then peak
    assert f(_qres(200.0, vdd=49.9)) > f(_qres(200.0, vdd=48.4)) + 40  # room to spare
    assert f(_qres(200.0, vdd=39.0, e=46.0)) < ok  # 22 % less peak beats 15 % more energy
    assert f(_qres(200.0)) < f(_qres(209.0))  # nearer the window's centre
    assert f(_qres(211.0, vdd=1.0, e=1.0, a=1.0)) > f(_qres(209.0, vdd=50.01))  # window first


def test_write_sizes_keeps_format(tmp_path):
    p = tmp_path / "sizes.json"
    text = ('{\n  "a": {"wn": 0.5, "l": 0.13},\n  "ct_csinv_x1": {"wn": 0.5, "wp": 0.8},\n'
            '  "z": {"x": 1}\n}\n')
    p.write_text(text)
    size.write_sizes("ct_csinv_x1", {"wp": 1.04, "wn": 0.94}, p)
    assert p.read_text() == text.replace('{"wn": 0.5, "wp": 0.8}', '{"wn": 0.94, "wp": 1.04}')
    size.write_sizes("b", {"y": 2, "x": 1}, p)  # a new cell goes in sorted place
    lines = p.read_text().splitlines()
    assert lines[2] == '  "b": {"x": 1, "y": 2},'
    assert json.loads(p.read_text())["z"] == {"x": 1}


# ---------------------------------------------------------------- CLI
@pytest.fixture(scope="module")
def build(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("size_build")


def run_size(build: Path, *args: str, timeout: float = 900) -> subprocess.CompletedProcess:
    env = {**os.environ, "CT_BUILD": str(build), "PYTHONPATH": str(ROOT),
           "PDK": "ihp-sg13g2", "PDK_ROOT": "/opt/pdk"}
    # start from the cell's pre-sizing defaults, whatever sizes.json holds now
    return subprocess.run([sys.executable, "-m", "creeptune.size", *args, "--no-write",
                           "--no-kit", "--start", json.dumps(DEFAULTS)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=timeout)


@pytest.mark.parametrize("args,msg", [
    (["ct_nosuch", "--target-delay", "300p"], "ct_nosuch: size: unknown cell"),
    ([CELL, "--target-delay", "300p", "--corner", "nominal"], f"{CELL}: size: unknown corner 'nominal'"),
    ([CELL, "--target-delay", "fast"], f"{CELL}: size: cannot read target delay"),
    (["ct_tieh", "--target-delay", "300p"], "ct_tieh: size: family 'tie' has no BOUNDS"),
])
def test_cli_errors(build, args, msg):
    before = (ROOT / "creeptune/cells/sizes.json").read_bytes()
    r = run_size(build, *args, timeout=120)
    assert r.returncode == 2, r.stdout + r.stderr
    assert msg in r.stderr
    assert (ROOT / "creeptune/cells/sizes.json").read_bytes() == before


needs_tools = pytest.mark.skipif(
    shutil.which("ngspice") is None or not Path("/opt/eda/bin/python").exists()
    or not size.flow.NETLIST_PY.exists(), reason="needs ngspice, the kit Python and .venv-netlist")


@needs_tools
@pytest.mark.xdist_group("size_brackets")  # both targets on one worker: one build folder
@pytest.mark.parametrize("target", ["1p", "1000n"])
def test_unreachable_target(build, target):
    """Out of reach over the whole box: exit 2, named; the 3 bracket evaluations
    are cached in the module's build folder (shared by both targets and the run)."""
    r = run_size(build, CELL, "--target-delay", target, "--maxevals", "6")
    assert r.returncode == 2, r.stdout + r.stderr
    assert f"{CELL}: size: target" in r.stderr and "out of reach" in r.stderr
    assert not (build / "reports" / f"size_{CELL}.md").exists()


@needs_tools
def test_small_run_improves(tmp_path):
    """A short run (its own build folder: it may run on another worker than
    the bracket tests above, make unit runs pytest-xdist) lowers the cost."""
    build = tmp_path / "build"
    # a target the box reaches (v2: 373 .. 864 ps) away from the committed
    # sizes' 400 ps, so the start point is outside its window
    r = run_size(build, CELL, "--target-delay", "500p", "--maxevals", "6")
    assert r.returncode in (0, 1), r.stdout + r.stderr  # 1: target not met in 6 evaluations
    last = json.loads((build / "size" / CELL / "last_run.json").read_text())
    assert last["evals"] <= 6
    assert last["f_best"] < last["f_start"], r.stdout
    assert (build / "reports" / f"size_{CELL}.md").exists()
    # every evaluation in its own folder, with the sign-off results kept
    cache = json.loads((build / "size" / CELL / "cache.json").read_text())
    assert len(cache) >= last["evals"]
    for h, res in cache.items():
        assert (build / "size" / CELL / h / "result.json").exists()
    # a re-run is served from the cache
    r2 = run_size(build, CELL, "--target-delay", "500p", "--maxevals", "6")
    again = json.loads((build / "size" / CELL / "last_run.json").read_text())
    assert "(cache)" in r2.stdout and again["fresh"] == 0
    assert again["f_best"] == last["f_best"]


def test_holdfix_fingers_are_a_count():
    """holdfix: the finger count is an int bound; the fastest box corner has the most
    fingers of the widest starve devices, the slowest the fewest."""
    cell = get_cell("ct_dly100_x1")
    sp = size.space_of(cell)
    i = sp.names.index("fingers")
    assert sp.step[i] is None and sp.lo[i] >= 1
    p = sp.params([(lo + hi) // 2 for lo, hi in zip(sp.lo, sp.hi)])
    assert isinstance(p["fingers"], int) and p["stages"] == cell.params["stages"]
    fast, slow = size.extremes(cell, sp)
    assert fast["fingers"] == sp.hi[i] and slow["fingers"] == sp.lo[i]
    assert fast["wns"] > slow["wns"] and fast["l"] < slow["l"]


def test_c2mos_is_sizable():
    """c2mos: four free widths and two lengths, nothing tied; the default box
    corners are widths max / lengths min (fast) and back (slow)."""
    cell = get_cell("ct_c2mos_x1")
    sp = size.space_of(cell)
    assert sp.names == ["l", "lc", "wn", "wnc", "wp", "wpc"] and not sp.tied
    assert sp.index(cell.params) == sp.index(sp.params(sp.index(cell.params)))
    fast, slow = size.extremes(cell, sp)
    assert fast["wnc"] > slow["wnc"] and fast["lc"] < slow["lc"]
    assert "c2mos" in size.KIT_NEAREST
