# charge: the charge bench of the detector (design notes)

Design notes of the charge bench `cotmatchgen/benches/charge.py` (issue 10, item 1): the rows
`charge` and `charge_mc`, the two copies of the cell it writes, its decks, its figures and the
runs made with it. The cell `cotmatch8` has no layout yet, so every figure here is on the
schematic, and signoff judges the rows as `charge/schematic` and `charge_mc/schematic`.

## 1. Specification

From the locked specification (*cotmatchgen — architecture*, Section 1, "Charge per search"):

| row | figure | limit | where |
|---|---|---|---|
| charge | `charge.q_ratio` | <= 0.6 | tt at 27 C, -40 C and 85 C, 3.3 V |
| charge_mc | `charge.q_ratio` | <= 0.6 | 40 mismatch samples at tt, 27 C |

`q_ratio` is the greatest over DH = 0..8 of Q(clocked) / Q(clock devices held on). Q is the
charge out of the clocked inverter's own supply pin VDDI over one search, from the start of
phase 1 (auto-zero) to the end of phase 6 (restore). Same cell, same timing, same corner and
sample; the ramp window is the cell's fixed one.

## 2. The two copies

The bench writes two copies of the netlist it runs on (`$SIGNOFF_NETLIST`: the schematic now,
the extracted netlist once the cell is laid out). Each differs from it only in named gate
terminals, and its top subcircuit is renamed. No switch is added to the cell.

- **Held on** (`cotmatch8_held`): the gate of MNCK on VDD and the gate of MPCKb on VSS for the
  whole cycle (*cotmatchgen — design review of the plan*, finding 17).
- **Conventional** (`cotmatch8_conv`): held on, and the second input of the ramp stop (QD on
  the schematic) on VSS, so the ramp current runs until SW4B rises. This is the detector of the
  clocked-inverter paper with its ramp left running. It only prints a second ratio; no row
  judges it. It is written and run only when the run is not a mismatch sample.

The terminals are found by connectivity, not by device name, because an extracted netlist
renumbers its devices:

- A net is a name with its pieces `NET__*` (Magic's "rc" extraction), and nets joined by
  wiring resistors.
- A channel group is a set of nets joined through MOS channels (drain to source) and rppd
  bodies. The supply ports VDD, VSS, VDDI and the substrate cut a group.
- MNCK is every NMOS gated by net CKG in the channel group of NOUT. MPCKb is every PMOS gated by
  net CKBG in that group. The clock gate's own inverter is gated by CKG too, but it lies in the
  group of CKBG and stays.
- The ramp stop is the one gate that takes SW4B. The conventional copy moves the devices of its
  group that are gated by the one other net (one NMOS side and one PMOS side).

The move is made on the top cell's lines. Each node of a top-level element line that reaches the
chosen gate terminals is replaced by the rail. On a flat netlist that node is the device's gate.
On the hierarchical schematic it is the `XCNCI` instance's `CKG` and `CKBG` (inside `cnci`, the
port CK drives only MNCK's gate and CKB only MPCKb's; a test asserts this) and the `XNORRAMP`
instance's `QD`. The copy fails with a message naming what it found in these cases:

- a net or anchor is missing (CKG, CKBG, NOUT, SW4B: the layout must label CKG and CKBG);
- no device, or a device of the wrong polarity, is found;
- a node reaches the chosen gates and other terminals together;
- a chosen gate is not reached.

What the tests show (`tests/test_charge.py`, 31 tests). Both copies are parsed again with the
netlist reader of `cotmatchgen/benches/gfcap.py` and compared element by element with the
original (names, models, parameters, lines, nodes):

| netlist | held-on copy differs in | conventional copy differs in addition in |
|---|---|---|
| schematic (`Detector().spice()`) | `XCNCI` node 7 `CKG` -> `VDD`, node 8 `CKBG` -> `VSS` | `XNORRAMP` node 2 `QD` -> `VSS` |
| the same, flattened, devices renumbered, CKG, CKBG and QD split into `NET` and `NET__1` with a wiring R and C, gates on `NET__1` | the gate of the former MNCK (`CKG__1` -> `VDD`) and of the former MPCKb (`CKBG__1` -> `VSS`) | the gates of the ramp NOR's QD devices (`QD__1` -> `VSS`) |

