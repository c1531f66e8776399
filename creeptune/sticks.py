"""Stick diagrams -> klayout.db geometry on the creeptune template.

A stick diagram is plain data: an ordered list of columns shared by the nMOS
row (bottom) and the pMOS row (top).  A column is either a diffusion
(:class:`Diff`, one net per row, contacted or not) or a gate (:class:`Gate`,
one net per row: the same net gives one poly line with its pad on level LI,
different nets give two poly lines cut between the rows, with pads on LN and
LP).  :class:`Wire` joins pads and straps with a horizontal Metal1 bar on a
named level; a bar carrying a bias net drops Via1 and Via2 onto its Metal3 track.
Ties (:class:`Tie`) are substrate / NWell taps under the rails.

:func:`compile_stick` turns a :class:`Stick` into a ``klayout.db.Layout`` with
one top cell, Metal1/Metal3 pin shapes (datatype 2) and labels (datatype 25).
Every coordinate comes from the kit rules (``kit.rule``) and the template;
same input, same bytes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as kdb

from . import template as T
from .kit import DBU, LAYERS, rule, snap


class StickError(ValueError):
    """A stick diagram that cannot be drawn; names the cell."""


@dataclass(frozen=True)
class Diff:
    n: str | None
    p: str | None
    cn: bool = True  # contacted in the nMOS row
    cp: bool = True
    n_to: str | None = None  # level the nMOS strap rises to (for a Wire)
    p_to: str | None = None  # level the pMOS strap drops to
    via: bool = False  # a strap carries a Via1 (a Metal1 landing Via1-wide)
    # False: the nMOS and pMOS straps of one net stay in their rows (joined by
    # a Metal2 Riser), leaving the middle free for Metal1 bars
    through: bool = True
    space: float = 0.0  # extra half width on both sides (room for Metal2 beside it)


@dataclass(frozen=True)
class Gate:
    n: str | None
    p: str | None
    wn: float = 0.0  # nMOS width (um) of the device under this gate
    wp: float = 0.0
    l: float = 0.13  # channel length (um); of the nMOS device when lp is given
    pad: str = "LI"  # level of the pad when n == p
    n_pad: str = "LN"
    p_pad: str = "LP"
    # False: no pad and no contact there; the poly line only reaches its
    # level (any of template.POLY_LEVELS), where a Bridge joins it to a
    # contacted pad elsewhere.  ``cont`` is for a same-net gate.
    cont: bool = True
    n_cont: bool = True
    p_cont: bool = True
    # Metal3 select bus (template.SEL_BELOW / SEL_ABOVE y) the nMOS / pMOS half's
    # contacted pad (LN / LP) reaches through a stub: Metal1 over its own gate,
    # Via1, a Metal2 pad, Via2 (tap multiplexers)
    n_bus: float | None = None
    p_bus: float | None = None
    # the pMOS device's channel length when it differs from the nMOS one (a
    # weak output inverter: long nMOS, short pMOS); None: ``l``.  The column is
    # as wide as the longer of the two, each poly is its own device's length
    lp: float | None = None

    @property
    def span(self) -> float:
        """Width of the column's poly: the longer channel."""
        return self.l if self.lp is None else max(self.l, self.lp)

    def length(self, row: str) -> float:
        return self.lp if (row == "p" and self.lp is not None) else self.l


@dataclass(frozen=True)
class Jump:
    """A contacted poly pad on ``level`` in a diffusion break (no device).

    It takes ``net`` from Metal1 (a Wire on the level) into poly, where a
    Bridge carries it on under the neighbouring Metal1 straps."""
    net: str
    level: str = "LI"

    @property
    def l(self) -> float:  # poly width of the column, for the placement
        return T.PAD  # the same in every template

    @property
    def span(self) -> float:
        return T.PAD  # the same in every template


@dataclass(frozen=True)
class Wire:
    level: str
    net: str
    c0: int  # first column index
    c1: int  # last column index
    # thin: M1.a high (M1.c = 0 over its length); a contact on it gets a cap of
    # full height (M1.c1 endcaps on two opposite sides).  A thin bar on LI
    # keeps M1.b from bars and caps on LN and LP, so they may overlap in x.
    thin: bool = False


@dataclass(frozen=True)
class Bridge:
    """A horizontal GatPoly bar, Gat.a high, on a poly level (template
    POLY_LEVELS) joining the poly of columns c0..c1 (gates or jumps of ``net``).

    It passes under Metal1 straps and through split gates whose halves leave
    the level free (Gat.b); it may not cross poly of another net."""
    level: str
    net: str
    c0: int
    c1: int


@dataclass(frozen=True)
class Riser:
    """A vertical Metal2 wire of ``net`` from y0 to y1 at a column centre line
    (``col``) or at a free position ``lead`` of the cell's lead-in (left end);
    Via1 down onto Metal1 at the y of ``v1`` (a strap or a stub there), Via2 up
    onto Metal3 at the y of ``v2`` (a Bus there)."""
    net: str
    y0: float
    y1: float
    col: int | None = None
    lead: int | None = None
    v1: tuple = ()
    v2: tuple = ()


@dataclass(frozen=True)
class M2Bar:
    """A horizontal Metal2 bar of ``net`` at y from column c0 to c1, with a
    Via1 down onto the (pass-through) strap of each column in ``v1``;
    ``left_edge`` / ``right_edge``: it runs on to the cell edge there (a
    :class:`Sections` part, joined by abutment to the next part's bar)."""
    net: str
    y: float
    c0: int
    c1: int
    v1: tuple = ()
    left_edge: bool = False
    right_edge: bool = False


@dataclass(frozen=True)
class Bus:
    """A horizontal Metal3 bus of ``net`` at y (a template track) from x of
    column c0 (or lead position ``lead0``) to column c1; ``pin``: it is the
    net's pin shape."""
    net: str
    y: float
    c0: int | None
    c1: int | None
    lead0: int | None = None
    pin: bool = False
    # runs on to the cell edge (a Sections part: joins the next part's bus)
    left_edge: bool = False
    right_edge: bool = False


@dataclass(frozen=True)
class M1Riser:
    """A vertical Metal1 wire at lead-in position ``lead`` joining the Metal3
    buses of ``net`` at y ``lo`` (template.SEL_BELOW) and ``hi`` (SEL_ABOVE):
    at each end Via1, a Metal2 pad and Via2, as a gate's stub.  Metal1 instead
    of Metal2 where a Metal2 bar passes the lead-in (tgmux8's final section)."""
    net: str
    lead: int
    lo: float
    hi: float


@dataclass
class Stick:
    name: str
    cols: list = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    pins: list[str] = field(default_factory=list)  # signal pins to label
    sites: int | None = None  # fixed width in sites (fill); else computed
    ties: bool = False  # draw substrate and NWell ties (tap cell)
    # ties inside a cell (a Sections part): the substrate tie's pSD keeps
    # pSD.b from the cell edge, so it never meets a tap of the next row
    inner: bool = False
    omit: set = field(default_factory=set)  # shape keys to leave out (damage tests)
    bridges: list[Bridge] = field(default_factory=list)
    lead: int = 0  # free sites at the left end (Metal2 risers of select buses)
    risers: list[Riser] = field(default_factory=list)
    m2bars: list[M2Bar] = field(default_factory=list)
    buses: list[Bus] = field(default_factory=list)
    m1risers: list[M1Riser] = field(default_factory=list)
    template: object = None  # the row template (template.Template); None: v1


def _t(stick) -> "T.Template":
    """The template a stick is drawn on."""
    return stick.template or T.V1


def _ltype(name: str) -> tuple[int, int]:
    return LAYERS[name]


