"""charge_plot: the pictures of the charge bench's design notes, from the waveforms of one run.

    python3 -m cotmatchgen.views.charge_plot RUN_DIR [--out docs/img] [--title TEXT]

RUN_DIR is the folder of one corner run of the bench (signoff keeps it as
build/signoff/NAME/spec/charge/CORNER, holding charge_clk.raw and charge_held.raw). It writes
  charge_energy.png  energy per search from the VDD and VDDI pins against DH, clocked and held on
  charge_waves.png   V(GF), V(NOUT) and V(OUT) of the clocked cell against the time in the search,
                     one trace per DH = 0..8
and prints the charge out of VDDI per phase of each search of the clocked and the held-on cell
(the hand check of the design notes reads it).

matplotlib is not installed here and the project does not import it, so the pictures are drawn
by this module: lines into an RGB buffer, text from a 5 x 7 pixel font, written as PNG with zlib.
"""

from __future__ import annotations

import argparse
import struct
import sys
import zlib
from pathlib import Path

from ..benches import charge
from ..benches.raw import read
from ..model import phases

# 5 x 7 glyphs, one string of 7 rows of 5 pixels each ('#' on)
_FONT_ROWS = {
    " ": ".....|.....|.....|.....|.....|.....|.....",
    "0": ".###.|#...#|#..##|#.#.#|##..#|#...#|.###.",
    "1": "..#..|.##..|..#..|..#..|..#..|..#..|.###.",
    "2": ".###.|#...#|....#|...#.|..#..|.#...|#####",
    "3": "#####|...#.|..#..|...#.|....#|#...#|.###.",
    "4": "...#.|..##.|.#.#.|#..#.|#####|...#.|...#.",
    "5": "#####|#....|####.|....#|....#|#...#|.###.",
    "6": "..##.|.#...|#....|####.|#...#|#...#|.###.",
    "7": "#####|....#|...#.|..#..|.#...|.#...|.#...",
    "8": ".###.|#...#|#...#|.###.|#...#|#...#|.###.",
    "9": ".###.|#...#|#...#|.####|....#|...#.|.##..",
    "A": ".###.|#...#|#...#|#####|#...#|#...#|#...#",
    "B": "####.|#...#|#...#|####.|#...#|#...#|####.",
    "C": ".###.|#...#|#....|#....|#....|#...#|.###.",
    "D": "###..|#..#.|#...#|#...#|#...#|#..#.|###..",
    "E": "#####|#....|#....|####.|#....|#....|#####",
    "F": "#####|#....|#....|####.|#....|#....|#....",
    "G": ".###.|#...#|#....|#.###|#...#|#...#|.####",
    "H": "#...#|#...#|#...#|#####|#...#|#...#|#...#",
    "I": ".###.|..#..|..#..|..#..|..#..|..#..|.###.",
    "J": "..###|...#.|...#.|...#.|...#.|#..#.|.##..",
    "K": "#...#|#..#.|#.#..|##...|#.#..|#..#.|#...#",
    "L": "#....|#....|#....|#....|#....|#....|#####",
    "M": "#...#|##.##|#.#.#|#.#.#|#...#|#...#|#...#",
    "N": "#...#|#...#|##..#|#.#.#|#..##|#...#|#...#",
    "O": ".###.|#...#|#...#|#...#|#...#|#...#|.###.",
    "P": "####.|#...#|#...#|####.|#....|#....|#....",
    "Q": ".###.|#...#|#...#|#...#|#.#.#|#..#.|.##.#",
    "R": "####.|#...#|#...#|####.|#.#..|#..#.|#...#",
    "S": ".####|#....|#....|.###.|....#|....#|####.",
    "T": "#####|..#..|..#..|..#..|..#..|..#..|..#..",
    "U": "#...#|#...#|#...#|#...#|#...#|#...#|.###.",
    "V": "#...#|#...#|#...#|#...#|#...#|.#.#.|..#..",
    "W": "#...#|#...#|#...#|#.#.#|#.#.#|#.#.#|.#.#.",
    "X": "#...#|#...#|.#.#.|..#..|.#.#.|#...#|#...#",
    "Y": "#...#|#...#|.#.#.|..#..|..#..|..#..|..#..",
    "Z": "#####|....#|...#.|..#..|.#...|#....|#####",
    "a": ".....|.....|.###.|....#|.####|#...#|.####",
    "b": "#....|#....|#.##.|##..#|#...#|#...#|####.",
    "c": ".....|.....|.###.|#....|#....|#...#|.###.",
    "d": "....#|....#|.##.#|#..##|#...#|#...#|.####",
    "e": ".....|.....|.###.|#...#|#####|#....|.###.",
    "f": "..##.|.#..#|.#...|###..|.#...|.#...|.#...",
    "g": ".....|.####|#...#|#...#|.####|....#|.###.",
    "h": "#....|#....|#.##.|##..#|#...#|#...#|#...#",
    "i": "..#..|.....|.##..|..#..|..#..|..#..|.###.",
    "j": "...#.|.....|..##.|...#.|...#.|#..#.|.##..",
    "k": "#....|#....|#..#.|#.#..|##...|#.#..|#..#.",
    "l": ".##..|..#..|..#..|..#..|..#..|..#..|.###.",
    "m": ".....|.....|##.#.|#.#.#|#.#.#|#...#|#...#",
    "n": ".....|.....|#.##.|##..#|#...#|#...#|#...#",
    "o": ".....|.....|.###.|#...#|#...#|#...#|.###.",
    "p": ".....|.....|####.|#...#|####.|#....|#....",
    "q": ".....|.....|.##.#|#..##|.####|....#|....#",
    "r": ".....|.....|#.##.|##..#|#....|#....|#....",
    "s": ".....|.....|.###.|#....|.###.|....#|####.",
    "t": ".#...|.#...|###..|.#...|.#...|.#..#|..##.",
    "u": ".....|.....|#...#|#...#|#...#|#..##|.##.#",
    "v": ".....|.....|#...#|#...#|#...#|.#.#.|..#..",
    "w": ".....|.....|#...#|#...#|#.#.#|#.#.#|.#.#.",
    "x": ".....|.....|#...#|.#.#.|..#..|.#.#.|#...#",
    "y": ".....|.....|#...#|#...#|.####|....#|.###.",
    "z": ".....|.....|#####|...#.|..#..|.#...|#####",
    "(": "...#.|..#..|.#...|.#...|.#...|..#..|...#.",
    ")": ".#...|..#..|...#.|...#.|...#.|..#..|.#...",
    ".": ".....|.....|.....|.....|.....|.##..|.##..",
    ",": ".....|.....|.....|.....|.##..|..#..|.#...",
    "-": ".....|.....|.....|#####|.....|.....|.....",
    "+": ".....|..#..|..#..|#####|..#..|..#..|.....",
    "=": ".....|.....|#####|.....|#####|.....|.....",
    ":": ".....|.##..|.##..|.....|.##..|.##..|.....",
    "/": ".....|....#|...#.|..#..|.#...|#....|.....",
    "_": ".....|.....|.....|.....|.....|.....|#####",
}
FONT = {c: [r for r in rows.split("|")] for c, rows in _FONT_ROWS.items()}

