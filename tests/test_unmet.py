"""The not-met list's NotBuilt rows (creeptune.spec.NOT_BUILT) against the facts.

Where a part not built or a known fault can be recognised cheaply from the
committed files, a check below says whether it is still there, and
:func:`demand` ties the row to it: the row is listed iff the fault is there.
A row cannot outlive its fault (the test asks for its removal) nor leave while
the fault is there (the test asks for it back).  Each check has a case just
past its limit on planted inputs (temp files), both ways.

Rows without a cheap check (UNCHECKED) must stay listed; their fix lands with
a check of its own, which then joins CHECKS.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from creeptune import kit, sim, spec, template, unmet
from creeptune.cells import all_cells
from creeptune.views import liberty as L

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "views" / "lib").glob("*.lib"))
KIT_LEF = kit.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_LIB = kit.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

BICMOS = "BiCMOS push-pull stage (npn13G2)"
MONTE_CARLO = "Monte Carlo delay spread"
TEMPLATE_V2 = "Template v2: cells in the kit's rows"
MULTI_OUTPUT = "Liberty: multi-output internal power booked twice"
TG_PINCAP = "Liberty: TG mux data-pin capacitance"
SHUNT = "Liberty: leakage includes the shunt"
C2MOS_ARC = "Liberty: C2MOS CLK arc energy"
C2MOS_FALL = "Liberty: C2MOS CLK-fall energy"
LIMITS = "Liberty: limits contradict the tables"
UNITS = "Liberty: fF units"

# no cheap check from the committed files: listed until the fix lands with one
UNCHECKED = (MULTI_OUTPUT, C2MOS_ARC)


def demand(part: str, fault, rows=spec.NOT_BUILT) -> str | None:
    """None when the row and the fact agree; otherwise what the list must do.
    ``fault``: a description of the fault (truthy) or nothing (it is gone)."""
    listed = part in {r.part for r in rows}
    if fault and not listed:
        return (f"{part}: still not built or faulty ({fault}) but the row is not "
                f"listed: put it back in spec.NOT_BUILT")
    if listed and not fault:
        return (f"{part}: built or fixed by this check: remove the row from "
                f"spec.NOT_BUILT (its work landed and its check passes)")
    return None


# ------------------------------------------------------------------ checks
def _texts(paths) -> dict[str, str]:
    return {str(p): Path(p).read_text(errors="replace") for p in paths}


NPN = re.compile(r"\bnpn13G2\b")


def bicmos_missing(paths) -> str:
    """Not built while no cell source or CDL names the kit's npn13G2."""
    used = [p for p, t in _texts(paths).items() if NPN.search(t)]
    return "" if used else f"npn13G2 in none of {len(list(paths))} cell sources / CDL files"


def bicmos_paths() -> list[Path]:
    return sorted((ROOT / "creeptune" / "cells").glob("*.py")) + \
        sorted((ROOT / "views" / "cdl").glob("*.cdl"))


MC_SECTION = re.compile(r"\bmos_(?:tt|ss|ff|sf|fs)_(?:mismatch|stat)\b")


def monte_carlo_missing(paths) -> str:
    """Not built while no step (creeptune's Python, the Makefile) names one of
    the kit's mismatch or statistical model sections (mos_tt_mismatch, ...)."""
    used = [p for p, t in _texts(paths).items() if MC_SECTION.search(t)]
    return "" if used else "no mos_<corner>_mismatch / _stat section in any step"


def monte_carlo_paths() -> list[Path]:
    spec_py = ROOT / "creeptune" / "spec.py"  # the row's own reason names the section
    return [p for p in sorted((ROOT / "creeptune").rglob("*.py")) if p != spec_py] + \
        [ROOT / "Makefile"]


