"""The sign-off gates with their input removed or garbled (issue 25: a check that cannot run fails): LVS, DRC
(Magic, KLayout), density, the LEF read-back (pins and size; obstructions: the OBS section removed, a layer's
obstruction removed, OBS statements garbled, OpenROAD's obstruction lines garbled or other than the text's, the
GDS read-back without the coil or with a layer box cut) and the extraction's merge gates. Each case here must FAIL
its gate: the reader or tool wrapper the gate runs raises (or, for the pure comparisons, returns a problem) with a
message that names the input.

How the inputs go missing or bad: a file the gate reads is deleted, cut short or written wrong; a tool is replaced
by a stand-in, a small shell script named as the tool (magic, netgen, klayout, openroad, ngspice) put first on PATH
in the test's own folder, that exits 1, writes nothing, writes a truncated report or prints a line that does not
parse. The KLayout DRC stand-in also prints the log of a real run of the kit's deck on the tiny cell (kl_log),
whole or with a section's line taken out, cut short, a rule group's END line dropped or lines reordered (the deck
ran in part: signoff/drc.py check_deck_log). Where a stand-in leaves no report, the folder first holds a report of
an earlier (passing) run: it must be removed, never read. The tool runs go through the real wrappers
(jobs.run_tool, ngspice.run_deck) run in this process (jobs.in_worker made true for the module), so that the PATH
they search is the test's; the queue's workers keep the PATH they were started with.

Each tool wrapper also has an unmarked healthy case on the same small inputs (the real tool, or a stand-in that
writes a whole report), so a failure below comes from the input the case breaks. Small inputs only: a 1 x 1 µm
met1 cell (Magic .mag and the GDS Magic writes of it), a one-transistor netlist pair, the committed LEF; every
case runs in a second or two."""
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from digitunebank import jobs
from digitunebank.datasheet.run import read_lef_pins
from digitunebank.ngspice import SimError, run_deck
from digitunebank.pex import extract, merge_figures, merge_parallel, merge_problems
from digitunebank.signoff import klayout_drc, lvs, magic_drc
from digitunebank.signoff.density import density
from digitunebank.signoff.drc import read_magic_report
from digitunebank.signoff.lvs import compare
from digitunebank.signoff.magic import run_magic
from digitunebank.variant import ROOT
from digitunebank.views.lef import compare as lef_compare
from digitunebank.views.lef import gds_pins, read_lef, read_obs
from test_gates_tolerances import _pair as lef_gds_pair
from test_pex_merge import SYM_NAMES, SYM_TOL, _sym_deck, asymmetry

LVS = ("lvs: device width", "lvs: device length", "lvs: port order", "lvs: metal-resistor tolerance")
# the front-end gates run the same wrappers (magic_drc, klayout_drc) on the shared case c-feol-drc
DRC_MAGIC = ("drc: spacing, Magic", "drc: front-end rules, Magic")
DRC_KLAYOUT = ("drc: spacing, KLayout", "drc: front-end rules, KLayout")
DENSITY = ("density: minimum", "density: maximum")
LEF_GATE = ("lef: pin and size geometry",)
OBS_GATE = ("lef: obstructions",)
MERGE, SYM, EQUIV = ("pex: exact merge",), ("pex: D/S symmetric model",), ("pex: merge equivalence",)
CELL = "dtb_tiny"
LEF = ROOT / "views" / "dco2g4" / "dtb_dco.lef"

TINY_MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 200
<< labels >>
rlabel metal1 0 0 200 200 0 a
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 200 200
<< end >>
"""
LOADED = f"echo 'DTB_LOADED {CELL} 0 0 200 200'"        # what Magic prints once load_cmds loaded the cell

# a one-transistor cell: the layout netlist as Magic's ext2spice writes it, the schematic as Hdl21 writes it
LAY = """* tiny layout netlist
.subckt tiny a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends
"""
SCH = """.SUBCKT tiny
+ a b g vss
xm0
+ a g b vss
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' mult='1' m='1'
.ENDS
"""

LYRDB = f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>stand-in report</description>
 <top-cell>{CELL}</top-cell>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 <cells>
  <cell><name>{CELL}</name></cell>
 </cells>
 <items>
  <item><category>'m1.2'</category><cell>{CELL}</cell></item>
 </items>
</report-database>
"""
CLEAR = ["li1", "m1", "m2", "m3", "m4", "m5"]
DENS_OK = ["fom 0", "poly 0", "li 0", "m1 0.25", "m2 0", "m3 0", "m4 0", "m5 0"]


def gate(names, side):
    """The gate marks of one case: every gate in `names`, on `side` (removed | garbled)."""
    return [pytest.mark.gate(n, side) for n in names]


def marked(names, side):
    def deco(fn):
        for m in gate(names, side):
            fn = m(fn)
        return fn
    return deco


@pytest.fixture(scope="module", autouse=True)
def tools_in_this_process():
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(jobs, "in_worker", lambda: True)
        yield


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """standin(tool, body): an executable shell script `tool` running `body`, first on PATH for this test."""
    bin_dir = tmp_path / "standin_bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def make(tool, body):
        f = bin_dir / tool
        f.write_text("#!/bin/sh\n" + body + "\n")
        f.chmod(0o755)
        return f
    return make


def heredoc(path_expr: str, text: str) -> str:
    """Shell lines writing `text` to the file `path_expr` (a shell word)."""
    return f"cat > {path_expr} <<'DTB_EOF'\n{text}\nDTB_EOF"


def report_arg() -> str:
    """Shell lines setting $R to the value of KLayout's `-rd report=<path>`."""
    return 'for a in "$@"; do case "$a" in report=*) R="${a#report=}";; esac; done'


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """A 1 x 1 µm met1 cell (with a FIXED_BBOX, as the tile has) as .mag, and the GDS Magic writes of it."""
    d = tmp_path_factory.mktemp("tiny")
    (d / f"{CELL}.mag").write_text(TINY_MAG)
    run_magic(f"addpath {{{d}}}\nload {CELL}\ngds write {CELL}.gds\nquit -noprompt\n", d, "gds_write")
    return dict(mag=d / f"{CELL}.mag", gds=d / f"{CELL}.gds")


# ================================================================================================== LVS
@pytest.fixture
def lay(tmp_path):
    p = tmp_path / "tiny_lay.spice"
    p.write_text(LAY)
    return p


@pytest.fixture
def passing_report(lay, tmp_path):
    """A whole lvs.out of a passing run of real netgen on the tiny pair (kept aside: the stand-ins write it)."""
    r = compare(lay, "tiny", SCH, tmp_path / "real")
    assert r["match"] and not r["port_order_differs"], r
    keep = tmp_path / "passing_lvs.out"
    shutil.copy(tmp_path / "real" / "lvs.out", keep)
    return keep


def test_lvs_tiny_pair_matches_with_netgen(passing_report):
    """The healthy reference of the LVS cases: real netgen matches the tiny netlists; its report ends in the
    final result."""
    assert re.search(r"^Final result: Circuits match uniquely\.", passing_report.read_text(), re.M)


@marked(LVS, "removed")
def test_lvs_extracted_netlist_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"no extracted netlist .*gone_lay\.spice"):
        compare(tmp_path / "gone_lay.spice", "tiny", SCH, tmp_path / "lvs")


