"""Fast frequency per code: small-signal resonance of the biased DCO, anchored on two .tran codes.

One ngspice session loads the models once and loops over the codes: `alter` of the ideal code drivers,
then `.ac` (which re-solves the operating point with the tail current of that code). An ideal AC current
source (1 A, 0 DC) drives the tank port differentially (into outp, out of outn); Ydiff = 1 / v(outp, outn).
The small-signal frequency is where Im{Ydiff} = 0 (crossing from inductive to capacitive), found on a
coarse linear sweep and refined on a fine one around the crossing.

The small-signal resonance ignores the large-signal effects of the oscillation (the pair's average
capacitance over a cycle, the switches under a ~1 V swing), so it sits 50-65 MHz below a settled .tran for
dco2g4 @ tt, and the gap changes smoothly but not linearly with code. A map in y = 1/f² (∝ C_tank) through
.tran anchor codes corrects it: linear through two anchors (~5 MHz left mid-band), quadratic through three
(~0.2 MHz). One more code is run by .tran to verify; the agreement is printed on every run.

Reference .tran: by default benches/freq's deck started from the operating point (run_tran_settled, see
there why not `uic`); tran="run_codes" uses benches/freq.run_codes as it is (the same thing once freq's own
deck starts from the operating point).

Under a mismatch draw (kit *_mm) this map alone does not track .tran: the draw's tail current moves the oscillation
amplitude and, with it, the .tran frequency (up to ~36 kHz/µA at coarse 0, tt), which the small-signal resonance at
the operating point does not see. digitunebank.mc adds a per-code tail-current term (see there).
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from ..corners import corner
from ..netlists import write_dco
from ..ngspice import SimError, lib_line, run_deck, run_many
from .freq import code_bits, freq_deck, run_codes

F_LO, F_HI, N_COARSE = 1.0e9, 4.0e9, 301   # coarse sweep: 10 MHz grid
F_FINE_SPAN, N_FINE = 20e6, 81              # fine sweep: ±20 MHz around the coarse crossing, 0.5 MHz grid

HEAD = """* DCO small-signal resonance per code: {name}, corner {corner}, {ncodes} codes in one session
{lib}
.include {spiral}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
{drivers}
* ideal differential AC probe at the tank port: 1 A into outp, out of outn, no DC
iprobe outn outp dc 0 ac 1
xdco outp outn vdd vss {pins} {name}
.control
"""

CODE = """* code {i}: coarse {coarse} medium {medium} tail {tail}
{alters}
ac lin {nc} {flo} {fhi}
let yi = imag(1 / (v(outp) - v(outn)))
meas ac fc{i} when yi=0 rise=1
let fa = fc{i} - {span}
let fb = fc{i} + {span}
ac lin {nf} $&fa $&fb
let yi = imag(1 / (v(outp) - v(outn)))
meas ac ff{i} when yi=0 rise=1
echo RESULT f_{i} $&ff{i}
destroy all
"""


def fast_deck(v: dict, corner_name: str, netlist: Path, spiral: Path, name: str, codes: list) -> str:
    c = corner(corner_name)
    bits0 = code_bits(v, *codes[0])
    text = HEAD.format(name=name, corner=corner_name, ncodes=len(codes), lib=lib_line(c.process),
                       spiral=spiral.name, netlist=netlist.name, temp=c.temp_c, vdd=c.vdd,
                       drivers="\n".join(f"v{p} {p} 0 {c.vdd if b else 0}" for p, b in bits0.items()),
                       pins=" ".join(bits0))
    for i, (cc, mc, tc) in enumerate(codes):
        bits = code_bits(v, cc, mc, tc)
        alters = "\n".join(f"alter v{p} dc={c.vdd if b else 0}" for p, b in bits.items())
        text += CODE.format(i=i, coarse=cc, medium=mc, tail=tc, alters=alters, nc=N_COARSE, flo=f"{F_LO:.4g}",
                            fhi=f"{F_HI:.4g}", span=f"{F_FINE_SPAN:.4g}", nf=N_FINE)
    return text + ".endc\n.end\n"


def small_signal(v: dict, corner_name: str, codes: list, out_dir: Path, error_model=False,
                 mixing=None) -> tuple:
    """Uncorrected small-signal resonance per code (Hz) and the session's wall time (s)."""
    out_dir = Path(out_dir)
    net, sp, name = write_dco(v, out_dir, error_model, mixing, corner=corner_name)
    deck = fast_deck(v, corner_name, net, sp, name, codes)
    r = run_deck(deck, out_dir / f"fastfreq_{corner_name}.sp",
                 expect=tuple(f"f_{i}" for i in range(len(codes))))
    return [r.get(f"f_{i}") for i in range(len(codes))], r.seconds


