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
| **total** | | 54 | **32.2 of 3,000** | |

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

Not measured yet: the mirror, search, charge, sense and latch benches (not built), the fault
entries' reruns, and a whole `.ci/run` on a 2-core machine (not run).
