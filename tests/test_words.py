"""Words the project does not use in its files: the requirement is the figure asked for (a spec row's `stated`),
the specification is the project's limits and rows; no file calls either by another name. The scan covers src,
tests, docs, spec, variants, views, README and Makefile (git's file list), and is shown to find a planted word."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# spelt in pieces so that this file does not hold them: the specification's old name for the requirement, the
# coil's leads named as a person's, and a person doing what a command did
WORDS = ["bri" + "ef", "the le" + "ad's", "the le" + "ads", "ran by " + "hand", "measured by " + "hand",
         "checked by " + "hand", "counted by " + "hand", "labelled by " + "hand"]
PATTERN = re.compile(r"\b(" + "|".join(re.escape(w) for w in WORDS) + r")\b", re.I)
PARTS = ("src/", "tests/", "docs/", "spec/", "variants/", "views/", "README.md", "Makefile")


def _files(root: Path) -> list:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root, capture_output=True, text=True,
                         check=True).stdout.split()
    return [root / f for f in out if f.startswith(PARTS) and not f.endswith((".png", ".gds", ".patch"))]


def scan(root: Path) -> list:
    hits = []
    for f in _files(root):
        try:
            text = f.read_text()
        except (UnicodeDecodeError, FileNotFoundError):
            continue
        for n, line in enumerate(text.splitlines(), 1):
            if PATTERN.search(line):
                hits.append(f"{f.relative_to(root)}:{n}: {line.strip()[:100]}")
    return hits


def test_no_such_word_in_the_project():
    assert _files(ROOT), "git lists no files: the scan would pass on nothing"
    hits = scan(ROOT)
    assert not hits, "\n".join(hits)


@pytest.mark.parametrize("word", [WORDS[0], WORDS[1], WORDS[3]])
def test_the_scan_finds_a_planted_word(tmp_path, word):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "x.md").write_text(f"line one\nthe {word.upper()} of it\n")
    (tmp_path / "docs" / "ok.md").write_text("a briefcase is not the word\n")
    assert scan(tmp_path) == [f"docs/x.md:2: the {word.upper()} of it"]
