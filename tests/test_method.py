"""The sign-off method (benches/method.SIGNOFF: KLU, 2 ps with the trapezoid's phase error corrected in the deck,
the middle 12 periods of the window, 3 vectors saved) against the reference (REFERENCE: 1 ps, Sparse, the 8 + 12 ns
window, no correction) on the same decks, and the correction itself on an ideal LC tank (issue 15 item 1).

Decks: the check's step-DNL deck (bit mixing, pre-layout error model, medium 0, tail 31) at coarse 0 (the band top:
the frequency drifts fastest there and the corrected step's residual is largest) and coarse 3, 4, 5 (the middle
steps of the short check), at tt_27_1v80 and ss_125_1v62: 16 decks through run_many (DTB_JOBS at a time).

Gates (tests/cases/gates.yaml; limits in benches/method.py, inclusive):
- "method: frequency vs reference": |f_signoff / f_ref - 1| <= 10 ppm, f_ref the reference's raw figure with its own
  1 ps step's phase error taken out (method.reference_figure; the sign-off's figure is corrected, the reference's
  is not, and that 16-23 ppm is the reference's error, not the circuit's). Inside: every deck. Past: the lever that
  breaks it, the same sign-off decks' raw figure (2 ps without the correction); and one resolution (1 Hz, the
  figures are read to 1 Hz) either side of the limit.
- "method: amplitude vs reference", "method: supply current vs reference": relative, <= 0.1 %. Inside: every
  deck. Resolution 1e-5 (6 significant digits printed): 0.1 % + 1e-5 past, 0.1 % - 1e-5 inside.
- "method: step DNL vs reference": largest |step DNL difference| over coarse 3-4-5, <= 0.001 LSB. Inside: both
  corners. Resolution 1e-6 LSB (the DNL from 1 Hz figures moves ~1e-7 LSB per Hz): one code moved to 0.001 LSB
  + 1e-6 past, - 1e-6 inside.
- "method: start-up t90 at 4 ps": benches/startup.py's t90 at its 4 ps step within 1 % of the 2 ps run (ss_125,
  pre-layout). Inside: the two runs. Resolution 1e-4 relative (0.3 ps of ~3.2 ns): 1 % + 1e-4 past, - 1e-4 inside.
"""
import cmath
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from digitunebank.benches.freq import PRECISE, freq_deck, run_codes
from digitunebank.benches.startup import STEP, STEP_T90_TOL, run_startup, step_agrees
from digitunebank.benches.method import (AI_TOL, DNL_TOL, F_TOL, REFERENCE, SIGNOFF, corrected, dnl_difference,
                                         freq_error, reference_figure, rel_error, trapezoid_reads, within)
from digitunebank.check import step_dnl
from digitunebank.netlists import write_dco
from digitunebank.ngspice import run_deck

gate = pytest.mark.gate
CORNERS = ("tt_27_1v80", "ss_125_1v62")
COARSE = (0, 3, 4, 5)
DNL_CODES = (3, 4, 5)
CASES = [(c, k) for c in CORNERS for k in COARSE]
IDS = [f"{c}-c{k}" for c, k in CASES]
HZ, PRINT, LSB = 1.0, 1e-5, 1e-6        # resolutions: frequency (Hz), printed value (relative), step DNL (LSB)


def test_limits_are_the_stated_ones():
    assert (F_TOL, AI_TOL, DNL_TOL, STEP_T90_TOL, STEP) == (10e-6, 1e-3, 1e-3, 0.01, 4e-12)


