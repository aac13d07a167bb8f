"""Figures of Zarvia's benches from the data files their decks write in the run folder.

Usage: python3 benches/post/zvpost.py BENCH   (run by signoff after the deck, in the project
root, with SIGNOFF_DIR set to the run folder; prints 'name = value' lines). A missing or
garbled file, or data that cannot give a figure, ends it with exit status 1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import zvmeas as m  # noqa: E402

F_TONE = 1e6


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        raise m.MeasureError("SIGNOFF_DIR is not set to a folder")
    return d


def out(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def post_gain(d):
    tab = m.read_table(os.path.join(d, "gain_codes.txt"), 3)
    g10 = {int(round(r[0])): r[1] for r in tab}
    g50 = {int(round(r[0])): r[2] for r in tab}
    err, step, worst, worst_step = m.gain_errors(g10)
    err50, step50, _, _ = m.gain_errors(g50)
    w1 = m.read_table(os.path.join(d, "w1_dc.txt"), 2)
    codes = {int(round(c)) for c in w1[:, 0]}
    if not {30, 35} <= codes:
        raise m.MeasureError("w1_dc.txt lacks code 30 or 35")
    out("err_db", err)
    out("step_err_db", step)
    out("worst_code", worst)
    out("worst_step_code", worst_step)
    out("err_vcm50_db", err50)
    out("step_err_vcm50_db", step50)
    out("w1_dc_v", float(np.max(np.abs(w1[:, 1]))))
    # the output's DC, v(vout) - v(vcm) at each code's operating point (vout_dc.txt, all 36)
    vdc = m.dc_by_code(m.read_table(os.path.join(d, "vout_dc.txt"), 2))
    code, worst = m.worst_magnitude(vdc)
    out("vout_dc_max_mv", abs(worst) * 1e3)
    out("vout_dc_worst_mv", worst * 1e3)
    out("vout_dc_code", code)
    out("vout_dc_spread_mv", (max(vdc.values()) - min(vdc.values())) * 1e3)


def _complex(d, name):
    tab = m.read_table(os.path.join(d, name), 4)
    if np.any(tab[:, 0] != tab[:, 2]):
        raise m.MeasureError(f"{name}: real and imaginary parts on different frequencies")
    return tab[:, 0], tab[:, 1] + 1j * tab[:, 3]


LOOP_CODES = {1: (0, 6, 12, 18, 24, 30, 31, 32, 33, 34, 35), 2: (0, 6, 12, 18, 24, 30, 31, 32, 33, 34, 35)}


def post_loop(d):
    for stage, codes in LOOP_CODES.items():
        margins = {}
        for code in codes:
            f, tv = _complex(d, f"loop_s{stage}_tv_c{code}")
            f2, ti = _complex(d, f"loop_s{stage}_ti_c{code}")
            if f.shape != f2.shape or np.any(f != f2):
                raise m.MeasureError(f"stage {stage} code {code}: the two sweeps differ")
            pm, fc = m.phase_margin(f, m.middlebrook(tv, ti))
            margins[code] = (pm, fc)
        worst = min(margins, key=lambda c: margins[c][0])
        out(f"pm{stage}_deg", margins[worst][0])
        out(f"pm{stage}_code", worst)
        out(f"fc{stage}_mhz", margins[worst][1] / 1e6)
        out(f"fc{stage}_max_mhz", max(v[1] for v in margins.values()) / 1e6)


# (stage, code) closed by benches/ofc.sp: each stage on every tap of both ladders, as the loop bench
OFC_NETWORKS = tuple((stage, code) for stage, codes in LOOP_CODES.items() for code in codes)


def post_ofc(d):
    margins = []
    for stage, code in OFC_NETWORKS:
        f, tv = _complex(d, f"loop_s{stage}_tv_c{code}")
        f2, ti = _complex(d, f"loop_s{stage}_ti_c{code}")
        if f.shape != f2.shape or np.any(f != f2):
            raise m.MeasureError(f"stage {stage} code {code}: the two sweeps differ")
        pm, fc = m.phase_margin(f, m.middlebrook(tv, ti))
        out(f"pm{stage}_c{code}_deg", pm)
        out(f"fc{stage}_c{code}_mhz", fc / 1e6)
        margins.append((pm, stage, code))
    pm, stage, code = min(margins)
    out("pm_deg", pm)
    out("pm_stage", stage)
    out("pm_code", code)


def _sweep(d, name):
    tab = m.read_table(os.path.join(d, name), 4)
    return tab[:, 0], tab[:, 1]


def post_bw(d):
    f35, g35 = _sweep(d, "bw_c35.txt")
    f0, g0 = _sweep(d, "bw_c0.txt")
    bw41 = m.bandwidth(f35, g35, F_TONE)
    bw6 = m.bandwidth(f0, g0, F_TONE)
    fhp = max(m.lower_corner(f35, g35, F_TONE), m.lower_corner(f0, g0, F_TONE))
    out("bw41_mhz", bw41 / 1e6)
    out("bw6_mhz", bw6 / 1e6)
    out("ratio", bw41 / bw6)
    out("fhp_khz", fhp / 1e3)
    out("peak41_db", float(np.max(g35) - np.interp(6.0, np.log10(f35), g35)))
    r35 = m.ripple_db(f35, g35, F_TONE, F_TONE, 20e6)
    r0 = m.ripple_db(f0, g0, F_TONE, F_TONE, 20e6)
    out("ripple35_db", r35)
    out("ripple0_db", r0)
    out("ripple_db", max(r35, r0))


ALL_CODES = 36
CODE41 = 35


def post_allcodes(d):
    """Every code's band, droop to 10 and 20 MHz, phase at 10 MHz and gain at 1 MHz
    (allcodes.csv in the run folder, for the record), and the across-gain figures against
    code 35 (printed)."""
    rows = {}
    for c in range(ALL_CODES):
        name = f"ac_c{c}"
        tab = m.read_table(os.path.join(d, name), 4)
        if np.any(tab[:, 0] != tab[:, 2]):
            raise m.MeasureError(f"{name}: gain and phase on different frequencies")
        rows[c] = m.code_response(tab[:, 0], tab[:, 1], tab[:, 3], F_TONE)
    s = m.across_gain(rows, CODE41, ALL_CODES)
    with open(os.path.join(d, "allcodes.csv"), "w") as fh:
        fh.write("code,bw_mhz,droop10_db,droop20_db,phase10_deg,gain1m_db,ripple20_db\n")
        for c in range(ALL_CODES):
            r = rows[c]
            fh.write(f"{c},{r['bw_hz'] / 1e6:.6g},{r['droop_mid_db']:.6g},{r['droop_top_db']:.6g},"
                     f"{r['phase_mid_deg']:.6g},{r['gain_ref_db']:.6g},{r['ripple_db']:.6g}\n")
    out("bw41_mhz", rows[CODE41]["bw_hz"] / 1e6)
    out("droop20_c35_db", rows[CODE41]["droop_top_db"])
    out("band_ratio_min", s["band_ratio_min"])
    out("band_ratio_min_code", s["band_ratio_min_code"])
    out("band_ratio_max", s["band_ratio_max"])
    out("band_ratio_max_code", s["band_ratio_max_code"])
    out("droop20_dev_max_db", s["droop_dev_max_db"])
    out("droop20_dev_db", s["droop_dev_db"])
    out("droop20_dev_code", s["droop_dev_code"])
    out("ripple_max_db", s["ripple_max_db"])
    out("ripple_max_code", s["ripple_max_code"])
    out("bw_min_mhz", s["bw_min_hz"] / 1e6)
    out("bw_min_code", s["bw_min_code"])


def post_thd(d):
    tab = m.read_table(os.path.join(d, "thd_out.txt"), 4)
    t, vo, w1 = tab[:, 0], tab[:, 1], tab[:, 3]
    out("thd_db", m.thd_db(t, vo, F_TONE, 4e-6, 12e-6))
    out("vout_pp_v", 2 * m.tone_amplitude(t, vo, F_TONE, 4e-6, 12e-6))
    out("thd_w1_db", m.thd_db(t, w1, F_TONE, 4e-6, 12e-6))
    worst = None
    for case in THD_VOS_CASES:
        tab = m.read_table(os.path.join(d, f"thd_vos_{case}"), 2)
        thd = m.thd_db(tab[:, 0], tab[:, 1], F_TONE, 4e-6, 12e-6)
        out(f"thd_{case}_db", thd)
        worst = thd if worst is None else max(worst, thd)
    out("thd_vos_db", worst)


def post_thdhf(d):
    """THD and output swing at 5 and 10 MHz, code 35 (benches/thdhf.sp): 20 periods each."""
    for name, f0, t0, t1 in (("5m", 5e6, 2e-6, 6e-6), ("10m", 10e6, 2e-6, 4e-6)):
        tab = m.read_table(os.path.join(d, f"thdhf_{name}"), 2)
        out(f"thd_{name}_db", m.thd_db(tab[:, 0], tab[:, 1], f0, t0, t1))
        out(f"vout_pp_{name}_v", 2 * m.tone_amplitude(tab[:, 0], tab[:, 1], f0, t0, t1))


# codes 30 and 35 with the stage-1 input offset at +3 sigma and -3 sigma (benches/thd.sp)
THD_VOS_CASES = ("c30p", "c30m", "c35p", "c35m")


def post_offset(d):
    tab = m.read_table(os.path.join(d, "offset_w1.txt"), 2)
    if tab.shape[0] != 1 or int(round(tab[0, 0])) != 35:
        raise m.MeasureError("offset_w1.txt must hold one line for code 35")
    w1 = tab[0, 1]
    out("w1_dc_mv", w1 * 1e3)
    out("vos_mv", w1 / 64.0 * 1e3)


POWER_CODES = {0, 7, 14, 21, 28, 35}     # every tap of both ladders


def post_power(d):
    tab = m.read_table(os.path.join(d, "power.txt"), 3)
    codes = {int(round(c)) for c in tab[:, 0]}
    if codes != POWER_CODES or len(tab) != len(POWER_CODES):
        raise m.MeasureError(f"power.txt must hold codes {sorted(POWER_CODES)} once each")
    total = tab[:, 1] + tab[:, 2]
    if np.any(total <= 0):
        raise m.MeasureError("power.txt holds a power that is not positive")
    i = int(np.argmax(total))
    out("p_mw", total[i] * 1e3)
    out("p_code", tab[i, 0])
    out("pddd_uw", float(np.max(tab[:, 2])) * 1e6)


def post_ccii(d):
    tab = m.read_table(os.path.join(d, "ccii_tran.txt"), 2)
    out("thd_db", m.thd_db(tab[:, 0], tab[:, 1], F_TONE, 2e-6, 6e-6))


def post_function(d):
    """func_sched.txt: code, load time, tone on (0/1); func_out.txt, on the print grid: t,
    vin, vout, X1 - vin, X2 - Y2, fs/vddd (each after its own time column); func_exc.txt, on
    the solver's own time points: t, X1 - vin, t, X2 - Y2. Gains come from the loads with
    the tone on; W2's settling after fs from the loads without it; excursions, from the
    solver's points (a spike at a switch edge can be narrower than the print step), from
    every load but the first (the reset state's code)."""
    sched = m.read_table(os.path.join(d, "func_sched.txt"), 3)
    tab = m.read_table(os.path.join(d, "func_out.txt"), 10)
    t, vi, vo, fsn = tab[:, 0], tab[:, 1], tab[:, 3], tab[:, 9]
    exc = m.read_table(os.path.join(d, "func_exc.txt"), 4)
    tx, ex1, ex2 = exc[:, 0], exc[:, 1], exc[:, 3]
    if np.any(np.diff(tx) < 0) or tx[-1] < t[-1] - 1e-9:
        raise m.MeasureError("func_exc.txt: its times must rise and reach the end of the run")
    codes = [int(round(c)) for c in sched[:, 0]]
    loads = list(sched[:, 1])
    tone = [bool(round(x)) for x in sched[:, 2]]
    if len(codes) < 2 or any(b <= a for a, b in zip(loads, loads[1:])):
        raise m.MeasureError("func_sched.txt: load times must rise")
    period = 1.0 / F_TONE
    errs, exc1, exc2, settle = [], [], [], []
    for k, (code, t_load) in enumerate(zip(codes, loads)):
        t_end = (loads[k + 1] if k + 1 < len(loads) else t[-1]) - 0.1e-6
        t_fs = None
        if k > 0:
            sel = (tx >= t_load) & (tx <= t_load + 0.5e-6)
            if not np.any(sel):
                raise m.MeasureError(f"func_exc.txt: no point in the 0.5 us after the load at {t_load:.3g} s")
            exc1.append(float(np.max(np.abs(ex1[sel]))))
            exc2.append(float(np.max(np.abs(ex2[sel]))))
            if code // 6 != codes[k - 1] // 6:        # a change of c1 raises fs
                t_fs = m.first_crossing(t, fsn, 0.5, t_load, rising=False)
        if tone[k]:
            if t_fs is not None and t_fs + 1e-6 > t_end - 2 * period + 1e-12:
                raise m.MeasureError(f"code {code}: fs falls at {t_fs:.3g} s, too late to measure")
            gain = 20 * np.log10(m.tone_amplitude(t, vo, F_TONE, t_end - 2 * period, t_end)
                                 / m.tone_amplitude(t, vi, F_TONE, t_end - 2 * period, t_end))
            errs.append(abs(gain - (6 + code)))
            print(f"code{code:02d}_gain_db = {gain:.6g}")
        elif t_fs is not None:
            if t_fs + 1e-6 + period > t_end - period + 1e-12:
                raise m.MeasureError(f"code {code}: fs falls at {t_fs:.3g} s, too late to judge")
            dc1 = m.mean_level(t, vo, F_TONE, t_fs + 1e-6, t_fs + 1e-6 + period)
            dcf = m.mean_level(t, vo, F_TONE, t_end - period, t_end)
            settle.append(abs(dc1 - dcf))
    if not errs:
        raise m.MeasureError("no load with the tone on")
    if not settle:
        raise m.MeasureError("no change of the stage-1 code without the tone")
    out("gain_err_db", max(errs))
    out("x1_exc_mv", max(exc1) * 1e3)
    out("x2_exc_mv", max(exc2) * 1e3)
    out("w2_settle_mv", max(settle) * 1e3)


STARTUP_RUNS = 4


def post_startup(d):
    worst_t = 0.0
    w_end = []
    for run in range(1, STARTUP_RUNS + 1):
        tab = m.read_table(os.path.join(d, f"startup_r{run}"), 12)
        t, vdd, ib1, ib2, idd, w1, w2 = (tab[:, 0], tab[:, 1], tab[:, 3], tab[:, 5], tab[:, 7],
                                         tab[:, 9], tab[:, 11])
        t90 = m.first_crossing(t, vdd, 0.9 * vdd[-1], 0.0, rising=True)
        ts = [m.settle_time(t, ib1, t90, ib1[-1], 2e-3),
              m.settle_time(t, ib2, t90, ib2[-1], 2e-3),
              m.settle_time(t, idd, t90, idd[-1], 0.05 * abs(idd[-1]))]
        worst_t = max(worst_t, max(ts))
        w_end.append((abs(w1[-1]), abs(w2[-1])))
    taps = m.read_table(os.path.join(d, "startup_taps.txt"), 5)
    counts = {}
    for run, lad, _tap, gn, gp in taps:
        if not (-0.5 < gn < 3.5 and -0.5 < gp < 3.5):
            raise m.MeasureError(f"run {run:.0f} ladder {lad:.0f}: gate levels {gn}, {gp} not read at vdd = 3 V")
        key = (int(run), int(lad))
        counts[key] = counts.get(key, 0) + int(gn > 1.5 and gp < 1.5)
    expected = {(r, lad) for r in range(1, STARTUP_RUNS + 1) for lad in (1, 2)}
    if set(counts) != expected or len(taps) != 12 * STARTUP_RUNS:
        raise m.MeasureError("startup_taps.txt does not hold six taps of both ladders for every run")
    vcm = m.read_table(os.path.join(d, "startup_vcm.txt"), 2)
    if len(vcm) != 1 or not np.all(np.isfinite(vcm)):
        raise m.MeasureError("startup_vcm.txt does not hold one line of the pin's current and voltage")
    out("t_us", worst_t * 1e6)
    out("tap_err", max(abs(c - 1) for c in counts.values()))
    # vcm first, vdd and vddd at 0: the current that vcm's pin sources into the IP, and its level
    out("icm_off_ma", vcm[0, 0] * 1e3)
    out("vcm_off_v", vcm[0, 1])
    out("taps1_on_max", max(c for (r, lad), c in counts.items() if lad == 1))
    out("taps2_on_max", max(c for (r, lad), c in counts.items() if lad == 2))
    out("w1_end_v", max(w[0] for w in w_end))
    out("w2_end_v", max(w[1] for w in w_end))


# the overload bench (benches/overload.sp): its cases (code, sign of the burst's first half
# cycle), each code's burst in multiples of full scale (0.4 V peak at the output over the
# code's nominal gain), the band of recovery (1% of full scale), the baseline's windows (s)
OVERLOAD_CASES = {"c0p": (0, 1), "c0m": (0, -1), "c35p": (35, 1), "c35m": (35, -1)}
OVERLOAD_FS = {0: 5.0, 35: 28.0}
OVERLOAD_TOL = 4e-3
OVERLOAD_AFTER = (1e-6, 5e-6)
OVERLOAD_HALF = 0.1e-6


def post_overload(d):
    """ovl_sched.txt: code, sign, burst start, burst end, source peak (V), a line a case;
    ovl_CASE (c0p, c0m, c35p, c35m): t, vin, t, vout, t, W1, each less vcm, on an even grid.
    For each case: W1's highest and lowest level over the burst and its mean; the output's
    baseline, vout - vcm averaged over the 0.2 us centred 1 us and 5 us after the burst, less
    its average over the quiet time before the burst (0.1 us to 20 ns before it); the time
    after the burst from which vout stays within 4 mV of that level, if it does before the
    run ends. Then the largest |baseline shift| over the cases, with its code and sign."""
    sched = m.read_table(os.path.join(d, "ovl_sched.txt"), 5)
    keys = [(int(round(r[0])), int(round(r[1]))) for r in sched]
    if sorted(keys) != sorted(OVERLOAD_CASES.values()):
        raise m.MeasureError("ovl_sched.txt must hold codes 0 and 35 with signs +1 and -1, once each")
    shifts = {after: {} for after in OVERLOAD_AFTER}
    for (code, sign), (_, _, t0, t1, peak) in zip(keys, sched):
        case = next(k for k, v in OVERLOAD_CASES.items() if v == (code, sign))
        want = OVERLOAD_FS[code] * 0.4 / 10 ** ((6 + code) / 20)
        if not (0 < t0 < t1) or abs(peak - want) > 1e-3 * want:
            raise m.MeasureError(f"{case}: burst {t0:.3g} to {t1:.3g} s of {peak:.4g} V "
                                 f"peak, expected {want:.4g} V")
        tab = m.read_table(os.path.join(d, f"ovl_{case}"), 6)
        t, vi, vo, w1 = tab[:, 0], tab[:, 1], tab[:, 3], tab[:, 5]
        if t[-1] < t1 + OVERLOAD_AFTER[-1] + OVERLOAD_HALF:
            raise m.MeasureError(f"ovl_{case} ends at {t[-1]:.3g} s, before its last window")
        burst = (t >= t0) & (t <= t1)
        quiet = t > t1 + 50e-9
        # the burst reached the pin with its sign: its peak within 5% of the source's (the IP's
        # input is a gate), the first quarter cycle's end at sign * peak, nothing after it
        quarter = float(np.interp(t0 + 0.25 / F_TONE, t, vi))
        if (abs(np.max(np.abs(vi[burst])) - peak) > 0.05 * peak or abs(quarter - sign * peak) > 0.05 * peak
                or np.max(np.abs(vi[quiet])) > 1e-3):
            raise m.MeasureError(f"{case}: vin does not carry the burst alone, with its sign")
        out(f"{case}_w1_max_v", float(np.max(w1[burst])))
        out(f"{case}_w1_min_v", float(np.min(w1[burst])))
        out(f"{case}_w1_mean_mv", m.window_mean(t, w1, t0, t1) * 1e3)
        pre = m.window_mean(t, vo, 0.1e-6, t0 - 20e-9)
        out(f"{case}_pre_mv", pre * 1e3)
        for after in OVERLOAD_AFTER:
            tc = t1 + after
            base = m.window_mean(t, vo, tc - OVERLOAD_HALF, tc + OVERLOAD_HALF) - pre
            shifts[after][(code, sign)] = base
            out(f"{case}_base{after * 1e6:.0f}us_mv", base * 1e3)
        rec = m.recovery_time(t, vo, t1, pre, OVERLOAD_TOL)
        out(f"{case}_recovered", 0 if rec is None else 1)
        if rec is None:
            out(f"{case}_recover_gt_us", (t[-1] - t1) * 1e6)
        else:
            out(f"{case}_recover_us", rec * 1e6)
    for after in OVERLOAD_AFTER:
        (code, sign), worst = m.worst_magnitude(shifts[after])
        tag = f"base{after * 1e6:.0f}us"
        out(f"{tag}_max_mv", abs(worst) * 1e3)
        out(f"{tag}_code", code)
        out(f"{tag}_sign", sign)


PSRR_CODES = (35, 0)
PSRR_SPOTS = ((100e3, "100k"), (1e6, "1m"), (10e6, "10m"))
PSRR_BAND = (10e3, 10e6)


def post_psrr(d):
    """psrr_vdd_cCODE, psrr_sig_cCODE (benches/psrr.sp): v(vout) - v(vcm) for 1 V AC on vdd
    and for 1 V AC at the source, on one operating point. Prints vdd to vout (dB) and the
    input-referred rejection (signal gain over vdd to vout, dB) at the spot frequencies, the
    least rejection in the band on each code and over both codes."""
    least = []
    for code in PSRR_CODES:
        f, hv = _complex(d, f"psrr_vdd_c{code}")
        f2, hs = _complex(d, f"psrr_sig_c{code}")
        if f.shape != f2.shape or np.any(f != f2):
            raise m.MeasureError(f"code {code}: the supply and signal sweeps differ")
        rej = m.rejection_db(hs, hv)
        vdb = 20 * np.log10(np.abs(hv))
        gdb = 20 * np.log10(np.abs(hs))
        g1m = m.value_at_db(f, gdb, 1e6)
        if abs(g1m - (6 + code)) > 3:
            raise m.MeasureError(f"code {code}: signal gain {g1m:.2f} dB at 1 MHz, not the "
                                 f"code's {6 + code} dB: the signal sweep is not that code's")
        for f0, tag in PSRR_SPOTS:
            out(f"vdd_vout_c{code}_{tag}_db", m.value_at_db(f, vdb, f0))
            out(f"psrr_c{code}_{tag}_db", m.value_at_db(f, rej, f0))
        out(f"gain_c{code}_10m_db", m.value_at_db(f, gdb, 10e6))
        low, f_low = m.least_in_band(f, rej, *PSRR_BAND)
        out(f"psrr_c{code}_min_db", low)
        out(f"psrr_c{code}_min_mhz", f_low / 1e6)
        least.append(low)
    out("psrr_min_db", min(least))


POSTS = {"psrr": post_psrr, "ofc": post_ofc, "startup": post_startup, "function": post_function, "ccii": post_ccii, "gain": post_gain, "loop": post_loop, "bw": post_bw, "thd": post_thd,
         "offset": post_offset, "power": post_power}
POSTS["overload"] = post_overload
POSTS["allcodes"] = post_allcodes
POSTS["thdhf"] = post_thdhf


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: zvpost.py {{{'|'.join(sorted(POSTS))}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](run_dir())
    except m.MeasureError as exc:
        print(f"zvpost {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
