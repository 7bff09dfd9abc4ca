"""Removed and garbled inputs of the views', sign-off method's, settling's and spiral's gates: each case takes away
(removed) or corrupts (garbled) what a gate reads, at the reader or the tool wrapper that reads it, and asserts that
the gate FAILS (raises, or returns a failing verdict) with a message naming the input.

How the inputs are made (no real simulation; every case runs in about a second):
- ngspice: a stand-in `ngspice` executable first on PATH, run in this process (digitunebank.jobs runs a job in place
  inside a worker; the cases say they are in one, so the queue's worker processes, which keep the PATH they started
  with, are not used). It follows a plan: per deck name, the RESULT lines it prints (some left out, cut short, or
  not numbers), the files it writes (a waveform, a balance table, truncated), its exit code.
- files: copies of the fixtures the gates read (tests/cases/settle_reference.yaml,
  tests/fixtures/spiral_fieldsolver.yaml) and sweep / measured.json files in a build root of the case's own
  ($DTB_BUILD set to tmp_path), with an entry or a figure deleted, a figure written as text, or the text cut short.

Gates (tests/cases/gates.yaml) and what each case feeds:
- views (views/run.py): the model's bench output (veriloga.run_model), the post-layout check's rows
  (check_post/measured.json), the post-layout sweep file (sweep.load_sweep, run.transistor_freqs), through compare()
  and stage_verdict(), the verdict model_stage prints; and model_stage without a post-layout check.
- views sweep (views/sweep.py oscillates): a sweep deck's printed figures through sweep.sweep_row.
- method (benches/method.py, benches/startup.py): benches/freq.run_codes rows into freq_error, rel_error,
  dnl_difference; run_startup's waveform file.
- settle (benches/settle.py, benches/code_step.py): the long-run reference (settle.load_reference), a window
  deck's figures (settle.window_rows) into agrees and code_step.settle_time, the DC balance's output
  (settle.balance_many), run_codes rows into settle.step_dnl_of and dnl_start_agrees.
- spiral (analysis/coilref.py): the field-solver fixture through coilref.field_solver_points.

Some garbled outputs (a RESULT value that is not a number) are left out by the wrapper as missing today; where the
wrapper raises on them instead (SimError naming the deck), the case takes that as the failure too (`failure`).
"""
import copy
import json
import os
import re
import stat
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from digitunebank.analysis import coilref
from digitunebank.benches import code_step, settle
from digitunebank.benches.method import SIGNOFF, dnl_difference, freq_error, rel_error, within
from digitunebank.ngspice import SimError, run_deck

gate = pytest.mark.gate
HERE = Path(__file__).parent
TT = "tt_27_1v80"


# ------------------------------------------------------------------------------------------- the stand-in tool
STAND_IN = """#!{python}
# stand-in ngspice of tests/test_gates_inputs_views.py: per deck name (fnmatch), print the plan's lines, write its
# files into the deck's folder (the cwd), exit with its code; a deck the plan does not name exits 3
import fnmatch, json, pathlib, sys
plan = json.loads(pathlib.Path({plan!r}).read_text())
deck = sys.argv[-1]
for pat, act in plan:
    if fnmatch.fnmatch(deck, pat):
        for name, text in act.get("write", {{}}).items():
            pathlib.Path(name).write_text(text)
        sys.stdout.write("".join(ln + "\\n" for ln in act.get("print", [])))
        sys.exit(act.get("exit", 0))
sys.stderr.write("stand-in ngspice: no plan for " + deck + "\\n")
sys.exit(3)
"""


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """set(plan): a stand-in `ngspice` first on PATH following plan [(deck name pattern, {print, write, exit})];
    jobs run in place (this process, this PATH)."""
    import digitunebank.jobs as jobs
    bindir = tmp_path / "bin"
    bindir.mkdir()
    plan_file = tmp_path / "plan.json"
    exe = bindir / "ngspice"
    exe.write_text(STAND_IN.format(python=sys.executable, plan=str(plan_file)))
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(jobs, "in_worker", lambda: True)

    def set_plan(plan):
        plan_file.write_text(json.dumps([[p, a] for p, a in plan]))
    return set_plan


def failure(fn) -> str:
    """The failure of a gate as text: the message of the SimError / ValueError it raised, or the problems of the
    failing verdict it returned. A pass, or a verdict without problems, fails the case."""
    try:
        got = fn()
    except (SimError, ValueError) as exc:
        return str(exc)
    assert isinstance(got, dict) and got.get("ok") is False, f"the gate passed: {got!r}"
    assert got.get("problems"), f"a failing verdict that names nothing: {got!r}"
    return "\n".join(got["problems"])


def results(**vals) -> list:
    """RESULT lines of a stand-in deck (None values left out: the deck did not print them)."""
    return [f"RESULT {k} {x}" for k, x in vals.items() if x is not None]


