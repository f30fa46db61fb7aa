"""gfcap: the capacitances on the floating gate GF of the detector, read from the netlist a
bench ran on ($SIGNOFF_NETLIST), for the floating-gate step C/C_TOT x VDD (architecture,
Section 1, "Floating-gate step"; design review, findings 2, 14 and 16).

Input. A SPICE file of subcircuits: for a schematic run the hierarchical netlist of
Detector().spice() (cotmatch8 instantiating cnci, caparray9, the gates, the mirror ... down to
kit devices); for an extracted run one flat .subckt as Magic writes it, with wiring `C..`/`Cw..`
capacitors and `R..` resistors between net pieces NET and NET__N. Accepted, one logical line
each ('+' continues a line; '*' starts a comment line; ';' and '$ ' start an end-of-line comment):
- `.subckt NAME PORT..` (no parameters) and `.ends [NAME]`; `.end`, after which nothing follows;
- outside a subcircuit, `.include FILE`, `.inc FILE` and `.lib FILE SECTION`: listed in the
  result and not followed (a subcircuit or model they would bring is then unknown and fails);
- inside a subcircuit:
  `X.. D G S B sg13_hv_nmos|sg13_hv_pmos w= l= [ng=] [m=] [as= ad= ps= pd=] [pre_layout=0|1]`,
  `X.. PLUS MINUS cap_cmim w= l= [m=]`, `X.. 1 2 BN rppd w= l= [b=] [m=] [ps=] [postsim=]`,
  `X.. NODE.. SUBCKT` for a subcircuit of the same file (no parameters),
  `C.. N1 N2 VALUE` and `R.. N1 N2 VALUE` (positive values; a resistor of OPEN_OHM, 1e12 ohm,
  or more joins nothing: the tie of a floating piece to the substrate that signoff adds).
Every line of the file is read, whether the top cell uses it or not. Anything else fails with a
ValueError naming the file and the line (FileNotFoundError for a missing file): another
element letter or dot card (.param, .model, .global ...), an element outside a subcircuit, a
device model that is neither a kit device above nor a subcircuit of the file, a missing w or l,
a parameter that is not a number or not listed above, a size outside the kit's range, an
unclosed or nested subcircuit, a subcircuit that instantiates itself, a port count that
disagrees, a resistor between two nets (a short), an rppd or a MOS body on GF (their
capacitance is not estimated here), no top cell, no GF net, an input without a cap_cmim to GF.

Names. Node names are compared without regard to case, as ngspice does, and reported in upper
case. A node's net is NET for NET and NET__piece (capread.net_of); 0, gnd! and Magic's
untied_substrate are the substrate. The hierarchy is flattened from `top`: a subcircuit's ports
take the instance's nets; its inner nets and devices are named by the instance path with '/'
(XCNCI/PX, XCNCI/XMPNEU/XM1). Only nets joined to the top cell's GF count.

Output, at one cap corner (typ, bcs, wcs, or a locked corner name: capread.cap_corner_name):
- per input net G_i (capread.PortCap): mim_ff, the cap_cmim devices between GF and G_i (cap_carea of the corner
  from the kit's cornerCAP.lib, capread.cap_corners(); perimeter 40 aF/um); wiring_gf_ff, the
  wiring capacitors between pieces of the two nets; total_ff, their sum.
- c_ff, the unit C: the mean of the inputs' totals (never one bit's own capacitor: a half-size
  C_i then moves C by 1/18 of a unit, design review, finding 2).
- c_tot_ff, every capacitance on GF: every cap_cmim with one plate on GF (the C_P ring to VSS
  included), every wiring capacitor from a GF piece to another net (substrate included), and
  the MOS devices on GF (below), at the high end of their bound.
- predicted_step_v(vdd) = C / C_TOT x VDD.
Wiring capacitors are taken as extracted at every corner (as signoff simulates them, capread).

Devices on GF, from W, L and the kit's oxide. For sg13_hv_nmos and sg13_hv_pmos the reader takes
toxo, toxovo, epsroxo, lov, cjorbot and cjorsti of the models sg13g2_hv_nmos_psp and
sg13g2_hv_pmos_psp in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib and
evaluates their expressions: the multipliers they use (sg13g2_hv_*_toxo and the like) at their
typical values, the `.param` lines of `.LIB mos_tt` in cornerMOShv.lib (1.0000 in the kit), at
every corner (the ss and ff multipliers, toxo 1.04 and 0.96, cjorbot and cjorsti 1.08 and 0.92,
are not applied); pre_layout as the device line sets it, else the default of the kit's
`.subckt sg13_hv_*` line in sg13g2_moshv_mod.lib (1; Magic writes pre_layout=0, which shortens
lov). Cox = eps0 epsroxo / toxo, Cov = eps0 epsroxo / toxovo. W is the device's total width
(the kit's convention), m multiplies every term, ng sets the fingers' S/D regions.
- gate on GF: W L Cox (channel) + W lov Cov for each of drain and source not on GF. The channel
  term holds only while the channel is formed, so the gate part lies between the overlap-only
  figure (2 W lov Cov) and the full W (L + 2 lov) Cox. C_TOT takes the full figure: the step is
  read in compare with GF near V_INV, where both gate devices of the neuron inverter are on
  (|VGS| about 0.8 V over |Vth|) and their channels follow GF; the low figure is the error bound.
- drain or source on GF (gate not on GF): W lov Cov, the overlap to the gate.
- drain or source on GF: its junction to the body at zero bias, area x cjorbot + perimeter x
  cjorsti. The area and perimeter are as= ad= ps= pd= where the line gives as > 0 (the kit's
  rule, no adjustment for ng); else from this project's layout (primitives.mos): the S/D
  columns of ng fingers, width W/ng, tech.SD_OUTER (0.34 um) long at the ends and tech.SD_INNER
  between gates, source the even columns and drain the odd ones; for ng = 1 that is W x 0.34 um
  and 2 (W + 0.34 um), the kit's own as and ps. The whole perimeter is taken at cjorsti: the
  kit's model (swjuncap = 3) puts the gate-side edge, W per finger, at cjorgat instead, which is
  lower (0.0138 against 0.0246 fF/um NMOS, 0.0310 against 0.0426 fF/um PMOS), so the figure is
  high by about 0.011 fF per um of width. Zero bias is the junction's greatest value (GF stays
  inside the rails, so the junction is never forward-biased); the low end of the device bound
  leaves the junction out.
Left out: the outer fringe (cfrw x W/ng / 1 um per side: 0.12 fF per um of finger width for the
NMOS before layout, 0 for the PMOS and after layout) and the gate-to-bulk overlap (cgbovl x L /
1 um, about 0.15 fF for a 0.6 um NMOS; negative, so none, for the PMOS). On the detector's
schematic they add up to about 0.7 fF, under 0.2 % of C_TOT.

    python3 -m cotmatchgen.benches.gfcap NETLIST [--corner tt] [--top cotmatch8] [--vdd 3.3]
"""

