"""Hdl21 module -> SPICE text, the one netlisting path for benches and LVS.

Post-layout: `post_layout(subst)` makes every bench netlist written afterwards carry extracted blocks in place
of their schematic subcircuits (subst: schematic subckt name -> extracted block from pex.py). LVS never
uses it (to_spice is untouched)."""
from __future__ import annotations

import io
import os
import threading
import re
from pathlib import Path

import hdl21 as h

_SUBST: dict = {}
_TOP = "__top__"     # key for the DCO top itself (its name varies with the error-model and mixing options)


def to_spice(module) -> str:
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    return buf.getvalue()


def post_layout(subst: dict | None):
    """Set (dict) or clear (None) the extracted substitutes for the benches' netlists."""
    _SUBST.clear()
    _SUBST.update(subst or {})


def is_post_layout() -> bool:
    return bool(_SUBST)


def _substitute(text: str, top: str | None) -> str:
    from .pex import wrapper
    out = text
    for m in re.finditer(r"^\.SUBCKT (\S+)\n((?:\+.*\n)*)", text, re.M):
        name, ports = m.group(1), m.group(2).replace("+", " ").split()
        key = _TOP if name == top and _TOP in _SUBST else name.removesuffix("_errmodel")
        if key not in _SUBST:
            continue
        block = re.search(rf"^\.SUBCKT {re.escape(name)}\n.*?^\.ENDS\n", out, re.M | re.S)
        out = out[:block.start()] + f"* {name}: extracted layout (digitunebank pex)\n" + \
            wrapper(_SUBST[key], name, ports) + out[block.end():]
    return out


def write_spice(module, path: Path, top: str | None = None) -> Path:
    """Write the module's netlist; after post_layout(), extracted blocks replace their schematics
    (the module itself when `top` names it and a top substitute is set)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = to_spice(module)
    if _SUBST:
        text = _substitute(text, top)
    return write_atomic(path, text)


def write_atomic(path: Path, text: str) -> Path:
    """Benches in other threads / processes may be reading the same file (same cell, same build dir); a plain
    rewrite let ngspice read a half-written netlist ("unknown subckt"). Write aside, then rename."""
    path = Path(path)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
