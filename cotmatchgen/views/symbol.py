"""symbol: the pin table of the detector cotmatch<m> and its symbol netlist without xschem
(architecture, Section 4): the `.subckt` line in the schematic's port order with each pin's
direction, role and level in comments. The pin table is the one source of the datasheet's pin
table and the Verilog model's port list.

    views/symbol/cotmatch8.spice   written by `python -m cotmatchgen build` (build/symbol/) and
                                   copied by `make views`; signoff's [[rebuilt]] holds the
                                   committed file equal to the rebuilt one.
"""

from __future__ import annotations

from dataclasses import dataclass

from ..model import phases

LEVEL = "3.3 V CMOS (0 / VDD)"


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str      # input, output, supply, ground
    role: str
    level: str


CONTROL_ROLE = {
    "SW1": "auto-zero switch: GF tied to NOUT while high",
    "SW2B": "bias step: G0 tied to GF while high, pulled to VDD after it falls",
    "SW3": "compare: the XOR outputs G_i follow A_i XOR B_i while high, at VDD while low",
    "SW4B": "ramp: the ramp current runs while low (until OUT rises)",
    "CK": "clock of the clocked inverter (MNCK), high in auto-zero, compare and ramp",
    "CKB": "complement of CK (MPCKb)",
}


def pins(m: int = 8) -> list[Pin]:
    """The ports of cotmatch<m> in the schematic's order (Detector.ports)."""
    if not isinstance(m, int) or m < 1:
        raise ValueError(f"m: {m!r} is not a positive whole number")
    out = [Pin("VDD", "supply", "3.3 V supply of every block but the clocked inverter", "3.3 V"),
           Pin("VSS", "ground", "ground, substrate and the dummy capacitors' plates", "0 V"),
           Pin("VDDI", "supply", "the clocked inverter's own supply, tied to VDD outside the cell",
               "3.3 V")]
    out += [Pin(f"A{i}", "input", f"stored word, bit {i}", LEVEL) for i in range(1, m + 1)]
    out += [Pin(f"B{i}", "input", f"search word, bit {i}", LEVEL) for i in range(1, m + 1)]
    seq = " ".join(n for n, _, _ in phases.PHASES)
    for c in ("SW1", "SW2B", "SW3", "SW4B", "CK", "CKB"):
        out.append(Pin(c, "input", f"{CONTROL_ROLE[c]}; at the end of each phase ({seq}): "
                                   f"{phase_levels(c)}", LEVEL))
    out.append(Pin("OUT", "output", "match flag: rises t0 + DH x step after SW4B falls (DH >= 1), "
                                    "in compare for DH = 0; low again in restore", LEVEL))
    return out


def phase_levels(name: str) -> str:
    """A control's level at the end of each phase of the timing table (H or L)."""
    pts = phases.waveforms([phases.search_list(8)[0]])[name]
    t0 = phases.LEAD_IN_NS
    ends = [t0 + phases.phase_starts()[n] + length for n, length, _ in phases.PHASES]
    out = []
    for t in ends:
        v = None
        for tp, lv in pts:
            if tp <= t - 1e-9:
                v = lv
        out.append("H" if v else "L")
    return " ".join(out)


LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "supply": "INOUT", "ground": "INOUT"}


def lef_directions(m: int = 8) -> dict[str, str]:
    """The LEF direction of each port of cotmatch<m> from the pin table: the inputs INPUT, OUT
    OUTPUT, the supplies INOUT."""
    return {p.name: LEF_DIRECTION[p.direction] for p in pins(m)}


def symbol_netlist(m: int = 8, head: str = "") -> str:
    from ..cells.detector import Detector
    det = Detector(m=m)
    ps = pins(m)
    if [p.name for p in ps] != list(det.ports):
        raise ValueError(f"symbol: the pin table {[p.name for p in ps]} is not the schematic's "
                         f"port order {list(det.ports)}")
    w = max(len(p.name) for p in ps)
    lines = ([f"* {head}"] if head else []) + [
        f"* symbol of {det.name}: the ports in the schematic's order, no devices (the",
        f"* schematic is views/spice/{det.name}.spice). Per pin: direction | level | role.",
    ]
    lines += [f"* {p.name:<{w}}  {p.direction:<6} | {p.level} | {p.role}" for p in ps]
    lines += [f".subckt {det.name} " + " ".join(p.name for p in ps), f".ends {det.name}", ""]
    return "\n".join(lines)
