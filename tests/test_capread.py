"""capread, the reader of an extracted capacitor array, and the text of its bench deck.

The reader's cases: tests/cases/caparray_small.spice (own input in Magic's format) against the
hand calculation in its header; each limit the reader judges, at it and just past it; the spread
of unequal values in both orders; garbled lines, a missing file, no GF net and a kit file
without a corner each fail with an error. The kit's cornerCAP.lib is read from $PDK_ROOT; without
it these tests fail."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from cotmatchgen.benches import capread
from cotmatchgen.catalog import listed
from deck import Deck

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "caparray_small.spice"
UNIT = 1.5 * 3.215 * 3.215 + 0.04 * 2 * (2 * 3.215)      # 16.0187375 fF at typical


def small(tmp_path: Path, old: str, new: str) -> Path:
    """A copy of the small case with one text replaced (the text must be there)."""
    text = SMALL.read_text()
    assert old in text, f"{old!r} is not in the case"
    p = tmp_path / "case.spice"
    p.write_text(text.replace(old, new, 1))
    return p


# the kit's corners
def test_kit_cap_corners():
    c = capread.cap_corners()
    assert c["typ"].carea_f_um2 == pytest.approx(1.5e-15, rel=1e-12)
    assert c["bcs"].carea_f_um2 == pytest.approx(0.9 * 1.5e-15, rel=1e-12)
    assert c["wcs"].carea_f_um2 == pytest.approx(1.1 * 1.5e-15, rel=1e-12)
    assert (c["bcs"].cpara, c["typ"].cpara, c["wcs"].cpara) == pytest.approx((0.9, 1.0, 1.1))


def test_corner_names():
    assert [capread.cap_corner_name(n) for n in ("tt", "tt_m40", "ss_85", "ff_m40", "wcs")] == \
        ["typ", "typ", "wcs", "bcs", "wcs"]
    with pytest.raises(ValueError, match="corner"):
        capread.cap_corner_name("sf_85")


def test_kit_file_missing_or_incomplete(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError, match="cornerCAP.lib"):
        capread.cap_corners(tmp_path / "cornerCAP.lib")
    with pytest.raises(ValueError, match="cap_wcs sets no cap_carea"):
        capread.cap_corners(CASES / "cornerCAP_nowcs.lib")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        capread.read_caps(SMALL)


# the hand calculation
@pytest.mark.parametrize("corner,k", [("tt", 1.0), ("ss_85", 1.1), ("ff_m40", 0.9)])
def test_small_case_against_hand_calculation(corner, k):
    r = capread.read_caps(SMALL, corner)
    assert list(r.ports) == ["A", "B", "DUM"]
    perim_a = 0.04 * 2 * (2 * 3.215)
    a = k * 1.5 * 3.215 ** 2 + perim_a
    b = k * 1.5 * 8 + 0.04 * 2 * 6
    assert r.ports["A"].mim_ff == pytest.approx(a, rel=1e-9)
    assert r.ports["B"].mim_ff == pytest.approx(b, rel=1e-9)
    assert r.ports["DUM"].mim_ff == pytest.approx(2 * a, rel=1e-9)
    assert (r.ports["A"].units, r.ports["B"].units, r.ports["DUM"].units) == (1, 1, 2)
    # wiring is taken as extracted at every corner
    assert r.ports["A"].wiring_gf_ff == pytest.approx(0.35, rel=1e-9)
    assert r.ports["B"].wiring_gf_ff == pytest.approx(0.04, rel=1e-9)
    assert r.ports["DUM"].total_ff == pytest.approx(2 * a + 1.5, rel=1e-9)
    assert r.gf_wiring_ff == pytest.approx({"A": 0.35, "B": 0.04, "DUM": 1.5, "substrate": 0.75})


def test_typical_unit_is_the_hand_calculation():
    r = capread.read_caps(SMALL, "typ")
    assert r.ports["A"].mim_ff == pytest.approx(16.0187375, rel=1e-9)
    assert abs(r.ports["A"].mim_ff / 16.02 - 1) < 0.01


def test_wiring_scaled_by_cap_cpara_when_asked():
    r = capread.read_caps(SMALL, "wcs", scale_wiring=True)
    assert r.ports["A"].wiring_gf_ff == pytest.approx(1.1 * 0.35, rel=1e-9)
    assert r.gf_wiring_ff["substrate"] == pytest.approx(1.1 * 0.75, rel=1e-9)


# the spread, unequal values in both orders
def test_spread_both_orders():
    assert capread.spread_pct([16.0, 16.5, 16.2]) == pytest.approx(100 * 0.5 / (48.7 / 3))
    assert capread.spread_pct([16.5, 16.2, 16.0]) == pytest.approx(100 * 0.5 / (48.7 / 3))
    r = capread.read_caps(SMALL)
    a, b = UNIT + 0.35, 12.48 + 0.04
    want = 100 * (a - b) / ((a + b) / 2)
    assert r.spread_pct(["A", "B"]) == pytest.approx(want, rel=1e-9)
    assert r.spread_pct(["B", "A"]) == pytest.approx(want, rel=1e-9)
    assert r.spread_pct(["A", "B"], "mim") == pytest.approx(100 * (UNIT - 12.48) / ((UNIT + 12.48) / 2))


def test_spread_refuses_what_it_cannot_judge():
    for bad in ([], [16.0], [0.0, 0.0], [16.0, float("nan")]):
        with pytest.raises(ValueError, match="spread"):
            capread.spread_pct(bad)
    with pytest.raises(ValueError, match="no port"):
        capread.read_caps(SMALL).spread_pct(["A", "Z"])


# the limits the reader judges: the least MIM side, the largest device
def test_side_at_and_just_past_the_least(tmp_path):
    ok = capread.read_caps(small(tmp_path, "l=4u w=2u", "l=4u w=1.14u"))
    assert ok.ports["B"].mim_ff == pytest.approx(1.5 * 4 * 1.14 + 0.04 * 2 * 5.14)
    with pytest.raises(ValueError, match="least MIM side"):
        capread.read_caps(small(tmp_path, "l=4u w=2u", "l=4u w=1.135u"))
    # a side of 1.14 nm (a unit error) is refused too
    with pytest.raises(ValueError, match="least MIM side"):
        capread.read_caps(small(tmp_path, "l=4u w=2u", "l=4u w=1.14n"))


def test_device_at_and_just_past_the_largest(tmp_path):
    ok = capread.read_caps(small(tmp_path, "l=4u w=2u", "l=72.9u w=72.9u"))
    assert ok.ports["B"].mim_ff < 8000
    with pytest.raises(ValueError, match="largest cap_cmim"):
        capread.read_caps(small(tmp_path, "l=4u w=2u", "l=73u w=73u"))
    # sides written without their unit are metres, and refused as too large
    with pytest.raises(ValueError, match="largest cap_cmim"):
        capread.read_caps(small(tmp_path, "l=4u w=2u", "l=4 w=2"))


# garbled input
@pytest.mark.parametrize("old,new,msg", [
    ("X0 GF__label0xt0 A__label1xt0 cap_cmim l=3.215u w=3.215u",
     "X0 GF__label0xt0 A__label1xt0 cap_cmim l=3.215u", "has no w"),
    ("+ l=4u w=2u", "+ w=2u", "has no l"),
    ("X0 GF__label0xt0 A__label1xt0 cap_cmim", "X0 GF__label0xt0 A__label1xt0 sg13_hv_nmos", "does not know"),
    ("X0 GF__label0xt0 A__label1xt0 cap_cmim", "X0 GF__label0xt0 A__label1xt0 VSS cap_cmim", "two nodes"),
    ("l=3.215u w=3.215u m=2", "l=3.215u w=3.215u m=0", "positive integer"),
    ("l=3.215u w=3.215u m=2", "l=3.215u w=3.215u m=1.5", "positive integer"),
    ("l=3.215u w=3.215u m=2", "l=3.215u w=3.215um=2", "not a number"),
    ("Cw0 A__label1xt0 GF__label0xt0 1.0e-16", "Cw0 A__label1xt0 GF__label0xt0 1.0x-16", "not a number"),
    ("Cw0 A__label1xt0 GF__label0xt0 1.0e-16", "Cw0 A__label1xt0 GF__label0xt0", "cannot read"),
    ("Cw0 A__label1xt0 GF__label0xt0 1.0e-16", "Cw0 A__label1xt0 GF__label0xt0 -1.0e-16", "not positive"),
    ("Rw2 A A__label1xt0 12.5", "Rw2 A GF__label1xt0 12.5", "short"),
    ("Rw2 A A__label1xt0 12.5", "Rw2 A A__label1xt0 12.5\nM1 a b c d nmos", "does not know"),
    ("Rw2 A A__label1xt0 12.5", "Rw2 A A__label1xt0 12.5\n.param x=1", "does not know"),
    ("Rw2 A A__label1xt0 12.5", "Rw2 A A__label1xt0 12.5\ngarbage here", "does not know"),
    ("X0 GF__label0xt0 A__label1xt0", "X0 B__label0xt0 A__label1xt0", "not between GF"),
    (".subckt caparray_small GF A B DUM", ".subckt caparray_small GF A B DUM VSS", "VSS has no cap_cmim"),
    (".ends caparray_small", ".ends caparray_small\n.subckt other GF A\n.ends other", "2 subcircuits"),
])
def test_garbled_lines_fail(tmp_path, old, new, msg):
    with pytest.raises(ValueError, match=msg):
        capread.read_caps(small(tmp_path, old, new))


def test_no_subckt_fails(tmp_path):
    p = tmp_path / "flat.spice"
    p.write_text("* no subcircuit\n.end\n")
    with pytest.raises(ValueError, match="0 subcircuits"):
        capread.read_caps(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such netlist"):
        capread.read_caps(tmp_path / "caparray9.spice")


def test_no_gf_net_fails(tmp_path):
    text = SMALL.read_text().replace("GF__", "TOP__").replace(" GF A B DUM", " TOP A B DUM")
    text = text.replace("Rw0 GF ", "Rw0 TOP ")
    p = tmp_path / "nogf.spice"
    p.write_text(text)
    with pytest.raises(ValueError, match="no GF net"):
        capread.read_caps(p)
    assert capread.read_caps(p, common="TOP").ports["A"].mim_ff == pytest.approx(UNIT)


def test_command_line(capsys, tmp_path):
    assert capread.main([str(SMALL), "--corner", "tt", "--units", "A,B"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^A\s+1\s+16\.0187\s+0\.3500\s+16\.3687$", out, re.M), out
    assert capread.main([str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


# the bench deck, read as text (signoff runs it)
D = Deck("caparray.sp")


def test_deck_instances_caparray9_in_its_port_order():
    prim = [p for p in listed() if p.name == "caparray9"]
    assert len(prim) == 1, "caparray9 is a listed cell"
    inst = [ln.split() for ln in D.cards() if ln[0] in "xX"]
    assert inst == [["Xdut", *prim[0].ports, "caparray9"]]


def test_deck_prints_every_figure_and_holds_no_models():
    figures = [f"c{i}_ff" for i in range(9)] + ["cdum_ff", "cunit_mean_ff", "cunit_spread_pct"]
    printed = {w for ln in D.cards() if ln.lower().startswith("print ") for w in ln.split()[1:]}
    assert not [f for f in figures if f not in printed]
    assert D.copies("caparray9") == []
    assert not [ln for ln in D.cards() if ln.split()[0].lower() == ".subckt"]
    assert any(re.search(r"\{vdd\}", ln) for ln in D.cards()), "the steps are fed from {vdd}"
    assert "set num_threads=1" in D.cards()
