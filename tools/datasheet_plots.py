#!/usr/bin/env python3
"""Datasheet curves of Maiden-bias, drawn from the run folders that signoff sim leaves."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import BadWaveform, read_waveforms  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_IN = (4.8, 3.2)
DPI = 100
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red"}
OUTPUT_ROW = "iout_trimmed"
# Bits that change on one clock edge cross the threshold a few ns apart, so a code that lasts less than this is
# taken for a transition and not drawn.
CODE_GLITCH = 20e-9
# The start-up peaks reach 20 times the trimmed current, so the current axis is cut at this multiple of it.
CURRENT_AXIS = 2.0
# Join plot: the output from 0.5 us before done to 3 us after it
JOIN_BEFORE = 0.5e-6
JOIN_AFTER = 3e-6
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BadInput(Exception):
    pass


# Inputs

def read_columns(path, scale):
    """Columns of a wrdata file by name, along a rising scale."""
    try:
        return read_waveforms(path, scale)
    except BadWaveform as error:
        raise BadInput(str(error)) from None


def column(columns, name, path):
    if name not in columns:
        raise BadInput(f"{path} has no {name} column")
    return columns[name]


def read_values(folder):
    """Rows of spec/values.csv as {(row, where): value}."""
    path = Path(folder, "spec", "values.csv")
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BadInput(f"{path} lacks the row, where and value columns")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise BadInput(f"{path}, line {number}: the value is not a number") from None
            if not math.isfinite(value):
                raise BadInput(f"{path}, line {number}: the value is not finite")
            values[(record["row"], record["where"])] = value
    return values


def value_at(values, row, where, folder):
    if (row, where) not in values:
        raise BadInput(f"{folder}/spec/values.csv has no {row} at {where}")
    return values[(row, where)]


def read_printed(path):
    """The figures that a deck printed as 'name = number', the last of each name."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def printed(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise BadInput(f"{path} printed no {name}")
    return figures[name]


def runs(folder, bench):
    """The run folders of one bench, tt, ss_cold and ff_hot first."""
    base = Path(folder, "spec", bench)
    if not base.is_dir():
        raise BadInput(f"{base} is missing; was {bench} run with --out {folder}?")
    found = [path for path in base.iterdir() if path.is_dir()]
    if not found:
        raise BadInput(f"{base} holds no run")
    rank = {name: index for index, name in enumerate(CORNER_ORDER)}
    return sorted(found, key=lambda path: (rank.get(path.name, len(rank)), path.name))


def netlist_words(run_folders):
    """How the drawn blocks were simulated, from the cells that signoff wrote for each run."""
    extracted = []
    for run in run_folders:
        cells = Path(run, "cells.spice")
        if not cells.is_file():
            raise BadInput(f"{cells} is missing")
        extracted.append("extracted by Magic" in cells.read_text(errors="replace"))
    if all(extracted):
        return "extracted drawn blocks"
    return "schematic" if not any(extracted) else "mixed netlists"


def swept(runs_found, name):
    """Each run of an --at sweep of name with its value, from folder names such as tt_temp_-40.0."""
    points = []
    for run in runs_found:
        corner, _, value = run.name.partition(f"_{name}_")
        try:
            points.append((float(value), corner, value, run))
        except ValueError:
            raise BadInput(f"{run} is not a run of an --at {name} sweep") from None
    if len(points) < 2:
        raise BadInput(f"{runs_found[0].parent} holds {len(points)} point of the {name} sweep, too few for a curve")
    return sorted(points)


def final_code(columns, path):
    level = column(columns, "vlogic_v", path)[0] / 2
    if column(columns, "v(done)", path)[-1] < level:
        raise BadInput(f"{path}: done is low at the end of the run, so the search did not finish")
    return sum(1 << bit for bit in range(8) if column(columns, f"v(code{bit})", path)[-1] > level)


def codes(columns, path):
    """The trim code at every sample, with codes shorter than CODE_GLITCH replaced by the one before."""
    level = column(columns, "vlogic_v", path)[0] / 2
    bits = [column(columns, f"v(code{bit})", path) for bit in range(8)]
    raw = [sum(1 << bit for bit, value in enumerate(sample) if value > level) for sample in zip(*bits)]
    changes = [(index, code) for index, code in enumerate(raw) if index == 0 or code != raw[index - 1]]
    held = []
    for (start, code), (end, _) in zip(changes, changes[1:] + [(len(raw), None)]):
        lasting = columns["time"][end] - columns["time"][start] if end < len(raw) else math.inf
        if held and lasting < CODE_GLITCH:
            code = held[-1]
        held.extend([code] * (end - start))
    return held


