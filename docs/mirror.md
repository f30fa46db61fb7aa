# mirror: the detector's current mirror and its rppd reference

Design notes of the cell `mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring`
(`CurrentMirror(ratio=20, ring=True, rref=default_rref())`, `cotmatchgen/primitives/mirror.py`)
and its bench `benches/mirror.sp`. The mirror sets the ramp current I of the detector
(*cotmatchgen — architecture*, Section 2, "Current mirror (CM)"; *cotmatchgen — design review of
the plan*, finding 8). Issue 4, item 6, asks for this bench.

## Specification

The locked specification (`signoff/cotmatch.limits.toml`) has no row on the mirror alone. The
ramp current enters the rows `t8` (ss, 3.0 V, 85 C), `step_lo` and `step_hi` through the search
bench, which is not built. *cotmatchgen — architecture*, Section 2, asks for I of about 0.5 uA to
1 uA, and I >= 0.4 uA at ss, 3.0 V, 85 C for `t8`. The project's own row proposed here:

| row | figure | limit | corners |
|---|---|---|---|
| `mirror_i_min` | `mirror.i_ramp_ua` | >= 0.4 uA | the seven locked corners, 3.3 V |
| `mirror_i_min_3v0` | `mirror.i_ramp_ua` | >= 0.4 uA | ss_85 at 3.0 V, the `t8` condition |

These are the project's own rows, not rows of the locked specification. Both stand in
`signoff/cotmatch.toml` since the issue 4 landing; the figures below were first made in the
scratch configuration `build/scratch_mirror.toml` (see "Results"), and the whole
`signoff run signoff/cotmatch.toml` of that landing met both rows (see "Sign-off run").

The bench prints:

| figure | unit | what it is |
|---|---|---|
| `i_ramp_ua` | uA | current out of OUT at V(OUT) = 0.75 V (mid-range), positive |
| `i_lin_pct` | % | 100 x (largest - least current out of OUT over V(OUT) = 0 V to 1.50 V) / `i_ramp_ua` |
| `i_ref_ua` | uA | reference current, out of RB into VSS, at V(OUT) = 0.75 V |
| `i_ratio` | 1 | `i_ref_ua` / `i_ramp_ua`; the drawn ratio is 20 |

## Circuit

Ports, in the order of the cell's `.subckt`: `VDD OUT REF RB VSS`.

    VDD - MREF (20 fingers, gate = drain = REF) - REF - rppd - RB        (RB: the reference branch's end)
    VDD - MOUT (1 finger, gate REF) - OUT                                (OUT: the ramp current into GF)

| device | kind | W / L | fingers | gate | drain | source, body |
|---|---|---|---|---|---|---|
| MREF | sg13_hv_pmos | 20 um / 1 um (1 um per finger) | 20 | REF | REF | VDD |
| MOUT | sg13_hv_pmos | 1 um / 1 um | 1 | REF | OUT | VDD |
| MDL, MDR | sg13_hv_pmos | 1 um / 1 um | 1 each | VDD | VDD | VDD (end dummies) |
| MDM | sg13_hv_pmos | 1 um / 1 um | 1 | VDD | OUT | VDD (dummy beside MOUT) |
| XRREF | rppd | w 0.5 um, l 111.4 um per segment, 1 bend | | | REF to RB | body VSS |

Ratio 20:1, so I_OUT = I_REF / 20 and each finger carries the same current, about 1 uA at tt.
Every PMOS length is 1 um, above the kit's 0.5 um bound for VGS = 3.3 V (SG13G2 Process
Specification, Sections 2.4 and 2.5).

The rppd's value from `Rppd.ohms(corner)` (the kit's formula, leff = 223.53 um, weff = 0.506 um):

| res corner | sheet resistance | `Rppd.ohms` | corners of the table |
|---|---|---|---|
| typ | 260 ohm/sq | 115.00 kohm | tt, tt_m40, tt_85 |
| wcs | 286 ohm/sq | 126.48 kohm | ss_m40, ss_85 |
| bcs | 234 ohm/sq | 103.51 kohm | ff_m40, ff_85 |

These are values at 27 C. The kit's model adds tc1 = 170 ppm/K on the sheet resistance.

The reference branch is switched off with SW4B between searches. That switch sits in series with
RB at the level above; it is not part of this cell.

## Layout

