"""Every numeric tolerance a check applies: a case just past the limit (the gate must fail it) and one just inside
(it must pass), on each side the error can fall, through the same pure functions the stages call. No simulation
(about a second).

Resolution: how far from the limit the cases sit, the smallest step the quantity is reported or measured at.
- views (views/run.py model_verdict): frequency error 1 ppm (printed in whole ppm); amplitude and supply
  current 0.1 % (printed in 0.1 % steps; ~1 mV of a ~1.1 V amplitude). Limits inclusive ("within",
  docs/views.md).
- lef (views/lef.py compare): 1 nm, the database unit of both read-backs (OpenROAD: the kit's tech LEF,
  DATABASE MICRONS 1000; KLayout: GDS dbu 0.001 µm). A real difference is whole nm: 1 nm is the largest inside
  the 1.5 nm tolerance, 2 nm the smallest past it. Inclusive: exactly 1.5 nm passes. The obstructions (views/lef.py
  obs_problems) on the same 1 nm: the met5 obstruction's edges moved in by 2 nm, or cut by a 2 nm gap across the
  coil, fail; 1 nm and 1.5 nm pass, as do the obstruction exactly as written and one grown past the coil.
- mc (mc.py check_draw_agreement): 1 kHz (errors printed in kHz). Inclusive (docs/mc.md "<= 1 MHz").
- startup (benches/startup.py startup_verdict, transient_complete): amplitude 1 mV (printed in mV), envelope
  drift 0.1 %, time one max step (2 ps). Amplitude limits inclusive; "settled" is strict (docs: moved < 2 %).
- sweep (views/sweep.py oscillates): amplitude 1 mV. Inclusive.
- tail DAC (benches/tail_dac.py linearity): the full-scale step above the zero code, 1 pA (far below the
  ~92 µA LSB; the guard only catches a dead DAC).
"""
from pathlib import Path

import pytest
import yaml

from digitunebank.benches.startup import (AMP_MIN, DRIFT_MAX, GROWTH_MIN, STEP, T_DONE, T_STOP, startup_verdict,
                                          transient_complete)
from digitunebank.benches.tail_dac import linearity
from digitunebank.datasheet.run import read_lef_pins
from digitunebank.mc import (AGREE_TOL_HZ, TRACK_TOL_HZ, agreement_maxima, check_draw_agreement, reduce_draw)
from digitunebank.ngspice import SimError
from digitunebank.variant import ROOT
from digitunebank.views.lef import TOL_UM, compare, read_obs
from digitunebank.views.run import A_TOL_REL, F_TOL_OFF, F_TOL_REL, model_verdict, rel_err
from digitunebank.views.sweep import OSC_AMP_MIN, OSC_HELD_MIN, oscillates, sweep_points

gate = pytest.mark.gate
PPM, PCT_01, NM, KHZ, MV = 1e-6, 1e-3, 1e-3, 1e3, 1e-3     # resolutions (NM in µm)

# The limits as stated (docs/views.md, docs/mc.md, tests/cases/gates.yaml, benches/startup.py and views/sweep.py
# docstrings). The cases sit around these figures, not around the code's constants, so a constant typed
# differently from its statement fails here.
STATED = {"F_TOL_REL": 500e-6, "F_TOL_OFF": 500e-6, "A_TOL_REL": 0.03, "TOL_UM": 0.0015, "TRACK_TOL_HZ": 1e6,
          "AGREE_TOL_HZ": 0.5e6, "AMP_MIN": 0.1, "GROWTH_MIN": 2.0, "DRIFT_MAX": 0.02, "T_DONE": 0.99,
          "OSC_AMP_MIN": 0.05, "OSC_HELD_MIN": 0.5}


def cases(name, tol, res, signs=(1, -1), exact="inside"):
    """Parameters (value, expect_pass) around `tol`: +-(tol + res) past, +-(tol - res) inside, +-tol at the limit
    (`exact`: "inside" when the limit is inclusive, "past" when a value equal to it fails)."""
    out = []
    for s in signs:
        sg = "+" if s > 0 else "-"
        out += [pytest.param(s * (tol + res), False, marks=gate(name, "past"), id=f"past{sg}"),
                pytest.param(s * (tol - res), True, marks=gate(name, "inside"), id=f"inside{sg}"),
                pytest.param(s * tol, exact == "inside", marks=gate(name, exact), id=f"limit{sg}")]
    return out


