"""PNG pictures of creeptune cells and of the template.

* :func:`render_cell_png` draws a cell's GDS headlessly with
  ``klayout.lay.LayoutView`` and the kit's layer properties (``sg13g2.lyp``),
  every layer visible (pins and labels included), zoomed to the cell boundary
  plus a small margin.
* :func:`render_template_png` draws a dimensioned picture of a template
  (matplotlib) from the values of its :class:`creeptune.template.Template`
  only (v1 by default; v2 adds the kit frame: ties, NWell / pSD overhangs,
  the track grid).

CLI::

    python -m creeptune.render --gds-dir build/gds --out build/reports/png
    python -m creeptune.render --docs

The first renders every ``*.gds`` in the directory (top cell = file stem) and
the v1 template to ``<out>/template.png``; outputs belong under ``build/``.
The second writes only the README's template pictures, ``docs/template.png``
(v1) and ``docs/template_v2.png`` (v2).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import template as T
from .kit import KIT, LAYERS, rule

LYP = KIT / "libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 0.08  # fraction of the larger boundary side added on every edge
DOCS = Path(__file__).resolve().parents[1] / "docs"
DOCS_PNG = {"v1": "template.png", "v2": "template_v2.png"}  # the README's pictures


def render_cell_png(gds, top: str, out_png, width_px: int = 800) -> Path:
    """Render cell ``top`` of ``gds`` to ``out_png`` (``width_px`` wide).

    The height follows the aspect ratio of the zoom box.  Returns the path.
    """
    import klayout.db as kdb
    import klayout.lay as klay

    gds, out_png = Path(gds), Path(out_png)
    if not LYP.is_file():
        raise FileNotFoundError(f"kit layer properties not found: {LYP}")

    view = klay.LayoutView()
    # white background, labels on, no grid or cell frame
    for key, val in {
        "background-color": "#ffffff",
        "text-visible": "true",
        "show-properties-as-text": "false",
        "apply-text-trans": "true",
        # font 2 (sans vector font), scaled with the view: labels have size 0 in
        # the GDS, so this size (um) applies; black reads on every layer fill
        "default-text-size": "0.13",
        "text-font": "2",
        "text-color": "#000000",
        "grid-visible": "false",
        "cell-box-visible": "false",
        "no-stipple": "false",
    }.items():
        view.set_config(key, val)

    cv_index = view.load_layout(str(gds), True)
    cv = view.cellview(cv_index)
    layout = cv.layout()
    cell = layout.cell(top)
    if cell is None:
        raise KeyError(f"no cell {top!r} in {gds}")
    cv.cell = cell

    # kit colours; add_default=True keeps layers the .lyp does not name
    view.load_layer_props(str(LYP), True)
    # show every layer, including those hidden by the .lyp (pins, texts ...)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if not lp.visible or not lp.valid:
            lp.visible = True
            lp.valid = True
            view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()

    # zoom: the prBoundary if drawn, else the cell's bounding box
    box = None
    bl, bd = LAYERS["prBoundary"]
    li = layout.find_layer(bl, bd)
    if li is not None:
        r = kdb.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            box = r.bbox().to_dtype(layout.dbu)
    if box is None:
        box = cell.dbbox()
    if box.empty():
        raise ValueError(f"cell {top!r} in {gds} is empty")
    m = MARGIN * max(box.width(), box.height())
    box = box.enlarged(m, m)
    height_px = max(1, round(width_px * box.height() / box.width()))

    out_png.parent.mkdir(parents=True, exist_ok=True)
    # linewidth 0 / resolution 0: defaults; oversampling 2 smooths edges
    view.save_image_with_options(str(out_png), width_px, height_px, 0, 2, 0, box, False)
    return out_png


def _u(v: float) -> str:
    """A dimension as drawn: up to three decimals, no trailing zeros."""
    return f"{v:.3f}".rstrip("0").rstrip(".")


def _spread(ys: list[float], gap: float) -> list[float]:
    """Label positions for the sorted levels ``ys``: each at its level unless
    closer than ``gap`` to a neighbour; then a run of crowded labels is
    centred on the mean of its levels at ``gap`` pitch."""
    runs: list[list[float]] = []  # [mean, first position, count] per run
    for y in ys:
        runs.append([y, y, 1])
        while len(runs) > 1 and runs[-1][1] - (runs[-2][1] + (runs[-2][2] - 1) * gap) < gap:
            b, a = runs.pop(), runs.pop()
            n = a[2] + b[2]
            mean = (a[0] * a[2] + b[0] * b[2]) / n
            runs.append([mean, mean - (n - 1) * gap / 2, n])
    return [r[1] + k * gap for r in runs for k in range(r[2])]


class _Sheet:
    """The drawing of one template: the axes, the template, and every
    dimension label drawn (``labels``: name -> text)."""

    def __init__(self, ax, t: T.Template, sites: int):
        self.ax, self.t, self.sites = ax, t, sites
        self.W = round(sites * t.SITE_W, 3)
        self.H = t.HEIGHT
        self.ri = t.RAIL_IN
        self.bw2 = t.BIAS_W / 2
        out = max(t.NW_OUT, t.PSD_OUT)  # layers past the side edges
        self.xo = self.W + 0.35 + out  # right: ordinate axis
        self.xl = -0.2 - out  # left: first width column
        self.labels: dict[str, str] = {}

    def arrow(self, x0, y0, x1, y1, color, style="<|-|>"):
        self.ax.annotate("", xy=(x1, y1), xytext=(x0, y0), zorder=4,
                         arrowprops=dict(arrowstyle=style, color=color, lw=1,
                                         shrinkA=0, shrinkB=0, mutation_scale=8))

    def vdim(self, key, x, y0, y1, text, color="black"):
        """Vertical dimension at x from y0 to y1, label to the left.

        Spans too short for two heads get outside arrows pointing in."""
        if y1 - y0 < 0.3:
            self.arrow(x, y0 - 0.18, x, y0, color, "-|>")
            self.arrow(x, y1 + 0.18, x, y1, color, "-|>")
        else:
            self.arrow(x, y0, x, y1, color)
        self.ax.text(x - 0.06, (y0 + y1) / 2, text, ha="right", va="center",
                     fontsize=8, color=color, zorder=5,
                     bbox=dict(fc="white", ec="none", pad=0.5))
        self.labels[key] = text

    def hdim(self, key, y, x0, x1, text, color="black"):
        self.arrow(x0, y, x1, y, color)
        self.ax.text((x0 + x1) / 2, y - 0.05, text, ha="center", va="top",
                     fontsize=8, color=color)
        self.labels[key] = text

    def hdim_out(self, key, y, x0, x1, text, color="black"):
        """A short horizontal dimension: outside arrows, label to the left."""
        self.arrow(x0 - 0.15, y, x0, y, color, "-|>")
        self.arrow(x1 + 0.15, y, x1, y, color, "-|>")
        self.ax.text(x0 - 0.2, y, text, ha="right", va="center", fontsize=8,
                     color=color, zorder=5, bbox=dict(fc="white", ec="none", pad=0.5))
        self.labels[key] = text

    def ext(self, y, x0, x1):
        """Extension line (thin, grey) at height y."""
        self.ax.plot([x0, x1], [y, y], color="#999999", lw=0.6, zorder=0.5)


def _draw_wells(s: _Sheet):
    """NWell and pSD: one hatched area where they coincide (v1), else each
    with its own extent and overhang past the side edges."""
    from matplotlib.patches import Rectangle

    t, ax, W = s.t, s.ax, s.W
    nw = (t.NW_Y0, t.NW_Y1, t.NW_OUT)
    if nw == (t.PSD_Y0, t.PSD_Y1, t.PSD_OUT):
        ax.add_patch(Rectangle((-t.NW_OUT, t.NW_Y0), W + 2 * t.NW_OUT, t.NW_Y1 - t.NW_Y0,
                               fc="#d9ecff", ec="#6a9fd4", lw=1, hatch="//", alpha=0.6,
                               label="NWell + pSD"))
        return
    ax.add_patch(Rectangle((-t.NW_OUT, t.NW_Y0), W + 2 * t.NW_OUT, t.NW_Y1 - t.NW_Y0,
                           fc="#d9ecff", ec="#6a9fd4", lw=1, hatch="//", alpha=0.6,
                           label="NWell"))
    psd = [(t.PSD_Y0, t.PSD_Y1)] + ([t.SUB_TIE_PSD] if t.FRAME_TIES else [])
    for k, (y0, y1) in enumerate(psd):
        ax.add_patch(Rectangle((-t.PSD_OUT, y0), W + 2 * t.PSD_OUT, y1 - y0, fc="none",
                               ec="#7b61c9", lw=1.2, ls="--", hatch="\\", alpha=0.6,
                               zorder=3.2, label=None if k else "pSD"))


def _draw_ties(s: _Sheet):
    """The frame's ties (v2): a full-width Activ strip under each rail, one
    Cont per site on the site's centre line (drawn over the rail's Metal1)."""
    from matplotlib.patches import Rectangle

    t, ax = s.t, s.ax
    a = rule("Cnt.a")
    for k, (y0, y1) in enumerate((t.SUB_TIE_ACT, t.NW_TIE_ACT)):
        ax.add_patch(Rectangle((0, y0), s.W, y1 - y0, fc="none", ec="#1b5e20", lw=1,
                               hatch="xx", zorder=3.3,
                               label=None if k else "tie Activ (+ Cont)"))
        cy = (y0 + y1) / 2
        for i in range(s.sites):
            cx = (i + 0.5) * t.SITE_W
            ax.add_patch(Rectangle((cx - a / 2, cy - a / 2), a, a, fc="black",
                                   ec="none", zorder=3.4))


def _draw_rails(s: _Sheet):
    """Metal1 rails, centred on the edges, clipped to the cell.  With ties
    under them the rail is lighter and only its net name is written, boxed,
    between two Conts (the ordinate labels name Metal1)."""
    from matplotlib.patches import Rectangle
    t, ax, W, H = s.t, s.ax, s.W, s.H
    ties = t.FRAME_TIES
    x_name = W / 2 if not ties or s.sites % 2 == 0 else W / 2 - t.SITE_W / 2
    for y, name in ((0.0, "VSS"), (H, "VDD")):
        ax.add_patch(Rectangle((0, y - s.ri), W, t.RAIL_W, fc="#4f6fd0", ec="#1e3a8a",
                               lw=1, alpha=0.6 if ties else 0.85,
                               label="Metal1 rails" if name == "VSS" else None))
        ax.text(x_name, y, name if ties else f"{name} (Metal1)", ha="center", va="center",
                color="white", fontsize=8 if ties else 10, weight="bold", zorder=5,
                **({"bbox": dict(fc="#1e3a8a", ec="none", pad=1)} if ties else {}))


def _draw_layers(s: _Sheet):
    """Wells, implants, device rows, ties, rails, bias tracks, the input pin
    level, the site (and track) grid, the cell boundary."""
    from matplotlib.patches import Rectangle

    t, ax, W, H = s.t, s.ax, s.W, s.H
    _draw_wells(s)
    # device Activ bands (nMOS below N_TOP, pMOS above P_BOT)
    ax.add_patch(Rectangle((0, t.N_BOT_MIN), W, t.WN_MAX, fc="#b7e4b0",
                           ec="#3a8a32", lw=1, alpha=0.8, label="nMOS Activ (max)"))
    ax.add_patch(Rectangle((0, t.P_BOT), W, t.WP_MAX, fc="#f3d9a0",
                           ec="#b07a10", lw=1, alpha=0.8, label="pMOS Activ (max)"))
    _draw_rails(s)
    if t.FRAME_TIES:
        _draw_ties(s)
    only = "" if t.BIAS_ALL_CELLS else " (bias cells only)"
    for name, y in t.BIAS_TRACKS.items():
        ax.add_patch(Rectangle((0, y - s.bw2), W, t.BIAS_W, fc="#c04a9e", ec="#7a1c5f",
                               lw=1, alpha=0.9,
                               label=f"{t.BIAS_LAYER} bias tracks{only}" if name == "VBN" else None))
        ax.text(W / 2, y, f"{name} ({t.BIAS_LAYER})", ha="center", va="center",
                color="white", fontsize=8, weight="bold", zorder=5)
    ax.plot([0, W], [t.LI, t.LI], ls="--", color="#d62728", lw=1.4,
            label="LI input pin level")
    for k in range(1, s.sites):
        ax.plot([k * t.SITE_W] * 2, [0, H], ls=":", color="#888888", lw=0.8)
    if t.FRAME_TIES:  # the kit frame: the Metal1 / Metal3 track grid
        n = round(H / t.TRACK_H)
        for k in range(n + 1):
            ax.plot([0, W], [k * t.TRACK_H] * 2, ls=(0, (1, 2)), color="#555555", lw=0.7,
                    zorder=3.5, label=f"Metal1/Metal3 tracks ({_u(t.TRACK_H)})" if k == 0 else None)
    ax.add_patch(Rectangle((0, 0), W, H, fill=False, ec="black", lw=2,
                           label="cell boundary"))


def _levels(t: T.Template) -> list[tuple[str, float, str, str]]:
    """The ordinate levels: (name, y, text, colour), by y."""
    m1 = " (Metal1)" if t.FRAME_TIES else ""  # the rails' layer, not written on them
    lv = [("VSS", 0.0, f"VSS rail{m1} centre (y origin)", "black"),
          ("N_BOT_MIN", t.N_BOT_MIN, "N_BOT_MIN (lowest nMOS Activ)", "#3a8a32"),
          ("N_TOP", t.N_TOP, "N_TOP (nMOS Activ top)", "#3a8a32"),
          ("LN", t.LN, "VBN track / level LN", "#7a1c5f"),
          ("LP", t.LP, "VBP track / level LP", "#7a1c5f"),
          ("P_BOT", t.P_BOT, "P_BOT (pMOS Activ bottom)", "#b07a10"),
          ("P_TOP_MAX", t.P_TOP_MAX, "P_TOP_MAX (highest pMOS Activ)", "#b07a10"),
          ("HEIGHT", t.HEIGHT, f"HEIGHT, VDD rail{m1} centre", "black")]
    if t.NW_Y0 == t.PSD_Y0 == t.LI:
        lv.append(("LI", t.LI, "LI input pins; NWell/pSD edge", "#d62728"))
    else:
        lv += [("LI", t.LI, "LI input pins", "#d62728"),
               ("NW_Y0", t.NW_Y0, "NW_Y0 (NWell bottom)", "#3d7ab8"),
               ("PSD_Y0", t.PSD_Y0, "PSD_Y0 (pSD bottom)", "#7b61c9"),
               ("PSD_Y1", t.PSD_Y1, "PSD_Y1 (pSD top)", "#7b61c9")]
    if t.NW_Y1 != t.HEIGHT:
        lv.append(("NW_Y1", t.NW_Y1, "NW_Y1 (NWell top)", "#3d7ab8"))
    if t.FRAME_TIES:
        lv += [("SUB_TIE_ACT", t.SUB_TIE_ACT[1],
                f"substrate tie Activ top (pSD to {_u(t.SUB_TIE_PSD[1])})", "#1b5e20"),
               ("NW_TIE_ACT", t.NW_TIE_ACT[0],
                f"NWell tie Activ bottom (to {_u(t.NW_TIE_ACT[1])})", "#1b5e20")]
    return sorted(lv, key=lambda e: e[1])


def _draw_ordinates(s: _Sheet):
    """Right: ordinate dimensions, every level's y from VSS (y = 0); crowded
    labels are spread apart with a leader to their level."""
    ax, xo, W = s.ax, s.xo, s.W
    lv = _levels(s.t)
    top = lv[-1][1]
    ax.plot([xo, xo], [0, top], color="#333333", lw=1, zorder=3)
    for (key, y, name, c), yt in zip(lv, _spread([e[1] for e in lv], 0.14)):
        s.ext(y, W, xo + 0.06)
        ax.plot([xo], [y], marker="o" if y == 0 else "<", ms=4, color="#333333",
                zorder=4)
        text = f"0  {name}" if y == 0 else f"{_u(y)}  {name}"
        if abs(yt - y) > 1e-9:
            ax.plot([xo + 0.06, xo + 0.1], [y, yt], color="#999999", lw=0.6)
        ax.text(xo + 0.12, yt, text, ha="left", va="center", fontsize=8, color=c)
        s.labels[key] = text
    ax.text(xo, max(s.H + s.ri, top) + 0.1, "y (um)", ha="center", va="bottom", fontsize=8)


def _draw_widths(s: _Sheet) -> float:
    """Left: rail, device-row and bias widths, the bias pitch (and the track
    pitch where the grid is drawn).  Returns the leftmost column's x."""
    t, xl, ri, bw2 = s.t, s.xl, s.ri, s.bw2
    for yc in (0.0, s.H):
        s.ext(yc - ri, xl - 0.06, 0)
        s.ext(yc + ri, xl - 0.06, 0)
        s.vdim("RAIL_W", xl, yc - ri, yc + ri, f"RAIL_W {_u(t.RAIL_W)}\n(±{_u(ri)} about edge)")
    for y0, y1 in ((t.N_BOT_MIN, t.N_TOP), (t.P_BOT, t.P_TOP_MAX)):
        s.ext(y0, xl - 0.06, 0)
        s.ext(y1, xl - 0.06, 0)
    s.vdim("WN_MAX", xl, t.N_BOT_MIN, t.N_TOP, f"WN_MAX {_u(t.WN_MAX)}", color="#3a8a32")
    s.vdim("WP_MAX", xl, t.P_BOT, t.P_TOP_MAX, f"WP_MAX {_u(t.WP_MAX)}", color="#b07a10")
    # bias: width on VBN (own column, clear of WN_MAX), pitch further out
    xb = xl - 0.3
    s.ext(t.LN - bw2, xb - 0.06, 0)
    s.ext(t.LN + bw2, xb - 0.06, 0)
    s.vdim("BIAS_W", xb, t.LN - bw2, t.LN + bw2, f"BIAS_W {_u(t.BIAS_W)}", color="#7a1c5f")
    xp = xl - 1.4
    s.ext(t.LN, xp - 0.06, xb - 0.75)
    s.ext(t.LP, xp - 0.06, 0)
    s.vdim("BIAS_PITCH", xp, t.LN, t.LP, f"BIAS_PITCH\n{_u(round(t.LP - t.LN, 3))}",
           color="#7a1c5f")
    if t.FRAME_TIES:  # one track pitch, on the bias column above the VBP track
        y0 = round(t.LP + 2 * t.TRACK_H, 3)
        s.ext(y0, xb - 0.06, 0)
        s.ext(y0 + t.TRACK_H, xb - 0.06, 0)
        s.vdim("TRACK_H", xb, y0, y0 + t.TRACK_H, f"TRACK_H {_u(t.TRACK_H)}", color="#555555")
    return xp