Color = tuple[int, int, int]
WHITE: Color = (255, 255, 255)
BLACK: Color = (0, 0, 0)
GREY: Color = (215, 215, 215)
# nine distinguishable colours, one per DH
PALETTE: tuple[Color, ...] = ((31, 119, 180), (255, 127, 14), (44, 160, 44), (214, 39, 40),
                              (148, 103, 189), (140, 86, 75), (227, 119, 194), (127, 127, 127),
                              (188, 189, 34))


class Canvas:
    """An RGB picture with lines, boxes and 5 x 7 text, written as PNG."""

    def __init__(self, width: int, height: int) -> None:
        self.w, self.h = width, height
        self.px = bytearray(WHITE * (width * height))

    def dot(self, x: int, y: int, c: Color) -> None:
        if 0 <= x < self.w and 0 <= y < self.h:
            i = 3 * (y * self.w + x)
            self.px[i:i + 3] = bytes(c)

    def box(self, x0: int, y0: int, x1: int, y1: int, c: Color) -> None:
        for y in range(min(y0, y1), max(y0, y1) + 1):
            for x in range(min(x0, x1), max(x0, x1) + 1):
                self.dot(x, y, c)

    def line(self, x0: float, y0: float, x1: float, y1: float, c: Color, width: int = 1) -> None:
        n = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        r = width // 2
        for k in range(n + 1):
            x = round(x0 + (x1 - x0) * k / n)
            y = round(y0 + (y1 - y0) * k / n)
            if r:
                self.box(x - r, y - r, x + r, y + r, c)
            else:
                self.dot(x, y, c)

    def text(self, x: int, y: int, s: str, c: Color = BLACK, scale: int = 2,
             anchor: str = "left") -> None:
        wid = len(s) * 6 * scale
        if anchor == "center":
            x -= wid // 2
        elif anchor == "right":
            x -= wid
        for k, ch in enumerate(s):
            rows = FONT.get(ch)
            if rows is None:
                raise ValueError(f"no glyph for {ch!r}")
            for j, row in enumerate(rows):
                for i, bit in enumerate(row):
                    if bit == "#":
                        self.box(x + (6 * k + i) * scale, y + j * scale,
                                 x + (6 * k + i) * scale + scale - 1, y + j * scale + scale - 1, c)

    def png(self) -> bytes:
        raw = b"".join(b"\x00" + bytes(self.px[3 * y * self.w:3 * (y + 1) * self.w])
                       for y in range(self.h))

        def chunk(kind: bytes, data: bytes) -> bytes:
            return (struct.pack(">I", len(data)) + kind + data
                    + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF))

        return (b"\x89PNG\r\n\x1a\n"
                + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0))
                + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def _ticks(lo: float, hi: float, n: int = 5) -> list[float]:
    span = hi - lo
    raw = span / n
    mag = 10 ** int(f"{raw:e}".split("e")[1])
    step = min((m * mag for m in (1, 2, 2.5, 5, 10) if m * mag >= raw), default=raw)
    first = step * int(lo / step + (0.999999 if lo > 0 else 0))
    out, t = [], first
    while t <= hi + 1e-9 * span:
        out.append(round(t, 10))
        t += step
    return out


