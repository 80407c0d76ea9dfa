import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import records  # noqa: E402


NETLISTS = (["mb_core", "mb_trim"], ["mb_comparator", "sky130_fd_sc_hd__inv_1"])


def sample(out, corner, number, text, bench="wake_fast"):
    run = out / "spec" / bench / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_mismatch_spread_of_known_samples(tmp_path):
    currents, codes = [9.9, 10.1, 10.3], [120, 131, 127]
    for number, (current, code) in enumerate(zip(currents, codes), start=1):
        sample(tmp_path, "tt", number, f"iout_ua = {current}\nt_ready_us = 27\ncode = {code}\n")
    table = records.mismatch_table(tmp_path)
    assert table["tt"]["iout_ua"]["mean"] == pytest.approx(10.1)
    assert table["tt"]["iout_ua"]["sigma"] == pytest.approx(statistics.stdev(currents))
    assert table["tt"]["iout_ua"]["sigma"] == pytest.approx(0.2)
    assert table["tt"]["code"]["least"] == 120 and table["tt"]["code"]["greatest"] == 131
    assert table["tt"]["failed"] == []


@pytest.mark.parametrize("order", [(9.7, 10.2), (10.2, 9.7)])
def test_least_and_greatest_in_either_order(tmp_path, order):
    for number, current in enumerate(order, start=1):
        sample(tmp_path, "ff_hot", number, f"iout_ua = {current}\ncode = 95\n")
    spread = records.mismatch_table(tmp_path)["ff_hot"]["iout_ua"]
    assert (spread["least"], spread["greatest"]) == (9.7, 10.2)


def test_a_run_without_figures_is_a_failure_not_a_zero(tmp_path):
    sample(tmp_path, "ss_cold", 1, "iout_ua = 10.0\ncode = 179\n")
    sample(tmp_path, "ss_cold", 2, "error: done never rose after the crossing\n")
    table = records.mismatch_table(tmp_path)
    assert table["ss_cold"]["failed"] == [2]
    assert table["ss_cold"]["iout_ua"]["n"] == 1
    text = records.write_mismatch(table, "make mismatch", NETLISTS)
    assert "| ss_cold | 1 |" in text and "| 2 |" in text


def test_the_band_is_three_sigma_about_the_mean(tmp_path):
    for number, current in enumerate([9.8, 10.0, 10.2], start=1):
        sample(tmp_path, "tt", number, f"iout_ua = {current}\ncode = 128\n")
    text = records.write_mismatch(records.mismatch_table(tmp_path), "make mismatch", NETLISTS)
    assert "9.400 to 10.600" in text


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(records.BadRecord, match="missing"):
        records.mismatch_table(tmp_path)


def test_the_nominal_run_is_left_out(tmp_path):
    sample(tmp_path, "tt", 1, "iout_ua = 10.0\ncode = 128\n")
    (tmp_path / "spec" / "wake_fast" / "tt").mkdir()
    (tmp_path / "spec" / "wake_fast" / "tt" / "post.log").write_text("iout_ua = 99\ncode = 1\n")
    assert records.mismatch_table(tmp_path)["tt"]["iout_ua"]["greatest"] == 10.0


def test_only_nominal_runs_fail(tmp_path):
    (tmp_path / "spec" / "wake_fast" / "tt").mkdir(parents=True)
    with pytest.raises(records.BadRecord, match="no mismatch samples"):
        records.mismatch_table(tmp_path)


def test_a_garbled_sample_folder_fails(tmp_path):
    (tmp_path / "spec" / "wake_fast" / "tt_sample_x").mkdir(parents=True)
    with pytest.raises(records.BadRecord, match="not a mismatch sample"):
        records.mismatch_table(tmp_path)


def test_garbled_figure_lines_are_not_read(tmp_path):
    sample(tmp_path, "tt", 1, "iout_ua = ten\ncode = 128\n")
    assert records.mismatch_table(tmp_path)["tt"]["failed"] == [1]


