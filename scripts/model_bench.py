#!/usr/bin/env python3
"""Timed model against the transistors, run as a signoff command bench."""

import math
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from bias_loop import LoopError, nodesets, read_raw_point
from trim_search import simulator_errors

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 32768.0
SUPPLY_RANGE = (1.08, 1.32)
TEMP_RANGE = (0.0, 70.0)
CODES = (0, 32, 64, 96, 127)
ROW_CODES = (0, 64, 127)
CORE_CODES = (32, 96)
DESIGN_I_THR = 80e-9
AGREEMENT = 0.01

# bias bench: a transient from the supply ramp, then operating points started from it
BIAS_SETTLE_US = 150

# core bench: its first period starts after the fixture and Vref have settled
CORE_SETTLE_US = 60
CORE_STEP_WAIT_US = 2

# whole circuit: the bias settles in 130 us, and a 32-code step is within 0.01% after 30 us
TOP_SETTLE_US = 130
TOP_STEP_WAIT_US = 30

SIMULATION_OPTIONS = ".options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear"
TRANSIENT = ".tran 20n 1000u 0 50n"
# KLU took 0.82 of Sparse's CPU time on the whole circuit's transient
TRANSIENT_SOLVER = ".options klu"

Condition = namedtuple("Condition", "name vdd temp")

PUSH_BITS = [f"i_push{bit}" for bit in range(6)]
PULL_BITS = [f"i_pull{bit}" for bit in range(6)]
SOURCES = ["i_base", "i_push_extra"] + PUSH_BITS + PULL_BITS
CURVES = ["i_push_curve", "i_pull_curve"]
CURVE_ITERATIONS = 50


class BenchError(Exception):
    pass


# conditions

def far_end(value, ends):
    """The end of a range farther from value; the low end where both are as far."""
    low, high = ends
    return low if round(value - low, 9) >= round(high - value, 9) else high


def near_end(value, ends):
    """The other end of a range, or None where value already lies on it."""
    other = ends[1] if far_end(value, ends) == ends[0] else ends[0]
    return None if abs(other - value) < 1e-9 else other


def conditions(vdd, temp):
    """The corner, both ends of the supply range at its temperature and both ends of the
    temperature range at its supply; the far ends come first."""
    points = [
        Condition("corner", vdd, temp),
        Condition("supply_end", far_end(vdd, SUPPLY_RANGE), temp),
        Condition("temp_end", vdd, far_end(temp, TEMP_RANGE)),
    ]
    supply_near = near_end(vdd, SUPPLY_RANGE)
    temp_near = near_end(temp, TEMP_RANGE)
    if supply_near is not None:
        points.append(Condition("supply_near", supply_near, temp))
    if temp_near is not None:
        points.append(Condition("temp_near", vdd, temp_near))
    return points


def unmeasured_point(points):
    """A point off both axes that no block bench measured, where the corner lies inside both ranges."""
    names = {condition.name: condition for condition in points}
    if "supply_near" not in names or "temp_near" not in names:
        return None
    return Condition("unmeasured", names["supply_near"].vdd, names["temp_near"].temp)


