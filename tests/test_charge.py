"""The charge bench (cotmatchgen/benches/charge.py): the held-on and conventional copies differ
from the netlist they are written from only in the moved gate terminals, on the hierarchical
schematic and on a flat, renumbered netlist with its clock nets in pieces; a netlist without the
nets or with a node that reaches more than the clock gates fails; the deck takes its stimulus and
settings from the timing table and the search bench; the post-processing picks the greatest
ratio, fails on a missing or garbled input, and a simulation that fails fails the bench. No
simulation of the cell runs here: signoff runs the bench (docs/charge.md)."""

from __future__ import annotations

import os
import stat
import struct
from pathlib import Path

import pytest

from cotmatchgen.benches import charge, ngrun, decks, gfcap, raw
from cotmatchgen.cells.detector import Detector, ports_for
from cotmatchgen.model import phases

TOP = "cotmatch8"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("sch") / "cells.spice"
    p.write_text(Detector().spice())
    return p


def elements(path: Path, top_renamed: str | None = None) -> dict[tuple[str, str], gfcap.Element]:
    """Every element of every subcircuit, keyed by (subcircuit, element); the renamed top
    subcircuit under its old name."""
    net = gfcap.parse(path)
    out = {}
    for key, sub in net.subckts.items():
        name = TOP if top_renamed and key == top_renamed.lower() else key
        for e in sub.elements:
            out[(name, e.name.upper())] = e
    return out


def differences(orig: Path, copy_text: str, new_top: str, tmp: Path) -> dict[tuple[str, str, int], tuple[str, str]]:
    """{(subcircuit, element, node index): (old node, new node)} over every element; asserts
    that subcircuits, ports, element names, models and parameters are all equal."""
    cp = tmp / "copy.spice"
    cp.write_text(copy_text)
    a, b = gfcap.parse(orig), gfcap.parse(cp)
    assert new_top.lower() in b.subckts and TOP not in b.subckts
    assert {k for k in a.subckts} == {TOP if k == new_top.lower() else k for k in b.subckts}
    assert a.subckts[TOP].ports == b.subckts[new_top.lower()].ports
    ea, eb = elements(orig), elements(cp, new_top)
    assert ea.keys() == eb.keys()
    out = {}
    for k, x in ea.items():
        y = eb[k]
        assert (x.kind, x.model, x.params, x.value, x.line) == (y.kind, y.model, y.params, y.value, y.line)
        assert len(x.nodes) == len(y.nodes)
        for i, (n, m) in enumerate(zip(x.nodes, y.nodes)):
            if n != m:
                out[(k[0], k[1], i)] = (n, m)
    # every line that is not an element or the top's .subckt/.ends line is the same text
    la, lb = orig.read_text().split("\n"), copy_text.split("\n")
    assert len(la) == len(lb)
    changed = [i + 1 for i, (x, y) in enumerate(zip(la, lb)) if x != y]
    lines = {e.line for e in ea.values()} | {a.subckts[TOP].line}
    ends = next(i + 1 for i in range(a.subckts[TOP].line, len(la)) if la[i].lower().startswith(".ends"))
    assert set(changed) <= lines | {ends}
    return out


# ---------------------------------------------------------------- the copies on the schematic
def test_held_on_copy_of_the_schematic_moves_only_the_clock_gates(schematic, tmp_path):
    c = charge.held_on(schematic, TOP)
    assert c.top == "cotmatch8_held"
    diff = differences(schematic, c.text, c.top, tmp_path)
    assert diff == {(TOP, "XCNCI", 6): ("CKG", "VDD"), (TOP, "XCNCI", 7): ("CKBG", "VSS")}
    assert [m.reaches for m in c.moves] == [("XCNCI/XMNCK/XM1.G",), ("XCNCI/XMPCKB/XM1.G",)]


def test_cnci_port_ck_drives_only_mnck_and_ckb_only_mpckb(schematic):
    net = gfcap.parse(schematic)
    ports, placed = gfcap.flatten(net, "cnci")
    for port, dev in (("CK", "XMNCK/XM1"), ("CKB", "XMPCKB/XM1")):
        on = [(p.name, i) for p in placed for i, n in enumerate(p.nets) if n == port]
        assert on == [(dev, 1)]


