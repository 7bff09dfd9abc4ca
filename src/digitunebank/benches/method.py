"""How a .tran frequency deck is simulated and measured: one place for the step, the solver, the window and the
trapezoid's phase-error correction (issue 15 item 1). benches/freq (check, post-layout check, views sweep),
benches/mc_dco (Monte Carlo) and benches/startup take their settings from here.

REFERENCE is the method the figures were measured with before: trapezoid at 1 ps max step, ngspice's default
Sparse 1.3 solver, 8 ns of start-up skipped, frequency from the 24 periods after the second rising crossing past
8 ns (the 12 ns window of today), no correction, every vector kept.

SIGNOFF is what the benches run now:
* `.options klu`: ngspice 45 uses Sparse 1.3 unless told; KLU gives the same crossings (1.26x on the extracted
  tile, 3.2x on an extracted DAC's R network, no change pre-layout; notes/toolflow.md).
* 2 ps max step, with the trapezoid's phase error corrected in the deck's .control: at a fixed step h the
  trapezoid turns a sine of frequency f into one of f_raw = atan(pi f h) / (pi h) (its growth factor per step has
  modulus 1 and phase 2 atan(w h / 2)), so f = tan(pi f_raw h) / (pi h). ngspice takes exactly h in the window
  (measured: mean step 1.9999 ps, none below 1.99 ps after 8 ns), so the closed form applies as it stands. The deck
  prints both (RESULT f, the corrected figure every check uses, and RESULT f_raw).
* a shorter window with the same centre: the middle `cycles` (12) periods of the reference's 24 (same first skip, so
  the same centre in periods after t_skip, whatever the frequency); the run ends at 18 ns instead of 21 ns. The
  frequency still drifts here (the OFF cells' floating switch nodes pump for ~100 ns) and the drift is not linear,
  so a shorter window at the same centre reads a little above the 24-period average: 12 periods <= 2.3 ppm (ss,
  coarse 0, the band top), <= 1.6 ppm at coarse 4 and 8; 6 periods up to 3.0 ppm, and its two end crossings,
  interpolated linearly on the 2 ps grid (jitter ~1.2 fs rms, 0.3 fs at 1 ps), added +-2 ppm from deck to deck.
  Amplitude (max - min over the span) -0.024 % at most, current (averaged over whole periods) <= 0.005 %.
  Measured on dco2g4, tt_27_1v80 and ss_125_1v62, coarse 0/4/8, on waveforms of both methods.
* what is left: the corrected 2 ps figure sits above the corrected 1 ps one by a residual that grows with the
  number of OFF coarse cells (tt: +6.7 ppm at coarse 0, +2.7 at 4, +1.1 at 8; the same run at 0.5 ps puts the
  corrected 1 ps figure 4 ppm above its own at coarse 0): the tan formula is exact for a linear circuit (the
  trapezoid maps every frequency by the same bilinear warp), not for the OFF switches' large-swing junctions.
  tests/test_method.py holds the sign-off decks to the reference decks at 10 ppm (coarse 0 is the worst code).
* `.save` of only the vectors the measurement reads (memory and the rawfile in memory, not time).

Both methods measure amplitude and supply current over the frequency's own span (between the two rising crossings:
whole periods). The old deck averaged the current from t_skip to the end of the run, which cut a period of the
class-B supply current's 2f ripple: that read up to 0.18 % off (tt coarse 4: 2.95935 mA over 8-21 ns, 2.95402 mA
over 24 whole periods). The average is the exact integral of i(vdd) between the crossings (`integ`, read at the
crossing times), not `meas avg`, whose `to=` snaps to the next time point.

The crossings are measured against an origin at the window's start (origin_lines), not against t = 0:
ngspice's `meas` keeps 7 significant digits of its result, so crossing times near 1.5e-8 s move in 10 fs steps and a
12-period frequency from their difference in ~2 ppm steps (found while building the settled start: runs whose
nodes sat 0.4 mV apart read the same figure to 1 Hz; a trig/targ span is formed from the two rounded times and
does not help); from the window's start the steps are 1 fs (0.2 ppm) while the crossing is < 10 ns from it.

The start: `settled` starts the OFF cells' floating switch nodes at their settled levels (benches/settle.settled_codes);
SIGNOFF keeps it off for now (see the note at SIGNOFF), the reference and the levers held by tests/test_method.py
start from the operating point.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

from ..ngspice import SimError

F_CAP = 2.2e9     # the span counts int(t_meas * min(f_guess, F_CAP)) - 2 periods (the rule of the reference deck)
T_TAIL = 1e-9     # the reference runs this far past its window: the lowest frequency it measures sets t_stop


@dataclass(frozen=True)
class Method:
    name: str
    step: float            # .tran max step (s), trapezoid
    klu: bool              # `.options klu` (else ngspice's default Sparse 1.3)
    correct: bool          # trapezoid phase-error correction in the deck: f = tan(pi f_raw h) / (pi h)
    t_skip: float          # start-up skipped before the measured span (s)
    t_meas: float          # the reference span's window (s): sets the span's periods and so its centre
    cycles: int | None     # periods measured: the middle ones of the span (None: the whole span)
    save_only: bool        # `.save` only the vectors the measurement reads
    settled: bool = False  # the OFF cells' floating nodes started at their settled levels (benches/settle.py)

    def span(self, f_guess: float = 2.4e9) -> tuple:
        """(first rising crossing, last rising crossing, periods between them, periods of the whole span),
        crossings counted from t_skip. The whole span is crossings 2 .. ncyc+2; `cycles` takes its middle periods,
        one more where needed so that the centre is the span's exactly."""
        ncyc = int(self.t_meas * min(f_guess, F_CAP)) - 2
        n = ncyc if self.cycles is None else min(ncyc, self.cycles + (ncyc - self.cycles) % 2)
        k0 = 2 + (ncyc - n) // 2
        return k0, k0 + n, n, ncyc

    def t_stop(self, f_guess: float = 2.4e9) -> float:
        """End of the run: the last crossing at the lowest frequency the reference deck measures (its ncyc+2
        crossings in t_meas + T_TAIL); the reference itself ends at t_skip + t_meas + T_TAIL as before."""
        _, k1, _, ncyc = self.span(f_guess)
        return self.t_skip + k1 * (self.t_meas + T_TAIL) / (ncyc + 2)

    def key(self) -> str:
        """What a cached result must match to be reused (views/sweep.py)."""
        return (f"{self.name}: step {self.step:.3g} klu {int(self.klu)} correct {int(self.correct)} skip "
                f"{self.t_skip:.4g} window {self.t_meas:.4g} cycles {self.cycles} settled {int(self.settled)}")

    def with_(self, step=None, t_skip=None, t_meas=None) -> "Method":
        """The same method with the given fields replaced (None keeps them)."""
        kw = {k: x for k, x in (("step", step), ("t_skip", t_skip), ("t_meas", t_meas)) if x is not None}
        return replace(self, **kw) if kw else self

    # ---- deck text -------------------------------------------------------------------------------------------
    def options(self) -> str:
        return ".options method=trap" + ("\n.options klu" if self.klu else "")

    def save(self, vectors: str = "v(outp) v(outn) i(vdd)") -> str:
        """The `.save` line (empty when every vector is kept)."""
        return f".save {vectors}" if self.save_only else ""

    def tran(self, f_guess: float = 2.4e9) -> str:
        return f".tran {self.step:.3g} {self.t_stop(f_guess):.4g} 0 {self.step:.3g}"

    def freq_lines(self, f_guess: float = 2.4e9) -> str:
        """.control lines: t0, t1 (the span's crossings), f_raw, and f (corrected, or f_raw for no correction).
        Needs `vd` = v(outp) - v(outn)."""
        k0, k1, n, ncyc = self.span(f_guess)
        centre = "" if n == ncyc else f", the middle {n} of the {ncyc} after crossing 2 (same centre)"
        text = (f"* frequency over {n} periods between rising crossings {k0} and {k1} past {self.t_skip:.3g} s"
                f"{centre}\n"
                + origin_lines(self.t_skip)
                + f"meas tran u0 when vd=0 rise={k0} from=0\n"
                f"meas tran u1 when vd=0 rise={k1} from=0\n"
                "setscale time\n"
                f"let t0 = u0 + {self.t_skip:.6g}\n"
                f"let t1 = u1 + {self.t_skip:.6g}\n"
                f"let f_raw = {n} / (u1 - u0)\n")
        if not self.correct:
            return text + "* no correction: f is the trapezoid's raw figure\nlet f = f_raw\n"
        return text + (f"* the trapezoid at max step h reads f_raw = atan(pi f h)/(pi h): corrected f below\n"
                       f"let h = {self.step:.3g}\n"
                       "let f = tan(pi * f_raw * h) / (pi * h)\n")


