"""Own ring-presence check: every MOS gate and every rppd body of a GDS lies in a closed guard
ring of its kind.

    python -m cotmatchgen.checks.rings [GDS ...]

With no argument it reads build/gds/NAME.gds (from the current folder) for every cell that
cotmatchgen.catalog.listed() names. It prints one line per MOS gate and per rppd body, one
line for a cell with neither, and a verdict line that counts both; the exit code is 1 on any
failure, 2 on a bad argument.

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
- An rppd body is one polygon of the merged PolyRes (the poly resistor marker). Rppd draws
  PolyRes over each segment and each bend and nowhere else, so one resistor, bent or not, is
  one polygon. It is an rppd when pSD and SalBlock cover all of it and no nSD touches it: the
  kit's KLayout LVS rule deck (resistor derivations) tells rppd from rhigh (nSD as well) and
  rsil (neither pSD nor SalBlock) by these layers. HeatRes, EXTBlock and the GatPoly heads are
  not read. A PolyRes body that is not an rppd fails (this check has no ring rule for it), and
  so does an rppd body with NWell over any part of it.
- An rppd body needs a contacted p+ substrate ring (its body terminal's tie: BN on VSS, see
  the Rppd primitive) whose hole holds the whole body, with BODY_NEAR_MAX_UM and
  HOLE_SIDE_MAX_UM met. A ring with pSD taken off part of its Activ is of mixed kind and fails.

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

The rppd body holds no Activ, so LU.a/LU.b do not bind it; its ring is the tie of the
substrate under it. Two figures are checked:
- BODY_NEAR_MAX_UM = 3.0 um: the least distance from the body to the ring's inner edge. Rppd
  draws its ring RING_CLEAR outside the drawn box of the resistor (GatPoly, PolyRes, Metal1,
  pSD, SalBlock), so a body lies RING_CLEAR plus SalBlock's 0.2 um from the ring's long sides
  and beyond a bend (0.700 um), RING_CLEAR plus the GatPoly head (0.43 um) and the pSD beyond
  it (0.18 um) from a head end (1.110 um). The least distance was 0.700 um on each of the three
  listed rppd bodies (rppd_w0p5_l10_b0_ring, rppd_w0p5_l20_b1_ring and the one in
  mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring) when the body check was added. 3 um is the
  gates' bound, six times RING_CLEAR: it asks for a ring drawn for the resistor, not a ring
  around a distant block.
- HOLE_SIDE_MAX_UM, the same 40 um: by the argument above it keeps every point of the body
  within 20 um of the ring. The listed rppd holes' shorter sides are 1.900, 2.580 and 2.580 um
  (the mirror's hole is 113.710 um long; its shorter side counts).
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech
from .gdsfile import listed_gds, read_gds

NEAR_MAX_UM = 3.0
BODY_NEAR_MAX_UM = 3.0
HOLE_SIDE_MAX_UM = 40.0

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


def _count(n: int, one: str, many: str) -> str:
    return f"{n} {one if n == 1 else many}"


def _um(v: float, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def _ring_line(where: str, poly: kdb.Polygon, noun: str, need: str, near_max_um: float,
               rings: list[Ring], open_: list[Ring], dbu: float) -> tuple[str, bool]:
    """The verdict on one gate or body (`noun`): in the hole of a closed, contacted ring of
    kind `need`, within near_max_um of its inner edge and HOLE_SIDE_MAX_UM on the hole."""
    bb = poly.bbox()
    pr = kdb.Region(poly)
    around = []  # (ring, hole) whose hole holds the whole polygon
    for r in rings:
        for h in r.holes:
            if (pr - kdb.Region(h)).is_empty():
                around.append((r, h))
    near_max = near_max_um / dbu
    side_max = HOLE_SIDE_MAX_UM / dbu
    good = [(r, h, _distance(poly, h)) for r, h in around if r.kind == need and r.contacts > 0]
    good.sort(key=lambda x: x[2])
    for r, h, d in good:
        side = min(h.bbox().width(), h.bbox().height())
        if d <= near_max + 1e-9 and side <= side_max + 1e-9:
            return (f"{where}: closed {RING_NAME[need]}, {_um(d, dbu)} um to its inner edge "
                    f"(limit {near_max_um:.3f} um), hole's shorter side {_um(side, dbu)} um "
                    f"(limit {HOLE_SIDE_MAX_UM:.3f} um), {r.contacts} contacts"), True
    if good:
        r, h, d = good[0]
        side = min(h.bbox().width(), h.bbox().height())
        if d > near_max + 1e-9:
            why = (f"too far: the nearest closed {RING_NAME[need]} has its inner edge "
                   f"{_um(d, dbu)} um from the {noun} (limit {near_max_um:.3f} um)")
        else:
            why = (f"hole too wide: the {RING_NAME[need]} around it has a hole whose shorter "
                   f"side is {_um(side, dbu)} um (limit {HOLE_SIDE_MAX_UM:.3f} um"
                   + (", LU.a/LU.b)" if noun == "gate" else ")"))
        return f"{where}: {why}", False
    if any(r.kind == need for r, _ in around):
        why = f"not contacted: the closed {RING_NAME[need]} around it has no Cont under Metal1"
    elif any(r.kind in RING_NAME for r, _ in around):
        wrong = RING_NAME["n" if need == "p" else "p"]
        why = f"wrong kind: {_a(wrong)} encloses it, {_a(RING_NAME[need])} is needed"
    elif around:
        why = ("wrong kind: the ring around it is neither all p+ (pSD, outside NWell) nor all "
               f"n+ (no pSD, in NWell) but of mixed kind; {_a(RING_NAME[need])} is needed")
    elif any(r.kind == need and bb.inside(r.poly.bbox()) for r in open_):
        why = (f"open ring: {RING_NAME[need][:2]} Activ runs around it but has no hole that "
               f"holds the {noun} (a gap in the ring)")
    else:
        why = f"missing: no {RING_NAME[need]} around it"
    return f"{where}: {why}", False


def _gate_line(cell: str, gate: kdb.Polygon, mos: str, ox: str, rings: list[Ring],
               open_: list[Ring], dbu: float) -> tuple[str, bool]:
    bb = gate.bbox()
    c = bb.center()
    where = (f"{cell}: {mos} gate at ({_um(c.x, dbu)}, {_um(c.y, dbu)}) um "
             f"({_um(bb.width(), dbu)} x {_um(bb.height(), dbu)} um, {ox})")
    return _ring_line(where, gate, "gate", NEEDS[mos], NEAR_MAX_UM, rings, open_, dbu)


def _body_line(cell: str, body: kdb.Polygon, reg: dict[str, kdb.Region], rings: list[Ring],
               open_: list[Ring], dbu: float) -> tuple[str, bool]:
    """The verdict on one PolyRes body: an rppd off NWell, in its p+ substrate ring."""
    bb = body.bbox()
    c = bb.center()
    at = (f"({_um(c.x, dbu)}, {_um(c.y, dbu)}) um "
          f"({_um(bb.width(), dbu)} x {_um(bb.height(), dbu)} um)")
    br = kdb.Region(body)
    not_rppd = [f"{n} does not cover all of it" for n in ("pSD", "SalBlock")
                if not (br - reg[n]).is_empty()]
    if not (br & reg["nSD"]).is_empty():
        not_rppd.append("nSD over it")
    if not_rppd:
        return (f"{cell}: PolyRes body at {at} is not an rppd ({'; '.join(not_rppd)}): "
                "no ring rule for it in this check"), False
    if not (br & reg["NWell"]).is_empty():
        return (f"{cell}: rppd body at {at} lies in NWell, partly or wholly: this check knows "
                "the rppd on the p substrate, tied by a p+ substrate ring"), False
    return _ring_line(f"{cell}: rppd body at {at}", body, "body", "p", BODY_NEAR_MAX_UM,
                      rings, open_, dbu)


def _check(path: Path) -> tuple[list[str], list[str]]:
    """Report lines and problems (each problem also a report line, after FAIL)."""
    lines: list[str] = []
    problems: list[str] = []

    def fail(msg: str) -> tuple[list[str], list[str]]:
        problems.append(msg)
        lines.append(f"FAIL {msg}")
        return lines, problems

    ly, tops, why = read_gds(Path(path))
    if ly is None:
        return fail(why)
    dbu = ly.dbu
    for top in tops:
        if top.bbox().empty():
            fail(f"{path}: top cell {top.name} holds no shapes")
            continue
        reg = {n: _region(ly, top, n) for n in
               ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "ThickGateOx",
                "PolyRes", "SalBlock", "nSD")}
        gates = (reg["GatPoly"] & reg["Activ"]).merged()
        bodies = reg["PolyRes"].merged()
        if gates.is_empty() and bodies.is_empty():
            lines.append(f"PASS {top.name}: no MOS gate (no GatPoly over Activ) and no rppd body "
                         "(no PolyRes): no ring needed")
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
        for body in sorted(bodies.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            line, ok = _body_line(top.name, body, reg, rings, open_, dbu)
            if ok:
                lines.append(f"PASS {line}")
            else:
                fail(line)
    return lines, problems


def check_gds(path: str | Path) -> list[str]:
    """Problems found in one GDS (empty when every gate and rppd body has its ring)."""
    return _check(Path(path))[1]



def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if any(a.startswith("-") for a in args):
        print("usage: python -m cotmatchgen.checks.rings [GDS ...] (default: build/gds/NAME.gds "
              "of every listed cell)", file=sys.stderr)
        return 2
    paths = [Path(a) for a in args] or listed_gds()
    print(f"rings: {len(paths)} GDS; each MOS gate in a closed, contacted ring of its kind, "
          f"at most {NEAR_MAX_UM:.3f} um from the gate to the ring's inner edge; each rppd "
          f"body in a closed, contacted p+ substrate ring, at most {BODY_NEAR_MAX_UM:.3f} um "
          f"from the body; the hole's shorter side at most {HOLE_SIDE_MAX_UM:.3f} um")
    if not paths:
        print("rings: FAIL: no GDS to check (no listed cell)")
        return 1
    bad = 0
    gates = 0
    bodies = 0
    for p in paths:
        try:
            lines, problems = _check(p)
        except Exception as e:  # a crash is a failure, never a pass
            lines, problems = [f"FAIL {p}: the check crashed: {type(e).__name__}: {e}"], [str(e)]
        for ln in lines:
            print(ln)
        gates += sum(1 for ln in lines if " gate at " in ln)
        bodies += sum(1 for ln in lines if " rppd body at " in ln)
        bad += len(problems)
    if bad:
        print(f"rings: FAIL: {bad} problem{'' if bad == 1 else 's'} in {len(paths)} GDS "
              f"({_count(gates, 'MOS gate', 'MOS gates')}, "
              f"{_count(bodies, 'rppd body', 'rppd bodies')} seen)")
        return 1
    print(f"rings: PASS: {len(paths)} GDS, {_count(gates, 'MOS gate', 'MOS gates')}, "
          f"{_count(bodies, 'rppd body', 'rppd bodies')}, each in its ring")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
