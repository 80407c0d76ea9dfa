"""Fit of the real-number model and its figures, on waveforms with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
import model_startup  # noqa: E402
from figures import BadWaveform, read_waveforms  # noqa: E402


def grid(end, step):
    return [index * step for index in range(int(round(end / step)) + 1)]


# Start-up run. The slow part ramps to 1.8 V over 1 ms and st lags it by (1 - kick) slope tau; the injector sinks
# 1 uA at 0.6 V and ten times more every 80 mV. The fast part ramps in 20 ns and st takes the kick's share of it.
# The kick copy carries C x 1 V/us from 10 to 11 us.
STARTUP_TIME = sorted({*(index * 5e-9 for index in range(200)), *(index * 50e-9 for index in range(8000)),
                       *(index * 1e-6 for index in range(400, 1001))})


def startup_columns(pullup=50e-9, v_pullup=0.9, c_kick=100e-15, c_start=25e-15, tau=150e-6, low_ratio=None):
    vdd = 1.8
    kick = c_kick / (c_kick + c_start)
    lag = (1 - kick) * vdd / 1e-3 * tau
    low = pullup * ((vdd - 0.2 - v_pullup) / (vdd - v_pullup)) ** 2 if low_ratio is None else pullup * low_ratio
    columns = {name: [] for name in ("v(vdd_slow)", "v(xslow.st)", "i(vvbp_slow)", "v(vdd_fast)", "v(xfast.st)",
                                     "i(vst)", "i(vkick)")}
    for t in STARTUP_TIME:
        slow = vdd * t / 1e-3
        node = max(0.0, slow - lag)
        fast = min(vdd, vdd * t / 20e-9) if t < 200e-6 else vdd - 0.2 * min(1, (t - 200e-6) / 5e-6)
        columns["v(vdd_slow)"].append(slow)
        columns["v(xslow.st)"].append(node)
        columns["i(vvbp_slow)"].append(1e-6 * 10 ** ((node - 0.6) / 0.08))
        columns["v(vdd_fast)"].append(fast)
        columns["v(xfast.st)"].append(kick * fast if t < 20e-6 else 0.0)
        columns["i(vst)"].append(low if t > 205e-6 else pullup)
        columns["i(vkick)"].append(c_kick * 1e6 if 10e-6 < t < 11e-6 else 0.0)
    return {"time": STARTUP_TIME, **columns}


def test_startup_fit_known_answer():
    values = fit.fit_startup(startup_columns(), 1.8)
    assert values["I_PULLUP"] == pytest.approx(50e-9, rel=1e-3)
    assert values["V_PULLUP"] == pytest.approx(0.9, abs=2e-3)
    assert values["V_INJECT"] == pytest.approx(0.6, abs=2e-3)
    assert values["C_KICK"] == pytest.approx(100e-15, rel=0.02)
    assert values["C_START"] == pytest.approx(25e-15, rel=0.02)
    assert values["TAU_STACK"] == pytest.approx(150e-6, rel=0.02)


def test_startup_fit_follows_its_inputs():
    values = fit.fit_startup(startup_columns(pullup=100e-9, c_kick=50e-15, c_start=50e-15, tau=60e-6), 1.8)
    assert values["I_PULLUP"] == pytest.approx(100e-9, rel=1e-3)
    assert values["C_KICK"] == pytest.approx(50e-15, rel=0.02)
    assert values["C_START"] == pytest.approx(50e-15, rel=0.02)
    assert values["TAU_STACK"] == pytest.approx(60e-6, rel=0.03)


def test_startup_fit_rejects_a_pullup_that_rises_with_falling_supply():
    with pytest.raises(BadWaveform):
        fit.fit_startup(startup_columns(low_ratio=1.2), 1.8)


def test_startup_fit_rejects_a_start_node_with_no_kick():
    columns = startup_columns()
    columns["v(xfast.st)"] = [0.0] * len(columns["time"])
    with pytest.raises(BadWaveform):
        fit.fit_startup(columns, 1.8)


def test_startup_fit_rejects_an_injector_that_never_fires():
    columns = startup_columns()
    columns["i(vvbp_slow)"] = [1e-9] * len(columns["time"])
    with pytest.raises(BadWaveform):
        fit.fit_startup(columns, 1.8)


def test_startup_fit_rejects_a_missing_waveform():
    columns = startup_columns()
    del columns["i(vvbp_slow)"]
    with pytest.raises(BadWaveform):
        fit.fit_startup(columns, 1.8)


def core_columns(final=10e-6, delay=1e-6, tau=0.3e-6, fire=3.5e-6):
    time = grid(20e-6, 5e-9)
    start, core = [], []
    for t in time:
        start.append(min(1.5, max(0.0, (t - 3e-6) * 0.6 / (fire - 3e-6))))
        rise = t - fire - delay
        core.append(final * (1 - math.exp(-rise / tau)) if rise > 0 else 0.0)
    return {"time": time, "v(st_copy)": start, "i(vcore_copy)": core}


def test_core_fit_known_answer():
    values = fit.fit_core(core_columns(), 0.6)
    assert values["I_CORE"] == pytest.approx(10e-6, rel=1e-3)
    assert values["TAU_CORE"] == pytest.approx(0.3e-6, rel=0.03)
    assert values["T_CORE_DELAY"] == pytest.approx(1e-6, abs=0.02e-6)


def test_core_fit_tells_delay_from_time_constant():
    values = fit.fit_core(core_columns(delay=0.3e-6, tau=0.6e-6), 0.6)
    assert values["TAU_CORE"] == pytest.approx(0.6e-6, rel=0.03)
    assert values["T_CORE_DELAY"] == pytest.approx(0.3e-6, abs=0.03e-6)


def test_core_fit_rejects_a_dead_core():
    with pytest.raises(BadWaveform):
        fit.fit_core(core_columns(final=0.0), 0.6)


def test_trim_fit_known_answer():
    time = grid(20e-6, 10e-9)
    core = [10e-6] * len(time)
    trim = [2.5e-6 if t < 10e-6 else 2.5e-6 * (1 + 0.5 / 128) for t in time]
    values = fit.fit_trim({"time": time, "i(vcore_copy)": core, "i(vitrim)": trim})
    assert values["TRIM_GAIN"] == pytest.approx(0.25, rel=1e-4)
    assert values["HALF_UNIT"] == pytest.approx(0.5, abs=0.01)


def mirror_columns(gain=4.0, exponent=1.2, tau_mirror=80e-9, c_chip=0.5e-12, i_trim=2.5e-6, output_gain=None,
                   leak=0.0):
    """The mirror run: a 5% step up at 10 us seen on rsense through its RC, done at 20 us, and the step back down at
    30 us seen on iout. leak is the fraction of the copy left on the side that is steered off."""
    time = grid(40e-6, 1e-9)
    output_gain = gain if output_gain is None else output_gain
    low, high = i_trim * gain, i_trim * gain * 1.05 ** exponent
    out_low, out_high = i_trim * output_gain, i_trim * output_gain * 1.05 ** exponent
    tau_sense = 60e3 * (3e-12 + c_chip)
    output, sense = [], []
    for t in time:
        if t <= 10e-6:
            copy = low
        elif t <= 20e-6:
            s = t - 10e-6
            two_pole = 1 - (tau_mirror * math.exp(-s / tau_mirror) - tau_sense * math.exp(-s / tau_sense)) / (tau_mirror - tau_sense)
            copy = low + (high - low) * two_pole
        if t <= 20e-6:
            sense.append(copy * 60e3)
            output.append(leak * copy)
        else:
            s = t - 30e-6
            current = out_high if s <= 0 else out_low + (out_high - out_low) * math.exp(-s / tau_mirror)
            output.append(current)
            sense.append(leak * current * 60e3)
    return {"time": time, "i(vout)": output, "v(rsense)": sense}


def test_mirror_fit_known_answer():
    values = fit.fit_mirror(mirror_columns(), 2.5e-6)
    assert values["COPY_GAIN"] == pytest.approx(4.0, rel=1e-4)
    assert values["MIRROR_EXPONENT"] == pytest.approx(1.2, rel=1e-3)
    assert values["TAU_MIRROR"] == pytest.approx(80e-9, rel=0.02)
    assert values["C_SENSE_CHIP"] == pytest.approx(0.5e-12, abs=0.05e-12)


def test_mirror_fit_finds_a_plain_ratio():
    values = fit.fit_mirror(mirror_columns(gain=2.0, exponent=1.0, tau_mirror=40e-9, c_chip=0.0), 2.5e-6)
    assert values["COPY_GAIN"] == pytest.approx(2.0, rel=1e-4)
    assert values["MIRROR_EXPONENT"] == pytest.approx(1.0, abs=1e-3)
    assert values["TAU_MIRROR"] == pytest.approx(40e-9, rel=0.03)
    assert values["C_SENSE_CHIP"] == pytest.approx(0.0, abs=0.05e-12)


def test_mirror_fit_rejects_a_mirror_that_does_not_follow():
    columns = mirror_columns()
    columns["i(vout)"] = [columns["i(vout)"][-1]] * len(columns["time"])
    with pytest.raises(BadWaveform):
        fit.fit_mirror(columns, 2.5e-6)


@pytest.mark.parametrize("changes", [{"leak": 0.02}, {"output_gain": 4.1}, {"output_gain": -4.0}])
def test_mirror_fit_rejects_a_copy_that_is_not_steered(changes):
    with pytest.raises(BadWaveform):
        fit.fit_mirror(mirror_columns(**changes), 2.5e-6)


def test_mirror_fit_rejects_a_missing_waveform():
    columns = mirror_columns()
    del columns["v(rsense)"]
    with pytest.raises(BadWaveform):
        fit.fit_mirror(columns, 2.5e-6)


def join_columns(tau=0.3e-6, copy=8e-6, parked=10e-6, groups=9):
    """The join run: the copy at parked until the 20% step at 12 us, then at copy; at 20 us the output starts from
    the copy plus the groups at their parked level and settles to (groups + 1) copies with tau."""
    time = grid(30e-6, 5e-9)
    sense = [parked if t < 12e-6 else copy if t < 20e-6 else 0.0 for t in time]
    start, final = copy + groups * parked, (groups + 1) * copy
    output = [0.0 if t < 20e-6 else final + (start - final) * math.exp(-(t - 20e-6) / tau) for t in time]
    return {"time": time, "i(vsense)": sense, "i(vout)": output}


@pytest.mark.parametrize("tau", [0.3e-6, 0.12e-6])
def test_join_fit_known_answer(tau):
    assert fit.fit_join(join_columns(tau=tau))["TAU_JOIN"] == pytest.approx(tau, rel=0.03)


def test_join_fit_reads_the_step_from_either_side():
    assert fit.fit_join(join_columns(copy=12e-6, parked=10e-6))["TAU_JOIN"] == pytest.approx(0.3e-6, rel=0.03)


def test_join_fit_rejects_groups_that_never_reach_iout():
    columns = join_columns()
    columns["i(vout)"] = [value / 10 for value in columns["i(vout)"]]
    with pytest.raises(BadWaveform):
        fit.fit_join(columns)


def test_join_fit_rejects_a_missing_waveform():
    columns = join_columns()
    del columns["i(vsense)"]
    with pytest.raises(BadWaveform):
        fit.fit_join(columns)


@pytest.mark.parametrize("text, volts", [("offset_mv = 1.25\n", 1.25e-3), ("offset_mv = -0.5\n", -0.5e-3)])
def test_offset_read_with_its_sign(tmp_path, text, volts):
    log = tmp_path / "comparator.log"
    log.write_text("Note: a line before\n" + text)
    assert fit.read_offset(log)["OFFSET"] == pytest.approx(volts)


@pytest.mark.parametrize("text", ["", "offset_mv = 1.0\noffset_mv = 2.0\n", "offset_mv = nothing\n",
                                  "offset_out_of_range: the decision did not turn within 64 mV of vref\n"])
def test_offset_rejects_a_bad_log(tmp_path, text):
    log = tmp_path / "comparator.log"
    log.write_text(text)
    with pytest.raises(BadWaveform):
        fit.read_offset(log)


def test_offset_rejects_a_missing_log(tmp_path):
    with pytest.raises(BadWaveform):
        fit.read_offset(tmp_path / "absent.log")


def model_wake(start=6e-6, done=27e-6, end=34e-6, pullup=50e-9):
    time = grid(end, 5e-9)
    crossing = 18e-9
    core = [10e-6 * (1 - math.exp(-(t - start + 6.2146 * 0.3e-6) / 0.3e-6)) if t > start - 6.2146 * 0.3e-6 else 0.0
            for t in time]
    return {"time": time, "crossing_s": [crossing] * len(time), "i_core": core, "i_startup": [pullup] * len(time),
            "done": [1.0 if t >= done else 0.0 for t in time], "iout": [10e-6] * len(time),
            "code": [128.0] * len(time), "rsense": [0.6] * len(time)}


def test_model_wake_figures_known_answer():
    figures = fit.model_wake_figures(model_wake())
    assert figures["core_start_us"] == pytest.approx(6.0 - 0.018, abs=0.02)
    assert figures["i_startup_na"] == pytest.approx(50.0, rel=1e-6)
    assert figures["t_done_us"] == pytest.approx(27.0 - 0.018, abs=0.01)
    assert figures["code"] == 128


def test_model_wake_figures_rejects_a_search_that_never_ends():
    with pytest.raises(BadWaveform):
        fit.model_wake_figures(model_wake(done=40e-6))


@pytest.mark.parametrize("model, transistors, error", [(5.0, 6.25, -20.0), (7.5, 6.25, 20.0), (6.25, 5.0, 25.0)])
def test_startup_error_sign_and_scale(model, transistors, error):
    assert fit.startup_error_pct(model, transistors) == pytest.approx(error)


@pytest.mark.parametrize("transistors", [0.0, -1.0, float("nan")])
def test_startup_error_rejects_a_bad_reference(transistors):
    with pytest.raises(BadWaveform):
        fit.startup_error_pct(5.0, transistors)


def test_defparams_name_every_value():
    text = fit.defparams({"I_CORE": 1e-5, "C_START": 2.5e-14}, "dut")
    assert text == "defparam dut.C_START = 2.500000e-14;\ndefparam dut.I_CORE = 1.000000e-05;\n"


def test_flatten_inlines_relative_includes_and_sets_root(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "inner.spice").write_text("r1 a b 1k\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    (tmp_path / "deck.spice").write_text("* top\n.include parts/inner.spice\n.include /abs/path.spice\n")
    text = model_startup.flatten(tmp_path / "deck.spice")
    assert "r1 a b 1k" in text
    assert f'simulation="{model_startup.ROOT}/x.so"' in text
    assert ".include /abs/path.spice" in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.spice").write_text(".include absent.spice\n")
    with pytest.raises(FileNotFoundError):
        model_startup.flatten(tmp_path / "deck.spice")


def run_model_wake(tmp_path, parameters):
    (tmp_path / "model_params.vh").write_text(fit.defparams(parameters, "dut"))
    compiled = tmp_path / "wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFITTED", f"-I{tmp_path}", f"-I{model_startup.HERE}", "-o", str(compiled),
                    *map(str, model_startup.RTL)], check=True)
    subprocess.run(["vvp", "-n", str(compiled)], check=True, cwd=tmp_path, stdout=subprocess.DEVNULL)
    return fit.model_wake_figures(read_waveforms(tmp_path / "model_wake.txt"))


def test_model_starts_as_its_equations_say(tmp_path):
    # A kick of 0.8 of the 20 ns edge reaches 0.6 V at 8.3 ns, then the core's delay and its rise into the 0.2% band
    parameters = {"I_PULLUP": 40e-9, "V_PULLUP": 0.9, "C_KICK": 80e-15, "C_START": 20e-15, "TAU_STACK": 100e-6,
                  "V_INJECT": 0.6, "T_CORE_DELAY": 1e-6, "TAU_CORE": 0.3e-6}
    expected = 20e-9 * 0.6 / (0.8 * 1.8) + 1e-6 + 0.3e-6 * math.log(1 / 0.002)
    figures = run_model_wake(tmp_path, parameters)
    assert figures["core_start_us"] == pytest.approx(expected * 1e6, abs=0.03)
    assert figures["i_startup_na"] == pytest.approx(40.0, rel=1e-3)


def test_model_stack_starts_the_core_without_a_kick(tmp_path):
    # With a kick of 0.1 of the edge the stack's lag takes st from 0.18 V to 0.6 V: tau ln(1.62 / 1.2)
    parameters = {"C_KICK": 10e-15, "C_START": 90e-15, "TAU_STACK": 2e-6, "V_INJECT": 0.6, "T_CORE_DELAY": 1e-6,
                  "TAU_CORE": 0.3e-6}
    expected = 20e-9 + 2e-6 * math.log(1.62 / 1.2) + 1e-6 + 0.3e-6 * math.log(1 / 0.002)
    figures = run_model_wake(tmp_path, parameters)
    assert figures["core_start_us"] == pytest.approx(expected * 1e6, abs=0.05)


def test_model_pullup_follows_its_square_law(tmp_path):
    # At VDD_FIT the pull-up is I_PULLUP; the wake bench runs at 1.8 V, so a fit at 1.62 V scales it up
    parameters = {"I_PULLUP": 40e-9, "V_PULLUP": 0.9, "VDD_FIT": 1.62}
    figures = run_model_wake(tmp_path, parameters)
    assert figures["i_startup_na"] == pytest.approx(40.0 * ((1.8 - 0.9) / (1.62 - 0.9)) ** 2, rel=1e-3)
