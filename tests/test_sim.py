"""Tests of the ngspice benches, with the kit's sg13g2_inv_1 as stand-in netlist."""
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pytest

from creeptune import sim
from creeptune.cells import SUPPLY, Cell, Pin, get_cell

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or not sim.KIT_STDCELL_SPICE.exists(),
    reason="needs ngspice and the IHP SG13G2 kit")


def inv_cell(function: str = "~A") -> Cell:
    return Cell(name="sg13g2_inv_1", family="x", kind="logic",
                pins=[Pin("A", "input"), Pin("Y", "output")] + SUPPLY,
                function={"Y": function})


@pytest.fixture
def inv_netlist(tmp_path: Path) -> Path:
    p = tmp_path / "sg13g2_inv_1.spice"
    p.write_text(sim.slice_subckt(sim.KIT_STDCELL_SPICE, "sg13g2_inv_1"))
    return p


# ---------------------------------------------------------------- pure Python
def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="nominal"):
        sim.corner_params("nominal")


def test_unknown_corner_raises_in_bench(inv_netlist, tmp_path):
    with pytest.raises(ValueError, match="'wc'"):
        sim.logic_check(inv_netlist, inv_cell(), "wc", tmp_path / "w")


def test_corners_table():
    assert sim.CORNERS["typ"] == ("mos_tt", 1.20, 25)
    assert sim.CORNERS["slow"] == ("mos_ss", 1.08, 125)
    assert sim.CORNERS["fast"] == ("mos_ff", 1.32, -40)
    for c, (_, vdd, _) in sim.CORNERS.items():
        assert set(sim.BIAS[c]) == {"VBN", "VBP"}


