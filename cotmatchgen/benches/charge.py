"""charge: the charge bench of the detector (rows `charge` and `charge_mc`, figure
`charge.q_ratio`; architecture, Section 1, "Charge per search"; design review, findings 6 and 17).

signoff runs it as a `command` bench once per corner and mismatch sample:

    python3 -m cotmatchgen.benches.charge [--netlist F] [--header F] [--dir D] [--seed N]
                                          [--cell cotmatch8] [--conventional] [--one-run]
                                          [--copies-only]

defaults from $SIGNOFF_NETLIST (the cell's netlist: the schematic now, the extracted netlist
once the cell is laid out), $SIGNOFF_HEADER (models, temperature, seed, vdd), $SIGNOFF_DIR (the
run's folder; every file of the bench is written there) and $SIGNOFF_SEED.

The copies. From the netlist the bench runs on, two copies are written, each differing from it
only in named gate terminals, with the top subcircuit renamed (`cotmatch8_held`,
`cotmatch8_conv`); no switch is added to the cell:
- held on: the gate terminals of MNCK (to VDD) and MPCKb (to VSS), for the whole cycle. They are
  found by connectivity, not by device names (an extracted netlist renumbers its devices): MNCK is
  every NMOS whose gate is on net CKG and whose channel is joined to NOUT through other channels
  (the inverter's channel group: NOUT, PX, NX, GF, ...; rails VDD, VSS, VDDI and the substrate cut
  it); MPCKb every PMOS whose gate is on net CKBG in the same group. On the schematic that is
  the CK and CKB ports of the cnci instance (the clock gate's own inverter, gated by CKG too,
  lies in CKBG's group and stays).
- conventional: held on, and the ramp stop's second input tied to VSS, so the ramp current runs
  until SW4B rises (the clocked-inverter paper's detector with a running ramp). The ramp stop
  is the one gate that takes SW4B: its devices gated by SW4B give its channel group, and the
  devices of that group gated by the one other net (QD on the schematic) are moved.
A net is NET with its pieces NET__* (Magic's "rc" extraction) and any nets joined by wiring
resistors. The move is made on the top cell's own lines: each node of a top-level element
line that reaches the chosen gate terminals (directly on a flat netlist; through the
subcircuit's port on the hierarchical schematic) is replaced by the rail. It fails, naming what
it found, when a net or an anchor is missing, when no device or a device of the wrong polarity
is found, when a top-level node reaches chosen and other terminals together, or when a chosen
terminal is not reached.

The decks. The searches up0..up(m) of phases.search_list (DH = 0..m, B = 0101...), each at its
own place in the timing table, with the search bench's lead-in and sources
(phases.sources), its OUT load (decks.LOAD_FF) and largest step (decks.TMAX_NS), with the
bench's own simulator settings (OPTIONS below), one thread. Each cell is fed from its own 0 V
ammeter on VDDI (VAMM_L) and its own supply source (VSUP_L, the VDD pin and the ammeter). By default one ngspice run per cell:
a mismatch sample must draw the same devices in the clocked cell and its copies, and ngspice
draws each instance's mismatch when it reads the netlist, so a run with the same seed and the
same devices in the same order draws the same values, while two cells in one run draw apart.
--one-run puts the cells in one deck (refused for a mismatch sample).

The figures, each per search window: from the start of phase 1 (auto-zero) to the end of
phase 6 (restore) of that search, both from the timing table:
- q_clk_dhK_pc, q_held_dhK_pc: the charge out of the VDDI pin (the clocked inverter's own
  supply), pC, of the cell and of its held-on copy;
- ratio_dhK = q_clk / q_held; q_ratio, the greatest over DH = 0..m (the row's figure), and
  q_ratio_dh, the DH where it is;
- e_clk_dhK_pj, e_held_dhK_pj: the energy from the VDD and VDDI pins, the integral of
  V(VDD) x I(VSUP), pJ (the bench's control and input sources are not counted);
- with --conventional, on a run that is not a mismatch sample ($SIGNOFF_SEED empty; signoff
  sets it to the sample's seed, 1 or more, only for a mismatch sample): q_conv_dhK_pc,
  e_conv_dhK_pj and q_ratio_conv, the greatest over DH of q_clk / q_conv, and q_ratio_conv_dh
  (no row judges these, so signoff's runs leave the conventional copy out: issue 16; the
  comparison of docs/charge.md is made with --conventional);
- cpu_clk_s, cpu_held_s, cpu_conv_s (or cpu_one_run_s) and cpu_total_s: CPU seconds of each
  ngspice run (user and system, of the child process) and their sum.
Integrals are trapezoidal over the simulator's points, the window's ends interpolated.

Exit 1, with a message and no figure, when a copy cannot be written, a simulation fails (exit
code, an error line or "Timestep too small" in its log, no waveform, a waveform that stops
short) or a measurement is missing (a window outside the waveform, a vector missing, a charge
that is not positive).
"""

