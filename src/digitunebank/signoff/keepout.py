"""Coil keep-out of the filled tile: no fill shape closer than KEEP_UM, in plan view, to the coil's own metal.

The post-layout figures are taken on the unfilled tile and the fill's effect on L and Q is not modelled
(spec/unmet.yaml `fill_effect_on_L_and_Q`), so the keep-out stated in docs/tile_signoff.md (fill 10 µm from the
coil's metal on every layer) is what keeps the filled tile close to those figures. This check reads the filled
GDS on its own (a KLayout Python script in batch), not the fill generator's result, and holds its own figure
KEEP_UM, not layout/fill.py's COIL_KEEP: a generator that draws closer is caught.

What is held: the coil is every shape on met3/met4/met5 drawn (70/20, 71/20, 72/20) of the coil cell (dtb_spiral,
its children included), at every place it is instanced under the top cell, in the top's coordinates, merged in
plan view; the fill is every shape on every layer of the fill cell (dtb_dco_fill, its children included) at every
place it is instanced under the top. A fill shape that overlaps or touches the coil is at distance 0; any other's
distance is the least Euclidean distance between its outline and the coil's (vertex to edge, both ways; a corner
counts as a corner, not as a grown box). A shape at distance < KEEP_UM fails; **exactly at KEEP_UM passes** ("no
fill closer than the keep-out": the generator's own squares on the tile sit at exactly 10 µm, see
docs/tile_signoff.md). Distances are compared squared, as exact fractions of the GDS's database unit, so there is
no rounding at the limit; KEEP_UM must be a whole number of database units.

A check that cannot run fails (raises, naming the file): an unreadable GDS, no top cell of that name, no coil cell
or no fill cell, either of them not instanced under the top, a coil with no met3-met5 shape, a fill cell with no
shape, a script that exits non-zero or writes no whole result.

coil_keepout(gds, top, out_dir) -> dict(errors (fill shapes inside the keep-out), by_layer {"<name> <l>/<d>":
count} of the failing layers, layers {"<l>/<d>": dict(shapes, inside, at_limit (exactly at KEEP_UM), closest_um,
at_um)}, closest_um (over all layers, None when no fill lies within 2 x KEEP_UM), problems (one line per failing
layer), keep_um, seconds)."""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from ..jobs import run_tool

KEEP_UM = 10.0              # µm: no fill closer than this to the coil's metal, on any layer (docs/tile_signoff.md)
COIL_CELL = "dtb_spiral"
FILL_CELL = "dtb_dco_fill"
COIL_LAYERS = ((70, 20), (71, 20), (72, 20))     # met3, met4, met5 drawn
NAMES = {(23, 28): "FOM fill", (56, 28): "li fill", (36, 28): "met1 fill", (41, 28): "met2 fill",
         (34, 28): "met3 fill", (51, 28): "met4 fill", (59, 28): "met5 fill"}

