"""The doc table of the detector's rows (scripts/rowtable.py): the worst sample is the least for
a lone min and the greatest for a lone max, in both orders; a missing corner prints 'not run';
a file that is not a values.csv or holds a non-number fails."""

from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rowtable", ROOT / "scripts" / "rowtable.py")
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)


def csv(tmp_path: Path, name: str, rows: list[tuple[str, str, float]]) -> str:
    p = tmp_path / name
    p.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,layout\n" for r, w, v in rows))
    return str(p)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_sample_least_for_min_greatest_for_max(tmp_path, order):
    s = [("step_lo_mc", "tt sample 1", 0.90), ("step_lo_mc", "tt sample 2", 0.95),
         ("step_hi_mc", "tt sample 1", 1.10), ("step_hi_mc", "tt sample 2", 1.20)]
    vals = rt.read(csv(tmp_path, "a.csv", s if order == 0 else s[::-1]))
    assert rt.worst_sample(vals, "step_lo_mc", ">= 0.6") == ("tt sample 1", 0.90)
    assert rt.worst_sample(vals, "step_hi_mc", "<= 1.4") == ("tt sample 2", 1.20)
    assert rt.worst_sample(vals, "offset_mc", "-50 to 50") is None


def test_missing_corner_prints_not_run(tmp_path):
    a = rt.read(csv(tmp_path, "a.csv", [("t8", "ss_85 vdd=3.0", 255.0)]))
    b = rt.read(csv(tmp_path, "b.csv", []))
    text = rt.table(a, b)
    assert "| t8 | ss_85 vdd=3.0 | 255 | not run |  | <= 1000 |" in text


def test_bad_files_fail(tmp_path):
    p = tmp_path / "x.csv"
    p.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError, match="not a signoff values.csv"):
        rt.read(str(p))
    p.write_text("row,where,value\nstep_lo,tt,lots\n")
    with pytest.raises(ValueError, match="not a number"):
        rt.read(str(p))
    assert rt.main([str(tmp_path / "none.csv"), str(p)]) == 1
