# gates: the detector's static gates and its output stage, drawn alone

Design notes of the cells `inv_n0p5x0p6_p0p5x0p5`, `nor2_n0p5x0p6_p0p5x0p5`,
`aoi31_n0p5x0p6_p0p5x0p5`, `nand2_n0p5x0p6_p0p5x0p5`, `inv_n0p5x1p2_p0p3x1` (DEC, resized in issue 10 from `inv_n1x0p6_p0p6x0p5`),
`inv_n0p3x4_p0p3x4` (delay) and `outstage`. Issue 10, item 4, asks for every part of the
detector drawn alone and measured by signoff. Before this, only the XOR gate `xorsw` had a
layout (*xorsw: the XOR input gate and its truth-table bench*, Layout).

## Specification

No row of the locked specification names these cells. What each must meet is the project's:

| check | what it asks | run by |
|---|---|---|
| drc | no violation of the kit's KLayout deck (main, extra and FEOL tables) | `signoff run` |
| lvs | the extracted layout matches the schematic: devices, sizes, ports | `signoff run` |
| pex | Magic gives the netlist with parasitics (`rc`) | `signoff run` |
| lef | the LEF abstract is true of the layout | `signoff run` |
| rebuilt | `views/spice` and `views/lef` equal the views just built | `signoff run` |
| rings | every MOS gate in a closed, contacted ring of its kind, at most 3 um from its inner edge | `python3 -m cotmatchgen check rings` |
| cuts | every Cont 0.16 x 0.16 um (Cnt.a) | `python3 -m cotmatchgen check cuts` |
| pcells | each drawn strip equals the kit's SG13_dev PCell of its gates | `python3 -m cotmatchgen check pcells` |

## Circuit

The device tables are those of `cotmatchgen/cells/logic.py` (`FUNCTIONS`); a gate's schematic is
written from its table. NMOS bodies on VSS, PMOS bodies on VDD; every device has one finger.

| function | Y | NMOS (drain gate source) | PMOS (drain gate source) |
|---|---|---|---|
| inv | NOT A | MN: Y A VSS | MP: Y A VDD |
| nand2 | NOT (A . B) | MNA: Y A N1; MNB: N1 B VSS | MPA: Y A VDD; MPB: Y B VDD |
| nor2 | NOT (A + B) | MNA: Y A VSS; MNB: Y B VSS | MPA: P1 A VDD; MPB: Y B P1 |
| aoi31 | NOT (A1 . A2 . A3 + B) | MNA1: Y A1 N1; MNA2: N1 A2 N2; MNA3: N2 A3 VSS; MNB: Y B VSS | MPA1, MPA2, MPA3: P1 Ax VDD; MPB: Y B P1 |

Sizes are the detector's fields (`cotmatchgen/cells/detector.py`), read by
`catalog.detector_gates()`, so that a resize flows through: the glue gates (inv, nor2, aoi31,
and nand2 at the same sizes) n 0.5 um / 0.6 um, p 0.5 um / 0.5 um; DEC n 1 um / 0.6 um,
p 0.6 um / 0.5 um; delay n 0.3 um / 4 um, p 0.3 um / 4 um (W / L). The nand2 is not in the
detector; it is drawn and listed because the same generator draws it.

**Output stage** (`cotmatchgen/cells/outstage.py`, cell `outstage`). Ports, in this order:
`NOUT SW3 CK SW1 OUT QD VDD VSS`. QD is a port because the ramp stop and the clock gate of the
detector read it; DEC, CKD1, CKD, Q, QB and QN are inner. Its netlist is the detector's lines
from "output stage" on, instance for instance:

| instance | gate | nets |
|---|---|---|
| XDEC | DEC inverter | NOUT -> DEC |
| XDLY1, XDLY2 | delay inverter | CK -> CKD1 -> CKD |
| XSET | aoi31 | QB = NOT (DEC . SW3 . CKD + Q) |
| XRST | nor2 | Q = NOT (SW1 + QB) |
| XBUF1, XBUF2, XBUFD | glue inverter | Q -> QN; QN -> OUT; QN -> QD |

`OutputStage.of(detector)` takes the gates from a detector's fields; `OutputStage()` is
`OutputStage.of(Detector())`: both take their default sizes from `cotmatchgen/cells/sizes.py`,
and the stage does not import the detector. `tests/test_gates_layout.py` holds the stage's lines equal to the
detector's, also for a detector with another DEC size.

## Layout

