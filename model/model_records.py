#!/usr/bin/env python3
"""Long records of the real-number model that CI does not make: the clock range of a calibration, the trim
transfer over all 256 codes, and calibration over temperature from fits at each temperature."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
from figures import BadWaveform, read_waveforms  # noqa: E402

READY_LIMIT_US = 30.0
CLOCKS_MHZ = (0.5, 0.85, 0.9, 0.95, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0, 2.5, 3.0)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def model_wake(folder, fitted, period_ns):
    """One wake of the model with the fitted values in folder fitted, at the fit's own supply."""
    params = Path(fitted) / "model_params.vh"
    found = re.search(r"^defparam dut\.VDD_FIT = (\S+);$", params.read_text() if params.is_file() else "", re.MULTILINE)
    if not found:
        raise BadWaveform(f"{params} holds no fit")
    compiled = folder / "wake.vvp"
    rtl = [HERE / "wake_tb.sv", HERE / "maiden_bias_model.sv", ROOT / "rtl" / "mb_sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-DFITTED", f"-I{fitted}", f"-I{HERE}", f"-Pwake_tb.VDD={found.group(1)}",
                    f"-Pwake_tb.PERIOD_NS={period_ns}", "-Pwake_tb.AFTER_US=60", "-o", str(compiled), *map(str, rtl)],
                   check=True)
    subprocess.run(["vvp", "-n", str(compiled)], check=True, cwd=folder, stdout=subprocess.DEVNULL)
    return fit.model_wake_figures(read_waveforms(folder / "model_wake.txt"))


def clock_range(results, reference_code):
    """The span of clock frequencies around 1 MHz, unbroken, at which the search ends on the reference code within
    the ready limit. results holds (MHz, figures or None) pairs."""
    ordered = sorted(results, key=lambda pair: pair[0])
    good = [figures is not None and figures["code"] == reference_code and figures["t_done_us"] <= READY_LIMIT_US
            for _, figures in ordered]
    middle = next((index for index, (mhz, _) in enumerate(ordered) if mhz == 1.0), None)
    if middle is None or not good[middle]:
        raise BadWaveform("the search does not calibrate within the limit at 1 MHz")
    low = high = middle
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(ordered) - 1 and good[high + 1]:
        high += 1
    return ordered[low][0], ordered[high][0]


def clock_record(corners):
    """The clock sweep at each corner's fit; the range is the one that every corner holds."""
    lines = ["| Corner | Clock (MHz) | Code | Done after the crossing (us) | Output (uA) |", "|---|---|---|---|---|"]
    ranges = []
    for corner, fitted in corners:
        results = []
        with tempfile.TemporaryDirectory() as folder:
            for mhz in CLOCKS_MHZ:
                try:
                    figures = model_wake(Path(folder), fitted, 1000.0 / mhz)
                except BadWaveform as error:
                    figures = None
                    lines.append(f"| {corner} | {mhz:g} | none | {error} | |")
                else:
                    lines.append(f"| {corner} | {mhz:g} | {figures['code']:.0f} | {figures['t_done_us']:.2f} "
                                 f"| {figures['iout_ua']:.3f} |")
                results.append((mhz, figures))
        reference = dict(results)[1.0]
        if reference is None:
            raise BadWaveform(f"the model did not calibrate at 1 MHz at {corner}")
        ranges.append(clock_range(results, reference["code"]))
    return lines, max(low for low, _ in ranges), min(high for _, high in ranges)


def corner_fits(folder):
    """The folders of model_startup runs at tt, ss_cold and ff_hot under folder."""
    fits = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        found = [path.parent for path in Path(folder).rglob("model_params.vh") if path.parent.name == corner]
        if len(found) != 1:
            raise BadWaveform(f"{len(found)} model_startup runs at {corner} under {folder}, not one")
        fits.append((corner, found[0]))
    return fits


def temperature_record(folder):
    """Model and transistor figures of each model_startup run under folder, by temperature."""
    rows = []
    for log in sorted(Path(folder).rglob("command.log")):
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        found = re.search(r"temp[=_]?(-?\d+)", str(log.parent.relative_to(folder)))
        if not found or "startup_err_pct" not in figures:
            raise BadWaveform(f"{log} is not a model_startup run at a named temperature")
        rows.append((int(found.group(1)), figures))
    if not rows:
        raise BadWaveform(f"no model_startup run under {folder}")
    return sorted(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="folder of signoff sim model_startup at the three corners")
    parser.add_argument("--temperature", required=True, help="folder of signoff sim model_startup --at temp=...")
    parser.add_argument("--corners-command", required=True, help="the command that made the corner runs")
    parser.add_argument("--temperature-command", required=True, help="the command that made the temperature runs")
    args = parser.parse_args(argv)
    try:
        clock_lines, low, high = clock_record(corner_fits(args.corners))
        temperatures = temperature_record(args.temperature)
    except (BadWaveform, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("# Records of the real-number model\n")
    print("Written by model/model_records.py (make model-records). These records are longer than CI can run on the")
    print("transistors, so they come from the model, fitted from block runs as model_startup fits it.\n")
    print("## Clock range\n")
    print("The model, fitted at each corner, woke on the 20 ns ramp at each clock frequency of the table (the fits")
    print(f"from `{args.corners_command}`). The search ends on the corner's 1 MHz code with done within")
    print(f"{READY_LIMIT_US:g} us of the crossing at every corner from {low:g} MHz to {high:g} MHz. Only the frequencies")
    print("in the table were run, and the table shows where each corner leaves its 1 MHz code.\n")
    print("\n".join(clock_lines))
    print("\n## Calibration over temperature\n")
    print(f"Each row is one model_startup run at tt: block runs at that temperature, the fit, the model, and the")
    print(f"whole circuit on the 20 ns ramp. Made by `{args.temperature_command}`.\n")
    print("| Temperature (C) | Core (uA) | Model code | Transistor code | Model output (uA) | Transistor output (uA) | Start-up error (%) |")
    print("|---|---|---|---|---|---|---|")
    for temp, figures in temperatures:
        print(f"| {temp} | {figures['fit_i_core_ua']:.3f} | {figures['model_code']:.0f} | {figures['transistor_code']:.0f} "
              f"| {figures['model_iout_ua']:.3f} | {figures['transistor_iout_ua']:.3f} | {figures['startup_err_pct']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