from __future__ import annotations

import argparse
import ast
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .. import tech
from .capread import (CJSW_F_UM, MAX_DEVICE_FF, MIN_SIDE_UM, SUBSTRATE, CapCorner, Mim, PortCap, _lines,
                      cap_corner_name, cap_corners, net_of, number)

EPS0_F_M = 8.8541878128e-12   # vacuum permittivity, F/m (CODATA 2018)
INPUTS = tuple(f"G{i}" for i in range(9))
MOS_MODELS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp",   # the kit's subckt -> its PSP model
              "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}   # (sg13g2_moshv_mod.lib, rfmode = 0)
MOS_READ = ("toxo", "toxovo", "epsroxo", "lov", "cjorbot", "cjorsti")
# sane ranges of what is read from the kit, SI units: a value outside is a wrong file
MOS_RANGE = {"toxo": (1e-9, 50e-9), "toxovo": (1e-9, 50e-9), "epsroxo": (1.0, 30.0),
             "lov": (0.0, 0.5e-6), "cjorbot": (1e-5, 1e-2), "cjorsti": (1e-13, 1e-9)}
# the models' valid range (header of sg13g2_moshv_parm.lib): W per finger and L, um
W_FINGER_UM = (0.30, 10.0)
L_UM = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
KIT_DEVICES = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "cap_cmim": 2, "rppd": 3}   # nodes
DEVICE_PARAMS = {"sg13_hv_nmos": {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "pre_layout"},
                 "sg13_hv_pmos": {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "pre_layout"},
                 "cap_cmim": {"w", "l", "m"},
                 "rppd": {"w", "l", "b", "m", "ps", "postsim"}}   # ps, postsim: as Magic writes them
SEP = "/"
# A resistor of at least this value joins nothing: signoff ties a floating piece of an
# extracted netlist (such as an rppd body's own node) to the substrate by 1e15 ohm ("Rfloat").
OPEN_OHM = 1e12


# ---------------------------------------------------------------- the kit's MOS parameters
@dataclass(frozen=True)
class MosOxide:
    """What the estimate takes from the kit for one model at one pre_layout, in fF and um."""
    device: str             # sg13_hv_nmos or sg13_hv_pmos
    pre_layout: int
    cox_ff_um2: float       # eps0 epsroxo / toxo
    cov_ff_um2: float       # eps0 epsroxo / toxovo
    lov_um: float
    cjorbot_ff_um2: float
    cjorsti_ff_um: float


