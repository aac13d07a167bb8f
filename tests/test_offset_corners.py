"""The offset row's sigma at the corners that signoff leaves out (benches/post/offset_corners.py)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import offset_corners as oc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "offset_corners")


@pytest.fixture(scope="module")
def trees(tmp_path_factory):
    """The sample folders of tests/cases/offset_corners/samples.txt, written as a run's tree."""
    top = tmp_path_factory.mktemp("offset_corners")
    for line in open(os.path.join(CASES, "samples.txt")):
        if not line.strip() or line.startswith("#"):
            continue
        tree, folder, figure = line.rstrip("\n").split(" ", 2)
        d = top / tree / "spec" / "offset" / folder
        d.mkdir(parents=True, exist_ok=True)
        with open(d / "post.log", "a") as fh:
            fh.write(figure + "\n")
    return str(top)


def test_sigma_known_answer(trees):
    # 1, 2, 3 has sample sigma 1 (n - 1); 0, 4, 8 has 4; a population sigma would give 0.816 and 3.27
    got = dict(oc.judge(os.path.join(trees, "run"), ["ss_hot", "ff_cold"], 3))
    assert got["ss_hot"] == pytest.approx(1.0, rel=1e-9)
    assert got["ff_cold"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("corners", ["ss_hot,ff_cold", "ff_cold,ss_hot"])
def test_worst_corner_in_both_orders(corners, capsys, trees):
    assert oc.main(["x", os.path.join(trees, "run"), corners, "3", os.path.join(CASES, "limits.toml")]) == 1
    out = capsys.readouterr().out
    assert "worst 4 mV at ff_cold" in out


def test_passes_under_a_wider_limit(capsys, trees):
    assert oc.main(["x", os.path.join(trees, "run"), "ss_hot,ff_cold", "3", os.path.join(CASES, "limits_wide.toml")]) == 0


def test_limit_read_from_the_locked_file():
    assert oc.row_max(os.path.join(ROOT, "signoff", "vga.limits.toml")) == 2.5


@pytest.mark.parametrize("args", [
    ["run", "ss_hot,tt", "3"],           # a corner with no samples
    ["run", "ss_hot", "4"],              # fewer samples than asked
    ["garbled", "tt", "2"],              # a figure that is not a number
    ["none", "tt", "2"],                 # no folder
])
def test_cannot_judge_fails(args, trees):
    assert oc.main(["x", os.path.join(trees, args[0]), *args[1:], os.path.join(CASES, "limits.toml")]) == 1
