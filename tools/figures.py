#!/usr/bin/env python3
"""Figures of the Maiden-bias benches, from the waveforms that their decks write with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

SETTLE_BAND = 0.02
CORE_BAND = 0.002
CORE_HOLD = 0.02
FINAL_WINDOW = 2e-6
# Wake benches: the output this long after done, as a fraction of its final value, shows the high range joining
# without a dead time
EARLY_AFTER = 0.5e-6
LINE_WINDOWS = {"1.8": (30e-6, 31.5e-6), "1.62": (37e-6, 38.5e-6), "1.98": (44e-6, 45.5e-6)}
# Trim step bench: codes 128, 64, 128, 192, each change on a rising clock edge; the comparator
# decides on the second falling edge after it.
STEP_CODES = (128, 64, 128, 192)
DECISION_DELAY = 1.5e-6
BEFORE_NEXT = 0.1e-6
# Comparator bench: a 1 MHz latch clock. A decision counts for the kick only if a reset follows it and its input
# moved by less than 50 uV in the 300 ns before the edge, so that neither the settling of an input step nor
# the preamp switching off after the last decision is taken for a kick.
KICK_PERIOD = 1e-6
KICK_GUARD = 1e-9
KICK_AFTER_EDGE = 20e-9
KICK_STEADY = 300e-9
KICK_STILL = 50e-6
KICK_SUPPLY_AT = 1e-6
# Decision bench: every decision after the first turns the output over, within half a clock period of the
# falling edge. The first only sets the set-reset latch from its power-up state, which may already agree.
DECISION_PERIOD = 1e-6
DECISION_UNTIMED = 1
# Mirror bench: currents are taken 0.5 us before the end, because a source current at the last time point
# carries integration noise.
FOLD_AT = 19.5e-6
# Steering bench: the rsense current over the 2 us before done, the iout current over the last 2 us of the run
STEER_WINDOW = 2e-6
STEER_GUARD = 0.1e-6
# High-range ratio bench: the same windows, and the calibrated copy with nine groups beside it
RATIO = 10
# Trim transfer bench: codes 128, 64 and 255 in turn, each read over 2 us that end 0.1 us before the next
TRANSFER_WINDOW = 2e-6
TRANSFER_GUARD = 0.1e-6
# Major step bench: code 127 until the switch, then 128, each read over 2 us that end 0.1 us before the switch
# and at the end of the run
MAJOR_WINDOW = 2e-6
MAJOR_GUARD = 0.1e-6
# Core ramp bench: currents averaged over the last 100 us, after the ramp
RAMP_WINDOW = 100e-6
# Core block bench: currents averaged over the last 5 us
BLOCK_WINDOW = 5e-6
# Start-up block bench: the core is dead until 30 us; the injector is read over 25 to 29 us and the pull-up over
# the last 10 us
STARTUP_DEAD = (25e-6, 29e-6)
STARTUP_LIVE = 10e-6
# Supply step bench: each level's final output is read over 1 us that ends 0.1 us before the next step or the end
SUPPLY_FINAL = 1e-6
SUPPLY_GUARD = 0.1e-6


class BadWaveform(Exception):
    pass


def read_waveforms(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name, along a rising scale."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadWaveform(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BadWaveform(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadWaveform(f"{path}, line {number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise BadWaveform(f"{path}, line {number}: a value is not finite")
        # ngspice can write one point of the scale twice; the later sample stands.
        if scale in columns and columns[scale] and values[names.index(scale)] == columns[scale][-1]:
            for samples in columns.values():
                samples.pop()
        for name, value in zip(names, values):
            columns[name].append(value)
    steps = columns.get(scale)
    if steps is None or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise BadWaveform(f"{path} has no rising {scale} column")
    return columns


def column(columns, name):
    if name not in columns:
        raise BadWaveform(f"the waveform {name} is missing (there are {', '.join(columns)})")
    return columns[name]


def average(time, values, start, end):
    """Time average over [start, end], by the trapezoid rule on the samples inside."""
    if start < time[0] or end > time[-1] or end <= start:
        raise BadWaveform(f"the window {start:.4g} to {end:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    points = [(t, v) for t, v in zip(time, values) if start <= t <= end]
    points = [(start, interpolate(time, values, start)), *points, (end, interpolate(time, values, end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def interpolate(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
    return values[-1]


def first_rise(time, values, level, after):
    """The first time after `after` that values rise through level, interpolated."""
    return next((at for at in crossings(time, values, level, True) if at > after), None)


def settled_since(time, values, final, band, after):
    """The time after which values stay within band * |final| of final, or `after` if they always do."""
    limit = band * abs(final)
    last = after
    for index in range(1, len(time)):
        if time[index] > after and abs(values[index] - final) > limit:
            last = time[index]
            if index + 1 < len(time) and abs(values[index + 1] - final) <= limit:
                t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
                edge = final + math.copysign(limit, v0 - final)
                last = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return last


def first_within(time, values, final, band, after):
    """The first time after `after` at which values come within band * |final| of final, or None."""
    limit = band * abs(final)
    for index in range(1, len(time)):
        if time[index] > after and abs(values[index] - final) <= limit:
            return time[index]
    return None


def core_start(time, core, final, after, until):
    """The core's start: its first entry into CORE_BAND of final after which it stays within CORE_HOLD until
    `until`. The wider hold band lets the brief kicks of code changes pass, but not an overshoot that only
    passes through the band on its way up."""
    hold = CORE_HOLD * abs(final)
    leaving = [t for t, value in zip(time, core) if after < t <= until and abs(value - final) > hold]
    return first_within(time, core, final, CORE_BAND, max([after, *leaving]))


def code_at(columns, at, level):
    time = column(columns, "time")
    return sum(1 << bit for bit in range(8) if interpolate(time, column(columns, f"v(code{bit})"), at) > level)


def wake_figures(columns):
    time = column(columns, "time")
    crossing = column(columns, "crossing_s")[0]
    level = column(columns, "vlogic_v")[0] / 2
    output = column(columns, "i(vout)")
    end = time[-1]
    done = first_rise(time, column(columns, "v(done)"), level, crossing)
    if done is None:
        raise BadWaveform("done never rose after the crossing")
    if done > end - FINAL_WINDOW:
        raise BadWaveform(f"done rose at {done * 1e6:.3f} us, too late to measure a final current before {end * 1e6:.3f} us")
    final = average(time, output, end - FINAL_WINDOW, end)
    if final <= 0:
        raise BadWaveform(f"the output sources no current ({final:.4g} A)")
    settled = settled_since(time, output, final, SETTLE_BAND, crossing)
    supply = -average(time, column(columns, "i(vsupply)"), end - FINAL_WINDOW, end)
    core = column(columns, "i(vcore_copy)")
    # The core is judged up to done alone. Switching the comparator off at done moves it briefly, and
    # each code change kicks it by about 0.2% for a few tens of ns.
    core_final = average(time, core, done - FINAL_WINDOW, done)
    started = core_start(time, core, core_final, crossing, done) if core_final > 0 else None
    if started is None:
        raise BadWaveform("the core never came within its band of its final current")
    return {
        "iout_ua": final * 1e6,
        "t_ready_us": (max(done, settled) - crossing) * 1e6,
        "t_done_us": (done - crossing) * 1e6,
        "idd_ua": supply * 1e6,
        "code": code_at(columns, end, level),
        "early_fraction": interpolate(time, output, done + EARLY_AFTER) / final,
        "core_start_us": (started - crossing) * 1e6,
        "core_ua": core_final * 1e6,
    }


def line_figures(columns):
    time = column(columns, "time")
    level = column(columns, "vlogic_v")[0] / 2
    done = first_rise(time, column(columns, "v(done)"), level, 0)
    if done is None or done > LINE_WINDOWS["1.8"][0]:
        raise BadWaveform("the calibration at 1.8 V did not finish before its window")
    output = column(columns, "i(vout)")
    current = {supply: average(time, output, *window) for supply, window in LINE_WINDOWS.items()}
    if current["1.8"] <= 0:
        raise BadWaveform(f"the output sources no current at 1.8 V ({current['1.8']:.4g} A)")
    return {
        "iout_line_pct": 100 * (current["1.98"] - current["1.62"]) / current["1.8"],
        "iout_180_ua": current["1.8"] * 1e6,
        "iout_162_ua": current["1.62"] * 1e6,
        "iout_198_ua": current["1.98"] * 1e6,
    }


def step_figures(columns):
    time = column(columns, "time")
    sense = column(columns, "v(rsense)")
    changes = [column(columns, name)[0] for name in ("step1_s", "step2_s", "step3_s")]
    ends = [*changes, time[-1] + BEFORE_NEXT]
    if any(later - earlier < DECISION_DELAY + BEFORE_NEXT for earlier, later in zip(ends, ends[1:])):
        raise BadWaveform("the steps are too close together to settle")
    settled = [interpolate(time, sense, end - BEFORE_NEXT) for end in ends]
    lsb = (settled[3] - settled[1]) / (STEP_CODES[3] - STEP_CODES[1])
    if lsb <= 0:
        raise BadWaveform(f"the sense voltage does not rise with the code ({lsb * 1e3:.4g} mV a step)")
    residuals = [abs(interpolate(time, sense, change + DECISION_DELAY) - final) / lsb
                 for change, final in zip(changes, settled[1:])]
    figures = {"residual_lsb": max(residuals), "lsb_mv": lsb * 1e3}
    figures |= {f"residual_{name}_lsb": value for name, value in zip(("down", "up", "top"), residuals)}
    return figures


def crossings(time, values, level, rising):
    """Every time values pass level in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(time[index - 1] + before * (time[index] - time[index - 1]) / (before - after))
    return found