def test_subckt_pins_continuation_and_case(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text("* x\n.subckt other A B\n.ends\n"
                 ".SUBCKT CT_CSINV_X1 VSS ZN\n* comment\n+ Z A\n+AN VBN VBP VDD w=1\n"
                 "M1 a b c d nmos\n.ENDS\n")
    assert sim.subckt_pins(p, "ct_csinv_x1") == ["VSS", "ZN", "Z", "A", "AN", "VBN", "VBP", "VDD"]
    with pytest.raises(sim.SimError, match="nothere"):
        sim.subckt_pins(p, "nothere")


def test_instance_maps_by_name(inv_netlist):
    line = sim.instance_line(inv_netlist, inv_cell())
    assert line.split() == ["Xdut", "y", "a", "vdd", "vss", "sg13g2_inv_1"]
    bad = Cell("sg13g2_inv_1", "x", "logic", [Pin("A", "input"), Pin("Z", "output")] + SUPPLY,
               function={"Z": "~A"})
    with pytest.raises(sim.SimError, match="port mismatch"):
        sim.instance_line(inv_netlist, bad)


@pytest.mark.parametrize("expr,vals,want", [
    ("~A", {"A": 0}, 1),
    ("~A", {"A": 1}, 0),
    ("A & B | C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A & (B | C)", {"A": 1, "B": 0, "C": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("~(A ^ B)", {"A": 1, "B": 1}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("1'b1", {}, 1),
    ("1'b0", {}, 0),
    ("~AN", {"AN": 0}, 1),
])
def test_eval_verilog(expr, vals, want):
    assert sim.eval_verilog(expr, vals) == want


def test_eval_verilog_rejects_unknown():
    with pytest.raises(ValueError):
        sim.eval_verilog("~B", {"A": 1})
    with pytest.raises(ValueError):
        sim.eval_verilog("(A", {"A": 1})


def test_complement_detection():
    cs = get_cell("ct_csinv_x1")
    assert sim.complement_of(cs, "A") == "AN"
    assert sim.complement_of(cs, "AN") == "A"
    # Z = ~AN with AN = ~A driven: Z follows A
    side, sense = sim._sensitize(cs, "A", "Z", "AN")
    assert side == {} and sense == "positive"


# ---------------------------------------------------------------- ngspice
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_logic_inv_passes(inv_netlist, tmp_path, corner):
    r = sim.logic_check(inv_netlist, inv_cell(), corner, tmp_path / "w")
    assert r.passed, r.table()
    assert len(r.rows) == 2
    vdd = sim.CORNERS[corner][1]
    by_a = {row.inputs["A"]: row.measured["Y"] for row in r.rows}
    assert by_a[0] > 0.9 * vdd and by_a[1] < 0.1 * vdd


def test_logic_wrong_function_fails(inv_netlist, tmp_path):
    r = sim.logic_check(inv_netlist, inv_cell("A"), "typ", tmp_path / "w")
    assert not r.passed
    assert all(not row.ok["Y"] for row in r.rows)
    assert "FAIL" in r.table()


def test_delay_inv_plausible(inv_netlist, tmp_path):
    r = sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y",
                  load_fF=10, slew_ps=50)
    assert r.sense == "negative" and r.runs == 1
    for v in (r.tpd_rise_ps, r.tpd_fall_ps):
        assert 10 < v < 200
    for v in (r.trans_rise_ps, r.trans_fall_ps):
        assert 10 < v < 200
    # output rise charges 10 fF to 1.2 V: at least C*V^2 = 14.4 fJ from VDD
    assert 14.4 < r.energy_rise_fJ < 40
    for v in (r.ipeak_vdd_uA, r.ipeak_vss_uA):
        assert 50 < v < 2000
    assert r.didt_vdd_mA_per_ns > 0 and r.didt_vss_mA_per_ns > 0
    assert r.tstep_ps <= 0.25
    # edges pair: each output crossing lies after its input crossing, inside its window
    for e in r.edges:
        assert 0 < e.tpd_ps < r.window_ps


def test_delay_inv_driver_and_slow_corner(inv_netlist, tmp_path):
    typ = sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y", driver="inv")
    slow = sim.delay(inv_netlist, inv_cell(), "slow", tmp_path / "w", "A", "Y", driver="inv")
    assert 10 < typ.tpd_fall_ps < slow.tpd_fall_ps < 300
    assert 10 < typ.tpd_rise_ps < slow.tpd_rise_ps < 300


def test_delay_window_grows_for_big_load(inv_netlist, tmp_path):
    r = sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y",
                  load_fF=500, tstep_ps=1.0)
    assert r.runs > 1
    assert r.tpd_rise_ps < r.window_ps / 2
    assert r.tpd_rise_ps > 500


def test_fine_spans_sample_finely_only_there(inv_netlist, tmp_path):
    """A fine span is sampled at most gap_ps apart; elsewhere the run keeps
    its own max step; the numbers match a run at the fine step everywhere."""
    fine = sim.FineSpans(1.0, ((0.0, 150.0), (0.0, 150.0)))
    r = sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y", load_fF=10,
                  slew_ps=50, tstep_ps=20.0, window_ps=600, fine=fine)
    ref = sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "r", "A", "Y", load_fF=10,
                    slew_ps=50, tstep_ps=1.0, window_ps=600)
    for q in ("tpd_rise_ps", "tpd_fall_ps", "trans_rise_ps", "trans_fall_ps"):
        assert getattr(r, q) == pytest.approx(getattr(ref, q), rel=2e-3), q
    t = sim.read_wrdata(next((tmp_path / "w").glob("*.txt")), 4, cell="c", step="s")[:, 0]
    t1, t2 = 20e-12, 20e-12 + 600e-12
    assert fine.widest_gap_ps(t, (t1, t2)) <= 1.0
    quiet = t[(t > t1 + 200e-12) & (t < t2)]  # after the first span: the 20 ps step
    assert np.max(np.diff(quiet)) * 1e12 > 10.0
    # measured edges lie in their spans; just outside is not covered
    e = r.edges[0]
    assert fine.covers(0, e.out20_ps, e.out80_ps)
    assert fine.covers(0, 0.0, 150.0) and not fine.covers(0, 0.0, 150.01)
    assert not fine.covers(1, -0.01, 10.0)
    # the input-side span (lead_ps) is sampled finely as well
    lead = sim.FineSpans(1.0, ((300.0, 400.0), (300.0, 400.0)), lead_ps=100.0)
    sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "l", "A", "Y", load_fF=10,
              slew_ps=50, tstep_ps=20.0, window_ps=600, fine=lead)
    t = sim.read_wrdata(next((tmp_path / "l").glob("*.txt")), 4, cell="c", step="s")[:, 0]
    head = t[(t >= t1) & (t <= t1 + 100e-12)]
    assert np.max(np.diff(head)) * 1e12 <= 1.0 and lead.widest_gap_ps(t, (t1, t2)) <= 1.0


