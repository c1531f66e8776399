"""The kit-abutment arrays (creeptune.kitarrays), read back from their GDS.

The structure tests build the v2 cells' GDS themselves (the stick compiler,
under a second) and the arrays from them into a temporary folder, so they
run without the flow's build/.  A damaged copy of an array (a v2 cell moved
0.005 um into its kit neighbour; a kit neighbour removed; a kit row turned
the wrong way) must fail the structure check.  The kit DRC of the arrays is
the flow's drc step (one run per array, `make test` runs it before the unit
tests); the last test reads its verdicts and checks that the arrays it
judged are the ones these tests judge (skipped when build/ has none).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from creeptune import kitarrays as K
from creeptune.cells import all_cells
from creeptune.flow import BUILD, load, v2_cells
from creeptune.kit import LAYERS, STDCELL_GDS
from creeptune.layout import build_gds

NAMES = v2_cells(all_cells())

pytestmark = pytest.mark.skipif(not STDCELL_GDS.is_file(), reason="kit GDS not installed")


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("kitarrays")
    lib = all_cells()
    for n in NAMES:
        build_gds(lib[n], d / "gds" / f"{n}.gds")
    K.kit_arrays(NAMES, d / "gds", d / "arrays")
    return d


@pytest.fixture(scope="module")
def arrays(built) -> list[tuple[Path, str]]:
    return [(built / "arrays" / f"{t}.gds", t) for t in K.array_tops(NAMES)]


def _rows(arrays):
    return [(top, K.read_rows(gds, top)) for gds, top in arrays]


def test_v2_cells_exist():
    assert len(NAMES) >= 2, NAMES


def test_tops_deterministic(built, tmp_path):
    tops = K.array_tops(NAMES)
    assert tops == K.array_tops(list(reversed(NAMES))) and len(set(tops)) == len(tops)
    again = K.kit_arrays(list(reversed(NAMES)), built / "gds", tmp_path)
    assert [p.stem for p in again] == tops
    for p in again:
        assert p.read_bytes() == (built / "arrays" / p.name).read_bytes(), p.name


def test_kit_cells_are_instances(arrays):
    """The top holds instances only: kit cells instanced whole (the kit's own
    cell names, boundary 3.78 high), nothing drawn at the top level."""
    for gds, top in arrays:
        ly = kdb.Layout()
        ly.read(str(gds))
        cell = ly.cell(top)
        assert all(cell.shapes(li).is_empty() for li in ly.layer_indexes()), top
        used = {i.cell.name for i in cell.each_inst()}
        assert set(K.KIT_NEIGHBOURS) <= used, (top, used)
        assert used <= set(K.KIT_NEIGHBOURS) | set(K.PAD_KIT) | set(NAMES), used


def test_structure_clean(arrays):
    assert K.check_arrays(arrays, NAMES) == []


def test_every_kit_neighbour_both_sides_every_orientation(arrays):
    """Independently of check_arrays: each v2 cell in N, FN, FS and S has each
    of the five kit cells as its left and as its right neighbour, abutting."""
    seen = set()
    for _, rows in _rows(arrays):
        for row in rows.values():
            for a, b in zip(row, row[1:]):
                assert abs(a.x1 - b.x0) < 1e-4, (a, b)
                if b.name in NAMES and a.name.startswith("sg13g2_"):
                    seen.add(("left", a.name, b.name, b.orient))
                if a.name in NAMES and b.name.startswith("sg13g2_"):
                    seen.add(("right", b.name, a.name, a.orient))
    want = {(side, k, v, o) for side in ("left", "right") for k in K.KIT_NEIGHBOURS
            for v in NAMES for o in ("N", "FN", "FS", "S")}
    assert want - seen == set()


def test_every_v2_pair_side_by_side(arrays):
    seen = set()
    for _, rows in _rows(arrays):
        for row in rows.values():
            seen |= {(a.name, b.name) for a, b in zip(row, row[1:])}
    assert {(a, b) for a in NAMES for b in NAMES} - seen == set()


def test_kit_rows_above_and_below_sharing_rails(arrays):
    """Rows on the 3.78 pitch from y=0, N/FN then FS/S alternately (each row
    mirrored against the last: neighbours share VDD or VSS), every row as
    wide; a row with a v2 cell has kit-only rows right below and above."""
    for top, rows in _rows(arrays):
        assert list(rows) == list(range(len(rows))), top
        assert len({(r[0].x0, r[-1].x1) for r in rows.values()}) == 1, top
        for k, row in rows.items():
            want = {"N", "FN"} if k % 2 == 0 else {"FS", "S"}
            assert {p.orient for p in row} <= want, (top, k)
            assert {(p.y0, p.y1) for p in row} == {(round(3.78 * k, 4), round(3.78 * (k + 1), 4))}
            if any(p.name in NAMES for p in row):
                for j in (k - 1, k + 1):
                    assert j in rows and all(p.name.startswith("sg13g2_") for p in rows[j]), (top, k, j)


# ------------------------------------------------------------ damaged copies
def _damaged(arrays, tmp_path, damage) -> list[tuple[Path, str]]:
    """The arrays with the first one damaged by ``damage(layout, top_cell)``."""
    (gds, top), rest = arrays[0], arrays[1:]
    ly = kdb.Layout()
    ly.read(str(gds))
    damage(ly, ly.cell(top))
    out = tmp_path / gds.name
    ly.write(str(out))
    return [(out, top)] + rest


def _first(cell, pred) -> kdb.Instance:
    return next(i for i in cell.each_inst() if pred(i))


def _neighbour(cell, inst) -> kdb.Instance:
    """The instance whose boundary ends where ``inst``'s begins, same row."""
    li = cell.layout().find_layer(*LAYERS["prBoundary"])
    box = lambda i: i.cell.dbbox_per_layer(li).transformed(i.dcplx_trans)  # noqa: E731
    b = box(inst)
    return _first(cell, lambda i: abs(box(i).bottom - b.bottom) < 1e-4
                  and abs(box(i).right - b.left) < 1e-4)


