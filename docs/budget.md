# CI budget

The budget of *cotmatchgen — architecture*, Section 6: the whole `.ci/run` within 60 minutes on
a 2-core machine. signoff starts up to `nproc` simulations at once, so the budget is counted in
CPU seconds over 2 cores: at most 3,000 s of bench CPU in total; the rest of the hour is for DRC,
LVS and extraction of about 10 cells, the fault copies, pytest and Icarus. Each bench's CPU time
per run is measured on the extracted netlist as soon as the bench exists, and kept here with the
CI total of the landing that measured it (*cotmatchgen — design review of the plan*, finding 9).
A bench that outgrows its budget is made shorter, never its corners or samples.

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

## Issue 11: the extracted netlist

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