def test_conventional_copy_adds_only_the_ramp_stop_input(schematic, tmp_path):
    c = charge.conventional(schematic, TOP)
    diff = differences(schematic, c.text, c.top, tmp_path)
    assert diff == {(TOP, "XCNCI", 6): ("CKG", "VDD"), (TOP, "XCNCI", 7): ("CKBG", "VSS"),
                    (TOP, "XNORRAMP", 1): ("QD", "VSS")}
    assert c.moves[-1].reaches == ("XNORRAMP/XMNB.G", "XNORRAMP/XMPB.G")


# ---------------------------------------------------------------- a flat netlist in pieces
def flat_netlist(schematic: Path, out: Path) -> dict[str, str]:
    """The schematic flattened into one subcircuit as an extractor writes it: devices
    renumbered X0, X1, ... in reverse order, inner nets renamed, CKG, CKBG and QD split into
    pieces (NET and NET__1) joined by a wiring resistor, a wiring capacitor on each, and each
    device's gate on the piece NET__1. Returns {flat name: hierarchical name} of the devices."""
    net = gfcap.parse(schematic)
    ports, placed = gfcap.flatten(net, TOP)
    split = {"CKG", "CKBG", "QD"}

    def node(n: str, gate: bool) -> str:
        n = n.replace("/", "_")
        return f"{n}__1" if gate and n in split else n

    lines = [f".subckt {TOP} {' '.join(ports)}"]
    names = {}
    for k, p in enumerate(reversed(placed)):
        name = f"X{k}"
        names[name] = p.name
        prm = " ".join(f"{key}={v:.6g}" for key, v in p.params.items())
        nodes = [node(n, p.kind == "mos" and i == 1) for i, n in enumerate(p.nets)]
        if p.kind == "mos":
            lines.append(f"{name} {' '.join(nodes)} {p.model} {prm} pre_layout=0")
        elif p.kind in ("mim", "rppd"):
            lines.append(f"{name} {' '.join(nodes)} {p.model} {prm}")
    for n in sorted(split):
        lines += [f"R{n} {n} {n}__1 12.5", f"C{n} {n}__1 VSS 0.3f"]
    lines += [f".ends {TOP}", ""]
    out.write_text("\n".join(lines))
    return names


def test_held_on_copy_of_a_flat_netlist_in_pieces(schematic, tmp_path):
    flat = tmp_path / "flat.spice"
    names = flat_netlist(schematic, flat)
    c = charge.held_on(flat, TOP)
    diff = differences(flat, c.text, c.top, tmp_path)
    moved = {names[k[1]]: v for k, v in diff.items()}
    assert moved == {"XCNCI/XMNCK/XM1": ("CKG__1", "VDD"), "XCNCI/XMPCKB/XM1": ("CKBG__1", "VSS")}
    assert all(k[2] == 1 for k in diff)          # gate terminals only
    # the clock gate's own gates, which drive CKG and CKBG, stay
    gate = [k for k, v in names.items() if v.startswith(("XNORCK/", "XNANDCK/"))]
    assert gate and not any(k[1] in gate for k in diff)


def test_conventional_copy_of_a_flat_netlist(schematic, tmp_path):
    flat = tmp_path / "flat.spice"
    names = flat_netlist(schematic, flat)
    c = charge.conventional(flat, TOP)
    diff = differences(flat, c.text, c.top, tmp_path)
    moved = {names[k[1]]: v for k, v in diff.items()}
    assert moved == {"XCNCI/XMNCK/XM1": ("CKG__1", "VDD"), "XCNCI/XMPCKB/XM1": ("CKBG__1", "VSS"),
                     "XNORRAMP/XMNB": ("QD__1", "VSS"), "XNORRAMP/XMPB": ("QD__1", "VSS")}


