"""Library views (LEF, Verilog, CDL): regenerated identically, LEF vs GDS, OpenROAD read.

The fixture builds the netlists and layouts of every cell into a temporary
build folder (``CT_BUILD``) and writes the views there (~10 s), so the test
needs no earlier `make` and never touches build/.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from creeptune.cells import all_cells  # noqa: E402
from creeptune.checks.lefcheck import check_lef  # noqa: E402
from creeptune.damage import move_lef_pin  # noqa: E402
from creeptune.kit import TECH_LEF  # noqa: E402
from creeptune.views import FILES  # noqa: E402

NETLIST_PY = ROOT / ".venv-netlist" / "bin" / "python"
OPENROAD = shutil.which("openroad")
LEF_READ = ROOT / "tests" / "cases" / "lef_read.tcl"


def flow(step: str, build: Path):
    env = {**os.environ, "CT_BUILD": str(build), "PYTHONPATH": str(ROOT), "PDK": "ihp-sg13g2"}
    r = subprocess.run([sys.executable, "-m", "creeptune.flow", step], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, f"flow {step} failed:\n{r.stdout}\n{r.stderr}"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    if not NETLIST_PY.exists():
        pytest.skip("netlist venv missing (make venvs)")
    b = tmp_path_factory.mktemp("build")
    for step in ("netlist", "gds", "views"):
        flow(step, b)
    return b


def test_views_match_committed(build):
    """The committed views/ are exactly what the current cells give."""
    for rel in FILES:
        new = (build / "views" / rel).read_bytes()
        old = ROOT / "views" / rel
        assert old.exists(), f"views/{rel} not committed (run `make views`)"
        assert new == old.read_bytes(), f"views/{rel} differs from the regenerated file (run `make views`)"


def test_views_deterministic(build, tmp_path):
    from creeptune.views import write_views
    write_views(all_cells(), build, tmp_path)
    for rel in FILES:
        assert (tmp_path / rel).read_bytes() == (build / "views" / rel).read_bytes(), rel


def test_views_cover_every_cell(build):
    cells = all_cells()
    lef = (build / "views/lef/creeptune.lef").read_text()
    v = (build / "views/verilog/creeptune.v").read_text()
    vp = (build / "views/verilog/creeptune_pwr.v").read_text()
    cdl = (build / "views/cdl/creeptune.cdl").read_text()
    for n, c in cells.items():
        assert f"\nMACRO {n}\n" in lef
        assert f"\nmodule {n} (" in v and f"\nmodule {n} (" in vp
        assert re.search(rf"^\.SUBCKT {n}\s", cdl, re.M | re.I), n
        # functional file: no supply/bias ports; power file: all of them
        head = re.search(rf"module {n} \((.*?)\);", v).group(1)
        assert not {"VDD", "VSS", "VBN", "VBP"} & set(head.replace(",", " ").split())
        headp = re.search(rf"module {n} \((.*?)\);", vp).group(1)
        assert {p.name for p in c.pins} == set(headp.replace(",", " ").split())


def test_lefcheck_passes(build):
    errs = check_lef(build / "views/lef/creeptune.lef", all_cells(), build / "gds")
    assert errs == []


def test_lefcheck_fails_on_moved_pin(build, tmp_path):
    text, cell, pin = move_lef_pin((build / "views/lef/creeptune.lef").read_text(), all_cells())
    bad = tmp_path / "damaged.lef"
    bad.write_text(text)
    errs = check_lef(bad, all_cells(), build / "gds")
    assert errs, "a pin RECT 1 um off its shape passed the LEF check"
    assert any(e.startswith(f"{cell}: lefcheck: pin {pin}:") for e in errs), errs
    assert all(e.startswith(f"{cell}:") for e in errs), errs


def test_lefcheck_fails_on_wrong_size(build, tmp_path):
    lef = (build / "views/lef/creeptune.lef").read_text()
    cell = sorted(all_cells())[0]
    i = lef.index(f"\nMACRO {cell}\n")
    j = lef.index("  SIZE ", i)
    k = lef.index(" BY", j)
    w = float(lef[j + 7:k])
    bad = tmp_path / "size.lef"
    bad.write_text(lef[:j] + f"  SIZE {w + 0.48:.3f}" + lef[k:])
    errs = check_lef(bad, all_cells(), build / "gds")
    assert any(e.startswith(f"{cell}: lefcheck: SIZE") for e in errs), errs


@pytest.mark.skipif(OPENROAD is None, reason="openroad not on PATH")
def test_openroad_reads_lef_without_warnings(build, tmp_path):
    lef = build / "views/lef/creeptune.lef"
    env = {**os.environ, "TECH_LEF": str(TECH_LEF), "CT_LEF": str(lef)}
    r = subprocess.run([OPENROAD, "-no_init", "-no_splash", "-exit", str(LEF_READ)],
                       cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    (build / "openroad_lef_read.log").write_text(log)
    assert r.returncode == 0, log
    cells = all_cells()
    ours = [lef.name, "creeptune", "ct_site", *cells]
    bad = [l for l in log.splitlines()
           if re.search(r"WARNING|ERROR", l, re.I) and any(s in l for s in ours)]
    assert not bad, "\n".join(bad)
    # any warning at all while reading is suspect: the kit tech LEF alone reads clean
    assert not re.search(r"\[(WARNING|ERROR)", log), log
    masters = {l.split()[1]: l.split() for l in log.splitlines() if l.startswith("MASTER ")}
    assert set(masters) == set(cells), log
    assert f"SITE ct_site" in log, log
    kinds = {"tap": "CORE_WELLTAP", "fill": "CORE_SPACER"}
    for n, c in cells.items():
        if c.kind in kinds:
            assert masters[n][2] == kinds[c.kind], masters[n]


def test_verilog_hook_for_state():
    """A cell with a `verilog` body (e.g. a c2mos latch) gets that body, not assigns."""
    from creeptune.cells import BIAS, SUPPLY, Cell, Pin
    from creeptune.views.verilog import module
    c = Cell("ct_latch_test", "c2mos", "latch",
             [Pin("D", "input"), Pin("CK", "input"), Pin("Q", "output")] + BIAS + SUPPLY)
    c.verilog = "reg q;\nalways @* if (CK) q = D;\nassign Q = q;"
    text = "\n".join(module(c, power=False))
    assert "  always @* if (CK) q = D;" in text and "module ct_latch_test (D, CK, Q);" in text
    assert "VDD" in "\n".join(module(c, power=True))
