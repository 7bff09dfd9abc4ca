"""LEF of the DCO tile `dtb_dco`, written by Magic from the tile layout (layout/tile.py), and two read-backs:
OpenROAD's LEF reader (`read_lef` on the kit's technology LEF, then the macro) and KLayout on the GDS.

    write_lef(v, out=None)  -> Path     (re)generates the tile, sets pin classes/uses, `lef write -hide 1um`
    read_lef(lef)           -> dict     {"size": (w, h) µm, "class": str, "pins": {name: {dir, use, rects}}}
    gds_pins(gds, cell)     -> dict     {"size": (w, h) µm, "labels": {name: [(layer, x, y)]}, "pins": {...}}

Pin directions: cb*, mb*, itail* INPUT (code bits, CMOS levels); outp, outn OUTPUT (tank nodes); vdd INOUT
POWER, vss INOUT GROUND. Obstructions: Magic's `-hide 1um` covers every used layer except a 1 µm strip at the
pins (the block is not meant to be routed over: the spiral's field, met4/met5).

Both read-backs fail (raise, naming the file) when they cannot read: a missing LEF, technology LEF or GDS, a tool
exiting non-zero, a cell the file does not hold, a LEF macro without SIZE (OpenROAD reads it as 0 x 0) or with a
pin that has no geometry, an output line of the read-back that does not parse, output cut short (no end line).
compare() lists a missing size, a pin without rectangles and an empty pin list as problems.
"""
from __future__ import annotations

import json
import re
import shutil
import tempfile
from pathlib import Path

from ..jobs import run_tool
from ..signoff.magic import pdk_root, run_magic
from ..variant import build_dir, build_root

CELL = "dtb_dco"
GDS_LAYERS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}   # sky130 drawing layer numbers
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def pin_kind(name: str) -> tuple[str, str]:
    """(LEF direction, use) of a tile pin."""
    if name in ("outp", "outn"):
        return "output", "signal"
    if name == "vdd":
        return "inout", "power"
    if name == "vss":
        return "inout", "ground"
    if re.fullmatch(r"(cb|mb|itail)\d+", name):
        return "input", "signal"
    raise ValueError(f"tile pin '{name}' has no direction rule")


def tile_pins(mag: Path) -> list:
    return [m.group(1) for m in re.finditer(r"^rlabel \S+ .* (\S+)$", Path(mag).read_text(), re.M)]


def write_lef(v: dict, out: Path | None = None, regenerate: bool = True) -> Path:
    """LEF of the tile into `out` (default build/<v>/views/dtb_dco.lef); returns its path."""
    from ..layout.tile import layout_tile
    tile_dir = build_dir(v) / "tile"
    if regenerate or not (tile_dir / f"{CELL}.mag").exists():
        layout_tile(v, tile_dir)
    out = Path(out) if out else build_dir(v) / "views" / f"{CELL}.lef"
    work = out.parent / "lef_run"
    lines = [f"addpath {{{tile_dir.resolve()}}}", f"load {CELL}", "select top cell"]
    for p in tile_pins(tile_dir / f"{CELL}.mag"):
        d, u = pin_kind(p)
        lines += [f"port {p} class {d}", f"port {p} use {u}"]
    lines += ["property LEFclass BLOCK", f"lef write {CELL}.lef -hide 1um", "quit -noprompt"]
    run_magic("\n".join(lines) + "\n", work, "lef")
    out.parent.mkdir(parents=True, exist_ok=True)
    text = (work / f"{CELL}.lef").read_text()
    out.write_text(text)
    return out


_OR_TCL = """read_lef {tech}
read_lef {lef}
set dbu [[ord::get_db] getDbuPerMicron]
foreach lib [[ord::get_db] getLibs] {{
  set m [$lib findMaster {cell}]
  if {{$m == "NULL"}} {{ continue }}
  puts "RB SIZE [expr {{[$m getWidth] / double($dbu)}}] [expr {{[$m getHeight] / double($dbu)}}] [$m getType]"
  foreach t [$m getMTerms] {{
    puts "RB TERM [$t getName] [$t getIoType] [$t getSigType]"
    foreach p [$t getMPins] {{
      foreach b [$p getGeometry] {{
        puts "RB PIN [$t getName] [$t getIoType] [$t getSigType] [[$b getTechLayer] getName] \
[expr {{[$b xMin] / double($dbu)}}] [expr {{[$b yMin] / double($dbu)}}] \
[expr {{[$b xMax] / double($dbu)}}] [expr {{[$b yMax] / double($dbu)}}]"
      }}
    }}
  }}
}}
puts "RB END"
exit
"""
_NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_RB = {"SIZE": re.compile(rf"RB SIZE {_NUM} {_NUM} (\S+)"),
       "TERM": re.compile(r"RB TERM (\S+) (\S+) (\S+)"),
       "PIN": re.compile(rf"RB PIN (\S+) (\S+) (\S+) (\S+) {_NUM} {_NUM} {_NUM} {_NUM}"),
       "END": re.compile(r"RB END")}


