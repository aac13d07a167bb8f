"""The all-code figures (zvmeas.code_response, across_gain; zvpost.py allcodes) on responses
with known answers: one pole at a known corner, a gain and phase written as ngspice writes them."""

import contextlib
import io
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import zvmeas as m  # noqa: E402
import zvpost as p  # noqa: E402

FREQ = 10 ** np.arange(3, 9.0001, 1 / 40)          # the bench's sweep: 1 kHz to 1 GHz, 40 a decade


def one_pole(fc, gain_db=20.0, freq=FREQ):
    h = 10 ** (gain_db / 20) / (1 + 1j * freq / fc)
    return 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))


def f3(fc, f_ref=1e6):
    return fc * math.sqrt(10 ** 0.3 * (1 + (f_ref / fc) ** 2) - 1)


def droop(fc, f, f_ref=1e6):
    return 10 * math.log10(1 + (f / fc) ** 2) - 10 * math.log10(1 + (f_ref / fc) ** 2)


@pytest.mark.parametrize("fc", [30e6, 60e6])
def test_code_response_one_pole(fc):
    g, ph = one_pole(fc)
    r = m.code_response(FREQ, g, ph, 1e6)
    # 3.0 dB below the 1 MHz gain: 1 + (f/fc)^2 = 10^0.3 (1 + (1 MHz/fc)^2)
    assert r["bw_hz"] == pytest.approx(f3(fc), rel=1e-3)
    assert r["droop_mid_db"] == pytest.approx(droop(fc, 10e6), abs=2e-3)
    assert r["droop_top_db"] == pytest.approx(droop(fc, 20e6), abs=2e-3)
    assert r["droop_top_db"] > r["droop_mid_db"] > 0            # a falling gain droops
    assert r["phase_mid_deg"] == pytest.approx(-math.degrees(math.atan(10e6 / fc)), abs=0.05)
    assert r["gain_ref_db"] == pytest.approx(20 - 10 * math.log10(1 + (1e6 / fc) ** 2), abs=1e-3)
    # flatness to 20 MHz is the droop at the last point of the sweep up to it
    assert droop(fc, 17.8e6) - 2e-3 < r["ripple_db"] <= droop(fc, 20e6) + 2e-3


def test_code_response_peak_is_negative_droop():
    g, ph = one_pole(30e6)
    peak = 2.0 * np.exp(-np.log(FREQ / 15e6) ** 2)              # a 2 dB bump at 15 MHz
    r = m.code_response(FREQ, g + peak, ph, 1e6)
    assert r["droop_mid_db"] < 0 and r["ripple_db"] > 1.0


def test_code_response_garbled_fails():
    g, ph = one_pole(30e6)
    with pytest.raises(m.MeasureError):
        m.code_response(FREQ[::-1], g, ph, 1e6)                 # falling frequencies
    with pytest.raises(m.MeasureError):
        m.code_response(FREQ, g, ph[:-1], 1e6)                  # phase short by a point
    with pytest.raises(m.MeasureError):
        m.code_response(FREQ[FREQ < 15e6], g[FREQ < 15e6], ph[FREQ < 15e6], 1e6)   # no 20 MHz


def rows_with(bw_of):
    """code -> code_response() for one-pole codes, bw_of(code) their corners."""
    out = {}
    for c in range(36):
        g, ph = one_pole(bw_of(c))
        out[c] = m.code_response(FREQ, g, ph, 1e6)
    return out


@pytest.mark.parametrize("slow,fast", [(20, 3), (3, 20)])
def test_across_gain_picks_both_ends_in_either_order(slow, fast):
    def bw(c):
        return {slow: 30e6, fast: 60e6}.get(c, 45e6)
    s = m.across_gain(rows_with(bw), 35)
    ref = rows_with(lambda c: 45e6)[35]["bw_hz"]
    assert s["band_ratio_min_code"] == slow and s["band_ratio_max_code"] == fast
    assert s["band_ratio_min"] == pytest.approx(m.code_response(FREQ, *one_pole(30e6), 1e6)["bw_hz"] / ref)
    assert s["band_ratio_max"] == pytest.approx(m.code_response(FREQ, *one_pole(60e6), 1e6)["bw_hz"] / ref)
    assert s["band_ratio_min"] < 0.75 and s["band_ratio_max"] > 1.25
    # the slow code droops most beyond code 35's, and flatness is worst there
    assert s["droop_dev_code"] == slow and s["droop_dev_db"] > 0
    assert s["droop_dev_max_db"] == pytest.approx(droop(30e6, 20e6) - droop(45e6, 20e6), abs=3e-3)
    assert s["ripple_max_code"] == slow
    assert s["bw_min_code"] == slow


