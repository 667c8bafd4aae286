* Trim DAC

.subckt trimosc_dac VDD VSS i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in

* reference diode and PMOS bias line
* Every unit is one device with one finger per unit of weight, so the narrow-width
* shift of the kit cancels in every ratio. The weight-32 push source mirrors this 1:1.
XMREF i_dacref i_dacref VDD VDD sg13_lv_pmos w=16u l=16u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u

* NMOS bias line
* Thick-oxide devices keep the pull line near 0.3 to 0.5 V. A thin-oxide unit this
* small sits below 0.1 V, so its diode would leave saturation at the fast corner.
XMCOPY pull_bias i_dacref VDD VDD sg13_lv_pmos w=16u l=16u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
XMNREF pull_bias pull_bias VSS VSS sg13_hv_nmos w=32u l=20u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u

* push sources
XMPUSH0 push_0 i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPUSH1 push_1 i_dacref VDD VDD sg13_lv_pmos w=1u l=16u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMPUSH2 push_2 i_dacref VDD VDD sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMPUSH3 push_3 i_dacref VDD VDD sg13_lv_pmos w=4u l=16u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XMPUSH4 push_4 i_dacref VDD VDD sg13_lv_pmos w=8u l=16u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XMPUSH5 push_5 i_dacref VDD VDD sg13_lv_pmos w=16u l=16u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u
XMPUSHX push_extra i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull sources
XMPULL0 pull_0 pull_bias VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPULL1 pull_1 pull_bias VSS VSS sg13_hv_nmos w=2u l=20u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMPULL2 pull_2 pull_bias VSS VSS sg13_hv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMPULL3 pull_3 pull_bias VSS VSS sg13_hv_nmos w=8u l=20u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XMPULL4 pull_4 pull_bias VSS VSS sg13_hv_nmos w=16u l=20u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XMPULL5 pull_5 pull_bias VSS VSS sg13_hv_nmos w=32u l=20u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u

* steering switches
* Push switches are thick-oxide PMOS, on with the gate low, so a push node can rise
* until its switch conducts without tunneling into the gate. Pull switches are NMOS,
* on with the gate high, so a pull node can fall until its switch conducts.
XSPUSH0R ramp_in push_off_0 push_0 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH0D dump push_on_0 push_0 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH1R ramp_in push_off_1 push_1 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH1D dump push_on_1 push_1 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH2R ramp_in push_off_2 push_2 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH2D dump push_on_2 push_2 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH3R ramp_in push_off_3 push_3 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH3D dump push_on_3 push_3 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH4R ramp_in push_off_4 push_4 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH4D dump push_on_4 push_4 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH5R ramp_in push_off_5 push_5 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSH5D dump push_on_5 push_5 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSHXR ramp_in trim6 push_extra VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUSHXD dump trim6_n push_extra VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPULL0R ramp_in pull_on_0 pull_0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL0D dump pull_off_0 pull_0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL1R ramp_in pull_on_1 pull_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL1D dump pull_off_1 pull_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL2R ramp_in pull_on_2 pull_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL2D dump pull_off_2 pull_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL3R ramp_in pull_on_3 pull_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL3D dump pull_off_3 pull_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL4R ramp_in pull_on_4 pull_4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL4D dump pull_off_4 pull_4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL5R ramp_in pull_on_5 pull_5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPULL5D dump pull_off_5 pull_5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dump node
* A diode sources the dumped pull units and a follower sinks the dumped push units.
* The translinear loop with the replica stack keeps about one unit flowing at
* balance, instead of a standing sink as large as the whole push side. The follower
* pair is thick oxide, so the full supply across the sinking one neither tunnels
* nor leaks through drain-induced barrier lowering.
XMDUMPA dump_ref dump_ref VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDUMPB dump_gate dump_gate dump_ref VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDUMPS dump_gate pull_bias VSS VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMPC dump dump VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDUMPD VSS dump_gate dump VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up of the bias lines
* The gate area holds the PMOS line at VDD as the supply rises. The kick holds it
* low until the pull line carries current, then the diodes finish the settling.
XCKICK VDD kick cap_cmim w=5u l=5u
XMKICKL kick i_dacref VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKICKI kick pull_bias VSS VSS sg13_hv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMKICK i_dacref kick VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch logic
* Thick-oxide gates keep the idle logic near 0.1 nA at the fast corner, where
* minimum thin-oxide gates leak about 15 nA in all.
XMINV6P trim6_n trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINV6N trim6_n trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR0PA nor0_stack trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR0PB push_on_0 trim0 nor0_stack VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR0NA push_on_0 trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR0NB push_on_0 trim0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH0P push_off_0 push_on_0 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH0N push_off_0 push_on_0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND0PA pull_off_0 trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND0PB pull_off_0 trim0 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND0NA pull_off_0 trim6 nand0_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND0NB nand0_stack trim0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL0P pull_on_0 pull_off_0 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL0N pull_on_0 pull_off_0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR1PA nor1_stack trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR1PB push_on_1 trim1 nor1_stack VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR1NA push_on_1 trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR1NB push_on_1 trim1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH1P push_off_1 push_on_1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH1N push_off_1 push_on_1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND1PA pull_off_1 trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND1PB pull_off_1 trim1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND1NA pull_off_1 trim6 nand1_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND1NB nand1_stack trim1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL1P pull_on_1 pull_off_1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL1N pull_on_1 pull_off_1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR2PA nor2_stack trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR2PB push_on_2 trim2 nor2_stack VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR2NA push_on_2 trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR2NB push_on_2 trim2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH2P push_off_2 push_on_2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH2N push_off_2 push_on_2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND2PA pull_off_2 trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND2PB pull_off_2 trim2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND2NA pull_off_2 trim6 nand2_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND2NB nand2_stack trim2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL2P pull_on_2 pull_off_2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL2N pull_on_2 pull_off_2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR3PA nor3_stack trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR3PB push_on_3 trim3 nor3_stack VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR3NA push_on_3 trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR3NB push_on_3 trim3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH3P push_off_3 push_on_3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH3N push_off_3 push_on_3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND3PA pull_off_3 trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND3PB pull_off_3 trim3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND3NA pull_off_3 trim6 nand3_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND3NB nand3_stack trim3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL3P pull_on_3 pull_off_3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL3N pull_on_3 pull_off_3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR4PA nor4_stack trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR4PB push_on_4 trim4 nor4_stack VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR4NA push_on_4 trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR4NB push_on_4 trim4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH4P push_off_4 push_on_4 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH4N push_off_4 push_on_4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND4PA pull_off_4 trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND4PB pull_off_4 trim4 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND4NA pull_off_4 trim6 nand4_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND4NB nand4_stack trim4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL4P pull_on_4 pull_off_4 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL4N pull_on_4 pull_off_4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR5PA nor5_stack trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR5PB push_on_5 trim5 nor5_stack VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR5NA push_on_5 trim6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNOR5NB push_on_5 trim5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH5P push_off_5 push_on_5 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPUSH5N push_off_5 push_on_5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND5PA pull_off_5 trim6 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND5PB pull_off_5 trim5 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND5NA pull_off_5 trim6 nand5_stack VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNAND5NB nand5_stack trim5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL5P pull_on_5 pull_off_5 VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMINVPULL5N pull_on_5 pull_off_5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trimosc_dac
