"""StrobedLatch: the sense amplifier's strobed latch (architecture, Section 2, "Sense amplifier
(cell `cotflag8`)"; design review of the plan, finding 20).

Ports (order fixed; the cotflag8 schematic instances the cell by them): VDD VSS INP INN STROBE
Q QB.

Behaviour. While STROBE is low, Q and QB are both low. After STROBE rises, Q goes high when
V(INP) > V(INN) and QB goes high when V(INN) > V(INP); both hold until STROBE falls. INP and
INN are the gates of a PMOS input pair: the common mode runs from about 1.9 V down to about
0.5 V, where an NMOS pair carries nanoamperes (finding 20).

Circuit (devices by instance; every device is sg13_hv_nmos or sg13_hv_pmos):

    XSI     inverter          STROBE -> STB (STB high while STROBE is low)
    XTAIL   PMOS switch       VDD -> TAIL, gate STB: the tail, on while STROBE is high
    XPIN    PMOS MatchedPair  A: gate INP, drain XA; B: gate INN, drain XB; source TAIL
    XNX     NMOS MatchedPair  A: drain XA, gate XB; B: drain XB, gate XA; source VSS
                              (the cross-coupled pair that regenerates)
    XRST    NMOS MatchedPair  A: drain XA, B: drain XB, both gates STB, source VSS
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
drain, moved the decision by 13 to 16 mV. Both pairs are therefore drawn in MatchedPair's
AABB pattern (fingers in adjacent pairs, the pairs in ABBA order, common centroid), where each
drain has f/2 columns and the dummies sit between two source columns. The precharge pair is
ABAB with one finger each: its dummies sit one on each drain.

Output buffers. Each drain drives one first inverter of the same size, so that a load on Q or
QB does not unbalance the regeneration; the first inverter's trip point is set above the
losing drain's peak (its NMOS is long), so the losing side's buffer does not glitch.

The current mirror has no place in this latch: the tail is a switch, so no current flows while
STROBE is low and the cell needs no bias pin; a mirrored tail would need a reference current
(and a bias port or an rppd) for a current that a switch on STB gives without one.

Layout (draw): each part stands in its own guard rings (the listed primitives and gates), in
two rows; the wiring runs on Metal2 to Metal4 (cotmatchgen/route.py), ports on Metal3 at the
cell's edges.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, tech
from ..primitives.base import Primitive, check_int
from ..primitives.pair import MatchedPair
from ..primitives.switch import MosSwitch
from .logic import Gate

PORTS = ["VDD", "VSS", "INP", "INN", "STROBE", "Q", "QB"]


def _sz(w: float, l: float) -> str:
    return f"{tech.nm(w) / 1000:g}x{tech.nm(l) / 1000:g}".replace(".", "p")


@dataclass(frozen=True)
class StrobedLatch(Primitive):
    # input pair (PMOS): each device's total width, length, fingers (ABBA: even)
    w_in: float = 4.0
    l_in: float = 1.0
    f_in: int = 4
    # cross-coupled NMOS pair
    w_x: float = 2.0
    l_x: float = 1.0
    f_x: int = 4
    # precharge NMOS pair (one finger each, ABAB)
    w_rst: float = 0.5
    l_rst: float = 0.6
    # tail switch (PMOS)
    w_tail: float = 2.0
    l_tail: float = 0.5
    # first output inverter (on XA and XB), second (Q, QB), strobe inverter
    buf1: Gate = field(default_factory=lambda: Gate("inv", wn=0.5, ln=1.0, wp=1.0, lp=0.5))
    buf2: Gate = field(default_factory=lambda: Gate("inv", wn=0.5, ln=0.6, wp=1.0, lp=0.5))
    sinv: Gate = field(default_factory=lambda: Gate("inv", wn=0.5, ln=0.6, wp=1.0, lp=0.5))
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        check_int("f_in", self.f_in, 4, (tech.FINGERS_MAX - 2) // 2)
        check_int("f_x", self.f_x, 4, (tech.FINGERS_MAX - 2) // 2)
        for label, f in (("f_in", self.f_in), ("f_x", self.f_x)):
            if f % 4:
                raise ValueError(f"{label}: {f} is not a multiple of 4; the common-centroid "
                                 f"pairs (MatchedPair, pattern AABB) need one")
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

    # the parts
    def pin_pair(self) -> MatchedPair:
        return MatchedPair("p", self.w_in, self.l_in, fingers=self.f_in, pattern="AABB",
                           ring=True, kit=self.kit)

    def cross_pair(self) -> MatchedPair:
        return MatchedPair("n", self.w_x, self.l_x, fingers=self.f_x, pattern="AABB",
                           ring=True, kit=self.kit)

    def rst_pair(self) -> MatchedPair:
        return MatchedPair("n", self.w_rst, self.l_rst, fingers=1, pattern="ABAB", ring=True,
                           kit=self.kit)

    def tail(self) -> MosSwitch:
        return MosSwitch("p", self.w_tail, self.l_tail, ring=True, kit=self.kit)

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
        """(instance, part, {part port: net}) of every part, in the netlist's order."""
        return [
            ("XSI", self.sinv, {"A": "STROBE", "Y": "STB"}),
            ("XTAIL", self.tail(), {"A": "VDD", "B": "TAIL", "ENB": "STB"}),
            ("XPIN", self.pin_pair(), {"DA": "XA", "DB": "XB", "GA": "INP", "GB": "INN",
                                       "S": "TAIL"}),
            ("XNX", self.cross_pair(), {"DA": "XA", "DB": "XB", "GA": "XB", "GB": "XA",
                                        "S": "VSS"}),
            ("XRST", self.rst_pair(), {"DA": "XA", "DB": "XB", "GA": "STB", "GB": "STB",
                                       "S": "VSS"}),
            ("XB1A", self.buf1, {"A": "XA", "Y": "YA"}),
            ("XB2A", self.buf2, {"A": "YA", "Y": "QB"}),
            ("XB1B", self.buf1, {"A": "XB", "Y": "YB"}),
            ("XB2B", self.buf2, {"A": "YB", "Y": "Q"}),
        ]

    def spice_body(self) -> list[str]:
        out = []
        for inst, part, nets in self.instances():
            conn = [nets.get(p, p) for p in part.ports]   # VDD, VSS by their own names
            out.append(f"{inst} {' '.join(conn)} {part.name}")
        return out

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        from .latch_layout import draw_latch
        return draw_latch(self, cell)
