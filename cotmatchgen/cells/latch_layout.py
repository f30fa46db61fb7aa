"""The layout of the strobed latch (cells/latch.py): two halves that are mirror images about
the vertical axis x = 0, side A (XA, INP, YA, QB) left and side B (XB, INN, YB, Q) right.

Parts, bottom to top, each in its own guard rings:

    gates    XB2A XB1A | XB1B XB2B: the right two placed as mirror images of the left two,
             their p+ substrate rings abutting on the axis
    XNX1..   the cross-coupled pair, one row per finger (MatchedPair ABAB of one finger each)
    XPIN1..  the input pair, one row per finger
    XRST     the precharge pair (one row)
    XTAIL    the tail: two parallel fingers (MatchedPair ABAB, both drains on TAIL)
    strobe   XSIA | XSIB, the two strobe inverters, the right one the left one's mirror image

A MatchedPair ABAB of one finger each is its own mirror image with A and B exchanged, so each
centred row is symmetric. The rows of a pair alternate in ABBA order (cells/latch.py,
row_swapped): in a swapped row the left device takes side A's nets, so each side's devices
have one centroid (common centroid in two rows).

Wiring. The grid router (cotmatchgen/route.py) wires the left half only: its grid ends at
x = -HALF_EDGE and every terminal is cut off at x = -CLIP, so that no shape it draws comes
within 105 nm of the axis. Every shape it drew is then drawn again mirrored about the axis,
for the other side's net (SWAP). Nets that the two halves share cross the axis in drawn
pieces that are their own mirror images: the S straps of the pairs (TAIL, VDD) and the rings
(VDD, VSS); a Metal3 bar centred on the axis for STB, STROBE and the VDD and VSS pins (BARS).
A net of one side that needs the other side (XA reaches the right-hand devices of the swapped
rows and the cross-coupled gates; likewise XB, INP, INN) crosses on a bridge: in a gap
between two rows, at two heights y1 and y2 half a micron apart, each net of the pair has
Metal3 pads at -S1 and +S2 (the other net at -S2 and +S1) and between them a Metal2 line at
one height and a Metal4 line at the other, the other net the other way round. The pads are
mirror images; the two lines of each net are one Metal2 and one Metal4 line of equal length,
so the two nets see the same layers over the same lengths (the only part of the wiring that is
not an exact mirror image).
"""

from __future__ import annotations

import klayout.db as kdb

from .. import draw, tech
from ..route import PAD, PITCH, WIRE, Router

GAP = 1500            # nm between two parts' boxes (every drawn layer, wells included)
MARGIN = 1250         # nm from the parts to the cell's edge, room for the pins' wiring
PIN_DEPTH = 750       # nm: a pin runs from the edge to the grid node this far inside
HALF_EDGE = 250       # nm: the left router's last grid column is at x = -HALF_EDGE
CLIP = 350            # nm: terminals are cut off at x = -CLIP for the left router
S1, S2 = 250, 750     # nm: bridge pads at -S1 / +S2 (one net) and -S2 / +S1 (the other)
BAR = 500             # nm: a shared net's bar on the axis ends in pads at -BAR and +BAR
SWAP = {"XA": "XB", "XB": "XA", "INP": "INN", "INN": "INP", "YA": "YB", "YB": "YA",
        "QB": "Q", "Q": "QB"}
ROW_LEFT = ("XB2A", "XB1A")        # outer to inner, left of the axis
MIRROR = {"XB2A": "XB2B", "XB1A": "XB1B", "XSIA": "XSIB"}
# bottom pins of side A (share of the cell's width from the left edge); side B's are mirrored
PIN_QB = 0.25


def mirrored(net: str) -> str:
    """The net that a shape of `net` belongs to once mirrored about the axis."""
    return SWAP.get(net, net)


M90 = kdb.Trans(kdb.Trans.M90)


def _box_mirror(b: kdb.Box) -> kdb.Box:
    return b.transformed(M90)


def _clip(t: draw.Term) -> draw.Term | None:
    """The part of a terminal left of x = -CLIP, or None when too little is left for a pad."""
    b = t.box
    if b.right <= -CLIP:
        return t
    r = -CLIP
    if r - b.left < PAD:
        return None
    return draw.Term(t.net, t.metal, kdb.Box(b.left, b.bottom, r, b.top))


def _pad_stack(cell: kdb.Cell, x: int, y: int, lower: str) -> None:
    """A Metal3 pad at (x, y) with a Via2 (lower Metal2) or a Via3 (lower Metal4) and its pad."""
    h, c = PAD // 2, tech.RULES["V2.a"] // 2
    draw.box(cell, "Metal3", x - h, y - h, x + h, y + h)
    draw.box(cell, lower, x - h, y - h, x + h, y + h)
    draw.box(cell, "Via2" if lower == "Metal2" else "Via3", x - c, y - c, x + c, y + c)


