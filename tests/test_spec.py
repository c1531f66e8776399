"""The quiet targets (creeptune.spec), the not-met list (creeptune.unmet) and the
kit comparison's bookkeeping, on synthetic metric dicts (no simulation).

Kit numbers: tests/cases/quiet_kit_metrics.json (synthetic, chosen so that each
limit is easy to compute by hand)."""
import json
import math
from pathlib import Path

import pytest

from creeptune import spec, unmet

CASES = Path(__file__).parent / "cases"
KITS = {k: v for k, v in json.loads((CASES / "quiet_kit_metrics.json").read_text()).items()
        if not k.startswith("_")}
SD1, SD2, SD3 = spec.HOLDFIX.kit_cells
EPS = 0.01


def m(delay, energy, vdd, vss):
    return {"delay_ps": delay, "tpd_rise_ps": delay, "tpd_fall_ps": delay, "trans_ps": 40.0,
            "energy_fJ": energy, "ipeak_vdd_uA": vdd, "ipeak_vss_uA": vss,
            "ipeak_uA": max(vdd, vss), "didt_mA_per_ns": 1.0, "runtime_s": 1.0}


def dly200():
    """ct_dly200_x1 (10 fF; kit answer sd2) meeting every target.  Limits:
    typ: peak VDD max(0.25 x 200, 1.3*10*1.20/(2*200)) = 50.0 (kit-bound),
         VSS 0.25 x 240 = 60.0, energy 24.0;
    slow (delay 180): floor 1.3*10*1.08/(2*180) = 39.0 uA; VDD max(0.25 x 120, 39.0)
         = 39.0 (floor-bound), VSS 0.25 x 200 = 50.0 (kit-bound), energy 19.0;
    area 1.5 x 14.5152 = 21.7728."""
    return {"area_um2": 20.0,
            "typ_10fF": m(200.0, 20.0, 40.0, 40.0),
            "slow_10fF": m(180.0, 15.0, 30.0, 30.0)}


def rows_of(name, ours):
    return {(r.target, r.corner): r for r in spec.verdicts(name, ours, KITS)}


def row(name, ours, target, corner):
    return rows_of(name, ours)[(target, corner)]


# ------------------------------------------------------------------ names, loads
def test_holdfix_target():
    assert spec.holdfix_target("ct_dly200_x1") == (200.0, 10.0)
    assert spec.holdfix_target("ct_dly400_x2") == (400.0, 20.0)
    with pytest.raises(ValueError):
        spec.holdfix_target("ct_se2diff_x1")
    with pytest.raises(ValueError, match="no load"):
        spec.holdfix_target("ct_dly200_x4")


def test_groups():
    assert spec.is_holdfix("ct_dly800_x2") and not spec.is_holdfix("ct_csinv_x1")
    assert spec.is_buffer("ct_se2diff_x4") and spec.is_buffer("ct_diff2se_x1")
    assert not spec.is_buffer("ct_dly100_x1")
    with pytest.raises(ValueError):
        spec.verdicts("ct_csinv_x1", {}, KITS)


def test_supply_from_sim_corners():
    assert spec.supply_V("typ") == 1.20 and spec.supply_V("slow") == 1.08


# ------------------------------------------------------------------ kit answer
def test_answer_nearest():
    # typ 10 fF delays: sd1 160, sd2 230, sd3 420
    assert spec.kit_answer(100, KITS, "typ", 10.0)["kit_cell"] == SD1
    assert spec.kit_answer(200, KITS, "typ", 10.0)["kit_cell"] == SD2
    assert spec.kit_answer(400, KITS, "typ", 10.0)["kit_cell"] == SD3
    a = spec.kit_answer(200, KITS, "slow", 10.0)
    assert (a["kit_cell"], a["k"], a["delay_ps"]) == (SD2, 1, 360)  # chosen at typ


