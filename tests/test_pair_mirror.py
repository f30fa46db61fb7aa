"""MatchedPair and CurrentMirror: bounds, netlists, drawn gates, common centroid, sizing."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from cotmatchgen.primitives.mirror import RATIO_MAX, CurrentMirror, default_rref
from cotmatchgen.primitives.pair import MatchedPair
from cotmatchgen.primitives.rppd import Rppd

from conftest import built, region


@pytest.mark.parametrize("kwargs, word", [
    (dict(kind="n", w=2.0, l=0.595), "l"),
    (dict(kind="p", w=2.0, l=0.495), "l"),
    (dict(kind="n", w=2.0, l=0.6, fingers=0), "fingers"),
    (dict(kind="n", w=3.0, l=0.6, fingers=3, pattern="ABBA"), "fingers"),
    (dict(kind="n", w=2.0, l=0.6, fingers=16, pattern="ABAB"), "fingers"),
    (dict(kind="x", w=2.0, l=0.6), "kind"),
    (dict(kind="n", w=2.0, l=0.6, pattern="AABB"), "pattern"),
    (dict(kind="n", w=2.0, l=0.6, kit="nokit"), "kit"),
])
def test_pair_bounds(kwargs, word):
    with pytest.raises(ValueError, match=word):
        MatchedPair(**kwargs)


def test_pair_abab_odd_fingers_accepted():
    assert MatchedPair("n", 3.0, 0.6, fingers=3, pattern="ABAB").fingers == 3


@pytest.mark.parametrize("kwargs, word", [
    (dict(l=0.495), "l"),
    (dict(ratio=0), "ratio"),
    (dict(ratio=RATIO_MAX + 1), "ratio"),
    (dict(kind="n"), "kind"),
    (dict(cascode=True), "cascode"),
    (dict(rref=default_rref(), ring=False), "ring"),
    (dict(kit="nokit"), "kit"),
])
def test_mirror_bounds(kwargs, word):
    with pytest.raises(ValueError, match=word):
        CurrentMirror(**kwargs)


def test_mirror_ratio_bound_itself_accepted():
    assert CurrentMirror(ratio=RATIO_MAX).ratio == RATIO_MAX


def test_pair_spice():
    s = MatchedPair("n", 2.0, 0.6, fingers=2, ring=True).spice()
    assert "XMA DA GA S VSS sg13_hv_nmos w=2u l=0.6u ng=2" in s
    assert "XMB DB GB S VSS sg13_hv_nmos w=2u l=0.6u ng=2" in s
    # the dummies: one finger each, gate on the body rail, outer column on S
    assert "XMDL DA VSS S VSS sg13_hv_nmos w=1u l=0.6u ng=1" in s
    assert "XMDR DA VSS S VSS sg13_hv_nmos w=1u l=0.6u ng=1" in s
    p = MatchedPair("p", 2.0, 0.5, fingers=2).spice()
    assert p.count("sg13_hv_pmos") == 4 and "XMDL DA VDD S VDD" in p


def test_mirror_spice():
    s = CurrentMirror(ratio=20, ring=True, rref=default_rref()).spice()
    assert ".subckt mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring VDD OUT REF RB VSS" in s
    assert "XMREF REF REF VDD VDD sg13_hv_pmos w=20u l=1u ng=20" in s
    assert "XMOUT OUT REF VDD VDD sg13_hv_pmos w=1u l=1u ng=1" in s
    assert s.count("VDD VDD VDD sg13_hv_pmos") == 3  # three dummies, gates on VDD
    assert "XRREF REF RB VSS rppd w=0.5u l=111.4u b=1" in s


def gates(cell: kdb.Cell) -> list[kdb.Box]:
    """Channel regions (GatPoly AND Activ), left to right."""
    g = region(cell, "GatPoly") & region(cell, "Activ")
    return sorted((p.bbox() for p in g.each()), key=lambda b: b.left)


@pytest.mark.parametrize("pair", [
    MatchedPair("n", 2.0, 0.6, fingers=2, ring=True),
    MatchedPair("p", 4.0, 0.5, fingers=4, ring=True),
    MatchedPair("n", 1.0, 0.6, fingers=1, pattern="ABAB", ring=True),
    MatchedPair("n", 3.0, 0.6, fingers=3, pattern="ABAB"),
])
def test_pair_gates(pair):
    _, cell = built(pair)
    g = gates(cell)
    assert len(g) == 2 * pair.fingers + 2
    assert all(b.width() == round(pair.l * 1000) for b in g)
    assert all(b.height() == round(pair.w * 1000) // pair.fingers for b in g)


@pytest.mark.parametrize("f", [2, 4, 6])
def test_pair_abba_common_centroid(f):
    pair = MatchedPair("n", 0.5 * f, 0.6, fingers=f, ring=True)
    _, cell = built(pair)
    g = gates(cell)[1:-1]  # the dummies at the ends left out
    nets = pair.gate_nets()[1:-1]
    xa = [b.center().x for b, n in zip(g, nets) if n == "GA"]
    xb = [b.center().x for b, n in zip(g, nets) if n == "GB"]
    assert len(xa) == len(xb) == f
    assert sum(xa) / f == sum(xb) / f


def test_pair_abab_odd_centroids_differ_by_pitch_over_f():
    pair = MatchedPair("n", 3.0, 0.6, fingers=3, pattern="ABAB")
    _, cell = built(pair)
    g = gates(cell)
    nets = pair.gate_nets()[1:-1]
    xa = [b.center().x for b, n in zip(g[1:-1], nets) if n == "GA"]
    xb = [b.center().x for b, n in zip(g[1:-1], nets) if n == "GB"]
    pitch = g[1].left - g[0].left
    assert sum(xb) / 3 - sum(xa) / 3 == pytest.approx(pitch / 3)


@pytest.mark.parametrize("m", [
    CurrentMirror(ratio=20, ring=True),
    CurrentMirror(ratio=20, ring=True, rref=default_rref()),
    CurrentMirror(w_unit=2.0, l=0.5, ratio=3),
])
def test_mirror_gates(m):
    _, cell = built(m)
    g = gates(cell)
    # N REF fingers, 1 OUT finger, dummies at both ends and one beside the OUT finger
    assert len(g) == m.ratio + 1 + 3
    assert all(b.width() == round(m.l * 1000) for b in g)
    # the OUT finger stands half a gate pitch left of the REF fingers' centroid (N even)
    nets = m.gate_nets()
    ref = [b.center().x for b, n in zip(g, nets) if n == "REF"]
    out = g[m.n_left + 1].center().x
    refs = ref[:m.n_left] + ref[m.n_left + 1:]
    if m.ratio % 2 == 0:
        pitch = g[1].left - g[0].left
        assert sum(refs) / len(refs) - out == pitch / 2


def test_mirror_sizing_by_hand():
    m = CurrentMirror(ratio=20, ring=True, rref=default_rref())
    # rppd w = 0.5 um, l = 111.4 um, one bend: leff = 2 x 111.4 + (2 / 1.85 x 0.506 + 0.18)
    leff = 2 * 111.4 + 2 / 1.85 * 0.506 + 0.18
    r = 260 * leff / 0.506 + 2 * 70
    assert m.rref.ohms() == pytest.approx(r)
    assert r == pytest.approx(115.0e3, rel=1e-3)
    # I_REF = (3.3 V - 0.88 V) / 115.0 kohm = 21.0 uA; I_OUT = 21.0 / 20 = 1.05 uA
    assert m.i_ref(3.3, 0.88) == pytest.approx(2.42 / r)
    assert m.i_ref(3.3, 0.88) * 1e6 == pytest.approx(21.0, abs=0.05)
    assert m.i_out(3.3, 0.88) * 1e6 == pytest.approx(1.05, abs=0.005)
    # ss, 3.0 V, 85 C with the wcs rppd (286 ohm/sq): above the 0.4 uA that t8 needs
    assert m.i_out(3.0, 0.892, "wcs") * 1e6 == pytest.approx(0.83, abs=0.005)
    # ratio 20 keeps R in 50 to 120 kohm and I_REF in 20 to 50 uA (design review finding 8)
    assert 50e3 <= r <= 120e3 and 20e-6 <= m.i_ref() <= 50e-6


def test_grid_and_origin():
    for p in (MatchedPair("p", 2.0, 0.5, ring=True),
              CurrentMirror(ratio=20, ring=True, rref=default_rref())):
        ly, cell = built(p)
        assert cell.bbox().left == 0 and cell.bbox().bottom == 0
        for li in ly.layer_indexes():
            for poly in kdb.Region(cell.begin_shapes_rec(li)).each():
                assert all(pt.x % 5 == 0 and pt.y % 5 == 0 for pt in poly.each_point_hull())


def test_rref_is_an_rppd():
    with pytest.raises(ValueError, match="rref"):
        CurrentMirror(ring=True, rref="100k")  # type: ignore[arg-type]
    assert isinstance(default_rref(), Rppd)