def test_fine_span_sampled_too_coarsely_is_reported(inv_netlist, tmp_path):
    """Every run reports the widest gap inside its spans: breakpoints 2.0 gaps
    apart leave 1.04 gap here (ngspice steps 0.1, 0.2, 0.4 .. of the pitch,
    up to 0.52 of it), 1.6 apart (sim.BREAK_PER_GAP) at most 0.84 gap."""
    def widest(ppg):
        f = sim.FineSpans(1.0, ((0.0, 150.0), (0.0, 150.0)), pitch_per_gap=ppg)
        return sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y", load_fF=10,
                         slew_ps=50, tstep_ps=20.0, window_ps=600, fine=f).fine_gap_ps
    assert widest(2.0) > 1.0
    assert widest(sim.BREAK_PER_GAP) <= 0.9
    assert sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y",
                     load_fF=10, slew_ps=50, tstep_ps=2.0, window_ps=600).fine_gap_ps is None


def test_delay_batch_equals_delay(inv_netlist, tmp_path):
    """Several points in one ngspice process give what delay() gives for
    each; a point that does not settle grows its window as delay() does."""
    pts = [sim.DelayPoint(10.0, 50.0, 600.0, 2.0),
           sim.DelayPoint(3.0, 200.0, 800.0, 2.0, sim.FineSpans(0.5, ((0, 300), (0, 300)))),
           sim.DelayPoint(500.0, 50.0, 400.0, 5.0)]  # 500 fF: not settled in 400 ps
    got = sim.delay_batch(inv_netlist, inv_cell(), "typ", tmp_path / "b", "A", "Y", pts)
    for p, b in zip(pts, got):
        a = sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "a", "A", "Y",
                      load_fF=p.load_fF, slew_ps=p.slew_ps, window_ps=p.window_ps,
                      tstep_ps=p.tstep_ps, fine=p.fine)
        assert (b.runs, b.window_ps) == (a.runs, a.window_ps)
        # within ngspice's reltol (1e-3): a batch deck carries the spans'
        # source (to alter it), a lone run without spans does not; measured 5e-5
        for q in ("tpd_rise_ps", "tpd_fall_ps", "trans_rise_ps", "trans_fall_ps",
                  "energy_rise_fJ", "energy_fall_fJ"):
            assert getattr(b, q) == pytest.approx(getattr(a, q), rel=1e-3), q
    assert got[2].runs > 1


def test_delay_batch_long_spans_every_point_sampled(inv_netlist, tmp_path):
    """A point whose spans need more breakpoints than one ``alter`` takes
    (~1000 numbers) gets them on several sources: each point of a batch is
    sampled at its own gap, the lead span at its own; a failed ``alter``
    is an error, never a run with the previous point's breakpoints."""
    many = sim.FineSpans(0.4, ((0.0, 500.0), (0.0, 500.0)))  # 2 x 782 corners
    assert len(many.chunks((20e-12, 620e-12))) == 4
    assert all(len(c) <= sim.FineSpans.CORNERS_PER_SOURCE + 1
               for c in many.chunks((20e-12, 620e-12)))
    lead = sim.FineSpans(0.5, ((300.0, 400.0), (300.0, 400.0)), lead_ps=200.0, lead_gap_ps=4.0)
    pts = [sim.DelayPoint(10.0, 50.0, 600.0, 20.0, sim.FineSpans(2.0, ((0, 150), (0, 150)))),
           sim.DelayPoint(10.0, 50.0, 600.0, 20.0, many),
           sim.DelayPoint(10.0, 50.0, 600.0, 20.0, lead)]
    got = sim.delay_batch(inv_netlist, inv_cell(), "typ", tmp_path / "b", "A", "Y", pts)
    assert got[0].fine_gap_ps <= 2.0 and got[1].fine_gap_ps <= 0.4
    assert got[2].fine_gap_ps <= 0.5  # the lead span's gaps count as gap x 0.5 / 4
    t = sim.read_wrdata(tmp_path / "b" / "sg13g2_inv_1_delay_A_Y_typ_ideal_b2.txt", 4,
                        cell="c", step="s")[:, 0]
    head = t[(t >= 20e-12) & (t <= 220e-12)]
    assert 2.0 < np.max(np.diff(head)) * 1e12 <= 4.0  # the lead span at its own gap
    assert lead.widest_gap_ps(t, (20e-12, 620e-12)) <= 0.5
    deck = (tmp_path / "b" / "sg13g2_inv_1_delay_A_Y_typ_ideal_batch.sp").read_text()
    assert "alter @vct_fine3[pwl]" in deck
    assert deck.splitlines()[4] == sim.OP_RETRY_OPTION  # the operating point by gmin stepping
    with pytest.raises(sim.SimError, match="alter"):  # one alter past ngspice's limit
        sim.run_deck(deck.replace("alter @vct_fine0[pwl] = [", "alter @vct_fine0[pwl] = [ "
                                  + " ".join(["1e-9 0"] * 600)), tmp_path / "x", "x",
                     cell="c", step="s", outputs=[])