def test_answer_chosen_at_the_cells_load():
    # 210 ps: at 10 fF sd2 (230) is nearer than sd1 (160); at 20 fF sd1 (185) beats sd2 (255)
    assert spec.kit_answer(210, KITS, "typ", 10.0)["kit_cell"] == SD2
    assert spec.kit_answer(210, KITS, "typ", 20.0)["kit_cell"] == SD1
    # a report load keeps the cell's choice when asked to
    a = spec.kit_answer(210, KITS, "typ", 50.0, choose_at_fF=20.0)
    assert a["kit_cell"] == SD1 and a["delay_ps"] == 250


def test_answer_chain_beyond_sd3():
    # sd3 typ 10 fF = 420 ps: chain beyond 630 ps
    a = spec.kit_answer(630, KITS, "typ", 10.0)
    assert (a["kit_cell"], a["k"]) == (SD3, 1)
    a = spec.kit_answer(631, KITS, "typ", 10.0)
    assert (a["kit_cell"], a["k"]) == (SD3, 2)
    a = spec.kit_answer(800, KITS, "slow", 10.0)
    one = KITS[SD3]["slow_10fF"]
    assert a["k"] == 2 and a["name"] == f"2 x {SD3}"
    assert a["delay_ps"] == pytest.approx(2 * one["delay_ps"])
    assert a["energy_fJ"] == pytest.approx(2 * one["energy_fJ"])
    assert a["area_um2"] == pytest.approx(2 * KITS[SD3]["area_um2"])
    assert a["ipeak_vdd_uA"] == one["ipeak_vdd_uA"] and a["ipeak_vss_uA"] == one["ipeak_vss_uA"]
    assert spec.kit_answer(1300, KITS, "typ", 10.0)["k"] == 3  # 1300 / 420 = 3.1
    # at 20 fF sd3 = 450 ps: 650 ps is not beyond 675
    assert spec.kit_answer(650, KITS, "typ", 20.0)["k"] == 1
    assert spec.kit_answer(650, KITS, "typ", 10.0)["k"] == 2


def test_chain_limits():
    # ct_dly800_x1: 2 x sd3; peak limit from one sd3, energy and area from two
    ours = {"area_um2": 40.0, "typ_10fF": m(800.0, 50.0, 30.0, 30.0),
            "slow_10fF": m(1000.0, 40.0, 20.0, 20.0)}
    r = rows_of("ct_dly800_x1", ours)
    assert r[("energy per transition", "typ")].limit == pytest.approx(2 * 30.0)
    assert r[("energy per transition", "slow")].limit == pytest.approx(2 * 24.0)
    assert r[("area", "-")].limit == pytest.approx(1.5 * 2 * 16.3296)
    assert r[("peak VDD", "typ")].limit == pytest.approx(0.25 * 160)
    assert r[("peak VSS", "slow")].limit == pytest.approx(0.25 * 84)
    assert "2 x 30.00 fJ" in r[("energy per transition", "typ")].arithmetic
    assert all(x.met for x in r.values())


# ------------------------------------------------------------------ hold-fix targets
def test_all_met_and_rows():
    r = spec.verdicts("ct_dly200_x1", dly200(), KITS)
    assert all(x.met for x in r)
    assert [(x.target, x.corner) for x in r] == [
        ("delay >= N - 5 %", "typ"), ("delay <= N + 5 %", "typ"),
        ("peak VDD", "typ"), ("peak VSS", "typ"), ("energy per transition", "typ"),
        ("peak VDD", "slow"), ("peak VSS", "slow"), ("energy per transition", "slow"),
        ("area", "-")]
    assert all(len(x) == 8 for x in r)


@pytest.mark.parametrize("delay,target,met", [
    (210.0 - EPS, "delay <= N + 5 %", True), (210.0 + EPS, "delay <= N + 5 %", False),
    (190.0 + EPS, "delay >= N - 5 %", True), (190.0 - EPS, "delay >= N - 5 %", False)])
def test_delay_both_sides(delay, target, met):
    o = dly200()
    o["typ_10fF"]["delay_ps"] = delay
    r = rows_of("ct_dly200_x1", o)
    assert r[(target, "typ")].met is met
    other = "delay >= N - 5 %" if target.startswith("delay <=") else "delay <= N + 5 %"
    assert r[(other, "typ")].met  # the other side is not touched


