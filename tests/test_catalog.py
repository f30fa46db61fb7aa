"""The catalog against the build and against signoff/cotmatch.toml."""

from __future__ import annotations

import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from conftest import ROOT
from cotmatchgen.catalog import listed, schematic_only


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    d = tmp_path_factory.mktemp("build")
    r = subprocess.run([sys.executable, "-m", "cotmatchgen", "build", str(d)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    return d


def test_build_writes_every_view(out):
    for p in listed():
        for sub, ext in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            assert (out / sub / f"{p.name}.{ext}").stat().st_size > 0


def test_built_gds_top_cell_at_origin(out):
    for p in listed():
        ly = kdb.Layout()
        ly.read(str(out / "gds" / f"{p.name}.gds"))
        top = ly.top_cell()
        assert top.name == p.name
        assert (top.bbox().left, top.bbox().bottom) == (0, 0)


def test_views_say_generated_and_by_what(out):
    files = sorted((out / "spice").glob("*.spice")) + sorted((out / "lef").glob("*.lef"))
    files += sorted((out / "benches").glob("*.sp"))
    # the decks search.sp, cnci_trip.sp and sense.sp
    assert len(files) == 2 * len(listed()) + len(schematic_only()) + 3
    for f in files:
        # a deck's first line is its title; the note follows it
        first = f.read_text().splitlines()[1 if f.suffix == ".sp" else 0]
        assert "generated" in first, f.name
        assert "cotmatchgen" in first, f.name


def test_toml_cells_equal_catalog():
    cfg = tomllib.loads((ROOT / "signoff" / "cotmatch.toml").read_text())
    sch = [p.name for p in schematic_only()]
    own = [c["name"] for c in cfg.get("cell", [])]   # cells with their own [[cell]] entry
    assert cfg["library"]["cells"] + [n for n in own if n not in sch] == [p.name for p in listed()]
    assert [n for n in own if n in sch] == sch


def test_schematic_only_cells_have_a_netlist_and_no_layout(out):
    for p in schematic_only():
        assert (out / "spice" / f"{p.name}.spice").stat().st_size > 0
        assert not (out / "gds" / f"{p.name}.gds").exists()
    cfg = tomllib.loads((ROOT / "signoff" / "cotmatch.toml").read_text())
    cells = {c["name"]: c for c in cfg.get("cell", [])}
    for p in schematic_only():
        assert cells[p.name]["layout"] == ""
