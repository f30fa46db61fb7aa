"""sense_run: the sense bench as a command bench (signoff's `command`, once per corner and
sample), as search_run runs the search bench:

    python3 -m cotmatchgen.benches.sense_run

It writes the sense deck (decks.sense_deck, the same text as the committed benches/sense.sp,
which signoff's [[rebuilt]] holds equal to the generated one) with $SIGNOFF_HEADER (models,
temperature, seed, vdd) and $SIGNOFF_NETLIST included, into $SIGNOFF_DIR, runs it with the
fixed list of largest steps of ngrun.py (a run that ngspice stops with "Timestep too small" is
run again with the next), then prints the figures of the post-processor (python3 -m
cotmatchgen.benches.sense) and sim_attempts, sim_tmax_ns and cpu_s. Exit 1 when a run fails or
a figure cannot be read.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from ..model import phases
from . import decks, sense
from .ngrun import SimulationError, simulate_tries

NS = 1e-9


def run_deck(header: str, netlist: str, m: int, tmax_ns: float) -> str:
    """The sense deck with the header and netlist included and the largest step tmax_ns."""
    body = decks.with_tmax(decks.sense_deck(m).split("\n"), tmax_ns)
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.benches.sense_run")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    ap.add_argument("--m", type=int, default=8)
    a, rest = ap.parse_known_args(argv)
    try:
        if not a.netlist or not a.header:
            raise ValueError("needs --netlist and --header (or SIGNOFF_NETLIST and SIGNOFF_HEADER)")
        folder = Path(a.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = Path(a.header).resolve(), Path(a.netlist).resolve()
        for p in (header, netlist):
            if not p.is_file():
                raise FileNotFoundError(f"{p.name}: missing")
        deck = folder / "sense_run.sp"

        def write(tmax: float) -> Path:
            deck.write_text(run_deck(os.path.relpath(header, folder),
                                     os.path.relpath(netlist, folder), a.m, tmax))
            return deck
        t_stop = decks.sense_t_stop_ns(phases.sense_list(a.m)) * NS
        r = simulate_tries(write, decks.SENSE_RAW, t_stop)
    except (ValueError, FileNotFoundError, SimulationError, OSError) as e:
        print(f"sense_run: {e}", file=sys.stderr)
        return 1
    rc = sense.main(["--dir", str(folder), *rest])
    if rc:
        return rc
    print(f"sim_attempts = {r.attempts}")
    print(f"sim_tmax_ns = {r.tmax_ns:g}")
    print(f"cpu_s = {r.cpu_s:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
