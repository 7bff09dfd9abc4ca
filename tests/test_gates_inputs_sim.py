"""Removed and garbled inputs of the simulation gates: each case makes the input a gate really reads go missing or
unreadable and asserts that the gate FAILS, with a message naming that input.

What is here:
- the ngspice runner's reading of RESULT lines (ngspice.read_results) and the read-back of a run's log
  (deckread.logged): a value that is not a finite number, a line with two values, a missing log;
- the spec rows measured by the .tran / .op / .dc benches (centre_frequency, band_covers_centre, tuning_range,
  core_current, coarse_monotonic, startup_margin) through `check.run_check(v, short=True, rows=[row])`, with a
  stand-in `ngspice` first on the PATH of the job queue's workers: it prints the RESULT lines (and writes the
  waveform files) a test gives it, so a figure is left out, printed truncated or not a number, or the run exits
  non-zero after printing its values; a control case shows the same stand-in's healthy answers read as PASS;
- the tail DAC bench (run_tail_dac, linearity), the start-up transient (run_startup, read_waveform,
  startup_verdict, transient_complete) on stand-in waveform files;
- the deck read-back (deckread.parse / compare / hold_decks) of supply and temperature lines that are removed or
  do not read; check.monotonic_down on a missing or non-numeric frequency.

The stand-in runs on a job queue of this module's own (a local cluster started after PATH names the stand-in's
folder first and no folder holding a real ngspice), so no real simulation runs here; the queue is stopped at the
end and the environment restored. Work is bounded by counts (a few decks per case, no time limits).
"""
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from digitunebank import jobs, netlist
from digitunebank.benches import startup as su
from digitunebank.benches.tail_dac import deck_text as tail_deck, linearity, run_tail_dac
from digitunebank.cells.tail_dac import params_from_variant as tail_params, tail_dac
from digitunebank.check import BENCHES, bench_plan, judge, monotonic_down, run_check
from digitunebank.deckread import compare, hold_decks, logged, parse
from digitunebank.ngspice import SimError, read_results, write_init
from digitunebank.spec import load_spec

gate = pytest.mark.gate
SPEC = load_spec()
CORNER = "ss_125_1v62"
C = SPEC["corners"][CORNER]

# the stand-in simulator: answers `ngspice -b <deck>` from plan.json beside it (the first rule whose "match" is in
# the deck's path): prints its "stdout", copies files to the deck's name with another suffix ("copy": {suffix:
# source}), exits with its "exit" (0 by default); a deck no rule names is an error (exit 2). Every call is logged.
STANDIN = """#!{python}
import json, shutil, sys
from pathlib import Path
here = Path(__file__).resolve().parent
deck = Path.cwd() / sys.argv[-1]
with open(here / "calls.txt", "a") as f:
    f.write(f"{{deck}}\\n")
for rule in json.loads((here / "plan.json").read_text()):
    if rule["match"] in str(deck):
        sys.stdout.write(rule.get("stdout", ""))
        for suffix, src in rule.get("copy", {{}}).items():
            shutil.copyfile(src, deck.with_suffix(suffix))
        sys.exit(rule.get("exit", 0))
sys.stderr.write(f"stand-in ngspice: no rule for {{deck}}\\n")
sys.exit(2)
"""


class Standin:
    def __init__(self, folder: Path):
        self.folder = folder
        self.exe = folder / "ngspice"

    def plan(self, rules: list):
        (self.folder / "plan.json").write_text(json.dumps(rules))
        (self.folder / "calls.txt").write_text("")

    def calls(self) -> list:
        return (self.folder / "calls.txt").read_text().split()


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """A stand-in ngspice first on PATH (no folder holding a real one left on it), a build root of this module's
    own, and a job queue started with that environment (its workers inherit it); all undone at the end."""
    mp = pytest.MonkeyPatch()
    folder = tmp_path_factory.mktemp("standin_bin")
    s = Standin(folder)
    s.exe.write_text(STANDIN.format(python=sys.executable))
    s.exe.chmod(0o755)
    s.plan([])
    jobs.close()                                    # a queue started earlier has the real PATH
    mp.delenv(jobs.ENV, raising=False)
    path = [d for d in os.environ.get("PATH", "").split(os.pathsep) if d and not (Path(d) / "ngspice").exists()]
    mp.setenv("PATH", os.pathsep.join([str(folder)] + path))
    mp.setenv("DTB_BUILD", str(tmp_path_factory.mktemp("build")))
    try:
        jobs.client()
        yield s
    finally:
        jobs.close()
        mp.undo()


