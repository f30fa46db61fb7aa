"""The sense search's timing and stimulus (cotmatchgen/model/phases.py) and its deck
(cotmatchgen/benches/decks.py): the detector's timing table left exactly as it was, STROBE
a fixed time after compare starts, the sense list, and the deck written from them."""

from __future__ import annotations

import pytest

from cotmatchgen.benches import decks
from cotmatchgen.model import phases

# the detector's timing as the architecture's phase table and docs/cotmatch8.md, Section 3,
# give it: (phase, length ns) and each control's edges in one search
DETECTOR_TABLE = [("idle", 10.0), ("autozero", 40.0), ("hold", 10.0), ("bias", 15.0),
                  ("compare", 40.0), ("ramp", 380.0), ("restore", 40.0)]
DETECTOR_EDGES = {
    "SW1": [(50.0, 0), (497.0, 1)], "SW2B": [(60.0, 0), (525.0, 1)],
    "SW3": [(75.0, 1), (520.0, 0)], "SW4B": [(115.0, 0), (495.0, 1)],
    "CK": [(10.0, 1), (54.0, 0), (87.0, 1), (530.0, 0)],
    "CKB": [(10.0, 0), (54.0, 1), (87.0, 0), (530.0, 1)],
}


def level_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_detector_timing_unchanged():
    assert [(n, l) for n, l, _ in phases.PHASES] == DETECTOR_TABLE
    assert phases.edges() == DETECTOR_EDGES
    assert phases.search_ns() == 535.0
    assert phases.CONTROLS == ("SW1", "SW2B", "SW3", "SW4B", "CK", "CKB")


def test_sense_timing_is_the_detectors_with_the_strobe_in_place_of_the_ramp():
    d = phases.phase_starts()
    s = phases.phase_starts(phases.SENSE_PHASES)
    for n in ("idle", "autozero", "hold", "bias", "compare", "restore"):
        assert dict((a, b) for a, b, _ in phases.SENSE_PHASES)[n] == dict(DETECTOR_TABLE)[n]
    assert "ramp" not in s and s["strobe"] == d["ramp"]
    assert phases.sense_search_ns() == 535.0 - 380.0 + phases.SENSE_WINDOW_NS
    ev = phases.sense_edges()
    assert "SW4B" not in ev
    # every edge the detector has, at the same place in its phase
    shift = d["restore"] - s["restore"]
    for name in ("SW1", "SW2B", "SW3", "CK", "CKB"):
        want = [(t if t < d["ramp"] else t - shift, v) for t, v in DETECTOR_EDGES[name]]
        assert ev[name] == want, name
    # STROBE rises STROBE_NS after compare starts (the compare's length: the clock on since
    # COMPARE_CK_NS + EDGE_NS) and falls as the restore starts; SW1 closes after it
    assert ev["STROBE"] == [(s["compare"] + phases.STROBE_NS, 1), (s["restore"], 0)]
    assert phases.STROBE_NS == 40.0
    assert phases.STROBE_NS > phases.COMPARE_CK_NS + phases.EDGE_NS
    assert ev["SW1"][1][0] == s["restore"] + phases.RESTORE_SW1_NS


def test_sense_list():
    ss = phases.sense_list(8)
    assert [s.k for s in ss] == [1] * 9 + [7] * 9
    assert [s.dh for s in ss] == list(range(9)) * 2
    assert [s.flag for s in ss] == [1, 1] + [0] * 7 + [1] * 8 + [0]
    assert ss[0].kword == "10000000" and ss[9].kword == "11111110"
    assert ss[0].search.b == "01010101" and ss[9].search.b == "10101010"
    with pytest.raises(ValueError):
        phases.SenseSearch(ss[0].search, 9)
    with pytest.raises(ValueError):
        phases.sense_list(8, ())


def test_sense_waveforms_levels():
    ss = phases.sense_list(8)
    w = phases.sense_waveforms(ss)
    T = phases.sense_search_ns()
    p = phases.phase_starts(phases.SENSE_PHASES)
    t0 = phases.LEAD_IN_NS
    # in the middle of each phase of the first search: SW1 SW2B SW3 CK STROBE
    want = {"idle": (1, 1, 0, 0, 0), "autozero": (1, 1, 0, 1, 0), "bias": (0, 0, 0, 0, 0),
            "compare": (0, 0, 1, None, 0), "strobe": (0, 0, 1, 1, 1)}
    for ph, levels in want.items():
        length = dict((n, l) for n, l, _ in phases.SENSE_PHASES)[ph]
        mid = t0 + p[ph] + length / 2
        for n, v in zip(("SW1", "SW2B", "SW3", "CK", "STROBE"), levels):
            if v is not None:
                assert level_at(w[n], mid) == v, (ph, n)
    for t in (t0 + 5 * T, t0 + 12 * T):
        assert [level_at(w["CK"], t + x) for x in (1, 100)] == \
               [1 - level_at(w["CKB"], t + x) for x in (1, 100)]
    # the replica's word: K = 10000000 in the first nine searches, 11111110 after
    mid = lambda j: t0 + j * T + p["compare"] + 20  # noqa: E731
    assert [level_at(w[f"K{i}"], mid(3)) for i in range(1, 9)] == [1, 0, 0, 0, 0, 0, 0, 0]
    assert [level_at(w[f"K{i}"], mid(12)) for i in range(1, 9)] == [1, 1, 1, 1, 1, 1, 1, 0]
    assert "SW4B" not in w


def test_sense_deck():
    text = decks.sense_deck(8)
    assert "XDUT VDD VSS VDDI A1" in text and text.count("cotflag8") >= 2
    assert "SW4B" not in text
    tran = [ln for ln in text.split("\n") if ln.startswith("tran ")]
    assert len(tran) == 1
    stop = float(tran[0].split()[2].rstrip("n"))
    assert stop == pytest.approx(phases.LEAD_IN_NS + 18 * phases.sense_search_ns())
    assert f"write {decks.SENSE_RAW} " + " ".join(decks.SENSE_SAVED) in text
    for k in range(1, 9):
        assert f"VK{k} K{k} VSS" in text
    assert "VSTROBE STROBE VSS" in text
