"""CLI helpers: generate every layout, run both DRC decks, run LVS; one printed line per cell.

    layout_all(v, cell=None)   -> {cell: gds}       (cell: one of CELLS, or None for all)
    drc_all(v, cell=None)      -> {cell: {"magic": ..., "klayout": ...}}
    lvs_all(v, cell=None)      -> {cell: lvs result}

Every cell's LVS reference is the schematic the benches simulate, cut from the DCO netlist with only the
substitutions that layout/reference.py lists and checks. The tile (build/<variant>/tile/): DRC runs on the FILLED
tile (dtb_dco_filled.gds, fill from layout/fill.py) with density and the coil keep-out (signoff/keepout.py: no
fill within 10 µm of the coil's metal); LVS on both the unfilled dtb_dco (what PEX reads) and the filled one.

Output goes to build/<variant>/layout (GDS, .mag) and build/<variant>/signoff/<cell>/ (reports). Every
function (re)generates the layout it checks, so results always belong to the current generator code.
"""
from __future__ import annotations

import time
from pathlib import Path

from ..variant import build_dir

CELLS = ("medium", "coarse", "tail_dac", "pair", "tuning_dac", "tuning_dac_nomix", "spiral", "tile")


def _spec(v: dict, cell: str):
    """(layout function(out_dir) -> gds, top cell name, LVS reference SPICE thunk) for one cell; the reference
    is the schematic the benches simulate (layout/reference.py)."""
    from .reference import reference
    sch = lambda: reference(v, cell)   # noqa: E731
    if cell == "medium":
        from ..cells.medium import cell_name, params_from_variant
        from .medium import layout_medium
        return (lambda out: layout_medium(v, out)), cell_name(params_from_variant(v)), sch
    if cell == "coarse":
        from .coarse import CELL, layout_coarse
        return (lambda out: layout_coarse(v, out)), CELL, sch
    if cell == "tail_dac":
        from .tail_dac import CELL, layout_tail_dac
        return (lambda out: layout_tail_dac(v, out)), CELL, sch
    if cell == "pair":
        from .pair import CELL, layout_pair
        return (lambda out: layout_pair(v, out)), CELL, sch
    if cell == "spiral":
        from .spiral import CELL, layout_spiral
        return (lambda out: layout_spiral(v, out)), CELL, sch
    if cell == "tile":
        from .tile import CELL, layout_tile
        return (lambda out: layout_tile(v, out.parent / "tile")), CELL, sch
    if cell in ("tuning_dac", "tuning_dac_nomix"):
        from ..cells.tuning_dac import dac_name, params_from_variant
        from .tuning_dac import layout_tuning_dac
        mix = cell == "tuning_dac"
        p = params_from_variant(v, mixing=mix)
        return (lambda out: layout_tuning_dac(v, out, mixing=mix)), dac_name(p), sch
    raise KeyError(f"unknown cell '{cell}'; known: {', '.join(CELLS)}")


def _cells(cell):
    return CELLS if cell is None else (cell,)


def _layout_one(v, cell):
    fn, top, sch = _spec(v, cell)
    t0 = time.time()
    gds = fn(build_dir(v) / "layout")
    return gds, top, sch, round(time.time() - t0, 1)


def _size(gds: Path) -> str:
    from . import NM5, read_mag
    _, fixed = read_mag(Path(gds).with_suffix(".mag"))
    return f"{fixed.w / NM5:.2f} x {fixed.h / NM5:.2f} um"


def _rules(by_rule: dict) -> str:
    return ", ".join(f"{k}: {n}" for k, n in sorted(by_rule.items())) or "-"


def layout_all(v: dict, cell=None) -> dict:
    out = {}
    for c in _cells(cell):
        gds, top, _, dt = _layout_one(v, c)
        out[c] = gds
        print(f"{top:24s} layout  {_size(gds):22s} {dt:6.1f} s  {gds}")
    return out


def _tile_gds(v):
    """(unfilled tile GDS, tile size µm, signoff dir) of the generated tile."""
    from .tile import CELL, tile_size_um
    gds, _, _, _ = _layout_one(v, "tile")
    return gds, tile_size_um(gds), build_dir(v) / "signoff" / CELL


def tile_drc(gds, size_um, chk, threads: int = 2) -> dict:
    """Tile DRC sign-off: fill generated, Magic full deck + KLayout feol/beol/offgrid on the FILLED tile,
    density (both kit definitions) before and after fill, and the coil keep-out read from the filled GDS
    (signoff/keepout.py, its own 10 µm, not the generator's COIL_KEEP)."""
    from ..signoff import klayout_drc, magic_drc
    from ..signoff.density import density
    from ..signoff.keepout import coil_keepout
    from .fill import generate_fill
    from .tile import CELL
    f = generate_fill(gds, CELL, *size_um)
    filled = f["filled_gds"]
    return dict(fill=f, magic=magic_drc(filled, CELL, chk / "magic_drc"),
                klayout=klayout_drc(filled, CELL, chk / "klayout_drc", threads=threads),
                density_before=density(gds, CELL, chk / "density_unfilled", *size_um),
                density=density(filled, CELL, chk / "density", *size_um),
                keepout=coil_keepout(filled, CELL, chk / "coil_keepout"))


def _dens(d: dict) -> str:
    return " ".join(f"{k} {100 * x:.1f}" for k, x in d["density"].items())


