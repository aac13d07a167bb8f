"""Known-answer tests of the project's own measurements (benches/post/zvmeas.py)."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import zvmeas as m  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def lowpass(f, fc, gain=1.0):
    return gain / (1 + 1j * f / fc)


def sweep(lo=1e3, hi=1e9, n=400):
    return np.logspace(math.log10(lo), math.log10(hi), n)


# ---- gain errors -------------------------------------------------------------------------

def test_gain_errors_exact():
    g = {c: 6.0 + c for c in range(36)}
    err, step, _, _ = m.gain_errors(g)
    assert err == pytest.approx(0.0) and step == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [0, 35])
def test_gain_errors_worst_in_either_order(bad):
    g = {c: 6.0 + c for c in range(36)}
    g[bad] += 0.4                       # one code 0.4 dB high, at the start or at the end
    g[17] -= 0.1
    err, step, worst, _ = m.gain_errors(g)
    assert err == pytest.approx(0.4) and worst == bad
    assert step == pytest.approx(0.4)


def test_gain_errors_sign_does_not_hide():
    g = {c: 6.0 + c - 0.7 for c in range(36)}   # every code low: the error is +0.7, not -0.7
    err, step, _, _ = m.gain_errors(g)
    assert err == pytest.approx(0.7) and step == pytest.approx(0.0)


def test_gain_errors_missing_code_fails():
    g = {c: 6.0 + c for c in range(35)}
    with pytest.raises(m.MeasureError):
        m.gain_errors(g)


# ---- bandwidth and lower corner ------------------------------------------------------------

@pytest.mark.parametrize("fc", [12e6, 31e6])
def test_bandwidth_single_pole(fc):
    f = sweep()
    mag = 20 * np.log10(np.abs(lowpass(f, fc, 100.0)))
    # the reference at 1 MHz is itself a little below the DC gain: -3 dB from there lies
    # just above fc, well inside 2%
    assert m.bandwidth(f, mag, 1e6) == pytest.approx(fc, rel=0.02)


def test_ripple_single_pole_droop():
    f = sweep()
    mag = 20 * np.log10(np.abs(lowpass(f, 40e6, 100.0)))
    # |H(20 MHz)/H(1 MHz)| on a 40 MHz pole: 10 log(1.25) - 10 log(1 + 1/1600) = 0.966 dB
    assert m.ripple_db(f, mag, 1e6, 1e6, 20e6) == pytest.approx(0.966, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_sees_peak_and_dip_alike(sign):
    f = sweep()
    mag = 40 + sign * 1.5 * np.exp(-((np.log10(f) - 7.0) / 0.05) ** 2)   # +-1.5 dB at 10 MHz
    assert m.ripple_db(f, mag, 1e6, 1e6, 20e6) == pytest.approx(1.5, abs=0.05)
    # outside the band it is not counted
    assert m.ripple_db(f, mag, 1e6, 1e6, 5e6) < 0.01


def test_ripple_band_outside_sweep_fails():
    f = sweep()
    with pytest.raises(m.MeasureError):
        m.ripple_db(f, np.zeros_like(f), 1e6, 1e6, 1e12)
    with pytest.raises(m.MeasureError):
        m.ripple_db(f[::-1], np.zeros_like(f), 1e6, 1e6, 20e6)


def test_bandwidth_is_referred_to_the_reference_not_the_peak():
    f = sweep()
    # two-pole response with peaking: -3 dB below the 1 MHz value, past the peak
    w0, q = 2 * math.pi * 20e6, 1.2
    s = 2j * math.pi * f
    h = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    mag = 20 * np.log10(np.abs(h))
    bw = m.bandwidth(f, mag, 1e6)
    ref = np.interp(6.0, np.log10(f), mag)
    above = f > 20e6
    first_low = f[above][np.argmax(mag[above] < ref - 3)]
    assert bw == pytest.approx(first_low, rel=0.03)
    assert bw > 20e6


def test_lower_corner_highpass():
    f = sweep(1e2, 1e8)
    fh = 53e3
    h = (1j * f / fh) / (1 + 1j * f / fh) * lowpass(f, 30e6)
    mag = 20 * np.log10(np.abs(h))
    assert m.lower_corner(f, mag, 1e6) == pytest.approx(fh, rel=0.02)


def test_bandwidth_without_crossing_fails():
    f = sweep(1e3, 1e6)
    mag = 20 * np.log10(np.abs(lowpass(f, 50e6)))
    with pytest.raises(m.MeasureError):
        m.bandwidth(f, mag, 1e5)


def test_bandwidth_garbled_sweep_fails():
    f = sweep()[::-1]
    with pytest.raises(m.MeasureError):
        m.bandwidth(f, np.zeros_like(f), 1e6)


# ---- THD and tone amplitude ------------------------------------------------------------------

def tone(amps, f0=1e6, fs=200e6, cycles=10, dc=2.5, phase=0.3):
    t = np.arange(int(cycles * fs / f0)) / fs
    y = dc + sum(a * np.sin(2 * math.pi * (k + 1) * f0 * t + phase * (k + 1))
                 for k, a in enumerate(amps))
    return t, y


def test_thd_known():
    t, y = tone([0.4, 0.004, 0.002])
    expect = 20 * math.log10(math.hypot(0.004, 0.002) / 0.4)
    assert m.thd_db(t, y, 1e6, 2e-6, 10e-6) == pytest.approx(expect, abs=0.05)


def test_thd_is_negative_db_and_catches_factor_two():
    t, y = tone([0.4, 0.008])
    assert m.thd_db(t, y, 1e6, 0, 10e-6) == pytest.approx(-33.98, abs=0.05)


def test_tone_amplitude_known():
    t, y = tone([0.123], phase=1.1)
    assert m.tone_amplitude(t, y, 1e6, 3e-6, 9e-6) == pytest.approx(0.123, rel=1e-3)


def test_tone_uneven_samples_fail():
    t, y = tone([0.1])
    t = t.copy()
    t[5] += 1e-10
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, y, 1e6, 0, 5e-6)


def test_tone_window_outside_fails():
    t, y = tone([0.1], cycles=3)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, y, 1e6, 1e-6, 9e-6)


# ---- loop gain and phase margin ----------------------------------------------------------------

def two_pole_loop(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def pm_reference(a0, p1, p2):
    """|T| = 1 found by bisection; PM = 180 - atan(fc/p1) - atan(fc/p2)."""
    lo, hi = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = a0 / math.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2))
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2)), fc


@pytest.mark.parametrize("p2", [30e6, 120e6])
def test_phase_margin_two_pole(p2):
    f = sweep(1e3, 1e10, 2000)
    t = two_pole_loop(f, 1000.0, 30e3, p2)
    pm, fc = m.phase_margin(f, t)
    pm_ref, fc_ref = pm_reference(1000.0, 30e3, p2)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    assert fc == pytest.approx(fc_ref, rel=0.01)


def test_phase_margin_rejects_positive_feedback():
    f = sweep(1e3, 1e10, 500)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, -two_pole_loop(f, 1000.0, 30e3, 60e6))


def test_phase_margin_no_crossover_fails():
    f = sweep(1e3, 1e6, 100)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, two_pole_loop(f, 1000.0, 30e3, 60e6))


@pytest.mark.parametrize("r", [0.01 + 0.002j, 3.0 - 1.0j, 250.0])
def test_middlebrook_recovers_loop(r):
    f = sweep(1e3, 1e9, 50)
    t = two_pole_loop(f, 500.0, 1e5, 50e6)
    tv = t * (1 + r) + r
    ti = t * (1 + 1 / r) + 1 / r
    assert np.allclose(m.middlebrook(tv, ti), t, rtol=1e-9)


# ---- settling ------------------------------------------------------------------------------------

def test_settle_time_exponential():
    t = np.linspace(0, 10e-6, 10001)
    y = 1.0 - np.exp(-t / 1e-6)
    ts = m.settle_time(t, y, 0.0, 1.0, 0.01)
    assert ts == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_settle_time_creeping_to_the_end_fails():
    t = np.linspace(0, 10e-6, 1001)
    y = 1.0 - np.exp(-t / 1e-3)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 0.0, y[-1], 1e-4)


def test_settle_time_unsettled_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, t * 1e6, 0.0, 0.0, 0.01)


# ---- tables ----------------------------------------------------------------------------------------

def test_read_table_case():
    tab = m.read_table(os.path.join(CASES, "table_ok.txt"), 3)
    assert tab.shape == (3, 3) and tab[2, 2] == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_empty.txt",
                                  "no_such_file.txt"])
def test_read_table_bad_input_fails(name):
    with pytest.raises(m.MeasureError):
        m.read_table(os.path.join(CASES, name), 3)


# ---- supply rejection ------------------------------------------------------------------------------

def test_value_at_db_between_points():
    f = np.array([1e5, 1e6, 1e7])
    assert m.value_at_db(f, np.array([0.0, -10.0, -30.0]), 1e6) == pytest.approx(-10.0)
    # halfway in log f between 1 and 10 MHz
    assert m.value_at_db(f, np.array([0.0, -10.0, -30.0]), 10 ** 6.5) == pytest.approx(-20.0)
    with pytest.raises(m.MeasureError):
        m.value_at_db(f, np.array([0.0, -10.0, -30.0]), 2e7)


def test_rejection_db_sign_and_scale():
    # a gain of 100 against 0.1 from the supply: +60 dB of rejection, not -60
    rej = m.rejection_db(np.full(4, 100.0 + 0j), np.full(4, 0.05j + 0.05 * math.sqrt(3)))
    assert rej == pytest.approx(np.full(4, 60.0))


def test_rejection_db_quiet_source_fails():
    with pytest.raises(m.MeasureError):
        m.rejection_db(np.full(4, 100.0), np.zeros(4))
    with pytest.raises(m.MeasureError):
        m.rejection_db(np.full(4, 100.0), np.full(3, 0.1))


@pytest.mark.parametrize("dip_at", [2e5, 4e6])
def test_least_in_band_inside_either_order(dip_at):
    f = sweep(1e4, 5e7, 300)
    level = 40.0 - 12.0 * np.exp(-np.log(f / dip_at) ** 2 / 0.02)
    low, f_low = m.least_in_band(f, level, 1e4, 1e7)
    assert low == pytest.approx(28.0, abs=0.1)
    assert f_low == pytest.approx(dip_at, rel=0.05)


@pytest.mark.parametrize("falling", [True, False])
def test_least_in_band_at_either_end(falling):
    f = sweep(1e4, 5e7, 300)
    level = 50.0 - 10 * np.log10(f / 1e4) if falling else 20.0 + 10 * np.log10(f / 1e4)
    low, f_low = m.least_in_band(f, level, 1e4, 1e7)
    # falling: 50 - 30 at 10 MHz (not the 50 - 36.99 at the sweep's end); rising: 20 at 10 kHz
    assert low == pytest.approx(20.0, abs=1e-6)
    assert f_low == pytest.approx(1e7 if falling else 1e4)


def test_least_in_band_uncovered_fails():
    f = sweep(1e5, 5e7, 100)
    with pytest.raises(m.MeasureError):
        m.least_in_band(f, np.zeros_like(f), 1e4, 1e7)
