cowrtc_trimosc bias recovery from wrong states
.include ../spice/trimosc_bias.spice
.include ../spice/trimosc_dac.spice
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear

* reference, DAC at code 64 and their loads, one copy for each starting state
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
* States 0, 9 and 11 take the working currents from a 10 us supply ramp. Every other state starts
* with the supply up and its listed nodes held until time zero, and the operating point
* solves the rest.
.param state=0
.if (state == 0 || state == 9 || state == 11)
vsup supply 0 pwl(0 0 10u {vdd})
.else
vsup supply 0 dc {vdd}
.endif
xfix supply trim6 trim5 trim4 trim3 trim2 trim1 trim0 bias_fixture

* trim pins through 1 kOhm, code 64 but for the DAC line states at both ends
.if (state == 9 || state == 10)
rt6 supply trim6 1k
rt5 supply trim5 1k
rt4 supply trim4 1k
rt3 supply trim3 1k
rt2 supply trim2 1k
rt1 supply trim1 1k
rt0 supply trim0 1k
.elseif (state == 11 || state == 12)
rt6 trim6 0 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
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

* everything off, start-up leg and DAC kick disarmed
* This and the DAC line states are no operating point. They are what a short supply dip
* can leave, with the arming capacitors still charged, and they are timed apart.
.elseif (state == 2)
.ic v(xfix.xdut.na)={vdd} v(xfix.xdut.nc)=0 v(xfix.xdut.nm)=0 v(xfix.xdut.pm)={vdd}
.ic v(xfix.xdut.vcn)=0 v(xfix.xdut.vcp)={vdd} v(xfix.i_dacref)={vdd} v(xfix.ramp_in)={vdd}
.ic v(xfix.i_thr)=0 v(xfix.xdut.su)={vdd} v(xfix.xdac.kick)={vdd}

* core driven to a high current
.elseif (state == 3)
.ic v(xfix.xdut.na)={vdd/2} v(xfix.xdut.nc)={vdd/2}

* threshold node near the supply
.elseif (state == 4)
.ic v(xfix.i_thr)={vdd-0.07}

* threshold master off
.elseif (state == 5)
.ic v(xfix.xdut.pm)={vdd}

* ramp mirror off
.elseif (state == 6)
.ic v(xfix.ramp_in)={vdd}

* DAC bias line off, its kick left to leakage, at codes 64, 127 and 0
.elseif (state == 7 || state == 10 || state == 12)
.ic v(xfix.i_dacref)={vdd}

* start-up leg injecting into the running core
.elseif (state == 8)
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

* states in run order, each after the supply ramp that gives its working currents
let state = 0
foreach name working off disarmed high vref master ramp dacline inject working dacline127 working dacline0
  echo "running state $name"
  alterparam state = $&state
  reset
  tran 50n 200u 0 0.5u

  * take the working currents from a supply ramp
  if const.state = 0 | const.state = 9 | const.state = 11
    let const.working = v.xfix.vmthr#branch[length(time) - 1]
    let const.working_ramp = v.xfix.vmramp#branch[length(time) - 1]
    if const.state = 0
      let working_na = const.working * 1e9
      let working_ramp_na = const.working_ramp * 1e9
      echo "i_thr_working_na = $&working_na"
      echo "i_ramp_working_na = $&working_ramp_na"
    end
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
    if const.state = 2 | const.state = 7 | const.state = 10 | const.state = 12
      let const.worst_dip = max(const.worst_dip, max(settle, settle_ramp))
    else
      let const.worst = max(const.worst, settle)
      let const.worst_ramp = max(const.worst_ramp, settle_ramp)
    end
  end
  setplot const
  destroy all
  let state = state + 1
end
let bias_states_us = worst
let bias_states_ramp_us = worst_ramp
echo "bias_states_us = $&bias_states_us"
let bias_dip_us = worst_dip
echo "bias_states_ramp_us = $&bias_states_ramp_us"
echo "bias_dip_us = $&bias_dip_us"
.endc
.end
