"""Each worst, least or greatest value that is judged or reported, on unequal inputs in both orders (issue 42).

Every test here feeds a selection two or more unequal values, once with the one to take first and once with it
last (and, for a "largest magnitude, sign kept" figure, once positive and once negative), and asserts the right
one is taken: the test fails when min and max change places at the site, or when the site takes the magnitude
without its sign. The sites are the product's own functions; where a function runs benches (check.measure,
postlayout.measure_post, fastfreq.run_fast) those are replaced by fixed rows, so nothing here runs ngspice.

The shared case c-band-ends (../shared/cases/c-band-ends/, beside the checkout) runs each of its orders through
check.band_rows and check.judge against spec/dco.yaml's core_current limit: 4.10 mA and FAIL in both orders.
"""
from pathlib import Path

import numpy as np
import pytest
import yaml

from digitunebank import check, mc, postlayout
from digitunebank.analysis import run as analysis_run
from digitunebank.benches import fastfreq, settle, startup
from digitunebank.benches.method import dnl_difference
from digitunebank.benches.tail_dac import BITS, linearity
from digitunebank.datasheet import run as datasheet
from digitunebank.jobs import peak
from digitunebank.signoff.lvs import _verdict
from digitunebank.spec import load_spec
from digitunebank.views import lef as lef_mod
from digitunebank.views import run as views_run

from shared_cases import case_file

# (name, values, the one to take): the largest magnitude with its sign, positive and negative, first and last;
# the smallest magnitude sits elsewhere, so a min (or a max without abs) takes another value
SIGNED = [("positive_last", [0.01, -0.03, 0.08], 0.08),
          ("positive_first", [0.08, -0.03, 0.01], 0.08),
          ("negative_last", [0.01, 0.03, -0.08], -0.08),
          ("negative_first", [-0.08, 0.03, -0.01], -0.08)]
SIGNED_IDS = [s[0] for s in SIGNED]
# band ends (lo: all banks off, hi: all on) with unequal currents in both orders: the core current is the greater
BAND_ORDERS = [("greater_at_lo", 4.1e-3, 3.9e-3), ("greater_at_hi", 3.9e-3, 4.1e-3)]
BAND_IDS = [b[0] for b in BAND_ORDERS]


def _meas():
    return {k: {} for k in load_spec()["rows"]}


# ---- the shared selections (check.worst_signed, check.band_current) ----

@pytest.mark.parametrize("name,xs,want", SIGNED, ids=SIGNED_IDS)
def test_worst_signed_takes_the_largest_magnitude_with_its_sign(name, xs, want):
    assert check.worst_signed(xs) == want


@pytest.mark.parametrize("name,i_lo,i_hi", BAND_ORDERS, ids=BAND_IDS)
def test_band_current_is_the_greater_band_end(name, i_lo, i_hi):
    assert check.band_current({"idd": i_lo}, {"idd": i_hi}) == 4.1e-3


# ---- check.band_rows: the judged core current; the shared case c-band-ends ----

@pytest.mark.parametrize("name,i_lo,i_hi", BAND_ORDERS, ids=BAND_IDS)
def test_band_rows_judges_the_greater_band_end_current(name, i_lo, i_hi):
    meas, raw = _meas(), {}
    check.band_rows(meas, raw, "ff_125_1v98", {"f": 2.61e9, "idd": i_lo}, {"f": 2.14e9, "idd": i_hi})
    assert meas["core_current"]["ff_125_1v98"] == pytest.approx(4.1)


@pytest.mark.parametrize("top_hz,ok", [(2399999653.0, False), (2400000347.0, True), (2400000000.0, True)],
                         ids=["347Hz_below", "347Hz_above", "at"])
def test_band_rows_judge_the_band_end_to_1hz(top_hz, ok):
    """The band rows read a band end to 1 Hz (check.band_freq): a top 347 Hz below 2.4 GHz, whose 6-digit RESULT f
    reads 2.40000e9 (issue 46, lh 125 C on its lrhc extraction), does not contain 2.4 GHz; 347 Hz above it does."""
    meas, raw = _meas(), {}
    lo = {"coarse": 0, "medium": 0, "f": 2.4e9, "f_1hz": top_hz, "idd": 3.88e-3}
    hi = {"coarse": 8, "medium": 4, "f": 2.00711e9, "f_1hz": 2007109289.0, "idd": 3.88e-3}
    check.band_rows(meas, raw, "lh_125_1v98", lo, hi)
    assert meas["band_covers_centre"]["lh_125_1v98"][1] == top_hz / 1e9
    assert check.judge(load_spec()["rows"]["band_covers_centre"]["limit"],
                       tuple(meas["band_covers_centre"]["lh_125_1v98"]))[0] is ok