def held_runs(folder, bench):
    """The runs of a held-code bench, one signoff --out folder for each corner, and the code that each held."""
    base = Path(folder)
    if not base.is_dir():
        raise BadInput(f"{base} is missing")
    rank = {name: index for index, name in enumerate(CORNER_ORDER)}
    found = []
    for corner in sorted((path.name for path in base.iterdir() if path.is_dir()),
                         key=lambda name: (rank.get(name, len(rank)), name)):
        for run in runs(base / corner, bench):
            _, _, code = run.name.partition("_code_")
            try:
                found.append((corner, round(float(code)), run))
            except ValueError:
                raise BadInput(f"{run} is not a run with --at code=N") from None
    if not found:
        raise BadInput(f"{base} holds no run of {bench}")
    return found


# Drawing

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, axes, title, source, path):
    axes[0].set_title(f"{title}\n{source}", fontsize=7.5)
    for ax in axes:
        ax.grid(True, linewidth=0.4, alpha=0.5)
        ax.tick_params(labelsize=7)
    figure.tight_layout(pad=0.4)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1024:.1f} kB")


# Plots

def plot_wake_corners(folder, to):
    values = read_values(folder)
    found = runs(folder, "wake_fast")
    figure, (current_ax, code_ax) = new_figure(2)
    greatest = 0.0
    for run in found:
        path = run / "wake.txt"
        columns = read_columns(path, "time")
        crossing = column(columns, "crossing_s", path)[0]
        kept = [index for index, time in enumerate(columns["time"]) if time >= crossing]
        if len(kept) < 2:
            raise BadInput(f"{path} ends before the crossing")
        after = [(columns["time"][index] - crossing) * 1e6 for index in kept]
        output = column(columns, "i(vout)", path)
        trial = codes(columns, path)
        iout = value_at(values, OUTPUT_ROW, run.name, folder)
        greatest = max(greatest, iout)
        colour = CORNER_COLOURS.get(run.name)
        current_ax.plot(after, [output[index] * 1e6 for index in kept], color=colour, linewidth=0.8)
        code_ax.plot(after, [trial[index] for index in kept], color=colour, linewidth=0.8, drawstyle="steps-post",
                     label=f"{run.name}, {iout:.2f} uA, code {final_code(columns, path)}")
    current_ax.set_ylim(0, CURRENT_AXIS * greatest)
    current_ax.set_ylabel("iout (uA), peaks cut", fontsize=7.5)
    code_ax.set_ylabel("trim code", fontsize=7.5)
    code_ax.legend(fontsize=6, loc="upper center", ncol=3, handlelength=1.2, columnspacing=1.0, borderpad=0.3)
    code_ax.set_ylim(0, 255)
    code_ax.set_yticks([0, 64, 128, 192, 255])
    code_ax.set_xlabel("time after VDD crosses 1.62 V (us)", fontsize=7.5)
    corners = "/".join(run.name for run in found)
    finish(figure, [current_ax, code_ax], "Output current and trim code after a wake, 20 ns ramp",
           f"wake_fast, signoff sim, {corners}, {netlist_words(found)}", to / "wake_corners.png")


def plot_join(folder, to):
    """The 100 uA range around done: the nine groups join the calibrated copy at iout."""
    found = runs(folder, "wake_fast_lna")
    figure, (current_ax,) = new_figure(1)
    for run in found:
        path = run / "wake.txt"
        columns = read_columns(path, "time")
        time = columns["time"]
        done_volts = column(columns, "v(done)", path)
        level = column(columns, "vlogic_v", path)[0] / 2
        done = next((t for t, value in zip(time, done_volts) if value > level), None)
        if done is None:
            raise BadInput(f"{path}: done never rose")
        output = column(columns, "i(vout)", path)
        kept = [index for index, t in enumerate(time) if done - JOIN_BEFORE <= t <= done + JOIN_AFTER]
        current_ax.plot([(time[index] - done) * 1e6 for index in kept], [output[index] * 1e6 for index in kept],
                        color=CORNER_COLOURS.get(run.name), linewidth=0.8, label=run.name)
    current_ax.set_ylim(bottom=0)
    current_ax.set_ylabel("iout (uA), switching spike at done cut", fontsize=7.5)
    current_ax.set_xlabel("time after done (us)", fontsize=7.5)
    current_ax.legend(fontsize=6, loc="lower right", handlelength=1.2, borderpad=0.3)
    corners = "/".join(run.name for run in found)
    finish(figure, [current_ax], "Output current as the nine groups join at done, range high, 20 ns ramp",
           f"wake_fast_lna, signoff sim, {corners}, {netlist_words(found)}", to / "join.png")


