"""The short form of the check: every spec row at tt and two extreme corners, healthy design passes;
a missing measurement is a FAIL, never a pass. The short check runs once (module fixture); its decks are then
read back and held against spec/dco.yaml corner by corner (issue 14 item 3). Its matching rows are held at the
worse of the nominal bench and its own short Monte Carlo (check.SHORT_MC), which measured the netlists the benches
ran (sha256 in its mc.json)."""
import contextlib
import io
import json
import re

import pytest

from digitunebank.analysis.run import fmt_limit
from digitunebank.check import DECKS, ROW_BENCH, corner_plan, judge, row_folders, run_check
from digitunebank.deckread import hold_decks, logged, read_deck
from digitunebank.spec import load_spec
from digitunebank.unmet import hold
from digitunebank.variant import build_dir

ROW = re.compile(r"^(\S+)\s+(\S+)\s+.*\s(PASS|FAIL)\s")


@pytest.fixture(scope="module")
def short(v):
    """run_check(v, short=True) once: {rc, out (what it printed), raw (its measured.json raw)}."""
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = run_check(v, short=True)
    got = json.loads((build_dir(v) / "check" / "measured.json").read_text())
    return {"rc": rc, "out": buf.getvalue(), "raw": got["raw"], "meas": got["meas"]}


def test_check_short_passes(short, closing, short_title):
    """Every row the short check reports passes, or is listed in spec/unmet.yaml as pre_short_<row>_<corner> (a
    miss not listed fails, and so does a listed one that passes now); the exit code says whether all passed."""
    out = short["out"]
    print(out)
    rows = closing(short_title("pre-layout", short["raw"]["plan"]), out)
    assert len(rows) >= 9
    verdict = {ROW.match(ln).group(1, 2): (ROW.match(ln).group(3) == "PASS", ln) for ln in rows}
    assert len(verdict) == len(rows)
    for (row, c), (ok, ln) in verdict.items():
        hold(f"pre_short_{row}_{c}", ok, " ".join(ln.split()))
    assert (short["rc"] == 0) == all(ok for ok, _ in verdict.values()), out
    for row in ("centre_frequency", "tuning_range", "coarse_step_dnl", "core_current", "startup_margin",
                "tail_dac_dnl", "tail_dac_inl", "coarse_monotonic", "band_covers_centre"):
        assert f"\n{row}" in out
    assert "tile area <= 0.5 mm2" in out and "tile_area" in out   # the stated figure beside the limit


def test_reported_rows_are_the_short_plan_with_the_spec_limits(short):
    """The table holds each row at exactly the corners the short plan measures, against the spec's limit."""
    spec = load_spec()["rows"]
    lines = [ln for ln in short["out"].splitlines() if ROW.match(ln)]
    got = {ROW.match(ln).group(1, 2) for ln in lines}
    assert len(got) == len(lines)
    assert got == {(r, c) for r, cs in corner_plan(short=True).items() for c in cs}
    for ln in lines:
        row = ROW.match(ln).group(1)
        assert f" {fmt_limit(spec[row]['limit'], spec[row]['unit'])} " in ln, ln
    assert short["raw"]["plan"] == corner_plan(short=True)


def test_decks_read_back_match_the_spec_corners(short, v):
    """Every figure's decks ran its corner's model section, .temp and supply, the kit's library under $PDK_ROOT,
    and the schematic; every reported corner has its decks, and none of another corner stands in."""
    decks = short["raw"]["decks"]
    assert set(decks) == set(corner_plan(short=True))
    assert decks["tile_area"] == {"layout": []}     # the bounding box of the layout: no deck, said so here
    problems = hold_decks(build_dir(v), decks, load_spec(), row_folders(ROW_BENCH, DECKS))
    assert problems == [], "\n".join(problems)
    n = sum(len(ds) for per in decks.values() for ds in per.values())
    assert n >= 40, n