def test_band_rows_refuse_a_band_end_without_its_1hz_figure():
    from digitunebank.ngspice import SimError
    lo = {"coarse": 0, "medium": 0, "f": 2.4e9, "f_1hz": None, "idd": 3.88e-3}
    with pytest.raises(SimError, match="no frequency to 1 Hz"):
        check.band_rows(_meas(), {}, "lh_125_1v98", lo, dict(lo, f_1hz=2.0e9))


def test_shared_case_band_ends_fail_in_both_orders():
    case = yaml.safe_load(case_file("c-band-ends", "band_ends.yaml").read_text())
    row = load_spec()["rows"]["core_current"]
    c = case["corner"]
    assert c in row["corners"]
    want = case["expected"]
    assert want["verdict"] == "fail" and len(case["orders"]) == 2
    ends = [(float(o["lo"]["idd"]), float(o["hi"]["idd"])) for o in case["orders"]]
    assert ends[0][0] != ends[0][1] and ends[1] == ends[0][::-1]     # unequal currents, in both orders
    for order in case["orders"]:
        meas, raw = _meas(), {}
        # YAML 1.1 reads 2.61e9 (no sign in the exponent) as a string: every figure is taken as a float
        lo, hi = ({k: float(x) for k, x in order[end].items()} for end in ("lo", "hi"))
        check.band_rows(meas, raw, c, lo, hi)
        x = meas["core_current"][c]
        ok, margin = check.judge(row["limit"], x)
        assert x == pytest.approx(want["core_current_mA"]), order["name"]
        assert ok is False and margin < 0, f"{order['name']}: {x:.3f} mA judged PASS"


# ---- check.judge: the least margin of a two-sided limit; 'contains' ----

@pytest.mark.parametrize("x,ok,margin", [(1.2, True, 0.2), (2.9, True, 0.1), (0.5, False, -0.5), (3.5, False, -0.5)],
                         ids=["near_min", "near_max", "below_min", "above_max"])
def test_judge_takes_the_least_margin_of_min_and_max(x, ok, margin):
    got = check.judge({"min": 1.0, "max": 3.0}, x)
    assert got[0] is ok and got[1] == pytest.approx(margin)


@pytest.mark.parametrize("band,ok,margin", [((2.3, 2.9), True, 0.1), ((1.9, 2.45), True, 0.05),
                                            ((2.5, 2.9), False, -0.1), ((1.9, 2.3), False, -0.1)],
                         ids=["near_lo", "near_hi", "above_band", "below_band"])
def test_judge_contains_takes_the_nearer_band_end(band, ok, margin):
    got = check.judge({"contains": 2.4}, band)
    assert got[0] is ok and got[1] == pytest.approx(margin)


# ---- check.measure and postlayout.measure_post: the call sites, benches replaced by fixed rows ----

def _fake_benches(mod, monkeypatch, tmp_path, dnl, tail_dnl, tail_inl, i_lo, i_hi):
    def run_codes(v, c, codes, out, *a, **kw):
        rows = [{"coarse": k, "medium": m, "tail": t, "f": 2.6e9 - 2e7 * k - 1e6 * m, "amp": 0.5, "idd": 3.5e-3,
                 "seconds": 1.0} for k, m, t in codes]
        if Path(out).name == "band":
            rows[0]["idd"], rows[1]["idd"] = i_lo, i_hi
        return rows

    monkeypatch.setattr(mod, "run_codes", run_codes)
    monkeypatch.setattr(mod, "step_dnl", lambda f: list(dnl))
    monkeypatch.setattr(check, "step_dnl", lambda f: list(dnl))     # check.step_dnl_figure's own (both checks use it)
    monkeypatch.setattr(mod, "run_tail_dac", lambda v, c, out, *a, **kw: {"dnl": list(tail_dnl),
                                                                         "inl": list(tail_inl)})
    monkeypatch.setattr(mod, "run_startup", lambda *a, **kw: {"oscillates": True, "t90": 1e-9, "amp_final": 0.5})
    monkeypatch.setattr(mod, "deck_map", lambda *a, **kw: {})
    monkeypatch.setattr(mod, "build_dir", lambda v: tmp_path)


