# Review table

One row per finding of *cotmatchgen — design review of the plan* (findings 1 to 10), with the test or run that covers it in this project as of issues 2 (foundation and the CNCI core), 3 (CapArray, PCell comparison, cap-spacing fault) and 4 (MatchedPair, CurrentMirror, Rppd, ring-presence check, ring-deleted fault, mirror bench). Later work is named by its issue or by its step in *cotmatchgen — architecture*, Section 8: issue 3 (CapArray, PCell comparison, cap-spacing fault), issue 4 (MatchedPair, CurrentMirror, Rppd, ring-presence check), then step 4 (phase model, XOR gate, schematic-level search and charge benches), step 5 (`cotmatch8` laid out whole), step 6 (views), step 7 (sense amplifier `cotflag8`) and step 8 (`cotmatch16`).

| # | finding | covered by | state |
|---|---|---|---|
| 1 | The floating gate leaves the rails; the HV devices are rated VGS <= 3.3 V only from NMOS L = 0.6 um and PMOS L = 0.5 um. | L bound: `HvMos` refuses NMOS l < 0.6 um and PMOS l < 0.5 um with a `ValueError`; `tests/test_primitives.py` builds each bound and raises at NMOS l = 0.595 um and PMOS l = 0.495 um. C_P: `CapArray` gives C_P two ways: a weight of several units in the core, or the dummy ring, whose bottom plates share the port DUM (DUM on VSS makes the 16 ring units of the detector's 3 x 3 array a C_P of 262.7 fF at typical, extracted, `docs/caparray.md`; DUM on GF is not usable: the ring plate's side coupling makes the input weights unequal by about 11 %). Its size is chosen with the schematic search bench. Rows `gf_range`, `gf_range_mc`: search bench figure `gf_margin_v`. | L bound built in this landing. C_P units built (issue 3: `CapArray`, `tests/test_caparray.py`, `docs/caparray.md`). C_P sizing and `gf_range` not built yet: sizing and rows in step 4, extracted figures in step 5. |
| 2 | The half-size-capacitor fault cannot fail `fg_step`. | Steps predicted from the mean of the nine extracted input capacitors; a post-processor test with one capacitor halved; fault entries `half_cap_fg` and `half_cap_steps`. | Not built yet: capacitance reader and post-processor in step 4, fault entries in step 5. |
| 3 | A false match at the start of compare. | Search bench figure `false_flags` at every corner and on 40 samples (rows `false_match`, `false_match_mc`). | Not built yet: XOR gate, output stage and search bench in step 4, extracted figures in step 5. Case 1 of the second review of the plan adds to it (`doc/design_review.rst`). |
| 4 | The offset is measured where it does not act. | First figures: the `cnci` bench on the extracted `cnci` netlist prints `dv_sw1_mv` and `dv_ck_mv` (held-GF shift from the SW1 edge and from the clock edge) at the seven locked corners, in `docs/cnci.md`. Offset row: search bench figure `offset_mv` (rows `offset`, `offset_mc`) and its two second simulations. | First figures measured in this landing; no row judges them. Offset row not built yet: search bench in step 4, offset study in step 5. Case 2 of the second review of the plan moves the reading point (`doc/design_review.rst`). |
| 5 | Blanket pending rows let a met row regress unseen. | `signoff/pending` names every open row, fault and cell explicitly, narrowed from the locked list (`unbuilt:primitive:mos`, `unbuilt:primitive:switch`, `unbuilt:primitive:ring_sub`, `unbuilt:primitive:ring_nwell` and `unbuilt:cell:cnci` removed); `signoff lock` runs in every CI run. | Built in this landing. Each later issue narrows the list again. |
| 6 | The charge row has no margin with the clock on through the whole ramp. | Clock gate inside the cell (clock devices off from OUT's rise until SW4B rises); charge bench at tt 27, -40 and 85 C and on 40 samples (rows `charge`, `charge_mc`); fault entry `clocks_on`. The `cnci` bench's `i_scc_ua` (supply current in auto-zero) is a first figure of the current involved; no row judges it. | Not built yet: clock gate and charge bench in step 4, `clocks_on` fault in step 5. |
| 7 | The replica's omitted bias step comes back. | Sense bench figure `flag_errors` at k = 1 and k = 6 (rows `sa_flags`, `sa_flags_mc`). | Not built yet: step 7. |
| 8 | A 1:1 rppd-biased mirror does not fit. | Mirror bench of I against V(GF); rows `step_lo` and `step_hi` at every corner; row `area`. | Mirror built (issue 4): `CurrentMirror` 20:1 with a 115 kohm `Rppd`, reference 21.3 uA and ramp current 1.08 uA at tt; bench `mirror` on the extracted cell, own rows `mirror_i_min` (>= 0.4 uA at the seven corners) and `mirror_i_min_3v0` (ss_85 at 3.0 V: 0.856 uA), `docs/mirror.md`. The mirror with its rppd is 1135.8 um2, most of the cell's 1500 um2: the area row is at risk. Step rows not built yet (steps 4 and 5); area in step 5. |
| 9 | The CI time does not add up. | `docs/budget.md`: CPU seconds of one run of each bench on the extracted netlist, renewed by each issue that adds a bench. | First entry in this landing: one `cnci` bench run on the extracted `cnci` netlist. Entries for the mirror, search, charge, sense and latch benches not built yet. |
| 10 | The first step of the order of work is several issues; its offset study cannot give the offset row. | The issue list (issues 2, 3 and 4, then steps 4 to 8); the `cnci` bench measures only what the CNCI sets: `v_inv`, `i_scc_ua`, `t_az_ns`, `dv_sw1_mv`, `dv_ck_mv` over the seven locked corners. | Built in this landing for the CNCI bench. The offset row belongs to the search bench: not built yet (steps 4 and 5). |

"Built in this landing" means that the part and its test or run exist and run in CI (pytest, or `signoff run`); no row of the locked specification is met by them, and every such row stays in `signoff/pending`. Nothing under "not built yet" was run in this landing. The four cases of the second review of the plan (issue 6) are in `doc/design_review.rst`.