No other line changes except the top's `.subckt` and `.ends` names. The tests also cover these
failures: a netlist without CKG, one without NOUT, a capacitor on `cnci`'s CK port (the node
reaches more than the gate), an MNCK of the wrong polarity, and a garbled or missing netlist.
A `+` continuation line keeps its layout when a node on it is moved.

## 3. The bench

`python3 -m cotmatchgen.benches.charge` is a `command` bench. signoff runs it once per corner
and sample, with `$SIGNOFF_NETLIST`, `$SIGNOFF_HEADER`, `$SIGNOFF_DIR` and `$SIGNOFF_SEED`.
signoff tells a sample apart by `SIGNOFF_SEED`: the sample's seed (1 or more) for a mismatch
sample, empty for a corner run (signoff 1.6c).

- **Stimulus.** The searches `up0`..`up8` of the search bench's list (DH = 0..8, B = 01010101),
  each at its own place in the timing table, from `phases.sources` on that sub-list. The lead-in,
  the 10 fF load on OUT, the largest step (`decks.TMAX_NS`) and one thread are the search
  bench's. The simulator options are the bench's own since issue 16 (`charge.OPTIONS`: Gear of
  order 2, reltol 2e-3, trtol 10; `docs/budget.md`, "Bench settings"). Every size, net name and time is read from
  `cotmatchgen/model/phases.py`, `cotmatchgen/benches/decks.py` and the netlist at run time.
- **Supplies.** Each cell has its own supply source `VSUP_L` on its VDD pin and its own 0 V
  ammeter `VAMM_L` from there to VDDI, as in the search deck.
- **Runs.** One ngspice run per cell: clocked and held on, and the conventional copy only when
  `--conventional` is given on a corner run (no row judges it, so signoff's runs leave it out
  since issue 16). They run one after another. Two reasons, both measured (Section 6):
  - Separate runs are cheaper than one run holding all the cells.
  - In a mismatch sample, ngspice draws each instance's mismatch when it reads the netlist. The
    same devices in the same order with the same seed draw the same values in separate runs.
    Two cells in one run draw apart.

  `--one-run` puts the cells in one deck. It is refused for a mismatch sample.
