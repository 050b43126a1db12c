import hashlib
import shlex
import subprocess
import sys
from pathlib import Path

# Files that nodeshift itself writes into the tree; changes there do not make the tree unclean
OUTPUTS = ("lib/", "grids/", "dictionary/", "reports/", "doc/step_study.md", "doc/step_study.json", "doc/constraint_families.md")
UNRECORDED = "unrecorded"


class ProvenanceError(Exception):
    pass


def command_line() -> str:
    return "nodeshift " + " ".join(shlex.quote(word) for word in sys.argv[1:])


def _git(*arguments: str, root: Path | None = None) -> str | None:
    try:
        done = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True, cwd=root)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout


def changed_paths(status: str) -> list[str]:
    """Paths of `git status --porcelain` output that are not nodeshift's own outputs."""
    paths = []
    for line in status.splitlines():
        if len(line) < 4 or line[2] != " ":
            raise ProvenanceError(f"git status line {line!r} is not 'XY path'")
        path = line[3:].split(" -> ")[-1].strip('"')
        if not path.startswith(OUTPUTS):
            paths.append(path)
    return paths


def tree_state(root: Path | None = None) -> tuple[str, bool]:
    """Commit of HEAD and whether the tree has no change outside nodeshift's outputs."""
    head = _git("rev-parse", "--short=12", "HEAD", root=root)
    if not head or not head.strip():
        return UNRECORDED, False
    status = _git("status", "--porcelain", "--untracked-files=all", root=root)
    if status is None:
        return head.strip(), False
    return head.strip(), not changed_paths(status)


def commit() -> str:
    """The commit as one word, marked '-dirty' as git describe does when the tree has other changes."""
    head, clean = tree_state()
    return head if clean or head == UNRECORDED else f"{head}-dirty"


def stamp(command: str | None = None, root: Path | None = None) -> dict:
    commit, clean = tree_state(root)
    return {"command": command or command_line(), "commit": commit, "clean": clean}


def check_stamp(value, where: str) -> dict:
    if not isinstance(value, dict):
        raise ProvenanceError(f"{where} records no run (command, commit, clean)")
    command, commit, clean = value.get("command"), value.get("commit"), value.get("clean")
    if not isinstance(command, str) or not command.strip() or "\n" in command:
        raise ProvenanceError(f"{where}: the run's command {command!r} is not one line")
    if not isinstance(commit, str) or not commit or any(character.isspace() for character in commit):
        raise ProvenanceError(f"{where}: the run's commit {commit!r} is not one word")
    if not isinstance(clean, bool):
        raise ProvenanceError(f"{where}: the run's clean flag {clean!r} is not true or false")
    return value


def describe(value: dict) -> str:
    tree = "clean tree" if value["clean"] else "uncommitted changes"
    return f"{value['command']}, commit {value['commit']}, {tree}"


def one_commit(stamps: dict[str, dict]) -> str:
    """The single commit of a set of runs; a mix, an unrecorded commit or uncommitted changes are refused."""
    if not stamps:
        raise ProvenanceError("no run to take the commit from")
    for where, value in stamps.items():
        check_stamp(value, where)
        if value["commit"] == UNRECORDED:
            raise ProvenanceError(f"{where} was made outside a git checkout, so its commit is unrecorded")
        if not value["clean"]:
            raise ProvenanceError(f"{where} was made at commit {value['commit']} with uncommitted changes")
    commits = {value["commit"] for value in stamps.values()}
    if len(commits) > 1:
        listed = "; ".join(f"{where} at {value['commit']}" for where, value in sorted(stamps.items()))
        raise ProvenanceError(f"the figures come from {len(commits)} commits: {listed}")
    return commits.pop()


def sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def digest(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise ProvenanceError(f"{path} not found, so its digest can't be taken")
    return sha256(path.read_bytes())
