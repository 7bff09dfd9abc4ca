"""LVS: Magic extraction of the layout, netgen against the Hdl21 schematic netlist.

Netgen says "Circuits match uniquely." even when device properties differ or pins were altered
to match; here any property error or pin mismatch is a failure. Netgen matches the top cell's pins by name, so
two ports swapped in one netlist's .subckt line still match; the xschem symbol, the Verilog-A model and the LEF
(Magic writes its pins in port-index order) take the ports in the schematic's order, so the verdict also holds
the extracted `.subckt <cell>` port list (Magic writes it in the order of the port labels' indices) against the
schematic's, in order: any difference fails.

A check that cannot run fails (raises, naming the input): the layout file or cell Magic cannot load
(signoff/magic.py load_cmds), an extracted netlist that is missing or holds no `.subckt <cell>` ... `.ends`, a
schematic netlist without that subckt, netgen exiting non-zero, and a report (lvs.out) that is missing or lacks
the `Final result:` line netgen writes last (a truncated report). Every output of a run (the extracted netlist
and .ext files, lvs.out, netgen.log) is removed before the run, so an earlier run's files are never read."""
from __future__ import annotations

import re
import time
from pathlib import Path

from ..jobs import run_tool
from .magic import check_loaded, load_cmds, run_magic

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
    out_dir.mkdir(parents=True, exist_ok=True)
    lay = out_dir / f"{cell}_lay.spice"
    for f in [lay, *out_dir.glob("*.ext")]:
        f.unlink(missing_ok=True)
    log = run_magic(_EXTRACT.format(load=load_cmds(gds_or_mag, cell), cell=cell), out_dir, "extract")
    check_loaded(log, cell, out_dir / "extract.log")
    netlist_problem(lay, cell, "extracted")
    return lay


def netlist_problem(path, cell: str, what: str, text: str | None = None) -> None:
    """Raises, naming the netlist (`what`: extracted | schematic; `path` where it is or was written), unless it
    exists and holds `.subckt <cell>` (any case) closed by an `.ends` line after it."""
    if text is None:
        if not Path(path).is_file():
            raise RuntimeError(f"lvs: no {what} netlist {path}")
        text = Path(path).read_text()
    lines = [ln.split() for ln in text.splitlines()]
    start = next((k for k, t in enumerate(lines) if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell),
                 None)
    if start is None:
        raise RuntimeError(f"lvs: the {what} netlist {path} holds no .subckt {cell}")
    if not any(t and t[0].lower() == ".ends" for t in lines[start + 1:]):
        raise RuntimeError(f"lvs: the {what} netlist {path} is truncated: .subckt {cell} has no .ends")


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
    report, log_path = out_dir / "lvs.out", out_dir / "netgen.log"
    for f in (sch, report, log_path):
        f.unlink(missing_ok=True)
    netlist_problem(lay, cell, "extracted")
    netlist_problem(sch, cell, "schematic", schematic_spice)
    sch.write_text(schematic_spice)
    proc = run_tool(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch.name} {cell}", str(SETUP), report.name],
                    out_dir)   # a queue job
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"netgen exited {proc.returncode} (see {log_path}): {log[-2000:]}")
    if not report.is_file():
        raise RuntimeError(f"netgen wrote no report {report} (see {log_path}): {log[-2000:]}")
    text = report.read_text()
    if not re.search(r"^Final result:", text, re.M):
        raise RuntimeError(f"netgen report {report} is truncated: no 'Final result:' line (see {log_path})")
    res = _verdict(text, log)
    return _with_ports(res, subckt_ports(lay.read_text(), cell), subckt_ports(schematic_spice, cell))


def subckt_ports(spice: str, cell: str) -> list | None:
    """The port list of `.subckt <cell>` (any case, '+' continuation lines joined, parameters `k=v` and a
    `PARAMS:` tail left out), in order; None if the text holds no such subckt."""
    lines: list = []
    for ln in spice.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = []
            for t in tok[2:]:
                if "=" in t or t.upper() == "PARAMS:":
                    break
                ports.append(t)
            return ports
    return None


def port_order_problem(layout: list | None, schematic: list | None) -> str:
    """'' if the two port lists are equal in order, else what differs (the first position, or the names only
    one side has)."""
    if layout is None or schematic is None:
        return f"no .subckt in the {'extracted' if layout is None else 'schematic'} netlist"
    if layout == schematic:
        return ""
    only_l = [p for p in layout if p not in schematic]
    only_s = [p for p in schematic if p not in layout]
    if only_l or only_s or len(layout) != len(schematic):
        return (f"port sets differ: only in the layout {only_l}, only in the schematic {only_s}"
                f" ({len(layout)} vs {len(schematic)} ports)")
    i = next(k for k, (a, b) in enumerate(zip(layout, schematic)) if a != b)
    n = sum(a != b for a, b in zip(layout, schematic))
    return (f"port {i + 1} is {layout[i]} in the layout, {schematic[i]} in the schematic "
            f"({n} of {len(layout)} ports out of place)")


def _with_ports(res: dict, layout: list | None, schematic: list | None) -> dict:
    """The netgen verdict with the port-order check added: a difference fails the match with its own reason."""
    prob = port_order_problem(layout, schematic)
    res = dict(res, port_order_differs=bool(prob), ports_layout=layout, ports_schematic=schematic)
    if prob:
        why = f"port order differs: {prob}"
        res.update(match=False, reason=why if res["match"] else f"{res['reason']}; {why}")
    elif res["match"]:
        res["reason"] += "; port order as the schematic's"
    return res


def _verdict(report: str, log: str = "") -> dict:
    """Read netgen's report (and its log): match only if the report's final result is a unique match, no device
    property differs beyond tolerance and the top-level pin lists agree by name."""
    text = report + "\n" + log
    prop_lines = re.findall(r"^\s+\S+ circuit1: .* circuit2: .*$", text, re.M)   # one per property
    has_prop = bool(prop_lines) or "Property errors were found" in text
    final = re.findall(r"^Final result:[ \t]*(.*)$", report, re.M)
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