Drawn by `cotmatchgen/primitives/mirror.py` (klayout.db): one Activ strip of 24 gates in an n+
n-well ring on VDD, and below it the rppd, turned to lie along x, in its own p+ substrate ring
on VSS. LEF SIZE 115.08 um x 9.87 um (1135.84 um2), from `build/scratch_mirror/build.py`. The
cell's DRC, LVS and LEF checks are not part of this note. The extracted netlist that the bench
ran on (Magic, `rc`) holds the 24 PMOS fingers (20 MREF, 1 MOUT, 3 dummies), the rppd
(written with `postsim=1`) and the wiring resistors; the RB wire is 15.0 ohm and the OUT wire
14.9 ohm.

## Bench

`benches/mirror.sp`, a plain ngspice deck. It instances
`Xdut VDD OUT REF RB VSS mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring`, feeds VDD from `{vdd}` and
holds no models and no copy of the cell (signoff supplies both, the extracted netlist by
default). One ngspice thread per run.

- **Reference branch on.** `VRB RB VSS 0`: RB tied to VSS through a 0 V source, which is the
  ammeter of `i_ref_ua`. In the detector the switch at the level above turns this branch off
  with SW4B; the bench has no switch, so its on-resistance is not in the figures.
- **Output.** `VOUT OUT VSS dc 0`, swept by `dc vout 0 1.5 1m` (1,501 points). 0 V to 1.50 V is
  the range GF takes in the ramp, up to V_INV. 1.50 V is the CNCI's V_INV at tt, 27 C, 3.3 V
  (`docs/cnci.md`, Results: 1.50959 V). The same range is used at every corner and at 3.0 V;
  V_INV at the other corners lies from 1.443 V to 1.557 V (`docs/cnci.md`, Results).
- **Reading.** `meas dc ... find ... at=0.75` for the mid-range current and `max` / `min` over
  0 V to 1.5 V. A failed measure leaves its vector undefined, the `let` that uses it is an
  ngspice error, and signoff voids the run: no figure is printed as zero in its place. An
  exploratory copy of the deck with a measure that found nothing was voided by signoff in this
  way ("the measure ... found nothing, and other figures rest on it").

## Results

Run: commit `6bd62fd` (`git rev-parse --short HEAD` in the project); `benches/mirror.sp` and
`cotmatchgen/primitives/mirror.py` of the working copy equal that commit's. At that commit the
cell is listed in `signoff/cotmatch.toml`, but the bench and its row are not: the runs used the
scratch configuration `build/scratch_mirror.toml` (the cell alone, the seven `[[corner]]` blocks
of `signoff/cotmatch.limits.toml`, the `[[bench]]` and the row `mirror_i_min`). The cell's GDS,
schematic and LEF were written by `python3 build/scratch_mirror/build.py` into
`build/scratch_mirror/`; the schematic and the LEF are the same text as
`views/spice/mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring.spice` and
`views/lef/mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring.lef` apart from the comment line. signoff
1.6c, ngspice-45, extracted netlist (Magic, `rc`), one run per corner, from the project's root:

    signoff sim -j 1 --out build/signoff/mirror_sim_CORNER build/scratch_mirror.toml mirror --corner CORNER
    signoff sim -j 1 --out build/signoff/mirror_sim_ss_85_3v0 build/scratch_mirror.toml mirror --corner ss_85 --at vdd=3.0

for CORNER in tt, tt_m40, tt_85, ss_m40, ss_85, ff_m40, ff_85. Each run's deck and log are
`build/signoff/mirror_sim_CORNER/spec/mirror/CORNER/run.sp` and `run.log` (the 3.0 V run:
`build/signoff/mirror_sim_ss_85_3v0/spec/mirror/ss_85_vdd_3.0/`). No run printed an error or a
warning. The same eight runs on the working copy of commit `d80cda7`, with the same
`mirror.py` (not yet committed then) and the same deck, printed the same figures.

| corner | VDD | `i_ramp_ua` (uA) | `i_lin_pct` (%) | `i_ref_ua` (uA) | `i_ratio` | `mirror_i_min` |
|---|---|---|---|---|---|---|
| tt, 27 C | 3.3 V | 1.0805 | 1.349 | 21.252 | 19.669 | met |
| tt, -40 C | 3.3 V | 1.0752 | 1.498 | 21.127 | 19.649 | met |
| tt, 85 C | 3.3 V | 1.0861 | 1.243 | 21.373 | 19.679 | met |
| ss, -40 C, res/cap wcs | 3.3 V | 0.9581 | 1.527 | 18.832 | 19.657 | met |
| ss, 85 C, res/cap wcs | 3.3 V | 0.9702 | 1.265 | 19.100 | 19.687 | met |
| ff, -40 C, res/cap bcs | 3.3 V | 1.2174 | 1.463 | 23.914 | 19.643 | met |
| ff, 85 C, res/cap bcs | 3.3 V | 1.2267 | 1.219 | 24.130 | 19.671 | met |
| ss, 85 C, res/cap wcs | 3.0 V | 0.8556 | 1.304 | 16.874 | 19.722 | (not a row) |