def test_crossings_keep_each_run_and_its_failure(tmp_path):
    for corner, text in (("ss_cold_low_rc", "pullup_na = 30.5\n"), ("ff_hot_low_vdd", "ngspice: error\n")):
        run = tmp_path / "spec" / "startup_block" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    table = records.crossings_table(tmp_path, ["startup_block"])
    assert table[("startup_block", "ss_cold_low_rc")] == {"pullup_na": 30.5}
    corners = [{"name": "ss_cold_low_rc", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low"}]
    text = records.write_crossings(table, "make crossings", ["row startup_current, met: 30.5 nA"], corners, NETLISTS)
    assert "no figure: the run failed" in text and "row startup_current" in text
    assert "- ss_cold_low_rc (ss, 1.62 V, -40 C, low resistance and capacitance)" in text


def test_crossing_corners_come_from_the_configuration(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.62\ntemp = 85\nres = "high"\ncap = "high"\n')
    assert records.crossing_corners(path) == [{"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85,
                                                "res": "high", "cap": "high"}]


@pytest.mark.parametrize("text, message", [("", "adds no corner"), ("[[corner]]\nname = 'x'\n", "lacks"),
                                           ("[[corner\n", "not TOML")])
def test_crossing_corners_refuse_a_bad_configuration(tmp_path, text, message):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(records.BadRecord, match=message):
        records.crossing_corners(path)


def test_crossing_corners_of_a_missing_configuration_fail(tmp_path):
    with pytest.raises(records.BadRecord, match="missing"):
        records.crossing_corners(tmp_path / "none.toml")


def test_main_without_the_log_fails(tmp_path, capsys):
    assert records.main(["mismatch", str(tmp_path), str(tmp_path / "none.log"), "--command", "x"]) == 1
    assert "missing" in capsys.readouterr().err


def netlists(out, names):
    folder = out / "netlists"
    folder.mkdir(parents=True)
    (folder / "kit").mkdir()
    for name in names:
        (folder / name).write_text("* netlist\n")


def test_netlists_are_told_apart_by_their_names(tmp_path):
    netlists(tmp_path, ["mb_trim.spice", "mb_comparator.schematic.spice", "mb_core.spice", "sky130_fd_sc_hd__inv_1.schematic.spice"])
    extracted, schematic = records.netlists_of(tmp_path)
    assert extracted == ["mb_core", "mb_trim"]
    assert schematic == ["mb_comparator", "sky130_fd_sc_hd__inv_1"]
    sentence = records.netlist_sentence(extracted, schematic)
    assert sentence == ("`mb_core` and `mb_trim` ran from their extracted layout, `mb_comparator` from its schematic and "
                        "the kit's logic cells (`sky130_fd_sc_hd__inv_1`) from their schematics.")


def test_a_record_names_a_schematic_trim_array(tmp_path):
    netlists(tmp_path, ["mb_trim.schematic.spice", "mb_core.spice"])
    sentence = records.netlist_sentence(*records.netlists_of(tmp_path))
    assert sentence == "`mb_core` ran from its extracted layout and `mb_trim` from its schematic."


def test_a_record_without_its_netlists_fails(tmp_path):
    with pytest.raises(records.BadRecord, match="netlists"):
        records.netlists_of(tmp_path)


def test_an_empty_netlists_folder_fails(tmp_path):
    netlists(tmp_path, [])
    with pytest.raises(records.BadRecord, match="no netlist"):
        records.netlists_of(tmp_path)


def test_high_range_record_reads_its_own_bench_and_limits(tmp_path, capsys):
    sample(tmp_path, "tt", 1, "iout_ua = 10.0\ncode = 128\n")
    for number, current in enumerate([99.0, 101.0], start=1):
        sample(tmp_path, "tt", number, f"iout_ua = {current}\ncode = 128\n", bench="wake_fast_lna")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "mb_mirror.spice").write_text("")
    log = tmp_path / "run.log"
    log.write_text("")
    assert records.main(["mismatch", str(tmp_path), str(log), "--command", "x", "--high-range"]) == 0
    text = capsys.readouterr().out
    assert "96 to 104 uA" in text and "| tt | 2 | 100.0000 |" in text