- **Figures** (printed `name = number`). Windows are from phase 1's start to phase 6's end of
  each search. Integrals use the trapezoidal rule over the simulator's points, with the window
  ends interpolated.

  | figure | what it is |
  |---|---|
  | `q_clk_dhK_pc`, `q_held_dhK_pc`, `q_conv_dhK_pc` | charge out of the VDDI pin, pC |
  | `ratio_dhK` | q_clk / q_held at DH = K |
  | `q_ratio`, `q_ratio_dh` | the greatest ratio over DH (the row's figure) and the DH where it is |
  | `e_clk_dhK_pj`, `e_held_dhK_pj`, `e_conv_dhK_pj` | energy from the VDD and VDDI pins (the integral of V(VDD) x I(VSUP)), pJ; the bench's control and input sources are not counted |
  | `q_ratio_conv`, `q_ratio_conv_dh` | the greatest q_clk / q_conv over DH and its DH |
  | `cpu_clk_s`, `cpu_held_s`, `cpu_conv_s`, `cpu_total_s` | CPU seconds of each ngspice run (user and system time of the child process) and their sum |
- **Failures.** The command exits 1 with a message and prints no figure in any of these cases:
  - a copy cannot be written;
  - a simulation fails: an exit code, an error or "Timestep too small" in its log, no waveform,
    or a waveform that stops short;
  - a measurement is missing: a window outside the run, a missing vector, or a charge or energy
    that is not positive.

  The tests plant each of these failures. A fake `ngspice` on PATH plants the failed
  simulations.
- **Configuration.** `[[bench]] charge` in `signoff/cotmatch.toml` (`command`, `cell =
  "cotmatch8"`).

Two choices, with their size:

- **Integration rule.** The deck integrates with backward Euler, whose own charge per step is
  I(t_n) x h_n. Summing that way instead of trapezoidally changes the charges by 0.00 to 0.44 %
  and the ratio at DH = 8 by 0.22 % (Run A, tt).
- **Phase 0.** Phase 0 (idle, 10 ns, A and B change) lies outside the row's window. The clocked
  cell draws no VDDI charge there. The held-on copy draws 0.578 pC (Run A, tt, every search),
  since SW1 holds GF = NOUT at V_INV with the clock devices on. With phase 0 counted, the ratio
  at DH = 8 would be 0.4770 instead of 0.4861 (tt). The bench keeps the row's definition.

## 4. Results

The runs:

| run | what ran | design |
|---|---|---|
| A | `signoff sim -j 3 --out build/signoff/charge_sim signoff/cotmatch.toml charge --schematic --samples 0` (signoff 1.6c, ngspice-45), on the work tree of this landing | commit `e7f8a8f`: 20:1 mirror, DEC 2/0.6 and 0.3/2 um, 815 ns search (auto-zero 60 ns, ramp 640 ns) |
| B | `signoff sim -j 3 --out build/signoff/charge_mc2 signoff/cotmatch.toml charge --schematic --corner tt --samples 2`, same code | as A |
| C | scratch runs under `build/scratch/charge` | as A |
| D | `python3 -m cotmatchgen.benches.charge` run directly (outside signoff), on `Detector().spice()` of the work tree, with the tt and tt_85 headers and start-up file of run A | the uncommitted resizing of issue 10, as it stood during this landing: 10:1 mirror, DEC 1/0.6 and 0.6/0.5 um, 535 ns search (auto-zero 40 ns, ramp 380 ns), options `vntol=1e-5 abstol=1e-10` added |

Run D shows that the bench followed the new sizes and timing without a change to its code. Its
figures are of a work tree that was still changing; they are not the landing's figures.

**The landing's figures** come from a later run, E: `signoff run signoff/cotmatch.toml` on the
work tree of the issue 10 landing (10:1 mirror with the folded rppd, DEC 0.5/1.2 and 0.3/1.0
um, the clock gate turning MPCKb off first, 535 ns search), 3 corners and 40 samples, with the
stopped-run retry of `cotmatchgen/benches/ngrun.py`: q_ratio 0.4314 (tt), 0.4183 (tt -40 C),
0.4435 (tt 85 C), 0.4044 to 0.4483 on 40 samples (sample 26); conventional ratio 0.573 to
0.593; 43 runs, 3,008 s of CPU on a host loaded with 8 other jobs, one of the 129 simulations
stopped once. The table per DH is in `docs/cotmatch8.md`, Section 8, and the pictures of
Section 7 below are drawn from run E's tt waveforms. Runs A to D stand as the record of the
earlier sizing.

**Run A, 3.3 V, schematic.** Every run finished. Verdict of signoff: "row charge, met on the
schematic: 0.505516 (at most 0.6) at tt_85; 3 values from 0.46692 to 0.50552".

| corner | q_ratio (at DH) | q_ratio_conv (at DH) | Q clocked, least to greatest over DH (pC) | Q held on, least to greatest (pC) | E clocked, least to greatest (pJ) |
|---|---|---|---|---|---|
| tt 27 C | **0.4861** (8) | 0.6002 (8) | 5.765 to 14.740 | 30.256 to 44.854 | 31.45 to 84.45 |
| tt -40 C | **0.4669** (8) | 0.5821 (8) | 6.783 to 16.539 | 35.291 to 53.611 | 38.95 to 90.81 |
| tt 85 C | **0.5055** (8) | 0.6162 (8) | 5.150 to 13.747 | 27.175 to 39.339 | 26.32 to 81.15 |

tt 27 C, every search (run A):

| DH | Q clocked (pC) | Q held on (pC) | ratio | Q conventional (pC) | clocked / conventional | E clocked (pJ) | E held on (pJ) | E conventional (pJ) |
|---|---|---|---|---|---|---|---|---|
| 0 | 5.765 | 43.737 | 0.1318 | 17.935 | 0.3214 | 31.45 | 147.49 | 109.05 |
| 1 | 9.460 | 44.854 | 0.2109 | 20.716 | 0.4566 | 43.37 | 159.75 | 118.92 |
| 2 | 11.455 | 44.016 | 0.2602 | 22.646 | 0.5058 | 53.28 | 160.39 | 125.50 |
| 3 | 12.940 | 42.612 | 0.3037 | 24.017 | 0.5388 | 61.62 | 159.18 | 130.24 |
| 4 | 13.923 | 40.724 | 0.3419 | 24.898 | 0.5592 | 68.26 | 156.38 | 133.35 |
| 5 | 14.481 | 38.425 | 0.3769 | 25.338 | 0.5715 | 73.49 | 152.19 | 135.03 |
| 6 | 14.711 | 35.826 | 0.4106 | 25.378 | 0.5797 | 77.68 | 147.06 | 135.37 |
| 7 | 14.740 | 33.056 | 0.4459 | 25.076 | 0.5878 | 81.15 | 141.36 | 134.58 |
| 8 | 14.707 | 30.256 | 0.4861 | 24.504 | 0.6002 | 84.45 | 135.54 | 132.88 |

tt -40 C, ratio per DH 0..8: 0.1312, 0.2046, 0.2522, 0.2940, 0.3301, 0.3624, 0.3936, 0.4272,
0.4669. tt 85 C: 0.1325, 0.2188, 0.2694, 0.3141, 0.3542, 0.3912, 0.4271, 0.4644, 0.5055. The
other figures of every corner are in the run's `command.log` and in `spec/values.csv`.

The ratio grows with DH. The clocked cell saves hold and bias step, and everything after the
decision: it gates the clock at the decision. The held-on copy idles at its trip point from
the decision to the end of the ramp window, with the ramp stopped, and the ramp window is fixed.
So the larger DH, the later the decision, the shorter that idle time and the less the held-on
copy draws. The conventional copy draws less than the held-on copy at every DH (24.5 against
30.3 pC at tt, DH = 8): its ramp keeps running, so GF rises past the trip point towards VDD
and the inverter's current falls.

The plan's feasibility run gave 0.534 at tt, DH = 8, with the clock gated at the decision and the
ramp running, and 0.400 with the ramp also stopped (*cotmatchgen — architecture*, Section 2,
note 13). Run A, with the ramp stopped in both cells, gives 0.4861. That feasibility run had
ideal XOR gates, G0 switch and ramp switches, no output stage and an 880 ns search. Run A has
the schematic's own gates and output stage and an 815 ns search.

**Run B, mismatch samples at tt 27 C** (signoff's seeds 1 and 2; two ngspice runs each, no
conventional copy): q_ratio 0.4678 (sample 1) and **0.4904** (sample 2), both at DH = 8. Verdict
of signoff: "row charge_mc, met on the schematic: 0.490422 (at most 0.6) at tt sample 2; 2
values from 0.46776 to 0.49042". Q clocked at DH = 8: 14.370 and 14.953 pC; Q held on at DH = 8:
30.72 and 30.49 pC. The other 38 samples were not run.

**Run D, the resizing of issue 10 (work tree, tt and tt 85 C, 3.3 V):**

| corner | q_ratio (at DH) | q_ratio_conv (at DH) | Q clocked, least to greatest (pC) | Q held on, least to greatest (pC) | E clocked, least to greatest (pJ) |
|---|---|---|---|---|---|
| tt 27 C | 0.4300 (8) | 0.5832 (8) | 4.602 to 9.003 | 20.698 to 29.725 | 36.37 to 56.86 (DH = 0: 40.14) |
| tt 85 C | 0.4412 (8) | 0.5905 (8) | 4.110 to 8.258 | 18.558 to 26.265 | 33.25 to 53.69 (DH = 0: 33.88) |

In run D, the DH = 0 search draws more energy than DH = 1 (40.14 against 36.37 pJ at tt). After
the DH = 0 decision in compare, the clock is gated off and NOUT floats at 1.97 V. The output
stage's DEC inverter on VDD then draws about 11.5 uA for the rest of the search (read from the
waveforms at mid-compare and mid-ramp of `up0`). In run A the same current is about 4.4 uA, with
NOUT at 1.34 V mid-ramp. This is energy from the VDD pin; no row judges it. It bears on the sizing
of DEC.