def _results(pairs) -> str:
    return "".join(f"RESULT {k} {x}\n" for k, x in pairs)


def freq_out(f=2.65e9, idd=2.5e-3, amp=0.6, drop=(), garble=None) -> str:
    """What benches/freq.py's deck prints for a frequency f; `drop`: names left out; garble {name: text}."""
    mhz = math.floor(f / 1e6)
    vals = [("f", f), ("f_raw", f), ("f_mhz", mhz), ("f_hz", f - mhz * 1e6), ("f_raw_mhz", mhz),
            ("f_raw_hz", f - mhz * 1e6), ("amp", amp), ("idd", idd)]
    garble = garble or {}
    return "".join(f"RESULT {k} {garble.get(k, repr(x))}\n" for k, x in vals if k not in drop)


def band_plan(v, lo=None, hi=None, exit_code=0) -> list:
    """Rules for the band decks: the all-off code (lo) and the all-on code (hi); healthy by default."""
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    return [
        {"match": f"_c{nc}_m{nm}_t31.sp", "stdout": freq_out(2.2e9) if hi is None else hi, "exit": exit_code},
        {"match": "_c0_m0_t31.sp", "stdout": freq_out(2.65e9) if lo is None else lo, "exit": exit_code}]


def dnl_plan(v, garble_code=None, out=None) -> list:
    """Rules for the coarse-code decks (check/dnl_mix) of every corner and code the short form runs (check.corner_plan,
    check.dnl_codes): falling 50 MHz steps; code `garble_code` prints `out` at tt (the other corners healthy)."""
    from digitunebank.check import corner_plan, dnl_codes
    return [{"match": f"/dnl_mix/freq_{c}_c{k}_m0_t31.sp",
             "stdout": out if (k, c) == (garble_code, "tt_27_1v80") else freq_out(2.65e9 - 5e7 * k)}
            for c in corner_plan(short=True)["coarse_monotonic"] for k in dnl_codes(v, short=True)]


def startup_tran_plan(wave: str) -> list:
    """Rule for the short form's start-up transient decks (check/startup, both ss corners): a healthy start, the
    waveform file `wave` (the `waves` fixture's)."""
    return [{"match": "/check/startup/startup_", "stdout": DONE, "copy": {".dat": wave}}]


def startup_plan(pair_out=None) -> list:
    """Rules for the hand analysis' decks (cell .ac, its mismatch session, tail DAC, pair .op); healthy figures
    unless pair_out is given."""
    pair = _results([("gm", 2.0e-2), ("gds", 1.0e-3), ("id", 1.4e-3), ("cgg", 5e-14), ("cdd", 3e-14),
                     ("cgd", 1e-14), ("vgs", 0.7)])
    mm = "".join(_results([("c_1", 2.0e-14 * (1 + 1e-3 * (k % 3))), ("c_0", 4.0e-15)]) for k in range(30))
    return [{"match": "/analysis/pair/pair_op_", "stdout": pair if pair_out is None else pair_out},
            {"match": "/analysis/cell/cell_ac_", "stdout": _results([("c_1", 2e-14), ("c_0", 4e-15), ("q_1", 40.0),
                                                                     ("q_0", 400.0)])},
            {"match": "/analysis/mm/cell_mm_", "stdout": mm},
            {"match": "/analysis/tail_dac/tail_dac_", "stdout": tail_out()}]


def tail_out(drop=(), garble=None) -> str:
    garble = garble or {}
    return "".join(f"RESULT i_{k} {garble.get(k, repr(1e-9 + 9e-5 * k))}\n" for k in range(32) if k not in drop)


