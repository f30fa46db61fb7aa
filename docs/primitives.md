# primitives: the typed layout primitives of cotmatchgen

Design notes of the seven primitives in `cotmatchgen/primitives/` and of the listed cells that
`cotmatchgen/catalog.py` builds from them. Issue 4, item 7, asks for this list: every primitive,
its parameters and bounds, its area, and the figures of the runs with the run named. Every
device is a 3.3 V device of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos), or the kit's cap_cmim or
rppd.

## Specification

No row of the locked specification (`signoff/cotmatch.limits.toml`) judges a primitive alone.
Each listed cell must be clean in signoff's drc, lvs, pex and lef, and its committed views must
equal the rebuilt ones (issue 4, item 7).

| primitive | file | what it draws | listed cells |
|---|---|---|---|
| `HvMos` | `mos.py` | one sg13_hv_nmos or sg13_hv_pmos, w, l, fingers | 4 |
| `MosSwitch` | `switch.py` | an NMOS, PMOS or transmission-gate switch, optional half-size dummy | 4 |
| `GuardRing` | `ring.py` | a p+ substrate ring or an n+ n-well ring | none of its own; in 16 of the 18 listed cells |
| `CapArray` | `caparray.py` | unit cap_cmim capacitors in common centroid with a dummy ring | 2 |
| `Rppd` | `rppd.py` | the kit's rppd, straight, bent once or folded (bends >= 2, issue 10) | 2 |
| `MatchedPair` | `pair.py` | two MOS devices interdigitated in one strip, a dummy at each end | 3 |
| `CurrentMirror` | `mirror.py` | the PMOS N:1 mirror, optionally with its rppd reference | 2 |

The eighteenth listed cell, `cnci`, is a cell (`cotmatchgen/cells/cnci.py`) built of four
`HvMos`, one `MosSwitch` and two `GuardRing`; its notes are `docs/cnci.md`.

### Where the figures come from