Over the seven corners at 3.3 V the ramp current is 0.958 uA (ss, -40 C) to 1.227 uA (ff, 85 C),
2.40 to 3.07 times the 0.4 uA limit. At ss, 85 C, 3.0 V it is 0.856 uA, 2.14 times the limit
that `t8` needs. At every corner the current is largest at V(OUT) = 0 V and least at 1.50 V: the
change over the range is the output conductance of MOUT, 1.22 % (ff, 85 C) to 1.53 % (ss, -40 C).
At tt, 27 C it is 14.6 nA over 1.5 V, an output resistance of about 103 Mohm.

`signoff run build/scratch_mirror.toml --only spec -v -j 3 --out build/signoff/mirror_spec` ran
the bench at the seven corners through the row and printed "pass mirror_i_min: 0.958055 uA (at
least 0.4) at ss_m40; 7 values from 0.95805 to 1.2267".

## Hand calculation

`CurrentMirror.i_out()` at tt, 3.3 V: I_REF = (3.3 V - 0.88 V) / 115.00 kohm = 21.044 uA,
I_OUT = 1.0522 uA. The bench gives 1.0805 uA at tt, 27 C: 2.69 % above, within 10 %.

The cause, from an exploratory copy of the deck (`build/scratch_mirror/mirror_explore.sp`, the
sweep taken to 3.0 V and more figures printed; extracted netlist, tt, 27 C):

| part | hand | simulated | effect on I_OUT |
|---|---|---|---|
| R of the reference branch | 115.00 kohm (`Rppd.ohms("typ")`) | 113.68 kohm (V(REF) / I_REF, wiring included) | +1.16 % |
| VSG of MREF | 0.88 V (`VGS_EST`) | 0.8841 V | -0.17 % |
| I_REF / I_OUT | 20 | 19.669 at V(OUT) = 0.75 V; 20.002 at V(OUT) = V(REF) = 2.416 V | +1.68 % |

The product of the three is +2.69 %.
- The ratio part is the output conductance. At V(OUT) = 0.75 V MOUT has 2.55 V across it and
  MREF 0.884 V. With both at the same drain voltage the ratio is 20.002.
- The resistor part is the kit's model. The rppd alone (exploratory deck
  `build/scratch_mirror/sim/rppd_r.sp`, schematic rppd, res_typ, 27 C) is 113.650 kohm at 0.1 V
  and at 2.4 V, 1.17 % below `Rppd.ohms("typ")`. That value equals 260 ohm/sq x 223.53 um /
  0.512 um + 140 ohm: the model's own width offset (r3_cmc `xw` = 0.006 um) seems to add to
  weff once more. This is a reading of the figures, not a check of the model's code.
- Extraction: the schematic netlist gives 1.0809 uA at tt, 27 C (exploratory `--schematic`
  run), 0.04 % above the extracted 1.0805 uA.

The docstring's other hand figures against the bench: ss, 85 C, 3.0 V, wcs, VSG 0.892 V gives
0.833 uA against 0.856 uA simulated (+2.7 %); ff, -40 C, 3.3 V, bcs, VSG 0.855 V gives
1.181 uA against 1.217 uA (+3.1 %).

## Bench CPU

One bench run on the extracted netlist at tt: 0.53 s to 0.88 s of CPU (user + system), median
0.59 s, over 12 runs one after another of `ngspice -b run.sp` on the deck signoff wrote at commit
`6bd62fd` (`build/signoff/mirror_sim_tt/spec/mirror/tt/run.sp`), with signoff's start-up file
(`SPICE_USERINIT_DIR=build/signoff/mirror_sim_tt/spice`, one thread), under `/usr/bin/time`, on an
8-core AMD EPYC host shared with other jobs. Every run printed `i_ramp_ua` = 1.080471. An earlier
set of 12 runs of the same deck on the same netlist (working copy of `d80cda7`) gave 0.53 s to
1.04 s, median 0.63 s. signoff's own start-up and the extraction are not in these figures. The
budget uses the largest of the 24 runs, 1.04 s. The entry is in `docs/budget.md`.

