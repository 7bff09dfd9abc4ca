"""Shared fixtures and the closing table of `make test`: stage wall times, spec rows with PASS/FAIL and margin
(recorded by the check tests through the `closing` fixture), planted faults CAUGHT/MISSED (from the outcome of
the test that plants each one), every gate's just-past case (CAUGHT/MISSED) and just-inside case, the list of
figures not yet met (spec/unmet.yaml), and a last line `N passed, N failed`.

Nothing is skipped or xfailed: a skipped or xfailed test, or a module or class skipped while it is collected,
counts as failed and fails the run (a figure not yet met belongs in spec/unmet.yaml). Each run builds into a root of its own ($DTB_BUILD, a fresh temporary folder),
never into the checkout's build/ that `make` and the datasheet read."""
import os
import re
import tempfile
import time
from collections import defaultdict
from pathlib import Path

import pytest
import yaml

# before any stage runs: this run's own build root
RUN_ROOT = Path(tempfile.mkdtemp(prefix="dtb-tests-"))
os.environ["DTB_BUILD"] = str(RUN_ROOT)

from digitunebank import unmet  # noqa: E402
from digitunebank.unmet import format_rows, load_unmet  # noqa: E402
from digitunebank.variant import load_variant  # noqa: E402

# gate -> what it holds; every gate needs a collected case just past its limit ("past", must fail the gate),
# one just inside ("inside", must pass), one with its input removed ("removed": a missing report, file, tool or
# figure; must fail) and one with its input garbled ("garbled": a truncated report, an unparsed line, a tool that
# exits non-zero, a missing section; must fail): tests mark them with @pytest.mark.gate(name, side)
GATES = yaml.safe_load((Path(__file__).parent / "cases" / "gates.yaml").read_text())["gates"]
GATES.update({f"spec: {row}": "spec/dco.yaml limit through check.judge"
              for row in yaml.safe_load((Path(__file__).parents[1] / "spec" / "dco.yaml").read_text())["rows"]})

SIDES = ("past", "inside", "removed", "garbled")

# test module -> stage of the flow it exercises
STAGES = {
    "test_variant_spec": "variant + spec tables", "test_spiral": "analysis: spiral model",
    "test_cell_ac": "bench: cell .ac (Con/Coff/Q)", "test_check": "short spec check (pre-layout)",
    "test_faults": "faults: circuit patches on copies", "test_tail_dac": "bench: tail DAC",
    "test_startup": "bench: start-up transient", "test_fastfreq": "bench: fast frequency",
    "test_mc": "Monte Carlo (short)", "test_medium_layout": "layout+DRC+LVS: medium cell",
    "test_layout_coarse": "layout+DRC+LVS: coarse unit", "test_layout_pair": "layout+DRC+LVS: pair",
    "test_layout_tail_dac": "layout+DRC+LVS: tail DAC", "test_layout_tuning_dac": "layout+DRC+LVS: tuning DAC",
    "test_layout_spiral": "layout+DRC+LVS: spiral", "test_layout_tile": "tile: layout, fill, DRC, density, LVS",
    "test_tile_faults": "tile faults (LVS/DRC)", "test_postlayout": "PEX + short post-layout check",
    "test_views": "views: LEF, Verilog-A, symbol", "test_limits": "gates: spec-row limits",
    "test_gates_layout": "gates: LVS, DRC, density", "test_coil_keepout": "gates: coil keep-out of the fill", "test_gates_tolerances": "gates: tolerances",
    "test_decks": "decks read back vs spec", "test_unmet": "unmet list + make release",
    "test_kit": "kit under $PDK_ROOT", "test_pex_merge": "PEX: exact device merge",
    "test_settle": "settled frequency + code step", "test_method": "sign-off method vs reference", "test_jobs": "job queue (Dask) + cores",
    "test_faultpatch": "faults: patch machinery", "test_no_fault_switch": "faults: none in src/",
    "test_words": "words: the project's own terms",
    "test_gates_inputs_signoff": "gates: LVS/DRC/density/LEF/PEX inputs", "test_gates_inputs_mc": "gates: MC, matching rows, tile, datasheet inputs",
    "test_gates_inputs_sim": "gates: simulator, decks, start-up inputs", "test_gates_inputs_views": "gates: views, method, settle, spiral inputs",
    "test_datasheet": "datasheet", "test_not_run": "a check that did not run fails the run",
    "test_spiceinit": "kit ngspice init (nf vs fingers)", "test_placement": "placement: bit-mixing table",
    "test_faults_layout_patches": "faults: layout patches read",
    "test_worst_values": "worst/least/greatest values, both orders",
    "test_lvs_reference": "LVS references vs the simulated netlist",
    "test_dnl_forms": "step DNL: every form vs a short unit",
    "test_drc_front_end": "DRC: front-end rules, both decks",
}

