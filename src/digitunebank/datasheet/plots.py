"""Small PNGs of the datasheet, each drawn only from measured data handed in (never from typed numbers).

Every function takes the already-loaded result structures and an output path, and returns the path (or None
when there is nothing to draw). Figures are ~480 px wide (dpi 80) and saved without a timestamp, so that a
regeneration from the same inputs gives the same bytes.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from ..jobs import run_tool

DPI = 80
_META = {"Software": None}


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6,
                         "svg.hashsalt": "dtb", "path.simplify": True})
    return plt


def _save(fig, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=_META)
    import matplotlib.pyplot as plt
    plt.close(fig)
    return path


def _series(raw: dict, prefix: str) -> dict:
    """{corner: entry} of raw keys '<prefix><corner>_<suffix>' e.g. dnl_<corner>_mix."""
    return {k: x for k, x in sorted(raw.items()) if k.startswith(prefix)}


def freq_vs_code(pre_raw: dict | None, post_raw: dict | None, path: Path):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3))
    n = 0
    for src, raw, ls in (("pre", pre_raw, "-"), ("post", post_raw, "--")):
        if not raw:
            continue
        for k, d in _series(raw, "dnl_").items():
            c, fl = k[4:].rsplit("_", 1)
            ax.plot(d["codes"], np.asarray(d["f"]) / 1e9, ls, marker="o" if fl == "mix" else "x", ms=3, lw=1,
                    alpha=1.0 if fl == "mix" else 0.5, label=f"{src} {c} {'mixing' if fl == 'mix' else 'no mixing'}")
            n += 1
    if not n:
        plt.close(fig)
        return None
    ax.set_xlabel("coarse code (medium 0, tail 31)")
    ax.set_ylabel("f (GHz)")
    ax.grid(alpha=0.3)
    ax.legend(ncol=2)
    ax.set_title("frequency vs coarse code (.tran)")
    return _save(fig, path)


def step_dnl(pre_raw: dict | None, post_raw: dict | None, limit: float | None, path: Path):
    plt = _plt()
    panels = [(s, r) for s, r in (("pre-layout", pre_raw), ("post-layout", post_raw)) if r and _series(r, "dnl_")]
    if not panels:
        return None
    fig, axs = plt.subplots(1, len(panels), figsize=(6, 2.8), sharey=True, squeeze=False)
    for ax, (src, raw) in zip(axs[0], panels):
        for k, d in _series(raw, "dnl_").items():
            c, fl = k[4:].rsplit("_", 1)
            x = np.asarray(d["codes"][:-1])
            ax.plot(x, d["dnl"], "-" if fl == "mix" else ":", marker="o" if fl == "mix" else "x", ms=3, lw=1,
                    label=f"{c} {'mixing' if fl == 'mix' else 'no mixing'}")
        if limit is not None:
            for s in (-1, 1):
                ax.axhline(s * limit, color="r", lw=0.8, ls="--")
        ax.set_title(f"coarse step DNL, {src}")
        ax.set_xlabel("step k (code k -> k+1)")
        ax.grid(alpha=0.3)
        ax.legend()
    axs[0][0].set_ylabel("DNL (LSB)")
    return _save(fig, path)


def tail_dac(pre_raw: dict | None, post_raw: dict | None, path: Path):
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(6, 2.8))
    n = 0
    for src, raw, ls in (("pre", pre_raw, "-"), ("post", post_raw, "--")):
        if not raw:
            continue
        for k, d in _series(raw, "tail_").items():
            c = k[5:]
            axs[0].plot(range(1, len(d["dnl"]) + 1), d["dnl"], ls, lw=1, label=f"{src} {c}")
            axs[1].plot(range(len(d["inl"])), d["inl"], ls, lw=1, label=f"{src} {c}")
            n += 1
    if not n:
        plt.close(fig)
        return None
    axs[0].set_title("tail DAC DNL")
    axs[1].set_title("tail DAC INL (end-point)")
    for ax in axs:
        ax.set_xlabel("tail code")
        ax.set_ylabel("LSB")
        ax.grid(alpha=0.3)
    axs[1].legend()
    return _save(fig, path)


def startup(waves: list, path: Path):
    """waves: [(label, dat_path, measured dict from raw startup_<corner>)]; panel per available waveform."""
    from ..benches.startup import envelope
    have = [(lab, p, m) for lab, p, m in waves if p and Path(p).exists()]
    if not have:
        return None
    plt = _plt()
    fig, axs = plt.subplots(len(have), 1, figsize=(6, 2.2 * len(have)), squeeze=False)
    for ax, (lab, p, m) in zip(axs[:, 0], have):
        d = np.loadtxt(p)
        t, vd = d[:, 0], d[:, 1]
        tp, ap = envelope(t, vd)
        ax.plot(t * 1e9, vd, lw=0.3, color="0.6", label="v(outp)-v(outn)")
        ax.plot(tp * 1e9, ap, lw=1.0, color="C0", label="envelope")
        if m and m.get("t90") is not None:
            ax.axvline(m["t90"] * 1e9, ls="--", color="C3", lw=0.8, label=f"t90 = {m['t90'] * 1e9:.3g} ns")
        if m and m.get("amp_final") is not None:
            ax.axhline(0.9 * m["amp_final"], ls=":", color="C1", lw=0.8, label="90 % of final amplitude")
        ax.set_title(lab)
        ax.set_xlabel("t (ns)")
        ax.set_ylabel("V (differential)")
        ax.legend(loc="lower right")
    return _save(fig, path)


def mc_hist(per_run: dict, path: Path):
    """per_run: {label: (values, limit_abs or None, unit)}."""
    if not per_run:
        return None
    plt = _plt()
    n = len(per_run)
    cols = min(3, n)
    rows = (n + cols - 1) // cols
    fig, axs = plt.subplots(rows, cols, figsize=(6.4, 2.0 * rows), squeeze=False)
    for ax in axs.flat[n:]:
        ax.axis("off")
    for ax, (lab, (vals, lim, unit)) in zip(axs.flat, per_run.items()):
        ax.hist(vals, bins=min(15, max(5, len(vals) // 3)), color="C0")
        if lim is not None:
            ax.axvline(lim, color="r", ls="--", lw=0.8, label=f"limit {lim:g}")
            ax.legend()
        ax.set_title(f"{lab} ({len(vals)} runs)", fontsize=6)
        ax.set_xlabel(f"max |value| per run ({unit})")
        ax.set_ylabel("runs")
    return _save(fig, path)


_KL_RENDER = """import json, pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layout(gds, 0)
if lyp:
    lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
