"""The search bench's post-processor (cotmatchgen/benches/search.py) on synthetic waveforms
(tests/synth.py): each figure against a hand calculation, a case just past each limit, the
worst picked in both orders, the reading points of the design review (findings 2 and 14), and
missing or garbled inputs, which must fail."""

from __future__ import annotations

import math

import pytest

from cotmatchgen.benches import search
from cotmatchgen.benches.search import Caps, figures, step_ratios, worst_signed
from cotmatchgen.model import phases

from synth import VDD, Plan, build

M = 8
# nine equal inputs of 16 fF on a C_TOT of 400 fF: predicted step 16 / 400 x 3.3 V = 0.132 V
CAPS = Caps({f"G{i}": 16.0 for i in range(M + 1)}, 400.0)
STEP = 0.132
# start of the restore phase in a search (ns), from the timing table
R = phases.phase_starts()["restore"]


def plans_linear(step=STEP, delay0=20.0, dstep=25.0, **over) -> dict[str, Plan]:
    """Every search with an exact floating-gate step and linear delays."""
    out = {}
    for s in phases.search_list(M):
        out[s.label] = Plan(v_open=1.57 - step * s.dh, v_settled=1.571 - step * s.dh,
                            delay=None if s.dh == 0 else delay0 + dstep * s.dh)
    out.update(over)
    return out


