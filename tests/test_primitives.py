"""HvMos, MosSwitch and GuardRing: bounds, kit name, SPICE text and drawn geometry.

Lengths are in um in the dataclasses and in nm (1 nm database unit) in the layout.
"""

from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from conftest import built, region
from cotmatchgen import draw, tech
from cotmatchgen.catalog import listed
from cotmatchgen.primitives.mos import HvMos
from cotmatchgen.primitives.ring import GuardRing
from cotmatchgen.primitives.switch import MosSwitch

DEV = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) "
                 r"w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)\b", re.M)


def devices(spice: str) -> dict[str, tuple]:
    """Instance name -> (nets, model, w um, l um, ng) of every kit device line."""
    return {m[1]: (m.group(2, 3, 4, 5), m[6], float(m[7]), float(m[8]), int(m[9]))
            for m in DEV.finditer(spice)}


# --- bounds: the value at the bound builds and draws ---------------------------------------

AT_BOUND = [
    HvMos("n", 1.0, 0.6),                        # NMOS l min 0.6 um
    HvMos("p", 1.0, 0.5),                        # PMOS l min 0.5 um
    HvMos("n", 1.0, tech.L_MAX_UM),              # l max 10 um
    HvMos("n", tech.W_FINGER_MIN_UM, 0.6),       # finger width min 0.3 um
    HvMos("p", tech.W_FINGER_MAX_UM, 0.5),       # finger width max 10 um
    HvMos("n", 0.3 * tech.FINGERS_MAX, 0.6, fingers=tech.FINGERS_MAX),  # 32 fingers of 0.3 um
    MosSwitch("n", 0.6, 0.6, dummy=True),        # dummy of 0.3 um
    MosSwitch("tg", tech.W_FINGER_MAX_UM, 0.6, dummy=True),
    GuardRing("sub", 1.0, 1.0),                  # inside 1 um min
    GuardRing("nwell", 500.0, 500.0),            # inside 500 um max
]


@pytest.mark.parametrize("prim", AT_BOUND, ids=lambda p: p.name)
def test_value_at_bound_builds(prim):
    ly, cell = built(prim)
    assert not cell.bbox().empty()


# --- bounds: one grid step past the bound raises, naming parameter, value and bound ---------

PAST_BOUND = [
    (HvMos, dict(kind="n", w=1.0, l=0.595), ["l", "0.595", "0.6"]),
    (HvMos, dict(kind="p", w=1.0, l=0.495), ["l", "0.495", "0.5"]),
    (HvMos, dict(kind="n", w=1.0, l=10.005), ["l", "10.005", "10.0"]),
    (HvMos, dict(kind="n", w=1.0, l=0.6, fingers=0), ["fingers", "0", "1"]),
    (HvMos, dict(kind="n", w=9.9, l=0.6, fingers=tech.FINGERS_MAX + 1), ["fingers", "33", "32"]),
    (HvMos, dict(kind="n", w=1.0025, l=0.6), ["w", "1.0025", "5 nm grid"]),
    (HvMos, dict(kind="n", w=0.295, l=0.6), ["w", "0.295", "0.3"]),
    (HvMos, dict(kind="n", w=0.595, l=0.6, fingers=2), ["w", "0.595", "0.6"]),  # 0.2975 um a finger
    (HvMos, dict(kind="p", w=10.005, l=0.5), ["w", "10.005", "10.0"]),
    (HvMos, dict(kind="x", w=1.0, l=0.6), ["kind", "'x'"]),
    (MosSwitch, dict(kind="n", w=0.605, l=0.6, dummy=True), ["w", "0.605", "5 nm grid"]),
    (MosSwitch, dict(kind="n", w=0.59, l=0.6, dummy=True), ["w", "0.59", "0.6"]),
    (MosSwitch, dict(kind="p", w=1.0, l=0.495), ["l", "0.495", "0.5"]),
    (MosSwitch, dict(kind="tg", w=1.0, l=0.595), ["l", "0.595", "0.6"]),
    (MosSwitch, dict(kind="x", w=1.0, l=0.6), ["kind", "'x'"]),
    (GuardRing, dict(kind="sub", inner_w=0.995, inner_h=1.0), ["inner_w", "0.995", "1.0"]),
    (GuardRing, dict(kind="nwell", inner_w=1.0, inner_h=0.995), ["inner_h", "0.995", "1.0"]),
    (GuardRing, dict(kind="sub", inner_w=500.005, inner_h=1.0), ["inner_w", "500.005", "500.0"]),
    (GuardRing, dict(kind="x", inner_w=1.0, inner_h=1.0), ["kind", "'x'"]),
]


