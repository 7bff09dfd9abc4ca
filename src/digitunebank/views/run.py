"""`digitunebank views <variant>`: LEF, Verilog-A model (+ its agreement with the transistor level), xschem symbol.

    views_all(v, source=None)        -> dict   everything below, printed; committed copies in views/<variant>/
    model_stage(v, source=None)      -> dict   the Verilog-A part: post-layout tables (fails without them) or the
                                               sweep file given, the .va, its agreement (agreement.json)
    transistor_freqs(v, codes)       -> dict   {(c, m, t): f} from the sweep cache, the check's measured.json,
                                               or fresh .tran runs (benches/freq.run_codes) for what is missing
    model_agreement(v, va=None, ...) -> dict   model (OSDI in ngspice) vs transistor-level .tran per code
    compare(model, tran)             -> list   compared rows: the model's bench vs the transistor level per code
    model_verdict(rows, checks, ...) -> dict   worst errors, pass/fail and the problems of the compared rows (every
                                               tolerance below; a term or code not compared fails, named)
    F_TOL_REL, F_TOL_OFF, A_TOL_REL            the stated tolerances of the model (docs/views.md), inclusive

Output: build/<variant>/views/ (LEF run, read-back, sweep, .osdi, model benches, agreement.json).
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

from ..variant import build_dir
from .lef import CELL, compare as lef_compare, gds_pins, read_lef, write_lef
from .post import post_coarse_line, post_sweep
from .sweep import default_sweep_path, load_sweep, number, oscillates, run_sweep
from .symbol import netlist_bench, write_bench, write_symbol
from .veriloga import compile_va, run_model, view_dir, write_va

# Tolerances are inclusive ("within", docs/views.md): |error| <= tolerance passes. Resolution of the gates: the
# frequency error is reported in whole ppm, amplitude and supply-current errors in 0.1 % steps.
F_TOL_REL = 5e-4      # model vs transistor-level .tran, relative, coarse codes + all-on code (docs/views.md)
F_TOL_OFF = 5e-4      # the same at the sweep's off-line check codes (separable-model error)
A_TOL_REL = 0.03      # amplitude and supply current, relative, at the coarse codes and the all-on code


def rel_err(model, tran):
    """(model - tran) / tran; None when either side has no figure, or one that is not a finite number, or tran is 0:
    the term is then not compared, and model_verdict fails it."""
    model, tran = number(model), number(tran)
    return None if model is None or tran is None or tran == 0 else (model - tran) / tran


def _worst(xs):
    xs = [abs(x) for x in xs if number(x) is not None]
    return max(xs) if xs else None


def code_name(c) -> str:
    return f"c{c[0]} m{c[1]} t{c[2]}"


# the terms of a compared row: (error key, figure key, name); off-line rows are held on frequency only
TERMS = (("err_rel", "f", "frequency"), ("amp_err_rel", "amp", "amplitude"), ("idd_err_rel", "idd", "supply current"))


def compare(model: list, tran: dict) -> list:
    """Compared rows, one per model bench row (run_model's {coarse, medium, tail, f, amp, idd}) against the
    transistor level's row of the same code (transistor_freqs' {(c, m, t): row}); a figure either side lacks
    leaves its error None (model_verdict fails it, naming the term and the code)."""
    rows = []
    for m in model:
        key = (m["coarse"], m["medium"], m["tail"])
        t = tran[key]
        rows.append(dict(code=key, f_model=m.get("f"), f_tran=t.get("f"), err_rel=rel_err(m.get("f"), t.get("f")),
                         amp_model=m.get("amp"), amp_tran=t.get("amp"), amp_err_rel=rel_err(m.get("amp"), t.get("amp")),
                         idd_model=m.get("idd"), idd_tran=t.get("idd"), idd_err_rel=rel_err(m.get("idd"), t.get("idd")),
                         origin=t.get("origin"), kind=t.get("kind")))
    return rows


def model_verdict(rows: list, checks=(), missing=(), failed=(), dead=()) -> dict:
    """Pass/fail of the model from its compared rows (each: code, err_rel, amp_err_rel, idd_err_rel, and where
    compare() made them the figures either side).

    checks: the off-line check codes (held at F_TOL_OFF, frequency only); every other row is a line code (coarse
    codes and the all-on code), held at F_TOL_REL in frequency and A_TOL_REL in amplitude and supply current.
    Each of those terms must have been compared: a term whose error is None (a figure missing on either side, or
    not a number) fails, named with its code in `problems`; so does an off-line code with no row, a code in
    missing (no transistor-level .tran), failed (a sweep run that failed) or dead (an off-line check code that
    does not oscillate in the sweep), and no line code compared at all. ok: no problem and every worst error within
    its tolerance (inclusive)."""
    checks = {tuple(c) for c in checks}
    line = [r for r in rows if tuple(r["code"]) not in checks]
    off = [r for r in rows if tuple(r["code"]) in checks]
    problems = []
    for r in rows:
        code = tuple(r["code"])
        for key, fig, name in TERMS[:1] if code in checks else TERMS:
            if number(r.get(key)) is None:
                problems.append(f"{name} at {code_name(code)} not compared (model {r.get(fig + '_model')!r}, "
                                f".tran {r.get(fig + '_tran')!r})")
    compared = {tuple(r["code"]) for r in rows}
    dead = [tuple(c) for c in dead]
    problems += [f"off-line check code {code_name(c)} does not oscillate in the sweep" for c in dead]
    problems += [f"no transistor-level .tran at {code_name(c)}" for c in missing]
    problems += [f"sweep run failed at {code_name(c)}" for c in failed]
    problems += [f"off-line check code {code_name(c)} not compared" for c in sorted(checks - compared)
                 if c not in dead and c not in [tuple(x) for x in missing]]
    if not line:
        problems.append("no coarse code or all-on code compared")
    out = dict(worst_rel=_worst(r["err_rel"] for r in line),
               worst_offline_rel=_worst(r["err_rel"] for r in off),
               worst_amp_rel=_worst(r.get("amp_err_rel") for r in line),
               worst_idd_rel=_worst(r.get("idd_err_rel") for r in line),
               tol_rel=F_TOL_REL, tol_offline_rel=F_TOL_OFF, tol_amp_rel=A_TOL_REL)
    held = [("worst_rel", F_TOL_REL, "frequency"), ("worst_amp_rel", A_TOL_REL, "amplitude"),
            ("worst_idd_rel", A_TOL_REL, "supply current")]
    if checks:
        held.append(("worst_offline_rel", F_TOL_OFF, "off-line frequency"))
    within = True
    for key, tol, name in held:
        x = out[key]
        if x is None:        # nothing of that kind compared: the problems above name why
            within = False
        elif x > tol:
            within = False
            problems.append(f"worst {name} error {x:.6g} exceeds {tol:g}")
    out["problems"] = problems
    out["ok"] = bool(within and not problems)
    return out


def post_check_rows(v: dict) -> dict:
    """Post-layout .tran rows of `check --post-layout` (short or full): {(c, m, t): row} at tt, bit mixing."""
    mj = build_dir(v) / "check_post" / "measured.json"
    got = {}
    if not mj.exists():
        return got
    raw = json.loads(mj.read_text()).get("raw", {})
    for r in raw.get("band_tt_27_1v80", []):
        got[(r["coarse"], r["medium"], r["tail"])] = dict(r, origin="check --post-layout (band)")
    d = raw.get("dnl_tt_27_1v80_mix")
    if d and "amp" in d:
        for c, f, a, i in zip(d["codes"], d["f"], d["amp"], d["idd"]):
            got[(c, 0, 31)] = dict(coarse=c, medium=0, tail=31, f=f, amp=a, idd=i,
                                   origin="check --post-layout (step DNL)")
    return got


def transistor_freqs(v: dict, codes: list, log=print, sweep_path=None, post=False) -> dict:
    """Transistor-level .tran results {(coarse, medium, tail): row}, cheapest source first.

    pre-layout (post=False): the pre-layout views sweep, the check's measured.json (coarse line, bit mixing,
    tt), fresh runs of the rest. post-layout (post=True): the post-layout sweep file's rows (all measured on
    the extracted tile) and the post-layout check's rows; codes found in neither are left out (an extracted .tran is
    minutes: the caller says how many codes it needs)."""
    from ..benches.freq import run_codes
    got = {}
    sw = Path(sweep_path) if sweep_path else (default_sweep_path(v, "post" if post else "pre"))
    if post:
        got.update(post_check_rows(v))
    if sw.exists():
        for r in load_sweep(sw)["points"]:
            if oscillates(r):
                got[(r["coarse"], r["medium"], r["tail"])] = dict(r, origin=r.get("origin", "views sweep"))
    if post:
        return {tuple(c): got[tuple(c)] for c in codes if tuple(c) in got}
    mj = build_dir(v) / "check" / "measured.json"
    if mj.exists():
        raw = json.loads(mj.read_text()).get("raw", {})
        d = raw.get("dnl_tt_27_1v80_mix")
        if d:
            for c, f in zip(d["codes"], d["f"]):
                got.setdefault((c, 0, 31), dict(coarse=c, medium=0, tail=31, f=f, amp=None, idd=None,
                                                origin="check measured.json"))
    missing = [c for c in codes if tuple(c) not in got]
    if missing:
        for r in run_codes(v, "tt_27_1v80", missing, build_dir(v) / "views" / "tran", True, True, log=log):
            got[(r["coarse"], r["medium"], r["tail"])] = dict(r, origin="fresh .tran")
    return {tuple(c): got[tuple(c)] for c in codes}


def va_is_post_layout(va: Path) -> bool:
    """The .va header names its sweep file; the post-layout one is sweep_post.json."""
    return "sweep_post.json" in Path(va).read_text().split("\n", 3)[1]


def model_agreement(v: dict, va: Path | None = None, codes: list | None = None, log=print, sweep_path=None) -> dict:
    """Compile `va` (default: the committed views/<v>/dtb_dco.va), run it per code, compare with the
    transistor level. codes default: every coarse code at medium 0, tail 31, and the band's low end (all on)."""
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    codes = codes or [(c, 0, 31) for c in range(nc + 1)] + [(nc, nm, 31)]
    va = Path(va) if va else view_dir(v) / f"{CELL}.va"
    osdi = compile_va(va, build_dir(v) / "views" / f"{CELL}.osdi")
    post = va_is_post_layout(va)
    tran = transistor_freqs(v, codes, log, sweep_path, post)
    rows = compare(run_model(v, [c for c in codes if tuple(c) in tran], osdi), tran)
    missing = [tuple(c) for c in codes if tuple(c) not in tran]     # asked for, no .tran: fails the verdict
    return dict(rows=rows, va=str(va.name), post_layout=post, **model_verdict(rows, missing=missing))


