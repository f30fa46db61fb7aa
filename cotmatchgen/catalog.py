"""The listed cells: every primitive instance that the cells use, on its own, and the cells.

Each entry of listed() is built into build/gds, build/spice and build/lef by
`python -m cotmatchgen build` and listed in signoff/cotmatch.toml. The cells of
schematic_only() have no layout yet: only their SPICE netlist is built, and signoff judges their
rows on the schematic (architecture, Section 8, step 4).
"""

from __future__ import annotations

from .primitives.base import Primitive
from .cells.cnci import Cnci
from .cells.detector import Detector
from .cells.logic import Gate
from .primitives.caparray import CapArray
from .primitives.mirror import CurrentMirror, default_rref
from .primitives.mos import HvMos
from .primitives.pair import MatchedPair
from .primitives.rppd import Rppd
from .primitives.switch import MosSwitch


def listed() -> list[Primitive]:
    return [
        HvMos("n", 1.0, 0.6, ring=True),
        HvMos("p", 2.0, 0.5, ring=True),
        HvMos("n", 2.0, 0.6, fingers=2, ring=True),
        HvMos("p", 3.0, 0.5, fingers=3, ring=True),
        MosSwitch("n", 0.5, 0.6, ring=True),
        MosSwitch("n", 1.0, 0.6, dummy=True, ring=True),
        MosSwitch("p", 1.0, 0.5, dummy=True, ring=True),
        MosSwitch("tg", 1.0, 0.6, dummy=True),
        Cnci(),
        Gate("xorsw", wn=0.5, ln=0.6, wp=0.5, lp=0.5),
        CapArray(tuple((f"C{i}", 1) for i in range(9)), cell_name="caparray9"),
        CapArray((("A", 1), ("B", 1), ("C", 1), ("D", 1)), cell_name="caparray4"),
        Rppd(0.5, 10.0, 0, ring=True),
        Rppd(0.5, 20.0, 1, ring=True),
        MatchedPair("n", 2.0, 0.6, fingers=2, pattern="ABBA", ring=True),
        MatchedPair("p", 2.0, 0.5, fingers=2, pattern="ABBA", ring=True),
        MatchedPair("n", 1.0, 0.6, fingers=1, pattern="ABAB", ring=True),
        CurrentMirror(ratio=20, ring=True),
        CurrentMirror(ratio=20, ring=True, rref=default_rref()),
    ]


def schematic_only() -> list[Primitive]:
    return [Detector(m=8)]