class _Drawer:
    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, omit: set):
        self.layout, self.cell, self.omit = layout, cell, omit
        self.shapes: list[tuple[str, str, tuple]] = []  # (layer, net, box) for pins

    def box(self, layer: str, x0, y0, x1, y1, key: str | None = None):
        if key is not None and key in self.omit:
            return None
        li = self.layout.layer(*_ltype(layer))
        b = kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(li).insert(b)
        return b

    def text(self, layer: str, s: str, x, y):
        li = self.layout.layer(*_ltype(layer))
        self.cell.shapes(li).insert(kdb.DText(s, kdb.DTrans(kdb.DVector(x, y))))


def _ncont(length: float) -> int:
    """Contacts of size Cnt.a at spacing Cnt.b that fit with Cnt.c enclosure."""
    a, b, c = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    room = length - 2 * c
    if room < a - 1e-9:
        return 0
    return int(math.floor((room - a) / (a + b) + 1e-9)) + 1


def _cont_ys(y0: float, y1: float) -> list[float]:
    """Centres of the contacts in a diffusion of y-range [y0, y1]."""
    n = _ncont(y1 - y0)
    a, b = rule("Cnt.a"), rule("Cnt.b")
    span = n * a + (n - 1) * b
    first = snap((y0 + y1) / 2 - span / 2 + a / 2, up=False)
    return [round(first + k * (a + b), 4) for k in range(n)]


def _dev_width(stick: Stick, i: int, row: str) -> list[float]:
    """Widths of the devices beside diffusion column i in a row."""
    ws = []
    for j in (i - 1, i + 1):
        if 0 <= j < len(stick.cols) and isinstance(stick.cols[j], Gate):
            g = stick.cols[j]
            if getattr(g, row) is not None:
                ws.append(_gate_w(g, row))
    return ws


# the narrowest diffusion that holds a contact: Cnt.a with Cnt.c on both sides
CONT_W = round(rule("Cnt.a") + 2 * rule("Cnt.c"), 4)


def _gate_w(g, row: str) -> float:
    return g.wn if row == "n" else g.wp


def _contact_depth(stick: Stick, i: int, row: str) -> float:
    """How deep (from the row's inner edge N_TOP / P_BOT towards the rail) the
    Activ of contacted diffusion column i must reach to hold a contact: CONT_W;
    more when its strap stays in its row under a Metal1 bar of another net on
    the row's middle level (LN / LP, e.g. a bias bar over a supply column):
    the contact then keeps M1.b from the bar."""
    t = _t(stick)
    col = stick.cols[i]
    net = getattr(col, row)
    depth = CONT_W
    if _strap_middle(col)[0 if row == "n" else 1]:
        return depth
    lvl = "LN" if row == "n" else "LP"
    for w in stick.wires:
        if w.level == lvl and w.net != net and w.c0 <= i <= w.c1:
            gap = (t.LN - t.N_TOP) if row == "n" else (t.P_BOT - t.LP)
            need = round(_wire_half(w) + rule("M1.b") + rule("M1.c1") - rule("Cnt.c")
                         - gap + CONT_W, 4)
            depth = max(depth, need)
    return depth


def _dogbone(stick: Stick, i: int, row: str) -> float | None:
    """The depth of the widened ("dog-bone") Activ of diffusion column i in
    ``row``, or None: a contacted column beside a device narrower than its
    contact depth (_contact_depth) is widened to Cnt.a + 2 Cnt.c around the
    contact, towards the rail, and the contact sits in the widening."""
    col = stick.cols[i]
    if not isinstance(col, Diff) or getattr(col, row) is None or \
            not (col.cn if row == "n" else col.cp):
        return None
    ws = _dev_width(stick, i, row)
    if not ws:
        return None
    depth = _contact_depth(stick, i, row)
    return depth if min(ws) < depth - 1e-9 else None


def _row_y(t, row: str, w: float) -> tuple[float, float]:
    if row == "n":
        return (round(t.N_TOP - w, 4), t.N_TOP)
    return (t.P_BOT, round(t.P_BOT + w, 4))


def _check(stick: Stick):
    """Refuse a stick that cannot be drawn (StickError naming the cell)."""
    t = _t(stick)
    if stick.sites is None and not stick.cols:
        raise StickError(f"{stick.name}: stick: no columns and no fixed width")
    _check_columns(stick, t)
    _check_wiring(stick, t)
    _check_bridges(stick, t)


def _check_columns(stick: Stick, t):
    """Gates between diffusions, widths and lengths in the template, pad
    levels, bus stubs, split halves; jumps; diffusion breaks."""
    name, cols = stick.name, stick.cols
    for i, c in enumerate(cols):
        if isinstance(c, (Gate, Jump)):
            if not (0 < i < len(cols) - 1) or not all(
                    isinstance(cols[j], Diff) for j in (i - 1, i + 1)):
                raise StickError(f"{name}: stick: gate column {i} must sit between diffusions")
        if isinstance(c, Gate):
            for row, w, wmax in (("n", c.wn, t.WN_MAX), ("p", c.wp, t.WP_MAX)):
                if getattr(c, row) is not None:
                    if not (rule("Act.a") <= w <= wmax + 1e-9):
                        raise StickError(
                            f"{name}: stick: column {i} {row}MOS width {w} um outside "
                            f"[{rule('Act.a')}, {wmax}] of the template")
            for lg in (c.l, c.lp):
                if lg is not None and lg < rule("Gat.a") - 1e-9:
                    raise StickError(f"{name}: stick: column {i} L={lg} below Gat.a")
            for lvl, cont in _gate_pad_levels(c):
                if lvl not in (t.LEVELS if cont else t.POLY_LEVELS):
                    raise StickError(f"{name}: stick: column {i} pad on level {lvl} "
                                     f"({'contacted' if cont else 'poly only'}) not allowed")
            for row, bus, pad, cont, ok in (("n", c.n_bus, c.n_pad, c.n_cont, t.SEL_BELOW),
                                            ("p", c.p_bus, c.p_pad, c.p_cont, t.SEL_ABOVE)):
                if bus is None:
                    continue
                if c.n == c.p or getattr(c, row) is None or not cont or \
                        pad != ("LN" if row == "n" else "LP") or \
                        not any(abs(bus - y) < 1e-6 for y in ok):
                    raise StickError(f"{name}: stick: column {i} {row}MOS bus stub needs a split "
                                     f"gate, a contacted pad on {'LN' if row == 'n' else 'LP'} "
                                     f"and a bus y in {ok}")
            segs = _gate_segs(t, c)
            if len(segs) == 2 and segs[0][1] + rule("Gat.b") > segs[1][0] + 1e-9:
                raise StickError(f"{name}: stick: column {i} split gate halves closer than Gat.b")
        elif isinstance(c, Jump):
            if c.level not in t.LEVELS:
                raise StickError(f"{name}: stick: jump {i} on unknown level {c.level}")
            for j in (i - 1, i + 1):
                if not (cols[j].cn and cols[j].cp):
                    raise StickError(f"{name}: stick: jump {i} needs contacted diffusions beside it")
        elif isinstance(c, Diff):
            for j in (i - 1, i + 1):
                if 0 <= j < len(cols) and isinstance(cols[j], Diff):
                    if (c.n is not None and not c.cn) or (c.p is not None and not c.cp):
                        raise StickError(f"{name}: stick: diffusion {i} at a break must be contacted")
        else:
            raise StickError(f"{name}: stick: column {i} is neither Diff, Gate nor Jump")


