"""Damaged copies: each is built at run time from the real source, then put
through the check meant to catch it.  A check that cannot fail proves nothing.

Every damage returns a :class:`Verdict`: which checks ran, which failed
(caught it), and whether the copy was caught by the check it is meant for.
"""
from __future__ import annotations

import dataclasses
import json
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import template as T
from .arrays import between_taps, lvs_context
from .cells import Cell, get_cell
from .checks.common import CheckError
from .kit import LAYERS, rule
from .layout import build_gds, stick_of
from .sticks import Gate, compile_stick, write_gds


@dataclass
class Verdict:
    damage: str
    cell: str
    expected: list[str]  # checks meant to catch it (any one suffices unless all_required)
    results: dict[str, str] = field(default_factory=dict)  # check -> "FAIL (caught)" / "pass"
    all_required: bool = False

    @property
    def caught_by(self) -> list[str]:
        return [k for k, v in self.results.items() if v.startswith("FAIL")]

    @property
    def caught(self) -> bool:
        hit = [e for e in self.expected if e in self.caught_by]
        return len(hit) == len(self.expected) if self.all_required else bool(hit)

    def row(self) -> str:
        return (f"| {self.damage} | {self.cell} | {', '.join(self.caught_by) or '-'} "
                f"| {'caught' if self.caught else 'NOT CAUGHT'} |")


def _workdir(base: Path, tag: str, src_gds: Path) -> Path:
    """A private gds folder: the library's GDS files, to be overwritten by the damaged cell."""
    w = Path(base) / tag
    if w.exists():
        shutil.rmtree(w)
    (w / "gds").mkdir(parents=True)
    for g in Path(src_gds).glob("*.gds"):
        shutil.copy(g, w / "gds" / g.name)
    return w


def _lvs_ctx(w: Path, c: Cell) -> Path:
    """The layout LVS and kpex read, as the flow makes it (flow.lvs_context):
    a v1 cell's row between taps, flattened; a v2 cell itself (own ties)."""
    out = w / "lvs" / f"{c.name}.gds"
    if T.of(c) is T.V2:
        out.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(w / "gds" / f"{c.name}.gds", out)
        return out
    return lvs_context(c.name, w / "gds", out)


def _run_lvs(w: Path, c: Cell, cdl: Path) -> str:
    from .checks.lvs import run_lvs
    ctx = _lvs_ctx(w, c)
    try:
        r = run_lvs(ctx, cdl, c.name, w / "runs" / "lvs")
    except CheckError as e:
        return f"FAIL (tool: {e})"
    return "pass" if r.match else "FAIL (netlists don't match)"


def _run_drc(w: Path, c: Cell) -> tuple[str, dict]:
    from .checks.drc import run_drc
    if T.of(c) is T.V2:  # the flow's v2 context: between kit cells
        from .kitarrays import between_kit
        top = f"{c.name}_kit"
        ctx = between_kit(c.name, w / "gds", w / "drc" / f"{top}.gds")
    else:
        top = f"{c.name}_taps"
        ctx = between_taps(c.name, w / "gds", w / "drc" / f"{top}.gds")
    r = run_drc(ctx, top, w / "runs" / "drc")
    return ("pass" if r.clean else f"FAIL ({r.counts})"), r.counts


def _run_pex_sim(w: Path, c: Cell, cdl: Path) -> tuple[str, str]:
    """(pex verdict, sim verdict); sim runs on the extracted netlist only if pex passed."""
    from . import sim
    from .checks.pex import run_pex
    ctx = w / "lvs" / f"{c.name}.gds"
    if not ctx.exists():
        _lvs_ctx(w, c)
    try:
        net = run_pex(ctx, cdl, c.name, w / "runs" / "pex", threads=1)
    except CheckError as e:
        return f"FAIL ({str(e)[:120]})", "not run (no extracted netlist)"
    for corner in ("typ", "slow"):
        r = sim.logic_check(net, c, corner, w / "runs" / "sim" / corner)
        if not r.passed:
            return "pass", f"FAIL (logic vs Verilog at {corner})"
    return "pass", "pass"


def _edit_gds(path: Path, top: str, fn):
    ly = kdb.Layout()
    ly.read(str(path))
    fn(ly, ly.cell(top))
    write_gds(ly, path)


