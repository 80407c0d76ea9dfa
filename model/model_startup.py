#!/usr/bin/env python3
"""model_startup: fits the real-number model from block runs at the corner, runs it through a wake on the 20 ns
ramp, and compares its core start-up time with the whole circuit's on the same ramp."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
from figures import BadWaveform, read_waveforms, wake_figures  # noqa: E402

RTL = [HERE / "wake_tb.sv", HERE / "maiden_bias_model.sv", ROOT / "rtl" / "mb_sar.sv"]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class RunFailed(Exception):
    pass


def flatten(path):
    """The text of a deck fragment with its relative includes inlined and $ROOT set, as signoff builds a run."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = INCLUDE.match(line)
        if found and not Path(found.group(1)).is_absolute():
            lines.append(flatten(Path(path).parent / found.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def simulate(folder, name, title, body, parameters=None):
    """Runs one deck with signoff's header and netlist for this corner; fails on any ngspice error."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    params = "".join(f".param {key}={value:.6e}\n" for key, value in (parameters or {}).items())
    deck = f"{title}\n.include {header}\n.include {netlist}\n{params}{body}\n.end\n"
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RunFailed(f"ngspice failed on {name}.sp (exit {result.returncode}); see {log}")
    return log


def run_model(folder, parameters, vdd):
    (folder / "model_params.vh").write_text(
        "// Written by model/model_startup.py from the block runs of this folder\n" + fit.defparams(parameters, "dut"))
    compiled = folder / "model_wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFITTED", f"-I{folder}", f"-I{HERE}", f"-Pwake_tb.VDD={vdd}", "-o", str(compiled),
                    *map(str, RTL)], check=True, cwd=folder)
    with open(folder / "model_wake.log", "w") as output:
        subprocess.run(["vvp", "-n", str(compiled)], check=True, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return fit.model_wake_figures(read_waveforms(folder / "model_wake.txt"))


def fit_blocks(folder, vdd):
    """The model's values from block runs in folder, each fitted before the next that needs its values."""
    decks = HERE / "decks"
    parameters = {}
    simulate(folder, "startup", "Start-up block for the model fit", flatten(decks / "startup.spice"))
    parameters.update(fit.fit_startup(read_waveforms(folder / "startup.txt"), vdd))

    stand_in = {"c_kick": parameters["C_KICK"], "c_start": parameters["C_START"]}
    simulate(folder, "core", "Core block for the model fit", flatten(decks / "core.spice"), stand_in)
    parameters.update(fit.fit_core(read_waveforms(folder / "core.txt"), parameters["V_INJECT"]))

    simulate(folder, "trim", "Trim array for the model fit", flatten(decks / "trim.spice"))
    parameters.update(fit.fit_trim(read_waveforms(folder / "trim.txt")))

    simulate(folder, "mirror", "Mirror block for the model fit", flatten(decks / "mirror.spice"),
             {"i_trim": fit.MIRROR_CURRENT})
    parameters.update(fit.fit_mirror(read_waveforms(folder / "mirror.txt"), fit.MIRROR_CURRENT))

    simulate(folder, "join", "Mirror in the high range for the model fit", flatten(decks / "join.spice"),
             {"i_trim": fit.MIRROR_CURRENT})
    parameters.update(fit.fit_join(read_waveforms(folder / "join.txt")))

    log = simulate(folder, "comparator", "Comparator block for the model fit",
                   flatten(ROOT / "benches" / "comparator_offset_parts.spice"))
    parameters.update(fit.read_offset(log))
    return parameters


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = fit_blocks(folder, vdd)

    # The model, then the whole circuit on the same ramp as the reference
    model = run_model(folder, parameters, vdd)
    simulate(folder, "reference", "Whole circuit on the 20 ns ramp, reference for the model",
             ".param ramp=20n range_level=0\n" + flatten(ROOT / "benches" / "wake_run.spice"))
    transistors = wake_figures(read_waveforms(folder / "wake.txt"))

    figures = {
        "startup_err_pct": fit.startup_error_pct(model["core_start_us"], transistors["core_start_us"]),
        "model_start_us": model["core_start_us"],
        "transistor_start_us": transistors["core_start_us"],
        "model_i_startup_na": model["i_startup_na"],
        "model_iout_ua": model["iout_ua"],
        "transistor_iout_ua": transistors["iout_ua"],
        "model_code": model["code"],
        "transistor_code": transistors["code"],
        "model_t_done_us": model["t_done_us"],
        "fit_i_pullup_na": parameters["I_PULLUP"] * 1e9,
        "fit_v_pullup_v": parameters["V_PULLUP"],
        "fit_c_kick_ff": parameters["C_KICK"] * 1e15,
        "fit_c_start_ff": parameters["C_START"] * 1e15,
        "fit_tau_stack_us": parameters["TAU_STACK"] * 1e6,
        "fit_v_inject_v": parameters["V_INJECT"],
        "fit_i_core_ua": parameters["I_CORE"] * 1e6,
        "fit_t_core_delay_us": parameters["T_CORE_DELAY"] * 1e6,
        "fit_tau_core_us": parameters["TAU_CORE"] * 1e6,
        "fit_trim_gain": parameters["TRIM_GAIN"],
        "fit_half_unit_lsb": parameters["HALF_UNIT"],
        "fit_copy_gain": parameters["COPY_GAIN"],
        "fit_mirror_exponent": parameters["MIRROR_EXPONENT"],
        "fit_tau_mirror_ns": parameters["TAU_MIRROR"] * 1e9,
        "fit_tau_join_ns": parameters["TAU_JOIN"] * 1e9,
        "fit_c_sense_chip_pf": parameters["C_SENSE_CHIP"] * 1e12,
        "fit_offset_mv": parameters["OFFSET"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadWaveform, RunFailed, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
