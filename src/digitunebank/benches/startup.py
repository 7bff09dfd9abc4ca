"""Start-up transient of the DCO top at its hardest code.

Hardest code: every coarse unit and every medium cell on (largest tank C, lowest tank Q, lowest Rp), tail code
`tail_dac.nominal_code` (the amplitude loop starts from it). Ideal sources only: vdd and the code drivers.

Kick: `.ic v(outp)=vdd+0.5 mV v(outn)=vdd-0.5 mV` (1 mV differential) WITHOUT `uic`: ngspice solves the operating
point with the two tank nodes held there, so every bias (tail DAC reference, mirrors, floating switch nodes)
starts settled, then releases the tank at t = 0. Holding the tank's differential voltage across the spiral's
series resistance also leaves a DC differential current in the coil (1 mV / 11 Ohm ~ 90 uA for dco2g4), and that
current carries most of the kick's energy: the first full half cycle peaks near 10 mV (measured, reported as
`amp_kick`; it includes half a cycle of growth). So the effective kick is ~10 mV differential.

maxstep = STEP (4 ps, trap), KLU, only v(outp), v(outn) and i(vdd) saved (benches/method.SIGNOFF's solver and
`.save`; the envelope needs no frequency correction); runs T_STOP (40 ns). The step was 2 ps: at 4 ps t90 stays
within STEP_T90_TOL (1 %) of the 2 ps figure (this bench at both steps: +0.06 % ss_125 and +0.03 % ss_m40 pre-layout,
+0.03 % on the extracted tile at ss_125; final amplitude within 0.004 %; half the time points: tile 99.8 -> 56.5 s
CPU; held by tests/test_method.py at ss_125). KLU and the `.save` leave the 2 ps result unchanged to the last digit
(t90 3.1971 ns at ss_125). Envelope: the peak |v(outp)-v(outn)| of every half cycle (between zero crossings).
amp_final: mean envelope over the last 1 ns. t90: first time the envelope reaches 90 % of amp_final (linear between
half-cycle peaks). Oscillates: amp_final >= 0.1 V and >= 2x amp_kick.
Settled: the envelope moved < 2 % over the last 2 ns (otherwise amp_final is not final and t90 is None).
A waveform that does not read (file missing, no samples, fewer than two columns, a value that is not a finite
number), a run that stopped early, or a verdict input that is missing or not a number raises SimError naming it.
"""
from __future__ import annotations

import math
import warnings
from pathlib import Path

import numpy as np

from ..corners import corner
from ..netlists import write_dco
from ..ngspice import SimError, lib_line, run_deck
from .freq import code_bits
from .method import SIGNOFF

STEP = 4e-12
STEP_T90_TOL = 0.01   # t90 at STEP within this (relative, inclusive) of t90 at 2 ps (tests/test_method.py)
T_STOP = 40e-9
KICK = 1e-3           # differential .ic (V): held in the op, it leaves ~10 mV-equivalent in the tank (see above)
T_FINAL = 1e-9        # final amplitude: mean envelope over the last ns
AMP_MIN = 0.1         # below this final amplitude (V, differential peak) it does not oscillate
GROWTH_MIN = 2.0      # ... nor below this many times the kick's first half-cycle peak
DRIFT_MAX = 0.02      # settled: the envelope moved less than this (relative) over the last 2 ns
T_DONE = 0.99         # a transient that stopped before this fraction of T_STOP did not run


def _figure(name: str, x) -> float:
    """x as a finite number, else SimError naming the start-up figure that is missing or not a number."""
    if x is None or isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)) \
            or not math.isfinite(x):
        raise SimError(f"start-up verdict: {name} is {x!r}, not a finite number (missing or unread)")
    return float(x)


def startup_verdict(amp_final: float, amp_kick: float, drift: float) -> tuple:
    """(oscillates, settled): amp_final >= AMP_MIN and >= GROWTH_MIN x amp_kick (inclusive); drift < DRIFT_MAX
    (strict: an envelope that moved 2 % is not settled). An input that is None or not a finite number raises
    SimError naming it."""
    amp_final, amp_kick, drift = (_figure(n, x) for n, x in (("amp_final", amp_final), ("amp_kick", amp_kick),
                                                             ("drift", drift)))
    return bool(amp_final >= AMP_MIN and amp_final >= GROWTH_MIN * amp_kick), bool(drift < DRIFT_MAX)


