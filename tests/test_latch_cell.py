"""StrobedLatch (cells/latch.py, cells/latch_layout.py) and MatchedPair's AABB pattern: ports,
netlist, validation, the rows' common centroid, the layout's mirror symmetry, and the balance
of the two regenerating drains."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from cotmatchgen import draw, tech
from cotmatchgen.cells import latch_layout
from cotmatchgen.cells.latch import PORTS, StrobedLatch, row_swapped
from cotmatchgen.cells.logic import Gate
from cotmatchgen.primitives.pair import MatchedPair


def test_ports_in_the_fixed_order():
    assert StrobedLatch().ports == ["VDD", "VSS", "INP", "INN", "STROBE", "Q", "QB"] == PORTS


def test_name_encodes_the_sizes():
    a, b = StrobedLatch(), StrobedLatch(w_in=8.0)
    assert a.name != b.name and "in8x1f2" in b.name
    assert StrobedLatch(l_tail=1.0).name != a.name


def test_netlist_connections():
    lines = {ln.split()[0]: ln.split() for ln in StrobedLatch().spice_body()}
    # input pair rows (pair ports DA DB GA GB S): row 1 left device INP/XA, right INN/XB;
    # row 2 swapped (the left device takes side B's nets), source TAIL
    assert lines["XPIN1"][1:6] == ["XA", "XB", "INP", "INN", "TAIL"]
    assert lines["XPIN2"][1:6] == ["XB", "XA", "INN", "INP", "TAIL"]
    # cross-coupled rows: a device's gate is the other drain
    assert lines["XNX1"][1:6] == ["XA", "XB", "XB", "XA", "VSS"]
    assert lines["XNX2"][1:6] == ["XB", "XA", "XA", "XB", "VSS"]
    assert lines["XRST"][1:6] == ["XA", "XB", "STB", "STB", "VSS"]
    # the tail: two parallel fingers from VDD to TAIL, gates STB
    assert lines["XTAIL"][1:6] == ["TAIL", "TAIL", "STB", "STB", "VDD"]
    # two strobe inverters in parallel
    assert lines["XSIA"][1:3] == lines["XSIB"][1:3] == ["STROBE", "STB"]
    # Q buffers XB (the INN side, which wins when INP > INN), QB buffers XA
    assert lines["XB1B"][1:3] == ["XB", "YB"] and lines["XB2B"][1:3] == ["YB", "Q"]
    assert lines["XB1A"][1:3] == ["XA", "YA"] and lines["XB2A"][1:3] == ["YA", "QB"]


@pytest.mark.parametrize("rows", [2, 4, 8])
def test_rows_in_abba_order_give_each_side_one_centroid(rows):
    swapped = [row_swapped(k) for k in range(rows)]
    # side A's device is left in the unswapped rows, right in the swapped ones: as many of
    # each (x centroid on the axis; every row holds one device of each side, so the y
    # centroids agree); from four rows on also the same mean row (ABBA)
    left = [k for k, s in enumerate(swapped) if not s]
    right = [k for k, s in enumerate(swapped) if s]
    assert len(left) == len(right)
    if rows % 4 == 0:
        assert sum(left) == sum(right)


def test_bad_parameters_raise():
    with pytest.raises(ValueError, match="f_in"):
        StrobedLatch(f_in=3)             # odd: no common centroid in rows
    with pytest.raises(ValueError, match="f_in"):
        StrobedLatch(f_in=1)             # below the bound 2
    with pytest.raises(ValueError, match="f_x"):
        StrobedLatch(f_x=10)             # above the bound 8
    with pytest.raises(ValueError, match="w_in"):
        StrobedLatch(w_in=4.005, f_in=2)  # 2.0025 um a row: off the grid
    with pytest.raises(ValueError, match="l"):
        StrobedLatch(l_x=0.45)           # NMOS below the 0.6 um rating
    with pytest.raises(ValueError, match="buf1"):
        StrobedLatch(buf1=Gate("nand2"))
    with pytest.raises(ValueError, match="rings"):
        StrobedLatch(sinv=Gate("inv", ring=False))
    with pytest.raises(ValueError, match="kit"):
        StrobedLatch(kit="nokit")


def test_aabb_drains_balanced_and_dummies_on_the_source():
    for f in (4, 8):
        p = MatchedPair("p", 4.0, 1.0, fingers=f, pattern="AABB")
        cols = p.col_nets()
        assert cols.count("DA") == cols.count("DB") == f // 2
        gates = p.gate_nets()
        assert gates.count("GA") == gates.count("GB") == f
        # common centroid: the gates of A and of B share their mean position
        ia = [i for i, g in enumerate(gates) if g == "GA"]
        ib = [i for i, g in enumerate(gates) if g == "GB"]
        assert sum(ia) / len(ia) == sum(ib) / len(ib)
        # dummies between two source columns
        assert cols[0] == cols[1] == cols[-1] == cols[-2] == "S"
        body = [ln for ln in p.spice_body() if ln.startswith("XMD")]
        assert all(ln.split()[1] == "S" and ln.split()[3] == "S" for ln in body)
    with pytest.raises(ValueError, match="multiple of 4"):
        MatchedPair("p", 4.0, 1.0, fingers=6, pattern="AABB")


# ---------------------------------------------------------------- the layout's symmetry
# Layers compared: every drawn layer of the kit's table; the pin layers carry the STROBE pin,
# which only the left edge has (its mirror image is plain Metal3).
BRIDGE_LAYERS = {"Metal2", "Metal4", "Via2", "Via3"}


@pytest.fixture(scope="module")
def latch_flat():
    ly = draw.new_layout()
    top = StrobedLatch().gds(ly)
    top.flatten(True)
    return ly, top


def _asymmetry(ly, top):
    """Per layer, the shapes that the layout's mirror image about its axis does not have."""
    bb = top.bbox()
    axis2 = bb.left + bb.right
    mirror = kdb.Trans(axis2, 0) * kdb.Trans(kdb.Trans.M90)   # x -> axis2 - x
    out = {}
    for name in tech.LAYERS:
        reg = kdb.Region(top.begin_shapes_rec(draw.layer(ly, name))).merged()
        diff = reg ^ reg.transformed(mirror)
        if not diff.is_empty():
            out[name] = (diff, axis2 / 2)
    return out