## Not run

- The reference branch off (RB open, or the SW4B switch in series): not run. The switch's
  on-resistance is not in the figures.
- A sweep to each corner's own V_INV: not run; 0 V to 1.50 V at every corner.
- Any supply other than 3.3 V, except ss, 85 C at 3.0 V: not run.
- Mismatch samples: not run (no row asks for them).
- The schematic netlist: run only as an exploratory check at tt, ss_85 and ff_m40; not in the table.
- Transient behaviour (start-up of the reference when SW4B falls, settling of REF): not run.
- DRC, LVS, PEX and LEF of `build/scratch_mirror.toml` (`signoff run` without `--only spec`), the
  `lock` check, `make test` and `.ci/run`: not run for this note. pytest ran at `6bd62fd`
  with this note's files (285 passed).
- A cascode: not drawn, not run.

## Sign-off run

`signoff run signoff/cotmatch.toml --only spec -v` on the issue 4 landing's tree (the cell
listed in `signoff/cotmatch.toml`, extracted with `rc`): `mirror_i_min` passed with 0.958 uA
(ss_m40) to 1.227 uA (ff_85) over the seven corners; `mirror_i_min_3v0` passed with 0.856 uA
at ss_85, 3.0 V. The same figures as the scratch runs above.

## The folded mirror (issue 10)

The cell `mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring`
(`CurrentMirror(ratio=10, ring=True, rows=2, rref=folded_rref(), reset=True)`; before issue 17,
without the reset, `mirrorp_w1_l1_r10_rows2_rppd_w0p5_l6p75_b29_ring`) is the detector's ramp mirror
(the `mirror` field of `Detector`, `cotmatchgen/cells/detector.py`). It is 10:1: about 2.1 uA
out of the same reference of about 21 uA, twice the ramp current of the 20:1 cell above. Its two
strips and the folded rppd make it near square, so that it fits under `caparray9` (*cotmatchgen —
design review of the plan*, finding 13; *floorplan: cotmatch8 from measured parts, against the
area row*). Its bench is `benches/mirror_folded.sp`, the deck above with only the instanced
cell changed; its rows are the project's own `mirror_folded_i_min` and
`mirror_folded_i_min_3v0`, with the limits of `mirror_i_min` and `mirror_i_min_3v0`. The
one-strip 20:1 cell above stays listed: the `mirror` bench and its rows use it.

### Circuit

| device | kind | W / L | fingers | gate | drain | source, body |
|---|---|---|---|---|---|---|
| MREF | sg13_hv_pmos | 10 um / 1 um (1 um per finger) | 10 | REF | REF | VDD |
| MOUT | sg13_hv_pmos | 1 um / 1 um | 1 | REF | OUT | VDD |
| MDL, MDM, MDR | sg13_hv_pmos | 1 um / 1 um | 1 each | VDD | VDD, OUT, REF | VDD (dummies of strip A) |
| MDLB, MDRB | sg13_hv_pmos | 1 um / 1 um | 1 each | VDD | VDD, REF | VDD (dummies of strip B) |
| XRREF | rppd | w 0.5 um, l 6.75 um per stripe, 29 bends | | | REF to RB | body VSS |

The reference resistor is `folded_rref()` = `Rppd(w=0.5, l=6.75, bends=29)`: 30 stripes,
leff = 30 x 6.75 um + 29 x (2 / 1.85 x 0.506 um + 0.18 um) = 223.58 um.

| res corner | sheet resistance | `Rppd.ohms` | the kit PCell's label |
|---|---|---|---|
| typ | 260 ohm/sq | 115.025 kohm | `rppd r=115024.948` |
| wcs | 286 ohm/sq | 126.51 kohm | |
| bcs | 234 ohm/sq | 103.54 kohm | |

The one-bend rppd above is 115.00 kohm: the folded one is 0.02 % higher. Each REF finger carries
I_REF / 10, about 2 uA, twice the current per finger of the 20:1 cell.

### Layout

Drawn by `CurrentMirror._draw_two_rows` (klayout.db). Two strips in one n+ n-well ring on VDD:
strip A above (a dummy, 2 REF fingers, the OUT finger, the middle dummy, 3 REF fingers, a dummy:
9 gates) and strip B below it (a dummy, 5 REF fingers, a dummy: 7 gates), each gate of B under a
gate of A. REF runs on a Metal2 trunk from strip A's REF line down through a Via1 on strip B's REF
bar, out of the ring, along a jog between the rings and down to the PLUS head. Below, the folded
rppd in its p+ ring on VSS, both heads facing the strips, 1.4 um Activ to Activ from the n-well
ring, drawn as the kit's SG13_dev PCell draws b >= 2 (*cotmatchgen primitives*, Rppd).