def minimum(name, lim, res, inclusive=True):
    """Parameters (value, expect_pass) of a lower limit: lim - res past, lim + res inside, lim itself at the limit
    (passes when the limit is inclusive). For an upper limit, pass -res."""
    return [pytest.param(lim - res, False, marks=gate(name, "past"), id="past"),
            pytest.param(lim, inclusive, marks=gate(name, "inside" if inclusive else "past"), id="limit"),
            pytest.param(lim + res, True, marks=gate(name, "inside"), id="inside")]


def test_limits_are_the_stated_ones():
    code = {"F_TOL_REL": F_TOL_REL, "F_TOL_OFF": F_TOL_OFF, "A_TOL_REL": A_TOL_REL, "TOL_UM": TOL_UM,
            "TRACK_TOL_HZ": TRACK_TOL_HZ, "AGREE_TOL_HZ": AGREE_TOL_HZ, "AMP_MIN": AMP_MIN, "GROWTH_MIN": GROWTH_MIN,
            "DRIFT_MAX": DRIFT_MAX, "T_DONE": T_DONE, "OSC_AMP_MIN": OSC_AMP_MIN, "OSC_HELD_MIN": OSC_HELD_MIN}
    assert code == STATED


# ------------------------------------------------------------------------------------- views: Verilog-A model
def _rows(v, at, quantity, err):
    """Compared rows as model_agreement makes them: every coarse code, the all-on code and the sweep's off-line
    check codes, model = .tran except `quantity` ("f", "amp", "idd") at code `at`, off by the relative `err`."""
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    codes = [(c, 0, 31) for c in range(nc + 1)] + [(nc, nm, 31)] + _checks(v)
    rows = []
    for i, code in enumerate(codes):
        tran = dict(f=2.65e9 - 0.05e9 * i, amp=1.1 - 0.01 * i, idd=2.95e-3 - 1e-5 * i)
        model = {k: x * (1 + err) if (code == at and k == quantity) else x for k, x in tran.items()}
        rows.append(dict(code=code, err_rel=rel_err(model["f"], tran["f"]),
                         amp_err_rel=rel_err(model["amp"], tran["amp"]),
                         idd_err_rel=rel_err(model["idd"], tran["idd"])))
    return rows


def _checks(v):
    return [(c, m, t) for kind, c, m, t in sweep_points(v) if kind == "check"]


@pytest.mark.parametrize("err,ok", cases("views: model frequency", STATED["F_TOL_REL"], PPM))
@pytest.mark.parametrize("at", [(0, 0, 31), (8, 4, 31)], ids=["coarse0", "all_on"])
def test_model_frequency(v, at, err, ok):
    rows = _rows(v, at, "f", err)
    if abs(abs(err) - STATED["F_TOL_REL"]) < 1e-15:    # exactly at the limit: set as model_agreement stores it
        next(r for r in rows if r["code"] == at)["err_rel"] = err
    got = model_verdict(rows, _checks(v))
    assert got["ok"] is ok, (err, got)
    assert got["worst_rel"] == pytest.approx(abs(err), abs=1e-12)


@pytest.mark.parametrize("err,ok", cases("views: model frequency off-line", STATED["F_TOL_OFF"], PPM))
def test_model_frequency_offline(v, err, ok):
    at = _checks(v)[1]
    rows = _rows(v, at, "f", err)
    if abs(abs(err) - STATED["F_TOL_OFF"]) < 1e-15:
        next(r for r in rows if r["code"] == at)["err_rel"] = err
    got = model_verdict(rows, _checks(v))
    assert got["ok"] is ok, (err, got)
    assert got["worst_offline_rel"] == pytest.approx(abs(err), abs=1e-12) and got["worst_rel"] < 1e-12


@pytest.mark.parametrize("err,ok", cases("views: model amplitude and current", STATED["A_TOL_REL"], PCT_01))
@pytest.mark.parametrize("quantity", ["amp", "idd"])
def test_model_amplitude_and_current(v, quantity, err, ok):
    at = (4, 0, 31)
    rows = _rows(v, at, quantity, err)
    if abs(abs(err) - STATED["A_TOL_REL"]) < 1e-15:
        next(r for r in rows if r["code"] == at)[f"{quantity}_err_rel"] = err
    got = model_verdict(rows, _checks(v))
    assert got["ok"] is ok, (quantity, err, got)
    assert got[f"worst_{quantity}_rel"] == pytest.approx(abs(err), abs=1e-12)