@pytest.mark.parametrize("rail,field,limit", [("VDD", "ipeak_vdd_uA", 50.0),
                                              ("VSS", "ipeak_vss_uA", 60.0)])
@pytest.mark.parametrize("side", [-EPS, EPS])
def test_peak_each_rail_kit_bound(rail, field, limit, side):
    o = dly200()
    o["typ_10fF"][field] = limit + side
    r = rows_of("ct_dly200_x1", o)
    assert r[(f"peak {rail}", "typ")].limit == pytest.approx(limit)
    assert r[(f"peak {rail}", "typ")].met is (side < 0)
    other = "VSS" if rail == "VDD" else "VDD"
    assert r[(f"peak {other}", "typ")].met


@pytest.mark.parametrize("side", [-EPS, EPS])
def test_peak_floor_bound(side):
    # slow VDD: kit-bound 0.25 x 120 = 30.0 < floor 1.3*10*1.08/(2*180) = 39.0
    o = dly200()
    o["slow_10fF"]["ipeak_vdd_uA"] = 39.0 + side
    x = row("ct_dly200_x1", o, "peak VDD", "slow")
    assert x.limit == pytest.approx(39.0)
    assert x.met is (side < 0)
    assert "1.3 x 10 fF x 1.08 V / (2 x 180.0 ps) = 39.0 uA" in x.arithmetic
    assert f"0.25 x 120.0 uA ({SD2} VDD) = 30.0 uA" in x.arithmetic
    assert x.arithmetic.endswith("limit 39.0 uA")
    # the same corner, the other rail: kit-bound (0.25 x 200 = 50.0 > 39.0)
    y = row("ct_dly200_x1", o, "peak VSS", "slow")
    assert y.limit == pytest.approx(50.0) and y.met


def test_floor_follows_own_delay_and_load():
    o = dly200()
    o["slow_10fF"]["delay_ps"] = 90.0  # floor doubles to 78.0 uA
    assert row("ct_dly200_x1", o, "peak VDD", "slow").limit == pytest.approx(78.0)
    # kit-bound at typ, the example's arithmetic
    x = row("ct_dly200_x1", dly200(), "peak VDD", "typ")
    assert x.arithmetic == (f"at 10 fF: 1.3 x 10 fF x 1.20 V / (2 x 200.0 ps) = 39.0 uA; "
                            f"0.25 x 200.0 uA ({SD2} VDD) = 50.0 uA; limit 50.0 uA")
    # x2 cell: 20 fF
    o2 = {"area_um2": 20.0, "typ_20fF": m(400.0, 30.0, 10.0, 10.0),
          "slow_20fF": m(500.0, 25.0, 10.0, 10.0)}
    x = row("ct_dly400_x2", o2, "peak VDD", "slow")
    assert x.limit == pytest.approx(max(0.25 * 88, 1.3 * 20 * 1.08 / (2 * 500) * 1e3))


@pytest.mark.parametrize("corner,limit", [("typ", 24.0), ("slow", 19.0)])
@pytest.mark.parametrize("side", [-EPS, EPS])
def test_energy(corner, limit, side):
    o = dly200()
    o[f"{corner}_10fF"]["energy_fJ"] = limit + side
    x = row("ct_dly200_x1", o, "energy per transition", corner)
    assert x.limit == pytest.approx(limit) and x.met is (side < 0)


@pytest.mark.parametrize("side", [-EPS, EPS])
def test_area(side):
    o = dly200()
    o["area_um2"] = 1.5 * 14.5152 + side
    x = row("ct_dly200_x1", o, "area", "-")
    assert x.limit == pytest.approx(21.7728) and x.met is (side < 0)


# ------------------------------------------------------------------ buffers
def buf(delay, vdd, vss):
    return {"area_um2": 10.0, "typ_10fF": m(delay, 10.0, vdd, vss),
            "slow_10fF": m(1.6 * delay, 8.0, 0.5 * vdd, 0.5 * vss)}


