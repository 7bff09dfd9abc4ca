"""Frequency per code by .tran: the DCO top with ideal bench supplies and code drivers.

One deck per (corner, code), run in parallel. Each deck kicks the tank (.ic), skips the start-up and measures
over whole periods: frequency from the differential rising zero crossings (corrected for the trapezoid's phase
error, and raw), amplitude (max - min of v(outp) - v(outn)), supply current (exact average over the same periods).
How (step, solver, window, correction, saved vectors): benches/method.py, SIGNOFF unless a bench says otherwise.

RESULT f (the figure the checks use) and f_raw print 6 significant digits (10 kHz at 2.4 GHz, echo's format);
f_mhz + f_hz carry the corrected figure to 1 Hz and f_raw_mhz + f_raw_hz the raw one (run_codes: f_1hz, f_raw_1hz).
"""
from pathlib import Path

from ..corners import corner
from ..netlists import write_dco
from ..ngspice import lib_line, run_deck
from .method import REFERENCE, SIGNOFF, Method, echo_precise, precise

PRECISE = "\n".join(echo_precise("f", "f") + echo_precise("f_raw", "f_raw"))

# the reference window (8 ns skipped, 12 ns); the Verilog-A model's bench (views/veriloga.py) keeps it
T_SKIP = REFERENCE.t_skip
T_MEAS = REFERENCE.t_meas

DECK = """* DCO frequency bench: {name}, corner {corner}, coarse {coarse} medium {medium} tail {tail}
* method {method}: max step {step}, {solver}, {correction}
{lib}
.include {spiral}
.include {netlist}
.temp {temp}
{options}
vdd vdd 0 {vdd}
vss vss 0 0
{drivers}
xdco outp outn vdd vss {pins} {name}
{start}
{save}
{tran}
.control
run
let vd = v(outp) - v(outn)
{freq}echo RESULT f $&f
echo RESULT f_raw $&f_raw
* the same two to 1 Hz (echo prints 6 significant digits): MHz, then the remainder in Hz
{precise}
* amplitude and supply current over the same whole periods (the current: exact integral between the crossings)
meas tran vmax max vd from=t0 to=t1
meas tran vmin min vd from=t0 to=t1
let amp = (vmax - vmin) / 2
echo RESULT amp $&amp
let q = integ(i(vdd))
meas tran q0 find q at=t0
meas tran q1 find q at=t1
let icore = -(q1 - q0) / (t1 - t0)
echo RESULT idd $&icore
{extra}{settled}.endc
.end
"""


def code_bits(v: dict, coarse: int, medium: int, tail: int) -> dict:
    """Bit levels (0/1) for every control pin of the top at the given codes (thermometer coarse/medium)."""
    td = v["tuning_dac"]
    bits = {}
    for k in range(td["coarse_units"]):
        for j in range(4):
            bits[f"cb{4 * k + j}"] = int(k < coarse)
    for i in range(td["medium_cells"]):
        bits[f"mb{i}"] = int(i < medium)
    for i in range(5):
        bits[f"itail{i}"] = (tail >> i) & 1
    return bits


def start_lines(c, start) -> tuple:
    """(start lines, extra .control lines, extra saved vectors) of a deck.
    start None: the operating point with a 0.2 V differential .ic kick on the tank (codes with no OFF cell, and
    the reference method). start {"ic": {node: V}, "kick_q": C, "probe": (x, y), "wave": file}: the OFF cells'
    floating switch nodes started at their settled levels (benches/settle.py), the tank kicked by a current pulse
    (an .ic on outp/outn would displace every floating node through its MIM at t = 0), and the probe cell's x and
    y printed as means over the measured periods and captured (vd, x, y) for the DC balance that checks them."""
    if start is None:
        return f".ic v(outp)={c.vdd + 0.1} v(outn)={c.vdd - 0.1}", "", ""
    from .settle import kick_line
    lines = [kick_line(start["kick_q"])]
    if start["ic"]:
        lines.append(".ic " + " ".join(f"v({n})={x:.6f}" for n, x in start["ic"].items()))
    px, py = start["probe"]
    ctl = ("* the probe cell's switch nodes over the same periods, and one capture for the DC balance\n"
           f"meas tran xmean avg v({px}) from=$&t0 to=$&t1\necho RESULT xmean $&xmean\n"
           f"meas tran ymean avg v({py}) from=$&t0 to=$&t1\necho RESULT ymean $&ymean\n"
           f"linearize vd v({px}) v({py})\nwrdata {start['wave']} vd v({px}) v({py})\n")
    return "\n".join(lines), ctl, f" v({px}) v({py})"