@pytest.mark.parametrize("cls,kw,words", PAST_BOUND,
                         ids=[f"{c.__name__}-{'-'.join(f'{k}={v}' for k, v in kw.items())}"
                              for c, kw, _ in PAST_BOUND])
def test_value_past_bound_raises(cls, kw, words):
    with pytest.raises(ValueError) as err:
        cls(**kw)
    for word in words:
        assert word in str(err.value)


@pytest.mark.parametrize("make", [
    lambda: HvMos("n", 1.0, 0.6, kit="nokit"),
    lambda: MosSwitch("n", 1.0, 0.6, kit="nokit"),
    lambda: GuardRing("sub", 1.0, 1.0, kit="nokit"),
], ids=["HvMos", "MosSwitch", "GuardRing"])
def test_other_kit_refused(make):
    with pytest.raises(ValueError, match=r"nokit.*ihp-sg13g2"):
        make()


# --- SPICE text -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind,w,l,ng", [
    ("n", 1.0, 0.6, 1), ("p", 2.0, 0.5, 1), ("n", 2.0, 0.6, 2), ("p", 3.0, 0.5, 3),
    ("n", 9.6, 0.6, 32), ("p", 1.005, 10.0, 3),
])
def test_hvmos_spice_names_device_and_sizes(kind, w, l, ng):
    m = HvMos(kind, w, l, fingers=ng)
    text = m.spice()
    assert text.startswith(f".subckt {m.name} D G S B\n")
    devs = devices(text)
    assert list(devs) == ["M1"]
    nets, model, sw, sl, sng = devs["M1"]
    assert nets == ("D", "G", "S", "B")
    assert model == tech.MODEL[kind]
    assert (sw, sl, sng) == (pytest.approx(w), pytest.approx(l), ng)


@pytest.mark.parametrize("kind,dev", [("n", ("MN", "MND", "EN", "ENB", "VSS", "sg13_hv_nmos")),
                                      ("p", ("MP", "MPD", "ENB", "EN", "VDD", "sg13_hv_pmos"))])
def test_switch_spice_dummy_on_a_with_complement_gate(kind, dev):
    main, dum, gate, comp, body, model = dev
    sw = MosSwitch(kind, 1.0, 0.6, dummy=True)
    devs = devices(sw.spice())
    assert set(devs) == {main, dum}
    assert devs[main] == (("B", gate, "A", body), model, 1.0, 0.6, 1)
    assert devs[dum] == (("A", comp, "A", body), model, 0.5, 0.6, 1)


@pytest.mark.parametrize("dummy", [False, True])
def test_tg_spice_has_both_devices(dummy):
    devs = devices(MosSwitch("tg", 1.0, 0.6, dummy=dummy).spice())
    assert devs["MN"] == (("B", "EN", "A", "VSS"), "sg13_hv_nmos", 1.0, 0.6, 1)
    assert devs["MP"] == (("B", "ENB", "A", "VDD"), "sg13_hv_pmos", 1.0, 0.6, 1)
    if dummy:
        assert devs["MND"][:2] == (("A", "ENB", "A", "VSS"), "sg13_hv_nmos")
        assert devs["MPD"][:2] == (("A", "EN", "A", "VDD"), "sg13_hv_pmos")
    assert len(devs) == (4 if dummy else 2)


# --- geometry -------------------------------------------------------------------------------

