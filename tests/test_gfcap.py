"""gfcap, the reader of the capacitances on the floating gate GF.

Own inputs: tests/cases/gfcap_hier.spice (hierarchical, as Detector().spice() writes) and
tests/cases/gfcap_flat.spice (flat, as Magic writes), each against the hand calculation below;
a capacitor halved; the cap corners against cornerCAP.lib read here; each limit the reader
judges, at it and just past it; garbled lines, a missing file, no GF net, an input without a
capacitor, a missing top cell, an unknown model, and kit files with a parameter missing, each
failing. The kit's files are read from $PDK_ROOT; without them these tests fail.

Kit values used by hand (sg13g2_moshv_parm.lib, cornerMOShv.lib mos_tt multipliers 1.0000):
  eps0 epsroxo = 8.8541878128e-12 x 3.9 = 3.453133e-11 F/m
  NMOS toxo = toxovo = 7.4256 nm: Cox = 4.650309 fF/um2; lov 63.866 nm (pre_layout 1),
       53.866 nm (pre_layout 0); cjorbot 0.85856 fF/um2; cjorsti 0.024557 fF/um
  PMOS toxo = toxovo = 6.945 nm: Cox = 4.972114 fF/um2; lov 34.71 nm (pre_layout 1),
       10.71 nm (pre_layout 0); cjorbot 0.8095 fF/um2; cjorsti 0.042583 fF/um
  unit cap_cmim 3.215 x 3.215 um at typical: 1.5 x 10.336225 + 0.04 x 2 x 6.43 = 16.0187375 fF
"""

from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

from cotmatchgen.benches import capread, gfcap

CASES = Path(__file__).resolve().parent / "cases"
HIER = CASES / "gfcap_hier.spice"
FLAT = CASES / "gfcap_flat.spice"
HIER_IN = ("I0", "I1", "I2")
UNIT = 1.5 * 3.215 * 3.215 + 0.04 * 2 * (2 * 3.215)      # 16.0187375 fF
COXN, COXP = 4.650309, 4.972114                          # fF/um2

# Hand calculation of gfcap_hier at typical, 3.3 V:
#   inputs: I0 = UNIT + 0.5 wiring = 16.5187375; I1 = I2 = UNIT = 16.0187375 fF
#   C = (16.5187375 + 2 x 16.0187375) / 3 = 16.1854042 fF
#   MIM on GF: 3 UNIT + 2 UNIT (dummies on VSS) = 80.0936875 fF; wiring on GF 0.5 + 1.5 = 2.0 fF
#     (I0-I1 2 fF and XG/GF-VSS 1 fF are not on the top's GF)
#   XG/XM1, NMOS gate on GF, w 1 l 0.6 m 2: high 2 x 1 x (0.6 + 2 x 0.063866) x 4.650309 = 6.768357
#                                          low  2 x 1 x 2 x 0.063866 x 4.650309 = 1.187986
#   XSW, PMOS drain on GF, w 1 l 0.5: overlap 1 x 0.03471 x 4.972114 = 0.172582;
#     junction 1 x 0.34 x 0.8095 + 2 x (1 + 0.34) x 0.042583 = 0.275230 + 0.114122 = 0.389352
#   devices: high 6.768357 + 0.172582 + 0.389352 = 7.330291; low 1.187986 + 0.172582 = 1.360568
#   C_TOT = 80.0936875 + 2.0 + 7.330291 = 89.423979 fF
#   step = 16.1854042 / 89.423979 x 3.3 = 0.597288 V (the device bound's low end: 83.454256 fF)
H_C, H_CTOT, H_STEP = 16.1854042, 89.423979, 0.597288
H_DEV = (1.360568, 7.330291)

