"""Floorplan of the detector cotmatch8 from measured parts: a prediction of its bounding box
against the 1500 um2 row `area` (docs/floorplan.md).

    python3 -m cotmatchgen build build                       # the listed cells' GDS
    python3 -m cotmatchgen.views.floorplan [build]           # the tables and the predicted area
    klayout -zz -r cotmatchgen/views/floorplan.py -rd png=docs/img/floorplan_cotmatch8.png

The second command prints and writes two GDS files under BUILD/floorplan: the stack of gates
alone (floorplan_stack.gds) and every part placed as planned (cotmatch8_plan.gds: the listed
GDS of the array, the mirror and the CNCI, the two single devices in their own rings and the
stack; no wiring). The ring check and a DRC run read these files (docs/floorplan.md). The third
command prints the same and draws the plan as labelled boxes (klayout.db) into a PNG
(pya.LayoutView, which only KLayout itself has). All read each listed part from
BUILD/gds/CELL.gds and fail when that file is missing.

The plan (every number in nm inside, um in the tables):
- Bottom band: the folded mirror at the left; to its right, CHANNEL apart, the CNCI (as listed,
  with its own rings) and above it the reference switch MNREF (CHANNEL above) and the G0
  pull-up MPG0 (NW_SPACE above: its n-well faces the CNCI's), each in its own rings
  (HvMos(..., ring=True)).
- Top band, CHANNEL above: one stack of four rows of ring-less gates that share their guard
  rings (views/stack.py), filled by the table ROWS, bottom row first (an instance of the
  netlist that ROWS does not name goes to the shortest row, with a note). The bias-step switch
  (XSWG0) stands in it as one column: its NMOS half (MosSwitch("n", ..., dummy=True)) under
  its PMOS half, as the two halves of a gate.
- The capacitor array lies over the mirror and the stack's lowest row, mirrored so that its
  input pins C0..C8 face the stack (devices under MIM: the kit's DRC deck allows it, kit notes).
- CHANNEL between blocks is a spacing (TGO.e), not a routing channel: the wiring is assumed to
  run over the blocks on Metal3 (and Metal4 outside the array). A DRC run of the kit's deck on
  the placement (no wiring) holds CHANNEL and NW_SPACE (docs/floorplan.md).
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cotmatchgen import draw  # noqa: E402
from cotmatchgen.views import stack as st  # noqa: E402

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
ROTATED = ("MPSW4b",)          # single devices of the stack turned by 90 degrees


def mirror_cell() -> str:
    """The detector's ramp mirror (Detector().mirror): the folded one, listed."""
    from cotmatchgen.cells.detector import Detector
    return Detector().mirror.name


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


def detector_instances() -> dict[str, list[str]]:
    """The instances of the detector's netlist (the schematic of cotmatch8, cells/detector.py)
    by subcircuit, or by their own name for a device line (XMPG0 ... sg13_hv_pmos w=...)."""
    from cotmatchgen.cells.detector import Detector
    out: dict[str, list[str]] = {}
    for line in Detector().spice_body():
        if line.startswith("*"):
            continue
        toks = line.split()
        out.setdefault(toks[0] if "=" in line else toks[-1], []).append(toks[0])
    return out


def stack_items(ly: kdb.Layout) -> dict[str, st.Item]:
    """Every instance of the detector that the stack can hold, by name (without the X): the
    gates ring-less, the single devices ring-less, the bias-step switch as one column."""
    from cotmatchgen.cells.detector import Detector
    det = Detector()
    gates = {g.name: g for g in [*det.gates().values(), det.xor, det.dec, det.delay]}
    out: dict[str, st.Item] = {}
    for cell, names in detector_instances().items():
        if cell in gates:
            for n in names:
                out[n[1:]] = st.gate_item(n[1:], gates[cell], ly)
    for name, dev in (("MPG0", det.g0_pullup), ("MPSW4b", det.ramp_switch),
                      ("MNREF", det.ref_switch)):
        out[name] = st.device_item(name, dev, ly, 90 if name in ROTATED else 0)
    n, p = swtg_parts(det.g0_switch)
    out["SWG0"] = st.column_item("SWG0", st.device_item("SWG0 n", n, ly),
                                 st.device_item("SWG0 p", p, ly), ly)
    return out


def swtg_parts(sw):
    """The NMOS and PMOS halves of the transmission gate `sw` (MosSwitch("tg", ...)): each a
    one-polarity MosSwitch of its sizes and dummy, as the transmission gate draws them."""
    from cotmatchgen.primitives.switch import MosSwitch
    if sw.kind != "tg":
        raise ValueError(f"g0_switch: {sw.kind!r} is not a transmission gate")
    return (MosSwitch("n", sw.w, sw.l, dummy=sw.dummy), MosSwitch("p", sw.w, sw.l, dummy=sw.dummy))


