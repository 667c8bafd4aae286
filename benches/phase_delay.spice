Phase generator delay, supply shift, overlap and current

.param vlo=1.08 vhi=1.32
.param half=15.26u edge=20n

.include ../spice/trimosc_phase.spice

* switch gates and wires on every output
.subckt phase_load VSS sw_a sw_b st1 st2 rs1 rs2 clk_out
XSA1 VSS sw_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA2 VSS sw_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB1 VSS sw_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2 VSS sw_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1 VSS st1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2 VSS st2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1A reset_1 rs1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1B VSS rs1 reset_1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2A reset_2 rs2 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2B VSS rs2 reset_2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW1 sw_a VSS cparasitic c=5f
XW2 sw_b VSS cparasitic c=5f
XW3 st1 VSS cparasitic c=5f
XW4 st2 VSS cparasitic c=5f
XW5 rs1 VSS cparasitic c=5f
XW6 rs2 VSS cparasitic c=5f
XW7 clk_out VSS cparasitic c=13f
.ends phase_load

* supplies, each through 10 ohm
Vlo supply_lo 0 {vlo}
Rlo supply_lo vdd_lo 10
Vhi supply_hi 0 {vhi}
Rhi supply_hi vdd_hi 10
Vnom supply_nom 0 {vdd}
Rnom supply_nom vdd_nom 10

* comparator output, full swing on each copy's own supply
Vcl drive_lo 0 pulse(0 {vlo} 1u {edge} {edge} {half-edge} {2*half})
Rcl drive_lo comp_lo 1k
Vch drive_hi 0 pulse(0 {vhi} 1u {edge} {edge} {half-edge} {2*half})
Rch drive_hi comp_hi 1k
Vcn drive_nom 0 pulse(0 {vdd} 1u {edge} {edge} {half-edge} {2*half})
Rcn drive_nom comp_nom 1k

* blocks under test
Xlo vdd_lo 0 comp_lo swa_lo swb_lo st1_lo st2_lo rs1_lo rs2_lo clk_lo trimosc_phase
Xhi vdd_hi 0 comp_hi swa_hi swb_hi st1_hi st2_hi rs1_hi rs2_hi clk_hi trimosc_phase
Xnom vdd_nom 0 comp_nom swa_nom swb_nom st1_nom st2_nom rs1_nom rs2_nom clk_nom trimosc_phase

* gate and wire loads
XLlo 0 swa_lo swb_lo st1_lo st2_lo rs1_lo rs2_lo clk_lo phase_load
XLhi 0 swa_hi swb_hi st1_hi st2_hi rs1_hi rs2_hi clk_hi phase_load
XLnom 0 swa_nom swb_nom st1_nom st2_nom rs1_nom rs2_nom clk_nom phase_load

.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 1n 31.1u 0 200n

.control
set num_threads=1
save v(vdd_lo) v(comp_lo) v(swa_lo) v(swb_lo) v(st1_lo) v(st2_lo) v(rs1_lo) v(rs2_lo)
save v(vdd_hi) v(comp_hi) v(swa_hi) v(swb_hi) v(st1_hi) v(st2_hi) v(rs1_hi) v(rs2_hi)
save v(vdd_nom) v(clk_nom) i(vnom)
run

