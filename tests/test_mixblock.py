"""The mixed block's placement check (creeptune.mixblock), on small planted DEFs
in tests/cases: rows that do not mix our cells and the kit's must be rejected,
one row mixed once must pass.  Also the block's inputs against their sources
(the v2 cells, the spec's SDC numbers).  No OpenROAD run here: `make mixblock`
does that."""
import re
from pathlib import Path

import pytest

from creeptune import mixblock as M
from creeptune import spec

CASES = Path(__file__).parent / "cases"


def check(name):
    return M.placement_check(CASES / name)


def test_no_row_mixes_is_rejected():
    r = check("mixrows_none.def")
    assert not r["ok"] and r["mixed_rows_y"] == []
    assert [row["masters"] for row in r["rows"]] == [
        ["sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_fill_2"],
        ["ct_csinv_x1", "sg13g2_fill_1", "ct_tieh"]]


def test_side_by_side_is_rejected_and_fills_do_not_count():
    # ours, kit fill, ours, kit, kit: interleaved only if the fill counted
    r = check("mixrows_adjacent.def")
    assert not r["ok"]
    row = r["rows"][0]["masters"]
    assert M.interleaved(row, frozenset()) and not M.interleaved(row, M.NOT_COUNTED)


def test_decaps_do_not_count():
    row = M.Row(0.0, ["CoreSite", "ct_site2"], ["ct_csinv_x1", "sg13g2_decap_8", "ct_tieh"])
    assert M.mixed_rows([row]) == []
    row.masters[1] = "sg13g2_inv_1"
    assert M.mixed_rows([row]) == [0.0]


def test_one_row_mixed_once_passes():
    r = check("mixrows_once.def")
    assert r["ok"] and r["mixed_rows_y"] == [3.78]
    assert r["rows"][0]["sites"] == ["CoreSite", "ct_site2"]
    assert r["rows"][0]["masters"] == ["sg13g2_dfrbpq_1", "ct_csinv_x1", "sg13g2_fill_1",
                                       "sg13g2_inv_1"]
    assert [row["mixed"] for row in r["rows"]] == [True, False]


@pytest.mark.parametrize("seq,mixed", [
    (["ct_a", "sg13g2_b", "ct_c"], True),
    (["sg13g2_a", "ct_b", "sg13g2_c"], True),
    (["ct_a", "ct_b", "sg13g2_c", "sg13g2_d"], False),
    (["ct_a"], False),
    ([], False),
])
def test_interleaved(seq, mixed):
    assert M.interleaved(seq) is mixed


def test_unknown_master_raises():
    with pytest.raises(ValueError, match="neither ours"):
        M.interleaved(["ct_a", "other_b", "ct_c"])


def test_cell_off_the_rows_or_unplaced_raises():
    text = (CASES / "mixrows_once.def").read_text()
    with pytest.raises(ValueError, match="on no row"):
        M.parse_rows(text.replace("PLACED ( 19200 3780 )", "PLACED ( 19200 3800 )"))
    with pytest.raises(ValueError, match="not placed"):
        M.parse_rows(text.replace("+ PLACED ( 19200 3780 ) FS", "+ UNPLACED"))


def test_design_uses_every_v2_cell_and_kit_cells():
    from creeptune.cells import all_cells
    from creeptune.flow import v2_cells
    masters = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", M.VERILOG.read_text(), re.M))
    assert set(M.v2_logic()) <= masters
    assert set(v2_cells(all_cells())) - set(M.v2_logic()) == {"ct_fill2_1", "ct_fill2_2", "ct_fill2_4"}
    assert {"sg13g2_dfrbpq_1", "sg13g2_inv_1"} <= masters


def test_sdc_reads_exactly_the_spec_values():
    env = M.sdc_env()
    used = set(re.findall(r"\$::env\((\w+)\)", M.SDC.read_text()))
    assert used == set(env)
    assert float(env["CT_MB_CLOCK_PERIOD"]) == spec.MIXED_BLOCK.clock_period_ns
    assert env["CT_MB_STATIC_PORTS"].split() == list(spec.MIXED_BLOCK.static_ports)
