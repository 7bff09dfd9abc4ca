"""Verilog-A behavioural model of the DCO top `dtb_dco`, its tables generated from a transistor-level sweep
(views/sweep.py pre-layout, views/post.py post-layout: the same file format, `source=`).

    write_va(v, source=None, out=None) -> Path   .va (default views/<variant>/dtb_dco.va, committed)
    compile_va(va, out=None)           -> Path   .osdi by openvaf (default build/<variant>/views/, not committed)
    run_model(v, codes, osdi)          -> list   model in ngspice through OSDI: [{coarse, medium, tail, f, amp, idd}]
    model_tables(sweep)                -> dict   the tables (also what the datasheet can plot)
    tables_va(v, tables, source_name)  -> str    the .va text for given tables (write_va's text)

The model (a behavioural view, not part of any signed-off block):
  * code inputs are read as bits against vdd/2: n_cb = number of cb* high, n_mb = number of mb* high,
    tail = sum itail_k 2^k.
  * effective coarse code x = n_cb / 4 + mfrac(n_mb): the medium line of the sweep, each medium code expressed as
    the fraction of a coarse step that gives the same 1/f^2 on the coarse line (so a medium step follows the
    local slope of the coarse line). Partial coarse units (n_cb not a multiple of 4) interpolate.
  * frequency: 1/f^2 = Yc(x) from the coarse line (medium 0, tail 31), times rf(x, tail)^-2, the tail lines'
    frequency ratio to tail 31 measured at coarse 0, Nc/2 and Nc, quadratic in x through the three lines.
  * amplitude (differential peak) amp_c(x) * ra(x, tail); common mode vcm_c(x) + dvcm(x, tail); supply
    current idd_c(x) * ri(x, tail). Tail codes that did not oscillate have ra = 0.
  * outp/outn = vcm +/- amp/2 sin(2 pi phi), phi integrated from f on an internal node (code changes keep phase);
    outputs are ideal voltage sources (no tank impedance, no start-up transient, no phase noise); supply
    current is a constant current vdd -> vss. Tables are linear interpolation, clamped at the ends (across the
    tail lines: quadratic, x clamped); the coarse
    line is extended one coarse step past code Nc by linear extrapolation (all medium cells on at coarse Nc).
  * valid at the sweep's corner only (tt 27 C 1.8 V).
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import numpy as np

from ..benches.freq import T_MEAS, T_SKIP, code_bits
from ..jobs import run_tool
from ..ngspice import run_deck, write_init
from ..variant import ROOT, build_dir
from .sweep import TAIL_FULL, default_sweep_path, load_sweep, oscillates, run_sweep

CELL = "dtb_dco"


def view_dir(v: dict) -> Path:
    return ROOT / "views" / v["name"]


def _interp(x, xs, ys):
    return float(np.interp(x, xs, ys))


def _inv(y, xs, ys):
    """x where the (monotonic increasing) table ys(xs) reaches y."""
    return float(np.interp(y, ys, xs))


def model_tables(sweep: dict) -> dict:
    """Tables of the model from a sweep document (sweep.run_sweep's JSON).

    coarse line (medium 0, tail 31): Y = 1/f^2, amplitude, supply current, common mode vs coarse code x;
    medium line at the reference coarse code: each medium code as a fraction of a coarse step (the x at which
    the coarse line's Y equals the measured Y), so the medium step follows the coarse line's local slope;
    tail lines at coarse codes K (0, ref, Nc): frequency and amplitude ratios to tail 31 at the same coarse
    code, interpolated in x between the lines."""
    pts = sweep["points"]
    coarse = sorted((r for r in pts if r["kind"] == "coarse"), key=lambda r: r["coarse"])
    if not coarse or not all(oscillates(r) for r in coarse):
        raise ValueError("the coarse line of the sweep is missing or has a code that did not oscillate")
    if any(r["tail"] != TAIL_FULL or r["medium"] != 0 for r in coarse):
        raise ValueError("the coarse line must be at medium 0, tail 31")
    cx = [r["coarse"] for r in coarse]
    cy = [1.0 / r["f"] ** 2 for r in coarse]
    by_c = {r["coarse"]: r for r in coarse}
    med = sorted((r for r in pts if r["kind"] == "medium"), key=lambda r: r["medium"])
    ref = med[0]["coarse"]
    mx = [0] + [r["medium"] for r in med]
    mfrac = [0.0] + [_inv(1.0 / r["f"] ** 2, cx, cy) - ref for r in med]
    lines = {}
    for r in pts:
        if r["kind"] == "tail":
            lines.setdefault(r["coarse"], [by_c[r["coarse"]]]).append(r)
    if not lines:
        raise ValueError("the sweep has no tail line")
    tails = {}
    for k, rows in sorted(lines.items()):
        rows = sorted(rows, key=lambda r: r["tail"])
        base = by_c[k]
        osc = [r for r in rows if oscillates(r)]

        def rf(r):   # a code that does not oscillate takes the nearest oscillating code's ratio (amplitude 0)
            o = r if oscillates(r) else min(osc, key=lambda o: abs(o["tail"] - r["tail"]))
            return o["f"] / base["f"]

        tails[k] = dict(x=[r["tail"] for r in rows], rf=[rf(r) for r in rows],
                        ra=[r["amp"] / base["amp"] if oscillates(r) else 0.0 for r in rows],
                        idd=[r["idd"] / base["idd"] for r in rows],
                        dvcm=[(r["vcm"] if r.get("vcm") is not None else base["vcm"]) - base["vcm"] for r in rows],
                        osc=[oscillates(r) for r in rows])
    def ext(ys):   # one coarse step beyond the last code (all cells on: coarse Nc + medium Nm), linear:
        return list(ys) + [2 * ys[-1] - ys[-2]]   # 1/f^2 is linear in the bank's capacitance
    return dict(ref=ref, corner=sweep["corner"], source=sweep["source"],
                coarse_x=ext(cx), coarse_y=ext(cy), coarse_amp=ext([r["amp"] for r in coarse]),
                coarse_idd=ext([r["idd"] for r in coarse]), coarse_vcm=ext([r["vcm"] for r in coarse]),
                medium_x=mx, medium_frac=mfrac, tail_lines=tails)


def predict(t: dict, coarse: float, medium: int, tail: int) -> dict:
    """The model's equations in Python (same tables as the .va): f, amp, idd for a code."""
    x = coarse + _interp(medium, t["medium_x"], t["medium_frac"])
    ks = sorted(t["tail_lines"])
    w = _across_weights(x, ks)
    def line(q):
        return sum(wk * _interp(tail, t["tail_lines"][k]["x"], t["tail_lines"][k][q]) for wk, k in zip(w, ks))
    f = line("rf") / _interp(x, t["coarse_x"], t["coarse_y"]) ** 0.5
    return dict(f=f, amp=_interp(x, t["coarse_x"], t["coarse_amp"]) * line("ra"),
                idd=_interp(x, t["coarse_x"], t["coarse_idd"]) * line("idd"))


def _across_weights(x: float, ks: list) -> list:
    """Weights of the tail lines at coarse codes ks for effective code x: quadratic (Lagrange) through three lines
    (one line: itself); x clamped to the lines' range. The tail ratio curves with x (at tail 20 it goes +1.7 %,
    +0.5 %, -0.2 % at coarse 0, 4, 8 on the extracted tile): linear interpolation between the lines was off by
    up to 570 ppm at the off-line codes, quadratic by under 100 (pre- and post-layout sweeps)."""
    x = min(max(x, ks[0]), ks[-1])
    if len(ks) == 1:
        return [1.0]
    if len(ks) != 3:
        raise ValueError("the model takes one, or three, tail lines")
    return [np.prod([(x - ks[j]) / (ks[i] - ks[j]) for j in range(3) if j != i]) for i in range(3)]


def _across_va(ks: list) -> str:
    """Verilog-A for the weights lw_i of _across_weights (x clamped into xq)."""
    s = f"    xq = min(max(x, {ks[0]:.10g}), {ks[-1]:.10g});\n"
    if len(ks) == 1:
        return s + "    lw_0 = 1.0;\n"
    if len(ks) != 3:
        raise ValueError("the model takes one, or three, tail lines")
    for i in range(3):
        terms = [f"(xq - {ks[j]:.10g}) / {ks[i] - ks[j]:.10g}" for j in range(3) if j != i]
        s += f"    lw_{i} = {' * '.join(terms)};\n"
    return s


def _num(y) -> str:
    return y if isinstance(y, str) else f"{y:.10g}"


def _pwl(var: str, xs, ys, out: str, ind: str = "    ") -> str:
    """Verilog-A for out = piecewise-linear(xs, ys)(var), clamped at both ends; ys numbers or names."""
    xs, ys = list(xs), list(ys)
    if len(xs) == 1:
        return f"{ind}{out} = {_num(ys[0])};\n"
    s = f"{ind}if ({var} <= {xs[0]:.10g}) {out} = {_num(ys[0])};\n"
    for i in range(1, len(xs)):
        x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
        dy = f"({_num(y1)} - {_num(y0)})" if isinstance(y0, str) else f"({y1 - y0:.10g})"
        s += (f"{ind}else if ({var} <= {x1:.10g}) {out} = {_num(y0)} + {dy} * ({var} - {x0:.10g}) / "
              f"{x1 - x0:.10g};\n")
    s += f"{ind}else {out} = {_num(ys[-1])};\n"
    return s


def _rel(p: Path) -> str:
    try:
        return os.path.relpath(Path(p).resolve(), ROOT)
    except ValueError:
        return Path(p).name


def va_text(v: dict, sweep: dict, source_name: str) -> str:
    return tables_va(v, model_tables(sweep), source_name)


def tables_va(v: dict, t: dict, source_name: str) -> str:
    """The .va for model tables t (model_tables' form); apart from t, its text depends only on the variant's pins
    (a test reads the tables back from the committed .va and writes it again through here)."""
    pins = list(code_bits(v, 0, 0, 0))
    cb = [p for p in pins if p.startswith("cb")]
    mb = [p for p in pins if p.startswith("mb")]
    it = [p for p in pins if p.startswith("itail")]
    ports = ["outp", "outn", "vdd", "vss"] + pins
    L = []
    L.append(f"// {CELL}: behavioural model of the {v['name']} DCO top (generated by digitunebank views; do not edit)")
    L.append(f"// tables from: {source_name}  ({t['source']}, corner {t['corner']})")
    L.append("// pins as the transistor-level top: outp outn vdd vss cb* mb* itail0..4")
    L.append("// a behavioural view only: ideal output sources, no tank, no start-up, no phase noise")
    L.append('`include "disciplines.vams"')
    L.append('`include "constants.vams"')
    L.append("")
    L.append(f"module {CELL}({', '.join(ports)});")
    L.append("  inout outp, outn, vdd, vss;")
    L.append(f"  input {', '.join(pins)};")
    L.append(f"  electrical {', '.join(ports)};")
    L.append("  electrical ph;           // phase in cycles")
    ks = sorted(t["tail_lines"])
    tv = [f"{q}_{k}" for q in ("rf", "ra", "it", "dv") for k in ks]
    L.append("  real vth, ncb, nmb, tail, x, yc, rf, ra, f, ampc, amp, vcmc, dvcm, iddc, idd, ton, mfr, ridd, xq;")
    L.append(f"  real {', '.join(tv + [f'lw_{i}' for i in range(len(ks))])};")
    L.append("  analog begin")
    L.append("    vth = 0.5 * V(vdd, vss);")
    L.append("    ncb = " + " + ".join(f"((V({p}, vss) > vth) ? 1 : 0)" for p in cb) + ";")
    L.append("    nmb = " + (" + ".join(f"((V({p}, vss) > vth) ? 1 : 0)" for p in mb) or "0") + ";")
    L.append("    tail = " + " + ".join(f"((V({p}, vss) > vth) ? {2 ** k} : 0)" for k, p in enumerate(it)) + ";")
    body = f"    // medium code as a fraction of a coarse step (medium line at coarse {t['ref']})\n"
    body += _pwl("nmb", t["medium_x"], t["medium_frac"], "mfr")
    body += "    x = ncb / 4.0 + mfr;      // effective coarse code\n"
    body += "    // coarse line (medium 0, tail 31): 1/f^2 [s^2], amplitude [V], supply current [A], common mode [V]\n"
    body += _pwl("x", t["coarse_x"], t["coarse_y"], "yc")
    body += _pwl("x", t["coarse_x"], t["coarse_amp"], "ampc")
    body += _pwl("x", t["coarse_x"], t["coarse_idd"], "iddc")
    body += _pwl("x", t["coarse_x"], t["coarse_vcm"], "vcmc")
    for k in ks:
        tl = t["tail_lines"][k]
        body += (f"    // tail line at coarse {k}, medium 0: ratios to tail 31 (f, amplitude, current), "
                 f"common-mode change; oscillates at tail {', '.join(str(x) for x, o in zip(tl['x'], tl['osc']) if o)}\n")
        body += _pwl("tail", tl["x"], tl["rf"], f"rf_{k}")
        body += _pwl("tail", tl["x"], tl["ra"], f"ra_{k}")
        body += _pwl("tail", tl["x"], tl["idd"], f"it_{k}")
        body += _pwl("tail", tl["x"], tl["dvcm"], f"dv_{k}")
    body += "    // between the tail lines: quadratic (Lagrange) in the effective coarse code, clamped to their range\n"
    body += _across_va(ks)
    for q, o in (("rf", "rf"), ("ra", "ra"), ("it", "ridd"), ("dv", "dvcm")):
        body += f"    {o} = " + " + ".join(f"lw_{i} * {q}_{k}" for i, k in enumerate(ks)) + ";\n"
    L.append(body.rstrip("\n"))
    L.append("    f = rf / sqrt(yc);")
    L.append("    amp = ampc * ra;")
    L.append("    idd = iddc * ridd;")
    L.append("    ton = ($abstime > 0) ? 1.0 : 0.0;      // phase starts at 0 at the operating point")
    L.append("    I(ph) <+ 1e-9 * ddt(V(ph)) - 1e-9 * f * ton + 1e-18 * V(ph);")
    L.append("    V(outp, vss) <+ vcmc + dvcm + 0.5 * amp * sin(`M_TWO_PI * V(ph));")
    L.append("    V(outn, vss) <+ vcmc + dvcm - 0.5 * amp * sin(`M_TWO_PI * V(ph));")
    L.append("    I(vdd, vss) <+ idd;")
    L.append("  end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def write_va(v: dict, source=None, out=None, log=print) -> Path:
    """Write the .va from a sweep file (default: build/<v>/views/sweep_pre.json, run if missing)."""
    if source is None:
        source = default_sweep_path(v)
        if not Path(source).exists():
            run_sweep(v, source, log=log)
    sweep = load_sweep(source)
    out = Path(out) if out else view_dir(v) / f"{CELL}.va"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(va_text(v, sweep, _rel(source)))
    return out


def compile_va(va: Path, out: Path | None = None) -> Path:
    """openvaf va -> .osdi (no host-specific flags)."""
    va = Path(va).resolve()
    out = Path(out).resolve() if out else va.with_suffix(".osdi")
    out.parent.mkdir(parents=True, exist_ok=True)
    proc = run_tool([shutil.which("openvaf") or "openvaf", str(va), "-o", str(out)], out.parent)   # a queue job
    if proc.returncode != 0 or not out.exists():
        raise RuntimeError(f"openvaf failed on {va}:\n{proc.stdout}{proc.stderr}")
    return out


DECK = """* Verilog-A model bench ({cell} through OSDI): coarse {coarse} medium {medium} tail {tail}
vdd vdd 0 {vdd}
vss vss 0 0
{drivers}
rlp outp 0 1e6
rln outn 0 1e6
ndco outp outn vdd vss {pins} {cell}_va
.model {cell}_va {cell}
.tran {step} {tstop} 0 {step}
.control
run
let vd = v(outp) - v(outn)
meas tran t0 when vd=0 rise=2 from={tskip}
meas tran t1 when vd=0 rise={nlast} from={tskip}
let f = {ncyc} / (t1 - t0)
echo RESULT f $&f
meas tran vmax max vd from={tskip}
meas tran vmin min vd from={tskip}
let amp = (vmax - vmin) / 2
echo RESULT amp $&amp
meas tran idd avg i(vdd) from={tskip}
let icore = -idd
echo RESULT idd $&icore
.endc
.end
"""


def model_deck(v, coarse, medium, tail, vdd=1.8, step=1e-12) -> str:
    """The reference window of benches/freq (8 ns skipped, zero crossings over 12 ns, 1 ps step): the model's
    phase is integrated, so it has no step error to correct."""
    bits = code_bits(v, coarse, medium, tail)
    drivers = "\n".join(f"v{p} {p} 0 {vdd if b else 0}" for p, b in bits.items())
    ncyc = int(T_MEAS * 2.2e9) - 2
    return DECK.format(cell=CELL, coarse=coarse, medium=medium, tail=tail, vdd=vdd, drivers=drivers,
                       pins=" ".join(bits), step=f"{step:.3g}", tstop=f"{T_SKIP + T_MEAS + 1e-9:.4g}",
                       tskip=f"{T_SKIP:.3g}", nlast=ncyc + 2, ncyc=ncyc)


def run_model(v: dict, codes: list, osdi: Path, out_dir: Path | None = None, vdd: float = 1.8) -> list:
    """Run the compiled model in ngspice (OSDI loaded from .spiceinit, one thread) for [(coarse, medium, tail)]."""
    from concurrent.futures import ThreadPoolExecutor
    out_dir = Path(out_dir) if out_dir else build_dir(v) / "views" / "model_bench"
    out_dir.mkdir(parents=True, exist_ok=True)
    # the deck folder's .spiceinit (the kit's init, one thread) also loads the model; run_deck keeps it
    write_init(out_dir, (f"osdi {Path(osdi).resolve()}",))

    def one(code):
        c, m, t = code
        r = run_deck(model_deck(v, c, m, t, vdd), out_dir / f"va_c{c}_m{m}_t{t}.sp")
        return dict(coarse=c, medium=m, tail=t, f=r.values.get("f"), amp=r.values.get("amp"),
                    idd=r.values.get("idd"))

    with ThreadPoolExecutor(2) as ex:
        return list(ex.map(one, codes))
