"""MatchedPair and CurrentMirror: bounds, netlists, drawn gates, common centroid, sizing."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from cotmatchgen.primitives.mirror import RATIO_MAX, CurrentMirror, default_rref, folded_rref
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
    (dict(rows=3, ring=True), "rows: 3 is above the bound 2"),
    (dict(rows=0, ring=True), "rows: 0 is below the bound 1"),
    (dict(rows=True, ring=True), "rows: True is not a whole number"),
    (dict(rows=2), "ring: False with rows = 2"),
    (dict(rows=2, ring=True, ratio=3), "ratio: 3 is below the bound 4"),
    (dict(rows=2, ring=True, rref=Rppd(0.5, 10.0, 2, ring=True)), "rref: bends 2 is even"),
    (dict(reset=True), "reset: True with rows = 1"),
    (dict(reset=1, rows=2, ring=True), "reset: 1 is not True or False"),
    # 8:1 in two rows: strip A's right dummy stands on a VDD column, not on REF
    (dict(reset=True, rows=2, ring=True, ratio=8), "reset: strip A's right dummy"),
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


TWO_ROWS = CurrentMirror(ratio=20, ring=True, rows=2, rref=folded_rref())


def test_two_row_mirror_accepts_its_bounds():
    assert CurrentMirror(ratio=4, ring=True, rows=2).n_left == 1
    assert CurrentMirror(ratio=RATIO_MAX, ring=True, rows=2).rows == 2


def test_two_row_mirror_spice():
    s = TWO_ROWS.spice()
    assert ".subckt mirrorp_w1_l1_r20_rows2_rppd_w0p5_l6p75_b29_ring VDD OUT REF RB VSS" in s
    assert "XMREF REF REF VDD VDD sg13_hv_pmos w=20u l=1u ng=20" in s
    assert "XMOUT OUT REF VDD VDD sg13_hv_pmos w=1u l=1u ng=1" in s
    # strip B's two dummies, every terminal on VDD
    assert "XMDLB VDD VDD VDD VDD sg13_hv_pmos" in s and "XMDRB VDD VDD VDD VDD sg13_hv_pmos" in s
    assert "XRREF REF RB VSS rppd w=0.5u l=6.75u b=29" in s


def test_two_row_mirror_strips():
    a, b = TWO_ROWS.strips()
    # strip A: 14 gates (10 REF, the OUT finger, 3 dummies); strip B: 12 gates (10 REF, 2 dummies)
    assert len(a) - 1 == 14 and len(b) - 1 == 12
    assert TWO_ROWS.gate_nets().count("REF") == 11 and TWO_ROWS.gate_nets_b().count("REF") == 10
    assert b.count("REF") == 5 and b[0] == b[1] == b[-2] == b[-1] == "VDD"


def test_two_row_mirror_gates():
    _, cell = built(TWO_ROWS)
    g = gates(cell)
    mid = (min(b.center().y for b in g) + max(b.center().y for b in g)) / 2
    ga = [b for b in g if b.center().y > mid]
    gb = [b for b in g if b.center().y < mid]
    assert len(ga) == 14 and len(gb) == 12
    assert all(b.width() == 1000 and b.height() == 1000 for b in g)
    # every gate of strip B stands under a gate of strip A, one pitch in from A's ends
    xa = [b.center().x for b in ga]
    assert [b.center().x for b in gb] == xa[1:-1]
    # the REF fingers of both strips share one centroid in x; the OUT finger stands half a
    # gate pitch left of it
    na, nb = TWO_ROWS.gate_nets(), TWO_ROWS.gate_nets_b()
    out = ga[TWO_ROWS.n_left + 1].center().x
    ref_a = [b.center().x for i, (b, n) in enumerate(zip(ga, na))
             if n == "REF" and i != TWO_ROWS.n_left + 1]
    ref_b = [b.center().x for b, n in zip(gb, nb) if n == "REF"]
    pitch = ga[1].left - ga[0].left
    assert sum(ref_a) / len(ref_a) == sum(ref_b) / len(ref_b)
    assert sum(ref_a) / len(ref_a) - out == pitch / 2


def test_two_row_mirror_is_near_square():
    ly, cell = built(TWO_ROWS)
    bb = cell.bbox()
    assert bb.left == 0 and bb.bottom == 0
    # 22.94 um x 19.26 um (441.82 um2) against the one-strip cell's 115.08 um x 9.87 um
    assert (bb.width(), bb.height()) == (22940, 19260)
    assert max(bb.width(), bb.height()) / min(bb.width(), bb.height()) < 1.2
    for li in ly.layer_indexes():
        for poly in kdb.Region(cell.begin_shapes_rec(li)).each():
            assert all(pt.x % 5 == 0 and pt.y % 5 == 0 for pt in poly.each_point_hull())


def test_folded_rref_keeps_the_value():
    f, d = folded_rref(), default_rref()
    # leff = 30 x 6.75 + 29 x (2 / 1.85 x 0.506 + 0.18) = 223.58 um: 115.02 kohm at typical
    leff = 30 * 6.75 + 29 * (2 / 1.85 * 0.506 + 0.18)
    assert f.ohms() == pytest.approx(260 * leff / 0.506 + 140)
    assert f.ohms() == pytest.approx(d.ohms(), rel=3e-4)
    assert f.bends % 2 == 1 and f.ring
    assert TWO_ROWS.i_out() == pytest.approx(CurrentMirror(ratio=20, ring=True,
                                                           rref=d).i_out(), rel=3e-4)


# The detector's mirror (issue 10): 10:1 in two rows with the folded rppd, about twice the
# ramp current of the 20:1 mirror out of the same reference.
TEN = CurrentMirror(ratio=10, ring=True, rows=2, rref=folded_rref(), reset=True)


def test_detector_mirror_is_the_folded_ten_to_one():
    from cotmatchgen.cells.detector import Detector
    assert Detector().mirror == TEN
    assert TEN.name == "mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring"
    assert TEN.ports == ["VDD", "OUT", "REF", "RB", "VSS", "RST"]
    s = TEN.spice()
    # the reset switch: strip A's right dummy from REF to VDD, its gate on RST
    assert "XMDR REF RST VDD VDD sg13_hv_pmos w=1u l=1u ng=1" in s
    assert "XMDRB REF VDD VDD VDD sg13_hv_pmos w=1u l=1u ng=1" in s
    assert "XMREF REF REF VDD VDD sg13_hv_pmos w=10u l=1u ng=10" in s
    assert "XMOUT OUT REF VDD VDD sg13_hv_pmos w=1u l=1u ng=1" in s
    assert "XRREF REF RB VSS rppd w=0.5u l=6.75u b=29" in s
    assert TEN.i_out() == pytest.approx(2 * TWO_ROWS.i_out())


def test_ten_to_one_strips_and_gates():
    a, b = TEN.strips()
    # strip A: 9 gates (5 REF, the OUT finger, 3 dummies); strip B: 7 gates (5 REF, 2 dummies)
    assert len(a) - 1 == 9 and len(b) - 1 == 7
    assert TEN.gate_nets().count("REF") == 6 and TEN.gate_nets_b().count("REF") == 5
    ly, cell = built(TEN)
    g = gates(cell)
    mid = (min(x.center().y for x in g) + max(x.center().y for x in g)) / 2
    ga = [x for x in g if x.center().y > mid]
    gb = [x for x in g if x.center().y < mid]
    assert len(ga) == 9 and len(gb) == 7
    assert [x.center().x for x in gb] == [x.center().x for x in ga][1:-1]
    na, nb = TEN.gate_nets(), TEN.gate_nets_b()
    out = ga[TEN.n_left + 1].center().x
    ref_a = [x.center().x for i, (x, n) in enumerate(zip(ga, na))
             if n == "REF" and i != TEN.n_left + 1]
    ref_b = [x.center().x for x, n in zip(gb, nb) if n == "REF"]
    pitch = ga[1].left - ga[0].left
    # N // 2 = 5 is odd: strip A holds 2 REF fingers left of the OUT finger and 3 right of the
    # middle dummy, so its REF centroid lies 0.2 pitch right of strip B's, and the REF
    # fingers' common centroid 1.1 pitch right of the OUT finger (20:1: half a pitch)
    assert sum(ref_a) / len(ref_a) - sum(ref_b) / len(ref_b) == pytest.approx(0.2 * pitch)
    assert (sum(ref_a) + sum(ref_b)) / 10 - out == pytest.approx(1.1 * pitch)
    # the folded rppd's ring sets the width: 22.40 um x 19.26 um (431.42 um2)
    bb = cell.bbox()
    assert (bb.left, bb.bottom, bb.width(), bb.height()) == (0, 0, 22400, 19260)


def test_reset_keeps_the_strips_and_frees_one_dummy_gate():
    """The reset form draws the same devices in the same box; strip A's right dummy gate has
    its own Metal2 pad (the port RST), away from the dummies' line that stays on VDD."""
    plain = CurrentMirror(ratio=10, ring=True, rows=2, rref=folded_rref())
    body = lambda m: [ln for ln in m.spice().split("\n") if ln.startswith("X")]  # noqa: E731
    assert [ln.replace("XMDR REF VDD", "XMDR REF RST") for ln in body(plain)] == body(TEN)
    lp, cp = built(plain)   # each layout owns its cell: keep both alive
    lr, cr = built(TEN)
    assert cp.bbox() == cr.bbox()
    assert [x.center().x for x in gates(cp)] == [x.center().x for x in gates(cr)]
    rst = [t for t in TEN.terms() if t.net == "RST"]
    assert len(rst) == 1 and rst[0].metal == "Metal2"
    assert not [t for t in plain.terms() if t.net == "RST"]


