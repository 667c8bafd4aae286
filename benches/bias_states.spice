cowrtc_trimosc bias recovery from wrong states and supply dips
.include ../spice/trimosc_bias.spice
.include ../spice/trimosc_dac.spice
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear

* reference, DAC and their loads, one copy for each starting state
.subckt bias_fixture vsrc trim6 trim5 trim4 trim3 trim2 trim1 trim0
rsup vsrc vdd 10
xdut vdd 0 ramp_in ramp i_thr_dut i_comp i_dacref trimosc_bias
xdac vdd 0 i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in trimosc_dac
vmthr i_thr_dut i_thr 0
xr1 i_thr r1 0 rppd w=0.5u l=1844u b=0
xr2 r1 r2 0 rppd w=0.5u l=1844u b=0
xr3 r2 r3 0 rppd w=0.5u l=1844u b=0
xr4 r3 0 0 rppd w=0.5u l=1844u b=0
xcf1 i_thr 0 cap_cmim w=25.8u l=25.8u
xcf2 i_thr 0 cap_cmim w=25.8u l=25.8u
vmramp ramp ramp_load 0
xlr ramp_load ramp_load 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlc i_comp i_comp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_fixture

* one starting state a run, chosen by alterparam
* State 0 takes the working currents from a 10 us supply ramp. States 1 to 6 start with the
* supply up and their listed nodes held until time zero, and the operating point solves the
* rest. State 7 ramps the supply and dips it six times, three times at code 0 and then,
* after a step to code 127 at 600 us, three times more.
.param state=0
.if (state == 0)
vsup supply 0 pwl(0 0 10u {vdd})
.elseif (state == 7)
* dips to 0.3, 0.5 and 0.7 V for 2 us, then for 20 us, with 100 ns edges
vsup supply 0 pwl(0 0 10u {vdd}
+ 150u {vdd} 150.1u 0.3 152.1u 0.3 152.2u {vdd}
+ 300u {vdd} 300.1u 0.5 302.1u 0.5 302.2u {vdd}
+ 450u {vdd} 450.1u 0.7 452.1u 0.7 452.2u {vdd}
+ 700u {vdd} 700.1u 0.3 720.1u 0.3 720.2u {vdd}
+ 850u {vdd} 850.1u 0.5 870.1u 0.5 870.2u {vdd}
+ 1000u {vdd} 1000.1u 0.7 1020.1u 0.7 1020.2u {vdd})
.else
vsup supply 0 dc {vdd}
.endif
xfix supply trim6 trim5 trim4 trim3 trim2 trim1 trim0 bias_fixture

* trim pins through 1 kOhm, code 64 but for the dips
* In the dips the pins step from code 0 to code 127 and then follow the supply, as the trim
* logic's outputs would.
.if (state == 7)
vcode code 0 pwl(0 0 600u 0 600.1u {vdd}
+ 700u {vdd} 700.1u 0.3 720.1u 0.3 720.2u {vdd}
+ 850u {vdd} 850.1u 0.5 870.1u 0.5 870.2u {vdd}
+ 1000u {vdd} 1000.1u 0.7 1020.1u 0.7 1020.2u {vdd})
rt6 code trim6 1k
rt5 code trim5 1k
rt4 code trim4 1k
rt3 code trim3 1k
rt2 code trim2 1k
rt1 code trim1 1k
rt0 code trim0 1k
.else
rt6 supply trim6 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
.endif

* everything off, the start-up leg and the DAC kick left to their leakage
.if (state == 1)
.ic v(xfix.xdut.na)={vdd} v(xfix.xdut.nc)=0 v(xfix.xdut.nm)=0 v(xfix.xdut.pm)={vdd}
.ic v(xfix.xdut.vcn)=0 v(xfix.xdut.vcp)={vdd} v(xfix.i_dacref)={vdd} v(xfix.ramp_in)={vdd}
.ic v(xfix.i_thr)=0

* core driven to a high current
.elseif (state == 2)
.ic v(xfix.xdut.na)={vdd/2} v(xfix.xdut.nc)={vdd/2}

* threshold node near the supply
.elseif (state == 3)
.ic v(xfix.i_thr)={vdd-0.07}

* threshold master off
.elseif (state == 4)
.ic v(xfix.xdut.pm)={vdd}

* ramp mirror off
.elseif (state == 5)
.ic v(xfix.ramp_in)={vdd}

* start-up leg injecting into the running core
.elseif (state == 6)
.ic v(xfix.xdut.su)=0
.endif

.control
set num_threads=1
save v.xfix.vmthr#branch v.xfix.vmramp#branch
setplot const
let working = 0
let working_ramp = 0
let worst = 0
let worst_ramp = 0
let worst_dip = 0
let missing = 0

