"""Export the hand-written schematics (:mod:`creeptune.schematics`) as netlists.

Two netlists per cell, from the same schematic generator:

* CDL (for the kit KLayout LVS): ``M`` device lines, models
  ``sg13_lv_nmos``/``sg13_lv_pmos``, pins ``d g s b``, in the kit CDL style::

      .SUBCKT ct_tieh Z VBN VBP VDD VSS
      *.PININFO Z:O VBN:I VBP:I VDD:B VSS:B
      MMN x x VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1

* SPICE (for ngspice with the kit models): the same subcircuit with ``X``
  instances of the kit model subcircuits (``ihp_hdl21`` primitives).

hdl21 writes the netlist; it is then re-emitted one statement per line, with
instance names fixed, quotes dropped and sizes in micrometres (``W=0.5u``).
Output is deterministic: same cell and sizes, same bytes.

CLI::

    python -m creeptune.netlist_export --cell NAME --cdl OUT.cdl --spice OUT.spice
    python -m creeptune.netlist_export --cell NAME --params P.json --cdl .. --spice ..
        (P.json: a JSON object of size params overriding the cell's sizes.json
         entry; the sizing loop passes candidate sizes this way)
    python -m creeptune.netlist_export --all --outdir build   # build/cdl, build/spice
"""
from __future__ import annotations

import argparse
import io
import json
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import hdl21 as h

from .cells import Cell, all_cells
from .schematics import Flavour, NetlistError, schematic

__all__ = ["cdl_text", "spice_text", "export_cell", "export_all", "main", "NetlistError"]

_DIR = {"input": "I", "output": "O", "inout": "B"}
_SCALE = {
    "": Decimal(1),
    "t": Decimal("1e12"),
    "g": Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k": Decimal("1e3"),
    "m": Decimal("1e-3"),
    "u": Decimal("1e-6"),
    "µ": Decimal("1e-6"),
    "n": Decimal("1e-9"),
    "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmuµnpf]?)$", re.I)
_LENGTH_PARAMS = {"w", "l"}


def _metres(cell: str, key: str, text: str) -> Decimal:
    mt = _NUM.match(text)
    if not mt:
        raise NetlistError(cell, f"cannot read value {key}={text!r} from hdl21 output")
    try:
        return Decimal(mt.group(1)) * _SCALE[mt.group(2).lower()]
    except InvalidOperation as e:  # pragma: no cover
        raise NetlistError(cell, f"bad number {key}={text!r}") from e


def _fmt_um(v: Decimal) -> str:
    um = (v / Decimal("1e-6")).quantize(Decimal("1e-6")).normalize()
    s = format(um, "f")
    return f"{s}u"


def _fmt_int(cell: str, key: str, text: str) -> str:
    v = _metres(cell, key, text)
    if v != v.to_integral_value():
        raise NetlistError(cell, f"{key}={text!r} is not an integer")
    return str(int(v))


def _statements(text: str) -> list[list[str]]:
    """SPICE text -> statements (continuation lines joined), comments dropped."""
    out: list[list[str]] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("continuation line before any statement")
            out[-1].extend(line[1:].split())
        else:
            out.append(line.split())
    return out


def _render(cell: Cell, flavour: Flavour, mod: h.Module | None = None) -> str:
    """Netlist the schematic with hdl21 and re-emit it in the project style.

    ``mod`` defaults to ``schematic(cell, flavour)``; passing a module built with
    the same ``flavour`` lets any hand-written hdl21 cell use this exporter.
    """
    cname = cell.name
    flavour = Flavour(flavour)
    if mod is None:
        mod = schematic(cell, flavour)
    buf = io.StringIO()
    try:
        h.netlist(mod, buf, fmt="spice")
    except Exception as e:  # hdl21 / vlsirtools failures
        raise NetlistError(cname, f"hdl21 netlisting ({flavour.value}) failed: {e}") from e

    stmts = _statements(buf.getvalue())
    subckts = [s for s in stmts if s[0].upper() == ".SUBCKT"]
    if len(subckts) != 1 or subckts[0][1] != cname:
        names = [s[1] for s in subckts]
        raise NetlistError(cname, f"expected exactly one subckt '{cname}' from hdl21, got {names}")
    ports = subckts[0][2:]
    pins = [p.name for p in cell.pins]
    if ports != pins:
        raise NetlistError(cname, f"subckt ports {ports} differ from cell pins {pins}")

    want = "m" if flavour is Flavour.CDL else "x"
    lines = [f".SUBCKT {cname} {' '.join(ports)}"]
    lines.append("*.PININFO " + " ".join(f"{p.name}:{_DIR.get(p.direction, 'B')}" for p in cell.pins))
    inside = False
    for s in stmts:
        head = s[0].upper()
        if head == ".SUBCKT":
            inside = True
            continue
        if head == ".ENDS":
            inside = False
            continue
        if not inside:
            raise NetlistError(cname, f"unexpected statement outside the subckt: {' '.join(s)}")
        if s[0][0].lower() != want:
            raise NetlistError(cname, f"unexpected {flavour.value} element: {s[0]}")
        inst = s[0][1:]  # hdl21 prefixes our instance names with m / x
        params = [t for t in s[1:] if "=" in t]
        rest = [t for t in s[1:] if "=" not in t]
        if len(rest) != 5:
            raise NetlistError(cname, f"instance {inst}: expected d g s b model, got {rest}")
        *conns, model = rest
        kv: dict[str, str] = {}
        for t in params:
            k, v = t.split("=", 1)
            kv[k.lower()] = v.strip("'\"")
        for k in ("w", "l"):
            if k not in kv:
                raise NetlistError(cname, f"instance {inst}: no {k} in hdl21 output")
        w = _metres(cname, "w", kv["w"])
        l = _metres(cname, "l", kv["l"])
        if not (Decimal("1e-8") <= w <= Decimal("1e-3") and Decimal("1e-8") <= l <= Decimal("1e-3")):
            raise NetlistError(cname, f"instance {inst}: W={kv['w']} L={kv['l']} out of range (units?)")
        ng = _fmt_int(cname, "ng", kv.get("ng", "1"))
        m = _fmt_int(cname, "m", kv.get("m", "1"))
        if flavour is Flavour.CDL:
            name = inst if inst[:1].upper() == "M" else f"M{inst}"
            lines.append(
                f"{name} {' '.join(conns)} {model} W={_fmt_um(w)} L={_fmt_um(l)} ng={ng} m={m}"
            )
        else:
            name = f"X{inst}"
            lines.append(
                f"{name} {' '.join(conns)} {model} w={_fmt_um(w)} l={_fmt_um(l)} ng={ng} m={m}"
            )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def _header(cell: Cell, what: str) -> str:
    return (
        f"* {cell.name} ({cell.family}) -- {what}\n"
        "* creeptune, from the hand-written hdl21 schematic (creeptune.schematics)\n"
        "\n"
    )


