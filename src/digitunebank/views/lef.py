"""LEF of the DCO tile `dtb_dco`, written by Magic from the tile layout (layout/tile.py), and two read-backs:
OpenROAD's LEF reader (`read_lef` on the kit's technology LEF, then the macro) and KLayout on the GDS.

    write_lef(v, out=None)  -> Path     (re)generates the tile, sets pin classes/uses, `lef write -hide 1um`
    read_lef(lef)           -> dict     {"size": (w, h) µm, "class": str, "pins": {name: {dir, use, rects}},
                                         "obs": [(layer, x0, y0, x1, y1)] or None (no OBS section)}
    read_obs(lef)           -> list     the OBS rectangles from the LEF text (None: no OBS section)
    gds_pins(gds, cell)     -> dict     {"size", "origin", "labels", "pins", "layers": {routing layer: bbox},
                                         "coil": bbox of the coil cell's met4/met5 or None}
    compare(lef, gds)       -> list     problems: size, pins, obstructions (below)

Pin directions: cb*, mb*, itail* INPUT (code bits, CMOS levels); outp, outn OUTPUT (tank nodes); vdd INOUT
POWER, vss INOUT GROUND. Obstructions: Magic's `-hide 1um` writes one rectangle per used layer, the layer's
extent less a 1 µm strip along the cell edge and the pins' own depth where pins sit (the block is not meant to
be routed over: the spiral's field, met4/met5).

What compare() holds of the obstructions, with the expectation taken from the GDS (KLayout), never from the
LEF: every routing layer the GDS draws (li1, met1..met5, datatype 20) has LEF obstructions that cover its
extent (the bounding box of its shapes, hierarchy flattened) less the edge strip of that layer (STRIP_UM on
each side, or the depth of the deepest GDS pin of that layer on that side if deeper); met4 and met5 both have
obstructions covering the coil (the extent of the met4 and met5 shapes of the spiral's cell, layout/spiral.py
CELL, its leads included) less the same strips. Within TOL_UM: an area left uncovered counts when it holds a
square wider than the tolerance (a 2 nm gap or shortfall fails, 1 nm passes). A LEF without OBS section, a layer
without obstruction and an uncovered part of an extent or of the coil are each a problem naming the layer and
the area; a GDS read-back without routing layers or without the coil is a problem too (the check cannot run).
Not held: a keep-out beyond the coil's edge (the tile's CLEAR around the coil on met4/met5 is not in the LEF).

Both read-backs fail (raise, naming the file) when they cannot read: a missing LEF, technology LEF or GDS, a tool
exiting non-zero, a cell the file does not hold, a LEF macro without SIZE (OpenROAD reads it as 0 x 0) or with a
pin that has no geometry, an output line of the read-back that does not parse, output cut short (no end line).
The OBS section is read twice: from the LEF text (read_obs: every statement must be `LAYER <name> ;` or
`RECT x0 y0 x1 y1 ;`, anything else, a RECT before any LAYER, an empty or inverted rectangle or an OBS without
its END raises) and from OpenROAD's database; the two must hold the same rectangles (within TOL_UM), else
read_lef raises. compare() lists a missing size, a pin without rectangles and an empty pin list as problems.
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
ROUTING = {67: "li1", **GDS_LAYERS}        # routing layers the obstructions must cover (datatype 20: drawn)
COIL_LAYERS = ("met4", "met5")             # the coil's layers: obstructed over the whole coil
STRIP_UM = 1.0                             # `lef write -hide 1um`: the strip left open along the cell edge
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
  foreach b [$m getObstructions] {{
    set l [$b getTechLayer]
    puts "RB OBS [expr {{$l == "NULL" ? "NULL" : [$l getName]}}] \
[expr {{[$b xMin] / double($dbu)}}] [expr {{[$b yMin] / double($dbu)}}] \
[expr {{[$b xMax] / double($dbu)}}] [expr {{[$b yMax] / double($dbu)}}]"
  }}
}}
puts "RB END"
exit
"""
_NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_RB = {"SIZE": re.compile(rf"RB SIZE {_NUM} {_NUM} (\S+)"),
       "TERM": re.compile(r"RB TERM (\S+) (\S+) (\S+)"),
       "PIN": re.compile(rf"RB PIN (\S+) (\S+) (\S+) (\S+) {_NUM} {_NUM} {_NUM} {_NUM}"),
       "OBS": re.compile(rf"RB OBS (\S+) {_NUM} {_NUM} {_NUM} {_NUM}"),
       "END": re.compile(r"RB END")}


