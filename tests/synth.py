"""Synthetic search-bench waveforms for the post-processor's tests: each search of
phases.search_list() drawn as piecewise-linear signals from the timing table, with the
readings that a test sets (V(GF) in compare, the ramp delay, OUT's behaviour) known exactly.

The waveforms are this project's own test inputs, built in code; nothing here comes from a
simulator. A Trace is returned as raw.read() would give it.
"""

from __future__ import annotations

from array import array
from bisect import bisect_left
from dataclasses import dataclass, field

from cotmatchgen.benches.raw import Trace
from cotmatchgen.model import phases

VDD = 3.3
E = phases.EDGE_NS


@dataclass
class Plan:
    """What one search shows. Voltages in V, times in ns."""
    v_inv: float = 1.50
    v_bias: float = 1.57
    v_open: float = 1.57          # compare, clock off
    v_settled: float = 1.57       # compare, clock on
    delay: float | None = None    # OUT's rise after SW4B's 50 % point (None: DH = 0 rule)
    v_trip: float = 1.515
    v_set: float = 1.0
    dh0_rise: float | None = 16.0  # DH = 0: OUT's rise, ns after compare starts (None: none)
    out_glitch: tuple[float, float] | None = None   # (start, end) ns in the search: OUT high
    out_drop: float | None = None  # ns after OUT's rise: OUT falls for 2 ns, then high again
    gf_extra: list[tuple[float, float]] = field(default_factory=list)  # (ns, V) added GF points
    g0_swing: float | None = None  # G0's rise in the bias step (default VDD - v_inv)
    ramp_start: tuple[float, float, float] = (0.0, VDD, VDD)  # V(MOUT), V(REF), V(RB) before
                                   # the ramp; in the ramp they move to V_trip, 2.4 V, 0.05 V


def _edge(points, t, v_from, v_to):
    points.append((t, v_from))
    points.append((t + E, v_to))