def test_delay_batch_failure_is_redone_point_by_point(inv_netlist, tmp_path):
    """A process that fails is redone point by point: the error is a point's
    own run (its deck, not the batch's)."""
    pts = [sim.DelayPoint(10.0, 50.0, 600.0, 2.0), sim.DelayPoint(10.0, 50.0, 600.0, 0.001)]
    with pytest.raises(sim.SimError, match="timed out") as e:
        sim.delay_batch(inv_netlist, inv_cell(), "typ", tmp_path / "b", "A", "Y", pts,
                        timeout=2.0)
    assert "sg13g2_inv_1: delay:" in str(e.value) and "_batch.sp" not in str(e.value)
    assert (tmp_path / "b" / "sg13g2_inv_1_delay_A_Y_typ_ideal_batch.sp").exists()


def test_leakage_and_tie(tmp_path):
    fill = tmp_path / "fill.spice"
    fill.write_text(".SUBCKT ct_fill_1 VDD\n+ VSS\n.ENDS\n")
    r = sim.leakage_check(fill, get_cell("ct_fill_1"), "fast", tmp_path / "w")
    assert r.passed and abs(r.leakage_A) < 1e-9
    tie = Cell("sg13g2_tiehi", "x", "tie", [Pin("L_HI", "output")] + SUPPLY,
               function={"L_HI": "1'b1"})
    t = sim.dc_tie_check(sim.KIT_STDCELL_SPICE, tie, "slow", tmp_path / "w")
    assert t.passed and t.measured["L_HI"] > 0.95 * 1.08
    wrong = Cell("sg13g2_tiehi", "x", "tie", [Pin("L_HI", "output")] + SUPPLY,
                 function={"L_HI": "1'b0"})
    assert not sim.dc_tie_check(sim.KIT_STDCELL_SPICE, wrong, "slow", tmp_path / "w").passed


def test_leakage_fails_on_resistive_path(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".SUBCKT ct_fill_1 VDD VSS\nR1 VDD VSS 1e6\n.ENDS\n")
    r = sim.leakage_check(bad, get_cell("ct_fill_1"), "typ", tmp_path / "w")
    assert not r.passed and r.leakage_A == pytest.approx(1.2e-6, rel=1e-3)