def test_model_verdict_fails_without_a_comparison(v):
    """A code without .tran, a failed sweep run, an off-line code that stopped oscillating or was not compared, no
    line code compared, or a term not compared (amplitude and current at a line code, frequency anywhere): never a
    pass, and the verdict names what and where."""
    rows = _rows(v, (0, 0, 31), "f", 0.0)
    checks = _checks(v)
    assert model_verdict(rows, checks)["ok"] and model_verdict(rows, checks)["problems"] == []

    def fails(got, text):
        assert not got["ok"] and any(text in p for p in got["problems"]), got["problems"]
    fails(model_verdict(rows, checks, missing=[(3, 0, 31)]), "no transistor-level .tran at c3 m0 t31")
    fails(model_verdict(rows, checks, failed=[(3, 0, 31)]), "sweep run failed at c3 m0 t31")
    fails(model_verdict([r for r in rows if r["code"] in checks], checks), "no coarse code or all-on code compared")
    fails(model_verdict([r for r in rows if r["code"] != checks[0]], checks, dead=[checks[0]]),
          f"off-line check code c{checks[0][0]} m{checks[0][1]} t{checks[0][2]} does not oscillate")
    fails(model_verdict([r for r in rows if r["code"] != checks[0]], checks), "not compared")
    no_amp = [dict(r, amp_err_rel=None, idd_err_rel=None) for r in rows]     # rows whose .tran carries no amplitude
    fails(model_verdict(no_amp, checks), "amplitude at c0 m0 t31 not compared")
    fails(model_verdict(no_amp, checks), "supply current at c8 m4 t31 not compared")
    assert model_verdict(no_amp)["worst_amp_rel"] is None
    # the off-line codes are held on frequency only: no amplitude there is no failure
    off_no_amp = [dict(r, amp_err_rel=None, idd_err_rel=None) if r["code"] in checks else r for r in rows]
    assert model_verdict(off_no_amp, checks)["ok"]
    fails(model_verdict([dict(r, err_rel=float("nan")) if r["code"] == checks[1] else r for r in rows], checks),
          f"frequency at c{checks[1][0]} m{checks[1][1]} t{checks[1][2]} not compared")


# ------------------------------------------------------------------------------------- LEF vs GDS
LEF = ROOT / "views" / "dco2g4" / "dtb_dco.lef"
PIN = "cb7"       # a one-rectangle pin (as test_views' moved pin)


TILE_GDS = Path(__file__).parent / "cases" / "lef_obs_gds.yaml"


def _pair():
    """The committed LEF (parsed from its text, obstructions by views.lef.read_obs) and a GDS read-back that
    matches it: the same size, every pin box equal to its LEF rectangle, a label at each rectangle's centre (the
    shape gds_pins returns), the routing layers' and the coil's extents of the tile (tests/cases/lef_obs_gds.yaml,
    the KLayout read-back of the tile the committed LEF was written from)."""
    lef = read_lef_pins(LEF)
    lef["obs"] = read_obs(LEF)
    t = yaml.safe_load(TILE_GDS.read_text())
    gds = {"size": tuple(lef["size"]), "origin": tuple(t["origin"]),
           "labels": {n: [(r[0], (r[1] + r[3]) / 2, (r[2] + r[4]) / 2) for r in p["rects"]]
                      for n, p in lef["pins"].items()},
           "pins": [tuple(r) for p in lef["pins"].values() for r in p["rects"]],
           "layers": {k: tuple(b) for k, b in t["layers"].items()}, "coil": tuple(t["coil"]),
           "coil_cell": t["coil_cell"]}
    assert len(lef["pins"][PIN]["rects"]) == 1 and tuple(t["size"]) == gds["size"]
    return lef, gds


def test_lef_pair_matches():
    lef, gds = _pair()
    assert len(lef["pins"]) > 40 and compare(lef, gds) == []


def lef_cases():
    out = []
    for d, side, ok in ((2 * NM, "past", False), (1 * NM, "inside", True), (STATED["TOL_UM"], "inside", True)):
        for s in (1, -1):
            out.append(pytest.param(s * d, ok, marks=gate("lef: pin and size geometry", side),
                                    id=f"{side}{'+' if s > 0 else '-'}{round(d / NM, 1)}nm"))
    return out