# Hand calculation of gfcap_flat at typical, 3.3 V (pre_layout = 0, as= .. given):
#   inputs: 9 x UNIT, G3 + 0.2 wiring: C = UNIT + 0.2 / 9 = 16.0409597 fF
#   MIM on GF: 25 UNIT = 400.4684375 fF; wiring 0.2 (G3) + 0.8 (substrate) = 1.0 fF
#   X0 PMOS gate, w 2 l 0.5: 2 x (0.5 + 2 x 0.01071) x 4.972114 = 5.185119 (low 0.213005)
#   X1 NMOS gate, w 1 l 0.6: 1 x (0.6 + 2 x 0.053866) x 4.650309 = 3.291172 (low 0.500987)
#   X2 NMOS source, w 0.5: overlap 0.5 x 0.053866 x 4.650309 = 0.125247;
#     junction 0.17 x 0.85856 + 1.68 x 0.024557 = 0.145955 + 0.041256 = 0.187211
#   devices 8.788749; C_TOT = 400.4684375 + 1.0 + 8.788749 = 410.257187 fF
#   step = 16.0409597 / 410.257187 x 3.3 = 0.1290292 V
F_C, F_CTOT, F_STEP = 16.0409597, 410.257187, 0.1290292
# G4 halved (l = 1.6075 um): 1.5 x 3.215 x 1.6075 + 0.04 x 2 x 4.8225 = 8.1379688 fF (0.508 UNIT)
#   C = (8 x UNIT + 8.1379688 + 0.2) / 9 = 15.1653187 fF (x 0.94541, about 1 - 1/18)
#   C_TOT = 410.257187 - UNIT + 8.1379688 = 402.376418 fF; step = 0.1243750 V (x 0.96393)
HALF, HALF_C, HALF_CTOT, HALF_STEP = 8.1379688, 15.1653187, 402.376418, 0.1243750


def edited(tmp_path: Path, case: Path, old: str, new: str) -> Path:
    """A copy of a case with one text replaced (the text must be there)."""
    text = case.read_text()
    assert old in text, f"{old!r} is not in {case.name}"
    p = tmp_path / case.name
    p.write_text(text.replace(old, new, 1))
    return p


def hier(path: Path = HIER, **kw) -> gfcap.GfCaps:
    return gfcap.read_gf(path, top="gftop", inputs=HIER_IN, **kw)


def flat(path: Path = FLAT, **kw) -> gfcap.GfCaps:
    return gfcap.read_gf(path, top="gfflat9", **kw)


# the kit
def test_kit_oxide_read_from_the_kit():
    k = gfcap.kit_mos()
    assert k.multipliers["sg13g2_hv_nmos_toxo"] == 1.0
    assert k.pre_layout == {"sg13_hv_nmos": 1, "sg13_hv_pmos": 1}
    n, p = k.oxide("sg13_hv_nmos"), k.oxide("sg13_hv_pmos")
    assert (n.cox_ff_um2, p.cox_ff_um2) == pytest.approx((COXN, COXP), rel=1e-6)
    assert (n.cov_ff_um2, p.cov_ff_um2) == pytest.approx((COXN, COXP), rel=1e-6)
    assert (n.lov_um, p.lov_um) == pytest.approx((0.063866, 0.03471), rel=1e-9)
    assert (k.oxide("sg13_hv_nmos", 0).lov_um, k.oxide("sg13_hv_pmos", 0).lov_um) == \
        pytest.approx((0.053866, 0.01071), rel=1e-9)
    assert (n.cjorbot_ff_um2, n.cjorsti_ff_um) == pytest.approx((0.85856, 0.024557), rel=1e-9)
    assert (p.cjorbot_ff_um2, p.cjorsti_ff_um) == pytest.approx((0.8095, 0.042583), rel=1e-9)


def kit_copy(tmp_path: Path) -> Path:
    src = gfcap.kit_models_dir()
    d = tmp_path / "models"
    d.mkdir()
    for f in ("sg13g2_moshv_parm.lib", "sg13g2_moshv_mod.lib", "cornerMOShv.lib"):
        shutil.copy(src / f, d / f)
    return d


def test_kit_file_missing_or_incomplete(tmp_path, monkeypatch):
    d = kit_copy(tmp_path)
    assert gfcap.kit_mos(d).oxide("sg13_hv_pmos").lov_um == pytest.approx(0.03471)
    parm = d / "sg13g2_moshv_parm.lib"
    text = parm.read_text()
    # the PMOS model without lov
    parm.write_text(re.sub(r"(\.model sg13g2_hv_pmos_psp .*?)\blov(\s*=)", r"\1lxv\2", text,
                           count=1, flags=re.S))
    with pytest.raises(ValueError, match="sg13g2_hv_pmos_psp sets no lov"):
        gfcap.kit_mos(d)
    # toxo a thousand times too large
    parm.write_text(text.replace("'7.4256e-09*sg13g2_hv_nmos_toxo'", "'7.4256e-06*sg13g2_hv_nmos_toxo'", 1))
    with pytest.raises(ValueError, match="toxo = 7.4256e-06 is outside"):
        gfcap.kit_mos(d).oxide("sg13_hv_nmos")
    # a multiplier that mos_tt does not set
    parm.write_text(text.replace("'7.4256e-09*sg13g2_hv_nmos_toxo'", "'7.4256e-09*sg13g2_hv_nmos_toxq'", 1))
    with pytest.raises(ValueError, match="uses sg13g2_hv_nmos_toxq, which has no value"):
        gfcap.kit_mos(d).oxide("sg13_hv_nmos")
    parm.unlink()
    with pytest.raises(FileNotFoundError, match="sg13g2_moshv_parm.lib: the kit's file is missing"):
        gfcap.kit_mos(d)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        gfcap.kit_models_dir()


