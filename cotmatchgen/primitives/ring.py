"""GuardRing: a closed p+ substrate ring (kind "sub") or an n+ ring in an n-well ("nwell").

Ring frame: the clear inside is (0, 0; inner_w, inner_h); the ring's Activ runs around it,
RING_W wide, with contacts every RING_CONT_PITCH and Metal1 over the whole ring. The
"sub" ring carries pSD over its Activ (pSD.c1 enclosure); the "nwell" ring sits in an
n-well that fills the whole ring and its inside (NWell enclosure of the n+ tie:
NWELL_TIE_ENC). Both are covered by ThickGateOx unless `tgo` is False (0.27 um beyond the outer Activ edge,
TGO.a, for "sub"; 0.62 um, with the n-well, for "nwell"), so the
3.3 V devices inside share one thick-oxide region.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_um


@dataclass(frozen=True)
class GuardRing(Primitive):
    kind: str            # "sub" or "nwell"
    inner_w: float       # um, clear inside
    inner_h: float       # um
    net: str = ""        # default: VSS for "sub", VDD for "nwell"
    tgo: bool = True     # ThickGateOx over the ring and its inside (3.3 V devices inside)
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if self.kind not in ("sub", "nwell"):
            raise ValueError(f"kind: {self.kind!r} is not 'sub' or 'nwell'")
        check_um("inner_w", self.inner_w, 1.0, 500.0)
        check_um("inner_h", self.inner_h, 1.0, 500.0)

    @classmethod
    def around(cls, kind: str, bb: kdb.Box, net: str = "", tgo: bool = True) -> "GuardRing":
        """The ring whose inside clears `bb` by RING_CLEAR on every side."""
        c = 2 * tech.RING_CLEAR
        return cls(kind, (bb.width() + c) / 1000, (bb.height() + c) / 1000, net, tgo)

    @property
    def ring_net(self) -> str:
        return self.net or ("VSS" if self.kind == "sub" else "VDD")

    @property
    def name(self) -> str:  # type: ignore[override]
        return self.cell_name or (f"ring_{self.kind}_{tech.nm(self.inner_w)}x{tech.nm(self.inner_h)}"
                                  + ("" if self.tgo else "_thin"))

    @property
    def ports(self) -> list[str]:
        return [self.ring_net]

    def spice_body(self) -> list[str]:
        return ["* a guard ring holds no device: its one port is the ring's net"]

    def outer(self) -> kdb.Box:
        w, h, rw = tech.nm(self.inner_w), tech.nm(self.inner_h), tech.RING_W
        return kdb.Box(-rw, -rw, w + rw, h + rw)

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        w, h, rw = tech.nm(self.inner_w), tech.nm(self.inner_h), tech.RING_W
        sides = [kdb.Box(-rw, -rw, w + rw, 0), kdb.Box(-rw, h, w + rw, h + rw),
                 kdb.Box(-rw, 0, 0, h), kdb.Box(w, 0, w + rw, h)]
        for s in sides:
            draw.add(cell, "Activ", s)
            draw.add(cell, "Metal1", s)
        size, space = tech.RULES["Cnt.a"], tech.RING_CONT_PITCH - tech.RULES["Cnt.a"]
        enc = (rw - size) // 2
        for y in (-rw // 2, h + rw // 2):
            draw.cut_row(cell, "Cont", size, space, -rw + enc, w + rw - enc, y, False)
        # side columns keep one cut space clear of the top and bottom rows
        for x in (-rw // 2, w + rw // 2):
            draw.cut_row(cell, "Cont", size, space, enc + tech.RULES["Cnt.b"] - enc,
                         h - tech.RULES["Cnt.b"], x, True)
        ob = self.outer()
        if self.kind == "sub":
            e = tech.RULES["pSD.c1"]
            for s in sides:
                draw.add(cell, "pSD", s.enlarged(e, e))
        else:
            e = tech.NWELL_TIE_ENC
            draw.add(cell, "NWell", ob.enlarged(e, e))
        if self.tgo:
            e = max(tech.RULES["TGO.a"], tech.NWELL_TIE_ENC if self.kind == "nwell" else 0)
            draw.add(cell, "ThickGateOx", ob.enlarged(e, e))
        return [draw.Term(self.ring_net, "Metal1", sides[0])]
