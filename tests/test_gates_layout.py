"""The drawn static gates (cells/gates.py) and the output stage (cells/outstage.py): each GDS is
built and its rings pass the ring check, the gates are of their kind and size, the output
stage's netlist is the detector's output-stage lines, and bad sizes raise."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from conftest import built, region
from cotmatchgen.cells.detector import Detector
from cotmatchgen.cells.logic import FUNCTIONS, Gate
from cotmatchgen.cells.outstage import OutputStage
from cotmatchgen.checks.rings import check_gds

DET = Detector()
GATES = [*DET.gates().values(), Gate("nand2"), DET.dec, DET.delay]
# sizes far from the listed ones: long NMOS under short PMOS and the reverse (jogs both ways)
ODD = [Gate("aoi31", wn=0.3, ln=10.0, wp=10.0, lp=0.5), Gate("aoi31", wn=10.0, ln=0.6, wp=0.3, lp=10.0),
       Gate("nor2", wn=0.305, ln=0.605, wp=0.5, lp=0.905)]


def rings_pass(prim, tmp_path) -> None:
    ly, cell = built(prim)
    path = tmp_path / f"{cell.name}.gds"
    ly.write(str(path))
    assert check_gds(path) == []


def channels(cell: kdb.Cell) -> dict[str, list[kdb.Box]]:
    """The MOS gates (GatPoly AND Activ) by kind: in NWell a PMOS, else an NMOS."""
    nw = region(cell, "NWell")
    out: dict[str, list[kdb.Box]] = {"n": [], "p": []}
    for poly in (region(cell, "GatPoly") & region(cell, "Activ")).merged().each():
        out["p" if (kdb.Region(poly) - nw).is_empty() else "n"].append(poly.bbox())
    return out


@pytest.mark.parametrize("gate", GATES + ODD, ids=lambda g: g.name)
def test_gate_built_rings_pass_devices_of_their_size(gate, tmp_path):
    rings_pass(gate, tmp_path)
    _, cell = built(gate)
    ch = channels(cell)
    kinds = [d[1] for d in FUNCTIONS[gate.function][2]]
    for k, w, l in (("n", gate.wn, gate.ln), ("p", gate.wp, gate.lp)):
        assert len(ch[k]) == kinds.count(k)
        assert {(b.width(), b.height()) for b in ch[k]} == {(round(l * 1000), round(w * 1000))}
    assert (cell.bbox().left, cell.bbox().bottom) == (0, 0)


@pytest.mark.parametrize("gate", GATES, ids=lambda g: g.name)
def test_gate_without_rings(gate):
    _, cell = built(Gate(gate.function, gate.wn, gate.ln, gate.wp, gate.lp, ring=False))
    polys = list(region(cell, "Activ").merged().each())
    assert len(polys) == 2 and all(p.holes() == 0 for p in polys)   # the two strips only


def test_output_stage_netlist_is_the_detectors():
    lines = DET.spice_body()
    stage = lines[next(i for i, ln in enumerate(lines) if ln.startswith("* output stage")) + 1:]
    assert OutputStage.of(DET).spice_body() == stage
    assert OutputStage() == OutputStage.of(DET)
    assert OutputStage().ports == ["NOUT", "SW3", "CK", "SW1", "OUT", "QD", "VDD", "VSS"]
    # a resize of the detector flows through
    big = Detector(dec=Gate("inv", wn=3.0, ln=0.6, wp=0.3, lp=3.0))
    lines = big.spice_body()
    stage = lines[next(i for i, ln in enumerate(lines) if ln.startswith("* output stage")) + 1:]
    assert OutputStage.of(big).spice_body() == stage
    assert "XDEC NOUT DEC VDD VSS inv_n3x0p6_p0p3x3" in stage


def test_output_stage_built_rings_pass(tmp_path):
    rings_pass(OutputStage(), tmp_path)
    _, cell = built(OutputStage())
    ch = channels(cell)
    assert (len(ch["n"]), len(ch["p"])) == (12, 12)


@pytest.mark.parametrize("kw, word", [
    (dict(ln=0.45), "l"),          # below the NMOS rating
    (dict(lp=0.45), "l"),          # below the PMOS rating
    (dict(wn=0.25), "w"),          # a finger narrower than one contact row
    (dict(wp=10.5), "w"),          # wider than a finger may be
    (dict(ln=0.603), "l"),         # off the 5 nm grid
])
def test_bad_size_raises(kw, word):
    for f in ("inv", "nand2", "nor2", "aoi31"):
        with pytest.raises(ValueError, match=word):
            Gate(f, **kw)


def test_output_stage_refuses_wrong_gates():
    with pytest.raises(ValueError, match="dec"):
        OutputStage(dec=Gate("nor2"))
    with pytest.raises(ValueError, match="no rings"):
        OutputStage(inv=Gate("inv", ring=False))
