"""The settled frequency (benches/settle.py) against a long run, and the code-change bench (benches/code_step.py).

Reference: tests/cases/settle_reference.yaml, made by `python -m digitunebank.benches.settle dco2g4 --part long`
(docs/settling.md): per code, the mean frequency of a 300 ns .tran started at the settled levels (reltol 1e-4,
2 ps, corrected; windows from 30 ns), and today's bench (benches/freq.py) for the same code.
Cost: the method at two codes (tt coarse 0, ss 125 C coarse 4), each 2-3 short .tran runs (6 and 29 ns at 2 ps)
and as many one-cell DC balances: ~50-80 s CPU per code, the two in parallel. Everything else is pure Python.

Gates (tests/cases/gates.yaml):
- "settle: frequency vs long run": |f / f_ref - 1| <= 20 ppm (inclusive). Resolution 1 Hz (the decks print the
  frequency as MHz + Hz, method.echo_precise): 20 ppm + 1 Hz fails, 20 ppm - 1 Hz passes, on both sides; today's
  unsettled window fails at every reference code.
- "settle: 10 ppm band after a code change": code_step.settle_time counts a sample more than 10 ppm off as
  outside (10 ppm exactly is inside). Resolution 0.001 ppm.
"""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from digitunebank.benches import code_step, settle
from digitunebank.benches.freq import code_bits
from digitunebank.netlists import write_dco

gate = pytest.mark.gate
# read through settle.load_reference: a missing, truncated or non-numeric reference fails naming the file
REF = settle.load_reference(Path(__file__).parent / "cases" / "settle_reference.yaml")
TEST_CODES = [("tt_27_1v80", 0), ("ss_125_1v62", 4)]
HZ = 1.0


def ref_of(corner, coarse):
    return settle.reference_for(REF, corner, coarse)


@pytest.fixture(scope="module")
def nets(v, tmp_path_factory):
    d = tmp_path_factory.mktemp("settle")
    return {"plain": write_dco(v, d / "plain"), "dnl": write_dco(v, d / "dnl", True, True), "dir": d}


@pytest.fixture(scope="module")
def settled(v, nets):
    net, sp, name = nets["plain"]
    tail = v["tail_dac"]["nominal_code"]
    with ThreadPoolExecutor(2) as ex:
        futs = {(c, k): ex.submit(settle.settled_frequency, v, c, net, sp, name, (k, 0, tail), net.parent)
                for c, k in TEST_CODES}
        return {key: f.result() for key, f in futs.items()}


def test_reference_is_this_design(v):
    """The fixture names this variant and the codes tested, and its long runs were flat: every 10 ns window within
    6 ppm of their mean (single 10 ns windows at 2 ps scatter +-3-5 ppm, docs/settling.md)."""
    assert REF["variant"] == v["name"]
    for c, k in TEST_CODES:
        r = ref_of(c, k)
        assert r["code"] == [k, 0, v["tail_dac"]["nominal_code"]]
        assert max(abs(x) for x in r["ref_spread_ppm"]) <= 6.0


@pytest.mark.parametrize("corner,coarse", TEST_CODES)
@gate("settle: frequency vs long run", "inside")
def test_settled_method_equals_long_run(settled, corner, coarse):
    m, r = settled[(corner, coarse)], ref_of(corner, coarse)
    err = (m["f"] / r["f_ref"] - 1) * 1e6
    print(f"\n{corner} coarse {coarse}: method {m['f'] / 1e9:.7f} GHz vs long run {r['f_ref'] / 1e9:.7f}: "
          f"{err:+.1f} ppm ({m['runs']} runs, {m['cpu']:.0f} s CPU); today's bench {r['today_ppm']:+.0f} ppm")
    assert m["converged"]
    assert settle.agrees(m["f"], r["f_ref"])


