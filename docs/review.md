# Review table

One row per finding of *cotmatchgen — design review of the plan* (findings 1 to 18), with the test or run that covers it in this project as of step 4(a) of *cotmatchgen — architecture*, Section 8 (phase model, XOR gate, output latch and clock gate, the `cotmatch8` schematic and the search bench on it), with the repairs of issue 8 and the rest of issue 9 (XOR truth-table bench, offset cross-checks, the model rows). Earlier landings: issue 2 (foundation and the CNCI core), issue 3 (CapArray, PCell comparison, cap-spacing fault), issue 4 (MatchedPair, CurrentMirror, Rppd, ring-presence check, ring-deleted fault, mirror bench). Later work is named by its step: 4(b) (charge bench, Monte Carlo, sizing, floorplan), 5 (`cotmatch8` laid out whole), 6 (views), 7 (sense amplifier `cotflag8`), 8 (`cotmatch16`).

| # | finding | covered by | state |
|---|---|---|---|
| 1 | The floating gate leaves the rails; the HV devices are rated VGS <= 3.3 V only from NMOS L = 0.6 um and PMOS L = 0.5 um. | L bound: `HvMos` refuses NMOS l < 0.6 um and PMOS l < 0.5 um (`tests/test_primitives.py`); `tests/test_detector.py` checks every device of `cotmatch8`. C_P: the 16 dummy-ring units of `caparray9` on VSS (256.3 fF at typical in the schematic). Phase 6 restores GF with SW1 and the clock on before SW3 falls. Rows `gf_range`, `gf_range_mc`: search bench figure `gf_margin_v`, tests of a case just past each rail in `tests/test_search_post.py`. | Built on the schematic; figures in `docs/cotmatch8.md`, Section 6. Extracted figures in step 5. |
| 2 | The half-size-capacitor fault cannot fail `fg_step`. | Steps predicted from the mean of the nine input capacitors (`cotmatchgen/benches/gfcap.py`); a post-processor test with one capacitor halved reads 47.06 % (`tests/test_search_post.py`); fault entries `half_cap_fg` and `half_cap_steps`. | Reader and test built. Fault entries not built yet (step 5: the patch touches the layout too). |
| 3 | A false match at the start of compare. | The clock rises 12 ns after SW3; the latch is set only by DEC . SW3 . CKD (finding 11). Search bench figure `false_flags` at every corner and on 40 samples (rows `false_match`, `false_match_mc`). | Built on the schematic; figures in `docs/cotmatch8.md`. |
| 4 | The offset is measured where it does not act. | Search bench figure `offset_mv` (rows `offset`, `offset_mc`), read as finding 12 (a) and finding 15 amend it; the `cnci` bench's `dv_sw1_mv` and `dv_ck_mv` (`docs/cnci.md`). | Built on the schematic. Cross-checks (issue 9): the trip bench `cnci_trip` (a DC sweep of GF on the extracted `cnci` with the DEC inverter on NOUT, `offset_dc_mv`) and the intercept of the fitted t(DH) (`offset_fit_up_mv`, `offset_fit_down_mv`), the first printed by `signoff sim ... cnci_trip` at every corner (no row uses it, so `signoff run` does not run it), the second by every signoff run of the search bench; `docs/cotmatch8.md`, Section 6a. |
| 5 | Blanket pending rows let a met row regress unseen. | `signoff/pending` names every open row, fault and cell; `signoff lock` runs in every CI run. | Built; narrowed again in this landing (`unbuilt:model:phases`, `unbuilt:bench:search`, `unbuilt:cell:xor` and the misses of the second review's cases 1 to 3 dropped). |
| 6 | The charge row has no margin with the clock on through the whole ramp. | Clock gate in the cell: CKG = NOT (CKB + QD), CKBG = NOT CKG, off from the decision until SW1 clears the latch; the gate nets are named for the held-on copy. Charge bench (rows `charge`, `charge_mc`); fault entry `clocks_on`. | Clock gate built on the schematic; since issue 10 MPCKb turns off one gate before MNCK (CKBG = NOT (CK . QN)). Charge bench built (issue 10, `docs/charge.md`): rows `charge` and `charge_mc` judged on the schematic (`docs/cotmatch8.md`, Section 8). Fault `clocks_on` in step 5. |
| 7 | The replica's omitted bias step comes back. | The replica's SW2B held low in `cotflag8` (G0 switch off, pull-up on: G0R at VDD), the same devices on both floating gates (`tests/test_flag.py`); sense bench figure `flag_errors` at k = 1 and k = 7 (rows `sa_flags`, `sa_flags_mc`). | Built on the schematic (issue 19): flag_errors 0 at the seven corners and on 40 samples, compare-level differences +0.50 to +0.55 steps at DH = k and -0.45 to -0.49 steps at DH = k + 1 (*cotflag8*, Section 5). Layout in step 7 (b). |
| 8 | A 1:1 rppd-biased mirror does not fit. | 20:1 mirror with a 115 kohm rppd (issue 4, `docs/mirror.md`); in `cotmatch8` its reference runs only in the ramp (MNREF, RAMP). Rows `step_lo`, `step_hi` on the search bench; row `area`. | Step rows built on the schematic. Area in step 5. |
| 9 | The CI time does not add up. | `docs/budget.md`, with the search bench's CPU per run. | Search bench shortened in issue 10 (815 to 535 ns per search) and the charge bench measured; the total is still over 3,000 s (`docs/budget.md`; `miss:own:ci_budget`). |
| 10 | The first step of the order of work is several issues. | The issue list; step 4 is cut into 4(a) and 4(b). | As planned. |
| 11 | A latch set with the clock latches a false match. | Set enable CKD, CK through two long-channel inverters; the search bench starts compare from the floated NOUT of the same search. | Built on the schematic; `false_flags` in `docs/cotmatch8.md`. |
| 12 | Finding 4's reading point and finding 5's "only when clean" need amending. | (a) `offset_mv` from the DH = 1 search of each order; (b) `cotmatch8` listed with its schematic only (`[[cell]]` with `layout = ""`), its rows judged as ROW/schematic. | Built. |
| 13 | The drawn parts are over the area row before the XOR gates. | The XOR gate drawn at 40.7 um2 without rings (100.0 um2 in its own rings). Issue 10: the rppd folded as the kit's PCell folds it (`Rppd`, bends >= 2, compared with the PCell by `check pcells`), the mirror in two rows with it, 441.82 um2 (was 1135.84 um2), near square, under `caparray9` in the floorplan; the floorplan from measured parts (`cotmatchgen/views/floorplan.py`, `docs/floorplan.md`). | XOR gate, glue gates, output stage (`docs/gates.md`) and the folded rppd with its mirror (`docs/mirror.md`) drawn and clean in signoff; floorplan from measured parts in `docs/floorplan.md` (issue 10), with its predicted area against the 1500 um2 row. |
| 14 | The floating-gate step from DH = 0 to 1 holds the DH = 0 decision. | Every V(GF) for `fg_step` is read 10 ns into compare, before the clock rises; a post-processor test plants a -10 mV kick after the clock's rise and `fg_step_err_pct` stays unchanged (`tests/test_search_post.py`). | Built. |
| 15 | The offset subtracts the wrong trip point. | V_trip is V(GF) where NOUT falls through the set level, the set level being V(NOUT) when DEC rises through VDD/2, read in the DH = 1 ramp; the bench prints the set level. | Built on the schematic; the DC-sweep cross-check on the extracted `cnci` (bench `cnci_trip`, run by `signoff sim` at the seven corners in issue 9; `signoff run` does not run it, no row uses it) (`docs/cotmatch8.md`, Section 6a). |
| 16 | Device capacitance probes void every extracted search run. | No `@m` probe: the device part of C_TOT comes from W, L and the kit's oxide and junction parameters (`gfcap.py`), with its bound (2.5 to 12.4 fF at tt on the schematic). | Built; `tests/test_gfcap.py` renames every instance of the `cotmatch8` netlist and reads the same capacitances; the search bench's tt run repeated on a netlist with all 89 instances renamed printed the same 55 figures (`docs/cotmatch8.md`, Section 6a). Runs on the extracted netlist in step 5. |
| 17 | The charge row has no held-on reference on the extracted netlist. | The gate nets CKG and CKBG are named in the schematic; the `command` bench that writes the held-on copy comes with the charge bench. | Built (issue 10): the charge bench writes the held-on copy from `$SIGNOFF_NETLIST` by connectivity; `tests/test_charge.py` shows that it differs from the original only at the two gate terminals, on the schematic and on a flat renumbered netlist with nets in pieces. |
| 18 | The search bench's CPU cap counted only the search rows. | `docs/budget.md`. | Measured on the schematic: over the plan's figure (`docs/budget.md`); the extracted-to-schematic slowdown measured on the drawn `cnci` with its bench: 1.27 (issue 9; `docs/budget.md`). |
| 19 | The first ramp after an idle period is early. | The search bench's first ramp after the operating point (the long-idle case) counts in the step rows; MOUT, REF and RB reset before every ramp (MNRST on MOUT, the mirror's RST on REF; issue 17); the bench prints V(MOUT), V(REF) and V(RB) at each ramp's start, their spreads and `first_ramp_err_steps` (tests in `tests/test_search_post.py`). | Built (issue 17): first ramp -0.0064 to -0.0096 of a step from the line at tt, ss_85 and ff_m40 in the clean-clone CI (before: -0.097 to -0.186, runs B07); step_hi at most 1.0076 at the corners and 1.0142 on the 40 samples (aim 1.05), CI of commit `d98b99c`; `docs/cotmatch8.md`, Section 11.1. `miss:own:mout_precharge` dropped. |
| 20 | An NMOS input pair cannot decide at high k. | A PMOS input pair in the sense amplifier; sense bench `flag_errors` at k = 1 and k = 7; the latch bench at the common modes of k = 0, 4 and 7; the strobe window from the slowest decision (step 7, issue 19). | Built in part (issue 19): the latch's PMOS input pair (latch designer's `StrobedLatch`); the sense bench at k = 1 and k = 7; the strobe window of 10 ns from the slowest decision seen, 2.79 ns (the latch alone at 0.2 mV, 1.5 V common mode, ss 85 C: with a PMOS pair the slow case is the high common mode; 1.99 ns at ss -40 C) (*cotflag8*, Section 3). The latch bench at the common modes of k = 0, 4 and 7 on the drawn latch (*latch*): mean +- 3 sigma of 40 samples -16.54 to +17.98 mV (row `sa_offset_3sigma`, met), sense rows met on the schematic, both in the clean-clone CI of commit `cb2949c`. CPU in `docs/budget.md`. |
| 21 | Holding MOUT through a dump branch needs the reference on between searches, and REF drifts too. | No dump branch: MOUT held at VSS by MNRST (gate SW4B), REF at VDD by the mirror's reference dummy (RST = RAMP), RB through the rppd at VDD; no static current between searches; one run outside CI with a 100 us gap. | Built (issue 17): ramp-start spreads of V(MOUT), V(REF), V(RB) printed by every search run; the 100 us gap at tt (run S17-gap) put t(1) 0.0027 step from t(1) after a search (`docs/cotmatch8.md`, Section 11.1). |
| 22 | Boundary pins or a supply ring break the met area row. | Every pin and strap inside the present bounding box (33.690 x 43.095 um); pins at the edge on Metal3 where they can reach it, open from above where they cannot; the area read from the landing's own LVS run (row `area`; signoff's `lef` check) (step 6, issue 18). | Built (issue 18): every port has a Metal3 pin at an edge of the unchanged bounding box (33.690 x 43.095 um, 1451.9 um2 in the landing's LVS run); none is left open from above only; `tests/test_detector_layout.py` holds each pin at its edge; the fourth routing attempt landed (`docs/views.md`); `unbuilt:view:lef` dropped. |
| 23 | A long idle-gap search costs a whole search bench. | No long gap in CI: the operating point is the infinite-idle state and the search bench's first ramp after it is the long-idle case; a 100 us gap is run once outside CI (issue 17, item 1). | Built (issue 17): the bench runs no gap; the one outside-CI run (S17-gap, tt, 127 s of CPU for three searches and the gap) is recorded in `docs/cotmatch8.md`, Section 11.1. |
| 24 | A budget of 100 CPU-minutes leaves no room for step 7. | `docs/budget.md`: CPU per bench per run, runs per CI, the serial part, and the 2-core wall time projected with the sense (47 runs) and latch (40 runs) benches, beside one whole clean-clone `.ci/run` measured on two cores (`taskset -c 0,1`). Serial part cut: pytest and the own checks run beside signoff (`make test`). | Measured (issue 16): the clean-clone `.ci/run` of `d0de47a` took 186.0 min of CPU and 94.0 min on two cores, with about 2 min of serial part; projected with step 7 about 164 min on two cores (`docs/budget.md`). Over the bound: `miss:own:ci_budget`. |

Issue 11 (step 5(a), `cotmatch8` laid out whole; *cotmatch8*, Section 10): findings 1 (rows
`gf_range`, `gf_range_mc`), 3 and 11 (`false_match`, `false_match_mc`), 6 (`charge`,
`charge_mc`; fault entry `clocks_on`), 8 (`step_lo`, `step_hi` and the `area` row, 1451.9 um2),
13 (`area`), 16 (`fg_step` with C and C_TOT read from the extracted netlist the bench ran on) and
17 (the charge bench's held-on copy written from the extracted netlist) are judged on the
extracted netlist in run `full2` and in CI; finding 2 by the fault entries `half_cap_fg` and
`half_cap_steps` (run `faults1`: fg_step 43.58 %, step_lo 0.556).

"Built" means that the part and its test or run exist and run in CI (pytest, or `signoff run`). No row of the locked specification is met by a schematic: every row stays in `signoff/pending` under its ROW key until the layout exists. The four cases of the second review of the plan (issue 6) are in `doc/design_review.rst`.
