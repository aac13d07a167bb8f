"""Known-answer tests of the model's fits, readings and tones (model/zvmodel.py) and of the model in Icarus."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import zvmodel as zm  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
MODEL = os.path.join(ROOT, "model", "zv_vga_model.sv")
F = np.logspace(5, 9, 4001)

# a stage as the tt block run gives it (36 dB tap)
G, RT, RS, ZTO, RX0 = 64.0, 1597.0, 5.43, 14.9e6, 72.3


def zf():
    return zm.zf0(G, RT, RX0, RS)


def params(**over):
    p = {"zto1": 14.9e6, "cp1": 0.72e-12, "rx01": 72.3, "lx1": 280e-9,
         "zto2": 15.7e6, "cp2": 0.64e-12, "rx02": 72.3, "lx2": 5.4e-6, "rbcc": 3.0e-6,
         "rt1": 1597.0, "rt2": 9583.0}
    for k, v in enumerate((2201.0, 1087.0, 562.0, 319.0, 110.0, 5.43)):
        p[f"rs1_{k}"] = v
    for k, v in enumerate((5402.0, 3932.0, 2670.0, 1811.0, 1088.0, 631.0)):
        p[f"rs2_{k}"] = v
    p.update(over)
    return p


# ---- the fit ----------------------------------------------------------------------------

@pytest.mark.parametrize("cp, lx", [(0.72e-12, 280e-9), (0.30e-12, 900e-9), (1.0e-12, 0.0)])
def test_fit_gives_back_a_known_stage(cp, lx):
    h = zm.stage_h(F, G, RT, RS, ZTO, cp, RX0, lx)
    cp_fit, lx_fit, q, f3, peak, peak_fit = zm.fit_stage(F, h, G, zf(), ZTO)
    assert cp_fit == pytest.approx(cp, rel=0.02)
    assert lx_fit == pytest.approx(lx, rel=0.03, abs=2e-9)
    assert peak_fit == pytest.approx(peak, abs=0.03)


def test_fit_known_f3_and_peak():
    # Q = 1.2, fn = 50 MHz: -3 dB at x3(Q) * 50 MHz, peak 20 log(Q/sqrt(1 - 1/4Q^2)) = 2.41 dB
    q, fn = 1.2, 50e6
    x3 = math.sqrt(((2 - 1 / q**2) + math.sqrt((2 - 1 / q**2) ** 2 + 4)) / 2)
    h = zm.so_h(F, q, 2 * math.pi * fn)
    f3, peak, ref = zm.response_figures(F, h)
    assert f3 == pytest.approx(x3 * fn, rel=0.005)
    assert peak == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.02)
    assert zm.fit_q(F, 20 * np.log10(np.abs(h)) - ref, f3) == pytest.approx(q, rel=0.02)


def test_fit_follows_a_doubled_cp():
    h1 = zm.stage_h(F, G, RT, RS, ZTO, 0.5e-12, RX0, 200e-9)
    h2 = zm.stage_h(F, G, RT, RS, ZTO, 1.0e-12, RX0, 100e-9)
    c1 = zm.fit_stage(F, h1, G, zf(), ZTO)[0]
    c2 = zm.fit_stage(F, h2, G, zf(), ZTO)[0]
    assert c2 / c1 == pytest.approx(2.0, rel=0.02)


def test_single_pole_f3():
    h = 10.0 / (1 + 1j * F / 40e6)
    f3 = zm.response_figures(F, h)[0]
    # |H|^2 falls by 10^0.3 from its 1 MHz value
    assert f3 == pytest.approx(40e6 * math.sqrt(zm.K3 * (1 + (1e6 / 40e6) ** 2) - 1), rel=1e-3)
    assert f3 == pytest.approx(39.93e6, rel=1e-3)


def test_tone_bandwidth_known():
    f = [1e6] + [40e6 * x for x in zm.GRID]
    g = [abs(1 / (1 + 1j * x / 40e6)) for x in f]
    assert zm.tone_bandwidth(f, g) == pytest.approx(39.93e6, rel=2e-3)
    with pytest.raises(zm.BenchError):
        zm.tone_bandwidth(f[1:], g[1:])          # no reference tone
    with pytest.raises(zm.BenchError):
        zm.tone_bandwidth([1e6, 2e6, 3e6], [1.0, 0.99, 0.98])   # no -3 dB point


def test_lower_corner_known():
    f = np.logspace(2, 7, 501)
    h = 1j * f / 53e3 / (1 + 1j * f / 53e3)
    assert zm.lower_corner(f, h) == pytest.approx(53e3 / math.sqrt(zm.K3 * (1 + (53e3 / 1e6) ** 2) - 1),
                                                  rel=1e-3)


def test_equations_single_pole_when_lx_zero():
    h = zm.stage_h(F, G, RT, RS, ZTO, 0.7e-12, RX0, 0.0)
    c0 = 1 + zf() / ZTO
    fp = c0 / (2 * math.pi * 0.7e-12 * zf())
    assert zm.response_figures(F, h)[0] == pytest.approx(fp * math.sqrt(zm.K3 * (1 + (1e6 / fp) ** 2) - 1),
                                                         rel=1e-3)


# ---- readings ----------------------------------------------------------------------------

def test_read_wrdata_garbled_fails():
    with pytest.raises((zm.BenchError, zm.zvmeas.MeasureError)):
        zm.read_wrdata(os.path.join(CASES, "model_wrdata_garbled.txt"), 2)


def test_read_wrdata_scale_mismatch_fails():
    with pytest.raises(zm.BenchError):
        zm.read_wrdata(os.path.join(CASES, "model_wrdata_scale.txt"), 2)


def test_read_wrdata_missing_fails():
    with pytest.raises((zm.BenchError, zm.zvmeas.MeasureError)):
        zm.read_complex(os.path.join(CASES, "no_such_file.txt"), 1)


def test_parse_tones():
    tones = [(35, 1e6), (35, 4e7)]
    text = "noise\ntone 0 35 1.000000000e+06 1.12e+02\ntone 1 35 4.000000000e+07 7.5e+01\n"
    assert zm.parse_tones(text, tones) == [112.0, 75.0]
    for case in ("model_tones_nan.txt", "model_tones_short.txt"):
        with pytest.raises(zm.BenchError):
            zm.parse_tones(open(os.path.join(CASES, case)).read(), tones)
    with pytest.raises(zm.BenchError):      # a line for another code
        zm.parse_tones(text.replace("tone 1 35", "tone 1 34"), tones)


def test_ngspice_failure_fails(tmp_path):
    body = open(os.path.join(CASES, "model_bad.sp")).read()
    with pytest.raises(zm.BenchError):
        zm.run_ngspice(str(tmp_path), "bad", body, ["bad_out.txt"])


def test_ngspice_missing_output_fails(tmp_path):
    body = "* no output\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(zm.BenchError):
        zm.run_ngspice(str(tmp_path), "quiet", body, ["never.txt"])


# ---- the model in Icarus --------------------------------------------------------------------

def run_tb(tmp_path, tb, args):
    vvp = str(tmp_path / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(CASES, tb), MODEL], check=True)
    return subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True, check=True)


@pytest.mark.parametrize("code", [0, 17, 35])
def test_dc_gain_is_the_string_ratio(tmp_path, code):
    # the coupling opened to 1 s so stage 2 sees W1's DC for the 2 us of the run
    out = run_tb(tmp_path, "model_dc_tb.sv", [f"+code={code}", "+rbcc=1"]).stdout
    m = re.search(r"^dc (\d+) (\S+) (\S+)$", out, re.M)
    assert m, out
    k, j = zm.taps(code)
    g1, g2 = 2.0 ** (k + 1), 48.0 / (48, 43, 38, 34, 30, 27)[j]
    a1, a2 = float(m.group(2)), float(m.group(3))
    assert a1 == pytest.approx(g1, rel=2e-3)
    assert a2 == pytest.approx(g2, rel=2e-3)
    # exactly G/(1 + Zf0/Zto) with the model's own defaults
    src = open(MODEL).read()
    d = {n: float(v) for n, v in re.findall(r"real (\w+)\s*=\s*([-+0-9.e]+);", src)}
    d.update({n: float(v) for n, v in re.findall(r"(rs[12]_\d) = ([-+0-9.e]+)", src)})
    z1 = zm.zf0(g1, d["rt1"], d["rx01"], d[f"rs1_{k}"])
    z2 = zm.zf0(g2, d["rt2"], d["rx02"], d[f"rs2_{j}"])
    assert a1 == pytest.approx(g1 / (1 + z1 / d["zto1"]), rel=1e-6)
    assert a2 == pytest.approx(g2 / (1 + z2 / d["zto2"]), rel=2e-5)


def test_bandwidth_single_pole_with_lx_zero(tmp_path):
    # stage 2 flat (tiny Cp, no Lx), coupling open: the band is stage 1's single pole
    p = params(lx1=0.0, cp2=1e-18, lx2=0.0, rbcc=1.0)
    code = 35
    c0 = 1 + zm.zf0(64.0, p["rt1"], p["rx01"], p["rs1_5"]) / p["zto1"]
    fp = c0 / (2 * math.pi * p["cp1"] * zm.zf0(64.0, p["rt1"], p["rx01"], p["rs1_5"]))
    f3_formula = fp * math.sqrt(zm.K3 * (1 + (1e6 / fp) ** 2) - 1)   # 3 dB under the 1 MHz gain
    tones = [(code, 1e6)] + [(code, fp * x) for x in zm.GRID]
    gains = zm.run_tones(str(tmp_path), p, tones)
    assert zm.tone_bandwidth([t[1] for t in tones], gains) == pytest.approx(f3_formula, rel=0.003)


def test_tones_match_the_equations(tmp_path):
    p = params()
    tones = [(35, 1e6), (35, 30e6), (0, 1e6), (0, 60e6)]
    gains = zm.run_tones(str(tmp_path), p, tones)
    for (code, f), g in zip(tones, gains):
        assert g == pytest.approx(abs(zm.model_h([f], p, code)[0]), rel=3e-3)


def test_lines_flags(tmp_path):
    proc = run_tb(tmp_path, "model_lines_tb.sv", [])
    text = proc.stdout + proc.stderr
    assert "step good tap1=1 tap2=0" in text
    assert "step two tap1=1" in text          # two taps: flagged, the last tap kept
    assert "step back tap2=1" in text
    assert "step end tap1=5" in text
    assert len(re.findall(r"ERROR", text)) == 3, text   # two taps, an X line, fs at Z
