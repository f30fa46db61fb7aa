"""The layout of the detector cotmatch8, laid out whole from the floorplan (docs/floorplan.md):
placement of the drawn parts, the floating gate's TopMetal1 strap, the wiring (route.py) and the
ports. Detector.draw() calls draw_detector(). The spaces and the single devices in their own
rings are the plan's (cells/detector_plan.py, whose functions take the detector as a
parameter); this module imports neither the detector nor the plan's command line.

Placement (nm; the floorplan's, with two changes named below):
- bottom band: the folded ramp mirror at the left; CHANNEL to its right the CNCI (with its
  own rings) and above the CNCI the reference switch MNREF and the G0 pull-up MPG0, each in its
  own rings (HvMos(..., ring=True));
- top band, CHANNEL above: the stack of ring-less gates in shared rings (views/stack.py), rows
  ROWS bottom first. Changed from the floorplan: the ramp switch MPSW4b (with MOUT's reset
  MNRST under it in the NMOS half of its column, issue 17) stands at the right end of row 1 and the bias-step switch SWG0 at the right end of row 3, both out from under the
  array, so that the floating gate GF reaches them from its strap beside the array;
- the capacitor array over the mirror and row 1, mirrored in y so that its inputs C0..C8 face
  the stack.

The floating gate: the array's TopMetal1 plate is GF. A TopMetal1 strap runs from the plate's
right edge over the CNCI, and a stack TopVia1 - Metal5 - Via4 - Metal4 comes down beside the
array (outside its Metal5); from there GF is routed as a guarded net (route.py): no other net
but the supplies comes within GUARD of it on its metal or crosses it on the metal above or
below. The dummy ring's Metal5 (DUM) drops to VSS through a Via4 - Metal4 - Via3 stack at the
array's edge, outside the Metal4 lines of the inputs.

Wiring: Metal2 to Metal4 by the grid router, Metal4 kept out of the array's footprint (the
array's own Metal4 lines run there); the supplies are nets like the others, their long bars
given to the router in pieces (SUPPLY_PIECE). Each port has a Metal3 pin at an edge of the
bounding box (PINS, issue 18), routed as one more terminal of its net; the label and pin shape
lie on it, and the LEF gives it there.
"""

from __future__ import annotations

import klayout.db as kdb

from .. import draw, tech
from ..route import Router
from ..views import stack as st
# the plan's spaces and single devices (docs/floorplan.md), not written again here
from .detector_plan import CHANNEL, COLUMNS, NW_SPACE, OWN_RING, own_ring_devices, swtg_parts

ROWS: tuple[tuple[str, ...], ...] = (
    ("XOR1", "XOR2", "XOR3", "MPSW4b"),
    ("XOR4", "XOR5", "XOR6", "NORRAMP"),
    ("XOR7", "XOR8", "INVSW2", "INVSW2D", "INVRAMP", "DEC", "SWG0"),
    ("NORCK", "NANDCK", "RST", "SET", "DLY1", "DLY2", "BUF1", "BUF2", "BUFD"),
)
TM1_W = tech.RULES.get("TM1.a", 1640)
TV1 = 420              # TopVia1 (TV1.a)
TV1_M5 = 100           # Metal5 enclosure of TopVia1 (TV1.c)
TV1_TM1 = 420          # TopMetal1 enclosure of TopVia1 (TV1.d)
GF_DROP_DX = 1000      # the GF stack's Metal5 pad this far right of the array's Metal5
# Where each port leaves the cell (issue 18, item 1): the side of the cell's bounding box and
# the position along it in nm (x on the bottom and top edges, y on the left and right edges),
# a node of the router's grid. The pin is a Metal3 box from the edge to the grid node PIN_DEPTH
# inside; it is one more terminal of the port's net, which the router joins to the others
# before the inner nets. The sides follow the floorplan: the words' bits A1 and A2 under the
# capacitor array leave at the bottom over the mirror (which has no Metal3) and the array
# keeps Metal4 out above them; the floating gate's guarded wiring (from the CNCI up beside the
# array and up the stack's right end to the bias-step switch) is crossed by no other net, so
# the ports left of it leave at the left or top edge and those right of it at the right edge.
PINS: dict[str, tuple[str, int]] = {
    "A1": ("bottom", 7000), "A2": ("bottom", 14250),
    "CKB": ("top", 3250), "CK": ("top", 7000), "SW1": ("top", 8750), "B7": ("top", 10000),
    "SW3": ("top", 12250), "B8": ("top", 15500),
    "A3": ("top", 22750), "A6": ("top", 23500), "B3": ("top", 24250), "B6": ("top", 25000),
    "OUT": ("top", 29000),
    "B1": ("left", 25000), "B2": ("left", 25500), "B4": ("left", 26500), "B5": ("left", 27000),
    "A4": ("left", 30500), "A5": ("left", 31000), "A7": ("left", 32500), "A8": ("left", 33000),
    "VSS": ("left", 20500), "VDD": ("left", 35000),
    "SW2B": ("right", 33750), "SW4B": ("right", 22250), "VDDI": ("right", 7750),
}
PIN_DEPTH = 500        # nm from the edge to the grid node where a pin meets the router
SUPPLY_PIECE = 6000    # nm: a supply bar longer than 1.5 times this is given to the router as
                       # pieces of about this length, each reached on its own (route.py joins
                       # the pieces of one bar without a wire)
