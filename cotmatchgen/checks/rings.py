"""Own ring-presence check: every MOS gate of a GDS lies in a closed guard ring of its kind.

    python -m cotmatchgen.checks.rings [GDS ...]

With no argument it reads build/gds/NAME.gds (from the current folder) for every cell that
cotmatchgen.catalog.listed() names. It prints one line per MOS gate, one line for a cell
with no gate, and a verdict line; the exit code is 1 on any failure, 2 on a bad argument.

What it reads (klayout.db, each top cell flattened; layers from tech.LAYERS):
- A gate is one polygon of GatPoly AND Activ, inside ThickGateOx or not. A gate inside
  NWell is a PMOS and must lie under pSD; a gate outside NWell is an NMOS and must have no
  pSD over it. A gate partly in NWell, or with the wrong implant for its well, fails.
- A ring is one polygon of the merged Activ with a hole (klayout.db Polygon holes). It is a
  p+ substrate ring when pSD covers all of it and no part lies in NWell, an n+ n-well ring
  when no pSD touches it and NWell covers all of it. It is contacted when at least one Cont
  lies inside its Activ with Metal1 over that Cont.
- An NMOS needs a contacted p+ substrate ring, a PMOS a contacted n+ n-well ring, whose hole
  holds the whole gate, with both distance limits below met.

Distance limits. The kit's latch-up rules allow 20 um from any portion of the S/D Activ to
its tie: LU.a for P+Activ in NWell to an nSD-NWell tie (the extra-rules table of the kit's
KLayout DRC documentation), LU.b for N+Activ in PWell to a pSD-PWell tie (SG13G2 layout
rules, Section 7.2, as the main-rules table of that documentation lists it). Two figures are checked against them:
- NEAR_MAX_UM = 3.0 um: the least distance from the gate to the ring's inner edge. The
  project draws each ring RING_CLEAR (0.5 um, tech.py) outside the drawn box of the devices
  it holds (GuardRing.around), so a gate lies that 0.5 um plus the device's own S/D Activ,
  gate end cap or gate contact row from the nearest side: 0.680 to 1.020 um on the listed
  cells when this check was added. 3 um is six times RING_CLEAR and 15 % of the 20 um of
  LU.a/LU.b: it asks for a ring drawn for the device, not a ring around a distant block.
- HOLE_SIDE_MAX_UM = 40.0 um: the shorter side of the hole's bounding box. The device's
  Activ does not touch the ring's Activ (else the two merge into one polygon of mixed kind),
  so with its gate in the hole all its S/D Activ lies in the hole too. A vertical line
  through any point of the hole meets the hole's edge above and below the point, both
  inside the bounding box, so the nearer of the two lies within half the box's height;
  likewise half its width. 40 um thus keeps every point of the hole within the 20 um of
  LU.a/LU.b. The bound is on the safe side: a wider hole fails even where LU.a/LU.b may
  still hold.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech

NEAR_MAX_UM = 3.0
HOLE_SIDE_MAX_UM = 40.0
GDS_HEADER = b"\x00\x06\x00\x02"  # a GDSII stream opens with a 6-byte HEADER record

RING_NAME = {"p": "p+ substrate ring", "n": "n+ n-well ring"}
NEEDS = {"NMOS": "p", "PMOS": "n"}


@dataclass
class Ring:
    poly: kdb.Polygon     # the merged Activ polygon, holes included
    kind: str             # "p", "n" or "mixed"
    contacts: int         # Cont inside the Activ with Metal1 over it
    holes: list[kdb.Polygon]


def _region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    num, dt = tech.LAYERS[name]
    li = ly.find_layer(num, dt)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li))


def _kind(part: kdb.Region, psd: kdb.Region, nwell: kdb.Region) -> str:
    if (part - psd).is_empty() and (part & nwell).is_empty():
        return "p"
    if (part & psd).is_empty() and (part - nwell).is_empty():
        return "n"
    return "mixed"


def _seg_point(p: tuple[float, float], a: tuple[float, float], b: tuple[float, float]) -> float:
    ax, ay = a
    dx, dy = b[0] - ax, b[1] - ay
    n = dx * dx + dy * dy
    t = 0.0 if n == 0 else max(0.0, min(1.0, ((p[0] - ax) * dx + (p[1] - ay) * dy) / n))
    return math.hypot(p[0] - ax - t * dx, p[1] - ay - t * dy)


def _distance(inner: kdb.Polygon, outer: kdb.Polygon) -> float:
    """Least distance in dbu between the edges of a polygon and of a polygon around it (the
    edges do not cross, so the least distance has an end point of one edge on one side)."""
    best = math.inf
    ea = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in inner.each_edge()]
    eb = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in outer.each_edge()]
    for a1, a2 in ea:
        for b1, b2 in eb:
            best = min(best, _seg_point(a1, b1, b2), _seg_point(a2, b1, b2),
                       _seg_point(b1, a1, a2), _seg_point(b2, a1, a2))
    return best


def _rings(activ: kdb.Region, psd: kdb.Region, nwell: kdb.Region, cont: kdb.Region,
           m1: kdb.Region) -> tuple[list[Ring], list[Ring]]:
    """Closed rings (merged Activ with a hole) and open Activ shapes (no hole) of p+ or n+."""
    closed, open_ = [], []
    tied = cont.inside(m1)
    for poly in activ.merged().each():
        part = kdb.Region(poly)
        kind = _kind(part, psd, nwell)
        holes = [kdb.Polygon(list(poly.each_point_hole(i))) for i in range(poly.holes())]
        ring = Ring(poly, kind, tied.inside(part).count(), holes)
        (closed if holes else open_).append(ring)
    return closed, open_


def _a(name: str) -> str:
    return ("an " if name.startswith("n") else "a ") + name


def _um(v: float, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def _gate_line(cell: str, gate: kdb.Polygon, mos: str, ox: str, rings: list[Ring],
               open_: list[Ring], dbu: float) -> tuple[str, bool]:
    bb = gate.bbox()
    c = bb.center()
    where = (f"{cell}: {mos} gate at ({_um(c.x, dbu)}, {_um(c.y, dbu)}) um "
             f"({_um(bb.width(), dbu)} x {_um(bb.height(), dbu)} um, {ox})")
    need = NEEDS[mos]
    gr = kdb.Region(gate)
    around = []  # (ring, hole) whose hole holds the whole gate
    for r in rings:
        for h in r.holes:
            if (gr - kdb.Region(h)).is_empty():
                around.append((r, h))
    near_max = NEAR_MAX_UM / dbu
    side_max = HOLE_SIDE_MAX_UM / dbu
    good = [(r, h, _distance(gate, h)) for r, h in around if r.kind == need and r.contacts > 0]
    good.sort(key=lambda x: x[2])
    for r, h, d in good:
        side = min(h.bbox().width(), h.bbox().height())
        if d <= near_max + 1e-9 and side <= side_max + 1e-9:
            return (f"{where}: closed {RING_NAME[need]}, {_um(d, dbu)} um to its inner edge "
                    f"(limit {NEAR_MAX_UM:.3f} um), hole's shorter side {_um(side, dbu)} um "
                    f"(limit {HOLE_SIDE_MAX_UM:.3f} um), {r.contacts} contacts"), True
    if good:
        r, h, d = good[0]
        side = min(h.bbox().width(), h.bbox().height())
        if d > near_max + 1e-9:
            why = (f"too far: the nearest closed {RING_NAME[need]} has its inner edge "
                   f"{_um(d, dbu)} um from the gate (limit {NEAR_MAX_UM:.3f} um)")
        else:
            why = (f"hole too wide: the {RING_NAME[need]} around it has a hole whose shorter "
                   f"side is {_um(side, dbu)} um (limit {HOLE_SIDE_MAX_UM:.3f} um, LU.a/LU.b)")
        return f"{where}: {why}", False
    if any(r.kind == need for r, _ in around):
        why = f"not contacted: the closed {RING_NAME[need]} around it has no Cont under Metal1"
    elif any(r.kind in RING_NAME for r, _ in around):
        wrong = RING_NAME["n" if need == "p" else "p"]
        why = f"wrong kind: {_a(wrong)} encloses it, {_a(RING_NAME[need])} is needed"
    elif around:
        why = ("wrong kind: the ring around it is neither all p+ (pSD, outside NWell) nor all "
               f"n+ (no pSD, in NWell); {_a(RING_NAME[need])} is needed")
    elif any(r.kind == need and bb.inside(r.poly.bbox()) for r in open_):
        why = (f"open ring: {RING_NAME[need][:2]} Activ runs around it but has no hole that "
               "holds the gate (a gap in the ring)")
    else:
        why = f"missing: no {RING_NAME[need]} around it"
    return f"{where}: {why}", False


def _check(path: Path) -> tuple[list[str], list[str]]:
    """Report lines and problems (each problem also a report line, after FAIL)."""
    lines: list[str] = []
    problems: list[str] = []

    def fail(msg: str) -> tuple[list[str], list[str]]:
        problems.append(msg)
        lines.append(f"FAIL {msg}")
        return lines, problems

    path = Path(path)
    if not path.is_file():
        return fail(f"{path}: missing: no such file")
    with path.open("rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        return fail(f"{path}: cannot be read: not a GDSII stream (first bytes {head.hex() or 'none'})")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        return fail(f"{path}: cannot be read: {e}")
    tops = list(ly.top_cells())
    if not tops:
        return fail(f"{path}: no top cell")
    dbu = ly.dbu
    for top in tops:
        if top.bbox().empty():
            fail(f"{path}: top cell {top.name} holds no shapes")
            continue
        reg = {n: _region(ly, top, n) for n in
               ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "ThickGateOx")}
        gates = (reg["GatPoly"] & reg["Activ"]).merged()
        if gates.is_empty():
            lines.append(f"PASS {top.name}: no MOS gate (no GatPoly over Activ): no ring needed")
            continue
        rings, open_ = _rings(reg["Activ"], reg["pSD"], reg["NWell"], reg["Cont"], reg["Metal1"])
        for gate in sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            gr = kdb.Region(gate)
            ox = ("thick oxide" if (gr - reg["ThickGateOx"]).is_empty() else
                  "thin oxide" if (gr & reg["ThickGateOx"]).is_empty() else "partly thick oxide")
            if (gr - reg["NWell"]).is_empty():
                mos = "PMOS"
            elif (gr & reg["NWell"]).is_empty():
                mos = "NMOS"
            else:
                mos = ""
            c = gate.bbox().center()
            at = f"{top.name}: MOS gate at ({_um(c.x, dbu)}, {_um(c.y, dbu)}) um"
            if not mos:
                fail(f"{at} lies partly in NWell: neither NMOS nor PMOS")
                continue
            if mos == "PMOS" and not (gr - reg["pSD"]).is_empty():
                fail(f"{at} lies in NWell without pSD over all of it: not a PMOS (pSD, NWell) "
                     "and not an NMOS (no pSD, no NWell)")
                continue
            if mos == "NMOS" and not (gr & reg["pSD"]).is_empty():
                fail(f"{at} lies outside NWell with pSD over it: not an NMOS (no pSD, no NWell) "
                     "and not a PMOS (pSD, NWell)")
                continue
            line, ok = _gate_line(top.name, gate, mos, ox, rings, open_, dbu)
            if ok:
                lines.append(f"PASS {line}")
            else:
                fail(line)
    return lines, problems


def check_gds(path: str | Path) -> list[str]:
    """Problems found in one GDS (empty when every gate has its ring)."""
    return _check(Path(path))[1]


def listed_gds(folder: Path = Path("build/gds")) -> list[Path]:
    from ..catalog import listed
    return [folder / f"{p.name}.gds" for p in listed()]


def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if any(a.startswith("-") for a in args):
        print("usage: python -m cotmatchgen.checks.rings [GDS ...] (default: build/gds/NAME.gds "
              "of every listed cell)", file=sys.stderr)
        return 2
    paths = [Path(a) for a in args] or listed_gds()
    print(f"rings: {len(paths)} GDS; each MOS gate in a closed, contacted ring of its kind, "
          f"at most {NEAR_MAX_UM:.3f} um from the gate to the ring's inner edge, the hole's "
          f"shorter side at most {HOLE_SIDE_MAX_UM:.3f} um")
    if not paths:
        print("rings: FAIL: no GDS to check (no listed cell)")
        return 1
    bad = 0
    gates = 0
    for p in paths:
        try:
            lines, problems = _check(p)
        except Exception as e:  # a crash is a failure, never a pass
            lines, problems = [f"FAIL {p}: the check crashed: {type(e).__name__}: {e}"], [str(e)]
        for ln in lines:
            print(ln)
        gates += sum(1 for ln in lines if " gate at " in ln)
        bad += len(problems)
    if bad:
        print(f"rings: FAIL: {bad} problem{'' if bad == 1 else 's'} in {len(paths)} GDS "
              f"({gates} MOS gates seen)")
        return 1
    print(f"rings: PASS: {len(paths)} GDS, {gates} MOS gates, each in its ring")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