def test_buffer_kit_choice():
    assert spec.buffer_answer("ct_se2diff_x1", buf(84, 1, 1), KITS) == "sg13g2_buf_2"
    assert spec.buffer_answer("ct_se2diff_x1", buf(85, 1, 1), KITS) == "sg13g2_buf_4"
    assert spec.buffer_answer("ct_se2diff_x1", buf(10, 1, 1), KITS) == "sg13g2_buf_1"


@pytest.mark.parametrize("rail", ["vdd", "vss"])
@pytest.mark.parametrize("side", [-EPS, EPS])
def test_buffer_peak(rail, side):
    # buf_4 typ max(430, 490) = 490 -> limit 245.0
    v = 245.0 + side
    o = buf(86, v if rail == "vdd" else 100.0, v if rail == "vss" else 100.0)
    x = row("ct_diff2se_x1", o, "peak max(VDD, VSS)", "typ")
    assert x.limit == pytest.approx(245.0) and x.met is (side < 0)
    assert "0.5 x 490.0 uA (sg13g2_buf_4) = 245.0 uA" in x.arithmetic


# ------------------------------------------------------------------ no verdict
@pytest.mark.parametrize("damage", ["no_corner", "nan_vss", "no_area", "none", "str"])
def test_missing_verdict_raises(damage):
    o = dly200()
    if damage == "no_corner":
        del o["slow_10fF"]
    elif damage == "nan_vss":
        o["typ_10fF"]["ipeak_vss_uA"] = math.nan
    elif damage == "no_area":
        del o["area_um2"]
    elif damage == "none":
        o["typ_10fF"]["energy_fJ"] = None
    else:
        o["typ_10fF"]["delay_ps"] = "n/a"
    with pytest.raises(spec.NoVerdict) as e:
        spec.verdicts("ct_dly200_x1", o, KITS)
    assert e.value.cell == "ct_dly200_x1" and e.value.step == "kit-compare"
    assert str(e.value).startswith("ct_dly200_x1: kit-compare: no verdict")


def test_missing_kit_measurement_names_our_cell():
    kits = json.loads(json.dumps(KITS))
    del kits[SD2]["slow_10fF"]
    with pytest.raises(spec.NoVerdict, match=f"ct_dly200_x1: kit-compare: .*{SD2}"):
        spec.verdicts("ct_dly200_x1", dly200(), kits)
    kits = json.loads(json.dumps(KITS))
    kits[SD3]["typ_10fF"]["delay_ps"] = math.inf
    with pytest.raises(spec.NoVerdict, match=SD3):
        spec.verdicts("ct_dly200_x1", dly200(), kits)
    kits = {k: v for k, v in KITS.items() if k != "sg13g2_buf_8"}
    with pytest.raises(spec.NoVerdict, match="ct_se2diff_x1: kit-compare: .*sg13g2_buf_8"):
        spec.verdicts("ct_se2diff_x1", buf(84, 1, 1), kits)


def test_missing_buffer_corner():
    o = buf(84, 1, 1)
    o["slow_10fF"]["ipeak_vdd_uA"] = math.nan
    with pytest.raises(spec.NoVerdict, match="ct_se2diff_x2"):
        spec.verdicts("ct_se2diff_x2", o, KITS)


# ------------------------------------------------------------------ the not-met list
# a CI measurement one second past the budget (the spec's own value is met)
CI_MISS = spec.CIBudget(measured_s=3601.0, provenance="`.ci/run` on a clean clone of abc1234, "
                        "`taskset -c 0,1`, empty HOME")


