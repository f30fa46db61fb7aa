"""latchcap: the capacitances of the strobed latch's matched nodes, read from its extracted
netlist, side A against side B (docs/latch.md, Section 3).

Input: the flat netlist that Magic writes for signoff (the pex check's
build/signoff/NAME/netlists/CELL.spice, or `signoff extract CONFIG CELL`), read by
gfcap.read_node, which refuses what it cannot read (a missing file, a line or a device it does
not know, a resistor between two nets, no such cell or net) with the file and line.

For each pair of nets (XA, XB), (YA, YB), (QB, Q), (INP, INN), and for each net of it:
- wire_ff: the sum of the wiring capacitors from its pieces to other nets;
- to_ff: the same by other net, side B's net naming the other nets by their mirror images
  (XB's capacitance to YB is listed under YA, to XA under XB, so that the columns compare);
- gate_ff: the MOS gates on the net at the high end of gfcap's bound (channel and both
  overlaps, W (L + 2 lov) Cox, the kit's oxide); for INP and INN the input pair's gate
  capacitance, which adds to a floating gate's C_TOT in the sense amplifier;
- junction and overlap of the drains on the net (device_ff minus gate_ff): gfcap's high bound.
The difference B - A of the wiring is the figure: `--max-diff-ff X` fails (exit 1) when the
magnitude of any pair's wiring difference, or of any term of to_ff, exceeds X fF.

    python3 -m cotmatchgen.benches.latchcap NETLIST [--top CELL] [--max-diff-ff X]
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .gfcap import GfCaps, read_node

PAIRS = (("XA", "XB"), ("YA", "YB"), ("QB", "Q"), ("INP", "INN"))
SWAP = {b: a for a, b in PAIRS} | {a: b for a, b in PAIRS}   # the mirror image's net


@dataclass(frozen=True)
class NodeCap:
    net: str
    wire_ff: float
    to_ff: dict[str, float]
    gate_ff: float
    device_ff: float


@dataclass(frozen=True)
class PairCap:
    a: NodeCap
    b: NodeCap

    @property
    def wire_diff_ff(self) -> float:
        return self.b.wire_ff - self.a.wire_ff

    def to_diff_ff(self) -> dict[str, float]:
        keys = sorted(set(self.a.to_ff) | set(self.b.to_ff))
        return {k: self.b.to_ff.get(k, 0.0) - self.a.to_ff.get(k, 0.0) for k in keys}

    def worst(self) -> tuple[str, float]:
        """The term of greatest magnitude: 'wire' (the totals) or an other net's name."""
        best = ("wire", self.wire_diff_ff)
        for k, v in self.to_diff_ff().items():
            if abs(v) > abs(best[1]):
                best = (k, v)
        return best


@dataclass
class LatchCaps:
    path: str
    top: str
    pairs: list[PairCap] = field(default_factory=list)


def _node(r: GfCaps, net: str, side_b: bool) -> NodeCap:
    to: dict[str, float] = {}
    for other, v in r.wire_ff.items():
        k = SWAP.get(other, other) if side_b else other
        to[k] = to.get(k, 0.0) + v
    gate = sum(d.gate_high_ff for d in r.devices)
    return NodeCap(net, r.wire_total_ff, to, gate, r.device_ff)


def top_of(path: str | Path) -> str:
    """The one .subckt of a flat netlist."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{p}: no such netlist")
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", p.read_text())
    if len(names) != 1:
        raise ValueError(f"{p}: {len(names)} subcircuits; give --top")
    return names[0]


def read(path: str | Path, top: str | None = None, corner: str = "tt") -> LatchCaps:
    t = top or top_of(path)
    out = LatchCaps(str(path), t)
    for a, b in PAIRS:
        ra = read_node(path, t, corner, a)
        rb = read_node(path, t, corner, b)
        out.pairs.append(PairCap(_node(ra, a, False), _node(rb, b, True)))
    return out


def report(c: LatchCaps) -> str:
    lines = [f"latchcap: {c.path} ({c.top}), fF", "",
             "| nets | wiring A | wiring B | B - A | worst term (B - A) | gates A | gates B | "
             "drains A | drains B |", "|---|---|---|---|---|---|---|---|---|"]
    for p in c.pairs:
        k, v = p.worst()
        lines.append(f"| {p.a.net}/{p.b.net} | {p.a.wire_ff:.3f} | {p.b.wire_ff:.3f} | "
                     f"{p.wire_diff_ff:+.3f} | {k} {v:+.3f} | {p.a.gate_ff:.3f} | "
                     f"{p.b.gate_ff:.3f} | {p.a.device_ff - p.a.gate_ff:.3f} | "
                     f"{p.b.device_ff - p.b.gate_ff:.3f} |")
    lines.append("")
    for p in c.pairs:
        lines.append(f"{p.a.net}/{p.b.net} wiring by other net (B's named by their mirror images), A, B, B - A:")
        for k, v in p.to_diff_ff().items():
            lines.append(f"  {k:10s} {p.a.to_ff.get(k, 0.0):7.3f} {p.b.to_ff.get(k, 0.0):7.3f} "
                         f"{v:+7.3f}")
    return "\n".join(lines) + "\n"


def check(c: LatchCaps, max_diff_ff: float) -> list[str]:
    """The pairs whose worst term exceeds max_diff_ff in magnitude, as messages."""
    if not (isinstance(max_diff_ff, (int, float)) and math.isfinite(max_diff_ff)
            and max_diff_ff >= 0):
        raise ValueError(f"max_diff_ff: {max_diff_ff!r} is not a number of fF at least 0")
    out = []
    for p in c.pairs:
        k, v = p.worst()
        if abs(v) > max_diff_ff:
            out.append(f"{p.a.net}/{p.b.net}: {k} differs by {v:+.3f} fF (limit {max_diff_ff} fF)")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="latchcap", description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("--top")
    ap.add_argument("--max-diff-ff", type=float)
    a = ap.parse_args(argv)
    try:
        c = read(a.netlist, a.top)
    except (OSError, ValueError) as e:
        print(f"latchcap: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(report(c))
    if a.max_diff_ff is not None:
        bad = check(c, a.max_diff_ff)
        for m in bad:
            print(f"latchcap: {m}", file=sys.stderr)
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
