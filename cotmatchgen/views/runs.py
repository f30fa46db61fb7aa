"""runs: the figures of a signoff run's folder that the views are made from (the Verilog model's
fit and the datasheet), read again from the run's own files with the project's post-processors.

A run folder is what `signoff run` leaves under build/signoff/cotmatch (or a copy of it): spec/
table.md and spec/values.csv, and per bench and corner a folder spec/BENCH/CORNER with the run's
files. For the search bench: search.raw (the waveforms), cells.spice (the netlist it ran on) and
header.spice (models, temperature and `.param vdd`); the figures are those of
cotmatchgen.benches.search.figures on them. For the charge bench: command.log, whose
`name = value` lines are its figures. A missing folder or file, an unreadable waveform or a
figure that is missing fails with a ValueError naming it.
"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..benches import raw, search
from ..cells.detector import Detector

LOCKED = Path(__file__).resolve().parents[2] / "signoff" / "cotmatch.limits.toml"
T8_CORNER = "ss_85_vdd_3.0"        # the t8 row's run: ss_85 at 3.0 V (signoff's folder name)


def corners(path: Path = LOCKED) -> tuple[str, ...]:
    """The specification's corners, by name, in the locked file's order (its [[corner]]s)."""
    try:
        got = tuple(c["name"] for c in tomllib.loads(path.read_text()).get("corner", []))
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise ValueError(f"{path.name}: the corners cannot be read: {e}") from None
    if not got:
        raise ValueError(f"{path.name}: no [[corner]]")
    return got
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


@dataclass(frozen=True)
class Run:
    folder: Path

    @classmethod
    def at(cls, folder: str | Path) -> "Run":
        f = Path(folder)
        if not (f / "spec").is_dir():
            raise ValueError(f"{f}: no spec/ folder: not a signoff run's folder")
        return cls(f)

    def bench_dir(self, bench: str, corner: str) -> Path:
        d = self.folder / "spec" / bench / corner
        if not d.is_dir():
            raise ValueError(f"{self.folder}: no run of the {bench} bench at {corner} ({d.name})")
        return d

    def file(self, rel: str) -> Path:
        p = self.folder / rel
        if not p.is_file():
            raise ValueError(f"{self.folder}: {rel} is missing")
        return p


def vdd_of(header: Path) -> float:
    """The supply of a run from its header's `.param vdd=X` line."""
    for line in header.read_text().split("\n"):
        m = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if m:
            return float(m.group(1))
    raise ValueError(f"{header}: no `.param vdd=` line")


def search_figures(run: Run, corner: str) -> dict[str, float]:
    """The search bench's figures at one corner, from the run's waveforms and netlist."""
    d = run.bench_dir("search", corner)
    for name in ("search.raw", "cells.spice", "header.spice"):
        if not (d / name).is_file():
            raise ValueError(f"{d}: {name} is missing")
    vdd = vdd_of(d / "header.spice")
    base = corner.split("_vdd_")[0]
    det = Detector()
    caps = search.caps_from_netlist(str(d / "cells.spice"), base, 8, det.name)
    try:
        tr = raw.read(d / "search.raw")
    except (OSError, ValueError, IndexError) as e:
        raise ValueError(f"{d}: search.raw cannot be read: {e}") from None
    return search.figures(tr, caps, vdd, 8, det.mirror.i_out_solved(vdd=vdd) * 1e6)


def log_figures(path: Path) -> dict[str, float]:
    """The `name = value` lines of a command bench's log (other lines are left alone)."""
    out = {}
    for line in path.read_text().split("\n"):
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{path}: {line.strip()!r}: the value is not a number") from None
    if not out:
        raise ValueError(f"{path}: no figure line")
    return out


def need(figs: dict[str, float], names: list[str], where: str) -> list[float]:
    """The named figures, each a finite number, or a ValueError naming what is missing."""
    bad = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if bad:
        raise ValueError(f"{where}: no figure {', '.join(bad)}")
    return [figs[n] for n in names]
