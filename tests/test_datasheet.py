"""Datasheet generator (issue 7 part 3): built from small synthetic result files written here (no simulation).

Distinctive numbers are planted in each input and looked for in the output; every number of the spec table's
measured columns must be the formatted value of a number in the inputs; a value outside its limit shows FAIL;
absent inputs say "not run"; the --check comparison finds no difference on a regeneration from the same files
and finds one when an input changes.
"""
import json
import re

import numpy as np
import pytest

from digitunebank.datasheet.run import check, fmt, generate
from digitunebank.spec import load_spec
from digitunebank.variant import load_variant

SPEC = load_spec()
ROWS = SPEC["rows"]
NC = 8


def _lef(path):
    pins = [("outp", "OUTPUT", "SIGNAL", "met5", (0, 74.01, 2, 76.01)), ("outn", "OUTPUT", "SIGNAL", "met5",
                                                                         (0, 87.01, 2, 89.01)),
            ("vdd", "INOUT", "POWER", "met3", (0, 117.05, 2, 121.05)), ("vss", "INOUT", "GROUND", "met3",
                                                                        (0, 1, 2, 4))]
    pins += [(f"cb{i}", "INPUT", "SIGNAL", "met2", (200 + 4 * i, 0, 201 + 4 * i, 1)) for i in range(32)]
    pins += [(f"mb{i}", "INPUT", "SIGNAL", "met2", (190 + 2 * i, 0, 191 + 2 * i, 1)) for i in range(4)]
    pins += [(f"itail{i}", "INPUT", "SIGNAL", "met2", (80 + i, 0, 80.5 + i, 1)) for i in range(5)]
    txt = ["VERSION 5.7 ;", "MACRO dtb_dco", "  CLASS BLOCK ;", "  SIZE 321.987 BY 456.789 ;"]
    for n, d, u, lay, r in pins:
        txt += [f"  PIN {n}", f"    DIRECTION {d} ;", f"    USE {u} ;", "    PORT", f"      LAYER {lay} ;",
                "        RECT %.3f %.3f %.3f %.3f ;" % r, "    END", f"  END {n}"]
    txt += ["END dtb_dco", "END LIBRARY"]
    path.write_text("\n".join(txt) + "\n")


def _freqs(f0, step, k=NC + 1):
    return [f0 - step * i - 0.0007e9 * i * i for i in range(k)]


def _dnl(fr):
    y = 1 / np.asarray(fr) ** 2
    d = np.diff(y)
    return (d / d.mean() - 1).tolist()


def _tail(scale):
    dnl = [scale * np.sin(i) for i in range(31)]
    inl = [scale * 1.7 * np.cos(i) for i in range(32)]
    return {"codes": list(range(32)), "currents": [9e-5 * i for i in range(32)], "dnl": dnl, "inl": inl}


def _startup(t90, amp, osc=True):
    return {"t90": t90, "amp_final": amp, "amp_kick": 0.01, "oscillates": osc, "settled": True}


