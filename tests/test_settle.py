"""The check's frequency is the settled one (benches/settle.py), and the code-change bench (benches/code_step.py).

Reference: tests/cases/settle_reference.yaml, made by `python -m digitunebank.benches.settle dco2g4 --study` and
`--fixture` (docs/settling.md): per code, the mean frequency of a 60 ns .tran from the operating point (2 ps,
corrected; windows from 20 ns), and the bench's figure for the same code. The fixture records the variant and a
sha256 of the pre-layout netlist text: a reference made for another design is refused, not compared.
Cost (live): the bench (benches/freq.run_codes, sign-off: 18 ns at 2 ps) at tt coarse 0 and ss 125 C coarse 4, and
one code-step deck (tt coarse 4 -> 3, T_SW + TEST_AFTER simulated), on the job queue at once; its final value (the
bench figure of coarse 3) and the settling time it is held to come from the fixture's measured step.
Everything else is pure Python.

Gates (tests/cases/gates.yaml):
- "settle: frequency vs long run": |f / f_ref - 1| <= 20 ppm (inclusive). Resolution 1 Hz (the decks print the
  frequency as MHz + Hz, method.echo_precise): 20 ppm + 1 Hz fails, 20 ppm - 1 Hz passes, on both sides.
- "settle: 10 ppm band after a code change": code_step.settle_time counts a sample more than 10 ppm off as
  outside (10 ppm exactly is inside). Resolution 0.001 ppm.
"""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from digitunebank.benches import code_step, settle
from digitunebank.benches.freq import code_bits, run_codes
from digitunebank.netlists import write_dco

gate = pytest.mark.gate
REF = yaml.safe_load((Path(__file__).parent / "cases" / "settle_reference.yaml").read_text())
TEST_CODES = [("tt_27_1v80", 0), ("ss_125_1v62", 4)]
HZ = 1.0
FLAT_PPM = 6.0        # a long run is flat: every 10 ns window from 20 ns within this of their mean
# The live code step (tt coarse 4 -> 3) against the measured one (the fixture's `steps`, from
# `python -m digitunebank.benches.code_step dco2g4`): within 10 ppm by the measured time plus two 5 ns windows
# (a single window scatters a few ppm, so the band crossing may move by a window; a slower mechanism than the
# bias network's ~7 ns would move it by more). The deck runs one window past that bound, so a settling time up
# to the bound is seen to hold. Not 2x the measured time: each simulated ns costs ~10 s CPU (docs/settling.md).
STEP_SLACK = 2 * 5e-9


def step_ref():
    return next(s for s in REF["steps"] if s["corner"] == "tt_27_1v80" and s["from"][0] == 4 and s["to"][0] == 3)


T10_BOUND = step_ref()["t_10ppm"] + STEP_SLACK
TEST_AFTER = T10_BOUND + 5e-9


def ref_of(corner, coarse):
    return next(r for r in REF["codes"] if r["corner"] == corner and r["code"][0] == coarse)


@pytest.fixture(scope="module")
def nets(v, tmp_path_factory):
    d = tmp_path_factory.mktemp("settle")
    return {"plain": write_dco(v, d / "plain"), "dnl": write_dco(v, d / "dnl", None, True, True), "dir": d}


@pytest.fixture(scope="module")
def live(v, nets):
    """The bench at the reference codes and the step deck (tt coarse 4 -> 3), on the job queue at once."""
    tail = v["tail_dac"]["nominal_code"]
    net, sp, name = nets["plain"]
    d, st = nets["dir"], step_ref()
    with ThreadPoolExecutor(3) as ex:
        runs = {(c, k): ex.submit(run_codes, v, c, [(k, 0, tail)], d / f"bench_{c}", log=lambda *a: None)
                for c, k in TEST_CODES}
        deck = ex.submit(code_step.run_deck, code_step.step_deck(v, "tt_27_1v80", net, sp, name, (4, 0, tail),
                                                                 (3, 0, tail), TEST_AFTER),
                         d / "plain" / "step_tt_c4_to_c3.sp")
        bench = {key: f.result()[0] for key, f in runs.items()}
        step = code_step.evaluate("tt_27_1v80", (4, 0, tail), (3, 0, tail), deck.result(), st["f_start"],
                                  st["f_final"], TEST_AFTER, log=lambda *a: None)
    return {"bench": bench, "step": step}


