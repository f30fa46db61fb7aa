"""The search bench's command (cotmatchgen/benches/search_run.py): the deck is the generated
search deck with the header and the netlist included and the largest step set; missing
inputs fail (the sense bench's command too: both run through ngrun.command_bench); a
simulation that stops at every largest step fails with no figure."""

from __future__ import annotations

import os
import stat

import pytest

from cotmatchgen.benches import decks, ngrun, search_run, sense_run


def test_deck_is_the_search_deck_with_includes_and_step():
    base = decks.search_deck(8).split("\n")
    d = search_run.run_deck("header.spice", "cells.spice", 8, 1.3).split("\n")
    assert d[0] == base[0]
    assert d[1:3] == [".include header.spice", ".include cells.spice"]
    tran = [ln for ln in d if ln.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" 1.3n")
    rest = [ln for ln in d[3:] if not ln.startswith("tran ")]
    assert rest == [ln for ln in base[1:] if not ln.startswith("tran ")]


def test_with_tmax_sets_only_the_tran_lines_step_and_needs_one_tran_line():
    lines = ["title", "option x", "tran 1n 100n 0 2n", ".endc"]
    assert decks.with_tmax(lines, 0.9) == ["title", "option x", "tran 1n 100n 0 0.9n", ".endc"]
    assert lines[2] == "tran 1n 100n 0 2n"   # the input is left as it was
    for bad in (["title", ".endc"], ["tran 1n 1u 0 2n", "tran 1n 2u 0 2n"]):
        try:
            decks.with_tmax(bad, 1.0)
        except ValueError as e:
            assert "single tran line" in str(e)
        else:
            raise AssertionError(f"{bad}: no error")


@pytest.mark.parametrize("runner", [search_run, sense_run], ids=["search_run", "sense_run"])
def test_missing_inputs_fail(tmp_path, capsys, runner):
    """Both command benches (one driver, ngrun.command_bench) fail without a netlist and header
    and on a netlist or header that is not there."""
    assert runner.main(["--dir", str(tmp_path)]) == 1
    assert runner.main(["--dir", str(tmp_path), "--netlist", str(tmp_path / "no.spice"),
                        "--header", str(tmp_path / "no_header.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_a_run_that_stops_at_every_step_prints_no_figure(tmp_path, monkeypatch, capsys):
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-06'\nexit 1\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    rc = search_run.main(["--dir", str(tmp_path / "run"), "--netlist", str(tmp_path / "n.spice"),
                          "--header", str(tmp_path / "h.spice")])
    out = capsys.readouterr()
    assert rc == 1 and "every largest step" in out.err and " = " not in out.out
    assert len(list((tmp_path / "run").glob("search_run.stop*.log"))) == len(ngrun.TMAX_TRIES_NS)
