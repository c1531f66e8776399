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
    assert T.BIAS_PITCH - T.BIAS_W >= rule("M2.b")  # Mn.b, Metal2..Metal5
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
    t = T.of(c)
    assert abs(bnd.height() - t.HEIGHT) < 1e-6
    assert abs(bnd.width() / t.SITE_W - round(bnd.width() / t.SITE_W)) < 1e-6
    texts = set()
    for lname in ("Metal1.text", "Metal3.text"):
        li = ly.find_layer(*LAYERS[lname])
        if li is not None:
            texts |= {s.text.string for s in top.shapes(li).each() if s.is_text()}
    assert {p.name for p in c.pins} <= texts
    # v1: both bias tracks run across the full width on their layer, in every
    # cell; v2: a stretch of the track in cells with that bias pin only, off
    # both cell edges (abutting bias cells' pins never touch)
    li = ly.find_layer(*LAYERS[t.BIAS_LAYER])
    m3 = kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()
    pins = {p.name for p in c.pins}
    w = int(round(bnd.width() * 1000))
    for net, y in t.BIAS_TRACKS.items():
        yy = int(round(y * 1000))
        probe = kdb.Region(kdb.Box(0, yy - 1, w, yy + 1))
        if t.BIAS_ALL_CELLS:
            assert (probe - m3).is_empty()
        elif net in pins:
            assert not (probe & m3).is_empty()
            edges = kdb.Region(kdb.Box(0, yy - 1, 100, yy + 1)) + kdb.Region(kdb.Box(w - 100, yy - 1, w, yy + 1))
            assert (edges & m3).is_empty()
        else:
            assert (probe & m3).is_empty()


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
    c.params["wn"] = round(c.params["wn"] - 0.1, 3)
    b = build_gds(c, tmp_path / "b.gds")
    assert _md5(a) != _md5(b)


def test_pair_sequence_covers_every_ordered_pair():
    names = ["a", "b", "c", "d"]
    seq = pair_sequence(names)
    pairs = set(zip(seq, seq[1:]))
    assert pairs == {(x, y) for x in names for y in names}
    assert len(seq) == len(names) ** 2 + 1


# ---------------------------------------------------------------- jumps, bridges, thin bars
from creeptune.sticks import Bridge, Jump, Wire  # noqa: E402


def _region(ly, name, layer):
    top = ly.cell(name)
    return kdb.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS[layer]))).merged()


def test_bridge_across_another_gate_is_an_error():
    cols = [Diff("VSS", "VDD"), Gate("A", "A", wn=0.5, wp=0.5), Diff("Z", "Z"),
            Gate("B", "B", wn=0.5, wp=0.5), Diff("VSS", "VDD"),
            Gate("A", "A", wn=0.5, wp=0.5, cont=False), Diff("Y", "Y")]
    st = Stick("br", cols, pins=[], bridges=[Bridge("LI", "A", 1, 5)])
    with pytest.raises(StickError, match="br.*crosses poly of B"):
        compile_stick(st)


def test_bridge_passes_split_gates_and_straps():
    """A on columns 3, 5, 11, 13 (the x4 fold): one poly bridge on LI under the
    Z straps and through the split starve gates; a thin bar joins the Z straps
    over the poly-only gates; both are one shape each."""
    vb = dict(wn=0.5, wp=0.8)
    cols = []
    for u in range(2):
        cols += ([] if u else [Diff("VSS", "VDD")]) + [
            Gate("VBN", "VBP", **vb), Diff(f"n{u}", f"p{u}", cn=False, cp=False),
            Gate("A", "A", **vb, cont=(u == 0)), Diff("Z", "Z"),
            Gate("A", "A", **vb, cont=False), Diff(f"m{u}", f"q{u}", cn=False, cp=False),
            Gate("VBN", "VBP", **vb), Diff("VSS", "VDD")]
    assert [i for i, c in enumerate(cols) if isinstance(c, Gate) and c.n == "A"] == [3, 5, 11, 13]
    wires = [Wire("LI", "Z", 4, 12, thin=True)]
    for lo, hi in ((0, 1), (7, 9), (15, 16)):
        wires += [Wire("LN", "VBN", lo, hi), Wire("LP", "VBP", lo, hi)]
    ly = compile_stick(Stick("bp", cols, wires, pins=["A", "Z"],
                             bridges=[Bridge("LI", "A", 3, 13)]))
    poly = _region(ly, "bp", "GatPoly")
    y = int(T.LI / ly.dbu)
    at_li = [p for p in poly.each() if p.bbox().bottom < y < p.bbox().top]
    # one poly shape crosses LI: the four A gates and their bridge
    assert len(at_li) == 1 and at_li[0].bbox().width() * ly.dbu > 3.0
    m1 = _region(ly, "bp", "Metal1")
    assert len([p for p in m1.each() if p.bbox().bottom < y < p.bbox().top]) >= 2


