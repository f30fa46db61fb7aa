"""The set-up step scripts/deps.py: pins read from pyproject.toml, an unpinned, missing or
garbled entry refused, a version one patch off counted as unmet. Nothing is installed here."""

from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("deps", ROOT / "scripts" / "deps.py")
deps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deps)

GOOD = """[project]
name = "x"
dependencies = ["klayout==0.30.12"]
[project.optional-dependencies]
test = ["pytest==8.3.4"]
"""


def write(tmp_path, text):
    p = tmp_path / "pyproject.toml"
    p.write_text(text)
    return p


def test_project_pins_are_read():
    assert deps.pins(ROOT / "pyproject.toml") == [("klayout", "0.30.12"), ("matplotlib", "3.10.8"),
                                                  ("numpy", "2.4.6"), ("pytest", "8.3.4")]


def test_pins_of_a_file(tmp_path):
    assert deps.pins(write(tmp_path, GOOD)) == [("klayout", "0.30.12"), ("pytest", "8.3.4")]


@pytest.mark.parametrize("text,says", [
    (GOOD.replace("==0.30.12", ">=0.30"), "not pinned"),
    (GOOD.replace('"klayout==0.30.12"', '"klayout"'), "not pinned"),
    (GOOD.replace("dependencies", "depends"), "no [project].dependencies"),
    ("[project\nname=", "cannot be read"),
    ('[project]\ndependencies = []\n', "no requirement"),
])
def test_bad_pyproject_fails(tmp_path, text, says):
    with pytest.raises(deps.PinError, match=says.replace("[", r"\[").replace("]", r"\]")):
        deps.pins(write(tmp_path, text))


def test_missing_pyproject_fails(tmp_path, capsys):
    with pytest.raises(deps.PinError, match="missing"):
        deps.pins(tmp_path / "pyproject.toml")
    assert deps.main([], root=tmp_path) == 2
    assert "deps: FAIL" in capsys.readouterr().err


def test_unmet_pins():
    wanted = [("klayout", "0.30.12"), ("pytest", "8.3.4")]
    have = {"klayout": "0.30.11", "pytest": "8.3.4"}  # one patch below its pin
    assert deps.unmet(wanted, have.get) == [("klayout", "0.30.12", "0.30.11")]
    have = {"klayout": "0.30.12"}  # pytest not installed
    assert deps.unmet(wanted, have.get) == [("pytest", "8.3.4", None)]
    assert deps.unmet(wanted, dict(wanted).get) == []


def test_check_mode_and_bad_argument(capsys):
    assert deps.main(["--check"], root=ROOT) == 0  # the pins of this project are installed here
    assert deps.main(["--force"], root=ROOT) == 2