def drc_all(v: dict, cell=None, threads: int = 2) -> dict:
    from ..signoff import klayout_drc, magic_drc
    from ..signoff.keepout import closest_text
    out = {}
    for c in _cells(cell):
        if c == "tile":
            gds, size, chk = _tile_gds(v)
            r = tile_drc(gds, size, chk, threads)
            m, k, d = r["magic"], r["klayout"], r["density"]
            out[c] = r
            print(f"{'dtb_dco (filled)':24s} DRC  magic {m['errors']} ({_rules(m['by_rule'])}) {m['seconds']} s | "
                  f"klayout {k['errors']} ({_rules(k['by_rule'])}) {k['seconds']} s | fill {r['fill']['seconds']} s")
            print(f"{'':24s} density % unfilled: {_dens(r['density_before'])}  "
                  f"({r['density_before']['errors']} rule errors)")
            print(f"{'':24s} density % filled:   {_dens(d)}  ({d['errors']} rule errors: {_rules(d['by_rule'])}) "
                  f"{d['seconds']} s; filled GDS {r['fill']['filled_gds']}")
            ko = r["keepout"]
            print(f"{'':24s} coil keep-out {ko['keep_um']:g} um: {ko['errors']} fill shapes inside "
                  f"({_rules(ko['by_layer'])}), closest {closest_text(ko)} {ko['seconds']} s")
            for p in ko["problems"]:
                print(f"{'':24s}   {p}")
            continue
        gds, top, _, _ = _layout_one(v, c)
        chk = build_dir(v) / "signoff" / top
        m = magic_drc(gds, top, chk / "magic_drc")
        k = klayout_drc(gds, top, chk / "klayout_drc", threads=threads)
        out[c] = dict(magic=m, klayout=k)
        print(f"{top:24s} DRC  magic {m['errors']} ({_rules(m['by_rule'])}) {m['seconds']} s | "
              f"klayout {k['errors']} ({_rules(k['by_rule'])}) {k['seconds']} s")
    return out


def drc_clean(r: dict) -> bool:
    """Every check of the result clean (a cell: Magic, KLayout; the tile, whose result holds its fill, also
    density and the coil keep-out: one missing is a KeyError, never a pass)."""
    keys = ("magic", "klayout") + (("density", "keepout") if "fill" in r else ())
    return all(r[k]["errors"] == 0 for k in keys)


def tile_lvs(v, gds, chk) -> dict:
    """LVS of the unfilled tile (what PEX extracts) and of the filled one (fill must stay floating), plus
    the tuning DAC placement read back; match only if all hold."""
    from ..signoff import lvs
    from .fill import generate_fill
    from .reference import tile_reference
    from .tile import CELL, tile_size_um
    from .tuning_dac import check_placement
    sch = tile_reference(v)
    r = lvs(gds, CELL, sch, chk / "lvs")
    if r["match"]:
        probs = check_placement(v, chk / "lvs" / f"{CELL}_lay.spice", gds.parent / "dtb_tuning_dac.gds", mixing=True)
        if probs:
            r = dict(r, match=False, reason=_placement_reason(probs))
    filled = generate_fill(gds, CELL, *tile_size_um(gds))["filled_gds"]
    rf = lvs(filled, CELL, sch, chk / "lvs_filled")
    ok = r["match"] and rf["match"]
    reason = r["reason"] if not r["match"] else (f"filled tile: {rf['reason']}" if not rf["match"] else r["reason"])
    return dict(r, match=ok, reason=reason, unfilled=r, filled=rf, seconds=round(r["seconds"] + rf["seconds"], 1))


def _placement_reason(probs: list) -> str:
    return f"tuning DAC placement read back: {probs[0]} (+{len(probs) - 1} more)"


def cell_lvs(v: dict, cell: str, gds, top: str, sch: str, chk) -> dict:
    """LVS of one cell (not the tile) in chk/lvs; for the tuning DACs, which LVS cannot tell apart cell by
    cell, a match also needs tuning_dac.check_placement on the drawn array (the table's positions and bit
    lines, and with mixing on every coarse unit centred: placement.check_mixed)."""
    from ..signoff import lvs
    r = lvs(gds, top, sch, Path(chk) / "lvs")
    if cell in ("tuning_dac", "tuning_dac_nomix") and r["match"]:
        from .tuning_dac import check_placement
        probs = check_placement(v, Path(chk) / "lvs" / f"{top}_lay.spice", gds, mixing=cell != "tuning_dac_nomix")
        if probs:
            r = dict(r, match=False, reason=_placement_reason(probs))
    return r


def lvs_all(v: dict, cell=None) -> dict:
    out = {}
    for c in _cells(cell):
        if c == "tile":
            gds, _, chk = _tile_gds(v)
            r = tile_lvs(v, gds, chk)
            out[c] = r
            print(f"{'dtb_dco':24s} LVS  {'match' if r['match'] else 'MISMATCH'}: {r['reason']}  "
                  f"(unfilled {r['unfilled']['seconds']} s, filled {r['filled']['seconds']} s)")
            continue
        gds, top, sch, _ = _layout_one(v, c)
        r = cell_lvs(v, c, gds, top, sch(), build_dir(v) / "signoff" / top)
        out[c] = r
        verdict = "match" if r["match"] else "MISMATCH"
        print(f"{top:24s} LVS  {verdict}: {r['reason']}  {r['seconds']} s")
    return out