# tail DNL and INL are given different lists (their largest at other places) so that a site reading the other
# list is caught as well
def _orders():
    for name, xs, want in SIGNED:
        yield pytest.param(xs, want, xs[::-1], want, [-x for x in xs], -want, id=name)


@pytest.mark.parametrize("dnl,want_dnl,tail_dnl,want_tdnl,tail_inl,want_tinl", list(_orders()))
@pytest.mark.parametrize("name,i_lo,i_hi", BAND_ORDERS, ids=BAND_IDS)
def test_check_measure_takes_the_worst_of_each_figure(v, monkeypatch, tmp_path, dnl, want_dnl, tail_dnl,
                                                       want_tdnl, tail_inl, want_tinl, name, i_lo, i_hi):
    _fake_benches(check, monkeypatch, tmp_path, dnl, tail_dnl, tail_inl, i_lo, i_hi)
    monkeypatch.setattr(check, "hold_at_mc", lambda *a, **kw: None)
    meas = check.measure(v, rows=["core_current", "coarse_step_dnl", "tail_dac_dnl", "tail_dac_inl"],
                         log=lambda *a: None)
    for c in check.BENCHES["band"][0]:
        assert meas["core_current"][c] == pytest.approx(4.1), c
    for c in check.BENCHES["dnl"][0]:
        assert meas["coarse_step_dnl"][c] == want_dnl, c
    for c in check.BENCHES["tail"][0]:
        assert meas["tail_dac_dnl"][c] == want_tdnl, c
        assert meas["tail_dac_inl"][c] == want_tinl, c


@pytest.mark.parametrize("dnl,want_dnl,tail_dnl,want_tdnl,tail_inl,want_tinl", list(_orders()))
@pytest.mark.parametrize("name,i_lo,i_hi", BAND_ORDERS, ids=BAND_IDS)
def test_measure_post_takes_the_worst_of_each_figure(v, monkeypatch, tmp_path, dnl, want_dnl, tail_dnl, want_tdnl,
                                                     tail_inl, want_tinl, name, i_lo, i_hi):
    _fake_benches(postlayout, monkeypatch, tmp_path, dnl, tail_dnl, tail_inl, i_lo, i_hi)
    corners = set(postlayout.BENCHES["startup"][0]) | set(postlayout.BENCHES["margin_pre"][0])
    monkeypatch.setattr(postlayout, "analyze", lambda *a, **kw: {"startup": {c: {"gm": 1e-2, "margin": 2.0}
                                                                             for c in corners}})
    monkeypatch.setattr(postlayout, "run_tank_loss", lambda *a, **kw: {"margin": 2.0, "f0": 2.4e9})
    monkeypatch.setattr(postlayout, "extracted_corners", lambda *a, **kw: ({}, {}))
    monkeypatch.setattr(postlayout, "hold_lvs", lambda *a, **kw: {"match": True, "reason": "stand-in"})
    monkeypatch.setattr(postlayout.netlist, "post_layout", lambda subst: None)
    monkeypatch.setattr(postlayout.netlist, "post_layout_corners", lambda tables, pairs: None)
    monkeypatch.setattr(postlayout, "tile_area_mm2", lambda *a, **kw: 0.1)
    monkeypatch.setattr(postlayout, "deck_files", lambda *a, **kw: [])
    meas = postlayout.measure_post(v, log=lambda *a: None)
    for c in postlayout.BENCHES["band"][0]:
        assert meas["core_current"][c] == pytest.approx(4.1), c
    for c in postlayout.BENCHES["dnl"][0]:
        assert meas["coarse_step_dnl"][c] == want_dnl, c
    for c in postlayout.BENCHES["tail"][0]:
        assert meas["tail_dac_dnl"][c] == want_tdnl, c
        assert meas["tail_dac_inl"][c] == want_tinl, c


# ---- check.hold_at_mc: the worse of the nominal figure and the Monte Carlo's worst ----

