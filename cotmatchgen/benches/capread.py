"""capread: the capacitances of an extracted capacitor array, read from its SPICE netlist.

Input: the flat netlist that Magic writes for signoff (`signoff extract CONFIG CELL` writes
build/extracted/CELL.spice; the pex check writes build/signoff/NAME/netlists/CELL.spice). One
`.subckt` with the ports; `X.. PLUS MINUS cap_cmim w=.. l=.. [m=..]` device lines (top plate
first); `Cw..` wiring capacitors and `Rw..` wiring resistors between net pieces. A net's pieces
are NET and NET__*; Magic's substrate is `untied_substrate`, tied to `0`.

Output, per port other than the common net (GF):
- mim_ff: the cap_cmim devices between the port and GF, by the kit's formula
  C = cap_carea x w x l + CJSW x 2 (w + l), w and l in um, CJSW = 40 aF/um (the kit's cmim_core
  model; SG13G2 Process Specification, Section 2.12), cap_carea of the cap corner as
  cornerCAP.lib sets it (typ, bcs, wcs; read from the kit, never assumed).
- wiring_gf_ff: the sum of the Cw elements between a piece of the port and a piece of GF.
- for GF: the sum of its Cw elements to each other net, substrate included.
The wiring capacitors are taken as extracted at every corner, as signoff simulates them (its
netlists keep Magic's plain C elements, which the kit's cap_cpara does not scale); scale_wiring
applies cap_cpara to them instead.

Refused, each with a ValueError or FileNotFoundError naming the file and line: a missing
file; a line that is not a comment, `.subckt`, `.ends`, `.end`, an X, C or R element; a device
other than cap_cmim or with other than two nodes; a cap_cmim without w or l, with a side under
the kit's 1.14 um (MIM.a, cmim_minLW) or over 8 pF at typical (cmim_maxC); a value that is not a
number; a capacitor or resistor that is not positive; a resistor that joins two nets (a short);
a cap_cmim not on GF; no or several subcircuits; no GF net; a port with no cap_cmim to GF.

    python3 -m cotmatchgen.benches.capread build/extracted/caparray9.spice [--corner tt|ss|ff]
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator, Sequence

from .. import tech

CJSW_F_UM = tech.CMIM_PERIM_FF_UM * 1e-15  # cmim_core CJSW: 40 aF per um of perimeter, every corner
MIN_SIDE_UM = tech.RULES["MIM.a"] / 1000   # 1.14 um, the kit's cmim_minLW
MAX_DEVICE_FF = 8000.0        # 8 pF, the kit's cmim_maxC, at typical
SUBSTRATE = "substrate"       # Magic's untied_substrate and the global 0
_SUBSTRATE_NODES = {"0", "untied_substrate", "gnd!"}
CAP_LIBS = ("cap_typ", "cap_bcs", "cap_wcs")
# the locked corners' process letters to the kit's cap corners (signoff/cotmatch.limits.toml:
# ss has cap = "wcs", ff has cap = "bcs", tt none)
PROCESS_TO_CAP = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*$")


@dataclass(frozen=True)
class CapCorner:
    """One of the kit's cap corners: cap_carea in F/um2 and cap_cpara, both from cornerCAP.lib."""
    name: str
    carea_f_um2: float
    cpara: float


@dataclass(frozen=True)
class Mim:
    name: str
    plus: str      # net of the top plate
    minus: str     # net of the bottom plate
    w_um: float
    l_um: float
    m: int
    line: int

    def farads(self, corner: CapCorner) -> float:
        return self.m * (corner.carea_f_um2 * self.w_um * self.l_um
                         + CJSW_F_UM * 2 * (self.w_um + self.l_um))


@dataclass(frozen=True)
class Netlist:
    path: str
    cell: str
    ports: tuple[str, ...]
    mims: tuple[Mim, ...]
    caps: tuple[tuple[str, str, float], ...]   # (net, net, F) between different nets
    resistors: int


@dataclass(frozen=True)
class PortCap:
    net: str
    units: int              # cap_cmim devices to GF, times m
    mim_ff: float
    wiring_gf_ff: float

    @property
    def total_ff(self) -> float:
        return self.mim_ff + self.wiring_gf_ff