@pytest.mark.parametrize("expr,msg", [
    ("2**3", "cannot evaluate"), ("a ? 1 : 2", "cannot read"), ("1/(1-x)", "divides by zero"),
    ("y*2", "uses y"), ("max(1,2)", "cannot evaluate"),
])
def test_expressions_refused(expr, msg):
    with pytest.raises(ValueError, match=msg):
        gfcap.evaluate(expr, {"x": 1.0}, "here")


def test_expressions_read():
    assert gfcap.evaluate("'6.3866e-08 -((1-pre_layout)*1e-08 )'", {"pre_layout": 0.0}, "h") == \
        pytest.approx(5.3866e-08)
    assert gfcap.evaluate("-2*X + 1", {"x": 3.0}, "h") == -5.0


# the hand calculations
def test_hierarchical_case_against_hand_calculation():
    r = hier()
    assert list(r.inputs) == ["I0", "I1", "I2"]
    assert r.input("I0").mim_ff == pytest.approx(UNIT, rel=1e-9)
    assert r.input("I0").wiring_gf_ff == pytest.approx(0.5, rel=1e-9)
    assert r.input("I0").total_ff == pytest.approx(UNIT + 0.5, rel=1e-9)
    assert r.input("I1").total_ff == pytest.approx(UNIT, rel=1e-9)
    assert r.mim_ff == pytest.approx({"I0": UNIT, "I1": UNIT, "I2": UNIT, "VSS": 2 * UNIT})
    assert r.wire_ff == pytest.approx({"I0": 0.5, "VSS": 1.5})
    assert r.c_ff == pytest.approx(H_C, rel=1e-7)
    assert r.device_bound_ff == pytest.approx(H_DEV, rel=1e-5)
    assert r.c_tot_ff == pytest.approx(H_CTOT, rel=1e-6)
    assert r.predicted_step_v(3.3) == pytest.approx(H_STEP, rel=1e-5)
    assert r.c_tot_bound_ff == pytest.approx((H_CTOT - H_DEV[1] + H_DEV[0], H_CTOT), rel=1e-6)


def test_hierarchy_names_and_scope():
    r = hier()
    assert [(d.name, d.on_gf, d.m) for d in r.devices] == [("XG/XM1", "g", 2), ("XSW", "d", 1)]
    _, placed = gfcap.flatten(gfcap.parse(HIER), "gftop")
    cgf = [p for p in placed if p.name == "XG/CGF"]
    assert cgf and cgf[0].nets == ("XG/GF", "VSS")   # the inner GF, not the top's
    assert {p.name for p in placed if p.kind == "mim"} == {"XARR/XC0", "XARR/XC1", "XARR/XC2", "XARR/XCD"}
    assert r.skipped == ("8: .include models_not_followed.lib",)


def test_flat_case_against_hand_calculation():
    r = flat()
    assert list(r.inputs) == list(gfcap.INPUTS)
    assert r.input("G3").total_ff == pytest.approx(UNIT + 0.2, rel=1e-9)
    assert r.wire_ff == pytest.approx({"G3": 0.2, "substrate": 0.8})
    assert r.mim_ff["VSS"] == pytest.approx(16 * UNIT, rel=1e-9)
    assert [(d.name, d.on_gf, d.pre_layout) for d in r.devices] == \
        [("X0", "g", 0), ("X1", "g", 0), ("X2", "s", 0)]
    assert [d.high_ff for d in r.devices] == pytest.approx([5.185119, 3.291172, 0.312458], rel=1e-5)
    assert r.c_ff == pytest.approx(F_C, rel=1e-7)
    assert r.c_tot_ff == pytest.approx(F_CTOT, rel=1e-6)
    assert r.predicted_step_v(3.3) == pytest.approx(F_STEP, rel=1e-5)
    # a factor of 2 anywhere in the device part would move C_TOT by at least 0.3 fF
    assert abs(r.c_tot_ff - F_CTOT) < 0.01


