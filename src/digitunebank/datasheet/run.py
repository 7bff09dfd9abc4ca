"""`digitunebank datasheet <variant>`: docs/datasheet_<variant>.md and its PNGs, from measured results only.

    default_inputs(v)                    -> dict   the result files of the project's commands (paths)
    generate(name, inputs, md, png_dir)  -> dict   writes the datasheet; {"md": text, "pngs": [paths]}
    check(v)                             -> list   differences between the committed datasheet and a regeneration
    input_problems(inputs)               -> list   inputs that are absent or do not read (the stage fails on any)
    cmd_datasheet(v, check=False)        -> int    CLI hook (the `datasheet` stage)

Nothing in the datasheet is typed: every number is formatted from one of the input files (each named, with the
command that writes it, in the datasheet's source table), from spec/dco.yaml (limits, the requirement
figures) or from the variant (design parameters, block diagram). generate() says of an absent input that it is
absent ("not run"); a missing measurement is shown as missing, and a figure outside its limit as FAIL.
The `datasheet` stage (cmd_datasheet) fails, naming each: on an input of default_inputs that is absent or does not
read (then it writes nothing), and on a spec-table cell that is not a PASS (FAIL, missing, not measured, not run;
the datasheet is then written, complete, and the stage exits 1). It writes beside the targets first and moves the
finished files into place, so an interrupted run leaves the earlier datasheet whole.
"""
from __future__ import annotations

import json
import os
import re
import tempfile
from pathlib import Path

from ..analysis.run import fmt_limit
from ..check import band_current, judge, worst_signed
from ..spec import SPEC, load_spec
from ..variant import ROOT, build_dir
from . import design, plots

SS_COLD = "ss_m40_1v62"

COMMANDS = {
    "analysis": "digitunebank analyze {v}",
    "pre": "digitunebank check {v}",
    "post": "digitunebank check {v} --post-layout",
    "mc": "digitunebank mc {v} --runs {runs} --seed {seed}",
    "agreement": "digitunebank views {v}",
    "lef": "digitunebank views {v}",
    "gds": "digitunebank layout {v} --cell tile",
    "startup_pre": "digitunebank check {v}",
    "startup_post": "digitunebank check {v} --post-layout",
    "settling": "digitunebank settling {v}",
    "spec": "(specification, committed)",
}
DESCR = {
    "analysis": "hand analysis (analysis.json)", "pre": "pre-layout check (measured.json)",
    "post": "post-layout check (measured.json)", "mc": "Monte Carlo (mc.json)",
    "agreement": "Verilog-A model vs .tran (agreement.json)", "lef": "tile LEF", "gds": "tile GDS",
    "startup_pre": f"start-up waveform {SS_COLD}, pre-layout (.dat)",
    "startup_post": f"start-up waveform {SS_COLD}, post-layout (.dat)", "spec": "spec table",
    "settling": "settling after a code change (steps.json)",
}


def _startup_dat(d: Path) -> Path | None:
    hits = sorted(Path(d).glob(f"startup_*_{SS_COLD}.dat"))
    return hits[0] if hits else None


def default_inputs(v: dict) -> dict:
    b = build_dir(v)
    return {"spec": SPEC, "analysis": b / "analysis.json", "pre": b / "check" / "measured.json",
            "post": b / "check_post" / "measured.json", "mc": b / "mc" / "mc.json",
            "agreement": b / "views" / "agreement.json", "lef": ROOT / "views" / v["name"] / "dtb_dco.lef",
            "gds": b / "tile" / "dtb_dco.gds",
            "startup_pre": _startup_dat(b / "check" / "startup"),
            "startup_post": _startup_dat(b / "check_post" / "startup"),
            "settling": b / "settle" / "step" / "steps.json"}


# ---------------------------------------------------------------- formatting
def fmt(x, digits: int = 4) -> str:
    """The one number format of the datasheet (the test formats planted numbers the same way)."""
    if x is None:
        return "missing"
    if isinstance(x, bool):
        return str(x)
    if isinstance(x, (list, tuple)):
        return "..".join(fmt(y, digits) for y in x)
    return f"{x:.{digits}g}"


def rel(p) -> str:
    """Repository-relative path; a file outside the repository is named by its file name only."""
    if p is None:
        return "-"
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return p.name


def _load_json(p):
    if p is None or not Path(p).exists():
        return None
    return json.loads(Path(p).read_text())


def read_lef_pins(lef) -> dict:
    """Size and pins (direction, use, layers, rectangles) from the LEF text (the OpenROAD read-back of the
    same file is `views.lef.read_lef`, tested in tests/test_views.py)."""
    txt = Path(lef).read_text()
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", txt)
    out = {"size": (float(m.group(1)), float(m.group(2))) if m else None, "pins": {}}
    for pm in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", txt, re.S | re.M):
        body = pm.group(2)
        d = re.search(r"DIRECTION (\S+)", body)
        u = re.search(r"USE (\S+)", body)
        rects, layer = [], None
        for ln in body.splitlines():
            f = ln.split()
            if f[:1] == ["LAYER"]:
                layer = f[1]
            elif f[:1] == ["RECT"]:
                rects.append((layer, *map(float, f[1:5])))
        out["pins"][pm.group(1)] = {"dir": d.group(1) if d else "?", "use": u.group(1) if u else "?",
                                    "rects": rects}
    return out