@marked(LVS, "removed")
@pytest.mark.parametrize("sch", ["", SCH.replace(".SUBCKT tiny", ".SUBCKT other")], ids=["empty", "other_cell"])
def test_lvs_schematic_netlist_missing(lay, tmp_path, sch):
    with pytest.raises(RuntimeError, match=r"schematic netlist .*tiny_sch\.spice holds no \.subckt tiny"):
        compare(lay, "tiny", sch, tmp_path / "lvs")


@marked(LVS, "removed")
def test_lvs_report_not_written_earlier_one_not_read(lay, tmp_path, passing_report, standin):
    """A passing lvs.out of an earlier run in the folder; netgen (stand-in) exits 0 and writes no report."""
    out = tmp_path / "lvs"
    out.mkdir()
    shutil.copy(passing_report, out / "lvs.out")
    standin("netgen", "echo 'netgen stand-in: no report'")
    with pytest.raises(RuntimeError, match=r"netgen wrote no report .*lvs\.out"):
        compare(lay, "tiny", SCH, out)
    assert not (out / "lvs.out").exists()


@marked(LVS, "removed")
def test_lvs_extraction_writes_no_netlist(tiny, tmp_path, standin):
    """Magic (stand-in) loads the cell and exits 0 but writes no extracted netlist; the folder holds one of an
    earlier run."""
    out = tmp_path / "lvs"
    out.mkdir()
    (out / f"{CELL}_lay.spice").write_text(LAY.replace("tiny", CELL))
    standin("magic", LOADED)
    with pytest.raises(RuntimeError, match=rf"no extracted netlist .*{CELL}_lay\.spice"):
        lvs(tiny["gds"], CELL, SCH.replace("tiny", CELL), out)
    assert not (out / f"{CELL}_lay.spice").exists()


@marked(LVS, "removed")
def test_lvs_layout_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"layout .*gone\.gds does not exist"):
        lvs(tmp_path / "gone.gds", CELL, SCH, tmp_path / "lvs")


@marked(LVS, "removed")
def test_lvs_cell_not_in_the_gds(tiny, tmp_path):
    """Real Magic: a cell the GDS does not hold is not loaded as an empty one (load_cmds exits 2)."""
    with pytest.raises(RuntimeError, match=rf"cell dtb_other is not in .*{CELL}\.gds"):
        lvs(tiny["gds"], "dtb_other", SCH, tmp_path / "lvs")


@marked(LVS, "garbled")
@pytest.mark.parametrize("keep", [0.5, 0.95], ids=["half", "all_but_final_result"])
def test_lvs_report_truncated(lay, tmp_path, passing_report, standin, keep):
    """netgen (stand-in) exits 0 with the passing report cut short: no `Final result:` line."""
    text = passing_report.read_text()
    cut = text[:text.index("Final result:")] if keep > 0.9 else text[:int(len(text) * keep)]
    part = tmp_path / "part.out"
    part.write_text(cut)
    standin("netgen", f'cp {part} "$6"')
    with pytest.raises(RuntimeError, match=r"netgen report .*lvs\.out is truncated"):
        compare(lay, "tiny", SCH, tmp_path / "lvs")


@marked(LVS, "garbled")
def test_lvs_netgen_exits_nonzero(lay, tmp_path, passing_report, standin):
    """netgen (stand-in) writes the whole passing report and exits 1: the exit code fails the check."""
    standin("netgen", f'cp {passing_report} "$6"\necho "netgen stand-in: error" >&2\nexit 1')
    with pytest.raises(RuntimeError, match=r"netgen exited 1 .*netgen\.log"):
        compare(lay, "tiny", SCH, tmp_path / "lvs")


@marked(LVS, "garbled")
@pytest.mark.parametrize("text,msg", [
    (LAY.replace(".ends\n", ""), r"extracted netlist .*tiny_lay\.spice is truncated: \.subckt tiny has no \.ends"),
    (LAY[:LAY.index(".subckt")], r"extracted netlist .*tiny_lay\.spice holds no \.subckt tiny"),
    (LAY.replace(".subckt tiny", ".subckt tiny_x"), r"extracted netlist .*tiny_lay\.spice holds no \.subckt tiny"),
], ids=["no_ends", "cut_before_subckt", "other_cell"])
def test_lvs_extracted_netlist_garbled(tmp_path, text, msg):
    p = tmp_path / "tiny_lay.spice"
    p.write_text(text)
    with pytest.raises(RuntimeError, match=msg):
        compare(p, "tiny", SCH, tmp_path / "lvs")


@marked(LVS, "garbled")
@pytest.mark.parametrize("body,msg", [
    ("echo 'magic stand-in: nothing loaded'", r"no DTB_LOADED line for cell dtb_tiny in .*extract\.log"),
    ("echo 'DTB_LOADED dtb_tiny 0 0 1 1'", r"cell dtb_tiny is empty"),
    ("echo 'DTB_LOADED dtb_other 0 0 200 200'", r"loaded cell dtb_other, not dtb_tiny"),
    ("echo 'magic stand-in: crashed' >&2; exit 1", r"magic failed \(1\), see .*extract\.log"),
], ids=["not_loaded", "empty_cell", "other_cell", "exit_1"])
def test_lvs_extraction_magic_garbled(tiny, tmp_path, standin, body, msg):
    standin("magic", body)
    with pytest.raises(RuntimeError, match=msg):
        lvs(tiny["gds"], CELL, SCH, tmp_path / "lvs")


# ================================================================================================== DRC: Magic
def test_magic_drc_tiny_cell_clean(tiny, tmp_path):
    """Real Magic on the tiny cell (GDS and .mag): clean, its report whole (TOTAL ... END)."""
    for src in ("gds", "mag"):
        r = magic_drc(tiny[src], CELL, tmp_path / src)
        assert r["errors"] == 0, r
        assert (tmp_path / src / "drc_result.txt").read_text().splitlines() == ["TOTAL 0", "END"]


@marked(DRC_MAGIC, "removed")
def test_magic_drc_layout_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"layout .*gone\.gds does not exist"):
        magic_drc(tmp_path / "gone.gds", CELL, tmp_path / "drc")


@marked(DRC_MAGIC, "removed")
def test_magic_drc_cell_not_in_the_gds(tiny, tmp_path):
    """Real Magic: `load` of an absent cell would create an empty one (0 errors); load_cmds exits 2 instead."""
    with pytest.raises(RuntimeError, match=rf"cell dtb_other is not in .*{CELL}\.gds"):
        magic_drc(tiny["gds"], "dtb_other", tmp_path / "drc")
    assert not (tmp_path / "drc" / "drc_result.txt").exists()


@marked(DRC_MAGIC, "removed")
def test_magic_drc_cell_mag_missing(tiny, tmp_path):
    with pytest.raises(RuntimeError, match=r"no dtb_other\.mag in "):
        magic_drc(tiny["mag"], "dtb_other", tmp_path / "drc")


@marked(DRC_MAGIC, "removed")
def test_magic_drc_report_not_written_earlier_one_not_read(tiny, tmp_path, standin):
    out = tmp_path / "drc"
    out.mkdir()
    (out / "drc_result.txt").write_text("TOTAL 0\nEND\n")          # a clean report of an earlier run
    standin("magic", LOADED)
    with pytest.raises(RuntimeError, match=r"magic DRC: no report .*drc_result\.txt"):
        magic_drc(tiny["gds"], CELL, out)


