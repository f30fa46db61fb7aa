"""LEF abstract of a drawn cell: MACRO, CLASS BLOCK, SIZE from the drawn bounding box, each
PIN on the metal of its pin-purpose shapes, OBS over the rest of the metal.

The writer reads the cell with klayout.db; the lef check of signoff holds the file to the GDS.
"""

from __future__ import annotations

import klayout.db as kdb

from .. import draw

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
SUPPLY = {"VDD": "POWER", "VDDI": "POWER", "VSS": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rects(region: kdb.Region) -> list[kdb.Box]:
    out = []
    for poly in region.merged().each():
        for tr in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            out.append(tr.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


def lef_macro(cell: kdb.Cell, ports: list[str], directions: dict[str, str] | None = None) -> str:
    """The MACRO of `cell` with a PIN for each of `ports` in their order. `directions` gives a
    port's LEF DIRECTION (INPUT, OUTPUT or INOUT); a port it leaves out is INOUT. A direction
    outside DIRECTIONS, or one for a name that is not a port, raises."""
    directions = directions or {}
    bad = {p: d for p, d in directions.items() if p not in ports or d not in DIRECTIONS}
    if bad:
        raise ValueError(f"cell {cell.name}: directions {bad} name no port or no LEF direction "
                         f"({', '.join(DIRECTIONS)})")
    ly = cell.layout()
    bb = cell.bbox()
    if bb.empty():
        raise ValueError(f"cell {cell.name} is empty: no LEF")
    if bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"cell {cell.name}: lower-left corner at ({bb.left}, {bb.bottom}), not at the origin")
    ox, oy = bb.left, bb.bottom

    def rect(b: kdb.Box) -> str:
        return (f"        RECT {_um(b.left - ox)} {_um(b.bottom - oy)} "
                f"{_um(b.right - ox)} {_um(b.top - oy)} ;")

    pins: dict[str, dict[str, kdb.Region]] = {}
    for m in METALS:
        pin_boxes = [it.shape().bbox().transformed(it.trans())
                     for it in cell.begin_shapes_rec(draw.layer(ly, m + ".pin"))]
        labels = [(it.shape().text.transformed(it.trans()))
                  for it in cell.begin_shapes_rec(draw.layer(ly, m + ".text")) if it.shape().is_text()]
        for b in pin_boxes:
            nets = [t.string for t in labels if b.contains(t.trans.disp.to_p())]
            if len(nets) != 1:
                raise ValueError(f"cell {cell.name}: pin shape {b} on {m} has labels {nets}")
            pins.setdefault(nets[0], {}).setdefault(m, kdb.Region()).insert(b)
    missing = [p for p in ports if p not in pins]
    if missing:
        raise ValueError(f"cell {cell.name}: ports {missing} have no pin shape")
    lines = [f"MACRO {cell.name}", "    CLASS BLOCK ;", f"    FOREIGN {cell.name} 0.000 0.000 ;",
             "    ORIGIN 0.000 0.000 ;",
             f"    SIZE {_um(bb.width())} BY {_um(bb.height())} ;", "    SYMMETRY X Y ;"]
    for p in ports:
        lines += [f"    PIN {p}", f"        DIRECTION {directions.get(p, 'INOUT')} ;"]
        if p in SUPPLY:
            lines.append(f"        USE {SUPPLY[p]} ;")
        lines.append("        PORT")
        for m in METALS:
            if m in pins[p]:
                lines.append(f"        LAYER {m} ;")
                lines += [rect(b) for b in _rects(pins[p][m])]
        lines += ["        END", f"    END {p}"]
    lines.append("    OBS")
    for m in METALS:
        metal = kdb.Region(cell.begin_shapes_rec(draw.layer(ly, m)))
        pin_region = kdb.Region()
        for p in pins.values():
            if m in p:
                pin_region += p[m]
        rest = metal - pin_region
        if not rest.is_empty():
            lines.append(f"        LAYER {m} ;")
            lines += [rect(b) for b in _rects(rest)]
    lines += ["    END", f"END {cell.name}", ""]
    return "\n".join(lines)


def lef_file(macros: list[str]) -> str:
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            "UNITS", "    DATABASE MICRONS 1000 ;", "END UNITS", ""]
    return "\n".join(head) + "\n".join(macros) + "END LIBRARY\n"