def plot_iout_vs_supply(folder, to):
    values = read_values(folder)
    points = swept(runs(folder, "wake_fast"), "vdd")
    supply = [point[0] for point in points]
    output = [value_at(values, OUTPUT_ROW, f"{corner} vdd={text}", folder) for _, corner, text, _ in points]
    corners = sorted({corner for _, corner, _, _ in points})
    figure, (ax,) = new_figure()
    ax.plot(supply, output, marker="o", markersize=3, linewidth=0.9)
    # At least 1% either side of 10 uA, so that a flat line reads as flat
    ax.set_ylim(min(9.9, min(output) - 0.02), max(10.1, max(output) + 0.02))
    ax.set_xlabel("VDD (V)", fontsize=7.5)
    ax.set_ylabel("trimmed iout (uA)", fontsize=7.5)
    finish(figure, [ax], "Trimmed output current against supply, calibrated at each supply",
           f"wake_fast --at vdd, signoff sim, {'/'.join(corners)}, {netlist_words(p[3] for p in points)}",
           to / "iout_vs_supply.png")


def plot_iout_vs_temperature(folder, to):
    values = read_values(folder)
    points = swept(runs(folder, "wake_fast"), "temp")
    temperature = [point[0] for point in points]
    output = [value_at(values, OUTPUT_ROW, f"{corner} temp={text}", folder) for _, corner, text, _ in points]
    reached = [final_code(read_columns(run / "wake.txt", "time"), run / "wake.txt") for *_, run in points]
    corners = sorted({corner for _, corner, _, _ in points})
    figure, (ax,) = new_figure()
    ax.plot(temperature, output, marker="o", markersize=3, linewidth=0.9, color="tab:blue")
    ax.set_ylim(min(9.9, min(output) - 0.02), max(10.1, max(output) + 0.02))
    ax.set_xlabel("temperature (C)", fontsize=7.5)
    ax.set_ylabel("trimmed iout (uA)", fontsize=7.5, color="tab:blue")
    code_ax = ax.twinx()
    code_ax.plot(temperature, reached, marker="s", markersize=3, linewidth=0.9, color="tab:orange")
    code_ax.set_ylabel("code reached", fontsize=7.5, color="tab:orange")
    code_ax.set_ylim(0, 255)
    code_ax.set_yticks([0, 64, 128, 192, 255])
    code_ax.tick_params(labelsize=7)
    finish(figure, [ax], "Trimmed output current and code against temperature",
           f"wake_fast --at temp, signoff sim, {'/'.join(corners)}, {netlist_words(p[3] for p in points)}",
           to / "iout_vs_temperature.png")


def plot_compliance(folder, to):
    found = runs(folder, "compliance")
    figure, (ax,) = new_figure()
    notes = ["iout at 0.6 V, within 1% up to, Rout"]
    for run in found:
        path = run / "compliance.txt"
        columns = read_columns(path, "v-sweep")
        output = column(columns, "iout_sweep_ua", path)
        log = run / "run.log"
        figures = read_printed(log)
        at_06, edge, rout = (printed(figures, name, log) for name in ("iout_ua", "compliance_v", "rout_mohm"))
        if at_06 <= 0:
            raise BadInput(f"{log}: the output sources no current at 0.6 V ({at_06:.4g} uA)")
        colour = CORNER_COLOURS.get(run.name)
        ax.plot(columns["v-sweep"], output, color=colour, linewidth=0.9, label=run.name)
        ax.plot([0.6], [at_06], marker="o", markersize=3, color=colour)
        ax.axvline(edge, color=colour, linestyle="--", linewidth=0.7)
        notes.append(f"{run.name}: {at_06:.2f} uA, {edge:.3f} V, {rout:.0f} MOhm")
    ax.text(0.02, 0.04, "\n".join(notes), transform=ax.transAxes, fontsize=6.5)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("output voltage (V)", fontsize=7.5)
    ax.set_ylabel("iout (uA)", fontsize=7.5)
    if len(found) > 1:
        ax.legend(fontsize=6.5, loc="upper right")
    finish(figure, [ax], "Output current against output voltage, code 128",
           f"compliance, signoff sim, {'/'.join(run.name for run in found)}, {netlist_words(found)}",
           to / "compliance.png")


