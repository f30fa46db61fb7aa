"""The latch bench's post-processor and trim search (cotmatchgen/benches/latch.py): decisions,
the search's checks, the worst common mode, the slow ramp's reading, and the control block's
search run in ngspice on an ideal comparator of known offset (a test input, not the cell)."""

from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from cotmatchgen.benches import latch as lb

VDD = 3.3


def search_lines(k: int, flip_mv: float, sense: int = 1, rng: float = lb.RANGE_MV,
                 res: float = lb.RESOLUTION_MV) -> str:
    """The log lines of a correct search at one common mode for a latch that flips at flip_mv."""
    out = []

    def line(vd: float) -> int:
        d = sense if vd > flip_mv else -sense
        q, qb = (VDD, 0.0) if d > 0 else (0.0, VDD)
        out.append(f"TRIM k={k} vd_mv={vd:g} q={q:g} qb={qb:g}")
        return d
    line(rng)
    line(-rng)
    lo, hi = -rng, rng
    while hi - lo > res + 1e-9:
        mid = (lo + hi) / 2
        if line(mid) > 0:
            hi = mid
        else:
            lo = mid
    out.append(f"TRIMEND k={k} lo_mv={lo:g} hi_mv={hi:g}")
    return "\n".join(out)


def test_decide_clear_and_unclear():
    assert lb.decide(3.2, 0.01, VDD) == 1
    assert lb.decide(0.01, 3.2, VDD) == -1
    for q, qb in ((3.2, 3.2), (0.0, 0.0), (1.7, 1.6)):
        with pytest.raises(lb.BenchError, match="no clear decision"):
            lb.decide(q, qb, VDD)
    # just inside and just past the levels: high above 0.8 VDD, low below 0.2 VDD
    assert lb.decide(0.8 * VDD + 0.001, 0.2 * VDD - 0.001, VDD) == 1
    with pytest.raises(lb.BenchError):
        lb.decide(0.8 * VDD - 0.001, 0.2 * VDD - 0.001, VDD)
    with pytest.raises(lb.BenchError):
        lb.decide(0.2 * VDD + 0.001, 0.8 * VDD + 0.001, VDD)


def test_offset_of_a_search():
    text = "\n".join(search_lines(k, f) for k, f in ((0, 3.3), (4, -7.05), (7, 12.0)))
    offs = lb.offsets(text, VDD)
    for k, f in ((0, 3.3), (4, -7.05), (7, 12.0)):
        assert abs(offs[k] - f) <= lb.RESOLUTION_MV / 2 + 1e-9


def test_worst_common_mode_in_both_orders_keeps_the_sign():
    assert lb.worst({0: 3.0, 4: -5.0, 7: 4.9}) == (4, -5.0)
    assert lb.worst({0: -5.0, 4: 3.0, 7: 4.9}) == (0, -5.0)
    assert lb.worst({0: 1.0, 4: 2.0, 7: -2.5}) == (7, -2.5)
    assert lb.worst({0: -2.5, 4: 2.0, 7: 1.0}) == (0, -2.5)
    with pytest.raises(lb.BenchError):
        lb.worst({})


def test_bracket_just_past_the_resolution_fails():
    ok = search_lines(0, 1.0)
    lb.offset_of(*_steps(ok, 0), 0)                       # 0.2 mV: passes
    wide = search_lines(0, 1.0, res=0.4)                  # stops at 0.4 mV
    with pytest.raises(lb.BenchError, match="wider than"):
        lb.offset_of(*_steps(wide, 0), 0)
    # a bracket of 0.21 mV against the limit of 0.2 mV
    steps = [lb.Step(0, lb.RANGE_MV, 1), lb.Step(0, -lb.RANGE_MV, -1), lb.Step(0, 1.0, -1),
             lb.Step(0, 1.21, 1)]
    with pytest.raises(lb.BenchError, match="wider than"):
        lb.offset_of(steps, (1.0, 1.21), 0)
    steps[-1] = lb.Step(0, 1.2, 1)
    assert abs(lb.offset_of(steps, (1.0, 1.2), 0) - 1.1) < 1e-9


def _steps(text: str, k: int):
    s, e = lb.parse(text, VDD)
    return s.get(k, []), e.get(k)


def test_wrong_sense_fails():
    swapped = search_lines(4, 2.0, sense=-1)
    with pytest.raises(lb.BenchError, match="wrong sense"):
        lb.offsets(swapped, VDD, (4,))


def test_offset_past_the_range_fails():
    # the latch flips beyond +RANGE_MV: +RANGE_MV gives QB
    text = search_lines(7, lb.RANGE_MV + 1.0)
    with pytest.raises(lb.BenchError, match="wrong sense or an offset past"):
        lb.offsets(text, VDD, (7,))


def test_non_monotone_decisions_fail():
    steps = [lb.Step(0, lb.RANGE_MV, 1), lb.Step(0, -lb.RANGE_MV, -1), lb.Step(0, 1.0, 1),
             lb.Step(0, 1.1, -1)]
    with pytest.raises(lb.BenchError, match="not monotone"):
        lb.offset_of(steps, (1.1, 1.0), 0)


