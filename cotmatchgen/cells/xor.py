"""The layout of the XOR input gate xorsw: G = NOT (SW3 . (A XOR B)) (cells/logic.py; its device
table FUNCTIONS["xorsw"] is the schematic). Seven sg13_hv_nmos and seven sg13_hv_pmos of one
finger each, drawn in shared-diffusion strips of HvMos geometry (pair.draw_strip).

Rows. The NMOS devices share one Activ strip along the Euler path G-N2-VSS-N-VSS-N1-X-VSS
(MN6 MN7 MN1 MN2 MN4 MN3 MN5; gates SW3 X A B B A N). The PMOS network has four nodes of odd
degree (VDD, N, P2, X), so it takes two strips: VDD-G-VDD-P1-N (MP6 MP7 MP1 MP2; gates SW3 X A
B) and P2-VDD-P2-X (MP4 MP3 MP5; gates B A N), 0.21 um apart (Act.b). Both rows then carry the
gates in one order, SW3 X A B B A N. The column and gate nets are walked from the device table
(a device whose terminals do not continue the path raises), so the drawing follows the table;
source and drain may come out swapped against it, which LVS accepts. Each strip's source strap
joins its VSS or VDD columns; the two PMOS straps are joined across the break.

Stack, bottom to top (cell frame before the move to the origin; wn, wp the finger widths):

    SN       Metal2 over the NMOS source strap: SW3 to the left edge, A to the right edge
    NMOS     Activ 0 .. wn, gate contacts up; Via1 on the gate bars at wn + 0.325 um
    T_low    Metal1 track 0.5 um above those vias (two pads and M2.b): X
    slot     n+ n-well ring side, 0.36 um, its Activ 1.24 um above the NMOS Activ
             (NW.d1 + NW.e1: the ring's NWell starts 0.62 um above the NMOS Activ)
    T_high   Metal1 track 0.22 um (M1.e) above the slot: G (the output) and N
    PMOS     mirrored, gate contacts down, Via1 on the gate bars 0.5 um above T_high
    SP       Metal2 over the PMOS source strap: B to the right edge

Wiring between the rows is Metal2 lines across the channel, each from a Via1 on a gate bar or
on an S/D column to its net's track, or from an NMOS gate bar to the PMOS gate bar of the same
input: SW3, X, A (twice) and B. The two A gates of a row join on SN; the two B gates of a row
are adjacent and share a gate bar (across the strip break in the PMOS row); P2's two columns
join on a Metal2 strap at the Activ. The router (draw_xorsw.route, on Metal2 of
cells/strip.py) picks the x of each line nearest its gates, clear by M2.b of every Metal2
shape of another net (box to box) and with Via1 cuts either shared or V1.b apart; a line whose
two ends have no common clear x is drawn in two parts joined by a jog halfway between the
tracks (at most JOG_MAX wide). The PMOS row's x offset is the least one, from where its G
column clears SW3's line, for which every line is found (tried in 10 nm steps over 1 um); a
size for which none is found raises ValueError naming the line (such as wp 0.5 um, lp 0.55 um
with wn 0.5 um, ln 0.6 um).

Rings. With `ring` (Gate.ring, True for the listed cell) the n+ n-well ring (VDD) stands
around the PMOS row with its lower side in the slot, and one p+ substrate ring (VSS) around
the whole cell, 0.62 um (NW.f1) outside the n-well's edge, whose lower side passes 0.22 um
below the NMOS strap: each MOS gate lies in a closed ring of its kind (checks/rings.py). The
source straps are bridged on Metal1 to their rings. Unlike cnci, whose two rings stand side by
side, the substrate ring holds the n-well ring: the slot between the rows then holds one ring
side, 1.24 um above the NMOS Activ, where side-by-side rings would put two sides and the
1.24 um between their Activ (NW.f1 + NW.e1) there; the rows of a gate without rings stand that
much closer where the detector places eight in shared rings. Without `ring` the cell is the two
rows with their implants, wells and thick oxide and an empty slot; its VDD and VSS pins are
the straps, and its bodies are left to the rings of the level above (signoff's lvs needs them).

Ports, labelled on metal in the top cell: A and SW3 on SN, B on SP (Metal2, each reaching the
cell's edge), G on T_high (Metal1), VDD and VSS on the rings (or straps), Metal1. Every
coordinate is on the 5 nm grid; thick oxide is one box over the whole cell (TGO.e).
"""

