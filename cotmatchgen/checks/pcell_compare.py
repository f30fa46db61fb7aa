"""pcell_compare: the project's drawn devices against the kit's SG13_dev PCells (IHP SG13G2).

Run inside KLayout, with KLAYOUT_PATH at the kit's klayout folder:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
        klayout -zz -r cotmatchgen/checks/pcell_compare.py -rd root=REPO \\
        [-rd "device=nmosHV w=1u l=0.6u ng=2"] [-rd gds=OUT.gds]

or as `python3 -m cotmatchgen check pcells [--device SPEC] [--gds OUT.gds]`, which finds the kit
folder, runs that command (`launch()` below) and returns its exit code.

Devices. Without `device`, every device that the listed cells use (cotmatchgen/catalog.py,
`listed()`): each HvMos, the devices of each MosSwitch (`devices(k)`), the devices inside each
Cnci (mpck, mpneu, mnneu, mnck and sw1's devices), the unit of each CapArray (w, l), and each
Rppd: a listed Rppd, and an Rppd held in a dataclass field of a listed primitive (such as a
reference resistor `rref`), found by walking the dataclass fields, and tuples and lists in
them, down through every dataclass met. The strip of a MatchedPair or a CurrentMirror is
compared as the one HvMos of all its gates (dummies included) from which draw_strip takes its
Activ, gates and S/D columns, strip by strip for a two-row CurrentMirror (`strips()`); the
netlist devices of such a cell are fingers of those strips and count as compared when their
finger width and length are a strip's. A Gate is compared the same way, strip by strip
(Gate.strips(): for xorsw one NMOS strip of 7 gates and PMOS strips of 4 and 3, cells/xor.py;
for inv, nand2, nor2 and aoi31 one NMOS and one PMOS strip, cells/gates.py), and so is each
gate of an OutputStage (its subcircuits), and each part of a StrobedLatch (its subcircuits:
gates, MatchedPairs and the tail's MosSwitch). The strips' own wiring
(which gate joins which column) is not compared here: LVS judges it in signoff. A listed
primitive of any other type still fails as
unknown, even when an Rppd is found in it. Equal devices are compared once. Every kit device
line of every listed cell's netlist (`.spice()`) must be one of them: a netlist device that
is not compared fails the run. With `device`, one device given by its PCell and parameters,
e.g. "cmim w=3.215u l=3.215u" or "rppd w=0.5u l=10u b=0".

Each device is drawn twice in one layout (technology "sg13g2"), side by side: the project's
drawing (HvMos.draw_device: the device without ring; CapArray._unit: one unit with its own
Metal5 plate; Rppd.draw with ring=False) and the SG13_dev PCell (nmosHV, pmosHV, cmim, rppd)
with the same parameters as strings ('1u'; rppd: w, l and b = bends; its ps is left at the
PCell's default, 0.18 um, the project's PS). Both are moved so that the lower-left corner of
their Activ (MOS), MIM (cap) or PolyRes bounding box (rppd) is at (0, 0). Lengths are in nm,
compared exactly.

Compared, MOS (nmosHV, pmosHV):
- channel (Activ AND GatPoly): the count of boxes; W (along y), L (along x) and the
  lower-left corner of each; equal.
- Activ outline (merged): equal.
- GatPoly beyond Activ on the far side (below the Activ, away from the project's gate
  contacts): x-span and depth of each end cap; equal. The contact side is not compared: the
  project's gate reaches its own gate contact there (460 nm past the Activ, and a poly strap
  that joins the fingers), by design.
- ThickGateOx enclosure of Activ: at least the PCell's on each side (the project's Activ box,
  grown by the PCell's four enclosures, lies inside the project's ThickGateOx).
- pmosHV: pSD and NWell enclosure of Activ, at least the PCell's, as for ThickGateOx;
  nSD over the Activ: none in both.
- nmosHV: pSD, nSD and NWell over the Activ: none in both.
- contact size: the set of Cont sizes (every contact of the device); equal (160 x 160 nm).
Compared, cap_cmim (cmim):
- MIM: the count of boxes and the box w x l; equal.
- Vmim cut size: the set of cut sizes; equal (420 x 420 nm).
- Metal5 enclosure of MIM: at least the PCell's on each side.
Compared, rppd (rppd, any bends: straight, one bend, and the folded form of b >= 2, whose
bottom bends the PCell draws inside the body):
- PolyRes body, merged: the polygon count and area; its bounding box; its outline (the two
  bodies, aligned, differ nowhere); equal.
- body segments and bends: the body's bounding box is cut into b + 1 stripe columns w wide at
  the pitch w + 0.18 um (the model's ps) and the b gaps between them; each piece of the body in
  a gap, widened by w on both sides, is a bend; the body less its bends gives the segments.
  The segment and bend counts; each segment's w x l and lower-left corner; each bend's
  x-span and y-span; equal. Every segment and bend must be a box, and the body's width must be
  b + 1 stripes at that pitch.
- heads: the GatPoly shapes, merged, with the body cut away. The head count; each head's width
  x length beyond the body (w x 430 nm in the PCell); its x-span, its side (below or above
  the body) and the y of its edge nearer the body; equal.
- contacts: the set of Cont sizes (in the PCell w - 140 nm by 160 nm: 360 x 160 nm at
  w = 0.5 um, 860 x 160 nm at w = 1 um); equal. The Cont count in each
  head and in all; equal.
- SalBlock (merged), aligned on the body: equal to the PCell's (the folded form's SalBlock is
  not a box). Its bounding-box enclosure of the body is printed to read.
- pSD and EXTBlock cover of body and heads: at least the PCell's. The PCell's layer, aligned
  on the body as above, must lie inside the project's layer, shape by shape (the PCell's
  EXTBlock is notched beside the heads, so a bounding-box enclosure would misjudge it). The
  bounding-box enclosures of body and heads are printed to read.
- nSD over the body: none in both.
Not compared (each printed with the reason, and with both values where they are short):
contact count and positions, the project's gate contacts, Metal1 and Metal2 shapes, Via1, pin
shapes, TEXT, HeatTrans, the pmosHV Substrate patch, the gate-contact side of GatPoly; for
cmim the Vmim count and positions and TopMetal1; for rppd the contact positions, the Metal1
pads, Metal1.pin, the HeatRes marker, the PCell's TEXT label and the substrate ring.

Fails (exit 1): a difference; a PCell that is not found or draws nothing (KLayout prints the
PCell's own error above it); a parameter the PCell does not declare, or does not keep; a
project device that cannot be drawn; the kit's technology or library missing; a netlist device
left out; a crash (KLayout also exits 1 on an uncaught exception). Exit 0 only when every
compared feature passed and nothing else failed. The launcher returns 1 when the kit folder or
klayout is missing or klayout runs past 300 s, and 2 on an unknown option.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, fields, is_dataclass, replace
from pathlib import Path

import klayout.db as kdb  # works inside KLayout 0.30 (its own Python) and in plain Python

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
KIT_SUBDIR = Path("ihp-sg13g2", "libs.tech", "klayout")
TIMEOUT_S = 300
MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim", "rppd": "rppd"}
PARAMS = {"nmosHV": ("w", "l", "ng"), "pmosHV": ("w", "l", "ng"), "cmim": ("w", "l"),
          "rppd": ("w", "l", "b")}
FAR = 100000  # nm: half-size of the window that cuts the poly below the Activ
PS_NM = 180   # nm: the rppd PCell's default ps, the model's ps (the project's PS)


# ---------------------------------------------------------------------------------------------
# Launcher (plain Python): find the kit folder and klayout, run this file inside KLayout.

def kit_folder(env: dict[str, str]) -> tuple[str | None, str]:
    """The kit's klayout folder (KLAYOUT_PATH, else $PDK_ROOT/ihp-sg13g2/libs.tech/klayout),
    or None and the reason."""
    if env.get("KLAYOUT_PATH"):
        for p in env["KLAYOUT_PATH"].split(os.pathsep):
            if Path(p, "tech", f"{TECHNOLOGY}.lyt").is_file():
                return env["KLAYOUT_PATH"], ""
        return None, (f"KLAYOUT_PATH={env['KLAYOUT_PATH']!r} holds no tech/{TECHNOLOGY}.lyt: "
                      f"it is not the IHP SG13G2 kit's klayout folder")
    if not env.get("PDK_ROOT"):
        return None, "neither KLAYOUT_PATH nor PDK_ROOT is set: the kit's klayout folder is unknown"
    k = Path(env["PDK_ROOT"]) / KIT_SUBDIR
    if not Path(k, "tech", f"{TECHNOLOGY}.lyt").is_file():
        return None, f"{k} holds no tech/{TECHNOLOGY}.lyt: the IHP SG13G2 kit is not at PDK_ROOT"
    return str(k), ""


def launch(argv: list[str], env: dict[str, str] | None = None) -> int:
    """`check pcells [--device SPEC] [--gds PATH]`: run the comparison in klayout -zz -r and
    return its exit code; 1 when it cannot run, 2 on a bad option."""
    env = dict(os.environ if env is None else env)
    extra: list[str] = []
    args = list(argv)
    while args:
        opt = args.pop(0)
        if opt in ("--device", "--gds") and args:
            extra += ["-rd", f"{opt[2:]}={args.pop(0)}"]
        else:
            print(f"pcell_compare: unknown option {opt!r}; usage: check pcells "
                  f"[--device 'nmosHV w=1u l=0.6u ng=1'] [--gds OUT.gds]", file=sys.stderr)
            return 2
    kit, why = kit_folder(env)
    if kit is None:
        print(f"pcell_compare: FAIL: {why}", file=sys.stderr)
        return 1
    exe = shutil.which("klayout", path=env.get("PATH"))
    if exe is None:
        print("pcell_compare: FAIL: klayout is not on PATH", file=sys.stderr)
        return 1
    env["KLAYOUT_PATH"] = kit
    cmd = [exe, "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"root={ROOT}"] + extra
    try:
        return subprocess.run(cmd, env=env, timeout=TIMEOUT_S).returncode
    except subprocess.TimeoutExpired:
        print(f"pcell_compare: FAIL: klayout did not finish in {TIMEOUT_S} s", file=sys.stderr)
        return 1


# ---------------------------------------------------------------------------------------------
# The comparison (inside KLayout).

@dataclass
class Device:
    pcell: str                      # nmosHV, pmosHV, cmim or rppd
    params: dict[str, str]          # PCell parameters as strings
    own: object = None              # HvMos, Rppd, or (w_um, l_um) of a cap unit; None: not drawn
    why: str = ""                   # why `own` is None
    used_by: list[str] = field(default_factory=list)

    @property
    def label(self) -> str:
        return self.pcell + " " + " ".join(f"{k}={v}" for k, v in self.params.items())


@dataclass
class Result:
    ok: bool
    what: str
    own: str
    kit: str


class Run:
    def __init__(self) -> None:
        self.failures = 0
        self.compared = 0

    def fail(self, msg: str) -> None:
        self.failures += 1
        print(f"FAIL    {msg}", flush=True)


def _um(v_nm: int) -> str:
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{s}u"


def _length_nm(s: str, name: str) -> int:
    t = s.strip()
    scale = {"u": 1000.0, "n": 1.0}.get(t[-1:]) if t else None
    try:
        if scale is None:
            raise ValueError
        v = float(t[:-1]) * scale
    except ValueError:
        raise ValueError(f"{name}: {s!r} is not a length in u or n") from None
    return round(v)


def _spec_device(spec: str, HvMos, Rppd) -> Device:
    """One device from 'PCELL k=v ...'; the project's device from the same values."""
    words = spec.split()
    if not words or words[0] not in PARAMS:
        raise ValueError(f"device {spec!r}: the PCell must be one of {', '.join(PARAMS)}")
    params: dict[str, str] = {}
    for w in words[1:]:
        k, eq, v = w.partition("=")
        if not eq or k not in PARAMS[words[0]]:
            raise ValueError(f"device {spec!r}: {w!r} is not one of "
                             f"{', '.join(p + '=' for p in PARAMS[words[0]])}")
        params[k] = v
    missing = [k for k in PARAMS[words[0]] if k not in params]
    if missing:
        raise ValueError(f"device {spec!r}: {', '.join(missing)} not given")
    dev = Device(words[0], params, used_by=["--device"])
    try:
        w = _length_nm(params["w"], "w") / 1000
        l = _length_nm(params["l"], "l") / 1000
        if words[0] == "cmim":
            dev.own = (w, l)
        elif words[0] == "rppd":
            if not params["b"].isdigit():
                raise ValueError(f"b: {params['b']!r} is not a whole number")
            dev.own = Rppd(w, l, int(params["b"]))
        else:
            dev.own = HvMos("n" if words[0] == "nmosHV" else "p", w, l, fingers=int(params["ng"]))
    except ValueError as e:
        dev.why = str(e)
    return dev


