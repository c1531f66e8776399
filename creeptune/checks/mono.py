"""Monotonicity proof of a programmable delay line (issue 4).

For every tap code of a PDL cell (selects ``S0..S<k-1>`` with complement pins
``S<i>B``), the A->Z delay is measured on the extracted netlist with
:func:`creeptune.sim.delay` (kit inverter driver, 10 fF load, stated bias) at
typ and slow, output rising and falling.  The code is forced by giving the
cell, for that one bench, the function ``Z = A & <code>`` (``S<i>`` and
``~S<i>B`` per set bit): the bench's own sensitisation then holds exactly that
code on the selects and their complements.  Nothing else of the bench changes.

Verdict: the delay must increase strictly with the code at every corner and
for both edges.  Reported per code: delay, step, DNL and INL in LSB, where the
LSB is the average step ``(d[N-1] - d[0]) / (N - 1)``:
``DNL_i = step_i / LSB - 1`` (step i: code i -> i+1) and
``INL_i = (d[i] - d[0]) / LSB - i``.  The goal |DNL| <= 0.5 LSB at typ is
reported, not enforced; monotonicity is enforced.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

CORNERS = ("typ", "slow")
EDGES = ("rise", "fall")
DNL_GOAL = 0.5
# max step 4 ps: the PDL's output edge at 10 fF is ~60-70 ps (20-80 %); measured on
# ct_pdl3_x1 at slow, every code within 0.26 ps (0.01 %) of the 1 ps delays, the
# code-to-code steps within 0.1 ps
MONO_TSTEP_PS = 4.0
MONO_WINDOW_PS = 6000.0  # the 3-bit line's slowest code: 4.9 ns at slow



@dataclass
class Linearity:
    delays_ps: list[float]
    steps_ps: list[float]
    lsb_ps: float
    dnl: list[float]
    inl: list[float]
    monotonic: bool

    @property
    def max_abs_dnl(self) -> float:
        return max((abs(x) for x in self.dnl), default=0.0)

    @property
    def max_abs_inl(self) -> float:
        return max((abs(x) for x in self.inl), default=0.0)


def analyse(delays_ps: list[float]) -> Linearity:
    """Steps, LSB, DNL and INL of delays ordered by code; strict monotonicity."""
    d = [float(x) for x in delays_ps]
    if len(d) < 2:
        raise ValueError("monotonicity needs at least two codes")
    steps = [b - a for a, b in zip(d, d[1:])]
    lsb = (d[-1] - d[0]) / (len(d) - 1)
    mono = all(s > 0 for s in steps)
    if lsb > 0:
        dnl = [s / lsb - 1 for s in steps]
        inl = [(x - d[0]) / lsb - i for i, x in enumerate(d)]
    else:  # no average step: linearity is undefined, the verdict is already fail
        dnl = [float("nan")] * len(steps)
        inl = [float("nan")] * len(d)
    return Linearity(d, steps, lsb, dnl, inl, mono)


def select_bits(cell) -> list[str]:
    """S0, S1, ... of a cell, each with its complement pin S<i>B."""
    bits = sorted((p for p in cell.inputs if re.fullmatch(r"S\d+", p)), key=lambda s: int(s[1:]))
    if not bits or [int(b[1:]) for b in bits] != list(range(len(bits))):
        raise ValueError(f"{cell.name}: selects must be S0..S<k-1>, got {bits}")
    for b in bits:
        if b + "B" not in cell.inputs:
            raise ValueError(f"{cell.name}: select {b} has no complement pin {b}B")
    return bits


def code_cell(cell, code: int, out: str = "Z"):
    """A copy of *cell* whose *out* is A only at tap *code* (for sensitisation)."""
    terms = ["A"]
    for i, b in enumerate(select_bits(cell)):
        terms += [b, f"~{b}B"] if (code >> i) & 1 else [f"~{b}", f"{b}B"]
    return replace(cell, function={out: " & ".join(terms)})


def measure(cell, netlist: Path, workdir: Path, corners=CORNERS, load_fF: float = 10.0) -> dict:
    """{corner: {edge: [delay per code, ps]}} on *netlist*."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    from .. import sim
    n = 2 ** len(select_bits(cell))
    jobs = [(corner, code) for corner in corners for code in range(n)]

    def one(job):
        corner, code = job
        # delays only: MONO_TSTEP_PS converges them (no peak currents
        # here); the window grows until the output settles
        return sim.delay(netlist, code_cell(cell, code), corner,
                         Path(workdir) / corner / f"code{code}", inp="A", out="Z",
                         driver="inv", load_fF=load_fF, tstep_ps=MONO_TSTEP_PS,
                         window_ps=MONO_WINDOW_PS)
    # one ngspice run per (corner, code), on all cores
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        res = dict(zip(jobs, ex.map(one, jobs)))
    out: dict = {}
    for corner in corners:
        out[corner] = {"rise": [res[(corner, k)].tpd_rise_ps for k in range(n)],
                       "fall": [res[(corner, k)].tpd_fall_ps for k in range(n)]}
    return out


def verdict(delays: dict) -> tuple[bool, dict]:
    """Analyse every corner/edge; ok only when all are strictly monotonic."""
    res = {c: {e: analyse(v) for e, v in ed.items()} for c, ed in delays.items()}
    ok = all(l.monotonic for ed in res.values() for l in ed.values())
    return ok, res


def report_md(cell_name: str, res: dict) -> str:
    lines = [f"# Monotonicity of {cell_name}", "",
             "A->Z delay on the extracted netlist per tap code (kit inv_1 driver, 10 fF, "
             "stated bias). LSB = average step; DNL per step (code i -> i+1), INL per code.", ""]
    for corner, ed in res.items():
        for edge, l in ed.items():
            mono = "strictly monotonic" if l.monotonic else "NOT MONOTONIC"
            lines += [f"## {corner}, output {edge}: {mono}", "",
                      f"LSB {l.lsb_ps:.2f} ps, max |DNL| {l.max_abs_dnl:.3f} LSB, "
                      f"max |INL| {l.max_abs_inl:.3f} LSB"
                      + (f" (goal |DNL| <= {DNL_GOAL} at typ: "
                         f"{'met' if l.max_abs_dnl <= DNL_GOAL else 'NOT met'})"
                         if corner == "typ" else ""), "",
                      "| code | delay (ps) | step (ps) | DNL (LSB) | INL (LSB) |",
                      "|---:|---:|---:|---:|---:|"]
            for i, d in enumerate(l.delays_ps):
                step = f"{l.steps_ps[i]:.2f}" if i < len(l.steps_ps) else ""
                dnl = f"{l.dnl[i]:+.3f}" if i < len(l.dnl) else ""
                lines.append(f"| {i} | {d:.2f} | {step} | {dnl} | {l.inl[i]:+.3f} |")
            lines.append("")
    return "\n".join(lines)