def sweep_checks(sw: dict) -> tuple:
    """(every off-line check code of a sweep document, those of them that do not oscillate there): a check code
    that stops oscillating is a failure of the model's agreement, never a code left out of the checks."""
    checks = [(r["coarse"], r["medium"], r["tail"]) for r in sw["points"] if r["kind"] == "check"]
    dead = [(r["coarse"], r["medium"], r["tail"]) for r in sw["points"] if r["kind"] == "check" and not oscillates(r)]
    return checks, dead


def stage_codes(v: dict, sw: dict) -> tuple:
    """(codes the stage compares, the sweep's off-line check codes, those of them that do not oscillate): every
    coarse code (medium 0, tail 31), the band's low end (every cell on) and every check code that oscillates."""
    checks, dead = sweep_checks(sw)
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    return [(c, 0, 31) for c in range(nc + 1)] + [(nc, nm, 31)] + [c for c in checks if c not in dead], checks, dead


def stage_verdict(v: dict, sw: dict, rows: list) -> dict:
    """model_verdict of the stage: rows (compare()) against the sweep document the tables came from. Fails on any
    code of stage_codes not compared, any sweep run that failed (an ngspice error, or a deck that did not print
    what it promises: it would enter the tables, or drop out of the checks, as a code that does not oscillate) and
    any off-line check code that does not oscillate."""
    want, checks, dead = stage_codes(v, sw)
    compared = {tuple(r["code"]) for r in rows}
    missing = [c for c in want if c not in compared]
    failed = [(r["coarse"], r["medium"], r["tail"]) for r in sw["points"] if r.get("error")]
    return model_verdict(rows, checks, missing, failed, dead)