def _measured(centre, tr, cur, margin, area, dnl_corners, f0, step, tail_scale, corners_band, st_corners):
    meas = {k: {} for k in ROWS}
    raw = {}
    for i, c in enumerate(corners_band):
        fmax, fmin = f0 + 0.2e9 + 1e6 * i, f0 - 0.2e9 - 1e6 * i
        raw[f"band_{c}"] = [{"f": fmax, "idd": cur * 1e-3 + 1e-5 * i}, {"f": fmin, "idd": cur * 1e-3}]
        meas["band_covers_centre"][c] = [fmin / 1e9, fmax / 1e9]
        meas["tuning_range"][c] = tr + 0.01 * i
        meas["core_current"][c] = cur + 0.01 * i
    meas["centre_frequency"]["tt_27_1v80"] = centre
    for c in dnl_corners:
        for fl, s in (("mix", step), ("nomix", step * 1.01)):
            fr = _freqs(f0 + 0.2e9, s)
            raw[f"dnl_{c}_{fl}"] = {"codes": list(range(NC + 1)), "f": fr, "dnl": _dnl(fr)}
        meas["coarse_step_dnl"][c] = max(raw[f"dnl_{c}_mix"]["dnl"], key=abs)
        meas["coarse_monotonic"][c] = True
    for c in ("tt_27_1v80", "ss_125_1v62", "ff_m40_1v98"):
        raw[f"tail_{c}"] = _tail(tail_scale)
        meas["tail_dac_dnl"][c] = max(raw[f"tail_{c}"]["dnl"], key=abs)
        meas["tail_dac_inl"][c] = max(raw[f"tail_{c}"]["inl"], key=abs)
    for c, m in zip(ROWS["startup_margin"]["corners"], margin):
        if c in st_corners:
            meas["startup_margin"][c] = m
    meas["tile_area"]["layout"] = area
    return {"meas": meas, "raw": raw}


