# caparray: the input capacitors of the floating gate, read from the extracted layout

Design notes of the capacitor array `caparray9` (the detector's nine inputs C0 to C8 on GF, with
a ring of 16 dummy units), its own measurement `cotmatchgen/benches/capread.py` and its bench
`benches/caparray.sp`. Issue 3, item 5, asks for the capacitance of each weight and of the
dummies at the tt, ss and ff cap corners, and the spread of the nine units, with the run named.
The primitive is `CapArray` (`cotmatchgen/primitives/caparray.py`); its docstring holds the
unit arithmetic repeated below.

## Specification

No row of the locked specification (`signoff/cotmatch.limits.toml`) judges the array alone. The
rows that depend on it are `fg_step` and `fg_step_mc` (a floating-gate step within 15 % of
C/C_TOT x VDD), judged on the detector, which is not built. The figures here:

| figure | unit | source | what it is |
|---|---|---|---|
| MIM of a weight | fF | reader | the cap_cmim devices between the weight's port and GF, by the kit's formula |
| wiring to GF | fF | reader | the extracted `Cw` elements between a piece of the port's net and a piece of GF |
| `c0_ff` .. `c8_ff` | fF | bench | charge into GF held at 0 V, for a VDD step on one input alone, over VDD |
| `cdum_ff` | fF | bench | the same for DUM, the 16 ring dummies |
| `cunit_mean_ff` | fF | bench | mean of `c0_ff` .. `c8_ff` |
| `cunit_spread_pct` | % | bench and reader | 100 x (max - min) / mean over C0 to C8 |

Proposed own rows, for `signoff/cotmatch.toml` (not in it; run in a copy of the project, see
Results): `caparray_spread`, `caparray.cunit_spread_pct` at most 0.5 % at every corner, and the
stretch row `caparray_spread_mc`, the same figure at most 2 % on 40 mismatch samples. 0.5 % is
three times the largest systematic spread measured below (0.181 %, ff); 2 % is 1/7.5 of the
`fg_step` limit of 15 %.

## Circuit

    GF --||-- C0    GF --||-- C1   ...   GF --||-- C8     GF --||-- DUM (16 units)

Ports, in the schematic's order: `GF C0 C1 C2 C3 C4 C5 C6 C7 C8 DUM`. Each weight is one unit
cap_cmim, w = l = 3.215 um; the top plate (PLUS, the MIM layer) is GF. The 16 ring dummies share
the bottom-plate net DUM. Schematic: `build/spice/caparray9.spice`, written by
`python3 -m cotmatchgen build` from `cotmatchgen/catalog.py`.

Unit size (CapArray docstring; SG13G2 Process Specification, Section 2.12). The kit's cap_cmim
is C = C_A x w x l + C_P x 2 (w + l), C_A = 1.5 fF/um2, C_P = 0.04 fF/um (the kit's `cmim_core`
model: `CJ = cap_carea`, `CJSW = 40E-18`). For a square of side a and 16 fF:
1.5 a^2 + 0.16 a - 16 = 0, a = 3.2131 um; on the 5 nm grid a = 3.215 um:
1.5 x 10.336225 + 0.16 x 3.215 = 15.5043 + 0.5144 = 16.0187 fF at typical (+0.12 % over 16 fF).

Corners. The kit's `cornerCAP.lib` scales `cap_carea` only: x0.9 in `cap_bcs`, x1.1 in
`cap_wcs`. `CJSW` is 40 aF/um in every corner. The unit is therefore 14.4683 fF at bcs and
17.5692 fF at wcs, not 0.9 and 1.1 times 16.0187 fF (14.4169 fF and 17.6206 fF) as the CapArray
docstring said before this note was written (+0.36 % and -0.29 %); the docstring now gives the
area-only scaling. The model's TC1 = 3.6e-6 /K and
TC2 = 2e-9 /K2 (TNOM 27 C) move the MIM part by -0.023 % at -40 C and +0.022 % at 85 C.

## Layout

Drawn by `CapArray.draw` (klayout.db): a 5 x 5 grid of sites at 4.655 um pitch in x and y, the
3 x 3 core in the middle and the dummy ring around it; LEF size 23.035 um x 24.435 um
(562.9 um2; the extra 1.4 um in y is the Metal4 port drop below the array).