def read_lef(lef: Path, cell: str = CELL) -> dict:
    """Read the LEF back with OpenROAD (kit technology LEF first): size, class, pins with layer rectangles.
    Raises, naming the LEF and the read-back log, when it cannot: see the module docstring."""
    lef = Path(lef).resolve()
    if not lef.is_file():
        raise RuntimeError(f"LEF read-back: no LEF {lef}")
    tech = pdk_root() / TECH_LEF
    if not tech.is_file():
        raise RuntimeError(f"LEF read-back: no technology LEF {tech}")
    # work files go beside a built LEF, never beside the committed one (views/ is in git)
    build_root().mkdir(parents=True, exist_ok=True)      # temporary read-backs too stay in the build root
    built = lef.is_relative_to(build_root().resolve())
    work = (lef.parent if built else Path(tempfile.mkdtemp(prefix="dtb_lef_", dir=build_root()))) / "lef_readback"
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "readback.log"
    log_path.unlink(missing_ok=True)
    (work / "readback.tcl").write_text(_OR_TCL.format(tech=tech, lef=lef, cell=cell))
    proc = run_tool(["openroad", "-no_init", "-no_splash", "-exit", "readback.tcl"], work)   # a queue job
    log_path.write_text(proc.stdout + proc.stderr)
    where = f"{lef} (see {log_path})"
    res = {"pins": {}, "size": None, "class": None, "log": proc.stdout + proc.stderr}
    if proc.returncode != 0 or "[ERROR" in res["log"]:
        raise RuntimeError(f"OpenROAD did not read {where}: exit {proc.returncode}")
    terms, ended = [], False
    for ln in proc.stdout.splitlines():
        if not ln.startswith("RB "):
            continue
        kind = ln.split()[1] if len(ln.split()) > 1 else ""
        m = _RB[kind].fullmatch(ln.strip()) if kind in _RB else None
        if m is None or ended or (kind == "SIZE" and res["size"] is not None):
            raise RuntimeError(f"LEF read-back: unparsed line {ln!r} reading {where}")
        if kind == "SIZE":
            res["size"], res["class"] = (float(m.group(1)), float(m.group(2))), m.group(3)
        elif kind == "TERM":
            terms.append(m.group(1))
        elif kind == "PIN":
            pin = res["pins"].setdefault(m.group(1), {"dir": m.group(2), "use": m.group(3), "rects": []})
            pin["rects"].append((m.group(4), *map(float, m.group(5, 6, 7, 8))))
        else:
            ended = True
    if not ended:
        raise RuntimeError(f"LEF read-back: output cut short (no end line) reading {where}")
    if res["size"] is None:
        raise RuntimeError(f"LEF read-back: no macro {cell} in {where}")
    if min(res["size"]) <= 0:
        raise RuntimeError(f"LEF read-back: macro {cell} has no SIZE (read as {res['size']}) in {where}")
    bare = [t for t in terms if t not in res["pins"]]
    if bare or not terms:
        raise RuntimeError(f"LEF read-back: pin(s) {bare or '(none)'} of {cell} without geometry in {where}")
    return res


_KL_PY = """import json, pya
ly = pya.Layout(); ly.read(gds)
top = ly.cell(cell)
b = top.bbox()
out = {"dbu": ly.dbu, "bbox": [b.left, b.bottom, b.right, b.top], "texts": [], "pins": []}
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in top.shapes(li).each():
        if s.is_text():
            out["texts"].append([s.text.string, info.layer, info.datatype, s.text.x, s.text.y])
        elif info.datatype == 16 and s.is_box():
            bb = s.box
            out["pins"].append([info.layer, bb.left, bb.bottom, bb.right, bb.top])
print("JSON " + json.dumps(out))
"""


