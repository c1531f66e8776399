"""DRC context layouts: a cell between taps, and the abutment array.

Both are built from the cells' own GDS files in ``build/gds`` as instances
(nothing is flattened or redrawn), so the checked geometry is the library's.

* :func:`between_taps`: ``tap | fill.. | CELL | fill.. | tap`` with the taps
  ``template.TAP_PITCH`` apart (centre to centre), the farthest a tapless cell
  will ever be from a tie in a row, as the LEF/OpenROAD flow promises; a
  cell wider than that (ties inside it) sits between two abutting taps.
* :func:`abutment_array`: every ordered pair of cells (a, b), a != b and
  a == b, sits side by side at least once; every row is wrapped in taps and
  is at most ``TAP_PITCH`` wide (counted from the last tie: a cell with ties
  of its own, ct_pdl3_x1, restarts the count); each chunk of pairs is placed
  in an N row and an FS row, stacked so that neighbouring rows share VDD or
  VSS.  A pair whose untied span across the junction (tie to tie, plus the
  ties' NW.e inset) exceeds twice the latch-up distance (LU.a / LU.b, 20 um)
  cannot sit side by side between two ties (a device at their junction would be
  farther than that from both): it is listed in ``<array>.apart.txt`` instead
  (today ct_pdl2_x1 beside itself, and ct_pdl3_x1 beside dly100_x2,
  dly800_x1/x2, pdl2, pdl3 and tgmux4).
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb

from . import template as T
from .kit import DBU, rule
from .sticks import write_gds

TAP = "ct_tap"


def copy_cell(layout: kdb.Layout, gds: Path, name: str, what: str) -> kdb.Cell:
    """Cell ``name`` of the file ``gds`` copied (with its subcells) into
    ``layout``, once; ``what`` names the step in the error."""
    c = layout.cell(name)
    if c is not None:
        return c
    src = kdb.Layout()
    src.read(str(gds))
    sc = src.cell(name)
    if sc is None:
        raise FileNotFoundError(f"{name}: {what}: no cell {name} in {gds}")
    dst = layout.create_cell(name)
    dst.copy_tree(sc)
    return dst


def _load(layout: kdb.Layout, gds_dir: Path, name: str) -> kdb.Cell:
    return copy_cell(layout, Path(gds_dir) / f"{name}.gds", name, "drc-context")


def _boundary_w(cell: kdb.Cell) -> float:
    from .kit import LAYERS
    li = cell.layout().find_layer(*LAYERS["prBoundary"])
    return round(cell.dbbox_per_layer(li).width(), 4)


def _place_row(top: kdb.Cell, cells: list[kdb.Cell], y: float, flip: bool):
    x = 0.0
    for c in cells:
        if flip:  # FS: mirrored about the x axis, origin shifted up by one row
            t = kdb.DCplxTrans(1, 0, True, kdb.DVector(x, y + T.HEIGHT))
        else:
            t = kdb.DCplxTrans(1, 0, False, kdb.DVector(x, y))
        top.insert(kdb.DCellInstArray(c.cell_index(), t))
        x = round(x + _boundary_w(c), 4)
    return x


def _untied(cell: kdb.Cell) -> tuple[float, float]:
    """(left, right): width from each edge of the cell to its nearest own
    substrate tie (pSD under the VSS rail, as in the tap cell); the whole
    width on both sides for a cell without ties."""
    from .kit import LAYERS
    ly = cell.layout()
    w = _boundary_w(cell)
    li = ly.find_layer(*LAYERS["pSD"])
    ties = [] if li is None else [
        b for b in kdb.Region(cell.begin_shapes_rec(li)).merged().each()
        if b.bbox().top * ly.dbu < T.WELL_Y - 1e-6]  # pSD below the well: a tie
    if not ties:
        return (w, w)
    x0 = min(b.bbox().left for b in ties) * ly.dbu
    x1 = max(b.bbox().right for b in ties) * ly.dbu
    return (round(max(0.0, x0), 4), round(max(0.0, w - x1), 4))


def _fills(layout, gds_dir, width: float) -> list[kdb.Cell]:
    sites = int(round(width / T.SITE_W))
    out = []
    for n in (4, 2, 1):
        while sites >= n:
            out.append(_load(layout, gds_dir, f"ct_fill_{n}"))
            sites -= n
    return out


def between_taps(name: str, gds_dir: Path, out: Path) -> Path:
    """``tap | fill | CELL | fill | tap``, taps TAP_PITCH apart."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(f"{name}_taps")
    tap = _load(ly, gds_dir, TAP)
    cell = _load(ly, gds_dir, name)
    tw, cw = _boundary_w(tap), _boundary_w(cell)
    pitch_sites = int(math.floor(T.TAP_PITCH / T.SITE_W))
    inner = pitch_sites * T.SITE_W - tw  # between the two taps
    gap = inner - cw
    if gap < 0:
        # wider than the tap pitch (a cell with ties of its own, e.g. the
        # 3-bit PDL): taps abut it on both sides, the kit's LU rules judge
        gap = 0.0
    left = math.floor(gap / T.SITE_W / 2) * T.SITE_W
    right = round(gap - left, 4)
    row = [tap] + _fills(ly, gds_dir, left) + [cell] + _fills(ly, gds_dir, right) + [tap]
    _place_row(top, row, 0.0, False)
    return write_gds(ly, out)


