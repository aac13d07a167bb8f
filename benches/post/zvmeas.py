"""Zarvia's own measurements: the figures that the benches' raw data turn into.

Each function takes plain arrays and returns a number, or raises MeasureError when the data
cannot give one (too short, no crossing, garbled). Nothing here guesses: a check that cannot
be made is an error, never a zero or a pass.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def read_table(path, ncols):
    """Whitespace-separated numbers, ncols a row; '#' starts a comment. Any other text fails."""
    rows = []
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from None
    for num, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != ncols:
            raise MeasureError(f"{path}:{num}: {len(fields)} fields, expected {ncols}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{num}: not a number: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{num}: not finite: {line!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def gain_errors(gains_db, first_db=6.0, step_db=1.0, codes=36):
    """Largest |gain - nominal| and largest |step - 1 dB| over all codes.

    gains_db: mapping code -> measured gain in dB; every code 0..codes-1 must be there.
    Returns (err_db, step_err_db, worst_code, worst_step_code).
    """
    missing = [c for c in range(codes) if c not in gains_db]
    if missing:
        raise MeasureError(f"codes without a gain: {missing}")
    errs = [abs(gains_db[c] - (first_db + step_db * c)) for c in range(codes)]
    steps = [abs(gains_db[c + 1] - gains_db[c] - step_db) for c in range(codes - 1)]
    worst = int(np.argmax(errs))
    worst_step = int(np.argmax(steps))
    return errs[worst], steps[worst_step], worst, worst_step


def dc_by_code(table, codes=36):
    """Rows (code, value), one for each code 0..codes-1 and no other: a mapping code -> value."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError("a DC table needs rows of code and value")
    keys = [int(round(c)) for c in table[:, 0]]
    if any(abs(c - k) > 1e-6 for c, k in zip(table[:, 0], keys)):
        raise MeasureError("a code that is not a whole number")
    if sorted(keys) != list(range(codes)):
        missing = sorted(set(range(codes)) - set(keys))
        raise MeasureError(f"codes must be 0..{codes - 1} once each (missing {missing}, "
                           f"{len(keys)} rows)")
    return dict(zip(keys, (float(v) for v in table[:, 1])))


def worst_magnitude(values):
    """The entry of largest |value| in a mapping key -> value: (key, value), the value with
    its sign. The lowest such key wins a tie."""
    if not values:
        raise MeasureError("no values")
    key = min(values, key=lambda k: (-abs(values[k]), k))
    return key, values[key]


def _crossing(freq, level_db, target_db, start, direction):
    """First frequency at which level_db crosses target_db, walking from index start in
    direction +1 (up) or -1 (down); interpolated linearly in log f."""
    i = start
    while 0 <= i + direction < len(freq):
        j = i + direction
        if (level_db[i] - target_db) * (level_db[j] - target_db) <= 0 and level_db[i] != level_db[j]:
            frac = (target_db - level_db[i]) / (level_db[j] - level_db[i])
            lf = math.log10(freq[i]) + frac * (math.log10(freq[j]) - math.log10(freq[i]))
            return 10 ** lf
        i = j
    raise MeasureError(f"no crossing of {target_db:.3f} dB {'above' if direction > 0 else 'below'} "
                       f"{freq[start]:.4g} Hz")


