#!/usr/bin/env python3
"""Clock measurements from ngspice wrdata files and sweep logs."""

import math
import os
import re
import sys
from pathlib import Path

STARTUP_TOLERANCE = 0.01
SETTLED_PERIODS = 3
STARTUP_CASES = ("trimmed", "code0", "code127")
SUPPLY_RANGE_V = 0.24
LOG_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read the time and value columns that ngspice's wrdata writes for one vector."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not finite")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: no waveform")
    return times, values


def rising_edges(times, values, threshold, hysteresis):
    """Interpolated times where the signal rises through threshold after falling below threshold - hysteresis."""
    edges = []
    armed = values[0] < threshold - hysteresis
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if after < threshold - hysteresis:
            armed = True
        if armed and before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
            armed = False
    return edges


def startup_time(edges, tolerance=STARTUP_TOLERANCE, settled=SETTLED_PERIODS):
    """Time of the edge that starts the first period after which every period is within tolerance of settled."""
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < settled + 1:
        raise MeasureError(f"only {len(periods)} periods, too few to tell settling")
    reference = sum(periods[-settled:]) / settled
    first = len(periods)
    for index in range(len(periods) - 1, -1, -1):
        if abs(periods[index] / reference - 1) > tolerance:
            break
        first = index
    if first > len(periods) - settled:
        raise MeasureError("the clock has not settled by the end of the run")
    return edges[first]


def worst(cases):
    """Name and value of the largest figure; ties keep the first."""
    if not cases:
        raise MeasureError("no cases")
    name = max(cases, key=lambda key: cases[key])
    return name, cases[name]


def log_figures(path, names):
    """Read each named figure, printed once as 'name = value', from an ngspice log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LOG_FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: {name} is not a positive number: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def drift_figures(freq_0c, freq_27c, freq_70c):
    """Signed deviations at 0 and 70 C from 27 C in percent, and the larger of the two."""
    cold = 100 * (freq_0c / freq_27c - 1)
    hot = 100 * (freq_70c / freq_27c - 1)
    return cold, hot, cold if abs(cold) > abs(hot) else hot


def line_sensitivity(freq_108, freq_120, freq_132, span_v=SUPPLY_RANGE_V):
    """Highest less lowest frequency over the supply range, per volt, in percent of the 1.2 V one."""
    freqs = (freq_108, freq_120, freq_132)
    return 100 * (max(freqs) - min(freqs)) / freq_120 / span_v


def drift(run_dir):
    path = Path(run_dir) / "run.log"
    print(f"clockmeas: reading {path}", file=sys.stderr)
    freqs = log_figures(path, ["freq_0c_khz", "freq_27c_khz", "freq_70c_khz"])
    cold, hot, worst_pct = drift_figures(freqs["freq_0c_khz"], freqs["freq_27c_khz"], freqs["freq_70c_khz"])
    print(f"drift_cold_pct = {cold:.5f}")
    print(f"drift_hot_pct = {hot:.5f}")
    print(f"drift_pct = {worst_pct:.5f}")


def line(run_dir):
    path = Path(run_dir) / "run.log"
    print(f"clockmeas: reading {path}", file=sys.stderr)
    freqs = log_figures(path, ["freq_108_khz", "freq_120_khz", "freq_132_khz"])
    value = line_sensitivity(freqs["freq_108_khz"], freqs["freq_120_khz"], freqs["freq_132_khz"])
    print(f"line_pct_per_v = {value:.5f}")


def clock_edges(path):
    times, values = read_wrdata(path)
    top = max(values)
    if top <= 0:
        raise MeasureError(f"{path}: the clock never rises")
    return rising_edges(times, values, top / 2, top / 10)


def startup(run_dir):
    cases = {}
    for case in STARTUP_CASES:
        path = Path(run_dir) / f"startup_{case}.txt"
        print(f"clockmeas: reading {path}", file=sys.stderr)
        cases[case] = startup_time(clock_edges(path)) * 1e6
    for case in STARTUP_CASES:
        print(f"startup_{case}_us = {cases[case]:.2f}")
    name, value = worst(cases)
    print(f"clockmeas: slowest start-up at {name}", file=sys.stderr)
    print(f"startup_us = {value:.2f}")


MEASUREMENTS = {"startup": startup, "drift": drift, "line": line}


def main(argv):
    if len(argv) != 2 or argv[1] not in MEASUREMENTS:
        print(f"usage: clockmeas.py {'|'.join(MEASUREMENTS)}", file=sys.stderr)
        return 2
    try:
        MEASUREMENTS[argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, OSError) as problem:
        print(f"clockmeas: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
