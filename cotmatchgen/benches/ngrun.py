"""ngspice runs of the command benches (search, charge), with a fixed list of largest steps.

A run of the detector may stop with "Timestep too small" at a decision in the ramp
(docs/cotmatch8.md, Section 7: with the sizing of issue 10, 4 of 48 runs of the search bench on
the schematic stopped once, one of them twice; the trouble is reported at node OUT). No
simulator setting tried removed the stops; a run whose largest step differs slightly passes
the same instant. So a run that stops with
that message, and only with it, is run again from the start with the next largest step of
TMAX_TRIES_NS; every other error fails at once, and a run that stops at every step of the list
fails. The figures come from the first run that finishes, whose log holds no error; the bench
prints how many runs it took and the largest step of the one it used. The list is fixed: no
step is chosen by a count of seconds or at random.
"""

from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .decks import with_tmax
from .raw import read

# the deck's own largest step first (decks.TMAX_NS), then four smaller ones
TMAX_TRIES_NS: tuple[float, ...] = (2.0, 1.7, 1.3, 1.1, 0.9)

# lines of an ngspice log that void a run (as signoff reads them)
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                       r"interrupted due to error|Timestep too small|no such command|"
                       r"Unable to open input file", re.M)
STOP = re.compile(r"Timestep too small")


class SimulationError(RuntimeError):
    """An ngspice run failed; `stopped` when only by "Timestep too small"."""

    def __init__(self, msg: str, stopped: bool = False, cpu_s: float = 0.0) -> None:
        super().__init__(msg)
        self.stopped = stopped
        self.cpu_s = cpu_s


@dataclass(frozen=True)
class Run:
    deck: Path
    raw: Path
    log: Path
    cpu_s: float          # user + system of every attempt, this one included
    attempts: int = 1
    tmax_ns: float = TMAX_TRIES_NS[0]


def run_ngspice(deck_path: Path) -> tuple[str, float, int, list[str]]:
    """ngspice -b on the deck in its folder, its log beside it (DECK.log): the log's text, the
    CPU seconds of the run, its exit code and the error lines of the log (LOG_ERROR)."""
    log = deck_path.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=fh,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    return text, cpu, done.returncode, [m.group(0).strip() for m in LOG_ERROR.finditer(text)]


def simulate(deck_path: Path, raw_name: str, t_stop_s: float) -> Run:
    """ngspice -b on the deck in its folder; fails on an exit code, an error line in the log,
    no waveform or a waveform that stops short."""
    folder = deck_path.parent
    log = deck_path.with_suffix(".log")
    raw_path = folder / raw_name
    if raw_path.exists():
        raw_path.unlink()
    text, cpu, rc, errors = run_ngspice(deck_path)
    if rc != 0 or errors:
        # a stop also prints "simulation(s) aborted" and the empty-netlist lines after it
        stopped = bool(STOP.search(text))
        why = errors[0] if errors else f"exit code {rc}"
        if stopped:
            why = STOP.search(text).group(0)
        raise SimulationError(f"{deck_path.name}: the simulation failed ({why}); see {log.name}",
                              stopped, cpu)
    tr = read(raw_path)
    if tr.time[-1] < t_stop_s * (1 - 1e-9):
        raise SimulationError(f"{raw_path.name}: the run stops at {tr.time[-1]:.6g} s, before "
                              f"{t_stop_s:.6g} s")
    return Run(deck_path, raw_path, log, cpu)


def simulate_tries(write_deck: Callable[[float], Path], raw_name: str, t_stop_s: float,
                   run: Callable[[Path, str, float], Run] = simulate) -> Run:
    """Write the deck for each largest step of TMAX_TRIES_NS in turn (write_deck(tmax_ns)
    returns its path) and run it, until one run finishes. Only a stop ("Timestep too small")
    moves on to the next step; the log of each stopped attempt is kept beside the deck."""
    cpu = 0.0
    last: SimulationError | None = None
    for k, tmax in enumerate(TMAX_TRIES_NS, start=1):
        deck = write_deck(tmax)
        try:
            r = run(deck, raw_name, t_stop_s)
        except SimulationError as e:
            log = deck.with_suffix(".log")
            if log.exists():
                log.rename(log.with_name(f"{log.stem}.stop{k}.log"))
            if not e.stopped:
                raise
            cpu += e.cpu_s
            last = e
            continue
        return Run(r.deck, r.raw, r.log, cpu + r.cpu_s, k, tmax)
    raise SimulationError(f"every largest step of {TMAX_TRIES_NS} ns stopped; last: {last}",
                          stopped=True)


def bench_paths(run_dir: str, header: str, netlist: str) -> tuple[Path, Path, Path]:
    """The run folder (made if missing), the header and the netlist of a command bench, as
    absolute paths; a header or netlist that is not a file raises FileNotFoundError."""
    folder = Path(run_dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    h, n = Path(header).resolve(), Path(netlist).resolve()
    for p in (h, n):
        if not p.is_file():
            raise FileNotFoundError(f"{p.name}: missing")
    return folder, h, n


def included(deck_text: str, header: str, netlist: str, tmax_ns: float) -> str:
    """A generated deck with the header and netlist included after its title line and the
    largest step tmax_ns on its tran line."""
    body = with_tmax(deck_text.split("\n"), tmax_ns)
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:])


def command_bench(argv: list[str] | None, name: str, deck_text: Callable[[int], str],
                  raw_name: str, t_stop_ns: Callable[[int], float],
                  post: Callable[[Path, Path, int, list[str]], int]) -> int:
    """The main of a command bench that signoff runs once per corner and sample (search_run,
    sense_run): NAME.sp, the generated deck deck_text(m) with $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST included, written into $SIGNOFF_DIR and run with the largest steps of
    TMAX_TRIES_NS (simulate_tries); then post(folder, netlist, m, the other arguments) prints the
    post-processor's figures, and sim_attempts, sim_tmax_ns and cpu_s follow. Exit 1 when an
    input is missing, a run fails or the post-processor fails."""
    ap = argparse.ArgumentParser(prog=f"python3 -m cotmatchgen.benches.{name}")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    ap.add_argument("--m", type=int, default=8)
    a, rest = ap.parse_known_args(argv)
    try:
        if not a.netlist or not a.header:
            raise ValueError("needs --netlist and --header (or SIGNOFF_NETLIST and SIGNOFF_HEADER)")
        folder, header, netlist = bench_paths(a.dir, a.header, a.netlist)
        deck = folder / f"{name}.sp"

        def write(tmax: float) -> Path:
            deck.write_text(included(deck_text(a.m), os.path.relpath(header, folder),
                                     os.path.relpath(netlist, folder), tmax))
            return deck
        r = simulate_tries(write, raw_name, t_stop_ns(a.m) * 1e-9)
    except (ValueError, FileNotFoundError, SimulationError, OSError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        return 1
    rc = post(folder, netlist, a.m, rest)
    if rc:
        return rc
    print(f"sim_attempts = {r.attempts}")
    print(f"sim_tmax_ns = {r.tmax_ns:g}")
    print(f"cpu_s = {r.cpu_s:.3f}")
    return 0
