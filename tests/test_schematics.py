"""Schematics and netlist export (run under the hdl21 venv).

    PYTHONPATH=. /tmp/venvtest/nl/bin/python -m unittest discover -s tests -p "test_schematics.py" -v

(plain unittest, so pytest also collects it).
"""
from __future__ import annotations

import dataclasses
import io
import re
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

from creeptune.cells import all_cells, get_cell
from creeptune.netlist_export import cdl_text, export_all, main, spice_text
from creeptune.schematics import NetlistError, schematic

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Expected device table per family: name -> (model, d, g, s, b, w-param, l-param)
EXPECTED = {
    "csinv": {
        "MN1": ("sg13_lv_nmos", "ZN", "A", "n1", "VSS", "wn", "l"),
        "MNS1": ("sg13_lv_nmos", "n1", "VBN", "VSS", "VSS", "wns", "ls"),
        "MP1": ("sg13_lv_pmos", "ZN", "A", "p1", "VDD", "wp", "l"),
        "MPS1": ("sg13_lv_pmos", "p1", "VBP", "VDD", "VDD", "wps", "ls"),
        "MN2": ("sg13_lv_nmos", "Z", "AN", "n2", "VSS", "wn", "l"),
        "MNS2": ("sg13_lv_nmos", "n2", "VBN", "VSS", "VSS", "wns", "ls"),
        "MP2": ("sg13_lv_pmos", "Z", "AN", "p2", "VDD", "wp", "l"),
        "MPS2": ("sg13_lv_pmos", "p2", "VBP", "VDD", "VDD", "wps", "ls"),
    },
    "ct_tieh": {
        "MN": ("sg13_lv_nmos", "x", "x", "VSS", "VSS", "wn", "l"),
        "MP": ("sg13_lv_pmos", "Z", "x", "VDD", "VDD", "wp", "l"),
    },
    "ct_tiel": {
        "MP": ("sg13_lv_pmos", "y", "y", "VDD", "VDD", "wp", "l"),
        "MN": ("sg13_lv_nmos", "Z", "y", "VSS", "VSS", "wn", "l"),
    },
    "tap": {},
    "fill": {},
}


L_MIN = 0.13  # Gat.a: the length of the input inverters (holdfix, se2diff, diff2se)


def _stacks(tag, inp, out, node, k):
    """k parallel starved stacks inp -> out, inner nodes <node>n<f> / <node>p<f>."""
    e = {}
    for f in range(k):
        e[f"MN{tag}_{f}"] = ("sg13_lv_nmos", out, inp, f"{node}n{f}", "VSS", "wn", "l")
        e[f"MNS{tag}_{f}"] = ("sg13_lv_nmos", f"{node}n{f}", "VBN", "VSS", "VSS", "wns", "ls")
        e[f"MP{tag}_{f}"] = ("sg13_lv_pmos", out, inp, f"{node}p{f}", "VDD", "wp", "l")
        e[f"MPS{tag}_{f}"] = ("sg13_lv_pmos", f"{node}p{f}", "VBP", "VDD", "VDD", "wps", "ls")
    return e


def _inv(tag, inp, out, k, wn, wp, l):
    e = {}
    for f in range(k):
        e[f"MN{tag}_{f}"] = ("sg13_lv_nmos", out, inp, "VSS", "VSS", wn, l)
        e[f"MP{tag}_{f}"] = ("sg13_lv_pmos", out, inp, "VDD", "VDD", wp, l)
    return e


def _tg(tag, src, dst, code, nbits, bit0=0):
    """TG path src -> dst for select code: per bit (MSB first) an nMOS and a
    pMOS in series on their own chains; nMOS on S<b> if the code's bit is 1
    else on S<b>B, pMOS on the other one (bits named from S<bit0>)."""
    e = {}
    an = ap = src
    for b in reversed(range(nbits)):
        one = (code >> b) & 1
        s_ = f"S{bit0 + b}"
        gn, gp = (s_, f"{s_}B") if one else (f"{s_}B", s_)
        bn = dst if b == 0 else f"{tag}n{b}"
        bp = dst if b == 0 else f"{tag}p{b}"
        e[f"MN{tag}b{b}"] = ("sg13_lv_nmos", bn, gn, an, "VSS", "wn", "l")
        e[f"MP{tag}b{b}"] = ("sg13_lv_pmos", bp, gp, ap, "VDD", "wp", "l")
        an, ap = bn, bp
    return e