def check_rows(v, capsys, rows) -> tuple:
    rc = run_check(v, short=True, rows=rows)
    return rc, capsys.readouterr().out


def assert_row_fails(rc, out, row, *causes):
    """The check failed, printed no PASS for the row, and its message names every cause."""
    assert rc == 1, out
    assert not any(ln.startswith(row) and " PASS " in ln for ln in out.splitlines()), out
    assert "FAIL" in out, out
    for c in causes:
        assert c in out, (c, out)


# ------------------------------------------------------------------------------------ the runner's RESULT lines
@pytest.mark.parametrize("text,what", [
    ("RESULT f 2.41e\n", "is not a number"),
    ("RESULT f 2.4e9 2.3e9\n", "more than one value"),
    ("RESULT f nan\n", "not a finite number"),
    ("RESULT f inf\n", "not a finite number"),
    ("RESULT\n", "no name"),
], ids=["truncated", "two_values", "nan", "inf", "no_name"])
def test_result_line_that_does_not_read_raises(text, what):
    with pytest.raises(SimError, match=what) as e:
        read_results("ngspice banner\n" + text, "deck.sp")
    assert "deck.sp: line 2" in str(e.value)


def test_result_without_value_is_missing_and_named():
    """`RESULT f` alone (ngspice's echo of a variable a failed .meas left undefined) is missing, not a value."""
    values, series, failed = read_results("RESULT amp 0.5\nRESULT f\n", "deck.sp")
    assert values == {"amp": 0.5} and series == {"amp": [0.5]} and failed == {"f": 2}


def test_logged_reads_as_the_runner_does(tmp_path):
    deck = tmp_path / "d.sp"
    with pytest.raises(SimError, match="no ngspice log d.log"):
        logged(deck)
    deck.with_suffix(".log").write_text("RESULT f 2.4e9\nRESULT amp 0.6\n\nError: something\n")
    assert logged(deck) == {"f": 2.4e9, "amp": 0.6}
    deck.with_suffix(".log").write_text("RESULT f 2.4e9\nRESULT amp 0.6V\n")
    with pytest.raises(SimError, match=r"d.log: line 2 'RESULT amp 0.6V'"):
        logged(deck)


@pytest.mark.parametrize("row", list(SPEC["rows"]))
def test_judge_fails_a_figure_that_is_not_a_number(row):
    """A NaN or infinite figure (or a band with such an end) fails its row with no margin, as a missing one does."""
    lim = SPEC["rows"][row]["limit"]
    xs = ([(math.nan, 2.5), (2.3, None), (2.3, math.inf)] if "contains" in lim else
          [math.nan, math.inf, -math.inf, None])
    for x in xs:
        assert judge(lim, x) == (False, None), (row, x)


# ------------------------------------------------------------------------------------ spec rows through the check
def test_standin_healthy_answers_pass(v, standin, capsys):
    """Control: the stand-in's healthy answers reach the band rows (and the queue runs the stand-in, not ngspice)."""
    standin.plan(band_plan(v))
    rc, out = check_rows(v, capsys, ["centre_frequency", "band_covers_centre", "tuning_range", "core_current"])
    assert rc == 0, out
    n = 2 * len(bench_plan(BENCHES, short=True)["band"])     # two codes at each corner of the short band bench
    assert len(standin.calls()) == n and all(Path(c).parent.name == "band" for c in standin.calls())
    for row in ("centre_frequency", "band_covers_centre", "tuning_range", "core_current"):
        assert any(ln.startswith(row) and " PASS " in ln for ln in out.splitlines()), (row, out)


def test_standin_healthy_answers_pass_monotonic_and_margin(v, standin, waves, capsys):
    standin.plan(dnl_plan(v) + startup_plan() + startup_tran_plan(waves["healthy"]))
    rc, out = check_rows(v, capsys, ["coarse_monotonic", "startup_margin"])
    assert rc == 0, out
    for row in ("coarse_monotonic", "startup_margin"):
        assert any(ln.startswith(row) and " PASS " in ln for ln in out.splitlines()), (row, out)


