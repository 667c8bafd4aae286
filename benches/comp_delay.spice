Comparator delay, supply shift, offset and current

.param tswap=1u tstart=1.06u

.include ../spice/trimosc_comp.spice

* ramping input, through an always-on steering switch
* The source starts just past the previous decision, steps to ground at
* tswap as the inputs swap, and ramps from tstart at the given slope.
.subckt ramp_input VDD VSS pin slope=20k level=0.30
Vramp source VSS pwl(0 {level-5m} {tswap} {level-5m} {tswap+10n} 0 {tstart} 0 {tstart+0.5/slope} 0.5)
XS source VDD pin VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ramp_input

* reference input, 3.75 MOhm and 2 pF as on the real Vref node
.subckt ref_input VDD VSS pin level=0.30
Vref source VSS {level}
XR source filter VSS rppd w=0.5u l=7376u b=0
XC1 filter VSS cap_cmim w=25.8u l=25.8u
XC2 filter VSS cap_cmim w=25.8u l=25.8u
XS filter VDD pin VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ref_input

* next stage input and wire on out
.subckt out_load VDD VSS out
XINV follower out VDD VSS sg13g2_inv_1
XCW out VSS cparasitic c=5f
.ends out_load

* supply, with a separate meter on the two 20 mV/us copies
Vdd vdd 0 {vdd}
Vmr20 vdd vdd_r20 0
Vmf20 vdd vdd_f20 0

* stand-in for the bias block's 25 nA sink, one output per copy
* Cascoded, because a plain lv NMOS mirror gains about 60% on drain voltage here.
Ibias vdd bias_top 25n
XMBT bias_top bias_top bias_mid 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB bias_mid bias_mid 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.subckt bias_sink VSS sink top mid
XMT sink top low VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB low mid VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_sink
XBR14 0 icomp_r14 bias_top bias_mid bias_sink
XBR20 0 icomp_r20 bias_top bias_mid bias_sink
XBR28 0 icomp_r28 bias_top bias_mid bias_sink
XBF14 0 icomp_f14 bias_top bias_mid bias_sink
XBF20 0 icomp_f20 bias_top bias_mid bias_sink
XBF28 0 icomp_f28 bias_top bias_mid bias_sink
XBRLO 0 icomp_rlo bias_top bias_mid bias_sink
XBFLO 0 icomp_flo bias_top bias_mid bias_sink
XBRHI 0 icomp_rhi bias_top bias_mid bias_sink
XBFHI 0 icomp_fhi bias_top bias_mid bias_sink
* end of the stand-in

* out rising: inp ramps through the reference on inn
XPR14 vdd 0 inp_r14 ramp_input slope=14k
XNR14 vdd 0 inn_r14 ref_input
XCR14 vdd 0 inp_r14 inn_r14 icomp_r14 out_r14 trimosc_comp
XLR14 vdd 0 out_r14 out_load
XPR20 vdd 0 inp_r20 ramp_input slope=20k
XNR20 vdd 0 inn_r20 ref_input
XCR20 vdd_r20 0 inp_r20 inn_r20 icomp_r20 out_r20 trimosc_comp
XLR20 vdd 0 out_r20 out_load
XPR28 vdd 0 inp_r28 ramp_input slope=28k
XNR28 vdd 0 inn_r28 ref_input
XCR28 vdd 0 inp_r28 inn_r28 icomp_r28 out_r28 trimosc_comp
XLR28 vdd 0 out_r28 out_load

* out falling: inn ramps through the reference on inp
XPF14 vdd 0 inn_f14 ramp_input slope=14k
XNF14 vdd 0 inp_f14 ref_input
XCF14 vdd 0 inp_f14 inn_f14 icomp_f14 out_f14 trimosc_comp
XLF14 vdd 0 out_f14 out_load
XPF20 vdd 0 inn_f20 ramp_input slope=20k
XNF20 vdd 0 inp_f20 ref_input
XCF20 vdd_f20 0 inp_f20 inn_f20 icomp_f20 out_f20 trimosc_comp
XLF20 vdd 0 out_f20 out_load
XPF28 vdd 0 inn_f28 ramp_input slope=28k
XNF28 vdd 0 inp_f28 ref_input
XCF28 vdd 0 inp_f28 inn_f28 icomp_f28 out_f28 trimosc_comp
XLF28 vdd 0 out_f28 out_load

* both directions at the lowest and highest reference, 20 mV/us
XPRLO vdd 0 inp_rlo ramp_input slope=20k level=0.27
XNRLO vdd 0 inn_rlo ref_input level=0.27
XCRLO vdd 0 inp_rlo inn_rlo icomp_rlo out_rlo trimosc_comp
XLRLO vdd 0 out_rlo out_load
XPFLO vdd 0 inn_flo ramp_input slope=20k level=0.27
XNFLO vdd 0 inp_flo ref_input level=0.27
XCFLO vdd 0 inp_flo inn_flo icomp_flo out_flo trimosc_comp
XLFLO vdd 0 out_flo out_load
XPRHI vdd 0 inp_rhi ramp_input slope=20k level=0.41
XNRHI vdd 0 inn_rhi ref_input level=0.41
XCRHI vdd 0 inp_rhi inn_rhi icomp_rhi out_rhi trimosc_comp
XLRHI vdd 0 out_rhi out_load
XPFHI vdd 0 inn_fhi ramp_input slope=20k level=0.41
XNFHI vdd 0 inp_fhi ref_input level=0.41
XCFHI vdd 0 inp_fhi inn_fhi icomp_fhi out_fhi trimosc_comp
XLFHI vdd 0 out_fhi out_load

