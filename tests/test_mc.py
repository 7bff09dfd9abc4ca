"""Mismatch Monte Carlo (digitunebank.mc), short form: tt only, 3 draws, coarse codes 3..5, bit mixing on,
tail DAC on.

- same seed -> identical numbers (the second run reuses the first's nominal reference and splits the draws
  over one session each instead of one session for all: every draw is re-made by setseed + reset, small-signal,
  tail current and .tran codes);
- a different seed -> different numbers;
- yields computed (between 0 and 1) for every figure, against the spec limits; mc.json written;
- the per-draw tracking and anchor agreement are inside the stated tolerances (run_mc raises otherwise);
- mc.json records the sha256 of the netlists it measured and what was asked (corners, flavours);
- the default corners are every corner the full check holds the matching rows at (no simulation).
"""
import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from digitunebank.mc import AGREE_TOL_HZ, CORNERS, TRACK_TOL_HZ, netlist_files, run_mc

# .tran settings as in the full run; what is tested here is the MC machinery (the estimate's accuracy against
# .tran at every code is the validation run of docs/mc.md)
KW = dict(runs=3, corners=("tt_27_1v80",), coarse_codes=[3, 4, 5], flavours=(True,), plots=False,
          log=lambda *a: None)


def _numbers(r):
    return ([x for run in r["dnl"]["tt_27_1v80"]["mix"] for x in run["dnl"] + run["f"]],
            [x for d in r["tail"]["tt_27_1v80"] for x in d["currents"]])


@pytest.fixture(scope="module")
def runs(v, tmp_path_factory):
    with ThreadPoolExecutor(2) as ex:   # ngspice's own semaphore (DTB_JOBS) still caps the processes
        fa = ex.submit(run_mc, v, seed=7, out_dir=tmp_path_factory.mktemp("mc_a"), **KW)
        fc = ex.submit(run_mc, v, seed=8, out_dir=tmp_path_factory.mktemp("mc_c"), **KW)
        a, c = fa.result(), fc.result()
    b = run_mc(v, seed=7, out_dir=tmp_path_factory.mktemp("mc_b"), reference=a["reference"], chunk=1, **KW)
    return a, b, c


def test_same_seed_identical(runs):
    a, b, _ = runs
    assert _numbers(a) == _numbers(b)


def test_different_seed_differs(runs):
    a, _, c = runs
    da, ta = _numbers(a)
    dc, tc = _numbers(c)
    assert da != dc and ta != tc
    assert len(set(a["seeds"]) & set(c["seeds"])) == 0


def test_yields_and_json(runs, v):
    a = runs[0]
    keys = {"coarse_step_dnl/mix/tt_27_1v80", "tail_dac_dnl/tail/tt_27_1v80", "tail_dac_inl/tail/tt_27_1v80"}
    assert keys <= set(a["summary"])
    for st in a["summary"].values():
        assert st["n"] == 3
        assert 0.0 <= st["yield"] <= 1.0
        assert st["n_pass"] == round(st["yield"] * 3)
        assert st["sigma"] > 0
    assert all(r["agreement_hz"] <= AGREE_TOL_HZ for r in a["dnl"]["tt_27_1v80"]["mix"])
    assert all(r["tracking_hz"] <= TRACK_TOL_HZ for r in a["dnl"]["tt_27_1v80"]["mix"])
    assert [r["seed"] for r in a["dnl"]["tt_27_1v80"]["mix"]] == a["seeds"]
    j = json.loads((Path(a["out_dir"]) / "mc.json").read_text())
    assert j["summary"].keys() == a["summary"].keys()
    assert (j["corners"], j["tail_corners"], j["flavours"]) == (["tt_27_1v80"], ["tt_27_1v80"], ["mix"])
    out = Path(a["out_dir"])
    for fl, folder in (("mix", out / "mix"), ("tail", out / "tail")):
        files = netlist_files(v, fl, folder)
        assert j["netlists"][fl] == {f.name: hashlib.sha256(f.read_bytes()).hexdigest() for f in files}, fl


def test_default_corners_cover_the_full_check():
    """`digitunebank mc` with its defaults measures every corner the full check holds the matching rows at."""
    from digitunebank.check import BENCHES
    from digitunebank.mc import TAIL_CORNERS
    assert set(BENCHES["dnl"][0]) <= set(CORNERS) and set(BENCHES["tail"][0]) <= set(TAIL_CORNERS)
