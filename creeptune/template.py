"""The creeptune row templates: every dimension, in one place.

Two templates exist while the library moves from one to the other (a cell
names its template: ``Cell.template``; :func:`of` gives the object):

* **v1** (``ct_site``, 0.48 x 5.04 um): tapless cells, taps (``ct_tap``) in
  every row, both bias tracks across every cell.  The families not moved yet
  use it; its numbers are the module-level names below (``V1`` holds them too).
* **v2** (``ct_site2``, 0.48 x 3.78 um, the kit's row height): our cells sit
  in the kit's rows, beside the kit's cells.  Its frame is the kit's
  interface, read from the kit's LEF and GDS (tests/test_template.py reads
  them again and compares): VSS at y=0 and VDD at y=3.78, Metal1 rails
  0.44 wide; a substrate tie under VSS and an NWell tie under VDD in every
  cell (no tap cell); NWell from y=1.75, pSD over the pMOS row from 1.76 to
  3.60.  Bias VBN / VBP are Metal3 pins on fixed tracks of the 0.42 grid,
  only in cells whose devices use them.  Everything inside the frame is
  drawn by the stick compiler.

Units are micrometres.  Heights are multiples of the Metal1/Metal3 track pitch
0.42 and widths multiples of the Metal2 pitch 0.48 (the kit's tech LEF).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .kit import rule

SITE = "ct_site"
TRACK_H = 0.42  # Metal1 / Metal3 horizontal track pitch
SITE_W = 0.48  # Metal2 vertical track pitch
TRACKS = 12
HEIGHT = round(TRACKS * TRACK_H, 3)  # 5.04

RAIL_W = 0.48  # Metal1 rail width, centred on the cell edge (0.24 inside)
RAIL_IN = RAIL_W / 2

# Middle routing levels (y of centre lines).  LN and LP carry the bias tracks
# (Metal2) and the pads of the nMOS / pMOS starving gates below them; LI the
# input gate pads (signal pins).  All three lie on Metal1/Metal3 tracks.
LN = round(5 * TRACK_H, 3)  # 2.10  VBN track
LI = round(6 * TRACK_H, 3)  # 2.52  input pins, NWell/pSD edge
LP = round(7 * TRACK_H, 3)  # 2.94  VBP track
LEVELS = {"LN": LN, "LI": LI, "LP": LP}
BIAS_TRACKS = {"VBN": LN, "VBP": LP}
BIAS_PITCH = round(LP - LN, 3)  # 0.84, two M3 tracks
BIAS_LAYER = "Metal3"  # horizontal, the Metal3 preferred direction: the router
# loses two of twelve Metal3 tracks per row and keeps every Metal2 track free
BIAS_W = 0.20  # Metal3 width of a bias track (Mn.a); Via2 0.19 sits inside (Mn.c)
# Metal2 landing pad joining a bias bar's Via1 to the track's Via2: 0.74 x 0.20
# meets Mn.d (0.144 um2) and the Mn.c1 endcaps of both vias.
BIAS_M2_PAD = (0.74, 0.20)

WELL_Y = LI  # NWell and pSD lower edge (both run to the top edge)

# Device rows.  The nMOS Activ tops are aligned just below the LN gate pads,
# the pMOS Activ bottoms just above the LP gate pads.
PAD = rule("Cnt.a") + 2 * rule("Cnt.d")  # 0.30 poly pad under a gate contact
N_TOP = round(LN - rule("Cnt.a") / 2 - rule("Cnt.e"), 3)  # 1.88
P_BOT = round(LP + rule("Cnt.a") / 2 + rule("Cnt.e"), 3)  # 3.16

# Poly-only levels (no contact: too close to Activ for Cnt.e): a minimum-width
# GatPoly bridge (Gat.a) just clear of the nMOS / pMOS Activ (Gat.d).  They
# join the nMOS (BN) or pMOS (BP) halves of split gates across the middle,
# under Metal1, without touching the Metal1 levels LN / LI / LP.
BN = round(N_TOP + rule("Gat.d") + rule("Gat.a") / 2, 3)  # 2.015
BP = round(P_BOT - rule("Gat.d") - rule("Gat.a") / 2, 3)  # 3.025
POLY_LEVELS = {"BN": BN, "LN": LN, "LI": LI, "LP": LP, "BP": BP}
# Lowest nMOS Activ: clear of a tap cell's pSD (pSD.d) across the cell edge.
TAP_PSD_TOP = 0.435
N_BOT_MIN = round(TAP_PSD_TOP + rule("pSD.d"), 3)  # 0.615
# Highest pMOS Activ: its Metal1 straps keep M1.b from the VDD rail.
P_TOP_MAX = round(HEIGHT - RAIL_IN - rule("M1.b") - rule("M1.c1") - rule("Cnt.c"), 3)  # 4.50
WN_MAX = round(N_TOP - N_BOT_MIN, 3)
WP_MAX = round(P_TOP_MAX - P_BOT, 3)

# Select buses of the tap multiplexers (Metal3, horizontal, on the router's
# Metal3 tracks): four below the VBN track, four above the VBP track.  A gate
# half reaches its bus through a Metal1 stub over its own gate, Via1, a Metal2
# pad and Via2 (sticks.Gate n_bus / p_bus).  The Metal3 track on LI between the
# bias tracks carries the multiplexer's output node.
SEL_BELOW = tuple(round(k * TRACK_H, 3) for k in (1, 2, 3, 4))  # 0.42 .. 1.68
SEL_ABOVE = tuple(round(k * TRACK_H, 3) for k in (8, 9, 10, 11))  # 3.36 .. 4.62
OUT_TRACK = LI
# lowest / highest Via1 of a stub (its Metal1 keeps M1.b from the rails); a
# bus beyond is reached by the Metal2 pad running on to it
STUB_V1_MIN = SEL_BELOW[1]  # 0.84
STUB_V1_MAX = SEL_ABOVE[2]  # 4.20
BUS_W = 0.20  # Metal3 width of a bus (Mn.a)
# centre of the first Metal2 riser of a lead-in: half Mn.a + half Mn.b from the
# cell edge, rounded up to the grid (a neighbour's Metal2 mirrors it)
LEAD_X0 = 0.24

# A lone gate pad (an input pin) is as wide as the router's Via1 Metal1 pad
# (Via1_YX in the kit tech LEF: 0.21 x 0.29), so a Via1 lands inside it.
PIN_W = 0.21

# Pins: signal pins are vertical Metal1 shapes between these y (M1 tracks
# 0.42k inside this band are access points); bias pins are on the Metal3 tracks.
PIN_Y = (N_BOT_MIN, P_TOP_MAX)

# Edge margins: Activ half of Act.b, Metal1 half of M1.b from the boundary.
ACT_EDGE = rule("Act.b") / 2
M1_EDGE = rule("M1.b") / 2
# pMOS Activ keeps pSD.c from the boundary: the cell's own pSD must enclose it,
# since a neighbouring tap has no pSD over its NWell tie.
P_ACT_EDGE = rule("pSD.c")

# Tap cell: substrate tie under VSS, NWell tie under VDD.  Taps are placed at
# most TAP_PITCH apart (centre to centre) in every row; LU.a / LU.b allow 20 um
# from any device to a tie, so every device is within TAP_PITCH/2 + 1 um.
TAP_SITES = 2
TAP_PITCH = 30.0
TIE_ACT_W = 0.30  # height of a tie's Activ strip (Cont + 2 Cnt.c + margin)
# A tie inside a cell (ct_pdl3_x1): 3 sites, so that its raised substrate-tie
# pSD (sticks._draw_ties inner) keeps pSD.d from both sides and meets pSD.k.
INNER_TIE_SITES = 3


@dataclass(frozen=True, eq=False)
class Template:
    """One row template: the numbers the stick compiler, the views and the
    checks use (the module-level names of the same spelling are v1's)."""
    NAME: str
    SITE: str
    SITE_W: float
    HEIGHT: float
    TRACK_H: float
    RAIL_W: float
    LN: float
    LI: float
    LP: float
    BN: float
    BP: float
    N_TOP: float
    P_BOT: float
    N_BOT_MIN: float
    P_TOP_MAX: float
    # NWell: from NW_Y0 to NW_Y1, NW_OUT past the left and right cell edges;
    # pSD over the pMOS row: PSD_Y0 .. PSD_Y1, PSD_OUT past the edges
    NW_Y0: float
    NW_Y1: float
    NW_OUT: float
    PSD_Y0: float
    PSD_Y1: float
    PSD_OUT: float
    # ties in every cell (v2): Activ strips under the rails (y ranges), pSD
    # over the substrate one, Conts on the Metal2 pitch centred in each site
    FRAME_TIES: bool = False
    SUB_TIE_ACT: tuple = ()
    SUB_TIE_PSD: tuple = ()
    NW_TIE_ACT: tuple = ()
    # bias tracks: across every cell, pinned over the bias bar only, joined by
    # abutment (v1, BIAS_ALL_CELLS); or (v2, BIAS_LOCAL) a Metal3 stretch of
    # the track over each bias bar only, all of it the pin, kept half Mn.b off
    # the cell edges: kit cells break a track anyway, and the pins of two
    # abutting bias cells must not touch (the router's connectivity check,
    # DRT-0206, fails on full-width pins that meet)
    BIAS_ALL_CELLS: bool = True
    BIAS_LOCAL: bool = False
    SEL_BELOW: tuple = ()
    SEL_ABOVE: tuple = ()
    STUB_V1_MIN: float | None = None
    STUB_V1_MAX: float | None = None
    TAP_PSD_TOP: float | None = None
    TIE_ACT_W: float = TIE_ACT_W
    PIN_W: float = PIN_W
    BIAS_W: float = BIAS_W
    BIAS_LAYER: str = BIAS_LAYER
    BIAS_M2_PAD: tuple = BIAS_M2_PAD
    BUS_W: float = BUS_W
    LEAD_X0: float = LEAD_X0
    PAD: float = PAD
    ACT_EDGE: float = ACT_EDGE
    M1_EDGE: float = M1_EDGE
    P_ACT_EDGE: float = P_ACT_EDGE
    LEVELS: dict = field(default_factory=dict)
    POLY_LEVELS: dict = field(default_factory=dict)
    BIAS_TRACKS: dict = field(default_factory=dict)

    @property
    def RAIL_IN(self) -> float:
        return round(self.RAIL_W / 2, 4)

    @property
    def WN_MAX(self) -> float:
        return round(self.N_TOP - self.N_BOT_MIN, 3)

    @property
    def WP_MAX(self) -> float:
        return round(self.P_TOP_MAX - self.P_BOT, 3)

    @property
    def OUT_TRACK(self) -> float:
        return self.LI

    @property
    def PIN_Y(self) -> tuple[float, float]:
        return (self.N_BOT_MIN, self.P_TOP_MAX)

    @property
    def WELL_Y(self) -> float:
        return self.NW_Y0


def _middle(ln: float) -> dict:
    """The middle levels from the VBN level ``ln`` up: LN, LI, LP one track
    apart, the device rows Cnt.e clear of the LN / LP pads, the poly-only
    levels BN / BP Gat.d clear of the rows."""
    li, lp = round(ln + TRACK_H, 3), round(ln + 2 * TRACK_H, 3)
    n_top = round(ln - rule("Cnt.a") / 2 - rule("Cnt.e"), 3)
    p_bot = round(lp + rule("Cnt.a") / 2 + rule("Cnt.e"), 3)
    bn = round(n_top + rule("Gat.d") + rule("Gat.a") / 2, 3)
    bp = round(p_bot - rule("Gat.d") - rule("Gat.a") / 2, 3)
    return dict(LN=ln, LI=li, LP=lp, BN=bn, BP=bp, N_TOP=n_top, P_BOT=p_bot,
                LEVELS={"LN": ln, "LI": li, "LP": lp},
                POLY_LEVELS={"BN": bn, "LN": ln, "LI": li, "LP": lp, "BP": bp},
                BIAS_TRACKS={"VBN": ln, "VBP": lp})


V1 = Template(
    NAME="v1", SITE=SITE, SITE_W=SITE_W, HEIGHT=HEIGHT, TRACK_H=TRACK_H, RAIL_W=RAIL_W,
    **_middle(LN), N_BOT_MIN=N_BOT_MIN, P_TOP_MAX=P_TOP_MAX,
    NW_Y0=WELL_Y, NW_Y1=HEIGHT, NW_OUT=0.0, PSD_Y0=WELL_Y, PSD_Y1=HEIGHT, PSD_OUT=0.0,
    SEL_BELOW=SEL_BELOW, SEL_ABOVE=SEL_ABOVE, STUB_V1_MIN=STUB_V1_MIN,
    STUB_V1_MAX=STUB_V1_MAX, TAP_PSD_TOP=TAP_PSD_TOP)

# ---------------------------------------------------------------- v2
# The kit's row frame (sg13g2_stdcell LEF and GDS, the interface our cells
# abut; tests/test_template.py reads them and compares):
KIT_HEIGHT = 3.78  # CoreSite 0.48 x 3.78
KIT_RAIL_W = 0.44  # VSS / VDD Metal1, centred on the row edges
KIT_NW = (1.75, 4.17, 0.24)  # NWell y0, y1 and overhang past the cell edges
KIT_PSD = (1.76, 3.60, 0.07)  # pSD over the pMOS row: y0, y1, overhang
KIT_SUB_TIE = (-0.15, 0.15)  # substrate tie Activ (under VSS), full width
KIT_SUB_TIE_PSD = (-0.18, 0.18)  # its pSD
KIT_NW_TIE = (3.63, 3.93)  # NWell tie Activ (under VDD, N+), full width

# VBN one track above the row's lowest Metal3 track that leaves the nMOS row
# room: LN = 1.26 (track 3), LI = 1.68, LP = 2.10; the nMOS row then ends at
# 1.04, well clear of the NWell (NW.c), and the pMOS row starts at 2.32,
# inside it (NW.e) and inside pSD (pSD.c).
_V2_MID = _middle(round(3 * TRACK_H, 3))
V2 = Template(
    NAME="v2", SITE="ct_site2", SITE_W=SITE_W, HEIGHT=KIT_HEIGHT, TRACK_H=TRACK_H,
    RAIL_W=KIT_RAIL_W, **_V2_MID,
    # the lowest / highest Activ of a device row: a contacted diffusion's
    # strap keeps the wide-metal space M1.e from the rail, and every gate
    # keeps pSD.j from the substrate tie's pSD / pSD.i inside the pMOS pSD
    N_BOT_MIN=round(max(KIT_RAIL_W / 2 + rule("M1.e") + rule("M1.c1") - rule("Cnt.c"),
                        KIT_SUB_TIE_PSD[1] + rule("pSD.j")), 3),
    P_TOP_MAX=round(min(KIT_HEIGHT - KIT_RAIL_W / 2 - rule("M1.e") - rule("M1.c1") + rule("Cnt.c"),
                        KIT_PSD[1] - rule("pSD.i")), 3),
    NW_Y0=KIT_NW[0], NW_Y1=KIT_NW[1], NW_OUT=KIT_NW[2],
    PSD_Y0=KIT_PSD[0], PSD_Y1=KIT_PSD[1], PSD_OUT=KIT_PSD[2],
    FRAME_TIES=True, SUB_TIE_ACT=KIT_SUB_TIE, SUB_TIE_PSD=KIT_SUB_TIE_PSD,
    NW_TIE_ACT=KIT_NW_TIE, BIAS_ALL_CELLS=False, BIAS_LOCAL=True)

TEMPLATES = {"v1": V1, "v2": V2}


def of(cell) -> Template:
    """The template a cell is drawn on (``cell.template``: "v1" or "v2")."""
    name = getattr(cell, "template", "v1")
    if name not in TEMPLATES:
        raise ValueError(f"{getattr(cell, 'name', cell)}: unknown template '{name}' "
                         f"(known: {', '.join(TEMPLATES)})")
    return TEMPLATES[name]


def describe(t: Template = V1) -> dict[str, float | str]:
    """The template numbers as stated in the README and the LEF."""
    return {
        "site": t.SITE, "site_w": t.SITE_W, "height": t.HEIGHT, "rail_w": t.RAIL_W,
        "VBN_y": t.LN, "VBP_y": t.LP, "bias_w": t.BIAS_W, "bias_pitch": round(t.LP - t.LN, 3),
        "input_pin_y": t.LI, "nwell_y": t.NW_Y0, "psd_y": t.PSD_Y0,
        "n_top": t.N_TOP, "p_bot": t.P_BOT, "wn_max": t.WN_MAX, "wp_max": t.WP_MAX,
        **({"tap_pitch": TAP_PITCH} if t is V1 else {"ties": "in every cell"}),
    }
