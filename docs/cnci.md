# cnci: the clocked neuron CMOS inverter and its reset switch

Design notes of the cell `cnci` and its bench `benches/cnci.sp`. The cell is the clocked neuron
CMOS inverter (CNCI) of *cotmatchgen — architecture*, Section 2, after Figure 1 of "Short-circuit-
current reduction by using a clocked neuron CMOS inverter in a time-domain data coincidence
detector" (Sections 2.1 and 2.2). Issue 2, items 7 and 8, asks for these figures.

## Specification

No row of the locked specification (`signoff/cotmatch.limits.toml`) judges this cell's figures.
They are the first measured figures of the CNCI; they feed the timing table and the choice of C_P
later (*cotmatchgen — architecture*, Section 2, feasibility notes 2, 3 and 5). The bench prints:

| figure | unit | what it is |
|---|---|---|
| `v_inv` | V | V(GF) = V(NOUT) settled at the end of auto-zero (SW1 and clock on) |
| `i_scc_ua` | uA | current out of the supply into VDDI at the end of auto-zero, positive |
| `t_az_ns` | ns | from the start of auto-zero until V(GF) stays within 1 mV of `v_inv` |
| `dv_sw1_mv` | mV | V(GF) settled after SW1 falls, minus `v_inv`; signed |
| `dv_ck_mv` | mV | V(GF) settled after the clock devices turn off, minus V(GF) before; signed |
| `v_inv_dc` | V | second simulation: V(GF) where V(NOUT) = V(GF) in a DC sweep of GF, SW1 off, clock on |
| `v_inv_err_mv` | mV | 1000 x (`v_inv` - `v_inv_dc`); the cross-check asks for within +-10 mV |

## Circuit

Ports, in the order of the schematic and the LEF: `VDD VSS VDDI GF NOUT SW1 CK CKB`.

    VDDI - MPCKb (gate CKB) - PX - MPneu (gate GF) - NOUT - MNneu (gate GF) - NX - MNCK (gate CK) - VSS
    SW1: MNSW1 (gate SW1) between GF and NOUT

| device | kind | W / L | gate | between |
|---|---|---|---|---|
| MPCKb | sg13_hv_pmos | 2 um / 0.5 um | CKB | VDDI, PX |
| MPneu | sg13_hv_pmos | 2 um / 0.5 um | GF | PX, NOUT |
| MNneu | sg13_hv_nmos | 1 um / 0.6 um | GF | NOUT, NX |
| MNCK | sg13_hv_nmos | 1 um / 0.6 um | CK | NX, VSS |
| MNSW1 | sg13_hv_nmos | 0.5 um / 0.6 um | SW1 | GF, NOUT |

PMOS bodies are on VDD, NMOS bodies on VSS. VDDI is the inverter's own supply pin, so that its
current can be measured; outside the cell it is tied to VDD. Every length is at the kit's
VGS = 3.3 V rating bound (NMOS L >= 0.6 um, PMOS L >= 0.5 um; SG13G2 Process Specification,
Sections 2.4 and 2.5). The schematic is `build/spice/cnci.spice`, written by
`python3 -m cotmatchgen build` from `cotmatchgen/cells/cnci.py`.

## Layout

Drawn by `cotmatchgen/cells/cnci.py` (klayout.db), 8.62 um x 10.86 um (LEF SIZE): the NMOS row in
a p+ substrate ring, the PMOS row in an n+ n-well ring, ports labelled on metal. It is a listed
cell of `signoff/cotmatch.toml` with `parasitics = "rc"`; its DRC, LVS, PEX and LEF checks are not
part of this note. The extracted netlist that the bench ran on puts 1.66 fF of wiring capacitance
on GF (the sum of the `Cw` elements between a GF piece and another net)
and about 30 ohm of wiring along NOUT between MPneu and MNneu.

## Bench

`benches/cnci.sp`, a plain ngspice deck: it instances `Xdut VDD VSS VDDI GF NOUT SW1 CK CKB cnci`,
feeds it from `{vdd}` and holds no models and no copy of the cell (signoff supplies both, the
extracted netlist by default). One ngspice thread per run.

