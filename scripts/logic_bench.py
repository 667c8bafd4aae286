#!/usr/bin/env python3
"""Trim logic bench around the model, run as a signoff command bench."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = ["benches/trim_logic_tb.sv", "rtl/trimosc_trim.sv", "model/trimosc_model.sv"]
PARAMS = "tests/cases/model_params_{corner}.txt"
JOBS = 2

# name, parameter set, frequency scale, plusargs
CASES = [
    ("tt", "tt", 1.0, ["expect=done"]),
    ("tt_minus_4pct", "tt", 0.96, ["expect=done"]),
    ("tt_plus_4pct", "tt", 1.04, ["expect=done"]),
    ("slow", "slow", 1.0, ["expect=done"]),
    ("slow_minus_4pct", "slow", 0.96, ["expect=done"]),
    ("slow_plus_4pct", "slow", 1.04, ["expect=done"]),
    ("fast", "fast", 1.0, ["expect=done"]),
    ("fast_minus_4pct", "fast", 0.96, ["expect=done"]),
    ("fast_plus_4pct", "fast", 1.04, ["expect=done"]),
    ("count_1026", "tt", 1.0, ["ideal", "ideal_count=1026", "ideal_code=96", "expect=done",
                               "expect_code=96", "expect_result=96", "want_count=1026"]),
    ("count_1027", "tt", 1.0, ["ideal", "ideal_count=1027", "ideal_code=32", "expect=done",
                               "expect_code=31", "expect_result=31", "want_count=1027"]),
    ("upper_nearer_odd", "tt", 1.0, ["ideal", "ideal_count=1020", "ideal_code=61", "ideal_step=7",
                                     "expect=done", "expect_code=61", "expect_result=62"]),
    ("upper_nearer_even", "tt", 1.0, ["ideal", "ideal_count=1020", "ideal_code=60", "ideal_step=7",
                                      "expect=done", "expect_code=60", "expect_result=61"]),
    ("lower_nearer_odd", "tt", 1.0, ["ideal", "ideal_count=1022", "ideal_code=61", "ideal_step=7",
                                     "expect=done", "expect_code=61", "expect_result=61"]),
    ("lower_nearer_even", "tt", 1.0, ["ideal", "ideal_count=1022", "ideal_code=60", "ideal_step=7",
                                      "expect=done", "expect_code=60", "expect_result=60"]),
    ("tie_odd", "tt", 1.0, ["ideal", "ideal_count=1021", "ideal_code=61", "ideal_step=6",
                            "expect=done", "expect_code=61", "expect_result=61"]),
    ("tie_even", "tt", 1.0, ["ideal", "ideal_count=1021", "ideal_code=60", "ideal_step=6",
                             "expect=done", "expect_code=60", "expect_result=60"]),
    ("nearer_is_127", "tt", 1.0, ["ideal", "ideal_count=1020", "ideal_code=126", "ideal_step=7",
                                  "expect=error", "expect_steps=8", "expect_code=126"]),
    ("osc_stopped_low", "tt", 1.0, ["stopped", "expect=error", "expect_steps=1"]),
    ("osc_stopped_high", "tt", 1.0, ["held_high", "expect=error", "expect_steps=1"]),
    ("osc_stops_mid_search", "tt", 1.0, ["scenario=stopping"]),
    ("osc_stops_in_eighth", "tt", 1.0, ["scenario=stopping", "stop_window=8"]),
    ("too_fast_for_span", "tt", 1.6, ["expect=error", "expect_steps=7", "expect_code=0"]),
    ("too_slow_for_span", "tt", 0.7, ["expect=error", "expect_steps=7", "expect_code=127"]),
    ("count_below_256", "tt", 0.23, ["expect=error", "expect_steps=1"]),
    ("reset_in_window", "tt", 1.0, ["scenario=reset"]),
    ("start_while_busy", "tt", 1.0, ["scenario=restart"]),
    ("start_in_last_close", "tt", 1.0, ["ideal", "ideal_count=1020", "ideal_code=61", "ideal_step=7",
                                        "scenario=late_start", "late_start=3", "late_hold=10"]),
    ("start_two_before_end", "tt", 1.0, ["ideal", "ideal_count=1022", "ideal_code=60", "ideal_step=7",
                                         "scenario=late_start", "late_start=4", "late_hold=3"]),
    ("start_held_over_end", "tt", 1.0, ["ideal", "ideal_count=1021", "ideal_code=61", "ideal_step=6",
                                        "scenario=late_start", "late_start=-500", "late_hold=600"]),
]

CORNER_LINE = re.compile(r"^corner\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
VALUE_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RESULT_LINE = re.compile(r"^result (\S+) failures (\d+)\s*$")
SIMULATOR_ERROR = re.compile(r"^(VVP ERROR|FATAL|ERROR)|%\S+ error:|\bassertion failed\b")

# Both quantities scale the period, so dividing them by a factor multiplies the frequency by it.
PERIOD_QUANTITIES = ("c_eff", "td_a")


class BenchError(Exception):
    pass


def to_number(text, line):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"not a number in parameter line: {line!r}") from None


def read_corner(text):
    """Return the corner's name, supply and temperature from a model parameter set."""
    corners = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("corner"):
            match = CORNER_LINE.match(stripped)
            if not match:
                raise BenchError(f"unreadable corner line: {line!r}")
            corners.append((match.group(1), to_number(match.group(2), line),
                            to_number(match.group(3), line)))
    if len(corners) != 1:
        raise BenchError(f"expected one corner line, found {len(corners)}")
    return corners[0]


