"""Transmission-gate tap multiplexers ``ct_tgmux<N>_x1`` (N = 2, 4, 8) and
the TG stacks the programmable delay lines share with them.  The 8:1 is two
4:1 groups and a 2:1 section on S2 in one cell (``_stick8``, docs/tap_mux.md).

Differential data paths: Z picks D<k>, ZN picks D<k>N, k = the select code
(S0 = LSB).  Complementary selects come in as pins (S<i> with S<i>B), one pair
per bit: making them inside would put an inverter per bit in every cell that
only needs the pair once per block, and the user's select registers have both
polarities anyway.

A data input reaches the output through a **TG stack**: one transmission gate
per select bit in series, the nMOS of a bit's gate on S<i> (pass while
S<i> = 1) or S<i>B (pass while S<i> = 0) and its pMOS on the complement.  The
stack's nMOS and pMOS chains share only their ends (the data strap and the
output strap); between two gates the nMOS row and the pMOS row have their own
uncontacted diffusion, so a stack is ``D | g | m | g | O`` with no contact
in its middle.  Stacks pair up mirrored on a shared output strap:

    D0 g1 m g0 Z g0 m g1 D1 | D2 g1 m g0 Z g0 m g1 D3      (4:1, Z half)

and the output straps of a half are joined by a Metal2 bar on LI.

Selects: every gate is split, its nMOS half on one select net (pad on LN), its
pMOS half on the complement (pad on LP).  Each half reaches a Metal3 bus
through a stub (sticks.Gate n_bus / p_bus): nMOS halves a bus below the VBN
track, pMOS halves a bus above the VBP track.  So every select net has a bus
below and a bus above, joined by a Metal2 riser in the cell's lead-in (left
end); the pin is the upper bus.  Eight Metal3 tracks hold two bits.

Break-before-make: no.  The gates of a bit switch with S<i> and S<i>B; while
the two are equal (an edge skew), one polarity of both branches conducts, so
the output briefly sees both data inputs.  The Verilog model gives 'x' for
that state; the selects are static configuration (no Liberty arcs from them).
"""
from __future__ import annotations

from dataclasses import replace

from .. import template as T
from ..sticks import Bus, Diff, Gate, M1Riser, M2Bar, Riser, Sections, Stick

SIZE_PARAMS = ("wn", "wp", "l")
# extra half width of a pin strap between stubbed gates: strap-to-gate pitch
# >= Mn.a + Mn.b (0.41 um), so a router's Metal2 runs beside the stubs' pads
PIN_SPACE = 0.05


def bits_of(n: int) -> int:
    return {2: 1, 4: 2, 8: 3}[n]


def sel_names(nbits: int, bit0: int = 0) -> list[str]:
    """Select pins in pin order: S0, S0B, S1, S1B, ... (from S<bit0>)"""
    out = []
    for b in range(bit0, bit0 + nbits):
        out += [f"S{b}", f"S{b}B"]
    return out


def tracks(nbits: int, bit0: int = 0) -> dict[str, tuple[float, float]]:
    """(bus below, bus above) of every select net of bits bit0 .. bit0+nbits-1.
    The first bit on the outer tracks, the second on the inner ones (a first-bit
    gate sits beside the output strap, whose Metal2 riser in a PDL must keep
    Mn.b from the gate's Metal2 pads).  Buses of sections at different x
    (cells.pdl, three bits) reuse the tracks."""
    if nbits > 2:
        raise ValueError("tgmux: eight Metal3 tracks hold two select bits")
    lo, hi = T.SEL_BELOW, T.SEL_ABOVE
    s0, s1 = f"S{bit0}", f"S{bit0 + 1}"
    t = {s0: (lo[0], hi[3]), f"{s0}B": (lo[1], hi[2])}
    if nbits == 2:
        t.update({s1: (lo[2], hi[1]), f"{s1}B": (lo[3], hi[0])})
    return t


def tg(bit: int, val: int, trk: dict, wn: float, wp: float, l: float) -> Gate:
    """The split gate of select bit ``bit`` passing while S<bit> = ``val``."""
    s, sb = f"S{bit}", f"S{bit}B"
    n, p = (s, sb) if val else (sb, s)
    return Gate(n, p, wn=wn, wp=wp, l=l, n_pad="LN", p_pad="LP",
                n_bus=trk[n][0], p_bus=trk[p][1])


