"""The lumped spiral model (analysis/spiral.py) against references nobody here wrote.

`python -m digitunebank.analysis.coilref` (or `digitunebank coils`) prints two tables; docs/spiral_references.md
holds its output.

1. HELD: the field solver. Series L and R of two drawn spirals from FastHenry 3.0
   (tests/fixtures/spiral_fieldsolver.yaml; no substrate, no capacitance, so only the series L and R are compared,
   never L_eff or Q). Each coil x frequency x quantity is one figure, id `spiral_fieldsolver_<coil>_<L|R>_<f>`,
   judged by `judge` within L_TOL / R_TOL; tests/test_spiral.py passes each verdict through digitunebank.unmet.hold,
   so a miss must have its row in spec/unmet.yaml.
2. REPORTED, not held: the kit's coil models (sky130_fd_pr__ind_*) on the geometry measured from the kit's own
   coil layouts (tests/cases/kit_coils.yaml). They disagree with those layouts (a met3 winding cannot reach the kit
   model's Q), so they are no reference to meet; the table shows why (static L, R_dc, the loss-free bound, f_srf).
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..ngspice import run_deck
from ..unmet import UnmetMismatch, hold
from ..variant import ROOT, build_root, load_variant
from .spiral import from_variant, spiral_model
from .stack import sky130_stack

FIELD_SOLVER = ROOT / "tests/fixtures/spiral_fieldsolver.yaml"
KIT_COILS = ROOT / "tests/cases/kit_coils.yaml"
F0 = 2.4e9          # the kit-coil comparison point (the DCO's centre)
F_LOW = 1e6         # "static": far below every self-resonance, above the skin onset of no layer

# Tolerances of the field-solver comparison (relative, symmetric).
# L within 10 %: the closed form (Mohan 1999) claims 2-3 % typical on the bare winding, and FastHenry also counts
#   the two 12 um leads and the crossover lanes the closed form leaves out (a few % more). What L sets is the
#   frequency: f ~ L^-1/2, so 10 % in L is 5 % in f, less than half the coarse band (17-20 % wide), so a model
#   inside this tolerance still puts 2.4 GHz inside the band the layout is then trimmed in (band_covers_centre).
# R within 25 %: the coil carries about three quarters to four fifths of the tank's loss (docs/milestone1.md,
#   start-up table), so 25 % in R moves Rp and the start-up margin gm*Rp/2 by at most ~20 %, less than the
#   ~25 % a pair at half width removes (gm 0.74-0.76x; a test patch plants it): within it the model's
#   error stays smaller than the damage the start-up check must tell apart. The field solver's own error (filament
#   refinement moved R by < 0.35 %) is far inside both.
L_TOL = 0.10
R_TOL = 0.25
TOL = {"L": L_TOL, "R": R_TOL}
# Resolution of the comparison: the fixture's figures carry 4-5 significant digits (R 2.877 ohm: 0.035 %), so
# 0.1 % of the value is the finest step by which a model error can be said to lie past or inside a tolerance.
RESOLUTION = 0.001


class FieldSolverError(ValueError):
    """The field-solver fixture is missing, does not parse, or lacks a figure: no comparison can be made."""


def _figure(x, what: str) -> float:
    """x as a float when it is a finite positive number; FieldSolverError naming `what` otherwise."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise FieldSolverError(f"{what}: not a positive number ({x!r})")
    return float(x)


def rel_error(model: float, ref: float) -> float:
    """Model error relative to the reference (+ = model high)."""
    return model / ref - 1.0


def within_tolerance(model: float, ref: float, tol: float) -> bool:
    return abs(rel_error(model, ref)) <= tol


def judge(quantity: str, model: float, ref: float) -> tuple:
    """(ok, relative error) of a model figure against the field solver: the gates 'spiral: L|R vs field solver'.
    FieldSolverError when either figure is not a positive number (never a pass, never a plain miss)."""
    model, ref = _figure(model, f"model {quantity}"), _figure(ref, f"field-solver {quantity}")
    return within_tolerance(model, ref, TOL[quantity]), rel_error(model, ref)


def freq_label(f: float) -> str:
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if f >= scale:
            return f"{f / scale:g}{unit}"
    return f"{f:g}Hz"


