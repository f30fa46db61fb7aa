"""The runs of the command benches (cotmatchgen/benches/ngrun.py): a stop ("Timestep too
small") is run again with the next largest step of the fixed list; any other error fails at
once; a run that stops at every step fails; the figures' run is the first that finishes.
ngspice is replaced by a shell script that stops a given number of times."""

from __future__ import annotations

import os
import stat
from pathlib import Path

import pytest

from cotmatchgen.benches import decks, ngrun
from test_charge import write_raw

STOP_LINE = "doAnalyses: TRAN:  Timestep too small; time = 2.3e-06, timestep = 2.5e-21: trouble with node \\\"out\\\""


def fake(tmp_path: Path, monkeypatch, stops: int, other_error: bool = False) -> None:
    """ngspice that stops `stops` times (counting in a file), then writes a whole run."""
    src = tmp_path / "src.raw"
    write_raw(src, ["time", "v(out)"], [(0.0, 0.0), (1e-6, 0.0)])
    count = tmp_path / "count"
    count.write_text("0")
    bad = "echo 'Error: unknown subckt'; exit 1" if other_error else \
        f"echo \"{STOP_LINE}\"; echo 'tran simulation(s) aborted'; exit 1"
    script = (f"n=$(cat {count}); echo $((n+1)) > {count}\n"
              f"if [ $n -lt {stops} ]; then {bad}; fi\n"
              f"cp {src} run.raw\n")
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ.get('PATH', '')}")


def writer(tmp_path: Path, seen: list[float]):
    def write(tmax: float) -> Path:
        seen.append(tmax)
        d = tmp_path / "run.sp"
        d.write_text(f"t\n* tmax {tmax}\n.end\n")
        return d
    return write


@pytest.mark.parametrize("stops", [0, 1, 2])
def test_a_stop_is_run_again_with_the_next_step(tmp_path, monkeypatch, stops):
    fake(tmp_path, monkeypatch, stops)
    seen: list[float] = []
    r = ngrun.simulate_tries(writer(tmp_path, seen), "run.raw", 1e-6)
    assert r.attempts == stops + 1
    assert seen == list(ngrun.TMAX_TRIES_NS[:stops + 1])
    assert r.tmax_ns == ngrun.TMAX_TRIES_NS[stops]
    assert len(list(tmp_path.glob("run.stop*.log"))) == stops  # each stopped log kept


def test_a_stop_at_every_step_fails(tmp_path, monkeypatch):
    fake(tmp_path, monkeypatch, len(ngrun.TMAX_TRIES_NS))
    seen: list[float] = []
    with pytest.raises(ngrun.SimulationError, match="every largest step"):
        ngrun.simulate_tries(writer(tmp_path, seen), "run.raw", 1e-6)
    assert seen == list(ngrun.TMAX_TRIES_NS)


def test_another_error_fails_at_once(tmp_path, monkeypatch):
    fake(tmp_path, monkeypatch, 1, other_error=True)
    seen: list[float] = []
    with pytest.raises(ngrun.SimulationError, match="Error"):
        ngrun.simulate_tries(writer(tmp_path, seen), "run.raw", 1e-6)
    assert seen == [ngrun.TMAX_TRIES_NS[0]]


def test_the_list_is_fixed_and_falling():
    t = ngrun.TMAX_TRIES_NS
    assert t[0] == decks.TMAX_NS and all(a > b for a, b in zip(t, t[1:])) and len(t) == 5