def _layer_region(ly, cell, name) -> tuple[int, kdb.Region]:
    li = ly.find_layer(*LAYERS[name])
    return li, kdb.Region(cell.shapes(li))


def _pin_box(ly, cell, net: str) -> kdb.Box:
    """The Metal1 pin shape (8/2) carrying label ``net``."""
    li_pin = ly.find_layer(*LAYERS["Metal1.pin"])
    li_txt = ly.find_layer(*LAYERS["Metal1.text"])
    pts = [s.text.trans.disp for s in cell.shapes(li_txt).each() if s.is_text() and s.text.string == net]
    for s in cell.shapes(li_pin).each():
        if any(s.box.contains(kdb.Point(p.x, p.y)) for p in pts):
            return s.box
    raise KeyError(f"{cell.name}: no Metal1 pin shape for {net}")


# ------------------------------------------------------------------ damages
def spacing_cut(base: Path, src_gds: Path, cell="ct_csinv_x1", pin="A", toward="ZN") -> Verdict:
    """Metal1 pad of ``pin`` widened toward ``toward`` until 0.10 um apart (< M1.b)."""
    c = get_cell(cell)
    w = _workdir(base, "spacing_cut", src_gds)
    g = w / "gds" / f"{cell}.gds"

    def fn(ly, top):
        a, b = _pin_box(ly, top, pin), _pin_box(ly, top, toward)
        gap = int(round(0.10 / ly.dbu))
        li = ly.find_layer(*LAYERS["Metal1"])
        if a.left > b.right:
            ext = kdb.Box(b.right + gap, a.bottom, a.left, a.top)
        else:
            ext = kdb.Box(a.right, a.bottom, b.left - gap, a.top)
        top.shapes(li).insert(ext)
    _edit_gds(g, cell, fn)
    v = Verdict("Metal1 spacing cut to 0.10 um (< M1.b 0.18)", cell, ["DRC"])
    verdict, counts = _run_drc(w, c)
    v.results["DRC"] = verdict
    if "M1.b" not in counts:
        v.results["DRC"] = "pass (M1.b not reported)"
    return v


def contact_removed(base: Path, src_gds: Path, cdl: Path, cell="ct_csinv_x1") -> Verdict:
    """The only contact of input A's gate (its poly pad Cont) left out."""
    c = get_cell(cell)
    w = _workdir(base, "contact_removed", src_gds)
    st = stick_of(c)
    key = next(f"gcont:{i}:{col.pad}" for i, col in enumerate(st.cols)
               if isinstance(col, Gate) and col.n == "A" and col.p == "A")
    build_gds(c, w / "gds" / f"{cell}.gds", omit={key})
    v = Verdict("only contact of a node (gate A) removed", cell, ["LVS", "pex+sim"])
    v.results["LVS"] = _run_lvs(w, c, cdl)
    pex, simv = _run_pex_sim(w, c, cdl)
    v.results["pex+sim"] = pex if pex.startswith("FAIL") else simv
    return v


def inputs_swapped(base: Path, src_gds: Path, cdl: Path, cell="ct_csinv_x1") -> Verdict:
    """Inputs A and AN exchanged in the cell's stick (Z = ~AN is not Z = ~A)."""
    c = get_cell(cell)
    w = _workdir(base, "inputs_swapped", src_gds)
    st = stick_of(c)
    sw = {"A": "AN", "AN": "A"}
    st.cols = [dataclasses.replace(col, n=sw.get(col.n, col.n), p=sw.get(col.p, col.p))
               if isinstance(col, Gate) else col for col in st.cols]
    write_gds(compile_stick(st), w / "gds" / f"{cell}.gds")
    v = Verdict("two inputs swapped (A <-> AN)", cell, ["LVS", "pex+sim"], all_required=True)
    v.results["LVS"] = _run_lvs(w, c, cdl)
    # simulate the layout as drawn: extract against the layout's own connectivity by
    # using the damaged layout with the true schematic (kpex LVS fails) -> the sim
    # check is run on an extraction that ignores the schematic mismatch instead
    v.results["pex+sim"] = _sim_swapped(w, c, cdl)
    return v