def test_across_gain_droop_deviation_counts_less_droop_too():
    s = m.across_gain(rows_with(lambda c: 80e6 if c == 7 else 30e6), 35)
    assert s["droop_dev_code"] == 7 and s["droop_dev_db"] < 0
    assert s["droop_dev_max_db"] == pytest.approx(-s["droop_dev_db"])


def test_across_gain_missing_code_fails():
    rows = rows_with(lambda c: 45e6)
    del rows[12]
    with pytest.raises(m.MeasureError):
        m.across_gain(rows, 35)


# ---- the bench's figure script on files written as the deck writes them ----

def write_codes(d, bw_of, skip=None, garble=None):
    for c in range(36):
        if c == skip:
            continue
        g, ph = one_pole(bw_of(c), gain_db=6 + c)
        with open(os.path.join(d, f"ac_c{c}"), "w") as fh:
            for f, a, b in zip(FREQ, g, ph):
                fh.write(f" {f:.10e} {a:.10e} {f:.10e} {b:.10e} \n")
            if c == garble:
                fh.write(" 1e9 nan 1e9 0\n")


def figures(d):
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        p.post_allcodes(str(d))
    return {k: float(v) for k, v in (ln.split(" = ") for ln in buf.getvalue().splitlines())}


def test_post_allcodes(tmp_path):
    write_codes(tmp_path, lambda c: 30e6 if c == 18 else 45e6)
    f = figures(tmp_path)
    assert f["band_ratio_min_code"] == 18 and f["band_ratio_min"] < 0.7
    assert f["band_ratio_max"] == pytest.approx(1.0)
    assert f["bw41_mhz"] == pytest.approx(f3(45e6) / 1e6, rel=1e-3)
    assert f["droop20_dev_code"] == 18
    table = np.genfromtxt(tmp_path / "allcodes.csv", delimiter=",", names=True)
    assert len(table) == 36 and list(table["code"]) == list(range(36))
    assert table["gain1m_db"][0] == pytest.approx(6, abs=0.01)          # gains stay with their codes
    assert table["gain1m_db"][35] == pytest.approx(41, abs=0.01)


def test_post_allcodes_missing_code_fails(tmp_path):
    write_codes(tmp_path, lambda c: 45e6, skip=9)
    with pytest.raises(m.MeasureError):
        p.post_allcodes(str(tmp_path))


def test_post_allcodes_garbled_file_fails(tmp_path):
    write_codes(tmp_path, lambda c: 45e6, garble=30)
    with pytest.raises(m.MeasureError):
        p.post_allcodes(str(tmp_path))


# ---- the record (runs/allcodes_record.py) on tables written as the bench writes them ----

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "runs"))
import allcodes_record as rec  # noqa: E402


def write_csv(d, corner, bw_of, drop=None, text=None):
    os.makedirs(os.path.join(d, corner), exist_ok=True)
    with open(os.path.join(d, corner, "allcodes.csv"), "w") as fh:
        fh.write(",".join(rec.COLUMNS) + "\n")
        for c in range(36):
            if c == drop:
                continue
            fh.write(f"{c},{bw_of(c)},0.1,{0.2 + 0.01 * (bw_of(c) < 40)},-40,{6 + c},0.2\n")
        if text:
            fh.write(text)


def test_record_reads_and_judges(tmp_path):
    write_csv(tmp_path, "tt", lambda c: 30.0 if c == 20 else (60.0 if c == 4 else 45.0))
    rows = rec.read_corner(str(tmp_path), "tt")
    s = rec.summary(rows)
    assert (s["lo"], s["hi"]) == (20, 4)
    assert s["ratio"][20] == pytest.approx(30 / 45) and s["ratio"][4] == pytest.approx(60 / 45)
    assert s["dd"] == 20 and s["dev"][20] == pytest.approx(0.01)
    assert rec.verdict(s, rows) == (False, True, True)
    write_csv(tmp_path, "ss_hot", lambda c: 42.0 if c == 3 else 45.0)
    rows = rec.read_corner(str(tmp_path), "ss_hot")
    assert rec.verdict(rec.summary(rows), rows) == (True, True, True)


@pytest.mark.parametrize("kw", [{"drop": 7}, {"text": "36,45,0.1,0.2,-40,42,0.2\n"},
                                {"text": "12,abc,0.1,0.2,-40,18,0.2\n"}])
def test_record_missing_or_garbled_fails(tmp_path, kw):
    write_csv(tmp_path, "tt", lambda c: 45.0, **kw)
    with pytest.raises(rec.RecordError):
        rec.read_corner(str(tmp_path), "tt")


def test_record_missing_corner_fails(tmp_path):
    write_csv(tmp_path, "tt", lambda c: 45.0)
    assert rec.main(["allcodes_record.py", str(tmp_path), "a test"]) == 1
