"""latch: the strobed latch's input offset (architecture, Section 2, "Sense amplifier"; issue 19,
item 4), a command bench on the drawn latch alone:

    python3 -m cotmatchgen.benches.latch            the trim search (signoff's bench `latch`)
    python3 -m cotmatchgen.benches.latch --ramp     the second reading (bench `latch_ramp`)

Inputs. INP = CM + vd/2 and INN = CM - vd/2 from ideal sources, at the common modes of the
thresholds k = 0, 4 and 7: CM(k) = V_INV - k x step (COMMON_MODES, with their source). STROBE
from an ideal pulse: low for STROBE_AT_NS (outputs reset), then high; Q and QB are read at
READ_AT_NS: a decision is clear when one is above 0.8 VDD and the other below 0.2 VDD. Q
and QB each carry LOAD_FF.

Trim search. One ngspice run per sample; its control block does the whole search at each
common mode: vd = +RANGE_MV and -RANGE_MV first (the latch must give Q and QB there: the
sense), then a binary search of [-RANGE_MV, +RANGE_MV] until the bracket is at most
RESOLUTION_MV wide; each transient moves only the sources' DC values (alter), so the sample's
mismatch stays. Every transient prints one line

    TRIM k=K vd_mv=VD q=VQ qb=VQB

and each search its end, TRIMEND k=K lo_mv=LO hi_mv=HI. The post-processor (parse, offset_of)
reads every line again: each decision must be clear (one output above VDD/2, the other below),
the sense right at both ends, the decisions monotone in vd (every QB below every Q), the bracket
at most RESOLUTION_MV wide and equal to the control block's. The offset at a common mode is the
middle of the bracket: the input difference V(INP) - V(INN) at which the decision flips, in mV
(positive: INP must be that much above INN for Q). `offset_mv` is the offset of the worst
common mode, the one of greatest magnitude, signed.

Second reading (--ramp, tt only). A known offset of PLANT_MV is put in series with INN (so the
decision flips near vd = +PLANT_MV plus the latch's own offset), at the common mode of k = 4:
the trim search as above, and a slow ramp of vd under a strobe clock: vd rises linearly from
PLANT_MV - RAMP_HALF_MV to PLANT_MV + RAMP_HALF_MV over RAMP_STROBES strobe periods, and the
decision of each strobe is read from the waveform (a different reading: no search). The ramp's
window is centred on the trim search's result (rounded to 0.1 mV): a trim result off by more
than RAMP_HALF_MV leaves the flip outside the window, and the bench fails ("the decision never
flips"). The flip is the middle between the last strobe that gave QB and the first that gave
Q; the decisions must be monotone. Printed: offset_trim_mv, offset_ramp_mv and their difference offset_diff_mv.

Every figure is printed as `name = value`; cpu_s is the CPU time of the ngspice runs. Exit 1
when a run fails or a line cannot be read: a check that can't run fails.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .ngrun import SimulationError, bench_paths, run_ngspice, simulate
from .raw import read

# The common modes (V): V_INV = 1.5092 V at tt 27 C (search bench on the schematic, cotmatch8
# design notes, Section 7, table of the issue 10 sizing) and the floating-gate step C / C_TOT x
# VDD = 128.0 mV at tt (same notes, Section 6). At the decision the two floating gates sit near
# V_INV - k x step (the detector about 0.55 step above, the replica about 0.45 step below at
# DH = k + 1; architecture, Section 2, margin).
V_INV_TT = 1.5092
STEP_TT = 0.1280
KS = (0, 4, 7)
COMMON_MODES = {k: round(V_INV_TT - k * STEP_TT, 4) for k in KS}   # 1.5092, 0.9972, 0.6132 V

RANGE_MV = 102.4         # the search's first bracket, +-: twice the 50 mV limit, so that an
                         # offset past the limit is measured, not lost
RESOLUTION_MV = 0.2      # the bracket at the end
STROBE_AT_NS = 2.0       # STROBE rises here (0.1 ns edges)
READ_AT_NS = 13.5        # Q and QB read here, 11.5 ns after STROBE
TRAN_STOP_NS = 14.0
TRAN_STEP_NS = 0.05
TRAN_MAX_NS = 0.1        # the largest step, the same in both readings
RELTOL = 1e-5            # a decision at 0.1 mV of input needs the solution to 1e-4 of 1 V: the
                         # default 1e-3 gave a ramp that was not monotone at 0.1 mV steps
LOAD_FF = 10.0           # on each of Q and QB
PORTS = ["VDD", "VSS", "INP", "INN", "STROBE", "Q", "QB"]

PLANT_MV = 5.0           # second reading: known offset in series with INN
RAMP_K = 4
RAMP_HALF_MV = 2.0
RAMP_STROBES = 40        # 0.1 mV of vd per strobe
STROBE_PERIOD_NS = 24.0  # low 12 ns, high 12 ns
STROBE_LOW_NS = 12.0
RAMP_READ_NS = 11.5      # after each rise


class BenchError(ValueError):
    """A line that cannot be read, a decision that is not clear or a search that disagrees."""


@dataclass(frozen=True)
class Step:
    k: int
    vd_mv: float
    decision: int        # +1: Q high (INP wins), -1: QB high


HIGH, LOW = 0.8, 0.2     # a clear decision: one output above 0.8 VDD, the other below 0.2 VDD


def decide(q: float, qb: float, vdd: float) -> int:
    """+1 when Q is high and QB low, -1 for the reverse; anything else is no decision."""
    hi, lo = HIGH * vdd, LOW * vdd
    if q > hi and qb < lo:
        return 1
    if qb > hi and q < lo:
        return -1
    raise BenchError(f"no clear decision: V(Q) = {q:g} V, V(QB) = {qb:g} V (high above "
                     f"{hi:g} V, low below {lo:g} V)")


TRIM_RE = re.compile(r"^TRIM k=(\S+) vd_mv=(\S+) q=(\S+) qb=(\S+)\s*$")
END_RE = re.compile(r"^TRIMEND k=(\S+) lo_mv=(\S+) hi_mv=(\S+)\s*$")


def _num(s: str, what: str) -> float:
    try:
        v = float(s)
    except ValueError:
        raise BenchError(f"{what}: {s!r} is not a number") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: {s!r} is not finite")
    return v


def parse(text: str, vdd: float) -> tuple[dict[int, list[Step]], dict[int, tuple[float, float]]]:
    """The TRIM and TRIMEND lines of a run's log, by k. A line that starts with TRIM but does not
    read fails."""
    steps: dict[int, list[Step]] = {}
    ends: dict[int, tuple[float, float]] = {}
    for ln in text.splitlines():
        s = ln.strip()
        if not s.startswith("TRIM"):
            continue
        m = TRIM_RE.match(s)
        if m:
            k = int(_num(m.group(1), "k"))
            vd = _num(m.group(2), "vd_mv")
            d = decide(_num(m.group(3), "q"), _num(m.group(4), "qb"), vdd)
            steps.setdefault(k, []).append(Step(k, vd, d))
            continue
        m = END_RE.match(s)
        if m:
            k = int(_num(m.group(1), "k"))
            if k in ends:
                raise BenchError(f"k = {k}: two TRIMEND lines")
            ends[k] = (_num(m.group(2), "lo_mv"), _num(m.group(3), "hi_mv"))
            continue
        raise BenchError(f"unread line: {s!r}")
    return steps, ends


def flip(points: list[tuple[float, int]], what: str) -> tuple[float, float]:
    """(lo, hi): the greatest vd that gave QB and the least that gave Q. The decisions must be
    monotone: every QB below every Q."""
    qb = [v for v, d in points if d < 0]
    q = [v for v, d in points if d > 0]
    if not qb or not q:
        raise BenchError(f"{what}: the decision never flips ({len(q)} Q, {len(qb)} QB)")
    lo, hi = max(qb), min(q)
    if lo >= hi:
        raise BenchError(f"{what}: the decisions are not monotone in vd (QB at {lo:g} mV, Q at "
                         f"{hi:g} mV)")
    return lo, hi


def offset_of(steps: list[Step], end: tuple[float, float] | None, k: int,
              range_mv: float = RANGE_MV, resolution_mv: float = RESOLUTION_MV) -> float:
    """The offset (mV) of one common mode's search, checked as the module says."""
    what = f"k = {k}"
    if not steps:
        raise BenchError(f"{what}: no search")
    if end is None:
        raise BenchError(f"{what}: the search has no end line")
    tops = [s for s in steps if abs(s.vd_mv - range_mv) < 1e-6]
    bots = [s for s in steps if abs(s.vd_mv + range_mv) < 1e-6]
    if not tops or not bots:
        raise BenchError(f"{what}: the search did not run vd = +-{range_mv:g} mV")
    if any(s.decision != 1 for s in tops) or any(s.decision != -1 for s in bots):
        raise BenchError(f"{what}: wrong sense or an offset past {range_mv:g} mV: vd = "
                         f"+{range_mv:g} mV gave {'Q' if tops[0].decision > 0 else 'QB'}, "
                         f"-{range_mv:g} mV gave {'Q' if bots[0].decision > 0 else 'QB'}")
    lo, hi = flip([(s.vd_mv, s.decision) for s in steps], what)
    if hi - lo > resolution_mv + 1e-6:
        raise BenchError(f"{what}: the bracket {lo:g} to {hi:g} mV is wider than "
                         f"{resolution_mv:g} mV")
    if abs(end[0] - lo) > 1e-4 or abs(end[1] - hi) > 1e-4:
        raise BenchError(f"{what}: the control block ended at {end[0]:g} to {end[1]:g} mV, the "
                         f"decisions give {lo:g} to {hi:g} mV")
    return (lo + hi) / 2