def test_layout_halves_are_mirror_images(latch_flat):
    """Every layer is its own mirror image about the axis, but for the crossings (Metal2,
    Metal4 and their vias within S2 + PAD/2 of the axis: XA/XB and INP/INN), the STROBE pin's
    pin shape, and 5 nm slivers of contacts: a guard ring spreads its contact rows with
    draw.cut_row, which rounds to the 5 nm grid, so a ring's contact may sit 5 nm off its
    mirror image."""
    ly, top = latch_flat
    bad = {}
    bands = set()
    for name, (diff, axis) in _asymmetry(ly, top).items():
        if name in ("Metal3.pin", "Metal3.text"):
            continue
        for p in diff.each():
            b = p.bbox()
            if name == "Cont" and min(b.width(), b.height()) <= tech.GRID:
                continue
            inside = (name in BRIDGE_LAYERS and b.left >= axis - latch_layout.S2 - 145
                      and b.right <= axis + latch_layout.S2 + 145)
            if not inside:
                bad.setdefault(name, []).append(str(b))
            else:
                bands.add(b.center().y // 2000)
    assert not bad, f"not mirror images: {bad}"
    assert 1 <= len(bands) <= 4


def test_crossings_put_each_net_on_metal2_and_metal4_alike(latch_flat):
    """Where Metal2 is not its own mirror image, Metal4 is not either, in the same place (at
    each height of a crossing one net runs on Metal2 and the other on Metal4, the other way
    round at the other height); likewise Via2 and Via3."""
    ly, top = latch_flat
    asym = _asymmetry(ly, top)
    m2, m4 = asym["Metal2"][0], asym["Metal4"][0]
    assert m2.area() > 0 and (m2 ^ m4).is_empty()
    v2, v3 = asym["Via2"][0], asym["Via3"][0]
    assert v2.count() == 8 * 2 and (v2 ^ v3).is_empty()   # 4 vias a height, 2 heights, 2 pairs


def test_a_moved_shape_breaks_the_symmetry(latch_flat):
    """The comparison is not blind: one Metal3 box added left of the axis is found."""
    ly, top = latch_flat
    ly2 = kdb.Layout()
    ly2.assign(ly)
    t2 = ly2.cell(top.name)
    bb = t2.bbox()
    x = (bb.left + bb.right) // 2 - 5000
    t2.shapes(draw.layer(ly2, "Metal3")).insert(kdb.Box(x, bb.top - 400, x + 200, bb.top - 200))
    assert "Metal3" in _asymmetry(ly2, t2)
