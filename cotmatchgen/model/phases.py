"""The five-phase search of the clocked neuron-CMOS detector: the timing table, the stimulus
that the benches run, and the equations (4) to (8) of "Short-circuit-current reduction by
using a clocked neuron CMOS inverter in a time-domain data coincidence detector" (Section 2.2)
as a model that predicts V(GF) after each phase and the delay t(DH).

The timing table is the single source of the search's timing: every bench's stimulus is
written from it (architecture, Section 2, phases). Times are in ns from the start of a
search; every control edge lasts EDGE_NS (the benches' ideal sources). Each phase's length is
set by what it must settle, stated beside it.

Phases of one search (H = VDD, L = 0 V):

    phase          SW1  SW2B  SW3  SW4B  CK   GF
    0 idle          H    H     L    H    L    tied to NOUT and G0, not driven; A, B change
    1 auto-zero     H    H     L    H    H    = NOUT = V_INV
    2 hold          L    H     L    H    L    V_INV + offset (SW1 falls before CK)
    3 bias step     L    L     L    H    L    V'_F = V_INV + C0/C_TOT (VDD - V_INV), eq. (4), (6)
    4 compare       L    L     H    H    H    V''_F, eq. (7) and (8); CK rises after the G_i settle
    5 ramp          L    L     H    L    H    rises at I / C_TOT until OUT rises
    6 restore       H    L->H  H->L H    H    held at V_INV by the inverter

CKB is the complement of CK at every instant.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

EDGE_NS = 1.0

# (phase name, length in ns, what sets the length)
PHASES: tuple[tuple[str, float, str], ...] = (
    ("idle", 10.0, "A and B change at its start and settle through the XOR gates' first stage"),
    ("autozero", 40.0, "GF = NOUT settles to V_INV from the previous search's restore level "
                       "(17.9 ns at ss 85 C on the cnci bench's 288 fF; GF carries 413 fF here)"),
    ("hold", 10.0, "SW1 falls, CK falls HOLD_CK_NS later, SW2B only after SW1 is fully off"),
    ("bias", 15.0, "G0 rises to VDD through the pull-up and GF follows"),
    ("compare", 40.0, "SW3 rises; CK rises COMPARE_CK_NS later, once the G_i settle; a DH = 0 "
                      "search decides before the end"),
    ("ramp", 380.0, "SW4B falls; the window holds t(8) at ss, 3.0 V, 85 C (284.6 ns on the "
                    "extracted cell with MOUT's reset, issue 17) with 1.34 times margin"),
    ("restore", 40.0, "SW4B rises; SW1 rises RESTORE_SW1_NS later and the inverter holds GF; "
                      "SW3 falls and SW2B rises only after"),
)
HOLD_CK_NS = 4.0          # SW1's fall to CK's fall (SW1 fully off after EDGE_NS)
COMPARE_CK_NS = 12.0      # SW3's rise to CK's rise: the XOR gates and G_i settle
RESTORE_SW1_NS = 2.0      # SW4B's rise to SW1's rise
RESTORE_SW3_NS = 25.0     # SW4B's rise to SW3's fall (GF held by the inverter)
RESTORE_SW2B_NS = 30.0    # SW4B's rise to SW2B's rise
# reading points inside a search, ns after the phase starts
READ_COMPARE_OPEN_NS = 10.0    # in compare, G_i settled, before the clock rises (fg_step)
READ_COMPARE_SETTLED_NS = 38.0  # in compare, clock on and settled, before the ramp (offset)
OUT_COUNT_AFTER_SW1_NS = 10.0  # phase 6: OUT is counted from this long after SW1 starts rising

CONTROLS = ("SW1", "SW2B", "SW3", "SW4B", "CK", "CKB")


def phase_starts(table: tuple[tuple[str, float, str], ...] = PHASES) -> dict[str, float]:
    """Start of each phase in ns from the start of a search (of the detector's search, or of
    the sense search with table=SENSE_PHASES)."""
    t, out = 0.0, {}
    for name, length, _ in table:
        out[name] = t
        t += length
    out["end"] = t
    return out


def search_ns() -> float:
    return phase_starts()["end"]


def edges() -> dict[str, list[tuple[float, int]]]:
    """Each control's edges in one search: (start of the edge in ns, level after it, 0 or 1).
    The level at the start of a search is the level after the last edge (phase 0's)."""
    p = phase_starts()
    out = _front_end_edges(p)
    out["SW4B"] = [(p["ramp"], 0), (p["restore"], 1)]
    return _checked({k: out[k] for k in CONTROLS}, p["end"])


def _front_end_edges(p: dict[str, float]) -> dict[str, list[tuple[float, int]]]:
    """The edges of the controls that the detector's search and the sense search share (SW1,
    SW2B, SW3, CK, CKB), from the phase starts p."""
    ck = [(p["autozero"], 1), (p["hold"] + HOLD_CK_NS, 0), (p["compare"] + COMPARE_CK_NS, 1),
          (p["restore"] + RESTORE_SW2B_NS + 5.0, 0)]
    return {
        "SW1": [(p["hold"], 0), (p["restore"] + RESTORE_SW1_NS, 1)],
        "SW2B": [(p["bias"], 0), (p["restore"] + RESTORE_SW2B_NS, 1)],
        "SW3": [(p["compare"], 1), (p["restore"] + RESTORE_SW3_NS, 0)],
        "CK": ck,
        "CKB": [(t, 1 - v) for t, v in ck],
    }


def _checked(out: dict[str, list[tuple[float, int]]], end: float) -> dict[str, list[tuple[float, int]]]:
    for name, ev in out.items():
        if any(not (0 <= t and t + EDGE_NS <= end) for t, _ in ev):
            raise ValueError(f"timing table: an edge of {name} lies outside the search")
        if [t for t, _ in ev] != sorted(t for t, _ in ev):
            raise ValueError(f"timing table: the edges of {name} are out of order")
    return out


def idle_level(name: str) -> int:
    """The level of a control in phase 0 (and at the start of every search)."""
    return edges()[name][-1][1]


@dataclass(frozen=True)
class Search:
    """One search: the words A and B, bit 1 first ('01010101' is b1 = 0, b2 = 1, ...)."""
    a: str
    b: str
    label: str
    toggled: tuple[int, ...] = ()   # the bits in which A differs from B, 1-based

    def __post_init__(self) -> None:
        if len(self.a) != len(self.b) or not self.a or set(self.a + self.b) - {"0", "1"}:
            raise ValueError(f"search {self.label}: A {self.a!r} and B {self.b!r} are not two "
                             f"binary words of one length")
        diff = tuple(i + 1 for i, (x, y) in enumerate(zip(self.a, self.b)) if x != y)
        if diff != tuple(sorted(self.toggled)):
            raise ValueError(f"search {self.label}: A and B differ in bits {diff}, not {self.toggled}")

    @property
    def dh(self) -> int:
        return len(self.toggled)


def flipped(word: str, bits: list[int]) -> str:
    w = list(word)
    for i in bits:
        w[i - 1] = "1" if w[i - 1] == "0" else "0"
    return "".join(w)


WORD_UP = "01010101"     # the stored word of the order 1..m (m = 8), b1 first
WORD_DOWN = "10101010"   # the stored word of the order m..1


def words(m: int) -> tuple[str, str]:
    up = ("01" * m)[:m]
    down = ("10" * m)[:m]
    return up, down


def search_list(m: int = 8) -> list[Search]:
    """The search bench's patterns (architecture, Section 1, distance patterns): DH = 0 and
    the cumulative order 1..m on B = 0101..., each bit toggled alone on the same B (bit 1 alone
    is the order's DH = 1), then DH = 0 and the cumulative order m..1 on B = 1010...."""
    if not isinstance(m, int) or m < 2:
        raise ValueError(f"m: {m!r} is not a word length of two bits or more")
    up, down = words(m)
    out = [Search(up, up, "up0")]
    for k in range(1, m + 1):
        bits = list(range(1, k + 1))
        out.append(Search(flipped(up, bits), up, f"up{k}", tuple(bits)))
    for i in range(2, m + 1):
        out.append(Search(flipped(up, [i]), up, f"bit{i}", (i,)))
    out.append(Search(down, down, "down0"))
    for k in range(1, m + 1):
        bits = list(range(m, m - k, -1))
        out.append(Search(flipped(down, bits), down, f"down{k}", tuple(sorted(bits))))
    return out


def pwl(points: list[tuple[float, float]]) -> str:
    """A PWL source's point list in seconds and volts, from (ns, level 0..1) points; the levels
    are written as multiples of {vdd}."""
    out = []
    for t, v in points:
        lv = "0" if v == 0 else ("{vdd}" if v == 1 else f"{{{v:g}*vdd}}")
        out.append(f"{t:.4f}n {lv}")
    return " ".join(out)


LEAD_IN_NS = 20.0   # before the first search: SW1 and the clock on, so that the operating point
                    # at t = 0 has GF = NOUT driven by the inverter (no floating node to solve)


def waveforms(searches: list[Search], start_ns: float = LEAD_IN_NS) -> dict[str, list[tuple[float, float]]]:
    """(ns, level) points of every control and every input bit over the searches, back to back
    from start_ns; each search i starts at start_ns + i x search_ns(). Before start_ns every
    control holds its idle level but CK (high) and CKB (low): an auto-zero lead-in, whose
    clock edge ends EDGE_NS before the first search."""
    if not searches:
        raise ValueError("waveforms: no search")
    m = len(searches[0].a)
    if any(len(s.a) != m for s in searches):
        raise ValueError("waveforms: the searches' words differ in length")
    bits = {f"{side}{i + 1}": [int((s.a if side == "A" else s.b)[i]) for s in searches]
            for side in ("A", "B") for i in range(m)}
    return _waveforms(len(searches), start_ns, edges(), search_ns(), CONTROLS, bits)


def _waveforms(n: int, start_ns: float, ev: dict[str, list[tuple[float, int]]], T: float,
               controls: tuple[str, ...], bits: dict[str, list[int]]) -> dict[str, list[tuple[float, float]]]:
    """The controls' points for n searches of T ns with the edges ev, then each input bit's,
    from its level in each search (a change at the start of that search's idle phase)."""
    pts: dict[str, list[tuple[float, float]]] = {}
    if start_ns < 2 * EDGE_NS:
        raise ValueError(f"waveforms: start_ns {start_ns} ns leaves no room for the lead-in")
    for name in controls:
        lv = ev[name][-1][1]
        if name in ("CK", "CKB"):
            lead = 1 if name == "CK" else 0
            p = [(0.0, lead), (start_ns - 2 * EDGE_NS, lead), (start_ns - EDGE_NS, lv)]
        else:
            p = [(0.0, lv)]
        for k in range(n):
            t0 = start_ns + k * T
            for t, v in ev[name]:
                p.append((t0 + t, lv))
                p.append((t0 + t + EDGE_NS, v))
                lv = v
        pts[name] = p
    for name, levels in bits.items():
        if len(levels) != n:
            raise ValueError(f"waveforms: {name} has {len(levels)} levels for {n} searches")
        lv = levels[0]
        p = [(0.0, lv)]
        for k, v in enumerate(levels):
            if v != lv:
                t0 = start_ns + k * T
                p.append((t0, lv))
                p.append((t0 + EDGE_NS, v))
                lv = v
        pts[name] = p
    return pts


def sources(searches: list[Search], start_ns: float = LEAD_IN_NS, ground: str = "VSS") -> list[str]:
    """SPICE voltage sources for every control and input, named V<NET>, from ground."""
    out = []
    for name, p in waveforms(searches, start_ns).items():
        dc = "{vdd}" if p[0][1] == 1 else "0"
        out.append(f"V{name} {name} {ground} dc {dc} pwl({pwl(p)})")
    return out


# ---------------------------------------------------------------- the sense search (cotflag8)

# The sense amplifier's search (architecture, Section 2, sense amplifier, timing): the
# detector's phases 0 to 4 and 6 with their edges as above, and in place of the ramp the strobe
# phase: STROBE rises at its start, STROBE_NS after compare starts (the clocks of both CNCIs
# on since COMPARE_CK_NS + EDGE_NS, the detector's settled reading point), and falls at the
# restore's start; SW1 closes RESTORE_SW1_NS later. The detector's table and its search above do
# not change.
STROBE_NS = dict((n, l) for n, l, _ in PHASES)["compare"]
SENSE_WINDOW_NS = 10.0
SENSE_PHASES: tuple[tuple[str, float, str], ...] = tuple(
    ("strobe", SENSE_WINDOW_NS, "STROBE rises; the latch decides before the restore starts. "
                                "The slowest decision seen: 2.79 ns (the latch alone, 0.2 mV at "
                                "1.5 V common mode, ss 85 C; 1.99 ns at ss -40 C; 1.70 ns in the "
                                "sense bench at ss 85 C): 3.6 times to the read point, 4.3 times "
                                "to SW1's closing")
    if n == "ramp" else (n, l, w) for n, l, w in PHASES)
SENSE_CONTROLS = ("SW1", "SW2B", "SW3", "CK", "CKB", "STROBE")


def sense_search_ns() -> float:
    return phase_starts(SENSE_PHASES)["end"]


def sense_edges() -> dict[str, list[tuple[float, int]]]:
    """Each control's edges in one sense search, as edges() gives the detector's: the same
    edges relative to each phase's start, no SW4B, and STROBE."""
    p = phase_starts(SENSE_PHASES)
    if p["compare"] + STROBE_NS != p["strobe"]:
        raise ValueError("timing table: STROBE does not rise at the strobe phase's start")
    out = _front_end_edges(p)
    out["STROBE"] = [(p["compare"] + STROBE_NS, 1), (p["restore"], 0)]
    return _checked(out, p["end"])


@dataclass(frozen=True)
class SenseSearch:
    """One sense search: the detector's words (search) and the replica's threshold k, its
    thermometer word K (K_i = 1 for i <= k) against a stored word of zeros. The flag is
    expected high when DH <= k."""
    search: Search
    k: int

    def __post_init__(self) -> None:
        m = len(self.search.a)
        if not isinstance(self.k, int) or isinstance(self.k, bool) or not 0 <= self.k <= m:
            raise ValueError(f"sense search {self.search.label}: k {self.k!r} is not 0 to m = {m}")

    @property
    def label(self) -> str:
        return f"k{self.k}_{self.search.label}"

    @property
    def dh(self) -> int:
        return self.search.dh

    @property
    def flag(self) -> int:
        return int(self.search.dh <= self.k)

    @property
    def kword(self) -> str:
        m = len(self.search.a)
        return "1" * self.k + "0" * (m - self.k)


SENSE_KS = (1, 7)


def sense_list(m: int = 8, ks: tuple[int, ...] = SENSE_KS) -> list[SenseSearch]:
    """The sense bench's searches (architecture, Section 2; design review, finding 20): for
    each k, DH = 0..m back to back, the first k on B = 0101... adding bits 1..m (the search
    bench's up order), the second on B = 1010... adding bits m..1 (its down order), and so on
    alternately."""
    if not isinstance(m, int) or m < 2:
        raise ValueError(f"m: {m!r} is not a word length of two bits or more")
    if not ks:
        raise ValueError("sense list: no threshold k")
    sl = search_list(m)
    orders = ([s for s in sl if s.label.startswith("up")],
              [s for s in sl if s.label.startswith("down")])
    return [SenseSearch(s, k) for j, k in enumerate(ks) for s in orders[j % 2]]


def sense_waveforms(searches: list[SenseSearch], start_ns: float = LEAD_IN_NS) -> dict[str, list[tuple[float, float]]]:
    """(ns, level) points of every control of the sense search and every input bit (A, B of
    the detector, K of the replica), as waveforms() gives the detector's."""
    if not searches:
        raise ValueError("waveforms: no search")
    m = len(searches[0].search.a)
    if any(len(s.search.a) != m for s in searches):
        raise ValueError("waveforms: the searches' words differ in length")
    bits = {f"{side}{i + 1}": [int(getattr(s.search, side.lower())[i]) for s in searches]
            for side in ("A", "B") for i in range(m)}
    bits.update({f"K{i + 1}": [int(s.kword[i]) for s in searches] for i in range(m)})
    return _waveforms(len(searches), start_ns, sense_edges(), sense_search_ns(), SENSE_CONTROLS, bits)


def sense_sources(searches: list[SenseSearch], start_ns: float = LEAD_IN_NS,
                  ground: str = "VSS") -> list[str]:
    """SPICE voltage sources for every control and input of the sense search, named V<NET>."""
    return [f"V{name} {name} {ground} dc {'{vdd}' if p[0][1] == 1 else '0'} pwl({pwl(p)})"
            for name, p in sense_waveforms(searches, start_ns).items()]


# ---------------------------------------------------------------- the model, equations (4) to (8)

@dataclass(frozen=True)
class Model:
    """The detector's ideal charge model. c_ff: each input capacitor C (C0 = C1 = ... = Cm);
    c_tot_ff: every capacitance on GF, (m + 1) C + C_P (equation (5)); v_inv and vdd in V;
    i_ua: the ramp current; v_trip: V(GF) at the decision in the ramp (default V_INV);
    c_mout_ff: the capacitance on the ramp mirror's output MOUT, which MNRST holds at VSS
    until the ramp starts, so that the ramp current charges it to the trip point too before
    the decision (issue 17; 0 leaves it out); v_hold: V(GF) at the end of the hold, SW1 and
    the clock off: V_INV moved by SW1's charge injection and the clock's turn-off, which
    equation (3) leaves out (issue 17; default V_INV)."""
    m: int
    c_ff: float
    c_tot_ff: float
    v_inv: float
    vdd: float
    i_ua: float
    v_trip: float | None = None
    c_mout_ff: float = 0.0
    v_hold: float | None = None

    def __post_init__(self) -> None:
        if not isinstance(self.m, int) or self.m < 1:
            raise ValueError(f"m: {self.m!r} is not a positive whole number")
        for name in ("c_ff", "c_tot_ff", "vdd", "i_ua"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"{name}: {v!r} is not a positive number")
        if self.c_tot_ff < (self.m + 1) * self.c_ff:
            raise ValueError(f"c_tot_ff: {self.c_tot_ff} fF is below (m + 1) C = "
                             f"{(self.m + 1) * self.c_ff} fF (equation (5) with C_P >= 0)")
        if not 0 < self.v_inv < self.vdd:
            raise ValueError(f"v_inv: {self.v_inv} V is not between 0 and VDD = {self.vdd} V")
        if not (isinstance(self.c_mout_ff, (int, float)) and math.isfinite(self.c_mout_ff)
                and self.c_mout_ff >= 0):
            raise ValueError(f"c_mout_ff: {self.c_mout_ff!r} is not a number >= 0")
        if self.v_hold is not None and not (isinstance(self.v_hold, (int, float))
                                            and 0 < self.v_hold < self.vdd):
            raise ValueError(f"v_hold: {self.v_hold!r} V is not between 0 and VDD = {self.vdd} V")

    @property
    def c_p_ff(self) -> float:
        return self.c_tot_ff - (self.m + 1) * self.c_ff

    @property
    def step_v(self) -> float:
        """The floating-gate step per distance, C / C_TOT x VDD."""
        return self.c_ff / self.c_tot_ff * self.vdd

    @property
    def trip(self) -> float:
        return self.v_inv if self.v_trip is None else self.v_trip

    def v_gf(self, phase: str, dh: int = 0) -> float:
        """V(GF) at the end of a phase, for a search at distance dh (compare and before)."""
        if not isinstance(dh, int) or not 0 <= dh <= self.m:
            raise ValueError(f"dh: {dh!r} is not a distance from 0 to m = {self.m}")
        k = self.c_ff / self.c_tot_ff
        held = self.v_inv if self.v_hold is None else self.v_hold
        if phase == "autozero":
            return self.v_inv                                    # equation (3)
        if phase == "hold":
            return held                                          # (3), SW1's injection added
        if phase == "bias":
            return held + k * (self.vdd - self.v_inv)            # equations (4) and (6):
                                                                 # G0 from NOUT = V_INV to VDD
        if phase == "compare":
            return held + k * (self.vdd - self.v_inv) - dh * k * self.vdd  # (7), (8)
        raise ValueError(f"phase: {phase!r} is not autozero, hold, bias or compare")

    def delay_ns(self, dh: int) -> float:
        """t(DH) from the start of the ramp to the decision (V(GF) at V_trip):
        (C_TOT (V_trip - V''_F) + C_MOUT V_trip) / I, MOUT charged from VSS to the trip point
        with GF; for DH = 0 the detector decides in compare and the ramp delay is not defined.
        C_MOUT adds the same time to every DH: the step C VDD / I does not change."""
        if not isinstance(dh, int) or not 1 <= dh <= self.m:
            raise ValueError(f"dh: {dh!r}: the ramp delay is defined for DH = 1 to m = {self.m}")
        dv = self.trip - self.v_gf("compare", dh)
        q_fc = self.c_tot_ff * dv + self.c_mout_ff * self.trip
        return q_fc * 1e-15 / (self.i_ua * 1e-6) * 1e9

    @property
    def delay_step_ns(self) -> float:
        """t(DH + 1) - t(DH) = C VDD / I, independent of C_P (architecture, Section 2, note 4)."""
        return self.c_ff * 1e-15 * self.vdd / (self.i_ua * 1e-6) * 1e9

    def decides_in_compare(self, dh: int) -> bool:
        return self.v_gf("compare", dh) > self.trip