# ------------------------------------------------------------------------------------------- views: the model
def _codes(v):
    from digitunebank.views.sweep import sweep_points
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    line = [(c, 0, 31) for c in range(nc + 1)] + [(nc, nm, 31)]
    checks = [(c, m, t) for kind, c, m, t in sweep_points(v) if kind == "check"]
    return line, checks


def _tran(code):
    """The transistor level's figures of a code (synthetic, plausible)."""
    c, m, t = code
    return dict(f=2.65e9 - 3e7 * c - 6e6 * m + 1e5 * t, amp=1.1 - 0.01 * c, idd=2.95e-3 - 1e-5 * c, vcm=1.0,
                amp_end=1.05 - 0.01 * c)


@pytest.fixture
def views_case(v, tmp_path, monkeypatch, ngspice):
    """A build root of the case's own holding what the views stage reads after a full post-layout check: the check's
    band rows (check_post/measured.json: every line code), the post-layout sweep file (coarse line as views/post.py
    writes it, the off-line check codes); and the model's bench (stand-in ngspice) printing the same figures as the
    transistor level. Returns edit(sweep=..., band_edit=..., bench=..., sweep_text=...): writes the inputs with the
    case's change and returns the stage's verdict as a function (read, compare, judge)."""
    from digitunebank.variant import build_dir
    from digitunebank.views.run import compare, stage_verdict, transistor_freqs
    from digitunebank.views.sweep import ABSENT_HELD, load_sweep
    from digitunebank.views.veriloga import run_model
    monkeypatch.setenv("DTB_BUILD", str(tmp_path / "build"))
    line, checks = _codes(v)
    d = build_dir(v)
    (d / "check_post").mkdir()
    (d / "views").mkdir()
    band = [dict(coarse=c, medium=m, tail=t, **{k: _tran((c, m, t))[k] for k in ("f", "amp", "idd")})
            for c, m, t in line]
    points = [dict(kind="coarse", coarse=c, medium=0, tail=31, **dict(_tran((c, 0, 31)), amp_end=None),
                   **{ABSENT_HELD: "the post-layout check's deck does not measure it"}) for c, _, _ in line[:-1]]
    points += [dict(kind="check", coarse=c, medium=m, tail=t, **_tran((c, m, t))) for c, m, t in checks]
    sweep_path = d / "views" / "sweep_post.json"

    def bench_lines(code):
        return results(**{k: _tran(code)[k] for k in ("f", "amp", "idd")})

    def edit(sweep=None, band_edit=None, bench=None, sweep_text=None):
        b, pts = copy.deepcopy(band), copy.deepcopy(points)
        if band_edit:
            band_edit(b)
        if sweep:
            sweep(pts)
        (d / "check_post" / "measured.json").write_text(json.dumps({"raw": {"band_tt_27_1v80": b}}))
        sweep_path.write_text(sweep_text if sweep_text is not None else
                              json.dumps(dict(corner=TT, source="post-layout (test)", points=pts)))
        plan = [(f"va_c{c}_m{m}_t{t}.sp", {"print": (bench or {}).get((c, m, t), bench_lines((c, m, t)))})
                for c, m, t in line + checks]
        ngspice(plan)

        def verdict():
            sw = load_sweep(sweep_path)
            tran = transistor_freqs(v, line + checks, sweep_path=sweep_path, post=True)
            model = run_model(v, [c for c in line + checks if c in tran], tmp_path / "dtb_dco.osdi",
                              tmp_path / "model_bench")
            return stage_verdict(v, sw, compare(model, tran))
        return verdict
    edit.line, edit.checks, edit.bench_lines = line, checks, bench_lines
    return edit


def test_views_case_passes_unchanged(views_case):
    """The case's inputs as they are: the verdict passes (so each change below is what fails it)."""
    got = views_case()()
    assert got["ok"] and not got["problems"], got


def _on(code, **vals):
    """Bench output of one code: its figures with vals replacing (None: left out, text: printed as given)."""
    out = dict({k: _tran(code)[k] for k in ("f", "amp", "idd")}, **vals)
    return {code: results(**out)}


@gate("views: model frequency", "removed")
def test_model_frequency_not_printed_fails(views_case):
    """The model's bench prints no frequency at coarse 0: the term is not compared, and that fails."""
    msg = failure(views_case(bench=_on((0, 0, 31), f=None)))
    assert "frequency at c0 m0 t31 not compared" in msg, msg


@gate("views: model frequency", "removed")
def test_model_frequency_tran_row_removed_fails(views_case):
    """The post-layout check's band row of coarse 3 is gone (and the sweep's coarse-3 point lacks its frequency):
    no transistor-level .tran there, a failure naming the code."""
    def band(b):
        b[:] = [r for r in b if (r["coarse"], r["medium"], r["tail"]) != (3, 0, 31)]

    def sweep(pts):
        next(p for p in pts if p["kind"] == "coarse" and p["coarse"] == 3)["f"] = None
    msg = failure(views_case(band_edit=band, sweep=sweep))
    assert "no transistor-level .tran at c3 m0 t31" in msg, msg


