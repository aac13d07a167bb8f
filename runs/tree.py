"""The state of the tree a record is made from: its commit, and each change on top of it.

usage:  python3 runs/tree.py      prints e.g. "commit 3454a47, a clean tree", or
        "commit 3454a47 with 2 changed tracked files (Makefile, doc/failures.md) and 1
        untracked file (runs/new.py)"; exits 1 without a printed line where git cannot tell.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHOWN = 6               # paths named in full; beyond them, how many more


class TreeError(Exception):
    pass


def _git(root, *args):
    try:
        proc = subprocess.run(["git", "-C", root, *args], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise TreeError(f"git {' '.join(args)}: {exc}")
    if proc.returncode != 0:
        raise TreeError(f"git {' '.join(args)}: {proc.stderr.strip() or 'exit status %d' % proc.returncode}")
    return proc.stdout


def _files(n, kind, paths):
    names = ", ".join(paths[:SHOWN]) + (f" and {len(paths) - SHOWN} more" if len(paths) > SHOWN else "")
    return f"{n} {kind} file{'s' if n != 1 else ''} ({names})"


def parse_status(text):
    """(changed tracked paths, untracked paths) from `git status --porcelain -z`."""
    changed, untracked = [], []
    fields = text.split("\0")
    i = 0
    while i < len(fields):
        f = fields[i]
        i += 1
        if not f:
            continue
        if len(f) < 4 or f[2] != " ":
            raise TreeError(f"an unparsed status entry: {f!r}")
        code, path = f[:2], f[3:]
        if code == "??":
            untracked.append(path)
        elif code == "!!":
            continue
        else:
            changed.append(path)
            if "R" in code or "C" in code:
                i += 1          # a rename's or copy's source path follows
    return changed, untracked


def describe(root=ROOT):
    head = _git(root, "rev-parse", "--short", "HEAD").strip()
    if not head:
        raise TreeError("git rev-parse printed no commit")
    changed, untracked = parse_status(_git(root, "status", "--porcelain", "-z"))
    if not changed and not untracked:
        return f"commit {head}, a clean tree"
    parts = []
    if changed:
        parts.append(_files(len(changed), "changed tracked", changed))
    if untracked:
        parts.append(_files(len(untracked), "untracked", untracked))
    return f"commit {head} with " + " and ".join(parts)


def main():
    try:
        print(describe())
    except TreeError as exc:
        print(f"tree: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
