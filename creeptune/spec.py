"""The project's promises in one place: the quiet targets, the CI budget and
what of the brief is not built yet.

Plain data and small pure functions (no simulation, no files).  The kit
comparison (``creeptune.kitcompare``) and the not-met list (``creeptune.unmet``)
read the targets from here, and the sizing loop can import the same functions;
nothing restates them.  The corners' supplies stay in ``sim.CORNERS``.

Data
----
``HOLDFIX``   hold-fix cells ``ct_dly<N>_x<d>``: corners, delay tolerance, peak,
              energy and area limits, loads, the kit cells that answer them.
``BUFFER``    ``ct_se2diff_x*`` / ``ct_diff2se_x*``: peak limit against the kit buffer.
``CI``        the CI budget and its last measured value, with provenance.
``MIXED_BLOCK`` the mixed block's timing constraints (tests/cases/mixed_block.sdc
              reads them; ``creeptune.mixblock`` passes them in).
``NOT_BUILT`` the parts of the brief not built yet and the known faults, one
              :class:`NotBuilt` row each (part, status, reason, issue); the
              not-met list carries every one of them.  A row leaves when its
              work lands and its check passes (tests/test_unmet.py ties the
              rows it can to facts of the committed files).

Metrics
-------
A cell's measurements are one dict per cell::

    {"area_um2": 26.6,
     "typ_10fF": {...}, "slow_10fF": {...}, ...}     # keys from key(corner, load)

each value shaped like ``kitcompare.metrics()``: ``delay_ps`` (mean of the rise
and fall 50 % delays), ``energy_fJ`` (VDD energy per output transition),
``ipeak_vdd_uA``, ``ipeak_vss_uA``, ``ipeak_uA`` (max of both) and the rest.
``kits`` is ``{kit cell name: such a dict}``.

Functions
---------
``key(corner, load_fF) -> "typ_10fF"``
``supply_V(corner) -> VDD``                 (from ``sim.corner_params``)
``is_holdfix(name)``, ``is_buffer(name)``
``holdfix_target(name) -> (delay_ps, load_fF)``   N from the name, load from the drive
``kit_answer(target_ps, kits, corner, load_fF, choose_at_fF=None) -> dict``
    the kit's answer for a delay: the hold-fix kit cell whose typ delay at
    ``choose_at_fF`` (default ``load_fF``) is nearest ``target_ps``, or a chain
    of k sd3 cells beyond ``chain_beyond`` x the sd3 delay; its metrics at
    ``corner``/``load_fF`` (delay, energy and area k times, peaks of one) plus
    ``kit_cell``, ``k``, ``name``, ``area_um2``
``holdfix_answers(name, kits) -> {corner: kit_answer}``   at the cell's load
``quiet_verdicts(name, ours, answers) -> [Verdict]``      hold-fix targets; the
    peak on each rail is held against the kit answer's peak on the SAME rail
``buffer_answer(name, ours, kits) -> kit cell``, ``buffer_verdicts(name, ours, kits)``
``verdicts(name, ours, kits) -> [Verdict]``               either group
``ci_verdict() -> Verdict``
``unmet(rows) -> [Verdict]``    rows not met, then the CI row when not met
                                (the NOT_BUILT rows follow them in the list)
``describe() -> [str]``         the targets in words (reports)

A ``Verdict`` is a row ``(cell, target, corner, measured, limit, unit, met,
arithmetic)``; ``corner`` is "-" for area and CI.  A value that is missing or
not finite raises :class:`NoVerdict` naming the cell and the step: a target is
never passed or failed without a number.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import NamedTuple

STEP = "kit-compare"


# ------------------------------------------------------------------ data
@dataclass(frozen=True)
class HoldFixSpec:
    corners: tuple[str, ...] = ("typ", "slow")
    delay_corner: str = "typ"
    delay_tol: float = 0.05           # |delay - N| <= 5 % of N, at delay_corner
    peak_kit_ratio: float = 0.25      # peak |I| per rail <= max(0.25 x kit answer's peak,
    peak_floor_factor: float = 1.3    #                          1.3 x C*VDD/(2*delay))
    energy_kit_ratio: float = 1.0     # energy per transition <= 1.0 x kit answer
    area_kit_ratio: float = 1.5       # area <= 1.5 x kit answer
    load_fF: tuple[tuple[int, float], ...] = ((1, 10.0), (2, 20.0))  # drive -> load
    report_loads_fF: tuple[float, ...] = (2.0, 50.0)   # delay beside the kit's, no target
    kit_cells: tuple[str, ...] = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1",
                                  "sg13g2_dlygate4sd3_1")
    chain_cell: str = "sg13g2_dlygate4sd3_1"
    chain_beyond: float = 1.5         # N > 1.5 x d(sd3): a chain of round(N / d(sd3)) sd3


@dataclass(frozen=True)
class BufferSpec:
    corners: tuple[str, ...] = ("typ", "slow")
    peak_kit_ratio: float = 0.5       # max(VDD, VSS) peak <= 0.5 x the kit buffer's
    load_fF: float = 10.0             # kit buffer chosen by nearest typ delay at this load
    kit_cells: tuple[str, ...] = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4",
                                  "sg13g2_buf_8")


@dataclass(frozen=True)
class CIBudget:
    limit_s: float = 3600.0
    cores: int = 2
    measured_s: float = 4085.0
    provenance: str = ("238721e, `.ci/run` on a clean clone, `taskset -c 0,1`, empty HOME, "
                       "2026-12-17: 3506 s up to and with liberty-check (3059 s; it stopped "
                       "there on a leakage compare miss, fixed since) + 579 s for the steps "
                       "after it as measured on 9256814, whose whole run took 3390 s "
                       "(reports/bench_ci.md)")


@dataclass(frozen=True)
class MixedBlockSpec:
    """Constraints of the mixed block (tests/cases/mixed_block.v: kit flip-flops
    and inverters around our v2 cells).  ns and pF: the kit's Liberty is read
    first, so its units are the SDC's.  ``static_ports`` (the bias) are false
    paths."""
    clock_port: str = "CLK"
    clock_period_ns: float = 5.0
    input_delay_ns: float = 1.0
    output_delay_ns: float = 1.0
    input_transition_ns: float = 0.1
    load_pF: float = 0.010
    static_ports: tuple[str, ...] = ("VBN", "VBP")


HOLDFIX = HoldFixSpec()
BUFFER = BufferSpec()
CI = CIBudget()
MIXED_BLOCK = MixedBlockSpec()


class NotBuilt(NamedTuple):
    """A part of the brief not built yet, or a known fault of what is built."""
    part: str
    status: str        # NOT_BUILT_STATUS or KNOWN_FAULT
    reason: str
    issue: str         # the issue(s) it is tracked in


NOT_BUILT_STATUS = "not built"
KNOWN_FAULT = "known fault"

# Release 2 first, then the kit rows (template v2), then the Liberty faults of
# issue 20 in the issue's order.  Every row is listed in build/reports/unmet.md.
NOT_BUILT: tuple[NotBuilt, ...] = (
    NotBuilt("BiCMOS push-pull stage (npn13G2)", NOT_BUILT_STATUS,
             "release 2, not started: no cell uses the kit's npn13G2", "release 2"),
    NotBuilt("Monte Carlo delay spread", NOT_BUILT_STATUS,
             "release 2, not started: no step runs the kit's mismatch or statistical "
             "model sections (mos_tt_mismatch, mos_tt_stat, ...)", "release 2"),
    NotBuilt("Template v2: cells in the kit's rows", NOT_BUILT_STATUS,
             "template v2 (ct_site2, 0.48 x 3.78 um) holds the tie cells and ct_csinv_*; "
             "the other families are still drawn on ct_site 0.48 x 5.04 um, which "
             "initialize_floorplan refuses beside the kit's CoreSite (IFP-0054): those "
             "cells cannot sit in the kit's rows beside kit cells", "17, 18"),
    NotBuilt("Liberty: multi-output internal power booked twice", KNOWN_FAULT,
             "each output's internal_power table books the whole cell's energy for the "
             "edge: Z + ZN sum to 1.8-2.6 x the energy measured with both outputs loaded "
             "(ct_se2diff_*; ct_csinv_*, ct_c2mos_* when A/AN are driven as a pair)", "20"),
    NotBuilt("Liberty: TG mux data-pin capacitance", KNOWN_FAULT,
             "ct_tgmux2_x1 D0 13.5 fF includes 7 fF of bench load seen through the on "
             "gate; D1 is characterised deselected (2.16 fF vs 13.5 fF selected); the "
             "same in ct_tgmux4_x1 and ct_tgmux8_x1", "20"),
    NotBuilt("Liberty: leakage includes the shunt", KNOWN_FAULT,
             "the leakage bench keeps ngspice's rshunt: cell_leakage_power +6-22 %, "
             "4.5 x on ct_tgmux2_x1", "20"),
    NotBuilt("Liberty: C2MOS CLK arc energy", KNOWN_FAULT,
             "the CLK-rise arcs subtract C*VDD*|dV|/2 where the file header says "
             "C*VDD^2/2", "20"),
    NotBuilt("Liberty: C2MOS CLK-fall energy", KNOWN_FAULT,
             "the CLK-fall window's energy is booked nowhere (no internal_power on CLK)",
             "20"),
    NotBuilt("Liberty: limits contradict the tables", KNOWN_FAULT,
             "max_transition 1 ns while output transition table values exceed it at "
             "every corner; no default_max_capacitance", "20"),
    NotBuilt("Liberty: fF units", KNOWN_FAULT,
             "capacitive_load_unit (1, ff) where the kit uses (1, pf): an SDC read with "
             "ours first is 1000 x off", "20"),
)

_HOLDFIX_RE = re.compile(r"^ct_dly(\d+)_x(\d+)$")
_BUFFER_RE = re.compile(r"^ct_(se2diff|diff2se)_x\d+$")


class NoVerdict(ValueError):
    """A target without a number: names the cell and the step."""

    def __init__(self, cell: str, what: str, step: str = STEP):
        self.cell, self.step, self.what = cell, step, what
        super().__init__(f"{cell}: {step}: no verdict: {what}")


class Verdict(NamedTuple):
    cell: str
    target: str
    corner: str
    measured: float
    limit: float
    unit: str
    met: bool
    arithmetic: str


# ------------------------------------------------------------------ helpers
def key(corner: str, load_fF: float) -> str:
    return f"{corner}_{load_fF:g}fF"


def supply_V(corner: str) -> float:
    from .sim import corner_params  # the corners live in sim.CORNERS
    return corner_params(corner)[1]


def is_holdfix(name: str) -> bool:
    return bool(_HOLDFIX_RE.match(name))


def is_buffer(name: str) -> bool:
    return bool(_BUFFER_RE.match(name))


def holdfix_target(name: str) -> tuple[float, float]:
    """(named delay N in ps, load in fF) of ``ct_dly<N>_x<d>``."""
    m = _HOLDFIX_RE.match(name)
    if not m:
        raise ValueError(f"{name}: not a hold-fix cell name (ct_dly<N>_x<d>)")
    loads = dict(HOLDFIX.load_fF)
    drive = int(m.group(2))
    if drive not in loads:
        raise ValueError(f"{name}: no load stated for drive x{drive} (spec.HOLDFIX.load_fF)")
    return float(m.group(1)), loads[drive]


def _num(cell: str, d: dict | None, field: str, where: str) -> float:
    """d[field] as a finite float, else NoVerdict."""
    if d is None:
        raise NoVerdict(cell, f"no measurement {where}")
    v = d.get(field)
    if v is None:
        raise NoVerdict(cell, f"{field} missing ({where})")
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise NoVerdict(cell, f"{field} = {v!r} is not a number ({where})") from None
    if not math.isfinite(v):
        raise NoVerdict(cell, f"{field} = {v} ({where})")
    return v


def _metrics(cell: str, data: dict | None, corner: str, load_fF: float) -> dict:
    if data is None:
        raise NoVerdict(cell, "no measurements at all")
    k = key(corner, load_fF)
    m = data.get(k)
    if not isinstance(m, dict):
        raise NoVerdict(cell, f"bench did not run at {corner} {load_fF:g} fF ({k})")
    return m


# ------------------------------------------------------------------ kit answers
_SCALED = ("delay_ps", "tpd_rise_ps", "tpd_fall_ps", "energy_fJ")  # k times in a chain


def kit_answer(target_ps: float, kits: dict, corner: str, load_fF: float,
               choose_at_fF: float | None = None) -> dict:
    """The kit's answer for a delay of ``target_ps`` (see the module doc)."""
    at = load_fF if choose_at_fF is None else choose_at_fF
    typ = {c: _num(c, _metrics(c, kits.get(c), "typ", at), "delay_ps", key("typ", at))
           for c in HOLDFIX.kit_cells}
    d3 = typ[HOLDFIX.chain_cell]
    if target_ps > HOLDFIX.chain_beyond * d3:
        cell, k = HOLDFIX.chain_cell, max(1, math.floor(target_ps / d3 + 0.5))
        why = (f"{target_ps:g} ps > {HOLDFIX.chain_beyond:g} x {d3:.1f} ps: "
               f"chain of round({target_ps:g} / {d3:.1f}) = {k}")
    else:
        cell = min(HOLDFIX.kit_cells, key=lambda c: (abs(typ[c] - target_ps),
                                                     HOLDFIX.kit_cells.index(c)))
        k = 1
        why = f"nearest typ delay at {at:g} fF to {target_ps:g} ps: {typ[cell]:.1f} ps"
    one = _metrics(cell, kits[cell], corner, load_fF)
    area = _num(cell, kits[cell], "area_um2", "area")
    out = dict(one)
    for f in _SCALED:
        if f in one:
            out[f] = k * _num(cell, one, f, key(corner, load_fF))
    for f in ("ipeak_vdd_uA", "ipeak_vss_uA", "energy_fJ", "delay_ps"):
        _num(cell, one, f, key(corner, load_fF))
    out.update(kit_cell=cell, k=k, name=cell if k == 1 else f"{k} x {cell}",
               corner=corner, load_fF=load_fF, area_um2=k * area, one=one,
               one_area_um2=area, why=why)
    return out