@marked(DRC_MAGIC, "removed")
def test_magic_drc_cell_not_loaded(tiny, tmp_path, standin):
    """Magic (stand-in) writes a clean report but never printed that it loaded the cell."""
    standin("magic", heredoc("drc_result.txt", "TOTAL 0\nEND"))
    with pytest.raises(RuntimeError, match=r"no DTB_LOADED line for cell dtb_tiny in .*magic_drc\.log"):
        magic_drc(tiny["gds"], CELL, tmp_path / "drc")


MAGIC_GARBLED = {
    "no_end": ("TOTAL 0", r"drc_result\.txt is truncated \(no END line\)"),
    "no_total": ("RULE 1\tMetal1 spacing < 0.14um (met1.2)\n  AT 0 0 1 1\nEND", r"no TOTAL line in .*drc_result"),
    "count_not_a_number": ("TOTAL 1\nRULE x\tMetal1 spacing (met1.2)\nEND", r"unparsed line at .*drc_result\.txt:2"),
    "at_lines_cut": ("TOTAL 1\nRULE 2\tMetal1 spacing (met1.2)\n  AT 0 0 1 1\nEND", r"1 AT line\(s\) missing"),
    "total_without_rules": ("TOTAL 3\nEND", r"TOTAL 3 but 0 boxes"),
    "line_after_end": ("TOTAL 0\nEND\nRULE 1\tx (met1.2)", r"line after END"),
    "cut_mid_rule": ("TOTAL 2\nRULE 2\tMetal1 spacing (met1.2)\n  AT 0 0 1 1", r"truncated|AT line"),
}


@marked(DRC_MAGIC, "garbled")
@pytest.mark.parametrize("key", list(MAGIC_GARBLED))
def test_magic_drc_report_garbled(tiny, tmp_path, standin, key):
    text, msg = MAGIC_GARBLED[key]
    standin("magic", LOADED + "\n" + heredoc("drc_result.txt", text))
    with pytest.raises(RuntimeError, match=msg):
        magic_drc(tiny["gds"], CELL, tmp_path / "drc")


@marked(DRC_MAGIC, "garbled")
def test_magic_drc_exits_nonzero(tiny, tmp_path, standin):
    standin("magic", LOADED + "\n" + heredoc("drc_result.txt", "TOTAL 0\nEND") + "\nexit 1")
    with pytest.raises(RuntimeError, match=r"magic failed \(1\), see .*magic_drc\.log"):
        magic_drc(tiny["gds"], CELL, tmp_path / "drc")


def test_magic_report_reader_counts_rules(tmp_path):
    """The reader on a whole report with errors: boxes summed per rule id."""
    p = tmp_path / "drc_result.txt"
    p.write_text("TOTAL 2\nRULE 5\tMetal1 spacing < 0.14um (met1.2)\n" + "  AT 0 0 1 1\n" * 4 + "END\n")
    assert read_magic_report(p) == {"met1.2": 5}


# ================================================================================================== DRC: KLayout
@pytest.fixture(scope="module")
def kl_log(tiny, tmp_path_factory):
    """The whole log of a real run of the kit's deck (every section on) on the tiny cell: clean, its report
    whole; the stand-ins below print it, or it cut, as their log."""
    out = tmp_path_factory.mktemp("kl_real")
    assert klayout_drc(tiny["gds"], CELL, out, threads=1)["errors"] == 0
    return (out / "klayout_drc.log").read_text()


def kl_standin(standin, tmp_path, report=LYRDB, log="", code=0):
    """KLayout (stand-in) for the DRC deck: writes `report` (None: none), prints `log`, exits `code`."""
    f = tmp_path / "standin_log.txt"
    f.write_text(log)
    lines = [report_arg()] + ([heredoc('"$R"', report)] if report is not None else [])
    standin("klayout", "\n".join(lines + [f"cat {f}", f"exit {code}"]))


def test_klayout_drc_real_log_holds_every_section(kl_log):
    """The real run's log (kl_log) holds each section's line the deck logs with its switch on."""
    lines = kl_log.splitlines()
    assert lines.count("FEOL section") == 2 and lines.count("BEOL section") == 1, lines[:5]
    assert lines.count("OFFGRID-ANGLES section") == 1 and lines.count("START: 66/20 (poly)") == 1


def test_klayout_drc_standin_whole_report_reads(tiny, tmp_path, standin, kl_log):
    """The stand-in route itself: a stand-in writing a whole report and printing the real run's whole log gives
    its one item (so the cases below fail on the report or log they break)."""
    kl_standin(standin, tmp_path, log=kl_log)
    assert klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)["by_rule"] == {"m1.2": 1}


@marked(DRC_KLAYOUT, "removed")
def test_klayout_drc_layout_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"klayout DRC: layout .*gone\.gds does not exist"):
        klayout_drc(tmp_path / "gone.gds", CELL, tmp_path / "drc", threads=1)


@marked(DRC_KLAYOUT, "removed")
def test_klayout_drc_report_not_written_earlier_one_not_read(tiny, tmp_path, standin, kl_log):
    out = tmp_path / "drc"
    out.mkdir()
    (out / "klayout_drc.lyrdb").write_text(LYRDB.replace(" <item>", " <!--").replace("</item>", "-->"))
    kl_standin(standin, tmp_path, report=None, log=kl_log)
    with pytest.raises(RuntimeError, match=r"klayout DRC: no report .*klayout_drc\.lyrdb"):
        klayout_drc(tiny["gds"], CELL, out, threads=1)


@marked(DRC_KLAYOUT, "removed")
@pytest.mark.parametrize("section", ["categories", "cells", "items"])
def test_klayout_drc_report_lacks_section(tiny, tmp_path, standin, kl_log, section):
    text = re.sub(rf" <{section}>.*?</{section}>\n", "", LYRDB, flags=re.S)
    kl_standin(standin, tmp_path, report=text, log=kl_log)
    with pytest.raises(RuntimeError, match=rf"klayout_drc\.lyrdb lacks its section\(s\) {section}"):
        klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)


KL_GARBLED = {
    "truncated": (LYRDB[:len(LYRDB) // 2], r"klayout_drc\.lyrdb is not XML"),
    "not_xml": ("klayout stand-in: this is no report", r"klayout_drc\.lyrdb is not XML"),
    "other_root": ("<?xml version='1.0'?><html></html>", r"is no KLayout report database \(root <html>\)"),
    "other_top_cell": (LYRDB.replace(f"<top-cell>{CELL}", "<top-cell>dtb_other"),
                       r"report of cell dtb_other, not dtb_tiny"),
    "item_without_category": (LYRDB.replace("<category>'m1.2'</category>", ""), r"item 1 of .* has no category"),
}


@marked(DRC_KLAYOUT, "garbled")
@pytest.mark.parametrize("key", list(KL_GARBLED))
def test_klayout_drc_report_garbled(tiny, tmp_path, standin, kl_log, key):
    text, msg = KL_GARBLED[key]
    kl_standin(standin, tmp_path, report=text, log=kl_log)
    with pytest.raises(RuntimeError, match=msg):
        klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)


@marked(DRC_KLAYOUT, "garbled")
def test_klayout_drc_exits_nonzero(tiny, tmp_path, standin, kl_log):
    """KLayout (stand-in) writes a whole report, prints a whole log and exits 1: the exit code fails the check."""
    kl_standin(standin, tmp_path, log=kl_log, code=1)
    with pytest.raises(RuntimeError, match=r"klayout DRC failed \(exit 1\), see .*klayout_drc\.log"):
        klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)


def _drop(log: str, *lines: str) -> str:
    """The log without every line equal to one of `lines` (each must be there)."""
    keep = log.splitlines()
    assert all(ln in keep for ln in lines), lines
    return "\n".join(ln for ln in keep if ln not in lines) + "\n"