def read_obs(lef: Path, cell: str = CELL) -> list | None:
    """The OBS rectangles [(layer, x0, y0, x1, y1)] of macro `cell` from the LEF text; None when the macro has no
    OBS section. Raises, naming the LEF, on a missing LEF or macro and on anything in an OBS section that is not
    `LAYER <name> ;` or `RECT x0 y0 x1 y1 ;` (a RECT before any LAYER, an empty or inverted rectangle, an OBS
    without its END too): an unread line never passes as no obstruction."""
    lef = Path(lef)
    if not lef.is_file():
        raise RuntimeError(f"LEF read-back: no LEF {lef}")
    text = re.sub(r"#[^\n]*", "", lef.read_text())                       # LEF comments
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if m is None:
        raise RuntimeError(f"LEF read-back: no macro {cell} in {lef}")
    starts = [o.end() for o in re.finditer(r"\bOBS\b", m.group(1))]
    if not starts:
        return None
    out = []
    for at in starts:
        end = re.search(r"\bEND\b", m.group(1)[at:])
        if end is None:
            raise RuntimeError(f"LEF OBS of {cell}: section without END in {lef}")
        *stmts, rest = m.group(1)[at:at + end.start()].split(";")
        if rest.strip():
            raise RuntimeError(f"LEF OBS of {cell}: unparsed statement {' '.join(rest.split())!r} in {lef}")
        layer = None
        for st in stmts:
            f = st.split()
            if len(f) == 2 and f[0] == "LAYER":
                layer = f[1]
            elif len(f) == 5 and f[0] == "RECT" and layer and all(re.fullmatch(_NUM, x) for x in f[1:]):
                x0, y0, x1, y1 = map(float, f[1:])
                if x1 <= x0 or y1 <= y0:
                    raise RuntimeError(f"LEF OBS of {cell}: empty or inverted rectangle {' '.join(f)!r} in {lef}")
                out.append((layer, x0, y0, x1, y1))
            else:
                raise RuntimeError(f"LEF OBS of {cell}: unparsed statement {' '.join(f)!r} in {lef}")
    return out


def _rect_key(r) -> tuple:
    return (r[0], *(round(v * 1000) for v in r[1:]))


def read_lef(lef: Path, cell: str = CELL) -> dict:
    """Read the LEF back with OpenROAD (kit technology LEF first): size, class, pins with layer rectangles,
    obstructions (read from the text by read_obs and held equal to what OpenROAD read). Raises, naming the LEF
    and the read-back log, when it cannot: see the module docstring."""
    lef = Path(lef).resolve()
    if not lef.is_file():
        raise RuntimeError(f"LEF read-back: no LEF {lef}")
    obs_text = read_obs(lef, cell)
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
    terms, obs, ended = [], [], False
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
        elif kind == "OBS":
            obs.append((m.group(1), *map(float, m.group(2, 3, 4, 5))))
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
    txt, orb = sorted(obs_text or [], key=_rect_key), sorted(obs, key=_rect_key)
    diff = [(a, b) for a, b in zip(txt, orb) if a[0] != b[0] or not all(within(x, y) for x, y in zip(a[1:], b[1:]))]
    if len(txt) != len(orb) or diff:
        raise RuntimeError(f"LEF read-back: OpenROAD read {len(orb)} obstruction rectangle(s) of {cell}, the LEF "
                           f"text holds {len(txt)}{'; first difference ' + str(diff[0]) if diff else ''} in {where}")
    res["obs"] = obs_text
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
routing = [int(n) for n in layers.split(",")]
out["layers"], out["coil"] = {}, []
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.datatype != 20 or info.layer not in routing:
        continue
    b = top.bbox_per_layer(li)
    if not b.empty():
        out["layers"][str(info.layer)] = [b.left, b.bottom, b.right, b.top]
    if info.layer in [int(n) for n in coil_layers.split(",")]:
        for inst in top.each_inst():
            if inst.cell.name == coil:
                b = inst.cell_inst.bbox_per_layer(ly, li)
                if not b.empty():
                    out["coil"].append([b.left, b.bottom, b.right, b.top])