Shared plate (CapArray docstring). The top plates of all 25 units are one TopMetal1 sheet: GF.
Each core unit has its own Metal5 bottom plate, 0.6 um around its MIM (MIM.c), so the bottom
plates face the substrate and their substrate capacitance loads the input drivers, not GF. The
ring units' bottom plates are one Metal5 ring, DUM. Pitch: 3.215 + 2 x 0.6 + 0.24 (M5.e) =
4.655 um, against 3.215 + 0.6 (MIM.b) = 3.815 um for one shared Metal5 bottom plate, which would
put GF next to the substrate and leave each top plate to escape on TopMetal1.

What adds to GF in the extracted netlist (Magic, `rc`; figures from the reader, as extracted,
the same at every corner):

| GF to | wiring (fF) | note |
|---|---|---|
| each input C0 to C8 | 0.4832 to 0.5103 | the Metal5 plate's 0.6 um border and the input's Metal4 line under the sheet |
| DUM | 6.3786 | the Metal5 ring under the sheet, outside the MIM |
| substrate | 3.1397 | the TopMetal1 sheet; the docstring's "no other wire" is not what Magic reports |
| all | 13.9587 | (the pex item gives 57.74 fF of wiring for the whole cell, all nets) |

The wiring to GF grows with the length of the input's Metal4 line under the array: the bottom
row (C1, C5, C7) 0.4832 to 0.4843 fF, the middle row (C0, C3, C4) 0.4870 to 0.4879 fF, the top
row (C2, C6, C8) 0.5060 to 0.5103 fF. That is the whole systematic spread of the nine units.

Not on GF, but loading the input drivers: the Metal4 lines of one column run side by side at
0.6 um pitch, and couple C0-C2, C3-C6 and C4-C8 by 2.8372 fF each, and C0-C1, C3-C7 and C4-C5 by
2.1839 fF each. Each input's wiring to all nets together is 6.34 fF (C7) to 7.88 fF (C4); to the
substrate 0.26 fF to 0.79 fF.

Placement (`CapArray(...).centroid_offsets()`, core site pitch 4.655 um). Every weight is one
unit, so none is symmetric about the centre. C0 takes the centre site.

| weight | site (col, row) | centroid offset (x, y), um | largest error at a 1 %/mm gradient |
|---|---|---|---|
| C0 | (1, 1) | (0, 0) | 0 % |
| C1, C2 | (1, 0), (1, 2) | (0, -4.655), (0, +4.655) | 0.0047 % |
| C3, C4 | (2, 1), (0, 1) | (+4.655, 0), (-4.655, 0) | 0.0047 % |
| C5, C6 | (0, 0), (2, 2) | (-4.655, -4.655), (+4.655, +4.655) | 0.0066 % |
| C7, C8 | (2, 0), (0, 2) | (+4.655, -4.655), (-4.655, +4.655) | 0.0066 % |

A linear gradient g (relative change per um) moves a weight by g times its offset along the
gradient; the column is the largest over the gradient's direction, g x |offset|, for
g = 1 %/mm = 1e-5 /um. Two opposite corner units differ by at most 0.0132 % at that gradient.
The dummy ring is point-symmetric about the centre.

## Measurements

Two ways, on the same extracted netlist.