def _neighbour_or_none(cell, inst):
    try:
        return _neighbour(cell, inst)
    except StopIteration:
        return None


def test_damage_shifted_cell_caught(arrays, tmp_path):
    """One v2 instance moved 0.005 um left, into its kit neighbour: caught as
    an overlap (and a gap on its right), the real arrays pass."""
    def shift(ly, top):
        inst = _first(top, lambda i: i.cell.name in NAMES)
        inst.transform(kdb.DTrans(-0.005, 0))
    bad = K.check_arrays(_damaged(arrays, tmp_path, shift), NAMES)
    assert any("overlaps its left neighbour by 0.005" in m for m in bad), bad
    assert any("0.005 um gap" in m for m in bad), bad
    assert K.check_arrays(arrays, NAMES) == []


def test_damage_missing_kit_partner_caught(arrays, tmp_path):
    """The dfrbpq_1 left of a v2 cell deleted: a gap, and that cell no longer
    has a dfrbpq_1 on its left in that orientation."""
    gone = {}

    def delete(ly, top):
        for v in top.each_inst():
            k = _neighbour_or_none(top, v) if v.cell.name in NAMES else None
            if k is not None and k.cell.name == "sg13g2_dfrbpq_1":
                gone["v"] = (v.cell.name, K._orient(v.dcplx_trans))
                k.delete()
                return
    bad = K.check_arrays(_damaged(arrays, tmp_path, delete), NAMES)
    name, orient = gone["v"]
    assert any("gap to its left neighbour" in m for m in bad), bad
    assert f"{name} {orient}: no sg13g2_dfrbpq_1 on its left" in bad, bad


def test_damage_kit_row_flipped_caught(arrays, tmp_path):
    """A kit cell of an odd row placed N (not mirrored): it no longer shares
    the rails; caught as a wrong orientation."""
    def flip(ly, top):
        li = ly.find_layer(*LAYERS["prBoundary"])
        inst = _first(top, lambda i: i.cell.name.startswith("sg13g2_") and round(
            i.cell.dbbox_per_layer(li).transformed(i.dcplx_trans).bottom / 3.78) % 2 == 1)
        t = inst.dcplx_trans
        inst.dcplx_trans = kdb.DCplxTrans(1, 0, False, kdb.DVector(t.disp.x, t.disp.y - 3.78))
    bad = K.check_arrays(_damaged(arrays, tmp_path, flip), NAMES)
    assert any("orientation N in an odd row" in m for m in bad), bad


# ------------------------------------------------------------ the flow's DRC
def test_flow_arrays_drc_clean(tmp_path):
    """The arrays the flow's drc step judged (build/drc_ctx) are the arrays
    kit_arrays writes from build/gds, they pass the structure check, and the
    kit DRC found 0 errors in each."""
    tops = K.array_tops(NAMES)
    if not all((BUILD / "drc_ctx" / f"{t}.gds").exists() and load("drc", t) for t in tops):
        pytest.skip("no kit-array DRC results in build/ (run the flow's gds and drc steps)")
    if not all((BUILD / "gds" / f"{n}.gds").exists() for n in NAMES):
        pytest.skip("build/gds lacks the v2 cells")
    for p in K.kit_arrays(NAMES, BUILD / "gds", tmp_path):
        assert p.read_bytes() == (BUILD / "drc_ctx" / p.name).read_bytes(), \
            f"{p.name}: build/drc_ctx is stale (rerun the flow's gds and drc steps)"
    assert K.check_arrays([(BUILD / "drc_ctx" / f"{t}.gds", t) for t in tops], NAMES) == []
    for t in tops:
        r = load("drc", t)
        assert r["ok"] and not r.get("counts"), (t, r)
