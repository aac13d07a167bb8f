"""Known-answer tests of the X-port breakdown (runs/xport_dc.py): its netlist copy and its sums."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "runs"))
import xport_dc as xp  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "xport_cells.spice")


def merged():
    return xp.variant_netlist("merged", open(CASE).read())


def test_every_terminal_on_the_read_nodes_gets_its_own_source():
    text, devices, paths = merged()
    # x: MNx, MPx; dn: MNx, MPC1 and MPM1's gate; dp: MPx, MNC1; zc: MPC2, MNC2, MNS, MNG;
    # g: MNG, MPSc and the output stage's gate
    assert len(devices) == 14
    assert sorted(d[4] for d in devices).count("zc") == 4
    assert "XM2 x__am0 xcc_nc xcc_dn__am1 xcc_xr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1" in text
    assert "vam0 x x__am0 0" in text and "vam1 xcc_dn xcc_dn__am1 0" in text
    # the sources sit inside the cell, the other cell is kept
    assert text.index("vam0 x") < text.index(".ends zv_ofc") and ".subckt zv_bias" in text


def readings(devices, paths, stage, cur):
    """The deck's readings for one stage: each source's current into its device (A)."""
    return {f"v.xdut.{stage}.{paths[d[5]]}#branch": cur[(d[0], d[3])] for d in devices}


# currents into each device at the read terminal, A: the P mirror copies 6 uA high, the N
# mirror 0.2 uA low, the transimpedance stage sinks 3 uA more than its source gives
MNX, MPX = 502.9e-6, 506.1e-6
CUR = {("XM2", "d"): -MNX, ("XM2", "s"): MNX, ("XM21", "d"): MPX, ("XM21", "s"): -MPX,
       ("XM60", "d"): -MNX, ("XM61", "g"): 0.0, ("XM62", "d"): -(MNX + 6.0e-6),
       ("XM36", "d"): MPX, ("XM4", "s"): MPX - 0.2e-6, ("XM35", "s"): 100.5e-6,
       ("XM50", "g"): 0.0}


def consistent(cur):
    """With MNG and MPSc at the current that zc and g then need: zc takes MPC2's current in and
    gives MNC2's and MNS's out; MPSc's current into g leaves through MNG."""
    c = dict(cur)
    mng = (MPX - 0.2e-6) + 100.5e-6 - (MNX + 6.0e-6)
    c[("XM70", "s")] = -mng
    c[("XM70", "d")] = mng
    c[("XM11", "d")] = -mng
    return c


def test_breakdown_known_answer():
    _, devices, paths = merged()
    vals = readings(devices, paths, "xofc2", consistent(CUR))
    nodes, t = xp.breakdown(vals, devices, paths, "xofc2")
    assert t["ix"] == pytest.approx(MNX - MPX)
    assert t["pmirror"] == pytest.approx(-6.0e-6)
    assert t["nmirror"] == pytest.approx(-0.2e-6)
    assert t["tia"] == pytest.approx(MNX - MPX + 6.2e-6)
    assert t["pmirror"] + t["nmirror"] + t["tia"] == pytest.approx(t["ix"])
    assert nodes["x"]["MNx"] == pytest.approx(MNX) and nodes["x"]["MPx"] == pytest.approx(-MPX)


def test_breakdown_a_node_that_does_not_sum_fails():
    _, devices, paths = merged()
    cur = consistent(CUR)
    cur[("XM35", "s")] += 1e-6          # 1 uA more out of zc than comes in
    with pytest.raises(xp.XportError):
        xp.breakdown(readings(devices, paths, "xofc2", cur), devices, paths, "xofc2")


def test_breakdown_a_missing_reading_fails():
    _, devices, paths = merged()
    vals = readings(devices, paths, "xofc2", consistent(CUR))
    vals.pop(next(iter(vals)))
    with pytest.raises(xp.XportError):
        xp.breakdown(vals, devices, paths, "xofc2")


def test_a_schematic_cell_handed_over_fails():
    text = "\n".join([".subckt zv_ofc y x w z vdd vss ib tp tn",
                      "XCC y x zc vdd vss ib tp tn ibt ibo zv_ccii", ".ends zv_ofc"])
    with pytest.raises(xp.XportError):
        xp.variant_netlist("merged", text)


def test_the_schematic_variant_reads_the_same_nodes():
    text, devices, paths = xp.variant_netlist("schematic", open(CASE).read())
    roles = {xp.role(d[1], d[2]) for d in devices if d[3] in "ds"}
    # ip/ccii.spice cascodes MNx (MNxc) and MPC2 (MPC3)
    assert {"MNx", "MNxc", "MPx", "MPC1", "MPC3", "MNC1", "MNC2", "MNS", "MNG", "MPSc"} <= roles
    assert paths[devices[0][5]].startswith("xcc.")


def test_breakdown_prints_a_small_rest_and_fails_a_large_one():
    _, devices, paths = merged()
    cur = consistent(CUR)
    # 1.1 nA more out of MNx's drain into x than its source takes from dn: a body current,
    # which none of the three terms counts
    cur[("XM2", "d")] -= 1.1e-9
    nodes, t = xp.breakdown(readings(devices, paths, "xofc2", cur), devices, paths, "xofc2")
    assert t["ix"] == pytest.approx(MNX - MPX + 1.1e-9, abs=1e-15)
    assert t["rest"] == pytest.approx(1.1e-9, rel=1e-3)
    assert t["pmirror"] == pytest.approx(-6.0e-6)
    cur[("XM2", "d")] -= 20e-9
    with pytest.raises(xp.XportError):
        xp.breakdown(readings(devices, paths, "xofc2", cur), devices, paths, "xofc2")