def test_reference_is_this_design(v, nets):
    """The fixture names this variant and this design (the netlist's sha256), holds the codes tested at the
    nominal tail code, and its long runs were flat (single 10 ns windows at 2 ps scatter a few ppm)."""
    assert REF["variant"] == v["name"]
    assert REF["netlist_sha256"] == settle.netlist_sha256(nets["plain"][0])
    for c, k in TEST_CODES:
        assert ref_of(c, k)["code"] == [k, 0, v["tail_dac"]["nominal_code"]]
    for r in REF["codes"]:
        assert max(abs(x) for x in r["ref_spread_ppm"]) <= FLAT_PPM, r


@pytest.mark.parametrize("corner,coarse", TEST_CODES)
@gate("settle: frequency vs long run", "inside")
def test_bench_equals_long_run(live, corner, coarse):
    row, r = live["bench"][(corner, coarse)], ref_of(corner, coarse)
    err = (row["f_1hz"] / r["f_ref"] - 1) * 1e6
    print(f"\n{corner} coarse {coarse}: bench {row['f_1hz'] / 1e9:.7f} GHz vs long run {r['f_ref'] / 1e9:.7f}: "
          f"{err:+.1f} ppm ({row['cpu']:.0f} s CPU)")
    assert settle.agrees(row["f_1hz"], r["f_ref"])


@pytest.mark.parametrize("sign", [+1, -1])
@gate("settle: frequency vs long run", "past")
def test_one_resolution_past_fails(sign):
    f_ref = ref_of(*TEST_CODES[0])["f_ref"]
    assert not settle.agrees(f_ref * (1 + sign * 20e-6) + sign * HZ, f_ref)


@pytest.mark.parametrize("sign", [+1, -1])
@gate("settle: frequency vs long run", "inside")
def test_one_resolution_inside_passes(sign):
    f_ref = ref_of(*TEST_CODES[0])["f_ref"]
    assert settle.agrees(f_ref * (1 + sign * 20e-6) - sign * HZ, f_ref)


def test_stated_limits():
    assert settle.AGREE_PPM == 20.0 and code_step.PPM == 10.0


def test_check_reads_the_settled_frequency(live):
    """What the checks report (benches/freq.run_codes, the sign-off method) at the band top (tt, coarse 0: every
    coarse cell OFF, where the OFF switch nodes weigh most) within 20 ppm of the long run."""
    row, r = live["bench"][("tt_27_1v80", 0)], ref_of("tt_27_1v80", 0)
    err = (row["f_1hz"] / r["f_ref"] - 1) * 1e6
    print(f"\ncheck's frequency at tt coarse 0: {row['f_1hz'] / 1e9:.6f} GHz, {err:+.1f} ppm vs the long run")
    assert settle.agrees(row["f_1hz"], r["f_ref"])


def test_code_step_settles(live):
    """tt coarse 4 -> 3 (one coarse unit switched OFF): the first window after the switch is more than 10 ppm off
    the final value (the step is real), the frequency comes within 10 ppm within T10_BOUND and stays there to the
    end of the deck (settle_time is None otherwise)."""
    s = live["step"]
    print(f"\ntt coarse 4 -> 3: step {s['step_ppm']:+.0f} ppm, first window {s['first_window_ppm']:+.1f} ppm, "
          f"t_10ppm {s['t_10ppm']}, end {s['end_ppm']:+.1f} ppm ({s['cpu']:.0f} s CPU)")
    assert abs(s["first_window_ppm"]) > code_step.PPM
    assert s["t_10ppm"] is not None and s["t_10ppm"] <= T10_BOUND
    assert abs(s["end_ppm"]) <= code_step.PPM


# ---- the netlist walk, the deck writers and the arithmetic (no simulation) ------------------------------------

