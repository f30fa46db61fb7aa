"""What the own GDS checks (rings, cuts) share: the listed cells' GDS paths and the reading of
one GDS, which fails on a missing file, a file that is not a GDSII stream, a read error or a
layout without a top cell (a check that can't read its input fails, never passes)."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"  # a GDSII stream opens with a 6-byte HEADER record


def listed_gds(folder: Path = Path("build/gds")) -> list[Path]:
    """build/gds/NAME.gds of every cell that cotmatchgen.catalog.listed() names."""
    from ..catalog import listed
    return [folder / f"{p.name}.gds" for p in listed()]


def read_gds(path: Path) -> tuple[kdb.Layout | None, list[kdb.Cell], str]:
    """(layout, top cells, "") or (None, [], the reason it cannot be checked)."""
    path = Path(path)
    if not path.is_file():
        return None, [], f"{path}: missing: no such file"
    with path.open("rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        return None, [], (f"{path}: cannot be read: not a GDSII stream "
                          f"(first bytes {head.hex() or 'none'})")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        return None, [], f"{path}: cannot be read: {e}"
    tops = list(ly.top_cells())
    if not tops:
        return None, [], f"{path}: no top cell"
    return ly, tops, ""
