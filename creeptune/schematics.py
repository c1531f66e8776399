"""Hand-written hdl21 schematics of the creeptune cells, one generator per family.

Every generator takes a :class:`~creeptune.cells.Cell` and a device
:class:`Flavour` and returns an ``h.Module`` named exactly ``cell.name`` whose
ports are exactly the cell's pins, in the cell's pin order (bias pins included,
even where no device uses them).  Sizes come from ``cell.params`` in
micrometres and are always given to hdl21 with a unit (``w * µ``): a bare
float would be netlisted as metres.

Two device flavours exist, and one netlist never mixes them:

* ``CDL``   -- ``h.ExternalModule`` with ``spicetype=SpiceType.MOS``: netlists
  as ``M`` lines, which the kit KLayout LVS turns into devices.
* ``SPICE`` -- the ``ihp_hdl21.primitives`` devices: netlist as ``X`` lines
  (the kit's ngspice models are subcircuits).

The schematics are written by hand per family; they are never derived from
the layout.
"""
from __future__ import annotations

import math
from copy import deepcopy
from enum import Enum
from typing import Callable

import hdl21 as h
from hdl21.external_module import SpiceType
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from .cells import Cell, quiet_starved
from .kit import rule

__all__ = [
    "Flavour",
    "devices",
    "NetlistError",
    "FAMILIES",
    "REQUIRED_PARAMS",
    "schematic",
    "csinv",
    "c2mos",
    "holdfix",
    "quietdly",
    "se2diff",
    "diff2se",
    "tie",
    "tgmux",
    "pdl",
    "tap",
    "fill",
]

STEP = "netlist"
# the length of the input inverters of holdfix / se2diff / diff2se (um): Gat.a
L_MIN = rule("Gat.a")


class NetlistError(Exception):
    """A cell cannot be turned into a schematic/netlist."""

    def __init__(self, cell: str, msg: str):
        self.cell = cell
        self.step = STEP
        super().__init__(f"cell '{cell}': step '{STEP}': {msg}")


class Flavour(str, Enum):
    CDL = "cdl"  # M lines, for LVS
    SPICE = "spice"  # X lines (ihp_hdl21 primitives), for ngspice


def _mos_decl(model: str) -> h.ExternalModule:
    return h.ExternalModule(
        domain="creeptune_cdl",
        name=model,
        desc=f"{model} as a SPICE MOS device (M line) for LVS",
        port_list=deepcopy(h.Mos.port_list),  # d g s b
        paramtype=IhpMosParams,
        spicetype=SpiceType.MOS,
    )


_CDL_NMOS = _mos_decl("sg13_lv_nmos")
_CDL_PMOS = _mos_decl("sg13_lv_pmos")

_DEVICES = {
    Flavour.CDL: (_CDL_NMOS, _CDL_PMOS),
    Flavour.SPICE: (LV_NMOS, LV_PMOS),
}

# Size parameters (um) each family needs.
REQUIRED_PARAMS: dict[str, tuple[str, ...]] = {
    "csinv": ("wn", "wp", "wns", "wps", "l", "ls"),
    "c2mos": ("wn", "wp", "wnc", "wpc", "l", "lc"),
    "holdfix": ("stages", "fingers", "wn", "wp", "wns", "wps", "l", "ls",
                "wni", "wpi", "wno", "wpo", "lo", "fo"),
    # + wns, wps, ls when the input stage is starved (schematics.quietdly)
    "quietdly": ("wn", "wp", "l", "lp", "wno", "wpo", "lo", "lpo"),
    "se2diff": ("wni", "wpi", "wno", "wpo", "lo", "fo"),
    "diff2se": ("wni", "wpi", "wno", "wpo", "lo", "fo"),
    "tie": ("wn", "wp", "l"),
    "tgmux": ("wn", "wp", "l"),
    "pdl": ("wn", "wp", "wns", "wps", "l", "ls", "wnt", "wpt", "lt", "wno", "wpo", "lo"),
    "tap": (),
    "fill": (),
}


# ---------------------------------------------------------------- helpers
def devices(flavour: Flavour | str) -> tuple[h.ExternalModule, h.ExternalModule]:
    """(nmos, pmos) device modules of a flavour: both take ``IhpMosParams`` with units."""
    try:
        return _DEVICES[Flavour(flavour)]
    except ValueError:
        raise ValueError(f"unknown device flavour {flavour!r} (cdl | spice)") from None


