"""sense: the figures of the sense bench (cotflag8), read from the run's waveforms:

    python3 -m cotmatchgen.benches.sense [--dir DIR] [--vdd V]

defaults from $SIGNOFF_DIR and $SIGNOFF_VDD. It reads DIR/sense.raw (decks.SENSE_SAVED), prints
`name = value` lines and exits 1 with a message (no figure) when the waveform file is missing
or garbled, the run ends before the last search, or a control edge of the timing table is
not in the waveforms.

Definitions (architecture, Section 2, sense amplifier; the searches and their timing are
phases.sense_list() and phases.SENSE_PHASES):
- The strobe of a search: STROBE's rise through VDD/2 in the strobe phase. The read point: the
  restore's start, where STROBE starts to fall (SW1 closes RESTORE_SW1_NS later); the window is
  from the strobe to the read point.
- The decision: the first rise of FLAG or of FLAGB through VDD/2 after the strobe; its time
  t_decide_LABEL_ns from the strobe; the decided flag is 1 when FLAG rose, 0 when FLAGB rose.
- A search is in error, and counts once in flag_errors, when any of these holds:
  early: FLAG or FLAGB above VDD/2 at any point from the search's start to the strobe;
  late: no decision before the read point (none at all, or after the window);
  changed: after the decision and before the read point FLAG or FLAGB crosses VDD/2 again
  (either way; the other output rising counts);
  wrong: the decided flag, or the levels at the read point (FLAG above VDD/2 and FLAGB below
  it for 1, the reverse for 0), differ from the expected flag, 1 for DH <= k.
  early_flags, late_flags, changed_flags and wrong_flags count each kind (a search may hold
  more than one). kickback_cases counts the searches that follow a search whose decided flag
  was of the other sense than theirs is expected to be, kickback_errors those of them in
  error (already in flag_errors).
- Compare levels: V(GFD) and V(GFR) where STROBE starts to rise (gfd_LABEL_v, gfr_LABEL_v), and
  their difference dv_LABEL_mv = 1000 (V(GFD) - V(GFR)); the latch flags 1 for dv > 0.
  margin_mv is the least of dv over the searches expected 1 and of -dv over those expected 0
  (the compare-level difference in the sense the flag must take, least over the run).
- The auto-zero levels' difference: daz_LABEL_mv = 1000 (V(GFD) - V(GFR)) at the end of the
  hold (both CNCIs auto-zeroed, SW1 and the clocks off, before the bias step and the inputs):
  the two CNCIs' offset difference as the latch sees it; daz_mv is the one of greatest
  magnitude, signed.
- t_decide_max_ns: the slowest decision over the run, with the search it was in
  (t_decide_max_search, its index in the sense list).
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..model import phases
from .raw import Trace, read

NS = 1e-9
RAW = "sense.raw"
NETS = {"gfd": "v(xdut.gfd)", "gfr": "v(xdut.gfr)", "flag": "v(flag)", "flagb": "v(flagb)",
        "strobe": "v(strobe)"}


@dataclass(frozen=True)
class SenseRead:
    label: str
    expected: int
    gfd: float
    gfr: float
    daz: float                 # V(GFD) - V(GFR) at the end of the hold
    decided: int | None        # 1 FLAG rose first, 0 FLAGB, None no decision in the window
    t_decide: float | None     # from the strobe, s
    early: bool
    late: bool
    changed: bool
    wrong: bool

    @property
    def dv(self) -> float:
        return self.gfd - self.gfr

    @property
    def error(self) -> bool:
        return self.early or self.late or self.changed or self.wrong


def _first(xs: list[float], what: str) -> float:
    if not xs:
        raise ValueError(what)
    return xs[0]


def read_sense(tr: Trace, s: phases.SenseSearch, t0: float, vdd: float) -> SenseRead:
    p = phases.phase_starts(phases.SENSE_PHASES)
    half = vdd / 2
    ph = {k: t0 + v * NS for k, v in p.items()}
    e = phases.EDGE_NS * NS
    t_strobe = _first(tr.crossings(NETS["strobe"], half, ph["strobe"] - e, ph["strobe"] + 2 * e, True),
                      f"{s.label}: STROBE does not rise at the strobe phase's start")
    _first(tr.crossings(NETS["strobe"], half, ph["restore"] - e, ph["restore"] + 2 * e, False),
           f"{s.label}: STROBE does not fall at the restore's start")
    t_read = ph["restore"]
    gfd = tr.at(NETS["gfd"], ph["strobe"])
    gfr = tr.at(NETS["gfr"], ph["strobe"])
    daz = tr.at(NETS["gfd"], ph["bias"]) - tr.at(NETS["gfr"], ph["bias"])
    early = any(tr.extreme(NETS[n], t0, t_strobe, True) > half for n in ("flag", "flagb"))
    ups = {n: tr.crossings(NETS[n], half, t_strobe, ph["end"], True) for n in ("flag", "flagb")}
    firsts = [(ups[n][0], n) for n in ("flag", "flagb") if ups[n]]
    decided = t_decide = None
    late = changed = False
    if firsts:
        t_dec, who = min(firsts)
        if t_dec <= t_read:
            decided = 1 if who == "flag" else 0
            t_decide = t_dec - t_strobe
            for n in ("flag", "flagb"):
                crosses = (tr.crossings(NETS[n], half, t_dec, t_read, True)
                           + tr.crossings(NETS[n], half, t_dec, t_read, False))
                if any(t > t_dec for t in crosses):
                    changed = True
    if decided is None:
        late = True
    at_read = (tr.at(NETS["flag"], t_read) > half, tr.at(NETS["flagb"], t_read) > half)
    want = (True, False) if s.flag else (False, True)
    wrong = decided is not None and (decided != s.flag or at_read != want)
    return SenseRead(s.label, s.flag, gfd, gfr, daz, decided, t_decide, early, late, changed, wrong)


def worst_signed(xs: list[float]) -> float:
    """The value of greatest magnitude, with its sign (the first such in the list on a tie)."""
    if not xs or any(not math.isfinite(x) for x in xs):
        raise ValueError(f"worst_signed: needs finite numbers, got {xs}")
    return max(xs, key=abs)


def figures(tr: Trace, vdd: float, searches: list[phases.SenseSearch] | None = None) -> dict[str, float]:
    searches = phases.sense_list() if searches is None else searches
    if not searches:
        raise ValueError("sense: no search")
    T = phases.sense_search_ns() * NS
    t_end = (phases.LEAD_IN_NS + len(searches) * phases.sense_search_ns()) * NS
    if tr.time[-1] < t_end * (1 - 1e-9):
        raise ValueError(f"{tr.path}: the run ends at {tr.time[-1] / NS:.1f} ns, before the last "
                         f"search ends ({t_end / NS:.1f} ns)")
    reads = [read_sense(tr, s, phases.LEAD_IN_NS * NS + j * T, vdd) for j, s in enumerate(searches)]
    out: dict[str, float] = {}
    for r in reads:
        out[f"gfd_{r.label}_v"] = r.gfd
        out[f"gfr_{r.label}_v"] = r.gfr
        out[f"dv_{r.label}_mv"] = 1000 * r.dv
        out[f"daz_{r.label}_mv"] = 1000 * r.daz
        out[f"t_decide_{r.label}_ns"] = math.nan if r.t_decide is None else r.t_decide / NS
        out[f"flag_{r.label}"] = math.nan if r.decided is None else float(r.decided)
    kick_cases = kick_errors = 0
    for prev, r in zip(reads, reads[1:]):
        if prev.decided is not None and prev.decided != r.expected:
            kick_cases += 1
            kick_errors += r.error
    out["margin_mv"] = 1000 * min(r.dv if r.expected else -r.dv for r in reads)
    out["daz_mv"] = 1000 * worst_signed([r.daz for r in reads])
    decided = [(r.t_decide, j) for j, r in enumerate(reads) if r.t_decide is not None]
    if len(decided) == len(reads):
        t, j = max(decided)
        out["t_decide_max_ns"] = t / NS
        out["t_decide_max_search"] = float(j)
    else:
        out["t_decide_max_ns"] = out["t_decide_max_search"] = math.nan
    out["early_flags"] = float(sum(r.early for r in reads))
    out["late_flags"] = float(sum(r.late for r in reads))
    out["changed_flags"] = float(sum(r.changed for r in reads))
    out["wrong_flags"] = float(sum(r.wrong for r in reads))
    out["kickback_cases"] = float(kick_cases)
    out["kickback_errors"] = float(kick_errors)
    out["flag_errors"] = float(sum(r.error for r in reads))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.sense")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD", ""))
    a = ap.parse_args(argv)
    try:
        try:
            vdd = float(a.vdd)
        except ValueError:
            raise ValueError(f"VDD {a.vdd!r} is not a number (give --vdd or set SIGNOFF_VDD)") from None
        if not 0 < vdd < 10:
            raise ValueError(f"VDD {vdd} V is out of range")
        figs = figures(read(Path(a.dir) / RAW), vdd)
    except (ValueError, FileNotFoundError) as e:
        print(f"sense: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
