"""The step-DNL judgement of every form of the check (full and short, pre- and post-layout: check.DNL_FORMS, each
form's coarse codes from check.dnl_codes) against a bank with one coarse unit a quarter short (the specified fault,
"a coarse unit short of one medium cell"; spec row coarse_step_dnl, DNL(k) = d(k)/mean(d) - 1, limit +-0.15 LSB).

The shared case c-dnl-twostep (../shared/cases/ beside the checkout) holds the coarse-code frequencies of such a bank,
unit 4 short, planted in the capacitance domain. Each form's codes are taken from it and run through the product's
own step_dnl, step_dnl_figure and judge against spec/dco.yaml's limit: a form that passes the bank fails here. Over
n steps the short unit reads 0.75/((n - 0.25)/n) - 1 LSB (-0.1429 over two steps, inside the limit), and a step
a form leaves out is a unit it cannot see, so banks of the same kind (made here the way the case was made, and
shown to give the case's frequencies for unit 4) put the short unit at every coarse unit, the first and the last
among them. A missing case folder or file fails. Pure arithmetic, no simulation."""
from pathlib import Path

import numpy as np
import pytest
import yaml

from digitunebank.check import DNL_FORMS, dnl_codes, judge, step_dnl, step_dnl_figure
from digitunebank.spec import load_spec
from digitunebank.variant import ROOT, load_variant

CASE = ROOT.parent / "shared" / "cases" / "c-dnl-twostep"
LIMIT = load_spec()["rows"]["coarse_step_dnl"]["limit"]
NC = load_variant("dco2g4")["tuning_dac"]["coarse_units"]    # the variant of the tests (conftest's v)
SHORT = 0.75          # the short unit's step over the others': a coarse unit of four medium cells less one


@pytest.fixture(scope="module")
def case():
    """The shared case's bank: {codes, f_hz, expected}; a folder, README or file that is not there fails."""
    assert (CASE / "README.md").is_file(), f"shared case folder {CASE} or its README.md is not there"
    doc = yaml.safe_load((CASE / "bank_quarter_short.yaml").read_text())
    assert doc["expected"] == "fail", doc["expected"]
    codes, f = list(doc["codes"]), [float(x) for x in doc["f_hz"]]
    assert len(codes) == len(f) >= 3 and codes == sorted(set(codes)), codes
    assert all(np.isfinite(f)) and all(x > 0 for x in f), f
    return {"codes": codes, "f_hz": f}


def bank(n_units: int, short_unit: int | None, y0: float, dy: float, short: float = SHORT) -> list:
    """Coarse-code frequencies (codes 0..n_units) of a bank with equal steps dy in y = 1/f^2 (proportional to the
    tank C), but the step that turns unit `short_unit` on is `short` of the others (None: no unit short)."""
    y = [y0]
    for k in range(n_units):
        y.append(y[-1] + dy * (short if k == short_unit else 1.0))
    return [float(1.0 / np.sqrt(x)) for x in y]


def form_figure(v: dict, form: str, codes: list, f_hz: list) -> tuple:
    """(codes the form runs, its coarse_step_dnl figure, pass) from the bank's frequencies at the form's codes."""
    short, post = DNL_FORMS[form]
    want = dnl_codes(v, short, post)
    missing = [k for k in want if k not in codes]
    assert not missing, f"{form}: codes {missing} of the form are not in the bank {codes}"
    f = [f_hz[codes.index(k)] for k in want]
    x = step_dnl_figure(f)
    return want, x, judge(LIMIT, x)[0]


def expected_figure(want: list, short_unit: int) -> float | None:
    """0.75/((n - 0.25)/n) - 1 over the n steps the form judges, when the short unit's step is among them."""
    n = len(want) - 1
    seen = short_unit in want and short_unit + 1 in want and want.index(short_unit + 1) == want.index(short_unit) + 1
    return SHORT / ((n - (1 - SHORT)) / n) - 1 if seen else None


def test_every_form_is_listed_and_runs_codes_of_the_bank(v):
    """The four forms the checks run (check.measure, postlayout.measure_post take their codes from dnl_codes)."""
    assert set(DNL_FORMS) == {"full", "short", "post-layout full", "post-layout short"}
    nc = v["tuning_dac"]["coarse_units"]
    for form, (short, post) in DNL_FORMS.items():
        codes = dnl_codes(v, short, post)
        assert codes == sorted(set(codes)) and set(codes) <= set(range(nc + 1)) and len(codes) >= 3, (form, codes)


