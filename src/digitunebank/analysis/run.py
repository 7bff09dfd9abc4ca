"""`digitunebank analyze`: hand analysis as code. Spiral model, tank equations, Con/Coff from a kit-model .ac,
capacitance budget, start-up margin from a kit-model .op of the generated core, mismatch from the kit's *_mm models."""
import json
import math
from concurrent.futures import ThreadPoolExecutor

from ..benches.cell_ac import run_cell_ac, run_cell_mismatch
from ..benches.pair_op import run_pair_op
from ..spec import load_spec
from ..variant import build_dir
from .spiral import from_variant, spiral_model
from .tank import budget, rp_worst, thesis_choice, thesis_f_osc

# the device corners of least gm at the low supply, and the kit's high-R corners at the low supply (the bias
# resistor high: the least tail current), at both temperature extremes (spec/dco.yaml startup_margin)
STARTUP_CORNERS = ("tt_27_1v80", "ss_m40_1v62", "ss_125_1v62", "hh_125_1v62", "hh_m40_1v62", "hl_125_1v62",
                   "hl_m40_1v62")


def tail_current(v: dict, corner_name: str, out_dir, code=None) -> float:
    """Tail current at a code from the tail DAC's own DC bench (kit models, this corner)."""
    from ..benches.tail_dac import run_tail_dac
    code = v["tail_dac"]["nominal_code"] if code is None else code
    return run_tail_dac(v, corner_name, out_dir / "tail_dac")["currents"][code]


def analyze(v: dict, log=print) -> dict:
    out = build_dir(v) / "analysis"
    out.mkdir(parents=True, exist_ok=True)
    f0 = v["f_centre_target"]
    geom = from_variant(v["spiral"])
    sp = spiral_model(geom)
    log(f"[analyze] spiral {geom}: L={sp.L*1e9:.3f} nH  Q(f0)={float(sp.Q(f0)):.2f}  f_srf={sp.f_srf()/1e9:.2f} GHz")
    with ThreadPoolExecutor(8) as ex:   # independent kit-model runs in parallel
        cells = {c: ex.submit(run_cell_ac, v, c, out / "cell") for c in STARTUP_CORNERS}
        itail = {c: ex.submit(tail_current, v, c, out) for c in STARTUP_CORNERS}
        mm = ex.submit(run_cell_mismatch, v, out / "mm", 30, 1)
        cells = {c: f.result() for c, f in cells.items()}
        itail = {c: f.result() for c, f in itail.items()}
        pairs = {c: ex.submit(run_pair_op, v, c, itail[c], out / "pair") for c in STARTUP_CORNERS}
        pairs = {c: f.result() for c, f in pairs.items()}
        mm = mm.result()
    tt = "tt_27_1v80"
    cell, pair = cells[tt], pairs[tt]
    log(f"[analyze] medium cell @tt: Con={cell['con']*1e15:.2f} fF Coff={cell['coff']*1e15:.2f} fF "
        f"ratio={cell['ratio']:.2f} Qon={cell['q_on']:.1f} Qoff={cell['q_off']:.0f}")
    bud = budget(v, sp, cell, pair)
    delta = sp.f_srf() / bud["f_centre"]
    k_tot = bud["spiral_c_par"] / sp.L
    L_th, C_th = thesis_choice(f0, delta, k_tot)
    startup = {}
    for c in STARTUP_CORNERS:
        b = budget(v, sp, cells[c], pairs[c])
        rp = rp_worst(v, sp, cells[c], pairs[c], b["fmin"])
        startup[c] = {"itail": itail[c], "gm": pairs[c]["gm"], "gds": pairs[c]["gds"], **rp,
                      "margin": pairs[c]["gm"] * rp["rp"] / 2}
    td = v["tuning_dac"]
    sig_cell = mm["dc_sigma_rel"]
    result = {
        "variant": v["name"], "tail_code": v["tail_dac"]["nominal_code"],
        # hand estimate until the tile exists: spiral with a 50 µm keep-out all round, the cells at twice
        # their drawn area for wiring (medium cell 263 µm² as laid out), pair + tail DAC + bias 0.02 mm²
        "area_estimate_mm2": ((v["spiral"]["outer"] + 100) ** 2 + 2 * 263 * bud["n_cells"]) * 1e-6 + 0.02,
        "spiral": {"geom": str(geom), "L": sp.L, "R_dc": sp.R_dc, "R_f0": float(sp.R_at(f0)), "Q_f0": float(sp.Q(f0)),
                   "L_eff_f0": float(sp.L_eff(f0)), "f_srf": sp.f_srf(), "delta": delta, "Cox": sp.Cox,
                   "Csub": sp.Csub, "Rsub": sp.Rsub, "Cs": sp.Cs},
        "thesis": {"k_tot": k_tot, "L_eq_3_8_1_4": L_th, "C_eq_3_8_1_5": C_th,
                   "f_eq_3_8_1_2": thesis_f_osc(sp.L, bud["c_min"] + (bud["c_max"] - bud["c_min"]) / 2
                                                + bud["spiral_c_par"], delta)},
        "cell": cells, "pair": pairs, "budget": bud, "startup": startup,
        "mismatch": {**mm, "sigma_coarse_step_lsb": sig_cell / 2,
                     "sigma_coarse_dnl_lsb": sig_cell / 2 * math.sqrt(1 + 1 / td["coarse_units"])},
    }
    (build_dir(v) / "analysis.json").write_text(
        json.dumps(result, indent=1, default=float))
    return result


