"""Tests of the Liberty views (creeptune.views.liberty) and their checks."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from creeptune import sim
from creeptune.cells import SUPPLY, BIAS, Cell, Pin, all_cells
from creeptune.checks import resim
from creeptune.views import liberty as L

ROOT = Path(__file__).resolve().parent.parent
LIBS = [ROOT / "views" / "lib" / f"{n}.lib" for n in L.LIB_NAMES.values()]
have_libs = pytest.mark.skipif(not all(p.exists() for p in LIBS),
                               reason="views/lib/*.lib not generated yet")


# ---------------------------------------------------------------- pure Python
def test_function_translation():
    assert L.liberty_function("~AN") == "!AN"
    assert L.liberty_function("1'b1") == "1"
    assert L.liberty_function("1'b0") == "0"
    assert L.liberty_function("~(A & B) | C") == "!(A&B)|C"


def test_csinv_arcs_follow_the_function():
    c = all_cells()["ct_csinv_x1"]
    # Z = ~AN, ZN = ~A: no A->Z arc although A is AN's differential partner
    assert L.arcs(c) == [("AN", "Z", "negative_unate"), ("A", "ZN", "negative_unate")]


def test_valid_vectors_keep_pairs_complementary():
    c = all_cells()["ct_csinv_x1"]
    assert L.valid_vectors(c) == [{"A": 0, "AN": 1}, {"A": 1, "AN": 0}]


def test_non_unate_is_refused():
    c = Cell("x_xor", "x", "logic", [Pin("A", "input"), Pin("B", "input"),
                                       Pin("Y", "output")] + SUPPLY, function={"Y": "A ^ B"})
    with pytest.raises(L.LibertyError, match="x_xor.*non-unate"):
        L.arcs(c)


def test_sequential_cell_raises_naming_it():
    c = Cell("ct_c2latch_x1", "c2mos", "logic",
             [Pin("D", "input"), Pin("CK", "input"), Pin("Q", "output")] + BIAS + SUPPLY,
             function={"Q": "D"})
    with pytest.raises(L.LibertyError, match="ct_c2latch_x1.*not supported"):
        L.check_supported(c)
    with pytest.raises(L.LibertyError, match="ct_c2latch_x1"):
        L.characterise([c], out=Path("/nonexistent"))


def test_fmt_is_four_significant_digits():
    assert L.fmt(0.123456) == "0.1235"
    assert L.fmt(1234.56) == "1235"
    assert L.fmt(-0.0) == "0"
    with pytest.raises(L.LibertyError):
        L.fmt(float("nan"))


def test_bilinear_exact_on_grid_and_linear_between():
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 2.0]
    f = lambda x, y: 2 * x + 3 * y + 1  # noqa: E731
    v = np.array([[f(x, y) for y in i2] for x in i1])
    assert L.bilinear(i1, i2, v, 1.0, 2.0) == pytest.approx(f(1, 2))
    assert L.bilinear(i1, i2, v, 2.0, 0.5) == pytest.approx(f(2, 0.5))


def test_compare_structure_exact_numbers_within_tolerance():
    a = 'cell (ct_fill_1) {\n  area : 2.419;\n  values ("1, 2.000");\n}\n'
    assert L.compare(a, a) == []
    assert L.compare(a, a.replace("2.419", "2.43")) == []  # +0.45 %
    assert len(L.compare(a, a.replace("2.419", "2.47"))) == 1  # +2.1 %
    assert L.compare(a, a.replace("ct_fill_1", "ct_fill_2"))[0].startswith("structure")
    assert L.compare(a, a.replace('"1, 2.000"', '"1, 2.000, 3"'))[0].startswith("structure")
    assert L.compare(a, a.replace("area", "areas"))[0].startswith("structure")


# ---------------------------------------------------------------- committed files
@have_libs
@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_library_content(path):
    lib = L.parse(path.read_text())
    corner = resim.corner_of(lib)
    bias = sim.bias_for(corner)
    cells = all_cells()
    names = {g["args"][0] for g in L.find(lib, "cell")}
    assert names == set(cells), "every cell, and only our cells, in the library"
    for c in cells.values():
        g = L.find(lib, "cell", c.name)[0]
        assert float(g["attrs"]["area"]) > 0
        pg = {x["args"][0]: x["attrs"]["pg_type"] for x in L.find(g, "pg_pin")}
        assert pg == {"VDD": "primary_power", "VSS": "primary_ground"}
        pins = {x["args"][0]: x for x in L.find(g, "pin")}
        assert set(pins) == {p.name for p in c.pins if p.use in ("signal", "bias")}
        for p in c.pins:
            if p.use == "bias":
                bp = pins[p.name]
                assert bp["attrs"]["direction"] == "input" and not L.find(bp, "timing")
                assert float(bp["attrs"]["ct_bias_voltage"]) == pytest.approx(bias[p.name])
                assert f"{p.name}={bias[p.name]:.3f}V" in g["attrs"]["ct_operating_bias"]
        if c.kind in ("tap", "fill"):
            assert g["attrs"]["dont_use"] == "true"
            flag = "is_filler_cell" if c.kind == "fill" else "is_tap_cell"
            assert g["attrs"][flag] == "true"
        if c.kind == "tie":
            (o,) = c.outputs
            assert pins[o]["attrs"]["function"] in ("0", "1")
            assert not L.find(pins[o], "timing")
        if c.kind == "logic":
            for i in c.inputs:
                assert 0.1 < float(pins[i]["attrs"]["capacitance"]) < 100
            for inp, out, sense in L.arcs(c):
                t = [x for x in L.find(pins[out], "timing")
                     if x["attrs"]["related_pin"] == inp]
                assert len(t) == 1 and t[0]["attrs"]["timing_sense"] == sense
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    i1, i2, v = L.table(L.find(t[0], k)[0])
                    assert len(i1) >= 5 and len(i2) >= 5
                    assert i1[0] <= 0.02 and i1[-1] >= 1.0 and i2[0] <= 1 and i2[-1] >= 50
                    assert np.all(v > 0)
                    assert np.all(np.diff(v, axis=1) > 0), f"{k} grows with load"
                pw = [x for x in L.find(pins[out], "internal_power")
                      if x["attrs"]["related_pin"] == inp]
                assert len(pw) == 1
                for k in ("rise_power", "fall_power"):
                    assert np.all(L.table(L.find(pw[0], k)[0])[2] > 0)


@have_libs
def test_committed_files_are_normalised_text():
    for p in LIBS:
        t = p.read_bytes()
        assert t.endswith(b"}\n") and b"\r" not in t
        assert L.parse(t.decode()) is not None


# ---------------------------------------------------------------- resim + damage
def _halve_table(text: str, cell: str, out: str, related: str, table: str) -> str:
    """The Liberty text with every value of one table of one arc halved."""
    lines = text.splitlines(True)
    state = 0
    for k, ln in enumerate(lines):
        s = ln.strip()
        if state == 0 and s == f"cell ({cell}) {{":
            state = 1
        elif state == 1 and s == f"pin ({out}) {{":
            state = 2
        elif state == 2 and s == f'related_pin : "{related}";':
            state = 3
        elif state == 3 and s.startswith(f"{table} ("):
            state = 4
        elif state == 4 and s.startswith('"'):
            lines[k] = re.sub(r'"([^"]*)"', lambda m: '"' + ", ".join(
                L.fmt(float(x) / 2) for x in m.group(1).split(",")) + '"', ln)
        elif state == 4 and s == ");":
            return "".join(lines)
    raise AssertionError(f"table {table} of {cell} {related}->{out} not found")


need_sim = pytest.mark.skipif(
    shutil.which("ngspice") is None
    or not (L.BUILD / "pex" / "ct_csinv_x1.spice").exists(),
    reason="needs ngspice and the extracted netlists (make pex)")


@have_libs
@need_sim
def test_resim_passes_on_committed_and_fails_on_halved_delay(tmp_path):
    typ = LIBS[0]
    rows = resim.run_resim([typ])
    assert rows and all(r.passed for r in rows), "\n".join(r.line() for r in rows)
    c = all_cells()["ct_csinv_x1"]
    inp, out, _ = L.arcs(c)[0]
    bad = tmp_path / typ.name
    bad.write_text(_halve_table(typ.read_text(), c.name, out, inp, "cell_rise"))
    assert L.compare(typ.read_text(), bad.read_text()), "damage must change numbers"
    rows = resim.run_resim([bad], cells=[c])
    assert len(rows) == 1 and not rows[0].passed
    assert rows[0].errors["cell_rise"] < -0.4 and abs(rows[0].errors["cell_fall"]) <= 0.1


# ---------------------------------------------------------------- OpenSTA
@have_libs
@pytest.mark.skipif(shutil.which("sta") is None, reason="needs OpenSTA")
@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_opensta_reads_library_and_reports_path(path):
    from creeptune.checks.libsta import run_sta
    r = run_sta(path)
    assert r.passed, "\n".join(r.problems) + "\n" + r.log[-3000:]
    assert "u2/" in r.log and "slack (MET)" in r.log
