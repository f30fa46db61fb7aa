# CI budget

The budget of *cotmatchgen — architecture*, Section 6: the whole `.ci/run` within 60 minutes on
a 2-core machine. signoff starts up to `nproc` simulations at once, so the budget is counted in
CPU seconds over 2 cores: at most 3,000 s of bench CPU in total; the rest of the hour is for DRC,
LVS and extraction of about 10 cells, the fault copies, pytest and Icarus. Each bench's CPU time
per run is measured on the extracted netlist as soon as the bench exists, and kept here with the
CI total of the landing that measured it (*cotmatchgen — design review of the plan*, finding 9).
A bench that outgrows its budget is made shorter, never its corners or samples.

Issue 16 sets a bound of its own: the whole `.ci/run` at most 100 minutes of CPU under
`/usr/bin/time` on a clean clone of this machine, with every row's figure held, and the 2-core
wall time projected with step 7's sense and latch benches (design review, finding 24).

## Issue 19: the sense bench (cotflag8, schematic)

The sense bench prints `cpu_s` per run (`cotmatchgen/benches/sense_run.py`). cotflag8 has no
layout yet, so every figure is on the schematic (*cotflag8*, Sections 5 and 8; runs C7 and MC
of commit `c6d2bd0`):

| bench | CPU s per run, mean (least to greatest) | runs | CPU s |
|---|---|---|---|
| sense, 7 corners (two runs at a time) | 62.1 (55.2 to 66.6) | 7 | 435 |
| sense, 40 samples at tt (four at a time) | 64.6 (59.2 to 70.0) | 40 | 2,582 |

3,017 s of CPU per CI on the schematic, 18 searches of 165 ns per run. No run stopped. With the
search bench's extracted-to-schematic ratio (about 1.3) the extracted cell would take about
3,800 s per CI, against the 7,900 s projected for it in issue 16 below: the projected 2-core
wall time with step 7 falls from about 164 min to about 2 + (11,161 + 3,800 + 400) / 2 / 60 = 130 min (the latch bench still
estimated at 400 s). Still over the 60 minutes: `miss:own:ci_budget` stands. The CPU is device
evaluation at the control edges (84 %); a larger largest step saved 1 %. The bench is as short
as the plan allows: each search ends one 10 ns strobe window after compare, no ramp.

### The whole CI with step 7 (a)

