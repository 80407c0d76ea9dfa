import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import figures  # noqa: E402

WAKE_NAMES = ["time", "crossing_s", "vlogic_v", "i(vcore_copy)", "v(done)", "i(vout)", "i(vsupply)"] + [f"v(code{bit})" for bit in range(8)]


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def wake_rows(done_at, settle_start, tau, final=10e-6, code=0b1000_0101, supply=55e-6, end=40e-6, step=10e-9):
    rows = []
    for index in range(int(round(end / step)) + 1):
        t = index * step
        done = 1.8 if t >= done_at else 0.0
        output = 0.0 if t < settle_start else final * (1 - math.exp(-(t - settle_start) / tau))
        bits = [1.8 * ((code >> bit) & 1) for bit in range(8)]
        core = 10e-6 * (1 - math.exp(-max(t - 18e-9, 0) / 2e-6))
        rows.append([t, 18e-9, 1.8, core, done, output, -supply] + bits)
    return rows


def wake(tmp_path, **options):
    return figures.wake_figures(figures.read_waveforms(write(tmp_path / "wake.txt", WAKE_NAMES, wake_rows(**options))))


def test_ready_is_set_by_settling_when_it_ends_last(tmp_path):
    result = wake(tmp_path, done_at=25e-6, settle_start=24e-6, tau=0.5e-6)
    expected = 24e-6 + 0.5e-6 * math.log(50) - 18e-9
    assert result["t_ready_us"] == pytest.approx(expected * 1e6, abs=0.02)
    assert result["t_done_us"] == pytest.approx((25e-6 - 18e-9) * 1e6, abs=0.02)


def test_ready_is_set_by_done_when_it_rises_last(tmp_path):
    result = wake(tmp_path, done_at=27e-6, settle_start=20e-6, tau=0.2e-6)
    assert result["t_ready_us"] == pytest.approx((27e-6 - 18e-9) * 1e6, abs=0.02)


def test_current_supply_and_code(tmp_path):
    result = wake(tmp_path, done_at=25e-6, settle_start=24e-6, tau=0.2e-6, final=9.7e-6, supply=61e-6, code=0b1011_0010)
    assert result["iout_ua"] == pytest.approx(9.7, rel=1e-3)
    assert result["idd_ua"] == pytest.approx(61, rel=1e-3)
    assert result["code"] == 0b1011_0010


@pytest.mark.parametrize("tau", [0.5e-6, 0.2e-6])
def test_early_fraction_half_a_microsecond_after_done(tmp_path, tau):
    # done's step is read halfway between its two samples, 5 ns before done_at
    result = wake(tmp_path, done_at=25e-6, settle_start=25e-6, tau=tau)
    assert result["early_fraction"] == pytest.approx(1 - math.exp(-(0.5e-6 - 5e-9) / tau), abs=1e-3)


def test_core_start_of_a_known_time_constant(tmp_path):
    result = wake(tmp_path, done_at=25e-6, settle_start=24e-6, tau=0.2e-6)
    assert result["core_start_us"] == pytest.approx(2 * math.log(500), abs=0.02)
    assert result["core_ua"] == pytest.approx(10, rel=1e-3)


def test_core_that_never_starts_fails(tmp_path):
    rows = wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6)
    for row in rows:
        row[3] = 0.0
    with pytest.raises(figures.BadWaveform, match="core never came"):
        figures.wake_figures(figures.read_waveforms(write(tmp_path / "wake.txt", WAKE_NAMES, rows)))


def test_core_start_ignores_later_kicks(tmp_path):
    rows = wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6)
    for row in rows:
        if 16.0e-6 < row[0] < 16.05e-6 or 25.2e-6 < row[0] < 25.4e-6:
            row[3] *= 0.99
    result = figures.wake_figures(figures.read_waveforms(write(tmp_path / "wake.txt", WAKE_NAMES, rows)))
    assert result["core_start_us"] == pytest.approx(2 * math.log(500), abs=0.02)