- **Bench capacitor.** `CGF GF VSS 288f`, an ideal capacitor standing for the capacitor array on
  GF: nine 16 fF inputs (144 fF) plus C_P = 144 fF (*cotmatchgen — architecture*, Section 2). It
  is a bench element, not part of the cell.
- **Supply.** `VDDI_M VDD VDDI 0`: VDDI tied to VDD through a 0 V source; its current is
  `i_scc_ua`.
- **Start.** GF starts at 0 V, away from V_INV, so that the settling is real. A source switch
  (`BINI`, a conductance of V(INI) S from GF to a 0 V source) holds GF at 0 V until 3 ns and is
  exactly 0 S from 4 ns. This replaces `.ic`, which reaches only the top net GF and not its
  extracted `GF__*` pieces when used with `uic`.
- **Stimulus.** Ideal PWL sources, every edge 1 ns.

| time | event |
|---|---|
| 0 to 4 ns | SW1 high, clock off (CK low, CKB high); GF held at 0 V, released from 3 to 4 ns |
| 5 ns | auto-zero starts: CK rises, CKB falls (5 to 6 ns); `t_az_ns` counts from 5 ns |
| 105 ns | end of auto-zero (100 ns): `v_inv`, `i_scc_ua` read |
| 105 to 106 ns | SW1 falls; the clock devices stay on |
| 125 ns | V(GF) after SW1 read (19 ns after SW1 is low) |
| 126 to 127 ns | the clock devices turn off (CK falls, CKB rises): 20 ns after SW1 is low |
| 225 ns | end of hold (98 ns after the clock edge): V(GF) read again |

The transient runs to 225 ns with a largest step of 0.1 ns. The second analysis follows in the
same run: the control block sets the sources to SW1 low, CK at VDD, CKB low and the source switch
to 1 S, and sweeps GF from 0 V to VDD in 1 mV steps; `v_inv_dc` is the interpolated point where
V(NOUT) = V(GF). ngspice's `meas` keeps 7 significant digits, so `v_inv`, `v_inv_dc` and the read
V(GF) values resolve 1 uV, and the mV figures resolve 0.001 mV. A failed measure leaves its
vector undefined, the `let` that uses it is an ngspice error, and signoff voids the run: no figure
is printed as zero in its place.

## Results

Run: commit `8d979c8` (`git rev-parse --short HEAD` in the project); the working copy's
`benches/cnci.sp` differs from that commit's by two comment lines only. The runs used the
layout that `python3 -m cotmatchgen build` writes from that commit. signoff 1.6c, ngspice-45,
extracted netlist (Magic, `rc`), 3.3 V, one run per corner:

    signoff sim -j 1 --out build/signoff/cnci_sim_CORNER signoff/cotmatch.toml cnci --corner CORNER

for CORNER in tt, tt_m40, tt_85, ss_m40, ss_85, ff_m40, ff_85. Each run's deck and log are
`build/signoff/cnci_sim_CORNER/spec/cnci/CORNER/run.sp` and `run.log`. No run printed an error.
The same seven runs on the layout of commit `4a77fe1` (one NOUT label 2 nm away, the same
extracted netlist) printed the same figures.

| corner | `v_inv` (V) | `i_scc_ua` (uA) | `t_az_ns` (ns) | `dv_sw1_mv` (mV) | `dv_ck_mv` (mV) | `v_inv_dc` (V) | `v_inv_err_mv` (mV) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.50959 | 57.80 | 13.38 | -3.751 | -1.635 | 1.50960 | -0.012 |
| tt, -40 C | 1.45669 | 68.47 | 10.83 | -3.965 | -3.446 | 1.45670 | -0.013 |
| tt, 85 C | 1.54770 | 51.20 | 15.89 | -3.619 | -0.612 | 1.54771 | -0.011 |
| ss, -40 C | 1.44263 | 55.85 | 12.40 | -3.675 | -2.302 | 1.44264 | -0.009 |
| ss, 85 C | 1.53079 | 42.69 | 17.94 | -3.344 | -0.118 | 1.53080 | -0.008 |
| ff, -40 C | 1.46388 | 82.15 | 9.63 | -4.288 | -4.349 | 1.46390 | -0.017 |
| ff, 85 C | 1.55657 | 60.39 | 14.23 | -3.945 | -0.923 | 1.55658 | -0.016 |

