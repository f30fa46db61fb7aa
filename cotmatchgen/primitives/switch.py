"""MosSwitch: an NMOS, a PMOS or a transmission-gate switch between A and B, with an optional
half-size dummy on the A side for charge injection.

Gates: the NMOS gate is EN, the PMOS gate is ENB. A dummy is a device of half the width and the
same length with its source and drain both on A and its gate on the complement of its switch's
gate (ENB for an NMOS, EN for a PMOS): when the switch opens, the dummy takes back about half
the channel charge that the switch throws onto A. Bodies: VSS for NMOS, VDD for PMOS.

Layout: each polarity is a group (dummy left, switch right, their A columns joined by a Metal1
strap below the Activ). With `ring`, and always for a transmission gate, each group stands in
its own guard ring; a transmission gate joins A and B of its two groups on Metal2.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_um
from .mos import HvMos
from .ring import GuardRing

DEV_GAP = 800        # Activ to Activ between dummy and switch (pSD.b between their pSD)
STRAP_Y = (-300, 0)  # the dummy strap below the Activ
A_VIA_Y = -650       # transmission gate: A via below the Activ
B_VIA_Y = -1200      # transmission gate: B via, below the A route
RING_GAP = 1400      # outer Activ of the sub ring to outer Activ of the n-well ring (NW.f1 + NW.e1)


@dataclass(frozen=True)
class MosSwitch(Primitive):
    kind: str            # "n", "p" or "tg"
    w: float             # um, each switch device
    l: float             # um
    dummy: bool = False
    ring: bool = False
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if self.kind not in ("n", "p", "tg"):
            raise ValueError(f"kind: {self.kind!r} is not 'n', 'p' or 'tg'")
        if self.dummy:
            w = check_um("w", self.w, 2 * tech.W_FINGER_MIN_UM, tech.W_FINGER_MAX_UM)
            if (w // 2) % tech.GRID:
                raise ValueError(f"w: {self.w} um gives a dummy of {w / 2000} um, off the "
                                 f"{tech.GRID} nm grid")
        for k in self.kinds:
            HvMos(k, self.w, self.l, kit=self.kit)  # the device's own bounds

    @property
    def kinds(self) -> list[str]:
        return ["n", "p"] if self.kind == "tg" else [self.kind]

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        w, l = tech.nm(self.w), tech.nm(self.l)
        s = f"sw{self.kind}_w{w / 1000:g}_l{l / 1000:g}".replace(".", "p")
        return s + ("_dummy" if self.dummy else "") + ("_ring" if self.ring else "")

    @property
    def ports(self) -> list[str]:
        p = ["A", "B"]
        if "n" in self.kinds or self.dummy:
            p.append("EN")
        if "p" in self.kinds or self.dummy:
            p.append("ENB")
        if "p" in self.kinds:
            p.append("VDD")
        if "n" in self.kinds:
            p.append("VSS")
        return p

    def devices(self, k: str) -> tuple[HvMos, HvMos | None]:
        main = HvMos(k, self.w, self.l, kit=self.kit)
        dum = HvMos(k, tech.nm(self.w) / 2000, self.l, kit=self.kit) if self.dummy else None
        return main, dum

    def spice_body(self) -> list[str]:
        lines = []
        for k in self.kinds:
            gate, comp, body = ("EN", "ENB", "VSS") if k == "n" else ("ENB", "EN", "VDD")
            main, dum = self.devices(k)
            lines.append(main.device_line(f"M{k.upper()}", "B", gate, "A", body))
            if dum is not None:
                lines.append(dum.device_line(f"M{k.upper()}D", "A", comp, "A", body))
        return lines

    def _group(self, cell: kdb.Cell, k: str, x0: int) -> tuple[dict[str, draw.Term], kdb.Box]:
        """Dummy and switch of one polarity from x0; returns terminals and the drawn box."""
        gate, comp = ("EN", "ENB") if k == "n" else ("ENB", "EN")
        main, dum = self.devices(k)
        terms: dict[str, draw.Term] = {}
        x = x0
        if dum is not None:
            dt = dum.place(cell, kdb.Trans(x, 0))
            terms["dummy_gate"] = draw.Term(comp, "Metal1", dt["G"][0].box)
            left = dt["S"][0].box
            x += dum.activ().width() + DEV_GAP
        mt = main.place(cell, kdb.Trans(x, 0))
        a, b = mt["S"][0].box, mt["D"][0].box
        if dum is not None:
            draw.box(cell, "Metal1", left.left, STRAP_Y[0], a.right, STRAP_Y[1])
        terms["A"] = draw.Term("A", "Metal1", a)
        terms["B"] = draw.Term("B", "Metal1", b)
        terms["gate"] = draw.Term(gate, "Metal1", mt["G"][0].box)
        return terms, draw.drawn_bbox(cell)

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        out: list[draw.Term] = []
        groups: list[dict[str, draw.Term]] = []
        x0 = 0
        for k in self.kinds:
            sub = cell.layout().create_cell(f"{self.name}_{k}")
            t, bb = self._group(sub, k, 0)
            if self.kind == "tg":
                # A and B columns reach below the Activ to their vias
                for net, y in (("A", A_VIA_Y), ("B", B_VIA_Y)):
                    c = t[net].box
                    h = tech.VIA_PAD // 2
                    draw.box(sub, "Metal1", c.left, y - h, c.right, c.bottom)
                    draw.via1(sub, c.center().x, y)
                bb = draw.drawn_bbox(sub)
            if self.ring or self.kind == "tg":
                ring = GuardRing.around("sub" if k == "n" else "nwell", bb)
                rt = ring.place(sub, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))
                t["body"] = rt[ring.ring_net][0]
                bb = sub.bbox_per_layer(draw.layer(cell.layout(), "Activ"))
            trans = kdb.Trans(x0 - bb.left, 0)
            cell.insert(kdb.CellInstArray(sub.cell_index(), trans))
            groups.append({n: v.moved(trans) for n, v in t.items()})
            x0 += bb.width() + RING_GAP
        for g in groups:
            if "body" in g:
                out.append(g["body"])
            out.append(g["gate"])
            if "dummy_gate" in g:
                out.append(g["dummy_gate"])
        if self.kind == "tg":
            h = tech.VIA_PAD // 2
            n, p = groups
            # EN: NMOS gate to the PMOS dummy's gate, straight across at the gate pads;
            # ENB: the NMOS dummy's gate to the PMOS gate, over the top of both rings
            if self.dummy:
                en = [n["gate"].box.center(), p["dummy_gate"].box.center()]
                enb = [n["dummy_gate"].box.center(), p["gate"].box.center()]
                for c in en + enb:
                    draw.via1(cell, c.x, c.y)
                draw.wire(cell, "Metal2", [(en[0].x, en[0].y), (en[1].x, en[0].y), (en[1].x, en[1].y)],
                          tech.VIA_PAD)
                top = cell.bbox().top + 400
                draw.wire(cell, "Metal2", [(enb[0].x, enb[0].y), (enb[0].x, top), (enb[1].x, top),
                                           (enb[1].x, enb[1].y)], tech.VIA_PAD)
            for net, y in (("A", A_VIA_Y), ("B", B_VIA_Y)):
                xa, xb = n[net].box.center().x, p[net].box.center().x
                out.append(draw.Term(net, "Metal2", draw.box(cell, "Metal2", xa - h, y - h, xb + h, y + h)))
            bb = cell.bbox()
            draw.add(cell, "ThickGateOx", bb.enlarged(tech.RULES["TGO.a"], tech.RULES["TGO.a"]))
        else:
            out += [groups[0]["A"], groups[0]["B"]]
        return out
