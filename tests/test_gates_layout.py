"""Layout sign-off gates, each with a case just past its limit (the gate must fail it) and one just inside (the
gate must pass it), as close to the limit as the gate resolves. Every damaged layout or netlist is a copy of the
generated healthy one, damaged by test code here (the functions under "deliberate damage", each a deliberate test
bug) or by a patch of tests/faults/ (faultpatch.apply); the product draws healthy layouts only.

* lvs: device width (signoff/netgen_setup.tcl, MOSFET W/L within 1e-5): in a copy of the medium cell's layout,
  the top finger of the switch (dtb_medium_nsw.mag) drawn one 5 nm grid step wider / narrower than the schematic
  fails (8.005 / 7.995 µm merged vs 8); the undamaged copy passes. The narrower copy is the patch
  tests/faults/lvs_width_past.patch, also clean on both DRC decks (the wider one brings the diffusion 5 nm under
  licon.14 to the gate contact, which Magic's deck reports: an LVS case only). At the finest step the gate must
  resolve, the tile's largest merged device (the tail DAC's dummy row, 28 units x 12 µm = 336 µm) with one unit
  5 nm wide fails and the healthy tail DAC passes; there the 5 nm sits in the schematic (the layout's unit cell is
  shared by every unit, so one unit cannot be drawn wider alone; netgen compares both sides alike, relative to
  their mean).
* lvs: device length (same tolerance): the medium cell's inverter nfet (dtb_medium_inn.mag, one device) with its
  gate one grid step longer (0.155 vs 0.15 µm; tests/faults/lvs_length_past.patch) fails on that property alone
  and is clean on both DRC decks; the undamaged copy passes.
* lvs: port order (signoff/lvs.py: the extracted .subckt port list against the schematic's, in order; netgen
  matches top-level pins by name): outp and outn of dtb_dco swapped in a copy of the schematic's .subckt line
  (tests/faults/lvs_port_swap.patch) fails against the healthy tile's extraction, so does a copy of dtb_pair's
  layout with the port indices of outp and outn swapped; the healthy tile and pair pass.
* lvs: metal-resistor tolerance (res_generic_m* W/L within 1 %): the spiral's rm5 markers redrawn 2.03 / 1.97
  µm (+-1.5 %) in a copy of its layout, against the schematic's 2.0 µm, fail; 2.01 / 1.99 µm (+-0.5 %) pass.
* drc: spacing, Magic / KLayout: a floating met1 square added to a copy of the medium cell 0.135 µm from its vss
  rail (met1.2 / m1.2 is 0.14 µm) fails on that rule alone; at exactly 0.140 µm both decks are clean.
* density: minimum / maximum (signoff/density.py, limits of layout/fill.py; KLayout's met_min_ca_density deck for
  the maxima): a synthetic 700 x 700 µm window (the rules' window) with every layer one 5 nm strip across the
  window (0.005 / 700 = 7.1e-6 of the window, the density step of the grid) below / above each limit.

Each healthy layout is generated once per module and every damaged copy is taken from it; the tile is extracted
once and both its port-order cases run netgen alone (compare) on that extraction. Every run is submitted at once,
one thread each; the job queue (jobs.py) runs cores() tools at a time."""
import json
import re
import shutil
import subprocess
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import faultpatch
from digitunebank.cells.medium import params_from_variant as medium_params
from digitunebank.layout import NM5, Rect, read_mag
from digitunebank.layout.fill import LAYERS, LIMITS
from digitunebank.layout.medium import layout_medium
from digitunebank.layout.pair import CELL as PAIR
from digitunebank.layout.reference import reference, tile_reference
from digitunebank.layout.spiral import CELL as SPIRAL, layout_spiral, marker_wl
from digitunebank.layout.tail_dac import CELL as TAIL, layout_tail_dac
from digitunebank.layout.tile import CELL as TILE, layout_tile
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.signoff.density import density
from digitunebank.signoff.lvs import SETUP, compare, extract, port_order_problem, subckt_ports
from digitunebank.signoff.magic import run_magic
from digitunebank.variant import build_dir, load_variant