def _va_failed(v: dict, problem: str) -> dict:
    """The model stage's result when it cannot run; an agreement.json of an earlier run is removed (the datasheet
    then says the agreement has not run, instead of reporting that earlier run as this one's)."""
    (build_dir(v) / "views" / "agreement.json").unlink(missing_ok=True)
    return dict(path=None, worst_rel=None, worst_offline_rel=None, worst_amp_rel=None, worst_idd_rel=None,
                tol_rel=F_TOL_REL, ok=False, problems=[problem])


def model_stage(v: dict, source=None, log=print) -> dict:
    """The Verilog-A part of `views`: tables, .va, its agreement with the transistor level (agreement.json).

    source None: the post-layout tables, from the full post-layout check's coarse line and the extracted tile's
    .tran (views/post.py); when that check has not run the stage FAILS, naming its file (no model is written from
    the pre-layout sweep in its place). source: a sweep file asked for by name (pre- or post-layout), printed as
    such. Returns out["va"] of views_all: path, worst errors, ok, problems."""
    vd = view_dir(v)
    if source is None:
        measured = build_dir(v) / "check_post" / "measured.json"
        if post_coarse_line(v) is None:
            msg = (f"no post-layout sweep: {measured} holds no full post-layout check (every coarse code at tt; "
                   f"`digitunebank check {v['name']} --post-layout`); the model's tables are not taken from the "
                   "pre-layout sweep in its place")
            log(f"[views] {msg}: Verilog-A model FAIL")
            return _va_failed(v, msg)
        pre = default_sweep_path(v)
        run_sweep(v, pre, log=log)      # cached points are reused
        source = post_sweep(v, pre, log=log)
        if source is None:
            msg = f"no post-layout sweep written (post_sweep, from {measured})"
            log(f"[views] {msg}: Verilog-A model FAIL")
            return _va_failed(v, msg)
    else:
        log(f"[views] tables from the sweep file given: {source} ({load_sweep(source).get('source', 'no source')})")
    va = write_va(v, source, vd / f"{CELL}.va", log=log)
    sw = load_sweep(source)
    want, checks, _ = stage_codes(v, sw)
    ag = model_agreement(v, va, want, log, source)
    fmt = lambda x, k: "not compared" if number(x) is None else f"{x * k:+.0f}"      # noqa: E731
    for r in ag["rows"]:
        f_m, f_t = number(r["f_model"]), number(r["f_tran"])
        log(f"[views] model {code_name(r['code'])}: f model "
            f"{'none' if f_m is None else format(f_m / 1e9, '.5f')} GHz, .tran "
            f"{'none' if f_t is None else format(f_t / 1e9, '.5f')} GHz ({r['origin']}), error "
            f"{fmt(r['err_rel'], 1e6)} ppm")
    # the stated criterion: every coarse code and the all-on code; the off-line codes measure what the separable
    # model misses (its tables are measured on the same netlist: the extracted tile, or the schematic)
    ag.update(stage_verdict(v, sw, ag["rows"]))
    for p in ag["problems"]:
        log(f"[views] model agreement: {p}")
    n_off = sum(tuple(r["code"]) in checks for r in ag["rows"])
    pct = lambda x: "none compared" if x is None else f"{x * 100:.1f} %"     # noqa: E731
    ppm = lambda x: "none compared" if x is None else f"{x * 1e6:.0f} ppm"    # noqa: E731
    log(f"[views] Verilog-A {va.name}: worst |error| over the coarse codes and the all-on code "
        f"{ppm(ag['worst_rel'])} (tolerance {F_TOL_REL * 1e6:.0f} ppm)"
        + (f", at {n_off} of {len(checks)} off-line codes {ppm(ag['worst_offline_rel'])} (tolerance "
           f"{F_TOL_OFF * 1e6:.0f} ppm)" if checks else "")
        + f"; amplitude {pct(ag['worst_amp_rel'])}, supply current {pct(ag['worst_idd_rel'])} (tolerance "
        f"{A_TOL_REL * 100:.0f} %): {'PASS' if ag['ok'] else 'FAIL'}")
    (build_dir(v) / "views" / "agreement.json").write_text(json.dumps(ag, indent=1, default=str))
    return dict(path=str(va), **{k: ag[k] for k in ("worst_rel", "worst_offline_rel", "worst_amp_rel",
                                                   "worst_idd_rel", "tol_rel", "ok", "problems")})


