"""PNG pictures of creeptune cells and of the template.

* :func:`render_cell_png` draws a cell's GDS headlessly with
  ``klayout.lay.LayoutView`` and the kit's layer properties (``sg13g2.lyp``),
  every layer visible (pins and labels included), zoomed to the cell boundary
  plus a small margin.
* :func:`render_template_png` draws a dimensioned picture of the template
  (matplotlib) from the values in :mod:`creeptune.template` only.

CLI::

    python -m creeptune.render --gds-dir build/gds --out build/reports/png

renders every ``*.gds`` in the directory (top cell = file stem) and the
template to ``<out>/template.png``.  Outputs belong under ``build/``.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import template as T
from .kit import KIT, LAYERS

LYP = KIT / "libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 0.08  # fraction of the larger boundary side added on every edge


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


def render_template_png(out_png, sites: int = 4, dpi: int = 150) -> Path:
    """Dimensioned drawing of the template, ``sites`` sites wide."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    out_png = Path(out_png)
    W = round(sites * T.SITE_W, 3)
    H = T.HEIGHT
    ri = T.RAIL_IN
    bw2 = T.BIAS_W / 2

    fig, ax = plt.subplots(figsize=(10, 9))
    ax.set_aspect("equal")

    # wells / implants (top part)
    ax.add_patch(Rectangle((0, T.WELL_Y), W, H - T.WELL_Y, fc="#d9ecff",
                           ec="#6a9fd4", lw=1, hatch="//", alpha=0.6,
                           label="NWell + pSD"))
    # device Activ bands (nMOS below N_TOP, pMOS above P_BOT)
    ax.add_patch(Rectangle((0, T.N_BOT_MIN), W, T.WN_MAX, fc="#b7e4b0",
                           ec="#3a8a32", lw=1, alpha=0.8, label="nMOS Activ (max)"))
    ax.add_patch(Rectangle((0, T.P_BOT), W, T.WP_MAX, fc="#f3d9a0",
                           ec="#b07a10", lw=1, alpha=0.8, label="pMOS Activ (max)"))
    # Metal1 rails, centred on the edges, clipped to the cell
    for y, name in ((0.0, "VSS"), (H, "VDD")):
        ax.add_patch(Rectangle((0, y - ri), W, T.RAIL_W, fc="#4f6fd0", ec="#1e3a8a",
                               lw=1, alpha=0.85,
                               label="Metal1 rails" if name == "VSS" else None))
        ax.text(W / 2, y, f"{name} (Metal1)", ha="center", va="center",
                color="white", fontsize=10, weight="bold", zorder=5)
    # bias tracks (layer from the template)
    for name, y in T.BIAS_TRACKS.items():
        ax.add_patch(Rectangle((0, y - bw2), W, T.BIAS_W, fc="#c04a9e", ec="#7a1c5f",
                               lw=1, alpha=0.9,
                               label=f"{T.BIAS_LAYER} bias tracks" if name == "VBN" else None))
        ax.text(W / 2, y, f"{name} ({T.BIAS_LAYER})", ha="center", va="center",
                color="white", fontsize=8, weight="bold", zorder=5)
    # input pin level LI
    ax.plot([0, W], [T.LI, T.LI], ls="--", color="#d62728", lw=1.4,
            label="LI input pin level")
    # site grid
    for k in range(1, sites):
        ax.plot([k * T.SITE_W] * 2, [0, H], ls=":", color="#888888", lw=0.8)
    # cell outline (prBoundary)
    ax.add_patch(Rectangle((0, 0), W, H, fill=False, ec="black", lw=2,
                           label="cell boundary"))

    def u(v):
        return f"{v:.3f}".rstrip("0").rstrip(".")

    def arrow(x0, y0, x1, y1, color, style="<|-|>"):
        ax.annotate("", xy=(x1, y1), xytext=(x0, y0), zorder=4,
                    arrowprops=dict(arrowstyle=style, color=color, lw=1,
                                    shrinkA=0, shrinkB=0, mutation_scale=8))

    def vdim(x, y0, y1, text, color="black"):
        """Vertical dimension at x from y0 to y1, label to the left.

        Spans too short for two heads get outside arrows pointing in."""
        if y1 - y0 < 0.3:
            arrow(x, y0 - 0.18, x, y0, color, "-|>")
            arrow(x, y1 + 0.18, x, y1, color, "-|>")
        else:
            arrow(x, y0, x, y1, color)
        ax.text(x - 0.06, (y0 + y1) / 2, text, ha="right", va="center",
                fontsize=8, color=color, zorder=5,
                bbox=dict(fc="white", ec="none", pad=0.5))

    def hdim(y, x0, x1, text, color="black"):
        arrow(x0, y, x1, y, color)
        ax.text((x0 + x1) / 2, y - 0.05, text, ha="center", va="top",
                fontsize=8, color=color)

    def ext(y, x0, x1):
        """Extension line (thin, grey) at height y."""
        ax.plot([x0, x1], [y, y], color="#999999", lw=0.6, zorder=0.5)

    # ---- right: ordinate dimensions, every level's y from VSS (y = 0) ----
    xo = W + 0.35  # ordinate axis
    levels = [
        (0.0, "0  VSS rail centre (y origin)", "black"),
        (T.N_BOT_MIN, "N_BOT_MIN (lowest nMOS Activ)", "#3a8a32"),
        (T.N_TOP, "N_TOP (nMOS Activ top)", "#3a8a32"),
        (T.LN, "VBN track / level LN", "#7a1c5f"),
        (T.LI, "LI input pins; NWell/pSD edge", "#d62728"),
        (T.LP, "VBP track / level LP", "#7a1c5f"),
        (T.P_BOT, "P_BOT (pMOS Activ bottom)", "#b07a10"),
        (T.P_TOP_MAX, "P_TOP_MAX (highest pMOS Activ)", "#b07a10"),
        (H, "HEIGHT, VDD rail centre", "black"),
    ]
    ax.plot([xo, xo], [0, H], color="#333333", lw=1, zorder=3)
    for y, name, c in levels:
        ext(y, W, xo + 0.06)
        ax.plot([xo], [y], marker="o" if y == 0 else "<", ms=4, color="#333333",
                zorder=4)
        text = name if y == 0 else f"{u(y)}  {name}"
        ax.text(xo + 0.12, y, text, ha="left", va="center", fontsize=8, color=c)
    ax.text(xo, H + ri + 0.1, "y (um)", ha="center", va="bottom", fontsize=8)

    # ---- left: widths ----
    xl = -0.2
    for yc in (0.0, H):
        ext(yc - ri, xl - 0.06, 0)
        ext(yc + ri, xl - 0.06, 0)
        vdim(xl, yc - ri, yc + ri, f"RAIL_W {u(T.RAIL_W)}\n(±{u(ri)} about edge)")
    for y0, y1 in ((T.N_BOT_MIN, T.N_TOP), (T.P_BOT, T.P_TOP_MAX)):
        ext(y0, xl - 0.06, 0)
        ext(y1, xl - 0.06, 0)
    vdim(xl, T.N_BOT_MIN, T.N_TOP, f"WN_MAX {u(T.WN_MAX)}", color="#3a8a32")
    vdim(xl, T.P_BOT, T.P_TOP_MAX, f"WP_MAX {u(T.WP_MAX)}", color="#b07a10")
    # bias: width on VBN (own column, clear of WN_MAX), pitch further out
    xb = xl - 0.3
    ext(T.LN - bw2, xb - 0.06, 0)
    ext(T.LN + bw2, xb - 0.06, 0)
    vdim(xb, T.LN - bw2, T.LN + bw2, f"BIAS_W {u(T.BIAS_W)}", color="#7a1c5f")
    xp = xl - 1.4
    ext(T.LN, xp - 0.06, xb - 0.75)
    ext(T.LP, xp - 0.06, 0)
    vdim(xp, T.LN, T.LP, f"BIAS_PITCH\n{u(T.BIAS_PITCH)}", color="#7a1c5f")

    # ---- bottom: site width and cell width ----
    yb = -ri - 0.2
    for k in range(sites + 1):
        ax.plot([k * T.SITE_W] * 2, [-ri, yb - 0.45], color="#999999", lw=0.6)
    hdim(yb, 0, T.SITE_W, f"SITE_W {u(T.SITE_W)}")
    hdim(yb - 0.4, 0, W, f"{sites} x SITE_W = {u(W)}")

    ax.set_xlim(xp - 0.9, xo + 2.6)
    ax.set_ylim(yb - 0.8, H + ri + 0.55)
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"creeptune template — site {T.SITE}, {sites}-site example "
                 f"(all dimensions in um)", fontsize=11)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4,
              fontsize=8, frameon=False)
    fig.tight_layout()
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=dpi, facecolor="white")
    plt.close(fig)
    return out_png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m creeptune.render",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    ap.add_argument("--out", type=Path, default=Path("build/reports/png"))
    ap.add_argument("--width", type=int, default=800, help="cell PNG width (px)")
    a = ap.parse_args(argv)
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
