"""reduce: the detector's extracted netlist, reduced for its benches (docs/cotmatch8.md,
Section 10, "The extracted netlist the benches run on").

Magic's resistance extraction of cotmatch8 (`signoff extract`, parasitics "rc") gives 1,116
wiring resistors and 3,522 capacitors, 3,301 of them between two signal nets. On that netlist
one search-bench run took 1,340 s of CPU against about 100 s on the schematic, and ngspice
spent 84 % of it factoring the matrix: each coupling capacitor adds a fill-in entry. Two
reductions give back the schematic's speed (9.0 s against 123 s for the first 1.1 us of the
tt search, one thread; docs/cotmatch8.md, Section 10):

1. The supply nets (SHORT, VDD and VSS) are each made one node: every resistor between two
   pieces of one of them (NET and NET__piece) is removed and the pieces are merged into the
   port. The largest resistance so removed, from a piece to its port, is printed (254.3 ohm on
   the layout of issue 11, a stack ring's far corner); the gates draw tens of uA in their
   edges, a few mV across it. VDDI, which carries the auto-zero current, keeps its resistors.
2. A capacitor between two signal nets smaller than COUPLE_MIN_FF (0.3 fF) is split into two
   capacitors of the same value, one from each net to VSS (grounded, as parasitic reducers
   ground small couplings), unless one of its nets is a KEPT net (GF: the floating gate, whose
   every coupling sets the steps). Capacitors to VDD or VSS stay as they are. The total
   capacitance on every net stays the same. On the layout of issue 11: about 2,590 couplings
   (83 to 86 fF) grounded, 300 to 330 (69 to 72 fF) kept, as printed by each run.

3. Capacitors between the same two nodes (in either order) are written as one capacitor, their
   values summed, under the name of the first of them. This is exact for linear capacitors and
   leaves the circuit as it is; it cuts the elements that ngspice loads at every iteration
   (on the layout of issue 11: 6,119 capacitors after step 2 into 776, 14 to 17 % less CPU per
   Newton iteration in the tt search runs of issue 16, docs/budget.md).

Every device line and every other resistor (the signal nets keep their wiring resistance) is
written unchanged; the devices and their nets are Magic's, so the reduced netlist matches the
schematic as Magic's does.

    python3 -m cotmatchgen.benches.reduce IN OUT [--top NAME]

Input: one flat `.subckt` as Magic writes it (through signoff): `*` comment lines, `X` device
lines, `C` and `R` lines with a value (a number with an optional SPICE scale: f p n u m k meg),
`.ends`; `+` continues a line. Anything else, a missing file, no `.subckt` or a value that is
not a number fails with the file and line.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SHORT = ("VDD", "VSS")
KEPT = ("GF",)
GROUND = "VSS"
COUPLE_MIN_FF = 0.3
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text: str, where: str) -> float:
    m = _VALUE.match(text)
    scale = m.group(2).lower() if m else None
    if m is None or scale not in SCALE:
        raise ValueError(f"{where}: {text!r} is not a number with a SPICE scale")
    return float(m.group(1)) * SCALE[scale]


def base(node: str) -> str:
    """The net of a node: NET for NET and NET__piece, in upper case."""
    return node.split("__")[0].upper()


@dataclass
class Summary:
    resistors_removed: int = 0
    nodes_merged: int = 0
    grounded: int = 0
    grounded_ff: float = 0.0
    kept_couplings: int = 0
    kept_ff: float = 0.0
    capacitors_in: int = 0            # capacitors after step 2, before merging
    capacitors_out: int = 0
    worst_supply_ohm: float = 0.0     # the largest resistance from a supply piece to its port

    def lines(self) -> list[str]:
        return [f"supply resistors removed: {self.resistors_removed} ({self.nodes_merged} pieces "
                f"merged into {', '.join(SHORT)}); largest removed path to a port "
                f"{self.worst_supply_ohm:.1f} ohm",
                f"couplings under {COUPLE_MIN_FF} fF grounded: {self.grounded} "
                f"({self.grounded_ff:.2f} fF); couplings kept: {self.kept_couplings} "
                f"({self.kept_ff:.2f} fF)",
                f"parallel capacitors merged: {self.capacitors_in} into {self.capacitors_out}"]


def _logical_lines(path: Path) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(path.read_text().split("\n"), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise ValueError(f"{path}:{n}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line))
    return out


def _supply_paths(res: list[tuple[str, str, float]], port: str) -> float:
    """The largest resistance from any piece of a supply to its port over removed resistors
    (Dijkstra over the supply's resistor graph)."""
    import heapq
    adj: dict[str, list[tuple[str, float]]] = {}
    for a, b, r in res:
        adj.setdefault(a, []).append((b, r))
        adj.setdefault(b, []).append((a, r))
    if port not in adj:
        return 0.0
    dist = {port: 0.0}
    q = [(0.0, port)]
    while q:
        d, a = heapq.heappop(q)
        if d > dist.get(a, float("inf")):
            continue
        for b, r in adj[a]:
            if d + r < dist.get(b, float("inf")):
                dist[b] = d + r
                heapq.heappush(q, (d + r, b))
    return max(dist.values())


def reduce_text(path: Path, top: str | None = None) -> tuple[str, Summary]:
    lines = _logical_lines(path)
    sub = [(n, ln) for n, ln in lines if ln.lower().startswith(".subckt")]
    if not sub:
        raise ValueError(f"{path}: no .subckt")
    if len(sub) > 1:
        raise ValueError(f"{path}:{sub[1][0]}: a second .subckt (the reducer takes one flat cell)")
    head = sub[0][1].split()
    if len(head) < 2 or (top and head[1].lower() != top.lower()):
        raise ValueError(f"{path}:{sub[0][0]}: the subcircuit is {head[1:2]}, not {top}")
    ports = {p.upper(): p for p in head[2:]}
    for net in SHORT:
        if net not in ports:
            raise ValueError(f"{path}: the cell has no port {net}")
    ground = ports[GROUND]
    # union-find over the supply pieces joined by their resistors
    up: dict[str, str] = {}

    def find(a: str) -> str:
        up.setdefault(a, a)
        while up[a] != a:
            up[a] = up[up[a]]
            a = up[a]
        return a

    elements: list[tuple[int, list[str]]] = []
    removed: dict[str, list[tuple[str, str, float]]] = {n: [] for n in SHORT}
    s = Summary()
    ended = False
    for n, ln in lines:
        t = ln.split()
        where = f"{path}:{n}"
        if not t or t[0].startswith("*"):
            continue
        key = t[0][0].upper()
        low = t[0].lower()
        if low.startswith(".subckt"):
            continue
        if low == ".ends":
            ended = True
            continue
        if low == ".end":
            continue
        if ended:
            raise ValueError(f"{where}: a line after .ends")
        if key == "X":
            if len(t) < 3:
                raise ValueError(f"{where}: a device line with no nodes")
        elif key in ("C", "R"):
            if len(t) != 4:
                raise ValueError(f"{where}: {t[0]} needs two nodes and a value")
            v = value(t[3], where)
            if v <= 0:
                raise ValueError(f"{where}: {t[0]} has no positive value")
            if key == "R" and not low.startswith("rfloat"):
                a, b = t[1], t[2]
                if base(a) == base(b) and base(a) in SHORT:
                    removed[base(a)].append((a, b, v))
                    ra, rb = find(a), find(b)
                    if ra != rb:
                        # the port's own name stays the representative
                        if ra.upper() in SHORT:
                            up[rb] = ra
                        else:
                            up[ra] = rb
                    continue
        else:
            raise ValueError(f"{where}: {t[0]!r} is not a device, capacitor or resistor line")
        elements.append((n, t))
    if not ended:
        raise ValueError(f"{path}: no .ends")
    for net in SHORT:
        port = ports[net]
        pieces = {a for a, b, _ in removed[net]} | {b for a, b, _ in removed[net]}
        for p in pieces:
            if find(p).upper() != net:
                raise ValueError(f"{path}: the {net} piece {p} is not joined to the port {port} "
                                 f"by its resistors")
        s.resistors_removed += len(removed[net])
        s.nodes_merged += len(pieces - {port})
        s.worst_supply_ohm = max(s.worst_supply_ohm, _supply_paths(removed[net], port))

    def node(a: str) -> str:
        return ports.get(find(a).upper(), find(a)) if a in up else a

    def is_supply(a: str) -> bool:
        return a == "0" or base(a) in SHORT

    out = [f"* reduced by cotmatchgen/benches/reduce.py from {path.name}: supply nets "
           f"{', '.join(SHORT)} one node each, couplings under {COUPLE_MIN_FF} fF between signal "
           f"nets grounded to {GROUND} (not those of {', '.join(KEPT)})",
           sub[0][1]]
    # step 3: one capacitor per pair of nodes, in the order of each pair's first capacitor
    caps: dict[tuple[str, str], list] = {}   # pair: [name, node, node, farad]

    def cap(name: str, a: str, b: str, v: float) -> None:
        s.capacitors_in += 1
        pair = (a, b) if a <= b else (b, a)
        if pair in caps:
            caps[pair][3] += v
        else:
            caps[pair] = [name, a, b, v]

    for n, t in elements:
        key = t[0][0].upper()
        if key == "X":
            # a device's nodes: every field before the first name=value and the model name
            k = next((i for i, f in enumerate(t) if "=" in f), len(t))
            out.append(" ".join([t[0]] + [node(a) for a in t[1:k - 1]] + t[k - 1:]))
            continue
        a, b = node(t[1]), node(t[2])
        if key == "C":
            if a == b:
                continue
            v = value(t[3], f"{path}:{n}")
            if not is_supply(a) and not is_supply(b):
                if v * 1e15 < COUPLE_MIN_FF and base(a) not in KEPT and base(b) not in KEPT:
                    cap(f"{t[0]}_a", a, ground, v)
                    cap(f"{t[0]}_b", b, ground, v)
                    s.grounded += 1
                    s.grounded_ff += v * 1e15
                    continue
                s.kept_couplings += 1
                s.kept_ff += v * 1e15
            cap(t[0], a, b, v)
            continue
        out.append(" ".join([t[0], a, b] + t[3:]))
    for name, a, b, v in caps.values():
        out.append(f"{name} {a} {b} {v:.9g}")
    s.capacitors_out = len(caps)
    out.append(f".ends {head[1]}")
    for line in s.lines():
        out.insert(1, f"* {line}")
    return "\n".join(out) + "\n", s


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.reduce",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("input")
    ap.add_argument("output")
    ap.add_argument("--top", default="cotmatch8")
    a = ap.parse_args(argv)
    try:
        text, s = reduce_text(Path(a.input), a.top)
    except (OSError, ValueError) as e:
        print(f"reduce: FAIL: {e}", file=sys.stderr)
        return 1
    Path(a.output).parent.mkdir(parents=True, exist_ok=True)
    Path(a.output).write_text(text)
    for line in s.lines():
        print(f"reduce: {line}")
    print(f"reduce: wrote {a.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