def test_mirror_solved_current_by_hand():
    # the square law through (1 uA, 0.8756 V) and (2 uA, 0.9853 V): K = 0.1097 / (sqrt(2e-6)
    # - sqrt(1e-6)) = 264.84 V/sqrt(A), VT = 0.8756 - K x 1e-3 = 0.61076 V. For the 20:1 mirror
    # on 115.0 kohm: 20 R I = 3.3 - VT - K sqrt(I), a quadratic in x = sqrt(I):
    # x = (-K + sqrt(K^2 + 4 x 20 R x (3.3 - VT))) / (2 x 20 R) -> I = 1.0512 uA, |VGS| 0.8823 V
    m = CurrentMirror(ratio=20, ring=True, rref=default_rref())
    assert m.vgs_at(1e-6) == pytest.approx(0.8756)
    assert m.vgs_at(2e-6) == pytest.approx(0.9853)
    assert m.vgs_at(3e-6) == pytest.approx(1.0695, abs=1e-4)   # ngspice read 1.0674 V
    r = m.rref.ohms()
    k = 0.1097 / (2 ** 0.5 * 1e-3 - 1e-3)
    vt = 0.8756 - k * 1e-3
    x = (-k + (k * k + 4 * 20 * r * (3.3 - vt)) ** 0.5) / (2 * 20 * r)
    assert m.i_out_solved(3.3) == pytest.approx(x * x, rel=1e-9)
    assert m.i_out_solved(3.3) * 1e6 == pytest.approx(1.0512, abs=5e-4)


@pytest.mark.parametrize("i", [0.0, -1e-6, float("nan"), "1e-6"])
def test_mirror_vgs_refuses_a_bad_current(i):
    with pytest.raises(ValueError, match="vgs_at"):
        CurrentMirror(ratio=20, ring=True, rref=default_rref()).vgs_at(i)


def test_mirror_vgs_only_for_unit_fingers():
    with pytest.raises(ValueError, match="1/1 um"):
        CurrentMirror(ratio=20, l=2.0, ring=True, rref=default_rref()).vgs_at(1e-6)
