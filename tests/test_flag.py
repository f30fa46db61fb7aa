"""cotflag8's netlist (cotmatchgen/cells/flag.py): its ports, the detector's netlist left as it
is, the replica's wiring (thermometer word against zeros, SW2B held low, no bias step), each
CNCI's clock devices, and the latch on the two floating gates."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import pytest

from cotmatchgen.cells.detector import Detector
from cotmatchgen.cells.flag import LATCH_PORTS, Cotflag8, ports_for
from cotmatchgen.primitives.base import Primitive

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class PortsOnly(Primitive):
    """A test input: a subcircuit with the given ports and one kit device, so that cotflag8's
    own wiring can be read without the latch designer's cell."""
    port_list: tuple[str, ...] = tuple(LATCH_PORTS)
    kit: str = "ihp-sg13g2"

    @property
    def name(self) -> str:  # type: ignore[override]
        return "test_latch"

    @property
    def ports(self) -> list[str]:
        return list(self.port_list)

    def spice_body(self) -> list[str]:
        return ["XM1 Q INP VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1"]


def body(c: Cotflag8) -> list[list[str]]:
    text = c.spice()
    sub = text[text.index(f".subckt {c.name} "):]
    lines = sub.split("\n")[1:]
    return [ln.split() for ln in lines[:lines.index(f".ends {c.name}")] if not ln.startswith("*")]


def inst(lines: list[list[str]], name: str) -> list[str]:
    got = [ln for ln in lines if ln[0] == name]
    assert len(got) == 1, name
    return got[0]


CELL = Cotflag8(latch=PortsOnly())


def test_ports():
    want = (["VDD", "VSS", "VDDI"] + [f"A{i}" for i in range(1, 9)] + [f"B{i}" for i in range(1, 9)]
            + [f"K{i}" for i in range(1, 9)] + ["SW1", "SW2B", "SW3", "CK", "CKB", "STROBE", "FLAG", "FLAGB"])
    assert CELL.ports == want == ports_for(8)
    assert CELL.name == "cotflag8"
    assert "SW4B" not in CELL.ports and "OUT" not in CELL.ports
    assert CELL.spice().count(f".subckt cotflag8 {' '.join(want)}\n") == 1


def test_detector_netlist_unchanged():
    """The detector's netlist equals the committed view (the detector's rows must not move)."""
    committed = (ROOT / "views" / "spice" / "cotmatch8.spice").read_text()
    assert committed.split("\n", 1)[1] == Detector().spice()


def test_parts_are_the_detectors():
    d = Detector()
    lines = body(CELL)
    for sfx in "DR":
        assert inst(lines, f"XCNCI{sfx}")[-1] == d.cnci.name
        assert inst(lines, f"XCAP{sfx}")[-1] == d.caparray().name
        assert inst(lines, f"XSWG0{sfx}")[-1] == d.g0_switch.name
        for i in range(1, 9):
            assert inst(lines, f"XXOR{sfx}{i}")[-1] == d.xor.name
        g = inst(lines, f"XMPG0{sfx}")
        assert g[5:] == ["sg13_hv_pmos", "w=1u", "l=0.5u", "ng=1", "m=1"]
    # no ramp path and no output stage
    names = {ln[0] for ln in lines}
    for gone in ("XMIR", "XMPSW4b", "XMNREF", "XMNRST", "XDEC", "XSET", "XRST", "XBUF1"):
        assert not any(n.startswith(gone) for n in names), gone


