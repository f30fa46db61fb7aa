"""Rppd: the kit's p+ poly resistor rppd, straight (bends = 0), bent once (bends = 1) or
folded (bends >= 2), drawn as the SG13_dev rppd PCell draws it at the model's ps of 0.18 um.

Geometry after the SG13_dev rppd PCell (kit notes; read from the PCell at w = 0.5 um,
l = 10 um, b = 0 and l = 20 um, b = 1): each segment is a PolyRes and HeatRes body w wide and
l long; segments stand 0.18 um apart (the model's ps) and are joined at alternate ends by a
PolyRes bend w high; each free end has a GatPoly head 0.43 um long with one 0.36 x 0.16 um
contact under a 0.46 x 0.30 um Metal1 pad; SalBlock covers the body 0.2 um wider on each side;
pSD and EXTBlock cover the whole device (heads: 0.18 um beside, 0.18 um beyond).

Folded, bends >= 2 (the PCell's Python code in the kit's SG13_dev library, read for
issue 10; its branch for ps < Sal.c + Sal.d = 0.4 um and more than two stripes): the heads
are pushed into the body by cp = w + 0.2 um. With n = bends + 1 stripes, every stripe is
shortened by rs = 2 cp / n rounded down to the 5 nm grid, plus 5 nm; the first stripe runs
from y = 0 (its head below) to cp + l - rs, the inner stripes from cp to cp + l - rs, and the
last stripe is longer by cp + lcor at its free end, lcor = n rs - 2 cp, so the stripes add up
to n l as in the straight forms. The top bends lie above y = cp + l - rs, the bottom bends
between y = cp - w and cp, inside the first stripe's reach. An odd bends count ends the last
stripe at the bottom, beside the first head. SalBlock covers the stripes and bends from
y = 0 up to 0.2 um past the top bends (at the last stripe, to its end); pSD and EXTBlock
cover each head and the body, as the PCell's boxes.

Value: the kit's model, leff = (b + 1) l + (2 / 1.85 x weff + ps) b with weff = w + 6 nm, and
R = rsh x leff / weff + 2 rz with rsh = 260 ohm/sq (typical; 234 and 286 at the bcs and wcs
res corners of cornerRES.lib) and rz = 35e-6 ohm m / w. The PCell labels its device with the
same figure for every b (its label takes l back from the drawn stripes). Ports PLUS, MINUS and
the body BN (the kit's subcircuit terminals 1, 2, bn); with `ring`, BN is the substrate ring's
net, VSS.
"""

from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
import math

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_int, check_um, um
from .ring import GuardRing

PS = 180         # segment spacing, the model's ps (0.18 um)
HEAD = 430       # GatPoly head beyond the body
HEAD_CONT = (70, 200, 360)  # contact inset in x, its distance from the body, its length in x
M1_PAD = (20, 130, 430)     # Metal1 pad inset in x, its near edge and far edge from the body
SAL = 200        # SalBlock beyond the body, each side
IMPL = 180       # pSD and EXTBlock beyond the heads
RSH = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}  # ohm per square, cornerRES.lib
BENDS_MAX = 49   # no rule: 50 stripes, 33.8 um of body at w = 0.5 um, inside one ring