def freq_deck(v, corner_name, netlist, spiral, name, coarse, medium, tail, step=None, f_guess=2.4e9,
              method: Method = SIGNOFF, start: dict | None = None, extra: str = ""):
    """The deck text. step: overrides the method's max step (the correction then uses it). start: see
    start_lines (None: the operating point). extra: more .control lines after the measurements (before the
    settled start's capture, which changes the current plot)."""
    m = method.with_(step=step)
    c = corner(corner_name)
    bits = code_bits(v, coarse, medium, tail)
    drivers = "\n".join(f"v{p} {p} 0 {c.vdd if b else 0}" for p, b in bits.items())
    kick, settled, probes = start_lines(c, start)
    return DECK.format(name=name, corner=corner_name, coarse=coarse, medium=medium, tail=tail, method=m.name,
                       step=f"{m.step:.3g}", solver="KLU" if m.klu else "Sparse 1.3 (ngspice's default)",
                       correction="trapezoid phase error corrected" if m.correct else "no correction",
                       lib=lib_line(c.process), spiral=spiral.name, netlist=netlist.name, temp=c.temp_c,
                       options=m.options(), vdd=c.vdd, drivers=drivers, pins=" ".join(bits), start=kick,
                       save=m.save("v(outp) v(outn) i(vdd)" + probes), settled=settled, extra=extra, tran=m.tran(f_guess), freq=m.freq_lines(f_guess), precise=PRECISE)


def fine(r, key: str):
    """A frequency to 1 Hz from its MHz and Hz parts (None when the deck did not print them)."""
    return precise(r.values, key)


def run_codes(v: dict, corner_name: str, codes: list, out_dir: Path, error_model=False,
              mixing=None, step=None, log=print, f_guess=2.4e9, method: Method = SIGNOFF, tag: str = "freq",
              settled: bool | None = None) -> list:
    """codes: [(coarse, medium, tail)]. Returns [{coarse, medium, tail, f, f_raw, amp, idd, f_1hz, f_raw_1hz,
    seconds, cpu, settle}] in order (f: the corrected figure RESULT f prints, as the checks read it).
    settled (default: the method's): codes with an OFF bank cell start its floating nodes at their settled levels
    (benches/settle.settled_codes: a swing run, a DC balance, the deck, a balance that checks it); codes with every
    cell ON run the deck from the operating point (nothing floats). settle: None, or the levels and runs."""
    from concurrent.futures import ThreadPoolExecutor

    from .settle import probe_cell, settled_codes
    out_dir = Path(out_dir)
    net, sp, name = write_dco(v, out_dir, error_model, mixing, corner=corner_name)
    settled = method.settled if settled is None else settled
    expect = ("f", "f_raw", "amp", "idd")
    off = [settled and probe_cell(net, name, code_bits(v, *code)) is not None for code in codes]

    def plain(code):
        cc, mc, tc = code
        deck = freq_deck(v, corner_name, net, sp, name, cc, mc, tc, step, f_guess, method)
        r = run_deck(deck, out_dir / f"{tag}_{corner_name}_c{cc}_m{mc}_t{tc}.sp", expect)
        return {"res": r, "cpu": r.cpu, "settle": None}

    how = "OFF nodes started settled" if settled else "from the operating point"
    log(f"[sim] freq .tran  {name} @ {corner_name} ({method.name}, {how}): {len(codes)} codes in parallel")
    with ThreadPoolExecutor(max(1, len(codes))) as ex:      # the job queue bounds the ngspice runs
        fs = ex.submit(settled_codes, v, corner_name, net, sp, name, [c for c, o in zip(codes, off) if o], out_dir,
                       method, f_guess, tag, "", expect)
        fp = [ex.submit(plain, c) for c, o in zip(codes, off) if not o]
        got_s, got_p = iter(fs.result()), iter([f.result() for f in fp])
    res = [next(got_s) if o else next(got_p) for o in off]
    for x in res:
        if isinstance(x, Exception):
            raise x
    out = []
    for i, ((cc, mc, tc), x) in enumerate(zip(codes, res)):
        r = x["res"]
        row = {"coarse": cc, "medium": mc, "tail": tc, "f": r.get("f"), "f_raw": r.get("f_raw"), "amp": r.get("amp"),
               "idd": r.get("idd"), "f_1hz": fine(r, "f"), "f_raw_1hz": fine(r, "f_raw"), "seconds": r.seconds,
               "cpu": x["cpu"], "settle": x["settle"]}
        st = "" if not x["settle"] else (f", nodes settled at {x['settle']['level'][0]:.4f}/"
                                         f"{x['settle']['level'][1]:.4f} V in {x['settle']['runs']} run(s)")
        log(f"[sim]   code {i + 1}/{len(codes)} coarse {cc} medium {mc} tail {tc}: f={row['f']/1e9:.5f} GHz "
            f"(raw {row['f_raw']/1e9:.5f}) amp={row['amp']:.3f} V idd={row['idd']*1e3:.3f} mA "
            f"({x['cpu']:.0f} s CPU{st})")
        out.append(row)
    return out
