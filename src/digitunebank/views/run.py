"""`digitunebank views <variant>`: LEF, Verilog-A model (+ its agreement with the transistor level), xschem symbol.

    views_all(v, source=None)        -> dict   everything below, printed; committed copies in views/<variant>/
    transistor_freqs(v, codes)       -> dict   {(c, m, t): f} from the sweep cache, the check's measured.json,
                                               or fresh .tran runs (benches/freq.run_codes) for what is missing
    model_agreement(v, va=None, ...) -> dict   model (OSDI in ngspice) vs transistor-level .tran per code
    model_verdict(rows, checks, ...) -> dict   worst errors and pass/fail of compared rows (every tolerance below)
    F_TOL_REL, F_TOL_OFF, A_TOL_REL            the stated tolerances of the model (docs/views.md), inclusive

Output: build/<variant>/views/ (LEF run, read-back, sweep, .osdi, model benches, agreement.json).
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

from ..variant import build_dir
from .post import post_sweep
from .lef import CELL, compare, gds_pins, read_lef, write_lef
from .sweep import default_sweep_path, load_sweep, oscillates, run_sweep
from .symbol import netlist_bench, write_bench, write_symbol
from .veriloga import compile_va, run_model, view_dir, write_va

# Tolerances are inclusive ("within", docs/views.md): |error| <= tolerance passes. Resolution of the gates: the
# frequency error is reported in whole ppm, amplitude and supply-current errors in 0.1 % steps.
F_TOL_REL = 5e-4      # model vs transistor-level .tran, relative, coarse codes + all-on code (docs/views.md)
F_TOL_OFF = 5e-4      # the same at the sweep's off-line check codes (separable-model error)
A_TOL_REL = 0.03      # amplitude and supply current, relative, at the coarse codes and the all-on code


def rel_err(model, tran):
    """(model - tran) / tran; None when the transistor level has no figure (the check's rows carry no amplitude)."""
    return None if model is None or tran is None else (model - tran) / tran


def _worst(xs):
    xs = [abs(x) for x in xs if x is not None]
    return max(xs) if xs else None


def model_verdict(rows: list, checks=(), missing=(), failed=()) -> dict:
    """Pass/fail of the model from its compared rows (each: code, err_rel, amp_err_rel, idd_err_rel).

    checks: the off-line check codes (held at F_TOL_OFF); every other row is a line code (coarse codes and the
    all-on code), held at F_TOL_REL in frequency and A_TOL_REL in amplitude and supply current where the .tran
    measured them. missing: codes without a transistor-level .tran; failed: sweep runs that failed; either fails.
    No line code compared is a fail too."""
    checks = {tuple(c) for c in checks}
    line = [r for r in rows if tuple(r["code"]) not in checks]
    off = [r for r in rows if tuple(r["code"]) in checks]
    out = dict(worst_rel=_worst(r["err_rel"] for r in line),
               worst_offline_rel=_worst(r["err_rel"] for r in off),
               worst_amp_rel=_worst(r.get("amp_err_rel") for r in line),
               worst_idd_rel=_worst(r.get("idd_err_rel") for r in line),
               tol_rel=F_TOL_REL, tol_offline_rel=F_TOL_OFF, tol_amp_rel=A_TOL_REL)
    within = lambda x, tol: x is None or x <= tol      # noqa: E731  (None: nothing of that kind compared)
    out["ok"] = bool(line and within(out["worst_rel"], F_TOL_REL) and within(out["worst_offline_rel"], F_TOL_OFF)
                     and within(out["worst_amp_rel"], A_TOL_REL) and within(out["worst_idd_rel"], A_TOL_REL)
                     and not missing and not failed)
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
    model = run_model(v, [c for c in codes if tuple(c) in tran], osdi)
    rows = []
    for m in model:
        key = (m["coarse"], m["medium"], m["tail"])
        t = tran[key]
        rows.append(dict(code=key, f_model=m["f"], f_tran=t["f"], err_rel=rel_err(m["f"], t["f"]),
                         amp_model=m["amp"], amp_tran=t.get("amp"), amp_err_rel=rel_err(m["amp"], t.get("amp")),
                         idd_model=m["idd"], idd_tran=t.get("idd"), idd_err_rel=rel_err(m["idd"], t.get("idd")),
                         origin=t["origin"], kind=t.get("kind")))
    return dict(rows=rows, va=str(va.name), post_layout=post, **model_verdict(rows))


def views_all(v: dict, source=None, log=print) -> dict:
    vd = view_dir(v)
    vd.mkdir(parents=True, exist_ok=True)
    out = {}
    # 1. LEF
    lef = write_lef(v)
    shutil.copyfile(lef, vd / f"{CELL}.lef")
    rb = read_lef(lef)
    g = gds_pins(build_dir(v) / "tile" / f"{CELL}.gds")
    probs = compare(rb, g)
    out["lef"] = dict(path=str(vd / f"{CELL}.lef"), size=rb["size"], pins=len(rb["pins"]), problems=probs)
    log(f"[views] LEF {CELL}: {rb['size'][0]:.3f} x {rb['size'][1]:.3f} um, class {rb['class']}, "
        f"{len(rb['pins'])} pins; read back by OpenROAD vs GDS (KLayout): "
        f"{'match' if not probs else 'MISMATCH ' + probs[0]}")
    # 2. Verilog-A
    if source is None:
        source = default_sweep_path(v)
        run_sweep(v, source, log=log)      # cached points are reused
        source = post_sweep(v, source, log=log) or source   # post-layout tables when check --post-layout ran
    va = write_va(v, source, vd / f"{CELL}.va", log=log)
    sw = load_sweep(source)
    checks = [(r["coarse"], r["medium"], r["tail"]) for r in sw["points"] if r["kind"] == "check" and oscillates(r)]
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    want = [(c, 0, 31) for c in range(nc + 1)] + [(nc, nm, 31)] + checks   # (nc, nm): the band's low end
    ag = model_agreement(v, va, want, log, source)
    missing = [c for c in want if c not in [tuple(r["code"]) for r in ag["rows"]]]
    if missing:      # every coarse code and every check code must have been compared
        ag["ok"] = False
        log(f"[views] no transistor-level .tran for {missing}: model agreement FAIL")
    # a sweep run that failed (ngspice error) would enter the tables, or drop out of the checks, as a code that
    # does not oscillate: never a pass
    failed = [(r["coarse"], r["medium"], r["tail"]) for r in sw["points"] if r.get("error")]
    if failed:
        log(f"[views] sweep runs failed at {failed}: model agreement FAIL")
    for r in ag["rows"]:
        log(f"[views] model c{r['code'][0]} m{r['code'][1]} t{r['code'][2]}: f model {r['f_model'] / 1e9:.5f} GHz"
            f", .tran {r['f_tran'] / 1e9:.5f} GHz ({r['origin']}), error {r['err_rel'] * 1e6:+.0f} ppm")
    # the stated criterion: every coarse code and the all-on code; the off-line codes measure what the separable
    # model misses (its tables are measured on the same netlist: the extracted tile, or the schematic)
    ag.update(model_verdict(ag["rows"], checks, missing, failed))
    n_off = sum(tuple(r["code"]) in checks for r in ag["rows"])
    pct = lambda x: "none compared" if x is None else f"{x * 100:.1f} %"     # noqa: E731
    ppm = lambda x: "none compared" if x is None else f"{x * 1e6:.0f} ppm"    # noqa: E731
    log(f"[views] Verilog-A {va.name}: worst |error| over the coarse codes and the all-on code "
        f"{ppm(ag['worst_rel'])} (tolerance {F_TOL_REL * 1e6:.0f} ppm)"
        + (f", at {n_off} off-line codes {ppm(ag['worst_offline_rel'])} (tolerance "
           f"{F_TOL_OFF * 1e6:.0f} ppm)" if n_off else "")
        + f"; amplitude {pct(ag['worst_amp_rel'])}, supply current {pct(ag['worst_idd_rel'])} (tolerance "
        f"{A_TOL_REL * 100:.0f} %): {'PASS' if ag['ok'] else 'FAIL'}")
    (build_dir(v) / "views" / "agreement.json").write_text(json.dumps(ag, indent=1, default=str))
    out["va"] = dict(path=str(va), **{k: ag[k] for k in ("worst_rel", "worst_offline_rel", "worst_amp_rel",
                                                        "worst_idd_rel", "tol_rel", "ok")})
    # 3. xschem symbol
    sym = write_symbol(v, vd / f"{CELL}.sym")
    bench = write_bench(v, build_dir(v) / "views" / "xschem" / f"{CELL}_tb.sch")
    net = netlist_bench(bench, sym.parent, bench.parent)
    ok = any(ln.startswith("xdco1 outp outn vdd vss") for ln in net.read_text().splitlines())
    out["symbol"] = dict(path=str(sym), netlisted=ok)
    log(f"[views] xschem symbol {sym.name}: bench netlisted by xschem: {'ok' if ok else 'FAIL'}")
    out["ok"] = not probs and ag["ok"] and ok
    return out
