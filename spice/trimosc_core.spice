* trimosc_core, chopped two-capacitor core

.subckt trimosc_core VDD VSS ramp vref i_comp sw_a sw_b st1 st2 rs1 rs2 comp_out

* timing capacitors, two 1 pF units each for the common-centroid array
XC1A c1 VSS cap_cmim w=25.8u l=25.8u
XC1B c1 VSS cap_cmim w=25.8u l=25.8u
XC2A c2 VSS cap_cmim w=25.8u l=25.8u
XC2B c2 VSS cap_cmim w=25.8u l=25.8u

* threshold resistor, 48 legs of 78.0 kOhm, 3.75 MOhm with I_thr = 80 nA gives 0.30 V
* Each leg is 0.19 um shorter than a third of 461 um, which makes up for the
* contact heads that a 16-leg string of the same length would not have.
XR1 vref r1 VSS rppd w=0.5u l=153.48u b=0
XR2 r1 r2 VSS rppd w=0.5u l=153.48u b=0
XR3 r2 r3 VSS rppd w=0.5u l=153.48u b=0
XR4 r3 r4 VSS rppd w=0.5u l=153.48u b=0
XR5 r4 r5 VSS rppd w=0.5u l=153.48u b=0
XR6 r5 r6 VSS rppd w=0.5u l=153.48u b=0
XR7 r6 r7 VSS rppd w=0.5u l=153.48u b=0
XR8 r7 r8 VSS rppd w=0.5u l=153.48u b=0
XR9 r8 r9 VSS rppd w=0.5u l=153.48u b=0
XR10 r9 r10 VSS rppd w=0.5u l=153.48u b=0
XR11 r10 r11 VSS rppd w=0.5u l=153.48u b=0
XR12 r11 r12 VSS rppd w=0.5u l=153.48u b=0
XR13 r12 r13 VSS rppd w=0.5u l=153.48u b=0
XR14 r13 r14 VSS rppd w=0.5u l=153.48u b=0
XR15 r14 r15 VSS rppd w=0.5u l=153.48u b=0
XR16 r15 r16 VSS rppd w=0.5u l=153.48u b=0
XR17 r16 r17 VSS rppd w=0.5u l=153.48u b=0
XR18 r17 r18 VSS rppd w=0.5u l=153.48u b=0
XR19 r18 r19 VSS rppd w=0.5u l=153.48u b=0
XR20 r19 r20 VSS rppd w=0.5u l=153.48u b=0
XR21 r20 r21 VSS rppd w=0.5u l=153.48u b=0
XR22 r21 r22 VSS rppd w=0.5u l=153.48u b=0
XR23 r22 r23 VSS rppd w=0.5u l=153.48u b=0
XR24 r23 r24 VSS rppd w=0.5u l=153.48u b=0
XR25 r24 r25 VSS rppd w=0.5u l=153.48u b=0
XR26 r25 r26 VSS rppd w=0.5u l=153.48u b=0
XR27 r26 r27 VSS rppd w=0.5u l=153.48u b=0
XR28 r27 r28 VSS rppd w=0.5u l=153.48u b=0
XR29 r28 r29 VSS rppd w=0.5u l=153.48u b=0
XR30 r29 r30 VSS rppd w=0.5u l=153.48u b=0
XR31 r30 r31 VSS rppd w=0.5u l=153.48u b=0
XR32 r31 r32 VSS rppd w=0.5u l=153.48u b=0
XR33 r32 r33 VSS rppd w=0.5u l=153.48u b=0
XR34 r33 r34 VSS rppd w=0.5u l=153.48u b=0
XR35 r34 r35 VSS rppd w=0.5u l=153.48u b=0
XR36 r35 r36 VSS rppd w=0.5u l=153.48u b=0
XR37 r36 r37 VSS rppd w=0.5u l=153.48u b=0
XR38 r37 r38 VSS rppd w=0.5u l=153.48u b=0
XR39 r38 r39 VSS rppd w=0.5u l=153.48u b=0
XR40 r39 r40 VSS rppd w=0.5u l=153.48u b=0
XR41 r40 r41 VSS rppd w=0.5u l=153.48u b=0
XR42 r41 r42 VSS rppd w=0.5u l=153.48u b=0
XR43 r42 r43 VSS rppd w=0.5u l=153.48u b=0
XR44 r43 r44 VSS rppd w=0.5u l=153.48u b=0
XR45 r44 r45 VSS rppd w=0.5u l=153.48u b=0
XR46 r45 r46 VSS rppd w=0.5u l=153.48u b=0
XR47 r46 r47 VSS rppd w=0.5u l=153.48u b=0
XR48 r47 VSS VSS rppd w=0.5u l=153.48u b=0

* Vref filter, 7.5 us with R, two more units of the array
XCF1 vref VSS cap_cmim w=25.8u l=25.8u
XCF2 vref VSS cap_cmim w=25.8u l=25.8u

* steering, two in series to halve the off-current into the held capacitor
XS1A ramp st1 s1m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1B s1m st1 c1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2A ramp st2 s2m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2B s2m st2 c2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset, three in series: 36 pA off at ff and 70 C against 130 pA for one device
* Minimum L on purpose, because a longer lv NMOS leaks more in this kit.
XR1A c1 rs1 q1a VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR1B q1a rs1 q1b VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR1C q1b rs1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2A c2 rs2 q2a VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2B q2a rs2 q2b VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2C q2b rs2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input swap, phase A: inp = C1, inn = Vref; phase B: inp = Vref, inn = C2
* Three in series, because an off switch holds Vref against a grounded capacitor
* in every phase, and one device leaks 130 pA there at ff and 70 C. The
* capacitor side is minimum width, because an on switch's gate tunnelling
* into the ramp rises from 5 to 21 pA a device between 1.08 and 1.32 V at ff
* and 70 C for 0.3u, and only from 1 to 4 pA for 0.15u.
XW1A c1 sw_a w1a VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW1B w1a sw_a w1b VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW1C w1b sw_a inp VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW2A vref sw_b w2a VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2B w2a sw_b w2b VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2C w2b sw_b inp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW3A vref sw_a w3a VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW3B w3a sw_a w3b VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW3C w3b sw_a inn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW4A c2 sw_b w4a VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW4B w4a sw_b w4b VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW4C w4b sw_b inn VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Vref replica of the on switches' gate area
* Gate tunnelling into the ramp raises I_ramp with the supply. The same kind
* of current into Vref raises Vref, so the two cancel in C*Vref/I_ramp. Four
* devices are as many as the leak_vref row allows at ff and 70 C.
XTV1 vref VDD vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTV2 vref VDD vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTV3 vref VDD vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTV4 vref VDD vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* off-current sources from VDD, which centre both nodes' leakage
* A long off PMOS gives about 15 pA at ff and 70 C, within 2% over the supply
* range and the ramp's swing, and scales with temperature as the reset
* stacks do. Four balance the ramp's stacks, one balances Vref.
XJR1 ramp VDD VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJR2 ramp VDD VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJR3 ramp VDD VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJR4 ramp VDD VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XJV1 vref VDD VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* comparator
XCMP VDD VSS inp inn i_comp comp_out trimosc_comp

.ends trimosc_core
