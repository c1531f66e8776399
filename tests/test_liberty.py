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
from creeptune.damage import halve_liberty_table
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


def test_step_follows_transition_and_delay():
    # the step resolves the sharpest output edge and a short delay, within its bounds
    assert L._step_ps(70.0, 3000.0) == pytest.approx(70.0 / L.STEP_PER_TR)
    assert L._step_ps(400.0, 41.0, cap=L.TSTEP_MAX_PASS_PS) == pytest.approx(41.0 / L.STEP_PER_TPD)
    assert L._step_ps(5.0, 3.0) == L.TSTEP_MIN_PS
    assert L._step_ps(2000.0, 2000.0) == L.TSTEP_MAX_PS
    assert L._step_ps(2000.0, 2000.0, cap=L.TSTEP_MAX_PASS_PS) == L.TSTEP_MAX_PASS_PS
    # a run is redone when its own edge asks for a finer step
    assert L._step_ok(5.0, 70.0, 3000.0)
    assert not L._step_ok(10.0, 70.0, 3000.0)
    assert not L._step_ok(10.0, 400.0, 41.0)
    assert L._step_ok(L.TSTEP_MIN_PS, 3.0, 3.0)  # at the floor nothing finer is asked


def test_estimate_is_bilinear_in_the_pilots():
    corners = [(L.SLEWS_NS[0], L.LOADS_FF[0]), (L.SLEWS_NS[0], L.LOADS_FF[-1]),
               (L.SLEWS_NS[-1], L.LOADS_FF[0]), (L.SLEWS_NS[-1], L.LOADS_FF[-1])]
    assert [k[-2:] for k in L._pilot_keys(("c", "typ", "arc", "A", "Z", 0))] == \
        [(0, 0), (0, len(L.LOADS_FF) - 1), (len(L.SLEWS_NS) - 1, 0),
         (len(L.SLEWS_NS) - 1, len(L.LOADS_FF) - 1)]
    pilots = [{"tpd_max_ps": 100 + 10 * ld + 50 * s, "tpd_min_ps": 90 + 10 * ld,
               "tr_max_ps": 60 + 5 * ld, "tr_min_ps": 50 + 5 * ld} for s, ld in corners]
    for s, ld in corners + [(0.16, 9.0)]:
        w, dt = L._estimate(s, ld, pilots)
        assert w == pytest.approx(L._window_for(s, 100 + 10 * ld + 50 * s, 60 + 5 * ld))
        assert dt == pytest.approx(L._step_ps(50 + 5 * ld, 90 + 10 * ld))