def _edge(r, size) -> str:
    _, x0, y0, x1, y1 = r
    w, h = size
    for name, dist in (("left", x0), ("right", w - x1), ("bottom", y0), ("top", h - y1)):
        if dist <= 1e-6:
            return name
    return "inside"


# ---------------------------------------------------------------- sections
def _pin_table(lef: dict) -> list:
    groups = {}
    for name, p in lef["pins"].items():
        m = re.fullmatch(r"(\D+)(\d+)", name)
        key = m.group(1) if m else name
        groups.setdefault(key, []).append((int(m.group(2)) if m else None, name, p))
    lines = ["| pin | count | direction | use | layer | edge | position (µm, rectangle centres) |",
             "|---|---|---|---|---|---|---|"]
    for key, items in groups.items():
        items.sort(key=lambda t: (t[0] is None, t[0]))
        p0 = items[0][2]
        rects = [r for _, _, p in items for r in p["rects"]]
        layers = sorted({r[0] for r in rects})
        edges = sorted({_edge(r, lef["size"]) for r in rects})
        cx = [(r[1] + r[3]) / 2 for r in rects]
        cy = [(r[2] + r[4]) / 2 for r in rects]
        if len(items) > 1:
            label = f"{key}[{items[0][0]}:{items[-1][0]}]"
            pos = f"x {fmt(min(cx))}..{fmt(max(cx))}, y {fmt(min(cy))}..{fmt(max(cy))}"
        else:
            label = items[0][1]
            pos = "; ".join(f"({fmt(x)}, {fmt(y)})" for x, y in zip(cx, cy))
        lines.append(f"| `{label}` | {len(items)} | {p0['dir']} | {p0['use']} | {', '.join(layers)} | "
                     f"{', '.join(edges)} | {pos} |")
    return lines


def _block_diagram(v: dict, lef: dict | None) -> list:
    td = v["tuning_dac"]
    nbits = v["tail_dac"]["bits"]
    ncb = td["coarse_units"] * 4
    return ["```mermaid", "flowchart LR",
            f"  CB[\"cb0..cb{ncb - 1}<br/>coarse bits\"] --> TD",
            f"  MB[\"mb0..mb{td['medium_cells'] - 1}<br/>medium bits\"] --> TD",
            f"  TD[\"tuning DAC<br/>{td['coarse_units']} coarse units x 4 medium cells + {td['medium_cells']} "
            f"medium cells<br/>cap_mim_m3_1, bit mixing {'on' if td['bit_mixing'] else 'off'}\"] --- TANK",
            f"  SP[\"spiral {v['spiral']['turns']} turns, {v['spiral']['metal']}\"] --- TANK",
            "  TANK((\"tank<br/>outp / outn\")) --- PAIR",
            "  PAIR[\"nfet_01v8 cross-coupled pair\"] --> TAIL",
            f"  IT[\"itail0..itail{nbits - 1}<br/>tail code\"] --> TAIL",
            f"  TAIL[\"{nbits}-bit current-steering tail DAC<br/>res_xhigh_po bias\"] --> VSS[vss]",
            "  TANK --> OUT[\"outp, outn\"]",
            "```",
            "(Drawn from the design parameters in `variants/" + v["name"] + ".yaml`; the pins are in the table above.)"]


def band_lines(pre, post) -> list:
    """The band-end table's lines: per source and corner, f max, f min and the core current (check.band_current)."""
    band = []
    for k, src in (("pre", pre), ("post", post)):
        for bk, (lo, hi) in sorted(((k2, x) for k2, x in (src or {}).get("raw", {}).items()
                                    if k2.startswith("band_"))):
            band.append(f"| {k} | {bk[5:]} | {fmt(lo['f'] / 1e9)} | {fmt(hi['f'] / 1e9)} | "
                        f"{fmt(band_current(lo, hi) * 1e3)} |")
    return band


def _worst_signed(x):
    return worst_signed(x) if x else None


def _pre_value(pre: dict, row: str, c: str):
    """Pre-layout nominal figure. The check holds the matching rows at the worse of nominal and the MC worst case;
    the nominal is taken from its raw data so that the MC columns stay separate; a row the check failed for want
    of its Monte Carlo (measured None, the reason in raw 'why') is shown as the check's verdict (missing)."""
    raw = pre.get("raw", {})
    if row in MC_FLAVOUR and c in pre.get("meas", {}).get(row, {}) and pre["meas"][row][c] is None:
        return None
    if row == "coarse_step_dnl" and f"dnl_{c}_mix" in raw:
        return _worst_signed(raw[f"dnl_{c}_mix"]["dnl"])
    if row in ("tail_dac_dnl", "tail_dac_inl") and f"tail_{c}" in raw:
        return _worst_signed(raw[f"tail_{c}"]["dnl" if row == "tail_dac_dnl" else "inl"])
    return pre.get("meas", {}).get(row, {}).get(c, "absent")