def _pdl_section(tag, src, dst, taps, nb, bit0):
    """Starved chain src -> .., tap k after taps[k] stages -> TG path of code
    k -> <tag>Y -> two inverters -> dst (instances upper-case tagged)."""
    T_ = tag.upper()
    e, prev, done = {}, src, 0
    for k, n in enumerate(taps):
        for j in range(1, n - done + 1):
            e.update(_stacks(f"{T_}C{k}_{j}", prev, f"{tag}c{k}_{j}", f"{tag}c{k}_{j}", 1))
            prev = f"{tag}c{k}_{j}"
        done = n
        e.update({kk: (m, d, g, s_, b, w.replace("wn", "wnt").replace("wp", "wpt"), "lt")
                  for kk, (m, d, g, s_, b, w, _) in
                  _tg(f"{T_}K{k}", prev, f"{tag}Y", k, nb, bit0).items()})
    e.update(_inv(f"{T_}O1", f"{tag}Y", f"{tag}yb", 1, "wno", "wpo", "lo"))
    e.update(_inv(f"{T_}O2", f"{tag}yb", dst, 1, "wno", "wpo", "lo"))
    return e


def _family_table(cell):
    p, f = cell.params, cell.family
    if f == "tgmux":
        n = int(p["n"])
        e = {}
        if n == 8:  # two 4:1 groups (S0, S1) onto YA / YB, a 2:1 on S2 (0: YA)
            for out, sfx in (("Z", ""), ("ZN", "N")):
                for g, y in enumerate(("YA", "YB")):
                    for k in range(4):
                        e.update(_tg(f"{out}{4 * g + k}", f"D{4 * g + k}{sfx}", y + sfx, k, 2))
                    e.update(_tg(f"{out}F{g}", y + sfx, out, g, 1, bit0=2))
            return e
        for out, sfx in (("Z", ""), ("ZN", "N")):
            for k in range(n):
                e.update(_tg(f"{out}{k}", f"D{k}{sfx}", out, k, n.bit_length() - 1))
        return e
    if f == "pdl":
        nb, step = int(p["bits"]), int(p["step"])
        fine = [(k + 1) * step for k in range(4)]
        if nb == 2:
            return _pdl_section("", "A", "Z", fine, 2, 0)
        # three bits: the 2-bit line to F, then a 1-bit coarse line (S2) to Z
        return {**_pdl_section("f", "A", "F", fine, 2, 0),
                **_pdl_section("q", "F", "Z", [step, step + int(p["coarse"])], 1, 2)}
    if f == "csinv" and p.get("fingers", 1) > 1:
        k = int(p["fingers"])
        return {**_stacks("1", "A", "ZN", "h1", k), **_stacks("2", "AN", "Z", "h2", k)}
    if f == "c2mos":
        e = {}
        for k, inp, out in ((1, "A", "ZN"), (2, "AN", "Z")):
            e[f"MN{k}"] = ("sg13_lv_nmos", out, inp, f"n{k}", "VSS", "wn", "l")
            e[f"MNC{k}"] = ("sg13_lv_nmos", f"n{k}", "CLK", "VSS", "VSS", "wnc", "lc")
            e[f"MP{k}"] = ("sg13_lv_pmos", out, inp, f"p{k}", "VDD", "wp", "l")
            e[f"MPC{k}"] = ("sg13_lv_pmos", f"p{k}", "CLKB", "VDD", "VDD", "wpc", "lc")
        return e
    if f == "holdfix":
        m, k = int(p["stages"]), int(p["fingers"])
        e = _inv("I", "A", "AN", 1, "wni", "wpi", L_MIN)
        for chain, first in (("p", "A"), ("q", "AN")):
            prev = first
            for j in range(1, m + 1):
                e.update(_stacks(f"{chain.upper()}{j}", prev, f"{chain}{j}", f"{chain}{j}", k))
                prev = f"{chain}{j}"
        last = f"p{m}" if m % 2 == 1 else f"q{m}"  # an even number of inversions to Z
        e.update(_inv("O", last, "Z", int(p["fo"]), "wno", "wpo", "lo"))
        return e
    if f == "quietdly":  # input stage (starved when wns is given), weak output
        e = {"MNO_0": ("sg13_lv_nmos", "Z", "N1", "VSS", "VSS", "wno", "lo"),
             "MPO_0": ("sg13_lv_pmos", "Z", "N1", "VDD", "VDD", "wpo", "lpo")}
        if "wns" in p:
            e.update({"MNI_0": ("sg13_lv_nmos", "N1", "A", "in0", "VSS", "wn", "l"),
                      "MNSI_0": ("sg13_lv_nmos", "in0", "VBN", "VSS", "VSS", "wns", "ls"),
                      "MPI_0": ("sg13_lv_pmos", "N1", "A", "ip0", "VDD", "wp", "lp"),
                      "MPSI_0": ("sg13_lv_pmos", "ip0", "VBP", "VDD", "VDD", "wps", "ls")})
        else:
            e.update({"MNI_0": ("sg13_lv_nmos", "N1", "A", "VSS", "VSS", "wn", "l"),
                      "MPI_0": ("sg13_lv_pmos", "N1", "A", "VDD", "VDD", "wp", "lp")})
        return e
    if f == "se2diff":
        fo = int(p["fo"])
        return {**_inv("I", "A", "X", 1, "wni", "wpi", L_MIN),
                **_inv("Z", "X", "Z", fo, "wno", "wpo", "lo"),
                **_inv("ZN", "A", "ZN", fo, "wno", "wpo", "lo")}
    if f == "diff2se":
        return {**_inv("A", "A", "XN", 1, "wni", "wpi", L_MIN),
                **_inv("AN", "AN", "X", 1, "wni", "wpi", L_MIN),
                **_inv("Z", "XN", "Z", int(p["fo"]), "wno", "wpo", "lo")}
    return None


