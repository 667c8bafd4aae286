* bias reference loop with its loads, for scripts/bias_loop.py

* supply ramp in 10 us through 10 ohm
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* reference with its core loop cut at the gate of XM2
* The script types out trimosc_bias_loop from the netlist under test. At DC and in the
* transient the probe source is 0 V and the probe current 0 A, so the loop stays closed.
xdut vdd 0 ramp_in ramp i_thr_dut i_comp i_dacref loop_return loop_gate trimosc_bias_loop
vprobe loop_gate loop_return dc 0 ac 0
iprobe 0 loop_gate dc 0 ac 0

* trim DAC at code 64, pins tied through 1 kOhm
xdac vdd 0 i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in trimosc_dac
rt6 vdd trim6 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* threshold load, 3.75 MOhm rppd string with its 2 pF filter
vmthr i_thr_dut i_thr 0
xr1 i_thr r1 0 rppd w=0.5u l=1844u b=0
xr2 r1 r2 0 rppd w=0.5u l=1844u b=0
xr3 r2 r3 0 rppd w=0.5u l=1844u b=0
xr4 r3 0 0 rppd w=0.5u l=1844u b=0
xcf1 i_thr 0 cap_cmim w=25.8u l=25.8u
xcf2 i_thr 0 cap_cmim w=25.8u l=25.8u

* ramp load, a long diode near 0.15 V
xlr ramp ramp 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator reference diode
xlc i_comp i_comp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
