"""Layout of the cross-coupled pair `dtb_pair` (nfet_01v8; the pair part of dtb_core).

M1: d=outp g=outn s=tail; M2: d=outn g=outp s=tail; body vss. Each side (the variant's `pair`: finger w,
l, nf fingers) is split into m units of u fingers (kit generator, one guard ring per unit, rings abut),
placed as a 2 x m checkerboard (row 0: A B A B ..., row 1: B A B A ...): both sides have their centroid
at the array centre in x and y, and every unit sees the same neighbours on average.

Per row, three met2 tracks run over the diffusion: tail (sources, even columns), outp (A drains),
outn (B drains). The generator alternates gate contacts top/bottom; both pad rows of a unit are joined
by a met3 riser at the unit centre that drops onto the cross-coupled drain track (A gate -> outn,
B gate -> outp). Tracks end on met3 collectors at the right edge (the pins); vss is the ring mesh.
"""
from __future__ import annotations

from pathlib import Path

from ..signoff.magic import run_magic
from . import NM5, Rect, Tcl, bbox_of, gencell_device, read_mag
from .tail_dac import BUS_PITCH, BUS_W, L1, L2, N, Dev, Lay, _col_via_x, _gate_via_y, at, even_floor

CELL = "dtb_pair"
TRACK_DY = 120     # track pitch over the diffusion (less for short fingers)
PORTS = ("outp", "outn", "tail", "vss")   # dtb_pair's port order (layout/reference.py): the label indices follow it


