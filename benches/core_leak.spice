cowrtc_trimosc core leakage on the ramp and Vref nodes
.include ../spice/trimosc_core.spice
.options reltol=1e-4 method=gear

* phase A held: C1 ramps, C2 held at ground
vsup vdd 0 {vdd}
vst1 st1 0 {vdd}
vrs2 rs2 0 {vdd}
vswa sw_a 0 {vdd}
vst2 st2 0 0
vrs1 rs1 0 0
vswb sw_b 0 0

* ramp node mid-ramp and Vref at its level, each held by an ammeter
vramp ramp 0 0.15
vvref vref 0 0.3
xdut vdd 0 ramp vref i_comp sw_a sw_b st1 st2 rs1 rs2 comp_out trimosc_core
xload comp_out_y comp_out vdd 0 sg13g2_inv_1

* comparator bias, about 25 nA through a kit resistor
xrbias i_comp 0 0 rppd w=0.5u l=57000u b=0

* copy of the threshold resistor, whose current is taken off the Vref reading
vcopy vref_copy 0 0.3
xr1 vref_copy r1 0 rppd w=0.5u l=153.48u b=0
xr2 r1 r2 0 rppd w=0.5u l=153.48u b=0
xr3 r2 r3 0 rppd w=0.5u l=153.48u b=0
xr4 r3 r4 0 rppd w=0.5u l=153.48u b=0
xr5 r4 r5 0 rppd w=0.5u l=153.48u b=0
xr6 r5 r6 0 rppd w=0.5u l=153.48u b=0
xr7 r6 r7 0 rppd w=0.5u l=153.48u b=0
xr8 r7 r8 0 rppd w=0.5u l=153.48u b=0
xr9 r8 r9 0 rppd w=0.5u l=153.48u b=0
xr10 r9 r10 0 rppd w=0.5u l=153.48u b=0
xr11 r10 r11 0 rppd w=0.5u l=153.48u b=0
xr12 r11 r12 0 rppd w=0.5u l=153.48u b=0
xr13 r12 r13 0 rppd w=0.5u l=153.48u b=0
xr14 r13 r14 0 rppd w=0.5u l=153.48u b=0
xr15 r14 r15 0 rppd w=0.5u l=153.48u b=0
xr16 r15 r16 0 rppd w=0.5u l=153.48u b=0
xr17 r16 r17 0 rppd w=0.5u l=153.48u b=0
xr18 r17 r18 0 rppd w=0.5u l=153.48u b=0
xr19 r18 r19 0 rppd w=0.5u l=153.48u b=0
xr20 r19 r20 0 rppd w=0.5u l=153.48u b=0
xr21 r20 r21 0 rppd w=0.5u l=153.48u b=0
xr22 r21 r22 0 rppd w=0.5u l=153.48u b=0
xr23 r22 r23 0 rppd w=0.5u l=153.48u b=0
xr24 r23 r24 0 rppd w=0.5u l=153.48u b=0
xr25 r24 r25 0 rppd w=0.5u l=153.48u b=0
xr26 r25 r26 0 rppd w=0.5u l=153.48u b=0
xr27 r26 r27 0 rppd w=0.5u l=153.48u b=0
xr28 r27 r28 0 rppd w=0.5u l=153.48u b=0
xr29 r28 r29 0 rppd w=0.5u l=153.48u b=0
xr30 r29 r30 0 rppd w=0.5u l=153.48u b=0
xr31 r30 r31 0 rppd w=0.5u l=153.48u b=0
xr32 r31 r32 0 rppd w=0.5u l=153.48u b=0
xr33 r32 r33 0 rppd w=0.5u l=153.48u b=0
xr34 r33 r34 0 rppd w=0.5u l=153.48u b=0
xr35 r34 r35 0 rppd w=0.5u l=153.48u b=0
xr36 r35 r36 0 rppd w=0.5u l=153.48u b=0
xr37 r36 r37 0 rppd w=0.5u l=153.48u b=0
xr38 r37 r38 0 rppd w=0.5u l=153.48u b=0
xr39 r38 r39 0 rppd w=0.5u l=153.48u b=0
xr40 r39 r40 0 rppd w=0.5u l=153.48u b=0
xr41 r40 r41 0 rppd w=0.5u l=153.48u b=0
xr42 r41 r42 0 rppd w=0.5u l=153.48u b=0
xr43 r42 r43 0 rppd w=0.5u l=153.48u b=0
xr44 r43 r44 0 rppd w=0.5u l=153.48u b=0
xr45 r44 r45 0 rppd w=0.5u l=153.48u b=0
xr46 r45 r46 0 rppd w=0.5u l=153.48u b=0
xr47 r46 r47 0 rppd w=0.5u l=153.48u b=0
xr48 r47 0 0 rppd w=0.5u l=153.48u b=0

.control
set num_threads=1
op

* report the net current drawn from each node, positive out of the node
let leak_ramp_pa = -i(vramp)*1e12
let leak_vref_pa = (-i(vvref) + i(vcopy))*1e12
echo "leak_ramp_pa = $&leak_ramp_pa"
echo "leak_vref_pa = $&leak_vref_pa"
.endc
.end