def _sim_swapped(w: Path, c: Cell, cdl: Path) -> str:
    """Extract the damaged layout against a schematic with A/AN exchanged (so kpex's
    LVS matches the drawn layout), then compare its logic with the true Verilog."""
    from . import sim
    from .checks.pex import run_pex
    txt = cdl.read_text()
    sw = txt.replace(" A ", " @A@ ").replace(" AN ", " A ").replace(" @A@ ", " AN ")
    # the port list keeps its order: restore it
    lines = sw.splitlines(True)
    lines = [l if not l.upper().startswith(".SUBCKT") else next(
        x for x in txt.splitlines(True) if x.upper().startswith(".SUBCKT")) for l in lines]
    swapped = w / "swapped.cdl"
    swapped.write_text("".join(lines))
    ctx = w / "lvs" / f"{c.name}.gds"
    try:
        net = run_pex(ctx, swapped, c.name, w / "runs" / "pex_sw", threads=1)
    except CheckError as e:
        return f"error: could not extract the drawn layout ({e})"
    r = sim.logic_check(net, c, "typ", w / "runs" / "sim_sw")
    return "pass" if r.passed else "FAIL (logic vs Verilog at typ)"


def inner_node_cut(base: Path, src_gds: Path, cdl: Path, cell="ct_csinv_x1") -> Verdict:
    """The shared diffusion n1 between MN1 and its starve device cut through."""
    c = get_cell(cell)
    w = _workdir(base, "inner_node_cut", src_gds)
    g = w / "gds" / f"{cell}.gds"
    st = stick_of(c)
    gi = [i for i, col in enumerate(st.cols) if isinstance(col, Gate)]
    # the uncontacted diffusion between the first two gates
    i = gi[0] + 1

    def fn(ly, top):
        li_act = ly.find_layer(*LAYERS["Activ"])
        li_poly = ly.find_layer(*LAYERS["GatPoly"])
        poly = kdb.Region(top.shapes(li_poly)).merged()
        # x centre of the column: midway between the two gate lines
        xs = sorted({b.bbox().center().x for b in poly.each() if b.bbox().height() > 1000})
        xg0, xg1 = xs[0], xs[1]
        xm = (xg0 + xg1) // 2
        half = int(round(0.025 / ly.dbu))
        act = kdb.Region(top.shapes(li_act))
        t = T.of(c)  # the nMOS row only (not a v2 cell's substrate tie)
        y0 = t.SUB_TIE_ACT[1] + rule("Act.b") / 2 if t.FRAME_TIES else 0.0
        cut = kdb.Region(kdb.Box(xm - half, int(round(y0 / ly.dbu)), xm + half,
                                 int(round(t.LI / ly.dbu))))
        top.shapes(li_act).clear()
        top.shapes(li_act).insert(act - cut)
    _edit_gds(g, cell, fn)
    v = Verdict("inner node n1 (MN1-MNS1 diffusion) cut", cell, ["LVS"])
    v.results["LVS"] = _run_lvs(w, c, cdl)
    return v


def bias_contact_removed(base: Path, src_gds: Path, cdl: Path, cell="ct_csinv_x1") -> Verdict:
    """The Via1 joining the VBN gate bar to its Metal2 bias track left out."""
    c = get_cell(cell)
    w = _workdir(base, "bias_contact_removed", src_gds)
    st = stick_of(c)
    k = next(i for i, wr in enumerate(st.wires) if wr.net == "VBN")
    build_gds(c, w / "gds" / f"{cell}.gds", omit={f"via:VBN:{k}"})
    v = Verdict("bias contact (VBN Via1) removed", cell, ["LVS", "DRC", "pex+sim"])
    v.results["LVS"] = _run_lvs(w, c, cdl)
    pex, simv = _run_pex_sim(w, c, cdl)
    v.results["pex+sim"] = pex if pex.startswith("FAIL") else simv
    return v


SWAP01 = {"S0": "S1", "S1": "S0", "S0B": "S1B", "S1B": "S0B"}


def _swap_gate(g: Gate) -> Gate:
    """The gate wired to the other select bit: its nets and its bus stubs."""
    from .cells.tgmux import tracks
    trk = tracks(2)
    n, p = SWAP01.get(g.n, g.n), SWAP01.get(g.p, g.p)
    return dataclasses.replace(g, n=n, p=p,
                               n_bus=trk[n][0] if g.n_bus is not None else None,
                               p_bus=trk[p][1] if g.p_bus is not None else None)


