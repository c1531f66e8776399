"""The cell library: one module per cell family, plain data only.

Each cell is a :class:`Cell`: its pins, its kind, its Verilog function and its
sizes.  Sizes are in micrometres and live in ``sizes.json`` beside this file
(the sizing loop writes them back there).  The stick diagram (layout) and the
hdl21 schematic of a family sit together in the family's module.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "ct_"
SIZES_FILE = Path(__file__).with_name("sizes.json")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input | output | inout
    use: str = "signal"  # signal | power | ground | bias


@dataclass
class Cell:
    name: str
    family: str  # module name in creeptune.cells
    kind: str  # logic | tie | tap | fill
    pins: list[Pin]
    sites: int | None = None  # fixed width (fill), else computed by the stick compiler
    # Verilog expressions of each output, in terms of input pin names
    function: dict[str, str] = field(default_factory=dict)
    params: dict[str, float] = field(default_factory=dict)
    # kind "latch": the input pin that makes it transparent (outputs follow
    # ``function`` while it is 1 and hold while it is 0)
    enable: str | None = None
    # Verilog module body of a cell with state (replaces the assigns of ``function``)
    verilog: str | None = None
    # Verilog expression of the input states the model defines: where it is 0
    # (complementary selects equal) the outputs are 'x' (see cells/tgmux.py)
    care: str | None = None
    # select inputs held static (configuration): no timing arcs from them
    static: tuple[str, ...] = ()
    # the row template it is drawn on (creeptune.template: "v1" or "v2")
    template: str = "v1"

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no pin {name}")

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input" and p.use == "signal"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "output"]


SUPPLY = [Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground")]
# Bias pins belong only to cells whose devices use them; every cell (tie, tap and
# fill included) still carries both bias tracks across its width, unpinned.
BIAS = [Pin("VBN", "input", "bias"), Pin("VBP", "input", "bias")]


def code_term(code: int, nbits: int) -> str:
    """Verilog product term that is 1 for select code ``code`` only."""
    t = []
    for b in range(nbits):
        t += [f"S{b}", f"~S{b}B"] if (code >> b) & 1 else [f"~S{b}", f"S{b}B"]
    return "&".join(t)


def mux_expr(n: int, sfx: str) -> str:
    nb = n.bit_length() - 1
    return " | ".join(f"{code_term(k, nb)}&D{k}{sfx}" for k in range(n))


def select_care(nbits: int) -> str:
    """Complementary selects: every S<i> differs from S<i>B."""
    return " & ".join(f"(S{b}^S{b}B)" for b in range(nbits))


# hold-fix cells drawn as quiet two-stage delays (cells/quietdly.py)
QUIET_DLY = ("ct_dly200_x1", "ct_dly400_x1")


def quiet_starved(params: dict) -> bool:
    """Is a quiet delay's input stage current-starved (VBN/VBP pins)?  When its
    sizes give the starve devices (``wns``); else it is a plain inverter."""
    return "wns" in params


def load_sizes() -> dict[str, dict[str, float]]:
    return json.loads(SIZES_FILE.read_text())


def all_cells() -> dict[str, Cell]:
    """Every cell of the library, by name, with its committed sizes."""
    sizes = load_sizes()
    cells: list[Cell] = []
    for x in (1, 2, 4):
        cells.append(Cell(
            f"{PREFIX}csinv_x{x}", "csinv", "logic",
            [Pin("A", "input"), Pin("AN", "input"), Pin("Z", "output"), Pin("ZN", "output")]
            + BIAS + SUPPLY,
            function={"Z": "~AN", "ZN": "~A"}, template="v2"))
    # differential C2MOS stage: a latch, transparent while CLK = 1 (CLKB = ~CLK)
    for x in (1, 2):
        cells.append(Cell(
            f"{PREFIX}c2mos_x{x}", "c2mos", "latch",
            [Pin("A", "input"), Pin("AN", "input"), Pin("CLK", "input"), Pin("CLKB", "input"),
             Pin("Z", "output"), Pin("ZN", "output")] + SUPPLY,
            function={"Z": "~AN", "ZN": "~A"}, enable="CLK",
            verilog=("reg z_q, zn_q;\n"
                     "always @* if (CLK) begin z_q = ~AN; zn_q = ~A; end  // holds while CLK = 0\n"
                     "assign Z = z_q;\nassign ZN = zn_q;")))
    # hold-fix delays: about N ps at typ, 10 fF (x1) / 20 fF (x2), stated bias;
    # the quiet ones (a small starved input stage, a weak plain output:
    # cells/quietdly.py) are the family "quietdly", the others "holdfix"
    # (starved differential chains, cells/holdfix.py)
    for n in (100, 200, 400, 800):
        for x in (1, 2):
            name = f"{PREFIX}dly{n}_x{x}"
            fam = "quietdly" if name in QUIET_DLY else "holdfix"
            # bias pins where a device uses them: every holdfix cell; a quietdly
            # cell whose input stage is starved (its sizes give wns)
            bias = BIAS if fam == "holdfix" or quiet_starved(sizes.get(name, {})) else []
            cells.append(Cell(name, fam, "logic",
                              [Pin("A", "input"), Pin("Z", "output")] + bias + SUPPLY,
                              function={"Z": "A"}))
    # slew-limited buffers between single-ended and differential logic (no bias)
    for x in (1, 2, 4):
        cells.append(Cell(f"{PREFIX}se2diff_x{x}", "se2diff", "logic",
                          [Pin("A", "input"), Pin("Z", "output"), Pin("ZN", "output")] + SUPPLY,
                          function={"Z": "A", "ZN": "~A"}))
        cells.append(Cell(f"{PREFIX}diff2se_x{x}", "diff2se", "logic",
                          [Pin("A", "input"), Pin("AN", "input"), Pin("Z", "output")] + SUPPLY,
                          function={"Z": "A"}))
    # transmission-gate tap multiplexers, differential data (cells/tgmux.py)
    for n in (2, 4, 8):
        nb = {2: 1, 4: 2, 8: 3}[n]
        sels = [s for b in range(nb) for s in (f"S{b}", f"S{b}B")]
        data = [f"D{k}{sfx}" for k in range(n) for sfx in ("", "N")]
        cells.append(Cell(
            f"{PREFIX}tgmux{n}_x1", "tgmux", "logic",
            [Pin(d, "input") for d in data] + [Pin(s, "input") for s in sels]
            + [Pin("Z", "output"), Pin("ZN", "output")] + SUPPLY,
            function={"Z": mux_expr(n, ""), "ZN": mux_expr(n, "N")},
            care=select_care(nb), static=tuple(sels)))
    # programmable delay lines: tapped starved chain + TG stacks (cells/pdl.py)
    for nb in (2, 3):
        sels = [s for b in range(nb) for s in (f"S{b}", f"S{b}B")]
        cells.append(Cell(
            f"{PREFIX}pdl{nb}_x1", "pdl", "logic",
            [Pin("A", "input")] + [Pin(s, "input") for s in sels] + [Pin("Z", "output")]
            + BIAS + SUPPLY,
            function={"Z": "A"}, care=select_care(nb), static=tuple(sels)))
    cells.append(Cell(f"{PREFIX}tieh", "tie", "tie", [Pin("Z", "output")] + SUPPLY,
                      function={"Z": "1'b1"}, template="v2"))
    cells.append(Cell(f"{PREFIX}tiel", "tie", "tie", [Pin("Z", "output")] + SUPPLY,
                      function={"Z": "1'b0"}, template="v2"))
    cells.append(Cell(f"{PREFIX}tap", "tap", "tap", SUPPLY, sites=2))
    for n in (1, 2, 4):
        cells.append(Cell(f"{PREFIX}fill_{n}", "fill", "fill", SUPPLY, sites=n))
    # v2 fills (ct_site2): rows of our site alone cannot take the kit's fills
    # (CoreSite masters in ct_site2 rows fail check_placement); like the kit's,
    # they carry the frame's ties, so they are also the tap of such rows
    for n in (1, 2, 4):
        cells.append(Cell(f"{PREFIX}fill2_{n}", "fill", "fill", SUPPLY, sites=n, template="v2"))
    out = {}
    for c in cells:
        if c.name in sizes:
            c.params = dict(sizes[c.name])
        out[c.name] = c
    return out


def get_cell(name: str) -> Cell:
    cells = all_cells()
    if name not in cells:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(sorted(cells))})")
    return cells[name]