def test_continuation_lines_are_moved_in_place(tmp_path):
    """A device line continued with '+' (with a comment line between) keeps its layout; only the
    node word changes."""
    text = "\n".join([
        f".subckt {TOP} {' '.join(ports_for(8))}",
        "XA NOUT GF PX VDD sg13_hv_pmos w=2u l=0.5u",
        "XB NOUT GF NX VSS sg13_hv_nmos w=1u l=0.6u",
        "XC PX ; the clock PMOS",
        "* a comment between",
        "+  CKBG VDDI VDD sg13_hv_pmos w=2u l=0.5u",
        "XD NX CKG VSS VSS sg13_hv_nmos",
        "+ w=1u l=0.6u",
        "XE CKBG CKG VSS VSS sg13_hv_nmos w=0.5u l=0.6u",
        "XF CKBG CKG VDD VDD sg13_hv_pmos w=0.5u l=0.5u",
        f".ends {TOP}", ""])
    p = tmp_path / "c.spice"
    p.write_text(text)
    c = charge.held_on(p, TOP)
    got = c.text.split("\n")
    assert got[3] == "XC PX ; the clock PMOS"
    assert got[5] == "+  VSS VDDI VDD sg13_hv_pmos w=2u l=0.5u"
    assert got[6] == "XD NX VDD VSS VSS sg13_hv_nmos"
    assert got[8:10] == text.split("\n")[8:10]
    assert got[0].startswith(".subckt cotmatch8_held ") and got[10] == ".ends cotmatch8_held"


def test_top_block_is_the_renamed_top_alone(schematic):
    c = charge.held_on(schematic, TOP)
    block = charge.top_block(c.text, c.top).split("\n")
    assert block[0].startswith(".subckt cotmatch8_held ") and block[-1] == ".ends cotmatch8_held"
    assert not any(ln.lower().startswith(".subckt") for ln in block[1:])
    with pytest.raises(ValueError):
        charge.top_block(c.text, TOP)


def test_clock_devices_held_on_already_move_nothing(schematic, tmp_path):
    """MNCK and MPCKb gated by VDD and VSS in the cell itself (the fault clocks_on): no move."""
    text = schematic.read_text()
    line = next(ln for ln in text.split("\n") if ln.startswith("XCNCI "))
    assert " CKG CKBG " in line
    p = tmp_path / "held.spice"
    p.write_text(text.replace(line, line.replace(" CKG CKBG ", " VDD VSS ")))
    c = charge.held_on(p, TOP)
    assert c.moves == ()
    assert differences(p, c.text, c.top, tmp_path) == {}


def test_clock_device_held_by_the_wrong_rail_fails(schematic, tmp_path):
    """MNCK's gate on VSS (off, not on) is not taken for a held-on device: MNCK not found."""
    text = schematic.read_text()
    line = next(ln for ln in text.split("\n") if ln.startswith("XCNCI "))
    p = tmp_path / "wrong.spice"
    p.write_text(text.replace(line, line.replace(" CKG CKBG ", " VSS VSS ")))
    with pytest.raises(ValueError, match="MNCK not found"):
        charge.held_on(p, TOP)


# ---------------------------------------------------------------- copies that must fail
def test_no_ckg_terminal_fails(schematic, tmp_path):
    p = tmp_path / "noclk.spice"
    p.write_text(schematic.read_text().replace(" CKG ", " CKX "))
    with pytest.raises(ValueError, match="CKG"):
        charge.held_on(p, TOP)


def test_no_nout_fails(schematic, tmp_path):
    p = tmp_path / "nonout.spice"
    p.write_text(schematic.read_text().replace(" NOUT ", " NQ "))
    with pytest.raises(ValueError, match="NOUT"):
        charge.held_on(p, TOP)


def test_a_node_that_reaches_more_than_the_clock_gate_fails(schematic, tmp_path):
    """A wiring capacitor on cnci's CK port: moving the instance's node would move it too."""
    text = schematic.read_text().replace(".ends cnci", "CX CK VSS 1f\n.ends cnci")
    p = tmp_path / "extra.spice"
    p.write_text(text)
    with pytest.raises(ValueError, match="cannot be moved alone"):
        charge.held_on(p, TOP)


