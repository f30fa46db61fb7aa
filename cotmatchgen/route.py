"""A grid router for the wiring of a composed cell on Metal2 to Metal4 (klayout.db).

Used by the detector's layout (cells/detector_layout.py). Every net is a list of terminals,
each a drawn box on one metal (draw.Term). The router

1. gives every terminal an access: a Via2 (or Via1 and Via2, or Via3) stack at a point P of
   the terminal's box that the cell's own shapes leave room for, a Metal3 pad at P and a
   short Metal3 jog from P to a node of the routing grid;
2. connects the terminals of each net in turn, the nearest terminal first, by an A* search
   over the grid nodes of Metal3 (vertical preferred) and Metal4 (horizontal preferred), with
   Via3 between them (FIRST_PATH_METAL: a path does not go down to Metal2, where the cells'
   own Metal2 lies too near; Metal2 is reached by a terminal's access only);
3. draws each found path as wires (Metal2..4, WIRE wide) and vias (a cut with a PAD square on
   both metals).

Spacing is kept by construction: a node is free for a net when every shape of another net on
that metal lies at least the rule's space away from a pad at the node; the cell's own shapes
(whose nets the router does not know) block every net but the one whose terminal they are
part of. A Via is placed only after at least two grid steps on a metal since the last Via, so
every metal piece between two vias is larger than the metals' least area (Mn.d, 0.144 um2),
and no two cuts of the same net lie closer than two grid steps (Vn.b). A guarded net (the
floating gate) keeps GUARD more than the space from every other net on its own metal and
blocks its metal's neighbours above and below for every net but the listed shield nets.
Beyond the guard, a band NEAR wide on its metal costs every other net but the shield nets
NEAR_COST more per step, so that a wire runs along the floating gate's wiring only where no
other way is short.

A terminal on Metal3 (a pin at the cell's edge) is reached on its own metal. The terminals
may be reached in another order than the nets are routed (route(order, access)). Terminals on
one polygon of the cell's own metal (the pieces of a long supply bar) are joined already: when
one joins a net's tree, the others join it without a wire, and an access that no path reached
gets its way out drawn (Metal3 least area). A terminal that finds no path waits and is tried
again once the tree has grown; the net fails when a whole pass joins none.

All coordinates are integer nm on the 5 nm grid. A net that cannot be routed raises
RouteError naming the net and the terminal.
"""

from __future__ import annotations

import heapq
from dataclasses import dataclass, field

import klayout.db as kdb
import math

from . import draw, tech

PITCH = 250            # nm between grid nodes
WIRE = 200             # nm, Mn.a
PAD = 290              # nm: a Via (190) with 50 nm of metal on every side (Vn.c1)
CUT = 190              # nm, V1.a / Vn.a
SPACE = 210            # nm, Mn.b: between the router's own shapes of different nets
SPACE_CELL = 240       # nm, Mn.e: to the cell's own shapes (some are wide)
SPACE_M1 = 220         # nm, M1.e: an access pad of Metal1 to the cell's other Metal1
GUARD = 250            # nm more than SPACE around a guarded net on its own metal
NEAR = 1000            # nm beyond the guard: a band where another net's steps cost NEAR_COST more
NEAR_COST = 4          # per grid step inside that band (a switching wire that runs along the
                       # floating gate's wiring couples into it: issue 17, CKG along GF's drop)
METALS = ("Metal2", "Metal3", "Metal4")
VIAS = ("Via2", "Via3")           # VIAS[k] joins METALS[k] and METALS[k + 1]
HORIZONTAL = (True, False, True)  # the preferred direction of each metal
STEP_COST = (4, 1, 1)             # per grid step in the preferred direction
TURN_COST = (8, 3, 3)             # per grid step against it
VIA_COST = 6
FIRST_PATH_METAL = 1              # paths run on Metal3 and Metal4 only: the cells' own Metal2
                                  # lies too near for a path's pads (a notch at a terminal's pad)
STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))   # index ^ 1 is the step back
HULL_AREA = 1_500_000             # nm2: the largest hull that fill_notches draws
MAX_EXPAND = 400_000              # nodes one search may take before it gives up (a count)


class RouteError(RuntimeError):
    pass


@dataclass
class Access:
    """How a terminal is reached: the drawn stack at `p` and the grid node `node` on Metal3."""
    net: str
    p: tuple[int, int]
    node: tuple[int, int, int]        # (metal index, i, j)
    shapes: list[tuple[str, kdb.Box]]
    term: draw.Term | None = None     # the terminal reached
    way: kdb.Box | None = None        # the way out held for it on Metal3 (two grid steps)


