"""Post-layout tables for the Verilog-A model: every frequency, amplitude and supply current the model's tables
hold is a .tran of the extracted tile (tt, bit mixing); no line is carried over from the pre-layout sweep.

    post_sweep(v, pre_path, out=None) -> Path   a sweep file (sweep.py's format) of the extracted tile

Where each point comes from (stated in the .va header and docs/views.md):
  * coarse line (every coarse code, medium 0, tail 31): the post-layout .tran of `digitunebank check
    --post-layout` (build/<v>/check_post/measured.json) - the same runs, not simulated twice;
  * medium line, tail lines and the off-line check codes: .tran of the extracted tile run here
    (sweep.run_sweep on the extracted netlist, the check's measurement window), kept in
    build/<v>/views/sweep_post_tran.json and reused while the layout and the variant are unchanged;
  * the output common mode only is carried over from the pre-layout sweep (the check's deck does not measure
    it; the model's frequency, amplitude and current do not depend on it).
"""
from __future__ import annotations

import copy
import hashlib
import json
from pathlib import Path

from ..variant import build_dir
from .sweep import ABSENT_HELD, load_sweep, run_sweep


def post_coarse_line(v: dict) -> dict | None:
    """{coarse: {f, amp, idd}} from the full post-layout check, or None when it has not run (all codes needed)."""
    from .run import post_check_rows
    rows = post_check_rows(v)
    nc = v["tuning_dac"]["coarse_units"]
    if not all((c, 0, 31) in rows for c in range(nc + 1)):
        return None
    return {c: {k: rows[(c, 0, 31)][k] for k in ("f", "amp", "idd")} for c in range(nc + 1)}


def layout_sha(v: dict) -> str:
    """Key of the extracted layout: the tile's .mag files (timestamps dropped) and the variant. Not the netlist
    text: Magic numbers the R-network nodes differently on every run."""
    h = hashlib.sha1(json.dumps(v, sort_keys=True, default=str).encode())
    for f in sorted((build_dir(v) / "tile").glob("*.mag")):
        h.update("".join(ln for ln in f.read_text().splitlines(True) if not ln.startswith("timestamp")).encode())
    return h.hexdigest()[:16]


def cached_post_points(v: dict, keys: list) -> dict | None:
    """{(c, m, t): row} from build/<v>/views/sweep_post_tran.json if it holds every key, ran without error, of
    this layout and variant with the check's measurement window; None otherwise."""
    from ..postlayout import F_GUESS
    out = build_dir(v) / "views" / "sweep_post_tran.json"
    if not out.exists():
        return None
    d = load_sweep(out)
    rows = {(r["coarse"], r["medium"], r["tail"]): r for r in d["points"]}
    if (d.get("netlist_sha") != layout_sha(v) or d.get("f_guess") != F_GUESS
            or not all(k in rows and not rows[k].get("error") for k in keys)):
        return None
    return {k: rows[k] for k in keys}


def run_post_points(v: dict, pts: list, log=print) -> dict:
    """.tran of the extracted tile (tt, bit mixing) at sweep points [(kind, c, m, t)]: {(c, m, t): row}.
    Reused from build/<v>/views/sweep_post_tran.json when the layout and variant are unchanged."""
    from .. import netlist
    from ..netlists import write_dco
    from ..postlayout import F_GUESS, extracted
    out = build_dir(v) / "views" / "sweep_post_tran.json"
    keys = [(c, m, t) for _, c, m, t in pts]
    got = cached_post_points(v, keys)
    if got is not None:
        log(f"[views] {len(keys)} extracted-tile .tran reused from {out.name} (same layout and variant)")
        return got
    netlist.post_layout(extracted(v, log))
    try:
        net = write_dco(v, out.parent / "post_tran", False, True)
    finally:
        netlist.post_layout(None)
    log(f"[views] {len(keys)} .tran of the extracted tile (medium line, tail lines, off-line codes)")
    run_sweep(v, out, netlist=net, points=pts, sha=layout_sha(v), f_guess=F_GUESS, log=log,
              label="extracted tile .tran (benches/freq.freq_deck, bit mixing on, tt)")
    rows = {(r["coarse"], r["medium"], r["tail"]): r for r in load_sweep(out)["points"]}
    return {k: rows[k] for k in keys}


def post_sweep(v: dict, pre_path: Path, out: Path | None = None, log=print) -> Path | None:
    """Write the post-layout sweep file (None when the full post-layout check has not run: views then fails, it
    never takes the pre-layout tables in its place)."""
    line = post_coarse_line(v)
    if line is None:
        log(f"[views] no full post-layout check ({build_dir(v) / 'check_post' / 'measured.json'} lacks a coarse "
            "code at tt): no post-layout sweep written")
        return None
    pre = load_sweep(pre_path)
    pts = pre["points"]
    rest = [(r["kind"], r["coarse"], r["medium"], r["tail"]) for r in pts if r["kind"] != "coarse"]
    got = run_post_points(v, rest, log)
    new = []
    for r in pts:
        r = copy.deepcopy(r)          # keeps the pre-layout common mode (vcm), the one carried-over quantity
        r.pop("error", None)          # a pre-layout run's failure is not this point's: its run is below
        key = (r["coarse"], r["medium"], r["tail"])
        if r["kind"] == "coarse":
            r.update(line[r["coarse"]], amp_end=None, origin="post-layout check .tran (extracted tile)",
                     **{ABSENT_HELD: "the post-layout check's deck (benches/freq.freq_deck) does not measure the "
                                     "amplitude of the last 2 ns"})
        else:
            g = got[key]
            r.update({k: g.get(k) for k in ("f", "amp", "idd", "amp_end", "seconds")},
                     origin="views .tran (extracted tile)")
            if g.get("error"):        # a failed extracted-tile run stays failed (views fails it), not a quiet point
                r["error"] = g["error"]
        new.append(r)
    out = Path(out) if out else Path(pre_path).with_name("sweep_post.json")
    doc = dict(pre, source="post-layout: .tran of the extracted tile (coarse line from check --post-layout, "
               "medium and tail lines and check codes from views); common mode from the pre-layout sweep",
               points=new, pre_sweep=str(Path(pre_path).name))
    out.write_text(json.dumps(doc, indent=1, default=float))
    return out
