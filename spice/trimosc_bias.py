#!/usr/bin/env python3
"""Type out the trimosc_bias netlist with its design comments."""
import sys

N = "sg13_lv_nmos"
PL = "sg13_lv_pmos"
u = 1e-6
FINGER_W = 1.0 * u        # PMOS mirror finger, 2.5 nA each
FINGER_L = 20.0 * u
LEAK_FINGERS = 28         # gate-only fingers on ramp_in
SENSE_FINGERS = 3         # slew-assist sense devices


def junctions(w, ng):
    finger = w / ng
    shared = ng // 2 + 1 if ng > 1 else 1
    return finger * 0.34e-6 * shared, 2 * (finger + 0.34e-6) * shared


def um(x):
    return f"{x*1e6:.4g}u"


def pm2(x):
    return f"{x*1e12:.4g}p"


def mos(name, d, g, s, b, model, w, l, ng=1):
    area, perimeter = junctions(w, ng)
    return (f"{name} {d} {g} {s} {b} {model} w={um(w)} l={um(l)} ng={ng} "
            f"as={pm2(area)} ad={pm2(area)} ps={um(perimeter)} pd={um(perimeter)}")


def stack(name, d, g, s, b, model, w, l, ng, n):
    nodes = [d] + [f"{name.lower()}_{k}" for k in range(1, n)] + [s]
    return [mos(f"{name}{k+1}", nodes[k], g, nodes[k+1], b, model, w, l, ng) for k in range(n)]


def sink(tag, drain, ng, w=None):
    w = ng * 2 * u if w is None else w
    lines = [mos(f"XN{tag}K", drain, "vcn", f"n{tag.lower()}_c", "VSS", N, 0.5 * w, 2 * u, ng)]
    return lines + stack(f"XN{tag}", f"n{tag.lower()}_c", "nm", "VSS", "VSS", N, w, 10 * u, ng, 4)


out = []
o = out.append

# header
o("* trimosc_bias, current reference and ratio mirrors")
o("* Typed out by spice/trimosc_bias.py. Change the script, not this file.")
o("")
o(".subckt trimosc_bias VDD VSS ramp_in ramp i_thr i_comp i_dacref")
o("")

# reference core
o("* beta multiplier core")
o("* M2 is four fingers of M1, so the drop across the four 1.36 MOhm rppd legs is n*UT*ln(4)")
o("* at about 8 nA.")
o("* The drop is PTAT over rppd, so I_thr times the core's rppd gives a PTAT Vref at every res corner.")
o(mos("XM1", "nc", "nc", "VSS", "VSS", N, 0.5 * u, 10 * u))
o("* XM2C holds M2's drain against the supply. Without it M2's drain follows VDD, and DIBL moves")
o("* every current by 5% between 1.08 and 1.32 V at slow, which the comparator's delay follows.")
o(mos("XM2", "m2d", "nc", "rs0", "VSS", N, 2 * u, 10 * u, 4))
o(mos("XM2C", "na", "vcn", "m2d", "VSS", N, 2 * u, 2 * u, 4))
o(mos("XM3", "na", "na", "VDD", "VDD", PL, 1 * u, 10 * u))
o(mos("XM4", "nc", "na", "VDD", "VDD", PL, 1 * u, 10 * u))
for k in range(4):
    end = "VSS" if k == 3 else f"rs{k+1}"
    o(f"XRS{k+1} rs{k} {end} VSS rppd w=0.5u l=2621u b=0")
o("")

# start-up leg
o("* start-up leg")
o("* With the core off, XS2 leaks more than XS1, so su stays low and XS3 feeds the M1 diode.")
o("* Once running, XS1 (about 8 nA) overpowers XS2 (under 1 nA), su sits at VDD and XS3 is off.")
o("* XS2 senses the master line and not nc, because XS3's own current raises nc.")
o("* XCS holds su low while the supply ramps.")
o("* XS4 lifts the cascode line as well, because XM2C keeps the core off while vcn is at ground.")
o(mos("XS1", "su", "na", "VDD", "VDD", PL, 1 * u, 10 * u))
out += stack("XS2", "su", "nm", "VSS", "VSS", N, 0.15 * u, 10 * u, 1, 4)
o(mos("XS3", "nc", "su", "VDD", "VDD", PL, 0.15 * u, 2 * u))
o(mos("XS4", "vcn", "su", "VDD", "VDD", PL, 0.15 * u, 2 * u))
o("XCS su VSS cap_cmim w=5u l=5u")
o("")

# master diode and cascode bias
o("* NMOS master diode, 10 nA")
o(mos("XPD", "nm", "na", "VDD", "VDD", PL, 1.25 * u, 10 * u))
out += stack("XNM", "nm", "nm", "VSS", "VSS", N, 8 * u, 10 * u, 4, 4)
o("")
o("* cascode bias")
o("* XGN2 and XGP2 copy the output cascodes at a higher density, so every bottom device")
o("* sees a little more than the drop of XGN1 or XGP1, enough to saturate it at every corner.")
o(mos("XPV", "vcn", "na", "VDD", "VDD", PL, 0.3 * u, 10 * u))
o(mos("XGN2", "vcn", "vcn", "gn1", "VSS", N, 0.15 * u, 2 * u))
out += stack("XGN1", "gn1", "gn1", "VSS", "VSS", N, 0.15 * u, 10 * u, 1, 4)
out += stack("XNV", "vcp", "nc", "VSS", "VSS", N, 0.15 * u, 10 * u, 1, 2)
o(mos("XGP2", "vcp", "vcp", "gp1", "VDD", PL, 0.15 * u, 1 * u))
o(mos("XGP1", "gp1", "gp1", "VDD", "VDD", PL, 0.5 * u, 10 * u))
o("")