def test_matching_rows_held_at_the_short_mc(short, v):
    """The short check's own Monte Carlo (3 draws, seed 1) ran at every corner the short plan holds each matching row
    at, on the netlists the benches ran; each row's figure is the worse of the nominal bench's and the MC worst, and
    `from_mc` lists exactly the figures the MC set (their decks are the MC's, not DECKS')."""
    from digitunebank.check import MATCHING, SHORT_MC
    from digitunebank.mc import MC_FIGURE, load_mc, netlist_files, netlist_mismatch
    raw, meas = short["raw"], short["meas"]
    mc_file = build_dir(v) / "check" / "mc" / "mc.json"
    assert raw["mc"]["file"] == str(mc_file) and raw["why"] == {}
    assert (raw["mc"]["runs"], raw["mc"]["seed"]) == (SHORT_MC["runs"], SHORT_MC["seed"])
    res = load_mc(mc_file)
    held = []
    for row, folder in MATCHING.items():
        assert netlist_mismatch(res, MC_FIGURE[row], netlist_files(v, MC_FIGURE[row], build_dir(v) / "check" /
                                                                    folder)) is None
        for c in raw["plan"][row]:
            nominal = (max(raw[f"dnl_{c}_mix"]["dnl"], key=abs) if row == "coarse_step_dnl" else
                       max(raw[f"tail_{c}"]["dnl" if row == "tail_dac_dnl" else "inl"], key=abs))
            worst = raw["mc"]["worst"][row][c]
            assert worst > 0 and meas[row][c] == (worst if worst > abs(nominal) else nominal), (row, c)
            held += [[row, c]] if worst > abs(nominal) else []
    assert sorted(raw.get("from_mc", [])) == sorted(held)


def _code(deck) -> tuple:
    """(coarse, medium, tail) from a frequency deck's title line."""
    return tuple(int(t) for t in re.search(r"coarse (\d+) medium (\d+) tail (\d+)",
                                           deck.read_text().splitlines()[0]).groups())


def test_each_figure_is_its_own_corners_deck_output(short, v):
    """The band figures read two codes per corner, the step DNL one per coarse code, the tail DAC one sweep: each
    value the check used is the one its own corner's deck printed (no other corner's run stands in)."""
    raw, root = short["raw"], build_dir(v)
    for c, ds in raw["decks"]["tuning_range"].items():
        got = {_code(root / d): logged(root / d)["f"] for d, _ in ds}
        assert len(ds) == 2 and got == {(x["coarse"], x["medium"], x["tail"]): x["f"] for x in raw[f"band_{c}"]}, c
    for c, ds in raw["decks"]["coarse_step_dnl"].items():
        got = {_code(root / d)[0]: logged(root / d)["f"] for d, _ in ds}
        assert got == dict(zip(raw[f"dnl_{c}_mix"]["codes"], raw[f"dnl_{c}_mix"]["f"])), c
        assert all(read_deck(root / d).dut == ["dtb_dco_err_mix"] for d, _ in ds)   # bit mixing on
    for c, ds in raw["decks"]["tail_dac_dnl"].items():
        (d, _), = ds
        out = logged(root / d)
        assert [out[f"i_{k}"] for k in range(32)] == raw[f"tail_{c}"]["currents"], c
    # start-up margin (hand analysis): gm from this corner's pair .op at the tail current of this corner's DAC run
    ana = json.loads((root / "analysis.json").read_text())["startup"]
    for c, ds in raw["decks"]["startup_margin"].items():
        (p, _), = [x for x in ds if "/pair/" in x[0]]
        (t, _), = [x for x in ds if "/tail_dac/" in x[0]]
        assert ana[c]["gm"] == logged(root / p)["gm"], c
        assert ana[c]["itail"] == logged(root / t)[f"i_{v['tail_dac']['nominal_code']}"], c
        assert short["meas"]["startup_margin"][c] == ana[c]["margin"] == pytest.approx(ana[c]["gm"] * ana[c]["rp"] / 2)
    pair = [d for c, ds in raw["decks"]["startup_margin"].items() for d, _ in ds if "/pair/" in d]
    assert len(pair) == len(corner_plan(True)["startup_margin"])      # the hand analysis' pair .op, one a corner