def kick_figures(columns):
    """Comparator bench: kick, held decisions, decision time, preamp gain and supply current."""
    time = column(columns, "time")
    vdd = interpolate(time, column(columns, "v(vdd)"), KICK_SUPPLY_AT)
    differential, preamp, clock, decision = (column(columns, name) for name in ("vd", "pd", "v(clk)", "v(cmp)"))
    supply = column(columns, "i(vidd)")
    falls, rises = crossings(time, clock, vdd / 2, False), crossings(time, clock, vdd / 2, True)
    if len(falls) < 2:
        raise BadWaveform(f"the latch clock fell {len(falls)} times, too few decisions to judge")
    kick, judged, errors, slowest, groups = 0.0, 0, 0, 0.0, {True: [], False: []}
    for number, fall in enumerate(falls):
        before = interpolate(time, differential, fall - KICK_GUARD)
        high = before > 0
        groups[high].append((before, interpolate(time, preamp, fall - KICK_GUARD)))
        following = [rise for rise in rises if rise > fall]
        # A decision that no reset follows (en fell) is held for the rest of the clock period.
        reset = following[0] if following and following[0] < fall + KICK_PERIOD else None
        steady = abs(before - interpolate(time, differential, fall - KICK_STEADY)) < KICK_STILL
        if steady and reset:
            inside = [value for t, value in zip(time, differential) if fall + KICK_GUARD < t < reset - KICK_GUARD]
            kick = max([kick, *(abs(value - before) for value in inside)])
            judged += 1
        checks = [fall + KICK_PERIOD / 2 + KICK_AFTER_EDGE, fall + KICK_PERIOD - KICK_GUARD] if not reset else \
                 [reset + KICK_AFTER_EDGE, (falls[number + 1] if number + 1 < len(falls) else reset + KICK_PERIOD / 2) - KICK_GUARD]
        if any((interpolate(time, decision, at) > vdd / 2) != high for at in checks if at < time[-1]):
            errors += 1
        final = vdd if high else 0.0
        late = [t for t, value in zip(time, decision) if fall < t < fall + KICK_PERIOD / 2 and abs(value - final) > 0.1 * vdd]
        slowest = max(slowest, (late[-1] - fall) if late else 0.0)
    if not judged:
        raise BadWaveform("no decision had a steady input and a reset after it, so no kick was measured")
    if not groups[True] or not groups[False]:
        raise BadWaveform("the bench needs decisions of both signs to measure the preamp gain")
    mean = {sign: [sum(pair[part] for pair in pairs) / len(pairs) for part in (0, 1)] for sign, pairs in groups.items()}
    gain = (mean[True][1] - mean[False][1]) / (mean[True][0] - mean[False][0])
    return {
        "kick_mv": kick * 1e3,
        "hold_errors": errors,
        "decide_ns": slowest * 1e9,
        "preamp_gain": gain,
        "idd_on_ua": average(time, supply, falls[0], falls[-1]) * 1e6,
        "idd_off_na": average(time, supply, time[-1] - KICK_PERIOD, time[-1]) * 1e9,
    }


