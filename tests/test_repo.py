import ast
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from nodeshift.pending import PendingError, read_pending

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"

MAIN_COMMAND = "python3 -m venv .venv && .venv/bin/pip install . && .venv/bin/nodeshift run"
TEST_COMMAND = "bash tests/run.sh"

# Bars of the specification that a limits file may tighten but never loosen
SPEC_LIMITS = {
    "arc_error_pct": 5,
    "arc_error_ps": 2,
    "reference_extracted_pct": 10,
    "reference_plain_pct": 25,
    "rebuilt_percent": 1,
}


class RepoError(Exception):
    pass


# LIMITS

def read_limits(path: Path) -> dict:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RepoError(f"{path.name}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RepoError(f"{path.name}: not TOML ({error})") from None

    if data.get("kind") != "models":
        raise RepoError(f"{path.name}: kind is {data.get('kind')!r}, not 'models'")
    if data.get("kit") != "sky130hd":
        raise RepoError(f"{path.name}: kit is {data.get('kit')!r}, not 'sky130hd'")

    limits = data.get("limits", {})
    for key, bar in SPEC_LIMITS.items():
        if key not in limits:
            raise RepoError(f"{path.name}: limits.{key} missing")
        if limits[key] > bar:
            raise RepoError(f"{path.name}: limits.{key} = {limits[key]} is looser than {bar}")
    return data


@pytest.mark.parametrize("name", ["seq_sample", "seq_library"])
def test_locked_limits_parse(name):
    read_limits(SIGNOFF / f"{name}.limits.toml")


def test_configurations_include_their_own_limits():
    configurations = [path for path in SIGNOFF.glob("*.toml") if not path.name.endswith(".limits.toml")]
    assert configurations
    for path in configurations:
        data = tomllib.loads(path.read_text())
        assert data["include"] == f"signoff/{path.stem}.limits.toml"
        assert (ROOT / data["include"]).is_file()


def test_limits_just_past_a_bar_refused(tmp_path):
    path = tmp_path / "loose.limits.toml"
    text = (SIGNOFF / "seq_sample.limits.toml").read_text()
    path.write_text(text.replace("arc_error_pct = 5", "arc_error_pct = 5.01"))
    with pytest.raises(RepoError, match="arc_error_pct = 5.01 is looser"):
        read_limits(path)


def test_limits_missing_or_garbled_refused(tmp_path):
    with pytest.raises(RepoError, match="missing"):
        read_limits(tmp_path / "none.limits.toml")

    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('kind = "models"\nkit = sky130hd\n')
    with pytest.raises(RepoError, match="not TOML"):
        read_limits(garbled)

    other_kit = tmp_path / "other.limits.toml"
    other_kit.write_text('kind = "models"\nkit = "nokit"\n[limits]\n')
    with pytest.raises(RepoError, match="kit is 'nokit'"):
        read_limits(other_kit)

    short = tmp_path / "short.limits.toml"
    short.write_text('kind = "models"\nkit = "sky130hd"\n[limits]\narc_error_pct = 5\n')
    with pytest.raises(RepoError, match="arc_error_ps missing"):
        read_limits(short)


# PENDING

def test_pending_rows_well_formed():
    rows = read_pending((SIGNOFF / "pending").read_text())
    assert rows


@pytest.mark.parametrize("text, message", [
    ("seq_sample:faults:x reason", "not 'KEY  reason'"),
    ("seq_sample:faults:x  ", "not 'KEY  reason'"),
    ("  seq_sample:faults:x  reason", "not 'KEY  reason'"),
    ("nodeshift  reason", "not NAME:CHECK"),
    ("nodeshift::dictionary  reason", "not NAME:CHECK"),
    ("a:b  one\na:b  two", "stands twice"),
    ("seq_sample:arcs  over 5%", "accuracy check"),
    ("seq_sample:reference  median 12%", "accuracy check"),
    ("seq_sample:arcs:sky130_fd_sc_hd__dlxtp_1/D  over", "accuracy check"),
    ("nodeshift:holdout:sdfxtp_1  over 5 ps", "accuracy check"),
    ("seq_sample:goals:kit_median  over", "accuracy check"),
])
def test_pending_garbled_rows_refused(text, message):
    with pytest.raises(PendingError, match=message):
        read_pending(text)


def test_pending_separator_of_two_spaces_accepted():
    assert read_pending("seq_sample:faults:d_scd_swapped  not caught yet") == {
        "seq_sample:faults:d_scd_swapped": "not caught yet"}


# COMMANDS

def test_readme_gives_both_commands():
    readme = (ROOT / "README.md").read_text()
    assert MAIN_COMMAND in readme
    assert TEST_COMMAND in readme


def test_ci_runs_the_readme_test_command():
    lines = (ROOT / ".ci" / "run").read_text().splitlines()
    assert TEST_COMMAND in (line.strip() for line in lines)


def test_ci_scripts_never_name_the_shared_folder():
    for path in (ROOT / ".ci" / "run", ROOT / "tests" / "run.sh"):
        text = path.read_text()
        assert "../shared" not in text and "shared/lock" not in text


# PLANTED FAULTS

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_patch_is_listed():
    config = tomllib.loads((SIGNOFF / "seq_sample.toml").read_text())
    listed = {Path(fault["patch"]).name for fault in config["fault"]}
    assert FAULTS
    assert {path.name for path in FAULTS} == listed


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.name)
def test_fault_patch_says_so_and_applies(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_inverted_when_is_judged_by_the_sensitisation_rule():
    # signoff notes a setup or hold that no input sequence can show instead of failing it, and its manual
    # leaves such notes to the project, so only our rule may be expected to catch this patch
    config = tomllib.loads((SIGNOFF / "seq_sample.toml").read_text())
    planted = [fault for fault in config["fault"] if Path(fault["patch"]).name == "sce_when_inverted.patch"]
    assert planted
    for fault in planted:
        assert "fails" not in fault, fault
        assert fault["command"].startswith("nodeshift when-check"), fault
    rows = read_pending((SIGNOFF / "pending").read_text())
    assert not [key for key in rows if key.startswith("seq_sample:faults:sce_when_inverted")]


# PACKAGE LAYOUT

CLASS_LINES = 400


def layout_problems(name: str, source: str) -> list[str]:
    """Imports of the command line and classes longer than CLASS_LINES in one module's source."""
    problems = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.module == "nodeshift.cli":
            problems.append(f"{name} imports nodeshift.cli")
        if isinstance(node, ast.ImportFrom) and node.module == "nodeshift" and any(
                alias.name == "cli" for alias in node.names):
            problems.append(f"{name} imports nodeshift.cli")
        if isinstance(node, ast.Import) and any(alias.name == "nodeshift.cli" for alias in node.names):
            problems.append(f"{name} imports nodeshift.cli")
        if isinstance(node, ast.ClassDef) and node.end_lineno - node.lineno + 1 > CLASS_LINES:
            problems.append(f"{name} class {node.name} has {node.end_lineno - node.lineno + 1} lines")
    return problems


def test_nothing_imports_the_command_line_and_classes_stay_short():
    modules = sorted((ROOT / "nodeshift").glob("*.py"))
    assert modules
    problems = [problem for path in modules if path.name != "cli.py"
                for problem in layout_problems(path.name, path.read_text())]
    assert problems == []


def class_source(lines: int) -> str:
    return "class Long:\n" + "    x = 1\n" * (lines - 1)


@pytest.mark.parametrize("source, found", [
    (class_source(CLASS_LINES), []),
    (class_source(CLASS_LINES + 1), [f"m.py class Long has {CLASS_LINES + 1} lines"]),
    ("from nodeshift.cli import main\n", ["m.py imports nodeshift.cli"]),
    ("from nodeshift import cli\n", ["m.py imports nodeshift.cli"]),
    ("import nodeshift.cli\n", ["m.py imports nodeshift.cli"]),
    ("from nodeshift import paths\n", []),
])
def test_layout_problems_found(source, found):
    assert layout_problems("m.py", source) == found


def test_layout_of_garbled_source_fails():
    with pytest.raises(SyntaxError):
        layout_problems("m.py", "class (:\n")