def expected(cell):
    return EXPECTED.get(cell.name) or _family_table(cell) or EXPECTED.get(cell.family)


def size(cell, key):
    """A size param (um) by name, or a fixed value."""
    return cell.params[key] if isinstance(key, str) else key


def um(text: str) -> float:
    m = re.fullmatch(r"([0-9.]+)u", text)
    assert m, f"value {text!r} is not in um"
    return float(m.group(1))


def parse(text: str):
    """-> (subckt header tokens, {instance: (tokens, params)}, all non-comment lines)."""
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    head = lines[0].split()
    devs = {}
    for ln in lines[1:-1]:
        t = ln.split()
        devs[t[0]] = ([x for x in t if "=" not in x], dict(x.split("=", 1) for x in t if "=" in x))
    return head, devs, lines


class TestSchematics(unittest.TestCase):
    def setUp(self):
        self.cells = all_cells()

    def test_modules_named_and_ported_like_cells(self):
        for cell in self.cells.values():
            for flavour in ("cdl", "spice"):
                m = schematic(cell, flavour)
                self.assertEqual(m.name, cell.name)
                self.assertEqual(list(m.ports), [p.name for p in cell.pins])
                self.assertEqual(len(m.instances), len(expected(cell)), cell.name)

    def test_every_cell_exports(self):
        with tempfile.TemporaryDirectory() as d:
            names = export_all(Path(d))
            self.assertEqual(names, sorted(self.cells))
            for n in names:
                for sub, ext in (("cdl", "cdl"), ("spice", "spice")):
                    f = Path(d) / sub / f"{n}.{ext}"
                    self.assertTrue(f.is_file(), f)
                    head, _, lines = parse(f.read_text())
                    self.assertEqual(head, [".SUBCKT", n] + [p.name for p in self.cells[n].pins])
                    self.assertEqual(lines[-1], ".ENDS")
                    self.assertEqual(sum(ln.upper().startswith(".SUBCKT") for ln in lines), 1)

    def test_cdl_devices(self):
        for cell in self.cells.values():
            _, devs, _ = parse(cdl_text(cell))
            exp = expected(cell)
            self.assertEqual(set(devs), set(exp), cell.name)
            for name, (model, d, g, s, b, wk, lk) in exp.items():
                toks, par = devs[name]
                self.assertTrue(name.startswith("M"))
                self.assertEqual(toks[1:], [d, g, s, b, model], f"{cell.name} {name}")
                self.assertIn(toks[-1], MODELS)
                self.assertAlmostEqual(um(par["W"]), size(cell, wk), places=6)
                self.assertAlmostEqual(um(par["L"]), size(cell, lk), places=6)
                self.assertEqual(par.get("m", "1"), "1")

    def test_spice_devices(self):
        for cell in self.cells.values():
            _, devs, lines = parse(spice_text(cell))
            exp = expected(cell)
            self.assertEqual(set(devs), {"X" + n for n in exp}, cell.name)
            self.assertFalse(any(ln[0] in "mM" for ln in lines[1:-1]))
            for name, (model, d, g, s, b, wk, lk) in exp.items():
                toks, par = devs["X" + name]
                self.assertEqual(toks[1:], [d, g, s, b, model])
                self.assertAlmostEqual(um(par["w"]), size(cell, wk), places=6)
                self.assertAlmostEqual(um(par["l"]), size(cell, lk), places=6)

    def test_deterministic(self):
        for cell in self.cells.values():
            self.assertEqual(cdl_text(cell).encode(), cdl_text(cell).encode())
            self.assertEqual(spice_text(cell).encode(), spice_text(cell).encode())
        with tempfile.TemporaryDirectory() as d1, tempfile.TemporaryDirectory() as d2:
            export_all(Path(d1))
            export_all(Path(d2))
            for f in sorted(Path(d1).rglob("*.*")):
                self.assertEqual(f.read_bytes(), (Path(d2) / f.relative_to(d1)).read_bytes(), f)

    def test_fingers_and_float_noise(self):
        c = get_cell("ct_tieh")
        c = dataclasses.replace(c, params={**c.params, "wn": 0.1 + 0.2, "m": 2, "nf": 2})
        _, devs, _ = parse(cdl_text(c))
        self.assertEqual(devs["MN"][1]["W"], "0.3u")
        self.assertEqual(devs["MN"][1]["m"], "2")
        self.assertEqual(devs["MN"][1]["ng"], "2")