def _draw_overhangs(s: _Sheet) -> float:
    """Top left: NWell and pSD overhang past the cell's side edge.  Returns
    the highest y drawn."""
    t, ax = s.t, s.ax
    y = max(s.H + s.ri, t.NW_Y1)
    for key, out, y_from, c in (("NW_OUT", t.NW_OUT, t.NW_Y1, "#3d7ab8"),
                                ("PSD_OUT", t.PSD_OUT, t.PSD_Y1, "#7b61c9")):
        if not out:
            continue
        y += 0.2
        for x in (-out, 0.0):
            ax.plot([x, x], [y_from, y + 0.05], color="#999999", lw=0.6, zorder=0.5)
        s.hdim_out(key, y, -out, 0.0, f"{key} {_u(out)}", color=c)
    return y


def _draw_sites(s: _Sheet) -> float:
    """Bottom: site width and cell width.  Returns the lowest dimension's y."""
    t, ax, W = s.t, s.ax, s.W
    yb = -s.ri - 0.2
    for k in range(s.sites + 1):
        ax.plot([k * t.SITE_W] * 2, [-s.ri, yb - 0.45], color="#999999", lw=0.6)
    s.hdim("SITE_W", yb, 0, t.SITE_W, f"SITE_W {_u(t.SITE_W)}")
    s.hdim("CELL_W", yb - 0.4, 0, W, f"{s.sites} x SITE_W = {_u(W)}")
    return yb


