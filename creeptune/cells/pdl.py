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
from ..sticks import Bus, Diff, Riser
from .builder import Builder
from .tgmux import select_wiring, stack_cols, tracks

SIZE_PARAMS = ("bits", "step", "wn", "wp", "wns", "wps", "l", "ls",
               "wnt", "wpt", "lt", "wno", "wpo", "lo")

# Via1 on the stack output's straps: nMOS strap top minus 0.30, pMOS strap
# bottom plus 0.29 (inside the straps of TG devices >= 0.6 um wide)
Y_V1 = (round(T.N_TOP - 0.30, 3), round(T.P_BOT + 0.29, 3))


def stick(cell):
    p = cell.params
    nb, step = int(p["bits"]), int(p["step"])
    if step < 2 or step % 2:
        raise ValueError(f"{cell.name}: pdl: step must be even (taps keep A's polarity)")
    trk = tracks(nb)
    st = dict(wn=p["wn"], wp=p["wp"], l=p["l"], wns=p["wns"], wps=p["wps"], ls=p["ls"])
    tgs = dict(wn=p["wnt"], wp=p["wpt"], l=p["lt"])
    b = Builder()
    ys: list[int] = []

    def stack(tap: str, code: int, tap_col: int):
        b.cols.extend(stack_cols(code, nb, trk, f"k{code}", **tgs))
        # the riser keeps Mn.b from the next stage's bias pads (Metal2 on LN / LP)
        ys.append(b.add(Diff("Y", "Y", via=True, through=False, space=0.05)))
        b.src = (tap_col, "m1", tap)

    b.src = (None, "pin", "A")
    prev = "A"
    for code in range(2 ** nb):
        for j in range(step):
            out = f"t{code}" if j == step - 1 else f"c{code}_{j + 1}"
            b.stage(prev, out, 1, name=f"s{code}_{j + 1}", **st)
            prev = out
        stack(prev, code, b.src[0])
    last_stack = len(b.cols) - 1
    # output buffer: Y (from the bus, a lone pad) -> yb -> Z
    b.src = (None, "pin", "Y")
    b.stage("Y", "yb", 1, name="o1", wn=p["wno"], wp=p["wpo"], l=p["lo"])
    g_in = next(i for i in range(last_stack + 1, len(b.cols))
                if getattr(b.cols[i], "n", None) == "Y")
    b.stage("yb", "Z", 1, name="o2", wn=p["wno"], wp=p["wpo"], l=p["lo"])
    risers, buses = select_wiring(nb, last_stack)
    for c in ys:
        risers.append(Riser("Y", Y_V1[0], Y_V1[1], col=c, v1=Y_V1, v2=(T.OUT_TRACK,)))
    risers.append(Riser("Y", T.OUT_TRACK, T.OUT_TRACK, col=g_in, v1=(T.OUT_TRACK,),
                        v2=(T.OUT_TRACK,)))
    buses.append(Bus("Y", T.OUT_TRACK, ys[0], g_in))
    sk = b.stick(cell.name, pins=[pn.name for pn in cell.pins if pn.use == "signal"])
    return replace(sk, lead=2 * nb, risers=risers, buses=buses)
