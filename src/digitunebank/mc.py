"""`digitunebank mc <variant>`: mismatch Monte Carlo of the coarse step DNL (bit mixing on and off) and of
the tail DAC's DNL/INL, against the spec rows coarse_step_dnl, tail_dac_dnl and tail_dac_inl.

Mismatch: the kit's `<process>_mm` sections of the combined library (nfet_01v8, cap_mim_m3_1 and
res_xhigh_po carry per-instance mismatch there; the combined MIM model is area-only). Draw r of a job with
seed S is `setseed 1000*S + r` followed by `reset` (benches/mc_dco.seeds_for); the draws of a (corner, bank
flavour) are split over sessions of CHUNK draws (models read once per session), run in parallel (DTB_JOBS).
Chunking does not change a draw: each one starts from its own setseed. The bank carries the pre-layout
position-dependent error model (error_model=True, as the check's step-DNL bench): without it the two flavours
are the same circuit (bit mixing only moves cells), and the MC is systematic gradient + random mismatch.

Frequency per coarse code (medium 0, tail 31) per draw: anchored small-signal method with a tail-current term.
Why the plain anchored method did not track a draw: a mismatch draw changes the tail DAC's current by a few %
(tt: -73 / -67 / +85 µA of 2.86 mA for three draws); the oscillation amplitude follows, and the .tran frequency
depends on the amplitude (the switches' junctions and the pair under a ~1.1 V swing), strongly at the codes with
many cells OFF (tt, mixing: -36 kHz/µA at coarse 0, -12 at 4, +3.6 at 8). The small-signal resonance at the
operating point does not see the amplitude: it moved 0.0-0.4 MHz where .tran moved -2.4...+3.1 MHz.
Per (corner, flavour), a nominal reference (plain section, no mismatch), per coarse code k:
  r(k) = f_tran(k) - f_ss(k) at tail 31 (the large-signal gap), and its dependence on the tail current,
  r(k, I) - r(k) = s1(k) dI + s2(k) dI^2, through the same gap at tail codes 30 and 29 (one and two units less,
  dI ~ -92 / -184 µA at tt), I_tail the pair's drain currents at the operating point. (A linear term alone, from
  tail 30, left up to 0.44 MHz at the middle code for a draw with dI = +157 µA: the quadratic term is for those.)
Per draw, in ONE session after the same `setseed` + `reset` (so one and the same draw): the small-signal
resonance and I_tail at every code, and .tran at three codes (first, middle, last of the range). Estimate:
  f_est(k) = f_ss,draw(k) + r(k) + s1(k) dI + s2(k) dI^2,  dI = I_tail,draw(k) - I_tail,nom(k).
Agreement, printed per draw: (a) tracking = max |f_est - f_tran| over the three .tran codes, tolerance
TRACK_TOL_HZ (without the current term it was 2.3-3.1 MHz for two of four tt draws: such a run fails);
(b) the per-draw anchor map: f_est mapped linearly in y = 1/f^2 through the two end codes (.tran anchors),
then |f_map - f_tran| at the middle code, tolerance AGREE_TOL_HZ. Beyond either, the run fails (SimError).
The DNL (check.step_dnl) of a draw is taken from f_map (the linear map in y leaves the DNL unchanged; it sets
absolute frequencies on the draw's own .tran). Validation (`python -m digitunebank.mc --tran-all`): .tran at
every code of every draw, the agreement printed at each, and the step DNL from .tran beside the estimate.
.tran: benches/freq's deck from the operating point (.ic kick held, no `uic`), benches/method.MC: KLU, max step
STEP with the trapezoid's phase error corrected in the deck (as the check's sign-off method), start-up T_SKIP_MC
skipped, measured over T_MEAS_MC (earlier and shorter than the check's window, to keep 40 runs affordable; the
nominal step DNL at this setting differs from the check's by up to ~0.005 LSB, see docs/mc.md).

Direct run (run_mc direct=True; the short check's own MC, check.SHORT_MC): .tran at every code of every draw and
the step DNL from those, no nominal reference and no estimate (so no tracking or anchor agreement): for the short
check's codes (every coarse code, 9 for N = 8) and 3 draws, 27 .tran a corner instead of the estimate's 27 nominal
.tran (three tail codes at each code) plus 9 in the draws.

Tail DAC: benches/tail_dac's DC bench, all 32 codes per draw, all draws in one session per corner,
benches/tail_dac.linearity per draw.

mc.json is written only when every part ran (every corner and figure asked for has every run, every agreement
code a number): aside, then renamed; a run that fails leaves no mc.json (an earlier one is removed when the run
starts). It carries the variant, runs, seed, corners, coarse codes and the sha256 of each netlist it measured
(the DCO per bank flavour with its spiral model, the tail DAC), so that a check can tell whether it measured the
design the check runs now (load_mc, figure_worst, netlist_mismatch).
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .benches.fastfreq import anchor_fit, correct
from .benches.mc_dco import run_mc_session, seeds_for
from .benches.mc_tail import run_mc_tail
from .benches.method import MC as MC_METHOD
from .check import judge, step_dnl, worst_signed
from .netlists import write_dco
from .ngspice import SimError
from .spec import load_spec
from .variant import build_dir

# every corner the full check holds the matching rows at (check.BENCHES "dnl" and "tail": check.EXTREMES)
CORNERS = ("tt_27_1v80", "ss_125_1v62", "ff_m40_1v98")
# every corner the full check holds the tail DAC rows at (check.BENCHES "tail"): the step-DNL corners and the kit's
# R corners of the least and the most bias current (the mirrors' overdrive, hence their mismatch, follows it)
TAIL_CORNERS = CORNERS + ("hh_m40_1v62", "ll_125_1v98")
TAIL = 31                 # tail code of the coarse sweep (as check.py)
TAIL_SENS = (30, 29)      # further tail codes of the nominal reference (tail-current terms)
STEP = MC_METHOD.step     # .tran max step (reference and draws alike): 2 ps, corrected in the deck
T_SKIP_MC = MC_METHOD.t_skip   # .tran start-up skipped (reference and draws alike): 4 ns
T_MEAS_MC = MC_METHOD.t_meas   # .tran measurement window (reference and draws alike): 3 ns
# Both tolerances are inclusive (docs/mc.md: "<= 1 MHz", "<= 0.5 MHz"); the errors are reported in whole kHz.
TRACK_TOL_HZ = 1.0e6      # |f_est - f_tran| at every .tran code of a draw (measured <= 0.29 MHz, tt, 4 draws)
AGREE_TOL_HZ = 0.5e6      # middle code after the draw's two-anchor map; 0.5 MHz is 0.01 of a coarse step (~50 MHz)
CHUNK = 8                 # draws per ngspice session
FIGURES = (("coarse_step_dnl", "mix", "step DNL, bit mixing"),
           ("coarse_step_dnl", "nomix", "step DNL, no mixing"),
           ("tail_dac_dnl", "tail", "tail DAC DNL"),
           ("tail_dac_inl", "tail", "tail DAC INL"))


def _print(*a):
    print(*a, flush=True)   # progress lines show while a long job runs, also when stdout is a file


def mc_dir(v: dict) -> Path:
    d = build_dir(v) / "mc"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _worst(x) -> float:
    return float(worst_signed(x))


def _reference(ex, v, c, cc, out, net, sp, name, step, t_meas, t_skip):
    """Nominal (plain section): small-signal and I_tail at tail 31, 30 and 29 for every code (one session), .tran at
    the three tails per code (one deck per code). Returns the per-code gap r and its tail-current terms (module doc)."""
    tails = (TAIL,) + TAIL_SENS
    cs = [[(k, 0, tc) for k in cc] for tc in tails]
    ss = ex.submit(run_mc_session, v, c, sum(cs, []), [], [0], out, net, sp, name, "nom_ss", step, False, None,
                   t_meas, t_skip)
    tr = [ex.submit(run_mc_session, v, c, [], [(k, 0, tc) for tc in tails], [0], out, net, sp, name,
                    f"nom_tran_c{k}", step, False, None, t_meas, t_skip) for k in cc]
    n = len(cc)
    d = ss.result()["draws"][0]
    f_ss = [d["ss"][j * n:(j + 1) * n] for j in range(len(tails))]
    i_t = [d["iop"][j * n:(j + 1) * n] for j in range(len(tails))]
    f_tr = list(zip(*[t.result()["draws"][0]["tran"] for t in tr]))     # [tail][code]
    gap = [[a - b for a, b in zip(f_tr[j], f_ss[j])] for j in range(len(tails))]
    s1, s2 = [], []
    for k in range(n):   # r(dI) - r(0) = s1 dI + s2 dI^2 through the two lower tail codes
        x = np.array([i_t[j][k] - i_t[0][k] for j in (1, 2)])
        y = np.array([gap[j][k] - gap[0][k] for j in (1, 2)])
        a1, a2 = np.linalg.solve(np.array([x, x ** 2]).T, y)
        s1.append(float(a1))
        s2.append(float(a2))
    return {"codes": cc, "tails": list(tails), "f_ss": list(f_ss[0]), "i_tail": list(i_t[0]),
            "f_tran": list(f_tr[0]), "gap": gap[0], "sens_hz_per_a": s1, "sens2_hz_per_a2": s2,
            "f_ss_other_tails": [list(x) for x in f_ss[1:]], "i_tail_other_tails": [list(x) for x in i_t[1:]],
            "f_tran_other_tails": [list(x) for x in f_tr[1:]], "dnl_tran": step_dnl(f_tr[0])}


def estimate(ref: dict, f_ss: list, i_tail: list) -> list:
    """f_est(k) = f_ss(k) + r(k) + s1(k) dI + s2(k) dI^2, dI = I_tail(k) - I_tail,nom(k) (module doc)."""
    return [f + r + s1 * (i - i0) + s2 * (i - i0) ** 2
            for f, r, s1, s2, i, i0 in zip(f_ss, ref["gap"], ref["sens_hz_per_a"], ref["sens2_hz_per_a2"], i_tail,
                                           ref["i_tail"])]


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def agreement_maxima(track_err: dict, verify_err: dict) -> tuple:
    """(tracking, anchor agreement) of a draw: max |error| over its .tran codes, and over its verification codes
    after the anchor map. Errors are signed, Hz. No .tran code, no verification code (every .tran code an
    anchor) or an error that is not a number raises SimError: an agreement that was not measured is no zero."""
    for what, err in (("tracking", track_err), ("anchor agreement", verify_err)):
        if not err:
            raise SimError(f"mc: no {what} code: the draw has no "
                           f"{'.tran code' if what == 'tracking' else 'verification code besides the two anchors'}")
        bad = {k: e for k, e in err.items() if not _finite(e)}
        if bad:
            raise SimError(f"mc: {what} error at code(s) {', '.join(map(str, bad))} is not a number "
                           f"({', '.join(repr(e) for e in bad.values())})")
    return (max(abs(e) for e in track_err.values()), max(abs(e) for e in verify_err.values()))


def check_draw_agreement(t_max: float, v_max: float, label: str) -> None:
    """Raise SimError when a draw's tracking exceeds TRACK_TOL_HZ or its anchor agreement AGREE_TOL_HZ (a value
    equal to the tolerance passes), or when either is not a number."""
    for what, x in (("tracking", t_max), ("anchor agreement", v_max)):
        if not _finite(x):
            raise SimError(f"mc {label}: {what} error is not a number ({x!r})")
    if t_max > TRACK_TOL_HZ:
        raise SimError(f"mc {label}: tracking error {t_max / 1e3:.0f} kHz exceeds {TRACK_TOL_HZ / 1e3:.0f} "
                       f"kHz: the estimate does not follow this draw's .tran")
    if v_max > AGREE_TOL_HZ:
        raise SimError(f"mc {label}: anchor agreement {v_max / 1e3:.0f} kHz exceeds "
                       f"{AGREE_TOL_HZ / 1e3:.0f} kHz at the verification code")


def check_draw_data(codes: list, tran_idx: list, d: dict, label: str, estimate: bool = True) -> None:
    """A draw's session output as reduce_draw reads it: one small-signal frequency and one tail current per code,
    one .tran frequency per .tran code (at least three: two anchors and a verification code), every one a number
    (estimate False, a direct run: one .tran frequency per code only). Raise SimError naming what is absent or not
    a number."""
    if len(tran_idx) < 3:
        raise SimError(f"mc {label}: {len(tran_idx)} .tran code(s); two anchors and a verification code are needed")
    for key, n, what in ((("ss", len(codes), "small-signal frequency"), ("iop", len(codes), "tail current"))
                         if estimate else ()) + (("tran", len(tran_idx), ".tran frequency"),):
        x = d.get(key)
        if x is None or len(x) != n:
            raise SimError(f"mc {label}: {0 if x is None else len(x)} {what} value(s) for {n} code(s)")
        bad = [i for i, y in enumerate(x) if not _finite(y)]
        if bad:
            at = [codes[i][0] if key != "tran" else codes[tran_idx[i]][0] for i in bad]
            raise SimError(f"mc {label}: {what} at coarse {', '.join(map(str, at))} is not a number "
                           f"({', '.join(repr(x[i]) for i in bad)})")


def reduce_direct(codes: list, s: int, d: dict, label: str, log) -> dict:
    """One draw of a direct run (run_mc direct=True): its .tran frequency at every code, the step DNL from them."""
    check_draw_data(codes, list(range(len(codes))), d, f"{label} seed {s}", estimate=False)
    f = list(d["tran"])
    dnl = step_dnl(f)
    out = {"seed": s, "f": f, "tran": {str(k[0]): x for k, x in zip(codes, f)}, "dnl": dnl,
           "dnl_worst": _worst(dnl), "monotonic": bool(np.all(np.diff(f) < 0))}
    log(f"[mc]   {label} seed {s}: .tran at coarse {' '.join(str(k[0]) for k in codes)}; worst step DNL "
        f"{out['dnl_worst']:+.4f} LSB")
    return out


def reduce_draw(codes: list, tran_idx: list, ref: dict, s: int, d: dict, label: str, log) -> dict:
    """One draw: estimate, tracking and anchor agreement (raise beyond tolerance), mapped frequencies, step DNL.
    tran_idx: indices into codes of the draw's .tran codes, first anchor, last anchor, then the others.
    A figure of the draw absent (fewer values than codes) or not a number raises SimError naming it."""
    check_draw_data(codes, tran_idx, d, f"{label} seed {s}")
    f_est = estimate(ref, d["ss"], d["iop"])
    ft = dict(zip(tran_idx, d["tran"]))
    a0, a1 = tran_idx[0], tran_idx[1]
    track = {i: f_est[i] - ft[i] for i in tran_idx}
    lin = anchor_fit([f_est[a0], f_est[a1]], [ft[a0], ft[a1]])
    f = [correct(x, lin) for x in f_est]
    ver = {i: f[i] - ft[i] for i in tran_idx[2:]}
    t_max, v_max = agreement_maxima(track, ver)
    dnl = step_dnl(f)
    out = {"seed": s, "f": f, "f_est": f_est, "f_ss": d["ss"], "i_tail": d["iop"],
           "tran": {str(codes[i][0]): ft[i] for i in tran_idx}, "track_err_hz": {str(codes[i][0]): e for i, e in
                                                                                 track.items()},
           "verify_err_hz": {str(codes[i][0]): e for i, e in ver.items()}, "tracking_hz": t_max,
           "agreement_hz": v_max, "dnl": dnl, "dnl_worst": _worst(dnl), "monotonic": bool(np.all(np.diff(f) < 0))}
    if len(tran_idx) == len(codes):   # validation: every code by .tran
        out["dnl_tran"] = step_dnl([ft[i] for i in range(len(codes))])
        out["dnl_err"] = float(np.max(np.abs(np.array(dnl) - np.array(out["dnl_tran"]))))
    di = 1e6 * (np.mean(d["iop"]) - np.mean(ref["i_tail"]))
    log(f"[mc]   {label} seed {s}: dI_tail {di:+.1f} uA; .tran codes {' '.join(str(codes[i][0]) for i in tran_idx)}: "
        f"tracking {t_max / 1e3:.0f} kHz (tol {TRACK_TOL_HZ / 1e3:.0f}), anchor agreement {v_max / 1e3:.0f} kHz "
        f"(tol {AGREE_TOL_HZ / 1e3:.0f}); worst step DNL {out['dnl_worst']:+.4f} LSB"
        + (f"; |DNL - DNL(.tran every code)| {out['dnl_err']:.4f} LSB" if "dnl_err" in out else ""))
    check_draw_agreement(t_max, v_max, f"{label} seed {s}")
    return out


def _stats(vals, lim) -> dict:
    a = np.asarray(vals, float)
    passed = [judge(lim, float(x))[0] for x in a]
    return {"n": int(a.size), "mean": float(a.mean()), "sigma": float(a.std(ddof=1)) if a.size > 1 else 0.0,
            "worst": _worst(a), "yield": float(np.mean(passed)), "n_pass": int(sum(passed))}


def _sha256(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_mc(v: dict, runs: int = 40, seed: int = 1, corners=CORNERS, log=_print, coarse_codes=None,
           flavours=(True, False), tail: bool = True, out_dir=None, step: float = STEP, reference=None,
           plots: bool = True, t_meas: float = T_MEAS_MC, t_skip: float = T_SKIP_MC, tran_all: bool = False,
           chunk: int = CHUNK, error_model: bool = True, tail_corners=None, direct: bool = False) -> dict:
    """Mismatch MC; returns (and writes to <out>/mc.json) per corner and figure: per-run values, per-code
    data, summary stats and yields against spec/dco.yaml. reference: the 'reference' entry of an earlier
    result with the same variant, codes, step and windows (its nominal decks are then not rerun).
    tran_all: validation, .tran at every code of every draw (else first, middle, last).
    corners: the step-DNL corners (every bank flavour); tail_corners: the tail DAC's (default: the same).
    direct: every draw's frequency at every code is its own .tran (no nominal reference, no small-signal
    estimate, so no tracking or anchor agreement to hold): for a few codes (the short check's) it costs fewer
    .tran than the estimate's nominal reference; mc.json says so ('method').
    Any part that fails (a session, a draw beyond tolerance, a figure or corner without its runs) raises
    SimError; mc.json is then not written (and one left from an earlier run is gone: removed at the start)."""
    t0 = time.time()
    spec = load_spec()["rows"]
    out = Path(out_dir) if out_dir else mc_dir(v)
    out.mkdir(parents=True, exist_ok=True)
    (out / "mc.json").unlink(missing_ok=True)
    nc = v["tuning_dac"]["coarse_units"]
    cc = list(coarse_codes) if coarse_codes is not None else list(range(nc + 1))
    flav = {("mix" if m else "nomix"): m for m in flavours}
    corners = list(corners) if flav else []
    tcorners = (list(corners) if tail_corners is None else list(tail_corners)) if tail else []
    if not (flav and corners) and not tcorners:
        raise ValueError("mc: nothing to run (no bank flavour at a corner and no tail DAC corner)")
    if flav and len(cc) < 3:
        raise ValueError("mc: give at least three coarse codes (two anchors and a verification code)")
    codes = [(k, 0, TAIL) for k in cc]
    tran_idx = ([0, len(cc) - 1] + ([i for i in range(1, len(cc) - 1)] if tran_all else [len(cc) // 2])
                if not direct else list(range(len(cc))))
    seeds = seeds_for(seed, runs)
    nets = {}
    for fl, m in flav.items():   # sequential, main thread: Hdl21 elaboration is not thread-safe
        nets[fl] = write_dco(v, out / fl, error_model, m)
    log(f"[mc] {v['name']}: {runs} draws (setseed {seeds[0]}..{seeds[-1]}), step DNL at "
        f"{', '.join(corners) or 'no corner'}, coarse codes {cc} (medium 0, tail {TAIL}), flavours "
        f"{', '.join(flav) or 'none'}, .tran per draw at coarse {' '.join(str(cc[i]) for i in tran_idx)}, step "
        f"{step * 1e12:g} ps, skip {t_skip * 1e9:g} ns, window {t_meas * 1e9:g} ns; {chunk} draws per session; "
        f"tail DAC at {', '.join(tcorners) or 'no corner'}")
    reference = {k: dict(x) for k, x in (reference or {}).items()}
    res = {"variant": v["name"], "runs": runs, "seed": seed, "seeds": seeds, "corners": corners,
           "tail_corners": tcorners, "flavours": list(flav),
           "out_dir": str(out), "coarse_codes": cc, "tran_codes": [cc[i] for i in tran_idx], "tran_step": step,
           "tran_skip": t_skip, "tran_window": t_meas,
           "tran_method": MC_METHOD.with_(step=step, t_skip=t_skip, t_meas=t_meas).key(),
           "error_model": error_model, "track_tol_hz": TRACK_TOL_HZ, "agree_tol_hz": AGREE_TOL_HZ,
           "method": ("direct: .tran at every code of every draw" if direct else
                      "estimate anchored on .tran: see digitunebank.mc's docstring"),
           "reference": reference, "dnl": {}, "tail": {},
           "netlists": {fl: {Path(f).name: _sha256(f) for f in nets[fl][:2]} for fl in flav},
           "seconds": {}}
    jobs = [(c, fl) for c in corners for fl in flav]
    chunks = [seeds[i:i + chunk] for i in range(0, len(seeds), chunk)]
    t1 = time.time()
    with ThreadPoolExecutor(64) as ex:
        tails = {ex.submit(run_mc_tail, v, c, seeds, out / "tail"): c for c in tcorners}
        need = [(c, fl) for (c, fl) in jobs if f"{c}/{fl}" not in reference and not direct]
        rf = {(c, fl): ex.submit(_reference, ex, v, c, cc, out / fl, *nets[fl], step, t_meas, t_skip)
              for (c, fl) in need}
        for (c, fl), f in rf.items():
            reference[f"{c}/{fl}"] = r = f.result()
            log(f"[mc] {c} {fl}: nominal .tran {' '.join(f'{x / 1e9:.5f}' for x in r['f_tran'])} GHz; gap .tran - "
                f"small-signal {' '.join(f'{x / 1e6:.2f}' for x in r['gap'])} MHz; tail-current sensitivity "
                f"{' '.join(f'{x / 1e9:+.1f}' for x in r['sens_hz_per_a'])} kHz/uA; nominal step DNL at this "
                f".tran setting {' '.join(f'{x:+.4f}' for x in r['dnl_tran'])}")
        t1 = time.time()
        fut = {}
        for (c, fl) in jobs:
            for j, ch in enumerate(chunks):
                f = ex.submit(run_mc_session, v, c, [] if direct else codes, [codes[i] for i in tran_idx], ch,
                              out / fl, *nets[fl], f"{fl}_{j}", step, True,
                              None if direct else reference[f"{c}/{fl}"]["f_ss"], t_meas, t_skip)
                fut[f] = (c, fl, j, ch)
        done = {}
        draws = {}
        tail_err = []
        for f in as_completed(list(fut) + list(tails)):
            if f in tails:
                c = tails[f]
                try:
                    tr = f.result()
                    tail_draws = [{"seed": s, **d} for s, d in tr["draws"].items()]
                    check_tail_draws(tail_draws, seeds, f"tail DAC {c}")
                except SimError as exc:   # the DNL sessions still finish (their raw data is kept); the run fails
                    tail_err.append(exc)
                    log(f"[mc] tail DAC {c}: FAILED: {exc}")
                    continue
                res["netlists"]["tail"] = {Path(tr["netlist"]).name: _sha256(tr["netlist"])}
                res["seconds"][f"tail_{c}"] = tr["seconds"]
                res["tail"][c] = tail_draws
                log(f"[mc] tail DAC {c}: {runs} draws in {tr['seconds']:.0f} s; worst DNL "
                    f"{_worst([_worst(d['dnl']) for d in tr['draws'].values()]):+.4f} LSB")
                continue
            c, fl, j, ch = fut[f]
            sres = f.result()
            res["seconds"][f"session_{c}_{fl}_{j}"] = sres["seconds"]
            done[(c, fl)] = done.get((c, fl), 0) + len(ch)
            label = f"{c} {fl}"
            log(f"[mc] {label}: runs {ch[0] - seeds[0] + 1}..{ch[-1] - seeds[0] + 1} done "
                f"({done[(c, fl)]}/{runs}), session {sres['seconds']:.0f} s, elapsed {time.time() - t0:.0f} s")
            for s in ch:
                draws.setdefault((c, fl), {})[s] = sres["draws"][s]
                (out / fl).mkdir(parents=True, exist_ok=True)
            for s in ch:   # raises on a draw beyond tolerance (raw data of the finished sessions is kept below)
                try:
                    red = (reduce_direct(codes, s, sres["draws"][s], label, log) if direct else
                           reduce_draw(codes, tran_idx, reference[f"{c}/{fl}"], s, sres["draws"][s], label, log))
                except SimError:
                    _write_raw(out, reference, draws)
                    raise
                res["dnl"].setdefault(c, {}).setdefault(fl, []).append(red)
    _write_raw(out, reference, draws)
    if tail_err:
        raise SimError(f"tail DAC MC failed at {len(tail_err)} corner(s): {tail_err[0]}")
    for c in res["dnl"]:
        for fl in res["dnl"][c]:
            res["dnl"][c][fl].sort(key=lambda r: r["seed"])
    res["seconds"]["reference_wall"] = t1 - t0
    res["seconds"]["sessions_wall"] = time.time() - t1
    res["summary"] = summarize(res, spec)
    res["seconds"]["total"] = time.time() - t0
    if plots:
        make_plots(res, out)
    log(table(res, spec))
    from .check import design_items
    res["design"] = design_items(v)   # which design these figures are of (the datasheet holds it; no layout)
    tmp = out / f".mc.json.{os.getpid()}"
    tmp.write_text(json.dumps(res, indent=1, default=str))
    os.replace(tmp, out / "mc.json")
    log(f"[mc] wrote {out / 'mc.json'}; total {res['seconds']['total']:.0f} s wall")
    return res


def _write_raw(out: Path, reference: dict, draws: dict) -> None:
    """The finished sessions' raw data, per (corner, flavour) (kept also when the run fails)."""
    for (c, fl), dd in draws.items():
        (out / fl / f"raw_{c}.json").write_text(json.dumps({"reference": reference.get(f"{c}/{fl}"), "draws": dd},
                                                           default=str))


def check_tail_draws(draws: list, seeds: list, label: str) -> None:
    """Every seed has its draw, with 32 currents, DNL and INL values that are all numbers; SimError otherwise."""
    got = [d.get("seed") for d in draws]
    if got != list(seeds):
        raise SimError(f"mc {label}: draws of seeds {got}, expected {list(seeds)}")
    for d in draws:
        for key in ("currents", "dnl", "inl"):
            x = d.get(key)
            if not x:
                raise SimError(f"mc {label} seed {d['seed']}: no {key}")
            bad = [i for i, y in enumerate(x) if not _finite(y)]
            if bad:
                raise SimError(f"mc {label} seed {d['seed']}: {key} at code {bad[0]} is not a number ({x[bad[0]]!r})")


def _per_run(res, row, fl, c):
    """Per run: max |value| over the codes (what the spec limit judges); [] when the corner has no runs."""
    if row == "coarse_step_dnl":
        return [abs(r["dnl_worst"]) for r in (res["dnl"].get(c) or {}).get(fl) or []]
    key = {"tail_dac_dnl": "dnl", "tail_dac_inl": "inl"}[row]
    return [abs(_worst(d[key])) for d in res["tail"].get(c) or []]


def asked(res: dict) -> list:
    """[(row, flavour, label, corner)]: every figure and corner the run was asked for (FIGURES)."""
    missing = [k for k in ("runs", "corners", "tail_corners", "flavours", "method") if k not in res]
    if missing:
        raise SimError(f"mc.json has no {', '.join(missing)} (written by an earlier digitunebank mc): run it again")
    return [(row, fl, label, c) for row, fl, label in FIGURES
            for c in (res["tail_corners"] if fl == "tail" else res["corners"] if fl in res["flavours"] else [])]


def summarize(res: dict, spec: dict) -> dict:
    """Statistics per figure and corner asked for; a figure or corner with fewer runs than asked, or a value that
    is not a number, raises SimError (never dropped from the summary)."""
    out = {}
    for row, fl, label, c in asked(res):
        vals = _per_run(res, row, fl, c)
        if len(vals) != res["runs"]:
            raise SimError(f"mc: {label} at {c}: {len(vals)} of {res['runs']} runs")
        bad = [x for x in vals if not _finite(x)]
        if bad:
            raise SimError(f"mc: {label} at {c}: a run's value is not a number ({bad[0]!r})")
        st = _stats(vals, spec[row]["limit"])
        st.update(row=row, flavour=fl, label=label, limit=spec[row]["limit"], unit=spec[row]["unit"],
                  stated=spec[row]["stated"])
        if row == "coarse_step_dnl":
            rr = res["dnl"][c][fl]
            st["monotonic_yield"] = float(np.mean([r["monotonic"] for r in rr]))
            if not res["method"].startswith("direct"):     # a direct run has no estimate to hold
                st["agreement_max_hz"] = max(r["agreement_hz"] for r in rr)
                st["tracking_max_hz"] = max(r["tracking_hz"] for r in rr)
            if all("dnl_err" in r for r in rr):
                st["dnl_err_max"] = max(r["dnl_err"] for r in rr)
            d = np.array([r["dnl"] for r in rr])
            st["per_code_mean"] = d.mean(0).tolist()
            st["per_code_sigma"] = (d.std(0, ddof=1) if len(rr) > 1 else 0 * d[0]).tolist()
        out[f"{row}/{fl}/{c}"] = st
    return out


def table(res: dict, spec: dict | None = None) -> str:
    from .analysis.run import fmt_limit
    lines = [f"\n== Monte Carlo (mismatch, kit *_mm) {res['variant']}: {res['runs']} runs, seed {res['seed']}",
             f"{'figure':22s} {'corner':12s} {'mean':>9s} {'sigma':>9s} {'worst':>9s} {'yield':>7s} "
             f"{'limit':>12s}  requirement"]
    for key, st in res["summary"].items():
        c = key.split("/")[-1]
        lines.append(f"{st['label']:22s} {c:12s} {st['mean']:9.5f} {st['sigma']:9.5f} {st['worst']:9.5f} "
                     f"{100 * st['yield']:6.1f}% {fmt_limit(st['limit'], st['unit']):>12s}  {st['stated']}")
    lines.append("(statistics of max |value| over the codes of each run; worst: largest over runs; yield: runs inside "
                 "the limit)")
    for key, st in res["summary"].items():
        if "tracking_max_hz" in st:
            lines.append(f"{st['label']} {key.split('/')[-1]}: max tracking {st['tracking_max_hz'] / 1e3:.0f} kHz "
                         f"(tol {res['track_tol_hz'] / 1e3:.0f}), max anchor agreement {st['agreement_max_hz'] / 1e3:.0f}"
                         f" kHz (tol {res['agree_tol_hz'] / 1e3:.0f}), monotonic in {100 * st['monotonic_yield']:.0f} % of runs"
                         + (f", max |DNL - DNL(.tran every code)| {st['dnl_err_max']:.4f} LSB" if "dnl_err_max" in st
                            else ""))
    return "\n".join(lines)


def make_plots(res: dict, out: Path) -> list:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    paths = []
    for key, st in res["summary"].items():
        row, fl, c = key.split("/")
        vals = _per_run(res, row, fl, c)
        fig, ax = plt.subplots(figsize=(4, 3), dpi=100)
        ax.hist(vals, bins=min(20, max(5, len(vals) // 2)))
        ax.set_xlabel(f"max |{st['label']}| per run ({st['unit']})")
        ax.set_ylabel("runs")
        ax.set_title(f"{c}: {st['n']} runs", fontsize=9)
        fig.tight_layout()
        p = out / f"hist_{row}_{fl}_{c}.png"
        fig.savefig(p)
        plt.close(fig)
        paths.append(p)
    for c in res["corners"]:
        series = []
        for fl, rr in res["dnl"].get(c, {}).items():
            series.append((f"step DNL {fl}", np.array([r["dnl"] for r in rr]), res["coarse_codes"][:-1], "step_dnl_" + fl))
        if res["tail"].get(c):
            for k in ("dnl", "inl"):
                series.append((f"tail DAC {k.upper()}", np.array([d[k] for d in res["tail"][c]]),
                               list(range(len(res["tail"][c][0][k]))), "tail_" + k))
        for label, d, x, tag in series:
            fig, ax = plt.subplots(figsize=(4, 3), dpi=100)
            ax.fill_between(x, d.min(0), d.max(0), alpha=0.3, label="min..max")
            ax.plot(x, d.mean(0), "k-", lw=1, label="mean")
            if len(d) > 1:
                s = d.std(0, ddof=1)
                ax.plot(x, d.mean(0) + 3 * s, "r--", lw=0.8, label="mean ± 3σ")
                ax.plot(x, d.mean(0) - 3 * s, "r--", lw=0.8)
            ax.set_xlabel("code (step k: k -> k+1)" if "step" in tag else "code")
            ax.set_ylabel("LSB")
            ax.set_title(f"{label} @ {c}: {len(d)} runs", fontsize=9)
            ax.legend(fontsize=6)
            fig.tight_layout()
            p = out / f"env_{tag}_{c}.png"
            fig.savefig(p)
            plt.close(fig)
            paths.append(p)
    return paths


# spec row -> the MC figure the check holds it at (bit mixing for the step DNL), and the netlist group it measured
MC_FIGURE = {"coarse_step_dnl": "mix", "tail_dac_dnl": "tail", "tail_dac_inl": "tail"}


class McInputError(ValueError):
    """mc.json cannot stand for a matching row: absent, unreadable, of another variant or design, or without the
    runs at a corner (the message names the file and what is wrong)."""


def load_mc(path) -> dict:
    """mc.json as run_mc wrote it; McInputError when it is absent, does not read as JSON or lacks a part the check
    reads (variant, runs, seed, corners, tail_corners, dnl, tail, netlists)."""
    p = Path(path)
    if not p.is_file():
        raise McInputError(f"no Monte Carlo result {p}")
    try:
        res = json.loads(p.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise McInputError(f"{p} does not read as JSON (truncated or garbled: {exc})") from exc
    if not isinstance(res, dict):
        raise McInputError(f"{p} is not a Monte Carlo result (a JSON {type(res).__name__}, not an object)")
    missing = [k for k in ("variant", "runs", "seed", "corners", "tail_corners", "dnl", "tail", "netlists")
               if k not in res]
    if missing:
        raise McInputError(f"{p} has no {', '.join(missing)}")
    if not isinstance(res["runs"], int) or isinstance(res["runs"], bool) or res["runs"] < 1:
        raise McInputError(f"{p}: runs {res['runs']!r} is not a positive count")
    res["path"] = str(p)
    return res


def figure_worst(res: dict, row: str, corner: str) -> float:
    """The MC worst of a spec row at a corner, from mc.json's per-run data: the largest max |value| over the codes
    of each run (unsigned: what a max_abs limit judges). McInputError when the corner has no runs of the figure,
    fewer than the run's count, or a value that is not a number."""
    fl = MC_FIGURE[row]
    p = res.get("path", "mc.json")
    if fl == "tail":
        per = res["tail"].get(corner) if isinstance(res["tail"], dict) else None
        key = {"tail_dac_dnl": "dnl", "tail_dac_inl": "inl"}[row]
        items = [(d.get("seed") if isinstance(d, dict) else None, d.get(key) if isinstance(d, dict) else None)
                 for d in per or []]
    else:
        per = res["dnl"].get(corner) if isinstance(res["dnl"], dict) else None
        per = per.get(fl) if isinstance(per, dict) else None
        items = [(r.get("seed") if isinstance(r, dict) else None, r.get("dnl") if isinstance(r, dict) else None)
                 for r in per or []]
    if not isinstance(per, list) or not items:
        raise McInputError(f"no Monte Carlo runs of {row} at {corner} in {p}")
    if len(items) != res["runs"]:
        raise McInputError(f"{p}: {len(items)} of {res['runs']} runs of {row} at {corner}")
    worst = 0.0
    for seed, vals in items:
        if not isinstance(vals, list) or not vals or not all(_finite(x) for x in vals):
            raise McInputError(f"{p}: {row} at {corner}, run seed {seed}: the per-code values are not numbers "
                               f"({json.dumps(vals)[:80]})")
        worst = max(worst, max(abs(x) for x in vals))
    return worst


def netlist_files(v: dict, flavour: str, folder) -> list:
    """The netlist files a bench of the given group writes into `folder` for this variant (netlists.write_dco with
    the error model, bit mixing on for 'mix' and off for 'nomix', and its spiral model; the tail DAC for 'tail'):
    what a check compares with mc.json's hashes. Nothing is written here."""
    folder = Path(folder)
    from .netlists import _BUILD
    with _BUILD:   # Hdl21 is not thread-safe
        if flavour == "tail":
            from .cells.tail_dac import params_from_variant, tail_dac
            return [folder / f"{tail_dac(params_from_variant(v)).name}.spice"]
        from .cells import dco as dco_cell
        name = dco_cell.dco(dco_cell.params_from_variant(v, True, flavour == "mix")).name
    return [folder / f"{name}.spice", folder / "dtb_spiral.spice"]


def netlist_mismatch(res: dict, flavour: str, files: list) -> str | None:
    """Why mc.json did not measure these netlist files (a file absent, another name or another sha256), or None
    when it measured exactly them."""
    p = res.get("path", "mc.json")
    had = res["netlists"].get(flavour) if isinstance(res["netlists"], dict) else None
    if not had:
        return f"{p} records no {flavour} netlist"
    absent = [str(f) for f in files if not Path(f).is_file()]
    if absent:
        return f"the check's netlist {', '.join(absent)} is not there"
    now = {Path(f).name: _sha256(f) for f in files}
    if set(now) != set(had):
        return f"{p} measured {', '.join(sorted(had))}, the check runs {', '.join(sorted(now))}"
    diff = [n for n in sorted(now) if had[n] != now[n]]
    if diff:
        return (f"{p} measured another netlist: {', '.join(f'{n} sha256 {str(had[n])[:12]} there, {now[n][:12]} now' for n in diff)}"
                " (the design changed since the Monte Carlo ran)")
    return None


def cmd_mc(v: dict, runs: int = 40, seed: int = 1, **kw) -> int:
    """CLI hook: 0 when every MC figure has 100 % yield against its spec limit, 1 otherwise or on a failed run.
    The tail DAC runs at TAIL_CORNERS unless told."""
    kw.setdefault("tail_corners", TAIL_CORNERS)
    try:
        res = run_mc(v, runs=runs, seed=seed, **kw)
    except SimError as exc:
        print(f"[mc] FAIL: {exc}")
        return 1
    ok = all(st["yield"] == 1.0 for st in res["summary"].values())
    print(f"[mc] {'all figures at 100 % yield' if ok else 'yield below 100 % on at least one figure'}")
    return 0 if ok else 1


def main(argv=None) -> int:
    import argparse
    from .variant import load_variant
    ap = argparse.ArgumentParser(prog="python -m digitunebank.mc", description="mismatch Monte Carlo (issue 4)")
    ap.add_argument("variant", nargs="?", default="dco2g4")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--tail-corners", default=",".join(TAIL_CORNERS))
    ap.add_argument("--flavours", default="mix,nomix")
    ap.add_argument("--no-tail", action="store_true", help="skip the tail DAC")
    ap.add_argument("--tran-all", action="store_true",
                    help="validation: .tran at every code of every draw (written to <build>/mc/validate)")
    ap.add_argument("--show", action="store_true",
                    help="print the table of the last run (mc.json; with --tran-all the validation's) and exit")
    a = ap.parse_args(argv)
    v = load_variant(a.variant)
    if a.show:
        p = (mc_dir(v) / "validate" if a.tran_all else mc_dir(v)) / "mc.json"
        try:
            res = load_mc(p)
            res["summary"] = summarize(res, load_spec()["rows"])
        except (McInputError, SimError) as exc:
            print(f"[mc] FAIL: {exc}")
            return 1
        print(table(res, load_spec()["rows"]))
        print(f"[mc] {p.relative_to(build_dir(v).parent.parent) if p.is_absolute() else p}: {res['runs']} runs, "
              f"seed {res['seed']}, wall {res['seconds']['total']:.0f} s")
        return 0
    kw = dict(corners=tuple(a.corners.split(",")), flavours=tuple(f == "mix" for f in a.flavours.split(",")),
              tail=not a.no_tail, tran_all=a.tran_all, tail_corners=tuple(a.tail_corners.split(",")))
    if a.tran_all:
        kw["out_dir"] = mc_dir(v) / "validate"
    return cmd_mc(v, a.runs, a.seed, **kw)


if __name__ == "__main__":
    raise SystemExit(main())
