"""pcell_compare: the drawn devices against the kit's SG13_dev PCells. Each test runs
`python -m cotmatchgen check pcells`, which runs klayout -zz -r (about 3 s a run). A missing
klayout or kit fails these tests; none is skipped."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def check(*args: str, cwd: Path = ROOT, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "cotmatchgen", "check", *args], cwd=cwd,
                          env=dict(os.environ) if env is None else env, capture_output=True,
                          text=True, timeout=300)


def fails(out: subprocess.CompletedProcess) -> list[str]:
    return [ln for ln in out.stdout.splitlines() if ln.startswith("FAIL")]


def test_current_tree_passes():
    out = check("pcells")
    assert out.returncode == 0, out.stdout + out.stderr
    assert fails(out) == []
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: PASS")
    # both kinds, one and several fingers, and the cap unit are in the list
    for head in ("== nmosHV w=1u l=0.6u ng=1", "== nmosHV w=2u l=0.6u ng=2",
                 "== pmosHV w=2u l=0.5u ng=1", "== pmosHV w=3u l=0.5u ng=3", "== cmim w=3.215u",
                 "== rppd w=0.5u l=10u b=0", "== rppd w=0.5u l=20u b=1",
                 "== rppd w=0.5u l=10u b=2", "== rppd w=0.5u l=6.75u b=29",
                 "== pmosHV w=9u l=1u ng=9", "== pmosHV w=7u l=1u ng=7"):
        assert head in out.stdout
    assert "not compared  Metal1" in out.stdout
    # the rppd: the bent body's two segments and both heads, and what is left out
    assert "PASS    segment 2: w x l: project w 500 x l 20000 nm; PCell w 500 x l 20000 nm" in out.stdout
    # the folded rppd: its bottom bend inside the first stripe's reach, and 30 segments
    assert ("PASS    bend 2: place: project x 680..1860, y 200..700 nm; PCell x 680..1860, "
            "y 200..700 nm") in out.stdout
    assert ("PASS    PolyRes body: segment and bend count: project 30 and 29; PCell 30 and 29"
            in out.stdout)
    assert ("PASS    head 2: width x length beyond the body: project w 500 x 430 nm beyond the "
            "body; PCell w 500 x 430 nm beyond the body") in out.stdout
    for skipped in ("Metal1 pads", "HeatRes (52/0)", "TEXT (63/0)"):
        assert f"not compared  {skipped}:" in out.stdout


def planted(copy: Path, name: str):
    """Copy the package to `copy`, apply the deliberate test bug tests/faults/NAME.patch to the
    copy only, and run the check there; it must fail, on the copy."""
    shutil.copytree(ROOT / "cotmatchgen", copy / "cotmatchgen",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    run = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    out = check("pcells", cwd=copy)
    assert out.returncode != 0, out.stdout
    assert f"repository {copy}" in out.stdout  # the copy was checked, not the repository
    return out


def test_gate_5nm_longer_fails(tmp_path):
    out = planted(tmp_path, "gate_5nm_longer")
    assert "FAIL    channel 1: W x L: project W 1000 x L 605 nm; PCell W 1000 x L 600 nm" in out.stdout
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: FAIL")


def test_rppd_head_5nm_longer_fails(tmp_path):
    out = planted(tmp_path, "rppd_head_longer")
    bad = ("head 1: width x length beyond the body: project w 500 x 435 nm beyond the body; "
           "PCell w 500 x 430 nm beyond the body")
    assert f"FAIL    {bad}" in out.stdout
    # only the heads fail: the body, contacts and implants still match
    assert all(ln.startswith("FAIL    head ") for ln in fails(out)), fails(out)
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: FAIL")


def test_rppd_by_parameters_passes():
    out = check("pcells", "--device", "rppd w=1u l=5u b=1")
    assert out.returncode == 0, out.stdout + out.stderr
    assert "PASS    PolyRes body: segment and bend count: project 2 and 1; PCell 2 and 1" in out.stdout


@pytest.mark.parametrize("spec,count", [("rppd w=1u l=5u b=4", "5 and 4"),
                                        ("rppd w=0.5u l=10u b=3", "4 and 3")])
def test_folded_rppd_by_parameters_passes(spec, count):
    out = check("pcells", "--device", spec)
    assert out.returncode == 0, out.stdout + out.stderr
    assert f"PASS    PolyRes body: segment and bend count: project {count}; PCell {count}" in out.stdout
    assert ("PASS    PolyRes body: outline (aligned on the body): project 0 nm2 outside the "
            "PCell's; PCell 0 nm2 outside the project's") in out.stdout


def test_rppd_fold_cut_5nm_more_fails(tmp_path):
    out = planted(tmp_path, "rppd_fold_cut")
    # the folded devices fail on their outline and segments; the straight and bent ones pass
    assert any(f.startswith("FAIL    PolyRes body: outline") for f in fails(out)), fails(out)
    assert "FAIL    segment 2: w x l: project w 500 x l 9525 nm; PCell w 500 x l 9530 nm" in out.stdout
    body = out.stdout.split("== rppd w=0.5u l=20u b=1")[1].split("\n== ")[0]
    assert "FAIL" not in body
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: FAIL")


@pytest.mark.parametrize("spec,says", [
    # one bend past the project's bound: the PCell draws it, the project refuses it
    ("rppd w=0.5u l=10u b=50", "rppd w=0.5u l=10u b=50: the project's device is not drawn: "
                               "bends: 50 is above the bound 49"),
    ("rppd w=0.5u l=10u b=x", "rppd w=0.5u l=10u b=x: the project's device is not drawn: "
                              "b: 'x' is not a whole number"),
])
def test_rppd_refused_parameter_fails(spec, says):
    out = check("pcells", "--device", spec)
    assert out.returncode != 0, out.stdout
    assert f"FAIL    {says}" in out.stdout
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: FAIL")


def listed_in_copy(copy: Path, line: str,
                   imports: str = "from .cells.logic import Gate\n") -> subprocess.CompletedProcess:
    """Copy the package to `copy`, list one more cell in the copy's catalog only (with the
    imports it needs), and run the check there."""
    shutil.copytree(ROOT / "cotmatchgen", copy / "cotmatchgen",
                    ignore=shutil.ignore_patterns("__pycache__"))
    cat = copy / "cotmatchgen" / "catalog.py"
    text = cat.read_text()
    for anchor in ("from .cells.cnci import Cnci\n", "        Cnci(),\n"):
        assert anchor in text
    text = text.replace("from .cells.cnci import Cnci\n",
                        "from .cells.cnci import Cnci\n" + imports)
    cat.write_text(text.replace("        Cnci(),\n", f"        Cnci(),\n        {line},\n"))
    out = check("pcells", cwd=copy)
    assert f"repository {copy}" in out.stdout  # the copy was checked, not the repository
    return out


def test_listed_xor_gate_compares_its_strips(tmp_path):
    out = listed_in_copy(tmp_path, 'Gate("xorsw", wn=0.5, ln=0.6, wp=0.5, lp=0.5)')
    assert out.returncode == 0, out.stdout + out.stderr
    assert fails(out) == []
    for head in ("== nmosHV w=3.5u l=0.6u ng=7", "== pmosHV w=2u l=0.5u ng=4",
                 "== pmosHV w=1.5u l=0.5u ng=3"):
        # the AOI31 and the output stage share the 4-gate PMOS strip
        [used] = [ln for ln in out.stdout.splitlines() if ln.startswith(f"{head}   (used by: ")]
        assert "xorsw_n0p5x0p6_p0p5x0p5" in used.split("(used by: ")[1].rstrip(")").split(", ")


def test_listed_row_gate_compares_its_strips(tmp_path):
    out = listed_in_copy(tmp_path, 'Gate("nand2", wn=1.0, ln=0.7, wp=0.6, lp=0.5)')
    assert out.returncode == 0, out.stdout + out.stderr
    assert fails(out) == []
    for head in ("== nmosHV w=2u l=0.7u ng=2", "== pmosHV w=1.2u l=0.5u ng=2"):
        assert f"{head}   (used by: nand2_n1x0p7_p0p6x0p5)" in out.stdout


def test_listed_cell_of_unknown_type_fails(tmp_path):
    out = listed_in_copy(tmp_path, 'GuardRing("sub", 2.0, 2.0)',
                         "from .primitives.ring import GuardRing\n")
    assert out.returncode != 0, out.stdout
    assert any("(GuardRing): this check does not know its devices" in f for f in fails(out))


def test_rppd_held_in_a_field_is_found():
    from dataclasses import dataclass

    from cotmatchgen.checks.pcell_compare import _held
    from cotmatchgen.primitives.base import Primitive
    from cotmatchgen.primitives.rppd import Rppd

    @dataclass(frozen=True)
    class Holder(Primitive):
        rref: Rppd | None = None
        parts: tuple = ()

    a, b = Rppd(0.5, 10.0, 0, ring=True), Rppd(0.5, 20.0, 1)
    held = _held(Holder(rref=a, parts=(b, Holder())), Primitive)
    assert [x for x in held if isinstance(x, Rppd)] == [a, b]
    assert _held(Holder(), Primitive)[1:] == []


def test_one_device_by_parameters_passes():
    out = check("pcells", "--device", "pmosHV w=1.5u l=0.5u ng=3")
    assert out.returncode == 0, out.stdout + out.stderr
    assert "PASS    channel 3: W x L: project W 500 x L 500 nm; PCell W 500 x L 500 nm" in out.stdout


@pytest.mark.parametrize("spec", ["nmosHV w=1u l=0.6u ng=0", "nmosHV w=abc l=0.6u ng=1"])
def test_refused_parameter_fails(spec):
    out = check("pcells", "--device", spec)
    assert out.returncode != 0, out.stdout
    assert f"FAIL    {spec}: PCell drew nothing" in out.stdout
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: FAIL")


def test_missing_kit_folder_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    env.pop("KLAYOUT_PATH", None)
    out = check("pcells", env=env)
    assert out.returncode != 0
    assert "the IHP SG13G2 kit is not at PDK_ROOT" in out.stderr


def test_kit_missing_inside_klayout_fails(tmp_path):
    # klayout run directly with KLAYOUT_PATH at a folder that does not exist
    env = dict(os.environ, KLAYOUT_PATH=str(tmp_path / "nokit"))
    out = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "cotmatchgen/checks/pcell_compare.py"),
                          "-rd", f"root={ROOT}"], env=env, capture_output=True, text=True, timeout=300)
    assert out.returncode != 0
    assert "library 'SG13_dev' is not loaded" in out.stdout
    assert "pcell_compare: FAIL: the kit is missing; nothing compared" in out.stdout


def test_unknown_check_exits_2():
    out = check("nosuch")
    assert out.returncode == 2
    assert "usage: python -m cotmatchgen check pcells" in out.stderr
