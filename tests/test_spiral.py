"""The own spiral model against references nobody here wrote.

1. The kit's inductor models (sky130_fd_pr__ind_*), simulated by ngspice at 2.4 GHz, on the
   geometry measured from the kit's own coil layouts (tests/cases/kit_coils.yaml).
   Tolerances: L (= Im Z / w at 2.4 GHz) within 10 %, Q (= Im Z / Re Z) within 25 %.
   Misses that survived the physics work are marked in kit_coils.yaml (`known_miss`) and run as
   strict xfails, so they stay visible and flip to a failure if they ever start passing.
2. The closed-form L (Mohan et al. 1999) against the published coefficients and an independent
   Greenhouse/Grover partial-inductance summation, within the paper's claimed accuracy.
"""
from __future__ import annotations

import math
import os
from pathlib import Path

import pytest
import yaml

from digitunebank.analysis.spiral import (SpiralGeom, _SHEET, _WHEELER, from_variant,
                                          l_current_sheet, l_wheeler, spiral_model)
from digitunebank.ngspice import run_deck

HERE = Path(__file__).parent
F0 = 2.4e9
L_TOL, Q_TOL = 0.10, 0.25      # stated in the brief: L within 10 %, Q within 25 %
MU0 = 4e-7 * math.pi

KIT = yaml.safe_load((HERE / "cases/kit_coils.yaml").read_text())["coils"]
PUB = yaml.safe_load((HERE / "fixtures/published_inductors.yaml").read_text())


def _spice_dir() -> Path:
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_pr/spice"


@pytest.fixture(scope="module")
def kit_results(tmp_path_factory):
    """One ngspice run: each kit model and our own subckt, differential a-b, ct floating, sub=0."""
    if "PDK_ROOT" not in os.environ:
        pytest.skip("PDK_ROOT not set")
    lines = ["* kit inductors vs own lumped spiral model, Z(a-b) at 2.4 GHz"]
    ctl = [".control", f"ac lin 1 {F0:g} {F0:g}"]
    for i, c in enumerate(KIT):
        lines.append(f".include {_spice_dir() / (c['model'] + '.model.spice')}")
        model = spiral_model(from_variant(c["geom"]))
        lines.append(model.subckt(f"own{i}", F0))
        for tag, sub in (("kit", c["model"]), ("own", f"own{i}")):
            a, b = f"a_{tag}{i}", f"b_{tag}{i}"
            lines += [f"X{tag}{i} {a} {b} ct_{tag}{i} 0 {sub}", f"I{tag}{i} {b} {a} dc 0 ac 1",
                      f"Rdc{tag}{i} {a} 0 1e12"]  # DC path only: the coil floats on Cox
            ctl += [f"let z = v({a}) - v({b})",
                    f"let lv = imag(z) / (2 * pi * {F0:g})", "let qv = imag(z) / real(z)",
                    f"echo RESULT L_{tag}{i} $&lv", f"echo RESULT Q_{tag}{i} $&qv"]
    deck = "\n".join(lines + ctl + [".endc", ".end", ""])
    names = [f"{q}_{t}{i}" for i in range(len(KIT)) for t in ("kit", "own") for q in ("L", "Q")]
    return run_deck(deck, tmp_path_factory.mktemp("spiral") / "kit_coils.sp",
                    expect=tuple(names))


def _cases(quantity):
    out = []
    for i, c in enumerate(KIT):
        miss = (c.get("known_miss") or {}).get(quantity)
        marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
        out.append(pytest.param(i, id=c["model"], marks=marks))
    return out


def test_measured_inner_diameter_matches_geometry():
    for c in KIT:
        assert from_variant(c["geom"]).inner == pytest.approx(c["inner_measured"], abs=0.1)


def test_own_subckt_matches_python_model(kit_results):
    """The emitted .subckt is the same network as z_diff (R evaluated at f0 = the AC point)."""
    for i, c in enumerate(KIT):
        m = spiral_model(from_variant(c["geom"]))
        assert kit_results.get(f"L_own{i}") == pytest.approx(float(m.L_eff(F0)), rel=1e-3)
        assert kit_results.get(f"Q_own{i}") == pytest.approx(float(m.Q(F0)), rel=1e-3)


@pytest.mark.parametrize("i", _cases("L"))
def test_L_vs_kit(kit_results, i):
    own, kit = kit_results.get(f"L_own{i}"), kit_results.get(f"L_kit{i}")
    assert abs(own / kit - 1) <= L_TOL, f"L own {own*1e9:.3f} nH vs kit {kit*1e9:.3f} nH"