def decision_figures(columns):
    """Decision bench: from each falling edge of the latch clock to the output crossing half the supply."""
    time = column(columns, "time")
    vdd = interpolate(time, column(columns, "v(vdd)"), KICK_SUPPLY_AT)
    clock, decision = column(columns, "v(clk)"), column(columns, "v(cmp)")
    falls = crossings(time, clock, vdd / 2, False)[DECISION_UNTIMED:]
    if not falls:
        raise BadWaveform("the latch clock fell too few times to time a decision")
    turns = sorted(crossings(time, decision, vdd / 2, True) + crossings(time, decision, vdd / 2, False))
    delays = []
    for fall in falls:
        answer = next((turn for turn in turns if fall < turn < fall + DECISION_PERIOD / 2), None)
        if answer is None:
            raise BadWaveform(f"the output did not turn over after the clock fell at {fall * 1e6:.4g} us")
        delays.append(answer - fall)
    return {"decide_max_ns": max(delays) * 1e9, "decide_min_ns": min(delays) * 1e9, "decisions": len(delays)}


def fold_figures(columns):
    """Mirror bench: the smallest Vds - Vdsat over the devices written, and the output current."""
    time = column(columns, "time")
    drains = sorted(name[:-len("[vds]")] for name in columns if name.endswith("[vds]"))
    saturations = sorted(name[:-len("[vdsat]")] for name in columns if name.endswith("[vdsat]"))
    if not drains or drains != saturations:
        raise BadWaveform("the devices' vds and vdsat do not come in pairs")
    margin = min(abs(columns[f"{device}[vds]"][-1]) - abs(columns[f"{device}[vdsat]"][-1]) for device in drains)
    output = interpolate(time, column(columns, "i(vout)"), FOLD_AT)
    if output <= 0:
        raise BadWaveform("the output carries no current")
    return {
        "fold_margin_mv": margin * 1e3,
        "iout_ua": output * 1e6,
        "idd_ua": -interpolate(time, column(columns, "i(vsupply)"), FOLD_AT) * 1e6,
    }


