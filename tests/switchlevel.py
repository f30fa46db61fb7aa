"""Switch-level evaluation of a gate's device table (cotmatchgen/cells/logic.py FUNCTIONS), the
reference of the gate tests (tests/test_xor.py, tests/test_detector.py)."""

from __future__ import annotations


def evaluate(devices, inputs: tuple[str, ...], values: dict[str, int]) -> dict[str, int]:
    """Every driven net's value: a net is pulled to VSS through conducting NMOS (gate 1) and to
    VDD through conducting PMOS (gate 0); exactly one of the two must reach it. Nets are solved
    once the gates of all devices are known, stage by stage; a net pulled both ways (a short) or
    neither way (floating) fails the assertion."""
    known = {"VDD": 1, "VSS": 0, **{i: values[i] for i in inputs}}
    driven = sorted({g for _, _, _, g, _ in devices if g not in known} |
                    {d for _, _, d, _, _ in devices if d in ("G", "Y")})
    while driven:
        progress = False
        for net in list(driven):
            # the devices that may carry current to or from this net: every device whose
            # gate is known; solve the net only when none of its neighbours waits on a gate
            edges = {"n": [], "p": []}
            waiting = False
            for _, kind, d, g, s in devices:
                if g not in known:
                    if net in (d, s):
                        waiting = True
                    continue
                if (kind == "n" and known[g] == 1) or (kind == "p" and known[g] == 0):
                    edges[kind].append((d, s))
            if waiting:
                continue

            def reaches(kind: str, rail: str) -> bool:
                seen, todo = {net}, [net]
                while todo:
                    a = todo.pop()
                    for d, s in edges[kind]:
                        for x, y in ((d, s), (s, d)):
                            if x == a and y not in seen:
                                if y == rail:
                                    return True
                                if y not in ("VDD", "VSS"):
                                    seen.add(y)
                                    todo.append(y)
                return False

            down, up = reaches("n", "VSS"), reaches("p", "VDD")
            assert down != up, f"{net} at {values}: pulled down {down}, pulled up {up}"
            known[net] = 0 if down else 1
            driven.remove(net)
            progress = True
        assert progress, f"nets {driven} never settle at {values}"
    return known