@pytest.mark.parametrize("corner,coarse", TEST_CODES)
@gate("settle: frequency vs long run", "past")
def test_todays_unsettled_window_fails(corner, coarse):
    r = ref_of(corner, coarse)
    assert not settle.agrees(r["today_f"], r["f_ref"])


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


# ---- the netlist walk, the deck writers and the arithmetic (no simulation) ------------------------------------

def test_floating_nodes_split_by_code(v, nets):
    for key in ("plain", "dnl"):
        net, _, name = nets[key]
        cells = settle.bank_cells(net, name)
        assert len(cells) == 4 * v["tuning_dac"]["coarse_units"] + v["tuning_dac"]["medium_cells"]
        for k in (0, 4, 8):
            n = settle.floating_nodes(net, name, code_bits(v, k, 0, 31))
            assert len(n["off_x"]) == len(n["off_y"]) == len(cells) - 4 * k
            assert len(n["on"]) == 2 * 4 * k
            assert all(x.endswith(".x") for x in n["off_x"]) and all(y.endswith(".y") for y in n["off_y"])


def test_settled_deck_starts_nodes_and_kicks_by_current(v, nets):
    net, sp, name = nets["plain"]
    nodes = settle.floating_nodes(net, name, code_bits(v, 4, 0, 31))
    deck = settle.tran_deck(v, "tt_27_1v80", net, sp, name, (4, 0, 31), 29e-9, [(18e-9, 28e-9)],
                            ic=settle.node_ic(nodes, 1.77, 1.76))
    assert ".ic v(outp)" not in deck and "ikick outn outp pulse" in deck
    ic = next(ln for ln in deck.splitlines() if ln.startswith(".ic "))
    assert ic.count("=1.770000") == ic.count("=1.760000") == len(nodes["off_x"])
    assert "klu" in deck and ".tran 2e-12" in deck and "RESULT f_w0_mhz" in deck


def test_code_step_deck_switches_one_coarse_unit(v, nets):
    net, sp, name = nets["plain"]
    deck = code_step.step_deck(v, "tt_27_1v80", net, sp, name, (4, 0, 31), (3, 0, 31), (1.77, 1.76))
    pwl = [ln for ln in deck.splitlines() if "pwl(" in ln]
    assert sorted(ln.split()[0] for ln in pwl) == sorted(f"vcb{b}" for b in range(12, 16))
    assert all(f"{code_step.T_SW:.6g} 1.8 " in ln and ln.rstrip().endswith(" 0.0)") for ln in pwl)
    assert "reltol=1e-4" in deck and "RESULT xswx_w0" in deck and "RESULT xstayy_w0" in deck


def test_trapezoid_correction():
    # at 2 ps and 2.4 GHz trapezoid reads low by (pi f h)^2 / 3 ~ 75 ppm; tan(pi f h) / (pi h) undoes it
    f, h = 2.4e9, 2e-12
    assert (settle.corrected(f, h) / f - 1) * 1e6 == pytest.approx((math.pi * f * h) ** 2 / 3 * 1e6, rel=0.01)


def test_precise_print_roundtrip():
    vals = {"f_w0_mhz": 2653.0, "f_w0_hz": 806025.5}
    assert settle.precise(vals, "f_w0") == 2653806025.5
    assert settle.precise({}, "f_w0") is None


def test_zero_of_averaged_current():
    xs = np.arange(1.0, 2.4, 0.002)
    cur = 1e-9 * np.exp(-(xs - 1.5) / 0.035) - 3e-12     # pump falls e-fold per 35 mV, a constant leak
    x0 = 1.5 + 0.035 * math.log(1e-9 / 3e-12)
    assert settle.zero_of(xs, cur) == pytest.approx(x0, abs=0.002)
    with pytest.raises(settle.SimError):
        settle.zero_of(xs, np.abs(cur))


