"""search_run: the search bench as a command bench (signoff's `command`, once per corner and
sample), so that a run that stops can be run again (cotmatchgen/benches/ngrun.py):

    python3 -m cotmatchgen.benches.search_run

It writes the search deck (decks.search_deck, the same text as the committed
benches/search.sp, which signoff's [[rebuilt]] holds equal to the generated one) with
$SIGNOFF_HEADER (models, temperature, seed, vdd) and $SIGNOFF_NETLIST included, into
$SIGNOFF_DIR, runs it with the fixed list of largest steps, then prints the figures of the
post-processor (python3 -m cotmatchgen.benches.search) and sim_attempts, sim_tmax_ns and
cpu_s. Exit 1 when a run fails or a figure cannot be read.
"""

from __future__ import annotations

import sys

from ..model import phases
from . import decks, search
from .ngrun import command_bench, included


def run_deck(header: str, netlist: str, m: int, tmax_ns: float) -> str:
    """The search deck with the header and netlist included and the largest step tmax_ns."""
    return included(decks.search_deck(m), header, netlist, tmax_ns)


def main(argv: list[str] | None = None) -> int:
    return command_bench(
        argv, "search_run", decks.search_deck, decks.RAW,
        lambda m: phases.LEAD_IN_NS + len(phases.search_list(m)) * phases.search_ns(),
        lambda folder, netlist, m, rest: search.main(
            ["--dir", str(folder), "--netlist", str(netlist), "--m", str(m), *rest]))


if __name__ == "__main__":
    sys.exit(main())