def test_replica_wiring():
    lines = body(CELL)
    # the thermometer word against a stored word of zeros, on the replica's own G_i
    for i in range(1, 9):
        assert inst(lines, f"XXORR{i}")[1:5] == [f"K{i}", "VSS", "SW3", f"G{i}R"]
        assert inst(lines, f"XXORD{i}")[1:5] == [f"A{i}", f"B{i}", "SW3", f"G{i}D"]
    # SW2B held low: the G0 switch's NMOS gate on VSS, PMOS gate on VDD; the pull-up on
    assert inst(lines, "XSWG0R")[1:5] == ["GFR", "G0R", "VSS", "VDD"]
    assert inst(lines, "XMPG0R")[1:5] == ["G0R", "VSS", "VDD", "VDD"]
    # the detector's bias step as in the detector
    assert inst(lines, "XSWG0D")[1:5] == ["GFD", "G0D", "SW2B", "SW2"]
    assert inst(lines, "XMPG0D")[1:5] == ["G0D", "SW2BD", "VDD", "VDD"]
    replica = [ln.split() for ln in CELL.front_end("R") if not ln.startswith("*")]
    assert len(replica) == 14
    assert not any({"SW2B", "SW2", "SW2BD", "GFD"} & set(ln[1:]) for ln in replica)
    # each front end's nets its own
    assert inst(lines, "XCAPD")[1:11] == ["GFD"] + [f"G{i}D" for i in range(9)]
    assert inst(lines, "XCAPR")[1:11] == ["GFR"] + [f"G{i}R" for i in range(9)]
    assert inst(lines, "XCNCID")[1:9] == ["VDD", "VSS", "VDDI", "GFD", "NOUTD", "SW1", "CKGD", "CKBGD"]
    assert inst(lines, "XCNCIR")[1:9] == ["VDD", "VSS", "VDDI", "GFR", "NOUTR", "SW1", "CKGR", "CKBGR"]


def test_clock_devices_follow_ck_through_the_clock_gate():
    lines = body(CELL)
    for sfx in "DR":
        assert inst(lines, f"XNORCK{sfx}")[1:4] == ["CKB", "VSS", f"CKG{sfx}"]   # CKG = CK
        assert inst(lines, f"XNANDCK{sfx}")[1:4] == ["CK", "VDD", f"CKBG{sfx}"]  # CKBG = CKB


def test_latch_on_the_floating_gates():
    lines = body(CELL)
    assert inst(lines, "XLATCH")[1:] == ["VDD", "VSS", "GFD", "GFR", "STROBE", "FLAG", "FLAGB",
                                         "test_latch"]


def test_same_devices_on_both_floating_gates():
    """Every instance with a terminal on GFD has its twin on GFR at the same terminal (the
    latch's inputs INP and INN aside), so the two C_TOT hold the same devices."""
    lines = body(CELL)
    on = {}
    for gf, sfx in (("GFD", "D"), ("GFR", "R")):
        # (instance name without its suffix, the terminals on the gate, its subcircuit)
        on[gf] = sorted((ln[0].replace(sfx, "", 1), tuple(i for i, n in enumerate(ln) if n == gf),
                         ln[-1]) for ln in lines if gf in ln[1:] and ln[0] != "XLATCH")
    assert on["GFD"] == on["GFR"]
    assert len(on["GFD"]) == 3   # the CNCI, the capacitor array, the G0 switch


def test_refuses_a_latch_with_other_ports():
    with pytest.raises(ValueError, match="latch"):
        Cotflag8(latch=PortsOnly(("VDD", "VSS", "INN", "INP", "STROBE", "Q", "QB")))
    with pytest.raises(ValueError, match="detector"):
        Cotflag8(detector="cotmatch8", latch=PortsOnly())  # type: ignore[arg-type]


def test_front_end_names():
    with pytest.raises(ValueError):
        CELL.front_end("X")


def test_product_cell_takes_the_strobed_latch():
    from cotmatchgen.catalog import schematic_only
    from cotmatchgen.cells.latch import StrobedLatch
    c = Cotflag8()
    assert isinstance(c.latch, StrobedLatch) and c.latch.ports == LATCH_PORTS
    assert [p.name for p in schematic_only()] == ["cotflag8"]
    text = c.spice()
    assert f".subckt {c.latch.name} VDD VSS INP INN STROBE Q QB\n" in text
    assert inst(body(c), "XLATCH")[1:] == ["VDD", "VSS", "GFD", "GFR", "STROBE", "FLAG", "FLAGB",
                                           c.latch.name]
    # every device is a kit device; nothing ideal in the cell
    # every element line instances a subcircuit or a kit device: no ideal R, C, L, source
    for ln in text.split("\n"):
        assert not ln or ln[0] in "X*.", ln
    devices = [ln.split() for ln in text.split("\n") if ln.startswith("X") and "=" in ln]
    models = {d[5] for d in devices if len(d) > 5 and not d[5].startswith(("w=", "l="))}
    assert models <= {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}, models