def fmt_judged(lim, x, digits: int = 4) -> str:
    """fmt(x), with more digits (up to 12) where the figure at `digits` would read inside a limit the value is
    outside of (a band top 347 Hz under 2.4 GHz is written 2.3999997, not 2.4, beside its FAIL)."""
    if x is None or isinstance(x, (bool, str)):
        return fmt(x, digits)
    ok, _ = judge(lim, tuple(x) if isinstance(x, list) else x)
    d = digits
    while not ok and d < 12:
        r = tuple(float(fmt(y, d)) for y in x) if isinstance(x, (list, tuple)) else float(fmt(x, d))
        if not judge(lim, r)[0]:
            break
        d += 1
    return fmt(x, d)


def _cell(lim, x, unit: str = "") -> str:
    """'value [unit] PASS/FAIL'; key absent -> not measured."""
    if isinstance(x, str) and x == "absent":
        return "not measured"
    ok, _ = judge(lim, tuple(x) if isinstance(x, list) else x)
    return f"{fmt_judged(lim, x)}{' ' + unit if unit and x is not None else ''} **{'PASS' if ok else 'FAIL'}**"


MC_FLAVOUR = {"coarse_step_dnl": "mix", "tail_dac_dnl": "tail", "tail_dac_inl": "tail"}


def _spec_table(spec: dict, pre, post, mc) -> tuple[list, dict, list]:
    """(table lines, PASS/FAIL counts per column, problems: every cell that is not a PASS, as 'row corner: column
    cell')."""
    lines = ["| row | corner | requirement | limit | pre-layout | post-layout | MC worst | MC σ | MC yield |",
             "|---|---|---|---|---|---|---|---|---|"]
    counts = {"pre": [0, 0], "post": [0, 0], "mc": [0, 0]}
    problems = []
    summ = (mc or {}).get("summary", {})
    for name, row in spec["rows"].items():
        for c in row["corners"]:
            unit = row["unit"]
            cells = []
            for key, src in (("pre", pre), ("post", post)):
                if src is None:
                    cells.append("not run")
                    problems.append(f"{name} {c}: {key}-layout not run")
                    continue
                x = _pre_value(src, name, c) if key == "pre" else src.get("meas", {}).get(name, {}).get(c, "absent")
                s = _cell(row["limit"], x)
                cells.append(s)
                if "PASS" in s or "FAIL" in s:
                    counts[key][0 if "PASS" in s else 1] += 1
                if "**PASS**" not in s:
                    why = src.get("raw", {}).get("why", {}).get(name, {}).get(c)
                    problems.append(f"{name} {c}: {key}-layout {s.replace('**', '')}" + (f" ({why})" if why else ""))
            if name in MC_FLAVOUR:
                if mc is None:
                    cells += ["not run"] * 3
                    problems.append(f"{name} {c}: Monte Carlo not run")
                else:
                    st = summ.get(f"{name}/{MC_FLAVOUR[name]}/{c}")
                    if st is None:
                        cells += ["not run at this corner", "-", "-"]
                        problems.append(f"{name} {c}: Monte Carlo not run at this corner")
                    else:
                        ok, _ = judge(row["limit"], st["worst"])
                        counts["mc"][0 if ok else 1] += 1
                        cells += [f"{fmt(st['worst'])} **{'PASS' if ok else 'FAIL'}**", fmt(st["sigma"]),
                                  f"{fmt(100 * st['yield'])} % ({st['n_pass']}/{st['n']})"]
                        if not ok:
                            problems.append(f"{name} {c}: Monte Carlo worst {fmt(st['worst'])} FAIL")
            else:
                cells += ["-", "-", "-"]
            lines.append(f"| {name} | {c} | {row['stated']} | {fmt_limit(row['limit'], unit)} | " +
                         " | ".join(cells) + " |")
    return lines, counts, problems


def _mc_section(mc, spec, v, png_dir, pngs, md_dir) -> list:
    if mc is None:
        return ["Monte Carlo: **not run** (no `mc.json`; `" + COMMANDS["mc"].format(v=v["name"], runs=40, seed=1)
                + "` writes it)."]
    cmd = COMMANDS["mc"].format(v=v["name"], runs=mc["runs"], seed=mc["seed"])
    tail_c = mc.get("tail_corners", mc["corners"])
    lines = [f"`{cmd}`: {mc['runs']} runs, seed {mc['seed']}, corners {', '.join(mc['corners'])}"
             + ("" if tail_c == mc["corners"] else f" (tail DAC: {', '.join(tail_c)})") + " (mismatch: the kit's "
             "`*_mm` sections). Statistics of max |value| over the codes of each run; yield: runs inside the limit.",
             "", "| figure | corner | mean | σ | worst | yield | limit | requirement |", "|---|---|---|---|---|---|---|---|"]
    per_run = {}
    for key, st in mc.get("summary", {}).items():
        row, fl, c = key.split("/")
        ok, _ = judge(st["limit"], st["worst"])
        lines.append(f"| {st['label']} | {c} | {fmt(st['mean'])} | {fmt(st['sigma'])} | {fmt(st['worst'])} "
                     f"**{'PASS' if ok else 'FAIL'}** | {fmt(100 * st['yield'])} % | "
                     f"{fmt_limit(st['limit'], st['unit'])} | {st['stated']} |")
        if row == "coarse_step_dnl":
            vals = [abs(r["dnl_worst"]) for r in mc.get("dnl", {}).get(c, {}).get(fl, [])]
        else:
            k = "dnl" if row == "tail_dac_dnl" else "inl"
            vals = [abs(_worst_signed(d[k])) for d in mc.get("tail", {}).get(c, [])]
        if vals:
            per_run[f"{st['label']} {c}"] = (vals, st["limit"].get("max_abs"), st["unit"])
    p = plots.mc_hist(per_run, png_dir / "mc_hist.png")
    if p:
        pngs.append(p)
        lines += ["", f"![MC histograms]({os.path.relpath(p, md_dir)})",
                  f"*Histograms of max |value| per run, from `mc.json` (`{cmd}`); red: the spec limit.*"]
    return lines