def test_core_start_passes_over_an_overshoot(tmp_path):
    # The core rises slowly enough through its band for samples to land in it (at 8 us), peaks 40% high at
    # 10 us, and settles back into the band at 12 us.
    rows = wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6)
    for row in rows:
        t = row[0] - 18e-9
        row[3] = 0.0 if t < 3e-6 else 2e-6 * (t - 3e-6) / 1e-6 if t < 10e-6 else 14e-6 - 2e-6 * min(t - 10e-6, 2e-6) / 1e-6
    result = figures.wake_figures(figures.read_waveforms(write(tmp_path / "wake.txt", WAKE_NAMES, rows)))
    assert result["core_start_us"] == pytest.approx(12.0, abs=0.02)


def test_done_that_only_falls_is_refused(tmp_path):
    rows = wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6)
    for row in rows:
        row[4] = 1.8 - row[4]
    with pytest.raises(figures.BadWaveform, match="done never rose"):
        figures.wake_figures(figures.read_waveforms(write(tmp_path / "wake.txt", WAKE_NAMES, rows)))


def test_done_too_late_for_a_final_value(tmp_path):
    with pytest.raises(figures.BadWaveform, match="too late"):
        wake(tmp_path, done_at=39e-6, settle_start=24e-6, tau=0.2e-6)


def test_settling_from_above_counts_as_well_as_from_below(tmp_path):
    rows = wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.5e-6)
    for row in rows:
        row[5] = 20e-6 - row[5] if row[0] >= 24e-6 else 20e-6
    result = figures.wake_figures(figures.read_waveforms(write(tmp_path / "wake.txt", WAKE_NAMES, rows)))
    assert result["t_ready_us"] == pytest.approx((24e-6 + 0.5e-6 * math.log(50) - 18e-9) * 1e6, abs=0.02)


def line_rows(currents):
    steps = {"1.8": (0, 32e-6), "1.62": (32e-6, 39e-6), "1.98": (39e-6, 46.01e-6)}
    rows = []
    for index in range(4601):
        t = index * 10e-9
        supply = next(name for name, (start, end) in steps.items() if start <= t < end)
        rows.append([t, 1.8, 1.8 if t > 26e-6 else 0.0, currents[supply]])
    return rows