@pytest.fixture()
def inputs(tmp_path):
    all_c = ROWS["tuning_range"]["corners"]
    pre = _measured(2.41234, 17.6543, 2.98765, [3.14159, 3.27183, 2.66661], 0.178123,
                    ["tt_27_1v80", "ss_125_1v62", "ff_m40_1v98"], 2.41e9, 0.0531e9, 3.3e-4, all_c, all_c)
    for c, t90 in (("ss_m40_1v62", 3.0812e-9), ("ss_125_1v62", 3.6345e-9)):
        pre["raw"][f"startup_{c}"] = _startup(t90, 0.65811)
    # post: short-form-like coverage (three corners), centre and range outside their limits, ss125 margin low
    post = _measured(2.01357, 13.5791, 3.01234, [2.81111, 2.72222, 2.43219], 0.178456, ["tt_27_1v80"],
                     2.02e9, 0.0431e9, 7.7e-4, ["tt_27_1v80", "ss_125_1v62", "ff_m40_1v98"], all_c)
    post["raw"]["margin_pre"] = {"tt_27_1v80": 3.05432, "ss_m40_1v62": 3.19876, "ss_125_1v62": 2.61234}
    for c, m in zip(ROWS["startup_margin"]["corners"], [2.81111, 2.72222, 2.43219]):
        post["raw"][f"margin_{c}"] = {"margin": m}
    post["raw"]["startup_ss_m40_1v62"] = _startup(4.4321e-9, 0.55432)
    ana = {"spiral": {"geom": "octagon n=3 test", "L": 5.4321e-9, "Q_f0": 5.6789, "f_srf": 8.7654e9},
           "budget": {"fmin": 2.1765e9, "fmax": 2.6098e9, "f_centre": 2.3931e9, "tuning_range_pct": 18.0765,
                      "coarse_step_hz": 51.765e6, "medium_step_hz": 12.943e6},
           "mismatch": {"sigma_coarse_dnl_lsb": 8.7654e-4},
           "cell": {c: {"con": 9.9191e-15, "coff": 1.8512e-15, "ratio": 5.3581, "q_on": 59.041, "q_off": 746.71}
                    for c in ROWS["startup_margin"]["corners"]},
           "startup": {c: {"itail": 2.7891e-3, "gm": 18.234e-3, "rp": 339.87, "margin": m} for c, m in
                       zip(ROWS["startup_margin"]["corners"], [3.14159, 3.27183, 2.66661])}}
    rng = np.random.default_rng(3)
    mc = {"runs": 6, "seed": 7, "corners": ["tt_27_1v80", "ss_125_1v62"], "dnl": {}, "tail": {}, "summary": {}}
    for c in mc["corners"]:
        mc["dnl"][c] = {fl: [{"dnl_worst": float(x)} for x in rng.normal(0, 0.03, 6)] for fl in ("mix", "nomix")}
        mc["tail"][c] = [{"dnl": rng.normal(0, 0.05, 31).tolist(), "inl": rng.normal(0, 0.08, 32).tolist()}
                         for _ in range(6)]
        for row, fl, lab, worst, sig in (("coarse_step_dnl", "mix", "step DNL, bit mixing", 0.0876543, 0.0123456),
                                         ("coarse_step_dnl", "nomix", "step DNL, no mixing", 0.0987654, 0.0134567),
                                         ("tail_dac_dnl", "tail", "tail DAC DNL", 0.156789, 0.0456789),
                                         ("tail_dac_inl", "tail", "tail DAC INL", 1.23456, 0.345678)):
            lim = ROWS[row]["limit"]
            mc["summary"][f"{row}/{fl}/{c}"] = {
                "n": 6, "mean": worst / 2, "sigma": sig, "worst": worst, "yield": 5 / 6 if worst > 1 else 1.0,
                "n_pass": 5 if worst > 1 else 6, "label": lab, "limit": lim, "unit": ROWS[row]["unit"],
                "stated": ROWS[row]["stated"]}
    ag = {"rows": [{}] * 12, "worst_rel": 2.87654e-4, "tol_rel": 5e-4, "ok": True}
    files = {}
    for k, d in (("analysis", ana), ("pre", pre), ("post", post), ("mc", mc), ("agreement", ag)):
        files[k] = tmp_path / "in" / f"{k}.json"
        files[k].parent.mkdir(exist_ok=True)
        files[k].write_text(json.dumps(d))
    files["lef"] = tmp_path / "in" / "dtb_dco.lef"
    _lef(files["lef"])
    t = np.arange(0, 40e-9, 5e-12)
    vd = 0.6 * np.tanh(t / 6e-9) * np.sin(2 * np.pi * 2.2e9 * t) + 1e-3 * np.sin(2 * np.pi * 2.2e9 * t)
    files["startup_pre"] = tmp_path / "in" / "startup_dtb_dco_ss_m40_1v62.dat"
    np.savetxt(files["startup_pre"], np.c_[t, vd])
    files["startup_post"] = None
    files["gds"] = None
    steps = [{"corner": "tt_27_1v80", "from": [4, 0, 31], "to": [3, 0, 31], "f_start": 2.4020461e9,
              "f_final": 2.4586712e9, "step_ppm": 23574.3, "first_window_ppm": 291.37, "tran_end_ppm": -138.97,
              "t_10ppm_model": 3.0567e-4, "model_residual_ppm": -2.617},
             {"corner": "tt_27_1v80", "from": [4, 0, 31], "to": [5, 0, 31], "f_start": 2.4020461e9,
              "f_final": 2.3487663e9, "step_ppm": -22180.9, "first_window_ppm": 524.66, "tran_end_ppm": 18.91,
              "t_10ppm_model": 2.2234e-4, "model_residual_ppm": -6.173}]
    files["settling"] = tmp_path / "in" / "steps.json"
    files["settling"].write_text(json.dumps(steps))
    return files


def _section(md, title):
    return md.split(f"## {title}")[1].split("\n## ")[0]


def _numbers_in(obj, out):
    if isinstance(obj, dict):
        for x in obj.values():
            _numbers_in(x, out)
    elif isinstance(obj, list):
        for x in obj:
            _numbers_in(x, out)
    elif isinstance(obj, (int, float)) and not isinstance(obj, bool):
        for y in (obj, 100 * obj, abs(obj)):
            out.add(fmt(y))
    return out