_SCRIPT = r'''
import json, pya
from fractions import Fraction

cfg = json.load(open(cfg_path))


def placements(ly, cell, target, t, out):
    """Every placement of cell index `target` under `cell` (transformation into the top's coordinates)."""
    for inst in cell.each_inst():
        child = ly.cell(inst.cell_index)
        if inst.cell_index != target and target not in child.called_cells():
            continue
        for ti in inst.cell_inst.each_cplx_trans():
            tt = t * ti
            if inst.cell_index == target:
                out.append(tt)
            else:
                placements(ly, child, target, tt, out)
    return out


def d2_point_seg(px, py, ax, ay, bx, by):
    """Squared distance from a point to a segment, exact (integers in, int or Fraction out)."""
    dx, dy = bx - ax, by - ay
    ln = dx * dx + dy * dy
    t = (px - ax) * dx + (py - ay) * dy
    if ln == 0 or t <= 0:
        return (px - ax) ** 2 + (py - ay) ** 2
    if t >= ln:
        return (px - bx) ** 2 + (py - by) ** 2
    c = (px - ax) * dy - (py - ay) * dx
    return Fraction(c * c, ln)


def main():
    ly = pya.Layout()
    try:
        ly.read(cfg["gds"])
    except Exception as exc:
        return dict(error=f"the GDS does not read: {exc}")
    keep = cfg["keep_um"] / ly.dbu
    K = int(round(keep))
    if K <= 0 or abs(keep - K) > 1e-6:
        return dict(error=f"keep-out {cfg['keep_um']} um is not a positive whole number of database units "
                          f"({ly.dbu} um)")
    top = ly.cell(cfg["top"])
    if top is None:
        return dict(error=f"no top cell {cfg['top']}")
    cells = {}
    for what in ("coil", "fill"):
        c = ly.cell(cfg[what])
        if c is None:
            return dict(error=f"no {what} cell {cfg[what]}")
        at = placements(ly, top, c.cell_index(), pya.ICplxTrans(), [])
        if not at:
            return dict(error=f"the {what} cell {cfg[what]} is not instanced under {cfg['top']}")
        cells[what] = (c, at)
    c, at = cells["coil"]
    coil = pya.Region()
    for (l, d) in cfg["coil_layers"]:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        for t in at:
            coil += pya.Region(c.begin_shapes_rec(li)).transformed(t)
    coil.merge()
    if coil.is_empty():
        return dict(error=f"the coil cell {cfg['coil']} has no shape on {cfg['coil_layers']}")
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in coil.edges().each()]
    B = 2 * K                                   # buckets of the coil's edges, each grown by 2K
    bucket = {}
    for k, (x1, y1, x2, y2) in enumerate(edges):
        for i in range((min(x1, x2) - B) // B, (max(x1, x2) + B) // B + 1):
            for j in range((min(y1, y2) - B) // B, (max(y1, y2) + B) // B + 1):
                bucket.setdefault((i, j), []).append(k)
    grown = coil.sized(2 * K)                   # candidates only: every shape within 2K lies in it
    c, at = cells["fill"]
    layers, total = {}, 0
    for li in ly.layer_indexes():
        fill = pya.Region()
        for t in at:
            fill += pya.Region(c.begin_shapes_rec(li)).transformed(t)
        fill.merged_semantics = False           # shape by shape
        n = fill.count()
        if n == 0:
            continue
        total += n
        info = ly.get_info(li)
        touching = set(str(p) for p in fill.interacting(coil).each())
        inside, at_limit, best, where = 0, 0, None, None
        for p in fill.interacting(grown).each():
            if str(p) in touching:
                d2 = 0
            else:
                pts = [(q.x, q.y) for q in p.each_point_hull()]
                for h in range(p.holes()):
                    pts += [(q.x, q.y) for q in p.each_point_hole(h)]
                segs = [(a[0], a[1], b[0], b[1]) for a, b in zip(pts, pts[1:] + pts[:1])]
                bb = p.bbox()
                near = set()
                for i in range(bb.left // B, bb.right // B + 1):
                    for j in range(bb.bottom // B, bb.top // B + 1):
                        near.update(bucket.get((i, j), ()))
                d2 = None
                for k in near:
                    ax, ay, bx, by = edges[k]
                    for (px, py) in pts:
                        v = d2_point_seg(px, py, ax, ay, bx, by)
                        d2 = v if d2 is None or v < d2 else d2
                    for (px, py) in ((ax, ay), (bx, by)):
                        for s in segs:
                            v = d2_point_seg(px, py, *s)
                            d2 = v if d2 is None or v < d2 else d2
                if d2 is None:                  # no coil edge within 2K of its box
                    continue
            if d2 < K * K:
                inside += 1
            elif d2 == K * K:
                at_limit += 1
            if best is None or d2 < best:
                best, where = d2, p.bbox().center()
        layers[f"{info.layer}/{info.datatype}"] = dict(
            shapes=n, inside=inside, at_limit=at_limit,
            closest_um=None if best is None else round(float(best) ** 0.5 * ly.dbu, 6),
            at_um=None if where is None else [round(where.x * ly.dbu, 6), round(where.y * ly.dbu, 6)])
    if total == 0:
        return dict(error=f"the fill cell {cfg['fill']} has no shape")
    return dict(layers=layers, coil_edges=len(edges), dbu=ly.dbu, keep_dbu=K)


try:
    result = main()
except Exception as exc:                        # any other failure is written, never a pass
    result = dict(error=f"{type(exc).__name__}: {exc}")
json.dump(result, open(cfg["result"], "w"), indent=1)
'''


