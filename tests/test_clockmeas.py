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
