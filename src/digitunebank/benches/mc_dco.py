"""Mismatch Monte Carlo of the DCO's frequency per coarse code: many draws in ONE ngspice session.

The kit's `<process>_mm` section of the combined library carries per-instance mismatch (nfet_01v8,
cap_mim_m3_1, res_xhigh_po). Inside one session, `setseed N` + `reset` re-parses the circuit and draws
a new set of mismatch values; the models are read once. Per draw the session runs:
  - the small-signal resonance (Im Ydiff = 0, benches/fastfreq's method: ideal differential AC probe,
    coarse 10 MHz sweep then a fine 0.5 MHz sweep) at every requested code;
  - the .tran frequency (benches/freq's deck, started from the operating point with the .ic kick held, no
    `uic`) at the anchor and verification codes, *in the same draw* (no second deck has to reproduce it); step,
    solver, window and the trapezoid's phase-error correction from benches/method.MC (RESULT t<j>...: corrected,
    t<j>raw_s<seed>: the raw figure, 6 digits).
Every RESULT name carries the seed (`f<i>h_s<seed>`/`f<i>l_s<seed>`: MHz and remainder in Hz) so a failed measurement is a missing
value of a known draw, never a shifted series.

Ideal sources only (bench supplies, code drivers, AC probe). Seeds: draw r of a job with seed S uses
setseed 1000*S + r (runs < 1000), so jobs with different seeds never share a draw.
"""
from __future__ import annotations

from pathlib import Path

from ..corners import corner
from ..ngspice import SimError, lib_line, run_deck
from .fastfreq import F_FINE_SPAN, F_HI, F_LO, N_COARSE, N_FINE
from .freq import code_bits
from .method import MC, Method

HEAD = """* DCO mismatch MC: {name}, corner {corner}, section {section}, {runs} draws, {ncodes} small-signal codes,
* {ntran} .tran codes per draw, one ngspice session
{lib}
.include {spiral}
.include {netlist}
.temp {temp}
{options}
vdd vdd 0 {vdd}
vss vss 0 0
{drivers}
* ideal differential AC probe at the tank port (1 A AC, 0 DC: open in .op and .tran)
iprobe outn outp dc 0 ac 1
xdco outp outn vdd vss {pins} {name}
.ic v(outp)={vkp} v(outn)={vkn}
{save}
.control
foreach sd {seeds}
setseed $sd
reset
"""

# tail current at the operating point: the pair's drain currents (the supply current would not do: the tail DAC
# steers its unused units to vdd)
OP = """op
let iop = @m.xdco.xxcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdco.xxcore.xm2.msky130_fd_pr__nfet_01v8[id]
echo RESULT i{i}_s$sd $&iop
destroy all
"""

AC_NEAR = """* small-signal code {i}: coarse {coarse} medium {medium} tail {tail}, one sweep around the nominal resonance
{alters}
{op}ac lin {nf} {fa} {fb}
let yi = imag(1 / (v(outp) - v(outn)))
meas ac ff{i} when yi=0 rise=1
let fx = ff{i}
{emit_f}
destroy all
"""

AC = """* small-signal code {i}: coarse {coarse} medium {medium} tail {tail}
{alters}
{op}ac lin {nc} {flo} {fhi}
let yi = imag(1 / (v(outp) - v(outn)))
meas ac fc{i} when yi=0 rise=1
let fa = fc{i} - {span}
let fb = fc{i} + {span}
ac lin {nf} $&fa $&fb
let yi = imag(1 / (v(outp) - v(outn)))
meas ac ff{i} when yi=0 rise=1
let fx = ff{i}
{emit_f}
destroy all
"""

TRAN = """* .tran code {j}: coarse {coarse} medium {medium} tail {tail}
{alters}
{tran}
let vd = v(outp) - v(outn)
{freq}let fx = f
{emit_t}
echo RESULT t{j}raw_s$sd $&f_raw
destroy all
"""


NEAR_SPAN, NEAR_POINTS = 5e6, 21   # per-draw sweep: ±5 MHz around the nominal resonance, 0.5 MHz grid


# echo prints 6 significant digits (10 kHz at 2.4 GHz): print MHz and the remainder in Hz separately
EMIT = """let fxh = floor(fx / 1e6)
let fxl = fx - fxh * 1e6
echo RESULT {key}h_s$sd $&fxh
echo RESULT {key}l_s$sd $&fxl"""


def _get(r, key: str, s: int) -> float:
    return r.get(f"{key}h_s{s}") * 1e6 + r.get(f"{key}l_s{s}")


def seeds_for(seed: int, runs: int) -> list:
    if runs >= 1000:
        raise ValueError("mc: at most 999 draws per job")
    return [1000 * seed + r for r in range(runs)]