## 5. Hand calculation

In auto-zero, SW1 holds GF = NOUT at V_INV with both clock devices on, so I(VDDI) is nearly
constant. `python3 -m cotmatchgen.views.charge_plot build/signoff/charge_sim/spec/charge/tt`
prints the charge out of VDDI per phase, from run A's tt waveforms:

| cell, search | I(VDDI) at mid auto-zero | hand: I x 60 ns | simulated, auto-zero phase | difference |
|---|---|---|---|---|
| held on, every search | 57.899 uA (57.90 uA over the whole phase) | 3.4739 pC | 3.4739 pC | 0.00 % |
| clocked, up0 | 57.899 uA | 3.4739 pC | 3.4280 pC | -1.3 % |
| clocked, up8 | 57.898 uA | 3.4739 pC | 3.4233 pC | -1.5 % |

The clocked cell turns its clock devices on during CK's 1 ns rising edge at the phase start. The
shortfall, 0.046 to 0.051 pC, is 0.8 to 0.9 ns of the settled current. V(GF) at mid auto-zero
is 1.5092 V, the V_INV at tt in the detector's notes (*cotmatch8: the detector for m = 8, its
timing and its benches*, Section 6). The 57.9 uA is the inverter's short-circuit current
named in the plan (*cotmatchgen — architecture*, Section 2, note 14: 57.8 uA).

