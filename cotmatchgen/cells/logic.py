"""Static CMOS gates on sg13_hv_nmos and sg13_hv_pmos: the detector's glue logic and its XOR
input gate (architecture, Section 2: clock gate, ramp stop, output latch, XOR array).

Each gate is a frozen dataclass whose device table names every transistor: (name, kind, drain,
gate, source). NMOS bodies are on VSS, PMOS bodies on VDD. Inner series nodes are named N1,
N2 (NMOS side) and P1, P2 (PMOS side). Every device has one finger; the NMOS devices share
(wn, ln), the PMOS devices (wp, lp), both checked against the kit's ratings by HvMos.

Functions (Y is the output unless named otherwise):

    inv     Y = NOT A
    nand2   Y = NOT (A . B)
    nor2    Y = NOT (A + B)
    aoi31   Y = NOT (A1 . A2 . A3 + B)
    xorsw   G = NOT (SW3 . (A XOR B))      the XOR input gate of one bit: G = VDD while SW3
                                           is low, NOT (A XOR B) while SW3 is high
                                           (NOR2 -> N, AOI21 -> X = A XOR B, NAND2 -> G)

Gate.draw draws the XOR gate by cells/xor.py and the other four by cells/gates.py, each from
its device table; `ring` chooses the two guard rings (True, the listed cells) or the bare rows
for shared rings at the level above (False, name suffix "_noring"). Gate.strips() gives the
drawn strips (kind, finger width, l, gates) that checks/pcell_compare.py compares.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import draw, tech
from ..primitives.base import Primitive
from ..primitives.mos import HvMos
from .gates import draw_gate
from .gates import strip_devices as row_strips
from .xor import draw_xorsw
from .xor import strip_devices as xor_strips

# function: (inputs, output, devices (name, kind, drain, gate, source))
FUNCTIONS: dict[str, tuple[tuple[str, ...], str, tuple[tuple[str, str, str, str, str], ...]]] = {
    "inv": (("A",), "Y", (
        ("MN", "n", "Y", "A", "VSS"),
        ("MP", "p", "Y", "A", "VDD"),
    )),
    "nand2": (("A", "B"), "Y", (
        ("MNA", "n", "Y", "A", "N1"),
        ("MNB", "n", "N1", "B", "VSS"),
        ("MPA", "p", "Y", "A", "VDD"),
        ("MPB", "p", "Y", "B", "VDD"),
    )),
    "nor2": (("A", "B"), "Y", (
        ("MNA", "n", "Y", "A", "VSS"),
        ("MNB", "n", "Y", "B", "VSS"),
        ("MPA", "p", "P1", "A", "VDD"),
        ("MPB", "p", "Y", "B", "P1"),
    )),
    "aoi31": (("A1", "A2", "A3", "B"), "Y", (
        ("MNA1", "n", "Y", "A1", "N1"),
        ("MNA2", "n", "N1", "A2", "N2"),
        ("MNA3", "n", "N2", "A3", "VSS"),
        ("MNB", "n", "Y", "B", "VSS"),
        ("MPA1", "p", "P1", "A1", "VDD"),
        ("MPA2", "p", "P1", "A2", "VDD"),
        ("MPA3", "p", "P1", "A3", "VDD"),
        ("MPB", "p", "Y", "B", "P1"),
    )),
    "xorsw": (("A", "B", "SW3"), "G", (
        # NOR2: N = NOT (A + B)
        ("MN1", "n", "N", "A", "VSS"),
        ("MN2", "n", "N", "B", "VSS"),
        ("MP1", "p", "P1", "A", "VDD"),
        ("MP2", "p", "N", "B", "P1"),
        # AOI21: X = NOT (A . B + N) = A XOR B
        ("MN3", "n", "X", "A", "N1"),
        ("MN4", "n", "N1", "B", "VSS"),
        ("MN5", "n", "X", "N", "VSS"),
        ("MP3", "p", "P2", "A", "VDD"),
        ("MP4", "p", "P2", "B", "VDD"),
        ("MP5", "p", "X", "N", "P2"),
        # NAND2: G = NOT (SW3 . X)
        ("MN6", "n", "G", "SW3", "N2"),
        ("MN7", "n", "N2", "X", "VSS"),
        ("MP6", "p", "G", "SW3", "VDD"),
        ("MP7", "p", "G", "X", "VDD"),
    )),
}


def truth(function: str, values: dict[str, int]) -> int:
    """The gate's logic value for the given inputs (0 or 1 each): the reference of the tests."""
    if function not in FUNCTIONS:
        raise ValueError(f"function: {function!r} is not one of {sorted(FUNCTIONS)}")
    ins = FUNCTIONS[function][0]
    missing = [i for i in ins if i not in values]
    if missing:
        raise ValueError(f"truth: no value for {missing}")
    v = {k: int(values[k]) for k in ins}
    if function == "inv":
        return 1 - v["A"]
    if function == "nand2":
        return 1 - (v["A"] & v["B"])
    if function == "nor2":
        return 1 - (v["A"] | v["B"])
    if function == "aoi31":
        return 1 - ((v["A1"] & v["A2"] & v["A3"]) | v["B"])
    return 1 - (v["SW3"] & (v["A"] ^ v["B"]))


@dataclass(frozen=True)
class Gate(Primitive):
    function: str
    wn: float = 0.5          # um, every NMOS
    ln: float = 0.6          # um
    wp: float = 0.5          # um, every PMOS
    lp: float = 0.5          # um
    kit: str = tech.KIT
    cell_name: str = ""
    ring: bool = True        # layout only: the guard rings (True) or the bare rows (False)

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if not isinstance(self.ring, bool):
            raise ValueError(f"ring: {self.ring!r} is not True or False")
        if self.function not in FUNCTIONS:
            raise ValueError(f"function: {self.function!r} is not one of {sorted(FUNCTIONS)}")
        self.device("n")
        self.device("p")

    def device(self, kind: str) -> HvMos:
        if kind == "n":
            return HvMos("n", self.wn, self.ln, kit=self.kit)
        return HvMos("p", self.wp, self.lp, kit=self.kit)

    @property
    def inputs(self) -> tuple[str, ...]:
        return FUNCTIONS[self.function][0]

    @property
    def output(self) -> str:
        return FUNCTIONS[self.function][1]

    @property
    def devices(self) -> tuple[tuple[str, str, str, str, str], ...]:
        return FUNCTIONS[self.function][2]

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        n, p = self.device("n"), self.device("p")
        s = f"{self.function}_n{n.w_nm / 1000:g}x{n.l_nm / 1000:g}_p{p.w_nm / 1000:g}x{p.l_nm / 1000:g}"
        return s.replace(".", "p") + ("" if self.ring else "_noring")

    @property
    def ports(self) -> list[str]:
        return [*self.inputs, self.output, "VDD", "VSS"]

    def spice_body(self) -> list[str]:
        out = []
        for name, kind, d, g, s in self.devices:
            body = "VSS" if kind == "n" else "VDD"
            out.append(self.device(kind).device_line(name, d, g, s, body))
        return out

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        if self.function == "xorsw":
            return draw_xorsw(self, cell)
        return draw_gate(self, cell)

    def strips(self) -> list[tuple[str, int, int, int]]:
        """(kind, finger width nm, l nm, gates) of each drawn strip, NMOS first."""
        if self.function == "xorsw":
            return xor_strips(self)
        return row_strips(self)