def test_fine_spans_around_the_estimated_edges():
    """A span covers the estimated 20-80 % crossings, one transition and the
    slack each side; a run is accepted only when its own edges, widened by
    their transition, lie inside (just inside passes, just outside redoes)."""
    pilots = [{"edges": [(100.0 + 10 * k, 140.0 + 10 * k), (200.0, 260.0)]} for k in range(4)]
    # at the first pilot's corner the estimate is that pilot's edges
    assert L._edges_estimate(L.SLEWS_NS[0], L.LOADS_FF[0], pilots) == \
        [(100.0, 140.0), (200.0, 260.0)]
    spans = L._spans([(100.0, 140.0), (200.0, 260.0)], 0.05, L.SPAN_MIN_PS)
    pad0, pad1 = 40.0 + L.SPAN_MIN_PS, 60.0 + max(L.SPAN_MIN_PS, 0.05 * 260.0)
    assert spans == ((100.0 - pad0, 140.0 + pad0), (200.0 - pad1, 260.0 + pad1))
    assert L._spans([(10.0, 60.0)], 0.0, 20.0) == ((0.0, 130.0),)  # not before the ramp
    fine = sim.FineSpans(2.0, ((60.0, 180.0), (140.0, 320.0)))
    assert L._spans_ok(fine, [(100.0, 140.0), (200.0, 260.0)])  # 60..180, 140..320: inside
    assert not L._spans_ok(fine, [(100.01, 140.01), (200.0, 260.0)])  # 180.01 > 180
    assert not L._spans_ok(fine, [(100.0, 140.0), (199.99, 260.0)])  # 139.98 < 140
    assert L._spans_ok(None, [(0.0, 1e9)])  # no spans: the step everywhere
    f = L._fine_of(2.0, [(100.0, 140.0)], (0.0, 20.0), 10.0, True, 0.06)
    assert f.gap_ps == 2.0 and f.lead_ps == pytest.approx(100.0 + 3 * 40.0)  # ramp + 3 tr
    assert L._fine_of(2.0, [(100.0, 105.0)], (0.0, 20.0), 10.0, True, 0.0).lead_ps == 20.0
    # the input-side span: at the step, at most LEAD_POINTS gaps; none once
    # that gap reaches the cap (ramp 1380 ps + 3 tr = 1500 ps: 10 ps = the cap)
    assert f.lead_gap_ps == 2.0  # 220 ps / 150 < the step
    wide = L._fine_of(2.0, [(100.0, 140.0)], (0.0, 20.0), 10.0, True, 0.4)
    assert wide.lead_gap_ps == pytest.approx(wide.lead_ps / L.LEAD_POINTS) and wide.lead_ps > 0
    assert L._fine_of(2.0, [(100.0, 140.0)], (0.0, 20.0), 10.0, True, 0.828).lead_ps == 0.0
    assert L._fine_of(2.0, [(100.0, 140.0)], (0.0, 20.0), 10.0, True, 0.8279).lead_ps > 0
    assert L._fine_of(10.0, [(100.0, 140.0)], (0.0, 20.0), 10.0, True, 0.06) is None  # = cap
    assert L._fine_of(2.0, [(100.0, 140.0)], (0.0, 20.0), 10.0, False, 0.06) is None


def test_edges_planned_from_a_reference_arc(tmp_path):
    """An arc with an earlier arc to the same output and sense plans its
    edges from that arc's run at the same point, shifted by the pilots'
    differences; its rest batch waits for that arc's pilots and points."""
    corners = [(L.SLEWS_NS[0], L.LOADS_FF[0]), (L.SLEWS_NS[0], L.LOADS_FF[-1]),
               (L.SLEWS_NS[-1], L.LOADS_FF[0]), (L.SLEWS_NS[-1], L.LOADS_FF[-1])]

    def pilots(shift):
        return [{"tpd_max_ps": 900.0, "tpd_min_ps": 800.0, "tr_max_ps": 40.0, "tr_min_ps": 30.0,
                 "edges": [(100 + shift + 5 * ld, 140 + shift + 6 * ld),
                           (200 + shift + 5 * ld, 230 + shift + 6 * ld)]} for s, ld in corners]
    ref_point = {"edges": [(1000.0, 1040.0), (2000.0, 2030.0)]}  # far from the pilots' plane
    w, dt, edges, slack = L._planned_ref(0.16, 9.0, pilots(700.0), pilots(0.0), ref_point, 10.0)
    assert edges == [pytest.approx((1700.0, 1740.0)), pytest.approx((2700.0, 2730.0))]
    assert slack == (L.SPAN_REF_FRAC, L.SPAN_MIN_PS)
    assert (w, dt) == L._estimate(0.16, 9.0, pilots(700.0), 10.0)
    c = all_cells()["ct_pdl2_x1"]
    tasks = {t.key: t for t in L.make_tasks([c], tmp_path, tmp_path / "w")}
    rest0 = tasks[(c.name, "typ", "arcs", "A", "Z", 0)]
    rest2 = tasks[(c.name, "typ", "arcs", "A", "Z", 2)]
    p0 = L._pilot_keys((c.name, "typ", "arc", "A", "Z", 0))
    p2 = L._pilot_keys((c.name, "typ", "arc", "A", "Z", 2))
    assert rest0.needs == p0  # the reference arc: its own pilots only
    assert rest2.needs == p2 + p0 + rest0.provides and len(rest0.provides) == 21
    m = all_cells()["ct_tgmux2_x1"]  # Z and ZN: one reference arc each
    tm = {t.key: t for t in L.make_tasks([m], tmp_path, tmp_path / "w")}
    assert len(tm[(m.name, "typ", "arcs", "D0", "Z", 0)].needs) == 4
    assert len(tm[(m.name, "typ", "arcs", "D0N", "ZN", 0)].needs) == 4
    assert len(tm[(m.name, "typ", "arcs", "D1", "Z", 0)].needs) == 4 + 4 + 21