def _name(key: str) -> str:
    l, d = map(int, key.split("/"))
    return f"{NAMES.get((l, d), 'layer')} {key}"


def coil_keepout(gds, top: str, out_dir, keep_um: float = KEEP_UM, coil_cell: str = COIL_CELL,
                 fill_cell: str = FILL_CELL) -> dict:
    """The keep-out check of the module docstring on `top` of `gds`; files in out_dir (coil_keepout.py, its
    cfg, result and log). Raises RuntimeError when it cannot run."""
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    result, log_path = out_dir / "coil_keepout.json", out_dir / "coil_keepout.log"
    for f in (result, log_path):
        f.unlink(missing_ok=True)
    if not gds.is_file():
        raise RuntimeError(f"coil keep-out: layout {gds} does not exist (cell {top})")
    cfg = dict(gds=str(gds), top=top, coil=coil_cell, fill=fill_cell, keep_um=keep_um, coil_layers=COIL_LAYERS,
               result=str(result.resolve()))
    (out_dir / "coil_keepout_cfg.json").write_text(json.dumps(cfg, indent=1))
    (out_dir / "coil_keepout.py").write_text(_SCRIPT)
    proc = run_tool(["klayout", "-b", "-r", "coil_keepout.py", "-rd",
                     f"cfg_path={(out_dir / 'coil_keepout_cfg.json').resolve()}"], out_dir)   # a queue job
    log_path.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"coil keep-out: KLayout failed (exit {proc.returncode}), see {log_path}: "
                           f"{(proc.stdout + proc.stderr)[-2000:]}")
    try:
        res = json.loads(result.read_text())
    except (OSError, ValueError) as exc:
        raise RuntimeError(f"coil keep-out: no whole result {result} ({exc}), see {log_path}") from exc
    if "error" in res:
        raise RuntimeError(f"coil keep-out of {top} in {gds}: {res['error']}")
    if not isinstance(res.get("layers"), dict) or not res["layers"]:
        raise RuntimeError(f"coil keep-out: result {result} lists no fill layer")
    return judge_keepout(res["layers"], keep_um, time.time() - t0)


def judge_keepout(layers: dict, keep_um: float, seconds: float = 0.0) -> dict:
    """The verdict from the script's per-layer counts {"l/d": dict(shapes, inside, at_limit, closest_um, at_um)}."""
    by_layer, problems, closest = {}, [], None
    for key, r in sorted(layers.items()):
        if r["closest_um"] is not None and (closest is None or r["closest_um"] < closest):
            closest = r["closest_um"]
        if r["inside"]:
            by_layer[_name(key)] = r["inside"]
            x, y = r["at_um"]
            problems.append(f"{_name(key)}: {r['inside']} of {r['shapes']} fill shapes closer than {keep_um:g} um "
                            f"to the coil's metal, closest {r['closest_um']:.4f} um (at {x:.3f}, {y:.3f} um)")
    return dict(errors=sum(by_layer.values()), by_layer=by_layer, layers=layers, problems=problems,
                closest_um=closest, keep_um=keep_um, seconds=round(seconds, 1))


def closest_text(r: dict) -> str:
    """The closest distance as printed: 4 decimals, or none within 2 x the keep-out."""
    return "none within 2x" if r["closest_um"] is None else f"{r['closest_um']:.4f} um"
