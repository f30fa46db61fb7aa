# Strobed latch of the sense amplifier (cell `latch_in4x1f4_x2x1f4_r1p2x0p6_t2x0p5_b0p5x1n1x0p5p_o0p5x0p6n1x0p5p_s0p5x0p6n1x0p5p`)

Design notes for issue 19, items 1 and 4: the strobed latch drawn alone and its offset bench.
Code: `cotmatchgen/cells/latch.py` (schematic), `cotmatchgen/cells/latch_layout.py` (layout),
`cotmatchgen/benches/latch.py` (bench). Runs named below were made on branch `latch` from the
commit that carries these notes' first version, with signoff 1.6c and ngspice-45.

## 1. Specification

| row | figure | limit | where | status |
|---|---|---|---|---|
| sa_offset_3sigma (locked, stretch) | `latch.offset_mv` | mean +- 3 sigma within -50..+50 mV | 40 samples, tt 27 C | **missed**: 26.0 to 66.6 mV (run L2) |
| latch_second_reading (own) | `latch_ramp.offset_diff_mv` | -0.5..+0.5 mV | tt, nominal | 0.500 mV, at the limit (run L3) |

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
| XSI | inverter (Gate) | n 0.5/0.6, p 1/0.5 | STROBE -> STB |
| XTAIL | PMOS switch (MosSwitch) | 2/0.5 | VDD -> TAIL, gate STB |
| XPIN | PMOS MatchedPair, AABB | 4/1 each, 4 fingers | gates INP, INN; drains XA, XB; source TAIL |
| XNX | NMOS MatchedPair, AABB | 2/1 each, 4 fingers | drains XA, XB; gates XB, XA (cross-coupled); source VSS |
| XRST | NMOS MatchedPair, AABB | 1.2/0.6 each, 4 fingers | drains XA, XB; gates STB (precharge to VSS) |
| XB1A, XB1B | inverters | n 0.5/1, p 1/0.5 | XA -> YA, XB -> YB |
| XB2A, XB2B | inverters | n 0.5/0.6, p 1/0.5 | YA -> QB, YB -> Q |

While STROBE is low, the tail is off and XRST holds XA and XB at VSS. When STROBE rises, the
input device with the lower gate charges its drain faster; the cross-coupled NMOS pair pulls the
slower drain back to VSS. With V(INP) > V(INN), XB wins and Q = buffer(XB) rises. The input pair
is PMOS: at a common mode of 0.5 V (k = 7, DH = 8, ss -40 C) an NMOS pair carries nanoamperes
(design review of the plan, finding 20). Each drain drives one first inverter of equal size, so a
load on Q or QB does not reach the regenerating nodes. The losing drain peaks at 1.02 to 1.29 V
(schematic, tt, 30 mV input, common modes 1.5 to 0.6 V), below the first inverter's trip point:
the losing output stayed below 2 mV.

**MatchedPair's AABB pattern (new).** In ABBA the two dummies' inner columns are both drains of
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

Each part stands in its own guard rings (the listed primitives and gates), on one vertical
axis: the five gates in one row at the bottom (substrate rings abutting; XA's buffers left of the
axis, XB's right), then XRST, XNX, XPIN and XTAIL, each centred. One ThickGateOx box covers the
cell. The wiring is the project's grid router (Metal2 to Metal4); the ports are Metal3 pins at
the edges (INP left, INN right, STROBE left, Q and QB and VSS bottom, VDD top). Bounding box
32.50 x 36.75 um = 1194.4 um2 (signoff lvs figure `area_um2`). The gate row is the widest part;
the stack leaves room at its sides that a later placement can use.

The parts are mirror images about the axis, the router's wires are not. That is the latch's
open problem (Section 5).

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
12.3 mV and -42.1 mV offset and on a swapped one), `tests/test_latch_cell.py` (ports, netlist,
bad parameters, AABB balance and centroid). 19 tests, all pass.

## 5. Results

| run | what | result |
|---|---|---|
| L1 | `signoff sim -j 1 signoff/cotmatch.toml latch --corner tt --samples 0` (extracted, tt, nominal) | offset 35.7 mV (k = 0), 42.3 mV (k = 4), 46.1 mV (k = 7); offset_mv 46.1 mV; 8.7 s CPU |
| L2 | `signoff sim -j 2 signoff/cotmatch.toml latch --corner tt` (40 samples) | offset_mv 33.5 to 62.7 mV, mean 46.31 mV, sigma 6.76 mV, mean +- 3 sigma 26.0 to 66.6 mV: **sa_offset_3sigma missed**; worst common mode k = 7 in the nominal run; 7.1 to 8.8 s CPU a run |
| L3 | `signoff sim -j 1 signoff/cotmatch.toml latch_ramp --corner tt` | trim 47.3 mV, ramp 46.8 mV (with the 5 mV planted: 42.3 + 5 = 47.3 expected), difference 0.500 mV against 0.5 mV; 16.4 s CPU |
| L4 | `signoff run signoff/cotmatch.toml --only drc` | PASS drc 30 of 30 |
| L5 | `signoff run signoff/cotmatch.toml --only lvs,lef,pex` | PASS lef 90 of 90, PASS lvs 30 of 30; pex 29 of 30: the latch passed, cotmatch8 errored for want of its reduced netlist (`make build` not run in this tree) |
| L6 | `python -m cotmatchgen check pcells`, `check rings`, `check cuts` | PASS each; the latch's strips (pmosHV 10u/1u ng 10, nmosHV 5u/1u ng 10, the precharge strip) and gates compared |

**Why the offset is large.** Nominal, extracted: 36 to 46 mV, all of one sign; on the schematic
under 0.2 mV. The extracted wiring capacitance of XB is about 1.5 fF above XA's (XB to VDD
3.21 fF against XA's 0.93 fF, to STB 1.83 against 1.12 fF; run L1's netlist, summed by net).
1.5 fF added to XB on the schematic gives 35.0, 42.4 and 47.0 mV at the three common modes: the
whole systematic offset. The latch turns a drain capacitance difference into offset through
the input pair's overdrive (1.1 to 2 V with the tail fully on): about 25 to 30 mV per fF here.
A starved tail lowers it (schematic, 1.5 fF planted: 17 to 21 mV with a 0.5/2 um tail, 11 to 13
mV with 0.3/5 um) but slows the decision from 3.5 to 4 ns to 7 to 23 ns (0.5 mV past the flip).
The random part, sigma 6.76 mV (run L2), is the devices' mismatch.

Not run: the latch bench at any corner but tt; the cotflag8 schematic and sense bench (another
designer's); `make build` and a whole `signoff run`; the 2-core CI measurement.

## 6. Open points

- The systematic offset (about 46 mV) must come out before `cotflag8` can meet `sa_flags`: XA
  and XB wired as mirror images (their wires drawn by hand, mirrored, before the router takes
  the other nets), or a drawn balancing capacitance, then the tail's size traded against the
  decision time. Not done in this issue.
- The random offset, sigma 6.76 mV, is larger than the share of the 57 mV margin that the CNCIs
  leave; larger input devices or a starved tail (more gain before regeneration) lower it.
- The second reading's difference sits at its limit (0.500 mV): the ramp strobes from the
  state the previous strobe left, the trim from a fresh operating point each time.
- CPU: 7.1 to 8.8 s a run of `latch` (40 runs, about 320 s a CI), 16.4 s for `latch_ramp` (one
  run): within the 400 s that `docs/budget.md` planned for the latch bench.
