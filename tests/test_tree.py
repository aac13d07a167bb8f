"""runs/tree.py: the tree state a record names, on scratch repositories with known changes."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "runs"))
import tree  # noqa: E402


def git(repo, *args):
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t",
                    "-c", "commit.gpgsign=false", *args], check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / "b.txt").write_text("b\n")
    (tmp_path / ".gitignore").write_text("build/\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-qm", "one")
    return tmp_path


def head(repo):
    return subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


def test_clean_tree(repo):
    assert tree.describe(str(repo)) == f"commit {head(repo)}, a clean tree"


def test_ignored_files_leave_it_clean(repo):
    (repo / "build").mkdir()
    (repo / "build" / "x.spice").write_text("x\n")
    assert tree.describe(str(repo)).endswith(", a clean tree")


def test_changed_and_untracked_named(repo):
    (repo / "b.txt").write_text("b changed\n")
    (repo / "new.py").write_text("n\n")
    assert tree.describe(str(repo)) == (f"commit {head(repo)} with 1 changed tracked file (b.txt) "
                                        "and 1 untracked file (new.py)")


def test_deleted_and_staged_count_as_changed(repo):
    (repo / "a.txt").unlink()
    (repo / "c.txt").write_text("c\n")
    git(repo, "add", "c.txt")
    words = tree.describe(str(repo))
    assert "with 2 changed tracked files (" in words and "a.txt" in words and "c.txt" in words
    assert "untracked" not in words


def test_rename_is_one_change(repo):
    git(repo, "mv", "a.txt", "z.txt")
    assert tree.describe(str(repo)) == f"commit {head(repo)} with 1 changed tracked file (z.txt)"


def test_long_lists_are_cut(repo):
    for k in range(9):
        (repo / f"u{k}.txt").write_text("u\n")
    words = tree.describe(str(repo))
    assert "9 untracked files (" in words and "and 3 more)" in words


def test_not_a_repository_fails(tmp_path):
    with pytest.raises(tree.TreeError):
        tree.describe(str(tmp_path))


def test_garbled_status_fails():
    with pytest.raises(tree.TreeError):
        tree.parse_status("XYZ\0")


def test_command_line_prints_or_fails(tmp_path):
    ok = subprocess.run([sys.executable, os.path.join(ROOT, "runs", "tree.py")], capture_output=True,
                        text=True)
    assert ok.returncode == 0 and ok.stdout.startswith("commit ")
    copy = tmp_path / "runs"
    copy.mkdir()
    (copy / "tree.py").write_text(open(os.path.join(ROOT, "runs", "tree.py")).read())
    bad = subprocess.run([sys.executable, str(copy / "tree.py")], capture_output=True, text=True,
                         env={**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    assert bad.returncode == 1 and bad.stdout == "" and "tree:" in bad.stderr