def test_half_capacitor_moves_the_unit_by_one_eighteenth(tmp_path):
    p = edited(tmp_path, FLAT, "X7 GF__label6xt1 G4 cap_cmim l=3.215u w=3.215u",
               "X7 GF__label6xt1 G4 cap_cmim l=1.6075u w=3.215u")
    full, half = flat(), flat(p)
    assert half.input("G4").total_ff == pytest.approx(HALF, rel=1e-7)
    assert half.input("G4").total_ff / full.input("G4").total_ff == pytest.approx(0.5, abs=0.01)
    assert half.c_ff == pytest.approx(HALF_C, rel=1e-7)
    assert half.c_ff / full.c_ff == pytest.approx(1 - 1 / 18, abs=0.002)
    assert half.c_tot_ff == pytest.approx(HALF_CTOT, rel=1e-6)
    moved = half.predicted_step_v(3.3) / full.predicted_step_v(3.3)
    assert half.predicted_step_v(3.3) == pytest.approx(HALF_STEP, rel=1e-5)
    assert 1 - 1 / 18 < moved < 1 - 1 / 36      # C_TOT falls too; nowhere near a half step
    # the other inputs are unchanged
    assert half.input("G5").total_ff == full.input("G5").total_ff


def test_input_order_does_not_change_the_unit():
    a = flat()
    b = gfcap.read_gf(FLAT, top="gfflat9", inputs=tuple(reversed(gfcap.INPUTS)))
    assert b.c_ff == pytest.approx(a.c_ff, rel=1e-12)
    assert list(b.inputs) == list(reversed(gfcap.INPUTS))
    c = hier()
    d = gfcap.read_gf(HIER, top="gftop", inputs=("I2", "I1", "I0"))
    assert d.c_ff == pytest.approx(c.c_ff, rel=1e-12)


# the cap corners, against cornerCAP.lib read here
def kit_carea() -> dict[str, float]:
    text = capread.kit_cap_lib().read_text()
    out = {}
    for lib in ("typ", "bcs", "wcs"):
        block = re.search(rf"\.LIB\s+cap_{lib}\b(.*?)\.ENDL", text, re.S | re.I)
        assert block, f"cap_{lib} in cornerCAP.lib"
        mt = re.search(r"\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)(?:\s*\*\s*([0-9.eE+-]+))?",
                       block.group(1), re.I)
        assert mt, f"cap_carea in cap_{lib}"
        out[lib] = float(mt.group(1)) * (float(mt.group(2)) if mt.group(2) else 1.0) * 1e15
    return out


@pytest.mark.parametrize("corner,cap", [("typ", "typ"), ("bcs", "bcs"), ("wcs", "wcs"),
                                        ("tt", "typ"), ("ss_85", "wcs"), ("ff_m40", "bcs")])
def test_corners_scale_the_mim_part(corner, cap):
    carea = kit_carea()
    assert carea["bcs"] / carea["typ"] == pytest.approx(0.9) and \
        carea["wcs"] / carea["typ"] == pytest.approx(1.1)
    r, t = hier(corner=corner), hier(corner="typ")
    one = carea[cap] * 3.215 ** 2 + 0.04 * 2 * 2 * 3.215
    assert r.corner.name == cap
    assert r.input("I1").mim_ff == pytest.approx(one, rel=1e-9)
    assert r.mim_total_ff == pytest.approx(5 * one, rel=1e-9)
    # the wiring and the devices do not follow the cap corner
    assert r.wire_total_ff == t.wire_total_ff and r.device_bound_ff == t.device_bound_ff
    assert r.c_tot_ff - t.c_tot_ff == pytest.approx(5 * (carea[cap] - carea["typ"]) * 3.215 ** 2,
                                                    abs=1e-9)


# the S/D geometry of this project's layout
def test_sd_geometry():
    assert gfcap.sd_geometry(1.0, 1, "d") == pytest.approx((0.34, 2.68))
    assert gfcap.sd_geometry(1.0, 1, "s") == pytest.approx((0.34, 2.68))
    assert gfcap.sd_geometry(2.0, 2, "s") == pytest.approx((0.68, 5.36))
    assert gfcap.sd_geometry(2.0, 2, "d") == pytest.approx((0.38, 2.76))
    assert gfcap.sd_geometry(3.0, 3, "s") == pytest.approx((0.72, 2 * 1.34 + 2 * 1.38))
    assert gfcap.sd_geometry(3.0, 3, "d") == pytest.approx((0.72, 2 * 1.34 + 2 * 1.38))
    with pytest.raises(ValueError, match="side"):
        gfcap.sd_geometry(1.0, 1, "g")


