"""The phase model and stimulus writer (cotmatchgen/model/phases.py): the timing table's edge
order, the distance patterns, the PWL sources, and equations (4) to (8) against hand
calculations."""

from __future__ import annotations

import pytest

from cotmatchgen.model import phases
from cotmatchgen.model.phases import Model, Search

NS = 1.0


def level_at(points: list[tuple[float, float]], t: float) -> float:
    """The PWL level at t (between points: linear)."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_phase_table_levels():
    """Each phase holds the levels of the architecture's phase table (Section 2), read in its
    middle, and CKB is CK's complement everywhere."""
    ss = phases.search_list(8)[:1]
    w = phases.waveforms(ss)
    p = phases.phase_starts()
    t0 = phases.LEAD_IN_NS
    want = {  # SW1 SW2B SW3 SW4B CK
        "idle": (1, 1, 0, 1, 0), "autozero": (1, 1, 0, 1, 1), "hold": (0, 1, 0, 1, None),
        "bias": (0, 0, 0, 1, 0), "compare": (0, 0, 1, 1, None), "ramp": (0, 0, 1, 0, 1),
    }
    names = ("SW1", "SW2B", "SW3", "SW4B", "CK")
    for ph, levels in want.items():
        length = dict((n, l) for n, l, _ in phases.PHASES)[ph]
        mid = t0 + p[ph] + length / 2
        for n, v in zip(names, levels):
            if v is not None:
                assert level_at(w[n], mid) == v, (ph, n)
    for t in range(0, int(t0 + phases.search_ns()), 3):
        assert level_at(w["CK"], t) + level_at(w["CKB"], t) == pytest.approx(1.0)


def test_edge_order():
    """SW1 falls before CK in hold, SW2B only after SW1 is fully off; in compare the clock
    rises only after SW3 (the G_i settle); in restore SW1 rises before SW3 falls and SW2B
    rises."""
    e = phases.edges()
    p = phases.phase_starts()
    sw1_fall = e["SW1"][0][0]
    ck_fall = [t for t, v in e["CK"] if v == 0 and t < p["bias"]][0]
    assert sw1_fall + phases.EDGE_NS <= ck_fall
    assert e["SW2B"][0][0] >= sw1_fall + phases.EDGE_NS
    sw3_rise = e["SW3"][0][0]
    ck_rise = [t for t, v in e["CK"] if v == 1 and t >= p["compare"]][0]
    assert ck_rise - sw3_rise >= 10.0
    assert p["compare"] + phases.READ_COMPARE_OPEN_NS < ck_rise   # open reading: clock off
    assert p["compare"] + phases.READ_COMPARE_SETTLED_NS < p["ramp"]
    sw1_rise = e["SW1"][1][0]
    assert e["SW4B"][1][0] < sw1_rise < e["SW3"][1][0] and sw1_rise < e["SW2B"][1][0]


def test_search_list_patterns():
    ss = phases.search_list(8)
    labels = [s.label for s in ss]
    assert labels[:9] == [f"up{k}" for k in range(9)]
    assert labels[-9:] == [f"down{k}" for k in range(9)]
    assert [s.dh for s in ss if s.label.startswith("bit")] == [1] * 7
    # every bit toggled alone once: bit 1 is up1
    alone = {s.toggled[0] for s in ss if s.dh == 1 and s.b == phases.WORD_UP}
    assert alone == set(range(1, 9))
    # the stored words of the two orders (architecture, Section 1; second review, case 3)
    assert {s.b for s in ss if s.label.startswith(("up", "bit"))} == {"01010101"}
    assert {s.b for s in ss if s.label.startswith("down")} == {"10101010"}
    # every XOR gate sees all four (a, b) states over the list
    for i in range(8):
        states = {(int(s.a[i]), int(s.b[i])) for s in ss}
        assert states == {(0, 0), (0, 1), (1, 0), (1, 1)}, i
    # cumulative orders: up adds bits 1..8, down adds bits 8..1
    assert ss[3].toggled == (1, 2, 3)
    assert [s for s in ss if s.label == "down3"][0].toggled == (6, 7, 8)


def test_search_refuses_bad_words():
    with pytest.raises(ValueError):
        Search("0101", "010", "x")
    with pytest.raises(ValueError):
        Search("0120", "0101", "x")
    with pytest.raises(ValueError):
        Search("0111", "0101", "x", (2,))   # they differ in bit 3, not 2
    with pytest.raises(ValueError):
        phases.search_list(1)


def test_inputs_change_only_at_a_search_start():
    ss = phases.search_list(8)
    w = phases.waveforms(ss)
    T = phases.search_ns()
    for k in range(8):
        for side in "AB":
            for t, _ in w[f"{side}{k + 1}"][1:]:
                off = (t - phases.LEAD_IN_NS) % T
                assert off in (0.0, phases.EDGE_NS) or abs(off - T) < 1e-9, (side, k, t)


