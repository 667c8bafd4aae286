* bias and trim DAC with the loads of the next stages, for the model's currents

* supply ramp in 10 us through 10 ohm
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim pins follow the supply through 1 kOhm, and alter of the gains changes the code
.param code=64
et6 t6s 0 vdd 0 {floor(code/64)-2*floor(code/128)}
et5 t5s 0 vdd 0 {floor(code/32)-2*floor(code/64)}
et4 t4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
et3 t3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2 t2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 t1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 t0s 0 vdd 0 {code-2*floor(code/2)}
rt6 t6s trim6 1k
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* blocks under test with the top level's wire estimates
xbias vdd 0 ramp_in ramp_out thr_out comp_out i_dacref trimosc_bias
xdac vdd 0 i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in trimosc_dac
xcw1 ramp_in 0 cparasitic c=3f
xcw5 i_dacref 0 cparasitic c=3f

* ramp current into a source at mid-ramp
vmramp ramp_out 0 dc 0.15

* threshold current into the 3.75 MOhm rppd string and its 2 pF filter
vmthr thr_out vref 0
xr1 vref r1 0 rppd w=0.5u l=1844u b=0
xr2 r1 r2 0 rppd w=0.5u l=1844u b=0
xr3 r2 r3 0 rppd w=0.5u l=1844u b=0
xr4 r3 0 0 rppd w=0.5u l=1844u b=0
xcf1 vref 0 cap_cmim w=25.8u l=25.8u
xcf2 vref 0 cap_cmim w=25.8u l=25.8u

* comparator current through a copy of the comparator's bias diode
vmcomp i_comp comp_out 0
xlc i_comp i_comp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* corner probes
vcorner vdd_corner 0 {vdd}
bcorner temp_corner 0 v=temper