def selects_swapped(base: Path, src_gds: Path, cdl: Path, cell="ct_pdl2_x1") -> Verdict:
    """Select bits S0 and S1 (with S0B / S1B) swapped in the cell: every TG of
    bit 0 wired to bit 1's buses and back.  LVS against the true schematic must
    fail; the copy's own extraction (kpex against the same swap of the
    schematic, so that it extracts) must fail the monotonicity check."""
    import re

    from .checks import mono
    from .checks.pex import run_pex
    c = get_cell(cell)
    w = _workdir(base, "selects_swapped", src_gds)
    st = stick_of(c)
    st.cols = [_swap_gate(col) if isinstance(col, Gate) and col.n in SWAP01 else col
               for col in st.cols]
    write_gds(compile_stick(st), w / "gds" / f"{cell}.gds")
    v = Verdict("select bits S0/S1 swapped", cell, ["LVS", "mono"], all_required=True)
    v.results["LVS"] = _run_lvs(w, c, cdl)
    # the damaged cell's schematic: device gates on S0 <-> S1, S0B <-> S1B
    text = Path(cdl).read_text()
    sw = w / "swapped.cdl"
    sw.write_text("\n".join(
        re.sub(r"\b(S0B|S1B|S0|S1)\b", lambda m: SWAP01[m.group(1)], ln)
        if ln[:1] in ("M", "m") else ln for ln in text.splitlines()) + "\n")
    try:
        net = run_pex(w / "lvs" / f"{cell}.gds", sw, cell, w / "runs" / "pex", threads=1)
    except CheckError as e:
        v.results["mono"] = f"not run (extraction failed: {str(e)[:100]})"
        return v
    ok, res = mono.verdict(mono.measure(c, net, w / "runs" / "mono"))
    bad = [f"{k} {e}" for k, ed in res.items() for e, l in ed.items() if not l.monotonic]
    v.results["mono"] = "pass" if ok else f"FAIL (not monotonic: {', '.join(bad)})"
    return v


# ------------------------------------------------------------ damaged views
def move_lef_pin(lef: str, cells: dict[str, Cell], dx: float = 1.0) -> tuple[str, str, str]:
    """The LEF text with the first RECT of the first signal (not bias) pin
    moved by dx um; returns (text, cell, pin)."""
    out, macro, pin, use, done = [], None, None, None, None
    for line in lef.splitlines(True):
        t = line.split()
        if t[:1] == ["MACRO"]:
            macro = t[1]
        elif t[:1] == ["PIN"]:
            pin, use = t[1], None
        elif t[:1] == ["USE"]:
            use = t[1]
        elif t[:1] == ["RECT"] and done is None and pin and use == "SIGNAL" \
                and not any(p.use == "bias" for p in cells[macro].pins if p.name == pin):
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            indent = line[:len(line) - len(line.lstrip())]
            line = f"{indent}RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;\n"
            done = (macro, pin)
        out.append(line)
    if not done:
        raise ValueError("move_lef_pin: no signal pin to damage")
    return "".join(out), done[0], done[1]


def halve_liberty_table(text: str, cell: str, out: str, related: str, table: str) -> str:
    """The Liberty text with every value of one table of one arc halved."""
    from .views.liberty import fmt
    lines = text.splitlines(True)
    state = 0
    for k, ln in enumerate(lines):
        s = ln.strip()
        if state == 0 and s == f"cell ({cell}) {{":
            state = 1
        elif state == 1 and s == f"pin ({out}) {{":
            state = 2
        elif state == 2 and s == f'related_pin : "{related}";':
            state = 3
        elif state == 3 and s.startswith(f"{table} ("):
            state = 4
        elif state == 4 and s.startswith('"'):
            lines[k] = re.sub(r'"([^"]*)"', lambda m: '"' + ", ".join(
                fmt(float(x) / 2) for x in m.group(1).split(",")) + '"', ln)
        elif state == 4 and s == ");":
            return "".join(lines)
    raise ValueError(f"halve_liberty_table: table {table} of {cell} {related}->{out} not found")


