"""The mixed block's placement check (creeptune.mixblock), on small planted DEFs
written into a temporary folder: rows that do not mix our cells and the kit's must be rejected,
one row mixed once must pass.  Also the block's inputs against their sources
(the v2 cells, the spec's SDC numbers).  No OpenROAD run here: `make mixblock`
does that."""
import re

import pytest

from creeptune import mixblock as M
from creeptune import spec

# Planted placements, written as DEF into a temporary folder by def_text:
# two row heights (y 3.78 FS, 7.56 N), each with a CoreSite and a ct_site2
# row; components as (instance, master, x um, y um)
ROW_Y = ((3.78, "FS"), (7.56, "N"))
PLACEMENTS = {
    # kit cells and ours in separate rows: no row mixes them (rejected)
    "none": [("ff0", "sg13g2_dfrbpq_1", 2.4, 3.78), ("i0", "sg13g2_inv_1", 15.84, 3.78),
             ("f0", "sg13g2_fill_2", 16.8, 3.78), ("s1", "ct_csinv_x1", 2.4, 7.56),
             ("f1", "sg13g2_fill_1", 5.28, 7.56), ("th", "ct_tieh", 5.76, 7.56)],
    # ours then kit's in one row, a kit fill between two of ours: not interleaved
    "adjacent": [("s1", "ct_csinv_x1", 2.4, 3.78), ("f0", "sg13g2_fill_1", 5.28, 3.78),
                 ("s2", "ct_csinv_x2", 5.76, 3.78), ("i0", "sg13g2_inv_1", 11.04, 3.78),
                 ("n1", "sg13g2_nand2_1", 12.0, 3.78), ("ff0", "sg13g2_dfrbpq_1", 2.4, 7.56),
                 ("f1", "sg13g2_fill_2", 15.84, 7.56)],
    # one row mixed once: kit, ours, kit (passes)
    "once": [("ff0", "sg13g2_dfrbpq_1", 2.4, 3.78), ("s1", "ct_csinv_x1", 15.84, 3.78),
             ("f0", "sg13g2_fill_1", 18.72, 3.78), ("i0", "sg13g2_inv_1", 19.2, 3.78),
             ("th", "ct_tieh", 2.4, 7.56), ("tl", "ct_tiel", 3.84, 7.56),
             ("f1", "sg13g2_fill_2", 5.28, 7.56)],
}


def def_text(name: str) -> str:
    """The DEF of planted placement ``name`` (distances in nm)."""
    nm = lambda v: int(round(v * 1000))  # noqa: E731
    orient = dict(ROW_Y)
    rows = [f"ROW ROW_{k} {site} 2400 {nm(y)} {o} DO 40 BY 1 STEP 480 0 ;"
            for k, (site, (y, o)) in enumerate((s, r) for s in ("CoreSite", "ct_site2") for r in ROW_Y)]
    comps = [f"    - {i} {m} + PLACED ( {nm(x)} {nm(y)} ) {orient[y]} ;"
             for i, m, x, y in PLACEMENTS[name]]
    return "\n".join(["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
                      f"DESIGN mixrows_{name} ;", "UNITS DISTANCE MICRONS 1000 ;",
                      "DIEAREA ( 0 0 ) ( 24000 15120 ) ;", *rows,
                      f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", "END DESIGN", ""])


@pytest.fixture
def check(tmp_path):
    def run(name):
        p = tmp_path / f"mixrows_{name}.def"
        p.write_text(def_text(name))
        return M.placement_check(p)
    return run


def test_no_row_mixes_is_rejected(check):
    r = check("none")
    assert not r["ok"] and r["mixed_rows_y"] == []
    assert [row["masters"] for row in r["rows"]] == [
        ["sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_fill_2"],
        ["ct_csinv_x1", "sg13g2_fill_1", "ct_tieh"]]


def test_side_by_side_is_rejected_and_fills_do_not_count(check):
    # ours, kit fill, ours, kit, kit: interleaved only if the fill counted
    r = check("adjacent")
    assert not r["ok"]
    row = r["rows"][0]["masters"]
    assert M.interleaved(row, frozenset()) and not M.interleaved(row, M.NOT_COUNTED)


def test_decaps_do_not_count():
    row = M.Row(0.0, ["CoreSite", "ct_site2"], ["ct_csinv_x1", "sg13g2_decap_8", "ct_tieh"])
    assert M.mixed_rows([row]) == []
    row.masters[1] = "sg13g2_inv_1"
    assert M.mixed_rows([row]) == [0.0]


def test_one_row_mixed_once_passes(check):
    r = check("once")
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
    text = def_text("once")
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
