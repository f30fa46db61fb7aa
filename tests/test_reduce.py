"""The reducer of the detector's extracted netlist (cotmatchgen/benches/reduce.py): supply pieces
merged into their port, couplings under 0.3 fF between signal nets grounded to VSS (both halves
kept, GF's kept whole), everything else unchanged; a coupling just under and at the limit, the
largest supply path picked in both orders, and garbled or missing input failing."""

from __future__ import annotations

from pathlib import Path

import pytest

from cotmatchgen.benches import reduce as rd

HEAD = ".subckt cotmatch8 VDD VSS VDDI A1 OUT"


def write(tmp_path: Path, body: list[str], head: str = HEAD, end: str = ".ends cotmatch8") -> Path:
    p = tmp_path / "x.spice"
    p.write_text("\n".join(["* cotmatch8, extracted by Magic", head, *body, end, ""]))
    return p


def lines(text: str) -> list[str]:
    return [ln for ln in text.split("\n") if ln and not ln.startswith("*")]


def caps(text: str) -> dict[str, tuple[str, str, float]]:
    """The output's capacitors: name -> (node, node, value in fF)."""
    out = {}
    for ln in lines(text):
        t = ln.split()
        if t[0].startswith("C"):
            out[t[0]] = (t[1], t[2], float(t[3]) * 1e15)
    return out


