# Strobed latch of the sense amplifier (cell `latch_in4x1f2_x2x1f2_r1p2x0p6_t2x0p5_b0p5x1n1x0p5p_o0p5x0p6n1x0p5p_s0p5x0p6n1x0p5p`)

Design notes for issue 19, items 1 and 4: the strobed latch drawn alone and its offset bench.
Code: `cotmatchgen/cells/latch.py` (schematic), `cotmatchgen/cells/latch_layout.py` (layout),
`cotmatchgen/benches/latch.py` (bench), `cotmatchgen/benches/latchcap.py` (side A's node
capacitances against side B's). Runs L1 to L6 were made on branch `latch` from the commit that
carries these notes' first version (cell `latch_in4x1f4_..`, wiring by the grid router); runs
S1 to S6 on the tree of commit 7e396f6 (the mirror-symmetric layout, cell `latch_in4x1f2_..`); signoff 1.6c
and ngspice-45 for both.

## 1. Specification

| row | figure | limit | where | status |
|---|---|---|---|---|
| sa_offset_3sigma (locked, stretch) | `latch.offset_mv` | mean +- 3 sigma within -50..+50 mV | 40 samples, tt 27 C | met: -16.54 to 17.98 mV (run S2); before the symmetric layout missed, 26.0 to 66.6 mV (run L2) |
| latch_second_reading (own) | `latch_ramp.offset_diff_mv` | -0.5..+0.5 mV | tt, nominal | 0.0 mV (run S3); before 0.500 mV, at the limit (run L3) |

The sense amplifier's binding rows (`sa_flags`, `sa_flags_mc`) belong to `cotflag8` and its sense
bench, not built here. The latch shares their margin: at the decision the two floating gates
differ by about 70 mV (DH = k) and 57 mV (DH = k + 1) (architecture, Section 2, sense
amplifier, margin); the latch's offset and the two CNCIs' offset difference must fit in it.

## 2. Circuit

Ports (order fixed): `VDD VSS INP INN STROBE Q QB`. While STROBE is low, Q and QB are low.
After STROBE rises, Q goes high when V(INP) > V(INN) and QB when V(INN) > V(INP); both hold
until STROBE falls.

| instance | part | sizes (um) | connection |
|---|---|---|---|
| XSIA, XSIB | two inverters (Gate) in parallel | n 0.5/0.6, p 1/0.5 each | STROBE -> STB |
| XTAIL | PMOS MatchedPair ABAB, one finger each, in parallel | 1/0.5 each (2/0.5 in all) | VDD -> TAIL, gates STB |
| XPIN1, XPIN2 | PMOS MatchedPair ABAB, one finger each, a row each | 2/1 each device a row (4/1 a side) | gates INP, INN; drains XA, XB; source TAIL |
| XNX1, XNX2 | NMOS MatchedPair ABAB, one finger each, a row each | 1/1 each device a row (2/1 a side) | drains XA, XB; gates XB, XA (cross-coupled); source VSS |
| XRST | NMOS MatchedPair ABAB, one finger each | 1.2/0.6 each | drains XA, XB; gates STB (precharge to VSS) |
| XB1A, XB1B | inverters | n 0.5/1, p 1/0.5 | XA -> YA, XB -> YB |
| XB2A, XB2B | inverters | n 0.5/0.6, p 1/0.5 | YA -> QB, YB -> Q |

Rows: `f_in` and `f_x` (2 here, even, at most 8) are the fingers of each device and the rows of
its pair. In row 1 the pair's left device takes side A's nets (INP, XA); row 2 is swapped (its
left device takes INN, XB); more rows follow in ABBA order (`row_swapped`). Each side then has
one device left and one right of the axis: the two sides share one centroid (common centroid in
two rows). Each ABAB row has one dummy on each drain (gate on the body), so XA and XB carry the
same dummy diffusion. The tail is two fingers so that it is its own mirror image; the strobe
inverter is two, one on each side of the axis, for the same reason (twice the drive of the one
inverter before).

While STROBE is low, the tail is off and XRST holds XA and XB at VSS. When STROBE rises, the
input device with the lower gate charges its drain faster; the cross-coupled NMOS pair pulls the
slower drain back to VSS. With V(INP) > V(INN), XB wins and Q = buffer(XB) rises. The input pair
is PMOS: at a common mode of 0.5 V (k = 7, DH = 8, ss -40 C) an NMOS pair carries nanoamperes
(design review of the plan, finding 20). Each drain drives one first inverter of equal size, so a
load on Q or QB does not reach the regenerating nodes. The losing drain peaks at 1.02 to 1.29 V
(schematic, tt, 30 mV input, common modes 1.5 to 0.6 V), below the first inverter's trip point:
the losing output stayed below 2 mV.

**MatchedPair's AABB pattern (kept in the library, no longer in the latch).** In ABBA the two dummies' inner columns are both drains of
device A. In a dynamic latch that is an offset: on the schematic at tt the two ABBA pairs'
dummies moved the decision by 12.7 to 16.5 mV (each pair's dummies alone by about 20 mV, of
opposite signs). AABB puts each device's fingers in adjacent pairs that share a drain, the
pairs in ABBA order (common centroid), with each dummy between two source columns; A and B
then have f/2 drain columns each. With both pairs in AABB, the schematic offset was within one 0.2 mV
bracket of zero at 1.5, 1.0 and 0.6 V common mode (tt, scratch run before the first commit, and
again with the committed sizes: brackets 0 to 0.2 mV, 0 to 0.2 mV and 0 to 0.2 mV at 1.5092,
0.9972 and 0.6132 V). Decision time with 0.5 mV past the flip: 2.1, 1.6 and 1.5 ns after
STROBE's rise (schematic, tt). Supply current while STROBE is high after the decision: 54, 95
and 129 uA at those common modes (the losing side's input device into the cross-coupled NMOS);
none while STROBE is low.

**No current mirror.** The brief asks for the CurrentMirror primitive where it fits. A strobed
latch has no place for it here: the tail is a switch on STB, so no current flows while STROBE
is low and the cell needs no bias pin. A mirrored tail would need a reference current, and with
it a bias port or an rppd, for a current that the switch gives without one.

## 3. Layout

The two halves are mirror images about the vertical axis x = 0: side A (XA, INP, YA, QB) left,
side B (XB, INN, YB, Q) right. Each part stands in its own guard rings. Bottom to top: the
gate row XB2A, XB1A | XB1B, XB2B (the right two placed as mirror images of the left two, their
substrate rings abutting on the axis); XNX1, XNX2, XPIN1, XPIN2, XRST and XTAIL, each centred
(a MatchedPair ABAB of one finger each is its own mirror image with A and B exchanged); XSIA |
XSIB on top, as the gate row. One ThickGateOx box covers the cell. Bounding box 27.00 x 59.00 um
= 1593 um2 (run S4, `area_um2`); before 32.50 x 36.75 um = 1194.4 um2.

Wiring (`latch_layout.py`). The grid router wires the left half only: its last grid column is at
x = -0.25 um and every terminal is cut off at x = -0.35 um, so no shape it draws comes within
0.105 um of the axis. Each shape it drew is then drawn again mirrored, for the other side's net.
Nets of both halves (TAIL, VDD, VSS, STB, STROBE) cross the axis on drawn pieces that are their
own mirror images: the pairs' S straps and the rings, and a Metal3 bar centred on the axis for
STB, STROBE and the VDD and VSS pins. A net of one side that must reach the other side (XA to
the right-hand devices of row 2 and to the cross-coupled gate; XB, INP and INN likewise)
crosses on a bridge: two heights 0.5 um apart in the gap above XNX2 (XA/XB) and above XPIN1
(INP/INN); at each, one net runs on Metal2 and the other on Metal4, the other way round at the
other height, between Metal3 pads at -0.25 and +0.75 um (one net) and -0.75 and +0.25 um (the
other). The bridges are the only drawn shapes that are not mirror images (two nets that both
cross the axis cannot be exact mirror images: their mirror images would meet on the axis), and
each net has one Metal2 and one Metal4 line of equal length. The STROBE pin is at the left edge;
its mirror image on the right is plain Metal3 without a pin.

Tests (`tests/test_latch_cell.py`): every layer of the flattened cell equals its mirror image
but for the bridges (Metal2, Metal4, Via2, Via3 within 0.895 um of the axis), the STROBE pin
shape and 5 nm slivers of contacts (a guard ring spreads its contacts with `cut_row`, which
rounds to the 5 nm grid); where Metal2 is not its own mirror image, Metal4 is not either, in the
same place (likewise Via2 and Via3); one Metal3 box added left of the axis is found.

**Extracted capacitances, side A against side B** (`python3 -m cotmatchgen.benches.latchcap`
on the pex netlist; wiring capacitors of the net's pieces to all other nets, tt; gates at
gfcap's high bound):

| nets | wiring A, before (L5) | wiring B, before | B - A, before | wiring A, after (S4) | wiring B, after | B - A, after |
|---|---|---|---|---|---|---|
| XA / XB | 11.919 fF | 13.410 fF | +1.491 fF | 15.436 fF | 15.438 fF | +0.003 fF |
| YA / YB | 4.213 fF | 3.109 fF | -1.104 fF | 2.670 fF | 2.670 fF | +0.000 fF |
| QB / Q | 2.235 fF | 2.467 fF | +0.232 fF | 1.574 fF | 1.574 fF | +0.000 fF |
| INP / INN | 4.398 fF | 4.161 fF | -0.236 fF | 5.555 fF | 5.513 fF | -0.042 fF |

Before, the largest terms were XB to VDD +2.277 fF and to STB +0.705 fF, XA to VSS +1.071 fF
more than XB, YA to STROBE 1.101 fF (YB none). After, the largest term of XA/XB is to VDD,
+0.009 fF; of INP/INN to TAIL, -0.040 fF (INP 0.918, INN 0.877 fF: at each bridge height the
Metal2 line lies nearer the row whose TAIL strap it faces, XPIN2's above; the environment of the
two heights differs). XA to XB is 6.862 fF (3.324 fF before: the bridges' lines cross). XA's
wiring grew by 3.5 fF with the second rows and the bridges; its device part (gates 15.471 fF,
drains 4.922 fF against 2.540 fF before, the dummies now on the drains) is equal on both sides.

## 4. Bench

`latch` (command bench, `python3 -m cotmatchgen.benches.latch`, on the extracted netlist):
INP = CM + vd/2 and INN = CM - vd/2 from ideal sources; STROBE rises at 2 ns; Q and QB (10 fF
each) are read at 13.5 ns; a decision is clear when one output is above 0.8 VDD and the other
below 0.2 VDD. One ngspice run per sample; its control block runs, at each common mode, vd =
+102.4 and -102.4 mV (the sense) and then a binary search to a bracket of 0.2 mV, moving only the
sources' DC values (alter), so the sample's mismatch stays. The post-processor reads every
decision again (clear, right sense at both ends, monotone, bracket at most 0.2 mV and equal to
the control block's) and prints `offset_k0_mv`, `offset_k4_mv`, `offset_k7_mv` (the input
difference at which the decision flips, positive when INP must be above INN) and `offset_mv`,
the common mode of greatest magnitude, signed. reltol is 1e-5 and the largest step 0.1 ns in
both readings: with the default reltol the slow ramp's decisions were not monotone at 0.1 mV.

Common modes. CM(k) = V_INV - k x step with V_INV = 1.5092 V (tt 27 C, search bench on the
schematic, "cotmatch8 design notes", Section 7) and step = 128.0 mV (C / C_TOT x VDD at tt,
same notes, Section 6): 1.5092 V (k = 0), 0.9972 V (k = 4), 0.6132 V (k = 7). At DH = k the
detector's gate sits about 0.55 step above, the replica's at it; the mean of the DH = k and
DH = k + 1 decisions is within 0.03 step of CM(k). The lowest common mode of the sense amplifier,
about 0.50 V at k = 7, DH = 8, ss -40 C (finding 20), is not in this bench, which runs at tt.

Second reading (`latch_ramp`, own row at tt): 5 mV in series with INN at CM(4); the trim search
as above, and a slow ramp of vd under a strobe clock (24 ns period, 12 ns low), 0.1 mV of vd per
strobe over 4 mV centred on the trim's result, each strobe's decision read from the waveform.
A trim result off by more than 2 mV leaves the flip outside the ramp and the bench fails; a
factor of 2 (24 mV) or a swapped sign (95 mV) cannot pass.

Tests: `tests/test_latch_bench.py` (decisions just inside and past 0.8 and 0.2 VDD, a bracket of
0.21 mV against 0.2, an offset just past the search's range, the wrong sense, non-monotone
decisions, a missing or disagreeing end line, a missing common mode, garbled and non-finite
lines, the worst common mode with unequal values in both orders, the ramp's reading, the ports
read from the netlist, and the control block's search run in ngspice on an ideal comparator of
12.3 mV and -42.1 mV offset and on a swapped one), `tests/test_latch_cell.py` (ports, netlist of
the rows, bad parameters, the rows' common centroid, AABB balance and centroid, the layout's
mirror symmetry, Section 3), `tests/test_latchcap.py` (equal sides read equal, a difference of
0.101 fF against limits of 0.1 and 0.102 fF on either side, the worst term in both orders, a
missing file, a garbled value, a missing net, two subcircuits, a bad limit).

## 5. Results

Before (cell `latch_in4x1f4_..`, router's wiring):

| run | what | result |
|---|---|---|
| L1 | `signoff sim -j 1 signoff/cotmatch.toml latch --corner tt --samples 0` (extracted, tt, nominal) | offset 35.7 mV (k = 0), 42.3 mV (k = 4), 46.1 mV (k = 7); offset_mv 46.1 mV; 8.7 s CPU |
| L2 | `signoff sim -j 2 signoff/cotmatch.toml latch --corner tt` (40 samples) | offset_mv 33.5 to 62.7 mV, mean 46.31 mV, sigma 6.76 mV, mean +- 3 sigma 26.0 to 66.6 mV: **sa_offset_3sigma missed**; 7.1 to 8.8 s CPU a run |
| L3 | `signoff sim -j 1 signoff/cotmatch.toml latch_ramp --corner tt` | trim 47.3 mV, ramp 46.8 mV, difference 0.500 mV against 0.5 mV; 16.4 s CPU |
| L4 | `signoff run signoff/cotmatch.toml --only drc` | PASS drc 30 of 30 |
| L5 | `signoff run signoff/cotmatch.toml --only lvs,lef,pex` | PASS lef 90 of 90, PASS lvs 30 of 30; pex 29 of 30 (cotmatch8 without `make build`) |
| L6 | `python -m cotmatchgen check pcells`, `check rings`, `check cuts` | PASS each |

After (cell `latch_in4x1f2_..`, mirror-symmetric layout, commit 7e396f6; `make build` run once
before S4):

| run | what | result |
|---|---|---|
| S1 | `signoff sim -j 1 signoff/cotmatch.toml latch --corner tt --samples 0` (extracted, tt, nominal) | offset -0.1 mV at k = 0, 4 and 7 (the 0.2 mV bracket -0.2 to 0 mV at each); offset_mv -0.1 mV; 9.1 s CPU |
| S2 | `signoff sim -j 2 signoff/cotmatch.toml latch --corner tt` (40 samples) | offset_mv -13.3 to 17.1 mV, mean 0.72 mV, sigma 5.75 mV, mean +- 3 sigma -16.54 to 17.98 mV: **sa_offset_3sigma met**; by common mode: k = 0 mean 0.62, sigma 4.67 mV; k = 4 mean 0.65, sigma 5.27 mV; k = 7 mean 0.67, sigma 5.73 mV; 7.8 to 9.6 s CPU a run (mean 8.8 s) |
| S3 | `signoff sim -j 1 signoff/cotmatch.toml latch_ramp --corner tt` | trim 4.9 mV, ramp 4.9 mV (5 mV planted on an offset of -0.1 mV), difference 0.0 mV: latch_second_reading met; 20.8 s CPU |
| S4 | `signoff run signoff/cotmatch.toml --only lvs,lef,pex` | PASS lef 90 of 90, PASS lvs 30 of 30, PASS pex 30 of 30 |
| S5 | `signoff run signoff/cotmatch.toml --only drc` | PASS drc 30 of 30 |
| S6 | `python -m cotmatchgen check rings`, `check cuts`, `check pcells` (the make targets' commands, run without `make`, whose targets rebuild and extract again) | PASS rings (30 GDS, 380 MOS gates), PASS cuts (30 GDS), PASS pcells (35 devices, 644 features; the latch's strips pmosHV 8u/1u ng 4, nmosHV 4u/1u ng 4, nmosHV 4.8u/0.6u ng 4, pmosHV 4u/0.5u ng 4 and its gates) |

In the clean-clone `.ci/run` of commit `cb2949c` (run ci-cb2949c, issue 19 merged): the latch
bench on 40 samples gave the same figures as S2 (offset_mv -13.3 to 17.1 mV, mean 0.72 mV,
sigma 5.75 mV, mean +- 3 sigma -16.54 to +17.98 mV: `sa_offset_3sigma` met; by common mode
sigma 4.67, 5.27 and 5.73 mV), 10.0 to 11.8 s of CPU a run (431 s for the 40, 8 runs at once);
`latch_second_reading` 0 mV; the latch's lvs, drc, pex and lef items passed with the rest.

**Where the offset went.** The systematic part, 36 to 46 mV, was the router's 1.5 fF more on XB
(Section 3 and the earlier reading: 1.5 fF planted on XB of the schematic gave 35.0 to 47.0 mV).
With XA and XB within 0.003 fF, the nominal offset is -0.1 mV at every common mode (S1) and the
mean of 40 samples 0.72 mV (S2), less than its standard error, 5.75 / sqrt(40) = 0.91 mV. The random part fell from 6.76 to 5.75 mV sigma
(the devices are the same area; the dummies now sit on the drains, the tail is two fingers).

**Input pair.** Each input drives two PMOS gates of 2/1 um (one in each row), 4/1 um in all, as
before. Gate capacitance per input at tt (gfcap's bounds, the kit's thick oxide, pre_layout = 0):
20.31 fF with the channel formed (W (L + 2 lov) Cox), 0.43 fF for the overlaps alone (device
off); its wiring 5.56 fF (INP) and 5.51 fF (INN), 4.40 and 4.16 fF before. The row is met with
the sizes unchanged, so the input pair was not enlarged: a larger W x L would lower sigma
(Pelgrom) and add to each floating gate's C_TOT in the proportion of its area (8/1 um: about
40.6 fF a gate, not drawn, not run).

Not run: the latch bench at any corner but tt; the latch bench on the schematic of the new
circuit (two rows, dummies on the drains, two strobe inverters); the decision time and supply
current of the new layout; the 2-core CI measurement. The whole `signoff run` and the full
pytest suite ran in run ci-cb2949c (above).

## 6. Open points

- The random offset, sigma 5.75 mV at tt (S2; 3 sigma 17.3 mV), is still large against the
  sense amplifier's 57 to 70 mV margin, which the two CNCIs' offset difference shares. Larger
  input devices lower it (Pelgrom) at about 5.1 fF of gate capacitance per um2 of channel
  (overlaps included, tt) on each floating gate; the cross-coupled pair's share was not separated.
- INP and INN differ by 0.040 fF in their coupling to TAIL (the bridges' two heights face
  different rows). With ideal sources the bench does not see it; on the floating gates of
  cotflag8 it is a kick of TAIL's swing times 0.04 fF over C_TOT, not run.
- XA to XB grew to 6.86 fF and XA's total wiring by 3.5 fF: the decision is slower; decision
  time not measured on the new layout.
- Area 1593 um2 against 1194 um2 before; the gate row and the strobe row leave room at the sides
  of the stack.
- The second reading now reads 0.0 mV; it sat at its limit before (L3), so its margin on another
  layout is not known.
- CPU: 7.8 to 9.6 s a run of `latch` (mean 8.8 s, about 352 s for 40 runs), 20.8 s for
  `latch_ramp`: about 373 s, within the 400 s that `docs/budget.md` planned for the latch
  bench.