from __future__ import annotations

import klayout.db as kdb

from .. import draw, tech
from ..primitives.mos import GATE_M1, GATE_POLY_TOP, STRAP
from ..primitives.pair import POLY_BAR, draw_strip, gate_bar, gate_groups
from ..primitives.ring import GuardRing
from .strip import (GATE_VIA, H, LH, M1E, SLOT, GateSpec, Metal2, NoRoom, clamp, pad,
                    place_sub_ring, trail, vline)

FUNCTION = "xorsw"
# device order along each strip, and the net each strip starts on
NMOS_PATH = ("G", ("MN6", "MN7", "MN1", "MN2", "MN4", "MN3", "MN5"))
PMOS_TRAILS = (("VDD", ("MP6", "MP7", "MP1", "MP2")), ("P2", ("MP4", "MP3", "MP5")))

SEP = H + tech.RULES["M2.b"] + LH      # Metal2 line to another net's via pad, 455 nm
BREAK = tech.RULES["Act.b"]            # Activ space between the two PMOS strips
M1B = tech.RULES["M1.b"]
PITCH = 2 * H + tech.RULES["M2.b"]     # a gate via row to its track: their Metal2 pads clear
STRAP_MID = (STRAP[0] + STRAP[1]) // 2  # source strap centre below the Activ (before ext)
JOG_MAX = 1000                         # the widest jog tried between an NMOS and a PMOS bar
OFFSET_SPAN, OFFSET_STEP = 1000, 10    # PMOS row offsets tried beyond the least one


def strips(devices: tuple) -> tuple[tuple[list[str], list[str]], list[tuple[list[str], list[str]]]]:
    """(cols, gates) of the NMOS strip and of each PMOS strip; every device used once."""
    n = trail(devices, *NMOS_PATH, FUNCTION)
    p = [trail(devices, start, names, FUNCTION) for start, names in PMOS_TRAILS]
    used = list(NMOS_PATH[1]) + [d for _, names in PMOS_TRAILS for d in names]
    table = [d[0] for d in devices]
    if sorted(used) != sorted(table):
        raise ValueError(f"{FUNCTION}: the strips hold {sorted(used)}, the table {sorted(table)}")
    return n, p