# planted faults: every patch in tests/faults/ (tests/faultpatch.py) is applied to a copy of the project by the tests
# marked @pytest.mark.fault(<patch name>); the closing table lists each patch as CAUGHT (every such test passed:
# the named check failed on the patched copy and passed on the healthy one) or MISSED
FAULT_PATCHES = sorted(p.stem for p in (Path(__file__).parent / "faults").glob("*.patch"))

_ROW = re.compile(r"^(\S+)\s+(\S+)\s+.*\s(PASS|FAIL)\s")
_state = {"stage_s": defaultdict(float), "outcome": {}, "rows": [], "t0": time.time(), "gate_items": [],
          "fault_items": defaultdict(list), "not_run": [], "whole": False}


def pytest_configure(config):
    config.addinivalue_line("markers", "gate(name, side): a case of gate `name` (tests/cases/gates.yaml): just past "
                                       "('past') or just inside ('inside') its limit, or its input removed "
                                       "('removed') or garbled ('garbled')")
    config.addinivalue_line("markers", "fault(name): applies the planted fault tests/faults/<name>.patch to a copy "
                                       "and asserts that its named check fails there (and passes unpatched)")


@pytest.fixture(scope="session")
def v():
    return load_variant("dco2g4")


@pytest.fixture(scope="session")
def closing():
    """record(title, printed check table): keeps its PASS/FAIL row lines for the closing table."""
    def record(title: str, text: str):
        rows = [ln for ln in text.splitlines() if _ROW.match(ln)]
        _state["rows"].append((title, rows))
        return rows
    return record


def plan_title(kind: str, plan: dict, note: str = "") -> str:
    """The closing table's title of a short check's rows, written from the corner plan the check ran
    (corner_plan(short=True) of check or postlayout), so that it says what the short check holds: the corners most
    rows are held at, and the rows held elsewhere with their corners."""
    sets = [tuple(cs) for cs in plan.values()]
    common = max(sets, key=sets.count)
    other = [f"{r} at {', '.join(cs)}" for r, cs in plan.items() if tuple(cs) != common]
    return (f"{kind}, short check{' (' + note + ')' if note else ''}: rows at {', '.join(common)}"
            + (f", but {'; '.join(other)}" if other else ""))


@pytest.fixture(scope="session")
def short_title():
    """plan_title(kind, plan): the title a short check's rows are recorded under (`closing`)."""
    return plan_title


def _key(nodeid: str) -> str:
    return nodeid.split("/")[-1]


def pytest_collectreport(report):
    """A module (or class) that skips itself while it is collected - a module-level skip call (allow_module_level),
    a module-level `pytest.importorskip` of a missing tool or package, a skip marker on a class - never reaches
    pytest_runtest_logreport: pytest reports it through the collection report. It is a check that did not run."""
    if report.skipped:
        _state["not_run"].append(_key(report.nodeid) or "(collection)")