@marked(DRC_KLAYOUT, "removed")
@pytest.mark.parametrize("line,section", [("FEOL section", "feol"), ("BEOL section", "beol"),
                                          ("OFFGRID-ANGLES section", "offgrid")], ids=["feol", "beol", "offgrid"])
def test_klayout_drc_log_lacks_a_section(tiny, tmp_path, standin, kl_log, line, section):
    """A whole, clean-reading report, and the log without one section's line (as a run with that switch off
    would lack it): the deck ran in part."""
    kl_standin(standin, tmp_path, log=_drop(kl_log, line))
    with pytest.raises(RuntimeError, match=rf"the deck ran in part \(section {section} not run\): no '{line}'.* in "
                                           r".*klayout_drc\.log"):
        klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)


@marked(DRC_KLAYOUT, "removed")
def test_klayout_drc_log_empty(tiny, tmp_path, standin):
    """A whole report and nothing printed: no section is shown to have run."""
    kl_standin(standin, tmp_path, log="")
    with pytest.raises(RuntimeError, match=r"section feol, beol, offgrid not run\): no 'DRC section', 'FEOL "
                                           r"section' x2, .* and \d+ more in .*klayout_drc\.log"):
        klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)


def _cut(log: str, at: str) -> str:
    return log[:log.index(at)]


def _swap_first(log: str, a: str, b: str) -> str:
    lines = log.splitlines()
    i, j = lines.index(a), lines.index(b)
    lines[i], lines[j] = lines[j], lines[i]
    return "\n".join(lines) + "\n"


KL_LOG_GARBLED = {
    "cut_in_beol": (lambda g: _cut(g, "START: 69/20 (m2)"), r"ran in part \(section feol, offgrid not run\): no "
                                                            r"'FEOL section', 'START: 69/20 \(m2\)'"),
    "group_not_ended": (lambda g: _drop(g, "END: 66/20 (poly)"), r"ran in part: no 'END: 66/20 \(poly\)' in"),
    "no_release_line": (lambda g: re.sub(r"(?m)^release \S+$", "", g), r"did not reach its end \(no release line"),
    "out_of_order": (lambda g: _swap_first(g, "START: 64/18 (dnwell)", "START: 64/20 (nwell)"),
                     r"ran in part: its marker lines out of the deck's order or repeated"),
    "section_twice": (lambda g: g.replace("BEOL section\n", "BEOL section\nBEOL section\n"),
                      r"out of the deck's order or repeated"),
}


@marked(DRC_KLAYOUT, "garbled")
@pytest.mark.parametrize("key", list(KL_LOG_GARBLED))
def test_klayout_drc_log_garbled(tiny, tmp_path, standin, kl_log, key):
    """A whole, clean-reading report and the real log garbled: cut short, a rule group begun and not ended, no
    closing line, marker lines out of order or repeated."""
    edit, msg = KL_LOG_GARBLED[key]
    kl_standin(standin, tmp_path, log=edit(kl_log))
    with pytest.raises(RuntimeError, match=msg):
        klayout_drc(tiny["gds"], CELL, tmp_path / "drc", threads=1)


# ================================================================================================== density
def klayout_density_standin(standin, report=LYRDB, clear=None, code=0):
    """KLayout (stand-in) for the density deck: writes `report` (None: none) and prints the clear-area lines."""
    clear = [f"{k}_ca_density is 0.9" for k in CLEAR] if clear is None else clear
    lines = [report_arg()] + ([heredoc('"$R"', report)] if report is not None else [])
    lines += [f"echo '{ln}'" for ln in clear] + [f"exit {code}"]
    standin("klayout", "\n".join(lines))


def magic_density_standin(standin, dens=DENS_OK, box="0 0 200 200", code=0):
    lines = [LOADED, f"echo 'BOX {box}'"] + [f"echo 'DENS {d}'" for d in dens] + [f"exit {code}"]
    standin("magic", "\n".join(lines))


def test_density_standin_whole_reports_read(tiny, tmp_path, standin):
    """Real Magic on the tiny cell, KLayout a stand-in with a whole report: the figures read (m1 covers a
    quarter of a 2 x 2 µm window); the cases below fail on the input they break."""
    klayout_density_standin(standin)
    r = density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)
    assert r["density"]["m1"] == pytest.approx(0.25) and r["clear_area"] == {k: 0.9 for k in CLEAR}, r


@marked(DENSITY, "removed")
def test_density_layout_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"layout .*gone\.gds does not exist"):
        density(tmp_path / "gone.gds", CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "removed")
def test_density_cell_not_in_the_gds(tiny, tmp_path):
    with pytest.raises(RuntimeError, match=rf"cell dtb_other is not in .*{CELL}\.gds"):
        density(tiny["gds"], "dtb_other", tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "removed")
def test_density_klayout_report_not_written_earlier_one_not_read(tiny, tmp_path, standin):
    out = tmp_path / "dens"
    out.mkdir()
    (out / "klayout_density.lyrdb").write_text(LYRDB)
    klayout_density_standin(standin, report=None)
    with pytest.raises(RuntimeError, match=r"klayout density: no report .*klayout_density\.lyrdb"):
        density(tiny["gds"], CELL, out, 2.0, 2.0)


@marked(DENSITY, "removed")
def test_density_magic_layer_missing(tiny, tmp_path, standin):
    magic_density_standin(standin, dens=DENS_OK[:-1])
    klayout_density_standin(standin)
    with pytest.raises(RuntimeError, match=r"layers \['m5'\] missing in .*magic_density\.log"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "removed")
def test_density_magic_box_missing(tiny, tmp_path, standin):
    standin("magic", "\n".join([LOADED] + [f"echo 'DENS {d}'" for d in DENS_OK]))
    with pytest.raises(RuntimeError, match=r"no box of the flattened cell \(BOX line\) in .*magic_density\.log"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "removed")
def test_density_klayout_figure_missing(tiny, tmp_path, standin):
    klayout_density_standin(standin, clear=[f"{k}_ca_density is 0.9" for k in CLEAR[:-1]])
    with pytest.raises(RuntimeError, match=r"clear-area figures of \['m5'\] missing in .*klayout_density\.log"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "garbled")
@pytest.mark.parametrize("line", ["m1 nan", "m1 0.25x", "m1", "m1 -0.1", "m9 0.2"],
                         ids=["nan", "not_a_number", "no_value", "negative", "unknown_layer"])
def test_density_magic_line_garbled(tiny, tmp_path, standin, line):
    magic_density_standin(standin, dens=[d if not d.startswith("m1 ") else line for d in DENS_OK])
    klayout_density_standin(standin)
    with pytest.raises(RuntimeError, match=rf"magic density: unparsed line in .*magic_density\.log: 'DENS {line}'"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "garbled")
@pytest.mark.parametrize("box", ["0 0 a b", "0 0 0 0"], ids=["not_numbers", "empty"])
def test_density_magic_box_garbled(tiny, tmp_path, standin, box):
    magic_density_standin(standin, box=box)
    with pytest.raises(RuntimeError, match=r"magic density: (no box|the flattened cell's box .* is empty)"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "garbled")
def test_density_magic_exits_nonzero(tiny, tmp_path, standin):
    magic_density_standin(standin, code=1)
    with pytest.raises(RuntimeError, match=r"magic failed \(1\), see .*magic_density\.log"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "garbled")
