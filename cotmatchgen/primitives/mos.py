"""HvMos: one sg13_hv_nmos or sg13_hv_pmos device, w, l and fingers.

Device frame: Activ from y = 0 to y = w / fingers, the leftmost Activ edge at x = 0, the gate
contacts above the Activ (y > w / fingers) and the source strap (fingers > 1) below it. The
channel, the S/D lengths, the gate end cap and the implant, well and thick-oxide enclosures
are those of the kit's nmosHV and pmosHV PCells; the gate contact row and the straps are this
project's. With `ring`, the device stands in its own guard ring (GuardRing) and its body is
the ring's net: that is the form the device takes as a listed cell on its own.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_int, check_um, um
from .ring import GuardRing

GATE_CONT_Y = 230   # gate contact above the Activ (Cnt.e 140 is the bound)
GATE_M1 = (180, 440)  # gate Metal1 strip above the Activ (M1.b 180 from the S/D columns)
GATE_POLY_TOP = 460   # poly above the Activ: contact + Cnt.d 70
GATE_PAD_HALF = 175   # half width of a lone gate pad: 350 x 260 nm = 0.091 um2 >= M1.d
STRAP = (-480, -180)  # source strap below the Activ (M1.b 180 from the drain columns)
COL_AREA_LEN = 565    # a 160 nm column this long holds the Metal1 area M1.d


def device_wells(cell: kdb.Cell, kind: str, ac: kdb.Box, ybot: int, ptop: int) -> None:
    """Implant, well and thick oxide of HV devices on the Activ `ac`, as the kit's PCells
    enclose it, stretched down to `ybot` (straps) and up to `ptop` (gate contacts): pSD,
    NWell and ThickGateOx for a PMOS, ThickGateOx for an NMOS."""
    wf = ac.height()
    if kind == "p":
        px, py = tech.PMOS_PSD
        draw.box(cell, "pSD", ac.left - px, ac.bottom - py, ac.right + px,
                 max(ac.top + py, ac.bottom + wf + GATE_POLY_TOP + 70))
        e = tech.PMOS_NWELL
        for lay in ("NWell", "ThickGateOx"):
            draw.box(cell, lay, ac.left - e, ybot - e, ac.right + e, ptop + e)
    else:
        tx, ty = tech.NMOS_TGO
        draw.box(cell, "ThickGateOx", ac.left - tx, ybot - ty, ac.right + tx, ptop + ty)


def _name(prefix: str, **sizes: int) -> str:
    parts = [prefix] + [f"{k}{v / 1000:g}".replace(".", "p") for k, v in sizes.items()]
    return "_".join(parts)


@dataclass(frozen=True)
class HvMos(Primitive):
    kind: str                # "n" (sg13_hv_nmos) or "p" (sg13_hv_pmos)
    w: float                 # total width, um
    l: float                 # channel length, um
    fingers: int = 1
    ring: bool = False       # draw its own guard ring (body = ring net)
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if self.kind not in ("n", "p"):
            raise ValueError(f"kind: {self.kind!r} is not 'n' or 'p'")
        check_int("fingers", self.fingers, 1, tech.FINGERS_MAX)
        check_um("l", self.l, tech.L_MIN_UM[self.kind], tech.L_MAX_UM)
        w = check_um("w", self.w, tech.W_FINGER_MIN_UM * self.fingers,
                     tech.W_FINGER_MAX_UM * self.fingers)
        if w % (self.fingers * tech.GRID):
            raise ValueError(f"w: {self.w} um over {self.fingers} fingers puts a finger off "
                             f"the {tech.GRID} nm grid")

    # sizes in nm
    @property
    def w_nm(self) -> int:
        return tech.nm(self.w)

    @property
    def l_nm(self) -> int:
        return tech.nm(self.l)

    @property
    def wf(self) -> int:
        return self.w_nm // self.fingers

    @property
    def name(self) -> str:  # type: ignore[override]
        return self.cell_name or _name(f"hv{self.kind}mos", w=self.w_nm, l=self.l_nm) + \
            f"_f{self.fingers}" + ("_ring" if self.ring else "")

    @property
    def body_net(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    def device_line(self, inst: str, d: str, g: str, s: str, b: str) -> str:
        return (f"X{inst} {d} {g} {s} {b} {tech.MODEL[self.kind]} w={um(self.w_nm)} "
                f"l={um(self.l_nm)} ng={self.fingers} m=1")

    def spice_body(self) -> list[str]:
        return [self.device_line("M1", "D", "G", "S", "B")]

    # geometry
    def gate_x(self) -> list[int]:
        return [tech.SD_OUTER + i * (self.l_nm + tech.SD_INNER) for i in range(self.fingers)]

    def gate_mid(self) -> list[int]:
        """x of each gate's contact column: the gate's centre, down on the grid."""
        return [g + tech.snap(self.l_nm / 2) for g in self.gate_x()]

    def col_x(self) -> list[int]:
        """Centres of the S/D contact columns, left to right (even: source, odd: drain)."""
        gx = self.gate_x()
        xs = [tech.SD_OUTER - tech.RULES["Cnt.f"] - tech.RULES["Cnt.a"] // 2]
        for g in gx[:-1]:
            xs.append(g + self.l_nm + tech.SD_INNER // 2)
        xs.append(gx[-1] + self.l_nm + tech.RULES["Cnt.f"] + tech.RULES["Cnt.a"] // 2)
        return xs

    def activ(self) -> kdb.Box:
        gx = self.gate_x()
        return kdb.Box(0, 0, gx[-1] + self.l_nm + tech.SD_OUTER, self.wf)

    def draw_device(self, cell: kdb.Cell) -> list[draw.Term]:
        """The device without a ring, in the device frame."""
        wf, l = self.wf, self.l_nm
        ac = self.activ()
        draw.add(cell, "Activ", ac)
        c2 = tech.RULES["Cnt.a"] // 2
        terms: list[draw.Term] = []
        # gates, their contacts and the gate strip
        gx = self.gate_x()
        for g, xc in zip(gx, self.gate_mid()):
            draw.box(cell, "GatPoly", g, -tech.RULES["Gat.c"], g + l, wf + GATE_POLY_TOP)
            draw.box(cell, "HeatTrans", g, -tech.RULES["Gat.c"], g + l, wf + tech.RULES["Gat.c"])
            draw.box(cell, "Cont", xc - c2, wf + GATE_CONT_Y, xc + c2, wf + GATE_CONT_Y + 2 * c2)
        if self.fingers > 1:
            draw.box(cell, "GatPoly", gx[0], wf + GATE_POLY_TOP - 300, gx[-1] + l, wf + GATE_POLY_TOP)
        gl = min(self.gate_mid()[0] - GATE_PAD_HALF, gx[0])
        gr = max(self.gate_mid()[-1] + GATE_PAD_HALF, gx[-1] + l)
        gate = draw.box(cell, "Metal1", gl, wf + GATE_M1[0], gr, wf + GATE_M1[1])
        terms.append(draw.Term("G", "Metal1", gate))
        # S/D columns; a short finger's columns reach below the Activ to hold M1.d
        ext = -(-max(0, COL_AREA_LEN - wf) // tech.GRID) * tech.GRID
        cols = self.col_x()
        lo, hi = tech.RULES["Cnt.c"], wf - tech.RULES["Cnt.c"]
        drains = []
        for i, x in enumerate(cols):
            draw.cut_row(cell, "Cont", tech.RULES["Cnt.a"], tech.RULES["Cnt.b"], lo, hi, x, True)
            bottom = STRAP[0] - ext if (i % 2 == 0 and self.fingers > 1) else -ext
            col = draw.box(cell, "Metal1", x - c2, bottom, x + c2, wf)
            if self.fingers == 1:
                terms.append(draw.Term("S" if i == 0 else "D", "Metal1", col))
            elif i % 2 == 1:
                drains.append((x, col))
        if self.fingers > 1:
            strap = draw.box(cell, "Metal1", cols[0] - c2, STRAP[0] - ext,
                             cols[-1 if len(cols) % 2 else -2] + c2, STRAP[1] - ext)
            terms.append(draw.Term("S", "Metal1", strap))
            if len(drains) == 1:
                terms.append(draw.Term("D", "Metal1", drains[0][1]))
            else:
                yc = tech.snap(wf / 2)
                for x, _ in drains:
                    draw.via1(cell, x, yc)
                h = tech.VIA_PAD // 2
                m2 = draw.box(cell, "Metal2", drains[0][0] - h, yc - h, drains[-1][0] + h, yc + h)
                terms.append(draw.Term("D", "Metal2", m2))
        ybot = (STRAP[0] if self.fingers > 1 else 0) - ext
        device_wells(cell, self.kind, ac, ybot, wf + GATE_POLY_TOP)
        return terms

    def core_bbox(self) -> kdb.Box:
        """Activ, poly, Metal1 and pSD of the device without a ring."""
        ly = draw.new_layout()
        scratch = ly.create_cell("x")
        self.draw_device(scratch)
        return draw.drawn_bbox(scratch)

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        terms = self.draw_device(cell)
        if self.ring:
            bb = self.core_bbox()
            ring = GuardRing.around(self.kind_ring, bb, net="B")
            terms += ring.place(cell, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))["B"]
        return terms

    @property
    def kind_ring(self) -> str:
        return "sub" if self.kind == "n" else "nwell"