* disturbed states in run order, after the supply ramp that gives their working currents
let state = 0
foreach name working off high vref master ramp inject
  echo "running state $name"
  alterparam state = $&state
  reset
  tran 50n 200u 0 0.5u

  * take the working currents from the supply ramp
  if const.state = 0
    let const.working = v.xfix.vmthr#branch[length(time) - 1]
    let const.working_ramp = v.xfix.vmramp#branch[length(time) - 1]
    let working_na = const.working * 1e9
    let working_ramp_na = const.working_ramp * 1e9
    echo "i_thr_working_na = $&working_na"
    echo "i_ramp_working_na = $&working_ramp_na"
    if const.working < 40n | const.working > 160n
      echo "the supply ramp did not give a working reference, no figures printed"
      quit
    end

  * time the state to within 5% of the working currents for good
  else
    let outside = abs(v.xfix.vmthr#branch - const.working) ge 0.05 * const.working
    let settle = vecmax(outside * time) * 1e6
    if outside[length(time) - 1] > 0
      echo "I_thr of state $name still outside 5% at the end"
      let settle = 200
    end
    let outside = abs(v.xfix.vmramp#branch - const.working_ramp) ge 0.05 * const.working_ramp
    let settle_ramp = vecmax(outside * time) * 1e6
    if outside[length(time) - 1] > 0
      echo "ramp current of state $name still outside 5% at the end"
      let settle_ramp = 200
    end
    echo "state_{$name}_us = $&settle"
    echo "state_{$name}_ramp_us = $&settle_ramp"
    let const.worst = max(const.worst, settle)
    let const.worst_ramp = max(const.worst_ramp, settle_ramp)
  end
  setplot const
  destroy all
  let state = state + 1
end

* supply dips at both ends of the code range
* Each dip is timed from the start of its return edge to I_thr and the ramp current within
* 5% of their values before the first dip at its code, for good until the next dip or the
* code step. A dip still outside at the end of its window counts as 200 us.
echo "running six supply dips at codes 0 and 127"
alterparam state = 7
reset
tran 50n 1150u 0 0.5u
compose dip_start values 150u 300u 450u 700u 850u 1000u
compose dip_end values 300u 450u 600u 850u 1000u 1150u
compose dip_width values 2u 2u 2u 20u 20u 20u
let thr = v.xfix.vmthr#branch
let ramp = v.xfix.vmramp#branch

* take the working currents ahead of the first dip at each code
let before = (time ge 130u) * (time lt 149u)
let thr_code0 = mean(thr * before) / mean(before)
let ramp_code0 = mean(ramp * before) / mean(before)
let before = (time ge 680u) * (time lt 699u)
let thr_code127 = mean(thr * before) / mean(before)
let ramp_code127 = mean(ramp * before) / mean(before)
let thr_code0_na = thr_code0 * 1e9
let ramp_code0_na = ramp_code0 * 1e9
let ramp_code127_na = ramp_code127 * 1e9
echo "dip_i_thr_na = $&thr_code0_na"
echo "dip_i_ramp_code0_na = $&ramp_code0_na"
echo "dip_i_ramp_code127_na = $&ramp_code127_na"
if thr_code0 < 40n | thr_code0 > 160n | abs(thr_code127 - thr_code0) > 0.01 * thr_code0 | ramp_code127 < 1.5 * ramp_code0
  echo "the reference was not working ahead of the dips"
  let const.missing = 1
end

* time each dip
let dip = 0
foreach label code0_300mv_2us code0_500mv_2us code0_700mv_2us code127_300mv_20us code127_500mv_20us code127_700mv_20us
  if dip < 3
    let working_thr = thr_code0
    let working_ramp = ramp_code0
  else
    let working_thr = thr_code127
    let working_ramp = ramp_code127
  end
  let outside = ((abs(thr - working_thr) ge 0.05 * working_thr) + (abs(ramp - working_ramp) ge 0.05 * working_ramp)) gt 0
  let back = dip_start[dip] + 0.1u + dip_width[dip]
  let next = dip_end[dip]
  let window = (time ge back) * (time lt next)
  let settle = vecmax(outside * window * (time - back)) * 1e6
  let tail = (time ge next - 2u) * (time lt next)
  if vecmax(outside * tail) > 0
    echo "dip $label still outside 5% at the end of its window"
    let settle = 200
  end
  echo "dip_{$label}_us = $&settle"
  let const.worst_dip = max(const.worst_dip, settle)
  let dip = dip + 1
end
setplot const

let bias_states_us = worst
let bias_states_ramp_us = worst_ramp
echo "bias_states_us = $&bias_states_us"
echo "bias_states_ramp_us = $&bias_states_ramp_us"
if missing = 0
  let bias_dip_us = worst_dip
  echo "bias_dip_us = $&bias_dip_us"
end
.endc
.end