def holdfix_answers(name: str, kits: dict) -> dict[str, dict]:
    """{corner: kit_answer} for the cell's named delay at its own load."""
    n, load = holdfix_target(name)
    try:
        return {c: kit_answer(n, kits, c, load) for c in HOLDFIX.corners}
    except NoVerdict as e:
        raise NoVerdict(name, f"kit answer: {e.cell}: {e.what}") from e


# ------------------------------------------------------------------ verdicts
def _fmt(v: float, unit: str) -> str:
    nd = {"ps": 1, "uA": 1, "fJ": 2, "um2": 2, "s": 0}.get(unit, 3)
    return f"{v:.{nd}f} {unit}"


def _kit_factor(ans: dict, v_one: float, unit: str) -> str:
    """'2 x 30.70 fJ' for a chain, '30.70 fJ' for one cell."""
    return (f"{ans['k']} x {_fmt(v_one, unit)}" if ans["k"] > 1 else _fmt(v_one, unit))


def quiet_verdicts(name: str, ours: dict, answers: dict[str, dict]) -> list[Verdict]:
    """Every hold-fix target of cell ``name``: ``ours`` its metrics dict,
    ``answers`` {corner: kit_answer at the cell's load} (``holdfix_answers``)."""
    n, load = holdfix_target(name)
    H = HOLDFIX
    rows: list[Verdict] = []
    at = f"{load:g} fF"
    # delay, both sides
    c = H.delay_corner
    d = _num(name, _metrics(name, ours, c, load), "delay_ps", key(c, load))
    lo, hi = (1 - H.delay_tol) * n, (1 + H.delay_tol) * n
    rows.append(Verdict(name, f"delay >= N - {H.delay_tol * 100:g} %", c, d, lo, "ps", d >= lo,
                        f"at {at}: {1 - H.delay_tol:g} x {n:g} ps = {lo:.1f} ps"))
    rows.append(Verdict(name, f"delay <= N + {H.delay_tol * 100:g} %", c, d, hi, "ps", d <= hi,
                        f"at {at}: {1 + H.delay_tol:g} x {n:g} ps = {hi:.1f} ps"))
    for c in H.corners:
        if c not in answers:
            raise NoVerdict(name, f"no kit answer at {c}")
        ans = answers[c]
        if ans.get("load_fF") != load:
            raise NoVerdict(name, f"kit answer at {c} is for {ans.get('load_fF')} fF, "
                                  f"not the cell's {load:g} fF")
        kk = key(c, load)
        m = _metrics(name, ours, c, load)
        d = _num(name, m, "delay_ps", kk)
        vdd = supply_V(c)
        floor = H.peak_floor_factor * load * vdd / (2 * d) * 1e3  # fF*V/ps = mA -> uA
        floor_txt = (f"{H.peak_floor_factor:g} x {load:g} fF x {vdd:.2f} V / (2 x {d:.1f} ps)"
                     f" = {floor:.1f} uA")
        for rail in ("VDD", "VSS"):
            f = f"ipeak_{rail.lower()}_uA"
            v = _num(name, m, f, kk)
            kit_one = _num(ans["kit_cell"], ans["one"], f, kk)
            kit_lim = H.peak_kit_ratio * kit_one
            lim = max(kit_lim, floor)
            rows.append(Verdict(
                name, f"peak {rail}", c, v, lim, "uA", v <= lim,
                f"at {at}: {floor_txt}; {H.peak_kit_ratio:g} x {kit_one:.1f} uA "
                f"({ans['kit_cell']} {rail}{', one of ' + str(ans['k']) if ans['k'] > 1 else ''})"
                f" = {kit_lim:.1f} uA; limit {lim:.1f} uA"))
        e = _num(name, m, "energy_fJ", kk)
        e_one = _num(ans["kit_cell"], ans["one"], "energy_fJ", kk)
        lim = H.energy_kit_ratio * ans["k"] * e_one
        rows.append(Verdict(name, "energy per transition", c, e, lim, "fJ", e <= lim,
                            f"at {at}: {H.energy_kit_ratio:g} x {_kit_factor(ans, e_one, 'fJ')}"
                            f" ({ans['name']}) = {lim:.2f} fJ"))
    ans = answers[H.corners[0]]
    a = _num(name, ours, "area_um2", "area")
    lim = H.area_kit_ratio * ans["k"] * ans["one_area_um2"]
    rows.append(Verdict(name, "area", "-", a, lim, "um2", a <= lim,
                        f"{H.area_kit_ratio:g} x {_kit_factor(ans, ans['one_area_um2'], 'um2')}"
                        f" ({ans['name']}) = {lim:.2f} um2"))
    return rows


