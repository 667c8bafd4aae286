cowrtc_trimosc core leakage on the ramping capacitor
.include ../spice/trimosc_core.spice
.param vdd=1.2
.options reltol=1e-4 method=gear

* phase A held: C1 ramps, C2 held at ground
vsup vdd 0 {vdd}
vst1 st1 0 {vdd}
vrs2 rs2 0 {vdd}
vswa sw_a 0 {vdd}
vst2 st2 0 0
vrs1 rs1 0 0
vswb sw_b 0 0

* ramp node mid-ramp, Vref at its level, comparator bias from a kit resistor
vramp ramp 0 0.15
vvref vref 0 0.3
xrbias i_comp 0 0 rppd w=0.5u l=20000u b=0
xdut vdd 0 ramp vref i_comp sw_a sw_b st1 st2 rs1 rs2 comp_out trimosc_core
xload comp_out_y comp_out vdd 0 sg13g2_inv_1

.control
set num_threads=1
op
let leak_ramp_pa = -i(vramp)*1e12
echo "leak_ramp_pa = $&leak_ramp_pa"
.endc
.end
