"""The model's committed defaults against a fresh fit at tt, and the reader and comparison behind that check."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
import model_startup  # noqa: E402
from figures import BadWaveform  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARY = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCKS = ["mb_core", "mb_startup", "mb_trim", "mb_mirror", "mb_comparator"]
KIT_CELLS = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_1"]
TOLERANCE = 0.005
# C_SENSE_CHIP sits beside the bench's 3 pF and the offset beside 0.6 V, and either can fit near zero, so they
# get absolute floors: 0.5% of 3 pF, and a microvolt.
FLOORS = {"C_SENSE_CHIP": 0.005 * 3e-12, "OFFSET": 1e-6}
# signoff's own simulator settings; ngbehavior=hsa is what the kit's netlists are written for
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def section(text, name):
    """Lines of one .lib section of the kit's library."""
    found = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise BadWaveform(f"no section {name} in the kit's library")
    return found.group(1).splitlines()


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise BadWaveform(f"no subcircuit {name} in the kit's cells")
    return found.group(0)


@pytest.fixture(scope="module")
def tt_fit(tmp_path_factory):
    """The block runs of model_startup at tt on the schematic, with the kit's tt section loaded directly, as
    signoff loads it, because a .lib call costs seconds a deck."""
    if not (LIBRARY.is_file() and CELLS.is_file()):
        pytest.fail(f"{LIBRARY} or {CELLS} is missing: the fit cannot run without the kit")
    folder = tmp_path_factory.mktemp("tt_fit")
    header = ["* tt"]
    for line in section(LIBRARY.read_text(), "tt"):
        found = re.match(r"^\.include\s+(\S+)", line)
        header.append(f".include {LIBRARY.parent / found.group(1)}" if found else line)
    header += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    kit = CELLS.read_text()
    netlist = [(ROOT / "cells" / f"{block}.spice").read_text() for block in BLOCKS]
    netlist += [subcircuit(kit, cell) for cell in KIT_CELLS]
    (folder / "cells.spice").write_text("\n".join(netlist) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    try:
        return model_startup.fit_blocks(folder, 1.8)
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def test_committed_defaults_are_the_tt_fit(tt_fit):
    defaults = fit.model_defaults(ROOT / "model" / "maiden_bias_model.sv")
    stale = fit.stale_defaults(defaults, tt_fit, TOLERANCE, FLOORS)
    assert not stale, "\n".join(f"{name}: committed {defaults.get(name)!r}, fitted {tt_fit[name]:.4e}" for name in stale)


def test_tt_fit_has_a_plain_ratio_mirror(tt_fit):
    # The copy's W and L match the diode's, so the fit must find the transfer a ratio
    assert tt_fit["COPY_GAIN"] == pytest.approx(3.99, rel=0.01)
    assert tt_fit["MIRROR_EXPONENT"] == pytest.approx(1.0, abs=0.01)


MODEL_TEXT = """module m #(
    parameter real I_CORE          = 1.001e-5,   // A
    parameter real OFFSET          = -3.1e-5,    // V
    parameter real STEP_NS         = 5.0,
    parameter int unsigned WAIT_CYCLES = 10
) ();
endmodule
"""


def test_defaults_read_with_sign_and_exponent(tmp_path):
    path = tmp_path / "model.sv"
    path.write_text(MODEL_TEXT)
    assert fit.model_defaults(path) == {"I_CORE": 1.001e-5, "OFFSET": -3.1e-5, "STEP_NS": 5.0}


@pytest.mark.parametrize("text", ["", "module m;\nendmodule\n",
                                  "module m #(\n    parameter real I_CORE = ten,\n) ();\n"])
def test_defaults_reject_a_garbled_model(tmp_path, text):
    path = tmp_path / "model.sv"
    path.write_text(text)
    with pytest.raises(BadWaveform):
        fit.model_defaults(path)


def test_defaults_reject_a_missing_model(tmp_path):
    with pytest.raises(BadWaveform):
        fit.model_defaults(tmp_path / "absent.sv")


FITTED = {"I_CORE": 1.0e-5, "OFFSET": 3e-5, "C_SENSE_CHIP": 0.0}


def test_matching_defaults_pass():
    defaults = {"I_CORE": 1.004e-5, "OFFSET": 3.01e-5, "C_SENSE_CHIP": 1e-14, "STEP_NS": 5.0}
    assert fit.stale_defaults(defaults, FITTED, TOLERANCE, FLOORS) == []


@pytest.mark.parametrize("name, value", [("I_CORE", 2.0e-5), ("I_CORE", 0.5e-5), ("I_CORE", 1.006e-5),
                                         ("I_CORE", -1.0e-5), ("OFFSET", -3e-5), ("C_SENSE_CHIP", 3e-14)])
def test_a_stale_default_is_named(name, value):
    defaults = {**FITTED, name: value}
    assert fit.stale_defaults(defaults, FITTED, TOLERANCE, FLOORS) == [name]


def test_a_missing_default_is_named():
    defaults = {"I_CORE": 1.0e-5, "C_SENSE_CHIP": 0.0}
    assert fit.stale_defaults(defaults, FITTED, TOLERANCE, FLOORS) == ["OFFSET"]
