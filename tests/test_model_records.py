"""Records of the real-number model: the clock range and the temperature table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_records as records  # noqa: E402
from figures import BadWaveform  # noqa: E402


def wake(code=128, done=27.0):
    return {"code": code, "t_done_us": done}


def test_clock_range_known_answer():
    results = [(0.5, wake(done=54)), (0.9, wake(done=30)), (1.0, wake()), (2.0, wake(done=13.5)),
               (3.0, wake(code=96, done=9))]
    assert records.clock_range(results, 128) == (0.9, 2.0)


def test_clock_range_does_not_depend_on_order():
    results = [(3.0, wake(code=96, done=9)), (1.0, wake()), (0.5, wake(done=54)), (2.0, wake(done=13.5)),
               (0.9, wake(done=30))]
    assert records.clock_range(results, 128) == (0.9, 2.0)


def test_clock_range_stops_at_a_hole():
    results = [(1.0, wake()), (1.5, None), (2.0, wake(done=13.5))]
    assert records.clock_range(results, 128) == (1.0, 1.0)


def test_clock_range_fails_without_a_good_1_mhz_run():
    with pytest.raises(BadWaveform):
        records.clock_range([(1.0, wake(code=127)), (2.0, wake())], 128)


def test_temperature_record_reads_each_run(tmp_path):
    for temp, code in ((85, 107), (-40, 163)):
        run = tmp_path / "spec" / "model_startup" / f"tt_temp_{temp}.0"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"startup_err_pct = -1.5\nmodel_code = {code}\nnoise\n")
    rows = records.temperature_record(tmp_path)
    assert [(temp, figures["model_code"]) for temp, figures in rows] == [(-40, 163), (85, 107)]


def test_temperature_record_fails_on_a_run_without_figures(tmp_path):
    run = tmp_path / "tt_temp_27.0"
    run.mkdir()
    (run / "command.log").write_text("error: ngspice failed\n")
    with pytest.raises(BadWaveform):
        records.temperature_record(tmp_path)


def test_temperature_record_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(BadWaveform):
        records.temperature_record(tmp_path)