@dataclass(frozen=True)
class Point:
    coil: str
    f: float
    quantity: str       # "L" (nH) or "R" (ohm)
    model: float
    ref: float
    ok: bool
    err: float

    @property
    def id(self) -> str:
        return f"spiral_fieldsolver_{self.coil}_{self.quantity}_{freq_label(self.f)}"

    @property
    def detail(self) -> str:
        unit = "nH" if self.quantity == "L" else "ohm"
        return (f"{self.quantity} model {self.model:.4g} {unit} vs FastHenry {self.ref:.5g} {unit} at "
                f"{freq_label(self.f)}: {100 * self.err:+.1f} % (limit +-{100 * TOL[self.quantity]:g} %)")


def load_field_solver(path: Path = FIELD_SOLVER) -> dict:
    """The field-solver fixture, read and checked: FieldSolverError naming the file (and the coil, point and
    quantity) when it is missing or does not parse, has no source or no coils, a coil lacks its geometry or its
    points, a point's frequency is not a positive number, or a point is not [L nH, R ohm], two positive numbers."""
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise FieldSolverError(f"field-solver fixture {path}: missing or unreadable ({exc})") from exc
    if not isinstance(doc, dict) or not doc.get("source") or not isinstance(doc.get("coils"), dict) \
            or not doc["coils"]:
        raise FieldSolverError(f"field-solver fixture {path}: no 'source' and 'coils' section")
    for coil, c in doc["coils"].items():
        where = f"field-solver fixture {path}: coil {coil}"
        if not isinstance(c, dict) or not isinstance(c.get("geom"), dict) or not isinstance(c.get("points"), dict) \
                or not c["points"]:
            raise FieldSolverError(f"{where}: no 'geom' and 'points' section")
        for f, pt in c["points"].items():
            try:
                fx = float(f)
            except (TypeError, ValueError):
                raise FieldSolverError(f"{where}: frequency {f!r} is not a number") from None
            _figure(fx, f"{where}: frequency {f!r}")
            if not isinstance(pt, list) or len(pt) != 2:
                raise FieldSolverError(f"{where} at {freq_label(fx)}: {pt!r} is not [L nH, R ohm]")
            for q, x in zip(("L", "R"), pt):
                _figure(x, f"{where} at {freq_label(fx)}: {q}")
    return doc


def field_solver_points(path: Path = FIELD_SOLVER) -> list:
    """Every coil x frequency x {L, R} of the fixture, judged: model series L (frequency-independent) and R_at(f)."""
    out = []
    for coil, c in load_field_solver(path)["coils"].items():
        m = spiral_model(from_variant(c["geom"]))
        for f, (l_nh, r_ohm) in c["points"].items():
            f = float(f)
            for q, model, ref in (("L", m.L * 1e9, float(l_nh)), ("R", float(m.R_at(f)), float(r_ohm))):
                ok, err = judge(q, model, ref)
                out.append(Point(coil, f, q, model, ref, ok, err))
    return out


def unmet_status(p: Point) -> str:
    """The point's verdict and whether spec/unmet.yaml agrees (hold raises when it does not)."""
    try:
        hold(p.id, p.ok, p.detail)
    except UnmetMismatch:
        return "pass, but LISTED in spec/unmet.yaml" if p.ok else "MISS, NOT LISTED in spec/unmet.yaml"
    return "pass" if p.ok else "miss (spec/unmet.yaml)"