MEDIUM = "dtb_medium"
GRID = 0.005                    # µm, the manufacturing grid
WIDTH_STEPS = (1, -1)           # one switch finger one grid step wider / narrower
RM_PAST, RM_INSIDE = (2.03, 1.97), (2.01, 1.99)   # µm, rm5 marker drawn vs 2.0 in the schematic
GAP_PAST, GAP_AT = 0.135, 0.140                  # µm, met1 square to the vss rail; met1.2 / m1.2 = 0.14
SQUARE, SQUARE_X = 60, 220      # internal units (5 nm): the square's side (0.3 µm), its x from the rail's left end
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


# ---- deliberate damage: test code that edits a COPY of a generated layout ---------------------------------

_RECT = re.compile(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")


def copy_layout(src_dir: Path, dst: Path, cell: str) -> Path:
    """The .mag files of `cell` and of its own device cells (<cell>*.mag) in a generated layout folder, copied
    into dst (emptied first)."""
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for f in Path(src_dir).glob(f"{cell}*.mag"):
        shutil.copy(f, dst / f.name)
    return dst


def mag_to_gds(folder: Path, cell: str) -> Path:
    """Magic writes folder/<cell>.gds from the .mag files in folder."""
    run_magic(f"addpath {{{Path(folder).resolve()}}}\nload {cell}\ngds write {cell}.gds\nquit -noprompt\n",
              folder, "gds_write")
    return Path(folder) / f"{cell}.gds"


def _edit_rects(mag: Path, edit) -> dict:
    """Rewrite the `rect` lines of a .mag: edit(layer, Rect) returns the new Rect, or None to keep it.
    Returns {layer: rectangles changed}."""
    layer, n, out = None, Counter(), []
    for ln in mag.read_text().splitlines():
        if ln.startswith("<< "):
            layer = ln[3:-3].strip()
        m = _RECT.match(ln)
        if m and layer:
            r = Rect(*map(int, m.groups()))
            new = edit(layer, r)
            if new is not None and new != r:
                ln = f"rect {new.x0} {new.y0} {new.x1} {new.y1}"
                n[layer] += 1
        out.append(ln)
    mag.write_text("\n".join(out) + "\n")
    return dict(n)


def resize_top_finger(mag: Path, steps: int) -> dict:
    """Deliberate test bug (test code, on a copy): the top finger of a generated nfet cell drawn `steps` 5 nm
    grid steps wider (negative: narrower) at its top edge: the channel and the diffusion beside it end `steps`
    further up, the gate poly above the channel starts there."""
    layers, _ = read_mag(mag)
    g = max(layers["nmos"], key=lambda r: r.y1)          # the top channel
    y = g.y1

    def edit(layer, r):
        if layer == "nmos" and r == g:
            return Rect(r.x0, r.y0, r.x1, y + steps)
        if layer == "ndiff" and r.y1 == y and (r.x1 == g.x0 or r.x0 == g.x1):
            return Rect(r.x0, r.y0, r.x1, y + steps)
        if layer == "poly" and r.y0 == y and (r.x0, r.x1) == (g.x0, g.x1):
            return Rect(r.x0, y + steps, r.x1, r.y1)
        return None
    n = _edit_rects(mag, edit)
    if n != {"nmos": 1, "ndiff": 2, "poly": 1}:
        raise AssertionError(f"{mag.name}: the top finger is not drawn as this edit expects: {n}")
    return n


def lengthen_gate(mag: Path, steps: int) -> dict:
    """Deliberate test bug (test code, on a copy): the gate of a generated one-finger nfet cell drawn `steps`
    5 nm grid steps longer: the right edge of its channel and of the gate poly above and below it moved right,
    the diffusion right of the gate starts there."""
    layers, _ = read_mag(mag)
    if len(layers["nmos"]) != 1:
        raise AssertionError(f"{mag.name}: not a one-finger device")
    g = layers["nmos"][0]
    x = g.x1

    def edit(layer, r):
        if layer == "nmos":
            return Rect(r.x0, r.y0, x + steps, r.y1)
        if layer == "ndiff" and r.x0 == x and g.y0 <= r.y0 and r.y1 <= g.y1:
            return Rect(x + steps, r.y0, r.x1, r.y1)
        if layer == "poly" and (r.x0, r.x1) == (g.x0, x):
            return Rect(r.x0, r.y0, x + steps, r.y1)
        return None
    n = _edit_rects(mag, edit)
    if n != {"nmos": 1, "ndiff": 3, "poly": 2}:
        raise AssertionError(f"{mag.name}: the gate is not drawn as this edit expects: {n}")
    return n


def _label(mag: Path, name: str) -> Rect:
    m = re.search(rf"^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ {re.escape(name)}$", mag.read_text(), re.M)
    return Rect(*map(int, m.groups()))


def add_met1_square(mag: Path, gap_um: float) -> Rect:
    """Deliberate test bug (test code, on a copy): a floating met1 square (0.3 µm: above met1.1 width and met1.6
    area) added gap_um above the vss rail (its label's rectangle), 1.1 µm in from the rail's left end: only
    its gap to the rail is in play (test_spacing_square_faces_only_the_rail)."""
    gap = round(gap_um * NM5)
    if abs(gap - gap_um * NM5) > 1e-6:
        raise ValueError(f"gap {gap_um} µm is off the 5 nm grid")
    rail = _label(mag, "vss")
    sq = Rect(rail.x0 + SQUARE_X, rail.y1 + gap, rail.x0 + SQUARE_X + SQUARE, rail.y1 + gap + SQUARE)
    text = mag.read_text()
    if "<< metal1 >>\n" not in text:
        raise AssertionError(f"{mag.name}: no metal1 section")
    mag.write_text(text.replace("<< metal1 >>\n", f"<< metal1 >>\nrect {sq.x0} {sq.y0} {sq.x1} {sq.y1}\n", 1))
    return sq


def redraw_markers(mag: Path, length_um: float) -> int:
    """Deliberate test bug (test code, on a copy): every rm5 marker of a spiral layout redrawn length_um long
    (along the flat it sits on, y), centred where it was. In Magic rm5 is the met5 resistor type itself, in
    place of met5: a shorter marker gives its ends back to met5. The met4 cut under each marker stays as drawn
    (0.6 µm beyond the ends of a 2 µm marker). Returns the number of markers."""
    half = length_um * NM5 / 2
    if abs(half - round(half)) > 1e-6:
        raise ValueError(f"{length_um} µm: a centred marker needs a multiple of 10 nm")
    half = round(half)
    freed = []

    def edit(layer, r):
        if layer != "rm5":
            return None
        new = Rect(r.x0, r.cy - half, r.x1, r.cy + half)
        if new.y0 > r.y0:
            freed.extend([Rect(r.x0, r.y0, r.x1, new.y0), Rect(r.x0, new.y1, r.x1, r.y1)])
        return new
    n = _edit_rects(mag, edit).get("rm5", 0)
    if freed:
        text = mag.read_text()
        add = "".join(f"rect {r.x0} {r.y0} {r.x1} {r.y1}\n" for r in freed)
        mag.write_text(text.replace("<< metal5 >>\n", "<< metal5 >>\n" + add, 1))
    layers, _ = read_mag(mag)
    if not n or {r.h for r in layers["rm5"]} != {2 * half}:
        raise AssertionError(f"{mag.name}: rm5 markers not redrawn ({n})")
    return n


def swap_port_indices(mag: Path, a: str, b: str) -> tuple:
    """Deliberate test bug (test code, on a copy): the port indices of labels a and b swapped (the `port N`
    lines after their rlabels). Returns their indices as drawn."""
    lines = mag.read_text().splitlines()
    at = {}
    for i, ln in enumerate(lines):
        m = re.match(r"rlabel .* (\S+)$", ln)
        if m and m.group(1) in (a, b) and lines[i + 1].startswith("port "):
            at[m.group(1)] = i + 1
    ia, ib = (int(lines[at[n]].split()[1]) for n in (a, b))
    lines[at[a]] = lines[at[a]].replace(f"port {ia} ", f"port {ib} ", 1)
    lines[at[b]] = lines[at[b]].replace(f"port {ib} ", f"port {ia} ", 1)
    mag.write_text("\n".join(lines) + "\n")
    return ia, ib


def patched_copy(fault: str, src_dir: Path, dst: Path, cell: str) -> Path:
    """A copy of a generated layout folder (copy_layout) with tests/faults/<fault>.patch applied."""
    copy_layout(src_dir, dst, cell)
    faultpatch.apply(fault, dst)
    return dst


# ---- every run of the module: the healthy layouts first, then the copies taken from them ----------------

def _medium_copy(v, base, medium, tag, damage=None, patch=None, drc=False, check_lvs=True):
    """A copy of the healthy medium layout (future `medium`), damaged by test code (`damage(folder)`) or by a
    patch of tests/faults/; its GDS written by Magic, LVS against the healthy schematic, with drc both decks."""
    out = base / "medium" / tag
    src = medium.result().parent
    lay = patched_copy(patch, src, out / "layout", MEDIUM) if patch else copy_layout(src, out / "layout", MEDIUM)
    info = damage(lay) if damage else None
    gds = mag_to_gds(lay, MEDIUM)
    r = dict(gds=gds, info=info)
    if check_lvs:
        r["lvs"] = lvs(gds, MEDIUM, reference(v, "medium"), out / "lvs")
    if drc:
        r.update(magic=magic_drc(gds, MEDIUM, out / "magic_drc"),
                 klayout=klayout_drc(gds, MEDIUM, out / "klayout_drc", threads=1))
    return r


def _spiral_copy(v, base, spiral, rm_len):
    out = base / "spiral" / f"rm{rm_len:.3f}"
    lay = copy_layout(spiral.result().parent, out / "layout", SPIRAL)
    redraw_markers(lay / f"{SPIRAL}.mag", rm_len)
    return lvs(mag_to_gds(lay, SPIRAL), SPIRAL, reference(v, "spiral"), out / "lvs")


def _tile_ports(v, base, tile):
    """The healthy tile extracted once; netgen alone (compare) against the healthy schematic and against a copy
    of it with tests/faults/lvs_port_swap.patch applied."""
    out = base / "tile"
    lay = extract(tile.result(), TILE, out / "extract")
    sch = tile_reference(v)
    d = out / "sch_port_swap"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / f"{TILE}_sch.spice").write_text(sch)
    faultpatch.apply("lvs_port_swap", d)
    swapped = (d / f"{TILE}_sch.spice").read_text()
    return dict(healthy=compare(lay, TILE, sch, out / "lvs"), swapped=compare(lay, TILE, swapped, out / "lvs_swap"),
                sch=sch, swapped_sch=swapped)