class Axes:
    """A plot frame on a canvas: data to pixels, grid, ticks and labels."""

    def __init__(self, cv: Canvas, box: tuple[int, int, int, int], x: tuple[float, float],
                 y: tuple[float, float]) -> None:
        self.cv, self.box, self.xr, self.yr = cv, box, x, y

    def px(self, x: float, y: float) -> tuple[float, float]:
        x0, y0, x1, y1 = self.box
        return (x0 + (x - self.xr[0]) / (self.xr[1] - self.xr[0]) * (x1 - x0),
                y1 - (y - self.yr[0]) / (self.yr[1] - self.yr[0]) * (y1 - y0))

    def frame(self, xlabel: str, ylabel: str, xticks: list[float] | None = None,
              yticks: list[float] | None = None, xtick_labels: bool = True) -> None:
        cv, (x0, y0, x1, y1) = self.cv, self.box
        for t in xticks if xticks is not None else _ticks(*self.xr):
            px, _ = self.px(t, self.yr[0])
            cv.line(px, y0, px, y1, GREY)
            if xtick_labels:
                cv.text(int(px), y1 + 8, f"{t:g}", anchor="center")
        for t in yticks if yticks is not None else _ticks(*self.yr):
            _, py = self.px(self.xr[0], t)
            cv.line(x0, py, x1, py, GREY)
            cv.text(x0 - 6, int(py) - 7, f"{t:g}", anchor="right")
        for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
            cv.line(a, b, c, d, BLACK)
        if xlabel:
            cv.text((x0 + x1) // 2, y1 + 30, xlabel, anchor="center")
        if ylabel:
            cv.text(x0 + 6, y0 + 6, ylabel)

    def curve(self, xs: list[float], ys: list[float], c: Color, width: int = 2) -> None:
        pts = [self.px(x, y) for x, y in zip(xs, ys)]
        for (a, b), (p, q) in zip(pts, pts[1:]):
            self.cv.line(a, b, p, q, c, width)

    def marks(self, xs: list[float], ys: list[float], c: Color, size: int = 4) -> None:
        for x, y in zip(xs, ys):
            px, py = self.px(x, y)
            self.cv.box(int(px) - size, int(py) - size, int(px) + size, int(py) + size, c)


def energy_plot(clk: list[charge.SearchCharge], held: list[charge.SearchCharge], title: str) -> Canvas:
    cv = Canvas(900, 600)
    top = max(c.e_pj for c in held + clk)
    hi = _ticks(0, top * 1.1)[-1]
    hi = hi if hi >= top * 1.05 else hi + (_ticks(0, top * 1.1)[1] - _ticks(0, top * 1.1)[0])
    ax = Axes(cv, (110, 70, 860, 470), (-0.5, len(clk) - 0.5), (0, hi))
    cv.text(450, 20, title, anchor="center")
    ax.frame("distance DH", "energy per search from VDD and VDDI (pJ)",
             xticks=[c.dh for c in clk])
    for cs, col in ((clk, PALETTE[0]), (held, PALETTE[3])):
        xs, ys = [c.dh for c in cs], [c.e_pj for c in cs]
        ax.curve(xs, ys, col)
        ax.marks(xs, ys, col)
    cv.box(130, 554, 150, 560, PALETTE[0])
    cv.text(160, 550, "clocked")
    cv.box(300, 554, 320, 560, PALETTE[3])
    cv.text(330, 550, "clock devices held on")
    return cv


def waves_plot(tr, ss: list[phases.Search], title: str, label: str = "clk") -> Canvas:
    T = phases.search_ns()
    p = phases.phase_starts()
    cv = Canvas(1000, 900)
    cv.text(500, 16, title, anchor="center")
    panels = ((f"v(x{label}.gf)", "V(GF) (V)"), (f"v(x{label}.nout)", "V(NOUT) (V)"),
              (f"v(out_{label})", "V(OUT) (V)"))
    vdd = tr.at(f"v(vdd_{label})", tr.time[0])
    top = 3.5 if vdd <= 3.5 else vdd * 1.06
    h, gap, y0 = 230, 34, 50
    for n, (vec, name) in enumerate(panels):
        box = (90, y0 + n * (h + gap), 960, y0 + n * (h + gap) + h)
        ax = Axes(cv, box, (0, T), (-0.1, top))
        xt = [p[k] for k in ("autozero", "hold", "compare", "ramp", "restore", "end")]
        ax.frame("time in the search (ns), blue lines at the phase starts" if n == 2 else "",
                 name, xticks=[t for t in _ticks(0, T) if t <= T], yticks=[0, 1, 2, 3],
                 xtick_labels=(n == 2))
        for t in xt:
            px, _ = ax.px(t, 0)
            cv.line(px, box[1], px, box[3], (170, 170, 250))
        for k, s in enumerate(ss):
            t0 = (phases.LEAD_IN_NS + k * T) * 1e-9
            idx = tr.window(t0, t0 + T * 1e-9)
            xs = [(tr.time[i] - t0) * 1e9 for i in idx]
            ys = [tr[vec][i] for i in idx]
            ax.curve(xs, ys, PALETTE[k % len(PALETTE)], width=1 if n else 2)
    y = y0 + 3 * (h + gap) + 20
    for k, s in enumerate(ss):
        x = 90 + k * 96
        cv.box(x, y + 4, x + 18, y + 9, PALETTE[k % len(PALETTE)])
        cv.text(x + 24, y, f"DH={s.dh}")
    return cv


def phase_table(tr, label: str, ss: list[phases.Search]) -> list[str]:
    """The charge out of VDDI in each phase of each search, pC, and the auto-zero hand check."""
    p = phases.phase_starts()
    names = [n for n, _, _ in phases.PHASES]
    out = [f"{label}: charge out of VDDI per phase (pC): search " + " ".join(names)]
    lb = label.lower()
    for k, s in enumerate(ss):
        base = (phases.LEAD_IN_NS + k * phases.search_ns()) * 1e-9
        bounds = [p[n] for n in names] + [p["end"]]
        qs = [charge.integrate(tr, f"i(vamm_{lb})", base + a * 1e-9, base + b * 1e-9) * 1e12
              for a, b in zip(bounds, bounds[1:])]
        a0, a1 = base + p["autozero"] * 1e-9, base + p["hold"] * 1e-9
        i_mid = tr.at(f"i(vamm_{lb})", (a0 + a1) / 2)
        out.append(f"  {s.label} " + " ".join(f"{q:.4f}" for q in qs)
                   + f" | auto-zero: I_VDDI at mid-phase {i_mid * 1e6:.3f} uA x "
                     f"{(a1 - a0) * 1e9:g} ns = {i_mid * (a1 - a0) * 1e12:.4f} pC")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.views.charge_plot")
    ap.add_argument("run_dir")
    ap.add_argument("--out", default="docs/img")
    ap.add_argument("--title", default="cotmatch8 schematic, tt, 27 C, 3.3 V")
    a = ap.parse_args(argv)
    try:
        d = Path(a.run_dir)
        ss = charge.searches(8)
        tr = {lb: read(d / f"charge_{lb}.raw") for lb in ("clk", "held")}
        got = {lb: charge.charges(tr[lb], lb, ss) for lb in tr}
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "charge_energy.png").write_bytes(
            energy_plot(got["clk"], got["held"], f"Energy per search, {a.title}").png())
        (out / "charge_waves.png").write_bytes(
            waves_plot(tr["clk"], ss, f"Clocked cell, searches DH = 0..8, {a.title}").png())
        for lb in tr:
            print("\n".join(phase_table(tr[lb], lb, ss)))
    except (ValueError, FileNotFoundError) as e:
        print(f"charge_plot: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
