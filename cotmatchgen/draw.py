"""Drawing helpers on klayout.db: boxes, contact and via rows, labels and pins.

Coordinates are integer nm. Every helper draws into a klayout.db.Cell and returns the
klayout.db.Box it drew (or the list of boxes), so that callers can route to it.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from . import tech


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = tech.DBU_UM
    return ly


def layer(ly: kdb.Layout, name: str) -> int:
    num, dt = tech.LAYERS[name]
    return ly.layer(num, dt)


def box(cell: kdb.Cell, name: str, l: int, b: int, r: int, t: int) -> kdb.Box:
    if r <= l or t <= b:
        raise ValueError(f"empty {name} box ({l},{b};{r},{t})")
    for v in (l, b, r, t):
        if v % tech.GRID:
            raise ValueError(f"{name} box ({l},{b};{r},{t}) is off the {tech.GRID} nm grid")
    bx = kdb.Box(l, b, r, t)
    cell.shapes(layer(cell.layout(), name)).insert(bx)
    return bx


def add(cell: kdb.Cell, name: str, bx: kdb.Box) -> kdb.Box:
    return box(cell, name, bx.left, bx.bottom, bx.right, bx.top)


def cut_row(cell: kdb.Cell, name: str, size: int, space: int, lo: int, hi: int,
            c: int, vertical: bool) -> list[kdb.Box]:
    """Square cuts of `size` centred on the line `c`, spread evenly between lo and hi
    (as many as fit at `space`), along y when vertical, else along x."""
    span = hi - lo
    n = (span + space) // (size + space)
    if n < 1:
        raise ValueError(f"no {name} fits in {span} nm")
    pitch = tech.snap((span - size) / (n - 1)) if n > 1 else 0
    a0 = lo + tech.snap((span - size - (n - 1) * pitch) / 2)
    out = []
    half = size // 2
    for i in range(n):
        a = a0 + i * pitch
        if vertical:
            out.append(box(cell, name, c - half, a, c + half, a + size))
        else:
            out.append(box(cell, name, a, c - half, a + size, c + half))
    return out


def via1(cell: kdb.Cell, x: int, y: int) -> kdb.Box:
    """One Via1 centred at (x, y) with Metal1 and Metal2 pads enclosing it by 50 nm."""
    h = tech.VIA_PAD // 2
    v = tech.RULES["V1.a"] // 2
    box(cell, "Metal1", x - h, y - h, x + h, y + h)
    box(cell, "Metal2", x - h, y - h, x + h, y + h)
    return box(cell, "Via1", x - v, y - v, x + v, y + v)


def via2(cell: kdb.Cell, x: int, y: int) -> kdb.Box:
    """One Via2 centred at (x, y) with Metal2 and Metal3 pads enclosing it by 50 nm."""
    h = tech.VIA_PAD // 2
    v = tech.RULES["V2.a"] // 2
    box(cell, "Metal2", x - h, y - h, x + h, y + h)
    box(cell, "Metal3", x - h, y - h, x + h, y + h)
    return box(cell, "Via2", x - v, y - v, x + v, y + v)


def pin(cell: kdb.Cell, metal: str, net: str, bx: kdb.Box) -> None:
    """A port: the pin-purpose shape over `bx` and a text label at its centre."""
    add(cell, metal + ".pin", bx)
    x, y = tech.snap((bx.left + bx.right) / 2), tech.snap((bx.bottom + bx.top) / 2)
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(kdb.Text(net, kdb.Trans(x, y)))


@dataclass(frozen=True)
class Term:
    """A terminal of a drawn primitive: the net's name, its metal and a box on it."""

    net: str
    metal: str
    box: kdb.Box

    def moved(self, t: kdb.Trans) -> "Term":
        return Term(self.net, self.metal, self.box.transformed(t))


def drawn_bbox(cell: kdb.Cell, names: tuple[str, ...] = ("Activ", "GatPoly", "Metal1", "pSD")) -> kdb.Box:
    """Bounding box of the named layers in a cell and its children."""
    ly = cell.layout()
    bb = kdb.Box()
    for n in names:
        bb += cell.bbox_per_layer(layer(ly, n))
    return bb


def wire(cell: kdb.Cell, metal: str, points: list[tuple[int, int]], width: int) -> list[kdb.Box]:
    """A Manhattan wire through `points`, each segment a box `width` wide that runs half a
    width past its ends (so corners close)."""
    h = width // 2
    out = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{metal} wire segment ({x1},{y1})-({x2},{y2}) is not Manhattan")
        out.append(box(cell, metal, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h))
    return out


def in_klayout() -> bool:
    """True when running inside KLayout (`klayout -zz -r`), whose pya has an Application."""
    try:
        import pya  # type: ignore[import-not-found]
    except ImportError:
        return False
    return hasattr(pya, "Application")