def steered_currents(columns):
    """The copy's current out of rsense over STEER_WINDOW before done, and the current out of iout over the last
    STEER_WINDOW of the run."""
    time = column(columns, "time")
    done = column(columns, "done_s")[0]
    if done - STEER_WINDOW - STEER_GUARD < time[0] or done + STEER_WINDOW > time[-1]:
        raise BadWaveform(f"done at {done * 1e6:.4g} us leaves no window on one side of it")
    sense = average(time, column(columns, "i(vsense)"), done - STEER_WINDOW - STEER_GUARD, done - STEER_GUARD)
    output = average(time, column(columns, "i(vout)"), time[-1] - STEER_WINDOW, time[-1])
    if sense <= 0 or output <= 0:
        raise BadWaveform("an output carries no current while steered to")
    return sense, output


def steer_figures(columns):
    """Steering bench: the copy's current out of rsense before done against its current out of iout after."""
    sense, output = steered_currents(columns)
    return {
        "steer_err_pct": 100 * (output / sense - 1),
        "isense_ua": sense * 1e6,
        "iout_ua": output * 1e6,
    }


def ratio_figures(columns):
    """High-range ratio bench: iout with the nine groups joined against RATIO times the calibrated copy's current
    out of rsense before done."""
    sense, output = steered_currents(columns)
    return {
        "ratio_err_pct": 100 * (output / (RATIO * sense) - 1),
        "isense_ua": sense * 1e6,
        "iout_ua": output * 1e6,
    }


def transfer_figures(columns):
    """Trim transfer bench: the currents at codes 64 and 255 against code/128 of the current at code 128."""
    time = column(columns, "time")
    sense = column(columns, "i(vsense)")
    ends = {128: column(columns, "code64_s")[0], 64: column(columns, "code255_s")[0], 255: time[-1]}
    if not time[0] + TRANSFER_WINDOW <= ends[128] < ends[64] - TRANSFER_WINDOW < ends[255] - 2 * TRANSFER_WINDOW:
        raise BadWaveform("the code changes leave no window for each code")
    current = {code: average(time, sense, end - TRANSFER_GUARD - TRANSFER_WINDOW, end - TRANSFER_GUARD)
               for code, end in ends.items()}
    if current[128] <= 0:
        raise BadWaveform(f"the copy carries no current at code 128 ({current[128]:.4g} A)")
    errors = {code: 100 * (current[code] / (current[128] * code / 128) - 1) for code in (64, 255)}
    return {
        "linearity_err_pct": max(errors.values(), key=abs),
        "err_64_pct": errors[64],
        "err_255_pct": errors[255],
        **{f"i_{code}_ua": value * 1e6 for code, value in current.items()},
    }


