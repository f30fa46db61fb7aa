"""CapArray: bounds, unit size against the hand calculation, common-centroid placement, the
netlist and the drawn geometry (MIM spacing and plate enclosure)."""

from __future__ import annotations

import pytest

from conftest import built, region
from cotmatchgen.primitives.caparray import CapArray, unit_ff, unit_side_um

NINE = tuple((f"C{i}", 1) for i in range(9))


def test_unit_size_matches_hand_calculation():
    # 1.5 fF/um2 x 3.215^2 um2 + 0.04 fF/um x 4 x 3.215 um = 15.504 + 0.514 = 16.018 fF
    assert unit_side_um(16.0) == 3.215
    assert unit_ff(3.215, 3.215) == pytest.approx(16.018, abs=0.001)
    assert abs(unit_ff(3.215, 3.215) / 16.0 - 1) < 0.01
    assert unit_ff(3.215, 3.215, 1.1) == pytest.approx(1.1 * 16.018, abs=0.001)


def test_unit_size_refuses_nonpositive():
    with pytest.raises(ValueError, match="c_ff"):
        unit_side_um(0.0)


@pytest.mark.parametrize("w,l", [(1.95, 1.95), (75.0, 75.0)])
def test_bounds_build(w, l):
    built(CapArray((("A", 1),), w=w, l=l, cols=1))


@pytest.mark.parametrize("kw,match", [
    (dict(w=1.945, l=3.0), "w: 1.945 um is below the bound 1.95"),
    (dict(w=3.0, l=1.945), "l: 1.945 um is below the bound 1.95"),
    (dict(w=75.005, l=3.0), "w: 75.005 um is above"),
    (dict(w=3.2125, l=3.215), "off the 5 nm grid"),
])
def test_sizes_just_past_bounds_raise(kw, match):
    with pytest.raises(ValueError, match=match):
        CapArray((("A", 1),), **kw)


@pytest.mark.parametrize("weights,match", [
    ((), "empty"),
    ((("A", 1), ("A", 1)), "repeat"),
    ((("GF", 1),), "usable port name"),
    ((("A", 0),), "below the bound 1"),
    ((("A", 2), ("B", 2)), "at most one weight of several units"),
    ((("A", 1), ("B", 1), ("C", 1)), "sites empty"),
])
def test_bad_weights_raise(weights, match):
    with pytest.raises(ValueError, match=match):
        CapArray(weights)


def test_wrong_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        CapArray(NINE, kit="nokit")


def test_nine_units_centre_and_symmetry():
    a = CapArray(NINE)
    pl = a.placement()
    assert sorted(pl) == [(c, r) for c in range(3) for r in range(3)]
    assert pl[(1, 1)] == "C0"  # the first one-unit weight takes the centre site
    off = a.centroid_offsets()
    assert off["C0"] == (0.0, 0.0)
    # the outer one-unit weights sit one pitch (4.655 um) from the centre, in x, y or both
    assert {abs(v) for xy in off.values() for v in xy} == {0.0, 4.655}


def test_weight_of_several_units_is_centred():
    a = CapArray((("A", 1), ("B", 1), ("P", 2)), cols=2)
    off = a.centroid_offsets()
    assert off["P"] == (0.0, 0.0)
    assert sorted(a.placement().values()) == ["A", "B", "P", "P"]


def test_spice_lists_every_weight_and_the_dummies():
    text = CapArray(NINE, cell_name="ca").spice()
    assert ".subckt ca GF C0 C1 C2 C3 C4 C5 C6 C7 C8 DUM" in text
    for i in range(9):
        assert f"XCC{i} GF C{i} cap_cmim w=3.215u l=3.215u\n" in text
    assert "XCDUM GF DUM cap_cmim w=3.215u l=3.215u m=16" in text  # 5 x 5 ring of 16
    assert "m=12" in CapArray((("A", 1), ("B", 1), ("C", 1), ("D", 1))).spice()  # 4 x 4 ring


def test_drawn_mims_keep_their_spacing_and_enclosure():
    ly, cell = built(CapArray(NINE, cell_name="ca"))
    mim = region(cell, "MIM")
    assert mim.count() == 9 + 16
    for b in mim.each():
        assert b.bbox().width() == 3215 and b.bbox().height() == 3215
    assert mim.space_check(600).is_empty()          # MIM.b
    m5 = region(cell, "Metal5")
    assert (mim.sized(600) - m5).is_empty()          # MIM.c: Metal5 around every MIM
    assert m5.merged().count() == 1 + 9              # the ring plate and nine bottom plates
