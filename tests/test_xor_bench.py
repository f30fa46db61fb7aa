"""The xor bench deck, read as text (no simulation here; signoff runs it): a title line first,
the XOR input gate instanced by name with its ports in the order of the cell's .subckt, all
eight (SW3, A, B) states read, every transition of one input that switches G measured with the
right edges, each reading held to the rail of the gate's truth table, every figure printed, G
loaded by 18 fF, and no models or cell copied into the deck."""

from __future__ import annotations

import itertools
import re

from deck import Deck
from cotmatchgen.cells.logic import Gate, truth

NAME = "xorsw_n0p5x0p6_p0p5x0p5"
CELL = Gate("xorsw", wn=0.5, ln=0.6, wp=0.5, lp=0.5)
INPUTS = ("SW3", "A", "B")
STATES = ["".join(map(str, bits)) for bits in itertools.product((0, 1), repeat=3)]
FIGURES = ["g_level_err_mv", "t_pd_ns", "t_settle_ns"] + [f"g_s{s}" for s in STATES]
NS = 1e-9


D = Deck("xor.sp")


def joined() -> list[str]:
    """The cards with their '+' continuation lines joined."""
    out: list[str] = []
    for ln in D.cards():
        if ln.startswith("+"):
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def seconds(word: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(n?)", word)
    assert m, f"a time in s or ns: {word!r}"
    return float(m[1]) * (NS if m[2] else 1.0)


def pwl(node: str) -> list[tuple[float, float]]:
    """The (time, level) points of the PWL source on node, {vdd} read as 1 (logic levels)."""
    cards = [ln for ln in joined() if re.match(r"V\w*\s+%s\s+VSS\s" % node, ln, re.I)]
    assert len(cards) == 1, f"one source drives {node}"
    body = re.search(r"pwl\((.*)\)", cards[0], re.I)
    assert body, f"{node} is driven by a PWL source"
    words = body[1].replace("{vdd}", "1").split()
    pts = [(seconds(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:])), "PWL times increase"
    return pts


def level(pts: list[tuple[float, float]], t: float) -> float:
    if t >= pts[-1][0]:
        return pts[-1][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[0][1]


def state_at(t: float) -> dict[str, int]:
    vals = {n: level(pwl(n), t) for n in INPUTS}
    assert all(v in (0.0, 1.0) for v in vals.values()), f"an input is on an edge at {t} s"
    return {n: int(v) for n, v in vals.items()}


def key(values: dict[str, int]) -> str:
    return "".join(str(values[n]) for n in INPUTS)


def readings() -> dict[str, float]:
    """meas NAME find v(g) at=T: the readings of G, by name."""
    out = {}
    for ln in D.control():
        m = re.fullmatch(r"meas\s+tran\s+(\w+)\s+find\s+v\(g\)\s+at=(\S+)", ln, re.I)
        if m:
            out[m[1]] = seconds(m[2])
    return out


def test_title_line_first():
    assert D.title().split()[-1].lower() != NAME


def test_instances_the_cell_with_ports_in_order():
    inst = D.instances(NAME)
    assert len(inst) == 1, f"one instance of {NAME}, found {len(inst)}"
    assert inst[0][0] == "Xdut"
    assert inst[0][1:-1] == CELL.ports == ["A", "B", "SW3", "G", "VDD", "VSS"]


def test_reads_all_eight_states():
    seen = {key(state_at(t)) for t in readings().values()}
    assert seen == set(STATES), f"states not read: {sorted(set(STATES) - seen)}"


def test_each_reading_is_held_to_the_rail_of_the_truth_table():
    """err[i] = abs(vsup - gNN) for a high G, abs(gNN) for a low one, as the gate's truth says."""
    reads = readings()
    rails = {}
    for ln in D.control():
        m = re.fullmatch(r"let\s+err\[\d+\]\s*=\s*abs\((vsup\s*-\s*)?(g\d\d)\)", ln)
        if m:
            rails[m[2]] = 1 if m[1] else 0
    assert set(rails) == set(reads), "every reading has one rail in g_level_err_mv"
    for name, t in reads.items():
        assert rails[name] == truth("xorsw", state_at(t)), f"{name} is held to the wrong rail"


def test_every_switching_transition_is_timed_on_its_edges():
    """A delay meas for each transition of one input that switches G (twelve), trig on that
    input's edge and targ on G's edge in the direction of the truth table."""
    timed = set()
    for ln in D.control():
        m = re.fullmatch(r"meas\s+tran\s+(\w+)\s+trig\s+v\((\w+)\)\s+val=\S+\s+(rise|fall)=1\s+"
                         r"td=(\S+)\s+targ\s+v\(g\)\s+val=\S+\s+(rise|fall)=1\s+td=(\S+)", ln, re.I)
        if not m:
            continue
        node, edge_in, td, edge_g = m[2].upper(), m[3], seconds(m[4]), m[5]
        assert seconds(m[6]) == td
        before, after = state_at(td), state_at(td + 5 * NS)
        changed = [n for n in INPUTS if before[n] != after[n]]
        assert changed == [node], f"{m[1]}: one input changes, and it is {node}"
        assert edge_in == ("rise" if after[node] else "fall")
        g0, g1 = truth("xorsw", before), truth("xorsw", after)
        assert g0 != g1 and edge_g == ("rise" if g1 else "fall"), f"{m[1]}: G's edge"
        timed.add((key(before), key(after)))
    switching = {(key(a), key(b)) for a in map(lambda s: dict(zip(INPUTS, map(int, s))), STATES)
                 for n in INPUTS for b in [{**a, n: 1 - a[n]}]
                 if truth("xorsw", a) != truth("xorsw", b)}
    assert len(switching) == 12
    assert timed == switching


def test_prints_every_figure():
    delays = [name for name in D.printed() if re.fullmatch(r"t_pd_[01]{3}_[01]{3}_ns", name)]
    assert len(delays) == 12, f"twelve transition delays printed, found {len(delays)}"
    missing = [name for name in FIGURES if name not in D.printed()]
    assert not missing, f"figures not printed: {missing}"


def test_no_models_and_no_cell_copy():
    assert D.copies(NAME) == []


def test_one_thread_fed_from_vdd_with_the_load():
    assert "set num_threads=1" in D.control()
    body = D.cards()
    assert any(re.fullmatch(r"VDD\s+VDD\s+0\s+\{vdd\}", ln) for ln in body), "VDD is fed from {vdd}"
    # one 16 fF input capacitor of the array and 2 fF of wiring: 18 fF on G
    assert any(re.fullmatch(r"CG\s+G\s+VSS\s+%df" % (16 + 2), ln) for ln in body)
