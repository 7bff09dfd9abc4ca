"""LVS: Magic extraction of the layout, netgen against the Hdl21 schematic netlist.

Netgen says "Circuits match uniquely." even when device properties differ or pins were altered
to match; here any property error or pin mismatch is a failure."""
from __future__ import annotations

import re
import time
from pathlib import Path

from ..jobs import run_tool
from .magic import load_cmds, run_magic

SETUP = Path(__file__).with_name("netgen_setup.tcl")

_EXTRACT = """{load}
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o {cell}_lay.spice
quit -noprompt
"""


def extract(gds_or_mag, cell: str, out_dir) -> Path:
    out_dir = Path(out_dir)
    run_magic(_EXTRACT.format(load=load_cmds(gds_or_mag, cell), cell=cell), out_dir, "extract")
    return out_dir / f"{cell}_lay.spice"


def lvs(gds_or_mag, cell: str, schematic_spice: str, out_dir) -> dict:
    """schematic_spice: SPICE text holding .SUBCKT `cell` (digitunebank.netlist.to_spice)."""
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lay = extract(gds_or_mag, cell, out_dir)
    res = compare(lay, cell, schematic_spice, out_dir)
    res["seconds"] = round(time.time() - t0, 1)
    return res


def compare(lay_spice, cell: str, schematic_spice: str, out_dir) -> dict:
    """netgen alone: an extracted netlist (extract()) against schematic SPICE text, our setup, the verdict."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lay = Path(lay_spice).resolve()
    sch = out_dir / f"{cell}_sch.spice"
    sch.write_text(schematic_spice)
    report = out_dir / "lvs.out"
    proc = run_tool(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch.name} {cell}", str(SETUP), report.name],
                    out_dir)   # a queue job
    log = proc.stdout + proc.stderr
    (out_dir / "netgen.log").write_text(log)
    text = report.read_text() if report.exists() else ""
    return _verdict(text + "\n" + log)


def _verdict(text: str) -> dict:
    """Read netgen's report: match only if the final result is a unique match, no device property
    differs beyond tolerance and the top-level pin lists agree by name."""
    prop_lines = re.findall(r"^\s+\S+ circuit1: .* circuit2: .*$", text, re.M)   # one per property
    has_prop = bool(prop_lines) or "Property errors were found" in text
    final = re.findall(r"Final result:\s*(.*)", text)
    unique = any("match uniquely" in f for f in final)
    pins_bad = bool(re.search(r"altered to match|failed pin matching|pin.*\*\*Mismatch\*\*", text))
    match = unique and not has_prop and not pins_bad
    if match:
        reason = "circuits match uniquely; no property errors; pins equivalent"
    elif not unique:
        reason = "netlists do not match: " + "; ".join(dict.fromkeys(final))
    elif has_prop:
        reason = "property errors"
    else:
        reason = "pin mismatch"
    details = [ln.strip() for ln in text.splitlines() if "Mismatch" in ln or "MISMATCH" in ln][:20]
    return dict(match=match, reason=reason, property_errors=max(len(prop_lines), int(has_prop)),
                pin_mismatch=pins_bad, details=[p.strip() for p in prop_lines] + details)
