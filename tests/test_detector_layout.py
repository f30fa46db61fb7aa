"""The detector's layout (cotmatchgen/cells/detector_layout.py, cell cotmatch8), built once:
every port carries a text label and a pin shape on the metal under it, the inner nets the
benches find (GF, NOUT, G0, DEC, CKG, CKBG) are labelled, the bounding box stays under
1500 um2, every block lies inside it and the transistor blocks keep the 0.86 um channel
(TGO.e) apart, the written GDS passes the own ring and cut checks, the routed metals pass
width, space and least area, and the ROWS table places every instance of the netlist once: a
table with a name left out, doubled or unknown fails, and a doubled name is named. Issue 18:
every port's pin is a Metal3 box at the edge and place that PINS gives, the LEF directions are
the pin table's, a pin table with a port left out, an unknown side, a place off the grid or
past an end, or two pins of one side nearer than 500 nm fails (500 nm passes, in either
order), and a long supply bar is cut into pieces that tile it."""

from __future__ import annotations

from itertools import combinations

import klayout.db as kdb
import pytest

from cotmatchgen import draw, tech
from cotmatchgen.cells import detector_layout as dl
from cotmatchgen.cells.detector import Detector
from cotmatchgen.checks import cuts, rings

AREA_MAX_UM2 = 1500.0
INNER = ("GF", "NOUT", "G0", "DEC", "CKG", "CKBG", "MOUT", "REF", "RB")
NOT_IN_ROWS = ("XCNCI", "XCAP", "XMIR", "XMNREF", "XMPG0")   # blocks placed outside the stack
ARRAY = "caparray9"


@pytest.fixture(scope="module")
def det():
    """Detector() drawn as a top cell in a new layout: (layout, top cell)."""
    ly = draw.new_layout()
    return ly, Detector().gds(ly)


@pytest.fixture(scope="module")
def gds(det, tmp_path_factory):
    """The detector's layout written to a GDS file."""
    ly, _ = det
    path = tmp_path_factory.mktemp("detector") / "cotmatch8.gds"
    ly.write(str(path))
    return path


def texts(cell):
    """{label: [(layer name, point)]} of the top cell's own texts on the *.text layers."""
    ly = cell.layout()
    out: dict[str, list[tuple[str, kdb.Point]]] = {}
    for name in tech.LAYERS:
        if not name.endswith(".text"):
            continue
        li = ly.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text_string, []).append((name, s.text_pos))
    return out


def flat(cell, name):
    li = cell.layout().find_layer(*tech.LAYERS[name])
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


def on(reg, p):
    """True when point p lies inside or on the edge of a polygon of the region."""
    return not reg.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()


def test_every_port_has_a_label_and_a_pin(det):
    """Each of the 26 ports is labelled once on a .text layer, over its metal and its pin shape."""
    ly, cell = det
    ports = Detector().ports
    assert len(ports) == 26
    found = texts(cell)
    for port in ports:
        assert len(found.get(port, [])) == 1, (port, found.get(port))
        layer, p = found[port][0]
        metal = layer[: -len(".text")]
        assert on(flat(cell, metal), p), (port, metal, p)
        pins = kdb.Region(cell.shapes(draw.layer(ly, metal + ".pin")))
        assert on(pins, p), (port, metal, p)


def test_inner_nets_are_labelled(det):
    """GF, NOUT, G0, DEC, CKG, CKBG and the ramp path's MOUT, REF and RB (issue 17) are each
    labelled once, over the metal of the label."""
    ly, cell = det
    found = texts(cell)
    for net in INNER:
        assert net not in Detector().ports
        assert len(found.get(net, [])) == 1, (net, found.get(net))
        layer, p = found[net][0]
        assert on(flat(cell, layer[: -len(".text")]), p), (net, layer, p)
    assert set(dl.LABELLED) == set(INNER)


