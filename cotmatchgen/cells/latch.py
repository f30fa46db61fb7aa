"""StrobedLatch: the sense amplifier's strobed latch (architecture, Section 2, "Sense amplifier
(cell `cotflag8`)"; design review of the plan, finding 20).

Ports (order fixed; the cotflag8 schematic instances the cell by them): VDD VSS INP INN STROBE
Q QB.

Behaviour. While STROBE is low, Q and QB are both low. After STROBE rises, Q goes high when
V(INP) > V(INN) and QB goes high when V(INN) > V(INP); both hold until STROBE falls. INP and
INN are the gates of a PMOS input pair: the common mode runs from about 1.9 V down to about
0.5 V, where an NMOS pair carries nanoamperes (finding 20).

Circuit (devices by instance; every device is sg13_hv_nmos or sg13_hv_pmos; every pair is a
MatchedPair ABAB of one finger each, its A device left of the layout's axis):

    XSIA, XSIB   inverters    STROBE -> STB, in parallel (STB high while STROBE is low)
    XTAIL   PMOS pair         both drains TAIL, gates STB, source VDD: the tail, two fingers
    XPIN1.. PMOS pair rows    gate INP, drain XA; gate INN, drain XB; source TAIL (f_in rows)
    XNX1..  NMOS pair rows    drain XA, gate XB; drain XB, gate XA; source VSS (f_x rows;
                              the cross-coupled pair that regenerates)
    XRST    NMOS pair         drains XA, XB, both gates STB, source VSS
                              (the precharge: XA and XB held at VSS while STROBE is low)
    XB1A, XB2A   inverters    XA -> YA -> QB
    XB1B, XB2B   inverters    XB -> YB -> Q

While STROBE is low, STB is high: the tail is off and XRST holds XA and XB at VSS, so YA and YB
are high and Q and QB low. When STROBE rises, STB falls: XRST lets go and the tail turns on.
The input device with the lower gate carries more current and charges its drain faster; once
the drains pass the NMOS threshold the cross-coupled pair pulls the slower drain back to VSS,
and the faster one rises to near VDD through its input device and the tail. With V(INP) >
V(INN), the INN device wins: XB goes high, XA low, so Q = buffer(XB) is high and QB low. The
winning drain stays high through its input device while STROBE is high; the losing drain is
held at VSS by the cross-coupled NMOS.

Balance of XA and XB. A dynamic latch turns a capacitance difference between its two drains
into an offset: in a first schematic run (tt) the two dummies of an ABBA pair, both on one
drain, moved the decision by 13 to 16 mV, and the grid router's wiring gave XB 1.5 fF more than
XA (36 to 46 mV at tt, docs/latch.md). The layout is therefore two mirror images about one axis
(cells/latch_layout.py): each pair row is its own mirror image with A and B exchanged (one
dummy on each drain), and the rows alternate in ABBA order (row_swapped), so that each side's
devices have one centroid.

Output buffers. Each drain drives one first inverter of the same size, so that a load on Q or
QB does not unbalance the regeneration; the first inverter's trip point is set above the
losing drain's peak (its NMOS is long), so the losing side's buffer does not glitch.

The current mirror has no place in this latch: the tail is a switch, so no current flows while
STROBE is low and the cell needs no bias pin; a mirrored tail would need a reference current
(and a bias port or an rppd) for a current that a switch on STB gives without one.

Layout (draw): each part stands in its own guard rings (the listed primitives and gates); the
left half is wired by the grid router on Metal2 to Metal4 (cotmatchgen/route.py) and mirrored;
ports on Metal3 at the cell's edges (cells/latch_layout.py).
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, tech
from ..primitives.base import Primitive, check_int
from ..primitives.pair import MatchedPair
from .logic import Gate

PORTS = ["VDD", "VSS", "INP", "INN", "STROBE", "Q", "QB"]
ROWS_MAX = 8   # rows of one pair


def _sz(w: float, l: float) -> str:
    return f"{tech.nm(w) / 1000:g}x{tech.nm(l) / 1000:g}".replace(".", "p")


def row_swapped(k: int) -> bool:
    """Row k (0 from the bottom) of a pair drawn in rows: False when its A device (left of the
    axis) takes side A's nets, True when it takes side B's. Rows in ABBA order (k mod 4 in
    1, 2 swapped), so that with an even row count each side's devices have one centroid."""
    return k % 4 in (1, 2)


