"""The device-stress record's own reading (runs/stress_volts.py): flattening, raw files, figures."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "runs"))
import stress_volts as sv  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "stress")


def test_flatten_names_as_ngspice():
    devs = sv.flatten(sv.run_netlist(CASE))
    assert [d[0] for d in devs] == ["xtop.xinv.xmn", "xtop.xinv.xmp", "xtop.xinv2.xmn", "xtop.xinv2.xmp"]
    # ports take the parent's nets, own nodes the instance path, ground stays 0
    assert devs[0][2:] == ("xtop.mid", "in", "0", "0")
    assert devs[3][2:] == ("out", "xtop.mid", "vdd", "vdd")


def test_flatten_wrong_port_count_fails():
    with pytest.raises(sv.StressError):
        sv.flatten(".subckt inv a y\n.ends\nX1 a inv\n")


def write_raw(path, names, rows):
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    head += "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n"
    with open(path, "wb") as fh:
        fh.write(head.encode() + np.asarray(rows, dtype="<f8").tobytes())


DEV = [("x1.m", "sky130_fd_pr__nfet_g5v0d10v5", "d", "g", "s", "0")]


@pytest.mark.parametrize("g", [[0.0, 5.7, 1.0], [1.0, 5.7, 0.0]])
def test_gate_stress_known_answer(tmp_path, g):
    # gate up to 5.7 V with source at 0 and drain at 5.0: Vgs 5.7 over the rating, Vgd 0.7
    rows = [[t, gv, 5.0, 0.0] for t, gv in zip([0, 1e-9, 2e-9], g)]
    write_raw(tmp_path / "r.raw", ["time", "v(g)", "v(d)", "v(s)"], rows)
    f = sv.stresses(DEV, sv.read_raw(str(tmp_path / "r.raw")))["x1.m"]
    assert f["gs"] == pytest.approx(5.7)
    assert f["gd"] == pytest.approx(5.0)      # 0 against 5.0 at the first point
    assert f["ds"] == pytest.approx(5.0)
    assert sv.over(f) == ["Vgs 5.700 > 5.5", "Vgb 5.700 > 5.5"]   # the body is at 0 too


def test_merge_keeps_the_larger():
    a = {"m": {"gs": 1.0, "gd": 6.0}}
    sv.merge(a, {"m": {"gs": 2.0, "gd": 3.0}})
    assert a["m"] == {"gs": 2.0, "gd": 6.0}


def test_missing_node_fails(tmp_path):
    write_raw(tmp_path / "r.raw", ["time", "v(g)", "v(d)"], [[0, 1, 2]])
    with pytest.raises(sv.StressError):
        sv.stresses(DEV, sv.read_raw(str(tmp_path / "r.raw")))


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "r.raw").write_bytes(b"Title: t\nNo. Variables: 2\n")
    with pytest.raises(sv.StressError):
        sv.read_raw(str(tmp_path / "r.raw"))


def test_variant_deck():
    text = "* t\n.control\nsave v(a)\ntran 1n 1u\nwrdata f v(a)\n.endc\n"
    v = sv.variant_deck(text)
    assert "save all" in v and "save v(a)" in v and "write stress_tran$stress_ks" in v
    assert v.index("tran 1n") < v.index("write stress_")
    with pytest.raises(sv.StressError):
        sv.variant_deck("* no control\ntran 1n 1u\n")


def test_rail_itself_is_at_the_rating_not_over():
    f = {"gs": 5.5004, "gd": 5.502, "gb": 0.0, "ds": 5.5, "db": 5.5, "sb": 0.0}
    assert sv.over(f) == ["Vgd 5.502 > 5.5"]