def test_fine_run_redoes_a_run_outside_its_spans():
    """_fine_run accepts the planned run only when the step and the spans fit
    its own edges; otherwise it redoes it with spans on the measured edges."""
    calls = []

    def fn(w, dt, grows, fine=None):
        calls.append((w, dt, fine))
        return {"tr_min_ps": 40.0, "tpd_min_ps": 500.0, "window_ps": w,
                "edges": [(300.0, 340.0), (300.0, 340.0)]}
    plan = (1000.0, 2.0, [(100.0, 140.0), (100.0, 140.0)], (0.0, 20.0))  # edges mis-estimated
    r = L._fine_run(fn, plan, "x", cap=10.0, spans=True)
    assert r["tries"] == 2 and len(calls) == 2
    assert calls[0][1] == 10.0 and calls[1][2].covers(0, 260.0, 380.0)
    calls.clear()
    good = (1000.0, 2.0, [(300.0, 340.0), (300.0, 340.0)], (0.0, 20.0))
    assert L._fine_run(fn, good, "x", cap=10.0, spans=True)["tries"] == 1 and len(calls) == 1
    calls.clear()
    first = fn(1000.0, 10.0, False)  # made in a batch: not run again
    calls.clear()
    assert L._fine_run(fn, good, "x", cap=10.0, spans=True, first=first)["tries"] == 1
    assert not calls

    # ngspice skipped a breakpoint: the span sampled coarser than asked (just
    # past the gap) -> redone with the step everywhere; just inside -> kept
    def skipped(gap):
        def f(w, dt, grows, fine=None):
            calls.append((w, dt, fine))
            return {"tr_min_ps": 40.0, "tpd_min_ps": 500.0, "window_ps": w,
                    "edges": [(300.0, 340.0), (300.0, 340.0)],
                    "fine_gap_ps": gap if fine else None}
        return f
    calls.clear()
    r = L._fine_run(skipped(2.0001), good, "x", cap=10.0, spans=True)
    assert r["tries"] == 2 and r["fine"] is None and calls[1][1:] == (L._step_ps(40.0, 500.0), None)
    calls.clear()
    assert L._fine_run(skipped(2.0), good, "x", cap=10.0, spans=True)["tries"] == 1

    def clk(w, dt, grows):  # a bench without spans (the latch's enable arcs)
        return {"tr_min_ps": 40.0, "tpd_min_ps": 500.0, "window_ps": w}
    assert L._fine_run(clk, (1000.0, 2.0, None, (0.0, 20.0)), "x")["tries"] == 1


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


def test_c2mos_latch_is_supported_with_data_arcs_only():
    c = all_cells()["ct_c2mos_x1"]
    L.check_supported(c)  # no error: kind latch, enable CLK with CLKB
    assert L.is_latch(c)
    # data arcs while transparent; CLK/CLKB get edge arcs / none, not combinational
    assert L.arcs(c) == [("AN", "Z", "negative_unate"), ("A", "ZN", "negative_unate")]
    vv = L.valid_vectors(c)
    assert len(vv) == 4 and all(v["CLKB"] == 1 - v["CLK"] and v["AN"] == 1 - v["A"] for v in vv)
    old, new = L._latch_pair(c, True)
    assert old == {"A": 0, "AN": 1, "CLK": 1, "CLKB": 0} and new["A"] == 1 and new["AN"] == 0


