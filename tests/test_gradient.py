"""Known-answer tests of the gradient record's placement and factors (runs/gradient.py)."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "runs"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import gradient as gr  # noqa: E402
import merge_fingers as mf  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BOX = (0.0, 0.0, 100.0, 100.0)


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read().splitlines()


def placed(ext=None, flat=None, extr=None):
    return gr.positions(gr.ext_devices(ext or read("gradient_flat_ext.txt")),
                        flat or read("gradient_flat.spice"), extr or read("gradient_extracted.spice"))


def by_group(pos, lines):
    out = {}
    for i, p in pos.items():
        out.setdefault(gr.group_of(lines[i].split()), []).append(p)
    return out


def case(name):
    return next(c for c in gr.CASES if c[0] == name)


def test_gate_centres_in_um():
    lines = read("gradient_extracted.spice")
    g = by_group(placed(), lines)
    assert sorted(round(p[0], 6) for p in g["XMNSC"]) == [0.5, 10.5]
    assert [(p[0], p[1]) for p in g["XMPSC"]] == [pytest.approx((1.0, 55.0))]
    assert [(p[0], p[1]) for p in g["XMPR"]] == [pytest.approx((81.0, 55.0))]
    assert g["XMNSA"][0][2:4] == (5.0, 1.0)              # w, l of the finger


@pytest.mark.parametrize("name, want", [
    ("x_plus_1pct", {"XMPSC": 1 + 0.01 * (1 - 50) / 100, "XMPR": 1 + 0.01 * (81 - 50) / 100}),
    ("x_minus_1pct", {"XMPSC": 1 - 0.01 * (1 - 50) / 100, "XMPR": 1 - 0.01 * (81 - 50) / 100}),
    ("y_plus_1pct", {"XMPSC": 1 + 0.01 * (55 - 50) / 100, "XMNSA": 1 + 0.01 * (2.5 - 50) / 100}),
    ("x_plus_1pct_sources", {"XMPSC": 1 + 0.01 * (1 - 61) / 100, "XMPR": 1.0, "XMNSA": 1.0}),
    ("XMPSC_plus_1pct", {"XMPSC": 1.01, "XMPSA": 1.0, "XMNSC": 1.0}),
])
def test_factors_by_position(name, want):
    lines = read("gradient_extracted.spice")
    pos = placed()
    fac = gr.factors(pos, lines, BOX, case(name))
    got = {gr.group_of(lines[i].split()): m for i, m in fac.items()}
    for grp, m in want.items():
        assert got[grp] == pytest.approx(m, abs=1e-9)


def test_sources_alone_from_their_references():
    lines = read("gradient_extracted.spice")
    pos = placed()
    fac = gr.factors(pos, lines, BOX, case("x_plus_1pct_sources"))
    nsc = sorted(m for i, m in fac.items() if gr.group_of(lines[i].split()) == "XMNSC")
    # references XMNSA at 50.5 and XMNRa at 60.5: centroid 55.5
    assert nsc == pytest.approx([1 + 0.01 * (0.5 - 55.5) / 100, 1 + 0.01 * (10.5 - 55.5) / 100])


def test_merged_device_gets_its_fingers_mean():
    lines = read("gradient_extracted.spice")
    merged = mf.merge(lines)
    pos = placed()
    out = gr.graded_merged(merged, lines, gr.factors(pos, lines, BOX, case("x_plus_1pct")))
    nsc = [ln for ln in out if "xcc_pcs" in ln]
    # two 5 um fingers: one finger's w, m = 2 times their mean factor, mult (the mismatch area) kept
    assert len(nsc) == 1 and " w=5 " in nsc[0] and " mult=2 " in nsc[0]
    assert float(nsc[0].split(" m=")[1]) == pytest.approx(2 * (1 + 0.01 * (5.5 - 50) / 100), abs=1e-8)


def test_per_finger_netlist_carries_each_factor():
    lines = read("gradient_extracted.spice")
    pos = placed()
    out = gr.graded_fingers(lines, gr.factors(pos, lines, BOX, case("y_plus_1pct")))
    assert sum(" m=" in ln for ln in out) == 7
    assert out[-2] == lines[-2]                           # the MIM line is untouched


def test_no_gradient_writes_no_m():
    lines = read("gradient_extracted.spice")
    out = gr.graded_fingers(lines, gr.factors(placed(), lines, BOX, case("none")))
    assert out == lines


def test_drawn_gate_check():
    lines = read("gradient_extracted.spice")
    pos = placed()
    gates = {(round(p[4][0] / 0.001), round(p[4][1] / 0.001), round(p[3] / 0.001), round(p[2] / 0.001))
             for p in pos.values()}
    gr.check_gates(pos, gates, 0.001)
    gates.pop()
    with pytest.raises(gr.GradientError):
        gr.check_gates(pos, gates, 0.001)


def test_missing_ext_device_fails():
    ext = [ln for ln in read("gradient_flat_ext.txt") if "16000 10000" not in ln]
    with pytest.raises(gr.GradientError, match="no .ext device"):
        placed(ext=ext)


def test_garbled_ext_line_fails():
    ext = [ln.replace('"a_3#" 1000', '"a_3#"') for ln in read("gradient_flat_ext.txt")]
    with pytest.raises(gr.GradientError, match="unread"):
        placed(ext=ext)


def test_net_with_two_names_fails():
    extr = read("gradient_extracted.spice")
    extr[3] = extr[3].replace("X1 vss", "X1 vdd")
    with pytest.raises(gr.GradientError):
        placed(extr=extr)


def test_netlists_out_of_step_fail():
    extr = read("gradient_extracted.spice")
    del extr[4]
    with pytest.raises(gr.GradientError, match="devices"):
        placed(extr=extr)


def test_figures_need_every_name_and_the_nominal(tmp_path):
    d = tmp_path / "run"
    d.mkdir()
    (d / "run.sp").write_text(".param MC_MM_SWITCH=0\n")
    (d / "run.log").write_text("xy1_mv = 0.51\nw1_mv = 32.7\nxy2_mv = -0.2\n")
    assert gr.read_figures(str(d))["w1_mv"] == 32.7
    (d / "run.log").write_text("xy1_mv = 0.51\nxy2_mv = -0.2\n")
    with pytest.raises(gr.GradientError, match="w1_mv"):
        gr.read_figures(str(d))
    (d / "run.log").write_text("xy1_mv = 0.51\nw1_mv = nan\nxy2_mv = -0.2\n")
    with pytest.raises(gr.GradientError):
        gr.read_figures(str(d))
    (d / "run.log").write_text("xy1_mv = 0.51\nw1_mv = 32.7\nxy2_mv = -0.2\n")
    (d / "run.sp").write_text(".param MC_MM_SWITCH=1\n")
    with pytest.raises(gr.GradientError, match="nominal"):
        gr.read_figures(str(d))