def bridge(cell: kdb.Cell, y1: int, y2: int, left: str) -> dict[str, list[draw.Term]]:
    """Two crossings of the axis for the net pair (left, SWAP[left]) at heights y1 and y2.
    Returns the left router's terminals: each net's pads left of the axis."""
    right = SWAP[left]
    h = WIRE // 2
    # (net, its left pad, its right pad) at each height; lines: left net Metal2 at y1,
    # Metal4 at y2; right net the other way round
    for y, lo_left, lo_right in ((y1, "Metal2", "Metal4"), (y2, "Metal4", "Metal2")):
        for x1, x2, lower in ((-S1, S2, lo_left), (-S2, S1, lo_right)):
            for x in (x1, x2):
                _pad_stack(cell, x, y, lower)
            draw.box(cell, lower, x1 - h, y - h, x2 + h, y + h)
    p = PAD // 2
    out: dict[str, list[draw.Term]] = {left: [], right: []}
    for y in (y1, y2):
        out[left].append(draw.Term(left, "Metal3", kdb.Box(-S1 - p, y - p, -S1 + p, y + p)))
        out[right].append(draw.Term(right, "Metal3", kdb.Box(-S2 - p, y - p, -S2 + p, y + p)))
    return out


def axis_bar(cell: kdb.Cell, net: str, y: int) -> draw.Term:
    """A Metal3 bar centred on the axis from -BAR to +BAR at height y; returns its left pad as
    the left router's terminal."""
    h, p = WIRE // 2, PAD // 2
    draw.box(cell, "Metal3", -BAR - p, y - h, BAR + p, y + h)
    return draw.Term(net, "Metal3", kdb.Box(-BAR - p, y - p, -BAR + p, y + p))


