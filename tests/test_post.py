"""Known-answer tests of the benches' figure scripts (benches/post/zvpost.py) on data files
written here in the decks' formats."""

import contextlib
import io
import math
import os
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import zvmeas as m  # noqa: E402
import zvpost as p  # noqa: E402


def figures(func, d):
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        func(str(d))
    vals = {}
    for line in buf.getvalue().splitlines():
        name, value = line.split(" = ")
        vals[name] = float(value)
    return vals


def write(path, rows):
    with open(path, "w") as fh:
        for r in rows:
            fh.write(" ".join(f"{v:.12g}" for v in r) + "\n")


# ---- gain -------------------------------------------------------------------------------------

@pytest.mark.parametrize("w1", [(-0.3, 0.1), (0.1, -0.3)])
def test_gain_post(tmp_path, w1):
    rows = [(c, 6 + c, 6 + c) for c in range(36)]
    rows[20] = (20, 26.5, 26.4)            # 0.5 dB high at 10 ohm, 0.4 dB at 50 ohm
    write(tmp_path / "gain_codes.txt", rows)
    write(tmp_path / "w1_dc.txt", [(30, w1[0]), (35, w1[1])])
    shutil.copy(CASES / "gain_vout_dc_ok.txt", tmp_path / "vout_dc.txt")
    f = figures(p.post_gain, tmp_path)
    assert f["err_db"] == pytest.approx(0.5)
    assert f["step_err_db"] == pytest.approx(0.5)
    assert f["err_vcm50_db"] == pytest.approx(0.4)
    assert f["worst_code"] == 20
    assert f["w1_dc_v"] == pytest.approx(0.3)


def test_gain_post_missing_w1_code_fails(tmp_path):
    write(tmp_path / "gain_codes.txt", [(c, 6 + c, 6 + c) for c in range(36)])
    write(tmp_path / "w1_dc.txt", [(30, 0.1)])
    shutil.copy(CASES / "gain_vout_dc_ok.txt", tmp_path / "vout_dc.txt")
    with pytest.raises(m.MeasureError):
        p.post_gain(str(tmp_path))


CASES = pathlib.Path(__file__).parent / "cases"


def gain_dc_files(d, vout_rows):
    write(d / "gain_codes.txt", [(c, 6 + c, 6 + c) for c in range(36)])
    write(d / "w1_dc.txt", [(c, 0.01) for c in range(30, 36)])
    write(d / "vout_dc.txt", vout_rows)