def test_unmet_list(tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "CI", CI_MISS)
    bad200 = dly200()
    bad200["typ_10fF"]["ipeak_vss_uA"] = 61.0
    bad200["area_um2"] = 30.0
    bad_buf = buf(86, 300.0, 100.0)  # typ 300 > 245; slow 150 > 0.5 x 280 = 140
    rows = (spec.verdicts("ct_dly200_x1", bad200, KITS)
            + spec.verdicts("ct_dly200_x2", {"area_um2": 20.0, "typ_20fF": m(200, 20, 40, 40),
                                             "slow_20fF": m(260, 15, 30, 30)}, KITS)
            + spec.verdicts("ct_se2diff_x1", bad_buf, KITS))
    failing = [r for r in rows if not r.met]
    assert [(r.cell, r.target, r.corner) for r in failing] == [
        ("ct_dly200_x1", "peak VSS", "typ"), ("ct_dly200_x1", "area", "-"),
        ("ct_se2diff_x1", "peak max(VDD, VSS)", "typ"),
        ("ct_se2diff_x1", "peak max(VDD, VSS)", "slow")]
    ci = spec.ci_verdict()
    assert (ci.cell, ci.measured, ci.limit, ci.unit, ci.met) == \
        ("CI", 3601.0, 3600.0, "s", False)  # one second past the budget: a miss
    assert spec.CI.provenance in ci.arithmetic and "taskset -c 0,1" in ci.arithmetic
    assert spec.unmet(rows) == failing + [ci]

    bad = unmet.write(rows, len(rows), tmp_path, "test")
    assert bad == failing + [ci]
    md = (tmp_path / "unmet.md").read_text()
    lines = md.splitlines()
    head = lines.index("| cell | target | corner | measured | limit | arithmetic of the limit |")
    end = lines.index("", head)  # the targets table ends at the first blank line
    body = lines[head + 2:end]
    assert all(l.startswith("| ") for l in body)
    assert len(body) == len(failing) + 1
    assert body[-1].startswith(f"| CI | CI budget (2 cores) | - | {spec.CI.measured_s:.0f} s "
                               "| 3600 s |")
    assert "| ct_dly200_x1 | peak VSS | typ | 61.0 uA | 60.0 uA |" in body[0]
    # after the CI row: every NotBuilt row of the spec, in its own table
    nb = lines[lines.index("| part | status | reason | issue |") + 2:]
    nb = nb[:nb.index("")] if "" in nb else nb
    assert nb == ["| " + " | ".join(x.replace("|", "\\|") for x in b) + " |"
                  for b in spec.NOT_BUILT]
    assert lines.index("| part | status | reason | issue |") > end
    js = json.loads((tmp_path / "unmet.json").read_text())
    assert [r["cell"] for r in js["rows"]] == ["ct_dly200_x1"] * 2 + ["ct_se2diff_x1"] * 2 + ["CI"]
    assert js["rows"][0]["arithmetic"] == failing[0].arithmetic
    assert [spec.NotBuilt(**b) for b in js["not_built"]] == list(spec.NOT_BUILT)


def test_unmet_all_met_keeps_ci_row(monkeypatch):
    """Every target met: the list holds the CI row while it misses (one second
    past the budget), nothing once it is met (at the budget)."""
    rows = spec.verdicts("ct_dly200_x1", dly200(), KITS)
    monkeypatch.setattr(spec, "CI", CI_MISS)
    assert spec.unmet(rows) == [spec.ci_verdict()]
    monkeypatch.setattr(spec, "CI", spec.CIBudget(measured_s=3600.0))
    assert spec.unmet(rows) == []
    monkeypatch.undo()  # the spec's own measurement: listed exactly when it misses
    assert spec.unmet(rows) == ([] if spec.CI.measured_s <= spec.CI.limit_s
                                else [spec.ci_verdict()])


# ------------------------------------------------------------------ kit comparison bookkeeping
def _plan():
    hold, bufs = ["ct_dly200_x1"], ["ct_se2diff_x1"]
    kit = list(spec.HOLDFIX.kit_cells) + list(spec.BUFFER.kit_cells)
    runs = {"ct_dly200_x1": [(c, l) for c in ("typ", "slow") for l in (10.0, 2.0, 50.0)],
            "ct_se2diff_x1": [(c, 10.0) for c in ("typ", "slow")]}
    for k in kit:
        runs[k] = [(c, float(l[len(c) + 1:-2])) for c in ("typ", "slow")
                   for l in KITS[k] if l.startswith(c)]
    return {"holdfix": hold, "buffer": bufs, "stage": [], "corners": ("typ", "slow"),
            "runs": runs, "kit": kit}


