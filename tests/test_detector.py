"""The detector's schematic (cotmatchgen/cells/detector.py, cell cotmatch8) and its gates
(cotmatchgen/cells/logic.py): port order, blocks and their nets, the device ratings, and the
logic of the gates and of the output stage checked at switch level against logic.truth()."""

from __future__ import annotations

import itertools
import re

import pytest

from cotmatchgen.cells.detector import Detector, ports_for
from cotmatchgen.cells.logic import FUNCTIONS, Gate, truth
from cotmatchgen.primitives.mos import HvMos
from cotmatchgen.primitives.switch import MosSwitch

from switchlevel import evaluate


def subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    out = {}
    for m in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        out[m[1]] = (m[2].split(), [ln for ln in m[3].splitlines() if ln and not ln.startswith("*")])
    return out


def test_ports_in_the_fixed_order():
    det = Detector()
    assert det.name == "cotmatch8"
    want = (["VDD", "VSS", "VDDI"] + [f"A{i}" for i in range(1, 9)] + [f"B{i}" for i in range(1, 9)]
            + ["SW1", "SW2B", "SW3", "SW4B", "CK", "CKB", "OUT"])
    assert det.ports == want == ports_for(8)
    subs = subckts(det.spice())
    assert subs["cotmatch8"][0] == want


def test_every_subcircuit_is_defined_once_and_used():
    text = Detector().spice()
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    subs = subckts(text)
    for name, (_, body) in subs.items():
        for ln in body:
            w = ln.split()
            model = [x for x in w[1:] if "=" not in x][-1]
            assert model in subs or model in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"), ln


def test_blocks_and_nets():
    det = Detector()
    body = subckts(det.spice())["cotmatch8"][1]
    inst = {ln.split()[0]: ln.split()[1:] for ln in body}
    assert inst["XCNCI"][:8] == ["VDD", "VSS", "VDDI", "GF", "NOUT", "SW1", "CKG", "CKBG"]
    assert inst["XCAP"][:11] == ["GF"] + [f"G{i}" for i in range(9)] + ["VSS"]
    for i in range(1, 9):
        assert inst[f"XXOR{i}"][:6] == [f"A{i}", f"B{i}", "SW3", f"G{i}", "VDD", "VSS"]
    # G0 to GF through the transmission gate (A side, with the dummies, on GF)
    assert inst["XSWG0"][:4] == ["GF", "G0", "SW2B", "SW2"]
    assert inst["XMPG0"][:4] == ["G0", "SW2BD", "VDD", "VDD"]
    # the ramp: MPSW4b from the mirror's output into GF, the reference switch on RB
    assert inst["XMPSW4b"][:4] == ["GF", "RAMPB", "MOUT", "VDD"]
    assert inst["XMNREF"][:4] == ["RB", "RAMP", "VSS", "VSS"]
    # clock gate and ramp stop from the latch's delayed copy QD
    assert inst["XNORCK"][:3] == ["CKB", "QD", "CKG"]
    assert inst["XNANDCK"][:3] == ["CK", "QN", "CKBG"]  # MPCKb off one gate before MNCK
    assert inst["XNORRAMP"][:3] == ["SW4B", "QD", "RAMP"]
    # latch: set by DEC . SW3 . CKD, reset by SW1
    assert inst["XSET"][:5] == ["DEC", "SW3", "CKD", "Q", "QB"]
    assert inst["XRST"][:3] == ["SW1", "QB", "Q"]
    assert inst["XBUF2"][:2] == ["QN", "OUT"]


def test_every_device_at_its_rating():
    for ln in Detector().spice().splitlines():
        m = re.match(r"^X\S+ .* (sg13_hv_[np]mos) w=(\S+)u l=(\S+)u", ln)
        if m:
            lmin = 0.6 if m[1] == "sg13_hv_nmos" else 0.5
            assert float(m[3]) >= lmin, ln


@pytest.mark.parametrize("kw", [
    dict(m=4), dict(m=9), dict(m=16), dict(m=True), dict(xor=Gate("inv")), dict(dec=Gate("nor2")),
    dict(g0_switch=MosSwitch("n", 1.0, 0.6)), dict(ramp_switch=HvMos("n", 1.0, 0.6)),
    dict(ref_switch=HvMos("p", 1.0, 0.5)), dict(kit="nokit"),
])
def test_bad_parameters_raise(kw):
    with pytest.raises(ValueError):
        Detector(**kw)


def test_gate_refuses_short_channels_and_unknown_functions():
    with pytest.raises(ValueError):
        Gate("inv", ln=0.45)
    with pytest.raises(ValueError):
        Gate("inv", lp=0.45)
    with pytest.raises(ValueError):
        Gate("xnor9")
    with pytest.raises(ValueError):
        truth("nand2", {"A": 1})


@pytest.mark.parametrize("function", sorted(FUNCTIONS))
def test_gate_networks_match_their_truth_table(function):
    ins, out, devices = FUNCTIONS[function]
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        assert evaluate(devices, ins, v)[out] == truth(function, v), (function, v)


def test_output_latch_sets_holds_and_resets():
    """QB = AOI31(DEC, SW3, CKD; Q), Q = NOR2(SW1, QB): set only with DEC, SW3 and CKD high,
    held when DEC falls again (NOUT's kick-back once the clock turns off), cleared by SW1
    whatever the set inputs (reset wins)."""
    def settle(q, dec, sw3, ckd, sw1):
        for _ in range(4):
            qb = truth("aoi31", {"A1": dec, "A2": sw3, "A3": ckd, "B": q})
            q = truth("nor2", {"A": sw1, "B": qb})
        return q
    q = settle(0, 0, 1, 1, 0)
    assert q == 0
    q = settle(q, 1, 1, 0, 0)      # DEC high before CKD: no set
    assert q == 0
    q = settle(q, 1, 0, 1, 0)      # outside compare and ramp (SW3 low): no set
    assert q == 0
    q = settle(q, 1, 1, 1, 0)      # the decision
    assert q == 1
    q = settle(q, 0, 1, 1, 0)      # DEC falls back: held
    assert q == 1
    q = settle(q, 1, 1, 1, 1)      # SW1 high: cleared even with the set inputs high
    assert q == 0