def test_bridge_end_needs_its_poly():
    cols = [Diff("VSS", "VDD"), Gate("A", "A", wn=0.5, wp=0.5), Diff("Z", "Z"),
            Gate("CK", "CKB", wn=0.5, wp=0.5), Diff("VSS", "VDD")]
    st = Stick("be", cols, pins=[], bridges=[Bridge("LI", "A", 1, 3)])
    with pytest.raises(StickError, match="be.*end column 3"):
        compile_stick(st)


def test_thin_bias_wire_and_lonely_jump_are_errors():
    cols = [Diff("VSS", "VDD"), Gate("VBN", "VBP", wn=0.5, wp=0.5), Diff("Z", "Z")]
    with pytest.raises(StickError, match="thin"):
        compile_stick(Stick("tb", cols, [Wire("LN", "VBN", 0, 1, thin=True)], pins=[]))
    cols = [Diff("VSS", "VDD"), Gate("A", "A", wn=0.5, wp=0.5),
            Diff("n", "p", cn=False, cp=False), Jump("A"), Diff("Z", "Z")]
    with pytest.raises(StickError, match="contacted diffusions"):
        compile_stick(Stick("jp", cols, pins=[]))


def test_thin_bar_over_a_foreign_strap_is_an_error():
    cols = [Diff("X", "X"), Gate("A", "A", wn=0.5, wp=0.5), Diff("Y", "Y"),
            Gate("B", "B", wn=0.5, wp=0.5, cont=False), Diff("X", "X")]
    st = Stick("sh", cols, [Wire("LI", "X", 0, 4, thin=True)], pins=[],
               bridges=[])
    with pytest.raises(StickError, match="sh.*X crosses the Y strap|of X crosses"):
        compile_stick(st)


def test_width_step_keeps_act_c():
    """A wide starve device beside a narrow input device on one uncontacted
    diffusion: the wider Activ reaches Act.c past its own gate and stops short
    of the narrow gate (Gat.d); the narrow one runs to the wide gate."""
    wide, narrow = 1.0, 0.3
    cols = [Diff("VSS", "VDD"), Gate("VBN", "VBP", wn=wide, wp=wide),
            Diff("n", "p", cn=False, cp=False), Gate("A", "A", wn=narrow, wp=narrow),
            Diff("Z", "Z")]
    st = Stick("ws", cols, [Wire("LN", "VBN", 0, 1), Wire("LP", "VBP", 0, 1)],
               pins=["A", "Z"])
    ly = compile_stick(st)
    act = _region(ly, "ws", "Activ")
    poly = _region(ly, "ws", "GatPoly")
    dbu = ly.dbu
    # nMOS row: the part of the Activ only the wide device has (below the narrow one)
    y_lo = T.N_TOP - wide + 0.05
    probe = kdb.Region(kdb.Box(0, int(y_lo / dbu), 100000, int((T.N_TOP - narrow - 0.05) / dbu)))
    wide_only = (act & probe).merged()
    gates = [p for p in (poly & act).each()]
    xs = sorted((g.bbox().left, g.bbox().right) for g in gates
                if g.bbox().bottom < (T.N_TOP - narrow) / dbu)
    starve_right = xs[0][1]
    narrow_left = [x for x in sorted((g.bbox().left, g.bbox().right) for g in gates)
                   if x[0] > starve_right][0][0]
    right = max(p.bbox().right for p in wide_only.each())
    assert (right - starve_right) * dbu >= rule("Act.c") - 1e-6
    assert (narrow_left - right) * dbu >= rule("Gat.d") - 1e-6