def _hand_section(a, v) -> list:
    if a is None:
        return ["Hand analysis: **not run** (`digitunebank analyze " + v["name"] + "`)."]
    s, b = a["spiral"], a["budget"]
    lines = [f"`digitunebank analyze {v['name']}` (lumped spiral model, kit-model .ac/.op benches):", "",
             "| quantity | value |", "|---|---|",
             f"| spiral | {s['geom']} |",
             f"| L (nH) | {fmt(s['L'] * 1e9)} |",
             f"| Q at the centre target | {fmt(s['Q_f0'])} |",
             f"| self-resonance (GHz) | {fmt(s['f_srf'] / 1e9)} |",
             f"| band (hand, GHz) | {fmt(b['fmin'] / 1e9)}..{fmt(b['fmax'] / 1e9)} (centre {fmt(b['f_centre'] / 1e9)}) |",
             f"| tuning range (hand, %) | {fmt(b['tuning_range_pct'])} |",
             f"| coarse / medium step (MHz) | {fmt(b['coarse_step_hz'] / 1e6)} / {fmt(b['medium_step_hz'] / 1e6)} |",
             f"| σ coarse step DNL from mismatch (LSB) | {fmt(a['mismatch']['sigma_coarse_dnl_lsb'])} |",
             "", "| corner | Con (fF) | Coff (fF) | Con/Coff | Q on | Q off |", "|---|---|---|---|---|---|"]
    for c, x in a["cell"].items():
        lines.append(f"| {c} | {fmt(x['con'] * 1e15)} | {fmt(x['coff'] * 1e15)} | {fmt(x['ratio'])} | "
                     f"{fmt(x['q_on'])} | {fmt(x['q_off'])} |")
    lines += ["", "| corner | I tail (mA) | gm (mS) | Rp (Ω) | margin gm·Rp/2 |", "|---|---|---|---|---|"]
    for c, x in a["startup"].items():
        lines.append(f"| {c} | {fmt(x['itail'] * 1e3)} | {fmt(x['gm'] * 1e3)} | {fmt(x['rp'])} | {fmt(x['margin'])} |")
    return lines


def _startup_section(a, pre, post, spec, v) -> list:
    lim = spec["rows"]["startup_margin"]["limit"]
    corners = spec["rows"]["startup_margin"]["corners"]
    praw = (pre or {}).get("raw", {})
    qraw = (post or {}).get("raw", {})
    lines = ["| corner | hand gm·Rp/2 (`analyze`) | measured pre (`check --post-layout`, margin_pre) | "
             "measured post (`check --post-layout`) | transient pre: oscillates, t90 (ns), amplitude (V) | "
             "transient post |", "|---|---|---|---|---|---|"]

    def tr(st):
        if not st:
            return "not run"
        t90 = "none" if st.get("t90") is None else fmt(st["t90"] * 1e9)
        return f"{st['oscillates']}, {t90}, {fmt(st['amp_final'])}"

    def mg(x):
        return "not run" if x is None else _cell(lim, x)
    for c in corners:
        hand = a["startup"][c]["margin"] if a and c in a.get("startup", {}) else None
        lines.append(f"| {c} | {mg(hand)} | {mg(qraw.get('margin_pre', {}).get(c))} | "
                     f"{mg((qraw.get(f'margin_{c}') or {}).get('margin'))} | {tr(praw.get(f'startup_{c}'))} | "
                     f"{tr(qraw.get(f'startup_{c}'))} |")
    return lines


def _settling_section(rows, command: str) -> list:
    """The row a PLL designer reads: time from a coarse code change until the frequency stays within 10 ppm of its
    settled value (benches/code_step.py: the .tran to 300 ns, then the node model of the OFF cells' floating
    nodes, anchored on the .tran and checked against the settled frequency of the new code)."""
    if not rows:
        return [f"**not run** (`{command}`)."]
    from ..benches.code_step import PPM, fmt_time
    L = [f"Pre-layout, {rows[0]['corner']}, tail 31, from the settled start at coarse {rows[0]['from'][0]} "
         f"(`{command}`). The switch and the tank settle within ns; the OFF cells' floating switch nodes then creep "
         "to their new levels through sub-threshold currents, which sets the tail.", "",
         f"| code change | f before -> settled after (GHz) | step (ppm) | first 5 ns after (ppm off) | at "
         f"300 ns (ppm off) | within {PPM:g} ppm | node model's final vs the settled frequency (ppm) |",
         "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| coarse {r['from'][0]} -> {r['to'][0]} | {r['f_start'] / 1e9:.6f} -> {r['f_final'] / 1e9:.6f} | "
                 f"{r['step_ppm']:+.0f} | {r['first_window_ppm']:+.1f} | {r['tran_end_ppm']:+.1f} | "
                 f"{fmt_time(r['t_10ppm_model'])} | {r['model_residual_ppm']:+.1f} |")
    return L