def target_kind(v: Verdict) -> str:
    """'delay', 'peak', 'energy' or 'area': what a quiet_verdicts row limits."""
    return v.target.split()[0]


def buffer_answer(name: str, ours: dict, kits: dict) -> str:
    """The kit buffer of nearest typ delay at BUFFER.load_fF to the cell's own."""
    kk = key("typ", BUFFER.load_fF)
    d = _num(name, _metrics(name, ours, "typ", BUFFER.load_fF), "delay_ps", kk)
    dk = {c: _num(c, _metrics(c, kits.get(c), "typ", BUFFER.load_fF), "delay_ps", kk)
          for c in BUFFER.kit_cells}
    return min(BUFFER.kit_cells, key=lambda c: (abs(dk[c] - d), BUFFER.kit_cells.index(c)))


def buffer_verdicts(name: str, ours: dict, kits: dict) -> list[Verdict]:
    if not is_buffer(name):
        raise ValueError(f"{name}: not a buffer cell")
    try:
        k = buffer_answer(name, ours, kits)
    except NoVerdict as e:
        raise NoVerdict(name, f"kit buffer: {e.cell}: {e.what}") from e
    rows = []
    load = BUFFER.load_fF
    for c in BUFFER.corners:
        kk = key(c, load)
        m = _metrics(name, ours, c, load)
        v = max(_num(name, m, "ipeak_vdd_uA", kk), _num(name, m, "ipeak_vss_uA", kk))
        mk = _metrics(k, kits[k], c, load)
        pk = max(_num(k, mk, "ipeak_vdd_uA", kk), _num(k, mk, "ipeak_vss_uA", kk))
        lim = BUFFER.peak_kit_ratio * pk
        rows.append(Verdict(name, "peak max(VDD, VSS)", c, v, lim, "uA", v <= lim,
                            f"at {load:g} fF: {BUFFER.peak_kit_ratio:g} x {pk:.1f} uA "
                            f"({k}) = {lim:.1f} uA"))
    return rows


