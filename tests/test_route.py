"""The grid router (cotmatchgen/route.py) on small cells drawn here: the terminals of a net are
joined through Metal2 to Metal4 and Via2/Via3; two nets keep the 210 nm space (Mn.b) on every
metal; every metal piece between two of the router's vias has the least area (Mn.d, 0.144 um2)
and two cuts of one net lie two grid steps apart; a Metal4 keep-out is kept. A node next to
another net's shape is blocked at 205 nm and free at 210 nm, next to the cell's own shapes
blocked at 235 nm and free at 240 nm, next to a keep-out blocked at 5 nm of overlap and free
at a touch. The notch filler closes a 45 nm gap and a 205 nm gap of one net, leaves a 210 nm
gap alone and draws the hull up to 1.5 um2 exactly, and only where it keeps 240 nm (Mn.e) from
another net. A boxed-in terminal, a terminal on a metal
the router does not reach or outside its area, a polygon under two nets' terminals, a net
without terminal or added twice, a route order that leaves out a net and a keep-out on an
unknown metal each fail. Issue 18: a Metal3 pin is reached on its own metal; the terminals may
be reached in another order than the nets are routed (an access order naming other nets
fails); a terminal that finds no path waits until the tree has grown, here through a Metal1
bar given as two pieces that join without a wire, and fails when it never joins; a quiet net
keeps off a noisy net's wiring when the band costs more, and only then (a quiet net beside a
plain one, or a plain one beside a noisy one, routes the same either way); a net both quiet
and noisy fails."""

from __future__ import annotations

from itertools import combinations

import klayout.db as kdb
import pytest

from cotmatchgen import draw, route, tech
from cotmatchgen.route import Router, RouteError

METALS = ("Metal2", "Metal3", "Metal4")
CUTS = ("Via2", "Via3")          # CUTS[k] joins METALS[k] and METALS[k + 1]
SPACE = tech.RULES["M3.b"]       # 210 nm, Mn.b
WIDTH = tech.RULES["M3.a"]       # 200 nm, Mn.a
AREA = tech.RULES["M4.d"]        # 144000 nm2, Mn.d
CUT_SPACE = tech.RULES["V2.b"]   # 220 nm, Vn.b
AREA_BOX = kdb.Box(-2000, -3000, 10000, 5000)   # nm: the router's area in most cases


# ---- helpers ---------------------------------------------------------------------------------
def new_cell():
    """A fresh layout (5 nm grid, 1 nm database unit) and its one cell; keep both."""
    ly = draw.new_layout()
    return ly, ly.create_cell("t")


def pad(cell, net, x, y, metal="Metal2", size=1000):
    """A square pad of `size` nm centred at (x, y) nm, drawn in the cell, as a terminal."""
    h = size // 2
    return draw.Term(net, metal, draw.box(cell, metal, x - h, y - h, x + h, y + h))


def layer_region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name)))


def drawn_region(r, net, metal):
    """What the router drew for one net on one layer, merged."""
    return kdb.Region([b for m, b in r.drawn.get(net, []) if m == metal]).merged()


