"""Planted faults (generator options, never edited copies): each fails its check; the healthy design passes it.
The tail-DAC MSB at half width is in test_tail_dac.py."""
import pytest

from digitunebank.analysis.run import analyze
from digitunebank.benches.freq import run_codes
from digitunebank.check import DNL_SETTLED, judge, step_dnl
from digitunebank.spec import load_spec

SPEC = load_spec()["rows"]


def dnl_around_fault(v, out, fault):
    nc = v["tuning_dac"]["coarse_units"]
    codes = [(k, 0, 31) for k in range(nc // 2 - 2, nc // 2 + 3)]   # the faulted unit is nc//2
    r = run_codes(v, "tt_27_1v80", codes, out, fault=fault, error_model=True, mixing=True, settled=DNL_SETTLED)
    return step_dnl([x["f"] for x in r])


def test_coarse_unit_short_of_one_medium_cell_fails_step_dnl(v, tmp_path):
    lim = SPEC["coarse_step_dnl"]["limit"]
    healthy = dnl_around_fault(v, tmp_path / "ok", None)
    faulted = dnl_around_fault(v, tmp_path / "bad", "coarse_short_medium")
    worst_ok, worst_bad = max(healthy, key=abs), max(faulted, key=abs)
    print(f"step DNL healthy {worst_ok:+.4f}  faulted {worst_bad:+.4f}  limit ±{lim['max_abs']}")
    assert judge(lim, worst_ok)[0], healthy
    assert not judge(lim, worst_bad)[0], faulted
    assert worst_bad < -0.15   # the short unit's step is about 3/4 of the others


def test_pair_at_half_width_fails_startup_at_ss(v):
    lim = SPEC["startup_margin"]["limit"]
    ok = analyze(v, log=lambda *a: None)["startup"]
    bad = analyze(v, log=lambda *a: None, fault="pair_half")["startup"]
    ss = [c for c in SPEC["startup_margin"]["corners"] if c.startswith("ss")]
    print({c: (round(ok[c]["margin"], 3), round(bad[c]["margin"], 3)) for c in ss})
    assert all(judge(lim, ok[c]["margin"])[0] for c in SPEC["startup_margin"]["corners"])
    assert any(not judge(lim, bad[c]["margin"])[0] for c in ss)
