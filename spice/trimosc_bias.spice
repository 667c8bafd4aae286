* trimosc_bias, current reference and ratio mirrors
* Typed out by spice/trimosc_bias.py. Change the script, not this file.

.subckt trimosc_bias VDD VSS ramp_in ramp i_thr i_comp i_dacref

* beta multiplier core
* M2 is four fingers of M1, so the drop across the four 1.36 MOhm rppd legs is n*UT*ln(4)
* at about 8 nA.
* The drop is PTAT over rppd, so I_thr times the core's rppd gives a PTAT Vref at every res corner.
XM1 nc nc VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XM2C holds M2's drain against the supply. Without it M2's drain follows VDD, and DIBL moves
* every current by 5% between 1.08 and 1.32 V at slow, which the comparator's delay follows.
XM2 m2d nc rs0 VSS sg13_lv_nmos w=2u l=10u ng=4 as=0.51p ad=0.51p ps=5.04u pd=5.04u
XM2C na vcn m2d VSS sg13_lv_nmos w=2u l=2u ng=4 as=0.51p ad=0.51p ps=5.04u pd=5.04u
XM3 na na VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 nc na VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRS1 rs0 rs1 VSS rppd w=0.5u l=2621u b=0
XRS2 rs1 rs2 VSS rppd w=0.5u l=2621u b=0
XRS3 rs2 rs3 VSS rppd w=0.5u l=2621u b=0
XRS4 rs3 VSS VSS rppd w=0.5u l=2621u b=0

* start-up leg
* With the core off, XS2 leaks more than XS1, so su stays low and XS3 feeds the M1 diode.
* Once running, XS1 (about 8 nA) overpowers XS2 (under 1 nA), su sits at VDD and XS3 is off.
* XS2 senses the master line and not nc, because XS3's own current raises nc.
* XCS holds su low while the supply ramps.
* XS4 lifts the cascode line as well, because XM2C keeps the core off while vcn is at ground.
XS1 su na VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS21 su nm xs2_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS22 xs2_1 nm xs2_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS23 xs2_2 nm xs2_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS24 xs2_3 nm VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3 nc su VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4 vcn su VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCS su VSS cap_cmim w=5u l=5u

* NMOS master diode, 10 nA
XPD nm na VDD VDD sg13_lv_pmos w=1.25u l=10u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XNM1 nm nm xnm_1 VSS sg13_lv_nmos w=8u l=10u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XNM2 xnm_1 nm xnm_2 VSS sg13_lv_nmos w=8u l=10u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XNM3 xnm_2 nm xnm_3 VSS sg13_lv_nmos w=8u l=10u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XNM4 xnm_3 nm VSS VSS sg13_lv_nmos w=8u l=10u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* cascode bias
* XGN2 and XGP2 copy the output cascodes at a higher density, so every bottom device
* sees a little more than the drop of XGN1 or XGP1, enough to saturate it at every corner.
XPV vcn na VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN2 vcn vcn gn1 VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGN11 gn1 gn1 xgn1_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGN12 xgn1_1 gn1 xgn1_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGN13 xgn1_2 gn1 xgn1_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGN14 xgn1_3 gn1 VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNV1 vcp nc xnv_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNV2 xnv_1 nc VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP2 vcp vcp gp1 VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP1 gp1 gp1 VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS sinks, 2.5 nA for each 2u finger of a four-segment stack
* Stacks of 10u segments stay in the model's length range. Ratios are finger counts, and the
* cascodes have the same finger counts, so every bottom device sees the same drain voltage.
* XNX feeds the threshold master (8 fingers, 20 nA), XNR sinks I_64 (17 fingers, 42.5 nA),
* XNF sinks I_dref (7.13 nA, its width trimmed 1.2% for the narrower fingers).
XNXK pm vcn nx_c VSS sg13_lv_nmos w=8u l=2u ng=8 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XNX1 nx_c nm xnx_1 VSS sg13_lv_nmos w=16u l=10u ng=8 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XNX2 xnx_1 nm xnx_2 VSS sg13_lv_nmos w=16u l=10u ng=8 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XNX3 xnx_2 nm xnx_3 VSS sg13_lv_nmos w=16u l=10u ng=8 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XNX4 xnx_3 nm VSS VSS sg13_lv_nmos w=16u l=10u ng=8 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XNRK ramp_in vcn nr_c VSS sg13_lv_nmos w=17u l=2u ng=17 as=3.06p ad=3.06p ps=24.12u pd=24.12u
XNR1 nr_c nm xnr_1 VSS sg13_lv_nmos w=34u l=10u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
XNR2 xnr_1 nm xnr_2 VSS sg13_lv_nmos w=34u l=10u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
XNR3 xnr_2 nm xnr_3 VSS sg13_lv_nmos w=34u l=10u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
XNR4 xnr_3 nm VSS VSS sg13_lv_nmos w=34u l=10u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
XNFK i_dacref vcn nf_c VSS sg13_lv_nmos w=2.887u l=2u ng=3 as=0.6545p ad=0.6545p ps=5.21u pd=5.21u
XNF1 nf_c nm xnf_1 VSS sg13_lv_nmos w=5.775u l=10u ng=3 as=1.309p ad=1.309p ps=9.06u pd=9.06u
XNF2 xnf_1 nm xnf_2 VSS sg13_lv_nmos w=5.775u l=10u ng=3 as=1.309p ad=1.309p ps=9.06u pd=9.06u
XNF3 xnf_2 nm xnf_3 VSS sg13_lv_nmos w=5.775u l=10u ng=3 as=1.309p ad=1.309p ps=9.06u pd=9.06u
XNF4 xnf_3 nm VSS VSS sg13_lv_nmos w=5.775u l=10u ng=3 as=1.309p ad=1.309p ps=9.06u pd=9.06u
* comparator reference, from the core because its accuracy does not matter
XNCK i_comp vcn ncc VSS sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XNC ncc nc VSS VSS sg13_lv_nmos w=1.562u l=10u ng=1 as=0.5312p ad=0.5312p ps=3.805u pd=3.805u

