"""Density fill of the tile `dtb_dco`: the project's own fill generator (KLayout Python, run in batch).

Rules (the kit's, none waived): pattern density per layer, limits as the kit's density checker
($PDK_ROOT/sky130A/libs.tech/magic/check_density.py) states them, layer sums as its Magic `density`
CIF style defines them (drawn + fill datatype): FOM 33-57 %, li/met1..met4 35-60 %, met5 45-76 %
(poly: no limit, so no poly fill). The kit's KLayout deck met_min_ca_density.lydrc holds the maxima
(clear area >= 40 %, met5 >= 24 %) over the chip boundary layer (235/4). The rule window is 700 x 700 µm
stepped 70 µm; the tile (386 x 460 µm) is smaller than one window, so the window here is the whole tile:
the tile meets every limit on its own, whatever surrounds it (a window holding the tile and compliant
surroundings is a weighted average of compliant parts). The kit checker itself refuses layouts
< 700 µm.

Fill shapes (squares on a grid, on the kit fill datatypes: FOM 23/28, li 56/28, met1 36/28, met2 41/28,
met3 34/28, met4 51/28, met5 59/28; Magic reads them as fomfill, lifill, m1fill ... and DRC-checks them
with the drawn-layer rules) go where, per layer,
  * the tile box inset by EDGE (neighbours' fill can abut),
  * minus drawn shapes of the same layer grown by the layer's keep-away (fill never touches a net, so it
    stays floating: Magic connects m1fill to metal1 if they touch),
  * minus every front-end shape (wells, diffusion, tap, poly, implants, resistor and HV layers) grown by
    FEOL_KEEP for FOM and li fill, and every MIM (capm) grown by CAPM_KEEP for all layers,
  * minus the spiral keep-out: the coil's own metal (met3/met4/met5 of dtb_spiral) grown by COIL_KEEP,
    on every fill layer. No kit rule exempts inductor areas from density (the kit's inductor marker
    82/24 is defined in sky130A_mr.drc but not used by any density check; the periphery rules exempt
    inductor.dg only from x.22, floating interconnect), and the coil's footprint with its hollow centre
    is ~55 % of the tile, so the keep-out the rules allow is a band around the winding, not the whole
    coil area: the hollow centre (252 µm across flats) is filled, >= COIL_KEEP from the innermost turn.
    Fill in the centre is small isolated squares (eddy loops limited to one square); its effect on L
    and Q is not modelled. PEX uses the unfilled tile (dtb_dco.mag): see docs/tile_signoff.md.
    The keep-out is held on the filled GDS by the tile's DRC sign-off (signoff/keepout.py, run by
    layout/run.py tile_drc), which reads the coil and the fill cell from the GDS and holds its own 10 µm,
    not COIL_KEEP: no fill shape on any layer closer than 10 µm in plan view to the coil's met3-met5
    (exactly 10 µm passes: a square may lie on the grown coil's edge; on the tile of 2026-12-18, 37 met4
    squares sit at exactly 10 µm, none closer on any layer: docs/tile_signoff.md).
    A smaller COIL_KEEP fails there (planted on a copy: tests/test_tile_faults.py); DRC and density would not.

Outputs in the tile directory: dtb_dco_fill.gds (cell dtb_dco_fill, fill only) and dtb_dco_filled.gds
(top cell dtb_dco = the tile + one instance of dtb_dco_fill; the boundary 235/4 comes from the tile's
FIXED_BBOX), and fill.json.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from ..jobs import run_tool
from ..signoff.magic import run_magic

FILL_CELL = "dtb_dco_fill"
EDGE = 1.0          # µm, fill inset from the tile edge
FEOL_KEEP = 3.0     # µm, FOM / li fill from any front-end shape
CAPM_KEEP = 2.0     # µm, any fill from a MIM
COIL_KEEP = 10.0    # µm, any fill from the coil's metal (held on the filled GDS: signoff/keepout.py)

# layer: (drawn GDS layers, fill GDS layer, square µm, gap µm, keep-away from drawn µm)
LAYERS = {
    "fom": ([(65, 20), (65, 44)], (23, 28), 3.0, 0.7, 3.0),
    "li":  ([(67, 20)], (56, 28), 2.0, 0.5, 1.0),
    "m1":  ([(68, 20)], (36, 28), 2.0, 0.5, 1.0),
    "m2":  ([(69, 20)], (41, 28), 2.0, 0.5, 1.0),
    "m3":  ([(70, 20)], (34, 28), 3.0, 0.8, 1.5),
    "m4":  ([(71, 20)], (51, 28), 3.0, 1.0, 1.5),
    "m5":  ([(72, 20)], (59, 28), 12.0, 1.6, 3.0),
}
# the kit's limits (check_density.py), fraction of the window
LIMITS = {"fom": (0.33, 0.57), "li": (0.35, 0.60), "m1": (0.35, 0.60), "m2": (0.35, 0.60),
          "m3": (0.35, 0.60), "m4": (0.35, 0.60), "m5": (0.45, 0.76)}
FEOL = [64, 65, 66, 75, 78, 79, 86, 93, 94, 95, 125]       # wells, diff/tap, poly, hvi, hvtp, urpm, rpm, ...
CAPM = (89, 44)

_SCRIPT = r'''
import json, pya
cfg = json.load(open(cfg_path))
ly = pya.Layout()
ly.read(cfg["gds"])
top = ly.cell(cfg["top"])
dbu = ly.dbu
def um(x): return int(round(x / dbu))
def L(l, d): return ly.layer(l, d)
def rec(cell, l, d):
    r = pya.Region(cell.begin_shapes_rec(L(l, d))); r.merge(); return r
tile = pya.Box(0, 0, um(cfg["w"]), um(cfg["h"]))
inner = pya.Region(tile).sized(-um(cfg["edge"]))
feol = pya.Region()
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.layer in cfg["feol"]:
        feol += pya.Region(top.begin_shapes_rec(li))
feol.merge()
capm = rec(top, *cfg["capm"])
coil = pya.Region()
sp = ly.cell(cfg["spiral"])
for inst in top.each_inst():
    if inst.cell_index == sp.cell_index():
        for (l, d) in ((70, 20), (71, 20), (72, 20)):
            coil += pya.Region(sp.begin_shapes_rec(L(l, d))).transformed(inst.cplx_trans)
coil.merge()
coil_keep = coil.sized(um(cfg["coil_keep"]))
fc = ly.create_cell(cfg["fill_cell"])
out = {}
for name, (drawn, fl, a, g, keep) in cfg["layers"].items():
    d = pya.Region()
    for (l, dt) in drawn:
        d += rec(top, l, dt)
    d.merge()
    allowed = inner - d.sized(um(keep)) - capm.sized(um(cfg["capm_keep"])) - coil_keep
    if name in ("fom", "li"):
        allowed -= feol.sized(um(cfg["feol_keep"]))
    allowed.merge()
    p = um(a + g); s = um(a)
    sq = pya.Region()
    for x in range(tile.left, tile.right - s + 1, p):
        for y in range(tile.bottom, tile.top - s + 1, p):
            sq.insert(pya.Box(x, y, x + s, y + s))
    fill = sq.inside(allowed)
    fc.shapes(L(*fl)).insert(fill)
    before = d.area() / tile.area()
    after = (d + fill).merged().area() / tile.area()
    out[name] = dict(before=before, after=after, squares=fill.count())
# fill only
lf = pya.Layout(); lf.dbu = dbu
c = lf.create_cell(cfg["fill_cell"])
for name, (drawn, fl, a, g, keep) in cfg["layers"].items():
    c.shapes(lf.layer(*fl)).insert(fc.shapes(L(*fl)))
lf.write(cfg["fill_gds"])
json.dump(out, open(cfg["result"], "w"), indent=1)
'''


_MERGE = """addpath {{{mag}}}
gds readonly true
gds read {{{fill}}}
load {top}
box 0 0 0 0
getcell {fill_cell} child 0 0 parent 0 0
gds write {{{out}}}
quit -noprompt
"""


def generate_fill(gds, top: str, w_um: float, h_um: float, spiral_cell: str = "dtb_spiral") -> dict:
    """Write <dir>/dtb_dco_fill.gds and <dir>/dtb_dco_filled.gds from the unfilled tile GDS; return
    {layer: {before, after, squares}} (drawn vs drawn+fill density over the tile box) and the paths."""
    t0 = time.time()
    gds = Path(gds).resolve()
    d = gds.parent
    cfg = dict(gds=str(gds), top=top, w=w_um, h=h_um, edge=EDGE, feol=FEOL, capm=CAPM, spiral=spiral_cell,
               coil_keep=COIL_KEEP, capm_keep=CAPM_KEEP, feol_keep=FEOL_KEEP, fill_cell=FILL_CELL,
               layers=LAYERS, fill_gds=str(d / f"{FILL_CELL}.gds"),
               filled_gds=str(d / f"{top}_filled.gds"), result=str(d / "fill.json"))
    (d / "fill_cfg.json").write_text(json.dumps(cfg, indent=1))
    (d / "fill.py").write_text(_SCRIPT)
    proc = run_tool(["klayout", "-b", "-r", "fill.py", "-rd", f"cfg_path={d / 'fill_cfg.json'}"], d)   # a queue job
    (d / "fill.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not (d / "fill.json").exists():
        raise RuntimeError(f"fill failed ({proc.returncode}): {(proc.stdout + proc.stderr)[-2000:]}")
    res = json.loads((d / "fill.json").read_text())
    # the filled tile is written by Magic from the tile's own .mag hierarchy (a GDS rewritten by KLayout
    # loses which labels are ports: LVS then sees extra pins); the .mag is not saved, so it stays unfilled
    run_magic(_MERGE.format(mag=d, top=top, fill=d / f"{FILL_CELL}.gds", fill_cell=FILL_CELL,
                            out=d / f"{top}_filled.gds"), d, "fill_merge")
    return dict(layers=res, fill_gds=d / f"{FILL_CELL}.gds", filled_gds=d / f"{top}_filled.gds",
                seconds=round(time.time() - t0, 1))