A second check, in the hold phase of the clocked cell. The clock stays on for HOLD_CK_NS =
4 ns after SW1 starts to fall, and then half of CK's 1 ns falling edge: 4.5 ns x 57.9 uA =
0.261 pC. The simulation gives 0.2713 pC (+4 %); the current changes as SW1 opens.

Per phase, clocked, tt (pC): auto-zero 3.43, hold 0.27, bias 0.00, compare 0.03 to 1.49, ramp 0
(DH = 0) to 9.28 (DH = 8), restore 1.69 to 1.88. Held on: auto-zero 3.47, hold 0.58, bias 0.81,
compare 0.08 to 2.20, ramp 23.2 (DH = 8) to 35.5 (DH = 1), restore 2.11 to 2.29. The ramp of a
DH = 8 search draws 9.28 pC in the clocked cell, against about 9 pC in the plan (note 13).

## 6. CPU time

Since issue 16 the bench runs with its own settings (Gear of order 2, reltol 2e-3, trtol 10,
pivtol 1e-18) and without the conventional copy: 45.4 s per corner run and 46.4 s per sample
(means; the clean-clone CI of commit `d0de47a` on two cores, `docs/budget.md`); 6 of its 43
clocked runs stopped once and ran again at the next largest step. The table below is of the
settings and cells before.

CPU seconds of each ngspice run, as the bench printed them. The host had 8 cores, and other
jobs ran at the same time (load average 4 to 16), so the figures are upper values.

| run | clocked | held on | conventional | total per bench run | points per run |
|---|---|---|---|---|---|
| A, tt | 37.4 | 32.7 | 32.3 | 102.4 | 8,761 to 9,206 |
| A, tt -40 C | 39.2 | 36.9 | 39.8 | 115.9 | 8,907 to 9,402 |
| A, tt 85 C | 32.3 | 29.6 | 32.3 | 94.2 | 8,648 to 9,034 |
| B, sample 1 | 31.8 | 30.7 | not run (sample) | 62.5 | |
| B, sample 2 | 31.7 | 34.9 | not run (sample) | 66.6 | |
| D, tt | 28.5 | 26.1 | 29.7 | 84.3 | |
| D, tt 85 C | 28.1 | 26.2 | 28.5 | 82.8 | |