@dataclass(frozen=True)
class ArrayCaps:
    cell: str
    corner: CapCorner
    common: str
    ports: dict[str, PortCap] = field(default_factory=dict)   # schematic port order, GF left out
    gf_wiring_ff: dict[str, float] = field(default_factory=dict)  # GF to each other net
    scale_wiring: bool = False

    def spread_pct(self, names: Sequence[str], part: str = "total") -> float:
        """100 (max - min) / mean of the named ports' capacitance ("total" or "mim")."""
        missing = [n for n in names if n not in self.ports]
        if missing:
            raise ValueError(f"spread: no port {missing} in {self.cell}")
        if part not in ("total", "mim"):
            raise ValueError(f"spread: part {part!r} is neither 'total' nor 'mim'")
        return spread_pct([self.ports[n].total_ff if part == "total" else self.ports[n].mim_ff
                           for n in names])


def spread_pct(values: Sequence[float]) -> float:
    """100 (max - min) / mean, in %; at least two values, a positive mean."""
    vals = list(values)
    if len(vals) < 2:
        raise ValueError(f"spread: needs at least two values, got {len(vals)}")
    if any(not math.isfinite(v) for v in vals):
        raise ValueError(f"spread: a value is not finite in {vals}")
    mean = sum(vals) / len(vals)
    if not mean > 0:
        raise ValueError(f"spread: the mean {mean} is not positive")
    return 100.0 * (max(vals) - min(vals)) / mean


def number(text: str, where: str) -> float:
    """A SPICE number with an optional scale suffix (3.215u, 2.1e-15, 4f)."""
    mt = _NUMBER.match(text.strip().lower())
    if not mt:
        raise ValueError(f"{where}: {text!r} is not a number")
    v = float(mt.group(1)) * (_SUFFIX[mt.group(2)] if mt.group(2) else 1.0)
    if not math.isfinite(v):
        raise ValueError(f"{where}: {text!r} is not finite")
    return v


def net_of(node: str) -> str:
    """The net of a node: NET for NET and NET__piece; the substrate for 0 and untied_substrate."""
    if node.lower() in _SUBSTRATE_NODES:
        return SUBSTRATE
    return node.split("__", 1)[0]


def kit_cap_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set: cannot find the kit's cornerCAP.lib")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"


def _product(expr: str, where: str) -> float:
    parts = [p.strip() for p in expr.split("*")]
    if not all(parts):
        raise ValueError(f"{where}: cannot read {expr!r} as a product of numbers")
    v = 1.0
    for p in parts:
        v *= number(p, where)
    return v


def cap_corners(path: Path | None = None) -> dict[str, CapCorner]:
    """cap_typ, cap_bcs and cap_wcs from the kit's cornerCAP.lib, as typ, bcs and wcs."""
    path = Path(path) if path is not None else kit_cap_lib()
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's cornerCAP.lib is missing")
    found: dict[str, dict[str, float]] = {}
    current = None
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".lib" and len(words) >= 2:
            current = words[1].lower()
            found.setdefault(current, {})
        elif key == ".endl":
            current = None
        elif key == ".param" and current in CAP_LIBS:
            mt = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", raw, re.I)
            if not mt:
                raise ValueError(f"{path}:{i}: cannot read {raw.strip()!r}")
            found[current][mt.group(1).lower()] = _product(mt.group(2), f"{path}:{i}")
    out = {}
    for lib in CAP_LIBS:
        got = found.get(lib, {})
        for p in ("cap_carea", "cap_cpara"):
            if p not in got:
                raise ValueError(f"{path}: .LIB {lib} sets no {p}")
        if not (0 < got["cap_carea"] < 1e-13 and 0 < got["cap_cpara"] < 10):
            raise ValueError(f"{path}: .LIB {lib}: cap_carea {got['cap_carea']} F/um2 or cap_cpara "
                             f"{got['cap_cpara']} is out of any sane range")
        name = lib.split("_")[1]
        out[name] = CapCorner(name, got["cap_carea"], got["cap_cpara"])
    return out


def cap_corner_name(corner: str) -> str:
    """typ, bcs or wcs for a kit name or for a locked corner's name (tt, ss_85, ff_m40 ...)."""
    c = corner.lower()
    if c in ("typ", "bcs", "wcs"):
        return c
    proc = c.split("_", 1)[0]
    if proc in PROCESS_TO_CAP:
        return PROCESS_TO_CAP[proc]
    raise ValueError(f"corner {corner!r}: neither typ, bcs, wcs nor a tt, ss or ff corner")


