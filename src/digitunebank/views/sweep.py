"""Transistor-level sweep that feeds the Verilog-A model's tables: the pre-layout top, or (views/post.py) the
extracted tile once `check --post-layout` has measured its coarse line, in the same format.

Bench: benches/freq.freq_deck (the .tran of the check, benches/method.SIGNOFF: 2 ps step with the trapezoid's
phase error corrected, KLU, the middle periods of the 8 ns + 12 ns window, 0.2 V kick),
the DCO top with bit mixing and the pre-layout position error model (as the check's step-DNL sweep), plus
one extra measurement: the output common mode. Points (corner tt_27_1v80 unless told):

    coarse   0..Nc at medium 0, tail 31            -> frequency / amplitude / current vs coarse code
    medium   1..Nm at coarse Nc/2, tail 31         -> medium correction (capacitance domain)
    tail     TAIL_CODES at coarse 0, Nc/2, Nc, medium 0 -> frequency / amplitude / current vs tail code
    check    a few codes off those lines           -> validation only, never used by the tables

A code that does not oscillate (no zero crossings measured) is stored with f = None. A run whose deck did not print
what it promises (sweep_row: amp_end, which the deck measures whatever the oscillation; amplitude, current and
common mode wherever it measured a frequency; a figure that is not a number) is stored with an `error`, as a run
that failed: never a table point, never a pass.
"""
from __future__ import annotations

import hashlib
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches.freq import code_bits, freq_deck
from ..benches.method import SIGNOFF
from ..benches.settle import probe_cell, settled_codes
from ..netlists import write_dco
from ..ngspice import SimError, run_deck
from ..variant import build_dir

TAIL_FULL = 31
TAIL_CODES = (0, 2, 4, 8, 12, 16, 20, 24, 28)
CORNER = "tt_27_1v80"


def sweep_points(v: dict) -> list:
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    ref = nc // 2
    pts = [("coarse", c, 0, TAIL_FULL) for c in range(nc + 1)]
    pts += [("medium", ref, m, TAIL_FULL) for m in range(1, nm + 1)]
    pts += [("tail", ref, 0, t) for t in TAIL_CODES]
    pts += [("tail", c, 0, t) for c in (0, nc) for t in TAIL_CODES if t >= 4]
    pts += [("check", 2, min(2, nm), TAIL_FULL), ("check", max(nc - 2, 0), min(3, nm), 20),
            ("check", max(nc - 1, 0), min(1, nm), 12)]
    return pts


def check_sweep_points(v: dict) -> list:
    """The subset of sweep_points(v) that still makes the model's tables and keeps every off-line check code (the
    short sweep of the tests, about half the runs): the coarse codes around each check code's effective code
    (c and c + 1) and the tail lines' coarse codes, the check codes' medium codes, the tail lines at the check
    codes' tails. The check codes stay out of the tables, so they still measure what the separable model misses
    (coarse-medium coupling, the quadratic across the tail lines); the interpolation between table points of a
    line (coarse, medium or tail) is not exercised by them, as the full sweep's lines are denser."""
    pts = sweep_points(v)
    nc = v["tuning_dac"]["coarse_units"]
    checks = [p for p in pts if p[0] == "check"]
    lines = {c for k, c, m, t in pts if k == "tail"}
    coarse = lines | {c for _, c, _, _ in checks} | {min(c + 1, nc) for _, c, m, _ in checks if m}
    mediums = {m for _, _, m, _ in checks}
    tails = {t for _, _, _, t in checks if t != TAIL_FULL} or set(TAIL_CODES)   # the model needs tail lines
    keep = {"coarse": lambda c, m, t: c in coarse, "medium": lambda c, m, t: m in mediums,
            "tail": lambda c, m, t: t in tails, "check": lambda c, m, t: True}
    return [p for p in pts if keep[p[0]](*p[1:])]


def default_sweep_path(v: dict, kind: str = "pre") -> Path:
    return build_dir(v) / "views" / f"sweep_{kind}.json"


def extra_lines(f_guess: float = 2.4e9, method=SIGNOFF) -> str:
    """More .control lines for a freq deck (freq_deck's `extra`): the output common mode (over the frequency's
    periods), and the amplitude over the last 2 ns of the run (a decaying start is not an oscillation)."""
    t_end = method.t_stop(f_guess)
    return ("let vcm = (v(outp) + v(outn)) / 2\n"
           "meas tran vcmavg avg vcm from=t0 to=t1\n"
           "echo RESULT vcm $&vcmavg\n"
           f"meas tran vmax2 max vd from={t_end - 2e-9:.4g}\n"
           f"meas tran vmin2 min vd from={t_end - 2e-9:.4g}\n"
           "let amp2 = (vmax2 - vmin2) / 2\n"
           "echo RESULT amp_end $&amp2\n")


