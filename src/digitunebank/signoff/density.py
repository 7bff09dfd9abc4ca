"""Density sign-off of a (filled) tile, both of the kit's definitions, no rule waived:

* Magic: the kit's `density` CIF output style (layer sums drawn + fill, as check_density.py uses them),
  `cif list cover` on the flattened tile, normalised to the tile box; limits of check_density.py
  (layout/fill.py LIMITS). Window = the whole tile (the tile is smaller than the rules' 700 µm window).
* KLayout: the kit's met_min_ca_density.lydrc unchanged (maximum density as minimum clear area, over the
  boundary layer 235/4 that the tile's FIXED_BBOX writes).

Returns dict(errors, by_rule, density={layer: fraction}, seconds).

A check that cannot run fails: each tool's report and log are removed before it runs; Magic must have loaded the
named cell (signoff/magic.py load_cmds) and printed its box and one numeric DENS line per layer; KLayout must exit
0, write a whole report database (signoff/drc.py read_lyrdb) and print the six clear-area figures, each numeric.
Anything else raises, naming the file or the line."""
from __future__ import annotations

import math
import re
import time
from collections import Counter
from pathlib import Path

from .drc import run_klayout_deck
from .magic import check_loaded, load_cmds, run_magic

DENS_RES = 1e-6     # density resolution of the judgement (see judge_density)
MAGIC_LAYERS = {"fom": "fom_all", "poly": "poly_all", "li": "li_all", "m1": "m1_all", "m2": "m2_all",
                "m3": "m3_all", "m4": "m4_all", "m5": "m5_all"}

_TCL = """crashbackups stop
drc off
{load}expand
flatten -nolabels {cell}_flat
load {cell}_flat
select top cell
puts "BOX [box values]"
cif ostyle density
{lines}
quit -noprompt
"""
KL_LAYERS = ("li1", "m1", "m2", "m3", "m4", "m5")    # the clear-area figures met_min_ca_density.lydrc prints


def magic_density(gds, cell: str, out_dir, w_um: float, h_um: float) -> dict:
    lines = "\n".join(f'puts "DENS {k} [cif list cover {v}]"' for k, v in MAGIC_LAYERS.items())
    out_dir = Path(out_dir)
    log = run_magic(_TCL.format(load=load_cmds(gds, cell), cell=cell, lines=lines), out_dir, "magic_density")
    where = out_dir / "magic_density.log"
    check_loaded(log, cell, where)
    boxes = re.findall(r"^BOX (.*)$", log, re.M)
    box = re.fullmatch(r"(-?\d+) (-?\d+) (-?\d+) (-?\d+)", boxes[-1].strip()) if boxes else None
    if box is None:
        raise RuntimeError(f"magic density: no box of the flattened cell (BOX line) in {where}")
    x0, y0, x1, y1 = map(int, box.groups())
    if x1 <= x0 or y1 <= y0:
        raise RuntimeError(f"magic density: the flattened cell's box {x0} {y0} {x1} {y1} is empty ({where})")
    # Magic's box is in internal units (5 nm with magscale 1 2 -> 200 per µm)
    bbox_area = (x1 - x0) * (y1 - y0) / 200.0 ** 2
    dens = {}
    for ln in log.splitlines():
        if not ln.startswith("DENS "):
            continue
        m = re.fullmatch(r"DENS (\w+) (\S+)", ln.strip())
        val = _number(m.group(2)) if m else None
        if val is None or m.group(1) not in MAGIC_LAYERS or m.group(1) in dens or val < 0:
            raise RuntimeError(f"magic density: unparsed line in {where}: {ln!r}")
        dens[m.group(1)] = val * bbox_area / (w_um * h_um)
    if set(dens) != set(MAGIC_LAYERS):
        raise RuntimeError(f"magic density: layers {sorted(set(MAGIC_LAYERS) - set(dens))} missing in {where}")
    by_rule = judge_density(dens)
    return dict(errors=sum(by_rule.values()), by_rule=by_rule, density=dens)


def _number(text: str):
    """A finite float from text, else None."""
    try:
        x = float(text)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def judge_density(dens: dict) -> dict:
    """{rule key: 1} for each layer of layout/fill.py LIMITS whose density (fraction of the window) lies
    below its minimum ("<layer>.pd min <lo>") or above its maximum ("<layer>.pd max <hi>"); at a limit passes.
    Magic's cover fraction carries single-precision error (a layer drawn at exactly 0.6 read 0.59999998): the
    density is rounded to DENS_RES first, which still resolves one 5 nm strip across a 700 µm rule window
    (0.005 / 700 = 7.1e-6)."""
    from ..layout.fill import LIMITS
    by_rule = Counter()
    for k, (lo, hi) in LIMITS.items():
        n = round(dens[k] / DENS_RES)          # compared in whole DENS_RES units: no float edge at the limit
        if n < round(lo / DENS_RES):
            by_rule[f"{k}.pd min {lo:.2f}"] += 1
        if n > round(hi / DENS_RES):
            by_rule[f"{k}.pd max {hi:.2f}"] += 1
    return dict(by_rule)


def klayout_density(gds, cell: str, out_dir) -> dict:
    log, log_path, by_rule = run_klayout_deck("met_min_ca_density.lydrc", gds, cell, out_dir, "klayout_density",
                                              "klayout density")
    clear = {}
    for ln in log.splitlines():
        m = re.search(r"(\w+)_ca_density is (.*)$", ln)
        if not m:
            continue
        val = _number(m.group(2).strip())
        if val is None or m.group(1) not in KL_LAYERS or m.group(1) in clear:
            raise RuntimeError(f"klayout density: unparsed line in {log_path}: {ln!r}")
        clear[m.group(1)] = val
    if set(clear) != set(KL_LAYERS):
        raise RuntimeError(f"klayout density: clear-area figures of {sorted(set(KL_LAYERS) - set(clear))} "
                           f"missing in {log_path}")
    return dict(errors=sum(by_rule.values()), by_rule=dict(by_rule), clear_area=clear)


def density(gds, cell: str, out_dir, w_um: float, h_um: float) -> dict:
    t0 = time.time()
    m = magic_density(gds, cell, out_dir, w_um, h_um)
    k = klayout_density(gds, cell, out_dir)
    by_rule = dict(m["by_rule"])
    by_rule.update({f"klayout {r}": n for r, n in k["by_rule"].items()})
    return dict(errors=m["errors"] + k["errors"], by_rule=by_rule, density=m["density"],
                clear_area=k["clear_area"], seconds=round(time.time() - t0, 1))
