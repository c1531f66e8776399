"""Stick compiler, template and context layouts (no kit tools needed)."""
from __future__ import annotations

import dataclasses
import hashlib

import klayout.db as kdb
import pytest

from creeptune import template as T
from creeptune.arrays import pair_sequence
from creeptune.cells import all_cells, get_cell
from creeptune.kit import LAYERS, rule
from creeptune.layout import build_gds, stick_of
from creeptune.sticks import Diff, Gate, Stick, StickError, compile_stick


def _md5(p):
    return hashlib.md5(open(p, "rb").read()).hexdigest()


def test_template_on_tracks():
    assert abs(T.HEIGHT / T.TRACK_H - round(T.HEIGHT / T.TRACK_H)) < 1e-9
    assert T.SITE_W == 0.48
    for y in (T.LN, T.LI, T.LP):
        assert abs(y / T.TRACK_H - round(y / T.TRACK_H)) < 1e-9
    # bias tracks keep Metal2 spacing and stay off the rails
    assert T.BIAS_PITCH - T.BIAS_W >= rule("M2.b")
    assert T.LN - T.BIAS_W / 2 > T.RAIL_IN and T.LP + T.BIAS_W / 2 < T.HEIGHT - T.RAIL_IN
    # wells: NWell encloses pMOS Activ, keeps away from nMOS Activ
    assert T.P_BOT - T.WELL_Y >= rule("NW.c")
    assert T.WELL_Y - T.N_TOP >= rule("NW.d")


@pytest.mark.parametrize("name", sorted(all_cells()))
def test_same_input_same_bytes(name, tmp_path):
    c = get_cell(name)
    a = build_gds(c, tmp_path / "a.gds")
    b = build_gds(c, tmp_path / "b.gds")
    assert _md5(a) == _md5(b)


@pytest.mark.parametrize("name", sorted(all_cells()))
def test_cell_on_site_grid_with_rails_and_bias(name, tmp_path):
    c = get_cell(name)
    ly = kdb.Layout()
    ly.read(str(build_gds(c, tmp_path / "c.gds")))
    top = ly.cell(name)
    bnd = top.dbbox_per_layer(ly.find_layer(*LAYERS["prBoundary"]))
    assert abs(bnd.height() - T.HEIGHT) < 1e-6
    assert abs(bnd.width() / T.SITE_W - round(bnd.width() / T.SITE_W)) < 1e-6
    texts = {s.text.string for s in top.shapes(ly.find_layer(*LAYERS["Metal1.text"])).each()
             if s.is_text()}
    texts |= {s.text.string for s in top.shapes(ly.find_layer(*LAYERS["Metal2.text"])).each()
              if s.is_text()}
    assert {p.name for p in c.pins} <= texts
    # both bias tracks run across the full width on Metal2
    m2 = kdb.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS["Metal2"]))).merged()
    for y in T.BIAS_TRACKS.values():
        probe = kdb.Region(kdb.Box(0, int(round(y * 1000)) - 1, int(round(bnd.width() * 1000)),
                                   int(round(y * 1000)) + 1))
        assert (probe - m2).is_empty()


def test_width_outside_template_is_an_error():
    c = get_cell("ct_csinv_x1")
    c.params["wn"] = T.WN_MAX + 0.5
    with pytest.raises(StickError, match="ct_csinv_x1"):
        compile_stick(stick_of(c))


def test_missing_size_names_the_cell():
    c = get_cell("ct_csinv_x1")
    del c.params["wp"]
    with pytest.raises(StickError, match="ct_csinv_x1.*wp"):
        stick_of(c)


def test_gate_at_row_end_is_an_error():
    st = Stick("bad", [Gate("A", "A", wn=0.5, wp=0.5), Diff("Z", "Z")], pins=[])
    with pytest.raises(StickError, match="bad"):
        compile_stick(st)


def test_width_changes_geometry(tmp_path):
    c = get_cell("ct_csinv_x1")
    a = build_gds(c, tmp_path / "a.gds")
    c.params["wn"] = round(c.params["wn"] + 0.1, 3)
    b = build_gds(c, tmp_path / "b.gds")
    assert _md5(a) != _md5(b)


def test_pair_sequence_covers_every_ordered_pair():
    names = ["a", "b", "c", "d"]
    seq = pair_sequence(names)
    pairs = set(zip(seq, seq[1:]))
    assert pairs == {(x, y) for x in names for y in names}
    assert len(seq) == len(names) ** 2 + 1
