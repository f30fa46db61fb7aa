"""The import graph of the package cotmatchgen has no cycle, and no generator imports a check
(issue 16, item 5).

Every module of the package is parsed with `ast`, and every import in it counts: at module
level, inside functions and under TYPE_CHECKING. Relative imports are resolved against the
module's package; `from P import N` is an edge to the module P.N where that is a module, else
to P. Only edges between modules of the package are kept. A cycle fails the test and is named
module by module. A module that does not parse fails the graph loudly (SyntaxError naming
the file): it is never skipped. Two cases on a small package written to a temporary folder
show that a planted cycle is found and that a garbled module stops the test.
"""

from __future__ import annotations

import ast
from pathlib import Path

import pytest

from conftest import ROOT


def modules(pkg: Path) -> dict[str, Path]:
    """Module name -> file, for every .py under the package folder `pkg` (its name the
    folder's); a package's __init__.py is the package's own module."""
    out = {}
    for path in sorted(pkg.rglob("*.py")):
        parts = list(path.relative_to(pkg.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        out[".".join(parts)] = path
    return out


def imports(name: str, path: Path, known: set[str]) -> set[str]:
    """The modules of `known` that the module `name` (file `path`) imports anywhere in its
    body; raises SyntaxError naming the file when it does not parse."""
    tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]

    def module_of(dotted: str) -> str | None:
        while dotted and dotted not in known:   # `import a.b.X` where X is not a module
            dotted = dotted.rpartition(".")[0]
        return dotted or None

    out: set[str] = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                out.add(module_of(alias.name))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                if node.level - 1 >= len(parts):
                    raise ImportError(f"{path}:{node.lineno}: relative import beyond the "
                                      f"top package")
                base = ".".join(parts[:len(parts) - (node.level - 1)])
                base = f"{base}.{node.module}" if node.module else base
            else:
                base = node.module or ""
            for alias in node.names:
                sub = f"{base}.{alias.name}"
                out.add(sub if sub in known else module_of(base))
    out.discard(None)
    return out


def graph(pkg: Path) -> dict[str, set[str]]:
    mods = modules(pkg)
    known = set(mods)
    return {name: imports(name, path, known) for name, path in mods.items()}


def cycles(g: dict[str, set[str]]) -> list[list[str]]:
    """One cycle of each strongly connected component that has one (Tarjan), each as a list
    of modules whose first is also its last; the modules in sorted order, so a run repeats."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    on: set[str] = set()
    stack: list[str] = []
    comps: list[set[str]] = []

    def visit(v: str) -> None:
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(g.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = set()
            while True:
                w = stack.pop()
                on.discard(w)
                comp.add(w)
                if w == v:
                    break
            if len(comp) > 1 or v in g.get(v, ()):
                comps.append(comp)

    for v in sorted(g):
        if v not in index:
            visit(v)
    out = []
    for comp in comps:
        start = min(comp)
        # the shortest way back to `start` inside the component (breadth first)
        prev: dict[str, str] = {}
        todo = [start]
        while todo and start not in prev:
            nxt = []
            for v in todo:
                for w in sorted(g[v] & comp):
                    if w not in prev:
                        prev[w] = v
                        nxt.append(w)
            todo = nxt
        path = [start]
        v = prev[start]
        while v != start:
            path.append(v)
            v = prev[v]
        out.append([start, *reversed(path[1:]), start])
    return sorted(out)


def write(root: Path, files: dict[str, str]) -> Path:
    for rel, text in files.items():
        p = root / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return root / next(iter(files)).split("/")[0]


def test_package_has_no_import_cycle():
    g = graph(ROOT / "cotmatchgen")
    assert "cotmatchgen.cells.detector" in g and len(g) > 40   # the whole package was read
    found = cycles(g)
    assert not found, "import cycles: " + "; ".join(" -> ".join(c) for c in found)


def test_no_generator_imports_a_check():
    """Only the checks themselves and the command line (cotmatchgen/__main__.py) import a
    module of cotmatchgen.checks; the floorplan's ring check runs on the caller's side."""
    g = graph(ROOT / "cotmatchgen")
    bad = {m: sorted(w for w in ws if w.startswith("cotmatchgen.checks"))
           for m, ws in g.items()
           if not m.startswith("cotmatchgen.checks") and m != "cotmatchgen.__main__"}
    assert {m: ws for m, ws in bad.items() if ws} == {}


def test_a_planted_cycle_is_found(tmp_path):
    pkg = write(tmp_path, {
        "pkg/__init__.py": "",
        "pkg/a.py": "from . import b\n",
        "pkg/sub/__init__.py": "",
        # deferred and TYPE_CHECKING imports count, and two dots climb one package
        "pkg/sub/c.py": "from typing import TYPE_CHECKING\nif TYPE_CHECKING:\n"
                        "    from ..a import thing\n",
        "pkg/b.py": "import os\n\ndef f():\n    from .sub.c import g\n    return g\n",
        "pkg/d.py": "import pkg.a\n",
    })
    g = graph(pkg)
    assert g["pkg.d"] == {"pkg.a"} and g["pkg.b"] == {"pkg.sub.c"}
    assert cycles(g) == [["pkg.a", "pkg.b", "pkg.sub.c", "pkg.a"]]
    # the same package with the TYPE_CHECKING import cut has none
    (pkg / "sub" / "c.py").write_text("THING = 1\n")
    assert cycles(graph(pkg)) == []


def test_a_garbled_module_fails_loudly(tmp_path):
    pkg = write(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import b\n",
                           "pkg/b.py": "def f(:\n    from . import a\n"})
    with pytest.raises(SyntaxError) as err:
        graph(pkg)
    assert err.value.filename == str(pkg / "b.py")
