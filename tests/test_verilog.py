"""The Verilog model of cotmatch8 (views/verilog/cotmatch8.v, written by
cotmatchgen/views/verilog.py) in Icarus, and its generator.

Icarus: a testbench written here drives the controls and inputs of the timing table
(phases.waveforms: each edge at its midpoint) for searches at DH = 0, 1, 3 and 8 and prints
OUT's rises; each rise must come at the fitted table's delay (views/verilog/cotmatch8_fit.csv)
within 2 ps at every corner of the model; DH = 0 rises after CK's rise in compare (never before);
an input at X during compare gives OUT = X; one point, t(3) at tt, is compared with the ngspice
delay that the fit was made from (the csv), within 0.01 of a step. iverilog and vvp must be on
PATH: without them the test fails.

Generator: a fit just past the residual limit fails and one just inside passes; a step or a DH = 0
delay that is not positive fails; a missing run folder, a missing corner and an unreadable
waveform file fail."""

from __future__ import annotations

import csv
import shutil
import subprocess
from pathlib import Path

import pytest

from cotmatchgen.model import phases
from cotmatchgen.views import runs, verilog
from cotmatchgen.views.symbol import pins

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "views" / "verilog" / "cotmatch8.v"
FIT = ROOT / "views" / "verilog" / "cotmatch8_fit.csv"
E = phases.EDGE_NS


def table() -> dict[str, dict[str, float]]:
    rows = [r for r in csv.DictReader(ln for ln in FIT.read_text().split("\n")
                                      if ln and not ln.startswith("#"))]
    out = {}
    for r in rows:
        out.setdefault(r["corner"], {k: float(r[k]) for k in ("t0_ns", "step_ns", "dh0_ns")})
        out[r["corner"]][f"{r['order']}{r['dh']}"] = float(r["t_ngspice_ns"])
    return out


def corner_names() -> list[str]:
    line = next(ln for ln in MODEL.read_text().split("\n") if ln.startswith("// CORNER:"))
    return [kv.split("=")[1] for kv in line.split(":", 1)[1].split()]


def events(searches, x_bit: str | None = None) -> list[tuple[float, str, str]]:
    """(time ns, signal, value) of every edge, at the edge's midpoint; x_bit: that input goes to
    X at the first search's compare start and stays there."""
    ev = []
    for name, pts in phases.waveforms(searches).items():
        ev.append((0.0, name, str(int(pts[0][1]))))
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if v0 != v1:
                ev.append(((t0 + t1) / 2, name, str(int(v1))))
    if x_bit:
        ev.append((phases.LEAD_IN_NS + phases.phase_starts()["compare"], x_bit, "x"))
    return sorted(ev, key=lambda e: e[0])