def test_area_under_1500_um2(det):
    """The bounding box starts at the origin and is smaller than 1500 um2 (area printed)."""
    ly, cell = det
    bb = cell.bbox()
    w, h = bb.width() * tech.DBU_UM, bb.height() * tech.DBU_UM
    area = w * h
    print(f"cotmatch8: {w:.3f} um x {h:.3f} um = {area:.2f} um2 "
          f"({AREA_MAX_UM2 - area:.2f} um2 under {AREA_MAX_UM2:.0f} um2)")
    assert (bb.left, bb.bottom) == (0, 0)
    assert area < AREA_MAX_UM2


def blocks(cell):
    """(cell name, bounding box) of each instance in the top cell."""
    ly = cell.layout()
    return [(ly.cell(i.cell_index).name, i.bbox()) for i in cell.each_inst()]


def test_blocks_inside_and_apart(det):
    """Blocks lie in the bounding box; MOS blocks 0.86 um apart (TGO.e) hold every gate."""
    ly, cell = det
    bb = cell.bbox()
    placed = blocks(cell)
    names = sorted(n for n, _ in placed)
    assert len(placed) == 6 and ARRAY in names and f"{Detector().name}_stack" in names, names
    for name, b in placed:
        assert bb.contains(b.p1) and bb.contains(b.p2), (name, b, bb)
    mos = [(n, b) for n, b in placed if n != ARRAY]
    for (na, a), (nb, b) in combinations(mos, 2):
        gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
        assert gap >= dl.CHANNEL == tech.RULES["TGO.e"], (na, nb, gap)
    gates = flat(cell, "GatPoly") & flat(cell, "Activ")
    assert gates.count() > 0
    for g in gates.each():
        gb = g.bbox()
        assert any(b.contains(gb.p1) and b.contains(gb.p2) for _, b in mos), gb


def test_ring_check_passes(gds):
    """The own ring check passes on the written GDS."""
    assert rings.check_gds(gds) == []


def test_cut_check_passes(gds):
    """The own cut-size check passes on the written GDS."""
    assert cuts.check_gds(gds) == []


def test_routed_metals_pass_width_space_and_area(gds):
    """Metal2..Metal4 merged: width 200 nm, space 210 nm, area 0.144 um2 at least; cuts 220 nm."""
    ly = kdb.Layout()
    ly.read(str(gds))
    (top,) = ly.top_cells()
    for m in ("Metal2", "Metal3", "Metal4"):
        reg = flat(top, m)
        assert reg.width_check(tech.RULES["M2.a"]).is_empty(), m
        assert reg.space_check(tech.RULES["M2.b"]).is_empty(), m
        small = [p.bbox() for p in reg.each() if p.area() < tech.RULES["M2.d"]]
        assert small == [], m
    for v in ("Via2", "Via3"):
        reg = flat(top, v)
        assert reg.count() > 0, v
        assert reg.space_check(tech.RULES["V2.b"]).is_empty(), v


def netlist_instances():
    """Instance names of the detector's netlist (cotmatch8's subcircuit body)."""
    body = Detector().spice_body()
    return [ln.split()[0] for ln in body if ln.strip() and not ln.startswith("*")]


def test_rows_name_every_stack_instance_once():
    """ROWS names each netlist instance but XCNCI, XCAP, XMIR, XMNREF and XMPG0 once, or
    COLUMNS as the second device of a row's column (MNRST under MPSW4b, issue 17)."""
    insts = netlist_instances()
    assert len(insts) == len(set(insts))
    for name in NOT_IN_ROWS:
        assert name in insts
    named = ["X" + nm for row in dl.ROWS for nm in row] + ["X" + nm for nm in dl.COLUMNS.values()]
    assert sorted(named) == sorted(n for n in insts if n not in NOT_IN_ROWS)
    assert set(dl.OWN_RING) == {"MNREF", "MPG0"}


