"""Shared helpers of the tests: the repository root on sys.path, and a build that keeps its
layout alive (a klayout.db.Cell dies with its Layout)."""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cotmatchgen import draw  # noqa: E402


def built(prim) -> tuple[kdb.Layout, kdb.Cell]:
    """The primitive drawn as a top cell (pins on) in a new layout; returns both."""
    ly = draw.new_layout()
    return ly, prim.gds(ly)


def region(cell: kdb.Cell, name: str) -> kdb.Region:
    """Every shape of one layer in the cell and its children, flat."""
    return kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name)))


def write_listed_gds(root: Path) -> Path:
    """Every listed cell written to ROOT/build/gds/NAME.gds; returns ROOT (the own GDS checks'
    tests run their default paths from there)."""
    from cotmatchgen.catalog import listed
    (root / "build" / "gds").mkdir(parents=True)
    for prim in listed():
        ly, _ = built(prim)
        ly.write(str(root / "build" / "gds" / f"{prim.name}.gds"))
    return root


def bad_gds(tmp_path: Path, good: Path) -> dict[str, Path]:
    """The inputs every own GDS check must fail on: missing, garbled, truncated (half of a good
    GDS), zero bytes, no top cell, and an empty top cell."""
    out = {"missing": tmp_path / "none.gds", "garbled": tmp_path / "garbled.gds",
           "cut": tmp_path / "cut.gds", "zero": tmp_path / "zero.gds",
           "empty": tmp_path / "empty.gds", "blank": tmp_path / "blank.gds"}
    out["garbled"].write_text("this is not a layout\n")
    whole = good.read_bytes()
    out["cut"].write_bytes(whole[: len(whole) // 2])
    out["zero"].write_bytes(b"")
    draw.new_layout().write(str(out["empty"]))
    ly = draw.new_layout()
    ly.create_cell("blank")
    ly.write(str(out["blank"]))
    return out