def anchor_fit(f_fast_anchor: list, f_tran_anchor: list) -> list:
    """Polynomial y_tran = p(y_fast), y = 1/f², through every anchor exactly: degree 1 (linear) for two
    anchors, degree 2 for three. Coefficients highest power first (numpy.polyval order)."""
    ys = np.array([1 / f ** 2 for f in f_fast_anchor])
    yt = np.array([1 / f ** 2 for f in f_tran_anchor])
    if len(set(ys.tolist())) != len(ys):
        raise SimError("fastfreq: two anchor codes give the same small-signal frequency")
    return np.polyfit(ys * 1e18, yt * 1e18, len(ys) - 1).tolist()   # scaled to ~1 for conditioning


def correct(f: float, coef: list) -> float:
    return float((np.polyval(coef, 1e18 / f ** 2) / 1e18) ** -0.5)


def run_tran_settled(v: dict, corner_name: str, codes: list, out_dir: Path, error_model=False,
                     mixing=None, step=1e-12, log=print) -> list:
    """benches/freq's .tran deck without `uic` (dropped here if freq's deck still has it): ngspice solves the
    operating point first (with the .ic kick held), so the tail-DAC bias and the switches' floating nodes start
    settled. With `uic` they start at 0 V and are still settling during freq's 8..21 ns window (dco2g4 @ tt,
    coarse 4: core current 2.43 mA there vs 2.95 mA settled, f 2.35075 vs 2.39361 GHz; a uic run measured at
    147..160 ns gives 2.39375 GHz, 2.95 mA; code-to-code steps uneven by several MHz). Same rows as run_codes."""
    out_dir = Path(out_dir)
    net, sp, name = write_dco(v, out_dir, error_model, mixing, corner=corner_name)
    jobs = []
    for (cc, mc, tc) in codes:
        deck = freq_deck(v, corner_name, net, sp, name, cc, mc, tc, step)
        jobs.append((deck, out_dir / f"freqop_{corner_name}_c{cc}_m{mc}_t{tc}.sp", ("f", "amp", "idd")))
    log(f"[sim] freq .tran (op start, no uic) {name} @ {corner_name}: {len(jobs)} codes in parallel")
    out = []
    for (cc, mc, tc), r in zip(codes, run_many(jobs)):
        row = {"coarse": cc, "medium": mc, "tail": tc, "f": r.get("f"), "amp": r.get("amp"), "idd": r.get("idd"),
               "seconds": r.seconds}
        log(f"[sim]   coarse {cc} medium {mc} tail {tc}: f={row['f'] / 1e9:.5f} GHz amp={row['amp']:.3f} V "
            f"idd={row['idd'] * 1e3:.2f} mA ({r.seconds:.0f} s)")
        out.append(row)
    return out


