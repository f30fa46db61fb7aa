# floorplan: cotmatch8 from measured parts, against the area row

Design notes of the floorplan of the detector `cotmatch8` (issue 10, item 4). *cotmatchgen —
design review of the plan*, finding 13, asks for a floorplan from measured parts before the
layout of `cotmatch8`. *cotmatchgen — architecture*, Section 3, plans devices and the folded
rppd under the capacitor array. This note is a prediction from measured parts, a drawn stack
of gates and stated assumptions. No layout of `cotmatch8` was drawn: the parts were placed as
planned, without wiring, and that placement was checked by the kit's DRC deck and the
project's ring check.

## Specification

| row | figure | limit | unit | source |
|---|---|---|---|---|
| `area` | `cotmatch8.area_um2` | at most 1500 | um2 | the locked specification: bounding box of the m = 8 cell, guard rings included |

## The parts

The instances are those of the detector's schematic (`Detector().spice_body()`,
`cotmatchgen/cells/detector.py`), read by the script each run. The ramp mirror is the
detector's own: the 10:1 mirror in two rows with the folded rppd (*mirror: the detector's
current mirror and its rppd reference*, "The folded mirror"). The DEC inverter is the
detector's n 0.5 um / 1.2 um, p 0.3 um / 1.0 um. The clock gate is NORCK and NANDCK, as the
schematic named them when the script ran.

Measured by `python3 -m cotmatchgen.views.floorplan build`, after `python3 -m cotmatchgen build
build`, on the working tree of issue 10 on commit `e7f8a8f` (KLayout 0.30.8 Python module). A
listed part's size is its top cell's bounding box in `build/gds/CELL.gds`; the rest is drawn in
memory by its own generator.

| part | cell | w (um) | h (um) | area (um2) | measured by |
|---|---|---|---|---|---|
| capacitor array | `caparray9` | 23.035 | 24.435 | 562.86 | build/gds |
| ramp mirror, folded rppd | `mirrorp_w1_l1_r10_rows2_rppd_w0p5_l6p75_b29_ring` (issue 17: with its reset, `mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring`, the same size) | 22.400 | 19.260 | 431.42 | build/gds |
| CNCI | `cnci` | 8.620 | 10.860 | 93.61 | build/gds |
| MNREF, in its own rings | `hvnmos_w2_l0p6_f1_ring` | 3.540 | 4.900 | 17.35 | `HvMos(..., ring=True)`, in memory |
| MPG0, in its own rings | `hvpmos_w1_l0p5_f1_ring` | 4.500 | 4.890 | 22.00 | `HvMos(..., ring=True)`, in memory |
| the stack of gates | `floorplan_stack` | 33.690 | 22.975 | 774.03 | `cotmatchgen/views/stack.py`, in memory |

The G0 transmission gate is not placed as the listed `swtg_w1_l0p6_dummy` (13.35 um x 6.92 um,
92.38 um2, two rings of its own): its two halves stand in the stack instead.

## The stack

The other 24 instances (22 gates, the G0 switch and MPSW4b) stand in one block of four rows
that share their guard rings (`cotmatchgen/views/stack.py`, klayout.db). Each gate is its
generator's ring-less form (`Gate(..., ring=False)`: *gates: the detector's static gates and
its output stage, drawn alone*, Layout; *xorsw: the XOR input gate and its truth-table bench*,
Layout). Rows come in pairs. Bottom to top, one pair is:

    p+ side: the outer p+ substrate ring (VSS), or a p+ bar shared with the pair below
    row a      NMOS half | the n+ n-well ring's lower side, in each gate's slot | PMOS half
    VDD rail (Metal1), inside the n-well ring
    row b      mirrored: PMOS half | the n-well ring's upper side, in each slot | NMOS half
    p+ side: a bar shared with the pair above, or the outer ring

Each gate keeps the ring geometry of its own ringed form: the n-well ring's side runs in its
slot where its ringed form puts it, the p+ side lies M1.e (0.22 um) below its NMOS source strap,
the n-well ring's inner edge M1.e beyond its PMOS row, and the p+ ring NW.f1 (0.62 um) outside
every n-well. The source straps reach their rings on Metal1. So every NMOS gate lies in a hole
of the one p+ ring (the outer ring and its bar) and every PMOS gate in the hole of its pair's
n-well ring.

