"""CapArray: unit cap_cmim capacitors in common centroid, with a ring of dummy units.

Unit size. The kit's cap_cmim is C = C_A x w x l + C_P x 2 (w + l), with C_A = 1.5 fF/um2
and C_P = 0.04 fF/um (SG13G2 Process Specification, Section 2.12; the same figures as the
kit's model, cap_carea and CJSW). For a square unit of side a and C = 16 fF:
    1.5 a^2 + 0.16 a - 16 = 0  ->  a = (-0.16 + sqrt(0.16^2 + 4 x 1.5 x 16)) / 3 = 3.2131 um,
on the 5 nm grid a = 3.215 um: 1.5 x 10.3362 + 0.16 x 3.215 = 15.504 + 0.514 = 16.018 fF
(+0.11 %) at typical. The kit's bcs and wcs cap corners scale the area term only (cap_carea
0.9 and 1.1 times): 14.468 fF and 17.569 fF.

Shared plate. The top plate (the MIM layer, reached through Vmim) of every unit is one
TopMetal1 sheet: that is the common node, GF in the detector. Each unit has its own Metal5
bottom plate (MIM.c: 0.6 um around the MIM), so the bottom plates face the substrate and their
substrate capacitance loads the input drivers, not GF; GF, on the top metal, sees mostly
the bottom plates below it (the extracted caparray9 puts 3.1 fF of GF's wiring capacitance
on the substrate, docs/caparray.md). The cost is the pitch: a + 2 x 0.6 um + 0.24 um
(M5.e) = 4.655 um, against a + MIM.b = 3.815 um for one shared Metal5 plate, which would leave
each top plate to escape on TopMetal1 at 1.64 um width and space (TM1.a, TM1.b) through a
3.8 um grid, and would put the GF plate next to the substrate.

Placement. The weights (name, units) fill a core of sites about the array's centre: every
weight of several units takes point-symmetric pairs of sites (its centroid on the centre;
an odd count leaves one unit off its pair); a weight of one unit cannot be symmetric, so the
one-unit weights take the innermost sites, the first the centre site where the core has one.
`centroid_offsets()` gives each weight's centroid offset from the centre in um; a linear
gradient g (relative change per um) moves a weight by g times that offset. The core must be
full: the weights' units fill its columns x rows exactly (a core with empty sites is refused,
so that every core site is a weight's unit). A ring of dummy units surrounds the core; all dummies have one bottom plate
net, DUM (a Metal5 ring for the ring units). DUM belongs on a quiet rail, VSS: the dummies are
then part of C_P (16 units, 262.7 fF at typical in the extracted caparray9). DUM on GF would
short the dummy MIMs but leave the ring plate's side coupling to the input plates and lines
(0.2 fF to C0, about 1.1 fF to C1..C4, about 2.1 fF to C5..C8, extracted), which makes the
weights unequal by about 11 %: not a usable choice.

Routing. Each core unit's bottom plate drops through a Via4 to its own Metal4 line, which runs
down under the array to a port on the array's bottom edge. Ports: GF on TopMetal1, one per
weight on Metal4 (a weight of several units has its plates joined along the bottom edge), DUM
on Metal5.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_int, check_um, um

PLATE_SPACE = tech.RULES["M5.e"]
LINE_PITCH = 600     # Metal4 lines under a column of units
PORT_DROP = 1000     # Metal4 lines run this far below the array to their ports
VIA4_PAD = 290


def unit_side_um(c_ff: float) -> float:
    """Side of a square cap_cmim of capacitance c_ff at typical, on the 5 nm grid (nearest)."""
    if not c_ff > 0:
        raise ValueError(f"c_ff: {c_ff} fF is not positive")
    a, p = tech.CMIM_AREA_FF_UM2, 4 * tech.CMIM_PERIM_FF_UM
    side = (-p + math.sqrt(p * p + 4 * a * c_ff)) / (2 * a)
    return round(side * 200) / 200


def unit_ff(w_um: float, l_um: float, corner_scale: float = 1.0) -> float:
    """Capacitance of one unit in fF (area and perimeter terms), times the corner's scale."""
    return corner_scale * (tech.CMIM_AREA_FF_UM2 * w_um * l_um + tech.CMIM_PERIM_FF_UM * 2 * (w_um + l_um))


