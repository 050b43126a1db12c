import subprocess

import pytest

from nodeshift import provenance
from nodeshift.provenance import ProvenanceError, changed_paths, check_stamp, one_commit, tree_state

RUN = {"command": "nodeshift run", "commit": "0123abcd4567", "clean": True}


def git(root, *arguments):
    subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "nodeshift", "GIT_AUTHOR_EMAIL": "nodeshift@localhost",
                        "GIT_COMMITTER_NAME": "nodeshift", "GIT_COMMITTER_EMAIL": "nodeshift@localhost",
                        "PATH": "/usr/bin:/bin", "HOME": str(root)})


@pytest.fixture
def checkout(tmp_path):
    for folder in ("nodeshift", "lib", "grids"):
        (tmp_path / folder).mkdir()
    (tmp_path / "nodeshift" / "sampler.py").write_text("POINTS = 8\n")
    (tmp_path / "lib" / "cell.lib").write_text("library (a) { }\n")
    (tmp_path / "grids" / "cell.json").write_text("{}\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


# TREE STATE

def test_clean_checkout(checkout):
    commit, clean = tree_state(checkout)
    assert clean and len(commit) == 12


def test_changed_source_is_unclean(checkout):
    (checkout / "nodeshift" / "sampler.py").write_text("POINTS = 9\n")
    assert tree_state(checkout)[1] is False


def test_untracked_source_is_unclean(checkout):
    (checkout / "nodeshift" / "extra.py").write_text("")
    assert tree_state(checkout)[1] is False


def test_changed_outputs_keep_the_tree_clean(checkout):
    (checkout / "lib" / "cell.lib").write_text("library (b) { }\n")
    (checkout / "grids" / "new.json").write_text("{}\n")
    assert tree_state(checkout)[1] is True


def test_outside_a_checkout(tmp_path):
    assert tree_state(tmp_path) == (provenance.UNRECORDED, False)


def test_stamp_names_the_command(checkout):
    stamp = provenance.stamp("nodeshift run sdfxtp_1", checkout)
    assert stamp["command"] == "nodeshift run sdfxtp_1" and stamp["clean"] is True


def test_status_lines():
    status = " M lib/cell.lib\n?? reports/new.md\nR  grids/a.json -> nodeshift/a.py\n M doc/step_study.md\n"
    assert changed_paths(status) == ["nodeshift/a.py"]
    assert changed_paths(" M doc/design_review.rst\n") == ["doc/design_review.rst"]

    # Names that only begin like an output folder are sources
    assert changed_paths("?? library/a.py\n M gridsearch.py\n M reports\n") == ["library/a.py", "gridsearch.py",
                                                                                   "reports"]


def test_garbled_status_line_fails():
    with pytest.raises(ProvenanceError, match="is not 'XY path'"):
        changed_paths("MM\n")


# ONE COMMIT

@pytest.mark.parametrize("order", [1, -1])
def test_mixed_commits_refused_in_both_orders(order):
    runs = [("result.json", RUN), ("holdout.csv", {**RUN, "commit": "89abcdef0123"})][::order]
    with pytest.raises(ProvenanceError, match="from 2 commits"):
        one_commit(dict(runs))


def test_one_commit():
    assert one_commit({"result.json": RUN, "holdout.csv": dict(RUN)}) == RUN["commit"]


@pytest.mark.parametrize("change, message", [
    ({"clean": False}, "with uncommitted changes"),
    ({"commit": provenance.UNRECORDED}, "outside a git checkout"),
    ({"commit": "two words"}, "is not one word"),
    ({"command": ""}, "is not one line"),
    ({"clean": "yes"}, "clean flag"),
])
def test_bad_run_refused(change, message):
    with pytest.raises(ProvenanceError, match=message):
        one_commit({"result.json": RUN, "holdout.csv": {**RUN, **change}})


def test_no_runs_refused():
    with pytest.raises(ProvenanceError, match="no run"):
        one_commit({})


def test_missing_run_refused():
    with pytest.raises(ProvenanceError, match="records no run"):
        check_stamp(None, "result.json")


def test_digest_of_missing_file_fails(tmp_path):
    with pytest.raises(ProvenanceError, match="not found"):
        provenance.digest(tmp_path / "result.json")