def test_end_line_that_disagrees_or_is_missing_fails():
    text = search_lines(0, 1.0)
    bad = text.rsplit("\n", 1)[0] + "\nTRIMEND k=0 lo_mv=0.5 hi_mv=0.7"
    with pytest.raises(lb.BenchError, match="control block ended"):
        lb.offsets(bad, VDD, (0,))
    with pytest.raises(lb.BenchError, match="no end line"):
        lb.offsets(text.rsplit("\n", 1)[0], VDD, (0,))


def test_missing_common_mode_and_garbled_lines_fail():
    text = "\n".join(search_lines(k, 1.0) for k in (0, 4))
    with pytest.raises(lb.BenchError, match="k = 7: no search"):
        lb.offsets(text, VDD)
    with pytest.raises(lb.BenchError, match="unread line"):
        lb.parse("TRIM k=0 vd_mv=1.0 q=3.3\n", VDD)
    with pytest.raises(lb.BenchError, match="not a number"):
        lb.parse("TRIM k=0 vd_mv=abc q=3.3 qb=0\n", VDD)
    with pytest.raises(lb.BenchError, match="not finite"):
        lb.parse("TRIM k=0 vd_mv=nan q=3.3 qb=0\n", VDD)
    with pytest.raises(lb.BenchError, match="not asked for"):
        lb.offsets(search_lines(5, 1.0), VDD, (4,))
    with pytest.raises(lb.BenchError, match="no offsets"):
        lb.worst({})


def test_ramp_flip():
    dec = [(v / 10, 1 if v / 10 > 4.63 else -1) for v in range(30, 70)]
    assert abs(lb.ramp_flip(dec) - 4.65) < 1e-9
    with pytest.raises(lb.BenchError, match="not monotone"):
        lb.ramp_flip([(1.0, -1), (1.1, 1), (1.2, -1), (1.3, 1)])
    with pytest.raises(lb.BenchError, match="never flips"):
        lb.ramp_flip([(1.0, -1), (1.1, -1)])
    with pytest.raises(lb.BenchError, match="fewer than two"):
        lb.ramp_flip([(1.0, 1)])


def test_cell_ports_read_from_the_netlist():
    good = ".subckt L VDD VSS INP INN STROBE Q QB\n.ends L\n"
    assert lb.cell_in(good, "L") == lb.PORTS
    with pytest.raises(lb.BenchError, match="ports"):
        lb.cell_in(".subckt L VDD VSS INN INP STROBE Q QB\n.ends\n", "L")
    with pytest.raises(lb.BenchError, match="no subcircuit"):
        lb.cell_in(good, "M")


def test_common_modes_from_v_inv_and_step():
    assert lb.COMMON_MODES == {0: 1.5092, 4: 0.9972, 7: 0.6132}


# ---- the control block's search in ngspice, on an ideal comparator of known offset ------------
COMPARATOR = """* test input: an ideal strobed comparator, Q high when V(INP) - V(INN) > {off} V (smooth
* steps: a gain of 1e5 per volt of input, so a 0.1 mV difference gives a full level)
.subckt idealcmp VDD VSS INP INN STROBE Q QB
BQ Q VSS V = 3.3 * 0.25 * (1 + tanh(20 * (V(STROBE) - 1.65))) * (1 + tanh({sense} * 1e5 * (V(INP) - V(INN) - {off})))
BQB QB VSS V = 3.3 * 0.25 * (1 + tanh(20 * (V(STROBE) - 1.65))) * (1 - tanh({sense} * 1e5 * (V(INP) - V(INN) - {off})))
.ends idealcmp
"""


def run_search(tmp: Path, off_v: float, sense: int = 1) -> str:
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the control block's search cannot be run")
    (tmp / "header.spice").write_text(".param vdd=3.3\n")
    (tmp / "cell.spice").write_text(COMPARATOR.format(off=off_v, sense=sense))
    deck = lb.trim_deck("header.spice", "cell.spice", "idealcmp", VDD)
    (tmp / "t.sp").write_text(deck)
    (tmp / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp, capture_output=True, text=True,
                       env={"PATH": __import__("os").environ["PATH"], "SPICE_USERINIT_DIR": str(tmp)})
    return r.stdout


def test_control_block_finds_a_known_offset(tmp_path):
    out = run_search(tmp_path, 0.0123)
    offs = lb.offsets(out, VDD)
    for k in lb.KS:
        assert abs(offs[k] - 12.3) <= lb.RESOLUTION_MV / 2 + 1e-6, offs
    out = run_search(tmp_path, -0.0421)
    k, off = lb.worst(lb.offsets(out, VDD))
    assert abs(off + 42.1) <= lb.RESOLUTION_MV / 2 + 1e-6


def test_control_block_on_a_swapped_comparator_fails(tmp_path):
    out = run_search(tmp_path, 0.0031, sense=-1)
    with pytest.raises(lb.BenchError, match="wrong sense"):
        lb.offsets(out, VDD)