* measure both supply copies (A to B edge at 1 us, B to A edge at 16.26 us)
let missing = 0
foreach copy lo hi
  echo "measuring the $copy supply copy"
  meas tran supply_$copy avg v(vdd_$copy) from=0.2u to=0.9u
  let mid = supply_$copy / 2
  set mid = "$&mid"

  * take every crossing at mid supply, leaving -1 on a miss
  foreach name cr cf rs2f rs1f st2r st1r swaf swbr swbf swar st1f st2f rs1r rs2r
    let $name = -1
  end
  meas tran cr when v(comp_$copy)=$mid rise=1 td=0.5u
  meas tran cf when v(comp_$copy)=$mid fall=1 td=0.5u
  meas tran rs2f when v(rs2_$copy)=$mid fall=1 td=0.5u
  meas tran rs1f when v(rs1_$copy)=$mid fall=1 td=0.5u
  meas tran st2r when v(st2_$copy)=$mid rise=1 td=0.5u
  meas tran st1r when v(st1_$copy)=$mid rise=1 td=0.5u
  meas tran swaf when v(swa_$copy)=$mid fall=1 td=0.5u
  meas tran swbr when v(swb_$copy)=$mid rise=1 td=0.5u
  meas tran swbf when v(swb_$copy)=$mid fall=1 td=0.5u
  meas tran swar when v(swa_$copy)=$mid rise=1 td=0.5u
  meas tran st1f when v(st1_$copy)=$mid fall=1 td=0.5u
  meas tran st2f when v(st2_$copy)=$mid fall=1 td=0.5u
  meas tran rs1r when v(rs1_$copy)=$mid rise=1 td=0.5u
  meas tran rs2r when v(rs2_$copy)=$mid rise=1 td=0.5u
  foreach name cr cf rs2f rs1f st2r st1r swaf swbr swbf swar st1f st2f rs1r rs2r
    if $name < 0
      echo "missing crossing $name on the $copy copy"
      let missing = missing + 1
    end
  end

  * delay from the comparator edge to the released reset
  let ab_$copy = (rs2f - cr) * 1e9
  let ba_$copy = (rs1f - cf) * 1e9

  * hold of the next reset after its steering switch closes
  let gap_$copy = min(rs2f - st2r, rs1f - st1r) * 1e9

  * time both members of a forbidden pair are high, negative for a gap
  let sw_pair = max(swaf - swbr, swbf - swar)
  let st_pair = max(st1f - st2r, st2f - st1r)
  let rs_pair = max(st1f - rs1r, st2f - rs2r)
  let pair_$copy = max(sw_pair, max(st_pair, rs_pair)) * 1e9
end

* current of the copy at the corner supply over one whole period
let iavg = 1
meas tran iavg avg i(vnom) from=0.5u to=31.02u
let idd_na = -iavg * 1e9

* clock output edges, 10 to 90 percent of the corner supply
meas tran supply_nom avg v(vdd_nom) from=0.2u to=0.9u
let low = 0.1 * supply_nom
let high = 0.9 * supply_nom
set low = "$&low"
set high = "$&high"
let clk_rise = -1
let clk_fall = -1
meas tran clk_rise trig v(clk_nom) val=$low rise=1 td=0.5u targ v(clk_nom) val=$high rise=1 td=0.5u
meas tran clk_fall trig v(clk_nom) val=$high fall=1 td=0.5u targ v(clk_nom) val=$low fall=1 td=0.5u
if clk_rise < 0 | clk_fall < 0
  echo "missing clock edge"
  let missing = missing + 1
end
let clk_edge_ns = max(clk_rise, clk_fall) * 1e9

* report
if missing > 0
  echo "$&missing crossings missing, no figures printed"
else
  let tphase_lo_ns = max(ab_lo, ba_lo)
  let tphase_hi_ns = max(ab_hi, ba_hi)
  let tphase_shift_ns = max(abs(ab_hi - ab_lo), abs(ba_hi - ba_lo))
  let reset_gap_ns = min(gap_lo, gap_hi)
  let pair_worst = max(pair_lo, pair_hi)
  let overlap_ns = max(pair_worst, 0)
  let nonoverlap_ns = -pair_worst
  echo "tphase_lo_ns = $&tphase_lo_ns"
  echo "tphase_hi_ns = $&tphase_hi_ns"
  echo "tphase_shift_ns = $&tphase_shift_ns"
  echo "reset_gap_ns = $&reset_gap_ns"
  echo "overlap_ns = $&overlap_ns"
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "clk_edge_ns = $&clk_edge_ns"
  echo "idd_na = $&idd_na"
end
.endc

.end