def _catalog_devices(run: Run) -> list[Device]:
    from cotmatchgen.catalog import listed
    from cotmatchgen.cells.cnci import Cnci
    from cotmatchgen.cells.logic import Gate
    from cotmatchgen.cells.outstage import OutputStage
    from cotmatchgen.cells.detector import Detector
    from cotmatchgen.cells.latch import StrobedLatch
    from cotmatchgen.primitives.caparray import CapArray
    from cotmatchgen.primitives.base import Primitive
    from cotmatchgen.primitives.mirror import CurrentMirror
    from cotmatchgen.primitives.mos import HvMos
    from cotmatchgen.primitives.pair import MatchedPair
    from cotmatchgen.primitives.rppd import Rppd
    from cotmatchgen.primitives.switch import MosSwitch

    found: dict[tuple, Device] = {}
    # netlist devices drawn as fingers of one shared strip: (cell, model key, l nm, finger w nm)
    strip_fingers: set[tuple] = set()

    def add_strip(cols: list[str], kind: str, wf_nm: int, l_nm: int, cell: str) -> None:
        """A MatchedPair or CurrentMirror strip of these column nets: its Activ, gates and S/D
        columns are those of one HvMos of all its gates (draw_strip builds them from that
        template), so that device is compared; the netlist's devices are fingers of it."""
        n = len(cols) - 1
        add_mos(HvMos(kind, wf_nm * n / 1000, l_nm / 1000, fingers=n), cell)
        strip_fingers.add((cell, "nmosHV" if kind == "n" else "pmosHV", l_nm, wf_nm))

    def add_mos(d: HvMos, cell: str) -> None:
        key = ("nmosHV" if d.kind == "n" else "pmosHV", d.w_nm, d.l_nm, d.fingers)
        if key not in found:
            found[key] = Device(key[0], {"w": _um(d.w_nm), "l": _um(d.l_nm), "ng": str(d.fingers)},
                                own=d)
        if cell not in found[key].used_by:
            found[key].used_by.append(cell)

    def add_switch(s: MosSwitch, cell: str) -> None:
        for k in s.kinds:
            for d in s.devices(k):
                if d is not None:
                    add_mos(d, cell)

    def add_rppd(r: Rppd, cell: str) -> None:
        key = ("rppd", _nm_of_um(r.w), _nm_of_um(r.l), r.bends)
        if key not in found:
            found[key] = Device("rppd", {"w": _um(key[1]), "l": _um(key[2]), "b": str(r.bends)},
                                own=replace(r, ring=False, cell_name=""))
        if cell not in found[key].used_by:
            found[key].used_by.append(cell)

    def add_prim(prim, cell: str) -> None:
        if isinstance(prim, HvMos):
            add_mos(prim, cell)
        elif isinstance(prim, MosSwitch):
            add_switch(prim, cell)
        elif isinstance(prim, Cnci):
            for d in (prim.mpck, prim.mpneu, prim.mnneu, prim.mnck):
                add_mos(d, cell)
            add_switch(prim.sw1, cell)
        elif isinstance(prim, CapArray):
            w, l = prim.w, prim.l
            key = ("cmim", round(w * 1000), round(l * 1000))
            if key not in found:
                found[key] = Device("cmim", {"w": _um(key[1]), "l": _um(key[2])}, own=(w, l))
            found[key].used_by.append(cell)
        elif isinstance(prim, MatchedPair):
            d = prim.device()
            add_strip(prim.col_nets(), prim.kind, d.wf, d.l_nm, cell)
        elif isinstance(prim, CurrentMirror):
            d = prim.ref_device()
            for cols in prim.strips():
                add_strip(cols, "p", d.wf, d.l_nm, cell)
        elif isinstance(prim, (Gate, OutputStage)):
            # each gate's strips, each built by draw_strip from the HvMos of all its gates
            for g in ([prim] if isinstance(prim, Gate) else prim.subckts()):
                for kind, wf_nm, l_nm, n in g.strips():
                    add_mos(HvMos(kind, wf_nm * n / 1000, l_nm / 1000, fingers=n), cell)
                    strip_fingers.add((cell, "nmosHV" if kind == "n" else "pmosHV", l_nm, wf_nm))
        elif isinstance(prim, Rppd):
            pass  # added above
        elif isinstance(prim, StrobedLatch):
            # a composition of primitives and gates only: the devices of its subcircuits
            for sub in prim.subckts():
                add_prim(sub, cell)
        elif isinstance(prim, Detector):
            # a composition: the devices of its subcircuits and its own single devices
            for sub in prim.subckts():
                add_prim(sub, cell)
            for d in (prim.g0_pullup, prim.ramp_switch, prim.ref_switch):
                add_mos(d, cell)
        else:
            run.fail(f"listed cell {cell} ({type(prim).__name__}): this check does not know its "
                     f"devices; none of them is compared, other than an Rppd held in its fields")

    for prim in listed():
        cell = prim.name
        for r in _held(prim, Primitive):
            if isinstance(r, Rppd):
                add_rppd(r, cell)
        add_prim(prim, cell)
        # every kit device of the cell's netlist must be among the compared devices
        for line in prim.spice().splitlines():
            toks = line.split()
            if not toks or not toks[0].upper().startswith("X") or not any("=" in t for t in toks):
                continue
            first = next(i for i, t in enumerate(toks) if "=" in t)
            model = toks[first - 1]
            kv = dict(t.split("=", 1) for t in toks[first:])
            if model not in MODELS:
                run.fail(f"listed cell {cell}: netlist device {toks[0]} ({model}) has no PCell "
                         f"comparison in this check")
                continue
            try:
                if model == "cap_cmim":
                    key = ("cmim", _length_nm(kv["w"], "w"), _length_nm(kv["l"], "l"))
                elif model == "rppd":
                    key = ("rppd", _length_nm(kv["w"], "w"), _length_nm(kv["l"], "l"),
                           int(kv.get("b", "0")))
                else:
                    key = (MODELS[model], _length_nm(kv["w"], "w"), _length_nm(kv["l"], "l"),
                           int(kv.get("ng", "1")))
            except (KeyError, ValueError) as e:
                run.fail(f"listed cell {cell}: netlist line {line.strip()!r} not read: {e}")
                continue
            if key[0] in ("nmosHV", "pmosHV") and \
                    (cell, key[0], key[2], key[1] // max(key[3], 1)) in strip_fingers:
                continue  # fingers of a compared strip
            if key not in found:
                run.fail(f"listed cell {cell}: netlist device {toks[0]} {model} "
                         f"{' '.join(toks[first:])} is not among the drawn devices compared")
    return list(found.values())


def _nm_of_um(v_um: float) -> int:
    return round(v_um * 1000)


def _held(obj, base, seen: set[int] | None = None) -> list:
    """`obj` itself if it is a `base`, and every `base` instance in its dataclass fields, in
    tuples and lists there, and so on down; each object once."""
    seen = set() if seen is None else seen
    if id(obj) in seen:
        return []
    seen.add(id(obj))
    out = [obj] if isinstance(obj, base) else []
    if is_dataclass(obj) and not isinstance(obj, type):
        for f in fields(obj):
            out += _held(getattr(obj, f.name), base, seen)
    elif isinstance(obj, (tuple, list)):
        for item in obj:
            out += _held(item, base, seen)
    return out


def _region(cell, name: str):
    """Every shape of the named layer (all layer indexes of that GDS number and datatype) in
    the cell and below it, flat."""
    from cotmatchgen import tech
    num, dt = tech.LAYERS[name]
    ly = cell.layout()
    r = kdb.Region()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer == num and info.datatype == dt:
            r.insert(cell.begin_shapes_rec(li))
    return r


def _boxes(region) -> list:
    """Merged polygons as boxes, sorted by left then bottom; a polygon that is not a box is
    kept as its bounding box and flagged by `_all_boxes`."""
    return sorted((p.bbox() for p in region.merged().each()), key=lambda b: (b.left, b.bottom))


def _all_boxes(region) -> bool:
    return all(p.is_box() for p in region.merged().each())


def _box_str(b) -> str:
    return f"({b.left},{b.bottom};{b.right},{b.top})"


def _short_outline(region) -> str:
    """_outline_str, or the count, area and bounding box of a polygon of many points."""
    polys = list(region.merged().each())
    if polys and sum(p.num_points_hull() for p in polys) > 16:
        return (f"{len(polys)} polygon(s) of {region.merged().area()} nm2 in "
                f"{_box_str(region.bbox())}")
    return _outline_str(region)


def _outline_str(region) -> str:
    polys = list(region.merged().each())
    if not polys:
        return "none"
    if all(p.is_box() for p in polys):
        return "; ".join("box " + _box_str(p.bbox()) for p in polys)
    return f"{len(polys)} polygon(s): " + "; ".join(str(p) for p in polys)


def _sizes(region) -> str:
    s = sorted({(b.width(), b.height()) for b in (p.bbox() for p in region.each())})
    return ", ".join(f"{w} x {h}" for w, h in s) + f" nm ({region.count()} cuts)" if s else "none"


def _enclosure(inner_box, outer_region) -> tuple[int, int, int, int] | None:
    """Enclosure of a box by a region's bounding box: left, bottom, right, top, in nm; None if
    the layer is absent."""
    if outer_region.is_empty():
        return None
    o = outer_region.bbox()
    return (inner_box.left - o.left, inner_box.bottom - o.bottom, o.right - inner_box.right,
            o.top - inner_box.top)


def _enc_str(e) -> str:
    return "absent" if e is None else "left {}, bottom {}, right {}, top {} nm".format(*e)


def _at_least(what: str, own_inner, kit_inner, own_region, kit_region) -> Result:
    """The project's inner box grown by the PCell's four enclosures must lie inside the
    project's layer."""
    ek = _enclosure(kit_inner, kit_region)
    eo = _enclosure(own_inner, own_region)
    if ek is None or min(ek) < 0 or not (kdb.Region(kit_inner) - kit_region).is_empty():
        return Result(False, what + " (PCell's own enclosure not readable)", _enc_str(eo), _enc_str(ek))
    grown = kdb.Box(own_inner.left - ek[0], own_inner.bottom - ek[1],
                    own_inner.right + ek[2], own_inner.top + ek[3])
    ok = (kdb.Region(grown) - own_region).is_empty()
    return Result(ok, what + " (at least the PCell's)", _enc_str(eo), _enc_str(ek))


def _covers(what: str, own_inner, kit_inner, own_region, kit_region) -> Result:
    """The PCell's layer, both drawings aligned on the same anchor, must lie inside the
    project's layer (shape by shape, so a notched layer is judged by its shape, not by its
    bounding box). The bounding-box enclosures of the inner box are printed to read."""
    eo, ek = _enclosure(own_inner, own_region), _enclosure(kit_inner, kit_region)
    if kit_region.is_empty():
        return Result(False, what + " (the PCell draws none)", _enc_str(eo), _enc_str(ek))
    out = (kit_region - own_region).merged()
    return Result(out.is_empty(), what + " (the PCell's shape inside the project's)",
                  f"{_enc_str(eo)} (bounding box)",
                  f"{_enc_str(ek)} (bounding box), {out.area()} nm2 of it outside the project's")


def _aligned(cell, names: tuple[str, ...], anchor: str) -> dict:
    regs = {n: _region(cell, n) for n in names}
    a = regs[anchor]
    if a.is_empty():
        raise ValueError(f"no {anchor} drawn")
    ll = a.bbox().p1
    return {n: r.moved(-ll.x, -ll.y) for n, r in regs.items()}


MOS_LAYERS = ("Activ", "GatPoly", "Cont", "ThickGateOx", "pSD", "nSD", "NWell", "HeatTrans", "Substrate")
CAP_LAYERS = ("MIM", "Vmim", "Metal5", "TopMetal1")


def _wl(b) -> str:
    return "missing" if b is None else f"W {b.height()} x L {b.width()} nm"


def _ll(b) -> str:
    return "missing" if b is None else f"({b.left}, {b.bottom}) nm"


def _caps(boxes: list) -> str:
    return "; ".join(f"x {b.left}..{b.right}, {-b.bottom} nm below" for b in boxes) or "none"


def _over(layer, activ) -> str:
    r = layer & activ
    return "none" if r.is_empty() else f"{r.area()} nm2"


def _beyond_top(poly, activ_box) -> str:
    r = poly & kdb.Region(kdb.Box(-FAR, activ_box.top, FAR, FAR))
    return "none" if r.is_empty() else f"{r.bbox().top - activ_box.top} nm"


def _centres(region) -> str:
    return " ".join(f"({b.center().x},{b.center().y})" for b in _boxes(region)) or "none"


def _same_sizes(own: str, kit: str) -> bool:
    return kit != "none" and own.split(" nm")[0] == kit.split(" nm")[0]


def compare_mos(dev: Device, own_cell, kit_cell) -> tuple[list[Result], list[tuple[str, str]]]:
    o = _aligned(own_cell, MOS_LAYERS, "Activ")
    k = _aligned(kit_cell, MOS_LAYERS, "Activ")
    res: list[Result] = []
    ch_o = _boxes(o["Activ"] & o["GatPoly"])
    ch_k = _boxes(k["Activ"] & k["GatPoly"])
    res.append(Result(len(ch_o) == len(ch_k) and _all_boxes(o["Activ"] & o["GatPoly"]),
                      "channel (Activ AND GatPoly): box count", str(len(ch_o)), str(len(ch_k))))
    for i in range(max(len(ch_o), len(ch_k))):
        bo = ch_o[i] if i < len(ch_o) else None
        bk = ch_k[i] if i < len(ch_k) else None
        both = bo is not None and bk is not None
        res.append(Result(both and (bo.height(), bo.width()) == (bk.height(), bk.width()),
                          f"channel {i + 1}: W x L", _wl(bo), _wl(bk)))
        res.append(Result(both and bo.p1 == bk.p1, f"channel {i + 1}: lower-left from Activ's",
                          _ll(bo), _ll(bk)))
    ao, ak = o["Activ"].merged(), k["Activ"].merged()
    act_o, act = ao.bbox(), ak.bbox()
    res.append(Result((ao ^ ak).is_empty(), "Activ outline (merged)", _outline_str(ao),
                      _outline_str(ak)))
    below = kdb.Region(kdb.Box(-FAR, -FAR, FAR, 0))
    cap_o, cap_k = _boxes(o["GatPoly"] & below), _boxes(k["GatPoly"] & below)
    res.append(Result([(b.left, b.right, b.bottom) for b in cap_o]
                      == [(b.left, b.right, b.bottom) for b in cap_k],
                      "GatPoly end cap beyond Activ, far side (below)", _caps(cap_o), _caps(cap_k)))
    res.append(_at_least("ThickGateOx enclosure of Activ", act_o, act, o["ThickGateOx"],
                         k["ThickGateOx"]))
    if dev.pcell == "pmosHV":
        res.append(_at_least("pSD enclosure of Activ", act_o, act, o["pSD"], k["pSD"]))
        res.append(_at_least("NWell enclosure of Activ", act_o, act, o["NWell"], k["NWell"]))
        absent = ("nSD",)
    else:
        absent = ("pSD", "nSD", "NWell")
    for n in absent:
        res.append(Result((o[n] & ao).is_empty() and (k[n] & ak).is_empty(),
                          f"{n} over Activ (none)", _over(o[n], ao), _over(k[n], ak)))
    so, sk = _sizes(o["Cont"]), _sizes(k["Cont"])
    res.append(Result(_same_sizes(so, sk) and sk.startswith("160 x 160 nm"), "contact size", so, sk))
    skipped = [
        ("GatPoly beyond Activ on the gate-contact side (above)",
         f"project {_beyond_top(o['GatPoly'], act_o)}, PCell {_beyond_top(k['GatPoly'], act)}: "
         f"the project's gate reaches its own gate contact there (and a poly strap joins the "
         f"fingers), by design"),
        ("contact count and positions",
         f"project {(o['Cont'] & ao).count()} on Activ, PCell {(k['Cont'] & ak).count()} on Activ: "
         f"the project draws its own contact rows; the kit's DRC deck checks them in signoff"),
        ("gate contacts", f"project {(o['Cont'] - ao).count()}, PCell {(k['Cont'] - ak).count()}: "
         f"the PCell has no gate contact"),
        ("Metal1, Metal1.pin, Metal2, Via1", "wiring: the project's columns, gate strip, source "
         "strap and drain join are its own"),
        ("HeatTrans (51/0)", f"project {_outline_str(o['HeatTrans'])}, PCell "
         f"{_outline_str(k['HeatTrans'])}: a marker over each gate; it does not shape the "
         f"channel, implants or well"),
        ("TEXT (63/0) and GatPoly.pin", "labels and pin shapes of the PCell"),
    ]
    if dev.pcell == "pmosHV":
        skipped.append(("Substrate (40/0)", f"project {_outline_str(o['Substrate'])}, PCell "
                        f"{_outline_str(k['Substrate'])}: a marker patch of the PCell, not drawn "
                        f"by HvMos.draw_device"))
    return res, skipped


def compare_cap(dev: Device, own_cell, kit_cell) -> tuple[list[Result], list[tuple[str, str]]]:
    o = _aligned(own_cell, CAP_LAYERS, "MIM")
    k = _aligned(kit_cell, CAP_LAYERS, "MIM")
    res: list[Result] = []
    mo, mk = _boxes(o["MIM"]), _boxes(k["MIM"])
    wl = ["; ".join(f"w {b.width()} x l {b.height()} nm" for b in bs) or "none" for bs in (mo, mk)]
    res.append(Result(len(mo) == len(mk) == 1 and _all_boxes(o["MIM"])
                      and (mo[0].width(), mo[0].height()) == (mk[0].width(), mk[0].height()),
                      "MIM box", wl[0], wl[1]))
    so, sk = _sizes(o["Vmim"]), _sizes(k["Vmim"])
    res.append(Result(_same_sizes(so, sk), "Vmim cut size", so, sk))
    res.append(_at_least("Metal5 enclosure of MIM", o["MIM"].bbox(), k["MIM"].bbox(),
                         o["Metal5"], k["Metal5"]))
    skipped = [
        ("Vmim count and positions",
         f"project {_centres(o['Vmim'])}, PCell {_centres(k['Vmim'])} (centres, nm): the "
         f"project spreads its own cuts; the kit's DRC deck checks them in signoff"),
        ("TopMetal1", f"project {_outline_str(o['TopMetal1'])}, PCell {_outline_str(k['TopMetal1'])}: "
         f"the project's top plate is one TopMetal1 sheet drawn by CapArray.draw over the whole "
         f"array, not by the unit"),
        ("pin shapes and TEXT", "labels of the PCell"),
    ]
    return res, skipped


RPPD_LAYERS = ("PolyRes", "GatPoly", "Cont", "SalBlock", "pSD", "EXTBlock", "nSD", "Metal1",
               "Metal1.pin", "HeatRes")


def _stripes(body, w: int, ps: int) -> tuple[list, list, bool, str]:
    """The merged body as b + 1 stripe columns w wide at pitch w + ps from its left edge:
    (segments, bends, every piece a box, why not read). Each piece of the body in a gap
    between two columns, widened by w on both sides, is a bend; the body less the bends gives
    the segments."""
    bb = body.bbox()
    n = round((bb.width() + ps) / (w + ps))
    if n < 1 or n * (w + ps) - ps != bb.width():
        return [], [], False, (f"the body is {bb.width()} nm wide, not a whole number of "
                               f"{w} nm stripes at {w + ps} nm pitch")
    bends, boxes = [], True
    for i in range(n - 1):
        x = bb.left + i * (w + ps) + w
        pieces = (body & kdb.Region(kdb.Box(x, bb.bottom, x + ps, bb.top))).merged()
        for piece in pieces.each():
            boxes = boxes and piece.is_box()
            pb = piece.bbox()
            bends.append(kdb.Box(x - w, pb.bottom, x + ps + w, pb.top))
    segs = (body - kdb.Region(bends)).merged()
    boxes = boxes and _all_boxes(segs)
    key = lambda b: (b.left, b.bottom)  # noqa: E731
    return sorted((p.bbox() for p in segs.each()), key=key), sorted(bends, key=key), boxes, ""


def _heads(gatpoly, body) -> list:
    """The GatPoly beyond the body: merged, the body cut away; boxes left to right."""
    return _boxes(gatpoly.merged() - body)


def _head_place(h, body_box) -> str:
    if h is None:
        return "missing"
    below = h.center().y < body_box.center().y
    edge = h.top if below else h.bottom
    return f"x {h.left}..{h.right} nm, {'below' if below else 'above'} the body, edge at y {edge} nm"


def _head_size(h) -> str:
    return "missing" if h is None else f"w {h.width()} x {h.height()} nm beyond the body"


def _per_head(cont, heads) -> str:
    n = [(cont & kdb.Region(h)).count() for h in heads]
    return (", ".join(str(k) for k in n) or "no head") + f" ({cont.count()} in all)"


def _texts(cell, name: str) -> str:
    from cotmatchgen import tech
    ly = cell.layout()
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) == tech.LAYERS[name]:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_text():
                    out.append(repr(it.shape().text_string))
                it.next()
    return ", ".join(out) or "none"