def code_bits(code):
    if not 0 <= code <= 127:
        raise BenchError(f"code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(7)]


def alter_code(code):
    return [f"alter @et{bit}[gain] = {level}" for bit, level in enumerate(code_bits(code))]


# log reading

def to_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def to_code(text):
    value = to_float(text, "code")
    if value != round(value) or not 0 <= value <= 127:
        raise BenchError(f"code is not one of 0 to 127: {text!r}")
    return int(round(value))


def parse_points(text, tag, fields):
    """Rows of 'tag f1 f2 ...' lines as dicts; any other line that starts with tag fails."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            if line.lstrip().startswith(tag):
                raise BenchError(f"unreadable line: {line!r}")
            continue
        if len(words) != len(fields) + 1:
            raise BenchError(f"expected {len(fields)} values on line: {line!r}")
        row = {}
        for name, word in zip(fields, words[1:]):
            if name == "condition":
                row[name] = word
            elif name == "code":
                row[name] = to_code(word)
            else:
                row[name] = to_float(word, name)
        rows.append(row)
    return rows


def check_condition(row, condition):
    if abs(row["vdd"] - condition.vdd) > 1e-6 or abs(row["temp"] - condition.temp) > 1e-3:
        raise BenchError(f"{condition.name} ran at {row['vdd']} V and {row['temp']} C, "
                         f"not at {condition.vdd} V and {condition.temp} C")


# bias and DAC bench

BIAS_FIELDS = ("code", "i_ramp", "i_thr", "i_comp", "vdd", "temp")


def source_codes():
    """Codes whose operating points give the base current, the thirteen sources and the curves."""
    codes = [64] + [64 + (1 << bit) for bit in range(6)]
    codes += [63] + [63 - (1 << bit) for bit in range(6)]
    return list(dict.fromkeys(codes + list(CORE_CODES) + [0, 127]))


def bend(measured, curve, guess):
    """The linear sum x whose bent value x - curve * x^2 equals the measured one."""
    value = guess
    for _ in range(CURVE_ITERATIONS):
        value = measured + curve * value * value
    return value


def fit_side(steps, total):
    """Linear unit sums and the curvature of one side of the DAC.

    steps[k] is the measured change from code 64 with one group of units steered in, and total
    the change with every unit in. Each measured change is x - curve * x^2 of its linear sum.
    """
    curve = 0.0
    linear = list(steps)
    for _ in range(CURVE_ITERATIONS):
        linear = [bend(step, curve, guess) for step, guess in zip(steps, linear)]
        full = sum(linear)
        curve = (full - total) / (full * full)
    return linear, curve


def bias_settle_deck(header, netlist, condition, raw):
    return "\n".join([
        f"cowrtc_trimosc model, bias and DAC settling at {condition.name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'model_bias.spice'}",
        SIMULATION_OPTIONS,
        ".control",
        "set num_threads=1",
        f"alterparam vdd={condition.vdd}",
        "reset",
        f"option temp={condition.temp}",
        f"tran 0.1u {BIAS_SETTLE_US}u {BIAS_SETTLE_US - 1}u 0.5u",
        "let settled = i(vmramp)[length(time) - 1]",
        "echo \"settled_i_ramp = $&settled\"",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
        "",
    ])


def bias_op_deck(header, netlist, condition, starts):
    lines = [
        f"cowrtc_trimosc model, bias and DAC currents at {condition.name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'model_bias.spice'}",
        SIMULATION_OPTIONS,
        *starts,
        ".control",
        "set num_threads=1",
        f"alterparam vdd={condition.vdd}",
        "reset",
        f"option temp={condition.temp}",
    ]
    for code in source_codes():
        lines += alter_code(code)
        lines += [
            "op",
            "let ramp_now = i(vmramp)",
            "let thr_now = i(vmthr)",
            "let comp_now = i(vmcomp)",
            "let vdd_now = v(vdd_corner)",
            "let temp_now = v(temp_corner)",
            f"echo \"bias_point {code} $&ramp_now $&thr_now $&comp_now $&vdd_now $&temp_now\"",
            "destroy $curplot",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def read_settled(text):
    match = re.search(r"^settled_i_ramp = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("no settled_i_ramp in the settling log")
    return to_float(match.group(1), "settled_i_ramp")


def bias_sources(rows, condition, settled_ramp):
    """Base current, the thirteen sources and the threshold and comparator currents."""
    current = {}
    for row in rows:
        check_condition(row, condition)
        if row["code"] in current:
            raise BenchError(f"code {row['code']} appears twice at {condition.name}")
        current[row["code"]] = row
    missing = [code for code in source_codes() if code not in current]
    if missing:
        raise BenchError(f"no operating point at codes {missing} at {condition.name}")

    base = current[64]
    if not 0.5 * DESIGN_I_THR < base["i_thr"] < 2 * DESIGN_I_THR:
        raise BenchError(f"I_thr {base['i_thr'] * 1e9:.3f} nA at {condition.name} "
                         "is not a working reference")
    if abs(base["i_ramp"] / settled_ramp - 1) > AGREEMENT:
        raise BenchError(f"the operating point at {condition.name} is not the settled working point")

    ramp = {code: row["i_ramp"] for code, row in current.items()}
    sources = {"i_base": ramp[64], "i_thr": base["i_thr"], "i_comp": base["i_comp"]}

    # pull side: each bit alone above code 64, and all of them at code 127
    pulls, sources["i_pull_curve"] = fit_side(
        [ramp[64 + (1 << bit)] - ramp[64] for bit in range(6)], ramp[127] - ramp[64])

    # push side: the extra unit alone at code 63, each bit with it, and all of them at code 0
    # The extra unit is taken first, so that each bit is the part its group adds to it.
    pushed = [ramp[64] - ramp[63]] + [ramp[64] - ramp[63 - (1 << bit)] for bit in range(6)]
    extra, curve = 0.0, 0.0
    for _ in range(CURVE_ITERATIONS):
        extra = bend(pushed[0], curve, extra or pushed[0])
        groups = [bend(value, curve, value) - extra for value in pushed[1:]]
        full = extra + sum(groups)
        curve = (full - (ramp[64] - ramp[0])) / (full * full)
    sources["i_push_curve"] = curve
    sources["i_push_extra"] = extra
    for bit in range(6):
        sources[f"i_pull{bit}"] = pulls[bit]
        sources[f"i_push{bit}"] = groups[bit]
    for name in SOURCES:
        if sources[name] <= 0:
            raise BenchError(f"{name} is not positive at {condition.name}")
    sources["core_ramp"] = {code: ramp[code] for code in CORE_CODES}
    return sources


def ramp_current(sources, code):
    """The ramp current that the model's thirteen sources give at a code."""
    bits = code_bits(code)
    if bits[6]:
        total = sum(sources[f"i_pull{bit}"] for bit in range(6) if bits[bit])
        return sources["i_base"] + total - sources.get("i_pull_curve", 0.0) * total * total
    total = sources["i_push_extra"] + sum(sources[f"i_push{bit}"] for bit in range(6) if not bits[bit])
    return sources["i_base"] - total + sources.get("i_push_curve", 0.0) * total * total


# core bench

CORE_FIELDS = ("condition", "code", "period", "ramp_b", "ramp_a", "vref", "i_ramp", "vdd", "temp")


def wait_for_edges(first_run, tfrom, edges, kind="rise"):
    """Control lines that run on until the given edges of clk_out after tfrom are in."""
    return [
        f"let tfrom = {tfrom}",
        "let stop_at = tfrom + 40u",
        "let tries = 0",
        "while tries < 80",
        "  delete all",
        "  stop when time > $&stop_at",
        *(["  if tries = 0", "    run", "  else", "    resume", "  end"] if first_run else ["  resume"]),
        "  let edge_check = 0",
        f"  meas tran edge_check when v(clk_out)=$&vh {kind}={edges} td=$&tfrom",
        "  if edge_check > 0",
        "    break",
        "  end",
        "  let stop_at = stop_at + 5u",
        "  let tries = tries + 1",
        "end",
    ]


def core_measure(condition, code):
    # One period from clk_out rising: C2 ramps from the release of rs2, crosses Vref, then C1
    # ramps from the release of rs1 and crosses Vref before the next rising edge.
    return [
        "meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom",
        "meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom",
        "let trip_b = v(xcore.c2) - v(vref)",
        "let trip_a = v(xcore.c1) - v(vref)",
        "meas tran t_start_b when v(rs2)=$&vh fall=1 td=$&ta",
        "meas tran t_cross_b when trip_b=0 rise=1 td=$&t_start_b",
        "meas tran t_start_a when v(rs1)=$&vh fall=1 td=$&t_cross_b",
        "meas tran t_cross_a when trip_a=0 rise=1 td=$&t_start_a",
        "meas tran vref_mean avg v(vref) from=$&ta to=$&tb",
        "meas tran twin_mean avg i(vmtwin) from=$&ta to=$&tb",
        "meas tran temp_now find v(temp_corner) at=$&tb",
        "let period = tb - ta",
        "let ramp_b = t_cross_b - t_start_b",
        "let ramp_a = t_cross_a - t_start_a",
        "let vdd_now = @vcorner[dc]",
        "if t_cross_a > tb",
        f"  echo \"core_order {condition.name} {code}\"",
        "end",
        f"echo \"core_point {condition.name} {code} $&period $&ramp_b $&ramp_a $&vref_mean "
        "$&twin_mean $&vdd_now $&temp_now\"",
    ]


def core_deck(header, netlist, plan):
    """plan: (condition, ithr, icomp, [(code, current), (code, current)]) for each condition."""
    first = plan[0]
    lines = [
        "cowrtc_trimosc model, core and phase generator on a known ramp current",
        f".include {header}",
        f".include {netlist}",
        f".param iramp={first[3][0][1]:.6e} ithr={first[1]:.6e} icomp={first[2]:.6e}",
        f".include {ROOT / 'benches' / 'model_core.spice'}",
        SIMULATION_OPTIONS,
        TRANSIENT_SOLVER,
        TRANSIENT,
        ".control",
        "set num_threads=1",
        "save v(clk_out) v(xcore.c1) v(xcore.c2) v(vref) v(rs1) v(rs2) i(vmtwin) v(temp_corner)",
    ]
    for condition, ithr, icomp, steps in plan:
        (code_low, current_low), (code_high, current_high) = steps
        lines += [
            f"* {condition.name}, {condition.vdd} V and {condition.temp} C",
            f"alterparam vdd={condition.vdd}",
            f"alterparam iramp={current_low:.6e}",
            f"alterparam ithr={ithr:.6e}",
            f"alterparam icomp={icomp:.6e}",
            "reset",
            f"option temp={condition.temp}",
            f"let vh = {condition.vdd / 2}",
        ]
        lines += wait_for_edges(True, f"{CORE_SETTLE_US}u", 2)
        lines += core_measure(condition, code_low)
        lines += [f"alter @gramp[gain] = {current_high:.6e}"]
        lines += wait_for_edges(False, f"tb + {CORE_STEP_WAIT_US}u", 2)
        lines += core_measure(condition, code_high)
        lines += ["destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def core_parameters(rows, condition, i_thr):
    """Charge to threshold, C_eff, R and the delay terms from the two ramp currents."""
    points = [row for row in rows if row["condition"] == condition.name]
    if sorted(row["code"] for row in points) != sorted(CORE_CODES):
        raise BenchError(f"core bench at {condition.name} gave codes "
                         f"{[row['code'] for row in points]}, expected {list(CORE_CODES)}")
    for row in points:
        check_condition(row, condition)
        half = row["period"] / 2
        if not (0 < row["ramp_a"] < half and 0 < row["ramp_b"] < half):
            raise BenchError(f"core bench at {condition.name}, code {row['code']}: ramp times "
                             "do not fit in the period")
        if row["i_ramp"] <= 0 or row["vref"] <= 0:
            raise BenchError(f"core bench at {condition.name}: no ramp current or Vref")
    points.sort(key=lambda row: row["code"])
    low, high = points

    # split each half-period into the ramp to Vref and the delay to the next ramp
    measured = []
    for row in points:
        ramp = (row["ramp_a"] + row["ramp_b"]) / 2
        measured.append({
            "charge": row["i_ramp"] * ramp,
            "delay": row["period"] / 2 - ramp,
            "half": row["period"] / 2,
            "current": row["i_ramp"],
        })
    charge = (measured[0]["charge"] + measured[1]["charge"]) / 2
    vref = (low["vref"] + high["vref"]) / 2
    c_eff = charge / vref

    # fit td_a + td_b / slope so that the model meets both measured half-periods
    adjusted = [point["half"] - charge / point["current"] for point in measured]
    inverse = [c_eff / point["current"] for point in measured]
    if inverse[0] == inverse[1]:
        raise BenchError(f"core bench at {condition.name}: both ramp currents are equal")
    td_b = (adjusted[0] - adjusted[1]) / (inverse[0] - inverse[1])
    td_a = adjusted[0] - td_b * inverse[0]
    return {
        "c_eff": c_eff,
        "r_thr": vref / i_thr,
        "td_a": td_a,
        "td_b": td_b,
        "charge": charge,
        "vref": vref,
        "delay": {row["code"]: point["delay"] for row, point in zip(points, measured)},
    }


# model

MODEL_QUANTITIES = ["c_eff", "r_thr", "i_thr"] + SOURCES + CURVES + ["td_a", "td_b"]


def params_text(corner_name, corner, values):
    """Parameter file: values[condition] holds every model quantity at that condition."""
    lines = [f"corner {corner_name} {corner.vdd} {corner.temp}"]
    for quantity in MODEL_QUANTITIES:
        for condition, quantities in values:
            lines.append(f"{quantity} {condition.vdd} {condition.temp} {quantities[quantity]:.9e}")
    return "\n".join(lines) + "\n"


def model_half_period(values, current):
    """Half-period of the model at one measured condition, for the derived figures."""
    charge = values["c_eff"] * values["r_thr"] * values["i_thr"]
    return charge / current + values["td_a"] + values["td_b"] * values["c_eff"] / current


def model_delay(values, current):
    return values["td_a"] + values["td_b"] * values["c_eff"] / current


def nominal_current(values):
    """Ramp current that gives 32.768 kHz at one condition, by bisection."""
    target = 0.5 / TARGET_HZ
    low, high = 1e-9, 1e-6
    if not model_half_period(values, high) < target < model_half_period(values, low):
        raise BenchError("no ramp current gives 32.768 kHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if model_half_period(values, middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def run_model(run_dir, params, points, tag="model"):
    """Model frequency at (code, vdd, temp) points, from Icarus."""
    params_path = run_dir / f"{tag}.params"
    points_path = run_dir / f"{tag}.points"
    params_path.write_text(params)
    points_path.write_text("".join(f"{code} {vdd} {temp}\n" for code, vdd, temp in points))
    image = run_dir / f"{tag}_points.vvp"
    compile_log = run_command(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "trimosc_model.sv"),
         str(ROOT / "model" / "trimosc_model_points.sv")], run_dir, f"{tag}_compile.log")
    if "warning" in compile_log.lower():
        raise BenchError(f"iverilog warned, see {run_dir / (tag + '_compile.log')}")
    output = run_command(["vvp", "-n", str(image), f"+trimosc_params={params_path}",
                          f"+points={points_path}"], run_dir, f"{tag}_points.log")
    for line in output.splitlines():
        if "warning" in line:
            print(f"model_bench: {line}", file=sys.stderr)
    rows = parse_points(output, "model_point", ("code", "vdd", "temp", "freq"))
    if [(row["code"], row["vdd"], row["temp"]) for row in rows] != \
            [(code, round(vdd, 4), round(temp, 2)) for code, vdd, temp in points]:
        raise BenchError("the model did not report every point in order")
    return [row["freq"] for row in rows]


# whole circuit

TOP_FIELDS = ("code", "freq", "vdd", "temp")


def top_measure(code):
    # A whole period from the first edge of either sense, which saves a quarter period on average.
    return [
        "meas tran ta when v(clk_out)=$&vh cross=1 td=$&tfrom",
        "meas tran tb when v(clk_out)=$&vh cross=3 td=$&tfrom",
        "meas tran temp_now find v(temp_corner) at=$&tb",
        "let freq = 1/(tb - ta)",
        "let vdd_now = @vcorner[dc]",
        f"echo \"top_point {code} $&freq $&vdd_now $&temp_now\"",
    ]


def top_deck(header, netlist, runs):
    """runs: (condition, [codes]) for each transient; codes step within a run."""
    lines = [
        "cowrtc_trimosc model, whole circuit at the compared codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'trimosc.spice'}",
        (ROOT / "benches" / "top_stimulus.spice").read_text(),
        f".param code={runs[0][1][0]}",
        SIMULATION_OPTIONS,
        TRANSIENT_SOLVER,
        TRANSIENT,
        ".control",
        "set num_threads=1",
        "save v(clk_out) v(temp_corner)",
    ]
    for condition, codes in runs:
        lines += [
            f"* {condition.name}, {condition.vdd} V and {condition.temp} C",
            f"alterparam vdd={condition.vdd}",
            f"alterparam code={codes[0]}",
            "reset",
            f"option temp={condition.temp}",
            f"let vh = {condition.vdd / 2}",
        ]
        lines += wait_for_edges(True, f"{TOP_SETTLE_US}u", 3, "cross")
        lines += top_measure(codes[0])
        for code in codes[1:]:
            lines += alter_code(code)
            lines += wait_for_edges(False, f"tb + {TOP_STEP_WAIT_US}u", 3, "cross")
            lines += top_measure(code)
        lines += ["destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def error_pct(model_hz, transistor_hz):
    if transistor_hz <= 0 or model_hz <= 0:
        raise BenchError("a frequency is not positive")
    return 100.0 * (model_hz / transistor_hz - 1.0)


def worst_error(errors, codes):
    """Largest |error| over the listed codes; errors maps code to signed percent."""
    missing = [code for code in codes if code not in errors]
    if missing:
        raise BenchError(f"no error at codes {missing}")
    return max(abs(errors[code]) for code in codes)


# running

def run_command(command, run_dir, log_name):
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {run_dir / log_name}")
    return result.stdout


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_spice(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    print(f"model_bench: running {deck.name}", file=sys.stderr)
    before = child_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    print(f"model_bench: {deck.name} took {child_cpu_seconds() - before:.1f} CPU seconds", file=sys.stderr)
    log = run_dir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = simulator_errors(result.stdout + result.stderr)
    if result.returncode != 0 or errors:
        for line in errors[:5]:
            print(f"model_bench: {line}", file=sys.stderr)
        raise BenchError(f"ngspice failed, see {log}")
    if "core_order" in result.stdout:
        raise BenchError(f"the core's ramps did not come in the expected order, see {log}")
    return result.stdout


def measure_blocks(header, netlist, run_dir, points):
    """Run the bias and core benches at each condition and return the model's values there."""
    sources = {}
    for condition in points:
        raw = f"bias_{condition.name}.raw"
        output = run_spice(run_dir, f"bias_settle_{condition.name}",
                           bias_settle_deck(header, netlist, condition, raw))
        settled = read_settled(output)
        starts = nodesets(read_raw_point((run_dir / raw).read_text()))
        output = run_spice(run_dir, f"bias_op_{condition.name}",
                           bias_op_deck(header, netlist, condition, starts))
        sources[condition] = bias_sources(parse_points(output, "bias_point", BIAS_FIELDS),
                                          condition, settled)
        print(f"model_bench: {condition.name} I_base {sources[condition]['i_base'] * 1e9:.4f} nA, "
              f"I_thr {sources[condition]['i_thr'] * 1e9:.4f} nA", file=sys.stderr)

    plan = [(condition, sources[condition]["i_thr"], sources[condition]["i_comp"],
             [(code, sources[condition]["core_ramp"][code]) for code in CORE_CODES])
            for condition in points]
    output = run_spice(run_dir, "core", core_deck(header, netlist, plan))
    rows = parse_points(output, "core_point", CORE_FIELDS)
    values = []
    for condition in points:
        core = core_parameters(rows, condition, sources[condition]["i_thr"])
        quantities = {name: sources[condition][name] for name in SOURCES + CURVES + ["i_thr", "i_comp"]}
        quantities.update(core)
        print(f"model_bench: {condition.name} C_eff {core['c_eff'] * 1e12:.5f} pF, t_d "
              f"{core['delay'][32] * 1e9:.1f} and {core['delay'][96] * 1e9:.1f} ns", file=sys.stderr)
        values.append((condition, quantities))
    return values


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "corner"),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def model_figures(values, model_hz, top_hz):
    """Figures from the model's values and the model and transistor frequencies."""
    corner_values = values[0][1]
    supply_values = values[1][1]
    errors = {code: error_pct(model_hz[("corner", code)], top_hz[("corner", code)]) for code in CODES}
    figures = {"model_error_pct": worst_error(errors, ROW_CODES)}
    for code in CODES:
        figures[f"model_error_code{code}_pct"] = errors[code]
    figures["model_error_supply_end_pct"] = error_pct(model_hz[("supply_end", 64)],
                                                      top_hz[("supply_end", 64)])
    figures["model_error_temp_end_pct"] = error_pct(model_hz[("temp_end", 64)],
                                                    top_hz[("temp_end", 64)])
    if ("unmeasured", 64) in top_hz:
        figures["model_error_unmeasured_pct"] = error_pct(model_hz[("unmeasured", 64)],
                                                          top_hz[("unmeasured", 64)])
    for code in CODES:
        figures[f"freq_code{code}_khz"] = top_hz[("corner", code)] / 1000
        figures[f"model_code{code}_khz"] = model_hz[("corner", code)] / 1000

    # parameters against the architecture's budgets
    lsb = (ramp_current(corner_values, 127) - ramp_current(corner_values, 0)) / 127
    nominal = nominal_current(corner_values)
    code64 = ramp_current(corner_values, 64)
    shift = model_delay(supply_values, ramp_current(supply_values, 64)) - \
        model_delay(corner_values, code64)
    span = abs(values[1][0].vdd - values[0][0].vdd)
    figures.update({
        "c_eff_pf": corner_values["c_eff"] * 1e12,
        "vref_mv": corner_values["vref"] * 1e3,
        "td_code32_ns": corner_values["delay"][32] * 1e9,
        "td_code96_ns": corner_values["delay"][96] * 1e9,
        "td_ns": max(corner_values["delay"].values()) * 1e9,
        "td_shift_ns": abs(shift) * 1e9 * (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) / span,
        "i_base_na": corner_values["i_base"] * 1e9,
        "i_thr_na": corner_values["i_thr"] * 1e9,
        "i_nom_na": nominal * 1e9,
        "lsb_pct": 100 * lsb / nominal,
        "code64_share": code64 / nominal,
    })
    return figures


def main():
    try:
        header, netlist, run_dir, corner_name, vdd, temp = environment()
        points = conditions(vdd, temp)
        corner, supply_end, temp_end = points[:3]
        unmeasured = unmeasured_point(points)

        # block benches and the parameter file
        values = measure_blocks(header, netlist, run_dir, points)
        params = params_text(corner_name, corner, values)

        # model in Icarus
        compared = [(corner, list(CODES)), (supply_end, [64]), (temp_end, [64])]
        if unmeasured is not None:
            compared.append((unmeasured, [64]))
        keys = [(condition.name, code) for condition, codes in compared for code in codes]
        model_points = [(code, condition.vdd, condition.temp) for condition, codes in compared
                        for code in codes]
        model_hz = dict(zip(keys, run_model(run_dir, params, model_points)))

        # transistors
        output = run_spice(run_dir, "top", top_deck(header, netlist, compared))
        rows = parse_points(output, "top_point", TOP_FIELDS)
        expected = [(condition, code) for condition, codes in compared for code in codes]
        if len(rows) != len(expected):
            raise BenchError(f"the whole circuit gave {len(rows)} points, expected {len(expected)}")
        top_hz = {}
        for row, (condition, code) in zip(rows, expected):
            check_condition(row, condition)
            if row["code"] != code:
                raise BenchError(f"the whole circuit ran code {row['code']}, expected {code}")
            top_hz[(condition.name, code)] = row["freq"]
        figures = model_figures(values, model_hz, top_hz)
    except (BenchError, LoopError, OSError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1

    for key in keys:
        print(f"model_bench: {key[0]} code {key[1]}: model {model_hz[key] / 1000:.4f} kHz, "
              f"transistors {top_hz[key] / 1000:.4f} kHz", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
