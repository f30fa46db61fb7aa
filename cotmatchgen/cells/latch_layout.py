"""The layout of the strobed latch (cells/latch.py): each part in its own guard rings, stacked on
one vertical axis, and the wiring by the grid router (cotmatchgen/route.py).

Stack, bottom to top, every part centred on x = 0 (the axis):

    gates    XB2A XB1A XSI XB1B XB2B in one row, lower ring sides on one line and their p+
             substrate rings abutting (as the output stage's row, cells/outstage.py); the
             buffers of XA left of the axis, those of XB right of it
    XRST     the precharge pair (NMOS, ABAB, one finger each)
    XNX      the cross-coupled NMOS pair (AABB)
    XPIN     the PMOS input pair (AABB)
    XTAIL    the tail switch (PMOS)

Each pair's A device drives XA and its B device XB, and both AABB strips are symmetric about
their centres, so XA's and XB's devices lie in mirror image about the axis; the router's wires
are not mirrored (the extracted capacitances of XA and XB are read in the latch bench's notes).

Between two parts stands GAP of clear space (the n-well of a PMOS part's ring to the next
part's shapes: NW.f1 and NW.d1 are 0.62 um). One ThickGateOx box covers the whole stack
(TGO.e). The ports are Metal3 pins at the edges of the cell's box (INP, INN, STROBE on the
left and right edges low, Q and QB at the bottom, VDD at the top, VSS at the bottom), each
routed as one more terminal of its net.
"""

from __future__ import annotations

from typing import TYPE_CHECKING

import klayout.db as kdb

from .. import draw, tech
from ..route import PITCH, WIRE, Router

if TYPE_CHECKING:
    from .latch import StrobedLatch

GAP = 1500            # nm between two parts' boxes (every drawn layer, wells included)
MARGIN = 1000         # nm from the parts to the cell's edge, room for the pins' wiring
PIN_DEPTH = 750       # nm: a pin runs from the edge to the grid node this far inside
ROW = ("XB2A", "XB1A", "XSI", "XB1B", "XB2B")
STACK = ("XRST", "XNX", "XPIN", "XTAIL")
# port: (side, position along the side as a share of the side's length)
PINS = {
    "INP": ("left", 0.70), "INN": ("right", 0.70),
    "STROBE": ("left", 0.15),
    "QB": ("bottom", 0.25), "Q": ("bottom", 0.75),
    "VSS": ("bottom", 0.50), "VDD": ("top", 0.50),
}


def _all_bbox(cell: kdb.Cell) -> kdb.Box:
    return cell.bbox()


def edge_pin(bb: kdb.Box, net: str, side: str, share: float) -> draw.Term:
    """A Metal3 pin WIRE wide from the edge of `bb` to the router's grid node PIN_DEPTH inside,
    at the grid node nearest `share` of the side's length."""
    h = WIRE // 2
    if side in ("bottom", "top"):
        pos = bb.left + round(share * bb.width() / PITCH) * PITCH
        if side == "bottom":
            return draw.Term(net, "Metal3", kdb.Box(pos - h, bb.bottom, pos + h,
                                                   bb.bottom + PIN_DEPTH + h))
        node = bb.bottom + ((bb.top - PIN_DEPTH - bb.bottom) // PITCH) * PITCH
        return draw.Term(net, "Metal3", kdb.Box(pos - h, node - h, pos + h, bb.top))
    pos = bb.bottom + round(share * bb.height() / PITCH) * PITCH
    if side == "left":
        return draw.Term(net, "Metal3", kdb.Box(bb.left, pos - h, bb.left + PIN_DEPTH + h, pos + h))
    node = bb.left + ((bb.right - PIN_DEPTH - bb.left) // PITCH) * PITCH
    return draw.Term(net, "Metal3", kdb.Box(node - h, pos - h, bb.right, pos + h))


def draw_latch(lat: "StrobedLatch", cell: kdb.Cell) -> list[draw.Term]:
    ly = cell.layout()
    table = {inst: (part, nets) for inst, part, nets in lat.instances()}
    terms: dict[str, list[draw.Term]] = {}

    def add(placed: dict[str, list[draw.Term]], nets: dict[str, str]) -> None:
        for port, ts in placed.items():
            net = nets.get(port, port)
            terms.setdefault(net, []).extend(ts)

    # the gate row: lower ring sides on y = 0, substrate rings abutting, centred on x = 0
    widths = []
    for inst in ROW:
        g = table[inst][0]
        tv = g.terms()
        vss = tv[[t.net for t in tv].index("VSS")].box
        widths.append((vss.left, vss.right, vss.bottom))
    total = sum(r - l for l, r, _ in widths)
    x = -tech.snap(total / 2)
    parts_box = kdb.Box()
    for inst, (l, r, b) in zip(ROW, widths):
        part, nets = table[inst]
        t = kdb.Trans(x - l, -b)
        add(part.place(cell, t), nets)
        parts_box += part.gds(ly, pins=False).bbox().transformed(t)
        x += r - l
    # the stack above, each part centred on the axis
    y = parts_box.top + GAP
    for inst in STACK:
        part, nets = table[inst]
        bb = part.gds(ly, pins=False).bbox()
        t = kdb.Trans(-tech.snap((bb.left + bb.right) / 2), y - bb.bottom)
        add(part.place(cell, t), nets)
        parts_box += bb.transformed(t)
        y = parts_box.top + GAP
    # one thick-oxide region over every part
    draw.add(cell, "ThickGateOx", cell.bbox_per_layer(draw.layer(ly, "ThickGateOx")))

    # pins at the edges, on the router's grid
    bb = parts_box.enlarged(MARGIN, MARGIN)
    g = PITCH
    bb = kdb.Box((bb.left // g) * g, (bb.bottom // g) * g, -(-bb.right // g) * g,
                 -(-bb.top // g) * g)
    pins = {net: edge_pin(bb, net, side, share) for net, (side, share) in PINS.items()}
    for t in pins.values():
        draw.add(cell, t.metal, t.box)
        terms.setdefault(t.net, []).append(t)

    r = Router(cell, bb)
    order = ["XA", "XB", "INP", "INN", "TAIL", "STB", "YA", "YB", "STROBE", "Q", "QB",
             "VSS", "VDD"]
    missing = sorted(set(terms) ^ set(order))
    if missing:
        raise ValueError(f"latch layout: nets {missing} are not both drawn and routed")
    for n in order:
        r.add_net(n, terms[n])
    # the gates' output pads first: each sits above and right of its input pad, and an input's
    # way out, held first, would pass too near it
    access = ["Q", "QB", "YA", "YB", "STB", "XA", "XB", "INP", "INN", "TAIL", "STROBE",
              "VSS", "VDD"]
    r.route(order, access=access)
    return [pins[p] for p in lat.ports]
