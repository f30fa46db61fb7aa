"""Reading a bench deck as text, for the static deck tests (no simulation: signoff runs the
decks). Shared by the tests of the cnci, mirror and caparray decks."""

from __future__ import annotations

import re
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


class Deck:
    def __init__(self, name: str) -> None:
        self.path = BENCHES / name
        self.lines = self.path.read_text().splitlines()

    def title(self) -> str:
        first = self.lines[0]
        assert first.strip(), "the first line is the title and must not be blank"
        assert first[0] not in ".*+", f"the first line is a card or a comment, not a title: {first!r}"
        return first

    def cards(self) -> list[str]:
        """The lines after the title that are neither blank nor comments."""
        return [ln.strip() for ln in self.lines[1:] if ln.strip() and not ln.lstrip().startswith("*")]

    def control(self) -> list[str]:
        """The lines of the .control block, without comments."""
        body = self.cards()
        start = [i for i, ln in enumerate(body) if ln.lower() == ".control"]
        end = [i for i, ln in enumerate(body) if ln.lower() == ".endc"]
        assert len(start) == 1 and len(end) == 1 and start[0] < end[0], "one .control ... .endc block"
        return body[start[0] + 1:end[0]]

    def instances(self, cell: str) -> list[list[str]]:
        return [ln.split() for ln in self.cards() if ln[0] in "xX" and ln.split()[-1] == cell]

    def printed(self) -> set[str]:
        """Names that the control block prints: print, meas results and echo NAME = ..."""
        out: set[str] = set()
        for ln in self.control():
            words = ln.split()
            if words[0].lower() == "print":
                out.update(words[1:])
            elif words[0].lower() == "meas" and len(words) > 2:
                out.add(words[2])
            elif words[0].lower() == "echo":
                out.update(re.findall(r"(\w+)\s*=", ln))
        return out

    def copies(self, cell: str) -> list[str]:
        """Cards that include a file or define the cell: a deck must hold neither."""
        bad = []
        for ln in self.cards():
            w = ln.split()
            if w[0].lower() in (".lib", ".include", ".inc") or \
                    (w[0].lower() == ".subckt" and w[1].lower() == cell.lower()):
                bad.append(ln)
        return bad