def _coverage(spec, src) -> list:
    """Spec (row, corner) pairs absent from a measured.json (short form or a row the stage does not measure)."""
    if src is None:
        return []
    return [f"{r} {c}" for r, row in spec["rows"].items() for c in row["corners"]
            if c not in src.get("meas", {}).get(r, {})]


# ---------------------------------------------------------------- the document
def generate(vname: str | dict, inputs: dict, md_path, png_dir, render_layout: bool = True) -> dict:
    from ..variant import load_variant
    v = load_variant(vname) if isinstance(vname, str) else vname
    md_path, png_dir = Path(md_path), Path(png_dir)
    md_dir = md_path.parent
    if png_dir.exists():
        for p in png_dir.glob("*.png"):
            p.unlink()
    png_dir.mkdir(parents=True, exist_ok=True)
    inputs = dict(inputs)
    inputs["spec"] = inputs.get("spec") or SPEC
    spec = load_spec(Path(inputs["spec"]))
    a = _load_json(inputs.get("analysis"))
    pre = _load_json(inputs.get("pre"))
    post = _load_json(inputs.get("post"))
    mc = _load_json(inputs.get("mc"))
    ag = _load_json(inputs.get("agreement"))
    lef = read_lef_pins(inputs["lef"]) if inputs.get("lef") and Path(inputs["lef"]).exists() else None
    name = v["name"]
    pngs = []

    def img(p, alt, caption):
        if p is None:
            return [f"*{alt}: no data (input absent).*"]
        pngs.append(p)
        return [f"![{alt}]({os.path.relpath(p, md_dir)})", f"*{caption}*"]

    runs = {"runs": mc["runs"], "seed": mc["seed"]} if mc else {"runs": 40, "seed": 1}
    cmd = {k: c.format(v=name, **runs) for k, c in COMMANDS.items()}
    L = [f"# Datasheet: {name} (class-B LC DCO, SKY130)", "",
         f"Generated by `digitunebank datasheet {name}` from the result files listed under *Sources*; no figure in "
         "this file is typed by hand. `digitunebank datasheet " + name + " --check` regenerates it from the same "
         "files and reports any difference. Each figure and table names the command that measured it. "
         "Paths are relative to the repository; the kit is `$PDK_ROOT/sky130A`. *Design of record* (near the end) "
         "names the design the figures are of.", ""]
    tab, counts, problems = _spec_table(spec, pre, post, mc)
    # the design these figures are of (datasheet/design.py): the current one, the tile's .mag files beside its GDS;
    # a result file made of another design (or not saying which) is a problem like a FAIL cell
    gds = inputs.get("gds")
    now = design.record(v, Path(gds).parent if gds else None, Path(inputs["spec"]))
    of_design = design.results_of(now, {"pre": pre, "post": post, "mc": mc}, DESCR)
    problems += [x for x in of_design if not x.endswith(": of this design")]
    L += ["**Verdict: " + ("every cell of the specification table is a PASS" if not problems else
                           f"{len(problems)} cell(s) of the specification table are not a PASS") + "** ("
          + "; ".join(f"{k}: {p} PASS, {f} FAIL" for k, (p, f) in counts.items()
                      if (pre if k == "pre" else post if k == "post" else mc) is not None) + ")."]
    L += [f"- {x}" for x in problems] + [""]
    # status summary
    L += ["## Status of the inputs", "", "| input | command | state |", "|---|---|---|"]
    for k, src in (("pre", pre), ("post", post)):
        miss = _coverage(spec, src)
        st = "not run" if src is None else ("all spec rows and corners measured" if not miss else
                                            f"{len(miss)} spec row/corner pairs not measured: {', '.join(miss)}")
        L.append(f"| {DESCR[k]} | `{cmd[k]}` | {st} |")
    L.append(f"| {DESCR['mc']} | `{cmd['mc']}` | {'not run' if mc is None else str(mc['runs']) + ' runs'} |")
    L.append(f"| {DESCR['agreement']} | `{cmd['agreement']}` | {'not run' if ag is None else 'present'} |")
    L.append("")
    # pins, block diagram
    L += ["## Pins", ""]
    if lef:
        L += [f"From the tile LEF `{rel(inputs['lef'])}` (`{cmd['lef']}`): macro `dtb_dco`, size "
              f"{fmt(lef['size'][0], 6)} × {fmt(lef['size'][1], 6)} µm.", ""] + _pin_table(lef)
    else:
        L += ["LEF: **not present** (`" + cmd["lef"] + "`)."]
    L += ["", "## Block diagram", ""] + _block_diagram(v, lef) + [""]
    # spec table
    L += ["## Specification at every corner", "",
          f"Limits and the requirements (each row's `stated` figure) from `spec/dco.yaml`. pre-layout: `{cmd['pre']}`; post-layout: "
          f"`{cmd['post']}`; MC: `{cmd['mc']}`. For the matching rows (coarse step DNL, tail DAC DNL/INL) the "
          "pre-layout column is the nominal run and the MC columns the mismatch statistics (max |value| over the "
          "codes per run). Start-up margin: pre-layout column is the hand figure gm·Rp/2 that `check` holds; the "
          "post-layout column is measured from the extracted tank (see *Start-up*, which also gives the measured "
          "pre-layout margin). \"not measured\": the stage does not measure this row/corner (or ran in short "
          "form); \"missing\": it ran and produced no value, which fails.", ""]
    L += tab
    L += ["", "Totals: " + ("no check run" if pre is None and post is None and mc is None else "") + "; ".join(f"{k}: {p} PASS, {f} FAIL" for k, (p, f) in counts.items()
                                     if (pre if k == "pre" else post if k == "post" else mc) is not None), ""]
    # hand analysis
    L += ["## Hand analysis", ""] + _hand_section(a, v) + [""]
    # plots
    praw = (pre or {}).get("raw")
    qraw = (post or {}).get("raw")
    L += ["## Frequency vs code", ""]
    L += img(plots.freq_vs_code(praw, qraw, png_dir / "freq_vs_code.png"), "frequency vs code",
             f"Measured by `.tran` (pre: `{cmd['pre']}`, post: `{cmd['post']}`), coarse codes at medium 0, tail 31.")
    band = band_lines(pre, post)
    if band:
        L += ["", "Band ends (all banks off / all on, tail 31):", "",
              "| source | corner | f max (GHz) | f min (GHz) | core current (mA) |", "|---|---|---|---|---|"] + band
    if ag:
        n_off = sum(1 for r in ag["rows"] if r.get("kind") == "check")
        off = ag.get("worst_offline_rel")
        L += ["", f"Verilog-A model (`{cmd['agreement']}`): worst |f model − f .tran| over every coarse code and the "
              f"all-on code {fmt(ag['worst_rel'] * 1e6)} ppm, stated tolerance {fmt(ag['tol_rel'] * 1e6)} ppm: "
              f"**{'PASS' if ag['ok'] else 'FAIL'}**. Tables "
              + ("post-layout: every frequency, amplitude and current is a .tran of the extracted tile (coarse "
                 "line from `check --post-layout`, medium and tail lines from `views`); the common mode is the "
                 "pre-layout one." if ag.get("post_layout") else "pre-layout (no full post-layout check had run).")]
        if off is not None:
            tol_off = ag.get("tol_offline_rel", ag["tol_rel"])
            L += ["", f"At {n_off} off-line codes (medium and tail away from the table lines) the worst error is "
                  f"{fmt(off * 1e6)} ppm, stated tolerance {fmt(tol_off * 1e6)} ppm: "
                  f"**{'PASS' if off <= tol_off else 'FAIL'}**."]
    lim_dnl = spec["rows"]["coarse_step_dnl"]["limit"].get("max_abs")
    L += ["", "## Coarse step DNL, with and without bit mixing", ""]
    L += img(plots.step_dnl(praw, qraw, lim_dnl, png_dir / "step_dnl.png"), "step DNL",
             f"Capacitance-domain step DNL (spec row coarse_step_dnl); pre: `{cmd['pre']}`, post: `{cmd['post']}` "
             "(post without mixing: the extracted no-mixing tuning DAC); red: ± limit.")
    dn = []
    for k, src in (("pre", pre), ("post", post)):
        for dk, d in sorted((k2, x) for k2, x in (src or {}).get("raw", {}).items() if k2.startswith("dnl_")):
            dn.append(f"| {k} | {dk[4:]} | " + " ".join(f"{x:+.4f}" for x in d["dnl"]) + " |")
    if dn:
        L += ["", "| source | corner / flavour | DNL per step (LSB) |", "|---|---|---|"] + dn
    L += ["", "## Tail DAC INL / DNL", ""]
    L += img(plots.tail_dac(praw, qraw, png_dir / "tail_dac.png"), "tail DAC",
             f"DC sweep of the 32 codes; pre: `{cmd['pre']}`, post (extracted tail DAC): `{cmd['post']}`.")
    L += ["", "## Start-up", ""] + _startup_section(a, pre, post, spec, v) + [""]
    waves = [(f"pre-layout, {SS_COLD} (`{cmd['startup_pre']}`)", inputs.get("startup_pre"),
              (praw or {}).get(f"startup_{SS_COLD}")),
             (f"post-layout, {SS_COLD} (`{cmd['startup_post']}`)", inputs.get("startup_post"),
              (qraw or {}).get(f"startup_{SS_COLD}"))]
    L += img(plots.startup([(t.replace("`", ""), p, m) for t, p, m in waves], png_dir / "startup_ss_cold.png"),
             "start-up waveform", f"Start-up at the hardest code (all cells on), {SS_COLD}: waveform files "
             + ", ".join(f"`{rel(p)}`" for _, p, _ in waves if p) + "; t90 and amplitude from measured.json.")
    L += ["", "## Settling after a code change", ""] + _settling_section(_load_json(inputs.get("settling")),
                                                                         cmd["settling"]) + [""]
    L += ["", "## Monte Carlo", ""] + _mc_section(mc, spec, v, png_dir, pngs, md_dir) + [""]
    # layout
    L += ["## Layout and area", ""]
    gds = inputs.get("gds")
    if gds and Path(gds).exists() and render_layout:
        lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
        box = plots.render_layout(gds, png_dir / "layout.png", lyp if lyp.exists() else None)
        pngs.append(png_dir / "layout.png")
        L += [f"![layout]({os.path.relpath(png_dir / 'layout.png', md_dir)})",
              f"*`{rel(gds)}` (`{cmd['gds']}`), rendered by KLayout in batch (LayoutView, the kit's layer "
              "properties `$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp`).*", "",
              f"Area (bounding box of cell `{box['cell']}` in the GDS): {fmt(box['w_um'], 6)} × "
              f"{fmt(box['h_um'], 6)} µm = {fmt(box['w_um'] * box['h_um'] * 1e-6)} mm²."]
    else:
        L += ["Layout picture: **not rendered** (no tile GDS)."]
    lim_area = spec["rows"]["tile_area"]
    for k, src in (("pre", pre), ("post", post)):
        if src:
            x = src.get("meas", {}).get("tile_area", {}).get("layout", "absent")
            L.append(f"Spec row tile_area from `{cmd[k]}`: {_cell(lim_area['limit'], x, lim_area['unit'])} "
                     f"(limit {fmt_limit(lim_area['limit'], lim_area['unit'])}, requirement: {lim_area['stated']}).")
    # the design these figures are of (datasheet/design.py); the tile's .mag files beside its GDS
    L += [""] + design.section(now, of_design)
    # sources
    L += ["", "## Sources", "", "| input | file | written by | state |", "|---|---|---|---|"]
    for k in ("spec", "analysis", "pre", "post", "mc", "agreement", "lef", "gds", "startup_pre", "startup_post",
              "settling"):
        p = inputs.get(k)
        L.append(f"| {DESCR[k]} | `{rel(p)}` | `{cmd[k]}` | {'present' if p and Path(p).exists() else 'absent'} |")
    L += ["", f"PNGs: `{os.path.relpath(png_dir, md_dir)}/` beside this file, written by "
          f"`digitunebank datasheet {name}`.", ""]
    text = "\n".join(L)
    md_path.parent.mkdir(parents=True, exist_ok=True)
    md_path.write_text(text)
    return {"md": text, "pngs": pngs, "counts": counts, "problems": problems}


