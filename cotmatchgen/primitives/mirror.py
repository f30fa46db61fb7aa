"""CurrentMirror: the PMOS current mirror that sets the detector's ramp current, with its
reference optionally set by an rppd resistor.

Circuit (sg13_hv_pmos; every source and body on VDD, the n-well ring's net):

    MREF  N unit fingers, diode-connected: gate = drain = REF    (w = N x w_unit, ng = N)
    MOUT  1 unit finger, gate REF, drain OUT                     (w = w_unit, ng = 1)
    I_OUT = I_REF / N  (ratio N:1)
    with rref:  rppd from REF to the port RB, body on VSS (its substrate ring)

The reference device holds the N fingers and the output device the one finger: that is the
way round that divides the reference current by N (architecture Section 2, design review
finding 8: reference 20 to 50 uA, ramp current 0.5 to 1 uA). The reference branch is switched
off between searches by SW4B; that switch belongs to the level above (it sits in series with
RB), not to this primitive. A cascode is not drawn: `cascode=True` raises; the step-linearity
rows decide whether one is needed (architecture Section 2). The dummies are part of the strip:
`dummies=False` raises.

Sizing (the default, CurrentMirror() with default_rref()):
- The ramp current I_OUT is to be about 0.5 to 1 uA, at least 0.4 uA at ss, 3.0 V, 85 C (t8).
  A 1:1 mirror would need about 4.6 Mohm (finding 8); ratio N = 20 brings R into 50 to 120 kohm.
- I_REF = (VDD - |VGS|) / R. Each unit finger carries I_REF / N = about 1.05 uA at the default, the
  same current density in MREF and MOUT.
- |VGS| of a w = 1 um, l = 1 um hv PMOS finger at 1 uA, diode-connected, from a schematic-level
  ngspice operating point run for this issue (decks build/scratch_pm/sim/vgs_*.sp, not
  committed): 0.876 V at tt 27 C, 0.892 V at ss 85 C, 0.855 V at ff -40 C. The formula uses
  VGS_EST = 0.88 V.
- R for I_REF = 21 uA at tt, 3.3 V: (3.3 V - 0.88 V) / 21 uA = 115 kohm. default_rref() is
  Rppd(w=0.5, l=111.4, bends=1): leff = 2 x 111.4 + (2 / 1.85 x 0.506 + 0.18) = 223.53 um,
  R = 260 ohm x 223.53 / 0.506 + 2 x 70 ohm = 115.0 kohm (Rppd.ohms(), typical).
- Then I_REF = (3.3 - 0.88) V / 115.0 kohm = 21.0 uA and I_OUT = 1.05 uA (tt, 3.3 V).
  At ss, 3.0 V, 85 C with the wcs rppd (286 ohm/sq: 126.5 kohm) and |VGS| = 0.892 V:
  I_REF = 16.7 uA, I_OUT = 0.83 uA, above 0.4 uA. With the bcs rppd (234 ohm/sq:
  103.5 kohm), 3.3 V and the ff -40 C |VGS| of 0.855 V: I_OUT = 1.18 uA. These are hand
  figures from the formula; the rppd's temperature coefficient and the mirror's output
  resistance are not in them. The mirror bench (issue 4, item 6) measures the extracted cell: docs/mirror.md.

Layout: one Activ strip of N + 4 gates, left to right: a dummy, N // 2 REF fingers, the OUT
finger, a middle dummy, N - N // 2 REF fingers, a dummy. The OUT finger's drain column cannot
be shared with a REF finger (their drains differ) nor, with one strip and shared columns, left
open, so a third dummy stands beside it; the OUT finger then lies half a gate pitch from the
centroid of the REF fingers (for N even). The dummies' gates are on VDD through a Metal1 line
above the gates; their contacts sit 0.69 um above the Activ, clear of the REF gate bars. Every
REF drain column runs up into its gate bar (the diode); the two REF bars join on Metal2 over the
middle. The source columns run down to a Metal1 strap below the Activ. OUT is a Via1 on its
column and a Metal2 stub down past the strap. With `ring` the strip stands in an n+ n-well ring
(VDD) and the strap and the dummy line reach the ring. With `rref` the rppd stands below, turned
to lie along x with its heads at the left, in its own p+ substrate ring without thick oxide
(Rppd(ring=True)), 1.4 um Activ to Activ from the n-well ring (NW.f1: 0.62 um from the n-well
edge, which lies 0.62 um outside the ring's Activ); REF runs on Metal2 from the left end of the
REF line down to the PLUS head; MINUS is RB.

Two rows (`rows=2`, issue 10): the same devices in two strips of one n+ n-well ring, so that
the cell with a folded rppd is near square and fits under the capacitor array (design review
finding 13). The upper strip A is the strip above with N // 2 REF fingers around the OUT
finger: a dummy, N // 4 REF fingers, the OUT finger, the middle dummy, the rest of its REF
fingers, a dummy. The lower strip B holds the other REF fingers between two dummies, one gate
pitch in from strip A's ends, so that every gate of B stands under a gate of A and, for N // 2
even, the REF fingers of both strips share one centroid in x (N // 2 odd: below). Both strips face up (gates above the Activ);
strip A's source strap lies 0.18 um (M1.b) above strip B's dummy line. REF: strip A's REF line
(Metal2) and a Metal2 trunk from its left via straight down, with a Via1 on strip B's REF bar,
on through the ring to a jog between the two rings and down to the PLUS head. The rppd (bends
odd, both heads on one side) stands below, mirrored so that its heads face the strips, centred
under the n-well ring, in its own p+ substrate ring, 1.4 um Activ to Activ from the n-well ring
as above. OUT is strip A's Via1 and Metal2 stub. For N // 2 even the OUT finger's centroid lies
half a gate pitch left of the REF fingers' in x and, in y, half the strip pitch above it (A holds
OUT and N // 2 of the REF fingers). For N // 2 odd strip A holds one REF finger more right of
the middle dummy than left of the OUT finger: for N = 10 (the detector's mirror) strip A's REF
centroid lies 0.2 gate pitch right of strip B's, and the OUT finger 1.1 gate pitch left of the
REF fingers' common centroid.

Reset (`reset=True`, two rows only; issue 17): strip A's right dummy MDR stands between a REF
drain column and a VDD source column. Its gate is taken off the dummies' line and becomes the
port RST (a Via1 and a Metal2 pad on its high contact; the dummies' line ends M1.b before the
pad and reaches the ring on the left only). While RST is high MDR is off, as every dummy is;
while RST is low it holds REF at VDD, so the mirror carries no current and starts every ramp
from the same state (the detector drives RST from its ramp enable). The strip's geometry is
unchanged.

folded_rref(): Rppd(w=0.5, l=6.75, bends=29): 30 stripes, leff = 30 x 6.75 + 29 x (2 / 1.85 x
0.506 + 0.18) = 223.58 um, R = 260 ohm x 223.58 / 0.506 + 140 ohm = 115.02 kohm (Rppd.ohms(),
typical), the value of default_rref() within 0.03 %; its 30 stripes at 0.68 um pitch (20.22 um)
fill the width of the two-row strip's ring.
"""