def plot_noise(folder, to):
    found = runs(folder, "output_noise")
    figure, (ax,) = new_figure()
    notes = ["at 1 kHz, at 100 kHz, 10 Hz to 1 MHz"]
    for run in found:
        path = run / "noise.txt"
        columns = read_columns(path, "frequency")
        density = column(columns, "noise_pa_rthz", path)
        if min(columns["frequency"]) <= 0 or min(density) <= 0:
            raise BadInput(f"{path} holds a density or frequency that is not positive")
        log = run / "run.log"
        figures = read_printed(log)
        spot_1k, spot_100k, total = (printed(figures, name, log)
                                     for name in ("noise_pa_rthz_1k", "noise_pa_rthz_100k", "noise_na_rms"))
        colour = CORNER_COLOURS.get(run.name)
        ax.loglog(columns["frequency"], density, color=colour, linewidth=0.9, label=run.name)
        ax.plot([1e3, 1e5], [spot_1k, spot_100k], linestyle="none", marker="o", markersize=3, color=colour)
        notes.append(f"{run.name}: {spot_1k:.1f} pA/rtHz, {spot_100k:.1f} pA/rtHz, {total:.2f} nA rms")
    ax.text(0.02, 0.04, "\n".join(notes), transform=ax.transAxes, fontsize=6.5)
    ax.set_xlabel("frequency (Hz)", fontsize=7.5)
    ax.set_ylabel("output current noise (pA/rtHz)", fontsize=7.5)
    if len(found) > 1:
        ax.legend(fontsize=6.5, loc="upper right")
    finish(figure, [ax], "Output current noise at 0.6 V, code 128, .noise estimate",
           f"output_noise, signoff sim, {'/'.join(run.name for run in found)}, {netlist_words(found)}",
           to / "noise.png")


def plot_drift(folder, to):
    found = held_runs(folder, "drift")
    figure, (ax,) = new_figure()
    notes = ["code, drift, within 4% from/to"]
    for corner, code, run in found:
        path = run / "drift.txt"
        columns = read_columns(path, "temp-sweep")
        output = column(columns, "iout_sweep_ua", path)
        log = run / "run.log"
        figures = read_printed(log)
        at_27, drift, low, high = (printed(figures, name, log)
                                   for name in ("iout_ua_27", "drift_pct_per_c", "band_low_c", "band_high_c"))
        colour = CORNER_COLOURS.get(corner)
        ax.axhspan(0.96 * at_27, 1.04 * at_27, color=colour, alpha=0.08, linewidth=0)
        ax.plot(columns["temp-sweep"], output, color=colour, linewidth=0.9, label=corner)
        ax.plot([27], [at_27], marker="o", markersize=3, color=colour)
        notes.append(f"{corner}: {code}, {drift:+.3f} %/C, {low:.0f} to {high:.0f} C")
    ax.text(0.98, 0.04, "\n".join(notes), transform=ax.transAxes, fontsize=6.5, ha="right")
    ax.set_xlabel("temperature (C)", fontsize=7.5)
    ax.set_ylabel("iout (uA), band 27 C value ±4%", fontsize=7.5)
    if len(found) > 1:
        ax.legend(fontsize=6.5, loc="upper left")
    corners = "/".join(corner for corner, _, _ in found)
    finish(figure, [ax], "Output current against temperature, code held from calibration at 27 C",
           f"drift, signoff sim, {corners}, {netlist_words(run for _, _, run in found)}", to / "drift.png")