def committed_paths(v: dict) -> tuple[Path, Path]:
    return ROOT / "docs" / f"datasheet_{v['name']}.md", ROOT / "docs" / f"datasheet_{v['name']}"


def check(v: dict, inputs: dict | None = None, render_layout: bool = True, md=None, pd=None) -> list:
    """Regenerate into a temporary directory and compare with the committed files (or md/pd); list of
    differences, empty when the datasheet is what the generator makes of the same inputs."""
    if md is None:
        md, pd = committed_paths(v)
    md, pd = Path(md), Path(pd)
    inputs = inputs or default_inputs(v)
    diffs = []
    with tempfile.TemporaryDirectory() as td:
        tmd = Path(td) / md.name
        tpd = Path(td) / pd.name
        generate(v, inputs, tmd, tpd, render_layout)
        new = tmd.read_text()
        if not md.exists():
            return [f"{rel(md)} is not there"]
        if new != md.read_text():
            import difflib
            d = list(difflib.unified_diff(md.read_text().splitlines(), new.splitlines(), "committed", "regenerated",
                                          lineterm="", n=0))
            diffs.append(f"{rel(md)} differs:\n" + "\n".join(d[:40]))
        got = {p.name for p in tpd.glob("*.png")}
        have = {p.name for p in pd.glob("*.png")} if pd.exists() else set()
        for n in sorted(got ^ have):
            diffs.append(f"PNG {n}: {'not committed' if n in got else 'committed but not regenerated'}")
        for n in sorted(got & have):
            if (tpd / n).read_bytes() != (pd / n).read_bytes():
                diffs.append(f"PNG {n} differs from its regeneration")
    return diffs