from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..cells.detector import ports_for
from ..model import phases
from . import decks, gfcap
from .capread import SUBSTRATE
from .ngrun import Run, simulate_tries
from .raw import Trace, read

RAILS = ("VDD", "VSS", "VDDI")   # supply ports: they cut a channel group
INVERTER_OUT = "NOUT"            # anchors the clocked inverter's channel group
CLOCK_N = "CKG"                  # gate net of MNCK (on, held: VDD)
CLOCK_P = "CKBG"                 # gate net of MPCKb (on, held: VSS)
RAMP_ENABLE = "SW4B"             # the port that only the ramp stop's gate takes
# what the post-processor and the plot read, per cell label L, after the shared controls
SHARED = ("v(sw1)", "v(sw4b)", "v(ck)")
NS = 1e-9

# The bench's own ngspice settings (issue 16): Gear of order 2, reltol 2e-3 and trtol 10, with
# the search bench's vntol, abstol and pivtol and its largest step (decks.TMAX_NS). The charge is
# an integral of the VDDI current over whole searches, not a decision time, and these settings
# take about 60 % less CPU than the search bench's before issue 16 (docs/budget.md, "Issue 16:
# bench settings": q_ratio within a tenth of its margin at tt, tt_m40, tt_85 and on two
# samples). A run that stops is run again with the next largest step, as in the search bench
# (ngrun.simulate_tries).
OPTIONS = f"method=gear maxord=2 reltol=2e-3 trtol=10 {decks.TOLERANCES}"


def saved(label: str) -> tuple[str, ...]:
    lb = label.lower()
    return (f"i(vamm_{lb})", f"i(vsup_{lb})", f"v(vdd_{lb})", f"v(x{lb}.gf)", f"v(x{lb}.nout)",
            f"v(out_{lb})")


# ---------------------------------------------------------------- the copies
@dataclass(frozen=True)
class Move:
    """One node of a top-level element line replaced by a rail."""
    element: str                  # the element's name in the top cell
    line: int                     # its first line in the file
    position: int                 # the node's index on the line (0 = first node)
    old: str
    new: str
    reaches: tuple[str, ...]      # the device gate terminals it reaches, DEVICE.G


@dataclass(frozen=True)
class Copy:
    text: str
    top: str                      # the renamed top subcircuit
    moves: tuple[Move, ...]


class _Nets:
    """Union-find over net names."""

    def __init__(self) -> None:
        self.up: dict[str, str] = {}

    def find(self, a: str) -> str:
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.up[max(ra, rb)] = min(ra, rb)


@dataclass(frozen=True)
class _Cell:
    path: str
    ports: tuple[str, ...]
    mos: tuple[gfcap.Placed, ...]
    net: _Nets                    # nets joined by wiring resistors
    group: _Nets                  # channel groups (rails cut them)

    def is_net(self, node: str, name: str) -> bool:
        return self.net.find(node) == self.net.find(name)

    def group_of(self, dev: gfcap.Placed) -> str | None:
        d, s = dev.nets[0], dev.nets[2]
        for n in (d, s):
            if not _rail(n):
                return self.group.find(self.net.find(n))
        return None


def _rail(net: str) -> bool:
    return net == SUBSTRATE or net.upper() in RAILS


def _polarity(dev: gfcap.Placed) -> str:
    m = dev.model.lower()
    return "n" if "nmos" in m else "p" if "pmos" in m else "?"


