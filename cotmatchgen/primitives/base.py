"""What every primitive shares: a name, a SPICE subcircuit, a GDS cell and a LEF macro."""

from __future__ import annotations

import klayout.db as kdb

from .. import draw, tech
from ..views.lef import lef_macro


def check_int(name: str, value: object, lo: int, hi: int) -> int:
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < lo:
        raise ValueError(f"{name}: {value} is below the bound {lo}")
    if value > hi:
        raise ValueError(f"{name}: {value} is above the bound {hi}")
    return value


def check_um(name: str, value: object, lo: float, hi: float) -> int:
    """A length in um within [lo, hi] and on the grid; returns nm."""
    v = tech.nm(value, name)  # type: ignore[arg-type]
    if v < round(lo * 1000):
        raise ValueError(f"{name}: {value} um is below the bound {lo} um")
    if v > round(hi * 1000):
        raise ValueError(f"{name}: {value} um is above the bound {hi} um")
    return v


def um(v_nm: int) -> str:
    """A SPICE length in um, exact on the nm grid."""
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{s}u"


class Primitive:
    """Mix-in: subclasses are frozen dataclasses with `name`, `ports`, `spice_body()` and
    `draw(cell) -> list[draw.Term]`."""

    name: str
    kit: str

    @property
    def ports(self) -> list[str]:  # pragma: no cover - every subclass defines it
        raise NotImplementedError

    def spice_body(self) -> list[str]:  # pragma: no cover
        raise NotImplementedError

    def subckts(self) -> list["Primitive"]:
        """Primitives whose subcircuits this one instantiates (none for a device)."""
        return []

    def spice(self) -> str:
        """The subcircuit, preceded by every subcircuit it uses, in kit device names."""
        seen: dict[str, str] = {}
        self._collect(seen)
        return "".join(seen.values())

    def _collect(self, seen: dict[str, str]) -> None:
        for s in self.subckts():
            s._collect(seen)
        if self.name not in seen:
            body = "\n".join(self.spice_body())
            seen[self.name] = (f".subckt {self.name} {' '.join(self.ports)}\n{body}\n"
                               f".ends {self.name}\n")

    def draw(self, cell: kdb.Cell) -> list[draw.Term]:  # pragma: no cover
        raise NotImplementedError

    def gds(self, layout: kdb.Layout, pins: bool = True) -> kdb.Cell:
        """Draw this primitive as a cell named after it in `layout` (reused if that layout
        has it; the caller keeps the layout, which owns the cell). With `pins`, as a top
        cell: every terminal gets its pin shape and text label."""
        ly = layout
        found = ly.cell(self.name)
        if found is not None:
            return found
        cell = ly.create_cell(self.name)
        terms = self.draw(cell)
        if pins:
            done = set()
            for t in terms:
                if t.net not in done:
                    draw.pin(cell, t.metal, t.net, t.box)
                    done.add(t.net)
            # a top cell has its lower-left corner at the origin, so that the GDS, the LEF
            # and every later placement share one frame
            bb = cell.bbox()
            cell.transform(kdb.Trans(-bb.left, -bb.bottom))
        return cell

    def terms(self) -> list[draw.Term]:
        """The terminals in the primitive's own frame (drawn once more on a scratch layout)."""
        ly = draw.new_layout()
        return self.draw(ly.create_cell(self.name))

    def place(self, parent: kdb.Cell, trans: kdb.Trans) -> dict[str, list[draw.Term]]:
        """Instance this primitive in `parent`; returns its terminals by net, moved."""
        cell = self.gds(parent.layout(), pins=False)
        parent.insert(kdb.CellInstArray(cell.cell_index(), trans))
        out: dict[str, list[draw.Term]] = {}
        for t in self.terms():
            out.setdefault(t.net, []).append(t.moved(trans))
        return out

    def lef(self, layout: kdb.Layout | None = None,
            directions: dict[str, str] | None = None) -> str:
        """The LEF macro; `directions` (or, when it is None, pin_directions()) gives ports' LEF
        directions (views/lef.py), the rest INOUT."""
        ly = layout if layout is not None else draw.new_layout()
        return lef_macro(self.gds(ly), self.ports,
                         self.pin_directions() if directions is None else directions)

    def pin_directions(self) -> dict[str, str]:
        """The ports' LEF directions that the primitive knows itself (the latch); none by
        default. The detector's come from its pin table, given by the builder."""
        return {}