def test_log_creep_fit():
    t = np.arange(20e-9, 300e-9, 10e-9) + 5e-9
    rows = [{"t0": a - 5e-9, "t1": a + 5e-9, "xoff": 1.5 + 0.034 * math.log(a / 20e-9)} for a in t]
    fit = settle.log_fit(rows)
    assert fit["mv_per_doubling"] == pytest.approx(34 * math.log(2), rel=1e-6)
    assert fit["rms_log_mv"] < 1e-6 < fit["rms_exp_mv"]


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


def test_check_reads_the_settled_frequency(v, nets):
    """What the checks report (benches/freq.run_codes with the sign-off method's default start, the operating point)
    against the settled long run at the band top (tt, coarse 0, where the OFF cells' floating nodes weigh most).
    Held by spec/unmet.yaml until the default start is the settled one: measured in every run, not assumed."""
    from digitunebank.benches.freq import run_codes
    from digitunebank.unmet import hold
    r = ref_of("tt_27_1v80", 0)
    row, = run_codes(v, "tt_27_1v80", [tuple(r["code"])], nets["dir"] / "check_method", log=lambda *a: None)
    err = (row["f_1hz"] / r["f_ref"] - 1) * 1e6
    print(f"\ncheck's frequency at tt coarse 0: {row['f_1hz'] / 1e9:.6f} GHz, {err:+.0f} ppm vs the settled long run")
    hold("check_frequency_settled_tt_c0", settle.agrees(row["f_1hz"], r["f_ref"]),
         f"{err:+.0f} ppm vs the settled 300 ns run (limit {settle.AGREE_PPM:g} ppm)")


@gate("settle: frequency vs long run", "inside")
def test_settled_start_of_the_bench_equals_the_long_run(v, nets):
    """The check's bench with the settled start (benches/freq.run_codes(settled=True): swing runs, balances, the
    sign-off deck from the levels) at the band top (tt, coarse 0) against the settled long run."""
    from digitunebank.benches.freq import run_codes
    r = ref_of("tt_27_1v80", 0)
    row, = run_codes(v, "tt_27_1v80", [tuple(r["code"])], nets["dir"] / "check_settled", log=lambda *a: None,
                     settled=True)
    err = (row["f_1hz"] / r["f_ref"] - 1) * 1e6
    print(f"\nsettled start at tt coarse 0: {row['f_1hz'] / 1e9:.7f} GHz, {err:+.1f} ppm vs the settled long run "
          f"({row['settle']['swing_runs']} swing + {row['settle']['runs']} frequency runs, {row['cpu']:.0f} s CPU)")
    assert row["settle"] and row["settle"]["n_off"] == 2 * len(settle.bank_cells(nets["plain"][0], nets["plain"][2]))
    assert settle.agrees(row["f_1hz"], r["f_ref"])


# ---- the settled start inside extracted blocks (pex.py): cells found by connectivity -------------------------

BANK = Path(__file__).parent / "cases" / "extracted_bank.spice"


@pytest.mark.parametrize("cb0,cb1", [(0, 1), (1, 0), (0, 0)])
def test_extracted_cells_found_by_connectivity(cb0, cb1):
    """tests/cases/extracted_bank.spice: the x net is the one whose MIM reaches outp (the block's ports are listed
    n before p, and the wrapper maps them by name), every sub-node of a net split by a parasitic R is started, the
    bit is the switch's gate port mapped to the top's pin; the decoupling MIM and the bias nfets are no cells."""
    bits = {"cb0": cb0, "cb1": cb1}
    n = settle.floating_nodes(BANK, "dtb_dco", bits)
    cells = {"cb0": (["xdco.xrc.a_10_10#"], ["xdco.xrc.a_20_10#"]),
             "cb1": (["xdco.xrc.a_30_10#", "xdco.xrc.a_30_10#.n1"], ["xdco.xrc.a_40_10#"])}
    off = [b for b in ("cb0", "cb1") if not bits[b]]
    assert n["off_x"] == [x for b in off for x in cells[b][0]]
    assert n["off_y"] == [y for b in off for y in cells[b][1]]
    assert sorted(n["on"]) == sorted(z for b in cells if bits[b] for z in cells[b][0] + cells[b][1])
    assert n["n_off"] == 2 * len(off)
    probe = settle.probe_cell(BANK, "dtb_dco", bits)
    assert probe == ("dtb_medium", cells[off[0]][0][0], cells[off[0]][1][0])


