"""Post-layout tables for the Verilog-A model, without a second 39-point extracted sweep.

    post_sweep(v, pre_path, out=None) -> Path   a sweep file (sweep.py's format) whose tables are post-layout

What is measured on the extracted tile and what is carried over (stated in the .va header and docs/views.md):
  * coarse line (every coarse code, medium 0, tail 31; frequency, amplitude, supply current): the post-layout
    .tran of `digitunebank check --post-layout` (build/<v>/check_post/measured.json, bit mixing, tt). These are
    the model's absolute frequencies.
  * medium line (as a fraction of a coarse step) and tail lines (ratios to tail 31), and the common mode: from the
    pre-layout sweep, re-expressed on the post-layout coarse line. They are relative quantities of the same bank
    and mirror; the extraction moves them far less than it moves the absolute frequency.
  * check codes (off both lines): fresh .tran of the extracted tile. They validate the carried-over parts and are
    never used by the tables.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import numpy as np

from ..variant import build_dir
from .sweep import load_sweep, oscillates


def post_coarse_line(v: dict) -> dict | None:
    """{coarse: {f, amp, idd}} from the full post-layout check, or None when it has not run (all codes needed)."""
    from .run import post_check_rows
    rows = post_check_rows(v)
    nc = v["tuning_dac"]["coarse_units"]
    if not all((c, 0, 31) in rows for c in range(nc + 1)):
        return None
    return {c: {k: rows[(c, 0, 31)][k] for k in ("f", "amp", "idd")} for c in range(nc + 1)}


def run_post_checks(v: dict, codes: list, old: Path | None = None, log=print) -> tuple:
    """.tran of the extracted tile (tt, bit mixing) at `codes`: ({(c, m, t): row}, extraction sha). Rows of an
    earlier post sweep file `old` made from the same layout and variant are reused, not re-simulated."""
    import hashlib
    from .. import netlist
    from ..benches.freq import run_codes
    from ..postlayout import F_GUESS, extracted
    subst = extracted(v, log)
    # key: the layout extracted (Magic's R-network node numbering differs run to run, so not the netlist text;
    # .mag timestamps dropped) and the variant (spiral model, bench settings)
    h = hashlib.sha1(json.dumps(v, sort_keys=True, default=str).encode())
    for f in sorted((build_dir(v) / "tile").glob("*.mag")):
        h.update("".join(ln for ln in f.read_text().splitlines(True) if not ln.startswith("timestamp")).encode())
    sha = h.hexdigest()[:16]
    if old and Path(old).exists():
        d = load_sweep(old)
        if d.get("post_sha") == sha:
            rows = {(r["coarse"], r["medium"], r["tail"]): r for r in d["points"] if r["kind"] == "check"}
            if all(tuple(c) in rows for c in codes):
                log(f"[views] post-layout check codes reused from {Path(old).name} (same layout and variant)")
                return rows, sha
    netlist.post_layout(subst)
    try:
        rows = run_codes(v, "tt_27_1v80", codes, build_dir(v) / "views" / "post_check", None, False, True,
                         log=log, f_guess=F_GUESS)
    finally:
        netlist.post_layout(None)
    return {(r["coarse"], r["medium"], r["tail"]): r for r in rows}, sha


def post_sweep(v: dict, pre_path: Path, out: Path | None = None, log=print) -> Path | None:
    """Write the post-layout sweep file (None when the full post-layout check has not run)."""
    line = post_coarse_line(v)
    if line is None:
        log("[views] no full post-layout check (build/<v>/check_post/measured.json): tables stay pre-layout")
        return None
    pre = load_sweep(pre_path)
    pts = pre["points"]
    by_c = {r["coarse"]: r for r in pts if r["kind"] == "coarse"}
    cx = sorted(by_c)
    y_pre = [1.0 / by_c[c]["f"] ** 2 for c in cx]
    y_post = [1.0 / line[c]["f"] ** 2 for c in cx]
    new = []
    for r in pts:
        r = copy.deepcopy(r)
        c = r["coarse"]
        base_pre = by_c[c]
        if r["kind"] == "coarse":
            r.update(f=line[c]["f"], amp=line[c]["amp"], idd=line[c]["idd"], origin="post-layout check .tran")
        elif r["kind"] == "medium" and oscillates(r):
            # same fraction of a coarse step on the post-layout coarse line
            x = float(np.interp(1.0 / r["f"] ** 2, y_pre, cx))
            r.update(f=float(np.interp(x, cx, y_post)) ** -0.5, origin="pre-layout fraction on post-layout line",
                     derived=True)
        elif r["kind"] == "tail":
            k = line[c]
            if r["f"] is not None:
                r["f"] = r["f"] / base_pre["f"] * k["f"]
            if r["amp"] is not None:
                r["amp"] = r["amp"] / base_pre["amp"] * k["amp"]
            if r["idd"] is not None:
                r["idd"] = r["idd"] / base_pre["idd"] * k["idd"]
            r.update(origin="pre-layout ratio to tail 31 on post-layout line", derived=True)
        if r["kind"] != "check":
            new.append(r)
    checks = [(r["coarse"], r["medium"], r["tail"]) for r in pts if r["kind"] == "check"]
    out = Path(out) if out else Path(pre_path).with_name("sweep_post.json")
    got, sha = run_post_checks(v, checks, out, log)
    for key in checks:
        g = got[key]
        new.append(dict(kind="check", coarse=key[0], medium=key[1], tail=key[2], f=g["f"], amp=g["amp"],
                        idd=g["idd"], vcm=None, amp_end=None, seconds=g.get("seconds"),
                        origin="post-layout .tran (extracted tile)"))
    doc = dict(pre, source="post-layout: coarse line .tran of the extracted tile (check --post-layout), medium "
               "fractions and tail ratios carried over from the pre-layout sweep", points=new,
               pre_sweep=str(Path(pre_path).name), post_sha=sha)
    out.write_text(json.dumps(doc, indent=1, default=float))
    return out
