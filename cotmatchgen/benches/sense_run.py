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

import sys

from ..model import phases
from . import decks, sense
from .ngrun import command_bench, included


def run_deck(header: str, netlist: str, m: int, tmax_ns: float) -> str:
    """The sense deck with the header and netlist included and the largest step tmax_ns."""
    return included(decks.sense_deck(m), header, netlist, tmax_ns)


def main(argv: list[str] | None = None) -> int:
    return command_bench(
        argv, "sense_run", decks.sense_deck, decks.SENSE_RAW,
        lambda m: decks.sense_t_stop_ns(phases.sense_list(m)),
        lambda folder, netlist, m, rest: sense.main(["--dir", str(folder), *rest]))


if __name__ == "__main__":
    sys.exit(main())