from __future__ import annotations

import math

from dataclasses import dataclass, replace

import klayout.db as kdb

from .. import draw, tech
from .base import Primitive, check_int, um
from .mos import GATE_M1, STRAP, COL_AREA_LEN, HvMos
from .pair import H, LEVELS, draw_strip, gate_bar
from .ring import GuardRing
from .rppd import PS, RSH, Rppd

RATIO_MAX = tech.FINGERS_MAX - 4   # the strip's N + 4 gates within HvMos's finger bound
VGS_EST = 0.88          # V, |VGS| at 1 uA per 1/1 um finger (ngspice, tt 27 C; docstring)
# |VGS| of a diode-connected 1/1 um hv PMOS finger at 1 uA and 2 uA, tt 27 C, 3.3 V: a
# schematic-level ngspice operating point (issue 17, a scratch deck, not committed; it read
# 0.7938, 0.8756, 0.9357, 0.9853, 1.0285 and 1.0674 V at 0.5 to 3 uA in 0.5 uA steps). The
# square law through the two points, |VGS| = VT + K sqrt(I), meets the other four within 5 mV.
VGS_POINTS = ((1e-6, 0.8756), (2e-6, 0.9853))
VDD_NOM = 3.3           # V
BODY_M1 = (640, 900)    # the dummies' Metal1 line above the Activ top (their contacts 690..850)
RING_GAP = 1400         # n-well ring outer Activ to the rppd's substrate ring outer Activ
OUT_STUB = 400          # the OUT Metal2 stub reaches this far below the source strap
RST_PAD = 230           # reset=True: the RST pads (290 nm wide) reach this far below the via:
                        # 520 nm long, above M1.d (0.09 um2) and M2.d (0.144 um2)