def _pair_copy(v, base, tile, tag, swap=None):
    """A copy of the pair's layout as generated with the tile, its port indices of `swap` (two labels) swapped
    by test code; LVS against the pair's schematic."""
    out = base / "pair" / tag
    lay = copy_layout(tile.result().parent, out / "layout", PAIR)
    info = swap_port_indices(lay / f"{PAIR}.mag", *swap) if swap else None
    return dict(info=info, lvs=lvs(mag_to_gds(lay, PAIR), PAIR, reference(v, "pair"), out / "lvs"))


def _tail(v, base):
    """Healthy tail DAC LVS, then netgen alone against the schematic with one unit of its largest merged
    device one grid step wider."""
    out = base / "tail_dac"
    gds = layout_tail_dac(v, out / "layout")
    sch = reference(v, "tail_dac")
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
    # one thread per job (threads only submit and wait: the job queue of jobs.py runs cores() tools at a time);
    # a copy's job waits on its healthy layout's future, submitted before it
    ex = ThreadPoolExecutor(max_workers=64)
    medium = ex.submit(layout_medium, v, base / "medium" / "healthy_layout")
    spiral = ex.submit(layout_spiral, v, base / "spiral" / "healthy_layout")
    tile = ex.submit(layout_tile, v, base / "tile" / "layout")
    futs = {("tail",): ex.submit(_tail, v, base)}
    futs.update({("density", side, st): ex.submit(_density, v, base, side, st) for side in ("min", "max")
                 for st in (-1, 1)})
    futs[("tile",)] = ex.submit(_tile_ports, v, base, tile)
    futs[("pair", "healthy")] = ex.submit(_pair_copy, v, base, tile, "healthy")
    futs[("pair", "swap")] = ex.submit(_pair_copy, v, base, tile, "swap_outp_outn", swap=("outp", "outn"))
    med = {("medium", "healthy"): dict(drc=True),
           ("medium", "fault", "lvs_width_past"): dict(patch="lvs_width_past", drc=True),
           ("medium", "fault", "lvs_length_past"): dict(patch="lvs_length_past", drc=True)}
    # one step narrower: the patch lvs_width_past; one step wider: resize_top_finger
    med[("medium", "w", 1)] = dict(damage=lambda d: resize_top_finger(d / f"{MEDIUM}_nsw.mag", 1), drc=True)
    med.update({("medium", "gap", g): dict(damage=lambda d, g=g: add_met1_square(d / f"{MEDIUM}.mag", g), drc=True,
                                           check_lvs=False) for g in (GAP_PAST, GAP_AT)})
    for k, kw in med.items():
        futs[k] = ex.submit(_medium_copy, v, base, medium, "_".join(map(str, k[1:])), **kw)
    futs.update({("spiral", r): ex.submit(_spiral_copy, v, base, spiral, r) for r in RM_PAST + RM_INSIDE})
    yield futs
    ex.shutdown(wait=True)


