"""Quiet hold-fix delays (issue 13): A -> Z, single-ended, on the template.

The kit's ``sg13g2_dlygate4sd*`` end in a strong inverter: its output edge
draws a large peak current from the rails.  Here the delay comes from a weak
output: the load is charged slowly over most of the delay, so the peak
current sits near the physical floor C*VDD/(2*delay).

    input stage            output stage
    S VB in0 G(A) N1  |  S G(N1) Z
    (starved, small)     (plain, long nMOS channel, no bias)

* The input stage is small (Act.a wide devices): the driver's fast edge
  pushes the input's gate charge through the cell's own rails, so a large
  input stage would spike them.  Either a plain inverter with somewhat long
  channels (``l`` nMOS, ``lp`` pMOS), or current-starved (VBN/VBP, when the
  sizes give ``wns``/``wps``/``ls``): its own current then stays small however
  fast the input edge, and its slow edge on N1 adds delay without a spike.
* The output stage is a plain inverter with narrow, long devices (nMOS
  ``lo``, pMOS ``lpo``): no bias on the output, so at the slow corner its
  current falls like the kit's cells do (a starved output, fed from the
  fixed bias, would fall less).

Narrow devices (below the 0.30 um a contact needs) get a widened
("dog-bone") contacted diffusion from the stick compiler; the nMOS and
pMOS of the output share one poly column at their own lengths.
"""
from __future__ import annotations

from .. import template as T
from ..kit import rule
from ..sticks import CONT_W
from . import quiet_starved
from .builder import Builder

SIZE_PARAMS = ("wn", "wp", "l", "lp", "wns", "wps", "ls", "wno", "wpo", "lo", "lpo")

_WMIN = rule("Act.a")
_LMIN = rule("Gat.a")


def starved(cell) -> bool:
    """A starved input stage (VBN/VBP pins): cells.quiet_starved."""
    return quiet_starved(cell.params)


def BOUNDS(cell) -> dict:
    """Free parameters of the sizing loop (creeptune.size), um, 0.01 um grid.

    A plain input stage (short delays) has free widths up to 0.40 um and
    lengths up to 0.45 um: its own current is limited only by them, its gate
    charge goes through the cell's rails, and the sooner it turns the output
    on, the weaker the output may be for the same delay.  A starved one has
    Act.a x Gat.a input devices and free starve devices, up to 1.30 um long.  The output stage: widths up to CONT_W (wider
    only adds current), nMOS length up to 0.80 um (plain) / 1.00 um (starved),
    pMOS up to 0.50 um (a pMOS of Act.a width and 0.5 um is already weaker than
    the nMOS at its longest).  Beyond these the first sizing runs found only
    cells far slower than their target (reports/size_<cell>.md)."""
    b = {"wno": (_WMIN, CONT_W), "wpo": (_WMIN, CONT_W), "lpo": (_LMIN, 0.50)}
    if starved(cell):
        b.update({"wns": (_WMIN, 1.00), "wps": (_WMIN, 1.00), "ls": (_LMIN, 1.30),
                  "lo": (_LMIN, 1.00)})
    else:  # the input widths too: a stronger input stage turns the output on sooner
        b.update({"l": (_LMIN, 0.45), "lp": (_LMIN, 0.45), "lo": (_LMIN, 0.80),
                  "wn": (_WMIN, 0.40), "wp": (_WMIN, 0.40)})
    return b


def stick(cell):
    p = cell.params
    b = Builder()
    b.src = (None, "pin", "A")
    st = dict(wns=p["wns"], wps=p["wps"], ls=p["ls"]) if starved(cell) else {}
    b.stage("A", "N1", 1, wn=p["wn"], wp=p["wp"], l=p["l"], lp=p["lp"], name="i", **st)
    b.stage("N1", "Z", 1, wn=p["wno"], wp=p["wpo"], l=p["lo"], lp=p["lpo"], name="o")
    return b.stick(cell.name, pins=["A", "Z"])


assert T.WN_MAX >= CONT_W and T.WP_MAX >= CONT_W