* threshold mirror, 32:8 fingers from the 20 nA master
* Every PMOS mirror finger is 1u x 20u at 2.5 nA. This is deep enough in weak inversion that
* gate tunneling takes about 0.43% of a diode's current at ff and 70 C, and large enough
* for matching. ramp_in then sits 0.22 to 0.39 V below VDD over codes and corners.
XPM pmc pm VDD VDD sg13_lv_pmos w=8u l=20u ng=8 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XPMC pm vcp pmc VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT ptc pm VDD VDD sg13_lv_pmos w=32u l=20u ng=32 as=5.78p ad=5.78p ps=45.56u pd=45.56u
XPTC i_thr vcp ptc VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.02p ad=1.02p ps=8.04u pd=8.04u

* ramp mirror, 17:17 fingers
* XPRD is gate area only. It gives ramp_in the same tunneling current per nA as the threshold
* diode (43 fingers on 20 nA), so the robbed fractions cancel in I_thr / I_ramp at every corner
* and temperature. A gate over an idle channel leaks about twice as much as a saturated
* finger, so 28 fingers stand for 56.
XPR1 pr1c ramp_in VDD VDD sg13_lv_pmos w=17u l=20u ng=17 as=3.06p ad=3.06p ps=24.12u pd=24.12u
XPR1C ramp_in vcp pr1c VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR2 pr2c ramp_in VDD VDD sg13_lv_pmos w=17u l=20u ng=17 as=3.06p ad=3.06p ps=24.12u pd=24.12u
XPR2C ramp vcp pr2c VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRD VDD ramp_in VDD VDD sg13_lv_pmos w=28u l=20u ng=28 as=5.1p ad=5.1p ps=40.2u pd=40.2u

* slew assist
* The nA branches alone need over 100 us to swing the mirror gates after power-up.
* Each sense device trips once its line is within a few tens of mV of its operating point,
* which turns its boost device off. Each detector then draws only its sink (1 to 3 nA).
* XKP and XJP are three mirror fingers, because with one finger the fast corner's sink
* outweighs XJP at the low codes, and XJB then clamps the ramp_in current there.
XHN kn nm VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHP kn na VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHB VDD kn nm VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKP kp pm VDD VDD sg13_lv_pmos w=3u l=20u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XKN1 kp nc xkn_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKN2 xkn_1 nc xkn_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKN3 xkn_2 nc xkn_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKN4 xkn_3 nc VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKB VSS kp pm VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XJP kr ramp_in VDD VDD sg13_lv_pmos w=3u l=20u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XJN1 kr nc xjn_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN2 xjn_1 nc xjn_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN3 xjn_2 nc xjn_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJN4 xjn_3 nc VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJB VSS kr ramp_in VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends trimosc_bias
