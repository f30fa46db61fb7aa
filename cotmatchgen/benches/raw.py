"""raw: read a transient that ngspice wrote with `set filetype=binary` and `write FILE v(..) ..`.

The file is a text header (Title, Date, Plotname, Flags, No. Variables, No. Points, Variables)
followed by 'Binary:' and the points as little-endian float64, one row of every variable per
point. Only real transient data is read: a complex plot, a missing header line, a variable
count that disagrees with the list, a data block of the wrong length, a time that goes
backwards or a value that is not finite is refused with a ValueError naming the file.

    python3 -m cotmatchgen.benches.raw FILE   prints the variables and the number of points
"""

from __future__ import annotations

import math
import struct
import sys
from array import array
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Trace:
    """One transient: time in s and each variable's values, by lower-case name."""
    path: str
    time: array
    values: dict[str, array]

    def __getitem__(self, name: str) -> array:
        key = name.lower()
        if key not in self.values:
            raise ValueError(f"{self.path}: no variable {name!r} (has {', '.join(self.values)})")
        return self.values[key]

    def at(self, name: str, t: float) -> float:
        """The variable at time t (s), linearly interpolated."""
        tt, v = self.time, self[name]
        if not tt[0] <= t <= tt[-1]:
            raise ValueError(f"{self.path}: t = {t:.6g} s is outside the run ({tt[0]:.6g} to {tt[-1]:.6g} s)")
        i = bisect_left(tt, t)
        if tt[i] == t or i == 0:
            return v[i]
        t0, t1 = tt[i - 1], tt[i]
        return v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0)

    def window(self, t0: float, t1: float) -> range:
        """Indices of the points with t0 <= t <= t1."""
        if t1 < t0:
            raise ValueError(f"{self.path}: window {t0:.6g} s to {t1:.6g} s runs backwards")
        return range(bisect_left(self.time, t0), bisect_left(self.time, t1 * (1 + 1e-12) + 1e-18))

    def crossings(self, name: str, level: float, t0: float, t1: float, rising: bool) -> list[float]:
        """Times in [t0, t1] at which the variable passes `level` upwards (rising) or
        downwards, linearly interpolated between points."""
        tt, v = self.time, self[name]
        idx = self.window(t0, t1)
        out = []
        for i in idx:
            if i == 0:
                continue
            a, b = v[i - 1], v[i]
            up = a < level <= b
            down = a > level >= b
            if (rising and up) or (not rising and down):
                t = tt[i - 1] + (level - a) * (tt[i] - tt[i - 1]) / (b - a)
                if t >= t0:
                    out.append(t)
        return out

    def extreme(self, name: str, t0: float, t1: float, largest: bool) -> float:
        v = self[name]
        idx = self.window(t0, t1)
        if not len(idx):
            raise ValueError(f"{self.path}: no point of {name} between {t0:.6g} s and {t1:.6g} s")
        pick = max if largest else min
        return pick(v[i] for i in idx)


def read(path: str | Path) -> Trace:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: no 'Binary:' section (write it with set filetype=binary)")
    head = data[:mark].decode("ascii", "replace").splitlines()
    fields: dict[str, str] = {}
    names: list[str] = []
    in_vars = False
    for line in head:
        if in_vars and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise ValueError(f"{path}: cannot read the variable line {line!r}")
            names.append(parts[1].lower())
            continue
        in_vars = False
        key, _, val = line.partition(":")
        if not _:
            raise ValueError(f"{path}: cannot read the header line {line!r}")
        fields[key.strip()] = val.strip()
        if key.strip() == "Variables":
            in_vars = True
    for need in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if need not in fields:
            raise ValueError(f"{path}: the header has no {need!r} line")
    if "Transient" not in fields["Plotname"]:
        raise ValueError(f"{path}: the plot is {fields['Plotname']!r}, not a transient")
    if fields["Flags"].split()[0] != "real":
        raise ValueError(f"{path}: flags {fields['Flags']!r}; only real data is read")
    try:
        nvar, npts = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise ValueError(f"{path}: the variable or point count is not a whole number") from None
    if nvar != len(names) or nvar < 2 or names[0] != "time":
        raise ValueError(f"{path}: {nvar} variables announced, {len(names)} listed, first "
                         f"{names[:1]}; the first must be time")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise ValueError(f"{path}: {len(body)} bytes of data for {npts} points of {nvar} "
                         f"variables ({8 * nvar * npts} expected)")
    flat = array("d")
    flat.frombytes(body)
    if sys.byteorder != "little":
        flat.byteswap()
    cols = [array("d", flat[k::nvar]) for k in range(nvar)]
    t = cols[0]
    for i in range(npts):
        for k in range(nvar):
            if not math.isfinite(cols[k][i]):
                raise ValueError(f"{path}: {names[k]} is not finite at point {i}")
    for i in range(1, npts):
        if t[i] < t[i - 1]:
            raise ValueError(f"{path}: time runs backwards at point {i}")
    return Trace(str(path), t, {n: c for n, c in zip(names[1:], cols[1:])})


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m cotmatchgen.benches.raw FILE", file=sys.stderr)
        return 2
    try:
        tr = read(args[0])
    except (ValueError, FileNotFoundError) as e:
        print(f"raw: {e}", file=sys.stderr)
        return 1
    print(f"{len(tr.time)} points, {tr.time[0]:.6g} s to {tr.time[-1]:.6g} s: {' '.join(tr.values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