def test_fingers_and_m_and_given_areas(tmp_path):
    # the S/D device as two fingers, drain on GF: the inner column 0.38 um, overlap unchanged
    r = hier(edited(tmp_path, HIER, "sg13_hv_pmos w=1u l=0.5u ng=1 m=1", "sg13_hv_pmos w=1u l=0.5u ng=2 m=3"))
    d = [x for x in r.devices if x.name == "XSW"][0]
    junc = 3 * (0.5 * 0.38 * 0.8095 + 2 * (0.5 + 0.38) * 0.042583)
    assert d.junction_ff == pytest.approx(junc, rel=1e-6)
    assert d.sd_overlap_ff == pytest.approx(3 * 0.172582, rel=1e-5)
    # as= .. given: taken as they are (the kit's rule), times m
    r = hier(edited(tmp_path, HIER, "sg13_hv_pmos w=1u l=0.5u ng=1 m=1",
                    "sg13_hv_pmos w=1u l=0.5u ng=1 m=2 as=1p ad=0.5p ps=3u pd=2u"))
    d = [x for x in r.devices if x.name == "XSW"][0]
    assert d.junction_ff == pytest.approx(2 * (0.5 * 0.8095 + 2 * 0.042583), rel=1e-6)


def test_device_with_gate_and_drain_on_gf(tmp_path):
    # the gate on GF and its drain too: the drain side's overlap is GF to GF and drops out
    r = hier(edited(tmp_path, HIER, "XG NX GF VSS VSS gate1", "XG GF GF VSS VSS gate1"))
    d = [x for x in r.devices if x.name == "XG/XM1"][0]
    assert d.on_gf == "gd"
    assert d.gate_low_ff == pytest.approx(2 * 0.063866 * COXN, rel=1e-5)
    assert d.gate_high_ff == pytest.approx(2 * (0.6 + 0.063866) * COXN, rel=1e-5)
    assert d.junction_ff == pytest.approx(2 * (0.34 * 0.85856 + 2.68 * 0.024557), rel=1e-6)


def test_predicted_step_refuses_a_bad_vdd():
    r = hier()
    assert r.predicted_step_v(3.0) == pytest.approx(H_STEP / 3.3 * 3.0, rel=1e-5)
    for bad in (0, -3.3, float("nan"), float("inf")):
        with pytest.raises(ValueError, match="vdd"):
            r.predicted_step_v(bad)


# the limits the reader judges, at each and just past it
@pytest.mark.parametrize("new,ok", [
    ("sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1", True),
    ("sg13_hv_pmos w=0.295u l=0.5u ng=1 m=1", False),
    ("sg13_hv_pmos w=10u l=0.5u ng=1 m=1", True),
    ("sg13_hv_pmos w=10.05u l=0.5u ng=1 m=1", False),
    ("sg13_hv_pmos w=20.1u l=0.5u ng=2 m=1", False),
    ("sg13_hv_pmos w=20u l=0.5u ng=2 m=1", True),
    ("sg13_hv_pmos w=1u l=0.4u ng=1 m=1", True),
    ("sg13_hv_pmos w=1u l=0.395u ng=1 m=1", False),
    ("sg13_hv_pmos w=1u l=10u ng=1 m=1", True),
    ("sg13_hv_pmos w=1u l=10.05u ng=1 m=1", False),
    ("sg13_hv_pmos w=1 l=0.5 ng=1 m=1", False),     # metres: a unit error
])
def test_mos_size_limits(tmp_path, new, ok):
    p = edited(tmp_path, HIER, "sg13_hv_pmos w=1u l=0.5u ng=1 m=1", new)
    if ok:
        assert hier(p).c_tot_ff > 0
    else:
        with pytest.raises(ValueError, match="outside the kit's model range"):
            hier(p)


@pytest.mark.parametrize("new,ok", [
    ("sg13_hv_nmos w=1u l=0.45u ng=1 m=2", True),
    ("sg13_hv_nmos w=1u l=0.445u ng=1 m=2", False),
])
def test_nmos_length_limit(tmp_path, new, ok):
    p = edited(tmp_path, HIER, "sg13_hv_nmos w=1u l=0.6u ng=1 m=2", new)
    if ok:
        assert hier(p).c_tot_ff > 0
    else:
        with pytest.raises(ValueError, match="outside the kit's model range"):
            hier(p)