@dataclass(frozen=True)
class KitMos:
    """The expressions of the kit's HV MOS parameters and the values they are evaluated with."""
    parm: str
    exprs: dict[str, dict[str, tuple[str, int]]]   # device -> parameter -> (expression, line)
    multipliers: dict[str, float]                  # .LIB mos_tt .param values, lower case
    pre_layout: dict[str, int]                     # device -> default of its .subckt line

    def oxide(self, device: str, pre_layout: int | None = None) -> MosOxide:
        pl = self.pre_layout[device] if pre_layout is None else pre_layout
        env = dict(self.multipliers)
        env["pre_layout"] = float(pl)
        v: dict[str, float] = {}
        for p in MOS_READ:
            expr, line = self.exprs[device][p]
            v[p] = evaluate(expr, env, f"{self.parm}:{line}")
            lo, hi = MOS_RANGE[p]
            if not lo <= v[p] <= hi:
                raise ValueError(f"{self.parm}:{line}: {MOS_MODELS[device]} {p} = {v[p]:.5g} is "
                                 f"outside {lo:g}..{hi:g} (SI units): not the kit's value")
        eps = EPS0_F_M * v["epsroxo"]
        return MosOxide(device, pl, eps / v["toxo"] * 1e3, eps / v["toxovo"] * 1e3,
                        v["lov"] * 1e6, v["cjorbot"] * 1e3, v["cjorsti"] * 1e9)


def kit_models_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set: cannot find the kit's ngspice models")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def evaluate(expr: str, env: dict[str, float], where: str) -> float:
    """A parameter expression of numbers, names in env, + - * / and brackets."""
    text = expr.strip().strip("'").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ValueError(f"{where}: cannot read the expression {expr!r}") from None

    def ev(n: ast.AST) -> float:
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)) \
                and not isinstance(n.value, bool):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id.lower() not in env:
                raise ValueError(f"{where}: {expr!r} uses {n.id}, which has no value here")
            return env[n.id.lower()]
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.UAdd, ast.USub)):
            x = ev(n.operand)
            return x if isinstance(n.op, ast.UAdd) else -x
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(n.left), ev(n.right)
            if isinstance(n.op, ast.Add):
                return a + b
            if isinstance(n.op, ast.Sub):
                return a - b
            if isinstance(n.op, ast.Mult):
                return a * b
            if b == 0:
                raise ValueError(f"{where}: {expr!r} divides by zero")
            return a / b
        raise ValueError(f"{where}: cannot evaluate {expr!r} (numbers, names, + - * / only)")

    v = ev(tree)
    if not math.isfinite(v):
        raise ValueError(f"{where}: {expr!r} is not finite")
    return v


_PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def _cards(path: Path) -> list[tuple[int, str, list[tuple[str, str, int]]]]:
    """The cards of a library file: (first line, first words, [(key, value, line)])."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's file is missing")
    out: list[tuple[int, str, list[tuple[str, str, int]]]] = []
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1][2].extend((k.lower(), v, i) for k, v in _PAIR.findall(s[1:]))
            continue
        head = _PAIR.split(s, maxsplit=1)[0] if "=" in s else s
        out.append((i, head.strip(), [(k.lower(), v, i) for k, v in _PAIR.findall(s)]))
    return out


def kit_mos(models: Path | None = None) -> KitMos:
    """The kit's HV MOS parameter expressions (sg13g2_moshv_parm.lib), the typical multipliers
    (cornerMOShv.lib, .LIB mos_tt) and the pre_layout defaults (sg13g2_moshv_mod.lib)."""
    d = Path(models) if models is not None else kit_models_dir()
    parm = d / "sg13g2_moshv_parm.lib"
    want = {m.lower(): dev for dev, m in MOS_MODELS.items()}
    exprs: dict[str, dict[str, tuple[str, int]]] = {}
    for line, head, pairs in _cards(parm):
        words = head.split()
        if words[0].lower() == ".model" and len(words) >= 2 and words[1].lower() in want:
            dev = want[words[1].lower()]
            if dev in exprs:
                raise ValueError(f"{parm}:{line}: {words[1]} is defined twice")
            exprs[dev] = {k: (v, ln) for k, v, ln in pairs if k in MOS_READ}
    for dev, model in MOS_MODELS.items():
        if dev not in exprs:
            raise ValueError(f"{parm}: no .model {model}")
        missing = [p for p in MOS_READ if p not in exprs[dev]]
        if missing:
            raise ValueError(f"{parm}: .model {model} sets no {', '.join(missing)}")
    corner = d / "cornerMOShv.lib"
    mult: dict[str, float] = {}
    inside = False
    for line, head, pairs in _cards(corner):
        words = head.split()
        key = words[0].lower()
        if key == ".lib" and len(words) == 2:
            inside = words[1].lower() == "mos_tt"
        elif key == ".endl":
            inside = False
        elif key == ".param" and inside:
            for k, v, ln in pairs:
                mult[k] = number(v, f"{corner}:{ln}")
    if not mult:
        raise ValueError(f"{corner}: no .param lines in .LIB mos_tt")
    mod = d / "sg13g2_moshv_mod.lib"
    pre: dict[str, int] = {}
    for line, head, pairs in _cards(mod):
        words = head.split()
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1].lower() in MOS_MODELS:
            got = {k: v for k, v, _ in pairs}
            if "pre_layout" not in got:
                raise ValueError(f"{mod}:{line}: .subckt {words[1]} sets no pre_layout")
            pl = number(got["pre_layout"], f"{mod}:{line}")
            if pl not in (0.0, 1.0):
                raise ValueError(f"{mod}:{line}: pre_layout = {pl:g} is neither 0 nor 1")
            pre[words[1].lower()] = int(pl)
    for dev in MOS_MODELS:
        if dev not in pre:
            raise ValueError(f"{mod}: no .subckt {dev}")
    return KitMos(str(parm), exprs, mult, pre)


# ---------------------------------------------------------------- the netlist
@dataclass(frozen=True)
class Element:
    """One element line of a subcircuit, its numbers read."""
    kind: str                         # "x" (kit device or subcircuit), "c", "r"
    name: str
    nodes: tuple[str, ...]
    model: str                        # lower case; "" for C and R
    params: dict[str, float]          # SI units
    value: float                      # C in F, R in ohm; 0 for X
    line: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]
    line: int


@dataclass(frozen=True)
class Netlist:
    path: str
    subckts: dict[str, Subckt]        # by lower-case name
    skipped: tuple[str, ...]          # the .include and .lib lines, "LINE: text"


def _x_line(s: str, where: str) -> tuple[list[str], dict[str, str]]:
    words = s.split()
    pos: list[str] = []
    params: dict[str, str] = {}
    for w in words[1:]:
        if "=" in w:
            k, _, v = w.partition("=")
            if not k or not v or "=" in v:
                raise ValueError(f"{where}: cannot read the parameter {w!r} in {s!r}")
            if k.lower() in params:
                raise ValueError(f"{where}: the parameter {k} is given twice")
            params[k.lower()] = v
        elif params:
            raise ValueError(f"{where}: a node or model {w!r} after the parameters: {s!r}")
        else:
            pos.append(w)
    if len(pos) < 2:
        raise ValueError(f"{where}: cannot read the instance line {s!r} (NAME NODE.. MODEL)")
    return pos, params


def _count(params: dict[str, float], key: str, where: str, name: str) -> int:
    v = params.get(key, 1.0)
    if v != int(v) or v < 1:
        raise ValueError(f"{where}: {name}: {key} = {v:g} is not a positive integer")
    return int(v)


def _check_device(model: str, name: str, params: dict[str, float], where: str) -> None:
    for p in ("w", "l"):
        if p not in params:
            raise ValueError(f"{where}: the {model} {name} has no {p}")
    w_um, l_um = params["w"] * 1e6, params["l"] * 1e6
    _count(params, "m", where, name)
    if model in MOS_MODELS:
        ng = _count(params, "ng", where, name)
        wf = w_um / ng
        lo, hi = W_FINGER_UM
        if not lo - 1e-9 <= wf <= hi + 1e-9:
            raise ValueError(f"{where}: {name}: w / ng = {wf:.4g} um is outside the kit's model "
                             f"range {lo}..{hi} um (a unit error?)")
        lo, hi = L_UM[model]
        if not lo - 1e-9 <= l_um <= hi + 1e-9:
            raise ValueError(f"{where}: {name}: l = {l_um:.4g} um is outside the kit's model range "
                             f"{lo}..{hi} um for {model} (a unit error?)")
        if "pre_layout" in params and params["pre_layout"] not in (0.0, 1.0):
            raise ValueError(f"{where}: {name}: pre_layout = {params['pre_layout']:g} is neither "
                             f"0 nor 1")
        for p in ("as", "ad", "ps", "pd"):
            if p in params and params[p] < 0:
                raise ValueError(f"{where}: {name}: {p} is negative")
    elif model == "cap_cmim":
        for p, v in (("w", w_um), ("l", l_um)):
            if v < MIN_SIDE_UM - 1e-9:
                raise ValueError(f"{where}: {name}: {p} = {v:.4g} um is under the kit's least MIM "
                                 f"side {MIN_SIDE_UM} um (a unit error?)")
        one = tech.CMIM_AREA_FF_UM2 * w_um * l_um + CJSW_F_UM * 1e15 * 2 * (w_um + l_um)
        if one > MAX_DEVICE_FF + 1e-9:
            raise ValueError(f"{where}: {name}: {one:.4g} fF at typical is over the kit's largest "
                             f"cap_cmim, {MAX_DEVICE_FF} fF (a unit error?)")
    else:  # rppd
        if not (w_um > 0 and l_um > 0):
            raise ValueError(f"{where}: {name}: w and l must be positive")


def parse(path: str | Path) -> Netlist:
    """Read every line of the file; a line not understood fails with its file and line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such netlist")
    subs: dict[str, Subckt] = {}
    skipped: list[str] = []
    cur: tuple[str, tuple[str, ...], int] | None = None
    elems: list[Element] = []
    ended = 0
    for i, s in _lines(path):
        where = f"{path}:{i}"
        if not s:
            continue
        if ended:
            raise ValueError(f"{where}: a line after .end (line {ended}): {s!r}")
        words = s.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise ValueError(f"{where}: .subckt inside .subckt {cur[0]} (line {cur[2]})")
            if len(words) < 2 or "=" in s:
                raise ValueError(f"{where}: cannot read {s!r} (.subckt NAME PORT.., no parameters)")
            name, ports = words[1], tuple(w.upper() for w in words[2:])
            if name.lower() in subs:
                raise ValueError(f"{where}: .subckt {name} again (first at line "
                                 f"{subs[name.lower()].line})")
            if name.lower() in KIT_DEVICES:
                raise ValueError(f"{where}: .subckt {name} has a kit device's name")
            if len(set(ports)) != len(ports):
                raise ValueError(f"{where}: .subckt {name} names a port twice")
            cur, elems = (name, ports, i), []
            continue
        if key == ".ends":
            if cur is None:
                raise ValueError(f"{where}: .ends outside a .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != cur[0].lower()):
                raise ValueError(f"{where}: {s!r} does not close .subckt {cur[0]}")
            subs[cur[0].lower()] = Subckt(cur[0], cur[1], tuple(elems), cur[2])
            cur = None
            continue
        if key == ".end" and len(words) == 1:
            if cur is not None:
                raise ValueError(f"{where}: .end inside .subckt {cur[0]}")
            ended = i
            continue
        if key in (".include", ".inc", ".lib"):
            if cur is not None:
                raise ValueError(f"{where}: {words[0]} inside .subckt {cur[0]} is not read")
            if len(words) != (3 if key == ".lib" else 2):
                form = ".lib FILE SECTION" if key == ".lib" else ".include FILE"
                raise ValueError(f"{where}: cannot read {s!r} ({form})")
            skipped.append(f"{i}: {s}")
            continue
        if key[0] not in "xcr":
            raise ValueError(f"{where}: a line this reader does not know: {s!r}")
        if cur is None:
            raise ValueError(f"{where}: element outside a .subckt: {s!r}")
        if key[0] == "x":
            pos, raw = _x_line(s, where)
            model = pos[-1].lower()
            nodes = tuple(pos[:-1])
            params = {k: number(v, where) for k, v in raw.items()}
            if model in KIT_DEVICES:
                if len(nodes) != KIT_DEVICES[model]:
                    raise ValueError(f"{where}: a {model} needs {KIT_DEVICES[model]} nodes, got "
                                     f"{len(nodes)}: {s!r}")
                unknown = sorted(set(params) - DEVICE_PARAMS[model])
                if unknown:
                    raise ValueError(f"{where}: {words[0]}: parameters {unknown} of a {model} are "
                                     f"not read")
                _check_device(model, words[0], params, where)
            elems.append(Element("x", words[0], nodes, model, params, 0.0, i))
            continue
        if len(words) != 4 or "=" in s:
            raise ValueError(f"{where}: cannot read the element line {s!r} (NAME N1 N2 VALUE)")
        v = number(words[3], where)
        if not v > 0:
            raise ValueError(f"{where}: {words[0]} = {words[3]} is not positive")
        elems.append(Element(key[0], words[0], (words[1], words[2]), "", {}, v, i))
    if cur is not None:
        raise ValueError(f"{path}:{cur[2]}: .subckt {cur[0]} has no .ends")
    for sub in subs.values():
        for e in sub.elements:
            if e.kind != "x" or e.model in KIT_DEVICES:
                continue
            if e.model not in subs:
                raise ValueError(f"{path}:{e.line}: {e.name}: unknown device model or subcircuit "
                                 f"{e.model!r} (kit devices: {', '.join(KIT_DEVICES)})")
            child = subs[e.model]
            if e.params:
                raise ValueError(f"{path}:{e.line}: {e.name}: parameters on a subcircuit instance "
                                 f"are not read")
            if len(e.nodes) != len(child.ports):
                raise ValueError(f"{path}:{e.line}: {e.name} gives {len(e.nodes)} nodes to "
                                 f"{child.name}, which has {len(child.ports)} ports")
    return Netlist(str(path), subs, tuple(skipped))


@dataclass(frozen=True)
class Placed:
    """A kit device or a wiring element of the flattened top cell, nets resolved."""
    kind: str                 # "mos", "mim", "rppd", "c", "r"
    name: str                 # path/name
    model: str
    nets: tuple[str, ...]
    params: dict[str, float]
    value: float
    line: int


def flatten(net: Netlist, top: str) -> tuple[tuple[str, ...], list[Placed]]:
    """The top cell's ports and its kit devices and wiring elements, nets named by path."""
    if top.lower() not in net.subckts:
        raise ValueError(f"{net.path}: no subcircuit {top} (found: "
                         f"{', '.join(s.name for s in net.subckts.values()) or 'none'})")
    t = net.subckts[top.lower()]
    out: list[Placed] = []

    def walk(sub: Subckt, prefix: str, ports: dict[str, str], stack: tuple[str, ...]) -> None:
        def resolve(node: str) -> str:
            base = net_of(node)
            if base == SUBSTRATE:
                return SUBSTRATE
            base = base.upper()
            return ports.get(base, prefix + base)

        for e in sub.elements:
            nets = tuple(resolve(n) for n in e.nodes)
            name = prefix + e.name.upper()
            if e.kind == "x" and e.model in net.subckts:
                child = net.subckts[e.model]
                if child.name.lower() in stack:
                    raise ValueError(f"{net.path}:{e.line}: {e.name} instantiates {child.name} "
                                     f"inside itself ({' > '.join(stack)})")
                walk(child, name + SEP, dict(zip(child.ports, nets)),
                     stack + (child.name.lower(),))
            elif e.kind == "x":
                kind = "mos" if e.model in MOS_MODELS else "mim" if e.model == "cap_cmim" else "rppd"
                out.append(Placed(kind, name, e.model, nets, e.params, 0.0, e.line))
            else:
                out.append(Placed(e.kind, name, "", nets, {}, e.value, e.line))

    walk(t, "", {p: p for p in t.ports}, (t.name.lower(),))
    return t.ports, out


# ---------------------------------------------------------------- the capacitances
def sd_geometry(w_um: float, ng: int, side: str) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of the drain ("d") or source ("s") regions of a device of
    total width w_um and ng fingers as this project draws it (primitives.mos.HvMos): ng + 1 S/D
    columns, tech.SD_OUTER long at the ends and tech.SD_INNER between gates, the source on the
    even columns and the drain on the odd ones."""
    if side not in ("d", "s"):
        raise ValueError(f"sd_geometry: side {side!r} is neither 'd' nor 's'")
    wf = w_um / ng
    lens = [tech.SD_OUTER / 1000 if c in (0, ng) else tech.SD_INNER / 1000 for c in range(ng + 1)]
    cols = range(0 if side == "s" else 1, ng + 1, 2)
    return (sum(wf * lens[c] for c in cols), sum(2 * (wf + lens[c]) for c in cols))


@dataclass(frozen=True)
class GfDevice:
    """One MOS with a terminal on GF and its estimated capacitance to the other nets, fF."""
    name: str
    model: str
    on_gf: str                # the terminals on GF, of "gds"
    w_um: float
    l_um: float
    ng: int
    m: int
    pre_layout: int
    gate_low_ff: float        # overlaps to S/D not on GF
    gate_high_ff: float       # the same plus the channel W L Cox
    sd_overlap_ff: float      # overlap of S/D on GF to a gate not on GF
    junction_ff: float        # S/D on GF to the body, zero bias
    line: int

    @property
    def low_ff(self) -> float:
        return self.gate_low_ff + self.sd_overlap_ff

    @property
    def high_ff(self) -> float:
        return self.gate_high_ff + self.sd_overlap_ff + self.junction_ff


def mos_on_gf(p: Placed, gf: str, ox: MosOxide, where: str) -> GfDevice | None:
    d, g, s, b = p.nets
    on = {"g": g == gf, "d": d == gf, "s": s == gf}
    if b == gf:
        raise ValueError(f"{where}: {p.name}: the body is on {gf}; its well capacitance is not "
                         f"estimated here")
    if not any(on.values()):
        return None
    w, l = p.params["w"] * 1e6, p.params["l"] * 1e6
    ng, m = int(p.params.get("ng", 1)), int(p.params.get("m", 1))
    gate_low = gate_high = sd_ov = junc = 0.0
    if on["g"]:
        gate_low = m * w * ox.lov_um * ox.cov_ff_um2 * ((not on["d"]) + (not on["s"]))
        gate_high = gate_low + m * w * l * ox.cox_ff_um2
    given = p.params.get("as", 0.0) > 0
    for side in ("d", "s"):
        if not on[side]:
            continue
        if not on["g"]:
            sd_ov += m * w * ox.lov_um * ox.cov_ff_um2
        if given:
            area = p.params.get("a" + side, 0.0) * 1e12
            perim = p.params.get("p" + side, 0.0) * 1e6
        else:
            area, perim = sd_geometry(w, ng, side)
        junc += m * (area * ox.cjorbot_ff_um2 + perim * ox.cjorsti_ff_um)
    return GfDevice(p.name, p.model, "".join(t for t in "gds" if on[t]), w, l, ng, m,
                    ox.pre_layout, gate_low, gate_high, sd_ov, junc, p.line)


@dataclass(frozen=True)
class GfCaps:
    path: str
    top: str
    gf: str
    corner: CapCorner
    inputs: dict[str, PortCap]                                  # by net, in the order asked
    mim_ff: dict[str, float] = field(default_factory=dict)     # cap_cmim: GF to each other net
    wire_ff: dict[str, float] = field(default_factory=dict)    # wiring: GF to each other net
    devices: tuple[GfDevice, ...] = ()
    oxides: tuple[MosOxide, ...] = ()
    skipped: tuple[str, ...] = ()

    def input(self, net: str) -> PortCap:
        if net.upper() not in self.inputs:
            raise ValueError(f"{self.path}: {net} is not one of the inputs "
                             f"{', '.join(self.inputs)}")
        return self.inputs[net.upper()]

    @property
    def c_ff(self) -> float:
        """The unit C: the mean of the inputs' totals."""
        return sum(c.total_ff for c in self.inputs.values()) / len(self.inputs)

    @property
    def mim_total_ff(self) -> float:
        return sum(self.mim_ff.values())

    @property
    def wire_total_ff(self) -> float:
        return sum(self.wire_ff.values())

    @property
    def gate_bound_ff(self) -> tuple[float, float]:
        return (sum(d.gate_low_ff for d in self.devices), sum(d.gate_high_ff for d in self.devices))

    @property
    def device_bound_ff(self) -> tuple[float, float]:
        """[low, high] of the device part: low with the gate overlaps only and no junction,
        high with the channel and the zero-bias junction. C_TOT takes high."""
        return (sum(d.low_ff for d in self.devices), sum(d.high_ff for d in self.devices))

    @property
    def device_ff(self) -> float:
        return self.device_bound_ff[1]

    @property
    def c_tot_ff(self) -> float:
        return self.mim_total_ff + self.wire_total_ff + self.device_ff

    @property
    def c_tot_bound_ff(self) -> tuple[float, float]:
        lo, hi = self.device_bound_ff
        rest = self.mim_total_ff + self.wire_total_ff
        return (rest + lo, rest + hi)

    def predicted_step_v(self, vdd: float) -> float:
        """C / C_TOT x VDD, in V, for one unit C."""
        if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
            raise ValueError(f"predicted_step_v: vdd {vdd!r} is not a positive number of volts")
        return self.c_ff / self.c_tot_ff * vdd

    def step_bound_v(self, vdd: float) -> tuple[float, float]:
        """The step at the high and at the low end of the device bound (low step first)."""
        lo, hi = self.c_tot_bound_ff
        return (self.predicted_step_v(vdd), self.c_ff / lo * vdd)


def read_gf(path: str | Path, top: str = "cotmatch8", corner: str = "tt", gf: str = "GF",
            inputs: Sequence[str] = INPUTS, corners: dict[str, CapCorner] | None = None,
            kit: KitMos | None = None) -> GfCaps:
    """The capacitances on `gf` of the cell `top` in the netlist at `path`, at a cap corner."""
    if not [n for n in inputs]:
        raise ValueError("read_gf: no input nets given")
    return _read_net(path, top, corner, gf, inputs, corners, kit)


def read_node(path: str | Path, top: str, corner: str, node: str,
              corners: dict[str, CapCorner] | None = None, kit: KitMos | None = None) -> GfCaps:
    """Every capacitance on one net `node` of `top`, read as read_gf reads GF's (cap_cmim,
    wiring, the MOS devices at the high end of their bound, junctions at zero bias), with no
    inputs: its c_tot_ff is the net's total. For the ramp mirror's output MOUT (issue 17),
    which the ramp charges from VSS to the trip point in every search."""
    return _read_net(path, top, corner, node, (), corners, kit)


def _read_net(path: str | Path, top: str, corner: str, gf: str, inputs: Sequence[str],
              corners: dict[str, CapCorner] | None, kit: KitMos | None) -> GfCaps:
    net = parse(path)
    cc = (corners if corners is not None else cap_corners())[cap_corner_name(corner)]
    ports, placed = flatten(net, top)
    g = gf.upper()
    names = [n.upper() for n in inputs]
    if len(set(names)) != len(names):
        raise ValueError(f"read_gf: an input is named twice in {list(inputs)}")
    if g in names:
        raise ValueError(f"read_gf: {gf} is both the floating gate and an input")
    nets = set(ports) | {n for p in placed for n in p.nets}
    if g not in nets:
        raise ValueError(f"{path}: no net {gf} in {top}")
    mim: dict[str, float] = {}
    units: dict[str, int] = {}
    wire: dict[str, float] = {}
    devices: list[GfDevice] = []
    oxides: dict[tuple[str, int], MosOxide] = {}
    km = kit
    for p in placed:
        where = f"{path}:{p.line}"
        if p.kind == "r":
            if p.nets[0] != p.nets[1] and p.value < OPEN_OHM:
                raise ValueError(f"{where}: the resistor {p.name} joins net {p.nets[0]} to net "
                                 f"{p.nets[1]} (a short)")
        elif p.kind == "c":
            a, b = p.nets
            if a != b and g in (a, b):
                other = b if a == g else a
                wire[other] = wire.get(other, 0.0) + p.value * 1e15
        elif p.kind == "rppd":
            if g in p.nets:
                raise ValueError(f"{where}: the rppd {p.name} has a terminal on {gf}; its "
                                 f"capacitance is not estimated here")
        elif p.kind == "mim":
            a, b = p.nets
            if a != b and g in (a, b):
                other = b if a == g else a
                mm = Mim(p.name, a, b, p.params["w"] * 1e6, p.params["l"] * 1e6,
                         int(p.params.get("m", 1)), p.line)
                mim[other] = mim.get(other, 0.0) + mm.farads(cc) * 1e15
                units[other] = units.get(other, 0) + mm.m
        else:  # mos
            if g not in p.nets:
                continue
            if km is None:
                km = kit_mos()
            pl = int(p.params.get("pre_layout", km.pre_layout[p.model]))
            key = (p.model, pl)
            if key not in oxides:
                oxides[key] = km.oxide(p.model, pl)
            dev = mos_on_gf(p, g, oxides[key], where)
            if dev is not None:
                devices.append(dev)
    caps: dict[str, PortCap] = {}
    for n in names:
        if n not in units:
            raise ValueError(f"{path}: the input {n} has no cap_cmim to {gf} in {top}")
        caps[n] = PortCap(n, units[n], mim[n], wire.get(n, 0.0))
    return GfCaps(str(path), top, g, cc, caps, dict(sorted(mim.items())),
                  dict(sorted(wire.items())), tuple(devices),
                  tuple(oxides[k] for k in sorted(oxides)), net.skipped)


# ---------------------------------------------------------------- the table
def report(r: GfCaps, vdd: float = 3.3) -> str:
    c = r.corner
    out = [f"{r.path}: cell {r.top}, net {r.gf}; cap corner {c.name} (cap_carea "
           f"{c.carea_f_um2 * 1e15:.4g} fF/um2, CJSW {CJSW_F_UM * 1e18:.0f} aF/um); wiring as "
           f"extracted; devices from the kit's oxide, multipliers at mos_tt"]
    for s in r.skipped:
        out.append(f"  not followed: line {s}")
    out.append(f"{'input':<8} {'units':>5} {'c_mim_ff':>10} {'c_wire_ff':>10} {'total_ff':>10}")
    for i in r.inputs.values():
        out.append(f"{i.net:<8} {i.units:>5d} {i.mim_ff:>10.4f} {i.wiring_gf_ff:>10.4f} "
                   f"{i.total_ff:>10.4f}")
    ins = set(r.inputs)
    other_mim = {n: v for n, v in r.mim_ff.items() if n not in ins}
    out.append(f"unit C (mean of {len(r.inputs)} inputs): {r.c_ff:.4f} fF")
    out.append(f"MIM on {r.gf}: {r.mim_total_ff:.4f} fF (inputs "
               f"{sum(i.mim_ff for i in r.inputs.values()):.4f}"
               + "".join(f", {n} {v:.4f}" for n, v in other_mim.items()) + ")")
    out.append(f"wiring on {r.gf}: {r.wire_total_ff:.4f} fF"
               + (" (" + ", ".join(f"{n} {v:.4f}" for n, v in r.wire_ff.items()) + ")"
                  if r.wire_ff else ""))
    lo, hi = r.device_bound_ff
    glo, ghi = r.gate_bound_ff
    out.append(f"devices on {r.gf}: {hi:.4f} fF, bound [{lo:.4f}, {hi:.4f}] fF (gate "
               f"[{glo:.4f}, {ghi:.4f}], S/D overlap {sum(d.sd_overlap_ff for d in r.devices):.4f}, "
               f"junction {sum(d.junction_ff for d in r.devices):.4f} at zero bias)")
    for o in r.oxides:
        out.append(f"  {o.device} pre_layout={o.pre_layout}: Cox {o.cox_ff_um2:.4f} fF/um2, "
                   f"Cov {o.cov_ff_um2:.4f} fF/um2, lov {o.lov_um * 1000:.3f} nm, cjorbot "
                   f"{o.cjorbot_ff_um2:.5f} fF/um2, cjorsti {o.cjorsti_ff_um * 1000:.3f} aF/um")
    for d in r.devices:
        out.append(f"  {d.name:<24} {d.model} on {d.on_gf:<3} w={d.w_um:g}u l={d.l_um:g}u "
                   f"ng={d.ng} m={d.m}: [{d.low_ff:.4f}, {d.high_ff:.4f}] fF")
    clo, chi = r.c_tot_bound_ff
    slo, shi = r.step_bound_v(vdd)
    out.append(f"C_TOT on {r.gf}: {r.c_tot_ff:.4f} fF (device bound: {clo:.4f} to {chi:.4f} fF)")
    out.append(f"predicted step C/C_TOT x VDD at {vdd:g} V: {r.predicted_step_v(vdd) * 1000:.3f} mV "
               f"(device bound: {slo * 1000:.3f} to {shi * 1000:.3f} mV)")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.gfcap",
                                 description="capacitances on the floating gate GF of the detector")
    ap.add_argument("netlist")
    ap.add_argument("--corner", default="tt", help="typ, bcs, wcs, or a locked corner (tt, ss_85 ...)")
    ap.add_argument("--top", default="cotmatch8")
    ap.add_argument("--gf", default="GF")
    ap.add_argument("--inputs", default=",".join(INPUTS), help="input nets, with commas")
    ap.add_argument("--vdd", type=float, default=3.3, help="VDD of the predicted step, V")
    a = ap.parse_args(argv)
    try:
        r = read_gf(a.netlist, a.top, a.corner, a.gf, [n for n in a.inputs.split(",") if n])
        print(report(r, a.vdd))
    except (ValueError, FileNotFoundError) as e:
        print(f"gfcap: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