@dataclass
class Net:
    name: str
    terms: list[draw.Term]            # every terminal shape, the alternatives included
    groups: list[list[draw.Term]] = field(default_factory=list)   # one access per group
    guard: bool = False
    quiet: bool = False               # pays NEAR_COST beside a noisy net's wiring
    noisy: bool = False               # marks a band that quiet nets pay to run in
    access: list[Access] = field(default_factory=list)
    nodes: set = field(default_factory=set)          # (k, i, j) of its drawn grid nodes
    vias: set = field(default_factory=set)           # (cut index, i, j)


class Router:
    def __init__(self, cell: kdb.Cell, area: kdb.Box, keepout: dict[str, list[kdb.Box]] | None = None,
                 shield: tuple[str, ...] = ("VSS", "VDD")):
        self.cell = cell
        self.ly = cell.layout()
        g = PITCH
        self.x0 = (area.left // g) * g
        self.y0 = (area.bottom // g) * g
        self.nx = (area.right - self.x0) // g + 1
        self.ny = (area.top - self.y0) // g + 1
        self.area = area
        # per metal, node (i, j) at i * ny + j: 0 free, a net's id (free for that net only),
        # -1 blocked for every net
        self.own = [[0] * (self.nx * self.ny) for _ in METALS]     # for a wire through the node
        self.own_v = [[0] * (self.nx * self.ny) for _ in METALS]   # for a via's pad at the node
        self.guarded = [bytearray(self.nx * self.ny) for _ in METALS]
        self.near = [bytearray(self.nx * self.ny) for _ in METALS]
        self.noisy_band = [bytearray(self.nx * self.ny) for _ in METALS]
        self.shield = shield
        self.nets: dict[str, Net] = {}
        self.ids: dict[str, int] = {}
        self.drawn: dict[str, list[tuple[str, kdb.Box]]] = {}   # net -> (metal, box) drawn
        # the cell's shapes so far, merged, by layer (Metal1..Metal4, Via1)
        self.cell_reg = {m: kdb.Region(cell.begin_shapes_rec(draw.layer(self.ly, m))).merged()
                         for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Via1")}
        self.cell0 = {m: r.dup() for m, r in self.cell_reg.items() if m != "Via1"}
        for name, boxes in (keepout or {}).items():
            k = METALS.index(name)
            for b in boxes:
                self._mark(k, b, -1, 0)
        self.held: dict[str, list[tuple[str, kdb.Box]]] = {}   # ways out kept for a net

    # ---- grid -------------------------------------------------------------------------
    def xy(self, i: int, j: int) -> tuple[int, int]:
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def _span(self, lo: int, hi: int, o: int, n: int) -> tuple[int, int]:
        a = (lo - o) // PITCH + 1
        b = (hi - o - 1) // PITCH
        return max(a, 0), min(b, n - 1)

    def _mark(self, k: int, b: kdb.Box, owner: int, space: int) -> None:
        """Nodes where a wire (or a via's pad) would come nearer than `space` to box b: owned by
        `owner` (0 < owner), or blocked for all (owner -1, or where another net holds them)."""
        for grid, halo in ((self.own, WIRE // 2 + space), (self.own_v, PAD // 2 + space)):
            i0, i1 = self._span(b.left - halo, b.right + halo, self.x0, self.nx)
            j0, j1 = self._span(b.bottom - halo, b.top + halo, self.y0, self.ny)
            own, ny = grid[k], self.ny
            for i in range(i0, i1 + 1):
                for n in range(i * ny + j0, i * ny + j1 + 1):
                    o = own[n]
                    if owner < 0 or (o != 0 and o != owner):
                        own[n] = -1
                    else:
                        own[n] = owner

    def _guard(self, k: int, b: kdb.Box) -> None:
        """Around a guarded net's path: GUARD more than the space on its own metal; on the
        metals above and below, the path's own footprint (no other net crosses it); beyond the
        guard on its own metal, a band NEAR wide where another net's steps cost more."""
        for kk in (k - 1, k, k + 1):
            if not 0 <= kk < len(METALS):
                continue
            h = PAD // 2 + SPACE + GUARD if kk == k else PAD // 2
            i0, i1 = self._span(b.left - h, b.right + h, self.x0, self.nx)
            j0, j1 = self._span(b.bottom - h, b.top + h, self.y0, self.ny)
            for i in range(i0, i1 + 1):
                for j in range(j0, j1 + 1):
                    self.guarded[kk][i * self.ny + j] = 1
            if kk == k:
                h += NEAR
                i0, i1 = self._span(b.left - h, b.right + h, self.x0, self.nx)
                j0, j1 = self._span(b.bottom - h, b.top + h, self.y0, self.ny)
                for i in range(i0, i1 + 1):
                    for j in range(j0, j1 + 1):
                        self.near[kk][i * self.ny + j] = 1

    def _band(self, band: bytearray, b: kdb.Box, h: int) -> None:
        """Mark the nodes within h of box b in `band`."""
        i0, i1 = self._span(b.left - h, b.right + h, self.x0, self.nx)
        j0, j1 = self._span(b.bottom - h, b.top + h, self.y0, self.ny)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                band[i * self.ny + j] = 1

    def free(self, net: Net, k: int, i: int, j: int, via: bool = False) -> bool:
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        nid = self.ids[net.name]
        o = self.own[k][i * self.ny + j]
        if o != 0 and o != nid:
            return False
        if via:
            o = self.own_v[k][i * self.ny + j]
            if o != 0 and o != nid:
                return False
        if self.own[k][i * self.ny + j] != nid and self.guarded[k][i * self.ny + j] and not net.guard and net.name not in self.shield:
            return False
        return True

    # ---- nets and the cell's shapes ------------------------------------------------------
    def add_net(self, name: str, terms: list[draw.Term], guard: bool = False,
                quiet: bool = False, noisy: bool = False) -> None:
        """A net and its terminals. A guarded net keeps every other net off (GUARD) and
        charges them NEAR_COST in a band beside it; a quiet net pays NEAR_COST in the band
        beside a noisy net's wiring (a node that is tied to the floating gate in part of the
        search, beside a net that switches then)."""
        if quiet and noisy:
            raise ValueError(f"net {name} is given as quiet and noisy")
        if name in self.nets:
            raise ValueError(f"net {name} given twice")
        if not terms:
            raise ValueError(f"net {name} has no terminal")
        self.ids[name] = len(self.ids) + 1
        groups = [self._alternatives(t) + [t] for t in terms]
        self.nets[name] = Net(name, [t for g in groups for t in g], groups, guard, quiet, noisy)

    def _alternatives(self, t: draw.Term) -> list[draw.Term]:
        """For a Metal1 terminal: the cell's Metal2 shapes joined to it by a Via1 inside its box
        (reached by one Via2, before a Via1 of the router's own is tried)."""
        if t.metal != "Metal1":
            return []
        cuts = self.cell_reg["Via1"] & kdb.Region(t.box)
        if cuts.is_empty():
            return []
        out = []
        for p in self.cell_reg["Metal2"].interacting(cuts).each():
            out += [draw.Term(t.net, "Metal2", b) for b in _boxes(p)]
        return out

    def block_cell(self) -> None:
        """Rasterize the cell's Metal2..Metal4 shapes: each polygon that touches a terminal of
        exactly one net is that net's; every other blocks all nets."""
        for k, m in enumerate(METALS):
            reg = self.cell_reg[m]
            touched: dict[int, set[str]] = {}
            polys = list(reg.each())
            for net in self.nets.values():
                for t in net.terms:
                    if t.metal != m:
                        continue
                    tr = kdb.Region(t.box)
                    for n, p in enumerate(polys):
                        if p.bbox().overlaps(t.box) and not (kdb.Region(p) & tr).is_empty():
                            touched.setdefault(n, set()).add(net.name)
            for n, p in enumerate(polys):
                nets = touched.get(n, set())
                if len(nets) > 1:
                    raise RouteError(f"{m}: one polygon at {p.bbox()} touches terminals of "
                                     f"{', '.join(sorted(nets))}")
                owner = self.ids[next(iter(nets))] if nets else -1
                for b in _boxes(p):
                    self._mark(k, b, owner, SPACE_CELL)

    # ---- drawing ---------------------------------------------------------------------
    def _draw(self, net: str, metal: str, b: kdb.Box, path: bool = False) -> None:
        """Draw box b for the net and keep other nets away; a guarded net's path (not its
        terminals' accesses, which lie among their devices' other terminals) also guards."""
        draw.add(self.cell, metal, b)
        self.drawn.setdefault(net, []).append((metal, b))
        if metal in METALS:
            k = METALS.index(metal)
            self._mark(k, b, self.ids[net], SPACE)
            if path and self.nets[net].guard:
                self._guard(k, b)
            elif path and self.nets[net].noisy:
                self._band(self.noisy_band[k], b, PAD // 2 + SPACE + NEAR)

    def _clear(self, net: str, metal: str, b: kdb.Box, space: int) -> bool:
        """True when box b on `metal` keeps `space` from every shape of another net: the cell's
        shapes not touching this net's terminals, and what the router drew for other nets."""
        grown = kdb.Region(b.enlarged(space - 1, space - 1))
        cell = self.cell_reg.get(metal)
        if cell is not None:
            own = kdb.Region()
            for t in self.nets[net].terms:
                if t.metal == metal:
                    own += cell.interacting(kdb.Region(t.box))
            if not ((cell - own) & grown).is_empty():
                return False
        for other in set(self.drawn) | set(self.held):
            if other == net:
                continue
            for mm, bb in self.drawn.get(other, []) + self.held.get(other, []):
                if mm == metal and bb.overlaps(b.enlarged(space - 1, space - 1)):
                    return False
        return True

    def _no_notch(self, net: str, metal: str, b: kdb.Box, space: int) -> bool:
        """True when no shape of the same net on `metal` (the cell's polygons of its terminals,
        the router's own shapes) lies nearer than `space` to box b without touching it: such a
        pair would be a notch of the space rule, which a terminal's access must not make."""
        own = kdb.Region([bb for mm, bb in self.drawn.get(net, []) if mm == metal])
        cell = self.cell_reg.get(metal)
        if cell is not None:
            for t in self.nets[net].terms:
                if t.metal == metal:
                    own += cell.interacting(kdb.Region(t.box))
        own.merge()
        near = own.interacting(kdb.Region(b.enlarged(space - 1, space - 1)))
        return (near - near.interacting(kdb.Region(b))).is_empty()

    # ---- terminal access -------------------------------------------------------------------
    def _candidates(self, t: draw.Term, toward: tuple[int, int]) -> list[tuple[int, int]]:
        b = t.box
        m = PAD // 2 if t.metal == "Metal1" and min(b.width(), b.height()) < CUT + 20 else CUT // 2 + 50
        pts = set()
        cx, cy = tech.snap((b.left + b.right) / 2), tech.snap((b.bottom + b.top) / 2)
        pts.add((cx, cy))
        xs = [cx] if b.width() < 2 * (CUT // 2 + 50) else \
            [x for x in range(b.left + CUT // 2 + 50, b.right - CUT // 2 - 50 + 1, 5)
             if (x - self.x0) % PITCH == 0] + [b.left + CUT // 2 + 50, b.right - CUT // 2 - 50]
        ys = [cy] if b.height() < 2 * (CUT // 2 + 50) else \
            [y for y in range(b.bottom + CUT // 2 + 50, b.top - CUT // 2 - 50 + 1, 5)
             if (y - self.y0) % PITCH == 0] + [b.bottom + CUT // 2 + 50, b.top - CUT // 2 - 50]
        for x in xs:
            for y in ys:
                pts.add((x, y))
        del m
        others = [u.box for n in self.nets.values() if n.name != t.net for u in n.terms]

        def crowd(p):
            w = kdb.Box(p[0] - 700, p[1] - 700, p[0] + 700, p[1] + 700)
            return sum(1 for b in others if b.overlaps(w))

        return sorted(pts, key=lambda p: (crowd(p) * 2000 + abs(p[0] - toward[0])
                                          + abs(p[1] - toward[1]), p))

    def _stack_shapes(self, t: draw.Term, p: tuple[int, int]) -> list[list[tuple[str, kdb.Box]]]:
        """The drawn stacks that reach Metal3 at p from t's metal, in the order tried."""
        x, y = p
        h, c = PAD // 2, CUT // 2
        pad = kdb.Box(x - h, y - h, x + h, y + h)
        cut = kdb.Box(x - c, y - c, x + c, y + c)
        b = t.box
        encl = b.left <= x - c - 5 and b.right >= x + c + 5 and b.bottom <= y - c - 5 and b.top >= y + c + 5 \
            and ((b.left <= x - c - 50 and b.right >= x + c + 50) or (b.bottom <= y - c - 50 and b.top >= y + c + 50))
        if t.metal == "Metal2":
            base = [("Via2", cut), ("Metal3", pad)]
            return [base if encl else base + [("Metal2", pad)]]
        if t.metal == "Metal3":
            return [[("Metal3", pad)]]     # a pin drawn on the grid's own metal
        if t.metal == "Metal4":
            base = [("Via3", cut), ("Metal3", pad)]
            return [base if encl else base + [("Metal4", pad)]]
        if t.metal == "Metal1":
            m1 = [] if (encl and b.left <= x - c - 10 and b.right >= x + c + 10
                        and b.bottom <= y - c - 10 and b.top >= y + c + 10) or encl else [("Metal1", pad)]
            out = []
            for dx, dy in ((0, 0), (0, 105), (0, -105), (105, 0), (-105, 0)):
                for vertical in (True, False):
                    if vertical:
                        m2 = kdb.Box(x - h, y - 250 + dy, x + h, y + 250 + dy)
                    else:
                        m2 = kdb.Box(x - 250 + dx, y - h, x + 250 + dx, y + h)
                    if not m2.contains(kdb.Point(x - h, y - h)) or not m2.contains(kdb.Point(x + h, y + h)):
                        continue
                    out.append(m1 + [("Via1", cut), ("Metal2", m2), ("Via2", cut), ("Metal3", pad)])
            return out
        raise RouteError(f"{t.net}: a terminal on {t.metal} is not reached by the router")

    def _jog(self, p: tuple[int, int], q: tuple[int, int], vertical_first: bool = False) -> list[kdb.Box]:
        (x1, y1), (x2, y2) = p, q
        h = WIRE // 2
        out = []
        if vertical_first:
            if y1 != y2:
                out.append(kdb.Box(x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h))
            if x1 != x2:
                out.append(kdb.Box(min(x1, x2) - h, y2 - h, max(x1, x2) + h, y2 + h))
            return out
        if x1 != x2:
            out.append(kdb.Box(min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h))
        if y1 != y2:
            out.append(kdb.Box(x2 - h, min(y1, y2) - h, x2 + h, max(y1, y2) + h))
        return out

    def make_access(self, net: Net, group: list[draw.Term], toward: tuple[int, int]) -> Access:
        why: list[str] = []
        for t in group:
            a = self._access(net, t, toward, why)
            if a is not None:
                return a
        t = group[-1]
        raise RouteError(f"{net.name}: no access to its terminal on {t.metal} at {t.box} "
                         f"({'; '.join(why[:6])})")

    def _access(self, net: Net, t: draw.Term, toward: tuple[int, int], why: list[str]) -> Access | None:
        space = {"Metal1": SPACE_M1, "Metal2": SPACE_CELL, "Metal3": SPACE, "Metal4": SPACE_CELL,
                 "Via1": tech.RULES["V1.b"], "Via2": tech.RULES["V2.b"], "Via3": tech.RULES["V2.b"]}
        for p in self._candidates(t, toward):
            for stack in self._stack_shapes(t, p):
                bad = [m for m, b in stack if not self._clear(net.name, m, b, space[m])]
                bad += [f"{m} (same net)" for m, b in stack if m in ("Metal1", "Metal2", "Metal4")
                        and not self._no_notch(net.name, m, b, space[m])]
                if bad:
                    why.append(f"{t.metal} at {p}: {'/'.join(bad)} too near")
                    continue
                i0 = (p[0] - self.x0) // PITCH
                j0 = (p[1] - self.y0) // PITCH
                cands = []
                for a in range(-3, 5):
                    for b in range(-3, 5):
                        q = self.xy(i0 + a, j0 + b)
                        d = abs(q[0] - p[0]) + abs(q[1] - p[1])
                        if d <= 4 * PITCH:
                            cands += [(d, 0, (i0 + a, j0 + b)), (d, 1, (i0 + a, j0 + b))]
                cands.sort()
                for _, vfirst, (ni, nj) in cands:
                    if not self.free(net, 1, ni, nj):
                        why.append(f"{t.metal} at {p}: node {self.xy(ni, nj)} taken")
                        continue
                    jog = self._jog(p, self.xy(ni, nj), bool(vfirst))
                    if not all(self._clear(net.name, "Metal3", b, SPACE) for b in jog):
                        why.append(f"{t.metal} at {p}: jog to {self.xy(ni, nj)} too near")
                        continue
                    exit_ = self._exit(net, ni, nj)
                    if exit_ is None:
                        why.append(f"{t.metal} at {p}: node {self.xy(ni, nj)} has no way out")
                        continue
                    shapes = stack + [("Metal3", b) for b in jog]
                    for m, b in shapes:
                        self._draw(net.name, m, b)
                    if t.metal in ("Metal1", "Metal2", "Metal4"):
                        for m, b in shapes:
                            if m in ("Metal1", "Metal2", "Metal4", "Via1"):
                                self.cell_reg[m] += kdb.Region(b)
                    # the way out stays the net's: two nodes held as if a wire ran there
                    x1, y1 = self.xy(ni, nj)
                    x2, y2 = self.xy(*exit_)
                    hw = WIRE // 2
                    held = kdb.Box(min(x1, x2) - hw, min(y1, y2) - hw, max(x1, x2) + hw, max(y1, y2) + hw)
                    self._mark(1, held, self.ids[net.name], SPACE)
                    self.held.setdefault(net.name, []).append(("Metal3", held))
                    a = Access(net.name, p, (1, ni, nj), shapes, t, held)
                    net.access.append(a)
                    return a
        return None

    def _exit(self, net: Net, i: int, j: int) -> tuple[int, int] | None:
        """A node two steps from (i, j) on Metal3, both steps free for the net (vertical
        first: Metal3's direction), or None."""
        for di, dj in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            if self.free(net, 1, i + di, j + dj) and self.free(net, 1, i + 2 * di, j + 2 * dj):
                return i + 2 * di, j + 2 * dj
        return None

    # ---- search --------------------------------------------------------------------------
    def _search(self, net: Net, sources: list[tuple[int, int, int, int]],
                targets: dict[tuple[int, int, int], bool]) -> list[tuple[int, int, int]]:
        """A* from the source states (k, i, j, steps since a via, the step that came in: an
        index of STEPS, or 4 after a via or at the start) to any target node; a target
        flagged True is a terminal node, which the path must reach after two steps on Metal3."""
        # the heuristic: grid distance to the targets' bounding box (admissible: a step costs 1
        # at least, and a via VIA_COST)
        tl = min(t[1] for t in targets)
        tr = max(t[1] for t in targets)
        tb = min(t[2] for t in targets)
        tt = max(t[2] for t in targets)

        def h(k, i, j):
            return max(tl - i, 0, i - tr) + max(tb - j, 0, j - tt)

        openq = []
        best = {}
        parent = {}
        for s in sources:
            best[s] = 0
            heapq.heappush(openq, (h(*s[:3]), 0, s))
            parent[s] = None
        n = 0
        near = not net.guard and net.name not in self.shield   # a supply there is a shield
        while openq:
            f, g, s = heapq.heappop(openq)
            if best.get(s, 1 << 60) < g:
                continue
            k, i, j, sv, came = s
            node = (k, i, j)
            if node in targets and g > 0 and (not targets[node] or sv >= 2):
                path = []
                while s is not None:
                    path.append(s[:3])
                    s = parent[s]
                return path[::-1]
            n += 1
            if n > MAX_EXPAND:
                break
            moves = []
            for d, (di, dj) in enumerate(STEPS):
                if came != 4 and d == came ^ 1:
                    continue      # no step straight back: two steps since a via are two nodes away
                ni, nj = i + di, j + dj
                if self.free(net, k, ni, nj):
                    pref = (dj == 0) == HORIZONTAL[k]
                    c = STEP_COST[k] if pref else TURN_COST[k]
                    if near and self.near[k][ni * self.ny + nj]:
                        c += NEAR_COST
                    if net.quiet and self.noisy_band[k][ni * self.ny + nj]:
                        c += NEAR_COST
                    moves.append(((k, ni, nj, min(sv + 1, 2), d), c))
            if sv >= 2:
                for kk in (k - 1, k + 1):
                    if kk < FIRST_PATH_METAL:
                        continue
                    if 0 <= kk < len(METALS) and self.free(net, kk, i, j, True) \
                            and self.free(net, k, i, j, True):
                        cut = min(k, kk)
                        if any((cut, i + a, j + b) in net.vias for a in (-1, 0, 1) for b in (-1, 0, 1)):
                            continue
                        moves.append(((kk, i, j, 0, 4), VIA_COST))
            for s2, c in moves:
                g2 = g + c
                if g2 < best.get(s2, 1 << 60):
                    best[s2] = g2
                    parent[s2] = s
                    heapq.heappush(openq, (g2 + h(*s2[:3]), g2, s2))
        raise RouteError(f"{net.name}: no path found ({n} nodes searched)")

    def _draw_path(self, net: Net, path: list[tuple[int, int, int]]) -> None:
        h = WIRE // 2
        runs = []
        start = 0
        for n in range(1, len(path) + 1):
            if n == len(path) or path[n][0] != path[start][0]:
                runs.append(path[start:n])
                start = n
        for run in runs:
            k = run[0][0]
            pts = [self.xy(i, j) for _, i, j in run]
            # collinear segments merged
            corners = [pts[0]]
            for a, b, c in zip(pts, pts[1:], pts[2:]):
                if (a[0] == b[0] == c[0]) or (a[1] == b[1] == c[1]):
                    continue
                corners.append(b)
            if len(pts) > 1:
                corners.append(pts[-1])
            for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
                self._draw(net.name, METALS[k], kdb.Box(min(x1, x2) - h, min(y1, y2) - h,
                                                        max(x1, x2) + h, max(y1, y2) + h), True)
            for _, i, j in run:
                net.nodes.add((k, i, j))
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                k = min(a[0], b[0])
                x, y = self.xy(a[1], a[2])
                p, c = PAD // 2, CUT // 2
                self._draw(net.name, VIAS[k], kdb.Box(x - c, y - c, x + c, y + c))
                for kk in (a[0], b[0]):
                    self._draw(net.name, METALS[kk], kdb.Box(x - p, y - p, x + p, y + p), True)
                net.vias.add((k, a[1], a[2]))

    def route(self, order: list[str] | None = None, access: list[str] | None = None) -> None:
        """Access every terminal (the nets in `access`, or in `order`), then connect each net
        (in `order`, or as added). Both orders name every net once."""
        names = order or list(self.nets)
        first = access or names
        if sorted(first) != sorted(names):
            raise ValueError("the access order and the route order name other nets")
        missing = [n for n in self.nets if n not in names]
        if missing:
            raise ValueError(f"route order leaves out {', '.join(missing)}")
        unknown = [n for n in names if n not in self.nets]
        if unknown:
            raise ValueError(f"route order names {', '.join(unknown)}, not added as nets")
        twice = sorted({n for n in names if names.count(n) > 1})
        if twice:
            raise ValueError(f"route order names {', '.join(twice)} more than once")
        self.block_cell()
        for name in first:
            net = self.nets[name]
            c = _centre(net.terms)
            for g in net.groups:
                self.make_access(net, g, c)
        for name in names:
            self.connect(self.nets[name])
        self.fill_notches()

    def connect(self, net: Net) -> None:
        if not net.access:
            raise RouteError(f"{net.name}: no terminal accessed")
        tree: dict[tuple[int, int, int], bool] = {net.access[0].node: True}
        net.nodes.add(net.access[0].node)
        rest = list(net.access[1:])
        # terminals on one polygon of the cell (pieces of a long supply ring) are joined
        # already: when one of them joins the tree, the others' nodes join it too
        one = self._conductors(net)

        waiting: list[tuple[Access, RouteError]] = []

        def joined(a: Access) -> None:
            for b in one.get(id(a), []):
                if b in rest or b in [w[0] for w in waiting]:
                    rest[:] = [c for c in rest if c is not b]
                    waiting[:] = [w for w in waiting if w[0] is not b]
                    tree[b.node] = True
                    net.nodes.add(b.node)

        joined(net.access[0])
        # a terminal that finds no path to the tree waits and is tried again once the tree
        # has grown by the other terminals; the net fails when a whole pass joins none
        grown = False
        wired: set[tuple[int, int, int]] = set()
        while rest or waiting:
            if not rest:
                if not grown:
                    a, e = waiting[0]
                    raise RouteError(f"{e}, from its terminal at {a.p} to the "
                                     f"{len(tree)} nodes drawn so far")
                rest[:] = [w[0] for w in waiting]
                waiting[:] = []
                grown = False
            # the remaining terminal nearest the tree first
            def dist(a):
                return min(abs(a.node[1] - n[1]) + abs(a.node[2] - n[2]) for n in tree)
            rest.sort(key=dist)
            a = rest.pop(0)
            if a.node in tree:
                continue
            try:
                path = self._search(net, [(1, a.node[1], a.node[2], 0, 4)], tree)
            except RouteError as e:
                waiting.append((a, e))
                continue
            self._draw_path(net, path)
            for node in path:
                tree.setdefault(node, False)
            tree[path[0]] = True
            wired.update(path)
            grown = True
            joined(a)
        # an access that no path reached (joined through its bar, or the first one when only
        # its bar's other pieces were reached): its way out is drawn, so that its Metal3 (pad,
        # jog and the two steps) is larger than the least area (M3.d)
        for a in net.access:
            if a.node not in wired and a.way is not None:
                self._draw(net.name, "Metal3", a.way)

    def _conductors(self, net: Net) -> dict[int, list[Access]]:
        """For each access of `net` (by id), the net's other accesses whose terminals lie on
        the same merged polygon of the cell's metal (the cell's own shapes as read when the
        router was made, not the router's)."""
        key: dict[int, tuple[str, int]] = {}
        polys: dict[str, list[kdb.Polygon]] = {}
        for a in net.access:
            t = a.term
            if t is None or t.metal not in self.cell0:
                continue
            ps = polys.setdefault(t.metal, list(self.cell0[t.metal].each()))
            hit = [n for n, p in enumerate(ps) if p.bbox().overlaps(t.box)
                   and not (kdb.Region(p) & kdb.Region(t.box)).is_empty()]
            if len(hit) == 1:
                key[id(a)] = (t.metal, hit[0])
        out: dict[int, list[Access]] = {}
        for a in net.access:
            if id(a) in key:
                out[id(a)] = [b for b in net.access if b is not a and key.get(id(b)) == key[id(a)]]
        return out

    def fill_notches(self) -> int:
        """Fill what the space rule would find between shapes of one net on one metal (a pad
        beside its jog, a via's pad diagonal to a terminal's pad): each net's merged shapes and
        the cell's polygons of its terminals are checked for space and notch as the kit's deck
        checks them (Euclidean, klayout.db); each place found is filled with the bounding box
        of the net's boxes that meet there when it is small (at most HULL_AREA) and keeps the
        wide-line space (SPACE_CELL on Metal2 to Metal4) from every other net, else with the
        place's box widened to a wire (the same space), else with the place's box (SPACE). Three passes at most.
        Returns the boxes drawn."""
        drawn = 0
        for metal in ("Metal1",) + METALS:
            space = SPACE_M1 if metal == "Metal1" else SPACE
            # a hull or a widened box may leave a piece wider than a wire (Mn.e: 0.24 um
            # beside a wide line over a parallel run above 1 um): it keeps SPACE_CELL
            space_wide = SPACE_M1 if metal == "Metal1" else SPACE_CELL
            check = tech.RULES["M1.b"] if metal == "Metal1" else SPACE
            for name, net in self.nets.items():
                for _ in range(3):
                    boxes = [b for m, b in self.drawn.get(name, []) if m == metal]
                    if not boxes:
                        break
                    mine = kdb.Region(boxes)
                    cell = self.cell_reg.get(metal, kdb.Region())
                    for t in net.terms:
                        if t.metal == metal:
                            for p in cell.interacting(kdb.Region(t.box)).each():
                                boxes += _boxes(p)
                    mine = kdb.Region(boxes).merged()
                    found = list(mine.notch_check(check).each()) + list(mine.space_check(check).each())
                    if not found:
                        break
                    added = 0
                    for ep in found:
                        at = ep.bbox().enlarged(1, 1)
                        meet = [b for b in boxes if b.overlaps(at.enlarged(check, check))]
                        hull = kdb.Box()
                        for b in meet:
                            hull += b
                        e = ep.bbox()
                        g = tech.GRID
                        e = kdb.Box(e.left // g * g, e.bottom // g * g, -(-e.right // g) * g,
                                    -(-e.top // g) * g)
                        # a box thinner than a wire may leave a sliver (Mn.a): its widened
                        # form is tried first, and a filling is taken only where it leaves the
                        # net's metal around it free of space, notch and width errors
                        wide = e
                        if wide.width() < WIRE:
                            d = (WIRE - wide.width() + 2 * g - 1) // (2 * g) * g
                            wide = kdb.Box(wide.left - d, wide.bottom, wide.right + d, wide.top)
                        if wide.height() < WIRE:
                            d = (WIRE - wide.height() + 2 * g - 1) // (2 * g) * g
                            wide = kdb.Box(wide.left, wide.bottom - d, wide.right, wide.top + d)
                        tried = []
                        for fill in (hull, wide, e):
                            if fill.width() <= 0 or fill.height() <= 0 or fill in tried:
                                continue
                            tried.append(fill)
                            if fill is hull and fill.area() > HULL_AREA:
                                continue
                            if not self._clear(name, metal, fill, space if fill is e else space_wide):
                                continue
                            if fill is not e and not self._fills_clean(boxes, fill, check, metal):
                                continue
                            self._draw(name, metal, fill)
                            added += 1
                            break
                    drawn += added
                    if not added:
                        break
        return drawn

    @staticmethod
    def _fills_clean(boxes: list[kdb.Box], fill: kdb.Box, check: int, metal: str) -> bool:
        """True when the net's shapes with `fill` added have no space, notch or width error
        within 1 um of the filling."""
        win = fill.enlarged(1000, 1000)
        reg = kdb.Region([b for b in boxes if b.overlaps(win)] + [fill]).merged()
        width = tech.RULES["M1.a"] if metal == "Metal1" else WIRE
        near = kdb.Region(win)
        for found in (reg.space_check(check), reg.notch_check(check), reg.width_check(width)):
            if not found.is_empty() and any(near.bbox().overlaps(ep.bbox()) for ep in found.each()):
                return False
        return True

    def report(self) -> dict[str, int]:
        """Grid nodes used by each net (a length measure)."""
        return {n: len(net.nodes) for n, net in self.nets.items()}


def _centre(terms: list[draw.Term]) -> tuple[int, int]:
    xs = [(t.box.left + t.box.right) // 2 for t in terms]
    ys = [(t.box.bottom + t.box.top) // 2 for t in terms]
    return sum(xs) // len(xs), sum(ys) // len(ys)


def _boxes(poly: kdb.Polygon) -> list[kdb.Box]:
    """A polygon as boxes (its Manhattan decomposition)."""
    if poly.is_box():
        return [poly.bbox()]
    return [p.bbox() for p in kdb.Region(poly).decompose_trapezoids_to_region().each()]
