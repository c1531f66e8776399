"""Liberty (NLDM) views of the creeptune cells, characterised with our own benches.

    python -m creeptune.views.liberty characterise [--out DIR] [--cells a,b] [--jobs N]
    python -m creeptune.views.liberty compare REF.lib NEW.lib [--rel 0.01]

Why not lctime/CharLib: our benches run the kit's PSP models through the
existing :mod:`creeptune.sim` (same decks as sign-off), and every arc needs
the cell's bias pins (VBN/VBP) held at the corner's stated operating bias
(:data:`creeptune.sim.BIAS`), which those tools do not model.  See
docs/liberty.md.

What is measured, per corner (typ 1.20 V 25 C, slow 1.08 V 125 C,
fast 1.32 V -40 C), on the extracted netlist ``build/pex/<cell>.spice``:

* every arc input -> output where the output's Verilog function depends on
  the input (a differential partner, A <-> AN, is driven with the complement,
  as :func:`creeptune.sim.delay` does); one ``sim.delay`` run per
  (slew, load) point gives cell_rise/cell_fall, rise/fall_transition and the
  per-edge energies.  Driver: ideal linear ramp 0-100 % in S/0.6 (20-80 %
  slew S).  Table axes: :data:`SLEWS_NS` x :data:`LOADS_FF`.
* internal energy per output edge: ``VDD * (Q_VDD + Q_VSS) / 2 - C_load *
  VDD^2 / 2``, the charge drawn from VDD and the charge returned into VSS over
  the edge's window averaged, minus the energy STA books as switching power
  of the load net.  Over a full rise+fall cycle the two rails' charges are
  equal, so rise + fall internal + C V^2 = the energy drawn from VDD.
* input pin capacitance: charge into the pin during an ideal ramp
  (:data:`PINCAP_SLEW_PS`, the differential partner driven with the
  complement, :data:`PINCAP_LOAD_FF` on every output) / VDD, per edge;
  ``capacitance`` is their mean.  Bias pins: charge for a +/-
  :data:`BIAS_STEP_V` ramp around the operating point / step.
* leakage: VDD * I(VDD) at DC, per valid input state (differential pairs
  complementary), ``cell_leakage_power`` the mean.

Latches (kind ``latch``, an ``enable`` pin with its complement
``<enable>B``; the C2MOS stages): two ``latch ()`` groups, one per output
(Z = ~AN, ZN = ~A, no differential assumption), data arcs while transparent
(``sim.delay`` holds the enable at 1), enable arcs (``rising_edge``) from
:func:`_clk_point`, setup_falling / hold_falling from :func:`_constraint`
(bisection).  See docs/liberty.md.  Other cells with state (a ``verilog``
body, an enable on a non-latch) are refused by :func:`check_supported`.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import sim
from ..cells import Cell, all_cells

LIBRARY = "creeptune"
ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("CT_BUILD", ROOT / "build"))
COMMITTED = ROOT / "views" / "lib"

#: corner -> Liberty file stem; the kit's corner naming
LIB_NAMES = {
    "typ": f"{LIBRARY}_typ_1p20V_25C",
    "slow": f"{LIBRARY}_slow_1p08V_125C",
    "fast": f"{LIBRARY}_fast_1p32V_m40C",
}
CORNERS = tuple(LIB_NAMES)

#: table axes: input transition (20-80 %, ns) x output load (fF)
SLEWS_NS = (0.02, 0.06, 0.16, 0.4, 1.0)
LOADS_FF = (1.0, 3.0, 9.0, 22.0, 50.0)

TSTEP_PS = 1.0  # max step of resim's reference runs (toolchain notes)
# Pin and bias capacitance: 5 ps.  Measured at slow against 1 ps (tgmux8 D0
# and S0, pdl3 A and VBP, csinv_x1 A and VBN, c2mos_x1 CLK, se2diff_x4 A):
# within 0.03 %, at a quarter of the CPU (docs/liberty.md).  With reltol 1e-5
# and 20 ps steps the slow-corner bias capacitance of ct_pdl3_x1 depended on
# the node order of the extracted netlist (48.0 vs 43.2 fF for two kpex runs
# of the same layout); ngspice's own reltol is kept.
CAP_TSTEP_PS = 5.0
# Delay arcs: the step follows the point's output transition (see _step_ps).
# Two-run benches (coarse steps, then fine steps only around the output
# edges) were tried and taken out (docs/liberty.md): with a tighter reltol the
# numbers depended on the extracted netlist's node order.
SETTLE_TOL = 0.002  # output within 0.2 % of VDD of its rail before the next edge
PINCAP_SLEW_PS = 100.0
PINCAP_LOAD_FF = 7.0
BIAS_STEP_V = 0.05
SIG_DIGITS = 4
REL_TOL = 0.01  # committed vs regenerated numbers
ABS_TOL = 1e-6  # in the file's units (ns, fF, fJ, pW): floor for values near 0

SEQUENTIAL_FAMILIES = {"c2mos"}
# pass networks (the TG multiplexers): their data arcs draw no supply current;
# the driver of D<k> charges the load through the gates, which a tool books as
# that net's switching power.  The bench's "supply energy minus load share" is
# then minus the load energy, not an internal energy: no internal_power groups.
PASS_FAMILIES = {"tgmux"}


class LibertyError(RuntimeError):
    pass


# ----------------------------------------------------------------- cell analysis
def is_latch(c: Cell) -> bool:
    """A latch this characteriser describes: kind ``latch``, an enable pin and
    its complement ``<enable>B`` among the inputs, a function per output."""
    en = getattr(c, "enable", None)
    return (c.kind == "latch" and bool(en) and en in c.inputs and en + "B" in c.inputs
            and all(o in c.function for o in c.outputs))


def check_supported(c: Cell):
    """Raise LibertyError for cells this characteriser cannot describe yet."""
    if is_latch(c):
        return
    if (c.family in SEQUENTIAL_FAMILIES or c.kind == "latch"
            or getattr(c, "enable", None) or getattr(c, "verilog", None)):
        # TODO(issue 5): latch () group (enable/data_in from the C2MOS clock
        # pins), setup/hold/min_pulse_width benches, D->Q and EN->Q arcs.
        raise LibertyError(
            f"{c.name}: liberty: cell has state (family '{c.family}'); sequential "
            f"(latch) characterisation is not supported yet - add a latch group "
            f"in creeptune/views/liberty.py before adding this cell to the library")
    if c.kind not in ("logic", "tie", "tap", "fill"):
        raise LibertyError(f"{c.name}: liberty: unknown cell kind '{c.kind}'")


VALID_FREE_MAX = 8  # free inputs (one per pair) up to which every state is in use


def valid_vectors(c: Cell) -> list[dict[str, int]]:
    """Input states in use: every differential pair (A, AN) complementary."""
    ins = c.inputs
    out = []
    # one free input per differential pair, the partner its complement: a
    # wide cell (more than VALID_FREE_MAX free inputs) gets sim.input_states'
    # select codes x walking patterns instead of every combination
    free = [i for i in ins if not (sim.complement_of(c, i) in ins
                                   and ins.index(sim.complement_of(c, i)) < ins.index(i))]
    if len(free) <= VALID_FREE_MAX:
        states = (dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins)))
    else:
        states = ({i: (fv[i] if i in fv else 1 - fv[sim.complement_of(c, i)]) for i in ins}
                  for fv in sim.input_states(c, free, limit=VALID_FREE_MAX))
    for v in states:
        if not sim.defined(c, v):
            continue  # equal complementary selects: the model is 'x'
        if all(v[i] != v[sim.complement_of(c, i)] for i in ins if sim.complement_of(c, i)):
            if is_latch(c) and v[c.enable] == v[c.enable + "B"]:
                continue  # <enable>B is driven as ~<enable>
            out.append(v)
    return out


def unateness(c: Cell, inp: str, out: str) -> str | None:
    """positive_unate / negative_unate / None (no dependence) by flipping inp alone."""
    ups = downs = 0
    others = [i for i in c.inputs if i != inp]
    for v in sim.input_states(c, others):
        if not (sim.defined(c, {**v, inp: 0}) and sim.defined(c, {**v, inp: 1})):
            continue
        lo = sim.eval_verilog(c.function[out], {**v, inp: 0})
        hi = sim.eval_verilog(c.function[out], {**v, inp: 1})
        ups += hi > lo
        downs += hi < lo
    if ups and downs:
        raise LibertyError(f"{c.name}: liberty: {inp}->{out} is non-unate; not supported")
    return "positive_unate" if ups else "negative_unate" if downs else None


_MEMO: dict = {}  # arcs / arc_modes by the cell's full repr (they walk many states)


def _memo(fn):
    def wrapped(c: Cell, *args):
        key = (fn.__name__, repr(c), args)
        if key not in _MEMO:
            _MEMO[key] = fn(c, *args)
        return list(_MEMO[key])
    wrapped.__doc__, wrapped.__name__ = fn.__doc__, fn.__name__
    return wrapped


@_memo
def arcs(c: Cell) -> list[tuple[str, str, str]]:
    """(input, output, timing_sense) of every arc of a logic cell, sorted;
    for a latch the data arcs while transparent (not the enable pins)."""
    out = []
    skip = ((c.enable, c.enable + "B") if is_latch(c) else ()) + tuple(getattr(c, "static", ()))
    for o in sorted(c.outputs):
        for i in sorted(c.inputs):
            if i in skip:
                continue
            s = unateness(c, i, o)
            if s:
                out.append((i, o, s))
    return out


def liberty_function(expr: str) -> str:
    """Verilog 1-bit expression -> Liberty function string."""
    e = expr.strip()
    if "~^" in e or "^~" in e:
        raise LibertyError(f"xnor operator not supported in '{expr}'")
    e = re.sub(r"\b1'[bB]1\b", "1", e)
    e = re.sub(r"\b1'[bB]0\b", "0", e)
    e = re.sub(r"1'[bB]([01])", r"\1", e)
    return e.replace("~", "!").replace(" ", "")


def when_string(vec: dict[str, int]) -> str:
    return "&".join(n if v else f"!{n}" for n, v in vec.items())


@_memo
def arc_modes(c: Cell, inp: str, out: str) -> list[dict[str, int] | None]:
    """The states of the static (select) pins in which ``out`` depends on
    ``inp``, each an arc of its own (``when``); [None] for a cell without
    static pins.  A PDL's A->Z has one per tap code, a multiplexer's D<k>->Z
    the one code that selects D<k>."""
    static = list(getattr(c, "static", ()))
    if not static:
        return [None]
    others = [i for i in c.inputs if i not in static and i != inp]
    modes = []
    for bits in itertools.product((0, 1), repeat=len(static)):
        m = dict(zip(static, bits))
        for ov in sim.input_states(c, others):
            v = {**m, **ov}
            if not (sim.defined(c, {**v, inp: 0}) and sim.defined(c, {**v, inp: 1})):
                break
            if sim.eval_verilog(c.function[out], {**v, inp: 0}) != \
                    sim.eval_verilog(c.function[out], {**v, inp: 1}):
                modes.append(m)
                break
    return modes


def mode_cell(c: Cell, out: str, mode: dict[str, int] | None) -> Cell:
    """A copy of ``c`` whose ``out`` is forced to 0 outside ``mode`` (the
    benches' sensitisation then holds the static pins in that state)."""
    if not mode:
        return c
    term = "&".join(n if v else f"~{n}" for n, v in mode.items())
    return replace(c, function={**c.function, out: f"({c.function[out]})&{term}"})


def cell_area(c: Cell) -> float:
    """Area (um^2) of the prBoundary the stick compiler draws."""
    import klayout.db as kdb

    from ..layout import stick_of
    from ..sticks import compile_stick
    ly = compile_stick(stick_of(c))
    top = ly.top_cell()
    li = ly.find_layer(189, 4)
    if li is None:
        raise LibertyError(f"{c.name}: liberty: no prBoundary in the compiled layout")
    box = kdb.Region(top.begin_shapes_rec(li)).bbox()
    return round(box.width() * ly.dbu * box.height() * ly.dbu, 6)


def netlist_of(c: Cell, build: Path) -> Path:
    if c.kind in ("logic", "tie", "latch"):
        return build / "pex" / f"{c.name}.spice"
    return build / "spice" / f"{c.name}.spice"


# ----------------------------------------------------------------- benches
# Time step of the arc benches: a fraction of the point's own output
# transition, not of its window (docs/liberty.md, "Step rule").  The step sets
# the run time (ngspice's own error control takes larger steps: the number of
# time points equals window / max step), and what it must resolve is the
# output edge: a 20-80 % transition measured from samples T/14 apart is
# within 0.3 % of the 1 ps result (pdl3 code 7, 70 ps edge: +0.26 % at 5 ps,
# +1.1 % at 10 ps).  The quiet rest of the window needs no fine step.
STEP_PER_TR = 14  # max step = min output transition / 14 ...
STEP_ACCEPT = 10  # ... and a run whose step exceeds transition / 10 is redone
# ... and at most |delay| / 8 (redone past / 6): a short delay behind a slow
# edge (a pass network at a small load) is measured to ~0.015 ps per ps of
# step (tgmux2, 41 ps at typ: -0.19 % at 5 ps, -0.36 % at 10 ps, -2.6 % at 20 ps)
STEP_PER_TPD = 8
STEP_ACCEPT_TPD = 6
TSTEP_MIN_PS = 1.0
TSTEP_MAX_PS = 10.0
# pass networks (the TG multiplexers) have no restoring stage inside: their
# only edges are the input ramp and the output, so the step follows the output
# transition further (tgmux8 at slow, 20 ps vs 2 ps: delay, transition and
# energy within 0.05 %)
TSTEP_MAX_PASS_PS = 20.0
SEARCH_STEPS = 400  # a pilot's search runs: step = window / 400
SEARCH_START_PS = 800.0  # a pilot's first window: ramp + this


def _step_ps(tr_ps: float, tpd_ps: float, cap: float = TSTEP_MAX_PS) -> float:
    """Max time step for an output transition of ``tr_ps`` and a delay of
    ``tpd_ps`` (the smallest of the point's edges; within [TSTEP_MIN_PS, cap])."""
    return min(cap, max(TSTEP_MIN_PS, min(tr_ps / STEP_PER_TR, abs(tpd_ps) / STEP_PER_TPD)))


def _step_ok(dt_ps: float, tr_ps: float, tpd_ps: float, cap: float = TSTEP_MAX_PS) -> bool:
    need = min(cap, tr_ps / STEP_ACCEPT, abs(tpd_ps) / STEP_ACCEPT_TPD)
    return dt_ps <= max(TSTEP_MIN_PS, need) * (1 + 1e-9)


def _step_cap(c: Cell) -> float:
    return TSTEP_MAX_PASS_PS if c.family in PASS_FAMILIES else TSTEP_MAX_PS


def _window_for(slew_ns: float, tpd_ps: float, tr_ps: float) -> float:
    """Half-period: the ramp + 0.3 ns + 1.5 x (delay + 3 transitions), at least
    0.4 ns.  The output must settle before the next edge: sim.delay checks it
    and grows the window x4 if not, so a short guess costs a re-run, never a
    wrong number."""
    return max(400.0, slew_ns / 0.6 * 1e3 + 300.0 + 1.5 * (tpd_ps + 3 * tr_ps))


def _pilot_keys(base: tuple) -> tuple:
    """Keys of an arc's four pilot points: smallest and largest slew x
    smallest and largest load (``base`` + (slew index, load index))."""
    ls, ll = len(SLEWS_NS) - 1, len(LOADS_FF) - 1
    return tuple(base + (si, li) for si in (0, ls) for li in (0, ll))


def _bilinear_weights(slew_ns: float, load_fF: float) -> tuple[float, ...]:
    """Weights of the four pilots (_pilot_keys order) at (slew, load)."""
    fs = (slew_ns - SLEWS_NS[0]) / (SLEWS_NS[-1] - SLEWS_NS[0])
    fl = (load_fF - LOADS_FF[0]) / (LOADS_FF[-1] - LOADS_FF[0])
    return ((1 - fs) * (1 - fl), (1 - fs) * fl, fs * (1 - fl), fs * fl)


def _estimate(slew_ns: float, load_fF: float, pilots: list[dict],
              cap: float = TSTEP_MAX_PS) -> tuple[float, float]:
    """(window, step) in ps for a point, from the four pilots' delays and
    transitions interpolated bilinearly in (slew, load)."""
    w = _bilinear_weights(slew_ns, load_fF)
    q = {k: sum(wi * p[k] for wi, p in zip(w, pilots))
         for k in ("tpd_max_ps", "tr_max_ps", "tr_min_ps", "tpd_min_ps")}
    return (_window_for(slew_ns, q["tpd_max_ps"], q["tr_max_ps"]),
            _step_ps(q["tr_min_ps"], q["tpd_min_ps"], cap))


# Fine spans (sim.FineSpans): the step rule above is needed only where the
# output switches; elsewhere the run takes the family's cap (the step today's
# rule gives every point whose edges are slow).  Each output edge's span is
# where the pilots put its 20-80 % crossings, widened on each side by one
# 20-80 % time (the curved ends of the edge) plus SPAN_EST_FRAC of the
# edge's distance from its input ramp (the pilots' interpolation error) or
# SPAN_MIN_PS; a run whose own edge is not inside its span so widened by one
# transition is redone with the span on the edge it measured.
SPAN_EST_FRAC = 0.05
SPAN_MIN_PS = 20.0
# ... and each edge has a second span on its input side, from its ramp start
# to the ramp end + SPAN_LEAD_TR output transitions: a cell's first stages
# switch there, and a fast inner stage sampled at the cap is what moves the
# numbers (se2diff_x2 at fast, 0.02 ns, 1 fF: internal energy +1.25 % with
# the output span alone, -0.01 % with both, against a 0.25 ps step).  That
# span is sampled at the point's step but with at most LEAD_POINTS gaps (no
# span once that gap reaches the cap): a slow ramp's first stage switches
# slowly, and at the step a 1 ns ramp took 6x the run's other points
# (pdl3 at fast: 15.4 s against 2.5 s, delays within 0.01 %).  Against a
# 0.5 ps step at 0.06-0.4 ns slews (se2diff_x2/x4, dly100_x1, diff2se_x1,
# c2mos_x1 at fast): within 0.09 % with 150 gaps, 0.25 % without the span.
SPAN_LEAD_TR = 3
LEAD_POINTS = 150

# An arc whose cell has an earlier arc to the same output with the same sense
# (a PDL's codes, a multiplexer's data inputs) plans its edges from that
# reference arc's measured edges at the same point, shifted by the pilots'
# differences interpolated bilinearly: the two paths differ by a stretch of
# chain or a TG stack, nearly the same at every point (the plan's error,
# measured on the 441 / 189 / 945 such points of pdl3 / pdl2 / tgmux8:
# 3 / 9 / 2 ps, against up to 40 / 47 / 119 ps from the pilots alone).  Its
# spans then take SPAN_REF_FRAC of the edge's distance from the ramp.
SPAN_REF_FRAC = 0.005


def _edges_estimate(slew_ns: float, load_fF: float, pilots: list[dict]) -> list[tuple]:
    """Per output edge (window order), (20 %, 80 %) crossing offsets in ps
    from the input ramp start, interpolated bilinearly from the pilots."""
    w = _bilinear_weights(slew_ns, load_fF)
    return [tuple(sum(wi * p["edges"][k][j] for wi, p in zip(w, pilots)) for j in (0, 1))
            for k in range(len(pilots[0]["edges"]))]


def _spans(edges: list[tuple], slack_frac: float, slack_min_ps: float) -> tuple:
    """A fine span around each (a20, a80): one transition each side plus slack."""
    out = []
    for a, b in edges:
        lo, hi = min(a, b), max(a, b)
        pad = (hi - lo) + max(slack_min_ps, slack_frac * hi)
        out.append((max(0.0, lo - pad), hi + pad))
    return tuple(out)


def _edges(d: sim.DelayResult) -> list[tuple[float, float]]:
    """The (20 %, 80 %) times in ps of each output edge of a run."""
    return [(e.out20_ps, e.out80_ps) for e in d.edges]


def _sampled(fine, gap_ps: float | None) -> bool:
    """Did ngspice sample the fine spans at their pitch?  (A widest gap above
    it means a skipped breakpoint: the run is redone with the step everywhere.)"""
    return fine is None or gap_ps is None or gap_ps <= fine.gap_ps * (1 + 1e-6)


def _spans_ok(fine, edges: list[tuple]) -> bool:
    """Is every measured edge, widened by its own transition, inside its span?"""
    if fine is None:
        return True
    return all(fine.covers(k, max(0.0, min(a, b) - abs(b - a)), max(a, b) + abs(b - a))
               for k, (a, b) in enumerate(edges))


def _search_start(slew_ns: float) -> tuple[float, float]:
    """(window, step) in ps of a pilot's first search run."""
    w = slew_ns / 0.6 * 1e3 + SEARCH_START_PS
    return w, w / SEARCH_STEPS


def _searched(d: dict, slew_ns: float, cap: float) -> tuple:
    """A pilot's plan (window, step, edges, slack) from its search run ``d``
    (coarse: step = window / 400, the window x4 until the output settled)."""
    return (_window_for(slew_ns, d["tpd_max_ps"], d["tr_max_ps"]),
            _step_ps(d["tr_min_ps"], d["tpd_min_ps"], cap), d.get("edges"),
            (0.0, SPAN_MIN_PS))


def _planned(slew_ns: float, load_fF: float, dep: list[dict], cap: float,
             spans: bool) -> tuple:
    """A point's plan (window, step, edges, slack), from the pilots."""
    w, dt = _estimate(slew_ns, load_fF, dep, cap)
    edges = _edges_estimate(slew_ns, load_fF, dep) if spans else None
    return w, dt, edges, (SPAN_EST_FRAC, SPAN_MIN_PS)


def _planned_ref(slew_ns: float, load_fF: float, dep: list[dict], ref_pilots: list[dict],
                 ref_point: dict, cap: float) -> tuple:
    """A point's plan from its arc's pilots ``dep`` (window, step) and, for the
    edges, the reference arc's run at the point ``ref_point`` shifted by the
    pilots' differences (``dep`` minus ``ref_pilots``, bilinear)."""
    w, dt = _estimate(slew_ns, load_fF, dep, cap)
    own = _edges_estimate(slew_ns, load_fF, dep)
    ref = _edges_estimate(slew_ns, load_fF, ref_pilots)
    edges = [tuple(r + o - rp for r, o, rp in zip(re, oe, rpe))
             for re, oe, rpe in zip(ref_point["edges"], own, ref)]
    return w, dt, edges, (SPAN_REF_FRAC, SPAN_MIN_PS)


def _lead_ps(slew_ns: float, edges) -> float:
    """The span on the input side of each edge: its ramp and SPAN_LEAD_TR
    output transitions (at least SPAN_MIN_PS) after it, where a cell's first
    stages switch."""
    tr = max(abs(b - a) for a, b in edges)
    return slew_ns / 0.6 * 1e3 + max(SPAN_MIN_PS, SPAN_LEAD_TR * tr)


def _fine_of(dt: float, edges, slack: tuple, cap: float, spans: bool, slew_ns: float):
    """The run's fine spans (None: the step everywhere): around each output
    edge at the step ``dt``; on its input side (:func:`_lead_ps`) at
    ``dt`` or LEAD_POINTS gaps over the span, whichever is coarser, and not at
    all once that reaches the ``cap``."""
    if not spans or dt >= cap:
        return None
    lead = _lead_ps(slew_ns, edges)
    gap = max(dt, lead / LEAD_POINTS)
    return sim.FineSpans(dt, _spans(edges, *slack), lead_ps=lead if gap < cap else 0.0,
                         lead_gap_ps=gap)


def _fine_run(fn, plan: tuple, what: str, cap: float = TSTEP_MAX_PS, spans: bool = False,
              first: dict | None = None, slew_ns: float = 0.0) -> dict:
    """Run a bench ``fn(window_ps, step_ps, step_grows, fine)`` at a ``plan``
    (window, step, edges, slack: :func:`_planned` from the pilots, or
    :func:`_searched` for a pilot); redo it at a finer step if its own output
    transition asks for one (at most twice).

    ``spans``: the bench measures its output edges (``edges``) and takes the
    step only in fine spans around them (``fine``, a sim.FineSpans), ``cap``
    elsewhere; a run whose edges fall outside their spans is redone with the
    spans on the edges it measured.  ``first``: the run at the plan, already
    made (in a batch); ``slew_ns``: the input slew (the spans' input side)."""
    w, dt, edges, slack = plan
    use_spans = spans
    for tries in range(1, 4):
        fine = _fine_of(dt, edges, slack, cap, use_spans, slew_ns)
        if tries == 1 and first is not None:
            d = first
        else:
            d = fn(w, cap if fine else dt, False, fine) if spans else fn(w, dt, False)
        sampled = _sampled(fine, d.get("fine_gap_ps"))
        if (_step_ok(dt, d["tr_min_ps"], d["tpd_min_ps"], cap) and sampled
                and _spans_ok(fine, d.get("edges"))):
            d["step_ps"] = dt
            d["fine"] = fine
            d["tries"] = tries
            return d
        dt, w = _step_ps(d["tr_min_ps"], d["tpd_min_ps"], cap), d["window_ps"]
        edges, slack = d.get("edges"), (0.0, SPAN_MIN_PS)
        use_spans = use_spans and sampled  # a skipped breakpoint: the step everywhere
    raise LibertyError(f"{what}: step {dt:.2f} ps still too coarse for transition "
                       f"{d['tr_min_ps']:.2f} ps / delay {d['tpd_min_ps']:.2f} ps")


def _arc_run(d: sim.DelayResult) -> dict:
    """What _fine_run reads of an arc run."""
    return {"d": d, "tpd_max_ps": max(d.tpd_rise_ps, d.tpd_fall_ps),
            "tpd_min_ps": min(abs(d.tpd_rise_ps), abs(d.tpd_fall_ps)),
            "tr_max_ps": max(d.trans_rise_ps, d.trans_fall_ps),
            "tr_min_ps": min(d.trans_rise_ps, d.trans_fall_ps),
            "window_ps": d.window_ps, "fine_gap_ps": d.fine_gap_ps,
            "edges": _edges(d)}


def _arc_point(c: Cell, net: Path, corner: str, inp: str, out: str, slew_ns: float,
               load_fF: float, work: Path, plan: tuple,
               first: sim.DelayResult | None = None) -> dict:
    """One table point of an arc at its ``plan``; ``first``: the run at the
    plan, made in the arc's batch (:func:`_arc_runs`)."""
    def run(w_ps, dt_ps, grows, fine=None):
        return _arc_run(sim.delay(net, c, corner, work, inp, out, load_fF=load_fF,
                                  slew_ps=slew_ns * 1e3, driver="ideal", tstep_ps=dt_ps,
                                  window_ps=w_ps, settle_tol=SETTLE_TOL, step_grows=grows,
                                  fine=fine))
    r = _fine_run(run, plan, f"{c.name}: liberty {inp}->{out} @ {corner}", _step_cap(c),
                  spans=True, first=_arc_run(first) if first else None, slew_ns=slew_ns)
    d = r["d"]
    vdd = d.vdd
    res = {"tpd_rise_ns": d.tpd_rise_ps * 1e-3, "tpd_fall_ns": d.tpd_fall_ps * 1e-3,
           "tr_rise_ns": d.trans_rise_ps * 1e-3, "tr_fall_ns": d.trans_fall_ps * 1e-3,
           "sense": d.sense, "window_ps": d.window_ps, "step_ps": r["step_ps"],
           "runs": d.runs, "tpd_max_ps": r["tpd_max_ps"], "tpd_min_ps": r["tpd_min_ps"],
           "tr_max_ps": r["tr_max_ps"], "tr_min_ps": r["tr_min_ps"], "edges": r["edges"],
           "spans_ps": r["fine"].spans_ps if r["fine"] else None, "tries": r["tries"]}
    for e in d.edges:
        # rail-averaged supply energy minus the load's share; the load charge is
        # C * (the swing actually seen over the window), so a tail not yet
        # settled at the window end is not booked as internal energy
        res[f"int_{e.output_edge}_fJ"] = (0.5 * (e.energy_vdd_fJ + e.energy_vss_fJ)
                                          - 0.5 * load_fF * vdd * e.out_swing_V)
    return res


def _arc_pilots(c: Cell, net: Path, corner: str, inp: str, out: str,
                points: list[tuple[tuple, float, float, Path]], work: Path,
                dep: list[dict] | None = None) -> dict:
    """The four pilots of an arc: a search (coarse runs, the window x4 until
    the output settles), then their plans' runs (:func:`_arc_runs`).

    ``dep``: the pilots of the cell's first arc at this corner (same order),
    whose windows start the search; without (the first arc itself), it starts
    at the ramp + SEARCH_START_PS."""
    cap = _step_cap(c)
    starts = [(d["window_ps"], d["window_ps"] / SEARCH_STEPS) for d in dep] if dep else \
        [_search_start(s) for _, s, _, _ in points]
    found = sim.delay_batch(net, c, corner, work, inp, out,
                            [sim.DelayPoint(ld, s * 1e3, w, dt)
                             for (_, s, ld, _), (w, dt) in zip(points, starts)],
                            settle_tol=SETTLE_TOL, step_grows=True)
    plans = [_searched(_arc_run(d), s, cap) for (_, s, _, _), d in zip(points, found)]
    return _arc_runs(c, net, corner, inp, out, points, plans, work)


def _arc_rest(c: Cell, net: Path, corner: str, inp: str, out: str,
              points: list[tuple[tuple, float, float, Path]], work: Path,
              dep: list[dict]) -> dict:
    """The other points of an arc, each planned from the arc's four pilots
    (``dep[:4]``, :func:`_planned`) or, when ``dep`` goes on with the
    reference arc's four pilots and its runs at ``points`` (in that order),
    with the edges from the reference (:func:`_planned_ref`); run as
    :func:`_arc_runs`."""
    cap = _step_cap(c)
    own, ref_pilots, ref_points = dep[:4], dep[4:8], dep[8:]
    if ref_points:
        plans = [_planned_ref(s, ld, own, ref_pilots, rp, cap)
                 for (_, s, ld, _), rp in zip(points, ref_points)]
    else:
        plans = [_planned(s, ld, own, cap, True) for _, s, ld, _ in points]
    return _arc_runs(c, net, corner, inp, out, points, plans, work)


def _arc_runs(c: Cell, net: Path, corner: str, inp: str, out: str,
              points: list[tuple[tuple, float, float, Path]], plans: list[tuple],
              work: Path) -> dict:
    """Points of one arc at their plans: the runs in one ngspice process
    (sim.delay_batch), then each point on its own as :func:`_arc_point` (a
    run its own edges do not accept is redone there).  ``points``: (key,
    slew, load, work folder); returns {key: point result}."""
    cap = _step_cap(c)
    runs = []
    for (_, s, ld, _), (w, dt, edges, slack) in zip(points, plans):
        fine = _fine_of(dt, edges, slack, cap, True, s)
        runs.append(sim.DelayPoint(ld, s * 1e3, w, cap if fine else dt, fine))
    firsts = sim.delay_batch(net, c, corner, work, inp, out, runs, settle_tol=SETTLE_TOL)
    return {key: _arc_point(c, net, corner, inp, out, s, ld, pw, plan, first=d)
            for (key, s, ld, pw), plan, d in zip(points, plans, firsts)}


def _sources(c: Cell, vdd: float, vec: dict[str, int], ramps: dict[str, str]) -> list[str]:
    lines = []
    for i in c.inputs:
        lines.append(f"Vin_{i} {i.lower()} 0 " + (ramps[i] if i in ramps else
                                                 f"DC {vdd if vec.get(i) else 0}"))
    return lines


def _pin_cap(c: Cell, net: Path, corner: str, pin: str, work: Path) -> dict:
    """rise/fall capacitance (fF) of a signal input, partner driven with the complement."""
    _, vdd, _ = sim.corner_params(corner)
    comp = sim.complement_of(c, pin)
    vec = next(v for v in valid_vectors(c))
    if is_latch(c):
        en = c.enable
        if pin in (en, en + "B"):
            comp = en + "B" if pin == en else en  # the clock pair, complementary
        else:
            vec = next(v for v in valid_vectors(c) if v[en])  # transparent
    ramp = PINCAP_SLEW_PS / 0.6 * 1e-12
    t1, W = 50e-12, 5e-9
    t2, tstop = t1 + W, t1 + 2 * W

    def wave(up):
        lo, hi = (0.0, vdd) if up else (vdd, 0.0)
        return sim._pwl([(0, lo), (t1, lo), (t1 + ramp, hi), (t2, hi), (t2 + ramp, lo)])
    ramps = {pin: wave(True)}
    if comp:
        ramps[comp] = wave(False)
    hdr, _ = sim._header(c, corner, "pincap")
    lines = hdr + [f".include {net.resolve()}"]
    lines += sim._supplies_and_bias(c, vdd, sim.bias_for(corner))
    lines += _sources(c, vdd, vec, ramps)
    lines += [f"Cload_{o} {o.lower()} 0 {PINCAP_LOAD_FF}f" for o in c.outputs]
    lines.append(sim.instance_line(net, c))
    t, i_in = _source_current(c, lines, work, f"{c.name}_pincap_{pin}_{corner}", "pincap",
                              f"vin_{pin.lower()}", tstop)
    q_rise = sim._integrate(t, i_in, 0.0, t2)
    q_fall = sim._integrate(t, i_in, t2, tstop)
    return {"rise_fF": q_rise / vdd * 1e15, "fall_fF": -q_fall / vdd * 1e15}


def _source_current(c: Cell, lines: list[str], work: Path, name: str, step: str,
                    source: str, tstop: float):
    """Run a transient deck; return time and the current flowing out of ``source``
    into the cell (ngspice reports it flowing + -> - inside the source)."""
    name = sim._safe(name)
    f = f"{name}.txt"
    body = [f"tran {CAP_TSTEP_PS * 1e-12:.4e} {tstop:.6e} 0 {CAP_TSTEP_PS * 1e-12:.4e}",
            f"wrdata {f} i({source})"]
    sim.run_deck("\n".join(lines + sim._control(body)) + "\n", work, name, cell=c.name,
                 step=step, outputs=[f])
    a = sim.read_wrdata(work / f, 1, cell=c.name, step=step)
    return a[:, 0], -a[:, 1]


def _bias_cap(c: Cell, net: Path, corner: str, pin: str, work: Path) -> dict:
    """Capacitance (fF) of a bias pin: charge for a BIAS_STEP_V ramp up and back."""
    _, vdd, _ = sim.corner_params(corner)
    bias = sim.bias_for(corner)
    v0 = bias[pin]
    vec = valid_vectors(c)[0] if c.inputs else {}
    t1, ramp, W = 50e-12, 100e-12, 2e-9
    t2, tstop = t1 + W, t1 + 2 * W
    wave = sim._pwl([(0, v0), (t1, v0), (t1 + ramp, v0 + BIAS_STEP_V), (t2, v0 + BIAS_STEP_V),
                     (t2 + ramp, v0)])
    hdr, _ = sim._header(c, corner, "biascap")
    lines = hdr + [f".include {net.resolve()}"]
    for ln in sim._supplies_and_bias(c, vdd, bias):
        if ln.startswith(f"Vbias_{pin} "):
            ln = f"Vbias_{pin} {pin.lower()} 0 {wave}"
        lines.append(ln)
    lines += _sources(c, vdd, vec, {})
    lines += [f"Cload_{o} {o.lower()} 0 {PINCAP_LOAD_FF}f" for o in c.outputs]
    lines.append(sim.instance_line(net, c))
    t, i_in = _source_current(c, lines, work, f"{c.name}_biascap_{pin}_{corner}", "biascap",
                              f"vbias_{pin.lower()}", tstop)
    q_up = sim._integrate(t, i_in, 0.0, t2)
    q_dn = sim._integrate(t, i_in, t2, tstop)
    return {"cap_fF": 0.5 * (q_up - q_dn) / BIAS_STEP_V * 1e15}


def _leakage(c: Cell, net: Path, corner: str, work: Path) -> dict:
    """Leakage (pW) per valid input state: the operating point's VDD supply
    current, the operating point found by gmin stepping (sim.OP_RETRY_OPTION,
    as the delay bench): ngspice's default path lands floating TG-stack
    nodes where the extraction's node numbering puts them (ct_pdl3_x1 at
    slow: one state 3184 pW in one run, 3228 pW in another, and once a wrong
    operating point, +48 uA into VDD).  A state whose VDD source takes current
    in (below zero) is redone by the default path; still below zero is an
    error."""
    pw, _ = sim._rail_pins(c)
    vecs = valid_vectors(c) if c.inputs else [{}]
    per: list = []
    for options in ((sim.OP_RETRY_OPTION,), ()):
        vdd, vals = sim._dc_vectors(net, c, corner, work, "lib_leak", vecs,
                                    [f"i(vsup_{pw.lower()})"], None, sim.DEFAULT_TIMEOUT_S,
                                    options)
        per = [(v, -float(x[0]) * vdd * 1e12) for v, x in zip(vecs, vals)]  # pW
        bad = [when_string(v) for v, p in per if p < 0]
        if not bad:
            break
    else:
        raise LibertyError(f"{c.name}: liberty: leakage at {corner}: the VDD source takes "
                           f"current in at {', '.join(bad)} (no operating point)")
    return {"states": [[when_string(v), p] for v, p in per],
            "mean_pW": float(np.mean([p for _, p in per]))}


# ----------------------------------------------------------------- latch benches
CONSTR_SLEW_NS = 0.06  # data and clock slew of the setup/hold bench
CONSTR_LOAD_FF = 3.0  # load on every output of the setup/hold bench
CONSTR_CLK_NS = 4.0  # clock-fall 50 % time in the setup/hold bench
CONSTR_CHECK_NS = 2.0  # held value judged this long after the clock fall
CONSTR_RANGE_NS = (-3.5, 1.5)  # data 50 % offset from the clock fall 50 %, searched
CONSTR_RES_PS = 2.0  # bisection resolution
CLK_FALL_SLEW_NS = 0.06  # the (unmeasured) falling clock edge of the enable-arc bench


def _latch_pair(c: Cell, rising: bool) -> tuple[dict, dict]:
    """(old, new) transparent input vectors for the first data pin rising
    (``rising``) or falling; every data pin flips (pairs stay complementary)."""
    en = c.enable
    data = [i for i in c.inputs if i not in (en, en + "B")]
    if any(sim.complement_of(c, i) not in data for i in data):
        raise LibertyError(f"{c.name}: liberty: latch data pins must be differential pairs")
    old = next(v for v in valid_vectors(c) if v[en] and v[data[0]] == (0 if rising else 1))
    new = dict(old, **{i: 1 - old[i] for i in data})
    for o in c.outputs:
        if sim.eval_verilog(c.function[o], old) == sim.eval_verilog(c.function[o], new):
            raise LibertyError(f"{c.name}: liberty: {o} does not change with the data")
    return old, new


def _latch_tran(c: Cell, net: Path, corner: str, work: Path, name: str, waves: dict,
                load_fF: float, tstop: float, dt: float) -> tuple[np.ndarray, dict]:
    """One transient of a latch: PWL ``waves`` {pin: [(t, level 0/1)]}, load on
    every output.  Returns t and {"<pin>": v, "i_vdd": .., "i_vss": ..}."""
    _, vdd, _ = sim.corner_params(corner)
    pw, gn = sim._rail_pins(c)
    hdr, _ = sim._header(c, corner, name)
    lines = hdr + [f".include {net.resolve()}"]
    lines += sim._supplies_and_bias(c, vdd, sim.bias_for(corner))
    for i in c.inputs:
        lines.append(f"Vin_{i} {i.lower()} 0 " + sim._pwl([(t, x * vdd) for t, x in waves[i]]))
    lines += [f"Cload_{o} {o.lower()} 0 {load_fF}f" for o in c.outputs]
    lines.append(sim.instance_line(net, c))
    nm = sim._safe(f"{c.name}_{name}_{corner}")
    f = f"{nm}.txt"
    probes = [f"v({c.enable.lower()})"] + [f"v({o.lower()})" for o in c.outputs] + \
        [f"i(vsup_{pw.lower()})", f"i(vsup_{gn.lower()})"]
    body = [f"tran {dt:.4e} {tstop:.6e} 0 {dt:.4e}", f"wrdata {f} " + " ".join(probes)]
    sim.run_deck("\n".join(lines + sim._control(body)) + "\n", work, nm, cell=c.name,
                 step=name, outputs=[f])
    a = sim.read_wrdata(work / f, len(probes), cell=c.name, step=name)
    t = a[:, 0]
    if t[-1] < tstop * 0.999:
        raise LibertyError(f"{c.name}: {name}: transient stopped at {t[-1]:.3e} s")
    out = {c.enable: a[:, 1]}
    for k, o in enumerate(c.outputs):
        out[o] = a[:, 2 + k]
    out["i_vdd"], out["i_vss"] = -a[:, -2], a[:, -1]
    return t, out


def _clk_point(c: Cell, net: Path, corner: str, slew_ns: float, load_fF: float, work: Path,
               dep: list[dict] | None = None) -> dict:
    """Enable arcs (enable rising -> every output) at one (clock slew, load) point.

    Transparent on vector *old*; the enable falls (CLK_FALL_SLEW_NS), 200 ps
    later the data flips to *new* (held: outputs unchanged), 600 ps after the
    fall the enable rises with slew S: every output switches (edge 1); window
    W later the same back to *old* (edge 2).  The enable's complement is driven
    as its exact complement.  Delay: enable 50 % -> output 50 % (negative
    when the output crosses first: slow ramp, small load); transition
    20-80 %; internal energy of each enable-rise window: VDD (Q_VDD + Q_VSS)/2
    minus every load's C V dV / 2, split equally between the outputs (both
    switch on the same edge).  Window and step from the data arc's four
    pilots (:func:`_estimate`), the window x4 until every output has settled
    within SETTLE_TOL at both window ends, the step redone if the outputs'
    transitions ask for a finer one (:func:`_fine_run`).
    """
    _, vdd, _ = sim.corner_params(corner)
    en, enb = c.enable, c.enable + "B"
    old, new = _latch_pair(c, True)
    ramp = slew_ns / 0.6 * 1e-9
    rf = CLK_FALL_SLEW_NS / 0.6 * 1e-9
    def run(w_ps, dt_ps, grows):
        W, dt, runs = w_ps * 1e-12, dt_ps * 1e-12, 0
        while True:
            runs += 1
            ta = 50e-12
            t1 = ta + 600e-12
            t2 = t1 + ramp + W
            t3 = t2 + 600e-12
            tstop = t3 + ramp + W
            clk = [(0, 1), (ta, 1), (ta + rf, 0), (t1, 0), (t1 + ramp, 1), (t2, 1),
                   (t2 + rf, 0), (t3, 0), (t3 + ramp, 1)]
            waves = {en: clk, enb: [(t, 1 - x) for t, x in clk]}
            for i in c.inputs:
                if i in (en, enb):
                    continue
                a, b = old[i], new[i]
                waves[i] = [(0, a), (ta + 200e-12, a), (ta + 300e-12, b), (t2 + 200e-12, b),
                            (t2 + 300e-12, a)]
            t, v = _latch_tran(c, net, corner, work, "clkarc", waves, load_fF, tstop, dt)
            ends = ((t2, new), (tstop, old))
            if all(abs(np.interp(te, t, v[o]) - sim.eval_verilog(c.function[o], vec) * vdd)
                   <= SETTLE_TOL * vdd for te, vec in ends for o in c.outputs):
                break
            if W * 4 > 500e-9:
                raise LibertyError(f"{c.name}: clkarc: outputs did not settle")
            W *= 4
            dt *= 4 if grows else 1
        res = {"window_ps": W * 1e12, "runs": runs}
        for ws, we, vec in ((t1, t2, new), (t3, tstop, old)):
            tc = sim._first_cross(t, v[en], 0.5 * vdd, True, ws)
            e_sup = 0.5 * vdd * (sim._integrate(t, v["i_vdd"], ws, we)
                                 + sim._integrate(t, v["i_vss"], ws, we)) * 1e15
            e_load = 0.0
            for o in c.outputs:
                e_load += 0.5 * load_fF * vdd * abs(float(np.interp(we, t, v[o])
                                                          - np.interp(ws, t, v[o])))
            for o in c.outputs:
                up = sim.eval_verilog(c.function[o], vec) == 1
                e = "rise" if up else "fall"
                # searched from the start of the CLK ramp: with a slow ramp and a
                # small load the output can cross 50 % before CLK does (delay < 0)
                to = sim._first_cross(t, v[o], 0.5 * vdd, up, ws)
                a20 = sim._first_cross(t, v[o], (0.2 if up else 0.8) * vdd, up, ws)
                a80 = sim._first_cross(t, v[o], (0.8 if up else 0.2) * vdd, up, ws)
                if tc is None or to is None or a20 is None or a80 is None or a80 > we:
                    raise LibertyError(f"{c.name}: clkarc {en}->{o}: no output {e} edge")
                res[f"{o}:tpd_{e}_ns"] = (to - tc) * 1e9
                res[f"{o}:tr_{e}_ns"] = (a80 - a20) * 1e9
                res[f"{o}:int_{e}_fJ"] = (e_sup - e_load) / len(c.outputs)
        trs = [res[k] * 1e3 for k in res if ":tr_" in k]
        tpds = [res[k] * 1e3 for k in res if ":tpd_" in k]
        res.update(tr_min_ps=min(trs), tr_max_ps=max(trs), tpd_max_ps=max(tpds),
                   tpd_min_ps=min(abs(x) for x in tpds))
        return res

    return _fine_run(run, _planned(slew_ns, load_fF, dep, TSTEP_MAX_PS, False),
                     f"{c.name}: liberty clkarc @ {corner}")


def _constraint(c: Cell, net: Path, corner: str, kind: str, rising: bool, work: Path) -> dict:
    """setup_falling / hold_falling of the data (first data pin rising or
    falling, every data pin flipping with it) against the enable's fall.

    Bench: transparent on *old* (settled), enable 50 % fall at CONSTR_CLK_NS,
    data 50 % at the fall + offset; slews CONSTR_SLEW_NS, CONSTR_LOAD_FF on
    every output.  Judged CONSTR_CHECK_NS after the fall.  setup: the new value
    is latched - every output within LOGIC_TOL of VDD of its new rail; hold:
    the old value is kept - every output within LOGIC_TOL of its old rail
    (one-sided, as :func:`creeptune.sim.seq_check`: past the rail counts).
    Bisection (to CONSTR_RES_PS) on the offset in CONSTR_RANGE_NS; setup =
    -(largest offset that latches the new value), hold = smallest offset that
    keeps the old one.  Both ends of the range are checked first.
    """
    _, vdd, _ = sim.corner_params(corner)
    en, enb = c.enable, c.enable + "B"
    old, new = _latch_pair(c, rising)
    r = CONSTR_SLEW_NS / 0.6 * 1e-9
    tc = CONSTR_CLK_NS * 1e-9
    tstop = tc + CONSTR_CHECK_NS * 1e-9
    dt = 2e-12
    n = [0]

    def ok(off_ns: float) -> bool:
        n[0] += 1
        td = tc + off_ns * 1e-9
        clk = [(0, 1), (tc - r / 2, 1), (tc + r / 2, 0)]
        waves = {en: clk, enb: [(t, 1 - x) for t, x in clk]}
        for i in c.inputs:
            if i not in (en, enb):
                waves[i] = [(0, old[i]), (td - r / 2, old[i]), (td + r / 2, new[i])]
        t, v = _latch_tran(c, net, corner, work, f"{kind}_{'r' if rising else 'f'}_{n[0]}",
                           waves, CONSTR_LOAD_FF, tstop, dt)
        want = new if kind == "setup" else old
        # one-sided, as sim.seq_check: a floating output kicked past its rail
        # by the edges keeps its value
        return all((float(v[o][-1]) >= (1 - sim.LOGIC_TOL) * vdd)
                   if sim.eval_verilog(c.function[o], want) else
                   (float(v[o][-1]) <= sim.LOGIC_TOL * vdd) for o in c.outputs)

    lo, hi = CONSTR_RANGE_NS  # setup: passes at lo, fails at hi; hold: the reverse
    good, bad = (lo, hi) if kind == "setup" else (hi, lo)
    if not ok(good) or ok(bad):
        raise LibertyError(f"{c.name}: {kind} bench: no pass/fail bracket in "
                           f"{CONSTR_RANGE_NS} ns ({corner}, {'rise' if rising else 'fall'})")
    while abs(good - bad) * 1e3 > CONSTR_RES_PS:
        mid = 0.5 * (good + bad)
        if ok(mid):
            good = mid
        else:
            bad = mid
    val = -good if kind == "setup" else good
    return {"value_ns": val, "runs": n[0]}


# ----------------------------------------------------------------- task pool
@dataclass
class Task:
    key: tuple
    cost: float  # rough relative runtime, for ordering
    fn: object
    args: tuple
    needs: tuple = ()  # keys of results passed as dep=[...]
    provides: tuple = ()  # a batch: the keys of the results it returns ({key: result})


def make_tasks(cells: list[Cell], build: Path, work: Path) -> list[Task]:
    tasks = []
    for c in cells:
        check_supported(c)
        net = netlist_of(c, build)
        has_devices = c.kind in ("logic", "tie", "latch")
        # scheduling weight (order only): the extracted netlist's size, so the
        # big cells' long runs start first and do not trail at the end
        wt = max(1.0, net.stat().st_size / 20000) if net.exists() else 1.0
        for corner in CORNERS:
            w = work / c.name / corner
            if has_devices:
                tasks.append(Task((c.name, corner, "leak"), wt, _leakage, (c, net, corner, w / "leak")))
                for b in (p.name for p in c.pins if p.use == "bias"):
                    tasks.append(Task((c.name, corner, "biascap", b), wt, _bias_cap,
                                      (c, net, corner, b, w / f"biascap_{b}")))
            if c.kind not in ("logic", "latch"):
                continue
            for i in c.inputs:
                tasks.append(Task((c.name, corner, "pincap", i), 2 * wt, _pin_cap,
                                  (c, net, corner, i, w / f"pincap_{i}")))
            seed: tuple = ()
            refs: dict = {}  # (output, sense) -> the reference arc's (pilot keys, rest keys)
            for inp, out, sense in arcs(c):
                for mi, mode in enumerate(arc_modes(c, inp, out)):
                    cm = mode_cell(c, out, mode)
                    pilots = _pilot_keys((c.name, corner, "arc", inp, out, mi))
                    sfx = f"_m{mi}" if mode else ""
                    first, rest = [], []
                    for si, s in enumerate(SLEWS_NS):
                        for li, ld in enumerate(LOADS_FF):
                            key = (c.name, corner, "arc", inp, out, mi, si, li)
                            pw = w / f"{inp}_{out}_{si}_{li}{sfx}"
                            (first if key in pilots else rest).append((key, s, ld, pw))
                    # the pilots first (their search starts from the pilots of
                    # the cell's first arc), then the rest from them
                    # cost (order only): a batch's points; the pilots' counts
                    # the batch waiting on them too, so that a big cell's batch
                    # starts before a small cell's pilots
                    rest_cost = wt * sum(1 + s + ld / 50 for _, s, ld, _ in rest)
                    tasks.append(Task((c.name, corner, "pilots", inp, out, mi),
                                      wt * 10 + rest_cost,
                                      _arc_pilots, (cm, net, corner, inp, out, first,
                                                    w / f"{inp}_{out}_pilots{sfx}"),
                                      seed, provides=pilots))
                    rest_keys = tuple(k for k, *_ in rest)
                    ref = refs.setdefault((out, sense), (pilots, rest_keys))
                    needs = pilots if ref[0] == pilots else pilots + ref[0] + ref[1]
                    tasks.append(Task((c.name, corner, "arcs", inp, out, mi), rest_cost,
                                      _arc_rest, (cm, net, corner, inp, out, rest,
                                                  w / f"{inp}_{out}_batch{sfx}"),
                                      needs, provides=rest_keys))
                    seed = seed or pilots
            if c.kind == "latch":
                inp, out, _ = arcs(c)[0]
                pilots = _pilot_keys((c.name, corner, "arc", inp, out, 0))
                for si, s in enumerate(SLEWS_NS):
                    for li, ld in enumerate(LOADS_FF):
                        tasks.append(Task((c.name, corner, "clk", si, li), wt * (1 + s + ld / 50),
                                          _clk_point, (c, net, corner, s, ld,
                                                       w / f"clk_{si}_{li}"), pilots))
                for kind in ("setup", "hold"):
                    for rising in (True, False):
                        tasks.append(Task((c.name, corner, "constraint", kind, rising), 50 * wt,
                                          _constraint, (c, net, corner, kind, rising,
                                                        w / f"{kind}_{int(rising)}")))
    return tasks


def run_tasks(tasks: list[Task], jobs: int, log=print) -> dict:
    """Run every task on a thread pool (pilots and long ones first; a task with
    ``needs`` starts when that task is done); raise if any failed."""
    waiting = sorted(tasks, key=lambda t: -t.cost)
    res, errors, failed, spent = {}, [], set(), {}
    t0 = time.monotonic()
    n = 0
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        running = {}

        def submit_ready():
            for t in list(waiting):
                if all(k in res for k in t.needs):
                    kw = {"dep": [res[k] for k in t.needs]} if t.needs else {}
                    running[ex.submit(_timed, t.fn, *t.args, **kw)] = t
                    waiting.remove(t)
                elif any(k in failed for k in t.needs):
                    errors.append(f"{t.key}: not run, {t.needs} failed")
                    failed.update((t.key,) + t.provides)
                    waiting.remove(t)

        submit_ready()
        while running:
            fu = next(as_completed(list(running)))
            t = running.pop(fu)
            n += 1
            try:
                r, secs = fu.result()
                res.update(r if t.provides else {t.key: r})
                spent[(t.key[0], t.key[2])] = spent.get((t.key[0], t.key[2]), 0.0) + secs
                st = "ok"
            except Exception as e:  # named, collected, raised below
                errors.append(f"{t.key}: {e}")
                failed.update((t.key,) + t.provides)
                st = "FAIL"
            if st != "ok" or n % 20 == 0 or n == len(tasks):
                log(f"[liberty] {n}/{len(tasks)} {' '.join(map(str, t.key))}: {st} "
                    f"({time.monotonic() - t0:.0f} s elapsed)", flush=True)
            submit_ready()
    if errors:
        raise LibertyError("liberty: characterisation failed:\n  " + "\n  ".join(errors))
    # where the time went: simulation seconds (one ngspice each) per cell and bench
    per_cell: dict[str, float] = {}
    for (cname, _), v in spent.items():
        per_cell[cname] = per_cell.get(cname, 0.0) + v
    total = sum(per_cell.values()) or 1.0
    log(f"[liberty] {total:.0f} s of simulation in all; by cell (bench seconds):", flush=True)
    for cname, v in sorted(per_cell.items(), key=lambda kv: -kv[1]):
        parts = ", ".join(f"{k} {x:.0f}" for (cn, k), x in sorted(spent.items()) if cn == cname)
        log(f"[liberty]   {cname:16} {v:7.0f} s ({100 * v / total:4.1f} %): {parts}", flush=True)
    return res


def _timed(fn, *args, **kw):
    t = time.monotonic()
    r = fn(*args, **kw)
    return r, time.monotonic() - t


# ----------------------------------------------------------------- writer
def fmt(v: float) -> str:
    if not math.isfinite(v):
        raise LibertyError(f"non-finite value {v}")
    s = f"{v:.{SIG_DIGITS}g}"
    return "0" if float(s) == 0 else s


def _row(vals) -> str:
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _table(name: str, template: str, grid: np.ndarray, ind: int) -> list[str]:
    p = " " * ind
    L = [f"{p}{name} ({template}) {{",
         f"{p}  index_1 ({_row(SLEWS_NS)});",
         f"{p}  index_2 ({_row(LOADS_FF)});",
         f"{p}  values ( \\"]
    rows = [f"{p}    {_row(r)}" for r in grid]
    L += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    L += [f"{p}  );", f"{p}}}"]
    return L


def _grid(res: dict, cname: str, corner: str, inp: str, out: str, q: str,
          mi: int = 0) -> np.ndarray:
    return np.array([[res[(cname, corner, "arc", inp, out, mi, si, li)][q]
                      for li in range(len(LOADS_FF))] for si in range(len(SLEWS_NS))])


def lib_text(cells: list[Cell], corner: str, res: dict, areas: dict[str, float]) -> str:
    section, vdd, temp = sim.corner_params(corner)
    bias = sim.bias_for(corner)
    name = LIB_NAMES[corner]
    n1, n2 = len(SLEWS_NS), len(LOADS_FF)
    dt, pt = f"delay_template_{n1}x{n2}", f"energy_template_{n1}x{n2}"
    bias_txt = ", ".join(f"{k} = {v:.3f} V" for k, v in sorted(bias.items()))
    L = [
        f"/* {name}: creeptune quiet delay cells, IHP SG13G2, corner {corner}",
        f"   ({section}, VDD {vdd:.2f} V, {temp:g} C).",
        "   Generated by creeptune.views.liberty from ngspice runs on the extracted",
        "   (klayout-pex 2.5D) netlists; do not edit (make liberty liberty-update).",
        f"   Operating bias of every cell: {bias_txt} (pin attribute",
        "   ct_bias_voltage, cell attribute ct_operating_bias); timing is valid only",
        "   at this bias.  Input drive: ideal ramp, slew 20-80 %; thresholds 50 %.",
        "   internal_power: VDD*(Q_VDD+Q_VSS)/2 - C_load*VDD^2/2 per output edge. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_temperature : {temp:g};",
        f"  nom_voltage : {vdd:g};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {fmt(SLEWS_NS[-1])};",
        "  define (ct_bias_voltage, pin, float);",
        "  define (ct_operating_bias, cell, string);",
        f"  voltage_map (VDD, {vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {temp:g};",
        f"    voltage : {vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({dt}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(SLEWS_NS)});",
        f"    index_2 ({_row(LOADS_FF)});",
        "  }",
        f"  power_lut_template ({pt}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(SLEWS_NS)});",
        f"    index_2 ({_row(LOADS_FF)});",
        "  }",
    ]
    for c in sorted(cells, key=lambda c: c.name):
        L += _cell_text(c, corner, res, areas[c.name], bias, dt, pt)
    L.append("}")
    return "\n".join(L) + "\n"


def _cell_text(c: Cell, corner: str, res: dict, area: float, bias: dict, dt: str,
               pt: str) -> list[str]:
    pw, gn = sim._rail_pins(c)
    bias_pins = [p.name for p in c.pins if p.use == "bias"]
    L = [f"  cell ({c.name}) {{", f"    area : {fmt(area)};"]
    if bias_pins:
        L.append("    ct_operating_bias : \"" +
                 " ".join(f"{b}={bias[b]:.3f}V" for b in bias_pins) + "\";")
    if c.kind in ("tap", "fill"):
        L += ["    dont_touch : true;", "    dont_use : true;",
              "    is_filler_cell : true;" if c.kind == "fill" else "    is_tap_cell : true;",
              "    cell_leakage_power : 0;"]
    if c.kind == "tie":
        L.append("    dont_touch : true;")
    leak = res.get((c.name, corner, "leak"))
    if leak:
        L.append(f"    cell_leakage_power : {fmt(leak['mean_pW'])};")
        if len(leak["states"]) > 1:
            for when, p in leak["states"]:
                L += ["    leakage_power () {", f"      when : \"{when}\";",
                      f"      value : {fmt(p)};", "    }"]
    L += [f"    pg_pin ({pw}) {{", f"      voltage_name : VDD;",
          "      pg_type : primary_power;", "    }",
          f"    pg_pin ({gn}) {{", f"      voltage_name : VSS;",
          "      pg_type : primary_ground;", "    }"]
    rel = [f"      related_power_pin : {pw};", f"      related_ground_pin : {gn};"]
    latch = c.kind == "latch"
    en = c.enable if latch else None
    if latch:
        # one latch group per output: Z and ZN each from their own data pin
        for o in sorted(c.outputs):
            L += [f"    latch (\"IQ_{o}\", \"IQN_{o}\") {{",
                  f"      enable : \"{en}\";",
                  f"      data_in : \"{liberty_function(c.function[o])}\";", "    }"]
    for i in c.inputs:
        cap = res[(c.name, corner, "pincap", i)]
        L += [f"    pin ({i}) {{"]
        if latch and i == en + "B":
            L.append(f"      /* complement of {en}: must be driven as !{en}; no timing arcs */")
        if i in getattr(c, "static", ()):
            L.append("      /* static select (configuration): change it only while the data "
                     "are quiet; no timing arcs */")
        L += ["      direction : input;", *rel]
        if latch and i == en:
            L.append("      clock : true;")
        L += [f"      capacitance : {fmt(0.5 * (cap['rise_fF'] + cap['fall_fF']))};",
              f"      rise_capacitance : {fmt(cap['rise_fF'])};",
              f"      fall_capacitance : {fmt(cap['fall_fF'])};",
              f"      max_transition : {fmt(SLEWS_NS[-1])};"]
        if latch and i not in (en, en + "B"):
            first = [x for x in c.inputs if x not in (en, en + "B")][0]
            same = i == first  # this pin rises with the first data pin
            for kind in ("setup", "hold"):
                rv = res[(c.name, corner, "constraint", kind, same)]["value_ns"]
                fv = res[(c.name, corner, "constraint", kind, not same)]["value_ns"]
                L += ["      timing () {", f"        related_pin : \"{en}\";",
                      f"        timing_type : {kind}_falling;",
                      f"        rise_constraint (scalar) {{ values (\"{fmt(rv)}\"); }}",
                      f"        fall_constraint (scalar) {{ values (\"{fmt(fv)}\"); }}",
                      "      }"]
        L.append("    }")
    for b in bias_pins:
        bc = res.get((c.name, corner, "biascap", b))
        L += [f"    pin ({b}) {{",
              f"      /* bias input, no timing arcs: hold at {bias[b]:.3f} V */",
              "      direction : input;", *rel,
              f"      capacitance : {fmt(bc['cap_fF']) if bc else '0'};",
              f"      ct_bias_voltage : {bias[b]:.3f};", "    }"]
    cell_arcs = arcs(c) if c.kind in ("logic", "latch") else []
    for o in sorted(c.outputs):
        L += [f"    pin ({o}) {{", "      direction : output;", *rel,
              f"      function : \"{f'IQ_{o}' if latch else liberty_function(c.function[o])}\";"]
        if c.kind in ("logic", "latch"):
            L.append(f"      max_capacitance : {fmt(LOADS_FF[-1])};")
        for inp, out, sense in cell_arcs:
            if out != o:
                continue
            for mi, mode in enumerate(arc_modes(c, inp, out)):
                meas = res[(c.name, corner, "arc", inp, out, mi, 0, 0)]["sense"]
                if meas != sense.split("_")[0]:
                    raise LibertyError(f"{c.name}: {inp}->{out}: bench sense {meas} != {sense}")
                g = lambda q: _grid(res, c.name, corner, inp, out, q, mi)  # noqa: E731
                when = [f"        when : \"{when_string(mode)}\";"] if mode else []
                L += ["      timing () {", f"        related_pin : \"{inp}\";", *when,
                      f"        timing_sense : {sense};", "        timing_type : combinational;"]
                L += _table("cell_rise", dt, g("tpd_rise_ns"), 8)
                L += _table("rise_transition", dt, g("tr_rise_ns"), 8)
                L += _table("cell_fall", dt, g("tpd_fall_ns"), 8)
                L += _table("fall_transition", dt, g("tr_fall_ns"), 8)
                L += ["      }"]
                if c.family in PASS_FAMILIES:
                    continue
                L += ["      internal_power () {", f"        related_pin : \"{inp}\";", *when]
                L += _table("rise_power", pt, g("int_rise_fJ"), 8)
                L += _table("fall_power", pt, g("int_fall_fJ"), 8)
                L += ["      }"]
        if latch:
            def g(q):
                return np.array([[res[(c.name, corner, "clk", si, li)][f"{o}:{q}"]
                                  for li in range(len(LOADS_FF))]
                                 for si in range(len(SLEWS_NS))])
            L += ["      timing () {", f"        related_pin : \"{en}\";",
                  "        timing_type : rising_edge;"]
            L += _table("cell_rise", dt, g("tpd_rise_ns"), 8)
            L += _table("rise_transition", dt, g("tr_rise_ns"), 8)
            L += _table("cell_fall", dt, g("tpd_fall_ns"), 8)
            L += _table("fall_transition", dt, g("tr_fall_ns"), 8)
            L += ["      }", "      internal_power () {", f"        related_pin : \"{en}\";"]
            L += _table("rise_power", pt, g("int_rise_fJ"), 8)
            L += _table("fall_power", pt, g("int_fall_fJ"), 8)
            L += ["      }"]
        L.append("    }")
    L.append("  }")
    return L


def characterise(cells: list[Cell] | None = None, out: Path | None = None,
                 build: Path = BUILD, jobs: int | None = None, log=print) -> dict:
    """Characterise *cells* (default: all) at every corner; write the .lib files.

    Returns {"files": [...], "seconds": wall time, "points": n tasks, "jobs": n}.
    """
    cells = list(all_cells().values()) if cells is None else cells
    out = Path(out) if out else build / "views" / "lib"
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    for c in cells:
        check_supported(c)
        net = netlist_of(c, build)
        if c.kind in ("logic", "tie", "latch") and not net.exists():
            raise LibertyError(f"{c.name}: liberty: no extracted netlist {net}; run `flow pex`")
    t0 = time.monotonic()
    tasks = make_tasks(cells, build, build / "runs" / "liberty")
    log(f"[liberty] {len(tasks)} simulations on {jobs} workers", flush=True)
    res = run_tasks(tasks, jobs, log)
    areas = {c.name: cell_area(c) for c in cells}
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for corner in CORNERS:
        p = out / f"{LIB_NAMES[corner]}.lib"
        p.write_text(lib_text(cells, corner, res, areas), encoding="utf-8", newline="\n")
        files.append(p)
    secs = time.monotonic() - t0
    raw = {" ".join(map(str, k)): v for k, v in sorted(res.items(), key=lambda kv: str(kv[0]))}
    # raw numbers beside the other step results (build/views/ is copied to views/
    # by `make views`: nothing but the .lib files goes there)
    rawp = build / "results" / "liberty" / f"raw_{out.name}.json"
    rawp.parent.mkdir(parents=True, exist_ok=True)
    rawp.write_text(json.dumps(raw, indent=0, sort_keys=True))
    log(f"[liberty] wrote {len(files)} files to {out} in {secs:.1f} s "
        f"({len(tasks)} simulations, {jobs} workers)", flush=True)
    return {"files": [str(f) for f in files], "seconds": secs, "points": len(tasks), "jobs": jobs}


# ----------------------------------------------------------------- reading / comparing
_TOKENS = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


def parse(text: str) -> dict:
    """Minimal Liberty reader: {'name','args','attrs':{k:v},'groups':[...]}.

    Enough for our own files (simple and complex attributes, nested groups).
    Complex attribute values are lists of strings.
    """
    toks = [t for t in _TOKENS.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def group(name, args):
        nonlocal pos
        g = {"name": name, "args": args, "attrs": {}, "groups": []}
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            key = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = toks[pos].strip('"')
                pos += 1
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                g["attrs"][key] = val
            elif toks[pos] == "(":
                pos += 1
                a = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        a.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g["groups"].append(group(key, a))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g["attrs"].setdefault(key, a)
            else:
                raise LibertyError(f"parse error near '{key} {toks[pos]}'")
        return g

    top = group("<file>", [])
    if len(top["groups"]) != 1 or top["groups"][0]["name"] != "library":
        raise LibertyError("expected one library group")
    return top["groups"][0]


def floats(s: str | list) -> list[float]:
    if isinstance(s, list):
        return [x for item in s for x in floats(item)]
    return [float(x) for x in s.replace(",", " ").split()]


def find(g: dict, name: str, arg: str | None = None) -> list[dict]:
    return [x for x in g["groups"] if x["name"] == name and (arg is None or x["args"][:1] == [arg])]


def table(g: dict) -> tuple[list[float], list[float], np.ndarray]:
    i1, i2 = floats(g["attrs"]["index_1"]), floats(g["attrs"]["index_2"])
    v = np.array(floats(g["attrs"]["values"])).reshape(len(i1), len(i2))
    return i1, i2, v


def bilinear(i1, i2, v: np.ndarray, x: float, y: float) -> float:
    """Bilinear interpolation in (index_1, index_2); extrapolates linearly at edges."""
    def seg(ax, q):
        k = int(np.clip(np.searchsorted(ax, q) - 1, 0, len(ax) - 2))
        return k, (q - ax[k]) / (ax[k + 1] - ax[k])
    a, fx = seg(i1, x)
    b, fy = seg(i2, y)
    return float((1 - fx) * (1 - fy) * v[a, b] + fx * (1 - fy) * v[a + 1, b]
                 + (1 - fx) * fy * v[a, b + 1] + fx * fy * v[a + 1, b + 1])


_NUM = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def compare(ref: str, new: str, rel: float = REL_TOL, abs_tol: float = ABS_TOL) -> list[str]:
    """Differences between two Liberty texts: the text with every number taken out
    must be identical; the numbers pairwise within *rel* (relative to the larger
    magnitude) or *abs_tol*.  Returns human-readable problems ([] = same)."""
    sa, sb = _NUM.split(ref), _NUM.split(new)
    na, nb = _NUM.findall(ref), _NUM.findall(new)
    probs = []
    if sa != sb:
        la, lb = _NUM.sub("#", ref).splitlines(), _NUM.sub("#", new).splitlines()
        for k, (x, y) in enumerate(itertools.zip_longest(la, lb, fillvalue="<EOF>"), 1):
            if x != y:
                probs.append(f"structure differs at line {k}: '{x.strip()}' vs '{y.strip()}'")
                break
        return probs or ["structure differs"]
    lines = np.cumsum([s.count("\n") for s in sa])
    for k, (x, y) in enumerate(zip(na, nb)):
        a, b = float(x), float(y)
        if abs(a - b) > max(abs_tol, rel * max(abs(a), abs(b))):
            probs.append(f"line {lines[k] + 1}: {x} vs {y} "
                         f"({abs(a - b) / max(abs(a), abs(b)) * 100:.2f} % > {rel * 100:g} %)")
    return probs


_CELL_GROUP = re.compile(r"^  cell \((\S+)\) \{\n.*?^  \}\n", re.S | re.M)


def splice(full: str, part: str) -> tuple[str, list[str]]:
    """``full`` with each cell group of ``part`` put in its place (a cell that
    ``full`` lacks is inserted in name order; the header stays ``full``'s):
    re-characterising a few changed cells gives the text a full run gives,
    since every cell's groups come from its own simulations only."""
    new = {m.group(1): m.group(0) for m in _CELL_GROUP.finditer(part)}
    if not new:
        raise LibertyError("liberty: splice: the partial file has no cell group")
    old = {m.group(1): m.group(0) for m in _CELL_GROUP.finditer(full)}
    groups = dict(old, **new)
    first = _CELL_GROUP.search(full)
    head = full[:first.start()] if first else full[:full.rstrip().rfind("}")]
    tail = full[full.rfind("\n}") + 1:]
    return head + "".join(groups[n] for n in sorted(groups)) + tail, sorted(new)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="creeptune.views.liberty", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    a1 = sp.add_parser("characterise")
    a1.add_argument("--out", default=str(BUILD / "views" / "lib"))
    a1.add_argument("--cells", default="")
    a1.add_argument("--jobs", type=int, default=0)
    a3 = sp.add_parser("splice", help="replace the groups of some cells in committed "
                                         ".lib files by those of a partial run")
    a3.add_argument("part", help="folder of a `characterise --cells` run")
    a3.add_argument("into", help="folder of the full .lib files (views/lib)")
    a2 = sp.add_parser("compare")
    a2.add_argument("ref")
    a2.add_argument("new")
    a2.add_argument("--rel", type=float, default=REL_TOL)
    a = ap.parse_args(argv)
    if a.cmd == "characterise":
        lib = all_cells()
        cells = [lib[n] for n in a.cells.split(",")] if a.cells else list(lib.values())
        characterise(cells, Path(a.out), jobs=a.jobs or None)
        return 0
    if a.cmd == "splice":
        for corner in CORNERS:
            f = f"{LIB_NAMES[corner]}.lib"
            full = Path(a.into) / f
            text, names = splice(full.read_text(), (Path(a.part) / f).read_text())
            full.write_text(text, encoding="utf-8", newline="\n")
            print(f"{full}: {', '.join(names)} replaced")
        return 0
    p = compare(Path(a.ref).read_text(), Path(a.new).read_text(), a.rel)
    for x in p[:50]:
        print(x)
    print(f"{a.ref} vs {a.new}: {'same' if not p else f'{len(p)} differences'}")
    return 1 if p else 0


if __name__ == "__main__":
    sys.exit(main())
