#!/usr/bin/env python3
"""Type out the trimosc_bias netlist with its design comments."""
import sys, json

P = dict(wf=1.0, lp=20.0, dummy=28, kfing=3, nscale=1.0, gp1w=0.5, gp1l=10.0, gp2w=0.15, gp2l=1.0,
         cw=1.0, cl=1.0, sd=0, dw=1.0, dl=1.0)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))

def diff(w, ng):
    wf = w / ng
    nd = ng // 2 + 1 if ng > 1 else 1
    return wf * 0.34e-6 * nd, 2 * (wf + 0.34e-6) * nd

def um(x):
    return f"{x*1e6:.4g}u"

def pm2(x):
    return f"{x*1e12:.4g}p"

def mos(name, d, g, s, b, model, w, l, ng=1):
    a, p = diff(w, ng)
    return (f"{name} {d} {g} {s} {b} {model} w={um(w)} l={um(l)} ng={ng} "
            f"as={pm2(a)} ad={pm2(a)} ps={um(p)} pd={um(p)}")

def stack(name, d, g, s, b, model, w, l, ng, n):
    lines = []
    nodes = [d] + [f"{name.lower()}_{k}" for k in range(1, n)] + [s]
    for k in range(n):
        lines.append(mos(f"{name}{k+1}", nodes[k], g, nodes[k+1], b, model, w, l, ng))
    return lines

N = "sg13_lv_nmos"
PL = "sg13_lv_pmos"
u = 1e-6
wf = P['wf'] * u
lp = P['lp'] * u
out = []
o = out.append
o("* trimosc_bias, current reference and ratio mirrors")
o("* Typed out by spice/trimosc_bias.py. Change the script, not this file.")
o("")
o(".subckt trimosc_bias VDD VSS ramp_in ramp i_thr i_comp i_dacref")
o("")
o("* beta multiplier core")
o(mos("XM1", "nc", "nc", "VSS", "VSS", N, 0.5*u, 10*u))
o(mos("XM2", "na", "nc", "rs0", "VSS", N, 2*u, 10*u, 4))
o(mos("XM3", "na", "na", "VDD", "VDD", PL, 1*u, 10*u))
o(mos("XM4", "nc", "na", "VDD", "VDD", PL, 1*u, 10*u))
for k in range(4):
    a = f"rs{k}"
    b = "VSS" if k == 3 else f"rs{k+1}"
    o(f"XRS{k+1} {a} {b} VSS rppd w=0.5u l=3035u b=0")
o("")
o("* start-up leg")
o(mos("XS1", "su", "na", "VDD", "VDD", PL, 1*u, 10*u))
out += stack("XS2", "su", "nm", "VSS", "VSS", N, 0.15*u, 10*u, 1, 4)
o(mos("XS3", "nc", "su", "VDD", "VDD", PL, 0.15*u, 2*u))
o("XCS su VSS cap_cmim w=5u l=5u")
o("")
o("* NMOS master diode")
o(mos("XPD", "nm", "na", "VDD", "VDD", PL, 1.25*u, 10*u))
out += stack("XNM", "nm", "nm", "VSS", "VSS", N, 8*u, 10*u, 4, 4)
o("")
o("* cascode bias")
o(mos("XPV", "vcn", "na", "VDD", "VDD", PL, 0.3*u, 10*u))
o(mos("XGN2", "vcn", "vcn", "gn1", "VSS", N, 0.15*u, 2*u))
out += stack("XGN1", "gn1", "gn1", "VSS", "VSS", N, 0.15*u, 10*u, 1, 4)
out += stack("XNV", "vcp", "nc", "VSS", "VSS", N, 0.15*u, 10*u, 1, 2)
o(mos("XGP2", "vcp", "vcp", "gp1", "VDD", PL, P['gp2w']*u, P['gp2l']*u))
o(mos("XGP1", "gp1", "gp1", "VDD", "VDD", PL, P['gp1w']*u, P['gp1l']*u))
o("")
o("* NMOS sinks")
ns = P['nscale']
def nout(tag, drain, ng, w=None):
    w = (w if w is not None else ng*2*u) * ns
    r = [mos(f"XN{tag}K", drain, "vcn", f"n{tag.lower()}_c", "VSS", N, 0.5*w/ns, 2*u, ng)]
    r += stack(f"XN{tag}", f"n{tag.lower()}_c", "nm", "VSS", "VSS", N, w, 10*u, ng, 4)
    return r