.options reltol=1e-4 method=gear
.tran 1n 24u 0 2n

.control
set num_threads=1
save v(inp_r14) v(inn_r14) v(out_r14) v(inp_r20) v(inn_r20) v(out_r20)
save v(inp_r28) v(inn_r28) v(out_r28) v(inp_f14) v(inn_f14) v(out_f14)
save v(inp_f20) v(inn_f20) v(out_f20) v(inp_f28) v(inn_f28) v(out_f28)
save v(inp_rlo) v(inn_rlo) v(out_rlo) v(inp_flo) v(inn_flo) v(out_flo)
save v(inp_rhi) v(inn_rhi) v(out_rhi) v(inp_fhi) v(inn_fhi) v(out_fhi)
save i(vmr20) i(vmf20)

* Each run keeps its results in its own plot, tran1 to tran3 from the
* lowest supply up, and the report reads them from there.
set supplies = ( 1.08 1.2 1.32 )
set missing = 0
foreach supply $supplies
  alterparam vdd=$supply
  reset
  echo "running at $supply V"
  run
  let half = $supply / 2
  set half = "$&half"

  * time each copy from the input crossing to out at half supply
  let position = 0
  foreach copy r14 r20 r28 rlo rhi f14 f20 f28 flo fhi
    let cross = -1
    let edge = -1
    meas tran cross when v(inp_$copy)=v(inn_$copy) cross=1 td=1.5u
    set direction = rise
    if position > 4
      set direction = fall
    end
    let position = position + 1
    meas tran edge when v(out_$copy)=$half $direction=1 td=1.5u
    if cross < 0 | edge < 0
      echo "missing edge on copy $copy at $supply V"
      let count = $missing + 1
      set missing = "$&count"
    end
    let delay = (edge - cross) * 1e9
    let delay_$copy = delay
    echo "td $copy at $supply V: $&delay ns"
  end

  * settled current in both output states
  meas tran ilow avg i(vmr20) from=0.5u to=0.95u
  meas tran ihigh avg i(vmf20) from=0.5u to=0.95u
  let current_low = ilow * 1e9
  let current_high = ihigh * 1e9
  echo "current with out low $&current_low nA, with out high $&current_high nA"
end

* report
if $missing > 0
  echo "$missing edges missing, no figures printed"
else
  let td_worst = 0
  let shift_worst = 0
  foreach copy r14 r20 r28 f14 f20 f28
    let low = tran1.delay_$copy
    let mid = tran2.delay_$copy
    let high = tran3.delay_$copy
    let td_worst = max(td_worst, max(low, max(mid, high)))
    let shift_worst = max(shift_worst, abs(high - low))
  end

  * same figures for the copies at the reference's extremes
  let td_ref_low = 0
  let td_ref_high = 0
  let shift_ref = 0
  let position = 0
  foreach copy rlo flo rhi fhi
    let low = tran1.delay_$copy
    let mid = tran2.delay_$copy
    let high = tran3.delay_$copy
    let worst = max(low, max(mid, high))
    if position < 2
      let td_ref_low = max(td_ref_low, worst)
    else
      let td_ref_high = max(td_ref_high, worst)
    end
    let position = position + 1
    let shift_ref = max(shift_ref, abs(high - low))
  end

  let comp_td_ns = td_worst
  let comp_td_shift_ns = shift_worst
  let comp_td_108_ns = tran1.delay_r20
  let comp_td_132_ns = tran3.delay_r20
  let comp_current_na = max(tran2.current_low, tran2.current_high)
  let comp_current_low_na = tran2.current_low
  let comp_current_high_na = tran2.current_high
  let comp_offset_mv = 20e-3 * (tran2.delay_r20 - tran2.delay_f20) / 2
  let comp_td_vref027_ns = td_ref_low
  let comp_td_vref041_ns = td_ref_high
  let comp_td_shift_vref_ns = shift_ref
  echo "comp_td_ns = $&comp_td_ns"
  echo "comp_td_shift_ns = $&comp_td_shift_ns"
  echo "comp_td_108_ns = $&comp_td_108_ns"
  echo "comp_td_132_ns = $&comp_td_132_ns"
  echo "comp_current_na = $&comp_current_na"
  echo "comp_current_low_na = $&comp_current_low_na"
  echo "comp_current_high_na = $&comp_current_high_na"
  echo "comp_offset_mv = $&comp_offset_mv"
  echo "comp_td_vref027_ns = $&comp_td_vref027_ns"
  echo "comp_td_vref041_ns = $&comp_td_vref041_ns"
  echo "comp_td_shift_vref_ns = $&comp_td_shift_vref_ns"
end
.endc

.end