def test_gain_post_output_dc_known_answer(tmp_path):
    # tests/cases/gain_vout_dc_ok.txt: code 7 at -25 mV, code 31 at +24 mV, the rest 18 to 18.35 mV
    shutil.copy(CASES / "gain_vout_dc_ok.txt", tmp_path / "vout_dc.txt")
    write(tmp_path / "gain_codes.txt", [(c, 6 + c, 6 + c) for c in range(36)])
    write(tmp_path / "w1_dc.txt", [(30, 0.01), (35, 0.02)])
    f = figures(p.post_gain, tmp_path)
    assert f["vout_dc_max_mv"] == pytest.approx(25.0)
    assert f["vout_dc_worst_mv"] == pytest.approx(-25.0)
    assert f["vout_dc_code"] == 7
    assert f["vout_dc_spread_mv"] == pytest.approx(49.0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("worst", [3, 33])
def test_gain_post_output_dc_takes_the_largest_either_way(tmp_path, sign, reverse, worst):
    # the larger of two unequal excursions of opposite sign, whichever comes first in code
    # and in the file; the other code 2 mV smaller in magnitude
    other = 36 - worst
    vals = {c: 0.010 for c in range(36)}
    vals[worst] = sign * 0.030
    vals[other] = -sign * 0.028
    rows = sorted(vals.items(), reverse=reverse)
    gain_dc_files(tmp_path, rows)
    f = figures(p.post_gain, tmp_path)
    assert f["vout_dc_code"] == worst
    assert f["vout_dc_worst_mv"] == pytest.approx(sign * 30.0)
    assert f["vout_dc_max_mv"] == pytest.approx(30.0)
    assert f["vout_dc_spread_mv"] == pytest.approx(58.0)


@pytest.mark.parametrize("case", ["gain_vout_dc_missing.txt", "gain_vout_dc_garbled.txt",
                                  "gain_vout_dc_twice.txt", None])
def test_gain_post_output_dc_bad_input_fails(tmp_path, case):
    gain_dc_files(tmp_path, [(c, 0.01) for c in range(36)])
    if case is None:
        os.remove(tmp_path / "vout_dc.txt")
    else:
        shutil.copy(CASES / case, tmp_path / "vout_dc.txt")
    with pytest.raises(m.MeasureError):
        p.post_gain(str(tmp_path))


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert p.main(["zvpost.py", "gain"]) == 1
    assert p.main(["zvpost.py", "nonsense"]) == 2


# ---- overload ----------------------------------------------------------------------------------------

OVL_T0, OVL_T1 = 0.5e-6, 5.5e-6


def overload_files(d, shift, tau, pre=0.018, sched="ovl_sched_ok.txt", t_end=20e-6):
    """The overload bench's files, a case each (c0p, c0m, c35p, c35m): the burst on vin at the
    schedule's peak with the case's sign; W1 a square wave of +1.0 V and -0.9 V over the
    burst; vout at `pre` before it and pre + shift[case] * exp(-(t - t1)/tau[case]) after it."""
    shutil.copy(CASES / sched, d / "ovl_sched.txt")
    t = np.arange(0, t_end + 1e-12, 2e-9)
    burst = (t >= OVL_T0) & (t <= OVL_T1)
    after = t > OVL_T1
    for case, (code, sign) in p.OVERLOAD_CASES.items():
        peak = p.OVERLOAD_FS[code] * 0.4 / 10 ** ((6 + code) / 20)
        s = sign * np.sin(2 * math.pi * 1e6 * (t - OVL_T0))
        vi = np.where(burst, peak * s, 0.0)
        w1 = np.where(burst, np.where(s >= 0, 1.0, -0.9), 0.0)
        vo = np.full_like(t, pre)
        vo[burst] += 0.4 * np.sign(s[burst])
        vo[after] += shift[case] * np.exp(-(t[after] - OVL_T1) / tau[case])
        write(d / f"ovl_{case}", list(zip(t, vi, t, vo, t, w1)))


def window_avg(a, tau, tc, half=0.1e-6):
    """The mean of a * exp(-x/tau) over [tc - half, tc + half]."""
    return a * tau * (math.exp(-(tc - half) / tau) - math.exp(-(tc + half) / tau)) / (2 * half)


SHIFTS = {"c0p": -0.001, "c0m": -0.063, "c35p": -0.019, "c35m": -0.144}
TAUS = {"c0p": 1e-6, "c0m": 3e-6, "c35p": 2e-6, "c35m": 4e-6}


def test_overload_post_known_answer(tmp_path):
    overload_files(tmp_path, SHIFTS, TAUS)
    v = figures(p.post_overload, tmp_path)
    assert v["c35m_w1_max_v"] == pytest.approx(1.0)
    assert v["c35m_w1_min_v"] == pytest.approx(-0.9)
    # half the samples at +1.0 V, half at -0.9 V (one more high sample a cycle on the grid)
    assert v["c0p_w1_mean_mv"] == pytest.approx(50.0, abs=4.0)
    assert v["c0m_pre_mv"] == pytest.approx(18.0)
    assert v["c35m_base1us_mv"] == pytest.approx(window_avg(-144.0, 4e-6, 1e-6), rel=1e-3)
    assert v["c35m_base5us_mv"] == pytest.approx(window_avg(-144.0, 4e-6, 5e-6), rel=1e-3)
    assert v["c0m_base1us_mv"] == pytest.approx(window_avg(-63.0, 3e-6, 1e-6), rel=1e-3)
    assert v["c35p_base1us_mv"] == pytest.approx(window_avg(-19.0, 2e-6, 1e-6), rel=1e-3)
    # within 4 mV from tau * ln(|shift| / 4 mV): 14.3 us for c35m, 8.1 us for c0m; c0p never out
    assert v["c35m_recovered"] == 1 and v["c0m_recovered"] == 1
    assert v["c35m_recover_us"] == pytest.approx(4.0 * math.log(144 / 4), rel=1e-3)
    assert v["c0m_recover_us"] == pytest.approx(3.0 * math.log(63 / 4), rel=1e-3)
    assert v["c0p_recover_us"] == 0.0
    assert v["base1us_max_mv"] == pytest.approx(-window_avg(-144.0, 4e-6, 1e-6), rel=1e-3)
    assert v["base1us_code"] == 35 and v["base1us_sign"] == -1


@pytest.mark.parametrize("worst", ["c0p", "c0m", "c35p", "c35m"])
def test_overload_post_takes_the_larger_shift_either_way(tmp_path, worst):
    # unequal shifts of opposite sign, the largest on any case, the next 10 mV smaller
    shift = {c: 0.010 for c in p.OVERLOAD_CASES}
    shift[worst] = 0.080
    other = {"c0p": "c35m", "c0m": "c35p", "c35p": "c0m", "c35m": "c0p"}[worst]
    shift[other] = -0.070
    overload_files(tmp_path, shift, {c: 3e-6 for c in p.OVERLOAD_CASES})
    v = figures(p.post_overload, tmp_path)
    code, sign = p.OVERLOAD_CASES[worst]
    assert (v["base1us_code"], v["base1us_sign"]) == (code, sign)
    assert (v["base5us_code"], v["base5us_sign"]) == (code, sign)
    assert v["base1us_max_mv"] == pytest.approx(window_avg(80.0, 3e-6, 1e-6), rel=1e-3)
    assert v["base5us_max_mv"] == pytest.approx(window_avg(80.0, 3e-6, 5e-6), rel=1e-3)
    assert v[f"{other}_base1us_mv"] == pytest.approx(window_avg(-70.0, 3e-6, 1e-6), rel=1e-3)


def test_overload_post_not_recovered_within_the_run(tmp_path):
    taus = dict(TAUS, c35m=20e-6)
    overload_files(tmp_path, dict(SHIFTS, c35m=-0.100), taus)
    v = figures(p.post_overload, tmp_path)
    assert v["c35m_recovered"] == 0
    assert v["c35m_recover_gt_us"] == pytest.approx(14.5, abs=0.01)
    assert "c35m_recover_us" not in v
    assert v["c35p_recover_us"] == pytest.approx(2.0 * math.log(19 / 4), rel=1e-3)


@pytest.mark.parametrize("sched", ["ovl_sched_garbled.txt", "ovl_sched_one_code.txt",
                                   "ovl_sched_full_scale.txt", "ovl_sched_one_sign.txt"])
def test_overload_post_bad_schedule_fails(tmp_path, sched):
    overload_files(tmp_path, SHIFTS, TAUS, sched=sched)
    with pytest.raises(m.MeasureError):
        p.post_overload(str(tmp_path))


def test_overload_post_missing_or_short_run_fails(tmp_path):
    overload_files(tmp_path, SHIFTS, TAUS, t_end=10e-6)
    with pytest.raises(m.MeasureError):
        p.post_overload(str(tmp_path))
    overload_files(tmp_path, SHIFTS, TAUS)
    os.remove(tmp_path / "ovl_c35m")
    with pytest.raises(m.MeasureError):
        p.post_overload(str(tmp_path))


@pytest.mark.parametrize("change", ["quiet", "swapped"])
def test_overload_post_without_the_burst_on_vin_fails(tmp_path, change):
    # vin without the burst, or with the burst of the other sign (the cases' files swapped)
    overload_files(tmp_path, SHIFTS, TAUS)
    tab = m.read_table(tmp_path / "ovl_c0p", 6)
    tab[:, 1] = 0.0 if change == "quiet" else -tab[:, 1]
    write(tmp_path / "ovl_c0p", tab)
    with pytest.raises(m.MeasureError):
        p.post_overload(str(tmp_path))


def test_recovery_time_and_window_mean():
    t = np.arange(0, 10e-6, 1e-9)
    y = 0.05 * np.exp(-t / 2e-6)
    assert m.recovery_time(t, y, 0.0, 0.0, 4e-3) == pytest.approx(2e-6 * math.log(12.5), rel=1e-4)
    # the same below the reference: the band is about ref, either side
    assert m.recovery_time(t, 1.0 - y, 0.0, 1.0, 4e-3) == pytest.approx(2e-6 * math.log(12.5), rel=1e-4)
    assert m.recovery_time(t, y, 0.0, 0.0, 1e-4) is None
    assert m.recovery_time(t, y * 0.01, 0.0, 0.0, 4e-3) == 0.0
    assert m.window_mean(t, t, 1e-6, 3e-6) == pytest.approx(2e-6)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, t, 9e-6, 11e-6)
    with pytest.raises(m.MeasureError):
        m.recovery_time(t, y, 0.0, 0.0, 0.0)