N / 2 = 5 is odd, so strip A holds one REF finger more right of the middle dummy than left of
the OUT finger. Strip A's REF centroid lies 0.2 gate pitch (0.276 um) right of strip B's, and the
OUT finger 1.1 gate pitch (1.518 um) left of the common centroid of the ten REF fingers; in the
20:1 cell it is half a pitch. `tests/test_pair_mirror.py` holds these figures. No bench measures
the effect of a gradient on the ratio.

![the folded mirror](img/mirror_folded.png)

*Drawn by `klayout -zz -rd gds=build/gds/mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring.gds
-rd png=docs/img/mirror_folded.png -r cotmatchgen/views/picture.py`.*

Size 22.40 um x 19.26 um, 431.42 um2 (signoff figure `area_um2`). The folded rppd's ring sets
the width: the n-well ring of the two strips is 16.04 um wide (NWell x from 3.18 um to
19.22 um), and the corners beside it, 3.18 um x 8.67 um each, hold nothing. The 20:1 cell of the
same form was 22.94 um x 19.26 um (441.82 um2, below).

### Checks

Run on the working tree of issue 10 on commit `e7f8a8f`, after `python3 -m cotmatchgen build
build` and the views renewed from `build/` (as `make views` does):

| check | command | result |
|---|---|---|
| drc, lvs, pex, lef, rebuilt | `signoff run signoff/cotmatch.toml --only drc,lvs,pex,lef,rebuilt -j 3 --out build/signoff/mir10` | this cell: "no violation" (drc); "8 devices and 5 ports match" (lvs); "28.44 fF and 158 resistors of wiring" (pex); "22.4 by 19.26 um", "5 pins", "0 pieces of metal under no PIN or OBS" (lef); both views equal the built ones (rebuilt). Verdict lines: `PASS lef 84 of 84`, `PASS rebuilt 59 of 59`, `PASS lvs 28 of 28`, `PASS pex 28 of 28`, `PASS drc 28 of 28`, `SIGNOFF PARTIAL cotmatch (not signed off): 5 passed; not run: lock, spec, goals, faults` |
| `check rings` | `python3 -m cotmatchgen check rings` | 16 PMOS gates in the closed n-well ring, 0.980 um to 1.420 um from its inner edge (hole's shorter side 5.960 um); the rppd body (20.220 x 8.000 um) in its p+ ring, 0.700 um from the inner edge (hole's shorter side 9.810 um). Verdict: `rings: PASS: 28 GDS, 161 MOS gates, 5 rppd bodies, each in its ring` |
| `check cuts` | `python3 -m cotmatchgen check cuts` | 276 Cont, 2 ContBar (0.160 x 0.360 um). Verdict: `cuts: PASS: 28 GDS, 3610 cuts: 3436 Cont, 10 ContBar, 164 Vmim, each of its rule's size` |
| `check pcells` | `python3 -m cotmatchgen check pcells` | `rppd w=0.5u l=6.75u b=29`: 105 features, 0 failures; strips `pmosHV w=9u l=1u ng=9`: 26 features and `w=7u l=1u ng=7`: 22 features, 0 failures. Verdict: `pcell_compare: PASS: 31 devices, 580 features compared, 0 failures` |

### Results

`signoff sim -j 3 --out build/signoff/mir10sim signoff/cotmatch.toml mirror_folded` (signoff
1.6c, ngspice-45, extracted netlist, `rc`), the seven locked corners at 3.3 V and ss_85 at 3.0 V;
each run's deck and log in `build/signoff/mir10sim/spec/mirror_folded/`. No log holds an error
or a warning.

