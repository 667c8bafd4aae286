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
