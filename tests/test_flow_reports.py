"""Figures read from the mb_sar flow's reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import reports  # noqa: E402

TWO_VIOLATIONS = """violation type: Short
\tsrcs: net12 net13
\tbbox = ( 10.2, 4.08 ) - ( 10.34, 4.22 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 net9
\tbbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer met2
"""


def test_clean_routing_writes_an_empty_report():
    assert reports.route_violations("") == 0


def test_each_violation_counts_once():
    assert reports.route_violations(TWO_VIOLATIONS) == 2


def test_a_garbled_drc_report_fails():
    with pytest.raises(reports.BadReport):
        reports.route_violations("Segmentation fault\n")


def test_antenna_count_is_the_last_check():
    log = "[INFO ANT-0002] Found 3 net violations.\nrepair\n[INFO ANT-0002] Found 1 net violations.\n"
    assert reports.antenna_violations(log) == 1


def test_a_routing_log_without_antenna_check_fails():
    with pytest.raises(reports.BadReport):
        reports.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("text", ["setup_ns = 19.380\nhold_ns = 0.651\n", "hold_ns = 0.651\nsetup_ns = 19.380\n"])
def test_worst_slack_is_the_smaller_in_either_order(text):
    assert reports.worst_slack(text) == pytest.approx(0.651)


def test_worst_slack_keeps_its_sign():
    assert reports.worst_slack("setup_ns = -0.250\nhold_ns = 0.100\n") == pytest.approx(-0.25)


@pytest.mark.parametrize("text", ["setup_ns = 1.0\n", "setup_ns = 1.0\nhold_ns = INF\n",
                                  "setup_ns = 1.0\nhold_ns = 2.0\nhold_ns = 3.0\n"])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(reports.BadReport):
        reports.worst_slack(text)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert reports.main(["slack", str(tmp_path / "absent.log")]) == 1
    assert reports.main(["violations", str(tmp_path / "absent.rpt")]) == 1


def test_die_area_known_answer():
    text = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 50000 20000 ) ;\n"
    assert reports.die_area_um2(text) == pytest.approx(1000.0)


@pytest.mark.parametrize("text", ["UNITS DISTANCE MICRONS 1000 ;\n", "DIEAREA ( 0 0 ) ( 50000 20000 ) ;\n",
                                  "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 0 20000 ) ;\n"])
def test_a_def_without_a_die_fails(text):
    with pytest.raises(reports.BadReport):
        reports.die_area_um2(text)