def pair_sequence(names: list[str]) -> list[str]:
    """An Eulerian circuit of the complete digraph with loops on ``names``:
    every ordered pair (a, b) appears as neighbours exactly once."""
    n = len(names)
    nxt = {a: list(range(n)) for a in range(n)}  # outgoing edges, taken in order
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if nxt[v]:
            stack.append(nxt[v].pop(0))
        else:
            path.append(stack.pop())
    path.reverse()
    return [names[i] for i in path]


def abutment_array(names: list[str], gds_dir: Path, out: Path, top_name="ct_abut") -> Path:
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(top_name)
    tap = _load(ly, gds_dir, TAP)
    cells = {n: _load(ly, gds_dir, n) for n in names}
    seq = pair_sequence(sorted(names))
    tw = _boundary_w(tap)
    limit = T.TAP_PITCH - tw  # row span between the two taps' centres
    chunks, cur, run = [], [], 0.0  # run: untied span since the last tie in the row
    apart = []  # pairs too wide to sit side by side between two taps
    lu_span = 2 * min(rule("LU.a"), rule("LU.b"))
    reach = {n: _untied(c) for n, c in cells.items()}
    for name in seq:
        left, right = reach[name]
        if cur and run + left > limit:
            chunks.append(cur)
            prev = cur[-1]
            # (a tie's Activ sits NW.e inside its cell, on both sides)
            if reach[prev][1] + left + 2 * rule("NW.e") > lu_span:
                # between two ties, some device of this pair would be farther
                # than LU.a / LU.b from both: they can never sit side by side
                # in a tapped row (each still abuts taps, fills and every cell
                # that fits beside it)
                apart.append((prev, name))
                cur, run = [], 0.0
            else:
                cur, run = [prev], reach[prev][1]  # keep the pair across the cut
        cur.append(name)
        w = _boundary_w(cells[name])
        run = right if right < w else run + w
    if len(cur) > 1 or not chunks:
        chunks.append(cur)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).with_suffix(".apart.txt").write_text(
        "".join(f"{a} {b}\n" for a, b in apart))
    # rows are padded with fill to one length, as a placer fills its rows:
    # the closing taps then line up across rows (ragged row ends would put tap
    # corners diagonally against each other across the shared rail, which no
    # tapcell placement does).  A pair of cells wider than the tap pitch sets
    # that length; a row with a cell that has ties of its own (wider still) is
    # left at its own length, so fills never stretch an untied row past LU.
    used = [sum(_boundary_w(cells[n]) for n in chunk) for chunk in chunks]
    plain = [u for chunk, u in zip(chunks, used)
             if all(reach[n][1] == _boundary_w(cells[n]) for n in chunk)]
    row_w = max([math.floor(limit / T.SITE_W + 1e-9) * T.SITE_W] + plain)
    # a tap inside a row (the tap's own pairs) must not touch a tap of the
    # next row only at a corner across the shared rail (tapcell staggers its
    # taps, they never meet so): such a row starts with one more fill site
    y = 0.0
    prev_taps: set = set()
    for chunk, u in zip(chunks, used):
        rw = max(row_w, u)
        for lead in range(int(round((rw - u) / T.SITE_W)) + 2):
            rw = max(row_w, u + lead * T.SITE_W)
            row = ([tap] + _fills(ly, gds_dir, lead * T.SITE_W) + [cells[n] for n in chunk]
                   + _fills(ly, gds_dir, round(rw - u - lead * T.SITE_W, 4)) + [tap])
            taps, x = set(), 0.0
            for c in row:
                w = _boundary_w(c)
                if c.name == TAP:
                    taps.add((x, round(x + w, 4)))
                x = round(x + w, 4)
            corners = {a for t in taps for a in t} & {a for t in prev_taps for a in t}
            if not any(t not in prev_taps and (t[0] in corners or t[1] in corners)
                       for t in taps):
                break
        for flip in (False, True):
            _place_row(top, row, y, flip)
            y = round(y + T.HEIGHT, 4)
        prev_taps = taps
    return write_gds(ly, out)


def lvs_context(name: str, gds_dir: Path, out: Path) -> Path:
    """The between-taps row flattened into one cell named ``name``.

    Our logic cells are tapless: alone, their nMOS bulk (substrate) and pMOS
    bulk (NWell) float and cannot match VSS / VDD.  LVS therefore checks each
    cell as it is used: between two taps, with fill cells, flattened.  The
    taps and fills are compared too (they must add no device and no short).
    """
    tmp = Path(out).with_suffix(".row.gds")
    between_taps(name, gds_dir, tmp)
    ly = kdb.Layout()
    ly.read(str(tmp))
    top = ly.cell(f"{name}_taps")
    top.flatten(-1, True)
    ly2 = kdb.Layout()
    ly2.dbu = ly.dbu
    dst = ly2.create_cell(name)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        dst.shapes(ly2.layer(info)).insert(top.shapes(li))
    tmp.unlink()
    return write_gds(ly2, out)
