"""Gain select logic: the self-checking Icarus bench, and a synthesis check.

The bench (tests/rtl/gain_ctrl_tb.sv) prints 'N passed, M failed' as its last
line; a compile error, a missing summary, a failure or an empty run fails here.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gain_ctrl.sv"
TB = ROOT / "tests" / "rtl" / "gain_ctrl_tb.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def test_gain_ctrl_bench(tmp_path):
    vvp_file = tmp_path / "gain_ctrl_tb.vvp"
    comp = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(vvp_file), str(RTL), str(TB)],
        capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, "compile failed:\n" + comp.stdout + comp.stderr
    assert vvp_file.exists(), "compile wrote no .vvp"

    run = subprocess.run(["vvp", "-n", str(vvp_file)], capture_output=True,
                         text=True, timeout=300, cwd=tmp_path)
    # vvp adds its own "$finish called at ..." line after the bench's
    lines = [ln.strip() for ln in run.stdout.splitlines()
             if ln.strip() and "$finish called" not in ln]
    summary = [ln for ln in lines if SUMMARY.match(ln)]
    assert summary, "no summary line; output ends:\n" + "\n".join(lines[-20:]) + run.stderr
    assert SUMMARY.match(lines[-1]), "summary is not the last line:\n" + "\n".join(lines[-5:])
    passed, failed = map(int, SUMMARY.match(summary[-1]).groups())
    fails = "\n".join(ln for ln in lines if ln.startswith("FAIL"))
    assert failed == 0, f"{failed} checks failed:\n{fails}"
    assert passed > 1000, f"only {passed} checks ran"
    assert run.returncode == 0, "vvp exit code %d" % run.returncode


def test_gain_ctrl_synthesises(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH: the synthesis check cannot run"
    env = dict(os.environ, TMPDIR="/tmp")  # abc hangs with a long TMPDIR
    script = (f"read_slang {RTL}; synth -top gain_ctrl; check -assert; "
              "select -assert-none t:$_DLATCH* t:$_SR_* t:$dlatch* t:$adlatch t:$sr; stat")
    syn = subprocess.run(["yosys", "-q", "-p", script], capture_output=True,
                         text=True, timeout=300, cwd=tmp_path, env=env)
    assert syn.returncode == 0, "synthesis failed:\n" + syn.stdout[-3000:] + syn.stderr[-3000:]