def test_switch_nodes_split_by_code(v, nets):
    for key in ("plain", "dnl"):
        net, _, name = nets[key]
        cells = settle.bank_cells(net, name)
        assert len(cells) == 4 * v["tuning_dac"]["coarse_units"] + v["tuning_dac"]["medium_cells"]
        for k in (0, 4, 8):
            n = settle.switch_nodes(net, name, code_bits(v, k, 0, 31))
            assert len(n["off_x"]) == len(n["off_y"]) == len(cells) - 4 * k
            assert len(n["on"]) == 2 * 4 * k
            assert all(x.endswith(".x") for x in n["off_x"]) and all(y.endswith(".y") for y in n["off_y"])


def test_long_deck_starts_from_the_operating_point(v, nets):
    """The long run is the bench's deck (its .op start and .ic kick) with windows: no node forced anywhere."""
    net, sp, name = nets["plain"]
    deck = settle.tran_deck(v, "tt_27_1v80", net, sp, name, (4, 0, 31), 21e-9, settle.windows(20e-9, 10e-9))
    ics = [ln for ln in deck.splitlines() if ln.startswith(".ic ")]
    assert ics == [f".ic v(outp)={1.8 + 0.1} v(outn)={1.8 - 0.1}"]
    assert "ikick" not in deck and "uic" not in deck
    assert "klu" in deck and ".tran 2e-12" in deck and "RESULT f_w1_mhz" in deck and "RESULT xoff_w1" in deck


def test_code_step_deck_switches_one_coarse_unit(v, nets):
    net, sp, name = nets["plain"]
    deck = code_step.step_deck(v, "tt_27_1v80", net, sp, name, (4, 0, 31), (3, 0, 31))
    pwl = [ln for ln in deck.splitlines() if "pwl(" in ln]
    assert sorted(ln.split()[0] for ln in pwl) == sorted(f"vcb{b}" for b in range(12, 16))
    assert all(f"{code_step.T_SW:.6g} 1.8 " in ln and ln.rstrip().endswith(" 0.0)") for ln in pwl)
    assert "RESULT xsw_w0" in deck and "RESULT xstay_w0" in deck
    g = code_step.groups(net, name, code_bits(v, 4, 0, 31), code_bits(v, 3, 0, 31))
    assert len(g["sw"]) == 2 * 4 and len(g["stay"]) == 2 * (len(settle.bank_cells(net, name)) - 4 * 4)


def test_trapezoid_correction():
    # at 2 ps and 2.4 GHz trapezoid reads low by (pi f h)^2 / 3 ~ 75 ppm; tan(pi f h) / (pi h) undoes it
    f, h = 2.4e9, 2e-12
    assert (settle.corrected(f, h) / f - 1) * 1e6 == pytest.approx((math.pi * f * h) ** 2 / 3 * 1e6, rel=0.01)


def test_precise_print_roundtrip():
    vals = {"f_w0_mhz": 2653.0, "f_w0_hz": 806025.5}
    assert settle.precise(vals, "f_w0") == 2653806025.5
    assert settle.precise({}, "f_w0") is None


def test_windows_back_to_back():
    w = settle.windows(200e-9, 10e-9)
    assert len(w) == 20 and w[0] == (0.0, 10e-9)
    assert all(a[1] == pytest.approx(b[0]) for a, b in zip(w, w[1:]))
    assert settle.crossings_in((0.0, 5e-9), 2.0e9) == 19


@pytest.mark.parametrize("off_ppm,settled_at", [
    pytest.param(10.001, 4e-9, id="past", marks=gate("settle: 10 ppm band after a code change", "past")),
    pytest.param(9.999, 2e-9, id="inside", marks=gate("settle: 10 ppm band after a code change", "inside"))])
def test_band_edge(off_ppm, settled_at):
    """A sample 10 ppm + 0.001 off after the frequency first came within the band extends the settling time to
    the next sample; 10 ppm - 0.001 does not."""
    f0 = 2.4e9
    t = [1e-9, 2e-9, 3e-9, 4e-9]
    f = [f0 * (1 + 50e-6), f0, f0 * (1 + off_ppm * 1e-6), f0]
    assert code_step.settle_time(t, f, f0, 0.0) == settled_at


def test_band_never_entered_has_no_settling_time():
    f0 = 2.4e9
    assert code_step.settle_time([1e-9, 2e-9, 3e-9], [f0 * (1 + 50e-6), f0, f0 * (1 - 10.001e-6)], f0, 0.0) is None