@pytest.fixture(scope="module")
def runs(v, tmp_path_factory):
    """{(corner, method name): {coarse: row}} of both methods on the same decks."""
    out = tmp_path_factory.mktemp("method")
    codes = [(k, 0, 31) for k in COARSE]
    with ThreadPoolExecutor(4) as ex:
        # both from the operating point: this holds the levers (solver, step, correction, window), not the start
        # (the settled start is held to a long run in tests/test_settle.py)
        fut = {(c, m.name): ex.submit(run_codes, v, c, codes, out / c, error_model=True, mixing=True, method=m, tag=m.name,
                                      settled=False)
               for c in CORNERS for m in (REFERENCE, SIGNOFF)}
        got = {k: {r["coarse"]: r for r in f.result()} for k, f in fut.items()}
    print("\nreference vs sign-off, same decks (ppm: vs the reference's figure less its 1 ps step error; printed: "
          "vs the reference's figure as printed)")
    for c, k in CASES:
        r, s = got[(c, "reference")][k], got[(c, "signoff")][k]
        fe, fu = freq_error(s["f_1hz"], r["f_raw_1hz"]), freq_error(s["f_raw_1hz"], r["f_raw_1hz"])
        print(f"{c} coarse {k}: ref f {r['f_raw_1hz']:.0f} Hz amp {r['amp']:.6g} idd {r['idd']:.6g} "
              f"({r['seconds']:.0f} s) | sign-off f {s['f_1hz']:.0f} raw {s['f_raw_1hz']:.0f} amp {s['amp']:.6g} "
              f"idd {s['idd']:.6g} ({s['seconds']:.0f} s) | f {1e6 * fe:+.2f} ppm (printed "
              f"{1e6 * (s['f'] / r['f'] - 1):+.1f}), uncorrected {1e6 * fu:+.1f} ppm, "
              f"amp {100 * rel_error(s['amp'], r['amp']):+.4f} %, idd {100 * rel_error(s['idd'], r['idd']):+.4f} %")
    for c in CORNERS:
        fr = [got[(c, "reference")][k]["f_raw_1hz"] for k in DNL_CODES]
        fs = [got[(c, "signoff")][k]["f_1hz"] for k in DNL_CODES]
        print(f"{c} step DNL coarse {DNL_CODES}: reference {' '.join(f'{x:+.5f}' for x in step_dnl(fr))}, sign-off "
              f"{' '.join(f'{x:+.5f}' for x in step_dnl(fs))}, difference {dnl_difference(fs, fr):.6f} LSB")
    return got


def _pair(runs, c, k):
    return runs[(c, "reference")][k], runs[(c, "signoff")][k]


# ------------------------------------------------------------------------------------------------ frequency
@pytest.mark.parametrize("c,k", CASES, ids=IDS)
@gate("method: frequency vs reference", "inside")
def test_frequency_agrees(runs, c, k):
    r, s = _pair(runs, c, k)
    err = freq_error(s["f_1hz"], r["f_raw_1hz"])
    assert within(err, F_TOL), f"{err * 1e6:+.2f} ppm"


@pytest.mark.parametrize("c,k", CASES, ids=IDS)
@gate("method: frequency vs reference", "past")
def test_two_ps_without_correction_fails(runs, c, k):
    """The lever that breaks it: the same 2 ps decks' raw figure reads 47-76 ppm low."""
    r, s = _pair(runs, c, k)
    err = freq_error(s["f_raw_1hz"], r["f_raw_1hz"])
    assert not within(err, F_TOL), f"{err * 1e6:+.2f} ppm"


@pytest.mark.parametrize("sign", (1, -1), ids=("high", "low"))
@pytest.mark.parametrize("off,ok", [pytest.param(HZ, False, marks=gate("method: frequency vs reference", "past"),
                                                 id="past"),
                                    pytest.param(-HZ, True, marks=gate("method: frequency vs reference", "inside"),
                                                 id="inside")])
def test_frequency_limit_resolution(runs, sign, off, ok):
    """The tt coarse-4 reference figure; a sign-off figure 10 ppm away plus (past) or less (inside) 1 Hz."""
    r, _ = _pair(runs, "tt_27_1v80", 4)
    ref = reference_figure(r["f_raw_1hz"])
    f = ref * (1 + sign * F_TOL) + sign * off
    assert within(freq_error(f, r["f_raw_1hz"]), F_TOL) is ok


# --------------------------------------------------------------------------------------- amplitude, current
@pytest.mark.parametrize("c,k", CASES, ids=IDS)
@gate("method: amplitude vs reference", "inside")
def test_amplitude_agrees(runs, c, k):
    r, s = _pair(runs, c, k)
    assert within(rel_error(s["amp"], r["amp"], "amplitude"), AI_TOL), (r["amp"], s["amp"])


@pytest.mark.parametrize("c,k", CASES, ids=IDS)
@gate("method: supply current vs reference", "inside")
def test_supply_current_agrees(runs, c, k):
    r, s = _pair(runs, c, k)
    assert within(rel_error(s["idd"], r["idd"], "supply current"), AI_TOL), (r["idd"], s["idd"])


def _edges(name):
    return [pytest.param(s * (AI_TOL + PRINT), False, marks=gate(name, "past"), id=f"past{'+' if s > 0 else '-'}")
            for s in (1, -1)] + \
           [pytest.param(s * (AI_TOL - PRINT), True, marks=gate(name, "inside"), id=f"inside{'+' if s > 0 else '-'}")
            for s in (1, -1)]