def test_mim_side_and_size_limits(tmp_path):
    old = "XC2 TOP I2 cap_cmim w=3.215u l=3.215u"
    ok = hier(edited(tmp_path, HIER, old, "XC2 TOP I2 cap_cmim w=1.14u l=3.215u"))
    assert ok.input("I2").mim_ff == pytest.approx(1.5 * 1.14 * 3.215 + 0.04 * 2 * 4.355)
    with pytest.raises(ValueError, match="least MIM side"):
        hier(edited(tmp_path, HIER, old, "XC2 TOP I2 cap_cmim w=1.135u l=3.215u"))
    assert hier(edited(tmp_path, HIER, old, "XC2 TOP I2 cap_cmim w=72.9u l=72.9u")).c_tot_ff > 8000
    with pytest.raises(ValueError, match="largest cap_cmim"):
        hier(edited(tmp_path, HIER, old, "XC2 TOP I2 cap_cmim w=73u l=73u"))


# garbled input
@pytest.mark.parametrize("old,new,msg", [
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos l=0.6u ng=1 m=2", "has no w"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u ng=1 m=2", "has no l"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u l=0.6u ng=0 m=2", "ng = 0 is not"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u l=0.6u ng=1 m=1.5", "m = 1.5 is not"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u l=0.6u pre_layout=2", "neither 0 nor 1"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u l=0.6u as=-1p", "negative"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u l=0.6u rfmode=1", "not read"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w='1u*2' l=0.6u", "not a number"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w=1u l=0.6u m 2", "after the parameters"),
    ("sg13_hv_nmos w=1u l=0.6u ng=1 m=2", "sg13_hv_nmos w==1u l=0.6u", "cannot read the parameter"),
    ("XM1 D G S B sg13_hv_nmos", "XM1 D G S sg13_hv_nmos", "needs 4 nodes"),
    ("XM1 D G S B sg13_hv_nmos", "XM1 D G S B sg13_lv_nmos", "unknown device model"),
    ("XM1 D G S B sg13_hv_nmos", "XM1 D G S B nokit_nmos", "unknown device model"),
    ("XM1 D G S B sg13_hv_nmos", "MM1 D G S B sg13_hv_nmos", "does not know"),
    ("CGF GF S 1f", "CGF GF S f1", "not a number"),
    ("CGF GF S 1f", "CGF GF S 1,5f", "not a number"),
    ("CGF GF S 1f", "CGF GF S", "cannot read the element line"),
    ("CGF GF S 1f", "CGF GF S -1f", "not positive"),
    ("CW2 GF VSS 1.5f", "RW2 GF VSS 1.5", "joins net GF to net VSS"),
    ("CW2 GF VSS 1.5f", "CW2 GF VSS 1.5f\n.param x=1", "does not know"),
    ("CW2 GF VSS 1.5f", "CW2 GF VSS 1.5f\ngarbage here", "does not know"),
    ("CW2 GF VSS 1.5f", "CW2 GF VSS 1.5f\nXR GF VSS VSS rppd w=0.5u l=10u", "rppd XR has a terminal on GF"),
    ("XG NX GF VSS VSS gate1", "XG NX GF VSS GF gate1", "the body is on GF"),
    ("CW2 GF VSS 1.5f", "CW2 GF VSS 1.5f\nXR A B VSS rppd w=0 l=10u", "must be positive"),
    ("XG NX GF VSS VSS gate1", "XG NX GF VSS gate1", "gives 3 nodes to gate1"),
    ("XG NX GF VSS VSS gate1", "XG NX GF VSS VSS gate1 m=2", "parameters on a subcircuit instance"),
    ("XG NX GF VSS VSS gate1", "XG NX GF VSS VSS gftop", "gives 4 nodes"),
    (".ends gate1", "XR D G S B gate1\n.ends gate1", "instantiates gate1 inside itself"),
    (".ends gate1", ".subckt inner A\n.ends gate1", "inside .subckt gate1"),
    (".ends gate1", ".ends gatex", "does not close .subckt gate1"),
    (".subckt unused GF A", ".subckt gate1 GF A", ".subckt gate1 again"),
    (".subckt unused GF A", ".subckt unused GF A GF", "names a port twice"),
    (".subckt unused GF A", ".subckt unused GF A w=1", "no parameters"),
    (".subckt unused GF A", ".subckt cap_cmim GF A", "kit device's name"),
    (".include models_not_followed.lib", ".include a b", "cannot read"),
    (".include models_not_followed.lib", "XTOP A B C gftop", "outside a .subckt"),
    (".ends unused", ".include x.lib\n.ends unused", "inside .subckt unused is not read"),
    (".end\n", ".end\nXA A B C unused\n", "after .end"),
    (".ends gftop\n.end\n", "", "has no .ends"),
    (".ends gftop\n", "", ".end inside .subckt gftop"),
])
def test_garbled_lines_fail(tmp_path, old, new, msg):
    with pytest.raises(ValueError, match=msg) as e:
        hier(edited(tmp_path, HIER, old, new))
    assert "gfcap_hier.spice" in str(e.value)