# ---------------------------------------------------------------- tap multiplexers
def test_select_tracks_two_bits_per_row():
    from creeptune.cells.tgmux import tracks
    t = tracks(2)
    ys = [y for lo_hi in t.values() for y in lo_hi]
    assert len(set(ys)) == 8  # every net its own bus below and above
    assert all(lo in T.SEL_BELOW and hi in T.SEL_ABOVE for lo, hi in t.values())
    with pytest.raises(ValueError):
        tracks(3)
    # the buses keep Metal3 spacing from each other and from the bias tracks
    for a, b in zip(T.SEL_BELOW, T.SEL_BELOW[1:]):
        assert b - a - T.BUS_W >= rule("M2.b")
    assert T.LN - T.SEL_BELOW[-1] - T.BUS_W >= rule("M2.b")
    assert T.SEL_ABOVE[0] - T.LP - T.BUS_W >= rule("M2.b")


def test_stub_needs_split_gate_on_its_level():
    cols = [Diff("a", "a"), Gate("S", "S", wn=0.8, wp=1.0, n_bus=T.SEL_BELOW[0]), Diff("b", "b")]
    with pytest.raises(StickError, match="bus stub"):
        compile_stick(Stick("ct_bad", cols))
    cols[1] = Gate("S", "SB", wn=0.8, wp=1.0, n_bus=T.SEL_ABOVE[0])  # a bus above for nMOS
    with pytest.raises(StickError, match="bus stub"):
        compile_stick(Stick("ct_bad", cols))


def test_mux_stubs_reach_their_buses():
    """Every TG gate half of ct_tgmux4_x1 has a Via2 on the bus of its own net."""
    from creeptune.cells.tgmux import tracks
    st = stick_of(get_cell("ct_tgmux4_x1"))
    trk = tracks(2)
    gates = [c for c in st.cols if isinstance(c, Gate)]
    assert len(gates) == 16  # 2 halves x 4 inputs x 2 bits
    for g in gates:
        assert g.n_bus == trk[g.n][0] and g.p_bus == trk[g.p][1]
        assert {g.n, g.p} in ({"S0", "S0B"}, {"S1", "S1B"})
    ly = compile_stick(st)
    top = ly.top_cell()
    v2 = kdb.Region(top.shapes(ly.layer(*LAYERS["Via2"])))
    m3 = kdb.Region(top.shapes(ly.layer(*LAYERS["Metal3"])))
    assert (v2 - m3).is_empty()  # every Via2 lands on Metal3


def test_pdl_taps_every_step_and_one_stack_per_code():
    st = stick_of(get_cell("ct_pdl2_x1"))
    ys = [i for i, c in enumerate(st.cols) if isinstance(c, Diff) and c.n == "Y"]
    assert len(ys) == 4 and all(not st.cols[i].through for i in ys)
    # each stack's data diffusion is its tap: the stage output just before it
    taps = [st.cols[i - 4].n for i in ys]
    assert taps == ["t0", "t1", "t2", "t3"]