@pytest.mark.parametrize("err,ok", _edges("method: amplitude vs reference"))
def test_amplitude_limit_resolution(runs, err, ok):
    r, _ = _pair(runs, "tt_27_1v80", 4)
    assert within(rel_error(r["amp"] * (1 + err), r["amp"], "amplitude"), AI_TOL) is ok


@pytest.mark.parametrize("err,ok", _edges("method: supply current vs reference"))
def test_supply_current_limit_resolution(runs, err, ok):
    r, _ = _pair(runs, "tt_27_1v80", 4)
    assert within(rel_error(r["idd"] * (1 + err), r["idd"], "supply current"), AI_TOL) is ok


# ------------------------------------------------------------------------------------------------ step DNL
@pytest.mark.parametrize("c", CORNERS)
@gate("method: step DNL vs reference", "inside")
def test_step_dnl_agrees(runs, c):
    fr = [runs[(c, "reference")][k]["f_raw_1hz"] for k in DNL_CODES]
    fs = [runs[(c, "signoff")][k]["f_1hz"] for k in DNL_CODES]
    assert dnl_difference(fs, fr) <= DNL_TOL


def _moved(f: list, dnl_shift: float) -> list:
    """f with the middle of three codes moved so that the first step's DNL moves by dnl_shift (the second's by
    -dnl_shift): y = 1/f^2 of the middle code + dnl_shift * (d1 + d2) / 2."""
    y = [1 / x ** 2 for x in f]
    y[1] += dnl_shift * (y[2] - y[0]) / 2
    return [f[0], y[1] ** -0.5, f[2]]


@pytest.mark.parametrize("shift,ok", [
    pytest.param(DNL_TOL + LSB, False, marks=gate("method: step DNL vs reference", "past"), id="past+"),
    pytest.param(-DNL_TOL - LSB, False, marks=gate("method: step DNL vs reference", "past"), id="past-"),
    pytest.param(DNL_TOL - LSB, True, marks=gate("method: step DNL vs reference", "inside"), id="inside+"),
    pytest.param(-DNL_TOL + LSB, True, marks=gate("method: step DNL vs reference", "inside"), id="inside-")])
def test_step_dnl_limit_resolution(runs, shift, ok):
    fr = [runs[("tt_27_1v80", "reference")][k]["f_raw_1hz"] for k in DNL_CODES]
    got = dnl_difference(_moved(fr, shift), fr)
    assert got == pytest.approx(abs(shift), abs=1e-9)
    assert (got <= DNL_TOL) is ok


# ------------------------------------------------------------------------------------------- start-up step
@pytest.fixture(scope="module")
def startups(v, tmp_path_factory):
    """run_startup at ss_125_1v62 at 2 ps and at its step (4 ps): {step: result}."""
    out = tmp_path_factory.mktemp("startup_step")
    with ThreadPoolExecutor(2) as ex:
        fut = {h: ex.submit(run_startup, v, "ss_125_1v62", out / f"{h * 1e12:g}ps", save_plot=False, log=print, step=h)
               for h in (2e-12, STEP)}
        got = {h: f.result() for h, f in fut.items()}
    a, b = got[2e-12], got[STEP]
    print(f"\nstart-up ss_125_1v62: t90 {a['t90'] * 1e9:.4f} ns at 2 ps, {b['t90'] * 1e9:.4f} ns at {STEP * 1e12:g} ps "
          f"({100 * (b['t90'] / a['t90'] - 1):+.3f} %); amplitude {a['amp_final']:.5f} / {b['amp_final']:.5f} V")
    return got


@gate("method: start-up t90 at 4 ps", "inside")
def test_startup_step_keeps_t90(startups):
    a, b = startups[2e-12], startups[STEP]
    assert a["oscillates"] and b["oscillates"] and step_agrees(b["t90"], a["t90"])


@pytest.mark.parametrize("rel,ok", [
    pytest.param(STEP_T90_TOL + 1e-4, False, marks=gate("method: start-up t90 at 4 ps", "past"), id="past+"),
    pytest.param(-STEP_T90_TOL - 1e-4, False, marks=gate("method: start-up t90 at 4 ps", "past"), id="past-"),
    pytest.param(STEP_T90_TOL - 1e-4, True, marks=gate("method: start-up t90 at 4 ps", "inside"), id="inside+"),
    pytest.param(-STEP_T90_TOL + 1e-4, True, marks=gate("method: start-up t90 at 4 ps", "inside"), id="inside-")])