def plot_ripple(folder, to):
    found = held_runs(folder, "ripple")
    figure, (ax,) = new_figure()
    notes = ["code, at 1 kHz, 100 kHz, 1 MHz, 10 MHz (uA/V)"]
    names = ("ripple_ua_v_1k", "ripple_ua_v_100k", "ripple_ua_v_1meg", "ripple_ua_v_10meg")
    for corner, code, run in found:
        path = run / "ripple.txt"
        columns = read_columns(path, "frequency")
        ratio = column(columns, "ripple_ua_v", path)
        if min(columns["frequency"]) <= 0 or min(ratio) <= 0:
            raise BadInput(f"{path} holds a ratio or frequency that is not positive")
        log = run / "run.log"
        figures = read_printed(log)
        spots = [printed(figures, name, log) for name in names]
        colour = CORNER_COLOURS.get(corner)
        ax.loglog(columns["frequency"], ratio, color=colour, linewidth=0.9, label=corner)
        ax.plot([1e3, 1e5, 1e6, 1e7], spots, linestyle="none", marker="o", markersize=3, color=colour)
        notes.append(f"{corner}: {code}, " + ", ".join(f"{spot:.3g}" for spot in spots))
    ax.text(0.98, 0.04, "\n".join(notes), transform=ax.transAxes, fontsize=6.5, ha="right")
    ax.set_xlabel("frequency (Hz)", fontsize=7.5)
    ax.set_ylabel("|d iout / d vdd| (uA/V)", fontsize=7.5)
    if len(found) > 1:
        ax.legend(fontsize=6.5, loc="upper left")
    corners = "/".join(corner for corner, _, _ in found)
    finish(figure, [ax], "Output current per volt of supply ripple at 0.6 V, code held",
           f"ripple, signoff sim, {corners}, {netlist_words(run for _, _, run in found)}", to / "ripple.png")


def plot_trim_transfer(path, to):
    path = Path(path)
    columns = read_columns(path, "code")
    output = column(columns, "iout_a", path)
    if len(output) != 256 or columns["code"][0] != 0 or columns["code"][-1] != 255:
        raise BadInput(f"{path} does not hold the 256 codes")
    steps = [(later - earlier) * 1e9 for earlier, later in zip(output, output[1:])]
    if min(steps) <= 0:
        raise BadInput(f"{path}: the output does not rise with the code")
    figure, (ax, step_ax) = new_figure(rows=2)
    ax.plot(columns["code"], [value * 1e6 for value in output], color=CORNER_COLOURS["tt"], linewidth=0.9)
    ax.set_ylabel("iout (uA)", fontsize=7.5)
    step_ax.plot(columns["code"][1:], steps, color=CORNER_COLOURS["tt"], linewidth=0.9)
    step_ax.set_ylabel("step (nA)", fontsize=7.5)
    step_ax.set_xlabel("trim code, done high", fontsize=7.5)
    finish(figure, [ax, step_ax], "Trim transfer over the 256 codes, tt",
           "trim_transfer_tb, real-number model fitted at tt (make model-records)", to / "trim_transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", default="build/datasheet/wake", help="--out folder of wake_fast at the corners")
    parser.add_argument("--supply", default="build/datasheet/supply", help="--out folder of wake_fast --at vdd=...")
    parser.add_argument("--temp", default="build/datasheet/temp", help="--out folder of wake_fast --at temp=...")
    parser.add_argument("--compliance", default="build/datasheet/compliance", help="--out folder of compliance")
    parser.add_argument("--noise", default="build/datasheet/noise", help="--out folder of output_noise")
    parser.add_argument("--transfer", default="build/model/trim_transfer.txt", help="trim transfer of the model")
    parser.add_argument("--drift", help="folder of drift runs, one --out folder for each corner (optional)")
    parser.add_argument("--ripple", help="folder of ripple runs, one --out folder for each corner (optional)")
    parser.add_argument("--wake-lna", default="build/datasheet/wake_lna", help="--out folder of wake_fast_lna at the corners")
    parser.add_argument("--to", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    to = Path(args.to)
    to.mkdir(parents=True, exist_ok=True)
    try:
        plot_wake_corners(args.wake, to)
        plot_join(args.wake_lna, to)
        plot_iout_vs_supply(args.supply, to)
        plot_iout_vs_temperature(args.temp, to)
        plot_compliance(args.compliance, to)
        plot_noise(args.noise, to)
        plot_trim_transfer(args.transfer, to)
        if args.drift:
            plot_drift(args.drift, to)
        if args.ripple:
            plot_ripple(args.ripple, to)
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