The clean-clone `.ci/run` of commit `cb2949c` (issue 19 merged: the latch and its bench, cotflag8's
schematic and the sense bench), `../shared` beside it, an empty HOME, `/usr/bin/time -v bash
.ci/run` on all 8 cores (short pytest runs and edits in the work tree beside it): exit 0;
signoff's last line `SIGNOFF OPEN cotmatch (not signed off): 7 passed; open: spec; not
applicable: goals` (spec 29 of 31: the open two are `sa_flags` and `sa_flags_mc`, met on the
schematic, pending until cotflag8's layout); faults 6 of 6 (723 s). **User 12,059 s, system
114 s: 202.9 min of CPU; 37.2 min of wall time.**

| bench | CPU s per run, mean (least to greatest) | runs | CPU s | runs stopped once |
|---|---|---|---|---|
| search, 7 corners and ss_85 at 3.0 V | 94.1 (87.4 to 100.9) | 8 | 753 | none |
| search, 40 samples at tt | 104.7 (90.2 to 168.0) | 40 | 4,188 | samples 29 and 37 |
| charge, tt, tt_m40, tt_85 | 36.0 (29.2 to 49.0) | 3 | 108 | none |
| charge, 40 samples at tt | 28.3 (22.2 to 31.4) | 40 | 1,131 | none |
| sense, 7 corners (schematic) | 72.1 (69.2 to 74.4) | 7 | 505 | none |
| sense, 40 samples at tt (schematic) | 77.4 (69.7 to 84.9) | 40 | 3,095 | none |
| latch, 40 samples at tt (extracted latch) | 10.8 (10.0 to 11.8) | 40 | 431 | none |
| latch_ramp, tt | 22.6 | 1 | 23 | none |

Step 7 (a) added about 3,650 s of bench CPU (the sense bench 3,600 s, the latch benches 454 s,
less the host's spread) and 73 min of CPU in all against the CI of `b934d62` (129.6 min). Over
the bound of 100 CPU-minutes: `miss:own:ci_budget` stays; the sense bench is as short as the
plan allows (each search ends one 10 ns strobe window after compare, no ramp) and runs every
corner and sample.

## Issue 18: the pins at the edge

The clean-clone `.ci/run` of commit `b934d62` (the pins at the edge, G0 a quiet net), `../shared`
beside it, an empty HOME, `/usr/bin/time -v bash .ci/run` on all 8 cores, with the sense and
latch work of issue 19 on the same host beside it (at most 4 single ngspice runs): exit 0;
signoff's last line `SIGNOFF OPEN cotmatch (not signed off): 7 passed; open: spec; not
applicable: goals`; faults 6 of 6 (695 s). **User 7,703 s, system 74 s: 129.6 min of CPU; 25.6
min of wall time.**

| bench | CPU s per run, mean (least to greatest) | runs | CPU s | runs stopped once (run again at the next step) |
|---|---|---|---|---|
| search, 7 corners and ss_85 at 3.0 V | 123.7 (94.4 to 257.0) | 8 | 990 | ff_m40 |
| search, 40 samples at tt | 96.7 (88.0 to 160.9) | 40 | 3,868 | samples 15 and 25 |
| charge, tt, tt_m40, tt_85 | 29.3 (27.0 to 33.3) | 3 | 88 | none |
| charge, 40 samples at tt | 27.0 (24.1 to 31.2) | 40 | 1,080 | none |

The search runs took less CPU than in issue 17 (96.7 against 129.6 s on the samples) on a
netlist of about the same size (814 merged capacitors against 780); the host's load differed
(issue 17's CI ran beside a rebuild and layout trials), and CPU seconds on this host move by
about 20 % with the load (issue 16, below); the two figures are not a measured speed-up. Still
over the bound of 100 CPU-minutes: `miss:own:ci_budget` stays.

## Issue 17: the search bench after MOUT's reset and the DEC change

The clean-clone `.ci/run` of commit `d98b99c` (issue 17's design), `../shared` beside it, an
empty HOME, `/usr/bin/time -v bash .ci/run` on all 8 cores (one 30 s trip-bench run beside it):
exit 0; signoff's last line `SIGNOFF OPEN cotmatch (not signed off): 7 passed; open: spec; not
applicable: goals`; faults 6 of 6 (972 s). **User 10,259 s, system 93 s: 172.5 min of CPU; 33.8
min of wall time** (against 189.8 min and 36.3 min for the 8-core run of issue 16 below).

| bench | CPU s per run, mean (least to greatest) | runs | CPU s |
|---|---|---|---|
| search, 7 corners and ss_85 at 3.0 V | 131.2 (122.8 to 139.4) | 8 | 1,049 |
| search, 40 samples at tt | 129.6 (111.0 to 169.0) | 40 | 5,183 |
| charge, 40 samples at tt | 39.1 (32.9 to 57.8) | 40 | 1,564 |

The search bench's CPU per run is about that of issue 16 (131 against 124 s at the corners on
two cores, 130 against 151 s for the samples on 8 cores): MOUT's reset adds no time points of
note. Three of the 40 sample runs stopped once (`miss:own:ngspice_stops`) and ran again at
1.7 ns; their second attempt is in their figure. The 100 us idle gap of issue 17 (run S17-gap,
`docs/cotmatch8.md`, Section 11.1) took 127 s for three searches and the gap, outside CI. The
2-core measurement of issue 16 was not repeated: `miss:own:ci_budget` stands as it was.

The clean-clone `.ci/run` of commit `f77c0a3` (the same design; one test refactored), 8 cores,
other work on the host beside it (a rebuild, the pytest suite and layout trials of issue 18):
exit 0, the same last line, faults 6 of 6 (888 s); user 10,090 s, system 89 s: **169.7 min of
CPU, 32.9 min of wall time**. Issue 18 adds the Icarus test of the Verilog model (18 cases,
under 1 s) and the datasheet and symbol tests to pytest.

## Issue 16: the whole CI, measured

**The run.** A clean clone of commit `d0de47a` with `../shared` beside it and an empty HOME:
`/usr/bin/time -v taskset -c 0,1 bash .ci/run`, on this 8-core host with nothing else running
on cores 0 and 1 (a few single ngspice runs on other cores in its first 15 minutes). Exit 0;
signoff's last line `SIGNOFF OPEN cotmatch (not signed off): 7 passed; open: spec` (the open
rows are those of `signoff/pending`: the sense amplifier's `sa_flags` rows); faults 6 of 6
caught. **User 11,099 s, system 62 s: 186.0 min of CPU; 94.0 min of wall time on 2 cores.**
Over the bound of 100 CPU-minutes and over the architecture's 60 minutes on 2 cores:
`miss:own:ci_budget` stays.

| bench or part | CPU s per run, mean (least to greatest) | runs per CI | CPU s per CI | stops (run again at the next largest step) |
|---|---|---|---|---|
| search, 7 corners and ss_85 at 3.0 V (`t8`) | 124.2 (105.2 to 151.8) | 8 | 994 | none |
| search, 40 samples at tt | 136.8 (114.8 to 181.8) | 40 | 5,471 | 1 (sample 19) |
| search, fault `half_cap_steps` (7 corners) | 151.7 (118.4 to 251.8) | 7 | 1,062 | 2 (ff_m40, tt_m40) |
| search, fault `half_cap_fg` (7 corners) | 147.8 (117.4 to 229.3) | 7 | 1,035 | 2 (ff_m40, tt_m40) |
| charge, tt, tt_m40, tt_85 | 45.4 (42.8 to 47.6) | 3 | 136 | none |
| charge, 40 samples at tt | 46.4 (39.1 to 81.3) | 40 | 1,854 | 6 clocked runs (samples 12, 17, 19, 28, 30, 32) |
| charge, fault `clocks_on` | 37.1 (31.8 to 43.1) | 3 | 111 | none |
| everything else: `make deps` and `make build` (extraction and reducer), pytest, the PCell, ring and cut checks, signoff's DRC, LVS, extraction, LEF, lock and rebuilt checks, the deck benches (cnci, caparray, mirror, mirror_folded, xor: about 100 s together by the per-run figures below), the six fault copies and their builds (13 s each) | | | 498 | |
| **total** | | | **11,161** | |

The command benches print the CPU of their ngspice runs (`cpu_s`, `cpu_total_s`); the rest is
the run's total less their sum. The search bench and its fault reruns are 77 % of the CPU.

**The serial part.** A sampler of `/proc/stat` for cores 0 and 1 every 10 s over the run: 11,158
core-seconds busy and 124 idle. On two cores the run waits on one job for about 2 minutes in
all, so its wall time is its CPU over two cores: 186.0 / 2 = 93 min, measured 94.0 min. What
ran alone before this issue is cut: pytest (815 tests, 269 s of wall time here) and the PCell,
ring and cut checks now run beside signoff (`make test` runs them with `make -j 4`), and the
fault copies' builds take 13 s each. On more cores the serial part is signoff's fault step:
each fault's own signoff run gets the cores over the number of faults (one core each of 8), so
each half-cap fault runs its seven search runs one after another (here 17.5 min from its patch
to its verdict, on one core each).

**8 cores.** A clean clone of commit `537af2f` (the same benches and settings as `d0de47a`;
`signoff/pending`'s text and comments changed), `../shared` beside it, an empty HOME,
`/usr/bin/time -v bash .ci/run` on all 8 cores with nothing else running: exit 0, the same last
line (`SIGNOFF OPEN ... open: spec`), faults 6 of 6; **36.3 min of wall time, 189.8 min of
CPU** (user 11,320 s, system 69 s). The search runs took 151.0 s on the mean for the 40
samples against 136.8 s on two cores: CPU seconds read higher with 8 runs at once. Its fault
step (signoff's last) took about 17 of the 36 minutes: the half-cap faults ran their seven
search runs one after another (19:17:33 to 19:34:22).

**Projection for two cores with step 7** (design review, finding 24). From this run: 186.0
min of CPU and about 2 min of serial part. The sense bench (47 runs: DH = 0..8 at k = 1 and
k = 7, 18 searches per run, each ending one strobe after compare, with two front ends and the
latch in one netlist): a search of the search bench costs 136.8 / 25 = 5.5 s here; a sense
search has about 11 of the search's 14 edge events (no ramp decision, no restore edges after
the strobe but the reset of the next search) and about 2.1 times its devices (two front ends of
208 devices and the latch), about 1.7 times a search: 9.3 s, 168 s per run, about 7,900 s for
47 runs. The latch bench (40 runs of the latch alone at three common modes; about a tenth of
the detector's devices): at most about 10 s per run, 400 s. Step 7 thus adds about 8,300 s
(138 min) of CPU, and the 2-core wall time would be about 2 + (11,161 + 8,300) / 2 / 60 = 164
min against 60. Without step 7 the measured 94 min is already over. These are estimates from
the plan's lengths; no sense or latch bench exists yet.

**Latch bench, measured** (issue 19, branch `latch`; docs/latch.md, Section 5): 7.1 to 8.8 s of
CPU a run on the extracted latch at tt (40 samples, `signoff sim -j 2`), about 320 s for the 40
runs of a CI; the second reading `latch_ramp` 16.4 s, one run at tt. The estimate above (400 s)
holds. With the mirror-symmetric layout (docs/latch.md, runs S2 and S3): 7.8 to 9.6 s a run
(mean 8.8 s), about 352 s for the 40 runs, and 20.8 s for `latch_ramp`: about 373 s, still
within it.

**What would bring it within the bound.** The time is device evaluation (the PSP model, about
75 % of ngspice's time) at the search's control edges, 62 search runs per CI, each of 25
searches; the levers on settings are spent (below). This host takes 1.4 to 1.7 times as long
per Newton iteration as the host of issue 11's CI run (below), on which this CPU would be about
110 to 135 min. What is left is the number of searches per run and of runs per CI, which the
architecture and the specification set, and the cell's device count.

**Before and after on this host** (estimate, not a run): with the settings before, a search
run took 14 % more CPU at tt and 80 % more at the cold corners, and a charge run about 2.5 to
3 times as much (with the conventional copy on the corner runs): about 2,000 s more for the 62
search runs and 3,000 to 4,000 s more for the 46 charge runs, some 270 to 285 CPU-minutes for
the same CI on this host.


## Issue 16: bench settings

Each lever was tried against the settings before it (the deck of commit `4f2b252`: Gear of
order 1, vntol 10 uV, abstol 100 pA, ngspice's reltol 1e-3 and trtol 7, largest step 2 ns) on
the extracted netlist of the same layout. A setting is taken only if every row's figure at tt,
ss_85 and ff_m40 stays within a tenth of its margin (the distance of the figure before from its
limit) of the figure before.

Three attempts, each recorded below: (1) the time points and Newton iterations per search (edges,
largest step, breakpoints, tolerances); (2) the cost of each iteration (the reducer's capacitor
merge) and the runs made twice (the conventional copy); (3) the cold corners' factoring (the
pivot threshold).

**Attempts 1 and 2 on the search bench at tt** (scratch decks run directly with ngspice, one thread,
in the first session of issue 16, on the host of that session; their run folders were lost when
that session's machine was shut down, and the figures here are those written down during it):

| lever | Newton iterations per run | CPU s per run | outcome |
|---|---|---|---|
| settings before | 88,651 | 100.7 | reference |
| the reducer merges capacitors between the same two nodes (6,119 into 776) | 91,600 | 86.3 | 17 % less CPU per iteration; every figure within a tenth: **taken** |
| reltol 2e-3 | 69,030 | | within a tenth at tt and ss_85; the ff_m40 run stopped ("Timestep too small") and ran again: not taken |
| reltol 3e-3 | 58,806 | | model_vgf and model_t3 over a tenth: not taken |
| trtol 12 | 74,000 | | within a tenth at tt, ss_85 and ff_m40 (runs S12, S12p below), but runs stop more often: not taken (below) |
| trtol 20 | 62,614 | | model_vgf moved by 0.41 % against a tenth of 0.343 %: not taken |
| reltol 2e-3 with trtol 10 | 61,710 | | over a tenth: not taken |
| reltol 1.5e-3 with trtol 10 | 66,081 | | within a tenth on the netlist before the merge; with the merge model_vgf moved by 0.357 %: not taken |
| Gear of order 2 | about half | | t_down jitters by about 2 ns; step_lo 0.915 against 0.972: not taken |
| Gear 2 with reltol 5e-4 | | | stopped: not taken |
| largest step 3 ns | no fewer | | the points are set by the truncation error at the edges, not by the largest step |
| itl4 25 (Newton limit per point) | no change | | the rejected points are rejected by the truncation error, not by Newton |
| chgtol 1e-13 | | | stopped: not taken |
| controls as B-source PWL without breakpoints | 108,879 | | more points: not taken |
| the edges that set no figure slowed to 3 ns | no fewer | | not taken |
| every control edge 2 ns long (1 ns in the deck) | | | model_vgf moved by 1.13 %: not taken |

The points of a search are set at its control edges: about 806 accepted points per search, 13
control events of 30 to 50 points each, 3,546 Newton iterations per search with the settings
before. KLU was measured at review and is not a lever (more than 100 times slower on Magic's
own netlist, an operating point that failed at tt 3.0 V).

**The search bench at three corners** (runs of this issue's second session, on this host:
`signoff sim -j N --out OUT signoff/cotmatch.toml search --corner CORNERS --samples 0` on scratch
copies of the work tree whose locked file had the `t8` row left out, so that the 3.0 V point was
not run; the figures as the bench printed them). Run S0: the settings before on the reducer's
netlist before the merge (the committed reducer of `4f2b252`). Run Sp: pivtol 1e-18 on the
merged netlist, **the settings taken** (commit `d0de47a`), also at tt_m40, ss_m40, tt_85 and
ff_85 and, in a second run, on samples 1 to 7 at tt. Runs S12, S15 and S12p: trtol 12, trtol 15,
and trtol 12 with pivtol 1e-18, each on the merged netlist. "(over)": more than a tenth of the
margin from S0.

| corner | row | S0 | Sp | change | S12 | change | S15 | change | S12p | change | tenth of margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_m40 | step_lo | 0.98584 | 0.98474 | -0.00111 | 0.98383 | -0.00201 | 0.98394 | -0.0019 | 0.98187 | -0.00398 | 0.0386 |
| ff_m40 | step_hi | 1.0751 | 1.0775 | +0.00239 | 1.0753 | +0.00023 | 1.0771 | +0.00202 | 1.0754 | +0.0003 | 0.0325 |
| ff_m40 | offset | -31.992 | -32.141 | -0.149 | -31.615 | +0.377 | -31.713 | +0.279 | -31.615 | +0.377 | 1.8 |
| ff_m40 | fg_step | 1.042 | 1.0949 | +0.0529 | 1.0319 | -0.0101 | 1.2622 | +0.22 | 1.1764 | +0.134 | 1.4 |
| ff_m40 | gf_range | 0.52609 | 0.52612 | +3e-05 | 0.52672 | +0.000633 | 0.52669 | +0.000599 | 0.52656 | +0.000469 | 0.0526 |
| ff_m40 | false_match | 0 | 0 | +0 | 0 | +0 | 0 | +0 | 0 | +0 | 0 |
| ss_85 | step_lo | 0.97689 | 0.97546 | -0.00143 | 0.97588 | -0.00101 | 0.9761 | -0.000797 | 0.97511 | -0.00178 | 0.0377 |
| ss_85 | step_hi | 1.1342 | 1.1336 | -0.00061 | 1.1325 | -0.00172 | 1.133 | -0.00118 | 1.1321 | -0.00214 | 0.0266 |
| ss_85 | offset | -34.089 | -34.08 | +0.0091 | -33.906 | +0.183 | -33.891 | +0.198 | -33.906 | +0.183 | 1.59 |
| ss_85 | fg_step | 0.90038 | 0.90249 | +0.00211 | 0.8926 | -0.00778 | 0.90709 | +0.00671 | 0.87977 | -0.0206 | 1.41 |
| ss_85 | gf_range | 0.58133 | 0.58129 | -3.7e-05 | 0.58154 | +0.000207 | 0.58161 | +0.000278 | 0.58155 | +0.000223 | 0.0581 |
| ss_85 | false_match | 0 | 0 | +0 | 0 | +0 | 0 | +0 | 0 | +0 | 0 |
| tt | step_lo | 0.97253 | 0.97213 | -0.000399 | 0.97126 | -0.00127 | 0.97275 | +0.00022 | 0.97081 | -0.00173 | 0.0373 |
| tt | step_hi | 1.1551 | 1.1554 | +0.00025 | 1.1537 | -0.00145 | 1.1531 | -0.00203 | 1.1533 | -0.00186 | 0.0245 |
| tt | offset | -32.879 | -33.033 | -0.154 | -32.929 | -0.0498 | -33.015 | -0.136 | -32.953 | -0.0734 | 1.71 |
| tt | fg_step | 1.0807 | 0.93987 | -0.141 | 0.9548 | -0.126 | 1.062 | -0.0186 | 0.95472 | -0.126 | 1.39 |
| tt | gf_range | 0.56452 | 0.5646 | +8e-05 | 0.56466 | +0.000141 | 0.56504 | +0.000524 | 0.56466 | +0.000142 | 0.0565 |
| tt | false_match | 0 | 0 | +0 | 0 | +0 | 0 | +0 | 0 | +0 | 0 |
| tt | model_vgf | -1.5717 | -1.5308 | +0.0409 | -1.4578 | +0.114 | -1.2125 | +0.359 (over) | -1.4578 | +0.114 | 0.343 |
| tt | model_t3 | 5.674 | 5.6639 | -0.0101 | 5.5983 | -0.0757 | 5.4819 | -0.192 | 5.5823 | -0.0917 | 0.433 |

CPU per run, one ngspice run per core (`ngspice -b` on the run's own deck under `/usr/bin/time`,
one thread, with `rusage all`; the clean-clone CI ran on two other cores meanwhile): S0 at tt 137.4 s (88,865 Newton iterations) and Sp at
tt 118.4 s (91,420), run side by side on two cores: 14 % less, the merge's saving per
iteration; S0 at ff_m40 233.7 s (95,075) and Sp at ff_m40 130.9 s (98,358), run at about the
same time on two other cores: 44 % less, the pivot threshold's. The same S0 tt deck took 167.3 s
in a run a few minutes before on the same core: CPU seconds on this host move by about 20 %
with what else runs, so only runs made side by side are compared here. In the first session of
this issue the same S0 deck took 100.7 s (88,651 iterations) on that session's host: this host
takes 1.4 to 1.7 times as long per iteration.

**trtol 12 not taken.** Its figures stayed within a tenth, and it takes about 15 % fewer Newton
iterations, but its runs stop more often ("Timestep too small" at a decision, node OUT, so the
run is made again from the start at the next largest step). Two clean-clone CI runs with it,
stopped part way for the next setting: at commit `e879799` (trtol 12) 3 of the first 25 search
runs stopped once (tt_m40, samples 3 and 10); at `2f72bd3` (trtol 12 and pivtol) 3 of the first
11 (tt and ff_m40 once, tt_m40 twice). With trtol 7 no run of 48 stopped in issue 11 (run
`full2`), and none of the 15 runs of Sp here. A stop costs the run up to the stop again (up to a
whole run): at these rates that is about the iterations that trtol 12 saves, and a run that
stops at every step of the list fails CI.

**The charge bench** (the row `charge` judges tt, tt_m40 and tt_85, `charge_mc` 40 samples at
tt). Levers at tt, sample 1 (first session, scratch, figures written down then): Gear 1 with
reltol 2e-3: q_ratio 0.4528 against 0.4533, 58.7 s against 67 s; Gear 1 with reltol 3e-3, trtol
20 and a 5 ns largest step: 0.4496, the clocked run stopped at 5 ns; Gear 2 with reltol 2e-3,
trtol 10 and a 5 ns largest step: 0.4470, the clocked run stopped at 5 ns; **Gear 2 with reltol
2e-3, trtol 10, 2 ns: 0.4508 in 35 s: taken**, checked below. The conventional copy, which no
row judges, is no longer run by signoff (it is run with `--conventional`): one of three ngspice
runs on each corner run. Runs Q0 (the settings before, the netlist before the merge), Q2 (the
bench's own settings, the merged netlist) and Q2p (Q2 with pivtol 1e-18, the settings taken): `signoff sim -j 2 --out OUT signoff/cotmatch.toml
charge --corner tt,tt_m40,tt_85 --samples 2` on scratch copies of the work tree; the CPU of the
two ngspice runs together (clocked and held on), on a host shared with the search runs above.
Q0's tt_m40 clocked run stopped twice ("Timestep too small") and finished at the third largest
step; Q2's tt_m40 held-on run stopped once; no run of Q2p stopped.

| corner | row | Q0 | Q2 | change | Q2p | change | tenth of margin |
|---|---|---|---|---|---|---|---|
| tt | charge | 0.45334 | 0.44782 | -0.00552 | 0.45042 | -0.00293 | 0.0147 |
| tt_85 | charge | 0.46601 | 0.45899 | -0.00702 | 0.45899 | -0.00702 | 0.0134 |
| tt_m40 | charge | 0.43921 | 0.43968 | +0.000469 | 0.43676 | -0.00245 | 0.0161 |
| tt_sample_1 | charge | 0.44716 | 0.43843 | -0.00873 | 0.43843 | -0.00874 | 0.0153 |
| tt_sample_2 | charge | 0.44156 | 0.43573 | -0.00583 | 0.43546 | -0.0061 | 0.0158 |

One lever was not taken: the clocked cell's charge is simulated twice, in the search bench
(searches 0 to 8 of its 25 are the charge bench's up0 to up8) and in the charge bench. The row
`charge` takes its figure from the charge bench, and signoff runs the two benches apart, so the
charge bench cannot read the search bench's waveform.

**The pivot threshold** (attempt 3). The cold corners cost about twice the CPU of tt per
Newton iteration. ngspice's statistics (`rusage all`) over the first 1.1 us of the S12 deck,
one thread, on an otherwise idle core of this host: at ff_m40 17.9 s of analysis, 7.2 s of it
factoring the matrix and 9.0 s loading it (device evaluation); at tt 12.5 s, 1.9 s factoring.
With pivtol 1e-18 (ngspice's default 1e-13: pivots under it are refused and the matrix is
ordered again) ff_m40 took 10.5 s, 1.5 s factoring; tt 12.9 s, no change; pivrel 1e-4 alone
16.5 s. So at -40 C the refused small pivots cost 40 % of a run; pivtol 1e-18 is taken for both
benches (runs Sp and Q2p above).

## Before issue 16

| bench | CPU s per run (extracted, tt) | runs per CI | CPU s per CI | landing |
|---|---|---|---|---|
| `cnci` (`benches/cnci.sp`: 225 ns transient and a 3,301-point DC sweep) | 0.90 (largest of 18; median 0.53) | 7 (the locked corners) | 6.3 | commit `8d979c8` |
| `caparray` (`benches/caparray.sp`: each input of `caparray9` stepped alone) | 0.55 (largest seen, `docs/caparray.md`) | 47 (7 corners, 40 samples of the stretch row) | 25.9 | issue 3 landing |
| `mirror` (`benches/mirror.sp`: a 1,501-point DC sweep of V(OUT), 0 V to 1.50 V) | 1.04 (largest of 24; median 0.59 and 0.63 in two sets of 12) | 8 (the locked corners; ss_85 again at 3.0 V for `mirror_i_min_3v0`) | 8.3 | issue 4 landing (measured at commit `6bd62fd`) |
| `mirror_folded` (`benches/mirror_folded.sp`: the `mirror` deck on the detector's 10:1 two-row mirror with the folded rppd) | 0.79 (largest of 12; median 0.48) | 8 (the rows `mirror_folded_i_min` and `mirror_folded_i_min_3v0`) | 6.3 | issue 10 (`docs/mirror.md`, "The folded mirror") |
| `search` (`benches/search.sp` run by `python3 -m cotmatchgen.benches.search_run`: 25 searches of 535 ns, 13.4 us; on the schematic, no layout yet) | 98.9 mean over 48 runs with their retries (80.0 to 121.9 for runs that finished at once; 4 runs stopped and ran again) | 48 (7 corners, ss_85 at 3.0 V for `t8`, 40 samples) | 4,747 | issue 10 (step 4(a): 96.1 s per run of 815 ns searches, 4,613 s) |
| `charge` (`python3 -m cotmatchgen.benches.charge`: DH = 0..8 on the cell and its held-on copy, and the conventional copy on a corner run) | 69.9 mean over 43 runs (89.9 to 117.0 on the corner runs with three cells) | 43 (tt, tt_m40, tt_85; 40 samples) | 3,008 | issue 10 |
| `xor` (`benches/xor.sp`: 15 states of 20 ns on the extracted `xorsw`) | 5.71 (largest of 2: tt 5.48, ss_85 5.71) | 7 | 40.0 | issue 9 |
| `cnci_trip` (`benches/cnci_trip.sp`: a DC sweep of GF, 16,501 points, on the extracted `cnci`) | 1.30 (largest of 2: tt 1.30, ss_85 1.27) | 0 (no row uses it: `signoff run` does not run it; `signoff sim` does) | 0 | issue 9 |
| **total** | | 168 | **7,841.8 of 3,000: over** | |

Projection with the fault reruns of step 5 (not run yet; from the per-run figures above): the
half-capacitor faults rerun the search bench for `step_lo` and `fg_step` at the 7 corners
(14 runs, about 1,385 s), `clocks_on` reruns the charge bench for `charge` at 3 corners (about
300 s), `gf_short` reruns LVS only: about 9,530 s of bench CPU per CI on the schematic, before
the extracted netlist's slowdown (1.27 on the `cnci`). On a 2-core machine that is about
80 minutes of bench time alone, over the 60 minutes of the plan.

How the `search` and `charge` figures of issue 10 were measured: each command prints the user
and system time of its ngspice children (`cpu_s`, `cpu_total_s`), stopped attempts included; the
sums are over the runs of `signoff run signoff/cotmatch.toml` on the work tree of the issue 10
landing, on the 8-core host with a load average of about 8.5 (all signoff jobs at once, plus a
mismatch study of 4 parallel runs): CPU seconds on a loaded host read higher than on an idle
one. Shortening in issue 10: the search from 815 to 535 ns (ramp window 640 to 380 ns with
twice the ramp current, auto-zero 60 to 40 ns, each from its measured settling). The search
bench's CPU did not fall with its length: its time goes to the control edges and the decisions
(about 40 to 70 time points per edge, 222 per search in restore alone, read from a run of
Section 7 of `docs/cotmatch8.md`), not to the ramp's length. Over budget: listed as
`miss:own:ci_budget` in `signoff/pending`.

How the `cnci` figure was measured: `ngspice -b run.sp` on the deck that
`signoff sim -j 1 --out build/signoff/cnci_sim_tt signoff/cotmatch.toml cnci --corner tt` wrote
(`build/signoff/cnci_sim_tt/spec/cnci/tt/run.sp`), with signoff's start-up file
(`SPICE_USERINIT_DIR`, one thread), under `/usr/bin/time`, 18 runs one after another on an 8-core
AMD EPYC host: user + system time 0.47 s to 0.90 s. The first 12 ran on the layout of commit
`4a77fe1`, whose extracted netlist is the same as that of `8d979c8`; the last 6 at `8d979c8`.
signoff's own start-up and the Magic extraction are not in the figure. The total uses the largest run.

Runs per CI: signoff runs a bench only when a `[[spec]]` row uses one of its figures. The
project's own row `cnci_vinv_check` (`cnci.v_inv_err_mv` within +-10 mV, the V_INV cross-check)
uses the `cnci` bench, so CI runs it once at each of the 7 locked corners.

Not measured yet: the charge, sense and latch benches (not built), the search bench on an
extracted netlist (no layout of `cotmatch8` yet), the fault entries' reruns, and a whole
`.ci/run` on a 2-core machine (not run).

**Slowdown from schematic to extracted netlist** (design review of the plan, finding 18),
measured on the drawn `cnci` with its own bench (225 ns transient and a DC sweep, not a bench of
searches): `signoff sim` of the `cnci` bench on the extracted netlist and again with
`--schematic` (issue 9), then `ngspice -b run.sp` of each tt deck three times under
`/usr/bin/time` with that run's start-up file: 0.79, 0.82, 0.79 s extracted against 0.67, 0.67,
0.55 s on the schematic, a ratio of 1.27 (means 0.80 and 0.63 s). The extracted `cnci` has 110
netlist lines against 21. The detector's extracted netlist will add the array's wiring and the
XOR gates' parasitics: the ratio of the `cnci` is a first figure, not a bound; on it the search
bench's 4,613 s would grow to about 5,860 s.

How the `xor` and `cnci_trip` figures were measured: `ngspice -b run.sp` on the tt and ss_85
decks that `signoff sim` wrote for each bench (issue 9), one run each, with signoff's start-up
file, under `/usr/bin/time`: user + system time.

The search bench is over the plan. The plan allowed about 1.0 s of CPU per extracted search
(design review, finding 18); on the schematic it takes 3.8 s per search, before any
extraction slows it. What it costs is set by the number of Newton iterations, about 4,480
per search, each loading about 170 PSP devices (the eight XOR gates hold 112 of them), and by
the simulator settings that keep it from stopping (`docs/cotmatch8.md`, "Simulator settings": the
2 ns largest step costs about 1.6 times the points of a 5 ns step). The bench is to be made
shorter in step 4(b), never its corners or samples; candidates, none tried yet: fewer edges per
search, a shorter ramp window once the ramp current is set for margin (the window is 640 ns
against t(8) of 488 ns at ss, 3.0 V, 85 C), and the cause of the simulator's stops, which
would allow the 5 ns step back.

How the `search` figure was measured: `ngspice -b` on the tt deck that `signoff run
signoff/cotmatch.toml` wrote for commit `dca6f17` (`build/signoff/cotmatch/spec/search/tt/run.sp`,
with `rusage all` added before the `write`), with that run's start-up file (`SPICE_USERINIT_DIR`,
one thread), under `/usr/bin/time` on the 8-core AMD EPYC host with a load average of 1.9: user
time 96.1 s, ngspice's analysis time 95.9 s. The whole signoff run took 10 min 40 s on 8 cores
and 81 min of user CPU, most of it the 48 search runs. On a 2-core machine that is about 40 min
for the search bench alone: inside the hour of `.ci/run`, but the charge bench (two transients
per run, 43 runs) does not fit beside it as the bench stands.

How the `mirror` figure was measured (`docs/mirror.md`, "Bench CPU"): `ngspice -b run.sp` on the
deck that `signoff sim -j 1 --out build/signoff/mirror_sim_tt build/scratch_mirror.toml mirror
--corner tt` wrote (`build/signoff/mirror_sim_tt/spec/mirror/tt/run.sp`), with signoff's start-up
file (`SPICE_USERINIT_DIR`, one thread), under `/usr/bin/time`, 24 runs one after another on an
8-core AMD EPYC host shared with other jobs: user + system time 0.53 s to 1.04 s. The total uses
the largest run. The bench runs 8 times per CI: the rows `mirror_i_min` (`mirror.i_ramp_ua` >=
0.4 uA at the 7 locked corners) and `mirror_i_min_3v0` (the same at ss_85, 3.0 V) use it.

### Issue 11: the extracted netlist

Measured in run `full2` (`signoff run signoff/cotmatch.toml`, the working tree of issue 11, 8
cores): the whole run took 23.7 min of wall time and 158.7 min of CPU (`time`: user 158 m 42 s).
The search bench on the reduced extracted netlist: 99.7 to 110.8 s of CPU per run (ff_85
103.2 s, ss_85 99.7 s, tt 105.8 s, tt_85 101.6 s, tt sample 1 110.8 s), no run stopped (48 of 48
at the first step). On Magic's own netlist the same bench took 1,338 to 1,411 s per run (run
`full1`: ss_85, tt_85, tt sample 1), which is why the benches run on the reduced netlist
(docs/cotmatch8.md, Section 10). The fault reruns (run `faults1`): half_cap_steps 954 s and
half_cap_fg 1,083 s of wall time for their seven corners each, clocks_on 394 s for its three.
Projection for the plan's 2-core machine: 158.7 min of CPU over 2 cores is about 80 min, over
the 60 minutes of the plan: `miss:own:ci_budget` stays. The wall time of this landing's clean-
clone `.ci/run` is in the closing note of issue 11.