def input_problems(inputs: dict, vname: str) -> list:
    """Every input of the datasheet (the keys of DESCR) that is absent or does not read, named with its file and
    the command that writes it: a JSON result that does not parse or lacks what the datasheet reads, a LEF without
    SIZE or pins, a start-up waveform that benches/startup.read_waveform refuses."""
    import yaml

    from ..benches.startup import read_waveform
    from ..mc import McInputError, load_mc
    from ..ngspice import SimError
    need = {"pre": ("meas", "raw"), "post": ("meas", "raw"), "mc": ("summary",),
            "analysis": ("spiral", "budget", "mismatch", "cell", "startup"),
            "agreement": ("rows", "worst_rel", "tol_rel", "ok")}
    out = []
    for k in DESCR:
        p = inputs.get(k) or (SPEC if k == "spec" else None)    # as generate(): the committed spec by default
        cmd = COMMANDS[k].split(" --runs")[0].format(v=vname)
        what = f"{DESCR[k]} ({rel(p) if p else 'no file'}; {cmd if k == 'spec' else 'written by `' + cmd + '`'})"
        if not p or not Path(p).is_file():
            out.append(f"{what}: absent")
            continue
        try:
            if k == "spec":
                load_spec(Path(p))
            elif k == "mc":
                load_mc(p)
            if k in need or k == "settling":
                d = json.loads(Path(p).read_text())
                miss = [x for x in need.get(k, ()) if not isinstance(d, dict) or x not in d]
                if miss or (k == "settling" and not isinstance(d, list)):
                    out.append(f"{what}: no {', '.join(miss) or 'list of code changes'}")
            elif k == "lef":
                lef = read_lef_pins(p)
                if lef["size"] is None or not lef["pins"]:
                    out.append(f"{what}: no {'SIZE' if lef['size'] is None else 'PIN'} statement")
            elif k.startswith("startup_"):
                read_waveform(p)      # the start-up bench's own reader: SimError naming what is wrong
            elif k == "gds" and Path(p).stat().st_size == 0:
                out.append(f"{what}: empty")
        except (McInputError, SimError, ValueError, OSError, KeyError, IndexError, yaml.YAMLError) as exc:
            out.append(f"{what}: does not read ({type(exc).__name__}: {exc})")
    return out


