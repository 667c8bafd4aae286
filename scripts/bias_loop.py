#!/usr/bin/env python3
"""Loop gain of the bias reference, run as a signoff command bench."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "trimosc_bias"
PROBED_CELL = "trimosc_bias_loop"
BREAK_DEVICE = "xm2"
BREAK_NODE = "nc"
SETTLE_US = 200
AGREEMENT = 0.01
DESIGN_I_THR = 80e-9


class LoopError(Exception):
    pass


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed_copy(netlist):
    """Copy the reference subcircuit with the gate of its break device moved to a new port."""
    lines = join_continuations(netlist)
    start = [k for k, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{CELL}\s", line.strip(), re.IGNORECASE)]
    if len(start) != 1:
        raise LoopError(f"expected one .subckt {CELL}, found {len(start)}")
    end = next((k for k in range(start[0], len(lines))
                if lines[k].strip().lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f".subckt {CELL} has no .ends")

    header = lines[start[0]].split()
    ports = [port.lower() for port in header[2:]]
    if BREAK_NODE in ports or "loop_gate" in ports:
        raise LoopError(f"{CELL} already has a port named {BREAK_NODE} or loop_gate")
    body = []
    cut = 0
    for line in lines[start[0] + 1:end]:
        fields = line.split()
        if fields and fields[0].lower() == BREAK_DEVICE:
            if len(fields) < 5 or fields[2].lower() != BREAK_NODE:
                raise LoopError(f"{BREAK_DEVICE} does not have its gate on {BREAK_NODE}: {line!r}")
            fields[2] = "loop_gate"
            line = " ".join(fields)
            cut += 1
        body.append(line)
    if cut != 1:
        raise LoopError(f"expected one device {BREAK_DEVICE} in {CELL}, found {cut}")
    return "\n".join([" ".join([".subckt", PROBED_CELL] + header[2:] + [BREAK_NODE, "loop_gate"])]
                     + body + [f".ends {PROBED_CELL}", ""])


def read_raw_point(text):
    """Node voltages at the last point of an ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise LoopError("raw file has no header") from None
    names = [lines[names_at + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise LoopError(f"raw file holds {len(numbers)} numbers, expected {points * (count + 1)}")
    last = numbers[-count:]
    try:
        values = [float(number) for number in last]
    except ValueError:
        raise LoopError("raw file value is not a number") from None
    return dict(zip(names, values))


def nodesets(values):
    """Nodeset lines for every circuit node, leaving out the devices' own inner nodes."""
    lines = []
    for name, value in values.items():
        if name.startswith("v(") and "#" not in name:
            if not math.isfinite(value):
                raise LoopError(f"{name} is not finite")
            lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise LoopError("no node voltages to start from")
    return lines


def read_wrdata(path, vectors):
    """Frequency and one complex value per name from wrdata's real and imaginary columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 * vectors:
            raise LoopError(f"{path}:{number}: expected {4 * vectors} columns, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise LoopError(f"{path}:{number}: not finite")
        frequency = numbers[0]
        if any(numbers[k] != frequency for k in range(0, len(numbers), 2)):
            raise LoopError(f"{path}:{number}: frequency columns differ")
        values = [complex(numbers[4 * k + 1], numbers[4 * k + 3]) for k in range(vectors)]
        if rows and frequency <= rows[-1][0]:
            raise LoopError(f"{path}:{number}: frequency does not rise")
        rows.append((frequency, values))
    if len(rows) < 2:
        raise LoopError(f"{path}: no sweep")
    return rows


def loop_gain(return_voltage, gate_voltage, return_current, gate_current):
    """Positive-feedback loop gain from the two injections (Middlebrook's general feedback theorem).

    The voltage run drives the probe source, and the current run injects at the gate side.
    Tv and Ti are the negative-feedback ratios, so the loop gain read as positive feedback is -T.
    """
    if gate_voltage == 0:
        raise LoopError("the voltage injection reached no forward side")
    voltage_ratio = -return_voltage / gate_voltage

    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = return_current / gate_current, multiplied
    # through by gate_current, which is nearly zero at a gate.
    denominator = voltage_ratio * gate_current + return_current + 2 * gate_current
    if denominator == 0:
        raise LoopError("loop gain is undefined")
    return -(voltage_ratio * return_current - gate_current) / denominator


def figures(rows):
    """Peak loop gain magnitude, its frequency, and the signed loop gain at the lowest frequency."""
    gains = [(frequency, loop_gain(*values)) for frequency, values in rows]
    peak_at = max(range(len(gains)), key=lambda k: abs(gains[k][1]))
    if peak_at == len(gains) - 1:
        raise LoopError("loop gain still rises at the top of the sweep")
    lowest = gains[0][1]
    if abs(lowest.imag) > 0.01 * abs(lowest):
        raise LoopError("loop gain at the lowest frequency is not yet real")
    return {
        "loop_gain_peak": abs(gains[peak_at][1]),
        "loop_gain_peak_hz": gains[peak_at][0],
        "loop_gain_dc": lowest.real,
        "loop_phase_peak_deg": math.degrees(cmath.phase(gains[peak_at][1])),
    }


def run_ngspice(deck, text, run_dir):
    deck.write_text(text)
    log = deck.with_suffix(".log")
    print(f"bias_loop: running {deck}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        for line in errors[:5]:
            print(f"bias_loop: {line}", file=sys.stderr)
        raise LoopError(f"ngspice failed, see {log}")
    return result.stdout


def read_current(output, name):
    match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if not match:
        raise LoopError(f"no {name} in the ngspice output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise LoopError(f"{name} is not finite")
    return value


def settle_deck(header, netlist, probed, bench):
    return "\n".join([
        "cowrtc_trimosc bias loop, settling from a supply ramp",
        f".include {header}",
        f".include {netlist}",
        f".include {probed}",
        bench,
        ".control",
        "set num_threads=1",
        f"tran 0.1u {SETTLE_US}u {SETTLE_US - 1}u 0.5u",
        "let settled = i(vmthr)[length(time) - 1]",
        "echo \"settled_i_thr = $&settled\"",
        "set filetype=ascii",
        "write settled.raw",
        ".endc",
        ".end",
        "",
    ])


def loop_deck(header, netlist, probed, bench, starts):
    return "\n".join([
        "cowrtc_trimosc bias loop, loop gain at the settled operating point",
        f".include {header}",
        f".include {netlist}",
        f".include {probed}",
        bench,
        *starts,
        ".control",
        "set num_threads=1",
        "op",
        "let operating = i(vmthr)",
        "echo \"operating_i_thr = $&operating\"",
        "* voltage injection",
        "alter @vprobe[acmag] = 1",
        "alter @iprobe[acmag] = 0",
        "ac dec 20 1 1g",
        "let return_voltage = v(loop_return)",
        "let gate_voltage = v(loop_gate)",
        "* current injection into the gate side",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac dec 20 1 1g",
        "let return_current = i(vprobe)",
        "let gate_current = 1 - i(vprobe)",
        "set wr_vecnames=false",
        "wrdata loop_gain.dat real(ac1.return_voltage) imag(ac1.return_voltage)"
        " real(ac1.gate_voltage) imag(ac1.gate_voltage)"
        " real(return_current) imag(return_current)"
        " real(gate_current) imag(gate_current)",
        ".endc",
        ".end",
        "",
    ])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"bias_loop: {missing} is not set", file=sys.stderr)
        return 2

    try:
        # cut the loop in a copy of the reference under test
        probed = run_dir / f"{PROBED_CELL}.spice"
        probed.write_text(probed_copy(Path(netlist).read_text()))
        bench = (ROOT / "benches" / "bias_loop.spice").read_text()

        # settle from a supply ramp and keep every node voltage
        output = run_ngspice(run_dir / "bias_loop_settle.sp",
                             settle_deck(header, netlist, probed, bench), run_dir)
        settled = read_current(output, "settled_i_thr")
        starts = nodesets(read_raw_point((run_dir / "settled.raw").read_text()))

        # operating point from the settled voltages, then both injections
        output = run_ngspice(run_dir / "bias_loop_ac.sp",
                             loop_deck(header, netlist, probed, bench, starts), run_dir)
        operating = read_current(output, "operating_i_thr")
        print(f"bias_loop: I_thr {settled * 1e9:.3f} nA settled, {operating * 1e9:.3f} nA at the "
              "operating point", file=sys.stderr)
        if not 0.5 * DESIGN_I_THR < settled < 2 * DESIGN_I_THR:
            raise LoopError(f"settled I_thr {settled * 1e9:.3f} nA is not a working reference")
        if abs(operating / settled - 1) > AGREEMENT:
            raise LoopError("the operating point is not the settled working point")
        result = figures(read_wrdata(run_dir / "loop_gain.dat", 4))
    except (LoopError, OSError, ValueError) as problem:
        print(f"bias_loop: {problem}", file=sys.stderr)
        return 1

    print(f"i_thr_settled_na = {settled * 1e9:.6g}")
    print(f"i_thr_op_na = {operating * 1e9:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