def render_template_png(out_png, sites: int = 4, dpi: int = 150, *,
                        t: T.Template = T.V1, labels: dict | None = None) -> Path:
    """Dimensioned drawing of template ``t``, ``sites`` sites wide.

    Every number comes from ``t``.  If ``labels`` is a dict, it receives
    every dimension label drawn (name -> text, e.g. ``"WN_MAX"``)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_png = Path(out_png)
    fig, ax = plt.subplots(figsize=(10, 9))
    ax.set_aspect("equal")
    s = _Sheet(ax, t, sites)
    _draw_layers(s)
    _draw_ordinates(s)
    xp = _draw_widths(s)
    y_top = _draw_overhangs(s)
    yb = _draw_sites(s)

    ax.set_xlim(xp - 0.9, s.xo + 2.6)
    ax.set_ylim(yb - 0.8, y_top + 0.55)
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"creeptune template — site {t.SITE}, {sites}-site example "
                 f"(all dimensions in um)", fontsize=11)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4,
              fontsize=8, frameon=False)
    fig.tight_layout()
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=dpi, facecolor="white")
    plt.close(fig)
    if labels is not None:
        labels.update(s.labels)
    return out_png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m creeptune.render",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    ap.add_argument("--out", type=Path, default=Path("build/reports/png"))
    ap.add_argument("--width", type=int, default=800, help="cell PNG width (px)")
    ap.add_argument("--docs", type=Path, nargs="?", const=DOCS, default=None,
                    metavar="DIR", help="write only the template pictures for the "
                    f"README: DIR/{DOCS_PNG['v1']} (v1), DIR/{DOCS_PNG['v2']} (v2); "
                    f"DIR defaults to {DOCS}")
    a = ap.parse_args(argv)
    if a.docs is not None:
        for name, png in DOCS_PNG.items():
            print(render_template_png(a.docs / png, t=T.TEMPLATES[name]))
        return 0
    a.out.mkdir(parents=True, exist_ok=True)
    gds_files = sorted(a.gds_dir.glob("*.gds"))
    if not gds_files:
        print(f"warning: no .gds in {a.gds_dir}", file=sys.stderr)
    for g in gds_files:
        p = render_cell_png(g, g.stem, a.out / f"{g.stem}.png", a.width)
        print(p)
    print(render_template_png(a.out / "template.png"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