def run_sweep(v: dict, out: Path | None = None, corner_name: str = CORNER, workers: int | None = None, netlist=None,
              label: str | None = None, log=print, points: list | None = None, sha: str | None = None,
              f_guess: float = 2.4e9) -> Path:
    """Run the sweep (as many ngspice as the job queue has workers) and write it as JSON; returns its path.

    netlist: None for the pre-layout top (write_dco, mixing on, error model), or (netlist path, spiral model
    path, subcircuit name) of another netlist with the top's pin order (e.g. post-layout extraction); label
    says in the file what it was. points: a subset of sweep_points(v) (default all). Points of an earlier run
    with the same key are reused: the netlist text, or `sha` where the text is not stable (Magic numbers
    extracted nodes differently run to run). f_guess sizes the measurement window (freq_deck)."""
    out = Path(out) if out else default_sweep_path(v)
    work = out.parent / f"sweep_{corner_name}"
    if netlist is not None:      # decks beside the netlist they include by name
        work = Path(netlist[0]).parent
    if netlist is None:
        net, sp, name = write_dco(v, work, True, True)
        label = label or "pre-layout .tran (benches/freq.freq_deck, bit mixing on, pre-layout error model)"
    else:
        net, sp, name = netlist
        label = label or f"{name} .tran (benches/freq.freq_deck)"
    sha = sha or hashlib.sha1((Path(net).read_text() + Path(sp).read_text()).encode()).hexdigest()[:16]
    pts = points if points is not None else sweep_points(v)
    t0 = time.time()
    cached = {}
    old = {}
    if out.exists():    # reuse points of an earlier run of the same netlist and corner
        try:
            old = load_sweep(out)
        except SweepError as exc:       # nothing reused: every point runs again
            log(f"[views] {exc}: no point reused")
    if old:
        if (old.get("corner") == corner_name and old.get("netlist_sha") == sha and old.get("method") == SIGNOFF.key()
                and old.get("f_guess", 2.4e9) == f_guess):
            cached = {(r["coarse"], r["medium"], r["tail"]): r for r in old["points"] if not r.get("error")}

    extra = extra_lines(f_guess)
    todo = list(dict.fromkeys(p[1:] for p in pts if p[1:] not in cached))     # codes, once each
    # codes with an OFF bank cell start its floating nodes settled (benches/settle.settled_codes, all at once)
    off = [code for code in todo if SIGNOFF.settled and probe_cell(net, name, code_bits(v, *code)) is not None]

    def plain(code):
        c, m, t = code
        deck = freq_deck(v, corner_name, net, sp, name, c, m, t, f_guess=f_guess, method=SIGNOFF, extra=extra)
        try:
            return run_deck(deck, work / f"sw_c{c}_m{m}_t{t}.sp")
        except SimError as exc:
            return exc

    def row_of(p, r):
        kind, c, m, t = p
        if (c, m, t) in cached:
            return dict(cached[(c, m, t)], kind=kind)
        return sweep_row(kind, (c, m, t), r, log)

    with ThreadPoolExecutor(workers or max(1, len(todo))) as ex:   # None: the job queue bounds the load
        fs = ex.submit(settled_codes, v, corner_name, net, sp, name, off, work, SIGNOFF, f_guess, "sw", extra,
                       ()) if off else None
        fp = {code: ex.submit(plain, code) for code in todo if code not in off}
        got = dict(zip(off, fs.result())) if fs else {}
        got.update({code: f.result() for code, f in fp.items()})
    rows = [row_of(p, got.get(p[1:])) for p in pts]
    doc = dict(variant=v["name"], corner=corner_name, source=label, netlist=name, netlist_sha=sha, step_s=SIGNOFF.step,
               method=SIGNOFF.key(),
               f_guess=f_guess, seconds=round(time.time() - t0, 1), points=rows)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1))
    return out


OSC_AMP_MIN = 0.05     # V: a point oscillates from this amplitude up (inclusive)
OSC_HELD_MIN = 0.5     # the last 2 ns keep at least this fraction of the window's amplitude (inclusive)
FIGURES = ("f", "amp", "idd", "vcm", "amp_end")    # what a sweep deck prints (RESULT lines) and a point stores
ABSENT_HELD = "amp_end_absent"   # a point whose bench does not measure amp_end names why under this key