def step_agrees(t90: float, t90_fine: float) -> bool:
    """t90 at STEP within STEP_T90_TOL (relative, inclusive) of t90 at a finer step. A t90 that is None (the run
    never reached 90 % of its final amplitude) or not a finite number raises SimError naming which."""
    return abs(_figure("t90", t90) / _figure("t90 at the finer step", t90_fine) - 1) <= STEP_T90_TOL


def transient_complete(t_end: float) -> bool:
    """The transient reached T_DONE x T_STOP (inclusive); shorter means ngspice stopped early (a failed run).
    A t_end that is None or not a finite number raises SimError."""
    return _figure("t_end", t_end) >= T_DONE * T_STOP


def read_waveform(path: Path) -> tuple:
    """(t, vd) from the deck's wrdata file (time, v(outp)-v(outn) columns). SimError, naming the file, when it is
    missing, does not read as numbers, has fewer than two samples or two columns, or holds a value that is not a
    finite number."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path.name}: waveform file missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")     # an empty file: numpy warns, the shape below says it
            data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimError(f"{path.name}: waveform file unreadable: {exc}") from exc
    if data.shape[0] < 2:
        raise SimError(f"{path.name}: waveform file holds {data.shape[0]} sample(s), want the whole transient")
    if data.shape[1] < 2:
        raise SimError(f"{path.name}: waveform file has {data.shape[1]} column(s), want time and v(outp)-v(outn)")
    bad = np.flatnonzero(~np.isfinite(data[:, :2]).all(axis=1))
    if len(bad):
        raise SimError(f"{path.name}: sample {bad[0] + 1} {data[bad[0], :2].tolist()} is not a finite number")
    return data[:, 0], data[:, 1]

DECK = """* DCO start-up bench: {name}, corner {corner}, coarse {coarse} medium {medium} tail {tail}
* kick: .ic {kick_mv} mV differential, operating point solved with the tank held (no uic); maxstep {step}
{lib}
.include {spiral}
.include {netlist}
.temp {temp}
{options}
vdd vdd 0 {vdd}
vss vss 0 0
{drivers}
xdco outp outn vdd vss {pins} {name}
.ic v(outp)={vkp} v(outn)={vkn}
{save}
.tran {step} {tstop} 0 {step}
.control
run
let vd = v(outp) - v(outn)
wrdata {dat} vd
meas tran idd avg i(vdd) from={tfin}
let icore = -idd
echo RESULT idd $&icore
echo RESULT done 1
.endc
.end
"""


def worst_code(v: dict) -> tuple:
    td = v["tuning_dac"]
    return td["coarse_units"], td["medium_cells"], v["tail_dac"]["nominal_code"]


def envelope(t: np.ndarray, vd: np.ndarray) -> tuple:
    """Half-cycle peaks of |vd|: (times, amplitudes)."""
    s = np.signbit(vd)
    idx = np.flatnonzero(s[1:] != s[:-1]) + 1        # first sample after each zero crossing
    bounds = np.concatenate([[0], idx])   # the last, unfinished half cycle is left out
    tp, ap = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        if b - a < 2:
            continue
        k = a + int(np.argmax(np.abs(vd[a:b])))
        tp.append(t[k])
        ap.append(abs(vd[k]))
    return np.asarray(tp), np.asarray(ap)


def analyse(t: np.ndarray, vd: np.ndarray) -> dict:
    tp, ap = envelope(t, vd)
    tend = t[-1]
    # initial disturbance: peak of the first full half cycle (the .ic plus the coil's held DC current)
    amp_kick = float(ap[1]) if len(ap) > 1 else float(np.max(np.abs(vd)))
    last = ap[tp >= tend - T_FINAL]
    amp_final = float(last.mean()) if len(last) else float(np.max(np.abs(vd[t >= tend - T_FINAL])))
    early = ap[(tp >= tend - 2e-9) & (tp < tend - 1.5e-9)]
    late = ap[tp >= tend - 0.5e-9]
    drift = abs(late.mean() / early.mean() - 1) if len(early) and len(late) else 1.0
    oscillates, settled = startup_verdict(amp_final, amp_kick, drift)
    t90 = None
    if oscillates and settled:
        above = np.flatnonzero(ap >= 0.9 * amp_final)
        k = int(above[0])
        if k == 0:
            t90 = float(tp[0])
        else:   # interpolate between the half-cycle peaks either side of the 90 % level
            a0, a1 = ap[k - 1], ap[k]
            t90 = float(tp[k - 1] + (0.9 * amp_final - a0) / (a1 - a0) * (tp[k] - tp[k - 1]))
    # small-signal growth rate: slope of ln(envelope) while it is below 30 % of the final amplitude
    sel = (np.arange(len(ap)) >= 1) & (ap < 0.3 * amp_final)
    growth = float(np.polyfit(tp[sel], np.log(ap[sel]), 1)[0] * 1e-9) if sel.sum() >= 3 else None
    return {"t90": t90, "amp_final": amp_final, "amp_kick": amp_kick, "growth_per_ns": growth,
            "oscillates": oscillates,
            "settled": settled, "drift_last_2ns": float(drift), "env_t": tp, "env_a": ap}


def plot(path: Path, t, vd, tp, ap, r: dict, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    ax.plot(t * 1e9, vd, lw=0.3, color="0.6", label="v(outp)-v(outn)")
    ax.plot(tp * 1e9, ap, lw=1.0, color="C0", label="envelope")
    ax.axhline(0.9 * r["amp_final"], ls=":", color="C1", lw=0.8, label="90 % of final")
    if r["t90"] is not None:
        ax.axvline(r["t90"] * 1e9, ls="--", color="C3", lw=0.8, label=f"t90 = {r['t90'] * 1e9:.2f} ns")
    ax.set_xlabel("t (ns)")
    ax.set_ylabel("V (diff)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def run_startup(v: dict, corner_name: str, out_dir, save_plot=None, log=print, step=None) -> dict:
    """Start-up at the hardest code (step: max step, default STEP). Returns t90 (s, None if it does not settle),
    amp_final (V, differential peak), oscillates, plus amp_kick, settled, idd, seconds, code. Saves a PNG at ss cold
    (or if save_plot)."""
    out_dir = Path(out_dir)
    step = step or STEP
    c = corner(corner_name)
    net, sp, name = write_dco(v, out_dir, corner=corner_name)   # write_dco holds the one elaboration lock
    cc, mc, tc = worst_code(v)
    bits = code_bits(v, cc, mc, tc)
    tag = f"startup_{name}_{corner_name}"
    dat = f"{tag}.dat"
    deck = DECK.format(name=name, corner=corner_name, coarse=cc, medium=mc, tail=tc, lib=lib_line(c.process),
                       spiral=sp.name, netlist=net.name, temp=c.temp_c, vdd=c.vdd,
                       drivers="\n".join(f"v{p} {p} 0 {c.vdd if b else 0}" for p, b in bits.items()),
                       pins=" ".join(bits), vkp=c.vdd + KICK / 2, vkn=c.vdd - KICK / 2, step=f"{step:.3g}",
                       options=SIGNOFF.options(), save=SIGNOFF.save(),
                       kick_mv=f"{KICK * 1e3:g}",
                       tstop=f"{T_STOP:.4g}", dat=dat, tfin=f"{T_STOP - T_FINAL:.4g}")
    log(f"[sim] start-up  {name} @ {corner_name}: coarse {cc} medium {mc} tail {tc}, .ic kick {KICK * 1e3:g} mV diff, "
        f"maxstep {step * 1e12:.0f} ps, {T_STOP * 1e9:.0f} ns")
    (out_dir / dat).unlink(missing_ok=True)     # the waveform read below is this run's, never an earlier one's
    res = run_deck(deck, out_dir / f"{tag}.sp", expect=("done",))
    t, vd = read_waveform(out_dir / dat)
    if not transient_complete(t[-1]):
        raise SimError(f"{tag}: transient stopped at {t[-1] * 1e9:.2f} ns")
    r = analyse(t, vd)
    tp, ap = r.pop("env_t"), r.pop("env_a")
    r.update(idd=res.values.get("idd"), seconds=res.seconds, code=(cc, mc, tc), corner=corner_name)
    t90s = "none" if r["t90"] is None else f"{r['t90'] * 1e9:.2f} ns"
    log(f"[sim]   start-up {name} @ {corner_name}: oscillates={r['oscillates']} t90={t90s} "
        f"amp_final={r['amp_final']:.3f} V amp_kick={r['amp_kick'] * 1e3:.1f} mV settled={r['settled']} "
        f"growth={'none' if r['growth_per_ns'] is None else format(r['growth_per_ns'], '.2f')} /ns "
        f"({res.seconds:.0f} s)")
    if save_plot or (save_plot is None and corner_name == "ss_m40_1v62"):
        png = out_dir / f"{tag}.png"
        plot(png, t, vd, tp, ap, r, f"{name} {corner_name} code c{cc} m{mc} t{tc}: start-up, "
             f".ic {KICK * 1e3:g} mV kick")
        r["png"] = str(png)
        log(f"[sim]   waveform plot {png}")
    return r
