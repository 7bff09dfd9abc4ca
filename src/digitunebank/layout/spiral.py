"""Layout of the project's own differential, centre-tapped spiral `dtb_spiral` (octagon or square).

Geometry is the variant's `spiral` block read through analysis/spiral.py (`from_variant`): the same
SpiralGeom the lumped model uses (turns n, trace width w, spacing s, outer size across flats, met5, met4
in parallel when `parallel_metal: met4`).

Drawing (centre of the coil at the origin, 5 nm internal units, every vertex on grid because every edge
is one of x = c, y = c, x + y = c, x - y = c with integer c):

* Ring r (r = 0 outermost) has its centre line at half-flat H_r = outer/2 - w/2 - r (w + s); the trace
  is the annulus between two regular octagons (flats +-H_r +- w/2, 45 degree edges offset by
  w*sqrt(2)/2 rounded to an even grid count). Drawn per quadrant as simple polygons (Magic `polygon`),
  on met5 and, with parallel met4, the same shape on met4, stitched by via4 arrays along every straight
  flat (none on the 45 degree pieces, none near a crossing or a cut).
* Crossings: rings r and r+1 change sides at x = 0, on the top flats for even r, on the bottom flats
  for odd r. Both rings are cut over |x| < XC; trace D (left ring r -> right ring r+1) is a 45 degree
  lane change on met5 only, trace U (left ring r+1 -> right ring r) the mirror image on met4 only
  (the underpass), so each half of the coil has the same number of met5 and met4 crossings.
* Ports: ring 0 is cut at the bottom (|x| < lead gap / 2); two met5 leads (width w) run down from it:
  `a` on the left, `b` on the right. Path a: ring 0 left -> ring 1 right -> ring 2 left ... ; the
  innermost ring's midpoint (top for odd n, bottom for even n) is the centre tap, brought out on a
  met3 strap (under the rings and crossings) to the `ct` pin beyond the outer edge.
* LVS markers: every ring half (the piece between two crossings, a crossing and a lead, or a crossing
  and the centre tap) carries `rm5` (GDS 72/13) over RM_LEN at the middle of its left or right flat
  (met5 only there: met4 cut under it, no via4 near it). Each extracts as sky130_fd_pr__res_generic_m5
  of W = w, L = RM_LEN, so the coil extracts as the chain a - R - n1 - R - ... - ct - ... - R - b with
  n resistors per half (one per turn half): LVS then proves the winding order and that no turn is
  shorted to another or open, not the inductance: L and Q come from the lumped model in
  analysis/spiral.py. The met4 cut under each marker (RM_LEN + 2 x 0.6 µm) is not in that model.
* No substrate pin in the layout (no shield is drawn); the LVS schematic flavour has a, b, ct only
  (cells/spiral.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..analysis.spiral import SpiralGeom, from_variant
from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, um

CELL = "dtb_spiral"
RM_LEN = 400          # rm5 marker length on each ring half (2 µm)
RM_M4_GAP = 120       # met4 cut beyond each end of a marker (0.6 µm)
LEAD_GAP = 1200       # gap between the a and b leads (6 µm)
LEAD_LEN = 2400       # lead length beyond the outer edge (12 µm)
CT_W = 1200           # centre-tap met3 strap width (6 µm)
M5_SPACE = 320        # met5.2 1.6 µm
V4_IN = 90            # via4 area inset from the metal edges (met5 enclosure 0.31 µm on the cut: Magic
                      # shrinks a contact area to whole cuts; 0.45 µm margin on the area keeps both rules)
V3_IN = 30


def _g(x: float) -> int:
    return int(round(x))


@dataclass(frozen=True)
class Ring:
    h: int        # centre-line half flat
    hw: int       # half width
    k2: int       # half of the 45 degree width constant (w*sqrt2/2, grid)
    c: int        # centre-line 45 degree constant: |x| + |y| <= c  (c >= 2h: no diagonal, square)

    @property
    def ho(self):
        return self.h + self.hw

    @property
    def hi(self):
        return self.h - self.hw

    @property
    def co(self):
        return self.c + self.k2

    @property
    def ci(self):
        return self.c - self.k2

    @property
    def t_in(self):
        """Half length of the straight part of a flat (inner edge), |coord| <= t_in."""
        return min(self.ci - self.hi, self.hi)


@dataclass
class SpiralLayout:
    geom: SpiralGeom
    rings: list
    xc: int           # crossing cut half width
    xe: int           # crossing trace half width
    rm_w: float       # µm, rm5 marker width (= trace width)
    rm_l: float       # µm, rm5 marker length
    ct_top: bool
    rm_len: int = RM_LEN   # rm5 marker length, internal units (rm_l = rm_len / NM5)

    @property
    def parallel(self) -> bool:
        return self.geom.parallel_metal == "met4"


def plan(geom: SpiralGeom) -> SpiralLayout:
    """The rings, crossings and rm5 markers (RM_LEN long, what the LVS schematic carries) of the coil."""
    rm_len = RM_LEN
    if geom.metal != "met5":
        raise ValueError("the spiral layout is drawn on met5")
    w, s = _g(geom.width * NM5), _g(geom.spacing * NM5)
    if w % 2 or s % 2:
        raise ValueError("spiral width and spacing must be multiples of 10 nm")
    if s < M5_SPACE:
        raise ValueError("spiral spacing below met5 minimum (1.6 µm)")
    p = w + s
    hw = w // 2
    k2 = _g(w * math.sqrt(2) / 2)
    rings = []
    for r in range(geom.turns):
        h = _g(geom.outer * NM5 / 2) - hw - r * p
        c = h + _g(h * math.tan(math.pi / 8)) if geom.shape == "octagon" else 4 * h
        rings.append(Ring(h, hw, k2, c))
    if rm_len <= 0 or rm_len % 2:
        raise ValueError("rm5 marker length must be a positive multiple of 10 nm (centred on the flat)")
    if rings[-1].hi <= 0:
        raise ValueError("spiral has no inner opening")
    x = p // 2
    # ring r+1's flat end must keep met5 spacing (plus margin) from the 45 degree edge of trace D
    xc = max(_g((M5_SPACE + 40) * math.sqrt(2)) + k2 + hw - x, hw)
    xc += xc % 2
    xe = max(xc, x + k2 - hw) + 100
    for rg in rings[:-1] if geom.turns > 1 else []:
        if rg.t_in < xe + 400:
            raise ValueError("spiral flats too short for the crossings")
    return SpiralLayout(geom, rings, xc, xe, rm_w=w / NM5, rm_l=rm_len / NM5, ct_top=geom.turns % 2 == 1,
                        rm_len=rm_len)


def _quarter(rg: Ring, sx: int, sy: int) -> list:
    """Quarter of ring rg's annulus in the quadrant (sx, sy) as a simple polygon."""
    ho, hi, co, ci = rg.ho, rg.hi, rg.co, rg.ci
    pts = [(hi, 0), (ho, 0)]
    pts += [(ho, co - ho), (co - ho, ho)] if co < 2 * ho else [(ho, ho)]
    pts += [(0, ho), (0, hi)]
    pts += [(ci - hi, hi), (hi, ci - hi)] if ci < 2 * hi else [(hi, hi)]
    out = []
    for (x, y) in pts:
        q = (sx * x, sy * y)
        if not out or out[-1] != q:
            out.append(q)
    return out