LABELLED = ("GF", "NOUT", "G0", "DEC", "CKG", "CKBG", "MOUT", "REF", "RB")
# G0 is tied to the floating gate through the bias-step switch in auto-zero and hold: a net
# that switches then (the clocks, their gated and delayed copies, SW1) moves GF through it. The
# router charges G0 for running beside those nets' wiring (route.py, quiet and noisy nets): in
# the first routing with the pins at the edge, G0 ran along CKD for 1.3 fF and the hold's
# clock part of the offset grew from -1.1 to -8.1 mV at ss -40 C (issue 18, docs/views.md).
QUIET = ("G0",)
NOISY = ("CK", "CKB", "CKG", "CKBG", "CKD1", "CKD", "SW1")


def _ports(line: str, ports: list[str]) -> tuple[str, dict[str, str]]:
    toks = line.split()
    name = toks[0]
    if "=" in line:                       # a device: X.. D G S B model w= l= ...
        nets = toks[1:5]
        return name, dict(zip(("D", "G", "S", "B"), nets))
    nets = toks[1:-1]
    if len(nets) != len(ports):
        raise ValueError(f"{name}: {len(nets)} nets for the ports {ports}")
    return name, dict(zip(ports, nets))


def _moved(terms, t: kdb.Trans):
    return [tm.moved(t) for tm in terms]