def test_garbled_line_names_its_line(tmp_path):
    p = edited(tmp_path, HIER, "CW2 GF VSS 1.5f", "CW2 GF VSS 1.5.q")
    with pytest.raises(ValueError, match=r"gfcap_hier\.spice:\d+: '1\.5\.q' is not a number"):
        hier(p)
    n = [i for i, ln in enumerate(p.read_text().splitlines(), 1) if "1.5.q" in ln][0]
    with pytest.raises(ValueError, match=rf"gfcap_hier\.spice:{n}:"):
        hier(p)


def test_rppd_off_gf_is_read(tmp_path):
    line = "CW2 GF VSS 1.5f\nXR EN OUT VSS rppd w=0.5u l=10u b=0 m=1"
    r = hier(edited(tmp_path, HIER, "CW2 GF VSS 1.5f", line))
    assert r.c_tot_ff == pytest.approx(H_CTOT, rel=1e-6)


def test_continuation_with_nothing_before_fails(tmp_path):
    p = tmp_path / "cont.spice"
    p.write_text("+ .subckt gftop A\n.ends\n")
    with pytest.raises(ValueError, match=r"cont\.spice:1: a continuation line with nothing"):
        gfcap.read_gf(p, top="gftop")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such netlist"):
        gfcap.read_gf(tmp_path / "cotmatch8.spice")


def test_no_gf_net_fails():
    with pytest.raises(ValueError, match="no net FG in gftop"):
        gfcap.read_gf(HIER, top="gftop", gf="FG", inputs=HIER_IN)


def test_gf_only_in_a_subcircuit_fails(tmp_path):
    # the top's GF renamed: the inner XG/GF and the unused cell's GF do not make one
    text = HIER.read_text()
    top = text[text.index(".subckt gftop"):]
    p = tmp_path / "nogf.spice"
    p.write_text(text.replace(top, re.sub(r"\bGF\b", "FGT", top)))
    with pytest.raises(ValueError, match="no net GF in gftop"):
        hier(p)
    assert gfcap.read_gf(p, top="gftop", gf="FGT", inputs=HIER_IN).c_tot_ff == \
        pytest.approx(H_CTOT, rel=1e-6)


def test_input_without_capacitor_fails():
    with pytest.raises(ValueError, match="the input EN has no cap_cmim to GF"):
        gfcap.read_gf(HIER, top="gftop", inputs=("I0", "I1", "I2", "EN"))
    with pytest.raises(ValueError, match="the input G9 has no cap_cmim"):
        gfcap.read_gf(HIER, top="gftop", inputs=("I0", "G9"))


@pytest.mark.parametrize("inputs,msg", [((), "no input nets"), (("I0", "I0"), "named twice"),
                                        (("I0", "GF"), "both the floating gate and an input")])
def test_bad_input_lists_fail(inputs, msg):
    with pytest.raises(ValueError, match=msg):
        gfcap.read_gf(HIER, top="gftop", inputs=inputs)


def test_top_not_present_fails():
    with pytest.raises(ValueError, match="no subcircuit cotmatch8"):
        gfcap.read_gf(HIER)
    with pytest.raises(ValueError, match="no subcircuit nokit"):
        gfcap.read_gf(HIER, top="nokit", inputs=HIER_IN)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        hier(corner="sf_85")


def test_names_are_compared_without_case(tmp_path):
    p = edited(tmp_path, HIER, "CW1 GF I0 0.5f", "CW1 gf i0 0.5f")
    r = gfcap.read_gf(p, top="GFTOP", gf="gf", inputs=("i0", "I1", "i2"))
    assert r.c_tot_ff == pytest.approx(H_CTOT, rel=1e-6)
    assert r.input("i0").wiring_gf_ff == pytest.approx(0.5)