def _verify_code(v: dict, codes: list, anchors: tuple, verify):
    if verify is not None:
        return tuple(verify)
    rest = [k for k in codes if k not in anchors]
    if rest:
        return rest[len(rest) // 2]
    return (v["tuning_dac"]["coarse_units"] // 2, 0, anchors[0][2])


def run_fast(v: dict, corner_name: str, codes: list, out_dir, anchors=None, error_model=False,
             mixing=None, verify=None, tran_rows=None, tran="settled", step=1e-12, log=print) -> dict:
    """Frequency per code by the anchored small-signal method.

    codes: [(coarse, medium, tail)]. anchors: two codes (linear map in 1/f²) or three (quadratic map) run by
    .tran; default: first and last of codes. verify: one more code checked against .tran (default: the middle
    non-anchor code of codes). tran: "settled" (run_tran_settled: freq's deck started from the operating point)
    or "run_codes" (benches/freq.run_codes as it is, `uic`). tran_rows: .tran rows already run, reused.
    Returns f_fast (corrected, per code), f_ss (uncorrected), f_anchor_tran, f_verify_tran, agreement_hz
    (max |fast - tran| over anchors and the verification code), seconds_fast, seconds_tran."""
    out_dir = Path(out_dir)
    codes = [tuple(k) for k in codes]
    anchors = tuple(tuple(a) for a in (anchors or (codes[0], codes[-1])))
    if len(anchors) not in (2, 3):
        raise ValueError("fastfreq: give two or three anchor codes")
    vcode = _verify_code(v, codes, anchors, verify)
    ss_codes = list(dict.fromkeys(codes + list(anchors) + [vcode]))
    log(f"[fast] small-signal resonance @ {corner_name}: {len(ss_codes)} codes in one ngspice session")
    f_ss_all, sec_fast = small_signal(v, corner_name, ss_codes, out_dir, error_model, mixing)
    ss = dict(zip(ss_codes, f_ss_all))
    log(f"[fast]   session {sec_fast:.1f} s ({sec_fast / len(ss_codes):.2f} s/code incl. model load)")

    tran_codes = list(dict.fromkeys(list(anchors) + [vcode]))
    have = {(r["coarse"], r["medium"], r["tail"]): r for r in (tran_rows or [])}
    need = [k for k in tran_codes if k not in have]
    runner = {"settled": run_tran_settled, "run_codes": run_codes}[tran]
    t0 = time.time()
    if need:
        for r in runner(v, corner_name, need, out_dir, error_model, mixing, step, log=log):
            have[(r["coarse"], r["medium"], r["tail"])] = r
    sec_tran = time.time() - t0 if need else sum(have[k]["seconds"] for k in tran_codes)
    ftran = {k: have[k]["f"] for k in tran_codes}

    coef = anchor_fit([ss[a] for a in anchors], [ftran[a] for a in anchors])
    fc = {k: correct(f, coef) for k, f in ss.items()}
    errs = {k: fc[k] - ftran[k] for k in tran_codes}
    agreement = max(abs(e) for e in errs.values())
    raw_err = ss[vcode] - ftran[vcode]
    kind = "linear" if len(anchors) == 2 else "quadratic"
    log(f"[fast] agreement with .tran ({tran}) @ {corner_name}, {kind} map in 1/f² through "
        f"{len(anchors)} anchors:")
    for k in tran_codes:
        role = "verify" if k == vcode else "anchor"
        log(f"[fast]   {role} {k}: tran {ftran[k] / 1e9:.5f} GHz  small-signal {ss[k] / 1e9:.5f} GHz  "
            f"corrected {fc[k] / 1e9:.5f} GHz  error {errs[k] / 1e3:+.1f} kHz")
    log(f"[fast]   max |fast - tran| = {agreement / 1e3:.1f} kHz (uncorrected error at verify code "
        f"{raw_err / 1e6:+.2f} MHz); small-signal {sec_fast:.1f} s for {len(ss_codes)} codes, "
        f".tran {sec_tran:.1f} s for {len(tran_codes)} codes{'' if need else ' (reused, summed per deck)'}")
    return {"codes": codes, "f_fast": [fc[k] for k in codes], "f_ss": [ss[k] for k in codes],
            "f_ss_by_code": ss, "anchors": list(anchors), "f_anchor_tran": [ftran[a] for a in anchors],
            "verify_code": vcode, "f_verify_tran": ftran[vcode], "f_verify_fast": fc[vcode],
            "f_tran_by_code": ftran, "errors_hz": {str(k): e for k, e in errs.items()}, "agreement_hz": agreement,
            "fit": coef, "tran": tran, "seconds_fast": sec_fast, "seconds_tran": sec_tran}
