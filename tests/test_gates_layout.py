"""Layout sign-off gates, each with a case just past its limit (the gate must fail it) and one just inside (the
gate must pass it), as close to the limit as the gate resolves:

* lvs: device width (signoff/netgen_setup.tcl, MOSFET W/L within 1e-5): one finger of the medium cell's switch
  drawn one 5 nm grid step wider / narrower than the schematic fails (8.005 / 7.995 µm merged vs 8), drawn as the
  schematic passes. At the finest step the gate must resolve, the tile's largest merged device (the tail DAC's
  dummy row, 28 units x 12 µm = 336 µm) with one unit 5 nm wide fails and the healthy tail DAC passes; there the
  5 nm sits in the schematic (the layout's unit cell is shared by every unit, so one unit cannot be drawn wider
  alone; netgen compares both sides alike, relative to their mean).
* lvs: metal-resistor tolerance (res_generic_m* W/L within 1 %): the spiral's rm5 markers drawn 2.03 / 1.97 µm
  (+-1.5 %) against the schematic's 2.0 µm fail, 2.01 / 1.99 µm (+-0.5 %) pass.
* drc: spacing, Magic / KLayout: a floating met1 square 0.135 µm from the medium cell's vss rail (met1.2 / m1.2 is
  0.14 µm) fails on that rule alone; at exactly 0.140 µm both decks are clean.
* density: minimum / maximum (signoff/density.py, limits of layout/fill.py; KLayout's met_min_ca_density deck for
  the maxima): a synthetic 700 x 700 µm window (the rules' window) with every layer one 5 nm strip across the
  window (0.005 / 700 = 7.1e-6 of the window, the density step of the grid) below / above each limit.

Every layout and check runs once per module, submitted together to a pool of cores() workers."""
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from digitunebank.cells.medium import medium_cell
from digitunebank.cells.medium import params_from_variant as medium_params
from digitunebank.cells.spiral import params_from_variant as spiral_params
from digitunebank.cells.spiral import spiral_lvs
from digitunebank.cells.tail_dac import params_from_variant as tail_params
from digitunebank.cells.tail_dac import tail_dac
from digitunebank.layout.fill import LAYERS, LIMITS
from digitunebank.layout.medium import layout_medium
from digitunebank.layout.spiral import CELL as SPIRAL, layout_spiral, marker_wl
from digitunebank.layout.tail_dac import CELL as TAIL, layout_tail_dac
from digitunebank.layout.tile import tile_schematic
from digitunebank.netlist import to_spice
from digitunebank.ngspice import cores
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.signoff.density import density
from digitunebank.signoff.lvs import SETUP, compare
from digitunebank.variant import build_dir, load_variant