print("JSON " + json.dumps(out))
"""


def gds_pins(gds: Path, cell: str = CELL, coil: str | None = None) -> dict:
    """Bounding box and pin labels of a GDS top cell, read by KLayout in batch (klayout -b), with the extent of
    each routing layer drawn (datatype 20, hierarchy flattened) and of the coil: the met4/met5 shapes of the
    instances of cell `coil` (default the spiral's cell; None in the result when the top holds none). Raises,
    naming the GDS, when it is missing, KLayout exits non-zero, its JSON line is missing or does not parse, or
    the cell is empty."""
    if coil is None:
        from ..layout.spiral import CELL as coil
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RuntimeError(f"GDS read-back: no GDS {gds}")
    script = gds.parent / "gds_pins_klayout.py"
    script.write_text(_KL_PY)
    proc = run_tool([shutil.which("klayout") or "klayout", "-b", "-r", str(script), "-rd", f"gds={gds}",
                     "-rd", f"cell={cell}", "-rd", f"coil={coil}",
                     "-rd", "layers=" + ",".join(map(str, ROUTING)),
                     "-rd", "coil_layers=" + ",".join(str(n) for n, name in ROUTING.items() if name in COIL_LAYERS)],
                    gds.parent, {"QT_QPA_PLATFORM": "offscreen"})   # a queue job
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
        layers = {ROUTING[int(n)]: tuple(float(c) * u for c in b) for n, b in d["layers"].items() if len(b) == 4}
        coils = [tuple(float(c) * u for c in b) for b in d["coil"] if len(b) == 4]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise RuntimeError(f"GDS read-back of {gds}: unparsed JSON line from klayout ({exc})") from exc
    if len(boxes) != len(d["pins"]) or len(layers) != len(d["layers"]) or len(coils) != len(d["coil"]) \
            or x1 <= x0 or y1 <= y0:
        raise RuntimeError(f"GDS read-back of {gds}: cell {cell} is empty or a pin, layer or coil box is malformed")
    labels = {}
    for name, layer, _dt, x, y in texts:
        if layer in GDS_LAYERS:
            labels.setdefault(name, []).append((GDS_LAYERS[layer], x * u, y * u))
    pins = [(GDS_LAYERS.get(l, str(l)), a * u, b * u, c * u, e * u) for l, a, b, c, e in boxes]
    coil_box = (min(b[0] for b in coils), min(b[1] for b in coils), max(b[2] for b in coils),
                max(b[3] for b in coils)) if coils else None
    return {"size": ((x1 - x0) * u, (y1 - y0) * u), "origin": (x0 * u, y0 * u), "labels": labels, "pins": pins,
            "layers": layers, "coil": coil_box, "coil_cell": coil}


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
    every GDS pin box a LEF pin rectangle, no two pins sharing metal, the obstructions (obs_problems: every
    routing layer the GDS draws, met4 and met5 over the coil). Geometry within `tol` (inclusive)."""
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
    return probs + obs_problems(lef, gds, tol)


# ------------------------------------------------------------------------------------------------ obstructions
def _minus(a: tuple, b: tuple) -> list:
    """Rectangle a less rectangle b: up to four rectangles."""
    if b[0] >= a[2] or b[2] <= a[0] or b[1] >= a[3] or b[3] <= a[1]:
        return [a]
    out = [(a[0], a[1], b[0], a[3])] if b[0] > a[0] else []
    out += [(b[2], a[1], a[2], a[3])] if b[2] < a[2] else []
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    out += [(x0, a[1], x1, b[1])] if b[1] > a[1] else []
    out += [(x0, b[3], x1, a[3])] if b[3] < a[3] else []
    return out


def uncovered(area: tuple, rects: list, tol: float = TOL_UM) -> tuple | None:
    """Bounding box of the part of `area` (x0, y0, x1, y1) that the rectangles leave uncovered, counting only
    what holds a square wider than `tol` (the area shrunk and each rectangle grown by tol / 2: a gap or shortfall
    up to tol, inclusive, is rounding); None when covered."""
    h = tol / 2
    left = [(area[0] + h, area[1] + h, area[2] - h, area[3] - h)]
    for r in rects:
        g = (r[0] - h, r[1] - h, r[2] + h, r[3] + h)
        left = [p for a in left for p in _minus(a, g)]
    left = [p for p in left if p[2] - p[0] > EPS_UM and p[3] - p[1] > EPS_UM]
    if not left:
        return None
    return (min(p[0] for p in left) - h, min(p[1] for p in left) - h, max(p[2] for p in left) + h,
            max(p[3] for p in left) + h)


def _box(b) -> str:
    return f"({b[0]:.3f}, {b[1]:.3f})-({b[2]:.3f}, {b[3]:.3f})"


def obs_required(gds: dict, tol: float = TOL_UM) -> list:
    """What the obstructions must cover, from the GDS read-back: [(layer, what, area)], what "extent" (the
    layer's drawn extent) or "coil" (met4, met5 over the coil), each less the layer's edge strips: STRIP_UM
    from each cell edge, or the depth of the deepest GDS pin of that layer touching that edge."""
    x0, y0 = gds.get("origin", (0.0, 0.0))
    x1, y1 = x0 + gds["size"][0], y0 + gds["size"][1]
    out = []
    for layer in ROUTING.values():
        strip = [STRIP_UM] * 4                                    # left, bottom, right, top
        for pl, a, b, c, d in gds.get("pins", []):
            if pl == layer:
                for k, (touch, depth) in enumerate(((a - x0, c - x0), (b - y0, d - y0), (x1 - c, x1 - a),
                                                    (y1 - d, y1 - b))):
                    if touch <= tol + EPS_UM:
                        strip[k] = max(strip[k], depth)
        core = (x0 + strip[0], y0 + strip[1], x1 - strip[2], y1 - strip[3])
        for what, box in (("extent", gds["layers"].get(layer)), ("coil", gds["coil"] if layer in COIL_LAYERS
                                                                  else None)):
            if box is None:
                continue
            a = (max(box[0], core[0]), max(box[1], core[1]), min(box[2], core[2]), min(box[3], core[3]))
            if a[2] - a[0] > tol + EPS_UM and a[3] - a[1] > tol + EPS_UM:
                out.append((layer, what, a))
    return out


def obs_problems(lef: dict, gds: dict, tol: float = TOL_UM) -> list:
    """Problems of the LEF obstructions against the GDS (module docstring): each names the layer and the area."""
    if not gds.get("layers"):
        return ["GDS read-back has no routing layer (li1, met1..met5 drawn): the obstructions cannot be checked"]
    if gds.get("coil") is None:
        return [f"GDS read-back has no coil (met4/met5 of cell {gds.get('coil_cell', '(not named)')}): the "
                f"obstructions over it cannot be checked"]
    need = obs_required(gds, tol)
    if lef.get("obs") is None:
        return [f"LEF has no OBS section: no obstruction on {', '.join(dict.fromkeys(n for n, _, _ in need))} "
                f"(drawn in the GDS) nor over the coil {_box(gds['coil'])}"]
    probs = []
    for layer, what, area in need:
        rects = [r[1:] for r in lef["obs"] if r[0] == layer]
        gap = uncovered(area, rects, tol)
        name = f"the coil {_box(gds['coil'])}" if what == "coil" else f"the {layer} the GDS draws {_box(area)}"
        if not rects:
            probs.append(f"{layer}: no LEF obstruction over {name}")
        elif gap is not None:
            probs.append(f"{layer}: LEF obstruction leaves {_box(gap)} of {name} uncovered")
    return probs
