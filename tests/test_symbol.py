"""The symbol netlist and pin table of cotmatch8 (cotmatchgen/views/symbol.py): the ports in the
schematic's order, each with a direction; the controls' levels per phase against the timing
table of the architecture, Section 2 (its levels written out below); a pin table out of order fails."""

from __future__ import annotations

import pytest

from cotmatchgen.cells.detector import Detector
from cotmatchgen.views import symbol


def test_subckt_line_is_the_schematics():
    text = symbol.symbol_netlist()
    sub = [ln for ln in text.split("\n") if ln.startswith(".subckt")]
    assert sub == [".subckt cotmatch8 " + " ".join(Detector().ports)]
    assert ".ends cotmatch8" in text
    assert not [ln for ln in text.split("\n") if ln[:1] in ("X", "M", "C", "R")]   # no devices


def test_every_pin_has_a_direction_and_a_comment_line():
    ps = symbol.pins(8)
    assert len(ps) == 26
    assert {p.direction for p in ps} == {"input", "output", "supply", "ground"}
    assert [p.name for p in ps if p.direction == "output"] == ["OUT"]
    text = symbol.symbol_netlist()
    for p in ps:
        assert any(ln.startswith(f"* {p.name} ") and p.direction in ln for ln in text.split("\n"))


@pytest.mark.parametrize("name,levels", [
    # the architecture's phase table (idle, auto-zero, hold, bias, compare, ramp, restore), read
    # at each phase's end; restore ends with every control back at its idle level
    ("SW1", "H H L L L L H"), ("SW2B", "H H H L L L H"), ("SW3", "L L L L H H L"),
    ("SW4B", "H H H H H L H"), ("CK", "L H L L H H L"), ("CKB", "H L H H L L H")])
def test_control_levels_per_phase(name, levels):
    assert symbol.phase_levels(name) == levels


def test_a_pin_table_out_of_order_fails(monkeypatch):
    real = symbol.pins
    monkeypatch.setattr(symbol, "pins", lambda m=8: list(reversed(real(m))))
    with pytest.raises(ValueError, match="port order"):
        symbol.symbol_netlist()


def test_bad_width_fails():
    with pytest.raises(ValueError):
        symbol.pins(0)
