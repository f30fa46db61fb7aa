"""Own cut-size check: every Cont is a 0.16 um square or a ContBar, every Vmim a 0.42 um square.

    python -m cotmatchgen check cuts [GDS ...]

With no argument it reads build/gds/NAME.gds (from the current folder) for every cell that
cotmatchgen.catalog.listed() names. It prints one line per bad cut, one line per top cell
whose cuts all pass, and a verdict line; the exit code is 1 on any failure, 2 on a bad
argument.

Rule values (SG13G2 Layout Rules, Rev. 0.4; the same values appear in the kit's KLayout DRC
documentation, main-rules and extra-rules tables):
- Cnt.a, Section 5.14: min. and max. Cont width 0.16 um. Section 5.14 covers square Cont
  only; Section 5.15 calls any Cont shape that is not a square a ContBar. ContBar has no
  layer of its own (the Layer Table, Section 2, lists none): it is drawn on Cont (6/0).
- CntB.a, Section 5.15: min. and max. ContBar width 0.16 um.
- CntB.a1, Section 5.15: min. ContBar length 0.34 um. The section gives no max. length.
- TV1.a, Section 5.21: min. and max. TopVia1 width 0.42 um. Section 6.11 lets Vmim stand for
  TopVia1 within a MIM, so the check holds every Vmim (129/0) to TV1.a.

Why the kit's deck lets these through: its Cnt.a reads the square Cont only; its CntB.a and
CntB.a1 read a Cont as a ContBar only when its area exceeds 0.16 x 0.16 um2, so a small
non-square Cont meets neither; its TV1.a reads TopVia1 (125/0) only.

What it reads (klayout.db, each top cell flattened; layers from tech.LAYERS): the Cont and
the Vmim shapes, each layer merged, so that touching or overlapping cuts are measured as the
one cut that the mask carries. Two abutting 0.16 um squares thus read as a 0.32 x 0.16 um
ContBar and fail CntB.a1. The kit's deck works on merged shapes too: run on such a pair and on
two 0.16 um squares that overlap, shifted 0.05 um in x (every table but density, extra rules
on), it flagged each under CntB.a1 and neither under Cnt.b. A cut passes when it is a
rectangle and:
- a Cont: 0.16 x 0.16 um (Cnt.a), or 0.16 um on its short side (CntB.a) and at least
  0.34 um on its long side (CntB.a1), in either orientation;
- a Vmim: 0.42 x 0.42 um (TV1.a).
A cut that is not a rectangle (an L, a hole, a slanted edge) fails. The check makes no
exception for the Schottky diode of Section 6.7, where CntB.a does not apply, and it does not
check that a Vmim lies within a MIM.
"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from .. import tech
from .gdsfile import listed_gds, read_gds

CNT_A_UM = 0.16     # Cnt.a: Cont width, min. and max.
CNTB_A_UM = 0.16    # CntB.a: ContBar width, min. and max.
CNTB_A1_UM = 0.34   # CntB.a1: ContBar length, min.
TV1_A_UM = 0.42     # TV1.a: TopVia1 width, min. and max., held for Vmim


def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def _dbu(um: float, dbu: float) -> int:
    return round(um / dbu)


def _region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    num, dt = tech.LAYERS[name]
    li = ly.find_layer(num, dt)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _cont(w: int, h: int, dbu: float) -> tuple[str, str]:
    """Kind ("Cont", "ContBar" or "") of a rectangular Cont of w x h dbu, and why it fails."""
    sq, bw, bl = _dbu(CNT_A_UM, dbu), _dbu(CNTB_A_UM, dbu), _dbu(CNTB_A1_UM, dbu)
    if w == h:
        if w == sq:
            return "Cont", ""
        return "", (f"a square, not {CNT_A_UM:.3f} um wide "
                    f"(Cnt.a: {CNT_A_UM:.3f} x {CNT_A_UM:.3f} um)")
    short, long_ = min(w, h), max(w, h)
    why = []
    if short != bw:
        why.append(f"{_um(short, dbu)} um wide (CntB.a: {CNTB_A_UM:.3f} um)")
    if long_ < bl:
        why.append(f"{_um(long_, dbu)} um long (CntB.a1: at least {CNTB_A1_UM:.3f} um)")
    if why:
        return "", "not a square, so a ContBar: " + " and ".join(why)
    return "ContBar", ""


def _check(path: Path) -> tuple[list[str], list[str], dict[str, int]]:
    """Report lines, problems (each problem also a report line, after FAIL) and the number of
    cuts read, by kind."""
    lines: list[str] = []
    problems: list[str] = []
    seen = {"Cont": 0, "ContBar": 0, "Vmim": 0, "bad": 0}

    def fail(msg: str) -> tuple[list[str], list[str], dict[str, int]]:
        problems.append(msg)
        lines.append(f"FAIL {msg}")
        return lines, problems, seen

    ly, tops, why = read_gds(Path(path))
    if ly is None:
        return fail(why)
    dbu = ly.dbu
    vmim = _dbu(TV1_A_UM, dbu)
    for top in tops:
        if top.bbox().empty():
            fail(f"{path}: top cell {top.name} holds no shapes")
            continue
        count = {"Cont": 0, "ContBar": 0, "Vmim": 0}
        bars: set[tuple[int, int]] = set()
        bad = 0
        for layer in ("Cont", "Vmim"):
            cuts = sorted(_region(ly, top, layer).each(),
                          key=lambda p: (p.bbox().left, p.bbox().bottom))
            for poly in cuts:
                bb = poly.bbox()
                w, h = bb.width(), bb.height()
                c = bb.center()
                where = (f"{top.name}: {layer} at ({_um(c.x, dbu)}, {_um(c.y, dbu)}) um, "
                         f"{_um(w, dbu)} x {_um(h, dbu)} um")
                if not poly.is_box():
                    nh = poly.holes()
                    holes = f", {nh} hole{'' if nh == 1 else 's'}" if nh else ""
                    why = (f"not a rectangle ({poly.num_points()} corners{holes}; "
                           "size given is its bounding box)")
                elif layer == "Vmim":
                    kind = "Vmim" if w == h == vmim else ""
                    why = "" if kind else f"not {TV1_A_UM:.3f} x {TV1_A_UM:.3f} um (TV1.a)"
                else:
                    kind, why = _cont(w, h, dbu)
                if why:
                    bad += 1
                    fail(f"{where}: {why}")
                    continue
                count[kind] += 1
                if kind == "ContBar":
                    bars.add((min(w, h), max(w, h)))
        for k, n in count.items():
            seen[k] += n
        seen["bad"] += bad
        if bad:
            continue
        if not any(count.values()):
            lines.append(f"PASS {top.name}: no Cont and no Vmim: no cut to check")
            continue
        sizes = ", ".join(f"{_um(a, dbu)} x {_um(b, dbu)} um" for a, b in sorted(bars))
        lines.append(f"PASS {top.name}: {count['Cont']} Cont, {count['ContBar']} ContBar"
                     f"{' (' + sizes + ')' if bars else ''}, {count['Vmim']} Vmim")
    return lines, problems, seen


def check_gds(path: str | Path) -> list[str]:
    """Problems found in one GDS (empty when every cut has its size)."""
    return _check(Path(path))[1]



def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if any(a.startswith("-") for a in args):
        print("usage: python -m cotmatchgen check cuts [GDS ...] (default: build/gds/NAME.gds "
              "of every listed cell)", file=sys.stderr)
        return 2
    paths = [Path(a) for a in args] or listed_gds()
    print(f"cuts: {len(paths)} GDS; each Cont {CNT_A_UM:.3f} x {CNT_A_UM:.3f} um (Cnt.a) or a "
          f"ContBar {CNTB_A_UM:.3f} um wide (CntB.a) and at least {CNTB_A1_UM:.3f} um long "
          f"(CntB.a1), each Vmim {TV1_A_UM:.3f} x {TV1_A_UM:.3f} um (TV1.a), merged per top cell")
    if not paths:
        print("cuts: FAIL: no GDS to check (no listed cell)")
        return 1
    bad = 0
    total = {"Cont": 0, "ContBar": 0, "Vmim": 0, "bad": 0}
    for p in paths:
        try:
            lines, problems, seen = _check(p)
        except Exception as e:  # a crash is a failure, never a pass
            lines, problems = [f"FAIL {p}: the check crashed: {type(e).__name__}: {e}"], [str(e)]
            seen = {}
        for ln in lines:
            print(ln)
        for k, n in seen.items():
            total[k] += n
        bad += len(problems)
    cuts = sum(total.values())
    read = (f"{cuts} cuts: {total['Cont']} Cont, {total['ContBar']} ContBar, {total['Vmim']} Vmim"
            + (f", {total['bad']} of no allowed size" if total["bad"] else ""))
    if bad:
        print(f"cuts: FAIL: {bad} problem{'' if bad == 1 else 's'} in {len(paths)} GDS ({read})")
        return 1
    print(f"cuts: PASS: {len(paths)} GDS, {read}, each of its rule's size")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