out += nout("X", "pm", 8)
out += nout("R", "ramp_in", 17)
out += nout("F", "i_dacref", 3, 5.775*u)
o(mos("XNCK", "i_comp", "vcn", "ncc", "VSS", N, 2.5*u, 2*u))
o(mos("XNC", "ncc", "nc", "VSS", "VSS", N, 1.5625*u, 10*u))
o("")
cw = P['cw'] * u
cl = P['cl'] * u
if P['sd']:
    dw = P['dw'] * u
    dl = P['dl'] * u
    o("* threshold mirror")
    o(mos("XPM", "pmg", "pmg", "VDD", "VDD", PL, 8*wf, lp, 8))
    o(mos("XPMC", "pm", "pm", "pmg", "VDD", PL, dw, dl))
    o(mos("XPT", "ptc", "pmg", "VDD", "VDD", PL, 32*wf, lp, 32))
    o(mos("XPTC", "i_thr", "vcp", "ptc", "VDD", PL, 4*cw, cl, 4))
    o("")
    o("* ramp mirror")
    o(mos("XPR1", "rg", "rg", "VDD", "VDD", PL, 17*wf, lp, 17))
    o(mos("XPR1C", "ramp_in", "ramp_in", "rg", "VDD", PL, 2*dw, dl))
    o(mos("XPR2", "pr2c", "rg", "VDD", "VDD", PL, 17*wf, lp, 17))
    o(mos("XPR2C", "ramp", "vcp", "pr2c", "VDD", PL, 2*cw, cl))
    if P['dummy'] > 0:
        o(mos("XPRD", "VDD", "rg", "VDD", "VDD", PL, P['dummy']*wf, lp, P['dummy']))
    gpm, grm = "pmg", "rg"
else:
    o("* threshold mirror")
    o(mos("XPM", "pmc", "pm", "VDD", "VDD", PL, 8*wf, lp, 8))
    o(mos("XPMC", "pm", "vcp", "pmc", "VDD", PL, cw, cl))
    o(mos("XPT", "ptc", "pm", "VDD", "VDD", PL, 32*wf, lp, 32))
    o(mos("XPTC", "i_thr", "vcp", "ptc", "VDD", PL, 4*cw, cl, 4))
    o("")
    o("* ramp mirror")
    o(mos("XPR1", "pr1c", "ramp_in", "VDD", "VDD", PL, 17*wf, lp, 17))
    o(mos("XPR1C", "ramp_in", "vcp", "pr1c", "VDD", PL, 2*cw, cl))
    o(mos("XPR2", "pr2c", "ramp_in", "VDD", "VDD", PL, 17*wf, lp, 17))
    o(mos("XPR2C", "ramp", "vcp", "pr2c", "VDD", PL, 2*cw, cl))
    if P['dummy'] > 0:
        o(mos("XPRD", "VDD", "ramp_in", "VDD", "VDD", PL, P['dummy']*wf, lp, P['dummy']))
    o("")
    gpm, grm = "pm", "ramp_in"
