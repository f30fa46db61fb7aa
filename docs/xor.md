# xorsw: the XOR input gate and its truth-table bench

Design notes of the cell `xorsw_n0p5x0p6_p0p5x0p5` and its bench `benches/xor.sp`. The cell is
the input gate of one bit of the detector: G = NOT (SW3 . (A XOR B)), so G is at VDD while SW3
is low and NOT (A XOR B) while SW3 is high. Issue 9, item 2, asks for a truth-table bench on
the extracted cell. *Second review of the plan: cases and rules*, Case 3, notes that LVS
compares the layout with the schematic and not with the function; this bench checks the
function of the extracted layout, state by state.

## Specification

One row, the project's own (issue 9, item 2); the locked specification has no row on this cell.

| row | figure | limit | unit | what it is |
|---|---|---|---|---|
| `xor_levels` | `xor.g_level_err_mv` | at most 50 | mV | the greatest \|V(G) - rail\| at the end of each state, over the eight (SW3, A, B) states; the rail is VDD for a high G, 0 V for a low G |

The bench also prints, for the notes (no row judges these):

| figure | unit | what it is |
|---|---|---|
| `g_s000` .. `g_s111` | V | V(G) at the end of each (SW3, A, B) state; for a state read more than once, the reading nearest the other rail |
| `t_pd_ns` | ns | the greatest propagation delay over the twelve transitions that switch G, 50 % of the input edge to 50 % of G |
| `t_pd_FROM_TO_ns` | ns | the delay of each of those twelve transitions, FROM and TO as (SW3, A, B) |
| `t_settle_ns` | ns | the greatest time over the same twelve from 50 % of the input edge to the last instant that G is 1 mV from its reading at the end of the state |

## Circuit

Ports, in the order of the schematic: `A B SW3 G VDD VSS`. Three stages: N = NOT (A + B)
(NOR2), X = NOT (A . B + N) = A XOR B (AOI21), G = NOT (SW3 . X) (NAND2). The device table, from
the schematic `views/spice/xorsw_n0p5x0p6_p0p5x0p5.spice` (written by `python3 -m cotmatchgen
build` from `cotmatchgen/cells/logic.py`):

| device | kind | W / L | gate | drain | source | body |
|---|---|---|---|---|---|---|
| XMN1 | sg13_hv_nmos | 0.5 um / 0.6 um | A | N | VSS | VSS |
| XMN2 | sg13_hv_nmos | 0.5 um / 0.6 um | B | N | VSS | VSS |
| XMP1 | sg13_hv_pmos | 0.5 um / 0.5 um | A | P1 | VDD | VDD |
| XMP2 | sg13_hv_pmos | 0.5 um / 0.5 um | B | N | P1 | VDD |
| XMN3 | sg13_hv_nmos | 0.5 um / 0.6 um | A | X | N1 | VSS |
| XMN4 | sg13_hv_nmos | 0.5 um / 0.6 um | B | N1 | VSS | VSS |
| XMN5 | sg13_hv_nmos | 0.5 um / 0.6 um | N | X | VSS | VSS |
| XMP3 | sg13_hv_pmos | 0.5 um / 0.5 um | A | P2 | VDD | VDD |
| XMP4 | sg13_hv_pmos | 0.5 um / 0.5 um | B | P2 | VDD | VDD |
| XMP5 | sg13_hv_pmos | 0.5 um / 0.5 um | N | X | P2 | VDD |
| XMN6 | sg13_hv_nmos | 0.5 um / 0.6 um | SW3 | G | N2 | VSS |
| XMN7 | sg13_hv_nmos | 0.5 um / 0.6 um | X | N2 | VSS | VSS |
| XMP6 | sg13_hv_pmos | 0.5 um / 0.5 um | SW3 | G | VDD | VDD |
| XMP7 | sg13_hv_pmos | 0.5 um / 0.5 um | X | G | VDD | VDD |

Each device has one finger (ng = 1, m = 1). Seven NMOS and seven PMOS.

## Layout

Drawn by `cotmatchgen/cells/xor.py` (klayout.db): 12.23 um x 8.18 um (LEF SIZE), in its own
rings (*cotmatch8: the detector for m = 8, its timing and its benches*, Section 2). The bench ran
on the layout that `python3 -m cotmatchgen build` writes from commit `b2139d9`. The extracted
netlist (Magic, `rc`) puts 1.635 fF of wiring capacitance on G (the sum of the `Cw` elements
between a G piece and another net; the same at every corner).

## Bench

`benches/xor.sp`, a plain ngspice deck: it instances `Xdut A B SW3 G VDD VSS
xorsw_n0p5x0p6_p0p5x0p5`, feeds it from `{vdd}` and holds no models and no copy of the cell
(signoff supplies both, the extracted netlist by default). One ngspice thread per run.

