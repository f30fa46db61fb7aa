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
from .cells.latch import StrobedLatch
from .cells.logic import Gate
from .cells.outstage import OutputStage
from .primitives.caparray import CapArray
from .primitives.mirror import CurrentMirror, default_rref, folded_rref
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
        *detector_gates(),
        OutputStage.of(Detector()),
        CapArray(tuple((f"C{i}", 1) for i in range(9)), cell_name="caparray9"),
        CapArray((("A", 1), ("B", 1), ("C", 1), ("D", 1)), cell_name="caparray4"),
        Rppd(0.5, 10.0, 0, ring=True),
        Rppd(0.5, 20.0, 1, ring=True),
        Rppd(0.5, 10.0, 2, ring=True),
        MatchedPair("n", 2.0, 0.6, fingers=2, pattern="ABBA", ring=True),
        MatchedPair("p", 2.0, 0.5, fingers=2, pattern="ABBA", ring=True),
        MatchedPair("n", 1.0, 0.6, fingers=1, pattern="ABAB", ring=True),
        CurrentMirror(ratio=20, ring=True),
        CurrentMirror(ratio=20, ring=True, rref=default_rref()),
        CurrentMirror(ratio=10, ring=True, rows=2, rref=folded_rref(), reset=True),
        StrobedLatch(),
        Detector(m=8),      # last: its own [[cell]] entry follows the [library] cells
    ]


def detector_gates() -> list[Gate]:
    """The detector's static gates at its sizes (Detector's fields, so that a resize flows
    through): the glue inverter, NOR2 and AOI31, a NAND2 at the glue sizes, the DEC inverter
    and the delay inverter."""
    d = Detector()
    gs, g = d.gates(), d.logic
    return [gs["inv"], gs["nor2"], gs["aoi31"], Gate("nand2", g.wn, g.ln, g.wp, g.lp), d.dec,
            d.delay]


def schematic_only() -> list[Primitive]:
    """The sense amplifier with its replica, until its layout (architecture, Section 8, step
    7 (b))."""
    from .cells.flag import Cotflag8
    return [Cotflag8()]