def groups(cell):
    """The cell's Metal2..Metal4 merged into polygons, joined where a Via2/Via3 cut lies inside
    the metal below and the metal above. Returns (polygons as (metal index, polygon), root)."""
    polys = [(k, p) for k, m in enumerate(METALS) for p in layer_region(cell, m).merged().each()]
    parent = list(range(len(polys)))

    def root(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for k, via in enumerate(CUTS):
        for cut in layer_region(cell, via).merged().each():
            c = kdb.Region(cut)
            ends = [n for n, (kk, p) in enumerate(polys)
                    if kk in (k, k + 1) and (c - kdb.Region(p)).is_empty()]
            if {polys[n][0] for n in ends} != {k, k + 1}:
                continue          # a cut without metal on both sides joins nothing
            for n in ends[1:]:
                parent[root(n)] = root(ends[0])
    return polys, root


def joined(cell, terms) -> bool:
    """True when every terminal's box lies on one connected piece of Metal2..Metal4."""
    polys, root = groups(cell)
    roots = set()
    for t in terms:
        k = METALS.index(t.metal)
        hit = [n for n, (kk, p) in enumerate(polys)
               if kk == k and (kdb.Region(t.box) - kdb.Region(p)).is_empty()]
        if len(hit) != 1:
            return False
        roots.add(root(hit[0]))
    return len(roots) == 1


def routed(nets, keepout=None, area=AREA_BOX, order=None):
    """Draw the nets' pads ({net: [(x, y) or (x, y, metal)]}), route them, return
    (layout, cell, router, {net: terminals})."""
    ly, cell = new_cell()
    terms = {n: [pad(cell, n, *p) for p in pts] for n, pts in nets.items()}
    r = Router(cell, area, keepout=keepout)
    for n, ts in terms.items():
        r.add_net(n, ts)
    r.route(order)
    return ly, cell, r, terms


# ---- the terminals of a net are joined -------------------------------------------------------
@pytest.mark.parametrize("pts", [
    [(0, 0), (8000, 0)],
    [(8000, 0), (0, 0)],
    [(0, 0), (8000, 3000), (2000, 0)],         # the nearest third terminal listed last
    [(0, 0), (2000, 0), (8000, 3000)],         # and listed first
    [(0, 0), (6000, 2000, "Metal4")],          # one terminal on Metal4
], ids=["two", "two-reversed", "three-near-last", "three-near-first", "metal4-terminal"])
def test_terminals_of_one_net_are_joined(pts):
    """After routing, one connected piece of Metal2..Metal4 and Via2/Via3 holds every terminal."""
    ly, cell, r, terms = routed({"A": pts})
    assert joined(cell, terms["A"])
    assert set(r.drawn) == {"A"}


def test_connectivity_helper_fails_on_unjoined_pads():
    """The connectivity reading fails on unrouted pads and on a route with its Via3 taken out."""
    ly, cell = new_cell()
    ts = [pad(cell, "A", 0, 0), pad(cell, "A", 8000, 0)]
    assert not joined(cell, ts)
    ly, cell, r, terms = routed({"A": [(0, 0), (8000, 0)]})
    assert joined(cell, terms["A"])
    via3 = cell.shapes(draw.layer(ly, "Via3"))
    assert via3.size() >= 2      # this route runs on Metal4 between two Via3
    via3.clear()
    assert not joined(cell, terms["A"])


# ---- two nets keep the space -----------------------------------------------------------------
SIDE_BY_SIDE = {
    "parallel": {"A": [(0, 0), (8000, 0)], "B": [(0, 1500), (8000, 1500)]},
    "crossing": {"A": [(0, 0), (8000, 0)], "B": [(4000, -2500), (4000, 4000)]},
    "three": {"A": [(0, 0), (8000, 0)], "B": [(0, 1500), (8000, 1500)],
              "C": [(4000, -2500), (4000, 4000)]},
}


@pytest.mark.parametrize("case", sorted(SIDE_BY_SIDE))
def test_nets_keep_the_space_on_every_metal(case):
    """Each net's shapes lie 210 nm or more from every other net's on Metal2..Metal4."""
    ly, cell, r, terms = routed(SIDE_BY_SIDE[case])
    for n, ts in terms.items():
        assert joined(cell, ts), n
    for m in METALS:
        reg = {n: drawn_region(r, n, m) + kdb.Region([t.box for t in ts if t.metal == m])
               for n, ts in terms.items()}
        for a, b in combinations(sorted(reg), 2):
            assert (reg[a] & reg[b]).is_empty(), (m, a, b)
            near = reg[a].separation_check(reg[b], SPACE)
            assert near.is_empty(), (m, a, b, [str(e) for e in near.each()])


@pytest.mark.parametrize("case", sorted(SIDE_BY_SIDE))
def test_routed_layers_pass_width_space_and_area(case):
    """Merged layers: width 200 nm, space 210 nm, area 0.144 um2 at least; cuts 220 nm apart."""
    ly, cell, r, terms = routed(SIDE_BY_SIDE[case])
    for m in METALS:
        reg = layer_region(cell, m).merged()
        assert reg.width_check(WIDTH).is_empty(), m
        assert reg.space_check(SPACE).is_empty(), m
        assert reg.notch_check(SPACE).is_empty(), m
        assert min(p.area() for p in reg.each()) >= AREA, m
    for v in CUTS:
        assert layer_region(cell, v).merged().space_check(CUT_SPACE).is_empty(), v


# ---- the space limit at one node -------------------------------------------------------------
def bare_router(ly, cell):
    """A router over AREA_BOX with nets A and B (terminals away from the nodes tested) and the
    middle node (i, j) of its grid; nothing marked yet."""
    r = Router(cell, AREA_BOX)
    r.add_net("A", [draw.Term("A", "Metal2", kdb.Box(-2000, -3000, -1000, -2000))])
    r.add_net("B", [draw.Term("B", "Metal2", kdb.Box(9000, 4000, 10000, 5000))])
    return r, r.nx // 2, r.ny // 2


def beside(x, y, side, reach, gap, size=200):
    """A size x size nm box on `side` of the point (x, y), `gap` nm beyond `reach` (the half
    width of a wire or a via's pad at the point)."""
    d = reach + gap
    if side == "left":
        return kdb.Box(x - d - size, y - size // 2, x - d, y + size // 2)
    if side == "right":
        return kdb.Box(x + d, y - size // 2, x + d + size, y + size // 2)
    if side == "below":
        return kdb.Box(x - size // 2, y - d - size, x + size // 2, y - d)
    return kdb.Box(x - size // 2, y + d, x + size // 2, y + d + size)


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("via,reach", [(True, route.PAD // 2), (False, route.WIRE // 2)],
                         ids=["via-pad", "wire"])
@pytest.mark.parametrize("gap,free", [(205, False), (210, True)])
def test_node_blocked_at_205_nm_free_at_210_nm(side, via, reach, gap, free):
    """Another net's shape 205 nm from a node's wire or via pad blocks it; at 210 nm it is free."""
    ly, cell = new_cell()
    r, i, j = bare_router(ly, cell)
    x, y = r.xy(i, j)
    r._mark(1, beside(x, y, side, reach, gap), r.ids["B"], route.SPACE)
    assert r.free(r.nets["A"], 1, i, j, via=via) is free
    assert r.free(r.nets["B"], 1, i, j, via=via) is True
    assert r.free(r.nets["A"], 2, i, j, via=via) is True      # another metal: untouched


@pytest.mark.parametrize("left,right,free", [(205, 210, False), (210, 205, False),
                                              (210, 210, True)])
def test_node_between_two_shapes_takes_the_nearer(left, right, free):
    """Shapes at 205 nm and 210 nm on both sides of a node, in both orders: the nearer decides."""
    ly, cell = new_cell()
    r, i, j = bare_router(ly, cell)
    x, y = r.xy(i, j)
    r._mark(1, beside(x, y, "left", route.PAD // 2, left), r.ids["B"], route.SPACE)
    r._mark(1, beside(x, y, "right", route.PAD // 2, right), r.ids["B"], route.SPACE)
    assert r.free(r.nets["A"], 1, i, j, via=True) is free


@pytest.mark.parametrize("gap,free", [(235, False), (240, True)])
def test_node_beside_a_cell_shape_blocked_at_235_nm_free_at_240_nm(gap, free):
    """A cell shape of no net blocks a via pad at 235 nm, not at 240 nm (Mn.e, SPACE_CELL)."""
    ly, cell = new_cell()
    probe, i, j = bare_router(ly, cell)
    x, y = probe.xy(i, j)
    draw.add(cell, "Metal3", beside(x, y, "right", route.PAD // 2, gap))
    r, i, j = bare_router(ly, cell)      # reads the cell's shapes when made
    r.block_cell()
    assert r.free(r.nets["A"], 1, i, j, via=True) is free
    assert r.free(r.nets["B"], 1, i, j, via=True) is free


@pytest.mark.parametrize("via,reach", [(True, route.PAD // 2), (False, route.WIRE // 2)],
                         ids=["via-pad", "wire"])
@pytest.mark.parametrize("overlap,free", [(5, False), (0, True)])
def test_keepout_edge(via, reach, overlap, free):
    """A Metal4 keep-out 5 nm into a node's wire or via pad blocks the node; a touch does not."""
    ly, cell = new_cell()
    r0, i, j = bare_router(ly, cell)
    x, y = r0.xy(i, j)
    ko = beside(x, y, "right", reach, -overlap)
    r = Router(cell, AREA_BOX, keepout={"Metal4": [ko]})
    r.add_net("A", [draw.Term("A", "Metal2", kdb.Box(-2000, -3000, -1000, -2000))])
    assert r.free(r.nets["A"], 2, i, j, via=via) is free
    assert r.free(r.nets["A"], 1, i, j, via=via) is True


# ---- metal between vias ----------------------------------------------------------------------
HOPS = {
    # a long horizontal run: up to Metal4 and down again
    "long": dict(nets={"A": [(0, 0), (8000, 0)]}, keepout=None, area=AREA_BOX),
    # a vertical run over a Metal3 keep-out one node row high: the least hop on Metal4
    "hop": dict(nets={"A": [(0, 0), (0, 5000)]},
                keepout={"Metal3": [kdb.Box(-2000, 2000, 2000, 2010)]},
                area=kdb.Box(-2000, -2000, 2000, 7000)),
    # the same with the row next to the first terminal's access
    "hop-near-access": dict(nets={"A": [(0, 0), (0, 5000)]},
                            keepout={"Metal3": [kdb.Box(-2000, 700, 2000, 710)]},
                            area=kdb.Box(-2000, -2000, 2000, 7000)),
    # two nets crossing, one of them over the other on Metal4
    "crossing": dict(nets=SIDE_BY_SIDE["crossing"], keepout=None, area=AREA_BOX),
}


@pytest.mark.parametrize("case", sorted(HOPS))
def test_metal_between_vias_has_the_least_area(case):
    """Router metal between vias: 0.144 um2 or more a piece; one net's Via3 cuts 500 nm apart."""
    ly, cell, r, terms = routed(**HOPS[case])
    n_via3 = 0
    for n, ts in terms.items():
        assert joined(cell, ts), n
        for m in ("Metal3", "Metal4"):
            for p in drawn_region(r, n, m).each():
                assert p.area() >= AREA, (case, n, m, str(p), p.area())
        cuts = [b.center() for m, b in r.drawn[n] if m == "Via3"]
        n_via3 += len(cuts)
        for a, b in combinations(cuts, 2):
            assert max(abs(a.x - b.x), abs(a.y - b.y)) >= 2 * route.PITCH, (case, n, a, b)
    assert n_via3 >= 2       # the case makes the router change metal


# ---- the Metal4 keep-out ---------------------------------------------------------------------
def test_keepout_on_metal4_is_kept():
    """No router Metal4 inside a Metal4 keep-out that the same run crosses without it."""
    keep = kdb.Box(3000, -1500, 5000, 1500)
    nets = {"A": [(0, 0), (8000, 0)]}
    ly, cell, r, terms = routed(nets)
    assert not (drawn_region(r, "A", "Metal4") & kdb.Region(keep)).is_empty()
    ly, cell, r, terms = routed(nets, keepout={"Metal4": [keep]})
    assert joined(cell, terms["A"])
    assert (drawn_region(r, "A", "Metal4") & kdb.Region(keep)).is_empty()
    assert (layer_region(cell, "Metal4") & kdb.Region(keep)).is_empty()


def test_keepout_on_an_unknown_metal_fails():
    """A keep-out on Metal5, a metal the router does not route, raises ValueError."""
    ly, cell = new_cell()
    with pytest.raises(ValueError):
        Router(cell, AREA_BOX, keepout={"Metal5": [kdb.Box(0, 0, 1000, 1000)]})


# ---- a net that cannot be reached ------------------------------------------------------------
@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
@pytest.mark.parametrize("owned", [True, False], ids=["rings-of-B", "rings-of-no-net"])
def test_boxed_in_terminal_raises_route_error(order, owned):
    """A terminal boxed in on Metal2, Metal3 and Metal4 raises RouteError naming its net."""
    ly, cell = new_cell()
    a = [pad(cell, "A", 0, 0), pad(cell, "A", 8000, 0)]
    bars = [kdb.Box(-2500, -2500, 2500, -1500), kdb.Box(-2500, 1500, 2500, 2500),
            kdb.Box(-2500, -2500, -1500, 2500), kdb.Box(1500, -2500, 2500, 2500)]
    cell_metals = ("Metal2", "Metal4") if owned else METALS
    for m in cell_metals:
        for b in bars:
            draw.add(cell, m, b)
    b_terms = [pad(cell, "B", 8000, 4000)]
    if owned:         # the Metal3 ring is drawn below as B's; a terminal is on Metal2 or Metal4
        b_terms += [draw.Term("B", m, bars[0]) for m in cell_metals]
    r = Router(cell, kdb.Box(-4000, -4000, 10000, 6000))
    terms = {"A": a, "B": b_terms}
    for n in order:
        r.add_net(n, terms[n])
    if owned:
        for b in bars:
            r._draw("B", "Metal3", b)
    with pytest.raises(RouteError, match=r"^A: "):
        r.route(order)


def test_polygon_under_two_nets_terminals_fails():
    """One Metal2 polygon under terminals of A and B raises RouteError naming both nets."""
    ly, cell = new_cell()
    draw.box(cell, "Metal2", 0, 0, 4000, 1000)
    r = Router(cell, AREA_BOX)
    r.add_net("A", [draw.Term("A", "Metal2", kdb.Box(0, 0, 1000, 1000)), pad(cell, "A", 0, 3000)])
    r.add_net("B", [draw.Term("B", "Metal2", kdb.Box(3000, 0, 4000, 1000)),
                    pad(cell, "B", 6000, 3000)])
    with pytest.raises(RouteError, match=r"Metal2: one polygon .* touches terminals of A, B"):
        r.route()


# ---- nets and the route order ----------------------------------------------------------------
def two_nets():
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    r.add_net("A", [pad(cell, "A", 0, 0), pad(cell, "A", 4000, 0)])
    r.add_net("B", [pad(cell, "B", 0, 2000), pad(cell, "B", 4000, 2000)])
    return ly, cell, r


def shape_count(ly, cell):
    return sum(cell.shapes(li).size() for li in ly.layer_indexes())


def test_net_without_terminal_fails():
    """A net added with no terminal raises ValueError naming it."""
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    with pytest.raises(ValueError, match="net A has no terminal"):
        r.add_net("A", [])


def test_net_added_twice_fails():
    """A net added a second time raises ValueError naming it."""
    ly, cell, r = two_nets()
    with pytest.raises(ValueError, match="net A given twice"):
        r.add_net("A", [pad(cell, "A", 0, -2000)])


@pytest.mark.parametrize("order,left_out", [(["B"], "A"), (["A"], "B")])
def test_order_leaving_out_a_net_fails(order, left_out):
    """A route order leaving out a net raises ValueError naming it, before anything is drawn."""
    ly, cell, r = two_nets()
    before = shape_count(ly, cell)
    with pytest.raises(ValueError, match=f"route order leaves out {left_out}$"):
        r.route(order)
    assert shape_count(ly, cell) == before


def test_order_naming_an_unknown_net_fails():
    """A route order naming a net never added raises ValueError, before anything is drawn."""
    ly, cell, r = two_nets()
    before = shape_count(ly, cell)
    with pytest.raises(ValueError, match="C"):
        r.route(["A", "B", "C"])
    assert shape_count(ly, cell) == before


def test_order_naming_a_net_twice_fails():
    """A route order naming a net twice raises ValueError, before anything is drawn."""
    ly, cell, r = two_nets()
    before = shape_count(ly, cell)
    with pytest.raises(ValueError, match="A"):
        r.route(["A", "A", "B"])
    assert shape_count(ly, cell) == before


# ---- terminals the router does not reach -----------------------------------------------------
@pytest.mark.parametrize("metal", ["Metal5", "TopMetal1", "metal2"])
def test_terminal_on_a_metal_not_reached_fails(metal):
    """A terminal on Metal5, TopMetal1 or a garbled layer raises RouteError naming net and layer."""
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    r.add_net("A", [pad(cell, "A", 0, 0),
                    draw.Term("A", metal, kdb.Box(3500, -500, 4500, 500))])
    with pytest.raises(RouteError, match=f"^A: a terminal on {metal} is not reached"):
        r.route()


def test_terminal_outside_the_area_fails():
    """A terminal 6.5 um beyond the router's area raises RouteError naming the net."""
    ly, cell = new_cell()
    r = Router(cell, kdb.Box(-2000, -2000, 6000, 4000))
    r.add_net("A", [pad(cell, "A", 0, 0), pad(cell, "A", 13000, 0)])
    with pytest.raises(RouteError, match=r"^A: no access to its terminal on Metal2"):
        r.route()


# ---- the notch filler ------------------------------------------------------------------------
def filled(boxes, metal="Metal3"):
    """Net A's boxes drawn by the router on `metal`, then fill_notches(); returns the layout,
    the router, the count it returned and A's merged shapes on that metal."""
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    r.add_net("A", [draw.Term("A", "Metal2", kdb.Box(-2000, -3000, -1000, -2000))])
    r.add_net("B", [draw.Term("B", "Metal2", kdb.Box(9000, 4000, 10000, 5000))])
    for b in boxes:
        r._draw("A", metal, b)
    n = r.fill_notches()
    return ly, r, n, drawn_region(r, "A", metal)


def clean(reg):
    return (reg.notch_check(SPACE).is_empty() and reg.space_check(SPACE).is_empty()
            and reg.width_check(WIDTH).is_empty())


@pytest.mark.parametrize("gap", [45, 205])
@pytest.mark.parametrize("metal", ["Metal3", "Metal4"])
def test_gap_of_one_net_is_filled(gap, metal):
    """Two boxes of one net 45 nm or 205 nm apart are filled: no space, notch or width left."""
    a, b = kdb.Box(0, 0, 1000, 300), kdb.Box(1000 + gap, 0, 2000 + gap, 300)
    before = kdb.Region([a, b]).merged()
    assert not before.space_check(SPACE).is_empty()
    ly, r, n, reg = filled([a, b], metal)
    assert n >= 1
    assert clean(reg), [str(e) for e in reg.space_check(SPACE).each()]
    assert reg.count() == 1


def test_gap_of_210_nm_is_left_alone():
    """Two boxes of one net 210 nm apart: nothing to fill, nothing drawn."""
    ly, r, n, reg = filled([kdb.Box(0, 0, 1000, 300), kdb.Box(1210, 0, 2210, 300)])
    assert n == 0
    assert reg.count() == 2 and clean(reg)


@pytest.mark.parametrize("right,drawn", [
    (5000, kdb.Box(0, 0, 5000, 300)),           # hull 1.500000 um2: the hull is drawn
    (5005, kdb.Box(2400, 0, 2605, 300)),        # hull 1.501500 um2: the gap's box instead,
                                                # widened from 45 nm to a wire (200 nm or more)
])
def test_hull_up_to_1p5_um2_else_the_gap(right, drawn):
    """At a 45 nm gap the filler draws the hull up to 1.5 um2, past it the gap's own box."""
    ly, r, n, reg = filled([kdb.Box(0, 0, 2480, 300), kdb.Box(2525, 0, right, 300)])
    assert n == 1
    assert r.drawn["A"][-1] == ("Metal3", drawn)
    assert clean(reg) and reg.count() == 1


@pytest.mark.parametrize("boxes", [
    [kdb.Box(0, 0, 1000, 300), kdb.Box(0, 300, 300, 1000), kdb.Box(345, 300, 1000, 1000)],
    [kdb.Box(0, 0, 1000, 300), kdb.Box(1030, 330, 2000, 700)],
], ids=["notch-45nm", "corner-42nm"])
def test_notch_and_corner_gap_are_filled(boxes):
    """A 45 nm notch and a 42 nm corner-to-corner gap (Euclidean) of one net are filled clean."""
    ly, r, n, reg = filled(boxes)
    assert n >= 1
    assert clean(reg)


@pytest.mark.xfail(strict=True, reason="listed miss miss:own:route_corner_fill: a corner-to-"
                   "corner gap whose hull exceeds HULL_AREA is filled with the gap's own box "
                   "(30 nm x 386 nm slivers) or its widened form, and both leave widths under "
                   "200 nm (Mn.a) at the corners; the detector's layout has no such gap")
def test_corner_gap_with_a_large_hull_is_filled_cleanly():
    """A 42 nm corner gap under a 4.2 um2 hull is filled with no width under 200 nm."""
    ly, r, n, reg = filled([kdb.Box(0, 0, 3000, 300), kdb.Box(3030, 330, 6000, 700)])
    assert n >= 1
    assert reg.space_check(SPACE).is_empty() and reg.notch_check(SPACE).is_empty()
    assert reg.width_check(WIDTH).is_empty(), [str(e) for e in reg.width_check(WIDTH).each()]


@pytest.mark.parametrize("gap_b,hull_drawn", [(235, False), (240, True)])
def test_hull_keeps_the_wide_line_space_from_other_nets(gap_b, hull_drawn):
    """A wire of net A with its pad 45 nm beside it: the hull of the two would be a piece
    535 nm wide over 2 um, beside net B's wire. The kit's Mn.e asks 240 nm there (a line wider
    than 0.195 um over a parallel run above 1 um): the hull is drawn with B 240 nm away, not
    with B 235 nm away, where the gap's own box (widened to a wire) fills the notch instead
    (issue 17: the detector's M3.e error at a hull beside another net)."""
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    r.add_net("A", [draw.Term("A", "Metal2", kdb.Box(-2000, -3000, -1000, -2000))])
    r.add_net("B", [draw.Term("B", "Metal2", kdb.Box(9000, 4000, 10000, 5000))])
    wire, pad_ = kdb.Box(0, 0, 200, 2000), kdb.Box(245, 0, 535, 290)
    hull = wire + pad_
    r._draw("A", "Metal3", wire)
    r._draw("A", "Metal3", pad_)
    b = kdb.Box(535 + gap_b, 0, 735 + gap_b, 2000)
    r._draw("B", "Metal3", b)
    assert r.fill_notches() >= 1
    drawn = [bx for m, bx in r.drawn["A"] if m == "Metal3"]
    assert (hull in drawn) is hull_drawn
    reg = drawn_region(r, "A", "Metal3")
    assert clean(reg)
    if not hull_drawn:
        # the filling stays within 0.5 um of the pad: above it, beside B, A is its 200 nm wire
        # alone, so no part of A wider than a wire runs beside B over 1 um
        assert (reg & kdb.Region(kdb.Box(0, 500, 2000, 2000))).bbox().width() == 200


# ---- the band beside a guarded net (issue 17) ----------------------------------------------
def _beside(other, near_cost, monkeypatch):
    """A guarded net G and a net `other` whose pads lie 1.2 um beside G's, both 5 um apart in
    y, routed with the band's cost near_cost: the router."""
    monkeypatch.setattr(route, "NEAR_COST", near_cost)
    ly, cell = new_cell()
    g = [pad(cell, "G", 0, -2000, size=400), pad(cell, "G", 0, 3000, size=400)]
    a = [pad(cell, other, 1200, -2000, size=400), pad(cell, other, 1200, 3000, size=400)]
    r = Router(cell, AREA_BOX)
    r.add_net("G", g, guard=True)
    r.add_net(other, a)
    r.route(["G", other])
    assert joined(cell, g) and joined(cell, a)
    return r


def _upper(r, net):
    return kdb.Region([b for m, b in r.drawn.get(net, []) if m in ("Metal3", "Metal4")]).merged()


def test_a_net_keeps_off_the_band_beside_a_guarded_net(monkeypatch):
    # with the band's extra cost A leaves the guarded net where it can (0.27 um2 within 1.5 um
    # of G's wiring); without it, A runs straight beside G's wiring (1.09 um2)
    near = []
    for cost in (route.NEAR_COST, 0):
        r = _beside("A", cost, monkeypatch)
        near.append((_upper(r, "A") & _upper(r, "G").sized(1500)).area())
    assert near[0] < near[1]


def test_a_shield_net_pays_nothing_in_the_band(monkeypatch):
    # VSS (a shield net) may run beside the guarded net at no extra cost: the same path either way
    drawn = [_upper(_beside("VSS", cost, monkeypatch), "VSS").area() for cost in (route.NEAR_COST, 0)]
    assert drawn[0] == drawn[1]


# ---- pins on Metal3, the access order, bars in pieces (issue 18) ------------------------------
def test_metal3_terminal_is_reached_on_its_own_metal():
    """A Metal3 pin drawn in the cell is joined to a Metal2 pad; no Via2 lies on the pin."""
    ly, cell = new_cell()
    a = pad(cell, "A", 0, 0)
    pin = draw.Term("A", "Metal3", draw.box(cell, "Metal3", 7900, -100, 8500, 100))
    r = Router(cell, AREA_BOX)
    r.add_net("A", [a, pin])
    r.route()
    assert joined(cell, [a, pin])
    assert (layer_region(cell, "Via2") & kdb.Region(pin.box)).is_empty()


@pytest.mark.parametrize("access", [["A", "B"], ["B", "A"]])
def test_access_order_apart_from_the_route_order(access):
    """The terminals may be reached in another order than the nets are routed: both join."""
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    terms = {"A": [pad(cell, "A", 0, 0), pad(cell, "A", 4000, 0)],
             "B": [pad(cell, "B", 0, 2000), pad(cell, "B", 4000, 2000)]}
    for n, ts in terms.items():
        r.add_net(n, ts)
    r.route(["A", "B"], access=access)
    assert joined(cell, terms["A"]) and joined(cell, terms["B"])


@pytest.mark.parametrize("access", [["A"], ["A", "B", "C"], ["A", "A"]],
                         ids=["leaves-out", "unknown", "twice"])
def test_access_order_naming_other_nets_fails(access):
    """An access order that leaves out a net, names an unknown one or names one twice raises
    ValueError before anything is drawn."""
    ly, cell, r = two_nets()
    before = shape_count(ly, cell)
    with pytest.raises(ValueError, match="access order"):
        r.route(["A", "B"], access=access)
    assert shape_count(ly, cell) == before


def bar_case(outside_piece: bool):
    """A Metal1 bar of net A cut into two terminals: one inside a box walled on Metal2..Metal4
    (with A's first terminal), one outside; A's third terminal lies outside, nearer to the
    first terminal than the inner piece is, so it is tried first and cannot reach the tree
    until the bar's pieces have joined it. Without the outer piece the third terminal
    cannot be joined at all."""
    ly, cell = new_cell()
    walls = [kdb.Box(-3000, -3000, 3000, -2500), kdb.Box(-3000, 2500, 3000, 3000),
             kdb.Box(-3000, -3000, -2500, 3000), kdb.Box(2500, -3000, 3000, 3000)]
    for m in METALS:
        for b in walls:
            draw.add(cell, m, b)
    root = pad(cell, "A", -1750, 1750, size=500)
    right = 7000 if outside_piece else 2000
    bar = draw.box(cell, "Metal1", 0, -2000, right, -1640)
    inner = draw.Term("A", "Metal1", kdb.Box(0, -2000, 2000, -1640))
    terms = [root, inner]
    if outside_piece:
        terms.append(draw.Term("A", "Metal1", kdb.Box(5000, -2000, 7000, -1640)))
    outer = pad(cell, "A", -1750, 4500, size=500)
    terms.append(outer)
    del bar
    r = Router(cell, kdb.Box(-4000, -4000, 9000, 6000))
    r.add_net("A", terms)
    return ly, cell, r, terms, outer


def test_terminal_waits_until_the_bar_joins_the_tree():
    """The outer terminal finds no path at first, waits, and joins through the bar's outer
    piece once the inner piece is on the tree; no wire runs between the two pieces."""
    ly, cell, r, terms, outer = bar_case(True)
    r.route()
    root, inner, piece, _ = terms
    # the first terminal and the outer one meet only through the bar's Metal1: no wire
    # joins them on Metal2..Metal4, and each side is joined to its own piece's access
    assert not joined(cell, [root, outer])
    acc = {id(x.term): x for x in r.nets["A"].access}
    wiring = drawn_region(r, "A", "Metal3")
    for t in (inner, piece):
        x, y = acc[id(t)].p
        assert not (wiring & kdb.Region(kdb.Box(x - 150, y - 150, x + 150, y + 150))).is_empty()
    for m in ("Metal3", "Metal4"):
        small = [p.bbox() for p in drawn_region(r, "A", m).each() if p.area() < AREA]
        assert small == [], m


def test_terminal_that_never_reaches_the_tree_fails():
    """Without the bar's outer piece the outer terminal waits, no other terminal joins after
    it, and RouteError names the net and the terminal."""
    ly, cell, r, terms, outer = bar_case(False)
    with pytest.raises(RouteError, match=r"^A: no path found .* from its terminal at \(-1\d\d\d, 4\d\d\d\)"):
        r.route()


# ---- quiet and noisy nets (issue 18: G0 beside the delayed clock) ----------------------------
def _quiet_beside_noisy(quiet, noisy, near_cost, monkeypatch):
    """A net N and a net Q whose pads lie 1.2 um beside N's, 5 um apart in y; N routed first:
    the router."""
    monkeypatch.setattr(route, "NEAR_COST", near_cost)
    ly, cell = new_cell()
    n = [pad(cell, "N", 0, -2000, size=400), pad(cell, "N", 0, 3000, size=400)]
    q = [pad(cell, "Q", 1200, -2000, size=400), pad(cell, "Q", 1200, 3000, size=400)]
    r = Router(cell, AREA_BOX)
    r.add_net("N", n, noisy=noisy)
    r.add_net("Q", q, quiet=quiet)
    r.route(["N", "Q"])
    assert joined(cell, n) and joined(cell, q)
    return r


@pytest.mark.parametrize("flags", [(True, True), (True, False), (False, True)],
                         ids=["quiet-beside-noisy", "quiet-beside-plain", "plain-beside-noisy"])
def test_a_quiet_net_pays_only_beside_a_noisy_net(monkeypatch, flags):
    """Q beside N: with the band's cost Q's wiring runs farther from N's than without it, only
    when Q is quiet and N is noisy; otherwise the cost changes nothing."""
    quiet, noisy = flags
    far = []
    for cost in (route.NEAR_COST, 0):
        r = _quiet_beside_noisy(quiet, noisy, cost, monkeypatch)
        # the least distance of Q's upper wiring from N's path, away from the pads
        mid = kdb.Region(kdb.Box(-3000, -1000, 5000, 2000))
        qreg, nreg = _upper(r, "Q") & mid, _upper(r, "N") & mid
        far.append(min(nb.bbox().left - qb.bbox().right if qb.bbox().right < nb.bbox().left
                       else qb.bbox().left - nb.bbox().right
                       for qb in qreg.each() for nb in nreg.each()))
    if quiet and noisy:
        assert far[0] > far[1], far
    else:
        assert far[0] == far[1], far


def test_a_net_both_quiet_and_noisy_fails():
    ly, cell = new_cell()
    r = Router(cell, AREA_BOX)
    with pytest.raises(ValueError, match="quiet and noisy"):
        r.add_net("A", [pad(cell, "A", 0, 0)], quiet=True, noisy=True)
