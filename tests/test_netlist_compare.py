"""Known-answer tests of the netlist comparison's reader (runs/netlist_compare.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "runs"))
import netlist_compare as nc  # noqa: E402

T0 = 1_800_000_000.0
NMOS = "sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=1 as=1 pd=1 ps=1"
MERGED = [f"XM0 a g b vss {NMOS}"]
FINGERS = [f"X0 a g b vss {NMOS}", f"X1 b g a vss {NMOS}"]
POST = {"gain": "err_db = 0.05\nstep_err_db = 0.02\nw1_dc_v = 0.0407\n",
        "bw": "bw41_mhz = 44.3\nbw6_mhz = 150.0\nratio = 0.295\nfhp_khz = 12.0\npeak41_db = 0.1\n",
        "offset": "w1_dc_mv = 32.7\nvos_mv = 0.511\n"}
W1 = "30 0.0021\n31 -0.0407\n35 -0.0327\n"


def run_folder(d, bench, devices, minutes, post=None, w1=W1, deck=None):
    os.makedirs(d, exist_ok=True)
    files = {"run.log": "Note: x = y\n", "post.log": POST[bench] if post is None else post,
             "cells.spice": ".subckt zv_ofc y x\n" + "\n".join(devices) + "\n.ends\n",
             "run.sp": f"* {bench} deck\n.include cells.spice\n" + ("" if deck is None else deck)}
    if bench == "gain" and w1 is not None:
        files["w1_dc.txt"] = w1
    for name, text in files.items():
        with open(os.path.join(d, name), "w") as fh:
            fh.write(text)
        os.utime(os.path.join(d, name), (T0 + 60 * minutes, T0 + 60 * minutes))
    cmd = os.path.join(d, "run.log.cmd")
    with open(cmd, "w") as fh:
        fh.write("ngspice\n")
    os.utime(cmd, (T0, T0))


def spec(tmp_path, label, devices, minutes, bw_post=None):
    run_folder(str(tmp_path / label / "gain" / "tt"), "gain", devices, minutes)
    run_folder(str(tmp_path / label / "bw" / "tt"), "bw", devices, minutes, post=bw_post)
    return str(tmp_path / label)


def test_code35_is_read_signed_not_the_largest(tmp_path):
    run_folder(str(tmp_path / "g"), "gain", MERGED, 3)
    assert nc.w1_code35_mv(str(tmp_path / "g")) == pytest.approx(-32.7)


@pytest.mark.parametrize("bw_m, bw_f", [(44.3, 44.8), (44.8, 44.3)])
def test_differences_carry_their_sign(tmp_path, bw_m, bw_f):
    m = spec(tmp_path, "m", MERGED, 3, bw_post=POST["bw"].replace("44.3", str(bw_m)))
    f = spec(tmp_path, "f", FINGERS, 6, bw_post=POST["bw"].replace("44.3", str(bw_f)))
    res = nc.compare(["tt"], m, f, ("gain", "bw"))
    rows = nc.table(["tt"], "bw", *res["bw"])
    assert f"| bw41_mhz (MHz) | tt | {bw_m:.3f} | {bw_f:.3f} | {bw_f - bw_m:+.3f} |" in rows
    assert res["gain"][0]["tt"]["mos"] == 1 and res["gain"][1]["tt"]["mos"] == 2
    assert res["gain"][0]["tt"]["min"] == pytest.approx(3.0)
    assert res["gain"][1]["tt"]["min"] == pytest.approx(6.0)
    gain = nc.table(["tt"], "gain", *res["gain"])
    assert "| w1_code35_mv (mV) | tt | -32.70 | -32.70 | +0.00 |" in gain


def test_the_same_netlist_on_both_sides_fails(tmp_path):
    m = spec(tmp_path, "m", FINGERS, 3)
    f = spec(tmp_path, "f", FINGERS, 3)
    with pytest.raises(nc.CompareError, match="same zv_ofc"):
        nc.compare(["tt"], m, f, ("gain", "bw"))


def test_one_side_changing_netlist_between_corners_fails(tmp_path):
    m = str(tmp_path / "m")
    f = str(tmp_path / "f")
    for c, devs in (("tt", MERGED), ("ss_hot", [MERGED[0].replace("w=20", "w=21")])):
        run_folder(os.path.join(m, "bw", c), "bw", devs, 3)
        run_folder(os.path.join(f, "bw", c), "bw", FINGERS, 3)
    with pytest.raises(nc.CompareError, match="different zv_ofc"):
        nc.compare(["tt", "ss_hot"], m, f, ("bw",))


@pytest.mark.parametrize("w1", [None, "30 0.0021\n31 -0.0407\n", "35 -0.03 7\n", "35 x\n",
                                "35 0.01\n35 0.02\n"])
def test_missing_or_garbled_code35_fails(tmp_path, w1):
    run_folder(str(tmp_path / "g"), "gain", MERGED, 3, w1=w1)
    with pytest.raises(nc.CompareError):
        nc.w1_code35_mv(str(tmp_path / "g"))


def test_missing_figure_or_folder_fails(tmp_path):
    m = str(tmp_path / "m")
    f = str(tmp_path / "f")
    run_folder(os.path.join(m, "bw", "tt"), "bw", MERGED, 3, post=POST["bw"].replace("ratio = 0.295\n", ""))
    run_folder(os.path.join(f, "bw", "tt"), "bw", FINGERS, 3)
    with pytest.raises(nc.CompareError, match="ratio"):
        nc.compare(["tt"], m, f, ("bw",))
    with pytest.raises(nc.CompareError, match="no such run folder"):
        nc.compare(["ss_hot"], f, m, ("bw",))


def test_garbled_figure_fails(tmp_path):
    run_folder(str(tmp_path / "b"), "bw", MERGED, 3, post=POST["bw"].replace("44.3", "44.3.1"))
    with pytest.raises(nc.CompareError, match="not a number"):
        nc.figures(str(tmp_path / "b"))


def test_different_decks_fail(tmp_path):
    m = str(tmp_path / "m")
    f = str(tmp_path / "f")
    run_folder(os.path.join(m, "bw", "tt"), "bw", MERGED, 3)
    run_folder(os.path.join(f, "bw", "tt"), "bw", FINGERS, 3, deck="op\n")
    with pytest.raises(nc.CompareError, match="different decks"):
        nc.compare(["tt"], m, f, ("bw",))