def rows_without(name):
    return tuple(tuple(nm for nm in row if nm != name) for row in dl.ROWS)


@pytest.mark.parametrize("rows,says", [
    (lambda: rows_without("XOR1"), r"\['XOR1'\] not placed"),
    (lambda: rows_without("BUFD"), r"\['BUFD'\] not placed"),
    (lambda: dl.ROWS + (("NOSUCH",),), r"\['NOSUCH'\] not in the netlist"),
    (lambda: dl.ROWS[:-1] + (dl.ROWS[-1] + ("MNREF",),), r"\['MNREF'\] not in the netlist"),
    (lambda: (dl.ROWS[0] + ("XOR1",),) + dl.ROWS[1:], r"^ROWS: "),
    (lambda: dl.ROWS[:-1] + (dl.ROWS[-1] + ("BUFD",),), r"^ROWS: "),
], ids=["first-left-out", "last-left-out", "unknown", "own-ring-block", "first-doubled",
        "last-doubled"])
def test_bad_rows_fail(monkeypatch, rows, says):
    """A ROWS table with an instance left out, doubled, unknown or ringed alone: ValueError."""
    monkeypatch.setattr(dl, "ROWS", rows())
    with pytest.raises(ValueError, match=says):
        Detector().gds(draw.new_layout())


def test_doubled_row_entry_is_named(monkeypatch):
    """A ROWS table naming XOR1 twice raises ValueError that names XOR1."""
    monkeypatch.setattr(dl, "ROWS", (dl.ROWS[0] + ("XOR1",),) + dl.ROWS[1:])
    with pytest.raises(ValueError, match="XOR1"):
        Detector().gds(draw.new_layout())


# ---- pins at the edge (issue 18, item 1) ---------------------------------------------------
def test_every_pin_lies_at_its_edge_on_metal3(det):
    """Each port's pin shape is one Metal3 box inside the bounding box that touches the edge
    PINS names at the position it names (x on the bottom and top, y on the left and right)."""
    ly, cell = det
    bb = cell.bbox()
    pins = kdb.Region(cell.shapes(draw.layer(ly, "Metal3.pin")))
    found = texts(cell)
    assert pins.count() == len(Detector().ports)
    for port in Detector().ports:
        layer, p = found[port][0]
        assert layer == "Metal3.text", (port, layer)
        (box,) = [b.bbox() for b in pins.each() if b.bbox().contains(p)]
        assert bb.contains(box.p1) and bb.contains(box.p2), (port, box)
        side, pos = dl.PINS[port]
        edge = {"bottom": box.bottom == bb.bottom, "top": box.top == bb.top,
                "left": box.left == bb.left, "right": box.right == bb.right}
        assert [s for s, hit in edge.items() if hit] == [side], (port, box)
        centre = box.center().x if side in ("bottom", "top") else box.center().y
        assert centre == pos, (port, centre, pos)


def test_pins_of_the_detector_are_the_lefs_directions():
    """The LEF directions come from the pin table: the bits and controls INPUT, OUT OUTPUT,
    the supplies INOUT."""
    from cotmatchgen.views.symbol import lef_directions
    d = lef_directions(8)
    assert d["A1"] == d["B8"] == d["SW4B"] == d["CKB"] == "INPUT"
    assert d["OUT"] == "OUTPUT"
    assert d["VDD"] == d["VSS"] == d["VDDI"] == "INOUT"
    assert list(d) == Detector().ports


BB = kdb.Box(0, 0, 10000, 8000)


def one_pin(side, pos):
    return {"P": (side, pos)}


@pytest.mark.parametrize("table,says", [
    ({}, r"no pin for \['P'\]"),
    ({"P": ("bottom", 1000), "Q": ("top", 1000)}, r"a pin for no port \['Q'\]"),
    (one_pin("under", 1000), "not bottom, top, left or right"),
    (one_pin("bottom", 1005), "off the 250 nm grid"),
    (one_pin("bottom", 250), "outside the bottom edge"),          # 500 nm kept at the ends
    (one_pin("left", 7750), "outside the left edge"),             # 8000 - 250
], ids=["port-without-pin", "pin-without-port", "unknown-side", "off-grid", "at-the-corner",
        "past-the-top"])