def gds_pins(gds: Path, cell: str = CELL) -> dict:
    """Bounding box and pin labels of a GDS top cell, read by KLayout in batch (klayout -b). Raises, naming the
    GDS, when it is missing, KLayout exits non-zero, its JSON line is missing or does not parse, or the cell is
    empty."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RuntimeError(f"GDS read-back: no GDS {gds}")
    script = gds.parent / "gds_pins_klayout.py"
    script.write_text(_KL_PY)
    proc = run_tool([shutil.which("klayout") or "klayout", "-b", "-r", str(script), "-rd", f"gds={gds}",
                     "-rd", f"cell={cell}"], gds.parent, {"QT_QPA_PLATFORM": "offscreen"})   # a queue job
    lines = [ln for ln in proc.stdout.splitlines() if ln.startswith("JSON ")]
    if proc.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"klayout did not read cell {cell} of {gds} (exit {proc.returncode}, {len(lines)} "
                           f"JSON lines): {proc.stderr[-1000:]}")
    try:
        d = json.loads(lines[0][5:])
        u = d["dbu"]
        x0, y0, x1, y1 = d["bbox"]
        texts = [(str(n), int(l), int(dt), float(x), float(y)) for n, l, dt, x, y in d["texts"]]
        boxes = [(int(l), *map(float, b)) for l, *b in d["pins"] if len(b) == 4]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise RuntimeError(f"GDS read-back of {gds}: unparsed JSON line from klayout ({exc})") from exc
    if len(boxes) != len(d["pins"]) or x1 <= x0 or y1 <= y0:
        raise RuntimeError(f"GDS read-back of {gds}: cell {cell} is empty or a pin box is malformed")
    labels = {}
    for name, layer, _dt, x, y in texts:
        if layer in GDS_LAYERS:
            labels.setdefault(name, []).append((GDS_LAYERS[layer], x * u, y * u))
    pins = [(GDS_LAYERS.get(l, str(l)), a * u, b * u, c * u, e * u) for l, a, b, c, e in boxes]
    return {"size": ((x1 - x0) * u, (y1 - y0) * u), "origin": (x0 * u, y0 * u), "labels": labels, "pins": pins}


# LEF vs GDS geometry tolerance, inclusive ("within 1.5 nm", tests/cases/gates.yaml). Both read-backs are on a
# 1 nm database unit (OpenROAD: the kit's tech LEF, DATABASE MICRONS 1000; KLayout: the GDS dbu 0.001 µm) and
# Magic draws on a 5 nm grid, so a real difference is a whole number of nm: 1 nm passes, 2 nm fails. The
# tolerance only absorbs float rounding of the µm coordinates; EPS_UM keeps the limit itself inclusive
# under that rounding (1e-9 µm, a millionth of a database unit).
TOL_UM = 0.0015
EPS_UM = 1e-9


def within(a: float, b: float, tol: float = TOL_UM) -> bool:
    """|a - b| <= tol (µm), inclusive."""
    return abs(a - b) <= tol + EPS_UM


def inside(x: float, lo: float, hi: float, tol: float = TOL_UM) -> bool:
    """lo - tol <= x <= hi + tol (µm), inclusive."""
    return lo - tol - EPS_UM <= x <= hi + tol + EPS_UM


def compare(lef: dict, gds: dict, tol: float = TOL_UM) -> list:
    """Problems between a read-back LEF and the GDS: size, pin names, every label inside a pin rect of its layer,
    every GDS pin box a LEF pin rectangle, no two pins sharing metal. Geometry within `tol` (inclusive)."""
    probs = []
    for side, d in (("LEF", lef), ("GDS", gds)):
        size = d.get("size")
        if size is None or len(size) != 2 or min(size) <= 0:
            probs.append(f"{side} has no size ({size})")
    if not lef.get("pins"):
        probs.append("LEF has no pins")
    if not gds.get("labels"):
        probs.append("GDS has no pin labels")
    probs += [f"{n}: LEF pin without geometry" for n, p in lef.get("pins", {}).items() if not p.get("rects")]
    if probs:
        return probs
    if not all(within(a, b, tol) for a, b in zip(lef["size"], gds["size"])):
        probs.append(f"size LEF {lef['size']} vs GDS {gds['size']}")
    if set(lef["pins"]) != set(gds["labels"]):
        probs.append(f"pin names differ: LEF only {sorted(set(lef['pins']) - set(gds['labels']))}, "
                     f"GDS only {sorted(set(gds['labels']) - set(lef['pins']))}")
    for name, labs in gds["labels"].items():
        rects = lef["pins"].get(name, {}).get("rects", [])
        for layer, x, y in labs:
            if not any(r[0] == layer and inside(x, r[1], r[3], tol) and inside(y, r[2], r[4], tol) for r in rects):
                probs.append(f"{name}: GDS label {layer} ({x:.3f}, {y:.3f}) in no LEF pin rectangle")
    named = [(n, r) for n, p in lef["pins"].items() for r in p["rects"]]
    for i, (n1, a) in enumerate(named):      # two pins sharing metal: a short (or a tile built from stale cells)
        for n2, b in named[i + 1:]:
            if n1 != n2 and a[0] == b[0] and a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]:
                probs.append(f"pins {n1} and {n2} overlap on {a[0]}")
    allr = [r for p in lef["pins"].values() for r in p["rects"]]
    for layer, *box in gds["pins"]:
        if not any(r[0] == layer and all(within(a, b, tol) for a, b in zip(r[1:], box)) for r in allr):
            probs.append(f"GDS pin box {layer} {box} is no LEF pin rectangle")
    return probs