@pytest.mark.parametrize("d,ok", lef_cases())
@pytest.mark.parametrize("edge", [1, 2, 3, 4], ids=["x0", "y0", "x1", "y1"])
def test_lef_pin_edge(edge, d, ok):
    lef, gds = _pair()
    r = list(lef["pins"][PIN]["rects"][0])
    r[edge] += d
    lef["pins"][PIN]["rects"][0] = tuple(r)
    probs = compare(lef, gds)
    assert (probs == []) is ok, probs
    assert ok or any("GDS pin box" in p for p in probs)


@pytest.mark.parametrize("d,ok", lef_cases())
@pytest.mark.parametrize("axis", [0, 1], ids=["width", "height"])
def test_lef_size(axis, d, ok):
    lef, gds = _pair()
    size = list(lef["size"])
    size[axis] += d
    lef["size"] = tuple(size)
    probs = compare(lef, gds)
    assert (probs == []) is ok, probs


@pytest.mark.parametrize("d,ok", lef_cases())
@pytest.mark.parametrize("axis", [1, 2], ids=["x", "y"])
def test_lef_label_outside_pin(axis, d, ok):
    """The GDS label beyond the pin rectangle's edge by d (d > 0: past the high edge, d < 0: the low one)."""
    lef, gds = _pair()
    r = lef["pins"][PIN]["rects"][0]
    layer, x, y = gds["labels"][PIN][0]
    edge = r[axis + 2] + d if d > 0 else r[axis] + d
    gds["labels"][PIN] = [(layer, edge, y) if axis == 1 else (layer, x, edge)]
    probs = compare(lef, gds)
    assert (probs == []) is ok, probs
    assert ok or any("in no LEF pin rectangle" in p for p in probs)


def test_lef_tolerance_has_no_slack():
    """Past the limit by a picometre (a thousandth of the database unit) already fails."""
    lef, gds = _pair()
    lef["size"] = (lef["size"][0] + STATED["TOL_UM"] + 1e-6, lef["size"][1])
    assert compare(lef, gds)


def _met5(lef) -> int:
    (i,) = [k for k, r in enumerate(lef["obs"]) if r[0] == "met5"]
    return i


def obs_cases():
    out = []
    for d, side, ok in ((2 * NM, "past", False), (1 * NM, "inside", True), (STATED["TOL_UM"], "inside", True),
                        (0.0, "inside", True), (-2 * NM, "inside", True)):
        how = "_in" if d > 0 else "_out" if d < 0 else "_exact"
        out.append(pytest.param(d, ok, marks=gate("lef: obstructions", side), id=f"{side}{how}{abs(round(d / NM, 1))}nm"))
    return out


@pytest.mark.parametrize("d,ok", obs_cases())
@pytest.mark.parametrize("edge", [1, 2, 3, 4], ids=["x0", "y0", "x1", "y1"])
def test_lef_obs_met5_edge(edge, d, ok):
    """The met5 obstruction's edge moved in by d (d < 0: out). Its right and top edges lie on the coil's
    (363.000, 479.050): there the coil is named; its left and bottom edges on the drawn met5's, less the 2 µm
    of the outp / outn pins at the left edge."""
    lef, gds = _pair()
    i = _met5(lef)
    r = list(lef["obs"][i])
    r[edge] += d if edge <= 2 else -d
    lef["obs"][i] = tuple(r)
    probs = compare(lef, gds)
    assert (probs == []) is ok, probs
    assert ok or all(p.startswith("met5: LEF obstruction leaves") for p in probs), probs
    assert ok or edge <= 2 or any("of the coil (25.000, 129.050)-(363.000, 479.050) uncovered" in p for p in probs)