def _check_wiring(stick: Stick, t):
    """Wires, risers, Metal2 bars, buses and Metal1 risers inside the cell."""
    name, cols = stick.name, stick.cols
    for w in stick.wires:
        if w.level not in t.LEVELS:
            raise StickError(f"{name}: stick: wire on unknown level {w.level}")
        if not (0 <= w.c0 <= w.c1 < len(cols)):
            raise StickError(f"{name}: stick: wire {w} outside the columns")
        if w.thin and w.net in t.BIAS_TRACKS:
            raise StickError(f"{name}: stick: a bias wire cannot be thin (it holds a Via1)")
    for r in stick.risers:
        if (r.col is None) == (r.lead is None):
            raise StickError(f"{name}: stick: riser {r} needs one of col / lead")
        if r.col is not None and not 0 <= r.col < len(cols):
            raise StickError(f"{name}: stick: riser {r} outside the columns")
        if r.lead is not None and not 0 <= r.lead < stick.lead * 1:
            raise StickError(f"{name}: stick: riser {r} outside the lead-in ({stick.lead} sites)")
    for m in stick.m2bars:
        if not (0 <= m.c0 <= m.c1 < len(cols)) or not all(m.c0 <= c <= m.c1 for c in m.v1) \
                or (m.c0 == m.c1 and not (m.left_edge or m.right_edge)):
            raise StickError(f"{name}: stick: Metal2 bar {m} outside the columns")
        for c in m.v1:
            col = cols[c]
            if not (isinstance(col, Diff) and all(_strap_middle(col)) and col.n == m.net):
                raise StickError(f"{name}: stick: Metal2 bar {m.net} lands on column {c}, "
                                 f"which has no {m.net} strap through the middle")
    for b in stick.buses:
        starts = (b.c0 is not None) + (b.lead0 is not None) + b.left_edge
        end_ok = b.right_edge if b.c1 is None else 0 <= b.c1 < len(cols)
        if starts != 1 or not end_ok or (b.c0 is not None and not 0 <= b.c0 < len(cols)):
            raise StickError(f"{name}: stick: bus {b} needs one start (c0, lead0 or the left "
                             f"edge) and an end (c1 inside the columns or the right edge)")
    for r in stick.m1risers:
        if not 0 <= r.lead < stick.lead or not any(abs(r.lo - y) < 1e-6 for y in t.SEL_BELOW) \
                or not any(abs(r.hi - y) < 1e-6 for y in t.SEL_ABOVE):
            raise StickError(f"{name}: stick: Metal1 riser {r} needs a lead-in position and "
                             f"bus y in {t.SEL_BELOW} / {t.SEL_ABOVE}")


def _check_bridges(stick: Stick, t):
    """Bridges on a poly level, crossing no other net's poly, ending on their net."""
    name, cols = stick.name, stick.cols
    for b in stick.bridges:
        if b.level not in t.POLY_LEVELS:
            raise StickError(f"{name}: stick: bridge on unknown level {b.level}")
        if not (0 <= b.c0 < b.c1 < len(cols)):
            raise StickError(f"{name}: stick: bridge {b} outside the columns")
        y0, y1 = _bridge_y(t, b)
        for j in range(b.c0, b.c1 + 1):
            col = cols[j]
            if not isinstance(col, (Gate, Jump)):
                continue
            for s0, s1, net, _, _ in _gate_segs(t, col):
                if net == b.net:
                    continue
                if s0 < y1 + rule("Gat.b") - 1e-9 and s1 > y0 - rule("Gat.b") + 1e-9:
                    raise StickError(f"{name}: stick: bridge {b.net} on {b.level} crosses "
                                     f"poly of {net} in column {j}")
        for j in (b.c0, b.c1):
            col = cols[j]
            if not isinstance(col, (Gate, Jump)) or not any(
                    net == b.net and s0 <= y0 + 1e-9 and s1 >= y1 - 1e-9
                    for s0, s1, net, _, _ in _gate_segs(t, col)):
                raise StickError(f"{name}: stick: bridge {b.net} end column {j} has no "
                                 f"{b.net} poly on {b.level}")


def _gate_pad_levels(c: Gate) -> list[tuple[str, bool]]:
    if c.n is not None and c.n == c.p:
        return [(c.pad, c.cont)]
    out = []
    if c.n is not None:
        out.append((c.n_pad, c.n_cont))
    if c.p is not None:
        out.append((c.p_pad, c.p_cont))
    return out


def _gate_segs(t, c) -> list[tuple[float, float, str, str, bool]]:
    """Poly of a gate or jump column: (y0, y1, net, pad level, contacted)."""
    if isinstance(c, Jump):
        y = t.LEVELS[c.level]
        return [(round(y - t.PAD / 2, 4), round(y + t.PAD / 2, 4), c.net, c.level, True)]
    ext = rule("Gat.c")
    yb = round(t.N_TOP - c.wn - ext, 4) if c.n is not None else None
    yt = round(t.P_BOT + c.wp + ext, 4) if c.p is not None else None
    if c.n is not None and c.n == c.p:
        return [(yb, yt, c.n, c.pad, c.cont)]
    segs = []
    if c.n is not None:
        y = t.POLY_LEVELS[c.n_pad]
        top = y + t.PAD / 2 if c.n_cont else max(y + rule("Gat.a") / 2, t.N_TOP + ext)
        segs.append((yb, round(top, 4), c.n, c.n_pad, c.n_cont))
    if c.p is not None:
        y = t.POLY_LEVELS[c.p_pad]
        bot = y - t.PAD / 2 if c.p_cont else min(y - rule("Gat.a") / 2, t.P_BOT - ext)
        segs.append((round(bot, 4), yt, c.p, c.p_pad, c.p_cont))
    return segs


def _bridge_y(t, b: Bridge) -> tuple[float, float]:
    y = t.POLY_LEVELS[b.level]
    return round(y - rule("Gat.a") / 2, 4), round(y + rule("Gat.a") / 2, 4)


def _lone_half() -> float:
    """Half height of a lone pad's Metal1 strip (a pin): M1.d area, >= 0.30."""
    a, endc = rule("Cnt.a"), rule("M1.c1")
    return max(a / 2 + endc, snap(rule("M1.d") / rule("M1.a") / 2) + 0.005, 0.30)


def _stub(t, c: Gate, row: str):
    """(bus y, Via1 y, Metal1 y-range, Metal2 y-range) of a gate half's stub,
    or None.  The Metal1 runs from the pad (its M1.c1 cap) over the gate to
    Via1; the Metal2 pad (Mn.d area) runs from Via1 to the bus's Via2 and on,
    away from the middle."""
    bus = c.n_bus if row == "n" else c.p_bus
    if bus is None:
        return None
    return _stub_at(t, bus, row)


def _stub_at(t, bus: float, row: str):
    """_stub for a bus below (row 'n', from LN) or above (row 'p', from LP)."""
    hv = rule("V1.a") / 2 + rule("V1.c1")  # Via1/Via2 half + endcap
    cap = rule("Cnt.a") / 2 + rule("M1.c1")
    m2len = snap(rule("M2.d") / rule("M2.a"))
    if row == "n":
        v1 = max(bus, t.STUB_V1_MIN)
        m1 = (round(v1 - hv, 4), round(t.LN + cap, 4))
        top = round(v1 + hv, 4)
        m2 = (round(min(bus - hv, top - m2len), 4), top)
    else:
        v1 = min(bus, t.STUB_V1_MAX)
        m1 = (round(t.LP - cap, 4), round(v1 + hv, 4))
        bot = round(v1 - hv, 4)
        m2 = (bot, round(max(bus + hv, bot + m2len), 4))
    return bus, v1, m1, m2


def _seg_stub(t, col, lvl: str):
    """The stub of the gate half whose pad is on ``lvl``, or None."""
    if isinstance(col, Gate) and col.n != col.p and lvl in ("LN", "LP"):
        return _stub(t, col, "n" if lvl == "LN" else "p")
    return None


def _has_stub(col) -> bool:
    return isinstance(col, Gate) and (col.n_bus is not None or col.p_bus is not None)


def _wire_half(w: Wire) -> float:
    return rule("M1.a") / 2 if w.thin else rule("Cnt.a") / 2 + rule("M1.c1")


def _covered(stick: Stick, level: str, i: int) -> bool:
    return any(w.level == level and w.c0 <= i <= w.c1 for w in stick.wires)