def _check_sweep(freq, mag_db):
    freq = np.asarray(freq, dtype=float)
    mag_db = np.asarray(mag_db, dtype=float)
    if freq.ndim != 1 or freq.shape != mag_db.shape or len(freq) < 3:
        raise MeasureError("a sweep needs matching frequency and magnitude arrays of 3 points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    return freq, mag_db


def bandwidth(freq, mag_db, f_ref):
    """Upper -3 dB frequency: where the gain first falls 3 dB below its value at f_ref,
    searching upward from f_ref (peaking above the reference does not end the band)."""
    freq, mag_db = _check_sweep(freq, mag_db)
    if not freq[0] <= f_ref <= freq[-1]:
        raise MeasureError(f"reference {f_ref} Hz outside the sweep")
    ref = float(np.interp(math.log10(f_ref), np.log10(freq), mag_db))
    start = int(np.searchsorted(freq, f_ref))
    start = min(start, len(freq) - 1)
    return _crossing(freq, mag_db, ref - 3.0, start, +1)


def ripple_db(freq, mag_db, f_ref, f_lo, f_hi):
    """Largest |gain(f) - gain(f_ref)| over the sweep's points from f_lo to f_hi."""
    freq, mag_db = _check_sweep(freq, mag_db)
    if not (freq[0] <= f_ref <= freq[-1] and freq[0] <= f_lo < f_hi <= freq[-1]):
        raise MeasureError("reference or band outside the sweep")
    ref = float(np.interp(math.log10(f_ref), np.log10(freq), mag_db))
    sel = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two points in the band")
    return float(np.max(np.abs(mag_db[sel] - ref)))


def lower_corner(freq, mag_db, f_ref):
    """Lower -3 dB frequency: where the gain first falls 3 dB below its value at f_ref,
    searching downward from f_ref."""
    freq, mag_db = _check_sweep(freq, mag_db)
    if not freq[0] <= f_ref <= freq[-1]:
        raise MeasureError(f"reference {f_ref} Hz outside the sweep")
    ref = float(np.interp(math.log10(f_ref), np.log10(freq), mag_db))
    start = int(np.searchsorted(freq, f_ref))
    start = max(min(start, len(freq) - 1), 0)
    return _crossing(freq, mag_db, ref - 3.0, start, -1)


def value_at_db(freq, level_db, f0):
    """level_db at f0, linear in log f between the sweep's points; f0 must lie in the sweep."""
    freq, level_db = _check_sweep(freq, level_db)
    if not freq[0] * (1 - 1e-9) <= f0 <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{f0} Hz outside the sweep")
    return float(np.interp(math.log10(f0), np.log10(freq), level_db))


def rejection_db(h_sig, h_sup):
    """Input-referred supply rejection at each point, in dB: |signal gain| over |supply to
    output| (positive dB: the supply reaches the output weaker than the signal does)."""
    h_sig = np.asarray(h_sig, dtype=complex)
    h_sup = np.asarray(h_sup, dtype=complex)
    if h_sig.ndim != 1 or h_sig.shape != h_sup.shape or len(h_sig) < 3:
        raise MeasureError("signal and supply responses need matching arrays of 3 points or more")
    if np.any(np.abs(h_sig) == 0) or np.any(np.abs(h_sup) == 0):
        raise MeasureError("a response is zero: its source carried no AC")
    return 20 * np.log10(np.abs(h_sig) / np.abs(h_sup))


def least_in_band(freq, level_db, f_lo, f_hi):
    """Least level from f_lo to f_hi (the sweep's points inside, and the band's two ends
    interpolated), and the frequency where it lies. The sweep must cover the band."""
    freq, level_db = _check_sweep(freq, level_db)
    if not (f_lo < f_hi and freq[0] <= f_lo * (1 + 1e-9) and freq[-1] >= f_hi * (1 - 1e-9)):
        raise MeasureError(f"the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
                           f"{f_lo:.4g} to {f_hi:.4g} Hz")
    sel = (freq > f_lo) & (freq < f_hi)
    cand = [(value_at_db(freq, level_db, f_lo), f_lo), (value_at_db(freq, level_db, f_hi), f_hi)]
    cand += [(float(v), float(f)) for f, v in zip(freq[sel], level_db[sel])]
    return min(cand)


def code_response(freq, gain_db, phase_deg, f_ref, f_mid=10e6, f_top=20e6):
    """One code's response figures from its AC sweep: -3 dB point above f_ref (Hz), droop to
    f_mid and to f_top (gain at f_ref less the gain there, dB: positive where the gain falls),
    phase at f_mid (deg), gain at f_ref (dB), and flatness to f_top (ripple_db)."""
    freq, gain_db = _check_sweep(freq, gain_db)
    _, phase_deg = _check_sweep(freq, phase_deg)
    g_ref = value_at_db(freq, gain_db, f_ref)
    return {"bw_hz": bandwidth(freq, gain_db, f_ref),
            "droop_mid_db": g_ref - value_at_db(freq, gain_db, f_mid),
            "droop_top_db": g_ref - value_at_db(freq, gain_db, f_top),
            "phase_mid_deg": value_at_db(freq, phase_deg, f_mid),
            "gain_ref_db": g_ref,
            "ripple_db": ripple_db(freq, gain_db, f_ref, f_ref, f_top)}


def across_gain(rows, ref_code, codes=36):
    """Every code against ref_code's band and droop. rows: code -> code_response(); every
    code 0..codes-1 must be there. Returns the least and greatest band ratio bw/bw(ref), the
    largest |droop to f_top - ref's| (and its sign) and largest ripple, each with its code,
    and the least band with its code; ties go to the lower code."""
    missing = [c for c in range(codes) if c not in rows]
    if missing:
        raise MeasureError(f"codes without a response: {missing}")
    ref = rows[ref_code]
    ratio = {c: rows[c]["bw_hz"] / ref["bw_hz"] for c in range(codes)}
    droop = {c: rows[c]["droop_top_db"] - ref["droop_top_db"] for c in range(codes)}
    lo = min(range(codes), key=lambda c: (ratio[c], c))
    hi = max(range(codes), key=lambda c: (ratio[c], -c))
    dd = max(range(codes), key=lambda c: (abs(droop[c]), -c))
    rp = max(range(codes), key=lambda c: (rows[c]["ripple_db"], -c))
    bw = min(range(codes), key=lambda c: (rows[c]["bw_hz"], c))
    return {"band_ratio_min": ratio[lo], "band_ratio_min_code": lo,
            "band_ratio_max": ratio[hi], "band_ratio_max_code": hi,
            "droop_dev_max_db": abs(droop[dd]), "droop_dev_db": droop[dd], "droop_dev_code": dd,
            "ripple_max_db": rows[rp]["ripple_db"], "ripple_max_code": rp,
            "bw_min_hz": rows[bw]["bw_hz"], "bw_min_code": bw}


def _uniform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 16:
        raise MeasureError("a waveform needs matching time and value arrays of 16 points or more")
    dt = np.diff(t)
    if np.any(dt <= 0):
        raise MeasureError("time must rise")
    if np.max(np.abs(dt - dt.mean())) > 1e-3 * dt.mean():
        raise MeasureError("samples are not evenly spaced (linearize the waveform first)")
    return t, y


def _window(t, y, f0, t_start, t_stop):
    """Samples of whole periods of f0 inside [t_start, t_stop]."""
    if f0 <= 0:
        raise MeasureError("the tone frequency must be positive")
    period = 1.0 / f0
    cycles = math.floor((t_stop - t_start) / period + 1e-9)
    if cycles < 1:
        raise MeasureError("the window holds less than one period")
    step = t[1] - t[0]
    if t_start < t[0] - 1e-15 or t_start + cycles * period > t[-1] + step * 1.001:
        raise MeasureError("the window lies outside the waveform")
    t_end = t_start + cycles * period
    sel = (t >= t_start - 1e-15) & (t < t_end - 0.5 * (t[1] - t[0]))
    n = int(np.count_nonzero(sel))
    if n < 8 * cycles:
        raise MeasureError("fewer than 8 samples a period")
    return t[sel], y[sel], cycles


def harmonic_amplitudes(t, y, f0, t_start, t_stop, nharm):
    """Amplitudes of harmonics 1..nharm of f0 over whole periods in [t_start, t_stop]."""
    t, y = _uniform(t, y)
    tw, yw, _ = _window(t, y, f0, t_start, t_stop)
    # least squares over a mean, a straight-line drift (a coupling capacitor still settling)
    # and the harmonics together: the drift is not orthogonal to the tones
    x = tw - tw[0]
    cols = [np.ones_like(x), x / x[-1]]
    for k in range(1, nharm + 1):
        w = 2 * math.pi * k * f0 * tw
        cols += [np.cos(w), np.sin(w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), yw, rcond=None)
    amps = [math.hypot(coef[2 + 2 * k], coef[3 + 2 * k]) for k in range(nharm)]
    return np.array(amps)


def thd_db(t, y, f0, t_start, t_stop, nharm=9):
    """Total harmonic distortion in dB: harmonics 2..nharm against the fundamental."""
    amps = harmonic_amplitudes(t, y, f0, t_start, t_stop, nharm)
    if amps[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0])


