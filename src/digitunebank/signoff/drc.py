"""DRC: Magic full deck (with latch-up tap checks) and the kit's KLayout deck (feol+beol+offgrid).
No rule is waived; each returns dict(errors, by_rule, seconds)."""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..jobs import run_tool
from .magic import libs_tech, load_cmds, run_magic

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
    run_magic(_MAGIC_DRC.format(load=load_cmds(gds_or_mag, cell)), out_dir, "magic_drc")
    by_rule: Counter = Counter()
    for line in (out_dir / "drc_result.txt").read_text().splitlines():
        if line.startswith("RULE "):
            n, why = line[5:].split("\t", 1)
            by_rule[_rule_key(why)] += int(n)
    return dict(errors=sum(by_rule.values()), by_rule=dict(by_rule), seconds=round(time.time() - t0, 1))


def klayout_drc(gds, cell: str, out_dir, threads: int = 4) -> dict:
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = (Path(out_dir) / "klayout_drc.lyrdb").resolve()
    deck = libs_tech() / "klayout" / "drc" / "sky130A_mr.drc"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={cell}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    proc = run_tool(cmd, out_dir)   # a queue job
    (out_dir / "klayout_drc.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not report.exists():
        raise RuntimeError(f"klayout DRC failed ({proc.returncode}): {(proc.stdout + proc.stderr)[-2000:]}")
    by_rule = Counter(_strip(it.findtext("category", "")) for it in ET.parse(report).getroot().iter("item"))
    return dict(errors=sum(by_rule.values()), by_rule=dict(by_rule), seconds=round(time.time() - t0, 1))


def _strip(cat: str) -> str:
    return cat.strip().strip("'")