def kit_core_site() -> tuple[float, float]:
    m = re.search(r"^SITE\s+CoreSite\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                  KIT_LEF.read_text(), re.M | re.S)
    assert m, f"no SITE CoreSite SIZE in {KIT_LEF}"
    return float(m.group(1)), float(m.group(2))


def template_v2_missing(templates: dict, cells: dict) -> str:
    """Not built while a cell is drawn on a template (``templates``: name ->
    Template) whose site is not the kit's CoreSite (today: the v1 cells)."""
    w, h = kit_core_site()
    off = sorted(n for n, c in cells.items()
                 if not math.isclose(templates[c.template].HEIGHT, h, abs_tol=1e-6)
                 or not math.isclose(templates[c.template].SITE_W, w, abs_tol=1e-6))
    if not off:
        return ""
    return f"{len(off)} cells ({off[0]}, ...) not on a {w:g} x {h:g} um site"


_UNIT = re.compile(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)")


def _cap_unit(text: str):
    m = _UNIT.search(text)
    return (float(m.group(1)), m.group(2).lower()) if m else None


def units_fault(paths) -> str:
    """A fault while some library's capacitive_load_unit is not the kit's."""
    k = _cap_unit(KIT_LIB.read_text()[:20000])
    assert k == (1.0, "pf"), f"kit capacitive_load_unit {k} (expected (1, pf))"
    bad = [f"{Path(p).name} {u}" for p, t in _texts(paths).items() if (u := _cap_unit(t)) != k]
    return "; ".join(bad)


def _libs(paths):
    return [(Path(p).name, L.parse(Path(p).read_text())) for p in paths]


def _cells(lib):
    return {c["args"][0]: c for c in L.find(lib, "cell")}


def _pins(cell):
    return {p["args"][0]: p for p in L.find(cell, "pin")}


def _table(lib, g):
    """(index_1, index_2, values) of a table group, indices from its template if absent."""
    if "index_1" not in g["attrs"]:
        t = (L.find(lib, "lu_table_template", g["args"][0])
             + L.find(lib, "power_lut_template", g["args"][0]))
        g = {"attrs": {**t[0]["attrs"], **g["attrs"]}}
    return L.table(g)


def _upto(axis: list[float], lim: float) -> list[float]:
    """The axis points allowed by a limit, and the limit itself off the grid
    (interpolated, or extrapolated beyond the table, as STA does)."""
    pts = [x for x in axis if x <= lim]
    if math.isfinite(lim) and lim not in axis:
        pts.append(lim)
    return pts


def limit_contradictions(lib) -> list[str]:
    """Where a library's limits contradict its own tables: no
    default_max_capacitance, or an output transition inside the allowed range
    (input slew <= the related pin's max_transition, load <= the output's
    max_capacitance) above the output's max_transition or above the smallest
    max_transition of the library's inputs (the output drives them)."""
    a = lib["attrs"]
    out = [] if "default_max_capacitance" in a else ["no default_max_capacitance"]
    inf = math.inf
    dmt = float(a.get("default_max_transition", inf))
    dmc = float(a.get("default_max_capacitance", inf))
    cells = _cells(lib)
    in_min = min((float(p["attrs"].get("max_transition", dmt))
                  for c in cells.values() for p in _pins(c).values()
                  if p["attrs"].get("direction") == "input"), default=dmt)
    for cn, c in cells.items():
        pins = _pins(c)
        for pn, p in pins.items():
            if p["attrs"].get("direction") != "output":
                continue
            tmax = min(float(p["attrs"].get("max_transition", dmt)), in_min)
            cmax = float(p["attrs"].get("max_capacitance", dmc))
            for t in L.find(p, "timing"):
                rel = pins.get(t["attrs"].get("related_pin", ""))
                smax = float(rel["attrs"].get("max_transition", dmt)) if rel else dmt
                for g in t["groups"]:
                    if g["name"] not in ("rise_transition", "fall_transition"):
                        continue
                    i1, i2, v = _table(lib, g)
                    worst = max(L.bilinear(i1, i2, v, x, y)
                                for x in _upto(i1, smax) for y in _upto(i2, cmax))
                    if worst > tmax:
                        out.append(f"{cn} {pn} {g['name']} ({t['attrs'].get('related_pin')}) "
                                   f"{worst:.4g} ns > max_transition {tmax:g} ns")
    return out


def limits_fault(paths) -> str:
    bad = [f"{n}: {len(x)} ({x[0]})" for n, lib in _libs(paths)
           if (x := limit_contradictions(lib))]
    return "; ".join(bad)


TG_SPREAD = 1.25  # max / min data-pin capacitance of one TG mux; by symmetry ~1
_DATA_PIN = re.compile(r"^D\d+N?$")


def tg_pincap_fault(paths) -> str:
    """A fault while the data pins of a ct_tgmux* cell differ by more than TG_SPREAD."""
    bad = []
    for n, lib in _libs(paths):
        for cn, c in _cells(lib).items():
            if not cn.startswith("ct_tgmux"):
                continue
            caps = {pn: float(p["attrs"]["capacitance"]) for pn, p in _pins(c).items()
                    if _DATA_PIN.match(pn) and p["attrs"].get("direction") == "input"}
            assert caps, f"{n} {cn}: no data pins"
            hi, lo = max(caps, key=caps.get), min(caps, key=caps.get)
            if caps[hi] > TG_SPREAD * caps[lo]:
                bad.append(f"{n} {cn} {hi} {caps[hi]:g} fF vs {lo} {caps[lo]:g} fF")
    return "; ".join(bad)


def c2mos_fall_fault(paths) -> str:
    """A fault while a latch's enable pin carries no internal_power with fall_power."""
    bad = []
    for n, lib in _libs(paths):
        for cn, c in _cells(lib).items():
            for la in L.find(c, "latch"):
                en = la["attrs"]["enable"].strip().lstrip("!")
                p = _pins(c)[en]
                if not any(L.find(ip, "fall_power") for ip in L.find(p, "internal_power")):
                    bad.append(f"{n} {cn} {en}")
    return "; ".join(sorted(set(bad)))


_RSHUNT = re.compile(r"^[ \t]*\.options?\b[^\n]*\brshunt\s*=[^\n]*", re.I | re.M)


def shunt_fault(deck: str) -> str:
    """A fault while the leakage deck sets ngspice's rshunt."""
    m = _RSHUNT.search(deck)
    return m.group(0).strip() if m else ""


class _Deck(Exception):
    pass


def leakage_deck(tmp_path: Path, monkeypatch, name: str = "ct_tgmux2_x1") -> str:
    """The deck the Liberty leakage bench (views.liberty._leakage) hands to
    ngspice, captured at sim.run_deck (not run)."""
    c = all_cells()[name]
    net = tmp_path / f"{name}.spice"
    net.write_text(f".subckt {name} {' '.join(p.name for p in c.pins)}\n.ends {name}\n")
    decks = []

    def capture(deck, *a, **k):
        decks.append(deck)
        raise _Deck

    monkeypatch.setattr(sim, "run_deck", capture)
    with pytest.raises(_Deck):
        L._leakage(c, net, "typ", tmp_path / "leak")
    assert len(decks) == 1
    return decks[0]


# part -> the fact on the committed files (a description, "" when gone);
# the shunt check needs tmp_path and monkeypatch (the deck is captured)
CHECKS = {
    BICMOS: lambda **_: bicmos_missing(bicmos_paths()),
    MONTE_CARLO: lambda **_: monte_carlo_missing(monte_carlo_paths()),
    TEMPLATE_V2: lambda **_: template_v2_missing(template.TEMPLATES, all_cells()),
    TG_PINCAP: lambda **_: tg_pincap_fault(LIBS),
    SHUNT: lambda tmp_path, monkeypatch: shunt_fault(leakage_deck(tmp_path, monkeypatch)),
    C2MOS_FALL: lambda **_: c2mos_fall_fault(LIBS),
    LIMITS: lambda **_: limits_fault(LIBS),
    UNITS: lambda **_: units_fault(LIBS),
}


# ------------------------------------------------------------------ the rows
def test_rows_are_well_formed():
    parts = [r.part for r in spec.NOT_BUILT]
    assert len(parts) == len(set(parts))
    for r in spec.NOT_BUILT:
        assert r.status in (spec.NOT_BUILT_STATUS, spec.KNOWN_FAULT), r
        assert r.part.strip() and r.reason.strip() and r.issue.strip(), r
    # one markdown table row of four cells each (a pipe in the text escaped)
    md = unmet.markdown([], 0, "test")
    for r in spec.NOT_BUILT:
        line = next(l for l in md.splitlines() if l.startswith(f"| {r.part} |"))
        cells = re.split(r"(?<!\\)\|", line)[1:-1]
        assert [c.strip().replace("\\|", "|") for c in cells] == list(r)


def test_every_row_has_a_check_or_stays():
    parts = {r.part for r in spec.NOT_BUILT}
    assert parts <= set(CHECKS) | set(UNCHECKED), parts - set(CHECKS) - set(UNCHECKED)
    assert not set(CHECKS) & set(UNCHECKED)
    for p in UNCHECKED:
        assert p in parts, (f"{p}: left the list without a check showing the fix: add "
                            f"the check to CHECKS with the fix")


@pytest.mark.parametrize("part", list(CHECKS))
def test_row_iff_fault(part, tmp_path, monkeypatch):
    assert demand(part, CHECKS[part](tmp_path=tmp_path, monkeypatch=monkeypatch)) is None


def _demands(part, fault):
    """(with the row listed, without it): what demand() says for this fact."""
    without = tuple(r for r in spec.NOT_BUILT if r.part != part)
    with_ = without + (spec.NotBuilt(part, spec.KNOWN_FAULT, "r", "0"),)
    return demand(part, fault, with_), demand(part, fault, without)


def assert_fixed(part, fault):
    listed, unlisted = _demands(part, fault)
    assert listed and "remove the row" in listed and unlisted is None


def assert_fault(part, fault):
    listed, unlisted = _demands(part, fault)
    assert listed is None and unlisted and "put it back" in unlisted


# ------------------------------------------------------------------ the list
NB = (spec.NotBuilt("part a", spec.NOT_BUILT_STATUS, "why a", "1"),
      spec.NotBuilt("part b", spec.KNOWN_FAULT, "why b", "2"),
      spec.NotBuilt("part c", spec.KNOWN_FAULT, "why c", "2, 3"))
EMPTY_LINE = "The list is empty: every target is met and the whole brief is built."


def _met_ci(monkeypatch, met: bool = True):
    """The CI row met (measured at the limit) or not (one second past it)."""
    monkeypatch.setattr(spec, "CI", spec.CIBudget(measured_s=spec.CI.limit_s + (not met)))
    assert spec.ci_verdict().met is met


def _header(md: str) -> str:
    return md.splitlines()[2]


def test_header_counts_every_row(tmp_path, monkeypatch):
    _met_ci(monkeypatch, met=False)
    ci = spec.ci_verdict()
    bad = unmet.write([ci._replace(cell="ct_x", met=False)], 9, tmp_path, "t", NB)
    md = (tmp_path / "unmet.md").read_text()
    assert bad == [ci._replace(cell="ct_x", met=False), ci]
    assert _header(md).startswith("5 row(s): 1 of 9 quiet targets not met, the CI budget not "
                                  "met, 1 part(s) of the brief not built, 2 known fault(s).")
    lines = md.splitlines()
    i = lines.index("| part | status | reason | issue |")
    assert lines[i + 2:i + 5] == ["| part a | not built | why a | 1 |",
                                  "| part b | known fault | why b | 2 |",
                                  "| part c | known fault | why c | 2, 3 |"]
    assert i > lines.index(next(l for l in lines if l.startswith("| CI |")))
    assert "The list is empty only when every target is met and the whole brief is built" in md
    assert EMPTY_LINE not in md
    js = json.loads((tmp_path / "unmet.json").read_text())
    assert [tuple(b.values()) for b in js["not_built"]] == [tuple(b) for b in NB]


def test_the_spec_rows_are_written_by_default(tmp_path, monkeypatch):
    _met_ci(monkeypatch, met=False)
    unmet.write([], 0, tmp_path, "t")
    md = (tmp_path / "unmet.md").read_text()
    nnb = sum(r.status == spec.NOT_BUILT_STATUS for r in spec.NOT_BUILT)
    assert (f"{len(spec.NOT_BUILT) + 1} row(s): 0 of 0 quiet targets not met, the CI budget "
            f"not met, {nnb} part(s) of the brief not built, "
            f"{len(spec.NOT_BUILT) - nnb} known fault(s).") in _header(md)
    for r in spec.NOT_BUILT:
        assert f"| {r.part} | {r.status} |" in md


def test_empty_only_when_all_is_built(tmp_path, monkeypatch):
    _met_ci(monkeypatch)
    ok = spec.ci_verdict()._replace(cell="ct_x")
    # targets and CI met, one part not built: not empty
    unmet.write([ok], 1, tmp_path, "t", NB[:1])
    md = (tmp_path / "unmet.md").read_text()
    assert _header(md).startswith("1 row(s): 0 of 1 quiet targets not met, the CI budget met, "
                                  "1 part(s) of the brief not built, 0 known fault(s).")
    assert EMPTY_LINE not in md
    # one known fault: not empty
    unmet.write([ok], 1, tmp_path, "t", NB[1:2])
    assert EMPTY_LINE not in (tmp_path / "unmet.md").read_text()
    # nothing left: empty, and it says so
    unmet.write([ok], 1, tmp_path, "t", ())
    md = (tmp_path / "unmet.md").read_text()
    assert _header(md).startswith("0 row(s): 0 of 1 quiet targets not met, the CI budget met, "
                                  "0 part(s) of the brief not built, 0 known fault(s).")
    assert md.rstrip().endswith(EMPTY_LINE)


def test_printing_the_list_exits_0_with_rows_and_1_without_a_list(tmp_path, monkeypatch, capsys):
    from creeptune import flow
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    rep = tmp_path / "reports"
    assert unmet.main() == 1  # no list at all
    unmet.write([], 0, rep, "t")
    assert unmet.main() == 0  # rows listed: not a failure
    out = capsys.readouterr().out
    assert out == (rep / "unmet.md").read_text() and spec.NOT_BUILT[0].part in out
    unmet.write_error(["ct_x: kit-compare: no verdict: nan"], rep, "t")
    assert unmet.main() == 1


# ------------------------------------------------------------------ just past each limit
def test_bicmos_just_past(tmp_path):
    a, b = tmp_path / "stage.py", tmp_path / "cells.cdl"
    a.write_text('MODEL = "npn13G"  # not the device\nQ = "npn13G2x"\n')
    b.write_text("MN1 Z A VSS VSS sg13_lv_nmos W=0.4u L=0.13u ng=1 m=1\n")
    assert_fault(BICMOS, bicmos_missing([a, b]))
    b.write_text(b.read_text() + "XQ1 Z B VSS npn13G2 Nx=1\n")
    assert_fixed(BICMOS, bicmos_missing([a, b]))


def test_monte_carlo_just_past(tmp_path):
    a = tmp_path / "mc.py"
    a.write_text('SECTION = "mos_tt"  # corner, not statistical\nX = "mos_tt_mismatchy"\n')
    assert_fault(MONTE_CARLO, monte_carlo_missing([a]))
    a.write_text(a.read_text() + 'MC = ".lib cornerMOSlv.lib mos_tt_mismatch"\n')
    assert_fixed(MONTE_CARLO, monte_carlo_missing([a]))


def test_monte_carlo_scan_leaves_out_the_rows_own_reason():
    assert "mos_tt_mismatch" in next(r.reason for r in spec.NOT_BUILT if r.part == MONTE_CARLO)
    assert ROOT / "creeptune" / "spec.py" not in monte_carlo_paths()
    assert ROOT / "creeptune" / "sim.py" in monte_carlo_paths()


@pytest.mark.parametrize("height,on_v1,fault", [(3.78, 0, False), (3.785, 0, True),
                                                 (3.78, 1, True)])
def test_template_v2_just_past(height, on_v1, fault):
    """Every cell on v2 at the kit's height: built; v2 0.005 um off, or one
    cell left on v1: not built."""
    assert kit_core_site() == (0.48, 3.78)
    from dataclasses import replace
    cells = {n: replace(c, template="v2") for n, c in all_cells().items()}
    for n in sorted(cells)[:on_v1]:
        cells[n] = replace(cells[n], template="v1")
    tpls = {"v1": template.V1, "v2": replace(template.V2, HEIGHT=height)}
    (assert_fault if fault else assert_fixed)(TEMPLATE_V2, template_v2_missing(tpls, cells))


@pytest.mark.parametrize("unit,fault", [("(1, pf)", False), ("(1,PF)", False),
                                        ("(1, ff)", True), ("(1000, ff)", True), (None, True)])
def test_units_just_past(tmp_path, unit, fault):
    src = LIBS[0].read_text()
    assert "capacitive_load_unit (1, ff);" in src or "capacitive_load_unit (1, pf);" in src
    text = re.sub(r"capacitive_load_unit\s*\([^)]*\);\n",
                  "" if unit is None else f"capacitive_load_unit {unit};\n", src, count=1)
    p = tmp_path / LIBS[0].name
    p.write_text(text)
    (assert_fault if fault else assert_fixed)(UNITS, units_fault([p]))


def _lib(tmp_path, *, trans: float, max_tr="default_max_transition : 1;",
         max_cap="default_max_capacitance : 50;", pin_cap="", data=(2.0, 2.0)) -> Path:
    """One small library: ct_tgmux2_x1 with a D0 -> Z transition table whose
    largest value (slew 1 ns, load 50 fF) is ``trans``, the value at 22 fF is
    0.9 ns and D0/D1 capacitances ``data``."""
    t = ("0.02, 0.05, 0.1, 0.2, 0.4", "0.03, 0.06, 0.12, 0.25, 0.5",
         "0.05, 0.1, 0.2, 0.4, 0.6", "0.1, 0.2, 0.4, 0.8, 0.85",
         f"0.2, 0.3, 0.5, 0.9, {trans!r}")
    vals = ", \\\n".join(f'"{r}"' for r in t)
    pins = "".join(f"""
    pin ({n}) {{
      direction : input;
      capacitance : {c!r};
      max_transition : 1;
    }}""" for n, c in (("D0", data[0]), ("D1", data[1]), ("S0", 3.0)))
    text = f"""library (planted) {{
  capacitive_load_unit (1, pf);
  {max_tr}
  {max_cap}
  lu_table_template (delay_template_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.16, 0.4, 1");
    index_2 ("1, 3, 9, 22, 50");
  }}
  cell (ct_tgmux2_x1) {{{pins}
    pin (Z) {{
      direction : output;
      {pin_cap}
      timing () {{
        related_pin : "D0";
        rise_transition (delay_template_5x5) {{
          values ( \\
            {vals} \\
          );
        }}
      }}
    }}
  }}
}}
"""
    p = tmp_path / "planted.lib"
    p.write_text(text)
    return p


@pytest.mark.parametrize("kw,fault", [
    ({"trans": 1.0}, False),                              # at the limit
    ({"trans": 1.0001}, True),                            # just past it
    ({"trans": 1.0, "max_cap": ""}, True),                # no default_max_capacitance
    # the output's load limited: slew-1 ns row 0.9 ns at 22 fF, +0.1 ns/fF up to 50 fF
    # (3.7 ns), so 1 ns at 23 fF
    ({"trans": 3.7, "pin_cap": "max_capacitance : 22;"}, False),
    ({"trans": 3.7, "pin_cap": "max_capacitance : 22.9;"}, False),
    ({"trans": 3.7, "pin_cap": "max_capacitance : 23.1;"}, True),
    # the outputs' limit raised, our inputs keep 1 ns: an output drives them
    ({"trans": 1.5, "max_tr": "default_max_transition : 1.5;"}, True),
])
def test_limits_just_past(tmp_path, kw, fault):
    (assert_fault if fault else assert_fixed)(LIMITS, limits_fault([_lib(tmp_path, **kw)]))


@pytest.mark.parametrize("data,fault", [((2.5, 2.0), False), ((2.0, 2.5), False),
                                        ((2.52, 2.0), True), ((13.5, 2.16), True)])
def test_tg_pincap_just_past(tmp_path, data, fault):
    (assert_fault if fault else assert_fixed)(
        TG_PINCAP, tg_pincap_fault([_lib(tmp_path, trans=0.5, data=data)]))


_C2MOS = """library (planted) {
  cell (ct_c2mos_x1) {
    latch ("IQ_Z", "IQN_Z") { enable : "CLK"; data_in : "!AN"; }
    pin (CLK) {
      direction : input;
      clock : true;
      %s
    }
  }
}
"""
_CLK_POWER = """internal_power () {
        %s (scalar) { values ("1.5"); }
      }"""


@pytest.mark.parametrize("clk,fault", [("", True), (_CLK_POWER % "rise_power", True),
                                       (_CLK_POWER % "fall_power", False)])
def test_c2mos_fall_just_past(tmp_path, clk, fault):
    p = tmp_path / "c2mos.lib"
    p.write_text(_C2MOS % clk)
    (assert_fault if fault else assert_fixed)(C2MOS_FALL, c2mos_fall_fault([p]))


def test_shunt_just_past(tmp_path, monkeypatch):
    deck = leakage_deck(tmp_path, monkeypatch)
    assert "lib_leak" in deck and f".include {tmp_path.resolve()}" in deck  # the leakage bench's deck
    line = shunt_fault(deck)
    assert line
    assert_fault(SHUNT, line)
    gone = deck.replace(line, "* " + line)  # commented out: not set
    assert_fixed(SHUNT, shunt_fault(gone))
    assert_fixed(SHUNT, shunt_fault(deck.replace(line, ".option reltol=1e-3")))
    assert_fault(SHUNT, shunt_fault(deck.replace(line, ".options reltol=1e-3 RSHUNT = 1e15")))
