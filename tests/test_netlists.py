"""Committed netlists against the scripts that type them out."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("block", ["trimosc_bias", "trimosc_dac"])
def test_netlist_matches_its_script(block, tmp_path):
    written = tmp_path / f"{block}.spice"
    print(f"typing out {block}")
    subprocess.run([sys.executable, str(ROOT / "spice" / f"{block}.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "spice" / f"{block}.spice").read_text()


def device_sizes(path, names):
    """Return the parameters after the model name of each named device, keyed by its lower-case name."""
    sizes = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            model = next(i for i, field in enumerate(fields) if field.startswith("sg13_"))
            sizes[fields[0].lower()] = fields[model:]
    return sizes


# The model's core bench drives the core from its own copy of the ramp mirror and cascode bias.
MIRROR_COPY = {"xfr1": "xpr1", "xfr1c": "xpr1c", "xfr2": "xpr2", "xfr2c": "xpr2c", "xfr3": "xpr1",
               "xfr3c": "xpr1c", "xfrd": "xprd", "xfgp1": "xgp1", "xfgp2": "xgp2"}


def test_model_core_mirror_matches_the_bias_block():
    copy = device_sizes(ROOT / "benches" / "model_core.spice", set(MIRROR_COPY))
    block = device_sizes(ROOT / "spice" / "trimosc_bias.spice", set(MIRROR_COPY.values()))
    assert set(copy) == set(MIRROR_COPY)
    for device, original in MIRROR_COPY.items():
        print(f"comparing {device} with {original}")
        assert copy[device] == block[original], device
