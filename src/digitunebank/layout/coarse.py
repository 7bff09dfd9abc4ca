"""Layout of the coarse unit `dtb_coarse` (schematic: digitunebank.cells.coarse.coarse_unit).

Four medium cells in a 2 x 2 block, every neighbour mirrored as the medium cell is built to tile:

    top edge  ---- b2 ------------------ b3 ----     (bit lines leave the cell edge on met2)
              |  xm2 (v)    n|n     xm3 (180) |     vss rail (met1) at the top
      vss  |  |---------- vdd rail (shared) ---|
      strap|  |  xm0        n|n     xm1 (h)    |     vss rail (met1) at the bottom
     (met2)   |p                              p|
    bottom    ====== p bus (met3) in a channel ======
    edge      ---- b0 ------------------ b1 ----

* n: the two middle met3 strips abut and merge; p: the left and right strips run down into a channel
  under the block and join on met3 there (the n strip stops at the block edge, 1.4 µm away).
* vss: the bottom and top rails are joined by a met2 strap in a margin on the left; vdd is the shared
  middle rail.
* Bit lines: b0/b1 run on met2 through the channel to the bottom edge, b2/b3 are at the top edge.
"""
from __future__ import annotations

from pathlib import Path

from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, read_mag
from .medium import layout_medium

CELL = "dtb_coarse"
CHANNEL = 480      # 2.4 µm channel under the block (p bus, b0/b1)
BUS_Y = (-400, -280)   # p bus (met3, 0.6 µm) 1.4 µm below the block edge
MARGIN = 400       # 2 µm margin on the left (vss strap)
STRAP_X = -250     # vss strap centre
VP = 39            # via1 landing half size
RAIL_H = 96


def place_oriented(t: Tcl, cell: str, inst: str, x0: int, y0: int, w: int, h: int, orient: str):
    """Place `cell` (size w x h, origin lower-left) to cover [x0, x0+w] x [y0, y0+h] with orient
    '' | 'h' | 'v' | '180'."""
    cx = x0 + (w if orient in ("h", "180") else 0)
    cy = y0 + (h if orient in ("v", "180") else 0)
    o = f"{orient} " if orient else ""
    t(f"getcell {cell} {o}child 0 0 parent {(cx + t.dx) / NM5:.3f}um {(cy + t.dy) / NM5:.3f}um")
    t(f"identify {inst}")


def medium_geometry(out: Path) -> dict:
    """Pins of the generated medium cell (internal units) and its size."""
    txt = (out / "dtb_medium.mag").read_text().splitlines()
    pins = {}
    for ln in txt:
        if ln.startswith("rlabel"):
            f = ln.split()
            pins[f[-1]] = (f[1], Rect(*map(int, f[2:6])))
    _, fixed = read_mag(out / "dtb_medium.mag")
    return dict(w=fixed.w, h=fixed.h, pins=pins)


def layout_coarse(v: dict, out_dir) -> Path:
    """Generate dtb_coarse (and the dtb_medium it instantiates) in out_dir; return the GDS."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{CELL}.mag").unlink(missing_ok=True)   # Magic would load and add to a stale cell
    layout_medium(v, out)
    g = medium_geometry(out)
    W, H, pins = g["w"], g["h"], g["pins"]
    b = pins["b"][1]                   # met2 at the bottom centre of the medium cell
    strip = pins["p"][1]               # left met3 strip (x extent)
    sw = strip.x1 - strip.x0

    t = Tcl(offset=(MARGIN, CHANNEL))
    t(f"load {CELL} -silent")
    cells = [("xm0", 0, 0, ""), ("xm1", W, 0, "h"), ("xm2", 0, H, "v"), ("xm3", W, H, "180")]
    for inst, x, y, o in cells:
        place_oriented(t, "dtb_medium", inst, x, y, W, H, o)

    # p: strips down into the channel, bus on met3
    t.paint("metal3", Rect(0, BUS_Y[0], sw, 0))
    t.paint("metal3", Rect(2 * W - sw, BUS_Y[0], 2 * W, 0))
    bus = Rect(0, BUS_Y[0], 2 * W, BUS_Y[1])
    t.label("p", "metal3", bus, 1)
    # n: the merged middle strips
    t.label("n", "metal3", Rect(W - sw, strip.y0, W + sw, strip.y1), 2)
    # vdd: the shared middle rail, extended into the margin
    t.label("vdd", "metal1", Rect(-MARGIN, H - RAIL_H, 0, H + RAIL_H), 3)
    # vss: bottom and top rails extended into the margin, joined by a met2 strap
    bot, top = Rect(-MARGIN, 0, 0, RAIL_H), Rect(-MARGIN, 2 * H - RAIL_H, 0, 2 * H)
    t.label("vss", "metal1", bot, 4)
    t.paint("metal1", top)
    for r in (bot, top):
        t.via("metal1", "metal2", STRAP_X, r.cy)
    t.paint("metal2", Rect(STRAP_X - VP, bot.cy - VP, STRAP_X + VP, top.cy + VP))
    # bit lines: b0/b1 through the channel to the bottom edge, b2/b3 at the top edge
    bx = {0: b.x0, 1: 2 * W - b.x1}
    for j, x in bx.items():
        t.paint("metal2", Rect(x, -CHANNEL, x + b.w, b.y1))
        t.label(f"b{j}", "metal2", Rect(x, -CHANNEL, x + b.w, -CHANNEL + b.h), 5 + j)
    for j, x in ((2, bx[0]), (3, bx[1])):
        t.label(f"b{j}", "metal2", Rect(x, 2 * H - b.h, x + b.w, 2 * H), 5 + j)

    wt, ht = 2 * W + MARGIN, 2 * H + CHANNEL
    assert wt % 2 == 0 and ht % 2 == 0
    t(f"property FIXED_BBOX {{0 0 {wt // 2} {ht // 2}}}")
    t(f"save {CELL}")
    t(f"gds write {CELL}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, "layout_coarse")
    return out / f"{CELL}.gds"
