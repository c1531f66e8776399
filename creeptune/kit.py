"""The kit's layers and every design rule the stick compiler relies on.

Layer names and GDS numbers are the kit's (``sg13g2.map``).  Rule values are
read from the kit's tech JSON (``sg13g2_tech_mod.json``, the file the kit's own
PCells and DRC deck use) under the kit's rule names; the JSON spells ``Gat.a``
as ``Gat_a``.  Nothing here is a waiver: a rule we need is read, never relaxed.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
KIT = PDK_ROOT / PDK
TECH_JSON = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
STDCELL_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
NGSPICE_MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"

# (layer, datatype) of the kit's layers that cells use
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001  # um per database unit
GRID = 0.005  # manufacturing grid (drc_rules.grid)

# rules used by the generator, kit name -> (JSON key, meaning)
_RULES = {
    "Act.a": ("Act_a", "min Activ width"),
    "Act.b": ("Act_b", "min Activ space"),
    "Act.c": ("Act_c", "min Activ source/drain extension past gate"),
    "Gat.a": ("Gat_a", "min GatPoly width (L)"),
    "Gat.b": ("Gat_b", "min GatPoly space"),
    "Gat.c": ("Gat_c", "min GatPoly end cap over Activ"),
    "Gat.d": ("Gat_d", "min GatPoly space to Activ"),
    "Gat.e": ("Gat_e", "min GatPoly area"),
    "Cnt.a": ("Cnt_a", "Cont size (fixed)"),
    "Cnt.b": ("Cnt_b", "min Cont space"),
    "Cnt.c": ("Cnt_c", "min Activ enclosure of Cont"),
    "Cnt.d": ("Cnt_d", "min GatPoly enclosure of Cont"),
    "Cnt.e": ("Cnt_e", "min Cont on GatPoly space to Activ"),
    "Cnt.f": ("Cnt_f", "min Cont on Activ space to GatPoly"),
    "M1.a": ("M1_a", "min Metal1 width"),
    "M1.b": ("M1_b", "min Metal1 space"),
    "M1.c1": ("M1_c1", "min Metal1 endcap enclosure of Cont"),
    "M1.d": ("M1_d", "min Metal1 area"),
    "M1.e": ("M1_e", "min Metal1 space to a wide (> M1.e_w) Metal1, such as a 0.44 rail"),
    "V1.a": ("V1_a", "Via1 size (fixed)"),
    "V1.b": ("V1_b", "min Via1 space"),
    "V1.c": ("V1_c", "min Metal1 enclosure of Via1"),
    "V1.c1": ("V1_c1", "min Metal1 endcap enclosure of Via1"),
    "M2.a": ("Mn_a", "min Metal2 width (Mn.a)"),
    "M2.b": ("Mn_b", "min Metal2 space (Mn.b)"),
    "M2.c": ("Mn_c", "min Metal2 enclosure of Via1 (Mn.c)"),
    "M2.d": ("Mn_d", "min Metal2 area (Mn.d)"),
    "NW.a": ("NW_a", "min NWell width"),
    "NW.c": ("NW_c", "min NWell enclosure of P+Activ"),
    "NW.d": ("NW_d", "min NWell space to N+Activ"),
    "NW.e": ("NW_e", "min NWell enclosure of NWell tie"),
    "NW.f": ("NW_f", "min NWell space to substrate tie"),
    "pSD.a": ("pSD_a", "min pSD width"),
    "pSD.b": ("pSD_b", "min pSD space"),
    "pSD.c": ("pSD_c", "min pSD enclosure of P+Activ in NWell"),
    "pSD.c1": ("pSD_c1", "min pSD enclosure of P+Activ in PWell (substrate tie)"),
    "pSD.d": ("pSD_d", "min pSD space to unrelated N+Activ in PWell"),
    "pSD.i": ("pSD_i", "min pSD enclosure of PFET gate"),
    "pSD.j": ("pSD_j", "min pSD space to NFET gate"),
    "LU.a": ("LU_a", "max distance P+Activ in NWell to NWell tie"),
    "LU.b": ("LU_b", "max distance N+Activ to substrate tie"),
}


def _load() -> dict[str, float]:
    data = json.loads(TECH_JSON.read_text())["drc_rules"]
    out = {}
    for name, (key, _) in _RULES.items():
        if key not in data:
            raise KeyError(f"kit rule {name} ({key}) not in {TECH_JSON}")
        out[name] = float(data[key])
    return out


RULES: dict[str, float] = _load()


def rule(name: str) -> float:
    """The kit's value of rule ``name`` (um or um2)."""
    return RULES[name]


def snap(x: float, up: bool = True) -> float:
    """Snap a coordinate to the manufacturing grid (default: away from zero)."""
    import math
    n = x / GRID
    n = math.ceil(n - 1e-9) if up else math.floor(n + 1e-9)
    return round(n * GRID, 4)
