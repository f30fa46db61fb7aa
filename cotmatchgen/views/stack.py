"""The ring-shared stack of the floorplan of cotmatch8 (docs/floorplan.md): the detector's
gates without their own rings, in rows that share their guard rings, drawn with klayout.db so
that its size is measured and its rings can be judged by the project's ring check.

This is a drawing for the floorplan, not a cell of the library: no net is routed between the
gates (only the source straps reach their rings), so LVS cannot judge it; the kit's DRC deck
can (docs/floorplan.md). Each gate is the ring-less gate of cells/gates.py or cells/xor.py
(`Gate(..., ring=False)`); a single device is the ring-less HvMos or one-polarity MosSwitch,
and two of them can stand in one column as the two halves of a gate (column_item).

Rows come in pairs, bottom to top:

    p+ side (the outer p+ substrate ring's lower side, or a p+ bar)
    row a    NMOS half, then the n+ n-well ring's lower side in each gate's slot, PMOS half
    VDD rail (Metal1) between the two PMOS halves, inside the one n-well ring
    row b    mirrored: PMOS half, the n-well ring's upper side in each gate's slot, NMOS half
    p+ bar, shared with the next pair (or the outer ring's upper side)

Each gate keeps the geometry of its own ringed form (cells/gates.py, cells/xor.py): the n-well
ring's side runs in its slot where its ringed form puts it, the p+ side lies M1.e below its NMOS
source strap, the n-well ring's inner edge M1.e beyond its PMOS row, and the p+ ring's inner
edge NW.f1 outside the n-well. A single device keeps M1.e from its drawn box to the ring sides,
as a gate does from its rows; an NMOS device's Activ lies SLOT (NW.d1 + NW.e1) below the n-well
ring's Activ, as a gate's does. Neighbours in a row stand GAP_X apart (box of Activ, GatPoly,
Metal1, Metal2, Via1 and pSD to the next one's): pSD.b, the least pSD space of the kit's DRC
deck; a drawn stack passed that deck at this spacing (docs/floorplan.md).

Every NMOS gate then lies in a hole of the one p+ substrate ring (the outer ring and its bars),
every PMOS gate in the hole of its pair's n-well ring: the ring check (checks/rings.py) reads
the drawn stack like any listed cell.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, tech
from ..cells.logic import Gate
from ..primitives.mos import HvMos
from ..primitives.ring import GuardRing
from ..primitives.switch import MosSwitch

GAP_X = 310          # nm between the drawn boxes of two neighbours in a row: pSD.b, 0.31 um
                     # (the kit's DRC deck; its run on the stack: docs/floorplan.md)
RW = tech.RING_W
M1E = tech.RULES["M1.e"]
SLOT = tech.RULES["NW.d1"] + tech.RULES["NW.e1"]
RAIL = tech.RULES["M1.a"]   # the VDD rail between the PMOS halves of a pair
EXTENT = ("Activ", "GatPoly", "Metal1", "Metal2", "Via1", "pSD")


@dataclass
class Item:
    """One gate or device of a row, in its own frame (nm). y_rt is the inner (upper) edge of
    the n-well ring's side in its slot; ptop the n-well ring's inner edge above its PMOS
    half; sbot the p+ ring's inner edge below its NMOS half; (x0, x1) its drawn extent in x;
    (pl, pr) the n-well ring's inner x range it needs, (sl, sr) the p+ ring's."""
    label: str
    cell: str
    prim: object
    rot: int
    y_rt: int
    ptop: int
    sbot: int
    x0: int
    x1: int
    pl: int | None
    pr: int | None
    sl: int
    sr: int
    straps: dict[str, kdb.Box] = field(default_factory=dict)

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def up(self) -> int:
        """Height of its PMOS half above the slot's inner edge."""
        return self.ptop - self.y_rt

    @property
    def down(self) -> int:
        """Depth of its NMOS half below the slot's inner edge (positive)."""
        return self.y_rt - self.sbot


def _ring_frames(cell: kdb.Cell) -> dict[str, kdb.Box]:
    """The inner boxes of the GuardRing instances of a ringed gate, by kind."""
    out = {}
    for inst in cell.each_inst():
        name = inst.cell.name
        for kind in ("nwell", "sub"):
            if name.startswith(f"ring_{kind}_"):
                w, h = (int(v) for v in name.split("_")[2].split("x"))
                d = inst.trans.disp
                out[kind] = kdb.Box(d.x, d.y, d.x + w, d.y + h)
    return out


