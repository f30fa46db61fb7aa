"""The sense bench's post-processor (cotmatchgen/benches/sense.py) on synthetic waveforms
(tests/synth_sense.py): a clean run by hand, a decision just inside and just past the strobe
window, each kind of flag error, unequal flags in both orders (the kickback count after a
flag of either sense), the least margin, the worst auto-zero difference and the slowest
decision picked either way, and missing or garbled inputs, which must fail."""

from __future__ import annotations

import math

import pytest

from cotmatchgen.benches import sense
from cotmatchgen.benches.sense import figures, worst_signed
from cotmatchgen.model import phases

from synth_sense import STEP, V_INV, VDD, SPlan, build

W = phases.SENSE_WINDOW_NS
# the decision's latest time from STROBE's 50 % point: the read point is the restore's start
# (STROBE starts to fall), SENSE_WINDOW_NS after the strobe phase starts, and STROBE's 50 %
# point lies EDGE_NS / 2 after that start
LATEST = W - phases.EDGE_NS / 2


def lv(dh: int, k: int) -> SPlan:
    return SPlan(gfd=V_INV + 0.55 * STEP - dh * STEP, gfr=V_INV - k * STEP)


def test_clean_run_by_hand():
    f = figures(build(), VDD)
    assert f["flag_errors"] == 0
    for key in ("early_flags", "late_flags", "changed_flags", "wrong_flags", "kickback_errors"):
        assert f[key] == 0, key
    # k1_up1: 1.45 + 0.55 x 0.128 - 0.128 - (1.45 - 0.128) = 0.0704 V
    assert f["dv_k1_up1_mv"] == pytest.approx(70.4, abs=1e-6)
    # k1_up2: (1 + 0.55 - 2) x 0.128 = -0.0576 V; the least margin over the run is 57.6 mV
    assert f["dv_k1_up2_mv"] == pytest.approx(-57.6, abs=1e-6)
    assert f["margin_mv"] == pytest.approx(57.6, abs=1e-6)
    assert f["t_decide_k1_up0_ns"] == pytest.approx(2.0, abs=1e-6)
    assert f["flag_k7_down7"] == 1 and f["flag_k7_down8"] == 0
    # flags 1 1 0 ... 0 | 1 ... 1 0: three searches follow a flag of the other sense
    assert f["kickback_cases"] == 3


def test_decision_just_inside_and_just_past_the_window():
    f = figures(build({"k7_down8": SPlan(**{**lv(8, 7).__dict__, "t_decide": LATEST - 0.1})}), VDD)
    assert f["flag_errors"] == 0
    assert f["t_decide_max_ns"] == pytest.approx(LATEST - 0.1, abs=1e-6)
    f = figures(build({"k7_down8": SPlan(**{**lv(8, 7).__dict__, "t_decide": LATEST + 0.1})}), VDD)
    assert f["flag_errors"] == 1 and f["late_flags"] == 1
    assert math.isnan(f["t_decide_k7_down8_ns"]) and math.isnan(f["t_decide_max_ns"])


def test_no_decision_counts():
    f = figures(build({"k1_up4": SPlan(**{**lv(4, 1).__dict__, "side": None})}), VDD)
    assert f["flag_errors"] == 1 and f["late_flags"] == 1


def test_wrong_flag_counts_in_either_sense():
    f = figures(build({"k1_up3": SPlan(**{**lv(3, 1).__dict__, "side": "flag"})}), VDD)
    assert f["flag_errors"] == 1 and f["wrong_flags"] == 1
    f = figures(build({"k7_down3": SPlan(**{**lv(3, 7).__dict__, "side": "flagb"})}), VDD)
    assert f["flag_errors"] == 1 and f["wrong_flags"] == 1


def test_flag_that_changes_before_the_restore_counts_once():
    # decided right (FLAG) at 2 ns, then FLAG falls and FLAGB rises at 6 ns: changed, and wrong
    # at the read point; one search in error
    f = figures(build({"k7_down2": SPlan(**{**lv(2, 7).__dict__, "change_at": 6.0})}), VDD)
    assert f["changed_flags"] == 1 and f["wrong_flags"] == 1
    assert f["flag_errors"] == 1


def test_a_change_after_the_read_point_is_not_counted():
    f = figures(build({"k7_down2": SPlan(**{**lv(2, 7).__dict__, "change_at": W + 1.0})}), VDD)
    assert f["flag_errors"] == 0


