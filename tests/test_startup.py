"""Start-up transient at the hardest code (all coarse and medium on, nominal tail code), ss 125 °C 1.62 V
(hot is the hardest start-up corner with a fixed tail current: gm falls when hot).

Kick: .ic 1 mV differential held in the operating point, ~10 mV effective (benches/startup.py's docstring).
Measured (dco2g4, Dec 2026): healthy t90 3.63 ns, growth 2.06 /ns, amp 0.674 V; pair_half t90 4.43 ns,
growth 1.45 /ns, amp 0.684 V (class-B current-limited: the half-width pair still reaches the same swing).
Bounds (stated): healthy t90 < T90_MAX = 8 ns; pair_half starts slower: t90 at least 10 % longer and
small-signal growth rate at most 85 % of the healthy one. The half-width pair is the patch
tests/faults/pair_half.patch, applied to a copy of the project; the same bench runs there (its own process).
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultpatch
from digitunebank.benches.startup import run_startup
from digitunebank.ngspice import cores
from digitunebank.variant import load_variant

CORNER = "ss_125_1v62"
T90_MAX = 8e-9


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    v = load_variant("dco2g4")
    out = tmp_path_factory.mktemp("startup")
    copy = faultpatch.copy_project(out / "pair_half" / "project")
    faultpatch.apply("pair_half", copy)
    body = f"""
from digitunebank.benches.startup import run_startup
from digitunebank.variant import load_variant
result = run_startup(load_variant("dco2g4"), {CORNER!r}, {str(out / "pair_half" / "run")!r}, False, print)
"""
    with ThreadPoolExecutor(2) as ex:
        ok = ex.submit(run_startup, v, CORNER, out / "healthy")
        bad = ex.submit(faultpatch.run_python, copy, body, out / "pair_half" / "build", max(1, cores() // 2),
                        out / "pair_half" / "run.txt")
        return ok.result(), bad.result()


def test_healthy_starts(results):
    r, _ = results
    assert r["oscillates"] and r["settled"]
    assert r["t90"] is not None and r["t90"] < T90_MAX
    assert r["amp_final"] > 0.3
    assert 3e-3 < r["amp_kick"] < 30e-3          # the kick is small (~10 mV effective)


def test_pair_half_slower(results):
    """Both runs must have a t90 and a growth rate to be compared: a run without one (it did not oscillate, or did
    not settle in T_STOP) fails here, it is never taken as slower."""
    ok, bad = results
    t90_bad = "none" if bad["t90"] is None else f"{bad['t90'] * 1e9:.2f} ns"
    t90_ok = "none" if ok["t90"] is None else f"{ok['t90'] * 1e9:.2f} ns"
    print(f"\nstart-up @ {CORNER}: healthy t90={t90_ok} growth={ok['growth_per_ns']}/ns "
          f"amp={ok['amp_final']:.3f} V; pair_half oscillates={bad['oscillates']} settled={bad['settled']} "
          f"t90={t90_bad} growth={bad['growth_per_ns']}/ns amp={bad['amp_final']:.3f} V")
    assert ok["t90"] is not None and ok["growth_per_ns"] is not None, \
        f"healthy run at {CORNER}: no t90 or growth rate (oscillates {ok['oscillates']}, settled {ok['settled']})"
    assert bad["t90"] is not None, \
        (f"pair_half at {CORNER}: no t90 (oscillates {bad['oscillates']}, settled {bad['settled']}): a t90 is expected "
         f"(measured 4.43 ns) and a missing one is a failure, not a slower start")
    assert bad["growth_per_ns"] is not None, f"pair_half at {CORNER}: no small-signal growth rate"
    assert bad["t90"] > 1.10 * ok["t90"]
    assert bad["growth_per_ns"] < 0.85 * ok["growth_per_ns"]
