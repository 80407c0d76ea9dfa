"""The model's committed defaults against a fresh fit at tt, and the reader and comparison behind that check."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import fit  # noqa: E402
from figures import BadWaveform  # noqa: E402

TOLERANCE = 0.005
# C_SENSE_CHIP sits beside the bench's 3 pF and the offset beside 0.6 V, and either can fit near zero, so they
# get absolute floors: 0.5% of 3 pF, and a microvolt.
FLOORS = {"C_SENSE_CHIP": 0.005 * 3e-12, "OFFSET": 1e-6}


@pytest.fixture(scope="module")
def tt_fit(tmp_path_factory):
    """The fit that model_startup writes at tt, run through signoff as CI runs it, on the drawn blocks' extracted
    netlists (make test builds their views first)."""
    folder = tmp_path_factory.mktemp("tt_fit")
    command = ["signoff", "sim", "signoff/maiden_bias.toml", "model_startup", "--corner", "tt", "--samples", "0",
               "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return fit.read_defparams(folder / "spec" / "model_startup" / "tt" / "model_params.vh")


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


def test_defparams_read_back_what_defparams_wrote(tmp_path):
    path = tmp_path / "model_params.vh"
    path.write_text("// a comment line\n" + fit.defparams({"I_CORE": 1.0009e-5, "OFFSET": -3.1e-5}, "dut"))
    assert fit.read_defparams(path) == {"I_CORE": 1.0009e-5, "OFFSET": -3.1e-5}


@pytest.mark.parametrize("text", ["", "// only a comment\n", "defparam dut.I_CORE = ten;\n",
                                  "defparam dut.I_CORE = 1e-5;\nparameter real X = 1;\n"])
def test_defparams_reject_a_garbled_file(tmp_path, text):
    path = tmp_path / "model_params.vh"
    path.write_text(text)
    with pytest.raises(BadWaveform):
        fit.read_defparams(path)


def test_defparams_reject_a_missing_file(tmp_path):
    with pytest.raises(BadWaveform):
        fit.read_defparams(tmp_path / "absent.vh")