def table(r: dict) -> str:
    s, b, c = r["spiral"], r["budget"], r["cell"]["tt_27_1v80"]
    lines = [
        "== hand analysis: " + r["variant"],
        f"spiral   {s['geom']}",
        f"         L={s['L']*1e9:.3f} nH (L_eff@f0 {s['L_eff_f0']*1e9:.3f})  R_dc={s['R_dc']:.2f} Ω  R(f0)={s['R_f0']:.2f} Ω"
        f"  Q(f0)={s['Q_f0']:.2f}  f_srf={s['f_srf']/1e9:.2f} GHz  δ={s['delta']:.2f}",
        f"         Cox={s['Cox']*1e15:.1f} fF  Csub={s['Csub']*1e15:.1f} fF  Rsub={s['Rsub']:.0f} Ω  Cs={s['Cs']*1e15:.1f} fF",
        f"thesis   K'={r['thesis']['k_tot']:.3e} F/H  eq.3.8.1-4 L={r['thesis']['L_eq_3_8_1_4']*1e9:.2f} nH"
        f"  eq.3.8.1-5 C={r['thesis']['C_eq_3_8_1_5']*1e12:.3f} pF  eq.3.8.1-2 f(centre C)={r['thesis']['f_eq_3_8_1_2']/1e9:.3f} GHz",
        "cell     corner        Con fF  Coff fF  ratio   Qon    Qoff",
    ]
    for k, x in r["cell"].items():
        lines.append(f"         {k:12s} {x['con']*1e15:7.2f} {x['coff']*1e15:8.2f} {x['ratio']:6.2f} {x['q_on']:6.1f} {x['q_off']:7.0f}")
    lines.append("budget   " + "  ".join(f"{k}={x*1e15:.0f} fF" for k, x in b["fixed"].items())
                 + f"  bank off={b['c_bank_off']*1e15:.0f} fF  ({b['n_cells']} cells)")
    lines.append(f"         C {b['c_min']*1e12:.3f}..{b['c_max']*1e12:.3f} pF -> f {b['fmin']/1e9:.3f}..{b['fmax']/1e9:.3f} GHz"
                 f"  centre {b['f_centre']/1e9:.3f} GHz  TR {b['tuning_range_pct']:.1f} %"
                 f"  coarse step {b['coarse_step_hz']/1e6:.1f} MHz  medium step {b['medium_step_hz']/1e6:.2f} MHz")
    lines.append("start-up corner        Itail mA  gm mS  Rp Ω (spiral/cells/pair share)   margin")
    for k, x in r["startup"].items():
        g = x["g_spiral"] + x["g_cells"] + x["g_pair"]
        lines.append(f"         {k:12s} {x['itail']*1e3:8.3f} {x['gm']*1e3:6.2f} {x['rp']:6.0f} "
                     f"({x['g_spiral']/g:.0%}/{x['g_cells']/g:.0%}/{x['g_pair']/g:.0%})   {x['margin']:6.2f}")
    m = r["mismatch"]
    lines.append(f"mismatch σ(ΔC cell)={m['dc_sigma_rel']*100:.3f} % ({m['runs']} draws, kit tt_mm)"
                 f"  σ(coarse step)={m['sigma_coarse_step_lsb']*100:.3f} % LSB")
    return "\n".join(lines)


def spec_table(r: dict) -> str:
    """Every spec row with its stated figure, the milestone limit, confirmed/revised and the hand estimate."""
    spec = load_spec()
    b = r["budget"]
    est = {"centre_frequency": f"{b['f_centre']/1e9:.3f} GHz", "band_covers_centre": f"{b['fmin']/1e9:.3f}..{b['fmax']/1e9:.3f} GHz",
           "tuning_range": f"{b['tuning_range_pct']:.1f} %", "coarse_step_dnl": f"σ {r['mismatch']['sigma_coarse_dnl_lsb']:.4f} LSB (mismatch)",
           "startup_margin": f"{min(x['margin'] for x in r['startup'].values()):.2f} (worst corner)",
           "core_current": f"{max(x['itail'] for x in r['startup'].values())*1e3:.2f} mA (tail code "
                           f"{r['tail_code']}, worst of {', '.join(r['startup'])})",
           "tile_area": f"{r['area_estimate_mm2']:.3f} mm2 (hand estimate)"}
    lines = ["== specification (spec/dco.yaml): row | stated | limit | status | hand estimate"]
    for name, row in spec["rows"].items():
        lines.append(f"{name:20s} | {row['stated']:45s} | {fmt_limit(row['limit'], row['unit']):14s} | "
                     f"{row['status']:9s} | {est.get(name, '-')}")
    return "\n".join(lines)


def fmt_limit(lim: dict, unit: str) -> str:
    if "max_abs" in lim:
        return f"±{lim['max_abs']} {unit}"
    if "min" in lim and "max" in lim:
        return f"{lim['min']}..{lim['max']} {unit}"
    if "min" in lim:
        return f">= {lim['min']} {unit}"
    if "max" in lim:
        return f"<= {lim['max']} {unit}"
    return ", ".join(f"{k} {x}" for k, x in lim.items())