class SweepError(ValueError):
    """A sweep file that is missing, does not parse, or holds a figure that is not a number."""


def number(x):
    """x as a float when it is a finite real number, else None (missing, text, NaN, infinite)."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        return None
    return float(x)


def oscillates(r: dict) -> bool:
    """A point oscillates when it has a frequency, an amplitude >= 50 mV and the amplitude of the last 2 ns is at
    least half of the whole window's. A point without a held amplitude (amp_end) does not oscillate, unless its
    row names (ABSENT_HELD) why its bench does not measure it (the post-layout check's coarse line, views/post.py).
    A figure that is not a number counts as missing."""
    f, amp, held = number(r.get("f")), number(r.get("amp")), number(r.get("amp_end"))
    if f is None or amp is None or amp < OSC_AMP_MIN:
        return False
    if held is None:
        return r.get("amp_end") is None and bool(r.get(ABSENT_HELD))
    return held >= OSC_HELD_MIN * amp


def figure_problems(vals: dict, deck: str) -> list:
    """What a sweep deck's printed figures lack: amp_end (measured from a fixed time, so printed whatever the
    oscillation), any figure printed that is not a number, and amplitude, current and common mode where a
    frequency was measured (over the same periods). [] when the run printed what it promises."""
    out = []
    for k in FIGURES:
        if vals.get(k) is not None and number(vals[k]) is None:
            out.append(f"{deck}: RESULT {k} is not a number ({vals[k]!r})")
    if vals.get("amp_end") is None:
        out.append(f"{deck}: RESULT amp_end missing (the deck prints it whatever the oscillation)")
    if number(vals.get("f")) is not None:
        out += [f"{deck}: RESULT {k} missing where a frequency was measured" for k in ("amp", "idd", "vcm")
                if vals.get(k) is None]
    return out


def sweep_row(kind: str, code: tuple, r, log=print) -> dict:
    """One sweep point from its run. r: the deck's SimResult, a settled start's {"res": SimResult, "settle": ...}
    (benches/settle.settled_codes), or the SimError of a run that failed. A failed run, or one whose deck did not
    print what it promises (figure_problems), is stored with `error` (views fails it; the cache never reuses it);
    a point that does not oscillate is stored with f = None."""
    c, m, t = code
    st = None
    if isinstance(r, Exception):     # kept as not oscillating, never reused from the cache
        vals, sec = dict(dict.fromkeys(FIGURES), error=str(r)[:200]), 0.0
        log(f"[views] sweep c{c} m{m} t{t}: {r}")
    else:
        res, st = (r["res"], r["settle"]) if isinstance(r, dict) else (r, None)
        vals = {k: res.values.get(k) for k in FIGURES}
        sec = res.seconds
        bad = figure_problems(vals, Path(res.deck).name)
        if bad:
            vals = dict({k: number(x) for k, x in vals.items()}, error="; ".join(bad)[:400])
            log(f"[views] sweep c{c} m{m} t{t}: {'; '.join(bad)}")
    if not oscillates(vals):
        vals["f"] = None          # no oscillation measured
    row = dict(kind=kind, coarse=c, medium=m, tail=t, **vals, seconds=round(sec, 1))
    if st:
        row["settled_levels"] = [round(x, 5) for x in st["level"]]
    log(f"[views] sweep {kind:6s} c{c} m{m} t{t}: f={row['f']} amp={row['amp']} idd={row['idd']}")
    return row


def load_sweep(path) -> dict:
    """A sweep file (run_sweep's JSON). SweepError naming the file when it is missing, does not parse, has no
    points, or a point lacks its code or holds a figure that is not a number (None is a figure not measured)."""
    path = Path(path)
    try:
        doc = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise SweepError(f"sweep file {path}: missing or unreadable ({exc})") from exc
    if not isinstance(doc, dict) or not isinstance(doc.get("points"), list) or not doc["points"]:
        raise SweepError(f"sweep file {path}: no 'points' list")
    for i, r in enumerate(doc["points"]):
        if not isinstance(r, dict) or any(not isinstance(r.get(k), int) for k in ("coarse", "medium", "tail")) \
                or "kind" not in r:
            raise SweepError(f"sweep file {path}: point {i} has no kind and (coarse, medium, tail) code: {r!r}")
        bad = [k for k in FIGURES if r.get(k) is not None and number(r[k]) is None]
        if bad:
            raise SweepError(f"sweep file {path}: point c{r['coarse']} m{r['medium']} t{r['tail']}: "
                             + ", ".join(f"{k} is not a number ({r[k]!r})" for k in bad))
    return doc
