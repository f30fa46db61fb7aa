"""search: the figures of the search bench (benches/search.sp), read from the run's waveforms
and the netlist it ran on. signoff runs it after each run of the deck as the bench's `post`:

    python3 -m cotmatchgen.benches.search [--dir DIR] [--netlist FILE] [--vdd V] [--corner NAME]

defaults from $SIGNOFF_DIR, $SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_CORNER (or $SIGNOFF_CAP).
It prints `name = value` lines, one per figure, and exits 1 with a message (no figure) when an
input is missing or garbled or a search is missing from the waveforms. A search of DH >= 1
whose OUT does not rise in the ramp (or is high already when the ramp starts) has no delay: the
figures that need it (step_lo, step_hi, t8_ns, offset_mv) are printed as nan, which signoff
counts as a failed figure, and missing_decisions counts such searches.

Definitions (architecture, Section 1; the timing and the search list are
cotmatchgen/model/phases.py's):
- t(DH): from the fall of SW4B through VDD/2 to the first rise of OUT through VDD/2 in the same
  search. For DH = 0 OUT rises in compare: t(0) is no ramp delay and no step.
- step_lo, step_hi: in each cumulative order (up: bits 1..m on B = 0101..., down: bits m..1 on
  B = 1010...), the steps t(k+1) - t(k), k = 1..m-1, over the order's mean step
  (t(m) - t(1)) / (m - 1); step_lo is the least over both orders, step_hi the greatest.
- t8_ns: the greater t(m) of the two orders.
- fg_step_err_pct: every search's V(GF) is read in compare READ_COMPARE_OPEN_NS after SW3 starts
  rising, with the G_i settled and the clock still off (no search has decided; design review,
  finding 14). Steps: each bit toggled alone against the DH = 0 search of its word, and each
  cumulative step k-1 -> k of both orders. Predicted: C / C_TOT x VDD, C the mean of the m + 1
  input capacitors and C_TOT every capacitance on GF (cotmatchgen.benches.gfcap, from the
  netlist the bench ran on). Error 100 |measured / predicted - 1|, the greatest over all steps.
- offset_mv: for the DH = 1 search of each order (bit 1 of up, bit m of down), V(GF) settled in
  compare (READ_COMPARE_SETTLED_NS, clock on, before the ramp) + C_i / C_TOT x VDD - V_trip -
  C0 / C_TOT x dV(G0). dV(G0) is that search's G0 at the end of the bias step minus G0 at the
  end of the hold; V_trip is V(GF) at the instant V(NOUT) falls through the output stage's
  set level in that search's ramp, the set level being V(NOUT) when DEC (the output stage's
  inverter) rises through VDD/2. Signed, in mV; the figure is the one of greater magnitude.
- gf_margin_v: the least of V(GF) and VDD - V(GF) over every search, every phase (from the
  first search's start to the end of the run), in V.
- false_flags: searches in which OUT is wrong outside the ramp: above VDD/2 at any instant
  before the ramp starts for DH >= 1; not above VDD/2 by the end of compare for DH = 0; above
  VDD/2 in phases 0 to 3, or in phase 6 from OUT_COUNT_AFTER_SW1_NS after SW1 starts rising;
  or falling through VDD/2 after its rise and before SW4B rises.
- offset parts, for the DH = 1 search of each order (offset_PART_up1_mv and
  offset_PART_down1_mv), in mV; they add up to that search's offset (issue 17):
  sw1 = V(GF) as CK starts to fall in the hold (SW1 off, clock still on) - V_INV;
  ckoff = V(GF) at the end of the hold (clock off) - the reading before;
  bias = V(GF) at the end of the bias step - V(GF) at the end of the hold - C0 / C_TOT x dV(G0);
  compare = V(GF) in compare, clock off (the fg_step reading) - V(GF) at the end of the bias
  step + C_i / C_TOT x VDD; ckon = V(GF) in compare, clock on (the offset's reading) - V(GF)
  in compare, clock off; read = V_INV - V_trip.
- offset_fit_up_mv, offset_fit_down_mv: the offset again, from the intercept of the line
  fitted to t(1)..t(m) of each order (offset_fit below; a second reading, printed, not judged),
  and latch_delay_up1_ns, latch_delay_down1_ns: the time from the trip (V_trip's instant) to
  OUT's rise in the DH = 1 search, which the intercept reading includes.
- mout_start_LABEL_v, ref_start_LABEL_v, rb_start_LABEL_v: V(MOUT), V(REF) and V(RB) (the ramp
  mirror's output, gate and rppd foot) at each search's ramp start (the start of SW4B's fall),
  and mout_start_spread_mv, ref_start_spread_mv, rb_start_spread_mv: the greatest minus the
  least of each over the searches of DH >= 1 (issue 17: every ramp starts from the same state).
- first_ramp_err_steps: the up order's t(1), the first ramp after the operating point (the
  long-idle case), against the line fitted (least squares) to t(2)..t(m) of the same order, in
  steps of that line (negative: early); first_ramp_vs_dh1_steps: t(1) of the up order against
  the mean of the other DH = 1 searches on the same word (bit2..bitm, each after a search), in
  steps of the up order's mean step.
- t_ck_up0_ns, t_ck_down0_ns: OUT's rise in compare after CK's rise there, in the DH = 0
  search of each order (dh0_delay; the Verilog model's DH = 0 delay), printed, not judged.
- model_vgf_err_pct, model_t3_err_pct: the phase model (Model in phases.py) with C, C_TOT and
  C_MOUT from the netlist (gfcap.read_gf, gfcap.read_node), V_INV read at the end of the up
  search of DH = 0's auto-zero, the hold's end level of the DH = 3 search (model_check) and
  the ramp current of the mirror's own formula with the finger's |VGS| at its current
  (CurrentMirror.i_out_solved at VDD), against the run at DH = 3 of the up order: V(GF) in compare
  (open reading) in % of the predicted step; the decision's instant (NOUT through the set
  level) in % of the model's delay (model_check); c_mout_ff, the C_MOUT it took.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..model import phases
from . import gfcap
from .raw import Trace, read

NS = 1e-9


@dataclass(frozen=True)
class Caps:
    """What the figures need from the netlist: each input's capacitance to GF, C_TOT and the
    capacitance on the ramp mirror's output MOUT, fF (caps_from_netlist reads MOUT and fails
    when the netlist has none; the default 0 serves the synthetic cases of the tests)."""
    inputs: dict[str, float]
    c_tot_ff: float
    c_mout_ff: float = 0.0

    @property
    def c_unit_ff(self) -> float:
        return sum(self.inputs.values()) / len(self.inputs)

    def check(self, m: int) -> None:
        want = [f"G{i}" for i in range(m + 1)]
        missing = [g for g in want if g not in self.inputs]
        if missing:
            raise ValueError(f"capacitances: no input {missing}")
        for k, v in list(self.inputs.items()) + [("C_TOT", self.c_tot_ff)]:
            if not (math.isfinite(v) and v > 0):
                raise ValueError(f"capacitances: {k} = {v} fF is not positive")
        if not (math.isfinite(self.c_mout_ff) and self.c_mout_ff >= 0):
            raise ValueError(f"capacitances: C_MOUT = {self.c_mout_ff} fF is not a number >= 0")
        if self.c_tot_ff < sum(self.inputs[g] for g in want):
            raise ValueError(f"capacitances: C_TOT {self.c_tot_ff} fF is below the sum of the inputs")


def caps_from_netlist(path: str, corner: str, m: int, top: str) -> Caps:
    got = gfcap.read_gf(path, top=top, corner=corner, inputs=tuple(f"G{i}" for i in range(m + 1)))
    mout = gfcap.read_node(path, top, corner, "MOUT")
    return Caps({n: c.total_ff for n, c in got.inputs.items()}, got.c_tot_ff, mout.c_tot_ff)


@dataclass(frozen=True)
class SearchRead:
    label: str
    dh: int
    v_open: float          # V(GF) in compare, clock off
    v_settled: float       # V(GF) in compare, clock on, before the ramp
    nout_settled: float    # V(NOUT) at that reading
    v_inv: float           # V(GF) at the end of auto-zero
    dv_g0: float           # G0's swing in the bias step
    t_out: float | None    # delay of OUT's first rise in the ramp (s); None if OUT did not
                           # rise in the ramp or was already high at its start
    false_flag: bool
    v_trip: float | None
    v_set: float | None
    t_trip: float | None = None  # NOUT's fall through the set level, from SW4B's fall (s)
    ramp_start: tuple[float, float, float] | None = None  # V(MOUT), V(REF), V(RB) at the ramp's start
    v_sw1_off: float | None = None   # V(GF) as CK starts to fall in the hold (SW1 off, clock on)
    v_hold_end: float | None = None  # V(GF) at the end of the hold (clock off)
    v_bias_end: float | None = None  # V(GF) at the end of the bias step


def _starts(tr: Trace, searches: list[phases.Search]) -> list[float]:
    """Start time (s) of each search; the run must hold them all."""
    T = phases.search_ns() * NS
    t_end = (phases.LEAD_IN_NS + len(searches) * phases.search_ns()) * NS
    if tr.time[-1] < t_end * (1 - 1e-9):
        raise ValueError(f"{tr.path}: the run ends at {tr.time[-1] / NS:.1f} ns, before the last "
                         f"search ends ({t_end / NS:.1f} ns)")
    return [phases.LEAD_IN_NS * NS + k * T for k in range(len(searches))]


def _first(xs: list[float], what: str) -> float:
    if not xs:
        raise ValueError(what)
    return xs[0]


def read_search(tr: Trace, s: phases.Search, t0: float, vdd: float) -> SearchRead:
    p = phases.phase_starts()
    half = vdd / 2
    ph = {k: t0 + v * NS for k, v in p.items()}
    e = phases.EDGE_NS * NS
    # the control edges, read from the waveforms (a wrong timing table shows here)
    t_ramp = _first(tr.crossings("v(sw4b)", half, ph["ramp"] - e, ph["ramp"] + 2 * e, False),
                    f"{s.label}: SW4B does not fall at the ramp's start")
    t_sw4b_up = _first(tr.crossings("v(sw4b)", half, ph["restore"] - e, ph["restore"] + 2 * e, True),
                       f"{s.label}: SW4B does not rise at the restore's start")
    t_sw1_up = _first(tr.crossings("v(sw1)", half, ph["restore"], ph["end"], True),
                      f"{s.label}: SW1 does not rise in the restore phase")
    v_inv = tr.at("v(xdut.gf)", ph["hold"])
    v_open = tr.at("v(xdut.gf)", ph["compare"] + phases.READ_COMPARE_OPEN_NS * NS)
    v_settled = tr.at("v(xdut.gf)", ph["compare"] + phases.READ_COMPARE_SETTLED_NS * NS)
    nout_settled = tr.at("v(xdut.nout)", ph["compare"] + phases.READ_COMPARE_SETTLED_NS * NS)
    dv_g0 = tr.at("v(xdut.g0)", ph["compare"]) - tr.at("v(xdut.g0)", ph["bias"])
    ramp_start = tuple(tr.at(f"v(xdut.{n})", ph["ramp"]) for n in ("mout", "ref", "rb"))
    v_sw1_off = tr.at("v(xdut.gf)", ph["hold"] + phases.HOLD_CK_NS * NS)
    v_hold_end = tr.at("v(xdut.gf)", ph["bias"])
    v_bias_end = tr.at("v(xdut.gf)", ph["compare"])
    ups = tr.crossings("v(out)", half, t0, ph["end"], True)
    downs = tr.crossings("v(out)", half, t0, ph["end"], False)
    rise = ups[0] if ups else None
    flag = False
    # OUT above VDD/2 at the start, or in phases 0 to 3
    if tr.at("v(out)", t0) > half or tr.extreme("v(out)", t0, ph["compare"], True) > half:
        flag = True
    if s.dh >= 1 and (tr.at("v(out)", t_ramp) > half or (rise is not None and rise < t_ramp)):
        flag = True
    if s.dh == 0 and not (rise is not None and rise <= ph["ramp"]):
        flag = True
    if rise is not None and any(rise < d < t_sw4b_up for d in downs):
        flag = True
    count_from = t_sw1_up + phases.OUT_COUNT_AFTER_SW1_NS * NS
    if tr.extreme("v(out)", count_from, ph["end"], True) > half:
        flag = True
    t_out = t_set = None
    v_trip = v_set = None
    in_ramp = [u for u in ups if t_ramp < u < t_sw4b_up]
    if s.dh >= 1 and in_ramp and not tr.at("v(out)", t_ramp) > half:
        t_out = in_ramp[0] - t_ramp
        # DEC's rise precedes OUT's, but two edges inside one simulator step may interpolate
        # the other way round: DEC's first rise anywhere in the ramp
        t_dec = _first(tr.crossings("v(xdut.dec)", half, t_ramp, t_sw4b_up, True),
                       f"{s.label}: OUT rose but DEC never rose through VDD/2 in the ramp")
        v_set = tr.at("v(xdut.nout)", t_dec)
        # NOUT's first fall through the set level in the ramp; at the latest that is t_dec,
        # where NOUT equals the set level by definition
        t_set = (tr.crossings("v(xdut.nout)", v_set, t_ramp, t_dec, False) or [t_dec])[0]
        v_trip = tr.at("v(xdut.gf)", t_set)
    return SearchRead(s.label, s.dh, v_open, v_settled, nout_settled, v_inv, dv_g0, t_out,
                      flag, v_trip, v_set, None if t_out is None else t_set - t_ramp, ramp_start,
                      v_sw1_off, v_hold_end, v_bias_end)


def step_ratios(delays: list[float]) -> tuple[float, float]:
    """(least, greatest) adjacent step over the mean step, for t(1)..t(m)."""
    if len(delays) < 3:
        raise ValueError(f"steps: need t(1)..t(m) for m >= 3, got {len(delays)} delays")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    mean = (delays[-1] - delays[0]) / len(steps)
    if not mean > 0:
        raise ValueError(f"steps: the mean step {mean} is not positive (t(m) <= t(1))")
    return min(steps) / mean, max(steps) / mean


def offset_fit(delays_ns: list[float], step_v: float, bias_v: float, v_inv: float = 0.0,
               mout_ratio: float = 0.0) -> float:
    """The offset from the intercept of the line fitted to t(1)..t(m) (least squares), in V.
    In the ramp the current I charges GF from V''_F(DH) = V''_F(0) - DH x step to V_trip and
    the mirror's output MOUT (C_MOUT, held at VSS until the ramp starts) from 0 to V_trip, so
    t(DH) = a + b DH with b = step C_TOT / I and a = (C_TOT (V_trip - V''_F(0)) + C_MOUT
    V_trip) / I. With r = C_MOUT / C_TOT (mout_ratio) and V''_F(0) = V_INV + bias_v (the bias
    step C0 / C_TOT x dV(G0)): V_trip = (a step / b + V_INV + bias_v) / (1 + r), and the
    offset in the sense of offset_mv is V_INV - V_trip; for r = 0 that is -a step / b - bias_v
    (v_inv then drops out). Any delay from the trip to OUT's rise, and the mirror's own start,
    add to a and move this reading by about -delay x step / b."""
    n = len(delays_ns)
    if n < 2 or any(not math.isfinite(d) for d in delays_ns):
        raise ValueError(f"offset fit: needs t(1)..t(m) as numbers, got {delays_ns}")
    if not (math.isfinite(step_v) and step_v > 0 and math.isfinite(bias_v)):
        raise ValueError(f"offset fit: step {step_v} V or bias {bias_v} V is not usable")
    if not (math.isfinite(v_inv) and math.isfinite(mout_ratio) and mout_ratio >= 0):
        raise ValueError(f"offset fit: V_INV {v_inv} V or C_MOUT / C_TOT {mout_ratio} is not usable")
    a, b = line_fit(list(range(1, n + 1)), delays_ns)
    if not b > 0:
        raise ValueError(f"offset fit: the fitted step {b} ns is not positive")
    v_trip = (a * step_v / b + v_inv + bias_v) / (1 + mout_ratio)
    return v_inv - v_trip


def line_fit(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """(a, b) of the least-squares line y = a + b x; needs two distinct x and finite values."""
    if len(xs) != len(ys) or len(xs) < 2 or any(not math.isfinite(v) for v in [*xs, *ys]):
        raise ValueError(f"line fit: needs two or more finite points, got {list(zip(xs, ys))}")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if not sxx > 0:
        raise ValueError("line fit: the points share one x")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def first_ramp_error(delays_ns: list[float]) -> float:
    """t(1) of t(1)..t(m) against the line fitted to t(2)..t(m), in steps of that line
    (negative: t(1) early)."""
    if len(delays_ns) < 3 or any(not math.isfinite(d) for d in delays_ns):
        raise ValueError(f"first ramp: needs t(1)..t(m) as numbers for m >= 3, got {delays_ns}")
    a, b = line_fit(list(range(2, len(delays_ns) + 1)), delays_ns[1:])
    if not b > 0:
        raise ValueError(f"first ramp: the fitted step {b} ns is not positive")
    return (delays_ns[0] - (a + b)) / b


def offset_parts(r: SearchRead, caps: Caps, bit: int, vdd: float) -> dict[str, float]:
    """The offset of the DH = 1 search `r` (bit `bit` toggled) in its parts, V, by the
    reading points of the search (docstring, offset parts); they add up to the offset."""
    if r.dh != 1 or r.v_trip is None:
        raise ValueError(f"offset parts: {r.label} is not a DH = 1 search with a trip point")
    vals = (r.v_sw1_off, r.v_hold_end, r.v_bias_end)
    if any(v is None or not math.isfinite(v) for v in vals):
        raise ValueError(f"offset parts: {r.label} has no reading at the hold or bias step")
    c0 = caps.inputs["G0"] / caps.c_tot_ff
    ci = caps.inputs[f"G{bit}"] / caps.c_tot_ff
    return {"sw1": r.v_sw1_off - r.v_inv,
            "ckoff": r.v_hold_end - r.v_sw1_off,
            "bias": r.v_bias_end - r.v_hold_end - c0 * r.dv_g0,
            "compare": r.v_open - r.v_bias_end + ci * vdd,
            "ckon": r.v_settled - r.v_open,
            "read": r.v_inv - r.v_trip}


def dh0_delay(tr: Trace, s: phases.Search, t0: float, vdd: float) -> float:
    """OUT's first rise in compare after CK's rise there, for a DH = 0 search starting at t0, in
    s (the Verilog model's DH = 0 delay; second review of the plan, case 4: it is measured from
    the clock's rise and is never negative). Fails for DH >= 1, for no rise of CK or OUT in
    compare, and for OUT rising before CK."""
    if s.dh != 0:
        raise ValueError(f"DH = 0 delay: {s.label} is a search at DH = {s.dh}")
    p = phases.phase_starts()
    half = vdd / 2
    c0, c1 = t0 + p["compare"] * NS, t0 + p["ramp"] * NS
    t_ck = _first(tr.crossings("v(ck)", half, c0, c1, True), f"{s.label}: CK does not rise in compare")
    t_out = _first(tr.crossings("v(out)", half, c0, c1, True),
                   f"{s.label}: OUT does not rise in compare")
    if t_out < t_ck:
        raise ValueError(f"{s.label}: OUT rises {(t_ck - t_out) / NS:.3f} ns before CK in compare")
    return t_out - t_ck


def worst_signed(values: list[float]) -> float:
    """The value of greatest magnitude, with its sign (the first of equal magnitudes)."""
    if not values:
        raise ValueError("no value")
    best = values[0]
    for v in values[1:]:
        if abs(v) > abs(best):
            best = v
    return best


def figures(tr: Trace, caps: Caps, vdd: float, m: int = 8, i_ua: float | None = None) -> dict[str, float]:
    searches = phases.search_list(m)
    caps.check(m)
    starts = _starts(tr, searches)
    reads = {s.label: read_search(tr, s, t0, vdd) for s, t0 in zip(searches, starts)}
    out: dict[str, float] = {}
    # delays and steps
    lo, hi = [], []
    t_last = []
    missing = [r.label for r in reads.values() if r.dh >= 1 and r.t_out is None]
    out["missing_decisions"] = float(len(missing))
    for order in ("up", "down"):
        ds = []
        for k in range(1, m + 1):
            r = reads[f"{order}{k}"]
            ds.append(math.nan if r.t_out is None else r.t_out / NS)
            out[f"t_{order}{k}_ns"] = ds[-1]
        if any(math.isnan(d) for d in ds):
            # no delay for some DH of this order: the step rows and t8 have no figure
            lo.append(math.nan)
            hi.append(math.nan)
            t_last.append(ds[-1])
            out[f"step_lo_{order}"] = out[f"step_hi_{order}"] = math.nan
            continue
        a, b = step_ratios(ds)
        out[f"step_lo_{order}"], out[f"step_hi_{order}"] = a, b
        lo.append(a)
        hi.append(b)
        out[f"step_mean_{order}_ns"] = (ds[-1] - ds[0]) / (m - 1)
        t_last.append(ds[-1])
    nan_or = lambda f, xs: math.nan if any(math.isnan(x) for x in xs) else f(xs)  # noqa: E731
    out["step_lo"], out["step_hi"] = nan_or(min, lo), nan_or(max, hi)
    out["t8_ns"] = nan_or(max, t_last)
    # floating-gate steps
    pred = caps.c_unit_ff / caps.c_tot_ff * vdd
    measured = []
    for i in range(1, m + 1):
        alone = reads["up1" if i == 1 else f"bit{i}"]
        measured.append((f"bit{i}", reads["up0"].v_open - alone.v_open))
    for order in ("up", "down"):
        for k in range(1, m + 1):
            measured.append((f"{order}{k}", reads[f"{order}{k - 1}"].v_open - reads[f"{order}{k}"].v_open))
    errs = [(100 * abs(dv / pred - 1), lab) for lab, dv in measured]
    worst = max(errs)
    out["fg_step_err_pct"] = worst[0]
    out["fg_step_pred_mv"] = 1000 * pred
    out["fg_step_min_mv"] = 1000 * min(dv for _, dv in measured)
    out["fg_step_max_mv"] = 1000 * max(dv for _, dv in measured)
    out["c_unit_ff"] = caps.c_unit_ff
    out["c_tot_ff"] = caps.c_tot_ff
    # offset, from the DH = 1 search of each order
    offs = []
    for lab, bit in (("up1", 1), ("down1", m)):
        r = reads[lab]
        if r.v_trip is None:
            out[f"offset_{lab}_mv"] = math.nan
            offs.append(math.nan)
            continue
        off = (r.v_settled + caps.inputs[f"G{bit}"] / caps.c_tot_ff * vdd - r.v_trip
               - caps.inputs["G0"] / caps.c_tot_ff * r.dv_g0)
        out[f"offset_{lab}_mv"] = 1000 * off
        for part, v in offset_parts(r, caps, bit, vdd).items():
            out[f"offset_{part}_{lab}_mv"] = 1000 * v
        out[f"v_trip_{lab}"] = r.v_trip
        out[f"v_set_{lab}"] = r.v_set if r.v_set is not None else math.nan
        out[f"nout_settled_{lab}"] = r.nout_settled
        offs.append(1000 * off)
    out["offset_mv"] = math.nan if any(math.isnan(o) for o in offs) else worst_signed(offs)
    # the same offset from the intercept of the fitted line t(DH) of each order (a second
    # reading; printed, not judged), and the delay from the trip to OUT's rise in it
    for order in ("up", "down"):
        ds = [out[f"t_{order}{k}_ns"] for k in range(1, m + 1)]
        r1 = reads[f"{order}1"]
        step = (reads[f"{order}0"].v_open - reads[f"{order}{m}"].v_open) / m
        if any(math.isnan(d) for d in ds) or r1.t_trip is None or not step > 0:
            out[f"offset_fit_{order}_mv"] = math.nan
            continue
        bias = caps.inputs["G0"] / caps.c_tot_ff * r1.dv_g0
        out[f"offset_fit_{order}_mv"] = 1000 * offset_fit(ds, step, bias, reads[f"{order}0"].v_inv,
                                                          caps.c_mout_ff / caps.c_tot_ff)
        out[f"latch_delay_{order}1_ns"] = (r1.t_out - r1.t_trip) / NS
    # every ramp from the same state: the ramp path's nodes at each ramp's start
    for r in reads.values():
        for name, v in zip(("mout", "ref", "rb"), r.ramp_start):
            out[f"{name}_start_{r.label}_v"] = v
    for k, name in enumerate(("mout", "ref", "rb")):
        vs = [r.ramp_start[k] for r in reads.values() if r.dh >= 1]
        out[f"{name}_start_spread_mv"] = 1000 * (max(vs) - min(vs))
    # the first ramp after the operating point (up1) against the later ramps
    ups = [out[f"t_up{k}_ns"] for k in range(1, m + 1)]
    dh1 = [reads[f"bit{i}"].t_out for i in range(2, m + 1)]
    if any(math.isnan(d) for d in ups) or any(d is None for d in dh1):
        out["first_ramp_err_steps"] = out["first_ramp_vs_dh1_steps"] = math.nan
    else:
        try:
            out["first_ramp_err_steps"] = first_ramp_error(ups)
        except ValueError:        # no rising line through t(2)..t(m): no figure
            out["first_ramp_err_steps"] = math.nan
        mean_dh1 = sum(dh1) / len(dh1) / NS
        out["first_ramp_vs_dh1_steps"] = (ups[0] - mean_dh1) / out["step_mean_up_ns"]
    for lab in ("up0", "down0"):
        s0 = next(s for s in searches if s.label == lab)
        try:
            out[f"t_ck_{lab}_ns"] = dh0_delay(tr, s0, starts[searches.index(s0)], vdd) / NS
        except ValueError:      # no decision in compare: false_flags counts that search
            out[f"t_ck_{lab}_ns"] = math.nan
    out["v_inv"] = reads["up0"].v_inv
    out["dv_g0"] = reads["up1"].dv_g0
    # floating-gate range over the whole run from the first search
    t_first = starts[0]
    vmin = tr.extreme("v(xdut.gf)", t_first, tr.time[-1], False)
    vmax = tr.extreme("v(xdut.gf)", t_first, tr.time[-1], True)
    out["gf_min_v"], out["gf_max_v"] = vmin, vmax
    out["gf_margin_v"] = min(vmin, vdd - vmax)
    out["false_flags"] = float(sum(r.false_flag for r in reads.values()))
    if i_ua is not None and m >= 3:
        out.update(model_check(reads["up0"], reads["up1"], reads["up3"], caps, vdd, i_ua, m))
    return out


def model_check(r0: SearchRead, r1: SearchRead, r3: SearchRead, caps: Caps, vdd: float,
                i_ua: float, m: int = 8) -> dict[str, float]:
    """The phase model against a run at DH = 3: C, C_TOT and C_MOUT from the netlist, V_INV
    read at the end of the DH = 0 search's auto-zero, the level GF holds at the end of the
    DH = 3 search's hold (SW1's charge injection and the clock's turn-off, the offset's parts
    sw1 and ckoff, which equation (3) leaves out), V_trip read in the DH = 1 search's ramp
    (the offset's trip point), the ramp current given (the mirror's formula).
    model_vgf_err_pct: V(GF) in compare (open reading) minus the model's equation (8), in % of
    the model's step; model_t3_err_pct: the decision's instant at DH = 3 (NOUT through the set
    level, where V_trip is read) over the model's (C_TOT (V_trip - V''_F) + C_MOUT V_trip) / I,
    in %. OUT rises later by the output stage's delay (latch_delay_up1_ns), which the model
    does not describe."""
    if r0.dh != 0 or r1.dh != 1 or r3.dh != 3:
        raise ValueError(f"model check: needs a DH = 0, a DH = 1 and a DH = 3 search, got "
                         f"{r0.label}, {r1.label} and {r3.label}")
    if r1.v_trip is None:
        raise ValueError(f"model check: {r1.label} has no trip point")
    if r3.v_hold_end is None or not math.isfinite(r3.v_hold_end):
        raise ValueError(f"model check: {r3.label} has no reading at the end of the hold")
    mod = phases.Model(m, caps.c_unit_ff, caps.c_tot_ff, r0.v_inv, vdd, i_ua, v_trip=r1.v_trip,
                       c_mout_ff=caps.c_mout_ff, v_hold=r3.v_hold_end)
    t3 = math.nan if r3.t_trip is None else r3.t_trip / NS
    return {"model_vgf_err_pct": 100 * (r3.v_open - mod.v_gf("compare", 3)) / mod.step_v,
            "model_t3_err_pct": 100 * (t3 / mod.delay_ns(3) - 1),
            "model_t3_ns": mod.delay_ns(3), "model_step_mv": 1000 * mod.step_v,
            "c_mout_ff": caps.c_mout_ff}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.search")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    ap.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", ""))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CAP") or os.environ.get("SIGNOFF_CORNER", ""))
    ap.add_argument("--m", type=int, default=8)
    a = ap.parse_args(argv)
    try:
        if not a.netlist:
            raise ValueError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if not a.corner or a.corner == "None":
            a.corner = os.environ.get("SIGNOFF_PROCESS", "")
        if not a.corner:
            raise ValueError("no corner: give --corner or set SIGNOFF_CORNER")
        try:
            vdd = float(a.vdd)
        except ValueError:
            raise ValueError(f"VDD {a.vdd!r} is not a number (give --vdd or set SIGNOFF_VDD)") from None
        if not 0 < vdd < 10:
            raise ValueError(f"VDD {vdd} V is out of range")
        from ..cells.detector import Detector
        det = Detector(m=a.m)
        caps = caps_from_netlist(a.netlist, a.corner, a.m, det.name)
        tr = read(Path(a.dir) / "search.raw")
        i_ua = det.mirror.i_out_solved(vdd=vdd) * 1e6
        figs = figures(tr, caps, vdd, a.m, i_ua)
    except (ValueError, FileNotFoundError) as e:
        print(f"search: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