def gate_item(label: str, g: Gate, ly: kdb.Layout) -> Item:
    """A ring-less gate, with the ring geometry of its ringed form (same frame: neither is
    moved to the origin when drawn without pins)."""
    bare = Gate(g.function, g.wn, g.ln, g.wp, g.lp, ring=False)
    ringed = Gate(g.function, g.wn, g.ln, g.wp, g.lp, ring=True)
    sly = draw.new_layout()
    frames = _ring_frames(ringed.gds(sly, pins=False))
    if set(frames) != {"nwell", "sub"}:
        raise ValueError(f"{ringed.name}: its rings were not found ({sorted(frames)})")
    cell = bare.gds(ly, pins=False)
    terms = bare.terms()
    straps = {t.net: t.box for t in terms if t.net in ("VDD", "VSS") and t.metal == "Metal1"}
    ext = draw.drawn_bbox(cell, EXTENT)
    nw, sub = frames["nwell"], frames["sub"]
    return Item(label, bare.name, bare, 0, nw.bottom, nw.top, sub.bottom, ext.left, ext.right,
                nw.left, nw.right, sub.left, sub.right, straps)


def device_item(label: str, d: HvMos | MosSwitch, ly: kdb.Layout, rot: int = 0) -> Item:
    """A ring-less single device or one-polarity switch, turned by `rot` (0 or 90 degrees).
    It keeps M1.e from its drawn box (Activ, GatPoly, Metal1, pSD) to the ring sides, as a gate
    keeps it from its rows. A PMOS stands in the PMOS half; an NMOS in the NMOS half, its Activ
    SLOT (NW.d1 + NW.e1) below the n-well ring's Activ."""
    if d.ring or d.kind not in ("n", "p"):
        raise ValueError(f"{d.name}: the stack takes ring-less devices of one polarity")
    if rot not in (0, 90):
        raise ValueError(f"rot: {rot} is not 0 or 90")
    inner = d.gds(ly, pins=False)
    if rot:
        name = f"{d.name}_r{rot}"
        cell = ly.cell(name) or ly.create_cell(name)
        if cell.is_empty():
            cell.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(1, False, 0, 0)))
    else:
        cell = inner
    db = draw.drawn_bbox(cell, ("Activ", "GatPoly", "Metal1", "pSD"))
    ext = draw.drawn_bbox(cell, EXTENT)
    if d.kind == "p":
        y_rt = db.bottom - M1E
        return Item(label, cell.name, d, rot, y_rt, db.top + M1E, y_rt, ext.left, ext.right,
                    db.left - M1E, db.right + M1E, ext.left, ext.right)
    act = kdb.Region(cell.begin_shapes_rec(draw.layer(ly, "Activ"))).bbox()
    y_rt = max(act.top + SLOT, db.top + M1E) + RW
    return Item(label, cell.name, d, rot, y_rt, y_rt, db.bottom - M1E, ext.left, ext.right,
                None, None, db.left - M1E, db.right + M1E)


def column_item(label: str, n: Item, p: Item, ly: kdb.Layout) -> Item:
    """An NMOS item and a PMOS item in one column, as the two halves of a gate: both slots on
    one line, both left edges on one x."""
    if n.pl is not None or p.pl is None:
        raise ValueError(f"{label}: a column takes an NMOS item ({n.label}) and a PMOS item "
                         f"({p.label})")
    name = f"col_{n.cell}_{p.cell}"
    cell = ly.cell(name) or ly.create_cell(name)
    if cell.is_empty():
        for it in (n, p):
            cell.insert(kdb.CellInstArray(ly.cell(it.cell).cell_index(),
                                          kdb.Trans(0, False, -it.x0, -it.y_rt)))
    return Item(label, name, (n.prim, p.prim), 0, 0, p.ptop - p.y_rt, n.sbot - n.y_rt, 0,
                max(n.w, p.w), p.pl - p.x0, p.pr - p.x0, min(n.sl - n.x0, p.sl - p.x0),
                max(n.sr - n.x0, p.sr - p.x0))


@dataclass
class Stack:
    layout: kdb.Layout
    cell: kdb.Cell
    boxes: list[tuple[str, kdb.Box]]      # each item's drawn extent in the stack's frame
    rows: list[list[Item]]
    row_y: list[int]                      # each row's slot inner edge, stack frame
    trans: dict[str, kdb.Trans] = field(default_factory=dict)   # each item's placement, by label
    rings: dict[str, list[kdb.Box]] = field(default_factory=dict)  # Metal1 of the rings by net

    @property
    def bbox(self) -> kdb.Box:
        return self.cell.bbox()


