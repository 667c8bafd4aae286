#!/usr/bin/env python3
"""Trim search on the model, then the transistors at its code, run as a signoff command bench."""

import re
import sys

import model_bench
from bias_loop import LoopError
from model_bench import ROOT, BenchError

RESULT_LINE = re.compile(r"^trim_model code (\d+) error ([01]) cycles (\d+)\s*$")


def read_result(text):
    """The found code from the search log; a search that flags an error gives none."""
    results = [line for line in text.splitlines() if line.startswith("trim_model")]
    if len(results) != 1:
        raise BenchError(f"expected one search result, found {len(results)}")
    match = RESULT_LINE.match(results[0])
    if not match:
        raise BenchError(f"unreadable search result: {results[0]!r}")
    code, error, cycles = (int(group) for group in match.groups())
    print(f"model_trim: the search ended {cycles} reference cycles ({cycles / 32.768:.1f} ms) after start fell",
          file=sys.stderr)
    if error:
        raise BenchError("the trim logic flagged an error on the model")
    if not 0 < code < 127:
        raise BenchError(f"the search returned code {code}")
    return code


def run_search(run_dir, params, corner):
    """Run the trim logic on the model in Icarus and return its code."""
    params_path = run_dir / "model_trim.params"
    params_path.write_text(params)
    image = run_dir / "model_trim.vvp"
    sources = [ROOT / "model" / "trimosc_model.sv", ROOT / "rtl" / "trimosc_trim.sv",
               ROOT / "model" / "trimosc_model_trim.sv"]
    compile_log = model_bench.run_command(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)], run_dir, "model_trim_compile.log")
    if "warning" in compile_log.lower():
        raise BenchError(f"iverilog warned, see {run_dir / 'model_trim_compile.log'}")
    output = model_bench.run_command(
        ["vvp", "-n", str(image), f"+trimosc_params={params_path}", f"+vdd={corner.vdd}",
         f"+temp={corner.temp}"], run_dir, "model_trim.log")
    for line in output.splitlines():
        if line.startswith("trim_trial"):
            print(f"model_trim: {line}", file=sys.stderr)
    return read_result(output)


def main():
    try:
        header, netlist, run_dir, corner_name, vdd, temp = model_bench.environment()
        corner = model_bench.Condition("corner", vdd, temp)

        # block benches at the corner and the model's parameters
        values = model_bench.measure_blocks(header, netlist, run_dir, [corner])
        params = model_bench.params_text(corner_name, corner, values)

        # search on the model, then the model and the transistors at its code
        code = run_search(run_dir, params, corner)
        print(f"model_trim: the search on the model found code {code}", file=sys.stderr)
        model_hz = model_bench.run_model(run_dir, params, [(code, vdd, temp)])[0]
        output = model_bench.run_spice(run_dir, "top",
                                       model_bench.top_deck(header, netlist, [(corner, [code])]))
        rows = model_bench.parse_points(output, "top_point", model_bench.TOP_FIELDS)
        if len(rows) != 1 or rows[0]["code"] != code:
            raise BenchError("the whole circuit did not report the found code")
        model_bench.check_condition(rows[0], corner)
        top_hz = rows[0]["freq"]
    except (BenchError, LoopError, OSError) as problem:
        print(f"model_trim: {problem}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"freq_khz = {top_hz / 1000:.6g}")
    print(f"freq_error_pct = {100 * (top_hz / model_bench.TARGET_HZ - 1):.6g}")
    print(f"model_freq_khz = {model_hz / 1000:.6g}")
    print(f"model_error_pct = {model_bench.error_pct(model_hz, top_hz):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