def lef_pin_moved(work: Path, lef: Path, gds_dir: Path) -> Verdict:
    """A LEF pin moved 1 um off its GDS pin shape -> the LEF-vs-layout check."""
    from .cells import all_cells
    from .checks.lefcheck import check_lef
    cells = all_cells()
    text, cell, pin = move_lef_pin(Path(lef).read_text(), cells)
    bad = Path(work) / "lef_pin_moved" / "damaged.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    errs = check_lef(bad, cells, gds_dir)
    mine = [e for e in errs if e.startswith(f"{cell}: lefcheck: pin {pin}:")]
    v = Verdict(f"LEF pin {pin} moved 1 um off its shape", cell, ["lefcheck"])
    v.results["lefcheck"] = "FAIL (caught)" if mine else "pass"
    return v


def liberty_delay_halved(work: Path, lib: Path, cell: str = "ct_csinv_x1") -> Verdict:
    """One arc's cell_rise table halved in a copy of the committed Liberty ->
    the re-simulation check (one arc per cell within 10 %)."""
    from .cells import all_cells
    from .checks import resim
    from .views import liberty as L
    c = all_cells()[cell]
    inp, out, _ = L.arcs(c)[0]
    bad = Path(work) / "liberty_halved" / Path(lib).name
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(halve_liberty_table(Path(lib).read_text(), cell, out, inp, "cell_rise"))
    # its own run folder: the flow's resim folder is shared with other callers
    rows = resim.run_resim([bad], cells=[c], work=bad.parent / "runs")
    v = Verdict(f"Liberty cell_rise {inp}->{out} halved", cell, ["resim"])
    v.results["resim"] = "FAIL (caught)" if rows and not all(r.passed for r in rows) else "pass"
    return v


def write_table(verdicts: list[Verdict], out: Path) -> str:
    lines = ["| damage | cell | check that caught it | verdict |", "|---|---|---|---|"]
    lines += [v.row() for v in verdicts]
    text = "\n".join(lines) + "\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# Damaged copies\n\n" + text)
    return text


# ------------------------------------------------------ verdicts across workers
# The damage tests may run in different processes (pytest-xdist workers): each
# writes its verdict as one JSON file into a folder; the table is assembled
# from the folder once every test has run (tests/conftest.py, or
# `python -m creeptune.damage table`).
def verdict_dir(build: Path) -> Path:
    return Path(build) / "damage" / "verdicts"


def clear_verdicts(folder: Path) -> None:
    """Forget the verdicts of an earlier run (called before a test run starts)."""
    if Path(folder).exists():
        shutil.rmtree(folder)


def save_verdict(v: Verdict, folder: Path, key: str, order: int) -> Path:
    """One verdict as ``folder/<key>.json``; ``order`` places its table row."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{key}.json"
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps({"key": key, "order": order, "verdict": dataclasses.asdict(v)},
                              indent=1, sort_keys=True))
    tmp.replace(p)  # whole or absent, never half written
    return p


def load_verdicts(folder: Path) -> list[Verdict]:
    """Every verdict saved in ``folder``, in table order (order, then key)."""
    recs = [json.loads(p.read_text()) for p in Path(folder).glob("*.json")]
    recs.sort(key=lambda r: (r["order"], r["key"]))
    return [Verdict(**r["verdict"]) for r in recs]


def table_from(folder: Path, out: Path) -> tuple[str, list[Verdict]]:
    """Assemble ``out`` (build/reports/damage.md) from the saved verdicts."""
    verdicts = load_verdicts(folder)
    return write_table(verdicts, out), verdicts


def main(argv=None) -> int:
    """``python -m creeptune.damage table``: rebuild and print the table from the
    verdicts of the last test run; exit 1 when a damaged copy was not caught."""
    import argparse

    from .flow import BUILD
    ap = argparse.ArgumentParser(prog="creeptune.damage")
    ap.add_argument("command", choices=["table"])
    ap.parse_args(argv)
    if not load_verdicts(verdict_dir(BUILD)):
        print(f"no verdicts in {verdict_dir(BUILD)} (run tests/test_damage.py)", file=sys.stderr)
        return 1
    text, verdicts = table_from(verdict_dir(BUILD), BUILD / "reports" / "damage.md")
    print(text, end="")
    return 0 if all(v.caught for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