def own_ring_devices():
    """The single devices drawn with their own rings, by name."""
    from cotmatchgen.cells.detector import Detector
    from cotmatchgen.primitives.mos import HvMos
    det = Detector()
    devs = {"MNREF": det.ref_switch, "MPG0": det.g0_pullup, "MPSW4b": det.ramp_switch}
    out = {}
    for name in OWN_RING:
        d = devs[name]
        out[name] = HvMos(d.kind, d.w, d.l, fingers=d.fingers, ring=True, kit=d.kit)
    return out


def arrange(items: dict[str, st.Item]) -> tuple[list[list[st.Item]], list[str]]:
    """The stack's rows: ROWS for the instances that the netlist has, and each instance of the
    netlist that ROWS does not name appended to the shortest row (notes say which). A name of
    ROWS or OWN_RING twice, or a block's instance in ROWS, raises."""
    named = [n for row in ROWS for n in row] + list(OWN_RING)
    dup = sorted({n for n in named if named.count(n) > 1})
    if dup:
        raise ValueError(f"placed more than once: {', '.join(dup)}")
    insts = set()
    blocks = {ARRAY, CNCI, mirror_cell()}
    for cell, names in detector_instances().items():
        if cell not in blocks:
            insts |= {n[1:] for n in names}
    for n in OWN_RING:
        if n not in insts:
            raise ValueError(f"OWN_RING: {n} is not an instance of the detector's netlist")
    notes = [f"{n}: named in ROWS, not in the detector's netlist; left out"
             for n in named if n not in insts]
    rows = [[items[n] for n in row if n in insts] for row in ROWS]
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


def plan(build: Path = ROOT / "build") -> Plan:
    mcell = mirror_cell()
    array = listed_part(build, "capacitor array", ARRAY)
    mirror = listed_part(build, "ramp mirror, folded rppd", mcell)
    cnci = listed_part(build, "CNCI", CNCI)
    ly = draw.new_layout()
    rows, notes = arrange(stack_items(ly))
    stk = st.draw_stack(rows, ly, STACK_CELL)
    singles = own_ring_devices()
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


def assemble(pl: Plan, build: Path) -> kdb.Layout:
    """Every part placed as planned in one layout (top cell PLAN_CELL): the listed GDS of the
    array, the mirror and the CNCI, the single devices in their own rings and the stack. No
    wiring; the labels of the parts stay in their cells."""
    ly = pl.stack.layout
    for cell in (ARRAY, mirror_cell(), CNCI):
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


def write_gds(pl: Plan, build: Path) -> tuple[Path, Path]:
    """BUILD/floorplan/floorplan_stack.gds (the stack alone) and cotmatch8_plan.gds."""
    out = build / "floorplan"
    out.mkdir(parents=True, exist_ok=True)
    ly = assemble(pl, build)
    paths = []
    for cell in (STACK_CELL, PLAN_CELL):
        opt = kdb.SaveLayoutOptions()
        opt.add_cell(ly.cell(cell).cell_index())   # the cell and its subcells only
        path = out / f"{cell}.gds"
        ly.write(str(path), opt)
        paths.append(path)
    return paths[0], paths[1]


def um(v: int) -> str:
    return f"{v / 1000:.3f}"


def table(pl: Plan) -> str:
    lines = ["| part | cell | w (um) | h (um) | area (um2) | measured by |",
             "|---|---|---|---|---|---|"]
    for p in pl.parts:
        lines.append(f"| {p.name} | `{p.cell}` | {um(p.w)} | {um(p.h)} | "
                     f"{p.w * p.h / 1e6:.2f} | {p.source} |")
    lines += ["", "| row | parts, left to right | length (um) | height (um) |",
              "|---|---|---|---|"]
    for i, (row, ln, h) in enumerate(zip(pl.rows, pl.row_len, pl.row_h)):
        lines.append(f"| {i + 1} | {', '.join(it.label for it in row)} | {um(ln)} | {um(h)} |")
    lines.append("")
    items: dict[str, list] = {}
    for row in pl.rows:
        for it in row:
            items.setdefault(it.cell, [it, []])[1].append(it.label)
    lines += ["| stack parts | cell | drawn w (um) | NMOS half (um) | PMOS half (um) |",
              "|---|---|---|---|---|"]
    for it, labels in items.values():
        lines.append(f"| {', '.join(labels)} | `{it.cell}` | {um(it.w)} | {um(it.down)} | "
                     f"{um(it.up)} |")
    lines.append("")
    area = {k: sum(p.box.area() for p in pl.placed if p.kind == k) / 1e6
            for k in ("array", "mirror", "block", "single", "stack", "gate")}
    ab = next(p.box for p in pl.placed if p.kind == "array")
    under = sum((p.box & ab).area() for p in pl.placed if p.kind in ("mirror", "stack")) / 1e6
    parts = area["mirror"] + area["block"] + area["single"] + area["stack"]
    lines.append(f"where the area goes (um2): mirror {area['mirror']:.1f}; CNCI "
                 f"{area['block']:.1f}; single devices in their own rings {area['single']:.1f}; "
                 f"stack {area['stack']:.1f} (its parts' drawn boxes {area['gate']:.1f}); these "
                 f"parts together {parts:.1f}; spacing and empty {pl.area_um2 - parts:.1f}; "
                 f"under the array {under:.1f} of its {area['array']:.1f}")
    lines += [f"note: {n}" for n in pl.notes]
    sb = pl.stack.bbox
    lines.append(f"stack: {um(sb.width())} um x {um(sb.height())} um, {len(pl.rows)} rows, "
                 f"longest row {um(max(pl.row_len))} um")
    lines.append(f"predicted bounding box: {um(pl.bbox.width())} um x {um(pl.bbox.height())} um "
                 f"= {pl.area_um2:.1f} um2; the row `area`: at most {AREA_LIMIT_UM2:g} um2; "
                 f"margin {pl.margin_um2:+.1f} um2 ({100 * pl.margin_um2 / AREA_LIMIT_UM2:+.1f} %)")
    return "\n".join(lines)