**Gates** (`cotmatchgen/cells/gates.py`, klayout.db). One NMOS strip and one PMOS strip of
shared diffusion, stacked as in the XOR gate: the NMOS row with its gate contacts up, the PMOS
row mirrored above it, the n+ n-well ring's lower side in the slot between, its Activ 1.24 um
above the NMOS Activ (NW.d1 + NW.e1, *SG13G2 layout rules*, Section 5.1). Each row runs one
Euler path, walked from the device table, and both rows carry the inputs in one order:

| function | NMOS columns (gates) | PMOS columns (gates) |
|---|---|---|
| inv | VSS Y (A) | VDD Y (A) |
| nand2 | VSS N1 Y (B A) | VDD Y VDD (B A) |
| nor2 | VSS Y VSS (A B) | VDD P1 Y (A B) |
| aoi31 | VSS N2 N1 Y VSS (A3 A2 A1 B) | VDD P1 VDD P1 Y (A3 A2 A1 B) |

Each input is a Metal2 line from a Via1 on its NMOS gate bar to a Via1 on its PMOS gate bar.
The PMOS row stands where the first input's two gates share one x. A line is straight where
both bars leave a common x for a via pad; otherwise it jogs at a level of its own, 0.41 um
apart (M2.a + M2.b, Section 5.17). The jogs all run one way (right when the PMOS pitch is the
larger, else left), and the one nearest that side takes the lowest level, so no jog crosses
another input; the channel grows when more levels are needed. Y joins its columns on a Metal2
strap in each row and crosses on one line right of the inputs; P1 of the aoi31 joins on a
Metal2 strap over the PMOS Activ. The router checks every Metal2 shape against each other
net's (M2.b) and each Via1 against its row (V1.b, Section 5.19), and a size that fails would
raise `ValueError` naming the line. With rings (the listed cells) the p+ substrate ring (VSS)
stands around the whole gate, 0.62 um outside the n-well (NW.f1), and the n+ n-well ring (VDD)
around the PMOS row; with `ring=False` (name suffix `_noring`) the cell is the two rows and the
empty slot, its VDD and VSS pins on the source straps. Pins: each input on the Metal2 pad of
its PMOS gate via, Y on its PMOS strap (Metal2), VDD and VSS on the rings (Metal1).

**Output stage.** The eight gates stand in one row (XDLY1 XDLY2 XDEC XSET XRST XBUF1 XBUF2
XBUFD), each in its own rings, their lower ring sides on one line and their substrate rings
abutting, so neighbours share VSS. A band of Metal2 tracks runs above the row: VDD lowest, then
the signal nets on five more, shared first-fit by nets whose spans do not meet. Each
gate's n-well ring reaches the VDD track on Metal2 from a Via1 on its upper side. Each gate pin
rises on Metal3 from a Via2 on the pin to a Via2 on its net's track (the input pins' Via2 stand
on their Via1). The input ports' tracks run to the left edge, OUT and QD to the right edge;
VSS is labelled on the first gate's lower ring side. Via2 and Metal3 are new to the library:
their layers and rule values (V2.a, V2.b, Section 5.20; M3.a, M3.b, Section 5.17) are in
`cotmatchgen/tech.py`.

![Layout of the output stage](img/outstage.png)

*The output stage, 58.26 um x 11.295 um, from `build/gds/outstage.gds` (left to right: the two
delay inverters, the DEC inverter, the aoi31, the nor2, the three buffer inverters; Metal3
risers in red, the Metal2 tracks above). Drawn by `klayout -zz -rd gds=build/gds/outstage.gds
-rd png=docs/img/outstage.png -rd size=1800x400 -r cotmatchgen/views/picture.py` (the `size`
option is new; `make pictures` runs the same command).*

## Results

Run on the work tree of commit `e7f8a8f` with these changes uncommitted, and with other
uncommitted edits of the same tree (among them the DEC size above and new rppd and mirror
cells); signoff 1.6c (`signoff --version`):

    python3 -m cotmatchgen build build      # then views/spice and views/lef renewed from build/
    signoff run signoff/cotmatch.toml --only drc,lvs,pex,lef,rebuilt -j 3 --out build/signoff/gates

Verdict lines: `PASS rebuilt 59 of 59`, `PASS lef 84 of 84`, `PASS lvs 28 of 28`, `PASS pex 28
of 28`, `PASS drc 28 of 28`, `SIGNOFF PARTIAL cotmatch (not signed off): 5 passed; not run:
lock, spec, goals, faults` (the `--only` run is no sign-off). The project's checks on the same
build: `rings: PASS: 28 GDS, 171 MOS gates, 5 rppd bodies, each in its ring`; `cuts: PASS: 28
GDS, 3682 cuts: 3508 Cont, 10 ContBar, 164 Vmim, each of its rule's size`; `pcell_compare:
PASS: 30 devices, 590 features compared, 0 failures`.