def test_hold_at_mc_holds_the_worse_of_nominal_and_mc(v, monkeypatch, tmp_path):
    mc_worst = {"tt_27_1v80": 0.10, "ss_125_1v62": 0.10, "ff_m40_1v98": 0.10, "ss_m40_1v62": 0.10}
    monkeypatch.setattr(mc, "load_mc", lambda p: {"variant": v["name"], "runs": 3, "seed": 1})
    monkeypatch.setattr(mc, "netlist_files", lambda *a, **kw: {})
    monkeypatch.setattr(mc, "netlist_mismatch", lambda *a, **kw: None)
    monkeypatch.setattr(mc, "figure_worst", lambda res, row, c: mc_worst[c])
    # MC worse at one corner, the nominal worse (either sign) at the others
    meas = {"coarse_step_dnl": {"tt_27_1v80": -0.05, "ss_125_1v62": -0.12, "ff_m40_1v98": 0.12},
            "tail_dac_dnl": {"tt_27_1v80": 0.12, "ss_125_1v62": 0.05}}
    check.hold_at_mc(v, meas, {}, {}, tmp_path / "mc.json", tmp_path, "", log=lambda *a: None)
    assert meas["coarse_step_dnl"] == {"tt_27_1v80": 0.10, "ss_125_1v62": -0.12, "ff_m40_1v98": 0.12}
    assert meas["tail_dac_dnl"] == {"tt_27_1v80": 0.12, "ss_125_1v62": 0.10}


# ---- mc.py ----

@pytest.mark.parametrize("name,xs,want", SIGNED, ids=SIGNED_IDS)
def test_mc_draw_and_stats_worst(monkeypatch, name, xs, want):
    monkeypatch.setattr(mc, "step_dnl", lambda f: list(xs))
    codes = [(k, 0, 31) for k in range(len(xs) + 1)]
    out = mc.reduce_direct(codes, 1, {"tran": [2.6e9 - 2e7 * k for k in range(len(codes))]}, "t", lambda *a: None)
    assert out["dnl_worst"] == want
    assert mc._stats(xs, {"max_abs": 0.15})["worst"] == want


@pytest.mark.parametrize("track,verify,want", [
    ({1: 1e5, 2: -4e5, 3: 2e5}, {3: -3e4, 4: 2e5}, (4e5, 2e5)),
    ({1: 2e5, 2: -4e5, 3: 1e5}, {3: 2e5, 4: -3e4}, (4e5, 2e5)),
    ({1: -4e5, 2: 1e5}, {3: 1e4, 4: -2e5}, (4e5, 2e5)),
    ({1: 1e5, 2: 4e5}, {3: -2e5, 4: 1e4}, (4e5, 2e5))], ids=["mid_neg", "mid_neg_rev", "first_neg", "last_pos"])
def test_mc_agreement_maxima_take_the_largest_error(track, verify, want):
    assert mc.agreement_maxima(track, verify) == pytest.approx(want)


