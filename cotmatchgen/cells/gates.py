"""The layout of the static gates inv, nand2, nor2 and aoi31 (cells/logic.py; each gate's device
table FUNCTIONS[function] is its schematic). One NMOS strip and one PMOS strip of one-finger
devices in shared diffusion (pair.draw_strip), stacked as in cells/xor.py, with one router for
the four functions.

Rows. Each row runs one Euler path through its devices (ROWS, walked from the device table by
trail of cells/strip.py, so a device that does not continue the path raises), and both rows
carry the inputs in one order from the left:

    inv     NMOS VSS-Y (A)                  PMOS VDD-Y (A)
    nand2   NMOS VSS-N1-Y (B A)             PMOS VDD-Y-VDD (B A)
    nor2    NMOS VSS-Y-VSS (A B)            PMOS VDD-P1-Y (A B)
    aoi31   NMOS VSS-N2-N1-Y-VSS            PMOS VDD-P1-VDD-P1-Y
            (A3 A2 A1 B)                    (A3 A2 A1 B)

Each row's source columns (VSS, VDD) join on its source strap; a net of two columns in one row
(P1 of aoi31) joins on a Metal2 strap across the Activ; the output Y joins its columns on a
Metal2 strap in each row and crosses between the rows on one Metal2 line right of the inputs.

Stack, bottom to top (cell frame; wn, wp the finger widths):

    NMOS     Activ 0 .. wn, gate contacts up; Via1 on each gate bar at wn + 0.325 um
    channel  Metal2 lines, one per input, from its NMOS gate bar up to its PMOS gate bar
    slot     n+ n-well ring side, its Activ 1.24 um above the NMOS Activ (NW.d1 + NW.e1),
             0.36 um
    PMOS     mirrored, gate contacts down; Via1 on each gate bar 0.365 um above the slot
             (M1.e to the ring's Metal1 and the via's half pad), or higher where the channel
             needs more jog levels

Inputs. The PMOS row stands at the x offset that puts the first input's two gates on one x.
An input whose two gate bars leave a common x for a via pad on each (the pad's x range on a
bar of length l is l - 0.29 um wide) is one straight line; the others jog: up from the NMOS
bar to their own level, across, up to the PMOS bar. The jogs' levels lie 0.41 um apart
(M2.a + M2.b), the lowest and highest 0.455 um from the via rows (half a pad, M2.b, half a
line). When the PMOS pitch (lp + 0.38 um) is at least the NMOS pitch, every jog runs to the
right and the rightmost jog takes the lowest level; else every jog runs to the left and the
leftmost takes the lowest. So no jog crosses another input's line, for any l and w the kit
rates. Each Metal2 shape is then checked against every other net's (M2.b, box to box) and
each Via1 against the others on its row (V1.b) by Metal2 of cells/strip.py, as xor's router
does; a size for which one fails raises ValueError naming the line.

Rings. With `ring` (Gate.ring, True for a listed cell) the n+ n-well ring (VDD) stands around
the PMOS row with its lower side in the slot, and one p+ substrate ring (VSS) around the whole
gate, 0.62 um (NW.f1) outside the n-well's edge, as in cells/xor.py; the source straps are
bridged on Metal1 to their rings. Without `ring` the cell is the two rows with an empty slot;
its VDD and VSS pins are the straps.

Ports, labelled in the top cell: each input on the Metal2 pad of its PMOS gate via, Y on the
Metal2 pad where its line meets the PMOS strap (a level above can land a Via2 on each, as the
output stage does), VDD and VSS on the rings (or straps), Metal1. A ringed gate also returns
the n-well ring's upper side as a second VDD terminal, for a connection from above. Every
coordinate is on the 5 nm grid; thick oxide is one box over the whole cell (TGO.e).
"""

from __future__ import annotations

import klayout.db as kdb

from .. import draw, tech
from ..primitives.mos import STRAP
from ..primitives.pair import draw_strip, gate_bar, gate_groups
from ..primitives.ring import GuardRing
from .strip import (GATE_VIA, H, LH, M1E, SLOT, GateSpec, Metal2, NoRoom, clamp, pad, pad_box,
                    place_sub_ring, trail, vline)

# function: ((NMOS strip start net, devices in order), (PMOS strip start net, devices in order))
ROWS: dict[str, tuple[tuple[str, tuple[str, ...]], tuple[str, tuple[str, ...]]]] = {
    "inv": (("VSS", ("MN",)), ("VDD", ("MP",))),
    "nand2": (("VSS", ("MNB", "MNA")), ("VDD", ("MPB", "MPA"))),
    "nor2": (("VSS", ("MNA", "MNB")), ("VDD", ("MPA", "MPB"))),
    "aoi31": (("VSS", ("MNA3", "MNA2", "MNA1", "MNB")), ("VDD", ("MPA3", "MPA2", "MPA1", "MPB"))),
}
SOURCE = {"n": "VSS", "p": "VDD"}
JOG_PITCH = tech.RULES["M2.a"] + tech.RULES["M2.b"]   # 410 nm between two jog levels
JOG_CLEAR = H + tech.RULES["M2.b"] + LH              # 455 nm from a via row to a jog
Y_SPAN = 5000                                        # nm of x tried for the Y line


