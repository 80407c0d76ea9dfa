"""Fit of the Maiden-bias real-number model from runs of its blocks, and the model's own wake figures."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from figures import (BadWaveform, CORE_BAND, FINAL_WINDOW, average, column, core_start,  # noqa: E402
                     first_rise, first_within, interpolate)

# Start-up run. The slow part's supply ramps over SLOW_RAMP with the core dead, and the injector fires it once it
# sinks INJECT_CURRENT. The fast part's supply ramps in FAST_RAMP, and st is read KICK_AFTER later; its core is
# live from 20 us, and the pull-up is read at the corner supply over PULLUP_HIGH and 0.2 V below it over
# PULLUP_LOW. The kick capacitor's copy sees 1 V/us over KICK_WINDOW.
INJECT_CURRENT = 1e-6
SLOW_RAMP = 1e-3
FAST_RAMP = 20e-9
KICK_AFTER = 50e-9
PULLUP_HIGH = (150e-6, 200e-6)
PULLUP_LOW = (300e-6, 350e-6)
PULLUP_STEP = 0.2
KICK_WINDOW = (10.2e-6, 10.8e-6)
KICK_SLOPE = 1e6
# Core run: the final current over the last 5 us
CORE_WINDOW = 5e-6
# Trim run: code 128 over 5 to 10 us, done high over 15 to 20 us
TRIM_CODE = (5e-6, 10e-6)
TRIM_DONE = (15e-6, 20e-6)
# Mirror run: the input sits at MIRROR_CURRENT, where a calibrated output of 10 uA puts it, steps up by 5% at
# 10 us and back at 30 us, and done rises at 20 us. The sense side is read over 5 to 10 us and 15 to 20 us, the
# output side over 25 to 30 us and 35 to 40 us.
MIRROR_CURRENT = 2.5e-6
MIRROR_STEP = 0.05
MIRROR_STEP_UP_AT = 10e-6
MIRROR_STEP_DOWN_AT = 30e-6
SENSE_LOW = (5e-6, 10e-6)
SENSE_HIGH = (15e-6, 20e-6)
OUTPUT_HIGH = (25e-6, 30e-6)
OUTPUT_LOW = (35e-6, 40e-6)
# The side that is steered off must carry less than this fraction of the copy, and the two sides' gains must
# agree within it, for one gain to stand for both
STEER_TOLERANCE = 0.005
# Join run: the copy's current with the groups joined (parked) and after the input's 20% step down, both with
# done low, and the output once the groups have joined again at JOIN_AT
JOIN_PARKED = (6e-6, 10e-6)
JOIN_COPY = (16e-6, 20e-6)
JOIN_AT = 20e-6
JOIN_FINAL = (27e-6, 30e-6)
# The input step must show on the copy, and the nine groups must reach iout
JOIN_STEP_LEAST = 0.05
JOIN_GAIN_LEAST = 5
SENSE_RESISTOR = 60e3
SENSE_CAPACITOR = 3e-12


def fit_startup(columns, vdd):
    """Pull-up current and its supply law, the kick capacitor and the start node's own capacitance, the stack's
    time constant and the injector threshold."""
    time = column(columns, "time")

    # Live pull-up and its square law
    pullup = column(columns, "i(vst)")
    high = average(time, pullup, *PULLUP_HIGH)
    low = average(time, pullup, *PULLUP_LOW)
    if not 0 < low < high:
        raise BadWaveform(f"the pull-up current does not fall with the supply ({high:.4g} A, then {low:.4g} A)")
    ratio = math.sqrt(high / low)
    v_pullup = (ratio * (vdd - PULLUP_STEP) - vdd) / (ratio - 1)

    # Kick: the copy's capacitance, and st's share of the fast supply edge
    c_kick = average(time, column(columns, "i(vkick)"), *KICK_WINDOW) / KICK_SLOPE
    kick = interpolate(time, column(columns, "v(xfast.st)"), FAST_RAMP + KICK_AFTER) / vdd
    if c_kick <= 0 or not 0 < kick < 1:
        raise BadWaveform(f"no kick on the start node (capacitor {c_kick:.4g} F, share {kick:.4g} of the edge)")

    # Injector threshold, and the stack's lag behind the slow ramp where it fires
    supply = column(columns, "v(vdd_slow)")
    start = column(columns, "v(xslow.st)")
    fired = first_rise(time, column(columns, "i(vvbp_slow)"), INJECT_CURRENT, 0.0)
    if fired is None or fired >= SLOW_RAMP:
        raise BadWaveform("the injector never sank its firing current on the slow ramp")
    v_inject = interpolate(time, start, fired)
    lag = interpolate(time, supply, fired) - v_inject
    if lag <= 0:
        raise BadWaveform(f"the start node led the supply by {-lag:.4g} V when the injector fired")
    tau_stack = lag / ((1 - kick) * vdd / SLOW_RAMP)
    return {"I_PULLUP": high, "VDD_FIT": vdd, "V_PULLUP": v_pullup, "C_KICK": c_kick,
            "C_START": c_kick * (1 - kick) / kick, "TAU_STACK": tau_stack, "V_INJECT": v_inject}


def fit_core(columns, v_inject):
    """Core current, and the delay and time constant of its rise after the injector fires."""
    time = column(columns, "time")
    core = column(columns, "i(vcore_copy)")
    start = column(columns, "v(st_copy)")
    final = average(time, core, time[-1] - CORE_WINDOW, time[-1])
    if final <= 0:
        raise BadWaveform(f"the core carries no current ({final:.4g} A)")
    fired = first_rise(time, start, v_inject, 0.0)
    if fired is None:
        raise BadWaveform("the start node copy never reached the injector threshold")
    half = first_rise(time, core, final / 2, fired)
    settled = first_within(time, core, final, CORE_BAND, half if half is not None else fired)
    if half is None or settled is None:
        raise BadWaveform("the core never rose to its final current after the injector fired")
    tau = (settled - half) / math.log(0.5 / CORE_BAND)
    return {"I_CORE": final, "T_CORE_DELAY": half - fired - tau * math.log(2), "TAU_CORE": tau}


def fit_trim(columns):
    """Trim current at code 128 over the core current, and the half-unit cell in LSBs."""
    time = column(columns, "time")
    core = average(time, column(columns, "i(vcore_copy)"), *TRIM_CODE)
    trim = column(columns, "i(vitrim)")
    at_code = average(time, trim, *TRIM_CODE)
    with_done = average(time, trim, *TRIM_DONE)
    if core <= 0 or at_code <= 0:
        raise BadWaveform(f"the trim run carries no current (core {core:.4g} A, trim {at_code:.4g} A)")
    return {"TRIM_GAIN": at_code / core, "HALF_UNIT": (with_done - at_code) / (at_code / 128)}


def step_time(time, values, before, after, fraction, at):
    """Time after a step at `at` at which values pass the given fraction of their step."""
    level = before + fraction * (after - before)
    if after > before:
        return first_rise(time, values, level, at)
    return first_rise(time, [-v for v in values], -level, at)


def two_pole_time(tau_1, tau_2, fraction):
    """Time at which the step response of two real poles reaches fraction, by bisection."""
    def response(t):
        if abs(tau_1 - tau_2) < 1e-3 * max(tau_1, tau_2):
            tau = (tau_1 + tau_2) / 2
            return 1 - (1 + t / tau) * math.exp(-t / tau)
        return 1 - (tau_1 * math.exp(-t / tau_1) - tau_2 * math.exp(-t / tau_2)) / (tau_1 - tau_2)
    low, high = 0.0, 50 * (tau_1 + tau_2)
    for _ in range(100):
        middle = (low + high) / 2
        if response(middle) < fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_mirror(columns, i_trim):
    """Gain of the one copy at i_trim, the power law of its current about it, its time constant and the mirror's
    own capacitance on rsense. The copy feeds rsense while done is low and iout once done is high."""
    time = column(columns, "time")
    output = column(columns, "i(vout)")
    sense = [value / SENSE_RESISTOR for value in column(columns, "v(rsense)")]
    sense_low, sense_high = average(time, sense, *SENSE_LOW), average(time, sense, *SENSE_HIGH)
    out_high, out_low = average(time, output, *OUTPUT_HIGH), average(time, output, *OUTPUT_LOW)
    if not (0 < sense_low < sense_high and 0 < out_low < out_high):
        raise BadWaveform("the mirror does not follow its input steps on both sides")

    # Steering
    out_before = average(time, output, *SENSE_LOW)
    sense_after = average(time, sense, *OUTPUT_LOW)
    if abs(out_before) > STEER_TOLERANCE * sense_low:
        raise BadWaveform(f"iout carries {out_before:.4g} A while done is low")
    if abs(sense_after) > STEER_TOLERANCE * out_low:
        raise BadWaveform(f"rsense carries {sense_after:.4g} A once done is high")
    if abs(out_low / sense_low - 1) > STEER_TOLERANCE:
        raise BadWaveform(f"the copy gives {sense_low:.4g} A to rsense and {out_low:.4g} A to iout at one input")

    # The output's step down gives the copy's own time constant, and the sense node's step up the RC behind it
    fraction = 1 - math.exp(-1)
    out_time = step_time(time, output, out_high, out_low, fraction, MIRROR_STEP_DOWN_AT)
    sense_time = step_time(time, sense, sense_low, sense_high, fraction, MIRROR_STEP_UP_AT)
    if out_time is None or sense_time is None:
        raise BadWaveform("the mirror never settled after its input step")
    tau_mirror = out_time - MIRROR_STEP_DOWN_AT
    sense_delay = sense_time - MIRROR_STEP_UP_AT
    if sense_delay <= tau_mirror:
        raise BadWaveform("the sense node answered faster than the mirror itself")

    # The sense pole whose two-pole response with the mirror passes 63% at the measured time
    low, high = 1e-12, 10 * sense_delay
    for _ in range(100):
        middle = math.sqrt(low * high)
        if two_pole_time(tau_mirror, middle, fraction) < sense_delay:
            low = middle
        else:
            high = middle
    c_chip = math.sqrt(low * high) / SENSE_RESISTOR - SENSE_CAPACITOR

    step = math.log(1 + MIRROR_STEP)
    exponent = (math.log(sense_high / sense_low) + math.log(out_high / out_low)) / (2 * step)
    return {"COPY_GAIN": (sense_low + out_low) / (2 * i_trim), "I_MIRROR_FIT": i_trim, "MIRROR_EXPONENT": exponent,
            "TAU_MIRROR": tau_mirror, "C_SENSE_CHIP": max(c_chip, 0.0)}


def read_offset(log):
    """The comparator's offset in volts from the bisection's printout."""
    text = Path(log).read_text() if Path(log).is_file() else None
    if text is None:
        raise BadWaveform(f"{log} is missing")
    if "offset_out_of_range" in text:
        raise BadWaveform("the comparator did not decide within 64 mV of vref")
    found = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BadWaveform(f"{log} holds {len(found)} offset lines, not one")
    try:
        return {"OFFSET": float(found[0]) * 1e-3}
    except ValueError:
        raise BadWaveform(f"{log}: the offset {found[0]!r} is not a number") from None


def model_wake_figures(columns):
    """Start-up time, start-up branch current, output and code of the model's wake, as the transistors' are read."""
    time = column(columns, "time")
    crossing = column(columns, "crossing_s")[0]
    core = column(columns, "i_core")
    done = first_rise(time, column(columns, "done"), 0.5, crossing)
    if done is None or done > time[-1] - FINAL_WINDOW:
        raise BadWaveform("the model's search never finished in time to read its final current")
    core_final = average(time, core, done - FINAL_WINDOW, done)
    start = core_start(time, core, core_final, crossing, done) if core_final > 0 else None
    if start is None:
        raise BadWaveform("the model's core never came within its band of its final current")
    end = time[-1]
    return {
        "core_start_us": (start - crossing) * 1e6,
        "i_startup_na": average(time, column(columns, "i_startup"), end - FINAL_WINDOW, end) * 1e9,
        "iout_ua": average(time, column(columns, "iout"), end - FINAL_WINDOW, end) * 1e6,
        "code": column(columns, "code")[-1],
        "t_done_us": (done - crossing) * 1e6,
    }


def startup_error_pct(model_us, transistor_us):
    """Model start-up time against the transistors', in percent of the transistors'."""
    if not transistor_us > 0:
        raise BadWaveform(f"the transistors' start-up time {transistor_us!r} is not positive")
    return 100 * (model_us - transistor_us) / transistor_us


def fit_join(columns):
    """Time constant of the join in the high range: the output starts from the copy plus the groups at their
    parked level and settles to ten times the copy. TAU_JOIN is the time it takes to pass 63% of that step."""
    time = column(columns, "time")
    sense, output = column(columns, "i(vsense)"), column(columns, "i(vout)")
    parked, copy = average(time, sense, *JOIN_PARKED), average(time, sense, *JOIN_COPY)
    final = average(time, output, *JOIN_FINAL)
    if min(copy, parked) <= 0 or abs(copy / parked - 1) < JOIN_STEP_LEAST:
        raise BadWaveform("the copy does not follow the input step")
    if final < JOIN_GAIN_LEAST * copy:
        raise BadWaveform(f"the output reaches only {final / copy:.3g} times the copy after the join")
    start = copy + (final - copy) * parked / copy
    passed = step_time(time, output, start, final, 1 - math.exp(-1), JOIN_AT)
    if passed is None or passed >= JOIN_FINAL[0]:
        raise BadWaveform("the output never settled after the join")
    return {"TAU_JOIN": passed - JOIN_AT}


def defparams(parameters, instance):
    """Verilog defparam lines that set the model's fitted values."""
    return "".join(f"defparam {instance}.{name} = {value:.6e};\n" for name, value in sorted(parameters.items()))


