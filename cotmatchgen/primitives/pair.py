"""MatchedPair: two sg13_hv_nmos or sg13_hv_pmos devices A and B, interdigitated in one Activ
strip with shared S/D columns, a common source S and one dummy finger at each end.

Strip, left to right (f = fingers of each device, 2f + 2 gates, 2f + 3 columns):

    S | dummy | DA | A | S | B | DB | B | S | A | DA | dummy | S        (ABBA, f = 2)

Every column alternates between the source S and a drain. With one strip, shared columns and a
common source, the two gates beside a drain column belong to the device that owns it, so the
order of the gates follows from the owners of the drain columns. Here the owners alternate
A, B, A, B, ... from the left, which gives the gate order A B B A A B B A ...

- "ABBA" needs an even f. Device A then holds strip gates 1, 4, 5, 8, ... and B gates 2, 3, 6,
  7, ...: each set is symmetric about the centre of the strip on its own, so the
  channel centroids of A and B coincide in x (common centroid). A linear gradient along the
  strip shifts A and B by the same amount.
- "ABAB" takes any f. For an even f it draws the same strip as ABBA (no other order exists with
  these constraints). For an odd f the strip ends on a B drain and the centroids of A and B
  differ by one gate pitch / f (f = 1: one pitch, l + 0.38 um).

- "AABB" needs f a multiple of 4: the fingers go in adjacent pairs that share a drain column,
  the pairs in ABBA order, and a dummy at each end between two S columns (f = 4):

      S | dummy | S | A | DA | A | S | B | DB | B | S | B | DB | B | S | A | DA | A | S | dummy | S

  The channel centroids of A and B coincide (common centroid), and A and B have f/2 drain
  columns each with no dummy on either drain: both drains carry the same diffusion and the
  same gate overlap (a strobed latch's regenerating nodes need that; cells/latch.py). In
  ABBA and ABAB the dummies' inner columns are drains.

Each dummy finger has its outer column on S and its gate on the body rail (VSS for NMOS, VDD
for PMOS), so it is off. The device geometry (S/D lengths 0.34 um outer and 0.38 um between
gates, 0.18 um gate end cap, contacts, implant, well and thick oxide) is HvMos's, which follows
the kit's nmosHV and pmosHV PCells.

Routing:
- S columns run down to a Metal1 strap below the Activ.
- The drain of a device with several columns: a Via1 on each of its columns and a Metal2 strap
  across them inside the Activ height; when both devices need one, the two straps lie at two
  heights and the columns are drawn at least 0.84 um long. A drain of one column is that
  column's Metal1.
- Gates: adjacent fingers of one device are joined by a GatPoly bar and a Metal1 bar above the
  Activ; a device whose fingers are not all adjacent joins its bars on a Metal2 line above the
  gates, which crosses the other device's Metal1 bars. In AABB with f = 4, B's one bar lies
  under A's Metal2 line, so it rises on Metal1 to a Via1 and a Metal2 pad at the next level,
  its terminal, where a composed cell can reach it.
- Dummy gates: with `ring`, a Metal1 bar from each dummy gate out to the guard ring (the body);
  without, Metal1 risers to a Metal2 line above the gates, labelled with the body's name.

Ports: DA DB GA GB S and the body (VSS or VDD). `.spice()` lists A and B (w, l, ng = f) and the
two dummies, each w / f wide, one finger, gate on the body rail.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_int
from .mos import COL_AREA_LEN, GATE_CONT_Y, GATE_M1, GATE_POLY_TOP, STRAP, HvMos, device_wells
from .ring import GuardRing

PATTERNS = ("ABBA", "ABAB", "AABB")
POLY_BAR = 300        # height of the GatPoly bar that joins adjacent gates (HvMos's)
COL_TWO_STRAPS = 840  # column length that holds two drain straps: 2 x 290 + 210 + margins
LEVELS = (310, 820, 1330)  # Metal2 lines above the Activ top: gate lines, body line
H = tech.VIA_PAD // 2
M2_PAD_HALF = 260     # half the length of a lone gate pad on Metal2 (M2.d 0.144 um2 at 0.29 um)


@dataclass
class Strip:
    """Geometry of one drawn strip, in the strip frame (Activ from y = 0 to y = wf)."""

    wf: int
    l: int
    gx: list[int]        # left edge of each gate
    cx: list[int]        # centre of each column
    ext: int             # columns reach this far below the Activ
    activ: kdb.Box

    def mid(self, i: int) -> int:
        return self.gx[i] + tech.snap(self.l / 2)


def draw_strip(cell: kdb.Cell, kind: str, wf: int, l: int, col_nets: list[str],
               source: str, col_len: int = COL_AREA_LEN, high: tuple[int, ...] = (),
               wells_to_strap: bool = True) -> Strip:
    """One Activ strip of len(col_nets) - 1 gates of HvMos geometry, each gate with its own
    GatPoly and contact; columns on `source` reach down to the source strap, the others end
    at -ext. Gates listed in `high` have their contact 0.69 um above the Activ instead of
    0.23 um (poly to 0.92 um). Implants, well and thick oxide as HvMos draws them; with
    `wells_to_strap` False their lower edge is taken from the Activ's lower edge instead of
    the strap's (the PCells' enclosures of the Activ: 0.52 um of ThickGateOx for an NMOS,
    0.62 um of NWell and ThickGateOx for a PMOS); the strap's Metal1 needs neither, and a
    cell that stacks rows saves the difference (cells/xor.py)."""
    n = len(col_nets) - 1
    tmpl = HvMos(kind, wf * n / 1000, l / 1000, fingers=n)
    gx, cx, ac = tmpl.gate_x(), tmpl.col_x(), tmpl.activ()
    draw.add(cell, "Activ", ac)
    c2 = tech.RULES["Cnt.a"] // 2
    gc = tech.RULES["Gat.c"]
    s = Strip(wf, l, gx, cx, -(-max(0, col_len - wf) // tech.GRID) * tech.GRID, ac)
    for i, g in enumerate(gx):
        top, cy = (wf + 920, wf + 690) if i in high else (wf + GATE_POLY_TOP, wf + GATE_CONT_Y)
        draw.box(cell, "GatPoly", g, -gc, g + l, top)
        draw.box(cell, "HeatTrans", g, -gc, g + l, wf + gc)
        xm = s.mid(i)
        draw.box(cell, "Cont", xm - c2, cy, xm + c2, cy + 2 * c2)
    lo, hi = tech.RULES["Cnt.c"], wf - tech.RULES["Cnt.c"]
    sb = STRAP[0] - s.ext
    for x, net in zip(cx, col_nets):
        draw.cut_row(cell, "Cont", tech.RULES["Cnt.a"], tech.RULES["Cnt.b"], lo, hi, x, True)
        draw.box(cell, "Metal1", x - c2, sb if net == source else -s.ext, x + c2, wf)
    src = [x for x, net in zip(cx, col_nets) if net == source]
    draw.box(cell, "Metal1", src[0] - c2, sb, src[-1] + c2, STRAP[1] - s.ext)
    device_wells(cell, kind, ac, sb if wells_to_strap else ac.bottom,
                 wf + (920 if high else GATE_POLY_TOP))
    return s


def gate_groups(nets: list[str]) -> list[tuple[str, int, int]]:
    """Runs of adjacent gates on one net: (net, first, last)."""
    out: list[tuple[str, int, int]] = []
    for i, n in enumerate(nets):
        if out and out[-1][0] == n and out[-1][2] == i - 1:
            out[-1] = (n, out[-1][1], i)
        else:
            out.append((n, i, i))
    return out


def gate_bar(cell: kdb.Cell, s: Strip, first: int, last: int) -> kdb.Box:
    """GatPoly bar (several gates) and the Metal1 bar over gates first..last."""
    wf, l = s.wf, s.l
    if last > first:
        draw.box(cell, "GatPoly", s.gx[first], wf + GATE_POLY_TOP - POLY_BAR, s.gx[last] + l,
                 wf + GATE_POLY_TOP)
    return draw.box(cell, "Metal1", s.gx[first], wf + GATE_M1[0], s.gx[last] + l, wf + GATE_M1[1])


def level_via(cell: kdb.Cell, s: Strip, x: int, level: int) -> None:
    """A Via1 at height `level` above the Activ, with a Metal1 riser down to the gate bar."""
    y = s.wf + level
    if level > LEVELS[0]:
        draw.box(cell, "Metal1", x - H, s.wf + GATE_M1[0], x + H, y)
    draw.via1(cell, x, y)


@dataclass(frozen=True)
class MatchedPair(Primitive):
    kind: str               # "n" (sg13_hv_nmos) or "p" (sg13_hv_pmos)
    w: float                # um, each device's total width
    l: float                # um
    fingers: int = 2        # fingers of each device
    pattern: str = "ABBA"   # "ABBA" (common centroid, even fingers) or "ABAB"
    ring: bool = False      # a guard ring around the strip; the body is its net
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if self.kind not in ("n", "p"):
            raise ValueError(f"kind: {self.kind!r} is not 'n' or 'p'")
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern: {self.pattern!r} is not one of {PATTERNS}")
        # the strip holds 2 fingers + 2 dummies; HvMos's finger bound applies to the strip
        check_int("fingers", self.fingers, 1, (tech.FINGERS_MAX - 2) // 2)
        if self.pattern == "ABBA" and self.fingers % 2:
            raise ValueError(f"fingers: {self.fingers} is odd; pattern ABBA needs a multiple "
                             f"of 2")
        if self.pattern == "AABB" and self.fingers % 4:
            raise ValueError(f"fingers: {self.fingers} is not a multiple of 4, which pattern "
                             f"AABB needs")
        self.device()  # w and l against HvMos's bounds

    def device(self) -> HvMos:
        return HvMos(self.kind, self.w, self.l, fingers=self.fingers, kit=self.kit)

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        d = self.device()
        s = f"pair{self.kind}_w{d.w_nm / 1000:g}_l{d.l_nm / 1000:g}_f{self.fingers}"
        return s.replace(".", "p") + f"_{self.pattern.lower()}" + ("_ring" if self.ring else "")

    @property
    def body(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "GA", "GB", "S", self.body]

    # the strip's nets
    def col_nets(self) -> list[str]:
        """Net of each column, left to right: S, then drains (owners A, B, A, ...) and S
        alternating, then S. AABB: S, S, then each finger pair's drain (owners A, B, B, A,
        ...) and S alternating, then S."""
        f = self.fingers
        if self.pattern == "AABB":
            nets = ["S", "S"]
            for k in range(f):
                nets += ["DA" if k % 4 in (0, 3) else "DB", "S"]
            return nets + ["S"]
        nets = ["S"]
        for k in range(f + 1):
            nets.append("DA" if k % 2 == 0 else "DB")
            if k < f:
                nets.append("S")
        nets.append("S")
        return nets

    def gate_nets(self) -> list[str]:
        """Net of each gate, left to right: the dummies' gates are on the body."""
        cols = self.col_nets()
        out = []
        for i in range(len(cols) - 1):
            if i == 0 or i == len(cols) - 2:
                out.append(self.body)
            else:
                d = cols[i] if cols[i] != "S" else cols[i + 1]
                out.append("GA" if d == "DA" else "GB")
        return out

    def spice_body(self) -> list[str]:
        d = self.device()
        dum = HvMos(self.kind, d.wf / 1000, self.l, fingers=1, kit=self.kit)
        cols, b = self.col_nets(), self.body
        return [
            d.device_line("MA", "DA", "GA", "S", b),
            d.device_line("MB", "DB", "GB", "S", b),
            dum.device_line("MDL", cols[1], b, "S", b),
            dum.device_line("MDR", cols[-2], b, "S", b),
        ]

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        d = self.device()
        cols, gates = self.col_nets(), self.gate_nets()
        dcols = {n: [i for i, c in enumerate(cols) if c == n] for n in ("DA", "DB")}
        strapped = [n for n in ("DA", "DB") if len(dcols[n]) > 1]
        col_len = COL_TWO_STRAPS if len(strapped) == 2 else COL_AREA_LEN
        s = draw_strip(cell, self.kind, d.wf, d.l_nm, cols, "S", col_len)
        terms: list[draw.Term] = []
        # source strap
        c2 = tech.RULES["Cnt.a"] // 2
        src = [s.cx[i] for i, c in enumerate(cols) if c == "S"]
        terms.append(draw.Term("S", "Metal1", kdb.Box(src[0] - c2, STRAP[0] - s.ext,
                                                      src[-1] + c2, STRAP[1] - s.ext)))
        # drains
        if len(strapped) == 2:
            ys = {"DA": -s.ext + H, "DB": -s.ext + H + 500}
        else:
            ys = {n: tech.snap((d.wf - s.ext) / 2) for n in strapped}
        for n in ("DA", "DB"):
            xs = [s.cx[i] for i in dcols[n]]
            if n in strapped:
                for x in xs:
                    draw.via1(cell, x, ys[n])
                m2 = draw.box(cell, "Metal2", xs[0] - H, ys[n] - H, xs[-1] + H, ys[n] + H)
                terms.append(draw.Term(n, "Metal2", m2))
            else:
                terms.append(draw.Term(n, "Metal1", kdb.Box(xs[0] - c2, -s.ext, xs[0] + c2, d.wf)))
        # gates
        groups = gate_groups(gates)
        bars: dict[str, list[tuple[int, kdb.Box]]] = {}
        for net, a, b in groups:
            bars.setdefault(net, []).append((a, gate_bar(cell, s, a, b)))
        levels = iter(LEVELS)
        for n in ("GA", "GB"):
            if len(bars[n]) == 1 and not (self.pattern == "AABB" and len(bars["GA"]) > 1):
                terms.append(draw.Term(n, "Metal1", bars[n][0][1]))
                continue
            lv = next(levels)
            xs = [s.mid(a) for a, _ in bars[n]]
            for x in xs:
                level_via(cell, s, x, lv)
            y = d.wf + lv
            # a lone pad is widened to the Metal2 least area (M2.d: 0.52 x 0.29 um)
            half = max(H, (xs[-1] - xs[0]) // 2 + H, M2_PAD_HALF if len(xs) == 1 else 0)
            xc = (xs[0] + xs[-1]) // 2
            terms.append(draw.Term(n, "Metal2", draw.box(cell, "Metal2", min(xs[0] - H, xc - half),
                                                         y - H, max(xs[-1] + H, xc + half), y + H)))
        dummies = bars[self.body]
        if self.ring:
            bb = draw.drawn_bbox(cell, ("Activ", "GatPoly", "Metal1", "Metal2", "pSD"))
            ring = GuardRing.around("sub" if self.kind == "n" else "nwell", bb, net=self.body)
            rt = ring.place(cell, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))
            reach = tech.RING_CLEAR + tech.RING_W // 2
            (_, left), (_, right) = dummies
            draw.box(cell, "Metal1", bb.left - reach, left.bottom, left.right, left.top)
            draw.box(cell, "Metal1", right.left, right.bottom, bb.right + reach, right.top)
            terms += rt[self.body]
        else:
            lv = next(levels)
            xs = [s.mid(a) for a, _ in dummies]
            for x in xs:
                level_via(cell, s, x, lv)
            y = d.wf + lv
            terms.append(draw.Term(self.body, "Metal2", draw.box(cell, "Metal2", xs[0] - H, y - H,
                                                                 xs[-1] + H, y + H)))
        return terms
