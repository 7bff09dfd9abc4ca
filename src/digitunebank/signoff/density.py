"""Density sign-off of a (filled) tile, both of the kit's definitions, no rule waived:

* Magic: the kit's `density` CIF output style (layer sums drawn + fill, as check_density.py uses them),
  `cif list cover` on the flattened tile, normalised to the tile box; limits of check_density.py
  (layout/fill.py LIMITS). Window = the whole tile (the tile is smaller than the rules' 700 µm window).
* KLayout: the kit's met_min_ca_density.lydrc unchanged (maximum density as minimum clear area, over the
  boundary layer 235/4 that the tile's FIXED_BBOX writes).

Returns dict(errors, by_rule, density={layer: fraction}, seconds)."""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..jobs import run_tool
from .magic import libs_tech, run_magic

DENS_RES = 1e-6     # density resolution of the judgement (see judge_density)
MAGIC_LAYERS = {"fom": "fom_all", "poly": "poly_all", "li": "li_all", "m1": "m1_all", "m2": "m2_all",
                "m3": "m3_all", "m4": "m4_all", "m5": "m5_all"}

_TCL = """crashbackups stop
drc off
gds readonly true
gds rescale false
gds read {{{gds}}}
load {cell}
select top cell
expand
flatten -nolabels {cell}_flat
load {cell}_flat
select top cell
puts "BOX [box values]"
cif ostyle density
{lines}
quit -noprompt
"""


def magic_density(gds, cell: str, out_dir, w_um: float, h_um: float) -> dict:
    lines = "\n".join(f'puts "DENS {k} [cif list cover {v}]"' for k, v in MAGIC_LAYERS.items())
    log = run_magic(_TCL.format(gds=Path(gds).resolve(), cell=cell, lines=lines), Path(out_dir), "magic_density")
    box = [int(x) for x in re.search(r"BOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log).groups()]
    # Magic's box is in internal units (5 nm with magscale 1 2 -> 200 per µm)
    bbox_area = (box[2] - box[0]) * (box[3] - box[1]) / 200.0 ** 2
    dens = {k: float(v) * bbox_area / (w_um * h_um) for k, v in re.findall(r"DENS (\w+) ([0-9.eE+-]+)", log)}
    if set(dens) != set(MAGIC_LAYERS):
        raise RuntimeError(f"magic density: layers missing in {out_dir}/magic_density.log")
    by_rule = judge_density(dens)
    return dict(errors=sum(by_rule.values()), by_rule=by_rule, density=dens)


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
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = (out_dir / "klayout_density.lyrdb").resolve()
    deck = libs_tech() / "klayout" / "drc" / "met_min_ca_density.lydrc"
    proc = run_tool(["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
                     "-rd", f"top_cell={cell}", "-rd", f"report={report}"], out_dir)   # a queue job
    log = proc.stdout + proc.stderr
    (out_dir / "klayout_density.log").write_text(log)
    if proc.returncode != 0 or not report.exists():
        raise RuntimeError(f"klayout density failed ({proc.returncode}): {log[-2000:]}")
    by_rule = Counter(it.findtext("category", "").strip().strip("'")
                      for it in ET.parse(report).getroot().iter("item"))
    clear = {k: float(v) for k, v in re.findall(r"(\w+)_ca_density is ([0-9.eE+-]+)", log)}
    if len(clear) != 6:
        raise RuntimeError(f"klayout density: clear-area figures missing, see {out_dir}/klayout_density.log")
    return dict(errors=sum(by_rule.values()), by_rule=dict(by_rule), clear_area=clear)


def density(gds, cell: str, out_dir, w_um: float, h_um: float) -> dict:
    t0 = time.time()
    m = magic_density(gds, cell, out_dir, w_um, h_um)
    k = klayout_density(gds, cell, out_dir)
    by_rule = dict(m["by_rule"])
    by_rule.update({f"klayout {r}": n for r, n in k["by_rule"].items()})
    return dict(errors=m["errors"] + k["errors"], by_rule=by_rule, density=m["density"],
                clear_area=k["clear_area"], seconds=round(time.time() - t0, 1))