def _grid(v: int) -> int:
    return (v // PITCH) * PITCH


def edge_pin(bb: kdb.Box, net: str, side: str, pos: int) -> draw.Term:
    """A Metal3 pin WIRE wide from the edge of `bb` to the grid node PIN_DEPTH inside, centred
    at `pos` along the side (a grid node)."""
    h = WIRE // 2
    if side == "bottom":
        return draw.Term(net, "Metal3", kdb.Box(pos - h, bb.bottom, pos + h,
                                               bb.bottom + PIN_DEPTH + h))
    if side == "top":
        return draw.Term(net, "Metal3", kdb.Box(pos - h, bb.top - PIN_DEPTH - h, pos + h, bb.top))
    if side == "left":
        return draw.Term(net, "Metal3", kdb.Box(bb.left, pos - h, bb.left + PIN_DEPTH + h, pos + h))
    raise ValueError(f"side {side!r}: the latch's pins of side A are left, bottom or top")


def draw_latch(lat, cell: kdb.Cell) -> list[draw.Term]:
    ly = cell.layout()
    table = {inst: (part, nets) for inst, part, nets in lat.instances()}
    left_terms: dict[str, list[draw.Term]] = {}

    def add_terms(net: str, ts: list[draw.Term]) -> None:
        for t in ts:
            c = _clip(draw.Term(net, t.metal, t.box))
            if c is not None:
                left_terms.setdefault(net, []).append(c)

    def add(placed: dict[str, list[draw.Term]], nets: dict[str, str]) -> None:
        for port, ts in placed.items():
            add_terms(nets.get(port, port), ts)

    parts_box = kdb.Box()

    def gate_row(insts: tuple[str, ...], y_bottom: int) -> kdb.Box:
        """Gates left of the axis, outer to inner, their substrate rings abutting and the
        inner one's ring ending on the axis, the lowest box edge at y_bottom; their mirror
        images right of it."""
        nonlocal parts_box
        spans = []
        for inst in insts:
            part = table[inst][0]
            tv = part.terms()
            vss = tv[[t.net for t in tv].index("VSS")].box
            spans.append((vss.left, vss.right, vss.bottom, part.gds(ly, pins=False).bbox()))
        y0 = y_bottom - min(bb.bottom - b for _, _, b, bb in spans)
        x = -sum(r - l for l, r, _, _ in spans)
        row = kdb.Box()
        for inst, (l, r, b, bb) in zip(insts, spans):
            part, nets = table[inst]
            t = kdb.Trans(x - l, y0 - b)
            add(part.place(cell, t), nets)
            mpart = table[MIRROR[inst]][0]
            mpart.place(cell, M90 * t)       # its wiring is the left one's, mirrored
            row += bb.transformed(t)
            row += bb.transformed(M90 * t)
            x += r - l
        parts_box += row
        return row

    def centred(inst: str, y: int) -> kdb.Box:
        nonlocal parts_box
        part, nets = table[inst]
        bb = part.gds(ly, pins=False).bbox()
        c2 = bb.left + bb.right
        if c2 % (2 * tech.GRID):
            raise ValueError(f"latch layout: {part.name} is not centred on the grid")
        t = kdb.Trans(-c2 // 2, y - bb.bottom)
        add(part.place(cell, t), nets)
        placed = bb.transformed(t)
        parts_box += placed
        return placed

    # the stack, bottom to top
    gate_row(ROW_LEFT, 0)
    rows_x = [f"XNX{k + 1}" for k in range(lat.f_x)]
    rows_in = [f"XPIN{k + 1}" for k in range(lat.f_in)]
    gaps: dict[str, tuple[int, int]] = {}      # the gap above each part
    y = parts_box.top + GAP
    for inst in rows_x + rows_in + ["XRST", "XTAIL"]:
        placed = centred(inst, y)
        gaps[inst] = (placed.top, placed.top + GAP)
        y = placed.top + GAP
    strobe_row = gate_row(("XSIA",), y)
    # one thick-oxide region over every part
    draw.add(cell, "ThickGateOx", cell.bbox_per_layer(draw.layer(ly, "ThickGateOx")))

    # the cell's box, symmetric about the axis, on the router's grid
    half = max(-parts_box.left, parts_box.right) + MARGIN
    half = -(-half // PITCH) * PITCH
    bb = kdb.Box(-half, _grid(parts_box.bottom - MARGIN), half,
                 -(-(parts_box.top + MARGIN) // PITCH) * PITCH)

    def mid(gap: tuple[int, int]) -> int:
        return _grid((gap[0] + gap[1]) // 2 + PITCH // 2)

    # crossings: XA/XB above the cross-coupled rows, INP/INN between the first two input rows
    keep: list[kdb.Box] = []
    for gap, net in ((gaps[rows_x[-1]], "XA"), (gaps[rows_in[0]], "INP")):
        m = mid(gap)
        for n, ts in bridge(cell, m - PITCH, m + PITCH, net).items():
            left_terms.setdefault(n, []).extend(ts)
        keep.append(kdb.Box(-S2 - PAD // 2 - 400, m - PITCH - PAD // 2 - 300, 0,
                            m + PITCH + PAD // 2 + 300))
    # shared nets on the axis
    add_terms("STB", [axis_bar(cell, "STB", mid(gaps["XRST"]))])
    add_terms("STROBE", [axis_bar(cell, "STROBE", mid(gaps["XTAIL"]))])
    pins: dict[str, draw.Term] = {}
    pins["VDD"] = edge_pin(bb, "VDD", "top", 0)
    pins["VSS"] = edge_pin(bb, "VSS", "bottom", 0)
    add_terms("VDD", [axis_bar(cell, "VDD", bb.top - PIN_DEPTH)])
    add_terms("VSS", [axis_bar(cell, "VSS", bb.bottom + PIN_DEPTH)])
    # pins of side A and their mirror images
    pins["INP"] = edge_pin(bb, "INP", "left", mid(gaps[rows_in[0]]))
    pins["STROBE"] = edge_pin(bb, "STROBE", "left",
                              _grid((strobe_row.bottom + strobe_row.top) // 2))
    pins["QB"] = edge_pin(bb, "QB", "bottom",
                          bb.left + round(PIN_QB * bb.width() / PITCH) * PITCH)
    for net in ("INP", "STROBE", "QB"):
        add_terms(net, [pins[net]])
    for net in ("INP", "QB"):
        pins[SWAP[net]] = draw.Term(SWAP[net], "Metal3", _box_mirror(pins[net].box))
    for t in pins.values():
        draw.add(cell, t.metal, t.box)
    draw.add(cell, "Metal3", _box_mirror(pins["STROBE"].box))   # STROBE's mirror: no pin

    # the left half by the grid router
    area = kdb.Box(bb.left, bb.bottom, -HALF_EDGE, bb.top)
    r = Router(cell, area, keepout={"Metal2": keep, "Metal4": keep})
    order = ["XA", "XB", "INP", "INN", "TAIL", "STB", "YA", "STROBE", "QB", "VSS", "VDD"]
    missing = sorted(set(left_terms) ^ set(order))
    if missing:
        raise ValueError(f"latch layout: nets {missing} are not both drawn and routed")
    for n in order:
        r.add_net(n, left_terms[n])
    access = ["QB", "YA", "STB", "XA", "XB", "INP", "INN", "TAIL", "STROBE", "VSS", "VDD"]
    r.route(order, access=access)
    # ... and its mirror image, for the other side's nets
    for net, shapes in r.drawn.items():
        for metal, b in shapes:
            draw.add(cell, metal, _box_mirror(b))
    return [pins[p] for p in lat.ports]
