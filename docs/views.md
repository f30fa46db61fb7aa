# Views of cotmatch8 (issue 18, step 6)

*cotmatchgen — architecture*, Section 4; second review of the plan, case 4.

| view | file | made by | held by |
|---|---|---|---|
| schematic netlist | `views/spice/cotmatch8.spice` | `make views` | signoff `[[rebuilt]]` |
| symbol netlist | `views/symbol/cotmatch8.spice` | `make views` (`cotmatchgen/views/symbol.py`) | signoff `[[rebuilt]]`; `tests/test_symbol.py` |
| LEF | `views/lef/cotmatch8.lef` | `make views` (`cotmatchgen/views/lef.py`) | signoff `lef` and `[[rebuilt]]` |
| Verilog model | `views/verilog/cotmatch8.v`, fit `views/verilog/cotmatch8_fit.csv` | `make verilog RUN=... NAME=...` (`cotmatchgen/views/verilog.py`) from a named signoff run's folder | `tests/test_verilog.py` (Icarus, in `make test`) |
| datasheet | `docs/datasheet.md`, `docs/img/ds_*.png` | `make datasheet RUN=... NAME=...` (`cotmatchgen/views/datasheet.py`) | `tests/test_datasheet.py` (the generator) |

The pin table (direction, level, role of each port in the schematic's order) is written once,
in `cotmatchgen/views/symbol.py`; the symbol netlist, the Verilog model's port list and the
datasheet take it from there. The controls' levels per phase are read from the timing table
(`cotmatchgen/model/phases.py`) and checked against the architecture's phase table, written out in
`tests/test_symbol.py`.

## The Verilog model

For DH = 1 to 8, OUT rises t0 + DH x step after SW4B falls; t0 and step per corner are the
least-squares line through the search bench's 16 delays of the corner (both orders, DH = 1 to
8), re-read from the run's waveforms with the present post-processor (`cotmatchgen/views/runs.py`).
For DH = 0, OUT rises a delay after CK's rise in compare: the mean of the DH = 0 searches of the
two orders (`t_ck_up0_ns`, `t_ck_down0_ns`, printed by the search bench since issue 18). The
generator refuses a fit whose greatest residual exceeds 0.1 step, a step or a DH = 0 delay that
is not positive, and a missing corner, file or figure. The model's table holds the seven corners
and the t8 row's run (ss_85 at 3.0 V), chosen by the parameter CORNER.

The Icarus test drives the timing table's controls (each edge at its midpoint) for searches at
DH = 0, 1, 3 and 8 at every corner of the table: each rise lies within 2 ps of the table's delay,
the DH = 0 rise after CK's rise and before SW4B's fall; A3 at X in compare gives OUT = X and no
rise; t(3) at tt from the model lies within 0.01 step of the ngspice delay it was fitted from
(second simulation). The run that the committed model and datasheet come from is named in
both files.

## Pins at the edge (item 1)

Every port of `cotmatch8` has one pin: a Metal3 box, 0.2 um wide, from an edge of the bounding
box to the router's grid node 0.5 um inside (0.6 um in all), on the router's 0.25 um grid. The
table `PINS` in `cotmatchgen/cells/detector_layout.py` gives each port its edge and place; the
layout adds each pin to its port's net as one more terminal and the router joins it to the
others. The label and pin shape lie on the pin, so the LEF's pins are these boxes and its OBS
every other shape; the LEF gives the inputs DIRECTION INPUT, OUT OUTPUT and the supplies INOUT
(from the pin table). The bounding box did not move: 33.690 x 43.095 um, 1451.9 um2 (signoff's
LVS run of the landing).

| edge | pins (place in um) |
|---|---|
| bottom | A1 (7.00), A2 (14.25) |
| top | CKB (3.25), CK (7.00), SW1 (8.75), B7 (10.00), SW3 (12.25), B8 (15.50), A3 (22.75), A6 (23.50), B3 (24.25), B6 (25.00), OUT (29.00) |
| left | VSS (20.50), B1 (25.00), B2 (25.50), B4 (26.50), B5 (27.00), A4 (30.50), A5 (31.00), A7 (32.50), A8 (33.00), VDD (35.00) |
| right | VDDI (7.75), SW4B (22.25), SW2B (33.75) |

