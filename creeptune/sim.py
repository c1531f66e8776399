"""ngspice benches for creeptune cells (IHP SG13G2, ngspice 45 + kit PSP models).

Every bench writes a deck into a caller-given work folder (under ``build/`` or a
tmp folder), copies the kit ``.spiceinit`` beside it, runs ``ngspice -b`` there
with ``PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1`` and reads the results
from ``wrdata`` text files (never from .raw).  Any failure of the simulator
(missing binary, non-zero exit, timeout, fatal message in the log, missing or
empty data) raises :class:`SimError`; nothing passes silently.

Pins are mapped by NAME: the instance line follows the port order of the
``.SUBCKT`` line of the netlist under test (kit, kpex and Magic netlists order
ports differently), and every port must be a pin of the :class:`Cell` and back.

Benches:

* :func:`logic_check` - static logic over all 2^n input vectors (DC operating
  point per vector; a cell of more than 14 inputs: :func:`logic_vectors`),
  each output within 10 % of VDD of the expected rail.
* :func:`dc_tie_check` - tie output within 5 % of VDD of its rail.
* :func:`leakage_check` - VDD supply current with every pin at DC; pass < 1 nA.
* :func:`delay` - 50 % propagation delay, 20-80 % output transition, energy
  from VDD per edge, peak |I| on VDD and VSS, max |dI/dt|.
"""
from __future__ import annotations

import functools
import itertools
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from creeptune.cells import Cell

PDK_ROOT = "/opt/pdk"
PDK = "ihp-sg13g2"
KIT = Path(PDK_ROOT) / PDK
MODEL_LIB = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE = "ngspice"

#: corner -> (model section, VDD [V], temperature [C]); the kit Liberty corners.
CORNERS: dict[str, tuple[str, float, float]] = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast": ("mos_ff", 1.32, -40),
}

#: Stated operating bias of the current-starve devices, per corner: both
#: starve devices see |Vgs| = 0.70 V (VBN = 0.70 V, VBP = VDD - 0.70 V).
#: Every bench takes a ``bias`` dict to override (e.g. fully on: VBN=VDD, VBP=0).
BIAS: dict[str, dict[str, float]] = {
    "typ": {"VBN": 0.70, "VBP": 0.50},
    "slow": {"VBN": 0.70, "VBP": 0.38},
    "fast": {"VBN": 0.70, "VBP": 0.62},
}

LOGIC_TOL = 0.10  # fraction of VDD: logic output must be this close to its rail
TIE_TOL = 0.05  # fraction of VDD: tie output must be this close to its rail
LEAK_LIMIT_A = 1e-9  # tap/fill supply leakage limit
DEFAULT_TIMEOUT_S = 600.0

# messages in the ngspice log that mean the run is not to be trusted
_FATAL = re.compile(
    r"Unknown model type|could not find a valid modelname|unknown subckt|"
    r"^\s*Error\b|^\s*ERROR\b|Timestep too small|simulation\(s\) aborted|"
    r"doAnalyses:|Simulation interrupted|no such vector|singular matrix|"
    r"incomplete or empty netlist|^\s*alter:",
    re.IGNORECASE | re.MULTILINE,
)


class SimError(RuntimeError):
    """A bench could not produce trustworthy data (names the cell and step)."""

    op_failed = False  # the run found no operating point (run_deck retries once)

    def __init__(self, cell: str, step: str, msg: str):
        self.cell = cell
        self.step = step
        super().__init__(f"{cell}: {step}: {msg}")


# --------------------------------------------------------------------------- corners
def corner_params(corner: str) -> tuple[str, float, float]:
    """(model section, VDD, temperature) of a corner; ValueError if unknown."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def bias_for(corner: str, bias: dict[str, float] | None = None) -> dict[str, float]:
    corner_params(corner)
    b = dict(BIAS.get(corner, {}))
    if bias:
        b.update(bias)
    return b


# --------------------------------------------------------------------------- runner
def sim_env() -> dict[str, str]:
    env = dict(os.environ)
    env.update(PDK=PDK, PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    return env


# an operating point that none of ngspice's aids (gmin and source stepping,
# the pseudo-transient) found: seen on ct_pdl3_x1 at slow in one CI run out of
# several, with the nodes of the same layout numbered otherwise by kpex
_OP_FAILED = re.compile(r"operating point could not be simulated", re.IGNORECASE)
OP_RETRY_OPTION = ".option noopiter"


def run_deck(deck: str, workdir: Path | str, name: str, *, cell: str, step: str,
             outputs: list[str], timeout: float = DEFAULT_TIMEOUT_S) -> str:
    """Write ``name.sp`` into *workdir*, run ngspice there, return its log.

    Raises SimError when ngspice is missing, exits non-zero, times out, prints a
    fatal message, or any of *outputs* (wrdata files) is missing or has no data.
    A run whose operating point was not found is run once more with
    OP_RETRY_OPTION (straight to gmin stepping: another path to the same
    solution, the tolerances unchanged); if that fails too, SimError.
    """
    try:
        return _run_deck(deck, workdir, name, cell=cell, step=step, outputs=outputs,
                         timeout=timeout)
    except SimError as e:
        if not e.op_failed:
            raise
    first, _, rest = deck.partition("\n")
    return _run_deck(f"{first}\n{OP_RETRY_OPTION}\n{rest}", workdir, f"{name}_opretry",
                     cell=cell, step=step, outputs=outputs, timeout=timeout)


def _run_deck(deck: str, workdir: Path | str, name: str, *, cell: str, step: str,
              outputs: list[str], timeout: float) -> str:
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    init = wd / ".spiceinit"
    if not init.exists() or init.read_bytes() != SPICEINIT.read_bytes():
        shutil.copyfile(SPICEINIT, init)
    deck_path = wd / f"{name}.sp"
    deck_path.write_text(deck)
    for o in outputs:
        (wd / o).unlink(missing_ok=True)
    exe = shutil.which(NGSPICE)
    if exe is None:
        raise SimError(cell, step, f"'{NGSPICE}' not found on PATH")
    try:
        p = subprocess.run([exe, "-b", deck_path.name], cwd=wd, env=sim_env(),
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(cell, step, f"ngspice timed out after {timeout:.0f} s "
                                   f"({deck_path})") from e
    except OSError as e:
        raise SimError(cell, step, f"cannot run ngspice: {e}") from e
    log = (p.stdout or "") + (p.stderr or "")
    (wd / f"{name}.log").write_text(log)
    tail = "\n".join(log.strip().splitlines()[-15:])
    if p.returncode != 0:
        raise SimError(cell, step, f"ngspice exited {p.returncode} ({deck_path}):\n{tail}")
    m = _FATAL.search(log)
    if m:
        e = SimError(cell, step, f"ngspice reported '{m.group(0).strip()}' "
                                 f"({deck_path}):\n{tail}")
        e.op_failed = bool(_OP_FAILED.search(log))
        raise e
    for o in outputs:
        f = wd / o
        if not f.exists() or f.stat().st_size == 0:
            raise SimError(cell, step, f"ngspice wrote no data to {f}:\n{tail}")
    return log


def read_wrdata(path: Path | str, ncols: int, *, cell: str, step: str) -> np.ndarray:
    """Read a ``wrdata`` file written with wr_singlescale + wr_vecnames.

    Returns an array (rows, 1 + ncols): scale column then the vectors in the
    order they were asked for.
    """
    path = Path(path)
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            continue  # header line
    if not rows:
        raise SimError(cell, step, f"no data rows in {path}")
    a = np.array(rows, dtype=float)
    if a.ndim != 2 or a.shape[1] != ncols + 1:
        raise SimError(cell, step, f"{path}: expected {ncols + 1} columns, got {a.shape}")
    if not np.all(np.isfinite(a)):
        raise SimError(cell, step, f"{path}: non-finite values")
    return a


# --------------------------------------------------------------------------- netlists
def _logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comments and inline '$'/';' comments."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return out


def subckt_pins(netlist_path: Path | str, cell: str) -> list[str]:
    """Port names of ``.SUBCKT cell`` in *netlist_path*, in port order.

    Case-insensitive on the keyword and the cell name; follows '+' continuations;
    drops parameters (``name=value``, ``params:``).  SimError if absent.
    """
    text = Path(netlist_path).read_text()
    for line in _logical_lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            pins = []
            for t in tok[2:]:
                if t.lower() == "params:" or "=" in t:
                    break
                pins.append(t)
            return pins
    raise SimError(cell, "netlist", f"no .SUBCKT {cell} in {netlist_path}")


def slice_subckt(netlist_path: Path | str, cell: str, rename: str | None = None) -> str:
    """The text of ``.SUBCKT cell ... .ENDS`` (optionally renamed)."""
    lines = Path(netlist_path).read_text().splitlines()
    out, inside = [], False
    for line in lines:
        tok = line.split()
        if not inside and len(tok) >= 2 and tok[0].lower() == ".subckt" \
                and tok[1].lower() == cell.lower():
            inside = True
            if rename:
                line = re.sub(re.escape(tok[1]), rename, line, count=1)
        if inside:
            out.append(line)
            if tok and tok[0].lower().startswith(".ends"):
                return "\n".join(out) + "\n"
    raise SimError(cell, "netlist", f"no complete .SUBCKT {cell} in {netlist_path}")


def _net(pin: str) -> str:
    return pin.lower()


def instance_line(netlist_path: Path | str, cell: Cell, inst: str = "Xdut") -> str:
    """``Xdut <nets in the subckt's port order> cell``, each net named after its pin."""
    ports = subckt_pins(netlist_path, cell.name)
    cell_pins = {p.name.lower(): p.name for p in cell.pins}
    port_set = {p.lower() for p in ports}
    extra = [p for p in ports if p.lower() not in cell_pins]
    missing = [p for lp, p in cell_pins.items() if lp not in port_set]
    if extra or missing or len(port_set) != len(ports):
        raise SimError(cell.name, "netlist",
                       f"port mismatch in {netlist_path}: subckt ports {ports}, "
                       f"cell pins {[p.name for p in cell.pins]}"
                       f" (not in cell: {extra}, not in subckt: {missing})")
    return f"{inst} " + " ".join(_net(cell_pins[p.lower()]) for p in ports) + f" {cell.name}"


