"""Floorplan of the detector cotmatch8 from measured parts: the command line that prints the
plan's tables and its prediction of the bounding box against the 1500 um2 row `area`, writes
the plan's GDS and draws its picture (docs/floorplan.md). The plan itself (the spaces, the rows,
the placement) is cotmatchgen/cells/detector_plan.py, beside the detector's layout that uses it.

    python3 -m cotmatchgen build build                       # the listed cells' GDS
    python3 -m cotmatchgen.views.floorplan [build]           # the tables and the predicted area
    klayout -zz -r cotmatchgen/views/floorplan.py -rd png=docs/img/floorplan_cotmatch8.png

The second command prints and writes two GDS files under BUILD/floorplan: the stack of gates
alone (floorplan_stack.gds) and every part placed as planned (cotmatch8_plan.gds: the listed
GDS of the array, the mirror and the CNCI, the two single devices in their own rings and the
stack; no wiring). The third command prints the same and draws the plan as labelled boxes
(klayout.db) into a PNG (pya.LayoutView, which only KLayout itself has). All read each listed
part from BUILD/gds/CELL.gds and fail when that file is missing.

This module runs no check. The ring check on the stack's GDS runs on the caller's side:
`make floorplan` and `make pictures` run `python3 -m cotmatchgen check rings
build/floorplan/floorplan_stack.gds` after this command, and tests/test_floorplan.py runs
checks/rings.py on both written files. The ring check and a DRC run read these files
(docs/floorplan.md).
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cotmatchgen import draw  # noqa: E402
from cotmatchgen.cells.detector import Detector  # noqa: E402
from cotmatchgen.cells.detector_plan import AREA_LIMIT_UM2, Plan, plan, write_gds  # noqa: E402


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
    """The plan of Detector() from BUILD/gds: its tables printed, its two GDS written under
    BUILD/floorplan (the ring check on them runs on the caller's side; module docstring)."""
    det = Detector()
    pl = plan(det, build)
    stack_gds, plan_gds = write_gds(det, pl, build)
    print(table(pl))
    shown = [p.relative_to(build.parent) if build.is_absolute() else p
             for p in (stack_gds, plan_gds)]
    print(f"written: {shown[0]}, {shown[1]}")
    print(f"stack ring check: not run by this command; `python3 -m cotmatchgen check rings "
          f"{shown[0]}` runs it (`make floorplan` does, on build/)")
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
