"""Layout of the 5-bit tail DAC `dtb_tail_dac` (schematic: digitunebank.cells.tail_dac.tail_dac).

Floorplan (x grows to the right):

    +-------- mirror array ---------+ collectors  buses        switch rows (one per bit, b4 on top)
    | D D D D D D D D D D           | ref t0..t4  out dump vss  gL [mson_k][msoff_k] gR [invn] [invp] vdd  b_k
    | D 4 2 4 3 3 4 2 4 D           |  (met3)     (met3) (met1) ...
    | D 3 4 4 1 0 4 4 3 D           |
    | D 3 4 4 R 1 4 4 3 D           |                          [res_xhigh_po]  (bottom row)
    | D 4 2 4 3 3 4 2 4 D           |
    | D D D D D D D D D D           |
    +-------------------------------+

* Mirror array: every unit is the same kit device (nfet_01v8, the variant's mirror W/L, 2 fingers), with
  its own guard ring; rings abut. 2^k units of bit k, the reference unit(s) R and a ring of dummies D
  (gate, drain and source at vss). The active 4 x 8 core is built from one 2 x 4 quadrant mirrored about
  both centre lines, so bits 1..4 have their centroid exactly at the array centre; bit 0 and R (one unit
  each) sit diagonally next to the centre, point-symmetric to each other.
* In each array row, met2 tracks run over the units: ref at the gate-pad height, one track per bit net
  present in the row over the drain column; they end on met3 collectors right of the array.
* Switch rows: mson_k (nf = 2^k fingers of the unit switch) and msoff_k (same), their sources on the
  collector t_k; drains to the out / dump buses (met3). The kit generator alternates gate contacts
  top/bottom for nf > 1: both pad rows are joined by a met3 riser (gL for b_k, gR for b_kb). b_k runs on
  met2 in the gap above the row to the inverter and to the pin at the right edge.
* vss: a met1 spine joins every guard ring (array, switches, inverter nfets, resistor); vdd: a met1
  spine over the pfets' right guard bars (n-tap rings), one nwell over all pfets.
* LVS: the 28 dummy units are drawn devices with every terminal at vss. netgen does not drop them, so
  the schematic carries the dummies too (cells/tail_dac.py `dummies`, counted from this pattern).
* Read-back (LVS cannot see it: the units are interchangeable): after drawing, `layout_tail_dac` extracts the
  cell and reads, for every unit instance of the .mag, its array row and column (rank of its drawn centre
  among the units') and what its two fingers connect to in the extracted netlist (bit k: gate ref, drain t_k,
  source vss; R: drain = gate = ref; D: every terminal at vss). `check_common_centroid` holds that array to
  the pattern's promise: dummies all round, 2^k units of bit k and ref_units of R, every kind of more than
  one unit centred on the array centre (both axes, exact in the array's grid), the one-unit kinds (bit 0, R)
  in the cells next to the centre and point-symmetric to each other. The printed pattern is the one read
  back; a failure stops the layout, naming the bit.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..cells.tail_dac import BITS, params_from_variant
from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, bbox_of, components, gencell_device, read_mag

CELL = "dtb_tail_dac"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
RES = {0.35: "sky130_fd_pr__res_xhigh_po_0p35", 0.69: "sky130_fd_pr__res_xhigh_po_0p69",
       1.41: "sky130_fd_pr__res_xhigh_po_1p41", 2.85: "sky130_fd_pr__res_xhigh_po_2p85",
       5.73: "sky130_fd_pr__res_xhigh_po_5p73"}

L1 = 39            # half size of a via1 landing (0.26 µm contact + 65 nm metal)
L2 = 41            # half size of a via2 landing
BUS_W = 90         # met3 collectors / buses
BUS_PITCH = 200
STUB = 46          # met1 stub height
ROW_GAP = 200      # 1 µm between switch rows
NWELL_GAP = 68     # pfet nwell to an nfet guard ring
TRACK_DY = 170     # array drain-track pitch


@dataclass
class Dev:
    """A generated device cell, rectangles read back from its .mag (device-centred coordinates)."""
    name: str
    layers: dict
    fixed: Rect

    def m1(self):
        return components([r for k in ("metal1", "viali", "via1") for r in self.layers.get(k, [])])

    def _hits(self, *keys):
        marks = [r for k in keys for r in self.layers.get(k, [])]
        return [c for c in self.m1() if any(c.overlaps(m) for m in marks)]

    @property
    def cols(self):
        return sorted(self._hits("ndiffc", "pdiffc"), key=lambda r: r.x0)

    @property
    def pads(self):
        return sorted(self._hits("polycont"), key=lambda r: r.x0)

    @property
    def bars(self):  # guard-ring met1 bars (left, right) drawn with viagl / viagr
        other = [c for c in self.m1() if c not in self.cols and c not in self.pads and c.h > c.w]
        return sorted(other, key=lambda r: r.x0)

    def nwell(self):
        return bbox_of(self.layers["nwell"])


def at(r: Rect, x: int, y: int) -> Rect:
    return r.moved(x, y)


def even_floor(a):
    return a - (a % 2)


# ------------------------------------------------------------------------------------------- pattern
def mirror_pattern(ref_units: int = 1) -> list[list[str]]:
    """Rows (top row first) of the mirror array: '0'..'4' bit units, 'R' reference, 'D' dummy.
    One 2 x 4 quadrant (outer row first, outer column first) mirrored about both centre lines."""
    if ref_units != 1:
        raise ValueError("the common-centroid pattern is drawn for ref_units = 1")
    q = [["4", "2", "4", "3"],
         ["3", "4", "4", "S"]]                     # S: the special slot next to the centre
    special = {"tl": "1", "tr": "0", "bl": "R", "br": "1"}
    def quad(name, flip_h, flip_v):
        rows = [[special[name] if c == "S" else c for c in row] for row in q]
        rows = [row[::-1] if flip_h else row for row in rows]
        return rows[::-1] if flip_v else rows
    top = [a + b for a, b in zip(quad("tl", False, False), quad("tr", True, False))]
    bot = [a + b for a, b in zip(quad("bl", False, True), quad("br", True, True))]
    core = top + bot
    width = len(core[0]) + 2
    return [["D"] * width] + [["D"] + row + ["D"] for row in core] + [["D"] * width]


def pattern_text(pattern=None) -> str:
    pattern = pattern or mirror_pattern()
    return "\n".join(" ".join(row) for row in pattern)


def pattern_counts(pattern) -> dict:
    out: dict = {}
    for row in pattern:
        for c in row:
            out[c] = out.get(c, 0) + 1
    return out


# ------------------------------------------------------------------------------------------- devices
def _devices(p, work: Path) -> dict:
    specs = {
        "unit": (N, dict(w=round(p.mirror_w / p.mirror_nf, 3), l=p.mirror_l, nf=p.mirror_nf, guard=1,
                         topc=1, botc=0, viagl=100, viagr=100)),
        "invn": (N, dict(w=p.inv_wn, l=p.inv_l, nf=1, guard=1, topc=1, botc=0, viagl=100, viagr=100)),
        "invp": (P, dict(w=p.inv_wp, l=p.inv_l, nf=1, guard=1, topc=1, botc=0, viagl=100, viagr=100)),
        "res": (RES[p.res_w], dict(l=p.res_l, viagl=100)),
    }
    for k in range(BITS):
        w = p.switch_w
        specs[f"son{k}"] = (N, dict(w=w, l=p.switch_l, nf=2 ** k, guard=1, topc=1, botc=0, viagl=100, viagr=100))
        specs[f"soff{k}"] = (N, dict(w=w, l=p.switch_l, nf=2 ** k, guard=1, topc=0, botc=1, viagl=100,
                                     viagr=100))
    tcl = Tcl()
    for key, (gen, prm) in specs.items():
        gencell_device(tcl, gen, f"{CELL}_{key}", prm)
    tcl("quit -noprompt")
    run_magic(tcl.text(), work, "tail_devices")
    return {k: Dev(f"{CELL}_{k}", *read_mag(work / f"{CELL}_{k}.mag")) for k in specs}


# ------------------------------------------------------------------------------------------- drawing
class Lay:
    """Tcl emitter that also records the extent of everything drawn."""

    def __init__(self, t: Tcl):
        self.t, self.ext = t, []

    def paint(self, layer, r: Rect):
        self.ext.append(r)
        self.t.paint(layer, r)

    def via(self, lo, hi, x, y):
        self.ext.append(Rect(x - L2, y - L2, x + L2, y + L2))
        self.t.via(lo, hi, x, y)

    def place(self, d: Dev, inst, x, y):
        self.ext.append(at(d.fixed, x, y))
        self.ext.extend(at(r, x, y) for k, v in d.layers.items() if k not in ("checkpaint",) for r in v)
        self.t.place(d.name, inst, x, y)

    def label(self, text, layer, r, idx):
        self.ext.append(r)
        self.t.label(text, layer, r, idx)


def _col_via_x(cols, i) -> int:
    """x of a via1 on diffusion column i, its landing kept 0.14 µm clear of the neighbouring columns."""
    x = cols[i].cx
    if i > 0:
        x = max(x, cols[i - 1].x1 + 28 + L1)
    if i + 1 < len(cols):
        x = min(x, cols[i + 1].x0 - 28 - L1)
    return x


def _gate_via_y(pad: Rect, top: bool) -> int:
    """via1 on a gate pad, the landing extending away from the diffusion columns."""
    return pad.y0 + L1 if top else pad.y1 - L1


def _draw(lay: Lay, d: dict, p) -> dict:
    pat = mirror_pattern(p.ref_units)[::-1]            # row 0 = bottom
    u = d["unit"]
    PX, PY = u.fixed.w, u.fixed.h
    NR, NC = len(pat), len(pat[0])
    XA = NC * PX
    c0, c1, c2 = u.cols                                 # source, drain, source
    bl, br = u.bars
    pads = u.pads
    padbar = Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[-1].y1)
    y_ref = _gate_via_y(padbar, True)
    x_ref = pads[0].cx
    dy = min(TRACK_DY, (c1.y1 - L1 - 80 - (c1.y0 + L1)) // (BITS - 1))
    if dy < 2 * L1 + 28:
        raise ValueError("mirror finger too short for five drain tracks")
    y_bit = {k: c1.y1 - L1 - 80 - dy * k for k in range(BITS)}
    nets = ["ref"] + [f"t{k}" for k in range(BITS)]
    xcol = {n: XA + 300 + i * BUS_PITCH for i, n in enumerate(nets)}
    coll_y: dict = {n: [] for n in nets}

    # ---- mirror array
    for r in range(NR):
        row_first: dict = {}
        for c in range(NC):
            kind = pat[r][c]
            x, y = c * PX + PX // 2, r * PY + PY // 2
            lay.place(u, f"mu_r{r}c{c}", x, y)
            for b in (bl, br):                          # guard bars reach the next row's bars
                lay.paint("metal1", Rect(b.x0 + x, u.fixed.y0 + y, b.x1 + x, u.fixed.y1 + y))
            lay.paint("metal1", at(padbar, x, y))
            lay.paint("metal1", Rect(bl.x0 + x, c0.y0 + y, c0.x1 + x, c0.y0 + STUB + y))   # sources -> ring
            lay.paint("metal1", Rect(c2.x0 + x, c2.y0 + y, br.x1 + x, c2.y0 + STUB + y))
            if kind in ("D", "R"):                      # drain -> gate pads
                lay.paint("metal1", Rect(c1.x0 + x, c1.y1 + y, c1.x1 + x, padbar.y0 + y))
            if kind == "D":                             # and -> sources (everything at vss)
                lay.paint("metal1", Rect(c0.x0 + x, c0.y0 + y, c2.x1 + x, c0.y0 + STUB + y))
                continue
            lay.t.paint("metal1", Rect(x_ref - L1 + x, padbar.y0 + y, x_ref + L1 + x, padbar.y0 + 2 * L1 + y))
            lay.via("metal1", "metal2", x_ref + x, y_ref + y)
            row_first.setdefault("ref", x_ref + x)
            if kind != "R":
                k = int(kind)
                lay.via("metal1", "metal2", c1.cx + x, y_bit[k] + y)
                row_first.setdefault(f"t{k}", c1.cx + x)
        for net, x0 in row_first.items():
            yy = r * PY + PY // 2 + (y_ref if net == "ref" else y_bit[int(net[1:])])
            lay.paint("metal2", Rect(x0 - L1, yy - L1, xcol[net] + L2, yy + L1))
            lay.via("metal2", "metal3", xcol[net], yy)
            coll_y[net].append(yy)

    # ---- right block
    x_out, x_dump = XA + 300 + len(nets) * BUS_PITCH, XA + 300 + (len(nets) + 1) * BUS_PITCH
    x_vss = x_dump + BUS_PITCH                           # met1 spine (left edge)
    x_gl = x_vss + BUS_PITCH + 60                        # met3 riser for b_k
    son = [d[f"son{k}"] for k in range(BITS)]
    soff = [d[f"soff{k}"] for k in range(BITS)]
    wmax = max(s.fixed.w for s in son)
    x_mid = x_gl + 150 + wmax                            # mson right edges
    invn, invp, res = d["invn"], d["invp"], d["res"]
    x_gr_max = x_mid + max(s.fixed.w for s in soff) + 150
    x_invn = x_gr_max + 150 - invn.fixed.x0
    x_invp = x_invn + invn.fixed.x1 + 23 + NWELL_GAP - invp.nwell().x0
    x_vdd = x_invp + invp.bars[1].x0
    x_end = x_vdd + 400

    # resistor row (bottom)
    rx, ry = x_gl + 200 - res.fixed.x0, -res.fixed.y0
    lay.place(res, "rbias", rx, ry)
    rm1 = sorted(res.m1(), key=lambda q: q.x0)
    rbar, heads = rm1[0], sorted(rm1[1:], key=lambda q: q.y0)
    lay.paint("metal1", Rect(x_vss, ry - STUB // 2, rbar.x1 + rx, ry + STUB // 2))
    hb, ht = heads[0], heads[-1]
    yb, yt = ry + hb.cy, ry + ht.cy
    lay.via("metal1", "metal2", rx + hb.cx, yb)
    lay.paint("metal2", Rect(xcol["ref"] - L2, yb - L1, rx + hb.cx + L1, yb + L1))
    lay.via("metal2", "metal3", xcol["ref"], yb)
    coll_y["ref"].append(yb)
    lay.via("metal1", "metal2", rx + ht.cx, yt)
    lay.paint("metal2", Rect(rx + ht.cx - L1, yt - L1, x_vdd + 23 + L1, yt + L1))
    lay.via("metal1", "metal2", x_vdd + 23, yt)
    lay.paint("metal1", Rect(x_vdd, yt - L1, x_vdd + 46 + 2 * L1, yt + L1))
    y_top = ry + res.fixed.y1

    y_spine = [ry - STUB // 2, PY // 2 - STUB // 2]
    out_y, dump_y, nw = [], [], []
    pins = {}
    for k in range(BITS):
        a, b = son[k], soff[k]
        half = max(a.fixed.h, b.fixed.h) // 2
        yc = y_top + ROW_GAP + half
        y_top = yc + half
        y_b = y_top + ROW_GAP // 2                      # b_k line in the gap above the row
        xa = x_mid - a.fixed.x1
        xb = x_mid - b.fixed.x0
        lay.place(a, f"mson{k}", xa, yc)
        lay.place(b, f"msoff{k}", xb, yc)
        # vss: spine -> mson left bar; rings abut mson|msoff
        lay.paint("metal1", Rect(x_vss, yc - STUB // 2, a.bars[0].x1 + xa, yc + STUB // 2))
        y_spine.append(yc + STUB // 2)
        # sources (even columns) -> t_k (low track); drains (odd) -> out (high, mson), dump (middle, msoff)
        lo = max(c.y0 for c in a.cols + b.cols)
        hi = min(c.y1 for c in a.cols + b.cols)
        ym, dy = (lo + hi) // 2, min(120, (hi - lo) // 2 - L1)
        if dy < 2 * L1 + 28:
            raise ValueError("steering switch finger too short for three tracks (needs a longer finger)")
        y_t, y_o, y_d = yc + ym - dy, yc + ym + dy, yc + ym
        s_x = ([_col_via_x(a.cols, i) + xa for i in range(0, len(a.cols), 2)]
               + [_col_via_x(b.cols, i) + xb for i in range(0, len(b.cols), 2)])
        for x in s_x:
            lay.via("metal1", "metal2", x, y_t)
        # t_k to its collector on met4: met2 here would cross the array's tracks ending on the collectors
        x_s = x_gl + 200
        lay.paint("metal2", Rect(x_s - L2, y_t - L1, max(s_x) + L1, y_t + L1))
        lay.via("metal2", "metal4", x_s, y_t)
        lay.paint("metal3", Rect(x_s - 45, y_t - 80, x_s + 45, y_t + 80))        # met3.6 area
        lay.paint("metal4", Rect(xcol[f"t{k}"] - 45, y_t - 45, x_s + 45, y_t + 45))
        lay.via("metal3", "metal4", xcol[f"t{k}"], y_t)
        coll_y[f"t{k}"].append(y_t)
        for dev, xd, yy, xbus, lst in ((a, xa, y_o, x_out, out_y), (b, xb, y_d, x_dump, dump_y)):
            dx = [_col_via_x(dev.cols, i) + xd for i in range(1, len(dev.cols), 2)]
            for x in dx:
                lay.via("metal1", "metal2", x, yy)
            lay.paint("metal2", Rect(xbus - L2, yy - L1, max(dx) + L1, yy + L1))
            lay.via("metal2", "metal3", xbus, yy)
            lst.append(yy)
        # gates: pad rows joined on met1, via1 up to met2 pieces, met3 risers gL (b_k) / gR (b_kb)
        x_gr = xb + b.fixed.x1 + 150
        gy = {}
        for dev, xd, xr, tag in ((a, xa, x_gl, "on"), (b, xb, x_gr, "off")):
            ys = []
            for top in (True, False):
                row = [q for q in dev.pads if (q.cy > 0) == top]
                if not row:
                    continue
                bar = Rect(row[0].x0, row[0].y0, row[-1].x1, row[-1].y1)
                lay.paint("metal1", at(bar, xd, yc))
                vx, vy = (row[-1] if tag == "off" else row[0]).cx + xd, _gate_via_y(bar, top) + yc
                lay.paint("metal1", Rect(vx - L1, min(vy - L1, bar.y0 + yc), vx + L1, max(vy + L1, bar.y1 + yc)))
                lay.via("metal1", "metal2", vx, vy)
                lay.paint("metal2", Rect(min(vx, xr) - L1, vy - L1, max(vx, xr) + L1, vy + L1))
                lay.via("metal2", "metal3", xr, vy)
                ys.append(vy)
            gy[tag] = ys
        # b_k riser reaches the gap line; b_kb riser joins the pad rows
        lay.paint("metal3", Rect(x_gl - BUS_W // 2, min(gy["on"]) - L2, x_gl + BUS_W // 2, y_b + L2))
        lay.via("metal2", "metal3", x_gl, y_b)
        lay.paint("metal3", Rect(x_gr - BUS_W // 2, min(gy["off"]) - L2, x_gr + BUS_W // 2,
                                 max(max(gy["off"]) + L2, min(gy["off"]) + 100)))   # met3.6 area
        y_bb = min(gy["off"])                            # b_kb continues right on the bottom piece
        lay.paint("metal2", Rect(x_gl - L1, y_b - L1, x_end, y_b + L1))
        pins[f"b{k}"] = Rect(x_end - 80, y_b - L1, x_end, y_b + L1)
        # inverter nfet (ring joined to msoff's by a met1 stub) and pfet
        lay.place(invn, f"minvn{k}", x_invn, yc)
        lay.paint("metal1", Rect(b.bars[1].x0 + xb, yc - STUB // 2, invn.bars[0].x1 + x_invn, yc + STUB // 2))
        lay.place(invp, f"minvp{k}", x_invp, yc)
        nw.append(at(invp.nwell(), x_invp, yc))
        for dev, xd, s_col, d_col, bar in ((invn, x_invn, 0, 1, 0), (invp, x_invp, 1, 0, 1)):
            s, dr, g = dev.cols[s_col], dev.cols[d_col], dev.pads[0]
            sb = dev.bars[bar]
            lay.paint("metal1", Rect(min(s.x0, sb.x0) + xd, s.y0 + yc, max(s.x1, sb.x1) + xd, s.y0 + STUB + yc))
            gvy = _gate_via_y(g, True) + yc
            lay.paint("metal1", Rect(g.cx - L1 + xd, g.y0 + yc, g.cx + L1 + xd, g.y0 + 2 * L1 + yc))
            lay.via("metal1", "metal2", g.cx + xd, gvy)
            lay.paint("metal2", Rect(g.cx - L1 + xd, gvy, g.cx + L1 + xd, y_b))
            # drain via: landing pushed away from the source column (met1.2)
            dvx = max(dr.cx, s.x1 + 40 + L1) if s.cx < dr.cx else min(dr.cx, s.x0 - 40 - L1)
            lay.via("metal1", "metal2", dvx + xd, dr.cy + yc)
            lay.paint("metal2", Rect(dvx - L1 + xd, y_bb - L1, dvx + L1 + xd, dr.cy + yc))
        lay.paint("metal2", Rect(x_gr - L1, y_bb - L1, min(invp.cols[0].cx, invp.cols[1].x0 - 40 - L1) + x_invp + L1, y_bb + L1))
    # one nwell over all pfets; vdd spine over their right bars, vss spine
    lay.paint("nwell", bbox_of(nw))
    y_hi = y_top + ROW_GAP
    lay.paint("metal1", Rect(x_vdd, yt - L1, x_vdd + 46, max(n.y1 for n in nw) - 40))
    lay.paint("metal1", Rect(x_vss, min(y_spine), x_vss + BUS_W, max(y_spine)))
    # the array's rings -> vss spine (bottom dummy row)
    lay.paint("metal1", Rect(XA - 23, PY // 2 - STUB // 2, x_vss + 1, PY // 2 + STUB // 2))
    # collectors and buses
    for n in nets:
        lay.paint("metal3", Rect(xcol[n] - BUS_W // 2, min(coll_y[n]) - L2, xcol[n] + BUS_W // 2, max(coll_y[n]) + L2))
    lay.paint("metal3", Rect(x_out - BUS_W // 2, min(out_y) - L2, x_out + BUS_W // 2, max(out_y) + L2))
    lay.paint("metal3", Rect(x_dump - BUS_W // 2, min(dump_y) - L2, x_dump + BUS_W // 2, max(dump_y) + L2))
    for n in nets:                                      # internal net names (not ports)
        lay.t.box(Rect(xcol[n] - BUS_W // 2, max(coll_y[n]), xcol[n] + BUS_W // 2, max(coll_y[n]) + L2))
        lay.t(f"label {n} center metal3")
    # pins
    lay.label("out", "metal3", Rect(x_out - BUS_W // 2, max(out_y), x_out + BUS_W // 2, max(out_y) + L2), 1)
    lay.label("dump", "metal3", Rect(x_dump - BUS_W // 2, max(dump_y), x_dump + BUS_W // 2, max(dump_y) + L2), 2)
    lay.label("vdd", "metal1", Rect(x_vdd, yt + L1, x_vdd + 46, yt + L1 + 100), 3)
    lay.label("vss", "metal1", Rect(x_vss, min(y_spine), x_vss + BUS_W, min(y_spine) + 100), 4)
    for k in range(BITS):
        lay.label(f"b{k}", "metal2", pins[f"b{k}"], 5 + k)
    return dict(array=(NC * PX, NR * PY), y_hi=y_hi)


def layout_tail_dac(v: dict, out_dir) -> Path:
    """Generate dtb_tail_dac (.mag + .gds) in out_dir; return the GDS path. Reads the mirror array back from the
    drawn cell (read_back: .mag positions, extracted connections), prints that pattern, writes it to
    out_dir/dtb_tail_dac_pattern.txt and raises (naming the bit) unless check_common_centroid passes it."""
    p = params_from_variant(v)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{CELL}_pattern.txt").unlink(missing_ok=True)
    for old in out.glob(f"{CELL}*.mag"):        # Magic would load and add to a stale cell
        old.unlink()
    d = _devices(p, out)
    probe = Lay(Tcl())
    _draw(probe, d, p)
    bb = bbox_of(probe.ext)
    x0, y0 = even_floor(bb.x0), even_floor(bb.y0)
    t = Tcl(offset=(-x0, -y0))
    t(f"load {CELL} -silent")
    lay = Lay(t)
    _draw(lay, d, p)
    w, h = bb.x1 - x0 + (bb.x1 - x0) % 2, bb.y1 - y0 + (bb.y1 - y0) % 2
    t(f"property FIXED_BBOX {{0 0 {w // 2} {h // 2}}}")
    t(f"save {CELL}")
    t(f"gds write {CELL}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, "layout_tail_dac")
    gds = out / f"{CELL}.gds"
    from ..signoff.lvs import extract
    lay_spice = extract(gds, CELL, out / f"{CELL}_readback")
    pat, problems = read_back(out / f"{CELL}.mag", lay_spice)
    text = pattern_text(pat[::-1])
    print(f"{CELL} mirror array read back from the drawn cell (top row first; 0-4 bit units, R reference, "
          f"D dummy):\n{text}")
    (out / f"{CELL}_pattern.txt").write_text(text + "\n")
    problems += check_common_centroid(pat[::-1], p.ref_units)
    if problems:
        raise ValueError(f"{CELL}: the drawn mirror array is not the common-centroid array: " + "; ".join(problems))
    return gds


# ------------------------------------------------------------------------------------------- read-back
UNIT = f"{CELL}_unit"


def _spice_lines(text: str) -> list:
    lines: list = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln)
    return [ln.split() for ln in lines]


def unit_positions(mag: Path) -> dict:
    """{instance: (x, y)} centre of every use of the unit cell in the drawn .mag (its box through its
    transform). Raises if the .mag is missing or holds no unit."""
    mag = Path(mag)
    if not mag.is_file():
        raise RuntimeError(f"{CELL} read-back: no layout {mag}")
    lines = mag.read_text().splitlines()
    pos = {}
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) == 3 and tok[0] == "use" and tok[1] == UNIT:
            tr = next((x.split()[1:] for x in lines[i + 1:i + 4] if x.startswith("transform")), None)
            bx = next((x.split()[1:] for x in lines[i + 1:i + 4] if x.startswith("box")), None)
            if tr is None or bx is None or len(tr) != 6 or len(bx) != 4:
                raise RuntimeError(f"{CELL} read-back: {mag.name}: use {tok[2]} has no transform/box")
            a, b, c, dd, e, f = map(int, tr)
            bxc, byc = (int(bx[0]) + int(bx[2])) / 2, (int(bx[1]) + int(bx[3])) / 2
            pos[tok[2]] = (a * bxc + b * byc + c, dd * bxc + e * byc + f)
    if not pos:
        raise RuntimeError(f"{CELL} read-back: {mag.name} holds no {UNIT}")
    return pos


def unit_kinds(lay_spice: Path) -> dict:
    """{instance: kind} from the extracted netlist: for each instance of the unit cell, the nets its fingers
    (the unit subckt's devices, d g s b) connect to. Kind: 'k' (bit k: every finger gate ref, bulk vss, one
    of d/s vss and the other t_k), 'R' (the other terminal ref), 'D' (every terminal vss); '?' otherwise."""
    lay_spice = Path(lay_spice)
    if not lay_spice.is_file():
        raise RuntimeError(f"{CELL} read-back: no extracted netlist {lay_spice}")
    lines = _spice_lines(lay_spice.read_text())
    start = next((i for i, t in enumerate(lines) if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == UNIT), None)
    if start is None:
        raise RuntimeError(f"{CELL} read-back: {lay_spice.name} holds no .subckt {UNIT}")
    ports = lines[start][2:]
    fingers = []
    for t in lines[start + 1:]:
        if t[0].lower() == ".ends":
            break
        if t[0][0].upper() in "XM" and len(t) >= 6:
            fingers.append(t[1:5])
    if not fingers or any(n not in ports for f in fingers for n in f):
        raise RuntimeError(f"{CELL} read-back: .subckt {UNIT} in {lay_spice.name}: no device, or a device "
                           f"terminal that is not a port")
    out = {}
    for t in lines:
        if t[0][0].upper() == "X" and t[-1] == UNIT:
            nets = t[1:-1]
            if len(nets) != len(ports):
                out[t[0][1:]] = "?"
                continue
            m = dict(zip(ports, nets))
            fs = [[m[n] for n in f] for f in fingers]          # [d, g, s, b] nets per finger
            kinds = set()
            for dn, g, sn, b in fs:
                if {dn, g, sn, b} == {"vss"}:
                    kinds.add("D")
                elif g == "ref" and b == "vss" and "vss" in (dn, sn):
                    other = sn if dn == "vss" else dn
                    mt = re.fullmatch(r"t(\d+)", other)
                    kinds.add("R" if other == "ref" else (mt.group(1) if mt and int(mt.group(1)) < BITS else "?"))
                else:
                    kinds.add("?")
            out[t[0][1:]] = kinds.pop() if len(kinds) == 1 else "?"
    return out


def read_back(mag: Path, lay_spice: Path) -> tuple:
    """(pattern, problems): the drawn mirror array, row 0 = bottom (rank of the unit centres' y, columns by
    rank of x), each cell the kind unit_kinds reads for the unit drawn there; problems: a position without
    exactly one unit, a unit without an extracted instance or of no kind ('?')."""
    pos = unit_positions(mag)
    kinds = unit_kinds(lay_spice)
    ys = sorted({y for _, y in pos.values()})
    xs = sorted({x for x, _ in pos.values()})
    grid = [["?"] * len(xs) for _ in ys]
    seen: dict = {}
    problems = []
    for inst, (x, y) in sorted(pos.items()):
        r, c = ys.index(y), xs.index(x)
        if (r, c) in seen:
            problems.append(f"units {seen[(r, c)]} and {inst} both at row {r} col {c}")
        seen[(r, c)] = inst
        if inst not in kinds:
            problems.append(f"unit {inst} (row {r} col {c}) not in the extracted netlist")
        elif kinds[inst] == "?":
            problems.append(f"unit {inst} (row {r} col {c}) is neither a bit unit, the reference nor a dummy")
        grid[r][c] = kinds.get(inst, "?")
    for r in range(len(ys)):
        for c in range(len(xs)):
            if (r, c) not in seen:
                problems.append(f"no unit at row {r} col {c}")
    return grid, problems


def _name(kind: str) -> str:
    return "the reference" if kind == "R" else f"bit {kind}"


def check_common_centroid(pattern, ref_units: int = 1, bits: int = BITS) -> list:
    """Problems (empty = none) of a mirror array (rows, top row first as mirror_pattern gives it; '0'.. bit
    units, 'R' reference, 'D' dummy) against what the floorplan promises:
    - a rectangular array of known kinds only, with dummies all round (every cell of the outer ring 'D');
    - 2^k units of bit k, ref_units of R;
    - every kind of more than one unit centred on the array centre on both axes (2 * sum of rows ==
      units * (rows - 1), likewise for columns: exact integers, so a linear gradient adds the same to every unit
      of the kind in proportion to its size);
    - a kind of one unit (bit 0; R when ref_units = 1) within half a cell of the centre on both axes, and the
      one-unit kinds together centred (bit 0 and R point-symmetric about the centre).
    Each problem names the bit."""
    rows = [list(r) for r in (pattern or [])]
    if not rows or not rows[0]:
        return ["mirror array: empty"]
    nr, nc = len(rows), len(rows[0])
    if any(len(r) != nc for r in rows):
        return [f"mirror array: rows of unequal length {[len(r) for r in rows]}"]
    kinds = [str(k) for k in range(bits)] + ["R", "D"]
    bad = [(r, c, x) for r in range(nr) for c in range(nc) if (x := rows[r][c]) not in kinds]
    if bad:
        return [f"mirror array: row {r} col {c} holds '{x}', not one of {' '.join(kinds)}" for r, c, x in bad]
    problems = []
    ring = [(r, c) for r in range(nr) for c in range(nc) if r in (0, nr - 1) or c in (0, nc - 1)]
    broken = [(r, c) for r, c in ring if rows[r][c] != "D"]
    if broken:
        problems.append("dummy ring broken: " + ", ".join(f"row {r} col {c} holds {_name(rows[r][c])}"
                                                          for r, c in broken))
    where: dict = {}
    for r in range(nr):
        for c in range(nc):
            where.setdefault(rows[r][c], []).append((r, c))
    want = {str(k): 2 ** k for k in range(bits)}
    want["R"] = ref_units
    cr, cc = (nr - 1) / 2, (nc - 1) / 2
    singles = []
    for kind, n in want.items():
        pos = where.get(kind, [])
        if len(pos) != n:
            problems.append(f"{_name(kind)}: {len(pos)} units drawn, {n} expected")
            continue
        sr, sc = sum(r for r, _ in pos), sum(c for _, c in pos)
        if n == 1:
            (r, c), = pos
            singles.append((kind, r, c))
            if abs(2 * r - (nr - 1)) > 1 or abs(2 * c - (nc - 1)) > 1:
                problems.append(f"{_name(kind)} (1 unit) at row {r} col {c}, not next to the array centre "
                                f"(row {cr:g}, col {cc:g})")
        elif 2 * sr != n * (nr - 1) or 2 * sc != n * (nc - 1):
            problems.append(f"{_name(kind)} ({n} units): centroid (row {sr / n:g}, col {sc / n:g}), array centre "
                            f"(row {cr:g}, col {cc:g})")
    if len(singles) > 1:
        n = len(singles)
        sr, sc = sum(r for _, r, _ in singles), sum(c for _, _, c in singles)
        if 2 * sr != n * (nr - 1) or 2 * sc != n * (nc - 1):
            names = " and ".join(_name(k) for k, _, _ in singles)
            problems.append(f"{names} (one unit each) not point-symmetric about the array centre: centroid "
                            f"(row {sr / n:g}, col {sc / n:g}), centre (row {cr:g}, col {cc:g})")
    return problems


def cell_size_um(gds) -> tuple[float, float]:
    _, fixed = read_mag(Path(gds).with_suffix(".mag"))
    return fixed.w / NM5, fixed.h / NM5
