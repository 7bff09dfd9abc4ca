"""Run Magic in batch with the kit's rc file; everything PDK-located comes from $PDK_ROOT."""
from __future__ import annotations

import os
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
    rc = libs_tech() / "magic" / "sky130A.magicrc"
    proc = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd)   # a queue job
    out = proc.stdout + proc.stderr
    (cwd / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise RuntimeError(f"magic failed ({proc.returncode}), see {cwd / (name + '.log')}:\n{out[-2000:]}")
    return out


def load_cmds(src: Path, cell: str) -> str:
    """Tcl that reads a layout (.gds or .mag) and makes `cell` the edit cell."""
    src = Path(src).resolve()
    if src.suffix == ".gds":
        # read-only GDS cells are fine for DRC and extraction; no .mag lookup confusion
        return f"gds readonly true\ngds rescale false\ngds read {{{src}}}\nload {cell}\nselect top cell\n"
    return f"addpath {{{src.parent}}}\nload {cell}\nselect top cell\n"
