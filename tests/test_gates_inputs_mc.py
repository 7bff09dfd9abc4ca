"""Removed and garbled inputs of the Monte Carlo gates, the check's matching rows, the tile area and the
`datasheet` stage: each case takes away or garbles the input the gate reads and asserts that the gate FAILS,
with a message naming that input. No simulation and no layout tool runs for real (stand-ins; about 20 s in all).

- "mc: tracking", "mc: anchor agreement": the per-draw figures mc.reduce_draw reads (a draw's small-signal,
  tail-current and .tran values), written directly, and the same through benches/mc_dco.run_mc_session with a
  stand-in `ngspice` first on PATH that prints a session's RESULT lines with one value left out or printed as
  `nan`;
- "spec: coarse_step_dnl", "spec: tail_dac_dnl", "spec: tail_dac_inl": check.hold_at_mc, what the check holds the
  matching rows with, given the bench netlists as netlists.py writes them and an mc.json (absent, without a corner,
  truncated, measured another netlist, a value that is not a number, fewer runs than its count, another variant);
  the Monte Carlo itself with a stand-in `ngspice` that exits 1 leaves no mc.json, and the check then fails the
  rows; the check's table prints FAIL and the reason under the row; the full check (`check --rows
  tail_dac_dnl,tail_dac_inl`) in a build root where `digitunebank mc` has not run fails both rows at every corner;
- "spec: tile_area": layout/tile.tile_size_um on a .mag without (or with a garbled) FIXED_BBOX line, and
  check.tile_area with a stand-in `magic` that writes nothing or exits 1;
- the `datasheet` stage (datasheet/run.cmd_datasheet): fails on an absent or unreadable input (writing nothing)
  and on a spec-table cell that is not a PASS.

The stand-in tools run where the real ones would: the job queue (digitunebank.jobs) is set to run each job in this
process for the test, so that the stand-in first on this process's PATH is the one that runs.
"""
import copy
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from digitunebank import jobs
from digitunebank.benches.mc_dco import run_mc_session
from digitunebank.cells.tail_dac import params_from_variant as tail_params, tail_dac
from digitunebank.check import EXTREMES, MATCHING, design_items, hold_at_mc, judge, print_table, tile_area
from digitunebank.datasheet.run import cmd_datasheet
from digitunebank.layout.tile import tile_size_um
from digitunebank.mc import (MC_FIGURE, agreement_maxima, check_draw_agreement, netlist_files, reduce_draw,
                             run_mc, summarize)
from digitunebank.netlist import write_spice
from digitunebank.netlists import write_dco
from digitunebank.ngspice import SimError
from digitunebank.spec import load_spec
from test_datasheet import inputs  # noqa: F401  (the synthetic datasheet inputs)

gate = pytest.mark.gate
SPEC = load_spec()["rows"]
HINT = "run `digitunebank mc dco2g4`"
RUNS = 3


# ------------------------------------------------------------------------------------- stand-in tools
def _f(k: int) -> float:
    """A coarse line evenly spaced in 1/f^2 (2.65 GHz at code 0, 2.2 GHz at code 8)."""
    return (1 / 2.65e9 ** 2 + k * (1 / 2.2e9 ** 2 - 1 / 2.65e9 ** 2) / 8) ** -0.5


# a stand-in ngspice: reads the deck, prints every `echo RESULT` of every draw (`foreach sd`, or once) with a value
# made from the code it names (frequencies from _f, the tail current 2.9 mA, tail DAC currents 90 uA per code), except
# the names STANDIN_DROP matches (left out) or STANDIN_GARBLE matches (printed as nan); exits STANDIN_EXIT
NGSPICE = r'''
import math, os, re, sys
deck = open(sys.argv[-1]).read()
m = re.search(r"^foreach sd (.*)$", deck, re.M)
seeds = m.group(1).split() if m else [""]
ss = {int(i): int(c) for i, c in re.findall(r"^\* small-signal code (\d+): coarse (\d+)", deck, re.M)}
tr = {int(j): int(c) for j, c in re.findall(r"^\* \.tran code (\d+): coarse (\d+)", deck, re.M)}
F = lambda k: (1 / 2.65e9 ** 2 + k * (1 / 2.2e9 ** 2 - 1 / 2.65e9 ** 2) / 8) ** -0.5
drop, garble = os.environ.get("STANDIN_DROP"), os.environ.get("STANDIN_GARBLE")
for tmpl in re.findall(r"^echo RESULT (\S+)", deck, re.M):
    for s in seeds:
        name = tmpl.replace("$sd", s)
        k = re.fullmatch(r"([fti])(\d+)(h|l|raw)?_s\d+", name)
        t = re.fullmatch(r"i_(\d+)(_s\d+)?", name)
        if t:
            x = 1e-6 + 9e-5 * int(t.group(1))
        elif k and k.group(1) == "i":
            x = 2.9e-3
        elif k:
            f = F((ss if k.group(1) == "f" else tr)[int(k.group(2))])
            x = math.floor(f / 1e6) if k.group(3) == "h" else f - math.floor(f / 1e6) * 1e6 if k.group(3) == "l" else f
        else:
            continue
        if drop and re.fullmatch(drop, name):
            continue
        print(f"RESULT {name} {'nan' if garble and re.fullmatch(garble, name) else repr(x)}")
sys.exit(int(os.environ.get("STANDIN_EXIT", "0")))
'''