def compare_rppd(dev: Device, own_cell, kit_cell) -> tuple[list[Result], list[tuple[str, str]]]:
    o = _aligned(own_cell, RPPD_LAYERS, "PolyRes")
    k = _aligned(kit_cell, RPPD_LAYERS, "PolyRes")
    res: list[Result] = []
    bo, bk = o["PolyRes"].merged(), k["PolyRes"].merged()
    area = [f"{b.count()} polygon(s), {b.area()} nm2" for b in (bo, bk)]
    res.append(Result(area[0] == area[1], "PolyRes body (merged): polygons and area", *area))
    res.append(Result(bo.bbox() == bk.bbox(), "PolyRes body: bounding box",
                      _box_str(bo.bbox()), _box_str(bk.bbox())))
    res.append(Result((bo ^ bk).is_empty(), "PolyRes body: outline (aligned on the body)",
                      f"{(bo - bk).merged().area()} nm2 outside the PCell's",
                      f"{(bk - bo).merged().area()} nm2 outside the project's"))
    w = _length_nm(dev.params["w"], "w")
    so, bend_o, box_o, why_o = _stripes(bo, w, PS_NM)
    sk, bend_k, box_k, why_k = _stripes(bk, w, PS_NM)
    res.append(Result(box_o and box_k, "PolyRes body: every segment and bend a box "
                      f"(stripes {w} nm wide at {w + PS_NM} nm pitch)",
                      "yes" if box_o else f"no {why_o}".rstrip(),
                      "yes" if box_k else f"no {why_k}".rstrip()))
    res.append(Result(len(so) == len(sk) and len(bend_o) == len(bend_k),
                      "PolyRes body: segment and bend count", f"{len(so)} and {len(bend_o)}",
                      f"{len(sk)} and {len(bend_k)}"))
    for i in range(max(len(so), len(sk))):
        a = so[i] if i < len(so) else None
        b = sk[i] if i < len(sk) else None
        wl = ["missing" if x is None else f"w {x.width()} x l {x.height()} nm" for x in (a, b)]
        res.append(Result(a is not None and b is not None and wl[0] == wl[1],
                          f"segment {i + 1}: w x l", *wl))
        ll = [_ll(x) for x in (a, b)]
        res.append(Result(a is not None and b is not None and ll[0] == ll[1],
                          f"segment {i + 1}: lower-left from the body's", *ll))
    for i in range(max(len(bend_o), len(bend_k))):
        a = bend_o[i] if i < len(bend_o) else None
        b = bend_k[i] if i < len(bend_k) else None
        sp = ["missing" if x is None else f"x {x.left}..{x.right}, y {x.bottom}..{x.top} nm"
              for x in (a, b)]
        res.append(Result(a is not None and b is not None and sp[0] == sp[1],
                          f"bend {i + 1}: place", *sp))
    ho, hk = _heads(o["GatPoly"], bo), _heads(k["GatPoly"], bk)
    res.append(Result(len(ho) == len(hk) and _all_boxes(o["GatPoly"].merged() - bo),
                      "heads (GatPoly beyond the body): count", str(len(ho)), str(len(hk))))
    for i in range(max(len(ho), len(hk))):
        a = ho[i] if i < len(ho) else None
        b = hk[i] if i < len(hk) else None
        both = a is not None and b is not None
        res.append(Result(both and (a.width(), a.height()) == (b.width(), b.height()),
                          f"head {i + 1}: width x length beyond the body", _head_size(a),
                          _head_size(b)))
        po, pk = _head_place(a, bo.bbox()), _head_place(b, bk.bbox())
        res.append(Result(both and po == pk, f"head {i + 1}: place", po, pk))
    zo, zk = _sizes(o["Cont"]), _sizes(k["Cont"])
    res.append(Result(_same_sizes(zo, zk), "head contact size", zo, zk))
    co, ck = _per_head(o["Cont"], ho), _per_head(k["Cont"], hk)
    res.append(Result(co == ck, "contact count per head, left to right", co, ck))
    so_, sk_ = o["SalBlock"].merged(), k["SalBlock"].merged()
    res.append(Result(not sk_.is_empty() and (so_ ^ sk_).is_empty(),
                      "SalBlock (merged, aligned on the body): equal",
                      f"{_enc_str(_enclosure(bo.bbox(), so_))} (bounding box)",
                      f"{_enc_str(_enclosure(bk.bbox(), sk_))} (bounding box)"
                      + ("" if (so_ ^ sk_).is_empty() else
                         f", {(so_ ^ sk_).merged().area()} nm2 differ")))
    dev_o = (bo + o["GatPoly"]).bbox()
    dev_k = (bk + k["GatPoly"]).bbox()
    for n in ("pSD", "EXTBlock"):
        res.append(_covers(f"{n} cover of body and heads", dev_o, dev_k, o[n], k[n]))
    res.append(Result((o["nSD"] & bo).is_empty() and (k["nSD"] & bk).is_empty(),
                      "nSD over the body (none)", _over(o["nSD"], bo), _over(k["nSD"], bk)))
    skipped = [
        ("contact positions", f"project {_centres(o['Cont'])}, PCell {_centres(k['Cont'])} "
         f"(centres, nm): size and count per head are compared; the kit's DRC deck checks the "
         f"enclosures in signoff"),
        ("Metal1 pads", f"project {_outline_str(o['Metal1'])}, PCell {_outline_str(k['Metal1'])}: "
         f"the pads are wiring, where the cell's own Metal1 lands; the kit's DRC deck checks "
         f"them and LVS the connection in signoff"),
        ("Metal1.pin (8/2)", f"project {_outline_str(o['Metal1.pin'])}, PCell "
         f"{_outline_str(k['Metal1.pin'])}: pin shapes; the project draws its pins on the top "
         f"cell only (Primitive.gds)"),
        ("HeatRes (52/0)", f"project {_short_outline(o['HeatRes'])}, PCell "
         f"{_short_outline(k['HeatRes'])}: a marker over the body; the kit's LVS deck derives "
         f"rppd from PolyRes, pSD and SalBlock without it"),
        ("TEXT (63/0)", f"PCell label {_texts(kit_cell, 'TEXT')}, project "
         f"{_texts(own_cell, 'TEXT')}: a label of the PCell"),
        ("substrate ring", "Rppd(ring=True) draws a GuardRing around the device; the PCell "
         "has none; the ring is not part of this comparison"),
    ]
    return res, skipped