**Reader** (`cotmatchgen/benches/capread.py`). It reads the netlist that
`signoff extract signoff/cotmatch.toml caparray9` writes (`build/extracted/caparray9.spice`; the
pex check's `build/signoff/cotmatch/netlists/caparray9.spice` is the same file, byte for byte,
in this run). Per port: the MIM capacitance to GF from the `cap_cmim` lines, with `cap_carea`
of the cap corner read from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib`, and
the `Cw` elements to GF; for GF, its `Cw` elements to each other net. It takes the wiring as
extracted at every corner, as signoff's simulation does (its netlists keep Magic's plain
capacitors, which the kit's `cap_cpara` does not reach); `--scale-wiring` applies `cap_cpara`
instead. It ignores temperature. It refuses, with an error naming the line: a line it does not
read, a device other than cap_cmim, a cap_cmim without w or l or with a side under 1.14 um or
over 8 pF, a resistor between two nets, a cap_cmim not on GF, no GF net, a missing file or kit
file. Tests: `tests/test_capread.py`, on the own case `tests/cases/caparray_small.spice`.

    python3 -m cotmatchgen.benches.capread build/extracted/caparray9.spice --corner tt

**Bench** (`benches/caparray.sp`). It instances `Xdut GF C0 ... C8 DUM caparray9`; GF is held
at 0 V by a 0 V source. Each input has its own source at 0 V; C0 rises by VDD = {vdd} at 5 ns
(1 ns edge), C1 at 15 ns, and so on to C8 at 85 ns and DUM at 95 ns; each stays high. The
charge through the GF source over each step's 10 ns window, divided by the step, is that
input's capacitance to GF (MIM and wiring): coupling to the other inputs and to the substrate
ends in their sources. Transient to 105 ns, largest step 10 ps, one ngspice thread,
`reltol=1e-6 chgtol=1e-18` (with the default `chgtol` the 263 fF dummy step read 0.005 % low).

## Results

Run: commit `d80cda7` (`git rev-parse --short HEAD` in the project), with the five files of this
note (`cotmatchgen/benches/capread.py`, `benches/caparray.sp`, `tests/test_capread.py`,
`tests/cases/*`, this file) not committed, in a scratch copy of the project whose
`signoff/cotmatch.toml` held the `[[bench]]` and the two `[[spec]]` rows proposed in the
specification above. signoff 1.6c, ngspice-45, 3.3 V. Commands, from the copy's root:

    python3 -m cotmatchgen build build
    signoff extract signoff/cotmatch.toml caparray9 caparray4
    signoff run signoff/cotmatch.toml --only pex
    python3 -m cotmatchgen.benches.capread build/extracted/caparray9.spice --corner CAP
    signoff sim -j 1 --out build/signoff/caparray_sim_CORNER signoff/cotmatch.toml caparray --corner CORNER
    signoff sim -j 2 --out build/signoff/caparray_sim_mc signoff/cotmatch.toml caparray --corner tt --samples 40
    signoff run signoff/cotmatch.toml --only spec -j 2 -v

for CAP in tt, ss, ff (the reader's typ, wcs, bcs) and CORNER in tt, tt_m40, tt_85, ss_m40,
ss_85, ff_m40, ff_85. Each bench run's deck and log: `build/signoff/caparray_sim_CORNER/spec/
caparray/CORNER/run.sp` and `run.log`; no log holds an error. The figures below are from the
logs (ngspice prints 11 digits), rounded to 0.1 aF.

### tt (cap_typ: cap_carea 1.5 fF/um2)

| weight | MIM (fF), reader | wiring to GF (fF), reader | total (fF), reader | bench tt, 27 C (fF) | bench tt_m40, -40 C (fF) | bench tt_85, 85 C (fF) |
|---|---|---|---|---|---|---|
| C0 | 16.0187 | 0.4879 | 16.5067 | 16.5067 | 16.5029 | 16.5101 |
| C1 | 16.0187 | 0.4843 | 16.5030 | 16.5030 | 16.4993 | 16.5065 |
| C2 | 16.0187 | 0.5103 | 16.5290 | 16.5290 | 16.5253 | 16.5324 |
| C3 | 16.0187 | 0.4879 | 16.5067 | 16.5067 | 16.5029 | 16.5101 |
| C4 | 16.0187 | 0.4870 | 16.5057 | 16.5057 | 16.5020 | 16.5092 |
| C5 | 16.0187 | 0.4832 | 16.5019 | 16.5019 | 16.4982 | 16.5053 |
| C6 | 16.0187 | 0.5060 | 16.5247 | 16.5247 | 16.5210 | 16.5282 |
| C7 | 16.0187 | 0.4843 | 16.5030 | 16.5030 | 16.4993 | 16.5065 |
| C8 | 16.0187 | 0.5095 | 16.5283 | 16.5283 | 16.5245 | 16.5317 |
| dummies (DUM, 16 units) | 256.2998 | 6.3786 | 262.6784 | 262.6785 | 262.6190 | 262.7336 |
| mean of C0 to C8 | 16.0187 | 0.4934 | 16.5121 | 16.5121 | 16.5084 | 16.5156 |
| spread of C0 to C8 (%) | 0.0000 | - | 0.1641 | 0.1641 | 0.1642 | 0.1641 |

### ss (cap_wcs: cap_carea 1.65 fF/um2)

| weight | MIM (fF), reader | wiring to GF (fF), reader | total (fF), reader | bench ss_m40, -40 C (fF) | bench ss_85, 85 C (fF) |
|---|---|---|---|---|---|
| C0 | 17.5692 | 0.4879 | 18.0571 | 18.0530 | 18.0609 |
| C1 | 17.5692 | 0.4843 | 18.0535 | 18.0494 | 18.0573 |
| C2 | 17.5692 | 0.5103 | 18.0794 | 18.0753 | 18.0832 |
| C3 | 17.5692 | 0.4879 | 18.0571 | 18.0530 | 18.0609 |
| C4 | 17.5692 | 0.4870 | 18.0562 | 18.0521 | 18.0600 |
| C5 | 17.5692 | 0.4832 | 18.0523 | 18.0482 | 18.0561 |
| C6 | 17.5692 | 0.5060 | 18.0752 | 18.0711 | 18.0789 |
| C7 | 17.5692 | 0.4843 | 18.0535 | 18.0494 | 18.0573 |
| C8 | 17.5692 | 0.5095 | 18.0787 | 18.0746 | 18.0825 |
| dummies (DUM, 16 units) | 281.1067 | 6.3786 | 287.4853 | 287.4200 | 287.5459 |
| mean of C0 to C8 | 17.5692 | 0.4934 | 18.0625 | 18.0585 | 18.0663 |
| spread of C0 to C8 (%) | 0.0000 | - | 0.1500 | 0.1501 | 0.1500 |

### ff (cap_bcs: cap_carea 1.35 fF/um2)

| weight | MIM (fF), reader | wiring to GF (fF), reader | total (fF), reader | bench ff_m40, -40 C (fF) | bench ff_85, 85 C (fF) |
|---|---|---|---|---|---|
| C0 | 14.4683 | 0.4879 | 14.9562 | 14.9529 | 14.9594 |
| C1 | 14.4683 | 0.4843 | 14.9526 | 14.9492 | 14.9557 |
| C2 | 14.4683 | 0.5103 | 14.9786 | 14.9752 | 14.9817 |
| C3 | 14.4683 | 0.4879 | 14.9562 | 14.9529 | 14.9594 |
| C4 | 14.4683 | 0.4870 | 14.9553 | 14.9520 | 14.9584 |
| C5 | 14.4683 | 0.4832 | 14.9515 | 14.9481 | 14.9546 |
| C6 | 14.4683 | 0.5060 | 14.9743 | 14.9709 | 14.9774 |
| C7 | 14.4683 | 0.4843 | 14.9526 | 14.9492 | 14.9557 |
| C8 | 14.4683 | 0.5095 | 14.9778 | 14.9745 | 14.9809 |
| dummies (DUM, 16 units) | 231.4929 | 6.3786 | 237.8715 | 237.8177 | 237.9214 |
| mean of C0 to C8 | 14.4683 | 0.4934 | 14.9617 | 14.9583 | 14.9648 |
| spread of C0 to C8 (%) | 0.0000 | - | 0.1811 | 0.1812 | 0.1811 |

### Reader against bench, and against the hand calculation

| corner | C0, bench / reader - 1 | largest of C0 to C8 | DUM |
|---|---|---|---|
| tt, 27 C | 0.00000 % | 0.00001 % | 0.00003 % |
| tt, -40 C | -0.02254 % | -0.02255 % | -0.02262 % |
| tt, 85 C | +0.02091 % | +0.02093 % | +0.02103 % |
| ss, -40 C | -0.02259 % | -0.02261 % | -0.02272 % |
| ss, 85 C | +0.02098 % | +0.02099 % | +0.02108 % |
| ff, -40 C | -0.02247 % | -0.02248 % | -0.02260 % |
| ff, 85 C | +0.02085 % | +0.02085 % | +0.02098 % |

At tt the two ways agree on C0 to 0.00000 % (16.5067 fF both; the asked bound is 2 %). At -40 C
and 85 C the difference is the model's temperature coefficient, which the reader leaves out:
-0.0232 % and +0.0216 % on the MIM part, which is 97 % of a weight. The MIM part of a unit at
typical, 16.0187 fF (reader; the bench's 16.5067 fF less 0.4879 fF of wiring gives 16.0188 fF),
is 0.008 % under the docstring's 16.02 fF (the asked bound is 1 %).

### Mismatch (tt, 40 samples)

`signoff sim ... --corner tt --samples 40` ran the deck with the kit's `cap_typ_mismatch`
(seeds 1 to 40, one a sample). The kit's model gives each cap_cmim a relative sigma of
1 % / sqrt(w l / 1 um2) = 0.311 % for the 3.215 um unit, 0.302 % of a weight's total.

| figure | over 40 samples |
|---|---|
| sigma of `c0_ff` .. `c8_ff`, each over the samples | 0.0429 fF to 0.0516 fF (0.260 % to 0.313 %); mean 0.0472 fF (0.286 %) |
| sigma of `cdum_ff` | 0.192 fF (0.073 %) |
| `cunit_spread_pct` | 0.387 % to 1.685 % (sample 22); mean 0.877 %, sigma 0.260 % |

The random spread is 5.3 times the systematic 0.164 % (mean against tt nominal).

### The proposed rows

`signoff run signoff/cotmatch.toml --only spec -j 2 -v` in the copy: `caparray_spread` passed,
0.1811904 % at ff_m40 worst, 7 values from 0.15 % to 0.18119 %; the stretch row
`caparray_spread_mc` met, 1.685259 % at tt sample 22, 40 values from 0.38709 % to 1.6853 %. The
verdict was `SIGNOFF PARTIAL` (`--only`), with the rows of the detector open as listed in
`signoff/pending`.

### caparray4 (reader only)

At typical: A 16.5019 fF, B 16.5166 fF, C 16.5031 fF, D 16.5183 fF (MIM 16.0187 fF each,
wiring to GF 0.4832 fF to 0.4995 fF); DUM (12 units) 196.9316 fF; spread 0.0990 %; GF wiring to
the substrate 2.4122 fF. Centroid offsets (+-2.3275 um, +-2.3275 um) for all four: 0.0033 % at
1 %/mm each.

## What the level above must know

- **DUM on GF is not free.** The CapArray docstring and `docs/review.md` (finding 1) said, before
  this note, that DUM on GF adds nothing to GF; both now name VSS as DUM's rail. In the extracted netlist the DUM ring also couples to the
  inputs and to the substrate: 0.1864 fF (C0), 1.0888 fF to 1.1906 fF (C1 to C4), 2.0917 fF to
  2.1954 fF (C5 to C8), and 4.9536 fF to the substrate. With DUM on GF these join the weights:
  C0 16.693 fF to C6 18.720 fF at typical, a spread of 11.27 % (computed from the extracted
  `Cw` elements; not simulated).
- **DUM on VSS makes C_P 262.68 fF** at typical (16 units, 256.30 fF, and 6.38 fF of wiring),
  237.87 fF at bcs and 287.49 fF at wcs. GF then carries 414.4 fF at typical (nine weights of
  148.6 fF, the dummies and 3.14 fF to the substrate), against 288 fF in the `cnci` bench
  (*cotmatchgen — architecture*, Section 2: nine 16 fF inputs and C_P = 144 fF). One input
  moves GF by 3.3 V x 16.51 / 414.4 = 0.131 V, against 0.183 V at 288 fF. The ring's units are
  C_P whether wanted or not, since their top plates are the GF sheet.
- The wiring of 0.48 fF to 0.51 fF per input (2.9 % to 3.1 % of a weight) is part of each
  weight, so C/C_TOT for `fg_step` is to be taken from the totals above, not from 16.02 fF.

## Bench CPU

One run of the deck at tt: 0.43 s to 0.55 s of CPU (user + system), mean 0.47 s, over 10 runs
one after another of `ngspice -b run.sp` on the deck signoff wrote, signoff's start-up file,
one thread, under `/usr/bin/time`, on an 8-core AMD EPYC host (`taskset` to one core). A whole
`signoff sim` call took 1.8 s to 2.7 s wall. With both proposed rows, CI would run the deck 7
times (corners) and 40 times (samples): 47 x 0.55 s = 26 s of CPU. `docs/budget.md` does not
hold this entry yet.

## Not run

- The `[[bench]]` and `[[spec]]` entries are not in `signoff/cotmatch.toml`; every run above is
  in a copy of the project.
- drc, lvs and lef of the arrays: not run for this note (issue 3 lists them clean).
- The bench on `caparray4`: not run (the reader only).
- Mismatch samples at ss and ff: not run (signoff draws samples at the typical corner).
- A bench with DUM tied to GF or to VSS inside a detector, and any driver other than an ideal
  source: not run; the DUM-on-GF spread above is arithmetic on the extracted elements.
- Extraction with `parasitics = "c"` and any extraction other than Magic's: not run.
- Wiring scaled by the kit's `cap_cpara` (x0.9 at bcs, x1.1 at wcs): not simulated; the reader's
  `--scale-wiring` gives it (at wcs each weight gains 0.049 fF, the wiring to GF 0.4934 fF x 1.1).
- The schematic netlist (`--schematic`), other supplies than 3.3 V: not run.
- The whole `signoff run` and `make test`: not run; pytest of the copy ran (220 passed).
