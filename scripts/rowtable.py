"""The table of the detector's rows, schematic against extracted, for docs/cotmatch8.md
(Section 10): from the spec/values.csv that two signoff runs wrote.

    python3 scripts/rowtable.py SCHEMATIC_VALUES_CSV EXTRACTED_VALUES_CSV

Each row of the specification that the search and charge benches serve gets one line per
corner (and the worst sample of its _mc row), with the schematic's figure, the extracted one,
the change, and the limit from signoff/cotmatch.limits.toml. A row or corner missing from a file
prints "not run". A file that is missing or not a values.csv fails.
"""

from __future__ import annotations

import csv
import sys
import tomllib
from pathlib import Path

ROWS = ("step_lo", "step_hi", "offset", "t8", "fg_step", "gf_range", "charge", "false_match",
        "model_vgf", "model_t3")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "cotmatch.limits.toml"


def read(path: str) -> dict[tuple[str, str], float]:
    out: dict[tuple[str, str], float] = {}
    with open(path, newline="") as f:
        r = csv.DictReader(f)
        if r.fieldnames is None or not {"row", "where", "value"} <= set(r.fieldnames):
            raise ValueError(f"{path}: not a signoff values.csv (columns row, where, value)")
        for rec in r:
            try:
                out[(rec["row"], rec["where"])] = float(rec["value"])
            except ValueError:
                raise ValueError(f"{path}: row {rec['row']} at {rec['where']}: "
                                 f"{rec['value']!r} is not a number") from None
    return out


def limits() -> dict[str, str]:
    spec = tomllib.loads(LIMITS.read_text()).get("spec", [])
    out = {}
    for s in spec:
        lo, hi = s.get("min"), s.get("max")
        out[s["name"]] = (f">= {lo}" if hi is None else f"<= {hi}" if lo is None
                          else f"{lo} to {hi}")
    return out


def worst_sample(vals: dict[tuple[str, str], float], row: str, lim: str) -> tuple[str, float] | None:
    items = [(w, v) for (r, w), v in vals.items() if r == row and "sample" in w]
    if not items:
        return None
    if lim.startswith(">="):
        return min(items, key=lambda x: x[1])
    if lim.startswith("<="):
        return max(items, key=lambda x: x[1])
    return max(items, key=lambda x: abs(x[1]))


def table(sch: dict, ext: dict) -> str:
    lim = limits()
    own = {"model_vgf": "-5 to 5", "model_t3": "-10 to 10"}
    lines = ["| row | corner or sample | schematic | extracted | change | limit |",
             "|---|---|---|---|---|---|"]
    for row in ROWS:
        wheres = sorted({w for (r, w) in list(sch) + list(ext) if r == row and "sample" not in w})
        for w in wheres:
            a, b = sch.get((row, w)), ext.get((row, w))
            fa = "not run" if a is None else f"{a:.4g}"
            fb = "not run" if b is None else f"{b:.4g}"
            d = "" if a is None or b is None else f"{b - a:+.3g}"
            lines.append(f"| {row} | {w} | {fa} | {fb} | {d} | {lim.get(row, own.get(row, ''))} |")
        mc = row + "_mc"
        if mc in lim:
            a = worst_sample(sch, mc, lim[mc])
            b = worst_sample(ext, mc, lim[mc])
            fa = "not run" if a is None else f"{a[1]:.4g} ({a[0]})"
            fb = "not run" if b is None else f"{b[1]:.4g} ({b[0]})"
            lines.append(f"| {mc} | worst of 40 samples | {fa} | {fb} | | {lim[mc]} |")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(read(argv[0]), read(argv[1])))
    except (OSError, ValueError) as e:
        print(f"rowtable: FAIL: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