def test_sources_are_spice():
    lines = phases.sources(phases.search_list(8)[:2])
    assert len(lines) == 6 + 16
    for ln in lines:
        name, node, gnd, dc, lv, rest = ln.split(" ", 5)
        assert name == "V" + node and gnd == "VSS" and dc == "dc" and lv in ("0", "{vdd}")
        assert rest.startswith("pwl(") and rest.endswith(")")


def test_lead_in_holds_the_clock_on():
    w = phases.waveforms(phases.search_list(8)[:1])
    assert level_at(w["CK"], 0.0) == 1 and level_at(w["SW1"], 0.0) == 1
    assert level_at(w["CK"], phases.LEAD_IN_NS) == 0   # phase 0 of the first search
    with pytest.raises(ValueError):
        phases.waveforms(phases.search_list(8)[:1], start_ns=1.0)
    with pytest.raises(ValueError):
        phases.waveforms([])


# ---- the model, equations (4) to (8)

def model(**kw) -> Model:
    args = dict(m=8, c_ff=16.0, c_tot_ff=400.0, v_inv=1.5, vdd=3.3, i_ua=1.0)
    args.update(kw)
    return Model(**args)


def test_equations_by_hand():
    md = model()
    # C / C_TOT = 0.04; step = 0.132 V; bias step 0.04 x 1.8 = 0.072 V (equation (4))
    assert md.step_v == pytest.approx(0.132)
    assert md.v_gf("hold") == pytest.approx(1.5)
    assert md.v_gf("bias") == pytest.approx(1.572)
    assert md.v_gf("compare", 0) == pytest.approx(1.572)               # equation (7)
    assert md.v_gf("compare", 3) == pytest.approx(1.572 - 0.396)       # equation (8)
    # t(3) = 400 fF x (1.5 - 1.176) V / 1 uA = 129.6 ns; step C VDD / I = 52.8 ns
    assert md.delay_ns(3) == pytest.approx(129.6)
    assert md.delay_step_ns == pytest.approx(52.8)
    assert md.delay_ns(4) - md.delay_ns(3) == pytest.approx(52.8)
    assert md.decides_in_compare(0) and not md.decides_in_compare(1)
    assert md.c_p_ff == pytest.approx(256.0)


def test_paper_form_without_c_p():
    # equation (8) with C_P = 0 and V_INV = VDD / 2: V''_F = V_INV - (2 DH - 1) / (m + 1) VDD / 2
    md = model(c_tot_ff=9 * 16.0, v_inv=1.65)
    for dh in range(1, 9):
        assert md.v_gf("compare", dh) == pytest.approx(1.65 - (2 * dh - 1) / 9 * 1.65)


def test_trip_point_moves_every_delay_alike():
    a, b = model(), model(v_trip=1.52)
    for dh in range(1, 9):
        assert b.delay_ns(dh) - a.delay_ns(dh) == pytest.approx(400.0 * 0.02 / 1.0)


def test_mout_adds_one_time_to_every_delay_by_hand():
    # MOUT charged from VSS to the trip point 1.5 V with GF: 20 fF x 1.5 V / 1 uA = 30 ns more
    # at every DH (t(3) 129.6 + 30 = 159.6 ns), the step C VDD / I unchanged
    a, b = model(), model(c_mout_ff=20.0)
    assert b.delay_ns(3) == pytest.approx(159.6)
    for dh in range(1, 9):
        assert b.delay_ns(dh) - a.delay_ns(dh) == pytest.approx(30.0)
    assert b.delay_ns(5) - b.delay_ns(4) == pytest.approx(52.8)


def test_hold_level_moves_every_later_phase_by_hand():
    # SW1's injection leaves GF at 1.49 V after the hold: bias 1.49 + 0.04 x (3.3 - 1.5) =
    # 1.562 V (G0 still swings from NOUT = V_INV); compare at DH = 3: 1.562 - 0.396 = 1.166 V;
    # t(3) = 400 x (1.5 - 1.166) / 1 = 133.6 ns
    md = model(v_hold=1.49)
    assert md.v_gf("autozero") == pytest.approx(1.5)
    assert md.v_gf("hold") == pytest.approx(1.49)
    assert md.v_gf("bias") == pytest.approx(1.562)
    assert md.v_gf("compare", 3) == pytest.approx(1.166)
    assert md.delay_ns(3) == pytest.approx(133.6)


@pytest.mark.parametrize("kw", [dict(c_ff=0.0), dict(c_tot_ff=100.0), dict(v_inv=3.4),
                                dict(v_hold=0.0), dict(v_hold=3.3), dict(v_hold="1.5"),
                                dict(i_ua=-1.0), dict(m=0), dict(vdd=float("nan")),
                                dict(c_mout_ff=-1.0), dict(c_mout_ff=float("nan")),
                                dict(c_mout_ff="20")])
def test_model_refuses_bad_inputs(kw):
    with pytest.raises(ValueError):
        model(**kw)


def test_model_refuses_bad_distance():
    md = model()
    with pytest.raises(ValueError):
        md.delay_ns(0)
    with pytest.raises(ValueError):
        md.v_gf("compare", 9)
    with pytest.raises(ValueError):
        md.v_gf("ramp", 1)
