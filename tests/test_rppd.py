"""Rppd: bounds, the value against the kit's own figure, the netlist and the drawn body,
straight, bent once and folded (bends >= 2)."""

from __future__ import annotations

import pytest

from conftest import built, region
from cotmatchgen.primitives.rppd import BENDS_MAX, Rppd


@pytest.mark.parametrize("r,ohm", [
    # the SG13_dev rppd PCell labels these devices r=5278.340, r=21066.931 (typical), and the
    # folded ones r=16302.162, r=21814.073, r=115024.948, r=7841.640, r=3970.146 (read for
    # issue 10 in klayout -zz with KLAYOUT_PATH at the kit's klayout folder)
    (Rppd(0.5, 10.0, 0), 5278.34),
    (Rppd(0.5, 20.0, 1), 21066.93),
    (Rppd(0.5, 10.0, 2), 16302.162),
    (Rppd(0.5, 10.0, 3), 21814.073),
    (Rppd(0.5, 6.75, 29), 115024.948),
    (Rppd(1.0, 5.0, 4), 7841.640),
    (Rppd(0.5, 2.0, 2), 3970.146),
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
    (dict(bends=BENDS_MAX + 1), f"bends: {BENDS_MAX + 1} is above the bound {BENDS_MAX}"),
    (dict(bends=1.0), "bends: 1.0 is not a whole number"),
    (dict(bends=True), "bends: True is not a whole number"),
    # folded: each inner stripe, l less the PCell's cut (0.47 um at b = 2), at least w long
    (dict(l=0.965, bends=2), "l: 0.965 um is below the bound 0.97 um for bends = 2"),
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


def test_bends_bounds_themselves_accepted():
    assert Rppd(0.5, 0.97, 2).bends == 2
    assert Rppd(0.5, 10.0, BENDS_MAX).bends == BENDS_MAX


@pytest.mark.parametrize("r,fold", [
    # cp = w + 0.2 um; rs = 2 cp / n down to the 5 nm grid, plus 5 nm; lcor = n rs - 2 cp
    (Rppd(0.5, 10.0, 2), (700, 470, 10)),
    (Rppd(0.5, 10.0, 3), (700, 355, 20)),
    (Rppd(0.5, 6.75, 29), (700, 50, 100)),
    (Rppd(1.0, 5.0, 4), (1200, 485, 25)),
])
def test_fold_as_the_pcell_computes_it(r, fold):
    assert r.fold() == fold


@pytest.mark.parametrize("r", [Rppd(0.5, 10.0, 2), Rppd(0.5, 10.0, 3), Rppd(0.5, 6.75, 29),
                               Rppd(1.0, 5.0, 4)])
def test_folded_body(r):
    ly, cell = built(r)
    body = region(cell, "PolyRes").merged()
    assert body.count() == 1
    w, l, n = round(r.w * 1000), round(r.l * 1000), r.bends + 1
    cp, rs, lcor = r.fold()
    # the stripes add up to n x l as in the straight forms; each bend w x (2 w + 0.18 um)
    assert body.area() == n * w * l + r.bends * w * (2 * w + 180)
    heads = sorted((p.bbox() for p in (region(cell, "GatPoly") - body).merged().each()),
                   key=lambda b: b.left)
    assert len(heads) == 2 and all(h.width() == w and h.height() == 430 for h in heads)
    y0 = heads[0].top  # the first stripe's start, the PLUS head's edge (the cell is moved)
    # the bottom bends lie inside the first stripe's reach: nothing below its start but the
    # last stripe's lcor (odd bends)
    assert body.bbox().bottom - y0 == (-lcor if r.bends % 2 else 0)
    assert body.bbox().width() == n * w + r.bends * 180
    assert body.bbox().left == heads[0].left
    # both heads below the body for odd bends, the second above it for even bends
    assert (heads[1].top <= y0) == (r.bends % 2 == 1)
    # SalBlock from y = 0 (the first head's edge) up; pSD and SalBlock cover every stripe
    sal = region(cell, "SalBlock")
    assert sal.bbox().bottom - y0 == (-lcor if r.bends % 2 else 0)
    assert (body - sal).is_empty()
    assert (body - region(cell, "pSD")).is_empty()


def test_folded_spice_keeps_the_pcell_l_and_b():
    assert "XR1 PLUS MINUS VSS rppd w=0.5u l=6.75u b=29 m=1" in Rppd(0.5, 6.75, 29, ring=True).spice()
