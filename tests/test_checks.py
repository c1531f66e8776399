"""Tests of creeptune.checks on kit cells (kit DRC/LVS and kpex are run for real).

Slow tests (each runs a kit tool, 3-15 s) carry the `slow` marker:
`pytest -m "not slow"` runs only the quick ones.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as kdb  # noqa: E402

from creeptune.checks import (CheckError, kit_env, kit_equal, run,  # noqa: E402
                              run_drc, run_lvs, run_pex)
from creeptune.checks.common import KIT_PYTHON, STDCELL_CDL, STDCELL_GDS  # noqa: E402
from creeptune.checks.pex import KPEX  # noqa: E402

slow = pytest.mark.slow
needs_kit = pytest.mark.skipif(not STDCELL_GDS.is_file() or not Path(KIT_PYTHON).is_file(),
                               reason="IHP SG13G2 kit or /opt/eda python missing")
needs_kpex = pytest.mark.skipif(not KPEX.is_file(), reason="kpex not installed")


def write_kit_cell(name: str, path: Path, trans: kdb.Trans | None = None) -> Path:
    """Copy one kit cell (with its tree) into its own GDS file."""
    src = kdb.Layout()
    src.read(str(STDCELL_GDS))
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell(name)
    top.copy_tree(src.cell(name))
    if trans is not None:
        top.transform(trans)
    out.write(str(path))
    return path


def write_kit_cdl(name: str, path: Path, edit=lambda s: s) -> Path:
    """Slice one .SUBCKT out of the kit CDL (optionally edited)."""
    text = STDCELL_CDL.read_text()
    m = re.search(rf"^\.SUBCKT {name}\s.*?^\.ENDS.*?$", text, re.M | re.S | re.I)
    assert m, name
    path.write_text(edit(m.group(0)) + "\n")
    return path


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    d = tmp_path_factory.mktemp("inv")
    return (write_kit_cell("sg13g2_inv_1", d / "sg13g2_inv_1.gds"),
            write_kit_cdl("sg13g2_inv_1", d / "sg13g2_inv_1.cdl"))


@pytest.fixture(scope="module")
def inv_wrong_w(tmp_path_factory):
    d = tmp_path_factory.mktemp("inv_bad")
    return write_kit_cdl("sg13g2_inv_1", d / "inv_wrong_w.cdl",
                         lambda s: s.replace("w=740.00n", "w=800.00n"))


# --- common -----------------------------------------------------------------

def test_kit_env():
    env = kit_env()
    assert env["PDK"] == "ihp-sg13g2"
    assert env["PDK_ROOT"] == "/opt/pdk"
    assert env["OMP_NUM_THREADS"] == "1"


def test_run_passes_env_and_logs(tmp_path):
    log = tmp_path / "x.log"
    rc = run(["sh", "-c", "echo $PDK; echo err >&2"], "c", "s", 10, tmp_path, log)
    assert rc == 0
    text = log.read_text()
    assert "ihp-sg13g2" in text and "err" in text


def test_run_errors(tmp_path):
    with pytest.raises(CheckError, match=r"^c: s: tool not found") as e:
        run(["/nonexistent/tool"], "c", "s", 10, tmp_path, tmp_path / "a.log")
    assert e.value.cell == "c" and e.value.step == "s"
    with pytest.raises(CheckError, match="timeout"):
        run(["sleep", "10"], "c", "s", 0.5, tmp_path, tmp_path / "b.log")
    with pytest.raises(CheckError, match="exit code 3"):
        run(["sh", "-c", "exit 3"], "c", "s", 10, tmp_path, tmp_path / "c.log")
    assert run(["sh", "-c", "exit 1"], "c", "s", 10, tmp_path, tmp_path / "d.log",
               ok_rc=(0, 1)) == 1


# --- DRC --------------------------------------------------------------------

@slow
@needs_kit
def test_drc_kit_inv_alone_is_clean(inv, tmp_path):
    # measured: kit inv_1 placed alone passes the full deck (extra rules on)
    res = run_drc(inv[0], "sg13g2_inv_1", tmp_path)
    assert res.clean and res.counts == {} and res.lyrdb.is_file()


@slow
@needs_kit
def test_drc_finds_m1_space(tmp_path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("m1gap")
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(kdb.DBox(0, 0, 1, 1))
    top.shapes(m1).insert(kdb.DBox(1.1, 0, 2.1, 1))  # 0.10 apart < M1.b 0.18
    gds = tmp_path / "m1gap.gds"
    ly.write(str(gds))
    res = run_drc(gds, "m1gap", tmp_path / "drc")
    assert not res.clean
    assert res.counts.get("M1.b", 0) >= 1
    assert all("'" not in k for k in res.counts)


@slow
@needs_kit
def test_drc_wrong_top_is_error(inv, tmp_path):
    with pytest.raises(CheckError, match="nosuch: drc"):
        run_drc(inv[0], "nosuch", tmp_path)


# --- LVS --------------------------------------------------------------------

@slow
@needs_kit
def test_lvs_kit_inv_matches(inv, tmp_path):
    res = run_lvs(inv[0], inv[1], "sg13g2_inv_1", tmp_path)
    assert res.match and res.log.is_file()


@slow
@needs_kit
def test_lvs_wrong_w_mismatch(inv, inv_wrong_w, tmp_path):
    res = run_lvs(inv[0], inv_wrong_w, "sg13g2_inv_1", tmp_path)
    assert not res.match


# --- PEX --------------------------------------------------------------------

@slow
@needs_kit
@needs_kpex
def test_pex_kit_inv(inv, tmp_path):
    net = run_pex(inv[0], inv[1], "sg13g2_inv_1", tmp_path)
    text = net.read_text()
    assert net.name == "sg13g2_inv_1_k25d_pex_netlist.spice"
    assert re.search(r"^\.subckt\s+sg13g2_inv_1\b", text, re.M | re.I)
    assert "Cext" in text and "sg13_lv_nmos" in text


@slow
@needs_kit
@needs_kpex
def test_pex_lvs_mismatch_is_error(inv, inv_wrong_w, tmp_path):
    # kpex itself exits 0 and writes a netlist here; the wrapper must refuse
    with pytest.raises(CheckError, match="netlists don't match"):
        run_pex(inv[0], inv_wrong_w, "sg13g2_inv_1", tmp_path)


# --- XOR against the kit ----------------------------------------------------

@needs_kit
def test_kit_equal_self_and_mirrored(tmp_path):
    gds = write_kit_cell("sg13g2_nand2_1", tmp_path / "n.gds")
    assert "sg13g2_nand2_1" in kit_equal(gds, "sg13g2_nand2_1")
    for t in (kdb.Trans(kdb.Trans.M0, 0, 0), kdb.Trans(kdb.Trans.M90, 5000, 300),
              kdb.Trans(kdb.Trans.R180, 0, 0)):
        gm = write_kit_cell("sg13g2_nand2_1", tmp_path / "nm.gds", t)
        assert "sg13g2_nand2_1" in kit_equal(gm, "sg13g2_nand2_1")


@needs_kit
def test_kit_equal_other_cell_differs(tmp_path):
    gds = write_kit_cell("sg13g2_inv_1", tmp_path / "i.gds")
    found = kit_equal(gds, "sg13g2_inv_1")
    assert "sg13g2_inv_1" in found and "sg13g2_nand2_1" not in found
    # one Metal1 box added: no longer equal to the kit inverter
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell("sg13g2_inv_1").shapes(ly.layer(8, 0)).insert(kdb.DBox(0.2, 1.5, 0.3, 1.7))
    ly.write(str(gds))
    assert "sg13g2_inv_1" not in kit_equal(gds, "sg13g2_inv_1")


# --- DRC sheets -------------------------------------------------------------

def _nmos(ly: kdb.Layout, name: str, m1_gap: float | None = None, tie: bool = True) -> kdb.Cell:
    """An nMOS (Activ, GatPoly across it), with a substrate tie 5 um away
    (Activ under pSD) unless ``tie`` is False, and two Metal1 boxes
    ``m1_gap`` apart."""
    c = ly.create_cell(name)
    c.shapes(ly.layer(1, 0)).insert(kdb.DBox(0, 0, 1.0, 0.6))
    c.shapes(ly.layer(5, 0)).insert(kdb.DBox(0.4, -0.25, 0.53, 0.85))
    if tie:
        c.shapes(ly.layer(1, 0)).insert(kdb.DBox(5.0, 0, 5.6, 0.6))
        c.shapes(ly.layer(14, 0)).insert(kdb.DBox(4.7, -0.3, 5.9, 0.9))
    if m1_gap is not None:
        m1 = ly.layer(8, 0)
        c.shapes(m1).insert(kdb.DBox(0, 2.0, 1.0, 3.0))
        c.shapes(m1).insert(kdb.DBox(1.0 + m1_gap, 2.0, 2.0 + m1_gap, 3.0))
    return c


@slow
@needs_kit
def test_drc_sheet_attributes_each_marker_to_its_layout(tmp_path):
    """One flat run over a sheet gives each layout its own verdict: Metal1
    0.17 um apart (M1.b 0.18) fails, 0.18 apart passes beside it; a tieless
    nMOS fails latch-up (LU.b) between two tied ones 50 um away, and they
    pass: no layout's tie counts for another."""
    from creeptune.checks.drc import SHEET_GAP, run_drc_sheet
    ly = kdb.Layout()
    ly.dbu = 0.001
    cases = {"inside": _nmos(ly, "inside", 0.18), "past": _nmos(ly, "past", 0.17),
             "tied_a": _nmos(ly, "tied_a"), "untied": _nmos(ly, "untied", tie=False),
             "tied_b": _nmos(ly, "tied_b")}
    gds = tmp_path / "cases.gds"
    ly.write(str(gds))
    assert SHEET_GAP >= 2 * 20.0  # LU.a / LU.b reach 20 um
    res = run_drc_sheet([(n, gds, n) for n in cases], tmp_path / "sheet", "ct_sheet_test")
    assert res["past"].counts.get("M1.b", 0) >= 1
    assert "M1.b" not in res["inside"].counts
    assert any(k.startswith("LU") for k in res["untied"].counts)
    for n in ("inside", "past", "tied_a", "tied_b"):
        assert not any(k.startswith("LU") for k in res[n].counts), (n, res[n].counts)
    # each verdict as the layout's own run gives it
    for n in ("past", "untied", "tied_a"):
        alone = run_drc(gds, n, tmp_path / f"alone_{n}", run_mode="flat")
        assert set(alone.counts) == set(res[n].counts), (n, alone.counts, res[n].counts)
