"""Damaged copies, built at run time from the real sources, must each be caught.

Needs the flow's GDS and CDL (`make` or `flow netlist gds` first; `make test` does).

The tests may run on different pytest-xdist workers: each saves its verdict
into build/damage/verdicts/, and tests/conftest.py writes the table of all
of them (build/reports/damage.md) and prints it once every test has run.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from creeptune import damage
from creeptune.flow import BUILD

GDS = BUILD / "gds"
CDL = BUILD / "cdl" / "ct_csinv_x1.cdl"
WORK = BUILD / "damage"  # one sub-folder per damaged copy
VERDICTS = damage.verdict_dir(BUILD)

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module", autouse=True)
def built():
    if not (GDS / "ct_csinv_x1.gds").exists() or not CDL.exists():
        pytest.fail("no build/gds or build/cdl: run the flow's netlist and gds steps first")


@pytest.fixture
def _check(request):
    """Save the verdict (its table row, in the order of the tests in this file),
    then fail unless the damaged copy was caught."""
    def check(v):
        damage.save_verdict(v, VERDICTS, request.node.name, request.node.location[1])
        assert v.caught, f"damaged copy passed: {v.damage} on {v.cell}: {v.results}"
        return v
    return check


def test_spacing_cut_caught_by_drc(_check):
    v = _check(damage.spacing_cut(WORK, GDS))
    assert "DRC" in v.caught_by


def test_contact_removed_caught_by_lvs_and_sim(_check):
    v = _check(damage.contact_removed(WORK, GDS, CDL))
    assert "LVS" in v.caught_by and "pex+sim" in v.caught_by


def test_inputs_swapped_caught_by_lvs_and_sim(_check):
    v = _check(damage.inputs_swapped(WORK, GDS, CDL))
    assert {"LVS", "pex+sim"} <= set(v.caught_by)


def test_inner_node_cut_caught_by_lvs(_check):
    v = _check(damage.inner_node_cut(WORK, GDS, CDL))
    assert "LVS" in v.caught_by


def test_bias_contact_removed_caught(_check):
    v = _check(damage.bias_contact_removed(WORK, GDS, CDL))
    assert "LVS" in v.caught_by


PDL = "ct_pdl2_x1"
PDL_CDL = BUILD / "cdl" / f"{PDL}.cdl"


def test_pdl_selects_swapped_caught_by_lvs_and_mono(_check):
    v = _check(damage.selects_swapped(WORK, GDS, PDL_CDL, PDL))
    assert {"LVS", "mono"} <= set(v.caught_by)


def test_pdl_bias_contact_removed_caught(_check):
    v = _check(damage.bias_contact_removed(WORK / "pdl", GDS, PDL_CDL, PDL))
    assert v.caught_by


def test_lef_pin_moved_caught_by_lefcheck(_check):
    lef = BUILD / "views" / "lef" / "creeptune.lef"
    if not lef.exists():
        pytest.fail("no build/views/lef: run the flow's views-check step first")
    v = _check(damage.lef_pin_moved(WORK, lef, GDS))
    assert "lefcheck" in v.caught_by


def test_liberty_delay_halved_caught_by_resim(_check):
    from creeptune.views.liberty import COMMITTED, LIB_NAMES
    v = _check(damage.liberty_delay_halved(WORK, COMMITTED / f"{LIB_NAMES['typ']}.lib"))
    assert "resim" in v.caught_by
