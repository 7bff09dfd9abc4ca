"""Run Magic in batch with the kit's rc file; everything PDK-located comes from $PDK_ROOT."""
from __future__ import annotations

import os
import re
from pathlib import Path

from ..jobs import run_tool


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set (needs $PDK_ROOT/sky130A)")
    return Path(root)


def libs_tech() -> Path:
    pdk = os.environ.get("PDK", "sky130A")
    d = pdk_root() / pdk / "libs.tech"
    if not d.is_dir():
        raise RuntimeError(f"kit '{pdk}': no libs.tech under $PDK_ROOT (this generator targets sky130A)")
    return d


def run_magic(tcl: str, cwd: Path, name: str = "run") -> str:
    """Write `tcl` to cwd/<name>.tcl, run it, return stdout+stderr (also kept in <name>.log).
    The script must end in `quit -noprompt`; a non-zero exit raises."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    script = cwd / f"{name}.tcl"
    script.write_text(tcl)
    (cwd / f"{name}.log").unlink(missing_ok=True)      # an earlier run's log is never read as this one's
    rc = libs_tech() / "magic" / "sky130A.magicrc"
    proc = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd)   # a queue job
    out = proc.stdout + proc.stderr
    (cwd / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        nocell = re.findall(r"^DTB_NO_CELL (.*)$", out, re.M)     # load_cmds: the cell is not in the GDS
        head = f"magic: cell {nocell[-1]}; " if nocell else ""
        raise RuntimeError(f"{head}magic failed ({proc.returncode}), see {cwd / (name + '.log')}:\n{out[-2000:]}")
    return out


def load_cmds(src: Path, cell: str) -> str:
    """Tcl that reads a layout (.gds or .mag) and makes `cell` the edit cell, then prints
    `DTB_LOADED <cell> <bbox>` (check_loaded reads it back).

    Magic's `load` of a cell it cannot find creates an empty one (0 errors, an empty netlist), so the cell must
    be shown present before the load: a GDS must hold it (the script exits 2 otherwise, after `gds read`, naming
    the cell and the file), a .mag layout must have <cell>.mag in its folder (checked here). A missing input
    file raises here, naming it."""
    src = Path(src).resolve()
    if not src.is_file():
        raise RuntimeError(f"magic: layout {src} does not exist (cell {cell})")
    shown = f'puts "DTB_LOADED [cellname list self] [select bbox]"\n'
    if src.suffix == ".gds":
        # read-only GDS cells are fine for DRC and extraction; no .mag lookup confusion
        return (f"gds readonly true\ngds rescale false\ngds read {{{src}}}\n"
                f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{\n"
                f"    puts stderr \"DTB_NO_CELL {cell} is not in {src}\"\n    exit 2\n}}\n"
                f"load {cell}\nselect top cell\n" + shown)
    mag = src.parent / f"{cell}.mag"
    if not mag.is_file():
        raise RuntimeError(f"magic: no {mag.name} in {src.parent} (cell {cell} is not in the layout folder)")
    return f"addpath {{{src.parent}}}\nload {cell}\nselect top cell\n" + shown


def check_loaded(log: str, cell: str, where) -> tuple:
    """The bbox (internal units) Magic printed for `cell` after loading it (load_cmds' `DTB_LOADED` line).
    Raises, naming the log `where`, when the line is missing, names another cell, or the cell is empty: Magic
    gives a cell with no geometry the box 0 0 1 1 (what `load` of an absent cell creates)."""
    m = re.findall(r"^DTB_LOADED (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", log, re.M)
    if not m:
        raise RuntimeError(f"magic: no DTB_LOADED line for cell {cell} in {where}: the cell was not loaded")
    name, *box = m[-1]
    x0, y0, x1, y1 = map(int, box)
    if name != cell:
        raise RuntimeError(f"magic: loaded cell {name}, not {cell} ({where})")
    if (x0, y0, x1, y1) == (0, 0, 1, 1) or x1 <= x0 or y1 <= y0:
        raise RuntimeError(f"magic: cell {cell} is empty (bbox {x0} {y0} {x1} {y1}, {where})")
    return x0, y0, x1, y1
