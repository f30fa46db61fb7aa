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
- the supplies' long Metal1 bars (the stack's rings, the mirror's and the CNCI's bars) are
  given as pieces of about 6 um (`SUPPLY_PIECE`); pieces of one drawn polygon join a net's tree
  together, without a wire, and a piece that no path reached gets its way out drawn (Metal3
  least area, M3.d); a terminal that finds no path waits until the tree has grown (the G0
  pull-up's VDD, boxed in right of the floating gate's wiring, reaches the ring's right end).

Runs of the landing (the work tree, before its commit): `signoff run signoff/cotmatch.toml
--only drc` PASS 29 of 29; `--only lvs,lef,pex` PASS (lvs 29 of 29, lef 87 of 87, pex 29 of
29), `cotmatch8.area_um2=1451.9`.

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