LAYERS = {"stack": (1, 0), "gate": (2, 0), "single": (3, 0), "array": (4, 0),
          "mirror": (5, 0), "block": (6, 0), "text": (10, 0)}
COLOURS = {"stack": 0x40A040, "gate": 0xC0C040, "single": 0xFF9020, "array": 0x4060FF,
           "mirror": 0xFF6040, "block": 0xC040C0, "text": 0xFFFFFF}


def layout(pl: Plan) -> kdb.Layout:
    """The plan as boxes on one layer per kind, each labelled at its centre."""
    ly = draw.new_layout()
    top = ly.create_cell("floorplan_cotmatch8")
    texts = top.shapes(ly.layer(*LAYERS["text"]))

    def text(label: str, x: int, y: int, size: int) -> None:
        t = kdb.Text(re.sub(r"\s+", " ", label), kdb.Trans(x, y))
        t.size = size
        t.halign = kdb.HAlign.HAlignCenter
        t.valign = kdb.VAlign.VAlignCenter
        texts.insert(t)

    for p in pl.placed:
        top.shapes(ly.layer(*LAYERS[p.kind])).insert(p.box)
        c = p.box.center()
        if p.kind == "gate":
            text(p.label, c.x, c.y, 300)
        elif p.kind == "array":
            text(p.label, c.x, c.y + 4000, 800)
            text("mirrored: its pins C0..C8 on its upper edge", c.x, c.y + 2700, 450)
        elif p.kind == "stack":
            text(p.label, c.x, p.box.top - 450, 600)
        elif p.kind == "single":
            text(p.label, c.x, c.y, 450)
        elif p.kind == "mirror":
            text(p.label, c.x, c.y - 2500, 900)
        else:
            text(p.label, c.x, c.y, 900)
    bb = pl.bbox
    text(f"predicted {um(bb.width())} um x {um(bb.height())} um = {pl.area_um2:.1f} um2 "
         f"(row area: at most 1500 um2)", bb.center().x, bb.top + 1500, 900)
    return ly


def picture(pl: Plan, png: str, gds: str) -> None:
    """PNG of the plan (inside KLayout only: pya.LayoutView)."""
    import pya  # type: ignore[import-not-found]
    ly = layout(pl)
    ly.write(gds)
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.clear_layers()
    for kind, (num, dt) in LAYERS.items():
        node = pya.LayerPropertiesNode()
        node.source = f"{num}/{dt}@1"
        node.name = kind
        node.fill_color = COLOURS[kind]
        node.frame_color = COLOURS[kind]
        node.dither_pattern = {"array": 5, "mirror": 3, "stack": 1}.get(kind, 0)
        node.width = 3 if kind == "array" else (2 if kind in ("mirror", "stack") else 1)
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "0")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 1400)


def run(build: Path) -> Plan:
    pl = plan(build)
    stack_gds, plan_gds = write_gds(pl, build)
    print(table(pl))
    print(f"written: {stack_gds.relative_to(build.parent) if build.is_absolute() else stack_gds}, "
          f"{plan_gds.relative_to(build.parent) if build.is_absolute() else plan_gds}")
    from cotmatchgen.checks import rings
    problems = rings.check_gds(stack_gds)
    if problems:
        raise RuntimeError("the stack fails the ring check: " + "; ".join(problems[:3]))
    print("stack ring check: PASS (python3 -m cotmatchgen check rings "
          f"{build.name}/floorplan/{STACK_CELL}.gds for the lines)")
    return pl


def main(argv: list[str]) -> int:
    build = Path(argv[0]) if argv else ROOT / "build"
    try:
        run(build)
    except (OSError, ValueError, RuntimeError) as e:  # missing, unreadable or not fitting
        print(f"floorplan: FAIL: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if draw.in_klayout():
        g = globals()
        png = g.get("png")
        build = Path(g.get("build") or ROOT / "build")
        try:
            pl = run(build)
        except (OSError, ValueError, RuntimeError) as e:
            print(f"floorplan: FAIL: {e}", file=sys.stderr)
            sys.exit(1)
        if png:
            picture(pl, png, str(build / "floorplan" / "floorplan_cotmatch8.gds"))
            print(f"picture: {png}")
        sys.exit(0)
    sys.exit(main(sys.argv[1:]))