def _lines(path: Path) -> Iterator[tuple[int, str]]:
    """Logical lines with their first line number; '+' continuations joined."""
    cur: tuple[int, str] | None = None
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise ValueError(f"{path}:{i}: a continuation line with nothing before it")
            cur = (cur[0], cur[1] + " " + s[1:])
            continue
        if cur is not None:
            yield cur
        cur = (i, s.split(";", 1)[0].split("$ ", 1)[0].strip())
    if cur is not None:
        yield cur


def parse(path: str | Path) -> Netlist:
    """Read an extracted netlist; every line is understood or the read fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such netlist")
    cell = ""
    ports: tuple[str, ...] = ()
    subckts = 0
    inside = False
    mims: list[Mim] = []
    caps: list[tuple[str, str, float]] = []
    res = 0
    for i, s in _lines(path):
        where = f"{path}:{i}"
        words = s.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            subckts += 1
            cell, ports, inside = words[1], tuple(words[2:]), True
            continue
        if key == ".ends":
            inside = False
            continue
        if key == ".end":
            continue
        if key[0] in "xcr" and not inside:
            raise ValueError(f"{where}: element outside a .subckt: {s!r}")
        if key[0] == "x":
            pos = [w for w in words[1:] if "=" not in w]
            params = {}
            for w in words[1:]:
                if "=" in w:
                    k, _, v = w.partition("=")
                    if not k or not v:
                        raise ValueError(f"{where}: cannot read the parameter {w!r}")
                    params[k.lower()] = v
            if "=" in s and not re.match(r"^\S+(\s+[^=\s]+)+(\s+\w+=\S+)+$", s):
                raise ValueError(f"{where}: cannot read the device line {s!r}")
            if len(pos) < 2 or pos[-1].lower() != "cap_cmim":
                raise ValueError(f"{where}: a device this reader does not know: {s!r} "
                                 f"(only cap_cmim)")
            if len(pos) != 3:
                raise ValueError(f"{where}: a cap_cmim needs two nodes, got {len(pos) - 1}: {s!r}")
            for p in ("w", "l"):
                if p not in params:
                    raise ValueError(f"{where}: the cap_cmim {words[0]} has no {p}")
            w_um = number(params["w"], where) * 1e6
            l_um = number(params["l"], where) * 1e6
            m_val = number(params.get("m", "1"), where)
            if m_val != int(m_val) or m_val < 1:
                raise ValueError(f"{where}: m = {params.get('m')} is not a positive integer")
            for p, v in (("w", w_um), ("l", l_um)):
                if v < MIN_SIDE_UM - 1e-9:
                    raise ValueError(f"{where}: {p} = {v:.4g} um is under the kit's least MIM side "
                                     f"{MIN_SIDE_UM} um (a unit error?)")
            mim = Mim(words[0], net_of(pos[0]), net_of(pos[1]), w_um, l_um, int(m_val), i)
            one = tech.CMIM_AREA_FF_UM2 * 1e-15 * w_um * l_um + CJSW_F_UM * 2 * (w_um + l_um)
            if one * 1e15 > MAX_DEVICE_FF + 1e-9:
                raise ValueError(f"{where}: {one * 1e15:.4g} fF at typical is over the kit's largest "
                                 f"cap_cmim, {MAX_DEVICE_FF} fF (a unit error?)")
            mims.append(mim)
            continue
        if key[0] in "cr":
            if len(words) != 4 or "=" in s:
                raise ValueError(f"{where}: cannot read the element line {s!r} (NAME N1 N2 VALUE)")
            v = number(words[3], where)
            if not v > 0:
                raise ValueError(f"{where}: {words[0]} = {words[3]} is not positive")
            a, b = net_of(words[1]), net_of(words[2])
            if key[0] == "r":
                res += 1
                if a != b:
                    raise ValueError(f"{where}: the resistor {words[0]} joins net {a} to net {b} "
                                     f"(a short)")
            elif a != b:
                caps.append((a, b, v))
            continue
        raise ValueError(f"{where}: a line this reader does not know: {s!r}")
    if subckts != 1:
        raise ValueError(f"{path}: {subckts} subcircuits; an extracted cell has one")
    return Netlist(str(path), cell, ports, tuple(mims), tuple(caps), res)


def read_caps(path: str | Path, corner: str = "typ", common: str = "GF",
              corners: dict[str, CapCorner] | None = None, scale_wiring: bool = False) -> ArrayCaps:
    """Per port: the MIM capacitance to `common` and the wiring capacitance to it, at a cap corner."""
    net = parse(path)
    cc = (corners if corners is not None else cap_corners())[cap_corner_name(corner)]
    nets = {n for m in net.mims for n in (m.plus, m.minus)} | {n for a, b, _ in net.caps for n in (a, b)}
    if common not in net.ports and common not in nets:
        raise ValueError(f"{path}: no {common} net (ports: {' '.join(net.ports)})")
    mim_f: dict[str, float] = {}
    units: dict[str, int] = {}
    for m in net.mims:
        if common not in (m.plus, m.minus) or m.plus == m.minus:
            raise ValueError(f"{path}:{m.line}: the cap_cmim {m.name} lies between {m.plus} and "
                             f"{m.minus}, not between {common} and another net")
        other = m.minus if m.plus == common else m.plus
        mim_f[other] = mim_f.get(other, 0.0) + m.farads(cc)
        units[other] = units.get(other, 0) + m.m
    k = cc.cpara if scale_wiring else 1.0
    to_gf: dict[str, float] = {}
    for a, b, v in net.caps:
        if common in (a, b):
            other = b if a == common else a
            to_gf[other] = to_gf.get(other, 0.0) + v * k
    ports = {}
    for p in net.ports:
        if p == common:
            continue
        if p not in units:
            raise ValueError(f"{path}: the port {p} has no cap_cmim to {common}")
        ports[p] = PortCap(p, units[p], mim_f[p] * 1e15, to_gf.get(p, 0.0) * 1e15)
    stray = sorted(set(units) - set(ports))
    if stray:
        raise ValueError(f"{path}: cap_cmim devices to {common} on nets that are no ports: {stray}")
    return ArrayCaps(net.cell, cc, common, ports, {n: v * 1e15 for n, v in sorted(to_gf.items())},
                     scale_wiring)


def report(caps: ArrayCaps, spread_of: Sequence[str]) -> str:
    c = caps.corner
    out = [f"cell {caps.cell}, cap corner {c.name} (cap_carea {c.carea_f_um2 * 1e15:.4g} fF/um2, "
           f"CJSW {CJSW_F_UM * 1e18:.0f} aF/um; wiring "
           f"{'x cap_cpara ' + format(c.cpara, '.3g') if caps.scale_wiring else 'as extracted'})",
           f"{'port':<6} {'units':>5} {'mim_ff':>10} {'wire_gf_ff':>10} {'total_ff':>10}"]
    for p in caps.ports.values():
        out.append(f"{p.net:<6} {p.units:>5d} {p.mim_ff:>10.4f} {p.wiring_gf_ff:>10.4f} {p.total_ff:>10.4f}")
    out.append(f"{caps.common} wiring to each other net (fF): "
               + ", ".join(f"{n} {v:.4f}" for n, v in caps.gf_wiring_ff.items()))
    out.append(f"{caps.common} wiring in all: {sum(caps.gf_wiring_ff.values()):.4f} fF")
    if spread_of:
        names = list(spread_of)
        tot = [caps.ports[n].total_ff for n in names]
        out.append(f"units {','.join(names)}: mean {sum(tot) / len(tot):.4f} fF, spread "
                   f"{caps.spread_pct(names):.4f} % (total), {caps.spread_pct(names, 'mim'):.4f} % (MIM)")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.capread",
                                 description="capacitances of an extracted cap_cmim array")
    ap.add_argument("netlist")
    ap.add_argument("--corner", default="typ", help="typ, bcs, wcs, or a locked corner (tt, ss_85 ...)")
    ap.add_argument("--common", default="GF")
    ap.add_argument("--units", default="", help="ports whose spread is printed, with commas; "
                    "default every one-unit port")
    ap.add_argument("--scale-wiring", action="store_true", help="wiring capacitors x cap_cpara")
    a = ap.parse_args(argv)
    try:
        caps = read_caps(a.netlist, a.corner, a.common, scale_wiring=a.scale_wiring)
        names = [n for n in a.units.split(",") if n] or [p.net for p in caps.ports.values() if p.units == 1]
        print(report(caps, names if len(names) >= 2 else []))
    except (ValueError, FileNotFoundError) as e:
        print(f"capread: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
