"""Synthetic sense-bench waveforms for the sense post-processor's tests: each search of
phases.sense_list() drawn as piecewise-linear signals from the sense timing, with the
readings that a test sets (the two compare levels, the decision's time and side, a flag that
changes, a flag before the strobe) known exactly.

The waveforms are this project's own test inputs, built in code; nothing here comes from a
simulator. A Trace is returned as raw.read() would give it.
"""

from __future__ import annotations

from dataclasses import dataclass

from cotmatchgen.benches.raw import Trace
from cotmatchgen.model import phases
from synth import sampled

VDD = 3.3
E = phases.EDGE_NS
STEP = 0.128     # the floating-gate step, V
A_BIAS = 0.55    # the detector's bias step in steps
V_INV = 1.45


@dataclass
class SPlan:
    """What one sense search shows. Voltages in V, times in ns from the strobe's 50 % point."""
    gfd: float = V_INV
    gfr: float = V_INV
    daz: float = 0.0                 # V(GFD) - V(GFR) from the hold on
    side: str | None = "auto"        # "flag", "flagb", None (no decision) or "auto" (expected)
    t_decide: float = 2.0            # the deciding output's 50 % point after the strobe's
    change_at: float | None = None   # the deciding output falls and the other rises here
    early_at: float | None = None    # ns in the search: FLAG high for 1 ns (before the strobe)


def default_plan(s: phases.SenseSearch) -> SPlan:
    return SPlan(gfd=V_INV + A_BIAS * STEP - s.dh * STEP, gfr=V_INV - s.k * STEP)


def build(plans: dict[str, SPlan] | None = None, m: int = 8,
          stop_after: int | None = None, drop_strobe: int | None = None) -> Trace:
    """A trace of the whole sense list; a search missing from `plans` gets default_plan.
    stop_after cuts the run after that many searches; drop_strobe holds STROBE low in that
    search (its edge is then missing)."""
    plans = plans or {}
    searches = phases.sense_list(m)
    if stop_after is not None:
        searches = searches[:stop_after]
    T = phases.sense_search_ns()
    p = phases.phase_starts(phases.SENSE_PHASES)
    wf = phases.sense_waveforms(searches)
    t_end = phases.LEAD_IN_NS + len(searches) * T
    sig: dict[str, list[tuple[float, float]]] = {}
    for name in ("SW1", "SW3", "CK", "STROBE"):
        pts = [(t, v * VDD) for t, v in wf[name]]
        sig[name.lower()] = pts + [(t_end, pts[-1][1])]
    if drop_strobe is not None:
        t0 = phases.LEAD_IN_NS + drop_strobe * T
        sig["strobe"] = [(t, 0.0 if t0 <= t <= t0 + T else v) for t, v in sig["strobe"]]
    sig["vdd"] = [(0.0, VDD), (t_end, VDD)]
    for key in ("gfd", "gfr", "flag", "flagb", "noutd", "noutr"):
        sig[key] = []
    for j, s in enumerate(searches):
        pl = plans.get(s.label) or default_plan(s)
        t0 = phases.LEAD_IN_NS + j * T
        ph = {n: t0 + v for n, v in p.items()}
        strobe50 = ph["strobe"] + E / 2
        # the floating gates: V_INV (+ daz on GFD) to the compare levels, back in the restore
        sig["gfd"] += [(t0, V_INV), (ph["hold"], V_INV), (ph["hold"] + 2, V_INV + pl.daz),
                       (ph["compare"] + 2, V_INV + pl.daz), (ph["compare"] + 4, pl.gfd),
                       (ph["restore"] + 3, pl.gfd), (ph["restore"] + 6, V_INV), (ph["end"] - 0.01, V_INV)]
        sig["gfr"] += [(t0, V_INV), (ph["compare"] + 2, V_INV), (ph["compare"] + 4, pl.gfr),
                       (ph["restore"] + 3, pl.gfr), (ph["restore"] + 6, V_INV), (ph["end"] - 0.01, V_INV)]
        for key in ("noutd", "noutr"):
            sig[key] += [(t0, V_INV), (ph["end"] - 0.01, V_INV)]
        side = ("flag" if s.flag else "flagb") if pl.side == "auto" else pl.side
        other = {"flag": "flagb", "flagb": "flag"}
        outs: dict[str, list[tuple[float, float]]] = {"flag": [(t0, 0.0)], "flagb": [(t0, 0.0)]}
        if pl.early_at is not None:
            outs["flag"] += [(t0 + pl.early_at, 0.0), (t0 + pl.early_at + 0.1, VDD),
                             (t0 + pl.early_at + 1.0, VDD), (t0 + pl.early_at + 1.1, 0.0)]
        fall = ph["restore"] + E / 2
        if side is not None:
            tr = strobe50 + pl.t_decide
            outs[side] += [(tr - 0.05, 0.0), (tr + 0.05, VDD)]
            if pl.change_at is not None:
                tc = strobe50 + pl.change_at
                outs[side] += [(tc - 0.05, VDD), (tc + 0.05, 0.0)]
                outs[other[side]] += [(tc - 0.05, 0.0), (tc + 0.05, VDD)]
                outs[other[side]] += [(max(fall, tc + 0.1), VDD), (max(fall, tc + 0.1) + 0.3, 0.0)]
            else:
                outs[side] += [(max(fall, tr + 0.1), VDD), (max(fall, tr + 0.1) + 0.3, 0.0)]
        for key in ("flag", "flagb"):
            pts = sorted(outs[key])
            pts.append((ph["end"] - 0.01, pts[-1][1] if pts[-1][0] < ph["end"] - 0.01 else 0.0))
            sig[key] += pts
    names = {"gfd": "v(xdut.gfd)", "gfr": "v(xdut.gfr)", "flag": "v(flag)", "flagb": "v(flagb)",
             "strobe": "v(strobe)", "sw1": "v(sw1)", "sw3": "v(sw3)", "ck": "v(ck)",
             "vdd": "v(vdd)", "noutd": "v(xdut.noutd)", "noutr": "v(xdut.noutr)"}
    return sampled(sig, names, t_end, keep_order=tuple(sig))
