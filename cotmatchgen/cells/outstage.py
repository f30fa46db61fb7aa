"""OutputStage: the detector's output stage drawn alone (cell outstage): the DEC inverter, the
two CKD delay inverters, the AOI31 + NOR2 latch and the three buffer inverters, connected as
the detector's netlist connects them (cells/detector.py, the lines from "output stage" on):

    XDEC  NOUT -> DEC                 the set level's inverter (Detector.dec)
    XDLY1 CK -> CKD1, XDLY2 CKD1 -> CKD   long-channel inverters (Detector.delay)
    XSET  QB = NOT (DEC . SW3 . CKD + Q)  aoi31 (Detector.gates()["aoi31"])
    XRST  Q = NOT (SW1 + QB)              nor2 (Detector.gates()["nor2"])
    XBUF1 Q -> QN, XBUF2 QN -> OUT, XBUFD QN -> QD   inverters (Detector.gates()["inv"])

Ports (order fixed): NOUT SW3 CK SW1 OUT QD VDD VSS. QD leaves the stage because the ramp stop
and the clock gate read it; DEC, CKD1, CKD, Q, QB and QN are inner. The gates are fields, so
a resize of the detector flows through OutputStage.of(detector); the defaults are the
detector's default sizes from cells/sizes.py, which the detector imports too, so OutputStage()
equals OutputStage.of(Detector()). This module does not import the detector.

Layout. The eight gates stand in one row, left to right in the order of PLACED, each in its
own rings (cells/gates.py), their lower ring sides on one line and their p+ substrate rings
abutting: two neighbours share VSS through the joined ring Activ and Metal1. Above the row runs
a band of horizontal Metal2 tracks: VDD lowest, across the whole stage, then one track per
signal net, shared by nets whose spans do not meet (first fit, from the left). Each gate's
n-well ring reaches the VDD track by a Metal2 line from a Via1 on its upper side. Each gate
pin (cells/gates.py: an input on its PMOS gate via, Y on its PMOS strap) rises on Metal3 from a
Via2 on the pin to a Via2 on its net's track; Metal3 crosses the gates and the tracks without
touching their Metal1 and Metal2. The input ports' tracks run to the stage's left edge and
the output ports' to its right edge; VSS is labelled on the first gate's lower ring side. One
thick-oxide box covers all the gates (TGO.e).
"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Protocol

import klayout.db as kdb

from .. import draw, tech
from ..primitives.base import Primitive
from .logic import Gate
from .sizes import DEC, DELAY, LOGIC, glue_gates
from .strip import H, LH, Metal2, NoRoom, vline

PORTS = ["NOUT", "SW3", "CK", "SW1", "OUT", "QD", "VDD", "VSS"]
INPUTS = ("NOUT", "SW3", "CK", "SW1")    # their tracks run to the left edge
OUTPUTS = ("OUT", "QD")                  # to the right edge
# instance, gate field, nets in the gate's port order without VDD VSS (the detector's lines)
INSTANCES = (
    ("XDEC", "dec", ("NOUT", "DEC")),
    ("XDLY1", "delay", ("CK", "CKD1")),
    ("XDLY2", "delay", ("CKD1", "CKD")),
    ("XSET", "aoi31", ("DEC", "SW3", "CKD", "Q", "QB")),
    ("XRST", "nor2", ("SW1", "QB", "Q")),
    ("XBUF1", "inv", ("Q", "QN")),
    ("XBUF2", "inv", ("QN", "OUT")),
    ("XBUFD", "inv", ("QN", "QD")),
)
PLACED = ("XDLY1", "XDLY2", "XDEC", "XSET", "XRST", "XBUF1", "XBUF2", "XBUFD")
TRACK_PITCH = tech.VIA_PAD + tech.RULES["M2.b"]   # 500 nm: two tracks of via-pad height
BAND_GAP = 500        # nm from the highest ring's top to the VDD track's centre


def _track_box(lo: int, hi: int, y: int) -> kdb.Box:
    return kdb.Box(lo, y - H, hi, y + H)


class StageSizes(Protocol):
    """What OutputStage.of reads of a detector (cells/detector.py's Detector has each)."""

    @property
    def dec(self) -> Gate: ...

    @property
    def delay(self) -> Gate: ...

    @property
    def kit(self) -> str: ...

    def gates(self) -> dict[str, Gate]: ...


@dataclass(frozen=True)
class OutputStage(Primitive):
    dec: Gate = DEC
    delay: Gate = DELAY
    inv: Gate = field(default_factory=lambda: glue_gates(LOGIC)["inv"])
    nor2: Gate = field(default_factory=lambda: glue_gates(LOGIC)["nor2"])
    aoi31: Gate = field(default_factory=lambda: glue_gates(LOGIC)["aoi31"])
    kit: str = tech.KIT
    cell_name: str = "outstage"

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        for label, function in (("dec", "inv"), ("delay", "inv"), ("inv", "inv"),
                                ("nor2", "nor2"), ("aoi31", "aoi31")):
            g = getattr(self, label)
            if not isinstance(g, Gate) or g.function != function:
                raise ValueError(f"{label}: must be a Gate({function!r}), got {g!r}")
            if not g.ring:
                raise ValueError(f"{label}: {g.name} has no rings; the output stage places "
                                 f"each gate in its own rings")

    @classmethod
    def of(cls, detector: StageSizes) -> "OutputStage":
        """The output stage of this detector: its DEC, delay and glue gates."""
        gs = detector.gates()
        return cls(dec=detector.dec, delay=detector.delay, inv=gs["inv"], nor2=gs["nor2"],
                   aoi31=gs["aoi31"], kit=detector.kit)

    @property
    def name(self) -> str:  # type: ignore[override]
        return self.cell_name

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    def subckts(self) -> list[Primitive]:
        return [self.dec, self.delay, self.aoi31, self.nor2, self.inv]

    def spice_body(self) -> list[str]:
        return [f"{inst} {' '.join(nets)} VDD VSS {getattr(self, g).name}"
                for inst, g, nets in INSTANCES]

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        table = {inst: (getattr(self, g), nets) for inst, g, nets in INSTANCES}
        ly = cell.layout()
        # the row: lower ring sides on y = 0, substrate rings abutting
        x = 0
        pins: list[tuple[str, int, int]] = []     # (net, x, y) of each gate pin
        vdd_sides: list[kdb.Box] = []
        vss_side = None
        gate_boxes = kdb.Box()
        for inst in PLACED:
            g, nets = table[inst]
            terms = g.terms()
            vss = terms[[t.net for t in terms].index("VSS")].box
            t = kdb.Trans(x - vss.left, -vss.bottom)
            placed = g.place(cell, t)
            gate_boxes += g.gds(ly, pins=False).bbox().transformed(t)
            for port, net in zip(g.inputs + (g.output,), nets):
                c = placed[port][0].box.center()
                pins.append((net, c.x, c.y))
            vdd_sides.append(placed["VDD"][1].box)       # the n-well ring's upper side
            vss_side = vss_side or placed["VSS"][0].box
            x = vss.right + t.disp.x
        left, right = gate_boxes.left, gate_boxes.right

        # tracks: VDD lowest, then the signal nets, first fit from the left
        y_vdd = gate_boxes.top + BAND_GAP
        spans: dict[str, list[int]] = {}
        for net, px, _ in pins:
            s = spans.setdefault(net, [px - H, px + H])
            s[0], s[1] = min(s[0], px - H), max(s[1], px + H)
        for net in INPUTS:
            spans[net][0] = left
        for net in OUTPUTS:
            spans[net][1] = right
        tracks: list[int] = []                   # right end of each track's last span
        track_of: dict[str, int] = {}
        for net in sorted(spans, key=lambda n: (spans[n][0], spans[n][1], n)):
            lo, hi = spans[net]
            for i, end in enumerate(tracks):
                if end + tech.RULES["M2.b"] <= lo:
                    tracks[i] = hi
                    track_of[net] = i
                    break
            else:
                tracks.append(hi)
                track_of[net] = len(tracks) - 1
        y_track = {net: y_vdd + (i + 1) * TRACK_PITCH for net, i in track_of.items()}

        terms: dict[str, draw.Term] = {}
        vdd_track = draw.add(cell, "Metal2", _track_box(left, right, y_vdd))
        terms["VDD"] = draw.Term("VDD", "Metal2", vdd_track)
        for side in vdd_sides:
            cx, cy = tech.snap((side.left + side.right) / 2), tech.snap((side.bottom + side.top) / 2)
            draw.via1(cell, cx, cy)
            draw.box(cell, "Metal2", cx - LH, cy, cx + LH, y_vdd)
        for net, (lo, hi) in spans.items():
            b = draw.add(cell, "Metal2", _track_box(lo, hi, y_track[net]))
            if net in INPUTS or net in OUTPUTS:
                terms[net] = draw.Term(net, "Metal2", b)
        # Metal3 risers, each from a Via2 on its pin to a Via2 on its track; checked against
        # each other as the Metal2 lines of a gate are (M3.b and V2.b equal M2.b and V1.b)
        m3 = Metal2()
        for net, px, py in sorted(pins, key=lambda p: p[1]):
            yt = y_track[net]
            try:
                m3.fixed(f"{net} riser at x = {px} nm", net, vline(px, py, yt, (py, yt)),
                         [(px, py), (px, yt)])
            except NoRoom as e:
                raise ValueError(f"{self.name}: {e}") from None
            draw.box(cell, "Metal3", px - LH, py, px + LH, yt)
            draw.via2(cell, px, py)
            draw.via2(cell, px, yt)
        # one thick-oxide region over all the gates
        draw.add(cell, "ThickGateOx", gate_boxes)
        terms["VSS"] = draw.Term("VSS", "Metal1", vss_side)
        return [terms[p] for p in PORTS]