def views_all(v: dict, source=None, log=print) -> dict:
    vd = view_dir(v)
    vd.mkdir(parents=True, exist_ok=True)
    out = {}
    # 1. LEF
    lef = write_lef(v)
    shutil.copyfile(lef, vd / f"{CELL}.lef")
    rb = read_lef(lef)
    g = gds_pins(build_dir(v) / "tile" / f"{CELL}.gds")
    probs = lef_compare(rb, g)
    out["lef"] = dict(path=str(vd / f"{CELL}.lef"), size=rb["size"], pins=len(rb["pins"]), problems=probs)
    log(f"[views] LEF {CELL}: {rb['size'][0]:.3f} x {rb['size'][1]:.3f} um, class {rb['class']}, "
        f"{len(rb['pins'])} pins, {len(rb['obs'] or [])} obstruction rectangles; read back by OpenROAD vs GDS "
        f"(KLayout, obstructions over every routing layer and the coil): "
        f"{'match' if not probs else 'MISMATCH ' + probs[0]}")
    # 2. Verilog-A
    out["va"] = model_stage(v, source, log)
    # 3. xschem symbol
    sym = write_symbol(v, vd / f"{CELL}.sym")
    bench = write_bench(v, build_dir(v) / "views" / "xschem" / f"{CELL}_tb.sch")
    net = netlist_bench(bench, sym.parent, bench.parent)
    ok = any(ln.startswith("xdco1 outp outn vdd vss") for ln in net.read_text().splitlines())
    out["symbol"] = dict(path=str(sym), netlisted=ok)
    log(f"[views] xschem symbol {sym.name}: bench netlisted by xschem: {'ok' if ok else 'FAIL'}")
    out["ok"] = not probs and out["va"]["ok"] and ok
    return out