def test_clock_device_of_the_wrong_polarity_fails(tmp_path):
    text = "\n".join([
        f".subckt {TOP} {' '.join(ports_for(8))}",
        "XA NOUT GF PX VDD sg13_hv_pmos w=2u l=0.5u",
        "XB NOUT GF NX VSS sg13_hv_nmos w=1u l=0.6u",
        "XC PX CKBG VDDI VDD sg13_hv_pmos w=2u l=0.5u",
        "XD NX CKG VSS VSS sg13_hv_pmos w=1u l=0.5u",
        f".ends {TOP}", ""])
    p = tmp_path / "pol.spice"
    p.write_text(text)
    with pytest.raises(ValueError, match="MNCK should be NMOS"):
        charge.held_on(p, TOP)


def test_garbled_or_missing_netlist_fails(tmp_path):
    p = tmp_path / "bad.spice"
    p.write_text(f".subckt {TOP} VDD\nQ1 a b c npn\n.ends\n")
    with pytest.raises(ValueError):
        charge.held_on(p, TOP)
    with pytest.raises(FileNotFoundError):
        charge.held_on(tmp_path / "none.spice", TOP)
    assert charge.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert charge.main(["--netlist", str(p), "--dir", str(tmp_path)]) == 1


# ---------------------------------------------------------------- the deck
def test_deck_takes_the_search_benchs_stimulus_and_settings():
    ss = charge.searches(8)
    assert [s.label for s in ss] == [f"up{k}" for k in range(9)]
    assert [s.dh for s in ss] == list(range(9))
    text = charge.deck([("clk", TOP), ("held", "cotmatch8_held")], ss, "header.spice",
                       ["cells.spice"], "x.raw", 8)
    lines = text.split("\n")
    assert lines[0].startswith("charge bench") and ".include header.spice" in lines
    for src in phases.sources(ss):
        assert src in lines
    assert "set num_threads=1" in lines and f"option {charge.OPTIONS}" in lines
    assert "maxord=2" in charge.OPTIONS and "trtol=10" in charge.OPTIONS
    assert f"tran 1n {charge.t_stop_ns(ss):g}n 0 {decks.TMAX_NS:g}n" in lines
    assert charge.t_stop_ns(ss) == pytest.approx(phases.LEAD_IN_NS + 9 * phases.search_ns())
    inst = [ln.split() for ln in lines if ln.startswith("X")]
    assert [i[-1] for i in inst] == [TOP, "cotmatch8_held"]
    nodes = {"VDD": "VDD_CLK", "VDDI": "VDDI_CLK", "OUT": "OUT_CLK"}
    assert inst[0][1:-1] == [nodes.get(n, n) for n in ports_for(8)]
    assert "VAMM_HELD VDD_HELD VDDI_HELD 0" in lines
    assert f"CLOAD_CLK OUT_CLK VSS {decks.LOAD_FF:g}f" in lines
    write = [ln for ln in lines if ln.startswith("write ")][0].split()
    assert "i(vamm_held)" in write and "i(vsup_clk)" in write


def test_window_is_phase_1_to_the_end_of_phase_6():
    p = phases.phase_starts()
    t0, t1 = charge.window_s(2)
    start = phases.LEAD_IN_NS + 2 * phases.search_ns()
    assert t0 == pytest.approx((start + p["autozero"]) * 1e-9)
    assert t1 == pytest.approx((start + p["end"]) * 1e-9)


