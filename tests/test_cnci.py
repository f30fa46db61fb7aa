"""The CNCI cell: its subcircuit line, its five devices and their nets, and the devices the
dataclass refuses."""

from __future__ import annotations

import re

import pytest

from cotmatchgen.cells.cnci import Cnci
from cotmatchgen.primitives.mos import HvMos
from cotmatchgen.primitives.switch import MosSwitch

ORDER = ["VDD", "VSS", "VDDI", "GF", "NOUT", "SW1", "CK", "CKB"]


def subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Subcircuit name -> (ports, body lines)."""
    out = {}
    for m in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        out[m[1]] = (m[2].split(), m[3].splitlines())
    return out


def test_subckt_line_has_every_port_in_order():
    text = Cnci().spice()
    lines = [s for s in text.splitlines() if s.startswith(".subckt cnci ")]
    assert len(lines) == 1
    assert lines[0].split()[2:] == ORDER


def test_five_devices_with_their_nets():
    cn = Cnci()
    subs = subckts(cn.spice())
    ports, body = subs["cnci"]
    inst = {ln.split()[0]: ln.split()[1:] for ln in body if ln.startswith("X")}
    want = {
        "XMPCKb": (["VDDI", "CKB", "PX", "VDD"], cn.mpck),
        "XMPneu": (["PX", "GF", "NOUT", "VDD"], cn.mpneu),
        "XMNneu": (["NX", "GF", "NOUT", "VSS"], cn.mnneu),
        "XMNCK": (["VSS", "CK", "NX", "VSS"], cn.mnck),
        "XMNSW1": (["GF", "NOUT", "SW1", "VSS"], cn.sw1),
    }
    assert set(inst) == set(want)
    for name, (nets, dev) in want.items():
        assert inst[name] == nets + [dev.name]
        # the referenced subcircuit is in the text and has as many ports as nodes given
        assert dev.name in subs
        assert len(subs[dev.name][0]) == len(nets)


@pytest.mark.parametrize("kw", [
    dict(mnneu=HvMos("n", 1.0, 0.6, ring=True)),        # a ringed device
    dict(mnck=HvMos("p", 1.0, 0.6)),                    # a PMOS where an NMOS goes
    dict(mpck=HvMos("n", 2.0, 0.6)),                    # an NMOS where a PMOS goes
    dict(mpneu=HvMos("p", 2.0, 0.5, fingers=2)),        # two fingers
    dict(sw1=MosSwitch("n", 1.0, 0.6, dummy=True)),     # a switch with a dummy
    dict(sw1=MosSwitch("p", 0.5, 0.6)),                 # a PMOS switch
    dict(sw1=MosSwitch("n", 0.5, 0.6, ring=True)),      # a ringed switch
], ids=["ringed", "pmos-for-nmos", "nmos-for-pmos", "fingers", "sw-dummy", "sw-pmos", "sw-ring"])
def test_wrong_device_refused(kw):
    with pytest.raises(ValueError, match=next(iter(kw))):
        Cnci(**kw)


def test_other_kit_refused():
    with pytest.raises(ValueError, match="nokit"):
        Cnci(kit="nokit")
