"""The cnci bench deck, read as text (no simulation here; signoff runs it): a title line first,
the cell instanced by name with its ports in the fixed order, every figure printed, and no
models or cell copied into the deck."""

from __future__ import annotations

import re

from deck import Deck

ORDER = ["VDD", "VSS", "VDDI", "GF", "NOUT", "SW1", "CK", "CKB"]
FIGURES = ["v_inv", "i_scc_ua", "t_az_ns", "dv_sw1_mv", "dv_ck_mv", "v_inv_dc", "v_inv_err_mv"]


D = Deck("cnci.sp")


def test_title_line_first():
    first = D.title()
    assert not first.split()[-1].lower() == "cnci", "the first line is the instance, not a title"


def test_instances_cnci_with_ports_in_order():
    inst = D.instances("cnci")
    assert len(inst) == 1, f"one instance of cnci, found {len(inst)}"
    assert inst[0][0] == "Xdut"
    assert inst[0][1:-1] == ORDER


def test_prints_every_figure():
    missing = [name for name in FIGURES if name not in D.printed()]
    assert not missing, f"figures not printed: {missing}"


def test_no_models_and_no_cell_copy():
    assert D.copies("cnci") == []


def test_fed_from_vdd_with_the_bench_capacitor():
    body = D.cards()
    assert any(re.fullmatch(r"VDD\s+VDD\s+0\s+\{vdd\}", ln) for ln in body), "VDD is fed from {vdd}"
    # nine 16 fF inputs and C_P = 144 fF (architecture, section 2): 288 fF
    assert any(re.fullmatch(r"CGF\s+GF\s+VSS\s+%df" % (9 * 16 + 144), ln) for ln in body)