# --------------------------------------------------------------------------- Verilog
_TOKEN = re.compile(r"\s*(?:(\d+'[bB][01]|\d+'[hHdD][0-9a-fA-F]+)|([A-Za-z_][A-Za-z0-9_]*)"
                    r"|(~\^|\^~|[~!&|^()])|(\d+))")


@functools.lru_cache(maxsize=4096)
def _tokenize(expr: str) -> tuple[str, ...]:
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise ValueError(f"bad Verilog expression '{expr}' at '{expr[pos:]}'")
        toks.append(m.group(0).strip())
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    return tuple(toks)


def eval_verilog(expr: str, values: dict[str, int]) -> int:
    """Evaluate a 1-bit Verilog expression: ~ ! & ^ ~^ | ( ) 1'b0 1'b1 0 1.

    Precedence as in Verilog: unary, then &, then ^/~^, then |.  Unknown names
    raise ValueError.
    """
    toks = _tokenize(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary() -> int:
        t = peek()
        if t is None:
            raise ValueError(f"unexpected end of '{expr}'")
        if t in ("~", "!"):
            take()
            return 1 - primary()
        if t == "(":
            take()
            v = or_()
            if take_if() != ")":
                raise ValueError(f"missing ')' in '{expr}'")
            return v
        take()
        if "'" in t:
            base, digits = t.split("'")[1][0].lower(), t.split("'")[1][1:]
            v = int(digits, {"b": 2, "h": 16, "d": 10}[base])
            if v not in (0, 1):
                raise ValueError(f"constant {t} is not one bit in '{expr}'")
            return v
        if t.isdigit():
            if int(t) not in (0, 1):
                raise ValueError(f"constant {t} is not one bit in '{expr}'")
            return int(t)
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in values:
                raise ValueError(f"unknown name '{t}' in '{expr}'")
            return 1 if values[t] else 0
        raise ValueError(f"unexpected '{t}' in '{expr}'")

    def take_if():
        return take() if peek() is not None else None

    def and_() -> int:
        v = primary()
        while peek() == "&":
            take()
            v &= primary()
        return v

    def xor_() -> int:
        v = and_()
        while peek() in ("^", "~^", "^~"):
            op = take()
            r = and_()
            v = (v ^ r) if op == "^" else 1 - (v ^ r)
        return v

    def or_() -> int:
        v = xor_()
        while peek() == "|":
            take()
            v |= xor_()
        return v

    v = or_()
    if pos != len(toks):
        raise ValueError(f"trailing '{' '.join(toks[pos:])}' in '{expr}'")
    return v


# --------------------------------------------------------------------------- deck parts
# A cell without bias pins still carries both Metal2 bias tracks: in its
# extracted netlist they are nets joined to the rest by capacitors only, which
# leaves the operating point singular.  In a row they sit on the bias nets by
# abutment; here every node gets RSHUNT to ground (1 TOhm: 1.2 pA at VDD,
# three decades under the 1 nA leakage limit, an RC of ms on a fF node).
RSHUNT_OHM = 1e12


def _header(cell: Cell, corner: str, title: str) -> tuple[list[str], float]:
    section, vdd, temp = corner_params(corner)
    return [f"* creeptune {title}: {cell.name} @ {corner}",
            f".lib {MODEL_LIB} {section}",
            f".temp {temp}",
            f".option rshunt={RSHUNT_OHM:.0e}"], vdd


def _supplies_and_bias(cell: Cell, vdd: float, bias: dict[str, float]) -> list[str]:
    lines = []
    for p in cell.pins:
        if p.use == "power":
            lines.append(f"Vsup_{p.name} {_net(p.name)} 0 DC {vdd}")
        elif p.use == "ground":
            lines.append(f"Vsup_{p.name} {_net(p.name)} 0 DC 0")
        elif p.use == "bias":
            if p.name not in bias:
                raise SimError(cell.name, "bias", f"no bias voltage for pin {p.name}")
            lines.append(f"Vbias_{p.name} {_net(p.name)} 0 DC {bias[p.name]}")
    return lines


def _rail_pins(cell: Cell) -> tuple[str, str]:
    pw = [p.name for p in cell.pins if p.use == "power"]
    gn = [p.name for p in cell.pins if p.use == "ground"]
    if len(pw) != 1 or len(gn) != 1:
        raise SimError(cell.name, "pins", f"need one power and one ground pin, got {pw}, {gn}")
    return pw[0], gn[0]


def _control(body: list[str]) -> list[str]:
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9", *body, "quit", ".endc", ".end"]


def _safe(s: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]", "_", s)


# --------------------------------------------------------------------------- logic
@dataclass
class VectorRow:
    inputs: dict[str, int]
    expected: dict[str, int]
    measured: dict[str, float]  # volts
    ok: dict[str, bool]


@dataclass
class LogicResult:
    cell: str
    corner: str
    vdd: float
    tol: float
    passed: bool
    rows: list[VectorRow]
    runtime_s: float

    def table(self) -> str:
        if not self.rows:
            return "(no vectors)"
        ins = list(self.rows[0].inputs)
        outs = list(self.rows[0].expected)
        head = " ".join(f"{n:>4}" for n in ins) + " | " + " ".join(
            f"{o + ' exp/V':>14}" for o in outs) + " | ok"
        lines = [head]
        for r in self.rows:
            lines.append(" ".join(f"{r.inputs[n]:>4}" for n in ins) + " | " + " ".join(
                f"{r.expected[o]:>4}/{r.measured[o]:8.4f} V" for o in outs)
                + " | " + ("ok" if all(r.ok.values()) else "FAIL"))
        return "\n".join(lines)


def _dc_vectors(netlist, cell: Cell, corner: str, workdir, step: str,
                vectors: list[dict[str, int]], probes: list[str], bias, timeout,
                options: tuple[str, ...] = ()):
    """Operating point per input vector; returns (vdd, [values per vector]).
    ``options``: deck lines after the header (OP_RETRY_OPTION for a redo)."""
    netlist = Path(netlist).resolve()
    hdr, vdd = _header(cell, corner, step)
    lines = hdr + list(options) + [f".include {netlist}"]
    lines += _supplies_and_bias(cell, vdd, bias_for(corner, bias))
    for i in cell.inputs:
        lines.append(f"Vin_{i} {_net(i)} 0 DC 0")
    lines.append(instance_line(netlist, cell))
    name = _safe(f"{cell.name}_{step}_{corner}" + ("_opretry" if options else ""))
    files, body = [], []
    for k, vec in enumerate(vectors):
        for i in cell.inputs:
            body.append(f"alter Vin_{i} dc={vdd if vec.get(i, 0) else 0}")
        body.append("op")
        f = f"{name}_v{k}.txt"
        files.append(f)
        body.append(f"wrdata {f} " + " ".join(probes))
    deck = "\n".join(lines + _control(body)) + "\n"
    run_deck(deck, workdir, name, cell=cell.name, step=step, outputs=files,
             timeout=timeout)
    vals = []
    for f in files:
        a = read_wrdata(Path(workdir) / f, len(probes), cell=cell.name, step=step)
        vals.append(a[-1, 1:])
    return vdd, vals


LOGIC_CHUNK = 128  # DC operating points per ngspice deck in logic_check


EXHAUSTIVE_MAX = 14  # inputs up to which the benches walk all 2^n input states


def input_states(cell: Cell, names, limit: int = EXHAUSTIVE_MAX):
    """Input states over ``names`` (a subset of the signal inputs), in order.

    All 2^n for n up to ``limit``.  Beyond (ct_tgmux8_x1: 16 data inputs and
    6 selects) every state of the static (select) pins among ``names`` times
    the data patterns all-0, all-1, walking one and walking zero: every data
    input alone at both levels under every select code, which is what a
    swapped, cut or shorted path changes."""
    names = list(names)
    if len(names) <= limit:
        for bits in itertools.product((0, 1), repeat=len(names)):
            yield dict(zip(names, bits))
        return
    static = getattr(cell, "static", ())
    sel = [n for n in names if n in static]
    data = [n for n in names if n not in static]
    if len(sel) > limit:
        raise SimError(cell.name, "vectors", f"{len(sel)} static inputs: no state set")
    pats = [[0] * len(data), [1] * len(data)]
    for k in range(len(data)):
        pats.append([int(j == k) for j in range(len(data))])
        pats.append([int(j != k) for j in range(len(data))])
    for sbits in itertools.product((0, 1), repeat=len(sel)):
        for p in pats:
            v = {**dict(zip(sel, sbits)), **dict(zip(data, p))}
            yield {n: v[n] for n in names}


def logic_vectors(cell: Cell) -> list[dict[str, int]]:
    """The input states logic_check drives (input_states over every signal
    input) that the model defines: a cell with ``care`` is compared in every
    state with complementary selects (its model is 'x' in the others)."""
    return [v for v in input_states(cell, cell.inputs) if defined(cell, v)]


def logic_check(netlist, cell: Cell, corner: str, workdir, *, bias=None,
                tol: float = LOGIC_TOL, timeout: float = DEFAULT_TIMEOUT_S) -> LogicResult:
    """Static logic test over all 2^n vectors of the cell's signal inputs.

    Complementary pairs (A/AN) are driven independently, so the complementary
    vectors are among the 2^n.  Each vector is a DC operating point.  Pass iff
    every output is within ``tol`` (10 %) of VDD of the rail the Verilog function
    expects, for every vector the model defines (a cell with ``care``: every
    state with complementary selects; the model is 'x' in the others).
    """
    corner_params(corner)
    t0 = time.monotonic()
    ins, outs = cell.inputs, cell.outputs
    if not outs:
        raise SimError(cell.name, "logic", "cell has no outputs")
    missing = [o for o in outs if o not in cell.function]
    if missing:
        raise SimError(cell.name, "logic", f"no function for outputs {missing}")
    vectors = logic_vectors(cell)
    probes = [f"v({_net(o)})" for o in outs]
    if len(vectors) <= LOGIC_CHUNK:
        vdd, vals = _dc_vectors(netlist, cell, corner, workdir, "logic", vectors,
                                probes, bias, timeout)
    else:  # many states (a 4:1 multiplexer: 1024): chunks in parallel on the cores
        from concurrent.futures import ThreadPoolExecutor
        chunks = [vectors[k:k + LOGIC_CHUNK] for k in range(0, len(vectors), LOGIC_CHUNK)]
        with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
            parts = list(ex.map(lambda kv: _dc_vectors(
                netlist, cell, corner, Path(workdir) / f"chunk{kv[0]}", "logic", kv[1],
                probes, bias, timeout), enumerate(chunks)))
        vdd = parts[0][0]
        vals = [v for _, vs in parts for v in vs]
    rows = []
    for vec, v in zip(vectors, vals):
        exp = {o: eval_verilog(cell.function[o], vec) for o in outs}
        meas = {o: float(x) for o, x in zip(outs, v)}
        ok = {o: abs(meas[o] - (vdd if exp[o] else 0.0)) <= tol * vdd for o in outs}
        rows.append(VectorRow(vec, exp, meas, ok))
    passed = all(all(r.ok.values()) for r in rows)
    return LogicResult(cell.name, corner, vdd, tol, passed, rows, time.monotonic() - t0)


# --------------------------------------------------------------------------- tie / leakage
@dataclass
class TieResult:
    cell: str
    corner: str
    vdd: float
    passed: bool
    expected: dict[str, int]
    measured: dict[str, float]
    runtime_s: float


def dc_tie_check(netlist, cell: Cell, corner: str, workdir, *, bias=None,
                 timeout: float = DEFAULT_TIMEOUT_S) -> TieResult:
    """Tie cell DC check: pass iff each tie output is within 5 % of VDD of its rail
    (1'b1 -> V >= 0.95 VDD, 1'b0 -> V <= 0.05 VDD), unloaded, at the corner."""
    corner_params(corner)
    t0 = time.monotonic()
    outs = cell.outputs
    if not outs or any(o not in cell.function for o in outs):
        raise SimError(cell.name, "tie", "tie cell needs outputs with a function")
    vec = {i: 0 for i in cell.inputs}
    vdd, vals = _dc_vectors(netlist, cell, corner, workdir, "tie", [vec],
                            [f"v({_net(o)})" for o in outs], bias, timeout)
    exp = {o: eval_verilog(cell.function[o], vec) for o in outs}
    meas = {o: float(x) for o, x in zip(outs, vals[0])}
    passed = all(abs(meas[o] - (vdd if exp[o] else 0.0)) <= TIE_TOL * vdd for o in outs)
    return TieResult(cell.name, corner, vdd, passed, exp, meas, time.monotonic() - t0)


@dataclass
class LeakageResult:
    cell: str
    corner: str
    vdd: float
    passed: bool
    i_vdd_A: float  # current drawn from the VDD supply (positive = into the cell)
    i_vss_A: float  # current out of the cell into the VSS supply
    i_bias_A: dict[str, float]
    limit_A: float
    runtime_s: float

    @property
    def leakage_A(self) -> float:
        return self.i_vdd_A


def leakage_check(netlist, cell: Cell, corner: str, workdir, *, bias=None,
                  limit_A: float = LEAK_LIMIT_A,
                  timeout: float = DEFAULT_TIMEOUT_S) -> LeakageResult:
    """Static supply current of a tap/fill (no devices or no DC path).

    Every pin at DC (VDD, VSS=0, bias pins from BIAS, signal inputs at 0);
    returns the current drawn from VDD.  Pass iff |I(VDD)| < 1 nA.
    """
    corner_params(corner)
    t0 = time.monotonic()
    pw, gn = _rail_pins(cell)
    bias_pins = [p.name for p in cell.pins if p.use == "bias"]
    probes = [f"i(vsup_{pw.lower()})", f"i(vsup_{gn.lower()})"] + \
             [f"i(vbias_{b.lower()})" for b in bias_pins]
    vdd, vals = _dc_vectors(netlist, cell, corner, workdir, "leakage",
                            [{i: 0 for i in cell.inputs}], probes, bias, timeout)
    v = vals[0]
    i_vdd = -float(v[0])  # ngspice: source current flows + -> -, so supplying is negative
    i_vss = float(v[1])
    i_bias = {b: -float(x) for b, x in zip(bias_pins, v[2:])}
    return LeakageResult(cell.name, corner, vdd, abs(i_vdd) < limit_A, i_vdd, i_vss,
                         i_bias, limit_A, time.monotonic() - t0)


# --------------------------------------------------------------------------- delay
#: breakpoint pitch of a fine span / the widest gap asked between the time
#: points there (after a breakpoint ngspice steps 0.1, 0.2, 0.4 ... of the
#: pitch and stops at the next one: gaps up to 0.52 x the pitch measured on
#: the kit inverter, so at most 0.84 x the gap asked; every run reports the
#: widest, DelayResult.fine_gap_ps: ngspice can skip a breakpoint)
BREAK_PER_GAP = 1.6


@dataclass(frozen=True)
class FineSpans:
    """Where a transient must be sampled finely: per input edge of
    :func:`delay` (first the rising input, then the falling), a span
    ``(start_ps, end_ps)`` counted from that edge's input ramp start, in
    which no two time points lie more than ``gap_ps`` apart; the ``tstep_ps``
    of the run is the max step elsewhere.  ``lead_ps``: a span ``(0,
    lead_ps)`` at each edge as well (its input side), sampled at
    ``lead_gap_ps`` (``gap_ps`` if not given).

    Forced by breakpoints: PWL sources of their own (0 V throughout, each into
    a resistor, driving nothing) with a corner every ``BREAK_PER_GAP x gap``
    over each span, at most CORNERS_PER_SOURCE corners per source (ngspice's
    ``alter`` takes a vector of at most ~1000 numbers).  ngspice's
    tolerances are unchanged; a breakpoint only cuts the step (and the
    integration order) where it lies."""
    gap_ps: float
    spans_ps: tuple[tuple[float, float], tuple[float, float]]
    pitch_per_gap: float = BREAK_PER_GAP
    lead_ps: float = 0.0
    lead_gap_ps: float | None = None

    def _all(self):
        """Every span of each edge: (edge index, lo, hi, gap) in ps; a lead
        span that overlaps its edge's output span is merged with it at the
        finer gap (two interleaved breakpoint grids would double the points)."""
        for k, (a, b) in enumerate(self.spans_ps):
            a = max(0.0, a)
            if self.lead_ps <= 0:
                yield k, a, b, self.gap_ps
                continue
            lead_gap = self.lead_gap_ps or self.gap_ps
            if a <= self.lead_ps:
                yield k, 0.0, max(b, self.lead_ps), min(self.gap_ps, lead_gap)
            else:
                yield k, 0.0, self.lead_ps, lead_gap
                yield k, a, b, self.gap_ps

    SOURCE = "Vct_fine"  # the breakpoint sources: Vct_fine0, Vct_fine1, ...
    CORNERS_PER_SOURCE = 400
    NONE = [(0.0, 0.0), (1.0, 0.0)]  # a source's PWL without corners in the run

    def corners_s(self, edge_starts_s) -> list[float]:
        ts: list[float] = []
        for k, a, b, gap in self._all():
            pitch = self.pitch_per_gap * gap * 1e-12
            lo, hi = edge_starts_s[k] + a * 1e-12, edge_starts_s[k] + b * 1e-12
            n = max(1, math.ceil((hi - lo) / pitch))
            ts += [lo + j * (hi - lo) / n for j in range(n + 1)]
        return sorted(ts)

    def chunks(self, edge_starts_s) -> list[list[tuple[float, float]]]:
        """The breakpoint sources' PWL points: the corners in time order, at
        most CORNERS_PER_SOURCE to a source."""
        xs: list[float] = []
        for x in self.corners_s(edge_starts_s):
            if x > (xs[-1] if xs else 0.0) + 1e-14:  # PWL times strictly increasing
                xs.append(x)
        n = self.CORNERS_PER_SOURCE
        return [[(0.0, 0.0)] + [(x, 0.0) for x in xs[i:i + n]]
                for i in range(0, max(1, len(xs)), n)]

    def widest_gap_ps(self, t_s, edge_starts_s) -> float:
        """The widest gap between time points ``t_s`` inside any span, in
        units of ``gap_ps`` (a lead span's gap scaled by gap_ps / lead_gap_ps):
        at most ``gap_ps`` when every span is sampled as asked."""
        g = 0.0
        for k, a, b, gap in self._all():
            lo, hi = edge_starts_s[k] + a * 1e-12, edge_starts_s[k] + b * 1e-12
            inside = t_s[(t_s >= lo) & (t_s <= hi)]
            if len(inside) > 1:
                g = max(g, float(np.max(np.diff(inside))) * 1e12 * self.gap_ps / gap)
        return g

    def covers(self, edge: int, a_ps: float, b_ps: float) -> bool:
        lo, hi = self.spans_ps[edge]
        return lo <= a_ps and b_ps <= hi


@dataclass
class EdgeMeasure:
    input_edge: str  # "rise" | "fall" (of the driven input)
    output_edge: str
    t_in50_ps: float
    t_out50_ps: float
    tpd_ps: float
    in_slew_ps: float  # 20-80 % at the cell input
    out_slew_ps: float  # 20-80 % at the output
    energy_vdd_fJ: float  # VDD * integral of the VDD supply current over the window
    ipeak_vdd_uA: float
    ipeak_vss_uA: float
    didt_vdd_mA_per_ns: float
    didt_vss_mA_per_ns: float
    # VDD * integral of the current out of the cell into VSS over the window
    # (the ground-side charge; Liberty internal power averages both rails)
    energy_vss_fJ: float = 0.0
    # |V(out) at the window end - V(out) at the window start|: the swing the
    # load charge of the energies above corresponds to (V)
    out_swing_V: float = 0.0
    # the output's 20 % and 80 % crossings, from the edge's input ramp start
    out20_ps: float = 0.0
    out80_ps: float = 0.0


@dataclass
class DelayResult:
    cell: str
    corner: str
    inp: str
    out: str
    complement: str | None
    side_inputs: dict[str, int]
    sense: str  # positive | negative
    load_fF: float
    slew_ps: float
    driver: str
    vdd: float
    tpd_rise_ps: float  # output rising
    tpd_fall_ps: float  # output falling
    trans_rise_ps: float
    trans_fall_ps: float
    energy_rise_fJ: float
    energy_fall_fJ: float
    ipeak_vdd_uA: float
    ipeak_vss_uA: float
    didt_vdd_mA_per_ns: float
    didt_vss_mA_per_ns: float
    edges: list[EdgeMeasure]
    window_ps: float
    tstep_ps: float
    runtime_s: float
    runs: int
    # with fine spans: the widest gap between time points inside them (ps);
    # ngspice can skip a breakpoint (rare), so the caller compares it with
    # the gap it asked for
    fine_gap_ps: float | None = None


def complement_of(cell: Cell, inp: str) -> str | None:
    """The differential partner of *inp* (A <-> AN) among the signal inputs."""
    ins = cell.inputs
    static = getattr(cell, "static", ())
    if inp in static:  # a select pair S<i> / S<i>B
        if inp + "B" in static:
            return inp + "B"
        if inp.endswith("B") and inp[:-1] in static:
            return inp[:-1]
    if inp + "N" in ins:
        return inp + "N"
    if inp.endswith("N") and inp[:-1] in ins:
        return inp[:-1]
    return None


def defined(cell: Cell, vec: dict[str, int]) -> bool:
    """Does the cell's model define its outputs for this input state?  False
    only where ``cell.care`` is 0 (the model gives 'x')."""
    care = getattr(cell, "care", None)
    if not care:
        return True
    return bool(eval_verilog(care, {**{i: 0 for i in cell.inputs}, **vec}))


def transparent(cell: Cell) -> dict[str, int]:
    """Input values that make a latch transparent: its enable pin at 1 and the
    enable's complement (``<enable>B``), if the cell has one, at 0.  Empty for
    a cell that is not a latch."""
    if not cell.enable:
        return {}
    if cell.enable not in cell.inputs:
        raise SimError(cell.name, "latch", f"enable pin {cell.enable} is not a signal input")
    vec = {cell.enable: 1}
    if cell.enable + "B" in cell.inputs:
        vec[cell.enable + "B"] = 0
    return vec


def _sensitize(cell: Cell, inp: str, out: str, comp: str | None) -> tuple[dict[str, int], str]:
    fixed = transparent(cell)  # a latch is measured while transparent
    side = [i for i in cell.inputs if i not in (inp, comp) and i not in fixed]
    for sv in input_states(cell, side):
        vec = dict(fixed, **sv)
        if not (defined(cell, {**vec, inp: 0}) and defined(cell, {**vec, inp: 1})):
            continue

        def f(x):
            v = dict(vec, **{inp: x})
            if comp:
                v[comp] = 1 - x
            return eval_verilog(cell.function[out], v)
        lo, hi = f(0), f(1)
        if lo != hi:
            return vec, "positive" if hi == 1 else "negative"
    raise ValueError(f"{cell.name}: output {out} does not depend on {inp}")


def _crossings(t, v, level, rising: bool):
    """Times where v crosses level in the given direction (linear interpolation)."""
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    return [t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i]) for i in idx]


