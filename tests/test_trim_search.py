"""Tests of the trim search bench's log reading and replay."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_search  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_good_log_gives_its_code_and_error():
    steps, probe, (final_code, final_hz) = trim_search.parse_log(read_case("trim_log_good.txt"))
    assert trim_search.check_search(steps, probe, final_code) == 55
    assert trim_search.error_pct(final_hz) == pytest.approx(0.24109, abs=1e-4)


def test_probe_below_can_give_the_upper_code():
    # the seventh trial 55 was cleared, so the probe is 54, and 1019 and 1027 sum below 2048
    steps, probe, (final_code, _) = trim_search.parse_log(read_case("trim_log_upper_nearer.txt"))
    assert probe["trial"] == 54
    assert trim_search.check_search(steps, probe, final_code) == 55


@pytest.mark.parametrize("lower, upper, expected", [
    (1020, 1027, True),
    (1022, 1027, False),
    (1021, 1027, False),
    (1024, 1030, False),
    (1017, 1024, True),
    (900, 1100, True),
    (995, 1100, False),
])
def test_nearer_rule(lower, upper, expected):
    # a tie (1021 and 1027) keeps the lower code; offsets clip at -32 and +31
    assert trim_search.upper_is_nearer(lower, upper) is expected


def test_flipped_probe_decision_fails():
    text = read_case("trim_log_good.txt").replace("count 1028 upper 0", "count 1028 upper 1")
    steps, probe, (final_code, _) = trim_search.parse_log(text.replace("trim_final code 55", "trim_final code 56"))
    with pytest.raises(trim_search.SearchError):
        trim_search.check_search(steps, probe, final_code)


def test_probe_of_the_wrong_neighbour_fails():
    text = read_case("trim_log_good.txt").replace("trim_probe trial 56", "trim_probe trial 54")
    steps, probe, (final_code, _) = trim_search.parse_log(text)
    with pytest.raises(trim_search.SearchError):
        trim_search.check_search(steps, probe, final_code)


def test_missing_probe_fails():
    text = "\n".join(line for line in read_case("trim_log_good.txt").splitlines()
                     if not line.startswith("trim_probe"))
    with pytest.raises(trim_search.SearchError):
        trim_search.parse_log(text)


@pytest.mark.parametrize("last_trial, last_keep, probe_trial", [(127, 1, 128), (1, 0, 0)])
def test_search_at_the_span_ends_fails(last_trial, last_keep, probe_trial):
    bits = [(64 >> index) for index in range(7)]
    keep = 1 if last_trial == 127 else 0
    steps = []
    code = 0
    for index, bit in enumerate(bits):
        trial = code + bit
        step_keep = last_keep if index == 6 else keep
        freq = (1000 if step_keep else 1040) * 32.0 + 16.0
        steps.append({"index": index, "trial": trial, "freq_hz": freq,
                      "count": trim_search.window_count(freq), "keep": step_keep})
        code += bit * step_keep
    probe = {"trial": probe_trial, "freq_hz": 1030 * 32.0 + 16.0, "count": 1030, "upper": 0}
    with pytest.raises(trim_search.SearchError):
        trim_search.check_search(steps, probe, code)


def test_error_sign_follows_frequency():
    assert trim_search.error_pct(32768 * 1.003) == pytest.approx(0.3)
    assert trim_search.error_pct(32768 * 0.997) == pytest.approx(-0.3)


def test_keep_rule_boundary():
    # count 1026 is kept, 1027 is not; the count is floor(f * 1024 / 32768)
    assert trim_search.window_count(1026 * 32.0 + 31.9) == 1026
    assert trim_search.window_count(1027 * 32.0) == 1027
    assert trim_search.window_count(2 * 32768.0) == 2048


def test_flipped_decision_fails():
    steps, probe, (final_code, _) = trim_search.parse_log(read_case("trim_log_flipped.txt"))
    with pytest.raises(trim_search.SearchError):
        trim_search.check_search(steps, probe, final_code)


def test_final_code_must_match_replay():
    steps, probe, _ = trim_search.parse_log(read_case("trim_log_good.txt"))
    with pytest.raises(trim_search.SearchError):
        trim_search.check_search(steps, probe, 56)


def test_garbled_log_fails():
    with pytest.raises(trim_search.SearchError):
        trim_search.parse_log(read_case("trim_log_garbled.txt"))


def test_missing_final_fails():
    with pytest.raises(trim_search.SearchError):
        trim_search.parse_log(read_case("trim_log_no_final.txt"))


def test_empty_log_fails():
    with pytest.raises(trim_search.SearchError):
        trim_search.parse_log("")


def test_edge_poll_failures_are_not_errors():
    log = ("Error: measure  edge_check  when(WHEN) : out of interval\n"
           "trim_step 0 trial 64 freq_hz 3.3e4 count 1031 keep 0\n")
    assert trim_search.simulator_errors(log) == []


def test_other_errors_are_kept():
    log = ("Error: measure  edge_check  when(WHEN) : out of interval\n"
           "Error: measure  tb  when(WHEN) : out of interval\n"
           "error: timestep too small\n")
    assert trim_search.simulator_errors(log) == [
        "Error: measure  tb  when(WHEN) : out of interval",
        "error: timestep too small",
    ]


def test_step_progress_names_code_frequency_and_verdict():
    line = "trim_step 0 trial 64 freq_hz 33120.5 count 1034 keep 0"
    text = trim_search.describe_step(line)
    assert "step 1 of 7" in text and "code 64" in text
    assert "33.1205 kHz" in text and "count 1034" in text and "cleared" in text
    assert "kept" in trim_search.describe_step("trim_step 6 trial 57 freq_hz 32700 count 1021 keep 1")


def test_probe_progress_names_its_verdict():
    text = trim_search.describe_step("trim_probe trial 56 freq_hz 32902.4 count 1028 upper 0")
    assert "probe" in text and "code 56" in text and "lower code nearer" in text
    assert "upper code nearer" in trim_search.describe_step("trim_probe trial 54 freq_hz 32625 count 1019 upper 1")


def test_step_progress_ignores_other_lines():
    assert trim_search.describe_step("trim_final code 57 freq_hz 32790") is None
    assert trim_search.describe_step("edge_check = 1.2e-4") is None


def test_streaming_run_keeps_the_whole_output(tmp_path):
    script = tmp_path / "fake.sh"
    script.write_text("echo 'trim_step 0 trial 64 freq_hz 33000 count 1031 keep 0'\necho done\nexit 3\n")
    log = tmp_path / "run.log"
    output = trim_search.run_streaming(["bash", str(script)], tmp_path, log)
    assert output.returncode == 3
    assert output.text.splitlines() == ["trim_step 0 trial 64 freq_hz 33000 count 1031 keep 0", "done"]
    assert log.read_text() == output.text