def rows(function: str, devices: tuple) -> tuple[tuple[list[str], list[str]], tuple[list[str], list[str]]]:
    """(cols, gates) of the NMOS and of the PMOS strip; every device used once, one gate order
    in both rows, each input on one gate of each row."""
    if function not in ROWS:
        raise ValueError(f"{function}: no row layout; cells/gates.py draws {sorted(ROWS)}")
    (ns, nn), (ps, pn) = ROWS[function]
    n = trail(devices, ns, nn, function)
    p = trail(devices, ps, pn, function)
    used, table = sorted(nn + pn), sorted(d[0] for d in devices)
    if used != table:
        raise ValueError(f"{function}: the rows hold {used}, the table {table}")
    if n[1] != p[1] or len(set(n[1])) != len(n[1]):
        raise ValueError(f"{function}: the rows' gate orders {n[1]} and {p[1]} are not one "
                         f"order of distinct inputs")
    return n, p


def strip_devices(gate: GateSpec) -> list[tuple[str, int, int, int]]:
    """(kind, finger width nm, l nm, gates) of each drawn strip, NMOS then PMOS; draw_strip
    builds each from the HvMos of that many fingers (checks/pcell_compare.py)."""
    (cols_n, _), (cols_p, _) = rows(gate.function, gate.devices)
    dn, dp = gate.device("n"), gate.device("p")
    return [("n", dn.wf, dn.l_nm, len(cols_n) - 1), ("p", dp.wf, dp.l_nm, len(cols_p) - 1)]