def _lane(y_hi: int, p: int, hw: int, k2: int, xe: int, sx: int, sy: int) -> list:
    """45 degree lane change from the left at centre y_hi to the right at y_hi - p (sx = -1 mirrors
    in x, sy = -1 mirrors in y: y_hi is then negative and the lane climbs by p)."""
    x = p // 2
    pts = [(-xe, y_hi + hw), (-x - hw + k2, y_hi + hw), (x - hw + k2 + 0, y_hi - p + hw), (xe, y_hi - p + hw),
           (xe, y_hi - p - hw), (x + hw - k2, y_hi - p - hw), (-x + hw - k2, y_hi - hw), (-xe, y_hi - hw)]
    # the upper edge runs along x + y = y_hi - x + k2: bends at x = -x + k2 - hw and x + k2 - hw
    pts[1] = (-x + k2 - hw, y_hi + hw)
    pts[2] = (x + k2 - hw, y_hi - p + hw)
    # the lower edge runs along x + y = y_hi - x - k2
    pts[5] = (x - k2 + hw, y_hi - p - hw)
    pts[6] = (-x - k2 + hw, y_hi - hw)
    if sy < 0:
        pts = [(px, -py) for px, py in pts]
    if sx < 0:
        pts = [(-px, py) for px, py in pts]
    return pts