def _data():
    d = json.loads(json.dumps(KITS))
    d["ct_dly200_x1"] = dly200()
    d["ct_dly200_x1"]["typ_2fF"] = m(190.0, 18.0, 38.0, 38.0)
    d["ct_dly200_x1"]["slow_2fF"] = m(170.0, 14.0, 28.0, 28.0)
    d["ct_dly200_x1"]["typ_50fF"] = m(260.0, 40.0, 60.0, 60.0)
    d["ct_dly200_x1"]["slow_50fF"] = m(240.0, 33.0, 45.0, 45.0)
    d["ct_se2diff_x1"] = buf(84, 100.0, 100.0)
    return d


def test_judge_collects_missing_verdicts():
    from creeptune import kitcompare
    d = _data()
    rows, answers, errors = kitcompare.judge(_plan(), d)
    assert not errors and all(r.met for r in rows)
    assert answers["ct_dly200_x1"]["typ"]["kit_cell"] == SD2
    del d["ct_dly200_x1"]["slow_10fF"]
    rows, _, errors = kitcompare.judge(_plan(), d)
    assert len(errors) == 1 and errors[0].startswith("ct_dly200_x1: kit-compare: no verdict")
    assert all(r.cell == "ct_se2diff_x1" for r in rows)


def test_test_mode_leaves_committed_report(tmp_path, monkeypatch):
    from creeptune import flow, kitcompare
    monkeypatch.setattr(kitcompare, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "ROOT", tmp_path / "root")
    p, d = _plan(), _data()
    rows, answers, _ = kitcompare.judge(p, d)
    kitcompare.write_outputs(p, d, answers, rows, 1.0, "test")
    rep = tmp_path / "build" / "reports"
    assert (rep / "kit_compare.md").exists() and (rep / "png" / "peak_vs_kit.png").exists()
    assert not (tmp_path / "root").exists()
    md = (rep / "kit_compare.md").read_text()
    assert "| ct_dly200_x1 | typ | 190 (210) | 200 (230) | - | 260 (320) |" in md
    kitcompare.write_outputs(p, d, answers, rows, 1.0, "full")
    assert (tmp_path / "root" / "reports" / "kit_compare.md").exists()


def test_missing_netlist_is_an_error(tmp_path, monkeypatch):
    from creeptune import flow, kitcompare
    from creeptune.cells import all_cells
    monkeypatch.setattr(flow, "pex_netlist", lambda c: tmp_path / f"{c.name}.spice")
    p = {"holdfix": ["ct_dly200_x1"], "buffer": [], "stage": [], "corners": ("typ",),
         "runs": {"ct_dly200_x1": [("typ", 10.0)]}, "kit": []}
    data, _, errors = kitcompare.measure(p, all_cells(), 1, 0.0)
    assert errors == [f"ct_dly200_x1: kit-compare: no extracted netlist "
                      f"{tmp_path / 'ct_dly200_x1.spice'} (run the pex step)"]
    assert "ct_dly200_x1" not in data
    unmet.write_error(errors, tmp_path, "test")
    assert "NO LIST" in (tmp_path / "unmet.md").read_text()
    assert json.loads((tmp_path / "unmet.json").read_text())["error"] == errors


def test_step_fails_without_verdict(tmp_path, monkeypatch, capsys):
    from creeptune import flow, kitcompare
    monkeypatch.setattr(kitcompare, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path / "root")
    d = _data()
    del d["ct_dly200_x1"]["typ_10fF"]

    def fake_measure(p, lib, jobs, t0):
        return d, {}, ["ct_dly400_x2: kit-compare: no extracted netlist x.spice (run the pex step)"]
    monkeypatch.setattr(kitcompare, "measure", fake_measure)
    monkeypatch.setattr(kitcompare, "plan", lambda test, lib: _plan())
    assert kitcompare.main(["--test", "--jobs", "1"]) == 1
    err = capsys.readouterr().err
    assert "ct_dly400_x2: kit-compare: no extracted netlist" in err
    assert "ct_dly200_x1: kit-compare: no verdict" in err
    assert "NO LIST" in (tmp_path / "reports" / "unmet.md").read_text()
    assert not (tmp_path / "reports" / "kit_compare.md").exists()
    assert not (tmp_path / "root").exists()
    assert unmet.main() == 1