# the detector's own schematic netlist
def test_detector_schematic():
    from cotmatchgen.cells.detector import Detector
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "cotmatch8.spice"
        p.write_text(Detector().spice())
        r = gfcap.read_gf(p)
    assert [i.units for i in r.inputs.values()] == [1] * 9
    assert r.c_ff == pytest.approx(UNIT, rel=1e-9)
    gates = sorted(d.name for d in r.devices if "g" in d.on_gf)
    assert gates == ["XCNCI/XMNNEU/XM1", "XCNCI/XMPNEU/XM1"]
    lo, hi = r.device_bound_ff
    assert 0 < lo < hi < 30
    assert 400 < r.c_tot_ff < 440
    assert math.isclose(r.c_tot_ff, r.mim_total_ff + r.wire_total_ff + hi)


def test_command_line(capsys, tmp_path):
    assert gfcap.main([str(HIER), "--top", "gftop", "--inputs", "I0,I1,I2", "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^I0\s+1\s+16\.0187\s+0\.5000\s+16\.5187$", out, re.M), out
    assert re.search(r"^C_TOT on GF: 89\.4240 fF", out, re.M), out
    assert "597.288 mV" in out
    assert gfcap.main([str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert gfcap.main([str(HIER)]) == 1
    assert "no subcircuit cotmatch8" in capsys.readouterr().err


def test_detector_with_every_device_renamed(tmp_path):
    # design review of the plan, finding 16: an extracted netlist renumbers the devices; the
    # reader finds the same capacitances when every instance of the schematic is renamed
    import re
    from cotmatchgen.cells.detector import Detector
    text = Detector().spice()
    a, b = tmp_path / "orig.spice", tmp_path / "renamed.spice"
    a.write_text(text)
    count = [0]

    def rename(m):
        count[0] += 1
        return f"{m.group(1)}{m.group(2)[0]}Q{count[0]}_{m.group(2)[1:][::-1]} "

    renamed = re.sub(r"^(\s*)([XCRMxcrm]\w*) ", rename, text, flags=re.M)
    assert renamed != text and count[0] > 50
    b.write_text(renamed)
    r0, r1 = gfcap.read_gf(a), gfcap.read_gf(b)
    assert {n: i.total_ff for n, i in r0.inputs.items()} == \
        {n: i.total_ff for n, i in r1.inputs.items()}
    assert r1.c_tot_ff == r0.c_tot_ff
    assert r1.device_bound_ff == r0.device_bound_ff
    assert len(r1.devices) == len(r0.devices)


@pytest.mark.parametrize("ohm,ok", [("1e12", True), ("9.99e11", False)])
def test_floating_tie_of_1e12_ohm_joins_nothing(tmp_path, ohm, ok):
    """signoff's tie of a floating piece to the substrate (Rfloat, 1e15 ohm) is read as open from
    OPEN_OHM (1e12 ohm) up; just under it the resistor is a short between two nets."""
    line = "CW2 GF VSS 1.5f"
    r_line = f"{line}\nRfloat0 NETF 0 {ohm}\nCW9 NETF VSS 1f"
    p = edited(tmp_path, HIER, line, r_line)
    if ok:
        assert hier(p).c_tot_ff == pytest.approx(H_CTOT, rel=1e-6)
    else:
        with pytest.raises(ValueError, match="a short"):
            hier(p)


# one net's total (read_node): the ramp mirror's output MOUT in the search bench (issue 17)
def test_read_node_by_hand():
    # NOUT of gfcap_flat: no wiring; X0 PMOS source w 2 (pre_layout 0): overlap 2 x 0.01071 x
    # 4.972114 = 0.106503, junction 0.68 x 0.8095 + 4.68 x 0.042583 = 0.749748; X1 NMOS source
    # w 1: 0.250494 + 0.34 x 0.85856 + 2.68 x 0.024557 = 0.250494 + 0.357723; X2 NMOS drain
    # w 0.5: 0.125247 + 0.17 x 0.85856 + 1.68 x 0.024557 = 0.125247 + 0.187211; 1.776926 fF
    r = gfcap.read_node(FLAT, "gfflat9", "tt", "NOUT")
    assert r.c_tot_ff == pytest.approx(1.776926, abs=2e-6)
    assert not r.inputs and r.mim_total_ff == 0.0


def test_read_node_fails_on_a_missing_net():
    with pytest.raises(ValueError, match="no net MOUT"):
        gfcap.read_node(FLAT, "gfflat9", "tt", "MOUT")
