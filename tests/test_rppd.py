"""Rppd: bounds, the value against the kit's own figure, the netlist and the drawn body."""

from __future__ import annotations

import pytest

from conftest import built, region
from cotmatchgen.primitives.rppd import Rppd


@pytest.mark.parametrize("r,ohm", [
    # the SG13_dev rppd PCell labels these two devices r=5278.340 and r=21066.931 (typical)
    (Rppd(0.5, 10.0, 0), 5278.34),
    (Rppd(0.5, 20.0, 1), 21066.93),
])
def test_value_matches_the_kit_pcell(r, ohm):
    assert r.ohms() == pytest.approx(ohm, rel=1e-4)


def test_res_corners_scale_the_sheet_resistance():
    r = Rppd(0.5, 10.0, 0)
    body = r.ohms() - 2 * 35e-6 / 0.5e-6
    assert r.ohms("wcs") - 2 * 35e-6 / 0.5e-6 == pytest.approx(body * 286 / 260)
    assert r.ohms("bcs") - 2 * 35e-6 / 0.5e-6 == pytest.approx(body * 234 / 260)
    with pytest.raises(ValueError, match="corner"):
        r.ohms("nokit")


@pytest.mark.parametrize("kw,match", [
    (dict(w=0.495), "w: 0.495 um is below the bound 0.5"),
    (dict(l=0.495), "l: 0.495 um is below the bound 0.5"),
    (dict(l=200.005), "l: 200.005 um is above the bound 200"),
    (dict(bends=2), "bends: 2 is above the bound 1"),
    (dict(bends=-1), "bends: -1 is below the bound 0"),
    (dict(w=0.5025), "off the 5 nm grid"),
    (dict(kit="nokit"), "nokit"),
])
def test_bad_parameters_raise(kw, match):
    with pytest.raises(ValueError, match=match):
        Rppd(**kw)


def test_spice_names_the_kit_device():
    assert "XR1 PLUS MINUS BN rppd w=0.5u l=10u b=0 m=1" in Rppd().spice()
    assert "XR1 PLUS MINUS VSS rppd w=1u l=48u b=1 m=1" in Rppd(1.0, 48.0, 1, ring=True).spice()


@pytest.mark.parametrize("r", [Rppd(0.5, 10.0, 0), Rppd(0.5, 20.0, 1)])
def test_body_is_w_wide_and_l_long_per_segment(r):
    ly, cell = built(r)
    body = region(cell, "PolyRes").merged()
    assert body.count() == 1
    # area of the body: segments of w x l plus, when bent, one bend of w x (2 w + 0.18 um)
    w, l = 500, round(r.l * 1000)
    expect = (r.bends + 1) * w * l + r.bends * w * (2 * w + 180)
    assert body.area() == expect