def _pad_m1_y(stick: Stick, i: int) -> list[tuple[str, float, float]]:
    """(net, y0, y1) of the Metal1 over the contacted pads of gate/jump column i."""
    t = _t(stick)
    col = stick.cols[i]
    if not isinstance(col, (Gate, Jump)):
        return []
    out = []
    for _, _, net, lvl, cont in _gate_segs(t, col):
        if not cont:
            continue
        st = _seg_stub(t, col, lvl)
        if st:
            out.append((net, *st[2]))
            continue
        y = t.LEVELS[lvl]
        h = (rule("Cnt.a") / 2 + rule("M1.c1")) if _covered(stick, lvl, i) else _lone_half()
        out.append((net, y - h, y + h))
    return out


def _wire_m1_y(stick: Stick, i: int) -> list[tuple[str, float, float]]:
    t = _t(stick)
    out = []
    for w in stick.wires:
        if w.c0 <= i <= w.c1:
            y, h = t.LEVELS[w.level], _wire_half(w)
            out.append((w.net, y - h, y + h))
    return out


def _clash(a: list, b: list) -> bool:
    """Do Metal1 y-ranges of different nets come closer than M1.b?"""
    for na, a0, a1 in a:
        for nb, b0, b1 in b:
            if na != nb and a0 < b1 + rule("M1.b") - 1e-9 and b0 < a1 + rule("M1.b") - 1e-9:
                return True
    return False


def _width_step(g0, g1) -> bool:
    """Do two gates beside one uncontacted diffusion differ in device width?"""
    if not (isinstance(g0, Gate) and isinstance(g1, Gate)):
        return False
    return any(getattr(g0, r) is not None and getattr(g1, r) is not None and
               abs(getattr(g0, "w" + r) - getattr(g1, "w" + r)) > 1e-9 for r in ("n", "p"))


def _strap_middle(c: Diff) -> tuple[bool, bool]:
    """Does the nMOS / pMOS strap of this column enter the middle region?"""
    through = c.cn and c.cp and c.n is not None and c.n == c.p and c.through
    return (through or c.n_to is not None, through or c.p_to is not None)


def _col_widths(stick: Stick) -> list[tuple[float, float]]:
    """(left half, right half) width of each column around its centre line."""
    t = _t(stick)
    a, f, c = rule("Cnt.a"), rule("Cnt.f"), rule("Cnt.c")
    # a strap next to a gate pad (a pin, t.PIN_W wide) keeps M1.b:
    # centre-to-centre = pin/2 + M1.b + strap/2
    wide = t.PIN_W / 2 + rule("M1.b") + rule("M1.a") / 2
    out = []
    cols = stick.cols
    for i, col in enumerate(cols):
        if isinstance(col, (Gate, Jump)):
            out.append((col.span / 2, col.span / 2))
            continue
        contacted = col.cn or col.cp
        mid = any(_strap_middle(col))
        wires_here = _wire_m1_y(stick, i)
        halves = []
        for j in (i - 1, i + 1):
            if not (0 <= j < len(cols)):
                halves.append(a / 2 + c)  # outer edge of the row
            elif isinstance(cols[j], Diff):
                # a diffusion break: Activ ends Cnt.c past the contact, Act.b apart
                halves.append(a / 2 + c + rule("Act.b") / 2)
            elif not contacted:
                # uncontacted shared diffusion: gate pitch = pad + Gat.b
                # (a gate longer than the pad: its own poly edge keeps Gat.b)
                gl = cols[j].span
                other = cols[i - 1 if j == i + 1 else i + 1]
                pitch = max(t.PAD, gl) / 2 + max(t.PAD, other.span) / 2 + rule("Gat.b")
                half = (pitch - gl / 2 - other.span / 2) / 2
                if _width_step(cols[i - 1], cols[i + 1]):
                    # the wider device's Activ ends Act.c past its gate, Gat.d
                    # before the narrower gate: the gap holds both
                    half = max(half, (rule("Act.c") + rule("Gat.d")) / 2)
                halves.append(half)
            else:
                base = a / 2 + f
                # a strap in the middle, or a bar on this column near the
                # neighbour's pad Metal1 of another net, keeps M1.b from the pad
                if mid or _clash(wires_here, _pad_m1_y(stick, j)) or _has_stub(cols[j]):
                    base = max(base, wide - cols[j].span / 2)
                if col.via:  # a Via1 landing (Via1-wide Metal1) beside the pad Metal1
                    base = max(base, 2 * (rule("V1.a") / 2 + rule("V1.c")) / 2
                               + rule("M1.b") + t.PIN_W / 2 - cols[j].span / 2)
                # a narrow device's contacted diffusion is widened to hold its
                # contact (a dog-bone, CONT_W high): the widened Activ keeps
                # Gat.d from the field poly of a narrow neighbour gate
                bones = {r: _dogbone(stick, i, r) for r in ("n", "p")}
                if any(d is not None and getattr(cols[j], r) is not None
                       and _gate_w(cols[j], r) < d - 1e-9 for r, d in bones.items()):
                    base = max(base, a / 2 + c + rule("Gat.d"))
                halves.append(base)
        out.append((snap(halves[0] + col.space), snap(halves[1] + col.space)))
    return out


@dataclass(frozen=True)
class Link:
    """A Metal1 bar of ``net`` on a level from column c0 of part p0 to column
    c1 of part p1 (p0 < p1) of a :class:`Sections` cell, over the parts
    between (a tap part has Metal1 only under its rails)."""
    net: str
    p0: int
    c0: int
    p1: int
    c1: int
    level: str = "LI"


@dataclass
class Sections:
    """One cell made of sticks side by side, as if abutted (rails, wells and
    bias tracks join across), e.g. ``section | tap | section`` for a cell
    wider than the latch-up distance.  Parts' signal pins are the cell's pins
    (``pins``); a net of a part that is not a pin stays internal (no label).
    Shape keys of part k are ``p<k>:<key>`` (damage tests)."""
    name: str
    parts: list = field(default_factory=list)  # Stick
    links: list = field(default_factory=list)  # Link
    pins: list[str] = field(default_factory=list)
    omit: set = field(default_factory=set)
    flip: set = field(default_factory=set)  # parts mirrored left-right (MY)


def compile_stick(stick) -> kdb.Layout:
    """Draw a stick diagram (or :class:`Sections`); returns a Layout holding
    one top cell."""
    if isinstance(stick, Sections):
        return _compile_sections(stick)
    return _compile_one(stick)[0]