def _band(v, which, out, exit_code=0):
    return band_plan(v, **{which: out}, exit_code=exit_code)


@pytest.mark.parametrize("row,plan,causes", [
    pytest.param("centre_frequency", lambda v: _band(v, "lo", freq_out(2.65e9, drop=("f",))),
                 ["freq_tt_27_1v80_c0_m0_t31.sp", "measurement 'f' missing"],
                 marks=gate("spec: centre_frequency", "removed"), id="centre_frequency-removed"),
    pytest.param("centre_frequency", lambda v: _band(v, "lo", freq_out(2.65e9, garble={"f": "2.65e"})),
                 ["freq_tt_27_1v80_c0_m0_t31.sp", "'RESULT f 2.65e'", "is not a number"],
                 marks=gate("spec: centre_frequency", "garbled"), id="centre_frequency-garbled"),
    pytest.param("band_covers_centre", lambda v: _band(v, "lo", ""),
                 ["freq_tt_27_1v80_c0_m0_t31.sp", "measurement 'f' missing"],
                 marks=gate("spec: band_covers_centre", "removed"), id="band_covers_centre-removed"),
    pytest.param("band_covers_centre", lambda v: band_plan(v, exit_code=1),
                 ["ngspice exit 1 after printing 8 RESULT line(s)"],
                 marks=gate("spec: band_covers_centre", "garbled"), id="band_covers_centre-garbled"),
    pytest.param("tuning_range", lambda v: _band(v, "hi", "RESULT f\nRESULT f_raw\n"),
                 ["_c8_m4_t31.sp", "measurement 'f' printed with no value on output line 1"],
                 marks=gate("spec: tuning_range", "removed"), id="tuning_range-removed"),
    pytest.param("tuning_range", lambda v: _band(v, "hi", freq_out(2.2e9, garble={"f": "nan"})),
                 ["_c8_m4_t31.sp", "'RESULT f nan'", "not a finite number"],
                 marks=gate("spec: tuning_range", "garbled"), id="tuning_range-garbled"),
    pytest.param("core_current", lambda v: _band(v, "hi", freq_out(2.2e9, drop=("idd",))),
                 ["_c8_m4_t31.sp", "measurement 'idd' missing"],
                 marks=gate("spec: core_current", "removed"), id="core_current-removed"),
    pytest.param("core_current", lambda v: _band(v, "hi", freq_out(2.2e9, garble={"idd": "2.5e-"})),
                 ["_c8_m4_t31.sp", "'RESULT idd 2.5e-'", "is not a number"],
                 marks=gate("spec: core_current", "garbled"), id="core_current-garbled"),
    pytest.param("coarse_monotonic", lambda v: dnl_plan(v, 4, ""),
                 ["freq_tt_27_1v80_c4_m0_t31.sp", "measurement 'f' missing"],
                 marks=gate("spec: coarse_monotonic", "removed"), id="coarse_monotonic-removed"),
    pytest.param("coarse_monotonic", lambda v: dnl_plan(v, 4, freq_out(2.45e9, garble={"f": "2.45e9 2.44e9"})),
                 ["freq_tt_27_1v80_c4_m0_t31.sp", "more than one value"],
                 marks=gate("spec: coarse_monotonic", "garbled"), id="coarse_monotonic-garbled"),
    pytest.param("startup_margin", lambda v: startup_plan(_results([("gds", 1e-3), ("id", 1.4e-3), ("cgg", 5e-14),
                                                                    ("cdd", 3e-14), ("cgd", 1e-14), ("vgs", 0.7)])),
                 ["pair_op_", "measurement 'gm' missing"],
                 marks=gate("spec: startup_margin", "removed"), id="startup_margin-removed"),
    pytest.param("startup_margin", lambda v: startup_plan(_results([("gm", "2.0e-2S"), ("gds", 1e-3), ("id", 1.4e-3),
                                                                    ("cgg", 5e-14), ("cdd", 3e-14), ("cgd", 1e-14),
                                                                    ("vgs", 0.7)])),
                 ["pair_op_", "'RESULT gm 2.0e-2S'", "is not a number"],
                 marks=gate("spec: startup_margin", "garbled"), id="startup_margin-garbled"),
])
def test_spec_row_input_removed_or_garbled_fails(v, standin, waves, capsys, row, plan, causes):
    standin.plan(plan(v) + startup_tran_plan(waves["healthy"]))
    rc, out = check_rows(v, capsys, [row])
    assert standin.calls(), "the stand-in simulator was not run"
    assert_row_fails(rc, out, row, "[check] FAIL: a bench did not run", *causes)