@pytest.mark.parametrize("report,msg", [
    (LYRDB[:len(LYRDB) // 2], r"klayout_density\.lyrdb is not XML"),
    (re.sub(r" <items>.*?</items>\n", "", LYRDB, flags=re.S), r"lacks its section\(s\) items"),
], ids=["truncated", "no_items"])
def test_density_klayout_report_garbled(tiny, tmp_path, standin, report, msg):
    klayout_density_standin(standin, report=report)
    with pytest.raises(RuntimeError, match=msg):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "garbled")
@pytest.mark.parametrize("value", ["NaN", "0.9x", ""], ids=["nan", "not_a_number", "empty"])
def test_density_klayout_figure_garbled(tiny, tmp_path, standin, value):
    klayout_density_standin(standin, clear=[f"{k}_ca_density is {value if k == 'm2' else 0.9}" for k in CLEAR])
    with pytest.raises(RuntimeError, match=r"klayout density: unparsed line in .*klayout_density\.log: "
                                           r"'m2_ca_density is"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


@marked(DENSITY, "garbled")
def test_density_klayout_exits_nonzero(tiny, tmp_path, standin):
    klayout_density_standin(standin, code=1)
    with pytest.raises(RuntimeError, match=r"klayout density failed \(exit 1\), see .*klayout_density\.log"):
        density(tiny["gds"], CELL, tmp_path / "dens", 2.0, 2.0)


# ================================================================================================== LEF
def _lef_without(tmp_path, pattern, repl="", name="edited.lef") -> Path:
    """A copy of the committed LEF with the first match of `pattern` replaced by `repl`."""
    text, n = re.subn(pattern, repl, LEF.read_text(), count=1, flags=re.M)
    assert n == 1, pattern
    p = tmp_path / name
    p.write_text(text)
    return p


NO_SIZE = r"^  SIZE [^\n]*\n"
NO_OUTP_PORT = r"^(  PIN outp\n(?:    (?!PORT).*\n)*)    PORT\n(?:      .*\n)*    END\n"      # keep group 1


def test_lef_readback_of_the_committed_lef(tiny):
    """The reference of the LEF cases: OpenROAD reads the committed LEF whole (size, every pin with geometry),
    KLayout reads the tiny GDS (its size, its label)."""
    r = read_lef(LEF)
    assert r["size"][0] > 100 and len(r["pins"]) > 40 and all(p["rects"] for p in r["pins"].values())
    g = gds_pins(tiny["gds"], CELL)
    assert g["size"] == pytest.approx((1.0, 1.0)) and set(g["labels"]) == {"a"}, g


@marked(LEF_GATE, "removed")
def test_lef_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"LEF read-back: no LEF .*gone\.lef"):
        read_lef(tmp_path / "gone.lef")


@marked(LEF_GATE, "removed")
def test_lef_gds_missing(tmp_path):
    with pytest.raises(RuntimeError, match=r"GDS read-back: no GDS .*gone\.gds"):
        gds_pins(tmp_path / "gone.gds")


@marked(LEF_GATE, "removed")
def test_lef_pin_geometry_missing_openroad(tmp_path):
    """OpenROAD reads a pin without PORT as a pin with no shapes: the read-back fails naming it."""
    p = _lef_without(tmp_path, NO_OUTP_PORT, r"\1")
    with pytest.raises(RuntimeError, match=r"pin\(s\) \['outp'\] of dtb_dco without geometry in .*edited\.lef"):
        read_lef(p)


@marked(LEF_GATE, "removed")
def test_lef_pin_geometry_missing_compare(tmp_path):
    """The LEF text's reader (datasheet.read_lef_pins, as the gate's edge cases read it) gives outp no
    rectangles: compare lists it."""
    lef = read_lef_pins(_lef_without(tmp_path, NO_OUTP_PORT, r"\1"))
    full, gds = lef_gds_pair()
    lef["obs"] = full["obs"]
    assert lef_compare(full, gds) == []
    assert lef_compare(lef, gds) == ["outp: LEF pin without geometry"]


@marked(LEF_GATE, "removed")
def test_lef_macro_missing(tmp_path):
    p = tmp_path / "other.lef"
    p.write_text(LEF.read_text().replace("dtb_dco", "dtb_other"))
    with pytest.raises(RuntimeError, match=r"LEF read-back: no macro dtb_dco in .*other\.lef"):
        read_lef(p)


@marked(LEF_GATE, "removed")
def test_lef_gds_cell_missing(tiny):
    with pytest.raises(RuntimeError, match=rf"klayout did not read cell dtb_other of .*{CELL}\.gds"):
        gds_pins(tiny["gds"], "dtb_other")


@marked(LEF_GATE, "garbled")
def test_lef_without_size_openroad(tmp_path):
    """OpenROAD reads a macro without SIZE as 0 x 0 and says nothing: the read-back fails naming the LEF."""
    with pytest.raises(RuntimeError, match=r"macro dtb_dco has no SIZE \(read as \(0\.0, 0\.0\)\) in .*edited\.lef"):
        read_lef(_lef_without(tmp_path, NO_SIZE))


@marked(LEF_GATE, "garbled")
def test_lef_without_size_compare(tmp_path):
    lef = read_lef_pins(_lef_without(tmp_path, NO_SIZE))
    full = read_lef_pins(LEF)
    gds = {"size": full["size"], "pins": [], "labels": {"outp": [("met5", 1.0, 67.78)]}}
    assert lef["size"] is None and lef_compare(lef, gds) == ["LEF has no size (None)"]


OR_OK = ["RB SIZE 10.0 20.0 BLOCK", "RB TERM a INPUT SIGNAL", "RB PIN a INPUT SIGNAL met2 0.0 0.0 1.0 1.0", "RB END"]


@marked(LEF_GATE, "garbled")
@pytest.mark.parametrize("lines,msg", [
    ([OR_OK[0], OR_OK[1], "RB PIN a INPUT SIGNAL met2 0.0 0.0 1.0 x", OR_OK[3]], r"unparsed line 'RB PIN a .* x'"),
    ([OR_OK[0], OR_OK[1], "RB PIN a INPUT SIGNAL met2 0.0 0.0 1.0", OR_OK[3]], r"unparsed line 'RB PIN a"),
    (["RB SIZE 10.0 BLOCK"] + OR_OK[1:], r"unparsed line 'RB SIZE 10\.0 BLOCK'"),
    (OR_OK[:1] + OR_OK, r"unparsed line 'RB SIZE"),
    (OR_OK[:3], r"output cut short \(no end line\)"),
    (["RB SIZE"], r"unparsed line 'RB SIZE'"),
    (OR_OK[:1] + ["RB TERM a INPUT SIGNAL", "RB TERM b INPUT SIGNAL"] + OR_OK[2:], r"pin\(s\) \['b'\] .*without geometry"),
    (OR_OK + ["RB PIN a INPUT SIGNAL met2 0 0 1 1"], r"unparsed line"),
], ids=["coordinate_not_a_number", "coordinate_missing", "size_cut", "size_twice", "no_end_line", "size_bare",
        "pin_without_shapes", "line_after_end"])
def test_lef_openroad_output_garbled(tmp_path, standin, lines, msg):
    standin("openroad", "\n".join(f"echo '{ln}'" for ln in lines))
    with pytest.raises(RuntimeError, match=msg):
        read_lef(LEF)


@marked(LEF_GATE, "garbled")
def test_lef_openroad_exits_nonzero(standin):
    standin("openroad", "\n".join(f"echo '{ln}'" for ln in OR_OK) + "\nexit 1")
    with pytest.raises(RuntimeError, match=r"OpenROAD did not read .*dtb_dco\.lef .*exit 1"):
        read_lef(LEF)


@marked(LEF_GATE, "garbled")
def test_lef_gds_truncated(tiny, tmp_path):
    """Real KLayout on the tiny GDS cut in half."""
    p = tmp_path / f"{CELL}.gds"
    data = tiny["gds"].read_bytes()
    p.write_bytes(data[:len(data) // 2])
    with pytest.raises(RuntimeError, match=rf"klayout did not read cell {CELL} of .*{CELL}\.gds \(exit 1"):
        gds_pins(p, CELL)


@marked(LEF_GATE, "garbled")
@pytest.mark.parametrize("out,msg", [
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 1000', r"unparsed JSON line from klayout"),
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 1000, 1000], "texts": [["a", 68]], "pins": []}',
     r"unparsed JSON line from klayout"),
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 0, 0], "texts": [], "pins": [], "layers": {}, "coil": []}',
     r"cell dtb_tiny is empty"),
    ("klayout stand-in: no JSON line", r"klayout did not read cell dtb_tiny .*0 JSON lines"),
], ids=["cut", "short_text_record", "empty_bbox", "no_json"])
def test_lef_gds_readback_garbled(tiny, standin, out, msg):
    standin("klayout", f"echo '{out}'")
    with pytest.raises(RuntimeError, match=msg):
        gds_pins(tiny["gds"], CELL)


