"""Long and narrow devices (issue 13): the quiet hold-fix family at the
corners of its sizing box is DRC-clean (kit run_drc.py, extra rules on)
between taps and in an abutment array, in both input-stage variants
(plain and starved).  Existing cells keep their bytes (test_sticks)."""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from creeptune import size
from creeptune.arrays import abutment_array, between_taps
from creeptune.cells import all_cells
from creeptune.checks.drc import run_drc, run_drc_sheet
from creeptune.kit import rule
from creeptune.layout import build_gds, stick_of
from creeptune.sticks import CONT_W, Gate


def _variants():
    lib = all_cells()
    out = {}
    for base, tag in (("ct_dly200_x1", "plain"), ("ct_dly400_x1", "starved")):
        c = lib[base]
        sp = size.space_of(c)
        fast, slow = size.extremes(c, sp)
        for corner, params in (("fast", fast), ("slow", slow)):
            name = f"ct_qtest_{tag}_{corner}"
            out[name] = dataclasses.replace(c, name=name, params=params)
    return out


def test_box_reaches_the_kit_minimum_width_and_long_channels():
    v = _variants()
    gates = {n: [g for g in stick_of(c).cols if isinstance(g, Gate)] for n, c in v.items()}
    for n, gs in gates.items():
        if n.endswith("_slow"):  # dog-bone contacts drawn
            assert min(min(g.wn, g.wp) for g in gs) == pytest.approx(rule("Act.a"))
            assert min(min(g.wn, g.wp) for g in gs) < CONT_W
    assert max(max(g.l, g.lp or 0) for gs in gates.values() for g in gs) >= 1.30 - 1e-9


def test_long_narrow_devices_drc_clean(tmp_path):
    lib = all_cells()
    v = _variants()
    gdir = tmp_path / "gds"
    for need in ("ct_tap", "ct_fill_1", "ct_fill_2", "ct_fill_4"):
        build_gds(lib[need], gdir / f"{need}.gds")
    for n, c in v.items():
        build_gds(c, gdir / f"{n}.gds")
    # as the flow's drc step: the contexts on one DRC sheet, the array alone
    ctx = [(n, between_taps(n, gdir, tmp_path / "ctx" / f"{n}_taps.gds"), f"{n}_taps")
           for n in v]
    arr = abutment_array(sorted(v), gdir, tmp_path / "ctx" / "ct_qabut.gds", top_name="ct_qabut")
    with ThreadPoolExecutor(max_workers=2) as ex:
        sheet = ex.submit(run_drc_sheet, ctx, tmp_path / "drc" / "sheet", "ct_qsheet")
        array = ex.submit(run_drc, arr, "ct_qabut", tmp_path / "drc" / "ct_qabut")
        res = {**sheet.result(), "ct_qabut": array.result()}
    bad = {n: r.counts for n, r in res.items() if not r.clean}
    assert not bad, f"DRC errors: {bad}"
    assert len(res) == len(v) + 1
