"""The own ring check (cotmatchgen/checks/rings.py) on MOS gates and rppd bodies: every listed
cell passes; a removed ring (around a gate, and around each listed rppd body), a gap cut in a
ring, a ring of the wrong kind or of mixed kind (pSD taken off one side of an rppd's ring), an
uncontacted ring, a gate partly in NWell, a PolyRes body that is not an rppd or lies in NWell,
a missing, garbled, truncated or empty GDS each fail; a gate, an rppd body and a hole just past
each distance limit fail and just inside pass. Damaged layouts are test-side edits of copies."""

from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from conftest import bad_gds, built, write_listed_gds
from cotmatchgen import draw, tech
from cotmatchgen.catalog import listed
from cotmatchgen.checks import rings
from cotmatchgen.primitives.mos import HvMos
from cotmatchgen.primitives.ring import GuardRing
from cotmatchgen.primitives.rppd import Rppd

NMOS = "hvnmos_w1_l0p6_f1_ring"
PMOS = "hvpmos_w2_l0p5_f1_ring"
RPPD = "rppd_w0p5_l10_b0_ring"
RPPDS = [RPPD, "rppd_w0p5_l20_b1_ring", "mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring",
         # issue 10: the folded forms (bends >= 2)
         "rppd_w0p5_l10_b2_ring", "mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring"]