def stack_cols(code: int, nbits: int, trk: dict, tag: str, *, wn, wp, l, bit0: int = 0) -> list:
    """Columns of one TG stack from its data strap (not included) to its
    output (not included): g_{k-1} m ... m g_0, data side first (bits named
    from S<bit0>)."""
    cols = []
    for b in reversed(range(nbits)):
        cols.append(tg(bit0 + b, (code >> b) & 1, trk, wn, wp, l))
        if b:
            cols.append(Diff(f"{tag}m{b}n", f"{tag}m{b}p", cn=False, cp=False))
    return cols


def select_wiring(nbits: int, last_col: int, bit0: int = 0) -> tuple[list[Riser], list[Bus]]:
    """Lead-in risers and Metal3 buses of the select nets (pin: the upper bus)."""
    trk = tracks(nbits, bit0)
    risers, buses = [], []
    for k, net in enumerate(sel_names(nbits, bit0)):
        lo, hi = trk[net]
        risers.append(Riser(net, lo, hi, lead=k, v2=(lo, hi)))
        buses.append(Bus(net, lo, None, last_col, lead0=k))
        buses.append(Bus(net, hi, None, last_col, lead0=k, pin=True))
    return risers, buses


def _halves(n: int, k0: int, outs: tuple[str, str], trk: dict, sz: dict, nb: int):
    """Columns of an n:1 differential TG mux, data D<k0>.. (Z half, then ZN
    half), output straps of the halves named outs; returns (cols, out columns
    of each half)."""
    cols: list = []
    out_cols = []
    for out, sfx in zip(outs, ("", "N")):
        oc = []
        for pair in range(n // 2):
            k0_, k1_ = 2 * pair, 2 * pair + 1
            # pin straps keep Mn.b + a Metal2 wire from the stubs' Metal2
            # pads beside them: the router's Via1 and Metal2 escape fit
            cols.append(Diff(f"D{k0 + k0_}{sfx}", f"D{k0 + k0_}{sfx}", space=PIN_SPACE))
            cols += stack_cols(k0_, nb, trk, f"{out.lower()}{k0_}", **sz)
            oc.append(len(cols))
            cols.append(Diff(out, out, via=n > 2, space=PIN_SPACE))
            cols += list(reversed(stack_cols(k1_, nb, trk, f"{out.lower()}{k1_}", **sz)))
            cols.append(Diff(f"D{k0 + k1_}{sfx}", f"D{k0 + k1_}{sfx}", space=PIN_SPACE))
        out_cols.append(oc)
    return cols, out_cols


def stick(cell):
    p = cell.params
    n = int(p["n"])
    nb = bits_of(n)
    sz = dict(wn=p["wn"], wp=p["wp"], l=p["l"])
    pins = [pn.name for pn in cell.pins if pn.use == "signal"]
    if n == 8:
        return _stick8(cell.name, sz, pins)
    trk = tracks(nb)
    cols, out_cols = _halves(n, 0, ("Z", "ZN"), trk, sz, nb)
    bars = [M2Bar(half, T.OUT_TRACK, oc[0], oc[-1], v1=tuple(oc))
            for half, oc in zip(("Z", "ZN"), out_cols) if len(oc) > 1]
    risers, buses = select_wiring(nb, len(cols) - 1)
    return Stick(cell.name, cols, [], pins=pins, lead=2 * nb, risers=risers,
                 m2bars=bars, buses=buses)


# tgmux8: the select tracks of the 4:1 groups that run on across the final
# section (one bus per net); the final section's S2 / S2B use the other four.
CROSS8 = {"S0": 1, "S0B": 1, "S1": 0, "S1B": 0}  # index into (below, above)
TRACKS8_FINAL = {"S2": (T.SEL_BELOW[0], T.SEL_ABOVE[1]), "S2B": (T.SEL_BELOW[1], T.SEL_ABOVE[0])}
# the final section's ZN straps are joined on Metal2 at this y (under the
# S1B bus, clear of the S2 stubs' pads and of the LI drops)
ZN_BAR8_Y = T.SEL_BELOW[3]


def _group8(name: str, k0: int, outs: tuple[str, str], sz: dict, pins: list[str]) -> Stick:
    """A 4:1 group of tgmux8 (data D<k0>..D<k0+3>, bits S0 S1) drawn with the
    final section on its right: the Z-half output crosses the ZN half on
    Metal3 on LI, the ZN-half output runs on on Metal2 on LI, both to the
    right edge; the crossing select buses (CROSS8) run on to the right edge."""
    trk = tracks(2)
    cols, (oz, ozn) = _halves(4, k0, outs, trk, sz, 2)
    last = len(cols) - 1
    bars = [M2Bar(outs[0], T.OUT_TRACK, oz[0], oz[-1], v1=tuple(oz)),
            M2Bar(outs[1], T.OUT_TRACK, ozn[0], last, v1=tuple(ozn), right_edge=True)]
    risers, buses = select_wiring(2, last)
    buses = [replace(b, right_edge=True, c1=None)
             if b.y == trk[b.net][CROSS8[b.net]] else b for b in buses]
    risers.append(Riser(outs[0], T.OUT_TRACK, T.OUT_TRACK, col=oz[-1], v2=(T.OUT_TRACK,)))
    buses.append(Bus(outs[0], T.OUT_TRACK, oz[-1], None, right_edge=True))
    return Stick(name, cols, [], pins=pins, lead=4, risers=risers, m2bars=bars, buses=buses)


def _final8(name: str, sz: dict, pins: list[str]) -> Stick:
    """The final 2:1 section of tgmux8 (bit S2): YA / YAN arrive from the
    left (Metal3 / Metal2 on LI), YB / YBN from the right (the mirrored second
    group).  Straps in the order the arrivals allow without crossing:

        lead | YAN g ZN | YA g Z g YB | ZN g YBN

    the two ZN straps joined on Metal2 (ZN_BAR8_Y); S2 / S2B reach their
    buses above through Metal1 risers in the lead-in (the YAN Metal2 bar
    passes the lead-in on LI)."""
    trk = TRACKS8_FINAL
    tgs = lambda v: tg(2, v, trk, sz["wn"], sz["wp"], sz["l"])  # noqa: E731
    cols = [Diff("YAN", "YAN", via=True), tgs(0), Diff("ZN", "ZN", via=True, space=PIN_SPACE),
            Diff("YA", "YA", via=True), tgs(0), Diff("Z", "Z", space=PIN_SPACE), tgs(1),
            Diff("YB", "YB", via=True),
            Diff("ZN", "ZN", via=True, space=PIN_SPACE), tgs(1), Diff("YBN", "YBN", via=True)]
    last = len(cols) - 1
    li = T.OUT_TRACK
    bars = [M2Bar("YAN", li, 0, 0, v1=(0,), left_edge=True),
            M2Bar("YBN", li, last, last, v1=(last,), right_edge=True),
            M2Bar("ZN", ZN_BAR8_Y, 2, 8, v1=(2, 8))]
    risers = [Riser("YA", li, li, col=3, v1=(li,), v2=(li,)),
              Riser("YB", li, li, col=7, v1=(li,), v2=(li,))]
    buses = [Bus("YA", li, None, 3, left_edge=True), Bus("YB", li, 7, None, right_edge=True)]
    t2 = tracks(2)
    for net, side in CROSS8.items():
        buses.append(Bus(net, t2[net][side], None, None, left_edge=True, right_edge=True))
    m1r = []
    for k, net in enumerate(("S2", "S2B")):
        lo, hi = trk[net]
        m1r.append(M1Riser(net, k, lo, hi))
        buses.append(Bus(net, lo, None, last - 1, lead0=k))
        buses.append(Bus(net, hi, None, last - 1, lead0=k, pin=True))
    return Stick(name, cols, [], pins=pins, lead=2, risers=risers, m2bars=bars,
                 buses=buses, m1risers=m1r)


def _stick8(name: str, sz: dict, pins: list[str]) -> Sections:
    """8:1: group D0..D3 (-> YA, YAN) | final section (S2) | group D4..D7
    (-> YB, YBN) drawn as the first group and mirrored, so that its outputs
    and crossing buses meet the final section and its lead-in is at the
    cell's right end.  The selects' pins are the first group's (S0, S1) and
    the final section's (S2)."""
    no_sel = [p for p in pins if not p.startswith("S")]
    a = _group8(name, 0, ("YA", "YAN"), sz, pins)
    f = _final8(name, sz, [p for p in pins if p in ("Z", "ZN", "S2", "S2B")])
    b = _group8(name, 4, ("YB", "YBN"), sz, no_sel)
    return Sections(name, [a, f, b], [], pins=pins, flip={2})
