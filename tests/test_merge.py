"""Known-answer tests of layout/merge_fingers.py on a small netlist (tests/cases/fingers.spice)."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def devices(lines):
    out = {}
    for ln in lines:
        w = ln.split()
        if w and w[0].startswith("XM"):
            p = {k: float(v) for k, v in (x.split("=") for x in w[6:])}
            out[(w[2], p["w"])] = (w[1], w[3], w[5], p)
    return out


def test_merge_keeps_each_finger_width_with_its_count():
    lines = mf.merge(open(CASE).readlines())
    dev = devices(lines)
    assert len(dev) == 3                                  # X1..X4 (w 10), X5 (w 5), X6 (other gate)
    d, s, model, p = dev[("g", 10.0)]
    assert p["l"] == 1 and p["m"] == 4 and p["mult"] == 4 and "nf" not in p
    # in a -> b orientation the drain areas are 1, 1, 1, 3 and the source areas all 2: means
    # 1.5 and 2; drain perimeters all 3, source perimeters all 4
    if d == "a":
        assert (p["ad"], p["as"], p["pd"], p["ps"]) == pytest.approx((1.5, 2.0, 3.0, 4.0))
    else:
        assert (d, s) == ("b", "a")
        assert (p["ad"], p["as"], p["pd"], p["ps"]) == pytest.approx((2.0, 1.5, 4.0, 3.0))
    d5, _, _, p5 = dev[("g", 5.0)]
    assert p5["m"] == 1 and p5["mult"] == 1
    assert (p5["ad"], p5["as"]) == pytest.approx((1.0, 2.0) if d5 == "a" else (2.0, 1.0))
    assert dev[("g2", 10.0)][2] == "sky130_fd_pr__pfet_g5v0d10v5"
    assert dev[("g2", 10.0)][3]["m"] == 1


def test_width_times_count_is_the_fingers_sum():
    lines = mf.merge(open(CASE).readlines())
    got = sum(p["w"] * p["m"] for (g, _), (_, _, _, p) in devices(lines).items() if g == "g")
    assert got == pytest.approx(45.0)


def test_other_length_stays_apart():
    extra = "X9 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=10 l=2"
    lines = open(CASE).read().splitlines()
    lines.insert(lines.index(".ends t"), extra)
    merged = mf.merge(lines)
    assert sum(ln.startswith("XM") for ln in merged) == 4
    assert any(ln.startswith("XM") and " l=2 " in ln and "w=10 " in ln and " m=1 " in ln for ln in merged)


def test_other_lines_pass_through_in_place():
    lines = mf.merge(open(CASE).readlines())
    assert lines[-1] == ".ends t"
    assert "X7 a b vss sky130_fd_pr__res_high_po_0p35 l=53.8" in lines
    assert "C0 a vss 1.5f" in lines
    assert lines.index(".subckt t a b g g2 vss") < min(i for i, ln in enumerate(lines) if ln.startswith("XM"))


def test_spice_suffixes():
    assert mf.number("1.48102k") == pytest.approx(1481.02)
    assert mf.number("3meg") == pytest.approx(3e6)
    assert mf.number("2m") == pytest.approx(2e-3)


@pytest.mark.parametrize("bad", [
    "X1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=ten l=1",
    "X1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 pd=3 as=2 ps=4 w=10 l=1",
    "X1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=10 l=1 m=2",
    "X1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=10 l=1 nf=2",
])
def test_garbled_device_fails(bad):
    with pytest.raises(mf.MergeError):
        mf.merge([".subckt t a b g vss", bad, ".ends t"])


def test_main_fails_on_missing_or_empty_input(tmp_path):
    assert mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "o")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert mf.main(["merge_fingers.py", str(tmp_path / "empty.spice"), str(tmp_path / "o")]) == 1
    assert mf.main(["merge_fingers.py", CASE, str(tmp_path / "o.spice")]) == 0