def test_startup_step_limit_resolution(startups, rel, ok):
    a = startups[2e-12]
    assert step_agrees(a["t90"] * (1 + rel), a["t90"]) is ok


# ---------------------------------------------------------------------------------------- the decks as text
def test_decks_say_their_method(v, tmp_path):
    """Plain decks a designer reruns by hand: the sign-off deck sets KLU, saves three vectors and corrects f in its
    .control, printing f and f_raw; the reference deck does none of it."""
    net, sp, name = write_dco(v, tmp_path)
    so = freq_deck(v, "tt_27_1v80", net, sp, name, 4, 0, 31, method=SIGNOFF)
    ref = freq_deck(v, "tt_27_1v80", net, sp, name, 4, 0, 31, method=REFERENCE)
    assert ".options klu\n" in so and ".save v(outp) v(outn) i(vdd)\n" in so
    assert "let f = tan(pi * f_raw * h) / (pi * h)" in so and "let h = 2e-12" in so
    # crossings counted from the window's start, on a time axis with its origin there (method.origin_lines)
    for d in (so, ref):
        assert "let tshift = time - 8e-09\nsetscale tshift\n" in d and "setscale time\n" in d
        assert "let t0 = u0 + 8e-09" in d and "/ (u1 - u0)" in d
    assert ".tran 2e-12 1.8e-08 0 2e-12" in so and "u0 when vd=0 rise=8 from=0" in so and "rise=20 from=0" in so
    assert "klu" not in ref and ".save" not in ref and "tan(" not in ref and "let f = f_raw" in ref
    assert ".tran 1e-12 2.1e-08 0 1e-12" in ref and "u0 when vd=0 rise=2 from=0" in ref and "rise=26 from=0" in ref
    for d in (so, ref):
        assert "echo RESULT f $&f\n" in d and "echo RESULT f_raw $&f_raw\n" in d


def test_windows_share_their_centre():
    """The sign-off's periods are the middle of the reference's span, pre-layout (24 periods) and post-layout
    (f_guess 1.6 GHz: 17 periods, 13 taken)."""
    for fg in (2.4e9, 1.6e9):
        r0, r1, _, _ = REFERENCE.span(fg)
        s0, s1, n, _ = SIGNOFF.span(fg)
        assert r0 + r1 == s0 + s1 and n >= SIGNOFF.cycles and SIGNOFF.t_stop(fg) < REFERENCE.t_stop(fg)
    assert REFERENCE.t_stop() == pytest.approx(21e-9) and SIGNOFF.t_stop() == pytest.approx(18e-9)


# --------------------------------------------------------------------------------------------- the correction
@pytest.mark.parametrize("h", (0.5e-12, 1e-12, 2e-12, 4e-12))
def test_correction_is_the_trapezoid_phase_error(h):
    """Closed form against the trapezoid itself: x'' = -w^2 x stepped by the trapezoidal rule at h (numpy, 3000
    steps) turns by the angle of (1 + j w h / 2) / (1 - j w h / 2) per step; trapezoid_reads gives that frequency and
    corrected() inverts it."""
    for f in (2.2e9, 2.4e9, 2.65e9):
        w = 2 * math.pi * f
        g = (1 + 0.5j * w * h) / (1 - 0.5j * w * h)
        assert trapezoid_reads(f, h) == pytest.approx(cmath.phase(g) / (2 * math.pi * h), rel=1e-12)
        assert corrected(trapezoid_reads(f, h), h) == pytest.approx(f, rel=1e-12)
        a = np.array([[0.0, 1.0], [-w * w, 0.0]])
        step = np.linalg.solve(np.eye(2) - a * h / 2, np.eye(2) + a * h / 2)
        x, xs = np.array([1.0, 0.0]), []
        for _ in range(3000):
            xs.append(x[0])
            x = step @ x
        xs = np.array(xs)
        i = np.flatnonzero((xs[:-1] < 0) & (xs[1:] >= 0))        # rising zero crossings, linear in between
        t = (i - xs[i] / (xs[i + 1] - xs[i])) * h
        f_num = (len(t) - 1) / (t[-1] - t[0])
        assert f_num == pytest.approx(trapezoid_reads(f, h), rel=1e-7)   # 0.1 ppm: crossings interpolated linearly
        assert f_num < f * (1 - (math.pi * f * h) ** 2 / 3 * 0.9)      # reads low by ~(pi f h)^2 / 3


