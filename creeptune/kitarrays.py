"""DRC context layouts of v2 cells beside the kit's own cells.

A v2 cell (creeptune.template.V2) sits in the kit's rows: same height, same
rails, NWell and implant edges at its boundary, its own ties.  Its contexts
are therefore built with kit cells around it, instanced from the kit's GDS
(``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds``) into files under
``build/`` only: the kit's layout is never copied into the repository.

* :func:`between_kit`: ``sg13g2_inv_1 | CELL | sg13g2_inv_1`` in one N row,
  the cell's DRC context.
* :func:`kit_arrays` / :func:`array_tops`: the kit-abutment arrays, which the
  flow's drc step runs the kit DRC on (one run per array);
  :func:`check_arrays` reads them back and checks what follows.

The kit-abutment arrays
-----------------------
Rows are stacked as a placer stacks them: row k at y = 3.78 k, even rows
(VSS below) hold N / FN cells, odd rows (mirrored, VSS above) FS / S cells,
so every two neighbouring rows share a rail.  Every row with a v2 cell has a
row of kit cells only right below and right above it (the five kit cells in
turn); every row is padded with kit decap_4 / fill_1 to the array's width,
so those kit rows share the whole of both rails.  Kit cells are instances.

* ``ct_kitabut_<cell>``, one per GROUP (3) v2 cells, sorted, named after the
  first: for each cell V and each orientation, ``fill_1 V decap_4 V inv_1 V
  dfrbpq_1 V tiehi V`` (then the next V's sequence, from fill_1 again): each
  of the five kit cells (KIT_NEIGHBOURS) left and right of V.  V is N and FN
  in even rows, FS and S in odd rows; the kit cells keep the row's own
  orientation (N, FS), so V meets them with each of its two edges against
  each of theirs, as a placer that mirrors cells within a row (both LEFs
  say SYMMETRY X Y) can put them.  40 V-kit junctions per cell, each V
  instance giving two: the least a cell can take.
* ``ct_kitpairs_<i>``, one per PAIRS (450) ordered pairs of v2 cells: an
  Eulerian circuit of all of them (every cell beside every other and
  itself, both ways round, once), cut into pieces of about equal width, in
  rows between two kit inv_1 cells, alternately even and odd.  Kept apart
  from the kit-neighbour arrays, so that each of those holds only its own
  GROUP cells: the kit DRC pays for every distinct cell in an array, and a
  piece of the circuit holds nearly all of them.

A row is cut only where a cell repeats (a kit cell in the kit-neighbour
rows), the repeated cell ending one row and starting the next, so no pair
is lost at a cut.  Per array, the row width (ROW_W_RANGE) is the one that
gives the least area.

Why this size: the kit DRC (its extra deck about 3/4 of the time) costs
~45 CPU s per run plus a part growing with the area and the distinct cells
in the array.  The area is the least these neighbours take: 40 V-kit
junctions per cell and n^2 V-V ones, two per V instance, twice over for the
kit rows between, plus padding.  Measured (CPU s of one DRC run each,
2026-12-17, a loaded machine: wall 1.5-2.5x that): the eight v2 cells
(csinv_x1/x2/x4, fill2_1/2/4, tieh, tiel) give ct_kitabut_csinv_x1
(22 rows x 63.36 um) 73 s, ct_kitabut_fill2_1 (26 x 26.88) 52 s,
ct_kitabut_tieh (18 x 26.4) 46 s, ct_kitpairs_0 (14 x 39.36) 55 s.  The
kit-neighbour arrays grow linearly with the cells, the pair arrays with
their square: 30 stand-in cells of the v1 library's widths (mean 9 um, up
to 48.5 um) gave kit-neighbour arrays of 76 s (1.1 mm of row) to 135 s
(4.8 mm) and two pair arrays of 226 s (~10 mm each): ~22 CPU minutes in
12 arrays (8 of the kit-neighbour ones estimated between those two), ~11
min on two cores.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import template as T
from .arrays import _boundary_w, _load, copy_cell, pair_sequence
from .kit import DBU, LAYERS, STDCELL_GDS
from .sticks import write_gds

CONTEXT_KIT = "sg13g2_inv_1"
# the kit cells every v2 cell must abut on both sides, in every orientation
KIT_NEIGHBOURS = ("sg13g2_fill_1", "sg13g2_decap_4", "sg13g2_inv_1",
                  "sg13g2_dfrbpq_1", "sg13g2_tiehi")
PAD_KIT = ("sg13g2_decap_4", "sg13g2_fill_1")  # pads a row to the array width
KIT_ROW = KIT_NEIGHBOURS  # the cells of the kit rows, in turn
# the two kinds of row a placer makes: even rows (VSS below) hold N / FN
# cells, odd rows (mirrored, VSS above) FS / S cells; the first is the row's own
ROW_KINDS = {"even": ("N", "FN"), "odd": ("FS", "S")}
ORIENTS = ("N", "FN", "FS", "S")
GROUP = 3  # v2 cells per kit-neighbour array
PAIRS = 450  # ordered pairs of v2 cells per pair array
# row widths tried, in sites (0.48 um): 24 .. 240 um in steps of 0.96 um
ROW_W_RANGE = (50, 501, 2)
PREFIX = "ct_kitabut_"
PAIR_PREFIX = "ct_kitpairs_"
EPS = 1e-4


def load_kit(layout: kdb.Layout, name: str) -> kdb.Cell:
    """Kit cell ``name`` copied (with its subcells) into ``layout``."""
    return copy_cell(layout, STDCELL_GDS, name, "kit cell")


def _trans(orient: str, x: float, y: float, w: float) -> kdb.DCplxTrans:
    """The placement of a cell ``w`` wide whose boundary lands on
    (x, y)..(x + w, y + HEIGHT) in ``orient``."""
    h = T.V2.HEIGHT
    return {"N": kdb.DCplxTrans(1, 0, False, kdb.DVector(x, y)),
            "FN": kdb.DCplxTrans(1, 180, True, kdb.DVector(x + w, y)),
            "FS": kdb.DCplxTrans(1, 0, True, kdb.DVector(x, y + h)),
            "S": kdb.DCplxTrans(1, 180, False, kdb.DVector(x + w, y + h))}[orient]


def place_row(top: kdb.Cell, row: list[kdb.Cell], y: float, orient: str = "N") -> float:
    """Cells side by side from x=0 in a row at ``y`` in orientation N, FN,
    FS or S (the row's cells each mirrored in place); returns the row width."""
    return _place(top, [(c, orient) for c in row], y)


def _place(top: kdb.Cell, row: list[tuple[kdb.Cell, str]], y: float) -> float:
    """(cell, orientation) pairs side by side from x=0 at ``y``; the width."""
    x = 0.0
    for c, orient in row:
        w = _boundary_w(c)
        top.insert(kdb.DCellInstArray(c.cell_index(), _trans(orient, x, y, w)))
        x = round(x + w, 4)
    return x


def between_kit(name: str, gds_dir: Path, out: Path) -> Path:
    """``sg13g2_inv_1 | CELL | sg13g2_inv_1``: the v2 cell's DRC context."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(f"{name}_kit")
    kit = load_kit(ly, CONTEXT_KIT)
    cell = _load(ly, gds_dir, name)
    place_row(top, [kit, cell, kit], 0.0, "N")
    return write_gds(ly, out)


# ------------------------------------------------------------------ plan
# A row is a list of (cell name, orientation); a plan row is (kind, row).
Row = list[tuple[str, str]]


def _groups(names: list[str]) -> list[list[str]]:
    s = sorted(set(names))
    return [s[i:i + GROUP] for i in range(0, len(s), GROUP)]


def _arrays(names: list[str]) -> list[tuple[str, list[str], int | None]]:
    """(top, the cells whose kit-neighbour rows it holds, which part of the
    pair sequence it holds) of every array: one per GROUP cells, then one
    per PAIRS ordered pairs of cells."""
    out = [(PREFIX + g[0].removeprefix("ct_"), g, None) for g in _groups(names)]
    n = len(set(names))
    out += [(f"{PAIR_PREFIX}{i}", [], i) for i in range(-(-n * n // PAIRS))]
    return out


def _pair_pieces(names: list[str], parts: int, width: dict[str, float]) -> list[list[str]]:
    """A sequence in which every ordered pair of ``names`` sits side by side
    (an Eulerian circuit), cut into ``parts`` pieces of about equal width;
    consecutive pieces share one cell, so no pair is lost at a cut."""
    seq = pair_sequence(sorted(set(names))) if parts else []
    total = sum(width[n] for n in seq)
    pieces, cur, w = [], [], 0.0
    for n in seq:
        cur.append(n)
        w += width[n]
        if w >= total * (len(pieces) + 1) / parts - EPS and len(pieces) < parts - 1:
            pieces.append(cur)
            cur = [n]
    return pieces + [cur]


def array_tops(names: list[str]) -> list[str]:
    """Top cell names of the kit-abutment arrays of ``names`` (file
    ``build/drc_ctx/<top>.gds`` each): ``ct_kitabut_<first cell>`` per GROUP
    cells, ``ct_kitpairs_<i>`` per PAIRS pairs; the same names, the same tops."""
    return [top for top, _, _ in _arrays(names)]


def _kit_sequence(group: list[str], kind: str) -> Row:
    """K1 V K2 V .. K5 V, for each cell V of ``group`` in each orientation of
    the row kind, closed by K1: every kit neighbour on both sides of every
    (cell, orientation).  Kit cells stay in the row's own orientation, so a
    mirrored V meets them with its other edges (a placer flips cells freely
    within a row)."""
    own = ROW_KINDS[kind][0]
    seq: Row = []
    for v in group:
        for vo in ROW_KINDS[kind]:
            for k in KIT_NEIGHBOURS:
                seq += [(k, own), (v, vo)]
    return seq + [(KIT_NEIGHBOURS[0], own)]


def _cut(seq: Row, width: dict[str, float], limit: float, cut_at) -> list[Row]:
    """``seq`` split into rows about ``limit`` wide, only after an entry that
    ``cut_at`` accepts; that entry starts the next row again, so every
    neighbour pair of ``seq`` stays side by side in some row."""
    rows, cur, w = [], [], 0.0
    for e in seq:
        if cur and w + width[e[0]] > limit:
            j = max((i for i in range(1, len(cur)) if cut_at(cur[i])), default=None)
            if j is not None:
                rows.append(cur[:j + 1])
                cur = cur[j:]
                w = sum(width[n] for n, _ in cur)
        cur.append(e)
        w += width[e[0]]
    if len(cur) > 1 or not rows:
        rows.append(cur)
    return rows


def _pair_rows(piece: list[str], width, limit) -> list[tuple[str, Row]]:
    """``piece`` in rows between two kit inv_1 cells, alternately even and
    odd rows."""
    if not piece:
        return []
    wrap = 2 * width[CONTEXT_KIT]
    rows = _cut([(n, "N") for n in piece], width, limit - wrap, lambda e: True)
    out = []
    for i, r in enumerate(rows):
        kind = ("even", "odd")[i % 2]
        own = ROW_KINDS[kind][0]
        out.append((kind, [(CONTEXT_KIT, own)] + [(n, own) for n, _ in r] + [(CONTEXT_KIT, own)]))
    return out


def plan(names: list[str], width: dict[str, float]) -> dict[str, list[Row]]:
    """top -> its rows bottom-up, stacked and padded: of the row widths
    ROW_W_RANGE allows, the one that gives the array the least area (the kit
    DRC's time grows with it), the narrower of equals."""
    out = {}
    arrays = _arrays(names)
    pieces = _pair_pieces(names, sum(part is not None for *_, part in arrays), width)
    for top, group, part in arrays:
        piece = [] if part is None else pieces[part]
        seqs = [(kind, _kit_sequence(group, kind)) for kind in ROW_KINDS if group]
        best = None
        for n in range(*ROW_W_RANGE):
            limit = round(n * T.V2.SITE_W, 4)
            rows = [(kind, r) for kind, seq in seqs
                    for r in _cut(seq, width, limit, lambda e: _is_kit(e[0]))]
            rows += _pair_rows(piece, width, limit)
            area = len(_order([k for k, _ in rows])) * max(
                sum(width[c] for c, _ in r) for _, r in rows)
            if best is None or area < best[0] - EPS:
                best = (area, rows)
        out[top] = stack(best[1], width)
    return out


# -------------------------------------------------------------- stacking
def _pad(row: Row, width: dict[str, float], total: float, own: str) -> Row:
    """``row`` filled up to ``total`` with kit decap_4 / fill_1."""
    left = round(total - sum(width[n] for n, _ in row), 4)
    out = list(row)
    for k in PAD_KIT:
        while left >= width[k] - EPS:
            out.append((k, own))
            left = round(left - width[k], 4)
    if abs(left) > EPS:
        raise ValueError(f"row cannot be padded to {total} um ({left} um left)")
    return out


def _kit_row(index: int, width: dict[str, float], total: float, own: str) -> Row:
    """A row of the five kit cells in turn (starting at ``index``), padded."""
    row: Row = []
    w, i = 0.0, index
    while w + width[KIT_ROW[i % len(KIT_ROW)]] <= total + EPS:
        k = KIT_ROW[i % len(KIT_ROW)]
        row.append((k, own))
        w = round(w + width[k], 4)
        i += 1
    return _pad(row, width, total, own)


def _order(kinds: list[str]) -> list[int | None]:
    """Bottom-up, the index of the row with v2 cells each row holds (None:
    a kit row): a kit row, then each such row followed by a kit row, the
    odd kind first; an extra kit row switches parity between the kinds."""
    out: list[int | None] = [None]
    for kind in ("odd", "even"):
        for i, k in enumerate(kinds):
            if k != kind:
                continue
            if kind != ("even", "odd")[len(out) % 2]:
                out.append(None)
            out += [i, None]
    return out


def stack(rows: list[tuple[str, Row]], width: dict[str, float]) -> list[Row]:
    """Rows bottom-up, y = 3.78 k (:func:`_order`): row k is even (N / FN)
    or odd (FS / S) by k, each row with v2 cells between two kit rows.
    Every row is padded to the widest, so the kit rows share whole rails."""
    total = max(sum(width[n] for n, _ in r) for _, r in rows)
    out: list[Row] = []
    for k, i in enumerate(_order([kind for kind, _ in rows])):
        own = ("N", "FS")[k % 2]
        out.append(_kit_row(k, width, total, own) if i is None
                   else _pad(rows[i][1], width, total, own))
    return out


def kit_arrays(names: list[str], gds_dir: Path, out_dir: Path) -> list[Path]:
    """Write the kit-abutment arrays of the v2 cells ``names``:
    ``out_dir/<top>.gds`` for each of :func:`array_tops`."""
    out = []
    width = _widths(names, gds_dir)
    for top_name, rows in plan(names, width).items():
        ly = kdb.Layout()
        ly.dbu = DBU
        top = ly.create_cell(top_name)
        cells = _cells(ly, names, gds_dir)
        for k, row in enumerate(rows):
            _place(top, [(cells[n], o) for n, o in row], round(k * T.V2.HEIGHT, 4))
        out.append(write_gds(ly, Path(out_dir) / f"{top_name}.gds"))
    return out


def _cells(ly: kdb.Layout, names: list[str], gds_dir: Path) -> dict[str, kdb.Cell]:
    cells = {n: _load(ly, gds_dir, n) for n in sorted(set(names))}
    for k in KIT_NEIGHBOURS + PAD_KIT:
        cells[k] = load_kit(ly, k)
    return cells


def _widths(names: list[str], gds_dir: Path) -> dict[str, float]:
    ly = kdb.Layout()
    return {n: _boundary_w(c) for n, c in _cells(ly, names, gds_dir).items()}


# ------------------------------------------------------- structure check
@dataclass(frozen=True)
class Placed:
    """One instance of an array read back: its cell, orientation, boundary."""
    name: str
    orient: str
    x0: float
    x1: float
    y0: float
    y1: float


def _orient(t: kdb.DCplxTrans) -> str:
    key = (round(t.angle) % 360, t.is_mirror())
    return {(0, False): "N", (180, True): "FN", (0, True): "FS",
            (180, False): "S"}.get(key, f"R{key[0]}{'M' if key[1] else ''}")


def read_rows(gds: Path, top: str) -> dict[int, list[Placed]]:
    """The top's instances by row (k = round(y0 / 3.78)), each row by x."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise FileNotFoundError(f"{gds}: no top cell {top}")
    li = ly.find_layer(*LAYERS["prBoundary"])
    rows: dict[int, list[Placed]] = {}
    for inst in cell.each_inst():
        for t in _inst_transes(inst):
            b = inst.cell.dbbox_per_layer(li).transformed(t)
            p = Placed(inst.cell.name, _orient(t), round(b.left, 4), round(b.right, 4),
                       round(b.bottom, 4), round(b.top, 4))
            rows.setdefault(round(p.y0 / T.V2.HEIGHT), []).append(p)
    return {k: sorted(r, key=lambda p: (p.x0, p.x1)) for k, r in sorted(rows.items())}


def _inst_transes(inst: kdb.Instance) -> list[kdb.DCplxTrans]:
    t = inst.dcplx_trans
    if not inst.is_regular_array():
        return [t]
    a, b = inst.da, inst.db
    return [kdb.DCplxTrans(a * i + b * j) * t for i in range(inst.na) for j in range(inst.nb)]


def _is_kit(name: str) -> bool:
    return name.startswith("sg13g2_")


def frame_problems(rows: dict[int, list[Placed]], names: list[str]) -> list[str]:
    """Rows on the 3.78 pitch from y=0 without a hole, N / FN in even and
    FS / S in odd rows (so neighbouring rows share a rail), cells abutting
    exactly from x=0, every row as wide as the first; only kit and v2 cells."""
    bad = []
    if list(rows) != list(range(len(rows))):
        bad.append(f"rows {list(rows)} are not 0..{len(rows) - 1} (a row missing)")
    ends = {r[-1].x1 for r in rows.values() if r}
    if len(ends) > 1:
        bad.append(f"rows end at different x: {sorted(ends)}")
    for k, row in rows.items():
        x = 0.0
        for p in row:
            bad += _cell_problems(k, p, x, names)
            x = p.x1
    return bad


def _cell_problems(k: int, p: Placed, x: float, names: list[str]) -> list[str]:
    bad, at = [], f"row {k} {p.name} {p.orient} at x={p.x0}"
    y = round(k * T.V2.HEIGHT, 4)
    if abs(p.y0 - y) > EPS or abs(p.y1 - y - T.V2.HEIGHT) > EPS:
        bad.append(f"{at}: boundary y {p.y0}..{p.y1}, not {y}..{y + T.V2.HEIGHT} (off the row pitch)")
    if p.orient not in ROW_KINDS[("even", "odd")[k % 2]]:
        bad.append(f"{at}: orientation {p.orient} in an {('even', 'odd')[k % 2]} row")
    if p.x0 < x - EPS:
        bad.append(f"{at}: overlaps its left neighbour by {round(x - p.x0, 4)} um")
    elif p.x0 > x + EPS:
        bad.append(f"{at}: {round(p.x0 - x, 4)} um gap to its left neighbour")
    if not _is_kit(p.name) and p.name not in names:
        bad.append(f"{at}: neither a kit cell nor one of the v2 cells")
    return bad


def kit_rows_problems(rows: dict[int, list[Placed]], names: list[str]) -> list[str]:
    """Every row with a v2 cell has a row of kit cells only below and above
    it (they share its VSS and VDD rails over its whole width)."""
    bad = []
    for k, row in rows.items():
        if not any(p.name in names for p in row):
            continue
        for j in (k - 1, k + 1):
            other = rows.get(j)
            if not other:
                bad.append(f"row {k} has v2 cells but no row {j}")
            elif not all(_is_kit(p.name) for p in other):
                bad.append(f"row {k} has v2 cells, row {j} is not kit cells only")
            elif (other[0].x0, other[-1].x1) != (row[0].x0, row[-1].x1):
                bad.append(f"row {j} does not span row {k} ({other[0].x0}..{other[-1].x1} "
                           f"vs {row[0].x0}..{row[-1].x1})")
    return bad


def adjacencies(rows: dict[int, list[Placed]]) -> set[tuple[str, str, str, str]]:
    """(left cell, its orientation, right cell, its orientation) of every two
    cells that abut exactly in a row."""
    out = set()
    for row in rows.values():
        for a, b in zip(row, row[1:]):
            if abs(a.x1 - b.x0) <= EPS:
                out.add((a.name, a.orient, b.name, b.orient))
    return out


def coverage_problems(adj: set, names: list[str]) -> list[str]:
    """Every v2 cell in every orientation with each kit neighbour on its left
    and on its right; every ordered pair of v2 cells side by side."""
    left = {(a, c, d) for a, _, c, d in adj}  # kit a left of (c, d)
    right = {(a, b, c) for a, b, c, _ in adj}  # (a, b) left of kit c
    pairs = {(a, c) for a, _, c, _ in adj}
    bad = []
    for v in sorted(set(names)):
        for o in ORIENTS:
            for k in KIT_NEIGHBOURS:
                if (k, v, o) not in left:
                    bad.append(f"{v} {o}: no {k} on its left")
                if (v, o, k) not in right:
                    bad.append(f"{v} {o}: no {k} on its right")
        bad += [f"{v} | {w}: never side by side" for w in sorted(set(names))
                if (v, w) not in pairs]
    return bad


def check_arrays(arrays: list[tuple[Path, str]], names: list[str]) -> list[str]:
    """The structure of the kit-abutment arrays (GDS, top) read back: the
    frame and kit rows of each, the neighbour coverage of all together.
    An empty list: they are as the module docstring says."""
    bad, adj = [], set()
    for gds, top in arrays:
        rows = read_rows(gds, top)
        bad += [f"{top}: {m}" for m in frame_problems(rows, names) + kit_rows_problems(rows, names)]
        adj |= adjacencies(rows)
    return bad + coverage_problems(adj, names)
