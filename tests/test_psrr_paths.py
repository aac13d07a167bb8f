"""Tests of the supply-path breakdown (runs/psrr_paths.py): the split of the netlists, each
element's path, and the sums that the run must hold."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "runs"))
import psrr_paths as pp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("tokens, path", [
    (["vdd", "xcc_nc", "xcc_nfd", "xcc_xr"], "ccnc"),      # MNfc, drain on vdd
    (["xcc_nc", "xcc_vcp1", "xcc_ncs", "vdd"], "ccnc"),    # MPSCc: its well only
    (["vdd", "xcc_vbp", "xcc_ncs", "vdd"], "ccrest"),      # MPSC goes with its bias line
    (["vdd", "xcc_dn", "xcc_sp1", "vdd"], "cczm"),
    (["xcc_pc", "tp", "xcc_tcp", "vdd"], "cctrim"),     # MT3: the P pair's shared well
    (["vdd", "xcc_pc"], "ccpc"),
    (["vss", "tn", "xcc_tcp", "vdd"], "cctrim"),
    (["vdd", "xcc_xr"], "ccwl"),
    (["g", "xtia_vcp", "xtia_gs", "vdd"], "tia"),
    (["vdd", "xfol_nc", "w", "w"], "fol"),
    (["vdd", "w"], "folw"),
    (["vdd", "zc"], "wir"),
    (["vdd", "vdd", "vdd", "vdd"], "wir"),
])
def test_ofc_group(tokens, path):
    assert pp.ofc_group(tokens) == path


@pytest.mark.parametrize("tokens", [["vdd", "xcc_nc", "xfol_na", "vss"], ["vdd", "unknown_net"]])
def test_ofc_group_unplaced_fails(tokens):
    with pytest.raises(pp.SplitError):
        pp.ofc_group(tokens)


def small_netlist():
    text = open(os.path.join(CASES, "psrr_ofc_small.spice")).read()
    for f in ("bias", "sw"):
        text += open(os.path.join(ROOT, "ip", f + ".spice")).read()
    return text


def body_of(text, name):
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


@pytest.mark.parametrize("code, on_tap1, on_tap2", [(35, 5, 5), (0, 0, 0), (20, 3, 2)])
def test_split_netlist(code, on_tap1, on_tap2):
    text, members = pp.split_netlist(small_netlist(), code)
    # no vdd is left in the split copies above the switch cells (zv_bias keeps its own port,
    # bound to vdd_bias)
    for name in ("zv_ofc_s", "zv_lad1_s", "zv_lad2_s", "zv_cc_s", "zv_vga_s"):
        for line in body_of(text, name):
            assert "vdd" not in line.split(), line
    for line in body_of(text, "zv_sw_core_s"):
        w = line.split()
        if w[0] in ("xtp", "xgnp", "xgpp"):
            assert "vdd" not in w[1:5]
    assert members["ccnc"] == ["XM1", "XM4"] and members["cczm"] == ["XM2"]
    assert members["ccrest"] == ["XM3", "Cw6"] and members["z"] == []
    assert set(members["wir"]) == {"XM10", "Cw4", "Cw5"}
    for lad, on in (("zv_lad1_s", on_tap1), ("zv_lad2_s", on_tap2)):
        for line in body_of(text, lad):
            w = line.split()
            if w[0].startswith("XS"):
                drv = "vdrvon" if int(w[0][2:]) == on else "vdrvoff"
                assert w[8] == drv and w[7] == "vtg" and w[4] == "vlogic", line
    vga = {ln.split()[0]: ln.split() for ln in body_of(text, "zv_vga_s")[1:-1]}
    assert vga["XOFC1"][4] == "vdd_s1_z" and vga["XOFC2"][4] == "vdd_s2_z"
    assert vga["XOFC1"][5] == "vdd_s1_ccnc" and vga["XBIAS"][3] == "vdd_bias"


def test_split_unknown_element_on_vdd_fails():
    text = small_netlist().replace("Cw6 vdd xcc_vbp 2.3e-13", "R1 vdd xcc_vbp 1k")
    with pytest.raises(pp.SplitError):
        pp.split_netlist(text, 35)


def test_split_ofc_ports_changed_fails():
    text = small_netlist().replace(".subckt zv_ofc y x w z vdd vss ib tp tn ze", ".subckt zv_ofc y x w vdd vss ib tp tn ze z")
    with pytest.raises(pp.SplitError):
        pp.split_netlist(text, 35)


# ---- the sums -------------------------------------------------------------------------------------

F = 1e4 * 10 ** (np.arange(41) / 10)


def wr(path, h):
    with open(path, "w") as fh:
        for fi, x in zip(F, h):
            fh.write(f"{fi:.10e} {x.real:.12e} {fi:.10e} {x.imag:.12e}\n")


def run_folder(d, total_scale=1.0, whole_scale=1.0, drop=None):
    """Every path 1 mV/V at a phase of its own, but stage 1's nc at 0.2j V/V; the total their
    sum; the signal 2 V/V."""
    nodes = [n for n, _, _ in pp.path_list()]
    for code in pp.CODES:
        sub = os.path.join(d, f"c{code}")
        os.makedirs(sub, exist_ok=True)
        contrib = {n: np.full(len(F), 1e-3 * np.exp(1j * k), dtype=complex) for k, n in enumerate(nodes)}
        contrib["vdd_s1_ccnc"] = np.full(len(F), 0.2j)
        tot = sum(contrib.values())
        for n, h in contrib.items():
            if n != drop:
                wr(os.path.join(sub, f"pp_{n[4:]}"), h)
        wr(os.path.join(sub, "all_vdd"), tot * total_scale)
        wr(os.path.join(sub, "sig"), np.full(len(F), 2.0 + 0j))
        wr(os.path.join(d, f"whole_c{code}"), tot * whole_scale)
    return contrib, tot


def test_analyse_shares(tmp_path):
    contrib, tot = run_folder(str(tmp_path))
    figs = dict(pp.analyse(str(tmp_path)))
    shares = [v for k, v in figs.items() if k.startswith("c0_10m_") and k.endswith("_pct")]
    assert sum(shares) == pytest.approx(100.0, abs=1e-6)
    t = tot[0]
    assert figs["c0_10m_s1_ccnc_pct"] == pytest.approx(100 * (0.2j * t.conjugate()).real / abs(t) ** 2)
    assert 80 < figs["c0_10m_s1_ccnc_pct"] < 120
    assert figs["c35_10m_psrr_db"] == pytest.approx(20 * math.log10(2 / abs(t)))
    csv = open(tmp_path / "paths_c0.csv").read().splitlines()
    assert csv[0].startswith("path,f_hz") and any(ln.startswith("total,1e+07") for ln in csv)


@pytest.mark.parametrize("kw", [{"total_scale": 1.01}, {"whole_scale": 1.01}, {"drop": "vdd_l2_tg"}])
def test_analyse_broken_run_fails(tmp_path, kw):
    run_folder(str(tmp_path), **kw)
    with pytest.raises(pp.SplitError):
        pp.analyse(str(tmp_path))


def test_record_of_nothing_fails(tmp_path):
    out = tmp_path / "r.md"
    # a folder without a finished corner writes the record and exits non-zero
    assert pp.main(["psrr_paths.py", "record", str(tmp_path), str(out), "1", "cmd"]) == 1
    assert "No corner finished" in out.read_text()
