"""Tests of the clock edge measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import clockmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square_wave(edges, high=1.2, width=1e-9):
    """Rising edges at the given times, falling halfway between them."""
    times, values = [0.0], [0.0]
    for first, second in zip(edges, edges[1:] + [edges[-1] + (edges[-1] - edges[-2])]):
        fall = (first + second) / 2
        times += [first - width / 2, first + width / 2, fall - width / 2, fall + width / 2]
        values += [0.0, high, high, 0.0]
    return times, values


def test_known_startup_from_file():
    edges = clockmeas.clock_edges(CASES / "clock_startup.txt")
    assert edges[0] == pytest.approx(10.0005e-6, rel=1e-9)
    assert len(edges) == 7
    assert clockmeas.startup_time(edges) == pytest.approx(131.0005e-6, rel=1e-9)


def test_rising_edges_ignore_falling_edges():
    times, values = square_wave([10e-6, 40e-6, 70e-6, 100e-6])
    inverted = [1.2 - value for value in values]
    rising = clockmeas.rising_edges(times, values, 0.6, 0.12)
    falling_as_rising = clockmeas.rising_edges(times, inverted, 0.6, 0.12)
    assert rising == pytest.approx([10e-6, 40e-6, 70e-6, 100e-6])
    assert falling_as_rising[0] == pytest.approx(25e-6)


def test_late_excursion_moves_startup():
    edges = [0.0]
    for period in [40, 30.5, 30.5, 32, 30.5, 30.5, 30.5, 30.5]:
        edges.append(edges[-1] + period * 1e-6)
    # the 32 us period (1.6% long) comes after periods that were already within 1%
    assert clockmeas.startup_time(edges) == pytest.approx(edges[4])


def test_settled_clock_starts_at_first_edge():
    edges = [index * 30.5e-6 for index in range(8)]
    assert clockmeas.startup_time(edges) == 0.0


def test_unsettled_clock_fails():
    edges = [0.0]
    for period in [30, 33, 30, 33, 30, 33]:
        edges.append(edges[-1] + period * 1e-6)
    with pytest.raises(clockmeas.MeasureError):
        clockmeas.startup_time(edges)


def test_worst_in_both_orders():
    assert clockmeas.worst({"code0": 120.0, "code127": 95.0}) == ("code0", 120.0)
    assert clockmeas.worst({"code127": 95.0, "code0": 120.0}) == ("code0", 120.0)


def test_garbled_file_fails():
    with pytest.raises(clockmeas.MeasureError):
        clockmeas.read_wrdata(CASES / "clock_garbled.txt")


def test_too_few_periods_fail():
    with pytest.raises(clockmeas.MeasureError):
        clockmeas.startup_time(clockmeas.clock_edges(CASES / "clock_truncated.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        clockmeas.read_wrdata(tmp_path / "absent.txt")


def test_missing_case_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clockmeas.main(["clockmeas.py", "startup"]) == 1


def write_log(folder, lines):
    (folder / "run.log").write_text("\n".join(["Circuit: sweep", *lines, "ngspice done"]) + "\n")


def test_drift_known_answer():
    cold, hot, worst = clockmeas.drift_figures(33.0, 32.768, 32.6)
    assert cold == pytest.approx(100 * (33.0 / 32.768 - 1), rel=1e-12)
    assert hot == pytest.approx(-0.512695, abs=1e-5)
    assert worst == pytest.approx(cold)


def test_drift_picks_larger_deviation_in_both_orders():
    assert clockmeas.drift_figures(33.0, 33.0, 32.8)[2] == pytest.approx(100 * (32.8 / 33.0 - 1))
    assert clockmeas.drift_figures(32.8, 33.0, 33.1)[2] == pytest.approx(100 * (32.8 / 33.0 - 1))
    assert clockmeas.drift_figures(33.1, 33.0, 32.8)[2] == pytest.approx(100 * (32.8 / 33.0 - 1))
    assert clockmeas.drift_figures(33.2, 33.0, 32.9)[2] == pytest.approx(100 * (33.2 / 33.0 - 1))


def test_line_known_answer():
    # 0.1% spread over 0.24 V is 0.41667 %/V
    assert clockmeas.line_sensitivity(32.768, 32.8008, 32.80080) == pytest.approx(
        100 * (32.8008 - 32.768) / 32.8008 / 0.24, rel=1e-12)
    assert clockmeas.line_sensitivity(33.0, 33.0, 33.033) == pytest.approx(0.41667, rel=1e-4)


def test_line_takes_spread_in_any_order():
    expected = 100 * 0.05 / 33.0 / 0.24
    assert clockmeas.line_sensitivity(33.05, 33.0, 33.02) == pytest.approx(expected)
    assert clockmeas.line_sensitivity(33.02, 33.0, 33.05) == pytest.approx(expected)
    assert clockmeas.line_sensitivity(33.0, 33.02, 33.05) == pytest.approx(100 * 0.05 / 33.02 / 0.24)


def test_drift_command_reads_log(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, ["code = 62", "freq_27c_khz = 32.768", "freq_0c_khz = 32.9", "freq_70c_khz = 32.7"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clockmeas.main(["clockmeas.py", "drift"]) == 0
    out = capsys.readouterr().out
    assert "drift_pct = 0.40283" in out
    assert "drift_hot_pct = -0.20752" in out


def test_line_command_reads_log(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, ["freq_108_khz = 32.7", "freq_120_khz = 32.768", "freq_132_khz = 32.8"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clockmeas.main(["clockmeas.py", "line"]) == 0
    assert "line_pct_per_v = 1.27157" in capsys.readouterr().out


@pytest.mark.parametrize("lines", [
    ["freq_27c_khz = 32.768", "freq_0c_khz = 32.9"],
    ["freq_27c_khz = 32.768", "freq_0c_khz = nan", "freq_70c_khz = 32.7"],
    ["freq_27c_khz = 32.768", "freq_0c_khz = 3x", "freq_70c_khz = 32.7"],
    ["freq_27c_khz = 32.768", "freq_0c_khz = 32.9", "freq_70c_khz = 32.7", "freq_70c_khz = 32.6"],
    ["freq_27c_khz = 0", "freq_0c_khz = 32.9", "freq_70c_khz = 32.7"],
])
def test_garbled_drift_log_fails(tmp_path, monkeypatch, lines):
    write_log(tmp_path, lines)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clockmeas.main(["clockmeas.py", "drift"]) == 1


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clockmeas.main(["clockmeas.py", "line"]) == 1
