"""The default sizes of the detector's static gates that the output stage draws as well: the
glue gates' sizes (given as an inverter's), the DEC inverter (the set level) and the long-channel
CKD delay inverter (cells/detector.py, the fields `logic`, `dec` and `delay`; cells/outstage.py,
its defaults). Both cells import this module; the output stage imports nothing of the
detector, and OutputStage.of(detector) takes a resized detector's gates.

Sizes in um, wn/ln for every NMOS and wp/lp for every PMOS of the gate (cells/logic.py).
"""

from __future__ import annotations

from .logic import Gate

LOGIC = Gate("inv")                                   # the glue gates: inverter sizes
DEC = Gate("inv", wn=0.5, ln=0.6, wp=1.0, lp=0.5)     # DEC = NOT NOUT, set level near V_INV (issue 17)
DELAY = Gate("inv", wn=0.3, ln=4.0, wp=0.3, lp=4.0)   # CKD1 and CKD, the clock's delay
GLUE = ("inv", "nor2", "nand2", "aoi31")


def glue_gates(logic: Gate) -> dict[str, Gate]:
    """The glue gates, each an inverter's sizes applied to its function."""
    g = logic
    return {f: Gate(f, g.wn, g.ln, g.wp, g.lp) for f in GLUE}