def draw_gate(gate: GateSpec, cell: kdb.Cell) -> list[draw.Term]:
    """Draw the gate into `cell`; returns its terminals (the inputs, Y, VDD, VSS and, with
    rings, the n-well ring's upper side as a second VDD)."""
    f = gate.function
    (cols_n, gates), (cols_p, _) = rows(f, gate.devices)
    out = gate.output
    ly = cell.layout()
    dn, dp = gate.device("n"), gate.device("p")
    wfn, ln, wfp, lp = dn.wf, dn.l_nm, dp.wf, dp.l_nm

    nrow = ly.create_cell(f"{gate.name}_nrow")
    sn = draw_strip(nrow, "n", wfn, ln, cols_n, "VSS", wells_to_strap=False)
    prow = ly.create_cell(f"{gate.name}_prow")
    sp = draw_strip(prow, "p", wfp, lp, cols_p, "VDD", wells_to_strap=False)
    for s, c in ((sn, nrow), (sp, prow)):
        for _, a, b in gate_groups(gates):
            gate_bar(c, s, a, b)
    xp = sn.mid(0) - sp.mid(0)          # PMOS row x offset: the first input's gates on one x

    def nbar(k: int) -> tuple[int, int]:
        return sn.gx[k], sn.gx[k] + ln

    def pbar(k: int) -> tuple[int, int]:
        return xp + sp.gx[k], xp + sp.gx[k] + lp

    # the inputs that jog, and their levels (the lowest first)
    jogs = []
    for k in range(len(gates)):
        (a, b), (c, d) = pad(*nbar(k)), pad(*pbar(k))
        if max(a, c) > min(b, d):
            jogs.append(k)
    rightward = lp >= ln
    level = {k: i for i, k in enumerate(sorted(jogs, reverse=rightward))}

    # heights in the cell frame (NMOS Activ from 0 to wn)
    y_cn = tech.snap((wfn - sn.ext) / 2)
    y_gn = wfn + GATE_VIA
    y_rb = max(wfn + SLOT, y_gn + H + M1E)      # n-well ring side, Activ bottom
    y_rt = y_rb + tech.RING_W
    y_gp = y_rt + M1E + H
    if jogs:
        y_gp = max(y_gp, y_gn + 2 * JOG_CLEAR + (len(jogs) - 1) * JOG_PITCH)
    y0 = y_gp + GATE_VIA + wfp                  # PMOS frame y = 0 (its strap side)
    y_cp = y0 - tech.snap((wfp - sp.ext) / 2)

    m = Metal2()
    try:
        # other nets of two or more columns in one row: a strap across the Activ
        for kind, cols, s, xo, y in (("n", cols_n, sn, 0, y_cn), ("p", cols_p, sp, xp, y_cp)):
            for net in sorted(set(cols) - {SOURCE[kind], out}):
                xs = [xo + s.cx[i] for i, c in enumerate(cols) if c == net]
                if len(xs) > 1:
                    m.fixed(f"{net} strap", net, [kdb.Box(xs[0] - H, y - H, xs[-1] + H, y + H)],
                            [(x, y) for x in xs])
        # the inputs
        pins: dict[str, tuple[int, int]] = {}
        for k, net in enumerate(gates):
            rn, rp = pad(*nbar(k)), pad(*pbar(k))
            if k not in level:
                lo, hi = max(rn[0], rp[0]), min(rn[1], rp[1])
                want = clamp(tech.snap((sn.mid(k) + xp + sp.mid(k)) / 2), lo, hi)
                x = m.pick(f"{net} input", net, lo, hi, want, lambda x: (
                    vline(x, y_gn, y_gp, (y_gn, y_gp)), [(x, y_gn), (x, y_gp)]))
                pins[net] = (x, y_gp)
                continue
            yj = y_gn + JOG_CLEAR + level[k] * JOG_PITCH
            xn = clamp(sn.mid(k), *rn)
            xq = clamp(xp + sp.mid(k), *rp)
            boxes = (vline(xn, y_gn, yj, (y_gn,)) + vline(xq, yj, y_gp, (y_gp,)) +
                     [kdb.Box(min(xn, xq) - LH, yj - LH, max(xn, xq) + LH, yj + LH)])
            m.fixed(f"{net} input (jog at {yj} nm)", net, boxes, [(xn, y_gn), (xq, y_gp)])
            pins[net] = (xq, y_gp)
        # the output: a strap in each row and one line between them, right of the inputs
        yn = [sn.cx[i] for i, c in enumerate(cols_n) if c == out]
        yp = [xp + sp.cx[i] for i, c in enumerate(cols_p) if c == out]
        lo = max(yn + yp + [b.right + tech.RULES["M2.b"] + LH for n, b in m.shapes if n != out])

        def yline(x: int) -> tuple[list[kdb.Box], list[tuple[int, int]]]:
            return ([kdb.Box(x - LH, y_cn, x + LH, y_cp),
                     kdb.Box(yn[0] - H, y_cn - H, x + H, y_cn + H),
                     kdb.Box(yp[0] - H, y_cp - H, x + H, y_cp + H)],
                    [(c, y_cn) for c in yn] + [(c, y_cp) for c in yp])

        x_y = m.pick(f"{out} line", out, lo, lo + Y_SPAN, lo, yline)
    except NoRoom as e:
        raise ValueError(f"{f}: no layout for wn={gate.wn}, ln={gate.ln}, wp={gate.wp}, "
                         f"lp={gate.lp}: {e}") from None

    cell.insert(kdb.CellInstArray(nrow.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(prow.cell_index(), kdb.Trans(kdb.Trans.M0, xp, y0)))
    for _, b in m.shapes:
        draw.add(cell, "Metal2", b)
    vias = sorted(set(m.vias))
    for x, y in vias:
        draw.via1(cell, x, y)

    c2 = tech.RULES["Cnt.a"] // 2
    src_n = [sn.cx[i] for i, c in enumerate(cols_n) if c == "VSS"]
    n_strap = kdb.Box(src_n[0] - c2, STRAP[0] - sn.ext, src_n[-1] + c2, STRAP[1] - sn.ext)
    src_p = [xp + sp.cx[i] for i, c in enumerate(cols_p) if c == "VDD"]
    p_strap = kdb.Box(src_p[0] - c2, y0 - (STRAP[1] - sp.ext), src_p[-1] + c2,
                      y0 - (STRAP[0] - sp.ext))
    terms = [draw.Term(net, "Metal2", pad_box(*pins[net])) for net in gate.inputs]
    terms.append(draw.Term(out, "Metal2", pad_box(x_y, y_cp)))
    if gate.ring:
        names = ("Activ", "GatPoly", "Metal1", "pSD")
        pbox = draw.drawn_bbox(prow, names).transformed(kdb.Trans(kdb.Trans.M0, xp, y0))
        pbox += p_strap
        for x, y in vias:                       # the via pads above the slot
            if y > y_rt:
                pbox += pad_box(x, y)
        il, ir, it = pbox.left - M1E, pbox.right + M1E, pbox.top + M1E
        ring_p = GuardRing("nwell", (ir - il) / 1000, (it - y_rt) / 1000, net="VDD")
        rp = ring_p.place(cell, kdb.Trans(il, y_rt))
        draw.box(cell, "Metal1", p_strap.left, p_strap.top, p_strap.right, it)
        well = ring_p.outer().moved(kdb.Vector(il, y_rt)).enlarged(tech.NWELL_TIE_ENC,
                                                                     tech.NWELL_TIE_ENC)
        nbox = draw.drawn_bbox(nrow, names)
        for x, y in vias:                       # the via pads below the slot
            if y < y_rb:
                nbox += pad_box(x, y)
        vss = place_sub_ring(cell, well, nbox, n_strap)
        rw = tech.RING_W
        terms += [rp["VDD"][0], vss,
                  draw.Term("VDD", "Metal1", kdb.Box(il - rw, it, ir + rw, it + rw))]
    else:
        terms += [draw.Term("VDD", "Metal1", p_strap), draw.Term("VSS", "Metal1", n_strap)]
    # one thick-oxide region over the whole cell
    draw.add(cell, "ThickGateOx", cell.bbox_per_layer(draw.layer(ly, "ThickGateOx")))
    return terms