- **Load.** `CG G VSS 18f`, an ideal capacitor standing for what G drives in the detector: one
  16 fF input capacitor of the array (*cotmatchgen — architecture*, Section 2), whose Metal5
  bottom plate G drives (*caparray: the input capacitors of the floating gate, read from the
  extracted layout*, Layout), plus 2 fF allowed for the wiring. It is a bench element, not part of the cell; the
  2 fF is an allowance, not an extracted figure.
- **Stimulus.** Ideal PWL sources on SW3, A and B, every edge 1 ns. Fifteen states of 20 ns
  each; one input changes at the start of each state. The walk visits all eight (SW3, A, B)
  states and takes each of the twelve transitions of one input that switch G, in both
  directions (the six cube edges that touch (1, 0, 1) or (1, 1, 0), each way).
- **Readings.** V(G) at the end of each state, 1 ns before the next edge (at 20k - 1 ns).

| state k | SW3 A B | edge at the start | G |
|---|---|---|---|
| 1 | 0 0 0 | - | high |
| 2 | 0 0 1 | 20 ns, B rises | high |
| 3 | 1 0 1 | 40 ns, SW3 rises | low |
| 4 | 1 1 1 | 60 ns, A rises | high |
| 5 | 1 1 0 | 80 ns, B falls | low |
| 6 | 1 0 0 | 100 ns, A falls | high |
| 7 | 1 0 1 | 120 ns, B rises | low |
| 8 | 1 0 0 | 140 ns, B falls | high |
| 9 | 1 1 0 | 160 ns, A rises | low |
| 10 | 0 1 0 | 180 ns, SW3 falls | high |
| 11 | 1 1 0 | 200 ns, SW3 rises | low |
| 12 | 1 1 1 | 220 ns, B rises | high |
| 13 | 1 0 1 | 240 ns, A falls | low |
| 14 | 0 0 1 | 260 ns, SW3 falls | high |
| 15 | 0 1 1 | 280 ns, A rises | high |

The transient runs to 300 ns with a largest step of 10 ps. ngspice's `meas` keeps 7
significant digits, so a high reading resolves 1 uV and `g_level_err_mv` resolves 0.001 mV. A
failed measure leaves its vector undefined, the `let` that uses it is an ngspice error, and
signoff voids the run: no figure is printed as zero in its place. Because `g_level_err_mv` is a
few uV, the bench lists it under `as_printed`; without that, signoff took 0.012 for a value
without its prefix and did not judge the row.

**Hold time.** Chosen from the first run, at ss_85, on the same work tree with this deck but
for two comment lines (`signoff sim -j 1 --out build/signoff/xorsim_ss85 signoff/cotmatch.toml
xor --corner ss_85`, its folder not kept): `t_settle_ns` = 3.806 ns, on
the transition (1, 0, 1) to (1, 0, 0). The reading is 19 ns after each edge starts, 14.7 ns after the
slowest settling; 20 ns is 5.3 times it. The other six corners settle in 1.998 ns to 3.129 ns.

## Results

Run on the work tree of commit `b2139d9` with this bench uncommitted (`benches/xor.sp` and the
`xor` bench and `xor_levels` row of `signoff/cotmatch.toml`); signoff 1.6c (`signoff
--version`), ngspice-45, extracted netlist (Magic, `rc`), 3.3 V:

    signoff sim -j 4 --out build/signoff/xorsim signoff/cotmatch.toml xor

The work tree held others' uncommitted edits at the time; none touched the drawing code
(`git diff b2139d9` empty under `cotmatchgen/cells`, `cotmatchgen/primitives`, `draw.py`,
`tech.py`, `catalog.py`), and the GDS that signoff extracted matched a fresh
`python3 -m cotmatchgen build` of the cell shape for shape (klayout.db `LayoutDiff`).
It ran the seven corners of the specification and printed
`row xor_levels, met: 0.012 mV (at most 50) at ss_85; 7 values from 0.003 to 0.012`. Each
run's deck and log are `build/signoff/xorsim/spec/xor/CORNER/run.sp` and `run.log`. No log
holds an error or a warning.

Levels of G (high states in V, low states in nV):