def test_flag_before_the_strobe_counts():
    p = phases.phase_starts(phases.SENSE_PHASES)
    f = figures(build({"k1_up5": SPlan(**{**lv(5, 1).__dict__, "early_at": p["compare"] + 20})}), VDD)
    assert f["early_flags"] == 1 and f["flag_errors"] == 1


def test_kickback_after_a_flag_of_either_sense():
    # k1_up2 follows a 1 and should be 0; k7_down0 follows a 0 and should be 1
    f = figures(build({"k1_up2": SPlan(**{**lv(2, 1).__dict__, "side": "flag"})}), VDD)
    assert f["kickback_errors"] == 1 and f["flag_errors"] == 1
    f = figures(build({"k7_down0": SPlan(**{**lv(0, 7).__dict__, "side": "flagb"})}), VDD)
    assert f["kickback_errors"] == 1 and f["flag_errors"] == 1
    # a wrong flag that follows a flag of its own sense is no kickback
    f = figures(build({"k1_up5": SPlan(**{**lv(5, 1).__dict__, "side": "flag"})}), VDD)
    assert f["kickback_errors"] == 0 and f["flag_errors"] == 1


def test_margin_picks_the_least_in_either_sense():
    # a flag-1 search at +20 mV and a flag-0 search at -30 mV: 20 mV; the reverse: 20 mV
    pl = {"k1_up1": SPlan(gfd=1.40, gfr=1.38), "k1_up2": SPlan(gfd=1.35, gfr=1.38)}
    assert figures(build(pl), VDD)["margin_mv"] == pytest.approx(20.0, abs=1e-6)
    pl = {"k1_up1": SPlan(gfd=1.41, gfr=1.38), "k1_up2": SPlan(gfd=1.36, gfr=1.38)}
    assert figures(build(pl), VDD)["margin_mv"] == pytest.approx(20.0, abs=1e-6)
    # a compare level on the wrong side gives a negative margin
    pl = {"k7_down8": SPlan(gfd=1.40, gfr=1.39)}
    assert figures(build(pl), VDD)["margin_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_slowest_decision_and_worst_autozero_either_way():
    a = {"k1_up3": SPlan(**{**lv(3, 1).__dict__, "t_decide": 5.0, "daz": -0.004}),
         "k7_down6": SPlan(**{**lv(6, 7).__dict__, "t_decide": 4.0, "daz": 0.003})}
    f = figures(build(a), VDD)
    assert f["t_decide_max_ns"] == pytest.approx(5.0, abs=1e-6) and f["t_decide_max_search"] == 3
    assert f["daz_mv"] == pytest.approx(-4.0, abs=1e-6)
    b = {"k1_up3": SPlan(**{**lv(3, 1).__dict__, "t_decide": 4.0, "daz": 0.003}),
         "k7_down6": SPlan(**{**lv(6, 7).__dict__, "t_decide": 5.0, "daz": -0.004})}
    f = figures(build(b), VDD)
    assert f["t_decide_max_ns"] == pytest.approx(5.0, abs=1e-6) and f["t_decide_max_search"] == 15
    assert f["daz_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_worst_signed_refuses_nothing_and_nan():
    assert worst_signed([2.0, -3.0]) == -3.0 and worst_signed([-3.0, 2.0]) == -3.0
    for bad in ([], [1.0, math.nan]):
        with pytest.raises(ValueError):
            worst_signed(bad)


def test_run_cut_short_fails():
    with pytest.raises(ValueError, match="before the last search"):
        figures(build(stop_after=10), VDD)


def test_missing_strobe_edge_fails():
    with pytest.raises(ValueError, match="STROBE does not rise"):
        figures(build(drop_strobe=4), VDD)


def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert sense.main(["--dir", str(tmp_path), "--vdd", "3.3"]) == 1
    (tmp_path / "sense.raw").write_text("Title: nothing\nthis is not a waveform\n")
    assert sense.main(["--dir", str(tmp_path), "--vdd", "3.3"]) == 1
    (tmp_path / "sense.raw").write_bytes(b"")
    assert sense.main(["--dir", str(tmp_path), "--vdd", "3.3"]) == 1
    assert sense.main(["--dir", str(tmp_path), "--vdd", "three"]) == 1
    out = capsys.readouterr()
    assert "flag_errors" not in out.out