def _fake_latch_results(c, corner):
    """A result dict shaped like run_tasks' for one latch at one corner."""
    res = {(c.name, corner, "leak"): {"states": [["A&!AN&CLK&!CLKB", 5.0]], "mean_pW": 5.0}}
    for i in c.inputs:
        res[(c.name, corner, "pincap", i)] = {"rise_fF": 1.0, "fall_fF": 1.2}
    arc = {"tpd_rise_ns": 0.1, "tpd_fall_ns": 0.1, "tr_rise_ns": 0.1, "tr_fall_ns": 0.1,
           "int_rise_fJ": 1.0, "int_fall_fJ": 1.0, "sense": "negative"}
    clk = {f"{o}:{q}": 0.2 for o in c.outputs for q in
           ("tpd_rise_ns", "tpd_fall_ns", "tr_rise_ns", "tr_fall_ns", "int_rise_fJ",
            "int_fall_fJ")}
    for si in range(len(L.SLEWS_NS)):
        for li in range(len(L.LOADS_FF)):
            for inp, out, _ in L.arcs(c):
                res[(c.name, corner, "arc", inp, out, 0, si, li)] = dict(arc)
            res[(c.name, corner, "clk", si, li)] = dict(clk)
    for kind, v in (("setup", 0.13), ("hold", -0.03)):
        for rising in (True, False):
            res[(c.name, corner, "constraint", kind, rising)] = {"value_ns": v}
    return res


def test_latch_liberty_text_structure(tmp_path):
    c = all_cells()["ct_c2mos_x1"]
    text = L.lib_text([c], "typ", _fake_latch_results(c, "typ"), {c.name: 10.0})
    g = L.find(L.parse(text), "cell", c.name)[0]
    latches = {tuple(x["args"]): x["attrs"] for x in L.find(g, "latch")}
    # honest per-output model, no differential assumption: Z = ~AN, ZN = ~A
    assert latches == {("IQ_Z", "IQN_Z"): {"enable": "CLK", "data_in": "!AN"},
                       ("IQ_ZN", "IQN_ZN"): {"enable": "CLK", "data_in": "!A"}}
    pins = {x["args"][0]: x for x in L.find(g, "pin")}
    assert pins["Z"]["attrs"]["function"] == "IQ_Z"
    assert pins["ZN"]["attrs"]["function"] == "IQ_ZN"
    assert not L.find(pins["CLKB"], "timing") and float(pins["CLKB"]["attrs"]["capacitance"]) > 0
    assert pins["CLK"]["attrs"]["clock"] == "true" and not L.find(pins["CLK"], "timing")
    for o, d in (("Z", "AN"), ("ZN", "A")):
        ts = {x["attrs"]["related_pin"]: x["attrs"] for x in L.find(pins[o], "timing")}
        assert ts == {d: {"related_pin": d, "timing_sense": "negative_unate",
                          "timing_type": "combinational"},
                      "CLK": {"related_pin": "CLK", "timing_type": "rising_edge"}}
    for d in ("A", "AN"):
        kinds = sorted(x["attrs"]["timing_type"] for x in L.find(pins[d], "timing"))
        assert kinds == ["hold_falling", "setup_falling"]
    if shutil.which("sta"):
        lib = tmp_path / "latch.lib"
        lib.write_text(text)
        tcl = tmp_path / "t.tcl"
        v = tmp_path / "t.v"
        v.write_text("module t (a, an, clk, clkb, z, zn);\n  input a, an, clk, clkb;\n"
                     "  output z, zn;\n  ct_c2mos_x1 u (.A(a), .AN(an), .CLK(clk), "
                     ".CLKB(clkb), .Z(z), .ZN(zn));\nendmodule\n")
        tcl.write_text(f"read_liberty {lib}\nread_verilog {v}\nlink_design t\n"
                       "create_clock -name clk -period 20 [get_ports clk]\n"
                       "set_input_delay 0 -clock clk [get_ports {a an}]\n"
                       "set_output_delay 0 -clock clk [get_ports {z zn}]\n"
                       "report_checks -path_delay max -digits 4\n"
                       "report_checks -path_delay min -digits 4\n")
        import subprocess
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True,
                           text=True, timeout=120)
        log = p.stdout + p.stderr
        assert p.returncode == 0 and not re.search(r"^\s*(Warning|Error)", log, re.M), log
        assert "level-sensitive latch" in log and "library setup time" in log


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
                modes = L.arc_modes(c, inp, out)
                whens = [L.when_string(m) if m else None for m in modes]
                t = [x for x in L.find(pins[out], "timing")
                     if x["attrs"]["related_pin"] == inp]
                # one timing group per select code in which out depends on inp
                assert [x["attrs"].get("when") for x in t] == whens
                for tg in t:
                    assert tg["attrs"]["timing_sense"] == sense
                    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        i1, i2, v = L.table(L.find(tg, k)[0])
                        assert len(i1) >= 5 and len(i2) >= 5
                        assert i1[0] <= 0.02 and i1[-1] >= 1.0 and i2[0] <= 1 and i2[-1] >= 50
                        assert np.all(v > 0)
                        if c.family in L.PASS_FAMILIES and "transition" in k:
                            # a pass network's output edge follows the input ramp:
                            # at slow slews it does not grow with the load (measured
                            # within a few %), its delay does
                            continue
                        assert np.all(np.diff(v, axis=1) > 0), f"{c.name} {k} grows with load"
                pw = [x for x in L.find(pins[out], "internal_power")
                      if x["attrs"]["related_pin"] == inp]
                if c.family in L.PASS_FAMILIES:  # a pass network draws no supply current
                    assert not pw
                    continue
                assert [x["attrs"].get("when") for x in pw] == whens
                for x in pw:
                    for k in ("rise_power", "fall_power"):
                        assert np.all(L.table(L.find(x, k)[0])[2] > 0)


