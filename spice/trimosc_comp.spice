* Two-stage continuous-time comparator

.subckt trimosc_comp VDD VSS inp inn i_comp out

* bias diode and 93 nA tail, three 2u and one 3u long unit
* Every PMOS mirror device is a 1u wide unit, because a wider device
* does not scale its subthreshold current with width in this PDK.
XMP0 i_comp i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT1 tail i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT2 tail i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT3 tail i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT4 tail i_comp VDD VDD sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair and its mirror, each device in two halves drawn ABBA
* The inn device drives stage1, so stage1 rises when inp passes inn.
XMP1A stage1 inn tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1B stage1 inn tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2A mirror inp tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2B mirror inp tail VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
* The NMOS has the mirror's W/L on a small area, because stage1 sets the
* comparator's delay and its gate is most of stage1's own load. At 0.6u
* length it trips a little above the mirror voltage. Stage2 swings to VDD,
* which keeps the starved inverter's PMOS off while drive is low.
XMP7 stage2 i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 stage2 stage1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* starved inverter, trip point referred to VSS
* Stage2 rises slowly, so it must meet a threshold that does not move
* with the supply. The pull-up is limited to four units (100 nA), which
* puts the trip at the NMOS threshold, and it flows only while switching.
XMPS1 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS2 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS3 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS4 starve i_comp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 drive stage2 starve VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN10 drive stage2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low-threshold inverter, then the output inverter
* The wide NMOS puts the trip low on the slowly rising drive node.
XMP11 drive2 drive VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN11 drive2 drive VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP12 out drive2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN12 out drive2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends trimosc_comp
