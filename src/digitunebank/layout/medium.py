"""Layout of the medium unit cell (schematic: digitunebank.cells.medium.medium_cell).

Floorplan, mirror-symmetric about the switch axis (left half x side, right half y side):

    ----------------------------- vdd rail (met1) ----------------------------- top edge
     p  |       |  MBx (gate->vdd)      MINVP (nwell)      MBy  |       |  n
    met3| MIM1 <--met4-- x stack | NSW: m = nf stacked | y stack --met4--> MIM2 |met3
    strip|      |   x bar (met1) |  single fingers     | y bar  |       |strip
         |      |                |  MINVN              |        |       |
    ----------------------------- vss rail (met1) --- b pin (met2) ------------ bottom edge

* Devices come from the kit's generators (magic::gencell), renamed <cell>_*; their geometry is read
  back from the generated cells, so other variant sizes re-flow.
* The switch is drawn as m = nf stacked single-finger devices with x on every left column and y on
  every right one: x and y see mirror-image layouts (an nf-finger device would put x and y on
  alternate diffusions, which no mirror maps onto each other).
* The gate chain: the pads between stacked fingers are joined, so b runs MINVP gate -> switch
  fingers (poly) -> MINVN gate; b is static, the poly resistance does not matter.
* MIM top plates (met4, kit terminal c0 = schematic p) face the switch; bottom plates (met3, c1 =
  schematic n) merge into the p/n strips that run the full height at the cell edges: cells tile
  vertically by abutment, columns tile mirrored (p|p, n|n), rows tile mirrored sharing vdd (the
  nwell reaches the top edge). b leaves on met2 at the bottom centre: leave a bit-line channel there.
* The bias-path wiring bb (MBx/MBy sources, inverter output) is the one asymmetric net: it does not
  touch x or y.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells.medium import cell_name, params_from_variant
from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, bbox_of, components, gencell_device, read_mag

RAIL_H = 96        # 0.48 µm supply rails
BAR_W = 40         # 0.20 µm x/y collection bars (met1)
STUB_H = 46        # 0.23 µm met1 stubs from device columns
VP = 39            # half size of a via1 landing (0.26 µm contact + 65 nm metal)
STACK_HALF = 45    # half size of the via3 landing (0.32 µm + 65 nm)
M4_STRAP_H = 90    # met4 from the stack to the MIM top plate
CAPM_M3 = 268      # capm.11 (Magic): unrelated met3 >= 1.34 µm from a MIM
CAPM_EDGE = 94     # MIM to cell edge: > capm.2a/2 so mirrored neighbours keep 0.84 µm
EDGE_GAP = 30      # any MIM metal to the cell edge: mirrored neighbours keep met3/met4 spacing
NWELL_GAP = 68     # 0.34 µm from the nwell to the nfet guard rings
STRIP_W = 120      # 0.6 µm met3 tank strips


@dataclass
class Dev:
    """A generated device cell: rectangles read back from the .mag the kit generator wrote."""
    name: str
    layers: dict
    fixed: Rect

    def _m1(self):
        return components([r for k in ("metal1", "viali", "via1") for r in self.layers.get(k, [])])

    def _hits(self, *keys):
        marks = [r for k in keys for r in self.layers.get(k, [])]
        return [c for c in self._m1() if any(c.overlaps(m) for m in marks)]

    @property
    def cols(self):  # diffusion contact columns (met1), sorted left->right, then bottom->top
        return sorted(self._hits("ndiffc", "pdiffc"), key=lambda r: (r.x0, r.y0))

    @property
    def pads(self):  # gate contact pads (met1), top to bottom
        return sorted(self._hits("polycont"), key=lambda r: -r.y0)

    @property
    def guard_m1(self):  # the guard-ring met1 bar the generator drew (viagb / viagt)
        return [c for c in self._m1() if c not in self.cols and c not in self.pads][0]

    def layer(self, name):
        return bbox_of(self.layers[name])

    @property
    def extent(self):
        return bbox_of(r for k, v in self.layers.items() if k not in ("checkpaint", "pwell") for r in v)


def _devices(p, work: Path, top: str) -> dict:
    """Pass 1: draw the devices with the kit generators and read their geometry back."""
    sw_w = round(p.sw_w, 2)
    n, pf = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    specs = {
        "nsw": (n, dict(w=sw_w, l=p.sw_l, nf=1, m=p.sw_nf, guard=1, topc=1, botc=1)),
        "mb": (n, dict(w=p.bias_w, l=p.bias_l, nf=1, m=1, guard=1, topc=1, botc=0, viagl=100, grc=0)),
        "inn": (n, dict(w=p.inv_wn, l=0.15, nf=1, m=1, guard=1, topc=1, botc=0, viagb=100, gtc=0)),
        "inp": (pf, dict(w=p.inv_wp, l=0.15, nf=1, m=1, guard=1, topc=0, botc=1, viagt=100)),
        "mim": ("sky130_fd_pr__cap_mim_m3_1", dict(w=p.mim_w, l=round(p.mim_l * p.mim_scale, 4))),
    }
    tcl = Tcl()
    for key, (gen, prm) in specs.items():
        gencell_device(tcl, gen, f"{top}_{key}", prm)
    tcl("quit -noprompt")
    run_magic(tcl.text(), work, "devices")
    return {k: Dev(f"{top}_{k}", *read_mag(work / f"{top}_{k}.mag")) for k in specs}


def _floorplan(d: dict) -> dict:
    nsw, mb, inn, inp, mim = (d[k] for k in ("nsw", "mb", "inn", "inp", "mim"))
    fp = {"xb": nsw.fixed.x0}                                       # x bar over the switch's left guard
    fp["inn"] = (0, nsw.fixed.y0 - inn.fixed.y1)                    # inverter nfet under the switch
    g = inn.guard_m1.moved(*fp["inn"])
    fp["vss"] = Rect(0, g.y1 - RAIL_H, 0, g.y1)
    fp["mb"] = (nsw.fixed.x0 - mb.fixed.x1, nsw.fixed.y1 - mb.fixed.y1)   # guard rings abut
    col_top = max(nsw.extent.y1, mb.extent.y1 + fp["mb"][1])
    fp["y_bb"] = col_top + 40
    fp["inp"] = (0, col_top + NWELL_GAP - inp.layer("nwell").y0)
    gm = inp.guard_m1.moved(*fp["inp"])
    fp["vdd"] = Rect(0, gm.y0, 0, max(gm.y0 + RAIL_H, inp.layer("nwell").y1 + fp["inp"][1]))
    # MIM: mirrored on the x side so its bottom-plate via strip faces the cell edge
    cap = mim.layer("mimcap")
    fp["mim"] = (fp["xb"] - STACK_HALF - CAPM_M3 - 20 + cap.x0, 0)   # mirrored: right edge = x - cap.x0
    m3 = mim.layer("metal3")
    lo, hi = fp["vss"].y0, fp["vdd"].y1
    if hi - lo < m3.h:
        raise ValueError("MIM taller than the cell: not handled by this floorplan")
    fp["mim"] = (fp["mim"][0], min(max(0, lo - m3.y0), hi - m3.y1))
    fp["y_stack"] = fp["mim"][1]
    # cell edge: outside the whole MIM (its bottom-plate via strip reaches beyond the plate) and far
    # enough from the capacitor that a mirrored neighbour keeps capm.2a
    fp["edge"] = min(fp["mim"][0] - mim.extent.x1 - EDGE_GAP, fp["mim"][0] - cap.x1 - CAPM_EDGE)
    fp["vss"] = Rect(0, fp["vss"].y0 - (fp["vdd"].y1 - fp["vss"].y0) % 2, 0, fp["vss"].y1)  # even height
    return fp


class _Half:
    """Paints one half; flip=True mirrors everything about the axis (x = 0)."""

    def __init__(self, t: Tcl, flip: bool):
        self.t, self.flip = t, flip

    def f(self, r: Rect) -> Rect:
        return Rect(-r.x1, r.y0, -r.x0, r.y1) if self.flip else r

    def paint(self, layer, r):
        self.t.paint(layer, self.f(r))

    def via(self, lo, hi, x, y):
        self.t.via(lo, hi, -x if self.flip else x, y)

    def place(self, dev: Dev, inst: str, xy, mirror: bool = False):
        self.t.place(dev.name, inst, -xy[0] if self.flip else xy[0], xy[1], mirror != self.flip)


def _side(t: Tcl, d: dict, fp: dict, flip: bool):
    h = _Half(t, flip)
    nsw, mb, mim = d["nsw"], d["mb"], d["mim"]
    xb, side = fp["xb"], "y" if flip else "x"

    # switch columns of this side -> collection bar
    cols = [c for c in nsw.cols if c.x1 <= 0]
    for c in cols:
        h.paint("metal1", Rect(xb - BAR_W // 2, c.cy - STUB_H // 2, c.x1, c.cy + STUB_H // 2))

    # bias nfet: drain (inner column) -> bar; source (outer column) -> bb on met2 straight up from a
    # via on the column, nudged outwards to keep 0.14 µm from the drain column
    h.place(mb, f"mb{side}", fp["mb"])
    src, drn = (c.moved(*fp["mb"]) for c in mb.cols)
    h.paint("metal1", Rect(drn.x0, drn.cy - STUB_H // 2, xb + BAR_W // 2, drn.cy + STUB_H // 2))
    bbx = min(src.cx, drn.x0 - 28 - VP)
    h.paint("metal1", Rect(bbx - VP, src.cy - VP, src.x1, src.cy + VP))
    h.via("metal1", "metal2", bbx, src.cy)
    h.paint("metal2", Rect(bbx - VP, src.cy, bbx + VP, fp["y_bb"] + VP))
    gate = mb.pads[0].moved(*fp["mb"])                      # gate -> vdd rail
    h.paint("metal1", Rect(gate.x0, gate.y0, gate.x1, fp["vdd"].y0 + 10))
    gm = mb.guard_m1.moved(*fp["mb"])                       # outer guard bar (met1) -> vss rail
    h.paint("metal1", Rect(gm.x0, fp["vss"].y1 - 10, gm.x1, gm.y1))

    # collection bar
    lo = min(c.cy for c in cols) - STUB_H // 2
    h.paint("metal1", Rect(xb - BAR_W // 2, lo, xb + BAR_W // 2, drn.cy + STUB_H // 2))
    if not lo + STACK_HALF <= fp["y_stack"] <= drn.cy - STACK_HALF:
        raise ValueError("MIM centre off the collection bar: this floorplan does not fit the variant")

    # stack bar -> met4 -> MIM top plate
    ys = fp["y_stack"]
    h.via("metal1", "metal3", xb, ys)
    h.via("metal3", "metal4", xb, ys)
    h.paint("metal3", Rect(xb - 52, ys - 52, xb + 52, ys + 52))  # met3.6: landing >= 0.24 µm²
    h.place(mim, f"c{2 if flip else 1}", fp["mim"], mirror=True)
    top = [c for c in components(mim.layers["metal4"]) if c.overlaps(mim.layer("mimcap"))][0]
    top_x = fp["mim"][0] - top.cx                               # mirrored
    h.paint("metal4", Rect(top_x, ys - M4_STRAP_H // 2, xb + STACK_HALF, ys + M4_STRAP_H // 2))

    # tank strip (met3, merges with the MIM bottom plate) and its port
    e = fp["edge"]
    h.paint("metal3", Rect(e, fp["vss"].y0, e + STRIP_W, fp["vdd"].y1))
    lab = h.f(Rect(e, ys - 50, e + STRIP_W, ys + 50))
    t.label("n" if flip else "p", "metal3", lab, 2 if flip else 1)
    return bbx


def layout_medium(v: dict, out_dir) -> Path:
    """Generate the medium cell (.mag files + .gds) for variant `v` in out_dir; return the GDS."""
    p = params_from_variant(v)
    top = cell_name(p)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    d = _devices(p, out, top)
    fp = _floorplan(d)
    nsw, inn, inp = d["nsw"], d["inn"], d["inp"]
    edge, right, lo, hi = fp["edge"], -fp["edge"], fp["vss"].y0, fp["vdd"].y1

    t = Tcl(offset=(-edge, -lo))                                # lower-left corner at (0, 0)
    t(f"load {top} -silent")
    t.place(nsw.name, "msw", 0, 0)
    bbx = [_side(t, d, fp, flip) for flip in (False, True)][0]

    # switch gate chain: join the pads between stacked fingers
    pads = nsw.pads
    for a, b in zip(pads[1::2], pads[2::2]):
        t.paint("metal1", Rect(min(a.x0, b.x0), b.y0, max(a.x1, b.x1), a.y1))
    # inverter nfet (below the switch): gate to the switch's bottom pad, b via on the shared guard
    t.place(inn.name, "minvn", *fp["inn"])
    gi, bot = inn.pads[0].moved(*fp["inn"]), pads[-1]
    t.paint("metal1", Rect(min(gi.x0, bot.x0), gi.y0, max(gi.x1, bot.x1), bot.y1))
    yb = nsw.fixed.y0
    t.via("metal1", "metal2", 0, yb)
    t.paint("metal2", Rect(-30, lo, 30, yb))
    t.label("b", "metal2", Rect(-30, lo, 30, lo + 60), 3)
    s, dr = (c.moved(*fp["inn"]) for c in inn.cols)
    t.paint("metal1", Rect(s.x0, inn.guard_m1.y1 + fp["inn"][1] - 1, s.x1, s.y1))   # source -> vss
    t.paint("metal1", Rect(dr.x0, dr.cy - STUB_H // 2, -bbx + VP, dr.cy + STUB_H // 2))  # drain -> bb
    t.via("metal1", "metal2", -bbx, dr.cy)
    t.paint("metal2", Rect(-bbx - VP, dr.cy, -bbx + VP, fp["y_bb"] + VP))
    # inverter pfet (above the switch): gate to the switch's top pad, source vdd, drain bb
    t.place(inp.name, "minvp", *fp["inp"])
    gp, tp = inp.pads[-1].moved(*fp["inp"]), pads[0]
    t.paint("metal1", Rect(min(gp.x0, tp.x0), tp.y0, max(gp.x1, tp.x1), gp.y1))
    s, dr = (c.moved(*fp["inp"]) for c in inp.cols)
    t.paint("metal1", Rect(s.x0, s.y0, s.x1, inp.guard_m1.y0 + fp["inp"][1] + 1))
    xv = dr.x1 + VP + 20
    t.paint("metal1", Rect(dr.x0, dr.cy - VP, xv + VP, dr.cy + VP))   # full pad height: no notch
    t.via("metal1", "metal2", xv, dr.cy)
    t.paint("metal2", Rect(xv - VP, fp["y_bb"] - VP, xv + VP, dr.cy))
    t.paint("metal2", Rect(bbx - VP, fp["y_bb"] - VP, -bbx + VP, fp["y_bb"] + VP))
    # rails; one nwell from the pfet to the top edge (mirrored rows merge it)
    t.label("vdd", "metal1", Rect(edge, fp["vdd"].y0, right, hi), 4)
    t.label("vss", "metal1", Rect(edge, lo, right, fp["vss"].y1), 5)
    nw = inp.layer("nwell").moved(*fp["inp"])
    t.paint("nwell", Rect(nw.x0, nw.y0, nw.x1, hi))
    # Magic takes this property in lambda (10 nm = 2 internal units); the cell size is kept even
    t(f"property FIXED_BBOX {{0 0 {(right - edge) // 2} {(hi - lo) // 2}}}")
    t(f"save {top}")
    t(f"gds write {top}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, "layout")
    return out / f"{top}.gds"


def cell_size_um(gds_or_dir) -> tuple[float, float]:
    p = Path(gds_or_dir)
    mag = p.with_suffix(".mag") if p.suffix == ".gds" else p / "dtb_medium.mag"
    _, fixed = read_mag(mag)
    return fixed.w / NM5, fixed.h / NM5