def _get(runs, *key):
    return runs[key].result()


def _passes(r):
    return r["match"] and r["property_errors"] == 0 and not r["pin_mismatch"] and not r["port_order_differs"]


def _drc_clean(r):
    return r["magic"]["errors"] == 0 and r["klayout"]["errors"] == 0


# ---- lvs: device width ------------------------------------------------------------------------------------

def test_width_tolerance_below_one_step_on_the_largest_device():
    """The MOSFET tolerance of our netgen setup resolves one grid step on one finger of every merged device of
    the tile (the largest: the tail DAC's dummy row, 336 µm; a pair side is 120 µm)."""
    v = load_variant("dco2g4")
    tol = mos_tolerance()
    sch = tile_reference(v)
    widths = merged_widths(sch)
    key, (w, _) = largest(sch)
    assert GRID / w > tol, f"one grid step on {key} ({w} µm) is {GRID / w:.2e} relative, tolerance {tol:g}"
    pair = [kw[0] for k, kw in widths.items() if k[0] == "dtb_pair"]     # the parser sees a pair side whole
    assert pair == [v["pair"]["w"] * v["pair"]["nf"]] * 2, widths


@pytest.mark.gate("lvs: device width", "inside")
def test_width_as_drawn_passes(runs):
    """The undamaged copy of the medium layout (copied, GDS written again) passes LVS and both DRC decks."""
    r = _get(runs, "medium", "healthy")
    assert _passes(r["lvs"]), r["lvs"]
    assert _drc_clean(r), r