@pytest.mark.parametrize("low, high, expected", [(9.9e-6, 10.1e-6, 2.0), (10.1e-6, 9.9e-6, -2.0), (10.0e-6, 10.05e-6, 0.5)])
def test_line_change_keeps_its_sign(tmp_path, low, high, expected):
    path = write(tmp_path / "line.txt", ["time", "vlogic_v", "v(done)", "i(vout)"], line_rows({"1.8": 10e-6, "1.62": low, "1.98": high}))
    assert figures.line_figures(figures.read_waveforms(path))["iout_line_pct"] == pytest.approx(expected, abs=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert figures.main(["wake", str(tmp_path / "absent.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    rows = wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6)
    path = write(tmp_path / "wake.txt", WAKE_NAMES, rows)
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    assert figures.main(["wake", str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, capsys):
    rows = [row[:5] for row in wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6)]
    path = write(tmp_path / "wake.txt", WAKE_NAMES[:5], rows)
    assert figures.main(["wake", str(path)]) == 1
    assert "i(vout) is missing" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    path = write(tmp_path / "wake.txt", WAKE_NAMES, wake_rows(done_at=25e-6, settle_start=24e-6, tau=0.2e-6))
    assert figures.main(["wake", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iout_ua"]) == pytest.approx(10, rel=1e-3)


def step_rows(taus, lsb=4.7e-3, end=44e-6):
    """Sense voltage settling exponentially after each code change, one time constant a step."""
    changes, codes = [20e-6, 28e-6, 36e-6], [128, 64, 128, 192]
    rows = []
    for index in range(int(round(end / 10e-9)) + 1):
        t = index * 10e-9
        level = codes[0] * lsb
        for change, code, tau in zip(changes, codes[1:], taus):
            if t >= change:
                previous = level
                level = code * lsb + (previous - code * lsb) * math.exp(-(t - change) / tau)
        rows.append([t, *changes, level])
    return rows


def step(tmp_path, taus):
    path = write(tmp_path / "step.txt", ["time", "step1_s", "step2_s", "step3_s", "v(rsense)"], step_rows(taus))
    return figures.step_figures(figures.read_waveforms(path))


def test_step_residual_of_a_known_time_constant(tmp_path):
    result = step(tmp_path, [0.3e-6, 0.3e-6, 0.3e-6])
    assert result["residual_down_lsb"] == pytest.approx(64 * math.exp(-5), rel=0.02)
    assert result["lsb_mv"] == pytest.approx(4.7, rel=1e-3)


@pytest.mark.parametrize("taus, worst", [([0.4e-6, 0.2e-6, 0.2e-6], "down"), ([0.2e-6, 0.2e-6, 0.4e-6], "top")])
def test_step_takes_the_worst_residual(tmp_path, taus, worst):
    result = step(tmp_path, taus)
    assert result["residual_lsb"] == result[f"residual_{worst}_lsb"]
    assert result["residual_lsb"] == pytest.approx(64 * math.exp(-1.5 / 0.4), rel=0.02)


def test_step_with_a_falling_sense_voltage_fails(tmp_path):
    rows = step_rows([0.2e-6] * 3)
    for row in rows:
        row[-1] = 1.2 - row[-1]
    path = write(tmp_path / "step.txt", ["time", "step1_s", "step2_s", "step3_s", "v(rsense)"], rows)
    with pytest.raises(figures.BadWaveform, match="does not rise"):
        figures.step_figures(figures.read_waveforms(path))


KICK_NAMES = ["time", "v(vdd)", "vd", "pd", "v(clk)", "v(cmp)", "i(vidd)"]


def kick_rows(kicks=None, glitch=None, delay=3e-9, gain=5.0, signs=(1, 1, 1, 1, -1, -1, -1, -1, 1, 1), step=0.5e-9):
    """Latch clock high from k to k + 0.5 us for k = 1 to 10 (no reset after the last decision), an input that
    steps between +2 and -2 mV 0.5 us before a decision, kicks of given size (mV) 5 ns after given decisions,
    and cmp ramping to the decision in 1 ns starting `delay` - 1 ns after each falling edge."""
    kicks, rows = kicks or {}, []
    falls = [k * 1e-6 + 0.5e-6 for k in range(1, 11)]
    for index in range(int(round(12e-6 / step)) + 1):
        t = index * step
        clock = 1.8 if any(k * 1e-6 <= t < k * 1e-6 + 0.5e-6 for k in range(1, 11)) else 0.0
        number = max([n for n, fall in enumerate(falls) if t >= fall - 0.5e-6] or [0])
        target = 2e-3 * signs[number]
        previous = 2e-3 * signs[number - 1] if number else target
        since = t - (falls[number] - 0.5e-6)
        vd = target + (previous - target) * math.exp(-max(since, 0) / 50e-9)
        for decision, size in kicks.items():
            after = t - falls[decision] - 5e-9
            if after >= 0:
                vd += size * 1e-3 * math.exp(-after / 20e-9)
        decided = [n for n, fall in enumerate(falls) if t >= fall + delay - 1e-9]
        if decided:
            n = decided[-1]
            level = 1.8 if signs[n] > 0 else 0.0
            start = 1.8 if n and signs[n - 1] > 0 else 0.0
            share = min(1.0, (t - falls[n] - delay + 1e-9) / 1e-9)
            cmp = start + (level - start) * share
        else:
            cmp = 0.0
        if glitch and glitch[0] <= t < glitch[1]:
            cmp = 1.8 - cmp
        supply = 3e-6 if falls[0] <= t <= falls[-1] else 0.2e-9
        rows.append([t, 1.8, vd, gain * vd, clock, cmp, supply])
    return rows


def kick(tmp_path, **options):
    path = write(tmp_path / "kick.txt", KICK_NAMES, kick_rows(**options))
    return figures.kick_figures(figures.read_waveforms(path))


def test_kick_of_a_known_size(tmp_path):
    result = kick(tmp_path, kicks={2: 0.3})
    assert result["kick_mv"] == pytest.approx(0.3, rel=0.03)
    assert result["hold_errors"] == 0
    assert result["preamp_gain"] == pytest.approx(5.0, rel=0.01)
    assert result["decide_ns"] == pytest.approx(2.9, abs=0.3)
    assert result["idd_on_ua"] == pytest.approx(3.0, rel=0.01)
    assert result["idd_off_na"] == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("kicks", [{2: 0.1, 6: 0.4}, {2: 0.4, 6: 0.1}])
def test_kick_takes_the_largest_in_either_order(tmp_path, kicks):
    assert kick(tmp_path, kicks=kicks)["kick_mv"] == pytest.approx(0.4, rel=0.03)


def test_kick_leaves_out_unsettled_and_unreset_decisions(tmp_path):
    # Decision 4 follows an input step 0.5 us earlier that is still moving, and decision 9 has no reset after it.
    rows = kick_rows(kicks={2: 0.1, 9: 5.0})
    path = write(tmp_path / "kick.txt", KICK_NAMES, rows)
    assert figures.kick_figures(figures.read_waveforms(path))["kick_mv"] == pytest.approx(0.1, rel=0.02)


def test_kick_with_no_steady_decision_fails(tmp_path):
    # An input that drifts by 0.3 mV in the 300 ns before every decision leaves none to judge
    rows = [[t, vdd, vd + 1e-3 * t / 1e-6, *rest] for t, vdd, vd, *rest in kick_rows()]
    path = write(tmp_path / "kick.txt", KICK_NAMES, rows)
    with pytest.raises(figures.BadWaveform, match="no kick was measured"):
        figures.kick_figures(figures.read_waveforms(path))


def test_decision_lost_in_the_reset_phase_counts(tmp_path):
    assert kick(tmp_path, glitch=(3.0e-6, 3.1e-6))["hold_errors"] == 1


def test_slow_decision(tmp_path):
    assert kick(tmp_path, delay=12e-9)["decide_ns"] == pytest.approx(11.9, abs=0.3)


def test_gain_of_another_value(tmp_path):
    assert kick(tmp_path, gain=10.0)["preamp_gain"] == pytest.approx(10.0, rel=0.01)


def test_decisions_of_one_sign_fail(tmp_path):
    with pytest.raises(figures.BadWaveform, match="both signs"):
        kick(tmp_path, signs=(1,) * 10)


def test_missing_latch_clock_fails(tmp_path):
    rows = [row[:4] + row[5:] for row in kick_rows()]
    path = write(tmp_path / "kick.txt", KICK_NAMES[:4] + KICK_NAMES[5:], rows)
    with pytest.raises(figures.BadWaveform, match="v\\(clk\\) is missing"):
        figures.kick_figures(figures.read_waveforms(path))


def fold_file(tmp_path, margins, current=10e-6):
    """Devices with |vds| - |vdsat| of the given margins (V) at the end; pfets carry negative values."""
    names = ["time", "i(vout)", "i(vsupply)"]
    for number, _ in enumerate(margins):
        names += [f"@m.xdut.x{number}.msky130_fd_pr__pfet_01v8_lvt[vds]", f"@m.xdut.x{number}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"]
    rows = []
    for index in range(201):
        t = index * 0.1e-6
        row = [t, current, -31e-6]
        for margin in margins:
            row += [-(0.2 + margin) if t > 15e-6 else -0.05, -0.2]
        rows.append(row)
    return write(tmp_path / "fold.txt", names, rows)


@pytest.mark.parametrize("margins", [[0.30, 0.12, 0.25], [0.25, 0.30, 0.12]])
def test_fold_takes_the_smallest_margin_in_either_order(tmp_path, margins):
    result = figures.fold_figures(figures.read_waveforms(fold_file(tmp_path, margins)))
    assert result["fold_margin_mv"] == pytest.approx(120, abs=0.01)


def test_fold_currents(tmp_path):
    result = figures.fold_figures(figures.read_waveforms(fold_file(tmp_path, [0.2], current=10.1e-6)))
    assert result["iout_ua"] == pytest.approx(10.1, rel=1e-6)
    assert result["idd_ua"] == pytest.approx(31, rel=1e-6)


def test_fold_without_output_current_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no current"):
        figures.fold_figures(figures.read_waveforms(fold_file(tmp_path, [0.2], current=0.0)))


def test_fold_without_vdsat_fails(tmp_path):
    path = fold_file(tmp_path, [0.2, 0.3])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(figures.BadWaveform, match="pairs"):
        figures.fold_figures(figures.read_waveforms(path))


def decision_rows(delays, turn_over=None, step=0.25e-9):
    """Latch clock falling at k + 0.5 us for k = 1 to len(delays), cmp turning over `delays[k]` after each fall
    (in 0.2 ns), except for the decisions listed in turn_over as False, which leave cmp where it was."""
    turn_over = turn_over or [True] * len(delays)
    falls = [k * 1e-6 + 0.5e-6 for k in range(1, len(delays) + 1)]
    rows, level = [], 0.0
    for index in range(int(round((falls[-1] + 0.6e-6) / step)) + 1):
        t = index * step
        clock = 1.8 if any(k * 1e-6 <= t < k * 1e-6 + 0.5e-6 for k in range(1, len(delays) + 1)) else 0.0
        flips = [n for n, fall in enumerate(falls) if turn_over[n] and t >= fall + delays[n]]
        cmp = 1.8 * (len(flips) % 2)
        last = flips[-1] if flips else None
        if last is not None and t < falls[last] + delays[last] + 0.2e-9:
            share = (t - falls[last] - delays[last]) / 0.2e-9
            cmp = (1.8 - cmp) + (cmp - (1.8 - cmp)) * share
        rows.append([t, 1.8, clock, cmp])
    return rows


def decision(tmp_path, delays, **options):
    path = write(tmp_path / "decision.txt", ["time", "v(vdd)", "v(clk)", "v(cmp)"], decision_rows(delays, **options))
    return figures.decision_figures(figures.read_waveforms(path))


@pytest.mark.parametrize("delays", [[5e-9, 3e-9, 40e-9, 6e-9], [5e-9, 40e-9, 6e-9, 3e-9]])
def test_decision_takes_the_slowest_in_either_order(tmp_path, delays):
    result = decision(tmp_path, delays)
    assert result["decide_max_ns"] == pytest.approx(40.1, abs=0.3)
    assert result["decide_min_ns"] == pytest.approx(3.1, abs=0.3)
    assert result["decisions"] == 3


def test_decision_leaves_the_first_untimed(tmp_path):
    result = decision(tmp_path, [90e-9, 4e-9, 4e-9], turn_over=[False, True, True])
    assert result["decide_max_ns"] == pytest.approx(4.1, abs=0.3)


def test_decision_that_does_not_turn_over_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="did not turn over"):
        decision(tmp_path, [4e-9, 4e-9, 4e-9, 4e-9], turn_over=[True, True, False, True])


def test_decision_without_a_clock_fails(tmp_path):
    rows = [[row[0], row[1], 0.0, row[3]] for row in decision_rows([4e-9, 4e-9])]
    path = write(tmp_path / "decision.txt", ["time", "v(vdd)", "v(clk)", "v(cmp)"], rows)
    with pytest.raises(figures.BadWaveform, match="too few"):
        figures.decision_figures(figures.read_waveforms(path))


def steer_file(tmp_path, sense, output, done_at=12e-6, end=24e-6):
    """The copy's current at rsense until done, then at iout after a 0.3 us swap."""
    rows = []
    for index in range(int(round(end / 10e-9)) + 1):
        t = index * 10e-9
        rows.append([t, done_at, sense if t < done_at else 0.0, output if t > done_at + 0.3e-6 else 0.0, -48e-6])
    return write(tmp_path / "steer.txt", ["time", "done_s", "i(vsense)", "i(vout)", "i(vsupply)"], rows)


@pytest.mark.parametrize("sense, output, expected", [(10e-6, 10.01e-6, 0.1), (10.01e-6, 10e-6, -0.0999)])
def test_steer_error_keeps_its_sign(tmp_path, sense, output, expected):
    result = figures.steer_figures(figures.read_waveforms(steer_file(tmp_path, sense, output)))
    assert result["steer_err_pct"] == pytest.approx(expected, abs=1e-3)
    assert result["isense_ua"] == pytest.approx(sense * 1e6, rel=1e-6)


def test_steer_without_a_window_before_done_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no window"):
        figures.steer_figures(figures.read_waveforms(steer_file(tmp_path, 10e-6, 10e-6, done_at=1e-6)))


def test_steer_to_a_dead_output_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no current"):
        figures.steer_figures(figures.read_waveforms(steer_file(tmp_path, 10e-6, 0.0)))


def transfer_file(tmp_path, currents, code64_at=14e-6, code255_at=20e-6, end=26e-6):
    rows = []
    for index in range(int(round(end / 10e-9)) + 1):
        t = index * 10e-9
        code = 128 if t < code64_at else 64 if t < code255_at else 255
        rows.append([t, code64_at, code255_at, currents[code]])
    return write(tmp_path / "transfer.txt", ["time", "code64_s", "code255_s", "i(vsense)"], rows)


def test_transfer_of_a_proportional_trim(tmp_path):
    result = figures.transfer_figures(figures.read_waveforms(transfer_file(tmp_path, {128: 10e-6, 64: 5e-6, 255: 255 / 128 * 10e-6})))
    assert result["linearity_err_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("low, high, worst", [(4.9e-6, 19.92e-6 * 1.01, -2.0), (5.05e-6, 19.92e-6 * 0.97, -3.0)])
def test_transfer_takes_the_larger_error_with_its_sign(tmp_path, low, high, worst):
    currents = {128: 10e-6, 64: low, 255: high}
    result = figures.transfer_figures(figures.read_waveforms(transfer_file(tmp_path, currents)))
    assert result["linearity_err_pct"] == pytest.approx(worst, abs=0.01)


def test_transfer_of_a_power_law(tmp_path):
    # The old mirror: code 64 gave 4.44 uA and code 255 gave 22.25 uA against 10.06 uA at code 128.
    currents = {128: 10.06e-6, 64: 4.44e-6, 255: 22.25e-6}
    result = figures.transfer_figures(figures.read_waveforms(transfer_file(tmp_path, currents)))
    assert result["err_64_pct"] == pytest.approx(100 * (4.44 / 5.03 - 1), abs=0.01)
    assert result["err_255_pct"] == pytest.approx(100 * (22.25 / (10.06 * 255 / 128) - 1), abs=0.01)
    assert result["linearity_err_pct"] == result["err_64_pct"]


def test_transfer_with_its_steps_out_of_order_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no window"):
        figures.transfer_figures(figures.read_waveforms(transfer_file(tmp_path, {128: 1e-5, 64: 5e-6, 255: 2e-5}, code64_at=20e-6, code255_at=14e-6)))


def major_file(tmp_path, below, above, switch_at=14e-6, end=20e-6):
    rows = []
    for index in range(int(round(end / 10e-9)) + 1):
        t = index * 10e-9
        rows.append([t, switch_at, below if t < switch_at else above])
    return write(tmp_path / "major.txt", ["time", "switch_s", "itrim_a"], rows)


def test_major_step_of_one_unit(tmp_path):
    result = figures.major_figures(figures.read_waveforms(major_file(tmp_path, 127 * 20e-9, 128 * 20e-9)))
    assert result["step_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert result["i_127_ua"] == pytest.approx(2.54, abs=1e-6)
    assert result["i_128_ua"] == pytest.approx(2.56, abs=1e-6)


@pytest.mark.parametrize("below, above, step", [(126 * 20e-9, 128 * 20e-9, 2.0), (128.5 * 20e-9, 128 * 20e-9, -0.5)])
def test_major_step_keeps_its_size_and_sign(tmp_path, below, above, step):
    result = figures.major_figures(figures.read_waveforms(major_file(tmp_path, below, above)))
    assert result["step_lsb"] == pytest.approx(step, abs=1e-6)


def test_major_step_without_a_window_after_the_switch_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no window"):
        figures.major_figures(figures.read_waveforms(major_file(tmp_path, 2.54e-6, 2.56e-6, switch_at=19e-6)))


def test_major_step_of_a_dead_array_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no current"):
        figures.major_figures(figures.read_waveforms(major_file(tmp_path, 0.0, 0.0)))


def test_major_step_without_its_current_fails(tmp_path):
    rows = [[index * 10e-9, 14e-6] for index in range(2001)]
    with pytest.raises(figures.BadWaveform, match="itrim_a"):
        figures.major_figures(figures.read_waveforms(write(tmp_path / "major.txt", ["time", "switch_s"], rows)))


def ramp_rows(core, startup):
    return [[index * 2e-6, core if index > 1040 else 0.0, startup if index > 1040 else 1e-6] for index in range(1101)]


def test_ramp_currents(tmp_path):
    path = write(tmp_path / "ramp.txt", ["time", "i(vcore_copy)", "i(vst)"], ramp_rows(10e-6, 48e-9))
    result = figures.ramp_figures(figures.read_waveforms(path))
    assert result["i_core_ua"] == pytest.approx(10.0, rel=1e-6)
    assert result["i_startup_na"] == pytest.approx(48.0, rel=1e-6)


def test_ramp_averages_only_after_the_ramp(tmp_path):
    """The last 100 us only: a current that is 1 uA until 2.08 ms must not pull the figure up."""
    path = write(tmp_path / "ramp.txt", ["time", "i(vcore_copy)", "i(vst)"], ramp_rows(5e-6, 20e-9))
    result = figures.ramp_figures(figures.read_waveforms(path))
    assert result["i_core_ua"] == pytest.approx(5.0, rel=1e-6)
    assert result["i_startup_na"] == pytest.approx(20.0, rel=1e-6)


def test_ramp_without_the_core_copy_fails(tmp_path):
    path = write(tmp_path / "ramp.txt", ["time", "i(vit)", "i(vst)"], ramp_rows(2.5e-6, 48e-9))
    with pytest.raises(figures.BadWaveform, match="vcore_copy"):
        figures.ramp_figures(figures.read_waveforms(path))


def test_block_current_and_supply(tmp_path):
    rows = [[index * 10e-9, 7e-6 + (1e-6 if index < 200 else 0.0), -15.5e-6] for index in range(1001)]
    result = figures.block_figures(figures.read_waveforms(write(tmp_path / "block.txt", ["time", "i(vcore_copy)", "i(vsup)"], rows)))
    assert result["i_core_ua"] == pytest.approx(7.0, rel=1e-6)
    assert result["idd_ua"] == pytest.approx(15.5, rel=1e-6)


def startup_rows(inject, pullup, end=70e-6):
    """The injector pulls `inject` from vbp while the core is dead (before 30 us) and the stack carries `pullup`
    once it is live."""
    rows = []
    for index in range(int(round(end / 0.1e-6)) + 1):
        t = index * 0.1e-6
        live = t > 31e-6
        rows.append([t, pullup if live else 2e-6, 0.0 if live else -inject, 0.002 if live else 1.2])
    return rows


def test_startup_block_reads_both_states(tmp_path):
    path = write(tmp_path / "startup.txt", ["time", "i(vst)", "i(vvbp)", "v(xdut.st)"], startup_rows(90e-6, 75e-9))
    result = figures.startup_figures(figures.read_waveforms(path))
    assert result["inject_ua"] == pytest.approx(90, rel=1e-6)
    assert result["pullup_na"] == pytest.approx(75, rel=1e-6)
    assert result["st_live_mv"] == pytest.approx(2, rel=1e-6)


def test_startup_block_that_ends_too_early_fails(tmp_path):
    path = write(tmp_path / "startup.txt", ["time", "i(vst)", "i(vvbp)", "v(xdut.st)"], startup_rows(90e-6, 75e-9, end=35e-6))
    with pytest.raises(figures.BadWaveform, match="live window"):
        figures.startup_figures(figures.read_waveforms(path))


def test_a_repeated_time_point_keeps_the_later_sample(tmp_path):
    path = write(tmp_path / "ramp.txt", ["time", "i(vcore_copy)", "i(vst)"], [[0, 1, 1], [1e-6, 2, 2], [1e-6, 3, 3], [2e-6, 4, 4]])
    assert figures.read_waveforms(path)["i(vcore_copy)"] == [1, 3, 4]


def test_time_that_runs_backwards_fails(tmp_path):
    path = write(tmp_path / "ramp.txt", ["time", "i(vit)", "i(vst)"], [[0, 1, 1], [2e-6, 2, 2], [1e-6, 3, 3]])
    with pytest.raises(figures.BadWaveform, match="rising time"):
        figures.read_waveforms(path)


SUPPLY_NAMES = ["time", "vlogic_v", "step_up_s", "step_down_s", "v(done)", "i(vout)"]


def supply_rows(taus, done_at=23e-6, kicks=(0.4, -0.3), levels=(10.04e-6, 10.02e-6), end=46e-6, step=10e-9):
    # Each step kicks the output by a fraction of its level, which then decays with its own time constant
    rows = []
    for index in range(int(round(end / step)) + 1):
        t = index * step
        output = 10e-6
        for at, tau, kick, level in zip((30e-6, 38e-6), taus, kicks, levels):
            if t >= at:
                output = level * (1 + kick * math.exp(-(t - at) / tau))
        rows.append([t, 1.62, 30e-6, 38e-6, 1.62 if t >= done_at else 0.0, output])
    return rows


def supply_step(tmp_path, taus, **options):
    path = write(tmp_path / "supply_step.txt", SUPPLY_NAMES, supply_rows(taus, **options))
    return figures.supply_step_figures(figures.read_waveforms(path))


def test_supply_step_recovery_of_a_known_time_constant(tmp_path):
    # A kick of 40% decays into the 2% band after tau ln(20)
    result = supply_step(tmp_path, (0.2e-6, 0.1e-6))
    assert result["recovery_up_us"] == pytest.approx(0.2 * math.log(20), abs=0.011)
    assert result["recovery_down_us"] == pytest.approx(0.1 * math.log(15), abs=0.011)
    assert result["iout_up_ua"] == pytest.approx(10.04, rel=1e-4)
    assert result["iout_down_ua"] == pytest.approx(10.02, rel=1e-4)


@pytest.mark.parametrize("taus, worst", [((0.5e-6, 0.1e-6), 0.5 * math.log(20)), ((0.1e-6, 0.5e-6), 0.5 * math.log(15))])
def test_supply_step_takes_the_slower_step_in_either_order(tmp_path, taus, worst):
    assert supply_step(tmp_path, taus)["recovery_us"] == pytest.approx(worst, abs=0.011)


def test_supply_step_before_the_calibration_ends_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="calibration"):
        supply_step(tmp_path, (0.2e-6, 0.2e-6), done_at=31e-6)


def test_supply_step_to_a_dead_output_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no current"):
        supply_step(tmp_path, (0.2e-6, 0.2e-6), levels=(10e-6, 0.0))


def test_supply_step_without_its_step_times_fails(tmp_path):
    names = [name for name in SUPPLY_NAMES if name != "step_down_s"]
    rows = [row[:3] + row[4:] for row in supply_rows((0.2e-6, 0.2e-6))]
    with pytest.raises(figures.BadWaveform, match="step_down_s"):
        figures.supply_step_figures(figures.read_waveforms(write(tmp_path / "supply_step.txt", names, rows)))


@pytest.mark.parametrize("sense, output, expected", [(10e-6, 100.1e-6, 0.1), (10.01e-6, 100e-6, -0.0999)])
def test_ratio_error_against_ten_copies_keeps_its_sign(tmp_path, sense, output, expected):
    path = steer_file(tmp_path, sense, output)
    result = figures.ratio_figures(figures.read_waveforms(path))
    assert result["ratio_err_pct"] == pytest.approx(expected, abs=1e-3)
    assert result["iout_ua"] == pytest.approx(output * 1e6, rel=1e-6)


def test_ratio_to_a_dead_output_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no current"):
        figures.ratio_figures(figures.read_waveforms(steer_file(tmp_path, 10e-6, 0.0)))


def test_ratio_without_a_window_before_done_fails(tmp_path):
    with pytest.raises(figures.BadWaveform, match="no window"):
        figures.ratio_figures(figures.read_waveforms(steer_file(tmp_path, 10e-6, 100e-6, done_at=1e-6)))
