"""The phase model (cotmatchgen/model/phases.py) against a schematic-level ngspice run of the
detector at one point, tt 27 C, 3.3 V, DH = 3 (architecture, Section 2, model): V(GF) in
compare within 5 % of the step and t(3) within 10 %. Tight enough to catch a factor of 2, a
swapped sign or a swapped edge: a factor of 2 in C moves V(GF) at DH = 3 by 1.5 steps.

The run: the searches up0 to up3 of the search list with the bench's own deck generator,
ngspice with the kit's tt models (cornerMOShv mos_tt, cornerRES res_typ, cornerCAP cap_typ)
and the kit's OSDI start-up lines, one thread. It needs ngspice and $PDK_ROOT: without them
the test fails (a check that can't run is no pass).
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cotmatchgen.benches import decks, gfcap, raw, search
from cotmatchgen.cells.detector import Detector
from cotmatchgen.model import phases

NS = 1e-9


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the model check needs the kit's ngspice models"
    k = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert k.is_dir(), f"no ngspice folder of the kit at {k}"
    return k


def run_up(tmp: Path, labels: tuple[str, ...]) -> tuple[raw.Trace, list[phases.Search]]:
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
    (tmp / "run.sp").write_text("\n".join(head + body[1:]))
    osdi = sorted((k / "osdi").glob("*.osdi"))
    assert osdi, "the kit's OSDI models are missing"
    (tmp / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    + "".join(f"osdi {p}\n" for p in osdi))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, env=env, capture_output=True,
                          text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log and "too small" not in log, log[-2000:]
    return raw.read(tmp / decks.RAW), ss


def test_model_against_ngspice_at_dh3(tmp_path):
    tr, ss = run_up(tmp_path, ("up0", "up1", "up2", "up3"))
    vdd = 3.3
    starts = [phases.LEAD_IN_NS * NS + k * phases.search_ns() * NS for k in range(len(ss))]
    reads = {s.label: search.read_search(tr, s, t0, vdd) for s, t0 in zip(ss, starts)}
    g = gfcap.read_gf(tmp_path / "cells.spice", corner="tt")
    caps = search.Caps({n: c.total_ff for n, c in g.inputs.items()}, g.c_tot_ff)
    i_ua = Detector().mirror.i_out(vdd=vdd) * 1e6
    res = search.model_check(reads["up0"], reads["up1"], reads["up3"], caps, vdd, i_ua)
    print(res)
    assert abs(res["model_vgf_err_pct"]) <= 5.0
    assert abs(res["model_t3_err_pct"]) <= 10.0
    # a factor of 2 in the ramp current or a swapped sign of the step would not pass
    mod2 = search.model_check(reads["up0"], reads["up1"], reads["up3"], caps, vdd, 2 * i_ua)
    assert abs(mod2["model_t3_err_pct"]) > 10.0
    swapped = phases.Model(8, caps.c_unit_ff, caps.c_tot_ff, reads["up0"].v_inv, vdd, i_ua)
    v_wrong = reads["up0"].v_inv + 3 * swapped.step_v   # equation (8) with the sign swapped
    assert abs(reads["up3"].v_open - v_wrong) / swapped.step_v > 0.05
