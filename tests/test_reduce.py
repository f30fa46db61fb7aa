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
    ls = lines(text)
    if grounded:
        assert f"C1_a A1 VSS {value}" in ls and f"C1_b OUT VSS {value}" in ls
        assert (s.grounded, s.kept_couplings) == (1, 0)
    else:
        assert f"C1 A1 OUT {value}" in ls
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
    ls = lines(text)
    assert "C1 gf__label0xt1 A1 0.01f" in ls
    assert "C2 A1 VDD 0.01f" in ls and "C3 OUT VSS 0.01f" in ls and "C4 OUT 0 0.01f" in ls
    assert s.grounded == 0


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
    assert out.is_file() and "C1_a A1 VSS 0.1f" in out.read_text()
    said = capsys.readouterr().out
    assert "couplings under 0.3 fF grounded: 1" in said and "4.0 ohm" in said