def _switch_w_error(r, steps):
    m = medium_params(load_variant("dco2g4"))
    drawn = round(m.sw_w * m.sw_nf + steps * GRID, 4)
    assert not r["match"] and r["reason"] == "property errors", r
    # the error is the switch's merged W: the fingers as drawn (one 5 nm off) against the schematic's total
    assert any(re.search(rf"w circuit1: {drawn:g}\s+circuit2: {m.sw_w * m.sw_nf:g}\b", d) for d in r["details"]), r


def _width_copy(runs, steps):
    """One grid step wider: resize_top_finger(+1) on a copy; narrower: the copy patched with lvs_width_past (the
    same edit, steps -1)."""
    return _get(runs, "medium", "w", 1) if steps == 1 else _get(runs, "medium", "fault", "lvs_width_past")


@pytest.mark.gate("lvs: device width", "past")
@pytest.mark.parametrize("steps", WIDTH_STEPS)
def test_width_one_step_off_fails(runs, steps):
    """A copy with the switch's top finger one grid step wider / narrower fails LVS on the switch's W."""
    _switch_w_error(_width_copy(runs, steps)["lvs"], steps)


def test_wider_copy_trips_magic_licon14(runs):
    """The wider copy brings the top finger's diffusion 5 nm under licon.14 (0.19 µm to the gate contact above
    it), which Magic's deck reports and the KLayout deck does not: an LVS case, not one that fails LVS alone."""
    wide = _get(runs, "medium", "w", 1)
    assert wide["info"] == {"nmos": 1, "ndiff": 2, "poly": 1}, wide["info"]
    assert set(wide["magic"]["by_rule"]) == {"licon.14"} and wide["klayout"]["errors"] == 0, wide