Over the seven corners: V_INV 1.443 V (ss, -40 C) to 1.557 V (ff, 85 C), 0.09 V to 0.21 V below
VDD/2 = 1.65 V; the auto-zero current 42.7 uA (ss, 85 C) to 82.2 uA (ff, -40 C); auto-zero
settling 9.6 ns (ff, -40 C) to 17.9 ns (ss, 85 C), so the 100 ns auto-zero of the bench is 5.6
times the slowest. The held GF shift after both edges, `dv_sw1_mv` + `dv_ck_mv`, is -3.46 mV
(ss, 85 C) to -8.64 mV (ff, -40 C). The clock edge's part grows at -40 C.

Checks on the reading points (exploratory runs of the same decks with more `meas` lines, tt
and every corner; not part of the bench): V(GF) moved 0 uV between 50 ns and 104 ns at every
corner; at most 2 uV between 110 ns and 125 ns; at most 8 uV between 200 ns and 225 ns.

`signoff run signoff/cotmatch.toml --only spec -v -j 4 --out build/signoff/cnci_spec` did not run
this bench: signoff runs only benches that a row uses, and said "not run, as no row uses them:
cnci". In a copy of the project with one added row on `cnci.v_inv_err_mv` (+-10 mV), the same
command ran the bench at all seven corners and gave the same `v_inv_err_mv` values.

## V_INV cross-check

Second simulation: the DC sweep of GF on the same extracted netlist, SW1 off, clock on, in the
same run as the transient. `v_inv_err_mv` lies within +-10 mV at every corner; the worst is
-0.017 mV at ff, -40 C.

The error is not zero for a known reason. In auto-zero the switch holds GF at the NOUT end of
MNSW1, while the port NOUT, which the DC sweep compares, lies 0.59 mV higher along the NOUT wire
that carries the 57.8 uA (tt, exploratory run). A loop of gain A moves the crossing by
-0.59 mV / (1 + |A|); the DC sweep's slope at the crossing is A = -39.9 (tt, exploratory run),
which predicts -0.0145 mV against -0.012 mV printed at tt (1 uV resolution).

## Observed, not judged

After the clock devices turn off, NOUT floats. At 225 ns it was 0.74 V (ff, -40 C) to 2.14 V
(ss, 85 C), against V_INV of 1.44 V to 1.56 V (exploratory runs above). *cotmatchgen —
architecture*, Section 2, feasibility note 7, expects NOUT to rest at V_INV through hold and bias
step, and places the output stage's trip point near 1.0 V. The output stage is not built; this is
noted for it.

## Bench CPU

One bench run (transient and DC sweep) on the extracted netlist at tt: 0.47 s to 0.90 s of CPU
(user + system), median 0.53 s, over 18 runs one after another of
`ngspice -b run.sp` on the deck signoff wrote, under `/usr/bin/time`, one thread, on an 8-core
AMD EPYC host. signoff's own start-up and extraction are not in it. The entry is in
`docs/budget.md`.

## Not run

- Mismatch samples: not run (no row of this bench asks for them).
- The schematic netlist (`--schematic`): not run.
- Any supply other than 3.3 V: not run.
- The whole `signoff run` and `make test`: not run for this note; only `--only spec` above.
- The `lock` check with an added row: not run.
- A transmission-gate SW1, a dummy switch, other edge orders or gaps: not run.
- A bench capacitor of 298 fF, a figure once given for this bench (nine 16 fF units plus
  144 fF make 288 fF): one exploratory run at tt gave `v_inv` 1.50959 V, `t_az_ns` 13.82 ns, `dv_sw1_mv` -3.642 mV,
  `dv_ck_mv` -1.580 mV; the table above is at 288 fF.