def draw_detector(det, cell: kdb.Cell) -> list[draw.Term]:
    ly = cell.layout()
    lines = [ln for ln in det.spice_body() if not ln.startswith("*")]
    by_name = {ln.split()[0]: ln for ln in lines}
    terms: dict[str, list[draw.Term]] = {}

    def add(net: str, ts) -> None:
        terms.setdefault(net, []).extend(ts)

    def place(prim, x: int, y: int, mirror_y: bool = False) -> kdb.Trans:
        c = prim.gds(ly, pins=False)
        bb = c.bbox()
        if mirror_y:
            t = kdb.Trans(kdb.Trans.M0, x - bb.left, y + bb.top)
        else:
            t = kdb.Trans(x - bb.left, y - bb.bottom)
        cell.insert(kdb.CellInstArray(c.cell_index(), t))
        return t

    def connect(inst: str, prim, t: kdb.Trans) -> None:
        _, pmap = _ports(by_name[inst], prim.ports)
        for tm in prim.terms():
            net = pmap.get(tm.net)
            if net is None:
                raise ValueError(f"{inst}: terminal {tm.net} is not a port of {prim.name}")
            add(net, [tm.moved(t)])

    # ---- the bottom band -------------------------------------------------------------
    mir = det.mirror
    tm_ = place(mir, 0, 0)
    mbb = mir.gds(ly, pins=False).bbox().transformed(tm_)
    connect("XMIR", mir, tm_)
    cx = mbb.right + CHANNEL
    tc = place(det.cnci, cx, 0)
    cbb = det.cnci.gds(ly, pins=False).bbox().transformed(tc)
    connect("XCNCI", det.cnci, tc)
    singles = own_ring_devices(det)
    x = cx
    band_top = cbb.top
    for name in OWN_RING:
        ringed = singles[name]
        y = cbb.top + (NW_SPACE if ringed.kind == "p" else CHANNEL)
        t = place(ringed, x, y)
        b = ringed.gds(ly, pins=False).bbox().transformed(t)
        connect("X" + name, ringed, t)
        x = b.right + CHANNEL
        band_top = max(band_top, b.top)
    band_top = max(band_top, mbb.top)

    # ---- the stack -------------------------------------------------------------------
    gates = {g.name: g for g in [*det.gates().values(), det.xor, det.dec, det.delay]}
    items: dict[str, st.Item] = {}
    item_terms: dict[str, list[tuple[object, kdb.Trans]]] = {}
    for line in lines:
        name = line.split()[0]
        cellname = line.split()[-1]
        if "=" in line or cellname not in gates:
            continue
        g = gates[cellname]
        it = st.gate_item(name[1:], g, ly)
        items[name[1:]] = it
        item_terms[name[1:]] = [(it.prim, kdb.Trans())]
    # the ramp switch MPSW4b (turned) over MOUT's reset MNRST, one column of row 1
    pi = st.device_item("MPSW4b", det.ramp_switch, ly, 90)
    ni = st.device_item("MNRST", det.mout_reset, ly)
    items["MPSW4b"] = st.column_item("MPSW4b", ni, pi, ly)
    item_terms["MPSW4b"] = [(det.ramp_switch, kdb.Trans(-pi.x0, -pi.y_rt) * kdb.Trans(1, False, 0, 0)),
                            (det.mout_reset, kdb.Trans(-ni.x0, -ni.y_rt), "XMNRST")]
    n, p = swtg_parts(det.g0_switch)
    ni, pi = st.device_item("SWG0 n", n, ly), st.device_item("SWG0 p", p, ly)
    items["SWG0"] = st.column_item("SWG0", ni, pi, ly)
    item_terms["SWG0"] = [(n, kdb.Trans(-ni.x0, -ni.y_rt)), (p, kdb.Trans(-pi.x0, -pi.y_rt))]
    named = [nm for row in ROWS for nm in row] + list(COLUMNS.values())
    want = {ln.split()[0][1:] for ln in lines} - {"CNCI", "CAP", "MIR", *OWN_RING}
    twice = sorted({nm for nm in named if named.count(nm) > 1})
    if twice:
        raise ValueError(f"ROWS: {', '.join(twice)} placed more than once")
    if sorted(named) != sorted(want):
        raise ValueError(f"ROWS: {sorted(set(want) - set(named))} not placed, "
                         f"{sorted(set(named) - set(want))} not in the netlist")
    stk = st.draw_stack([[items[nm] for nm in row] for row in ROWS], ly, f"{det.name}_stack")
    ts = kdb.Trans(0, band_top + CHANNEL)
    cell.insert(kdb.CellInstArray(stk.cell.cell_index(), ts))
    sbb = stk.bbox.transformed(ts)
    g0 = det.g0_switch
    for label, parts in item_terms.items():
        base = ts * stk.trans[label]
        for prim, tin, *other in parts:
            inst = other[0] if other else "X" + label   # a second instance of a column
            line = by_name[inst]
            ports = g0.ports if label == "SWG0" else prim.ports
            _, pmap = _ports(line, ports)
            for tm in prim.terms():
                if tm.net in ("VDD", "VSS"):
                    continue          # the source straps reach the stack's rings
                net = pmap.get(tm.net)
                if net is None:
                    raise ValueError(f"{inst}: terminal {tm.net} is not a port")
                add(net, [tm.moved(base * tin)])
    for net, boxes in stk.rings.items():
        add(net, [draw.Term(net, "Metal1", b.transformed(ts)) for b in boxes])

    # ---- the array, mirrored over the mirror and row 1 -------------------------------------
    cap = det.caparray()
    ta = place(cap, 0, 0, mirror_y=True)
    abb = cap.gds(ly, pins=False).bbox().transformed(ta)
    _, cmap = _ports(by_name["XCAP"], cap.ports)
    plate = None
    dum = None
    for tm in cap.terms():
        m = tm.moved(ta)
        if tm.net == "GF":
            plate = m.box
        elif tm.net == "DUM":
            dum = m.box
        else:
            add(cmap[tm.net], [m])
    if plate is None or dum is None:
        raise ValueError(f"{cap.name}: no GF plate or DUM terminal")
    m5 = kdb.Region(cap.gds(ly, pins=False).begin_shapes_rec(draw.layer(ly, "Metal5"))).bbox().transformed(ta)
    m4 = kdb.Region(cap.gds(ly, pins=False).begin_shapes_rec(draw.layer(ly, "Metal4"))).bbox().transformed(ta)

    # GF: the TopMetal1 strap from the plate and its drop beside the array
    gx = m5.right + GF_DROP_DX + TV1 // 2 + TV1_M5
    gx = (gx // 250 + 1) * 250
    cterm = [tm for tm in terms["GF"] if tm.metal == "Metal2"]
    gy = (cterm[0].box.center().y // 250 + 4) * 250 if cterm else plate.bottom + TM1_W
    h = TV1 // 2
    strap = kdb.Box(plate.right - TM1_W, gy - TM1_W // 2, gx + h + TV1_TM1, gy + TM1_W // 2)
    draw.add(cell, "TopMetal1", strap)
    draw.box(cell, "TopVia1", gx - h, gy - h, gx + h, gy + h)
    e = h + TV1_M5
    draw.box(cell, "Metal5", gx - e, gy - e, gx + e, gy + e)
    v = 95
    draw.box(cell, "Via4", gx - v, gy - v, gx + v, gy + v)
    m4pad = kdb.Box(gx - e, gy - e, gx + e, gy + e)
    draw.add(cell, "Metal4", m4pad)
    add("GF", [draw.Term("GF", "Metal4", m4pad)])
    # DUM: a Via4 on the dummy ring's Metal5 outside the input lines' Metal4, down to Metal4
    dx = m4.left - 2000
    mim = kdb.Region(cap.gds(ly, pins=False).begin_shapes_rec(draw.layer(ly, "MIM"))).transformed(ta)
    # the Via4 in the dummy ring's Metal5 strip outside every MIM (the array's edge)
    edge = (kdb.Region(dum) - mim.sized(600)).bbox()
    dy = tech.snap((edge.bottom + edge.top) / 2)
    draw.box(cell, "Via4", dx - v, dy - v, dx + v, dy + v)
    dpad = kdb.Box(dx - 145, dy - 250, dx + 145, dy + 250)
    draw.add(cell, "Metal4", dpad)
    add("VSS", [draw.Term("VSS", "Metal4", dpad)])

    # ---- pins at the edge, wiring -------------------------------------------------------
    bb = kdb.Box()
    for b in (mbb, cbb, sbb, abb, strap):
        bb += b
    for net in ("VDD", "VSS"):
        terms[net] = [piece for t in terms[net] for piece in _pieces(t)]
    pins = edge_pins(bb, det.ports)
    for t in pins.values():
        draw.add(cell, t.metal, t.box)
        add(t.net, [t])
    r = Router(cell, bb.enlarged(0, 0), keepout={"Metal4": [abb.enlarged(300, 300)]})
    inner = [n for n in terms if n not in ("GF", "VDD", "VSS")]
    # the floating gate first (guarded), then the ports' nets (each to its pin at the edge),
    # then the inner nets, each group shortest first; the supplies last
    order = (["GF"] + sorted((n for n in inner if n in pins), key=lambda n: _hpwl(terms[n]))
             + sorted((n for n in inner if n not in pins), key=lambda n: _hpwl(terms[n]))
             + ["VSS", "VDD"])
    multi = [n for n in order if len(terms[n]) > 1]
    for n in multi:
        r.add_net(n, terms[n], guard=(n == "GF"), quiet=(n in QUIET), noisy=(n in NOISY))
    # the terminals of the inner nets are reached first, the shortest first (a port's access
    # would otherwise take the room of an inner net's terminal beside its own); the pins'
    # nets are routed first
    by_span = ["GF"] + sorted((n for n in multi if n not in ("GF", "VDD", "VSS") and n not in pins),
                              key=lambda n: _hpwl(terms[n]))
    r.route(multi, access=by_span + [n for n in multi if n not in by_span])
    # ---- ports and labels ----------------------------------------------------------------
    out = [pins[port] for port in det.ports]
    for net in LABELLED:
        t = next((tm for tm in terms[net] if tm.metal != "Metal4"), terms[net][0])
        x, y = tech.snap((t.box.left + t.box.right) / 2), tech.snap((t.box.bottom + t.box.top) / 2)
        cell.shapes(draw.layer(ly, t.metal + ".text")).insert(kdb.Text(net, kdb.Trans(x, y)))
    return out


def _hpwl(ts) -> int:
    b = kdb.Box()
    for t in ts:
        b += t.box
    return b.width() + b.height()


def edge_pins(bb: kdb.Box, ports: list[str]) -> dict[str, draw.Term]:
    """The Metal3 pin of each port (PINS) at the edge of the cell's box `bb`: WIRE wide, from
    the edge to the grid node PIN_DEPTH inside and half a wire past it. A port without a row,
    a row for no port, an unknown side, a position off the grid or outside the edge, or two
    pins on one side nearer than two grid steps raise."""
    from ..route import PITCH, WIRE
    missing = [p for p in ports if p not in PINS]
    extra = [p for p in PINS if p not in ports]
    if missing or extra:
        raise ValueError(f"PINS: no pin for {missing}, a pin for no port {extra}")
    h = WIRE // 2
    out: dict[str, draw.Term] = {}
    along: dict[str, list[tuple[int, str]]] = {}
    for port in ports:
        side, pos = PINS[port]
        if side in ("bottom", "top"):
            lo, hi, origin = bb.left, bb.right, bb.left
        elif side in ("left", "right"):
            lo, hi, origin = bb.bottom, bb.top, bb.bottom
        else:
            raise ValueError(f"PINS: {port} on side {side!r}, not bottom, top, left or right")
        if (pos - origin) % PITCH or not lo + PIN_DEPTH <= pos <= hi - PIN_DEPTH:
            raise ValueError(f"PINS: {port} at {pos} nm is off the {PITCH} nm grid or outside "
                             f"the {side} edge ({lo} to {hi} nm, {PIN_DEPTH} nm kept at the ends)")
        if side == "bottom":
            b = kdb.Box(pos - h, bb.bottom, pos + h, bb.bottom + PIN_DEPTH + h)
        elif side == "top":
            node = bb.bottom + ((bb.top - PIN_DEPTH - bb.bottom) // PITCH) * PITCH
            b = kdb.Box(pos - h, node - h, pos + h, bb.top)
        elif side == "left":
            b = kdb.Box(bb.left, pos - h, bb.left + PIN_DEPTH + h, pos + h)
        else:
            node = bb.left + ((bb.right - PIN_DEPTH - bb.left) // PITCH) * PITCH
            b = kdb.Box(node - h, pos - h, bb.right, pos + h)
        out[port] = draw.Term(port, "Metal3", b)
        along.setdefault(side, []).append((pos, port))
    for side, ps in along.items():
        ps.sort()
        for (p1, n1), (p2, n2) in zip(ps, ps[1:]):
            if p2 - p1 < 2 * PITCH:
                raise ValueError(f"PINS: {n1} and {n2} on the {side} edge {p2 - p1} nm apart, "
                                 f"less than {2 * PITCH} nm")
    return out


def _pieces(t: draw.Term) -> list[draw.Term]:
    """A long horizontal or vertical supply bar as pieces of about SUPPLY_PIECE nm on the 5 nm
    grid, or the bar itself when it is shorter than 1.5 pieces."""
    b = t.box
    along = max(b.width(), b.height())
    if along < 1.5 * SUPPLY_PIECE:
        return [t]
    n = round(along / SUPPLY_PIECE)
    cuts = [tech.snap(i * along / n) for i in range(n + 1)]
    if b.width() >= b.height():
        return [draw.Term(t.net, t.metal, kdb.Box(b.left + c0, b.bottom, b.left + c1, b.top))
                for c0, c1 in zip(cuts, cuts[1:])]
    return [draw.Term(t.net, t.metal, kdb.Box(b.left, b.bottom + c0, b.right, b.bottom + c1))
            for c0, c1 in zip(cuts, cuts[1:])]
