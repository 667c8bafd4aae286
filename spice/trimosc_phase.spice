* Schmitt trigger and phase generator

.subckt trimosc_phase VDD VSS comp_out sw_a sw_b st1 st2 rs1 rs2 clk_out

* square the comparator output
* Long input devices keep the crowbar charge of each 10 to 30 ns input edge small.
XMSP1 trigger_up comp_out VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP2 state_n comp_out trigger_up VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2 state_n comp_out trigger_down VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN1 trigger_down comp_out VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSPF trigger_up state_n VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSNF trigger_down state_n VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSP state state_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN state state_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* buffer the clock
XMC1P clk_n state VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC1N clk_n state VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2P clk_out clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC2N clk_out clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* break before make
* Each phase waits for the other phase's driven outputs, so the
* switches themselves never overlap whatever their loads.
XMAP1 a_1 state VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMAP2 a_2 sw_b a_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMAP3 phase_a st2 a_2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMAN1 phase_a state VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN2 phase_a sw_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN3 phase_a st2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP1 b_1 state_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBP2 b_2 sw_a b_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBP3 phase_b st1 b_2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMBN1 phase_b state_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBN2 phase_b sw_a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBN3 phase_b st1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive the phase A switches
XMA4P phase_a_n phase_a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA4N phase_a_n phase_a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA5P sw_a phase_a_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA5N sw_a phase_a_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA6P st1 phase_a_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA6N st1 phase_a_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive the phase B switches
XMB4P phase_b_n phase_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB4N phase_b_n phase_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB5P sw_b phase_b_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB5N sw_b phase_b_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB6P st2 phase_b_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB6N st2 phase_b_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold C1 reset after st1 closes
* delay_1 is precharged to VDD and falls through the rppd once st1 rises. The
* reader trips at a fixed fraction of VDD, so the hold time is RC*ln(VDD/Vtrip)
* and does not move with the supply.
XMD1P delay_1 st1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1N tail_1 st1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 900 um of rppd holds the reset 66 to 79 ns over the corners. A longer leg stretches
* the reader's crowbar and costs current, a shorter one drops below 50 ns at fast.
XR1 delay_1 tail_1 VSS rppd w=0.5u l=900u b=0
XC1 delay_1 VSS cap_cmim w=8.16u l=8.16u
* Equal narrow long devices keep the trip point near 0.4*VDD at every corner.
XMR1P sense_1 delay_1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1N sense_1 delay_1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG1P rs1 sense_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG1N rs1 sense_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold C2 reset after st2 closes
* delay_2 is precharged to VDD and falls through the rppd once st2 rises. The
* reader trips at a fixed fraction of VDD, so the hold time is RC*ln(VDD/Vtrip)
* and does not move with the supply.
XMD2P delay_2 st2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2N tail_2 st2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 900 um of rppd holds the reset 66 to 79 ns over the corners. A longer leg stretches
* the reader's crowbar and costs current, a shorter one drops below 50 ns at fast.
XR2 delay_2 tail_2 VSS rppd w=0.5u l=900u b=0
XC2 delay_2 VSS cap_cmim w=8.16u l=8.16u
* Equal narrow long devices keep the trip point near 0.4*VDD at every corner.
XMR2P sense_2 delay_2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2N sense_2 delay_2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG2P rs2 sense_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG2N rs2 sense_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* local supply decoupling
* The drivers switch 20 to 50 fF in under a nanosecond, so they draw their charge from here
* rather than through the supply wiring.
XDEC VDD VSS cap_cmim w=25.8u l=25.8u

* estimate wiring
XCW1 trigger_up VSS cparasitic c=1f
XCW2 trigger_down VSS cparasitic c=1f
XCW3 state_n VSS cparasitic c=1f
XCW4 state VSS cparasitic c=1f
XCW5 clk_n VSS cparasitic c=1f
XCW6 phase_a VSS cparasitic c=1f
XCW7 phase_b VSS cparasitic c=1f
XCW8 phase_a_n VSS cparasitic c=1f
XCW9 phase_b_n VSS cparasitic c=1f
XCW10 a_1 VSS cparasitic c=1f
XCW11 a_2 VSS cparasitic c=1f
XCW12 b_1 VSS cparasitic c=1f
XCW13 b_2 VSS cparasitic c=1f
XCW14 tail_1 VSS cparasitic c=1f
XCW15 tail_2 VSS cparasitic c=1f
XCW16 sense_1 VSS cparasitic c=1f
XCW17 sense_2 VSS cparasitic c=1f
XCW18 delay_1 VSS cparasitic c=2f
XCW19 delay_2 VSS cparasitic c=2f

.ends trimosc_phase