# NMOS sinks
o("* NMOS sinks, 2.5 nA for each 2u finger of a four-segment stack")
o("* Stacks of 10u segments stay in the model's length range. Ratios are finger counts, and the")
o("* cascodes have the same finger counts, so every bottom device sees the same drain voltage.")
o("* XNX feeds the threshold master (8 fingers, 20 nA), XNR sinks I_64 (17 fingers, 42.5 nA),")
o("* XNF sinks I_dref (7.13 nA, its width trimmed 1.2% for the narrower fingers).")
out += sink("X", "pm", 8)
out += sink("R", "ramp_in", 17)
out += sink("F", "i_dacref", 3, 5.775 * u)
o("* comparator reference, from the core because its accuracy does not matter")
o(mos("XNCK", "i_comp", "vcn", "ncc", "VSS", N, 2.5 * u, 2 * u))
o(mos("XNC", "ncc", "nc", "VSS", "VSS", N, 1.5625 * u, 10 * u))
o("")

# PMOS mirrors
o("* threshold mirror, 32:8 fingers from the 20 nA master")
o("* Every PMOS mirror finger is 1u x 20u at 2.5 nA. This is deep enough in weak inversion that")
o("* gate tunneling takes about 0.43% of a diode's current at ff and 70 C, and large enough")
o("* for matching. ramp_in then sits 0.22 to 0.39 V below VDD over codes and corners.")
o(mos("XPM", "pmc", "pm", "VDD", "VDD", PL, 8 * FINGER_W, FINGER_L, 8))
o(mos("XPMC", "pm", "vcp", "pmc", "VDD", PL, 1 * u, 1 * u))
o(mos("XPT", "ptc", "pm", "VDD", "VDD", PL, 32 * FINGER_W, FINGER_L, 32))
o(mos("XPTC", "i_thr", "vcp", "ptc", "VDD", PL, 4 * u, 1 * u, 4))
o("")
o("* ramp mirror, 17:17 fingers")
o("* XPRD is gate area only. It gives ramp_in the same tunneling current per nA as the threshold")
o("* diode (43 fingers on 20 nA), so the robbed fractions cancel in I_thr / I_ramp at every corner")
o("* and temperature. A gate over an idle channel leaks about twice as much as a saturated")
o("* finger, so 28 fingers stand for 56.")
o(mos("XPR1", "pr1c", "ramp_in", "VDD", "VDD", PL, 17 * FINGER_W, FINGER_L, 17))
o(mos("XPR1C", "ramp_in", "vcp", "pr1c", "VDD", PL, 2 * u, 1 * u))
o(mos("XPR2", "pr2c", "ramp_in", "VDD", "VDD", PL, 17 * FINGER_W, FINGER_L, 17))
o(mos("XPR2C", "ramp", "vcp", "pr2c", "VDD", PL, 2 * u, 1 * u))
o(mos("XPRD", "VDD", "ramp_in", "VDD", "VDD", PL, LEAK_FINGERS * FINGER_W, FINGER_L, LEAK_FINGERS))
o("")

# slew assist
o("* slew assist")
o("* The nA branches alone need over 100 us to swing the mirror gates after power-up.")
o("* Each sense device trips once its line is within a few tens of mV of its operating point,")
o("* which turns its boost device off. Each detector then draws only its sink (1 to 3 nA).")
o("* XKP and XJP are three mirror fingers, because with one finger the fast corner's sink")
o("* outweighs XJP at the low codes, and XJB then clamps the ramp_in current there.")
o(mos("XHN", "kn", "nm", "VSS", "VSS", N, 1 * u, 10 * u))
o(mos("XHP", "kn", "na", "VDD", "VDD", PL, 0.15 * u, 10 * u))
o(mos("XHB", "VDD", "kn", "nm", "VSS", N, 0.3 * u, 2 * u))
o(mos("XKP", "kp", "pm", "VDD", "VDD", PL, SENSE_FINGERS * FINGER_W, FINGER_L, SENSE_FINGERS))
out += stack("XKN", "kp", "nc", "VSS", "VSS", N, 0.15 * u, 10 * u, 1, 4)
o(mos("XKB", "VSS", "kp", "pm", "VDD", PL, 1 * u, 1 * u))
o(mos("XJP", "kr", "ramp_in", "VDD", "VDD", PL, SENSE_FINGERS * FINGER_W, FINGER_L, SENSE_FINGERS))
out += stack("XJN", "kr", "nc", "VSS", "VSS", N, 0.15 * u, 10 * u, 1, 4)
o(mos("XJB", "VSS", "kr", "ramp_in", "VDD", PL, 1 * u, 1 * u))
o("")
o(".ends trimosc_bias")

print(f"trimosc_bias: writing {sys.argv[1]}")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