def worst(offsets: dict[int, float]) -> tuple[int, float]:
    """The common mode of greatest |offset| (the lower k on a tie) and its signed offset."""
    if not offsets:
        raise BenchError("no offsets")
    k = max(sorted(offsets), key=lambda j: abs(offsets[j]))
    return k, offsets[k]


def offsets(text: str, vdd: float, ks: tuple[int, ...] = KS) -> dict[int, float]:
    steps, ends = parse(text, vdd)
    extra = sorted(set(steps) - set(ks))
    if extra:
        raise BenchError(f"searches at k = {extra}, not asked for")
    return {k: offset_of(steps.get(k, []), ends.get(k), k) for k in ks}


def ramp_flip(decisions: list[tuple[float, int]]) -> float:
    """The slow ramp's flip (mV): the middle between the last strobe that gave QB and the first
    that gave Q; the decisions must be monotone in vd."""
    if len(decisions) < 2:
        raise BenchError("the ramp has fewer than two strobes")
    lo, hi = flip(decisions, "ramp")
    return (lo + hi) / 2


# ---- decks -----------------------------------------------------------------------------------
def _head(header: str, netlist: str, cell: str, plant_mv: float = 0.0) -> list[str]:
    vn = "INN" if plant_mv == 0.0 else "INNS"
    lines = [
        "latch bench: the strobed latch alone, inputs from ideal sources",
        f".include {header}",
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VP INP 0 DC 1.5",
        f"VN {vn} 0 DC 1.5",
    ]
    if plant_mv:
        lines.append(f"VOS INN {vn} DC {plant_mv / 1000:.6g}")
    lines += [
        f"XDUT {' '.join(PORTS)} {cell}",
        f"CQ Q 0 {LOAD_FF:g}f",
        f"CQB QB 0 {LOAD_FF:g}f",
        f".options reltol={RELTOL:g}",
    ]
    return lines


