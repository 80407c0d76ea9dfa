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
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    return int(found[0])


def failures_by_wait(result):
    return {int(wait): int(count) for wait, count in
            re.findall(r"^failures at WAIT_CYCLES (\d+) = (\d+)$", result.stdout, re.MULTILINE)}


def test_rtl_passes_every_check(tmp_path):
    assert failures(run(tmp_path)) == 0


def test_rtl_runs_at_both_waits(tmp_path):
    assert failures_by_wait(run(tmp_path)) == {5: 0, 0: 0}


def test_planted_fault_fails_checks(tmp_path):
    rtl = tmp_path / "rtl" / "mb_sar.sv"
    rtl.parent.mkdir()
    rtl.write_text((ROOT / "rtl" / "mb_sar.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/sar_keeps_trial_bit.patch")],
                   check=True)
    result = run(tmp_path, rtl)
    by_wait = failures_by_wait(result)
    assert by_wait[5] > 0 and by_wait[0] > 0
    assert failures(result) == by_wait[5] + by_wait[0]


def test_a_trial_count_cut_to_zero_fails_at_no_wait(tmp_path):
    # The hold counter sized from WAIT_CYCLES + 2 alone is one bit wide at no wait, which cuts the long trials'
    # count of 2 to 0 and ends the search on edge 11 instead of 17
    text = (ROOT / "rtl" / "mb_sar.sv").read_text()
    text, count = re.subn(r"localparam int unsigned HOLD_WIDTH = .*;", "localparam int unsigned HOLD_WIDTH = "
                          "$clog2(WAIT_CYCLES + 2);", text)
    assert count == 1
    rtl = tmp_path / "mb_sar.sv"
    rtl.write_text(text)
    by_wait = failures_by_wait(run(tmp_path, rtl))
    assert by_wait[5] == 0 and by_wait[0] > 0


def test_a_broken_source_fails_the_run(tmp_path):
    rtl = tmp_path / "mb_sar.sv"
    rtl.write_text("module mb_sar(input logic clk;\n")
    assert run(tmp_path, rtl).returncode != 0