def tone_amplitude(t, y, f0, t_start, t_stop):
    """Peak amplitude of the f0 component over whole periods in [t_start, t_stop]."""
    return float(harmonic_amplitudes(t, y, f0, t_start, t_stop, 1)[0])


def mean_level(t, y, f0, t_start, t_stop):
    """Mean of y over the whole periods of f0 in [t_start, t_stop] (a tone of f0 averages
    out)."""
    t, y = _uniform(t, y)
    _, yw, _ = _window(t, y, f0, t_start, t_stop)
    return float(yw.mean())


def window_mean(t, y, t_start, t_stop, min_points=10):
    """Mean of y over the samples in [t_start, t_stop] (evenly spaced samples); the window
    must lie inside the waveform and hold at least min_points samples."""
    t, y = _uniform(t, y)
    if not (t[0] - 1e-15 <= t_start < t_stop <= t[-1] + 1e-15):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s outside the waveform")
    sel = (t >= t_start - 1e-15) & (t <= t_stop + 1e-15)
    if np.count_nonzero(sel) < min_points:
        raise MeasureError(f"fewer than {min_points} samples in {t_start:.4g} to {t_stop:.4g} s")
    return float(y[sel].mean())


def recovery_time(t, y, t_from, ref, tol):
    """Time after t_from from which |y - ref| stays within tol to the end of the waveform,
    interpolated linearly at the last crossing of the band's edge; None if y is outside the
    band at the end (not recovered within the waveform)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("a waveform needs matching arrays with rising time")
    if tol <= 0:
        raise MeasureError("the band must be wider than zero")
    sel = t >= t_from
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two samples after t_from")
    ts, dev = t[sel], np.abs(y[sel] - ref)
    out = dev > tol
    if out[-1]:
        return None
    if not np.any(out):
        return 0.0
    i = int(np.nonzero(out)[0][-1])
    frac = (dev[i] - tol) / (dev[i] - dev[i + 1])
    return float(ts[i] + frac * (ts[i + 1] - ts[i]) - t_from)


def first_crossing(t, y, level, t_from, rising):
    """First time after t_from at which y crosses level, rising or falling (linear
    interpolation). Raises if it never does."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 2:
        raise MeasureError("a waveform needs matching arrays")
    for i in range(int(np.searchsorted(t, t_from)), len(t) - 1):
        a, b = y[i] - level, y[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[i] + (t[i + 1] - t[i]) * a / (a - b))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {t_from}")


