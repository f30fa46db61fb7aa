"""The XOR input gate xorsw (cells/logic.py, cells/xor.py): its ports and devices, the logic of
its device table by a switch-level evaluation, its strips, and the drawn layout: the gates by
kind and size, the rings, the pins, the grid."""

from __future__ import annotations

import itertools

import klayout.db as kdb
import pytest

from cotmatchgen.cells.logic import FUNCTIONS, Gate, truth
from cotmatchgen.cells.strip import trail
from cotmatchgen.cells.xor import FUNCTION, NMOS_PATH, strip_devices, strips

from conftest import built, region

LISTED = dict(wn=0.5, ln=0.6, wp=0.5, lp=0.5)
NAME = "xorsw_n0p5x0p6_p0p5x0p5"
PORTS = ["A", "B", "SW3", "G", "VDD", "VSS"]


from switchlevel import evaluate


STATES = [dict(zip(("A", "B", "SW3"), bits)) for bits in itertools.product((0, 1), repeat=3)]


@pytest.mark.parametrize("values", STATES, ids=lambda v: "".join(f"{k}{v[k]}" for k in v))
def test_table_matches_truth(values):
    ins, out, devices = FUNCTIONS["xorsw"]
    got = evaluate(devices, ins, values)
    assert got[out] == truth("xorsw", values)
    # the inner stages too: N = NOT (A + B), X = A XOR B
    assert got["N"] == 1 - (values["A"] | values["B"])
    assert got["X"] == values["A"] ^ values["B"]


def test_evaluator_sees_a_wrong_table():
    """The same evaluation catches a table with one gate net wrong (MN3 on B for A)."""
    ins, out, devices = FUNCTIONS["xorsw"]
    bad = tuple((n, k, d, "B" if n == "MN3" else g, s) for n, k, d, g, s in devices)
    wrong = []
    for values in STATES:
        try:
            wrong.append(evaluate(bad, ins, values)[out] != truth("xorsw", values))
        except AssertionError:
            wrong.append(True)   # a short or a floating net
    assert any(wrong)


# ports, devices, strips

def test_ports_and_devices():
    g = Gate("xorsw", **LISTED)
    assert g.name == NAME
    assert g.ports == PORTS
    text = g.spice()
    assert text.splitlines()[0] == f".subckt {NAME} {' '.join(PORTS)}"
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(lines) == 14
    kinds = sorted(ln[5] for ln in lines)
    assert kinds == ["sg13_hv_nmos"] * 7 + ["sg13_hv_pmos"] * 7
    for ln in lines:
        size = "w=0.5u l=0.6u" if ln[5] == "sg13_hv_nmos" else "w=0.5u l=0.5u"
        assert " ".join(ln[6:8]) == size and ln[8:] == ["ng=1", "m=1"]
        assert ln[4] == ("VSS" if ln[5] == "sg13_hv_nmos" else "VDD")
    # the ring flag changes the name only
    bare = Gate("xorsw", **LISTED, ring=False)
    assert bare.name == NAME + "_noring"
    assert bare.spice().replace(bare.name, NAME) == text


def test_strips_follow_the_table():
    (cols_n, gates_n), ((cols_a, gates_a), (cols_b, gates_b)) = strips(FUNCTIONS["xorsw"][2])
    assert cols_n == ["G", "N2", "VSS", "N", "VSS", "N1", "X", "VSS"]
    assert gates_n == ["SW3", "X", "A", "B", "B", "A", "N"]
    assert (cols_a, gates_a) == (["VDD", "G", "VDD", "P1", "N"], ["SW3", "X", "A", "B"])
    assert (cols_b, gates_b) == (["P2", "VDD", "P2", "X"], ["B", "A", "N"])
    assert gates_a + gates_b == gates_n  # one gate order in both rows
    assert strip_devices(Gate("xorsw", **LISTED)) == [("n", 500, 600, 7), ("p", 500, 500, 4),
                                                      ("p", 500, 500, 3)]


def test_trail_refuses_a_broken_path():
    devices = FUNCTIONS["xorsw"][2]
    with pytest.raises(ValueError, match="does not continue"):
        trail(devices, NMOS_PATH[0], ("MN6", "MN1"), FUNCTION)   # N2 to MN1 (N, VSS): no
    with pytest.raises(ValueError, match="not in the device table"):
        trail(devices, "G", ("MN9",), FUNCTION)


