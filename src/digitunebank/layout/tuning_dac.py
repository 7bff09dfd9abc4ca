"""Layout of the tuning DAC `dtb_tuning_dac` (`_nomix` without bit mixing): the coarse array placed from
`placement.coarse_array` plus the medium bank (schematic: digitunebank.cells.tuning_dac.tuning_dac).

    top    ---------------------------------------------  (vdd rail of the bank)
                 | xmb0 | xmb1 | xmb2 | xmb3 |            medium bank (b down)
    chC  ====  b lines (met1), p/n buses (met4)  =======
           row 3 (v-flipped, b up)     xa_r3c0 .. xa_r3c7
           row 2 (b down)              --- shared vdd ---
    chB  ====  b lines, p/n buses  =====================
           row 1 (v-flipped, b up)
           row 0 (b down)              --- shared vdd ---
    chA  ====  b lines, p/n buses  =====================  bottom

* Columns alternate normal / mirrored (p|p, n|n strips merge at every column boundary); pairs of rows
  share vdd; rows whose bit pins face each other get a channel between them (medium-cell notes).
* Channels: each bit pin drops on met2 to its own met1 track and leaves at the left (left half of the
  array) or right edge; tracks of cells above the channel are in its upper half, of cells below in its
  lower half, so no two met2 drops overlap. The p/n met3 strips cross every channel; a met4 p bus and
  n bus in each channel join them (via3 on the strips).
* vss rails are joined by a met2 strap in the left margin, vdd rails by one in the right margin.
* Layout instance xa_r{r}c{c} sits at array row r, column c (row 0 at the bottom) and drives cb{4k+j} for
  the table entry (k, j, r, c), exactly as the schematic names them; `check_placement` reads this back
  from the extracted netlist (LVS alone cannot: the medium cells are interchangeable). With bit mixing on it
  also holds the array read back (each cell's drawn position and the bit line its b pin is on) to
  `placement.check_mixed`, so a table that lost the mixing fails on the drawn array even if schematic and
  layout follow it alike.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..cells.tuning_dac import dac_name, params_from_variant
from ..placement import PlacementError, check_mixed, coarse_array
from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, read_mag
from .coarse import medium_geometry, place_oriented
from .medium import layout_medium

TRACK = 120        # met1 bit-track pitch in a channel
TRACK_W = 60       # 0.3 µm tracks
CH_MARGIN = 160    # channel edge (a vss rail) to the nearest track
BUS_W = 120        # met4 p/n buses (0.6 µm)
MARGIN = 600       # left / right margins (straps, track ends)
STRAP_IN = 200     # strap centre from the array edge
L1 = 39
RAIL_H = 96


def _channel_tracks(drops: list, centre: int) -> dict:
    """drops: [(name, x, from_above)]; -> {name: (track index within its half, goes_left)}."""
    out = {}
    for above in (True, False):
        grp = [d for d in drops if d[2] == above]
        left = sorted([d for d in grp if d[1] < centre], key=lambda d: -d[1])    # nearest the centre first
        right = sorted([d for d in grp if d[1] >= centre], key=lambda d: d[1])
        for i, d in enumerate(left):
            out[d[0]] = (i, True)
        for i, d in enumerate(right):
            out[d[0]] = (i, False)
    return out


def _half_tracks(drops) -> int:
    n = 0
    for above in (True, False):
        grp = [d for d in drops if d[2] == above]
        n = max(n, len(grp) - len(grp) // 2, len(grp) // 2)
    return n


def layout_tuning_dac(v: dict, out_dir, mixing=None) -> Path:
    """Generate the tuning DAC (cell dtb_tuning_dac or dtb_tuning_dac_nomix) in out_dir; return the GDS.
    mixing: None = the variant's bit_mixing."""
    p = params_from_variant(v, mixing=mixing)
    top = dac_name(p)
    table = coarse_array(p.coarse_units, p.cols, p.bit_mixing)
    rows = len(table) // p.cols
    if rows % 2:
        raise ValueError("the array floorplan pairs rows (shared vdd): needs an even row count")
    if p.medium_cells > p.cols:
        raise ValueError("medium bank wider than the array")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{top}.mag").unlink(missing_ok=True)
    layout_medium(v, out)
    g = medium_geometry(out)
    W, H, pins = g["w"], g["h"], g["pins"]
    bpin = pins["b"][1]
    bx_in = bpin.cx                                     # b x inside an unflipped cell
    sw = pins["p"][1].w                                  # strip width
    C = p.cols
    XW = C * W
    centre = XW // 2

    # ---- cells: (inst, row slot, x0, orient, bit name); row slots: array rows 0..rows-1, bank = rows
    cells = []
    for k, j, r, c in table:
        cells.append((f"xa_r{r}c{c}", r, c, f"cb{4 * k + j}"))
    c0 = (C - p.medium_cells) // 2
    for i in range(p.medium_cells):
        cells.append((f"xmb{i}", rows, c0 + i, f"mb{i}"))
    n_slots = rows + 1

    def flipped(slot):  # odd array rows face up; the bank row faces down
        return slot < rows and slot % 2 == 1

    # channels: below slot 0, and between slot pairs whose pins face each other
    drops_of: dict = {}
    for inst, slot, c, name in cells:
        ch = (slot + 1) // 2                             # slot 0 -> ch 0; 1,2 -> 1; 3,4 -> 2; ...
        x = c * W + (W - bx_in if c % 2 else bx_in)
        drops_of.setdefault(ch, []).append((name, x, flipped(slot)))
    # a channel's drops "from above" are the cells whose pin points down into it
    n_ch = max(drops_of) + 1
    ch_h = {}
    for ch in range(n_ch):
        drops = [(nm, x, not up) for nm, x, up in drops_of.get(ch, [])]
        drops_of[ch] = drops
        nt = _half_tracks(drops)
        ch_h[ch] = max(2 * CH_MARGIN + (2 * nt - 1) * TRACK + TRACK_W + 120, 2 * BUS_W + 3 * 120)
        ch_h[ch] += ch_h[ch] % 2
    # y of every slot and channel
    y = 0
    ch_y, slot_y = {}, {}
    for slot in range(n_slots):
        ch = (slot + 1) // 2
        if slot % 2 == 0:                                # a channel below every even slot
            ch_y[ch] = y
            y += ch_h[ch]
        slot_y[slot] = y
        y += H
    y_top = y

    t = Tcl(offset=(MARGIN, 0))
    t(f"load {top} -silent")
    for inst, slot, c, name in cells:
        o = ("h" if c % 2 else "") if not flipped(slot) else ("180" if c % 2 else "v")
        place_oriented(t, "dtb_medium", inst, c * W, slot_y[slot], W, H, o)

    # ---- channels: bit drops and tracks, strips across, met4 buses
    labels = []
    for ch in range(n_ch):
        y0, h = ch_y[ch], ch_h[ch]
        y1 = y0 + h
        drops = drops_of[ch]
        assign = _channel_tracks(drops, centre)
        for name, x, above in drops:
            i, left = assign[name]
            ty = (y1 - CH_MARGIN - TRACK_W // 2 - i * TRACK) if above else (y0 + CH_MARGIN + TRACK_W // 2 + i * TRACK)
            edge = y1 if above else y0
            into = 60 if above else -60                  # overlap the cell's own b met2
            t.paint("metal2", Rect(x - bpin.w // 2, min(ty, edge + into), x + bpin.w // 2, max(ty, edge + into)))
            t.via("metal1", "metal2", x, ty)
            xe = -MARGIN if left else XW + MARGIN
            tr = Rect(min(xe, x), ty - TRACK_W // 2, max(xe, x), ty + TRACK_W // 2)
            t.paint("metal1", tr)
            labels.append((name, Rect(xe if left else xe - 80, tr.y0, xe + 80 if left else xe, tr.y1)))
        # strips across the channel (met3) where a cell sits above or below
        cols_here = set()
        for inst, slot, c, _ in cells:
            if slot_y[slot] + H == y0 or slot_y[slot] == y1:
                cols_here.add(c)
        bounds = sorted({b for c in cols_here for b in (c, c + 1)})
        for b in bounds:
            xb = b * W
            t.paint("metal3", Rect(max(0, xb - sw), y0, min(XW, xb + sw), y1))
        # met4 buses: p on even boundaries, n on odd ones
        for kind, yb in (("p", y0 + h // 2 - BUS_W // 2 - 60 - BUS_W // 2), ("n", y0 + h // 2 + BUS_W // 2 + 60 - BUS_W // 2)):
            bs = [b for b in bounds if (b % 2 == 0) == (kind == "p")]
            if not bs:
                continue
            xs = [min(max(b * W, sw // 2), XW - sw // 2) for b in bs]
            t.paint("metal4", Rect(min(xs) - 45, yb, max(xs) + 45, yb + BUS_W))
            for xv in xs:
                t.via("metal3", "metal4", xv, yb + BUS_W // 2)
            if ch == 0:
                labels.append((kind, Rect(min(xs) - 45, yb, min(xs) + 45, yb + BUS_W), "metal4"))

    # ---- rails: vss (left strap), vdd (right strap)
    vss_rails, vdd_rails = [], []
    for slot in range(n_slots):
        ys = slot_y[slot]
        bot, topr = Rect(0, ys, 0, ys + RAIL_H), Rect(0, ys + H - RAIL_H, 0, ys + H)
        (vss_rails if not flipped(slot) else vdd_rails).append(bot.y0)
        (vdd_rails if not flipped(slot) else vss_rails).append(topr.y0)
    slot_cols = {}
    for inst, slot, c, _ in cells:
        slot_cols.setdefault(slot, []).append(c)
    xs_vss, xs_vdd = -STRAP_IN, XW + STRAP_IN
    for rails, xs, net in ((vss_rails, xs_vss, "vss"), (vdd_rails, xs_vdd, "vdd")):
        ylist = sorted(set(rails))
        for yr in ylist:
            # the slot(s) owning this rail: extend from their cells to the strap
            own = [s for s in range(n_slots) if slot_y[s] == yr or slot_y[s] + H - RAIL_H == yr]
            cs = [c for s in own for c in slot_cols[s]]
            if net == "vss":
                t.paint("metal1", Rect(xs - L1 - 20, yr, min(cs) * W, yr + RAIL_H))
            else:
                t.paint("metal1", Rect((max(cs) + 1) * W, yr, xs + L1 + 20, yr + RAIL_H))
            t.via("metal1", "metal2", xs, yr + RAIL_H // 2)
        t.paint("metal2", Rect(xs - L1, ylist[0] + RAIL_H // 2 - L1, xs + L1, ylist[-1] + RAIL_H // 2 + L1))
        labels.append((net, Rect(xs - L1, ylist[0] + RAIL_H // 2 - L1, xs + L1, ylist[0] + RAIL_H // 2 + L1), "metal2"))

    order = ["p", "n", "vdd", "vss"] + [f"cb{i}" for i in range(4 * p.coarse_units)] + [f"mb{i}" for i in range(p.medium_cells)]
    lab = {}
    for item in labels:
        lab[item[0]] = (item[1], item[2] if len(item) > 2 else "metal1")
    for idx, name in enumerate(order, 1):
        r, layer = lab[name]
        t.label(name, layer, r, idx)

    wt, ht = XW + 2 * MARGIN, y_top
    t(f"property FIXED_BBOX {{0 0 {wt // 2} {ht // 2}}}")
    t(f"save {top}")
    t(f"gds write {top}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, f"layout_{top}")
    return out / f"{top}.gds"


def check_placement(v: dict, layout_spice: Path, gds: Path, mixing=None) -> list:
    """Problems (empty = none) between the placement table and the drawn array: every xa_r{r}c{c} instance
    sits at row r / column c (from the .mag transforms) and its b pin is on cb{4k+j} (extracted netlist).
    With mixing on, the array read back from the drawing ((unit, sub-cell) of the bit line cb{4k+j} each drawn
    cell's b pin is on, at the row and column of its drawn position) must also pass placement.check_mixed:
    every coarse unit's four cells centred on the array centre."""
    p = params_from_variant(v, mixing=mixing)
    table = coarse_array(p.coarse_units, p.cols, p.bit_mixing)
    mag = Path(gds).with_suffix(".mag").read_text().splitlines()
    _, med = read_mag(Path(gds).parent / "dtb_medium.mag")
    pos = {}
    for i, ln in enumerate(mag):
        if ln.startswith("use dtb_medium"):
            inst = ln.split()[-1]
            tr = next(x for x in mag[i:i + 4] if x.startswith("transform")).split()[1:]
            a, b_, cx, d, e, cy = map(int, tr)
            x0 = cx + min(0, a * med.w)
            pos[inst] = (x0, cy + min(0, e * med.h))
    problems = []
    ys = sorted({y for (x, y), n in ((pos[k], k) for k in pos) if n.startswith("xa_")})
    nets = {}
    for ln in Path(layout_spice).read_text().splitlines():
        m = re.match(r"^X(\S+)\s+(.*)\s+dtb_medium\s*$", ln)
        if m:
            nets[m.group(1)] = m.group(2).split()
    for k, j, r, c in table:
        inst = f"xa_r{r}c{c}"
        if inst not in pos:
            problems.append(f"{inst} missing")
            continue
        x, y = pos[inst]
        if x != c * med.w + MARGIN or ys.index(y) != r:
            problems.append(f"{inst} at {x, y}, expected column {c} row {r}")
        if nets.get(inst, [None] * 3)[2] != f"cb{4 * k + j}":
            problems.append(f"{inst} b pin on {nets.get(inst)}, expected cb{4 * k + j}")
    if p.bit_mixing:
        problems += mixing_problems(drawn_table(pos, nets), len(table) // p.cols, p.cols)
    return problems


def drawn_table(pos: dict, nets: dict) -> list:
    """The array as drawn: [(unit, sub, row, col)] for every array instance (xa_*) of the .mag, its row and
    column from its drawn position (rank of its y and of its x among the array's), its unit and sub-cell from
    the bit line cb{4k+j} its b pin is on in the extracted netlist (None where it is on no cb line)."""
    arr = {n: xy for n, xy in pos.items() if n.startswith("xa_")}
    ys = sorted({y for _, y in arr.values()})
    xs = sorted({x for x, _ in arr.values()})
    out = []
    for inst, (x, y) in sorted(arr.items()):
        b = (nets.get(inst) or [None] * 3)[2]
        m = re.fullmatch(r"cb(\d+)", b or "")
        k, j = (int(m.group(1)) // 4, int(m.group(1)) % 4) if m else (None, None)
        out.append((k, j, ys.index(y), xs.index(x)))
    return out


def mixing_problems(drawn: list, rows: int, cols: int) -> list:
    """[] if the drawn array passes placement.check_mixed, else one problem naming the check's finding."""
    try:
        check_mixed(drawn, rows, cols)
    except PlacementError as exc:
        return [f"drawn array is not bit-mixed: {exc}"]
    return []


def cell_size_um(gds) -> tuple[float, float]:
    _, fixed = read_mag(Path(gds).with_suffix(".mag"))
    return fixed.w / NM5, fixed.h / NM5