def _compile_sections(sec: Sections) -> kdb.Layout:
    t = _t(sec.parts[0]) if sec.parts else T.V1
    if len(sec.parts) < 2:
        raise StickError(f"{sec.name}: stick: sections need two parts or more")
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(sec.name)
    bnd = LAYERS["prBoundary"]
    x0, xs_of = 0.0, []
    wanted = set(sec.pins)
    for k, part in enumerate(sec.parts):
        pfx = f"p{k}:"
        nets = {getattr(c, a, None) for c in part.cols for a in ("n", "p", "net")}
        nets |= {w.net for w in part.wires} | {b.net for b in part.buses}
        part = replace(part, name=f"{sec.name}_p{k}",
                       pins=[p for p in part.pins if p in wanted and p in nets],
                       omit={key[len(pfx):] for key in sec.omit if key.startswith(pfx)})
        pl, xs = _compile_one(part)
        src = pl.top_cell()
        pw = src.dbbox_per_layer(pl.find_layer(*bnd)).width()
        if k in sec.flip:  # mirrored about its own vertical centre line
            tr = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(x0 + pw, 0))
            xs = [round(pw - x, 4) for x in xs]
        else:
            tr = kdb.DTrans(kdb.DVector(x0, 0))
        for li in pl.layer_indexes():
            info = pl.get_info(li)
            if (info.layer, info.datatype) == tuple(bnd):
                continue
            dst = top.shapes(ly.layer(info.layer, info.datatype))
            for sh in src.shapes(li).each():
                if not sh.is_text():
                    dst.insert(sh.dbox.transformed(tr))
                elif k in sec.flip:  # a label moves with its part but stays readable
                    tx = sh.dtext
                    at = kdb.DPoint(tx.trans.disp.x, tx.trans.disp.y)
                    dst.insert(tx.moved(tr * at - at))
                else:
                    dst.insert(sh.dtext.transformed(tr))
        xs_of.append([round(x + x0, 4) for x in xs])
        x0 = round(x0 + pw, 4)
    d = _Drawer(ly, top, sec.omit)
    d.box("prBoundary", 0, 0, x0, t.HEIGHT)
    m1 = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["Metal1"])))
    m1w = rule("M1.a")
    for k, ln in enumerate(sec.links):
        if not (0 <= ln.p0 < ln.p1 < len(sec.parts)):
            raise StickError(f"{sec.name}: stick: link {ln} between unknown parts")
        xa, xb = xs_of[ln.p0][ln.c0], xs_of[ln.p1][ln.c1]
        y = t.LEVELS[ln.level]
        bar = kdb.DBox(xa, y - m1w / 2, xb, y + m1w / 2)
        # the bar may touch Metal1 only at its two ends (the columns it joins)
        keep = kdb.DBox(xa + m1w / 2 + rule("M1.b"), y - m1w / 2 - rule("M1.b"),
                        xb - m1w / 2 - rule("M1.b"), y + m1w / 2 + rule("M1.b"))
        if keep.width() > 0 and not (m1 & kdb.Region(keep.to_itype(DBU))).is_empty():
            raise StickError(f"{sec.name}: stick: link {ln.net} passes Metal1 of another net")
        d.box("Metal1", bar.left, bar.bottom, bar.right, bar.top, key=f"link:{ln.net}:{k}")
    return ly


# the rule values the drawing steps share: contact size, Activ enclosure of a
# contact, Metal1 endcap, width, space and shortest length, and the half
# height of a bar or cap over a contact
_DRAW_RULES = (rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1"), rule("M1.a"), rule("M1.b"),
               rule("M1.d") / rule("M1.a"), rule("Cnt.a") / 2 + rule("M1.c1"))


@dataclass
class _Ctx:
    """What the steps of :func:`_compile_one` share: the stick, its template,
    the drawer, the columns' x (centre lines, half widths), the cell width,
    the pin shapes so far, the middle region's Metal1 and the diffusion straps."""
    stick: Stick
    t: object
    d: _Drawer
    xs: list = field(default_factory=list)
    halves: list = field(default_factory=list)
    sites: int = 0
    W: float = 0.0
    pins: list = field(default_factory=list)  # (layer, net, DBox)
    mid_m1: list = field(default_factory=list)  # (net, DBox, kind)
    straps: dict = field(default_factory=dict)  # (column, row) -> DBox


def _compile_one(stick: Stick) -> tuple[kdb.Layout, list[float]]:
    """Draw one stick: place its columns, then the template frame, the middle
    Metal1, Activ and straps per row, gates, wires, Metal2/3, bridges, pins."""
    t = _t(stick)
    _check(stick)
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(stick.name)
    ctx = _Ctx(stick, t, _Drawer(ly, top, stick.omit))
    ctx.xs, ctx.halves, ctx.sites, ctx.W = _place_columns(stick, t)
    _draw_frame(ctx)
    ctx.mid_m1 = _middle_m1(ctx)
    for row in ("n", "p"):
        _draw_activ(ctx, row)
        _draw_straps(ctx, row)
    _join_straps(ctx)
    _draw_gates(ctx)
    _draw_wires(ctx)
    _draw_metal23(ctx)
    _draw_bridges(ctx)
    _pins(ctx.d, stick, ctx.pins)
    return ly, ctx.xs


def _place_columns(stick: Stick, t) -> tuple[list, list, int, float]:
    """(column centre lines, (left, right) half widths, sites, cell width)."""
    cols = stick.cols
    # --- x placement
    halves = _col_widths(stick)
    xs = []
    x = 0.0
    for i, (lh, rh) in enumerate(halves):
        if i == 0:
            x = lh
        else:
            x = round(x + halves[i - 1][1] + lh, 4)
        xs.append(x)
    if cols:
        span = xs[-1] + halves[-1][1]
        edge = t.ACT_EDGE
        if any(isinstance(c, Gate) and c.p is not None for c in cols):
            edge = max(edge, t.P_ACT_EDGE)  # the pMOS row reaches the column span
        need = span + 2 * edge
        sites = int(math.ceil(need / t.SITE_W - 1e-9))
    else:
        span, sites = 0.0, 0
    if stick.sites is not None:
        if stick.sites < sites:
            raise StickError(f"{stick.name}: stick: needs {sites} sites, fixed at {stick.sites}")
        sites = stick.sites
    lead_w = round(stick.lead * t.SITE_W, 4)
    W = round(sites * t.SITE_W + lead_w, 4)
    off = snap(lead_w + (W - lead_w - span) / 2, up=False)
    xs = [round(v + off, 4) for v in xs]
    return xs, halves, sites, W


def _draw_frame(ctx: _Ctx):
    """The template: boundary, rails, wells, bias tracks, ties."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    # --- template: boundary, rails, wells, bias tracks
    d.box("prBoundary", 0, 0, W, H)
    d.box("Metal1", 0, -t.RAIL_IN, W, t.RAIL_IN)
    d.box("Metal1", 0, H - t.RAIL_IN, W, H + t.RAIL_IN)
    d.box("NWell", -t.NW_OUT, t.NW_Y0, W + t.NW_OUT, t.NW_Y1)
    if not stick.ties:  # a tap's NWell tie is N+ Activ: no pSD over it
        d.box("pSD", -t.PSD_OUT, t.PSD_Y0, W + t.PSD_OUT, t.PSD_Y1)
    pins.extend([
        ("Metal1", "VSS", kdb.DBox(0, -t.RAIL_IN, W, t.RAIL_IN)),
        ("Metal1", "VDD", kdb.DBox(0, H - t.RAIL_IN, W, H + t.RAIL_IN)),
    ])
    if t.BIAS_ALL_CELLS:
        for net, y in t.BIAS_TRACKS.items():
            d.box(t.BIAS_LAYER, 0, y - t.BIAS_W / 2, W, y + t.BIAS_W / 2)

    if stick.ties:
        _draw_ties(d, t, W, stick.inner)
    if t.FRAME_TIES:
        _draw_frame_ties(d, t, W, ctx.sites + stick.lead)


def _middle_m1(ctx: _Ctx) -> list[tuple[str, kdb.DBox, str]]:
    """(net, box, kind) of the Metal1 of the middle region (pads, caps,
    bars), computed first so that the diffusion straps keep M1.b from it."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    a, c_enc, endc, m1w, m1b, m1_min_len, hb = _DRAW_RULES
    # --- Metal1 of the middle region (pads, caps, bars), computed first so
    # that the diffusion straps below them keep M1.b
    mid_m1: list[tuple[str, kdb.DBox, str]] = []
    for i, col in enumerate(cols):
        if not isinstance(col, (Gate, Jump)):
            continue
        cx = xs[i]
        for _, _, net, lvl, cont in _gate_segs(t, col):
            if not cont:
                continue
            y = t.LEVELS[lvl]
            st = _seg_stub(t, col, lvl)
            if st:
                mid_m1.append((net, kdb.DBox(cx - t.PIN_W / 2, st[2][0], cx + t.PIN_W / 2,
                                             st[2][1]), "stub"))
            elif _covered(stick, lvl, i):
                mid_m1.append((net, kdb.DBox(cx - m1w / 2, y - hb, cx + m1w / 2, y + hb), "cap"))
            else:
                hl = _lone_half()
                mid_m1.append((net, kdb.DBox(cx - t.PIN_W / 2, y - hl, cx + t.PIN_W / 2, y + hl),
                               "lone"))
    for w in stick.wires:
        y, h = t.LEVELS[w.level], _wire_half(w)
        mid_m1.append((w.net, kdb.DBox(xs[w.c0] - m1w / 2, y - h, xs[w.c1] + m1w / 2, y + h),
                       "wire"))
    return mid_m1