def _own_cell(ly, dev: Device):
    from cotmatchgen.primitives.caparray import CapArray
    cell = ly.create_cell(f"own_{dev.pcell}_" + "_".join(v for v in dev.params.values()))
    if dev.pcell == "cmim":
        w, l = dev.own  # type: ignore[misc]
        CapArray((("U", 1),), w=w, l=l, ring=False)._unit(cell, 0, 0, plate=True)
    elif dev.pcell == "rppd":
        replace(dev.own, ring=False).draw(cell)  # type: ignore[type-var]
    else:
        dev.own.draw_device(cell)  # type: ignore[union-attr]
    if cell.is_empty():
        raise ValueError("the project's drawing is empty")
    return cell


def _kit_cell(ly, dev: Device, run: Run):
    lib = kdb.Library.library_by_name(LIBRARY, TECHNOLOGY) or kdb.Library.library_by_name(LIBRARY)
    decl = lib.layout().pcell_declaration(dev.pcell)
    if decl is None:
        run.fail(f"{dev.label}: PCell {dev.pcell} is not in {LIBRARY}")
        return None
    names = {p.name for p in decl.get_parameters()}
    bad = [n for n in dev.params if n not in names]
    if bad:
        run.fail(f"{dev.label}: PCell {dev.pcell} has no parameter {', '.join(bad)}")
        return None
    cell = ly.create_cell(dev.pcell, LIBRARY, dict(dev.params))
    if cell is None:
        run.fail(f"{dev.label}: PCell did not load (None)")
        return None
    if cell.is_empty() or cell.bbox().empty():
        run.fail(f"{dev.label}: PCell drew nothing: it refused the parameters "
                 f"(its error, if it gave one, is printed above)")
        return None
    kept = cell.pcell_parameters_by_name()
    changed = [f"{n}={kept.get(n)!r}" for n, v in dev.params.items() if str(kept.get(n)) != v]
    if changed:
        run.fail(f"{dev.label}: PCell did not keep the parameters: {', '.join(changed)}")
        return None
    return cell


