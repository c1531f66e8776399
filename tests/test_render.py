"""PNG rendering of a cell (klayout.lay, headless) and of the template."""
from __future__ import annotations

import numpy as np
import pytest

pytest.importorskip("klayout.lay")
mpimg = pytest.importorskip("matplotlib.image")

from creeptune.cells import all_cells  # noqa: E402
from creeptune.layout import build_gds  # noqa: E402
from creeptune.render import LYP, main, render_cell_png, render_template_png  # noqa: E402

CELL = "ct_csinv_x1"


def _check_png(path, width=None):
    assert path.is_file() and path.stat().st_size > 0
    img = mpimg.imread(path)
    assert img.ndim == 3 and img.shape[0] > 0
    if width is not None:
        assert img.shape[1] == width
    rgb = img[..., :3].reshape(-1, 3)
    # not a single flat colour, and a fair share of non-background pixels
    assert len(np.unique(rgb, axis=0)) > 10
    bg = rgb[0]
    assert np.mean(np.any(rgb != bg, axis=1)) > 0.05
    return img


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    return build_gds(all_cells()[CELL], out)


@pytest.mark.skipif(not LYP.is_file(), reason="kit .lyp not installed")
def test_render_cell(cell_gds, tmp_path):
    png = render_cell_png(cell_gds, CELL, tmp_path / "cell.png", width_px=400)
    img = _check_png(png, width=400)
    assert img.shape[0] > img.shape[1]  # a cell is taller than wide


def test_render_cell_unknown_top(cell_gds, tmp_path):
    with pytest.raises(KeyError):
        render_cell_png(cell_gds, "no_such_cell", tmp_path / "x.png")


def test_render_template(tmp_path):
    png = render_template_png(tmp_path / "template.png", dpi=60)
    _check_png(png)


@pytest.mark.skipif(not LYP.is_file(), reason="kit .lyp not installed")
def test_cli(cell_gds, tmp_path):
    out = tmp_path / "png"
    assert main(["--gds-dir", str(cell_gds.parent), "--out", str(out),
                 "--width", "200"]) == 0
    assert {p.name for p in out.glob("*.png")} == {f"{CELL}.png", "template.png"}
    _check_png(out / f"{CELL}.png", width=200)


def test_render_template_v2(tmp_path):
    """v2's picture: a PNG, and the dimensions drawn are T.V2's numbers."""
    from creeptune import template as T

    def num(v):
        return f"{v:.3f}".rstrip("0").rstrip(".")

    labels = {}
    png = render_template_png(tmp_path / "template_v2.png", dpi=60, t=T.V2, labels=labels)
    _check_png(png)
    assert labels["WN_MAX"] == f"WN_MAX {num(T.V2.WN_MAX)}"
    assert labels["WP_MAX"] == f"WP_MAX {num(T.V2.WP_MAX)}"
    assert labels["RAIL_W"].startswith(f"RAIL_W {num(T.V2.RAIL_W)}\n")
    assert labels["SITE_W"] == f"SITE_W {num(T.V2.SITE_W)}"
    assert labels["TRACK_H"] == f"TRACK_H {num(T.V2.TRACK_H)}"
    assert labels["NW_OUT"] == f"NW_OUT {num(T.V2.NW_OUT)}"
    assert labels["PSD_OUT"] == f"PSD_OUT {num(T.V2.PSD_OUT)}"
    for key in ("HEIGHT", "LN", "LI", "LP", "NW_Y0", "NW_Y1", "PSD_Y0", "PSD_Y1"):
        assert labels[key].startswith(f"{num(getattr(T.V2, key))}  "), key
    assert T.V2.WN_MAX != T.V1.WN_MAX and T.V2.HEIGHT != T.V1.HEIGHT  # not v1's numbers
    # v1 draws none of the kit frame's extras
    v1 = {}
    render_template_png(tmp_path / "template.png", dpi=60, labels=v1)
    assert v1["WN_MAX"] == f"WN_MAX {num(T.V1.WN_MAX)}"
    assert not {"TRACK_H", "NW_OUT", "PSD_OUT", "NW_Y0"} & set(v1)