def format_field_solver(points: list, variant: dict | None = None) -> str:
    fs = load_field_solver()
    lines = [f"Field solver (held): series L and R, own model vs {fs['source']}",
             f"tolerances: L +-{100 * L_TOL:g} %, R +-{100 * R_TOL:g} % (digitunebank.analysis.coilref)", "",
             "| coil | f | L model nH | L FastHenry nH | L error | L | R model ohm | R FastHenry ohm | R error | R |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    by = {(p.coil, p.f, p.quantity): p for p in points}
    for coil, f in dict.fromkeys((p.coil, p.f) for p in points):
        lp, rp = by[(coil, f, "L")], by[(coil, f, "R")]
        lines.append(f"| {coil} | {freq_label(f)} | {lp.model:.3f} | {lp.ref:.4f} | {100 * lp.err:+.1f} % | "
                     f"{unmet_status(lp)} | {rp.model:.3f} | {rp.ref:.3f} | {100 * rp.err:+.1f} % | "
                     f"{unmet_status(rp)} |")
    lines.append("")
    for coil, c in fs["coils"].items():
        m = spiral_model(from_variant(c["geom"]))
        lines.append(f"{coil}: {m.geom}, model R_dc {m.R_dc:.3f} ohm, f_crit {m.f_crit / 1e9:.2f} GHz")
    if variant is not None:
        vs = variant["spiral"]
        mine = [k for k, c in fs["coils"].items() if all(vs.get(q) == x for q, x in c["geom"].items())]
        lines.append(f"the {variant['name']} coil is {mine[0]}" if mine else
                     f"NO coil of the fixture is the {variant['name']} coil ({from_variant(vs)}): "
                     "the fixture needs a new field-solver run")
    return "\n".join(lines)


# ---- 2. the kit's coil models, reported ----

def load_kit_coils(path: Path = KIT_COILS) -> list:
    return yaml.safe_load(Path(path).read_text())["coils"]


def _spice_dir() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set: the kit's inductor models cannot be read")
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_pr/spice"


def kit_deck(coils: list) -> tuple:
    """One ngspice deck: each kit model and the own subckt (R at F0), Z(a-b), ct floating, sub grounded.

    Measures L = Im Z / w and Q = Im Z / Re Z at F0 for both; for the kit model also the static L and R at F_LOW
    and its self-resonance (Im Z falls through 0). The own model's static figures and f_srf come from Python."""
    lines = ["* kit inductors vs own lumped spiral model, Z(a-b)"]
    nets, names = [], []
    for i, c in enumerate(coils):
        lines.append(f".include {_spice_dir() / (c['model'] + '.model.spice')}")
        lines.append(spiral_model(from_variant(c["geom"])).subckt(f"own{i}", F0))
        for tag, sub in (("kit", c["model"]), ("own", f"own{i}")):
            a, b = f"a_{tag}{i}", f"b_{tag}{i}"
            nets.append((tag, i, a, b))
            lines += [f"X{tag}{i} {a} {b} ct_{tag}{i} 0 {sub}", f"I{tag}{i} {b} {a} dc 0 ac 1",
                      f"Rdc{tag}{i} {a} 0 1e12"]   # DC path only: the coil floats on Cox
    ctl = [".control", f"ac lin 1 {F0:g} {F0:g}"]
    for tag, i, a, b in nets:
        ctl += [f"let z = v({a}) - v({b})", f"let lv = imag(z) / (2 * pi * {F0:g})", "let qv = imag(z) / real(z)",
                f"echo RESULT L_{tag}{i} $&lv", f"echo RESULT Q_{tag}{i} $&qv"]
        names += [f"L_{tag}{i}", f"Q_{tag}{i}"]
    ctl.append(f"ac lin 1 {F_LOW:g} {F_LOW:g}")
    for tag, i, a, b in nets:
        if tag == "kit":
            ctl += [f"let z = v({a}) - v({b})", f"let lv = imag(z) / (2 * pi * {F_LOW:g})", "let rv = real(z)",
                    f"echo RESULT Ldc_kit{i} $&lv", f"echo RESULT Rdc_kit{i} $&rv"]
            names += [f"Ldc_kit{i}", f"Rdc_kit{i}"]
    ctl.append("ac dec 200 1e8 1e11")
    for tag, i, a, b in nets:
        if tag == "kit":
            ctl += [f"let zi{i} = imag(v({a}) - v({b}))", f"meas ac fsrf{i} when zi{i}=0 fall=1",
                    f"echo RESULT fsrf_kit{i} $&fsrf{i}"]
            names.append(f"fsrf_kit{i}")
    return "\n".join(lines + ctl + [".endc", ".end", ""]), tuple(names)


def kit_coils(workdir: Path, coils: list | None = None) -> list:
    """Run the kit deck; one dict per kit coil with the own and kit figures (H, ohm, Hz)."""
    coils = coils if coils is not None else load_kit_coils()
    deck, names = kit_deck(coils)
    res = run_deck(deck, Path(workdir) / "kit_coils.sp", expect=names)
    st = sky130_stack()
    w0 = 2 * math.pi * F0
    rows = []
    for i, c in enumerate(coils):
        g = from_variant(c["geom"])
        m = spiral_model(g)
        r_kit = res.get(f"Rdc_kit{i}")
        l_kit = res.get(f"Ldc_kit{i}")
        rows.append({
            "model": c["model"], "layout": c["layout"], "note": c.get("note", ""), "geom": g,
            "L_own": res.get(f"L_own{i}"), "L_kit": res.get(f"L_kit{i}"),
            "Q_own": res.get(f"Q_own{i}"), "Q_kit": res.get(f"Q_kit{i}"),
            "Ldc_own": m.L, "Ldc_kit": l_kit, "Rdc_own": m.R_dc, "Rdc_kit": r_kit,
            # the kit model's R_dc read as the sheet resistance of the drawn winding (length / width squares)
            "rsh_kit": r_kit * g.width * 1e-6 / m.length, "rsh_metal": st[g.metal].rsh,
            # loss-free bound: no skin effect, no substrate, no C; a real coil's Q at F0 stays below it
            "Qmax_own": w0 * m.L / m.R_dc, "Qmax_kit": w0 * l_kit / r_kit,
            "fsrf_own": m.f_srf(), "fsrf_kit": res.get(f"fsrf_kit{i}"),
        })
    return rows


def format_kit(rows: list) -> str:
    lines = ["Kit coil models (reported, not held): own model vs the kit model on the kit layout's geometry; "
             "Z(a-b), ct floating, sub grounded",
             "", f"At {F0 / 1e9:g} GHz:", "",
             "| kit model | layout | L own nH | L kit nH | L own/kit | Q own | Q kit | Q own/kit |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['model']} | {r['layout']} | {r['L_own'] * 1e9:.3f} | {r['L_kit'] * 1e9:.3f} | "
                     f"{100 * rel_error(r['L_own'], r['L_kit']):+.1f} % | {r['Q_own']:.2f} | {r['Q_kit']:.2f} | "
                     f"{100 * rel_error(r['Q_own'], r['Q_kit']):+.1f} % |")
    lines += ["", f"Static ({F_LOW / 1e6:g} MHz for the kit model), loss-free bound omega L / R_dc at "
                  f"{F0 / 1e9:g} GHz, self-resonance:", "",
              "| kit model | L own nH | L kit nH | R_dc own ohm | R_dc kit ohm | kit R_dc as ohm/sq | metal ohm/sq | "
              "wL/R_dc own | wL/R_dc kit | f_srf own GHz | f_srf kit GHz | f0/f_srf kit |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['model']} | {r['Ldc_own'] * 1e9:.3f} | {r['Ldc_kit'] * 1e9:.3f} | {r['Rdc_own']:.3f} | "
                     f"{r['Rdc_kit']:.3f} | {r['rsh_kit']:.4f} | {r['rsh_metal']:.4f} | {r['Qmax_own']:.2f} | "
                     f"{r['Qmax_kit']:.2f} | {r['fsrf_own'] / 1e9:.2f} | {r['fsrf_kit'] / 1e9:.2f} | "
                     f"{F0 / r['fsrf_kit']:.2f} |")
    lines += ["", "Notes (tests/cases/kit_coils.yaml):"]
    for r in rows:
        lines.append(f"- {r['model']} ({r['geom']}): {' '.join(str(r['note']).split())}")
    return "\n".join(lines)


def report(workdir: Path, variant: dict | None = None) -> str:
    return format_field_solver(field_solver_points(), variant) + "\n\n" + format_kit(kit_coils(workdir))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m digitunebank.analysis.coilref", description=__doc__.splitlines()[0])
    ap.add_argument("variant", nargs="?", default="dco2g4", help="variant whose coil the fixture's g1 should be")
    ap.add_argument("--workdir", type=Path, default=None, help="where the kit deck runs (default: build root/coilref)")
    a = ap.parse_args(argv)
    print(report(a.workdir or build_root() / "coilref", load_variant(a.variant)))
    # exit 1 when a field-solver verdict and spec/unmet.yaml disagree (the table says which)
    return 1 if any("LISTED" in unmet_status(p) for p in field_solver_points()) else 0


if __name__ == "__main__":
    sys.exit(main())
