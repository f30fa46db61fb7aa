"""The phase model (cotmatchgen/model/phases.py) against a schematic-level ngspice run of the
detector at one point, tt 27 C, 3.3 V, DH = 3 (architecture, Section 2, model): V(GF) in
compare within 5 % of the step and t(3) within 10 %, the limits of the own rows model_vgf and
model_t3 of signoff/cotmatch.toml, which repeat the comparison on every signoff run. The test
plants a factor of 2 in C, in C_TOT and in the ramp current, the bias step with its sign
swapped and t(3) read from the ramp window's closing edge, and asserts that each fails a row.

The run: the searches up0 to up3 of the search list with the bench's own deck generator,
ngspice with the kit's tt models (cornerMOShv mos_tt, cornerRES res_typ, cornerCAP cap_typ)
and the kit's OSDI start-up lines, one thread. It needs ngspice and $PDK_ROOT: without them
the test fails (a check that can't run is no pass).
"""

from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from cotmatchgen.benches import decks, ngrun, raw, search
from cotmatchgen.cells.detector import Detector
from cotmatchgen.model import phases

NS = 1e-9


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the model check needs the kit's ngspice models"
    k = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert k.is_dir(), f"no ngspice folder of the kit at {k}"
    return k


def run_up(tmp: Path, labels: tuple[str, ...],
           monkeypatch: pytest.MonkeyPatch) -> tuple[raw.Trace, list[phases.Search]]:
    """The searches `labels` on the schematic at tt, run as the search bench runs its deck: a run
    that stops with "Timestep too small" is run again with the next largest step of
    ngrun.TMAX_TRIES_NS (in issue 16 a trial setting, trtol 12, made this tt run on the
    schematic stop once at 2 ns); any other error fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    k = kit()
    det = Detector()
    (tmp / "cells.spice").write_text(det.spice())
    ss = [s for s in phases.search_list(8) if s.label in labels]
    body = decks.search_deck(8, ss).split("\n")
    models = k / "models"
    head = [body[0],
            f".lib {models}/cornerMOShv.lib mos_tt",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            ".temp 27", ".param vdd=3.3", ".include cells.spice"]
    osdi = sorted((k / "osdi").glob("*.osdi"))
    assert osdi, "the kit's OSDI models are missing"
    (tmp / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    + "".join(f"osdi {p}\n" for p in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp))
    monkeypatch.setenv("PDK", "ihp-sg13g2")

    def write(tmax_ns: float) -> Path:
        lines = decks.with_tmax(body, tmax_ns)
        (tmp / "run.sp").write_text("\n".join(head + lines[1:]))
        return tmp / "run.sp"
    t_stop = (phases.LEAD_IN_NS + len(ss) * phases.search_ns()) * NS
    r = ngrun.simulate_tries(write, decks.RAW, t_stop)
    print(f"attempts {r.attempts}, largest step {r.tmax_ns:g} ns")
    return raw.read(r.raw), ss


def test_model_against_ngspice_at_dh3(tmp_path, monkeypatch):
    tr, ss = run_up(tmp_path, ("up0", "up1", "up2", "up3"), monkeypatch)
    vdd = 3.3
    starts = [phases.LEAD_IN_NS * NS + k * phases.search_ns() * NS for k in range(len(ss))]
    reads = {s.label: search.read_search(tr, s, t0, vdd) for s, t0 in zip(ss, starts)}
    caps = search.caps_from_netlist(str(tmp_path / "cells.spice"), "tt", 8, Detector().name)
    i_ua = Detector().mirror.i_out_solved(vdd=vdd) * 1e6
    res = search.model_check(reads["up0"], reads["up1"], reads["up3"], caps, vdd, i_ua)
    print(res)
    assert abs(res["model_vgf_err_pct"]) <= 5.0
    assert abs(res["model_t3_err_pct"]) <= 10.0
    # The rows of signoff/cotmatch.toml that repeat this comparison on every run: each planted
    # error below must fail one of them at its limit.
    lim = model_limits()
    assert abs(res["model_vgf_err_pct"]) <= lim["model_vgf"]
    assert abs(res["model_t3_err_pct"]) <= lim["model_t3"]
    r0, r1, r3 = reads["up0"], reads["up1"], reads["up3"]

    def fails(r: dict[str, float]) -> bool:
        return (abs(r["model_vgf_err_pct"]) > lim["model_vgf"]
                or abs(r["model_t3_err_pct"]) > lim["model_t3"])

    # a factor of 2 in C (every input capacitor doubled, C_TOT kept) and in C_TOT
    c2 = search.Caps({n: 2 * c for n, c in caps.inputs.items()}, caps.c_tot_ff, caps.c_mout_ff)
    assert fails(search.model_check(r0, r1, r3, c2, vdd, i_ua))
    ct2 = search.Caps(caps.inputs, 2 * caps.c_tot_ff, caps.c_mout_ff)
    assert fails(search.model_check(r0, r1, r3, ct2, vdd, i_ua))
    # a factor of 2 in the ramp current
    assert fails(search.model_check(r0, r1, r3, caps, vdd, 2 * i_ua))
    # the bias step with its sign swapped: V_INV - C/C_TOT (VDD - V_INV) in place of +
    mod = phases.Model(8, caps.c_unit_ff, caps.c_tot_ff, r0.v_inv, vdd, i_ua, v_trip=r1.v_trip,
                       c_mout_ff=caps.c_mout_ff, v_hold=r3.v_hold_end)
    k = caps.c_unit_ff / caps.c_tot_ff
    v_swapped = mod.v_gf("compare", 3) - 2 * k * (vdd - r0.v_inv)
    assert abs(r3.v_open - v_swapped) / mod.step_v * 100 > lim["model_vgf"]
    # the ramp read from its other edge: t(3) counted from the close of the ramp window
    t3_swapped = r3.t_trip / NS - dict((n, t) for n, t, _ in phases.PHASES)["ramp"]
    assert abs(100 * (t3_swapped / mod.delay_ns(3) - 1)) > lim["model_t3"]


def model_limits() -> dict[str, float]:
    """The max of the own rows model_vgf and model_t3 in signoff/cotmatch.toml (the rows that
    signoff judges on the search bench at tt)."""
    import tomllib
    cfg = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "cotmatch.toml")
                        .read_text())
    rows = {r["name"]: r for r in cfg.get("spec", [])}
    missing = [n for n in ("model_vgf", "model_t3") if n not in rows]
    assert not missing, f"rows {missing} are not in signoff/cotmatch.toml"
    return {n: float(rows[n]["max"]) for n in ("model_vgf", "model_t3")}