def _analyse(net: gfcap.Netlist, top: str) -> _Cell:
    ports, placed = gfcap.flatten(net, top)
    nets, groups = _Nets(), _Nets()
    for p in placed:
        for n in p.nets:
            nets.find(n)
        if p.kind == "r" and p.value < gfcap.OPEN_OHM:
            nets.join(*p.nets)
    for p in placed:
        if p.kind == "mos" or p.kind == "rppd":
            a, b = p.nets[0], p.nets[2 if p.kind == "mos" else 1]
            if not _rail(a) and not _rail(b):
                groups.join(nets.find(a), nets.find(b))
    mos = tuple(p for p in placed if p.kind == "mos")
    return _Cell(net.path, ports, mos, nets, groups)


def _known(cell: _Cell, name: str) -> None:
    if not any(cell.is_net(n, name) for d in cell.mos for n in d.nets):
        raise ValueError(f"{cell.path}: no device terminal on net {name}: the copy cannot be made "
                         f"(the layout must label {name})")


def clock_devices(cell: _Cell) -> dict[str, list[str]]:
    """The gates to move for the held-on copy: {rail: [device path, ..]}. A clock device that
    is found gated by its on-rail already, in the channel group of NOUT, is not moved (the cell
    is held on there: the fault clocks_on), so the copy equals the cell for that device."""
    for name in (INVERTER_OUT, CLOCK_N, CLOCK_P):
        _known(cell, name)
    anchor = cell.group.find(cell.net.find(INVERTER_OUT))
    out: dict[str, list[str]] = {}
    for gate, want, rail, role in ((CLOCK_N, "n", "VDD", "MNCK"), (CLOCK_P, "p", "VSS", "MPCKb")):
        found = [d for d in cell.mos if cell.is_net(d.nets[1], gate) and cell.group_of(d) == anchor]
        if not found:
            # a clock device whose gate is on its on-rail already (the cell held on): nothing to
            # move for it, and the held-on copy equals the cell for that device
            held = [d for d in cell.mos if cell.is_net(d.nets[1], rail) and _polarity(d) == want
                    and cell.group_of(d) == anchor]
            if held:
                out.setdefault(rail, [])
                continue
            raise ValueError(f"{cell.path}: no device gated by {gate} in the channel group of "
                             f"{INVERTER_OUT}: {role} not found")
        wrong = [d.name for d in found if _polarity(d) != want]
        if wrong:
            raise ValueError(f"{cell.path}: {role} should be {want.upper()}MOS; gated by {gate} in "
                             f"the group of {INVERTER_OUT} are also {', '.join(wrong)}")
        out.setdefault(rail, []).extend(d.name for d in found)
    return out


def ramp_stop_devices(cell: _Cell) -> dict[str, list[str]]:
    """The gates to move for the ramp left running: {"VSS": [device path, ..]}."""
    _known(cell, RAMP_ENABLE)
    takers = [d for d in cell.mos if cell.is_net(d.nets[1], RAMP_ENABLE)]
    # the ramp stop is a CMOS gate: its group has an NMOS and a PMOS on RAMP_ENABLE; a lone
    # device that RAMP_ENABLE gates too (MOUT's reset MNRST, issue 17) is not a logic gate
    kinds: dict[object, set[str]] = {}
    for d in takers:
        kinds.setdefault(cell.group_of(d), set()).add(_polarity(d))
    groups = {g for g, k in kinds.items() if k == {"n", "p"}}
    if len(groups) != 1 or None in groups:
        raise ValueError(f"{cell.path}: {RAMP_ENABLE} gates {len(takers)} devices in "
                         f"{len(groups)} CMOS channel groups; the ramp stop should be the one "
                         f"gate that takes it")
    g = groups.pop()
    other = [d for d in cell.mos if cell.group_of(d) == g
             and not cell.is_net(d.nets[1], RAMP_ENABLE) and not _rail(d.nets[1])]
    inputs = {cell.net.find(d.nets[1]) for d in other}
    if len(inputs) != 1:
        raise ValueError(f"{cell.path}: the ramp stop's gate has {len(inputs)} inputs besides "
                         f"{RAMP_ENABLE} ({', '.join(sorted(inputs)) or 'none'}); one expected")
    pol = {_polarity(d) for d in other}
    if pol != {"n", "p"}:
        raise ValueError(f"{cell.path}: the ramp stop's other input gates "
                         f"{', '.join(d.name for d in other)}: an NMOS and a PMOS side expected")
    return {"VSS": [d.name for d in other]}


