"""DRC: Magic full deck (with latch-up tap checks) and the kit's KLayout deck (feol+beol+offgrid).
No rule is waived; each returns dict(errors, by_rule, seconds).

A check that cannot run fails: every report is removed before its tool runs (an earlier run's report is never
read as this one's), the tool must exit 0, Magic must have loaded the named cell (signoff/magic.py load_cmds:
the cell is in the GDS / its .mag is in the folder before the load, and Magic prints it back with a non-empty
bbox), and the report must read whole (Magic's: a TOTAL line, every RULE block with its AT lines, the END
line; KLayout's: XML with its top cell, categories, cells and items). Anything else raises, naming the file.

The KLayout deck runs a rule section only when its switch is on, and a section switched off reports nothing, so
an empty report alone does not show the rules ran (issue 48: feol=0 leaves out poly, diffusion, licon, implants,
wells and the MIM layers, and the report stays clean). The switches are held in KLAYOUT_SECTIONS, each on, with
the line the deck logs as it enters that section; klayout_drc then reads the deck's log (check_deck_log) and
raises unless it holds every section line and every rule group's START/END line the deck logs, in the deck's
order, and the deck's last line (its release): a deck that ran in part is never a pass. Run for this: each deck
on the shared case c-feol-drc (poly.2 and capm.2a just past their rules reported, nothing at the rules), a copy
passing feol=0 (raises here, its own report empty) and the log cut or garbled (tests/test_drc_front_end.py,
tests/test_gates_inputs_signoff.py)."""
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


KLAYOUT_DECK = "sky130A_mr.drc"
# The deck's section switches, held here only: name -> (the value passed, `-rd name=value`; the line the deck logs
# on entering that section; the FEOL section logs it twice, its rules before and after the BEOL section's). The
# deck's other switches (seal, floating_met, sram_exclude) are left at its defaults.
KLAYOUT_SECTIONS = {"feol": ("1", "FEOL section"), "beol": ("1", "BEOL section"),
                    "offgrid": ("1", "OFFGRID-ANGLES section")}
_DECK_LOG = re.compile(r'^\s*log\("([^"]+)"\)', re.M)     # the deck's own log("...") lines (not logger.info)


def klayout_drc(gds, cell: str, out_dir, threads: int = 4) -> dict:
    t0 = time.time()
    switches = tuple(f"{k}={val}" for k, (val, _) in KLAYOUT_SECTIONS.items())
    log, log_path, by_rule = run_klayout_deck(KLAYOUT_DECK, gds, cell, out_dir, "klayout_drc", "klayout DRC",
                                              switches + (f"thr={threads}",))
    check_deck_log(log, log_path, libs_tech() / "klayout" / "drc" / KLAYOUT_DECK)
    return dict(errors=sum(by_rule.values()), by_rule=dict(by_rule), seconds=round(time.time() - t0, 1))


def deck_markers(deck: Path) -> list:
    """The lines the deck logs with every section on: each log("...") of its text, in order. Raises when the deck
    is missing or does not log the line of a section of KLAYOUT_SECTIONS (a deck of another form)."""
    deck = Path(deck)
    if not deck.is_file():
        raise RuntimeError(f"klayout DRC: no deck {deck}")
    marks = _DECK_LOG.findall(deck.read_text())
    lost = [m for _, m in KLAYOUT_SECTIONS.values() if m not in marks]
    if lost:
        raise RuntimeError(f"klayout DRC: the deck {deck} logs no {', '.join(map(repr, lost))} line")
    return marks


def check_deck_log(log: str, log_path, deck: Path) -> None:
    """Raise unless the KLayout log holds the deck's marker lines (deck_markers) exactly, in the deck's order, and
    after them the deck's last line (`release <tag>`; Ruby's warnings on stderr follow it in the log): a section
    switched off, a rule group begun and not ended, a log cut short or missing each fail, naming the log and what
    it lacks."""
    want = deck_markers(deck)
    lines = [ln.strip() for ln in (log or "").splitlines()]
    got = [ln for ln in lines if ln in set(want)]
    if got != want:
        lost = Counter(want) - Counter(got)
        off = [k for k, (_, m) in KLAYOUT_SECTIONS.items() if lost.get(m)]
        names = [f"{m!r}" + (f" x{n}" if n > 1 else "") for m, n in lost.items()]
        what = (f"no {', '.join(names[:4])}{f' and {len(names) - 4} more' if len(names) > 4 else ''}" if lost
                else "its marker lines out of the deck's order or repeated")
        off = f" (section {', '.join(off)} not run)" if off else ""
        raise RuntimeError(f"klayout DRC: the deck ran in part{off}: {what} in {log_path}")
    last = max(k for k, ln in enumerate(lines) if ln == want[-1])
    if not any(re.fullmatch(r"release \S+", ln) for ln in lines[last:]):
        raise RuntimeError(f"klayout DRC: the deck did not reach its end (no release line after {want[-1]!r}) "
                           f"in {log_path}")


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
