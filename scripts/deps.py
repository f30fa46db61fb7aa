"""Install the project's pinned Python packages where they are missing.

    python3 scripts/deps.py [--check]

The pins are read from pyproject.toml (the one place they are written): every entry of
[project].dependencies and of [project.optional-dependencies].test, each of the form
NAME==VERSION. A package whose installed version equals its pin is left alone; the others are
installed with `python -m pip install NAME==VERSION` by the same interpreter, then read again.
With --check nothing is installed. Exit 0 when every pin is met, 1 when one is not (or pip
fails), 2 on an unreadable pyproject.toml or a requirement that is not pinned with ==.

Standard library only: it runs before klayout is installed.
"""

from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from importlib import metadata
from pathlib import Path

PIN = re.compile(r"^\s*([A-Za-z0-9][A-Za-z0-9._-]*)\s*==\s*([A-Za-z0-9.+!-]+)\s*$")


class PinError(ValueError):
    """pyproject.toml is missing, unreadable, or holds a requirement not pinned with ==."""


def pins(pyproject: Path) -> list[tuple[str, str]]:
    """(name, version) of every runtime and test requirement, in file order."""
    try:
        data = tomllib.loads(Path(pyproject).read_text())
    except FileNotFoundError:
        raise PinError(f"{pyproject}: missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise PinError(f"{pyproject}: cannot be read: {e}") from None
    project = data.get("project")
    if not isinstance(project, dict) or "dependencies" not in project:
        raise PinError(f"{pyproject}: no [project].dependencies")
    reqs = list(project["dependencies"]) + list(
        project.get("optional-dependencies", {}).get("test", []))
    out = []
    for r in reqs:
        m = PIN.match(str(r))
        if not m:
            raise PinError(f"{pyproject}: requirement {r!r} is not pinned as NAME==VERSION")
        out.append((m.group(1), m.group(2)))
    if not out:
        raise PinError(f"{pyproject}: no requirement listed")
    return out


def installed(name: str) -> str | None:
    try:
        return metadata.version(name)
    except metadata.PackageNotFoundError:
        return None


def unmet(wanted: list[tuple[str, str]], version_of=installed) -> list[tuple[str, str, str | None]]:
    """(name, pin, installed version or None) of every pin not met."""
    return [(n, v, version_of(n)) for n, v in wanted if version_of(n) != v]


def main(argv: list[str] | None = None, root: Path = Path(".")) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if args not in ([], ["--check"]):
        print("usage: python3 scripts/deps.py [--check]", file=sys.stderr)
        return 2
    try:
        wanted = pins(root / "pyproject.toml")
    except PinError as e:
        print(f"deps: FAIL: {e}", file=sys.stderr)
        return 2
    todo = unmet(wanted)
    if todo and not args:
        specs = [f"{n}=={v}" for n, v, _ in todo]
        print(f"deps: installing {' '.join(specs)}")
        if subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", *specs]).returncode:
            print("deps: FAIL: pip install failed", file=sys.stderr)
            return 1
        todo = unmet(wanted)
    for n, v, got in todo:
        print(f"deps: FAIL: {n} {got or 'not installed'}, pinned {v}", file=sys.stderr)
    if todo:
        return 1
    print("deps: " + ", ".join(f"{n} {v}" for n, v in wanted) + " (as pinned in pyproject.toml)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