@gate("views: model frequency", "removed")
def test_model_stage_without_post_layout_check_fails(v, tmp_path, monkeypatch):
    """No full post-layout check in the build root (its measured.json holds the short check's coarse codes only):
    the stage fails naming check_post/measured.json, writes no model from the pre-layout sweep (no sweep runs), and
    removes the agreement.json an earlier run left."""
    from digitunebank.variant import build_dir
    from digitunebank.views.run import model_stage
    monkeypatch.setenv("DTB_BUILD", str(tmp_path / "build"))
    d = build_dir(v)
    (d / "check_post").mkdir()
    short = [dict(coarse=c, medium=0, tail=31, **{k: _tran((c, 0, 31))[k] for k in ("f", "amp", "idd")})
             for c in (0, 3, 4, 5)]
    (d / "check_post" / "measured.json").write_text(json.dumps({"raw": {"band_tt_27_1v80": short}}))
    (d / "views").mkdir()
    (d / "views" / "agreement.json").write_text(json.dumps({"ok": True}))
    said = []
    got = model_stage(v, log=said.append)
    assert got["ok"] is False and got["path"] is None
    assert "check_post" in got["problems"][0] and "measured.json" in got["problems"][0], got
    assert any("FAIL" in s for s in said)
    assert sorted(p.name for p in (d / "views").iterdir()) == [], "a sweep ran or an agreement was left"


@gate("views: model frequency", "garbled")
def test_model_frequency_not_a_number_fails(views_case):
    """The bench prints 'RESULT f 2.41e9GHz' at coarse 0 (left out as missing by the wrapper, or a SimError)."""
    msg = failure(views_case(bench={(0, 0, 31): ["RESULT f 2.41e9GHz", "RESULT amp 1.1", "RESULT idd 0.00295"]}))
    assert re.search(r"c0[ _]m0[ _]t31", msg), msg


@gate("views: model frequency", "garbled")
def test_sweep_file_cut_short_fails(views_case):
    """The post-layout sweep file cut in the middle: SweepError naming the file."""
    msg = failure(views_case(sweep_text='{"corner": "tt_27_1v80", "points": [{"kind": "coarse", "coarse": 0, "med'))
    assert "sweep_post.json" in msg and "unreadable" in msg, msg


@gate("views: model frequency off-line", "removed")
def test_offline_code_that_stops_oscillating_fails(views_case):
    """The sweep's off-line check code c2 m2 t31 has no frequency or amplitude (it stopped oscillating): a failure
    naming it, not a code left out of the checks."""
    def sweep(pts):
        p = next(p for p in pts if p["kind"] == "check")
        p.update(f=None, amp=None)
    msg = failure(views_case(sweep=sweep))
    assert "off-line check code c2 m2 t31 does not oscillate" in msg, msg


@gate("views: model frequency off-line", "garbled")
def test_offline_frequency_nan_fails(views_case):
    """The model's bench prints 'RESULT f nan' at the off-line code c6 m3 t20."""
    code = views_case.checks[1]
    msg = failure(views_case(bench=_on(code, f="nan")))
    assert "va_c6_m3_t20" in msg and "'RESULT f nan': value 'nan' is not a finite number" in msg, msg


@gate("views: model frequency off-line", "garbled")
def test_offline_sweep_figure_as_text_fails(views_case):
    """The sweep file's off-line point holds its frequency as text: SweepError naming the file and the code."""
    def sweep(pts):
        [p for p in pts if p["kind"] == "check"][2]["f"] = "2.31e9 Hz"
    msg = failure(views_case(sweep=sweep))
    assert "sweep_post.json" in msg and "c7 m1 t12" in msg and "f is not a number" in msg, msg


@gate("views: model amplitude and current", "removed")
def test_model_amplitude_not_printed_fails(views_case):
    msg = failure(views_case(bench=_on((4, 0, 31), amp=None)))
    assert "amplitude at c4 m0 t31 not compared" in msg, msg


@gate("views: model amplitude and current", "removed")
def test_tran_supply_current_removed_fails(views_case):
    """The post-layout check's band row of coarse 4 lacks its supply current, and so does the sweep's coarse-4 point
    that post_sweep takes from it: never taken as within 3 %."""
    def band(b):
        del next(r for r in b if (r["coarse"], r["medium"], r["tail"]) == (4, 0, 31))["idd"]

    def sweep(pts):
        next(p for p in pts if p["kind"] == "coarse" and p["coarse"] == 4)["idd"] = None
    msg = failure(views_case(band_edit=band, sweep=sweep))
    assert "supply current at c4 m0 t31 not compared" in msg, msg


@gate("views: model amplitude and current", "garbled")
def test_model_amplitude_nan_fails(views_case):
    msg = failure(views_case(bench=_on((4, 0, 31), amp="nan")))
    assert "va_c4_m0_t31" in msg and "'RESULT amp nan': value 'nan' is not a finite number" in msg, msg


