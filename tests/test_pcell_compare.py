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
                 "== pmosHV w=2u l=0.5u ng=1", "== pmosHV w=3u l=0.5u ng=3", "== cmim w=3.215u"):
        assert head in out.stdout
    assert "not compared  Metal1" in out.stdout


def test_gate_5nm_longer_fails(tmp_path):
    # Deliberate test bug, applied to a copy of the package only: every drawn gate 5 nm longer
    # than l.
    shutil.copytree(ROOT / "cotmatchgen", tmp_path / "cotmatchgen",
                    ignore=shutil.ignore_patterns("__pycache__"))
    mos = tmp_path / "cotmatchgen" / "primitives" / "mos.py"
    src = mos.read_text()
    old = 'draw.box(cell, "GatPoly", g, -tech.RULES["Gat.c"], g + l, wf + GATE_POLY_TOP)'
    assert src.count(old) == 1, "the planted bug no longer applies to mos.py"
    mos.write_text(src.replace(old, old.replace("g + l,", "g + l + 5,")))
    out = check("pcells", cwd=tmp_path)
    assert out.returncode != 0, out.stdout
    assert f"repository {tmp_path}" in out.stdout  # the copy was checked, not the repository
    assert "FAIL    channel 1: W x L: project W 1000 x L 605 nm; PCell W 1000 x L 600 nm" in out.stdout
    assert out.stdout.rstrip().splitlines()[-1].startswith("pcell_compare: FAIL")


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
