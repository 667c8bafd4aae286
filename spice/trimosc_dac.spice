* Trim DAC
* Typed out by spice/trimosc_dac.py. Change the script, not this file.

.subckt trimosc_dac VDD VSS i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in

* reference diode
* Every source is one device with one finger per unit of weight, so the narrow-width
* shift of the kit cancels in every ratio.
XMREF i_dacref i_dacref VDD VDD sg13_lv_pmos w=16u l=16u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u

* push sources
XMPUSH0 push_0 i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPUSH1 push_1 i_dacref VDD VDD sg13_lv_pmos w=1u l=16u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMPUSH2 push_2 i_dacref VDD VDD sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMPUSH3 push_3 i_dacref VDD VDD sg13_lv_pmos w=4u l=16u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMPUSH4 push_4 i_dacref VDD VDD sg13_lv_pmos w=8u l=16u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMPUSH5 push_5 i_dacref VDD VDD sg13_lv_pmos w=16u l=16u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
XMPUSHX push_extra i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull sources
* The pull units are PMOS as well and reach ramp_in through one NMOS mirror. A thin-oxide
* NMOS at one unit a finger sits near Vgs = 0 at the fast corner, where its diode cannot
* stay saturated.
XMPULL0 pull_0 i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPULL1 pull_1 i_dacref VDD VDD sg13_lv_pmos w=1u l=16u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMPULL2 pull_2 i_dacref VDD VDD sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMPULL3 pull_3 i_dacref VDD VDD sg13_lv_pmos w=4u l=16u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMPULL4 pull_4 i_dacref VDD VDD sg13_lv_pmos w=8u l=16u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMPULL5 pull_5 i_dacref VDD VDD sg13_lv_pmos w=16u l=16u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u

* pull cascode
* The pull units and the offset drain into pull_sum, which the cascode holds a fixed
* drop below VDD, so their Vds stays constant over the supply as the push units' does.
* Its gate is a long PMOS diode fed by a copy of the pulled current at 1/533 of the
* cascode's W/L, so the drop is the same at every code, about 0.13 V at slow and 0.27 V
* at typical. With the gate on ramp_in the DAC bench's operating points did not converge.
XMOFFSET pull_sum i_dacref VDD VDD sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMPCAS mirror_in pull_gate pull_sum VDD sg13_lv_pmos w=10u l=0.3u ng=4 as=3.4p ad=3.4p ps=22.72u pd=22.72u
XMPCASB pull_gate pull_gate VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPCASN pull_gate mirror_in VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* turnaround mirror
* The offset keeps the mirror diode above 0.07 V at the fast corner with no pull
* unit steered in, and the cancel source pushes the same current back into ramp_in.
* Both sides are self-cascodes, a wide top device over the long one with the gates
* tied, so the output's long device sees the diode's drain voltage while ramp_in
* follows VDD.
XMCANCEL ramp_in i_dacref VDD VDD sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMMIRDC mirror_in mirror_in mirror_d VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMMIRD mirror_d mirror_in VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMMIROC ramp_in mirror_in mirror_o VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMMIRO mirror_o mirror_in VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start-up of the bias line
* The gate area of the units holds i_dacref near VDD after the supply rises, and the
* bias sink alone would slew it for over 100 us. The kick node stays at VSS on its
* capacitor while the pull-down drags the line until the units conduct, then one unit
* charges the kick node to VDD. The pull-down is a PMOS, so its gate at VDD is beyond
* its source and it leaks under 1 pA at the fast corner, where an NMOS stack leaks 90 pA.
XCKICK kick VSS cap_cmim w=5u l=5u
XMKICK VSS kick i_dacref VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKICKL kick i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering switches
* Every unit goes to its output through two series switches and to VSS through two
* parallel ones, so an off switch has its gate at VDD, at least 0.1 V above both its
* ends. The switch at the output is the one gated by the sign, so the gate tunnelling
* seen by ramp_in and pull_sum changes only at the 63-to-64 step.
XSPUSH0A ramp_in trim6 push_mid_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH0B push_mid_0 trim0 push_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH0C VSS trim6_n push_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH0D VSS trim0_n push_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH1A ramp_in trim6 push_mid_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH1B push_mid_1 trim1 push_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH1C VSS trim6_n push_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH1D VSS trim1_n push_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH2A ramp_in trim6 push_mid_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH2B push_mid_2 trim2 push_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH2C VSS trim6_n push_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH2D VSS trim2_n push_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH3A ramp_in trim6 push_mid_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH3B push_mid_3 trim3 push_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH3C VSS trim6_n push_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH3D VSS trim3_n push_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH4A ramp_in trim6 push_mid_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH4B push_mid_4 trim4 push_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH4C VSS trim6_n push_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH4D VSS trim4_n push_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH5A ramp_in trim6 push_mid_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH5B push_mid_5 trim5 push_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH5C VSS trim6_n push_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSH5D VSS trim5_n push_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSHXA ramp_in trim6 push_extra VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPUSHXB VSS trim6_n push_extra VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL0A pull_sum trim6_n pull_mid_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL0B pull_mid_0 trim0_n pull_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL0C VSS trim6 pull_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL0D VSS trim0 pull_0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL1A pull_sum trim6_n pull_mid_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL1B pull_mid_1 trim1_n pull_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL1C VSS trim6 pull_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL1D VSS trim1 pull_1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL2A pull_sum trim6_n pull_mid_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL2B pull_mid_2 trim2_n pull_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL2C VSS trim6 pull_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL2D VSS trim2 pull_2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL3A pull_sum trim6_n pull_mid_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL3B pull_mid_3 trim3_n pull_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL3C VSS trim6 pull_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL3D VSS trim3 pull_3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL4A pull_sum trim6_n pull_mid_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL4B pull_mid_4 trim4_n pull_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL4C VSS trim6 pull_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL4D VSS trim4 pull_4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL5A pull_sum trim6_n pull_mid_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL5B pull_mid_5 trim5_n pull_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL5C VSS trim6 pull_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL5D VSS trim5 pull_5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tunnelling balance
* Seven dummy switches on ramp_in, gated by the inverted sign, match the seven
* sign-gated switches there, so the channel tunnelling into their gates does not step
* at the 63-to-64 carry (about 2 pA a switch at the fast corner).
XSBAL0 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBAL1 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBAL2 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBAL3 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBAL4 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBAL5 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSBAL6 ramp_in trim6_n ramp_in VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim inverters
XMINV6P trim6_n trim6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV6N trim6_n trim6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV0P trim0_n trim0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV0N trim0_n trim0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV1P trim1_n trim1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV1N trim1_n trim1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV2P trim2_n trim2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV2N trim2_n trim2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV3P trim3_n trim3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV3N trim3_n trim3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV4P trim4_n trim4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV4N trim4_n trim4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV5P trim5_n trim5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMINV5N trim5_n trim5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends trimosc_dac