def pytest_runtest_logreport(report):
    mod = _key(report.nodeid).split(".py")[0]
    _state["stage_s"][mod] += report.duration
    if report.skipped or hasattr(report, "wasxfail"):     # never a pass: the run fails (pytest_sessionfinish)
        _state["not_run"].append(_key(report.nodeid))
    if report.when == "call" or report.outcome != "passed":
        prev = _state["outcome"].get(_key(report.nodeid))
        if prev != "failed":
            _state["outcome"][_key(report.nodeid)] = report.outcome


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("digitunebank closing table")
    tr.write_line("stage                                         wall s")
    for mod, s in sorted(_state["stage_s"].items(), key=lambda kv: -kv[1]):
        tr.write_line(f"  {STAGES.get(mod, mod):42s} {s:7.1f}")
    tr.write_line(f"  {'whole run':42s} {time.time() - _state['t0']:7.1f}")
    for title, rows in _state["rows"]:
        tr.write_line(f"spec rows: {title}")
        for ln in rows:
            tr.write_line("  " + ln)
    tr.write_line("planted faults (tests/faults/*.patch, each applied to a copy)")
    for name in FAULT_PATCHES:
        nodes = _state["fault_items"].get(name, [])
        outs = [_state["outcome"].get(n) for n in nodes]
        verdict = ("CAUGHT" if outs and all(o == "passed" for o in outs) else
                   "MISSED" if any(o == "failed" for o in outs) else "NOT RUN")
        fault, check = _fault_fields(name)
        tr.write_line(f"  {name:22s} {verdict:8s} {fault}")
        tr.write_line(f"  {'':22s} {'':8s} caught by: {check}")
    tr.write_line("gates: a case just past each limit, its input removed and garbled (each must fail the gate: "
                  "CAUGHT) and one just inside (must pass: PASSES)")
    for node, name, side in sorted(_state["gate_items"], key=lambda t: (t[1], SIDES.index(t[2]), t[0])):
        o = _state["outcome"].get(node)
        must_fail = side != "inside"
        ok = {"passed": "CAUGHT" if must_fail else "PASSES", "failed": "MISSED" if must_fail else "FAILS"}
        tr.write_line(f"  {name:44s} {side:6s} {ok.get(o, 'NOT RUN'):8s} {node.split('::', 1)[-1]}")
    stale = _stale_unmet()
    if stale:
        tr.write_line(f"spec/unmet.yaml rows no check measured in this run (each counts as failed): {', '.join(stale)}")
    if _state["not_run"]:
        tr.write_line(f"skipped or xfailed (each counts as failed): {', '.join(_state['not_run'])}")
    tr.write_line(f"build root of this run: {RUN_ROOT}")
    st = tr.stats
    n_pass = len(st.get("passed", []))
    n_fail = len(st.get("failed", [])) + len(st.get("error", [])) + len(_state["not_run"]) + len(stale)
    tr.write_line(f"{n_pass} passed, {n_fail} failed")
    tr.section("figures not yet met (spec/unmet.yaml)")
    for ln in format_rows(load_unmet()).splitlines():
        tr.write_line(ln)


def _fault_fields(name: str) -> tuple:
    """(fault, caught by) from the patch's header; a header that does not read is shown as such."""
    from faultpatch import FaultError, load
    try:
        f = load(name).fields
        return f["fault"], f["caught by"]
    except FaultError as exc:
        return f"unreadable: {exc}", "-"


def _stale_unmet() -> list:
    """Listed rows that no check held in a whole-suite run: a row must name a figure the suite measures."""
    if not _state["whole"]:
        return []
    return [r["id"] for r in load_unmet() if r["id"] not in unmet.HELD]


def pytest_sessionfinish(session, exitstatus):
    if (_state["not_run"] or _stale_unmet()) and session.exitstatus == 0:
        session.exitstatus = 1


def pytest_collection_modifyitems(session, config, items):
    """Every patch in tests/faults/ must be applied by a collected test (a whole-suite run), and a fault marker
    must name an existing patch."""
    have = defaultdict(set)
    for i in items:
        for m in i.iter_markers("gate"):
            name, side = m.args
            if name not in GATES or side not in SIDES:
                raise pytest.UsageError(f"{i.nodeid}: gate({name!r}, {side!r}) is not in tests/cases/gates.yaml "
                                        f"or side is not one of {' | '.join(SIDES)}")
            _state["gate_items"].append((_key(i.nodeid), name, side))
            have[name].add(side)
        for m in i.iter_markers("fault"):
            (name,) = m.args
            if name not in FAULT_PATCHES:
                raise pytest.UsageError(f"{i.nodeid}: fault({name!r}) names no patch in tests/faults/")
            _state["fault_items"][name].append(_key(i.nodeid))
    whole = not config.getoption("-k") and all(Path(a).resolve() == Path(__file__).parent.resolve()
                                               for a in config.args)
    _state["whole"] = whole
    if whole:   # the whole suite: every gate has all four cases
        short = [f"{g} ({', '.join(s for s in SIDES if s not in have[g])})" for g in GATES
                 if have[g] != set(SIDES)]
        if short:
            raise pytest.UsageError(f"gates without a just-past, a just-inside, a removed-input and a garbled-input "
                                    f"case: {short}")
        unapplied = [f for f in FAULT_PATCHES if not _state["fault_items"].get(f)]
        if unapplied:
            raise pytest.UsageError(f"fault patches no collected test applies: {unapplied}")