def test_supply_pieces_merge_into_the_port(tmp_path):
    """VDD pieces joined by resistors become VDD; their resistors go; a device moves with them."""
    p = write(tmp_path, [
        "X0 OUT A1 VDD__a1 VDD__a1 sg13_hv_pmos w=1u l=0.5u",
        "R1 VDD__a1 VDD__a2 10",
        "R2 VDD__a2 VDD 5",
        "R3 A1 A1__p1 100",
    ])
    text, s = rd.reduce_text(p, "cotmatch8")
    ls = lines(text)
    assert "X0 OUT A1 VDD VDD sg13_hv_pmos w=1u l=0.5u" in ls
    assert "R3 A1 A1__p1 100" in ls                       # a signal net keeps its resistor
    assert not any(ln.startswith(("R1 ", "R2 ")) for ln in ls)
    assert (s.resistors_removed, s.nodes_merged) == (2, 2)
    assert s.worst_supply_ohm == pytest.approx(15.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_supply_path_is_the_greatest(tmp_path, order):
    """Two branches of 40 ohm and 70 ohm from the port, in both orders: 70 ohm is printed."""
    br = [["R1 VSS VSS__a 40"], ["R2 VSS VSS__b 30", "R3 VSS__b VSS__c 40"]]
    p = write(tmp_path, (br[0] + br[1]) if order == 0 else (br[1] + br[0]))
    _, s = rd.reduce_text(p, "cotmatch8")
    assert s.worst_supply_ohm == pytest.approx(70.0)


@pytest.mark.parametrize("value,grounded", [("0.2999f", True), ("0.3f", False), ("0.31f", False)])
def test_coupling_just_under_the_limit_is_grounded(tmp_path, value, grounded):
    """A coupling of 0.2999 fF between two signal nets goes to VSS as two halves; 0.3 fF stays."""
    p = write(tmp_path, [f"C1 A1 OUT {value}"])
    text, s = rd.reduce_text(p, "cotmatch8")
    c, ff = caps(text), float(value[:-1])
    if grounded:
        assert c == {"C1_a": ("A1", "VSS", pytest.approx(ff)), "C1_b": ("OUT", "VSS", pytest.approx(ff))}
        assert (s.grounded, s.kept_couplings) == (1, 0)
    else:
        assert c == {"C1": ("A1", "OUT", pytest.approx(ff))}
        assert (s.grounded, s.kept_couplings) == (0, 1)


def test_couplings_of_gf_and_to_supplies_stay(tmp_path):
    """A 0.01 fF coupling of GF (any piece) stays; so do capacitors to VDD, VSS pieces and 0."""
    p = write(tmp_path, [
        "C1 gf__label0xt1 A1 0.01f",
        "C2 A1 VDD 0.01f",
        "C3 OUT VSS__x 0.01f",
        "C4 OUT 0 0.01f",
        "R1 VSS__x VSS 2",
    ])
    text, s = rd.reduce_text(p, "cotmatch8")
    assert caps(text) == {"C1": ("gf__label0xt1", "A1", pytest.approx(0.01)),
                          "C2": ("A1", "VDD", pytest.approx(0.01)),
                          "C3": ("OUT", "VSS", pytest.approx(0.01)),
                          "C4": ("OUT", "0", pytest.approx(0.01))}
    assert s.grounded == 0


@pytest.mark.parametrize("order", [0, 1])
def test_parallel_capacitors_become_one(tmp_path, order):
    """1 fF and 2 fF between A1 and OUT (written in both node orders), a 0.1 fF coupling whose
    halves join A1's and OUT's capacitors to VSS: one capacitor per pair, values summed, under
    the first one's name; the first and second given in both orders."""
    body = ["C1 A1 OUT 1f", "C2 OUT A1 2f", "C3 A1 VSS 0.5f", "C4 A1 OUT 0.1f", "C5 VSS OUT 0.7f"]
    if order:
        body = [body[1], body[0]] + body[2:]
    p = write(tmp_path, body)
    text, s = rd.reduce_text(p, "cotmatch8")
    first = "C2" if order else "C1"
    a, b = ("OUT", "A1") if order else ("A1", "OUT")
    assert caps(text) == {first: (a, b, pytest.approx(3.0)), "C3": ("A1", "VSS", pytest.approx(0.6)),
                          "C4_b": ("OUT", "VSS", pytest.approx(0.8))}
    assert (s.capacitors_in, s.capacitors_out) == (6, 3)


def test_a_capacitor_within_one_merged_supply_is_dropped(tmp_path):
    """A capacitor between two pieces of VSS joined by a resistor becomes a self-loop: dropped."""
    p = write(tmp_path, ["R1 VSS VSS__a 3", "C1 VSS VSS__a 1f"])
    text, _ = rd.reduce_text(p, "cotmatch8")
    assert not any(ln.startswith("C1") for ln in lines(text))


def test_continuation_lines_are_joined(tmp_path):
    p = write(tmp_path, ["X0 OUT A1 VSS VSS sg13_hv_nmos", "+ w=1u l=0.6u"])
    text, _ = rd.reduce_text(p, "cotmatch8")
    assert "X0 OUT A1 VSS VSS sg13_hv_nmos w=1u l=0.6u" in lines(text)


def test_magic_netlist_of_the_detector_reads(tmp_path):
    """The reducer's output ends with .ends and keeps every device line's count."""
    p = write(tmp_path, ["X0 OUT A1 VSS__a VSS sg13_hv_nmos w=1u l=0.6u",
                         "X1 gf A1 cap_cmim w=3.215u l=3.215u", "R1 VSS__a VSS 1"])
    text, _ = rd.reduce_text(p, "cotmatch8")
    ls = lines(text)
    assert ls[0] == HEAD and ls[-1] == ".ends cotmatch8"
    assert sum(1 for ln in ls if ln.startswith("X")) == 2
    assert "X1 gf A1 cap_cmim w=3.215u l=3.215u" in ls


@pytest.mark.parametrize("body,head,end,says", [
    (["C1 A1 OUT lots"], HEAD, ".ends cotmatch8", "not a number"),
    (["C1 A1 OUT 1x"], HEAD, ".ends cotmatch8", "not a number"),
    (["C1 A1 OUT"], HEAD, ".ends cotmatch8", "two nodes and a value"),
    (["C1 A1 OUT -1f"], HEAD, ".ends cotmatch8", "positive"),
    (["L1 A1 OUT 1n"], HEAD, ".ends cotmatch8", "not a device"),
    (["C1 A1 OUT 1f"], HEAD, "", "no .ends"),
    (["C1 A1 OUT 1f"], ".subckt cotmatch8 VDD A1 OUT", ".ends cotmatch8", "no port VSS"),
    (["C1 A1 OUT 1f"], ".subckt other VDD VSS A1", ".ends other", "not cotmatch8"),
    (["R1 VSS__a VSS__b 2"], HEAD, ".ends cotmatch8", "not joined to the port"),
])
def test_garbled_input_fails(tmp_path, body, head, end, says):
    p = write(tmp_path, body, head, end)
    with pytest.raises(ValueError, match=says):
        rd.reduce_text(p, "cotmatch8")


def test_no_subckt_and_missing_file_fail(tmp_path):
    p = tmp_path / "none.spice"
    p.write_text("* nothing\nC1 A B 1f\n")
    with pytest.raises(ValueError, match="no .subckt"):
        rd.reduce_text(p)
    with pytest.raises(OSError):
        rd.reduce_text(tmp_path / "missing.spice")
    assert rd.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1


def test_main_writes_the_output(tmp_path, capsys):
    p = write(tmp_path, ["C1 A1 OUT 0.1f", "R1 VDD__a VDD 4"])
    out = tmp_path / "r" / "y.spice"
    assert rd.main([str(p), str(out)]) == 0
    assert out.is_file() and caps(out.read_text()) == {"C1_a": ("A1", "VSS", pytest.approx(0.1)),
                                                        "C1_b": ("OUT", "VSS", pytest.approx(0.1))}
    said = capsys.readouterr().out
    assert "couplings under 0.3 fF grounded: 1" in said and "4.0 ohm" in said


# ------------------------------------------------ the reducer changes only what it states
# (issue 16, item 4): on a netlist of Magic's form with every kind of line the reducer meets
# (devices on supply pieces, GF and signal pieces; wiring resistors inside signal nets, inside
# the supplies and between supply pieces; couplings under, at and over the limit, GF's, to
# supplies and inside one supply), drawn with a fixed seed, an independent reading of the
# output against the input: every device line kept with only its supply pieces renamed to the
# port, every capacitor with a GF piece kept whole, every signal resistor kept, and each other
# difference one of the stated ones.

def _netlist(seed: int = 5, n: int = 400) -> list[str]:
    import random
    rnd = random.Random(seed)
    supplies = ["VDD", "VSS"] + [f"{s}__p{i}" for s in ("VDD", "VSS") for i in range(6)]
    signals = ["A1", "OUT", "VDDI", "GF", "GF__g1", "gf__g2", "NOUT", "NOUT__n1", "MOUT", "MOUT__m1"]
    nets = supplies + signals
    body: list[str] = []
    # a chain of resistors joins every supply piece to its port
    for s in ("VDD", "VSS"):
        prev = s
        for i in range(6):
            body.append(f"R{s}{i} {prev} {s}__p{i} {rnd.uniform(1, 40):.3f}")
            prev = f"{s}__p{i}"
    for k in range(n):
        kind = rnd.choice("XXCCCCRR")
        a, b = rnd.sample(nets, 2)
        if kind == "X":
            d, g, s_, bb = (rnd.choice(nets) for _ in range(4))
            body.append(f"X{k} {d} {g} {s_} {bb} sg13_hv_nmos w={rnd.choice([0.5, 1, 2])}u l=0.6u")
        elif kind == "C":
            v = rnd.choice([0.05, 0.1, 0.2999, 0.3, 0.31, 1.5, 12.0])
            body.append(f"C{k} {a} {b} {v}f")
        else:
            if a in supplies and b in supplies and a.split("__")[0] != b.split("__")[0]:
                continue            # no resistor between VDD and VSS
            body.append(f"R{k} {a} {b} {rnd.uniform(1, 500):.3f}")
    return body


def _farad(text: str) -> float:
    return float(text[:-1]) * 1e-15 if text.endswith("f") else float(text)


def explain(body: list[str], text: str) -> dict[str, int]:
    """Reads the reducer's output against its input; an AssertionError names the first line
    that the stated reductions do not explain. Returns the count of each case."""
    out = {ln.split()[0]: ln.split() for ln in lines(text)[1:-1]}

    def port(node: str) -> str:
        net = node.split("__")[0].upper()
        return net if net in ("VDD", "VSS") else node

    def take(name: str, want: list[str], why: str) -> None:
        assert out.pop(name, None) == want, f"{name}: {why}"

    n = dict(devices=0, capacitors_gf=0, resistors=0, grounded=0, dropped=0, removed=0)
    wanted: dict[tuple[str, str], list] = {}      # pair: [first name, node, node, farad, GF's]

    def want_cap(name: str, a: str, b: str, farad: float, gf: bool = False) -> None:
        pair = (a, b) if a <= b else (b, a)
        if pair not in wanted:
            wanted[pair] = [name, a, b, 0.0, False]
        wanted[pair][3] += farad
        wanted[pair][4] |= gf

    for ln in body:
        t = ln.split()
        name = t[0]
        if name.startswith("X"):
            k = next((i for i, f in enumerate(t) if "=" in f), len(t)) - 1   # the model's field
            take(name, [name] + [port(x) for x in t[1:k]] + t[k:],
                 "every device is kept, only its supply pieces renamed to the port")
            n["devices"] += 1
            continue
        a, b = port(t[1]), port(t[2])
        supply_a, supply_b = a in ("VDD", "VSS"), b in ("VDD", "VSS")
        if name.startswith("R"):
            if supply_a and supply_b and a == b:
                assert name not in out, f"{name}: a resistor inside one supply is to go"
                n["removed"] += 1
            else:
                take(name, [name, a, b, t[3]], "a signal net's resistor is kept")
                n["resistors"] += 1
            continue
        farad = _farad(t[3])
        if a == b:
            n["dropped"] += 1                     # a capacitor inside one merged supply goes
        elif "GF" in (t[1].split("__")[0].upper(), t[2].split("__")[0].upper()):
            want_cap(name, a, b, farad, gf=True)
            n["capacitors_gf"] += 1
        elif not supply_a and not supply_b and farad < 0.3e-15:
            want_cap(f"{name}_a", a, "VSS", farad)
            want_cap(f"{name}_b", b, "VSS", farad)
            n["grounded"] += 1
        else:
            want_cap(name, a, b, farad)
    for name, a, b, farad, gf in wanted.values():
        got = out.pop(name, None)
        why = "GF's capacitors are kept whole" if gf else "one capacitor per pair, values summed"
        assert got is not None and got[1:3] == [a, b] and float(got[3]) == pytest.approx(farad, rel=1e-7, abs=0), \
            f"{name}: {why}"
    assert out == {}, f"lines the input does not explain: {sorted(out)[:5]}"
    return n


def test_reducer_changes_only_what_it_states(tmp_path):
    body = _netlist()
    p = write(tmp_path, body, ".subckt cotmatch8 VDD VSS VDDI A1 OUT GF")
    text, s = rd.reduce_text(p, "cotmatch8")
    n = explain(body, text)
    assert min(n.values()) >= 3, n          # the draw holds every case a few times
    assert (s.grounded, s.resistors_removed) == (n["grounded"], n["removed"])


def _plant(ls: list[str], how: str) -> list[str]:
    if how == "gf_cap_changed":
        return [ln.replace("2.5e-15", "2.4e-15") if ln.startswith("CGFC ") else ln for ln in ls]
    if how == "device_left_out":
        first = next(i for i, ln in enumerate(ls) if ln.startswith("X"))
        return ls[:first] + ls[first + 1:]
    return ls[:-2] + ["C999 A1 OUT 1f"] + ls[-2:]          # a line added


@pytest.mark.parametrize("how,says", [("gf_cap_changed", "GF's"),
                                      ("device_left_out", "every device"),
                                      ("line_added", "does not explain")])
def test_the_reading_fails_on_a_changed_output(tmp_path, how, says):
    """A GF capacitor changed, a device left out, a line added: each fails the reading."""
    body = _netlist() + ["CGFC GF NOUT__nx 2.5f"]
    p = write(tmp_path, body, ".subckt cotmatch8 VDD VSS VDDI A1 OUT GF")
    text, _ = rd.reduce_text(p, "cotmatch8")
    with pytest.raises(AssertionError, match=says):
        explain(body, "\n".join(_plant(text.split("\n"), how)))
