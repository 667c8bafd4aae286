#!/usr/bin/env python3
"""Datasheet curves from a signoff run's bench logs and the model."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SWEEP_LINE = re.compile(
    r"^model_(code|temp|vdd) code (\d+) vdd (\S+) temp (\S+) freq_hz (\S+)\s*$")
TARGET_KHZ = 32.768


class PlotError(Exception):
    pass


def read_figures(path):
    """Return the `name = value` figures of a bench log, the last one of each name."""
    figures = {}
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def bench_figures(run, bench, corner):
    """Return the figures of one bench at one corner in a signoff run folder.

    A deck prints into run.log and its post step into post.log; a name printed in two logs is an error.
    """
    folder = run / "spec" / bench / corner
    logs = [folder / name for name in ("command.log", "run.log", "post.log")
            if (folder / name).is_file()]
    if not logs:
        raise PlotError(f"no log of {bench} at {corner} in {folder}")
    figures = {}
    for log in logs:
        found = read_figures(log)
        twice = sorted(set(found) & set(figures))
        if twice:
            raise PlotError(f"{log} prints {', '.join(twice)} again")
        figures.update(found)
    return figures


def need(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where} prints no {name}")
    return figures[name]


def read_corner(params):
    for line in params.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "corner":
            return float(fields[2]), float(fields[3])
    raise PlotError(f"{params} names no corner")


def model_sweeps(run, corner, code, simulator):
    """Run the model's sweeps in Icarus on the parameters that the model bench wrote."""
    found = sorted((run / "spec" / "model" / corner).glob("*.params"))
    if len(found) != 1:
        raise PlotError(f"expected one parameter file of the model bench at {corner}, found {len(found)}")
    vdd, temp = read_corner(found[0])
    output = subprocess.run(
        ["vvp", "-n", str(simulator), f"+trimosc_params={found[0]}", f"+vdd={vdd}",
         f"+temp={temp}", f"+code={code}"],
        capture_output=True, text=True, check=False)
    if output.returncode != 0:
        raise PlotError(f"model sweep at {corner} failed: {output.stderr.strip()}")
    sweeps = {"code": [], "temp": [], "vdd": []}
    for line in output.stdout.splitlines():
        match = SWEEP_LINE.match(line)
        if match:
            axis, code_text, vdd_text, temp_text, freq_text = match.groups()
            x = {"code": float(code_text), "temp": float(temp_text), "vdd": float(vdd_text)}[axis]
            sweeps[axis].append((x, float(freq_text) / 1000.0))
    if len(sweeps["code"]) != 128 or not sweeps["temp"] or not sweeps["vdd"]:
        raise PlotError(f"model sweep at {corner} is incomplete")
    return sweeps


def compile_sweep(folder):
    simulator = folder / "model_sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulator),
                    str(ROOT / "benches" / "model_sweep_tb.sv"),
                    str(ROOT / "model" / "trimosc_model.sv")], check=True)
    return simulator


def transistor_codes(figures, where):
    """Return the transistor frequencies at the model bench's compared codes."""
    points = []
    for name, value in figures.items():
        match = re.fullmatch(r"freq_code(\d+)_khz", name)
        if match:
            points.append((int(match.group(1)), value))
    if len(points) < 5:
        raise PlotError(f"{where} prints fewer than five transistor frequencies")
    return sorted(points)


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7)


def plot_code(data, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner in CORNERS:
        colour = COLOURS[corner]
        codes, freqs = zip(*data[corner]["model"]["code"])
        axes.plot(codes, freqs, color=colour, linewidth=1.2, label=f"{corner}, model")
        codes, freqs = zip(*data[corner]["codes"])
        axes.plot(codes, freqs, "o", color=colour, markersize=4, label=f"{corner}, transistors")
    axes.axhline(TARGET_KHZ, color="black", linewidth=0.6, linestyle="--")
    style(axes, "trim code", "frequency (kHz)")
    figure.tight_layout()
    figure.savefig(out / "freq_code.png")


def plot_axis(data, out, axis, key, xlabel, filename):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner in CORNERS:
        colour = COLOURS[corner]
        xs, freqs = zip(*data[corner]["model"][axis])
        axes.plot(xs, freqs, color=colour, linewidth=1.2,
                  label=f"{corner}, model, code {data[corner]['code']}")
        xs, freqs = zip(*data[corner][key])
        axes.plot(xs, freqs, "o", color=colour, markersize=4, label=f"{corner}, transistors")
    axes.axhline(TARGET_KHZ, color="black", linewidth=0.6, linestyle="--")
    style(axes, xlabel, "frequency (kHz)")
    figure.tight_layout()
    figure.savefig(out / filename)


def plot_startup(run, out):
    path = run / "spec" / "startup" / "tt" / "startup_trimmed.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            times.append(float(fields[0]) * 1e6)
            values.append(float(fields[1]))
    if len(times) < 2:
        raise PlotError(f"{path} holds no waveform")
    supply = [min(t / 10.0, 1.0) * 1.2 for t in times]
    figure, axes = plt.subplots(figsize=(5.0, 2.8), dpi=110)
    axes.plot(times, supply, color="gray", linewidth=0.8, label="VDD (10 us ramp)")
    axes.plot(times, values, color="tab:blue", linewidth=0.8, label="clk_out")
    axes.set_xlim(0, min(times[-1], 300.0))
    style(axes, "time (us)", "voltage (V)")
    figure.tight_layout()
    figure.savefig(out / "startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, holding spec/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    try:
        with tempfile.TemporaryDirectory() as folder:
            print("datasheet_plots: compiling the model sweep", flush=True)
            simulator = compile_sweep(Path(folder))
            data = {}
            for corner in CORNERS:
                print(f"datasheet_plots: reading {corner}", flush=True)
                drift = bench_figures(args.run, "drift", corner)
                line = bench_figures(args.run, "line", corner)
                model = bench_figures(args.run, "model", corner)
                code = int(need(drift, "code", f"drift at {corner}"))
                warm = need(drift, "freq_27c_khz", f"drift at {corner}")
                data[corner] = {
                    "code": code,
                    "model": model_sweeps(args.run, corner, code, simulator),
                    "codes": transistor_codes(model, f"model at {corner}"),
                    "temps": [
                        (0.0, warm * (1 + need(drift, "drift_cold_pct", "drift") / 100)),
                        (27.0, warm),
                        (70.0, warm * (1 + need(drift, "drift_hot_pct", "drift") / 100)),
                    ],
                    "supplies": [
                        (1.08, need(line, "freq_108_khz", f"line at {corner}")),
                        (1.20, need(line, "freq_120_khz", f"line at {corner}")),
                        (1.32, need(line, "freq_132_khz", f"line at {corner}")),
                    ],
                }
        args.out.mkdir(parents=True, exist_ok=True)
        plot_code(data, args.out)
        plot_axis(data, args.out, "temp", "temps", "temperature (C)", "freq_temp.png")
        plot_axis(data, args.out, "vdd", "supplies", "supply (V)", "freq_supply.png")
        plot_startup(args.run, args.out)
    except (PlotError, subprocess.CalledProcessError, ValueError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote four plots into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
