"""Shared fixtures and the closing table of `make test`: stage wall times, spec rows with PASS/FAIL and margin
(recorded by the check tests through the `closing` fixture), planted faults CAUGHT/MISSED (from the outcome of
the test that plants each one), every gate's just-past case (CAUGHT/MISSED) and just-inside case, the list of
figures not yet met (spec/unmet.yaml), and a last line `N passed, N failed`.

Nothing is skipped or xfailed: a skipped or xfailed test counts as failed and fails the run (a figure not yet
met belongs in spec/unmet.yaml). Each run builds into a root of its own ($DTB_BUILD, a fresh temporary folder),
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

# gate -> what it holds; every gate needs a collected case just past its limit ("past", must fail the gate)
# and one just inside ("inside", must pass): tests mark them with @pytest.mark.gate(name, side)
GATES = yaml.safe_load((Path(__file__).parent / "cases" / "gates.yaml").read_text())["gates"]
GATES.update({f"spec: {row}": "spec/dco.yaml limit through check.judge"
              for row in yaml.safe_load((Path(__file__).parents[1] / "spec" / "dco.yaml").read_text())["rows"]})

# test module -> stage of the flow it exercises
STAGES = {
    "test_variant_spec": "variant + spec tables", "test_spiral": "analysis: spiral model",
    "test_cell_ac": "bench: cell .ac (Con/Coff/Q)", "test_check": "short spec check (pre-layout)",
    "test_faults": "faults: step DNL / start-up", "test_tail_dac": "bench: tail DAC + MSB fault",
    "test_startup": "bench: start-up transient", "test_fastfreq": "bench: fast frequency",
    "test_mc": "Monte Carlo (short)", "test_medium_layout": "layout+DRC+LVS: medium cell",
    "test_layout_coarse": "layout+DRC+LVS: coarse unit", "test_layout_pair": "layout+DRC+LVS: pair",
    "test_layout_tail_dac": "layout+DRC+LVS: tail DAC", "test_layout_tuning_dac": "layout+DRC+LVS: tuning DAC",
    "test_layout_spiral": "layout+DRC+LVS: spiral", "test_layout_tile": "tile: layout, fill, DRC, density, LVS",
    "test_tile_faults": "tile faults (LVS/DRC)", "test_postlayout": "PEX + short post-layout check",
    "test_views": "views: LEF, Verilog-A, symbol", "test_limits": "gates: spec-row limits",
    "test_gates_layout": "gates: LVS, DRC, density", "test_gates_tolerances": "gates: tolerances",
    "test_decks": "decks read back vs spec", "test_unmet": "unmet list + make release",
    "test_kit": "kit under $PDK_ROOT", "test_pex_merge": "PEX: exact device merge",
    "test_settle": "settled frequency + code step", "test_method": "sign-off method vs reference", "test_jobs": "job queue (Dask) + cores",
}

# test node id (module::name[param]) -> (planted fault, the check that must catch it)
FAULTS = {
    "test_faults.py::test_coarse_unit_short_of_one_medium_cell_fails_step_dnl":
        ("coarse unit short of one medium cell", "step DNL"),
    "test_faults.py::test_pair_at_half_width_fails_startup_at_ss": ("pair at half width", "start-up margin at ss"),
    "test_tail_dac.py::test_msb_half_fault": ("tail-DAC MSB mirror at half width", "tail DAC DNL"),
    "test_medium_layout.py::test_mis_size_caught_by_lvs": ("medium cell: device mis-sized", "LVS"),
    "test_medium_layout.py::test_connectivity_faults_caught_by_lvs[short]": ("medium cell: net shorted", "LVS"),
    "test_medium_layout.py::test_connectivity_faults_caught_by_lvs[open]": ("medium cell: net opened", "LVS"),
    "test_medium_layout.py::test_spacing_caught_by_both_drcs": ("medium cell: spacing cut", "DRC"),
    "test_layout_tail_dac.py::test_mis_size_caught_by_lvs": ("tail DAC: mirror mis-sized", "LVS"),
    "test_layout_tail_dac.py::test_connectivity_faults_caught_by_lvs[short]": ("tail DAC: net shorted", "LVS"),
    "test_layout_tail_dac.py::test_connectivity_faults_caught_by_lvs[open]": ("tail DAC: net opened", "LVS"),
    "test_layout_tail_dac.py::test_spacing_caught_by_both_drcs": ("tail DAC: spacing cut", "DRC"),
    "test_tile_faults.py::test_mis_size_caught_by_lvs": ("tile: pair device mis-sized", "LVS"),
    "test_tile_faults.py::test_connectivity_faults_caught_by_lvs[tile_short]": ("tile: outp-outn shorted", "LVS"),
    "test_tile_faults.py::test_connectivity_faults_caught_by_lvs[tile_open]": ("tile: tail net opened", "LVS"),
    "test_tile_faults.py::test_spacing_caught_by_both_drcs": ("tile: spacing cut", "DRC"),
}

_ROW = re.compile(r"^(\S+)\s+(\S+)\s+.*\s(PASS|FAIL)\s")
_state = {"stage_s": defaultdict(float), "outcome": {}, "rows": [], "t0": time.time(), "gate_items": {},
          "not_run": [], "whole": False}


def pytest_configure(config):
    config.addinivalue_line("markers", "gate(name, side): a case just past ('past') or just inside ('inside') "
                                       "the limit of gate `name` (tests/cases/gates.yaml)")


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


def _key(nodeid: str) -> str:
    return nodeid.split("/")[-1]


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
    tr.write_line("planted faults")
    for node, (fault, check) in FAULTS.items():
        o = _state["outcome"].get(node)
        verdict = {"passed": "CAUGHT", "failed": "MISSED"}.get(o, "NOT RUN")
        tr.write_line(f"  {fault:40s} {check:24s} {verdict}")
    tr.write_line("gates: a case just past each limit (must fail the gate) and one just inside (must pass)")
    for node, (name, side) in sorted(_state["gate_items"].items(), key=lambda kv: kv[1]):
        o = _state["outcome"].get(node)
        ok = {"passed": "CAUGHT" if side == "past" else "PASSES", "failed": "MISSED" if side == "past" else "FAILS"}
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


def _stale_unmet() -> list:
    """Listed rows that no check held in a whole-suite run: a row must name a figure the suite measures."""
    if not _state["whole"]:
        return []
    return [r["id"] for r in load_unmet() if r["id"] not in unmet.HELD]


def pytest_sessionfinish(session, exitstatus):
    if (_state["not_run"] or _stale_unmet()) and session.exitstatus == 0:
        session.exitstatus = 1


def pytest_collection_modifyitems(session, config, items):
    """A renamed fault test must not quietly drop out of the closing table."""
    ids = {_key(i.nodeid) for i in items}
    mods = {k.split("::")[0] for k in ids}
    lost = [k for k in FAULTS if k.split("::")[0] in mods and k not in ids and not config.getoption("-k")]
    if lost:
        raise pytest.UsageError(f"fault tests named in conftest.FAULTS not collected: {lost}")
    have = defaultdict(set)
    for i in items:
        for m in i.iter_markers("gate"):
            name, side = m.args
            if name not in GATES or side not in ("past", "inside"):
                raise pytest.UsageError(f"{i.nodeid}: gate({name!r}, {side!r}) is not in tests/cases/gates.yaml "
                                        "or side is not past | inside")
            _state["gate_items"][_key(i.nodeid)] = (name, side)
            have[name].add(side)
    whole = not config.getoption("-k") and all(Path(a).resolve() == Path(__file__).parent.resolve()
                                               for a in config.args)
    _state["whole"] = whole
    if whole:   # the whole suite: every gate has both cases
        short = [f"{g} ({', '.join(sorted({'past', 'inside'} - have[g]))})" for g in GATES
                 if have[g] != {"past", "inside"}]
        if short:
            raise pytest.UsageError(f"gates without a just-past and a just-inside case: {short}")
