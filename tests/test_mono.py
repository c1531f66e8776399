"""Monotonicity check (creeptune.checks.mono): analysis and code forcing."""
import math

import pytest

from creeptune.cells import BIAS, SUPPLY, Cell, Pin
from creeptune.checks import mono


def _pdl(bits: int) -> Cell:
    sel = []
    for i in range(bits):
        sel += [Pin(f"S{i}", "input"), Pin(f"S{i}B", "input")]
    return Cell(f"ct_pdl{bits}", "pdl", "logic",
                [Pin("A", "input"), Pin("AN", "input")] + sel
                + [Pin("Z", "output"), Pin("ZN", "output")] + BIAS + SUPPLY,
                function={"Z": "A", "ZN": "~A"})


def test_linear_line():
    l = mono.analyse([100, 110, 120, 130])
    assert l.monotonic
    assert l.lsb_ps == pytest.approx(10)
    assert all(abs(x) < 1e-12 for x in l.dnl + l.inl)


def test_dnl_inl_values():
    l = mono.analyse([0, 5, 20, 30])  # LSB 10
    assert l.monotonic
    assert l.dnl == pytest.approx([-0.5, 0.5, 0.0])
    assert l.inl == pytest.approx([0, -0.5, 0.0, 0.0])


def test_swapped_selects_not_monotonic():
    # S0 and S1 swapped: code order 0, 2, 1, 3 of a linear line
    good = [100, 110, 120, 130]
    assert not mono.analyse([good[0], good[2], good[1], good[3]]).monotonic


def test_equal_step_is_not_strict():
    assert not mono.analyse([100, 110, 110, 130]).monotonic


def test_flat_line_fails():
    l = mono.analyse([100, 100])
    assert not l.monotonic and math.isnan(l.dnl[0])


@pytest.mark.parametrize("bits", [2, 3])
def test_code_cell_sensitises_exactly_the_code(bits):
    from creeptune import sim
    cell = _pdl(bits)
    assert mono.select_bits(cell) == [f"S{i}" for i in range(bits)]
    for code in range(2 ** bits):
        c = mono.code_cell(cell, code)
        vec, sense = sim._sensitize(c, "A", "Z", sim.complement_of(c, "A"))
        assert sense == "positive"
        for i in range(bits):
            assert vec[f"S{i}"] == (code >> i) & 1
            assert vec[f"S{i}B"] == 1 - ((code >> i) & 1)


def test_report_marks_failure():
    ok, res = mono.verdict({"typ": {"rise": [1, 3, 2, 4], "fall": [1, 2, 3, 4]},
                            "slow": {"rise": [1, 2, 3, 4], "fall": [1, 2, 3, 4]}})
    assert not ok
    md = mono.report_md("x", res)
    assert "NOT MONOTONIC" in md and "| 3 |" in md