@pytest.mark.parametrize("k", [1, 4], ids=["early_code", "late_code"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_mc_reduce_draw_dnl_err_is_the_largest_difference(k, sign):
    n = 6
    ft = [2.6e9 - 5e7 * j for j in range(n)]
    ss = list(ft)
    ss[k] += sign * 2e5                   # one code's estimate off by 0.2 MHz (inside both tolerances)
    ref = {"gap": [0.0] * n, "sens_hz_per_a": [0.0] * n, "sens2_hz_per_a2": [0.0] * n, "i_tail": [1e-3] * n}
    tran_idx = [0, n - 1] + list(range(1, n - 1))
    d = {"ss": ss, "iop": [1e-3] * n, "tran": [ft[i] for i in tran_idx]}
    out = mc.reduce_draw([(j, 0, 31) for j in range(n)], tran_idx, ref, 1, d, "t", lambda *a: None)
    diff = np.abs(np.array(out["dnl"]) - np.array(out["dnl_tran"]))
    assert diff.min() < 1e-9 < diff.max()            # unequal: the untouched steps agree
    assert out["dnl_err"] == pytest.approx(diff.max())
    d = out["dnl"]
    assert out["dnl_worst"] == d[int(np.argmax(np.abs(d)))] and abs(out["dnl_worst"]) > 2 * min(abs(x) for x in d)


def _mc_res(rev: bool):
    runs = [{"seed": 1, "dnl": [0.01, -0.08, 0.02], "dnl_worst": -0.08, "monotonic": True, "agreement_hz": 1e5,
             "tracking_hz": 3e5, "dnl_err": 0.002},
            {"seed": 2, "dnl": [0.03, 0.01, 0.05], "dnl_worst": 0.05, "monotonic": True, "agreement_hz": 4e5,
             "tracking_hz": 1e5, "dnl_err": 0.009}]
    tail = [{"seed": 1, "currents": [1.0] * 3, "dnl": [0.0, -0.3, 0.1], "inl": [0.0, 0.05, -0.02]},
            {"seed": 2, "currents": [1.0] * 3, "dnl": [0.0, 0.02, 0.2], "inl": [0.0, -0.01, 0.4]}]
    if rev:
        runs, tail = [dict(r, dnl=r["dnl"][::-1]) for r in runs[::-1]], [dict(d, dnl=d["dnl"][::-1],
                                                                             inl=d["inl"][::-1]) for d in tail[::-1]]
    return {"runs": 2, "seed": 1, "corners": ["tt_27_1v80"], "tail_corners": ["tt_27_1v80"], "flavours": ["mix"],
            "method": "estimate", "dnl": {"tt_27_1v80": {"mix": runs}}, "tail": {"tt_27_1v80": tail}}


@pytest.mark.parametrize("rev", [False, True], ids=["in_order", "reversed"])
def test_mc_summary_worst_and_maxima(rev):
    s = mc.summarize(_mc_res(rev), load_spec()["rows"])
    st = s["coarse_step_dnl/mix/tt_27_1v80"]
    assert st["worst"] == 0.08
    assert st["agreement_max_hz"] == 4e5 and st["tracking_max_hz"] == 3e5 and st["dnl_err_max"] == 0.009
    assert s["tail_dac_dnl/tail/tt_27_1v80"]["worst"] == 0.3
    assert s["tail_dac_inl/tail/tt_27_1v80"]["worst"] == 0.4


@pytest.mark.parametrize("rev", [False, True], ids=["in_order", "reversed"])
def test_mc_figure_worst_is_the_largest_magnitude_over_runs_and_codes(rev):
    res = _mc_res(rev)
    assert mc.figure_worst(res, "coarse_step_dnl", "tt_27_1v80") == 0.08
    assert mc.figure_worst(res, "tail_dac_dnl", "tt_27_1v80") == 0.3
    assert mc.figure_worst(res, "tail_dac_inl", "tt_27_1v80") == 0.4


# ---- datasheet ----

@pytest.mark.parametrize("name,xs,want", SIGNED, ids=SIGNED_IDS)
def test_datasheet_pre_layout_value_is_the_signed_worst(name, xs, want):
    pre = {"meas": {}, "raw": {"dnl_tt_27_1v80_mix": {"dnl": list(xs)},
                               "tail_tt_27_1v80": {"dnl": list(xs), "inl": [-x for x in xs[::-1]]}}}
    assert datasheet._pre_value(pre, "coarse_step_dnl", "tt_27_1v80") == want
    assert datasheet._pre_value(pre, "tail_dac_dnl", "tt_27_1v80") == want
    assert datasheet._pre_value(pre, "tail_dac_inl", "tt_27_1v80") == -want


@pytest.mark.parametrize("name,i_lo,i_hi", BAND_ORDERS, ids=BAND_IDS)
def test_datasheet_band_table_current_is_the_greater_end(name, i_lo, i_hi):
    src = {"raw": {"band_ff_125_1v98": [{"f": 2.61e9, "idd": i_lo}, {"f": 2.14e9, "idd": i_hi}]}}
    lines = datasheet.band_lines(src, src)
    assert [ln.split("|")[5].strip() for ln in lines] == ["4.1", "4.1"], lines


@pytest.mark.parametrize("rev", [False, True], ids=["in_order", "reversed"])
def test_datasheet_mc_histogram_values_are_the_worst_per_run(v, monkeypatch, tmp_path, rev):
    res = _mc_res(rev)
    res["summary"] = mc.summarize(res, load_spec()["rows"])
    got = {}
    monkeypatch.setattr(datasheet.plots, "mc_hist", lambda per_run, path: got.update(per_run))
    datasheet._mc_section(res, load_spec()["rows"], v, tmp_path, [], tmp_path)
    vals = {k.split(" tt_")[0]: sorted(x[0]) for k, x in got.items()}
    assert vals == {"step DNL, bit mixing": [0.05, 0.08], "tail DAC DNL": [0.2, 0.3], "tail DAC INL": [0.05, 0.4]}


# ---- hand analysis summary (analysis/run.spec_table) ----

@pytest.mark.parametrize("rev", [False, True], ids=["in_order", "reversed"])
def test_hand_summary_takes_the_least_margin_and_the_greatest_current(rev):
    st = [("ss_125_1v62", {"margin": 2.5, "itail": 3.6e-3}), ("ss_m40_1v62", {"margin": 1.8, "itail": 3.2e-3}),
          ("tt_27_1v80", {"margin": 3.1, "itail": 3.4e-3})]
    r = {"budget": {"f_centre": 2.4e9, "fmin": 2.1e9, "fmax": 2.7e9, "tuning_range_pct": 25.0},
         "mismatch": {"sigma_coarse_dnl_lsb": 0.01}, "startup": dict(st[::-1] if rev else st), "tail_code": 31,
         "area_estimate_mm2": 0.1}
    lines = {ln.split()[0]: ln for ln in analysis_run.spec_table(r).splitlines()[1:]}
    assert lines["startup_margin"].rstrip().endswith("| 1.80 (worst corner)")
    assert "| 3.60 mA (tail code 31" in lines["core_current"]


# ---- views: the worst model errors ----

@pytest.mark.parametrize("rev", [False, True], ids=["in_order", "reversed"])
def test_views_model_verdict_worst_errors(rev):
    line = [{"code": (0, 0, 31), "err_rel": 1e-6, "amp_err_rel": -4e-3, "idd_err_rel": 2e-4},
            {"code": (5, 0, 31), "err_rel": -5e-4, "amp_err_rel": 1e-4, "idd_err_rel": -3e-3}]
    off = [{"code": (2, 1, 20), "err_rel": 2e-4}, {"code": (3, 2, 12), "err_rel": -7e-4}]
    rows = (line + off)[::-1] if rev else line + off
    out = views_run.model_verdict(rows, checks=[r["code"] for r in off])
    assert out["worst_rel"] == 5e-4 and out["worst_offline_rel"] == 7e-4
    assert out["worst_amp_rel"] == 4e-3 and out["worst_idd_rel"] == 3e-3


# ---- benches ----

@pytest.mark.parametrize("verify_err", [3e5, -3e5], ids=["verify_high", "verify_low"])
def test_fastfreq_agreement_is_the_largest_error(monkeypatch, tmp_path, verify_err):
    codes = [(k, 0, 31) for k in range(5)]
    ftran = {k: 2.6e9 - 5e7 * k[0] for k in codes}
    fss = {k: f * 1.01 for k, f in ftran.items()}              # small-signal 1 % high: the anchor map corrects it

    def small_signal(v, c, ss_codes, *a, **kw):
        return [fss[k] for k in ss_codes], 1.0

    def tran(v, c, need, *a, **kw):
        return [{"coarse": k[0], "medium": k[1], "tail": k[2], "f": ftran[k] + (verify_err if k == codes[2] else 0),
                 "seconds": 1.0} for k in need]

    monkeypatch.setattr(fastfreq, "small_signal", small_signal)
    monkeypatch.setattr(fastfreq, "run_tran_settled", tran)
    r = fastfreq.run_fast({}, "tt_27_1v80", codes, tmp_path, log=lambda *a: None)
    errs = [abs(e) for e in r["errors_hz"].values()]
    assert r["verify_code"] == codes[2] and min(errs) < 1e3 < max(errs)
    assert r["agreement_hz"] == pytest.approx(abs(verify_err), rel=1e-2)


@pytest.mark.parametrize("k", [1, 3], ids=["early_code", "late_code"])
def test_method_dnl_difference_is_the_largest(k):
    f_ref = [2.6e9 - 5e7 * j for j in range(5)]
    f = list(f_ref)
    f[k] += 3e5
    a, b = check.step_dnl(f), check.step_dnl(f_ref)
    diff = [abs(x - y) for x, y in zip(a, b)]
    assert min(diff) < 1e-9 < max(diff)
    assert dnl_difference(f, f_ref) == pytest.approx(max(diff))


@pytest.mark.parametrize("at", [0, 3], ids=["first_step", "last_step"])
def test_settle_dnl_start_judges_the_largest_difference(at):
    settled = [0.01, -0.02, 0.03, 0.0]
    op = list(settled)
    op[at] += 0.005                               # one step beyond DNL_START_TOL, the rest equal
    assert settle.dnl_start_agrees(settled, op) is False
    assert settle.dnl_start_agrees(settled, settled) is True


@pytest.mark.parametrize("level,mean,want", [([0.90, 0.80], [0.93, 0.81], 0.03), ([0.90, 0.80], [0.89, 0.76], 0.04)],
                         ids=["x_larger", "y_larger"])
def test_settle_level_offset_is_the_larger_of_x_and_y(level, mean, want):
    assert settle.level_offset(level, mean) == pytest.approx(want)
    assert settle.off_by({"settled": level, "mean": mean}) == pytest.approx(want)


@pytest.mark.parametrize("fr", [[2.4e9 - 200, 2.4e9, 2.4e9 + 300], [2.4e9 + 300, 2.4e9, 2.4e9 - 200]],
                         ids=["rising", "falling"])
def test_settle_reference_spread_is_lowest_then_highest(fr):
    lo, hi = settle.spread_ppm(fr, 2.4e9)
    assert lo == pytest.approx(-200 / 2.4e3) and hi == pytest.approx(300 / 2.4e3)


@pytest.mark.parametrize("name,i_lo,i_hi", BAND_ORDERS, ids=BAND_IDS)
@pytest.mark.parametrize("big", [1, 3], ids=["early_step", "late_step"])
@pytest.mark.parametrize("sign", [1, -1], ids=["wide", "narrow"])
def test_settle_figures_current_and_dnl_worst(name, i_lo, i_hi, big, sign):
    f = [2.6e9 - 5e7 * j for j in range(6)]
    f = [x - sign * 2e7 * (j >= big + 1) for j, x in enumerate(f)]    # one step wider (or narrower)
    band = [{"f": 2.61e9, "idd": i_lo, "amp": 0.5}, {"f": 2.14e9, "idd": i_hi, "amp": 0.5}]
    r = settle.figures(band, [{"f": x} for x in f])
    d = check.step_dnl(f)
    want = d[int(np.argmax(np.abs(d)))]
    assert r["current"] == 4.1e-3
    assert r["dnl_worst"] == want and abs(want) > 2 * min(abs(x) for x in d)


def _currents(at: int, dev: float) -> list:
    i = [1e-4 * k for k in range(2 ** BITS)]
    i[at] += dev * 1e-4
    return i


@pytest.mark.parametrize("at,dev", [(3, 0.4), (3, -0.4), (27, 0.4), (27, -0.4)],
                         ids=["early_up", "early_down", "late_up", "late_down"])
def test_tail_dac_max_abs_figures(at, dev):
    r = linearity(_currents(at, dev))
    assert r["dnl_max_abs"] == pytest.approx(max(abs(x) for x in r["dnl"]))
    assert r["inl_max_abs"] == pytest.approx(max(abs(x) for x in r["inl"]))
    assert r["dnl_max_abs"] > 0.35 and r["inl_max_abs"] > 0.35


# ---- sign-off, jobs, start-up envelope, LEF ----

@pytest.mark.parametrize("text,want", [
    ("  M1 circuit1: w=1 circuit2: w=2\n  M2 circuit1: l=1 circuit2: l=2\n  M3 circuit1: m=1 circuit2: m=2\n", 3),
    ("Property errors were found.\n", 1)], ids=["lines_outnumber_flag", "flag_without_lines"])
def test_lvs_property_errors_count(text, want):
    assert _verdict("Final result: Circuits match uniquely.\n" + text)["property_errors"] == want


@pytest.mark.parametrize("marks,want", [("S S S E E E S E", 3), ("S E S E S S S E E E", 3)],
                         ids=["peak_early", "peak_late"])
def test_jobs_peak_is_the_most_at_once(tmp_path, marks, want):
    p = tmp_path / "probe.log"
    p.write_text(marks)
    assert peak(str(p)) == want


@pytest.mark.parametrize("shape", ["peak_early", "peak_late"])
def test_startup_envelope_takes_each_half_cycles_peak(shape):
    half = [0.2, 0.9, 0.5, 0.3] if shape == "peak_early" else [0.3, 0.5, 0.9, 0.2]
    vd = np.array(sum(([s * x for x in half] for s in (1, -1, 1, -1, 1)), []))
    t = np.arange(len(vd)) * 1e-12
    tp, ap = startup.envelope(t, vd)
    assert len(ap) == 4 and np.allclose(ap, 0.9)


@pytest.mark.parametrize("size", [(0.0, 50.0), (50.0, 0.0)], ids=["no_width", "no_height"])
def test_lef_compare_refuses_a_size_with_a_zero_side(size):
    good = {"size": (50.0, 50.0), "pins": {}, "labels": {}}
    probs = lef_mod.compare(dict(good, size=size), good)
    assert any(p.startswith("LEF has no size") for p in probs), probs


@pytest.mark.parametrize("size", [(0.0, 50.0), (50.0, 0.0)], ids=["no_width", "no_height"])
def test_lef_read_back_refuses_a_size_with_a_zero_side(monkeypatch, tmp_path, size):
    from types import SimpleNamespace
    (tmp_path / lef_mod.TECH_LEF).parent.mkdir(parents=True)
    (tmp_path / lef_mod.TECH_LEF).write_text("")
    lef = tmp_path / "dtb_dco.lef"
    lef.write_text("MACRO dtb_dco\nEND dtb_dco\n")      # the text read_lef reads itself (OBS: none); the rest is `out`
    out = (f"RB SIZE {size[0]} {size[1]} BLOCK\nRB TERM outp OUTPUT SIGNAL\n"
           "RB PIN outp OUTPUT SIGNAL met2 0.0 0.0 1.0 1.0\nRB END\n")
    monkeypatch.setattr(lef_mod, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(lef_mod, "build_root", lambda: tmp_path)
    monkeypatch.setattr(lef_mod, "run_tool", lambda *a, **kw: SimpleNamespace(returncode=0, stdout=out, stderr=""))
    with pytest.raises(RuntimeError, match="has no SIZE"):
        lef_mod.read_lef(lef)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_startup_amplitudes_without_half_cycles_are_the_peaks(rising):
    t = np.arange(5001) * 1e-12                       # 5 ns, no zero crossing: no half-cycle peaks
    vd = np.linspace(0.1, 1.0, t.size) if rising else np.linspace(1.0, 0.1, t.size)
    r = startup.analyse(t, vd)
    last = np.abs(vd[t >= t[-1] - startup.T_FINAL])
    assert len(r["env_a"]) == 0
    assert r["amp_kick"] == pytest.approx(1.0)
    assert r["amp_final"] == pytest.approx(last.max()) and last.max() > last.min() + 0.1


@pytest.mark.parametrize("rev", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("sign", [1, -1], ids=["negative_worst", "positive_worst"])
def test_mc_run_logs_the_signed_worst_tail_dnl(v, monkeypatch, tmp_path, rev, sign):
    seeds = mc.seeds_for(1, 2)
    dnl = [[0.0, -0.3 * sign, 0.1 * sign], [0.0, 0.02 * sign, 0.2 * sign]]
    if rev:                                # the worst in the other draw, at the other end of the codes
        dnl = [d[::-1] for d in dnl[::-1]]
    draws = {s: {"currents": [1.0, 2.0, 3.0], "dnl": d, "inl": [0.0, 0.01, 0.02]} for s, d in zip(seeds, dnl)}
    net = tmp_path / "tail.spice"
    net.write_text("* tail DAC\n")
    monkeypatch.setattr(mc, "run_mc_tail", lambda *a, **kw: {"draws": draws, "netlist": str(net), "seconds": 1.0})
    lines = []
    mc.run_mc(v, runs=2, seed=1, corners=(), flavours=(), tail=True, tail_corners=["tt_27_1v80"],
              out_dir=tmp_path / "mc", plots=False, log=lambda *a: lines.append(" ".join(map(str, a))))
    worst = [ln for ln in lines if "tail DAC tt_27_1v80" in ln and "worst DNL" in ln]
    assert len(worst) == 1 and worst[0].endswith(f"worst DNL {-0.3 * sign:+.4f} LSB"), worst