@pytest.mark.parametrize("row", [
    pytest.param("centre_frequency", marks=gate("spec: centre_frequency", "removed")),
    pytest.param("core_current", marks=gate("spec: core_current", "removed")),
    pytest.param("coarse_monotonic", marks=gate("spec: coarse_monotonic", "removed")),
    pytest.param("startup_margin", marks=gate("spec: startup_margin", "removed"))])
def test_spec_row_without_the_simulator_fails(v, standin, capsys, row):
    """The simulator itself removed from PATH: the check fails naming it."""
    standin.plan([])
    hidden = standin.exe.with_name("ngspice.hidden")
    standin.exe.rename(hidden)
    try:
        rc, out = check_rows(v, capsys, [row])
    finally:
        hidden.rename(standin.exe)
    assert_row_fails(rc, out, row, "the simulator ngspice is not on PATH")


# ------------------------------------------------------------------------------------ check.monotonic_down
@pytest.mark.parametrize("freqs,what", [
    pytest.param([], "0 coarse-code frequencies", marks=gate("check: coarse monotonic", "removed"), id="none"),
    pytest.param([2.65e9], "1 coarse-code frequencies", marks=gate("check: coarse monotonic", "removed"), id="one"),
    pytest.param([2.65e9, None, 2.55e9], "index 1 is None", marks=gate("check: coarse monotonic", "removed"),
                 id="code_missing"),
    pytest.param([2.65e9, 2.6e9, math.nan, 2.5e9], "index 2 is nan", marks=gate("check: coarse monotonic", "garbled"),
                 id="nan"),
    pytest.param([2.65e9, math.inf, 2.55e9], "index 1 is inf", marks=gate("check: coarse monotonic", "garbled"),
                 id="inf")])
def test_coarse_monotonic_without_a_line_to_judge_fails(freqs, what):
    with pytest.raises(SimError, match=what):
        monotonic_down(freqs)


# ------------------------------------------------------------------------------------ tail DAC
def test_tail_dac_standin_healthy(v, standin, tmp_path):
    """Control: the stand-in's 32 currents read back through the bench's own reader."""
    standin.plan([{"match": "tail_dac_", "stdout": tail_out()}])
    r = run_tail_dac(v, "tt_27_1v80", tmp_path)
    assert r["i_fullscale"] == pytest.approx(1e-9 + 9e-5 * 31) and r["monotonic"]


@pytest.mark.parametrize("rule,what", [
    pytest.param({"stdout": tail_out(drop=(31,))}, "measurement 'i_31' missing",
                 marks=gate("tail dac: full scale above zero code", "removed"), id="full_scale_missing"),
    pytest.param({"stdout": ""}, "measurement 'i_0' missing",
                 marks=gate("tail dac: full scale above zero code", "removed"), id="no_output"),
    pytest.param({"stdout": tail_out(garble={31: "2.79e-3A"})}, "'RESULT i_31 2.79e-3A'",
                 marks=gate("tail dac: full scale above zero code", "garbled"), id="full_scale_not_a_number"),
    pytest.param({"stdout": tail_out(), "exit": 1}, "ngspice exit 1 after printing 32 RESULT line(s)",
                 marks=gate("tail dac: full scale above zero code", "garbled"), id="exit_1")])