@have_libs
def test_committed_files_are_normalised_text():
    for p in LIBS:
        t = p.read_bytes()
        assert t.endswith(b"}\n") and b"\r" not in t
        assert L.parse(t.decode()) is not None


# ---------------------------------------------------------------- resim + damage
need_sim = pytest.mark.skipif(
    shutil.which("ngspice") is None
    or not (L.BUILD / "pex" / "ct_csinv_x1.spice").exists(),
    reason="needs ngspice and the extracted netlists (make pex)")


@have_libs
@need_sim
def test_resim_passes_on_committed_and_fails_on_halved_delay(tmp_path):
    """The re-simulation check on one cell: its committed table passes, the
    same table with cell_rise halved fails.  (Every cell of every committed
    file is re-simulated by `flow liberty-check`, which make test runs.)"""
    typ = LIBS[0]
    c = all_cells()["ct_csinv_x1"]
    rows = resim.run_resim([typ], cells=[c], work=tmp_path / "ok")
    assert len(rows) == 1 and rows[0].passed, rows[0].line()
    inp, out, _ = L.arcs(c)[0]
    bad = tmp_path / typ.name
    bad.write_text(halve_liberty_table(typ.read_text(), c.name, out, inp, "cell_rise"))
    assert L.compare(typ.read_text(), bad.read_text()), "damage must change numbers"
    rows = resim.run_resim([bad], cells=[c], work=tmp_path / "bad")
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


# ---------------------------------------------------------------- regenerated files
BUILT = [L.BUILD / "views" / "lib" / f"{n}.lib" for n in L.LIB_NAMES.values()]
have_built = pytest.mark.skipif(not all(p.exists() for p in BUILT),
                                reason="build/views/lib not generated (make liberty)")


@have_built
@pytest.mark.parametrize("path", BUILT, ids=lambda p: p.stem)
def test_built_latches_measured(path):
    lib = L.parse(path.read_text())
    for c in (c for c in all_cells().values() if c.kind == "latch"):
        g = L.find(lib, "cell", c.name)[0]
        pins = {x["args"][0]: x for x in L.find(g, "pin")}
        for o in c.outputs:
            t = [x for x in L.find(pins[o], "timing") if x["attrs"]["related_pin"] == "CLK"]
            assert len(t) == 1 and t[0]["attrs"]["timing_type"] == "rising_edge"
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                i1, i2, v = L.table(L.find(t[0], k)[0])
                assert list(i1) == list(L.SLEWS_NS) and list(i2) == list(L.LOADS_FF)
                # a delay may be < 0 (1 ns CLK ramp, 1 fF: the output crosses
                # 50 % before CLK does); transitions are > 0
                assert np.all(np.diff(v, axis=1) > 0), k
                if "transition" in k:
                    assert np.all(v > 0)
        for d in ("A", "AN"):
            tt = {x["attrs"]["timing_type"]: x for x in L.find(pins[d], "timing")}
            for e in ("rise_constraint", "fall_constraint"):
                su = float(L.find(tt["setup_falling"], e)[0]["attrs"]["values"][0])
                ho = float(L.find(tt["hold_falling"], e)[0]["attrs"]["values"][0])
                assert su + ho > 0, "a non-empty setup/hold window"