def test_short_form_runs_every_coarse_code_and_the_startup_transient(short, v):
    """The step DNL of the short form at each of its corners is taken over its codes (check.dnl_codes: every coarse
    code, so a unit a quarter short reads past the limit wherever it sits: tests/test_dnl_forms.py), the short MC at
    the same codes; the start-up transient ran at both ss corners of startup_margin and its decks are among the
    row's, and the margin stands only where it oscillated."""
    from digitunebank.check import STARTUP_TRAN, dnl_codes
    raw = short["raw"]
    for c in corner_plan(short=True)["coarse_step_dnl"]:
        assert raw[f"dnl_{c}_mix"]["codes"] == dnl_codes(v, short=True), c
    assert json.loads((build_dir(v) / "check" / "mc" / "mc.json").read_text())["coarse_codes"] == dnl_codes(v, True)
    for c in STARTUP_TRAN:
        st = raw[f"startup_{c}"]
        assert st["oscillates"] and st["corner"] == c, (c, st)
        assert any("/startup/" in d for d, _ in raw["decks"]["startup_margin"][c]), c


def test_core_current_held_at_the_worst_r_corner(short, v):
    """The short check measures the core current at the kit's R corner of the most tail current (low R, 1.98 V,
    125 C: check.R_WORST_CURRENT) and holds it at the spec's limit; the figure is the larger of the two band
    codes' currents its own decks printed, and those decks ran the kit's `lh` section."""
    from digitunebank.check import R_WORST_CURRENT
    c = R_WORST_CURRENT
    raw, root = short["raw"], build_dir(v)
    assert c in raw["plan"]["core_current"]
    x = short["meas"]["core_current"][c]
    lim = load_spec()["rows"]["core_current"]["limit"]
    assert judge(lim, x)[0], (c, x, lim)
    ds = raw["decks"]["core_current"][c]
    assert len(ds) == 2
    assert x == pytest.approx(max(logged(root / d)["idd"] for d, _ in ds) * 1e3, rel=1e-12)
    assert all(read_deck(root / d).libs[0][1] == "lh" for d, _ in ds)
    assert re.search(rf"^core_current\s+{c}\s.*\sPASS\s", short["out"], re.M), short["out"]


def test_missing_measurement_is_a_fail():
    assert judge({"min": 2.5}, None) == (False, None)
    assert judge({"max_abs": 0.15}, -0.226)[0] is False
    assert judge({"contains": 2.4}, (2.2, 2.6))[0] is True


def test_figure_decks_are_the_last_frequency_runs():
    """The decks read back for a figure: the plain decks and, of a settled code, its last frequency run; never the
    settled start's swing runs or balance decks, nor a frequency run that ran again (run0 when run1 exists)."""
    from digitunebank.check import figure_deck
    c = "tt_27_1v80"
    names = {f"freq_{c}_c0_m0_t31_run0.sp", f"freq_{c}_c0_m0_t31_run1.sp", f"freq_{c}_c0_m0_t31_swing0.sp",
             f"freq_{c}_c0_m0_t31_swing1.sp", f"balance_freq_{c}_swing0_0.sp", f"balance_freq_{c}_check0_0_1_wide.sp",
             f"freq_{c}_c8_m4_t31.sp", f"freq_{c}_c4_m0_t31_run0.sp", f"freq_{c}_c4_m0_t0_op.sp"}
    assert {n for n in names if figure_deck(n, names)} == {f"freq_{c}_c0_m0_t31_run1.sp", f"freq_{c}_c8_m4_t31.sp",
                                                            f"freq_{c}_c4_m0_t31_run0.sp", f"freq_{c}_c4_m0_t0_op.sp"}


def test_rows_choice_refuses_unknown_or_empty_rows(v, capsys):
    """`check --rows`: a row the spec does not have, or none at all, is refused before any bench runs (exit 2);
    a known subset comes back in the spec's order."""
    from digitunebank.check import select_rows
    assert select_rows(["tail_dac_dnl", "coarse_step_dnl"]) == ["coarse_step_dnl", "tail_dac_dnl"]
    assert select_rows(None) == list(load_spec()["rows"])
    for bad in (["no_such_row"], ["tail_dac_dnl", "tail_dnl"], []):
        with pytest.raises(ValueError):
            select_rows(bad)
        assert run_check(v, short=True, rows=bad) == 2
        assert "unknown spec row" in capsys.readouterr().out
    assert run_check(v, short=True, post=True, rows=["tail_dac_dnl"]) == 2
    assert "pre-layout" in capsys.readouterr().out
