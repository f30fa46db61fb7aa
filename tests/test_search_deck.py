"""The generated search deck (cotmatchgen/benches/decks.py, committed as benches/search.sp) and
the waveform reader (cotmatchgen/benches/raw.py): the committed deck is the generated one,
holds no models or cell copies, runs every search, and writes what the post-processor reads;
the reader refuses garbled files."""

from __future__ import annotations

import struct

import pytest

from cotmatchgen.benches import decks, raw
from cotmatchgen.cells.detector import ports_for
from cotmatchgen.model import phases

from deck import BENCHES, Deck


def test_committed_deck_is_the_generated_one():
    assert (BENCHES / "search.sp").read_text() == decks.search_deck(8)


def test_deck_shape():
    d = Deck("search.sp")
    assert d.title().startswith("search bench")
    assert d.copies("cotmatch8") == []
    inst = d.instances("cotmatch8")
    assert len(inst) == 1 and inst[0][1:-1] == ports_for(8)
    ctl = d.control()
    assert "set num_threads=1" in ctl
    tran = [ln for ln in ctl if ln.startswith("tran ")]
    assert len(tran) == 1
    stop = float(tran[0].split()[2].rstrip("n"))
    assert stop == pytest.approx(phases.LEAD_IN_NS + len(phases.search_list(8)) * phases.search_ns())
    write = [ln for ln in ctl if ln.startswith("write ")]
    assert write == [f"write {decks.RAW} {' '.join(decks.SAVED)}"]
    # every source a control or an input of the cell, fed in multiples of {vdd}
    srcs = [c.split()[0] for c in d.cards() if c[0] == "V"]
    assert set(srcs) >= {f"V{n}" for n in ports_for(8) if n not in ("VDD", "VSS", "VDDI", "OUT")}


def write_raw(path, names, rows, *, plot="Transient Analysis", flags="real", npts=None, extra=b""):
    head = [f"Title: t", "Date: x", f"Plotname: {plot}", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if npts is None else npts}",
            "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data + extra)


def test_reader_reads_and_interpolates(tmp_path):
    f = tmp_path / "a.raw"
    write_raw(f, ["time", "v(a)"], [(0.0, 0.0), (1e-9, 1.0), (2e-9, 3.0)])
    tr = raw.read(f)
    assert tr.at("v(a)", 1.5e-9) == pytest.approx(2.0)
    assert tr.crossings("v(a)", 0.5, 0, 2e-9, True) == [pytest.approx(0.5e-9)]
    assert tr.crossings("v(a)", 0.5, 0, 2e-9, False) == []
    assert tr.extreme("v(a)", 0, 2e-9, True) == 3.0 and tr.extreme("v(a)", 0, 2e-9, False) == 0.0
    with pytest.raises(ValueError):
        tr.at("v(a)", 3e-9)
    with pytest.raises(ValueError):
        tr["v(b)"]


@pytest.mark.parametrize("kw,rows", [
    (dict(plot="DC transfer characteristic"), [(0.0, 0.0)]),
    (dict(flags="complex"), [(0.0, 0.0)]),
    (dict(npts=3), [(0.0, 0.0), (1e-9, 1.0)]),             # fewer rows than announced
    (dict(extra=b"\x00"), [(0.0, 0.0)]),                   # a stray byte
    (dict(), [(0.0, 0.0), (2e-9, 1.0), (1e-9, 1.0)]),      # time runs backwards
    (dict(), [(0.0, float("nan"))]),
])
def test_reader_refuses_garbled_files(tmp_path, kw, rows):
    f = tmp_path / "b.raw"
    write_raw(f, ["time", "v(a)"], rows, **kw)
    with pytest.raises(ValueError):
        raw.read(f)


def test_reader_refuses_missing_or_text_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")
    f = tmp_path / "c.raw"
    f.write_text("Title: t\nValues:\n 0 0\n")
    with pytest.raises(ValueError):
        raw.read(f)
    write_raw(f, ["v(a)", "time"], [(0.0, 0.0)])              # time not first
    with pytest.raises(ValueError):
        raw.read(f)