@pytest.mark.parametrize("form", list(DNL_FORMS))
def test_the_shared_bank_fails_every_form(v, case, form):
    """c-dnl-twostep: every form fails the bank whose unit 4 is a quarter short, by the arithmetic of its steps."""
    want, x, ok = form_figure(v, form, case["codes"], case["f_hz"])
    print(f"{form}: codes {want[0]}..{want[-1]} ({len(want)}), step DNL figure {x:+.4f} LSB, limit "
          f"+-{LIMIT['max_abs']}")
    assert not ok, f"{form} (codes {want}) passes the bank with unit 4 a quarter short: {x:+.4f} LSB"
    exp = expected_figure(want, 4)
    assert exp is not None and x == pytest.approx(exp, abs=1e-6), (form, x, exp)


def test_the_made_banks_are_the_shared_case_kind(case):
    """bank() with the case's own first code and first step gives the case's frequencies for unit 4 (to 1e-12)."""
    f = case["f_hz"]
    y0, dy = 1 / f[0] ** 2, 1 / f[1] ** 2 - 1 / f[0] ** 2
    made = bank(len(f) - 1, 4, y0, dy)
    assert made == pytest.approx(f, rel=1e-12)
    assert bank(len(f) - 1, 3, y0, dy) != pytest.approx(f, rel=1e-9)    # the unit's place shows


@pytest.mark.parametrize("form", list(DNL_FORMS))
@pytest.mark.parametrize("unit", [pytest.param(u, id=f"unit{u}" + ("-first" if u == 0 else "-last" if u == NC - 1 else ""))
                                  for u in range(NC)])
def test_a_short_unit_anywhere_fails_every_form(v, case, form, unit):
    """The short unit at each coarse unit of the variant, the first (0) and the last (N-1) among them: every form
    fails; its figure is 0.75/((n - 0.25)/n) - 1 over its n steps."""
    nc = v["tuning_dac"]["coarse_units"]
    assert nc == NC, (nc, NC)
    f = case["f_hz"]
    y0, dy = 1 / f[0] ** 2, 1 / f[1] ** 2 - 1 / f[0] ** 2
    codes = list(range(nc + 1))
    want, x, ok = form_figure(v, form, codes, bank(nc, unit, y0, dy))
    assert not ok, f"{form} (codes {want}) passes a bank with unit {unit} a quarter short: {x:+.4f} LSB"
    exp = expected_figure(want, unit)
    assert exp is not None and x == pytest.approx(exp, abs=1e-6), (form, unit, x, exp)


@pytest.mark.parametrize("form", list(DNL_FORMS))
def test_a_sound_bank_passes_every_form(v, case, form):
    """The same bank with no unit short reads 0 LSB in every form (so the failures above are the short unit's)."""
    nc = v["tuning_dac"]["coarse_units"]
    f = case["f_hz"]
    y0, dy = 1 / f[0] ** 2, 1 / f[1] ** 2 - 1 / f[0] ** 2
    want, x, ok = form_figure(v, form, list(range(nc + 1)), bank(nc, None, y0, dy))
    assert ok and abs(x) < 1e-9, (form, x)


@pytest.mark.parametrize("first", ["short", "long"])
def test_figure_is_the_step_of_greatest_magnitude_in_either_order(first):
    """step_dnl_figure on unequal steps, a short one (-) and a long one (+) of unequal size, in both orders: the
    figure is the one of greatest magnitude with its sign, never the least, nor the other sign's."""
    y0, dy = 1 / 2.6e9 ** 2, 7.0e-22
    steps = [1.0] * 8
    a, b = (1, 6) if first == "short" else (6, 1)
    steps[a], steps[b] = 0.70, 1.10          # the short step moves DNL more than the long one
    y = np.concatenate([[y0], y0 + dy * np.cumsum(steps)])
    f = list(1 / np.sqrt(y))
    d = step_dnl(f)
    x = step_dnl_figure(f)
    assert x == min(d) and x < 0 and abs(x) > max(d) > 0, (x, d)
    steps[a], steps[b] = 1.30, 0.90          # now the long step is the greater
    y = np.concatenate([[y0], y0 + dy * np.cumsum(steps)])
    f = list(1 / np.sqrt(y))
    d = step_dnl(f)
    x = step_dnl_figure(f)
    assert x == max(d) and x > 0 and x > abs(min(d)) > 0, (x, d)
