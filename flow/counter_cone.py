#!/usr/bin/env python3
"""Reference-clock flops that the edge counter reaches"""

import argparse
import json
import sys
from collections import defaultdict

TOP = "trimosc_trim"
SOURCE = "edge_count"
MAX_CLOCK_DEPTH = 50


class ConeError(Exception):
    pass


def flop_name(cell_name):
    return cell_name.lstrip("\\").split("$")[0]


def is_flop(cell):
    return cell["type"].startswith("sg13g2_df") or cell["type"].startswith("sg13g2_sdf")


def load_module(netlist, top=TOP):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise ConeError(f"module {top} is not in the netlist")
    module = modules[top]
    for name, cell in module.get("cells", {}).items():
        if "port_directions" not in cell or "connections" not in cell:
            raise ConeError(f"cell {name} has no port directions")
    return module


def connectivity(module):
    drivers = {}
    loads = defaultdict(list)
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if not isinstance(bit, int):
                    continue
                if cell["port_directions"][pin] == "output":
                    drivers[bit] = (name, pin)
                else:
                    loads[bit].append((name, pin))
    return drivers, loads


def clock_root(module, drivers, bit):
    """Port that a clock pin's net comes from, through buffers and the clock gate"""
    for _ in range(MAX_CLOCK_DEPTH):
        if bit not in drivers:
            break
        name, _ = drivers[bit]
        cell = module["cells"][name]
        inputs = [pin for pin, direction in cell["port_directions"].items() if direction == "input"]
        pin = "CLK" if "CLK" in inputs else (inputs[0] if len(inputs) == 1 else None)
        if pin is None:
            raise ConeError(f"clock passes {name} ({cell['type']}), which has several inputs")
        bit = cell["connections"][pin][0]
    for port, description in module["ports"].items():
        if bit in description["bits"]:
            return port
    raise ConeError(f"clock net {bit} comes from no port")


def reached_flops(module, source=SOURCE, clock="clk_ref"):
    """Names of the flops on clock whose D input the source flops reach through logic"""
    drivers, loads = connectivity(module)
    flops = {name: cell for name, cell in module["cells"].items() if is_flop(cell)}
    sources = [name for name in flops if flop_name(name).startswith(source)]
    if not sources:
        raise ConeError(f"no {source} flops in the netlist")

    # walk forward from the counter's outputs, stopping at flops
    frontier = [bit for name in sources for bit in flops[name]["connections"]["Q"]]
    seen = set(frontier)
    reached = set()
    while frontier:
        bit = frontier.pop()
        for name, pin in loads.get(bit, []):
            cell = module["cells"][name]
            if name in flops:
                if pin == "D":
                    reached.add(name)
                continue
            for out_pin, bits in cell["connections"].items():
                if cell["port_directions"][out_pin] != "output":
                    continue
                for out in bits:
                    if isinstance(out, int) and out not in seen:
                        seen.add(out)
                        frontier.append(out)
    on_clock = [name for name in reached
                if clock_root(module, drivers, flops[name]["connections"]["CLK"][0]) == clock]
    return sorted(flop_name(name) for name in on_clock)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the synthesised logic")
    args = parser.parse_args()
    try:
        with open(args.netlist) as stream:
            module = load_module(json.load(stream))
        flops = reached_flops(module)
    except (ConeError, OSError, json.JSONDecodeError, KeyError) as problem:
        print(f"counter_cone: {problem}", file=sys.stderr)
        return 1
    print(f"counter_cone: {SOURCE} reaches {len(flops)} clk_ref flops")
    for name in flops:
        print(f"  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
