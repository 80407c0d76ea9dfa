"""The reset test of mb_sar counts unknown outputs: none on the RTL, some where a reset assignment is dropped."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "tb" / "sar_reset.sh"


def unknown_outputs(tmp_path, rtl=None):
    result = subprocess.run(["bash", str(SCRIPT), *([str(rtl)] if rtl else [])], capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    return int(re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE).group(1))


def test_rtl_leaves_no_output_unknown(tmp_path):
    assert unknown_outputs(tmp_path) == 0


def test_a_dropped_reset_is_counted(tmp_path):
    text = (ROOT / "rtl" / "mb_sar.sv").read_text()
    dropped = text.replace("      cmp_en    <= 1'b0;\n      running   <= 1'b0;\n      bit_index <= 3'd7;",
                           "      running   <= 1'b0;\n      bit_index <= 3'd7;", 1)
    assert dropped != text
    rtl = tmp_path / "mb_sar.sv"
    rtl.write_text(dropped)
    assert unknown_outputs(tmp_path, rtl) >= 1


def test_a_broken_source_fails(tmp_path):
    rtl = tmp_path / "mb_sar.sv"
    rtl.write_text("module mb_sar(input logic clk;\n")
    result = subprocess.run(["bash", str(SCRIPT), str(rtl)], capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
