"""The cases an issue puts in the shared cases folder (`../shared/cases/<name>/` beside the checkout, as in CI).

case_file() returns the path of one file of a case; a case folder or file that is not there fails the test that
asked for it (never a skip: a case that cannot be read is a check that did not run)."""
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parents[1].parent / "shared" / "cases"


def case_file(case: str, name: str) -> Path:
    p = CASES / case / name
    if not p.is_file():
        pytest.fail(f"shared case {case}: {p} is not there (the shared folder sits beside the checkout)")
    return p
