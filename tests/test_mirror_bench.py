"""The mirror bench deck, read as text (no simulation here; signoff runs it): a title line first,
the detector's mirror cell instanced by name with its ports in the order of the cell's .subckt,
the four figures printed, RB on VSS, OUT swept from 0 V to 1.50 V, and no models or cell copied
into the deck."""

from __future__ import annotations

import re
from pathlib import Path

from cotmatchgen.primitives.mirror import CurrentMirror, default_rref

DECK = Path(__file__).resolve().parents[1] / "benches" / "mirror.sp"
CELL = CurrentMirror(ratio=20, ring=True, rref=default_rref())
NAME = "mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring"
FIGURES = ["i_ramp_ua", "i_lin_pct", "i_ref_ua", "i_ratio"]
V_INV = 1.5   # V, the CNCI's V_INV at tt, 27 C (docs/cnci.md, Results), the top of the sweep


def lines() -> list[str]:
    return DECK.read_text().splitlines()


def cards() -> list[str]:
    """The lines after the title that are neither blank nor comments."""
    return [ln.strip() for ln in lines()[1:] if ln.strip() and not ln.lstrip().startswith("*")]


def control() -> list[str]:
    """The lines of the .control block, without comments."""
    body = cards()
    start = [i for i, ln in enumerate(body) if ln.lower() == ".control"]
    end = [i for i, ln in enumerate(body) if ln.lower() == ".endc"]
    assert len(start) == 1 and len(end) == 1 and start[0] < end[0], "one .control ... .endc block"
    return body[start[0] + 1:end[0]]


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
    first = lines()[0]
    assert first.strip(), "the first line is the title and must not be blank"
    assert first[0] not in ".*+", f"the first line is a card or a comment, not a title: {first!r}"
    assert first.split()[-1] != NAME, "the first line is the instance, not a title"


def test_instances_the_cell_with_ports_in_subckt_order():
    inst = [ln.split() for ln in cards() if ln[0] in "xX" and ln.split()[-1] == NAME]
    assert len(inst) == 1, f"one instance of {NAME}, found {len(inst)}"
    assert inst[0][0] == "Xdut"
    assert inst[0][1:-1] == subckt_ports()


def test_prints_every_figure():
    printed = set()
    for ln in control():
        words = ln.split()
        if words[0].lower() == "print":
            printed.update(words[1:])
        elif words[0].lower() == "meas" and len(words) > 2:
            printed.add(words[2])
        elif words[0].lower() == "echo":
            printed.update(re.findall(r"(\w+)\s*=", ln))
    missing = [name for name in FIGURES if name not in printed]
    assert not missing, f"figures not printed: {missing}"


def test_no_models_and_no_cell_copy():
    for ln in cards():
        word = ln.split()[0].lower()
        assert word not in (".lib", ".include", ".inc"), f"the deck includes a file: {ln}"
        assert not (word == ".subckt" and ln.split()[1] == NAME), "the deck copies the cell"


def test_supplies_reference_on_and_sweep():
    body = cards()
    assert any(re.fullmatch(r"VDD\s+VDD\s+0\s+\{vdd\}", ln) for ln in body), "VDD is fed from {vdd}"
    # the reference branch on: RB to VSS through a 0 V source (the switch SW4B is the level above's)
    assert any(re.fullmatch(r"VRB\s+RB\s+VSS\s+0", ln) for ln in body), "RB is tied to VSS"
    assert any(re.fullmatch(r"VOUT\s+OUT\s+VSS\s+dc\s+0", ln) for ln in body), "OUT is forced"
    sweeps = [ln.split() for ln in control() if ln.split()[0].lower() == "dc"]
    assert len(sweeps) == 1, "one DC sweep"
    src, start, stop = sweeps[0][1:4]
    assert src.lower() == "vout" and float(start) == 0.0 and float(stop) == V_INV