def test_datasheet_from_synthetic_results(inputs, tmp_path):
    v = load_variant("dco2g4")
    md_path = tmp_path / "docs" / "datasheet_dco2g4.md"
    r = generate(v, inputs, md_path, tmp_path / "docs" / "datasheet_dco2g4", render_layout=False)
    md = md_path.read_text()
    spec_tab = _section(md, "Specification at every corner")
    lines = {tuple(c.strip() for c in ln.strip("|").split("|")[:2]): ln for ln in spec_tab.splitlines()
             if ln.startswith("| ") and not ln.startswith("| row")}
    # planted figures, PASS/FAIL per column with the limit and the stated figure
    cf = lines[("centre_frequency", "tt_27_1v80")]
    assert "2.412 **PASS**" in cf and "2.014 **FAIL**" in cf and "2.328..2.472 GHz" in cf and "centre 2.4 GHz" in cf
    assert "13.58 **FAIL**" in lines[("tuning_range", "tt_27_1v80")]
    assert "17.65 **PASS**" in lines[("tuning_range", "tt_27_1v80")]
    sm = lines[("startup_margin", "ss_125_1v62")]
    assert "2.667 **PASS**" in sm and "2.432 **FAIL**" in sm
    # post ran in a short form: corners it did not measure say so, not PASS
    assert "not measured" in lines[("tuning_range", "ss_m40_1v62")].split("|")[6]
    assert "not measured" in lines[("coarse_step_dnl", "ss_125_1v62")].split("|")[6]
    # MC worst, sigma, yield; a worst outside the limit fails
    dnl_tt = lines[("coarse_step_dnl", "tt_27_1v80")]
    assert "0.08765 **PASS**" in dnl_tt and "0.01235" in dnl_tt and "100 % (6/6)" in dnl_tt
    inl = lines[("tail_dac_inl", "ss_125_1v62")]
    assert "1.235 **FAIL**" in inl and "0.3457" in inl and "83.33 % (5/6)" in inl
    assert "not run at this corner" in lines[("tail_dac_dnl", "ff_m40_1v98")]
    # every number of the measured columns comes from an input file
    allowed = set()
    for k in ("pre", "post", "mc"):
        _numbers_in(json.loads(inputs[k].read_text()), allowed)
    for key, ln in lines.items():
        cells = ln.strip("|").split("|")[4:]
        for tok in re.findall(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?", " ".join(cells)):
            if re.fullmatch(r"\d+", tok) and int(tok) <= 6:   # n_pass/n counts of the MC yield column
                continue
            assert tok in allowed, f"{key}: {tok} is in no input"
    # pre-layout matching rows are the nominal run (raw), not an MC-held value
    pre = json.loads(inputs["pre"].read_text())
    assert fmt(max(pre["raw"]["tail_tt_27_1v80"]["inl"], key=abs)) in lines[("tail_dac_inl", "tt_27_1v80")]
    # hand analysis, views, LEF, start-up, area
    assert "| L (nH) | 5.432 |" in md and "| 18.23 | 339.9 | 3.142 |" in md and "| 5.358 |" in md
    assert "all-on code 287.7 ppm" in md
    assert "size 321.987 × 456.789 µm" in md and "`cb[0:31]` | 32 | INPUT" in md and "`vss` | 1 | INOUT | GROUND" in md
    se = _section(md, "Settling after a code change")
    assert "| coarse 4 -> 3 | 2.402046 -> 2.458671 | +23574 | +291.4 | -139.0 | 306 us | -2.6 |" in se
    assert "| coarse 4 -> 5 | 2.402046 -> 2.348766 | -22181 | +524.7 | +18.9 | 222 us | -6.2 |" in se
    assert "`digitunebank settling dco2g4`" in se
    st = _section(md, "Start-up")
    assert "True, 3.081, 0.6581" in st and "True, 4.432, 0.5543" in st and "2.612 **PASS**" in st
    assert "0.1781 mm2 **PASS**" in md and "Layout picture: **not rendered**" in md
    assert "`digitunebank mc dco2g4 --runs 6 --seed 7`" in md and "`digitunebank check dco2g4 --post-layout`" in md
    # PNGs present, small, referenced; no machine path in the output
    names = {p.name for p in r["pngs"]}
    assert {"freq_vs_code.png", "step_dnl.png", "tail_dac.png", "startup_ss_cold.png", "mc_hist.png"} <= names
    for p in r["pngs"]:
        assert p.stat().st_size < 150_000 and f"datasheet_dco2g4/{p.name}" in md
    assert str(tmp_path) not in md and "/tmp" not in md and "/work" not in md
    # --check: same inputs -> no difference; a changed input -> a difference
    assert check(v, inputs, False, md_path, tmp_path / "docs" / "datasheet_dco2g4") == []
    post = json.loads(inputs["post"].read_text())
    post["meas"]["core_current"]["tt_27_1v80"] = 3.45678
    inputs["post"].write_text(json.dumps(post))
    d = check(v, inputs, False, md_path, tmp_path / "docs" / "datasheet_dco2g4")
    assert d and "3.457" in d[0]


def test_datasheet_without_mc_and_post(inputs, tmp_path):
    v = load_variant("dco2g4")
    inputs = dict(inputs, mc=tmp_path / "absent.json", post=None, settling=None)
    md_path = tmp_path / "ds.md"
    r = generate(v, inputs, md_path, tmp_path / "ds", render_layout=False)
    md = md_path.read_text()
    ln = [x for x in md.splitlines() if x.startswith("| coarse_step_dnl | tt_27_1v80")][0]
    assert ln.rstrip(" |").endswith("not run | not run | not run | not run")
    assert "Monte Carlo: **not run**" in md and "mc_hist.png" not in {p.name for p in r["pngs"]}
    assert "**not run** (`digitunebank settling dco2g4`)" in md.split("## Settling after a code change")[1]


def test_layout_render_and_area(inputs, tmp_path):
    """A two-box GDS written by KLayout, rendered by the datasheet; area is its bounding box."""
    import subprocess
    gds = tmp_path / "t.gds"
    script = tmp_path / "mk.py"
    script.write_text("import pya\nly = pya.Layout(); ly.dbu = 0.001\nc = ly.create_cell('dtb_dco')\n"
                      "c.shapes(ly.layer(72, 20)).insert(pya.Box(0, 0, 123450, 234560))\n"
                      "c.shapes(ly.layer(68, 20)).insert(pya.Box(1000, 1000, 5000, 5000))\n"
                      f"ly.write('{gds}')\n")
    subprocess.run(["klayout", "-b", "-r", str(script)], check=True, capture_output=True)
    v = load_variant("dco2g4")
    md_path = tmp_path / "ds.md"
    r = generate(v, dict(inputs, gds=gds), md_path, tmp_path / "ds")
    md = md_path.read_text()
    assert "123.45 × 234.56 µm = 0.02896 mm²" in md
    png = tmp_path / "ds" / "layout.png"
    assert png in r["pngs"] and 1000 < png.stat().st_size < 150_000


@pytest.mark.parametrize("lim,x,want", [
    ({"contains": 2.4}, [2.007109, 2.399999653], "2.007109..2.3999997"),    # under: digits until it reads FAIL
    ({"contains": 2.4}, [2.4000001, 2.7], "2.4000001..2.7"),                # over at the bottom end
    ({"contains": 2.4}, [2.007109, 2.400000347], "2.007..2.4"),             # inside: 4 digits
    ({"min": 15.0}, 14.99996, "14.99996"), ({"min": 15.0}, 15.00004, "15"),
    ({"max": 4.0}, 4.00002, "4.00002"), ({"max_abs": 0.5}, -0.500004, "-0.500004"),
])
def test_fail_cell_never_reads_inside(lim, x, want):
    from digitunebank.check import judge
    from digitunebank.datasheet.run import fmt_judged
    assert fmt_judged(lim, x) == want
    ok, _ = judge(lim, tuple(x) if isinstance(x, list) else x)
    shown = fmt_judged(lim, x).split("..")
    val = tuple(map(float, shown)) if len(shown) == 2 else float(shown[0])
    assert judge(lim, val)[0] == ok          # the figure as written is judged as the value is
