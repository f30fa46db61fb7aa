"""latchcap (cotmatchgen/benches/latchcap.py): side A's nets of the latch against side B's, read
from a small flat netlist written here in Magic's form. The MOS part is read through gfcap
from the kit's model files ($PDK_ROOT)."""

from __future__ import annotations

import pytest

from cotmatchgen.benches import latchcap

BASE = """* latch-like cell, extracted form
.subckt lat VDD VSS INP INN STROBE Q QB
X0 XA__t1 INP__t0 TAIL VDD sg13_hv_pmos w=2u l=1u pre_layout=0
X1 XB__t1 INN__t0 TAIL VDD sg13_hv_pmos w=2u l=1u pre_layout=0
X2 YA XA__t1 VSS VSS sg13_hv_nmos w=0.5u l=1u pre_layout=0
X3 YB XB__t1 VSS VSS sg13_hv_nmos w=0.5u l=1u pre_layout=0
X4 QB YA VSS VSS sg13_hv_nmos w=0.5u l=0.6u pre_layout=0
X5 Q YB VSS VSS sg13_hv_nmos w=0.5u l=0.6u pre_layout=0
Rw0 XA XA__t1 10
Rw1 XB XB__t1 10
Rw2 INP INP__t0 10
Rw3 INN INN__t0 10
Cw0 XA VDD 1.0f
Cw1 XB VDD 1.0f
Cw2 XA XB 0.5f
Cw3 XA YA 0.2f
Cw4 XB YB 0.2f
Cw5 YA VSS 0.3f
Cw6 YB VSS 0.3f
Cw7 QB VSS 0.4f
Cw8 Q VSS 0.4f
Cw9 INP TAIL 0.6f
Cw10 INN TAIL 0.6f
Cw11 XA__t1 INP 0.1f
Cw12 XB__t1 INN 0.1f
.ends lat
"""


def write(tmp_path, text: str):
    p = tmp_path / "lat.spice"
    p.write_text(text)
    return p


def test_balanced_cell_reads_equal_and_passes_at_zero(tmp_path):
    c = latchcap.read(write(tmp_path, BASE))
    assert c.top == "lat"
    xa = c.pairs[0]
    assert (xa.a.net, xa.b.net) == ("XA", "XB")
    assert xa.a.wire_ff == pytest.approx(1.0 + 0.5 + 0.2 + 0.1)
    assert xa.wire_diff_ff == pytest.approx(0.0)
    # XB's capacitance to YB and to INN is listed under their mirror images YA and INP
    assert xa.b.to_ff == pytest.approx({"VDD": 1.0, "XB": 0.5, "YA": 0.2, "INP": 0.1})
    assert xa.a.to_ff == xa.b.to_ff
    assert latchcap.check(c, 0.0) == []
    # the input pair's gates: W (L + 2 lov) Cox of one 2/1 um PMOS, the same on each side
    inp = c.pairs[3]
    assert inp.a.gate_ff == pytest.approx(inp.b.gate_ff) and 5 < inp.a.gate_ff < 25


@pytest.mark.parametrize("net", ["XA", "XB"])
def test_just_past_the_limit_fails_on_either_side(tmp_path, net):
    text = BASE.replace(f"Cw{0 if net == 'XA' else 1} {net} VDD 1.0f",
                        f"Cw{0 if net == 'XA' else 1} {net} VDD 1.101f")
    c = latchcap.read(write(tmp_path, text))
    k, v = c.pairs[0].worst()
    assert k in ("wire", "VDD")
    assert v == pytest.approx(0.101 if net == "XB" else -0.101)
    assert latchcap.check(c, 0.102) == []
    bad = latchcap.check(c, 0.1)
    assert len(bad) == 1 and bad[0].startswith("XA/XB")


def test_worst_term_is_the_larger_in_either_order(tmp_path):
    # XB +0.3 fF to VDD and -0.2 fF to YB: the worst term is VDD, the total +0.1
    text = BASE.replace("Cw1 XB VDD 1.0f", "Cw1 XB VDD 1.3f").replace("Cw4 XB YB 0.2f",
                                                                     "Cw4 XB YB 0.0001f")
    p = latchcap.read(write(tmp_path, text)).pairs[0]
    assert p.worst()[0] == "VDD" and p.worst()[1] == pytest.approx(0.3)
    # the same differences on side A: the signs turn, the term stays
    text = BASE.replace("Cw0 XA VDD 1.0f", "Cw0 XA VDD 1.3f").replace("Cw3 XA YA 0.2f",
                                                                     "Cw3 XA YA 0.0001f")
    p = latchcap.read(write(tmp_path, text)).pairs[0]
    assert p.worst()[0] == "VDD" and p.worst()[1] == pytest.approx(-0.3)


def test_missing_garbled_and_bad_limit(tmp_path):
    with pytest.raises(FileNotFoundError):
        latchcap.read(tmp_path / "none.spice")
    with pytest.raises(ValueError):
        latchcap.read(write(tmp_path, BASE.replace("Cw5 YA VSS 0.3f", "Cw5 YA VSS thin")))
    with pytest.raises(ValueError, match="YB"):
        latchcap.read(write(tmp_path, BASE.replace("YB", "YC")))
    two = BASE + BASE.replace(".subckt lat", ".subckt lat2").replace(".ends lat", ".ends lat2")
    with pytest.raises(ValueError, match="subcircuits"):
        latchcap.read(write(tmp_path, two))
    c = latchcap.read(write(tmp_path, BASE))
    for bad in (-0.1, float("nan")):
        with pytest.raises(ValueError, match="max_diff_ff"):
            latchcap.check(c, bad)
    assert latchcap.main([str(tmp_path / "none.spice")]) == 2
    assert latchcap.main([str(write(tmp_path, BASE)), "--max-diff-ff", "0"]) == 0