A single device stands in the half of its kind, M1.e from its drawn box to the ring sides; an
NMOS device's Activ lies NW.d1 + NW.e1 (1.24 um) below the n-well ring's Activ, as a gate's
does. MPSW4b is turned by 90 degrees. The G0 transmission gate (SWG0) is one column: its NMOS
half (`MosSwitch("n", 1.0, 0.6, dummy=True)`, ring-less) under its PMOS half
(`MosSwitch("p", 1.0, 0.6, dummy=True)`), as the two halves of a gate. Neighbours in a row stand
0.31 um apart (drawn box of Activ, GatPoly, Metal1, Metal2, Via1 and pSD to the next one's):
pSD.b of the kit's DRC deck. A first stack drawn with 0.21 um failed that deck on pSD.b ("Min.
pSD space or notch ... = 0.31", 10 places); at 0.31 um it passed.

Rows, bottom to top (the table `ROWS` of `cotmatchgen/cells/detector_plan.py`; XOR1 and XOR2
under the array's pins, MPSW4b in the row nearest the mirror's OUT):

| row | parts, left to right | length (um) | height (um) |
|---|---|---|---|
| 1 | MPSW4b, XOR1, XOR2, XOR3 | 27.490 | 5.320 |
| 2 | XOR4, XOR5, XOR6, NORRAMP | 27.980 | 5.320 |
| 3 | XOR7, XOR8, SWG0, INVSW2, INVSW2D, INVRAMP, DEC | 28.660 | 5.575 |
| 4 | NORCK, NANDCK, RST, SET, DLY1, DLY2, BUF1, BUF2, BUFD | 28.790 | 4.820 |

A row's height is its deepest NMOS half and its highest PMOS half, slot to ring side:

| stack parts | cell | drawn w (um) | NMOS half (um) | PMOS half (um) |
|---|---|---|---|---|
| XOR1 to XOR8 | `xorsw_n0p5x0p6_p0p5x0p5_noring` | 8.210 | 2.865 | 2.455 |
| NORRAMP, NORCK, RST | `nor2_n0p5x0p6_p0p5x0p5_noring` | 2.420 | 2.865 | 1.955 |
| NANDCK | `nand2_n0p5x0p6_p0p5x0p5_noring` | 2.420 | 2.865 | 1.955 |
| SET | `aoi31_n0p5x0p6_p0p5x0p5_noring` | 4.350 | 2.865 | 1.955 |
| INVSW2, INVSW2D, INVRAMP, BUF1, BUF2, BUFD | `inv_n0p5x0p6_p0p5x0p5_noring` | 1.540 | 2.865 | 1.955 |
| DEC | `inv_n0p5x1p2_p0p3x1_noring` (issue 17: the DEC is now `inv_n0p5x0p6_p1x0p5`; this row was not re-read) | 2.040 | 2.865 | 1.955 |
| DLY1, DLY2 | `inv_n0p3x4_p0p3x4_noring` | 5.040 | 2.865 | 1.955 |
| SWG0 | NMOS and PMOS halves of `swtg_w1_l0p6_dummy` | 3.720 | 3.120 | 2.370 |
| MPSW4b | `hvpmos_w1_l0p5_f1`, turned | 1.930 | 0 | 1.980 |

The stack is 33.690 um x 22.975 um (774.03 um2); its parts' drawn boxes take 544.2 um2 of it.
Drawn with their own rings, the 22 gates alone would take 1,597.7 um2: the hand sum of the
listed cells' signoff figures `CELL.area_um2` of the run `build/signoff/mir10` (*mirror: the
detector's current mirror and its rppd reference*, "The folded mirror", Checks): 8 x 100.04
(XOR), 6 x 49.459 (inverter), 3 x 56.218 (NOR2), 56.218 (NAND2), 69.734 (AOI31), 53.299
(DEC), 2 x 76.339 (delay).

## The plan

![floorplan of cotmatch8](img/floorplan_cotmatch8.png)

*Boxes drawn with klayout.db and saved as PNG through KLayout's layout view by `klayout -zz -r
cotmatchgen/views/floorplan.py -rd png=docs/img/floorplan_cotmatch8.png` (after `python3 -m
cotmatchgen build build`). Each gate's box is its drawn width and its two halves; the stack's
rings lie between them.*

- **Bottom band.** The folded mirror at the left. To its right, 0.86 um apart, the CNCI as
  listed, with its own rings. Above the CNCI, MNREF (0.86 um above it, about 3 um from the
  mirror's RB pin) and MPG0 (1.8 um above it: its n-well faces the CNCI's PMOS row), each in
  its own rings.
- **Top band.** 0.86 um above the band, the stack across the whole width.
- **The array.** `caparray9` over the mirror and the stack's row 1, its lower-left corner on the
  mirror's, mirrored in y so that its pins C0..C8 (Metal4, x = 6.1 um to 16.9 um in its LEF) lie
  on its upper edge, over XOR1 and XOR2 in row 1. The devices under it: the whole mirror and
  the lower 4.3 um of the stack (530.8 um2 of the array's 562.9 um2). *Kit notes for
  cotmatchgen (IHP SG13G2)*, "signoff, from trial runs", devices under the capacitor array:
  the kit's DRC deck has no rule that keeps Activ, GatPoly or rppd out from under MIM; wiring
  under the array stays on Metal1 to Metal3.

## Assumptions

| what | value | measured, checked or assumed |
|---|---|---|
| space between blocks | 0.86 um | TGO.e, the least ThickGateOx space of the kit's DRC deck. A first placement with 0.6 um failed it ("Min. ThickGateOx space (merge if less than this value) = 0.86", 3 places) |
| MPG0's n-well to the CNCI's | 1.8 um | NW.b1 ("Min. PWell width between NWell regions (different net) is 1.8 um"): the first placement, 0.6 um, failed it and NBL.c, NBL.d. Unwired, the two n-wells are different nets to the deck; on VDD both, the same-net rule would apply |
| space between gates of a row | 0.31 um | pSD.b of the kit's DRC deck (run, above) |
| wiring | over the blocks on Metal3, and Metal4 outside the array; no routing channel | assumed; nothing is routed. Each gate's inputs and output are its Metal2 pads (a level above can land a Via2 on each, as the output stage does) |
| the array's orientation | mirrored in y, pins up | assumed allowed; the DRC run below placed it so |
| the CNCI's GF input | reaches GF (TopMetal1) at the array's right edge | assumed; not routed |

## Checks on the plan

`python3 -m cotmatchgen.views.floorplan build` writes `build/floorplan/floorplan_stack.gds` (the
stack alone) and `build/floorplan/cotmatch8_plan.gds` (the listed GDS of the array, the mirror
and the CNCI, the two single devices in their own rings and the stack, placed as planned; no
wiring). The plan is `cotmatchgen/cells/detector_plan.py`, beside the detector's layout that
takes its spaces and single devices; `cotmatchgen/views/floorplan.py` is its command line and
runs no check. `make floorplan` runs the command and then the ring check on the stack's GDS
(the first row below); `make pictures` runs that check after the picture. Run on them:

| check | command | result |
|---|---|---|
| rings, the stack | `python3 -m cotmatchgen check rings build/floorplan/floorplan_stack.gds` | `rings: PASS: 1 GDS, 159 MOS gates, 0 rppd bodies, each in its ring`. NMOS gates 0.520 um to 1.020 um from the p+ ring's inner edge (holes' shorter sides 10.555 um and 10.800 um); PMOS gates 0.620 um to 1.190 um from their n-well ring's (4.570 um and 5.070 um) |
| rings, the placement | `python3 -m cotmatchgen check rings build/floorplan/cotmatch8_plan.gds` | `rings: PASS: 1 GDS, 182 MOS gates, 1 rppd body, each in its ring` |
| cuts, the placement | `python3 -m cotmatchgen check cuts build/floorplan/cotmatch8_plan.gds` | `cuts: PASS: 1 GDS, 1503 cuts: 1401 Cont, 2 ContBar, 100 Vmim, each of its rule's size` |
| DRC, both | `signoff run build/scratch_plan/plan.toml --only drc -v -j 2 --out build/signoff/plan_drc` | `PASS drc 2 of 2 items passed`: "pass cotmatch8_plan: no violation", "pass floorplan_stack: no violation"; notes "density rules run only on cells with density = true", "antenna rules are not run"; `SIGNOFF PARTIAL plan (not signed off)` |

The configuration `build/scratch_plan/plan.toml` is a scratch file, not kept in the project:
`kind = "analog"`, `kit = "ihp-sg13g2"`, the corners tt, ss_85 and ff_m40, and a `[library]` of
the two cells with `layout = "build/floorplan/{cell}.gds"` and placeholder schematics (an empty
`.subckt`), because only `drc` runs. signoff 1.6c.

`tests/test_floorplan.py` draws the plan on a fresh build at every pytest run: every instance
of the netlist placed once, parts apart by at least 0.86 um, the mirror under the array, the
array inside the bounding box, both GDS through the ring check, and a stack with its p+ bar
taken out failing it ("too far").

## Results

`python3 -m cotmatchgen.views.floorplan build` on the working tree of issue 10 (commit `e7f8a8f`
with this issue's uncommitted files, among them another person's edits of the detector):

| quantity | area (um2) |
|---|---|
| the mirror (under the array) | 431.4 |
| the CNCI | 93.6 |
| MNREF and MPG0 in their own rings | 39.4 |
| the stack (its parts' drawn boxes 544.2) | 774.0 |
| spacing and empty | 113.5 |
| **predicted bounding box: 33.690 um x 43.095 um** | **1451.9** |
| the row `area` | at most 1500 |
| **margin** | **+48.1 (+3.2 %)** |

The array adds no area: it lies over the mirror and row 1 (530.8 um2 of its 562.9 um2 over
the mirror and the stack; the rest over the 0.86 um space between them and beside the mirror).

With every space between blocks at 2.0 um instead of 0.86 um (four Metal2 or Metal3 tracks at
0.5 um pitch, as the previous plan assumed), the same script gives 34.440 um x 44.235 um =
1523.5 um2, margin -23.5 um2 (run in issue 10: `CHANNEL = 2000` set on the module, then
`plan(Path("build"))` in Python; the plan's module is now `cotmatchgen/cells/detector_plan.py`,
where the call is `plan(Detector(), Path("build"))`). A routing channel between the two bands alone could be up to 2.29 um wide before
the margin is spent (0.86 um + 48.1 um2 / 33.69 um; hand figure).

The previous plan of this issue (the 20:1 folded mirror under the array, the CNCI and the G0
switch with their own rings beside it, the gates in a stack below with a ring cost taken from
the XOR gate, 2.0 um channels) predicted 38.385 um x 50.555 um = 1940.6 um2. What changed,
each from the runs above: the 10:1 folded mirror is 0.54 um narrower; the gates' stack is drawn
and its rings shared by rows in pairs; the G0 switch and MPSW4b stand in the stack; the stack
and the mirror stand one above the other and the array covers both; spaces are the deck's,
0.86 um and 1.8 um.

## Not run

- No layout of `cotmatch8`: no wiring, so no LVS, extraction or bench on the placement. The
  DRC run covers the placed parts only; wiring may need room that the plan does not hold.
- The stack's rings, rail and bars are not wired to the cell's VDD and VSS; the gates' inputs,
  outputs and the single devices' terminals are not connected.
- The density rules (run only on cells with `density = true`) and the antenna rules: not run.
- Other arrangements: not drawn. An exploratory search of row fillings and block arrangements
  (scripts under `build/`, not kept), with 0.6 um between blocks before the DRC run set
  0.86 um, found fillings down to 1409.2 um2 and the stack beside the mirror at about
  1600 um2; none of them was drawn as a placement or checked by DRC.
- *gates: the detector's static gates and its output stage, drawn alone* lists the DEC
  inverter at its earlier size (`inv_n1x0p6_p0p6x0p5`); this plan uses the detector's present
  one (`inv_n0p5x1p2_p0p3x1`). That note was not changed here.