| corner | VDD | `i_ramp_ua` (uA) | `i_lin_pct` (%) | `i_ref_ua` (uA) | `i_ratio` | 20:1 folded cell's `i_ramp_ua` (uA) |
|---|---|---|---|---|---|---|
| tt, 27 C | 3.3 V | 2.0606 | 1.1176 | 20.329 | 9.8657 | 1.0805 |
| tt, -40 C | 3.3 V | 2.0607 | 1.2242 | 20.316 | 9.8588 | 1.0752 |
| tt, 85 C | 3.3 V | 2.0622 | 1.0411 | 20.351 | 9.8687 | 1.0861 |
| ss, -40 C, res/cap wcs | 3.3 V | 1.8367 | 1.2478 | 18.115 | 9.8624 | 0.95807 |
| ss, 85 C, res/cap wcs | 3.3 V | 1.8430 | 1.0585 | 18.195 | 9.8725 | 0.9702 |
| ff, -40 C, res/cap bcs | 3.3 V | 2.3322 | 1.1970 | 22.985 | 9.8557 | 1.2175 |
| ff, 85 C, res/cap bcs | 3.3 V | 2.3276 | 1.0216 | 22.962 | 9.8650 | 1.2267 |
| ss, 85 C, res/cap wcs | 3.0 V | 1.6204 | 1.1078 | 16.021 | 9.8875 | 0.85556 |

signoff printed "row mirror_folded_i_min, met: 1.836734 uA (at least 0.4) at ss_m40; 7 values
from 1.8367 to 2.3322" and "row mirror_folded_i_min_3v0, met: 1.620351 uA (at least 0.4) at
ss_85 vdd=3.0". Over the seven corners the ramp current is 1.837 uA (ss, -40 C) to 2.332 uA
(ff, -40 C), 4.6 to 5.8 times the 0.4 uA limit; at ss, 85 C, 3.0 V it is 1.620 uA.

Against the 20:1 cell the ramp current is 1.897 to 1.917 times as large at the seven corners
(tt, 27 C: 2.0606 uA against 1.0805 uA, 1.907), not 2: the reference current is 4.3 % lower at
tt (20.329 uA against 21.248 uA), because each REF finger now carries about 2 uA and |VGS| is
larger. With R = `Rppd.ohms("typ")` = 115.025 kohm, I_REF = 20.329 uA implies |VGS| =
3.3 V - 2.338 V = 0.962 V, against the 0.88 V (`VGS_EST`, 1 uA per finger) of the hand formula;
the rppd model's own value lies about 1.2 % below `Rppd.ohms` ("Hand calculation" above), which
would put |VGS| near 0.99 V. `CurrentMirror.i_out()` gives 2.1039 uA at tt, 3.3 V; the bench
2.0606 uA, 2.1 % below. The ratio is 9.856 to 9.888 (drawn 10): the output conductance of MOUT
at V(OUT) = 0.75 V, as in the 20:1 cell (19.64 to 19.72).

Bench CPU: 0.43 s to 0.79 s of user + system time, median 0.48 s, over 12 runs one after another
of `ngspice -b run.sp` on the tt deck above with signoff's start-up file
(`SPICE_USERINIT_DIR=build/signoff/mir10sim/spice`), under `/usr/bin/time`, on an 8-core AMD
EPYC host shared with other jobs (load average 7.8). Eight runs per CI: 6.3 s at the largest
(`docs/budget.md`).

### The 20:1 folded cell (drawn first, no longer listed)

Before the detector moved to 10:1, the same generator drew
`mirrorp_w1_l1_r20_rows2_rppd_w0p5_l6p75_b29_ring` (`CurrentMirror(ratio=20, ring=True, rows=2,
rref=folded_rref())`): strip A of 14 gates and strip B of 12, 22.94 um x 19.26 um (441.82 um2).
On the working tree of issue 10 on commit `e7f8a8f` it passed drc, lvs ("8 devices and 5 ports
match"), pex (35.78 fF and 158 resistors of wiring), lef, `check rings`, `check cuts` and
`check pcells` (`signoff run signoff/cotmatch.toml --only drc,lvs,pex,lef,rebuilt -v -j 3 --out
build/signoff/fold_lib`), and `signoff sim signoff/cotmatch.toml mirror_folded -j 3 --out
build/signoff/mirror_folded_sim` gave the ramp currents of the last column above, equal to the
one-strip 20:1 cell's to the digits printed. No cell and no bench uses it now, so it left the
list (`cotmatchgen/catalog.py` and the `[library]` of `signoff/cotmatch.toml`);
`tests/test_pair_mirror.py` still draws it in memory.

### Not run

- `signoff run` whole (spec rows, faults, lock), `make test` and `.ci/run`: not run for this
  note; the spec rows of the folded mirror ran through `signoff sim` only.
- The folded mirror under `caparray9` with wiring: not run. The placement DRC of the floorplan
  (*floorplan: cotmatch8 from measured parts, against the area row*, Results) has it under the
  array without wiring.
- Mismatch samples, gradients and transients: not run, as for the one-strip cell.