@gate("views: model amplitude and current", "garbled")
def test_model_current_with_unit_fails(views_case):
    """'RESULT idd 2.95mA' at the all-on code (left out as missing by the wrapper, or a SimError)."""
    code = views_case.line[-1]
    msg = failure(views_case(bench=_on(code, idd="2.95mA")))
    assert re.search(r"c8[ _]m4[ _]t31", msg), msg


# ------------------------------------------------------------------------------------------- views: the sweep
def _sweep_point(tmp_path):
    """One sweep deck run by the stand-in (as run_sweep's plain(): a SimError is kept as the run's result) and
    made into a sweep point by sweep_row."""
    from digitunebank.views.sweep import sweep_row
    deck = tmp_path / "sw_c4_m0_t31.sp"
    try:
        r = run_deck("* sweep deck (stand-in run)\n.end\n", deck)
    except SimError as exc:
        r = exc
    return sweep_row("coarse", (4, 0, 31), r, log=lambda *a: None)


def _sweep_plan(ngspice, **vals):
    base = dict(f=2.5e9, f_raw=2.499e9, amp=1.1, idd=2.9e-3, vcm=1.0, amp_end=1.05)
    ngspice([("sw_c4_m0_t31.sp", {"print": results(**dict(base, **vals))})])


def test_sweep_point_as_printed_oscillates(ngspice, tmp_path):
    from digitunebank.views.sweep import oscillates
    _sweep_plan(ngspice)
    row = _sweep_point(tmp_path)
    assert oscillates(row) and "error" not in row and row["f"] == 2.5e9


@pytest.mark.parametrize("vals,names", [
    pytest.param(dict(amp=None), "RESULT amp missing", id="removed-amp",
                 marks=gate("views: sweep oscillation amplitude", "removed")),
    pytest.param(dict(amp="1.1V"), "amp", id="garbled-amp-unit",
                 marks=gate("views: sweep oscillation amplitude", "garbled")),
    pytest.param(dict(amp="nan"), "'RESULT amp nan': value 'nan' is not a finite number", id="garbled-amp-nan",
                 marks=gate("views: sweep oscillation amplitude", "garbled")),
    pytest.param(dict(amp_end=None), "RESULT amp_end missing", id="removed-amp_end",
                 marks=gate("views: sweep amplitude held", "removed")),
    pytest.param(dict(amp_end="nan"), "'RESULT amp_end nan': value 'nan' is not a finite number",
                 id="garbled-amp_end-nan",
                 marks=gate("views: sweep amplitude held", "garbled")),
    pytest.param(dict(amp_end=None, vcm=None, idd=None), "RESULT amp_end missing", id="garbled-output-cut-short",
                 marks=gate("views: sweep amplitude held", "garbled"))])
def test_sweep_point_with_a_figure_missing_or_garbled_fails(ngspice, tmp_path, vals, names):
    """The sweep deck's output lacks, or garbles, the figure the gate reads: the point is stored as a failed run
    (named; views fails it and the cache never reuses it) and does not count as oscillating."""
    from digitunebank.views.sweep import oscillates
    _sweep_plan(ngspice, **vals)
    row = _sweep_point(tmp_path)
    assert row.get("error") and names in row["error"] and "sw_c4_m0_t31" in row["error"], row
    assert not oscillates(row) and row["f"] is None, row


@gate("views: sweep amplitude held", "removed")
def test_sweep_file_point_without_held_amplitude_does_not_oscillate(tmp_path):
    """A sweep file's point with no amp_end and no named reason: not oscillating (the reader keeps it out of the
    model's tables and of the compared codes)."""
    from digitunebank.views.sweep import load_sweep, oscillates
    p = tmp_path / "sweep_pre.json"
    p.write_text(json.dumps(dict(corner=TT, source="t", points=[
        dict(kind="check", coarse=2, medium=2, tail=31, f=2.5e9, amp=1.0, idd=3e-3, vcm=1.0)])))
    assert not oscillates(load_sweep(p)["points"][0])


@gate("views: sweep oscillation amplitude", "garbled")
def test_sweep_file_amplitude_as_text_fails(tmp_path):
    from digitunebank.views.sweep import SweepError, load_sweep
    p = tmp_path / "sweep_pre.json"
    p.write_text(json.dumps(dict(corner=TT, source="t", points=[
        dict(kind="tail", coarse=4, medium=0, tail=8, f=2.5e9, amp="0.4 V", idd=3e-3, vcm=1.0, amp_end=0.4)])))
    with pytest.raises(SweepError, match=r"sweep_pre\.json.*c4 m0 t8.*amp is not a number"):
        load_sweep(p)


