"""Tests of the reader of the gain logic's flow figures (flow/figures.py)."""

import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures as f  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


# ---- one corner's report ---------------------------------------------------------------

def test_corner_slacks_known():
    assert f.corner_slacks(case("flow_corner_slow.txt")) == pytest.approx((4.5498, 0.7802), abs=1e-6)
    assert f.corner_slacks(case("flow_corner_fast.txt")) == pytest.approx((6.7334, 0.1040), abs=1e-6)


def test_corner_slacks_negative_kept():
    setup, hold = f.corner_slacks(case("flow_corner_violated.txt"))
    assert setup == pytest.approx(-0.3120, abs=1e-6)   # worst of -0.3120 and 7.9423
    assert hold == pytest.approx(-0.1435, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_corner_garbled.txt", "flow_corner_nohold.txt"])
def test_corner_slacks_bad_report_fails(name):
    with pytest.raises(f.FlowError):
        f.corner_slacks(case(name))


def test_corner_slacks_empty_fails():
    with pytest.raises(f.FlowError):
        f.corner_slacks("")


def test_corner_slacks_verdict_must_match_sign():
    text = case("flow_corner_slow.txt").replace("0.7802 (MET)", "0.7802 (VIOLATED)")
    with pytest.raises(f.FlowError):
        f.corner_slacks(text)


# ---- worst over the corners ---------------------------------------------------------------

def test_worst_over_both_orders():
    a = {"slow": (1.0, 0.5), "fast": (3.0, 0.2)}
    b = {"slow": (3.0, 0.2), "fast": (1.0, 0.5)}
    assert f.worst_over(a) == (1.0, 0.2)
    assert f.worst_over(b) == (1.0, 0.2)


def test_worst_over_negative():
    assert f.worst_over({"slow": (-0.4, 0.3), "fast": (0.2, -0.05)}) == (-0.4, -0.05)


def test_worst_over_missing_corner_fails():
    with pytest.raises(f.FlowError):
        f.worst_over({"slow": (1.0, 0.5)})


# ---- route violations and period ------------------------------------------------------

def test_drc_count():
    assert f.drc_count(case("flow_drc_11.txt")) == 11
    assert f.drc_count("") == 0


def test_drc_garbled_fails():
    with pytest.raises(f.FlowError):
        f.drc_count(case("flow_drc_garbled.txt"))


def test_period():
    assert f.period_ns(case("flow_final.sdc")) == 10.0
    with pytest.raises(f.FlowError):
        f.period_ns("# no clock\n")


@pytest.mark.parametrize("bad", [{}, {"k": "0"}, {"k": None}, {"k": True}])
def test_metric_missing_or_not_a_number_fails(bad):
    with pytest.raises(f.FlowError):
        f.metric(bad, "k")


# ---- a whole work tree -----------------------------------------------------------------

def work_tree(root, setup_ws=4.5498, hold_ws=0.1040, drc=0, antenna=0, drop=None):
    d = {k: os.path.join(root, k, f.DESIGN) for k in ("reports", "logs", "results")}
    for p in d.values():
        os.makedirs(p)
    for c in f.CORNERS:
        shutil.copy(os.path.join(CASES, "flow_corner_%s.txt" % c),
                    os.path.join(d["reports"], "6_corner_%s.rpt" % c))
    drc_text = case("flow_drc_11.txt") if drc == 11 else ""
    with open(os.path.join(d["reports"], "5_route_drc.rpt"), "w") as fh:
        fh.write(drc_text)
    shutil.copy(os.path.join(CASES, "flow_final.sdc"), os.path.join(d["results"], "6_final.sdc"))
    with open(os.path.join(d["logs"], "6_report.json"), "w") as fh:
        json.dump({"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}, fh)
    with open(os.path.join(d["logs"], "5_2_route.json"), "w") as fh:
        json.dump({"detailedroute__route__drc_errors": drc,
                   "detailedroute__antenna__violating__nets": antenna}, fh)
    if drop:
        os.remove(os.path.join(root, drop))
    return str(root)


def _tree_with_drc_metric(root, n):
    path = work_tree(root)
    with open(os.path.join(path, "logs", f.DESIGN, "5_2_route.json"), "w") as fh:
        json.dump({"detailedroute__route__drc_errors": n,
                   "detailedroute__antenna__violating__nets": 0}, fh)
    return path


def test_figures_of_a_tree(tmp_path):
    got = f.figures(work_tree(tmp_path, drc=11, antenna=2))
    assert got["period_ns"] == 10.0
    assert got["setup_slack_ns"] == pytest.approx(4.5498, abs=1e-6)   # slow's, not fast's 6.7334
    assert got["hold_slack_ns"] == pytest.approx(0.1040, abs=1e-6)    # fast's, not slow's 0.7802
    assert got["route_violations"] == 13


def test_figures_metric_disagreeing_fails(tmp_path):
    with pytest.raises(f.FlowError):
        f.figures(work_tree(tmp_path, hold_ws=0.7802))


def test_figures_drc_metric_disagreeing_fails(tmp_path):
    with pytest.raises(f.FlowError):
        f.figures(_tree_with_drc_metric(tmp_path, 3))



@pytest.mark.parametrize("drop", [
    os.path.join("reports", f.DESIGN, "6_corner_fast.rpt"),
    os.path.join("reports", f.DESIGN, "5_route_drc.rpt"),
    os.path.join("logs", f.DESIGN, "6_report.json"),
    os.path.join("logs", f.DESIGN, "5_2_route.json"),
    os.path.join("results", f.DESIGN, "6_final.sdc"),
])
def test_main_missing_file_fails_and_prints_no_figure(tmp_path, capsys, drop):
    assert f.main(["figures.py", work_tree(tmp_path, drop=drop)]) == 1
    assert capsys.readouterr().out == ""


def test_main_garbled_json_fails(tmp_path, capsys):
    path = work_tree(tmp_path)
    with open(os.path.join(path, "logs", f.DESIGN, "6_report.json"), "w") as fh:
        fh.write("{\"finish__timing__setup__ws\": 4.5")
    assert f.main(["figures.py", path]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_four_lines(tmp_path, capsys):
    assert f.main(["figures.py", work_tree(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "period_ns = 10",
        "setup_slack_ns = 4.5498",
        "hold_slack_ns = 0.1040",
        "route_violations = 0",
    ]
