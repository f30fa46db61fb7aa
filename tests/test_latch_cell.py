"""StrobedLatch (cells/latch.py) and MatchedPair's AABB pattern: ports, netlist, validation and
the balance of the two regenerating drains."""

from __future__ import annotations

import pytest

from cotmatchgen.cells.latch import PORTS, StrobedLatch
from cotmatchgen.cells.logic import Gate
from cotmatchgen.primitives.pair import MatchedPair


def test_ports_in_the_fixed_order():
    assert StrobedLatch().ports == ["VDD", "VSS", "INP", "INN", "STROBE", "Q", "QB"] == PORTS


def test_name_encodes_the_sizes():
    a, b = StrobedLatch(), StrobedLatch(w_in=8.0)
    assert a.name != b.name and "in8x1f4" in b.name
    assert StrobedLatch(l_tail=1.0).name != a.name


def test_netlist_connections():
    lines = {ln.split()[0]: ln.split() for ln in StrobedLatch().spice_body()}
    # input pair: A gate INP drain XA, B gate INN drain XB, source TAIL
    assert lines["XPIN"][1:6] == ["XA", "XB", "INP", "INN", "TAIL"]
    # cross-coupled: A drain XA gate XB, B drain XB gate XA
    assert lines["XNX"][1:6] == ["XA", "XB", "XB", "XA", "VSS"]
    assert lines["XRST"][1:6] == ["XA", "XB", "STB", "STB", "VSS"]
    # Q buffers XB (the INN side, which wins when INP > INN), QB buffers XA
    assert lines["XB1B"][1:3] == ["XB", "YB"] and lines["XB2B"][1:3] == ["YB", "Q"]
    assert lines["XB1A"][1:3] == ["XA", "YA"] and lines["XB2A"][1:3] == ["YA", "QB"]


def test_bad_parameters_raise():
    with pytest.raises(ValueError, match="f_in"):
        StrobedLatch(f_in=2)
    with pytest.raises(ValueError, match="f_x"):
        StrobedLatch(f_x=6)
    with pytest.raises(ValueError, match="l"):
        StrobedLatch(l_x=0.45)           # NMOS below the 0.6 um rating
    with pytest.raises(ValueError, match="buf1"):
        StrobedLatch(buf1=Gate("nand2"))
    with pytest.raises(ValueError, match="rings"):
        StrobedLatch(sinv=Gate("inv", ring=False))
    with pytest.raises(ValueError, match="kit"):
        StrobedLatch(kit="nokit")


def test_aabb_drains_balanced_and_dummies_on_the_source():
    for f in (4, 8):
        p = MatchedPair("p", 4.0, 1.0, fingers=f, pattern="AABB")
        cols = p.col_nets()
        assert cols.count("DA") == cols.count("DB") == f // 2
        gates = p.gate_nets()
        assert gates.count("GA") == gates.count("GB") == f
        # common centroid: the gates of A and of B share their mean position
        ia = [i for i, g in enumerate(gates) if g == "GA"]
        ib = [i for i, g in enumerate(gates) if g == "GB"]
        assert sum(ia) / len(ia) == sum(ib) / len(ib)
        # dummies between two source columns
        assert cols[0] == cols[1] == cols[-1] == cols[-2] == "S"
        body = [ln for ln in p.spice_body() if ln.startswith("XMD")]
        assert all(ln.split()[1] == "S" and ln.split()[3] == "S" for ln in body)
    with pytest.raises(ValueError, match="multiple of 4"):
        MatchedPair("p", 4.0, 1.0, fingers=6, pattern="AABB")