def _reached(net: gfcap.Netlist, elem: gfcap.Element, pos: int,
             cache: dict[tuple[str, int], frozenset[tuple[str, int]]]) -> frozenset[tuple[str, int]]:
    """The device terminals (path, index) that node `pos` of a top-level element reaches."""
    name = elem.name.upper()
    if elem.kind != "x" or elem.model not in net.subckts:
        return frozenset({(name, pos)})
    key = (elem.model, pos)
    if key not in cache:
        child = net.subckts[elem.model]
        ports, placed = gfcap.flatten(net, child.name)
        port = ports[pos]
        cache[key] = frozenset((p.name, i) for p in placed for i, n in enumerate(p.nets) if n == port)
    return frozenset((f"{name}{gfcap.SEP}{dev}", i) for dev, i in cache[key])


def plan(net: gfcap.Netlist, top: str, gates: dict[str, list[str]]) -> list[Move]:
    """The top-level nodes to move so that exactly the gate terminals of `gates` go to their
    rails."""
    sub = net.subckts[top.lower()]
    rail_name = {p.upper(): p for p in sub.ports}
    want = {(d, 1): rail for rail, devs in gates.items() for d in devs}
    cache: dict[tuple[str, int], frozenset[tuple[str, int]]] = {}
    moves: list[Move] = []
    covered: set[tuple[str, int]] = set()
    for e in sub.elements:
        for pos, node in enumerate(e.nodes):
            reach = _reached(net, e, pos, cache)
            hit = reach & want.keys()
            if not hit:
                continue
            rails = {want[t] for t in hit}
            if hit != reach or len(rails) != 1:
                others = sorted(f"{d}.{i}" for d, i in reach - hit)
                raise ValueError(f"{net.path}:{e.line}: node {node} of {e.name} reaches the gates "
                                 f"to move and other terminals ({', '.join(others[:6])}): it "
                                 f"cannot be moved alone")
            rail = rails.pop()
            if rail.upper() not in rail_name:
                raise ValueError(f"{net.path}: the top cell {sub.name} has no port {rail}")
            covered |= hit
            moves.append(Move(e.name, e.line, pos, node, rail_name[rail.upper()],
                              tuple(sorted(f"{d}.G" for d, _ in hit))))
    missing = sorted(d for d, _ in want.keys() - covered)
    if missing:
        raise ValueError(f"{net.path}: the gates of {', '.join(missing)} are not reached by a "
                         f"node of the top cell {sub.name}")
    return moves


_COMMENT = re.compile(r";|\$ ")


def _tokens(lines: list[str], first: int) -> list[tuple[int, int, int]]:
    """(line index, start, end) of every word of the logical line that starts at line `first`
    (1-based): its continuation lines ('+') included, comment lines between them skipped, the
    '+' and end-of-line comments left out."""
    out: list[tuple[int, int, int]] = []
    for i in range(first - 1, len(lines)):
        s = lines[i]
        st = s.lstrip()
        lead = len(s) - len(st)
        if i != first - 1:
            if not st or st.startswith("*"):
                continue
            if not st.startswith("+"):
                break
            lead += 1
        cut = _COMMENT.search(s, lead)
        end = cut.start() if cut else len(s)
        out += [(i, lead + mt.start(), lead + mt.end()) for mt in re.finditer(r"\S+", s[lead:end])]
    return out


def write_copy(path: str | Path, top: str, suffix: str, gates: dict[str, list[str]]) -> Copy:
    """The netlist at `path` with the gate terminals of `gates` on their rails and its top
    subcircuit renamed TOP_SUFFIX; every other line as it was."""
    net = gfcap.parse(path)
    if top.lower() not in net.subckts:
        raise ValueError(f"{path}: no subcircuit {top}")
    moves = plan(net, top, gates)
    lines = Path(path).read_text().split("\n")
    for mv in moves:
        toks = _tokens(lines, mv.line)
        li, a, b = toks[mv.position + 1]
        if lines[li][a:b] != mv.old:
            raise ValueError(f"{path}:{mv.line}: node {mv.position + 1} of {mv.element} reads "
                             f"{lines[li][a:b]!r}, not {mv.old!r}")
        lines[li] = lines[li][:a] + mv.new + lines[li][b:]
    sub = net.subckts[top.lower()]
    new = f"{sub.name}_{suffix}"
    li, a, b = _tokens(lines, sub.line)[1]
    lines[li] = lines[li][:a] + new + lines[li][b:]
    for j in range(sub.line, len(lines)):
        words = lines[j].split()
        if words and words[0].lower() == ".ends":
            if len(words) > 1:
                a = lines[j].index(words[1], lines[j].lower().index(".ends") + 5)
                lines[j] = lines[j][:a] + new + lines[j][a + len(words[1]):]
            break
    return Copy("\n".join(lines), new, tuple(moves))


