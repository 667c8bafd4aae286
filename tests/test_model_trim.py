"""Tests of the model trim bench's reading of the search result."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_trim  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_found_code_is_read():
    text = "trim_trial 64 at 289917 ns\ntrim_model code 62 error 0 cycles 7258\n"
    assert model_trim.read_result(text) == 62


@pytest.mark.parametrize("text", [
    "",
    "trim_trial 64 at 289917 ns\n",
    "trim_model code 62 error 1 cycles 7258\n",
    "trim_model code 0 error 0 cycles 7258\n",
    "trim_model code 127 error 0 cycles 7258\n",
    "trim_model code sixty error 0 cycles 7258\n",
    "trim_model code 62 error 0 cycles 7258\ntrim_model code 63 error 0 cycles 7258\n",
])
def test_missing_failed_or_garbled_result_fails(text):
    with pytest.raises(BenchError):
        model_trim.read_result(text)