def draw_xorsw(gate: GateSpec, cell: kdb.Cell) -> list[draw.Term]:
    """Draw the gate into `cell`; returns its terminals (ports A B SW3 G VDD VSS)."""
    if gate.function != FUNCTION:
        raise ValueError(f"draw_xorsw: function {gate.function!r} is not {FUNCTION!r}")
    ly = cell.layout()
    (cols_n, gates_n), ((cols_a, gates_a), (cols_b, gates_b)) = strips(gate.devices)
    pnets = gates_a + gates_b
    a_n = [i for i, g in enumerate(gates_n) if g == "A"]
    a_p = [k for k, g in enumerate(pnets) if g == "A"]
    b_n = [i for i, g in enumerate(gates_n) if g == "B"]
    b_p = [k for k, g in enumerate(pnets) if g == "B"]
    cross = gates_a[-1] == gates_b[0]      # one gate bar across the strip break
    if len(a_n) != 2 or len(a_p) != 2 or len(b_n) != 2 or len(b_p) != 2 or \
            b_n[1] != b_n[0] + 1 or not cross or b_p[1] != b_p[0] + 1 or \
            gates_n[0] != "SW3" or pnets[0] != "SW3" or cols_b.count("P2") != 2:
        raise ValueError(f"{FUNCTION}: the strips do not have the gate order this routing is "
                         f"drawn for (SW3 X A B B A N): NMOS {gates_n}, PMOS {pnets}")
    dn, dp = gate.device("n"), gate.device("p")
    wfn, ln, wfp, lp = dn.wf, dn.l_nm, dp.wf, dp.l_nm
    c2 = tech.RULES["Cnt.a"] // 2

    # rows, each strip in its own cell
    nrow = ly.create_cell(f"{gate.name}_nrow")
    sn = draw_strip(nrow, "n", wfn, ln, cols_n, "VSS", wells_to_strap=False)
    pa_cell = ly.create_cell(f"{gate.name}_prow1")
    sa = draw_strip(pa_cell, "p", wfp, lp, cols_a, "VDD", wells_to_strap=False)
    pb_cell = ly.create_cell(f"{gate.name}_prow2")
    sb = draw_strip(pb_cell, "p", wfp, lp, cols_b, "VDD", wells_to_strap=False)
    n_bars: dict[int, kdb.Box] = {}
    for _, a, b in gate_groups(gates_n):
        bx = gate_bar(nrow, sn, a, b)
        for i in range(a, b + 1):
            n_bars[i] = bx
    for s, c, gates, skip in ((sa, pa_cell, gates_a, len(gates_a) - 1), (sb, pb_cell, gates_b, 0)):
        for _, a, b in gate_groups(gates):
            if not (a <= skip <= b):
                gate_bar(c, s, a, b)

    # heights in the cell frame (NMOS Activ from 0 to wfn)
    y_sn = STRAP_MID - sn.ext
    y_cn = tech.snap((wfn - sn.ext) / 2)
    y_gn = wfn + GATE_VIA
    y_tl = y_gn + PITCH
    y_rb = max(wfn + SLOT, y_tl + H + M1E)      # n-well ring side, Activ bottom
    y_rt = y_rb + tech.RING_W
    y_th = y_rt + M1E + H
    y_gp = y_th + PITCH
    y0 = y_gp + GATE_VIA + wfp                  # PMOS frame y = 0 (its strap side)
    y_cp = y0 - tech.snap((wfp - sa.ext) / 2)
    y_sp = y0 - (STRAP_MID - sa.ext)
    y_jog = tech.snap((y_tl + y_th) / 2)       # a jog between the tracks clears both via rows
    if y_jog - LH - (y_tl + H) < tech.RULES["M2.b"] or y_th - H - (y_jog + LH) < tech.RULES["M2.b"]:
        raise ValueError(f"{FUNCTION}: no room for a jog between the tracks")

    def nbar(i: int) -> tuple[int, int]:
        return n_bars[i].left, n_bars[i].right

    def route(xa: int) -> dict:
        """Every Metal2 line for the PMOS row at x offset xa; raises NoRoom."""
        xb = xa + sa.activ.width() + BREAK
        pgate = [(xa, sa, i) for i in range(len(gates_a))] + \
                [(xb, sb, i) for i in range(len(gates_b))]

        def pbar(k: int) -> tuple[int, int]:
            if k in (len(gates_a) - 1, len(gates_a)):
                return xa + sa.gx[-1], xb + sb.gx[0] + lp
            xo, s, i = pgate[k]
            return xo + s.gx[i], xo + s.gx[i] + lp

        def pmid(k: int) -> int:
            xo, s, i = pgate[k]
            return xo + s.mid(i)

        m = Metal2()
        far = 10 ** 7
        J = JOG_MAX
        p2 = [xb + sb.cx[i] for i, c in enumerate(cols_b) if c == "P2"]
        m.fixed("P2 strap", "P2", [kdb.Box(p2[0] - H, y_cp - H, p2[1] + H, y_cp + H)],
                [(x, y_cp) for x in p2])

        def connect(what: str, net: str, lo_rng: tuple[int, int], ylo: int, vlo: tuple[int, ...],
                    hi_rng: tuple[int, int], yhi: int, vhi: tuple[int, ...],
                    pref: int) -> tuple[int, int]:
            """A Metal2 line from x in lo_rng at ylo up to x in hi_rng at yhi, with vias at the
            heights vlo on its lower end and vhi on its upper end: straight where the ranges
            meet and a straight line is clear, else in two parts joined at y_jog. Returns the
            x of its lower and of its upper part."""
            lo, hi = max(lo_rng[0], hi_rng[0]), min(lo_rng[1], hi_rng[1])
            if lo <= hi:
                try:
                    x = m.pick(what, net, lo, hi, clamp(pref, lo, hi), lambda x: (
                        vline(x, ylo, yhi, vlo + vhi), [(x, y) for y in vlo + vhi]))
                    return x, x
                except NoRoom:
                    pass
            if not ylo < y_jog < yhi:
                raise NoRoom(f"no room for the {what} line")
            gap = max(lo_rng[0], hi_rng[0]) - min(lo_rng[1], hi_rng[1])
            if gap > J:
                raise NoRoom(f"the ends of the {what} line lie {gap} nm apart in x; a jog "
                              f"spans at most {J} nm")
            g = tech.GRID
            want = clamp(pref, *lo_rng)
            his = [x for x in sorted(range(-(-hi_rng[0] // g) * g, hi_rng[1] + 1, g),
                                     key=lambda c: (abs(c - want), c))
                   if m.clear(net, vline(x, y_jog, yhi, vhi), [(x, y) for y in vhi])][:8]
            for xh in his:
                part = vline(xh, y_jog, yhi, vhi)
                m.add(net, part)
                try:
                    xl = m.pick(what, net, lo_rng[0], lo_rng[1], xh, lambda x: (
                        vline(x, ylo, y_jog, vlo) +
                        [kdb.Box(min(x, xh) - LH, y_jog - LH, max(x, xh) + LH, y_jog + LH)],
                        [(x, y) for y in vlo]))
                    m.vias += [(xh, y) for y in vhi]
                    return xl, xh
                except NoRoom:
                    del m.shapes[-len(part):]
            raise NoRoom(f"no room for the {what} line, straight or with a jog")

        def fix(x: int) -> tuple[int, int]:
            return x, x

        def near(x: int) -> tuple[int, int]:
            return x - J, x + J

        # the columns' lines to their tracks
        c = sn.cx[cols_n.index("G")]
        g_n = connect("G NMOS column", "G", fix(c), y_cn, (y_cn,), near(c), y_th, (y_th,), c)
        c = sn.cx[cols_n.index("N")]
        n_n = connect("N NMOS column", "N", fix(c), y_cn, (y_cn,), near(c), y_th, (y_th,), c)
        c = sn.cx[cols_n.index("X")]
        x_n = connect("X NMOS column", "X", fix(c), y_cn, (y_cn,), near(c), y_tl, (y_tl,), c)
        c = xa + sa.cx[cols_a.index("G")]
        g_p = connect("G PMOS column", "G", near(c), y_th, (y_th,), fix(c), y_cp, (y_cp,), c)
        c = xa + sa.cx[cols_a.index("N")]
        n_p = connect("N PMOS column", "N", near(c), y_th, (y_th,), fix(c), y_cp, (y_cp,), c)

        def through(what: str, net: str, i: int, k: int, ylo: int, extra: tuple[int, ...] = (),
                    pref: int | None = None) -> tuple[int, int]:
            """NMOS gate bar i to PMOS gate bar k; the line starts at ylo (y_gn, or y_sn for a
            pin on SN); `extra` are via heights on its NMOS part (a track)."""
            want = pref if pref is not None else (sn.mid(i) + pmid(k)) // 2
            return connect(what, net, pad(*nbar(i)), ylo, (y_gn,) + extra, pad(*pbar(k)),
                           y_gp, (y_gp,), want)

        sw3 = through("SW3", "SW3", 0, 0, y_sn, pref=sn.mid(0))
        m.fixed("SW3 pin", "SW3", [kdb.Box(-far, y_sn - LH, sw3[0] + LH, y_sn + LH)], [])
        xx = through("X gate", "X", gates_n.index("X"), pnets.index("X"), y_gn, (y_tl,))
        a1 = through("first A gate", "A", a_n[0], a_p[0], y_sn)
        through("B gate", "B", b_n[0], b_p[0], y_gn, pref=sn.mid(b_n[1]))
        a2 = through("second A gate", "A", a_n[1], a_p[1], y_sn)
        m.fixed("A pin", "A", [kdb.Box(min(a1[0], a2[0]) - LH, y_sn - LH, far, y_sn + LH)], [])
        i_n, k_n = gates_n.index("N"), pnets.index("N")
        nlo, nhi = pad(*nbar(i_n))
        nn = connect("N NMOS gate", "N", (nlo, nhi), y_gn, (y_gn,), (nlo - J, nhi + J), y_th,
                     (y_th,), sn.mid(i_n))
        c = xb + sb.cx[cols_b.index("X")]
        px = connect("X PMOS column", "X", near(c), y_tl, (y_tl,), (c - LH, c + LH), y_cp,
                     (y_cp,), c)
        plo, phi = pad(*pbar(k_n))
        npg = connect("N PMOS gate", "N", (plo - J, phi + J), y_th, (y_th,), (plo, phi), y_gp,
                      (y_gp,), nn[1])
        x_bd = m.pick("B pin riser", "B", *pad(*pbar(b_p[0])), pmid(b_p[0]),
                      lambda x: (vline(x, y_gp, y_sp, (y_gp,)), [(x, y_gp)]))
        m.fixed("B pin", "B", [kdb.Box(x_bd - LH, y_sp - LH, far, y_sp + LH)], [])
        # Via1 cuts: one per place, V1.b between places on one row
        rows: dict[int, set[int]] = {}
        for x, y in m.vias:
            rows.setdefault(y, set()).add(x)
        for y, xs in rows.items():
            xs_s = sorted(xs)
            for u, v in zip(xs_s, xs_s[1:]):
                if v - u < tech.RULES["V1.a"] + tech.RULES["V1.b"]:
                    raise NoRoom(f"two vias {v - u} nm apart at y = {y} nm")
        # Metal1 tracks: the x of each via on them; G and N share the upper one
        t_g = sorted((g_n[1], g_p[0]))
        t_n = sorted((n_n[1], n_p[0], nn[1], npg[0]))
        if not (t_g[-1] + H + M1B <= t_n[0] - H or t_n[-1] + H + M1B <= t_g[0] - H):
            raise NoRoom("the G and N pieces of the upper track overlap")
        return dict(xb=xb, m=m, rows=rows, far=far, t_g=t_g, t_n=t_n,
                    t_x=sorted((xx[0], x_n[1], px[0])))

    # the PMOS row's x: the least offset from where its G column clears SW3's line that routes
    base = sn.mid(0) + SEP - sa.cx[cols_a.index("G")]
    base = -(-base // tech.GRID) * tech.GRID
    why = ""
    for k in range(0, OFFSET_SPAN + 1, OFFSET_STEP):
        try:
            plan = route(base + k)
            xa = base + k
            break
        except NoRoom as e:
            why = why or str(e)
    else:
        raise ValueError(f"{FUNCTION}: no layout for wn={gate.wn}, ln={gate.ln}, wp={gate.wp}, "
                         f"lp={gate.lp}: {why} (PMOS row offsets {base} to {base + OFFSET_SPAN} nm "
                         f"tried)")
    xb, m = plan["xb"], plan["m"]
    cell.insert(kdb.CellInstArray(nrow.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(pa_cell.cell_index(), kdb.Trans(kdb.Trans.M0, xa, y0)))
    cell.insert(kdb.CellInstArray(pb_cell.cell_index(), kdb.Trans(kdb.Trans.M0, xb, y0)))

    # Metal2 and Via1; the pins' Metal2 is drawn last, out to the cell's edges
    pins = []
    for net, b in m.shapes:
        if b.left == -plan["far"] or b.right == plan["far"]:
            pins.append((net, b))
        else:
            draw.add(cell, "Metal2", b)
    for y, xs in plan["rows"].items():
        for x in sorted(xs):
            draw.via1(cell, x, y)

    # tracks (Metal1)
    def track(xs: list[int], y: int) -> kdb.Box:
        return draw.box(cell, "Metal1", xs[0] - H, y - H, xs[-1] + H, y + H)

    t_g = track(plan["t_g"], y_th)
    track(plan["t_n"], y_th)
    t_x = track(plan["t_x"], y_tl)
    # the gate bar across the PMOS strip break (GatPoly and Metal1, as pair.gate_bar draws one)
    bl, br = xa + sa.gx[-1], xb + sb.gx[0] + lp
    draw.box(cell, "GatPoly", bl, y0 - wfp - GATE_POLY_TOP, br, y0 - wfp - GATE_POLY_TOP + POLY_BAR)
    draw.box(cell, "Metal1", bl, y0 - wfp - GATE_M1[1], br, y0 - wfp - GATE_M1[0])
    # the PMOS straps joined across the break
    src_a = [sa.cx[i] for i, c in enumerate(cols_a) if c == "VDD"]
    src_b = [sb.cx[i] for i, c in enumerate(cols_b) if c == "VDD"]
    p_strap = draw.box(cell, "Metal1", xa + src_a[0] - c2, y0 - (STRAP[1] - sa.ext),
                       xb + src_b[-1] + c2, y0 - (STRAP[0] - sa.ext))
    src_n = [sn.cx[i] for i, c in enumerate(cols_n) if c == "VSS"]
    n_strap = kdb.Box(src_n[0] - c2, STRAP[0] - sn.ext, src_n[-1] + c2, STRAP[1] - sn.ext)

    terms: dict[str, draw.Term] = {"VDD": draw.Term("VDD", "Metal1", p_strap),
                                   "VSS": draw.Term("VSS", "Metal1", n_strap)}
    if gate.ring:
        names = ("Activ", "GatPoly", "Metal1", "pSD")
        pbox = kdb.Box()
        for c, xo in ((pa_cell, xa), (pb_cell, xb)):
            pbox += draw.drawn_bbox(c, names).transformed(kdb.Trans(kdb.Trans.M0, xo, y0))
        pbox += t_g
        pbox += p_strap
        for y, xs in plan["rows"].items():       # the via pads above the slot
            if y > y_rt:
                pbox += kdb.Box(min(xs) - H, y - H, max(xs) + H, y + H)
        il, ir, it = pbox.left - M1E, pbox.right + M1E, pbox.top + M1E
        ring_p = GuardRing("nwell", (ir - il) / 1000, (it - y_rt) / 1000, net="VDD")
        rp = ring_p.place(cell, kdb.Trans(il, y_rt))
        draw.box(cell, "Metal1", p_strap.left, p_strap.top, p_strap.right, it)
        well = ring_p.outer().moved(kdb.Vector(il, y_rt)).enlarged(tech.NWELL_TIE_ENC,
                                                                     tech.NWELL_TIE_ENC)
        nbox = draw.drawn_bbox(nrow, names) + t_x
        for y, xs in plan["rows"].items():       # the via pads below the slot
            if y < y_rb:
                nbox += kdb.Box(min(xs) - H, y - H, max(xs) + H, y + H)
        terms["VDD"] = rp["VDD"][0]
        terms["VSS"] = place_sub_ring(cell, well, nbox, n_strap)
    # one thick-oxide region over the whole cell
    draw.add(cell, "ThickGateOx", cell.bbox_per_layer(draw.layer(ly, "ThickGateOx")))

    bb = cell.bbox()
    out: dict[str, kdb.Box] = {}
    for net, b in pins:
        out[net] = draw.box(cell, "Metal2", max(b.left, bb.left), b.bottom, min(b.right, bb.right),
                            b.top)
    return [
        draw.Term("A", "Metal2", out["A"]),
        draw.Term("B", "Metal2", out["B"]),
        draw.Term("SW3", "Metal2", out["SW3"]),
        draw.Term("G", "Metal1", t_g),
        terms["VDD"],
        terms["VSS"],
    ]


def strip_devices(gate: GateSpec) -> list[tuple[str, int, int, int]]:
    """(kind, finger width nm, l nm, gates) of each drawn strip: NMOS first, then the two PMOS
    strips; draw_strip builds each from the HvMos of that many fingers."""
    (cols_n, _), p = strips(gate.devices)
    dn, dp = gate.device("n"), gate.device("p")
    out = [("n", dn.wf, dn.l_nm, len(cols_n) - 1)]
    out += [("p", dp.wf, dp.l_nm, len(c) - 1) for c, _ in p]
    return out


