#!/usr/bin/env python3
"""Electrical characteristics of the Maiden-bias datasheet, from the run folders of one signoff run. Writes the
table between the markers of doc/datasheet.md."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BEGIN = "<!-- characteristics: written by tools/datasheet_table.py from a signoff run -->"
END = "<!-- end of characteristics -->"


class BadRun(Exception):
    pass


def printed(folder):
    """The figures that one run printed as 'name = number' in its logs, the last of each name."""
    figures = {}
    logs = [Path(folder, name) for name in LOGS if Path(folder, name).is_file()]
    if not logs:
        raise BadRun(f"{folder} holds no log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def figure(run, bench, corner, name):
    """One figure of the nominal run of bench at corner."""
    folder = Path(run, "spec", bench, corner)
    if not folder.is_dir():
        raise BadRun(f"{folder} is missing")
    figures = printed(folder)
    if name not in figures or not math.isfinite(figures[name]):
        raise BadRun(f"{folder} printed no {name}")
    return figures[name]


def samples(run, bench, corner, name):
    """The figure of every mismatch sample of bench at corner."""
    folders = sorted(Path(run, "spec", bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise BadRun(f"no mismatch sample of {bench} at {corner} under {run}")
    values = []
    for folder in folders:
        figures = printed(folder)
        if name not in figures or not math.isfinite(figures[name]):
            raise BadRun(f"{folder} printed no {name}")
        values.append(figures[name])
    return values


def spread(values, digits):
    """Mean, sigma and range of samples, as one cell."""
    if len(values) < 2:
        raise BadRun("a spread needs two samples or more")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return (f"{mean:.{digits}f} ± {sigma:.{digits}f} ({min(values):.{digits}f} to {max(values):.{digits}f}, "
            f"{len(values)} samples)")


def table(run):
    rows = []

    def nominal(label, bench, name, digits, source):
        cells = [f"{figure(run, bench, corner, name):.{digits}f}" for corner in CORNERS]
        rows.append((label, *cells, source))

    def mismatch(label, bench, name, digits, source):
        cells = [spread(samples(run, bench, corner, name), digits) for corner in CORNERS]
        rows.append((label, *cells, source))

    both = "schematic and extracted"
    nominal("Output current after calibration, 20 ns ramp (uA)", "wake_fast", "iout_ua", 3, f"wake_fast, {both}")
    nominal("Output current after calibration, 20 us ramp (uA)", "wake_slow", "iout_ua", 3, f"wake_slow, {both}")
    nominal("Trim code reached", "wake_fast", "code", 0, f"wake_fast, {both}")
    mismatch("Output current after calibration under mismatch (uA)", "wake_fast", "iout_ua", 3, f"wake_fast, {both}")
    mismatch("Trim code reached under mismatch", "wake_fast", "code", 1, f"wake_fast, {both}")
    mismatch("Untrimmed output at code 128, under mismatch (uA)", "untrimmed", "iout_ua", 3, f"untrimmed, {both}")
    nominal("Output change, 1.62 to 1.98 V (%)", "line_reg", "iout_line_pct", 3, f"line_reg, {both}")
    nominal("Crossing to ready, 20 ns ramp (us)", "wake_fast", "t_ready_us", 2, f"wake_fast, {both}")
    nominal("Crossing to ready, 20 us ramp (us)", "wake_slow", "t_ready_us", 2, f"wake_slow, {both}")
    nominal("Supply current after calibration (uA)", "wake_fast", "idd_ua", 1, f"wake_fast, {both}")
    nominal("Output at code 64 against code/128 of code 128, code held (%)", "trim_transfer", "err_64_pct", 2,
            f"trim_transfer, {both}")
    nominal("Output at code 255 against code/128 of code 128, code held (%)", "trim_transfer", "err_255_pct", 2,
            f"trim_transfer, {both}")
    nominal("Core start-up time after the crossing (us)", "wake_fast", "core_start_us", 2, f"wake_fast, {both}")
    nominal("Core current, 2 ms ramp (uA)", "core_ramp", "i_core_ua", 3, "core_ramp, extracted")
    nominal("Start-up branch current once live (nA)", "core_ramp", "i_startup_na", 1, "core_ramp, extracted")
    mismatch("Comparator offset (mV)", "comparator_offset", "offset_mv", 2, f"comparator_offset, {both}")
    nominal("Comparator decision time, 1.2 mV overdrive (ns)", "comparator_decision", "decide_max_ns", 1,
            f"comparator_decision, {both}")
    nominal("Output current after calibration, range high, 20 ns ramp (uA)", "wake_fast_lna", "iout_ua", 2,
            f"wake_fast_lna, {both}")
    nominal("Output current after calibration, range high, 20 us ramp (uA)", "wake_slow_lna", "iout_ua", 2,
            f"wake_slow_lna, {both}")
    nominal("Crossing to ready, range high, 20 ns ramp (us)", "wake_fast_lna", "t_ready_us", 2, f"wake_fast_lna, {both}")
    nominal("Output 0.5 us after done over its final value, range high", "wake_fast_lna", "early_fraction", 3,
            f"wake_fast_lna, {both}")
    nominal("Supply current after calibration, range high (uA)", "wake_fast_lna", "idd_ua", 1, f"wake_fast_lna, {both}")
    mismatch("High-range output against ten times the calibrated copy, mirror alone, under mismatch (%)", "mirror_ratio",
             "ratio_err_pct", 3, f"mirror_ratio, {both}")
    nominal("Model start-up time (us)", "model_startup", "model_start_us", 2, "model_startup, model")
    nominal("Model start-up time against the transistors (%)", "model_startup", "startup_err_pct", 2,
            "model_startup, model against wake on the 20 ns ramp")
    nominal("Model start-up branch current (nA)", "model_startup", "model_i_startup_na", 1, "model_startup, model")
    nominal("Model trim code reached", "model_startup", "model_code", 0, "model_startup, model")

    lines = ["| Characteristic | tt | ss_cold | ff_hot | Run and netlist |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def replace_between(text, block):
    """text with the part between the markers replaced by block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise BadRun("the datasheet does not hold the characteristics markers once, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder of a signoff run of signoff/maiden_bias.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        path = Path(args.datasheet)
        if not path.is_file():
            raise BadRun(f"{path} is missing")
        path.write_text(replace_between(path.read_text(), table(args.run)))
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