# ================================================================================================== LEF obstructions
NO_OBS = r"^  OBS\n(?:      .*\n)*  END\n"
OBS_RECTS = [f"RB OBS {r[0]} {' '.join(map(str, r[1:]))}" for r in read_obs(LEF)]


def _obs_layer(layer):
    """The pattern of one layer's LAYER + RECT in the OBS section (group 1 keeps what is before it)."""
    return rf"(^  OBS\n(?:.*\n)*?)      LAYER {layer} ;\n        RECT [^\n]*\n"


def test_lef_obs_of_the_committed_lef_read_twice():
    """The reference of the obstruction cases: the committed LEF's OBS from its text and from OpenROAD are the
    same seven rectangles (nwell, li1, met1..met5) and cover the tile's layers and coil (compare: no problem)."""
    r = read_lef(LEF)
    assert [o[0] for o in r["obs"]] == ["nwell", "li1", "met1", "met2", "met3", "met4", "met5"], r["obs"]
    full, gds = lef_gds_pair()
    assert lef_compare(dict(full, obs=r["obs"]), gds) == []


@marked(OBS_GATE, "removed")
def test_lef_obs_section_removed(tmp_path):
    """No OBS section (as the shared case c-lef-obs dtb_dco_no_obs.lef): OpenROAD reads it without a word;
    compare names every layer and the coil."""
    r = read_lef(_lef_without(tmp_path, NO_OBS))
    assert r["obs"] is None
    full, gds = lef_gds_pair()
    probs = lef_compare(dict(full, obs=r["obs"]), gds)
    assert probs == ["LEF has no OBS section: no obstruction on li1, met1, met2, met3, met4, met5 (drawn in the "
                     "GDS) nor over the coil (25.000, 129.050)-(363.000, 479.050)"]


@marked(OBS_GATE, "removed")
@pytest.mark.parametrize("layer", ["li1", "met1", "met2", "met3", "met4", "met5"])
def test_lef_obs_layer_removed(tmp_path, layer):
    r = read_lef(_lef_without(tmp_path, _obs_layer(layer), r"\1"))
    assert len(r["obs"]) == 6
    full, gds = lef_gds_pair()
    probs = lef_compare(dict(full, obs=r["obs"]), gds)
    assert probs and all(p.startswith(f"{layer}: no LEF obstruction over ") for p in probs), probs
    assert (layer in ("met4", "met5")) == any("the coil" in p for p in probs), probs


@marked(OBS_GATE, "removed")
def test_lef_obs_gds_without_coil(tiny):
    """The GDS read-back (real KLayout) of a cell without the coil: the obstructions cannot be checked."""
    g = gds_pins(tiny["gds"], CELL)
    assert g["coil"] is None and set(g["layers"]) == {"met1"}, g
    full, _ = lef_gds_pair()
    assert any(p.startswith("GDS read-back has no coil (met4/met5 of cell dtb_spiral)") for p in lef_compare(full, g))
    assert lef_compare(full, dict(g, layers={}))[-1].startswith("GDS read-back has no routing layer")


@marked(OBS_GATE, "garbled")
@pytest.mark.parametrize("pattern,repl,msg", [
    (r"(RECT 2\.000 66\.780 363\.000) 479\.050 ;", r"\1 ;", r"unparsed statement 'RECT 2\.000 66\.780 363\.000'"),
    (r"(LAYER met5) ;(\n        RECT 2\.000 66\.780)", r"\1\2", r"unparsed statement 'LAYER met5 RECT 2\.000"),
    (r"(RECT 2\.000 66\.780 363\.000) 479\.050", r"\1 479.05O", r"unparsed statement 'RECT .* 479\.05O'"),
    (r"^      LAYER nwell ;\n", "", r"unparsed statement 'RECT 5\.005 5\.005 363\.470 115\.550'"),
    (r"^(  OBS\n)", r"\1      POLYGON 2 66 363 66 363 479 ;\n", r"unparsed statement 'POLYGON 2 66"),
    (r"^  END\n(?=END dtb_dco)", "", r"section without END"),
    (r"RECT 2\.000 66\.780 363\.000 479\.050", "RECT 363.000 66.780 2.000 479.050", r"empty or inverted rectangle"),
    (r"^  OBS\n", "  OBS LAYER met5 RECT 0 0 1 1 ;\n", r"unparsed statement 'LAYER met5 RECT 0 0 1 1'"),
], ids=["rect_cut", "layer_without_semicolon", "number_garbled", "rect_before_layer", "polygon", "no_end",
        "inverted", "run_together"])
def test_lef_obs_text_garbled(tmp_path, pattern, repl, msg):
    """An OBS statement the reader does not parse: read_lef raises naming it and the LEF (before OpenROAD runs,
    which would discard the whole LEF on some of these and read others in part)."""
    p = _lef_without(tmp_path, pattern, repl)
    with pytest.raises(RuntimeError, match=rf"LEF OBS of dtb_dco: {msg}.* in .*edited\.lef"):
        read_lef(p)


def test_lef_obs_openroad_standin_whole(standin):
    """The stand-in route itself: OpenROAD's lines with the seven rectangles of the committed LEF read whole."""
    standin("openroad", "\n".join(f"echo '{ln}'" for ln in OR_OK[:3] + OBS_RECTS + OR_OK[3:]))
    assert read_lef(LEF)["obs"] == read_obs(LEF)