# what an input that reads but cannot be drawn raises (a plot or the KLayout render that fails, a value of the wrong
# kind): the stage then fails and writes nothing
GENERATE_ERRORS = (RuntimeError, OSError, ValueError, KeyError, IndexError, TypeError)


def cmd_datasheet(v: dict, check_only: bool = False, log=print, inputs: dict | None = None, md=None, pd=None,
                  render_layout: bool = True) -> int:
    """The `datasheet` stage: 1 (naming each) when an input is absent or does not read (nothing written) or when a
    spec-table cell is not a PASS (the datasheet written); 0 otherwise. md, pd: the datasheet and its PNG folder
    (default: the committed ones under docs/)."""
    inputs = inputs or default_inputs(v)
    if check_only:
        d = check(v, inputs)
        for x in d:
            log(f"[datasheet] {x}")
        log(f"[datasheet] {'matches its regeneration' if not d else str(len(d)) + ' difference(s)'}")
        return 0 if not d else 1
    bad = input_problems(inputs, v["name"])
    if bad:
        for x in bad:
            log(f"[datasheet] FAIL: input {x}")
        log(f"[datasheet] {len(bad)} input(s) absent or unreadable: nothing written")
        return 1
    if md is None:
        md, pd = committed_paths(v)
    md, pd = Path(md), Path(pd)
    md.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=md.parent, prefix=".datasheet-") as td:
        tmd, tpd = Path(td) / md.name, Path(td) / pd.name
        try:
            r = generate(v, inputs, tmd, tpd, render_layout)
        except GENERATE_ERRORS as exc:
            log(f"[datasheet] FAIL: the datasheet could not be generated ({type(exc).__name__}: {exc}): nothing "
                "written")
            return 1
        old = Path(td) / "previous"
        if pd.exists():
            os.replace(pd, old)
        os.replace(tpd, pd)
        os.replace(tmd, md)
    for p in [md] + [pd / Path(x).name for x in r["pngs"]]:
        log(f"[datasheet] wrote {rel(p)} ({Path(p).stat().st_size // 1024} kB)")
    log("[datasheet] " + "; ".join(f"{k}: {p} PASS, {f} FAIL" for k, (p, f) in r["counts"].items()))
    for x in r["problems"]:
        log(f"[datasheet] FAIL: {x}")
    if r["problems"]:
        log(f"[datasheet] {len(r['problems'])} spec-table cell(s) not a PASS")
        return 1
    return 0


def design_problems(v: dict, md=None, tile_dir=None) -> list:
    """Every way the datasheet (default: the committed one) is not of the current design (datasheet/design.py).
    tile_dir: the tile's .mag files; None lays the tile out afresh in a temporary folder (about 15 s), so the
    comparison is with what the generator draws now, never with an earlier build. An unreadable datasheet or a
    layout that fails is a problem named, never a pass."""
    md = Path(md) if md is not None else committed_paths(v)[0]
    if not md.is_file():
        return [f"{rel(md)} is not there"]
    text = md.read_text()
    if tile_dir is not None:
        return design.stale(v, text, tile_dir)
    from ..layout.tile import layout_tile
    with tempfile.TemporaryDirectory(prefix="dtb-design-") as td:
        try:
            layout_tile(v, Path(td))
        except Exception as exc:     # noqa: BLE001 - any failure to draw is reported, never a pass
            return [f"the tile could not be laid out to compare ({type(exc).__name__}: {exc})"]
        return design.stale(v, text, td)


def cmd_design(v: dict, md=None, log=print) -> int:
    """`digitunebank datasheet <v> --design`: 0 when the datasheet is of the current design, 1 naming each
    difference otherwise."""
    d = design_problems(v, md)
    for x in d:
        log(f"[datasheet] FAIL: {x}")
    log(f"[datasheet] {'the datasheet is of the current design' if not d else str(len(d)) + ' difference(s) from the current design'}")
    return 0 if not d else 1