def _first_cross(t, v, level, rising, t_from):
    for c in _crossings(t, v, level, rising):
        if c >= t_from:
            return c
    return None


def _integrate(t, y, a, b):
    m = (t >= a) & (t <= b)
    tt, yy = t[m], y[m]
    if len(tt) < 2:
        return 0.0
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def _max_didt(t, i, a, b, dt, tau):
    """max |I(t+tau) - I(t)| / tau over [a, b], sampled on a grid of dt."""
    grid = np.arange(a, b - tau, dt)
    if len(grid) < 2:
        return 0.0
    y0, y1 = np.interp(grid, t, i), np.interp(grid + tau, t, i)
    return float(np.max(np.abs(y1 - y0)) / tau)


@dataclass(frozen=True)
class DelayPoint:
    """One run of :func:`delay`: load, input slew, window (half period) and max
    time step (all in fF / ps), optional fine spans."""
    load_fF: float
    slew_ps: float
    window_ps: float
    tstep_ps: float
    fine: FineSpans | None = None


class _DelayBench:
    """The circuit of a :func:`delay` bench (cell, corner, arc, driver, bias);
    :meth:`lines` writes its deck for one :class:`DelayPoint`, :meth:`measure`
    reads a run of it."""

    def __init__(self, netlist, cell: Cell, corner: str, inp: str, out: str, driver: str,
                 bias, didt_ps: float, settle_tol: float):
        _, self.vdd, _ = corner_params(corner)
        if driver not in ("ideal", "inv"):
            raise ValueError(f"driver must be 'ideal' or 'inv', not '{driver}'")
        if inp not in cell.inputs:
            raise ValueError(f"{cell.name}: '{inp}' is not a signal input ({cell.inputs})")
        if out not in cell.outputs or out not in cell.function:
            raise ValueError(f"{cell.name}: '{out}' is not an output with a function")
        self.cell, self.corner, self.inp, self.out, self.driver = cell, corner, inp, out, driver
        self.bias, self.didt_ps, self.settle_tol = bias, didt_ps, settle_tol
        self.comp = complement_of(cell, inp)
        self.side, self.sense = _sensitize(cell, inp, out, self.comp)
        self.netlist = Path(netlist).resolve()
        self.pw, self.gn = _rail_pins(cell)
        self.t1 = 20e-12 + (50e-12 if driver == "inv" else 0.0)
        self.name = _safe(f"{cell.name}_delay_{inp}_{out}_{corner}_{driver}")
        self.probes = [f"v({_net(inp)})", f"v({_net(out)})",
                       f"i(vsup_{self.pw.lower()})", f"i(vsup_{self.gn.lower()})"]
        # the driven inputs: (pin, rises first); a kit inv_1 inverts the ramp
        self.driven = [(inp, True)] + ([(self.comp, False)] if self.comp else [])

    def times(self, p: DelayPoint) -> tuple[float, float, float]:
        """(first edge, second edge, stop) in s."""
        W = p.window_ps * 1e-12
        return self.t1, self.t1 + W, self.t1 + 2 * W

    def waves(self, p: DelayPoint) -> dict[str, list[tuple[float, float]]]:
        """PWL points of each driven source (Vin_<pin>)."""
        t1, t2, _ = self.times(p)
        ramp = p.slew_ps / 0.6 * 1e-12
        out = {}
        for name, rising in self.driven:
            rising ^= self.driver == "inv"
            lo, hi = (0.0, self.vdd) if rising else (self.vdd, 0.0)
            out[name] = [(0, lo), (t1, lo), (t1 + ramp, hi), (t2, hi), (t2 + ramp, lo)]
        return out

    def fine_chunks(self, p: DelayPoint, n: int) -> list[list[tuple[float, float]]]:
        """The ``n`` breakpoint sources' PWL points of point p (FineSpans.NONE
        for a source p does not need)."""
        t1, t2, _ = self.times(p)
        got = p.fine.chunks((t1, t2)) if p.fine else []
        if len(got) > n:
            raise ValueError(f"{self.cell.name}: {len(got)} breakpoint sources needed, "
                             f"{n} in the deck")
        return got + [FineSpans.NONE] * (n - len(got))

    def n_sources(self, points: list[DelayPoint]) -> int:
        """Breakpoint sources a deck running ``points`` needs."""
        return max(len(p.fine.chunks(self.times(p)[:2])) if p.fine else 0 for p in points)

    def lines(self, p: DelayPoint, n_fine: int = 0) -> list[str]:
        """The deck for one point (no .control), with ``n_fine`` breakpoint
        sources (a batch alters them; :meth:`n_sources`)."""
        vdd = self.vdd
        hdr, _ = _header(self.cell, self.corner, "delay")
        # the transient starts from an operating point found by gmin stepping
        # straight away: the default path (Newton, then gmin and source
        # stepping after it fails) left floating TG-stack nodes of
        # ct_pdl3_x1 at slow up to 2.0 V, where they happened to land with
        # the extraction's node numbering: the first edge's energy moved by up
        # to 1.6 % between two extractions of the same layout, and back to
        # within 0.01 % with this (and 0.37 s against 1.27 s for the point)
        lines = hdr + [OP_RETRY_OPTION, f".include {self.netlist}"]
        if self.driver == "inv":
            lines.append(slice_subckt(KIT_STDCELL_SPICE, "sg13g2_inv_1", "ct_sim_drv_inv"))
            lines.append(f"Vdrv_sup drv_vdd 0 DC {vdd}")
            ports = subckt_pins(KIT_STDCELL_SPICE, "sg13g2_inv_1")
        lines += _supplies_and_bias(self.cell, vdd, bias_for(self.corner, self.bias))
        for name, wave in self.waves(p).items():
            if self.driver == "ideal":
                lines.append(f"Vin_{name} {_net(name)} 0 {_pwl(wave)}")
            else:
                src = f"drv_in_{_net(name)}"
                lines.append(f"Vin_{name} {src} 0 {_pwl(wave)}")
                nets = {"y": _net(name), "a": src, "vdd": "drv_vdd", "vss": "0"}
                lines.append(f"Xdrv_{name} " + " ".join(nets[q.lower()] for q in ports)
                             + " ct_sim_drv_inv")
        for name, val in self.side.items():
            lines.append(f"Vin_{name} {_net(name)} 0 DC {vdd if val else 0}")
        for j, pts in enumerate(self.fine_chunks(p, n_fine)):
            lines.append(f"{FineSpans.SOURCE}{j} ct_fine{j} 0 {_pwl(pts)}")
            lines.append(f"Rct_fine{j} ct_fine{j} 0 1k")
        lines.append(f"Cload {_net(self.out)} 0 {p.load_fF}f")
        lines.append(instance_line(self.netlist, self.cell))
        return lines

    def run_lines(self, p: DelayPoint, f: str) -> list[str]:
        """.control lines of one transient of point p, written to file f."""
        _, _, tstop = self.times(p)
        dt = p.tstep_ps * 1e-12
        return [f"tran {dt:.4e} {tstop:.6e} 0 {dt:.4e}", f"wrdata {f} " + " ".join(self.probes)]

    def alter_lines(self, p: DelayPoint, n_fine: int) -> list[str]:
        """.control lines that turn the deck of another point into p's (a
        deck with ``n_fine`` breakpoint sources)."""
        out = [f"alter cload = {p.load_fF}e-15"]
        for name, wave in self.waves(p).items():
            out.append(f"alter @vin_{name.lower()}[pwl] = [ {_pwl_values(wave)} ]")
        for j, pts in enumerate(self.fine_chunks(p, n_fine)):
            out.append(f"alter @{FineSpans.SOURCE.lower()}{j}[pwl] = [ {_pwl_values(pts)} ]")
        return out

    def read(self, path: Path, p: DelayPoint):
        """A run's wrdata array; SimError if it stopped early."""
        a = read_wrdata(path, len(self.probes), cell=self.cell.name, step="delay")
        _, _, tstop = self.times(p)
        if a[-1, 0] < tstop * 0.999:
            raise SimError(self.cell.name, "delay", f"transient stopped at {a[-1, 0]:.3e} s "
                                                   f"of {tstop:.3e} s")
        return a

    def settled(self, a, p: DelayPoint) -> bool:
        """Does the output settle at its rail before each next edge?"""
        t1, t2, tstop = self.times(p)
        t, vout = a[:, 0], a[:, 2]
        first = self.vdd if self.sense == "positive" else 0.0
        return all(abs(np.interp(te, t, vout) - rail) <= self.settle_tol * self.vdd
                   for te, rail in ((t1, self.vdd - first), (t2, first),
                                    (tstop, self.vdd - first)))

    def measure(self, a, p: DelayPoint, runs: int, t_start: float) -> DelayResult:
        t1, t2, tstop = self.times(p)
        edges = [self._edge(a, p, ws, we, in_rise)
                 for ws, we, in_rise in ((t1, t2, True), (t2, tstop, False))]
        er = next(e for e in edges if e.output_edge == "rise")
        ef = next(e for e in edges if e.output_edge == "fall")
        return DelayResult(
            cell=self.cell.name, corner=self.corner, inp=self.inp, out=self.out,
            complement=self.comp, side_inputs=self.side, sense=self.sense, load_fF=p.load_fF,
            slew_ps=p.slew_ps, driver=self.driver, vdd=self.vdd,
            tpd_rise_ps=er.tpd_ps, tpd_fall_ps=ef.tpd_ps,
            trans_rise_ps=er.out_slew_ps, trans_fall_ps=ef.out_slew_ps,
            energy_rise_fJ=er.energy_vdd_fJ, energy_fall_fJ=ef.energy_vdd_fJ,
            ipeak_vdd_uA=max(e.ipeak_vdd_uA for e in edges),
            ipeak_vss_uA=max(e.ipeak_vss_uA for e in edges),
            didt_vdd_mA_per_ns=max(e.didt_vdd_mA_per_ns for e in edges),
            didt_vss_mA_per_ns=max(e.didt_vss_mA_per_ns for e in edges),
            edges=edges, window_ps=p.window_ps, tstep_ps=p.tstep_ps,
            runtime_s=time.monotonic() - t_start, runs=runs,
            fine_gap_ps=p.fine.widest_gap_ps(a[:, 0], (t1, t2)) if p.fine else None)

    def _edge(self, a, p: DelayPoint, ws: float, we: float, in_rise: bool) -> EdgeMeasure:
        """The measurements of one input edge's window [ws, we]."""
        vdd, name = self.vdd, self.cell.name
        t, vin, vout = a[:, 0], a[:, 1], a[:, 2]
        i_vdd, i_vss = -a[:, 3], a[:, 4]
        dt = p.tstep_ps * 1e-12
        tau = max(self.didt_ps * 1e-12, dt)
        out_rise = in_rise == (self.sense == "positive")
        ti = _first_cross(t, vin, 0.5 * vdd, in_rise, ws)
        to = _first_cross(t, vout, 0.5 * vdd, out_rise, ti if ti is not None else ws)
        if ti is None or to is None or to > we or ti > we:
            raise SimError(name, "delay", f"no 50% crossing for the "
                                          f"{'rise' if in_rise else 'fall'} input edge")

        def span(v, rising):
            a20 = _first_cross(t, v, 0.2 * vdd if rising else 0.8 * vdd, rising, ws)
            a80 = _first_cross(t, v, 0.8 * vdd if rising else 0.2 * vdd, rising, ws)
            if a20 is None or a80 is None or a80 > we:
                raise SimError(name, "delay", "no 20-80% crossing")
            return float(a20), float(a80)
        i20, i80 = span(vin, in_rise)
        o20, o80 = span(vout, out_rise)
        m = (t >= ws) & (t <= we)
        return EdgeMeasure(
            input_edge="rise" if in_rise else "fall",
            output_edge="rise" if out_rise else "fall",
            t_in50_ps=float(ti) * 1e12, t_out50_ps=float(to) * 1e12, tpd_ps=float(to - ti) * 1e12,
            in_slew_ps=(i80 - i20) * 1e12, out_slew_ps=(o80 - o20) * 1e12,
            energy_vdd_fJ=vdd * _integrate(t, i_vdd, ws, we) * 1e15,
            ipeak_vdd_uA=float(np.max(np.abs(i_vdd[m]))) * 1e6,
            ipeak_vss_uA=float(np.max(np.abs(i_vss[m]))) * 1e6,
            didt_vdd_mA_per_ns=_max_didt(t, i_vdd, ws, we, dt, tau) * 1e-6,
            didt_vss_mA_per_ns=_max_didt(t, i_vss, ws, we, dt, tau) * 1e-6,
            energy_vss_fJ=vdd * _integrate(t, i_vss, ws, we) * 1e15,
            out_swing_V=abs(float(np.interp(we, t, vout) - np.interp(ws, t, vout))),
            out20_ps=(o20 - ws) * 1e12, out80_ps=(o80 - ws) * 1e12)


