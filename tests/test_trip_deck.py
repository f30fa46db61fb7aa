"""The trip bench's deck (benches/cnci_trip.sp, written by decks.trip_deck): the detector's own
DEC sizes on NOUT, clock on and SW1 off, every figure printed, no model or cell copy; a gate
that is not an inverter is refused."""

from __future__ import annotations

import pytest

from cotmatchgen.benches.decks import trip_deck
from cotmatchgen.cells.detector import Detector
from cotmatchgen.cells.logic import Gate


def test_deck_follows_the_detector_dec():
    dec = Detector().dec
    deck = trip_deck(dec)
    n, p = dec.device("n"), dec.device("p")
    assert f"XMNDEC DEC NOUT VSS VSS sg13_hv_nmos w={n.w_nm / 1000:g}u l={n.l_nm / 1000:g}u" in deck
    assert f"XMPDEC DEC NOUT VDD VDD sg13_hv_pmos w={p.w_nm / 1000:g}u l={p.l_nm / 1000:g}u" in deck
    other = trip_deck(Gate("inv", wn=1.0, ln=0.6, wp=0.7, lp=0.5))
    assert "w=1u l=0.6u" in other and "w=0.7u l=0.5u" in other


def test_deck_controls_and_figures():
    deck = trip_deck(Detector().dec)
    lines = deck.splitlines()
    assert "VSW1   SW1  VSS  0" in lines          # SW1 off
    assert "VCK    CK   VSS  {vdd}" in lines      # clock on
    assert "VCKB   CKB  VSS  0" in lines
    assert "Xdut VDD VSS VDDI GF NOUT SW1 CK CKB cnci" in lines
    assert "set num_threads=1" in lines
    for fig in ("v_inv_dc", "v_trip_dc", "v_set_dc", "offset_dc_mv"):
        assert fig in lines[-4 - 1] or any(l.startswith("print") and fig in l for l in lines)
    assert not any(l.lower().startswith((".lib", ".include", ".subckt")) for l in lines)


def test_a_gate_that_is_not_an_inverter_is_refused():
    with pytest.raises(ValueError, match="not an inverter"):
        trip_deck(Gate("nor2"))