def _act_ext(ctx: _Ctx, i: int, side: int) -> float:
    """How far a contacted diffusion's Activ reaches past its centre line."""
    cols, halves = ctx.stick.cols, ctx.halves
    a, c_enc = rule("Cnt.a"), rule("Cnt.c")
    j = i + side
    if 0 <= j < len(cols) and isinstance(cols[j], Gate):
        return halves[i][0 if side < 0 else 1]
    return a / 2 + c_enc  # row end, diffusion break or jump


def _draw_activ(ctx: _Ctx, row: str):
    """Activ of a row: one box per device, spanning to the centres of its diffusions."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    for i, col in enumerate(cols):
        if not isinstance(col, Gate) or getattr(col, row) is None:
            continue
        w = col.wn if row == "n" else col.wp
        y0, y1 = _row_y(t, row, w)
        xl = xs[i - 1] - (halves[i - 1][0] if i - 1 == 0 else 0)
        xr = xs[i + 1] + (halves[i + 1][1] if i + 1 == len(cols) - 1 else 0)
        # the shared diffusion belongs half to each device; a contacted one
        # is covered fully by the narrower rule (both devices reach its far edge)
        if isinstance(cols[i - 1], Diff) and (cols[i - 1].cn if row == "n" else cols[i - 1].cp):
            xl = xs[i - 1] - _act_ext(ctx, i - 1, -1)
        if isinstance(cols[i + 1], Diff) and (cols[i + 1].cn if row == "n" else cols[i + 1].cp):
            xr = xs[i + 1] + _act_ext(ctx, i + 1, +1)
        # an uncontacted diffusion shared with a device of another width:
        # the wider Activ ends Act.c past its own gate, the narrower one
        # runs to the wider gate's edge (the step stays off both gates)
        for side in (-1, 1):
            j, k = i + side, i + 2 * side
            if not (0 <= k < len(cols)) or not isinstance(cols[k], Gate):
                continue
            dj = cols[j]
            if not isinstance(dj, Diff) or getattr(cols[k], row) is None:
                continue
            w2 = cols[k].wn if row == "n" else cols[k].wp
            if abs(w2 - w) < 1e-9:
                continue
            if dj.cn if row == "n" else dj.cp:
                # contacted: both reach across it; the wider one stops
                # Gat.d short of the narrower gate's poly (its end cap)
                if w > w2:
                    edge = xs[k] - side * (cols[k].span / 2 + rule("Gat.d"))
                else:
                    continue
            elif w > w2:
                edge = xs[i] + side * (col.span / 2 + rule("Act.c"))
            else:
                edge = xs[k] - side * cols[k].span / 2
            if side < 0:
                xl = edge
            else:
                xr = edge
        d.box("Activ", xl, y0, xr, y1)


def _draw_straps(ctx: _Ctx, row: str):
    """Contacts and Metal1 straps of a row's diffusion columns."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    a, c_enc, endc, m1w, m1b, m1_min_len, hb = _DRAW_RULES
    mid_m1, straps = ctx.mid_m1, ctx.straps
    for i, col in enumerate(cols):
        if not isinstance(col, Diff):
            continue
        net = getattr(col, row)
        if net is None or not (col.cn if row == "n" else col.cp):
            continue
        ws = _dev_width(stick, i, row)
        if not ws:
            raise StickError(f"{stick.name}: stick: contacted column {i} has no device")
        cx = xs[i]
        bone = _dogbone(stick, i, row)
        y0, y1 = _row_y(t, row, bone if bone is not None else min(ws))
        # a strap that stays in its row keeps M1.b from middle Metal1 of
        # other nets within M1.b of its column: its contacts move away
        # (a dog-bone moves with them, towards the rail)
        ys = _cont_ys(y0, y1)
        if ys and not _strap_middle(col)[0 if row == "n" else 1]:
            near = [b for n_, b, _ in mid_m1 if n_ != net and
                    b.left < cx + m1w / 2 + m1b - 1e-9 and b.right > cx - m1w / 2 - m1b + 1e-9]
            if row == "n" and near:
                lim = min(b.bottom for b in near) - m1b
                if ys[-1] + a / 2 + endc > lim + 1e-9:
                    ys = _cont_ys(y0, round(lim - endc + c_enc, 4))
            elif row == "p" and near:
                lim = max(b.top for b in near) + m1b
                if ys[0] - a / 2 - endc < lim - 1e-9:
                    ys = _cont_ys(round(lim + endc - c_enc, 4), y1)
        if bone is not None:
            d.box("Activ", cx - a / 2 - c_enc, y0, cx + a / 2 + c_enc, y1)
        if not ys:
            raise StickError(f"{stick.name}: stick: column {i} ({row}MOS) has no room "
                             f"for a contact")
        for k, cy in enumerate(ys):
            d.box("Cont", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2,
                  key=f"cont:{row}:{i}:{k}")
        sb, st = ys[0] - a / 2 - endc, ys[-1] + a / 2 + endc
        if row == "n" and net == "VSS":
            sb = 0.0
        elif row == "p" and net == "VDD":
            st = H
        elif st - sb < m1_min_len:  # grow towards the rail (away from the
            # middle), keeping M1.e from it, then away from it
            lo, hi = t.RAIL_IN + rule("M1.e"), H - t.RAIL_IN - rule("M1.e")
            if row == "n":
                sb = max(snap(st - m1_min_len, up=False), lo)
                st = max(st, snap(sb + m1_min_len))
            else:
                st = min(snap(sb + m1_min_len), hi)
                sb = min(sb, snap(st - m1_min_len, up=False))
        lvl = col.n_to if row == "n" else col.p_to
        if lvl is not None:
            ly_ = t.LEVELS[lvl]
            if row == "n":
                st = max(st, ly_ + a / 2 + endc)
            else:
                sb = min(sb, ly_ - a / 2 - endc)
        straps[(i, row)] = kdb.DBox(cx - m1w / 2, sb, cx + m1w / 2, st)


