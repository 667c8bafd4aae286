cowrtc_trimosc bias start-up and ratio
.include ../spice/trimosc_bias.spice
.param tramp=10u
.options reltol=1e-4 method=gear

* supply through 10 Ohm
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 10

xdut vdd 0 ramp_in ramp i_thr_dut i_comp i_dacref trimosc_bias

* threshold load: 3.75 MOhm rppd string with its 2 pF filter
vmthr i_thr_dut i_thr 0
xr1 i_thr r1 0 rppd w=0.5u l=1844u b=0
xr2 r1 r2 0 rppd w=0.5u l=1844u b=0
xr3 r2 r3 0 rppd w=0.5u l=1844u b=0
xr4 r3 0 0 rppd w=0.5u l=1844u b=0
xcf1 i_thr 0 cap_cmim w=25.8u l=25.8u
xcf2 i_thr 0 cap_cmim w=25.8u l=25.8u

* ramp load, a long diode near 0.15 V
vmramp ramp ramp_l 0
xlr ramp_l ramp_l 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator and DAC reference diodes, on their own supply branch
vmload vdd vdd_l 0
xlc i_comp i_comp vdd_l vdd_l sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld i_dacref i_dacref vdd_l vdd_l sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save v(vsrc) vmthr#branch vmramp#branch vsup#branch vmload#branch

* run the 10 us ramp
echo "running the 10 us supply ramp"
tran 50n 200u 0 0.5u
let vs = v(vsrc)
let vnom = vs[length(vs)-1]
let ithr = i(vmthr)
let ifin = ithr[length(ithr)-1]
let err = abs(ithr - ifin) / ifin
let k = length(err) - 1
while k > 0
  if err[k] >= 0.05
    break
  end
  let k = k - 1
end
let tt = time
let settle_10us_us = (tt[k] - 10u * 1.08 / vnom) * 1e6
if settle_10us_us < 0
  let settle_10us_us = 0
end

* count a reference that never started as settling at the end of the run
if ifin < 20n
  echo "reference off after the 10 us ramp"
  let settle_10us_us = 200
end
let i_thr_na = ifin * 1e9
let iramp = i(vmramp)
let i_ramp_na = iramp[length(iramp)-1] * 1e9
let isup = -i(vsup) - i(vmload)
let bias_supply_na = isup[length(isup)-1] * 1e9

* run the 1 ms ramp
echo "running the 1 ms supply ramp"
alterparam tramp=1m
reset
tran 1u 1.3m 0 2u
let ithr = i(vmthr)
let ifin1 = ithr[length(ithr)-1]
let err = abs(ithr - ifin1) / ifin1
let k = length(err) - 1
while k > 0
  if err[k] >= 0.05
    break
  end
  let k = k - 1
end
let tt = time
let settle_1ms_us = (tt[k] - 1m * 1.08 / tran1.vnom) * 1e6
if settle_1ms_us < 0
  let settle_1ms_us = 0
end
if ifin1 < 20n
  echo "reference off after the 1 ms ramp"
  let settle_1ms_us = 1300
end
let settle_us = tran1.settle_10us_us
if settle_1ms_us > settle_us
  let settle_us = settle_1ms_us
end

* check the ratio at both supply limits
echo "checking the ratio at 1.08 and 1.32 V"
alterparam tramp=10u
alterparam vdd=1.08
reset
tran 50n 150u 0 0.5u
let a = i(vmthr)
let b = i(vmramp)
let r_lo = a[length(a)-1] / b[length(b)-1]
alterparam vdd=1.32
reset
tran 50n 150u 0 0.5u
let a = i(vmthr)
let b = i(vmramp)
let r_hi = a[length(a)-1] / b[length(b)-1]
let ratio_line_pct = (r_hi - tran3.r_lo) / tran3.r_lo * 100

* report, with the ratio only for a reference that started
let on10 = tran1.ifin
let on1m = tran2.ifin1
let settle_10us_us = tran1.settle_10us_us
let settle_1ms_us = tran2.settle_1ms_us
let settle_us = tran2.settle_us
let i_thr_na = tran1.i_thr_na
let i_ramp_na = tran1.i_ramp_na
let bias_supply_na = tran1.bias_supply_na
echo "settle_10us_us = $&settle_10us_us"
echo "settle_1ms_us = $&settle_1ms_us"
echo "settle_us = $&settle_us"
echo "i_thr_na = $&i_thr_na"
echo "i_ramp_na = $&i_ramp_na"
echo "bias_supply_na = $&bias_supply_na"
if on10 > 20n
  if on1m > 20n
    echo "ratio_line_pct = $&ratio_line_pct"
  end
end
.endc
.end