def test_tail_dac_input_removed_or_garbled_fails(v, standin, tmp_path, rule, what):
    standin.plan([dict(match="tail_dac_", **rule)])
    with pytest.raises(SimError) as e:
        run_tail_dac(v, "tt_27_1v80", tmp_path)
    assert what in str(e.value) and "tail_dac_" in str(e.value), str(e.value)


@pytest.mark.parametrize("currents,what", [
    pytest.param([1e-9 + 9e-5 * k for k in range(31)], "31 code currents, want 32",
                 marks=gate("tail dac: full scale above zero code", "removed"), id="31_codes"),
    pytest.param([1e-9 + 9e-5 * k for k in range(31)] + [None], "code 31 is None",
                 marks=gate("tail dac: full scale above zero code", "removed"), id="full_scale_none"),
    pytest.param([1e-9 + 9e-5 * k for k in range(31)] + [math.nan], "code 31 is nan",
                 marks=gate("tail dac: full scale above zero code", "garbled"), id="full_scale_nan")])
def test_tail_dac_linearity_without_its_currents_fails(currents, what):
    with pytest.raises(SimError, match=what):
        linearity(currents)


# ------------------------------------------------------------------------------------ start-up transient
F_OSC, A_END, A_KICK, TAU = 2.4e9, 0.6, 0.01, 0.4e-9


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    """Waveform files as the start-up deck's wrdata writes them (time, v(outp)-v(outn)): a healthy start (a
    logistic envelope from ~10 mV to 0.6 V at 2.4 GHz over T_STOP in STEP) and its removed / garbled forms."""
    d = tmp_path_factory.mktemp("waves")
    t = np.arange(0.0, su.T_STOP + su.STEP / 2, su.STEP)
    env = A_END / (1 + (A_END / A_KICK - 1) * np.exp(-t / TAU))
    vd = env * np.sin(2 * np.pi * F_OSC * t + 0.3)
    lines = [f"{a:.9e} {b:.9e}" for a, b in zip(t, vd)]
    out = {}

    def put(name, text):
        (d / name).write_text(text)
        out[name] = str(d / name)

    put("healthy", "\n".join(lines) + "\n")
    put("empty", "")
    put("time_only", "\n".join(f"{a:.9e}" for a in t) + "\n")
    put("stops_20ns", "\n".join(ln for ln, a in zip(lines, t) if a <= 20e-9) + "\n")
    put("stops_38ns", "\n".join(ln for ln, a in zip(lines, t) if a <= 38e-9) + "\n")
    put("last_line_cut", "\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    put("nan_at_end", "\n".join(ln if a < su.T_STOP - 0.5e-9 else f"{a:.9e} nan" for ln, a in zip(lines, t)) + "\n")
    k = int(0.3e-9 / su.STEP)      # inside the kick's first half cycles
    put("text_in_kick", "\n".join(lines[:k] + [lines[k] + "x"] + lines[k + 1:]) + "\n")
    return out


DONE = _results([("idd", 2.0e-3), ("done", 1)])


def _startup(v, tmp_path):
    return su.run_startup(v, CORNER, tmp_path, save_plot=False, log=lambda *a: None)


def test_startup_standin_healthy(v, standin, waves, tmp_path):
    """Control: the healthy stand-in waveform is read, oscillates, settles and has a t90."""
    standin.plan([{"match": "startup_", "stdout": DONE, "copy": {".dat": waves["healthy"]}}])
    r = _startup(v, tmp_path)
    assert r["oscillates"] and r["settled"] and r["t90"] is not None, r
    assert r["amp_final"] == pytest.approx(A_END, rel=0.01)


@pytest.mark.parametrize("rule,what", [
    pytest.param({"stdout": DONE}, ".dat: waveform file missing",
                 marks=gate("startup: oscillates", "removed"), id="no_waveform"),
    pytest.param({"stdout": DONE, "copy": {".dat": "nan_at_end"}}, "is not a finite number",
                 marks=gate("startup: oscillates", "garbled"), id="nan_in_last_ns"),
    pytest.param({"stdout": DONE, "copy": {".dat": "time_only"}}, "1 column(s), want time and v(outp)-v(outn)",
                 marks=gate("startup: grows past the kick", "removed"), id="no_vd_column"),
    pytest.param({"stdout": DONE, "copy": {".dat": "text_in_kick"}}, "waveform file unreadable",
                 marks=gate("startup: grows past the kick", "garbled"), id="text_in_kick"),
    pytest.param({"stdout": DONE, "copy": {".dat": "stops_38ns"}}, "transient stopped at 38.00 ns",
                 marks=gate("startup: settled", "removed"), id="last_2ns_missing"),
    pytest.param({"stdout": DONE, "copy": {".dat": "healthy"}, "exit": 1}, "ngspice exit 1 after printing 2",
                 marks=gate("startup: settled", "garbled"), id="exit_1"),
    pytest.param({"stdout": DONE, "copy": {".dat": "empty"}}, "holds 0 sample(s)",
                 marks=gate("startup: transient complete", "removed"), id="empty_waveform"),
    pytest.param({"stdout": _results([("idd", 2.0e-3)]), "copy": {".dat": "healthy"}}, "measurement 'done' missing",
                 marks=gate("startup: transient complete", "removed"), id="no_done_line"),
    pytest.param({"stdout": DONE, "copy": {".dat": "stops_20ns"}}, "transient stopped at 20.00 ns",
                 marks=gate("startup: transient complete", "garbled"), id="stops_20ns"),
    pytest.param({"stdout": DONE, "copy": {".dat": "last_line_cut"}}, "waveform file unreadable",
                 marks=gate("startup: transient complete", "garbled"), id="last_line_cut")])
def test_startup_input_removed_or_garbled_fails(v, standin, waves, tmp_path, rule, what):
    rule = dict(rule, match="startup_", copy={s: waves[n] for s, n in rule.get("copy", {}).items()})
    standin.plan([rule])
    with pytest.raises(SimError) as e:
        _startup(v, tmp_path)
    assert what in str(e.value) and f"startup_dtb_dco_{CORNER}" in str(e.value), str(e.value)


def test_startup_does_not_read_an_earlier_waveform(v, standin, waves, tmp_path):
    """A run that writes no waveform fails even where an earlier run's waveform lies beside the deck."""
    standin.plan([{"match": "startup_", "stdout": DONE, "copy": {".dat": waves["healthy"]}}])
    _startup(v, tmp_path)
    standin.plan([{"match": "startup_", "stdout": DONE}])
    with pytest.raises(SimError, match="waveform file missing"):
        _startup(v, tmp_path)


@pytest.mark.parametrize("args,what", [
    pytest.param((None, 0.01, 0.0), "amp_final is None", marks=gate("startup: oscillates", "removed"), id="amp_none"),
    pytest.param((math.nan, 0.01, 0.0), "amp_final is nan", marks=gate("startup: oscillates", "garbled"),
                 id="amp_nan"),
    pytest.param((0.5, None, 0.0), "amp_kick is None", marks=gate("startup: grows past the kick", "removed"),
                 id="kick_none"),
    pytest.param((0.5, math.nan, 0.0), "amp_kick is nan", marks=gate("startup: grows past the kick", "garbled"),
                 id="kick_nan"),
    pytest.param((0.5, 0.01, None), "drift is None", marks=gate("startup: settled", "removed"), id="drift_none"),
    pytest.param((0.5, 0.01, math.nan), "drift is nan", marks=gate("startup: settled", "garbled"), id="drift_nan"),
    pytest.param((0.5, 0.01, "0.01"), "drift is '0.01'", marks=gate("startup: settled", "garbled"), id="drift_text")])
def test_startup_verdict_without_its_inputs_fails(args, what):
    with pytest.raises(SimError, match=what):
        su.startup_verdict(*args)


@pytest.mark.parametrize("t_end,what", [
    pytest.param(None, "t_end is None", marks=gate("startup: transient complete", "removed"), id="none"),
    pytest.param(math.nan, "t_end is nan", marks=gate("startup: transient complete", "garbled"), id="nan")])
def test_transient_complete_without_its_end_fails(t_end, what):
    with pytest.raises(SimError, match=what):
        su.transient_complete(t_end)


# ------------------------------------------------------------------------------------ deck read-back
@pytest.fixture(scope="module")
def tail_text(v):
    """The tail DAC bench's deck at ss_125 (supply, .temp, .options temp, bit drivers by alter) and its netlist."""
    mod = tail_dac(tail_params(v))
    name = f"{mod.name}.spice"
    return tail_deck(mod, name, "ss", 125.0, 1.62, 0.5), {name: netlist.to_spice(mod)}


def _edit(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old,new,what", [
    pytest.param("vvdd vdd 0 1.62\n", "", "no supply source vdd -> 0",
                 marks=gate("decks: supply read-back", "removed"), id="vdd_removed"),
    pytest.param("vvdd vdd 0 1.62\n", "vvdd vdd 0\n", "'vvdd vdd 0' does not read: source vvdd on vdd: level None",
                 marks=gate("decks: supply read-back", "removed"), id="vdd_level_removed"),
    pytest.param("vvdd vdd 0 1.62\n", "vvdd vdd 0 1.6x\n", "'vvdd vdd 0 1.6x' does not read",
                 marks=gate("decks: supply read-back", "garbled"), id="vdd_not_a_number"),
    pytest.param("alter vb4 dc = 1.62\n", "alter vb4 dc = 1.62V\n", "'alter vb4 dc = 1.62V' does not read",
                 marks=gate("decks: supply read-back", "garbled"), id="driver_level_not_a_number"),
    pytest.param(".temp 125.0\n", "", "no .temp",
                 marks=gate("decks: temperature read-back", "removed"), id="temp_removed"),
    pytest.param(".temp 125.0\n", ".temp\n", "'.temp' does not read: a .temp line without a temperature",
                 marks=gate("decks: temperature read-back", "removed"), id="temp_value_removed"),
    pytest.param(".temp 125.0\n", ".temp 12S.0\n", "'.temp 12S.0' does not read",
                 marks=gate("decks: temperature read-back", "garbled"), id="temp_not_a_number"),
    pytest.param(".options temp=125.0\n", ".options temp=12x\n", "'.options temp=12x' does not read",
                 marks=gate("decks: temperature read-back", "garbled"), id="option_temp_not_a_number")])