# ---- offset and power ---------------------------------------------------------------------------

def test_offset_post(tmp_path):
    write(tmp_path / "offset_w1.txt", [(35, -0.128)])
    f = figures(p.post_offset, tmp_path)
    assert f["vos_mv"] == pytest.approx(-2.0)       # signed: the row takes sigma of samples
    assert f["w1_dc_mv"] == pytest.approx(-128.0)


@pytest.mark.parametrize("order", [0, 1])
def test_power_post_takes_the_code_that_draws_most(tmp_path, order):
    rows = [(c, 0.020, 1e-9) for c in (0, 7, 14, 21, 28, 35)]
    rows[5 if order else 0] = (rows[5 if order else 0][0], 0.025, 2e-9)
    write(tmp_path / "power.txt", rows if order else rows[::-1])
    f = figures(p.post_power, tmp_path)
    assert f["p_mw"] == pytest.approx(25.000002)
    assert f["p_code"] == (35 if order else 0)


def test_power_post_negative_fails(tmp_path):
    write(tmp_path / "power.txt", [(c, -0.02 if c == 0 else 0.02, 0) for c in (0, 7, 14, 21, 28, 35)])
    with pytest.raises(m.MeasureError):
        p.post_power(str(tmp_path))


def test_power_post_missing_code_fails(tmp_path):
    write(tmp_path / "power.txt", [(c, 0.02, 0) for c in (0, 7, 14, 21, 35)])
    with pytest.raises(m.MeasureError):
        p.post_power(str(tmp_path))


