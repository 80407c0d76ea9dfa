"""The datasheet's characteristics table, from run folders with known figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402


def write_run(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_figure_takes_the_last_print_of_its_run(tmp_path):
    write_run(tmp_path / "spec" / "wake_fast" / "tt", "iout_ua = 9.9\nnoise line\niout_ua = 10.03\n")
    assert datasheet_table.figure(tmp_path, "wake_fast", "tt", "iout_ua") == pytest.approx(10.03)


def test_figure_reads_a_post_log(tmp_path):
    write_run(tmp_path / "spec" / "wake_fast" / "ss_cold", "code = 179\n", log="post.log")
    assert datasheet_table.figure(tmp_path, "wake_fast", "ss_cold", "code") == 179


def test_a_missing_figure_or_run_fails(tmp_path):
    write_run(tmp_path / "spec" / "wake_fast" / "tt", "error: no convergence\n")
    with pytest.raises(datasheet_table.BadRun):
        datasheet_table.figure(tmp_path, "wake_fast", "tt", "iout_ua")
    with pytest.raises(datasheet_table.BadRun):
        datasheet_table.figure(tmp_path, "wake_fast", "ff_hot", "iout_ua")


def test_spread_known_answer():
    # mean 10, sample sigma 1 for 9, 10, 11
    assert datasheet_table.spread([11.0, 9.0, 10.0], 2) == "10.00 ± 1.00 (9.00 to 11.00, 3 samples)"


def test_samples_of_one_corner_only(tmp_path):
    for number, value in ((1, 5.0), (2, 7.0)):
        write_run(tmp_path / "spec" / "untrimmed" / f"tt_sample_{number}", f"iout_ua = {value}\n")
    write_run(tmp_path / "spec" / "untrimmed" / "ff_hot_sample_1", "iout_ua = 14.0\n")
    assert sorted(datasheet_table.samples(tmp_path, "untrimmed", "tt", "iout_ua")) == [5.0, 7.0]


def test_samples_fail_without_any(tmp_path):
    with pytest.raises(datasheet_table.BadRun):
        datasheet_table.samples(tmp_path, "untrimmed", "tt", "iout_ua")


def test_replace_between_keeps_the_rest():
    text = f"head\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\ntail\n"
    assert datasheet_table.replace_between(text, "new") == f"head\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet_table.END}\n{datasheet_table.BEGIN}\n"])
def test_replace_between_fails_without_markers_in_order(text):
    with pytest.raises(datasheet_table.BadRun):
        datasheet_table.replace_between(text, "new")
