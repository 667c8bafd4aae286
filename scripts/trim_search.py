#!/usr/bin/env python3
"""Trim search on the transistor circuit, run as a signoff command bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_HZ = 32768.0
WINDOW_CYCLES = 1024
KEEP_MAX_COUNT = 1026
OFFSET_MIN = -32
OFFSET_MAX = 31
STEPS = 7

ROOT = Path(__file__).resolve().parent.parent
STEP_LINE = re.compile(
    r"^trim_step (\d+) trial (\S+) freq_hz (\S+) count (\S+) keep (\S+)\s*$")
PROBE_LINE = re.compile(r"^trim_probe trial (\S+) freq_hz (\S+) count (\S+) upper (\S+)\s*$")
FINAL_LINE = re.compile(r"^trim_final code (\S+) freq_hz (\S+)\s*$")
# The search polls for its edges with this measure, which fails until they have come.
POLL_FAILURE = re.compile(r"^error: measure\s+edge_check\s")


class SearchError(Exception):
    pass


def window_count(freq_hz):
    return math.floor(freq_hz * WINDOW_CYCLES / TARGET_HZ)


def to_int(text, what):
    value = float(text)
    if not math.isfinite(value) or value != round(value):
        raise SearchError(f"{what} is not a whole number: {text}")
    return int(round(value))


def to_freq(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise SearchError(f"frequency is not a positive number: {text}")
    return value


def parse_log(text):
    """Return the seven steps, the probe and the final (code, freq_hz) from an ngspice log."""
    steps = []
    probe = None
    final = None
    for line in text.splitlines():
        if line.startswith("trim_step"):
            match = STEP_LINE.match(line)
            if not match:
                raise SearchError(f"unreadable step line: {line!r}")
            index, trial, freq, count, keep = match.groups()
            steps.append({
                "index": to_int(index, "step"),
                "trial": to_int(trial, "trial code"),
                "freq_hz": to_freq(freq),
                "count": to_int(count, "count"),
                "keep": to_int(keep, "keep flag"),
            })
        elif line.startswith("trim_probe"):
            match = PROBE_LINE.match(line)
            if not match or probe is not None:
                raise SearchError(f"unreadable or repeated probe line: {line!r}")
            trial, freq, count, upper = match.groups()
            probe = {
                "trial": to_int(trial, "probe code"),
                "freq_hz": to_freq(freq),
                "count": to_int(count, "probe count"),
                "upper": to_int(upper, "upper flag"),
            }
        elif line.startswith("trim_final"):
            match = FINAL_LINE.match(line)
            if not match or final is not None:
                raise SearchError(f"unreadable or repeated final line: {line!r}")
            final = (to_int(match.group(1), "final code"), to_freq(match.group(2)))
    if len(steps) != STEPS:
        raise SearchError(f"expected {STEPS} search steps, found {len(steps)}")
    if probe is None:
        raise SearchError("no probe of the neighbouring code")
    if final is None:
        raise SearchError("no final measurement")
    return steps, probe, final


def clipped_offset(count):
    return min(max(count - 1024, OFFSET_MIN), OFFSET_MAX)


def upper_is_nearer(lower_count, upper_count):
    """The logic's rule: the upper code wins when the clipped offsets from 1024 add up below zero."""
    return clipped_offset(lower_count) + clipped_offset(upper_count) < 0


def check_search(steps, probe, final_code):
    """Replay the search from the logged counts and return the code it finds."""
    code = 0
    for index, step in enumerate(steps):
        bit = 64 >> index
        if step["index"] != index:
            raise SearchError(f"step {step['index']} out of order")
        if step["trial"] != code + bit:
            raise SearchError(f"step {index} tried {step['trial']}, expected {code + bit}")
        if step["count"] != window_count(step["freq_hz"]):
            raise SearchError(f"step {index} count {step['count']} does not match its frequency")
        keep = 1 if step["count"] <= KEEP_MAX_COUNT else 0
        if step["keep"] != keep:
            raise SearchError(f"step {index} decision breaks the keep rule")
        if keep:
            code += bit
    if code in (0, 127):
        raise SearchError(f"the seven steps ended at code {code}, where the logic flags an error")

    # probe of the seventh trial's other neighbour
    seventh = steps[-1]
    probe_upper = seventh["keep"] == 1
    if probe["trial"] != code + (1 if probe_upper else 0):
        raise SearchError(f"probe tried {probe['trial']}, expected the other neighbour of {code}")
    if probe["count"] != window_count(probe["freq_hz"]):
        raise SearchError(f"probe count {probe['count']} does not match its frequency")
    if probe_upper:
        upper = upper_is_nearer(seventh["count"], probe["count"])
    else:
        upper = upper_is_nearer(probe["count"], seventh["count"])
    if probe["upper"] != int(upper):
        raise SearchError("probe decision breaks the nearer rule")
    code += int(upper)
    if code == 127:
        raise SearchError("the nearer code is 127, where the logic flags an error")
    if code != final_code:
        raise SearchError(f"search found {code}, circuit ran at {final_code}")
    return code


