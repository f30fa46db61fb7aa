"""The datasheet's generator (cotmatchgen/views/datasheet.py): the margin from signoff's limit
text by hand, just past a limit (negative), the nearer limit picked in both orders; a limit text
of another form, a garbled table and a missing run fail."""

from __future__ import annotations

import pytest

from cotmatchgen.views import datasheet, runs

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_margin_by_hand():
    assert datasheet.margin("at least 0.6", 0.99455) == pytest.approx(0.39455)
    assert datasheet.margin("at most 1.4", 1.0076) == pytest.approx(0.3924)
    assert datasheet.margin("at most 1000", 284.62) == pytest.approx(715.38)


def test_margin_just_past_a_limit_is_negative():
    assert datasheet.margin("at most 1.4", 1.4001) == pytest.approx(-0.0001)
    assert datasheet.margin("at least -50, at most 50", -50.01) == pytest.approx(-0.01)


@pytest.mark.parametrize("worst,want", [(-23.347, 26.653), (23.347, 26.653), (-40.0, 10.0), (40.0, 10.0)])
def test_margin_picks_the_nearer_limit_either_way(worst, want):
    assert datasheet.margin("at least -50, at most 50", worst) == pytest.approx(want)


@pytest.mark.parametrize("text", ["between -50 and 50", "at least", "50", "at least 1, or so"])
def test_an_unknown_limit_text_fails(text):
    with pytest.raises(ValueError, match="limit"):
        datasheet.margin(text, 1.0)


def run_with(tmp_path, table: str) -> runs.Run:
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(table)
    return runs.Run.at(tmp_path)


def test_spec_rows_name_and_margin(tmp_path):
    r = run_with(tmp_path, HEADER + "| largest adjacent delay step over DH 1 to 7, as a share of the "
                 "mean step | at most 1.4 | 1.0076 |  | ss_m40 | 1.0037 | 1.0076 | met |\n")
    rows = datasheet.spec_rows(r)
    assert [(x["name"], x["Margin"]) for x in rows] == [("step_hi", "0.3924")]


def test_a_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError, match="header"):
        datasheet.spec_rows(run_with(tmp_path, "| Row | Limit |\n|---|---|\n"))


def test_an_unknown_row_fails(tmp_path):
    with pytest.raises(ValueError, match="not in the configuration"):
        datasheet.spec_rows(run_with(tmp_path, HEADER + "| a row nobody wrote | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met |\n"))


def test_a_row_with_missing_cells_fails(tmp_path):
    with pytest.raises(ValueError, match="cells"):
        datasheet.spec_rows(run_with(tmp_path, HEADER + "| step_hi | at most 1.4 |\n"))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="spec"):
        datasheet.document(runs.Run.at(tmp_path / "none"), "x", tmp_path)
