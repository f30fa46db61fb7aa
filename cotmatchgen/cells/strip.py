"""The strip drawing that the static gates share: the XOR input gate (cells/xor.py), the gates
inv, nand2, nor2 and aoi31 (cells/gates.py) and the output stage's Metal3 risers
(cells/outstage.py). It holds the via pad, line and stack sizes that both gate layouts use
(H, LH, GATE_VIA, M1E, SLOT), the walk of a strip along its device table (trail), the channel
router's shapes and its clearance checks (Metal2), and the p+ substrate ring under a gate's
n-well (place_sub_ring).

This module imports none of cells/logic.py, cells/xor.py and cells/gates.py: the gate it
draws is read through GateSpec, which cells/logic.py's Gate meets.
"""

from __future__ import annotations

import math
from typing import Protocol

import klayout.db as kdb

from .. import draw, tech
from ..primitives.mos import GATE_M1, HvMos
from ..primitives.ring import GuardRing

H = tech.VIA_PAD // 2                  # half a Via1 pad, 145 nm
LH = tech.RULES["M2.a"] // 2           # half a Metal2 line, 100 nm
GATE_VIA = GATE_M1[0] + H              # Via1 on a gate bar: its pad's lower edge on the
                                       # bar's, M1.b from the S/D columns under the bar
M1E = tech.RULES["M1.e"]
SLOT = tech.RULES["NW.d1"] + tech.RULES["NW.e1"]  # NMOS Activ to the n-well ring's Activ


class GateSpec(Protocol):
    """What the strip drawing reads of a gate (cells/logic.py's Gate has each): its function,
    device table (name, kind, drain, gate, source), ports, sizes in um, rings and cell name."""

    @property
    def function(self) -> str: ...

    @property
    def devices(self) -> tuple[tuple[str, str, str, str, str], ...]: ...

    @property
    def inputs(self) -> tuple[str, ...]: ...

    @property
    def output(self) -> str: ...

    @property
    def name(self) -> str: ...

    @property
    def ring(self) -> bool: ...

    @property
    def wn(self) -> float: ...

    @property
    def ln(self) -> float: ...

    @property
    def wp(self) -> float: ...

    @property
    def lp(self) -> float: ...

    def device(self, kind: str) -> HvMos: ...


def trail(function_devices: tuple, start: str, names: tuple[str, ...],
          function: str) -> tuple[list[str], list[str]]:
    """Column nets and gate nets of one strip that runs through the named devices from the net
    `start`; each device must continue the path from the column before it. `function` names
    the gate in the messages (cells/xor.py and cells/gates.py walk their rows with this)."""
    table = {d[0]: d for d in function_devices}
    cols, gates = [start], []
    for n in names:
        if n not in table:
            raise ValueError(f"{function}: device {n} is not in the device table")
        _, _, d, g, s = table[n]
        if cols[-1] == d:
            cols.append(s)
        elif cols[-1] == s:
            cols.append(d)
        else:
            raise ValueError(f"{function}: device {n} ({d}, {s}) does not continue the strip "
                             f"from net {cols[-1]}")
        gates.append(g)
    return cols, gates


class NoRoom(ValueError):
    """No x for a Metal2 line at this offset of the PMOS row."""


def _dist(a: kdb.Box, b: kdb.Box) -> float:
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return math.hypot(dx, dy)


def pad_box(x: int, y: int) -> kdb.Box:
    return kdb.Box(x - H, y - H, x + H, y + H)


def vline(x: int, ylo: int, yhi: int, vias: tuple[int, ...] = ()) -> list[kdb.Box]:
    """A vertical Metal2 line with the Metal2 pads of its vias."""
    return [kdb.Box(x - LH, ylo, x + LH, yhi)] + [pad_box(x, y) for y in vias]


class Metal2:
    """The Metal2 shapes of the channel by net. A new wire is clear when it keeps M2.b from
    every shape of another net, and from every shape of its own net that it does not touch."""

    def __init__(self) -> None:
        self.shapes: list[tuple[str, kdb.Box]] = []
        self.vias: list[tuple[int, int]] = []

    def clear(self, net: str, boxes: list[kdb.Box], vias: list[tuple[int, int]] = ()) -> bool:
        cut = tech.RULES["V1.a"] + tech.RULES["V1.b"]
        for x, y in vias:   # a via shares another's place or keeps V1.b from its cut
            if any(vy == y and 0 < abs(vx - x) < cut for vx, vy in self.vias):
                return False
        for n, b in self.shapes:
            for c in boxes:
                d = _dist(b, c)
                if d < tech.RULES["M2.b"] and (n != net or d > 0):
                    return False
        return True

    def add(self, net: str, boxes: list[kdb.Box], vias: list[tuple[int, int]] = ()) -> None:
        self.shapes += [(net, b) for b in boxes]
        self.vias += list(vias)

    def fixed(self, what: str, net: str, boxes: list[kdb.Box], vias: list[tuple[int, int]]) -> None:
        if not self.clear(net, boxes, vias):
            raise NoRoom(f"the {what} line meets another net's Metal2")
        self.add(net, boxes, vias)

    def pick(self, what: str, net: str, lo: int, hi: int, pref: int, make) -> int:
        """The x in [lo, hi] on the grid nearest `pref` whose wire make(x) -> (boxes, vias) is
        clear; the wire is added."""
        g = tech.GRID
        for x in sorted(range(-(-lo // g) * g, hi + 1, g), key=lambda c: (abs(c - pref), c)):
            boxes, vias = make(x)
            if self.clear(net, boxes, vias):
                self.add(net, boxes, vias)
                return x
        raise NoRoom(f"no room for the {what} line between x = {lo} and {hi} nm")


def pad(lo: int, hi: int) -> tuple[int, int]:
    """x range of a via centre on a Metal1 bar from lo to hi."""
    return lo + H, hi - H


def clamp(v: int, lo: int, hi: int) -> int:
    return max(lo, min(hi, v))


def place_sub_ring(cell: kdb.Cell, well: kdb.Box, nbox: kdb.Box, n_strap: kdb.Box) -> draw.Term:
    """The p+ substrate ring around the NMOS row and below the n-well (`well`, the n-well
    ring's well): NW.f1 clear of the well at the sides and the top, M1E clear of the NMOS
    row's drawn box `nbox` and of the VSS strap, which a Metal1 bar joins to the ring. Used by
    xorsw and by the gates of gates.py. Returns the ring's VSS terminal."""
    f1 = tech.RULES["NW.f1"]
    sl = min(well.left - f1, nbox.left - M1E)
    sr = max(well.right + f1, nbox.right + M1E)
    sbot, stop = n_strap.bottom - M1E, well.top + f1
    ring_n = GuardRing("sub", (sr - sl) / 1000, (stop - sbot) / 1000, net="VSS")
    rn = ring_n.place(cell, kdb.Trans(sl, sbot))
    draw.box(cell, "Metal1", n_strap.left, sbot, n_strap.right, n_strap.bottom)
    return rn["VSS"][0]
