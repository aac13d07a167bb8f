"""The offset row's sigma at the corners that signoff leaves out (benches/post/offset_corners.py)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import offset_corners as oc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "offset_corners")
RUN = os.path.join(CASES, "run")


def test_sigma_known_answer():
    # 1, 2, 3 has sample sigma 1 (n - 1); 0, 4, 8 has 4; a population sigma would give 0.816 and 3.27
    got = dict(oc.judge(RUN, ["ss_hot", "ff_cold"], 3))
    assert got["ss_hot"] == pytest.approx(1.0, rel=1e-9)
    assert got["ff_cold"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("corners", ["ss_hot,ff_cold", "ff_cold,ss_hot"])
def test_worst_corner_in_both_orders(corners, capsys):
    assert oc.main(["x", RUN, corners, "3", os.path.join(CASES, "limits.toml")]) == 1
    out = capsys.readouterr().out
    assert "worst 4 mV at ff_cold" in out


def test_passes_under_a_wider_limit(capsys):
    assert oc.main(["x", RUN, "ss_hot,ff_cold", "3", os.path.join(CASES, "limits_wide.toml")]) == 0


def test_limit_read_from_the_locked_file():
    assert oc.row_max(os.path.join(ROOT, "signoff", "vga.limits.toml")) == 2.5


@pytest.mark.parametrize("args", [
    [RUN, "ss_hot,tt", "3"],             # a corner with no samples
    [RUN, "ss_hot", "4"],                # fewer samples than asked
    [os.path.join(CASES, "garbled"), "tt", "2"],  # a figure that is not a number
    [os.path.join(CASES, "none"), "tt", "2"],     # no folder
])
def test_cannot_judge_fails(args):
    assert oc.main(["x", *args, os.path.join(CASES, "limits.toml")]) == 1
