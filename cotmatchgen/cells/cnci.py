"""Cnci: the clocked neuron CMOS inverter and its reset switch (architecture, Section 2).

    VDDI - MPCKb(CKB) - PX - MPneu(GF) - NOUT - MNneu(GF) - NX - MNCK(CK) - VSS
    SW1: MNSW1 (gate SW1) between GF and NOUT

PMOS bodies are on VDD (the n-well ring), NMOS bodies on VSS (the substrate ring). VDDI is the
inverter's own supply pin, so that the charge it draws per search can be measured; outside the
cell it is tied to VDD. GF is the floating gate, NOUT the inverter's output.

Layout: the NMOS row (SW1, MNneu, MNCK) in a p+ substrate ring, the PMOS row (MPneu, MPCKb) in
an n+ n-well ring above it, every device mirrored so that its gate contacts face down. MNneu's
and MPneu's gates share one x, so that GF is one straight Metal2 line from the PMOS gate down
over MNneu to the NMOS gate and on to SW1's GF column. Series nodes PX and NX and the NOUT join
of SW1 and MNneu are Metal1 bridges across the top of each row; NOUT reaches the PMOS row on
Metal2 left of GF. Ports are labelled where they lie; GF and NOUT on Metal2.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, tech
from ..primitives.base import Primitive
from ..primitives.mos import HvMos
from ..primitives.ring import GuardRing
from ..primitives.switch import MosSwitch

DEV_GAP = 800      # Activ to Activ between neighbours in a row
BRIDGE = (-100, 200)  # Metal1 bridge across the column ends of a row (row frame)
LINE = tech.RULES["M2.a"]
ROW_GAP = 1400     # sub ring outer Activ to n-well ring outer Activ (NW.f1 + NW.e1)

PORTS = ["VDD", "VSS", "VDDI", "GF", "NOUT", "SW1", "CK", "CKB"]


@dataclass(frozen=True)
class Cnci(Primitive):
    mpck: HvMos = field(default_factory=lambda: HvMos("p", 2.0, 0.5))
    mpneu: HvMos = field(default_factory=lambda: HvMos("p", 2.0, 0.5))
    mnneu: HvMos = field(default_factory=lambda: HvMos("n", 1.0, 0.6))
    mnck: HvMos = field(default_factory=lambda: HvMos("n", 1.0, 0.6))
    sw1: MosSwitch = field(default_factory=lambda: MosSwitch("n", 0.5, 0.6))
    kit: str = tech.KIT
    cell_name: str = "cnci"

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        for label, dev, kind in (("mpck", self.mpck, "p"), ("mpneu", self.mpneu, "p"),
                                 ("mnneu", self.mnneu, "n"), ("mnck", self.mnck, "n")):
            if dev.kind != kind or dev.fingers != 1 or dev.ring:
                raise ValueError(f"{label}: must be a one-finger {kind}MOS without a ring, got {dev}")
        if self.sw1.kind != "n" or self.sw1.dummy or self.sw1.ring:
            raise ValueError(f"sw1: must be an NMOS switch without dummy or ring, got {self.sw1}")

    @property
    def name(self) -> str:  # type: ignore[override]
        return self.cell_name

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    def subckts(self) -> list[Primitive]:
        return [self.mpck, self.mpneu, self.mnneu, self.mnck, self.sw1]

    def spice_body(self) -> list[str]:
        # each device connected as drawn (source = left column)
        return [
            f"XMPCKb VDDI CKB PX VDD {self.mpck.name}",
            f"XMPneu PX GF NOUT VDD {self.mpneu.name}",
            f"XMNneu NX GF NOUT VSS {self.mnneu.name}",
            f"XMNCK VSS CK NX VSS {self.mnck.name}",
            f"XMNSW1 GF NOUT SW1 VSS {self.sw1.name}",
        ]

    # layout
    def _row(self, cell: kdb.Cell, devs: list[Primitive], x_at: list[int]) -> list[dict[str, list[draw.Term]]]:
        """Place the devices mirrored about the x axis (gates down, Activ tops at y = 0)."""
        out = []
        for d, x in zip(devs, x_at):
            out.append(d.place(cell, kdb.Trans(kdb.Trans.M0, x, 0)))
        return out

    @staticmethod
    def _bridge(cell: kdb.Cell, a: draw.Term, b: draw.Term) -> kdb.Box:
        return draw.box(cell, "Metal1", min(a.box.left, b.box.left), BRIDGE[0],
                        max(a.box.right, b.box.right), BRIDGE[1])

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        ly = cell.layout()
        # NMOS row: SW1 (GF | NOUT), MNneu (NOUT | NX), MNCK (NX | VSS)
        nrow = ly.create_cell(f"{self.name}_nrow")
        xs = [0]
        xs.append(xs[-1] + self.sw1.devices("n")[0].activ().width() + DEV_GAP)
        xs.append(xs[-1] + self.mnneu.activ().width() + DEV_GAP)
        sw, mn, mc = self._row(nrow, [self.sw1, self.mnneu, self.mnck], xs)
        self._bridge(nrow, sw["B"][0], mn["S"][0])       # NOUT
        self._bridge(nrow, mn["D"][0], mc["S"][0])       # NX
        bbn = draw.drawn_bbox(nrow)
        ring_n = GuardRing.around("sub", bbn)
        rn = ring_n.place(nrow, kdb.Trans(bbn.left - tech.RING_CLEAR, bbn.bottom - tech.RING_CLEAR))
        vss_ring = rn["VSS"][0].box
        # MNCK's source to the ring's right side
        ring_right = bbn.right + tech.RING_CLEAR
        draw.box(nrow, "Metal1", mc["D"][0].box.left, BRIDGE[0], ring_right, BRIDGE[1])

        # PMOS row: MPneu (NOUT | PX), MPCKb (PX | VDDI); MPneu's gate over MNneu's
        prow = ly.create_cell(f"{self.name}_prow")
        gx_n = xs[1] + self.mnneu.gate_mid()[0]
        xp0 = gx_n - self.mpneu.gate_mid()[0]
        xp1 = xp0 + self.mpneu.activ().width() + DEV_GAP
        pn, pc = self._row(prow, [self.mpneu, self.mpck], [xp0, xp1])
        self._bridge(prow, pn["D"][0], pc["S"][0])       # PX
        nout_p = pn["S"][0].box
        h = tech.VIA_PAD // 2
        nout_via_p = (nout_p.center().x, BRIDGE[0] + h)
        draw.via1(prow, *nout_via_p)
        bbp = draw.drawn_bbox(prow)
        ring_p = GuardRing.around("nwell", bbp)
        rp = ring_p.place(prow, kdb.Trans(bbp.left - tech.RING_CLEAR, bbp.bottom - tech.RING_CLEAR))

        # stack: the PMOS row above the NMOS row
        top_n = bbn.top + tech.RING_CLEAR + tech.RING_W
        bot_p = bbp.bottom - tech.RING_CLEAR - tech.RING_W
        dy = top_n + ROW_GAP - bot_p
        cell.insert(kdb.CellInstArray(nrow.cell_index(), kdb.Trans()))
        tp = kdb.Trans(0, dy)
        cell.insert(kdb.CellInstArray(prow.cell_index(), tp))
        pn = {k: [t.moved(tp) for t in v] for k, v in pn.items()}
        pc = {k: [t.moved(tp) for t in v] for k, v in pc.items()}
        vdd_ring = rp["VDD"][0].box.transformed(tp)
        nout_via_p = (nout_via_p[0], nout_via_p[1] + dy)

        # GF: PMOS gate -> MNneu gate -> SW1's GF column
        gp = pn["G"][0].box.center()
        gn = mn["G"][0].box.center()
        a = sw["A"][0].box
        gsw = (a.center().x, a.bottom + h)
        for c in (gp, gn):
            draw.via1(cell, c.x, c.y)
        draw.via1(cell, *gsw)
        gf = draw.wire(cell, "Metal2", [(gp.x, gp.y), (gn.x, gn.y), (gsw[0], gn.y), gsw], LINE)
        # NOUT: MPneu's left column -> the NMOS row's NOUT bridge
        b = sw["B"][0].box
        s = mn["S"][0].box
        xm = tech.snap((b.center().x + s.center().x) / 2)
        nout_via_n = (xm, tech.snap((BRIDGE[0] + BRIDGE[1]) / 2))
        draw.via1(cell, *nout_via_n)
        nout = draw.wire(cell, "Metal2", [nout_via_p, (xm, nout_via_p[1]), nout_via_n], LINE)

        # one thick-oxide region over both rows (TGO.e)
        bb = cell.bbox()
        draw.add(cell, "ThickGateOx", bb.enlarged(tech.RULES["TGO.a"], tech.RULES["TGO.a"]))
        return [
            draw.Term("VDD", "Metal1", vdd_ring),
            draw.Term("VSS", "Metal1", vss_ring),
            draw.Term("VDDI", "Metal1", pc["D"][0].box),
            draw.Term("GF", "Metal2", gf[1]),
            draw.Term("NOUT", "Metal2", nout[1]),
            draw.Term("SW1", "Metal1", sw["EN"][0].box),
            draw.Term("CK", "Metal1", mc["G"][0].box),
            draw.Term("CKB", "Metal1", pc["G"][0].box),
        ]
