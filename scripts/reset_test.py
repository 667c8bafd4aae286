#!/usr/bin/env python3
"""Trim logic reset test, run as a signoff command bench."""

import os
import re
import sys
from pathlib import Path

from logic_bench import ROOT, SIMULATOR_ERROR, BenchError, compile_bench, run_simulation

TEST_SOURCES = ["benches/trim_reset_tb.sv", "rtl/trimosc_trim.sv"]
PHASES = 3

PHASE_LINE = re.compile(r"^phase (.+): (\d+) unknown outputs:((?: \w+)+)\s*$")
FIGURE_LINE = re.compile(r"^unknown_outputs = (\d+)\s*$")


def parse_reset(text):
    """Return the unknown output count and the phase lines that the reset test printed."""
    phases = []
    figures = []
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise BenchError(f"simulator error: {line.strip()}")
        if line.startswith("unknown_outputs"):
            match = FIGURE_LINE.match(line)
            if not match:
                raise BenchError(f"unreadable figure line: {line!r}")
            figures.append(int(match.group(1)))
        elif line.startswith("phase ") and "unknown outputs" in line:
            match = PHASE_LINE.match(line)
            if not match:
                raise BenchError(f"unreadable phase line: {line!r}")
            name, count, outputs = match.group(1), int(match.group(2)), match.group(3).split()
            if outputs != ["none"] * (count == 0) and len(outputs) != count:
                raise BenchError(f"phase line lists other outputs than it counts: {line!r}")
            phases.append((name, count, outputs))
    if len(figures) != 1:
        raise BenchError(f"expected one unknown_outputs line, found {len(figures)}")
    if len(phases) != PHASES:
        raise BenchError(f"expected {PHASES} phases, found {len(phases)}")
    if sum(count for _, count, _ in phases) != figures[0]:
        raise BenchError("the phases' unknown outputs do not add up to the figure")
    return figures[0], phases


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset_test")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "trim_reset_tb.vvp"
    try:
        print("reset_test: compiling the testbench", file=sys.stderr)
        compile_bench(TEST_SOURCES, image)
        text = run_simulation(image, [], run_dir / "reset_test.log", run_dir)
        unknown, phases = parse_reset(text)
    except (BenchError, OSError) as problem:
        print(f"reset_test: {problem}", file=sys.stderr)
        return 1
    for name, count, outputs in phases:
        print(f"phase {name}: {count} unknown outputs ({' '.join(outputs)})")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