def cdl_text(cell: Cell, mod: h.Module | None = None) -> str:
    """CDL of one cell for the kit LVS (M lines, sg13_lv_nmos/pmos, W/L in um)."""
    return _header(cell, "CDL for LVS, M devices sg13_lv_nmos/pmos d g s b") + _render(cell, Flavour.CDL, mod)


def spice_text(cell: Cell, mod: h.Module | None = None) -> str:
    """ngspice subckt of one cell (X instances of the kit model subcircuits).

    Needs ``.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt``
    (or mos_ss / mos_ff) in the including deck.
    """
    return _header(cell, "ngspice subckt, X devices of cornerMOSlv.lib") + _render(cell, Flavour.SPICE, mod)


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(text.encode("utf-8"))


def export_cell(cell: Cell, cdl: Path | None = None, spice: Path | None = None) -> tuple[str, str]:
    """Build both netlists of ``cell`` (raising :class:`NetlistError`) and write those asked for."""
    c, s = cdl_text(cell), spice_text(cell)
    if cdl is not None:
        _write(Path(cdl), c)
    if spice is not None:
        _write(Path(spice), s)
    return c, s


def export_all(outdir: Path, cells: dict[str, Cell] | None = None) -> list[str]:
    """Write ``outdir/cdl/<cell>.cdl`` and ``outdir/spice/<cell>.spice`` for every cell."""
    cells = all_cells() if cells is None else cells
    outdir = Path(outdir)
    for name in sorted(cells):
        export_cell(cells[name], outdir / "cdl" / f"{name}.cdl", outdir / "spice" / f"{name}.spice")
    return sorted(cells)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m creeptune.netlist_export", description=__doc__.split("\n")[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--cell", help="cell name, e.g. ct_csinv_x1")
    g.add_argument("--all", action="store_true", help="every cell of the library")
    ap.add_argument("--cdl", type=Path, help="CDL output (with --cell)")
    ap.add_argument("--spice", type=Path, help="SPICE output (with --cell)")
    ap.add_argument("--params", type=Path, help="JSON object of size params (um) overriding sizes.json (with --cell)")
    ap.add_argument("--outdir", type=Path, help="output folder (with --all): <outdir>/cdl, <outdir>/spice")
    a = ap.parse_args(argv)
    try:
        if a.all:
            if a.outdir is None or a.cdl or a.spice:
                ap.error("--all needs --outdir (and takes no --cdl/--spice)")
            names = export_all(a.outdir)
            print(f"netlist: wrote {len(names)} cells to {a.outdir}/cdl and {a.outdir}/spice")
        else:
            if a.cdl is None and a.spice is None:
                ap.error("--cell needs --cdl and/or --spice")
            cells = all_cells()
            if a.cell not in cells:
                raise NetlistError(a.cell, f"unknown cell (known: {', '.join(sorted(cells))})")
            cell = cells[a.cell]
            if a.params is not None:
                try:
                    over = json.loads(a.params.read_text())
                except (OSError, ValueError) as e:
                    raise NetlistError(a.cell, f"cannot read --params {a.params}: {e}") from e
                if not isinstance(over, dict):
                    raise NetlistError(a.cell, f"--params {a.params} is not a JSON object")
                cell.params = {**cell.params, **over}
            export_cell(cell, a.cdl, a.spice)
    except NetlistError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