# ------------------------------------------------------------------------------------------- method
def _freq_plan(ngspice, per_code: dict, codes):
    """run_codes decks (tag freq) printing the 6-digit and 1 Hz figures; per_code {coarse: {name: value}} replaces
    (None: left out)."""
    plan = []
    for c in codes:
        f = 2.6e9 - 3e7 * c + 123.0
        fr = f * (1 - 76e-6)
        vals = dict(f=f"{f:.6g}", f_raw=f"{fr:.6g}", amp=1.1, idd=2.95e-3, f_mhz=float(f // 1e6),
                    f_hz=f - (f // 1e6) * 1e6, f_raw_mhz=float(fr // 1e6), f_raw_hz=fr - (fr // 1e6) * 1e6)
        vals.update(per_code.get(c, {}))
        plan.append((f"freq_{TT}_c{c}_m0_t31.sp", {"print": results(**vals)}))
    ngspice(plan)


def _rows(v, tmp_path, codes):
    from digitunebank.benches.freq import run_codes
    return run_codes(v, TT, [(c, 0, 31) for c in codes], tmp_path / "freq", error_model=True, mixing=True,
                     method=SIGNOFF, settled=False, log=lambda *a: None)


def test_method_case_passes_as_printed(v, ngspice, tmp_path):
    _freq_plan(ngspice, {}, (3, 4, 5))
    rows = _rows(v, tmp_path, (3, 4, 5))
    assert within(freq_error(rows[1]["f_1hz"], rows[1]["f_raw_1hz"]), 1.0)
    assert dnl_difference([r["f_1hz"] for r in rows], [r["f_1hz"] for r in rows]) == 0.0


@pytest.mark.parametrize("per,match", [
    pytest.param({4: dict(f_mhz=None, f_hz=None)}, "sign-off frequency: no measured figure \\(None\\)",
                 id="removed-1hz-parts", marks=gate("method: frequency vs reference", "removed")),
    pytest.param({4: dict(f_hz="nan")}, "freq_tt_27_1v80_c4_m0_t31.sp .*'RESULT f_hz nan': value 'nan' is not a finite number",
                 id="garbled-nan",
                 marks=gate("method: frequency vs reference", "garbled")),
    pytest.param({4: dict(f_hz="806025.5x")}, "(sign-off frequency|freq_tt_27_1v80_c4)", id="garbled-text",
                 marks=gate("method: frequency vs reference", "garbled"))])
def test_method_frequency_input_fails(v, ngspice, tmp_path, per, match):
    """The sign-off deck's 1 Hz figure (f_mhz + f_hz) left out or garbled: freq_error raises naming it."""
    _freq_plan(ngspice, per, (4,))
    with pytest.raises(SimError, match=match):
        row, = _rows(v, tmp_path, (4,))
        freq_error(row["f_1hz"], 2.48e9)


@pytest.mark.parametrize("name,what,value", [
    pytest.param(name, what, value, id=f"{side}-{name}", marks=gate(f"method: {what} vs reference", side))
    for name, what in (("amp", "amplitude"), ("idd", "supply current"))
    for value, side in ((None, "removed"), ("nan", "garbled"))])
def test_method_amplitude_and_current_input_fails(v, ngspice, tmp_path, name, what, value):
    """The deck's amplitude or supply current left out (run_codes expects it: SimError naming the measurement) or
    printed as nan (the runner's reader, ngspice.read_results, refuses the line, naming it)."""
    _freq_plan(ngspice, {4: {name: value}}, (4,))
    with pytest.raises(SimError, match=f"'{name}' missing|'RESULT {name} nan': value 'nan' is not a finite number"):
        row, = _rows(v, tmp_path, (4,))
        within(rel_error(row[name], 1.1 if name == "amp" else 2.95e-3, what), 1e-3)


@pytest.mark.parametrize("per,match", [
    pytest.param({4: dict(f_mhz=None, f_hz=None)}, "sign-off frequency 1 of 3: no measured figure", id="removed-c4",
                 marks=gate("method: step DNL vs reference", "removed")),
    pytest.param({4: dict(f_hz="nan")}, "freq_tt_27_1v80_c4_m0_t31.sp .*'RESULT f_hz nan': value 'nan' is not a finite number",
                 id="garbled-c4",
                 marks=gate("method: step DNL vs reference", "garbled"))])
def test_method_step_dnl_input_fails(v, ngspice, tmp_path, per, match):
    _freq_plan(ngspice, per, (3, 4, 5))
    ref = [2.6e9 - 3e7 * c for c in (3, 4, 5)]
    with pytest.raises(SimError, match=match):
        rows = _rows(v, tmp_path, (3, 4, 5))
        dnl_difference([r["f_1hz"] for r in rows], ref)


@gate("method: step DNL vs reference", "removed")
def test_method_step_dnl_code_dropped_fails():
    """A code's row dropped from one side: the DNL is not compared over fewer steps."""
    f = [2.51e9, 2.48e9, 2.45e9]
    with pytest.raises(SimError, match="2 sign-off and 3 reference frequencies"):
        dnl_difference(f[:2], f)


def _startup_plan(ngspice, write):
    from digitunebank.benches.startup import T_STOP
    ngspice([("startup_dtb_dco_ss_125_1v62.sp", {"print": results(idd=3.1e-3, done=1), "write": write})])
    return T_STOP


@gate("method: start-up t90 at 4 ps", "removed")
def test_startup_waveform_removed_fails(v, ngspice, tmp_path):
    """The start-up deck ran but left no waveform file: t90 cannot be measured at either step."""
    from digitunebank.benches.startup import run_startup
    _startup_plan(ngspice, {})
    with pytest.raises(SimError, match=r"startup_dtb_dco_ss_125_1v62\.dat: waveform file (missing|unreadable)"):
        run_startup(v, "ss_125_1v62", tmp_path / "su", save_plot=False, log=lambda *a: None)


@gate("method: start-up t90 at 4 ps", "garbled")
def test_startup_waveform_cut_short_fails(v, ngspice, tmp_path):
    """The waveform file cut in the middle of a line."""
    from digitunebank.benches.startup import run_startup
    t = np.arange(0, 2e-9, 4e-12)
    text = "".join(f"{a:.6e} {1e-3 * np.sin(2 * np.pi * 2.4e9 * a):.6e}\n" for a in t) + "2.000000e-09 "
    _startup_plan(ngspice, {"startup_dtb_dco_ss_125_1v62.dat": text})
    with pytest.raises(SimError, match=r"startup_dtb_dco_ss_125_1v62\.dat: waveform file (missing|unreadable)"):
        run_startup(v, "ss_125_1v62", tmp_path / "su", save_plot=False, log=lambda *a: None)


# ------------------------------------------------------------------------------------------- settle
REF_FILE = HERE / "cases" / "settle_reference.yaml"


def _ref_copy(tmp_path, edit=None, text=None) -> Path:
    p = tmp_path / "settle_reference.yaml"
    if text is not None:
        p.write_text(text)
        return p
    doc = yaml.safe_load(REF_FILE.read_text())
    edit(doc)
    p.write_text(yaml.safe_dump(doc, sort_keys=False))
    return p


def test_settle_reference_reads():
    ref = settle.load_reference(REF_FILE)
    assert settle.reference_for(ref, TT, 0)["f_ref"] > 2e9


def _tt0(doc):
    return next(r for r in doc["codes"] if r["corner"] == TT and r["code"][0] == 0)


@pytest.mark.parametrize("how", [
    pytest.param("file", id="file-removed", marks=gate("settle: frequency vs long run", "removed")),
    pytest.param("f_ref", id="f_ref-removed", marks=gate("settle: frequency vs long run", "removed")),
    pytest.param("text", id="f_ref-as-text", marks=gate("settle: frequency vs long run", "garbled")),
    pytest.param("cut", id="file-cut-short", marks=gate("settle: frequency vs long run", "garbled"))])
def test_settle_reference_removed_or_garbled_fails(tmp_path, how):
    """The long run's reference (a copy of tests/cases/settle_reference.yaml): gone, its tt coarse-0 f_ref deleted or
    written with a unit, or the file cut short. The reader (or the look-up of tt coarse 0) raises naming it."""
    if how == "file":
        path = tmp_path / "settle_reference.yaml"
    elif how == "f_ref":
        path = _ref_copy(tmp_path, lambda d: _tt0(d).pop("f_ref"))
    elif how == "text":
        path = _ref_copy(tmp_path, lambda d: _tt0(d).update(f_ref=f"{_tt0(d)['f_ref']} Hz"))
    else:
        text = REF_FILE.read_text()
        path = _ref_copy(tmp_path, text=text[:text.index("f_ref:", text.index("ss_125_1v62")) + 6])
    with pytest.raises(SimError, match=r"settle_reference\.yaml|settle reference"):
        ref = settle.load_reference(path)
        f_ref = settle.reference_for(ref, "ss_125_1v62", 4)["f_ref"]
        settle.agrees(f_ref, f_ref)


def _window_result(ngspice, tmp_path, lines):
    ngspice([("settle_win.sp", {"print": lines})])
    return run_deck("* window deck (stand-in run)\n.end\n", tmp_path / "settle_win.sp")


@pytest.mark.parametrize("lines", [
    pytest.param(["RESULT amp_w0 1.1", "RESULT idd_w0 0.003"], id="removed-f",
                 marks=gate("settle: frequency vs long run", "removed")),
    pytest.param(["RESULT f_w0_mhz 2653", "RESULT f_w0_hz nan", "RESULT amp_w0 1.1"], id="garbled-f",
                 marks=gate("settle: frequency vs long run", "garbled"))])
def test_settled_window_frequency_removed_or_garbled_fails(ngspice, tmp_path, lines):
    """The settled method's window prints no frequency, or a nan: agrees raises naming the settled frequency."""
    ref = settle.reference_for(settle.load_reference(REF_FILE), TT, 0)["f_ref"]
    with pytest.raises(SimError, match="settled frequency: no measured figure|'RESULT f_w0_hz nan': value 'nan' is "
                                       "not a finite number"):
        row = settle.window_rows(_window_result(ngspice, tmp_path, lines), [(18e-9, 28e-9)])[0]
        settle.agrees(row["f"], ref)


def _balance_inputs(v, tmp_path):
    """What balance_many reads besides the deck's output: the netlist's bank cell and one capture of its swing
    (wrdata pairs: time, vd, time, x, time, y; a 2.4 GHz sine over 3 ns)."""
    from digitunebank.benches.freq import code_bits
    from digitunebank.netlists import write_dco
    net, _, name = write_dco(v, tmp_path / "net")
    sub, _, _ = settle.probe_cell(net, name, code_bits(v, 4, 0, 31))
    t = np.arange(0, 3e-9, 2e-12)
    vd = np.sin(2 * np.pi * 2.4e9 * t)
    x, y = 1.77 + 0.4 * np.sin(2 * np.pi * 2.4e9 * t), 1.76 - 0.4 * np.sin(2 * np.pi * 2.4e9 * t)
    wave = tmp_path / "capture.wave"
    np.savetxt(wave, np.column_stack([t, vd, t, x, t, y]))
    return net, sub, wave


@pytest.mark.parametrize("cut", [
    pytest.param(None, id="output-removed", marks=gate("settle: node levels converged", "removed")),
    pytest.param(0.5, id="output-cut-short", marks=gate("settle: node levels converged", "garbled")),
    pytest.param("text", id="output-not-numbers", marks=gate("settle: node levels converged", "garbled"))])
def test_balance_output_removed_or_garbled_fails(v, ngspice, tmp_path, cut):
    """The DC balance that gives the level the OFF nodes converge to: its output table missing, cut to half its
    rows (a shorter sweep of levels would move or hide the settled level), or not numbers. balance_many raises
    naming the file (settled_codes fails that code)."""
    net, sub, wave = _balance_inputs(v, tmp_path)
    span = settle.GRID_CHECK
    n_lev = len(np.arange(span[0], span[1] + span[2] / 2, span[2]))
    rows = n_lev * settle.N_PHASE
    table = np.column_stack([np.arange(rows), np.linspace(1e-9, -1e-9, rows)] * 2)
    write = {}
    if cut == 0.5:
        write = {"balance_t.txt": "".join(" ".join(f"{x:.6e}" for x in r) + "\n" for r in table[:rows // 2])}
    elif cut == "text":
        write = {"balance_t.txt": "".join(" ".join(f"{x:.6e}" for x in r) + "\n" for r in table[:-1]) + "1 nan x y\n"}
    ngspice([("balance_t.sp", {"print": [], "write": write})])
    with pytest.raises(SimError, match=r"balance output .*balance_t\.txt"):
        settle.balance_many(TT, net, [(sub, wave, (1.77, 1.76))], span, tmp_path / "net", "t")


@pytest.mark.parametrize("missing,match", [
    pytest.param({4: dict(f_mhz=None, f_hz=None)}, "f_1hz at coarse 4 medium 0 tail 31: no measured figure \\(None\\)",
                 id="removed-c4", marks=gate("settle: step DNL start", "removed")),
    pytest.param({4: dict(f_hz="nan")}, "freq_tt_27_1v80_c4_m0_t31.sp .*'RESULT f_hz nan': value 'nan' is not a finite number",
                 id="garbled-c4", marks=gate("settle: step DNL start", "garbled"))])
def test_step_dnl_start_input_fails(v, ngspice, tmp_path, missing, match):
    """The step-DNL sweep's coarse-4 deck prints no 1 Hz frequency, or a nan: the step DNL is not formed."""
    _freq_plan(ngspice, missing, (3, 4, 5))
    with pytest.raises(SimError, match=match):
        rows = _rows(v, tmp_path, (3, 4, 5))
        settle.dnl_start_agrees(settle.step_dnl_of(rows), [0.0, 0.0])


@gate("settle: step DNL start", "removed")
def test_step_dnl_start_step_dropped_fails():
    with pytest.raises(SimError, match="3 settled and 2 operating-point steps"):
        settle.dnl_start_agrees([0.01, -0.01, 0.0], [0.01, -0.01])


def _band_rows(ngspice, tmp_path, lines):
    wins = settle.windows(code_step.T_SW + 10e-9, code_step.WIN, 10e-9)     # 6 windows, the last 2 after the change
    return wins, settle.window_rows(_window_result(ngspice, tmp_path, lines), wins)


def _step_lines(f0, skip=(), garble=()):
    out = []
    for k in range(6):
        f = f0 * (1 + (50e-6 if k < 4 else 1e-6))   # a step's windows: before and after the change
        if k in skip:
            continue
        hz = "nan" if k in garble else f - (f // 1e6) * 1e6
        out += [f"RESULT f_w{k}_mhz {int(f // 1e6)}", f"RESULT f_w{k}_hz {hz}"]
    return out


@pytest.mark.parametrize("skip,garble", [
    pytest.param((5,), (), id="last-window-removed", marks=gate("settle: 10 ppm band after a code change", "removed")),
    pytest.param((), (4,), id="window-nan", marks=gate("settle: 10 ppm band after a code change", "garbled")),
    pytest.param((4, 5), (), id="output-cut-short", marks=gate("settle: 10 ppm band after a code change", "garbled"))])
def test_code_change_band_input_fails(ngspice, tmp_path, skip, garble):
    """The code-step deck's windows after the change: one printed no frequency, one printed nan, or the output
    stops before the last windows. settle_time raises naming the window (a window not measured is not inside the
    band); a nan printed is refused first by the runner's reader (ngspice.read_results), naming the line."""
    f0 = 2.4e9
    with pytest.raises(SimError, match="frequency of the window ending at|'RESULT f_w\\d+_hz nan': value 'nan' is "
                                       "not a finite number"):
        wins, rows = _band_rows(ngspice, tmp_path, _step_lines(f0, skip, garble))
        after = [r for r in rows if r["t0"] >= code_step.T_SW]
        assert len(after) == 2
        code_step.settle_time([r["t1"] for r in after], [r["f"] for r in after], f0, code_step.T_SW)


@gate("settle: 10 ppm band after a code change", "removed")
def test_code_change_band_without_samples_fails():
    with pytest.raises(SimError, match="0 sample times and 0 frequencies"):
        code_step.settle_time([], [], 2.4e9, 0.0)


# ------------------------------------------------------------------------------------------- spiral
FS_FILE = HERE / "fixtures" / "spiral_fieldsolver.yaml"


def _fs_copy(tmp_path, edit=None, text=None) -> Path:
    p = tmp_path / "spiral_fieldsolver.yaml"
    if text is not None:
        p.write_text(text)
        return p
    doc = yaml.safe_load(FS_FILE.read_text())
    edit(doc["coils"]["g1"]["points"])
    p.write_text(yaml.safe_dump(doc, sort_keys=False))
    return p


def _set(q, value):
    """Edit of g1's 2.4 GHz point: L (index 0) or R (index 1) set to value."""
    def edit(points):
        key = next(k for k in points if float(k) == 2.4e9)
        points[key][0 if q == "L" else 1] = value
    return edit


def test_field_solver_fixture_reads():
    assert len(coilref.field_solver_points(FS_FILE)) == 16


@pytest.mark.parametrize("q,case", [
    pytest.param(q, case, id=f"{q}-{case}",
                 marks=gate(f"spiral: {q} vs field solver", "removed" if "removed" in case else "garbled"))
    for q in ("L", "R")
    for case in ("file-removed", "point-removed", "figure-removed", "figure-as-text", "nan", "file-cut-short")])
def test_field_solver_input_removed_or_garbled_fails(tmp_path, q, case):
    """The field-solver fixture (a copy): gone, g1's 2.4 GHz point lacking its L or R, its L or R set to null,
    written with a unit, nan, or the file cut in the middle of a point. field_solver_points raises naming the file
    (and the coil, frequency and quantity where there is one)."""
    if case == "file-removed":
        path, names = tmp_path / "spiral_fieldsolver.yaml", "missing or unreadable"
    elif case == "point-removed":
        path = _fs_copy(tmp_path, lambda p: p.update({k: p[k][:1] if q == "L" else p[k][1:] for k in p
                                                      if float(k) == 2.4e9}))
        names = "coil g1 at 2.4GHz"
    elif case == "figure-removed":
        path, names = _fs_copy(tmp_path, _set(q, None)), f"coil g1 at 2.4GHz: {q}: not a positive number (None)"
    elif case == "figure-as-text":
        path, names = _fs_copy(tmp_path, _set(q, "6.07 nH" if q == "L" else "10.3 ohm")), f"coil g1 at 2.4GHz: {q}"
    elif case == "nan":
        path, names = _fs_copy(tmp_path, _set(q, float("nan"))), f"coil g1 at 2.4GHz: {q}: not a positive number"
    else:
        text = FS_FILE.read_text()
        path, names = _fs_copy(tmp_path, text=text[:text.index("[", text.index("2.4e9", text.index("g2:"))) + 5]), \
            "missing or unreadable"
    with pytest.raises(coilref.FieldSolverError) as exc:
        coilref.field_solver_points(path)
    assert "spiral_fieldsolver.yaml" in str(exc.value) and names in str(exc.value), str(exc.value)


@pytest.mark.parametrize("q", ["L", "R"])
def test_field_solver_judge_refuses_a_figure_that_is_not_one(q):
    """judge (the gate itself) on a reference that is not a figure: raises, never a pass or a plain miss."""
    with pytest.raises(coilref.FieldSolverError, match=f"field-solver {q}"):
        coilref.judge(q, 6.0, float("nan"))
