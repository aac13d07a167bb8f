"""Known-answer tests of the CI profile's reader (runs/profile.py) on run folders made here."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "runs"))
import ci_profile as prof  # noqa: E402

T0 = 1_800_000_000.0


def run_folder(path, start, minutes, cmd="run.log.cmd", extra=("run.log", "post.log")):
    os.makedirs(path, exist_ok=True)
    for name, t in [(cmd, start)] + [(e, start + 60 * minutes) for e in extra]:
        p = os.path.join(path, name)
        with open(p, "w") as fh:
            fh.write("x\n")
        os.utime(p, (t, t))


def signoff_folder(tmp_path, runs, faults=None, report=True):
    out = tmp_path / "vga"
    for (bench, run), (start, minutes) in runs.items():
        run_folder(str(out / "spec" / bench / run), start, minutes)
    for (fault, bench, run), (start, minutes) in (faults or {}).items():
        run_folder(str(out / "faults" / fault / "run" / "spec" / bench / run), start, minutes)
    if report:
        (out / "report.json").write_text(json.dumps(
            {"name": "vga", "verdict": "pass",
             "checks": {"lock": {"seconds": 0.2}, "spec": {"seconds": 1500.0}}}))
    return str(out)


def test_run_minutes_known_answer(tmp_path):
    run_folder(str(tmp_path / "r"), T0, 12.5)
    assert prof.run_minutes(str(tmp_path / "r")) == pytest.approx(12.5)


def test_run_minutes_reads_the_newest_file_in_subfolders(tmp_path):
    run_folder(str(tmp_path / "r"), T0, 2.0, cmd="command.log.cmd", extra=("command.log",))
    sub = tmp_path / "r" / "deep"
    sub.mkdir()
    (sub / "late.txt").write_text("x")
    os.utime(sub / "late.txt", (T0 + 600, T0 + 600))
    assert prof.run_minutes(str(tmp_path / "r")) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [(3.0, 27.0), (27.0, 3.0)])
def test_bench_table_longest_and_sum(tmp_path, order):
    d = signoff_folder(tmp_path, {("function", "tt"): (T0, order[0]),
                                  ("function", "ff_hot"): (T0, order[1]),
                                  ("bw", "tt"): (T0, 0.1)})
    data = prof.read_folder(d)
    rows, total = prof.bench_table(data["benches"])
    assert total == pytest.approx(30.1)
    func = [r for r in rows if r.startswith("| function")][0]
    assert func.endswith("| 2 | 30.0 | 27.0 |")
    # corners in the specification's order, whatever the folders' order
    assert rows[0].startswith("| bench | tt | ff_hot |")
    # the longest bench first
    assert rows[2].startswith("| function")


def test_samples_are_summed_under_their_corner(tmp_path):
    d = signoff_folder(tmp_path, {("offset", "tt_sample_1"): (T0, 1.0),
                                  ("offset", "tt_sample_2"): (T0, 2.0)})
    rows, total = prof.bench_table(prof.read_folder(d)["benches"])
    assert "| 3.0 (2 samples) |" in rows[2]
    assert total == pytest.approx(3.0)


def test_faults_are_read(tmp_path):
    d = signoff_folder(tmp_path, {("bw", "tt"): (T0, 0.2)},
                       faults={("sw36_small", "bw", "ss_hot"): (T0, 0.5)})
    data = prof.read_folder(d)
    assert data["faults"]["sw36_small"]["bw"]["ss_hot"] == pytest.approx(0.5)


def test_unfinished_run_fails(tmp_path):
    d = signoff_folder(tmp_path, {("bw", "tt"): (T0, 0.2)}, report=False)
    with pytest.raises(prof.ProfileError):
        prof.read_folder(d)


def test_run_without_command_file_fails(tmp_path):
    d = signoff_folder(tmp_path, {("bw", "tt"): (T0, 0.2)})
    os.remove(os.path.join(d, "spec", "bw", "tt", "run.log.cmd"))
    with pytest.raises(prof.ProfileError):
        prof.read_folder(d)


def test_garbled_report_fails(tmp_path):
    d = signoff_folder(tmp_path, {("bw", "tt"): (T0, 0.2)})
    with open(os.path.join(d, "report.json"), "w") as fh:
        fh.write("{not json")
    assert prof.main(["profile.py", str(tmp_path / "o.md"), "t", f"x={d}"]) == 1
    assert not (tmp_path / "o.md").exists()


def test_main_writes_the_record(tmp_path):
    d = signoff_folder(tmp_path, {("bw", "tt"): (T0, 0.4)})
    assert prof.main(["profile.py", str(tmp_path / "o.md"), "Title", f"before abc1234={d}"]) == 0
    text = (tmp_path / "o.md").read_text()
    assert "### before abc1234: vga, pass" in text
    assert "| bw | 0.4 | 1 | 0.4 | 0.4 |" in text


def test_ci_wall_line_is_read(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("== install\nSIGNOFF PASS vga\n== ci wall time: 1796 s on 8 cores, commit e7b3146\n")
    assert prof.ci_wall(str(log)) == (1796, 8, "e7b3146")


@pytest.mark.parametrize("text", ["== install\n", "== ci wall time: 12 s on 8 cores, commit a\n" * 2,
                                  "== ci wall time: twelve s on 8 cores, commit a\n"])
def test_ci_wall_missing_twice_or_garbled_fails(tmp_path, text):
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(prof.ProfileError):
        prof.ci_wall(str(log))


def test_main_lists_wall_times(tmp_path):
    d = signoff_folder(tmp_path, {("bw", "tt"): (T0, 0.4)})
    log = tmp_path / "ci.log"
    log.write_text("== ci wall time: 600 s on 2 cores, commit abc\n")
    assert prof.main(["p", str(tmp_path / "o.md"), "T", f"log:two cores={log}", f"x={d}"]) == 0
    assert "- two cores: 600 s (10.0 min) on 2 cores, commit abc" in (tmp_path / "o.md").read_text()


def test_sim_folder_without_report_is_read_by_sim(tmp_path):
    d = signoff_folder(tmp_path, {("offset", "ss_cold_sample_1"): (T0, 0.5),
                                  ("offset", "ss_cold_sample_2"): (T0, 1.5),
                                  ("offset", "ff_hot_sample_1"): (T0, 4.0)}, report=False)
    lines = prof.sim_section("offset corners", d)
    text = "\n".join(lines)
    assert "| offset | ss_cold | ff_hot |" not in text
    assert "| bench | ss_cold | ff_hot | runs | core-minutes | longest run |" in text
    assert "| offset | 2.0 (2 samples) | 4.0 | 3 | 6.0 | 4.0 |" in text
    assert "Core-minutes: 6.0." in text
    # without sim: the same folder is no finished signoff run
    with pytest.raises(prof.ProfileError):
        prof.read_folder(d)


def test_sim_folder_without_runs_fails(tmp_path):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(prof.ProfileError):
        prof.sim_section("x", str(tmp_path / "empty"))