@pytest.mark.fault("lvs_width_past")
@pytest.mark.gate("lvs: device width", "past")
def test_width_patch_fails_lvs_alone(runs):
    """tests/faults/lvs_width_past.patch (the switch's top finger one grid step narrower, on a copy): LVS fails on
    the switch's W alone (7.995 vs 8 µm), both DRC decks are clean; the undamaged copy passes both."""
    r = _get(runs, "medium", "fault", "lvs_width_past")
    _switch_w_error(r["lvs"], -1)
    assert len(r["lvs"]["details"]) == 1, r["lvs"]          # one property line: W of one device
    assert _drc_clean(r), r
    h = _get(runs, "medium", "healthy")
    assert _passes(h["lvs"]) and _drc_clean(h), h


@pytest.mark.gate("lvs: device width", "inside")
def test_largest_device_as_drawn_passes(runs):
    t = _get(runs, "tail")
    r = t["healthy"]
    assert _passes(r), r
    # the case sits on the tile's largest merged device
    assert t["w"] == largest(tile_reference(load_variant("dco2g4")))[1][0], t


@pytest.mark.gate("lvs: device width", "past")
def test_largest_device_one_finger_step_off_fails(runs):
    t = _get(runs, "tail")
    r = t["off"]
    assert not r["match"] and r["reason"] == "property errors", (t["inst"], t["w"], r)
    assert any(re.search(rf"w circuit1: {t['w']:g}\s+circuit2: {t['w'] + GRID:g}\b", d) for d in r["details"]), r


def test_resize_top_finger_edits_the_channel(tmp_path):
    """The damage function moves one channel edge by the steps asked, nothing else."""
    mag = tmp_path / "dev.mag"
    mag.write_text("<< nmos >>\nrect -15 0 15 400\n<< ndiff >>\nrect -73 388 -15 400\nrect 15 388 73 400\n"
                   "rect -73 0 -15 12\n<< poly >>\nrect -15 400 15 422\nrect -15 -22 15 0\n")
    assert resize_top_finger(mag, -1) == {"nmos": 1, "ndiff": 2, "poly": 1}
    assert mag.read_text() == ("<< nmos >>\nrect -15 0 15 399\n<< ndiff >>\nrect -73 388 -15 399\nrect 15 388 73 399\n"
                               "rect -73 0 -15 12\n<< poly >>\nrect -15 399 15 422\nrect -15 -22 15 0\n")


# ---- lvs: device length -----------------------------------------------------------------------------------

@pytest.mark.gate("lvs: device length", "inside")
def test_length_as_drawn_passes(runs):
    """The undamaged copy of the medium layout passes LVS: every device's L as in the schematic."""
    r = _get(runs, "medium", "healthy")
    assert _passes(r["lvs"]), r["lvs"]