Why these edges (the floorplan, `docs/floorplan.md`): the words' bits A1 and A2 have their
terminals under the capacitor array, where Metal4 is kept out; the mirror below them has no
Metal3, so they leave straight down on Metal3 to the bottom edge. The floating gate's guarded
wiring runs from the CNCI up beside the array and up the stack's right end to the bias-step
switch, and no other net crosses it; so the ports left of it leave at the left edge (Metal4
across the stack, then Metal3) or at the top, and SW2B, SW4B and VDDI, right of it, at the right
edge. No port is left open from above only: every one reached an edge.

What changed in the router (`cotmatchgen/route.py`, with tests in `tests/test_route.py`):

- a terminal on Metal3 (the pin) is reached on its own metal;
- the terminals are reached in another order than the nets are routed: the inner nets'
  terminals first, shortest net first, then the ports' (in the first attempts, OUT's access
  took the room of QN's terminal beside it); the nets are routed GF first, then the ports'
  nets, then the inner nets, then the supplies;
- G0 is a quiet net that keeps off the wiring of the nets that switch while it is tied to
  the floating gate (next section);
- the supplies' long Metal1 bars (the stack's rings, the mirror's and the CNCI's bars) are
  given as pieces of about 6 um (`SUPPLY_PIECE`); pieces of one drawn polygon join a net's tree
  together, without a wire, and a piece that no path reached gets its way out drawn (Metal3
  least area, M3.d); a terminal that finds no path waits until the tree has grown (the G0
  pull-up's VDD, boxed in right of the floating gate's wiring, reaches the ring's right end).

### The offset moved with the re-route, and G0's wiring

The clean-clone CI of commit `105972b` (the first routing with the pins) met every row, but
`offset` lost 23.4 % of its margin (worst -29.53 mV at ff_m40 against -23.29 mV at ff_85 in
run ci-f77c0a3), `offset_mc` 12.2 % and the stretch row `offset_3sigma` 12.5 %: more than the
tenth that item 1 allows. The offset's parts (search bench, up1) put it in the hold's clock
part, `ckoff`, at the cold corners: -10.66 mV at ff_m40 and -8.09 mV at ss_m40, against -1.12
mV at ss_m40 on the layout of commit `c334b4d` (`signoff sim --corner ss_m40` on that commit,
run old-ssm40). V(G0) fell by 13 mV in the last 2 ns of the hold at ss_m40 and pulled GF with
it through the bias-step switch (on in auto-zero and hold). The extraction showed why: G0 now
ran beside the delayed clock CKD for 1.29 fF and beside QD for 2.85 fF (before: neither above
0.5 fF); CKD falls in the hold, later at the cold corners (the long-channel delay inverters).

The mend is in the router, not in a pin's place: G0 is a quiet net and the nets that switch in
auto-zero and hold (CK, CKB, CKG, CKBG, CKD1, CKD, SW1) are noisy nets; a quiet net pays
NEAR_COST per step inside a band beside a noisy net's wiring (route.py; QUIET and NOISY in
cotmatchgen/cells/detector_layout.py). Two other ways were tried and not taken: G0 routed
right after GF (run G0-second: CKG then found no path; G0 before the inner nets and the pins
after them: B6 or SW2B found none), and G0 after the pins, before the other inner nets (run
modeG: routed, offset -25.94 mV at ff_85, within a tenth, but model_t3 6.31 % at tt against
4.64 %, 31 % of its margin lost).

