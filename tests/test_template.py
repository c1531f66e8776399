"""Template v2's frame is the kit's interface: read the kit's LEF and GDS
again and compare with the numbers creeptune/template.py holds."""
from __future__ import annotations

import re
from collections import Counter

import klayout.db as kdb
import pytest

from creeptune import template as T
from creeptune.kit import LAYERS, STDCELL_GDS, TECH_LEF

STDCELL_LEF = TECH_LEF.with_name("sg13g2_stdcell.lef")
# the kit cells our cells abut in the kit-abutment arrays
NEIGHBOURS = ("sg13g2_fill_1", "sg13g2_decap_4", "sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_tiehi")


@pytest.fixture(scope="module")
def kit():
    ly = kdb.Layout()
    ly.read(str(STDCELL_GDS))
    return ly


def _boxes(ly, cell, layer):
    li = ly.find_layer(*LAYERS[layer])
    r = kdb.Region(cell.begin_shapes_rec(li)).merged()
    return [b.bbox().to_dtype(ly.dbu) for b in r.each()]


def _full_width_band(act: kdb.Region, dbu: float, w: float, y0: float, y1: float) -> tuple:
    """(lowest, highest) y between y0 and y1 where Activ spans the cell's
    whole width (a tie strip), on the 0.005 um grid."""
    step = 5
    ys = [y for y in range(int(round(y0 / dbu)), int(round(y1 / dbu)), step)
          if (kdb.Region(kdb.Box(0, y, int(round(w / dbu)), y + step)) - act).is_empty()]
    return (round(ys[0] * dbu, 3), round((ys[-1] + step) * dbu, 3))


def _frame(ly, name):
    """(NWell y0, y1, overhang; pSD over the pMOS row y0, y1, overhang;
    substrate tie Activ y0, y1; its pSD y0, y1; NWell tie Activ y0, y1) of a kit cell."""
    c = ly.cell(name)
    w = c.dbbox_per_layer(ly.find_layer(*LAYERS["prBoundary"])).width()
    nw = max(_boxes(ly, c, "NWell"), key=lambda b: b.width())
    psd = _boxes(ly, c, "pSD")
    p_row = max((b for b in psd if b.bottom > 1.0), key=lambda b: b.width())
    p_tie = next(b for b in psd if b.bottom < 0)
    act = kdb.Region(c.begin_shapes_rec(ly.find_layer(*LAYERS["Activ"]))).merged()
    sub = _full_width_band(act, ly.dbu, w, -0.5, 0.5)
    ntie = _full_width_band(act, ly.dbu, w, T.KIT_HEIGHT - 0.5, T.KIT_HEIGHT + 0.5)
    r = lambda v: round(v, 3)  # noqa: E731
    # overhang past the boundary: the smaller of the two sides (decap_4's pSD
    # reaches 0.16 past its left edge, 0.07 past its right)
    return dict(nw=(r(nw.bottom), r(nw.top), r(min(-nw.left, nw.right - w))),
                psd=(r(p_row.bottom), r(p_row.top), r(min(-p_row.left, p_row.right - w))),
                sub=sub, sub_psd=(r(p_tie.bottom), r(p_tie.top)), ntie=ntie)


def test_site_and_rails_are_the_kit_lef():
    text = STDCELL_LEF.read_text()
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    assert (float(site.group(1)), float(site.group(2))) == (T.V2.SITE_W, T.V2.HEIGHT) == (0.48, T.KIT_HEIGHT)
    inv = re.search(r"MACRO sg13g2_inv_1\b.*?END sg13g2_inv_1", text, re.S).group(0)
    vdd = re.search(r"PIN VDD.*?RECT 0 ([\d.]+) [\d.]+ ([\d.]+) ;", inv, re.S)
    vss = re.search(r"PIN VSS.*?RECT 0 (-?[\d.]+) [\d.]+ ([\d.]+) ;", inv, re.S)
    assert round(float(vdd.group(2)) - float(vdd.group(1)), 3) == T.KIT_RAIL_W == T.V2.RAIL_W
    assert round(float(vss.group(2)) - float(vss.group(1)), 3) == T.KIT_RAIL_W


def test_frame_equals_the_neighbour_cells(kit):
    """Rails' ties, NWell top and overhangs: the same in every neighbour;
    NWell and pSD lower edges: ours are the kit's most common ones (the
    flip-flop's sit 0.01 / 0.10 lower: the kit-abutment DRC arrays judge)."""
    frames = {n: _frame(kit, n) for n in NEIGHBOURS}
    for n, f in frames.items():
        assert f["nw"][1:] == T.KIT_NW[1:], n
        assert f["psd"][1:] == T.KIT_PSD[1:], n
        assert f["sub_psd"] == T.KIT_SUB_TIE_PSD, n
        assert f["ntie"] == T.KIT_NW_TIE, n
        assert f["sub"][0] == T.KIT_SUB_TIE[0], n
    assert Counter(f["sub"][1] for f in frames.values()).most_common(1)[0][0] == T.KIT_SUB_TIE[1]
    assert Counter(f["nw"][0] for f in frames.values()).most_common(1)[0][0] == T.KIT_NW[0]
    assert Counter(f["psd"][0] for f in frames.values()).most_common(1)[0][0] == T.KIT_PSD[0]


def test_v2_rows_fit_between_the_frame_and_the_middle_levels():
    t = T.V2
    assert t.N_BOT_MIN < t.N_TOP < t.LN < t.LI < t.LP < t.P_BOT < t.P_TOP_MAX
    assert t.N_TOP <= t.NW_Y0 - 0.31 and t.P_BOT >= t.NW_Y0 + 0.31  # NW.c / NW.d
    for y in t.BIAS_TRACKS.values():  # bias on the 0.42 grid, never on a rail
        assert abs(y / t.TRACK_H - round(y / t.TRACK_H)) < 1e-9 and 0 < y < t.HEIGHT
    assert t.WN_MAX >= 0.50 and t.WP_MAX >= 0.90


def test_v1_numbers_unchanged():
    assert (T.V1.SITE, T.V1.HEIGHT, T.V1.LN, T.V1.LP, T.V1.WN_MAX, T.V1.WP_MAX) == \
        ("ct_site", 5.04, 2.10, 2.94, 1.265, 1.34)