def held_on(path: str | Path, top: str) -> Copy:
    cell = _analyse(gfcap.parse(path), top)
    return write_copy(path, top, "held", clock_devices(cell))


def conventional(path: str | Path, top: str) -> Copy:
    cell = _analyse(gfcap.parse(path), top)
    gates = clock_devices(cell)
    for rail, devs in ramp_stop_devices(cell).items():
        gates.setdefault(rail, []).extend(devs)
    return write_copy(path, top, "conv", gates)


def top_block(text: str, top: str) -> str:
    """The lines from `.subckt TOP` to its `.ends` of a netlist's text."""
    lines = text.split("\n")
    words = [ln.split() for ln in lines]
    start = next((i for i, w in enumerate(words)
                  if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == top.lower()), None)
    if start is None:
        raise ValueError(f"no .subckt {top} in the copy")
    end = next((i for i in range(start, len(lines)) if words[i][:1] and words[i][0].lower() == ".ends"),
               None)
    if end is None:
        raise ValueError(f".subckt {top} has no .ends")
    return "\n".join(lines[start:end + 1])


# ---------------------------------------------------------------- the decks
def searches(m: int) -> list[phases.Search]:
    """The up order DH = 0..m of the search bench's list."""
    want = [f"up{k}" for k in range(m + 1)]
    got = {s.label: s for s in phases.search_list(m)}
    missing = [w for w in want if w not in got]
    if missing:
        raise ValueError(f"the search list has no {', '.join(missing)}")
    out = [got[w] for w in want]
    if [s.dh for s in out] != list(range(m + 1)):
        raise ValueError("the up order's searches are not DH = 0..m in turn")
    return out


def t_stop_ns(ss: Sequence[phases.Search]) -> float:
    return phases.LEAD_IN_NS + len(ss) * phases.search_ns()