def trim_deck(header: str, netlist: str, cell: str, vdd: float,
              cms: dict[int, float] = COMMON_MODES, plant_mv: float = 0.0) -> str:
    """The deck whose control block runs the trim search at each common mode."""
    lines = _head(header, netlist, cell, plant_mv)
    lines.append(f"VS STROBE 0 PULSE(0 {{vdd}} {STROBE_AT_NS:g}n 0.1n 0.1n 100n 200n)")
    lines += [".control", f"let vh = {vdd / 2:.6g}"]
    for k, cm in cms.items():
        lines += [
            f"let cm = {cm:.6g}",
            f"let lo = -{RANGE_MV:g}",
            f"let hi = {RANGE_MV:g}",
            "let first = 1",
            "let ends = 2",
            "while ends + (hi - lo > " + f"{RESOLUTION_MV + 1e-6:.9g}" + ") > 0",
            "  if ends > 1",
            f"    let mid = {RANGE_MV:g}",
            "  else",
            "    if ends > 0",
            f"      let mid = -{RANGE_MV:g}",
            "    else",
            "      let mid = (lo + hi) / 2",
            "    end",
            "  end",
            "  let a = cm + mid / 2000",
            "  alter vp dc = $&a",
            "  let a = cm - mid / 2000",
            "  alter vn dc = $&a",
            f"  tran {TRAN_STEP_NS:g}n {TRAN_STOP_NS:g}n 0 {TRAN_MAX_NS:g}n",
            f"  meas tran mq find v(q) at={READ_AT_NS:g}n",
            f"  meas tran mqb find v(qb) at={READ_AT_NS:g}n",
            f"  echo \"TRIM k={k} vd_mv=$&mid q=$&mq qb=$&mqb\"",
            "  if ends > 0",
            "    let ends = ends - 1",
            "  else",
            "    if mq > vh",
            "      let hi = mid",
            "    else",
            "      let lo = mid",
            "    end",
            "  end",
            "  destroy all",
            "end",
            f"echo \"TRIMEND k={k} lo_mv=$&lo hi_mv=$&hi\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ramp_deck(header: str, netlist: str, cell: str, vdd: float, cm: float,
              raw_name: str, centre_mv: float) -> tuple[str, list[tuple[float, float]]]:
    """The slow-ramp deck over centre_mv +- RAMP_HALF_MV and, for each strobe, (read time in
    s, vd in mV at its rise)."""
    lines = _head(header, netlist, cell, PLANT_MV)
    n, per = RAMP_STROBES, STROBE_PERIOD_NS
    t_end = n * per
    c = round(centre_mv, 1)
    v0, v1 = c - RAMP_HALF_MV, c + RAMP_HALF_MV

    def vd_at(t_ns: float) -> float:
        return v0 + (v1 - v0) * t_ns / t_end
    # the sources ramp linearly over the whole run; vd at a strobe is taken at its rise
    lines[5] = (f"VP INP 0 PWL(0 {cm + v0 / 2000:.9g} {t_end:g}n {cm + v1 / 2000:.9g})")
    lines[6] = (f"VN INNS 0 PWL(0 {cm - v0 / 2000:.9g} {t_end:g}n {cm - v1 / 2000:.9g})")
    lines.append(f"VS STROBE 0 PULSE(0 {{vdd}} {STROBE_LOW_NS:g}n 0.1n 0.1n "
                 f"{per - STROBE_LOW_NS - 0.2:g}n {per:g}n)")
    reads = [((i * per + STROBE_LOW_NS + RAMP_READ_NS) * 1e-9, vd_at(i * per + STROBE_LOW_NS))
             for i in range(n)]
    lines += [".control", "set filetype=binary", f"tran {TRAN_STEP_NS:g}n {t_end:g}n 0 {TRAN_MAX_NS:g}n",
              f"write {raw_name} v(q) v(qb) v(strobe)", ".endc", ".end", ""]
    return "\n".join(lines), reads


