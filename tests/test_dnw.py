"""The deep n-well check (layout/dnw_check.py): its netlist reading, and the planted cut tie."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import dnw_check as d  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "dnw")


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_floating_well_net_found():
    assert d.nets_of_capacitors_only(read("floating.spice")) == ["w1"]


def test_tied_net_and_port_pass():
    # w1 reaches a device on a continuation line; p is a port that only capacitors touch
    assert d.nets_of_capacitors_only(read("tied.spice")) == []


def test_unknown_element_fails():
    with pytest.raises(d.CheckError):
        d.nets_of_capacitors_only(read("garbled.spice"))


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt cell a\n.ends\n", ".subckt cell a\nC1 a\n.ends\n"])
def test_empty_or_short_fails(text):
    with pytest.raises(d.CheckError):
        d.nets_of_capacitors_only(text)


def test_well_nodes_read():
    assert d.well_nodes("x\nDNW_NODES 1 {vdd dw_1_2#}\n") == (1, ["dw_1_2#", "vdd"])
    assert d.well_nodes("DNW_NODES 0 {}\n") == (0, [])


def test_well_nodes_missing_fails():
    with pytest.raises(d.CheckError):
        d.well_nodes("Magic ended early\n")


def test_missing_gds_fails(tmp_path):
    assert d.main([str(tmp_path / "none.gds"), "zv_ofc"]) == 1


def _layout_copy(tmp_path, patch=None):
    """The layout scripts and the Makefile copied, patched, drawn; returns the GDS path."""
    for sub in ("layout", os.path.join("doc", "plots")):
        shutil.copytree(os.path.join(ROOT, sub), tmp_path / sub)
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    if patch:
        with open(os.path.join(ROOT, patch)) as fh:
            subprocess.run(["patch", "-p1", "--fuzz=0", "-s"], stdin=fh, cwd=tmp_path, check=True)
    subprocess.run(["make", "-s", "layout"], cwd=tmp_path, check=True, capture_output=True)
    return str(tmp_path / "build" / "layout" / "zv_ofc.gds")


def test_planted_cut_tie_fails(tmp_path, capsys):
    gds = _layout_copy(tmp_path, "tests/planted/cfol_dnw_tie_cut.patch")
    assert d.main([gds, "zv_ofc"]) == 1
    out = capsys.readouterr().out
    assert "touched only by capacitors" in out
    assert "not vdd" in out