class TestMalformed(unittest.TestCase):
    def assertNetlistError(self, cell, *words):
        with self.assertRaises(NetlistError) as cm:
            cdl_text(cell)
        msg = str(cm.exception)
        for w in (cell.name, "netlist") + words:
            self.assertIn(w, msg)
        self.assertEqual(cm.exception.cell, cell.name)
        self.assertEqual(cm.exception.step, "netlist")

    def test_unknown_family(self):
        c = dataclasses.replace(get_cell("ct_csinv_x1"), name="ct_bogus", family="nosuch")
        self.assertNetlistError(c, "nosuch")

    def test_missing_param(self):
        c = get_cell("ct_csinv_x1")
        c = dataclasses.replace(c, params={k: v for k, v in c.params.items() if k != "wns"})
        self.assertNetlistError(c, "wns")

    def test_bad_param(self):
        c = get_cell("ct_tiel")
        self.assertNetlistError(dataclasses.replace(c, params={**c.params, "wp": -1.0}), "wp")
        self.assertNetlistError(dataclasses.replace(c, params={**c.params, "m": 1.5}), "m")

    def test_cli_unknown_cell(self):
        err = io.StringIO()
        with tempfile.TemporaryDirectory() as d, redirect_stderr(err):
            rc = main(["--cell", "ct_nosuch", "--cdl", f"{d}/x.cdl"])
        self.assertEqual(rc, 1)
        self.assertIn("ct_nosuch", err.getvalue())
        self.assertIn("netlist", err.getvalue())

    def test_cli_single_cell(self):
        with tempfile.TemporaryDirectory() as d:
            rc = main(["--cell", "ct_csinv_x1", "--cdl", f"{d}/a.cdl", "--spice", f"{d}/a.spice"])
            self.assertEqual(rc, 0)
            self.assertEqual(Path(d, "a.cdl").read_text(), cdl_text(get_cell("ct_csinv_x1")))
            self.assertEqual(Path(d, "a.spice").read_text(), spice_text(get_cell("ct_csinv_x1")))


if __name__ == "__main__":
    unittest.main()
