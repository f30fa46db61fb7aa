"""Detector: the clocked neuron-CMOS Hamming-distance detector for m bits (cell cotmatch8 for
m = 8), after Figure 1 of "Short-circuit-current reduction by using a clocked neuron CMOS
inverter in a time-domain data coincidence detector" (Section 2.1) and the architecture,
Section 2.

Ports (order fixed): VDD VSS VDDI A1..Am B1..Bm SW1 SW2B SW3 SW4B CK CKB OUT.
Inner nets that the benches probe: GF (floating gate), NOUT (the inverter's output), G0 (C0's
bottom plate), CKG and CKBG (the gates of MNCK and MPCKb), DEC (the output stage), Q (the
latch), RAMP (ramp enable), MOUT, REF and RB (the ramp mirror's output, gate and rppd foot).

Blocks:
- XOR array: gate i drives G_i, the bottom plate of C_i, to VDD while SW3 is low and to
  NOT (A_i XOR B_i) while SW3 is high (logic.Gate("xorsw"), static CMOS, rail to rail).
- Capacitor array (caparray9 for m = 8): C0..Cm, one 16 fF cap_cmim unit each, top plates on
  GF; the ring of dummy units has its bottom plates on VSS and is C_P (architecture, Section 2,
  fixed capacitor C_P; the budget reviewer's option).
- Bias step: a transmission gate with half-size dummies joins G0 to GF while SW2B is high
  (its NMOS gate on SW2B, its PMOS gate on SW2 = NOT SW2B); a PMOS pulls G0 to VDD while
  SW2BD = NOT SW2 is low. SW2BD follows SW2B two inverter delays later, so the switch opens
  before the pull-up turns on (break before make, the paper's time lag).
- Ramp: the 10:1 rppd-biased PMOS mirror (the `mirror` field); MPSW4b joins its
  output to GF and MNREF closes its reference branch, both while RAMP = NOT (SW4B + QD) is high:
  the ramp current and the reference run in the ramp only and stop at the decision.
  Between ramps every node of the ramp path is held at a fixed level with no current (issue
  17; architecture, Section 2, the mirror's output node between ramps): the mirror's dummy MDR
  holds REF at VDD while RAMP is low (the rppd then carries no current, so RB sits at VDD
  too) and MNRST holds the mirror's output MOUT at VSS while SW4B is high. MNRST turns off
  as SW4B falls, two gate delays before MPSW4b turns on (break before make). Every ramp then
  starts from MOUT = 0 V and REF = VDD, whatever the idle time before it: MOUT's charge to
  the trip, C(MOUT) x V_trip, is the same in every search and adds a constant to t(DH).
- CNCI: the clocked neuron inverter with its reset switch SW1 (cell cnci). Its clock devices'
  gates are CKG = NOT (CKB + QD) (MNCK) and CKBG = NOT (CK . QN) (MPCKb): on while the clock
  is, off from the decision until SW1 clears the latch. QN falls one gate before QD rises, so
  MPCKb turns off before MNCK: with MNCK off first, MPneu and MPCKb lifted NOUT from about
  1.0 V to 2.6 V within 0.3 ns at the decision (issue 10, tt) and NOUT then floated high.
- Output stage: DEC = NOT NOUT through an inverter whose set level lies near V_INV (issue 17:
  1.35 to 1.50 V in the ramp, 1.52 to 1.59 V by DC, against V_INV of 1.44 to 1.56 V); the
  latch Q is set while DEC, SW3 and CKD are high and cleared while SW1 is high (reset wins):
  QB = NOT (DEC . SW3 . CKD + Q), Q = NOT (SW1 + QB). CKD is CK delayed by two long-channel
  inverters, so the latch can be set only once NOUT has settled after the clock turns on in
  compare (design review, finding 11). OUT = Q through two inverters.

Layout: cells/detector_layout.py (issue 11, architecture Section 8, step 5 (a)); its benches
run on the reduced extraction (benches/reduce.py, docs/cotmatch8.md, Section 10).
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import draw, tech
from ..primitives.base import Primitive, check_int
from ..primitives.caparray import CapArray
from ..primitives.mirror import CurrentMirror, folded_rref
from ..primitives.mos import HvMos
from ..primitives.switch import MosSwitch
from .cnci import Cnci
from .logic import Gate
from .sizes import DEC, DELAY, LOGIC, glue_gates

M_SUPPORTED = (8,)   # m = 16 (cotmatch16) comes with its own capacitor array, step 8


def ports_for(m: int) -> list[str]:
    return (["VDD", "VSS", "VDDI"] + [f"A{i}" for i in range(1, m + 1)]
            + [f"B{i}" for i in range(1, m + 1)] + ["SW1", "SW2B", "SW3", "SW4B", "CK", "CKB", "OUT"])


@dataclass(frozen=True)
class Detector(Primitive):
    m: int = 8
    cnci: Cnci = field(default_factory=Cnci)
    xor: Gate = field(default_factory=lambda: Gate("xorsw", wn=0.5, ln=0.6, wp=0.5, lp=0.5))
    mirror: CurrentMirror = field(default_factory=lambda: CurrentMirror(ratio=10, ring=True, rows=2,
                                                                       rref=folded_rref(),
                                                                       reset=True))
    g0_switch: MosSwitch = field(default_factory=lambda: MosSwitch("tg", 1.0, 0.6, dummy=True))
    g0_pullup: HvMos = field(default_factory=lambda: HvMos("p", 1.0, 0.5))
    ramp_switch: HvMos = field(default_factory=lambda: HvMos("p", 1.0, 0.5))
    ref_switch: HvMos = field(default_factory=lambda: HvMos("n", 2.0, 0.6))
    mout_reset: HvMos = field(default_factory=lambda: HvMos("n", 0.5, 0.6))
    logic: Gate = LOGIC           # the defaults of these three: cells/sizes.py
    dec: Gate = DEC
    delay: Gate = DELAY
    kit: str = tech.KIT
    cell_name: str = ""

    def __post_init__(self) -> None:
        tech.check_kit(self.kit)
        check_int("m", self.m, 1, 64)
        if self.m not in M_SUPPORTED:
            raise ValueError(f"m: {self.m} is not built; the detector is drawn for m in "
                             f"{M_SUPPORTED} (its capacitor array is caparray9)")
        if self.xor.function != "xorsw":
            raise ValueError(f"xor: {self.xor.function!r} is not the XOR input gate 'xorsw'")
        for label, g in (("logic", self.logic), ("dec", self.dec), ("delay", self.delay)):
            if g.function != "inv":
                raise ValueError(f"{label}: sizes are given as an inverter, got {g.function!r}")
        if self.g0_switch.kind != "tg":
            raise ValueError(f"g0_switch: {self.g0_switch.kind!r} is not a transmission gate")
        for label, dev, kind in (("g0_pullup", self.g0_pullup, "p"), ("ramp_switch", self.ramp_switch, "p"),
                                 ("ref_switch", self.ref_switch, "n"),
                                 ("mout_reset", self.mout_reset, "n")):
            if dev.kind != kind or dev.ring:
                raise ValueError(f"{label}: must be a {kind}MOS without a ring, got {dev}")
        if self.mirror.rref is None:
            raise ValueError("mirror: needs its rppd reference (rref); the bias is made inside")
        if not self.mirror.reset:
            raise ValueError("mirror: needs its reset switch (reset=True): REF is held at VDD "
                             "between ramps")

    @property
    def name(self) -> str:  # type: ignore[override]
        return self.cell_name or f"cotmatch{self.m}"

    @property
    def ports(self) -> list[str]:
        return ports_for(self.m)

    def caparray(self) -> CapArray:
        return CapArray(tuple((f"C{i}", 1) for i in range(self.m + 1)), cols=3,
                        cell_name=f"caparray{self.m + 1}")

    def gates(self) -> dict[str, Gate]:
        """The glue gates, each an inverter's sizes applied to its function."""
        return glue_gates(self.logic)

    def subckts(self) -> list[Primitive]:
        gs = self.gates()
        return [self.cnci, self.caparray(), self.xor, self.mirror, self.g0_switch,
                gs["inv"], gs["nor2"], gs["nand2"], gs["aoi31"], self.dec, self.delay]

    def spice_body(self) -> list[str]:
        gs = self.gates()
        inv, nor2, nand2, aoi31 = (gs["inv"].name, gs["nor2"].name, gs["nand2"].name,
                                   gs["aoi31"].name)
        cap = self.caparray()
        gi = " ".join(f"G{i}" for i in range(self.m + 1))
        lines = [
            "* clocked neuron inverter and reset switch; clock devices on the gated clock",
            f"XCNCI VDD VSS VDDI GF NOUT SW1 CKG CKBG {self.cnci.name}",
            "* capacitor array: C0..Cm on G0..Gm, the dummy ring (C_P) on VSS",
            f"XCAP GF {gi} VSS {cap.name}",
            "* XOR array",
        ]
        for i in range(1, self.m + 1):
            lines.append(f"XXOR{i} A{i} B{i} SW3 G{i} VDD VSS {self.xor.name}")
        lines += [
            "* bias step: G0 on GF while SW2B is high, on VDD after (break before make)",
            f"XINVSW2 SW2B SW2 VDD VSS {inv}",
            f"XINVSW2D SW2 SW2BD VDD VSS {inv}",
            f"XSWG0 GF G0 SW2B SW2 VDD VSS {self.g0_switch.name}",
            self.g0_pullup.device_line("MPG0", "G0", "SW2BD", "VDD", "VDD"),
            "* ramp: the mirror into GF and its reference branch, while RAMP is high; between",
            "* ramps REF is held at VDD (the mirror's RST on RAMP) and MOUT at VSS (MNRST on SW4B)",
            f"XMIR VDD MOUT REF RB VSS RAMP {self.mirror.name}",
            self.ramp_switch.device_line("MPSW4b", "GF", "RAMPB", "MOUT", "VDD"),
            self.ref_switch.device_line("MNREF", "RB", "RAMP", "VSS", "VSS"),
            self.mout_reset.device_line("MNRST", "MOUT", "SW4B", "VSS", "VSS"),
            f"XNORRAMP SW4B QD RAMP VDD VSS {nor2}",
            f"XINVRAMP RAMP RAMPB VDD VSS {inv}",
            "* clock gate: MNCK and MPCKb off from the decision until SW1; MPCKb first (CKBG from",
            "* QN, one gate before CKG from QD), so that NOUT is not pulled up once MNCK is off",
            f"XNORCK CKB QD CKG VDD VSS {nor2}",
            f"XNANDCK CK QN CKBG VDD VSS {nand2}",
            "* output stage: DEC inverter, set enable CKD, latch (reset wins), buffer",
            f"XDEC NOUT DEC VDD VSS {self.dec.name}",
            f"XDLY1 CK CKD1 VDD VSS {self.delay.name}",
            f"XDLY2 CKD1 CKD VDD VSS {self.delay.name}",
            f"XSET DEC SW3 CKD Q QB VDD VSS {aoi31}",
            f"XRST SW1 QB Q VDD VSS {nor2}",
            f"XBUF1 Q QN VDD VSS {inv}",
            f"XBUF2 QN OUT VDD VSS {inv}",
            f"XBUFD QN QD VDD VSS {inv}",
        ]
        return lines

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:
        from .detector_layout import draw_detector
        return draw_detector(self, cell)
