"""DRC: Magic full deck (with latch-up tap checks) and the kit's KLayout deck (feol+beol+offgrid).
No rule is waived; each returns dict(errors, by_rule, seconds).

A check that cannot run fails: every report is removed before its tool runs (an earlier run's report is never
read as this one's), the tool must exit 0, Magic must have loaded the named cell (signoff/magic.py load_cmds:
the cell is in the GDS / its .mag is in the folder before the load, and Magic prints it back with a non-empty
bbox), and the report must read whole (Magic's: a TOTAL line, every RULE block with its AT lines, the END
line; KLayout's: XML with its top cell, categories, cells and items). Anything else raises, naming the file."""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..jobs import run_tool
from .magic import check_loaded, libs_tech, load_cmds, run_magic

REPORT = "drc_result.txt"
AT_SHOWN = 4            # boxes the report lists per rule (lrange 0 3 below)

_MAGIC_DRC = """{load}
drc style drc(full)
drc euclidean on
drc check
drc catchup
set fh [open drc_result.txt w]
puts $fh "TOTAL [drc list count total]"
foreach {{why boxes}} [drc listall why] {{
    puts $fh "RULE [llength $boxes]\t$why"
    foreach b [lrange $boxes 0 3] {{ puts $fh "  AT $b" }}
}}
puts $fh "END"
close $fh
quit -noprompt
"""


def _rule_key(msg: str) -> str:
    # Magic messages end in "(rule.id)": key on the rule id, keep the full text otherwise
    m = re.findall(r"\(([^()]+)\)\s*$", msg.strip())
    return m[-1] if m else msg.strip()


def magic_drc(gds_or_mag, cell: str, out_dir) -> dict:
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / REPORT
    report.unlink(missing_ok=True)
    log = run_magic(_MAGIC_DRC.format(load=load_cmds(gds_or_mag, cell)), out_dir, "magic_drc")
    check_loaded(log, cell, out_dir / "magic_drc.log")
    by_rule = read_magic_report(report)
    return dict(errors=sum(by_rule.values()), by_rule=by_rule, seconds=round(time.time() - t0, 1))


def read_magic_report(report: Path) -> dict:
    """{rule key: boxes} of a Magic DRC report (the format _MAGIC_DRC writes). Raises, naming the file and the
    line, when it is missing, holds a line of no known form, lacks the TOTAL or the END line (a truncated
    report), a RULE block lacks its AT lines, or TOTAL and the RULE lines disagree on whether there are errors."""
    report = Path(report)
    if not report.is_file():
        raise RuntimeError(f"magic DRC: no report {report}")
    lines = report.read_text().splitlines()
    by_rule: Counter = Counter()
    total, at_due, ended = None, 0, False
    for k, line in enumerate(lines, 1):
        where = f"{report}:{k}"
        if ended:
            raise RuntimeError(f"magic DRC: line after END at {where}: {line!r}")
        if line == "END":
            ended = True
        elif m := re.fullmatch(r"TOTAL (\d+)", line):
            if total is not None:
                raise RuntimeError(f"magic DRC: a second TOTAL line at {where}")
            total = int(m.group(1))
        elif m := re.fullmatch(r"RULE (\d+)\t(.+)", line):
            if at_due:
                raise RuntimeError(f"magic DRC: {at_due} AT line(s) missing before {where}")
            n = int(m.group(1))
            by_rule[_rule_key(m.group(2))] += n
            at_due = min(n, AT_SHOWN)
            continue
        elif re.fullmatch(r"  AT -?\d+ -?\d+ -?\d+ -?\d+", line) and at_due:
            at_due -= 1
            continue
        else:
            raise RuntimeError(f"magic DRC: unparsed line at {where}: {line!r}")
        if at_due:
            raise RuntimeError(f"magic DRC: {at_due} AT line(s) missing before {where}")
    if total is None:
        raise RuntimeError(f"magic DRC: no TOTAL line in {report}")
    if not ended or at_due:
        raise RuntimeError(f"magic DRC: {report} is truncated (no END line)")
    if (total > 0) != (sum(by_rule.values()) > 0):
        raise RuntimeError(f"magic DRC: TOTAL {total} but {sum(by_rule.values())} boxes in the RULE lines of "
                           f"{report}")
    return dict(by_rule)


def run_klayout_deck(deck: str, gds, cell: str, out_dir, stem: str, what: str, extra=()) -> tuple:
    """Run one of the kit's KLayout decks (libs.tech/klayout/drc/<deck>) in batch on `cell` of `gds`, as a queue job:
    (its log text and path, Counter of its report's items by category). The report (<stem>.lyrdb) and log
    (<stem>.log) of an earlier run are removed first; a missing layout, a non-zero exit or a report that does not
    read (read_lyrdb) raises, naming `what` ran."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = (out_dir / f"{stem}.lyrdb").resolve()
    log_path = out_dir / f"{stem}.log"
    for f in (report, log_path):
        f.unlink(missing_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RuntimeError(f"{what}: layout {gds} does not exist (cell {cell})")
    cmd = ["klayout", "-b", "-r", str(libs_tech() / "klayout" / "drc" / deck), "-rd", f"input={gds}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report}"]
    for x in extra:
        cmd += ["-rd", x]
    proc = run_tool(cmd, out_dir)   # a queue job
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    if proc.returncode != 0:
        raise RuntimeError(f"{what} failed (exit {proc.returncode}), see {log_path}: {log[-2000:]}")
    return log, log_path, Counter(read_lyrdb(report, cell, what))


def klayout_drc(gds, cell: str, out_dir, threads: int = 4) -> dict:
    t0 = time.time()
    _, _, by_rule = run_klayout_deck("sky130A_mr.drc", gds, cell, out_dir, "klayout_drc", "klayout DRC",
                                     ("feol=1", "beol=1", "offgrid=1", f"thr={threads}"))
    return dict(errors=sum(by_rule.values()), by_rule=dict(by_rule), seconds=round(time.time() - t0, 1))


def read_lyrdb(report: Path, cell: str, what: str) -> list:
    """The category of every item of a KLayout report database (quotes stripped), one entry per item. Raises,
    naming the file (and `what` ran), when it is missing, is not XML (a truncated file), is not a
    report-database, names another top cell, lacks one of its sections (categories, cells, items) or holds an
    item without a category."""
    report = Path(report)
    if not report.is_file():
        raise RuntimeError(f"{what}: no report {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise RuntimeError(f"{what}: report {report} is not XML ({exc})") from exc
    if root.tag != "report-database":
        raise RuntimeError(f"{what}: {report} is no KLayout report database (root <{root.tag}>)")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise RuntimeError(f"{what}: {report} is the report of cell {top or '(none)'}, not {cell}")
    missing = [s for s in ("categories", "cells", "items") if root.find(s) is None]
    if missing:
        raise RuntimeError(f"{what}: {report} lacks its section(s) {', '.join(missing)}")
    cats = []
    for k, it in enumerate(root.find("items").findall("item"), 1):
        c = _strip(it.findtext("category") or "")
        if not c:
            raise RuntimeError(f"{what}: item {k} of {report} has no category")
        cats.append(c)
    return cats


def _strip(cat: str) -> str:
    return cat.strip().strip("'")