def test_bad_pin_table_fails(monkeypatch, table, says):
    monkeypatch.setattr(dl, "PINS", table)
    with pytest.raises(ValueError, match=says):
        dl.edge_pins(BB, ["P"])


@pytest.mark.parametrize("gap,ok", [(500, True), (250, False)])
@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_pins_on_one_side_two_grid_steps_apart(monkeypatch, gap, ok, order):
    """Two pins of one side 500 nm apart pass, 250 nm apart fail, in either order."""
    monkeypatch.setattr(dl, "PINS", {order[0]: ("right", 2000), order[1]: ("right", 2000 + gap)})
    if ok:
        out = dl.edge_pins(BB, ["P", "Q"])
        assert {t.box.right for t in out.values()} == {BB.right}
    else:
        with pytest.raises(ValueError, match="250 nm apart"):
            dl.edge_pins(BB, ["P", "Q"])


def test_pin_box_reaches_the_grid_node_inside(monkeypatch):
    """A pin runs from its edge to the grid node PIN_DEPTH inside (and half a wire past it),
    WIRE wide, centred on its position; the last row and column of nodes of an edge off the
    grid are used (33690 nm: the node at 33000 nm, 690 nm in)."""
    from cotmatchgen.route import WIRE
    bb = kdb.Box(0, 0, 33690, 43095)
    table = {"B": ("bottom", 1000), "T": ("top", 1000), "L": ("left", 1000), "R": ("right", 1000)}
    h = WIRE // 2
    monkeypatch.setattr(dl, "PINS", table)
    got = dl.edge_pins(bb, list(table))
    assert got["B"].box == kdb.Box(1000 - h, 0, 1000 + h, dl.PIN_DEPTH + h)
    assert got["L"].box == kdb.Box(0, 1000 - h, dl.PIN_DEPTH + h, 1000 + h)
    assert got["R"].box == kdb.Box(33000 - h, 1000 - h, 33690, 1000 + h)
    assert got["T"].box == kdb.Box(1000 - h, 42500 - h, 1000 + h, 43095)
    assert {t.metal for t in got.values()} == {"Metal3"}


@pytest.mark.parametrize("length,pieces", [(8995, 1), (9000, 2), (33150, 6)])
def test_long_supply_bar_is_cut_into_pieces(length, pieces):
    """A supply bar shorter than 1.5 x SUPPLY_PIECE stays whole (8995 nm); 9000 nm gives two
    pieces; the pieces tile the bar exactly, on the 5 nm grid, in both directions."""
    for box in (kdb.Box(100, 0, 100 + length, 360), kdb.Box(0, 100, 360, 100 + length)):
        got = dl._pieces(draw.Term("VSS", "Metal1", box))
        assert len(got) == pieces
        reg = kdb.Region([t.box for t in got])
        assert (kdb.Region(box) ^ reg).is_empty()
        assert sum(t.box.area() for t in got) == box.area()
        assert all(v % 5 == 0 for t in got for v in (t.box.left, t.box.right, t.box.bottom, t.box.top))
        assert {t.net for t in got} == {"VSS"}


@pytest.mark.parametrize("row", [("bottom", 500), ("left", 7500), ("top", 9500)],
                         ids=["bottom-first-node", "left-last-node", "top-last-node"])
def test_pin_at_the_last_allowed_node_passes(monkeypatch, row):
    """A pin PIN_DEPTH from a corner, just inside the limit, is drawn."""
    monkeypatch.setattr(dl, "PINS", {"P": row})
    assert dl.edge_pins(BB, ["P"])["P"].metal == "Metal3"
