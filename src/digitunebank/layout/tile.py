"""Layout of the whole DCO tile `dtb_dco`: own spiral, cross-coupled pair, fixed tank MIM, tuning DAC (bit
mixing on), tail DAC, supply decoupling MIM, rails and pins. LVS reference: the DCO netlist the benches
simulate with the substitutions of layout/reference.py (the spiral in its LVS flavour, the pre-layout wiring
allowance removed, the decaps added, the pair as its own subcircuit).

Floorplan (x to the right, y up; not to scale):

        vdd (met4) --------------------------------------- ct (met3 from the spiral's top)
        |                 +-------------------------+
        |  vdd spine      |   dtb_spiral (met5+met4) |
        |  (met4, left)   +-----------a---b----------+
        |                             |   |  leads (met5) down to the tank buses
    ====== vdd rail (met3) ==========================================================
        |  [decap MIM]  [pair] outn bus (met4) / outp bus (met5) [cfix MIM]   p n (met4)
        |  tail (met3) -----'                                                  |  |
        [tail DAC] b cols [.....]                                 cols [tuning DAC] cols
    ====== vss rail (met3) ==========================================================
        itail0..4, cb*/mb* pins at the bottom edge (met2)

* Tank: the spiral's lead a (met5) runs down to the outp bus (met5); lead b to the outn bus (met4, via4),
  crossing nothing on its own layer. The pair's outp / outn met3 collectors rise to their bus (via3 (+via4)),
  the fixed MIM's top plate (met4) to the outp bus (via4), its bottom plate strap (met4) to the outn bus.
  The tuning DAC's p / n met4 buses leave its bottom-left corner to the left and rise on met4 to the buses.
* Tail: the pair's tail collector and the tail DAC's `out` bus meet on a met3 run above the tail DAC.
* Supplies: vss rail (met3) along the bottom edge: tail DAC and tuning DAC vss straps, the pair's ring strap,
  the decap's bottom plate. vdd rail (met3) between the blocks and the spiral: tuning DAC vdd strap,
  tail DAC vdd spine and `dump`, the decap's top plate; a met4 spine at the left edge joins it to the
  spiral's centre tap (met3 out of the coil's top, met4 along the top edge).
* Decoupling: cap_mim_m3_1 units (DECAP_W x DECAP_L µm, ~1.25 pF each at ~2 fF/µm²) vdd-vss: one left of the
  pair, an array (DECAP_UNITS in all) above the tail DAC. MIM, not MOS caps: no gate leakage, no extra
  tap rules, and the space under them stays free.
* Guard rings: every device carries its own kit guard ring (`guard 1`), as in the block layouts; no
  extra tile-level ring is drawn.
* Pins: vdd, vss at the left ends of their rails (x = 0); cb*, mb*, itail* at the bottom edge (met2);
  outp, outn at the left edge on met5 runs (2 µm wide, ~110 µm long: some fF on each tank node, not in the
  pre-layout allowance until extracted).
* Density fill: layout/fill.py writes dtb_dco_fill.gds and dtb_dco_filled.gds beside dtb_dco.mag, which
  stays unfilled (PEX reads it). Left for later: LEF, a tile guard ring, PEX.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, components, gencell_device, read_mag

CELL = "dtb_dco"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DECAP_W = DECAP_L = 25.0
DECAP_UNITS = 5        # one left of the pair + a 2 x 2 array above the tail DAC (checked by layout_tile)
V4_IN = 90
CLEAR = 4000           # 20 µm between the coil and anything else on met4/met5
EDGE_W = 400          # outp / outn runs to the tile edge (met5, 2 µm)
RW = 600               # DAC p / n risers (met4, 3 µm)


def _labels(mag: Path) -> dict:
    out = {}
    for ln in Path(mag).read_text().splitlines():
        mm = re.match(r"rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)", ln)
        if mm:
            out[mm.group(6)] = (mm.group(1), Rect(*map(int, mm.group(2, 3, 4, 5))))
    return out


def _span(layers: dict, layer: str, at: Rect) -> Rect:
    """Bounding box of the connected shape on `layer` that overlaps `at`."""
    rects = layers.get(layer, [])
    grp = [r for r in rects if r.touches(at)]
    changed = True
    while changed:
        changed = False
        for r in rects:
            if r not in grp and any(r.touches(q) for q in grp):
                grp.append(r)
                changed = True
    return components(grp)[0] if grp else at


class _T(Tcl):
    def via4(self, r: Rect):
        """met4 + met5 over r, via4 area inset."""
        self.paint("metal4", r)
        self.paint("metal5", r)
        self.paint("via4", Rect(r.x0 + V4_IN, r.y0 + V4_IN, r.x1 - V4_IN, r.y1 - V4_IN))

    def via3(self, r: Rect):
        self.paint("metal3", r)
        self.paint("metal4", r)
        self.paint("via3", Rect(r.x0 + 30, r.y0 + 30, r.x1 - 30, r.y1 - 30))

    def stack12(self, cx, cy):
        self.via("metal1", "metal2", cx, cy)

    def stack23(self, cx, cy):
        self.via("metal2", "metal3", cx, cy)


def _mim_parts(layers: dict, fixed: Rect) -> tuple[Rect, Rect, Rect]:
    """(top plate met4, bottom-plate met4 strap, bottom plate met3) of a kit MIM cell, cell coordinates."""
    m4 = components(layers["metal4"])
    strap = [c for c in m4 if any(c.touches(v) for v in layers["via3"])][0]
    top = max((c for c in m4 if c != strap), key=lambda c: c.w * c.h)
    bot = components(layers["metal3"])[0]
    return top, strap, bot


def layout_tile(v: dict, out_dir) -> Path:
    from ..cells.core import params_from_variant as core_params
    from .pair import CELL as PAIR, layout_pair
    from .spiral import CELL as SPIRAL, layout_spiral
    from .tail_dac import CELL as TAIL, layout_tail_dac
    from .tuning_dac import layout_tuning_dac
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    cp = core_params(v)
    if cp.cfix_n not in (0, 1):
        raise NotImplementedError("the tile places one fixed tank MIM or none (cfix_n = 0 or 1)")
    # c_fixed = 0: no fixed MIM; its slot keeps the floorplan of a minimum (2 x 2 um) MIM, which is not placed
    layout_spiral(v, out)
    layout_pair(v, out)
    layout_tail_dac(v, out)
    tgds = layout_tuning_dac(v, out, mixing=True)
    DAC = tgds.stem
    for old in out.glob(f"{CELL}*.mag"):
        old.unlink()
    # kit MIMs (fixed tank, decap): generated first, read back
    t0 = Tcl()
    gencell_device(t0, MIM, f"{CELL}_cfix", dict(w=cp.cfix_w, l=cp.cfix_l))
    gencell_device(t0, MIM, f"{CELL}_decap", dict(w=DECAP_W, l=DECAP_L))
    t0("quit -noprompt")
    run_magic(t0.text(), out, "tile_devices")

    def cell(name):
        layers, fixed = read_mag(out / f"{name}.mag")
        return layers, fixed, _labels(out / f"{name}.mag")

    sp_l, sp_f, sp_lab = cell(SPIRAL)
    pr_l, pr_f, pr_lab = cell(PAIR)
    td_l, td_f, td_lab = cell(TAIL)
    dc_l, dc_f, dc_lab = cell(DAC)
    cf_l, cf_f, _ = cell(f"{CELL}_cfix")
    de_l, de_f, _ = cell(f"{CELL}_decap")
    cf_top, cf_strap, _ = _mim_parts(cf_l, cf_f)
    de_top, de_strap, _ = _mim_parts(de_l, de_f)

    t = _T()
    t(f"load {CELL} -silent")
    lab = lambda name, layer, r, i: t.label(name, layer, r, i)   # noqa: E731

    # ---------------------------------------------------------------- placement
    VSS_Y = (200, 800)
    TD = (1000, 1000)
    td_top = TD[1] + td_f.h
    col_td = lambda k: TD[0] + td_f.w + 300 + 200 * k                          # noqa: E731
    # tank column: spiral leads at the pair's right, cfix right of the spiral leads, DAC p/n risers right of cfix
    SPX = 5000
    a_l = sp_lab["a"][1].moved(SPX, 0)
    b_l = sp_lab["b"][1].moved(SPX, 0)
    PAIR_X = a_l.x0 - 1400 - pr_lab["outp"][1].x1                             # outp collector 7 µm left of lead a
    PAIR_Y = td_top + 1200
    tailc = pr_lab["tail"][1].moved(PAIR_X, PAIR_Y)
    outnc = pr_lab["outn"][1].moved(PAIR_X, PAIR_Y)
    outpc = pr_lab["outp"][1].moved(PAIR_X, PAIR_Y)
    pr_top = PAIR_Y + pr_f.h
    CF_X = b_l.x1 + 1000 - cf_f.x0                                            # cfix origin (cell centred)
    CF_Y = PAIR_Y - cf_f.y0
    cf_t, cf_s = cf_top.moved(CF_X, CF_Y), cf_strap.moved(CF_X, CF_Y)
    cf_box = cf_f.moved(CF_X, CF_Y)
    OUTP_Y = (max(pr_top, cf_box.y1) + 800, max(pr_top, cf_box.y1) + 800 + 1200)   # met5 bus
    OUTN_Y = (OUTP_Y[1] + 600, OUTP_Y[1] + 1800)                                     # met4 bus
    XP = max(cf_box.x1, cf_s.x0 + 300) + 800          # DAC p riser (met4, 2 µm)
    XN = XP + 1200                # DAC n riser
    n_dac_pins = len([k for k in dc_lab if re.fullmatch(r"(cb|mb)\d+", k)])
    dl = [k for k, (_, r) in dc_lab.items() if re.fullmatch(r"(cb|mb)\d+", k) and r.x0 == 0]
    dr = [k for k in dc_lab if re.fullmatch(r"(cb|mb)\d+", k) and k not in dl]
    DX = XN + RW + 700 + 300 + 200 * len(dl)
    DY = TD[1]
    dac_top = DY + dc_f.h
    VDD_Y = (dac_top + 300, dac_top + 1100)
    decap_x = col_td(5) + 600 - de_f.x0
    decap_y = PAIR_Y - de_f.y0
    de_t, de_s = de_top.moved(decap_x, decap_y), de_strap.moved(decap_x, decap_y)
    de_box = de_f.moved(decap_x, decap_y)
    if max(de_box.x1, de_s.x0 + 300) + 600 > PAIR_X or de_box.y1 > VDD_Y[0] - 400:
        raise ValueError("decap does not fit left of the pair")
    TAIL_Y = (td_top + 500, td_top + 900)
    xv_td = TD[0] + _span(td_l, "metal1", td_lab["vdd"][1]).cx
    u_w = max(de_f.x1, de_strap.x0 + 300) - de_f.x0 + 600          # unit pitch (x), 3 µm gaps
    u_h = de_f.h + 600
    nx = (xv_td - 150 - 600 - 1400) // u_w
    ny = (VDD_Y[0] - 600 - (TAIL_Y[1] + 600)) // u_h
    decap_array = [(1400 + i * u_w - de_f.x0, TAIL_Y[1] + 600 + j * u_h - de_f.y0)
                   for i in range(max(nx, 0)) for j in range(max(ny, 0))]
    # the coil's outer edge is LEAD_LEN above the spiral cell's bottom: keep CLEAR from the vdd rail
    from .spiral import LEAD_LEN
    SPY = VDD_Y[1] + CLEAR - LEAD_LEN
    W = DX + dc_f.w + 300 + 200 * len(dr) + 400
    W = max(W, SPX + sp_f.w + 1000)
    ct = sp_lab["ct"][1].moved(SPX, SPY)
    TOP_Y = (ct.y1 + 400, ct.y1 + 1200)
    H = TOP_Y[1] + 200

    t.place(SPIRAL, "xl", SPX, SPY)
    t.place(PAIR, "xpair", PAIR_X, PAIR_Y)
    t.place(TAIL, "xtail", *TD)
    t.place(DAC, "xtdac", DX, DY)
    if cp.cfix_n:
        t.place(f"{CELL}_cfix", "cfix0", CF_X, CF_Y)
    t.place(f"{CELL}_decap", "cdec0", decap_x, decap_y)
    if 1 + len(decap_array) != DECAP_UNITS:
        raise ValueError(f"{1 + len(decap_array)} decap units fit, the LVS reference has DECAP_UNITS = {DECAP_UNITS}")

    # ---------------------------------------------------------------- tank
    t.paint("metal5", Rect(outpc.x0 - 400, OUTP_Y[0], XP + RW + 100, OUTP_Y[1]))       # outp bus (met5)
    t.paint("metal4", Rect(outnc.x0 - 200, OUTN_Y[0], XN + RW + 100, OUTN_Y[1]))       # outn bus (met4)
    ys = SPY + sp_lab["a"][1].y0
    t.paint("metal5", Rect(a_l.x0, OUTP_Y[0], a_l.x1, ys + 400))                       # lead a -> outp
    t.paint("metal5", Rect(b_l.x0, OUTN_Y[0], b_l.x1, ys + 400))                       # lead b -> outn
    t.via4(Rect(b_l.x0, OUTN_Y[0], b_l.x1, OUTN_Y[1]))
    # pair collectors
    cx = outpc.cx
    t.paint("metal3", Rect(outpc.x0, outpc.y0, outpc.x1, OUTP_Y[1]))
    t.via("metal3", "metal4", cx, (OUTP_Y[0] + OUTP_Y[1]) // 2)
    t.via4(Rect(cx - 300, OUTP_Y[0] + 200, cx + 300, OUTP_Y[1] - 200))
    t.paint("metal3", Rect(outnc.x0, outnc.y0, outnc.x1, OUTN_Y[1]))
    t.via("metal3", "metal4", outnc.cx, (OUTN_Y[0] + OUTN_Y[1]) // 2)
    if cp.cfix_n:   # cfix: top plate -> outp (met4 up, via4), strap -> outn (met4 up)
        t.paint("metal4", Rect(cf_t.x0 + 100, cf_t.y1 - 200, cf_t.x1 - 100, OUTP_Y[1]))
        t.via4(Rect(cf_t.x0 + 100, OUTP_Y[0], cf_t.x1 - 100, OUTP_Y[1]))
        t.paint("metal4", Rect(cf_s.x0, cf_s.y0, cf_s.x0 + 300, OUTN_Y[1]))
    # DAC p / n: met4 out of the bottom-left corner, risers XP / XN
    p_l, n_l = dc_lab["p"][1].moved(DX, DY), dc_lab["n"][1].moved(DX, DY)
    t.paint("metal4", Rect(XP, p_l.y0, p_l.x1, p_l.y1))
    t.paint("metal4", Rect(XP, p_l.y0, XP + RW, OUTP_Y[1]))
    t.via4(Rect(XP, OUTP_Y[0], XP + RW, OUTP_Y[1]))
    t.paint("metal4", Rect(XN, n_l.y0, n_l.x1, n_l.y1))
    t.paint("metal4", Rect(XN, n_l.y0, XN + RW, OUTN_Y[1]))
    # outp / outn to the left edge on met5 (2 µm wide; outn leaves its met4 bus through a via4 at its end)
    t.paint("metal5", Rect(0, OUTP_Y[0], outpc.x0, OUTP_Y[0] + EDGE_W))
    t.paint("metal4", Rect(outnc.x0 - 1200, OUTN_Y[0], outnc.x0, OUTN_Y[1]))
    t.via4(Rect(outnc.x0 - 1200, OUTN_Y[0], outnc.x0 - 400, OUTN_Y[1]))
    t.paint("metal5", Rect(0, OUTN_Y[1] - EDGE_W, outnc.x0 - 400, OUTN_Y[1]))
    lab("outp", "metal5", Rect(0, OUTP_Y[0], 400, OUTP_Y[0] + EDGE_W), 1)
    lab("outn", "metal5", Rect(0, OUTN_Y[1] - EDGE_W, 400, OUTN_Y[1]), 2)

    # ---------------------------------------------------------------- tail
    outt = td_lab["out"][1].moved(*TD)
    dump = td_lab["dump"][1].moved(*TD)
    t.paint("metal3", Rect(outt.x0, outt.y0, outt.x1, TAIL_Y[1]))
    t.paint("metal3", Rect(outt.x0, TAIL_Y[0], tailc.x1, TAIL_Y[1]))
    t.paint("metal3", Rect(tailc.x0, TAIL_Y[0], tailc.x1, tailc.y1))

    # ---------------------------------------------------------------- vdd
    t.paint("metal3", Rect(0, VDD_Y[0], W, VDD_Y[1]))
    lab("vdd", "metal3", Rect(0, VDD_Y[0], 400, VDD_Y[1]), 3)
    # tail DAC vdd spine (met1): via1+via2 at its top, met3 up above the cell, where `dump` joins on met3;
    # then a met4 riser to the rail (over the tail run)
    vsp = _span(td_l, "metal1", td_lab["vdd"][1]).moved(*TD)
    xv, yv1 = vsp.cx, vsp.y1 - 45
    t.stack12(xv, yv1)
    t.stack23(xv, yv1)
    t.paint("metal3", Rect(xv - 45, yv1, xv + 45, td_top + 400))
    t.paint("metal3", Rect(dump.x0, dump.y0, dump.x1, td_top + 400))
    t.paint("metal3", Rect(dump.x0, td_top + 200, xv + 45, td_top + 400))
    t.via3(Rect(xv - 150, td_top + 100, xv + 150, td_top + 400))
    t.paint("metal4", Rect(xv - 150, td_top + 100, xv + 150, VDD_Y[1]))
    t.via3(Rect(xv - 150, VDD_Y[0], xv + 150, VDD_Y[1]))
    # tuning DAC vdd strap (met2) up to the rail
    dvd = _span(dc_l, "metal2", dc_lab["vdd"][1]).moved(DX, DY)
    t.paint("metal2", Rect(dvd.x0, dvd.y1 - 100, dvd.x1, VDD_Y[1]))
    t.stack23(dvd.cx, (VDD_Y[0] + VDD_Y[1]) // 2)
    # decap top plate -> vdd rail
    t.paint("metal4", Rect(de_t.x0 + 100, de_t.y1 - 200, de_t.x1 - 100, VDD_Y[1]))
    t.via3(Rect(de_t.x0 + 100, VDD_Y[0], de_t.x1 - 100, VDD_Y[1]))
    # spine at the left edge (met4) and the top run to the centre tap
    t.paint("metal4", Rect(200, VDD_Y[0], 1000, TOP_Y[1]))
    t.via3(Rect(200, VDD_Y[0], 1000, VDD_Y[1]))
    t.paint("metal4", Rect(200, TOP_Y[0], ct.x1, TOP_Y[1]))
    t.paint("metal3", Rect(ct.x0, ct.y0, ct.x1, TOP_Y[1]))
    t.via3(Rect(ct.x0, TOP_Y[0], ct.x1, TOP_Y[1]))

    # ---------------------------------------------------------------- vss
    t.paint("metal3", Rect(0, VSS_Y[0], W, VSS_Y[1]))
    lab("vss", "metal3", Rect(0, VSS_Y[0], 400, VSS_Y[1]), 4)
    yv = (VSS_Y[0] + VSS_Y[1]) // 2
    tvs = td_lab["vss"][1].moved(*TD)
    t.paint("metal1", Rect(tvs.x0, yv - 39, tvs.x1, tvs.y1))
    t.stack12(tvs.cx, yv)
    t.stack23(tvs.cx, yv)
    dvs = _span(dc_l, "metal2", dc_lab["vss"][1]).moved(DX, DY)
    t.paint("metal2", Rect(dvs.x0, yv - 39, dvs.x1, dvs.y0 + 100))
    t.stack23(dvs.cx, yv)
    pvs = pr_lab["vss"][1].moved(PAIR_X, PAIR_Y)
    t.paint("metal1", Rect(pvs.x0, yv - 39, pvs.x1, pvs.y0 + 100))
    t.stack12(pvs.cx, yv)
    t.stack23(pvs.cx, yv)
    t.paint("metal4", Rect(de_s.x0, VSS_Y[0], de_s.x0 + 300, de_s.y1))
    t.via3(Rect(de_s.x0, VSS_Y[0], de_s.x0 + 300, VSS_Y[1]))
    # decap array above the tail DAC (left of its vdd riser): columns share a vss strap (met4) that runs
    # down over the tail DAC (no met4 in it) to the vss rail; top plates rise to the vdd rail
    for i, (ox, oy) in enumerate(decap_array):
        top, strap = de_top.moved(ox, oy), de_strap.moved(ox, oy)
        t.place(f"{CELL}_decap", f"cdec{i + 1}", ox, oy)
        t.paint("metal4", Rect(top.x0 + 100, top.y1 - 200, top.x1 - 100, VDD_Y[1]))
        t.paint("metal4", Rect(strap.x0, VSS_Y[0], strap.x0 + 300, strap.y1))
    for ox in sorted({ox for ox, _ in decap_array}):
        top, strap = de_top.moved(ox, 0), de_strap.moved(ox, 0)
        t.via3(Rect(top.x0 + 100, VDD_Y[0], top.x1 - 100, VDD_Y[1]))
        t.via3(Rect(strap.x0, VSS_Y[0], strap.x0 + 300, VSS_Y[1]))

    # ---------------------------------------------------------------- bit pins to the bottom edge (met2)
    # port indices in the schematic's order (cells/dco.py): outp outn vdd vss (1-4), cb*, mb*, itail0..4
    n_cb = len([k for k in dc_lab if re.fullmatch(r"cb\d+", k)])

    def idx(name):
        kind, k = re.fullmatch(r"(cb|mb|itail)(\d+)", name).groups()
        return 5 + int(k) + {"cb": 0, "mb": n_cb, "itail": n_dac_pins}[kind]
    for k in range(5):                                     # tail DAC b_k: lowest pin -> nearest column
        r = td_lab[f"b{k}"][1].moved(*TD)
        x = col_td(k)
        t.paint("metal2", Rect(r.x0, r.y0, x + 39, r.y1))
        t.paint("metal2", Rect(x - 39, 0, x + 39, r.y1))
        lab(f"itail{k}", "metal2", Rect(x - 39, 0, x + 39, 200), idx(f"itail{k}"))
    for side, names in (("l", dl), ("r", dr)):
        for j, name in enumerate(sorted(names, key=lambda k: dc_lab[k][1].y0)):
            r = dc_lab[name][1].moved(DX, DY)
            x = DX - 300 - 200 * j if side == "l" else DX + dc_f.w + 300 + 200 * j
            y = r.cy
            t.paint("metal1", Rect(min(x - 39, r.x0), r.y0, max(x + 39, r.x1), r.y1))
            t.stack12(x, y)
            t.paint("metal2", Rect(x - 39, 0, x + 39, y + 39))
            lab(name, "metal2", Rect(x - 39, 0, x + 39, 200), idx(name))
    assert n_dac_pins == len(dl) + len(dr)
    t(f"property FIXED_BBOX {{0 0 {W // 2} {H // 2}}}")
    t(f"save {CELL}")
    t(f"gds write {CELL}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, "layout_tile")
    area = (W / NM5) * (H / NM5)
    print(f"{CELL}: {W / NM5:.2f} x {H / NM5:.2f} um = {area / 1e6:.4f} mm2 (spec tile_area <= 0.5 mm2)")
    return out / f"{CELL}.gds"


def tile_size_um(gds) -> tuple[float, float]:
    """Width and height (µm) of the tile: the FIXED_BBOX line of its .mag beside the GDS. A .mag that is not
    there, without exactly one FIXED_BBOX line, or with one that does not read as a non-empty box of four integers
    raises (FileNotFoundError, ValueError), naming the file."""
    mag = Path(gds).with_suffix(".mag")
    if not mag.is_file():
        raise FileNotFoundError(f"tile layout {mag} is not there")
    lines = [ln for ln in mag.read_text().splitlines() if ln.startswith("string FIXED_BBOX")]
    if len(lines) != 1:
        raise ValueError(f"{mag}: {len(lines)} FIXED_BBOX lines (one expected)")
    try:
        x0, y0, x1, y1 = map(int, lines[0].split()[2:])
    except ValueError:
        raise ValueError(f"{mag}: the FIXED_BBOX line does not read as four integers: {lines[0]!r}") from None
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{mag}: FIXED_BBOX {x0} {y0} {x1} {y1} is an empty box")
    return (x1 - x0) / NM5, (y1 - y0) / NM5