@marked(OBS_GATE, "garbled")
@pytest.mark.parametrize("obs,msg", [
    (OBS_RECTS[:-1] + ["RB OBS met5 2.0 66.78 363.0"], r"unparsed line 'RB OBS met5 2\.0 66\.78 363\.0'"),
    (OBS_RECTS[:-1] + ["RB OBS met5 2.0 66.78 363.0 479.05x"], r"unparsed line 'RB OBS met5"),
    ([], r"OpenROAD read 0 obstruction rectangle\(s\) of dtb_dco, the LEF text holds 7"),
    (OBS_RECTS[:-1], r"OpenROAD read 6 obstruction rectangle\(s\) of dtb_dco, the LEF text holds 7"),
    (OBS_RECTS[:-1] + ["RB OBS met5 2.0 66.78 362.998 479.05"],
     r"text holds 7; first difference \(\('met5', .*362\.998"),
    (OBS_RECTS[:-1] + ["RB OBS NULL 2.0 66.78 363.0 479.05"], r"text holds 7; first difference \(\('li1'"),
], ids=["cut", "not_a_number", "none", "one_left_out", "met5_2nm_short", "no_layer"])
def test_lef_obs_openroad_output_garbled(standin, obs, msg):
    """OpenROAD's obstruction lines cut, garbled or other than the LEF text's: read_lef raises."""
    standin("openroad", "\n".join(f"echo '{ln}'" for ln in OR_OK[:3] + obs + OR_OK[3:]))
    with pytest.raises(RuntimeError, match=msg):
        read_lef(LEF)


@marked(OBS_GATE, "garbled")
@pytest.mark.parametrize("out,msg", [
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 1000, 1000], "texts": [], "pins": []}', r"unparsed JSON line from klayout"),
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 1000, 1000], "texts": [], "pins": [], "layers": {"72": [0, 0, 1000]}, '
     '"coil": []}', r"a pin, layer or coil box is malformed"),
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 1000, 1000], "texts": [], "pins": [], "layers": {"68": [0, 0, 1000, 1000]},'
     ' "coil": [[0, 0, 1000]]}', r"a pin, layer or coil box is malformed"),
    ('JSON {"dbu": 0.001, "bbox": [0, 0, 1000, 1000], "texts": [], "pins": [], "layers": {"99": [0, 0, 1, 1]}, '
     '"coil": []}', r"unparsed JSON line from klayout"),
], ids=["no_layers", "layer_box_cut", "coil_box_cut", "not_a_routing_layer"])
def test_lef_obs_gds_readback_garbled(tiny, standin, out, msg):
    standin("klayout", f"echo '{out}'")
    with pytest.raises(RuntimeError, match=msg):
        gds_pins(tiny["gds"], CELL)


# ================================================================================================== pex: exact merge
EXT = f"""* NGSPICE file created from {CELL}.ext - technology: sky130A

.subckt {CELL} a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 a vss 1f
.ends
"""


# what Magic prints and writes once it took the nominal extraction style (pex.style_problems reads both): the
# stand-ins below that get as far as the netlist take the style, so each fails on what it garbles, not on the style
STYLED = (LOADED + "\necho 'DTB_EXTRACT_STYLE ngspice()'\necho 'Extraction style is now \"ngspice()\"'\n"
          + heredoc(f"{CELL}.ext", "style ngspice()"))


def _extract(v, tiny):
    return extract(v, CELL, tiny["mag"], [tiny["mag"].parent], [])


def test_pex_extract_standin_whole_netlist_merges(v, tiny, standin):
    """The stand-in route itself: a whole extracted netlist is read and its two parallel fingers merge."""
    standin("magic", STYLED + "\n" + heredoc(f"{CELL}_ext.spice", EXT))
    x = _extract(v, tiny)
    assert x["ports"] == ["a", "b", "g", "vss"] and x["merge"]["fets_after"] == 1, x


@marked(MERGE, "removed")
def test_pex_extracted_netlist_not_written_earlier_one_not_read(v, tiny, standin):
    from digitunebank.variant import build_dir
    out = build_dir(v) / "pex" / CELL
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{CELL}_ext.spice").write_text(EXT)                # an earlier run's netlist
    standin("magic", STYLED)
    with pytest.raises(RuntimeError, match=rf"Magic wrote no extracted netlist .*{CELL}_ext\.spice"):
        _extract(v, tiny)
    assert not (out / f"{CELL}_ext.spice").exists()


@marked(MERGE, "removed")
def test_pex_layout_missing(v, tmp_path):
    with pytest.raises(RuntimeError, match=rf"pex: no layout .*gone\.mag"):
        extract(v, CELL, tmp_path / "gone.mag", [tmp_path], [])


@marked(MERGE, "removed")
def test_pex_cell_not_loaded(v, tiny, standin):
    standin("magic", heredoc(f"{CELL}_ext.spice", EXT))
    with pytest.raises(RuntimeError, match=r"no DTB_LOADED line for cell dtb_tiny in .*pex\.log"):
        _extract(v, tiny)


@marked(MERGE, "garbled")
@pytest.mark.parametrize("text,msg", [
    (EXT.replace(".ends\n", ""), rf"{CELL}_ext\.spice is truncated: \.subckt {CELL} has no \.ends"),
    (EXT[:EXT.index("X1")], rf"{CELL}_ext\.spice is truncated"),
    (EXT.replace("X1 a g b vss", "X1 a g b"), r"unparsed device line: 'X1 a g b sky130_fd_pr__nfet_01v8"),
    (EXT.replace("l=0.15\nC0", "l\nC0"), r"unparsed device line: 'X1 .* l'"),
    (EXT.replace(f".subckt {CELL}", ".subckt dtb_other"), rf"no \.subckt {CELL} in .*{CELL}_ext\.spice"),
], ids=["no_ends", "cut_mid_device", "device_net_missing", "parameter_without_value", "other_cell"])
def test_pex_extracted_netlist_garbled(v, tiny, standin, text, msg):
    standin("magic", STYLED + "\n" + heredoc(f"{CELL}_ext.spice", text.rstrip("\n")))
    with pytest.raises((RuntimeError, ValueError), match=msg):
        _extract(v, tiny)


@marked(MERGE, "garbled")
def test_pex_magic_exits_nonzero(v, tiny, standin):
    standin("magic", LOADED + "\n" + heredoc(f"{CELL}_ext.spice", EXT) + "\nexit 1")
    with pytest.raises(RuntimeError, match=r"magic failed \(1\), see .*pex\.log"):
        _extract(v, tiny)


N = "sky130_fd_pr__nfet_01v8"


@marked(MERGE, "garbled")
@pytest.mark.parametrize("card", [
    f"X2 a b c {N} w=2 l=0.15",                       # a net missing: the model sits where the bulk belongs
    f"X2 a b c vss {N} w=2 l",                        # a parameter without its value
    f"X2 a b c vss {N} w=2 l=0.15 =3",                # a value without its name
    f"M2 a b c vss {N} w=2 l=0.15",                   # a kit transistor as a primitive MOSFET card
    f"X2 a b c vss w=2 {N} l=0.15",                   # the model among the parameters
], ids=["net_missing", "parameter_without_value", "value_without_name", "m_card", "model_misplaced"])
def test_pex_merge_unparsed_device_line(card):
    """merge_parallel on a netlist with one kit-transistor card it cannot read: it raises, naming the card,
    instead of passing it over as another element."""
    text = (f".subckt t_rc a b c d vdd vss\nX1 a b c vss {N} w=2 l=0.15\n{card}\n.ends t_rc\n")
    with pytest.raises(ValueError, match=re.escape(f"unparsed device line: {card!r}")):
        merge_parallel(text)


# ================================================================================================== pex: D/S symmetry
def _sym_values(**over):
    vals = {n: (1e-15 if n.startswith("err") else 1e-3) for n in SYM_NAMES}
    vals.update(over)
    return vals