def _alters(v, c, code):
    bits = code_bits(v, *code)
    return "\n".join(f"alter v{p} dc={c.vdd if b else 0}" for p, b in bits.items())


def mc_deck(v: dict, corner_name: str, netlist: Path, spiral: Path, name: str, ss_codes: list, tran_codes: list,
            seeds: list, step: float | None = None, mm: bool = True, near: list | None = None,
            near_span: float = NEAR_SPAN, near_points: int = NEAR_POINTS, t_meas: float | None = None,
            t_skip: float | None = None, method: Method = MC) -> str:
    """near: nominal small-signal frequency per ss code; when given, each code is one fine sweep of
    near_points over ±near_span around it (mismatch moves it by well under 1 MHz) instead of the coarse
    1-4 GHz sweep plus the fine one. A crossing outside the window is a missing value, never a wrong one.
    step, t_meas, t_skip: override the method's max step, window and skip (benches/method.MC: 2 ps, 3 ns after
    4 ns; None keeps them).
    Every small-signal code also prints the operating point's tail current (RESULT i<i>_s<seed>, A)."""
    m = method.with_(step=step, t_skip=t_skip, t_meas=t_meas)
    c = corner(corner_name)
    section = c.process + ("_mm" if mm else "")
    bits0 = code_bits(v, *(ss_codes or tran_codes)[0])
    text = HEAD.format(name=name, corner=corner_name, section=section, runs=len(seeds), ncodes=len(ss_codes),
                       ntran=len(tran_codes), lib=lib_line(section), spiral=spiral.name, netlist=netlist.name,
                       temp=c.temp_c, vdd=c.vdd, options=m.options(), save=m.save("v(outp) v(outn)"),
                       drivers="\n".join(f"v{p} {p} 0 {c.vdd if b else 0}" for p, b in bits0.items()),
                       pins=" ".join(bits0), vkp=c.vdd + 0.1, vkn=c.vdd - 0.1,
                       seeds=" ".join(str(s) for s in seeds))
    for i, code in enumerate(ss_codes):
        if near is not None:
            text += AC_NEAR.format(i=i, coarse=code[0], medium=code[1], tail=code[2], alters=_alters(v, c, code),
                                   nf=near_points, fa=f"{near[i] - near_span:.9g}", fb=f"{near[i] + near_span:.9g}",
                                   emit_f=EMIT.format(key=f"f{i}"), op=OP.format(i=i))
            continue
        text += AC.format(i=i, coarse=code[0], medium=code[1], tail=code[2], alters=_alters(v, c, code),
                          nc=N_COARSE, flo=f"{F_LO:.4g}", fhi=f"{F_HI:.4g}", span=f"{F_FINE_SPAN:.4g}", nf=N_FINE,
                          emit_f=EMIT.format(key=f"f{i}"), op=OP.format(i=i))
    tran = m.tran().removeprefix(".")   # a control-language `tran`, as benches/freq's .tran
    for j, code in enumerate(tran_codes):
        text += TRAN.format(j=j, coarse=code[0], medium=code[1], tail=code[2], alters=_alters(v, c, code),
                            tran=tran, freq=m.freq_lines(), emit_t=EMIT.format(key=f"t{j}"))
    return text + "end\n.endc\n.end\n"


def run_mc_session(v: dict, corner_name: str, ss_codes: list, tran_codes: list, seeds: list, out_dir: Path,
                   netlist: Path, spiral: Path, name: str, tag: str, step: float | None = None, mm: bool = True,
                   near: list | None = None, t_meas: float | None = None,
                   t_skip: float | None = None) -> dict:
    """One session; returns {seed: {"ss": [f per ss code], "iop": [op tail current per ss code],
    "tran": [f per tran code]}} and the wall time."""
    deck = mc_deck(v, corner_name, netlist, spiral, name, ss_codes, tran_codes, seeds, step, mm, near, t_meas=t_meas,
                   t_skip=t_skip)
    r = run_deck(deck, Path(out_dir) / f"mc_{tag}_{corner_name}.sp")
    draws = {}
    for s in seeds:
        try:
            draws[s] = {"ss": [_get(r, f"f{i}", s) for i in range(len(ss_codes))],
                        "iop": [r.get(f"i{i}_s{s}") for i in range(len(ss_codes))],
                        "tran": [_get(r, f"t{j}", s) for j in range(len(tran_codes))]}
        except SimError as exc:
            raise SimError(f"mc {tag} {corner_name}: draw seed {s} incomplete: {exc}") from exc
    return {"draws": draws, "seconds": r.seconds, "deck": str(r.deck)}