def build(plans: dict[str, Plan], m: int = 8, stop_after: int | None = None) -> Trace:
    """A trace of the whole search list; a search missing from `plans` gets a default plan
    from its DH (step 0.128 V, delay 20 + 25 DH ns). stop_after cuts the run after that many
    searches."""
    searches = phases.search_list(m)
    if stop_after is not None:
        searches = searches[:stop_after]
    T = phases.search_ns()
    p = phases.phase_starts()
    ev = phases.edges()
    sig: dict[str, list[tuple[float, float]]] = {k: [] for k in
        ("gf", "nout", "out", "g0", "dec", "sw1", "sw3", "sw4b", "ck", "vdd", "mout", "ref", "rb")}
    t_end = phases.LEAD_IN_NS + len(searches) * T
    for name, key in (("SW1", "sw1"), ("SW3", "sw3"), ("SW4B", "sw4b"), ("CK", "ck")):
        pts = [(t, v * VDD) for t, v in phases.waveforms(searches)[name]]
        sig[key] = pts + [(t_end, pts[-1][1])]
    sig["vdd"] = [(0.0, VDD), (t_end, VDD)]
    for k, s in enumerate(searches):
        t0 = phases.LEAD_IN_NS + k * T
        step = 0.128
        pl = plans.get(s.label) or Plan(v_open=1.57 - step * s.dh, v_settled=1.571 - step * s.dh,
                                        delay=None if s.dh == 0 else 20.0 + 25.0 * s.dh)
        ph = {n: t0 + v for n, v in p.items()}
        ck_on = ph["compare"] + phases.COMPARE_CK_NS + E
        ramp50 = ph["ramp"] + E / 2
        # GF
        g = [(t0, pl.v_inv), (ph["hold"], pl.v_inv), (ph["bias"] + E, pl.v_inv),
             (ph["bias"] + 2 * E, pl.v_bias), (ph["compare"] + 2, pl.v_bias),
             (ph["compare"] + 3, pl.v_open), (ck_on, pl.v_open), (ck_on + 2, pl.v_settled),
             (ph["ramp"], pl.v_settled)]
        if pl.delay is not None:
            t_dec = ramp50 + pl.delay - 0.3
            g.append((t_dec, pl.v_trip))
            g.append((ph["restore"] + 1, pl.v_trip + 0.01))
        else:
            g.append((ph["restore"] + 1, pl.v_settled))
        g.append((ph["end"] - 0.01, pl.v_inv))
        g += [(t0 + t, v) for t, v in pl.gf_extra]
        sig["gf"] += sorted(g)
        # the ramp mirror's nodes: held before the ramp, moved in it, back after the restore
        for key, held, moved in zip(("mout", "ref", "rb"), pl.ramp_start, (pl.v_trip, 2.4, 0.05)):
            sig[key] += [(t0, held), (ph["ramp"], held), (ph["ramp"] + 2, moved),
                         (ph["restore"], moved), (ph["restore"] + 2, held), (ph["end"] - 0.01, held)]
        # G0
        sw = pl.g0_swing if pl.g0_swing is not None else VDD - pl.v_inv
        sig["g0"] += [(t0, pl.v_inv), (ph["bias"] + 1, pl.v_inv), (ph["bias"] + 3, pl.v_inv + sw),
                      (ph["restore"] + phases.RESTORE_SW2B_NS, pl.v_inv + sw),
                      (ph["restore"] + phases.RESTORE_SW2B_NS + 2, pl.v_inv), (ph["end"] - 0.01, pl.v_inv)]
        # NOUT, DEC, OUT
        sw1_up = ph["restore"] + phases.RESTORE_SW1_NS + E / 2
        out: list[tuple[float, float]] = [(t0, 0.0)]
        if pl.delay is not None:
            t_rise = ramp50 + pl.delay
            t_dec = t_rise - 0.3
            sig["nout"] += [(t0, pl.v_inv), (ck_on, VDD), (t_dec - 20, VDD), (t_dec, pl.v_set),
                            (t_dec + 5, 0.2), (sw1_up + 2, pl.v_inv), (ph["end"] - 0.01, pl.v_inv)]
            sig["dec"] += [(t0, 0.0), (t_dec - 0.1, 0.0), (t_dec + 0.1, VDD), (sw1_up + 2, VDD),
                           (sw1_up + 3, 0.0), (ph["end"] - 0.01, 0.0)]
        else:
            t_rise = None if pl.dh0_rise is None else ph["compare"] + pl.dh0_rise
            sig["nout"] += [(t0, pl.v_inv), (ck_on, 0.3), (sw1_up + 2, pl.v_inv), (ph["end"] - 0.01, pl.v_inv)]
            sig["dec"] += [(t0, 0.0), (ck_on, VDD), (sw1_up + 3, 0.0), (ph["end"] - 0.01, 0.0)]
        if t_rise is not None:
            out += [(t_rise - 0.05, 0.0), (t_rise + 0.05, VDD)]
            if pl.out_drop is not None:
                d = t_rise + pl.out_drop
                out += [(d, VDD), (d + 0.1, 0.0), (d + 2, 0.0), (d + 2.1, VDD)]
            out += [(sw1_up + 1, VDD), (sw1_up + 2, 0.0)]
        if pl.out_glitch is not None:
            a, b = pl.out_glitch
            out += [(t0 + a, 0.0), (t0 + a + 0.1, VDD), (t0 + b, VDD), (t0 + b + 0.1, 0.0)]
        out.append((ph["end"] - 0.01, 0.0))
        sig["out"] += sorted(out)
    names = {"gf": "v(xdut.gf)", "nout": "v(xdut.nout)", "out": "v(out)", "g0": "v(xdut.g0)",
             "dec": "v(xdut.dec)", "sw1": "v(sw1)", "sw3": "v(sw3)", "sw4b": "v(sw4b)", "ck": "v(ck)",
             "vdd": "v(vdd)", "mout": "v(xdut.mout)", "ref": "v(xdut.ref)", "rb": "v(xdut.rb)"}
    return sampled(sig, names, t_end, keep_order=("sw1", "sw3", "sw4b", "ck"))


def sampled(sig: dict[str, list[tuple[float, float]]], names: dict[str, str], t_end: float,
            keep_order: tuple[str, ...] = ()) -> Trace:
    """A Trace of the piecewise-linear signals `sig` (key -> (t in ns, v) points, sorted
    unless the key is in keep_order), each under names[key], on the union of their times from
    0 to t_end ns, each held at its first and last value outside its points."""
    grid = sorted({round(t, 6) for pts in sig.values() for t, _ in pts} | {0.0, t_end})
    grid = [t for t in grid if 0 <= t <= t_end]
    values = {}
    for key, pts in sig.items():
        pts = sorted(pts) if key not in keep_order else pts
        if pts[0][0] > 0:
            pts = [(0.0, pts[0][1])] + pts
        if pts[-1][0] < t_end:
            pts = pts + [(t_end, pts[-1][1])]
        ts = [t for t, _ in pts]
        col = array("d")
        for t in grid:
            i = bisect_left(ts, t)
            if i < len(ts) and ts[i] == t:
                col.append(pts[i][1])
            elif i == 0:
                col.append(pts[0][1])
            elif i >= len(ts):
                col.append(pts[-1][1])
            else:
                (ta, va), (tb, vb) = pts[i - 1], pts[i]
                col.append(va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb)
        values[names[key]] = col
    return Trace("synthetic", array("d", [t * 1e-9 for t in grid]), values)