DEFPARAM = re.compile(r"^defparam\s+\w+\.(\w+)\s*=\s*(\S+);$")


def read_defparams(path):
    """The fitted values of a model_params.vh that defparams wrote, by name."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        found = DEFPARAM.match(line.strip())
        if not found:
            raise BadWaveform(f"{path}, line {number}: not a defparam line")
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise BadWaveform(f"{path}, line {number}: {found[2]!r} is not a number") from None
    if not values:
        raise BadWaveform(f"{path} sets no value")
    return values


DEFAULT = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^,\s]+)\s*,?\s*(//.*)?$", re.MULTILINE)


def model_defaults(path):
    """The real parameters of the model and their committed defaults, by name."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise BadWaveform(f"{path} is missing")
    defaults = {}
    for name, value, _ in DEFAULT.findall(text):
        try:
            defaults[name] = float(value)
        except ValueError:
            raise BadWaveform(f"{path}: the default of {name}, {value!r}, is not a number") from None
    if not defaults:
        raise BadWaveform(f"{path} declares no real parameter")
    return defaults


def stale_defaults(defaults, fitted, tolerance, floors=None):
    """Names whose committed default is missing or lies further than tolerance (relative) from the fit. A floor
    gives an absolute tolerance below which a value counts as equal, for values that sit near zero."""
    floors = floors or {}
    stale = []
    for name, value in sorted(fitted.items()):
        default = defaults.get(name)
        limit = max(tolerance * abs(value), floors.get(name, 0.0))
        if default is None or not abs(default - value) <= limit:
            stale.append(name)
    return stale
