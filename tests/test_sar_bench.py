"""The logic bench counts failures: none on the RTL, many on the planted fault, and a crash is never a count."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "sar_bench.sh"
ENV = {"PATH": "/usr/local/bin:/usr/bin:/bin"}


def run(tmp_path, rtl=None):
    return subprocess.run(["bash", str(SCRIPT), *([str(rtl)] if rtl else [])], capture_output=True, text=True,
                          env={**ENV, "SIGNOFF_DIR": str(tmp_path / "run")})


def failures(result):
    assert result.returncode == 0, result.stderr
    return int(re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE).group(1))


def test_rtl_passes_every_check(tmp_path):
    assert failures(run(tmp_path)) == 0


def test_planted_fault_fails_checks(tmp_path):
    rtl = tmp_path / "rtl" / "mb_sar.sv"
    rtl.parent.mkdir()
    rtl.write_text((ROOT / "rtl" / "mb_sar.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/sar_keeps_trial_bit.patch")],
                   check=True)
    assert failures(run(tmp_path, rtl)) > 0


def test_a_broken_source_fails_the_run(tmp_path):
    rtl = tmp_path / "mb_sar.sv"
    rtl.write_text("module mb_sar(input logic clk;\n")
    assert run(tmp_path, rtl).returncode != 0