@pytest.mark.fault("lvs_length_past")
@pytest.mark.gate("lvs: device length", "past")
def test_length_patch_fails_lvs_alone(runs):
    """tests/faults/lvs_length_past.patch (the inverter nfet's gate one grid step longer, on a copy): LVS fails on
    that device's L alone (0.155 vs 0.15 µm), both DRC decks are clean; the undamaged copy passes both."""
    r = _get(runs, "medium", "fault", "lvs_length_past")
    lv = r["lvs"]
    assert not lv["match"] and lv["reason"] == "property errors", lv
    # one property line, the inverter nfet's L as drawn (one 5 nm longer) against the schematic's
    sch = reference(load_variant("dco2g4"), "medium")
    ln = float(re.search(r"^xminvn\n(?:\+ .*\n){2}\+ .*\bl='([^']+)'", sch, re.M).group(1))   # schematic's L
    assert len(lv["details"]) == 1 and re.match(rf"l circuit1: {ln + GRID:g}\s+circuit2: {ln:g}\s",
                                                  lv["details"][0]), lv
    assert _drc_clean(r), r
    h = _get(runs, "medium", "healthy")
    assert _passes(h["lvs"]) and _drc_clean(h), h


# ---- lvs: port order --------------------------------------------------------------------------------------

def test_port_lists_read_in_order():
    """subckt_ports reads both netlist forms (Magic's one line with + continuations, Hdl21's names on + lines);
    port_order_problem names the first port out of place, or the names one side lacks."""
    lay = ".subckt top a b\n+ c d\nX0 a b top_dev\n.ends\n.subckt top_dev x y\n.ends\n"
    sch = ".SUBCKT top\n+ a c b d \n* No parameters\n.ENDS\n"
    assert subckt_ports(lay, "top") == ["a", "b", "c", "d"] and subckt_ports(sch, "top") == ["a", "c", "b", "d"]
    assert subckt_ports(lay, "top_d") is None
    assert port_order_problem(["a", "b"], ["a", "b"]) == ""
    assert port_order_problem(["a", "b", "c", "d"], ["a", "c", "b", "d"]).startswith("port 2 is b in the layout")
    assert "only in the schematic ['e']" in port_order_problem(["a", "b"], ["a", "b", "e"])


@pytest.mark.gate("lvs: port order", "inside")
def test_port_order_healthy_tile_passes(runs):
    r = _get(runs, "tile")["healthy"]
    assert _passes(r) and r["ports_layout"] == r["ports_schematic"], r
    assert r["ports_layout"][:4] == ["outp", "outn", "vdd", "vss"], r


@pytest.mark.fault("lvs_port_swap")
@pytest.mark.gate("lvs: port order", "past")
def test_port_swap_patch_fails_on_port_order(runs):
    """tests/faults/lvs_port_swap.patch (outp and outn swapped in a copy of the schematic's .subckt dtb_dco line):
    netgen matches the pins by name (no property error, no pin mismatch), the LVS verdict fails on the port order
    alone; the healthy schematic passes against the same extraction."""
    t = _get(runs, "tile")
    r = t["swapped"]
    assert subckt_ports(t["swapped_sch"], TILE)[:2] == ["outn", "outp"], t["swapped_sch"][:300]
    assert not r["match"] and r["port_order_differs"] and r["property_errors"] == 0 and not r["pin_mismatch"], r
    assert r["reason"] == ("port order differs: port 1 is outp in the layout, outn in the schematic "
                           f"(2 of {len(r['ports_layout'])} ports out of place)"), r
    assert _passes(t["healthy"]), t["healthy"]


@pytest.mark.gate("lvs: port order", "inside")
def test_pair_as_drawn_passes(runs):
    r = _get(runs, "pair", "healthy")["lvs"]
    assert _passes(r) and r["ports_layout"] == ["outp", "outn", "tail", "vss"], r


@pytest.mark.gate("lvs: port order", "past")
def test_pair_port_indices_swapped_fails(runs):
    """A copy of the pair's layout with the port indices of outp and outn swapped (swap_port_indices): the
    extracted port order differs from the schematic's and LVS fails on that alone."""
    p = _get(runs, "pair", "swap")
    r = p["lvs"]
    assert p["info"] == (1, 2), p
    assert not r["match"] and r["port_order_differs"] and r["property_errors"] == 0 and not r["pin_mismatch"], r
    assert r["reason"].startswith("port order differs: port 1 is outn in the layout, outp in the schematic"), r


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
    assert _passes(r), r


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