With the quiet G0, G0's couplings to CKD and QD are under 0.56 fF, and the search bench at the
seven corners on the landing's extraction (`signoff sim -j 6 --samples 0 signoff/cotmatch.toml
search`, run quiet) gives:

| corner | sw1 | ckoff | bias | compare | ckon | read | offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | -6.64 | -2.02 | -1.03 | -1.05 | +4.65 | -14.40 | -20.49 |
| tt_m40 | -6.65 | -1.85 | -1.24 | -0.92 | +4.44 | -12.48 | -18.70 |
| tt_85 | -6.53 | -2.02 | -1.02 | -1.04 | +4.57 | -15.94 | -22.17 |
| ss_m40 | -6.12 | -1.87 | -0.82 | -1.10 | +4.36 | -12.34 | -17.89 |
| ss_85 | -5.95 | -1.85 | -0.79 | -0.98 | +4.18 | -15.76 | -21.15 |
| ff_m40 | -7.48 | -1.10 | -1.92 | -0.64 | +3.76 | -12.72 | -20.10 |
| ff_85 | -7.30 | -2.07 | -1.53 | -1.01 | +4.78 | -16.48 | -23.60 |

In the same run: model_vgf -1.56 % and model_t3 +0.56 % at tt, step_hi 1.0028, t8 282.6 ns,
gf_range 0.490 V, false_match 0.

### The landing's CI against the previous one

The clean-clone `.ci/run` of commit `b934d62` (the pins and the quiet G0; `docs/budget.md`,
issue 18: exit 0, `SIGNOFF OPEN cotmatch (not signed off): 7 passed; open: spec; not applicable:
goals`, lock, rebuilt 61 of 61, lef 87 of 87, lvs 29 of 29, drc 29 of 29, pex 29 of 29, spec 26
of 28, faults 6 of 6; 129.6 min of CPU, 25.6 min of wall time) against run ci-f77c0a3 (the
design of commit `c334b4d`), each row's margin from the two datasheets' tables (the figures of
`docs/datasheet.md`; a negative share is a gain):

| row | before (ci-f77c0a3) | after (ci-b934d62) | margin lost |
|---|---|---|---|
| offset | -23.29 mV (ff_85) | -23.65 mV (ff_85) | 1.3 % |
| offset_mc | -20.73 mV (sample 36) | -21.93 mV (sample 36) | 4.1 % |
| offset_3sigma (stretch) | -21.46 mV | -22.51 mV | 3.7 % |
| step_lo, step_hi | 0.9921, 1.0077 | 0.9979, 1.0029 | -1.5 %, -1.2 % |
| step_lo_mc, step_hi_mc | 0.9880, 1.0150 | 0.9902, 1.0088 | -0.6 %, -1.6 % |
| t8 | 284.57 ns | 282.58 ns | -0.3 % |
| charge, charge_mc | 0.4765, 0.4866 | 0.4764, 0.4826 | -0.1 %, -3.5 % |
| fg_step, fg_step_mc | 1.302 %, 1.683 % | 1.218 %, 1.652 % | -0.6 %, -0.2 % |
| gf_range, gf_range_mc | 0.4886 V, 0.5440 V | 0.4897 V, 0.5444 V | -0.2 %, -0.1 % |
| false_match, false_match_mc | 0, 0 | 0, 0 | none |
| area | 1451.9 um2 | 1451.9 um2 | 0 |
| model_vgf | -2.265 % | -1.577 % | -25.2 % |
| model_t3 | 4.639 % | 0.599 % | -75.4 % |

No row lost more than a tenth of its margin; the rows of the other cells (CNCI, XOR, mirrors,
capacitor array) did not change. The Verilog model and the datasheet were written from this run
(`make datasheet RUN=... NAME="ci-b934d62 (clean-clone .ci/run of commit b934d62)"`).

Runs of the landing (the work tree, before its commit): `signoff run signoff/cotmatch.toml
--only drc,lvs,lef,pex`: drc PASS 29 of 29, lvs 29 of 29, lef 87 of 87, pex 29 of 29,
`cotmatch8.area_um2=1451.9`.

### Earlier attempts (issue 18, first session)

Each a full placement and routing of `cotmatch8` outside CI, none landed:

1. A Metal3 pin at the cell's edge for every port, the words' bits and OUT at the top edge, the
   controls and supplies at the left or right edge nearer their terminal: with every net in
   the order of its span, QN's terminal lost its access to OUT's new access pad; with the port
   nets routed after the inner nets and before the supplies, VDD found no path from a ring
   terminal at (23.75, 23.40) um; with the supplies first, A3 found none from its pin.
2. The top pins of one column of terminals placed inside the terminals' common x span, so
   that each port runs straight down on Metal3: routed before the inner nets, they boxed in
   QB's terminal in the stack's top row; routed after, B5 and then A3 found no path.
3. The ports that found no path moved one at a time to a pin over their own terminal, open
   from above: A2's pin over its terminal, under the capacitor array, found no path.

The fourth attempt (above) took the edges from the floorplan instead of the terminals' order:
the bits under the array to the bottom, the rest to the edge on their side of the floating
gate's wiring, with the three router changes listed.
