import os
import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "copies_known_devices.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: the copies cannot be checked without the kit")
    folder = tmp_path_factory.mktemp("copies")
    results = {}
    for vgate, vdrain in ((0.7, 0.35), (0.9, 0.05)):
        deck = folder / "copies.sp"
        deck.write_text(f"copies\n.lib {LIBRARY} tt\n.param vgate={vgate} vdrain={vdrain}\n.include {CASE}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
        results[(vgate, vdrain)] = {name: float(value) for name, value in found.items()}
    return results


@pytest.mark.parametrize("bias", [(0.7, 0.35), (0.9, 0.05)])
def test_nfet_copy_gives_the_device_vds_and_vdsat(copies, bias):
    figures = copies[bias]
    assert figures["n_copy_vds"] == pytest.approx(figures["n_vds"], rel=1e-6)
    assert figures["n_copy_vds"] == pytest.approx(bias[1], rel=1e-6)
    assert figures["n_copy_vdsat"] == pytest.approx(figures["n_vdsat"], rel=1e-6)
    assert figures["n_vdsat"] > 0.02


def test_nfet_copy_in_triode_keeps_a_negative_margin(copies):
    figures = copies[(0.9, 0.05)]
    assert figures["n_copy_vds"] - figures["n_copy_vdsat"] < 0


def test_pfet_copy_gives_the_device_vds_and_vdsat(copies):
    """The pfet's drain sits 0.9 V below its source; the model reports that as a magnitude."""
    figures = copies[(0.7, 0.35)]
    assert figures["p_copy_vds"] == pytest.approx(figures["p_vds"], rel=1e-6)
    assert abs(figures["p_copy_vds"]) == pytest.approx(0.9, rel=1e-6)
    assert figures["p_copy_vdsat"] == pytest.approx(figures["p_vdsat"], rel=1e-6)


def test_resistor_copy_carries_the_core_current(copies):
    figures = copies[(0.7, 0.35)]
    assert figures["r_copy_current"] == pytest.approx(figures["r_current"], rel=1e-6)
    assert 8e-6 < figures["r_copy_current"] < 12e-6
