* core and phase generator on a copy of the ramp mirror, for the model's charge and delay

* supply ramp in 10 us through 10 ohm, and a 0 to 1 ramp that scales the fixture currents
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
vscale scale 0 pwl(0 0 10u 1)

* ramp mirror, a copy of the bias block's cascoded 17:17 mirror and its gate-area dummy
* A twin output into a source at mid-ramp reads the ramp current, which is then free of
* the switching spikes on the ramp node. The cascode gate comes from a copy of the bias
* block's stack at its own 1.2 nA. The script sets iramp, ithr and icomp for each supply
* and temperature, and steps the ramp current within a run by the gain of gramp.
gramp ramp_in 0 scale 0 {iramp}
xfr1 fr1c ramp_in vdd vdd sg13_lv_pmos w=17u l=20u ng=17 as=3.06p ad=3.06p ps=24.12u pd=24.12u
xfr1c ramp_in vcp fr1c vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr2 fr2c ramp_in vdd vdd sg13_lv_pmos w=17u l=20u ng=17 as=3.06p ad=3.06p ps=24.12u pd=24.12u
xfr2c ramp vcp fr2c vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfr3 fr3c ramp_in vdd vdd sg13_lv_pmos w=17u l=20u ng=17 as=3.06p ad=3.06p ps=24.12u pd=24.12u
xfr3c twin_out vcp fr3c vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfrd vdd ramp_in vdd vdd sg13_lv_pmos w=28u l=20u ng=28 as=5.1p ad=5.1p ps=40.2u pd=40.2u
gcp vcp 0 scale 0 1.2n
xfgp2 vcp vcp fgp1 vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfgp1 fgp1 fgp1 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vmtwin twin_out 0 dc 0.15

* threshold current into Vref and the comparator's bias sink
gthr 0 vref scale 0 {ithr}
gcomp i_comp 0 scale 0 {icomp}

* blocks under test with the top level's wire estimates
xcore vdd 0 ramp vref i_comp sw_a sw_b st1 st2 rs1 rs2 comp_out trimosc_core
xphase vdd 0 comp_out sw_a sw_b st1 st2 rs1 rs2 clk_out trimosc_phase
xcw2 ramp 0 cparasitic c=5f
xcw3 vref 0 cparasitic c=5f
xcw4 i_comp 0 cparasitic c=3f
xcw6 comp_out 0 cparasitic c=3f
xcw7 sw_a 0 cparasitic c=4f
xcw8 sw_b 0 cparasitic c=4f
xcw9 st1 0 cparasitic c=4f
xcw10 st2 0 cparasitic c=4f
xcw11 rs1 0 cparasitic c=4f
xcw12 rs2 0 cparasitic c=4f
xcw13 clk_out 0 cparasitic c=5f

* clk_out load, one standard-cell input on its own supply
vload vdd_load 0 pwl(0 0 10u {vdd})
xload load_y clk_out vdd_load 0 sg13g2_inv_1

* corner probes
vcorner vdd_corner 0 {vdd}
bcorner temp_corner 0 v=temper