def run_icarus(tmp: Path, corner: int, ev, t_end: float) -> list[tuple[float, str]]:
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    names = [p.name for p in pins(8)]
    lines = ["`timescale 1ns/1ps", "module tb;"]
    drive = [n for n in names if n != "OUT"]
    lines += [f"  reg {n};" for n in drive] + ["  wire OUT;"]
    lines += [f"  cotmatch8 #(.CORNER({corner})) dut (" + ", ".join(f".{n}({n})" for n in names) + ");"]
    lines += ["  always @(OUT) $display(\"OUT %0.4f %b\", $realtime, OUT);",
              "  initial begin", "    VDD = 1; VDDI = 1; VSS = 0;"]
    now = 0.0
    for t, sig, v in ev:
        if t > now:
            lines.append(f"    #({t - now:.4f});")
            now = t
        lines.append(f"    {sig} = 1'b{v};")
    lines += [f"    #({t_end - now:.4f});", "    $finish;", "  end", "endmodule"]
    (tmp / "tb.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp / "sim"), str(tmp / "tb.v"), str(MODEL)],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(tmp / "sim")], check=True, capture_output=True, text=True)
    return [(float(p[1]), p[2]) for p in (ln.split() for ln in r.stdout.split("\n"))
            if len(p) == 3 and p[0] == "OUT"]


def pick(labels):
    by = {s.label: s for s in phases.search_list(8)}
    return [by[lb] for lb in labels]


def edge_mid(searches, name: str, k: int, phase: str, rising: bool) -> float:
    """The midpoint of `name`'s edge in `phase` of search k."""
    p = phases.phase_starts()
    t0 = phases.LEAD_IN_NS + k * phases.search_ns()
    lo, hi = t0 + p[phase], t0 + p[phase] + 40.0
    for t, sig, v in events(searches):
        if sig == name and lo <= t <= hi and v == ("1" if rising else "0"):
            return t
    raise AssertionError(f"no edge of {name} in {phase} of search {k}")


@pytest.mark.parametrize("corner", range(8))
def test_delays_follow_the_fitted_table(tmp_path, corner):
    names = corner_names()
    tab = table()[names[corner]]
    ss = pick(["up0", "up1", "up3", "up8"])
    t_end = phases.LEAD_IN_NS + len(ss) * phases.search_ns()
    rises = [t for t, v in run_icarus(tmp_path, corner, events(ss), t_end) if v == "1"]
    assert len(rises) == 4
    want = [edge_mid(ss, "CK", 0, "compare", True) + tab["dh0_ns"]]
    for k, s in enumerate(ss[1:], start=1):
        want.append(edge_mid(ss, "SW4B", k, "ramp", False) + tab["t0_ns"] + s.dh * tab["step_ns"])
    for got, exp in zip(rises, want):
        assert got == pytest.approx(exp, abs=0.002)
    # DH = 0 rises in compare: after the clock's rise, before SW4B falls (second review, case 4)
    assert edge_mid(ss, "CK", 0, "compare", True) < rises[0] < edge_mid(ss, "SW4B", 0, "ramp", False)


def test_t3_at_tt_against_ngspice(tmp_path):
    names = corner_names()
    tab = table()["tt"]
    ss = pick(["up3"])
    t_end = phases.LEAD_IN_NS + phases.search_ns()
    rise = [t for t, v in run_icarus(tmp_path, names.index("tt"), events(ss), t_end) if v == "1"][0]
    model = rise - edge_mid(ss, "SW4B", 0, "ramp", False)
    assert abs(model - tab["up3"]) <= 0.01 * tab["step_ns"]


def test_an_unknown_input_in_compare_gives_x(tmp_path):
    ss = pick(["up3"])
    t_end = phases.LEAD_IN_NS + phases.search_ns()
    got = run_icarus(tmp_path, 0, events(ss, x_bit="A3"), t_end)
    assert any(v == "x" for _, v in got)
    assert not any(v == "1" for _, v in got)


# ---- the generator ----------------------------------------------------------------------------
def line_points(step=30.0, t0=10.0, bump=0.0):
    pts = [(o, k, t0 + k * step) for o in ("up", "down") for k in range(1, 9)]
    o, k, t = pts[0]
    pts[0] = (o, k, t + bump)
    return pts


def test_fit_by_hand():
    f = verilog.fit_corner("tt", line_points(), 5.0)
    assert f.t0_ns == pytest.approx(10.0) and f.step_ns == pytest.approx(30.0)
    assert f.worst_residual_steps == pytest.approx(0.0, abs=1e-12)


def test_residual_just_past_the_limit_fails_and_just_inside_passes():
    # one delay of 16 (DH = 1) off by b on a 30 ns step. By hand: its leverage is h = 1/16 +
    # (1 - 4.5)^2 / 84 = 0.20833 (Sxx = 2 x 42), so its residual is (1 - h) b = 0.79167 b and
    # the fitted step 30 - 3.5 b / 84; at b = 3.76 ns: 2.9767 / 29.8433 = 0.09974 step, at
    # b = 3.78 ns: 2.9925 / 29.8425 = 0.10028 step (the limit is 0.1)
    inside = verilog.fit_corner("tt", line_points(bump=3.76), 5.0)
    assert inside.worst_residual_steps == pytest.approx(0.09974, abs=1e-5)
    with pytest.raises(ValueError, match="not a line"):
        verilog.fit_corner("tt", line_points(bump=3.78), 5.0)


@pytest.mark.parametrize("step,dh0,word", [(-30.0, 5.0, "step"), (30.0, 0.0, "DH = 0"),
                                           (30.0, -0.1, "DH = 0")])
def test_a_bad_step_or_dh0_delay_fails(step, dh0, word):
    with pytest.raises(ValueError, match=word):
        verilog.fit_corner("tt", line_points(step=step, t0=300.0), dh0)


def test_a_missing_run_or_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="spec"):
        runs.Run.at(tmp_path / "nothing")
    (tmp_path / "spec" / "search" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="tt_m40"):
        runs.search_figures(runs.Run.at(tmp_path), "tt_m40")
    with pytest.raises(ValueError, match="missing"):
        runs.search_figures(runs.Run.at(tmp_path), "tt")


def test_a_garbled_waveform_fails(tmp_path):
    d = tmp_path / "spec" / "search" / "tt"
    d.mkdir(parents=True)
    (d / "search.raw").write_bytes(b"Title: garbled\nno header\n")
    (d / "cells.spice").write_text((ROOT / "views" / "spice" / "cotmatch8.spice").read_text())
    (d / "header.spice").write_text(".param vdd=3.3\n")
    with pytest.raises(ValueError):
        runs.search_figures(runs.Run.at(tmp_path), "tt")


def test_garbled_log_figures_fail(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("q_ratio = 0.46\ne_clk_dh0_pj = abc\n")
    with pytest.raises(ValueError, match="not a number"):
        runs.log_figures(p)
    p.write_text("nothing here\n")
    with pytest.raises(ValueError, match="no figure"):
        runs.log_figures(p)


def test_corners_come_from_the_locked_file(tmp_path):
    got = runs.corners()
    assert got[0] == "tt" and len(got) == 7 and "ff_85" in got
    (tmp_path / "x.toml").write_text('name = "x"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        runs.corners(tmp_path / "x.toml")
    (tmp_path / "y.toml").write_text("[[corner]\n")
    with pytest.raises(ValueError, match="cannot be read"):
        runs.corners(tmp_path / "y.toml")