def cell_in(netlist_text: str, name: str) -> list[str]:
    """The ports of subcircuit `name` in the netlist; they must be the latch's, in order."""
    for ln in netlist_text.splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            ports = [p for p in f[2:] if "=" not in p]
            if [p.upper() for p in ports] != PORTS:
                raise BenchError(f"{name}: ports {ports}, not {PORTS}")
            return ports
    raise BenchError(f"the netlist has no subcircuit {name}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.latch")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    ap.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", ""))
    ap.add_argument("--cell", default="")
    ap.add_argument("--ramp", action="store_true")
    a = ap.parse_args(argv)
    try:
        if not a.netlist or not a.header or not a.vdd:
            raise BenchError("needs --netlist, --header and --vdd (or SIGNOFF_NETLIST, "
                             "SIGNOFF_HEADER and SIGNOFF_VDD)")
        vdd = _num(a.vdd, "vdd")
        folder, header, netlist = bench_paths(a.dir, a.header, a.netlist)
        if a.cell:
            cell = a.cell
        else:
            from ..cells.latch import StrobedLatch
            cell = StrobedLatch().name
        cell_in(netlist.read_text(errors="replace"), cell)
        hrel, nrel = os.path.relpath(header, folder), os.path.relpath(netlist, folder)
        cpu = 0.0
        if not a.ramp:
            deck = folder / "latch_trim.sp"
            deck.write_text(trim_deck(hrel, nrel, cell, vdd))
            r = _run_log(deck)
            cpu += r[1]
            offs = offsets(r[0], vdd)
            k, off = worst(offs)
            for j in KS:
                print(f"cm_k{j}_v = {COMMON_MODES[j]:.4f}")
                print(f"offset_k{j}_mv = {offs[j]:.3f}")
            print(f"worst_k = {k}")
            print(f"offset_mv = {off:.3f}")
        else:
            cm = COMMON_MODES[RAMP_K]
            deck = folder / "latch_ramp_trim.sp"
            deck.write_text(trim_deck(hrel, nrel, cell, vdd, {RAMP_K: cm}, PLANT_MV))
            r = _run_log(deck)
            cpu += r[1]
            off_trim = offsets(r[0], vdd, (RAMP_K,))[RAMP_K]
            raw_name = "latch_ramp.raw"
            text, reads = ramp_deck(hrel, nrel, cell, vdd, cm, raw_name, off_trim)
            deck2 = folder / "latch_ramp.sp"
            deck2.write_text(text)
            run = simulate(deck2, raw_name, RAMP_STROBES * STROBE_PERIOD_NS * 1e-9)
            cpu += run.cpu_s
            tr = read(run.raw)
            dec = [(vd, decide(tr.at("v(q)", t), tr.at("v(qb)", t), vdd)) for t, vd in reads]
            off_ramp = ramp_flip(dec)
            print(f"plant_mv = {PLANT_MV:g}")
            print(f"offset_trim_mv = {off_trim:.3f}")
            print(f"offset_ramp_mv = {off_ramp:.3f}")
            print(f"offset_diff_mv = {off_trim - off_ramp:.3f}")
        print(f"cpu_s = {cpu:.3f}")
    except (BenchError, FileNotFoundError, SimulationError, OSError) as e:
        print(f"latch bench: {e}", file=sys.stderr)
        return 1
    return 0


def _run_log(deck: Path) -> tuple[str, float]:
    """Run a deck that writes no waveform; its log's text and the CPU seconds. Any error line
    (ngrun.LOG_ERROR) or exit code fails."""
    text, cpu, rc, errors = run_ngspice(deck)
    if rc != 0 or errors:
        why = errors[0] if errors else f"exit code {rc}"
        raise SimulationError(f"{deck.name}: the simulation failed ({why}); see "
                              f"{deck.with_suffix('.log').name}")
    return text, cpu


if __name__ == "__main__":
    sys.exit(main())