ROWS = (1, 2)           # strips of the drawn mirror
ROW_PITCH = 2560        # two rows: strip B's Activ bottom to strip A's (B's dummy line top 1900,
                        # M1.b 180, A's strap 480 below its Activ)


def rref_for(ohms: float, w: float = 0.5, bends: int = 1) -> Rppd:
    """The Rppd (in its own ring) whose typical value is nearest to `ohms`, l on the grid."""
    weff = w + 0.006
    rz = 2 * 35e-6 / (w * 1e-6)
    leff = (ohms - rz) * weff / RSH["typ"]
    seg = (leff - (2 / 1.85 * weff + PS / 1000) * bends) / (bends + 1)
    return Rppd(w=w, l=round(seg / 0.005) * 0.005, bends=bends, ring=True)


def default_rref() -> Rppd:
    """The detector's reference resistor: about 115 kohm (docstring arithmetic)."""
    return Rppd(w=0.5, l=111.4, bends=1, ring=True)


def folded_rref() -> Rppd:
    """The same resistor folded to 30 stripes, 115.02 kohm (docstring arithmetic), for the
    two-row mirror."""
    return Rppd(w=0.5, l=6.75, bends=29, ring=True)


@dataclass(frozen=True)
class CurrentMirror(Primitive):
    kind: str = "p"              # PMOS only
    w_unit: float = 1.0          # um, one unit finger
    l: float = 1.0               # um
    ratio: int = 20              # N: REF fingers per OUT finger
    dummies: bool = True         # dummies at both ends (and beside OUT); always drawn
    ring: bool = False           # n-well ring around the strip (VDD)
    rref: Rppd | None = None     # the reference resistor, REF to RB
    cascode: bool = False        # not drawn: True raises
    rows: int = 1                # strips: 1, or 2 in one ring (docstring, two rows)
    reset: bool = False          # strip A's right dummy MDR gated by the port RST (docstring)
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if self.kind != "p":
            raise ValueError(f"kind: {self.kind!r} is not 'p'; this mirror is PMOS only")
        check_int("ratio", self.ratio, 1, RATIO_MAX)
        if self.dummies is not True:
            raise ValueError(f"dummies: {self.dummies!r}; the strip is drawn with its dummies "
                             f"only (True)")
        if self.cascode:
            raise ValueError("cascode: True is not drawn by this primitive (bound: False)")
        check_int("rows", self.rows, ROWS[0], ROWS[-1])
        if self.rows == 2:
            # strip B needs a REF gate under strip A's OUT finger: N // 4 >= 1
            check_int("ratio", self.ratio, 4, RATIO_MAX)
            if not self.ring:
                raise ValueError("ring: False with rows = 2; the two strips are drawn in one "
                                 "n-well ring only (True)")
            if self.rref is not None and self.rref.bends % 2 == 0:
                raise ValueError(f"rref: bends {self.rref.bends} is even; the two-row mirror "
                                 f"takes an rppd with both heads on one side (odd bends)")
        if self.reset is not False:
            if self.reset is not True:
                raise ValueError(f"reset: {self.reset!r} is not True or False")
            if self.rows != 2:
                raise ValueError(f"reset: True with rows = {self.rows}; the reset switch is "
                                 f"drawn in the two-row mirror only (rows = 2)")
            if self.col_nets()[-2] != "REF":
                raise ValueError(f"reset: strip A's right dummy does not stand on a REF column "
                                 f"(ratio {self.ratio})")
        if self.rref is not None:
            if not isinstance(self.rref, Rppd):
                raise ValueError(f"rref: {self.rref!r} is not an Rppd or None")
            if self.rref.kit != self.kit:
                raise ValueError(f"rref: kit {self.rref.kit!r} differs from {self.kit!r}")
            if not self.ring:
                raise ValueError("ring: False with rref; the rppd's body is its substrate "
                                 "ring, so the mirror with rref is drawn with rings (True)")
        self.ref_device()
        self.out_device()

    def ref_device(self) -> HvMos:
        return HvMos("p", tech.nm(self.w_unit, "w_unit") * self.ratio / 1000, self.l,
                     fingers=self.ratio, kit=self.kit)

    def out_device(self) -> HvMos:
        return HvMos("p", self.w_unit, self.l, fingers=1, kit=self.kit)

    @property
    def name(self) -> str:  # type: ignore[override]
        if self.cell_name:
            return self.cell_name
        d = self.out_device()
        s = f"mirrorp_w{d.w_nm / 1000:g}_l{d.l_nm / 1000:g}_r{self.ratio}".replace(".", "p")
        if self.rows == 2:
            s += "_rows2"
        if self.reset:
            s += "_rst"
        if self.rref is not None:
            s += "_" + replace(self.rref, ring=False, cell_name="").name
        return s + ("_ring" if self.ring else "")

    @property
    def ports(self) -> list[str]:
        return (["VDD", "OUT", "REF"] + (["RB", "VSS"] if self.rref is not None else [])
                + (["RST"] if self.reset else []))

    # sizing
    def i_ref(self, vdd: float = VDD_NOM, vgs: float = VGS_EST, corner: str = "typ") -> float:
        """I_REF = (VDD - |VGS|) / R, A, with R = rref.ohms(corner); needs rref."""
        if self.rref is None:
            raise ValueError("rref: None; I_REF is set outside this mirror")
        return (vdd - vgs) / self.rref.ohms(corner)

    def i_out(self, vdd: float = VDD_NOM, vgs: float = VGS_EST, corner: str = "typ") -> float:
        """I_OUT = I_REF / N, A."""
        return self.i_ref(vdd, vgs, corner) / self.ratio

    def vgs_at(self, i_finger: float) -> float:
        """|VGS| of one unit finger at the current i_finger (A), tt 27 C: the square law through
        VGS_POINTS, taken on 1/1 um fingers (so only for w_unit = l = 1 um)."""
        if (self.w_unit, self.l) != (1.0, 1.0):
            raise ValueError(f"vgs_at: VGS_POINTS are for 1/1 um fingers, not "
                             f"{self.w_unit:g}/{self.l:g} um")
        if not (isinstance(i_finger, (int, float)) and math.isfinite(i_finger) and i_finger > 0):
            raise ValueError(f"vgs_at: {i_finger!r} A is not a positive current")
        (i1, v1), (i2, v2) = VGS_POINTS
        k = (v2 - v1) / (math.sqrt(i2) - math.sqrt(i1))
        return v1 - k * math.sqrt(i1) + k * math.sqrt(i_finger)

    def i_out_solved(self, vdd: float = VDD_NOM, corner: str = "typ") -> float:
        """I_OUT = I_REF / N with I_REF = (VDD - |VGS|) / R and |VGS| the finger's own at its
        current I_REF / N (vgs_at): the fixed point, from |VGS| = VGS_EST (typical models;
        corner sets R only). A, to 1e-12 A relative; fails if it does not settle in 50 steps."""
        i = self.i_out(vdd, VGS_EST, corner)
        for _ in range(50):
            nxt = self.i_ref(vdd, self.vgs_at(i), corner) / self.ratio
            if abs(nxt - i) <= 1e-12 * abs(i):
                return nxt
            i = nxt
        raise ValueError("i_out_solved: the operating point did not settle in 50 steps")

    # the strip
    @property
    def n_a(self) -> int:
        """REF fingers in the strip that holds the OUT finger (strip A)."""
        return self.ratio if self.rows == 1 else self.ratio // 2

    @property
    def n_left(self) -> int:
        return self.n_a // 2

    def gate_nets(self) -> list[str]:
        """dummy, REF x n_left, OUT finger (gate REF), middle dummy, REF x (n_a - n_left),
        dummy (strip A; the one strip when rows = 1)."""
        nl, nr = self.n_left, self.n_a - self.n_left
        return ["VDD"] + ["REF"] * (nl + 1) + ["VDD"] + ["REF"] * nr + ["VDD"]

    def gate_nets_b(self) -> list[str]:
        """Strip B (rows = 2): dummy, REF x (N - n_a), dummy."""
        return ["VDD"] + ["REF"] * (self.ratio - self.n_a) + ["VDD"]

    def col_nets_b(self) -> list[str]:
        """Strip B's columns: VDD, then VDD and REF alternating under the REF fingers, VDD."""
        nb = self.ratio - self.n_a
        return ["VDD"] + ["VDD" if k % 2 == 0 else "REF" for k in range(nb + 1)] + ["VDD"]

    def strips(self) -> list[list[str]]:
        """Column nets of every drawn strip, top strip first."""
        return [self.col_nets()] + ([self.col_nets_b()] if self.rows == 2 else [])

    def col_nets(self) -> list[str]:
        """Net of each column of strip A (drain nets REF and OUT, source VDD)."""
        nl, nr = self.n_left, self.n_a - self.n_left
        cols = ["VDD"]
        for k in range(1, nl + 3):   # left group: ends with VDD | OUT finger | OUT
            d = nl + 2 - k
            cols.append("OUT" if d == 0 else ("VDD" if d % 2 else "REF"))
        for i in range(nr + 1):      # right group: starts on VDD after the middle dummy
            cols.append("VDD" if i % 2 == 0 else "REF")
        cols.append("VDD")
        return cols

    def spice_body(self) -> list[str]:
        ref, out = self.ref_device(), self.out_device()
        cols = self.col_nets()
        nl = self.n_left
        lines = [
            ref.device_line("MREF", "REF", "REF", "VDD", "VDD"),
            out.device_line("MOUT", "OUT", "REF", "VDD", "VDD"),
            out.device_line("MDL", cols[1], "VDD", "VDD", "VDD"),
            out.device_line("MDM", "OUT", "VDD", "VDD", "VDD"),
            out.device_line("MDR", cols[-2], "RST" if self.reset else "VDD", "VDD", "VDD"),
        ]
        # the middle dummy sits between OUT (column nl + 2) and VDD (column nl + 3)
        assert cols[nl + 2] == "OUT" and cols[nl + 3] == "VDD"
        if self.rows == 2:
            cb = self.col_nets_b()
            lines += [out.device_line("MDLB", cb[1], "VDD", "VDD", "VDD"),
                      out.device_line("MDRB", cb[-2], "VDD", "VDD", "VDD")]
        if self.rref is not None:
            r = self.rref
            lines.append(f"XRREF REF RB VSS rppd w={um(tech.nm(r.w))} l={um(tech.nm(r.l))} "
                         f"b={r.bends} m=1")
        return lines

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        if self.rows == 2:
            return self._draw_two_rows(cell)
        d = self.out_device()
        wf, l = d.wf, d.l_nm
        cols, gates = self.col_nets(), self.gate_nets()
        dum = tuple(i for i, g in enumerate(gates) if g == "VDD")
        s = draw_strip(cell, "p", wf, l, cols, "VDD", COL_AREA_LEN, high=dum)
        c2 = tech.RULES["Cnt.a"] // 2
        sb, st = STRAP[0] - s.ext, STRAP[1] - s.ext
        vdd_cols = [s.cx[i] for i, c in enumerate(cols) if c == "VDD"]
        strap = kdb.Box(vdd_cols[0] - c2, sb, vdd_cols[-1] + c2, st)
        # REF bars: gates 1..nl+1 and nl+3..N+2, each over its REF drain columns too
        nl = self.n_left
        groups = [(1, nl + 1), (nl + 3, len(gates) - 2)]
        bars = []
        for a, b in groups:
            bar = gate_bar(cell, s, a, b)
            refs = [s.cx[i] for i in range(a, b + 2) if cols[i] == "REF"]
            for x in refs:
                draw.box(cell, "Metal1", x - c2, -s.ext, x + c2, wf + GATE_M1[1])
            left = min([bar.left] + [x - c2 for x in refs])
            right = max([bar.right] + [x + c2 for x in refs])
            bars.append(draw.box(cell, "Metal1", left, bar.bottom, right, bar.top))
        # REF: the two bars joined on Metal2 (via on the OUT finger's and the next REF gate)
        xa, xb = s.mid(nl + 1), s.mid(nl + 3)
        y_ref = wf + LEVELS[0]
        for x in (xa, xb):
            draw.via1(cell, x, y_ref)
        ref_line = draw.box(cell, "Metal2", xa - H, y_ref - H, xb + H, y_ref + H)
        # OUT: Via1 on its column, Metal2 stub down past the source strap
        xo = s.cx[nl + 2]
        yo = tech.snap((wf - s.ext) / 2)
        draw.via1(cell, xo, yo)
        out = draw.box(cell, "Metal2", xo - H, sb - OUT_STUB, xo + H, yo + H)
        # dummies' gates: one Metal1 line over their high contacts
        body = draw.box(cell, "Metal1", s.gx[0], wf + BODY_M1[0], s.gx[-1] + l, wf + BODY_M1[1])
        terms = [draw.Term("OUT", "Metal2", out)]
        if self.ring:
            bb = draw.drawn_bbox(cell, ("Activ", "GatPoly", "Metal1", "Metal2", "pSD"))
            ring = GuardRing.around("nwell", bb, net="VDD")
            rt = ring.place(cell, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))
            reach = tech.RING_CLEAR + tech.RING_W // 2
            for bx in (strap, body):
                draw.box(cell, "Metal1", bb.left - reach, bx.bottom, bb.right + reach, bx.top)
            terms.insert(0, rt["VDD"][0])
            if self.rref is not None:
                terms += self._rref(cell, bb, ring, y_ref, ref_line)
            else:
                terms.append(draw.Term("REF", "Metal2", ref_line))
        else:
            # the dummy line down the left side to the source strap
            x1 = vdd_cols[0] - c2 - tech.RULES["M1.b"]
            x0 = x1 - tech.RULES["M1.a"]
            draw.box(cell, "Metal1", x0, sb, x1, body.top)
            draw.box(cell, "Metal1", x0, body.bottom, body.right, body.top)
            terms.insert(0, draw.Term("VDD", "Metal1", draw.box(cell, "Metal1", x0, sb,
                                                                strap.right, st)))
            terms.append(draw.Term("REF", "Metal2", ref_line))
        return terms

    def _rref_outline(self) -> tuple[Rppd, kdb.Box, int]:
        """The reference rppd (with its ring), the drawn box of its body without the ring
        (drawn once in a scratch layout) and the ring's reach beyond that box, dbu."""
        r = replace(self.rref, ring=True, cell_name="")
        sly = draw.new_layout()  # the layout owns the scratch cell: keep it alive
        scratch = sly.create_cell("r")
        replace(r, ring=False).draw(scratch)
        rb = draw.drawn_bbox(scratch, ("GatPoly", "PolyRes", "Metal1", "pSD", "SalBlock"))
        return r, rb, tech.RING_CLEAR + tech.RING_W

    def _rref(self, cell: kdb.Cell, bb: kdb.Box, ring: GuardRing, y_ref: int,
              ref_line: kdb.Box) -> list[draw.Term]:
        """The rppd in its substrate ring below the n-well ring, turned to lie along x with its
        heads at the left; REF on Metal2 from the left end of the REF line down to PLUS."""
        r, rb, e = self._rref_outline()
        rot = kdb.Trans(kdb.Trans.R270, 0, 0)
        r_outer = rb.enlarged(e, e).transformed(rot)
        m_outer = bb.enlarged(e, e)
        t = kdb.Trans(kdb.Trans.R270, m_outer.left - r_outer.left,
                      m_outer.bottom - RING_GAP - r_outer.top)
        rt = r.place(cell, t)
        p = rt["PLUS"][0].box.center()
        draw.via1(cell, p.x, p.y)
        line = draw.wire(cell, "Metal2", [(ref_line.left + H, y_ref), (p.x, y_ref), (p.x, p.y)],
                         tech.VIA_PAD)
        return [draw.Term("REF", "Metal2", ref_line),
                draw.Term("RB", "Metal1", rt["MINUS"][0].box),
                draw.Term("VSS", "Metal1", rt["VSS"][0].box)]

    # two rows (docstring)
    def _draw_two_rows(self, cell: kdb.Cell) -> list[draw.Term]:
        d = self.out_device()
        wf, l = d.wf, d.l_nm
        c2 = tech.RULES["Cnt.a"] // 2
        pitch = l + tech.SD_INNER
        ly = cell.layout()
        # strip A in its own cell, placed at y = ROW_PITCH; strip B at the origin, one pitch in
        cols_a, gates_a = self.col_nets(), self.gate_nets()
        cols_b, gates_b = self.col_nets_b(), self.gate_nets_b()
        a_cell = ly.create_cell(f"{self.name}_stripa")
        b_cell = ly.create_cell(f"{self.name}_stripb")
        dum_a = tuple(i for i, g in enumerate(gates_a) if g == "VDD")
        dum_b = tuple(i for i, g in enumerate(gates_b) if g == "VDD")
        sa = draw_strip(a_cell, "p", wf, l, cols_a, "VDD", COL_AREA_LEN, high=dum_a)
        sb_ = draw_strip(b_cell, "p", wf, l, cols_b, "VDD", COL_AREA_LEN, high=dum_b)
        ta = kdb.Trans(0, ROW_PITCH)
        tb = kdb.Trans(pitch, 0)
        cell.insert(kdb.CellInstArray(a_cell.cell_index(), ta))
        cell.insert(kdb.CellInstArray(b_cell.cell_index(), tb))
        ya, dx = ROW_PITCH, pitch
        # strip A: REF bars (with the diode columns), the REF line, OUT, the dummy line
        nl = self.n_left
        for a, b in [(1, nl + 1), (nl + 3, len(gates_a) - 2)]:
            bar = gate_bar(a_cell, sa, a, b)
            refs = [sa.cx[i] for i in range(a, b + 2) if cols_a[i] == "REF"]
            for x in refs:
                draw.box(a_cell, "Metal1", x - c2, -sa.ext, x + c2, wf + GATE_M1[1])
            draw.box(a_cell, "Metal1", min([bar.left] + [x - c2 for x in refs]), bar.bottom,
                     max([bar.right] + [x + c2 for x in refs]), bar.top)
        xa, xb = sa.mid(nl + 1), sa.mid(nl + 3)
        y_ref = ya + wf + LEVELS[0]
        for x in (xa, xb):
            draw.via1(cell, x, y_ref)
        ref_line = draw.box(cell, "Metal2", xa - H, y_ref - H, xb + H, y_ref + H)
        xo = sa.cx[nl + 2]
        yo = ya + tech.snap((wf - sa.ext) / 2)
        draw.via1(cell, xo, yo)
        strap_a = (ya + STRAP[0] - sa.ext, ya + STRAP[1] - sa.ext)
        out = draw.box(cell, "Metal2", xo - H, strap_a[0] - OUT_STUB, xo + H, yo + H)
        # the dummies' line; with `reset` it ends M1.b before the pad of the right dummy's
        # gate (MDR), which is the port RST on Metal2 (a Via1 on its high contact)
        rst = None
        a_right = sa.gx[-1] + l
        if self.reset:
            xr, yr = sa.mid(len(gates_a) - 1), wf + 770
            a_right = xr - H - tech.RULES["M1.b"]
            draw.via1(a_cell, xr, yr)
            # the pads reach RST_PAD below the via for the least Metal1 and Metal2 areas
            for layer in ("Metal1", "Metal2"):
                pad = draw.box(a_cell, layer, xr - H, yr - H - RST_PAD, xr + H, yr + H)
            rst = pad.transformed(ta)
        body_a = draw.box(a_cell, "Metal1", sa.gx[0], wf + BODY_M1[0], a_right,
                          wf + BODY_M1[1]).transformed(ta)
        body_a_right = body_a.right
        body_a = (body_a.bottom, body_a.top)
        # strip B: one REF bar with its diode columns, the dummy line
        bar = gate_bar(b_cell, sb_, 1, len(gates_b) - 2)
        refs = [sb_.cx[i] for i, c in enumerate(cols_b) if c == "REF"]
        for x in refs:
            draw.box(b_cell, "Metal1", x - c2, -sb_.ext, x + c2, wf + GATE_M1[1])
        draw.box(b_cell, "Metal1", min([bar.left] + [x - c2 for x in refs]), bar.bottom,
                 max([bar.right] + [x + c2 for x in refs]), bar.top)
        body_b = draw.box(b_cell, "Metal1", sb_.gx[0], wf + BODY_M1[0], sb_.gx[-1] + l,
                          wf + BODY_M1[1]).transformed(tb)
        body_b = (body_b.bottom, body_b.top)
        strap_b = (STRAP[0] - sb_.ext, STRAP[1] - sb_.ext)
        # the REF trunk lands on strip B's bar under strip A's OUT finger (a REF gate of B)
        k = round((xa - dx - sb_.mid(0)) / pitch)
        if not (1 <= k <= len(gates_b) - 2) or dx + sb_.mid(k) != xa:
            raise ValueError(f"rows: strip B has no REF gate under strip A's OUT finger "
                             f"(ratio {self.ratio})")
        y_rb = wf + LEVELS[0]
        draw.via1(cell, xa, y_rb)
        if ROW_PITCH + STRAP[0] - sa.ext - (wf + BODY_M1[1]) < tech.RULES["M1.b"]:
            raise ValueError("rows: strip A's strap is closer than M1.b to strip B's dummy line")
        # the ring around both strips; straps and dummy lines reach it
        bb = draw.drawn_bbox(cell, ("Activ", "GatPoly", "Metal1", "Metal2", "pSD"))
        ring = GuardRing.around("nwell", bb, net="VDD")
        rt = ring.place(cell, kdb.Trans(bb.left - tech.RING_CLEAR, bb.bottom - tech.RING_CLEAR))
        reach = tech.RING_CLEAR + tech.RING_W // 2
        for y0, y1 in (strap_a, body_a, strap_b, body_b):
            right = body_a_right if (rst is not None and (y0, y1) == body_a) else bb.right + reach
            draw.box(cell, "Metal1", bb.left - reach, y0, right, y1)
        terms = [rt["VDD"][0], draw.Term("OUT", "Metal2", out)]
        if rst is not None:
            terms.append(draw.Term("RST", "Metal2", rst))
        trunk_top = y_ref
        if self.rref is None:
            draw.box(cell, "Metal2", xa - H, y_rb - H, xa + H, trunk_top + H)
            return terms + [draw.Term("REF", "Metal2", ref_line)]
        return terms + self._rref_below(cell, bb, xa, trunk_top, ref_line)

    def _rref_below(self, cell: kdb.Cell, bb: kdb.Box, x_trunk: int, y_top: int,
                    ref_line: kdb.Box) -> list[draw.Term]:
        """The rppd in its substrate ring below the n-well ring, mirrored so that its heads
        face the strips, centred under it; REF on Metal2 from the trunk at x_trunk down to a
        jog between the rings and down to PLUS."""
        r, rb, e = self._rref_outline()
        flip = kdb.Trans(kdb.Trans.M0, 0, 0)
        r_outer = rb.enlarged(e, e).transformed(flip)
        m_outer = bb.enlarged(e, e)
        dx = tech.snap((m_outer.left + m_outer.right - r_outer.left - r_outer.right) / 2)
        t = kdb.Trans(kdb.Trans.M0, dx, m_outer.bottom - RING_GAP - r_outer.top)
        rt = r.place(cell, t)
        p = rt["PLUS"][0].box.center()
        draw.via1(cell, p.x, p.y)
        y_jog = tech.snap((m_outer.bottom + m_outer.bottom - RING_GAP) / 2)
        draw.wire(cell, "Metal2", [(x_trunk, y_top), (x_trunk, y_jog), (p.x, y_jog), (p.x, p.y)],
                  tech.VIA_PAD)
        return [draw.Term("REF", "Metal2", ref_line),
                draw.Term("RB", "Metal1", rt["MINUS"][0].box),
                draw.Term("VSS", "Metal1", rt["VSS"][0].box)]