def _polygon(t: Tcl, layer: str, pts: list):
    coords = " ".join(f"{um(x + t.dx)} {um(y + t.dy)}" for x, y in pts)
    t(f"polygon {layer} {coords}")


def _draw(t: Tcl, sl: SpiralLayout):
    g, rings = sl.geom, sl.rings
    n = g.turns
    w = rings[0].hw * 2
    p = (rings[0].h - rings[1].h) if n > 1 else w + _g(g.spacing * NM5)
    layers = ["metal5"] + (["metal4"] if sl.parallel else [])
    for rg in rings:
        for sx in (1, -1):
            for sy in (1, -1):
                for lay in layers:
                    _polygon(t, lay, _quarter(rg, sx, sy))
    # cuts: crossings and the port gap; remember excluded spans per (ring, side) for the via4 stitch
    cuts = []          # (ring, sy, half width of the cut)
    for r in range(n - 1):
        sy = 1 if r % 2 == 0 else -1
        cuts += [(r, sy, sl.xe + 100), (r + 1, sy, sl.xe + 100)]
        a, b = rings[r], rings[r + 1]
        y0, y1 = (b.h - b.hw, a.h + a.hw) if sy > 0 else (-a.h - a.hw, -b.h + b.hw)
        for lay in layers:
            t.box(Rect(-sl.xc, y0, sl.xc, y1))
            t(f"erase {lay}")
        _polygon(t, "metal5", _lane(a.h, p, a.hw, a.k2, sl.xe, 1, sy))                 # D
        _polygon(t, "metal4", _lane(a.h, p, a.hw, a.k2, sl.xe, -1, sy))                # U (underpass)
        if not sl.parallel:      # U's ends: met4 landings with via4 onto the met5 flats
            for rg, sx in ((b, -1), (a, 1)):
                ya, yb = sorted((sy * rg.hi, sy * rg.ho))
                xa, xb = sorted((sx * sl.xc, sx * (sl.xe + 1400)))
                t.paint("metal4", Rect(xa, ya, xb, yb))
                xa, xb = sorted((sx * (sl.xe + 200), sx * (sl.xe + 1400 - V4_IN)))
                t.paint("via4", Rect(xa, ya + V4_IN, xb, yb - V4_IN))
    r0 = rings[0]
    gap = LEAD_GAP // 2
    cuts.append((0, -1, gap + w + 100))
    cuts.append((n - 1, 1 if sl.ct_top else -1, CT_W // 2 + 300))     # ct via3 area: no via4 stacked
    for lay in layers:
        t.box(Rect(-gap, -r0.ho, gap, -r0.hi))
        t(f"erase {lay}")
    # via4 stitch along the straight flats
    if sl.parallel:
        for r, rg in enumerate(rings):
            tl = rg.t_in - V4_IN - 100
            e = V4_IN
            ym = sl.rm_len // 2 + RM_M4_GAP + 200
            for sx in (1, -1):       # left / right flats, minus the marker
                x0, x1 = sorted((sx * (rg.hi + e), sx * (rg.ho - e)))
                t.paint("via4", Rect(x0, ym, x1, tl))
                t.paint("via4", Rect(x0, -tl, x1, -ym))
            for sy in (1, -1):       # top / bottom flats, minus cut spans
                y0, y1 = sorted((sy * (rg.hi + e), sy * (rg.ho - e)))
                ex = max([c for (rr, ss, c) in cuts if rr == r and ss == sy], default=0)
                if ex:
                    for sx in (1, -1):
                        xa, xb = sorted((sx * ex, sx * tl))
                        if xb - xa > 400:
                            t.paint("via4", Rect(xa, y0, xb, y1))
                else:
                    t.paint("via4", Rect(-tl, y0, tl, y1))
    # rm5 markers at the middle of each ring's left and right flats
    for rg in rings:
        for sx in (1, -1):
            x0, x1 = sorted((sx * rg.hi, sx * rg.ho))
            if sl.parallel:
                t.box(Rect(x0, -sl.rm_len // 2 - RM_M4_GAP, x1, sl.rm_len // 2 + RM_M4_GAP))
                t("erase metal4")
            t.paint("rm5", Rect(x0, -sl.rm_len // 2, x1, sl.rm_len // 2))
    # leads, pins
    ybot = -r0.ho - LEAD_LEN
    for name, sx, idx in (("a", -1, 1), ("b", 1, 2)):
        xa, xb = sorted((sx * gap, sx * (gap + w)))
        t.paint("metal5", Rect(xa, ybot, xb, -r0.hi))
        t.label(name, "metal5", Rect(xa, ybot, xb, ybot + 400), idx)
    # centre tap: innermost ring's midpoint, met3 strap out to beyond ring 0
    ri = rings[-1]
    sy = 1 if sl.ct_top else -1
    hct = CT_W // 2
    yi0, yi1 = sorted((sy * ri.hi, sy * ri.ho))
    if not sl.parallel:
        t.paint("metal4", Rect(-hct, yi0, hct, yi1))
        t.paint("via4", Rect(-hct + V4_IN, yi0 + V4_IN, hct - V4_IN, yi1 - V4_IN))
    t.paint("via3", Rect(-hct + V3_IN, yi0 + V3_IN, hct - V3_IN, yi1 - V3_IN))
    yend = sy * (r0.ho + LEAD_LEN)
    ys0, ys1 = sorted((sy * ri.hi, yend))
    t.paint("metal3", Rect(-hct, ys0, hct, ys1))
    pin = Rect(-hct, ys1 - 400, hct, ys1) if sy > 0 else Rect(-hct, ys0, hct, ys0 + 400)
    t.label("ct", "metal3", pin, 3)


def bbox(sl: SpiralLayout) -> Rect:
    r0 = sl.rings[0]
    top = r0.ho + (LEAD_LEN if sl.ct_top else 0)
    return Rect(-r0.ho, -r0.ho - LEAD_LEN, r0.ho, top)


def layout_spiral(v: dict, out_dir) -> Path:
    """Generate dtb_spiral (.mag + .gds) in out_dir from the variant's spiral; return the GDS path.
    The cell's lower-left corner is (0, 0); the coil centre is at spiral_centre(v)."""
    sl = plan(from_variant(v["spiral"]))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob(f"{CELL}.mag"):
        old.unlink()
    bb = bbox(sl)
    t = Tcl(offset=(-bb.x0, -bb.y0))
    t(f"load {CELL} -silent")
    _draw(t, sl)
    t(f"property FIXED_BBOX {{0 0 {bb.w // 2} {bb.h // 2}}}")
    t(f"save {CELL}")
    t(f"gds write {CELL}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, "layout_spiral")
    return out / f"{CELL}.gds"


def spiral_centre(v: dict) -> tuple[int, int]:
    """Coil centre in the cell (internal units)."""
    bb = bbox(plan(from_variant(v["spiral"])))
    return -bb.x0, -bb.y0


def marker_wl(v: dict) -> tuple[float, float]:
    """(W, L) in µm of each rm5-marked piece (n per half): the LVS schematic's res_generic_m5 size."""
    sl = plan(from_variant(v["spiral"]))
    return sl.rm_w, sl.rm_l