def simulator_errors(text):
    """Return the error lines of an ngspice log, less the expected failures of the edge poll."""
    errors = []
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith("error") and not POLL_FAILURE.match(stripped):
            errors.append(line.strip())
    return errors


def error_pct(freq_hz):
    return 100.0 * (freq_hz / TARGET_HZ - 1.0)


def build_deck(header, netlist):
    # Include the corner header and cells, then the top level, the stimulus and the search.
    stimulus = (ROOT / "benches" / "top_stimulus.spice").read_text()
    control = (ROOT / "benches" / "trim_search.ctl").read_text()
    return "\n".join([
        "cowrtc_trimosc trim search on transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'trimosc.spice'}",
        stimulus,
        ".options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear",
        ".options klu",
        ".tran 20n 2000u 0 50n",
        control,
        ".end",
        "",
    ])


def describe_step(line):
    """Return a progress line for a logged search step or probe, or None for any other line."""
    match = PROBE_LINE.match(line.strip())
    if match:
        trial, freq, count, upper = match.groups()
        verdict = "upper code nearer" if to_int(upper, "upper flag") else "lower code nearer"
        return (f"trim_search: probe: code {to_int(trial, 'probe code')} runs at {to_freq(freq) / 1000:.4f} kHz, "
                f"count {to_int(count, 'probe count')}, {verdict}")
    match = STEP_LINE.match(line.strip())
    if not match:
        return None
    index, trial, freq, count, keep = match.groups()
    verdict = "kept" if to_int(keep, "keep flag") else "cleared"
    return (f"trim_search: step {to_int(index, 'step') + 1} of {STEPS}: code {to_int(trial, 'trial code')} "
            f"runs at {to_freq(freq) / 1000:.4f} kHz, count {to_int(count, 'count')}, bit {verdict}")


class Output:
    def __init__(self, returncode, text):
        self.returncode = returncode
        self.text = text


def run_streaming(argv, run_dir, log):
    """Run ngspice into its log, reporting each search step as the simulation decides it."""
    lines = []
    with open(log, "w") as stream:
        process = subprocess.Popen(argv, cwd=run_dir, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            stream.flush()
            lines.append(line)
            try:
                progress = describe_step(line)
            except (SearchError, ValueError):
                progress = None
            if progress:
                print(progress, file=sys.stderr, flush=True)
        returncode = process.wait()
    return Output(returncode, "".join(lines))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"trim_search: {missing} is not set", file=sys.stderr)
        return 2

    deck = run_dir / "trim_search.sp"
    log = run_dir / "trim_search.log"
    deck.write_text(build_deck(header, netlist))
    print(f"trim_search: running {deck}", file=sys.stderr, flush=True)
    # Line-buffer ngspice, because it holds its piped output until the end otherwise.
    output = run_streaming(["stdbuf", "-oL", "ngspice", "-b", str(deck)], run_dir, log)
    errors = simulator_errors(output.text)
    if output.returncode != 0 or errors:
        print(f"trim_search: ngspice failed, see {log}", file=sys.stderr)
        for line in errors[:5]:
            print(f"trim_search: {line}", file=sys.stderr)
        return 1

    try:
        steps, probe, (final_code, final_hz) = parse_log(output.text)
        code = check_search(steps, probe, final_code)
    except (SearchError, ValueError) as problem:
        print(f"trim_search: {problem}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"freq_khz = {final_hz / 1000:.5f}")
    print(f"freq_error_pct = {error_pct(final_hz):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
