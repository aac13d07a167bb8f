"""Each time-step variant (runs/halfstep/BENCH.patch) still applies to its bench, unfuzzed, and
halves both the print step and the maximum step of every transient it touches."""

import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PATCHES = sorted(glob.glob(os.path.join(ROOT, "runs", "halfstep", "*.patch")))
TRAN = re.compile(r"^([-+])\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
UNIT = {"n": 1e-9, "u": 1e-6, "p": 1e-12}


def seconds(text):
    return float(text[:-1]) * UNIT[text[-1]] if text[-1] in UNIT else float(text)


@pytest.mark.parametrize("patch", PATCHES, ids=[os.path.basename(p) for p in PATCHES])
def test_halfstep_patch_applies_and_halves(tmp_path, patch):
    bench = os.path.basename(patch)[:-len(".patch")]
    deck = os.path.join(ROOT, "benches", bench + ".sp")
    os.makedirs(tmp_path / "benches")
    shutil.copy(deck, tmp_path / "benches")
    with open(patch) as fh:
        proc = subprocess.run(["patch", "-p1", "-s", "--fuzz=0", "--dry-run"], cwd=tmp_path,
                              stdin=fh, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    old = [m.groups()[1:] for m in map(TRAN.match, open(patch)) if m and m.group(1) == "-"]
    new = [m.groups()[1:] for m in map(TRAN.match, open(patch)) if m and m.group(1) == "+"]
    assert old and len(old) == len(new)
    for o, n in zip(old, new):
        assert seconds(n[0]) == pytest.approx(seconds(o[0]) / 2)      # print step
        assert seconds(n[3]) == pytest.approx(seconds(o[3]) / 2)      # maximum step
        assert n[1:3] == o[1:3]                                       # same stop, same start