@dataclass(frozen=True)
class CapArray(Primitive):
    weights: tuple[tuple[str, int], ...]   # (port name, units), e.g. (("C0", 1), ("CP", 9))
    w: float = 3.215                       # unit MIM width, um
    l: float = 3.215                       # unit MIM length, um
    cols: int = 0                          # core columns; 0: the smallest near-square core
    ring: bool = True                      # a ring of dummy units around the core
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        # one Vmim cut with the cmim PCell's 765 nm from each MIM edge: 1.95 um (above MIM.a)
        side_min = (2 * tech.VMIM_EDGE + tech.VMIM) / 1000
        check_um("w", self.w, side_min, 75.0)
        check_um("l", self.l, side_min, 75.0)
        if not self.weights:
            raise ValueError("weights: empty; at least one weight is needed")
        names = [n for n, _ in self.weights]
        for n, u in self.weights:
            if not isinstance(n, str) or not n.isidentifier() or n in ("GF", "DUM"):
                raise ValueError(f"weights: name {n!r} is not a usable port name")
            check_int(f"weights[{n}]", u, 1, 400)
        if len(set(names)) != len(names):
            raise ValueError(f"weights: names repeat in {names}")
        check_int("cols", self.cols, 0, 40)
        if self.ncols * self.rows != self.units:
            raise ValueError(f"cols: a core of {self.ncols} x {self.rows} sites leaves "
                             f"{self.ncols * self.rows - self.units} sites empty for {self.units} units; "
                             f"choose cols so that the core is full")
        if sum(1 for _, u in self.weights if u > 1) > 1:
            raise ValueError("weights: at most one weight of several units (its plates are joined "
                             "on one Metal4 bar below the array)")
        if self.rows * LINE_PITCH > tech.nm(self.w) + 2 * tech.RULES["MIM.c"]:
            raise ValueError(f"cols: {self.rows} rows of Metal4 lines do not fit under one column")

    @property
    def units(self) -> int:
        return sum(u for _, u in self.weights)

    @property
    def ncols(self) -> int:
        return self.cols or math.ceil(math.sqrt(self.units))

    @property
    def rows(self) -> int:
        return math.ceil(self.units / self.ncols)

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        return f"caparray_{self.units}u_{self.ncols}x{self.rows}" + ("_ring" if self.ring else "")

    @property
    def ports(self) -> list[str]:
        return ["GF"] + [n for n, _ in self.weights] + (["DUM"] if self.n_dummies else [])

    @property
    def pitch(self) -> int:
        return tech.nm(self.w) + 2 * tech.RULES["MIM.c"] + PLATE_SPACE

    @property
    def pitch_y(self) -> int:
        return tech.nm(self.l) + 2 * tech.RULES["MIM.c"] + PLATE_SPACE

    @property
    def n_dummies(self) -> int:
        return 2 * (self.ncols + 2) + 2 * self.rows if self.ring else 0

    # placement
    def placement(self) -> dict[tuple[int, int], str]:
        """Core site (col, row) -> weight name, or "DUM" for a core dummy."""
        nc, nr = self.ncols, self.rows
        cx, cy = (nc - 1) / 2, (nr - 1) / 2
        sites = [(c, r) for r in range(nr) for c in range(nc)]
        sites.sort(key=lambda s: (round((s[0] - cx) ** 2 + (s[1] - cy) ** 2, 6),
                                  math.atan2(s[1] - cy, s[0] - cx)))
        pairs: list[tuple[tuple[int, int], ...]] = []
        used: set[tuple[int, int]] = set()
        for s in sites:
            if s in used:
                continue
            m = (nc - 1 - s[0], nr - 1 - s[1])
            used |= {s, m}
            pairs.append((s,) if m == s else (s, m))
        free = [p for pair in pairs for p in pair]  # inner first, partners adjacent
        out: dict[tuple[int, int], str] = {}
        singles = [n for n, u in self.weights if u == 1]
        multi = [(n, u) for n, u in self.weights if u > 1]
        for n in singles:
            out[free.pop(0)] = n
        # multi-unit weights take whole pairs, from the inside out
        remaining: list[tuple[tuple[int, int], ...]] = []
        i = 0
        while i < len(free):
            a = free[i]
            b = (nc - 1 - a[0], nr - 1 - a[1])
            if b != a and i + 1 < len(free) and free[i + 1] == b:
                remaining.append((a, b))
                i += 2
            else:
                remaining.append((a,))
                i += 1
        for n, u in multi:
            left = u
            for pair in list(remaining):
                if left >= 2 and len(pair) == 2:
                    for s in pair:
                        out[s] = n
                    remaining.remove(pair)
                    left -= 2
                if left < 2:
                    break
            if left == 1:
                pair = remaining.pop(0)
                out[pair[0]] = n
                if len(pair) == 2:
                    remaining.insert(0, (pair[1],))
        for pair in remaining:
            for s in pair:
                out[s] = "DUM"
        return out

    def centroid_offsets(self) -> dict[str, tuple[float, float]]:
        """Each weight's centroid, minus the core's centre, in um."""
        pl = self.placement()
        cx, cy = (self.ncols - 1) / 2, (self.rows - 1) / 2
        out = {}
        for n, _ in self.weights:
            s = [k for k, v in pl.items() if v == n]
            out[n] = (round(sum(c - cx for c, _ in s) / len(s) * self.pitch / 1000, 4),
                      round(sum(r - cy for _, r in s) / len(s) * self.pitch_y / 1000, 4))
        return out

    # netlist
    def spice_body(self) -> list[str]:
        w, l = um(tech.nm(self.w)), um(tech.nm(self.l))
        lines = []
        for n, u in self.weights:
            m = f" m={u}" if u > 1 else ""
            lines.append(f"XC{n} GF {n} cap_cmim w={w} l={l}{m}")
        if self.n_dummies:
            lines.append(f"XCDUM GF DUM cap_cmim w={w} l={l} m={self.n_dummies}")
        return lines

    # layout
    def _unit(self, cell: kdb.Cell, x0: int, y0: int, plate: bool) -> kdb.Box:
        """One unit whose Metal5 plate starts at (x0, y0); returns the plate box."""
        w, l, e = tech.nm(self.w), tech.nm(self.l), tech.RULES["MIM.c"]
        mim = draw.box(cell, "MIM", x0 + e, y0 + e, x0 + e + w, y0 + e + l)
        rows = draw.cut_row  # Vmim grid: rows of cuts along x, repeated along y
        ys = []
        lo, hi = mim.bottom + tech.VMIM_EDGE, mim.top - tech.VMIM_EDGE
        n = max(1, (hi - lo + tech.VMIM_SPACE) // (tech.VMIM + tech.VMIM_SPACE))
        pitch = tech.snap((hi - lo - tech.VMIM) / (n - 1)) if n > 1 else 0
        a0 = lo + tech.snap((hi - lo - tech.VMIM - (n - 1) * pitch) / 2)
        for i in range(n):
            ys.append(a0 + i * pitch + tech.VMIM // 2)
        for y in ys:
            rows(cell, "Vmim", tech.VMIM, tech.VMIM_SPACE, mim.left + tech.VMIM_EDGE,
                 mim.right - tech.VMIM_EDGE, y, False)
        box = kdb.Box(x0, y0, x0 + w + 2 * e, y0 + l + 2 * e)
        if plate:
            draw.add(cell, "Metal5", box)
        return box

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        px, py = self.pitch, self.pitch_y
        off = 1 if self.ring else 0
        nc, nr = self.ncols + 2 * off, self.rows + 2 * off
        pl = self.placement()
        terms: list[draw.Term] = []
        ports_m4: dict[str, list[int]] = {}
        h = VIA4_PAD // 2
        v = tech.RULES["V4.a"] // 2
        bottom = -PORT_DROP
        for r in range(nr):
            for c in range(nc):
                ring_site = self.ring and (r in (0, nr - 1) or c in (0, nc - 1))
                plate = self._unit(cell, c * px, r * py, plate=not ring_site)
                if ring_site:
                    continue
                name = pl[(c - off, r - off)]
                # the bottom plate's own Metal4 line, offset by its row under its column
                k = r - off
                x = tech.snap((plate.left + plate.right) / 2) + tech.snap((k - (self.rows - 1) / 2) * LINE_PITCH)
                y = tech.snap((plate.bottom + plate.top) / 2)
                draw.box(cell, "Via4", x - v, y - v, x + v, y + v)
                draw.box(cell, "Metal4", x - h, y - h, x + h, y + h)
                draw.box(cell, "Metal4", x - tech.RULES["M4.a"] // 2, bottom, x + tech.RULES["M4.a"] // 2, y)
                ports_m4.setdefault(name, []).append(x)
        # dummy ring: one Metal5 ring plate
        outer = kdb.Box(0, 0, nc * px - PLATE_SPACE, nr * py - PLATE_SPACE)
        if self.ring:
            inner = kdb.Box(px - PLATE_SPACE, py - PLATE_SPACE, (nc - 1) * px, (nr - 1) * py)
            for b in (kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                      kdb.Box(outer.left, inner.top, outer.right, outer.top),
                      kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
                      kdb.Box(inner.right, inner.bottom, outer.right, inner.top)):
                draw.add(cell, "Metal5", b)
            terms.append(draw.Term("DUM", "Metal5", kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom)))
        # ports below the array: a pad under each one-unit weight's line; the lines of the
        # weight of several units go one level lower and join on one bar there
        bar = 400
        for name, xs in ports_m4.items():
            if len(xs) == 1:
                b = draw.box(cell, "Metal4", xs[0] - h, bottom - bar, xs[0] + h, bottom)
            else:
                low = bottom - bar - 600
                for x in xs:
                    draw.box(cell, "Metal4", x - tech.RULES["M4.a"] // 2, low, x + tech.RULES["M4.a"] // 2, bottom)
                b = draw.box(cell, "Metal4", min(xs) - h, low - bar, max(xs) + h, low)
            terms.append(draw.Term(name, "Metal4", b))
        # the shared top plate
        i = tech.RULES["MIM.c"] + 350  # inside the outer units' MIM, as the cmim PCell insets TopMetal1
        gf = draw.box(cell, "TopMetal1", i, i, outer.right - i, outer.top - i)
        terms.insert(0, draw.Term("GF", "TopMetal1", gf))
        return terms