| cell | devices | size with rings (LEF SIZE) | area with rings | size without rings | area without rings | lvs | wiring (pex) |
|---|---|---|---|---|---|---|---|
| inv_n0p5x0p6_p0p5x0p5 | 1 n, 1 p | 6.44 x 7.68 um | 49.459 um2 | 2.42 x 4.455 um | 10.781 um2 | 2 devices, 4 ports match | 1.897 fF |
| nor2_n0p5x0p6_p0p5x0p5 | 2 n, 2 p | 7.32 x 7.68 um | 56.218 um2 | 3.30 x 4.455 um | 14.701 um2 | 4 devices, 5 ports | 2.988 fF |
| aoi31_n0p5x0p6_p0p5x0p5 | 4 n, 4 p | 9.08 x 7.68 um | 69.734 um2 | 5.06 x 4.455 um | 22.542 um2 | 8 devices, 7 ports | 5.071 fF |
| nand2_n0p5x0p6_p0p5x0p5 | 2 n, 2 p | 7.32 x 7.68 um | 56.218 um2 | 3.30 x 4.455 um | 14.701 um2 | 4 devices, 5 ports | 2.836 fF |
| inv_n0p5x1p2_p0p3x1 (DEC) | 1 n, 1 p | 6.94 x 7.68 um | 53.299 um2 | 2.92 x 4.38 um | 12.790 um2 | sizes: bounding boxes of `Gate.gds()` read with klayout.db (issue 10); drc, lvs and pex in the signoff run of the issue 10 landing | not read |
| inv_n0p3x4_p0p3x4 (delay) | 1 n, 1 p | 9.94 x 7.68 um | 76.339 um2 | 5.92 x 4.38 um | 25.930 um2 | 2 devices, 4 ports | 3.851 fF |
| outstage | 12 n, 12 p | 58.26 x 11.295 um | 658.05 um2 | - | - | 24 devices, 8 ports | 73.22 fF |

Every cell: drc "no violation". Areas with rings are signoff's `CELL.area_um2`; sizes with
rings its lef `size` items; wiring is its `CELL.wiring_fF` (all wiring capacitance of the
extracted netlist). Sizes without rings are the
bounding boxes (implants, wells and thick oxide included) of `Gate(..., ring=False)`, printed
on the same tree by:

    python3 - <<'EOF'
    from cotmatchgen import draw
    from cotmatchgen.catalog import detector_gates
    from cotmatchgen.cells.logic import Gate
    for g in detector_gates():
        for ring in (True, False):
            ly = draw.new_layout()
            b = Gate(g.function, g.wn, g.ln, g.wp, g.lp, ring=ring).gds(ly).bbox()
            print(g.name, ring, b.width() / 1000, b.height() / 1000, round(b.width() * b.height() / 1e6, 3))
    EOF

The rings take 78 % (inv, 38.678 of 49.459 um2) to 66 % (delay inverter) of a gate's area.
The output stage is drawn with rings only; its eight gates without rings would take
133.619 um2 (the sum of the bare sizes above), 20.3 % of the 658.05 um2 it takes.

**Other sizes.** The generator takes any size that `Gate` accepts. On the same tree, before
the DEC resize: 1,200 drawings of the four functions with and without rings, at 600 random
combinations of wn, wp in {0.3, 0.305, 0.5, 0.565, 1, 2, 10} um, ln in {0.6, 0.605, 0.7, 1, 2,
4, 10} um and lp in {0.5, 0.505, 0.6, 0.7, 1, 2, 4, 10} um, raised nothing. Twelve sizes chosen
at the extremes (aoi31 n 0.5/10 p 0.5/0.5 and n 0.5/0.6 p 0.5/10, inv n 10/10 p 10/10, nor2 n 10/0.6 p 0.3/0.5
among them) passed drc, lvs and lef under a scratch configuration that listed only them
(`signoff run ... --only drc,lvs,lef -j 3`, its files under build/ not kept), and the ring
and cut checks on their GDS. `tests/test_gates_layout.py` draws three such sizes and checks
their rings at every run.

## Not run

- No bench: the gates' delays, trip points and the output stage's latch were not simulated on
  the extracted netlists here. The detector's logic is checked at switch level on the
  schematic (`tests/test_detector.py`).
- `signoff run` without `--only` (spec, faults, lock): not run for this change.
- The gates with shared rings inside the detector's layout: not drawn (*cotmatchgen —
  architecture*, Section 8, step 5).
- The output stage without the gates' own rings: not drawn.