o("* slew assist")
o(mos("XHN", "kn", "nm", "VSS", "VSS", N, 1*u, 10*u))
o(mos("XHP", "kn", "na", "VDD", "VDD", PL, 0.15*u, 10*u))
o(mos("XHB", "VDD", "kn", "nm", "VSS", N, 0.3*u, 2*u))
o(mos("XKP", "kp", gpm, "VDD", "VDD", PL, P['kfing']*wf, lp, P['kfing']))
out += stack("XKN", "kp", "nc", "VSS", "VSS", N, 0.15*u, 10*u, 1, 4)
o(mos("XKB", "VSS", "kp", "pm", "VDD", PL, 1*u, 1*u))
o(mos("XJP", "kr", grm, "VDD", "VDD", PL, P['kfing']*wf, lp, P['kfing']))
out += stack("XJN", "kr", "nc", "VSS", "VSS", N, 0.15*u, 10*u, 1, 4)
o(mos("XJB", "VSS", "kr", "ramp_in", "VDD", PL, 1*u, 1*u))
o("")
o(".ends trimosc_bias")
COMMENTS = {
"* beta multiplier core\n":
"* beta multiplier core\n* M2 is four fingers of M1, so the drop across the four 1.58 MOhm rppd legs is n*UT*ln(4)\n* at about 8 nA.\n* The drop is PTAT over rppd, so I_thr times the core's rppd gives a PTAT Vref at every res corner.\n",
"* start-up leg\n":
"* start-up leg\n* With the core off, XS2 leaks more than XS1, so su stays low and XS3 feeds the M1 diode.\n* Once running, XS1 (about 8 nA) overpowers XS2 (under 1 nA), su sits at VDD and XS3 is off.\n* XS2 senses the master line and not nc, because XS3's own current raises nc.\n* XCS holds su low while the supply ramps.\n",
"* NMOS master diode\n": "* NMOS master diode, 10 nA\n",
"* cascode bias\n": "* cascode bias\n* XGN2 and XGP2 copy the output cascodes at a higher density, so every bottom device\n* sees a little more than the drop of XGN1 or XGP1, enough to saturate it at every corner.\n",
"* NMOS sinks\n": "* NMOS sinks, 2.5 nA for each 2u finger of a four-segment stack\n* Stacks of 10u segments stay in the model's length range. Ratios are finger counts, and the\n* cascodes have the same finger counts, so every bottom device sees the same drain voltage.\n* XNX feeds the threshold master (8 fingers, 20 nA), XNR sinks I_64 (17 fingers, 42.5 nA),\n* XNF sinks I_dref (7.13 nA, its width trimmed 1.2% for the narrower fingers).\n",
"XNCK i_comp": "* comparator reference, from the core because its accuracy does not matter\nXNCK i_comp",
"* threshold mirror\n":
"* threshold mirror, 32:8 fingers from the 20 nA master\n* Every PMOS mirror finger is 1u x 20u at 2.5 nA. This is deep enough in weak inversion that\n* gate tunneling takes about 0.43% of a diode's current at ff and 70 C, and large enough\n* for matching. ramp_in then sits 0.22 to 0.39 V below VDD over codes and corners.\n",
"* ramp mirror\n":
"* ramp mirror, 17:17 fingers\n* XPRD is gate area only. It gives ramp_in the same tunneling current per nA as the threshold\n* diode (43 fingers on 20 nA), so the robbed fractions cancel in I_thr / I_ramp at every corner\n* and temperature. A gate over an idle channel leaks about twice as much as a saturated\n* finger, so 28 fingers stand for 56.\n",
"* slew assist\n": "* slew assist\n* The nA branches alone need over 100 us to swing the mirror gates after power-up.\n* Each sense device trips once its line is within a few tens of mV of its operating point,\n* which turns its boost device off. Each detector then draws only its sink (1 to 3 nA).\n* XKP and XJP are three mirror fingers, because with one finger the fast corner's sink\n* outweighs XJP at the low codes, and XJB then clamps the ramp_in current there.\n",
}

text = "\n".join(out) + "\n"
for plain, commented in COMMENTS.items():
    assert plain in text, plain
    text = text.replace(plain, commented)
open(sys.argv[1], "w").write(text)
