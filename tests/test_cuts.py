"""The own cut-size check (cotmatchgen/checks/cuts.py): every listed cell passes; a Cont, a
ContBar and a Vmim just past each size limit fail, the review's three shrunk contacts and its
grown Vmim fail, a bar at its length limit passes; two abutting contacts (merged into one bar)
and two overlapping ones (not a rectangle) fail; a missing, garbled, truncated or empty GDS
and a crash fail; a bad argument returns 2. Damaged layouts are test-side edits of flattened
copies."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from conftest import bad_gds, built, write_listed_gds
from cotmatchgen import __main__ as cli
from cotmatchgen import draw
from cotmatchgen.catalog import listed
from cotmatchgen.checks import cuts

NMOS = "hvnmos_w1_l0p6_f1_ring"   # square Cont only
RPPD = "rppd_w0p5_l10_b0_ring"    # two ContBar of 0.360 x 0.160 um
CAP = "caparray4"                 # Vmim only


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Every listed cell written to build/gds/NAME.gds under a fresh folder."""
    return write_listed_gds(tmp_path_factory.mktemp("cuts"))


def edited(gds, cell, dst, layer, size, new):
    """A flattened copy of a listed cell whose first `layer` shape of `size` (w, h nm, leftmost,
    then lowest) is replaced by the boxes that `new(box)` returns."""
    ly = kdb.Layout()
    ly.read(str(gds / "build" / "gds" / f"{cell}.gds"))
    top = ly.top_cell()
    top.flatten(-1, True)
    shapes = top.shapes(draw.layer(ly, layer))
    first = min((s for s in shapes.each() if (s.bbox().width(), s.bbox().height()) == size),
                key=lambda s: (s.bbox().left, s.bbox().bottom))
    box = first.bbox()
    shapes.erase(first)
    for b in new(box):
        shapes.insert(b)
    ly.write(str(dst))
    return cuts.check_gds(dst)


def resized(gds, cell, tmp_path, layer, size, w, h):
    """The first cut of `size` redrawn w x h nm from its lower-left corner."""
    return edited(gds, cell, tmp_path / "x.gds", layer, size,
                  lambda b: [kdb.Box(b.left, b.bottom, b.left + w, b.bottom + h)])


def test_every_listed_cell_passes(gds, monkeypatch, capsys):
    for prim in listed():
        assert cuts.check_gds(gds / "build" / "gds" / f"{prim.name}.gds") == [], prim.name
    monkeypatch.chdir(gds)
    assert cuts.main([]) == 0  # default: build/gds of the listed cells
    out = capsys.readouterr().out
    assert f"PASS {RPPD}: 58 Cont, 2 ContBar (0.160 x 0.360 um), 0 Vmim" in out
    assert "PASS caparray4: 0 Cont, 0 ContBar, 64 Vmim" in out
    assert out.splitlines()[-1].startswith(f"cuts: PASS: {len(listed())} GDS, ")


@pytest.mark.parametrize("w,h,rules", [
    (85, 160, ("CntB.a", "CntB.a1")),   # the review's three shrunk contacts
    (160, 60, ("CntB.a", "CntB.a1")),
    (160, 10, ("CntB.a", "CntB.a1")),
    (165, 160, ("CntB.a1",)),           # 5 nm past Cnt.a: a bar too short
    (155, 160, ("CntB.a", "CntB.a1")),
    (165, 165, ("Cnt.a",)),             # squares 5 nm past Cnt.a either way
    (155, 155, ("Cnt.a",)),
])
def test_contact_past_its_size_fails(gds, tmp_path, w, h, rules):
    (p,) = resized(gds, NMOS, tmp_path, "Cont", (160, 160), w, h)
    assert p.startswith(f"{NMOS}: Cont at (") and f"um, {w / 1000:.3f} x {h / 1000:.3f} um: " in p
    assert all(f"({r}:" in p for r in rules) and p.count("(Cnt") == len(rules), p


@pytest.mark.parametrize("w,h,ok", [
    (360, 165, False),  # 5 nm past CntB.a either way
    (360, 155, False),
    (335, 160, False),  # 5 nm short of CntB.a1
    (340, 160, True),   # at CntB.a1
])
def test_contbar_limits(gds, tmp_path, w, h, ok):
    p = resized(gds, RPPD, tmp_path, "Cont", (360, 160), w, h)
    assert (p == []) is ok, p
    if not ok:
        (line,) = p
        assert ("CntB.a1" if w == 335 else "CntB.a:") in line, line


@pytest.mark.parametrize("w,h", [(425, 420), (785, 420), (415, 420), (415, 415)])
def test_vmim_past_its_size_fails(gds, tmp_path, w, h):
    (p,) = resized(gds, CAP, tmp_path, "Vmim", (420, 420), w, h)
    assert p.startswith(f"{CAP}: Vmim at (") and p.endswith(
        f"um, {w / 1000:.3f} x {h / 1000:.3f} um: not 0.420 x 0.420 um (TV1.a)"), p


def test_abutting_contacts_merge_into_a_short_bar(gds, tmp_path):
    p = edited(gds, NMOS, tmp_path / "x.gds", "Cont", (160, 160),
               lambda b: [b, b.moved(-160, 0)])
    assert len(p) == 1 and "0.320 x 0.160 um" in p[0] and "(CntB.a1:" in p[0], p


def test_overlapping_contacts_are_no_rectangle(gds, tmp_path):
    p = edited(gds, NMOS, tmp_path / "x.gds", "Cont", (160, 160),
               lambda b: [b, b.moved(-80, -80)])
    assert len(p) == 1 and "0.240 x 0.240 um: not a rectangle (8 corners" in p[0], p


def test_bad_inputs_fail(gds, tmp_path, capsys):
    good = gds / "build" / "gds" / f"{NMOS}.gds"
    b = bad_gds(tmp_path, good)
    missing, garbled, cut, zero, empty, blank = (b[k] for k in
                                                 ("missing", "garbled", "cut", "zero", "empty", "blank"))
    assert cuts.check_gds(missing) == [f"{missing}: missing: no such file"]
    assert "cannot be read: not a GDSII stream" in cuts.check_gds(garbled)[0]
    assert "cannot be read" in cuts.check_gds(cut)[0]
    assert cuts.check_gds(zero) == [
        f"{zero}: cannot be read: not a GDSII stream (first bytes none)"]
    assert cuts.check_gds(empty) == [f"{empty}: no top cell"]
    assert cuts.check_gds(blank) == [f"{blank}: top cell blank holds no shapes"]
    assert cuts.main([str(good), str(missing)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("cuts: FAIL: 1 problem in 2 GDS")


def test_default_paths_missing_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)  # no build/gds here: every listed cell's GDS is missing
    assert cuts.main([]) == 1


def test_crash_fails(gds, monkeypatch, capsys):
    def crash(path):
        raise ValueError("boom")
    monkeypatch.setattr(cuts, "_check", crash)
    assert cuts.main([str(gds / "build" / "gds" / f"{NMOS}.gds")]) == 1
    assert "the check crashed: ValueError: boom" in capsys.readouterr().out


def test_command_line(gds, capsys):
    good = str(gds / "build" / "gds" / f"{NMOS}.gds")
    assert cli.main(["check", "cuts", good]) == 0
    assert cli.main(["check", "cuts", "--all"]) == 2
    assert cuts.main(["--all"]) == 2
    assert "check cuts [GDS ...]" in capsys.readouterr().err
