"""Stick diagrams -> klayout.db geometry on the creeptune template.

A stick diagram is plain data: an ordered list of columns shared by the nMOS
row (bottom) and the pMOS row (top).  A column is either a diffusion
(:class:`Diff`, one net per row, contacted or not) or a gate (:class:`Gate`,
one net per row: the same net gives one poly line with its pad on level LI,
different nets give two poly lines cut between the rows, with pads on LN and
LP).  :class:`Wire` joins pads and straps with a horizontal Metal1 bar on a
named level; a bar carrying a bias net drops a Via1 onto its Metal2 track.
Ties (:class:`Tie`) are substrate / NWell taps under the rails.

:func:`compile_stick` turns a :class:`Stick` into a ``klayout.db.Layout`` with
one top cell, Metal1/Metal2 pin shapes (datatype 2) and labels (datatype 25).
Every coordinate comes from the kit rules (``kit.rule``) and the template;
same input, same bytes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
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


@dataclass(frozen=True)
class Gate:
    n: str | None
    p: str | None
    wn: float = 0.0  # nMOS width (um) of the device under this gate
    wp: float = 0.0
    l: float = 0.13
    pad: str = "LI"  # level of the pad when n == p
    n_pad: str = "LN"
    p_pad: str = "LP"


@dataclass(frozen=True)
class Wire:
    level: str
    net: str
    c0: int  # first column index
    c1: int  # last column index


@dataclass
class Stick:
    name: str
    cols: list = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    pins: list[str] = field(default_factory=list)  # signal pins to label
    sites: int | None = None  # fixed width in sites (fill); else computed
    ties: bool = False  # draw substrate and NWell ties (tap cell)
    omit: set = field(default_factory=set)  # shape keys to leave out (damage tests)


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
                ws.append(g.wn if row == "n" else g.wp)
    return ws


def _row_y(row: str, w: float) -> tuple[float, float]:
    if row == "n":
        return (round(T.N_TOP - w, 4), T.N_TOP)
    return (T.P_BOT, round(T.P_BOT + w, 4))


def _check(stick: Stick):
    name = stick.name
    cols = stick.cols
    if stick.sites is None and not cols:
        raise StickError(f"{name}: stick: no columns and no fixed width")
    for i, c in enumerate(cols):
        if isinstance(c, Gate):
            if not (0 < i < len(cols) - 1) or not all(
                    isinstance(cols[j], Diff) for j in (i - 1, i + 1)):
                raise StickError(f"{name}: stick: gate column {i} must sit between diffusions")
            for row, w, wmax in (("n", c.wn, T.WN_MAX), ("p", c.wp, T.WP_MAX)):
                if getattr(c, row) is not None:
                    if not (rule("Act.a") <= w <= wmax + 1e-9):
                        raise StickError(
                            f"{name}: stick: column {i} {row}MOS width {w} um outside "
                            f"[{rule('Act.a')}, {wmax}] of the template")
            if c.l < rule("Gat.a") - 1e-9:
                raise StickError(f"{name}: stick: column {i} L={c.l} below Gat.a")
        elif not isinstance(c, Diff):
            raise StickError(f"{name}: stick: column {i} is neither Diff nor Gate")
    for w in stick.wires:
        if w.level not in T.LEVELS:
            raise StickError(f"{name}: stick: wire on unknown level {w.level}")
        if not (0 <= w.c0 <= w.c1 < len(cols)):
            raise StickError(f"{name}: stick: wire {w} outside the columns")


def _strap_middle(c: Diff) -> tuple[bool, bool]:
    """Does the nMOS / pMOS strap of this column enter the middle region?"""
    through = c.cn and c.cp and c.n is not None and c.n == c.p
    return (through or c.n_to is not None, through or c.p_to is not None)


def _col_widths(stick: Stick) -> list[tuple[float, float]]:
    """(left half, right half) width of each column around its centre line."""
    a, f, c = rule("Cnt.a"), rule("Cnt.f"), rule("Cnt.c")
    # a strap next to a gate pad keeps M1.b: centre-to-centre = pad/2 + M1.b + strap/2
    wide = rule("M1.a") / 2 + rule("M1.b") + rule("M1.a") / 2
    out = []
    cols = stick.cols
    for i, col in enumerate(cols):
        if isinstance(col, Gate):
            out.append((col.l / 2, col.l / 2))
            continue
        contacted = col.cn or col.cp
        mid = any(_strap_middle(col))
        halves = []
        for j in (i - 1, i + 1):
            if not (0 <= j < len(cols)):
                halves.append(a / 2 + c)  # outer edge of the row
            elif not contacted:
                # uncontacted shared diffusion: gate pitch = pad + Gat.b
                gl = cols[j].l
                pitch = T.PAD + rule("Gat.b")
                other = cols[i - 1 if j == i + 1 else i + 1]
                halves.append((pitch - gl / 2 - other.l / 2) / 2)
            else:
                base = a / 2 + f
                if mid:
                    base = max(base, wide - cols[j].l / 2)
                halves.append(base)
        out.append((snap(halves[0]), snap(halves[1])))
    return out


def compile_stick(stick: Stick) -> kdb.Layout:
    """Draw a stick diagram; returns a Layout holding one top cell."""
    _check(stick)
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(stick.name)
    d = _Drawer(ly, top, stick.omit)
    H = T.HEIGHT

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
    if stick.cols:
        span = xs[-1] + halves[-1][1]
        need = span + 2 * T.ACT_EDGE
        sites = int(math.ceil(need / T.SITE_W - 1e-9))
    else:
        span, sites = 0.0, 0
    if stick.sites is not None:
        if stick.sites < sites:
            raise StickError(f"{stick.name}: stick: needs {sites} sites, fixed at {stick.sites}")
        sites = stick.sites
    W = round(sites * T.SITE_W, 4)
    off = snap((W - span) / 2, up=False)
    xs = [round(v + off, 4) for v in xs]

    # --- template: boundary, rails, wells, bias tracks
    d.box("prBoundary", 0, 0, W, H)
    d.box("Metal1", 0, -T.RAIL_IN, W, T.RAIL_IN)
    d.box("Metal1", 0, H - T.RAIL_IN, W, H + T.RAIL_IN)
    d.box("NWell", 0, T.WELL_Y, W, H)
    if not stick.ties:  # a tap's NWell tie is N+ Activ: no pSD over it
        d.box("pSD", 0, T.WELL_Y, W, H)
    pins: list[tuple[str, str, kdb.DBox]] = [
        ("Metal1", "VSS", kdb.DBox(0, -T.RAIL_IN, W, T.RAIL_IN)),
        ("Metal1", "VDD", kdb.DBox(0, H - T.RAIL_IN, W, H + T.RAIL_IN)),
    ]
    for net, y in T.BIAS_TRACKS.items():
        b = d.box("Metal2", 0, y - T.BIAS_W / 2, W, y + T.BIAS_W / 2)
        pins.append(("Metal2", net, b))

    if stick.ties:
        _draw_ties(d, W)

    a = rule("Cnt.a")
    endc = rule("M1.c1")
    m1w = rule("M1.a")
    m1_min_len = rule("M1.d") / m1w
    straps: dict[tuple[int, str], kdb.DBox] = {}

    # --- Activ: one box per device, spanning to the centres of its diffusions
    for row in ("n", "p"):
        for i, col in enumerate(stick.cols):
            if not isinstance(col, Gate) or getattr(col, row) is None:
                continue
            w = col.wn if row == "n" else col.wp
            y0, y1 = _row_y(row, w)
            xl = xs[i - 1] - (halves[i - 1][0] if i - 1 == 0 else 0)
            xr = xs[i + 1] + (halves[i + 1][1] if i + 1 == len(stick.cols) - 1 else 0)
            # the shared diffusion belongs half to each device; a contacted one
            # is covered fully by the narrower rule (both devices reach its far edge)
            if isinstance(stick.cols[i - 1], Diff) and (stick.cols[i - 1].cn if row == "n" else stick.cols[i - 1].cp):
                xl = xs[i - 1] - halves[i - 1][0]
            if isinstance(stick.cols[i + 1], Diff) and (stick.cols[i + 1].cn if row == "n" else stick.cols[i + 1].cp):
                xr = xs[i + 1] + halves[i + 1][1]
            d.box("Activ", xl, y0, xr, y1)
        # --- contacts and Metal1 straps of diffusion columns
        for i, col in enumerate(stick.cols):
            if not isinstance(col, Diff):
                continue
            net = getattr(col, row)
            if net is None or not (col.cn if row == "n" else col.cp):
                continue
            ws = _dev_width(stick, i, row)
            if not ws:
                raise StickError(f"{stick.name}: stick: contacted column {i} has no device")
            y0, y1 = _row_y(row, min(ws))
            ys = _cont_ys(y0, y1)
            if not ys:
                raise StickError(f"{stick.name}: stick: column {i} too narrow for a contact")
            cx = xs[i]
            for k, cy in enumerate(ys):
                d.box("Cont", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2,
                      key=f"cont:{row}:{i}:{k}")
            sb, st = ys[0] - a / 2 - endc, ys[-1] + a / 2 + endc
            if st - sb < m1_min_len:  # grow towards the rail (away from the middle)
                if row == "n":
                    sb = snap(st - m1_min_len, up=False)
                else:
                    st = snap(sb + m1_min_len)
            if row == "n" and net == "VSS":
                sb = 0.0
            if row == "p" and net == "VDD":
                st = H
            lvl = col.n_to if row == "n" else col.p_to
            if lvl is not None:
                ly_ = T.LEVELS[lvl]
                if row == "n":
                    st = max(st, ly_ + a / 2 + endc)
                else:
                    sb = min(sb, ly_ - a / 2 - endc)
            straps[(i, row)] = kdb.DBox(cx - m1w / 2, sb, cx + m1w / 2, st)

    # pass-through straps join nMOS and pMOS drains
    for i, col in enumerate(stick.cols):
        if isinstance(col, Diff) and all(_strap_middle(col)) and col.n == col.p \
                and (i, "n") in straps and (i, "p") in straps:
            bn, bp = straps.pop((i, "n")), straps.pop((i, "p"))
            straps[(i, "np")] = kdb.DBox(bn.left, bn.bottom, bn.right, bp.top)
    for (i, row), b in sorted(straps.items()):
        col = stick.cols[i]
        net = col.n if row in ("n", "np") else col.p
        d.box("Metal1", b.left, b.bottom, b.right, b.top)
        pins.append(("Metal1", net, b))

    # --- gates: poly lines, pads, contacts
    wires_at = {(w.level, c) for w in stick.wires for c in range(w.c0, w.c1 + 1)}
    ext = rule("Gat.c")
    for i, col in enumerate(stick.cols):
        if not isinstance(col, Gate):
            continue
        cx = xs[i]
        gl = col.l
        yb = round(T.N_TOP - col.wn - ext, 4) if col.n is not None else None
        yt = round(T.P_BOT + col.wp + ext, 4) if col.p is not None else None
        if col.n is not None and col.n == col.p:
            segs = [(yb, yt, col.pad, col.n)]
        else:
            segs = []
            if col.n is not None:
                segs.append((yb, T.LEVELS[col.n_pad] + T.PAD / 2, col.n_pad, col.n))
            if col.p is not None:
                segs.append((T.LEVELS[col.p_pad] - T.PAD / 2, yt, col.p_pad, col.p))
        for y0, y1, lvl, net in segs:
            ly_ = T.LEVELS[lvl]
            d.box("GatPoly", cx - gl / 2, y0, cx + gl / 2, y1)
            d.box("GatPoly", cx - T.PAD / 2, ly_ - T.PAD / 2, cx + T.PAD / 2, ly_ + T.PAD / 2)
            d.box("Cont", cx - a / 2, ly_ - a / 2, cx + a / 2, ly_ + a / 2, key=f"gcont:{i}:{lvl}")
            if (lvl, i) not in wires_at:
                # a lone pad: a vertical Metal1 strip of at least M1.d area (a pin)
                hl = max(a / 2 + endc, snap(m1_min_len / 2) + 0.005, 0.30)
                b = d.box("Metal1", cx - m1w / 2, ly_ - hl, cx + m1w / 2, ly_ + hl)
                pins.append(("Metal1", net, b))

    # --- wires: horizontal Metal1 bars on a level; bias bars drop a Via1
    v = rule("V1.a")
    for k, w in enumerate(stick.wires):
        ly_ = T.LEVELS[w.level]
        hb = a / 2 + endc
        b = d.box("Metal1", xs[w.c0] - m1w / 2, ly_ - hb, xs[w.c1] + m1w / 2, ly_ + hb)
        pins.append(("Metal1", w.net, b))
        if w.net in T.BIAS_TRACKS:
            if abs(T.BIAS_TRACKS[w.net] - ly_) > 1e-6:
                raise StickError(f"{stick.name}: stick: bias wire {w.net} not on its track")
            vx = snap((xs[w.c0] + xs[w.c1]) / 2, up=False)
            d.box("Via1", vx - v / 2, ly_ - v / 2, vx + v / 2, ly_ + v / 2, key=f"via:{w.net}:{k}")

    # --- pins and labels
    _pins(d, stick, pins)
    return ly


def _draw_ties(d: _Drawer, W: float):
    """Substrate tie under VSS (P+ in pSD) and NWell tie under VDD (N+)."""
    a, c, endc = rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1")
    H = T.HEIGHT
    x0, x1 = rule("NW.e"), W - rule("NW.e")  # NWell tie keeps NW.e inside the cell
    # substrate tie: Activ above the rail edge margin, pSD over it (pSD.c1)
    sy0 = T.ACT_EDGE
    sy1 = round(sy0 + T.TIE_ACT_W, 4)
    d.box("Activ", x0, sy0, x1, sy1)
    d.box("pSD", 0, 0, W, T.TAP_PSD_TOP)
    # NWell tie: NW.e below the top edge
    ny1 = round(H - rule("NW.e"), 4)
    ny0 = round(ny1 - T.TIE_ACT_W, 4)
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


def _pins(d: _Drawer, stick: Stick, pins):
    """Pin shapes (datatype 2) and one label (datatype 25) per pin net."""
    wanted = set(stick.pins) | {"VDD", "VSS"} | set(T.BIAS_TRACKS)
    done = set()
    for layer, net, b in pins:
        if net not in wanted or b is None:
            continue
        d.box(layer + ".pin", b.left, b.bottom, b.right, b.top)
        if net not in done:
            done.add(net)
            if net in ("VDD", "VSS"):
                x, y = b.center().x, (0.0 if net == "VSS" else T.HEIGHT)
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