# ---------------------------------------------------------------- post-processing
def write_raw(path: Path, names: list[str], rows: list[tuple[float, ...]]) -> None:
    head = ["Title: t", "Date: x", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def flat_current_raw(path: Path, label: str, i_vddi: float, i_vdd: float, vdd: float = 3.3,
                     drop: str | None = None) -> list[phases.Search]:
    """A run of the 9 searches with constant currents: VDDI draws i_vddi, the VDD pin i_vdd
    more (so VSUP carries -(i_vddi + i_vdd))."""
    ss = charge.searches(8)
    stop = charge.t_stop_ns(ss) * 1e-9
    lb = label.lower()
    names = ["time", f"i(vamm_{lb})", f"i(vsup_{lb})", f"v(vdd_{lb})"]
    vals = [i_vddi, -(i_vddi + i_vdd), vdd]
    if drop:
        k = names.index(drop)
        names.pop(k)
        vals.pop(k - 1)
    n = 2000
    write_raw(path, names, [(stop * j / n, *vals) for j in range(n + 1)])
    return ss


def test_constant_current_gives_i_times_the_window(tmp_path):
    """The hand calculation's form: Q = I x t over the window (805 ns with the present table)."""
    f = tmp_path / "a.raw"
    ss = flat_current_raw(f, "clk", 57.9e-6, 10e-6)
    got = charge.charges(raw.read(f), "clk", ss)
    t0, t1 = charge.window_s(0)
    assert len(got) == 9
    for c in got:
        assert c.q_vddi_pc == pytest.approx(57.9e-6 * (t1 - t0) * 1e12, rel=1e-9)
        assert c.e_pj == pytest.approx(3.3 * 67.9e-6 * (t1 - t0) * 1e12, rel=1e-9)


def test_integral_interpolates_the_window_ends(tmp_path):
    f = tmp_path / "r.raw"
    write_raw(f, ["time", "i(a)"], [(0.0, 0.0), (10e-9, 10.0)])   # i = t in ns
    tr = raw.read(f)
    assert charge.integrate(tr, "i(a)", 2e-9, 6e-9) == pytest.approx((36 - 4) / 2 * 1e-9)
    with pytest.raises(ValueError):
        charge.integrate(tr, "i(a)", 5e-9, 11e-9)


def sc(dh: int, q: float, e: float = 1.0) -> charge.SearchCharge:
    return charge.SearchCharge(f"up{dh}", dh, q, e)


def test_q_ratio_just_past_the_limit():
    clk = [sc(0, 3.0), sc(1, 6.0), sc(2, 6.001)]
    held = [sc(0, 30.0), sc(1, 20.0), sc(2, 10.0)]
    f = charge.figures(clk, held)
    assert f["q_ratio"] == pytest.approx(0.6001) and f["q_ratio"] > 0.6
    assert f["ratio_dh0"] == pytest.approx(0.1) and f["q_held_dh2_pc"] == 10.0


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_ratio_is_picked_in_both_orders(order):
    qs = [(0, 5.0, 40.0), (1, 9.0, 30.0), (2, 14.0, 28.0)][::order]
    clk = [sc(d, a) for d, a, _ in qs]
    held = [sc(d, b) for d, _, b in qs]
    conv = [sc(d, b * 0.9) for d, _, b in qs]
    ratio, dh = charge.greatest_ratio(clk, held)
    assert (ratio, dh) == (pytest.approx(0.5), 2)
    f = charge.figures(clk, held, conv)
    assert f["q_ratio"] == pytest.approx(0.5) and f["q_ratio_dh"] == 2
    assert f["q_ratio_conv"] == pytest.approx(0.5 / 0.9)


def test_searches_that_disagree_fail():
    with pytest.raises(ValueError):
        charge.greatest_ratio([sc(0, 1.0), sc(1, 1.0)], [sc(0, 2.0)])
    with pytest.raises(ValueError):
        charge.greatest_ratio([], [])


@pytest.mark.parametrize("case", ["missing_vector", "wrong_sign", "short", "garbled"])
def test_missing_or_garbled_waveform_fails(tmp_path, case):
    f = tmp_path / "b.raw"
    if case == "missing_vector":
        ss = flat_current_raw(f, "clk", 57.9e-6, 10e-6, drop="i(vamm_clk)")
    elif case == "wrong_sign":
        ss = flat_current_raw(f, "clk", -57.9e-6, 10e-6)
    elif case == "short":
        ss = charge.searches(8)
        write_raw(f, ["time", "i(vamm_clk)", "i(vsup_clk)", "v(vdd_clk)"],
                  [(0.0, 1e-6, -1e-6, 3.3), (2e-6, 1e-6, -1e-6, 3.3)])
    else:
        ss = flat_current_raw(f, "clk", 57.9e-6, 10e-6)
        f.write_bytes(f.read_bytes()[:-5])
    with pytest.raises(ValueError):
        charge.charges(raw.read(f), "clk", ss)


# ---------------------------------------------------------------- a failing simulation
def fake_ngspice(folder: Path, script: str) -> dict[str, str]:
    exe = folder / "ngspice"
    exe.write_text("#!/bin/sh\n" + script + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")


@pytest.mark.parametrize("script,why", [
    ("echo 'Error: unknown subckt'; exit 0", "Error"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-07'; exit 1", "Timestep too small"),
    ("exit 1", "exit code 1"),
    ("exit 0", "no such waveform"),
])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, script, why):
    env = fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", env["PATH"])
    d = tmp_path / "run.sp"
    d.write_text("t\n.end\n")
    with pytest.raises((RuntimeError, FileNotFoundError), match=why):
        ngrun.simulate(d, "run.raw", 1e-6)


def test_a_run_that_stops_short_fails(tmp_path, monkeypatch):
    f = tmp_path / "src.raw"
    write_raw(f, ["time", "i(vamm_clk)"], [(0.0, 1e-6), (0.5e-6, 1e-6)])
    env = fake_ngspice(tmp_path, f"cp {f} run.raw")
    monkeypatch.setenv("PATH", env["PATH"])
    d = tmp_path / "run.sp"
    d.write_text("t\n.end\n")
    with pytest.raises(RuntimeError, match="before"):
        ngrun.simulate(d, "run.raw", 1e-6)


def test_the_bench_exits_1_when_the_simulation_fails(schematic, tmp_path, monkeypatch, capsys):
    env = fake_ngspice(tmp_path, "echo 'Error: no models'; exit 1")
    monkeypatch.setenv("PATH", env["PATH"])
    (tmp_path / "header.spice").write_text("* none\n")
    rc = charge.main(["--netlist", str(schematic), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path), "--seed", ""])
    out = capsys.readouterr()
    assert rc == 1 and "q_ratio" not in out.out and "failed" in out.err


def test_one_run_is_refused_for_a_mismatch_sample(schematic, tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* none\n")
    rc = charge.main(["--netlist", str(schematic), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path), "--seed", "3", "--one-run"])
    assert rc == 1 and "mismatch" in capsys.readouterr().err
    # a sample writes no conventional copy
    assert (tmp_path / "held.spice").is_file() and not (tmp_path / "conv.spice").exists()


def test_the_conventional_copy_only_when_asked(schematic, tmp_path, capsys):
    """A corner run writes the conventional copy with --conventional only (no row judges it);
    --conventional on a mismatch sample is refused."""
    base = ["--netlist", str(schematic), "--dir", str(tmp_path), "--copies-only"]
    assert charge.main(base + ["--seed", ""]) == 0
    assert (tmp_path / "held.spice").is_file() and not (tmp_path / "conv.spice").exists()
    assert charge.main(base + ["--seed", "", "--conventional"]) == 0
    assert (tmp_path / "conv.spice").is_file()
    assert charge.main(base + ["--seed", "2", "--conventional"]) == 1
    assert "mismatch sample" in capsys.readouterr().err


def test_conventional_copy_refuses_two_cmos_gates_on_sw4b(schematic, tmp_path):
    # MNRST (a lone NMOS on SW4B, issue 17) is not a gate; a second NOR2 on SW4B is, and the
    # ramp stop is then not one gate: the copy fails
    text = schematic.read_text()
    line = next(ln for ln in text.split("\n") if ln.startswith("XNORRAMP "))
    twin = line.replace("XNORRAMP ", "XNORTWIN ", 1).replace(" RAMP ", " RAMPTWIN ", 1)
    p = tmp_path / "two_gates.spice"
    p.write_text(text.replace(line, line + "\n" + twin, 1))
    with pytest.raises(ValueError, match="2 CMOS channel groups"):
        charge.conventional(p, TOP)