def origin_lines(t_origin: float) -> str:
    """.control lines that make time - t_origin the scale of the current plot (undo with `setscale time`); measure
    from=0 on it (a negative `from` is taken as 0).
    Why: `meas` keeps 7 significant digits of its result, so a crossing time near 1.5e-8 s moves in 10 fs steps
    (2 ppm of a 12-period span, the same figure read to 1 Hz for runs 0.4 mV apart in their node levels); measured
    from an origin at the window's start (t - t_origin < 1e-8 s) it moves in 1 fs steps or finer."""
    return ("* crossing times from the window's start: meas keeps 7 significant digits of its result\n"
            f"let tshift = time - {t_origin:.6g}\nsetscale tshift\n")


def corrected(f_raw: float, h: float) -> float:
    """f from the trapezoid's f_raw at max step h (the formula the decks apply)."""
    return math.tan(math.pi * f_raw * h) / (math.pi * h)


def trapezoid_reads(f: float, h: float) -> float:
    """What the trapezoid at fixed step h reads for a sine of frequency f: its growth factor per step
    (1 + j w h / 2) / (1 - j w h / 2) turns by 2 atan(w h / 2), so f_raw = atan(pi f h) / (pi h)."""
    return math.atan(math.pi * f * h) / (math.pi * h)


