"""Programmable delay lines ``ct_pdl<b>_x1``: A -> Z, 2**b tap codes.

A chain of current-starved inverters (the stages of ct_csinv / the hold-fix
chains, bias VBN/VBP) is tapped every ``step`` stages (even, so every tap has
the polarity of A); tap k follows (k+1)*step stages, so every tap, the first
too, is driven by a starved stage (equal edges into the multiplexer).  Each tap drives one **TG stack** of the
tap multiplexer (cells/tgmux.py: one transmission gate per select bit in
series, selects S<i>/S<i>B as pins) onto the common node Y; Y drives a plain
two-inverter output buffer -> Z.  Code k selects tap k:

    delay(k) = delay(step stages + TG stack + buffer) + k * step * (stage delay)

Layout (one stick, one row): the stacks sit right after their tap's output
strap (the stack's data diffusion *is* the stage's output diffusion); the chain
goes on over the stack on a thin Metal1 bar on LI (the stack's gates keep LI
free, its output straps stay in their rows).  Each stack's output is joined
nMOS-to-pMOS by a Metal2 riser, which drops Via2 onto the Metal3 bus of Y on LI
(the track between the bias tracks); the bus ends on the buffer's input pad.

    lead | S VB n G(A) o S VB n G t0 g1 m g0 Y | S VB n G o ... | S G yb S G Z
"""
from __future__ import annotations

from dataclasses import replace

from .. import template as T
from ..sticks import Bus, Diff, Gate, Link, Riser, Sections, Stick
from .builder import Builder
from .tgmux import select_wiring, stack_cols, tracks

SIZE_PARAMS = ("bits", "step", "wn", "wp", "wns", "wps", "l", "ls",
               "wnt", "wpt", "lt", "wno", "wpo", "lo")

# Via1 on the stack output's straps: nMOS strap top minus 0.30, pMOS strap
# bottom plus 0.29 (inside the straps of TG devices >= 0.6 um wide)
Y_V1 = (round(T.N_TOP - 0.30, 3), round(T.P_BOT + 0.29, 3))


def section(name: str, p: dict, taps: list[int], nb: int, bit0: int, inp: str, out: str,
            pins: list[str]):
    """A tapped starved chain inp -> .. with tap k after taps[k] stages, one TG
    stack of bits S<bit0> .. per tap onto Y, Y -> two inverters -> out; the
    select buses' lead-in at its left end."""
    trk = tracks(nb, bit0)
    st = dict(wn=p["wn"], wp=p["wp"], l=p["l"], wns=p["wns"], wps=p["wps"], ls=p["ls"])
    tgs = dict(wn=p["wnt"], wp=p["wpt"], l=p["lt"])
    b = Builder()
    ys: list[int] = []

    def stack(tap: str, code: int, tap_col: int):
        b.cols.extend(stack_cols(code, nb, trk, f"k{code}", bit0=bit0, **tgs))
        # the riser keeps Mn.b from the next stage's bias pads (Metal2 on LN / LP)
        ys.append(b.add(Diff("Y", "Y", via=True, through=False, space=0.05)))
        b.src = (tap_col, "m1", tap)

    b.src = (None, "pin", inp)
    prev, done = inp, 0
    for code, n in enumerate(taps):
        for j in range(done, n):
            nxt = f"t{code}" if j == n - 1 else f"c{code}_{j - done + 1}"
            b.stage(prev, nxt, 1, name=f"s{code}_{j - done + 1}", **st)
            prev = nxt
        done = n
        stack(prev, code, b.src[0])
    last_stack = len(b.cols) - 1
    # output buffer: Y (from the bus, a lone pad) -> yb -> out
    b.src = (None, "pin", "Y")
    b.stage("Y", "yb", 1, name="o1", wn=p["wno"], wp=p["wpo"], l=p["lo"])
    g_in = next(i for i in range(last_stack + 1, len(b.cols))
                if getattr(b.cols[i], "n", None) == "Y")
    b.stage("yb", out, 1, name="o2", wn=p["wno"], wp=p["wpo"], l=p["lo"])
    risers, buses = select_wiring(nb, last_stack, bit0)
    for c in ys:
        risers.append(Riser("Y", Y_V1[0], Y_V1[1], col=c, v1=Y_V1, v2=(T.OUT_TRACK,)))
    risers.append(Riser("Y", T.OUT_TRACK, T.OUT_TRACK, col=g_in, v1=(T.OUT_TRACK,),
                        v2=(T.OUT_TRACK,)))
    buses.append(Bus("Y", T.OUT_TRACK, ys[0], g_in))
    sk = b.stick(name, pins=pins)
    return replace(sk, lead=2 * nb, risers=risers, buses=buses)


def fine_taps(p: dict, nb: int) -> list[int]:
    step = int(p["step"])
    if step < 2 or step % 2:
        raise ValueError("pdl: step must be even (taps keep A's polarity)")
    return [(k + 1) * step for k in range(2 ** nb)]


def coarse_taps(p: dict) -> list[int]:
    """The coarse section's taps: after ``step`` and ``step + coarse`` stages.
    ``coarse`` (even) is chosen by measurement: its stages carry no tap load,
    so it takes more of them than four fine steps' 4 * step (docs/tap_mux.md)."""
    step, coarse = int(p["step"]), int(p["coarse"])
    if coarse < 2 or coarse % 2:
        raise ValueError(f"pdl: coarse must be even (taps keep A's polarity), got {coarse}")
    return [step, step + coarse]


FINE_BITS = 2  # a 3-bit line: a 2-bit fine section, a tap, a 1-bit coarse section


def stick(cell):
    p = cell.params
    nb = int(p["bits"])
    pins = [pn.name for pn in cell.pins if pn.use == "signal"]
    try:
        if nb <= FINE_BITS:
            return section(cell.name, p, fine_taps(p, nb), nb, 0, "A", "Z", pins)
        if nb != FINE_BITS + 1:
            raise ValueError(f"pdl: {nb} bits (2 or 3)")
        fine = section(cell.name, p, fine_taps(p, FINE_BITS), FINE_BITS, 0, "A", "F", pins)
        coarse = section(cell.name, p, coarse_taps(p), 1, FINE_BITS, "F", "Z", pins)
    except ValueError as e:
        raise ValueError(f"{cell.name}: {e}") from e
    f_out = max(i for i, c in enumerate(fine.cols) if getattr(c, "n", None) == "F")
    f_in = next(i for i, c in enumerate(coarse.cols)
                if isinstance(c, Gate) and c.n == "F")
    tie = Stick(cell.name, [], [], sites=T.INNER_TIE_SITES, ties=True, inner=True)
    return Sections(cell.name, [fine, tie, coarse], [Link("F", 0, f_out, 2, f_in)], pins=pins)