@pytest.mark.parametrize("i", _cases("Q"))
def test_Q_vs_kit(kit_results, i):
    own, kit = kit_results.get(f"Q_own{i}"), kit_results.get(f"Q_kit{i}")
    assert abs(own / kit - 1) <= Q_TOL, f"Q own {own:.2f} vs kit {kit:.2f}"


# ---- 2. closed form vs published coefficients and an independent summation ----

def test_coefficients_are_the_published_ones():
    for shape, k in PUB["modified_wheeler"].items():
        assert _WHEELER[shape] == (k["K1"], k["K2"])
    for shape, c in PUB["current_sheet"].items():
        assert _SHEET[shape] == (c["c1"], c["c2"], c["c3"], c["c4"])


def _greenhouse_square(n, w, s, dout, t=1e-6):
    """Square spiral as 4n straight filaments: Greenhouse self terms + Grover parallel mutuals."""
    p, a0 = w + s, dout - w
    lens = [a0, a0, a0]
    k = 1
    while len(lens) < 4 * n:
        lens += [a0 - k * p, a0 - k * p]
        k += 1
    dirs = [(1, 0), (0, -1), (-1, 0), (0, 1)]
    x = y = 0.0
    segs = []
    for i, ln in enumerate(lens[:4 * n]):
        dx, dy = dirs[i % 4]
        segs.append((x, y, x + dx * ln, y + dy * ln, dx, dy, ln))
        x, y = x + dx * ln, y + dy * ln

    def F(u, d):
        return u * math.asinh(u / d) - math.sqrt(u * u + d * d)

    L = sum(MU0 * ln / (2 * math.pi) * (math.log(2 * ln / (w + t)) + 0.5 + (w + t) / (3 * ln))
            for *_, ln in segs)
    for i, A in enumerate(segs):
        for j, B in enumerate(segs):
            sign = A[4] * B[4] + A[5] * B[5]
            if i == j or sign == 0:
                continue
            ax = 0 if A[4] else 1            # coordinate along the filaments
            d = abs(A[1 - ax] - B[1 - ax])
            a1, b1 = sorted((A[ax], A[ax + 2]))
            a2, b2 = sorted((B[ax], B[ax + 2]))
            L += sign * MU0 / (4 * math.pi) * (F(b2 - a1, d) + F(a2 - b1, d) - F(b2 - b1, d) - F(a2 - a1, d))
    return L


# (turns, width, spacing, outer) µm: a spread of fill ratios and turn counts
SQUARES = [(2, 10, 2, 200), (3, 10, 5, 200), (4, 10, 5, 250), (5, 8, 2, 200),
           (6, 5, 2, 150), (8, 6, 2, 300), (3, 20, 3, 400), (10, 4, 2, 250)]
# Mohan claims typical errors of 2-3 %; the thin-filament Greenhouse reference itself is ~1-2 %
# off a field solver, so each inductor must agree within 5 % and the mean within the claimed 3 %
# plus 1 % for the reference.
GH_EACH, GH_MEAN = 0.05, PUB["claimed_typical_error"] + 0.01


@pytest.mark.parametrize("formula", [l_wheeler, l_current_sheet])
def test_closed_form_vs_greenhouse(formula):
    errs = []
    for n, w, s, dout in SQUARES:
        g = SpiralGeom("square", n, w, s, dout)
        ref = _greenhouse_square(n, w * 1e-6, s * 1e-6, dout * 1e-6)
        errs.append(formula("square", n, dout * 1e-6, g.inner * 1e-6) / ref - 1)
    assert max(abs(e) for e in errs) <= GH_EACH, errs
    assert sum(abs(e) for e in errs) / len(errs) <= GH_MEAN, errs


def test_monomial_agrees_with_wheeler():
    """Mohan's three expressions were fitted independently; they must agree among themselves."""
    m = PUB["monomial_square"]
    for n, w, s, dout in SQUARES:
        din = SpiralGeom("square", n, w, s, dout).inner
        davg = 0.5 * (dout + din)
        lm = m["beta"] * dout ** m["a1"] * w ** m["a2"] * davg ** m["a3"] * n ** m["a4"] * s ** m["a5"] * 1e-9
        assert l_wheeler("square", n, dout * 1e-6, din * 1e-6) == pytest.approx(lm, rel=0.06)


def test_parallel_met4_lowers_resistance_not_inductance():
    base = dict(shape="octagon", turns=2, width=12, spacing=3, outer=340, metal="met5")
    a = spiral_model(from_variant({**base, "parallel_metal": "none"}))
    b = spiral_model(from_variant({**base, "parallel_metal": "met4"}))
    assert b.L == a.L and b.R_dc < a.R_dc and b.Cox > a.Cox
    assert "not an ideal inductor" in a.subckt("x", F0)