def scale_frequency(text, factor, origin):
    """Return a parameter set whose model runs at factor times the frequency of the given one."""
    if not factor > 0:
        raise BenchError(f"frequency factor must be positive, got {factor}")
    read_corner(text)
    scaled = [f"# frequency scaled by {factor} from {origin}"]
    seen = set()
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("#") or stripped.startswith("corner"):
            scaled.append(line)
            continue
        match = VALUE_LINE.match(stripped)
        if not match:
            raise BenchError(f"unreadable parameter line: {line!r}")
        name, vdd, temp, value = match.groups()
        for field in (vdd, temp, value):
            to_number(field, line)
        if name in PERIOD_QUANTITIES:
            seen.add(name)
            value = f"{to_number(value, line) / factor:.9g}"
        scaled.append(f"{name} {vdd} {temp} {value}")
    missing = [name for name in PERIOD_QUANTITIES if name not in seen]
    if missing:
        raise BenchError(f"parameter set has no {', '.join(missing)}")
    return "\n".join(scaled) + "\n"


def parse_case(text, name):
    """Return the failure count, the misses and the summaries that one case's run printed."""
    misses = []
    summaries = []
    results = []
    started = False
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise BenchError(f"{name}: simulator error: {line.strip()}")
        if line.startswith(f"case {name}:"):
            started = True
        elif line.startswith("miss: "):
            misses.append(line[len("miss: "):])
        elif line.startswith("result "):
            match = RESULT_LINE.match(line)
            if not match:
                raise BenchError(f"{name}: unreadable result line: {line!r}")
            results.append((match.group(1), int(match.group(2))))
        elif re.match(r"^  \S.*: (done|error|lost) after \d+ of 8 steps", line):
            summaries.append(line.strip())
    if not started:
        raise BenchError(f"{name}: the case never started")
    if len(results) != 1:
        raise BenchError(f"{name}: expected one result line, found {len(results)}")
    result_name, failures = results[0]
    if result_name != name:
        raise BenchError(f"{name}: result line names {result_name}")
    if failures != len(misses):
        raise BenchError(f"{name}: {failures} failures reported but {len(misses)} misses printed")
    return failures, misses, summaries


def compile_bench(sources, output):
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if "timescale" not in line and line.strip()]
    if result.returncode != 0 or any("error" in line.lower() for line in problems):
        raise BenchError("iverilog failed:\n" + "\n".join(problems[:20]))


def run_simulation(image, plusargs, log, cwd):
    command = ["vvp", "-n", str(image)] + [f"+{arg}" for arg in plusargs]
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp ended with status {result.returncode}, see {log}")
    return text


def run_case(case, image, run_dir):
    name, corner, scale, plusargs = case
    origin = PARAMS.format(corner=corner)
    text = (ROOT / origin).read_text()
    _, vdd, temp = read_corner(text)
    params = run_dir / f"params_{name}.txt"
    params.write_text(scale_frequency(text, scale, origin))
    args = [f"case={name}", f"trimosc_params={params}", f"vdd={vdd}", f"temp={temp}"] + plusargs
    output = run_simulation(image, args, run_dir / f"{name}.log", run_dir)
    return parse_case(output, name)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "trim_logic_tb.vvp"
    try:
        print("logic_bench: compiling the testbench", file=sys.stderr)
        compile_bench(BENCH_SOURCES, image)
        total = 0
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = pool.map(lambda case: run_case(case, image, run_dir), CASES)
            for case, (failures, misses, summaries) in zip(CASES, runs):
                verdict = "pass" if failures == 0 else f"FAIL, {failures} missed checks"
                print(f"case {case[0]}: {verdict}", flush=True)
                for summary in summaries:
                    print(f"    {summary}", flush=True)
                for miss in misses:
                    print(f"    miss: {miss}", flush=True)
                total += failures
    except (BenchError, OSError) as problem:
        print(f"logic_bench: {problem}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
