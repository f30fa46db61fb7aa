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

## Pins at the edge (item 1): not landed

The LEF still gives the ports on their terminals inside the cell, under other wiring
(`unbuilt:view:lef` in `signoff/pending`). Tried in issue 18 with the grid router
(`cotmatchgen/route.py`), each attempt a full placement and routing of `cotmatch8` outside CI,
none landed:

1. A Metal3 pin at the cell's edge for every port, added to the port's net as one more
   terminal; the words' bits and OUT at the top edge, the controls and supplies at the left or
   right edge nearer their terminal, the top pins spread evenly in the terminals' order. With
   every net in the order of its span, QN's terminal lost its access to OUT's new access pad;
   with the port nets routed after the inner nets and before the supplies, VDD found no path from a
   ring terminal at (23.75, 23.40) um; with the supplies first, A3 found none from its pin.
2. The top pins of one column of terminals (A1, A4, A7, B1, B4, B7 and so on) placed inside the
   terminals' common x span, so that each port runs straight down on Metal3: routed before the
   inner nets, they boxed in QB's terminal in the stack's top row; routed after, B5 and then A3
   found no path.
3. The ports that found no path moved one at a time to a pin over their own terminal, open
   from above (Metal4 kept out over it): A3, A2 and B3 moved, then A2's pin over its terminal
   found no path either. The terminals of A1 to A3 lie under the capacitor array, where Metal4
   is kept out and the array's own metal lies above, and the floating gate's guarded drop from
   its strap to the CNCI runs between the third column's terminals and the right edge; no
   non-supply net may cross it.

What the attempts point to: the words' inputs need their own channel out of the stack, drawn
with the floorplan (for example the XOR row under the array moved up a row, or the input
pins taken to the left edge on Metal4 above the array's rows), not a router setting.