def _size(cell: Cell, key: str) -> float:
    if key not in cell.params:
        raise NetlistError(cell.name, f"missing size param '{key}' (family '{cell.family}')")
    v = cell.params[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise NetlistError(cell.name, f"size param '{key}'={v!r} is not a positive number (um)")
    if v > 1000:
        raise NetlistError(cell.name, f"size param '{key}'={v!r} um is absurd (units are um)")
    return float(v)


def _count(cell: Cell, key: str) -> int:
    """Optional integer multiplicity (``m``) or finger count (``nf``/``ng``), default 1."""
    v = cell.params.get(key, 1)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v != int(v) or v < 1:
        raise NetlistError(cell.name, f"param '{key}'={v!r} must be an integer >= 1")
    return int(v)


def _um(v: float):
    """um float -> hdl21 value with a unit (float noise rounded off at 1e-6 um)."""
    return round(v, 6) * µ


def _mos_params(cell: Cell, w: str, l: str) -> IhpMosParams:
    ng = _count(cell, "nf") if "nf" in cell.params else _count(cell, "ng")
    return IhpMosParams(w=_um(_size(cell, w)), l=_um(_size(cell, l)), ng=ng, m=_count(cell, "m"))


def _check(cell: Cell, family: str) -> None:
    if cell.family != family:
        raise NetlistError(cell.name, f"family is '{cell.family}', not '{family}'")
    for k in REQUIRED_PARAMS[family]:
        _size(cell, k)


def _module(cell: Cell) -> tuple[h.Module, dict[str, h.Signal]]:
    """Empty module named ``cell.name`` with one port per pin, in pin order."""
    m = h.Module(name=cell.name)
    sig: dict[str, h.Signal] = {}
    for p in cell.pins:
        if p.direction == "input":
            s = h.Input(name=p.name)
        elif p.direction == "output":
            s = h.Output(name=p.name)
        else:
            s = h.Inout(name=p.name)
        sig[p.name] = m.add(s)
    return m, sig


def _need_pins(cell: Cell, sig: dict, names) -> None:
    missing = [n for n in names if n not in sig]
    if missing:
        raise NetlistError(cell.name, f"family '{cell.family}' needs pins {missing}")


def _wire(m: h.Module, name: str) -> h.Signal:
    return m.add(h.Signal(name=name))


# ---------------------------------------------------------------- families
def csinv(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Differential current-starved inverter stage: two independent starved inverters.

    Half 1: A -> ZN (internal n1, p1); half 2: AN -> Z (internal n2, p2).
    """
    _check(cell, "csinv")
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("A", "AN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"))
    pn = _mos_params(cell, "wn", "l")
    pp = _mos_params(cell, "wp", "l")
    pns = _mos_params(cell, "wns", "ls")
    pps = _mos_params(cell, "wps", "ls")
    vdd, vss, vbn, vbp = s["VDD"], s["VSS"], s["VBN"], s["VBP"]
    fingers = _count(cell, "fingers")
    if fingers > 1:
        # x2, x4: each half is `fingers` parallel starved stacks, each with its
        # own inner nodes (the fingers share only input, output and supplies)
        for k, inp, out in ((1, s["A"], s["ZN"]), (2, s["AN"], s["Z"])):
            _starved(m, N, P, inp, out, fingers, (pn, pp, pns, pps), vbn, vbp, vdd, vss,
                     f"h{k}", f"{k}")
        return m
    for k, inp, out in ((1, s["A"], s["ZN"]), (2, s["AN"], s["Z"])):
        nk, pk = _wire(m, f"n{k}"), _wire(m, f"p{k}")
        m.add(N(pn)(d=out, g=inp, s=nk, b=vss), name=f"MN{k}")
        m.add(N(pns)(d=nk, g=vbn, s=vss, b=vss), name=f"MNS{k}")
        m.add(P(pp)(d=out, g=inp, s=pk, b=vdd), name=f"MP{k}")
        m.add(P(pps)(d=pk, g=vbp, s=vdd, b=vdd), name=f"MPS{k}")
    return m


def _min_l(cell: Cell, w: str) -> IhpMosParams:
    """A device of width param ``w`` at the minimum length L_MIN (input inverters)."""
    return IhpMosParams(w=_um(_size(cell, w)), l=_um(L_MIN), ng=1, m=1)


def _starved(m: h.Module, N, P, inp, out, fingers: int, params, vbn, vbp, vdd, vss,
             node: str, tag: str) -> None:
    """``fingers`` parallel current-starved inverter stacks inp -> out.

    Finger f: nMOS (inp) over nMOS starve (VBN) with inner node ``<node>n<f>``,
    pMOS (inp) under pMOS starve (VBP) with inner node ``<node>p<f>``.
    Devices MN<tag>_<f>, MNS<tag>_<f>, MP<tag>_<f>, MPS<tag>_<f>."""
    pn, pp, pns, pps = params
    for f in range(fingers):
        nf, pf = _wire(m, f"{node}n{f}"), _wire(m, f"{node}p{f}")
        m.add(N(pn)(d=out, g=inp, s=nf, b=vss), name=f"MN{tag}_{f}")
        m.add(N(pns)(d=nf, g=vbn, s=vss, b=vss), name=f"MNS{tag}_{f}")
        m.add(P(pp)(d=out, g=inp, s=pf, b=vdd), name=f"MP{tag}_{f}")
        m.add(P(pps)(d=pf, g=vbp, s=vdd, b=vdd), name=f"MPS{tag}_{f}")


def _inverter(m: h.Module, N, P, inp, out, fingers: int, pn, pp, vdd, vss, tag: str) -> None:
    """A plain inverter of ``fingers`` parallel devices per type: MN<tag>_<f>, MP<tag>_<f>."""
    for f in range(fingers):
        m.add(N(pn)(d=out, g=inp, s=vss, b=vss), name=f"MN{tag}_{f}")
        m.add(P(pp)(d=out, g=inp, s=vdd, b=vdd), name=f"MP{tag}_{f}")


def c2mos(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Differential C2MOS stage: two clocked inverters, A -> ZN and AN -> Z.

    Each half: pMOS (CLKB) at VDD over pMOS (input) over the output, nMOS
    (input) under the output over nMOS (CLK) at VSS.  Transparent while CLK = 1,
    CLKB = 0; holds (outputs float) while CLK = 0, CLKB = 1.  No device uses VBN/VBP."""
    _check(cell, "c2mos")
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("A", "AN", "CLK", "CLKB", "Z", "ZN", "VDD", "VSS"))
    pn = _mos_params(cell, "wn", "l")
    pp = _mos_params(cell, "wp", "l")
    pnc = _mos_params(cell, "wnc", "lc")
    ppc = _mos_params(cell, "wpc", "lc")
    vdd, vss = s["VDD"], s["VSS"]
    for k, inp, out in ((1, s["A"], s["ZN"]), (2, s["AN"], s["Z"])):
        nk, pk = _wire(m, f"n{k}"), _wire(m, f"p{k}")
        m.add(N(pn)(d=out, g=inp, s=nk, b=vss), name=f"MN{k}")
        m.add(N(pnc)(d=nk, g=s["CLK"], s=vss, b=vss), name=f"MNC{k}")
        m.add(P(pp)(d=out, g=inp, s=pk, b=vdd), name=f"MP{k}")
        m.add(P(ppc)(d=pk, g=s["CLKB"], s=vdd, b=vdd), name=f"MPC{k}")
    return m


def holdfix(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Hold-fix delay A -> Z: input inverter A -> AN; two chains of ``stages``
    current-starved stages of ``fingers`` fingers each, P from A (nodes p1..pm)
    and Q from AN (q1..qm); a plain output inverter of ``fo`` fingers from the
    chain with an even number of inversions to Z (P when ``stages`` is odd, Q
    when even).  The other chain's last node is loaded by nothing."""
    _check(cell, "holdfix")
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("A", "Z", "VBN", "VBP", "VDD", "VSS"))
    stages, fingers, fo = _count(cell, "stages"), _count(cell, "fingers"), _count(cell, "fo")
    st = (_mos_params(cell, "wn", "l"), _mos_params(cell, "wp", "l"),
          _mos_params(cell, "wns", "ls"), _mos_params(cell, "wps", "ls"))
    vdd, vss = s["VDD"], s["VSS"]
    an = _wire(m, "AN")
    _inverter(m, N, P, s["A"], an, 1, _min_l(cell, "wni"), _min_l(cell, "wpi"), vdd, vss, "I")
    last = {}
    for chain, first in (("p", s["A"]), ("q", an)):
        prev = first
        for j in range(1, stages + 1):
            node = _wire(m, f"{chain}{j}")
            _starved(m, N, P, prev, node, fingers, st, s["VBN"], s["VBP"], vdd, vss,
                     f"{chain}{j}", f"{chain.upper()}{j}")
            prev = node
        last[chain] = prev
    zc = "p" if stages % 2 == 1 else "q"
    _inverter(m, N, P, last[zc], s["Z"], fo, _mos_params(cell, "wno", "lo"),
              _mos_params(cell, "wpo", "lo"), vdd, vss, "O")
    return m


def quietdly(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Quiet hold-fix delay A -> Z, single-ended, two stages:

    * input stage A -> N1, small: nMOS wn/l, pMOS wp/lp; current-starved when
      the sizes give ``wns`` (nMOS over an nMOS starve on VBN, wns/ls, inner node
      ``in0``; pMOS under a pMOS starve on VBP, wps/ls, inner node ``ip0``),
      else a plain inverter (and the cell has no bias pins);
    * output stage N1 -> Z: a weak long-channel inverter, nMOS wno/lo, pMOS
      wpo/lpo, no bias.
    Devices MNI_0, MPI_0 (MNSI_0, MPSI_0), MNO_0, MPO_0."""
    if cell.family != "quietdly":
        raise NetlistError(cell.name, f"family is '{cell.family}', not 'quietdly'")
    starve = quiet_starved(cell.params)
    for k in ("wn", "wp", "l", "lp", "wno", "wpo", "lo", "lpo") + \
            (("wns", "wps", "ls") if starve else ()):
        _size(cell, k)
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("A", "Z", "VDD", "VSS") + (("VBN", "VBP") if starve else ()))
    vdd, vss = s["VDD"], s["VSS"]
    n1 = _wire(m, "N1")
    pn, pp = _mos_params(cell, "wn", "l"), _mos_params(cell, "wp", "lp")
    if starve:
        _starved(m, N, P, s["A"], n1, 1,
                 (pn, pp, _mos_params(cell, "wns", "ls"), _mos_params(cell, "wps", "ls")),
                 s["VBN"], s["VBP"], vdd, vss, "i", "I")
    else:
        _inverter(m, N, P, s["A"], n1, 1, pn, pp, vdd, vss, "I")
    _inverter(m, N, P, n1, s["Z"], 1, _mos_params(cell, "wno", "lo"),
              _mos_params(cell, "wpo", "lpo"), vdd, vss, "O")
    return m


def se2diff(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Single-ended to differential buffer: ZN = ~A (output inverter), Z = A
    (input inverter A -> X, then an equal output inverter).  Output inverters:
    ``fo`` parallel fingers, channel length ``lo`` (slew limit).  No device uses VBN/VBP."""
    _check(cell, "se2diff")
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("A", "Z", "ZN", "VDD", "VSS"))
    fo = _count(cell, "fo")
    vdd, vss = s["VDD"], s["VSS"]
    x = _wire(m, "X")
    _inverter(m, N, P, s["A"], x, 1, _min_l(cell, "wni"), _min_l(cell, "wpi"), vdd, vss, "I")
    po, ppo = _mos_params(cell, "wno", "lo"), _mos_params(cell, "wpo", "lo")
    _inverter(m, N, P, x, s["Z"], fo, po, ppo, vdd, vss, "Z")
    _inverter(m, N, P, s["A"], s["ZN"], fo, po, ppo, vdd, vss, "ZN")
    return m


def diff2se(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Differential to single-ended buffer: input pair A -> XN, AN -> X (equal
    plain inverters, equal loads on A and AN), Z = ~XN = A through an output
    inverter of ``fo`` fingers, channel length ``lo``.  X drives nothing.
    No device uses VBN/VBP."""
    _check(cell, "diff2se")
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("A", "AN", "Z", "VDD", "VSS"))
    fo = _count(cell, "fo")
    vdd, vss = s["VDD"], s["VSS"]
    pi, ppi = _min_l(cell, "wni"), _min_l(cell, "wpi")
    x, xn = _wire(m, "X"), _wire(m, "XN")
    _inverter(m, N, P, s["A"], xn, 1, pi, ppi, vdd, vss, "A")
    _inverter(m, N, P, s["AN"], x, 1, pi, ppi, vdd, vss, "AN")
    _inverter(m, N, P, xn, s["Z"], fo, _mos_params(cell, "wno", "lo"),
              _mos_params(cell, "wpo", "lo"), vdd, vss, "Z")
    return m


def tie(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Tie-high (``Z`` = 1) or tie-low (``Z`` = 0), chosen from ``cell.function['Z']``."""
    _check(cell, "tie")
    N, P = devices(flavour)
    m, s = _module(cell)
    _need_pins(cell, s, ("Z", "VDD", "VSS"))
    fz = cell.function.get("Z", "").replace(" ", "")
    pn = _mos_params(cell, "wn", "l")
    pp = _mos_params(cell, "wp", "l")
    vdd, vss, z = s["VDD"], s["VSS"], s["Z"]
    if fz in ("1'b1", "1"):
        x = _wire(m, "x")
        m.add(N(pn)(d=x, g=x, s=vss, b=vss), name="MN")  # x held low
        m.add(P(pp)(d=z, g=x, s=vdd, b=vdd), name="MP")  # Z pulled high
    elif fz in ("1'b0", "0"):
        y = _wire(m, "y")
        m.add(P(pp)(d=y, g=y, s=vdd, b=vdd), name="MP")  # y held high
        m.add(N(pn)(d=z, g=y, s=vss, b=vss), name="MN")  # Z pulled low
    else:
        raise NetlistError(cell.name, f"tie cell function Z={fz!r} is neither 1'b1 nor 1'b0")
    return m


def tg_path(m: h.Module, N, P, pn, pp, src, dst, code: int, nbits: int, sig: dict,
            vdd, vss, tag: str) -> None:
    """One transmission-gate path from ``src`` to ``dst`` for select ``code``:
    per bit (MSB first) an nMOS in series on the nMOS chain and a pMOS in
    series on the pMOS chain; the nMOS of bit b is gated by S<b> when the
    code's bit is 1, else by S<b>B, its pMOS by the other one.  The two
    chains share only src and dst."""
    an, ap = src, src
    for b in reversed(range(nbits)):
        one = (code >> b) & 1
        gn = sig[f"S{b}"] if one else sig[f"S{b}B"]
        gp = sig[f"S{b}B"] if one else sig[f"S{b}"]
        bn = dst if b == 0 else _wire(m, f"{tag}n{b}")
        bp = dst if b == 0 else _wire(m, f"{tag}p{b}")
        m.add(N(pn)(d=bn, g=gn, s=an, b=vss), name=f"MN{tag}b{b}")
        m.add(P(pp)(d=bp, g=gp, s=ap, b=vdd), name=f"MP{tag}b{b}")
        an, ap = bn, bp


def tgmux(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Differential transmission-gate multiplexer, n = 2**bits inputs per side:
    Z = D<code>, ZN = D<code>N, one TG path per data input (tg_path)."""
    _check(cell, "tgmux")
    N, P = devices(flavour)
    m, s = _module(cell)
    n = int(cell.params.get("n", 0))
    if n not in (2, 4, 8):
        raise NetlistError(cell.name, f"tgmux needs n = 2, 4 or 8, got {n!r}")
    nb = n.bit_length() - 1
    _need_pins(cell, s, ["Z", "ZN", "VDD", "VSS"] + [f"D{k}{x}" for k in range(n) for x in ("", "N")]
               + [f"S{b}{x}" for b in range(nb) for x in ("", "B")])
    pn = _mos_params(cell, "wn", "l")
    pp = _mos_params(cell, "wp", "l")
    if n == 8:
        # two 4:1 groups (S0, S1) onto YA / YB, then a 2:1 on S2 (S2 = 0: YA)
        last = {f"S0{x}": s[f"S2{x}"] for x in ("", "B")}
        for out, sfx in (("Z", ""), ("ZN", "N")):
            for g, y in enumerate(("YA", "YB")):
                yn = _wire(m, f"{y}{sfx}")
                for k in range(4):
                    tg_path(m, N, P, pn, pp, s[f"D{4 * g + k}{sfx}"], yn, k, 2, s,
                            s["VDD"], s["VSS"], f"{out}{4 * g + k}")
                tg_path(m, N, P, pn, pp, yn, s[out], g, 1, last, s["VDD"], s["VSS"],
                        f"{out}F{g}")
        return m
    for out, sfx in (("Z", ""), ("ZN", "N")):
        for k in range(n):
            tg_path(m, N, P, pn, pp, s[f"D{k}{sfx}"], s[out], k, nb, s, s["VDD"], s["VSS"],
                    f"{out}{k}")
    return m


def _pdl_section(m, N, P, cell, s, st, taps: list[int], nb: int, bit0: int, src, dst, tag: str):
    """inp -> chain of starved stages, tap k after taps[k] stages -> TG path
    of code k (bits S<bit0>..) -> node Y -> two plain inverters -> dst."""
    tn, tp = _mos_params(cell, "wnt", "lt"), _mos_params(cell, "wpt", "lt")
    vdd, vss = s["VDD"], s["VSS"]
    sig = {f"S{b}{x}": s[f"S{bit0 + b}{x}"] for b in range(nb) for x in ("", "B")}
    y = _wire(m, f"{tag}Y")
    prev, done = src, 0
    for k, n in enumerate(taps):
        for j in range(done + 1, n + 1):
            node = _wire(m, f"{tag}c{k}_{j - done}")
            _starved(m, N, P, prev, node, 1, st, s["VBN"], s["VBP"], vdd, vss,
                     f"{tag}c{k}_{j - done}", f"{tag.upper()}C{k}_{j - done}")
            prev = node
        done = n
        tg_path(m, N, P, tn, tp, prev, y, k, nb, sig, vdd, vss, f"{tag.upper()}K{k}")
    yb = _wire(m, f"{tag}yb")
    po, ppo = _mos_params(cell, "wno", "lo"), _mos_params(cell, "wpo", "lo")
    _inverter(m, N, P, y, yb, 1, po, ppo, vdd, vss, f"{tag.upper()}O1")
    _inverter(m, N, P, yb, dst, 1, po, ppo, vdd, vss, f"{tag.upper()}O2")


def pdl(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Programmable delay line A -> Z, 2**bits codes: a chain of single
    current-starved inverters from A, tapped every ``step`` stages (tap k after
    (k+1)*step stages); tap k reaches node Y through the TG path of
    code k (tg_path); Y -> plain inverter -> yb -> plain inverter -> Z.
    Three bits: that 2-bit line (S0, S1) drives node F, and F a 1-bit coarse
    line (S2) tapped after ``step`` and ``step + coarse`` stages -> Z."""
    _check(cell, "pdl")
    N, P = devices(flavour)
    m, s = _module(cell)
    nb, step = _count(cell, "bits"), _count(cell, "step")
    if nb not in (2, 3):
        raise NetlistError(cell.name, f"pdl needs bits = 2 or 3, got {nb}")
    _need_pins(cell, s, ["A", "Z", "VBN", "VBP", "VDD", "VSS"]
               + [f"S{b}{x}" for b in range(nb) for x in ("", "B")])
    st = (_mos_params(cell, "wn", "l"), _mos_params(cell, "wp", "l"),
          _mos_params(cell, "wns", "ls"), _mos_params(cell, "wps", "ls"))
    fine = [(k + 1) * step for k in range(4)]
    if nb == 2:
        _pdl_section(m, N, P, cell, s, st, fine, 2, 0, s["A"], s["Z"], "")
        return m
    f = _wire(m, "F")
    _pdl_section(m, N, P, cell, s, st, fine, 2, 0, s["A"], f, "f")
    coarse = _count(cell, "coarse")
    _pdl_section(m, N, P, cell, s, st, [step, step + coarse], 1, 2, f, s["Z"], "q")
    return m


def tap(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Well/substrate tap: ports only, no devices."""
    _check(cell, "tap")
    devices(flavour)
    return _module(cell)[0]


def fill(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """Filler: ports only, no devices."""
    _check(cell, "fill")
    devices(flavour)
    return _module(cell)[0]


FAMILIES: dict[str, Callable[..., h.Module]] = {
    "csinv": csinv,
    "c2mos": c2mos,
    "holdfix": holdfix,
    "quietdly": quietdly,
    "se2diff": se2diff,
    "diff2se": diff2se,
    "tie": tie,
    "tgmux": tgmux,
    "pdl": pdl,
    "tap": tap,
    "fill": fill,
}


def schematic(cell: Cell, flavour: Flavour | str = Flavour.CDL) -> h.Module:
    """The schematic of any cell, dispatched on ``cell.family``."""
    gen = FAMILIES.get(cell.family)
    if gen is None:
        raise NetlistError(
            cell.name, f"unknown family '{cell.family}' (known: {', '.join(sorted(FAMILIES))})"
        )
    m = gen(cell, flavour)
    m.name = cell.name
    return m