def major_figures(columns):
    """Major step bench: the step from code 127 to 128 in units of one 128th of the current at code 128."""
    time = column(columns, "time")
    switch = column(columns, "switch_s")[0]
    if not time[0] + MAJOR_WINDOW + MAJOR_GUARD <= switch < time[-1] - MAJOR_WINDOW - MAJOR_GUARD:
        raise BadWaveform(f"the switch at {switch * 1e6:.4g} us leaves no window on one side of it")
    trim = column(columns, "itrim_a")
    below = average(time, trim, switch - MAJOR_GUARD - MAJOR_WINDOW, switch - MAJOR_GUARD)
    above = average(time, trim, time[-1] - MAJOR_WINDOW, time[-1])
    if below <= 0 or above <= 0:
        raise BadWaveform(f"the array carries no current into itrim ({below:.4g} A, {above:.4g} A)")
    return {
        "step_lsb": 128 * (above - below) / above,
        "i_127_ua": below * 1e6,
        "i_128_ua": above * 1e6,
    }


def ramp_figures(columns):
    """Core ramp bench: the core branch current through the bench copy of the core resistor, and the start-up's supply."""
    time = column(columns, "time")
    start = time[-1] - RAMP_WINDOW
    return {
        "i_core_ua": average(time, column(columns, "i(vcore_copy)"), start, time[-1]) * 1e6,
        "i_startup_na": average(time, column(columns, "i(vst)"), start, time[-1]) * 1e9,
    }


def block_figures(columns):
    """Core block bench: the core branch current and the core's own supply current."""
    time = column(columns, "time")
    start = time[-1] - BLOCK_WINDOW
    return {
        "i_core_ua": average(time, column(columns, "i(vcore_copy)"), start, time[-1]) * 1e6,
        "idd_ua": -average(time, column(columns, "i(vsup)"), start, time[-1]) * 1e6,
    }


def startup_figures(columns):
    """Start-up block bench: the injector's pull on vbp while the core is dead, the pull-up once it is live."""
    time = column(columns, "time")
    if time[-1] - STARTUP_LIVE < STARTUP_DEAD[1]:
        raise BadWaveform(f"the run ends at {time[-1] * 1e6:.4g} us, before the live window")
    pullup = average(time, column(columns, "i(vst)"), time[-1] - STARTUP_LIVE, time[-1])
    return {
        "inject_ua": -average(time, column(columns, "i(vvbp)"), *STARTUP_DEAD) * 1e6,
        "pullup_na": pullup * 1e9,
        "st_live_mv": average(time, column(columns, "v(xdut.st)"), time[-1] - STARTUP_LIVE, time[-1]) * 1e3,
    }


def supply_step_figures(columns):
    """Supply step bench: time after each supply step from which the output stays within SETTLE_BAND of the level
    that it settles at before the next step."""
    time = column(columns, "time")
    level = column(columns, "vlogic_v")[0] / 2
    output = column(columns, "i(vout)")
    steps = {"up": column(columns, "step_up_s")[0], "down": column(columns, "step_down_s")[0]}
    ends = {"up": steps["down"], "down": time[-1] + SUPPLY_GUARD}
    done = first_rise(time, column(columns, "v(done)"), level, 0)
    if done is None or done > steps["up"] - SUPPLY_FINAL - SUPPLY_GUARD:
        raise BadWaveform("the calibration did not finish before the supply steps")
    figures = {}
    for name, step in steps.items():
        end = ends[name] - SUPPLY_GUARD
        if end - SUPPLY_FINAL <= step:
            raise BadWaveform(f"the {name} step leaves no time to settle")
        final = average(time, output, end - SUPPLY_FINAL, end)
        if final <= 0:
            raise BadWaveform(f"the output sources no current after the {name} step ({final:.4g} A)")
        outside = [t for t, value in zip(time, output) if step < t <= end and abs(value - final) > SETTLE_BAND * final]
        figures[f"recovery_{name}_us"] = ((max(outside) if outside else step) - step) * 1e6
        figures[f"iout_{name}_ua"] = final * 1e6
    figures["recovery_us"] = max(figures["recovery_up_us"], figures["recovery_down_us"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wake", "line", "step", "kick", "decision", "fold", "steer", "ratio", "transfer", "major", "ramp", "block", "startup",
                                          "supply_step"])
    parser.add_argument("file", nargs="?", help="the wrdata file (default: BENCH.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    file = args.file or Path(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.txt")
    try:
        measure = {"wake": wake_figures, "line": line_figures, "step": step_figures, "kick": kick_figures, "decision": decision_figures,
                   "fold": fold_figures, "steer": steer_figures, "ratio": ratio_figures, "transfer": transfer_figures, "major": major_figures, "ramp": ramp_figures, "block": block_figures,
                   "startup": startup_figures, "supply_step": supply_step_figures}[args.bench]
        figures = measure(read_waveforms(file))
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
