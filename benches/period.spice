cowrtc_trimosc period and chopped offset at code 64
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
* KLU took 0.82 of Sparse's CPU time on this deck at typical, with the same frequency.
.options klu
.tran 20n 600u 0 50n

.control
set num_threads=1
save v(clk_out) v(xdut.comp_out) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.vref) i(vsup)
let vh = @vcorner[dc]/2

* run until one whole period has passed after 130 us
* The period is within 0.01% of its final value from 130 us at every corner, so the
* run stops at the second rising edge after it instead of at a fixed time. A full
* period holds both half-periods, so the comparator's offset cancels in it.
let tfrom = 130u
let stop_at = 160u
let tries = 0
while tries < 40
  delete all
  stop when time > $&stop_at
  if tries = 0
    run
  else
    resume
  end
  let edge_check = 0
  let comp_check = 0
  meas tran edge_check when v(clk_out)=$&vh rise=2 td=$&tfrom
  meas tran comp_check when v(xdut.comp_out)=$&vh rise=2 td=$&tfrom
  if edge_check > 0 & comp_check > 0
    break
  end
  let stop_at = stop_at + 10u
  let tries = tries + 1
end

* stop without figures when clk_out or comp_out gave no second edge
if edge_check = 0 | comp_check = 0
  echo "period: no second rising edge of clk_out and comp_out after 130 us"
  quit 1
end

* measure the period
meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom
let freq_khz = 1/(tb-ta)/1000

* take the first rising decision after tfrom, and each trip voltage less Vref at the comparator's edges
meas tran tdecide when v(xdut.comp_out)=$&vh rise=1 td=$&tfrom
let trip_a = v(xdut.xcore.c1) - v(xdut.vref)
let trip_b = v(xdut.xcore.c2) - v(xdut.vref)
meas tran va find trip_a when v(xdut.comp_out)=$&vh rise=1 td=$&tfrom
meas tran vb find trip_b when v(xdut.comp_out)=$&vh fall=1 td=$&tfrom
let offset_raw_mv = 1000*(va-vb)/2
let offset_residual_mv = 1000*(va+vb)/2

* take the comparator's delay from C1 crossing Vref to its rising edge
* The crossing is extrapolated along the ramp's last microsecond, because a part whose offset
* exceeds the delay's overdrive decides before C1 reaches Vref, and C1 then never crosses it.
let tback = tdecide - 1u
meas tran trip_back find trip_a at=$&tback
let ramp_slope = (va - trip_back)/1u
let comp_td_ns = 1e9*va/ramp_slope

* take the largest Vref kick within 2 us of the comparator's rising edge
let te2 = tdecide + 2u
meas tran vpre find v(xdut.vref) at=$&tdecide
meas tran vlow min v(xdut.vref) from=$&tdecide to=$&te2
meas tran vhigh max v(xdut.vref) from=$&tdecide to=$&te2
let kick_mv = 1000*(vhigh - vpre)
if vpre - vlow > vhigh - vpre
  let kick_mv = 1000*(vlow - vpre)
end

* take Vref at the decisions of one period against its mean, as a period error
* Vref still drifts by about 0.1% here while the period has settled, so the two rising
* decisions are averaged first, which cancels a linear drift.
meas tran tc3 when v(xdut.comp_out)=$&vh rise=2 td=$&tfrom
meas tran vref_mean avg v(xdut.vref) from=$&tdecide to=$&tc3
meas tran vref_a find v(xdut.vref) at=$&tdecide
meas tran vref_a2 find v(xdut.vref) at=$&tc3
meas tran vref_b find v(xdut.vref) when v(xdut.comp_out)=$&vh fall=1 td=$&tdecide
let vref_trip_error_pct = 100*(((vref_a + vref_a2)/2 + vref_b)/2 - vref_mean)/vref_mean

* average supply power over the same period
meas tran iavg avg i(vsup) from=$&ta to=$&tb
let power_uw = -iavg*2*vh*1e6

echo "freq_khz = $&freq_khz"
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_residual_mv = $&offset_residual_mv"
echo "power_uw = $&power_uw"
echo "vref_kick_mv = $&kick_mv"
echo "comp_td_ns = $&comp_td_ns"
echo "vref_trip_error_pct = $&vref_trip_error_pct"
.endc
.end