LC = """* ideal LC tank: L {l:.6g} H, C {c:.10g} F, f0 = {f0:.6g} Hz; the sign-off method's frequency lines
l1 outp outn {l:.6g}
c1 outp outn {c:.10g}
rp outp 0 1e12
rn outn 0 1e12
vdd vdd 0 0
{options}
.ic v(outp)=0.5 v(outn)=-0.5
{tran} uic
.control
run
let vd = v(outp) - v(outn)
{freq}{precise}
.endc
.end
"""


@pytest.mark.parametrize("h,tol", ((2e-12, 1e-6), (4e-12, 2e-6)))
def test_correction_in_the_deck_on_an_ideal_lc_tank(tmp_path, h, tol):
    """The deck's own .control lines (Method.freq_lines) on an ideal LC tank of known f0 = 2.4 GHz: the raw figure
    is the closed form's (-76 ppm at 2 ps, -303 ppm at 4 ps) and the corrected one is f0, each within tol (measured:
    0.2 ppm at 2 ps, 0.9 ppm at 4 ps; ngspice's steps are h but not every one)."""
    f0, lh = 2.4e9, 1e-9
    m = SIGNOFF.with_(step=h)
    deck = LC.format(l=lh, c=1 / ((2 * math.pi * f0) ** 2 * lh), f0=f0, options=m.options(), tran=m.tran(),
                     freq=m.freq_lines(), precise=PRECISE)
    r = run_deck(deck, tmp_path / "lc.sp")
    f = r.get("f_mhz") * 1e6 + r.get("f_hz")
    f_raw = r.get("f_raw_mhz") * 1e6 + r.get("f_raw_hz")
    print(f"\nideal LC at {h * 1e12:g} ps: raw {1e6 * (f_raw / f0 - 1):+.3f} ppm (closed form "
          f"{1e6 * (trapezoid_reads(f0, h) / f0 - 1):+.3f}), corrected {1e6 * (f / f0 - 1):+.3f} ppm")
    assert abs(f_raw / trapezoid_reads(f0, h) - 1) <= tol
    assert abs(f / f0 - 1) <= tol
    assert f_raw < f0 * (1 - 50e-6)          # the error corrected is real: 76 ppm at 2 ps


# ------------------------------------------------------------------------------------------- make bench
def test_bench_reads_the_signoff_stage_times(tmp_path, monkeypatch):
    """flow.py writes the job's stage times; `make bench` prints them, or says there was no signoff run."""
    from digitunebank import bench, flow
    monkeypatch.setenv("DTB_BUILD", str(tmp_path))
    assert bench.stage_times("dco2g4")[0].startswith("no signoff run")
    flow.write_times("dco2g4", [("analyze", 12.3, "PASS"), ("check --post-layout", 600.0, "FAIL (rc 1)")], 700.0)
    got = bench.stage_times("dco2g4")
    assert "job wall 700 s" in got[0] and "mc > check" in got[0]
    assert got[1].split() == ["analyze", "12", "s", "PASS"]
    assert got[2].split()[:4] == ["check", "--post-layout", "600", "s"]


def test_bench_report_prints_the_levers_and_the_settled_start(v, tmp_path, monkeypatch):
    """The report: per deck the reference and the sign-off from the operating point (ratio, ppm, target met or not)
    and the settled start's CPU, its ratios and how far it moved the frequency (synthetic rows, no simulation)."""
    from digitunebank import bench
    monkeypatch.setenv("DTB_BUILD", str(tmp_path))
    row = lambda deck, r, s, z: {"deck": deck, "code": (4, 0, 31), "cpu_ref": r, "cpu_so": s, "ratio": r / s,
                                 "f_ref": 2.4e9, "f_so": 2.4e9 * (1 + 3e-6), "ppm": 3.0, "ppm_printed": 20.0,
                                 "amp_pct": 0.01, "idd_pct": -0.002, "note": "n", "cpu_settled": z,
                                 "f_settled": 2.4e9 * (1 + 800e-6), "settled_ppm": 800.0, "settle_runs": [2, 1]}
    text = bench.report(v, [row("pre-layout", 36.0, 18.0, 45.0), row("extracted tile", 120.0, 40.0, 110.0)])
    assert "target pre-layout: >= 2x at <= 10 ppm: met (2.00x, +3.00 ppm)" in text
    assert "target extracted tile: >= 4x at <= 10 ppm: NOT met (3.00x, +3.00 ppm)" in text
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("pre-layout ") and "x" in ln]
    assert ["pre-layout", "45.0", "2.50x", "0.80x", "2+1", "2.401920", "+800.0"] in lines