def split_fingers(nf: int, max_unit: int = 12) -> tuple[int, int]:
    """(units per side m, fingers per unit u) with u * m = nf, u the largest divisor <= max_unit that
    leaves m even (a 2 x m checkerboard is common-centroid in y only for even m), else the largest."""
    divs = [d for d in range(1, max_unit + 1) if nf % d == 0]
    even = [d for d in divs if (nf // d) % 2 == 0]
    u = max(even or divs)
    return nf // u, u


def pair_pattern(m: int) -> list[str]:
    """Rows (top first) of the checkerboard; A = M1 (drain outp), B = M2 (drain outn)."""
    row0 = "".join("AB"[c % 2] for c in range(m))
    row1 = "".join("BA"[c % 2] for c in range(m))
    return [row1, row0]


def _draw(lay: Lay, u: Dev, m: int) -> None:
    pat = pair_pattern(m)[::-1]                            # row 0 = bottom
    PX, PY = u.fixed.w, u.fixed.h
    cols = u.cols
    lo, hi = max(c.y0 for c in cols), min(c.y1 for c in cols)
    ym, dy = (lo + hi) // 2, min(TRACK_DY, (hi - lo) // 2 - L1)
    if dy < 2 * L1 + 28:
        raise ValueError("pair finger too short for three tracks over the diffusion (needs w >= 1.45 µm)")
    XR = m * PX
    nets = {"tail": ym - dy, "outn": ym, "outp": ym + dy}
    xcol = {n: XR + 300 + i * BUS_PITCH for i, n in enumerate(nets)}
    ys: dict = {n: [] for n in nets}
    tops = [q for q in u.pads if q.cy > 0]
    bots = [q for q in u.pads if q.cy < 0]
    for r, row in enumerate(pat):
        yc = r * PY + PY // 2
        for c, kind in enumerate(row):
            x = c * PX + PX // 2
            lay.place(u, f"m{kind.lower()}_r{r}c{c}", x, yc)
            for b in u.bars:                                # bars reach the next row's bars
                lay.paint("metal1", Rect(b.x0 + x, u.fixed.y0 + yc, b.x1 + x, u.fixed.y1 + yc))
            for i in range(0, len(cols), 2):                # sources -> tail
                lay.via("metal1", "metal2", _col_via_x(cols, i) + x, nets["tail"] + yc)
            y_d = nets["outp"] if kind == "A" else nets["outn"]
            for i in range(1, len(cols), 2):                # drains
                lay.via("metal1", "metal2", _col_via_x(cols, i) + x, y_d + yc)
            # gate riser at the unit centre: both pad rows -> the other side's drain track
            gy = []
            for row_pads, top in ((tops, True), (bots, False)):
                if not row_pads:
                    continue
                bar = Rect(row_pads[0].x0, row_pads[0].y0, row_pads[-1].x1, row_pads[-1].y1)
                lay.paint("metal1", at(bar, x, yc))
                q = min(row_pads, key=lambda p: abs(p.cx))
                vy = _gate_via_y(bar, top) + yc
                lay.paint("metal1", Rect(q.cx - L1 + x, min(vy - L1, bar.y0 + yc), q.cx + L1 + x,
                                         max(vy + L1, bar.y1 + yc)))
                lay.via("metal1", "metal2", q.cx + x, vy)
                lay.paint("metal2", Rect(min(q.cx, 0) - L1 + x, vy - L1, max(q.cx, 0) + L1 + x, vy + L1))
                lay.via("metal2", "metal3", x, vy)
                gy.append(vy)
            y_g = (nets["outn"] if kind == "A" else nets["outp"]) + yc
            lay.via("metal2", "metal3", x, y_g)
            lay.paint("metal3", Rect(x - BUS_W // 2, min(gy + [y_g]) - L2, x + BUS_W // 2, max(gy + [y_g]) + L2))
        for n, y in nets.items():
            lay.paint("metal2", Rect(PX // 2 + _col_via_x(cols, 0) - L1, y + yc - L1, xcol[n] + L2, y + yc + L1))
            lay.via("metal2", "metal3", xcol[n], y + yc)
            ys[n].append(y + yc)
    for n, lst in ys.items():
        r = Rect(xcol[n] - BUS_W // 2, min(lst) - L2, xcol[n] + BUS_W // 2, max(lst) + L2)
        lay.paint("metal3", r)
        lay.label(n, "metal3", Rect(r.x0, r.y1 - 2 * L2, r.x1, r.y1), PORTS.index(n) + 1)
    # vss: a met1 strap along the left column's outer bars (the rings are the vss mesh)
    b = u.bars[0]
    lay.label("vss", "metal1", Rect(b.x0 + PX // 2, 0, b.x1 + PX // 2, len(pat) * PY), PORTS.index("vss") + 1)


def layout_pair(v: dict, out_dir) -> Path:
    """Generate dtb_pair (.mag + .gds) in out_dir; return the GDS path."""
    pv = v["pair"]
    m, u_nf = split_fingers(int(pv["nf"]))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob(f"{CELL}*.mag"):                  # Magic would load and add to a stale cell
        old.unlink()
    t = Tcl()
    name = f"{CELL}_unit"
    gencell_device(t, N, name, dict(w=pv["w"], l=pv["l"], nf=u_nf, guard=1, topc=1, botc=1,
                                    viagl=100, viagr=100))
    t("quit -noprompt")
    run_magic(t.text(), out, "pair_devices")
    u = Dev(name, *read_mag(out / f"{name}.mag"))
    probe = Lay(Tcl())
    _draw(probe, u, m)
    bb = bbox_of(probe.ext)
    x0, y0 = even_floor(bb.x0), even_floor(bb.y0)
    t = Tcl(offset=(-x0, -y0))
    t(f"load {CELL} -silent")
    _draw(Lay(t), u, m)
    w, h = bb.x1 - x0 + (bb.x1 - x0) % 2, bb.y1 - y0 + (bb.y1 - y0) % 2
    t(f"property FIXED_BBOX {{0 0 {w // 2} {h // 2}}}")
    t(f"save {CELL}")
    t(f"gds write {CELL}.gds")
    t("quit -noprompt")
    run_magic(t.text(), out, "layout_pair")
    return out / f"{CELL}.gds"


def cell_size_um(gds) -> tuple[float, float]:
    _, fixed = read_mag(Path(gds).with_suffix(".mag"))
    return fixed.w / NM5, fixed.h / NM5