def deck(cells: Sequence[tuple[str, str]], ss: Sequence[phases.Search], header: str,
         includes: Sequence[str], raw: str, m: int, tmax_ns: float = decks.TMAX_NS) -> str:
    """One ngspice deck: each (label, subcircuit) of `cells` fed from its own supply and VDDI
    ammeter, all driven by the same controls and inputs."""
    p = phases.phase_starts()
    lines = [f"charge bench: cotmatch{m} and its copies over DH = 0..{m}, controls from the timing table",
             f"* generated by `python3 -m cotmatchgen.benches.charge` (cotmatchgen/benches/charge.py)",
             f"* {len(ss)} searches of {phases.search_ns():g} ns after a {phases.LEAD_IN_NS:g} ns lead-in;"
             " phases (ns from a search's start): "
             + ", ".join(f"{n} {p[n]:g}" for n, _, _ in phases.PHASES) + f", end {p['end']:g}",
             f".include {header}"]
    lines += [f".include {inc}" for inc in includes]
    lines += ["VSS VSS 0 0"]
    for label, sub in cells:
        lb = label.upper()
        nodes = {"VDD": f"VDD_{lb}", "VDDI": f"VDDI_{lb}", "OUT": f"OUT_{lb}"}
        lines += [f"* {label}: {sub}",
                  f"VSUP_{lb} VDD_{lb} 0 {{vdd}}",
                  f"VAMM_{lb} VDD_{lb} VDDI_{lb} 0",
                  f"CLOAD_{lb} OUT_{lb} VSS {decks.LOAD_FF:g}f",
                  f"X{lb} {' '.join(nodes.get(n, n) for n in ports_for(m))} {sub}"]
    lines += ["* controls and inputs (PWL, levels in multiples of {vdd})"]
    lines += phases.sources(list(ss))
    vecs = list(SHARED) + [v for label, _ in cells for v in saved(label)]
    lines += ["", ".control", "set num_threads=1", f"option {OPTIONS}",
              f"tran 1n {t_stop_ns(ss):g}n 0 {tmax_ns:g}n",
              "set filetype=binary", f"write {raw} {' '.join(vecs)}", ".endc", "", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- the figures
def integrate(tr: Trace, name: str, t0: float, t1: float, scale: str | None = None) -> float:
    """Trapezoidal integral of a vector (times another, `scale`, if given) from t0 to t1 (s),
    the ends linearly interpolated; the window must lie inside the run."""
    if not tr.time[0] <= t0 < t1 <= tr.time[-1]:
        raise ValueError(f"{tr.path}: window {t0:.6g} s to {t1:.6g} s is not inside the run "
                         f"({tr.time[0]:.6g} to {tr.time[-1]:.6g} s)")
    v = tr[name]
    w = tr[scale] if scale else None

    def f(i: int) -> float:
        return v[i] * (w[i] if w is not None else 1.0)

    def f_at(t: float) -> float:
        return tr.at(name, t) * (tr.at(scale, t) if scale else 1.0)

    idx = [i for i in tr.window(t0, t1) if t0 < tr.time[i] < t1]
    pts = [(t0, f_at(t0))] + [(tr.time[i], f(i)) for i in idx] + [(t1, f_at(t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


@dataclass(frozen=True)
class SearchCharge:
    label: str
    dh: int
    q_vddi_pc: float      # out of the VDDI pin
    e_pj: float           # from the VDD and VDDI pins


def window_s(k: int) -> tuple[float, float]:
    """Search k's window in s: start of phase 1 (auto-zero) to the end of phase 6."""
    p = phases.phase_starts()
    t0 = (phases.LEAD_IN_NS + k * phases.search_ns()) * NS
    return t0 + p["autozero"] * NS, t0 + p["end"] * NS


def charges(tr: Trace, label: str, ss: Sequence[phases.Search]) -> list[SearchCharge]:
    lb = label.lower()
    out = []
    for k, s in enumerate(ss):
        t0, t1 = window_s(k)
        q = integrate(tr, f"i(vamm_{lb})", t0, t1) * 1e12
        e = -integrate(tr, f"i(vsup_{lb})", t0, t1, scale=f"v(vdd_{lb})") * 1e12
        for what, v in (("charge out of VDDI", q), ("energy from VDD and VDDI", e)):
            if not (math.isfinite(v) and v > 0):
                raise ValueError(f"{tr.path}: {label}, {s.label}: the {what} is {v:.6g}, not "
                                 f"positive (wrong sign, or no current)")
        out.append(SearchCharge(s.label, s.dh, q, e))
    return out


def greatest_ratio(num: Sequence[SearchCharge], den: Sequence[SearchCharge]) -> tuple[float, int]:
    """(greatest q_num / q_den over the searches, its DH); the lists must hold the same DH."""
    if not num or [c.dh for c in num] != [c.dh for c in den]:
        raise ValueError("the clocked cell and its copy do not hold the same searches")
    best = max(((a.q_vddi_pc / b.q_vddi_pc, a.dh) for a, b in zip(num, den)), key=lambda x: x[0])
    return best


def figures(clk: Sequence[SearchCharge], held: Sequence[SearchCharge],
            conv: Sequence[SearchCharge] | None = None) -> dict[str, float]:
    out: dict[str, float] = {}
    q, dh = greatest_ratio(clk, held)
    out["q_ratio"] = q
    out["q_ratio_dh"] = dh
    for a, b in zip(clk, held):
        out[f"q_clk_dh{a.dh}_pc"] = a.q_vddi_pc
        out[f"q_held_dh{a.dh}_pc"] = b.q_vddi_pc
        out[f"ratio_dh{a.dh}"] = a.q_vddi_pc / b.q_vddi_pc
        out[f"e_clk_dh{a.dh}_pj"] = a.e_pj
        out[f"e_held_dh{a.dh}_pj"] = b.e_pj
    if conv is not None:
        qc, dhc = greatest_ratio(clk, conv)
        out["q_ratio_conv"] = qc
        out["q_ratio_conv_dh"] = dhc
        for a, c in zip(clk, conv):
            out[f"q_conv_dh{c.dh}_pc"] = c.q_vddi_pc
            out[f"e_conv_dh{c.dh}_pj"] = c.e_pj
    return out


# ---------------------------------------------------------------- the command
def _rel(path: Path, start: Path) -> str:
    return os.path.relpath(path, start)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.charge")
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", ""),
                    help="a mismatch sample's seed; empty for a corner run")
    ap.add_argument("--cell", default="cotmatch8")
    ap.add_argument("--conventional", action="store_true",
                    help="also the conventional copy (a corner run only; no row judges it)")
    ap.add_argument("--one-run", action="store_true",
                    help="all cells in one ngspice run (refused for a mismatch sample)")
    ap.add_argument("--copies-only", action="store_true", help="write the copies and stop")
    a = ap.parse_args(argv)
    try:
        if not a.netlist:
            raise ValueError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        folder = Path(a.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = Path(a.netlist).resolve()
        # signoff tells a mismatch sample apart by its seed: SIGNOFF_SEED is the sample's seed
        # (1 or more) for a sample and empty for a corner run (signoff 1.6c, bench.py: "seed":
        # point.seed or "").
        sample = a.seed.strip() not in ("", "None")
        top = a.cell
        ports = gfcap.parse(netlist).subckts.get(top.lower())
        if ports is None:
            raise ValueError(f"{netlist}: no subcircuit {top}")
        m = sum(1 for p in ports.ports if re.fullmatch(r"A\d+", p))
        if list(ports.ports) != ports_for(m):
            raise ValueError(f"{netlist}: the ports of {top} are not the detector's, in order")
        copies = {"held": held_on(netlist, top)}
        if a.conventional and sample:
            raise ValueError("--conventional on a mismatch sample: the conventional copy is a "
                             "corner run's comparison")
        if a.conventional:
            copies["conv"] = conventional(netlist, top)
        for label, c in copies.items():
            (folder / f"{label}.spice").write_text(c.text)
            for mv in c.moves:
                print(f"# {label}: {mv.element} node {mv.position + 1} {mv.old} -> {mv.new} "
                      f"({', '.join(mv.reaches)})")
        if a.copies_only:
            return 0
        if not a.header:
            raise ValueError("no header: give --header or set SIGNOFF_HEADER")
        header = _rel(Path(a.header).resolve(), folder)
        ss = searches(m)
        t_stop = t_stop_ns(ss) * NS
        cells = [("clk", top)] + [(lb, c.top) for lb, c in copies.items()]
        runs: dict[str, Run] = {}
        traces: dict[str, Trace] = {}
        if a.one_run:
            if sample:
                raise ValueError("--one-run on a mismatch sample: the copies would draw their own "
                                 "mismatch, not the clocked cell's")
            blocks = folder / "copies_top.spice"
            blocks.write_text("\n".join(top_block(c.text, c.top) for c in copies.values()) + "\n")
            d = folder / "charge_all.sp"

            def write_all(tmax: float) -> Path:
                d.write_text(deck(cells, ss, header, [_rel(netlist, folder), blocks.name],
                                  "charge_all.raw", m, tmax))
                return d
            r = simulate_tries(write_all, "charge_all.raw", t_stop)
            runs["one_run"] = r
            tr = read(r.raw)
            traces = {lb: tr for lb, _ in cells}
        else:
            files = {"clk": netlist, **{lb: folder / f"{lb}.spice" for lb in copies}}
            for lb, sub in cells:
                d = folder / f"charge_{lb}.sp"

                def write_one(tmax: float, d: Path = d, lb: str = lb, sub: str = sub) -> Path:
                    d.write_text(deck([(lb, sub)], ss, header, [_rel(files[lb], folder)],
                                      f"charge_{lb}.raw", m, tmax))
                    return d
                runs[lb] = simulate_tries(write_one, f"charge_{lb}.raw", t_stop)
                traces[lb] = read(runs[lb].raw)
        got = {lb: charges(traces[lb], lb, ss) for lb, _ in cells}
        figs = figures(got["clk"], got["held"], got.get("conv"))
    except (ValueError, FileNotFoundError, RuntimeError, OSError) as e:
        print(f"charge: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for k, r in runs.items():
        print(f"cpu_{k}_s = {r.cpu_s:.3f}")
        print(f"sim_attempts_{k} = {r.attempts}")
        print(f"sim_tmax_{k}_ns = {r.tmax_ns:g}")
    print(f"cpu_total_s = {sum(r.cpu_s for r in runs.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