@pytest.mark.parametrize("kw, word", [
    (dict(wn=0.2, ln=0.45), "l"),          # below the NMOS rating (and the finger width)
    (dict(wn=0.2), "w"),                   # a finger narrower than one contact row
    (dict(lp=0.45), "l"),                  # below the PMOS rating
    (dict(ln=0.603), "l"),                 # off the 5 nm grid
    (dict(ring="yes"), "ring"),
])
def test_bad_size_refused(kw, word):
    with pytest.raises(ValueError, match=word):
        Gate("xorsw", **{**LISTED, **kw})


# the drawn layout

def gates_by_kind(cell: kdb.Cell) -> dict[str, list[kdb.Box]]:
    g = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    nw = region(cell, "NWell")
    out: dict[str, list[kdb.Box]] = {"n": [], "p": []}
    for poly in g.each():
        r = kdb.Region(poly)
        if (r - nw).is_empty():
            out["p"].append(poly.bbox())
        else:
            assert (r & nw).is_empty(), f"gate {poly.bbox()} partly in NWell"
            out["n"].append(poly.bbox())
    return out


@pytest.mark.parametrize("ring", [True, False])
def test_fourteen_gates_of_their_size(ring):
    _, cell = built(Gate("xorsw", **LISTED, ring=ring))
    g = gates_by_kind(cell)
    assert len(g["n"]) == 7 and len(g["p"]) == 7
    assert all((b.width(), b.height()) == (600, 500) for b in g["n"])
    assert all((b.width(), b.height()) == (500, 500) for b in g["p"])
    # PMOS under pSD, NMOS outside it
    psd = region(cell, "pSD")
    assert all((kdb.Region(b) - psd).is_empty() for b in g["p"])
    assert all((kdb.Region(b) & psd).is_empty() for b in g["n"])


def activ_holes(cell: kdb.Cell) -> tuple[int, int]:
    """(Activ polygons, of them with a hole: rings)."""
    polys = list(region(cell, "Activ").merged().each())
    return len(polys), sum(1 for p in polys if p.holes() > 0)


def test_rings_with_and_without():
    _, cell = built(Gate("xorsw", **LISTED))
    assert activ_holes(cell) == (5, 2)   # three strips, the n-well ring and the substrate ring
    _, bare = built(Gate("xorsw", **LISTED, ring=False))
    assert activ_holes(bare) == (3, 0)   # the three strips, no ring
    assert region(bare, "pSD").merged().count() == 1   # the PMOS strips' implant only


def pins(cell: kdb.Cell) -> dict[str, tuple[str, kdb.Box]]:
    ly = cell.layout()
    out = {}
    for metal in ("Metal1", "Metal2"):
        boxes = [s.bbox() for s in cell.shapes(ly.layer(*_ld(metal + ".pin"))).each()]
        for s in cell.shapes(ly.layer(*_ld(metal + ".text"))).each():
            p = s.text.trans.disp.to_p()
            [b] = [b for b in boxes if b.contains(p)]
            out[s.text.string] = (metal, b)
    return out


def _ld(name: str) -> tuple[int, int]:
    from cotmatchgen import tech
    return tech.LAYERS[name]


@pytest.mark.parametrize("ring", [True, False])
def test_ports_on_metal_and_inputs_at_the_edge(ring):
    _, cell = built(Gate("xorsw", **LISTED, ring=ring))
    p = pins(cell)
    assert sorted(p) == sorted(PORTS)
    bb = cell.bbox()
    assert bb.left == 0 and bb.bottom == 0
    for name in ("A", "B", "SW3"):
        metal, b = p[name]
        assert metal in ("Metal1", "Metal2")
        assert b.left == bb.left or b.right == bb.right, name
    assert p["G"][0] == "Metal1"


def test_grid_and_area():
    for ring, most in ((True, 101.0), (False, 45.0)):
        ly, cell = built(Gate("xorsw", **LISTED, ring=ring))
        for li in ly.layer_indexes():
            for poly in kdb.Region(cell.begin_shapes_rec(li)).each():
                assert all(pt.x % 5 == 0 and pt.y % 5 == 0 for pt in poly.each_point_hull())
        bb = cell.bbox()
        assert bb.width() * bb.height() / 1e6 <= most, (ring, bb)


def test_lef_has_every_port():
    text = Gate("xorsw", **LISTED).lef()
    for port in PORTS:
        assert f"    PIN {port}\n" in text
    assert f"MACRO {NAME}" in text