def _join_straps(ctx: _Ctx):
    """Pass-through straps join nMOS and pMOS drains; draw every strap;
    a strap or middle Metal1 touching another net is a stick error."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    mid_m1, straps = ctx.mid_m1, ctx.straps
    for i, col in enumerate(cols):
        if isinstance(col, Diff) and all(_strap_middle(col)) and col.n == col.p \
                and (i, "n") in straps and (i, "p") in straps:
            bn, bp = straps.pop((i, "n")), straps.pop((i, "p"))
            straps[(i, "np")] = kdb.DBox(bn.left, bn.bottom, bn.right, bp.top)
    for (i, row), b in sorted(straps.items()):
        col = cols[i]
        net = col.n if row in ("n", "np") else col.p
        for n_, mb, kind in mid_m1:  # a short is a stick error, not a layout
            if n_ != net and mb.overlaps(b):
                raise StickError(f"{stick.name}: stick: {kind} of {n_} crosses the "
                                 f"{net} strap of column {i}")
        d.box("Metal1", b.left, b.bottom, b.right, b.top)
        pins.append(("Metal1", net, b))
    for k, (n1, b1, k1) in enumerate(mid_m1):
        for n2, b2, k2 in mid_m1[k + 1:]:
            if n1 != n2 and b1.overlaps(b2):
                raise StickError(f"{stick.name}: stick: {k1} of {n1} touches {k2} of {n2}")


def _draw_gates(ctx: _Ctx):
    """Gates and jumps: poly lines, pads, contacts, select-bus stubs."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    a, c_enc, endc, m1w, m1b, m1_min_len, hb = _DRAW_RULES
    v = rule("V1.a")
    m2w = rule("M2.a")
    for i, col in enumerate(cols):
        if not isinstance(col, (Gate, Jump)):
            continue
        cx = xs[i]
        for y0, y1, lvl, net, cont in ((s0, s1, lv, n_, c_) for s0, s1, n_, lv, c_ in _gate_segs(t, col)):
            if isinstance(col, Gate):
                ln_, lp_ = col.length("n"), col.length("p")
                if abs(ln_ - lp_) < 1e-9 or not (y0 < t.LEVELS["LI"] < y1):
                    # one device's poly (a split half: its own row's length)
                    gl = col.length("p") if y0 >= t.LEVELS["LI"] else col.length("n")
                    d.box("GatPoly", cx - gl / 2, y0, cx + gl / 2, y1)
                else:  # one poly line over both rows: each row at its own length,
                    # the step at the middle level (off Activ)
                    d.box("GatPoly", cx - ln_ / 2, y0, cx + ln_ / 2, t.LEVELS["LI"])
                    d.box("GatPoly", cx - lp_ / 2, t.LEVELS["LI"], cx + lp_ / 2, y1)
            if not cont:
                continue
            ly_ = t.LEVELS[lvl]
            d.box("GatPoly", cx - t.PAD / 2, ly_ - t.PAD / 2, cx + t.PAD / 2, ly_ + t.PAD / 2)
            d.box("Cont", cx - a / 2, ly_ - a / 2, cx + a / 2, ly_ + a / 2, key=f"gcont:{i}:{lvl}")
            st = _seg_stub(t, col, lvl)
            if st:
                bus, v1y, (m0, m1_), (n0, n1) = st
                d.box("Metal1", cx - t.PIN_W / 2, m0, cx + t.PIN_W / 2, m1_)
                d.box("Via1", cx - v / 2, v1y - v / 2, cx + v / 2, v1y + v / 2, key=f"stubv1:{i}:{lvl}")
                d.box("Metal2", cx - m2w / 2, n0, cx + m2w / 2, n1)
                d.box("Via2", cx - v / 2, bus - v / 2, cx + v / 2, bus + v / 2, key=f"stubv2:{i}:{lvl}")
            elif _covered(stick, lvl, i):
                # under a thin bar: a cap of full height (M1.c1 endcaps)
                if any(w.thin and w.level == lvl and w.c0 <= i <= w.c1 for w in stick.wires):
                    d.box("Metal1", cx - m1w / 2, ly_ - hb, cx + m1w / 2, ly_ + hb)
            else:
                # a lone pad: a vertical Metal1 strip of at least M1.d area (a pin)
                hl = _lone_half()
                b = d.box("Metal1", cx - t.PIN_W / 2, ly_ - hl, cx + t.PIN_W / 2, ly_ + hl)
                pins.append(("Metal1", net, b))


