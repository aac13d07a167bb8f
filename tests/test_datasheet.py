"""Tests of the datasheet's table generator on small run folders in tests/cases."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet  # noqa: E402

RUNS = os.path.join(os.path.dirname(__file__), "cases", "datasheet_runs.txt")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The run folders of tests/cases/datasheet_runs.txt, written out under a scratch folder."""
    root = tmp_path_factory.mktemp("runs")
    path = None
    body = {}
    with open(RUNS) as f:
        for line in f:
            if line.startswith("#"):
                continue
            if line.startswith("== "):
                path = line[3:].strip()
                body[path] = []
            elif path is not None:
                body[path].append(line)
    for rel, lines in body.items():
        full = root / rel
        full.parent.mkdir(parents=True, exist_ok=True)
        full.write_text("".join(lines))
    return str(root)


def test_spread_least_and_greatest_in_both_orders(cases):
    data = datasheet.collect(os.path.join(cases, "datasheet_run"))
    corners = data["bw"]["corners"]
    # bw41: least at ss_hot, greatest at ff_cold; ratio the other way round
    lo, typ, hi, n = datasheet.spread(corners, "bw41_mhz")
    assert lo == ("ss_hot", 30.3) and hi == ("ff_cold", 61.5) and typ == 44.3 and n == 3
    lo, typ, hi, n = datasheet.spread(corners, "ratio")
    assert lo == ("ff_cold", 0.83) and hi == ("ss_hot", 0.92) and typ == 0.88


def test_post_log_and_run_log_both_read(cases):
    data = datasheet.collect(os.path.join(cases, "datasheet_run"))
    assert set(data["bw"]["corners"]["tt"]) == {"bw41_mhz", "ratio"}


def test_samples_mean_and_sigma(cases):
    data = datasheet.collect(os.path.join(cases, "datasheet_run"))
    text = datasheet.tables(data, "a test run")
    # 1, 2, 3: mean 2, sample sigma 1
    assert "| vos_mv | 2 | 1 | 1 | 3 |" in text
    assert "| bw41_mhz | 30.3 (ss_hot) | 44.3 | 61.5 (ff_cold) |" in text


def test_garbled_value_fails(cases):
    with pytest.raises(ValueError):
        datasheet.collect(os.path.join(cases, "datasheet_bad"))


def test_run_without_log_fails(cases):
    with pytest.raises(FileNotFoundError):
        datasheet.collect(os.path.join(cases, "datasheet_nolog"))


def test_missing_folder_fails(cases):
    with pytest.raises(FileNotFoundError):
        datasheet.collect(os.path.join(cases, "no_such_run"))


def test_splice_needs_both_markers(cases, tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("head\n" + datasheet.BEGIN + "\nSTALE\n" + datasheet.END + "\ntail\n")
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(datasheet.__file__), "datasheet.py"),
                        os.path.join(cases, "datasheet_run"), "a test run", f"--out={doc}"])
    assert r.returncode == 0
    text = doc.read_text()
    assert text.startswith("head\n") and text.endswith("\ntail\n") and "STALE" not in text
    with pytest.raises(ValueError):
        datasheet.splice("no markers", "t")


def test_command_bench_log_read_and_sign_kept(cases):
    data = datasheet.collect(os.path.join(cases, "datasheet_run"))
    assert data["flow"]["corners"]["tt"] == {"period_ns": 10.0, "setup_slack_ns": -0.25}
    assert "| setup_slack_ns | - | -0.25 | - |" in datasheet.tables(data, "a test run")


def test_also_adds_sample_corners_and_refuses_a_run_in_both(cases):
    data = datasheet.collect(os.path.join(cases, "datasheet_run"))
    tt = {"offset": {"corners": {}, "samples": {"tt": [{"vos_mv": 9.0}]}}}
    with pytest.raises(ValueError):
        datasheet.merge(data, tt, "more")
    hot = {"offset": {"corners": {}, "samples": {"ss_hot": [{"vos_mv": 4.0}, {"vos_mv": 8.0}]}}}
    text = datasheet.tables(datasheet.merge(data, hot, "more"), "a test run")
    # the first folder's tt samples kept, ss_hot's added after them: mean 6, sigma 2.83
    assert "| vos_mv | 2 | 1 | 1 | 3 |" in text
    assert "| vos_mv | 6 | 2.828 | 4 | 8 |" in text
    assert text.index("samples at tt") < text.index("samples at ss_hot")