def test_simulator_failure_raises(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\n"
                   "XN0 Y A VSS VSS no_such_model w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(sim.SimError, match=r"sg13g2_inv_1: logic: "):
        sim.logic_check(bad, inv_cell(), "typ", tmp_path / "w")


def test_missing_ngspice_raises(inv_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(sim.SimError, match="not found"):
        sim.logic_check(inv_netlist, inv_cell(), "typ", tmp_path / "w")


def test_timeout_raises(inv_netlist, tmp_path):
    with pytest.raises(sim.SimError, match="timed out"):
        sim.delay(inv_netlist, inv_cell(), "typ", tmp_path / "w", "A", "Y",
                  tstep_ps=0.001, timeout=0.5)


def test_no_data_raises(tmp_path):
    deck = "* empty\nV1 a 0 1\nR1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match="no data"):
        sim.run_deck(deck, tmp_path / "w", "nodata", cell="c", step="s",
                     outputs=["never.txt"])


# ---------------------------------------------------------------- latch (seq_check)
def _latch(name: str, d: str, en: str, q: str, function: str) -> Cell:
    return Cell(name=name, family="x", kind="latch",
                pins=[Pin(d, "input"), Pin(en, "input"), Pin(q, "output")] + SUPPLY,
                function={q: function}, enable=en)


def test_transparent_vector():
    c = get_cell("ct_c2mos_x1")
    assert sim.transparent(c) == {"CLK": 1, "CLKB": 0}
    assert sim.transparent(get_cell("ct_csinv_x1")) == {}
    # the delay bench of a latch runs transparent
    side, sense = sim._sensitize(c, "A", "Z", "AN")
    assert side == {"CLK": 1, "CLKB": 0} and sense == "positive"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_seq_kit_latch_passes(tmp_path, corner):
    lat = _latch("sg13g2_dlhq_1", "D", "GATE", "Q", "D")
    r = sim.seq_check(sim.KIT_STDCELL_SPICE, lat, corner, tmp_path / "w")
    assert r.passed, r.table()
    assert [p.phase for p in r.points] == ["track", "hold"] * 2
    # hold checkpoints see the flipped data but the held value
    for p in r.points:
        if p.phase == "hold":
            assert p.inputs["D"] != p.expected["Q"]


def test_seq_wrong_function_fails(tmp_path):
    lat = _latch("sg13g2_dlhq_1", "D", "GATE", "Q", "~D")
    r = sim.seq_check(sim.KIT_STDCELL_SPICE, lat, "typ", tmp_path / "w")
    assert not r.passed and "FAIL" in r.table()


def test_seq_catches_a_gate_that_does_not_hold(tmp_path):
    # an AND gate passes A while B = 1 but forgets it when B falls: track ok, hold fails
    gate = _latch("sg13g2_and2_1", "A", "B", "X", "A")
    r = sim.seq_check(sim.KIT_STDCELL_SPICE, gate, "typ", tmp_path / "w")
    assert not r.passed
    assert all(all(p.ok.values()) for p in r.points if p.phase == "track")
    assert not all(all(p.ok.values()) for p in r.points if p.phase == "hold")


def test_seq_needs_a_latch(inv_netlist, tmp_path):
    with pytest.raises(sim.SimError, match="not a latch"):
        sim.seq_check(inv_netlist, inv_cell(), "typ", tmp_path / "w")


def test_input_states_exhaustive_then_walking():
    """Up to 14 inputs every state; ct_tgmux8_x1 (22): every select code
    (complementary) x all-0, all-1, walking one and walking zero on the data,
    so each data input is seen alone at both levels under every code."""
    from creeptune.cells import get_cell
    m4 = get_cell("ct_tgmux4_x1")
    assert len(list(sim.input_states(m4, m4.inputs))) == 2 ** 12
    assert len(sim.logic_vectors(m4)) == 2 ** 12 // 4
    m8 = get_cell("ct_tgmux8_x1")
    vs = sim.logic_vectors(m8)
    data = [i for i in m8.inputs if i not in m8.static]
    assert len(data) == 16 and len(vs) == 8 * (2 + 2 * 16)
    for code in range(8):
        sel = {f"S{b}": (code >> b) & 1 for b in range(3)}
        mine = [v for v in vs if all(v[s] == x and v[s + "B"] == 1 - x for s, x in sel.items())]
        assert len(mine) == 34
        for d in data:  # alone high and alone low
            assert any(v[d] == 1 and sum(v[x] for x in data) == 1 for v in mine)
            assert any(v[d] == 0 and sum(v[x] for x in data) == 15 for v in mine)


def test_operating_point_not_found_is_retried_once(tmp_path, monkeypatch):
    """A run whose operating point ngspice did not find runs once more with
    OP_RETRY_OPTION (same deck otherwise); a second failure is an error."""
    decks = []

    def fake(retry_converges):
        def run(cmd, cwd, **kw):
            deck = (Path(cwd) / cmd[-1]).read_text()
            decks.append(deck)
            ok = retry_converges and ".option noopiter" in deck
            (Path(cwd) / "out.txt").write_text("time v(z)\n0 1\n")
            log = "done\n" if ok else ("Error: The operating point could not be "
                                       "simulated successfully.\n")
            return type("P", (), {"returncode": 0, "stdout": log, "stderr": ""})()
        return run
    monkeypatch.setattr(sim.subprocess, "run", fake(True))
    deck = "* title\nV1 a 0 1\n.end\n"
    sim.run_deck(deck, tmp_path, "d", cell="c", step="s", outputs=["out.txt"])
    assert decks == [deck, "* title\n.option noopiter\nV1 a 0 1\n.end\n"]
    decks.clear()  # the retry fails too: the error, after one retry
    monkeypatch.setattr(sim.subprocess, "run", fake(False))
    with pytest.raises(sim.SimError, match="operating point"):
        sim.run_deck(deck, tmp_path, "d", cell="c", step="s", outputs=["out.txt"])
    assert len(decks) == 2


def test_other_fatal_messages_are_not_retried(tmp_path, monkeypatch):
    calls = []

    def fake(cmd, cwd, **kw):
        calls.append(cmd)
        (Path(cwd) / "out.txt").write_text("time v(z)\n0 1\n")
        return type("P", (), {"returncode": 0, "stdout": "Error: unknown subckt x\n",
                              "stderr": ""})()
    monkeypatch.setattr(sim.subprocess, "run", fake)
    with pytest.raises(sim.SimError, match="unknown subckt"):
        sim.run_deck("* t\n.end\n", tmp_path, "d", cell="c", step="s", outputs=["out.txt"])
    assert len(calls) == 1
