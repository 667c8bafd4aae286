"""Tests of the trim logic benches' parameter scaling and output reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402
import reset_test  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def corner_values(text):
    name, vdd, temp = logic_bench.read_corner(text)
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] not in ("#", "corner") and float(fields[1]) == vdd \
                and float(fields[2]) == temp:
            values[fields[0]] = float(fields[3])
    return values


def frequency_at_code_64(text):
    # the model's half-period at its corner, where code 64 runs on the base current alone
    values = corner_values(text)
    current = values["i_base"]
    charge = values["c_eff"] * values["r_thr"] * values["i_thr"]
    delay = values["td_a"] + values["td_b"] * values["c_eff"] / current
    return 0.5 / (charge / current + delay)


def test_corner_line_gives_supply_and_temperature():
    assert logic_bench.read_corner(read_case("model_params_tt.txt")) == ("tt", 1.2, 27.0)
    assert logic_bench.read_corner(read_case("model_params_slow.txt")) == ("slow", 1.08, 0.0)
    assert logic_bench.read_corner(read_case("model_params_fast.txt")) == ("fast", 1.32, 70.0)


@pytest.mark.parametrize("factor", [0.96, 1.04, 0.23, 1.6])
def test_scaling_moves_the_frequency_by_its_factor(factor):
    text = read_case("model_params_tt.txt")
    scaled = logic_bench.scale_frequency(text, factor, "tt")
    ratio = frequency_at_code_64(scaled) / frequency_at_code_64(text)
    assert ratio == pytest.approx(factor, rel=1e-8)


def test_scaling_keeps_the_corner_and_the_currents():
    text = read_case("model_params_slow.txt")
    scaled = logic_bench.scale_frequency(text, 1.04, "slow")
    assert logic_bench.read_corner(scaled) == ("slow", 1.08, 0.0)
    before, after = corner_values(text), corner_values(scaled)
    assert set(before) == set(after)
    for name in before:
        if name not in logic_bench.PERIOD_QUANTITIES:
            assert after[name] == before[name]
    assert scaled.splitlines()[0].startswith("# frequency scaled by 1.04")


def test_scaling_fails_without_a_period_quantity():
    text = "\n".join(line for line in read_case("model_params_tt.txt").splitlines()
                     if not line.startswith("td_a"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.scale_frequency(text, 1.04, "tt")


@pytest.mark.parametrize("text", [
    "c_eff 1.2 27 2e-12\ntd_a 1.2 27 3.5e-07\n",
    "corner tt 1.2\nc_eff 1.2 27 2e-12\ntd_a 1.2 27 3.5e-07\n",
    "corner tt 1.2 27\ncorner slow 1.08 0\nc_eff 1.2 27 2e-12\ntd_a 1.2 27 3.5e-07\n",
    "corner tt 1.2 27\nc_eff 1.2 27 two\ntd_a 1.2 27 3.5e-07\n",
    "corner tt 1.2 27\nc_eff 1.2 27\ntd_a 1.2 27 3.5e-07\n",
    "",
])
def test_garbled_parameter_sets_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.scale_frequency(text, 1.04, "garbled")


def test_factor_must_be_positive():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.scale_frequency(read_case("model_params_tt.txt"), 0.0, "tt")


def test_passing_case_reads_no_failures():
    failures, misses, summaries = logic_bench.parse_case(read_case("logic_case_pass.txt"), "tt")
    assert (failures, misses) == (0, [])
    assert summaries == ["search: done after 8 of 8 steps with result 62, "
                         "the keep rule of the first seven windows gives 62"]


def test_failing_case_lists_its_misses():
    failures, misses, _ = logic_bench.parse_case(read_case("logic_case_misses.txt"), "count_1026")
    assert failures == 3
    assert misses[0].startswith("search step 1: trial 96 with 1026 edges was cleared")
    assert misses[1] == "search: the keep rule gives 95, expected 96"
    assert misses[2] == "search: result 95, expected 96"


def test_failure_count_must_match_the_misses():
    text = read_case("logic_case_misses.txt").replace("failures 3", "failures 2")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(text, "count_1026")


@pytest.mark.parametrize("name, case", [
    ("fast", "logic_case_truncated.txt"),
    ("tt", "logic_case_vvp_error.txt"),
    ("slow", "logic_case_pass.txt"),
])
def test_broken_case_output_fails(name, case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(read_case(case), name)


def test_empty_case_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case("", "tt")


def test_reset_test_adds_up_its_phases():
    unknown, phases = reset_test.parse_reset(read_case("reset_test_good.txt"))
    assert unknown == 2
    assert phases[1] == ("floating inputs after a search", 2, ["done", "code"])
    assert [count for _, count, _ in phases] == [0, 2, 0]


def test_reset_test_figure_must_match_its_phases():
    text = read_case("reset_test_good.txt").replace("unknown_outputs = 2", "unknown_outputs = 0")
    with pytest.raises(logic_bench.BenchError):
        reset_test.parse_reset(text)


def test_reset_phase_must_list_what_it_counts():
    text = read_case("reset_test_good.txt").replace("2 unknown outputs: done code",
                                                    "2 unknown outputs: done")
    with pytest.raises(logic_bench.BenchError):
        reset_test.parse_reset(text)


@pytest.mark.parametrize("text", [
    read_case("reset_test_missing_phase.txt"),
    read_case("reset_test_good.txt").replace("unknown_outputs = 2\n", ""),
    read_case("reset_test_good.txt") + "unknown_outputs = 2\n",
    read_case("reset_test_good.txt").replace("unknown_outputs = 2", "unknown_outputs = two"),
    "",
])
def test_broken_reset_output_fails(text):
    with pytest.raises(logic_bench.BenchError):
        reset_test.parse_reset(text)
