"""The logic bench's run.sh: its figures from known logs, and its failures (missing, garbled, compile, run)."""

import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "logic" / "run.sh"
CASES = ROOT / "tests" / "cases"

FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then echo fake > "$2"; fi
    shift
done
"""

# prints the case log named for the bench, exits with FAKE_VVP_RC
FAKE_VVP = """#!/bin/sh
cat "$FAKE_LOGS/$(basename "$2" .vvp).log"
exit ${FAKE_VVP_RC:-0}
"""


def tool(d, name, text):
    p = d / name
    p.write_text(text)
    p.chmod(p.stat().st_mode | stat.S_IEXEC)


def tree(root, model=True):
    for rel in ["rtl/gain_ctrl.sv", "benches/logic/tb_logic.sv", "benches/logic/tb_reset.sv"]:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text("")
    if model:
        (root / "model").mkdir(exist_ok=True)
        (root / "model" / "zv_vga_model.sv").write_text("")


def run_fake(tmp_path, tb_case, reset_case, vvp_rc=0, model=True):
    root = tmp_path / "root"
    tree(root, model)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool(bin_dir, "iverilog", FAKE_IVERILOG)
    tool(bin_dir, "vvp", FAKE_VVP)
    logs = tmp_path / "logs"
    logs.mkdir()
    shutil.copy(CASES / f"logic_tb_{tb_case}.txt", logs / "tb_logic.log")
    shutil.copy(CASES / f"logic_reset_{reset_case}.txt", logs / "tb_reset.log")
    env = dict(os.environ, ROOT=str(root), SIGNOFF_DIR=str(tmp_path / "out"),
               PATH=f"{bin_dir}:{os.environ['PATH']}", FAKE_LOGS=str(logs),
               FAKE_VVP_RC=str(vvp_rc))
    return subprocess.run(["sh", str(RUN)], capture_output=True, text=True, env=env, timeout=60)


def figures(out):
    return [ln for ln in out.splitlines() if " = " in ln]


def test_counts_failed_checks_and_model_errors(tmp_path):
    r = run_fake(tmp_path, "fail", "x")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == ["failures = 5", "reset_x = 2"]   # 3 checks + 2 $error


def test_clean_logs_give_zero(tmp_path):
    r = run_fake(tmp_path, "ok", "ok")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == ["failures = 0", "reset_x = 0"]


@pytest.mark.parametrize("tb_case, reset_case", [
    ("timeout", "ok"),       # no summary line
    ("nochecks", "ok"),      # nothing checked
    ("twice", "ok"),         # two summaries
    ("ok", "garbled"),       # count not a number
])
def test_missing_or_garbled_summary_fails(tmp_path, tb_case, reset_case):
    r = run_fake(tmp_path, tb_case, reset_case)
    assert r.returncode != 0
    assert figures(r.stdout) == []


def test_vvp_failure_fails(tmp_path):
    r = run_fake(tmp_path, "ok", "ok", vvp_rc=1)
    assert r.returncode != 0
    assert figures(r.stdout) == []


def test_missing_model_fails(tmp_path):
    r = run_fake(tmp_path, "ok", "ok", model=False)
    assert r.returncode != 0
    assert "zv_vga_model.sv" in r.stderr
    assert figures(r.stdout) == []


def test_compile_error_fails(tmp_path):
    root = tmp_path / "root"
    tree(root)
    shutil.copy(ROOT / "benches" / "logic" / "tb_logic.sv", root / "benches" / "logic")
    shutil.copy(ROOT / "benches" / "logic" / "tb_reset.sv", root / "benches" / "logic")
    rtl = (ROOT / "rtl" / "gain_ctrl.sv").read_text()
    (root / "rtl" / "gain_ctrl.sv").write_text(rtl.replace("endmodule", "endmodul", 1))
    out = tmp_path / "out"
    env = dict(os.environ, ROOT=str(root), SIGNOFF_DIR=str(out))
    r = subprocess.run(["sh", str(RUN)], capture_output=True, text=True, env=env, timeout=120)
    assert r.returncode != 0
    assert figures(r.stdout) == []
    assert "compile failed" in r.stderr
    assert "error" in (out / "tb_logic.compile.log").read_text().lower()