def ngspice_standin(standin, values: dict, extra=(), code=0):
    """ngspice (stand-in): prints `RESULT name value` for each entry (a value None: the line left out)."""
    lines = [f"RESULT {k} {x}" for k, x in values.items() if x is not None] + list(extra)
    standin("ngspice", "cat <<'DTB_EOF'\n" + "\n".join(lines) + f"\nDTB_EOF\nexit {code}")


def test_ds_symmetry_standin_whole_output_reads(tmp_path, standin):
    """The stand-in route itself: every measurement printed, the reduction gives 1e-12 per case."""
    ngspice_standin(standin, _sym_values())
    got = asymmetry(run_deck(_sym_deck(), tmp_path / "symmetry.sp", SYM_NAMES))
    assert all(x == pytest.approx(1e-12) and x <= SYM_TOL for x in got.values()), got


@marked(SYM, "removed")
@pytest.mark.parametrize("missing", ["err_0_s", "max_3_b"])
def test_ds_symmetry_measurement_missing(tmp_path, standin, missing):
    ngspice_standin(standin, _sym_values(**{missing: None}))
    with pytest.raises(SimError, match=rf"symmetry\.sp: measurement '{missing}' missing"):
        asymmetry(run_deck(_sym_deck(), tmp_path / "symmetry.sp", SYM_NAMES))


@marked(SYM, "removed")
def test_ds_symmetry_nothing_printed(tmp_path, standin):
    ngspice_standin(standin, {})
    with pytest.raises(SimError, match=r"symmetry\.sp: (measurement '\w+' missing|ngspice exit)"):
        asymmetry(run_deck(_sym_deck(), tmp_path / "symmetry.sp", SYM_NAMES))


@marked(SYM, "garbled")
@pytest.mark.parametrize("over,msg", [
    ({"err_1_d": "nan"}, r"symmetry\.sp .*'RESULT err_1_d nan': value 'nan' is not a finite number"),
    ({"max_2_g": "inf"}, r"symmetry\.sp .*'RESULT max_2_g inf': value 'inf' is not a finite number"),
    ({"err_0_g": "-1e-9"}, r"symmetry case nfet_w2_l0\.15: err_0_g=-1e-09"),
    ({f"max_0_{t}": 0 for t in "dgsb"}, r"symmetry case nfet_w2_l0\.15: no current"),
    ({"err_0_d": "1.0e-1x"}, r"symmetry\.sp .*'RESULT err_0_d 1\.0e-1x': value '1\.0e-1x' is not a number"),
], ids=["nan", "inf", "negative", "no_current", "not_a_number"])
def test_ds_symmetry_measurement_garbled(tmp_path, standin, over, msg):
    ngspice_standin(standin, _sym_values(**over))
    with pytest.raises(SimError, match=msg):
        asymmetry(run_deck(_sym_deck(), tmp_path / "symmetry.sp", SYM_NAMES))


@marked(SYM, "garbled")
def test_ds_symmetry_ngspice_exits_nonzero(tmp_path, standin):
    ngspice_standin(standin, {}, extra=["ngspice stand-in: error"], code=1)
    with pytest.raises(SimError, match=r"symmetry\.sp: ngspice exit 1"):
        asymmetry(run_deck(_sym_deck(), tmp_path / "symmetry.sp", SYM_NAMES))


# ================================================================================================== pex: merge equivalence
FIG = {"f": 2.2e9, "amp": 1.1, "idd": 2.9e-3}
PRINT_OK = ["f = 2.200000000000e+09", "amp = 1.100000000000e+00", "icore = 2.900000000000e-03"]


def _bench(tmp_path, standin, printed=PRINT_OK, results=FIG, code=0):
    """The frequency bench's run as the merge test runs it (run_deck, expecting f, amp, idd) with ngspice a
    stand-in printing `results` as RESULT lines and `printed` as its 12-digit lines; its figures read back."""
    ngspice_standin(standin, results, extra=printed, code=code)
    return merge_figures(run_deck("* frequency bench stand-in\n.end\n", tmp_path / "freq.sp", ("f", "amp", "idd")))


def test_merge_bench_standin_whole_output_reads(tmp_path, standin):
    got = _bench(tmp_path, standin)
    assert got == FIG and merge_problems(0.0, got, dict(got)) == []


@marked(EQUIV, "removed")
@pytest.mark.parametrize("drop", [0, 1, 2], ids=["f", "amp", "icore"])
def test_merge_bench_printed_figure_missing(tmp_path, standin, drop):
    name = PRINT_OK[drop].split()[0]
    with pytest.raises(RuntimeError, match=rf"0 printed '{name} =' lines in .*freq\.log"):
        _bench(tmp_path, standin, printed=[p for k, p in enumerate(PRINT_OK) if k != drop])


@marked(EQUIV, "removed")
def test_merge_bench_result_missing(tmp_path, standin):
    with pytest.raises(SimError, match=r"freq\.sp: measurement 'idd' missing"):
        _bench(tmp_path, standin, results={"f": 2.2e9, "amp": 1.1})


@marked(EQUIV, "removed")
@pytest.mark.parametrize("where,k", [("merged", "amp"), ("raw", "f"), ("node", None)], ids=["merged", "raw", "node"])
def test_merge_comparison_figure_missing(where, k):
    raw, merged = dict(FIG), dict(FIG)
    {"raw": raw, "merged": merged}.get(where, {}).pop(k, None)
    got = merge_problems(None if where == "node" else 0.0, raw, merged)
    assert len(got) == 1 and "not measured" in got[0] and (k is None or got[0].startswith(f"{k}:")), got


@marked(EQUIV, "garbled")
@pytest.mark.parametrize("printed,msg", [
    (["f = 2.2e9x"] + PRINT_OK[1:], r"unparsed line 'f = 2\.2e9x'"),
    ([PRINT_OK[0], "amp = nan", PRINT_OK[2]], r"amp printed nan vs RESULT amp"),
    (PRINT_OK + ["amp = 1.1"], r"2 printed 'amp =' lines"),
    (["f = 2.2022e+09"] + PRINT_OK[1:], r"f printed 2\.2022e\+09 vs RESULT f 2200000000\.0"),
    ([PRINT_OK[0], "amp = ", PRINT_OK[2]], r"unparsed line 'amp = '"),
], ids=["not_a_number", "nan", "twice", "disagrees_with_result", "empty"])
def test_merge_bench_printed_figure_garbled(tmp_path, standin, printed, msg):
    with pytest.raises(RuntimeError, match=msg):
        _bench(tmp_path, standin, printed=printed)


@marked(EQUIV, "garbled")
def test_merge_bench_exits_nonzero(tmp_path, standin):
    with pytest.raises(SimError, match=r"freq\.sp: ngspice exit 1"):
        _bench(tmp_path, standin, printed=["ngspice stand-in: error"], results={}, code=1)


@marked(EQUIV, "garbled")
@pytest.mark.parametrize("node_dv,merged", [
    (math.nan, FIG), (0.0, {**FIG, "f": "2.2e9"}), (0.0, {**FIG, "idd": math.inf}), (0.0, {**FIG, "amp": True}),
], ids=["node_nan", "figure_text", "figure_inf", "figure_bool"])
def test_merge_comparison_figure_garbled(node_dv, merged):
    got = merge_problems(node_dv, dict(FIG), merged)
    assert len(got) == 1 and "not measured" in got[0], got


@marked(EQUIV, "garbled")
def test_merge_comparison_raw_zero():
    assert merge_problems(0.0, {**FIG, "idd": 0.0}, dict(FIG)) == ["idd: raw figure is 0, no ratio"]