REFERENCE = Method("reference", step=1e-12, klu=False, correct=False, t_skip=8e-9, t_meas=12e-9, cycles=None,
                   save_only=False)
# settled=False: the benches' default start stays the operating point until the post-layout model tables and the
# datasheet are regenerated with every frequency figure settled in one `make` (docs/settling.md, "The settled start
# in the benches"); run_codes(..., settled=True) and settle.settled_codes run it today
SIGNOFF = Method("signoff", step=2e-12, klu=True, correct=True, t_skip=8e-9, t_meas=12e-9, cycles=12, save_only=True,
                 settled=False)
# Monte Carlo .tran (digitunebank.mc): the sign-off's solver, step and correction; its own earlier, shorter window
# (4 ns skipped, 3 ns: 40 draws x 3 codes; the step DNL there differs from the check's by up to ~0.005 LSB,
# docs/mc.md). Its session also runs .op (device currents read by @name[id]) and .ac on the same two nodes.
MC = Method("mc", step=2e-12, klu=True, correct=True, t_skip=4e-9, t_meas=3e-9, cycles=None, save_only=True)

# Sign-off against the reference on the same deck (tests/test_method.py, `make bench`); every limit inclusive.
F_TOL = 10e-6     # frequency, relative to the reference's figure on the same footing (reference_figure)
AI_TOL = 1e-3     # amplitude and supply current, relative
DNL_TOL = 1e-3    # coarse step DNL (check.step_dnl), LSB, largest difference over the steps


def reference_figure(f_raw: float, ref: Method = REFERENCE) -> float:
    """The reference's raw .tran frequency with its own step's known phase error taken out (tan at its step:
    1 ps reads 16-23 ppm low at 2.2-2.65 GHz). Without it the comparison would hold the sign-off to the reference's
    step error, not to the reference's circuit: the sign-off figure is corrected, the reference's is not."""
    return corrected(f_raw, ref.step) if not ref.correct else f_raw


def figure(x, what: str) -> float:
    """x as a float when it is a measured figure (a finite real number); SimError naming `what` when it is missing
    (None: the deck did not print it), text, NaN or infinite. Every comparison of this module reads its figures
    through it: a figure that was not measured fails, it never compares as within or past a limit."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise SimError(f"{what}: no measured figure ({x!r})")
    return float(x)


def freq_error(f: float, f_ref_raw: float, ref: Method = REFERENCE) -> float:
    return figure(f, "sign-off frequency") / reference_figure(figure(f_ref_raw, "reference frequency"), ref) - 1


def rel_error(x: float, x_ref: float, what: str = "figure") -> float:
    """x / x_ref - 1; SimError naming `what` when either is not a measured figure (or the reference is 0)."""
    x_ref = figure(x_ref, f"reference {what}")
    if x_ref == 0:
        raise SimError(f"reference {what}: 0, nothing to compare against")
    return figure(x, f"sign-off {what}") / x_ref - 1


def dnl_difference(f: list, f_ref: list) -> float:
    """Largest |step DNL(f) - step DNL(f_ref)| (LSB) over the steps of the same coarse codes. SimError when the two
    lists differ in length (a code dropped), hold fewer than three codes (no DNL), or a frequency is not a measured
    figure (named by its place in the list)."""
    from ..check import step_dnl      # check imports the benches: not at module level
    if len(f) != len(f_ref) or len(f) < 3:
        raise SimError(f"step DNL: {len(f)} sign-off and {len(f_ref)} reference frequencies; the same codes, at "
                       "least three, are needed")
    f = [figure(x, f"sign-off frequency {i} of {len(f)}") for i, x in enumerate(f)]
    f_ref = [figure(x, f"reference frequency {i} of {len(f_ref)}") for i, x in enumerate(f_ref)]
    return max(abs(a - b) for a, b in zip(step_dnl(f), step_dnl(f_ref)))


def within(err: float, tol: float) -> bool:
    """A gate of this module: |err| <= tol (inclusive); SimError when err is not a figure."""
    return abs(figure(err, "error")) <= tol


def echo_precise(name: str, expr: str) -> list:
    """`echo $&x` prints 6 significant digits (10 kHz at 2.4 GHz, 4 ppm): print MHz and the Hz remainder apart,
    as RESULT <name>_mhz and <name>_hz (`precise` puts them together again)."""
    return [f"let {name}_v = {expr}", f"let {name}_m = floor({name}_v / 1e6)",
            f"let {name}_r = {name}_v - {name}_m * 1e6",
            f"echo RESULT {name}_mhz $&{name}_m", f"echo RESULT {name}_hz $&{name}_r"]


def precise(values: dict, name: str):
    """A value printed by echo_precise, to 1 Hz (None if the deck did not print it)."""
    if values.get(f"{name}_mhz") is None or values.get(f"{name}_hz") is None:
        return None
    return values[f"{name}_mhz"] * 1e6 + values[f"{name}_hz"]