def compare(ly, top, dev: Device, x: int, run: Run) -> int:
    """Compare one device; place both beside each other at x in `top`; returns the next x."""
    print(f"\n== {dev.label}   (used by: {', '.join(dev.used_by)})", flush=True)
    kit = _kit_cell(ly, dev, run)
    own = None
    if dev.own is None:
        run.fail(f"{dev.label}: the project's device is not drawn: {dev.why}")
    else:
        try:
            own = _own_cell(ly, dev)
        except ValueError as e:
            run.fail(f"{dev.label}: the project's device is not drawn: {e}")
    if kit is None or own is None:
        return x
    top.insert(kdb.CellInstArray(own.cell_index(), kdb.Trans(x - own.bbox().left, 0)))
    y = own.bbox().top - kit.bbox().bottom + 3000  # the PCell above the project's drawing
    top.insert(kdb.CellInstArray(kit.cell_index(), kdb.Trans(x - kit.bbox().left, y)))
    fn = {"cmim": compare_cap, "rppd": compare_rppd}.get(dev.pcell, compare_mos)
    results, skipped = fn(dev, own, kit)
    for r in results:
        run.compared += 1
        if not r.ok:
            run.failures += 1
        print(f"{'PASS' if r.ok else 'FAIL'}    {r.what}: project {r.own}; PCell {r.kit}", flush=True)
    for what, why in skipped:
        print(f"not compared  {what}: {why}", flush=True)
    return x + max(own.bbox().width(), kit.bbox().width()) + 3000