MEDIUM = "dtb_medium"
GRID = 0.005                    # µm, the manufacturing grid
WIDTH_STEPS = (1, -1)           # one switch finger one grid step wider / narrower
RM_PAST, RM_INSIDE = (2.03, 1.97), (2.01, 1.99)   # µm, rm5 marker drawn vs 2.0 in the schematic
GAP_PAST, GAP_AT = 0.135, 0.140                  # µm, met1 square to the vss rail; met1.2 / m1.2 = 0.14
WINDOW = 700.0                  # µm, the density rules' window
KL_LAYER = {"li": "li1", "m1": "m1", "m2": "m2", "m3": "m3", "m4": "m4", "m5": "m5"}   # KLayout deck names
KL_CLEAR = {"li": 0.4, "m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.24}   # the deck's min clear area


# ---- the largest merged MOSFET of the tile, from the schematic --------------------------------------------

def merged_widths(spice: str) -> dict:
    """{(subckt, model, g, b, {d, s}, l): (total W, [instances])} of the schematic's MOSFETs, parallel devices
    merged as netgen merges them (same model, gate, bulk, source/drain pair and L: W adds, x m)."""
    out: dict = {}
    for sub, body in re.findall(r"^\.SUBCKT (\S+)(.*?)^\.ENDS", spice, re.M | re.S):
        for inst, nets, model, prm in re.findall(
                r"^x(\S+)\n\+ ([^\n]+)\n\+ (sky130_fd_pr__[np]fet_\S+)\n\+ ([^\n]+)", body, re.M):
            d, g, s, b = nets.split()
            p = dict(re.findall(r"(\w+)='([^']*)'", prm))
            key = (sub, model, g, b, frozenset((d, s)), float(p["l"]))
            w, insts = out.get(key, (0.0, []))
            out[key] = (w + float(p["w"]) * int(p.get("m", 1)), insts + [inst])
    return out


def largest(spice: str):
    return max(merged_widths(spice).items(), key=lambda kv: kv[1][0])


def mos_tolerance() -> float:
    return float(re.search(r"^set dtb_mos_tol (\S+)", SETUP.read_text(), re.M).group(1))


def split_one_unit(spice: str, inst: str, dw: float) -> str:
    """The schematic with one unit of instance `inst` (m > 1) made dw wider: m - 1 units as they were plus one
    of w + dw, so the merged W is dw off (one finger one grid step off)."""
    m = re.search(rf"^x{inst}\n(\+ [^\n]+\n\+ \S+\n)\+ ([^\n]+)$", spice, re.M)
    conn, prm = m.group(1), m.group(2)
    n = int(re.search(r"\bm='(\d+)'", prm).group(1))
    w = float(re.search(r"\bw='([^']+)'", prm).group(1))
    if n < 2:
        raise ValueError(f"x{inst}: m = {n}, nothing to split")

    def units(k, wk):
        q = re.sub(r"\b(m|mult)='\d+'", lambda g: f"{g.group(1)}='{k}'", prm)
        return re.sub(r"\bw='[^']+'", f"w='{wk:g}'", q)
    return (spice[:m.start()] + f"x{inst}\n{conn}+ {units(n - 1, w)}\n\nx{inst}_off\n{conn}+ "
            f"{units(1, round(w + dw, 4))}" + spice[m.end():])


# ---- density: a synthetic window --------------------------------------------------------------------------

_DENS_GDS = r'''
import json, pya
cfg = json.load(open(cfg_path))
ly = pya.Layout(); ly.dbu = 0.001
c = ly.create_cell(cfg["cell"])
def um(x): return int(round(x / ly.dbu))
W = cfg["window"]
c.shapes(ly.layer(235, 4)).insert(pya.Box(0, 0, um(W), um(W)))     # the boundary the KLayout deck reads
for (l, d), h in cfg["stripes"]:                                     # one full-width stripe per layer
    c.shapes(ly.layer(l, d)).insert(pya.Box(0, 0, um(W), um(h)))
ly.write(cfg["gds"])
'''


def density_window(out: Path, side: str, step: int) -> dict:
    """Every layer of LIMITS drawn as a full-width stripe at its `side` ("min" | "max") limit plus `step`
    5 nm grid steps of height (density step 0.005 / WINDOW); both density checks run on it."""
    out.mkdir(parents=True, exist_ok=True)
    stripes = []
    for k, (lo, hi) in LIMITS.items():
        h = round((lo if side == "min" else hi) * WINDOW + step * GRID, 4)
        stripes.append((LAYERS[k][0][0], h))
    cfg = dict(cell="dtb_dens", window=WINDOW, stripes=stripes, gds=str(out / "dtb_dens.gds"))
    (out / "cfg.json").write_text(json.dumps(cfg))
    (out / "mk.py").write_text(_DENS_GDS)
    subprocess.run(["klayout", "-b", "-r", "mk.py", "-rd", f"cfg_path={out / 'cfg.json'}"], cwd=out, check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)
    return dict(density(out / "dtb_dens.gds", "dtb_dens", out, WINDOW, WINDOW), stripes=stripes)


# ---- every run of the module, submitted at once ----------------------------------------------------------

def _medium(v, base, *, sw_w_steps=0, gap=None, drc=False):
    tag = f"w{sw_w_steps:+d}" if gap is None else f"gap{gap:.3f}"
    out = base / "medium" / tag
    gds = layout_medium(v, out / "layout", fault="spacing" if gap is not None else None, sw_w_steps=sw_w_steps,
                        spacing_gap_um=gap if gap is not None else 0.10)
    if drc:
        return dict(gds=gds, magic=magic_drc(gds, MEDIUM, out / "magic_drc"),
                    klayout=klayout_drc(gds, MEDIUM, out / "klayout_drc", threads=1))
    return lvs(gds, MEDIUM, to_spice(medium_cell(medium_params(v))), out / "lvs")


def _spiral(v, base, rm_len):
    out = base / "spiral" / f"rm{rm_len:.3f}"
    gds = layout_spiral(v, out / "layout", rm_len_um=rm_len)
    return lvs(gds, SPIRAL, to_spice(spiral_lvs(spiral_params(v))), out / "lvs")


def _tail(v, base):
    """Healthy tail DAC LVS, then netgen alone against the schematic with one unit of its largest merged
    device one grid step wider."""
    out = base / "tail_dac"
    gds = layout_tail_dac(v, out / "layout")
    sch = to_spice(tail_dac(tail_params(v)))
    healthy = lvs(gds, TAIL, sch, out / "lvs")
    key, (w, insts) = largest(sch)
    off = compare(out / "lvs" / f"{TAIL}_lay.spice", TAIL, split_one_unit(sch, insts[0], GRID), out / "lvs_one_step")
    return dict(healthy=healthy, off=off, key=key, inst=insts[0], w=w)


def _density(v, base, side, step):
    return density_window(base / "density" / f"{side}{step:+d}", side, step)


@pytest.fixture(scope="module")
def runs():
    v = load_variant("dco2g4")
    base = build_dir(v) / "gates_layout"
    jobs = {("medium", "w", s): (_medium, dict(sw_w_steps=s)) for s in (0,) + WIDTH_STEPS}
    jobs.update({("medium", "gap", g): (_medium, dict(gap=g, drc=True)) for g in (GAP_PAST, GAP_AT)})
    jobs.update({("spiral", r): (_spiral, dict(rm_len=r)) for r in RM_PAST + RM_INSIDE})
    jobs[("tail",)] = (_tail, {})
    jobs.update({("density", side, st): (_density, dict(side=side, step=st)) for side in ("min", "max")
                 for st in (-1, 1)})
    ex = ThreadPoolExecutor(max_workers=cores())
    futs = {k: ex.submit(fn, v, base, **kw) for k, (fn, kw) in jobs.items()}
    yield futs
    ex.shutdown(wait=True)


def _get(runs, *key):
    return runs[key].result()


# ---- lvs: device width ------------------------------------------------------------------------------------

def test_width_tolerance_below_one_step_on_the_largest_device():
    """The MOSFET tolerance of our netgen setup resolves one grid step on one finger of every merged device of
    the tile (the largest: the tail DAC's dummy row, 336 µm; a pair side is 120 µm)."""
    v = load_variant("dco2g4")
    tol = mos_tolerance()
    sch = to_spice(tile_schematic(v))
    widths = merged_widths(sch)
    key, (w, _) = largest(sch)
    assert GRID / w > tol, f"one grid step on {key} ({w} µm) is {GRID / w:.2e} relative, tolerance {tol:g}"
    pair = [kw[0] for k, kw in widths.items() if k[0] == "dtb_pair"]     # the parser sees a pair side whole
    assert pair == [v["pair"]["w"] * v["pair"]["nf"]] * 2, widths


@pytest.mark.gate("lvs: device width", "inside")
def test_width_as_drawn_passes(runs):
    r = _get(runs, "medium", "w", 0)
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r


@pytest.mark.gate("lvs: device width", "past")
@pytest.mark.parametrize("steps", WIDTH_STEPS)
def test_width_one_step_off_fails(runs, steps):
    r = _get(runs, "medium", "w", steps)
    m = medium_params(load_variant("dco2g4"))
    drawn = round(m.sw_w * m.sw_nf + steps * GRID, 4)
    assert not r["match"] and r["reason"] == "property errors", r
    # the error is the switch's merged W: the fingers as drawn (one 5 nm off) against the schematic's total
    assert any(re.search(rf"w circuit1: {drawn:g}\s+circuit2: {m.sw_w * m.sw_nf:g}\b", d) for d in r["details"]), r


@pytest.mark.gate("lvs: device width", "inside")
def test_largest_device_as_drawn_passes(runs):
    t = _get(runs, "tail")
    r = t["healthy"]
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r
    # the case sits on the tile's largest merged device
    assert t["w"] == largest(to_spice(tile_schematic(load_variant("dco2g4"))))[1][0], t


@pytest.mark.gate("lvs: device width", "past")
def test_largest_device_one_finger_step_off_fails(runs):
    t = _get(runs, "tail")
    r = t["off"]
    assert not r["match"] and r["reason"] == "property errors", (t["inst"], t["w"], r)
    assert any(re.search(rf"w circuit1: {t['w']:g}\s+circuit2: {t['w'] + GRID:g}\b", d) for d in r["details"]), r


# ---- lvs: metal-resistor tolerance ------------------------------------------------------------------------

def test_marker_schematic_keeps_2um():
    assert marker_wl(load_variant("dco2g4"))[1] == 2.0


@pytest.mark.gate("lvs: metal-resistor tolerance", "past")
@pytest.mark.parametrize("rm_len", RM_PAST)
def test_marker_1p5_percent_off_fails(runs, rm_len):
    r = _get(runs, "spiral", rm_len)
    assert not r["match"] and r["reason"] == "property errors", r
    assert any(re.search(r"^l circuit1: ", d) for d in r["details"]), r


@pytest.mark.gate("lvs: metal-resistor tolerance", "inside")
@pytest.mark.parametrize("rm_len", RM_INSIDE)
def test_marker_0p5_percent_off_passes(runs, rm_len):
    r = _get(runs, "spiral", rm_len)
    assert r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"], r


# ---- drc: spacing -----------------------------------------------------------------------------------------

_NEAR = r'''
import json, pya
ly = pya.Layout(); ly.read(gds)
m1 = pya.Region(ly.top_cell().begin_shapes_rec(ly.layer(68, 20))); m1.merge()
stub = [p for p in m1.each() if p.bbox().width() == p.bbox().height() == 300]
pairs = []
if len(stub) == 1:
    s = pya.Region(stub[0])
    for e in s.separation_check(m1 - s, 1000, False, pya.Metrics.Euclidian).each():
        pairs.append(dict(dist=e.distance(), stub=[e.first.x1, e.first.y1, e.first.x2, e.first.y2],
                          other=[e.second.x1, e.second.y1, e.second.x2, e.second.y2]))
json.dump(dict(stubs=len(stub), pairs=pairs), open(out, "w"))
'''


@pytest.mark.parametrize("gap", (GAP_PAST, GAP_AT))
def test_spacing_square_faces_only_the_rail(runs, gap, tmp_path):
    """The planted square is the only spacing in play: within 1 µm (Euclidean) of it lies one met1 edge, the
    rail's, facing its bottom edge over the square's whole width at the planted gap (no corner, no other shape)."""
    gds = _get(runs, "medium", "gap", gap)["gds"]
    (tmp_path / "near.py").write_text(_NEAR)
    subprocess.run(["klayout", "-b", "-r", "near.py", "-rd", f"gds={gds}", "-rd", f"out={tmp_path / 'near.json'}"],
                   cwd=tmp_path, check=True, capture_output=True, stdin=subprocess.DEVNULL)
    r = json.loads((tmp_path / "near.json").read_text())
    assert r["stubs"] == 1 and len(r["pairs"]) == 1, r
    pr = r["pairs"][0]
    sx0, sx1 = sorted(pr["stub"][0::2])
    ox0, ox1 = sorted(pr["other"][0::2])
    assert pr["dist"] == round(gap * 1000) and sx1 - sx0 == 300 and ox0 <= sx0 - 140 and ox1 >= sx1 + 140, r
    assert pr["stub"][1] == pr["stub"][3] and pr["other"][1] == pr["other"][3], r     # horizontal edges: face on


def _spacing_cases():
    out = []
    for deck, rule in (("magic", "met1.2"), ("klayout", "m1.2")):
        name = f"drc: spacing, {'Magic' if deck == 'magic' else 'KLayout'}"
        out.append(pytest.param(deck, rule, GAP_PAST, id=f"{deck}-one_step_below",
                                marks=pytest.mark.gate(name, "past")))
        out.append(pytest.param(deck, rule, GAP_AT, id=f"{deck}-at_rule", marks=pytest.mark.gate(name, "inside")))
    return out


@pytest.mark.parametrize("deck,rule,gap", _spacing_cases())
def test_spacing_edge(runs, deck, rule, gap):
    """One grid step below the rule fails on that deck's own rule only; exactly at the rule is clean."""
    r = _get(runs, "medium", "gap", gap)[deck]
    if gap == GAP_PAST:
        assert set(r["by_rule"]) == {rule} and r["errors"] > 0, r
    else:
        assert r["errors"] == 0, r


# ---- density ----------------------------------------------------------------------------------------------

def _dens_keys(side: str, layer: str) -> set:
    lo, hi = LIMITS[layer]
    keys = {f"{layer}.pd {side} {lo if side == 'min' else hi:.2f}"}
    if side == "max" and layer in KL_LAYER:        # the kit's KLayout deck holds the maxima as clear area
        keys.add(f"klayout {KL_LAYER[layer]}.pd.1d")
    return keys


@pytest.mark.gate("density: minimum", "past")
@pytest.mark.parametrize("layer", list(LIMITS))
def test_density_one_step_under_minimum_fails(runs, layer):
    r = _get(runs, "density", "min", -1)
    assert _dens_keys("min", layer) <= set(r["by_rule"]), r
    assert r["density"][layer] < LIMITS[layer][0], r


@pytest.mark.gate("density: minimum", "inside")
@pytest.mark.parametrize("layer", list(LIMITS))
def test_density_one_step_over_minimum_passes(runs, layer):
    r = _get(runs, "density", "min", 1)
    assert not _dens_keys("min", layer) & set(r["by_rule"]) and r["errors"] == 0, r


@pytest.mark.gate("density: maximum", "past")
@pytest.mark.parametrize("layer", list(LIMITS))
def test_density_one_step_over_maximum_fails(runs, layer):
    r = _get(runs, "density", "max", 1)
    assert _dens_keys("max", layer) <= set(r["by_rule"]), r
    if layer in KL_LAYER:
        assert r["clear_area"][KL_LAYER[layer]] < KL_CLEAR[layer], r


@pytest.mark.gate("density: maximum", "inside")
@pytest.mark.parametrize("layer", list(LIMITS))
def test_density_one_step_under_maximum_passes(runs, layer):
    r = _get(runs, "density", "max", -1)
    assert not _dens_keys("max", layer) & set(r["by_rule"]) and r["errors"] == 0, r