def test_pdl3_is_fine_tie_coarse_sections():
    """ct_pdl3_x1: a 2-bit fine line (S0, S1) to F, a tie, a 1-bit coarse line
    (S2) tapped after step and step + coarse stages; one prBoundary, ties in
    the middle, the select buses of both sections on the same tracks."""
    from creeptune.cells.tgmux import tracks
    from creeptune.sticks import Sections
    c = get_cell("ct_pdl3_x1")
    st = stick_of(c)
    assert isinstance(st, Sections) and len(st.parts) == 3 and st.parts[1].ties
    fine, _, coarse = st.parts
    gates = lambda p: {g.n for g in p.cols if isinstance(g, Gate) and g.n_bus is not None}
    assert gates(fine) == {"S0", "S0B", "S1", "S1B"} and gates(coarse) == {"S2", "S2B"}
    assert tracks(1, 2)["S2"] == tracks(2)["S0"]  # x-disjoint buses share tracks
    ys = [i for i, col in enumerate(coarse.cols) if isinstance(col, Diff) and col.n == "Y"]
    assert [coarse.cols[i - 2].n for i in ys] == ["t0", "t1"]
    n_stages = lambda p: sum(1 for g in p.cols if isinstance(g, Gate) and g.n == "VBN")
    assert n_stages(coarse) == c.params["step"] + c.params["coarse"]
    ly = compile_stick(st)
    top = ly.top_cell()
    bnd = kdb.Region(top.shapes(ly.layer(*LAYERS["prBoundary"])))
    assert bnd.count() == 1
    w = bnd.bbox().width() * ly.dbu
    # the substrate tie's pSD (below the nMOS rows) sits inside, away from both ends
    low = [b for b in kdb.Region(top.shapes(ly.layer(*LAYERS["pSD"]))).each()
           if b.bbox().top * ly.dbu < T.WELL_Y]
    # the inner tie's pSD stays pSD.b off the cell edge (no contact with a tap
    # of the next row)
    assert len(low) == 1 and 10 < low[0].bbox().center().x * ly.dbu < w - 10
    assert low[0].bbox().bottom * ly.dbu == pytest.approx(rule("pSD.b"))
    labels = {t.text_string for t in top.shapes(ly.layer(*LAYERS["Metal1.text"])).each()
              if t.is_text()}
    assert "F" not in labels and {"A", "Z"} <= labels


def test_sections_link_refuses_to_cross_metal1():
    from creeptune.sticks import Link, Sections
    a = Stick("a", [Diff("VSS", "VDD"), Gate("X", "X", wn=0.5, wp=0.5), Diff("Y", "Y"),
                    Gate("Q", "Q", wn=0.5, wp=0.5), Diff("VSS", "VDD")], [], pins=[])
    b = Stick("b", [Diff("VSS", "VDD"), Gate("Y", "Y", wn=0.5, wp=0.5), Diff("W", "W")],
              [], pins=[])
    # Y's strap in a to Y's gate in b: over the Q pad and two supply straps
    with pytest.raises(StickError, match="passes Metal1"):
        compile_stick(Sections("ct_bad", [a, b], [Link("Y", 0, 2, 1, 1)]))


def test_untied_reach_of_cells(tmp_path):
    """arrays._untied: a plain v1 cell is untied across its width, the tap
    and a v2 cell (ties in every cell) not at all, ct_pdl3_x1 only from each
    edge to its own tie."""
    from creeptune.arrays import _untied
    out = {}
    for name in ("ct_c2mos_x1", "ct_tap", "ct_csinv_x1", "ct_pdl3_x1"):
        ly = kdb.Layout()
        ly.read(str(build_gds(get_cell(name), tmp_path / f"{name}.gds")))
        out[name] = (_untied(ly.top_cell()), ly.top_cell().dbbox().width())
    (l, r), w = out["ct_c2mos_x1"]
    assert l == r == pytest.approx(w)
    assert out["ct_tap"][0] == (0.0, 0.0)
    assert out["ct_csinv_x1"][0] == (0.0, 0.0)
    (l, r), w = out["ct_pdl3_x1"]
    assert 0 < l < 25 and 0 < r < 25 and l + r < w - 1.0  # the tie: 3 sites