# issue 11: the detector laid out whole (cotmatch8) holds one more rppd body, its mirror's
RPPD_BODIES = len(RPPDS) + 1
BODY_AT = r"rppd body at \(\d+\.\d{3}, \d+\.\d{3}\) um \(\d+\.\d{3} x \d+\.\d{3} um\)"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Every listed cell written to build/gds/NAME.gds under a fresh folder."""
    return write_listed_gds(tmp_path_factory.mktemp("rings"))


def edited(src, dst, edit):
    """Read a GDS, apply `edit(layout)` to the copy, write it to dst."""
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly)
    ly.write(str(dst))
    return dst


def ring_cells(ly, kind):
    return [c for c in ly.each_cell() if c.name.startswith(f"ring_{kind}_")]


def test_every_listed_cell_passes(gds, monkeypatch, capsys):
    for prim in listed():
        assert rings.check_gds(gds / "build" / "gds" / f"{prim.name}.gds") == [], prim.name
    monkeypatch.chdir(gds)
    assert rings.main([]) == 0  # default: build/gds of the listed cells
    out = capsys.readouterr().out
    assert "PASS caparray9: no MOS gate" in out
    for cell in RPPDS:
        assert re.search(rf"^PASS {cell}: {BODY_AT}: closed p\+ substrate ring, 0\.700 um ", out,
                         re.M), cell
    assert re.fullmatch(rf"rings: PASS: {len(listed())} GDS, \d+ MOS gates, {RPPD_BODIES} rppd "
                        "bodies, each in its ring", out.splitlines()[-1])


@pytest.mark.parametrize("cell,kind,mos,gates,says", [
    (NMOS, "sub", "NMOS", 1, "missing: no p+ substrate ring around it"),
    ("cnci", "nwell", "PMOS", 2, "missing: no n+ n-well ring around it"),  # the fault's case
])
def test_removed_ring_fails(gds, tmp_path, cell, kind, mos, gates, says):
    def remove(ly):
        (c,) = ring_cells(ly, kind)
        c.clear_shapes()
    p = rings.check_gds(edited(gds / "build" / "gds" / f"{cell}.gds", tmp_path / "x.gds", remove))
    assert len(p) == gates
    for line in p:
        assert re.fullmatch(rf"{cell}: {mos} gate at \(\d+\.\d{{3}}, \d+\.\d{{3}}\) um "
                            rf"\(.*thick oxide\): {re.escape(says)}", line), line


@pytest.mark.parametrize("cell", RPPDS)
def test_removed_rppd_ring_fails(gds, tmp_path, cell):
    def remove(ly):
        (c,) = ring_cells(ly, "sub")
        c.clear_shapes()
    p = rings.check_gds(edited(gds / "build" / "gds" / f"{cell}.gds", tmp_path / "x.gds", remove))
    assert len(p) == 1 and re.fullmatch(
        rf"{cell}: {BODY_AT}: missing: no p\+ substrate ring around it", p[0]), p


@pytest.mark.parametrize("cell,kind,mos", [
    (NMOS, "sub", "NMOS gate"), (PMOS, "nwell", "PMOS gate"),
    (RPPD, "sub", "rppd body"), (RPPDS[2], "sub", "rppd body"), (RPPDS[4], "sub", "rppd body"),
])
def test_gap_in_ring_fails(gds, tmp_path, cell, kind, mos):
    def cut(ly):
        (c,) = ring_cells(ly, kind)
        li = draw.layer(ly, "Activ")
        bb = c.bbox_per_layer(li)
        xc = bb.center().x
        act = kdb.Region(c.shapes(li)) - kdb.Region(
            kdb.Box(xc - 105, bb.top - tech.RING_W, xc + 105, bb.top))  # a 210 nm gap (Act.b)
        c.shapes(li).clear()
        c.shapes(li).insert(act)
    p = rings.check_gds(edited(gds / "build" / "gds" / f"{cell}.gds", tmp_path / "x.gds", cut))
    assert len(p) == 1 and p[0].startswith(f"{cell}: {mos} at ") and "open ring" in p[0], p


def test_psd_off_one_side_of_rppd_ring_fails(gds, tmp_path):
    def strip(ly):
        (c,) = ring_cells(ly, "sub")
        shapes = c.shapes(draw.layer(ly, "pSD"))
        # the left side's pSD box: as far left as the bottom side's, and the taller of the two
        left = min(shapes.each(), key=lambda s: (s.bbox().left, -s.bbox().height()))
        shapes.erase(left)
    p = rings.check_gds(edited(gds / "build" / "gds" / f"{RPPD}.gds", tmp_path / "x.gds", strip))
    assert len(p) == 1 and re.fullmatch(
        rf"{RPPD}: {BODY_AT}: wrong kind: the ring around it is neither all p\+ \(pSD, outside "
        r"NWell\) nor all n\+ \(no pSD, in NWell\) but of mixed kind; a p\+ substrate ring is "
        "needed", p[0]), p


@pytest.mark.parametrize("edit,says", [
    ("no pSD", "PolyRes body at (1.340, 6.500) um (0.500 x 10.000 um) is not an rppd (pSD does "
               "not cover all of it): no ring rule for it in this check"),
    ("nSD", "PolyRes body at (1.340, 6.500) um (0.500 x 10.000 um) is not an rppd (nSD over it): "
            "no ring rule for it in this check"),
    ("NWell", "rppd body at (1.340, 6.500) um (0.500 x 10.000 um) lies in NWell, partly or "
              "wholly: this check knows the rppd on the p substrate, tied by a p+ substrate ring"),
])
def test_body_of_no_rppd_fails(gds, tmp_path, edit, says):
    def change(ly):
        top = ly.top_cell()
        if edit == "no pSD":
            top.shapes(draw.layer(ly, "pSD")).clear()  # the resistor's own pSD, not the ring's
        else:
            draw.add(top, edit, top.bbox_per_layer(draw.layer(ly, "PolyRes")))
    p = rings.check_gds(edited(gds / "build" / "gds" / f"{RPPD}.gds", tmp_path / "x.gds", change))
    assert p == [f"{RPPD}: {says}"]


def test_uncontacted_ring_fails(gds, tmp_path):
    def uncontact(ly):
        (c,) = ring_cells(ly, "sub")
        c.shapes(draw.layer(ly, "Cont")).clear()
    p = rings.check_gds(edited(gds / "build" / "gds" / f"{NMOS}.gds", tmp_path / "x.gds", uncontact))
    assert len(p) == 1 and "not contacted" in p[0]


def device_in_ring(tmp_path, kind, ring_kind, extra, annular=False):
    """One device drawn without its ring, and a ring of `ring_kind` `extra` nm further out
    than GuardRing.around puts it; with `annular` the n-well ring's NWell is cut back to a
    band NWELL_TIE_ENC wide on each side of its Activ, so the inside is out of NWell."""
    dev = HvMos(kind, 1.0, 0.6)
    ly = draw.new_layout()
    top = ly.create_cell("odd")
    dev.draw_device(top)
    bb = dev.core_bbox().enlarged(extra, extra)
    GuardRing.around(ring_kind, bb).place(
        top, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))
    if annular:
        (c,) = ring_cells(ly, "nwell")
        li = draw.layer(ly, "NWell")
        hole = c.bbox_per_layer(draw.layer(ly, "Activ")).enlarged(-tech.RING_W, -tech.RING_W)
        band = kdb.Region(c.shapes(li)) - kdb.Region(hole.enlarged(-tech.NWELL_TIE_ENC,
                                                                   -tech.NWELL_TIE_ENC))
        c.shapes(li).clear()
        c.shapes(li).insert(band)
    ly.write(str(tmp_path / "odd.gds"))
    return rings.check_gds(tmp_path / "odd.gds")


@pytest.mark.parametrize("kind,ring_kind,says", [
    ("p", "sub", "PMOS gate at (0.640, 0.500) um (0.600 x 1.000 um, thick oxide): wrong kind: "
                 "a p+ substrate ring encloses it, an n+ n-well ring is needed"),
    ("n", "nwell", "NMOS gate at (0.640, 0.500) um (0.600 x 1.000 um, thick oxide): wrong kind: "
                   "an n+ n-well ring encloses it, a p+ substrate ring is needed"),
])
def test_wrong_kind_fails(tmp_path, kind, ring_kind, says):
    # 1 um further out, so that the PMOS's NWell (620 nm around its Activ) stays off the p+
    # ring, and the n-well ring's NWell a band that leaves the NMOS outside NWell
    assert device_in_ring(tmp_path, kind, ring_kind, 1000, annular=ring_kind == "nwell") == \
        [f"odd: {says}"]


def test_nmos_in_full_nwell_ring_fails(tmp_path):
    # the n-well ring's NWell fills its inside: the NMOS gate lies in NWell without pSD
    (p,) = device_in_ring(tmp_path, "n", "nwell", 0)
    assert p == ("odd: MOS gate at (0.640, 0.500) um lies in NWell without pSD over all of it: "
                 "not a PMOS (pSD, NWell) and not an NMOS (no pSD, no NWell)")


def test_ring_partly_in_nwell_fails(tmp_path):
    # at the usual clearance the PMOS's own NWell reaches over the p+ ring: neither kind
    (p,) = device_in_ring(tmp_path, "p", "sub", 0)
    assert "wrong kind: the ring around it is neither all p+" in p


def gate_in_ring(tmp_path, hole_w, hole_h, gx, gy):
    """An NMOS gate 600 x 1000 nm with its lower-left corner at (gx, gy) nm inside a p+ ring
    whose hole is (0, 0; hole_w, hole_h) nm."""
    ly = draw.new_layout()
    top = ly.create_cell("dist")
    GuardRing("sub", hole_w / 1000, hole_h / 1000).place(top, kdb.Trans())
    draw.box(top, "Activ", gx - 340, gy, gx + 940, gy + 1000)
    draw.box(top, "GatPoly", gx, gy - 180, gx + 600, gy + 1180)
    ly.write(str(tmp_path / "dist.gds"))
    return rings.check_gds(tmp_path / "dist.gds")


@pytest.mark.parametrize("dx,dy,ok", [
    (3000, 3000, True),    # 3.000 um on every side: at the limit
    (3005, 3005, False),   # 3.005 um on every side: just past it
    (2000, 3005, True),    # the least distance counts: x side nearer
    (3005, 2000, True),    # y side nearer
])
def test_gate_distance_limit(tmp_path, dx, dy, ok):
    p = gate_in_ring(tmp_path, 600 + 2 * dx, 1000 + 2 * dy, dx, dy)
    assert (p == []) is ok, p
    if not ok:
        assert p == ["dist: NMOS gate at (3.305, 3.505) um (0.600 x 1.000 um, thick oxide): too far: "
                     "the nearest closed p+ substrate ring has its inner edge 3.005 um from the gate "
                     "(limit 3.000 um)"]


@pytest.mark.parametrize("w,h,ok", [
    (40000, 40000, True),   # every point of the hole within 20.000 um of the ring
    (40005, 40005, False),  # 20.0025 um: just past LU.a/LU.b
    (40005, 40000, True),   # the shorter side counts, in both orders
    (40000, 40005, True),
])
def test_hole_side_limit(tmp_path, w, h, ok):
    p = gate_in_ring(tmp_path, w, h, 1000, 1000)
    assert (p == []) is ok, p
    if not ok:
        assert "hole too wide" in p[0] and "40.005 um (limit 40.000 um" in p[0]


def rppd_in_ring(tmp_path, hole_w, hole_h, x, y):
    """An rppd w = 0.5 um, l = 10 um, its body's lower-left corner at (x, y) nm, inside a p+
    ring whose hole is (0, 0; hole_w, hole_h) nm."""
    ly = draw.new_layout()
    top = ly.create_cell("res")
    dev = ly.create_cell("dev")
    Rppd(0.5, 10.0, 0).draw(dev)
    top.insert(kdb.CellInstArray(dev.cell_index(), kdb.Trans(x, y)))
    GuardRing("sub", hole_w / 1000, hole_h / 1000, tgo=False).place(top, kdb.Trans())
    ly.write(str(tmp_path / "res.gds"))
    return rings.check_gds(tmp_path / "res.gds")


@pytest.mark.parametrize("d,ok", [(3000, True), (3005, False)])  # at the limit, just past it
def test_body_distance_limit(tmp_path, d, ok):
    p = rppd_in_ring(tmp_path, 500 + 2 * d, 10000 + 2 * d, d, d)
    assert (p == []) is ok, p
    if not ok:
        assert p == ["res: rppd body at (3.255, 8.005) um (0.500 x 10.000 um): too far: the "
                     "nearest closed p+ substrate ring has its inner edge 3.005 um from the body "
                     "(limit 3.000 um)"]


@pytest.mark.parametrize("side,ok", [(40000, True), (40005, False)])
def test_body_hole_side_limit(tmp_path, side, ok):
    p = rppd_in_ring(tmp_path, side, side, 1000, 1000)
    assert (p == []) is ok, p
    if not ok:
        assert p == ["res: rppd body at (1.250, 6.000) um (0.500 x 10.000 um): hole too wide: the "
                     "p+ substrate ring around it has a hole whose shorter side is 40.005 um "
                     "(limit 40.000 um)"]


@pytest.mark.parametrize("layer,says", [
    ("NWell", "lies partly in NWell: neither NMOS nor PMOS"),
    ("pSD", "lies outside NWell with pSD over it: not an NMOS"),
])
def test_gate_of_no_kind_fails(tmp_path, layer, says):
    ly = draw.new_layout()
    top = ly.create_cell("half")
    GuardRing("sub", 3.0, 3.0).place(top, kdb.Trans())
    draw.box(top, "Activ", 660, 1000, 2340, 2000)
    draw.box(top, "GatPoly", 1000, 820, 2000, 2180)
    draw.box(top, layer, 1500, 500, 2500, 2500)  # over the gate's right half
    ly.write(str(tmp_path / "half.gds"))
    assert rings.check_gds(tmp_path / "half.gds") == [
        f"half: MOS gate at (1.500, 1.500) um {says}" + (
            "" if layer == "NWell" else " (no pSD, no NWell) and not a PMOS (pSD, NWell)")]


def test_bad_inputs_fail(gds, tmp_path, capsys):
    b = bad_gds(tmp_path, gds / "build" / "gds" / f"{NMOS}.gds")
    missing, garbled, cut, empty, blank = (b[k] for k in ("missing", "garbled", "cut", "empty", "blank"))
    assert rings.check_gds(missing) == [f"{missing}: missing: no such file"]
    assert "cannot be read: not a GDSII stream" in rings.check_gds(garbled)[0]
    assert "cannot be read" in rings.check_gds(cut)[0]
    assert rings.check_gds(b["zero"]) == [
        f"{b['zero']}: cannot be read: not a GDSII stream (first bytes none)"]
    assert rings.check_gds(empty) == [f"{empty}: no top cell"]
    assert rings.check_gds(blank) == [f"{blank}: top cell blank holds no shapes"]
    good = gds / "build" / "gds" / f"{NMOS}.gds"
    assert rings.main([str(good), str(missing)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("rings: FAIL: 1 problem in 2 GDS")
    res = gds / "build" / "gds" / f"{RPPD}.gds"
    assert rings.main([str(res), str(garbled)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == \
        "rings: FAIL: 1 problem in 2 GDS (0 MOS gates, 1 rppd body seen)"


def test_default_paths_missing_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)  # no build/gds here: every listed cell's GDS is missing
    assert rings.main([]) == 1


def test_bad_argument(capsys):
    assert rings.main(["--all"]) == 2