def main_in_klayout(g: dict) -> int:
    run = Run()
    root = Path(g.get("root") or ROOT).resolve()
    import pya
    print(f"pcell_compare: IHP SG13G2, library {LIBRARY}, technology {TECHNOLOGY}; "
          f"{pya.Application.instance().version()}; "
          f"KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH', '(not set)')}; repository {root}", flush=True)
    if not kdb.Technology.has_technology(TECHNOLOGY):
        run.fail(f"technology {TECHNOLOGY!r} is not loaded: KLAYOUT_PATH does not hold the IHP "
                 f"SG13G2 kit's klayout folder")
    if kdb.Library.library_by_name(LIBRARY) is None:
        run.fail(f"library {LIBRARY!r} is not loaded: KLAYOUT_PATH does not hold the IHP SG13G2 "
                 f"kit's klayout folder (libraries: {', '.join(kdb.Library.library_names())})")
    if run.failures:
        print(f"pcell_compare: FAIL: the kit is missing; nothing compared", flush=True)
        return 1
    sys.path.insert(0, str(root))
    import cotmatchgen
    if Path(cotmatchgen.__file__).resolve().parent != root / "cotmatchgen":
        run.fail(f"cotmatchgen imported from {cotmatchgen.__file__}, not from {root}")
        return 1
    from cotmatchgen import draw
    from cotmatchgen.primitives.mos import HvMos
    from cotmatchgen.primitives.rppd import Rppd
    spec = g.get("device")
    if spec:
        try:
            devices = [_spec_device(spec, HvMos, Rppd)]
        except ValueError as e:
            run.fail(str(e))
            return 1
    else:
        devices = _catalog_devices(run)
        if not devices:
            run.fail("no device found in the listed cells")
    ly = draw.new_layout()
    ly.technology_name = TECHNOLOGY
    top = ly.create_cell("pcell_compare")
    x = 0
    for dev in devices:
        try:
            x = compare(ly, top, dev, x, run)
        except Exception as e:  # a crash in one device fails the run, the others still run
            run.fail(f"{dev.label}: the comparison crashed: {type(e).__name__}: {e}")
    if g.get("gds"):
        ly.write(str(g["gds"]))
        print(f"\nlayout with both drawings side by side: {g['gds']}", flush=True)
    verdict = "PASS" if run.failures == 0 else "FAIL"
    print(f"\npcell_compare: {verdict}: {len(devices)} devices, {run.compared} features compared, "
          f"{run.failures} failures", flush=True)
    return 0 if run.failures == 0 else 1


if __name__ == "__main__":
    if str(ROOT) not in sys.path:       # run as a file inside KLayout
        sys.path.insert(0, str(ROOT))
    from cotmatchgen import draw
    if draw.in_klayout():
        sys.exit(main_in_klayout(globals()))
    sys.exit(launch(sys.argv[1:]))
