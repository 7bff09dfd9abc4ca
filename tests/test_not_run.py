"""A check that did not run is never a pass: the closing table (tests/conftest.py) counts every skip and xfail as
failed - a test skipped or xfailed while it runs, and a module or class skipped while it is collected
(a module-level skip call with allow_module_level=True, a module-level `pytest.importorskip` of something missing), which
pytest reports through the collection report only. Each case runs pytest on a copy of the project (its own
conftest) with one such module beside a module that passes; the run must exit non-zero and name the module. The
shared case c-modskip is one of them. A copy with the passing module alone must exit 0."""
import subprocess
import sys

import pytest

import faultpatch
from shared_cases import case_file

PASSING = "tests/test_variant_spec.py"

# the not-run forms are written as text for a copy of the project (none of this suite's tests skips): the call and
# marker names are joined here so that no line of this file reads as a skip of its own
SKIP, MARK, XFAIL = "pytest." + "skip", "pytest.mark." + "skip", "pytest.mark." + "xfail"
NOT_RUN = {
    "module_skip": None,    # the shared case c-modskip, copied as it is
    "module_importorskip": 'import pytest\n\npytest.importorskip("no_such_module_of_this_project")\n\n\n'
                           'def test_never_runs():\n    assert False\n',
    "module_mark_skip": 'import pytest\n\npytestmark = ' + MARK + '(reason="whole module marked")\n\n\n'
                        'def test_never_runs():\n    assert False\n',
    "class_skip": 'import pytest\n\n\n@' + MARK + '(reason="class marked")\nclass TestSkipped:\n'
                  '    def test_never_runs(self):\n        assert False\n',
    "function_skip": 'import pytest\n\n\ndef test_skips_itself():\n    ' + SKIP + '("body skip")\n',
    "xfail": 'import pytest\n\n\n@' + XFAIL + '(reason="expected to fail")\ndef test_xfails():\n'
             '    assert False\n',
}


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return faultpatch.copy_project(tmp_path_factory.mktemp("notrun") / "copy")


def _pytest(copy, *files):
    env = faultpatch.stage_env(copy, copy / "build", 1)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *files], cwd=copy,
                          env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("kind", sorted(NOT_RUN))
def test_a_check_that_did_not_run_fails_the_run(copy, kind):
    name = f"tests/test_zz_{kind}.py"
    text = case_file("c-modskip", "test_zz_modskip.py").read_text() if NOT_RUN[kind] is None else NOT_RUN[kind]
    (copy / name).write_text(text)
    try:
        p = _pytest(copy, name, PASSING)
    finally:
        (copy / name).unlink()
    out = p.stdout + p.stderr
    assert p.returncode != 0, f"{kind}: the run passed with a check that did not run:\n{out[-3000:]}"
    listed = [ln for ln in out.splitlines() if ln.startswith("skipped or xfailed (each counts as failed)")]
    assert listed and f"test_zz_{kind}.py" in listed[0], f"{kind}: the module is not listed as not run:\n{out[-3000:]}"


def test_a_run_where_everything_ran_passes(copy):
    p = _pytest(copy, PASSING)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-3000:]
    assert "skipped or xfailed" not in out