def _draw_wires(ctx: _Ctx):
    """Wires: horizontal Metal1 bars on a level; bias bars drop a Via1."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    a, c_enc, endc, m1w, m1b, m1_min_len, hb = _DRAW_RULES
    v = rule("V1.a")
    local_bias: dict[str, tuple[float, float]] = {}  # v2: net -> x-range of its bars
    for k, w in enumerate(stick.wires):
        ly_ = t.LEVELS[w.level]
        h = _wire_half(w)
        b = d.box("Metal1", xs[w.c0] - m1w / 2, ly_ - h, xs[w.c1] + m1w / 2, ly_ + h)
        if w.net not in t.BIAS_TRACKS:  # a bias net's pin and label sit on its Metal3 track
            pins.append(("Metal1", w.net, b))
        if w.net in t.BIAS_TRACKS:
            if abs(t.BIAS_TRACKS[w.net] - ly_) > 1e-6:
                raise StickError(f"{stick.name}: stick: bias wire {w.net} not on its track")
            vx = snap((xs[w.c0] + xs[w.c1]) / 2, up=False)
            # bar -> Via1 -> Metal2 landing pad -> Via2 -> Metal3 bias track
            d.box("Via1", vx - v / 2, ly_ - v / 2, vx + v / 2, ly_ + v / 2, key=f"via:{w.net}:{k}")
            hx = t.BIAS_M2_PAD[0] / 2
            hy = t.BIAS_M2_PAD[1] / 2
            d.box("Metal2", vx - hx, ly_ - hy, vx + hx, ly_ + hy, key=f"m2pad:{w.net}:{k}")
            d.box("Via2", vx - v / 2, ly_ - v / 2, vx + v / 2, ly_ + v / 2, key=f"via2:{w.net}:{k}")
            # the bias pin: the stretch of the Metal3 track over this bar (v1:
            # the rest of the track is obstruction that joins neighbours by
            # abutment; v2: only the stretch is drawn, off the cell edges)
            if t.BIAS_LOCAL:  # one stretch per net over all its bars, below
                a0, a1 = local_bias.get(w.net, (b.left, b.right))
                local_bias[w.net] = (min(a0, b.left), max(a1, b.right))
            else:
                pins.append((t.BIAS_LAYER, w.net, kdb.DBox(b.left, ly_ - t.BIAS_W / 2,
                                                           b.right, ly_ + t.BIAS_W / 2)))
    for net, (x0, x1) in sorted(local_bias.items()):
        y = t.BIAS_TRACKS[net]
        x0, x1 = _bias_stretch(t, x0, x1, W, stick.name)
        d.box(t.BIAS_LAYER, x0, y - t.BIAS_W / 2, x1, y + t.BIAS_W / 2)
        pins.append((t.BIAS_LAYER, net, kdb.DBox(x0, y - t.BIAS_W / 2, x1, y + t.BIAS_W / 2)))


def _draw_metal23(ctx: _Ctx):
    """Metal2 risers and bars, Metal3 buses (tap multiplexers)."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    a, c_enc, endc, m1w, m1b, m1_min_len, hb = _DRAW_RULES
    v, m2w = rule("V1.a"), rule("M2.a")
    hv = v / 2 + rule("V1.c1")  # via half + endcap
    m2len = snap(rule("M2.d") / m2w)

    def lead_x(k: int) -> float:
        return round(t.LEAD_X0 + k * t.SITE_W, 4)

    def land(x, y, key):  # Via1 onto Metal1: a Via1-wide Metal1 landing under it
        hw = v / 2 + rule("V1.c")
        d.box("Metal1", x - hw, y - hv, x + hw, y + hv)
        d.box("Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2, key=key)

    for k, r in enumerate(stick.risers):
        x = xs[r.col] if r.col is not None else lead_x(r.lead)
        ys = [r.y0, r.y1, *r.v1, *r.v2]
        y0, y1 = min(ys) - hv, max(ys) + hv
        if y1 - y0 < m2len:
            grow = (m2len - (y1 - y0)) / 2
            y0, y1 = snap(y0 - grow, up=False), snap(y1 + grow)
        d.box("Metal2", x - m2w / 2, y0, x + m2w / 2, y1, key=f"riser:{r.net}:{k}")
        for y in r.v1:
            land(x, y, f"riserv1:{r.net}:{k}:{y}")
        for y in r.v2:
            d.box("Via2", x - v / 2, y - v / 2, x + v / 2, y + v / 2, key=f"riserv2:{r.net}:{k}:{y}")
    for k, r in enumerate(stick.m1risers):
        x = lead_x(r.lead)
        (_, v_lo, _, m2_lo), (_, v_hi, _, m2_hi) = _stub_at(t, r.lo, "n"), _stub_at(t, r.hi, "p")
        hw = v / 2 + rule("V1.c")
        d.box("Metal1", x - hw, v_lo - hv, x + hw, v_hi + hv, key=f"m1riser:{r.net}:{k}")
        for y, (n0, n1), bus in ((v_lo, m2_lo, r.lo), (v_hi, m2_hi, r.hi)):
            d.box("Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2, key=f"m1riserv1:{r.net}:{k}:{y}")
            d.box("Metal2", x - m2w / 2, n0, x + m2w / 2, n1)
            d.box("Via2", x - v / 2, bus - v / 2, x + v / 2, bus + v / 2,
                  key=f"m1riserv2:{r.net}:{k}:{bus}")
    for k, m in enumerate(stick.m2bars):
        d.box("Metal2", 0.0 if m.left_edge else xs[m.c0] - hv, m.y - m2w / 2,
              W if m.right_edge else xs[m.c1] + hv, m.y + m2w / 2, key=f"m2bar:{m.net}:{k}")
        for c in m.v1:
            land(xs[c], m.y, f"m2barv1:{m.net}:{k}:{c}")
    for k, b in enumerate(stick.buses):
        x0 = 0.0 if b.left_edge else (xs[b.c0] if b.c0 is not None else lead_x(b.lead0)) - hv
        x1 = W if b.right_edge else xs[b.c1] + hv
        box = kdb.DBox(x0, b.y - t.BUS_W / 2, x1, b.y + t.BUS_W / 2)
        d.box("Metal3", box.left, box.bottom, box.right, box.top, key=f"bus:{b.net}:{k}")
        if b.pin:
            # the pin: one site of the bus at its start (over the lead-in
            # riser), the rest is obstruction, like a bias pin: a router gets
            # a few access points instead of one per track crossing
            pins.append(("Metal3", b.net, kdb.DBox(box.left, box.bottom,
                                                   min(box.right, box.left + t.SITE_W + 2 * hv),
                                                   box.top)))


def _draw_bridges(ctx: _Ctx):
    """Bridges: poly bars between the centre lines of their end columns."""
    stick, t, d, cols, H = ctx.stick, ctx.t, ctx.d, ctx.stick.cols, ctx.t.HEIGHT
    xs, halves, W, pins = ctx.xs, ctx.halves, ctx.W, ctx.pins
    for b in stick.bridges:
        y0, y1 = _bridge_y(t, b)
        d.box("GatPoly", xs[b.c0], y0, xs[b.c1], y1)




def _draw_ties(d: _Drawer, t, W: float, inner: bool = False):
    """Substrate tie under VSS (P+ in pSD) and NWell tie under VDD (N+).

    ``inner`` (a tie inside a cell): the tap cell's substrate tie pSD reaches
    the cell edge, where tapcell keeps taps of neighbouring rows apart; a tie
    inside a cell can land anywhere, so its pSD stays pSD.b above the edge and
    pSD.d inside the part (from the neighbouring sections' N+ Activ), with the
    Activ pSD.c1 inside it."""
    a, c, endc = rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1")
    H = t.HEIGHT
    x0, x1 = rule("NW.e"), W - rule("NW.e")  # NWell tie keeps NW.e inside the cell
    if inner:
        sy0 = round(rule("pSD.b") + rule("pSD.c1"), 4)
        sy1 = round(sy0 + t.TIE_ACT_W, 4)
        d.box("Activ", x0, sy0, x1, sy1)
        d.box("pSD", rule("pSD.d"), rule("pSD.b"), W - rule("pSD.d"),
              round(sy1 + rule("pSD.c1"), 4))
    else:
        # substrate tie: Activ above the rail edge margin, pSD over it (pSD.c1)
        sy0 = t.ACT_EDGE
        sy1 = round(sy0 + t.TIE_ACT_W, 4)
        d.box("Activ", x0, sy0, x1, sy1)
        d.box("pSD", 0, 0, W, t.TAP_PSD_TOP)
    # NWell tie: NW.e below the top edge
    ny1 = round(H - rule("NW.e"), 4)
    ny0 = round(ny1 - t.TIE_ACT_W, 4)
    d.box("Activ", x0, ny0, x1, ny1)
    n = max(1, _ncont(x1 - x0))
    span = n * a + (n - 1) * rule("Cnt.b")
    for (ya, yb, key, rail_side) in ((sy0, sy1, "vss", "b"), (ny0, ny1, "vdd", "t")):
        cy = round((ya + yb) / 2, 4)
        first = snap((x0 + x1) / 2 - span / 2 + a / 2, up=False)
        for k in range(n):
            cx = first + k * (a + rule("Cnt.b"))
            d.box("Cont", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2, key=f"tie:{key}:{k}")
        mx0, mx1 = first - a / 2 - endc, first + (n - 1) * (a + rule("Cnt.b")) + a / 2 + endc
        if rail_side == "b":
            d.box("Metal1", mx0, 0, mx1, cy + a / 2 + endc)
        else:
            d.box("Metal1", mx0, cy - a / 2 - endc, mx1, H)


def _bias_stretch(t, x0: float, x1: float, W: float, name: str) -> tuple[float, float]:
    """x-range of a v2 bias pin over a bar [x0, x1]: at least Mn.d / Mn.a
    long (grown about its centre), half Mn.b inside the cell edges."""
    keep = snap(rule("M2.b") / 2)
    need = snap(rule("M2.d") / t.BIAS_W)
    if x1 - x0 < need:
        c = (x0 + x1) / 2
        x0, x1 = snap(c - need / 2, up=False), snap(c + need / 2)
    x0, x1 = max(x0, keep), min(x1, round(W - keep, 4))
    if x1 - x0 < need - 1e-9:
        raise StickError(f"{name}: stick: no room for a {need} um bias pin in {W} um")
    return round(x0, 4), round(x1, 4)


def _draw_frame_ties(d: _Drawer, t, W: float, sites: int):
    """The kit frame's ties, in every v2 cell: a substrate tie (P+ Activ in
    pSD) under VSS and an NWell tie (N+ Activ) under VDD, each a full-width
    Activ strip centred on its rail with one Cont per site on the site's
    centre line, under the rail's Metal1 (which encloses it)."""
    a = rule("Cnt.a")
    d.box("Activ", 0, t.SUB_TIE_ACT[0], W, t.SUB_TIE_ACT[1])
    d.box("pSD", -t.PSD_OUT, t.SUB_TIE_PSD[0], W + t.PSD_OUT, t.SUB_TIE_PSD[1])
    d.box("Activ", 0, t.NW_TIE_ACT[0], W, t.NW_TIE_ACT[1])
    for key, (y0, y1) in (("vss", t.SUB_TIE_ACT), ("vdd", t.NW_TIE_ACT)):
        cy = round((y0 + y1) / 2, 4)
        for k in range(sites):
            cx = round((k + 0.5) * t.SITE_W, 4)
            d.box("Cont", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2, key=f"tie:{key}:{k}")


def _pins(d: _Drawer, stick: Stick, pins):
    """Pin shapes (datatype 2) and one label (datatype 25) per pin net."""
    t = _t(stick)
    # bias nets are pins only of cells that connect to them (a Wire on the track)
    wanted = set(stick.pins) | {"VDD", "VSS"} | {w.net for w in stick.wires if w.net in t.BIAS_TRACKS}
    done = set()
    for layer, net, b in pins:
        if net not in wanted or b is None:
            continue
        d.box(layer + ".pin", b.left, b.bottom, b.right, b.top)
        if net not in done:
            done.add(net)
            if net in ("VDD", "VSS"):
                x, y = b.center().x, (0.0 if net == "VSS" else t.HEIGHT)
            else:
                x, y = b.center().x, b.center().y
            d.text(layer + ".text", net, round(x, 3), round(y, 3))
    missing = set(stick.pins) - done
    if missing:
        raise StickError(f"{stick.name}: stick: pins without a shape: {sorted(missing)}")


def write_gds(layout: kdb.Layout, path: Path) -> Path:
    """Write deterministic GDS (no timestamps)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    layout.write(str(path), opt)
    return path