- **Signoff run.** The last whole run: commit `6bd62fd` (`git rev-parse --short HEAD` in the
  project at the time of the run), `signoff run signoff/cotmatch.toml`, signoff 1.6c. Its report
  was `build/signoff/cotmatch/report.json`; the sha256 of every input that it lists equals that
  of the file at `6bd62fd`. Verdict `SIGNOFF OPEN`: lock, drc, lvs, pex, lef, rebuilt and faults
  pass; spec is open (the detector's rows wait for the detector, `signoff/pending`). Every
  area, wiring and check figure below is from that report.
- **Later runs.** Commit `2007f2c` adds the mirror bench and its two rows to
  `signoff/cotmatch.toml`; it changes no file under `cotmatchgen/`, `views/` or `benches/`. A
  `signoff run signoff/cotmatch.toml --only spec` on that tree has since written
  `build/signoff/cotmatch/report.json` again (verdict `SIGNOFF PARTIAL`; not run: lock, drc,
  lvs, pex, lef, rebuilt, goals, faults). The whole run has not been repeated at `2007f2c`.
- **Area** (`CELL.area_um2`): the cell's bounding box, guard rings included, equal to the
  product of the LEF SIZE.
- **Wiring** (`CELL.wiring_fF`): the sum of the extracted wiring capacitance of the cell, all
  nets together (Magic, `parasitics = "rc"`), as extracted. No corner applies to it.
- **Project checks.** `python3 -m cotmatchgen check pcells` and
  `python3 -m cotmatchgen check rings` ran once each at `6bd62fd` for this note, on the GDS in
  `build/gds/` that the signoff run read (same sha256). `make test` as a whole, pytest and
  `.ci/run` were not run for this note.

Every length in a parameter is in um and must lie on the 5 nm grid (`tech.GRID`); every
primitive refuses any kit but `ihp-sg13g2` (`tech.check_kit`). A value outside a bound raises
`ValueError` naming the parameter and the bound.

## HvMos

One sg13_hv_nmos or sg13_hv_pmos device of w, l and fingers, with the S/D lengths, gate end
cap and implant, well and thick-oxide enclosures of the kit's nmosHV and pmosHV PCells.
With `ring=True` it stands in its own guard ring, whose net is the body B.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `kind` | - | `"n"` or `"p"` | | sg13_hv_nmos, sg13_hv_pmos |
| `l` | um | NMOS 0.6, PMOS 0.5 | 10.0 | lower: the kit rates VGS to 3.3 V only from these lengths (SG13G2 Process Specification, Sections 2.4 and 2.5; *cotmatchgen — design review of the plan*, finding 1). The layout rules alone allow 0.45 um and 0.40 um (Gat.a3, Gat.a4; SG13G2 layout rules, Section 5.8). Upper: `tech.L_MAX_UM`; the code names no rule |
| `w` (total) | um | 0.30 x `fingers` | 10.0 x `fingers` | lower: one row of contacts fits a finger, Cnt.a 0.16 um + 2 x Cnt.c 0.07 um (SG13G2 layout rules, Section 5.14). Upper: `tech.W_FINGER_MAX_UM`; the code names no rule. w / `fingers` must lie on the 5 nm grid |
| `fingers` | 1 | 1 | 32 | `tech.FINGERS_MAX`; the code names no rule |
| `ring` | - | | | `True`: own ring, body = ring net |

Ports: `D G S B`. Listed cells (all with `ring=True`):

| cell | parameters | area (um2) | wiring (fF) | LEF size (um) |
|---|---|---|---|---|
| `hvnmos_w1_l0p6_f1_ring` | n, w 1.0, l 0.6, 1 finger | 13.806 | 0.555 | 3.54 x 3.90 |
| `hvpmos_w2_l0p5_f1_ring` | p, w 2.0, l 0.5, 1 finger | 26.505 | 1.180 | 4.50 x 5.89 |
| `hvnmos_w2_l0p6_f2_ring` | n, w 2.0, l 0.6, 2 fingers | 18.984 | 1.287 | 4.52 x 4.20 |
| `hvpmos_w3_l0p5_f3_ring` | p, w 3.0, l 0.5, 3 fingers | 31.112 | 2.295 | 6.26 x 4.97 |

Runs: no bench measures an `HvMos` cell on its own. Four `HvMos` (MPCKb, MPneu, MNneu, MNCK)
are part of `cnci`; see the CNCI bench under `MosSwitch`.

## MosSwitch

An NMOS, PMOS or transmission-gate switch between A and B, with an optional dummy of half the
width on the A side whose source and drain are both A and whose gate is the complement of its
switch's gate. NMOS gate EN, PMOS gate ENB; bodies VSS and VDD.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `kind` | - | `"n"`, `"p"` or `"tg"` | | |
| `w` (each switch device) | um | 0.30; with `dummy` 0.60 | 10.0 | `HvMos` of one finger; with `dummy`, the half-width dummy must meet the 0.30 um finger bound, and w / 2 must lie on the 5 nm grid |
| `l` | um | NMOS 0.6, PMOS 0.5, `tg` 0.6 | 10.0 | `HvMos` of each kind in the switch; a transmission gate shares one l, so the NMOS bound applies |
| `dummy` | - | | | half-size dummy per polarity |
| `ring` | - | | | `True`: each polarity group in its own ring; a `tg` has its two rings always |

Ports: `A B`, then `EN` (NMOS or TG, or any dummy), `ENB` (PMOS or TG, or any dummy), `VDD`
(PMOS or TG), `VSS` (NMOS or TG). A transmission gate joins A and B of its two groups on Metal2.

| cell | parameters | area (um2) | wiring (fF) | LEF size (um) |
|---|---|---|---|---|
| `swn_w0p5_l0p6_ring` | n, w 0.5, l 0.6 | 12.036 | 0.437 | 3.54 x 3.40 |
| `swn_w1_l0p6_dummy_ring` | n, w 1.0, l 0.6, dummy | 22.592 | 1.101 | 5.62 x 4.02 |
| `swp_w1_l0p5_dummy_ring` | p, w 1.0, l 0.5, dummy | 31.687 | 1.489 | 6.48 x 4.89 |
| `swtg_w1_l0p6_dummy` | tg, w 1.0, l 0.6, dummy (two rings) | 92.382 | 6.349 | 13.35 x 6.92 |

Runs. The CNCI bench (`benches/cnci.sp`) runs on the extracted `cnci`, whose SW1 is
`MosSwitch("n", 0.5, 0.6)`. Its figures are in `docs/cnci.md`, "Results": commit `8d979c8`,
signoff 1.6c, ngspice-45, extracted (Magic, `rc`), 3.3 V, the seven locked corners; V_INV
1.443 V (ss, -40 C) to 1.557 V (ff, 85 C); held GF shift after the SW1 and clock edges -3.46 mV
(ss, 85 C) to -8.64 mV (ff, -40 C). The signoff run at `6bd62fd` ran the same bench through the
row `cnci_vinv_check`: pass, -0.017 mV at ff_m40 worst, 7 values from -0.017 mV to -0.008 mV
(limit +-10 mV). No bench measures a listed switch cell on its own.

## GuardRing

A closed p+ substrate ring (`"sub"`, pSD over its Activ) or an n+ ring in an n-well that fills
the ring and its inside (`"nwell"`). Its Activ is 0.36 um wide (`RING_W`), contacted every
0.5 um (`RING_CONT_PITCH`), with Metal1 over the whole ring.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `kind` | - | `"sub"` or `"nwell"` | | |
| `inner_w`, `inner_h` (clear inside) | um | 1.0 | 500.0 | the code names no rule. The ring check (below) fails a hole whose shorter side exceeds 40 um |
| `net` | - | | | default VSS (`sub`), VDD (`nwell`) |
| `tgo` | - | | | `True` (default): ThickGateOx over the ring and its inside, 0.27 um (TGO.a) beyond the outer Activ for `sub`, 0.62 um for `nwell`; `False` for the rppd's ring |

Drawing choices of the project (`tech.py`, not kit rules): the ring width, the contact pitch,
and the 0.5 um (`RING_CLEAR`) that `GuardRing.around()` leaves between the ring's inner edge and
the drawn box of the devices it holds. Kit rules the ring is drawn to: pSD enclosure of the
`sub` ring's Activ 0.03 um (pSD.c1, SG13G2 layout rules, Section 5.10); NWell enclosure of the
`nwell` ring's Activ 0.62 um (NW.e1, Section 5.1).

Ports: one, the ring's net. Listed cells: none of its own. It is drawn in every listed cell
except `caparray9` and `caparray4`; its area is part of theirs.

## CapArray

Unit cap_cmim capacitors in common centroid, with a ring of dummy units. The top plates of all
units are one TopMetal1 sheet, GF; each core unit has its own Metal5 bottom plate and its own
Metal4 line to a port below the array.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `weights` | (name, units) | one weight; units >= 1 | units <= 400; at most one weight of more than one unit | names: identifiers, not GF or DUM, no repeats. 400: the code names no rule. One weight of several units: its plates join on one Metal4 bar below the array |
| `w`, `l` (unit MIM) | um | 1.95 | 75.0 | lower: one 0.42 um Vmim cut 0.765 um from each MIM edge, as the kit's cmim PCell draws it (above MIM.a, 1.14 um; SG13G2 layout rules, Section 6.11). Upper: the code names no rule; 75 um x 75 um is the kit's MIM.g, at most 5625 um2 of MIM per device (the extra-rules table of the kit's KLayout DRC documentation). Default 3.215 um |
| `cols` | 1 | 0 (the smallest near-square core) | 40 | the core must be full: columns x rows = units. Rows x 0.6 um (Metal4 line pitch) must fit under one column, w + 2 x 0.6 um (MIM.c): at most 7 rows at w = 3.215 um |
| `ring` | - | | | `True` (default): a ring of dummy units, bottom plates on DUM |

Unit value (docstring; SG13G2 Process Specification, Section 2.12): 16.018 fF at typical for
3.215 um x 3.215 um; 14.468 fF and 17.569 fF at the kit's bcs and wcs cap corners. Pitch
4.655 um (3.215 um + 2 x 0.6 um MIM.c + 0.24 um M5.e).

Ports: `GF` (TopMetal1), one per weight (Metal4), `DUM` (Metal5, with `ring`).

| cell | parameters | area (um2) | wiring (fF) | LEF size (um) |
|---|---|---|---|---|
| `caparray9` | C0 to C8, one unit each, 3 x 3 core, 16 ring dummies | 562.860 | 57.745 | 23.035 x 24.435 |
| `caparray4` | A to D, one unit each, 2 x 2 core, 12 ring dummies | 363.556 | 29.819 | 18.380 x 19.780 |

Runs. The cap array bench (`benches/caparray.sp`) and the reader
(`cotmatchgen/benches/capread.py`): `docs/caparray.md`, "Results", run at commit `d80cda7` in a
copy of the project, signoff 1.6c, ngspice-45, extracted (Magic, `rc`), 3.3 V. There, each
weight of `caparray9` is 16.5019 fF to 16.5290 fF at tt, 27 C (MIM and wiring to GF), and the
spread of C0 to C8 is 0.164 % (tt) to 0.181 % (ff). The signoff run at `6bd62fd` ran the bench
through the rows `caparray_spread`, pass, 0.1811904 % at ff_m40 worst (limit 0.5 %, 7 values
from 0.15 % to 0.18119 %), and `caparray_spread_mc` (stretch), met, 1.685259 % at tt,
sample 22 (limit 2 %, 40 samples). The bench on `caparray4`: not run (the reader only,
`docs/caparray.md`).

## Rppd

The kit's p+ poly resistor rppd, straight (`bends = 0`), bent once (`bends = 1`) or folded
(`bends >= 2`, issue 10), with the geometry of the kit's SG13_dev rppd PCell: PolyRes and HeatRes body, GatPoly heads with one
contact each, SalBlock, pSD and EXTBlock. With `ring=True` it stands in a p+ substrate ring
without thick oxide, whose net VSS is the body.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `w` | um | 0.5 | 10.0 | lower: the code names no rule; it equals the kit's Rppd.a, GatPoly width at least 0.50 um (the extra-rules table of the kit's KLayout DRC documentation). Upper: the code names no rule |
| `l` (each segment) | um | 0.5 | 200.0 | the code names no rule |
| `bends` | 1 | 0 | 49 | upper: the code names no rule (50 stripes, 33.8 um of body at w = 0.5 um, inside one ring) |
| `l` with `bends >= 2` | um | the PCell's cut rs plus w (0.97 um at w = 0.5 um, b = 2) | | each inner stripe, l - rs, at least w long |
| `ring` | - | | | `True`: p+ substrate ring, `tgo=False` |

Value (`Rppd.ohms`, the kit's formula): R = rsh x leff / weff + 2 x 35e-6 ohm m / w, with
weff = w + 0.006 um, leff = (b + 1) l + (2 / 1.85 x weff + 0.18 um) b, and rsh 260 ohm/sq at
typical, 234 ohm/sq at bcs and 286 ohm/sq at wcs (the kit's `cornerRES.lib`), at 27 C.

Ports: `PLUS MINUS BN`, the kit's subcircuit terminals 1, 2 and bn; `BN` is `VSS` with `ring`.

Folded form (`bends >= 2`), drawn as the PCell's code draws it (the kit's SG13_dev rppd PCell,
Python code, its branch for ps = 0.18 um, below Sal.c + Sal.d = 0.4 um, and more than two
stripes): the heads are pushed cp = w + 0.2 um into the body; each of the n = b + 1 stripes is
cut by rs = 2 cp / n, rounded down to the 5 nm grid, plus 5 nm; the first stripe starts at its
head (y = 0), the inner stripes at cp, and the last runs cp + lcor further at its free end,
lcor = n rs - 2 cp, so that the stripes add up to n l. The top bends lie above the stripes, the bottom bends
between y = cp - w and cp, inside the first stripe's reach. An odd b puts both heads on the same
side. SalBlock starts at y = 0 (not 0.2 um beyond the bottom bends), and pSD and EXTBlock are
the PCell's boxes. At w = 0.5 um, b = 2: cp = 0.70 um, rs = 0.47 um, lcor = 0.01 um; at b = 29:
rs = 0.05 um, lcor = 0.10 um. `Rppd.fold()` gives (cp, rs, lcor).

Segments in series joined by metal were not drawn: the folded form extracts as the intended
value. Magic (signoff's lvs and pex) measures the folded body's centre line, (b + 1) l +
b (2 w + 0.18 um), and signoff writes the device back with the drawn l and b: `rppd l=10u w=0.5u
b=2 ps=0.18u` for `rppd_w0p5_l10_b2_ring` (Magic's l = 32.36 um) and `l=6.75u ... b=29` for the
folded mirror's rppd (236.72 um), in the scratch run `signoff run build/scratch_fold/fold.toml
--only drc,lvs,pex,lef` (the folded rppd cells `rppd_w0p5_l10_b2_ring`, `rppd_w0p5_l10_b3_ring`
and `rppd_w0p5_l6p75_b29_ring` alone: drc, lvs, pex and lef pass; areas 56.318, 63.508 and
237.22 um2; the scratch configuration is not committed) and again in `signoff run signoff/cotmatch.toml --only
drc,lvs,pex,lef,rebuilt` (issue 10). The simulated value is therefore the model's, the value of
`Rppd.ohms`.

| cell | parameters | R typ / bcs / wcs (kohm), `Rppd.ohms` | area (um2) | wiring (fF) | LEF size (um) |
|---|---|---|---|---|---|
| `rppd_w0p5_l10_b0_ring` | w 0.5, l 10, 0 bends | 5.278 / 4.765 / 5.792 | 34.840 | 1.875 | 2.68 x 13.00 |
| `rppd_w0p5_l20_b1_ring` | w 0.5, l 20, 1 bend | 21.067 / 18.974 / 23.160 | 77.582 | 4.987 | 3.36 x 23.09 |
| `rppd_w0p5_l10_b2_ring` (issue 10) | w 0.5, l 10, 2 bends | 16.302 / 14.686 / 17.918 | 56.318 | 3.545 | 4.04 x 13.94 |

The typical values equal the value label that the kit's PCell writes for the same parameters
(`rppd r=5278.340`, `rppd r=21066.931`; `check pcells` run at `6bd62fd`; folded, read for
issue 10: `rppd r=16302.162` at l = 10 um, b = 2, `rppd r=21814.073` at b = 3,
`rppd r=115024.948` at l = 6.75 um, b = 29, `rppd r=7841.640` at w = 1 um, l = 5 um, b = 4;
`tests/test_rppd.py`). The issue 10 figures of the new cell are from
`signoff run signoff/cotmatch.toml --only drc,lvs,pex,lef,rebuilt` on the working tree of issue
10 (commit `e7f8a8f`). No bench measures an
`Rppd` cell on its own; the mirror bench measures the one in the mirror (below).

## MatchedPair

Two sg13_hv_nmos or sg13_hv_pmos devices A and B of equal w, l and fingers, interdigitated in
one Activ strip with shared S/D columns, a common source S, and one dummy finger at each end
whose gate is on the body rail. `.spice()` lists the two dummies as devices, each w / f wide,
one finger.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `kind` | - | `"n"` or `"p"` | | |
| `w` (each device) | um | 0.30 x `fingers` | 10.0 x `fingers` | `HvMos` of `fingers` fingers |
| `l` | um | NMOS 0.6, PMOS 0.5 | 10.0 | `HvMos` |
| `fingers` (each device) | 1 | 1 | 15 | the strip of 2 x `fingers` + 2 gates within `HvMos`'s 32 fingers |
| `pattern` | - | `"ABBA"` or `"ABAB"` | | `"ABBA"` needs an even `fingers`; for an even count `"ABAB"` draws the same strip. For an odd count the centroids of A and B differ by one gate pitch / `fingers` |
| `ring` | - | | | `True`: a ring around the strip, the body its net |

Gate order for `fingers` = 2: dummy, A, B, B, A, dummy.

Ports: `DA DB GA GB S` and the body (`VSS` for NMOS, `VDD` for PMOS).

| cell | parameters | area (um2) | wiring (fF) | LEF size (um) |
|---|---|---|---|---|
| `pairn_w2_l0p6_f2_abba_ring` | n, w 2.0, l 0.6, 2 fingers, ABBA | 35.448 | 3.720 | 8.44 x 4.20 |
| `pairp_w2_l0p5_f2_abba_ring` | p, w 2.0, l 0.5, 2 fingers, ABBA | 44.233 | 4.103 | 8.90 x 4.97 |
| `pairn_w1_l0p6_f1_abab_ring` | n, w 1.0, l 0.6, 1 finger, ABAB (centroids 0.98 um apart) | 27.216 | 1.813 | 6.48 x 4.20 |

Runs: no bench measures a pair. Mismatch of a pair: not run.

## CurrentMirror

The PMOS current mirror that sets the detector's ramp current: MREF of N unit fingers,
diode-connected on REF, and MOUT of one unit finger, gate REF, drain OUT; I_OUT = I_REF / N.
With `rref` an rppd from REF to RB sets I_REF. The SW4B switch that turns the reference branch
off between searches belongs to the level above, in series with RB.

| parameter | unit | lower bound | upper bound | source of the bound |
|---|---|---|---|---|
| `kind` | - | `"p"` only | | PMOS mirror |
| `w_unit` (one finger) | um | 0.30 | 10.0 | `HvMos` of one finger |
| `l` | um | 0.5 | 10.0 | `HvMos`, PMOS (rating, SG13G2 Process Specification, Sections 2.4 and 2.5) |
| `ratio` (N) | 1 | 1 (4 with `rows = 2`) | 28 | the strip of N + 4 gates within `HvMos`'s 32 fingers (`RATIO_MAX`); with two rows strip B needs a REF gate under the OUT finger (N // 4 >= 1) |
| `rows` | 1 | 1 | 2 | one strip, or two strips in one ring (issue 10); two rows need `ring=True` and, with `rref`, an odd bends count (both heads on the side of the strips) |
| `dummies` | - | `True` only | | the strip is drawn with its three dummies only |
| `ring` | - | | | `True`: n+ n-well ring on VDD; required with `rref` |
| `rref` | - | `None` or an `Rppd` of the same kit | | with `rref`, `ring` must be `True` |
| `cascode` | - | `False` only | | not drawn |

Sizing (docstring; hand figures): N = 20, `default_rref()` = `Rppd(w=0.5, l=111.4, bends=1)`,
115.00 kohm at typical (103.51 kohm bcs, 126.48 kohm wcs). With |VGS| = 0.88 V (`VGS_EST`):
I_REF = 21.04 uA and I_OUT = 1.052 uA at tt, 3.3 V. The kit's PCell labels the same rppd
`rppd r=114995.785` (`check pcells` at `6bd62fd`).

Layout: one Activ strip of N + 4 = 24 gates, left to right a dummy, 10 REF fingers, the OUT
finger, a dummy beside it, 10 REF fingers, a dummy. The OUT finger lies half a gate pitch from
the centroid of the REF fingers. With `rref` the rppd lies below the strip, turned along x, in
its own p+ substrate ring 1.4 um (Activ to Activ) from the n-well ring.

Two rows (`rows=2`, issue 10): strip A (a dummy, N / 4 REF fingers, the OUT finger, the middle
dummy, N / 4 REF fingers, a dummy) above strip B (a dummy, N / 2 REF fingers, a dummy), one gate
pitch in, in one n-well ring; REF on a Metal2 trunk from strip A's REF line through a Via1 on
strip B's bar down to the rppd, which lies below, mirrored so that its heads face the strips.
For N / 2 even both strips' REF fingers share one centroid in x; the OUT finger is half a gate
pitch left of it and half the strip pitch (1.28 um) above it. For N = 10 (N / 2 odd, the
detector's mirror) strip A's REF centroid lies 0.2 gate pitch right of strip B's and the OUT
finger 1.1 gate pitch left of the common one. `folded_rref()` = `Rppd(w=0.5, l=6.75,
bends=29)`, 115.02 kohm at typical. Notes and bench: `docs/mirror.md`, "The folded mirror".
Ports: `VDD OUT REF`, and `RB VSS` with `rref`.

| cell | parameters | area (um2) | wiring (fF) | LEF size (um) |
|---|---|---|---|---|
| `mirrorp_w1_l1_r20_ring` | w_unit 1.0, l 1.0, 20:1 | 211.622 | 17.405 | 36.74 x 5.76 |
| `mirrorp_w1_l1_r20_rppd_w0p5_l111p4_b1_ring` | the same with `default_rref()` | 1135.840 | 44.687 | 115.08 x 9.87 |
| `mirrorp_w1_l1_r10_rows2_rppd_w0p5_l6p75_b29_ring` (issue 10, the detector's until issue 17, which added the reset RST: `mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring`, 431.42 um2 in the LVS run of issue 17) | 10:1, two rows with `folded_rref()` | 431.424 | 28.441 | 22.4 x 19.26 |
| `mirrorp_w1_l1_r20_rows2_rppd_w0p5_l6p75_b29_ring` (issue 10; no longer listed) | 20:1, two rows with `folded_rref()` | 441.82 | 35.778 | 22.94 x 19.26 |

Runs. The mirror bench (`benches/mirror.sp`) on the extracted mirror with its rppd: figures in
`docs/mirror.md`, "Results", "Hand calculation" and "Sign-off run". Its run: commit `6bd62fd`,
the scratch configuration `build/scratch_mirror.toml`, signoff 1.6c, ngspice-45, extracted
(Magic, `rc`), one `signoff sim` per corner. There, `i_ramp_ua` (V(OUT) = 0.75 V) is 0.958 uA
(ss, -40 C) to 1.227 uA (ff, 85 C) at 3.3 V over the seven locked corners, and 0.856 uA at
ss, 85 C, 3.0 V (the `t8` condition asks for at least 0.4 uA); `i_lin_pct` over V(OUT) = 0 V to
1.50 V is 1.22 % (ff, 85 C) to 1.53 % (ss, -40 C). The bench's 1.0805 uA at tt, 27 C, 3.3 V is
2.69 % above the hand figure of 1.0522 uA. The whole signoff run at `6bd62fd` did not run this
bench: it was not in `signoff/cotmatch.toml` then. The `--only spec` run on the tree of
`2007f2c` ran it through the rows `mirror_i_min`, pass, 0.958055 uA at ss_m40 worst (at least
0.4 uA, 7 values from 0.95805 uA to 1.2267 uA), and `mirror_i_min_3v0`, pass, 0.8555953 uA at
ss_85, 3.0 V. `mirrorp_w1_l1_r20_ring` (without the rppd): no bench, not run.

## Checks on every listed cell

| check | run | what it judges | result at `6bd62fd` |
|---|---|---|---|
| drc | signoff run | the kit's DRC deck on each GDS | pass, 18 cells, no violation. Density rules run only on cells with `density = true`, and no cell has it: not run. Antenna rules: not run |
| lvs | signoff run | each GDS against its schematic (`build/spice/`) | pass, 18 cells; devices and ports match (for example 6 devices and 5 ports in the mirror with its rppd) |
| pex | signoff run | Magic extraction, `rc` | pass, 18 cells; the wiring figures above |
| lef | signoff run | each LEF against its GDS: pins, metal under a PIN or OBS, size | pass, 18 cells |
| rebuilt | signoff run | `views/spice/*.spice` and `views/lef/*.lef` equal the rebuilt ones | pass, 36 files |
| `check pcells` | `python3 -m cotmatchgen check pcells` (in `make test`), KLayout 0.30.8 | each device that a listed cell uses, drawn beside the kit's SG13_dev PCell (nmosHV, pmosHV, cmim, rppd) of the same parameters: channel, Activ, end caps, enclosures, contacts; MIM and Vmim; rppd body, segments, heads, contacts, SalBlock, pSD and EXTBlock. A pair's or a mirror's strip is compared as one `HvMos` of all its gates; the strip's wiring is left to LVS | pass, 17 devices, 261 features compared, 0 failures |
| `check rings` | `python3 -m cotmatchgen check rings` (in `make test`) | every MOS gate lies in a closed, contacted ring of its kind (p+ substrate ring for NMOS, n+ n-well ring for PMOS), at most 3.0 um from the gate to the ring's inner edge, the hole's shorter side at most 40 um (within the kit's 20 um of LU.a and LU.b) | pass, 18 GDS, 85 MOS gates in 14 cells; largest gate to ring distance 1.38 um (the mirror strips); `caparray9`, `caparray4` and the two rppd cells have no MOS gate (as of `6bd62fd`) |
| `check rings`, rppd bodies (issue 8) | the same command | every rppd body (a merged PolyRes polygon under pSD and SalBlock, no nSD, no NWell) lies in a closed, contacted p+ substrate ring, pSD over all of the ring's Activ, at most 3.0 um from the body to the ring's inner edge, the hole's shorter side at most 40 um | pass at the commit of issue 8: 19 GDS, 99 MOS gates, 3 rppd bodies (the two rppd cells and the mirror), each 0.700 um from its ring's inner edge; a ring removed, a gap cut in it, or pSD taken off one side of it fails in `tests/test_rings.py` |
| `check cuts` (issue 8) | `python3 -m cotmatchgen check cuts` (in `make test`) | every Cont 0.16 x 0.16 um (Cnt.a) or a contact bar 0.16 um wide and at least 0.34 um long (CntB.a, CntB.a1), every Vmim 0.42 x 0.42 um (TV1.a, which the SG13G2 layout rules, Section 6.11, apply to Vmim within a MIM); stands in for the rules that the kit's DRC deck does not apply to these cuts | pass at the commit of issue 8: 19 GDS, 2096 cuts (1926 Cont, 6 contact bars of 0.16 x 0.36 um, 164 Vmim); the review's shrunk contacts and grown Vmim fail in `tests/test_cuts.py` |

Faults (signoff run, each patch applied to a copy of the project, never to the product):

| fault | patch | caught by | signoff's text |
|---|---|---|---|
| `cap_spacing` | one corner unit of `CapArray` drawn 0.9 um wider: 0.54 um of MIM space, under MIM.b, 0.60 um | drc | pass: `drc:caparray4/MIM.b`, "1 of 'Min. MIM space = 0.60' at (4.985, 3.607)" |
| `ring_deleted` | the n+ n-well ring of the `cnci` PMOS row not drawn, in layout code only | `check rings` | pass: the command exited with 1 and printed "missing: no n+ n-well ring around it" |

The patches `gate_5nm_longer` and `rppd_head_longer` belong to pytest's tests of `check pcells`
(`tests/test_pcell_compare.py`); pytest was not run for this note.

## Known limits

What the code at `6bd62fd` (the same at `2007f2c`) refuses, or does not draw. Each refusal
below was tried once against the code for this note and raised `ValueError`; the other items
are read from the code and from the signoff report.

- **Rppd: bends > 1.** `bends = 2` raised ("bends: 2 is above the bound 1") up to issue 9. Issue
  10 draws the folded form up to `bends = 49`; `bends = 50` raises.
- **CapArray: the core must be full.** Columns x rows must equal the unit count: 10 one-unit
  weights raise with the default columns (4 x 3 sites, 2 empty), and pass with `cols=5`
  (5 x 2). The docstring's core dummies are never drawn.
- **CapArray: at most one weight of several units.** `(("A", 2), ("B", 2))` raises. A second
  weight of several units is not drawn.
- **CapArray: rows.** At w = 3.215 um at most 7 rows fit their Metal4 lines: a 64-unit square
  core (8 rows) raises.
- **CurrentMirror: no cascode.** `cascode=True` raises. Whether the step rows need one is open
  (*cotmatchgen — architecture*, Section 2); the mirror bench gives `i_lin_pct` 1.22 % to
  1.53 % without it (`docs/mirror.md`, "Results").
- **CurrentMirror: PMOS only, dummies always, ratio at most 28, `rref` only with `ring=True`.**
  `kind="n"`, `dummies=False`, `ratio=29` and `rref` without `ring` each raise. The SW4B switch
  is not drawn.
- **MosSwitch: a transmission gate always stands in its own two rings**, one per polarity,
  whether `ring` is `True` or not (`if self.ring or self.kind == "tg"`); the cell name carries
  no `_ring` suffix for it. Its l is bounded by the NMOS, 0.6 um.
- **HvMos and MosSwitch without a ring give no LEF.** The body port (`B`, or `VSS`/`VDD` of an
  NMOS or PMOS switch) has no drawn terminal; `lef()` raises "ports [...] have no pin shape".
  Every listed `HvMos` and switch cell has its ring.
- **GuardRing: 500 um inside, 40 um in the ring check.** The code takes a clear inside up to
  500 um; the ring check fails a ring whose hole's shorter side exceeds 40 um, and a gate
  farther than 3.0 um from the ring's inner edge.
- **MatchedPair: at most 15 fingers per device; ABBA needs an even count.** `fingers=16` and
  ABBA with 3 fingers raise.
- **The mirror with its rppd is 1135.84 um2**, 75.7 % of the 1500 um2 of the detector's area
  row (`area`, `cotmatch8.area_um2`, bounding box with guard rings,
  `signoff/cotmatch.limits.toml`). With `caparray9` (562.86 um2) the two bounding boxes, placed
  without overlap, add up to 1698.70 um2, 198.70 um2 above the limit, before any other part of the detector
  (`cnci` alone is 93.61 um2). The rppd's two 111.4 um segments set the cell's 115.08 um
  length. The detector is not drawn; the `area` row is open in `signoff/pending`.

## Not run

- `make test` as a whole, pytest and `.ci/run`: not run for this note. `check pcells` and
  `check rings` ran on their own, once each, at `6bd62fd`.
- A whole `signoff run` at `2007f2c`: not run; the area, wiring and check figures are those of
  the whole run at `6bd62fd`.
- Benches on the listed `HvMos`, `MosSwitch`, `MatchedPair` and `Rppd` cells, and on
  `mirrorp_w1_l1_r20_ring`: none exists; not run. The whole signoff run at `6bd62fd` lists 16
  cells that no bench measured; with the mirror bench, 15.
- Mismatch of a pair or of the mirror: not run.
- Antenna and density rules on the listed cells: not run.
