"""Known-answer tests of the time-step record's comparison (runs/accuracy.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "runs"))
import accuracy as acc  # noqa: E402


def spec(tmp_path, label, corner, post, run=""):
    d = tmp_path / label / "function" / corner
    d.mkdir(parents=True)
    (d / "post.log").write_text(post)
    (d / "run.log").write_text(run)
    return str(tmp_path / label)


POST = "gain_err_db = 0.110\nx1_exc_mv = 239.4\nx2_exc_mv = 101.1\nw2_settle_mv = 0.0504\n"


def test_figures_read_name_value_lines_only(tmp_path):
    d = spec(tmp_path, "a", "tt", POST + "zvpost function: noise\n", run="Note: x = y\n")
    f = acc.figures(os.path.join(d, "function", "tt"))
    assert f == {"gain_err_db": 0.110, "x1_exc_mv": 239.4, "x2_exc_mv": 101.1,
                 "w2_settle_mv": 0.0504}


def test_within_resolution(tmp_path):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST.replace("0.110", "0.119").replace("239.4", "250.0"))
    lines, ok = acc.record("function", ["tt"], [("before", a), ("after", b)])
    assert ok
    assert "| x1_exc_mv | 5% | 239.4 | 250 | 4.4% |" in lines


@pytest.mark.parametrize("gain", ["0.121", "0.099"])
def test_a_gain_moved_by_more_than_0p01_db_is_caught_either_way(tmp_path, gain):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST.replace("0.110", gain))
    lines, ok = acc.record("function", ["tt"], [("before", a), ("after", b)])
    assert not ok
    assert any(r.startswith("| gain_err_db |") and r.endswith(" NO |") for r in lines)


def test_halved_excursion_is_caught(tmp_path):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST)
    c = spec(tmp_path, "c", "tt", POST.replace("101.1", "50.55"))
    lines, ok = acc.record("function", ["tt"], [("before", a), ("after", b), ("half", c)])
    assert not ok
    row = [r for r in lines if r.startswith("| x2_exc_mv |")][0]
    assert row.endswith("| 0% | 50% NO |")


def test_missing_figure_fails(tmp_path):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST.replace("w2_settle_mv = 0.0504\n", ""))
    with pytest.raises(acc.AccuracyError):
        acc.record("function", ["tt"], [("before", a), ("after", b)])


def test_missing_corner_fails(tmp_path):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST)
    assert acc.main(["accuracy.py", str(tmp_path / "o.md"), "t", "function", "tt,ss_hot",
                     f"x={a}", f"y={b}"]) == 1
    assert not (tmp_path / "o.md").exists()


def test_main_writes_a_failed_record_and_exits_1(tmp_path):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST.replace("0.0504", "0.06"))
    assert acc.main(["accuracy.py", str(tmp_path / "o.md"), "t", "function", "tt",
                     f"x={a}", f"y={b}"]) == 1
    assert "NO" in (tmp_path / "o.md").read_text()


def test_main_adds_notes(tmp_path):
    a = spec(tmp_path, "a", "tt", POST)
    b = spec(tmp_path, "b", "tt", POST)
    assert acc.main(["accuracy.py", str(tmp_path / "o.md"), "t", "function", "tt",
                     f"x={a}", "note:why the columns differ", f"y={b}"]) == 0
    assert "\nwhy the columns differ\n" in (tmp_path / "o.md").read_text()


OVL = ("c35_base1us_mv = -144.0\nc35_base5us_mv = -30.0\nbase1us_max_mv = 144.0\nbase1us_code = 35\n"
       "c35_recovered = 1\nc35_recover_us = 12.0\nc35_w1_max_v = 1.02\n")


@pytest.mark.parametrize("change, caught", [("-144.0", False), ("-144.4", False), ("-144.6", True),
                                            ("-143.4", True)])
def test_overload_baseline_held_to_half_a_millivolt(tmp_path, change, caught):
    def ovl(label, post):
        d = tmp_path / label / "overload" / "tt"
        d.mkdir(parents=True)
        (d / "post.log").write_text(post)
        return str(tmp_path / label)
    a = ovl("a", OVL)
    b = ovl("b", OVL.replace("c35_base1us_mv = -144.0", f"c35_base1us_mv = {change}"))
    lines, ok = acc.record("overload", ["tt"], [("after", a), ("halved", b)])
    assert ok is not caught
    assert any(r.startswith("| c35_recovered |") for r in lines)


def test_overload_recovery_lost_is_caught(tmp_path):
    a = tmp_path / "a" / "overload" / "tt"
    b = tmp_path / "b" / "overload" / "tt"
    a.mkdir(parents=True)
    b.mkdir(parents=True)
    (a / "post.log").write_text(OVL)
    (b / "post.log").write_text(OVL.replace("c35_recover_us = 12.0", "c35_recover_gt_us = 14.5"))
    with pytest.raises(acc.AccuracyError):
        acc.record("overload", ["tt"], [("after", str(tmp_path / "a")), ("halved", str(tmp_path / "b"))])