def verdicts(name: str, ours: dict, kits: dict) -> list[Verdict]:
    """The targets of a hold-fix or buffer cell (ValueError for other cells)."""
    if is_holdfix(name):
        return quiet_verdicts(name, ours, holdfix_answers(name, kits))
    if is_buffer(name):
        return buffer_verdicts(name, ours, kits)
    raise ValueError(f"{name}: no quiet target in the spec")


def describe() -> list[str]:
    """The targets in words, from the data above (for reports)."""
    H, B = HOLDFIX, BUFFER
    loads = ", ".join(f"x{d} cells {l:g} fF" for d, l in H.load_fF)
    return [
        f"Hold-fix cells ct_dly<N>_x<d>, corners {'/'.join(H.corners)}, load: {loads} "
        f"(the kit cell measured at the same load): delay within +-{H.delay_tol * 100:g} % of N ps "
        f"at {H.delay_corner}; peak |I| on each of VDD and VSS <= max({H.peak_kit_ratio:g} x "
        f"the kit answer's peak on the same rail, {H.peak_floor_factor:g} x C*VDD/(2*delay)) "
        f"(C = the load, VDD = the corner's supply, delay = the cell's own at that corner and "
        f"load); energy per transition <= {H.energy_kit_ratio:g} x the kit answer; area <= "
        f"{H.area_kit_ratio:g} x the kit answer.  Delay at "
        f"{' and '.join(f'{l:g}' for l in H.report_loads_fF)} fF shown beside the kit's, "
        f"no target.",
        f"Kit answer for N: the one of {', '.join(H.kit_cells)} whose typ delay at the cell's "
        f"load is nearest N; for N > {H.chain_beyond:g} x the {H.chain_cell} delay, a chain "
        f"of k = round(N / that delay) {H.chain_cell}: delay, energy and area k times, peak "
        f"of one.",
        f"Buffers ct_se2diff_x*, ct_diff2se_x*: peak max(VDD, VSS) <= {B.peak_kit_ratio:g} x "
        f"the kit buffer ({', '.join(B.kit_cells)}) of nearest typ delay at {B.load_fF:g} fF, "
        f"corners {'/'.join(B.corners)}.",
        f"CI: {CI.limit_s:.0f} s on {CI.cores} cores; last measured {CI.measured_s:.0f} s "
        f"({CI.provenance}).",
    ]


def ci_verdict() -> Verdict:
    return Verdict("CI", f"CI budget ({CI.cores} cores)", "-", CI.measured_s, CI.limit_s, "s",
                   CI.measured_s <= CI.limit_s,
                   f"measured {CI.measured_s:.0f} s ({CI.provenance}); "
                   f"limit {CI.limit_s:.0f} s on {CI.cores} cores")


def unmet(rows: list[Verdict]) -> list[Verdict]:
    """The not-met list: the rows not met, in order, then the CI row if not met."""
    ci = ci_verdict()
    return [r for r in rows if not r.met] + ([] if ci.met else [ci])
