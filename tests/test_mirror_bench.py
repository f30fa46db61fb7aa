"""The mirror bench deck, read as text (no simulation here; signoff runs it): a title line first,
the detector's mirror cell instanced by name with its ports in the order of the cell's .subckt,
the four figures printed, RB on VSS, OUT swept from 0 V to 1.50 V, and no models or cell copied
into the deck."""

from __future__ import annotations

import re

from deck import Deck
from cotmatchgen.primitives.mirror import CurrentMirror, default_rref

CELL = CurrentMirror(ratio=20, ring=True, rref=default_rref())
NAME = "mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring"
FIGURES = ["i_ramp_ua", "i_lin_pct", "i_ref_ua", "i_ratio"]
V_INV = 1.5   # V, the CNCI's V_INV at tt, 27 C (docs/cnci.md, Results), the top of the sweep


D = Deck("mirror.sp")


def subckt_ports() -> list[str]:
    """The ports of the cell's .subckt line, as the primitive writes its schematic."""
    heads = [ln.split() for ln in CELL.spice().splitlines()
             if ln.lower().startswith(".subckt")]
    assert len(heads) == 1, "one .subckt in the cell's schematic"
    assert heads[0][1] == NAME
    return heads[0][2:]


def test_cell_name_and_ports():
    assert CELL.name == NAME
    assert subckt_ports() == ["VDD", "OUT", "REF", "RB", "VSS"]


def test_title_line_first():
    first = D.title()
    assert first.split()[-1] != NAME, "the first line is the instance, not a title"


def test_instances_the_cell_with_ports_in_subckt_order():
    inst = D.instances(NAME)
    assert len(inst) == 1, f"one instance of {NAME}, found {len(inst)}"
    assert inst[0][0] == "Xdut"
    assert inst[0][1:-1] == subckt_ports()


def test_prints_every_figure():
    missing = [name for name in FIGURES if name not in D.printed()]
    assert not missing, f"figures not printed: {missing}"


def test_no_models_and_no_cell_copy():
    assert D.copies(NAME) == []


def test_supplies_reference_on_and_sweep():
    body = D.cards()
    assert any(re.fullmatch(r"VDD\s+VDD\s+0\s+\{vdd\}", ln) for ln in body), "VDD is fed from {vdd}"
    # the reference branch on: RB to VSS through a 0 V source (the switch SW4B is the level above's)
    assert any(re.fullmatch(r"VRB\s+RB\s+VSS\s+0", ln) for ln in body), "RB is tied to VSS"
    assert any(re.fullmatch(r"VOUT\s+OUT\s+VSS\s+dc\s+0", ln) for ln in body), "OUT is forced"
    sweeps = [ln.split() for ln in D.control() if ln.split()[0].lower() == "dc"]
    assert len(sweeps) == 1, "one DC sweep"
    src, start, stop = sweeps[0][1:4]
    assert src.lower() == "vout" and float(start) == 0.0 and float(stop) == V_INV
