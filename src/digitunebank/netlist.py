"""Hdl21 module -> SPICE text, the one netlisting path for benches and LVS.

Post-layout: `post_layout(subst)` makes every bench netlist written afterwards carry extracted blocks in place
of their schematic subcircuits (subst: schematic subckt name -> extracted block from pex.py), the same blocks at
every corner (views/post.py, bench.py, benches/settle.py: the nominal extraction, run at tt).
`post_layout_corners(tables, pairs)` is the post-layout check's form: one table per interconnect corner
({interconnect corner: subst}) and the pairs {spec corner: interconnect corner} (spec/dco.yaml); a netlist is then
written for one corner (write_spice's `corner`), with that corner's pair's blocks, into a file named after the
interconnect corner (`<name>_<interconnect>.spice`), so decks of corners with different extractions never share a
netlist file. Written without a corner, for a corner without a pair, or for a block the pair's table lacks while
another table has it: an error, never the schematic in its place. LVS never uses any of this (to_spice is
untouched)."""
from __future__ import annotations

import io
import os
import threading
import re
from pathlib import Path

import hdl21 as h

_SUBST: dict = {}
_TABLES: dict = {}   # post_layout_corners: interconnect corner -> substitution table
_PAIRS: dict = {}    # post_layout_corners: spec corner -> interconnect corner
_TOP = "__top__"     # key for the DCO top itself (its name varies with the error-model and mixing options)


def to_spice(module) -> str:
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    return buf.getvalue()


def post_layout(subst: dict | None):
    """Set (dict) or clear (None) the extracted substitutes for the benches' netlists, the same at every corner.
    post_layout(None) also clears post_layout_corners'."""
    _SUBST.clear()
    _SUBST.update(subst or {})
    _TABLES.clear()
    _PAIRS.clear()


def post_layout_corners(tables: dict, pairs: dict):
    """Set the extracted substitutes per interconnect corner: tables {interconnect corner: subst}, pairs
    {spec corner: interconnect corner}. Cleared by post_layout(None)."""
    post_layout(None)
    if not tables:
        raise ValueError("post_layout_corners: no extraction table")
    _TABLES.update(tables)
    _PAIRS.update(pairs)


def is_post_layout() -> bool:
    return bool(_SUBST) or bool(_TABLES)


def _table(corner: str | None) -> tuple:
    """(substitution table, interconnect corner or None) a netlist for `corner` is written with."""
    if not _TABLES:
        return _SUBST, None
    if corner is None:
        raise RuntimeError("post-layout netlist written without a corner: each corner runs the extraction of the "
                           "interconnect corner spec/dco.yaml pairs with it")
    ic = _PAIRS.get(corner)
    if ic is None:
        raise RuntimeError(f"post-layout netlist for corner {corner}: no interconnect corner paired with it")
    if ic not in _TABLES:
        raise RuntimeError(f"post-layout netlist for corner {corner}: no extraction under its interconnect corner "
                           f"{ic} (extracted: {', '.join(sorted(_TABLES))})")
    return _TABLES[ic], ic


def _substitute(text: str, top: str | None, subst: dict, where: str = "") -> str:
    from .pex import wrapper
    known = set(subst).union(*(set(t) for t in _TABLES.values())) if _TABLES else set(subst)
    # the top replaced by its extraction: the schematic blocks inside it are no longer instanced
    top_replaced = top is not None and _TOP in subst and re.search(rf"^\.SUBCKT {re.escape(top)}\n", text, re.M)
    out = text
    for m in re.finditer(r"^\.SUBCKT (\S+)\n((?:\+.*\n)*)", text, re.M):
        name, ports = m.group(1), m.group(2).replace("+", " ").split()
        key = _TOP if name == top and _TOP in known else name.removesuffix("_errmodel")
        if key not in subst:
            if key in known and not top_replaced:   # extracted under another interconnect corner only: never the
                # schematic in its place
                raise RuntimeError(f"post-layout netlist{where}: {name} is extracted, but not under this corner's "
                                   "interconnect corner")
            continue
        block = re.search(rf"^\.SUBCKT {re.escape(name)}\n.*?^\.ENDS\n", out, re.M | re.S)
        out = out[:block.start()] + f"* {name}: extracted layout (digitunebank pex)\n" + \
            wrapper(subst[key], name, ports) + out[block.end():]
    return out


def write_spice(module, path: Path, top: str | None = None, corner: str | None = None) -> Path:
    """Write the module's netlist; after post_layout(), extracted blocks replace their schematics
    (the module itself when `top` names it and a top substitute is set). After post_layout_corners(), `corner`
    picks the extraction (its pair's) and the file is `<stem>_<interconnect corner><suffix>`."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = to_spice(module)
    if is_post_layout():
        subst, ic = _table(corner)
        if ic is not None:
            path = path.with_name(f"{path.stem}_{ic}{path.suffix}")
        text = _substitute(text, top, subst, f" for corner {corner} ({ic})" if ic else "")
    return write_atomic(path, text)


def write_atomic(path: Path, text: str) -> Path:
    """Benches in other threads / processes may be reading the same file (same cell, same build dir); a plain
    rewrite let ngspice read a half-written netlist ("unknown subckt"). Write aside, then rename."""
    path = Path(path)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
