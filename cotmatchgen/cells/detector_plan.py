"""The layout plan of the detector cotmatch8 from measured parts: the spaces between blocks, the
single devices in their own rings, the stack's rows and the placement whose bounding box is
the prediction against the 1500 um2 row `area` (docs/floorplan.md). The detector's layout
(cells/detector_layout.py) takes CHANNEL, NW_SPACE, OWN_RING, own_ring_devices() and
swtg_parts() from here; the command line that prints the plan's tables, writes its GDS and
draws its picture is cotmatchgen/views/floorplan.py.

This module does not import the detector (cells/detector.py): each function that reads the
detector's netlist or parts takes the Detector as its parameter `det` (DetectorParts says
what it reads), so the detector's layout can use the plan without a circle of imports. It
imports no check either: the ring check on the plan's GDS runs on the caller's side
(cotmatchgen/views/floorplan.py says where).

The plan (every number in nm inside, um in the tables of the command line):
- Bottom band: the folded mirror at the left; to its right, CHANNEL apart, the CNCI (as listed,
  with its own rings) and above it the reference switch MNREF (CHANNEL above) and the G0
  pull-up MPG0 (NW_SPACE above: its n-well faces the CNCI's), each in its own rings
  (HvMos(..., ring=True)).
- Top band, CHANNEL above: one stack of four rows of ring-less gates that share their guard
  rings (views/stack.py), filled by the table ROWS, bottom row first (an instance of the
  netlist that ROWS does not name goes to the shortest row, with a note). The bias-step switch
  (XSWG0) stands in it as one column: its NMOS half (MosSwitch("n", ..., dummy=True)) under
  its PMOS half, as the two halves of a gate; MOUT's reset MNRST stands under the ramp switch
  MPSW4b the same way (COLUMNS, issue 17).
- The capacitor array lies over the mirror and the stack's lowest row, mirrored so that its
  input pins C0..C8 face the stack (devices under MIM: the kit's DRC deck allows it, kit notes).
- CHANNEL between blocks is a spacing (TGO.e), not a routing channel: the wiring is assumed to
  run over the blocks on Metal3 (and Metal4 outside the array). A DRC run of the kit's deck on
  the placement (no wiring) holds CHANNEL and NW_SPACE (docs/floorplan.md).

Each listed part is read from BUILD/gds/CELL.gds; a missing or garbled file, or one without
its top cell, raises.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Protocol

import klayout.db as kdb

from .. import draw
from ..primitives.mirror import CurrentMirror
from ..primitives.mos import HvMos
from ..primitives.switch import MosSwitch
from ..views import stack as st
from .logic import Gate

AREA_LIMIT_UM2 = 1500.0   # the row `area` of the locked specification
CHANNEL = 860             # nm between blocks: TGO.e, the least ThickGateOx space, 0.86 um
NW_SPACE = 1800           # nm between two blocks' n-wells: NW.b1 (different nets), 1.8 um
ARRAY = "caparray9"
CNCI = "cnci"
PLAN_CELL = "cotmatch8_plan"
STACK_CELL = "floorplan_stack"

# The stack's rows, bottom (nearest the mirror and the array's pins) to top, left to right:
# instance names of the detector's netlist without the leading X.
ROWS: tuple[tuple[str, ...], ...] = (
    ("MPSW4b", "XOR1", "XOR2", "XOR3"),
    ("XOR4", "XOR5", "XOR6", "NORRAMP"),
    ("XOR7", "XOR8", "SWG0", "INVSW2", "INVSW2D", "INVRAMP", "DEC"),
    ("NORCK", "NANDCK", "RST", "SET", "DLY1", "DLY2", "BUF1", "BUF2", "BUFD"),
)
OWN_RING = ("MNREF", "MPG0")   # above the CNCI, each in its own rings
# a column that holds a second instance in its other half: MOUT's reset MNRST (an NMOS, issue
# 17) under the ramp switch MPSW4b (a PMOS); their drains are both MOUT
COLUMNS = {"MPSW4b": "MNRST"}
ROTATED = ("MPSW4b",)          # single devices of the stack turned by 90 degrees


class DetectorParts(Protocol):
    """What the plan reads of the detector (cells/detector.py's Detector has each): its
    netlist lines and the parts that they instance."""

    @property
    def mirror(self) -> CurrentMirror: ...

    @property
    def xor(self) -> Gate: ...

    @property
    def dec(self) -> Gate: ...

    @property
    def delay(self) -> Gate: ...

    @property
    def g0_switch(self) -> MosSwitch: ...

    @property
    def g0_pullup(self) -> HvMos: ...

    @property
    def ramp_switch(self) -> HvMos: ...

    @property
    def ref_switch(self) -> HvMos: ...

    @property
    def mout_reset(self) -> HvMos: ...

    def gates(self) -> dict[str, Gate]: ...

    def spice_body(self) -> list[str]: ...


def mirror_cell(det: DetectorParts) -> str:
    """The detector's ramp mirror (det.mirror): the folded one, listed."""
    return det.mirror.name


@dataclass
class Part:
    name: str          # instance or group name in the plan
    cell: str          # the cell measured
    w: int             # nm
    h: int             # nm
    source: str        # how it was measured
    count: int = 1


def read_gds(build: Path, cell: str) -> kdb.Layout:
    """build/gds/CELL.gds, with a top cell CELL; raises when missing or garbled."""
    path = build / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `python3 -m cotmatchgen build "
                                f"{build}` first")
    ly = kdb.Layout()
    ly.read(str(path))
    if not [c for c in ly.top_cells() if c.name == cell]:
        raise ValueError(f"{path} has no top cell {cell}")
    return ly


def gds_bbox(build: Path, cell: str) -> kdb.Box:
    """The top cell's bounding box of build/gds/CELL.gds."""
    ly = read_gds(build, cell)  # the layout owns the cell: keep it alive
    return ly.cell(cell).bbox()


def listed_part(build: Path, name: str, cell: str) -> Part:
    b = gds_bbox(build, cell)
    return Part(name, cell, b.width(), b.height(), f"build/gds/{cell}.gds")


def detector_instances(det: DetectorParts) -> dict[str, list[str]]:
    """The instances of the detector's netlist (the schematic of cotmatch8, cells/detector.py)
    by subcircuit, or by their own name for a device line (XMPG0 ... sg13_hv_pmos w=...)."""
    out: dict[str, list[str]] = {}
    for line in det.spice_body():
        if line.startswith("*"):
            continue
        toks = line.split()
        out.setdefault(toks[0] if "=" in line else toks[-1], []).append(toks[0])
    return out


def stack_items(det: DetectorParts, ly: kdb.Layout) -> dict[str, st.Item]:
    """Every instance of the detector that the stack can hold, by name (without the X): the
    gates ring-less, the single devices ring-less, the bias-step switch as one column."""
    gates = {g.name: g for g in [*det.gates().values(), det.xor, det.dec, det.delay]}
    out: dict[str, st.Item] = {}
    for cell, names in detector_instances(det).items():
        if cell in gates:
            for n in names:
                out[n[1:]] = st.gate_item(n[1:], gates[cell], ly)
    for name, dev in (("MPG0", det.g0_pullup), ("MPSW4b", det.ramp_switch),
                      ("MNREF", det.ref_switch)):
        out[name] = st.device_item(name, dev, ly, 90 if name in ROTATED else 0)
    out["MPSW4b"] = st.column_item("MPSW4b", st.device_item("MNRST", det.mout_reset, ly),
                                   out["MPSW4b"], ly)
    n, p = swtg_parts(det.g0_switch)
    out["SWG0"] = st.column_item("SWG0", st.device_item("SWG0 n", n, ly),
                                 st.device_item("SWG0 p", p, ly), ly)
    return out


def swtg_parts(sw: MosSwitch) -> tuple[MosSwitch, MosSwitch]:
    """The NMOS and PMOS halves of the transmission gate `sw` (MosSwitch("tg", ...)): each a
    one-polarity MosSwitch of its sizes and dummy, as the transmission gate draws them."""
    if sw.kind != "tg":
        raise ValueError(f"g0_switch: {sw.kind!r} is not a transmission gate")
    return (MosSwitch("n", sw.w, sw.l, dummy=sw.dummy), MosSwitch("p", sw.w, sw.l, dummy=sw.dummy))


def own_ring_devices(det: DetectorParts) -> dict[str, HvMos]:
    """The single devices of `det` drawn with their own rings, by name."""
    devs = {"MNREF": det.ref_switch, "MPG0": det.g0_pullup, "MPSW4b": det.ramp_switch}
    out = {}
    for name in OWN_RING:
        d = devs[name]
        out[name] = HvMos(d.kind, d.w, d.l, fingers=d.fingers, ring=True, kit=d.kit)
    return out


def arrange(det: DetectorParts,
            items: dict[str, st.Item]) -> tuple[list[list[st.Item]], list[str]]:
    """The stack's rows: ROWS for the instances that the netlist has, and each instance of the
    netlist that ROWS does not name appended to the shortest row (notes say which). A name of
    ROWS or OWN_RING twice, or a block's instance in ROWS, raises."""
    named = [n for row in ROWS for n in row] + list(OWN_RING) + list(COLUMNS.values())
    dup = sorted({n for n in named if named.count(n) > 1})
    if dup:
        raise ValueError(f"placed more than once: {', '.join(dup)}")
    insts = set()
    blocks = {ARRAY, CNCI, mirror_cell(det)}
    for cell, names in detector_instances(det).items():
        if cell not in blocks:
            insts |= {n[1:] for n in names}
    for n in OWN_RING:
        if n not in insts:
            raise ValueError(f"OWN_RING: {n} is not an instance of the detector's netlist")
    notes = [f"{n}: named in ROWS, not in the detector's netlist; left out"
             for n in named if n not in insts]
    rows = [[items[n] for n in row if n in insts] for row in ROWS]
    for n, below in COLUMNS.items():
        if below not in insts:
            raise ValueError(f"COLUMNS: {below} is not an instance of the detector's netlist")
    for n in sorted(insts - set(named)):
        if n not in items:
            raise ValueError(f"{n}: the stack cannot hold it and the plan does not place it")
        lens = [sum(it.w + st.GAP_X for it in r) for r in rows]
        rows[lens.index(min(lens))].append(items[n])
        notes.append(f"{n}: not named in ROWS; appended to row {lens.index(min(lens)) + 1}")
    return [r for r in rows if r], notes


@dataclass
class Placed:
    label: str
    kind: str          # array, mirror, block, single, stack, gate
    box: kdb.Box


@dataclass
class Plan:
    placed: list[Placed]
    parts: list[Part]
    rows: list[list[st.Item]]
    row_len: list[int]      # nm of each row: items and the gaps between them
    row_h: list[int]        # nm of each row: its NMOS half's depth and PMOS half's height
    stack: st.Stack
    singles: dict           # name -> ringed HvMos
    bbox: kdb.Box
    trans: dict[str, kdb.Trans]   # placement of each block in the plan
    notes: list[str]

    @property
    def area_um2(self) -> float:
        return self.bbox.area() / 1e6

    @property
    def margin_um2(self) -> float:
        return AREA_LIMIT_UM2 - self.area_um2


def plan(det: DetectorParts, build: Path) -> Plan:
    """The plan of `det` from the listed parts under BUILD/gds and the parts drawn in memory."""
    mcell = mirror_cell(det)
    array = listed_part(build, "capacitor array", ARRAY)
    mirror = listed_part(build, "ramp mirror, folded rppd", mcell)
    cnci = listed_part(build, "CNCI", CNCI)
    ly = draw.new_layout()
    rows, notes = arrange(det, stack_items(det, ly))
    stk = st.draw_stack(rows, ly, STACK_CELL)
    singles = own_ring_devices(det)
    sizes = {}
    for name, d in singles.items():
        sly = draw.new_layout()  # the layout owns the cell: keep it alive
        b = d.gds(sly).bbox()
        sizes[name] = (b.width(), b.height())
    if mirror.w > array.w or mirror.h > array.h:  # equal fits
        raise ValueError(f"the mirror ({mirror.w} x {mirror.h} nm) does not fit under the "
                         f"array ({array.w} x {array.h} nm)")
    placed: list[Placed] = []
    trans: dict[str, kdb.Trans] = {}
    # bottom band: the mirror, then the CNCI with the single devices above it
    placed.append(Placed("folded mirror", "mirror", kdb.Box(0, 0, mirror.w, mirror.h)))
    trans[mcell] = kdb.Trans(0, 0)
    cx = mirror.w + CHANNEL
    placed.append(Placed("cnci", "block", kdb.Box(cx, 0, cx + cnci.w, cnci.h)))
    trans[CNCI] = kdb.Trans(cx, 0)
    x = cx
    for name in OWN_RING:
        w, h = sizes[name]
        # an n-well faces the CNCI's PMOS row (its upper edge) NW_SPACE apart
        y = cnci.h + (NW_SPACE if singles[name].kind == "p" else CHANNEL)
        placed.append(Placed(name, "single", kdb.Box(x, y, x + w, y + h)))
        trans[name] = kdb.Trans(x, y)
        x += w + CHANNEL
    band_h = max(p.box.top for p in placed)
    # top band: the stack
    sy = band_h + CHANNEL
    sb = stk.bbox
    placed.append(Placed("stack: shared p+ and n-well rings", "stack",
                         kdb.Box(0, sy, sb.width(), sy + sb.height())))
    trans[STACK_CELL] = kdb.Trans(0, sy)
    for label, b in stk.boxes:
        placed.append(Placed(label, "gate", b.moved(kdb.Vector(0, sy))))
    # the array over the mirror, mirrored in y: its pins C0..C8 on its upper edge
    ab = kdb.Box(0, 0, array.w, array.h)
    placed.append(Placed(f"{ARRAY} (MIM; GF on TopMetal1)", "array", ab))
    trans[ARRAY] = kdb.Trans(kdb.Trans.M0, 0, array.h)
    bbox = kdb.Box()
    for p in placed:
        bbox += p.box
    row_len = [sum(it.w for it in r) + st.GAP_X * (len(r) - 1) for r in rows]
    row_h = [max(it.down for it in r) + max(it.up for it in r) for r in rows]
    parts = [array, mirror, cnci]
    for name, d in singles.items():
        w, h = sizes[name]
        parts.append(Part(name, d.name, w, h, "HvMos(..., ring=True).gds(), drawn in memory"))
    parts.append(Part("stack of gates", STACK_CELL, sb.width(), sb.height(),
                      "views/stack.py draw_stack(), drawn in memory"))
    return Plan(placed, parts, rows, row_len, row_h, stk, singles, bbox, trans, notes)


def assemble(det: DetectorParts, pl: Plan, build: Path) -> kdb.Layout:
    """Every part placed as planned in one layout (top cell PLAN_CELL): the listed GDS of the
    array, the mirror and the CNCI, the single devices in their own rings and the stack. No
    wiring; the labels of the parts stay in their cells."""
    ly = pl.stack.layout
    for cell in (ARRAY, mirror_cell(det), CNCI):
        if ly.cell(cell) is None:
            ly.read(str(build / "gds" / f"{cell}.gds"))
    for name, d in pl.singles.items():
        d.gds(ly)
    top = ly.cell(PLAN_CELL) or ly.create_cell(PLAN_CELL)
    top.clear()
    for cell, t in pl.trans.items():
        name = pl.singles[cell].name if cell in pl.singles else cell
        top.insert(kdb.CellInstArray(ly.cell(name).cell_index(), t))
    return ly


def write_gds(det: DetectorParts, pl: Plan, build: Path) -> tuple[Path, Path]:
    """BUILD/floorplan/floorplan_stack.gds (the stack alone) and cotmatch8_plan.gds."""
    out = build / "floorplan"
    out.mkdir(parents=True, exist_ok=True)
    ly = assemble(det, pl, build)
    paths = []
    for cell in (STACK_CELL, PLAN_CELL):
        opt = kdb.SaveLayoutOptions()
        opt.add_cell(ly.cell(cell).cell_index())   # the cell and its subcells only
        path = out / f"{cell}.gds"
        ly.write(str(path), opt)
        paths.append(path)
    return paths[0], paths[1]
