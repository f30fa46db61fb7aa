"""The LEF writer: a built cell's macro, and the garbled cells it must refuse."""

from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from conftest import built
from cotmatchgen import draw
from cotmatchgen.catalog import listed
from cotmatchgen.views.lef import lef_macro


@pytest.mark.parametrize("prim", listed(), ids=lambda p: p.name)
def test_macro_size_and_pins(prim):
    ly, cell = built(prim)
    text = lef_macro(cell, prim.ports)
    bb = cell.bbox()
    assert f"MACRO {prim.name}\n" in text
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size[1]), float(size[2])) == (bb.width() / 1000, bb.height() / 1000)
    pins = re.findall(r"^    PIN (\S+)$", text, re.M)
    assert pins == prim.ports


def _cell(name="t"):
    ly = draw.new_layout()
    return ly, ly.create_cell(name)


def _with_pin(c, net="A", box=(0, 0, 1000, 200)):
    """A Metal1 box with its pin shape and label; `net` None leaves the label out."""
    b = draw.box(c, "Metal1", *box)
    if net is None:
        draw.add(c, "Metal1.pin", b)
    else:
        draw.pin(c, "Metal1", net, b)
    return b


def test_pin_without_label_raises():
    ly, c = _cell()
    _with_pin(c, None)
    with pytest.raises(ValueError, match="labels"):
        lef_macro(c, ["A"])


def test_pin_with_two_labels_raises():
    ly, c = _cell()
    _with_pin(c, "A")
    c.shapes(draw.layer(ly, "Metal1.text")).insert(kdb.Text("B", kdb.Trans(100, 100)))
    with pytest.raises(ValueError, match="labels"):
        lef_macro(c, ["A", "B"])


def test_lower_left_off_origin_raises():
    ly, c = _cell()
    _with_pin(c, "A", (100, 100, 1100, 300))
    with pytest.raises(ValueError, match="origin"):
        lef_macro(c, ["A"])


def test_empty_cell_raises():
    ly, c = _cell()
    with pytest.raises(ValueError, match="empty"):
        lef_macro(c, [])


def test_port_without_pin_raises():
    ly, c = _cell()
    _with_pin(c, "A")
    with pytest.raises(ValueError, match="'B'"):
        lef_macro(c, ["A", "B"])


def test_hand_cell_reads_back():
    ly, c = _cell()
    _with_pin(c, "A")
    _with_pin(c, "VSS", (0, 1000, 1000, 1200))
    text = lef_macro(c, ["A", "VSS"])
    assert "SIZE 1.000 BY 1.200 ;" in text
    assert "RECT 0.000 1.000 1.000 1.200 ;" in text
    assert "USE GROUND ;" in text


def test_directions_are_written_and_the_rest_is_inout():
    """A direction given for a port is written; a port left out is INOUT."""
    ly, c = _cell()
    _with_pin(c, "A")
    _with_pin(c, "Y", (0, 1000, 1000, 1200))
    _with_pin(c, "Z", (0, 2000, 1000, 2200))
    text = lef_macro(c, ["A", "Y", "Z"], {"A": "INPUT", "Y": "OUTPUT"})
    got = dict(re.findall(r"PIN (\S+)\n        DIRECTION (\S+) ;", text))
    assert got == {"A": "INPUT", "Y": "OUTPUT", "Z": "INOUT"}


@pytest.mark.parametrize("directions", [{"A": "IN"}, {"A": "input"}, {"B": "INPUT"}],
                         ids=["not-lef", "lower-case", "no-such-port"])
def test_bad_direction_raises(directions):
    """A direction outside INPUT, OUTPUT, INOUT, or one for a name that is no port, raises."""
    ly, c = _cell()
    _with_pin(c, "A")
    with pytest.raises(ValueError, match="directions"):
        lef_macro(c, ["A"], directions)