**One run against separate runs** (run C). Try 1 compares the separate runs of a first
`signoff sim ... charge --schematic --corner tt --samples 0` (`build/signoff/charge_try`) with
`--one-run` run directly right after it. Try 2 runs the bench directly on run A's tt netlist and
header, first separate and then `--one-run`, one after the other.

| try | separate runs (3), CPU s | one run (3 cells), CPU s | one run's points |
|---|---|---|---|
| 1 | 90.9 | 120.0 | not noted |
| 2 | 105.6 | 131.2 | 10,010 |

One run costs 24 to 32 % more. It takes every cell's timepoints, and each point solves all three
cells. Its figures agreed with the separate runs within 0.02 % (q_ratio 0.486152 against
0.486067).

**Mismatch draws** (run C, tt with the kit's mismatch sections, seed 3, searches up0 and up1).
The clocked cell, and a copy renamed but otherwise unchanged, were run in separate runs and in
one run:

| Q out of VDDI (pC) | up0 | up1 |
|---|---|---|
| clocked cell, own run | 5.851274 | 9.693118 |
| renamed copy, own run | 5.851274 | 9.693118 |
| clocked cell, in one run with the copy | 5.851474 | 9.697157 |
| renamed copy, in that one run | 5.841640 | 9.642409 |

In separate runs the copy draws the same sample to the last digit; in one run it does not. This
is why the bench runs each cell on its own and refuses `--one-run` for a sample.

**CI cost.** In CI the rows take 3 corner runs of three cells and 40 samples of two cells. With
run A's figures that is about 3 x 104 + 40 x 64 = 2,870 s. With run D's shorter search it is
about 3 x 84 + 40 x 56 = 2,490 s. Either alone is close to the plan's 3,000 s of bench CPU per CI
(*cotmatchgen — architecture*, Section 6), before the search bench. The CI budget table is not
renewed here.

## 7. Pictures

Both pictures are drawn by `make charge-pictures` (`python3 -m cotmatchgen.views.charge_plot
build/signoff/cotmatch/spec/charge/tt --out docs/img --title ...`, `cotmatchgen/views/charge_plot.py`,
with matplotlib through `cotmatchgen/views/plot.py`, issue 18) from the tt waveforms of the
clean-clone CI of commit `f77c0a3` (issue 17's design, extracted). Before issue 18 they were drawn
from run E's tt waveforms by the module itself (lines and a 5 x 7 pixel font into a PNG).

- `docs/img/charge_energy.png`: energy per search from the VDD and VDDI pins against DH,
  clocked and held on.
- `docs/img/charge_waves.png`: V(GF), V(NOUT) and V(OUT) of the clocked cell against the time in
  the search, one trace per DH = 0..8, with the phase starts marked.

![energy per search](img/charge_energy.png)

![waveforms](img/charge_waves.png)

NOUT's level after a decision, and the VDD energy, are not resolved at the bench's 2 ns step.

## 8. Not run, and open

- No layout of `cotmatch8`: the bench has not run on an extracted netlist. The flat,
  renumbered, piece-split case is covered only by the tests' synthetic netlist. The layout must
  label CKG and CKBG (and keep GF, NOUT labelled: the deck saves `v(xL.gf)` and `v(xL.nout)`),
  or the bench fails.
- Of the 40 samples of `charge_mc`, 2 were run (run B). The conventional copy was not run on a
  sample (by design).
- Runs A and B are on the committed design of `e7f8a8f`. The resizing of issue 10 was run only at tt
  and tt 85 C (run D), run directly, on a work tree that was still changing. tt -40 C and samples of
  it were not run.
- `signoff/pending` still lists `cotmatch:spec:charge`, `cotmatch:spec:charge_mc` and
  `unbuilt:bench:charge`. This landing does not edit that file.
- The clocks-on fault entry (`clocks_on`, *cotmatchgen — architecture*, Section 5) is not built.
- The CPU figures were measured on a shared host, not on a 2-core machine.
