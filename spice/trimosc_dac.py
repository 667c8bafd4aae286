#!/usr/bin/env python3
"""Type out the trim DAC netlist with its design comments."""
import sys

UNIT_W, UNIT_L = 0.5, 16.0        # lv PMOS unit, one finger
MIRROR_W, MIRROR_L = 0.15, 80.0   # lv NMOS turnaround
MIRROR_TOP_W, MIRROR_TOP_L = 4.0, 2.0   # self-cascode top, two fingers
CASCODE_W, CASCODE_L = 10.0, 0.3  # pull cascode, four fingers
CASCODE_BIAS_W, CASCODE_BIAS_L = 0.5, 8.0   # its gate diode
OFFSET_UNITS = 4
SWITCH_W, SWITCH_L = 0.15, 0.13
LOGIC_W, LOGIC_L = 0.15, 0.13

def fmt(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")

def dev(name, d, g, s, b, model, w, l, ng=1):
    area = w * 0.34
    perim = 2 * (w / ng + 0.34) * ng
    return (f"{name} {d} {g} {s} {b} {model} w={fmt(w)}u l={fmt(l)}u ng={ng} "
            f"as={fmt(area)}p ad={fmt(area)}p ps={fmt(perim)}u pd={fmt(perim)}u")

def unit(name, d, weight):
    return dev(name, d, "i_dacref", "VDD", "VDD", "sg13_lv_pmos", weight * UNIT_W, UNIT_L, weight)

def pswitch(name, d, g, s):
    return dev(name, d, g, s, "VDD", "sg13_lv_pmos", SWITCH_W, SWITCH_L)

def inverter(name, y, a):
    return [dev(f"XM{name}P", y, a, "VDD", "VDD", "sg13_lv_pmos", LOGIC_W, LOGIC_L),
            dev(f"XM{name}N", y, a, "VSS", "VSS", "sg13_lv_nmos", LOGIC_W, LOGIC_L)]

out = []
o = out.append
o("* Trim DAC")
o("* Typed out by spice/trimosc_dac.py. Change the script, not this file.")
o("")
o(".subckt trimosc_dac VDD VSS i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in")
o("")
o("* reference diode")
o("* Every source is one device with one finger per unit of weight, so the narrow-width")
o("* shift of the kit cancels in every ratio.")
o(unit("XMREF", "i_dacref", 32))
o("")
o("* push sources")
for k in range(6):
    o(unit(f"XMPUSH{k}", f"push_{k}", 1 << k))
o(unit("XMPUSHX", "push_extra", 1))
o("")
o("* pull sources")
o("* The pull units are PMOS as well and reach ramp_in through one NMOS mirror. A thin-oxide")
o("* NMOS at one unit a finger sits near Vgs = 0 at the fast corner, where its diode cannot")
o("* stay saturated.")
for k in range(6):
    o(unit(f"XMPULL{k}", f"pull_{k}", 1 << k))
o("")
o("* pull cascode")
o("* The pull units and the offset drain into pull_sum, which the cascode holds a fixed")
o("* drop below VDD, so their Vds stays constant over the supply as the push units' does.")
o("* Its gate is a long PMOS diode fed by a copy of the pulled current at 1/533 of the")
o("* cascode's W/L, so the drop is the same at every code, about 0.13 V at slow and 0.27 V")
o("* at typical. With the gate on ramp_in the DAC bench's operating points did not converge.")
o(unit("XMOFFSET", "pull_sum", OFFSET_UNITS))
o(dev("XMPCAS", "mirror_in", "pull_gate", "pull_sum", "VDD", "sg13_lv_pmos", CASCODE_W, CASCODE_L, 4))
o(dev("XMPCASB", "pull_gate", "pull_gate", "VDD", "VDD", "sg13_lv_pmos", CASCODE_BIAS_W, CASCODE_BIAS_L))
o(dev("XMPCASN", "pull_gate", "mirror_in", "VSS", "VSS", "sg13_lv_nmos", MIRROR_W, MIRROR_L))
o("")
o("* turnaround mirror")
o("* The offset keeps the mirror diode above 0.07 V at the fast corner with no pull")
o("* unit steered in, and the cancel source pushes the same current back into ramp_in.")
o("* Both sides are self-cascodes, a wide top device over the long one with the gates")
o("* tied, so the output's long device sees the diode's drain voltage while ramp_in")
o("* follows VDD.")
o(unit("XMCANCEL", "ramp_in", OFFSET_UNITS))
o(dev("XMMIRDC", "mirror_in", "mirror_in", "mirror_d", "VSS", "sg13_lv_nmos", MIRROR_TOP_W, MIRROR_TOP_L, 2))
o(dev("XMMIRD", "mirror_d", "mirror_in", "VSS", "VSS", "sg13_lv_nmos", MIRROR_W, MIRROR_L))
o(dev("XMMIROC", "ramp_in", "mirror_in", "mirror_o", "VSS", "sg13_lv_nmos", MIRROR_TOP_W, MIRROR_TOP_L, 2))
o(dev("XMMIRO", "mirror_o", "mirror_in", "VSS", "VSS", "sg13_lv_nmos", MIRROR_W, MIRROR_L))
o("")
o("* start-up of the bias line")
o("* The gate area of the units holds i_dacref near VDD after the supply rises, and the")
o("* bias sink alone would slew it for over 100 us. The kick node stays at VSS on its")
o("* capacitor while the pull-down drags the line until the units conduct, then one unit")
o("* charges the kick node to VDD. The pull-down is a PMOS, so its gate at VDD is beyond")
o("* its source and it leaks under 1 pA at the fast corner, where an NMOS stack leaks 90 pA.")
o("XCKICK kick VSS cap_cmim w=5u l=5u")
o(dev("XMKICK", "VSS", "kick", "i_dacref", "VDD", "sg13_lv_pmos", SWITCH_W, 0.5))
o(unit("XMKICKL", "kick", 1))
o("")
o("* steering switches")
o("* Every unit goes to its output through two series switches and to VSS through two")
o("* parallel ones, so an off switch has its gate at VDD, at least 0.1 V above both its")
o("* ends. The switch at the output is the one gated by the sign, so the gate tunnelling")
o("* seen by ramp_in and pull_sum changes only at the 63-to-64 step.")
for k in range(6):
    o(pswitch(f"XSPUSH{k}A", "ramp_in", "trim6", f"push_mid_{k}"))
    o(pswitch(f"XSPUSH{k}B", f"push_mid_{k}", f"trim{k}", f"push_{k}"))
    o(pswitch(f"XSPUSH{k}C", "VSS", "trim6_n", f"push_{k}"))
    o(pswitch(f"XSPUSH{k}D", "VSS", f"trim{k}_n", f"push_{k}"))
o(pswitch("XSPUSHXA", "ramp_in", "trim6", "push_extra"))
o(pswitch("XSPUSHXB", "VSS", "trim6_n", "push_extra"))
for k in range(6):
    o(pswitch(f"XSPULL{k}A", "pull_sum", "trim6_n", f"pull_mid_{k}"))
    o(pswitch(f"XSPULL{k}B", f"pull_mid_{k}", f"trim{k}_n", f"pull_{k}"))
    o(pswitch(f"XSPULL{k}C", "VSS", "trim6", f"pull_{k}"))
    o(pswitch(f"XSPULL{k}D", "VSS", f"trim{k}", f"pull_{k}"))
o("")
o("* tunnelling balance")
o("* Seven dummy switches on ramp_in, gated by the inverted sign, match the seven")
o("* sign-gated switches there, so the channel tunnelling into their gates does not step")
o("* at the 63-to-64 carry (about 2 pA a switch at the fast corner).")
for k in range(7):
    o(pswitch(f"XSBAL{k}", "ramp_in", "trim6_n", "ramp_in"))
o("")
o("* trim inverters")
out.extend(inverter("INV6", "trim6_n", "trim6"))
for k in range(6):
    out.extend(inverter(f"INV{k}", f"trim{k}_n", f"trim{k}"))
o("")
o(".ends trimosc_dac")
print(f"trimosc_dac: writing {sys.argv[1]}")
with open(sys.argv[1], "w") as f:
    f.write("\n".join(out) + "\n")