def test_deck_line_removed_or_garbled_is_reported(tail_text, old, new, what):
    text, nets = tail_text
    assert compare(parse(text, nets, "tail.cir"), C, "schematic", CORNER) == []
    got = compare(parse(_edit(text, old, new), nets, "tail.cir"), C, "schematic", CORNER)
    assert any(what in x for x in got), got
    if "does not read" in what:
        assert any(x.startswith("tail.cir: line ") for x in got), got


@pytest.mark.parametrize("gate_name", [
    pytest.param("decks: supply read-back", marks=gate("decks: supply read-back", "removed")),
    pytest.param("decks: temperature read-back", marks=gate("decks: temperature read-back", "removed"))])
def test_deck_file_removed_is_reported(tail_text, tmp_path, gate_name):
    """A deck the check's map names but that is not on disk: reported, not read as empty or skipped."""
    text, nets = tail_text
    d = tmp_path / "check" / "tail"
    d.mkdir(parents=True)
    for name, body in nets.items():
        (d / name).write_text(body)
    write_init(d)     # the kit's ngspice init beside the deck, as run_deck writes it
    deck = "check/tail/tail_dac_dtb_tail_dac_ss_125_1v62.cir"
    (tmp_path / deck).write_text(text)
    folders = {"tail_dac_dnl": ["check/tail"]}
    assert hold_decks(tmp_path, {"tail_dac_dnl": {CORNER: [(deck, "schematic")]}}, SPEC, folders) == []
    (tmp_path / deck).unlink()
    got = hold_decks(tmp_path, {"tail_dac_dnl": {CORNER: [(deck, "schematic")]}}, SPEC, folders)
    assert got == [f"tail_dac_dnl {CORNER}: deck {deck} missing"], got
