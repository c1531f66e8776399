"""Transmission-gate tap multiplexers ``ct_tgmux<N>_x1`` (N = 2, 4) and the
TG stacks the programmable delay lines share with them.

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

from .. import template as T
from ..sticks import Bus, Diff, Gate, M2Bar, Riser, Stick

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


def stick(cell) -> Stick:
    p = cell.params
    n = int(p["n"])
    nb = bits_of(n)
    trk = tracks(nb)
    sz = dict(wn=p["wn"], wp=p["wp"], l=p["l"])
    cols: list = []
    bars: list = []
    for half, sfx in (("Z", ""), ("ZN", "N")):
        outs = []
        for pair in range(n // 2):
            k0, k1 = 2 * pair, 2 * pair + 1
            # pin straps keep Mn.b + a Metal2 wire from the stubs' Metal2
            # pads beside them: the router's Via1 and Metal2 escape fit
            cols.append(Diff(f"D{k0}{sfx}", f"D{k0}{sfx}", space=PIN_SPACE))
            cols += stack_cols(k0, nb, trk, f"{half.lower()}{k0}", **sz)
            outs.append(len(cols))
            cols.append(Diff(half, half, via=n > 2, space=PIN_SPACE))
            cols += list(reversed(stack_cols(k1, nb, trk,
                                             f"{half.lower()}{k1}", **sz)))
            cols.append(Diff(f"D{k1}{sfx}", f"D{k1}{sfx}", space=PIN_SPACE))
        if len(outs) > 1:
            bars.append(M2Bar(half, T.OUT_TRACK, outs[0], outs[-1], v1=tuple(outs)))
    risers, buses = select_wiring(nb, len(cols) - 1)
    pins = [pn.name for pn in cell.pins if pn.use == "signal"]
    return Stick(cell.name, cols, [], pins=pins, lead=2 * nb, risers=risers,
                 m2bars=bars, buses=buses)