lv.save_image(png, int(w), int(h))
ly = lv.cellview(0).layout()
top = ly.top_cell()
b = top.dbbox()
json.dump({"cell": top.name, "w_um": round(b.width(), 4), "h_um": round(b.height(), 4)}, open(js, "w"))
"""


def render_layout(gds: Path, png: Path, lyp: Path | None = None, width: int = 400) -> dict:
    """KLayout batch render (LayoutView, no display) of the GDS's top cell; returns its bounding box (µm)."""
    png = Path(png).resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    work = png.parent
    script = work / ".render_layout.py"
    js = work / ".render_layout.json"
    script.write_text(_KL_RENDER)
    # aspect from the bounding box is not known before reading; render square-ish then read the box

    def render(h: int):
        proc = run_tool(["klayout", "-b", "-r", str(script), "-rd", f"gds={Path(gds).resolve()}",
                         "-rd", f"lyp={lyp or ''}", "-rd", f"png={png}", "-rd", f"w={width}",
                         "-rd", f"h={h}", "-rd", f"js={js}"], work)   # a queue job
        if proc.returncode != 0 or not js.exists():
            raise RuntimeError(f"KLayout render failed: {proc.stderr[-500:]}")
        return json.loads(js.read_text())

    try:
        box = render(width)
        h = int(round(width * box["h_um"] / box["w_um"]))
        if h != width:   # second pass with the layout's own aspect ratio
            render(h)
        return box
    finally:
        script.unlink(missing_ok=True)
        js.unlink(missing_ok=True)