# ---- bandwidth ------------------------------------------------------------------------------------

def bw_files(d, fc35, fc0):
    f = np.logspace(3, 9, 241)
    for code, gain, fc in ((35, 112.0, fc35), (0, 2.0, fc0)):
        h = gain * (1j * f / 50e3) / (1 + 1j * f / 50e3) / (1 + 1j * f / fc)
        write(os.path.join(d, f"bw_c{code}.txt"),
              [(fi, 20 * math.log10(abs(hi)), fi, math.degrees(np.angle(hi))) for fi, hi in zip(f, h)])


def test_bw_post(tmp_path):
    bw_files(str(tmp_path), 20e6, 50e6)
    v = figures(p.post_bw, tmp_path)
    assert v["bw41_mhz"] == pytest.approx(20.0, rel=0.03)
    assert v["bw6_mhz"] == pytest.approx(50.0, rel=0.03)
    assert v["ratio"] == pytest.approx(0.4, rel=0.05)
    assert v["fhp_khz"] == pytest.approx(50.0, rel=0.03)
    # single poles: 20 MHz is -3.0 dB on a 20 MHz pole, -0.64 dB on a 50 MHz one
    assert v["ripple35_db"] == pytest.approx(3.0, abs=0.05)
    assert v["ripple0_db"] == pytest.approx(0.64, abs=0.03)
    assert v["ripple_db"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("fcs", [(20e6, 50e6), (50e6, 20e6)])
def test_bw_post_ripple_takes_the_worse_code(tmp_path, fcs):
    bw_files(str(tmp_path), *fcs)
    v = figures(p.post_bw, tmp_path)
    assert v["ripple_db"] == pytest.approx(3.0, abs=0.05)


# ---- loop ------------------------------------------------------------------------------------------

def loop_files(d, worst_stage, worst_code, r=0.3):
    f = np.logspace(4, 9.5, 111)
    for stage, codes in p.LOOP_CODES.items():
        for code in codes:
            p2 = 40e6 if (stage, code) == (worst_stage, worst_code) else 200e6
            t = 300.0 / ((1 + 1j * f / 1e5) * (1 + 1j * f / p2))
            tv = t * (1 + r) + r
            ti = t * (1 + 1 / r) + 1 / r
            write(os.path.join(d, f"loop_s{stage}_tv_c{code}"),
                  [(fi, x.real, fi, x.imag) for fi, x in zip(f, tv)])
            write(os.path.join(d, f"loop_s{stage}_ti_c{code}"),
                  [(fi, x.real, fi, x.imag) for fi, x in zip(f, ti)])


@pytest.mark.parametrize("worst", [(1, 0), (1, 35), (2, 0), (2, 35)])
def test_loop_post_least_margin_in_either_order(tmp_path, worst):
    loop_files(str(tmp_path), *worst)
    v = figures(p.post_loop, tmp_path)
    # T = 300/((1 + s/1e5)(1 + s/p2)): crossover near 27 MHz; PM 180 - 90 - atan(fc/p2)
    low = v[f"pm{worst[0]}_deg"]
    high = v[f"pm{3 - worst[0]}_deg"]
    assert v[f"pm{worst[0]}_code"] == worst[1]
    assert 40 < low < 65 and high > 75


def test_loop_post_missing_code_fails(tmp_path):
    loop_files(str(tmp_path), 1, 0)
    os.remove(tmp_path / "loop_s2_ti_c33")
    with pytest.raises(m.MeasureError):
        p.post_loop(str(tmp_path))


@pytest.mark.parametrize("worst", [0, 1, 16, 21])
def test_ofc_post_takes_the_least_margin(tmp_path, worst):
    f = np.logspace(4, 9.5, 111)
    for k, (stage, code) in enumerate(p.OFC_NETWORKS):
        p2 = 40e6 if k == worst else 200e6
        t = 300.0 / ((1 + 1j * f / 1e5) * (1 + 1j * f / p2))
        r = 0.3
        for kind, x in (("tv", t * (1 + r) + r), ("ti", t * (1 + 1 / r) + 1 / r)):
            write(tmp_path / f"loop_s{stage}_{kind}_c{code}", [(fi, v.real, fi, v.imag) for fi, v in zip(f, x)])
    v = figures(p.post_ofc, tmp_path)
    assert len(p.OFC_NETWORKS) == 22                                # both stages on all 11 codes
    names = [f"pm{s}_c{c}_deg" for s, c in p.OFC_NETWORKS]
    assert v["pm_deg"] == pytest.approx(v[names[worst]])
    assert all(v[names[worst]] < v[n] - 10 for k, n in enumerate(names) if k != worst)
    assert (v["pm_stage"], v["pm_code"]) == p.OFC_NETWORKS[worst]
    # crossover near 27 MHz on a 40 MHz second pole: PM = 90 - atan(27/40) = 56 deg
    assert 50 < v["pm_deg"] < 62


def test_ofc_post_missing_network_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        p.post_ofc(str(tmp_path))


# ---- THD ---------------------------------------------------------------------------------------------

def thd_files(d, vos_h2):
    t = np.arange(0, 12e-6, 1e-9)
    vo = 0.4 * np.sin(2 * math.pi * 1e6 * t) + 0.004 * np.sin(4 * math.pi * 1e6 * t)
    w1 = 0.2 * np.sin(2 * math.pi * 1e6 * t) + 0.0002 * np.sin(6 * math.pi * 1e6 * t)
    write(os.path.join(d, "thd_out.txt"), list(zip(t, vo, t, w1)))
    for case, h2 in zip(p.THD_VOS_CASES, vos_h2):
        v = 0.4 * np.sin(2 * math.pi * 1e6 * t) + h2 * np.sin(4 * math.pi * 1e6 * t)
        write(os.path.join(d, f"thd_vos_{case}"), list(zip(t, v)))


def test_thd_post(tmp_path):
    thd_files(str(tmp_path), (0.0004, 0.04, 0.0004, 0.004))
    v = figures(p.post_thd, tmp_path)
    assert v["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert v["thd_w1_db"] == pytest.approx(-60.0, abs=0.05)
    assert v["vout_pp_v"] == pytest.approx(0.8, rel=1e-3)
    assert v["thd_c30p_db"] == pytest.approx(-60.0, abs=0.05)
    assert v["thd_c30m_db"] == pytest.approx(-20.0, abs=0.05)
    assert v["thd_c35m_db"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("h2", [(0.04, 0.0004, 0.0004, 0.0004), (0.0004, 0.0004, 0.0004, 0.04)])
def test_thd_post_vos_takes_the_worst_case(tmp_path, h2):
    thd_files(str(tmp_path), h2)
    assert figures(p.post_thd, tmp_path)["thd_vos_db"] == pytest.approx(-20.0, abs=0.05)


def test_thd_post_missing_vos_case_fails(tmp_path):
    thd_files(str(tmp_path), (0.0004,) * 4)
    os.remove(tmp_path / "thd_vos_c35m")
    with pytest.raises(m.MeasureError):
        p.post_thd(str(tmp_path))


# ---- function ----------------------------------------------------------------------------------------

def function_files(d, codes, tone_on, errs_db, step_v, fs_len=0.35e-6):
    """The function bench's files: loads every 3.5 us; with the tone on, a gain off by
    errs_db[k]; after each change of c1, fs high for fs_len and a W2 step of step_v[k]
    decaying with 0.5 us from fs falling."""
    loads = [0.5e-6 + 3.5e-6 * k for k in range(len(codes))]
    t = np.arange(0, loads[-1] + 3.5e-6, 1e-9)
    vi = np.zeros_like(t)
    vo = np.zeros_like(t)
    fs = np.zeros_like(t)
    tone = 3.565e-3 * np.sin(2 * math.pi * 1e6 * t)
    for k, (code, tl) in enumerate(zip(codes, loads)):
        end = loads[k + 1] if k + 1 < len(loads) else t[-1] + 1e-9
        sel = (t >= tl) & (t < end)
        if tone_on[k]:
            vi[sel] = tone[sel]
            vo[sel] = 10 ** ((6 + code + errs_db[k]) / 20) * tone[sel]
        if k > 0 and code // 6 != codes[k - 1] // 6:
            fs[(t >= tl) & (t < tl + fs_len)] = 1.0
            tail = sel & (t >= tl + fs_len)
            vo[tail] += step_v[k] * np.exp(-(t[tail] - tl - fs_len) / 0.5e-6)
    ex = np.zeros_like(t)
    ex[(t > loads[1]) & (t < loads[1] + 2e-9)] = 0.01      # on the print grid: 10 mV
    write(os.path.join(d, "func_out.txt"), list(zip(t, vi, t, vo, t, ex, t, ex * 0.5, t, fs)))
    # the solver's points: the print grid, and a 0.2 ns spike of 50 mV on X1 (25 mV on X2)
    # between two grid points after the second load, which only these points hold; a larger
    # one before the first load and one in the first load's own segment count for nothing
    extra = {loads[1] + 10.4e-9: 0.05, loads[1] + 10.6e-9: 0.0, 0.2e-6: 0.5, loads[0] + 5.5e-9: 0.4}
    tx = np.sort(np.concatenate([t, list(extra)]))
    exr = np.interp(tx, t, ex)
    for tk, v in extra.items():
        exr[tx == tk] = v
    write(os.path.join(d, "func_exc.txt"), list(zip(tx, exr, tx, exr * 0.5)))
    write(os.path.join(d, "func_sched.txt"), list(zip(codes, loads, [int(x) for x in tone_on])))


CODES = [0, 30, 24, 0, 30, 35]
TONE = [0, 0, 0, 1, 1, 1]


def test_function_post(tmp_path):
    function_files(str(tmp_path), CODES, TONE, [0, 0, 0, 0.1, -0.3, 0.2], [0, 0, -0.2, 0, 0, 0])
    v = figures(p.post_function, tmp_path)
    assert v["gain_err_db"] == pytest.approx(0.3, abs=0.005)
    assert v["code30_gain_db"] == pytest.approx(35.7, abs=0.005)
    assert v["x1_exc_mv"] == pytest.approx(50.0, rel=0.01)
    assert v["x2_exc_mv"] == pytest.approx(25.0, rel=0.01)
    # the -0.2 V step (tau 0.5 us from fs falling) averaged over [1, 2] us after fs falls,
    # less its average over the segment's last period, [2.05, 3.05] us after fs falls
    expect = 0.2 * 0.5 * ((math.exp(-2) - math.exp(-4)) - (math.exp(-4.1) - math.exp(-6.1)))
    assert v["w2_settle_mv"] == pytest.approx(expect * 1e3, rel=0.02)


def test_function_post_without_fs_fails(tmp_path):
    function_files(str(tmp_path), CODES, TONE, [0] * 6, [0] * 6)
    tab = m.read_table(os.path.join(tmp_path, "func_out.txt"), 10)
    tab[:, 9] = 0.0
    write(os.path.join(tmp_path, "func_out.txt"), tab)
    with pytest.raises(m.MeasureError):
        p.post_function(str(tmp_path))


def test_function_post_late_fs_fails(tmp_path):
    function_files(str(tmp_path), CODES, TONE, [0] * 6, [0] * 6, fs_len=1.5e-6)
    with pytest.raises(m.MeasureError):
        p.post_function(str(tmp_path))


def test_function_post_without_solver_points_fails(tmp_path):
    function_files(str(tmp_path), CODES, TONE, [0] * 6, [0] * 6)
    os.remove(os.path.join(tmp_path, "func_exc.txt"))
    with pytest.raises(m.MeasureError):
        p.post_function(str(tmp_path))


def test_function_post_cut_solver_points_fail(tmp_path):
    function_files(str(tmp_path), CODES, TONE, [0] * 6, [0] * 6)
    tab = m.read_table(os.path.join(tmp_path, "func_exc.txt"), 4)
    write(os.path.join(tmp_path, "func_exc.txt"), tab[: len(tab) // 2])
    with pytest.raises(m.MeasureError):
        p.post_function(str(tmp_path))


def test_function_post_without_tone_fails(tmp_path):
    function_files(str(tmp_path), CODES, [0] * 6, [0] * 6, [0] * 6)
    with pytest.raises(m.MeasureError):
        p.post_function(str(tmp_path))


# ---- start-up ----------------------------------------------------------------------------------------

def startup_files(d, tau_by_run, taps_on):
    for run in range(1, p.STARTUP_RUNS + 1):
        t = np.arange(0, 40e-6, 10e-9)
        vdd = np.clip(t / 1e-6, 0, 1) * 5.0                   # 90% at 0.9 us
        tau = tau_by_run[run - 1]
        settle = 1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau)
        ib = 1.1 * settle
        idd = 5e-3 * settle
        if tau > 1e-4:          # a bias still creeping at the end: its last value misleads
            ib = ib / settle[-1] * 1.1
        write(os.path.join(d, f"startup_r{run}"),
              list(zip(t, vdd, t, ib, t, ib, t, idd, t, 0 * t + 0.01, t, 0 * t - 0.02)))
    rows = []
    for run in range(1, p.STARTUP_RUNS + 1):
        for lad in (1, 2):
            for tap in range(6):
                on = tap < taps_on.get((run, lad), 1)
                rows.append((run, lad, tap, 3.0 if on else 0.0, 0.0 if on else 3.0))
    write(os.path.join(d, "startup_taps.txt"), rows)
    write(os.path.join(d, "startup_vcm.txt"), [(0.043, 2.07)])


@pytest.mark.parametrize("slow_run", [1, 4])
def test_startup_post(tmp_path, slow_run):
    taus = [0.2e-6] * 4
    taus[slow_run - 1] = 1e-6
    startup_files(str(tmp_path), taus, {})
    v = figures(p.post_startup, tmp_path)
    # the 2 mV of 1.1 V band is reached after tau * ln(550), counted from vdd at 90% (0.9 us)
    assert v["t_us"] == pytest.approx(0.1 + 1.0 * math.log(550), rel=0.02)
    assert v["tap_err"] == 0
    assert v["w2_end_v"] == pytest.approx(0.02)


def test_startup_post_counts_taps(tmp_path):
    startup_files(str(tmp_path), [0.2e-6] * 4, {(3, 2): 0, (2, 1): 2})
    v = figures(p.post_startup, tmp_path)
    assert v["tap_err"] == 1
    assert v["taps1_on_max"] == 2


def test_startup_post_vcm_first(tmp_path):
    startup_files(str(tmp_path), [0.2e-6] * 4, {})
    v = figures(p.post_startup, tmp_path)
    assert v["icm_off_ma"] == pytest.approx(43.0)
    assert v["vcm_off_v"] == pytest.approx(2.07)


@pytest.mark.parametrize("rows", [None, [(0.043, 2.07), (0.04, 2.1)], [(float("nan"), 2.0)]])
def test_startup_post_vcm_first_missing_or_garbled_fails(tmp_path, rows):
    startup_files(str(tmp_path), [0.2e-6] * 4, {})
    f = os.path.join(str(tmp_path), "startup_vcm.txt")
    os.remove(f)
    if rows is not None:
        write(f, rows)
    with pytest.raises(m.MeasureError):
        p.post_startup(str(tmp_path))


def test_startup_post_never_settles_fails(tmp_path):
    startup_files(str(tmp_path), [0.2e-6, 0.2e-6, 1e-3, 0.2e-6], {})
    with pytest.raises(m.MeasureError):
        p.post_startup(str(tmp_path))


# ---- supply rejection --------------------------------------------------------------------------------

PSRR_F = 1e4 * 10 ** (np.arange(148) / 40)          # the deck's grid: 40 a decade from 10 kHz


def psrr_files(d, peaked, gains=None):
    """Flat signal gains of the codes' nominal dB; vdd to vout a*(1 + jf/1 MHz) with a = 1 mV/V,
    and on the code `peaked` a*Q/(1 - (f/fp)^2 + jf/(Q fp)) with fp = 3 MHz, Q = 5 instead."""
    f = PSRR_F
    for code in p.PSRR_CODES:
        g = 10 ** ((6 + code) / 20) if gains is None else gains[code]
        hs = np.full_like(f, g, dtype=complex)
        if code == peaked:
            fp, q = 3e6, 5.0
            hv = 1e-3 / (1 - (f / fp) ** 2 + 1j * f / (q * fp))
        else:
            hv = 1e-3 * (1 + 1j * f / 1e6)
        for kind, h in (("vdd", hv), ("sig", hs)):
            write(os.path.join(d, f"psrr_{kind}_c{code}"), [(fi, x.real, fi, x.imag) for fi, x in zip(f, h)])


@pytest.mark.parametrize("peaked", [35, 0])
def test_psrr_post(tmp_path, peaked):
    psrr_files(str(tmp_path), peaked)
    v = figures(p.post_psrr, tmp_path)
    other = 0 if peaked == 35 else 35
    g = 6 + other
    # a rising path: 1 mV/V * sqrt(1 + (f/1 MHz)^2); rejection = gain in dB less that
    assert v[f"vdd_vout_c{other}_100k_db"] == pytest.approx(-60 + 10 * math.log10(1.01), abs=0.01)
    assert v[f"vdd_vout_c{other}_10m_db"] == pytest.approx(-60 + 10 * math.log10(101), abs=0.01)
    assert v[f"psrr_c{other}_1m_db"] == pytest.approx(g + 60 - 10 * math.log10(2), abs=0.01)
    assert v[f"psrr_c{other}_10m_db"] == pytest.approx(g + 60 - 10 * math.log10(101), abs=0.01)
    assert v[f"psrr_c{other}_min_db"] == pytest.approx(v[f"psrr_c{other}_10m_db"], abs=1e-6)
    assert v[f"psrr_c{other}_min_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert v[f"gain_c{other}_10m_db"] == pytest.approx(g, abs=1e-6)
    # the resonance: at most Q/sqrt(1 - 1/(4Q^2)) = 5.025 (14.02 dB) above 1 mV/V near 2.97 MHz
    # (the grid's points lie within 0.1 dB of the peak); flat at 1 mV/V at 100 kHz
    gp = 6 + peaked
    assert v[f"vdd_vout_c{peaked}_100k_db"] == pytest.approx(-60.0, abs=0.02)
    assert v[f"psrr_c{peaked}_min_db"] == pytest.approx(gp + 60 - 14.02, abs=0.12)
    assert v[f"psrr_c{peaked}_min_mhz"] == pytest.approx(2.97, rel=0.04)
    # 10 MHz lies above the resonance: a/((10/3)^2 - 1) in magnitude, nearly
    h10 = abs(1e-3 / (1 - (10 / 3) ** 2 + 1j * 10 / 15))
    assert v[f"vdd_vout_c{peaked}_10m_db"] == pytest.approx(20 * math.log10(h10), abs=0.01)
    # the least over both codes: 6 + 60 - 14.02 = 51.98 dB with code 0 peaked; with code 35
    # peaked, code 0's 6 + 60 - 20.04 = 45.96 dB at 10 MHz against 86.98 dB
    assert v["psrr_min_db"] == pytest.approx(51.98 if peaked == 0 else 45.96, abs=0.12)


def test_psrr_post_wrong_code_gain_fails(tmp_path):
    # the signal sweeps of the two codes swapped: code 35 at 6 dB, code 0 at 41 dB
    psrr_files(str(tmp_path), 35, gains={35: 2.0, 0: 112.2})
    with pytest.raises(m.MeasureError):
        p.post_psrr(str(tmp_path))


def test_psrr_post_quiet_supply_fails(tmp_path):
    psrr_files(str(tmp_path), 35)
    write(tmp_path / "psrr_vdd_c0", [(fi, 0.0, fi, 0.0) for fi in PSRR_F])
    with pytest.raises(m.MeasureError):
        p.post_psrr(str(tmp_path))


def test_psrr_post_missing_code_fails(tmp_path):
    psrr_files(str(tmp_path), 35)
    os.remove(tmp_path / "psrr_sig_c0")
    with pytest.raises(m.MeasureError):
        p.post_psrr(str(tmp_path))


def test_psrr_post_garbled_file_fails(tmp_path):
    psrr_files(str(tmp_path), 35)
    shutil.copy(os.path.join(os.path.dirname(__file__), "cases", "psrr_vdd_garbled.txt"),
                tmp_path / "psrr_vdd_c35")
    with pytest.raises(m.MeasureError):
        p.post_psrr(str(tmp_path))


def test_psrr_post_short_band_fails(tmp_path):
    psrr_files(str(tmp_path), 35)
    for kind in ("vdd", "sig"):
        tab = m.read_table(os.path.join(tmp_path, f"psrr_{kind}_c0"), 4)
        write(tmp_path / f"psrr_{kind}_c0", tab[tab[:, 0] < 5e6])
    with pytest.raises(m.MeasureError):
        p.post_psrr(str(tmp_path))


# ---- in-band THD (thdhf) ----------------------------------------------------------------------------

def thdhf_files(d, h2_5m, h3_10m):
    for name, f0, t1, rel, k in (("5m", 5e6, 6e-6, h2_5m, 2), ("10m", 10e6, 4e-6, h3_10m, 3)):
        t = np.arange(2e-6, t1 + 1e-12, 0.25e-9)
        y = 0.4 * np.sin(2 * np.pi * f0 * t) + 0.4 * rel * np.sin(2 * np.pi * k * f0 * t) + 1e-3
        write(os.path.join(d, f"thdhf_{name}"), zip(t, y))


@pytest.mark.parametrize("rels", [(0.01, 0.001), (0.001, 0.01)])
def test_thdhf_post_known(tmp_path, rels):
    thdhf_files(str(tmp_path), *rels)
    v = figures(p.post_thdhf, tmp_path)
    assert v["thd_5m_db"] == pytest.approx(20 * math.log10(rels[0]), abs=0.05)
    assert v["thd_10m_db"] == pytest.approx(20 * math.log10(rels[1]), abs=0.05)
    assert v["vout_pp_5m_v"] == pytest.approx(0.8, rel=1e-3)
    assert v["vout_pp_10m_v"] == pytest.approx(0.8, rel=1e-3)


def test_thdhf_post_missing_or_garbled_fails(tmp_path):
    thdhf_files(str(tmp_path), 0.01, 0.01)
    with open(tmp_path / "thdhf_10m", "a") as fh:
        fh.write("4.1e-6 nan\n")
    with pytest.raises(m.MeasureError):
        p.post_thdhf(str(tmp_path))
    os.remove(tmp_path / "thdhf_10m")
    with pytest.raises(m.MeasureError):
        p.post_thdhf(str(tmp_path))