def middlebrook(tv, ti):
    """Loop gain from a voltage and a current injection at one point (Middlebrook):
    T = (Tv*Ti - 1)/(Tv + Ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / den


def phase_margin(freq, loop):
    """Phase margin in degrees of a negative-feedback loop gain T (T > 0 at low frequency
    means negative feedback): 180 + arg T at the first frequency where |T| falls through 1.
    Returns (pm_deg, f_crossover)."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.shape != loop.shape or len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("a loop sweep needs rising frequencies and matching complex values")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasureError("loop gain is not above 1 at the start of the sweep")
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("loop gain is not positive at the start (not negative feedback)")
    ldb = 20 * np.log10(mag)
    for i in range(len(freq) - 1):
        if ldb[i] > 0 >= ldb[i + 1]:
            frac = ldb[i] / (ldb[i] - ldb[i + 1])
            lf = math.log10(freq[i]) + frac * (math.log10(freq[i + 1]) - math.log10(freq[i]))
            ph = phase[i] + frac * (phase[i + 1] - phase[i])
            return 180.0 + math.degrees(ph), 10 ** lf
    raise MeasureError("loop gain never falls through 1 in the sweep")


def settle_time(t, y, t0, final, tol, hold=0.1):
    """Time after t0 from which |y - final| stays within tol (absolute) to the end.
    Raises if it is not within tol at the end, or if it stays within tol for less than the
    last `hold` share of the span after t0 (a signal still creeping at the end is not
    settled, whatever its last value)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 2:
        raise MeasureError("a waveform needs matching arrays")
    sel = t >= t0
    if not np.any(sel):
        raise MeasureError("t0 lies after the waveform")
    ts, ys = t[sel], y[sel]
    out = np.abs(ys - final) > tol
    if out[-1]:
        raise MeasureError("not settled at the end of the waveform")
    if not np.any(out):
        return 0.0
    last = int(np.nonzero(out)[0][-1])
    settled = float(ts[last + 1] - t0)
    if settled > (1 - hold) * float(ts[-1] - t0):
        raise MeasureError("settles only at the very end of the waveform")
    return settled