CHANNELS = [
    HvMos("n", 1.0, 0.6), HvMos("p", 2.0, 0.5, ring=True), HvMos("n", 2.0, 0.6, fingers=2),
    HvMos("p", 3.0, 0.5, fingers=3, ring=True), HvMos("n", 0.915, 0.6, fingers=3),
    HvMos("n", 9.6, 0.6, fingers=32),
    # lengths on the 5 nm grid but not on 10 nm: the dataclass accepts them
    HvMos("n", 1.0, 0.605), HvMos("p", 1.0, 0.505, fingers=2),
]


@pytest.mark.parametrize("m", CHANNELS, ids=lambda m: m.name)
def test_hvmos_channel_is_l_by_w(m):
    ly, cell = built(m)
    ch = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    boxes = [p.bbox() for p in ch.each()]
    assert len(boxes) == m.fingers
    assert all(b.width() == m.l_nm for b in boxes)
    assert all(b.height() == m.wf for b in boxes)
    assert sum(b.height() for b in boxes) == m.w_nm


DRAWN = listed() + [HvMos("n", 0.3, 0.6), HvMos("n", 0.915, 0.6, fingers=3),
                    GuardRing("sub", 1.0, 1.0), GuardRing("nwell", 1.005, 2.335)]


def _points(cell: kdb.Cell, texts: bool):
    """(layer, point) of every polygon vertex (texts False) or text origin (texts True)."""
    ly = cell.layout()
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s, t = it.shape(), it.trans()
            if s.is_text() and texts:
                yield ly.get_info(li).to_s(), t * s.text.trans.disp.to_p()
            elif not s.is_text() and not texts:
                for p in s.polygon.transformed(t).each_point_hull():
                    yield ly.get_info(li).to_s(), p
            it.next()


@pytest.mark.parametrize("prim", DRAWN, ids=lambda p: p.name)
def test_shapes_on_grid_and_origin(prim):
    ly, cell = built(prim)
    bb = cell.bbox()
    assert (bb.left, bb.bottom) == (0, 0)
    off = [(n, p.to_s()) for n, p in _points(cell, texts=False) if p.x % tech.GRID or p.y % tech.GRID]
    assert off == []


@pytest.mark.parametrize("prim", DRAWN, ids=lambda p: p.name)
def test_labels_on_grid(prim):
    # tech.GRID: "every coordinate lies on this grid"; a pin label's origin is a coordinate
    ly, cell = built(prim)
    off = [(n, p.to_s()) for n, p in _points(cell, texts=True) if p.x % tech.GRID or p.y % tech.GRID]
    assert off == []


@pytest.mark.parametrize("ring", [GuardRing("sub", 1.0, 1.0), GuardRing("nwell", 3.005, 7.5),
                                  GuardRing("sub", 40.0, 2.0)], ids=lambda r: r.name)
def test_guard_ring_activ_is_one_closed_ring(ring):
    ly, cell = built(ring)
    polys = list(region(cell, "Activ").merged().each())
    assert len(polys) == 1
    assert polys[0].holes() == 1
    hole = kdb.Polygon(list(polys[0].each_point_hole(0))).bbox()
    assert (hole.width(), hole.height()) == (tech.nm(ring.inner_w), tech.nm(ring.inner_h))


# --- draw helpers ---------------------------------------------------------------------------

def _cell():
    ly = draw.new_layout()
    return ly, ly.create_cell("t")


def test_wire_not_manhattan_raises():
    ly, c = _cell()
    with pytest.raises(ValueError, match="not Manhattan"):
        draw.wire(c, "Metal1", [(0, 0), (1000, 0), (2000, 500)], 200)


def test_box_off_grid_raises():
    ly, c = _cell()
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        draw.box(c, "Metal1", 0, 0, 1002, 200)


def test_cut_row_without_room_raises():
    ly, c = _cell()
    with pytest.raises(ValueError, match="no Cont fits"):
        draw.cut_row(c, "Cont", 160, 180, 0, 150, 0, True)
