"""The floorplan of cotmatch8 (the plan cotmatchgen/cells/detector_plan.py, its command line
cotmatchgen/views/floorplan.py) and its ring-shared stack (cotmatchgen/views/stack.py): the
plan reads the built parts, places every instance of the detector's netlist once and keeps
parts apart, the stack's rings pass the ring check and a stack with a bar taken out fails it,
and the plan fails on a missing or garbled GDS and on a mirror that does not fit under the
array. The ring check on the GDS that the command writes runs here (and in `make floorplan`),
not in the command."""

from __future__ import annotations

import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from cotmatchgen import draw
from cotmatchgen.cells import detector_plan as dp
from cotmatchgen.cells.detector import Detector
from cotmatchgen.cells.logic import Gate
from cotmatchgen.checks import rings
from cotmatchgen.primitives.mos import HvMos
from cotmatchgen.views import floorplan as fp
from cotmatchgen.views import stack as st

DET = Detector()


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    d = tmp_path_factory.mktemp("build")
    r = subprocess.run([sys.executable, "-m", "cotmatchgen", "build", str(d)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    return d


@pytest.fixture(scope="module")
def pl(out):
    return dp.plan(DET, out)


def test_plan_reads_the_built_parts(out, pl):
    by_cell = {p.cell: p for p in pl.parts}
    for cell in (dp.ARRAY, dp.mirror_cell(DET), dp.CNCI):
        b = dp.gds_bbox(out, cell)
        assert (by_cell[cell].w, by_cell[cell].h) == (b.width(), b.height())
    # the detector's mirror is the folded one, and it is listed
    assert dp.mirror_cell(DET) == "mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring"


def test_bounding_box_arithmetic(pl):
    by_kind = {}
    for p in pl.placed:
        by_kind.setdefault(p.kind, []).append(p.box)
    band = max(b.top for k in ("mirror", "block", "single") for b in by_kind[k])
    stack = by_kind["stack"][0]
    assert stack.bottom == band + dp.CHANNEL
    assert pl.bbox.height() == stack.top and pl.bbox.width() == max(
        stack.width(), max(b.right for k in ("mirror", "block", "single") for b in by_kind[k]))
    assert pl.area_um2 == pytest.approx(pl.bbox.width() * pl.bbox.height() / 1e6)
    assert pl.margin_um2 == pytest.approx(1500 - pl.area_um2)
    # the stack's height: its rows, the rail of each pair, the bar between pairs, the rings
    assert stack.height() > sum(pl.row_h)


def test_every_instance_placed_once(pl):
    insts = dp.detector_instances(DET)
    blocks = {dp.ARRAY, dp.CNCI, dp.mirror_cell(DET)}
    expect = sorted(n[1:] for k, v in insts.items() if k not in blocks for n in v)
    gates = [p.label for p in pl.placed if p.kind == "gate"]
    singles = [p.label for p in pl.placed if p.kind == "single"]
    # a column's second instance sits in its column's other half (COLUMNS)
    gates += [dp.COLUMNS[g] for g in gates if g in dp.COLUMNS]
    assert sorted(gates + singles) == expect
    assert len(expect) == len(set(expect))
    assert [p.kind for p in pl.placed].count("mirror") == 1
    assert pl.notes == [] or all("ROWS" in n for n in pl.notes)


def test_parts_apart_and_the_mirror_under_the_array(pl):
    solid = [p for p in pl.placed if p.kind in ("mirror", "block", "single", "stack")]
    for i, a in enumerate(solid):
        for b in solid[i + 1:]:
            assert not a.box.overlaps(b.box), (a.label, b.label)
            gap = max(b.box.left - a.box.right, a.box.left - b.box.right,
                      b.box.bottom - a.box.top, a.box.bottom - b.box.top)
            assert gap >= dp.CHANNEL, (a.label, b.label, gap)
    array = next(p.box for p in pl.placed if p.kind == "array")
    mirror = next(p.box for p in pl.placed if p.kind == "mirror")
    assert array.contains(mirror.p1) and array.contains(mirror.p2)
    assert pl.bbox.contains(array.p1) and pl.bbox.contains(array.p2)
    stack = next(p.box for p in pl.placed if p.kind == "stack")
    gates = [p for p in pl.placed if p.kind == "gate"]
    for i, a in enumerate(gates):
        assert stack.contains(a.box.p1) and stack.contains(a.box.p2), a.label
        for b in gates[i + 1:]:
            assert not a.box.overlaps(b.box), (a.label, b.label)


def test_written_stack_and_plan_pass_the_ring_check(out, pl):
    stack_gds, plan_gds = dp.write_gds(DET, pl, out)
    assert rings.check_gds(stack_gds) == []
    assert rings.check_gds(plan_gds) == []
    ly = kdb.Layout()
    ly.read(str(plan_gds))
    assert [c.name for c in ly.top_cells()] == [dp.PLAN_CELL]
    assert ly.top_cell().bbox() == pl.bbox


def small_stack(ly):
    g = Gate("inv")
    rows = [[st.gate_item(f"I{i}", g, ly) for i in range(3)] for _ in range(4)]
    rows[1].append(st.device_item("MP", HvMos("p", 1.0, 0.5), ly, 90))
    rows[2].append(st.device_item("MN", HvMos("n", 2.0, 0.6), ly, 90))
    return st.draw_stack(rows, ly, "s")


def test_stack_rings_pass_and_a_bar_taken_out_fails(tmp_path):
    ly = draw.new_layout()
    s = small_stack(ly)
    path = tmp_path / "s.gds"
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(s.cell.cell_index())
    ly.write(str(path), opt)
    assert rings.check_gds(path) == []
    # without the p+ bar between the pairs the middle NMOS rows lie in one hole, more than
    # 3 um from its edge at the far gates: the ring check fails them
    act = draw.layer(ly, "Activ")
    bar = [sh for sh in s.cell.shapes(act).each() if sh.box.width() > 10000]
    assert len(bar) == 1
    s.cell.shapes(act).erase(bar[0])
    ly.write(str(path), opt)
    assert any("too far" in p for p in rings.check_gds(path))


def test_stack_rows_and_items():
    ly = draw.new_layout()
    with pytest.raises(ValueError, match="no empty row"):
        st.draw_stack([[]], ly, "e")
    with pytest.raises(ValueError, match="ring-less"):
        st.device_item("M", HvMos("p", 1.0, 0.5, ring=True), ly)
    n = st.device_item("N", HvMos("n", 1.0, 0.6), ly)
    p = st.device_item("P", HvMos("p", 1.0, 0.5), ly)
    with pytest.raises(ValueError, match="NMOS item"):
        st.column_item("C", p, n, ly)
    c = st.column_item("C", n, p, ly)
    assert (c.up, c.down, c.w) == (p.up, n.down, max(n.w, p.w))
    # a row of gates: NMOS half down to the p+ side, PMOS half up to the n-well ring
    g = st.gate_item("G", Gate("inv"), ly)
    assert g.down > 0 and g.up > 0 and g.w > 0


def test_arrange_places_what_rows_do_not_name(monkeypatch):
    ly = draw.new_layout()
    items = dp.stack_items(DET, ly)
    rows, notes = dp.arrange(DET, items)
    assert notes == []
    every = sorted(it.label for r in rows for it in r)
    first = dp.ROWS[0][0]
    monkeypatch.setattr(dp, "ROWS", (dp.ROWS[0][1:],) + dp.ROWS[1:] + (("NOSUCH",),))
    rows, notes = dp.arrange(DET, items)
    assert any(n.startswith(f"{first}: not named in ROWS") for n in notes)
    assert any(n.startswith("NOSUCH: named in ROWS") for n in notes)
    assert sorted(it.label for r in rows for it in r) == every
    monkeypatch.setattr(dp, "ROWS", (("XOR1", "XOR1"),))
    with pytest.raises(ValueError, match="more than once"):
        dp.arrange(DET, items)


def copy_build(out, tmp_path):
    d = tmp_path / "b"
    shutil.copytree(out / "gds", d / "gds")
    return d


def write_box_cell(path, name: str, w: int, h: int) -> None:
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    c.shapes(ly.layer(1, 0)).insert(kdb.Box(0, 0, w, h))
    ly.write(str(path))


def test_mirror_as_large_as_the_array_fits_and_past_it_fails(out, tmp_path):
    d = copy_build(out, tmp_path)
    a = dp.gds_bbox(out, dp.ARRAY)
    m = dp.mirror_cell(DET)
    write_box_cell(d / "gds" / f"{m}.gds", m, a.width(), a.height())
    assert dp.plan(DET, d).parts[1].w == a.width()
    write_box_cell(d / "gds" / f"{m}.gds", m, a.width() + 5, a.height())
    with pytest.raises(ValueError, match="does not fit under the array"):
        dp.plan(DET, d)


def test_missing_gds_fails(out, tmp_path):
    d = copy_build(out, tmp_path)
    (d / "gds" / "cnci.gds").unlink()
    assert fp.main([str(d)]) == 1


def test_garbled_gds_fails(out, tmp_path, capsys):
    d = copy_build(out, tmp_path)
    (d / "gds" / f"{dp.ARRAY}.gds").write_bytes(b"not a GDS file")
    assert fp.main([str(d)]) == 1
    assert "floorplan: FAIL" in capsys.readouterr().err


def test_wrong_top_cell_fails(out, tmp_path):
    d = copy_build(out, tmp_path)
    write_box_cell(d / "gds" / "cnci.gds", "other", 1000, 1000)
    assert fp.main([str(d)]) == 1


def test_prints_the_prediction_and_its_stack_passes_the_ring_check(out, capsys):
    assert fp.main([str(out)]) == 0
    text = capsys.readouterr().out
    assert "predicted bounding box:" in text and "margin" in text
    assert "um2" in text
    # the command writes the stack's GDS and runs no check: the ring check runs here, on it
    assert "stack ring check: not run by this command" in text
    assert rings.check_gds(out / "floorplan" / f"{dp.STACK_CELL}.gds") == []