def test_clean_run_meets_every_row():
    f = figures(build(plans_linear()), CAPS, VDD, M)
    assert f["step_lo"] == pytest.approx(1.0, abs=1e-6)
    assert f["step_hi"] == pytest.approx(1.0, abs=1e-6)
    assert f["t8_ns"] == pytest.approx(220.0, abs=1e-6)
    assert f["fg_step_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["false_flags"] == 0
    assert f["gf_margin_v"] > 0


def test_delay_is_measured_from_sw4b_50_percent():
    # SW4B crosses VDD/2 half an edge after the ramp starts; OUT at ramp + 0.5 ns + 45 ns
    f = figures(build(plans_linear()), CAPS, VDD, M)
    assert f["t_up1_ns"] == pytest.approx(45.0, abs=1e-6)
    assert f["t_down8_ns"] == pytest.approx(220.0, abs=1e-6)


def test_step_ratio_limits_by_hand():
    # one step of 0.59 of the mean (just past 0.6) and one of 1.41 (just past 1.4):
    # seven steps s, with s3 = 0.59 x and s5 = 1.41 x, the others x: the mean is x
    x = 50.0
    steps = [x, x, 0.59 * x, x, 1.41 * x, x, x]
    d = [90.0]
    for s in steps:
        d.append(d[-1] + s)
    lo, hi = step_ratios(d)
    assert lo == pytest.approx(0.59) and lo < 0.6
    assert hi == pytest.approx(1.41) and hi > 1.4


def test_steps_pick_the_worst_order_either_way():
    short_up = {"up4": Plan(v_open=1.57 - STEP * 4, v_settled=1.571 - STEP * 4, delay=20 + 25 * 4 - 10)}
    short_down = {"down4": Plan(v_open=1.57 - STEP * 4, v_settled=1.571 - STEP * 4, delay=20 + 25 * 4 - 10)}
    fu = figures(build(plans_linear(**short_up)), CAPS, VDD, M)
    fd = figures(build(plans_linear(**short_down)), CAPS, VDD, M)
    assert fu["step_lo"] == pytest.approx(fu["step_lo_up"]) and fu["step_lo_up"] < fu["step_lo_down"]
    assert fd["step_lo"] == pytest.approx(fd["step_lo_down"]) and fd["step_lo_down"] < fd["step_lo_up"]
    assert fu["step_hi"] == pytest.approx(fu["step_hi_up"])
    assert fd["step_hi"] == pytest.approx(fd["step_hi_down"])
    # hand: t(3) = 95, t(4) = 110, t(5) = 145: steps 15 and 35 on a mean of 25
    assert fu["step_lo"] == pytest.approx(0.6) and fu["step_hi"] == pytest.approx(1.4)


def test_t8_takes_the_greater_order():
    slow = {"down8": Plan(v_open=1.57 - STEP * 8, v_settled=1.571 - STEP * 8, delay=230.0)}
    f = figures(build(plans_linear(**slow)), CAPS, VDD, M)
    assert f["t8_ns"] == pytest.approx(230.0)
    slow = {"up8": Plan(v_open=1.57 - STEP * 8, v_settled=1.571 - STEP * 8, delay=235.0)}
    f = figures(build(plans_linear(**slow)), CAPS, VDD, M)
    assert f["t8_ns"] == pytest.approx(235.0)


def test_fg_step_just_past_the_limit():
    # bit 5 alone steps 0.86 x 0.132 V: error 14 % (in); 0.84: 16 % (out)
    for k, want in ((0.86, 14.0), (0.84, 16.0)):
        pl = plans_linear(bit5=Plan(v_open=1.57 - k * STEP, v_settled=1.571 - k * STEP, delay=45.0))
        f = figures(build(pl), CAPS, VDD, M)
        assert f["fg_step_err_pct"] == pytest.approx(want, abs=1e-6)


def test_fg_step_from_the_mean_unit_catches_a_half_capacitor():
    # design review, finding 2: C3 at half size. Predicted from the mean of the nine inputs,
    # C = (8 x 16 + 8) / 9 = 15.111 fF, C_TOT = 392 fF: 0.12721 V. Bit 3 steps 8 / 392 x 3.3 V
    # = 0.067347 V: error 100 (1 - 0.067347 / 0.12721) = 47.06 %.
    caps = Caps({**{f"G{i}": 16.0 for i in range(M + 1)}, "G3": 8.0}, 392.0)
    step = 16.0 / 392.0 * VDD
    half = 8.0 / 392.0 * VDD
    pl = plans_linear(step=step)
    pl["bit3"] = Plan(v_open=1.57 - half, v_settled=1.571 - half, delay=45.0)
    # the cumulative orders step by half at bit 3 too
    for order, bits in (("up", list(range(1, 9))), ("down", list(range(8, 0, -1)))):
        v = 1.57
        for k, b in enumerate(bits, 1):
            v -= half if b == 3 else step
            pl[f"{order}{k}"] = Plan(v_open=v, v_settled=v + 0.001, delay=40 + 50 * k)
    f = figures(build(pl), caps, VDD, M)
    assert f["fg_step_err_pct"] == pytest.approx(47.06, abs=0.01)


def test_fg_step_ignores_a_kick_after_the_clock_rises():
    # design review, finding 14: a -10 mV kick on the DH = 0 reading after the clock's rise
    base = figures(build(plans_linear()), CAPS, VDD, M)
    kicked = plans_linear(up0=Plan(v_open=1.57, v_settled=1.561, delay=None))
    f = figures(build(kicked), CAPS, VDD, M)
    assert f["fg_step_err_pct"] == pytest.approx(base["fg_step_err_pct"], abs=1e-9)


def test_offset_by_hand():
    # up1: V(GF) settled 1.450 V, C1/C_TOT x VDD = 0.132 V, V_trip 1.520 V,
    # C0/C_TOT x dV(G0) = 0.04 x (3.3 - 1.5) = 0.072 V: offset = 1.450 + 0.132 - 1.520 - 0.072
    # = -0.010 V
    pl = plans_linear(up1=Plan(v_settled=1.450, v_open=1.438, delay=45.0, v_trip=1.520),
                      down1=Plan(v_settled=1.450, v_open=1.438, delay=45.0, v_trip=1.5125))
    f = figures(build(pl), CAPS, VDD, M)
    assert f["offset_up1_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert f["offset_down1_mv"] == pytest.approx(-2.5, abs=1e-6)
    assert f["offset_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_offset_picks_the_greater_magnitude_either_way():
    assert worst_signed([-10.0, 4.0]) == -10.0
    assert worst_signed([4.0, -10.0]) == -10.0
    assert worst_signed([12.0, -3.0]) == 12.0
    assert worst_signed([-3.0, 12.0]) == 12.0
    with pytest.raises(ValueError):
        worst_signed([])


def test_offset_just_past_the_limit():
    # trip 51 mV below the stored threshold reads +51 mV; 49 mV reads +49 mV
    for dv, want in ((0.051, 51.0), (0.049, 49.0)):
        v_s = 1.450
        trip = v_s + 0.132 - 0.072 - dv
        pl = plans_linear(up1=Plan(v_settled=v_s, v_open=1.438, delay=45.0, v_trip=trip),
                          down1=Plan(v_settled=v_s, v_open=1.438, delay=45.0, v_trip=v_s + 0.06))
        f = figures(build(pl), CAPS, VDD, M)
        assert f["offset_mv"] == pytest.approx(want, abs=1e-6)


def test_gf_margin_just_past_each_rail():
    low = plans_linear(up5=Plan(v_open=1.57 - 5 * STEP, v_settled=1.571 - 5 * STEP, delay=290,
                                gf_extra=[(300.0, -0.001)]))
    f = figures(build(low), CAPS, VDD, M)
    assert f["gf_margin_v"] == pytest.approx(-0.001, abs=1e-9)
    high = plans_linear(down2=Plan(v_open=1.57 - 2 * STEP, v_settled=1.571 - 2 * STEP, delay=70.0,
                                   gf_extra=[(R + 25.0, VDD + 0.002)]))
    f = figures(build(high), CAPS, VDD, M)
    assert f["gf_margin_v"] == pytest.approx(-0.002, abs=1e-9)
    ok = plans_linear(down2=Plan(v_open=1.57 - 2 * STEP, v_settled=1.571 - 2 * STEP, delay=70.0,
                                 gf_extra=[(R + 25.0, VDD - 0.002)]))
    assert figures(build(ok), CAPS, VDD, M)["gf_margin_v"] == pytest.approx(0.002, abs=1e-9)


@pytest.mark.parametrize("label,plan,flags", [
    # OUT high in hold (phase 2) of a DH = 3 search
    ("up3", Plan(v_open=1.57 - 3 * STEP, v_settled=1.571 - 3 * STEP, delay=95.0, out_glitch=(75.0, 76.0)), 1),
    # OUT high in compare of a DH = 1 search, before the ramp
    ("bit4", Plan(v_open=1.57 - STEP, v_settled=1.571 - STEP, delay=45.0, out_glitch=(120.0, 121.0)), 1),
    # a DH = 0 search that decides only after the end of compare
    ("up0", Plan(v_open=1.57, v_settled=1.571, delay=None, dh0_rise=41.5), 1),
    # OUT falls after its rise and rises again before SW4B rises
    ("up2", Plan(v_open=1.57 - 2 * STEP, v_settled=1.571 - 2 * STEP, delay=70.0, out_drop=30.0), 1),
    # OUT high in phase 6 after the counting starts
    ("down5", Plan(v_open=1.57 - 5 * STEP, v_settled=1.571 - 5 * STEP, delay=145.0, out_glitch=(R + 30.0, R + 31.0)), 1),
    # OUT high in phase 6 before the counting starts: not counted
    ("down5", Plan(v_open=1.57 - 5 * STEP, v_settled=1.571 - 5 * STEP, delay=145.0, out_glitch=(R + 5.0, R + 7.0)), 0),
])
def test_false_flags(label, plan, flags):
    f = figures(build(plans_linear(**{label: plan})), CAPS, VDD, M)
    assert f["false_flags"] == flags


def test_a_search_that_never_decides_has_no_step_figures():
    pl = plans_linear(up6=Plan(v_open=1.57 - 6 * STEP, v_settled=1.571 - 6 * STEP, delay=None, dh0_rise=None))
    f = figures(build(pl), CAPS, VDD, M)
    assert f["missing_decisions"] == 1
    for k in ("step_lo", "step_hi", "t_up6_ns"):
        assert math.isnan(f[k])
    assert not math.isnan(f["step_lo_down"])
    assert f["t8_ns"] == pytest.approx(220.0)   # both t(8) are there


def test_a_latched_false_match_has_no_ramp_delay():
    # OUT rises in hold of the DH = 1 search of the up order and stays high: a false flag, and
    # no delay, so no offset either
    pl = plans_linear(up1=Plan(v_open=1.57 - STEP, v_settled=1.571 - STEP, delay=None, dh0_rise=-25.0))
    f = figures(build(pl), CAPS, VDD, M)
    assert f["false_flags"] == 1
    assert f["missing_decisions"] == 1
    assert math.isnan(f["offset_mv"]) and math.isnan(f["step_lo"])


def test_a_run_cut_short_fails():
    with pytest.raises(ValueError, match="before the last search"):
        figures(build(plans_linear(), stop_after=20), CAPS, VDD, M)


@pytest.mark.parametrize("caps", [
    Caps({f"G{i}": 16.0 for i in range(M)}, 400.0),                     # G8 missing
    Caps({**{f"G{i}": 16.0 for i in range(M + 1)}, "G2": 0.0}, 400.0),  # a zero capacitor
    Caps({f"G{i}": 16.0 for i in range(M + 1)}, 100.0),                 # C_TOT below the inputs
    Caps({f"G{i}": 16.0 for i in range(M + 1)}, math.nan),
    Caps({f"G{i}": 16.0 for i in range(M + 1)}, 400.0, -1.0),           # a negative C_MOUT
    Caps({f"G{i}": 16.0 for i in range(M + 1)}, 400.0, math.nan),
])
def test_bad_capacitances_fail(caps):
    with pytest.raises(ValueError):
        figures(build(plans_linear()), caps, VDD, M)


def test_main_fails_without_inputs(tmp_path, capsys, monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_CAP",
              "SIGNOFF_PROCESS"):
        monkeypatch.delenv(k, raising=False)
    assert search.main(["--dir", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
    net = tmp_path / "n.spice"
    net.write_text("* empty\n")
    assert search.main(["--dir", str(tmp_path), "--netlist", str(net), "--vdd", "3.3",
                        "--corner", "tt"]) == 1
    assert search.main(["--dir", str(tmp_path), "--netlist", str(net), "--vdd", "x",
                        "--corner", "tt"]) == 1


def test_offset_fit_by_hand():
    # t(DH) = -8 + 50 DH ns, step 0.128 V, bias 0.070 V: -a step / b - bias
    # = 8 / 50 x 0.128 - 0.070 = 0.02048 - 0.070 = -0.04952 V
    ds = [-8.0 + 50.0 * k for k in range(1, 9)]
    assert search.offset_fit(ds, 0.128, 0.070) == pytest.approx(-0.04952, abs=1e-9)
    # a trip 5 ns later everywhere reads 5 / 50 x 0.128 = 12.8 mV more negative
    late = [d + 5.0 for d in ds]
    assert search.offset_fit(late, 0.128, 0.070) == pytest.approx(-0.04952 - 0.0128, abs=1e-9)


def test_offset_fit_with_mout_by_hand():
    # C_TOT 400 fF, C_MOUT 20 fF (r = 0.05), I = 1 uA, step C VDD / I with C = 16 fF, VDD 3.3
    # V: b = 52.8 ns, step 0.132 V; V_INV 1.5 V, bias 0.072 V, V_trip 1.48 V (offset +20 mV):
    # a = (400 (1.48 - 1.572) + 20 x 1.48) fF V / 1 uA = -36.8 + 29.6 = -7.2 ns
    ds = [-7.2 + 52.8 * k for k in range(1, 9)]
    assert search.offset_fit(ds, 0.132, 0.072, 1.5, 0.05) == pytest.approx(0.020, abs=1e-9)
    # the same line read without C_MOUT: -a step / b - bias = 7.2 / 52.8 x 0.132 - 0.072
    assert search.offset_fit(ds, 0.132, 0.072) == pytest.approx(0.018 - 0.072, abs=1e-9)


@pytest.mark.parametrize("ds,step,bias", [
    ([90.0], 0.128, 0.07),                       # one delay: no line
    ([90.0, math.nan, 190.0], 0.128, 0.07),      # a failed delay
    ([190.0, 140.0, 90.0], 0.128, 0.07),         # falling delays: no positive step
    ([90.0, 140.0, 190.0], 0.0, 0.07),           # no floating-gate step
    ([90.0, 140.0, 190.0], 0.128, math.nan),     # no bias step
])
def test_offset_fit_refuses_bad_inputs(ds, step, bias):
    with pytest.raises(ValueError, match="offset fit"):
        search.offset_fit(ds, step, bias)


@pytest.mark.parametrize("v_inv,ratio", [(math.nan, 0.05), (1.5, -0.05), (1.5, math.nan)])
def test_offset_fit_refuses_bad_mout_inputs(v_inv, ratio):
    with pytest.raises(ValueError, match="offset fit"):
        search.offset_fit([90.0, 140.0, 190.0], 0.128, 0.07, v_inv, ratio)


def test_offset_fit_printed_on_a_clean_run():
    f = figures(build(plans_linear()), CAPS, VDD, M)
    assert math.isfinite(f["offset_fit_up_mv"]) and math.isfinite(f["offset_fit_down_mv"])
    assert f["latch_delay_up1_ns"] >= 0


# ---- every ramp from the same state (issue 17) ---------------------------------------------

def test_first_ramp_error_by_hand():
    # t(DH) = 20 + 25 DH for DH 2..8; t(1) 5 ns early is -0.2 of a step, 5 ns late +0.2
    ds = [20.0 + 25.0 * k for k in range(1, 9)]
    assert search.first_ramp_error(ds) == pytest.approx(0.0, abs=1e-12)
    assert search.first_ramp_error([ds[0] - 5.0] + ds[1:]) == pytest.approx(-0.2)
    assert search.first_ramp_error([ds[0] + 5.0] + ds[1:]) == pytest.approx(0.2)


@pytest.mark.parametrize("ds", [
    [45.0, 70.0],                                 # no line through t(2)..t(m) of two points
    [45.0, 70.0, math.nan, 120.0],                # a failed delay
    [45.0, 120.0, 95.0, 70.0],                    # falling delays: no positive step
])
def test_first_ramp_error_refuses_bad_inputs(ds):
    with pytest.raises(ValueError, match="first ramp"):
        search.first_ramp_error(ds)


def test_line_fit_refuses_one_x():
    with pytest.raises(ValueError, match="line fit"):
        search.line_fit([2.0, 2.0], [1.0, 3.0])


def test_first_ramp_figures_in_a_run():
    # the clean run: every ramp on the line; up1 4 ns early: -4 / 25 = -0.16 step of the line
    # through t(2)..t(8), and -4 / ((220 - 41) / 7) = -0.156 of the up order's mean step
    # against the other DH = 1 searches (45 ns each)
    f = figures(build(plans_linear()), CAPS, VDD, M)
    assert f["first_ramp_err_steps"] == pytest.approx(0.0, abs=1e-6)
    assert f["first_ramp_vs_dh1_steps"] == pytest.approx(0.0, abs=1e-6)
    early = plans_linear(up1=Plan(v_open=1.57 - STEP, v_settled=1.571 - STEP, delay=41.0))
    f = figures(build(early), CAPS, VDD, M)
    assert f["first_ramp_err_steps"] == pytest.approx(-0.16, abs=1e-6)
    assert f["first_ramp_vs_dh1_steps"] == pytest.approx(-4.0 / ((220.0 - 41.0) / 7), abs=1e-6)


def test_ramp_start_levels_and_spreads():
    # MOUT 0 V and REF, RB at VDD before every ramp but bit5's (MOUT 2.78 V, REF 3.2 V, RB
    # 3.1 V): the spreads are 2780, 100 and 200 mV; a DH = 0 search's levels do not count
    odd = Plan(v_open=1.57 - STEP, v_settled=1.571 - STEP, delay=45.0, ramp_start=(2.78, 3.2, 3.1))
    dh0 = Plan(v_open=1.57, v_settled=1.571, delay=None, ramp_start=(1.0, 1.0, 1.0))
    f = figures(build(plans_linear(bit5=odd, up0=dh0)), CAPS, VDD, M)
    assert f["mout_start_bit5_v"] == pytest.approx(2.78)
    assert f["ref_start_up1_v"] == pytest.approx(VDD)
    assert f["mout_start_up0_v"] == pytest.approx(1.0)
    assert f["mout_start_spread_mv"] == pytest.approx(2780.0)
    assert f["ref_start_spread_mv"] == pytest.approx(100.0)
    assert f["rb_start_spread_mv"] == pytest.approx(200.0)
    f = figures(build(plans_linear()), CAPS, VDD, M)
    assert f["mout_start_spread_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ramp_start_needs_the_mirror_nodes():
    tr = build(plans_linear())
    del tr.values["v(xdut.mout)"]
    with pytest.raises((KeyError, ValueError)):
        figures(tr, CAPS, VDD, M)


# ---- the offset's parts (issue 17) -----------------------------------------------------------

def test_offset_parts_add_up_and_read_each_step_by_hand():
    # up1: SW1's fall moves GF by -6 mV (held through the hold), the clock's fall by +2 mV;
    # the synthetic bias step lands 1.57 V from 1.50 V + the two steps, so its part is
    # 1.57 - 1.496 - 16 / 400 x 1.8 = +2.0 mV; compare: 1.57 - 0.132 - 1.57 + 0.132 = 0;
    # clock on: +1 mV; read: 1.50 - 1.515 = -15 mV; sum -16 mV = the offset
    h = phases.phase_starts()["hold"]
    pl = Plan(v_open=1.57 - STEP, v_settled=1.571 - STEP, delay=45.0,
              gf_extra=[(h + 1.5, 1.494), (h + phases.HOLD_CK_NS, 1.494),
                        (h + phases.HOLD_CK_NS + 1.5, 1.496), (h + 10.0, 1.496)])
    f = figures(build(plans_linear(up1=pl)), CAPS, VDD, M)
    assert f["offset_sw1_up1_mv"] == pytest.approx(-6.0, abs=1e-6)
    assert f["offset_ckoff_up1_mv"] == pytest.approx(2.0, abs=1e-6)
    assert f["offset_bias_up1_mv"] == pytest.approx(1570 - 1496 - 16 / 400 * 1800, abs=1e-6)
    assert f["offset_compare_up1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["offset_ckon_up1_mv"] == pytest.approx(1.0, abs=1e-6)
    assert f["offset_read_up1_mv"] == pytest.approx(-15.0, abs=1e-6)
    parts = sum(f[f"offset_{p}_up1_mv"] for p in ("sw1", "ckoff", "bias", "compare", "ckon", "read"))
    assert parts == pytest.approx(f["offset_up1_mv"], abs=1e-6)


def test_offset_parts_refuse_a_search_without_a_trip():
    r = search.SearchRead("up0", 0, 1.57, 1.571, 3.0, 1.5, 1.8, None, False, None, None)
    with pytest.raises(ValueError, match="offset parts"):
        search.offset_parts(r, CAPS, 1, VDD)
    r1 = search.SearchRead("up1", 1, 1.438, 1.439, 3.0, 1.5, 1.8, 45e-9, False, 1.515, 1.0)
    with pytest.raises(ValueError, match="no reading"):
        search.offset_parts(r1, CAPS, 1, VDD)


def test_dh0_delay_from_the_clocks_rise_by_hand():
    # CK rises from compare + 12 ns to + 13 ns (50 % at + 12.5 ns); OUT's rise of up0 is set at
    # compare + 16 ns (synth.Plan.dh0_rise): 16 - 12.5 = 3.5 ns
    f = figures(build(plans_linear()), CAPS, VDD, M)
    assert f["t_ck_up0_ns"] == pytest.approx(3.5, abs=1e-6)
    assert f["t_ck_down0_ns"] == pytest.approx(3.5, abs=1e-6)


def test_dh0_delay_never_negative():
    # OUT rising 0.5 ns before the clock (at compare + 12 ns): no delay, the search fails
    early = plans_linear(up0=Plan(v_open=1.57, v_settled=1.571, delay=None, dh0_rise=12.0))
    tr = build(early)
    up0 = phases.search_list(M)[0]
    with pytest.raises(ValueError, match="before CK"):
        search.dh0_delay(tr, up0, phases.LEAD_IN_NS * 1e-9, VDD)
    assert math.isnan(figures(tr, CAPS, VDD, M)["t_ck_up0_ns"])


def test_dh0_delay_refuses_a_search_at_dh1():
    s = next(s for s in phases.search_list(M) if s.label == "up1")
    with pytest.raises(ValueError, match="DH = 1"):
        search.dh0_delay(build(plans_linear()), s, phases.LEAD_IN_NS * 1e-9, VDD)