@dataclass(frozen=True)
class Rppd(Primitive):
    w: float = 0.5         # um
    l: float = 10.0        # um, each segment
    bends: int = 0         # segments = bends + 1
    ring: bool = False
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        check_um("w", self.w, 0.5, 10.0)
        check_um("l", self.l, 0.5, 200.0)
        check_int("bends", self.bends, 0, BENDS_MAX)
        if self.bends >= 2:
            lo = self.fold()[1] + tech.nm(self.w)
            if tech.nm(self.l) < lo:
                raise ValueError(f"l: {self.l} um is below the bound {lo / 1000:g} um for "
                                 f"bends = {self.bends} (each inner stripe, l less "
                                 f"{self.fold()[1] / 1000:g} um, at least w long)")

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        s = f"rppd_w{self.w:g}_l{self.l:g}_b{self.bends}".replace(".", "p")
        return s + ("_ring" if self.ring else "")

    @property
    def ports(self) -> list[str]:
        return ["PLUS", "MINUS", "VSS" if self.ring else "BN"]

    def fold(self) -> tuple[int, int, int]:
        """(cp, rs, lcor) in nm of the folded form (bends >= 2; docstring): the heads' push
        into the body, the cut from each stripe and the last stripe's extra length. The
        PCell rounds 2 cp / n with floor(x / grid + 0.001) x grid (its GridFix)."""
        w, n = tech.nm(self.w), self.bends + 1
        cp = w + SAL
        rs = math.floor(Fraction(2 * cp, tech.GRID * n) + Fraction(1, 1000)) * tech.GRID + tech.GRID
        return cp, rs, n * rs - 2 * cp

    def ohms(self, corner: str = "typ") -> float:
        """The model's value at a res corner (typ, bcs, wcs), ohm."""
        if corner not in RSH:
            raise ValueError(f"corner: {corner!r} is not one of {sorted(RSH)}")
        weff = self.w + 0.006
        leff = (self.bends + 1) * self.l + (2 / 1.85 * weff + PS / 1000) * self.bends
        return RSH[corner] * leff / weff + 2 * 35e-6 / (self.w * 1e-6)

    def spice_body(self) -> list[str]:
        bn = self.ports[2]
        return [f"XR1 PLUS MINUS {bn} rppd w={um(tech.nm(self.w))} l={um(tech.nm(self.l))} "
                f"b={self.bends} m=1"]

    def _head(self, cell: kdb.Cell, x: int, y_edge: int, down: bool) -> kdb.Box:
        """A head at the body end y_edge of the segment starting at x; returns its Metal1."""
        w = tech.nm(self.w)
        s = -1 if down else 1

        def span(a: int, b: int) -> tuple[int, int]:
            return (min(y_edge + s * a, y_edge + s * b), max(y_edge + s * a, y_edge + s * b))

        lo, hi = span(0, HEAD)
        draw.box(cell, "GatPoly", x, lo, x + w, hi)
        lo, hi = span(HEAD_CONT[1], HEAD_CONT[1] + 160)
        cx = HEAD_CONT[0]
        draw.box(cell, "Cont", x + cx, lo, x + w - cx, hi)
        lo, hi = span(M1_PAD[1], M1_PAD[2])
        return draw.box(cell, "Metal1", x + M1_PAD[0], lo, x + w - M1_PAD[0], hi)

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        terms = self._folded(cell) if self.bends >= 2 else self._straight_or_bent(cell)
        if self.ring:
            bb = draw.drawn_bbox(cell, ("GatPoly", "PolyRes", "Metal1", "pSD", "SalBlock"))
            ring = GuardRing.around("sub", bb, tgo=False)
            rt = ring.place(cell, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))
            terms += rt["VSS"]
        return terms

    def _folded(self, cell: kdb.Cell) -> list[draw.Term]:
        """bends >= 2, as the PCell draws it (docstring)."""
        w, l, n = tech.nm(self.w), tech.nm(self.l), self.bends + 1
        cp, rs, lcor = self.fold()
        lp = l - rs
        xs = [i * (w + PS) for i in range(n)]
        last_up = (n - 1) % 2 == 0
        top = cp + lp                      # the top of every stripe that ends at a top bend
        for i, x in enumerate(xs):
            y0 = 0 if i == 0 else (-lcor if i == n - 1 and not last_up else cp)
            y1 = 2 * cp + lp + lcor if i == n - 1 and last_up else top
            for layer in ("PolyRes", "HeatRes"):
                draw.box(cell, layer, x, y0, x + w, y1)
        for i in range(self.bends):        # top bends after even stripes, bottom after odd
            y0, y1 = (top, top + w) if i % 2 == 0 else (cp - w, cp)
            for layer in ("PolyRes", "HeatRes"):
                draw.box(cell, layer, xs[i], y0, xs[i + 1] + w, y1)
        right, xl = xs[-1] + w, xs[-1]
        plus = self._head(cell, xs[0], 0, down=True)
        end = 2 * cp + lp + lcor if last_up else -lcor  # the last stripe's free end
        minus = self._head(cell, xl, end, down=not last_up)
        stop = top + w + SAL               # SalBlock's top over the top bends
        extra = (kdb.Box(xl - SAL, stop, right + SAL, stop + lcor) if last_up
                 else kdb.Box(xl - SAL, -lcor, right + SAL, 0))
        main = kdb.Box(-SAL, 0, right + SAL, stop)
        reach = HEAD + IMPL                # pSD and EXTBlock beyond each head's body edge
        head_plus = kdb.Box(-IMPL, -reach, w + IMPL, 0)
        head_minus = (kdb.Box(xl - IMPL, end, right + IMPL, end + reach) if last_up
                      else kdb.Box(xl - IMPL, end - reach, right + IMPL, end))
        for layer in ("SalBlock", "EXTBlock"):
            draw.add(cell, layer, main)
            if lcor > 0:
                draw.add(cell, layer, extra)
        draw.add(cell, "EXTBlock", head_plus)
        draw.add(cell, "EXTBlock", head_minus)
        low = SAL - IMPL                   # pSD's edge over the first head's side of the body
        draw.box(cell, "pSD", -IMPL, -reach, w + IMPL, low)
        draw.box(cell, "pSD", -IMPL, low, right + IMPL, top + w + IMPL)
        if lcor > 0:
            if last_up:
                draw.box(cell, "pSD", xl - IMPL, top + w + IMPL, right + IMPL, stop + lcor)
            else:
                draw.box(cell, "pSD", xl - IMPL, -lcor, right + IMPL, low)
        draw.add(cell, "pSD", head_minus)
        return [draw.Term("PLUS", "Metal1", plus), draw.Term("MINUS", "Metal1", minus)]

    def _straight_or_bent(self, cell: kdb.Cell) -> list[draw.Term]:
        """bends 0 or 1 (docstring)."""
        w, l, n = tech.nm(self.w), tech.nm(self.l), self.bends + 1
        xs = [i * (w + PS) for i in range(n)]
        for x in xs:
            draw.box(cell, "PolyRes", x, 0, x + w, l)
            draw.box(cell, "HeatRes", x, 0, x + w, l)
        for i in range(self.bends):  # bends at the top after even segments, the bottom after odd
            top = i % 2 == 0
            y0, y1 = (l, l + w) if top else (-w, 0)
            draw.box(cell, "PolyRes", xs[i], y0, xs[i + 1] + w, y1)
            draw.box(cell, "HeatRes", xs[i], y0, xs[i + 1] + w, y1)
        right = xs[-1] + w
        ybot = 0
        ytop = l + w if self.bends >= 1 else l
        # heads: the first segment's bottom; the last segment's bottom (odd bends) or top
        plus = self._head(cell, xs[0], 0, down=True)
        last_down = self.bends % 2 == 1
        minus = self._head(cell, xs[-1], 0 if last_down else l, down=last_down)
        sal = kdb.Box(-SAL, ybot, right + SAL, ytop + (SAL if self.bends else 0))
        draw.add(cell, "SalBlock", sal)
        y_lo = min(ybot, -HEAD) - IMPL
        y_hi = (ytop if last_down else l + HEAD) + IMPL
        for layer in ("pSD", "EXTBlock"):
            draw.box(cell, layer, -IMPL, y_lo, right + IMPL, y_hi)
            draw.add(cell, layer, sal)
        return [draw.Term("PLUS", "Metal1", plus), draw.Term("MINUS", "Metal1", minus)]
