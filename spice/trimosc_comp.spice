* Two-stage continuous-time comparator

.subckt trimosc_comp VDD VSS inp inn i_comp out

* bias diode and 75 nA tail
* Every PMOS mirror device is the same 1u/2u unit, because a wider device
* does not scale its subthreshold current with width in this PDK.
XMP0 i_comp i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT1 tail i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT2 tail i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT3 tail i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair and its mirror, each device in two halves drawn ABBA
XMP1A mirror inn tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1B mirror inn tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2A stage1 inp tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2B stage1 inp tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3A mirror mirror VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3B mirror mirror VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4A stage1 mirror VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B stage1 mirror VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clamp stage1 above the mirror
* The clamp is a minimum-length device because its threshold is the
* highest. A 0.5u length conducts nanoamperes at 20 mV at the fast
* corner and cuts the first stage's gain to about 4.
XMNC stage1 stage1 mirror VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second stage, 25 nA pull-up
* The NMOS has the mirror's W/L on a quarter of its area, so its trip
* stays near the mirror voltage at every corner. A 0.3u width trips 40 mV
* above the mirror at the slow corner and below it at the fast one.
XMP7 stage2 i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 stage2 stage1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold stage2 high at two NMOS diodes
* Both stage2 levels are then referred to VSS, so its travel to the next
* threshold does not grow with the supply.
XMK1 stage2 stage2 knee VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 knee knee VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* threshold stage, about 18 nA from a 3u long unit
* The length keeps the out-high current under 150 nA.
XMP9 buffer i_comp VDD VDD sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN9 buffer stage2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* starved inverter, trip point referred to VSS
* The buffer rises slowly, so it must meet a threshold that does not move
* with the supply. The pull-up is limited to four units (100 nA), which
* puts the trip at the NMOS threshold, and it flows only while switching.
XMPS1 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS2 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS3 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS4 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 drive buffer starve VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN10 drive buffer VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low-threshold inverter, then the output inverter
* The wide NMOS puts the trip low on the slowly rising drive node.
XMP11 drive2 drive VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN11 drive2 drive VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP12 out drive2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN12 out drive2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends trimosc_comp
