"""cotflag8: the sense amplifier with its replica, for m = 8 (architecture, Section 2, "Sense
amplifier (cell cotflag8)"; design review, findings 7 and 20). It flags DH <= k in the voltage
domain: the detector's floating gate against the floating gate of a replica whose inputs set
the threshold distance k, compared by a strobed latch one strobe after compare starts.

Ports (order fixed): VDD VSS VDDI A1..Am B1..Bm K1..Km SW1 SW2B SW3 CK CKB STROBE FLAG FLAGB.
No ramp control (SW4B): the decision is in the voltage domain and the searches end one strobe
after compare. Inner nets that the benches probe: GFD and GFR (the detector's and the
replica's floating gates), NOUTD and NOUTR (the inverters' outputs), G0D and G0R (C0's bottom
plates), CKGD, CKBGD, CKGR and CKBGR (the gates of MNCK and MPCKb of each CNCI).

Composition, every part from the detector's fields (a resize of the detector flows through):
- Detector front end (suffix D): the detector's XOR array on A, B, its capacitor array, its bias
  step (the transmission gate, the pull-up MPG0 and the two inverters of the break before
  make, on SW2B), its CNCI with the reset switch SW1, and its clock gate.
- Replica (suffix R): the same XOR array, capacitor array, G0 switch and pull-up, CNCI and clock
  gate. Its XOR gates compare the thermometer word K1..Km (K_i = 1 for i <= k) with a stored
  word of zeros (each B input on VSS), so G_i of the replica falls in compare for i <= k. Its
  SW2B is held low through the whole cycle: the transmission gate's NMOS gate on VSS and PMOS
  gate on VDD (off), the pull-up's gate on VSS (on), so G0R stays at VDD. The replica's C_TOT
  then holds the same devices as the detector's (the open switch's junctions included), and
  no bias step reaches its GF (design review, finding 7).
- No ramp mirror and no time-domain output stage.
- Clock devices: the detector's clock gate reads its output stage (QD on the NOR2 that drives
  MNCK's gate, QN on the NAND2 that drives MPCKb's). cotflag8 has no output stage, so each
  front end keeps its own clock gate with those inputs at the levels they hold before a
  decision: QD on VSS and QN on VDD. Then CKG = NOT (CKB + 0) = CK and CKBG = NOT (CK . 1) =
  CKB: each CNCI's clock devices follow CK and CKB through the same two gates, with the same
  delay and edges into the same load as the detector's before its decision, and the two CNCIs
  are driven alike. The clocks stay on from compare to the restore: there is no decision in
  the time domain to gate them off.
- The strobed latch (field `latch`, cells/latch.py): INP on GFD, INN on GFR, FLAG = Q and FLAGB
  = QB. While STROBE is low both are low; after STROBE rises FLAG goes high when V(GFD) >
  V(GFR), that is DH <= k, and holds until STROBE falls.

Compare levels (architecture, Section 2, margin): detector V_INV + a step - DH step with
a = (VDD - V_INV) / VDD, replica V_INV - k step; the difference is (k - DH + a) step plus the
two CNCIs' offset difference.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .. import tech
from ..primitives.base import Primitive
from .detector import Detector

LATCH_PORTS = ["VDD", "VSS", "INP", "INN", "STROBE", "Q", "QB"]


def ports_for(m: int) -> list[str]:
    return (["VDD", "VSS", "VDDI"] + [f"A{i}" for i in range(1, m + 1)]
            + [f"B{i}" for i in range(1, m + 1)] + [f"K{i}" for i in range(1, m + 1)]
            + ["SW1", "SW2B", "SW3", "CK", "CKB", "STROBE", "FLAG", "FLAGB"])


def default_latch() -> Primitive:
    """The strobed latch of cells/latch.py (StrobedLatch, the latch designer's cell)."""
    from .latch import StrobedLatch  # type: ignore[import-not-found]
    return StrobedLatch()


@dataclass(frozen=True)
class Cotflag8(Primitive):
    detector: Detector = field(default_factory=Detector)
    latch: Primitive = field(default_factory=default_latch)
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        if not isinstance(self.detector, Detector):
            raise ValueError(f"detector: {self.detector!r} is not a Detector")
        if list(self.latch.ports) != LATCH_PORTS:
            raise ValueError(f"latch: ports {list(self.latch.ports)}, not {LATCH_PORTS}")

    @property
    def m(self) -> int:
        return self.detector.m

    @property
    def name(self) -> str:  # type: ignore[override]
        return self.cell_name or f"cotflag{self.m}"

    @property
    def ports(self) -> list[str]:
        return ports_for(self.m)

    def subckts(self) -> list[Primitive]:
        d = self.detector
        gs = d.gates()
        return [d.cnci, d.caparray(), d.xor, d.g0_switch, gs["inv"], gs["nor2"], gs["nand2"],
                self.latch]

    def front_end(self, sfx: str) -> list[str]:
        """The lines of one front end: sfx "D", the detector's (A, B, SW2B), or "R", the
        replica's (K against zeros, SW2B held low)."""
        if sfx not in ("D", "R"):
            raise ValueError(f"front end: {sfx!r} is not D (detector) or R (replica)")
        d = self.detector
        gs = d.gates()
        m = self.m
        gf, nout, ckg, ckbg = f"GF{sfx}", f"NOUT{sfx}", f"CKG{sfx}", f"CKBG{sfx}"
        gi = " ".join(f"G{i}{sfx}" for i in range(m + 1))
        rep = sfx == "R"
        what = "replica" if rep else "detector"
        lines = [
            f"* {what} front end: clocked neuron inverter and reset switch",
            f"XCNCI{sfx} VDD VSS VDDI {gf} {nout} SW1 {ckg} {ckbg} {d.cnci.name}",
            f"XCAP{sfx} {gf} {gi} VSS {d.caparray().name}",
        ]
        if rep:
            lines.append("* XOR array: the thermometer word K against a stored word of zeros")
        else:
            lines.append("* XOR array")
        for i in range(1, m + 1):
            a, b = (f"K{i}", "VSS") if rep else (f"A{i}", f"B{i}")
            lines.append(f"XXOR{sfx}{i} {a} {b} SW3 G{i}{sfx} VDD VSS {d.xor.name}")
        if rep:
            lines += [
                "* no bias step: SW2B held low, the G0 switch off, the pull-up on (G0R at VDD)",
                f"XSWG0{sfx} {gf} G0{sfx} VSS VDD VDD VSS {d.g0_switch.name}",
                d.g0_pullup.device_line(f"MPG0{sfx}", f"G0{sfx}", "VSS", "VDD", "VDD"),
            ]
        else:
            lines += [
                "* bias step: G0 on GF while SW2B is high, on VDD after (break before make)",
                f"XINVSW2 SW2B SW2 VDD VSS {gs['inv'].name}",
                f"XINVSW2D SW2 SW2BD VDD VSS {gs['inv'].name}",
                f"XSWG0{sfx} {gf} G0{sfx} SW2B SW2 VDD VSS {d.g0_switch.name}",
                d.g0_pullup.device_line(f"MPG0{sfx}", f"G0{sfx}", "SW2BD", "VDD", "VDD"),
            ]
        lines += [
            "* clock gate with its decision inputs at their released levels (QD low, QN high)",
            f"XNORCK{sfx} CKB VSS {ckg} VDD VSS {gs['nor2'].name}",
            f"XNANDCK{sfx} CK VDD {ckbg} VDD VSS {gs['nand2'].name}",
        ]
        return lines

    def spice_body(self) -> list[str]:
        return (self.front_end("D") + self.front_end("R") + [
            "* strobed latch: INP the detector's floating gate, INN the replica's",
            f"XLATCH VDD VSS GFD GFR STROBE FLAG FLAGB {self.latch.name}",
        ])

    def draw(self, cell):  # pragma: no cover - laid out in step 7(b)
        raise NotImplementedError("cotflag8 has its schematic only; its layout is step 7(b)")