@dataclass(frozen=True)
class StrobedLatch(Primitive):
    # input pair (PMOS): each device's total width, length, fingers; each finger is one row
    # (a MatchedPair ABAB of one finger each), rows in ABBA order: an even count
    w_in: float = 4.0
    l_in: float = 1.0
    f_in: int = 2
    # cross-coupled NMOS pair, drawn as the input pair
    w_x: float = 2.0
    l_x: float = 1.0
    f_x: int = 2
    # precharge NMOS pair (one row, ABAB, one finger each): each device's width
    w_rst: float = 1.2
    l_rst: float = 0.6
    # tail (PMOS): total width, drawn as two parallel fingers of half the width (MatchedPair
    # ABAB of one finger each, both drains on TAIL), so that it is its own mirror image
    w_tail: float = 2.0
    l_tail: float = 0.5
    # first output inverter (on XA and XB), second (Q, QB), strobe inverter (two, one on each
    # side of the axis, in parallel)
    buf1: Gate = field(default_factory=lambda: Gate("inv", wn=0.5, ln=1.0, wp=1.0, lp=0.5))
    buf2: Gate = field(default_factory=lambda: Gate("inv", wn=0.5, ln=0.6, wp=1.0, lp=0.5))
    sinv: Gate = field(default_factory=lambda: Gate("inv", wn=0.5, ln=0.6, wp=1.0, lp=0.5))
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        check_int("f_in", self.f_in, 2, ROWS_MAX)
        check_int("f_x", self.f_x, 2, ROWS_MAX)
        for label, f in (("f_in", self.f_in), ("f_x", self.f_x)):
            if f % 2:
                raise ValueError(f"{label}: {f} is odd; the rows of a common-centroid pair "
                                 f"(ABBA order of rows) need an even count")
        for label, w, f in (("w_in", self.w_in, self.f_in), ("w_x", self.w_x, self.f_x),
                            ("w_tail", self.w_tail, 2)):
            if tech.nm(w, label) % (f * tech.GRID):
                raise ValueError(f"{label}: {w} um in {f} fingers is off the {tech.GRID} nm grid")
        # each part against its own bounds (HvMos's ratings, the grid)
        self.pin_pair()
        self.cross_pair()
        self.rst_pair()
        self.tail()
        for label in ("buf1", "buf2", "sinv"):
            g = getattr(self, label)
            if not isinstance(g, Gate) or g.function != "inv":
                raise ValueError(f"{label}: must be a Gate('inv'), got {g!r}")
            if not g.ring:
                raise ValueError(f"{label}: {g.name} has no rings; the latch places each gate "
                                 f"in its own rings")

    # the parts: every pair is a MatchedPair ABAB of one finger each, which is its own mirror
    # image with A and B exchanged
    def pin_pair(self) -> MatchedPair:
        """One row of the input pair."""
        return MatchedPair("p", tech.nm(self.w_in) / self.f_in / 1000, self.l_in, fingers=1,
                           pattern="ABAB", ring=True, kit=self.kit)

    def cross_pair(self) -> MatchedPair:
        """One row of the cross-coupled pair."""
        return MatchedPair("n", tech.nm(self.w_x) / self.f_x / 1000, self.l_x, fingers=1,
                           pattern="ABAB", ring=True, kit=self.kit)

    def rst_pair(self) -> MatchedPair:
        return MatchedPair("n", self.w_rst, self.l_rst, fingers=1, pattern="ABAB", ring=True,
                           kit=self.kit)

    def tail(self) -> MatchedPair:
        return MatchedPair("p", tech.nm(self.w_tail) / 2 / 1000, self.l_tail, fingers=1,
                           pattern="ABAB", ring=True, kit=self.kit)

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        b1, b2, si = self.buf1, self.buf2, self.sinv
        return (f"latch_in{_sz(self.w_in, self.l_in)}f{self.f_in}"
                f"_x{_sz(self.w_x, self.l_x)}f{self.f_x}"
                f"_r{_sz(self.w_rst, self.l_rst)}_t{_sz(self.w_tail, self.l_tail)}"
                f"_b{_sz(b1.wn, b1.ln)}n{_sz(b1.wp, b1.lp)}p"
                f"_o{_sz(b2.wn, b2.ln)}n{_sz(b2.wp, b2.lp)}p"
                f"_s{_sz(si.wn, si.ln)}n{_sz(si.wp, si.lp)}p")

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    def pin_directions(self) -> dict[str, str]:
        return {"INP": "INPUT", "INN": "INPUT", "STROBE": "INPUT", "Q": "OUTPUT",
                "QB": "OUTPUT"}

    def subckts(self) -> list[Primitive]:
        out: list[Primitive] = []
        for p in (self.sinv, self.tail(), self.pin_pair(), self.cross_pair(), self.rst_pair(),
                  self.buf1, self.buf2):
            if p.name not in [q.name for q in out]:
                out.append(p)
        return out

    def instances(self) -> list[tuple[str, Primitive, dict[str, str]]]:
        """(instance, part, {part port: net}) of every part, in the netlist's order. Side A
        (XA, INP, YA, QB) is left of the layout's axis, side B right; a pair row's A device is
        left. In a swapped row (row_swapped) the left device takes side A's nets."""
        out: list[tuple[str, Primitive, dict[str, str]]] = [
            ("XSIA", self.sinv, {"A": "STROBE", "Y": "STB"}),
            ("XSIB", self.sinv, {"A": "STROBE", "Y": "STB"}),
            ("XTAIL", self.tail(), {"DA": "TAIL", "DB": "TAIL", "GA": "STB", "GB": "STB",
                                    "S": "VDD"}),
        ]
        for k in range(self.f_in):
            a, b = ({"D": "XA", "G": "INP"}, {"D": "XB", "G": "INN"})
            if row_swapped(k):
                a, b = b, a
            out.append((f"XPIN{k + 1}", self.pin_pair(),
                        {"DA": a["D"], "GA": a["G"], "DB": b["D"], "GB": b["G"], "S": "TAIL"}))
        for k in range(self.f_x):
            a, b = ({"D": "XA", "G": "XB"}, {"D": "XB", "G": "XA"})
            if row_swapped(k):
                a, b = b, a
            out.append((f"XNX{k + 1}", self.cross_pair(),
                        {"DA": a["D"], "GA": a["G"], "DB": b["D"], "GB": b["G"], "S": "VSS"}))
        out += [
            ("XRST", self.rst_pair(), {"DA": "XA", "DB": "XB", "GA": "STB", "GB": "STB",
                                       "S": "VSS"}),
            ("XB1A", self.buf1, {"A": "XA", "Y": "YA"}),
            ("XB2A", self.buf2, {"A": "YA", "Y": "QB"}),
            ("XB1B", self.buf1, {"A": "XB", "Y": "YB"}),
            ("XB2B", self.buf2, {"A": "YB", "Y": "Q"}),
        ]
        return out

    def spice_body(self) -> list[str]:
        out = []
        for inst, part, nets in self.instances():
            conn = [nets.get(p, p) for p in part.ports]   # VDD, VSS by their own names
            out.append(f"{inst} {' '.join(conn)} {part.name}")
        return out

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        from .latch_layout import draw_latch
        return draw_latch(self, cell)