@pytest.mark.parametrize("d,ok", [c for c in obs_cases() if c.values[0] >= 0])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_lef_obs_met5_gap_over_the_coil(axis, d, ok):
    """The met5 obstruction cut in two by a gap d wide across the middle of the coil."""
    lef, gds = _pair()
    i = _met5(lef)
    layer, x0, y0, x1, y1 = lef["obs"][i]
    c = gds["coil"]
    if axis == "x":
        m = (c[0] + c[2]) / 2
        lef["obs"][i:i + 1] = [(layer, x0, y0, m, y1), (layer, m + d, y0, x1, y1)]
    else:
        m = (c[1] + c[3]) / 2
        lef["obs"][i:i + 1] = [(layer, x0, y0, x1, m), (layer, x0, m + d, x1, y1)]
    probs = compare(lef, gds)
    assert (probs == []) is ok, probs
    assert ok or any(p.startswith("met5: LEF obstruction leaves") and "of the coil" in p for p in probs), probs


def test_lef_obs_tolerance_has_no_slack():
    """The met5 obstruction short of the coil's right edge by the tolerance and a picometre already fails."""
    lef, gds = _pair()
    i = _met5(lef)
    layer, x0, y0, x1, y1 = lef["obs"][i]
    lef["obs"][i] = (layer, x0, y0, x1 - STATED["TOL_UM"] - 1e-6, y1)
    assert any("of the coil" in p for p in compare(lef, gds))


@gate("lef: obstructions", "past")
def test_lef_obs_met4_short_of_the_coil_only():
    """The met4 obstruction cut by a 2 nm strip at the coil's right edge (x 362.998..363, its whole height): the
    problems name met4, over its drawn extent and over the coil."""
    lef, gds = _pair()
    (i,) = [k for k, r in enumerate(lef["obs"]) if r[0] == "met4"]
    layer, x0, y0, x1, y1 = lef["obs"][i]
    lef["obs"][i:i + 1] = [(layer, x0, y0, 363.0 - 2 * NM, y1), (layer, 363.0, y0, x1, y1)]
    probs = compare(lef, gds)
    assert probs and all(p.startswith("met4: LEF obstruction leaves (362.998, ") for p in probs), probs
    assert any("of the coil" in p for p in probs)


# ------------------------------------------------------------------------------------- Monte Carlo agreement
@pytest.mark.parametrize("err,ok", cases("mc: tracking", STATED["TRACK_TOL_HZ"], KHZ))
def test_mc_tracking(err, ok):
    t_max, v_max = agreement_maxima({0: 1e3, 4: err, 8: -2e3}, {4: 0.0})
    if ok:
        check_draw_agreement(t_max, v_max, "test")
    else:
        with pytest.raises(SimError, match="tracking"):
            check_draw_agreement(t_max, v_max, "test")


@pytest.mark.parametrize("err,ok", cases("mc: anchor agreement", STATED["AGREE_TOL_HZ"], KHZ))
def test_mc_anchor_agreement(err, ok):
    t_max, v_max = agreement_maxima({0: 0.0, 8: 0.0, 4: 0.0}, {4: err})
    if ok:
        check_draw_agreement(t_max, v_max, "test")
    else:
        with pytest.raises(SimError, match="anchor agreement"):
            check_draw_agreement(t_max, v_max, "test")


def _draw(shift_anchor, shift_mid):
    """A synthetic draw for mc.reduce_draw: coarse 0..8 evenly spaced in 1/f^2, no large-signal gap and no tail
    current change (f_est = f_ss); .tran = f_est + shift at the anchors (0, 8) and the middle code (4)."""
    codes = [(k, 0, 31) for k in range(9)]
    f = [(1 / 2.65e9 ** 2 + k * (1 / 2.2e9 ** 2 - 1 / 2.65e9 ** 2) / 8) ** -0.5 for k in range(9)]
    ref = dict(gap=[0.0] * 9, sens_hz_per_a=[0.0] * 9, sens2_hz_per_a2=[0.0] * 9, i_tail=[2.9e-3] * 9)
    d = dict(ss=f, iop=[2.9e-3] * 9, tran=[f[0] + shift_anchor, f[8] + shift_anchor, f[4] + shift_mid])
    return codes, [0, 8, 4], ref, d


def _mc_draw_cases():
    out = []
    for kind, name, tol in (("agree", "mc: anchor agreement", STATED["AGREE_TOL_HZ"]),
                            ("track", "mc: tracking", STATED["TRACK_TOL_HZ"])):
        for s in (1, -1):
            sg = "+" if s > 0 else "-"
            out += [pytest.param(kind, s * (tol + KHZ), False, marks=gate(name, "past"), id=f"{kind}_past{sg}"),
                    pytest.param(kind, s * (tol - KHZ), True, marks=gate(name, "inside"), id=f"{kind}_in{sg}")]
    return out


