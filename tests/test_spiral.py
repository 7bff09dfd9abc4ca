"""The own spiral model against references nobody here wrote.

1. HELD: the field solver. The model's series L (frequency-independent) and series R (R_at(f)) against FastHenry
   3.0 on two drawn spirals (tests/fixtures/spiral_fieldsolver.yaml; g1 is the dco2g4 coil), every coil x frequency:
   L within 10 %, R within 25 % (the reasons beside L_TOL / R_TOL in analysis/coilref.py). FastHenry has no
   substrate and no capacitance, so L_eff and Q are not compared. Each point is a figure held through
   digitunebank.unmet.hold: a miss must have its row in spec/unmet.yaml, a listed point that passes fails.
   The gates "spiral: L vs field solver" / "spiral: R vs field solver" (coilref.judge) get a model error just past
   the tolerance (by the resolution, 0.1 % of the value: must fail) and just inside (must pass), model high and low.
2. REPORTED, not held: the kit's inductor models (sky130_fd_pr__ind_*) on the geometry measured from the kit's own
   coil layouts (tests/cases/kit_coils.yaml). They disagree with those layouts (a met3 winding cannot reach the kit
   model's Q), so `python -m digitunebank.analysis.coilref` prints the comparison (docs/spiral_references.md)
   instead of a test holding it. The tests here check that the own subckt in that run is the Python model, that the
   command prints the numbers of the run, that the notes' claims hold for those numbers, and that the doc shows
   what the command prints.
3. The closed-form L (Mohan et al. 1999) against the published coefficients and an independent
   Greenhouse/Grover partial-inductance summation, within the paper's claimed accuracy.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest
import yaml

from digitunebank import unmet
from digitunebank.analysis import coilref
from digitunebank.analysis.spiral import (SpiralGeom, _SHEET, _WHEELER, from_variant,
                                          l_current_sheet, l_wheeler, spiral_model)

HERE = Path(__file__).parent
F0 = coilref.F0
MU0 = 4e-7 * math.pi

KIT = coilref.load_kit_coils()
PUB = yaml.safe_load((HERE / "fixtures/published_inductors.yaml").read_text())
FS = coilref.load_field_solver(HERE / "fixtures/spiral_fieldsolver.yaml")   # fails naming a missing or garbled point
DOC = HERE.parent / "docs/spiral_references.md"


def _points(coil):
    """f (Hz, float: YAML reads the fixture's `1.0e6` keys as strings) -> [L nH, R ohm]."""
    return {float(f): v for f, v in FS["coils"][coil]["points"].items()}


# ---- 1. the field solver: held ----

def _fs_cases():
    return [pytest.param(coil, float(f), q, id=f"spiral_fieldsolver_{coil}_{q}_{coilref.freq_label(float(f))}")
            for coil, c in FS["coils"].items() for f in c["points"] for q in ("L", "R")]


def test_fixture_is_the_shared_one_and_coilref_reads_it():
    assert coilref.FIELD_SOLVER.resolve() == (HERE / "fixtures/spiral_fieldsolver.yaml").resolve()
    assert len(coilref.field_solver_points()) == len(_fs_cases()) == 16


@pytest.mark.parametrize("coil,f,quantity", _fs_cases())
def test_field_solver(coil, f, quantity):
    p = next(p for p in coilref.field_solver_points()
             if (p.coil, p.f, p.quantity) == (coil, f, quantity))
    m = spiral_model(from_variant(FS["coils"][coil]["geom"]))
    L_nh, R_ohm = _points(coil)[f]
    # the point compares the figures the fixture gives: series L (H -> nH) and R_at(f), against this fixture row
    assert (p.model, p.ref) == ((m.L * 1e9, L_nh) if quantity == "L" else (float(m.R_at(f)), R_ohm))
    unmet.hold(p.id, p.ok, p.detail)


def _gate_ref(quantity):
    L_nh, R_ohm = _points("g1")[2.4e9]      # the design coil at the design frequency
    return L_nh if quantity == "L" else R_ohm


def _gate_cases():
    out = []
    for q in ("L", "R"):
        for side in ("past", "inside"):
            for sign, tag in ((+1, "model_high"), (-1, "model_low")):
                out.append(pytest.param(q, side, sign, id=f"{q}-{side}-{tag}",
                                        marks=pytest.mark.gate(f"spiral: {q} vs field solver", side)))
    return out


@pytest.mark.parametrize("q,side,sign", _gate_cases())
def test_field_solver_gate_edge(q, side, sign):
    """The model one resolution past its tolerance (must fail) or inside it (must pass), reading high and low."""
    ref, tol = _gate_ref(q), {"L": coilref.L_TOL, "R": coilref.R_TOL}[q]
    step = coilref.RESOLUTION if side == "past" else -coilref.RESOLUTION
    ok, err = coilref.judge(q, ref * (1 + sign * (tol + step)), ref)
    assert ok is (side == "inside"), err


def test_tolerances_are_the_stated_ones():
    assert (coilref.L_TOL, coilref.R_TOL, coilref.RESOLUTION) == (0.10, 0.25, 0.001)


# ---- 2. the kit's coil models: reported ----

@pytest.fixture(scope="module")
def kit_rows(tmp_path_factory):
    """One ngspice run of the report's deck: each kit model and our own subckt, Z(a-b), ct floating, sub=0."""
    return coilref.kit_coils(tmp_path_factory.mktemp("spiral"))


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """What `python -m digitunebank.analysis.coilref` prints (a run of its own) and its exit code."""
    import contextlib
    import io
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = coilref.main(["dco2g4", "--workdir", str(tmp_path_factory.mktemp("coilref"))])
    return rc, out.getvalue()


def test_measured_inner_diameter_matches_geometry():
    for c in KIT:
        assert from_variant(c["geom"]).inner == pytest.approx(c["inner_measured"], abs=0.1)


def test_own_subckt_matches_python_model(kit_rows):
    """The emitted .subckt is the same network as z_diff (R evaluated at f0 = the AC point)."""
    for r in kit_rows:
        m = spiral_model(r["geom"])
        assert r["L_own"] == pytest.approx(float(m.L_eff(F0)), rel=1e-3)
        assert r["Q_own"] == pytest.approx(float(m.Q(F0)), rel=1e-3)


def _table(text, first_cell):
    """The cells of the printed markdown row starting with `first_cell` (one row per table)."""
    return [ln.strip("|").split("|") for ln in text.splitlines() if ln.startswith(f"| {first_cell} |")]


def _num(cell):
    return float(cell.replace("%", "").strip())


def test_report_prints_the_numbers_of_the_run(kit_rows, printed):
    rc, text = printed
    assert rc == 0, text          # 0: every field-solver verdict agrees with spec/unmet.yaml
    for r in kit_rows:
        at_f0, static = [[c.strip() for c in row] for row in _table(text, r["model"])]
        assert at_f0[1] == r["layout"]
        got = [_num(c) for c in at_f0[2:]]
        want = [r["L_own"] * 1e9, r["L_kit"] * 1e9, 100 * (r["L_own"] / r["L_kit"] - 1),
                r["Q_own"], r["Q_kit"], 100 * (r["Q_own"] / r["Q_kit"] - 1)]
        assert got == pytest.approx(want, abs=0.051), (r["model"], got, want)
        got = [_num(c) for c in static[1:]]
        want = [r["Ldc_own"] * 1e9, r["Ldc_kit"] * 1e9, r["Rdc_own"], r["Rdc_kit"], r["rsh_kit"], r["rsh_metal"],
                r["Qmax_own"], r["Qmax_kit"], r["fsrf_own"] / 1e9, r["fsrf_kit"] / 1e9, F0 / r["fsrf_kit"]]
        assert got == pytest.approx(want, abs=0.0051), (r["model"], got, want)
    for p in coilref.field_solver_points():
        row = next(c for c in _table(text, p.coil) if c[1].strip() == coilref.freq_label(p.f))
        cells = [c.strip() for c in row]
        m, ref, err = cells[2:5] if p.quantity == "L" else cells[6:9]
        assert (_num(m), _num(ref), _num(err)) == pytest.approx((p.model, p.ref, 100 * p.err), abs=0.051)
        assert (cells[5] if p.quantity == "L" else cells[9]) == ("pass" if p.ok else "miss (spec/unmet.yaml)")
    assert "the dco2g4 coil is g1" in text


def test_notes_hold_for_the_numbers(kit_rows):
    """What kit_coils.yaml's notes claim, checked on the run: met3-only layouts whose kit R is below met3's sheet
    resistance, and a kit Q above even the loss-free bound of a met3 winding of the drawn geometry."""
    for r in kit_rows:
        assert r["geom"].metal == "met3" and r["geom"].parallel_metal == "none"
        assert r["rsh_kit"] < 0.5 * r["rsh_metal"]
        assert r["Qmax_own"] < r["Q_kit"], r["model"]
    coil3 = next(r for r in kit_rows if r["model"].endswith("05_220"))
    assert F0 / coil3["fsrf_kit"] > 0.5          # "close to the kit model's self-resonance"


def test_doc_shows_what_the_command_prints(printed):
    """docs/spiral_references.md carries the command's output verbatim in its first fenced block."""
    doc = DOC.read_text()
    assert "python -m digitunebank.analysis.coilref" in doc
    block = re.search(r"```text\n(.*?)```", doc, re.S)
    assert block, "no ```text block in the doc"
    assert block.group(1) == printed[1]


# ---- 3. closed form vs published coefficients and an independent summation ----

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
