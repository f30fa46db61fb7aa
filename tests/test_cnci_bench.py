"""The cnci bench deck, read as text (no simulation here; signoff runs it): a title line first,
the cell instanced by name with its ports in the fixed order, every figure printed, and no
models or cell copied into the deck."""

from __future__ import annotations

import re
from pathlib import Path

DECK = Path(__file__).resolve().parents[1] / "benches" / "cnci.sp"
ORDER = ["VDD", "VSS", "VDDI", "GF", "NOUT", "SW1", "CK", "CKB"]
FIGURES = ["v_inv", "i_scc_ua", "t_az_ns", "dv_sw1_mv", "dv_ck_mv", "v_inv_dc", "v_inv_err_mv"]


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


def test_title_line_first():
    first = lines()[0]
    assert first.strip(), "the first line is the title and must not be blank"
    assert first[0] not in ".*+", f"the first line is a card or a comment, not a title: {first!r}"
    assert not first.split()[-1].lower() == "cnci", "the first line is the instance, not a title"


def test_instances_cnci_with_ports_in_order():
    inst = [ln.split() for ln in cards() if ln[0] in "xX" and ln.split()[-1] == "cnci"]
    assert len(inst) == 1, f"one instance of cnci, found {len(inst)}"
    assert inst[0][0] == "Xdut"
    assert inst[0][1:-1] == ORDER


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
        assert not (word == ".subckt" and ln.split()[1].lower() == "cnci"), "the deck copies the cell"


def test_fed_from_vdd_with_the_bench_capacitor():
    body = cards()
    assert any(re.fullmatch(r"VDD\s+VDD\s+0\s+\{vdd\}", ln) for ln in body), "VDD is fed from {vdd}"
    # nine 16 fF inputs and C_P = 144 fF (architecture, section 2): 288 fF
    assert any(re.fullmatch(r"CGF\s+GF\s+VSS\s+%df" % (9 * 16 + 144), ln) for ln in body)