def test_step_passes_with_rows_listed(tmp_path, monkeypatch):
    """Targets missed and the spec's NotBuilt rows listed: the step and the
    printing of the list both exit 0; the list carries every row."""
    from creeptune import flow, kitcompare
    monkeypatch.setattr(kitcompare, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path / "root")
    d = _data()
    d["ct_dly200_x1"]["area_um2"] = 30.0  # one target not met
    monkeypatch.setattr(kitcompare, "measure", lambda p, lib, jobs, t0: (d, {}, []))
    monkeypatch.setattr(kitcompare, "plan", lambda test, lib: _plan())
    assert kitcompare.main(["--test", "--jobs", "1"]) == 0
    md = (tmp_path / "reports" / "unmet.md").read_text()
    assert "| ct_dly200_x1 | area | - | 30.00 um2 |" in md
    ci = not spec.ci_verdict().met
    assert ("| CI | CI budget (2 cores) |" in md) is ci
    for b in spec.NOT_BUILT:
        assert f"| {b.part} | {b.status} |" in md
    assert md.splitlines()[2].startswith(f"{1 + ci + len(spec.NOT_BUILT)} row(s): 1 of ")
    assert unmet.main() == 0


def test_report_delay_taken_from_the_sim_step_only_when_current(tmp_path, monkeypatch):
    """The kit comparison takes the sim step's report-arc run of our cell at
    10 fF (the same bench) only when it is newer than the extracted netlist
    and of the same arc and load; else it simulates."""
    import os
    from creeptune import flow, kitcompare
    from creeptune.cells import all_cells
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    c = all_cells()["ct_dly200_x1"]
    net = flow.pex_netlist(c)
    net.parent.mkdir(parents=True)
    net.write_text("* netlist\n")
    d = {"inp": "A", "out": "Z", "load_fF": 10.0, "tpd_rise_ps": 190.0, "tpd_fall_ps": 210.0,
         "trans_rise_ps": 50.0, "trans_fall_ps": 60.0, "energy_rise_fJ": 20.0,
         "energy_fall_fJ": 10.0, "ipeak_vdd_uA": 40.0, "ipeak_vss_uA": 45.0,
         "didt_vdd_mA_per_ns": 1.0, "didt_vss_mA_per_ns": 2.0}
    flow.save("sim", c.name, {"ok": True, "typ": {"passed": True, "delay": d}})
    res = flow.result_path("sim", c.name)
    os.utime(net, (1000, 1000))
    os.utime(res, (1001, 1001))
    assert flow.report_delay(c, "typ") == d and flow.report_delay(c, "slow") is None
    os.utime(net, (1002, 1002))  # the netlist is newer: the saved run is stale
    assert flow.report_delay(c, "typ") is None
    os.utime(res, (1003, 1003))
    assert flow.report_delay(c, "typ") == d
    flow.save("sim", c.name, {"ok": True, "typ": {"delay": {**d, "load_fF": 20.0}}})
    assert flow.report_delay(c, "typ") is None  # another load: not the same bench
    flow.save("sim", c.name, {"ok": True, "typ": {"delay": d}})

    def no_sim(*a, **k):
        raise AssertionError("simulated although the sim step's run was there")
    monkeypatch.setattr(kitcompare, "run_one", no_sim)
    monkeypatch.setattr(kitcompare, "gds_area", lambda g, n: 26.6)
    monkeypatch.setattr(flow, "gds", lambda n: net)
    p = {"holdfix": [c.name], "buffer": [], "stage": [], "corners": ("typ",),
         "runs": {c.name: [("typ", 10.0)]}, "kit": []}
    data, _, errors = kitcompare.measure(p, all_cells(), 1, 0.0)
    assert not errors and data[c.name]["typ_10fF"]["delay_ps"] == 200.0
    assert data[c.name]["typ_10fF"]["energy_fJ"] == 15.0