@pytest.mark.parametrize("kind,shift,ok", _mc_draw_cases())
def test_mc_reduce_draw_applies_the_tolerances(kind, shift, ok):
    """Through mc.reduce_draw, what run_mc calls per draw: 'agree' moves only the middle code's .tran (tracking
    and agreement both = shift, under the 1 MHz tracking limit); 'track' moves every .tran code alike (the anchor
    map takes the shift out again, the agreement stays a few kHz)."""
    codes, idx, ref, d = _draw(shift if kind == "track" else 0.0, shift)
    if ok:
        out = reduce_draw(codes, idx, ref, 1, d, "test", lambda *a: None)
        assert out["tracking_hz"] == pytest.approx(abs(shift), abs=1.0)
        assert (out["agreement_hz"] == pytest.approx(abs(shift), abs=1.0) if kind == "agree"
                else out["agreement_hz"] < 50 * KHZ)
    else:
        with pytest.raises(SimError, match="tracking" if kind == "track" else "anchor agreement"):
            reduce_draw(codes, idx, ref, 1, d, "test", lambda *a: None)


# ------------------------------------------------------------------------------------- start-up transient
@pytest.mark.parametrize("amp,ok", minimum("startup: oscillates", STATED["AMP_MIN"], MV))
def test_startup_amplitude_minimum(amp, ok):
    assert startup_verdict(amp, 0.01, 0.0)[0] is ok


@pytest.mark.parametrize("amp,ok", minimum("startup: grows past the kick", 0.4, MV))
def test_startup_growth_over_kick(amp, ok):
    kick = 0.4 / STATED["GROWTH_MIN"]     # the final amplitude must reach GROWTH_MIN x the kick's first peak
    assert startup_verdict(amp, kick, 0.0)[0] is ok


@pytest.mark.parametrize("drift,ok", minimum("startup: settled", STATED["DRIFT_MAX"], -PCT_01, inclusive=False))
def test_startup_settled(drift, ok):
    """An upper limit, strict (docs: the envelope moved < 2 %): 2.0 % is not settled."""
    assert startup_verdict(0.5, 0.01, drift)[1] is ok


@pytest.mark.parametrize("t_end,ok", minimum("startup: transient complete", STATED["T_DONE"] * T_STOP, STEP))
def test_startup_transient_complete(t_end, ok):
    assert transient_complete(t_end) is ok


# ------------------------------------------------------------------------------------- views sweep: oscillates
@pytest.mark.parametrize("amp,ok", minimum("views: sweep oscillation amplitude", STATED["OSC_AMP_MIN"], MV))
def test_sweep_oscillation_amplitude(amp, ok):
    assert oscillates(dict(f=2.4e9, amp=amp, amp_end=amp)) is ok
    # a point whose bench does not measure amp_end, naming why (views/post.py's coarse line)
    assert oscillates(dict(f=2.4e9, amp=amp, amp_end=None, amp_end_absent="the check's deck")) is ok


@pytest.mark.parametrize("amp_end,ok", minimum("views: sweep amplitude held", STATED["OSC_HELD_MIN"] * 1.0, MV))
def test_sweep_amplitude_held(amp_end, ok):
    """Amplitude 1.0 V over the window: the last 2 ns must keep half of it."""
    assert oscillates(dict(f=2.4e9, amp=1.0, amp_end=amp_end)) is ok


def test_sweep_without_frequency_does_not_oscillate():
    assert not oscillates(dict(f=None, amp=1.0, amp_end=1.0)) and not oscillates(dict(f=2.4e9, amp=None))
    # no amp_end and no reason named: not held, so not oscillating
    assert not oscillates(dict(f=2.4e9, amp=1.0, amp_end=None)) and not oscillates(dict(f=2.4e9, amp=1.0))


# ------------------------------------------------------------------------------------- tail DAC: a dead DAC
@pytest.mark.parametrize("full,ok", minimum("tail dac: full scale above zero code", 0.0, 1e-12, inclusive=False))
def test_tail_dac_full_scale(full, ok):
    i0 = 1e-6
    currents = [i0 + full * k / 31 for k in range(32)]
    if ok:
        assert linearity(currents)["lsb"] > 0
    else:
        with pytest.raises(SimError, match="full scale"):
            linearity(currents)