def _bar(cell: kdb.Cell, l: int, b: int, r: int, t: int) -> None:
    """A p+ bar (Activ, contacts, Metal1, pSD) across the substrate ring."""
    draw.box(cell, "Activ", l, b, r, t)
    draw.box(cell, "Metal1", l, b, r, t)
    e = tech.RULES["pSD.c1"]
    draw.box(cell, "pSD", l - e, b - e, r + e, t + e)
    size, space = tech.RULES["Cnt.a"], tech.RING_CONT_PITCH - tech.RULES["Cnt.a"]
    enc = (t - b - size) // 2
    draw.cut_row(cell, "Cont", size, space, l + enc + RW, r - enc - RW, (b + t) // 2, False)


def draw_stack(rows: list[list[Item]], ly: kdb.Layout, name: str = "stack") -> Stack:
    """Draw the rows (pairs: even rows as drawn, odd rows mirrored) with their shared rings
    into a new top cell of `ly`, lower-left corner at the origin."""
    if not rows or any(not r for r in rows):
        raise ValueError("the stack needs at least one row, and no empty row")
    top = ly.create_cell(name)
    boxes: list[tuple[str, kdb.Box]] = []
    row_y: list[int] = []
    trans: dict[str, kdb.Trans] = {}
    rings: dict[str, list[kdb.Box]] = {"VDD": [], "VSS": []}
    f1, enc = tech.RULES["NW.f1"], tech.NWELL_TIE_ENC
    y = 0                      # the p+ ring's inner edge below the current pair
    sub_l, sub_r = [], []
    wells = []
    for k in range(0, len(rows), 2):
        pair = rows[k:k + 2]
        a = pair[0]
        ya = y + max(it.down for it in a)
        up_a = max(it.up for it in a)
        if len(pair) == 2:
            b = pair[1]
            hin = up_a + RAIL + max(it.up for it in b)
            yb = ya + hin
            top_in = yb + max(it.down for it in b)
        else:
            b = []
            hin = up_a
            yb = ya + hin
            top_in = max(yb + RW + enc + f1, yb)
        # place the rows from the left
        pl, pr = [], []
        for row, mirrored, ys in ((a, False, ya), (b, True, yb)):
            if not row:
                continue
            row_y.append(ys)
            x = 0
            for it in row:
                dx = x - it.x0
                if mirrored:
                    t = kdb.Trans(kdb.Trans.M0, dx, ys + it.y_rt)
                else:
                    t = kdb.Trans(0, False, dx, ys - it.y_rt)
                ci = ly.cell(it.cell).cell_index()
                top.insert(kdb.CellInstArray(ci, t))
                boxes.append((it.label, kdb.Box(it.x0, it.sbot, it.x1, it.ptop).transformed(t)))
                trans[it.label] = t
                if it.pl is not None:
                    pl.append(it.pl + dx)
                    pr.append(it.pr + dx)
                sub_l.append(it.sl + dx)
                sub_r.append(it.sr + dx)
                # source straps to the rings: VSS down (or up) to the p+ side, VDD to the rail
                for net, bx in it.straps.items():
                    s = bx.transformed(t)
                    if net == "VSS":
                        yy = (y, s.bottom) if not mirrored else (s.top, top_in)
                    elif len(pair) == 1:
                        yy = (s.top, yb)   # one row: its VDD strap up to the ring's upper side
                    else:
                        rail = ya + up_a
                        yy = (s.top, rail + RAIL) if not mirrored else (rail, s.bottom)
                    if yy[1] > yy[0]:
                        draw.box(top, "Metal1", s.left, yy[0], s.right, yy[1])
                x += it.w + GAP_X
        if not pl:
            raise ValueError(f"rows {k + 1}, {k + 2}: no PMOS in the pair, no n-well ring drawn")
        il, ir = min(pl), max(pr)
        ring = GuardRing("nwell", (ir - il) / 1000, hin / 1000, net="VDD")
        rings["VDD"] += [tm.box for tm in ring.place(top, kdb.Trans(il, ya))["VDD"]]
        if len(pair) == 2:
            draw.box(top, "Metal1", il, ya + up_a, ir, ya + up_a + RAIL)
        wells.append((il - RW - enc, ir + RW + enc, k, top_in))
        y = top_in
        if k + 2 < len(rows):
            y += RW           # a p+ bar, then the next pair's NMOS half
    # the p+ substrate ring around all, NW.f1 outside every n-well, and its bars
    sl = min(sub_l + [w[0] - f1 for w in wells])
    sr = max(sub_r + [w[1] + f1 for w in wells])
    ring = GuardRing("sub", (sr - sl) / 1000, y / 1000, net="VSS")
    rings["VSS"] += [tm.box for tm in ring.place(top, kdb.Trans(sl, 0))["VSS"]]
    for _, _, k, pair_top in wells:
        if k + 2 < len(rows):   # the bar between this pair and the next, RW high
            _bar(top, sl, pair_top, sr, pair_top + RW)
            rings["VSS"].append(kdb.Box(sl, pair_top, sr, pair_top + RW))
    # one thick-oxide region over the whole stack (its devices are 3.3 V)
    e = tech.RULES["TGO.a"]
    draw.add(top, "ThickGateOx", kdb.Box(sl - RW - e, -RW - e, sr + RW + e, y + RW + e))
    bb = top.bbox()
    top.transform(kdb.Trans(-bb.left, -bb.bottom))
    shift = kdb.Trans(-bb.left, -bb.bottom)
    boxes = [(n, b.transformed(shift)) for n, b in boxes]
    row_y = [v - bb.bottom for v in row_y]
    trans = {n: shift * t for n, t in trans.items()}
    rings = {n: [b.transformed(shift) for b in bs] for n, bs in rings.items()}
    return Stack(ly, top, boxes, rows, row_y, trans, rings)