def test_extracted_cells_none_off():
    assert settle.probe_cell(BANK, "dtb_dco", {"cb0": 1, "cb1": 1}) is None


@pytest.mark.parametrize("delta,ok", [
    pytest.param(+1e-9, False, id="past", marks=gate("settle: node levels converged", "past")),
    pytest.param(-1e-9, True, id="inside", marks=gate("settle: node levels converged", "inside"))])
def test_convergence_edge(delta, ok):
    """A frequency run is accepted when n_off x S_NODE x (distance of its node means from their level) <= PPM_RUN:
    at 72 OFF nodes the distance that gives exactly PPM_RUN, plus or minus 1 nV."""
    n_off = 72
    at = settle.PPM_RUN / (n_off * settle.S_NODE) * 1e-3
    assert settle.level_error_ppm(n_off, at) == pytest.approx(settle.PPM_RUN, rel=1e-12)
    assert settle.converged(n_off, at + delta) is ok


def test_stated_method_limits():
    assert (settle.PPM_RUN, settle.S_NODE, settle.K_SWING, settle.MAX_RUNS) == (5.0, 0.1, 0.04, 3)
    assert settle.DNL_START_TOL == 0.002


# ---- the step-DNL sweeps start from the operating point (check.DNL_SETTLED): held against the settled start ----

@pytest.fixture(scope="module")
def dnl_both(v, nets):
    """The short check's step-DNL codes (check.dnl_codes: every coarse code; tt, bit mixing, error model) both ways."""
    from digitunebank.benches.freq import run_codes
    from digitunebank.check import TAIL_MAX, dnl_codes
    codes = [(k, 0, TAIL_MAX) for k in dnl_codes(v, short=True)]
    with ThreadPoolExecutor(2) as ex:
        fs = {st: ex.submit(run_codes, v, "tt_27_1v80", codes, nets["dir"] / f"dnl_{st}", error_model=True, mixing=True,
                            log=lambda *a: None, settled=st) for st in (True, False)}
        rows = {st: f.result() for st, f in fs.items()}
    return {st: settle.step_dnl_of(rows[st]) for st in rows}


@gate("settle: step DNL start", "inside")
def test_dnl_from_the_operating_point_is_the_settled_dnl(dnl_both):
    from digitunebank.check import DNL_SETTLED
    d_s, d_o = dnl_both[True], dnl_both[False]
    print("\nstep DNL at tt (short check codes): settled " + " ".join(f"{x:+.5f}" for x in d_s) + ", from the .op "
          + " ".join(f"{x:+.5f}" for x in d_o) + f", largest difference {max(abs(a - b) for a, b in zip(d_s, d_o)):.5f}"
          " LSB")
    assert DNL_SETTLED is False
    assert settle.dnl_start_agrees(d_s, d_o)


@pytest.mark.parametrize("delta,ok", [
    pytest.param(+1e-6, False, id="past", marks=gate("settle: step DNL start", "past")),
    pytest.param(-1e-6, True, id="inside", marks=gate("settle: step DNL start", "inside"))])
@pytest.mark.parametrize("sign", [+1, -1])
def test_dnl_start_edge(delta, ok, sign):
    """One step moved by DNL_START_TOL +- 1e-6 LSB (the DNL from 1 Hz figures resolves ~1e-7 LSB), either way."""
    base = [0.01, -0.02, 0.015, 0.0, -0.005]
    moved = list(base)
    moved[2] += sign * (settle.DNL_START_TOL + delta)
    assert settle.dnl_start_agrees(base, moved) is ok