def _pwl_values(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def _pwl(points: list[tuple[float, float]]) -> str:
    return f"PWL({_pwl_values(points)})"


def delay(netlist, cell: Cell, corner: str, workdir, inp: str, out: str, *,
          load_fF: float = 10.0, slew_ps: float = 50.0, driver: str = "ideal",
          bias=None, tstep_ps: float | None = None, window_ps: float | None = None,
          max_window_ps: float = 500_000.0, didt_ps: float = 2.0, settle_tol: float = 0.02,
          step_grows: bool = False, fine: FineSpans | None = None,
          timeout: float = DEFAULT_TIMEOUT_S) -> DelayResult:
    """Transient bench from *inp* to *out* with a *load_fF* capacitor on *out*.

    The input rises, then falls, one window apart; a differential partner (AN of
    A) is driven with the complement; other inputs are held at the first values
    that make *out* depend on *inp*.  ``driver='ideal'``: a linear ramp with
    20-80 % slew *slew_ps* (0-100 % in slew/0.6).  ``driver='inv'``: that ramp,
    inverted, drives a kit ``sg13g2_inv_1`` (own supply, not counted) whose
    output drives the cell; the delay is then measured from the cell's input.

    Measures per edge: 50 %-50 % delay, 20-80 % transitions, energy from VDD
    (VDD * integral of the VDD supply current over the edge's window; includes
    leakage over the window), peak |I| on the VDD and VSS supplies, max |dI/dt|
    (on a uniform grid of the time step).  Rise/fall name the OUTPUT edge.

    Time step: ``tstep_ps`` (max step) defaults to 0.25 ps (needed for peak
    current); for windows over 4 ns it becomes window/16000.  The window
    (half period) starts at ``window_ps`` (default from the slew) and grows x4
    until the output settles within ``settle_tol`` of VDD of its rail before the
    next edge, so edges always pair correctly; SimError past ``max_window_ps``.
    ``step_grows``: a given ``tstep_ps`` grows x4 with the window (coarse
    sizing runs); otherwise it stays.  ``fine``: time spans (after each
    input edge) sampled at most ``fine.gap_ps`` apart, ``tstep_ps`` being the
    max step elsewhere (:class:`FineSpans`).
    """
    bench = _DelayBench(netlist, cell, corner, inp, out, driver, bias, didt_ps, settle_tol)
    t_start = time.monotonic()
    ramp_ps = slew_ps / 0.6
    W0 = window_ps if window_ps else max(400.0, 10 * ramp_ps + 200.0)
    W, runs = W0, 0
    f = f"{bench.name}.txt"
    while True:
        runs += 1
        dt = (tstep_ps * (W / W0 if step_grows else 1.0)) if tstep_ps \
            else (0.25 if W <= 4000 else W / 16000)
        p = DelayPoint(load_fF, slew_ps, W, dt, fine)
        deck = "\n".join(bench.lines(p, bench.n_sources([p]))
                         + _control(bench.run_lines(p, f))) + "\n"
        run_deck(deck, workdir, bench.name, cell=cell.name, step="delay", outputs=[f],
                 timeout=timeout)
        a = bench.read(Path(workdir) / f, p)
        if bench.settled(a, p):
            return bench.measure(a, p, runs, t_start)
        if W * 4 > max_window_ps:
            raise SimError(cell.name, "delay",
                           f"{inp}->{out} output did not settle within "
                           f"{W:.0f} ps windows (max {max_window_ps:.0f} ps)")
        W *= 4


def delay_batch(netlist, cell: Cell, corner: str, workdir, inp: str, out: str,
                points: list[DelayPoint], *, settle_tol: float = 0.02, bias=None,
                max_window_ps: float = 500_000.0, step_grows: bool = False,
                timeout: float = DEFAULT_TIMEOUT_S) -> list[DelayResult]:
    """:func:`delay` (``driver='ideal'``) at each of ``points``, several
    transients per ngspice process: the model library and the netlist are
    read once, and between the transients ``alter`` sets the load, the input
    ramps and the fine spans.

    Gives what ``delay(..., load_fF, slew_ps, window_ps=, tstep_ps=, fine=,
    step_grows=)`` gives for each point: the points whose output has not
    settled go on together in the next process with their windows x4 (and
    their steps, with ``step_grows``).  When a process fails, its points are
    run alone in :func:`delay`, so that an error names its point."""
    bench = _DelayBench(netlist, cell, corner, inp, out, "ideal", bias, 2.0, settle_tol)
    t_start = time.monotonic()
    cur, runs = list(points), [0] * len(points)
    done: list[DelayResult | None] = [None] * len(points)
    todo = list(range(len(points)))
    while todo:
        try:
            arrays = _delay_batch_run(bench, [cur[k] for k in todo], workdir, timeout)
        except SimError:
            for k in todo:
                p = cur[k]
                r = delay(netlist, cell, corner, workdir, inp, out, load_fF=p.load_fF,
                          slew_ps=p.slew_ps, window_ps=p.window_ps, tstep_ps=p.tstep_ps,
                          fine=p.fine, settle_tol=settle_tol, bias=bias,
                          max_window_ps=max_window_ps, step_grows=step_grows, timeout=timeout)
                done[k] = replace(r, runs=r.runs + runs[k])
            break
        left = []
        for k, a in zip(todo, arrays):
            runs[k] += 1
            if bench.settled(a, cur[k]):
                done[k] = bench.measure(a, cur[k], runs[k], t_start)
                continue
            if cur[k].window_ps * 4 > max_window_ps:
                raise SimError(cell.name, "delay",
                               f"{inp}->{out} output did not settle within "
                               f"{cur[k].window_ps:.0f} ps windows (max {max_window_ps:.0f} ps)")
            cur[k] = replace(cur[k], window_ps=cur[k].window_ps * 4,
                             tstep_ps=cur[k].tstep_ps * (4 if step_grows else 1))
            left.append(k)
        todo = left
    return done


def _delay_batch_run(bench: _DelayBench, points: list[DelayPoint], workdir,
                     timeout: float) -> list:
    """One ngspice process running ``points`` in turn; their wrdata arrays."""
    files = [f"{bench.name}_b{k}.txt" for k in range(len(points))]
    n_fine = bench.n_sources(points)
    body = []
    for k, (p, f) in enumerate(zip(points, files)):
        body += ((bench.alter_lines(p, n_fine) if k else []) + bench.run_lines(p, f)
                 + ["destroy all"])
    lines = bench.lines(points[0], n_fine)
    run_deck("\n".join(lines + _control(body)) + "\n", workdir, f"{bench.name}_batch",
             cell=bench.cell.name, step="delay", outputs=files, timeout=timeout * len(points))
    return [bench.read(Path(workdir) / f, p) for p, f in zip(points, files)]


# --------------------------------------------------------------------------- latch
@dataclass
class SeqCheckpoint:
    t_ps: float
    phase: str  # "track" (transparent) | "hold" (opaque, data flipped)
    inputs: dict[str, int]  # data inputs applied at this time
    expected: dict[str, int]  # the Verilog model's outputs
    measured: dict[str, float]  # volts
    ok: dict[str, bool]


@dataclass
class SeqResult:
    cell: str
    corner: str
    vdd: float
    tol: float
    load_fF: float
    hold_ps: float
    passed: bool
    points: list[SeqCheckpoint]
    runtime_s: float
    # largest excursion of an output past a rail (V) over the whole run: the
    # floating outputs are kicked by the clock and data edges while holding
    overshoot_V: float = 0.0

    def table(self) -> str:
        if not self.points:
            return "(no checkpoints)"
        ins = list(self.points[0].inputs)
        outs = list(self.points[0].expected)
        lines = [f"{'t/ps':>8} {'phase':>5} " + " ".join(f"{n:>3}" for n in ins) + " | " +
                 " ".join(f"{o + ' exp/V':>14}" for o in outs) + " | ok"]
        for p in self.points:
            lines.append(f"{p.t_ps:8.0f} {p.phase:>5} " + " ".join(f"{p.inputs[n]:>3}" for n in ins)
                         + " | " + " ".join(f"{p.expected[o]:>4}/{p.measured[o]:8.4f} V" for o in outs)
                         + " | " + ("ok" if all(p.ok.values()) else "FAIL"))
        return "\n".join(lines)


def seq_check(netlist, cell: Cell, corner: str, workdir, *, bias=None, tol: float = LOGIC_TOL,
              load_fF: float = 0.0, track_ps: float = 2000.0, hold_ps: float = 2000.0,
              edge_ps: float = 50.0, timeout: float = DEFAULT_TIMEOUT_S) -> SeqResult:
    """Sequential test of a latch (``cell.enable``), one transient at the corner.

    For every vector v of the data inputs (all 2^n, in counting order):

    * track: enable = 1 (its complement ``<enable>B`` = 0), data = v, for
      ``track_ps``; checked at the end: every output equals the Verilog
      function of v (transparency);
    * hold: enable falls to 0 (complement rises), ``edge_ps`` later every data
      input flips (~v); checked at the end of ``hold_ps``: every output still
      equals the function of v (the latch held, although the data it would
      pass now gives the opposite value).

    Edges are linear ramps of ``edge_ps``; outputs carry ``load_fF`` (default
    0: only the extracted parasitics hold the charge, the hardest case for a
    dynamic latch).  Pass iff at every track checkpoint each output is within
    ``tol`` (10 %) of VDD of the expected rail, and at every hold checkpoint
    each output still holds its value with the same margin: a held 1 at or
    above (1 - tol) VDD, a held 0 at or below tol VDD.  (A floating output is
    kicked past its rail by the edges; that keeps the value and is reported
    as ``overshoot_V``, not judged.)
    """
    section, vdd, temp = corner_params(corner)
    t0 = time.monotonic()
    fixed = transparent(cell)
    if not fixed:
        raise SimError(cell.name, "seq", "not a latch (no enable pin)")
    data = [i for i in cell.inputs if i not in fixed]
    outs = cell.outputs
    missing = [o for o in outs if o not in cell.function]
    if missing:
        raise SimError(cell.name, "seq", f"no function for outputs {missing}")
    e = edge_ps * 1e-12
    vectors = [dict(zip(data, bits)) for bits in itertools.product((0, 1), repeat=len(data))]
    # start transparent on the first vector: no node floats at the operating point
    level = dict(fixed, **vectors[0])
    waves = {i: [(0.0, level[i] * vdd)] for i in cell.inputs}

    def step(pin, t, val):
        v0, v1 = level[pin] * vdd, val * vdd
        if level[pin] != val:
            waves[pin] += [(t, v0), (t + e, v1)]
        level[pin] = val

    t = 20e-12
    checks = []
    for v in vectors:
        for pin, val in fixed.items():
            step(pin, t, val)  # transparent
        for pin in data:
            step(pin, t, v[pin])
        t += track_ps * 1e-12
        checks.append((t - e, "track", v))
        for pin, val in fixed.items():
            step(pin, t, 1 - val)  # opaque
        for pin in data:
            step(pin, t + 2 * e, 1 - v[pin])
        t += hold_ps * 1e-12
        checks.append((t - e, "hold", v))
    tstop = t + e
    hdr, _ = _header(cell, corner, "seq")
    lines = hdr + [f".include {Path(netlist).resolve()}"]
    lines += _supplies_and_bias(cell, vdd, bias_for(corner, bias))
    for pin, pts in waves.items():
        pts = pts + [(tstop, level[pin] * vdd)]
        lines.append(f"Vin_{pin} {_net(pin)} 0 {_pwl(pts)}")
    if load_fF > 0:
        for o in outs:
            lines.append(f"Cload_{o} {_net(o)} 0 {load_fF}f")
    lines.append(instance_line(netlist, cell))
    name = _safe(f"{cell.name}_seq_{corner}")
    f = f"{name}.txt"
    probes = [f"v({_net(o)})" for o in outs]
    dt = 1e-12
    body = [f"tran {dt:.4e} {tstop:.6e} 0 {dt:.4e}", f"wrdata {f} " + " ".join(probes)]
    deck = "\n".join(lines + _control(body)) + "\n"
    run_deck(deck, workdir, name, cell=cell.name, step="seq", outputs=[f], timeout=timeout)
    a = read_wrdata(Path(workdir) / f, len(probes), cell=cell.name, step="seq")
    if a[-1, 0] < tstop * 0.999:
        raise SimError(cell.name, "seq", f"transient stopped at {a[-1, 0]:.3e} s of {tstop:.3e} s")
    points = []
    for tc, phase, v in checks:
        vec = dict(fixed if phase == "track" else {p: 1 - x for p, x in fixed.items()},
                   **(v if phase == "track" else {p: 1 - x for p, x in v.items()}))
        model = dict(fixed, **v)  # what the latch holds / passes
        exp = {o: eval_verilog(cell.function[o], model) for o in outs}
        meas = {o: float(np.interp(tc, a[:, 0], a[:, 1 + k])) for k, o in enumerate(outs)}
        if phase == "track":
            ok = {o: abs(meas[o] - (vdd if exp[o] else 0.0)) <= tol * vdd for o in outs}
        else:
            ok = {o: (meas[o] >= (1 - tol) * vdd) if exp[o] else (meas[o] <= tol * vdd)
                  for o in outs}
        points.append(SeqCheckpoint(tc * 1e12, phase, {p: vec[p] for p in data}, exp, meas, ok))
    passed = all(all(p.ok.values()) for p in points)
    v = a[:, 1:]
    over = float(max(0.0, np.max(v) - vdd, -np.min(v)))
    return SeqResult(cell.name, corner, vdd, tol, load_fF, hold_ps, passed, points,
                     time.monotonic() - t0, over)

