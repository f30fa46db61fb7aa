# cotmatchgen

A Hamming-distance match cell for a near-match lookup tile on IHP SG13G2, 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos), and the Python 3.11 library of typed layout primitives it is
built from. Each primitive is a frozen dataclass that writes its SPICE subcircuit, its GDS
(klayout.db) and its LEF. The detector is the clocked neuron-CMOS coincidence detector of
"Short-circuit-current reduction by using a clocked neuron CMOS inverter in a time-domain
data coincidence detector" (Sections 2.1 and 2.2), for m = 8 bits.

## Set-up and use

    python3 -m pip install ".[test]"   # klayout and pytest, pinned
    make                               # every GDS, netlist and LEF into build/, views renewed
    make test                          # pytest, then signoff on what was built, then the open items

`make test` is the test command; CI (`.ci/run`) installs what it uses, checks the tools and
calls it.

## Sign-off

The project needs the command `signoff` (installed on the machine; `signoff help`). It is
the project's sign-off: its DRC and LVS with the kit's decks, Magic extraction with
resistance, the benches on the extracted netlists over the locked corners, the LEF against
the GDS, and the committed views against the rebuilt ones. The project writes no check of its
own for what signoff checks. The configuration is `signoff/cotmatch.toml`; it includes
`signoff/cotmatch.limits.toml`, an equal copy of the locked specification, which is never
edited here.

signoff's last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that all that failed stands in `signoff/pending`, the one list of open items, which
`make test` prints; no release is cut while it holds a row.

## What is built (see signoff/pending for what is not)

- `cotmatchgen/primitives`: `HvMos` (refuses NMOS l < 0.6 um and PMOS l < 0.5 um, the
  lengths from which the kit rates VGS to 3.3 V), `MosSwitch` (NMOS, PMOS or transmission
  gate, optional half-size dummy), `GuardRing` (p+ substrate ring, n+ n-well ring),
  `CapArray` (unit cap_cmim in common centroid with a dummy ring, shared TopMetal1 top
  plate; notes in `docs/caparray.md`), `Rppd` (the kit's rppd, straight or bent once).
- `cotmatchgen/cells/cnci.py`: the clocked neuron inverter with its reset switch, laid out in
  two guard rings; bench `benches/cnci.sp`; notes in `docs/cnci.md`.
- Own checks, run by `make test`: `python -m cotmatchgen check pcells` (each drawn device
  against the kit's SG13_dev PCell, in `klayout -zz -r`) and `python -m cotmatchgen check
  rings` (every MOS gate inside a closed guard ring of its kind).
- Faults planted by signoff in a copy (`tests/faults/`): `cap_spacing` (caught by drc),
  `ring_deleted` (caught by the ring check).
- Committed views (generated; each file names its generator): `views/spice/`, `views/lef/`,
  and the layout picture `docs/img/cnci.png` (`make pictures`).
- Design notes: `docs/` (review table, CI budget, cell notes); the cases of the second review
  of the plan: `doc/design_review.rst`.

## Rules the project keeps

- Open items stand only in `signoff/pending`. It may only drop or narrow the locked rows and
  add rows whose reason starts with 'tool:' (signoff itself wrong or unable to serve). A row
  once met fails CI when missed; no limit or gate is ever eased.
- A check or measurement that the project writes is product code with short tests: a case
  just past each limit, unequal values in both orders where it picks a worst, and a missing
  or garbled input, which must fail. A check that can't run fails.
- A planted bug is a patch under `tests/faults/` applied to a copy, whose first lines say it is
  a deliberate test bug. A failing own test stays in and is listed as `miss:own:NAME`.
- Own test inputs are in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`.
- GDS, waveforms and extraction output are never committed; generated views are committed
  with their generator.