| figure | tt | tt_m40 | tt_85 | ss_m40 | ss_85 | ff_m40 | ff_85 |
|---|---|---|---|---|---|---|---|
| `g_s000` (V) | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 |
| `g_s001` (V) | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 |
| `g_s010` (V) | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 | 3.300000 |
| `g_s011` (V) | 3.299998 | 3.300000 | 3.299996 | 3.300000 | 3.299995 | 3.299999 | 3.299997 |
| `g_s100` (V) | 3.299994 | 3.299996 | 3.299991 | 3.299994 | 3.299988 | 3.299997 | 3.299993 |
| `g_s111` (V) | 3.299994 | 3.299996 | 3.299991 | 3.299994 | 3.299988 | 3.299997 | 3.299993 |
| `g_s101` (nV) | 1.25 | 0.09 | 59.22 | 0.04 | 18.43 | 1.75 | 212.65 |
| `g_s110` (nV) | -0.01 | -0.28 | 56.90 | -0.17 | 15.93 | 1.45 | 210.76 |
| `g_level_err_mv` (mV) | 0.006 | 0.004 | 0.009 | 0.006 | 0.012 | 0.003 | 0.007 |

Delays, 50 % of the input edge to 50 % of G (ns):

| transition (SW3 A B) | input | G | tt | tt_m40 | tt_85 | ss_m40 | ss_85 | ff_m40 | ff_85 |
|---|---|---|---|---|---|---|---|---|---|
| 001 to 101 | SW3 rises | falls | 0.441 | 0.369 | 0.503 | 0.407 | 0.544 | 0.336 | 0.463 |
| 101 to 111 | A rises | rises | 0.723 | 0.602 | 0.832 | 0.695 | 0.943 | 0.530 | 0.744 |
| 111 to 110 | B falls | falls | 0.848 | 0.726 | 0.965 | 0.821 | 1.089 | 0.655 | 0.869 |
| 110 to 100 | A falls | rises | 1.001 | 0.868 | 1.127 | 0.998 | 1.289 | 0.774 | 1.007 |
| 100 to 101 | B rises | falls | 0.793 | 0.640 | 0.931 | 0.751 | 1.067 | 0.555 | 0.823 |
| 101 to 100 | B falls | rises | 1.054 | 0.923 | 1.178 | 1.062 | 1.346 | 0.824 | 1.055 |
| 100 to 110 | A rises | falls | 0.840 | 0.683 | 0.983 | 0.797 | 1.127 | 0.596 | 0.871 |
| 110 to 010 | SW3 falls | rises | 0.588 | 0.536 | 0.639 | 0.598 | 0.717 | 0.490 | 0.581 |
| 010 to 110 | SW3 rises | falls | 0.441 | 0.369 | 0.503 | 0.407 | 0.544 | 0.336 | 0.463 |
| 110 to 111 | B rises | rises | 0.680 | 0.562 | 0.787 | 0.656 | 0.899 | 0.491 | 0.699 |
| 111 to 101 | A falls | falls | 0.792 | 0.677 | 0.902 | 0.763 | 1.015 | 0.610 | 0.814 |
| 101 to 001 | SW3 falls | rises | 0.588 | 0.536 | 0.639 | 0.598 | 0.717 | 0.490 | 0.581 |
| `t_pd_ns` | | | 1.054 | 0.923 | 1.178 | 1.062 | 1.346 | 0.824 | 1.055 |
| `t_settle_ns` | | | 2.745 | 2.343 | 3.129 | 2.910 | 3.806 | 1.998 | 2.711 |

Over the seven corners, every level lies within 0.012 mV of its rail (ss_85), against the
row's 50 mV. The low levels are 213 nV or less. A high G with SW3 high and X low (states
(1, 0, 0) and (1, 1, 1)) is 3 uV (ff_m40) to 12 uV (ss_85) below VDD, the largest of the
highs; a high G with SW3 low is within 5 uV. The greatest delay is 1.346 ns at ss_85, and at
every corner it is the transition (1, 0, 1) to (1, 0, 0), B falling. By the netlist (the inner
nets were not probed) that edge passes all three stages, with N rising through the two series
PMOS XMP1 and XMP2. The SW3 edges, which reach G through the NAND2 alone, take 0.336 ns to
0.717 ns.

**Check of the worst-picking.** At ss_85 the log's fifteen readings are 3.300000 V (states 1, 2,
10, 14), 3.299988 V (states 4, 6, 8), 3.299989 V (state 12), 3.299995 V (state 15), and
13.978 nV to 18.426 nV (states 3, 5, 7, 9, 11, 13). The farthest from its rail is 3.3 V -
3.299988 V = 0.012 mV, which `g_level_err_mv` printed. The greatest of the twelve delays in the
same log is `d08_s` = 1.346050 ns, which `t_pd_ns` printed. The same comparison, made by a
script over the seven logs, gave the printed `g_level_err_mv` and `t_pd_ns` at every corner.

## Not run

- Monte Carlo: the row has no samples; no mismatch run was made.
- The gate on the schematic (`--schematic`): not run.
- Other loads than 18 fF, other input edges than 1 ns, and supplies other than 3.3 V: not run.
- The gate inside the detector, in its shared rings without its own: not run here.
