"""Planted faults as patches applied to a copy of the project, never switches in the product.

Each file tests/faults/<name>.patch starts with a header of '# ' lines, then a unified diff (git's format, paths
a/... b/... from the checkout's root, or from a generated folder where `target:` says so):

    # DELIBERATE TEST BUG: ...                  (first line, always)
    # fault: what is broken, in the designer's words
    # breaks: what the patch changes
    # caught by: the check (and spec row) that must fail on it
    # target: sources | <a generated folder, e.g. the schematic netlist>

copy_project() copies the checkout's files (git's list: tracked and untracked-not-ignored) to a folder of the
test's own; apply() applies a patch there with `git apply` (a patch that does not apply is an error, never a
skip); run_stage() runs a `digitunebank` stage on the copy in a process of its own, importing the copy's
sources (PYTHONPATH), with its own build root and its own job queue (a queue inherited from this process would
run this checkout's code on its workers)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULT_DIR = Path(__file__).resolve().parent / "faults"
HEADER = "# DELIBERATE TEST BUG"
FIELDS = ("fault", "breaks", "caught by", "target")


class FaultError(RuntimeError):
    pass


@dataclass
class Fault:
    name: str
    path: Path
    fields: dict          # header field -> text
    diff: str             # the unified diff after the header

    @property
    def files(self) -> list:
        """Paths (after the a/ prefix) the diff changes."""
        return re.findall(r"^--- a/(\S+)", self.diff, re.M)


def names() -> list:
    return sorted(p.stem for p in FAULT_DIR.glob("*.patch"))


def load(name: str) -> Fault:
    """Read and validate tests/faults/<name>.patch: the header (first line HEADER, every field present) and a
    non-empty diff; anything else is an error."""
    path = FAULT_DIR / f"{name}.patch"
    if not path.is_file():
        raise FaultError(f"no fault patch {path}")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise FaultError(f"{path.name}: first line must start with '{HEADER}'")
    fields, i = {}, 0
    while i < len(lines) and lines[i].startswith("#"):
        m = re.match(r"#\s*([a-z ]+):\s*(.*)$", lines[i])
        if m and m.group(1) in FIELDS:
            fields[m.group(1)] = m.group(2).strip()
        elif lines[i].strip() != "#" and fields:   # continuation of the previous field
            last = list(fields)[-1]
            fields[last] += " " + lines[i].lstrip("#").strip()
        i += 1
    missing = [f for f in FIELDS if not fields.get(f)]
    if missing:
        raise FaultError(f"{path.name}: header lacks {', '.join(missing)}")
    diff = "\n".join(lines[i:]) + "\n"
    if not re.search(r"^--- a/\S+\n\+\+\+ b/\S+\n@@ ", diff, re.M):
        raise FaultError(f"{path.name}: no unified diff after the header")
    return Fault(name, path, fields, diff)


def project_files(root: Path = REPO) -> list:
    """The checkout's files as git lists them (tracked, and untracked that .gitignore does not hide)."""
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=root, check=True,
                         capture_output=True, text=True).stdout
    files = [f for f in out.split("\0") if f]
    if not files:
        raise FaultError(f"git lists no files in {root}")
    return files


def copy_project(dst: Path, root: Path = REPO) -> Path:
    """A copy of the checkout's files in dst (a fresh folder; an existing one is an error)."""
    dst = Path(dst)
    if dst.exists():
        raise FaultError(f"{dst} exists: a copy goes into a fresh folder")
    for f in project_files(root):
        src = root / f
        if not src.is_file():          # listed by git but deleted in the work tree
            continue
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / f)
    return dst


def apply(fault: Fault | str, root: Path) -> Fault:
    """Apply the fault's diff in root (git apply, every hunk exact); a patch that does not apply raises."""
    fault = load(fault) if isinstance(fault, str) else fault
    missing = [f for f in fault.files if not (Path(root) / f).is_file()]
    if missing:
        raise FaultError(f"{fault.name}: files to patch not in {root}: {missing}")
    p = subprocess.run(["git", "apply", "--verbose", "--whitespace=nowarn", "-"], cwd=root, input=fault.diff,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise FaultError(f"{fault.name}: patch does not apply in {root}:\n{p.stdout}{p.stderr}")
    return fault


def stage_env(copy: Path, build: Path, jobs: int) -> dict:
    """Environment for a stage on the copy: the copy's sources first on the path, its own build root, its own
    local job queue of `jobs` workers (no inherited scheduler address)."""
    env = {k: x for k, x in os.environ.items() if k not in ("DTB_SCHEDULER", "PYTHONPATH")}
    env.update(PYTHONPATH=str(Path(copy) / "src"), DTB_BUILD=str(build), DTB_JOBS=str(jobs))
    return env


def _env_checked(copy: Path, build: Path, jobs: int) -> dict:
    """stage_env, after checking that a process started with it imports the copy's package (otherwise the
    checkout's own code would run and the patch would reach nothing)."""
    env = stage_env(copy, build, jobs)
    where = subprocess.run([sys.executable, "-c", "import digitunebank; print(digitunebank.__file__)"],
                           cwd=copy, env=env, capture_output=True, text=True)
    got = Path(where.stdout.strip() or "/nonexistent").resolve()
    if where.returncode != 0 or Path(copy).resolve() not in got.parents:
        raise FaultError(f"the stage would not import the copy's sources (got {got}):\n{where.stderr}")
    return env


def _run(cmd: list, copy: Path, env: dict, log: Path | None, title: str) -> subprocess.CompletedProcess:
    p = subprocess.run(cmd, cwd=copy, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if log is not None:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(f"$ {title}\nexit {p.returncode}\n{p.stdout}\n{p.stderr}")
    return p


def run_stage(copy: Path, args: list, build: Path, jobs: int, log: Path | None = None) -> subprocess.CompletedProcess:
    """Run `python -m digitunebank.cli <args>` on the copy (its own sources, build root and job queue)."""
    env = _env_checked(copy, build, jobs)
    return _run([sys.executable, "-m", "digitunebank.cli", *args], copy, env, log, f"digitunebank {' '.join(args)}")


def run_python(copy: Path, body: str, build: Path, jobs: int, log: Path | None = None) -> dict:
    """Run a script on the copy (its own sources, build root and job queue): `body` is the code under
    `if __name__ == "__main__":` (the job queue's workers import the main module) and must bind `result` to a
    JSON-able value; returns it. A script that fails raises with its output."""
    import json
    import textwrap
    env = _env_checked(copy, build, jobs)
    script = Path(copy) / "_fault_run.py"
    script.write_text("import json\n\nif __name__ == '__main__':\n" + textwrap.indent(textwrap.dedent(body), "    ")
                      + "\n    print('RESULT_JSON ' + json.dumps(result, default=float))\n")
    p = _run([sys.executable, script.name], copy, env, log, f"python {script.name}")
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith("RESULT_JSON ")]
    if p.returncode != 0 or len(lines) != 1:
        raise FaultError(f"script on {copy} failed (exit {p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return json.loads(lines[0][len("RESULT_JSON "):])