@have_built
@pytest.mark.skipif(shutil.which("sta") is None, reason="needs OpenSTA")
@pytest.mark.parametrize("path", BUILT, ids=lambda p: p.stem)
def test_opensta_reads_built_library_with_latch(path):
    from creeptune.checks.libsta import run_sta
    r = run_sta(path)
    assert r.passed, "\n".join(r.problems) + "\n" + r.log[-3000:]
    assert "u3" in r.log and "level-sensitive latch" in r.log and "slack (MET)" in r.log


def test_select_modes_of_mux_and_pdl():
    lib = all_cells()
    m4, pdl = lib["ct_tgmux4_x1"], lib["ct_pdl2_x1"]
    # selects are static: no arcs from them, data arcs only
    assert {i for i, _, _ in L.arcs(m4)} == {f"D{k}{x}" for k in range(4) for x in ("", "N")}
    assert L.arcs(pdl) == [("A", "Z", "positive_unate")]
    # a multiplexer input has the one select code that picks it; a PDL has all
    assert L.arc_modes(m4, "D2", "Z") == [{"S0": 0, "S0B": 1, "S1": 1, "S1B": 0}]
    modes = L.arc_modes(pdl, "A", "Z")
    assert len(modes) == 4 and all(m["S0"] != m["S0B"] and m["S1"] != m["S1B"] for m in modes)
    # the forced cell depends on A only in that mode
    cm = L.mode_cell(pdl, "Z", modes[1])
    v = {"A": 1, **modes[1]}
    assert sim.eval_verilog(cm.function["Z"], v) == 1
    assert sim.eval_verilog(cm.function["Z"], {**v, **modes[2]}) == 0


def test_equal_selects_are_undefined_states():
    m2 = all_cells()["ct_tgmux2_x1"]
    base = {i: 0 for i in m2.inputs}
    assert not sim.defined(m2, {**base, "S0": 1, "S0B": 1})
    assert sim.defined(m2, {**base, "S0": 1, "S0B": 0})
    assert all(sim.defined(m2, v) for v in L.valid_vectors(m2))
    assert sim.complement_of(m2, "S0") == "S0B" and sim.complement_of(m2, "D0") == "D0N"


def test_leakage_redoes_a_wrong_operating_point(monkeypatch, tmp_path):
    """The states' operating points by gmin stepping (sim.OP_RETRY_OPTION);
    a state whose VDD source takes current in (leakage below zero) is a
    wrong operating point: the states are redone by the default path; still
    below zero is an error naming the cell, corner and state; zero itself is
    a leakage."""
    c = all_cells()["ct_csinv_x1"]
    calls = []

    def fake(currents):
        def dc(net, cell, corner, work, step, vecs, probes, bias, timeout, options=()):
            calls.append(options)
            return 1.2, [np.array([currents[len(calls) - 1]])] * len(vecs)
        return dc
    monkeypatch.setattr(sim, "_dc_vectors", fake([+1e-12, -2e-9]))
    r = L._leakage(c, tmp_path / "n.spice", "slow", tmp_path)
    assert calls == [(sim.OP_RETRY_OPTION,), ()] and r["mean_pW"] == pytest.approx(2400.0)
    calls.clear()
    monkeypatch.setattr(sim, "_dc_vectors", fake([0.0, 0.0]))
    assert L._leakage(c, tmp_path / "n.spice", "slow", tmp_path)["mean_pW"] == 0.0
    assert calls == [(sim.OP_RETRY_OPTION,)]
    calls.clear()
    monkeypatch.setattr(sim, "_dc_vectors", fake([+1e-12, +1e-12]))
    with pytest.raises(L.LibertyError, match="ct_csinv_x1: liberty: leakage at slow"):
        L._leakage(c, tmp_path / "n.spice", "slow", tmp_path)