def test_tgmux8_is_group_final_mirrored_group():
    """ct_tgmux8_x1: group A (S0, S1) | final section (S2) | group B mirrored;
    outputs and crossing buses run on to the part edges and meet there; the
    final section's straps come YAN, YA, YB, YBN (no run passes a drop)."""
    from creeptune.cells.tgmux import CROSS8, TRACKS8_FINAL, tracks
    from creeptune.sticks import Sections
    st = stick_of(get_cell("ct_tgmux8_x1"))
    assert isinstance(st, Sections) and len(st.parts) == 3 and st.flip == {2}
    a, f, b = st.parts
    straps = [c.n for c in f.cols if isinstance(c, Diff)]
    assert straps == ["YAN", "ZN", "YA", "Z", "YB", "ZN", "YBN"]
    gates = lambda p: {g.n for g in p.cols if isinstance(g, Gate)} | \
        {g.p for g in p.cols if isinstance(g, Gate)}
    assert gates(a) == gates(b) == {"S0", "S0B", "S1", "S1B"}
    assert gates(f) == {"S2", "S2B"}
    # across the final section: one bus per S0/S1 net, on tracks S2 does not use
    t2 = tracks(2)
    cross = {(bs.net, bs.y) for bs in f.buses if bs.left_edge and bs.right_edge}
    assert cross == {(n, t2[n][k]) for n, k in CROSS8.items()}
    assert not {y for _, y in cross} & {y for ys in TRACKS8_FINAL.values() for y in ys}
    for part in (a, b):
        assert {(bs.net, bs.y) for bs in part.buses if bs.right_edge and bs.net in CROSS8} == cross
    # the group outputs reach the part edge on Metal3 (far half) / Metal2 (near half)
    assert any(bs.net == "YA" and bs.right_edge for bs in a.buses)
    assert any(m.net == "YAN" and m.right_edge for m in a.m2bars)
    assert any(bs.net == "YB" and bs.right_edge for bs in b.buses)
    assert any(m.net == "YBN" and m.right_edge for m in b.m2bars)
    ly = compile_stick(st)
    top = ly.top_cell()
    assert kdb.Region(top.shapes(ly.layer(*LAYERS["prBoundary"]))).count() == 1
    # every Metal3 select bus of the crossing nets is one piece from group A's
    # lead-in to group B's (mirrored) lead-in at the right end
    m3 = kdb.Region(top.shapes(ly.layer(*LAYERS["Metal3"]))).merged()
    w = top.dbbox().width()
    for net, y in cross:
        row = [p for p in m3.each() if p.bbox().bottom * ly.dbu < y < p.bbox().top * ly.dbu
               and p.bbox().height() * ly.dbu < 0.3]
        assert len(row) == 1 and row[0].bbox().width() * ly.dbu > w - 8 * T.SITE_W, net
    # labels of the mirrored part are moved, not mirrored
    for t in top.shapes(ly.layer(*LAYERS["Metal1.text"])).each():
        if t.is_text():
            assert t.text.trans.rot == 0 and not t.text.trans.is_mirror()
    labels = {t.text_string for t in top.shapes(ly.layer(*LAYERS["Metal1.text"])).each()
              if t.is_text()}
    assert {f"D{k}{s}" for k in range(8) for s in ("", "N")} | {"Z", "ZN"} <= labels
    assert not labels & {"YA", "YB", "YAN", "YBN"}


def test_edge_bus_and_m1riser_checks():
    from creeptune.sticks import Bus, M1Riser
    cols = [Diff("A", "A"), Gate("G", "G", wn=0.5, wp=0.5), Diff("B", "B")]
    with pytest.raises(StickError, match="bus"):  # two starts
        compile_stick(Stick("x", cols, [], buses=[Bus("N", T.SEL_BELOW[0], 0, 2, left_edge=True)]))
    with pytest.raises(StickError, match="bus"):  # no end
        compile_stick(Stick("x", cols, [], buses=[Bus("N", T.SEL_BELOW[0], 0, None)]))
    with pytest.raises(StickError, match="Metal1 riser"):  # outside the lead-in
        compile_stick(Stick("x", cols, [], lead=1,
                            m1risers=[M1Riser("N", 1, T.SEL_BELOW[0], T.SEL_ABOVE[0])]))
    with pytest.raises(StickError, match="Metal1 riser"):  # not a bus y
        compile_stick(Stick("x", cols, [], lead=1, m1risers=[M1Riser("N", 0, T.LN, T.SEL_ABOVE[0])]))
    ly = compile_stick(Stick("x", cols, [], lead=1,
                             buses=[Bus("N", T.SEL_BELOW[0], None, None, left_edge=True,
                                        right_edge=True)]))
    top = ly.top_cell()
    w = top.dbbox().width()
    m3 = [s.dbox for s in top.shapes(ly.layer(*LAYERS["Metal3"])).each()
          if abs(s.dbox.center().y - T.SEL_BELOW[0]) < 1e-6]
    assert len(m3) == 1 and m3[0].left == 0 and m3[0].right == pytest.approx(w)
