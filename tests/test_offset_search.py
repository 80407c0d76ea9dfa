import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "offset_known_comparator.spice"


def search(tmp_path, offset):
    deck = tmp_path / "offset.sp"
    deck.write_text(f"known comparator\n.param offset={offset}\n.include {CASE}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def offset_mv(stdout):
    found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", stdout)
    assert len(found) == 1, stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("offset", [3.3e-3, -2.1e-3, 0.0, 47e-3])
def test_search_finds_a_known_offset_of_either_sign(tmp_path, offset):
    assert offset_mv(search(tmp_path, offset)) == pytest.approx(offset * 1e3, abs=0.07)


def test_an_offset_outside_the_range_prints_no_figure(tmp_path):
    stdout = search(tmp_path, 0.2)
    assert "offset_mv" not in stdout.replace("offset_out_of_range", "")
    assert "offset_out_of_range" in stdout