# a stand-in magic: writes nothing; exits STANDIN_EXIT
MAGIC = "import os, sys\nsys.exit(int(os.environ.get('STANDIN_EXIT', '0')))\n"


@pytest.fixture()
def standin(tmp_path, monkeypatch):
    """standin(tool, **env): puts the stand-in `tool` first on PATH, sets its STANDIN_* variables and runs every
    job of the queue in this process (where the PATH is)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setattr(jobs, "run", lambda fn, *a, priority=0: fn(*a))
    monkeypatch.setattr(jobs, "run_all", lambda fn, arglist, priority=0: [fn(*a) for a in arglist])
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def put(tool: str, **env):
        p = bin_dir / tool
        p.write_text(f"#!{sys.executable}\n" + {"ngspice": NGSPICE, "magic": MAGIC}[tool])
        p.chmod(0o755)
        for k, x in env.items():
            monkeypatch.setenv(f"STANDIN_{k.upper()}", str(x))
        return p
    return put


# ------------------------------------------------------------------------------------- mc: per-draw figures
CODES = [(k, 0, 31) for k in range(9)]
TRAN_IDX = [0, 8, 4]          # first anchor, last anchor, verification code
REF = dict(gap=[0.0] * 9, sens_hz_per_a=[0.0] * 9, sens2_hz_per_a2=[0.0] * 9, i_tail=[2.9e-3] * 9)


def _draw():
    f = [_f(k) for k in range(9)]
    return dict(ss=f, iop=[2.9e-3] * 9, tran=[f[i] for i in TRAN_IDX])


def _reduce(d, idx=TRAN_IDX):
    return reduce_draw(CODES, idx, REF, 1, d, "test", lambda *a: None)


def test_healthy_draw_passes():
    out = _reduce(_draw())
    assert out["tracking_hz"] < 1.0 and out["agreement_hz"] < 1.0


@pytest.mark.parametrize("case", [
    pytest.param("tran_absent", marks=gate("mc: tracking", "removed")),
    pytest.param("ss_absent", marks=gate("mc: tracking", "removed")),
    pytest.param("tran_nan", marks=gate("mc: tracking", "garbled")),
    pytest.param("iop_text", marks=gate("mc: tracking", "garbled")),
    pytest.param("no_verification_code", marks=gate("mc: anchor agreement", "removed")),
    pytest.param("verification_absent", marks=gate("mc: anchor agreement", "removed")),
    pytest.param("verification_nan", marks=gate("mc: anchor agreement", "garbled")),
    pytest.param("verification_none", marks=gate("mc: anchor agreement", "garbled"))])
def test_draw_input_removed_or_garbled_fails(case):
    """A draw whose figure is absent (fewer values than codes, or no verification code besides the two anchors)
    or not a number fails the run (SimError naming the figure), never an agreement of zero."""
    d, idx = _draw(), TRAN_IDX
    if case == "tran_absent":
        d["tran"] = d["tran"][:1] + d["tran"][2:]      # the last anchor's .tran value left out
    elif case == "ss_absent":
        d["ss"] = d["ss"][:-1]
    elif case == "tran_nan":
        d["tran"][0] = float("nan")
    elif case == "iop_text":
        d["iop"][3] = "failed"
    elif case == "no_verification_code":
        idx, d["tran"] = TRAN_IDX[:2], d["tran"][:2]
    elif case == "verification_absent":
        d["tran"] = d["tran"][:2]
    elif case == "verification_nan":
        d["tran"][2] = float("nan")
    elif case == "verification_none":
        d["tran"][2] = None
    with pytest.raises(SimError) as e:
        _reduce(d, idx)
    msg = str(e.value)
    want = {"tran_absent": ".tran frequency value(s) for 3", "ss_absent": "small-signal frequency value(s)",
            "tran_nan": ".tran frequency at coarse 0 is not a number", "iop_text": "tail current at coarse 3 is not",
            "no_verification_code": "verification code", "verification_absent": ".tran frequency value(s) for 3",
            "verification_nan": ".tran frequency at coarse 4 is not a number",
            "verification_none": ".tran frequency at coarse 4 is not a number"}[case]
    assert want in msg, msg


@pytest.mark.parametrize("track,verify,name", [
    pytest.param({0: 1e3, 8: 2e3}, {}, "anchor agreement", marks=gate("mc: anchor agreement", "removed"),
                 id="no_verification_code"),
    pytest.param({}, {4: 1e3}, "tracking", marks=gate("mc: tracking", "removed"), id="no_tran_code"),
    pytest.param({0: float("nan"), 8: 0.0, 4: 0.0}, {4: 0.0}, "tracking", marks=gate("mc: tracking", "garbled"),
                 id="tracking_nan"),
    pytest.param({0: 0.0, 8: 0.0, 4: 0.0}, {4: float("inf")}, "anchor agreement",
                 marks=gate("mc: anchor agreement", "garbled"), id="agreement_inf")])
def test_agreement_of_no_code_or_not_a_number_fails(track, verify, name):
    """mc.agreement_maxima: no code to measure at is an error (it was a zero), a non-number error too."""
    with pytest.raises(SimError, match=name):
        agreement_maxima(track, verify)


@pytest.mark.parametrize("t,a,name", [
    pytest.param(float("nan"), 0.0, "tracking", marks=gate("mc: tracking", "garbled"), id="tracking_nan"),
    pytest.param(0.0, float("nan"), "anchor agreement", marks=gate("mc: anchor agreement", "garbled"),
                 id="agreement_nan")])
def test_tolerance_of_not_a_number_fails(t, a, name):
    with pytest.raises(SimError, match=f"{name} error is not a number"):
        check_draw_agreement(t, a, "test")


def _session(v, tmp_path):
    """Two draws of a session at coarse 3, 4, 5 (.tran at 3, 5, 4), reduced as run_mc reduces them."""
    codes = [(k, 0, 31) for k in (3, 4, 5)]
    tran = [codes[0], codes[2], codes[1]]
    r = run_mc_session(v, "tt_27_1v80", codes, tran, [7000, 7001], tmp_path / "s", Path("dco.spice"),
                       Path("dtb_spiral.spice"), "dtb_dco_err_mix", "standin", near=[_f(k) for k in (3, 4, 5)])
    ref = dict(gap=[0.0] * 3, sens_hz_per_a=[0.0] * 3, sens2_hz_per_a2=[0.0] * 3, i_tail=[2.9e-3] * 3)
    return [reduce_draw(codes, [0, 2, 1], ref, s, d, "standin", lambda *a: None) for s, d in r["draws"].items()]


def test_session_through_standin_ngspice_passes(v, standin, tmp_path):
    standin("ngspice")
    out = _session(v, tmp_path)
    assert len(out) == 2 and all(r["tracking_hz"] < 1.0 and r["agreement_hz"] < 1.0 for r in out)


@pytest.mark.parametrize("env,want", [
    pytest.param(dict(drop=r"t2[hl]_s7001"), "'t2h_s7001' missing",
                 marks=gate("mc: anchor agreement", "removed"), id="verification_tran_left_out"),
    pytest.param(dict(drop=r"t0[hl]_s7000"), "'t0h_s7000' missing", marks=gate("mc: tracking", "removed"),
                 id="anchor_tran_left_out"),
    pytest.param(dict(garble=r"t0l_s7000"), "'RESULT t0l_s7000 nan': value 'nan' is not a finite number",
                 marks=gate("mc: tracking", "garbled"),
                 id="anchor_tran_nan"),
    pytest.param(dict(garble=r"t2h_s7001"), "'RESULT t2h_s7001 nan': value 'nan' is not a finite number",
                 marks=gate("mc: anchor agreement", "garbled"),
                 id="verification_tran_nan"),
    pytest.param(dict(exit=1, drop=".*"), "ngspice exit 1", marks=gate("mc: tracking", "garbled"),
                 id="ngspice_exits_1")])
def test_session_output_removed_or_garbled_fails(v, standin, tmp_path, env, want):
    """The Monte Carlo session's own output, read by the real reader (ngspice.run_deck, run_mc_session), with a
    value left out, printed as nan, or ngspice exiting 1: the draw fails (SimError naming it)."""
    standin("ngspice", **env)
    with pytest.raises(SimError) as e:
        _session(v, tmp_path)
    assert want in str(e.value), str(e.value)


# ------------------------------------------------------------------------------------- matching rows: mc.json
@pytest.fixture()
def bench(tmp_path, v):
    """The check's bench folders with the netlists as netlists.py and the tail DAC bench write them, and a healthy
    mc.json (3 runs at every extreme corner, small values) recording their sha256."""
    root = tmp_path / "check"
    write_dco(v, root / "dnl_mix", True, True)
    mod = tail_dac(tail_params(v))
    write_spice(mod, root / "tail" / f"{mod.name}.spice")
    sha = {fl: {p.name: hashlib.sha256(p.read_bytes()).hexdigest()
                for p in netlist_files(v, fl, root / MATCHING[row])}
           for row, fl in MC_FIGURE.items()}
    rng = np.random.default_rng(5)
    seeds = [1000 + r for r in range(RUNS)]
    res = {"variant": v["name"], "runs": RUNS, "seed": 1, "seeds": seeds, "corners": list(EXTREMES),
           "tail_corners": list(EXTREMES), "flavours": ["mix"], "coarse_codes": [3, 4, 5], "netlists": sha,
           "method": "estimate anchored on .tran",
           "dnl": {c: {"mix": [{"seed": s, "dnl": rng.normal(0, 0.02, 2).tolist()} for s in seeds]}
                   for c in EXTREMES},
           "tail": {c: [{"seed": s, "dnl": [0.0] + rng.normal(0, 0.05, 31).tolist(),
                         "inl": rng.normal(0, 0.08, 32).tolist()} for s in seeds] for c in EXTREMES}}
    mc = tmp_path / "mc" / "mc.json"
    mc.parent.mkdir()
    mc.write_text(json.dumps(res))
    return {"root": root, "mc": mc, "res": res}


def _hold(v, bench, rows=tuple(MATCHING), nominal=0.01):
    meas = {r: {} for r in SPEC}
    for r in rows:
        meas[r] = {c: nominal for c in EXTREMES}
    why, raw = {}, {}
    hold_at_mc(v, meas, why, raw, bench["mc"], bench["root"], HINT, lambda *a: None)
    return meas, why, raw


@pytest.mark.parametrize("row", list(MATCHING))
def test_matching_row_held_at_the_mc_worst(v, bench, row):
    meas, why, raw = _hold(v, bench, (row,))
    assert why == {}
    for c in EXTREMES:
        assert judge(SPEC[row]["limit"], meas[row][c])[0], (row, c, meas[row][c])
        assert meas[row][c] == pytest.approx(max(0.01, raw["mc"]["worst"][row][c]))
    assert raw["mc"]["runs"] == RUNS


def _garble(v, bench, case, row):
    """Make mc.json (or the bench's netlist) as the case says; returns (corners that must fail, text in the reason)."""
    res, p = bench["res"], bench["mc"]
    fl = MC_FIGURE[row]
    key = {"tail_dac_dnl": "dnl", "tail_dac_inl": "inl"}.get(row)
    if case == "absent":
        p.unlink()
        return EXTREMES, "no Monte Carlo result"
    if case == "corner_absent":
        (res["dnl"] if fl == "mix" else res["tail"]).pop("ff_m40_1v98")
        p.write_text(json.dumps(res))
        return ("ff_m40_1v98",), f"no Monte Carlo runs of {row} at ff_m40_1v98"
    if case == "netlist_record_absent":
        res["netlists"].pop(fl)
        p.write_text(json.dumps(res))
        return EXTREMES, f"records no {fl} netlist"
    if case == "truncated":
        p.write_text(p.read_text()[: len(p.read_text()) // 2])
        return EXTREMES, "does not read as JSON"
    if case == "stale":
        net = netlist_files(v, fl, bench["root"] / MATCHING[row])[0]
        net.write_text(net.read_text() + "* one more line: the design changed\n")
        return EXTREMES, "measured another netlist"
    if case == "not_a_number":
        if fl == "mix":
            res["dnl"]["ss_125_1v62"]["mix"][1]["dnl"][0] = "nan"
        else:
            res["tail"]["ss_125_1v62"][1][key][5] = None
        p.write_text(json.dumps(res))
        return ("ss_125_1v62",), "are not numbers"
    if case == "fewer_runs":
        if fl == "mix":
            res["dnl"]["tt_27_1v80"]["mix"].pop()
        else:
            res["tail"]["tt_27_1v80"].pop()
        p.write_text(json.dumps(res))
        return ("tt_27_1v80",), f"2 of {RUNS} runs of {row} at tt_27_1v80"
    if case == "another_variant":
        res["variant"] = "dco5g"
        p.write_text(json.dumps(res))
        return EXTREMES, "variant 'dco5g'"
    raise AssertionError(case)


REMOVED = ("absent", "corner_absent", "netlist_record_absent")
GARBLED = ("truncated", "stale", "not_a_number", "fewer_runs", "another_variant")


@pytest.mark.parametrize("row,case", [pytest.param(r, c, marks=gate(f"spec: {r}", "removed"), id=f"{r}-{c}")
                                      for r in MATCHING for c in REMOVED] +
                         [pytest.param(r, c, marks=gate(f"spec: {r}", "garbled"), id=f"{r}-{c}")
                          for r in MATCHING for c in GARBLED])
def test_matching_row_fails_without_a_valid_mc(v, bench, row, case, capsys):
    """mc.json absent, without the row's corner or netlist record, truncated, of another netlist (the bench's
    netlist changed after the MC), with a value that is not a number, fewer runs than its count, or of another
    variant: the row FAILS at the corners concerned (the others still pass), the reason names the file or corner
    and what to run, and the check's table prints FAIL with the reason under the row."""
    bad, text = _garble(v, bench, case, row)
    meas, why, _ = _hold(v, bench, (row,))
    for c in EXTREMES:
        ok = judge(SPEC[row]["limit"], meas[row][c])[0]
        if c in bad:
            assert not ok and meas[row][c] is None, (c, meas[row][c])
            assert text in why[row][c] and HINT in why[row][c], why[row][c]
        else:
            assert ok and c not in why.get(row, {}), (c, why)
    capsys.readouterr()
    n_pass, n_fail = print_table(meas, why, [row], short=False)
    out = capsys.readouterr().out
    unmeasured = [c for c in SPEC[row]["corners"] if c not in EXTREMES]   # full form: a spec corner not measured fails
    assert n_fail == len(bad) + len(unmeasured) and n_pass == len(EXTREMES) - len(bad), out
    for c in bad:
        line = next(ln for ln in out.splitlines() if ln.startswith(f"{row:20s} {c}"))
        assert " FAIL " in line and "missing" in line, line
        nxt = out.splitlines()[out.splitlines().index(line) + 1]
        assert nxt.strip().startswith("why:") and text in nxt, nxt


@pytest.mark.parametrize("row,nominal", [
    pytest.param(r, x, marks=gate(f"spec: {r}", "garbled"), id=f"{r}-{x}") for r in MATCHING
    for x in (float("nan"), "0.01")])
def test_matching_row_fails_when_the_nominal_figure_is_not_a_number(v, bench, row, nominal):
    """The bench's own figure garbled (NaN, or text): the row fails whatever the MC says."""
    meas, why, _ = _hold(v, bench, (row,), nominal=nominal)
    for c in EXTREMES:
        assert meas[row][c] is None and "nominal figure is not a number" in why[row][c]


@pytest.mark.parametrize("row", [pytest.param(r, marks=gate(f"spec: {r}", "garbled")) for r in
                                 ("tail_dac_dnl", "tail_dac_inl")])
def test_failed_tail_mc_writes_no_mc_json_and_the_rows_fail(v, bench, standin, tmp_path, row):
    """The tail DAC's Monte Carlo with ngspice exiting 1 (printing nothing): run_mc raises and leaves no mc.json
    (the one there before is gone too); the check then fails the rows, naming the absent file."""
    standin("ngspice", exit=1, drop=".*")
    out = bench["mc"].parent
    assert (out / "mc.json").is_file()
    with pytest.raises(SimError, match="tail DAC MC failed"):
        run_mc(v, runs=2, seed=1, corners=(), tail_corners=("tt_27_1v80",), flavours=(), out_dir=out, plots=False,
               log=lambda *a: None)
    assert not (out / "mc.json").exists() and not list(out.glob(".mc.json*"))
    meas, why, _ = _hold(v, bench, (row,))
    assert all(meas[row][c] is None and "no Monte Carlo result" in why[row][c] for c in EXTREMES)


@pytest.mark.parametrize("row", [pytest.param(r, marks=gate(f"spec: {r}", "removed")) for r in
                                 ("tail_dac_dnl", "tail_dac_inl")])
def test_tail_mc_with_a_current_left_out_fails(v, standin, tmp_path, row):
    """A tail DAC current of one draw left out of ngspice's output: the Monte Carlo fails, naming it."""
    standin("ngspice", drop=r"i_17_s1001")
    with pytest.raises(SimError, match="i_17_s1001"):
        run_mc(v, runs=2, seed=1, corners=(), tail_corners=("tt_27_1v80",), flavours=(), out_dir=tmp_path / "mc",
               plots=False, log=lambda *a: None)
    assert not (tmp_path / "mc" / "mc.json").exists()


def test_tail_mc_through_standin_writes_mc_json_with_hashes(v, standin, tmp_path):
    """The healthy stand-in: mc.json written, with the tail DAC netlist's sha256 and the corners asked for."""
    standin("ngspice")
    res = run_mc(v, runs=2, seed=1, corners=(), tail_corners=("tt_27_1v80",), flavours=(), out_dir=tmp_path / "mc",
                 plots=False, log=lambda *a: None)
    j = json.loads((tmp_path / "mc" / "mc.json").read_text())
    (net,) = netlist_files(v, "tail", tmp_path / "mc" / "tail")
    assert j["netlists"] == {"tail": {net.name: hashlib.sha256(net.read_bytes()).hexdigest()}}
    assert j["tail_corners"] == ["tt_27_1v80"] and set(res["summary"]) == {
        "tail_dac_dnl/tail/tt_27_1v80", "tail_dac_inl/tail/tt_27_1v80"}


@pytest.mark.parametrize("drop", [pytest.param("tt_27_1v80", marks=gate("spec: tail_dac_inl", "removed")),
                                  pytest.param("ss_125_1v62", marks=gate("spec: coarse_step_dnl", "removed"))])
def test_summary_of_a_corner_without_runs_fails(bench, drop):
    """mc.summarize: a corner asked for without its runs is an error naming it, never left out of the summary."""
    res = json.loads(bench["mc"].read_text())
    for c in res["dnl"]:
        for r in res["dnl"][c]["mix"]:
            r.update(dnl_worst=max(r["dnl"], key=abs), monotonic=True, agreement_hz=0.0, tracking_hz=0.0)
    summarize(res, SPEC)   # complete: every figure at every corner
    if drop == "tt_27_1v80":
        res["tail"].pop(drop)
    else:
        res["dnl"][drop]["mix"] = []
    with pytest.raises(SimError, match=f"at {drop}: 0 of {RUNS} runs"):
        summarize(res, SPEC)


@pytest.mark.gate("spec: tail_dac_dnl", "removed")
@pytest.mark.gate("spec: tail_dac_inl", "removed")
def test_full_check_without_mc_fails_the_tail_rows(v, standin, tmp_path, monkeypatch, capsys):
    """`digitunebank check dco2g4 --rows tail_dac_dnl,tail_dac_inl` (the full form; the tail DAC's DC sweep read from
    the stand-in ngspice's currents) in a build root where `digitunebank mc` has not run: both rows FAIL at every
    corner, the reason naming the absent mc.json and the command that writes it; measured.json keeps the reasons."""
    from digitunebank.check import run_check
    standin("ngspice")
    monkeypatch.setenv("DTB_BUILD", str(tmp_path / "build"))
    capsys.readouterr()
    rc = run_check(v, short=False, rows=["tail_dac_dnl", "tail_dac_inl"], log=lambda *a: None)
    out = capsys.readouterr().out.splitlines()
    assert rc == 1, "\n".join(out)
    mc_file = tmp_path / "build" / "dco2g4" / "mc" / "mc.json"
    for row in ("tail_dac_dnl", "tail_dac_inl"):
        for c in SPEC[row]["corners"]:
            i = next(i for i, ln in enumerate(out) if ln.startswith(f"{row:20s} {c}"))
            assert " FAIL " in out[i] and "missing" in out[i], out[i]
            assert f"no Monte Carlo result {mc_file}: {HINT}" in out[i + 1], out[i + 1]
    got = json.loads((tmp_path / "build" / "dco2g4" / "check" / "measured.json").read_text())
    assert all(got["meas"]["tail_dac_dnl"][c] is None for c in EXTREMES)
    assert "no Monte Carlo result" in got["raw"]["why"]["tail_dac_inl"]["ff_m40_1v98"]
    assert all(got["raw"][f"tail_{c}"]["dnl"] for c in EXTREMES)     # the bench itself ran


# ------------------------------------------------------------------------------------- tile area
def _mag(tmp_path, bbox_line):
    gds = tmp_path / "dtb_dco.gds"
    lines = ["magic", "tech sky130A", "<< metal1 >>", "rect 0 0 10 10", "<< properties >>"]
    if bbox_line is not None:
        lines.append(bbox_line)
    gds.with_suffix(".mag").write_text("\n".join(lines + ["<< end >>"]) + "\n")
    return gds


def test_tile_size_reads_the_fixed_bbox(tmp_path):
    assert tile_size_um(_mag(tmp_path, "string FIXED_BBOX 0 0 2000 4000")) == (10.0, 20.0)


@pytest.mark.parametrize("line,want", [
    pytest.param(None, "0 FIXED_BBOX lines", marks=gate("spec: tile_area", "removed"), id="no_bbox"),
    pytest.param("string FIXED_BBOX 0 0 2000", "does not read as four integers",
                 marks=gate("spec: tile_area", "garbled"), id="truncated_bbox"),
    pytest.param("string FIXED_BBOX 0 0 20x0 4000", "does not read as four integers",
                 marks=gate("spec: tile_area", "garbled"), id="non_numeric_bbox"),
    pytest.param("string FIXED_BBOX 0 0 0 4000", "empty box", marks=gate("spec: tile_area", "garbled"),
                 id="empty_bbox")])
def test_tile_size_of_a_mag_without_a_readable_bbox_fails(tmp_path, line, want):
    gds = _mag(tmp_path, line)
    with pytest.raises(ValueError) as e:
        tile_size_um(gds)
    assert want in str(e.value) and str(gds.with_suffix(".mag")) in str(e.value)


@pytest.mark.gate("spec: tile_area", "removed")
def test_tile_size_without_the_mag_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="dtb_dco.mag is not there"):
        tile_size_um(tmp_path / "dtb_dco.gds")


@pytest.mark.parametrize("exit_code,want", [
    pytest.param(0, ".mag", marks=gate("spec: tile_area", "removed"), id="magic_writes_nothing"),
    pytest.param(1, "magic failed (1)", marks=gate("spec: tile_area", "garbled"), id="magic_exits_1")])
def test_tile_area_without_its_layout_fails_the_row(v, standin, tmp_path, exit_code, want, capsys):
    """check.tile_area with a stand-in `magic` that writes no layout (a .mag the tile is read from is not there)
    or exits 1: no area, the reason names the cause, and the check's table prints tile_area FAIL with it."""
    standin("magic", exit=exit_code)
    area, why = tile_area(v, tmp_path / "tile")
    assert area is None and want in why, why
    ok, _ = judge(SPEC["tile_area"]["limit"], area)
    assert not ok
    meas = {r: {} for r in SPEC}
    meas["tile_area"]["layout"] = area
    capsys.readouterr()
    print_table(meas, {"tile_area": {"layout": why}}, ["tile_area"], short=False)
    out = capsys.readouterr().out.splitlines()
    i = next(i for i, ln in enumerate(out) if ln.startswith("tile_area"))
    assert " FAIL " in out[i] and want in out[i + 1], out


# ------------------------------------------------------------------------------------- datasheet stage
@pytest.fixture(scope="module")
def tile_gds(tmp_path_factory):
    """A one-box tile GDS written by KLayout."""
    d = tmp_path_factory.mktemp("gds")
    gds = d / "dtb_dco.gds"
    script = d / "mk.py"
    script.write_text("import pya\nly = pya.Layout(); ly.dbu = 0.001\nc = ly.create_cell('dtb_dco')\n"
                      "c.shapes(ly.layer(72, 20)).insert(pya.Box(0, 0, 123450, 234560))\n"
                      f"ly.write('{gds}')\n")
    subprocess.run(["klayout", "-b", "-r", str(script)], check=True, capture_output=True)
    return gds


def _complete(inputs, tmp_path, v, gds):
    """The synthetic inputs of tests/test_datasheet.py made complete: a post-layout start-up waveform, a tile GDS,
    and an mc.json the Monte Carlo reader takes (variant, tail corners, netlist records)."""
    d = dict(inputs)
    d["startup_post"] = tmp_path / "in" / "startup_post_ss_m40_1v62.dat"
    d["startup_post"].write_text(inputs["startup_pre"].read_text())
    d["gds"] = tmp_path / "in" / "dtb_dco.gds"
    d["gds"].write_bytes(gds.read_bytes())
    mc = json.loads(inputs["mc"].read_text())
    mc.update(variant=v["name"], tail_corners=mc["corners"], netlists={"mix": {}, "tail": {}})
    inputs["mc"].write_text(json.dumps(mc))
    return d


def _stage(v, inputs, tmp_path):
    log = []
    md, pd = tmp_path / "docs" / "datasheet_dco2g4.md", tmp_path / "docs" / "datasheet_dco2g4"
    rc = cmd_datasheet(v, log=log.append, inputs=inputs, md=md, pd=pd, render_layout=False)
    return rc, "\n".join(log), md, pd


@pytest.mark.parametrize("key,how,want", [
    ("mc", "absent", "Monte Carlo (mc.json)"), ("pre", "absent", "pre-layout check (measured.json)"),
    ("startup_post", "none", "start-up waveform ss_m40_1v62, post-layout"), ("gds", "absent", "tile GDS"),
    ("mc", "truncated", "Monte Carlo (mc.json)"), ("post", "truncated", "post-layout check (measured.json)"),
    ("lef", "no_size", "tile LEF"), ("startup_pre", "text", "start-up waveform ss_m40_1v62, pre-layout")])
def test_datasheet_stage_fails_on_an_absent_or_unreadable_input(v, inputs, tmp_path, tile_gds, key, how, want):  # noqa: F811
    """An input absent, truncated or garbled: exit 1, the input named, nothing written."""
    d = _complete(inputs, tmp_path, v, tile_gds)
    p = d[key]
    if how == "absent":
        p.unlink()
    elif how == "none":
        d[key] = None
    elif how == "truncated":
        p.write_text(p.read_text()[:40])
    elif how == "no_size":
        p.write_text(p.read_text().replace("SIZE", "SIZ"))
    elif how == "text":
        p.write_text("time value\n0 x\n")
    rc, log, md, pd = _stage(v, d, tmp_path)
    assert rc == 1, log
    assert any(want in ln and ("absent" in ln or "does not read" in ln or "no SIZE" in ln)
               for ln in log.splitlines() if ln.startswith("[datasheet] FAIL: input")), log
    assert "nothing written" in log and not md.exists() and not pd.exists()


def test_datasheet_stage_fails_on_a_fail_row_and_writes_the_datasheet(v, inputs, tmp_path, tile_gds):  # noqa: F811
    """Every input present; the post-layout check's centre frequency (2.014 GHz) is outside its limit, the
    short-form post-layout run did not measure every corner, the pre-layout check failed a matching row for want of
    its Monte Carlo: exit 1, each such cell named (with the check's reason); the datasheet is written whole (the
    spec table with the FAIL rows, every PNG it references)."""
    d = _complete(inputs, tmp_path, v, tile_gds)
    pre = json.loads(d["pre"].read_text())     # the check failed a matching row for want of its Monte Carlo
    pre["meas"]["tail_dac_dnl"]["ff_m40_1v98"] = None
    pre["raw"]["why"] = {"tail_dac_dnl": {"ff_m40_1v98": "no Monte Carlo runs of tail_dac_dnl at ff_m40_1v98"}}
    d["pre"].write_text(json.dumps(pre))
    rc, log, md, pd = _stage(v, d, tmp_path)
    assert rc == 1, log
    fails = [ln for ln in log.splitlines() if ln.startswith("[datasheet] FAIL: ")]
    assert ("[datasheet] FAIL: tail_dac_dnl ff_m40_1v98: pre-layout missing FAIL (no Monte Carlo runs of "
            "tail_dac_dnl at ff_m40_1v98)") in fails, log
    assert "[datasheet] FAIL: centre_frequency tt_27_1v80: post-layout 2.014 FAIL" in fails, log
    assert any("tuning_range ss_m40_1v62: post-layout not measured" in ln for ln in fails), log
    assert any("tail_dac_inl ss_125_1v62: Monte Carlo worst 1.235 FAIL" in ln for ln in fails), log
    assert any("ff_m40_1v98: Monte Carlo not run at this corner" in ln for ln in fails), log
    text = md.read_text()
    assert "2.014 **FAIL**" in text and "## Sources" in text
    for ln in text.splitlines():
        if ln.startswith("![") and "](" in ln:
            assert (md.parent / ln.split("](")[1].rstrip(")")).is_file(), ln
    assert not [p for p in md.parent.iterdir() if p.name.startswith(".datasheet-")]


def test_datasheet_stage_passes_when_every_cell_passes(v, inputs, tmp_path, tile_gds):  # noqa: F811
    """The same inputs with every spec-table cell inside its limit (the step DNL scaled down, post = pre, the MC at
    every corner inside its limits): exit 0, and the earlier datasheet is replaced."""
    d = _complete(inputs, tmp_path, v, tile_gds)
    pre = json.loads(d["pre"].read_text())
    for k, x in pre["raw"].items():
        if k.startswith("dnl_"):      # the planted step DNL (0.39 LSB) brought inside the limit
            x["dnl"] = [0.1 * y for y in x["dnl"]]
            if k.endswith("_mix"):
                pre["meas"]["coarse_step_dnl"][k[4:-4]] = max(x["dnl"], key=abs)
    for row in ("startup_margin", "tail_dac_dnl", "tail_dac_inl"):   # the spec corners the fixture predates (the
        got = pre["meas"][row]                                        # kit's R/C sections): a passing figure there
        for c in SPEC[row]["corners"]:
            got.setdefault(c, got["tt_27_1v80"])
            if row == "startup_margin":
                pre["raw"].setdefault(f"margin_{c}", {"margin": got[c]})
                pre["raw"].setdefault("margin_pre", {}).setdefault(c, got[c])
    pre["raw"]["design"] = design_items(v)      # of this design (datasheet/design.py; no layout compared)
    d["pre"].write_text(json.dumps(pre))
    d["post"] = d["pre"]
    mc = json.loads(d["mc"].read_text())
    mc["design"] = design_items(v)
    tail_corners = sorted(set(SPEC["tail_dac_dnl"]["corners"]) | set(EXTREMES))
    for key in list(mc["summary"]):
        st = mc["summary"][key]
        st.update(worst=min(st["worst"], 0.9 * st["limit"]["max_abs"]), **{"yield": 1.0, "n_pass": st["n"]})
        row, fl, _ = key.split("/")
        for c in (tail_corners if fl == "tail" else ["ff_m40_1v98"]):
            mc["summary"].setdefault(f"{row}/{fl}/{c}", dict(st))
    mc["corners"], mc["tail_corners"] = list(EXTREMES), tail_corners
    mc["dnl"]["ff_m40_1v98"] = mc["dnl"]["tt_27_1v80"]
    for c in tail_corners:
        mc["tail"].setdefault(c, mc["tail"]["tt_27_1v80"])
    d["mc"].write_text(json.dumps(mc))
    md = tmp_path / "docs" / "datasheet_dco2g4.md"
    md.parent.mkdir()
    md.write_text("an earlier datasheet\n")
    rc, log, md, pd = _stage(v, d, tmp_path)
    assert rc == 0, log
    assert md.read_text().startswith("# Datasheet: dco2g4") and (pd / "step_dnl.png").is_file()
    # the same inputs with the Monte Carlo of another design (the bias resistor of an earlier variant): exit 1
    other = copy.deepcopy(v)
    other["bias"]["res_l"] = 3.35
    mc["design"] = design_items(other)
    d["mc"].write_text(json.dumps(mc))
    rc, log, md, pd = _stage(v, d, tmp_path)
    assert rc == 1 and "FAIL: Monte Carlo (mc.json): of another design (variant, schematic netlist differ)" in log, log
