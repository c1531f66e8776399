"""The creeptune differential delay-cell template: every dimension, in one place.

All cells sit on SITE ``ct_site`` and carry, across their full width:

* Metal1 rails VSS (bottom) and VDD (top), ``RAIL_W`` wide, centred on the
  cell edges so that rows flipped about a rail (N / FS) share it;
* two bias tracks on Metal3, VBN and VBP, each ``BIAS_W`` wide at fixed y,
  ``BIAS_PITCH`` apart, away from the rails; they join by abutment like rails;
* NWell and pSD from ``WELL_Y`` to the top edge.

Units are micrometres.  Heights are multiples of the Metal1/Metal3 track pitch
0.42 and widths multiples of the Metal2 pitch 0.48 (the kit's tech LEF).
"""
from __future__ import annotations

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


def describe() -> dict[str, float | str]:
    """The template numbers as stated in the README and the LEF."""
    return {
        "site": SITE, "site_w": SITE_W, "height": HEIGHT, "rail_w": RAIL_W,
        "VBN_y": LN, "VBP_y": LP, "bias_w": BIAS_W, "bias_pitch": BIAS_PITCH,
        "input_pin_y": LI, "nwell_y": WELL_Y, "psd_y": WELL_Y,
        "n_top": N_TOP, "p_bot": P_BOT, "wn_max": WN_MAX, "wp_max": WP_MAX,
        "tap_pitch": TAP_PITCH,
    }
